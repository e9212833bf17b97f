import re
import tomllib

import pytest

from anpitch import ROOT, cli
from anpitch.benches import clamp, shared
from stand_in import stand_in_ngspice
from anpitch.benches.clamp import EDGE, HOLD, STOP, WINDOW, ClampError

CELL = "anp_iso12_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = ["A", "ISO", "Y", "VDD", "VSS"]
DOMAINS = {"A": "vdd", "ISO": "vdd", "Y": "vdd", "VDD": "vdd", "VSS": "ground"}
VDD = 1.2
FIGURES = ["y_ratio", "vdd_ua", "y_low_ratio", "y_half_ratio", "y_high_ratio", "vdd_low_ua", "vdd_half_ua",
           "vdd_high_ua"]
NAMES = [name for name, _ in clamp.LEVELS]
WINDOWS = {name: (start, stop) for name, _, start, stop in clamp.windows()}
FLOOR = 5e-8
LEAKAGE = -8e-11

# the isolation gate of the cell, as Magic writes its devices
GATE = ["X0 p1 ISO VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "X1 n1 A p1 VDD sg13_lv_pmos w=1.12u l=0.13u",
        "X2 p2 ISO VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "X3 Y n1 p2 VDD sg13_lv_pmos w=1.12u l=0.13u",
        "X4 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X5 n1 ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
        "X6 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X7 Y ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
        "Cw0 A ISO 4.943e-16"]


def limit(row):
    data = tomllib.loads((ROOT / "signoff" / "slices.limits.toml").read_text())
    found = [entry for entry in data["spec"] if entry["name"] == row]
    assert len(found) == 1, row
    return found[0]["max"]


def write_netlist(folder, lines=GATE, cell=CELL, ends=True):
    path = folder / f"{CELL}.spice"
    rows = [f"* {CELL}, written by the test", f".subckt {cell} {' '.join(PORTS)}", *lines]
    path.write_text("\n".join(rows + ([f".ends {cell}"] if ends else [])) + "\n")
    return path


def bench_of(netlist, domains=DOMAINS):
    return shared.Bench(CELL, PORTS, dict(domains), "", netlist, "typical", VDD, 3.3, clamp.SIGNALS)


def level_at(when):
    return next((name for index, name in enumerate(NAMES) if when <= (index + 1) * HOLD), NAMES[-1])


def synthetic(y=None, current=None, flat=None, spikes=(), stop=STOP):
    """A run with A and ISO as the deck drives them and Y and the VDD current flat over each hold; y and current
    give a level its own value, flat holds a column at one value throughout, spikes are (time, column, value)."""
    y = dict.fromkeys(NAMES, FLOOR) | (y or {})
    current = dict.fromkeys(NAMES, LEAKAGE) | (current or {})
    times = {when for when, _ in clamp.input_points(VDD)} | {when for when, _, _ in spikes}
    times |= {when for start, stop_at in WINDOWS.values() for when in (start, (start + stop_at) / 2, stop_at)}
    times |= {index * HOLD + HOLD / 2 for index in range(len(NAMES))}
    times = sorted(when for when in times if when < stop) + [stop]
    drive = list(zip(*clamp.input_points(VDD)))
    run = {"time": times}
    for when in times:
        level = level_at(when)
        values = {"v(a)": shared.value_at(*drive, min(when, STOP)), "v(iso)": VDD, "v(y)": y[level],
                  clamp.CURRENT: current[level]} | (flat or {})
        values |= {column: value for at, column, value in spikes if at == when}
        for column in clamp.COLUMNS:
            run.setdefault(column, []).append(values[column])
    return run


