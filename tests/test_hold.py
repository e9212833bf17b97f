import os
import re

import pytest

from anpitch import ROOT, cli, configuration
from anpitch.benches import hold, shared, thresholds
from anpitch.views import characterise
from anpitch.benches.hold import FALLING, RISING, VIH, VIL, HoldError
from hold_sweep import sweep_text

CELL = "anp_keeper33"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = ["A", "S", "VDDIO", "VSS"]
DOMAINS = {"A": "vddio", "S": "vddio", "VDDIO": "vddio", "VSS": "ground"}
VDDIO = 3.3
CORNER = configuration.Corner("typical", "tt", 27.0, 1.2, VDDIO, "typ")
HEADER = "\n".join([shared.models(CORNER), f".temp {CORNER.temp:g}"])


def bench_of(domains=DOMAINS, ports=PORTS):
    return shared.Bench(CELL, ports, domains, "", NETLIST, "typical", 1.2, VDDIO, hold.SIGNALS)


def sweep_of(name):
    return {sweep.name: sweep for sweep in hold.sweeps(VDDIO)}[name]


def write_sweeps(folder, rising, falling):
    folder.mkdir(parents=True, exist_ok=True)
    for name, current in (("rising", rising), ("falling", falling)):
        sweep = sweep_of(name)
        (folder / sweep.file).write_text(sweep_text(sweep, current))
    return folder


def run_figures(folder, rising, falling):
    write_sweeps(folder, rising, falling)
    rows = [hold.read_sweep(folder / sweep.file, sweep) for sweep in hold.sweeps(VDDIO)]
    return printed(hold.figures(*rows).lines())


def printed(lines):
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, line
        figures[found.group(1)] = float(found.group(2))
    assert list(figures) == ["sink_ua", "source_ua", "overdrive_ua", "overdrive_rise_ua", "overdrive_fall_ua"]
    return figures


def linear(microamps, at):
    """A keeper current through zero at the start of its sweep, reaching microamps at A = at."""
    def current(volts):
        return microamps * 1e-6 * volts / at
    return current


def towards(rail, microamps, at):
    def current(volts):
        return microamps * 1e-6 * (volts - rail) / (at - rail)
    return current


def peaked(microamps, at, floor):
    """A current that peaks at A = at and falls to floor a volt away on either side."""
    def current(volts):
        return 1e-6 * (microamps - (microamps - floor) * min(abs(volts - at), 1.0))
    return current


SINKING = linear(-40.0, VIL)
SOURCING = towards(VDDIO, 45.0, VIH)


# figures

@pytest.mark.parametrize("microamps", [24.99, 25.01])
def test_sink_is_printed_as_measured(tmp_path, microamps):
    figures = run_figures(tmp_path, linear(-microamps, VIL), SOURCING)
    assert figures["sink_ua"] == microamps
    assert figures["source_ua"] == 45.0


@pytest.mark.parametrize("microamps", [24.99, 25.01])
def test_source_is_printed_as_measured(tmp_path, microamps):
    figures = run_figures(tmp_path, SINKING, towards(VDDIO, microamps, VIH))
    assert figures["source_ua"] == microamps
    assert figures["sink_ua"] == 40.0


@pytest.mark.parametrize("microamps", [149.99, 150.01])
def test_overdrive_is_printed_as_measured(tmp_path, microamps):
    figures = run_figures(tmp_path, linear(-microamps, 2.0), SOURCING)
    assert figures["overdrive_rise_ua"] == microamps
    assert figures["overdrive_ua"] == microamps


@pytest.mark.parametrize("rise, fall", [(131.25, 96.5), (96.5, 131.25)])
@pytest.mark.parametrize("rise_at, fall_at", [(2.0, 0.8), (1.23, 2.07), (0.5, 3.0)])
def test_overdrive_is_the_larger_peak(tmp_path, rise, fall, rise_at, fall_at):
    figures = run_figures(tmp_path, peaked(-rise, rise_at, -10.0), peaked(fall, fall_at, 10.0))
    assert figures["overdrive_rise_ua"] == rise
    assert figures["overdrive_fall_ua"] == fall
    assert figures["overdrive_ua"] == max(rise, fall)


def test_keeper_that_aids_the_driver_gives_negative_figures(tmp_path):
    figures = run_figures(tmp_path, linear(30.0, VIL), towards(VDDIO, -35.0, VIH))
    assert figures["sink_ua"] == -30.0
    assert figures["source_ua"] == -35.0


