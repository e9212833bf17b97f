import re
import tomllib

import pytest

from anpitch import ROOT, cli, configuration
from anpitch.benches import shared, thresholds, vddoff
from anpitch.views import characterise
from anpitch.benches.vddoff import FALL_AT, FALL_END, STOP, WINDOW, VddoffError

CELL = "anp_up12_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = ["A", "Y", "VDDIO", "VDD", "VSS"]
DOMAINS = {"A": "vdd", "Y": "vddio", "VDDIO": "vddio", "VDD": "vdd", "VSS": "ground"}
VDD = 1.2
VDDIO = 3.3
FIGURES = ["vddio_ua", "y_rail_ratio", "hv_over_v", "vddio_low_ua", "vddio_high_ua", "y_low_ratio", "y_high_ratio",
           "hv_low_over_v", "hv_high_over_v", "y_low_v", "y_high_v"]

# an input inverter on VDD, a pull-down of n1 and an hv output inverter on VDDIO
CONVERTER = ["X1 in_b A VDD VDD sg13_lv_pmos w=2u l=0.13u", "X2 in_b A VSS VSS sg13_lv_nmos w=1u l=0.13u",
             "X3 Y n1 VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u", "X4 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.6u",
             "X5 n1 A VSS VSS sg13_hv_nmos w=5u l=0.6u", "Cw0 A n1 1.1e-15"]
HELD = {"low": {"v(y)": 0.0, "v(xdut.n1)": VDDIO}, "high": {"v(y)": VDDIO, "v(xdut.n1)": 0.0}}
LEAKAGE = -2e-13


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


def bench_of(netlist, domains=DOMAINS):
    return shared.Bench(CELL, PORTS, dict(domains), "", netlist, "typical", VDD, VDDIO)


def synthetic(bench, level, held=None, off=None, spikes=(), stop=STOP):
    """One state's run: A and VDD as the deck drives them, every other column at its held value until VDD has
    fallen and at its off value after; spikes are (time, column, value) samples."""
    times = {when for when, _ in vddoff.supply_points(VDD)} | {when for when, _, _ in spikes}
    times |= {FALL_END + 1e-6, (FALL_END + STOP) / 2, STOP - WINDOW, STOP - WINDOW / 2}
    times = sorted(when for when in times if when < stop) + [stop]
    names = vddoff.columns(bench, vddoff.hv_devices(bench.netlist, CELL))
    drive = {"v(a)": vddoff.supply_points(vddoff.input_level(bench, level)), "v(vdd)": vddoff.supply_points(VDD)}
    before = dict.fromkeys(set(names) - set(drive), 0.0) | {"v(vddio_chip)": VDDIO, vddoff.CURRENT: LEAKAGE}
    before |= HELD[level] | (held or {})
    after = before | (off or {})
    run = {"time": times}
    for when in times:
        values = {name: shared.value_at(*zip(*points), min(when, STOP)) for name, points in drive.items()}
        values |= before if when < FALL_END else after
        values |= {name: volts for at, name, volts in spikes if at == when}
        for name in names:
            run.setdefault(name, []).append(values[name])
    return run


