from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared, static

STEPS = 10
# pwl() writes times to seven digits, which resolve the 1 ns edge only while the run stays under 10 ms,
# so the holds are shorter than those of the static bench
HOLD = 0.4e-3
EDGE = 1e-9
LARGEST_STEP = static.LARGEST_STEP
SETTLED = 0.01
DRIFT = 1e-3


class StressError(shared.BenchError):
    pass


@dataclass(frozen=True)
class Stress:
    lv_max: float
    lv_held: float
    hv_max: float
    vddio: float

    @property
    def hv_over_mv(self):
        return round((self.hv_max - self.vddio) * 1000)

    def lines(self):
        return [f"lv_max_v = {self.lv_max:.6g}", f"lv_held_v = {self.lv_held:.6g}",
                f"hv_max_v = {self.hv_max:.6g}", f"hv_over_v = {self.hv_over_mv / 1000:g}"]


# netlist

def read_devices(netlist, cell):
    name = Path(netlist).name
    devices = shared.netlist_devices(netlist, cell)
    if not any(device.low_voltage for device in devices):
        raise StressError(f"{cell} has no lv device ({', '.join(shared.LV_MODELS)}) in {name}")
    if all(device.low_voltage for device in devices):
        raise StressError(f"{cell} has no hv device ({', '.join(shared.HV_MODELS)}) in {name}")
    return devices


# probes

def columns(bench, devices):
    probes = {"v(a)": None}
    for device in devices:
        for net in device.nets:
            probes.setdefault(shared.probe(bench, net), None)
    return tuple(probes)


# swing

def levels(rail):
    """From 0 V to the rail and back, one hold a level."""
    up = [rail * step / STEPS for step in range(STEPS + 1)]
    return up + up[-2::-1]


def stop_time(rail):
    return len(levels(rail)) * HOLD


def input_points(rail):
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels(rail)[1:], start=1):
        points += [(index * HOLD, previous), (index * HOLD + EDGE, level)]
        previous = level
    return points + [(stop_time(rail), previous)]


def hold_ends(rail):
    return [((index + 1) * HOLD, level) for index, level in enumerate(levels(rail))]


# deck

def deck(bench, devices):
    rail = bench.volts("A")
    fixture = shared.fixture(bench, input_points(rail))
    lines = [f"* device stress of {bench.cell} at {bench.corner}",
             bench.header, f".include {bench.netlist}",
             ".option method=gear reltol=1e-4",
             "",
             *fixture,
             f"cload y 0 {shared.LOAD:g}",
             "",
             *shared.transient_control(EDGE / 10, stop_time(rail), LARGEST_STEP, columns(bench, devices))]
    return "\n".join(lines) + "\n"


# measurement

def terminal_probes(bench, devices):
    return [(shared.probe(bench, net), f"the {terminal} of {device.name}")
            for device in devices for terminal, net in device.terminals().items()]


def read_waves(path, bench, devices):
    shared.check_header(path, terminal_probes(bench, devices))
    return shared.read_waves(path, columns(bench, devices))


def held(waves, bench, devices, when, level):
    """The largest lv and hv stress at one instant of a hold, after a check that A is at its level."""
    times = waves["time"]
    volts = shared.value_at(times, waves["v(a)"], when)
    if abs(volts - level) > SETTLED * bench.volts("A"):
        raise StressError(f"A is at {volts:.4g} V at {when * 1e6:.6g} us, not held at {level:.4g} V")
    nets = {net for device in devices for net in device.nets}
    volts = {net: shared.value_at(times, waves[shared.probe(bench, net)], when) for net in nets}
    return shared.largest(volts, devices, True), shared.largest(volts, devices, False)


def stress(waves, bench, devices):
    rail = bench.volts("A")
    times = waves["time"]
    stop = stop_time(rail)
    if times[-1] < stop * (1 - 1e-9):
        raise StressError(f"the run ends at {times[-1] * 1e6:.6g} us, before the last hold ends at "
                          f"{stop * 1e6:.6g} us")

    # settled end of each hold
    lv_held = hv_max = 0.0
    for end, level in hold_ends(rail):
        end = min(end, times[-1])
        lv, hv = held(waves, bench, devices, end, level)
        lv_before, hv_before = held(waves, bench, devices, end - HOLD / 10, level)
        if max(abs(lv - lv_before), abs(hv - hv_before)) > DRIFT:
            raise StressError(f"the hold at {level:.4g} V has not settled by {end * 1e6:.6g} us")
        lv_held, hv_max = max(lv_held, lv), max(hv_max, hv)

    # every sample, edges included
    nets = {net: waves[shared.probe(bench, net)] for device in devices for net in device.nets}
    lv_max = max(shared.largest({net: values[index] for net, values in nets.items()}, devices, True)
                 for index in range(len(times)))
    return Stress(lv_max, lv_held, hv_max, bench.vddio)


def measure(bench, folder):
    folder = Path(folder)
    devices = read_devices(bench.netlist, bench.cell)
    shared.simulate(folder, deck(bench, devices))
    return stress(read_waves(folder / shared.WAVES, bench, devices), bench, devices).lines()


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "stress")


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "stress", root)
