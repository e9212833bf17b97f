import bisect
import os
import re
import subprocess
import sys

import pytest

from anpitch import ROOT
from anpitch.benches import shared, thresholds
from anpitch.benches.thresholds import HOLD, Figures, ThresholdError

CELL = "anp_schmitt33_x1"
SUPPLY = 3.3
HALF = SUPPLY / 2
LAST = 330
CENTRES = (1.61, 1.17)
NUDGE = 1e-12
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_RES",
           "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def sweep_named(direction, centres=None):
    return dict(zip(("rising", "falling"), thresholds.sweeps(SUPPLY, centres)))[direction]


def middle(sweep, index):
    return sweep.start + (index + 0.5) * HOLD


def step_at(sweep, volts):
    return sweep.levels.index(round(volts * 1000))


def sample(points, times):
    edges = [when for when, _ in points]
    values = []
    for when in times:
        index = min(max(bisect.bisect_left(edges, when), 1), len(edges) - 1)
        (early, low), (late, high) = points[index - 1], points[index]
        values.append(low + (high - low) * (when - early) / (late - early))
    return values


def square(times, switches, high_first=False):
    # an output edge 2 ps wide, so each crossing lands on its switch time
    values = []
    for when in times:
        high = high_first != (bisect.bisect_left(switches, when) % 2 == 1)
        values.append(SUPPLY if high else 0.0)
    return values


def toggle_times(rising=None, falling=None, centres=None):
    up, down = thresholds.sweeps(SUPPLY, centres)
    if rising is None:
        rising = (step_at(up, CENTRES[0]),)
    if falling is None:
        falling = (step_at(down, CENTRES[1]),)
    return [middle(up, index) for index in rising] + [middle(down, index) for index in falling]


def waves(switches, centres=None, high_first=False, ground=lambda when: 0.0, extra=(), ramp=False, stop=None):
    rising, falling = thresholds.sweeps(SUPPLY, centres)
    shape = thresholds.ramp_wave if ramp else thresholds.stepped_wave
    points = shape(rising, falling, SUPPLY)
    stop = falling.end if stop is None else stop
    switches = sorted(switches)
    times = {when for when, _ in points} | {stop}
    times |= {when + shift for when in [*switches, *extra] for shift in (-NUDGE, NUDGE)}
    times = sorted(when for when in times if 0 <= when <= stop)
    bounce = [ground(when) for when in times]
    output = square(times, switches, high_first)
    return {"time": times, "v(a)": sample(points, times),
            "v(y)": [level + offset for level, offset in zip(output, bounce)],
            "v(vss_chip)": bounce, "v(vddio_chip)": [SUPPLY + offset for offset in bounce]}


def judge(direction, run, centres=None, inverting=False):
    return thresholds.toggles(run, sweep_named(direction, centres), HALF, inverting)


def measure(run, centres=None, ramp=None, inverting=False):
    rising, falling = thresholds.sweeps(SUPPLY, centres)
    return thresholds.figures(run, HALF, ramp, inverting, rising=rising, falling=falling)


def write_waves(path, run, names=thresholds.COLUMNS):
    lines = [" ".join(["time", *names])]
    for index in range(len(run["time"])):
        lines.append(" ".join(f"{run[name][index]:.9e}" for name in ["time", *names]))
    path.write_text("\n".join(lines) + "\n")


def small_waves():
    times = [index * 1e-9 for index in range(6)]
    return {"time": times, "v(a)": [0.5 * index for index in range(6)], "v(y)": [0, 0, 0, 3.3, 3.3, 3.3],
            "v(vss_chip)": [0.0] * 6, "v(vddio_chip)": [3.3] * 6}


# staircase

def test_typical_staircase_covers_the_supply_each_way():
    rising, falling = thresholds.sweeps(SUPPLY)
    assert len(rising.levels) == len(falling.levels) == 331
    assert rising.levels == tuple(range(0, 3310, 10))
    assert falling.levels == rising.levels[::-1]
    assert rising.rises and not falling.rises
    assert rising.start == pytest.approx(HOLD)
    assert rising.end == pytest.approx(rising.start + 331 * HOLD)
    assert falling.start == pytest.approx(rising.end + HOLD)
    assert falling.end == pytest.approx(falling.start + 331 * HOLD)