def write_waves(path, run, names):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["time", *names]
    rows = [" ".join(names)] + [" ".join(f"{run[name][index]:.12e}" for name in names)
                                for index in range(len(run["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def printed(lines):
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, line
        figures[found.group(1)] = float(found.group(2))
    assert list(figures) == FIGURES
    return figures


def bench_lines(tmp_path, lines=CONVERTER, low=None, high=None):
    """The printed lines of two synthetic states, each through the waves file the simulator would write;
    low and high are keyword arguments of synthetic()."""
    bench = bench_of(write_netlist(tmp_path, lines))
    devices = vddoff.hv_devices(bench.netlist, CELL)
    runs = {}
    for level, options in (("low", low), ("high", high)):
        path = write_waves(tmp_path / level / vddoff.WAVES, synthetic(bench, level, **(options or {})),
                           vddoff.columns(bench, devices))
        runs[level] = vddoff.read_waves(path, bench, devices)
    return vddoff.lines(vddoff.states(runs, bench, devices), VDDIO)


def run_bench(tmp_path, lines=CONVERTER, low=None, high=None):
    return printed(bench_lines(tmp_path, lines, low, high))


# figures against the locked rows

@pytest.mark.parametrize("amperes, passes", [(-0.9999e-6, True), (-1.0001e-6, False)])
def test_vddio_limit_is_judged_on_the_printed_figure(tmp_path, amperes, passes):
    figures = run_bench(tmp_path, low={"off": {vddoff.CURRENT: amperes}})
    assert figures["vddio_ua"] == pytest.approx(-amperes * 1e6, rel=1e-6)
    assert (figures["vddio_ua"] <= limit("up12_vddoff_vddio")) == passes


@pytest.mark.parametrize("level, volts, passes", [("low", 0.0999 * VDDIO, True), ("low", 0.1001 * VDDIO, False),
                                                  ("high", 0.9001 * VDDIO, True), ("high", 0.8999 * VDDIO, False),
                                                  ("low", -0.1001 * VDDIO, False)])
def test_y_limit_is_judged_on_the_printed_figure(tmp_path, level, volts, passes):
    figures = run_bench(tmp_path, **{level: {"off": {"v(y)": volts}}})
    ratio = min(abs(volts), abs(VDDIO - volts)) / VDDIO
    assert figures["y_rail_ratio"] == pytest.approx(ratio, rel=1e-5)
    assert figures[f"y_{level}_v"] == pytest.approx(volts, rel=1e-5)
    assert (figures["y_rail_ratio"] <= limit("up12_vddoff_y")) == passes


# n1 below ground puts VDDIO plus the dip across the gate and source of X3
@pytest.mark.parametrize("dip, shown, passes", [(1e-3, 0.001, False), (0.0, 0.0, True), (4e-4, 0.0, True),
                                                (1.6e-3, 0.002, False)])
def test_hv_limit_is_judged_on_the_printed_figure(tmp_path, dip, shown, passes):
    figures = run_bench(tmp_path, high={"off": {"v(xdut.n1)": -dip}})
    assert figures["hv_over_v"] == shown
    assert figures["hv_high_over_v"] == shown
    assert (figures["hv_over_v"] <= limit("up12_vddoff_hv")) == passes


def test_hv_below_vddio_is_negative_and_prints_no_minus_zero(tmp_path):
    # one hv device between two nets that stay below VDDIO
    lines = [*CONVERTER[:2], "X9 p g p VSS sg13_hv_nmos w=1u l=0.6u"]
    printed_lines = bench_lines(tmp_path, lines, low={"held": {"v(xdut.p)": VDDIO - 1e-3}},
                                high={"held": {"v(xdut.p)": VDDIO - 2e-4}})
    figures = printed(printed_lines)
    assert figures["hv_low_over_v"] == -0.001
    assert figures["hv_over_v"] == 0.0
    assert "hv_over_v = 0" in printed_lines and "hv_high_over_v = 0" in printed_lines


def test_hv_counts_every_sample_from_the_start_of_the_fall(tmp_path):
    fall = FALL_AT + vddoff.EDGE / 2
    figures = run_bench(tmp_path, low={"spikes": [(fall, "v(xdut.n1)", VDDIO + 0.02)]},
                        high={"spikes": [(FALL_AT / 2, "v(xdut.n1)", -0.5), (STOP - WINDOW, "v(xdut.n1)", -0.007)]})
    assert figures["hv_low_over_v"] == 0.02
    assert figures["hv_high_over_v"] == 0.007


# the larger state in both orders

@pytest.mark.parametrize("order", [(-3e-7, -5e-12), (-5e-12, -3e-7)])
def test_larger_vddio_current_is_picked(tmp_path, order):
    low, high = order
    figures = run_bench(tmp_path, low={"off": {vddoff.CURRENT: low}}, high={"off": {vddoff.CURRENT: high}})
    assert figures["vddio_low_ua"] == pytest.approx(-low * 1e6, rel=1e-6)
    assert figures["vddio_high_ua"] == pytest.approx(-high * 1e6, rel=1e-6)
    assert figures["vddio_ua"] == pytest.approx(max(-low, -high) * 1e6, rel=1e-6)


@pytest.mark.parametrize("order", [(0.02, 0.31), (0.31, 0.02)])
def test_larger_y_distance_is_picked(tmp_path, order):
    low, high = order
    figures = run_bench(tmp_path, low={"off": {"v(y)": low}}, high={"off": {"v(y)": VDDIO - high}})
    assert figures["y_low_ratio"] == pytest.approx(low / VDDIO, rel=1e-5)
    assert figures["y_high_ratio"] == pytest.approx(high / VDDIO, rel=1e-5)
    assert figures["y_rail_ratio"] == pytest.approx(max(order) / VDDIO, rel=1e-5)


@pytest.mark.parametrize("order", [(0.114, 0.083), (0.083, 0.114)])
def test_larger_hv_excess_is_picked(tmp_path, order):
    low, high = order

    # in the low state Y is at ground and n1 at VDDIO, so Y below ground stresses X3 drain to source
    figures = run_bench(tmp_path, low={"off": {"v(y)": -low}}, high={"off": {"v(xdut.n1)": -high}})
    assert figures["hv_low_over_v"] == low
    assert figures["hv_high_over_v"] == high
    assert figures["hv_over_v"] == max(order)


def test_current_taken_back_counts_as_a_magnitude(tmp_path):
    figures = run_bench(tmp_path, low={"off": {vddoff.CURRENT: 4e-9}}, high={"off": {vddoff.CURRENT: -1e-12}})
    assert figures["vddio_ua"] == pytest.approx(4e-3, rel=1e-6)


def test_current_is_averaged_over_the_window_only(tmp_path):
    before = STOP - WINDOW - 1e-6
    figures = run_bench(tmp_path, low={"spikes": [(before, vddoff.CURRENT, -1e-3)]})
    assert figures["vddio_low_ua"] == pytest.approx(-LEAKAGE * 1e6, rel=1e-6)


# states and drive

def states_of(tmp_path, low=None, high=None):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    devices = vddoff.hv_devices(bench.netlist, CELL)
    runs = {"low": synthetic(bench, "low", **(low or {})), "high": synthetic(bench, "high", **(high or {}))}
    return vddoff.states(runs, bench, devices)


@pytest.mark.parametrize("level, when, column, volts", [
    ("high", STOP, "v(a)", VDD), ("low", FALL_AT, "v(a)", VDD), ("high", FALL_AT, "v(a)", 0.0),
    ("low", STOP - WINDOW, "v(vdd)", VDD), ("high", FALL_END, "v(vdd)", 0.5), ("low", FALL_AT, "v(vdd)", 0.0)])
def test_input_or_vdd_off_its_level_fails(tmp_path, level, when, column, volts):
    with pytest.raises(VddoffError, match=rf"{'A' if column == 'v(a)' else 'VDD'} is at .* A held {level}"):
        states_of(tmp_path, **{level: {"spikes": [(when, column, volts)]}})


def test_output_off_a_rail_before_the_fall_fails(tmp_path):
    with pytest.raises(VddoffError, match="not settled at a rail"):
        states_of(tmp_path, high={"spikes": [(FALL_AT, "v(y)", 0.6 * VDDIO)]})


def test_output_at_the_same_rail_in_both_states_fails(tmp_path):
    with pytest.raises(VddoffError, match="same rail"):
        states_of(tmp_path, high={"held": {"v(y)": 0.0}})


# run length

@pytest.mark.parametrize("short", [1e-6, WINDOW / 4])
def test_run_stopping_before_20_ms_fails(tmp_path, short):
    with pytest.raises(VddoffError, match="A held high ends at"):
        states_of(tmp_path, high={"stop": STOP - short})


# netlist

@pytest.mark.parametrize("line", ["X9 VSS g VSS sg13_hv_nmos w=1u l=0.6u", "X9 VSS g VSS VSS sg13_hv_nmos w=1u",
                                  "X9 VSS g VSS VSS sg13_hv_nmos w=1u l=0.6x", "X9 VSS g VSS VSS sg13_hv_nfet w=1u l=1u",
                                  "M9 VSS g VSS VSS nmos", "Cw9 A 3e-15"])
def test_garbled_device_line_fails(tmp_path, line):
    path = write_netlist(tmp_path, [*CONVERTER, line])
    with pytest.raises(shared.BenchError, match=f"line {len(CONVERTER) + 3}: cannot read"):
        vddoff.hv_devices(path, CELL)


def test_netlist_without_hv_device_fails(tmp_path):
    path = write_netlist(tmp_path, CONVERTER[:2])
    with pytest.raises(VddoffError, match="no hv device"):
        vddoff.hv_devices(path, CELL)


@pytest.mark.parametrize("text, message", [(".subckt anp_other_x1 A Y\n.ends\n", "no subcircuit"),
                                           (f".subckt {CELL} A Y\n{CONVERTER[2]}\n", "no .ends")])
def test_netlist_without_the_cell_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(shared.BenchError, match=message):
        vddoff.hv_devices(path, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(shared.BenchError, match="no netlist"):
        vddoff.hv_devices(tmp_path / "none.spice", CELL)


def test_only_hv_devices_are_probed(tmp_path):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    devices = vddoff.hv_devices(bench.netlist, CELL)
    assert [device.name for device in devices] == ["X3", "X4", "X5"]
    assert vddoff.columns(bench, devices) == ("v(a)", "v(vdd)", "v(y)", "i(v_vddio)", "v(xdut.n1)",
                                              "v(vddio_chip)", "v(vss_chip)")


# simulator output

def written(tmp_path, drop=None):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    devices = vddoff.hv_devices(bench.netlist, CELL)
    names = [name for name in vddoff.columns(bench, devices) if name != drop]
    return bench, devices, write_waves(tmp_path / vddoff.WAVES, synthetic(bench, "low"), names)


@pytest.mark.parametrize("column, message", [("v(y)", r"no v\(y\), the output Y"),
                                             ("i(v_vddio)", r"no i\(v_vddio\), the VDDIO supply current"),
                                             ("v(xdut.n1)", r"no v\(xdut\.n1\), the gate of X3")])
def test_missing_column_fails(tmp_path, column, message):
    bench, devices, path = written(tmp_path, column)
    with pytest.raises(shared.BenchError, match=message):
        vddoff.read_waves(path, bench, devices)


def test_garbled_waves_fail(tmp_path):
    bench, devices, path = written(tmp_path)
    rows = path.read_text().splitlines()
    rows[5] = rows[5].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(shared.BenchError, match="line 6 is not numeric"):
        vddoff.read_waves(path, bench, devices)


def test_missing_waves_fail(tmp_path):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    with pytest.raises(shared.BenchError, match="no simulator output"):
        vddoff.read_waves(tmp_path / vddoff.WAVES, bench, vddoff.hv_devices(bench.netlist, CELL))


# runs of measure with the simulator replaced

def fake_simulator(monkeypatch, bench, devices, failing=None, **options):
    """Writes the synthetic waves of each state where ngspice would, or fails the named state as ngspice would."""
    decks = {}

    def simulate(folder, text):
        level = folder.name
        decks[level] = text
        if level == failing:
            raise characterise.CharacteriseError(f"{folder}: ngspice failed (exit 1), see ngspice.log")
        write_waves(folder / vddoff.WAVES, synthetic(bench, level, **options.get(level, {})),
                    vddoff.columns(bench, devices))

    monkeypatch.setattr(shared, "simulate", simulate)
    return decks


def test_measure_runs_both_states(tmp_path, monkeypatch):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    devices = vddoff.hv_devices(bench.netlist, CELL)
    decks = fake_simulator(monkeypatch, bench, devices, high={"off": {vddoff.CURRENT: -7e-12}})
    figures = printed(vddoff.measure(bench, tmp_path / "runs"))
    assert set(decks) == {"low", "high"}
    assert figures["vddio_high_ua"] == pytest.approx(7e-6, rel=1e-6)
    assert figures["vddio_low_ua"] == pytest.approx(-LEAKAGE * 1e6, rel=1e-6)


@pytest.mark.parametrize("failing", ["low", "high"])
def test_failed_run_fails(tmp_path, monkeypatch, failing):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    fake_simulator(monkeypatch, bench, vddoff.hv_devices(bench.netlist, CELL), failing=failing)
    with pytest.raises(shared.BenchError, match="ngspice failed"):
        vddoff.measure(bench, tmp_path / "runs")


def test_measure_of_a_short_run_fails(tmp_path, monkeypatch):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    fake_simulator(monkeypatch, bench, vddoff.hv_devices(bench.netlist, CELL), low={"stop": STOP / 2})
    with pytest.raises(shared.BenchError, match="A held low ends at"):
        vddoff.measure(bench, tmp_path / "runs")


def test_signoff_run_without_hv_device_exits_with_an_error(tmp_path, monkeypatch, capsys):
    values = {"SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_VDDIO": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(write_netlist(tmp_path, CONVERTER[:2])), "SIGNOFF_DIR": str(tmp_path)}
    for variable, value in values.items():
        monkeypatch.setenv(variable, value)
    assert cli.main(["vddoff", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert error.startswith("anpitch: error: ") and "no hv device" in error
    assert not (tmp_path / "runs").exists()


# deck

def pwl_points(text, source):
    wave = re.search(rf"(?m)^{source} .*?pwl\((.*?)\)", text, re.S).group(1).replace("+", " ").split()
    return list(zip((float(value) for value in wave[::2]), (float(value) for value in wave[1::2])))


@pytest.mark.parametrize("level", vddoff.LEVELS)
def test_deck_lowers_vdd_with_a_following_it(tmp_path, level):
    bench = bench_of(write_netlist(tmp_path, CONVERTER))
    text = vddoff.deck(bench, vddoff.hv_devices(bench.netlist, CELL), level)
    vdd = pwl_points(text, "v_vdd")
    a = pwl_points(text, "va")
    assert vdd[0] == (0.0, VDD) and vdd[-1] == (pytest.approx(STOP), 0.0)
    fall = [when for when, _ in vdd if FALL_AT * (1 - 1e-6) <= when <= FALL_END * (1 + 1e-6)]
    assert len(fall) == vddoff.FALL_STEPS + 1
    assert all(later > earlier for earlier, later in zip(fall, fall[1:]))
    assert [when for when, _ in a] == [when for when, _ in vdd]
    assert [volts for _, volts in a] == ([volts for _, volts in vdd] if level == "high" else [0.0] * len(vdd))
    assert f"abstol={shared.ABSTOL:g}" in text and "set num_threads=1" in text
    assert re.search(rf"(?m)^v_vddio vddio_chip 0 {VDDIO:g}$", text)


def test_input_outside_the_vdd_domain_fails(tmp_path):
    bench = bench_of(write_netlist(tmp_path, CONVERTER), DOMAINS | {"A": "vddio"})
    with pytest.raises(VddoffError, match="cannot follow VDD"):
        vddoff.deck(bench, vddoff.hv_devices(bench.netlist, CELL), "high")


def test_unknown_cell_fails():
    with pytest.raises(shared.BenchError, match="anp_none_x1"):
        vddoff.bench_from_build("anp_none_x1", thresholds.TYPICAL)


# second opinion: an op with VDD and A at 0 and the latch set to each state

STATES = {"low": ("n1", "n2"), "high": ("n2", "n1")}


def ci_corner(name):
    corners = {corner.name: corner for corner in configuration.read_corners(ROOT / characterise.CONFIG)}
    return corners[name]


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    found = {}

    def compare(corner_name):
        if corner_name in found:
            return found[corner_name]
        assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/slices.toml {CELL}'"
        folder = tmp_path_factory.mktemp(corner_name)
        corner = ci_corner(corner_name)
        header = "\n".join([shared.models(corner), f".temp {corner.temp:g}"])
        bench = shared.load_bench(CELL, corner, header, NETLIST)
        figures = printed(vddoff.measure(bench, folder / "vddoff"))
        found[corner_name] = figures, {level: op_point(folder / f"op_{level}", corner, level) for level in STATES}
        return found[corner_name]

    return compare


def op_point(folder, corner, level):
    high, low = STATES[level]
    ports = shared.subckt_ports(NETLIST, CELL)
    deck = "\n".join([f"* op of {CELL} with VDD off, latch {level}, at {corner.name}", shared.models(corner),
                      f".include {NETLIST}", f".temp {corner.temp:g}",
                      f".option method=gear reltol=1e-4 abstol={shared.ABSTOL:g}",
                      f"vvddio vddio 0 {corner.vddio:g}", "vvdd vdd 0 0", "vvss vss 0 0", "va a 0 0",
                      f".nodeset v(xdut.{high})={corner.vddio:g} v(xdut.{low})=0",
                      f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
                      ".control", "set num_threads=1", "option numdgt=12", "op", "print i(vvddio)", "print v(y)",
                      ".endc", ".end"]) + "\n"
    log = shared.simulate(folder, deck)
    values = {}
    for name in ("i(vvddio)", "v(y)"):
        found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        values[name] = float(found[0])
    return values


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name, level", [("typical", "low"), ("typical", "high"), ("slow", "low"),
                                                ("slow", "high")])
def test_vddio_current_agrees_with_op(compared, corner_name, level):
    figures, op = compared(corner_name)
    amperes = abs(op[level]["i(vvddio)"])
    assert amperes > 1e-14, amperes
    assert figures[f"vddio_{level}_ua"] == pytest.approx(amperes * 1e6, rel=0.1)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", ["typical", "slow"])
@pytest.mark.parametrize("level", STATES)
def test_output_agrees_with_op(compared, corner_name, level):
    figures, op = compared(corner_name)
    rail = ci_corner(corner_name).vddio
    assert op[level]["v(y)"] == pytest.approx(rail if level == "high" else 0.0, abs=0.01 * rail)
    assert figures[f"y_{level}_v"] == pytest.approx(op[level]["v(y)"], abs=1e-3)


@pytest.mark.ngspice
def test_failed_ngspice_run_fails(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/slices.toml {CELL}'"
    bench = shared.load_bench(CELL, ci_corner("typical"), "* no models", NETLIST)
    with pytest.raises(shared.BenchError, match="ngspice failed"):
        vddoff.measure(bench, tmp_path)
