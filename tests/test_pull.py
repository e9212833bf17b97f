import re
import tomllib

import pytest

from anpitch import ROOT, cli
from anpitch.benches import pull, shared
from anpitch.benches.pull import Pull, PullError
from stand_in import stand_in_ngspice

CELLS = ("anp_pullup33", "anp_pulldown33")
PORTS = ["A", "VDDIO", "VSS"]
DOMAINS = {"A": "vddio", "VDDIO": "vddio", "VSS": "ground"}
VDDIO = 3.3
FIGURES = ["resistance_kohm", "i_low_ua", "i_high_ua", "open_ratio"]
DEVICE = "X0 A VSS VDDIO VDDIO sg13_hv_pmos w=0.5u l=1.5u"

# a healthy pull-up as ngspice signs it: va takes 33 uA from the cell at 0 V
LOW = 33e-6
HIGH = -3e-21
OPEN_VOLTS = 3.3


def limit(row, bound):
    """A bound of a locked row or of one of the project's own."""
    found = [entry for name in ("slices.limits.toml", "cells.toml")
             for entry in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []) if entry["name"] == row]
    assert len(found) == 1, row
    return found[0][bound]


def write_netlist(folder, lines=(DEVICE,), cell=CELLS[0]):
    path = folder / f"{cell}.spice"
    rows = [f"* {cell}, written by the test", f".subckt {cell} {' '.join(PORTS)}", *lines, f".ends {cell}"]
    path.write_text("\n".join(rows) + "\n")
    return path


def bench_of(netlist, cell=CELLS[0], domains=DOMAINS):
    return shared.Bench(cell, PORTS, dict(domains), "", netlist, "typical", 1.2, VDDIO, pull.SIGNALS)