# simulator output

def edit_row(row, fields):
    """Each column of fields is given new text, or dropped for None."""
    def edit(lines):
        words = lines[row].split()
        for column, text in sorted(fields.items(), reverse=True):
            if text is None:
                del words[column]
            else:
                words[column] = text
        lines[row] = " " + "  ".join(words)
    return edit


def drop_row(row):
    def edit(lines):
        del lines[row]
    return edit


@pytest.mark.parametrize("name, edit, message", [
    ("rising", edit_row(5, {1: "4.000000000000x-02"}), "line 6 is not numeric"),
    ("falling", edit_row(9, {2: None}), "line 10 does not hold 3 numbers"),
    ("rising", edit_row(0, {2: None}), "does not start with the columns"),
    ("rising", drop_row(-1), "holds 200 points"),
    ("falling", drop_row(40), "holds 250 points"),
    ("rising", edit_row(51, {0: "5.050000000000e-01", 1: "5.050000000000e-01"}), "line 52: A is at 0.505 V"),
    ("rising", edit_row(51, {0: "5.050000000000e-01"}), "line 52: A is at 0.5 V"),
    ("falling", edit_row(101, {1: "2.310000000000e+00"}), "line 102: A is at 2.31 V"),
    ("rising", edit_row(81, {2: "nan"}), "line 82 does not hold 3 numbers"),
    ("falling", edit_row(30, {2: "-nan"}), "line 31 does not hold 3 numbers"),
])
def test_broken_sweep_fails(tmp_path, name, edit, message):
    sweep = sweep_of(name)
    path = write_sweeps(tmp_path, SINKING, SOURCING) / sweep.file
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HoldError, match=message):
        hold.read_sweep(path, sweep)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(HoldError, match=f"no simulator output {FALLING}"):
        hold.read_sweep(tmp_path / FALLING, sweep_of("falling"))


def test_sweep_of_the_other_supply_fails(tmp_path):
    path = tmp_path / FALLING
    path.write_text(sweep_text(hold.Sweep("falling", 3.6, VIL, 3.6, FALLING), SOURCING))
    with pytest.raises(HoldError, match="holds 281 points"):
        hold.read_sweep(path, sweep_of("falling"))


# fixture

@pytest.mark.parametrize("ports, domains", [(PORTS, DOMAINS | {"VDDIO": "vdd"}),
                                            (PORTS + ["VDD"], DOMAINS | {"VDD": "vdd"})])
def test_cell_off_vddio_is_refused(ports, domains):
    with pytest.raises(HoldError, match="VDDIO and ground"):
        hold.deck(bench_of(domains=domains, ports=ports))


def fake_ngspice(folder, sweeps, said, code):
    """An ngspice that leaves the given sweep files, prints said and exits with code."""
    folder.mkdir()
    copies = "".join(f"cp {path} .\n" for path in sweeps)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{copies}echo '{said}'\nexit {code}\n")
    script.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


@pytest.mark.parametrize("copied, said, code, message", [
    (True, "Note: Simulation executed from .control section", 1, r"ngspice failed \(exit 1\)"),
    (True, "Error: unknown subckt: xdut.x1", 0, r"ngspice failed \(exit 0\)"),
    (False, "Note: Simulation executed from .control section", 0, f"no simulator output {RISING}"),
])
def test_failed_run_fails(tmp_path, monkeypatch, copied, said, code, message):
    good = write_sweeps(tmp_path / "good", SINKING, SOURCING)
    sweeps = [good / RISING, good / FALLING] if copied else []
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", sweeps, said, code))
    with pytest.raises(shared.BenchError, match=message):
        hold.measure(bench_of(), tmp_path / "run")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(shared.BenchError, match="not on PATH"):
        hold.measure(bench_of(), tmp_path / "run")


def signoff_environment(monkeypatch, tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + "\n")
    values = {"SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_VDDIO": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "signoff")}
    for variable, value in values.items():
        monkeypatch.setenv(variable, value)


