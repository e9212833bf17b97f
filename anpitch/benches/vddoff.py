from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared, stress

# each state starts from its own operating point, so a short hold before the fall is settled
SETTLE = 10e-6
EDGE = 1e-6
# the fall is cut into breakpoints so that ngspice takes at least this many steps on it, which the hv
# check needs, while the steps grow to LARGEST_STEP over the 20 ms with VDD off
FALL_STEPS = 10
OFF = 20e-3
FALL_AT = SETTLE
FALL_END = FALL_AT + EDGE
STOP = FALL_END + OFF
WINDOW = 0.5e-3
LARGEST_STEP = 50e-6
TRTOL = 1
SETTLED = 0.01
LOAD = shared.LOAD
WAVES = shared.WAVES
LEVELS = ("low", "high")
CURRENT = "i(v_vddio)"


class VddoffError(shared.BenchError):
    pass


@dataclass(frozen=True)
class State:
    vddio: float
    y: float
    hv_max: float
    y_before: float

    def ratio(self, rail):
        """Distance of Y from its nearer rail, as a fraction of the rail."""
        return min(abs(self.y), abs(rail - self.y)) / rail

    def hv_over_mv(self, rail):
        return round((self.hv_max - rail) * 1000)


# timing

def supply_points(volts):
    """Held at volts until the fall, then down to 0 V in FALL_STEPS straight pieces."""
    fall = [(FALL_AT + EDGE * step / FALL_STEPS, volts * (1 - step / FALL_STEPS)) for step in range(FALL_STEPS + 1)]
    return [(0.0, volts), *fall, (STOP, 0.0)]


def input_level(bench, level):
    return bench.volts("A") if level == "high" else 0.0


# deck

def vdd_node(bench):
    return shared.supply_nodes(bench)["vdd"][0]


def columns(bench, devices):
    probes = dict.fromkeys(["v(a)", f"v({vdd_node(bench)})", "v(y)", CURRENT])
    for device in devices:
        for net in device.nets:
            probes.setdefault(shared.probe(bench, net), None)
    return tuple(probes)


def fixture(bench, level):
    if bench.domains.get("A") != "vdd":
        raise VddoffError(f"{bench.cell}: A is in the {bench.domains.get('A')} domain, so it cannot follow VDD down")
    nodes = shared.supply_nodes(bench)
    lines = ["* VDDIO and ground held, VDD falling"]
    for domain, (node, volts) in nodes.items():
        source = shared.pwl(supply_points(volts)) if domain == "vdd" else f"{volts:g}"
        lines.append(f"v_{domain} {node} 0 {source}")
    return lines + ["",
                    f"va a 0 {shared.pwl(supply_points(input_level(bench, level)))}",
                    f"cload y 0 {LOAD:g}",
                    shared.instance(bench)]


def deck(bench, devices, level):
    lines = [f"* VDD off of {bench.cell} at {bench.corner}, A held {level}",
             bench.header, f".include {bench.netlist}",
             # as in the static bench, abstol is cut to 1 fA and rshunt left out to resolve pA of leakage; trtol
             # is cut from 7 to 1, because the default put the dip of a latch node below ground after the fall
             # 2 mV deeper than a run of 10 ns steps
             f".option method=gear reltol=1e-4 abstol={shared.ABSTOL:g} trtol={TRTOL:g}",
             "",
             *fixture(bench, level),
             "",
             *shared.transient_control(EDGE / FALL_STEPS, STOP, LARGEST_STEP, columns(bench, devices))]
    return "\n".join(lines) + "\n"


# netlist

def hv_devices(netlist, cell):
    devices = shared.netlist_devices(netlist, cell)
    found = [device for device in devices if not device.low_voltage]
    if not found:
        raise VddoffError(f"{cell} has no hv device ({', '.join(shared.HV_MODELS)}) in {Path(netlist).name}")
    return found


# measurement

def read_waves(path, bench, devices):
    probes = [("v(y)", "the output Y"), (CURRENT, "the VDDIO supply current")]
    shared.check_header(path, probes + stress.terminal_probes(bench, devices))
    return shared.read_waves(path, columns(bench, devices))


