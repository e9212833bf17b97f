import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared

STEP_MV = 10
PERIOD = 20e-9
HOLD = 2 * PERIOD
WINDOW_MV = 300
EDGE = 0.2e-9
JUMP_SLEW = 0.5e9
LARGEST_STEP = 0.5e-9
TYPICAL = "typical"
WINDOWS = "benches/windows.toml"
COLUMNS = ("v(a)", "v(y)", "v(vss_chip)", "v(vddio_chip)")

# package of each supply pin and the aggressor of the bounce run
PIN_RESISTANCE = 0.2
PIN_INDUCTANCE = 5e-9
DECOUPLING = 100e-12
DECOUPLING_RESISTANCE = 1.0
AGGRESSOR = 20e-3
AGGRESSOR_EDGE = 1e-9
# 1 Tohm left a gate cut by the gate-cut fault too loose for ngspice at slow (timestep too small)
RSHUNT = 1e9


class ThresholdError(shared.BenchError):
    pass


class OutsideSweep(ThresholdError):
    """The threshold lies before the first step or beyond the last one."""


@dataclass(frozen=True)
class Sweep:
    name: str
    levels: tuple
    start: float

    @property
    def rises(self):
        return self.levels[-1] > self.levels[0]

    @property
    def end(self):
        return self.start + len(self.levels) * HOLD

    def volts(self, index):
        return self.levels[index] / 1000


@dataclass(frozen=True)
class Toggles:
    sweep: Sweep
    steps: tuple

    @property
    def first(self):
        return self.sweep.volts(self.steps[0])

    @property
    def beyond(self):
        return self.sweep.volts(self.steps[-1] + 1)


@dataclass(frozen=True)
class Figures:
    vt_plus: float
    vt_minus: float
    vih: float
    vil: float
    ramp_plus: float = None
    ramp_minus: float = None

    @property
    def hysteresis(self):
        return self.vt_plus - self.vt_minus

    @property
    def ramp_gap_rise(self):
        return abs(self.ramp_plus - self.vt_plus)

    @property
    def ramp_gap_fall(self):
        return abs(self.ramp_minus - self.vt_minus)

    def lines(self, suffix=""):
        names = {"vih": self.vih, "vil": self.vil, "vt_plus": self.vt_plus, "vt_minus": self.vt_minus,
                 "hysteresis": self.hysteresis}
        if self.ramp_plus is not None:
            names |= {"ramp_vt_plus": self.ramp_plus, "ramp_vt_minus": self.ramp_minus,
                      "ramp_gap_rise": self.ramp_gap_rise, "ramp_gap_fall": self.ramp_gap_fall}
        return [f"{name}{suffix} = {value:.4f}" for name, value in names.items()]


# staircase

def millivolts(volts):
    return round(volts * 1000)


def window(centre, supply_mv):
    middle = round(millivolts(centre) / STEP_MV) * STEP_MV
    low, high = max(0, middle - WINDOW_MV), min(supply_mv, middle + WINDOW_MV)
    return list(range(low, high + STEP_MV, STEP_MV))


def sweeps(supply, centres=None):
    """The rising and the falling sweep, each after one hold at its starting rail."""
    supply_mv = millivolts(supply)
    if supply_mv % STEP_MV:
        raise ThresholdError(f"supply {supply:g} V is not on the {STEP_MV} mV grid of the staircase")
    if centres is None:
        up = list(range(0, supply_mv + STEP_MV, STEP_MV))
        down = up[::-1]
    else:
        up = window(centres[0], supply_mv)
        down = window(centres[1], supply_mv)[::-1]
    rising = Sweep("rising", tuple(up), HOLD)
    falling = Sweep("falling", tuple(down), rising.end + HOLD)
    return rising, falling


def edge(before, after):
    """Rise time of an input move: a 10 mV step is sharp, a jump between windows is slowed to
    0.5 V/ns, because a sharp jump rings the package inductance against the slice's few fF."""
    return max(EDGE, abs(after - before) / JUMP_SLEW)


def settle(points, sweep, rail):
    """Moves the input to the rail that a sweep starts from, one hold before it."""
    when, previous = points[-1]
    start = sweep.start - HOLD
    if previous != rail:
        if when < start:
            points.append((start, previous))
        points.append((start + edge(previous, rail), rail))


def stepped_wave(rising, falling, supply):
    points = [(0.0, 0.0)]
    for sweep, rail in ((rising, 0.0), (falling, supply)):
        settle(points, sweep, rail)
        previous = rail
        for index in range(len(sweep.levels)):
            when = sweep.start + index * HOLD
            level = sweep.volts(index)
            points += [(when, previous), (when + edge(previous, level), level)]
            previous = level
    points.append((falling.end, points[-1][1]))
    return points


