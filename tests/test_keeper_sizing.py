import importlib.util

import pytest

from anpitch import ROOT
from anpitch.benches import hold

spec = importlib.util.spec_from_file_location("keeper_sizing", ROOT / "benches" / "keeper_sizing.py")
keeper_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(keeper_sizing)

Law = keeper_sizing.schmitt_params.SquareLaw


def write_sweep(path, nmos, pmos, vddio=3.3):
    lines = [" v-sweep        n              p"]
    for step in range(round(vddio / 0.005) + 1):
        vgs = step * 0.005
        currents = [0.5 * law.k * max(vgs - law.vt, 0.0) ** 2 for law in (nmos, pmos)]
        lines.append(f" {vgs:.7e} {currents[0]:.7e} {currents[1]:.7e}")
    path.write_text("\n".join(lines) + "\n")


# simulator output

def test_sweep_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, Law(0.6, 30e-6), Law(0.65, 20e-6))
    nmos, pmos = keeper_sizing.read_laws(path, 3.3)
    assert nmos.vt == pytest.approx(0.6, abs=0.01)
    assert nmos.k == pytest.approx(30e-6, rel=0.02)
    assert pmos.vt == pytest.approx(0.65, abs=0.01)
    assert pmos.k == pytest.approx(20e-6, rel=0.02)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(keeper_sizing.BenchError, match="no simulator output"):
        keeper_sizing.read_laws(tmp_path / "sweep.txt", 3.3)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, Law(0.6, 30e-6), Law(0.65, 20e-6))
    lines = path.read_text().splitlines()
    lines[200] = " 9.9500000e-01 3.4x00000e-06 1.6000000e-06"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(keeper_sizing.BenchError, match="line 201 is not numeric"):
        keeper_sizing.read_laws(path, 3.3)

    lines[200] = " 9.9500000e-01 3.4000000e-06"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(keeper_sizing.BenchError, match="line 201 has 2 fields"):
        keeper_sizing.read_laws(path, 3.3)

    path.write_text("")
    with pytest.raises(keeper_sizing.BenchError, match="empty"):
        keeper_sizing.read_laws(path, 3.3)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, Law(0.6, 30e-6), Law(0.65, 20e-6), vddio=2.0)
    with pytest.raises(keeper_sizing.BenchError, match="not 0 to 3.3 V"):
        keeper_sizing.read_laws(path, 3.3)


def test_operating_point_holds_one_row(tmp_path):
    path = tmp_path / "operating.txt"
    path.write_text(" vddio sink source rise fall\n 3.3 5e-05 5.4e-05 7.2e-05 6.2e-05\n")
    assert keeper_sizing.read_operating(path) == keeper_sizing.Currents(5e-05, 5.4e-05, 7.2e-05, 6.2e-05)

    path.write_text(" vddio sink source rise\n 3.3 5e-05 5.4e-05 7.2e-05\n")
    with pytest.raises(keeper_sizing.BenchError, match="no column fall"):
        keeper_sizing.read_operating(path)

    path.write_text(" vddio sink source rise fall\n")
    with pytest.raises(keeper_sizing.BenchError, match="no data"):
        keeper_sizing.read_operating(path)


# hand calculation

def test_hand_currents_in_the_linear_region():
    nmos, pmos = Law(0.7, 30e-6), Law(0.7, 20e-6)
    currents = keeper_sizing.hand(nmos, pmos, 3.3)
    assert currents.sink == pytest.approx(30e-6 * (2.6 - 0.4) * 0.8)
    assert currents.rise == pytest.approx(30e-6 * (2.6 - 1.0) * 2.0)
    assert currents.source == pytest.approx(20e-6 * (2.6 - 0.65) * 1.3)
    assert currents.fall == pytest.approx(20e-6 * (2.6 - 1.25) * 2.5)


def test_hand_currents_in_saturation():
    nmos, pmos = Law(1.5, 30e-6), Law(1.0, 20e-6)
    currents = keeper_sizing.hand(nmos, pmos, 3.3)
    assert currents.sink == pytest.approx(30e-6 * (1.8 - 0.4) * 0.8)
    assert currents.rise == pytest.approx(0.5 * 30e-6 * 1.8 ** 2)
    assert currents.source == pytest.approx(20e-6 * (2.3 - 0.65) * 1.3)
    assert currents.fall == pytest.approx(0.5 * 20e-6 * 2.3 ** 2)


def test_schematic_without_the_hold_devices_fails(tmp_path):
    text = keeper_sizing.NETLIST.read_text()
    path = tmp_path / "anp_keeper33.cdl"
    path.write_text(text.replace("XMP2 ", "XMP4 "))
    with pytest.raises(keeper_sizing.BenchError, match="no XMP2"):
        keeper_sizing.read_sizes(path)

    path.write_text(text.replace("A s_b VSS VSS sg13_hv_nmos", "A s_b VSS VSS sg13_lv_nmos"))
    with pytest.raises(keeper_sizing.BenchError, match="XMN2 is a sg13_lv_nmos"):
        keeper_sizing.read_sizes(path)


# product bench

@pytest.mark.ngspice
def test_hold_bench_agrees_with_the_hand_calculation(tmp_path):
    bench, _ = hold.bench_from_build("anp_keeper33", "typical")
    point = keeper_sizing.TYPICAL
    assert f"mos_{point.corner}" in bench.header
    assert f".temp {point.temp:g}" in bench.header.splitlines()
    assert bench.vddio == point.vddio

    figures = dict(line.split(" = ") for line in hold.measure(bench, tmp_path / "hold"))
    sink, source = float(figures["sink_ua"]) * 1e-6, float(figures["source_ua"]) * 1e-6
    expected = keeper_sizing.hand_currents(point, runs=tmp_path / "sizing")

    assert sink > 0 and source > 0
    # the square law is about 10 % off at typical, and 25 % still rejects a factor of 2
    assert sink == pytest.approx(expected.sink, rel=0.25)
    assert source == pytest.approx(expected.source, rel=0.25)
