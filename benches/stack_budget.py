#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch import configuration
from anpitch.benches import shared
from anpitch.views import report
from anpitch.errors import AnpitchError

CONFIG = ROOT / "signoff" / "slices_pvt.toml"

# row of the corner run: (name, unit)
VIH = ("schmitt33_vih_budget", "V")
VIL = ("schmitt33_vil_budget", "V")
OVERDRIVE = ("keeper33_overdrive", "uA")
LEAST = ("secprot_resistance_bcs", "Ohm")
LARGEST = ("secprot_resistance_wcs", "Ohm")
READ = (VIH, VIL, OVERDRIVE, LEAST, LARGEST)

# the stack's own rows give the LVCMOS33 limits at the pad
PAD_VIH = "instack_vih"
PAD_VIL = "instack_vil"

# the hold bench's own figures, which the run keeps beside values.csv: the row is the larger of the two
HOLD = "keeper33_hold"
RISE = "overdrive_rise_ua"
FALL = "overdrive_fall_ua"


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    vih_budget: float
    vil_budget: float
    pad_vih: float
    pad_vil: float

    @property
    def vih_reserve(self):
        return self.pad_vih - self.vih_budget

    @property
    def vil_reserve(self):
        return self.vil_budget - self.pad_vil


@dataclass(frozen=True)
class Point:
    """One corner: thresholds in V, the keeper's overdrive of each sweep in uA, resistances in Ohm."""
    corner: configuration.Corner
    vih: float
    vil: float
    rise: float
    fall: float
    least: float
    largest: float

    @property
    def vih_widening(self):
        return self.rise * 1e-6 * self.largest

    @property
    def vil_widening(self):
        return self.fall * 1e-6 * self.largest

    @property
    def vih_widening_least(self):
        return self.rise * 1e-6 * self.least

    @property
    def vil_widening_least(self):
        return self.fall * 1e-6 * self.least

    @property
    def pad_vih(self):
        return self.vih + self.vih_widening

    @property
    def pad_vil(self):
        return self.vil - self.vil_widening


# configuration

def read_limits(config=CONFIG):
    entries = {entry.get("name"): entry for _, entry in configuration.rows(config) if isinstance(entry, dict)}

    def bound(name, key):
        entry = entries.get(name, {})
        if key not in entry or entry.get("unit") != "V":
            raise BudgetError(f"{Path(config).name}: spec {name} has no {key} in V")
        return float(entry[key])

    return Limits(bound(VIH[0], "max"), bound(VIL[0], "min"), bound(PAD_VIH, "max"), bound(PAD_VIL, "min"))


# corner run

def read_values(run, corners, config=CONFIG):
    """The five rows of every corner, from the spec/values.csv of a sign-off run."""
    rows = report.read_rows(config)
    for name, unit in READ:
        if name not in rows or rows[name].unit != unit:
            raise BudgetError(f"{Path(config).name}: spec {name} is not in {unit}")
    values = report.read_values(run, {corner.name for corner in corners}, rows)
    path = report.shown_path(Path(run) / "spec" / "values.csv")

    points = []
    for corner in corners:
        missing = [row for row, _ in READ if (row, corner.name, "") not in values]
        if missing:
            raise BudgetError(f"{path}: no {' or '.join(missing)} at {corner.name}")
        found = {row: float(values[row, corner.name, ""]) for row, _ in READ}
        rise, fall = read_overdrive(Path(run) / "spec", corner.name, found[OVERDRIVE[0]])
        points.append(Point(corner, found[VIH[0]], found[VIL[0]], rise, fall, found[LEAST[0]], found[LARGEST[0]]))
    return points


def read_overdrive(spec, corner, row):
    """The overdrive of the rising and the falling sweep, as the hold bench printed them at the corner."""
    path = spec / HOLD / corner / "command.log"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BudgetError(f"{path}: missing, so the run kept no figures of {HOLD} at {corner}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read ({error})") from None
    try:
        figures = shared.read_figures([line for line in lines if line.strip()], str(path))
    except shared.BenchError as error:
        raise BudgetError(str(error)) from None
    for name in (RISE, FALL):
        if name not in figures:
            raise BudgetError(f"{path}: no {name}")
    rise, fall = figures[RISE], figures[FALL]
    if not math.isclose(max(rise, fall), row, rel_tol=1e-6):
        raise BudgetError(f"{path}: the larger of {RISE} {rise:g} and {FALL} {fall:g} is not the row "
                          f"{OVERDRIVE[0]} {row:g} of values.csv")
    return rise, fall


# worst figures

def highest_vih(points):
    return max(points, key=lambda point: point.pad_vih)


def lowest_vil(points):
    return min(points, key=lambda point: point.pad_vil)


