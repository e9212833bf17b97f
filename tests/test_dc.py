import re
import tomllib

import pytest

from anpitch import ROOT, cli
from anpitch.benches import dc, shared
from anpitch.benches.dc import DcError
from stand_in import stand_in_ngspice

CELL = "anp_secprot"
PORTS = ["PAD", "Y", "VSS"]
DOMAINS = {"PAD": "vddio", "Y": "vddio", "VSS": "ground"}
VDDIO = 3.3
FIGURES = ["resistance_bcs_ohm", "resistance_typ_ohm", "resistance_wcs_ohm", "leakage_high_na", "leakage_low_na",
           "leakage_na"]

# the devices as Magic is expected to write them
DEVICES = ["X0 Y VSS VSS VSS sg13_hv_nmos w=10u l=0.6u ng=4", "X1 PAD Y VSS rppd w=2u l=4u"]

# rppd sheet resistance of each section in Ohm per square, and the kit's width offset and contact term
SHEET = {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}
WIDTH_OFFSET = 0.012
CONTACT = 35.0

# healthy currents as ngspice signs them: the Y source takes 181 uA at typ, and gives 0.19 pA into Y at VDDIO
CURRENTS = {"bcs": 2.0e-4, "typ": 1.81e-4, "wcs": 1.66e-4}
HIGH = -1.9e-13
LOW = -1.1e-32

HEADER = "\n".join(["* typical", ".lib /kit/models/cornerMOSlv.lib mos_tt", ".lib /kit/models/cornerMOShv.lib mos_tt",
                    ".lib /kit/models/cornerRES.lib res_typ", ".lib /kit/models/cornerCAP.lib cap_typ", ".temp 27",
                    ".param vddio=3.3"]) + "\n"


def limit(row, bound):
    data = tomllib.loads((ROOT / "signoff" / "slices.limits.toml").read_text())
    found = [entry for entry in data["spec"] if entry["name"] == row]
    assert len(found) == 1, row
    return found[0][bound]


def write_netlist(folder, lines=DEVICES):
    path = folder / f"{CELL}.spice"
    rows = [f"* {CELL}, written by the test", f".subckt {CELL} {' '.join(PORTS)}", *lines, f".ends {CELL}"]
    path.write_text("\n".join(rows) + "\n")
    return path


def bench_of(netlist, header=HEADER, domains=DOMAINS):
    return dc.Bench(CELL, PORTS, dict(domains), ".include /signoff/header.spice", netlist, "typical", 1.2, VDDIO,
                    dc.SIGNALS, source_header=header)


def op_log(current, volts=dc.TEST_VOLTS):
    return f"No. of Data Rows : 1\nv(pad) = {volts:.12e}\ni(vy) = {current:.12e}\n"


def leakage_text(rows=None, high=HIGH, low=LOW, header=" ".join(dc.COLUMNS)):
    rows = [(VDDIO, VDDIO, high), (0.0, 0.0, low)] if rows is None else rows
    return "\n".join([header] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n"


def printed(lines):
    figures = shared.read_figures(lines)
    assert list(figures) == FIGURES
    return figures


def figures_of(tmp_path, currents=CURRENTS, high=HIGH, low=LOW):
    """The printed figures of runs whose logs and leakage sweep are read back as ngspice would write them."""
    path = tmp_path / dc.LEAKAGE
    path.write_text(leakage_text(high=high, low=low))
    resistances = {section: dc.resistance(op_log(current)) for section, current in currents.items()}
    return printed(dc.lines(resistances, *dc.leakage(path, VDDIO)))


# headers

@pytest.mark.parametrize("section", dc.SECTIONS)
def test_header_copy_loads_each_section(section):
    text = dc.section_header(HEADER, section)
    assert text == HEADER.replace("cornerRES.lib res_typ", f"cornerRES.lib res_{section}")


@pytest.mark.parametrize("line", [".lib cornerRES.lib res_bcs", ".LIB '/kit/cornerRES.lib' res_bcs",
                                  '  .lib "/kit/cornerRES.lib"  res_typ  '])
def test_header_forms_of_the_resistor_line(line):
    text = dc.section_header(f".lib cornerMOShv.lib mos_tt\n{line}\n.temp 27\n", "wcs")
    assert text.splitlines() == [".lib cornerMOShv.lib mos_tt", re.sub(r"res_\w+", "res_wcs", line), ".temp 27"]


def test_build_header_is_rewritten_the_same_way():
    corner = shared.build_corner("slow")
    header = shared.header(corner)
    assert dc.section_header(header, "bcs") == header.replace(f"res_{corner.res}", "res_bcs")


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""), "holds 0 .lib lines of cornerRES.lib"),
    (HEADER + ".lib /kit/models/cornerRES.lib res_typ\n", "holds 2 .lib lines"),
    (HEADER + ".lib /other/cornerRES.lib res_wcs\n", "holds 2 .lib lines"),
    (HEADER.replace("cornerRES.lib res_typ", "cornerRES.lib"), "holds 0"),
    (HEADER.replace(".lib /kit/models/cornerRES.lib res_typ", "*.lib /kit/models/cornerRES.lib res_typ"), "holds 0"),
    (HEADER.replace("res_typ", "res_typ_mismatch"), "loads the resistor section res_typ_mismatch, none of"),
    (HEADER.replace("res_typ", "res_stat"), "res_stat")])