def write_waves(path, run, columns=clamp.COLUMNS):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["time", *columns]
    rows = [" ".join(names)] + [" ".join(f"{run[name][index]:.12e}" for name in names)
                                for index in range(len(run["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def printed(lines):
    figures = shared.read_figures(lines)
    assert list(figures) == FIGURES
    return figures


def run_bench(tmp_path, **options):
    """The printed figures of a synthetic run, read back from the waves file that ngspice would write."""
    path = write_waves(tmp_path / shared.WAVES, synthetic(**options))
    return printed(clamp.lines(clamp.held(shared.read_waves(path, clamp.COLUMNS), VDD), VDD))


# figures against the locked rows

@pytest.mark.parametrize("level, volts, passes", [("low", 0.1001 * VDD, False), ("half", 0.1 * VDD + 1e-6, False),
                                                  ("high", 0.1001 * VDD, False), ("half", 0.0999 * VDD, True),
                                                  ("high", 0.1 * VDD - 1e-6, True)])
def test_y_limit_is_judged_on_the_printed_figure(tmp_path, level, volts, passes):
    figures = run_bench(tmp_path, y={level: volts})
    assert figures["y_ratio"] == pytest.approx(volts / VDD, rel=1e-5)
    assert figures[f"y_{level}_ratio"] == figures["y_ratio"]
    assert (figures["y_ratio"] <= limit("iso12_clamp_y")) == passes


# ngspice signs the current that VDD delivers negative, so a positive one is taken back
@pytest.mark.parametrize("level, amperes, passes", [("low", -1.0001e-6, False), ("half", -1.00001e-6, False),
                                                    ("high", 1.0001e-6, False), ("high", -0.9999e-6, True),
                                                    ("low", 0.99999e-6, True)])
def test_vdd_limit_is_judged_on_the_printed_figure(tmp_path, level, amperes, passes):
    figures = run_bench(tmp_path, current={level: amperes})
    assert figures["vdd_ua"] == pytest.approx(abs(amperes) * 1e6, rel=1e-5)
    assert figures[f"vdd_{level}_ua"] == figures["vdd_ua"]
    assert (figures["vdd_ua"] <= limit("iso12_clamp_vdd")) == passes


def test_healthy_leakage_is_printed_in_full(tmp_path):
    figures = run_bench(tmp_path, y={"low": 5.0521e-8}, current={"half": -8.3368e-11})
    assert figures["y_ratio"] == pytest.approx(5.0521e-8 / VDD, rel=1e-5)
    assert figures["vdd_ua"] == pytest.approx(8.3368e-5, rel=1e-5)


# the largest level in either order

@pytest.mark.parametrize("shares", [{"low": 0.05, "high": 0.02}, {"low": 0.02, "high": 0.05},
                                    {"half": 0.05, "low": 0.02}])
def test_highest_y_is_picked(tmp_path, shares):
    figures = run_bench(tmp_path, y={level: share * VDD for level, share in shares.items()})
    for level in NAMES:
        assert figures[f"y_{level}_ratio"] == pytest.approx(shares.get(level, FLOOR / VDD), rel=1e-5)
    assert figures["y_ratio"] == pytest.approx(max(shares.values()), rel=1e-5)


@pytest.mark.parametrize("amperes", [{"low": -6e-7, "high": -2e-7}, {"low": -2e-7, "high": -6e-7},
                                     {"low": 6e-7, "high": -2e-7}, {"low": -2e-7, "high": 6e-7},
                                     {"half": 6e-7, "high": -2e-7}])
def test_largest_vdd_current_is_picked(tmp_path, amperes):
    figures = run_bench(tmp_path, current=amperes)
    for level in NAMES:
        assert figures[f"vdd_{level}_ua"] == pytest.approx(abs(amperes.get(level, LEAKAGE)) * 1e6, rel=1e-5)
    assert figures["vdd_ua"] == pytest.approx(6e-1, rel=1e-5)


def test_figures_leave_out_the_edges_and_the_settling(tmp_path):
    spikes = [(when, column, value) for when in (HOLD / 2, HOLD + EDGE / 2, HOLD + HOLD / 2, 2 * HOLD + EDGE / 2)
              for column, value in (("v(y)", 0.5 * VDD), (clamp.CURRENT, -1e-3))]
    figures = run_bench(tmp_path, spikes=spikes)
    assert figures["y_ratio"] == pytest.approx(FLOOR / VDD, rel=1e-5)
    assert figures["vdd_ua"] == pytest.approx(-LEAKAGE * 1e6, rel=1e-5)


def test_y_peak_inside_a_window_counts(tmp_path):
    start, stop = WINDOWS["half"]
    figures = run_bench(tmp_path, spikes=[((start + stop) / 2, "v(y)", 0.3 * VDD)])
    assert figures["y_half_ratio"] == pytest.approx(0.3, rel=1e-5)
    assert figures["y_ratio"] == pytest.approx(0.3, rel=1e-5)


# drive

def held_of(**options):
    return clamp.held(synthetic(**options), VDD)


@pytest.mark.parametrize("when, column, volts", [
    (WINDOWS["low"][1], "v(a)", 0.5 * VDD), (WINDOWS["half"][0], "v(a)", 0.0), (WINDOWS["high"][1], "v(a)", 0.5 * VDD),
    (WINDOWS["high"][0], "v(a)", 0.98 * VDD), (WINDOWS["low"][0], "v(iso)", 0.0),
    (WINDOWS["half"][1], "v(iso)", 0.98 * VDD), (WINDOWS["high"][1], "v(iso)", 0.5 * VDD)])
def test_drive_off_its_level_at_a_window_fails(when, column, volts):
    net = "A" if column == "v(a)" else "ISO"
    with pytest.raises(ClampError, match=rf"{net} is at .* not held at"):
        held_of(spikes=[(when, column, volts)])


@pytest.mark.parametrize("flat, net", [({"v(a)": 0.0}, "A"), ({"v(iso)": 0.0}, "ISO"), ({"v(iso)": VDD / 2}, "ISO")])
def test_drive_stuck_at_one_level_fails(flat, net):
    with pytest.raises(ClampError, match=rf"{net} is at"):
        held_of(flat=flat)


@pytest.mark.parametrize("column", ["v(a)", "v(iso)"])
def test_drive_dip_inside_a_window_fails(column):
    start, stop = WINDOWS["half"]
    with pytest.raises(ClampError):
        held_of(spikes=[((start + stop) / 2, column, 0.0 if column == "v(iso)" else VDD)])


@pytest.mark.parametrize("stop", [STOP * (1 - 1e-6), STOP - WINDOW / 2, STOP - WINDOW, 2 * HOLD - WINDOW / 2])
def test_run_stopping_before_the_last_hold_ends_fails(tmp_path, stop):
    path = write_waves(tmp_path / shared.WAVES, synthetic(stop=stop))
    with pytest.raises(ClampError, match="ends at .* before the last hold ends"):
        clamp.held(shared.read_waves(path, clamp.COLUMNS), VDD)


# runs of measure with the simulator replaced

def fake_simulator(monkeypatch, garble=None, **options):
    """Writes the synthetic waves where ngspice would, then garbles them when asked; the decks are returned."""
    decks = []

    def simulate(folder, text):
        decks.append(text)
        path = write_waves(folder / shared.WAVES, synthetic(**options))
        if garble:
            garble(path)
        return ""

    monkeypatch.setattr(shared, "simulate", simulate)
    return decks


def test_measure_prints_every_figure(tmp_path, monkeypatch):
    decks = fake_simulator(monkeypatch, y={"high": 0.04 * VDD}, current={"half": -3e-7})
    figures = printed(clamp.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs"))
    assert len(decks) == 1
    assert figures["y_ratio"] == pytest.approx(0.04, rel=1e-5)
    assert figures["vdd_ua"] == pytest.approx(0.3, rel=1e-5)


def drop_current(path):
    rows = [row.rsplit(maxsplit=1)[0] for row in path.read_text().splitlines()]
    path.write_text("\n".join(rows) + "\n")


def spoil_value(path):
    rows = path.read_text().splitlines()
    rows[6] = rows[6].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")


def cut_mid_row(path):
    text = path.read_text()
    path.write_text(text[:text.rindex("\n", 0, len(text) // 2) + 30])


def cut_at_row(path):
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:len(rows) // 2]) + "\n")


@pytest.mark.parametrize("garble, message", [
    (drop_current, "has columns time v\\(a\\) v\\(iso\\) v\\(y\\), expected"), (spoil_value, "line 7 is not numeric"),
    (cut_mid_row, "fields, expected 5"), (cut_at_row, "ends at .* before the last hold ends"),
    (lambda path: path.write_text(""), "is empty"), (lambda path: path.unlink(), "no simulator output")])
def test_garbled_waves_fail(tmp_path, monkeypatch, garble, message):
    fake_simulator(monkeypatch, garble)
    with pytest.raises(shared.BenchError, match=message):
        clamp.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs")


@pytest.mark.parametrize("line", ["X9 Y A VSS VSS sg13_lv_nmos w=1u", "X9 Y A VSS sg13_lv_nmos w=1u l=0.13u",
                                  "X9 Y A VSS VSS sg13_lv_nmos w=1u l=0.13x", "M9 Y A VSS VSS nmos",
                                  "Cw9 A 3e-15"])
def test_unreadable_device_line_fails(tmp_path, monkeypatch, line):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(shared.BenchError, match=f"line {len(GATE) + 3}: cannot read"):
        clamp.measure(bench_of(write_netlist(tmp_path, [*GATE, line])), tmp_path / "runs")
    assert decks == []


@pytest.mark.parametrize("options, message", [({"cell": "anp_other_x1"}, "holds no subcircuit anp_iso12_x1"),
                                              ({"ends": False}, "has no .ends"), ({"lines": GATE[-1:]}, "no MOS device")])
def test_netlist_without_the_cell_fails(tmp_path, monkeypatch, options, message):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(shared.BenchError, match=message):
        clamp.measure(bench_of(write_netlist(tmp_path, **options)), tmp_path / "runs")
    assert decks == []


def test_missing_netlist_fails(tmp_path, monkeypatch):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(shared.BenchError, match="no netlist"):
        clamp.measure(bench_of(tmp_path / "none.spice"), tmp_path / "runs")
    assert decks == []


@pytest.mark.parametrize("domains", [{"A": "vddio"}, {"ISO": "vddio"}, {"ISO": "ground"}])
def test_input_outside_the_vdd_domain_fails(tmp_path, monkeypatch, domains):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(ClampError, match="drives A and ISO from VDD"):
        clamp.measure(bench_of(write_netlist(tmp_path), DOMAINS | domains), tmp_path / "runs")
    assert decks == []


# failed runs through a stand-in ngspice

def fake_ngspice(tmp_path, monkeypatch, code, message):
    """An ngspice on PATH that writes healthy waves, prints message and exits with code, run as a sign-off bench."""
    waves = write_waves(tmp_path / "healthy" / shared.WAVES, synthetic())
    body = f"cp {waves} {shared.WAVES}\necho '{message}'\nexit {code}\n"
    return stand_in_ngspice(tmp_path, monkeypatch, body, write_netlist(tmp_path), vdd=VDD) / "clamp"


def test_stand_in_ngspice_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, monkeypatch, 0, "Note: Simulation executed from .control section")
    assert cli.main(["clamp", "--signoff", CELL]) == 0
    out, _ = capsys.readouterr()
    assert printed(out.splitlines())["vdd_ua"] == pytest.approx(-LEAKAGE * 1e6, rel=1e-5)
    assert (folder / "deck.sp").is_file()


@pytest.mark.parametrize("code, message", [(1, "ngspice stopped"), (0, "Error: no such vector i(v_vdd)"),
                                           (0, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05"),
                                           (0, "run simulation(s) aborted")])
def test_failed_ngspice_run_prints_no_figure(tmp_path, monkeypatch, capsys, code, message):
    fake_ngspice(tmp_path, monkeypatch, code, message)
    assert cli.main(["clamp", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert error.startswith("anpitch: error: ") and f"ngspice failed (exit {code})" in error


# deck

def pwl_points(text, source):
    wave = re.search(rf"(?m)^{source} .*?pwl\((.*?)\)", text, re.S).group(1).replace("+", " ").split()
    return list(zip((float(value) for value in wave[::2]), (float(value) for value in wave[1::2])))


def test_deck_holds_iso_high_and_steps_a(tmp_path):
    bench = bench_of(write_netlist(tmp_path))
    text = clamp.deck(bench)
    assert re.search(rf"(?m)^viso iso 0 {VDD:g}$", text)
    assert re.search(rf"(?m)^v_vdd vdd 0 {VDD:g}$", text) and re.search(r"(?m)^v_ground vss_chip 0 0$", text)
    assert re.search(rf"(?m)^xdut a iso y vdd vss_chip {CELL}$", text)
    assert re.search(rf"(?m)^cload y 0 {shared.LOAD:g}$", text)
    assert re.search(rf"(?m)^\.include {re.escape(str(bench.netlist))}$", text)
    assert f"abstol={shared.ABSTOL:g}" in text and "set num_threads=1" in text

    points = pwl_points(text, "va")
    assert points == [(0.0, 0.0), (pytest.approx(HOLD), 0.0), (pytest.approx(HOLD + EDGE), VDD / 2),
                      (pytest.approx(2 * HOLD), VDD / 2), (pytest.approx(2 * HOLD + EDGE), VDD),
                      (pytest.approx(STOP), VDD)]

    # the deck prints times to 7 digits, so the run ends a rounding error short of STOP, as held() allows
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
    assert stop >= STOP * (1 - 1e-9)
    for name, share, start, end in clamp.windows():
        for when in (start, min(end, stop)):
            assert shared.value_at(*zip(*points), when) == pytest.approx(share * VDD, abs=1e-4)

    columns = re.search(r"(?m)^wrdata (\S+) (.*)$", text).groups()
    assert columns == (shared.WAVES, "v(a) v(iso) v(y) i(v_vdd)")


# second opinion: an op at each level of A with ISO at VDD

@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.skip(f"no {NETLIST.relative_to(ROOT)}; build it with python3 -m anpitch plan {CELL}, "
                    f"python3 -m anpitch draw {CELL} and signoff extract signoff/slices.toml {CELL}")
    folder = tmp_path_factory.mktemp("clamp")
    bench, _ = clamp.bench_from_build(CELL, "slow")
    corner = shared.build_corner("slow")
    assert (corner.process, corner.temp, corner.vdd) == ("ss", 125, 1.08)
    figures = printed(clamp.measure(bench, folder / "clamp"))
    return corner, figures, {name: op_point(folder / f"op_{name}", corner, share) for name, share in clamp.LEVELS}


def op_point(folder, corner, share):
    ports = shared.subckt_ports(NETLIST, CELL)
    deck = "\n".join([f"* op of {CELL} with ISO high and A at {share:g} VDD, at {corner.name}", shared.header(corner),
                      f".include {NETLIST}", f".option method=gear reltol=1e-4 abstol={shared.ABSTOL:g}",
                      f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", f"viso iso 0 {corner.vdd:g}",
                      f"va a 0 {share * corner.vdd:g}", f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
                      ".control", "set num_threads=1", "option numdgt=12", "op", "print i(vvdd)", "print v(y)",
                      ".endc", ".end"]) + "\n"
    log = shared.simulate(folder, deck)
    return {name: shared.printed(log, name) for name in ("i(vvdd)", "v(y)")}


@pytest.mark.ngspice
@pytest.mark.parametrize("level", NAMES)
def test_vdd_current_agrees_with_op(compared, level):
    _, figures, op = compared
    amperes = abs(op[level]["i(vvdd)"])
    assert amperes > 1e-13, amperes
    assert figures[f"vdd_{level}_ua"] == pytest.approx(amperes * 1e6, rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("level", NAMES)
def test_y_agrees_with_op(compared, level):
    corner, figures, op = compared
    assert figures[f"y_{level}_ratio"] * corner.vdd == pytest.approx(op[level]["v(y)"], rel=0.02, abs=1e-9)


@pytest.mark.ngspice
def test_op_currents_tell_the_levels_apart(compared):
    _, _, op = compared
    currents = {level: abs(op[level]["i(vvdd)"]) for level in NAMES}
    for first, second in [("low", "half"), ("half", "high"), ("low", "high")]:
        assert abs(currents[first] - currents[second]) > 0.1 * max(currents[first], currents[second]), currents
