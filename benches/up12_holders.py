#!/usr/bin/env python3
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch.benches import margin, shared, static, stress, vddoff
from anpitch.benches.shared import BenchError
from anpitch.configuration import PROCESSES, Corner
from anpitch.errors import AnpitchError

TEMPLATE = BENCHES / "up12_holders.sp"
RUNS = ROOT / "build" / "bench" / "up12_holders"
CELL = "anp_up12_x1"
WAVES = shared.WAVES
HELD_NODES = ("n1", "n2", "in_b")

HOLDERS = {
    "latch": ("XMN5 n1 n2 VSS VSS sg13_hv_nmos w=${wlatch}u l=${llatch}u ng=1 m=1",
              "XMN6 n2 n1 VSS VSS sg13_hv_nmos w=${wlatch}u l=${llatch}u ng=1 m=1"),
    "input": ("XMN7 in_b n2 VSS VSS sg13_hv_nmos w=${winput}u l=${linput}u ng=1 m=1",),
}


@dataclass(frozen=True)
class Candidate:
    label: str
    wp: float
    latch: tuple = None
    input: tuple = None

    def netlist(self, template):
        lines = []
        sizes = {"wp": f"{self.wp:g}"}
        for group, size in (("latch", self.latch), ("input", self.input)):
            if size:
                lines += HOLDERS[group]
                sizes |= {f"w{group}": f"{size[0]:g}", f"l{group}": f"{size[1]:g}"}
        # a template without a place for a size would write every candidate alike
        if "${holders}" not in template:
            raise BenchError(f"{self.label}: the template has no ${{holders}} line")
        text = Template(template).safe_substitute(holders="\n".join(lines))
        for name in sizes:
            if f"${{{name}}}" not in text:
                raise BenchError(f"{self.label}: the template has no place for the size {name}")
        try:
            return Template(text).substitute(sizes)
        except (KeyError, ValueError) as error:
            raise BenchError(f"{self.label}: the template names a size that is not given ({error})") from None


CANDIDATES = (
    Candidate("plain, inverter 2u", 2.0),
    Candidate("plain, inverter 4u", 4.0),
    Candidate("held, inverter 2u", 2.0, (0.3, 0.6), (0.3, 1.0)),
    Candidate("held, inverter 4u", 4.0, (0.3, 0.6), (0.3, 1.0)),
    Candidate("held, latch 0.3/1.0", 4.0, (0.3, 1.0), (0.3, 1.0)),
    Candidate("held, latch 0.6/0.6", 4.0, (0.6, 0.6), (0.3, 1.0)),
    Candidate("held, in_b 0.3/2.0", 4.0, (0.3, 0.6), (0.3, 2.0)),
    Candidate("latch held, in_b not", 4.0, (0.3, 0.6)),
)


# points

def point(process, temp, vdd, vddio):
    label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    supplies = "_".join(f"{volts:.2f}".replace(".", "v") for volts in (vdd, vddio))
    return Corner(f"{process}_{label}_{supplies}", process, temp, vdd, vddio, "typ")


TYPICAL = Corner("typical", "tt", 27.0, 1.2, 3.3, "typ")
SLOW = Corner("slow", "ss", 125.0, 1.08, 3.0, "wcs")
MARGIN_POINTS = (TYPICAL, SLOW, *(point(process, temp, 1.08, 3.6) for process in PROCESSES for temp in (-40.0, 125.0)))
STATIC_POINTS = MARGIN_POINTS
STRESS_POINTS = (TYPICAL, SLOW, *(point(process, -40.0, 1.08, 3.6) for process in PROCESSES))
VDDOFF_POINTS = (TYPICAL, SLOW, point("sf", -40.0, 1.32, 3.0), point("sf", 125.0, 1.08, 3.6))


# one run of one bench

@dataclass
class Run:
    kind: str
    point: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    node: str = ""


def least_node(waves, bench, nodes=HELD_NODES):
    """The lowest voltage of any of the nodes over every sample, with the node."""
    lows = {}
    for node in nodes:
        column = shared.probe(bench, node)
        if column not in waves:
            raise BenchError(f"the stress run has no {column}")
        lows[node] = min(waves[column])
    node = min(lows, key=lows.get)
    return lows[node], node


def stress_run(bench, folder):
    devices = stress.read_devices(bench.netlist, bench.cell)
    shared.simulate(folder, stress.deck(bench, devices))
    waves = stress.read_waves(folder / WAVES, bench, devices)
    volts, node = least_node(waves, bench)
    found = {"least_v": volts}
    try:
        found |= shared.read_figures(stress.stress(waves, bench, devices).lines())
    except stress.StressError as error:
        return found, node, str(error)
    return found, node, ""


def candidate_folder(candidate, runs=RUNS):
    return runs / re.sub(r"\W+", "_", candidate.label).strip("_")