def sweep_text(rows=None, low=LOW, high=HIGH, header=" ".join(pull.COLUMNS)):
    """A wrdata table of the sweep of A, i(va) as ngspice signs it."""
    rows = [(0.0, 0.0, low), (VDDIO, VDDIO, high)] if rows is None else rows
    return "\n".join([header] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n"


def log_text(volts=OPEN_VOLTS):
    return f"No. of Data Rows : 1\nv(a_open) = {volts:.12e}\n"


def printed(lines):
    figures = shared.read_figures(lines)
    assert list(figures) == FIGURES
    return figures


def figures_of(tmp_path, low=LOW, high=HIGH, volts=OPEN_VOLTS):
    """The printed figures of a run whose sweep and op are read back as ngspice would write them."""
    path = tmp_path / pull.SWEEP
    path.write_text(sweep_text(low=low, high=high))
    into_low, into_high = pull.currents(path, VDDIO)
    return printed(Pull(into_low, into_high, shared.printed(log_text(volts), pull.OPEN), VDDIO).lines())


# figures and their signs

def test_pull_up_figures(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["i_low_ua"] == pytest.approx(-33, rel=1e-6)
    assert figures["i_high_ua"] == pytest.approx(3e-15, rel=1e-5)
    assert figures["resistance_kohm"] == pytest.approx(VDDIO / 33e-6 / 1e3, rel=1e-5)
    assert figures["open_ratio"] == 1


def test_pull_down_figures(tmp_path):
    figures = figures_of(tmp_path, low=0.0, high=-50e-6, volts=2e-9)
    assert figures["i_low_ua"] == 0 and figures["i_high_ua"] == pytest.approx(50, rel=1e-6)
    assert figures["resistance_kohm"] == pytest.approx(66, rel=1e-5)
    assert figures["open_ratio"] == pytest.approx(2e-9 / VDDIO, rel=1e-5)
    assert "i_low_ua = 0" in Pull(-0.0, 50e-6, 0.0, VDDIO).lines()


# the bench's own limit: the current into A must grow from 0 V to VDDIO

@pytest.mark.parametrize("low, high", [(0.0, 0.0), (-1e-6, -1e-6), (1e-12, 0.0), (0.0, -1e-12), (5e-6, -5e-6)])
def test_no_pull_or_a_wrong_way_pull_fails(low, high):
    with pytest.raises(PullError, match="pulls nothing or pulls the wrong way"):
        Pull(low, high, VDDIO, VDDIO).lines()


@pytest.mark.parametrize("low, high", [(-1e-12, 0.0), (0.0, 1e-12), (-1e-6, -1e-6 + 1e-15)])
def test_least_rising_current_passes(low, high):
    figures = printed(Pull(low, high, VDDIO, VDDIO).lines())
    assert figures["resistance_kohm"] == pytest.approx(VDDIO / (high - low) / 1e3, rel=1e-5)


def test_wrong_way_sweep_read_back_fails(tmp_path):
    """A cell that takes current at 0 V and gives it back at VDDIO, as a resistor to the wrong rail would not."""
    with pytest.raises(PullError, match="wrong way"):
        figures_of(tmp_path, low=-10e-6, high=10e-6)


# figures against the rows

@pytest.mark.parametrize("kohm, passes", [(49.99, False), (50.01, True), (199.99, True), (200.01, False)])
@pytest.mark.parametrize("cell, row", [("anp_pullup33", "pullup33_resistance"),
                                       ("anp_pulldown33", "pulldown33_resistance")])
def test_resistance_rows_are_judged_on_the_printed_figure(tmp_path, kohm, passes, cell, row):
    amperes = VDDIO / (kohm * 1e3)
    low, high = (amperes, 0.0) if cell == "anp_pullup33" else (0.0, -amperes)
    figures = figures_of(tmp_path, low=low, high=high)
    assert figures["resistance_kohm"] == pytest.approx(kohm, rel=1e-5)
    assert (limit(row, "min") <= figures["resistance_kohm"] <= limit(row, "max")) == passes


@pytest.mark.parametrize("ratio, passes", [(0.98999, False), (0.99001, True)])
def test_pull_up_open_ratio_is_judged_on_the_printed_figure(tmp_path, ratio, passes):
    figures = figures_of(tmp_path, volts=ratio * VDDIO)
    assert (figures["open_ratio"] >= limit("pullup33_open", "min")) == passes


@pytest.mark.parametrize("ratio, passes", [(0.01001, False), (0.00999, True)])
def test_pull_down_open_ratio_is_judged_on_the_printed_figure(tmp_path, ratio, passes):
    figures = figures_of(tmp_path, low=0.0, high=-30e-6, volts=ratio * VDDIO)
    assert (figures["open_ratio"] <= limit("pulldown33_open", "max")) == passes


# sweep and op

@pytest.mark.parametrize("rows, message", [
    ([(0.0, 0.0, LOW)], "holds 1 rows, the sweep of A has 2"),
    ([(VDDIO, VDDIO, HIGH)], "holds 1 rows"),
    ([(0.0, 0.0, LOW), (1.65, 1.65, 0.0), (VDDIO, VDDIO, HIGH)], "holds 3 rows"),
    ([], "holds no data"),
    ([(VDDIO, VDDIO, HIGH), (0.0, 0.0, LOW)], "line 2: v-sweep is 3.3 V, the sweep holds A at 0 V"),
    ([(0.0, 0.0, LOW), (3.0, 3.0, HIGH)], "line 3: v-sweep is 3 V"),
    ([(0.0, 0.01, LOW), (VDDIO, VDDIO, HIGH)], r"line 2: v\(a\) is 0.01 V"),
])
def test_sweep_without_both_points_fails(tmp_path, rows, message):
    path = tmp_path / pull.SWEEP
    path.write_text(sweep_text(rows))
    with pytest.raises(shared.BenchError, match=message):
        pull.currents(path, VDDIO)


@pytest.mark.parametrize("text, message", [
    (sweep_text([(0.0, 0.0), (VDDIO, VDDIO)], header="v-sweep v(a)"), r"has no column i\(va\)"),
    (sweep_text().replace("e-05", "x-05"), "line 2 is not numeric"),
    (sweep_text()[:-30], "fields, expected 3"),
    (sweep_text().replace(f"{HIGH:.12e}", "nan"), "not finite"),
    ("", "is empty")])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / pull.SWEEP
    path.write_text(text)
    with pytest.raises(shared.BenchError, match=message):
        pull.currents(path, VDDIO)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(shared.BenchError, match="no simulator output sweep.txt"):
        pull.currents(tmp_path / pull.SWEEP, VDDIO)


# runs of measure with the simulator replaced

def fake_simulator(monkeypatch, sweep=None, log=None):
    """Writes the sweep where ngspice would and returns log as its log; None leaves the sweep out."""
    decks = []

    def simulate(folder, text):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        if sweep is not None:
            (folder / pull.SWEEP).write_text(sweep)
        return log_text() if log is None else log

    monkeypatch.setattr(shared, "simulate", simulate)
    return decks


def test_measure_prints_every_figure(tmp_path, monkeypatch):
    decks = fake_simulator(monkeypatch, sweep_text())
    figures = printed(pull.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs"))
    assert len(decks) == 1
    assert figures["i_low_ua"] == pytest.approx(-33, rel=1e-6)


@pytest.mark.parametrize("log, message", [
    ("No. of Data Rows : 1\n", r"prints v\(a_open\) 0 times"),
    (log_text() + log_text(), "2 times"),
    ("v(a_open) = 3.3x\n", "not a number"),
    ("v(a_open) = nan\n", "not finite")])
def test_missing_or_garbled_open_point_fails(tmp_path, monkeypatch, log, message):
    fake_simulator(monkeypatch, sweep_text(), log)
    with pytest.raises(shared.BenchError, match=message):
        pull.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs")


def test_run_that_writes_no_sweep_fails(tmp_path, monkeypatch):
    fake_simulator(monkeypatch)
    with pytest.raises(shared.BenchError, match="no simulator output"):
        pull.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs")


@pytest.mark.parametrize("line", ["X9 A VSS VDDIO VDDIO sg13_hv_pmos w=0.5u", "X9 A VSS VDDIO sg13_hv_pmos w=1u l=1u",
                                  "X9 A VSS VDDIO VDDIO sg13_hv_pmos w=0.5u l=1.5x", "M9 A VSS VDDIO VDDIO pmos",
                                  "X9 A VDDIO VSS rppd w=1u", "Cw9 A 3e-15"])
def test_unreadable_device_line_fails(tmp_path, monkeypatch, line):
    decks = fake_simulator(monkeypatch, sweep_text())
    with pytest.raises(shared.BenchError, match="line 4: cannot read"):
        pull.measure(bench_of(write_netlist(tmp_path, [DEVICE, line])), tmp_path / "runs")
    assert decks == []


@pytest.mark.parametrize("domains, message", [({"A": "ground"}, "not in the VDDIO domain"),
                                              ({"VDDIO": "vdd"}, "no supply port in the vddio domain"),
                                              ({"VSS": "vddio"}, "no supply port in the ground domain")])
def test_fixture_outside_vddio_and_ground_fails(tmp_path, monkeypatch, domains, message):
    decks = fake_simulator(monkeypatch, sweep_text())
    with pytest.raises(shared.BenchError, match=message):
        pull.measure(bench_of(write_netlist(tmp_path), domains=DOMAINS | domains), tmp_path / "runs")
    assert decks == []


# deck

def test_deck_holds_a_at_both_levels_and_leaves_a_second_a_open(tmp_path):
    bench = bench_of(write_netlist(tmp_path))
    text = pull.deck(bench)
    assert re.search(rf"(?m)^v_vddio vddio_chip 0 {VDDIO:g}$", text) and re.search(r"(?m)^v_ground vss_chip 0 0$", text)
    assert re.search(rf"(?m)^va a 0 0$", text) and re.search(rf"(?m)^xdut a vddio_chip vss_chip {CELLS[0]}$", text)
    assert re.search(rf"(?m)^xopen a_open vddio_chip vss_chip {CELLS[0]}$", text)
    assert [line for line in text.splitlines() if "a_open" in re.split(r"[\s()]+", line)] == [
        f"xopen a_open vddio_chip vss_chip {CELLS[0]}", "print v(a_open)"]
    assert re.search(rf"(?m)^dc va 0 {VDDIO:g} {VDDIO:g}$", text)
    assert re.search(rf"(?m)^wrdata {pull.SWEEP} v\(a\) i\(va\)$", text)
    assert f"abstol={shared.ABSTOL:g}" in text and "rshunt" not in text and "set num_threads=1" in text
    assert text.index("\nop\n") < text.index("print v(a_open)") < text.index("\ndc va")


# failed runs through a stand-in ngspice

def fake_ngspice(tmp_path, monkeypatch, code, message):
    """An ngspice on PATH that writes a healthy sweep, prints the open point and message and exits with code, run as
    a sign-off bench."""
    sweep = tmp_path / "healthy" / pull.SWEEP
    sweep.parent.mkdir()
    sweep.write_text(sweep_text())
    body = f"cp {sweep} {pull.SWEEP}\necho 'v(a_open) = 3.3'\necho '{message}'\nexit {code}\n"
    return stand_in_ngspice(tmp_path, monkeypatch, body, write_netlist(tmp_path), vddio=VDDIO) / "pull"


def test_stand_in_ngspice_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, monkeypatch, 0, "Note: Simulation executed from .control section")
    assert cli.main(["pull", "--signoff", CELLS[0]]) == 0
    out, _ = capsys.readouterr()
    figures = printed(out.splitlines())
    assert figures["resistance_kohm"] == pytest.approx(100, rel=1e-5) and figures["open_ratio"] == 1
    assert (folder / "deck.sp").is_file()


@pytest.mark.parametrize("code, message", [(1, "ngspice stopped"), (0, "Error: no such vector i(va)"),
                                           (0, "run simulation(s) aborted"),
                                           (0, "doAnalyses: DC:  Timestep too small")])
def test_failed_ngspice_run_prints_no_figure(tmp_path, monkeypatch, capsys, code, message):
    fake_ngspice(tmp_path, monkeypatch, code, message)
    assert cli.main(["pull", "--signoff", CELLS[0]]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert error.startswith("anpitch: error: ") and f"ngspice failed (exit {code})" in error


# the schematic at the typical corner

def schematic_netlist(folder, cell):
    """The cell's CDL devices in a subcircuit of their own, as the extracted netlist will hold them."""
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    text = cdl.read_text()
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()
    devices = [line for _, line in shared.subcircuit_lines(text, cell, cdl.name)
               if line.strip() and not line.lstrip().startswith("*")]
    assert devices, cdl
    path = folder / f"{cell}.spice"
    path.write_text("\n".join([f"* {cell} from its schematic", f".subckt {cell} {' '.join(ports)}", *devices,
                               f".ends {cell}"]) + "\n")
    return path


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_at_the_typical_corner(tmp_path, cell):
    corner = shared.build_corner("typical")
    assert (corner.process, corner.temp, corner.vddio) == ("tt", 27, 3.3)
    netlist = schematic_netlist(tmp_path, cell)
    bench = shared.load_bench(cell, corner, shared.header(corner), netlist, signals=pull.SIGNALS)
    figures = printed(pull.measure(bench, tmp_path / "pull"))

    assert 20 < figures["resistance_kohm"] < 500, figures
    if cell == "anp_pullup33":
        pulled, idle, open_ok = figures["i_low_ua"], figures["i_high_ua"], figures["open_ratio"] > 0.999
    else:
        pulled, idle, open_ok = figures["i_high_ua"], figures["i_low_ua"], figures["open_ratio"] < 0.001
    assert abs(pulled) / corner.vddio == pytest.approx(1e3 / figures["resistance_kohm"], rel=1e-3)
    assert abs(idle) < 1e-4 * abs(pulled), figures
    assert open_ok, figures


# the extracted cell against the hand calculation of its device in saturation

@pytest.mark.ngspice
@pytest.mark.parametrize("cell, held", [("anp_pullup33", "i_low_ua"), ("anp_pulldown33", "i_high_ua")])
def test_pad_current_matches_the_square_law_of_its_device(cell, held, tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"no {netlist.relative_to(ROOT)}; run make first"

    # the square law comes from two gate voltages far below VDDIO, where the pad current is not measured
    module = shared.script("pull_sizing")
    law = module.run_point(module.TYPICAL, cell, runs=tmp_path / "sizing").law
    hand = law.current(module.TYPICAL.vddio)

    bench, _ = pull.bench_from_build(cell, "typical")
    figures = shared.read_figures(pull.measure(bench, tmp_path / "bench"))

    # a pull-up sources current out of A at 0 V and a pull-down sinks it at VDDIO, each saturated there
    measured = figures[held] * 1e-6
    assert (measured < 0) == (cell == "anp_pullup33")
    assert abs(measured) == pytest.approx(hand, rel=0.15)
    assert figures["resistance_kohm"] * 1e3 == pytest.approx(bench.vddio / hand, rel=0.15)
