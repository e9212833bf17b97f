import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from anpitch.benches import shared

BENCH = Path(__file__).resolve().parent.parent / "benches" / "schmitt_dc.py"
spec = importlib.util.spec_from_file_location("schmitt_dc", BENCH)
schmitt_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schmitt_dc)

CELLS = ("anp_schmitt33_x1", "anp_schmitt12_x1")


def ramp(start, stop, steps):
    return [start + (stop - start) * index / steps for index in range(steps + 1)]


def buffer(inputs, vt_plus, vt_minus, vddio):
    samples, high = [], False
    for a in inputs:
        if a >= vt_plus:
            high = True
        elif a <= vt_minus:
            high = False
        samples.append((a, vddio if high else 0.0))
    return samples


def write_sweep(path, samples):
    lines = [" time " + " ".join(schmitt_dc.PROBES)]
    for index, (a, y) in enumerate(samples):
        lines.append(f" {index * 1e-6:.7e} {a:.7e} {y:.7e}" + " 0.0000000e+00" * 3)
    path.write_text("\n".join(lines) + "\n")


# cells and points

def test_cells_read_their_rail_and_oxide():
    hv = schmitt_dc.read_cell()
    assert (hv.rail, hv.flavours, hv.nominal) == ("VDDIO", ("hv",), 3.3)
    lv = schmitt_dc.read_cell(schmitt_dc.netlist_of("anp_schmitt12_x1"), "anp_schmitt12_x1")
    assert (lv.rail, lv.flavours, lv.nominal) == ("VDD", ("lv",), 1.2)
    assert lv.ports == ("A", "Y", "VDD", "VSS")


def test_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT anp_test A Y VDDIO VDD VSS\nXMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(schmitt_dc.BenchError, match="expected A Y VSS"):
        schmitt_dc.read_cell(path, "anp_test")
    with pytest.raises(schmitt_dc.BenchError, match="no .SUBCKT anp_other"):
        schmitt_dc.read_cell(path, "anp_other")


def test_points_follow_the_rail():
    hv = schmitt_dc.pvt_points()
    lv = schmitt_dc.pvt_points("VDD")
    assert len(hv) == len(lv) == 19
    assert {point.supply for point in hv} == {3.0, 3.3, 3.6}
    assert {point.supply for point in lv} == {1.08, 1.2, 1.32}
    assert lv[0].name == "tt_m40C_1v20"
    assert hv[1].name == "tt_27C_3v30"


def test_low_voltage_deck():
    cell = schmitt_dc.read_cell(schmitt_dc.netlist_of("anp_schmitt12_x1"), "anp_schmitt12_x1")
    deck = schmitt_dc.render(schmitt_dc.Point("sf", -40, 1.08), cell, schmitt_dc.netlist_of("anp_schmitt12_x1"))
    lines = deck.splitlines()
    assert lines[0] == "* anp_schmitt12_x1 dc thresholds, triangle ramp"
    assert ".lib cornerMOSlv.lib mos_sf" in lines
    assert not any("cornerMOShv" in line for line in lines)
    assert "vdd vdd 0 1.08" in lines
    assert "va a 0 pwl(0 0 10m 1.08 20m 0)" in lines
    assert "xdut a y vdd vss anp_schmitt12_x1" in lines


# sweep output

def test_missing_output_fails(tmp_path):
    with pytest.raises(schmitt_dc.BenchError, match="no simulator output"):
        schmitt_dc.read_sweep(tmp_path / "sweep.txt")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, buffer(ramp(0, 3.3, 100), 1.6, 1.2, 3.3))
    lines = path.read_text().splitlines()
    lines[40] = " 3.9000000e-05 1.2870000e+0x" + " 0.0000000e+00" * 4
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(schmitt_dc.BenchError, match="line 41"):
        schmitt_dc.read_sweep(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [(0.0, 0.0), (float("nan"), 0.0), (3.3, 3.3)])
    with pytest.raises(schmitt_dc.BenchError, match="not finite"):
        schmitt_dc.read_sweep(path)