@pytest.mark.parametrize("centres", [(1.61, 1.17), (1.614, 1.176), (2.0, 0.9)])
def test_window_has_61_levels_on_the_grid(centres):
    rising, falling = thresholds.sweeps(SUPPLY, centres)
    for sweep, centre in ((rising, centres[0]), (falling, centres[1])):
        assert len(sweep.levels) == 61
        assert all(level % 10 == 0 for level in sweep.levels)
        assert abs(sweep.levels[30] - centre * 1000) < 10
        assert abs(sweep.levels[0] - sweep.levels[-1]) == 600
    assert rising.rises and not falling.rises
    assert falling.start == pytest.approx(rising.end + HOLD)


def test_window_is_cut_at_the_supply():
    rising, falling = thresholds.sweeps(SUPPLY, (3.2, 3.1))
    assert rising.levels == tuple(range(2900, 3310, 10))
    assert falling.levels == tuple(range(3300, 2790, -10))


def test_window_is_cut_at_ground():
    # cut the same way as at the supply, not slid up to keep 61 levels
    rising, falling = thresholds.sweeps(SUPPLY, (0.1, 0.2))
    assert rising.levels == tuple(range(0, 410, 10))
    assert falling.levels == tuple(range(500, -10, -10))


def test_supply_off_the_grid_fails():
    with pytest.raises(ThresholdError, match="grid"):
        thresholds.sweeps(3.305)
    with pytest.raises(ThresholdError, match="grid"):
        thresholds.sweeps(3.305, CENTRES)


# input waves

@pytest.mark.parametrize("centres", [None, CENTRES])
def test_stepped_input_sits_on_each_level_mid_step(centres):
    rising, falling = thresholds.sweeps(SUPPLY, centres)
    points = thresholds.stepped_wave(rising, falling, SUPPLY)
    for sweep in (rising, falling):
        times = [middle(sweep, index) for index in range(len(sweep.levels))]
        levels = sample(points, times)
        assert levels == pytest.approx([sweep.volts(index) for index in range(len(sweep.levels))], abs=1e-9)


@pytest.mark.parametrize("centres", [None, CENTRES])
def test_ramp_moves_one_step_a_hold_after_its_first_hold(centres):
    rising, falling = thresholds.sweeps(SUPPLY, centres)
    points = thresholds.ramp_wave(rising, falling, SUPPLY)
    for sweep in (rising, falling):
        count = len(sweep.levels)
        held = sample(points, [sweep.start + share * HOLD for share in (0.1, 0.5, 0.9)])
        assert held == pytest.approx([sweep.volts(0)] * 3, abs=1e-9)
        corners = sample(points, [sweep.start + (1 + index) * HOLD for index in range(count)])
        assert corners == pytest.approx([sweep.volts(index) for index in range(count)], abs=1e-9)
        between = sample(points, [sweep.start + (1.5 + index) * HOLD for index in range(count - 1)])
        halfway = [(sweep.volts(index) + sweep.volts(index + 1)) / 2 for index in range(count - 1)]
        assert between == pytest.approx(halfway, abs=1e-9)


# stepped toggles

def test_hand_check_of_one_staircase():
    rising, falling = thresholds.sweeps(SUPPLY)
    run = waves(toggle_times(rising=(step_at(rising, 1.61),), falling=(step_at(falling, 1.17),)))
    result = measure(run)
    assert result.vt_plus == pytest.approx(1.61, abs=1e-9)
    assert result.vih == pytest.approx(1.62, abs=1e-9)
    assert result.vt_minus == pytest.approx(1.17, abs=1e-9)
    assert result.vil == pytest.approx(1.16, abs=1e-9)
    assert result.hysteresis == pytest.approx(0.44, abs=1e-9)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_toggle_on_the_first_step_fails(direction):
    run = waves(toggle_times(**{direction: (0,)}))
    with pytest.raises(ThresholdError, match="first step"):
        judge(direction, run)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_toggle_on_the_last_step_fails(direction):
    run = waves(toggle_times(**{direction: (LAST,)}))
    with pytest.raises(ThresholdError, match="last step"):
        judge(direction, run)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_sweep_without_a_toggle_fails(direction):
    run = waves(toggle_times(**{direction: ()}))
    with pytest.raises(ThresholdError, match="no toggle"):
        judge(direction, run)


