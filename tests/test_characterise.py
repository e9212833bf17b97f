import math
from pathlib import Path

import pytest

from anpitch.benches import shared
from anpitch import ROOT
from anpitch.views import characterise, liberty
from anpitch.views.characterise import CharacteriseError
from anpitch.configuration import Corner
from cell_copy import copy_cell

NAMES = ["v(a)", "v(y)", "i(v_a)", "i(v_vddio)", "i(v_vss)"]
TYPICAL = Corner("typical", "tt", 27.0, 1.2, 3.3)


def ramp_wave(start, ramp, swing, rising, times):
    values = []
    for time in times:
        share = min(max((time - start) / ramp, 0.0), 1.0)
        values.append(swing * share if rising else swing * (1 - share))
    return values


def buffer_waves(delay, output_ramp, input_ramp=1e-9, swing=3.3, start=1e-9, stop=12e-9, step=1e-12,
                 input_rises=True, output_rises=True, supply=-1e-4):
    count = round((stop - start) / step) + 1
    times = [start + index * step for index in range(count)]
    input_wave = ramp_wave(start, input_ramp, swing, input_rises, times)
    # the output ramp is centred on the input's half-swing time plus the delay
    centre = start + input_ramp / 2 + delay
    output_wave = ramp_wave(centre - output_ramp / 2, output_ramp, swing, output_rises, times)
    return {"time": times, "v(a)": input_wave, "v(y)": output_wave, "i(v_a)": [-1e-5] * count,
            "i(v_vddio)": [supply] * count, "i(v_vss)": [0.0] * count}


def measure(waves, input_rises=True, output_rises=True, stop=12e-9):
    return characterise.measure_edge(waves, NAMES, 3.3, 3.3, 1e-9, stop, input_rises, output_rises)


def write_waves(path, waves, names=NAMES):
    lines = [" ".join(["time", *names])]
    for index in range(len(waves["time"])):
        lines.append(" ".join(f"{waves[name][index]:.9e}" for name in ["time", *names]))
    path.write_text("\n".join(lines) + "\n")


# one edge

def test_delay_and_slew_of_a_known_edge():
    edge = measure(buffer_waves(delay=300e-12, output_ramp=250e-12))
    assert edge["delay"] == pytest.approx(300e-12, abs=0.5e-12)
    assert edge["slew"] == pytest.approx(0.8 * 250e-12, abs=0.5e-12)


def test_falling_edges_keep_their_own_delay():
    rise = measure(buffer_waves(delay=300e-12, output_ramp=250e-12))
    fall = measure(buffer_waves(delay=500e-12, output_ramp=400e-12, input_rises=False, output_rises=False),
                   input_rises=False, output_rises=False)
    assert rise["delay"] == pytest.approx(300e-12, abs=0.5e-12)
    assert fall["delay"] == pytest.approx(500e-12, abs=0.5e-12)
    assert fall["slew"] == pytest.approx(320e-12, abs=0.5e-12)


def test_inverting_edge():
    edge = measure(buffer_waves(delay=200e-12, output_ramp=100e-12, output_rises=False), output_rises=False)
    assert edge["delay"] == pytest.approx(200e-12, abs=0.5e-12)


def test_output_that_never_crosses_fails():
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12)
    waves["v(y)"] = [0.0] * len(waves["time"])
    with pytest.raises(CharacteriseError):
        measure(waves)


def test_output_that_stops_just_short_of_half_fails():
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12)
    waves["v(y)"] = [min(value, 1.6499) for value in waves["v(y)"]]
    with pytest.raises(CharacteriseError):
        measure(waves)


def test_output_moving_the_wrong_way_fails():
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12, output_rises=False)
    with pytest.raises(CharacteriseError, match="before the edge"):
        measure(waves)


def test_glitch_fails():
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12)
    times = waves["time"]
    waves["v(y)"] = [3.3 if 1.3e-9 < time < 1.35e-9 else value for time, value in zip(times, waves["v(y)"])]
    with pytest.raises(shared.BenchError, match="crossings"):
        measure(waves)


def test_output_not_settled_at_the_end_fails():
    # 1 % of 3.3 V is 33 mV; the output ends 40 mV short
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12)
    waves["v(y)"] = [value * (3.26 / 3.3) for value in waves["v(y)"]]
    with pytest.raises(CharacteriseError, match="end of the edge"):
        measure(waves)