def largest_vih_widening(points):
    return max(points, key=lambda point: point.vih_widening)


def largest_vil_widening(points):
    return max(points, key=lambda point: point.vil_widening)


def missed(points, limits):
    lines = []
    high, low = highest_vih(points), lowest_vil(points)
    if high.pad_vih > limits.pad_vih:
        lines.append(f"VIH at the pad {high.pad_vih:.4f} V at {high.corner.name} is above {limits.pad_vih:g} V")
    if low.pad_vil < limits.pad_vil:
        lines.append(f"VIL at the pad {low.pad_vil:.4f} V at {low.corner.name} is below {limits.pad_vil:g} V")
    return lines


# report

def label(corner):
    return f"{corner.process} {corner.temp:g} C {corner.vddio:.2f} V"


def millivolts(volts):
    return f"{volts * 1e3:.1f}"


def print_table(points):
    print(f"{'corner':<17} {'pvt':<16} {'rise':>6} {'fall':>6} {'r_bcs':>7} {'r_wcs':>7} {'dvih':>11} "
          f"{'dvil':>11} {'vih':>5} {'vih_pad':>7} {'vil':>5} {'vil_pad':>7}")
    for point in points:
        vih = f"{millivolts(point.vih_widening_least)}-{millivolts(point.vih_widening)}"
        vil = f"{millivolts(point.vil_widening_least)}-{millivolts(point.vil_widening)}"
        print(f"{point.corner.name:<17} {label(point.corner):<16} {point.rise:>6.2f} {point.fall:>6.2f} "
              f"{point.least:>7.2f} {point.largest:>7.2f} {vih:>11} {vil:>11} "
              f"{point.vih:>5.2f} {point.pad_vih:>7.4f} {point.vil:>5.2f} {point.pad_vil:>7.4f}")
    print(f"rise, fall: {HOLD} {RISE} and {FALL} in uA; r: {LEAST[0]} and {LARGEST[0]} in Ohm; "
          f"dvih, dvil: rise and fall times r_bcs to r_wcs in mV; vih, vil: {VIH[0]} and {VIL[0]}; "
          f"at the pad with r_wcs")


def print_widening(name, most, least, reserve, bound):
    """most and least as (widening in V, point, current in uA, resistance in Ohm)."""
    volts, point, current, ohms = most
    print(f"widening of {name} {millivolts(volts)} mV at most ({point.corner.name}, {current:.2f} uA through "
          f"{ohms:.2f} Ohm), {millivolts(least[0])} mV at least ({least[1].corner.name}, {least[2]:.2f} uA "
          f"through {least[3]:.2f} Ohm), reserve {millivolts(reserve)} mV beside {bound:g} V")


def print_worst(points, limits):
    widest = largest_vih_widening(points)
    narrowest = min(points, key=lambda point: point.vih_widening_least)
    print_widening("VIH", (widest.vih_widening, widest, widest.rise, widest.largest),
                   (narrowest.vih_widening_least, narrowest, narrowest.rise, narrowest.least),
                   limits.vih_reserve, limits.vih_budget)
    widest = largest_vil_widening(points)
    narrowest = min(points, key=lambda point: point.vil_widening_least)
    print_widening("VIL", (widest.vil_widening, widest, widest.fall, widest.largest),
                   (narrowest.vil_widening_least, narrowest, narrowest.fall, narrowest.least),
                   limits.vil_reserve, limits.vil_budget)

    high, low = highest_vih(points), lowest_vil(points)
    print(f"highest VIH at the pad {high.pad_vih:.4f} V ({high.corner.name}, {high.vih:.2f} V + "
          f"{millivolts(high.vih_widening)} mV), {millivolts(limits.pad_vih - high.pad_vih)} mV below "
          f"{limits.pad_vih:g} V")
    print(f"lowest VIL at the pad {low.pad_vil:.4f} V ({low.corner.name}, {low.vil:.2f} V - "
          f"{millivolts(low.vil_widening)} mV), {millivolts(low.pad_vil - limits.pad_vil)} mV above "
          f"{limits.pad_vil:g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="keeper's widening of the stack's thresholds through anp_secprot, "
                                                 "summed from a corner run")
    parser.add_argument("run", type=Path, help="folder of the sign-off run, which holds spec/values.csv")
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration of the run, for its corners")
    args = parser.parse_args(argv)

    try:
        corners = configuration.read_corners(args.config)
        limits = read_limits(args.config)
        points = read_values(args.run, corners, args.config)
    except (BudgetError, AnpitchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print_table(points)
    print()
    print_worst(points, limits)
    failures = missed(points, limits)
    for line in failures:
        print(f"missed: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