@pytest.mark.parametrize("direction, index, passes", [
    ("rising", 0, False), ("rising", 1, True), ("rising", LAST - 1, True), ("rising", LAST, False),
    ("falling", 0, False), ("falling", 1, True), ("falling", LAST - 1, True), ("falling", LAST, False)])
def test_toggles_either_side_of_the_sweep_ends(direction, index, passes):
    run = waves(toggle_times(**{direction: (index,)}))
    if not passes:
        with pytest.raises(ThresholdError, match="step"):
            judge(direction, run)
        return
    found = judge(direction, run)
    sweep = sweep_named(direction)
    assert found.steps == (index,)
    assert found.first == pytest.approx(sweep.volts(index))
    assert found.beyond == pytest.approx(sweep.volts(index + 1))


def test_bounce_takes_the_first_toggle_and_the_step_after_the_last():
    result = measure(waves(toggle_times(rising=(150, 152, 155), falling=(220, 221, 224))))
    assert result.vt_plus == pytest.approx(1.50)
    assert result.vih == pytest.approx(1.56)
    assert result.vt_minus == pytest.approx(1.10)
    assert result.vil == pytest.approx(1.05)


@pytest.mark.parametrize("direction, steps", [("rising", (150, 152)), ("falling", (220, 222))])
def test_even_number_of_toggles_fails(direction, steps):
    run = waves(toggle_times(**{direction: steps}))
    with pytest.raises(ThresholdError, match="2 times"):
        judge(direction, run)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_output_moving_against_the_input_fails(direction):
    run = waves(toggle_times(), high_first=True)
    with pytest.raises(ThresholdError, match="against"):
        judge(direction, run)


def test_inverting_output_is_judged_the_other_way():
    run = waves(toggle_times(), high_first=True)
    result = measure(run, inverting=True)
    assert (result.vt_plus, result.vt_minus) == pytest.approx((1.61, 1.17))
    with pytest.raises(ThresholdError, match="against"):
        judge("rising", waves(toggle_times()), inverting=True)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_toggle_in_the_settle_hold_fails(direction):
    sweep = sweep_named(direction)
    settle = sweep.start - HOLD
    run = waves(toggle_times() + [settle + 0.25 * HOLD, settle + 0.75 * HOLD])
    with pytest.raises(ThresholdError, match=f"before the {direction} sweep"):
        judge(direction, run)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_window_past_the_threshold_toggles_on_its_first_step(direction):
    run = waves(toggle_times(centres=CENTRES, **{direction: (0,)}), centres=CENTRES)
    with pytest.raises(ThresholdError, match="first step"):
        judge(direction, run, CENTRES)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_window_short_of_the_threshold_does_not_toggle(direction):
    run = waves(toggle_times(centres=CENTRES, **{direction: ()}), centres=CENTRES)
    with pytest.raises(ThresholdError, match="no toggle"):
        judge(direction, run, CENTRES)


def test_window_measures_at_its_centre():
    result = measure(waves(toggle_times(centres=CENTRES), centres=CENTRES), CENTRES)
    assert (result.vt_plus, result.vih) == pytest.approx((1.61, 1.62))
    assert (result.vt_minus, result.vil) == pytest.approx((1.17, 1.16))


def test_run_ending_before_the_sweep_fails():
    falling = sweep_named("falling")
    run = waves(toggle_times(), stop=falling.end - HOLD)
    assert judge("rising", run).first == pytest.approx(1.61)
    with pytest.raises(ThresholdError, match="ends at"):
        judge("falling", run)


def spikes(*spans):
    def ground(when):
        return sum(volts for start, width, volts in spans if start < when < start + width)
    return ground


@pytest.mark.parametrize("shift", ["offset", "spikes"])
def test_toggles_are_judged_against_the_chip_ground(shift):
    rising, falling = thresholds.sweeps(SUPPLY)
    up, down = middle(rising, 100), middle(falling, 50)
    if shift == "offset":
        # y alone would never fall below half
        ground, extra = spikes((-HOLD, falling.end + 2 * HOLD, 2.0)), ()
    else:
        ground, extra = spikes((up, 2e-9, 2.0), (down, 2e-9, -2.0)), (up, up + 2e-9, down, down + 2e-9)
    result = measure(waves(toggle_times(), ground=ground, extra=extra))
    assert (result.vt_plus, result.vih) == pytest.approx((1.61, 1.62))
    assert (result.vt_minus, result.vil) == pytest.approx((1.17, 1.16))


