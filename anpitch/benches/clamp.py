from dataclasses import dataclass

from anpitch import ROOT
from anpitch.benches import shared

# ISO is high from the operating point on, and A steps through its three levels
HOLD = 100e-6
WINDOW = 10e-6
EDGE = 1e-9
LARGEST_STEP = 1e-6
SETTLED = 0.01
SIGNALS = ("A", "ISO", "Y")
LEVELS = (("low", 0.0), ("half", 0.5), ("high", 1.0))
STOP = len(LEVELS) * HOLD
CURRENT = "i(v_vdd)"
COLUMNS = ("v(a)", "v(iso)", "v(y)", CURRENT)


class ClampError(shared.BenchError):
    pass


@dataclass(frozen=True)
class Held:
    y: float
    current: float


# timing

def windows():
    """The window at the end of each hold of A, as (name, share of VDD, start, stop)."""
    return [(name, share, (index + 1) * HOLD - WINDOW, (index + 1) * HOLD)
            for index, (name, share) in enumerate(LEVELS)]


def input_points(rail):
    points = [(0.0, 0.0)]
    for index, (_, share) in enumerate(LEVELS[1:], start=1):
        points += [(index * HOLD, points[-1][1]), (index * HOLD + EDGE, share * rail)]
    return points + [(STOP, points[-1][1])]


# deck

def deck(bench):
    if bench.domains.get("ISO") != "vdd" or bench.domains.get("A") != "vdd":
        raise ClampError(f"{bench.cell}: the clamp bench drives A and ISO from VDD")
    lines = [f"* clamp of {bench.cell} at {bench.corner}, ISO high",
             bench.header, f".include {bench.netlist}",
             # as in the static bench, abstol is cut to 1 fA and rshunt left out, so pA of leakage are resolved
             f".option method=gear reltol=1e-4 abstol={shared.ABSTOL:g}",
             "",
             *shared.fixture(bench, input_points(bench.vdd), domains=("vdd", "ground")),
             f"viso iso 0 {bench.vdd:g}",
             f"cload y 0 {shared.LOAD:g}",
             "",
             *shared.transient_control(EDGE / 10, STOP, LARGEST_STEP, COLUMNS)]
    return "\n".join(lines) + "\n"


# measurement

def held(waves, rail):
    """Y at its highest and the VDD current averaged over the end of each hold, by level of A."""
    times = waves["time"]
    if times[-1] < STOP * (1 - 1e-9):
        raise ClampError(f"the run ends at {times[-1] * 1e6:.4g} us, before the last hold ends at "
                         f"{STOP * 1e6:.4g} us")
    found = {}
    for name, share, start, stop in windows():
        stop = min(stop, times[-1])
        for net, volts in (("A", share * rail), ("ISO", rail)):
            for when, level in shared.window_values(times, waves[f"v({net.lower()})"], start, stop):
                if abs(level - volts) > SETTLED * rail:
                    raise ClampError(f"{net} is at {level:.4g} V at {when * 1e6:.4g} us, not held at {volts:.4g} V")
        y = max(level for _, level in shared.window_values(times, waves["v(y)"], start, stop))

        # current that VDD takes back is a static path as well, so the magnitude counts
        current = abs(shared.integral(times, waves[CURRENT], start, stop) / (stop - start))
        found[name] = Held(y, current)
    return found


def lines(found, rail):
    figures = [("y_ratio", f"{max(level.y for level in found.values()) / rail:.6g}"),
               ("vdd_ua", f"{max(level.current for level in found.values()) * 1e6:.6g}")]
    figures += [(f"y_{name}_ratio", f"{level.y / rail:.6g}") for name, level in found.items()]
    figures += [(f"vdd_{name}_ua", f"{level.current * 1e6:.6g}") for name, level in found.items()]
    return [f"{name} = {value}" for name, value in figures]


def measure(bench, folder):
    shared.netlist_devices(bench.netlist, bench.cell)
    waves = shared.simulate_waves(folder, deck(bench), COLUMNS)
    return lines(held(waves, bench.vdd), bench.vdd)


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "clamp", SIGNALS)


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "clamp", root, SIGNALS)
