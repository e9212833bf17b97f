import re
import tomllib

import pytest

from anpitch import ROOT, cli, configuration
from anpitch.benches import shared, stress
from anpitch.layout import cdl
from anpitch.benches.stress import HOLD, StressError

CELL = "anp_down33_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = ["A", "Y", "VDDIO", "VDD", "VSS"]
DOMAINS = {"A": "vddio", "Y": "vdd", "VDDIO": "vddio", "VDD": "vdd", "VSS": "ground"}
VDD = 1.2
VDDIO = 3.3

# an output inverter and an hv inverter that drives it, as the converter has them
INVERTER = ["X5 Y c VDD VDD sg13_lv_pmos w=2u l=0.13u", "X6 Y c VSS VSS sg13_lv_nmos w=1u l=0.13u",
            "X0 c b VSS VSS sg13_hv_nmos w=1u l=0.6u", "Cw0 A c 3.1e-15"]


def limit(row):
    data = tomllib.loads((ROOT / "signoff" / "slices.limits.toml").read_text())
    found = [entry for entry in data["spec"] if entry["name"] == row]
    assert len(found) == 1, row
    return found[0]["max"]


def write_netlist(folder, lines):
    path = folder / f"{CELL}.spice"
    path.write_text("\n".join([f"* {CELL}, written by the test", f".subckt {CELL} {' '.join(PORTS)}", *lines,
                               f".ends {CELL}"]) + "\n")
    return path


def bench_of(netlist):
    return shared.Bench(CELL, PORTS, DOMAINS, "", netlist, "typical", VDD, VDDIO)


def held_levels(when):
    """Nets of the inverter and the rails, c and b held at the rails opposite to each other."""
    return {"A": shared.value_at(*zip(*stress.input_points(VDDIO)), when), "VDD": VDD, "VDDIO": VDDIO,
            "VSS": 0.0, "Y": 0.0, "c": VDD, "b": 0.0}


def waves(bench, devices, nets=None, spikes=(), stop=None):
    """A run of the stepped swing with each net held at the value that nets gives it; spikes are
    (time, net, volts) samples placed on an edge."""
    stop = stress.stop_time(VDDIO) if stop is None else stop
    times = {when for when, _ in stress.input_points(VDDIO)}
    times |= {end - HOLD / 10 for end, _ in stress.hold_ends(VDDIO)} | {when for when, _, _ in spikes}
    times = sorted(when for when in times if when < stop) + [stop]
    run = {"time": times}
    for when in times:
        values = held_levels(when) | (nets or {})
        values |= {net: volts for at, net, volts in spikes if at == when}
        for net in {net for device in devices for net in device.nets} | {"A"}:
            run.setdefault(shared.probe(bench, net), []).append(values[net])
    return run


