import importlib.util
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from anpitch.benches import margin, shared
from anpitch.configuration import PROCESSES

BENCH = Path(__file__).resolve().parent.parent / "benches" / "levelup_compare.py"
spec = importlib.util.spec_from_file_location("levelup_compare", BENCH)
levelup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levelup)
BenchError = levelup.BenchError

STEP = 2e-12
KIT_TEXT = """.subckt sg13g2_LevelUp vdd iovdd vss i o
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_i_inv i_n i vdd vdd sg13_lv_pmos l=0.13um w=4.75um
Xn_lvld_n vss i lvld_n vss sg13_hv_nmos l=0.45um w=1.9um
Xn_lvld lvld i_n vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp_lvld_n iovdd lvld lvld_n iovdd sg13_hv_pmos l=0.45um w=0.3um
Xp_lvld lvld lvld_n iovdd iovdd sg13_hv_pmos l=0.45um w=0.3um
Xn_lvld_n_inv vss lvld_n o vss sg13_hv_nmos l=0.45um w=1.9um
Xp_lvld_n_inv iovdd lvld_n o iovdd sg13_hv_pmos l=0.45um w=3.9um
.ends sg13g2_LevelUp
"""


def sampled(points, stop=levelup.STOP, step=STEP):
    times = [index * step for index in range(round(stop / step) + 1)]
    values = []
    for when in times:
        for (early, low), (late, high) in zip(points, points[1:]):
            if early <= when <= late:
                values.append(low + (high - low) * (when - early) / (late - early))
                break
    return times, values


def edges(before_rise=0.0):
    """A as the bench drives it, Y from 2.3 to 2.7 ns up and from 22.5 to 23.5 ns down, no supply current."""
    times, inputs = sampled(levelup.input_points(1.2))
    _, outputs = sampled([(0, before_rise), (2.3e-9, before_rise), (2.7e-9, 3.3), (22.5e-9, 3.3), (23.5e-9, 0),
                          (levelup.STOP, 0)])
    zero = [0.0] * len(times)
    return {"time": times, "v(a)": inputs, "v(y)": outputs, "i(vvdd)": zero, "i(vvddio)": list(zero)}


# delays and slews

def test_delays_and_slews_by_hand():
    waves = edges()
    rise, fall = levelup.edge(waves, True), levelup.edge(waves, False)
    assert rise["delay"] == pytest.approx(2.5e-9 - (2e-9 + levelup.RAMP / 2), abs=1e-15)
    assert rise["slew"] == pytest.approx(0.8 * 0.4e-9, abs=1e-15)
    assert fall["delay"] == pytest.approx(23e-9 - (22e-9 + levelup.RAMP / 2), abs=1e-15)
    assert fall["slew"] == pytest.approx(0.8 * 1e-9, abs=1e-15)


def test_output_just_settled_before_the_edge_passes():
    assert levelup.edge(edges(before_rise=0.0099 * 3.3), True)["delay"] > 0


def test_output_just_unsettled_before_the_edge_fails():
    with pytest.raises(BenchError, match="before the edge"):
        levelup.edge(edges(before_rise=0.0101 * 3.3), True)


def test_inverted_output_fails():
    waves = edges()
    waves["v(y)"] = [3.3 - value for value in waves["v(y)"]]
    with pytest.raises(BenchError):
        levelup.edge(waves, True)


def test_run_just_short_of_the_window_fails():
    waves = {name: column[:-2] for name, column in edges().items()}
    with pytest.raises(BenchError, match="the run ends"):
        levelup.edge(waves, False)


# energy

def capacitor_waves(capacitance, volts, resistance=10e3):
    """VDDIO charges a capacitor through a resistor from the middle of the rising input edge."""
    times, _ = sampled([(0, 0), (levelup.STOP, 0)])
    at = levelup.windows()[True][1]
    tau = resistance * capacitance
    current = [-volts / resistance * math.exp(-(when - at) / tau) if when >= at else 0.0 for when in times]
    return {"time": times, "i(vvddio)": current}


