import importlib.util

import pytest

from anpitch import ROOT

spec = importlib.util.spec_from_file_location("secprot_sizing", ROOT / "benches" / "secprot_sizing.py")
secprot_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(secprot_sizing)

BenchError = secprot_sizing.BenchError
Leakage = secprot_sizing.Leakage
Point = secprot_sizing.Point

CORNERS = """\
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
.LIB res_typ_mismatch
  .param rsh_rppd  = 999.0
.ENDL res_typ_mismatch
.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs
.LIB res_wcs
  .param rsh_rppd  = 286.0
.ENDL res_wcs
"""

MODELS = """\
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6
+weff=w-0.04e-6
+rzspec=80e-6
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+tc1=170e-6
+tc2=0.4e-6
+tc1rc=-950e-6
.ends rppd
"""


def write_kit(folder, models=MODELS):
    (folder / "cornerRES.lib").write_text(CORNERS)
    (folder / "resistors_mod.lib").write_text(models)
    return folder


def write_leakage(path, rows, names=("cell", "resistor", "c0")):
    lines = [" v-sweep " + " ".join(names)] + [" " + " ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# cell

def test_cell_reads_its_resistor_and_clamp():
    sizes = secprot_sizing.read_sizes()
    assert sizes.resistor.model == "rppd"
    assert sizes.clamp.model == "sg13_hv_nmos"
    assert sizes.clamp.w / sizes.clamp.fingers >= secprot_sizing.SMALLEST_FINGER


def test_cell_without_its_clamp_fails(tmp_path):
    text = secprot_sizing.NETLIST.read_text()
    path = tmp_path / "anp_secprot.cdl"
    path.write_text(text.replace("XMN1 ", "XMN2 "))
    with pytest.raises(BenchError, match="no sg13_hv_nmos XMN1"):
        secprot_sizing.read_sizes(path)

    path.write_text(text.replace("XMN1 Y VSS VSS VSS", "XMN1 Y Y VSS VSS"))
    with pytest.raises(BenchError, match="not a clamp"):
        secprot_sizing.read_sizes(path)


def test_candidates_keep_to_the_finger_rules():
    assert secprot_sizing.read_candidate("4x2.5").width == pytest.approx(10.0)
    for text, message in (("4x0.25", "narrower"), ("4x2.503", "grid"), ("4 by 2.5", "cannot read"), ("0x2.5", "no finger")):
        with pytest.raises(BenchError, match=message):
            secprot_sizing.read_candidate(text)


# hand resistance

def test_kit_parameters_are_read_from_the_rppd_section(tmp_path):
    model = secprot_sizing.read_rppd_model(write_kit(tmp_path))
    assert model.sheet == {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}
    assert model.width_offset == pytest.approx(0.006)
    assert (model.xw, model.rzspec) == (0.006, 35e-6)
    assert (model.tc1, model.tc2, model.tc1rc, model.tc2rc) == (170e-6, 0.4e-6, -950e-6, 0.0)


def test_kit_without_a_parameter_fails(tmp_path):
    write_kit(tmp_path, MODELS.replace("+tc1=170e-6\n", ""))
    with pytest.raises(BenchError, match="tc1 is given 0 times"):
        secprot_sizing.read_rppd_model(tmp_path)


def test_hand_resistance_adds_body_and_heads(tmp_path):
    model = secprot_sizing.read_rppd_model(write_kit(tmp_path))
    assert model.resistance("typ", 2.0, 4.0, 27.0) == pytest.approx(260 * 4 / 2.012 + 35)
    hot = 260 * 4 / 2.012 * (1 + 98 * (170e-6 + 98 * 0.4e-6)) + 35 * (1 - 98 * 950e-6)
    assert model.resistance("typ", 2.0, 4.0, 125.0) == pytest.approx(hot)


# simulator output

def test_resistance_round_trip(tmp_path):
    path = tmp_path / "resistance.txt"
    path.write_text(" v-sweep current\n 1.0e-01 2.0e-04\n 1.0e+00 1.6e-03\n")
    assert secprot_sizing.read_resistance(path) == pytest.approx((500.0, 625.0))


def test_garbled_or_missing_resistance_fails(tmp_path):
    path = tmp_path / "resistance.txt"
    with pytest.raises(BenchError, match="no simulator output"):
        secprot_sizing.read_resistance(path)

    cases = ((" v-sweep current\n 1.0e-01 2.0e-04\n 1.0e+00 2.0x-03\n", "line 3 is not numeric"),
             (" v-sweep current\n 1.0e-01 2.0e-04\n 1.0e+00\n", "line 3 has 1 fields"),
             (" v-sweep\n 1.0e-01\n 1.0e+00\n", "no column current"),
             (" v-sweep current\n 1.0e-01 2.0e-04\n", "expected 0.1 1 V"),
             (" v-sweep current\n 1.0e-01 0\n 1.0e+00 2.0e-03\n", "no current flows"),
             ("", "empty"))
    for text, message in cases:
        path.write_text(text)
        with pytest.raises(BenchError, match=message):
            secprot_sizing.read_resistance(path)


def test_leakage_round_trip(tmp_path):
    path = tmp_path / "leakage.txt"
    write_leakage(path, [(0.0, 1e-16, 2e-17, 3e-16), (3.6, 3.4e-10, 2e-17, 6.7e-10)])
    cell, resistor, candidates = secprot_sizing.read_leakage(path, 3.6, 1)
    assert cell == Leakage(at_vddio=3.4e-10, at_zero=1e-16)
    assert resistor == Leakage(at_vddio=2e-17, at_zero=2e-17)
    assert candidates == [Leakage(at_vddio=6.7e-10, at_zero=3e-16)]


def test_garbled_or_missing_leakage_fails(tmp_path):
    path = tmp_path / "leakage.txt"
    with pytest.raises(BenchError, match="no simulator output"):
        secprot_sizing.read_leakage(path, 3.6, 1)

    write_leakage(path, [(0.0, 0.0, 0.0, 0.0)])
    with pytest.raises(BenchError, match="expected 0 and 3.6 V"):
        secprot_sizing.read_leakage(path, 3.6, 1)

    write_leakage(path, [(0.0, 0.0, 0.0), (3.6, 3.4e-10, 0.0)], names=("cell", "resistor"))
    with pytest.raises(BenchError, match="no column c0"):
        secprot_sizing.read_leakage(path, 3.6, 1)

    path.write_text(" v-sweep cell resistor c0\n 0 0 0 0\n 3.6 nan 0 0\n")
    with pytest.raises(BenchError, match="line 3 is not finite"):
        secprot_sizing.read_leakage(path, 3.6, 1)


# picks

def test_larger_current_is_taken_in_either_order_and_sign():
    assert Leakage(at_vddio=3e-10, at_zero=1e-12).larger == 3e-10
    assert Leakage(at_vddio=1e-12, at_zero=3e-10).larger == 3e-10
    assert Leakage(at_vddio=1e-12, at_zero=-3e-10).larger == 3e-10


def test_worst_point_is_taken_in_either_order():
    small, large = Leakage(1e-10, 0.0), Leakage(4e-10, 0.0)
    cool = secprot_sizing.ClampRun(Point("ff", -40.0, 3.6), large, {"wide": small}, small)
    hot = secprot_sizing.ClampRun(Point("ff", 125.0, 3.6), small, {"wide": large}, small)
    for runs in ([cool, hot], [hot, cool]):
        assert secprot_sizing.worst(runs) is cool
        assert secprot_sizing.worst(runs, lambda run: run.candidates["wide"]) is hot


def test_resistance_extremes_are_taken_in_either_order():
    low = secprot_sizing.Resistance("bcs", -40.0, 498.0, 498.0, 498.0)
    middle = secprot_sizing.Resistance("typ", 27.0, 552.0, 552.0, 552.0)
    high = secprot_sizing.Resistance("wcs", 125.0, 612.0, 612.0, 612.0)
    for results in ([low, middle, high], [high, middle, low]):
        assert secprot_sizing.extremes(results) == (low, high)


# one point in ngspice

@pytest.mark.ngspice
def test_clamp_point_at_the_hot_fast_corner(tmp_path):
    sizes = secprot_sizing.read_sizes()
    limit = secprot_sizing.read_limits()["leakage"]
    candidates = [secprot_sizing.read_candidate("2x2.5"), secprot_sizing.read_candidate("4x2.5")]
    run = secprot_sizing.run_clamp(Point("ff", 125.0, 3.6), sizes, candidates, runs=tmp_path)

    assert 0 < run.cell.at_vddio < limit / 2
    assert abs(run.cell.at_zero) < 1e-12
    assert run.resistor_alone.larger < 1e-12

    # same fingers, twice as many of them
    narrow, wide = (run.candidates[candidate].at_vddio for candidate in candidates)
    assert wide == pytest.approx(2 * narrow, rel=0.05)
