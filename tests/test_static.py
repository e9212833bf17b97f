import re

import pytest

from anpitch import ROOT, cli, configuration
from anpitch.benches import shared, static, thresholds
from anpitch.errors import AnpitchError
from anpitch.benches.static import EDGE, HOLD, STOP, WINDOW, StaticError

CELL = "anp_down33_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDDIO = 3.3
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_RES",
           "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SPIKE = -5e-3


def waves(vddio, vdd, stop=STOP):
    """Flat currents (low hold, high hold) of each supply, in amperes as ngspice signs them, with a spike on
    the edge that the windows must leave out."""
    times = [0.0, HOLD / 2, HOLD, HOLD + EDGE / 2, HOLD + EDGE, (HOLD + STOP) / 2, STOP]
    times = [when for when in times if when < stop] + [stop]
    corners, levels = zip(*static.input_points(VDDIO))
    run = {"time": times, "v(a)": [], "i(v_vddio)": [], "i(v_vdd)": []}
    for when in times:
        run["v(a)"].append(shared.value_at(corners, levels, when))
        for name, (low, high) in (("i(v_vddio)", vddio), ("i(v_vdd)", vdd)):
            run[name].append(SPIKE if when == HOLD + EDGE / 2 else low if when <= HOLD else high)
    return run


def write_waves(path, run):
    names = ["time", *static.COLUMNS]
    rows = [" ".join(names)] + [" ".join(f"{run[name][index]:.9e}" for name in names)
                                for index in range(len(run["time"]))]
    path.write_text("\n".join(rows) + "\n")


def printed(lines):
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, line
        figures[found.group(1)] = float(found.group(2))
    return figures


# figures

@pytest.mark.parametrize("supply", static.SUPPLIES)
@pytest.mark.parametrize("low, high", [(-7e-9, -3e-12), (-3e-12, -7e-9)])
def test_worst_is_the_greater_hold(supply, low, high):
    other = (-2e-10, -5e-10)
    currents = {"vddio": (low, high), "vdd": other} if supply == "vddio" else {"vddio": other, "vdd": (low, high)}
    figures = printed(static.lines(static.currents(waves(**currents), VDDIO)))
    assert list(figures) == ["vddio_ua", "vdd_ua", "vddio_low_ua", "vddio_high_ua", "vdd_low_ua", "vdd_high_ua"]
    for name, (low_amperes, high_amperes) in currents.items():
        assert figures[f"{name}_low_ua"] == pytest.approx(-low_amperes * 1e6, rel=1e-5)
        assert figures[f"{name}_high_ua"] == pytest.approx(-high_amperes * 1e6, rel=1e-5)
        assert figures[f"{name}_ua"] == pytest.approx(max(-low_amperes, -high_amperes) * 1e6, rel=1e-5)


def test_current_taken_back_counts_as_a_magnitude():
    found = static.currents(waves(vddio=(4e-9, -1e-12), vdd=(-4e-9, 2e-12)), VDDIO)
    assert found["vddio"].worst == pytest.approx(4e-9, rel=1e-6, abs=0)
    assert found["vdd"].high == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_picoamp_leakage_is_not_printed_as_zero():
    figures = printed(static.lines(static.currents(waves(vddio=(-1.5e-12, -1.5e-12), vdd=(-2e-13, -2e-13)),
                                                   VDDIO)))
    assert figures["vddio_ua"] == pytest.approx(1.5e-6, rel=1e-5)
    assert figures["vdd_ua"] == pytest.approx(2e-7, rel=1e-5)


def test_input_off_its_level_inside_a_window_fails():
    """A spike of A inside the low window with A held at both ends of it."""
    run = waves(vddio=(-1e-9, -1e-9), vdd=(-1e-9, -1e-9))
    inside = HOLD - WINDOW / 2
    for when, volts in ((HOLD - WINDOW, 0.0), (inside - 1e-6, 0.0), (inside, VDDIO), (inside + 1e-6, 0.0)):
        index = next(index for index, sample in enumerate(run["time"]) if sample > when)
        for name in run:
            run[name].insert(index, when if name == "time" else volts if name == "v(a)" else run[name][index - 1])
    with pytest.raises(StaticError, match=r"A is at 3.3 V at 950 us, not held low"):
        static.currents(run, VDDIO)