# ramp

def test_ramp_crossing_is_the_input_at_the_crossing():
    rising, falling = thresholds.sweeps(SUPPLY)
    switches = [rising.start + (1 + 161.3) * HOLD, falling.start + (1 + 212.5) * HOLD]
    run = waves(switches, ramp=True)
    assert thresholds.ramp_crossing(run, rising, HALF) == pytest.approx(1.613, abs=1e-9)
    assert thresholds.ramp_crossing(run, falling, HALF) == pytest.approx(1.175, abs=1e-9)


def test_figures_carry_the_ramp_crossings():
    rising, falling = thresholds.sweeps(SUPPLY)
    ramp = waves([rising.start + (1 + 161.3) * HOLD, falling.start + (1 + 212.5) * HOLD], ramp=True)
    result = measure(waves(toggle_times()), ramp=ramp)
    assert (result.ramp_plus, result.ramp_minus) == pytest.approx((1.613, 1.175), abs=1e-9)
    assert result.ramp_gap_rise == pytest.approx(0.003, abs=1e-9)
    assert result.ramp_gap_fall == pytest.approx(0.005, abs=1e-9)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_ramp_crossing_in_its_first_hold_fails(direction):
    rising, falling = thresholds.sweeps(SUPPLY)
    switches = [rising.start + 162.3 * HOLD, falling.start + 213.5 * HOLD]
    sweep = sweep_named(direction)
    switches[0 if direction == "rising" else 1] = sweep.start + 0.5 * HOLD
    run = waves(switches, ramp=True)
    with pytest.raises(ThresholdError, match="before"):
        thresholds.ramp_crossing(run, sweep, HALF)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_ramp_without_a_crossing_fails(direction):
    rising, falling = thresholds.sweeps(SUPPLY)
    switches = [] if direction == "rising" else [rising.start + 162.3 * HOLD]
    with pytest.raises(ThresholdError, match="no output crossing"):
        thresholds.ramp_crossing(waves(switches, ramp=True), sweep_named(direction), HALF)


# printed figures

def test_lines_name_each_figure_with_its_suffix():
    result = Figures(vt_plus=1.61, vt_minus=1.17, vih=1.62, vil=1.16, ramp_plus=1.614, ramp_minus=1.168)
    printed = {}
    for line in result.lines("_bounce"):
        found = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        assert found, line
        printed[found.group(1)] = float(found.group(2))
    assert printed == pytest.approx({"vih_bounce": 1.62, "vil_bounce": 1.16, "vt_plus_bounce": 1.61,
                                     "vt_minus_bounce": 1.17, "hysteresis_bounce": 0.44,
                                     "ramp_vt_plus_bounce": 1.614, "ramp_vt_minus_bounce": 1.168,
                                     "ramp_gap_rise_bounce": 0.004, "ramp_gap_fall_bounce": 0.002})
    plain = Figures(vt_plus=1.61, vt_minus=1.17, vih=1.62, vil=1.16).lines()
    assert [line.split(" = ")[0] for line in plain] == ["vih", "vil", "vt_plus", "vt_minus", "hysteresis"]


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_gaps_are_absolute(sign):
    result = Figures(vt_plus=1.61, vt_minus=1.17, vih=1.62, vil=1.16,
                     ramp_plus=1.61 + sign * 0.004, ramp_minus=1.17 - sign * 0.003)
    assert result.ramp_gap_rise == pytest.approx(0.004)
    assert result.ramp_gap_fall == pytest.approx(0.003)
    assert "ramp_gap_rise = 0.0040" in result.lines()
    assert "ramp_gap_fall = 0.0030" in result.lines()


# simulator output

def test_waves_round_trip(tmp_path):
    write_waves(tmp_path / "waves.txt", small_waves())
    read = shared.read_waves(tmp_path / "waves.txt", thresholds.COLUMNS)
    assert read["v(y)"] == pytest.approx(small_waves()["v(y)"])


