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
from anpitch.benches.hold import VIH, VIL
from anpitch.benches.shared import BenchError
from anpitch.layout import cdl


schmitt_params = shared.script("schmitt_params")
Point = shared.script("schmitt_dc").Point

CELL = "anp_keeper33"
DECK = Path(__file__).with_suffix(".sp")
NETLIST = ROOT / "cells" / CELL / f"{CELL}.cdl"
LIMITS = ROOT / "signoff" / "slices.limits.toml"
RUNS = ROOT / "build" / "bench" / "keeper_sizing"
SWEEP = "sweep.txt"
OPERATING = "operating.txt"
WORKERS = 3
FIGURES = ("sink", "source", "rise", "fall")


SLOW = Point("ss", 125.0, 3.0)
TYPICAL = Point("tt", 27.0, 3.3)
FAST = Point("ff", -40.0, 3.6)
HAND_POINTS = {"slow": SLOW, "typical": TYPICAL, "fast": FAST}
PVT_POINTS = (
    SLOW, Point("ss", -40.0, 3.0), Point("sf", 125.0, 3.0), Point("fs", 125.0, 3.0),
    TYPICAL,
    FAST, Point("ff", 125.0, 3.6), Point("sf", -40.0, 3.6), Point("fs", -40.0, 3.6),
)


@dataclass(frozen=True)
class Currents:
    """Keeper currents in amperes, positive when the device holds A against the driver."""
    sink: float
    source: float
    rise: float
    fall: float

    @property
    def hold(self):
        return min(self.sink, self.source)

    @property
    def overdrive(self):
        return max(self.rise, self.fall)


def label(point):
    return f"{point.corner} {point.temp:g} C {point.vddio:.2f} V"


@dataclass(frozen=True)
class Run:
    point: Point
    nmos: schmitt_params.SquareLaw
    pmos: schmitt_params.SquareLaw
    simulated: Currents

    @property
    def hand(self):
        return hand(self.nmos, self.pmos, self.point.vddio)


# sizes

def read_sizes(netlist=NETLIST):
    circuit = cdl.parse(netlist, CELL)
    devices = {device.name.upper(): device for device in circuit.devices}
    sizes = {}
    for name, model in (("XMN2", "sg13_hv_nmos"), ("XMP2", "sg13_hv_pmos")):
        if name not in devices:
            raise BenchError(f"{Path(netlist).name}: no {name} in {CELL}")
        if devices[name].model != model:
            raise BenchError(f"{Path(netlist).name}: {name} is a {devices[name].model}, not a {model}")
        sizes[name] = devices[name]
    return sizes


# hand calculation

def drain_current(law, vgs, vds):
    return schmitt_params.current(law, vgs - law.vt, vds)


def hand(nmos, pmos, vddio):
    return Currents(
        sink=drain_current(nmos, vddio, VIL),
        source=drain_current(pmos, vddio, vddio - VIH),
        rise=drain_current(nmos, vddio, VIH),
        fall=drain_current(pmos, vddio, vddio - VIL),
    )


# simulator output

def read_laws(path, vddio):
    columns = shared.read_table(path, ("v-sweep", "n", "p"))
    vgs = columns["v-sweep"]
    if abs(vgs[0]) > 1e-6 or abs(vgs[-1] - vddio) > 1e-3:
        raise BenchError(f"{Path(path).name} sweeps {vgs[0]:g} to {vgs[-1]:g} V, not 0 to {vddio:g} V")
    try:
        return schmitt_params.tangent(vgs, columns["n"]), schmitt_params.tangent(vgs, columns["p"])
    except schmitt_params.BenchError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None


def read_operating(path):
    columns = shared.read_table(path, FIGURES)
    if len(columns["sink"]) != 1:
        raise BenchError(f"{Path(path).name} holds {len(columns['sink'])} rows, the operating point has one")
    return Currents(*(columns[name][0] for name in FIGURES))


# runs

def relative(folder):
    try:
        return str(folder.relative_to(Path.cwd()))
    except ValueError:
        return str(folder)