def check_drive(waves, bench, level):
    """A and VDD at their levels before the fall, and both at 0 V once VDD has fallen."""
    times = waves["time"]
    vdd = waves[f"v({vdd_node(bench)})"]
    tolerance = SETTLED * bench.vdd
    expected = [(FALL_AT, input_level(bench, level), bench.vdd)]
    expected += [(when, 0.0, 0.0) for when in (FALL_END, STOP - WINDOW, STOP)]
    for when, a_volts, vdd_volts in expected:
        for name, values, volts in (("A", waves["v(a)"], a_volts), ("VDD", vdd, vdd_volts)):
            found = shared.value_at(times, values, when)
            if abs(found - volts) > tolerance:
                raise VddoffError(f"{name} is at {found:.4g} V at {when * 1e6:.6g} us with A held {level}, "
                                  f"not at {volts:g} V")


def state(waves, bench, devices, level):
    times = waves["time"]
    if times[-1] < STOP * (1 - 1e-9):
        raise VddoffError(f"the run with A held {level} ends at {times[-1] * 1e3:.6g} ms, before the "
                          f"{OFF * 1e3:g} ms with VDD off end at {STOP * 1e3:.6g} ms")
    check_drive(waves, bench, level)

    before = shared.value_at(times, waves["v(y)"], FALL_AT)
    if min(abs(before), abs(bench.vddio - before)) > SETTLED * bench.vddio:
        raise VddoffError(f"Y is at {before:.4g} V before VDD falls with A held {level}, not settled at a rail")

    # a current taken back into VDDIO is a static path as well, so the magnitude counts
    current = abs(shared.integral(times, waves[CURRENT], STOP - WINDOW, STOP) / WINDOW)
    y = shared.value_at(times, waves["v(y)"], STOP)

    # every sample from the start of the fall
    nets = {net: waves[shared.probe(bench, net)] for device in devices for net in device.nets}
    first = next(index for index, when in enumerate(times) if when >= FALL_AT * (1 - 1e-9))
    hv_max = max(shared.largest({net: values[index] for net, values in nets.items()}, devices, False)
                 for index in range(first, len(times)))
    return State(current, y, hv_max, before)


def states(runs, bench, devices):
    found = {level: state(runs[level], bench, devices, level) for level in LEVELS}
    low, high = (round(found[level].y_before / bench.vddio) for level in LEVELS)
    if low == high:
        raise VddoffError(f"Y is at the same rail ({low * bench.vddio:g} V) with A held low and high "
                          "before VDD falls")
    return found


def lines(found, rail):
    low, high = found["low"], found["high"]
    figures = [("vddio_ua", f"{max(low.vddio, high.vddio) * 1e6:.6g}"),
               ("y_rail_ratio", f"{max(low.ratio(rail), high.ratio(rail)):.6g}"),
               ("hv_over_v", f"{max(low.hv_over_mv(rail), high.hv_over_mv(rail)) / 1000:g}")]
    for level, figure in found.items():
        figures.append((f"vddio_{level}_ua", f"{figure.vddio * 1e6:.6g}"))
    for level, figure in found.items():
        figures.append((f"y_{level}_ratio", f"{figure.ratio(rail):.6g}"))
    for level, figure in found.items():
        figures.append((f"hv_{level}_over_v", f"{figure.hv_over_mv(rail) / 1000:g}"))
    for level, figure in found.items():
        figures.append((f"y_{level}_v", f"{figure.y:.6g}"))
    return [f"{name} = {value}" for name, value in figures]


def measure(bench, folder):
    folder = Path(folder)
    devices = hv_devices(bench.netlist, bench.cell)
    decks = {level: deck(bench, devices, level) for level in LEVELS}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        list(pool.map(lambda level: shared.simulate(folder / level, decks[level]), LEVELS))
    runs = {level: read_waves(folder / level / WAVES, bench, devices) for level in LEVELS}
    return lines(states(runs, bench, devices), bench.vddio)


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "vddoff")


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "vddoff", root)