def test_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    inputs = ramp(0, 3.3, 3300) + ramp(3.3, 0, 3300)[1:]
    write_sweep(path, buffer(inputs, 1.6, 1.2, 3.3))
    vt_plus, vt_minus = schmitt_dc.thresholds(schmitt_dc.read_sweep(path), 3.3)
    assert vt_plus == pytest.approx(1.6, abs=1e-3)
    assert vt_minus == pytest.approx(1.2, abs=1e-3)


def test_no_crossing_fails():
    inputs = ramp(0, 3.3, 330) + ramp(3.3, 0, 330)[1:]
    stuck = [(a, 0.0) for a in inputs]
    with pytest.raises(schmitt_dc.BenchError, match="0 times on the rising sweep"):
        schmitt_dc.thresholds(stuck, 3.3)


def test_falling_sweep_first():
    rising_first = buffer(ramp(0, 3.3, 330) + ramp(3.3, 0, 330)[1:], 1.7, 1.1, 3.3)
    falling_first = buffer(ramp(3.3, 0, 330) + ramp(0, 3.3, 330)[1:], 1.7, 1.1, 3.3)
    assert falling_first[0][1] == 3.3
    for samples in (rising_first, falling_first):
        vt_plus, vt_minus = schmitt_dc.thresholds(samples, 3.3)
        assert vt_plus == pytest.approx(1.7, abs=0.011)
        assert vt_minus == pytest.approx(1.1, abs=0.011)


def test_inverting_output_fails():
    inputs = ramp(0, 3.3, 330) + ramp(3.3, 0, 330)[1:]
    inverted = [(a, 3.3 - y) for a, y in buffer(inputs, 1.6, 1.2, 3.3)]
    with pytest.raises(schmitt_dc.BenchError, match="against A"):
        schmitt_dc.thresholds(inverted, 3.3)


@pytest.mark.ngspice
def test_typical_point(tmp_path):
    result = schmitt_dc.run_point(schmitt_dc.Point("tt", 27, 3.3), runs=tmp_path)
    assert 0.92 < result.vt_minus < result.vt_plus < 1.88
    assert result.hysteresis > 0.3


@pytest.mark.ngspice
def test_low_voltage_typical_point(tmp_path):
    cell = "anp_schmitt12_x1"
    result = schmitt_dc.run_point(schmitt_dc.Point("tt", 27, 1.2), schmitt_dc.netlist_of(cell), tmp_path, cell)
    assert 0.35 * 1.2 < result.vt_minus < result.vt_plus < 0.65 * 1.2
    assert result.hysteresis > 0.1


DC_DECK = """* {cell} thresholds from two dc sweeps
.lib cornerMOS{flavour}.lib mos_tt
.lib cornerRES.lib res_typ
.include {netlist}
.temp 27
{rail} {rail} 0 {supply}
vss vss 0 0
va a 0 0
xdut a y {rail} vss {cell}
.control
set num_threads=1
set wr_singlescale
option numdgt=7
dc va 0 {supply} {step}
wrdata up.txt v(y)
dc va {supply} 0 -{step}
wrdata down.txt v(y)
.endc
.end
"""


def first_crossing(path, rising, half):
    for line in path.read_text().splitlines():
        a, y = (float(word) for word in line.split()[:2])
        if (y > half) == rising:
            return a
    raise AssertionError(f"{path.name}: Y never crosses")


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_ramp_agrees_with_dc_sweeps(tmp_path, cell):
    # a second simulation of another kind, so that a swapped edge or a wrong scale in the bench shows
    netlist = schmitt_dc.netlist_of(cell)
    schmitt = schmitt_dc.read_cell(netlist, cell)
    supply = schmitt.nominal
    ramp = schmitt_dc.run_point(schmitt_dc.Point("tt", 27, supply), netlist, tmp_path / "ramp", cell)
    folder = tmp_path / "dc"
    folder.mkdir()
    shutil.copy(shared.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(DC_DECK.format(
        cell=cell, flavour=schmitt.flavours[0], netlist=netlist, rail=schmitt.rail.lower(),
        supply=f"{supply:g}", step=f"{supply / 6600:.6f}",
    ))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, check=True, capture_output=True)
    assert first_crossing(folder / "up.txt", True, supply / 2) == pytest.approx(ramp.vt_plus, abs=0.005)
    assert first_crossing(folder / "down.txt", False, supply / 2) == pytest.approx(ramp.vt_minus, abs=0.005)