def deck(point, sizes):
    nmos, pmos = sizes["XMN2"], sizes["XMP2"]
    return Template(DECK.read_text()).substitute(
        corner=point.corner, temp=f"{point.temp:g}", vddio=f"{point.vddio:g}",
        wn=f"{nmos.w:g}", ln=f"{nmos.l:g}", ngn=nmos.fingers,
        wp=f"{pmos.w:g}", lp=f"{pmos.l:g}", ngp=pmos.fingers,
        vil=f"{VIL:g}", vih=f"{VIH:g}", sweep=SWEEP, operating=OPERATING,
    )


def run_point(point, sizes, runs=RUNS):
    folder = Path(runs) / point.name
    shared.simulate(folder, deck(point, sizes))

    try:
        nmos, pmos = read_laws(folder / SWEEP, point.vddio)
        simulated = read_operating(folder / OPERATING)
    except BenchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    return Run(point, nmos, pmos, simulated)


def run_points(points, sizes, runs=RUNS):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda point: run_point(point, sizes, runs), points))


def hand_currents(point, netlist=NETLIST, runs=RUNS):
    return run_point(point, read_sizes(netlist), runs).hand


# report

def read_limits(path=LIMITS):
    limits = {}
    for name, bound in (("keeper33_sink", "min"), ("keeper33_source", "min"), ("keeper33_overdrive", "max")):
        (limits[name],) = shared.spec_bounds(path, name, "uA", (bound,))
        limits[name] *= 1e-6
    return limits


def microamps(currents):
    return " ".join(f"{getattr(currents, name) * 1e6:>8.2f}" for name in FIGURES)


def print_report(sizes, runs, limits):
    nmos, pmos = sizes["XMN2"], sizes["XMP2"]
    print(f"{CELL}: XMN2 {nmos.w:g}/{nmos.l:g} um, XMP2 {pmos.w:g}/{pmos.l:g} um")
    print()

    by_point = {run.point: run for run in runs}
    print(f"{'point':<8} {'pvt':<16} {'vtn':>6} {'kn':>6} {'vtp':>6} {'kp':>6}")
    for name, point in HAND_POINTS.items():
        run = by_point[point]
        print(f"{name:<8} {label(point):<16} {run.nmos.vt:>6.3f} {run.nmos.k * 1e6:>6.2f} "
              f"{run.pmos.vt:>6.3f} {run.pmos.k * 1e6:>6.2f}")
    print("square law fitted at |vds| = |vgs|, vt in V, k in uA/V^2")
    print()

    print(f"{'point':<8} {'figure':<9} {'sink':>8} {'source':>8} {'rise':>8} {'fall':>8}")
    for name, point in HAND_POINTS.items():
        run = by_point[point]
        ratios = " ".join(f"{getattr(run.hand, figure) / getattr(run.simulated, figure):>8.3f}" for figure in FIGURES)
        print(f"{name:<8} {'hand':<9} {microamps(run.hand)}")
        print(f"{'':<8} {'simulated':<9} {microamps(run.simulated)}")
        print(f"{'':<8} {'ratio':<9} {ratios}")
    print(f"currents in uA, sink at A = {VIL:g} V, source at A = {VIH:g} V, "
          f"rise and fall are the overdrive at A = {VIH:g} and {VIL:g} V")
    print()

    print(f"{'pvt':<16} {'sink':>8} {'source':>8} {'rise':>8} {'fall':>8}")
    for run in runs:
        print(f"{label(run.point):<16} {microamps(run.simulated)}")
    print()

    weakest = min(runs, key=lambda run: run.simulated.hold)
    strongest = max(runs, key=lambda run: run.simulated.overdrive)
    hold_figure = "sink" if weakest.simulated.sink <= weakest.simulated.source else "source"
    overdrive_figure = "rise" if strongest.simulated.rise >= strongest.simulated.fall else "fall"
    hold_limit = limits[f"keeper33_{hold_figure}"]
    print(f"least hold        {weakest.simulated.hold * 1e6:>7.2f} uA ({hold_figure}, {label(weakest.point)}), "
          f"limit {hold_limit * 1e6:g} uA or more")
    print(f"largest overdrive {strongest.simulated.overdrive * 1e6:>7.2f} uA ({overdrive_figure}, "
          f"{label(strongest.point)}), limit {limits['keeper33_overdrive'] * 1e6:g} uA or less")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"square-law sizing record of the {CELL} hold devices")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    try:
        sizes = read_sizes(args.netlist)
        limits = read_limits()
        runs = run_points(PVT_POINTS, sizes)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_report(sizes, runs, limits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
