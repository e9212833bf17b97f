import re

import pytest

from anpitch import ROOT, configuration
from anpitch.benches import margin, shared
from anpitch.benches.margin import EDGE, FALL_AT, HOLD, RISE_AT, STOP, MarginError

CELL = "anp_up12_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
DOMAINS = {"A": "vdd", "in_b": "vdd", "n1": "vddio", "n2": "vddio", "Y": "vddio", "VDDIO": "vddio", "VDD": "vdd",
           "VSS": "ground"}
VDD = 1.2
VDDIO = 3.3

TEXT = """* small up-converter
.subckt anp_up12_x1 A Y VDDIO VDD VSS
X0 in_b A VDD VDD sg13_lv_pmos ad=0.99p pd=4.99u as=0.99p ps=4.99u w=2u l=0.13u
X1 n1 A VSS VSS sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.6u
X2 VSS in_b n2 VSS sg13_hv_nmos ad=0.85p pd=5.68u as=475f ps=2.88u w=2.5u l=0.6u
X3 n2 n1 VDDIO VDDIO sg13_hv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.7u
X4 Y n1 VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u
X5 in_b A VSS VSS sg13_lv_nmos ad=0.495p pd=2.99u as=0.495p ps=2.99u w=1u l=0.13u
Cw0 n1 VSS 1e-15
.ends anp_up12_x1
"""


def size(line, name):
    return re.search(rf"\b{name}=(\S+)", line).group(1)


# netlist

def test_pull_downs_are_the_hv_nmos_driven_from_vdd_onto_vddio_nets():
    found = margin.pull_downs(TEXT, CELL, DOMAINS)
    assert [device.name for _, device in found] == ["X1", "X2"]


def test_only_pull_downs_are_weakened():
    text, names = margin.weakened(TEXT, CELL, DOMAINS)
    assert names == ["X1", "X2"]
    before, after = TEXT.splitlines(), text.splitlines()
    for old, new in zip(before, after):
        if old.split()[:1] in (["X1"], ["X2"]):
            assert float(size(new, "w")[:-1]) == pytest.approx(0.8 * float(size(old, "w")[:-1]))
            assert size(new, "pd") == size(old, "pd")
        else:
            assert new == old
    assert size(after[4], "as") == "380f"
    assert size(after[3], "ad") == "0.38p"


@pytest.mark.parametrize("unit", ["u", "um"])
def test_width_keeps_its_unit(unit):
    line = f"X1 n1 A VSS VSS sg13_hv_nmos l=0.6{unit} w=2.5{unit} ad=0.475p as=475f"
    assert margin.scale_size(line, 0.8) == f"X1 n1 A VSS VSS sg13_hv_nmos l=0.6{unit} w=2{unit} ad=0.38p as=380f"


def test_width_in_metres_fails():
    with pytest.raises(MarginError, match="no width in microns"):
        margin.scale_size("X1 n1 A VSS VSS sg13_hv_nmos l=0.6u w=2.5e-6", 0.8)


@pytest.mark.parametrize("source", ["VDD", "VDDIO", "in_b"])
def test_device_without_a_ground_terminal_is_no_pull_down(source):
    text = TEXT.replace("Cw0", f"X6 n1 in_b {source} VSS sg13_hv_nmos w=0.5u l=0.6u\nCw0")
    found = margin.pull_downs(text, CELL, DOMAINS)
    assert [device.name for _, device in found] == ["X1", "X2"]


def test_output_nmos_on_a_vddio_gate_is_no_pull_down():
    text = TEXT.replace("X1 n1 A VSS", "X1 n1 n2 VSS").replace("X2 VSS in_b n2", "X2 VSS n1 n2")
    with pytest.raises(MarginError, match="no hv NMOS"):
        margin.pull_downs(text, CELL, DOMAINS)