def write_waves(path, run, names):
    names = ["time", *names]
    rows = [" ".join(names)] + [" ".join(f"{run[name][index]:.12e}" for name in names)
                                for index in range(len(run["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def run_bench(tmp_path, lines, nets=None, spikes=()):
    """The printed figures of synthetic waves, through the waves file that the simulator would write."""
    bench = bench_of(write_netlist(tmp_path, lines))
    devices = stress.read_devices(bench.netlist, CELL)
    path = write_waves(tmp_path / shared.WAVES, waves(bench, devices, nets, spikes), stress.columns(bench, devices))
    return printed(stress.stress(stress.read_waves(path, bench, devices), bench, devices).lines())


def printed(lines):
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, line
        figures[found.group(1)] = float(found.group(2))
    assert list(figures) == ["lv_max_v", "lv_held_v", "hv_max_v", "hv_over_v"]
    return figures


# lv figures against the locked row

@pytest.mark.parametrize("gate, passes", [(1.65, True), (1.6501, False)])
def test_lv_limit_is_judged_on_the_printed_figure(tmp_path, gate, passes):
    lines = [*INVERTER, "X9 VSS g VSS VSS sg13_lv_nmos w=1u l=0.13u"]
    figures = run_bench(tmp_path, lines, nets={"g": gate})
    assert figures["lv_max_v"] == gate
    assert figures["lv_held_v"] == gate
    assert (figures["lv_max_v"] <= limit("down33_stress_lv")) == passes


def test_edge_counts_in_the_maximum_only(tmp_path):
    edge = stress.hold_ends(VDDIO)[4][0] + stress.EDGE / 2
    figures = run_bench(tmp_path, INVERTER, spikes=[(edge, "c", -0.45)])
    assert figures["lv_max_v"] == pytest.approx(VDD + 0.45)
    assert figures["lv_held_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("order", [(1.3, 0.9), (0.9, 1.3)])
def test_larger_lv_stress_is_picked(tmp_path, order):
    lines = [*INVERTER, "X9 VSS g1 VSS VSS sg13_lv_nmos w=1u l=0.13u",
             "X10 d2 g2 VDD VDD sg13_lv_pmos w=1u l=0.13u"]
    first, second = order

    # X9 sees its gate-source voltage, X10 its gate-drain voltage
    figures = run_bench(tmp_path, lines, nets={"c": 0.6, "g1": first, "g2": VDD, "d2": VDD - second})
    assert figures["lv_held_v"] == pytest.approx(max(order))
    assert figures["lv_max_v"] == pytest.approx(max(order))


def test_lv_drain_source_voltage_is_no_gate_stress(tmp_path):
    lines = [*INVERTER, "X9 d g d2 VSS sg13_lv_nmos w=1u l=0.13u"]
    figures = run_bench(tmp_path, lines, nets={"c": 0.6, "Y": 0.6, "d": 1.6, "g": 0.8, "d2": 0.0})
    assert figures["lv_held_v"] == pytest.approx(0.8)


# hv figures

@pytest.mark.parametrize("order", [(2.9, 3.1), (3.1, 2.9)])
def test_larger_hv_stress_is_picked(tmp_path, order):
    lines = [*INVERTER, "X1 VDDIO h1 p1 VDDIO sg13_hv_pmos w=1u l=0.5u", "X2 p2 h2 VSS VSS sg13_hv_nmos w=1u l=0.6u"]
    first, second = order

    # X1 sees the pair bulk-source, X2 the pair drain-bulk
    figures = run_bench(tmp_path, lines, nets={"h1": VDDIO, "p1": VDDIO - first, "h2": 0.0, "p2": second})
    assert figures["hv_max_v"] == pytest.approx(max(order))
    assert figures["hv_over_v"] == pytest.approx(round(max(order) - VDDIO, 3))


@pytest.mark.parametrize("offset, shown, passes", [(1e-3, 0.001, False), (-1e-3, -0.001, True),
                                                   (-0.0124, -0.012, True), (0.0, 0.0, True)])
def test_hv_excess_is_printed_in_whole_millivolts(tmp_path, offset, shown, passes):
    lines = [*INVERTER[:2], "X1 p g p VSS sg13_hv_nmos w=1u l=0.6u"]
    figures = run_bench(tmp_path, lines, nets={"p": VDDIO + offset, "g": VDDIO + offset})
    assert figures["hv_over_v"] == shown
    assert (figures["hv_over_v"] <= limit("down33_stress_hv")) == passes


def test_hv_excess_prints_no_minus_zero(tmp_path):
    lines = [*INVERTER[:2], "X1 p g p VSS sg13_hv_nmos w=1u l=0.6u"]
    bench = bench_of(write_netlist(tmp_path, lines))
    devices = stress.read_devices(bench.netlist, CELL)
    path = write_waves(tmp_path / shared.WAVES, waves(bench, devices, nets={"p": VDDIO - 2e-4, "g": 0.0}),
                       stress.columns(bench, devices))
    lines = stress.stress(stress.read_waves(path, bench, devices), bench, devices).lines()
    assert "hv_over_v = 0" in lines


# netlist

def test_extracted_netlist_is_read():
    # Magic numbers the devices afresh, so they are matched by model and nets, one a finger
    devices = stress.read_devices(NETLIST, CELL)
    drawn = cdl.parse(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL).devices
    assert len(devices) == sum(device.fingers for device in drawn)
    assert sum(device.low_voltage for device in devices) == sum(device.fingers for device in drawn if not device.hv)
    assert ("sg13_hv_pmos", ("VDDIO", "A", "n1", "VDDIO")) in [(device.model, device.nets) for device in devices]


def test_passive_lines_are_passed_over(tmp_path):
    path = write_netlist(tmp_path, [*INVERTER, "* wiring", "", "Cw9 A Y 2.5f", "R9 A c 12.5 m=1"])
    assert [device.name for device in stress.read_devices(path, CELL)] == ["X5", "X6", "X0"]


def test_continuation_line_is_joined(tmp_path):
    path = write_netlist(tmp_path, [*INVERTER, "X9 VSS g VSS VSS sg13_lv_nmos", "+ w=1u l=0.13u"])
    assert stress.read_devices(path, CELL)[-1] == shared.Device("X9", "sg13_lv_nmos", ("VSS", "g", "VSS", "VSS"))


@pytest.mark.parametrize("line", ["X9 VSS g VSS sg13_lv_nmos w=1u l=0.13u", "X9 VSS g VSS VSS sg13_lv_nmos w=1u l",
                                  "X9 VSS g VSS VSS sg13_lv_nmos w=1u", "X9 VSS g VSS VSS sg13_lv_nmos w=1u l=0.13x",
                                  "X9 VSS g VSS VSS sg13_lv_nfet w=1u l=0.13u", "M9 VSS g VSS VSS nmos",
                                  "Cw9 A 3e-15", "R9 A c rppd w=1u l=2u", "XR9 A c VSS rppd w=1u",
                                  ".param w=1u"])
def test_garbled_line_fails(tmp_path, line):
    path = write_netlist(tmp_path, [*INVERTER, line])
    with pytest.raises(shared.BenchError, match=f"line {len(INVERTER) + 3}: cannot read"):
        stress.read_devices(path, CELL)


def test_netlist_without_lv_device_fails(tmp_path):
    path = write_netlist(tmp_path, INVERTER[2:])
    with pytest.raises(StressError, match="no lv device"):
        stress.read_devices(path, CELL)


def test_netlist_without_hv_device_fails(tmp_path):
    path = write_netlist(tmp_path, INVERTER[:2])
    with pytest.raises(StressError, match="no hv device"):
        stress.read_devices(path, CELL)


@pytest.mark.parametrize("text, message", [(".subckt anp_other_x1 A Y\n.ends\n", "no subcircuit"),
                                           (f".subckt {CELL} A Y\n{INVERTER[0]}\n", "no .ends")])
def test_netlist_without_the_cell_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(shared.BenchError, match=message):
        stress.read_devices(path, CELL)


def test_signoff_run_without_lv_device_exits_with_an_error(tmp_path, monkeypatch, capsys):
    values = {"SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_VDDIO": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(write_netlist(tmp_path, INVERTER[2:])), "SIGNOFF_DIR": str(tmp_path)}
    for variable, value in values.items():
        monkeypatch.setenv(variable, value)
    assert cli.main(["stress", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert error.startswith("anpitch: error: ") and "no lv device" in error
    assert not (tmp_path / "runs").exists()


# simulator output

def synthetic(tmp_path, lines=INVERTER, **options):
    bench = bench_of(write_netlist(tmp_path, lines))
    devices = stress.read_devices(bench.netlist, CELL)
    return bench, devices, waves(bench, devices, **options)


def test_missing_node_fails(tmp_path):
    bench, devices, run = synthetic(tmp_path)
    names = [name for name in stress.columns(bench, devices) if name != "v(xdut.b)"]
    path = write_waves(tmp_path / shared.WAVES, run, names)
    with pytest.raises(shared.BenchError, match=r"no v\(xdut\.b\), the gate of X0"):
        stress.read_waves(path, bench, devices)


def test_port_is_probed_at_the_fixture_node(tmp_path):
    bench, devices, run = synthetic(tmp_path)
    assert stress.columns(bench, devices) == ("v(a)", "v(y)", "v(xdut.c)", "v(vdd)", "v(vss_chip)", "v(xdut.b)")


def test_garbled_waves_fail(tmp_path):
    bench, devices, run = synthetic(tmp_path)
    path = write_waves(tmp_path / shared.WAVES, run, stress.columns(bench, devices))
    rows = path.read_text().splitlines()
    rows[5] = rows[5].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(shared.BenchError, match="line 6 is not numeric"):
        stress.read_waves(path, bench, devices)


def test_waves_cut_mid_line_fail(tmp_path):
    bench, devices, run = synthetic(tmp_path)
    path = write_waves(tmp_path / shared.WAVES, run, stress.columns(bench, devices))
    rows = path.read_text().splitlines()
    rows[-1] = " ".join(rows[-1].split()[:3])
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(shared.BenchError, match="fields"):
        stress.read_waves(path, bench, devices)


def test_run_stopping_before_the_last_hold_ends_fails(tmp_path):
    stop = stress.stop_time(VDDIO) - HOLD / 2
    bench, devices, run = synthetic(tmp_path, stop=stop)
    path = write_waves(tmp_path / shared.WAVES, run, stress.columns(bench, devices))
    with pytest.raises(StressError, match="ends at"):
        stress.stress(stress.read_waves(path, bench, devices), bench, devices)


def test_missing_waves_fail(tmp_path):
    bench, devices, _ = synthetic(tmp_path)
    with pytest.raises(shared.BenchError, match="no simulator output"):
        stress.read_waves(tmp_path / shared.WAVES, bench, devices)


def test_hold_that_has_not_settled_fails(tmp_path):
    end = stress.hold_ends(VDDIO)[3][0]
    bench, devices, run = synthetic(tmp_path, spikes=[(end - HOLD / 10, "c", VDD - 0.01)])
    with pytest.raises(StressError, match="not settled"):
        stress.stress(run, bench, devices)


def test_input_off_its_level_fails(tmp_path):
    end = stress.hold_ends(VDDIO)[3][0]
    bench, devices, run = synthetic(tmp_path, spikes=[(end - HOLD / 10, "A", 0.5)])
    with pytest.raises(StressError, match="not held"):
        stress.stress(run, bench, devices)


# swing

def test_swing_steps_to_the_rail_and_back():
    levels = stress.levels(VDDIO)
    assert levels[0] == levels[-1] == 0.0 and max(levels) == VDDIO
    assert len(levels) == 2 * stress.STEPS + 1
    steps = [after - before for before, after in zip(levels, levels[1:])]
    assert all(step == pytest.approx(VDDIO / stress.STEPS) for step in steps[:stress.STEPS])
    assert all(step == pytest.approx(-VDDIO / stress.STEPS) for step in steps[stress.STEPS:])


def test_deck_keeps_every_edge_of_the_input():
    bench = bench_of(NETLIST)
    text = stress.deck(bench, stress.read_devices(NETLIST, CELL))
    wave = re.search(r"pwl\((.*?)\)", text, re.S).group(1).replace("+", " ").split()
    times = [float(value) for value in wave[::2]]
    assert len(times) == len(stress.input_points(VDDIO))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert "set num_threads=1" in text


# hand value: with A at either rail the output inverter sees VDD and the hv devices see VDDIO

@pytest.mark.ngspice
def test_rails_give_vdd_and_vddio(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/slices.toml {CELL}'"
    corner = configuration.Corner("typical", "tt", 27.0, VDD, VDDIO, "typ")
    header = "\n".join([shared.models(corner), f".temp {corner.temp:g}"])
    bench = shared.load_bench(CELL, corner, header, NETLIST)
    figures = printed(stress.measure(bench, tmp_path))
    assert figures["lv_held_v"] == pytest.approx(VDD, abs=5e-3)
    assert figures["hv_max_v"] == pytest.approx(VDDIO, abs=5e-3)
    assert figures["hv_over_v"] <= 0
    assert figures["lv_max_v"] >= figures["lv_held_v"]

    devices = stress.read_devices(NETLIST, CELL)
    run = stress.read_waves(tmp_path / shared.WAVES, bench, devices)
    rails = [(end, level) for end, level in stress.hold_ends(VDDIO) if level in (0.0, VDDIO)]
    assert len(rails) == 3
    for end, level in rails:
        lv, hv = stress.held(run, bench, devices, min(end, run["time"][-1]), level)
        assert lv == pytest.approx(VDD, abs=5e-3), level
        assert hv == pytest.approx(VDDIO, abs=5e-3), level


@pytest.mark.ngspice
def test_failed_run_fails(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/slices.toml {CELL}'"
    corner = configuration.Corner("typical", "tt", 27.0, VDD, VDDIO, "typ")
    bench = shared.load_bench(CELL, corner, "* no models", NETLIST)
    with pytest.raises(shared.BenchError, match="ngspice failed"):
        stress.measure(bench, tmp_path)
