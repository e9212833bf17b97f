from dataclasses import dataclass

from anpitch import ROOT
from anpitch.benches import shared

# each level is held 1 ms, because n1 of the trigger reaches its level through subthreshold
# current alone, and its tail keeps the VDDIO current far above its leakage for hundreds of us at 27 C
HOLD = 1e-3
WINDOW = 100e-6
EDGE = 1e-9
LARGEST_STEP = 10e-6
STOP = 2 * HOLD + EDGE
SETTLED = 0.01
SUPPLIES = ("vddio", "vdd")
COLUMNS = ("v(a)", *(f"i(v_{domain})" for domain in SUPPLIES))


class StaticError(shared.BenchError):
    pass


@dataclass(frozen=True)
class Currents:
    low: float
    high: float

    @property
    def worst(self):
        return max(self.low, self.high)


# timing

def windows():
    """The averaging window at the end of each hold, as (level, start, stop)."""
    return [("low", HOLD - WINDOW, HOLD), ("high", STOP - WINDOW, STOP)]


def input_points(rail):
    return [(0.0, 0.0), (HOLD, 0.0), (HOLD + EDGE, rail), (STOP, rail)]


# deck

def deck(bench):
    lines = [f"* static supply current of {bench.cell} at {bench.corner}",
             bench.header, f".include {bench.netlist}",
             # abstol is cut to 1 fA and rshunt left out, because leakage at 27 C is a few pA and 1 Tohm at
             # 3.3 V would add as much on every node
             f".option method=gear reltol=1e-4 abstol={shared.ABSTOL:g}",
             "",
             *shared.fixture(bench, input_points(bench.volts("A"))),
             "",
             *shared.transient_control(EDGE / 10, STOP, LARGEST_STEP, COLUMNS)]
    return "\n".join(lines) + "\n"


# measurement

def currents(waves, rail):
    """The current of each supply averaged over the end of each hold, as a magnitude in amperes."""
    times = waves["time"]
    if times[-1] < STOP * (1 - 1e-9):
        raise StaticError(f"the run ends at {times[-1] * 1e6:.4g} us, before the high hold ends at "
                          f"{STOP * 1e6:.4g} us")
    found = {domain: {} for domain in SUPPLIES}
    for level, start, stop in windows():
        expected = rail if level == "high" else 0.0
        for when, volts in shared.window_values(times, waves["v(a)"], start, stop):
            if abs(volts - expected) > SETTLED * rail:
                raise StaticError(f"A is at {volts:.4g} V at {when * 1e6:.4g} us, not held {level} at {expected:g} V")

        # a supply that takes current back still has a static path through the cell, so both signs count
        for domain in SUPPLIES:
            average = shared.integral(times, waves[f"i(v_{domain})"], start, stop) / (stop - start)
            found[domain][level] = abs(average)
    return {domain: Currents(**levels) for domain, levels in found.items()}


def lines(found):
    figures = {f"{domain}_ua": found[domain].worst for domain in SUPPLIES}
    for domain in SUPPLIES:
        figures |= {f"{domain}_low_ua": found[domain].low, f"{domain}_high_ua": found[domain].high}
    return [f"{name} = {amperes * 1e6:.6g}" for name, amperes in figures.items()]


def measure(bench, folder):
    waves = shared.simulate_waves(folder, deck(bench), COLUMNS)
    return lines(currents(waves, bench.volts("A")))


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "static")


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "static", root)
