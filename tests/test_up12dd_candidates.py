import importlib.util
import math
from pathlib import Path

import pytest

from anpitch.configuration import Corner

BENCH = Path(__file__).resolve().parent.parent / "benches" / "up12dd_candidates.py"
spec = importlib.util.spec_from_file_location("up12dd_candidates", BENCH)
candidates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(candidates)
BenchError = candidates.BenchError
Result = candidates.Result

LIBRARY = """* two subcircuits
.subckt inner a y vdd vss wp=2u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt outer a y vdd vss wide=1u
XIN a b vdd vss inner wp={2*wide}
XPD b a vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
.ends
"""


def result(rise, fall, failure=""):
    return Result(rise, fall, 1e-12, 2e-12, 3e-12, 4e-12, failure)


# sizes

@pytest.mark.parametrize("text, names, value", [
    ("0.4u", {}, 0.4e-6),
    ("{5e-6*pd_scale}", {"pd_scale": 0.8}, 4e-6),
    ("{2*wide}", {"wide": 1.5e-6}, 3e-6),
    ("130n", {}, 130e-9),
])
def test_size_is_read(text, names, value):
    assert candidates.evaluate(text, names) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{wide*2}", "{5u**2}", "{__import__}", "{0.4u +}", "four"])
def test_unknown_or_garbled_size_fails(text):
    with pytest.raises(BenchError, match="cannot read the size"):
        candidates.evaluate(text, {})


def test_gate_area_sums_nested_subcircuits_at_their_instance_sizes():
    # outer at wide 1.5u: inner PMOS 3 x 0.13, inner NMOS 1 x 0.13, pull-down 5 x 0.6
    area = candidates.gate_area(LIBRARY, "outer", {"wide": 1.5e-6})
    assert area == pytest.approx(3 * 0.13 + 1 * 0.13 + 5 * 0.6)
    assert candidates.gate_area(LIBRARY, "outer", {}) == pytest.approx(2 * 0.13 + 1 * 0.13 + 5 * 0.6)


def test_plain_candidate_area_matches_its_devices():
    # two lv inverters (2 and 1 um at 0.13), pull-downs 5 x 0.6 each, loads 0.4 x 0.7 each,
    # output 2 x 0.5 and 1 x 0.6
    expected = 2 * (2 * 0.13 + 1 * 0.13) + 2 * 5 * 0.6 + 2 * 0.4 * 0.7 + 2 * 0.5 + 1 * 0.6
    assert candidates.gate_area(candidates.LIBRARY.read_text(), "plain", {}) == pytest.approx(expected)


def test_missing_subcircuit_or_unsized_device_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        candidates.gate_area(LIBRARY, "other", {})
    with pytest.raises(BenchError, match="cannot size"):
        candidates.gate_area(LIBRARY.replace("w=1u l=0.13u", "w=1u"), "inner", {})


# slowest edge

@pytest.mark.parametrize("first, second", [(1.2e-9, 1.5e-9), (1.5e-9, 1.2e-9)])
def test_slowest_edge_is_the_larger_in_either_order(first, second):
    results = {"cold": result(first, second), "hot": result(second, first)}
    assert candidates.slowest(results, "rise") == (1.5e-9, "hot" if second > first else "cold")
    assert candidates.slowest(results, "fall") == (1.5e-9, "cold" if second > first else "hot")


def test_failed_point_is_left_out_of_the_slowest_and_listed():
    results = {"typical": result(1e-9, 1e-9), "slow": result(math.nan, math.nan, "Y is at 0.09 V")}
    assert candidates.slowest(results, "rise") == (1e-9, "typical")
    line = candidates.table([("printed", 10.0, results)]).splitlines()[1]
    assert line.endswith("slow")


# through ngspice

@pytest.mark.ngspice
def test_failed_run_raises(tmp_path):
    point = Corner("typical", "tt", 27.0, 1.2, 3.3, "typ")
    with pytest.raises(BenchError, match="ngspice failed"):
        candidates.run("missing", "no_such_subcircuit", {}, point, runs=tmp_path)


@pytest.mark.ngspice
def test_plain_candidate_switches_at_the_typical_point(tmp_path):
    point = Corner("typical", "tt", 27.0, 1.2, 3.3, "typ")
    found = candidates.run("plain", "plain", {}, point, runs=tmp_path)
    assert not found.failure
    assert 0.1e-9 < found.rise < 5e-9 and 0.1e-9 < found.fall < 5e-9
    assert found.vddio < 1e-9 and found.vdd < 1e-9