def test_output_settled_just_inside_the_limit_passes():
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12)
    waves["v(y)"] = [value * (3.27 / 3.3) for value in waves["v(y)"]]
    measure(waves)


def test_charges_of_a_constant_current():
    edge = measure(buffer_waves(delay=300e-12, output_ramp=250e-12, supply=-2e-4))
    assert edge["charges"]["i(v_vddio)"] == pytest.approx(-2e-4 * 11e-9, rel=1e-6)
    assert edge["window"] == pytest.approx(11e-9, rel=1e-6, abs=0)


def test_integral_of_a_triangle():
    times = [0.0, 1e-9, 2e-9, 4e-9]
    values = [0.0, 1e-3, 0.0, 0.0]
    assert shared.integral(times, values, 0.0, 4e-9) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert shared.integral(times, values, 0.5e-9, 1e-9) == pytest.approx(0.375e-12, rel=1e-6, abs=0)


# simulator output

def test_waves_round_trip(tmp_path):
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12, step=10e-12)
    write_waves(tmp_path / "waves.txt", waves)
    read = shared.read_waves(tmp_path / "waves.txt", NAMES)
    assert read["v(y)"][-1] == pytest.approx(3.3)
    assert len(read["time"]) == len(waves["time"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(shared.BenchError, match="no simulator output"):
        shared.read_waves(tmp_path / "waves.txt", NAMES)


def test_garbled_number_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", buffer_waves(delay=300e-12, output_ramp=250e-12, step=10e-12))
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(shared.BenchError, match="line 51"):
        shared.read_waves(tmp_path / "waves.txt", NAMES)


def test_truncated_output_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", buffer_waves(delay=300e-12, output_ramp=250e-12, step=10e-12))
    text = (tmp_path / "waves.txt").read_text()
    (tmp_path / "waves.txt").write_text(text[: len(text) // 2 + 7])
    with pytest.raises(shared.BenchError, match="fields"):
        shared.read_waves(tmp_path / "waves.txt", NAMES)


def test_wrong_columns_fail(tmp_path):
    write_waves(tmp_path / "waves.txt", buffer_waves(delay=300e-12, output_ramp=250e-12, step=10e-12))
    with pytest.raises(shared.BenchError, match="columns"):
        shared.read_waves(tmp_path / "waves.txt", ["v(a)", "v(y)", "i(v_vddio)", "i(v_a)", "i(v_vss)"])


def test_output_cut_before_the_edge_ends_fails():
    waves = buffer_waves(delay=300e-12, output_ramp=250e-12, stop=6e-9)
    with pytest.raises(shared.BenchError, match="no sample"):
        measure(waves, stop=12e-9)


# tables

def full_grid(value=1.0):
    return {(slew, load): value for slew in range(len(characterise.SLEWS)) for load in range(len(characterise.LOADS))}


def test_grid_with_a_missing_point_fails():
    values = full_grid()
    del values[2, 3]
    with pytest.raises(CharacteriseError, match="slew 1.5 ns and load 20 fF"):
        characterise.grid(values, "anp_test cell_rise")


def test_worst_over_side_states_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    assert characterise.worst([first, second]) == [[2.0, 5.0], [3.5, 2.0]]
    assert characterise.worst([second, first]) == [[2.0, 5.0], [3.5, 2.0]]


# energy

def cell_view(functions=None, inputs=("A",)):
    ports = [*inputs, "Y", "VDDIO", "VSS"]
    directions = {**{pin: "I" for pin in inputs}, "Y": "O", "VDDIO": "B", "VSS": "B"}
    domains = {**{pin: "vddio" for pin in inputs}, "Y": "vddio", "VDDIO": "vddio", "VSS": "ground"}
    return characterise.CellView("anp_test", ports, directions, domains, functions or {"Y": "A"}, 3600.0,
                                 Path("unused.spice"))


def test_load_energy_comes_off_the_rising_edge_only():
    cell = cell_view()
    arc = characterise.arcs_of(cell)[0]
    edge = {"charges": {"i(v_vddio)": -100e-15 / 3.3}, "window": 10e-9}
    static = {"VDDIO": 0.0, "VSS": 0.0}
    rise = characterise.energies(cell, TYPICAL, arc, edge, True, 10e-15, static)
    fall = characterise.energies(cell, TYPICAL, arc, edge, False, 10e-15, static)
    assert fall["VDDIO"] == pytest.approx(100e-15, rel=1e-6, abs=0)
    assert rise["VDDIO"] == pytest.approx(100e-15 - 10e-15 * 3.3 ** 2, rel=1e-6, abs=0)


def test_static_current_comes_off_over_the_window():
    cell = cell_view()
    arc = characterise.arcs_of(cell)[0]
    edge = {"charges": {"i(v_vddio)": -100e-15 / 3.3}, "window": 10e-9}
    joules = characterise.energies(cell, TYPICAL, arc, edge, False, 0.0, {"VDDIO": -1e-6, "VSS": 1e-6})
    assert joules["VDDIO"] == pytest.approx(100e-15 - 3.3 * 1e-6 * 10e-9, rel=1e-6, abs=0)


# arcs from the function

def test_buffer_is_positive_unate():
    arcs = characterise.arcs_of(cell_view())
    assert [(arc.related, arc.output, arc.sense, arc.sides) for arc in arcs] == [("A", "Y", "positive_unate", ((),))]


def test_inverter_is_negative_unate():
    assert characterise.arcs_of(cell_view({"Y": "!A"}))[0].sense == "negative_unate"


def test_and_not_keeps_the_enabling_side_state():
    cell = cell_view({"Y": "A & !ISO"}, inputs=("A", "ISO"))
    arcs = {arc.related: arc for arc in characterise.arcs_of(cell)}
    assert arcs["A"].sides == ((("ISO", 0),),) and arcs["A"].sense == "positive_unate"
    assert arcs["ISO"].sides == ((("A", 1),),) and arcs["ISO"].sense == "negative_unate"


def test_non_unate_arc_fails():
    with pytest.raises(CharacteriseError, match="not unate"):
        characterise.arcs_of(cell_view({"Y": "A ^ B"}, inputs=("A", "B")))


def test_function_naming_no_input_fails():
    with pytest.raises(CharacteriseError, match="no input"):
        characterise.arcs_of(cell_view({"Y": "A & EN"}))


def test_function_from_the_verilog_model(tmp_path):
    model = tmp_path / "anp_test.v"
    model.write_text("module anp_test (A, ISO, Y);\n    input A, ISO;\n    output Y;\n"
                     "    // assign Y = A;\n    assign Y = A & ~ISO;\nendmodule\n")
    assert characterise.read_functions(model) == {"Y": "A & !ISO"}


def test_garbled_function_fails(tmp_path):
    model = tmp_path / "anp_test.v"
    model.write_text("module anp_test (A, Y);\n    assign Y = A + 1'b1;\nendmodule\n")
    with pytest.raises(CharacteriseError, match="cannot read the function"):
        characterise.read_functions(model)


# corners and runs

def test_missing_extraction_fails(tmp_path):
    for name in ("cdl", "toml", "v"):
        source = ROOT / "cells" / "anp_schmitt33_x1" / f"anp_schmitt33_x1.{name}"
        target = tmp_path / "cells" / "anp_schmitt33_x1" / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(source.read_text())
    with pytest.raises(CharacteriseError, match="signoff extract"):
        characterise.load_cell("anp_schmitt33_x1", tmp_path)


def leakage_run(tmp_path):
    cell = cell_view()
    return characterise.Run(TYPICAL, cell, tmp_path / "leakage_A0", state={"A": 0})


def test_leakage_deck_sets_every_port(tmp_path):
    deck = characterise.leakage_deck(leakage_run(tmp_path))
    assert "v_vddio VDDIO 0 3.3" in deck and "v_vss VSS 0 0" in deck and "v_a A 0 0" in deck
    assert "print i(v_vddio)" in deck


def test_decks_of_the_slow_corner_load_res_wcs(tmp_path):
    slow = Corner("slow", "ss", 125.0, 1.08, 3.0, "wcs")
    cell = cell_view()
    arc = characterise.arcs_of(cell)[0]
    decks = [characterise.leakage_deck(characterise.Run(slow, cell, tmp_path / "leak", state={"A": 0})),
             characterise.transient_deck(characterise.Run(slow, cell, tmp_path / "edge", arc, {}, 0.2e-9, 1e-15))]
    for deck in decks:
        assert ".lib cornerRES.lib res_wcs" in deck.splitlines()
        assert "res_typ" not in deck


@pytest.mark.ngspice
def test_failed_ngspice_run_names_its_folder(tmp_path):
    folder = tmp_path / "broken_run"
    with pytest.raises(shared.BenchError, match="broken_run"):
        shared.simulate(folder, "* broken\nv1 a 0 1\nxdut a nosuchcell\n.control\nop\n.endc\n.end\n")


@pytest.mark.ngspice
def test_unreadable_leakage_names_its_folder(tmp_path, monkeypatch):
    deck = "* no print\nv_vddio VDDIO 0 3.3\nv_vss VSS 0 0\nr1 VDDIO VSS 1meg\n.control\nop\n.endc\n.end\n"
    monkeypatch.setattr(characterise, "leakage_deck", lambda run: deck)
    with pytest.raises(CharacteriseError, match="leakage_A0.*cannot read"):
        characterise.leakage(leakage_run(tmp_path))


# assembly of a two-supply cell from run results

def two_supply_cell():
    ports = ["A", "Y", "Z", "VDDIO", "VDD", "VSS"]
    directions = {"A": "I", "Y": "O", "Z": "O", "VDDIO": "B", "VDD": "B", "VSS": "B"}
    domains = {"A": "vddio", "Y": "vdd", "Z": "vddio", "VDDIO": "vddio", "VDD": "vdd", "VSS": "ground"}
    return characterise.CellView("anp_test", ports, directions, domains, {"Y": "A", "Z": "!A"}, 3600.0,
                                 Path("unused.spice"))


def assembled(tmp_path, input_farads):
    cell = two_supply_cell()
    transients, leaks = characterise.plan_runs(cell, TYPICAL, tmp_path)
    results = []
    for run in transients:
        slew_index, load_index = characterise.SLEWS.index(run.slew), characterise.LOADS.index(run.load)
        base = 100e-12 * (1 + slew_index) + 10e-12 * load_index
        charge = -input_farads[run.arc.output] * 3.3
        edges = []
        for offset in (0.0, 50e-12):
            edges.append({"delay": base + offset, "slew": base / 2 + offset, "window": 10e-9,
                          "charges": {"i(v_a)": charge, "i(v_vddio)": -30e-15, "i(v_vdd)": -20e-15, "i(v_vss)": 50e-15}})
        results.append(edges)
    leak_results = [{"VDDIO": -1e-12, "VDD": -2e-12, "VSS": 3e-12} for _ in leaks]
    return characterise.assemble(cell, TYPICAL, transients, results, leaks, leak_results)


def test_two_supply_cell_ties_each_pin_to_its_own_supply(tmp_path):
    entry = assembled(tmp_path, {"Y": 40e-15, "Z": 40e-15})
    pins = {pin["name"]: pin for pin in entry["pins"]}
    assert (pins["A"]["power"], pins["Y"]["power"], pins["Z"]["power"]) == ("VDDIO", "VDD", "VDDIO")
    assert {pin["ground"] for pin in pins.values()} == {"VSS"}
    assert [(pin["name"], pin["type"]) for pin in entry["pg_pins"]] == [
        ("VDDIO", "primary_power"), ("VDD", "primary_power"), ("VSS", "primary_ground")]
    assert sorted((item["when"], item["pg_pin"]) for item in entry["leakage"]) == [
        ("!A", "VDD"), ("!A", "VDDIO"), ("A", "VDD"), ("A", "VDDIO")]
    assert {item["pg_pin"]: item["watts"] for item in entry["leakage"]} == {
        "VDDIO": pytest.approx(3.3e-12, rel=1e-6, abs=0), "VDD": pytest.approx(2.4e-12, rel=1e-6, abs=0)}


def test_load_energy_comes_off_the_output_supply_only(tmp_path):
    entry = assembled(tmp_path, {"Y": 40e-15, "Z": 40e-15})
    pins = {pin["name"]: pin for pin in entry["pins"]}
    load = characterise.LOADS[3]
    static = {"VDDIO": 1e-12 * 10e-9 * 3.3, "VDD": 2e-12 * 10e-9 * 1.2}
    drawn = {"VDDIO": 30e-15 * 3.3 - static["VDDIO"], "VDD": 20e-15 * 1.2 - static["VDD"]}
    y_energy = {item["pg_pin"]: item for item in pins["Y"]["arcs"][0]["energy"]}
    assert y_energy["VDD"]["rise"][0][3] == pytest.approx(drawn["VDD"] - load * 1.2 ** 2, rel=1e-6, abs=0)
    assert y_energy["VDDIO"]["rise"][0][3] == pytest.approx(drawn["VDDIO"], rel=1e-6, abs=0)
    assert y_energy["VDD"]["fall"][0][3] == pytest.approx(drawn["VDD"], rel=1e-6, abs=0)
    z_energy = {item["pg_pin"]: item for item in pins["Z"]["arcs"][0]["energy"]}
    assert z_energy["VDDIO"]["rise"][0][3] == pytest.approx(drawn["VDDIO"] - load * 3.3 ** 2, rel=1e-6, abs=0)
    assert z_energy["VDD"]["rise"][0][3] == pytest.approx(drawn["VDD"], rel=1e-6, abs=0)


def test_negative_unate_tables_take_their_own_edges(tmp_path):
    entry = assembled(tmp_path, {"Y": 40e-15, "Z": 40e-15})
    pins = {pin["name"]: pin for pin in entry["pins"]}
    # the rising input comes first in each run, the falling one 50 ps later
    y_arc, z_arc = pins["Y"]["arcs"][0], pins["Z"]["arcs"][0]
    assert y_arc["sense"] == "positive_unate" and z_arc["sense"] == "negative_unate"
    assert y_arc["cell_rise"][0][0] == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert y_arc["cell_fall"][0][0] == pytest.approx(150e-12, rel=1e-6, abs=0)
    assert z_arc["cell_fall"][0][0] == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert z_arc["cell_rise"][0][0] == pytest.approx(150e-12, rel=1e-6, abs=0)
    assert y_arc["cell_rise"][4][2] == pytest.approx(520e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("farads", [{"Y": 40e-15, "Z": 50e-15}, {"Y": 50e-15, "Z": 40e-15}])
def test_input_capacitance_is_the_greatest_over_the_arcs(tmp_path, farads):
    entry = assembled(tmp_path, farads)
    pin = next(pin for pin in entry["pins"] if pin["name"] == "A")
    assert pin["rise_capacitance"] == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert pin["capacitance"] == pytest.approx(50e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("current, fails", [(0.29e-15, False), (0.31e-15, True)])
def test_supply_taking_power_back_at_rest_fails(tmp_path, current, fails):
    # 1 fW is the limit, and 0.3 fA at 3.3 V lies either side of it
    cell = cell_view()
    transients, leaks = characterise.plan_runs(cell, TYPICAL, tmp_path)
    edge = {"delay": 1e-10, "slew": 1e-10, "window": 1e-8,
            "charges": {"i(v_a)": -1e-13, "i(v_vddio)": -1e-13, "i(v_vss)": 1e-13}}
    results = [[edge, edge] for _ in transients]
    leak_results = [{"VDDIO": current, "VSS": 0.0} for _ in leaks]
    if fails:
        with pytest.raises(CharacteriseError, match="takes back"):
            characterise.assemble(cell, TYPICAL, transients, results, leaks, leak_results)
    else:
        characterise.assemble(cell, TYPICAL, transients, results, leaks, leak_results)


def test_missing_run_leaves_a_hole_that_fails(tmp_path):
    cell = cell_view()
    transients, leaks = characterise.plan_runs(cell, TYPICAL, tmp_path)
    edge = {"delay": 1e-10, "slew": 1e-10, "window": 1e-8,
            "charges": {"i(v_a)": -1e-13, "i(v_vddio)": -1e-13, "i(v_vss)": 1e-13}}
    kept = transients[:7] + transients[8:]
    with pytest.raises(CharacteriseError, match="no value at slew"):
        characterise.assemble(cell, TYPICAL, kept, [[edge, edge] for _ in kept], leaks,
                              [{"VDDIO": -1e-12, "VSS": 0.0} for _ in leaks])


# outputs joined to the slices above and below

def keeper_view(through=("A",)):
    ports = ["A", "S", "VDDIO", "VSS"]
    directions = {"A": "O", "S": "I", "VDDIO": "B", "VSS": "B"}
    domains = {"A": "vddio", "S": "vddio", "VDDIO": "vddio", "VSS": "ground"}
    return characterise.CellView("anp_keeper33", ports, directions, domains, {"A": "S"}, 2800.0,
                                 Path("unused.spice"), through)


def copied_cell(tmp_path, name):
    root = copy_cell(tmp_path, cell=name)
    netlist = root / "build" / "extracted" / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("")
    return characterise.load_cell(name, root)


def test_keeper_output_runs_through_and_the_schmitt_output_does_not(tmp_path):
    keeper = copied_cell(tmp_path, "anp_keeper33")
    schmitt = copied_cell(tmp_path, "anp_schmitt33_x1")
    assert keeper.through == ("A",)
    assert "S" in keeper.inputs and "S" not in keeper.through
    assert "Y" in schmitt.outputs and schmitt.through == ()


def admittance_log(farads):
    lines = ["", "Circuit: * load of anp_keeper33 a at typical", ""]
    for value in farads:
        imaginary = value if isinstance(value, str) else f"{-2 * math.pi * characterise.LOAD_FREQUENCY * value:.7e}"
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1",
                  f"imag(i(v_a)) = {imaginary}"]
    return "\n".join(lines) + "\n"


def load_run(tmp_path, state=None, corner=TYPICAL):
    return characterise.Run(corner, keeper_view(), tmp_path / "load_A_S0", state=state or {"S": 0}, pin="A")


def faked_load(monkeypatch, tmp_path, farads):
    monkeypatch.setattr(characterise, "simulate", lambda folder, deck: admittance_log(farads))
    return characterise.pin_load(load_run(tmp_path))


def test_pin_load_is_the_trapezoid_average_over_the_swing(tmp_path, monkeypatch):
    # 14 fF at 0 V and 6 fF above: the end level carries half a step, where a plain mean would give it a whole one
    steps = characterise.LOAD_LEVELS - 1
    farads = [14e-15] + [6e-15] * steps
    assert faked_load(monkeypatch, tmp_path, farads) * 1e15 == pytest.approx(6 + 4 / steps, rel=1e-6)


def test_pin_load_of_a_linear_capacitance(tmp_path, monkeypatch):
    levels = characterise.load_levels(3.3)
    farads = [5e-15 + 2e-15 * level / 3.3 for level in levels]
    assert levels[0] == 0 and levels[-1] == pytest.approx(3.3)
    assert faked_load(monkeypatch, tmp_path, farads) * 1e15 == pytest.approx(6, rel=1e-6)


@pytest.mark.parametrize("edit, match", [
    (lambda values: values[:-1], "32 admittances"),
    (lambda values: values[:10] + ["-5.0O76e-08"] + values[11:], "5.0O76e-08"),
    (lambda values: values[:10] + ["nan"] + values[11:], "nan"),
    (lambda values: values[:10] + ["0.0000000e+00"] + values[11:], "no positive capacitance"),
    (lambda values: values[:10] + ["5.0000000e-08"] + values[11:], "no positive capacitance"),
], ids=["one_too_few", "garbled", "nan", "zero", "positive"])
def test_unreadable_admittance_fails(tmp_path, monkeypatch, edit, match):
    farads = [8e-15] * characterise.LOAD_LEVELS
    with pytest.raises(CharacteriseError, match=match):
        faked_load(monkeypatch, tmp_path, edit(farads))


def keeper_results(cell, tmp_path):
    transients, leaks = characterise.plan_runs(cell, TYPICAL, tmp_path)
    edge = {"delay": 1e-10, "slew": 1e-10, "window": 1e-8,
            "charges": {"i(v_s)": -1e-14, "i(v_vddio)": -1e-13, "i(v_vss)": 1e-13}}
    return transients, [[edge, edge] for _ in transients], leaks, [{"VDDIO": -1e-12, "VSS": 0.0} for _ in leaks]


@pytest.mark.parametrize("farads", [(9e-15, 7e-15), (7e-15, 9e-15)], ids=["S0_larger", "S1_larger"])
def test_through_output_takes_the_larger_load_over_the_input_states(tmp_path, farads):
    cell = keeper_view()
    loads = characterise.plan_loads(cell, TYPICAL, tmp_path)
    assert [run.state for run in loads] == [{"S": 0}, {"S": 1}]
    entry = characterise.assemble(cell, TYPICAL, *keeper_results(cell, tmp_path), loads, list(farads))
    pins = {pin["name"]: pin for pin in entry["pins"]}
    assert pins["A"]["capacitance"] * 1e15 == pytest.approx(9)


def test_through_output_read_in_one_state_only_fails(tmp_path):
    cell = keeper_view()
    loads = characterise.plan_loads(cell, TYPICAL, tmp_path)
    with pytest.raises(CharacteriseError, match="read in 1 of 2"):
        characterise.assemble(cell, TYPICAL, *keeper_results(cell, tmp_path), loads[:1], [9e-15])


def test_output_inside_the_slice_has_no_capacitance(tmp_path):
    cell = keeper_view(through=())
    assert characterise.plan_loads(cell, TYPICAL, tmp_path) == []
    entry = characterise.assemble(cell, TYPICAL, *keeper_results(cell, tmp_path))
    assert "capacitance" not in {pin["name"]: pin for pin in entry["pins"]}["A"]


@pytest.mark.parametrize("corner", [TYPICAL, Corner("slow", "ss", 125.0, 1.08, 3.0, "wcs")], ids=["typical", "slow"])
def test_load_deck_holds_the_input_and_sweeps_the_output(tmp_path, corner):
    low = characterise.load_deck(load_run(tmp_path, {"S": 0}, corner)).splitlines()
    high = characterise.load_deck(load_run(tmp_path, {"S": 1}, corner)).splitlines()
    volts = f"{corner.vddio:g}"
    assert "v_s S 0 0" in low and f"v_s S 0 {volts}" not in low
    assert f"v_s S 0 {volts}" in high and "v_s S 0 0" not in high
    for deck in (low, high):
        assert f"v_vddio VDDIO 0 {volts}" in deck and "v_vss VSS 0 0" in deck
        assert f".lib cornerRES.lib res_{corner.res}" in deck
        assert f".lib cornerMOShv.lib mos_{corner.process}" in deck and f".temp {corner.temp:g}" in deck
        assert "v_a A 0 dc 0 ac 1" in deck
        assert "xdut A S VDDIO VSS anp_keeper33" in deck
        alters = [line for line in deck if line.startswith("alter v_a dc = ")]
        assert len(alters) == characterise.LOAD_LEVELS
        assert deck.count("print imag(i(v_a))") == characterise.LOAD_LEVELS
        assert alters[0] == "alter v_a dc = 0" and alters[-1] == f"alter v_a dc = {volts}"


def keeper_library(capacitance):
    output = {"name": "A", "direction": "output", "function": "S", "power": "VDDIO", "ground": "VSS",
              "max_capacitance": 50e-15}
    if capacitance is not None:
        output["capacitance"] = capacitance
    return {
        "name": "anp_slices_typical",
        "source": "build/extracted/*.spice",
        "corner": {"name": "typical", "process": "tt", "res": "typ", "temp": 27.0, "vdd": 1.2},
        "voltages": {"VDDIO": 3.3, "VDD": 1.2, "VSS": 0.0},
        "slews": list(characterise.SLEWS),
        "loads": list(characterise.LOADS),
        "cells": [{
            "name": "anp_keeper33", "area": 2800.0,
            "pg_pins": [{"name": "VDDIO", "type": "primary_power"}, {"name": "VSS", "type": "primary_ground"}],
            "leakage": [{"when": "!S", "pg_pin": "VDDIO", "watts": 1.0e-12}],
            "pins": [{"name": "S", "direction": "input", "power": "VDDIO", "ground": "VSS",
                      "capacitance": 2.1e-15, "rise_capacitance": 2.0e-15, "fall_capacitance": 2.2e-15},
                     output],
        }],
    }


@pytest.mark.parametrize("capacitance", [8.37e-15, None], ids=["through", "inside"])
def test_liberty_writes_output_capacitance_only_when_given(tmp_path, capacitance):
    path = tmp_path / "anp_slices_typical.lib"
    path.write_text(liberty.render(keeper_library(capacitance)))
    pin = liberty.read(path).first("cell", "anp_keeper33").first("pin", "A")
    if capacitance is None:
        assert "capacitance" not in pin.attributes
    else:
        assert float(pin.attributes["capacitance"]) == pytest.approx(0.00837, rel=1e-6, abs=0)
    assert pin.attributes["direction"] == "output"
