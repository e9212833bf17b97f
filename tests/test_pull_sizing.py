import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pull_sizing.py"
spec = importlib.util.spec_from_file_location("pull_sizing", BENCH)
pull_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pull_sizing)

Point = pull_sizing.Point
Result = pull_sizing.Result
SquareLaw = pull_sizing.SquareLaw
LAW = SquareLaw(0.6, 10e-6)


def write_pad(path, low, high, vddio=3.3):
    path.write_text(f" v-sweep        ia\n 0.0000000e+00 {low:.7e}\n {vddio:.7e} {high:.7e}\n")


def result(corner, resistance, vddio=3.3):
    return Result(Point(corner, 27.0, vddio), -vddio / resistance, 0.0, LAW)


# cells

@pytest.mark.parametrize("cell", sorted(pull_sizing.CELLS))
def test_cells_hold_their_device(cell):
    device, ports = pull_sizing.read_device(cell)
    assert device.name == pull_sizing.CELLS[cell].device
    assert device.hv
    assert set(ports) == {"A", "VDDIO", "VSS"}


def test_miswired_device_fails(tmp_path):
    path = tmp_path / "anp_pullup33.cdl"
    text = pull_sizing.netlist_of("anp_pullup33").read_text()
    path.write_text(text.replace("XMP1 A VSS VDDIO VDDIO", "XMP1 A VDDIO VDDIO VDDIO"))
    with pytest.raises(pull_sizing.BenchError, match="XMP1 is wired A VDDIO VDDIO VDDIO"):
        pull_sizing.read_device("anp_pullup33", path)

    path.write_text(text.replace("sg13_hv_pmos", "sg13_lv_pmos"))
    with pytest.raises(pull_sizing.BenchError, match="XMP1 is a sg13_lv_pmos"):
        pull_sizing.read_device("anp_pullup33", path)


def test_fit_device_follows_the_polarity():
    for cell, lines in (("anp_pullup33", ("efit gfit vddio ov 0 -1", "vfit dfit 0 0")),
                        ("anp_pulldown33", ("efit gfit 0 ov 0 1", "vfit dfit 0 3.6"))):
        device, ports = pull_sizing.read_device(cell)
        deck = pull_sizing.deck(Point("ss", -40.0, 3.6), cell, device, ports, pull_sizing.netlist_of(cell))
        text = deck.splitlines()
        assert ".lib cornerMOShv.lib mos_ss" in text
        assert ".temp -40" in text
        assert f"xdut a vddio vss {cell}" in text
        assert "dc va 0 3.6 3.6" in text
        for line in lines:
            assert line in text


# simulator output

def test_pad_round_trip(tmp_path):
    path = tmp_path / "pad.txt"
    write_pad(path, -33.0e-6, 1.0e-12)
    low, high = pull_sizing.read_pad(path, 3.3)
    assert (low, high) == (pytest.approx(-33.0e-6), pytest.approx(1.0e-12))