def test_signoff_run_that_fails_exits_with_one_line(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} {' '.join(PORTS)}\n{DEVICE}\n.ends {CELL}\n")
    signoff_environment(monkeypatch, tmp_path, netlist)
    good = write_sweeps(tmp_path / "good", SINKING, SOURCING)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", [good / RISING, good / FALLING], "", 1))
    assert cli.main(["hold", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert len(error.splitlines()) == 1 and error.startswith("anpitch: error: ") and "ngspice failed" in error


# garbled netlist

DEVICE = "X1 A s_b VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1.2u pre_layout=0"
GARBLES = {"model": DEVICE.replace("sg13_hv_nmos", "sg13_hv_nmoz"),
           "terminal": DEVICE.replace("VSS VSS", "VSS"),
           "value": DEVICE.replace("l=1.2u", "l="),
           "cut": DEVICE[:DEVICE.index("as=") + 5]}


def netlist_copy(folder, device=DEVICE):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/cells.toml {CELL}'"
    text = NETLIST.read_text()
    assert text.count(DEVICE) == 1, DEVICE
    path = folder / f"{CELL}.spice"
    path.write_text(text.replace(DEVICE, device))
    return path


@pytest.mark.ngspice
@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_netlist_fails(tmp_path, garble):
    bench = shared.load_bench(CELL, CORNER, HEADER, netlist_copy(tmp_path, GARBLES[garble]), signals=hold.SIGNALS)
    with pytest.raises(shared.BenchError, match="cannot read|ngspice failed"):
        hold.measure(bench, tmp_path / "run")


@pytest.mark.ngspice
def test_signoff_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, netlist_copy(tmp_path))
    assert cli.main(["hold", "--signoff", CELL]) == 0
    out, error = capsys.readouterr()
    assert error == ""
    assert printed(out.splitlines())["sink_ua"] > 0


@pytest.mark.ngspice
def test_signoff_run_on_a_garbled_netlist_exits_with_one_line(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, netlist_copy(tmp_path, GARBLES["model"]))
    assert cli.main(["hold", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert len(error.splitlines()) == 1 and error.startswith("anpitch: error: ")
    assert re.search("cannot read|ngspice failed", error)


# second opinion: an op at each measured point against the sweeps

def op_currents(folder, corner, points):
    """i(va) at each (A, S) in points, in ngspice's sign."""
    ports = shared.subckt_ports(NETLIST, CELL)
    lines = [f"* op of {CELL} at {corner.name}", shared.models(corner), f".include {NETLIST}",
             f".temp {corner.temp:g}", ".option reltol=1e-4", f"vvddio vddio 0 {corner.vddio:g}", "vvss vss 0 0",
             "va a 0 0", "vs s 0 0", f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
             ".control", "set num_threads=1"]
    for a_volts, s_volts in points:
        lines += [f"alter va dc = {a_volts:g}", f"alter vs dc = {s_volts:g}", "op", "print i(va)"]
    log = shared.simulate(folder, "\n".join(lines + [".endc", ".end"]) + "\n")
    values = re.findall(r"(?im)^i\(va\)\s*=\s*(\S+)\s*$", log)
    assert len(values) == len(points), f"i(va) printed {len(values)} times"
    return [float(value) for value in values]


def monotonic(currents):
    return all(later >= earlier for earlier, later in zip(currents, currents[1:]))


@pytest.mark.ngspice
def test_sweeps_agree_with_op(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/cells.toml {CELL}'"
    corners = {corner.name: corner for corner in configuration.read_corners(ROOT / characterise.CONFIG)}
    corner = corners[thresholds.TYPICAL]
    bench, _ = hold.bench_from_build(CELL, thresholds.TYPICAL)
    figures = printed(hold.measure(bench, tmp_path / "hold"))

    # the overdrive is the largest along each sweep, which the op sees only if it grows to the sweep's end
    rising, falling = (hold.read_sweep(tmp_path / "hold" / sweep.file, sweep) for sweep in hold.sweeps(corner.vddio))
    assert monotonic([-current for _, current in rising])
    assert monotonic([current for _, current in falling])

    points = [(VIL, 0.0), (VIH, corner.vddio), (VIH, 0.0), (VIL, corner.vddio)]
    sink, source, rise, fall = op_currents(tmp_path / "op", corner, points)
    assert figures["sink_ua"] == pytest.approx(-sink * 1e6, rel=1e-3)
    assert figures["source_ua"] == pytest.approx(source * 1e6, rel=1e-3)
    assert figures["overdrive_rise_ua"] == pytest.approx(-rise * 1e6, rel=1e-3)
    assert figures["overdrive_fall_ua"] == pytest.approx(fall * 1e6, rel=1e-3)
    assert figures["overdrive_ua"] == pytest.approx(max(-rise, fall) * 1e6, rel=1e-3)
