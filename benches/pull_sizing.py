#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch.benches import shared
from anpitch.benches.shared import BenchError
from anpitch.configuration import Corner
from anpitch.errors import AnpitchError
from anpitch.layout import cdl


schmitt_dc = shared.script("schmitt_dc")
Point = schmitt_dc.Point

DECK = Path(__file__).with_suffix(".sp")
LIMITS = ROOT / "signoff" / "slices.limits.toml"
RUNS = ROOT / "build" / "bench" / "pull_sizing"
PAD = "pad.txt"
FIT = "fit.txt"
WORKERS = 2
PORTS = ("A", "VDDIO", "VSS")
CENTRE = 100e3

# two |vgs| for the square law, well above vt and well below the lowest vddio
FIT_GATES = (1.5, 2.0)


@dataclass(frozen=True)
class Pull:
    cell: str
    row: str
    device: str
    model: str
    nets: tuple


CELLS = {
    "anp_pullup33": Pull("anp_pullup33", "pullup33_resistance", "XMP1", "sg13_hv_pmos",
                         ("A", "VSS", "VDDIO", "VDDIO")),
    "anp_pulldown33": Pull("anp_pulldown33", "pulldown33_resistance", "XMN1", "sg13_hv_nmos",
                           ("A", "VDDIO", "VSS", "VSS")),
}

TYPICAL = Point("tt", 27.0, 3.3)
SLOW = Point("ss", 125.0, 3.0)
FAST = Point("ff", -40.0, 3.6)


@dataclass(frozen=True)
class SquareLaw:
    vt: float
    k: float

    def current(self, vgs):
        return 0.5 * self.k * max(vgs - self.vt, 0.0) ** 2


@dataclass(frozen=True)
class Result:
    point: Point
    low: float
    high: float
    law: SquareLaw

    @property
    def resistance(self):
        return self.point.vddio / (self.high - self.low)

    @property
    def hand_current(self):
        return self.law.current(self.point.vddio)

    @property
    def hand_resistance(self):
        current = self.hand_current
        return self.point.vddio / current if current > 0 else math.inf