def test_missing_table_fails(tmp_path):
    with pytest.raises(pull_sizing.BenchError, match="no simulator output pad.txt"):
        pull_sizing.read_pad(tmp_path / "pad.txt", 3.3)
    with pytest.raises(pull_sizing.BenchError, match="no simulator output fit.txt"):
        pull_sizing.read_fit(tmp_path / "fit.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pad.txt"
    path.write_text(" v-sweep        ia\n 0.0000000e+00 -3.3x00000e-05\n 3.3000000e+00 1.0e-12\n")
    with pytest.raises(pull_sizing.BenchError, match="line 2 is not numeric"):
        pull_sizing.read_pad(path, 3.3)

    path.write_text(" v-sweep        ia\n 0.0000000e+00\n 3.3000000e+00 1.0e-12\n")
    with pytest.raises(pull_sizing.BenchError, match="line 2 has 1 fields"):
        pull_sizing.read_pad(path, 3.3)

    path.write_text(" v-sweep        id\n 0.0000000e+00 -3.3e-05\n 3.3000000e+00 1.0e-12\n")
    with pytest.raises(pull_sizing.BenchError, match="no column ia"):
        pull_sizing.read_pad(path, 3.3)

    path.write_text(" v-sweep        ia\n")
    with pytest.raises(pull_sizing.BenchError, match="no data"):
        pull_sizing.read_pad(path, 3.3)


def test_pad_table_at_other_voltages_fails(tmp_path):
    path = tmp_path / "pad.txt"
    write_pad(path, -33.0e-6, 1.0e-12, vddio=3.0)
    with pytest.raises(pull_sizing.BenchError, match="expected 0 and 3.3 V"):
        pull_sizing.read_pad(path, 3.3)

    path.write_text(" v-sweep        ia\n 0.0 -3.3e-05\n 1.65 -1.0e-05\n 3.3 1.0e-12\n")
    with pytest.raises(pull_sizing.BenchError, match="holds A at 0 1.65 3.3 V"):
        pull_sizing.read_pad(path, 3.3)


def test_fit_round_trip(tmp_path):
    path = tmp_path / "fit.txt"
    gates = pull_sizing.FIT_GATES
    path.write_text(" v-sweep id\n" + "".join(f" {vgs:.7e} {LAW.current(vgs):.7e}\n" for vgs in gates))
    law = pull_sizing.read_fit(path)
    assert law.vt == pytest.approx(0.6, abs=1e-6)
    assert law.k == pytest.approx(10e-6, rel=1e-6)


def test_fit_of_no_current_fails():
    with pytest.raises(pull_sizing.BenchError, match="do not rise"):
        pull_sizing.fit((1.5, 2.0), (0.0, 1e-6))
    with pytest.raises(pull_sizing.BenchError, match="do not rise"):
        pull_sizing.fit((1.5, 2.0), (2e-6, 1e-6))


# figures

def test_resistance_and_hand_value():
    found = Result(Point("tt", 27.0, 3.3), -30e-6, 3e-6, LAW)
    assert found.resistance == pytest.approx(100e3)
    assert found.hand_current == pytest.approx(0.5 * 10e-6 * 2.7 ** 2)
    assert found.hand_resistance == pytest.approx(3.3 / (0.5 * 10e-6 * 2.7 ** 2))


@pytest.mark.parametrize("order", (1, -1))
def test_least_and_largest(order):
    results = [result("ss", 170e3), result("tt", 98e3), result("ff", 58e3), result("sf", 120e3)][::order]
    least, largest = pull_sizing.extremes(results)
    assert least.point.corner == "ff"
    assert largest.point.corner == "ss"


def test_summary_names_the_points(capsys):
    results = [result("ff", 58e3), Result(Point("ss", 125.0, 3.0), -3.0 / 170e3, 0.0, LAW)]
    pull_sizing.print_summary(results, (50e3, 200e3))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("least     58.0 kOhm at ff_27C_3v30")
    assert lines[1].startswith("largest  170.0 kOhm at ss_125C_3v00")
    assert "margin +16%" in lines[0]
    assert "margin +18%" in lines[1]


def test_no_result_fails():
    with pytest.raises(pull_sizing.BenchError, match="no result"):
        pull_sizing.extremes([])


def test_limits_are_the_locked_rows():
    for pull in pull_sizing.CELLS.values():
        assert pull_sizing.read_limits(pull.row) == (50e3, 200e3)


# simulation

@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(pull_sizing.CELLS))
def test_typical_point(tmp_path, cell):
    found = pull_sizing.run_point(pull_sizing.TYPICAL, cell, runs=tmp_path)
    on, off = (found.low, found.high) if cell == "anp_pullup33" else (found.high, found.low)
    assert abs(on) > 1e-6
    assert abs(off) < 1e-3 * abs(on)
    assert 50e3 < found.resistance < 200e3

    # the square law runs about 10 % high at typical, and 25 % still rejects a factor of 2
    assert found.hand_current == pytest.approx(abs(on), rel=0.25)
    assert (tmp_path / cell / pull_sizing.TYPICAL.name / "deck.sp").is_file()