# simulator output

def test_garbled_waves_fail(tmp_path):
    path = tmp_path / shared.WAVES
    write_waves(path, waves(vddio=(-1e-9, -1e-9), vdd=(-1e-9, -1e-9)))
    rows = path.read_text().splitlines()
    rows[3] = rows[3].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(shared.BenchError, match="line 4"):
        shared.read_waves(path, static.COLUMNS)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(shared.BenchError, match="no simulator output"):
        shared.read_waves(tmp_path / shared.WAVES, static.COLUMNS)


def test_run_stopping_in_the_high_hold_fails(tmp_path):
    path = tmp_path / shared.WAVES
    write_waves(path, waves(vddio=(-1e-9, -1e-9), vdd=(-1e-9, -1e-9), stop=STOP - WINDOW / 2))
    with pytest.raises(StaticError, match="ends at"):
        static.currents(shared.read_waves(path, static.COLUMNS), VDDIO)


# fixture

@pytest.mark.parametrize("name", SIGNOFF)
def test_unset_signoff_variable_fails(name, monkeypatch, tmp_path, capsys):
    values = {"SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_VDDIO": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_DIR": str(tmp_path)}
    for variable, value in values.items():
        monkeypatch.setenv(variable, value)
    monkeypatch.delenv(name)
    assert cli.main(["static", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert len(error.splitlines()) == 1 and name in error


@pytest.mark.parametrize("domains, message", [({"VDD": "vpp"}, "no place"), ({"VDD": "vddio"}, "vdd domain")])
def test_supply_outside_the_fixture_fails(domains, message):
    nets = {"A": "vddio", "Y": "vdd", "VDDIO": "vddio", "VDD": "vdd", "VSS": "ground"} | domains
    bench = shared.Bench(CELL, ["A", "Y", "VDDIO", "VDD", "VSS"], nets, "", NETLIST, "typical", 1.2, VDDIO)
    with pytest.raises(AnpitchError, match=message):
        static.deck(bench)


def test_unknown_cell_fails():
    with pytest.raises(AnpitchError, match="anp_none_x1"):
        static.bench_from_build("anp_none_x1", thresholds.TYPICAL)


# second opinion: an op at each input level against the transient

def op_currents(folder, corner):
    ports = shared.subckt_ports(NETLIST, CELL)
    deck = "\n".join([f"* op of {CELL} at {corner.name}", shared.models(corner), f".include {NETLIST}",
                      f".temp {corner.temp:g}", f"vvddio vddio 0 {corner.vddio:g}", f"vvdd vdd 0 {corner.vdd:g}",
                      "vvss vss 0 0", "va a 0 0", f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
                      ".control", "set num_threads=1", "op", "print i(vvddio) i(vvdd)",
                      f"alter va dc = {corner.vddio:g}", "op", "print i(vvddio) i(vvdd)", ".endc", ".end"]) + "\n"
    log = shared.simulate(folder, deck)
    found = {}
    for supply in static.SUPPLIES:
        values = re.findall(rf"(?im)^i\(v{supply}\)\s*=\s*(\S+)\s*$", log)
        assert len(values) == 2, f"i(v{supply}) printed {len(values)} times"
        found[supply] = [abs(float(value)) for value in values]
    return found


@pytest.mark.ngspice
def test_transient_agrees_with_op(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run 'signoff extract signoff/slices.toml {CELL}'"

    # leakage at 27 C is pA, fast and hot gives tens of nA, which the tolerances resolve
    corner = configuration.Corner("fast_hot", "ff", 125.0, 1.32, 3.6, "typ")
    header = "\n".join([shared.models(corner), f".temp {corner.temp:g}"])
    bench = shared.load_bench(CELL, corner, header, NETLIST)
    figures = printed(static.measure(bench, tmp_path / "static"))
    op = op_currents(tmp_path / "op", corner)

    for supply, (low, high) in op.items():
        assert min(low, high) > 1e-10, (supply, low, high)
        assert figures[f"{supply}_low_ua"] == pytest.approx(low * 1e6, rel=0.1)
        assert figures[f"{supply}_high_ua"] == pytest.approx(high * 1e6, rel=0.1)
        assert figures[f"{supply}_ua"] == pytest.approx(max(low, high) * 1e6, rel=0.1)