def test_truncated_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, small_waves())
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(shared.BenchError, match="fields"):
        shared.read_waves(path, thresholds.COLUMNS)


def test_garbled_number_in_the_waves_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, small_waves())
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(shared.BenchError, match="line 4"):
        shared.read_waves(path, thresholds.COLUMNS)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(shared.BenchError, match="no simulator output"):
        shared.read_waves(tmp_path / "waves.txt", thresholds.COLUMNS)


def test_waves_with_the_wrong_columns_fail(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, small_waves(), names=("v(a)", "v(y)", "v(vddio_chip)", "v(vss_chip)"))
    with pytest.raises(shared.BenchError, match="columns"):
        shared.read_waves(path, thresholds.COLUMNS)


# windows of the other corners

def test_missing_windows_file_fails(tmp_path):
    with pytest.raises(ThresholdError, match="no windows.toml"):
        thresholds.read_windows(CELL, tmp_path / "windows.toml")


def test_garbled_windows_file_fails(tmp_path):
    path = tmp_path / "windows.toml"
    path.write_text(f"[{CELL}\nvt_plus = 1.61\n")
    with pytest.raises(ThresholdError, match="garbled"):
        thresholds.read_windows(CELL, path)


def test_windows_file_without_the_cell_fails(tmp_path):
    path = tmp_path / "windows.toml"
    path.write_text("[anp_other_x1]\nvt_plus = 1.61\nvt_minus = 1.17\n")
    with pytest.raises(ThresholdError, match=f"no typical thresholds of {CELL}"):
        thresholds.read_windows(CELL, path)


@pytest.mark.parametrize("entry", ['vt_plus = "high"\nvt_minus = 1.17', "vt_plus = 1.61",
                                   "vt_plus = 1.61\nvt_minus = 0.0", "vt_plus = -1.61\nvt_minus = 1.17",
                                   "vt_plus = nan\nvt_minus = 1.17", "vt_plus = true\nvt_minus = 1.17"])
def test_windows_need_positive_numbers(tmp_path, entry):
    path = tmp_path / "windows.toml"
    path.write_text(f"[{CELL}]\n{entry}\n")
    with pytest.raises(ThresholdError, match=CELL):
        thresholds.read_windows(CELL, path)


def test_windows_file_gives_both_centres(tmp_path):
    path = tmp_path / "windows.toml"
    path.write_text(f"[{CELL}]\nvt_plus = 1.61\nvt_minus = 1.17\n")
    assert thresholds.read_windows(CELL, path) == (1.61, 1.17)


# a window that misses

RESULT = Figures(1.61, 1.17, 1.62, 1.16)


def fake_sweeps(outcomes, calls):
    def measure_sweeps(bench, folder, sweep_pair, ramp, bounce):
        calls.append((folder.name, len(sweep_pair[0].levels)))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome, 0.0
    return measure_sweeps


class Supply:
    def volts(self, net):
        return SUPPLY


