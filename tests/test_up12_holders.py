import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from anpitch.benches import shared, stress
from anpitch.layout.kit import KIT_NAME

BENCH = Path(__file__).resolve().parent.parent / "benches" / "up12_holders.py"
spec = importlib.util.spec_from_file_location("up12_holders", BENCH)
holders = importlib.util.module_from_spec(spec)
spec.loader.exec_module(holders)
BenchError = holders.BenchError
Candidate = holders.Candidate
Run = holders.Run

CELL = "anp_up12_x1"
PORTS = ["A", "Y", "VDDIO", "VDD", "VSS"]
DOMAINS = {"A": "vdd", "Y": "vddio", "VDDIO": "vddio", "VDD": "vdd", "VSS": "ground"}
HOLDER_NAMES = ("XMN5", "XMN6", "XMN7")
STRESS_POINT = "ss_m40_1v08_3v60"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XM")}


def sizes(words):
    return {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def bench():
    return shared.Bench(CELL, PORTS, DOMAINS, "", Path("unused.cdl"), "typical", 1.2, 3.3)


def waves(n1, n2, in_b):
    return {"time": [0.0, 1e-9, 2e-9][:len(n1)], "v(xdut.n1)": n1, "v(xdut.n2)": n2, "v(xdut.in_b)": in_b}


def written(runs, candidate):
    folder = runs / re.sub(r"\W+", "_", candidate.label).strip("_")
    folder.mkdir(parents=True)
    path = folder / f"{CELL}.cdl"
    path.write_text(candidate.netlist(holders.TEMPLATE.read_text()))
    return path


# netlist of a candidate

def test_plain_candidate_has_no_holders():
    text = Candidate("plain", 3.0).netlist(holders.TEMPLATE.read_text())
    found = devices(text)
    assert not set(HOLDER_NAMES) & set(found)
    assert sizes(found["XMP1"])["w"] == "3u"
    assert "$" not in text


def test_held_candidate_has_all_three_holders_at_their_sizes():
    text = Candidate("held", 4.0, (0.4, 0.8), (0.5, 1.5)).netlist(holders.TEMPLATE.read_text())
    found = devices(text)
    assert found["XMN5"][1:6] == ["n1", "n2", "VSS", "VSS", "sg13_hv_nmos"]
    assert found["XMN6"][1:6] == ["n2", "n1", "VSS", "VSS", "sg13_hv_nmos"]
    assert found["XMN7"][1:6] == ["in_b", "n2", "VSS", "VSS", "sg13_hv_nmos"]
    for name in ("XMN5", "XMN6"):
        assert (sizes(found[name])["w"], sizes(found[name])["l"]) == ("0.4u", "0.8u")
    assert (sizes(found["XMN7"])["w"], sizes(found["XMN7"])["l"]) == ("0.5u", "1.5u")
    assert sizes(found["XMP1"])["w"] == "4u"
    assert "$" not in text


def test_latch_only_candidate_has_the_latch_and_no_input_holder():
    found = devices(Candidate("latch", 4.0, (0.3, 0.6)).netlist(holders.TEMPLATE.read_text()))
    assert {"XMN5", "XMN6"} <= set(found)
    assert "XMN7" not in found


def test_held_netlist_is_read_by_the_stress_bench(tmp_path):
    path = written(tmp_path, Candidate("held", 4.0, (0.4, 0.8), (0.5, 1.5)))
    names = [device.name for device in stress.read_devices(path, CELL)]
    assert set(HOLDER_NAMES) <= set(names)


@pytest.mark.parametrize("line", ["XMN9 n1 A VSS VSS sg13_hv_nmos w=${wn}u l=0.6u",
                                  "XMN9 in_b n2 VSS VSS sg13_hv_nmos w=${winput}u l=${linput}u",
                                  "XMN9 n1 A VSS VSS sg13_hv_nmos w=$1u l=0.6u"])
def test_template_naming_a_size_not_given_fails(line):
    template = holders.TEMPLATE.read_text().replace(".ENDS", f"{line}\n.ENDS")
    with pytest.raises(BenchError, match="latch only"):
        Candidate("latch only", 4.0, (0.3, 0.6)).netlist(template)


@pytest.mark.parametrize("placeholder, fixed", [("${holders}\n", ""), ("${wp}", "2")], ids=["holders", "wp"])
def test_template_without_a_place_for_a_given_size_fails(placeholder, fixed):
    template = holders.TEMPLATE.read_text()
    assert placeholder in template
    template = template.replace(placeholder, fixed)
    with pytest.raises(BenchError):
        Candidate("held", 4.0, (0.3, 0.6), (0.3, 1.0)).netlist(template)


# bench lines

def test_figures_are_read():
    found = shared.read_figures(["rise_ns = 1.2345", "  vddio_ua = 3.2e-05  ", "hv_over_v = -0.1"])
    assert found == {"rise_ns": 1.2345, "vddio_ua": 3.2e-5, "hv_over_v": -0.1}


@pytest.mark.parametrize("line", ["rise_ns 1.2", "rise_ns = 1.2 ns", "rise_ns == 1.2", "= 1.2", ""])
def test_garbled_line_fails(line):
    with pytest.raises(shared.BenchError, match="cannot read"):
        shared.read_figures(["fall_ns = 1.0", line])


@pytest.mark.parametrize("value", ["1.2ns", "-", "1,2", "nan"])
def test_non_number_fails(value):
    with pytest.raises(shared.BenchError, match="no number"):
        shared.read_figures([f"rise_ns = {value}"])


# least node

@pytest.mark.parametrize("n1, n2, node, least", [
    ([0.0, -0.12, 3.3], [0.1, -0.05, 0.0], "n1", -0.12),
    ([0.0, -0.05, 3.3], [0.1, -0.12, 0.0], "n2", -0.12),
])
def test_least_node_is_the_lowest_sample_in_either_order(n1, n2, node, least):
    assert holders.least_node(waves(n1, n2, [1.2, 0.0, -0.01]), bench()) == (least, node)


def test_least_node_reads_every_sample_to_the_last():
    assert holders.least_node(waves([3.3, 3.3, 3.3], [0.0, 0.0, -0.3], [1.2, 0.0, 0.0]), bench()) == (-0.3, "n2")


def test_least_node_probes_a_port_at_the_fixture():
    found = waves([0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]) | {"v(y)": [3.3, -0.2, 0.0]}
    assert holders.least_node(found, bench(), ("n1", "Y")) == (-0.2, "Y")


def test_least_node_without_its_column_fails():
    found = waves([0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    del found["v(xdut.in_b)"]
    with pytest.raises(BenchError, match=re.escape("v(xdut.in_b)")):
        holders.least_node(found, bench())


# extremes over runs

@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_extreme_is_the_largest_or_least_in_either_order(first, second):
    runs = [Run("margin", "cold", {"rise_ns": first}), Run("margin", "hot", {"rise_ns": second})]
    larger, smaller = ("hot", "cold") if second > first else ("cold", "hot")
    assert holders.extreme(runs, "rise_ns") == (1.5, larger)
    assert holders.extreme(runs, "rise_ns", largest=False) == (1.2, smaller)


def test_extreme_leaves_out_runs_without_the_figure():
    runs = [Run("margin", "typical", {"rise_ns": 1.0}), Run("margin", "slow", {}, "ngspice failed"),
            Run("margin", "hot", {"fall_ns": 9.0})]
    assert holders.extreme(runs, "rise_ns") == (1.0, "typical")
    assert holders.extreme(runs, "rise_ns", largest=False) == (1.0, "typical")


def test_extreme_of_no_run_with_the_figure_is_nan():
    for runs in ([], [Run("margin", "slow", {}, "ngspice failed")]):
        value, where = holders.extreme(runs, "rise_ns")
        assert math.isnan(value) and where == "none"


# summary and table

def candidate_runs():
    return [Run("margin", "typical", {"rise_ns": 1.0, "fall_ns": 1.1}),
            Run("margin", "slow", {}, "ngspice failed"),
            Run("static", "typical", {"vddio_ua": 2e-3, "vdd_ua": 1e-4}),
            Run("stress", "typical", {"least_v": -0.05, "hv_over_v": 0.0}, "", "n1"),
            Run("stress", "ss_m40_1v08_3v60", {"least_v": -0.28}, "the hold has not settled", "n2"),
            Run("vddoff", "typical", {"hv_over_v": 0.1, "vddio_ua": 0.5})]


def test_summary_lists_each_failed_run_by_kind_and_point():
    row = holders.summary("held", candidate_runs())
    assert row[-1] == "margin:slow stress:ss_m40_1v08_3v60"
    assert row[6] == "-280.0 n2 ss_m40_1v08_3v60"
    assert row[1] == "1.000/1.100"


def test_summary_of_no_failure_says_so():
    runs = [run for run in candidate_runs() if not run.failure]
    assert holders.summary("held", runs)[-1] == "-"


def test_table_ends_each_row_with_its_failed_runs():
    lines = holders.table([holders.summary("held", candidate_runs()),
                           holders.summary("plain", candidate_runs()[:1])]).splitlines()
    assert lines[0].startswith("candidate") and lines[0].endswith("failed runs")
    assert lines[1].startswith("held") and lines[1].endswith("margin:slow stress:ss_m40_1v08_3v60")
    assert lines[2].startswith("plain") and lines[2].endswith(" -")


# through ngspice

@pytest.mark.ngspice
def test_run_on_a_netlist_with_a_missing_subcircuit_fails(tmp_path):
    candidate = Candidate("missing", 2.0)
    path = written(tmp_path, candidate)
    path.write_text(path.read_text().replace(".ENDS", "XBUF in_b n2 VDDIO VSS no_such_buffer\n.ENDS"))
    found = holders.run(candidate, "static", holders.TYPICAL, runs=tmp_path)
    assert (found.kind, found.point, found.figures) == ("static", "typical", {})
    assert "ngspice failed" in found.failure


@pytest.mark.parametrize("kind", ["margin", "stress"])
def test_run_on_a_netlist_without_the_cell_fails(tmp_path, kind):
    candidate = Candidate("missing", 2.0)
    path = written(tmp_path, candidate)
    path.write_text(path.read_text().replace(CELL, "other_cell"))
    found = holders.run(candidate, kind, holders.TYPICAL, runs=tmp_path)
    assert found.figures == {} and CELL in found.failure


def least_by_meas(folder, netlist, point):
    """The least voltage of each held node, found by ngspice's own measure on a deck written here."""
    rail = point.vdd
    pairs = " ".join(f"{when:.9g} {volts:.4f}" for when, volts in stress.input_points(rail))
    lines = ["* least held node, second simulation",
             f".lib cornerMOShv.lib mos_{point.process}", f".lib cornerMOSlv.lib mos_{point.process}",
             f".lib cornerRES.lib res_{point.res}", f".temp {point.temp:g}",
             f".include {netlist}",
             ".option method=gear reltol=1e-4",
             f"vio vddio_chip 0 {point.vddio:g}", f"vcore vdd 0 {rail:g}", "vground vss_chip 0 0",
             f"vin a 0 pwl({pairs})",
             f"xdut a y vddio_chip vdd vss_chip {CELL}",
             f"cy y 0 {shared.LOAD:g}",
             ".control", "set num_threads=1",
             f"tran {stress.EDGE / 10:g} {stress.stop_time(rail):.9g} 0 {stress.LARGEST_STEP:g}",
             *[f"meas tran least_{node} min v(xdut.{node})" for node in holders.HELD_NODES],
             ".endc", ".end"]
    folder.mkdir()
    shutil.copy(shared.spiceinit(), folder / ".spiceinit")
    (folder / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT_NAME, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error\b|timestep too small", log), log
    found = {node: float(volts) for node, volts in re.findall(r"(?m)^least_(\w+)\s*=\s*(\S+)", log)}
    assert set(found) == set(holders.HELD_NODES), log
    return found


@pytest.mark.ngspice
def test_least_node_matches_a_second_simulation(tmp_path):
    candidate = next(candidate for candidate in holders.CANDIDATES if candidate.label == "plain, inverter 2u")
    point = next(point for point in holders.STRESS_POINTS if point.name == STRESS_POINT)
    netlist = written(tmp_path / "runs", candidate)

    found = holders.run(candidate, "stress", point, runs=tmp_path / "runs")
    lows = least_by_meas(tmp_path / "check", netlist, point)
    node = min(lows, key=lows.get)
    assert found.node == node
    assert found.figures["least_v"] == pytest.approx(lows[node], abs=0.01)
    assert lows[node] < -0.05