def test_header_without_exactly_one_known_resistor_line_fails(text, message):
    with pytest.raises(DcError, match=message):
        dc.section_header(text, "typ")


# resistance figures and the bench's own limit

def test_healthy_figures(tmp_path):
    figures = figures_of(tmp_path)
    for section, current in CURRENTS.items():
        assert figures[f"resistance_{section}_ohm"] == pytest.approx(dc.TEST_VOLTS / current, rel=1e-5)
    assert figures["leakage_high_na"] == pytest.approx(1.9e-4, rel=1e-5)
    assert figures["leakage_low_na"] == pytest.approx(1.1e-23, rel=1e-5)
    assert figures["leakage_na"] == figures["leakage_high_na"]


@pytest.mark.parametrize("current", [0.0, -1e-15, -1.8e-4])
def test_zero_or_wrong_sign_current_fails(current):
    with pytest.raises(DcError, match="PAD drives no current through the resistor"):
        dc.resistance(op_log(current))


def test_least_right_sign_current_passes():
    assert dc.resistance(op_log(1e-15)) == pytest.approx(1e14, rel=1e-9)


@pytest.mark.parametrize("volts", [0.0, 0.099, 0.1 + 2e-6])
def test_pad_off_its_test_voltage_fails(volts):
    with pytest.raises(DcError, match="PAD is at .* not held at 0.1 V"):
        dc.resistance(op_log(1.8e-4, volts))


@pytest.mark.parametrize("log, message", [
    ("No. of Data Rows : 1\n", r"prints v\(pad\) 0 times"),
    ("v(pad) = 1e-01\n", r"prints i\(vy\) 0 times"),
    (op_log(1.8e-4) + op_log(1.8e-4), "2 times"),
    ("v(pad) = 1e-01\ni(vy) = 1.8x-04\n", "not a number"),
    ("v(pad) = 1e-01\ni(vy) = inf\n", "not finite")])
def test_missing_or_garbled_operating_point_fails(log, message):
    with pytest.raises(shared.BenchError, match=message):
        dc.resistance(log)


@pytest.mark.parametrize("ohms, passes", [(399.9, False), (400.1, True), (699.9, True), (700.1, False)])
@pytest.mark.parametrize("section", dc.SECTIONS)
def test_resistance_rows_are_judged_on_the_printed_figure(tmp_path, ohms, passes, section):
    figures = figures_of(tmp_path, CURRENTS | {section: dc.TEST_VOLTS / ohms})
    value = figures[f"resistance_{section}_ohm"]
    assert value == pytest.approx(ohms, rel=1e-5)
    row = f"secprot_resistance_{section}"
    assert (limit(row, "min") <= value <= limit(row, "max")) == passes


# leakage

@pytest.mark.parametrize("high, low, into_high, into_low", [(-4e-10, -1e-10, 0.4, 0.1), (-1e-10, -4e-10, 0.1, 0.4),
                                                             (-4e-10, 1e-10, 0.4, -0.1), (1e-10, -4e-10, -0.1, 0.4),
                                                             (4e-10, -1e-10, -0.4, 0.1), (-1e-10, 4e-10, 0.1, -0.4)])