def test_window_miss_runs_the_full_staircase(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(thresholds, "measure_sweeps",
                        fake_sweeps([thresholds.OutsideSweep("toggle on the first step"), RESULT], calls))
    result, _, missed = thresholds.run(Supply(), tmp_path / "quiet", CENTRES)
    assert (result, missed) == (RESULT, 1)
    assert calls == [("quiet", 61), ("full", LAST + 1)]


def test_window_that_holds_both_thresholds_runs_once(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(thresholds, "measure_sweeps", fake_sweeps([RESULT], calls))
    assert thresholds.run(Supply(), tmp_path / "quiet", CENTRES)[2] == 0
    assert len(calls) == 1


def test_full_staircase_that_misses_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(thresholds, "measure_sweeps",
                        fake_sweeps([thresholds.OutsideSweep("no toggle on the rising sweep")], calls))
    with pytest.raises(thresholds.OutsideSweep):
        thresholds.run(Supply(), tmp_path / "quiet")
    assert len(calls) == 1


def test_other_window_failures_are_not_run_again(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(thresholds, "measure_sweeps",
                        fake_sweeps([ThresholdError("the output toggles 2 times"), RESULT], calls))
    with pytest.raises(ThresholdError, match="2 times"):
        thresholds.run(Supply(), tmp_path / "quiet", CENTRES)
    assert len(calls) == 1


class CoreBench:
    corner = thresholds.TYPICAL
    cell = "anp_schmitt12_x1"

    def volts(self, net):
        return 1.2


@pytest.mark.parametrize("vih, vil", [(0.79, 0.41), (0.78, 0.42)])
def test_ratios_are_over_the_input_supply(monkeypatch, tmp_path, vih, vil):
    found = Figures(vih - 0.01, vil + 0.01, vih, vil)
    monkeypatch.setattr(thresholds, "measure_sweeps", fake_sweeps([found], []))
    lines = dict(line.split(" = ") for line in thresholds.measure(CoreBench(), tmp_path))
    assert float(lines["vih_ratio"]) == pytest.approx(vih / 1.2, rel=1e-5)
    assert float(lines["vil_ratio"]) == pytest.approx(vil / 1.2, rel=1e-5)

    # 0.79 V is one step past 0.65 of 1.2 V and 0.41 V one step short of 0.35 of it, 0.78 V and 0.42 V are on them
    assert (float(lines["vih_ratio"]) > 0.65) == (vih > 0.785)
    assert (float(lines["vil_ratio"]) < 0.35) == (vil < 0.415)


@pytest.mark.parametrize("wave", [thresholds.stepped_wave, thresholds.ramp_wave])
@pytest.mark.parametrize("centres", [None, CENTRES])
def test_input_times_advance(wave, centres):
    rising, falling = thresholds.sweeps(SUPPLY, centres)
    times = [when for when, _ in wave(rising, falling, SUPPLY)]
    assert all(late > early for early, late in zip(times, times[1:]))


# fixture

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(shared.BenchError, match="no netlist"):
        shared.subckt_ports(tmp_path / f"{CELL}.spice", CELL)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f".subckt {CELL}_b A Y VDDIO VSS\n.ends\n")
    with pytest.raises(shared.BenchError, match=f"no subcircuit {CELL}"):
        shared.subckt_ports(path, CELL)


def test_ports_in_netlist_order(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f"* extracted\n.SUBCKT {CELL} A Y VDDIO VSS\n.ends\n")
    assert shared.subckt_ports(path, CELL) == ["A", "Y", "VDDIO", "VSS"]


def signoff_environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    values = {"SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_VDDIO": "3.3", "SIGNOFF_RES": "typ", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(tmp_path / f"{CELL}.spice"), "SIGNOFF_DIR": str(tmp_path / "signoff")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("name", SIGNOFF)
def test_bench_without_a_signoff_variable_fails(monkeypatch, tmp_path, name):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(shared.BenchError, match=name):
        shared.bench_from_signoff(CELL)


def test_corner_without_signoff_variables_fails(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(shared.BenchError, match="is not set"):
        shared.signoff_corner()


def test_corner_with_a_garbled_number_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(shared.BenchError, match="not a number"):
        shared.signoff_corner()


def test_corner_of_the_slow_run_keeps_its_resistor_section(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_RES", "wcs")
    assert shared.signoff_corner().res == "wcs"


def test_corner_with_an_unknown_resistor_section_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_RES", "high")
    with pytest.raises(shared.BenchError, match="SIGNOFF_RES 'high' is none of typ, bcs, wcs"):
        shared.signoff_corner()


def test_command_bench_outside_signoff_fails_in_one_line():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "anpitch", "thresholds", "--signoff", CELL], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("anpitch: error:"), done.stderr


# ground bounce

@pytest.mark.parametrize("ground", [[0.0, 0.08, -0.11, 0.0], [0.0, -0.11, 0.08, 0.0],
                                    [0.0, 0.11, -0.08, 0.0], [0.0, -0.08, 0.11, 0.0]])
def test_bounce_peak_takes_the_larger_swing_either_way(ground):
    assert thresholds.bounce_peak({"v(vss_chip)": ground}) == pytest.approx(0.11)


@pytest.mark.parametrize("extra", [["--corner", "slow"], ["--bounce"], ["--signoff"]])
def test_windows_come_from_the_quiet_typical_run_only(extra):
    done = subprocess.run([sys.executable, "-m", "anpitch", "thresholds", "--windows", *extra, CELL], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "typical corner only" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
