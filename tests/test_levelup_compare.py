import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

from anpitch import margin
from anpitch.errors import AnpitchError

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
    with pytest.raises(AnpitchError, match="no simulator output"):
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