def test_leakage_is_the_larger_magnitude_in_either_order(tmp_path, high, low, into_high, into_low):
    figures = figures_of(tmp_path, high=high, low=low)
    assert figures["leakage_high_na"] == pytest.approx(into_high, rel=1e-6)
    assert figures["leakage_low_na"] == pytest.approx(into_low, rel=1e-6)
    assert figures["leakage_na"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("amperes, passes", [(-1.0001e-9, False), (-0.9999e-9, True), (1.0001e-9, False)])
def test_leakage_row_is_judged_on_the_printed_figure(tmp_path, amperes, passes):
    figures = figures_of(tmp_path, high=amperes)
    assert (figures["leakage_na"] <= limit("secprot_leakage", "max")) == passes


@pytest.mark.parametrize("rows, message", [
    ([(VDDIO, VDDIO, HIGH)], "holds 1 rows, the sweep of Y has 2"),
    ([(0.0, 0.0, LOW)], "holds 1 rows"),
    ([(VDDIO, VDDIO, HIGH), (1.65, 1.65, 0.0), (0.0, 0.0, LOW)], "holds 3 rows"),
    ([], "holds no data"),
    ([(0.0, 0.0, LOW), (VDDIO, VDDIO, HIGH)], "line 2: v-sweep is 0 V, the sweep holds Y at 3.3 V"),
    ([(VDDIO, 3.2, HIGH), (0.0, 0.0, LOW)], r"line 2: v\(y\) is 3.2 V")])
def test_leakage_sweep_without_both_points_fails(tmp_path, rows, message):
    path = tmp_path / dc.LEAKAGE
    path.write_text(leakage_text(rows))
    with pytest.raises(shared.BenchError, match=message):
        dc.leakage(path, VDDIO)


@pytest.mark.parametrize("text, message", [
    (leakage_text([(VDDIO, VDDIO), (0.0, 0.0)], header="v-sweep v(y)"), r"has no column i\(vy\)"),
    (leakage_text().replace("e-13", "x-13"), "line 2 is not numeric"),
    (leakage_text()[:-30], "fields, expected 3"),
    ("", "is empty")])
def test_garbled_leakage_sweep_fails(tmp_path, text, message):
    path = tmp_path / dc.LEAKAGE
    path.write_text(text)
    with pytest.raises(shared.BenchError, match=message):
        dc.leakage(path, VDDIO)


# runs of measure with the simulator replaced

def fake_simulator(monkeypatch, logs=None, leakage=leakage_text()):
    """Answers each resistance deck with its section's log and writes the leakage sweep; the decks are returned by
    run folder name."""
    logs = {section: op_log(current) for section, current in CURRENTS.items()} | (logs or {})
    decks = {}

    def simulate(folder, text):
        decks[folder.name] = text
        folder.mkdir(parents=True, exist_ok=True)
        if folder.name == "leakage":
            if leakage is not None:
                (folder / dc.LEAKAGE).write_text(leakage)
            return ""
        return logs[folder.name]

    monkeypatch.setattr(shared, "simulate", simulate)
    return decks


def test_measure_runs_each_section_on_its_own_header_copy(tmp_path, monkeypatch):
    decks = fake_simulator(monkeypatch)
    folder = tmp_path / "runs"
    figures = printed(dc.measure(bench_of(write_netlist(tmp_path)), folder))
    assert list(decks) == [*dc.SECTIONS, "leakage"]
    assert figures["resistance_typ_ohm"] == pytest.approx(dc.TEST_VOLTS / CURRENTS["typ"], rel=1e-5)
    for section in dc.SECTIONS:
        copy = folder / f"header_res_{section}.spice"
        assert copy.read_text() == HEADER.replace("res_typ", f"res_{section}")
        assert re.search(rf"(?m)^\.include {re.escape(str(copy.resolve()))}$", decks[section])
        assert "/signoff/header.spice" not in decks[section] and f"res_{section}" in decks[section].splitlines()[0]

    # the leakage run keeps the corner's own header
    assert re.search(r"(?m)^\.include /signoff/header\.spice$", decks["leakage"])
    assert "header_res" not in decks["leakage"]


@pytest.mark.parametrize("header", [HEADER.replace("cornerRES.lib res_typ", "cornerRES.lib"),
                                    HEADER + ".lib /kit/models/cornerRES.lib res_wcs\n"])
def test_bad_header_fails_before_any_run(tmp_path, monkeypatch, header):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(DcError, match=".lib lines of cornerRES.lib"):
        dc.measure(bench_of(write_netlist(tmp_path), header), tmp_path / "runs")
    assert decks == {}


@pytest.mark.parametrize("logs, message", [({"wcs": "No. of Data Rows : 1\n"}, r"v\(pad\) 0 times"),
                                           ({"bcs": op_log(0.0)}, "no current"), ({"typ": ""}, "0 times")])
def test_missing_operating_point_in_any_run_fails(tmp_path, monkeypatch, logs, message):
    fake_simulator(monkeypatch, logs)
    with pytest.raises(shared.BenchError, match=message):
        dc.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs")


def test_run_that_writes_no_leakage_sweep_fails(tmp_path, monkeypatch):
    fake_simulator(monkeypatch, leakage=None)
    with pytest.raises(shared.BenchError, match="no simulator output leakage.txt"):
        dc.measure(bench_of(write_netlist(tmp_path)), tmp_path / "runs")


@pytest.mark.parametrize("line", ["X2 PAD Y VSS rppd w=2u", "X2 PAD Y rppd w=2u l=4u", "X2 PAD Y VSS rppd w=2u l=4x",
                                  "X2 PAD Y VSS rppd 2u 4u", "X2 PAD Y VSS rhigh w=2u l=4u",
                                  "X2 PAD Y VSS VSS sg13_hv_nmos w=1u", "R2 PAD Y", "M2 Y VSS VSS VSS nmos"])
def test_unreadable_device_line_fails(tmp_path, monkeypatch, line):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(shared.BenchError, match="line 5: cannot read"):
        dc.measure(bench_of(write_netlist(tmp_path, [*DEVICES, line])), tmp_path / "runs")
    assert decks == {}


@pytest.mark.parametrize("domains, message", [({"Y": "vdd"}, "Y is not in the VDDIO domain"),
                                              ({"PAD": "ground"}, "PAD is not in the VDDIO domain"),
                                              ({"VSS": "vdd"}, "no supply port in the ground domain")])
def test_fixture_outside_vddio_and_ground_fails(tmp_path, monkeypatch, domains, message):
    decks = fake_simulator(monkeypatch)
    with pytest.raises(shared.BenchError, match=message):
        dc.measure(bench_of(write_netlist(tmp_path), domains=DOMAINS | domains), tmp_path / "runs")
    assert decks == {}


# decks

def test_resistance_deck_holds_pad_and_y(tmp_path):
    bench = bench_of(write_netlist(tmp_path))
    text = dc.resistance_deck(bench, "wcs", tmp_path / "header_res_wcs.spice")
    assert re.search(rf"(?m)^vpad pad 0 {dc.TEST_VOLTS:g}$", text) and re.search(r"(?m)^vy y 0 0$", text)
    assert re.search(rf"(?m)^xdut pad y vss_chip {CELL}$", text) and re.search(r"(?m)^v_ground vss_chip 0 0$", text)
    assert re.search(r"(?m)^op$", text) and "print v(pad)" in text and "print i(vy)" in text


def test_leakage_deck_leaves_pad_open(tmp_path):
    bench = bench_of(write_netlist(tmp_path))
    text = dc.leakage_deck(bench)
    assert re.search(rf"(?m)^xdut pad_open y vss_chip {CELL}$", text)
    nodes = [line for line in text.splitlines()
             if not line.startswith("*") and {"pad", "pad_open"} & set(re.split(r"[\s()]+", line.lower()))]
    assert nodes == [f"xdut pad_open y vss_chip {CELL}"]
    assert re.search(rf"(?m)^dc vy {VDDIO:g} 0 {-VDDIO:g}$", text)
    assert re.search(rf"(?m)^wrdata {dc.LEAKAGE} v\(y\) i\(vy\)$", text)
    assert f"abstol={shared.ABSTOL:g}" in text and "rshunt" not in text and "set num_threads=1" in text


# failed runs through a stand-in ngspice

def fake_ngspice(tmp_path, monkeypatch, code, message):
    """An ngspice on PATH that answers each deck as a healthy cell would, prints message and exits with code, run
    as a sign-off bench."""
    leakage = tmp_path / "healthy" / dc.LEAKAGE
    leakage.parent.mkdir()
    leakage.write_text(leakage_text())
    cases = "".join(f"  *res_{section}*) echo 'v(pad) = 1e-01'; echo 'i(vy) = {current:e}' ;;\n"
                    for section, current in CURRENTS.items())
    body = (f'case "$(head -n 1 deck.sp)" in\n{cases}  *leakage*) cp {leakage} {dc.LEAKAGE} ;;\n'
            f"esac\necho '{message}'\nexit {code}\n")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return stand_in_ngspice(tmp_path, monkeypatch, body, write_netlist(tmp_path), header, vddio=VDDIO) / "dc"


def test_stand_in_ngspice_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, monkeypatch, 0, "Note: Simulation executed from .control section")
    assert cli.main(["dc", "--signoff", CELL]) == 0
    out, _ = capsys.readouterr()
    figures = printed(out.splitlines())
    for section, current in CURRENTS.items():
        assert figures[f"resistance_{section}_ohm"] == pytest.approx(dc.TEST_VOLTS / current, rel=1e-5)
        assert (folder / section / "deck.sp").is_file()
        assert (folder / f"header_res_{section}.spice").read_text() == HEADER.replace("res_typ", f"res_{section}")
    assert figures["leakage_na"] == pytest.approx(-HIGH * 1e9, rel=1e-5)
    assert f".include {tmp_path / 'header.spice'}" in (folder / "leakage" / "deck.sp").read_text()


