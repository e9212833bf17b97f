#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_suffix(".sp")
NETLIST = ROOT / "cells" / "anp_schmitt33_x1" / "anp_schmitt33_x1.cdl"
RUNS = ROOT / "build" / "bench" / "schmitt_dc"
SWEEP = "sweep.txt"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WORKERS = 3


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vddio: float

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        vddio = f"{self.vddio:.2f}".replace(".", "v")
        return f"{self.corner}_{temp}C_{vddio}"


@dataclass(frozen=True)
class Result:
    point: Point
    vt_plus: float
    vt_minus: float

    @property
    def hysteresis(self):
        return self.vt_plus - self.vt_minus


def pvt_points():
    points = [Point("tt", temp, 3.3) for temp in (-40, 27, 125)]
    for corner in ("ss", "ff", "sf", "fs"):
        for temp in (-40, 125):
            for vddio in (3.0, 3.6):
                points.append(Point(corner, temp, vddio))
    return points


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep output {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")

    names = lines[0].split()
    try:
        a_column = names.index("v(a)")
        y_column = names.index("v(y)")
    except ValueError:
        raise BenchError(f"{path.name} has no v(a) and v(y) columns") from None

    samples = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            a, y = float(fields[a_column]), float(fields[y_column])
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric: {line.strip()!r}") from None
        if not (math.isfinite(a) and math.isfinite(y)):
            raise BenchError(f"{path.name} line {number} is not finite: {line.strip()!r}")
        samples.append((a, y))

    if len(samples) < 2:
        raise BenchError(f"{path.name} holds fewer than two samples")
    return samples


def thresholds(samples, vddio):
    half = vddio / 2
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
            raise BenchError(f"Y crosses VDDIO/2 at A = {a:.4f} V before A moves")
        if y_up != (direction > 0):
            sweep = "rising" if direction > 0 else "falling"
            raise BenchError(f"Y moves against A at {a:.4f} V on the {sweep} sweep")
        (rising if direction > 0 else falling).append(a)

    # one clean edge each way, anything else is a glitch or a dead output
    for sweep, crossings in (("rising", rising), ("falling", falling)):
        if len(crossings) != 1:
            found = ", ".join(f"{a:.4f}" for a in crossings) or "none"
            raise BenchError(f"Y crosses VDDIO/2 {len(crossings)} times on the {sweep} sweep (A = {found})")
    return rising[0], falling[0]


def spiceinit():
    try:
        pdk_root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise BenchError("PDK_ROOT is not set") from None
    path = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"no {path}")
    return path


def relative(folder):
    try:
        return str(folder.relative_to(Path.cwd()))
    except ValueError:
        return str(folder)


def run_point(point, netlist=NETLIST, runs=RUNS):
    folder = Path(runs) / point.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(spiceinit(), folder / ".spiceinit")
        deck = Template(DECK.read_text()).substitute(
            corner=point.corner,
            temp=f"{point.temp:g}",
            vddio=f"{point.vddio:g}",
            netlist=Path(netlist).resolve(),
            sweep=SWEEP,
        )
        (folder / "deck.sp").write_text(deck)
        (folder / SWEEP).unlink(missing_ok=True)

        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(
                ["ngspice", "-b", "deck.sp"],
                cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
            )
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}, see ngspice.log")

        vt_plus, vt_minus = thresholds(read_sweep(folder / SWEEP), point.vddio)
    except (BenchError, OSError) as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    return Result(point, vt_plus, vt_minus)


def run_points(points, netlist=NETLIST, runs=RUNS):
    def attempt(point):
        try:
            return run_point(point, netlist, runs)
        except BenchError as error:
            return error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(attempt, points))


def print_table(results):
    print(f"{'corner':<6} {'temp':>5} {'vddio':>5} {'vt_plus':>7} {'vt_minus':>8} {'hysteresis':>10}")
    for result in results:
        point = result.point
        print(
            f"{point.corner:<6} {point.temp:>5g} {point.vddio:>5.2f} "
            f"{result.vt_plus:>7.3f} {result.vt_minus:>8.3f} {result.hysteresis:>10.3f}"
        )


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC thresholds of anp_schmitt33_x1")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vddio", type=float, default=3.3)
    parser.add_argument("--all", action="store_true", help="run every PVT point of the cell")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    points = pvt_points() if args.all else [Point(args.corner, args.temp, args.vddio)]
    outcomes = run_points(points, args.netlist)

    results = [outcome for outcome in outcomes if isinstance(outcome, Result)]
    failures = [outcome for outcome in outcomes if not isinstance(outcome, Result)]
    if results:
        print_table(results)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