def test_energy_of_a_charged_capacitor_is_c_v_squared():
    capacitance, volts = 20e-15, 3.3
    start, _, stop = levelup.windows()[True]
    charge = levelup.drawn_charge(capacitor_waves(capacitance, volts), "vddio", start, stop)
    energy = levelup.switching_energy(charge, volts, (1e-9, 19e-9), 0.0, 0.0)
    assert energy == pytest.approx(capacitance * volts ** 2, rel=0.03, abs=0)


def test_window_past_the_end_of_the_run_fails():
    waves = capacitor_waves(20e-15, 3.3)
    levelup.drawn_charge(waves, "vddio", 0.0, levelup.STOP)
    with pytest.raises(BenchError, match="the run ends"):
        levelup.drawn_charge(waves, "vddio", 0.0, levelup.STOP + 10 * STEP)


def test_static_current_is_taken_off_each_part_of_the_window():
    energy = levelup.switching_energy(1e-12, 3.3, (1e-9, 19e-9), 1e-6, 2e-6)
    assert energy == pytest.approx(3.3 * (1e-12 - 1e-15 - 38e-15), rel=1e-6, abs=0)


@pytest.mark.parametrize("low, high", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_each_edge_takes_off_the_state_before_and_after_it(low, high):
    measured = {"charges": {"vdd": 0.0, "vddio": 1e-12}, "spans": (1e-9, 19e-9)}
    result = {"rise": measured, "fall": measured, "vdd_low": 0.0, "vdd_high": 0.0, "vddio_low": low,
              "vddio_high": high}
    found = levelup.energies(result)
    assert found["energy_rise_vddio"] == pytest.approx(3.3 * (1e-12 - low * 1e-9 - high * 19e-9), rel=1e-6, abs=0)
    assert found["energy_fall_vddio"] == pytest.approx(3.3 * (1e-12 - high * 1e-9 - low * 19e-9), rel=1e-6, abs=0)
    cycle = found["energy_rise_vddio"] + found["energy_fall_vddio"]
    assert found["energy_cycle"] == pytest.approx(cycle, rel=1e-6, abs=0)


# waves files

def write_waves(path, rows):
    lines = ["time v(a) v(y) i(vvdd) i(vvddio)", *(" ".join(f"{value:g}" for value in row) for row in rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="no simulator output"):
        levelup.measure_edges(tmp_path / "waves.txt")


def test_garbled_waves_fail(tmp_path):
    path = write_waves(tmp_path / "waves.txt", [(0, 0, 0, 0, 0), (1e-12, 0, 0, 0, 0)])
    path.write_text(path.read_text() + "2e-12 0 0 0 x1\n")
    with pytest.raises(BenchError, match="not numeric"):
        levelup.measure_edges(path)


def test_missing_margin_waves_fail(tmp_path):
    with pytest.raises(shared.BenchError, match="no simulator output"):
        levelup.margin_edges(tmp_path / "waves.txt", levelup.TYPICAL)


# kit netlist

def test_kit_pull_downs_are_weakened():
    text, names = margin.weakened(KIT_TEXT, levelup.KIT_CELL, levelup.KIT_DOMAINS)
    assert sorted(names) == ["Xn_lvld", "Xn_lvld_n"]
    assert "Xn_lvld lvld i_n vss vss sg13_hv_nmos l=0.45um w=1.52um" in text
    assert "Xn_lvld_n_inv vss lvld_n o vss sg13_hv_nmos l=0.45um w=1.9um" in text


def test_kit_cell_is_wrapped_in_the_project_ports(tmp_path):
    path = tmp_path / "kit.spi"
    path.write_text(KIT_TEXT)
    assert levelup.wrapper(path).splitlines() == [".subckt kit_levelup A Y VDDIO VDD VSS",
                                                  "xkit VDD VDDIO VSS A Y sg13g2_LevelUp", ".ends kit_levelup"]


def test_kit_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "kit.spi"
    path.write_text(KIT_TEXT.replace("vss i o\n", "vss i o en\n", 1))
    with pytest.raises(BenchError, match="expected"):
        levelup.wrapper(path)


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BenchError, match="not on PATH"):
        levelup.extract_kit(tmp_path / "runs")


def fake_signoff(folder, said, code):
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho '{said}'\nexit {code}\n")
    script.chmod(0o755)
    return str(folder)


def test_refused_extraction_leaves_the_kit_spice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", "FAIL  sg13g2_LevelUp: shorted", 1))
    assert levelup.extract_kit(tmp_path / "runs") == (None, "FAIL  sg13g2_LevelUp: shorted")


def test_extraction_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", "SIGNOFF ERROR: no configuration", 2))
    with pytest.raises(BenchError, match="exit 2"):
        levelup.extract_kit(tmp_path / "runs")


def test_extraction_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", "wrote nothing", 0))
    with pytest.raises(BenchError, match="wrote no"):
        levelup.extract_kit(tmp_path / "runs")


# area

def test_gds_box_by_hand(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sg13g2_LevelUp")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(-0.5, -1.0, 4.0, 19.0))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0.0, 0.0, 4.5, 18.0))
    gds = tmp_path / "io.gds"
    layout.write(str(gds))
    assert levelup.gds_box(gds) == pytest.approx((5.0, 20.0))
    with pytest.raises(BenchError, match="has no cell"):
        levelup.gds_box(gds, "sg13g2_LevelDown")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        levelup.gds_box(tmp_path / "io.gds")


# margin points

def test_margin_points_are_the_ci_corners_and_every_process_at_both_contention_points():
    points = {point.name: point for point in levelup.MARGIN_POINTS}
    assert len(points) == len(levelup.MARGIN_POINTS) == 2 + 2 * len(PROCESSES)
    assert (points["typical"].process, points["typical"].temp, points["typical"].vdd,
            points["typical"].vddio) == ("tt", 27.0, 1.2, 3.3)
    assert (points["slow"].process, points["slow"].temp, points["slow"].vdd, points["slow"].vddio,
            points["slow"].res) == ("ss", 125.0, 1.08, 3.0, "wcs")
    for process in PROCESSES:
        for temp, label in ((-40.0, "m40"), (125.0, "125")):
            point = points[f"{process}_{label}_1v08_3v60"]
            assert (point.process, point.temp, point.vdd, point.vddio) == (process, temp, 1.08, 3.6)


@pytest.mark.parametrize("candidate, reference, missed", [
    ((1.0e-9, 2.0e-9), (1.1e-9, 2.1e-9), []),
    ((1.1e-9, 2.1e-9), (1.0e-9, 2.0e-9), ["rise", "fall"]),
    ((1.0e-9, 2.1e-9), (1.1e-9, 2.0e-9), ["fall"]),
    ((1.1e-9, 2.0e-9), (1.0e-9, 2.1e-9), ["rise"]),
])
def test_faster_on_both_edges_in_both_orders(candidate, reference, missed):
    assert levelup.edges_not_faster(candidate, reference) == missed
    assert levelup.faster_on_both(candidate, reference) is (not missed)


def test_equal_delays_are_not_faster_and_a_femtosecond_less_is():
    assert levelup.edges_not_faster((1e-9, 2e-9), (1e-9, 2e-9)) == ["rise", "fall"]
    assert levelup.faster_on_both((1e-9 - 1e-15, 2e-9 - 1e-15), (1e-9, 2e-9))
    assert not levelup.faster_on_both((1e-9 - 1e-15, 2e-9), (1e-9, 2e-9))


@pytest.mark.parametrize("garbled", [(1e-9,), (math.nan, 1e-9), ("x", 1e-9), None, (0.0, 1e-9)])
def test_garbled_delays_fail_the_comparison(garbled):
    with pytest.raises(BenchError, match="not a pair of delays"):
        levelup.faster_on_both(garbled, (1e-9, 2e-9))
    with pytest.raises(BenchError, match="not a pair of delays"):
        levelup.faster_on_both((1e-9, 2e-9), garbled)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_slowest_point_of_each_edge_in_both_orders(order):
    delays = {"cold": (1.2e-9, 2.0e-9), "hot": (1.5e-9, 1.8e-9)}
    found = {name: delays[name] for name in order}
    assert levelup.slowest(found, "rise") == ("hot", 1.5e-9)
    assert levelup.slowest(found, "fall") == ("cold", 2.0e-9)


def test_slowest_takes_the_earlier_point_of_a_tie_and_a_hair_more_wins():
    assert levelup.slowest({"cold": (1e-9, 1e-9), "hot": (1e-9, 1e-9)}, "rise") == ("cold", 1e-9)
    assert levelup.slowest({"cold": (1e-9, 1e-9), "hot": (1e-9 + 1e-15, 1e-9)}, "rise")[0] == "hot"


def test_slowest_of_no_points_or_a_garbled_point_fails():
    with pytest.raises(BenchError, match="no margin point"):
        levelup.slowest({}, "fall")
    with pytest.raises(BenchError, match="not a pair of delays"):
        levelup.slowest({"cold": (1e-9, 2e-9), "hot": (math.nan, 1e-9)}, "rise")


def margin_result(rise, fall, skip=()):
    return {f"margin_{point.name}": (rise, fall) for point in levelup.MARGIN_POINTS if point.name not in skip}


def test_one_comparison_line_a_point_naming_the_edge_that_is_not_faster():
    slower = levelup.MARGIN_POINTS[-1].name
    candidate = margin_result(1.0e-9, 1.5e-9) | {f"margin_{slower}": (1.0e-9, 2.5e-9)}
    results = {"anp_up12dd_x1": candidate, "anp_up12_x1": margin_result(1.2e-9, 2.0e-9)}
    lines = levelup.comparison_lines(results, ("anp_up12dd_x1", "anp_up12_x1"))
    assert [line.split(":")[0] for line in lines] == [point.name for point in levelup.MARGIN_POINTS]
    assert all("is faster than anp_up12_x1 on both edges" in line for line in lines[:-1])
    assert lines[-1] == (f"{slower}: anp_up12dd_x1 is not faster than anp_up12_x1 on both edges "
                         f"(fall 2.500 against 2.000 ns)")

    swapped = levelup.comparison_lines(results, ("anp_up12_x1", "anp_up12dd_x1"))
    assert all(line.endswith("(rise 1.200 against 1.000 ns, fall 2.000 against 1.500 ns)") for line in swapped[:-1])
    assert swapped[-1].endswith("(rise 1.200 against 1.000 ns)")


def test_comparison_with_a_missing_point_or_cell_fails():
    skipped = levelup.MARGIN_POINTS[3].name
    results = {"anp_up12dd_x1": margin_result(1e-9, 1e-9, skip=(skipped,)), "anp_up12_x1": margin_result(1e-9, 1e-9)}
    with pytest.raises(BenchError, match=f"anp_up12dd_x1 has no margin at {skipped}"):
        levelup.comparison_lines(results)
    with pytest.raises(BenchError, match="no results of anp_up12_x1"):
        levelup.comparison_lines({"anp_up12dd_x1": margin_result(1e-9, 1e-9)})


# tables

def full_result(scale):
    result = {"rise": {"delay": 400e-12 * scale, "slew": 300e-12}, "fall": {"delay": 600e-12 * scale, "slew": 200e-12},
              "energy_cycle": 9e-13}
    result |= {f"{supply}_{level}": 1e-12 for supply in levelup.SUPPLIES for level in ("low", "high")}
    result |= {f"energy_{way}_{supply}": 1e-13 for way in levelup.EDGES for supply in levelup.SUPPLIES}
    for number, point in enumerate(levelup.MARGIN_POINTS):
        result[f"margin_{point.name}"] = (1e-9 * scale + number * 1e-12, 2e-9 * scale - number * 1e-12)
    return result


def test_tables_give_every_cell_a_column():
    assert levelup.TABLE_CELLS == ("anp_up12dd_x1", "anp_up12_x1", "sg13g2_LevelUp")
    results = {"anp_up12dd_x1": full_result(0.9), "anp_up12_x1": full_result(1.0), "sg13g2_LevelUp": full_result(1.2)}
    plan = levelup.leveldown.Area(100.0, (0.0, 0.0, 10.0, 12.0), 4800.0, 2)
    areas = {"anp_up12dd_x1": plan, "anp_up12_x1": plan, "sg13g2_LevelUp": (4.75, 20.04)}
    text = levelup.render(results, areas, {cell: "extracted" for cell in levelup.TABLE_CELLS})

    assert re.search(r"(?m)^Rise delay +360 ps +400 ps +480 ps$", text)
    assert re.search(r"(?m)^Guard-ring box +120.0 um² \(10.00 by 12.00 um\) +120.0 um² \(10.00 by 12.00 um\) "
                     r"+no guard ring$", text)
    assert re.search(r"(?m)^Point +Conditions +anp_up12dd_x1 +anp_up12_x1 +sg13g2_LevelUp$", text)
    last, first = levelup.MARGIN_POINTS[-1].name, levelup.MARGIN_POINTS[0].name
    assert re.search(rf"(?m)^Slowest rise +0.911 at {last} +1.011 at {last} +1.211 at {last}$", text)
    assert re.search(rf"(?m)^Slowest fall +1.800 at {first} +2.000 at {first} +2.400 at {first}$", text)
    assert text.count("anp_up12dd_x1 is faster than anp_up12_x1 on both edges") == len(levelup.MARGIN_POINTS)


@pytest.mark.parametrize("value, text", [(1.1049e-12, "1105 fJ"), (100e-15, "100 fJ"), (99.94e-15, "99.9 fJ"),
                                         (-1.42e-15, "-1.42 fJ"), (-523.4e-15, "-523 fJ")])
def test_energies_print_in_femtojoules_without_exponents(value, text):
    assert levelup.joules(value) == text


# our cells

UP12DD_TEXT = """.subckt anp_up12dd_x1 A Y VDDIO VDD VSS
X0 VSS in n1 VSS sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.6u
X1 n1 n2 in_b VSS sg13_hv_nmos w=0.6u l=0.6u
X2 in n1 VSS VSS sg13_hv_nmos w=0.3u l=1u
X3 VSS in_b n2 VSS sg13_hv_nmos w=2.5u l=0.6u
X4 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends
"""

UP12_TEXT = """.subckt anp_up12_x1 A Y VDDIO VDD VSS
X0 n1 A VSS VSS sg13_hv_nmos w=5u l=0.6u
X1 n2 in_b VSS VSS sg13_hv_nmos w=5u l=0.6u
X2 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends
"""

WEAKENED = {
    "anp_up12dd_x1": ["X0 VSS in n1 VSS sg13_hv_nmos ad=0.38p pd=2.88u as=0.38p ps=2.88u w=2u l=0.6u",
                      "X1 n1 n2 in_b VSS sg13_hv_nmos w=0.6u l=0.6u", "X2 in n1 VSS VSS sg13_hv_nmos w=0.3u l=1u",
                      "X3 VSS in_b n2 VSS sg13_hv_nmos w=2u l=0.6u", "X4 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.6u"],
    "anp_up12_x1": ["X0 n1 A VSS VSS sg13_hv_nmos w=4u l=0.6u", "X1 n2 in_b VSS VSS sg13_hv_nmos w=4u l=0.6u",
                    "X2 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.6u"],
}


def test_every_cell_gets_the_same_runs_with_its_pull_downs_weakened(tmp_path, monkeypatch):
    monkeypatch.setattr(levelup, "EXTRACTED", tmp_path)
    (tmp_path / "anp_up12dd_x1.spice").write_text(UP12DD_TEXT)
    (tmp_path / "anp_up12_x1.spice").write_text(UP12_TEXT)
    assert levelup.CELLS == ("anp_up12dd_x1", "anp_up12_x1")
    for cell in levelup.CELLS:
        jobs = levelup.our_jobs(cell, tmp_path / "runs")
        assert [job.kind for job in jobs] == ["edge", "low", "high",
                                              *(f"margin_{point.name}" for point in levelup.MARGIN_POINTS)]
        assert {job.cell for job in jobs} == {cell}
        assert len({job.folder for job in jobs}) == len(jobs)
        for job, point in zip(jobs[3:], levelup.MARGIN_POINTS):
            assert job.folder == tmp_path / "runs" / cell / f"margin_{point.name}"
            lines = job.deck.splitlines()
            assert all(line in lines for line in WEAKENED[cell])
            assert f".temp {point.temp:g}" in lines
            assert f".lib cornerMOShv.lib mos_{point.process}" in lines
            assert f".lib cornerRES.lib res_{point.res}" in lines
            assert any(re.fullmatch(rf"v_vddio \S+ 0 {point.vddio:g}", line) for line in lines)
            assert any(re.fullmatch(rf"v_vdd \S+ 0 {point.vdd:g}", line) for line in lines)


def test_missing_netlist_of_a_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(levelup, "EXTRACTED", tmp_path)
    (tmp_path / "anp_up12_x1.spice").write_text(UP12_TEXT)
    with pytest.raises(BenchError, match="no netlist"):
        levelup.our_jobs("anp_up12dd_x1", tmp_path / "runs")


def test_bench_stops_on_a_missing_netlist_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(levelup, "EXTRACTED", tmp_path / "empty")
    assert levelup.main(["--runs", str(tmp_path / "runs")]) == 1
    assert "error: " in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_unparsed_static_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(levelup.leveldown, "simulate", lambda folder, deck: "i(vvddio) = 1e-12\n")
    job = levelup.Job("anp_up12dd_x1", "low", tmp_path / "static_low", "")
    with pytest.raises(BenchError, match="i\\(vvdd\\) 0 times"):
        levelup.run_all([job])


# through ngspice

SWITCHES = """.subckt ideal A Y VDDIO VDD VSS
sup VDDIO Y A VSS switch
sdown Y VSS VDD A switch
.model switch sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends ideal
"""


@pytest.mark.ngspice
def test_ideal_switches_draw_c_v_squared_from_vddio(tmp_path):
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(SWITCHES)
    line = levelup.leveldown.instance(netlist, "ideal", levelup.OUR_NETS)
    folder = tmp_path / "edge"
    levelup.leveldown.simulate(folder, levelup.edge_deck("ideal", netlist, line))
    result = levelup.measure_edges(folder / levelup.WAVES)
    result |= {f"{supply}_{level}": 0.0 for supply in levelup.SUPPLIES for level in ("low", "high")}
    found = levelup.energies(result)
    assert found["energy_rise_vddio"] == pytest.approx(levelup.LOAD * 3.3 ** 2, rel=0.03, abs=0)
    assert abs(found["energy_fall_vddio"]) < 1e-17
    assert abs(found["energy_rise_vdd"]) < 1e-17


@pytest.mark.ngspice
def test_failed_run_fails_the_bench(tmp_path):
    deck = "* broken\nxdut a y nothing\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        levelup.run_all([levelup.Job("anp_up12dd_x1", "edge", tmp_path / "edge", deck)])
