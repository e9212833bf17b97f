#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch.benches import shared
from anpitch.benches.shared import BenchError

DECK = Path(__file__).with_suffix(".sp")
RUN = ROOT / "build" / "bench" / "levelup_scheme_b"
NODES = ("in", "in_b", "n1b", "n2b", "out_b")
STATES = ("low", "high")
ANALYSES = ("tran", "op")
DELAYS = {"delay_in_rise": "in rise to out_b fall", "delay_in_fall": "in fall to out_b rise"}

# a settled hold meets its operating point well inside these, and a factor of 2 or a swapped state is far outside
VOLTAGE_TOLERANCE = 5e-3
CURRENT_TOLERANCE = 0.01

LINE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(.*)")


def quantities():
    return (*NODES, "vddio_current")


def figure_names():
    names = [f"{analysis}_{state}_{quantity}" for analysis in ANALYSES for state in STATES
             for quantity in quantities()]
    return names + list(DELAYS)


# simulator output

def parse(text):
    expected = set(figure_names())
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"line {number}: {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"line {number}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"line {number}: {name} is not finite: {line.strip()!r}")

    missing = [name for name in figure_names() if name not in figures]
    if missing:
        raise BenchError(f"the log has no {', '.join(missing)}")
    for name in DELAYS:
        if figures[name] <= 0:
            raise BenchError(f"{name} is {figures[name]:g} s, out_b crossed before the input edge")
    return figures


# transient against operating point

def pairs(figures):
    for state in STATES:
        for quantity in quantities():
            yield state, quantity, figures[f"tran_{state}_{quantity}"], figures[f"op_{state}_{quantity}"]


def difference(quantity, tran, op):
    """Volts apart for a level, and a fraction of the larger for the current."""
    if quantity != "vddio_current":
        return abs(tran - op)
    larger = max(abs(tran), abs(op))
    return abs(tran - op) / larger if larger else 0.0


def disagreements(figures):
    found = []
    for state, quantity, tran, op in pairs(figures):
        if quantity == "vddio_current":
            if difference(quantity, tran, op) > CURRENT_TOLERANCE:
                found.append(f"{state} {quantity}: tran {tran * 1e6:.2f} uA, op {op * 1e6:.2f} uA")
        elif difference(quantity, tran, op) > VOLTAGE_TOLERANCE:
            found.append(f"{state} {quantity}: tran {tran:.4f} V, op {op:.4f} V")
    return found


def largest_differences(figures):
    volts, fraction = 0.0, 0.0
    for _, quantity, tran, op in pairs(figures):
        if quantity == "vddio_current":
            fraction = max(fraction, difference(quantity, tran, op))
        else:
            volts = max(volts, difference(quantity, tran, op))
    return volts, fraction


# runs

def run(folder=RUN, deck=DECK):
    text = shared.simulate(Path(folder), Path(deck).read_text())
    try:
        return parse(text)
    except BenchError as error:
        raise BenchError(f"{folder}/ngspice.log: {error}") from None


# report

def table(figures):
    lines = ["scheme B on kit devices, tt 27 C, VDD 1.2 V, VDDIO 3.3 V, 1 pF on out_b", ""]
    lines.append(f"{'state':<7} {'analysis':<8} " + " ".join(f"{node:>7}" for node in NODES) + f" {'I(VDDIO)':>9}")
    for state in STATES:
        for analysis in ANALYSES:
            levels = " ".join(f"{figures[f'{analysis}_{state}_{node}']:>7.4f}" for node in NODES)
            current = figures[f"{analysis}_{state}_vddio_current"] * 1e6
            lines.append(f"{'in ' + state:<7} {analysis:<8} {levels} {current:>9.2f}")
    lines.append("levels in V, I(VDDIO) in uA drawn from VDDIO, tran at the end of each 50 ns hold")
    volts, fraction = largest_differences(figures)
    lines.append(f"tran against op: largest difference {volts * 1e6:.1f} uV and {fraction * 100:.3f} %, "
                 f"tolerance {VOLTAGE_TOLERANCE * 1e3:g} mV and {CURRENT_TOLERANCE * 100:g} %")
    lines.append("")
    lines.append(f"{'edge':<24} {'delay':>7}")
    for name, edge in DELAYS.items():
        lines.append(f"{edge:<24} {figures[name] * 1e9:>7.3f}")
    lines.append("delay in ns, in at 0.6 V to out_b at 1.65 V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the lesson's level shifter scheme B on the kit's devices")
    parser.add_argument("--run", type=Path, default=RUN, help="run folder")
    args = parser.parse_args(argv)

    try:
        figures = run(args.run)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table(figures))
    found = disagreements(figures)
    if found:
        print(f"error: the transient and the operating point disagree: {'; '.join(found)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
