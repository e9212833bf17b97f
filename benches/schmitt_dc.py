#!/usr/bin/env python3
import argparse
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
from anpitch.errors import AnpitchError
from anpitch.layout import cdl

DECK = Path(__file__).with_suffix(".sp")
CELL = "anp_schmitt33_x1"
RUNS = ROOT / "build" / "bench" / "schmitt_dc"
SWEEP = "sweep.txt"
PROBES = ("v(a)", "v(y)", "v(xdut.x)", "v(xdut.n1)", "v(xdut.n2)")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WORKERS = 3

# nominal and corner supplies of each rail
RAILS = {"VDDIO": (3.3, (3.0, 3.6)), "VDD": (1.2, (1.08, 1.32))}


def netlist_of(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


NETLIST = netlist_of(CELL)


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    supply: float

    @property
    def vddio(self):
        # keeper_sizing reads the hv supply by this name
        return self.supply

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        supply = f"{self.supply:.2f}".replace(".", "v")
        return f"{self.corner}_{temp}C_{supply}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    rail: str
    flavours: tuple

    @property
    def nominal(self):
        return RAILS[self.rail][0]


@dataclass(frozen=True)
class Result:
    point: Point
    vt_plus: float
    vt_minus: float

    @property
    def hysteresis(self):
        return self.vt_plus - self.vt_minus


def read_cell(netlist=NETLIST, cell=CELL):
    netlist = Path(netlist)
    try:
        circuit = cdl.parse(netlist, cell)
    except AnpitchError as error:
        raise BenchError(str(error)) from None

    ports = tuple(port.upper() for port in circuit.ports)
    rails = [port for port in ports if port in RAILS]
    if len(rails) != 1 or set(ports) != {"A", "Y", "VSS", rails[0]}:
        raise BenchError(f"{netlist.name}: {cell} has ports {' '.join(ports)}, expected A Y VSS and one of VDD, VDDIO")
    flavours = {"hv" if device.hv else "lv" for device in circuit.devices}
    if not flavours:
        raise BenchError(f"{netlist.name}: {cell} holds no sg13_lv or sg13_hv device")
    return Cell(cell, ports, rails[0], tuple(sorted(flavours)))


def pvt_points(rail="VDDIO"):
    nominal, extremes = RAILS[rail]
    points = [Point("tt", temp, nominal) for temp in (-40, 27, 125)]
    for corner in ("ss", "ff", "sf", "fs"):
        for temp in (-40, 125):
            for supply in extremes:
                points.append(Point(corner, temp, supply))
    return points


def read_sweep(path):
    waves = shared.read_waves(path, PROBES)
    return list(zip(waves["v(a)"], waves["v(y)"]))


def thresholds(samples, supply, rail="VDDIO"):
    half = supply / 2
    rising, falling = [], []
    direction = 0
    for (a0, y0), (a1, y1) in zip(samples, samples[1:]):
        if a1 != a0:
            direction = 1 if a1 > a0 else -1
        y_up = y0 < half <= y1
        y_down = y0 >= half > y1
        if not (y_up or y_down):
            continue

        a = a0 + (half - y0) * (a1 - a0) / (y1 - y0)
        if direction == 0:
            raise BenchError(f"Y crosses {rail}/2 at A = {a:.4f} V before A moves")
        if y_up != (direction > 0):
            sweep = "rising" if direction > 0 else "falling"
            raise BenchError(f"Y moves against A at {a:.4f} V on the {sweep} sweep")
        (rising if direction > 0 else falling).append(a)

    # one clean edge each way, anything else is a glitch or a dead output
    for sweep, crossings in (("rising", rising), ("falling", falling)):
        if len(crossings) != 1:
            found = ", ".join(f"{a:.4f}" for a in crossings) or "none"
            raise BenchError(f"Y crosses {rail}/2 {len(crossings)} times on the {sweep} sweep (A = {found})")
    return rising[0], falling[0]


def relative(folder):
    try:
        return str(folder.relative_to(Path.cwd()))
    except ValueError:
        return str(folder)


def render(point, schmitt, netlist):
    libraries = [f".lib cornerMOS{flavour}.lib mos_{point.corner}" for flavour in schmitt.flavours]
    return Template(DECK.read_text()).substitute(
        cell=schmitt.name,
        libraries="\n".join(libraries),
        rail=schmitt.rail.lower(),
        temp=f"{point.temp:g}",
        supply=f"{point.supply:g}",
        netlist=Path(netlist).resolve(),
        pins=" ".join(port.lower() for port in schmitt.ports),
        sweep=SWEEP,
        probes=" ".join(PROBES),
    )


def run_point(point, netlist=NETLIST, runs=RUNS, cell=CELL):
    folder = Path(runs) / point.name
    schmitt = read_cell(netlist, cell)
    shared.simulate(folder, render(point, schmitt, netlist))

    try:
        vt_plus, vt_minus = thresholds(read_sweep(folder / SWEEP), point.supply, schmitt.rail)
    except BenchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    return Result(point, vt_plus, vt_minus)


def run_points(points, netlist=NETLIST, runs=RUNS, cell=CELL):
    def attempt(point):
        try:
            return run_point(point, netlist, runs, cell)
        except (BenchError, OSError) as error:
            return error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(attempt, points))


def print_table(results, rail="VDDIO"):
    print(f"{'corner':<6} {'temp':>5} {rail.lower():>5} {'vt_plus':>7} {'vt_minus':>8} {'hysteresis':>10}")
    for result in results:
        point = result.point
        print(
            f"{point.corner:<6} {point.temp:>5g} {point.supply:>5.2f} "
            f"{result.vt_plus:>7.3f} {result.vt_minus:>8.3f} {result.hysteresis:>10.3f}"
        )


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC thresholds of a Schmitt buffer cell")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", type=Path, help="netlist holding the cell, by default its own CDL")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--supply", "--vddio", dest="supply", type=float,
                        help="VDDIO or VDD of the cell, by default its nominal value")
    parser.add_argument("--all", action="store_true", help="run every PVT point of the cell")
    args = parser.parse_args(argv)
    netlist = args.netlist or netlist_of(args.cell)
    runs = RUNS if args.cell == CELL else RUNS / args.cell

    try:
        schmitt = read_cell(netlist, args.cell)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    supply = schmitt.nominal if args.supply is None else args.supply
    points = pvt_points(schmitt.rail) if args.all else [Point(args.corner, args.temp, supply)]
    outcomes = run_points(points, netlist, runs, args.cell)

    results = [outcome for outcome in outcomes if isinstance(outcome, Result)]
    failures = [outcome for outcome in outcomes if not isinstance(outcome, Result)]
    if results:
        print_table(results, schmitt.rail)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