@pytest.mark.parametrize("text, message", [
    (TEXT.replace(".subckt anp_up12_x1", ".subckt anp_other_x1"), "no subcircuit"),
    (TEXT.replace(".ends anp_up12_x1\n", ""), "no .ends"),
    (TEXT.replace("w=2.5u l=0.6u\nX2", "l=0.6u\nX2"), "cannot read"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(shared.BenchError, match=message):
        margin.weakened(text, CELL, DOMAINS)


# edges

def waves(rise, fall, low=0.0, high=VDDIO, step=5e-12):
    """A from input_points, Y settled at low and high, ramping over 0.25 ns to reach 90 % (or 10 %) at the
    given delay after A's 50 % plus 25 ps."""
    corners, levels = zip(*margin.input_points(VDD))
    times, inputs, outputs = [], [], []
    output_corners = [(0.0, low), (RISE_AT + EDGE / 2 + rise - 0.2e-9, low),
                      (RISE_AT + EDGE / 2 + rise + 0.05e-9, high), (FALL_AT + EDGE / 2 + fall - 0.2e-9, high),
                      (FALL_AT + EDGE / 2 + fall + 0.05e-9, low), (STOP, low)]
    output_times, output_levels = zip(*output_corners)
    count = round(STOP / step)
    for index in range(count + 1):
        when = index * step
        times.append(when)
        inputs.append(shared.value_at(corners, levels, when))
        outputs.append(shared.value_at(output_times, output_levels, when))
    return {"time": times, "v(a)": inputs, "v(y)": outputs}


def figures(lines):
    return {name: float(value) for name, value in (re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)}


@pytest.mark.parametrize("rise, fall", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_each_edge_is_reported_under_its_own_name(rise, fall):
    found = figures(margin.lines(waves(rise, fall), VDD, VDDIO))
    assert found["rise_ns"] == pytest.approx(rise * 1e9 + 0.025, abs=0.002)
    assert found["fall_ns"] == pytest.approx(fall * 1e9 + 0.025, abs=0.002)


@pytest.mark.parametrize("low, high, passes", [
    (0.0099 * VDDIO, VDDIO, True), (0.0101 * VDDIO, VDDIO, False),
    (0.0, 0.9901 * VDDIO, True), (0.0, 0.9899 * VDDIO, False),
])
def test_output_must_be_settled_before_each_edge(low, high, passes):
    run = waves(1e-9, 1e-9, low=low, high=high)
    if passes:
        margin.lines(run, VDD, VDDIO)
    else:
        with pytest.raises(MarginError, match="not settled"):
            margin.lines(run, VDD, VDDIO)


def test_output_that_never_arrives_fails():
    run = waves(1e-9, 1e-9)
    run["v(y)"] = [min(value, 0.899 * VDDIO) for value in run["v(y)"]]
    with pytest.raises(MarginError, match="never reaches"):
        margin.edge_delay(run, VDD, VDDIO, RISE_AT, rises=True)


def test_output_arriving_after_the_hold_fails():
    with pytest.raises(MarginError, match="never reaches"):
        margin.lines(waves(HOLD + 1e-9, 1e-9), VDD, VDDIO)


def test_inverted_output_fails():
    run = waves(1e-9, 1e-9, low=VDDIO, high=0.0)
    with pytest.raises(MarginError):
        margin.lines(run, VDD, VDDIO)


def test_truncated_run_fails():
    run = waves(1e-9, 1e-9)
    keep = sum(1 for when in run["time"] if when < FALL_AT + 5e-9)
    run = {name: values[:keep] for name, values in run.items()}
    with pytest.raises(MarginError, match="run ends"):
        margin.lines(run, VDD, VDDIO)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / margin.WAVES
    path.write_text("time v(a) v(y)\n0 0 0\n1e-9 0.5 nan?\n")
    with pytest.raises(shared.BenchError):
        shared.read_waves(path, margin.COLUMNS)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(shared.BenchError):
        shared.read_waves(tmp_path / margin.WAVES, margin.COLUMNS)


# second simulation at another time step

@pytest.mark.ngspice
def test_edges_agree_at_a_finer_time_step(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/slices.toml {CELL}'"
    corner = configuration.Corner("typical", "tt", 27.0, VDD, VDDIO, "typ")
    header = "\n".join([shared.models(corner), f".temp {corner.temp:g}"])
    bench = shared.load_bench(CELL, corner, header, NETLIST)
    coarse = figures(margin.measure(bench, tmp_path / "coarse"))
    fine = figures(margin.measure(bench, tmp_path / "fine", largest_step=margin.LARGEST_STEP / 5))

    # the edges differ by far more than the tolerance, so a swapped rise and fall would not pass
    assert abs(coarse["rise_ns"] - coarse["fall_ns"]) > 0.2
    for name in ("rise_ns", "fall_ns"):
        assert coarse[name] == pytest.approx(fine[name], rel=0.02)