def ramp_wave(rising, falling, supply):
    """Each sweep holds its first level for one step, then ramps by one step a hold to its last level."""
    points = [(0.0, 0.0)]
    for sweep, rail in ((rising, 0.0), (falling, supply)):
        settle(points, sweep, rail)
        first, last = sweep.volts(0), sweep.volts(len(sweep.levels) - 1)
        points += [(sweep.start, rail), (sweep.start + edge(rail, first), first),
                   (sweep.start + HOLD, first), (sweep.end, last)]
    return points


# measurement

def output_crossings(waves, sweep, half, what):
    """Crossings of half the output supply by Y against the chip's VSS, from the hold before a sweep to its end."""
    times = waves["time"]
    if times[-1] < sweep.end:
        raise ThresholdError(f"the {sweep.name} {what} ends at {sweep.end * 1e6:.4g} us, "
                             f"the run at {times[-1] * 1e6:.4g} us")
    level = [y - ground for y, ground in zip(waves["v(y)"], waves["v(vss_chip)"])]
    return shared.crossings(times, level, half, sweep.start - HOLD, sweep.end)


def direction(sweep, inverting):
    return 1 if sweep.rises != inverting else -1


def toggles(waves, sweep, half, inverting=False):
    """The steps of a stepped sweep on which the output crosses half its supply."""
    found = output_crossings(waves, sweep, half, "sweep")
    if not found:
        raise OutsideSweep(f"no toggle on the {sweep.name} sweep")
    before = [when for when, _ in found if when < sweep.start]
    if before:
        raise ThresholdError(f"the output toggles at {before[0] * 1e6:.4g} us, before the {sweep.name} sweep")
    steps = [min(int((when - sweep.start) / HOLD), len(sweep.levels) - 1) for when, _ in found]
    if len(found) % 2 == 0:
        raise ThresholdError(f"the output toggles {len(found)} times on the {sweep.name} sweep and ends "
                             f"where it started")
    if found[-1][1] != direction(sweep, inverting):
        raise ThresholdError(f"the output moves against the input on the {sweep.name} sweep")
    if steps[0] == 0:
        raise OutsideSweep(f"toggle on the first step of the {sweep.name} sweep "
                           f"({sweep.volts(0):.3f} V), so the threshold lies outside it")
    if steps[-1] == len(sweep.levels) - 1:
        raise OutsideSweep(f"toggle on the last step of the {sweep.name} sweep "
                           f"({sweep.volts(steps[-1]):.3f} V), so no step lies beyond it")
    return Toggles(sweep, tuple(steps))


def ramp_crossing(waves, sweep, half, inverting=False):
    """The input at the first output crossing of a ramp sweep."""
    found = output_crossings(waves, sweep, half, "ramp")
    if not found:
        raise OutsideSweep(f"no output crossing on the {sweep.name} ramp")
    when, sense = found[0]
    if when < sweep.start + HOLD:
        raise OutsideSweep(f"the output crosses at {when * 1e6:.4g} us, before the {sweep.name} ramp moves")
    if sense != direction(sweep, inverting):
        raise ThresholdError(f"the output moves against the input on the {sweep.name} ramp")
    return shared.value_at(waves["time"], waves["v(a)"], when)


def figures(stepped, half, ramp=None, inverting=False, rising=None, falling=None):
    up = toggles(stepped, rising, half, inverting)
    down = toggles(stepped, falling, half, inverting)
    ramp_plus = ramp_minus = None
    if ramp is not None:
        ramp_plus = ramp_crossing(ramp, rising, half, inverting)
        ramp_minus = ramp_crossing(ramp, falling, half, inverting)
    return Figures(up.first, down.first, up.beyond, down.beyond, ramp_plus, ramp_minus)


# windows of the other corners