def run(candidate, kind, corner, runs=RUNS):
    folder = candidate_folder(candidate, runs)
    netlist = folder / f"{CELL}.cdl"
    header = shared.header(corner)
    folder = folder / kind / corner.name
    try:
        bench = shared.load_bench(CELL, corner, header, netlist, ROOT)
        if kind == "margin":
            return Run(kind, corner.name, shared.read_figures(margin.measure(bench, folder)))
        if kind == "static":
            return Run(kind, corner.name, shared.read_figures(static.measure(bench, folder)))
        if kind == "vddoff":
            return Run(kind, corner.name, shared.read_figures(vddoff.measure(bench, folder)))
        if kind == "stress":
            found, node, failure = stress_run(bench, folder)
            return Run(kind, corner.name, found, failure, node)
    except AnpitchError as error:
        return Run(kind, corner.name, {}, str(error))
    raise BenchError(f"no bench {kind}")


# summary

def extreme(runs, name, largest=True):
    """The largest (or least) figure over the runs that printed it, with its point; nan if none did."""
    found = [(run.figures[name], run.point) for run in runs if name in run.figures]
    if not found:
        return math.nan, "none"
    pick = max if largest else min
    return pick(found, key=lambda item: item[0])


def failed(runs):
    return [run.point for run in runs if run.failure]


def summary(label, runs):
    by_kind = {kind: [run for run in runs if run.kind == kind] for kind in ("margin", "static", "stress", "vddoff")}
    typical = next((run for run in by_kind["margin"] if run.point == TYPICAL.name), None)
    rise, rise_at = extreme(by_kind["margin"], "rise_ns")
    fall, fall_at = extreme(by_kind["margin"], "fall_ns")
    vddio, _ = extreme(by_kind["static"], "vddio_ua")
    vdd, _ = extreme(by_kind["static"], "vdd_ua")
    least, least_at = extreme(by_kind["stress"], "least_v", largest=False)
    node = next((run.node for run in by_kind["stress"] if run.point == least_at), "-")
    hv_stress, _ = extreme(by_kind["stress"], "hv_over_v")
    hv_off, hv_off_at = extreme(by_kind["vddoff"], "hv_over_v")
    current_off, _ = extreme(by_kind["vddoff"], "vddio_ua")
    tt = (typical.figures.get("rise_ns", math.nan), typical.figures.get("fall_ns", math.nan)) if typical \
        else (math.nan, math.nan)
    return [label, f"{tt[0]:.3f}/{tt[1]:.3f}", f"{rise:.3f} {rise_at}", f"{fall:.3f} {fall_at}",
            f"{vddio:.3g}", f"{vdd:.3g}", f"{least * 1e3:.1f} {node} {least_at}", f"{hv_stress:g}",
            f"{hv_off:g} {hv_off_at}", f"{current_off:.3g}",
            " ".join(f"{kind}:{point}" for kind, group in by_kind.items() for point in failed(group)) or "-"]


HEADINGS = ["candidate", "tt rise/fall ns", "slowest rise ns", "slowest fall ns", "static VDDIO uA",
            "static VDD uA", "least node mV", "stress hv over V", "VDD off hv over V", "VDD off VDDIO uA",
            "failed runs"]


def table(rows):
    widths = [max(len(str(row[column])) for row in [HEADINGS, *rows]) for column in range(len(HEADINGS))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [HEADINGS, *rows])


# command

def jobs_of(candidate):
    return [(candidate, kind, corner) for kind, points in (("margin", MARGIN_POINTS), ("static", STATIC_POINTS),
                                                             ("stress", STRESS_POINTS), ("vddoff", VDDOFF_POINTS))
            for corner in points]


def main(argv=None):
    parser = argparse.ArgumentParser(description="margin, static current, stress and VDD off of the anp_up12_x1 "
                                                 "holder candidates, on their schematic netlists")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="labels of candidates to run")
    args = parser.parse_args(argv)
    chosen = [candidate for candidate in CANDIDATES if not args.only or candidate.label in args.only]
    if not chosen:
        raise BenchError("no candidate matches --only")
    try:
        template = TEMPLATE.read_text()
    except OSError:
        raise BenchError(f"no template {TEMPLATE}") from None
    for candidate in chosen:
        folder = candidate_folder(candidate)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{CELL}.cdl").write_text(candidate.netlist(template))

    jobs = [job for candidate in chosen for job in jobs_of(candidate)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    rows = []
    for candidate in chosen:
        runs = [result for job, result in zip(jobs, results) if job[0] is candidate]
        rows.append(summary(candidate.label, runs))
    print(table(rows))
    for candidate in chosen:
        print(f"\n{candidate.label}")
        for job, result in zip(jobs, results):
            if job[0] is candidate:
                shown = "  ".join(f"{name} {value:.6g}" for name, value in result.figures.items())
                print(f"  {result.kind:<7} {result.point:<18} {shown}")
                if result.failure:
                    print(f"  {'':<7} {'':<18} failed: {result.failure}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AnpitchError as error:
        print(f"up12_holders: {error}", file=sys.stderr)
        sys.exit(1)