def test_sign_off_header_with_no_resistor_line_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, 0, "")
    (tmp_path / "header.spice").write_text(HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""))
    assert cli.main(["dc", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == "" and "holds 0 .lib lines of cornerRES.lib" in error


def test_missing_sign_off_header_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, 0, "")
    (tmp_path / "header.spice").unlink()
    assert cli.main(["dc", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == "" and "no sign-off header" in error


@pytest.mark.parametrize("code, message", [(1, "ngspice stopped"), (0, "Error: no such vector i(vy)"),
                                           (0, "run simulation(s) aborted"),
                                           (0, "doAnalyses: DC:  Timestep too small")])
def test_failed_ngspice_run_prints_no_figure(tmp_path, monkeypatch, capsys, code, message):
    fake_ngspice(tmp_path, monkeypatch, code, message)
    assert cli.main(["dc", "--signoff", CELL]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert error.startswith("anpitch: error: ") and f"ngspice failed (exit {code})" in error


# the schematic at the typical corner, against the hand value of rppd

def schematic_netlist(folder):
    """The cell's CDL devices in a subcircuit of their own, as the extracted netlist will hold them."""
    cdl = ROOT / "cells" / CELL / f"{CELL}.cdl"
    text = cdl.read_text()
    ports = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text).group(1).split()
    devices = [line for _, line in shared.subcircuit_lines(text, CELL, cdl.name)
               if line.strip() and not line.lstrip().startswith("*")]
    path = folder / f"{CELL}.spice"
    path.write_text("\n".join([f"* {CELL} from its schematic", f".subckt {CELL} {' '.join(ports)}", *devices,
                               f".ends {CELL}"]) + "\n")
    return path, devices


def microns(text):
    scale = {"": 1e6, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}
    found = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    return float(found.group(1)) * scale[found.group(2)]


def hand_resistance(devices, section):
    resistors = [line.split() for line in devices if line.split()[4].lower() == "rppd"]
    assert len(resistors) == 1, devices
    sizes = dict(word.lower().split("=", 1) for word in resistors[0][5:])
    width, length = microns(sizes["w"]), microns(sizes["l"])
    return SHEET[section] * length / (width + WIDTH_OFFSET) + 2 * CONTACT / width


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc")
    corner = shared.build_corner("typical")
    assert (corner.process, corner.temp, corner.vddio, corner.res) == ("tt", 27, 3.3, "typ")
    netlist, devices = schematic_netlist(folder)
    header = shared.header(corner)
    bench = dc.with_source(shared.load_bench(CELL, corner, header, netlist, signals=dc.SIGNALS), header)
    return printed(dc.measure(bench, folder / "dc")), devices


@pytest.mark.ngspice
@pytest.mark.parametrize("section", dc.SECTIONS)
def test_schematic_resistance_agrees_with_the_hand_value(schematic, section):
    figures, devices = schematic
    assert figures[f"resistance_{section}_ohm"] == pytest.approx(hand_resistance(devices, section), rel=0.015)


@pytest.mark.ngspice
def test_schematic_leakage_is_sane(schematic):
    figures, _ = schematic
    assert 1e-6 < figures["leakage_high_na"] < 1, figures
    assert abs(figures["leakage_low_na"]) < 1e-3, figures
    assert figures["leakage_na"] == figures["leakage_high_na"]