def netlist_of(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


# cell

def read_device(cell, netlist=None):
    if cell not in CELLS:
        raise BenchError(f"no pull cell {cell}, expected one of {', '.join(CELLS)}")
    pull = CELLS[cell]
    netlist = Path(netlist or netlist_of(cell))
    try:
        circuit = cdl.parse(netlist, cell)
    except AnpitchError as error:
        raise BenchError(str(error)) from None

    ports = tuple(port.upper() for port in circuit.ports)
    if set(ports) != set(PORTS):
        raise BenchError(f"{netlist.name}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    if len(circuit.devices) != 1 or circuit.devices[0].name.upper() != pull.device:
        names = " ".join(device.name for device in circuit.devices) or "none"
        raise BenchError(f"{netlist.name}: {cell} must hold {pull.device} alone, holds {names}")
    device = circuit.devices[0]
    if device.model != pull.model:
        raise BenchError(f"{netlist.name}: {pull.device} is a {device.model}, not a {pull.model}")
    nets = tuple(net.upper() for net in (device.drain, device.gate, device.source, device.bulk))
    if nets != pull.nets:
        raise BenchError(f"{netlist.name}: {pull.device} is wired {' '.join(nets)}, expected {' '.join(pull.nets)}")
    return device, ports


# points

def corner(point):
    return Corner(point.name, point.corner, point.temp, 1.2, point.vddio, "typ")


def label(point):
    return f"{point.corner} {point.temp:g} C {point.vddio:.2f} V"


# simulator output

def read_pad(path, vddio):
    """I_A at A = 0 V and at A = vddio, positive into the pad."""
    columns = shared.read_table(path, ("v-sweep", "ia"))
    volts, currents = columns["v-sweep"], columns["ia"]
    if len(volts) != 2 or abs(volts[0]) > 1e-6 or abs(volts[1] - vddio) > 1e-6:
        found = " ".join(f"{value:g}" for value in volts)
        raise BenchError(f"{Path(path).name} holds A at {found} V, expected 0 and {vddio:g} V")
    return currents[0], currents[1]


def fit(volts, currents):
    """Square law through two points of sqrt(id) against |vgs|."""
    (first, second), (low, high) = volts, currents
    if not 0 < low < high or second <= first:
        raise BenchError(f"id {low:g} and {high:g} A at |vgs| {first:g} and {second:g} V do not rise from zero")
    slope = (math.sqrt(high) - math.sqrt(low)) / (second - first)
    return SquareLaw(first - math.sqrt(low) / slope, 2 * slope * slope)


def read_fit(path):
    columns = shared.read_table(path, ("v-sweep", "id"))
    volts = columns["v-sweep"]
    if len(volts) != 2 or any(abs(found - wanted) > 1e-6 for found, wanted in zip(volts, FIT_GATES)):
        found = " ".join(f"{value:g}" for value in volts)
        wanted = " and ".join(f"{value:g}" for value in FIT_GATES)
        raise BenchError(f"{Path(path).name} holds |vgs| {found} V, expected {wanted} V")
    return fit(volts, columns["id"])


# runs

def relative(folder):
    try:
        return str(folder.relative_to(Path.cwd()))
    except ValueError:
        return str(folder)


def deck(point, cell, device, ports, netlist):
    pmos = device.kind == "pmos"
    low, high = FIT_GATES
    return Template(DECK.read_text()).substitute(
        cell=cell, corner=point.corner, temp=f"{point.temp:g}", vddio=f"{point.vddio:g}",
        header=shared.header(corner(point)), netlist=Path(netlist).resolve(),
        pins=" ".join(port.lower() for port in ports),
        source="vddio" if pmos else "0", sign="-1" if pmos else "1",
        drain="0" if pmos else f"{point.vddio:g}",
        model=device.model, w=f"{device.w:g}", l=f"{device.l:g}", fingers=device.fingers,
        pad=PAD, fit=FIT, low=f"{low:g}", high=f"{high:g}", step=f"{high - low:g}",
    )


def run_point(point, cell, netlist=None, runs=RUNS):
    netlist = netlist or netlist_of(cell)
    device, ports = read_device(cell, netlist)
    folder = Path(runs) / cell / point.name
    shared.simulate(folder, deck(point, cell, device, ports, netlist))

    try:
        low, high = read_pad(folder / PAD, point.vddio)
        law = read_fit(folder / FIT)
    except BenchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    if high - low <= 0:
        raise BenchError(f"{relative(folder)}: I_A does not rise from 0 V to vddio ({low:g} to {high:g} A)")
    return Result(point, low, high, law)


def run_points(points, cell, netlist=None, runs=RUNS):
    def attempt(point):
        try:
            return run_point(point, cell, netlist, runs)
        except (BenchError, OSError) as error:
            return error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(attempt, points))


# report

def read_limits(row, path=LIMITS):
    low, high = shared.spec_bounds(path, row, "kOhm", ("min", "max"))
    return low * 1e3, high * 1e3


def extremes(results):
    """The results of least and of largest resistance."""
    if not results:
        raise BenchError("no result to pick from")
    return min(results, key=lambda result: result.resistance), max(results, key=lambda result: result.resistance)


def centring_ratio(least, largest, centre=CENTRE):
    """W/L over the present W/L that puts the geometric centre of the range at centre; R goes as L/W."""
    return math.sqrt(least * largest) / centre


def print_table(cell, device, results):
    print(f"{cell}: {CELLS[cell].device} {device.model} w {device.w:g} um, l {device.l:g} um, ng {device.fingers}, "
          f"W/L {device.w / device.l:.4f}")
    print()
    print(f"{'point':<14} {'pvt':<16} {'ia_0_ua':>8} {'ia_vddio_ua':>11} {'r_kohm':>7} "
          f"{'vt_v':>6} {'kprime':>6} {'hand_ua':>7} {'hand_kohm':>9}")
    for result in results:
        kprime = result.law.k * device.l / device.w
        print(f"{result.point.name:<14} {label(result.point):<16} {result.low * 1e6:>8.3f} {result.high * 1e6:>11.3f} "
              f"{result.resistance / 1e3:>7.1f} {result.law.vt:>6.3f} {kprime * 1e6:>6.1f} "
              f"{result.hand_current * 1e6:>7.2f} {result.hand_resistance / 1e3:>9.1f}")
    low, high = FIT_GATES
    print(f"R = vddio / (I_A(vddio) - I_A(0)), I_A into the pad; square law through |vgs| = {low:g} and {high:g} V "
          f"at |vds| = vddio, vt in V, kprime in uA/V^2, hand at |vgs| = vddio")


def print_summary(results, limits):
    least, largest = extremes(results)
    minimum, maximum = limits
    print(f"least   {least.resistance / 1e3:>6.1f} kOhm at {least.point.name}, "
          f"limit {minimum / 1e3:g} kOhm or more, margin {least.resistance / minimum - 1:+.0%}")
    print(f"largest {largest.resistance / 1e3:>6.1f} kOhm at {largest.point.name}, "
          f"limit {maximum / 1e3:g} kOhm or less, margin {maximum / largest.resistance - 1:+.0%}")
    print(f"spread {largest.resistance / least.resistance:.2f}, "
          f"W/L x {centring_ratio(least.resistance, largest.resistance):.3f} centres it on {CENTRE / 1e3:g} kOhm")

    by_point = {result.point: result for result in results}
    if SLOW in by_point and FAST in by_point:
        slow, fast = by_point[SLOW].hand_resistance, by_point[FAST].hand_resistance
        print(f"hand    {slow / 1e3:.1f} kOhm at {SLOW.name}, {fast / 1e3:.1f} kOhm at {FAST.name}, "
              f"spread {slow / fast:.2f}, W/L x {centring_ratio(slow, fast):.3f} centres it")


def main(argv=None):
    parser = argparse.ArgumentParser(description="pad resistance of a pull cell at every PVT point")
    parser.add_argument("--cell", choices=sorted(CELLS), required=True)
    parser.add_argument("--netlist", type=Path, help="netlist holding the cell, by default its own CDL")
    parser.add_argument("--corner", choices=schmitt_dc.CORNERS, help="run this one point, with --temp and --vddio")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vddio", type=float, default=3.3)
    args = parser.parse_args(argv)
    netlist = args.netlist or netlist_of(args.cell)
    points = [Point(args.corner, args.temp, args.vddio)] if args.corner else schmitt_dc.pvt_points("VDDIO")

    try:
        device, _ = read_device(args.cell, netlist)
        limits = read_limits(CELLS[args.cell].row)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    outcomes = run_points(points, args.cell, netlist)

    results = [outcome for outcome in outcomes if isinstance(outcome, Result)]
    failures = [outcome for outcome in outcomes if not isinstance(outcome, Result)]
    if results:
        print_table(args.cell, device, results)
        print()
        print_summary(results, limits)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