def read_windows(cell, path=None):
    path = Path(path) if path else ROOT / WINDOWS
    try:
        data = tomllib.loads(path.read_text())
    except OSError:
        raise ThresholdError(f"no {path.name}, which centres the windows of the other corners")
    except tomllib.TOMLDecodeError as error:
        raise ThresholdError(f"{path.name} is garbled ({error})")
    entry = data.get(cell)
    if not isinstance(entry, dict):
        raise ThresholdError(f"{path.name} has no typical thresholds of {cell}")
    values = [entry.get("vt_plus"), entry.get("vt_minus")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise ThresholdError(f"{path.name}: {cell} needs numbers vt_plus and vt_minus")
    centres = tuple(float(value) for value in values)
    if not all(math.isfinite(value) and value > 0 for value in centres):
        raise ThresholdError(f"{path.name}: the thresholds of {cell} are not positive numbers")
    return centres


def render_windows(results, command):
    lines = [f"# typical Vt+ and Vt- that centre the {WINDOW_MV} mV windows of the other corners",
             f"# written by {command}, do not edit"]
    for cell, result in sorted(results.items()):
        lines += ["", f"[{cell}]", f"vt_plus = {result.vt_plus:.3f}", f"vt_minus = {result.vt_minus:.3f}"]
    return "\n".join(lines) + "\n"


# deck

def deck(bench, points, bounce):
    aggressor = AGGRESSOR if bounce else 0.0
    width = PERIOD / 2 - 2 * AGGRESSOR_EDGE
    lines = [f"* thresholds of {bench.cell} at {bench.corner}, {'bounce' if bounce else 'quiet'}",
             bench.header, f".include {bench.netlist}",
             f".option method=gear reltol=1e-4 rshunt={RSHUNT:g}",
             "",
             "* package of the VDDIO and VSS pins",
             f"vio vddio_board 0 {bench.vddio:g}",
             f"rio vddio_board vddio_bond {PIN_RESISTANCE:g}",
             f"lio vddio_bond vddio_chip {PIN_INDUCTANCE:g}",
             f"rss 0 vss_bond {PIN_RESISTANCE:g}",
             f"lss vss_bond vss_chip {PIN_INDUCTANCE:g}",
             f"cdec vddio_chip decoupling {DECOUPLING:g}",
             f"rdec decoupling vss_chip {DECOUPLING_RESISTANCE:g}",
             f"vcore vdd 0 {bench.vdd:g}",
             "",
             "* aggressors: an output charging its load from VDDIO, then discharging it into VSS",
             f"iagg_io vddio_chip 0 pulse(0 {aggressor:g} {PERIOD / 4:g} {AGGRESSOR_EDGE:g} {AGGRESSOR_EDGE:g} "
             f"{width:g} {PERIOD:g})",
             f"iagg_ss 0 vss_chip pulse(0 {aggressor:g} {3 * PERIOD / 4:g} {AGGRESSOR_EDGE:g} {AGGRESSOR_EDGE:g} "
             f"{width:g} {PERIOD:g})",
             "",
             f"va a 0 {shared.pwl(points)}",
             f"cload y vss_chip {shared.LOAD:g}",
             shared.instance(bench),
             "",
             *shared.transient_control(EDGE / 2, points[-1][0], LARGEST_STEP, COLUMNS)]
    return "\n".join(lines) + "\n"


def run(bench, folder, centres=None, ramp=True, bounce=False):
    """The stepped run and the ramp run side by side, with the aggressors off or on.

    A window that misses a threshold fails the window runs, which are counted in the result, and the
    full staircase is run in their place so that the figures still come out."""
    supply = bench.volts("A")
    try:
        return measure_sweeps(bench, Path(folder), sweeps(supply, centres), ramp, bounce) + (0,)
    except OutsideSweep:
        if centres is None:
            raise
    return measure_sweeps(bench, Path(folder) / "full", sweeps(supply), ramp, bounce) + (1,)


def measure_sweeps(bench, folder, sweep_pair, ramp, bounce):
    rising, falling = sweep_pair
    supply = bench.volts("A")
    jobs = {"stepped": deck(bench, stepped_wave(rising, falling, supply), bounce)}
    if ramp:
        jobs["ramp"] = deck(bench, ramp_wave(rising, falling, supply), bounce)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        waves = dict(zip(jobs, pool.map(lambda name: shared.simulate_waves(folder / name, jobs[name], COLUMNS), jobs)))

    result = figures(waves["stepped"], bench.half, waves.get("ramp"), rising=rising, falling=falling)
    return result, bounce_peak(waves["stepped"])


def bounce_peak(waves):
    """The largest excursion of the chip's ground from the board's, either way."""
    return max(abs(value) for value in waves["v(vss_chip)"])


# benches

def bench_from_signoff(cell, signals=("A", "Y")):
    return shared.bench_from_signoff(cell, signals=signals)


def bench_from_build(cell, corner_name, root=ROOT, signals=("A", "Y")):
    return shared.bench_from_build(cell, corner_name, "thresholds", root, signals)


def measure(bench, folder, windows=None, bounce=False):
    centres = None if bench.corner == TYPICAL else read_windows(bench.cell, windows)
    result, peak, missed = run(bench, folder, centres, ramp=not bounce, bounce=bounce)
    supply = bench.volts("A")
    return result.lines() + [f"vih_ratio = {result.vih / supply:.6g}", f"vil_ratio = {result.vil / supply:.6g}",
                             f"ground_bounce = {peak:.4f}", f"windows_missed = {missed}"]


def write_windows(cells, out, root=ROOT):
    results = {}
    for cell in cells:
        bench, folder = bench_from_build(cell, TYPICAL, root)
        results[cell] = run(bench, folder / "windows", ramp=False)[0]
    command = "python3 -m anpitch thresholds --windows " + " ".join(cells)
    out = Path(out)
    out.unlink(missing_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_windows(results, command))
    return out
