#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import leveldown_compare as leveldown
from anpitch import configuration
from anpitch.benches import hold, shared
from anpitch.errors import AnpitchError
from anpitch.layout.kit import KIT_NAME
from leveldown_compare import BenchError, amperes, box_text, plan_area, relative

RUNS = ROOT / "build" / "bench" / "sighold_compare"
CELL = "anp_keeper33"
PLAN = ROOT / "build" / "plan" / f"{CELL}.json"
KIT_CELL = "sg13g2_sighold"
KIT_LIBRARY = Path(KIT_NAME) / "libs.ref" / "sg13g2_stdcell"
CORNER = "typical"

# JEDEC 1.2 V input limits, in parts of VDD
LOW_LIMIT = 0.35
HIGH_LIMIT = 0.65

# a held node may sit this part of its supply away from the rail
HELD = 0.01

OUR_NETS = {"A": "a", "S": "s", "VDDIO": "vddio", "VSS": "0"}
KIT_NETS = {"SH": "a", "VDD": "vdd", "VSS": "0"}
HOLD_FIGURES = ("sink_ua", "source_ua", "overdrive_ua", "overdrive_rise_ua", "overdrive_fall_ua")

# the kit cell is extracted on its own, outside a row
KIT_CONFIG = f"""kind = "cells"
kit = "{KIT_NAME}"

[library]
cells = ["{KIT_CELL}"]
layout = "$PDK_ROOT/{KIT_LIBRARY.as_posix()}/gds/sg13g2_stdcell.gds"
schematic = "$PDK_ROOT/{KIT_LIBRARY.as_posix()}/spice/sg13g2_stdcell.spice"
row = false

[[cell]]
name = "{KIT_CELL}"
ports = "SH VDD VSS"
"""


# sweeps

def sweeps(vdd):
    return (hold.Sweep("rising", 0.0, vdd, None, hold.RISING), hold.Sweep("falling", vdd, 0.0, None, hold.FALLING))


def read_sweeps(folder, vdd):
    try:
        return [hold.read_sweep(Path(folder) / sweep.file, sweep) for sweep in sweeps(vdd)]
    except AnpitchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None


def flip(rows, holding, what):
    """Largest holding current before the loop flips, and the level at which the current changes sign.

    rows are (level, current into the node) in sweep order. holding is -1 where the cell holds by sinking and +1
    where it sources. Points against the holding sign before the first holding point are leakage at the rail."""
    peak, held = 0.0, False
    for index, (volts, current) in enumerate(rows):
        toward = current * holding
        if toward > 0:
            peak, held = max(peak, toward), True
        elif toward < 0 and held:
            last_volts, last_current = rows[index - 1]
            if last_current == 0:
                return peak, last_volts
            return peak, last_volts + (volts - last_volts) * last_current / (last_current - current)
    if not held:
        raise BenchError(f"the cell never holds on the {what} sweep")
    raise BenchError(f"the loop does not flip on the {what} sweep")


def kit_figures(rising, falling, vdd):
    """Hold currents at the input limits, overdrive and flip level of each sweep, in amperes and volts."""
    sink = -hold.at(rising, LOW_LIMIT * vdd, "rising")
    source = hold.at(falling, HIGH_LIMIT * vdd, "falling")
    overdrive_rise, flip_rise = flip(rising, -1, "rising")
    overdrive_fall, flip_fall = flip(falling, 1, "falling")
    return {"sink": sink, "source": source, "overdrive_rise": overdrive_rise, "overdrive_fall": overdrive_fall,
            "flip_rise": flip_rise, "flip_fall": flip_fall}


def hold_figures(lines):
    """The printed figures of the hold bench, in amperes."""
    found = shared.read_figures(lines, "the hold bench")
    missing = [name for name in HOLD_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the hold bench printed no {missing[0]}")
    return {"sink": found["sink_ua"] * 1e-6, "source": found["source_ua"] * 1e-6,
            "overdrive_rise": found["overdrive_rise_ua"] * 1e-6, "overdrive_fall": found["overdrive_fall_ua"] * 1e-6}


# decks

def header(corner):
    return shared.header(corner)


def sweep_deck(corner, netlist, line):
    # SH sits on node a and is driven by va, because hold.read_sweep expects the columns of the hold bench
    lines = [f"* sighold compare, hold sweeps of {KIT_CELL} at {corner.name}",
             header(corner), f".include {Path(netlist).resolve()}",
             ".option reltol=1e-4",
             "",
             f"vvdd vdd 0 {corner.vdd:g}",
             "va a 0 0",
             line,
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=12"]
    for sweep in sweeps(corner.vdd):
        step = hold.STEP if sweep.stop > sweep.start else -hold.STEP
        lines += [f"dc va {sweep.start:g} {sweep.stop:g} {step:g}", f"wrdata {sweep.file} v(a) i(va)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def leakage_deck(cell, corner, netlist, line, supply, drives, level):
    # the held node is left to the cell. The nodeset starts the operating point in the held state, because the
    # sighold loop has a third, balanced solution
    lines = [f"* sighold compare, supply leakage of {cell} held at {level:g} V",
             header(corner), f".include {Path(netlist).resolve()}",
             f".option {leveldown.STATIC_OPTIONS}",
             "",
             f"v{supply} {supply} 0 {corner.volts(supply):g}",
             *(f"v{node} {node} 0 {volts:g}" for node, volts in drives.items()),
             f".nodeset v(a)={level:g}",
             line,
             "",
             ".control",
             "set num_threads=1",
             "op",
             f"print i(v{supply}) v(a)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# netlists

def extract_kit(runs):
    folder = Path(runs).resolve() / "kit_extract"
    config = folder / "sighold_kit.toml"
    folder.mkdir(parents=True, exist_ok=True)
    config.write_text(KIT_CONFIG)
    return leveldown.extract_kit(runs, config, KIT_CELL)


def kit_spice():
    path = shared.pdk_root() / KIT_LIBRARY / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"no kit netlist {path}")
    return path


# runs

def simulate(folder, deck):
    text = shared.simulate(Path(folder), deck)
    if re.search(r"(?i)singular matrix", text):
        raise BenchError(f"{relative(folder)}: ngspice reported a singular matrix, see ngspice.log")
    return text


def leakage(folder, cell, corner, netlist, line, supply, drives, level):
    """Current drawn from the supply with the node held at level, in amperes."""
    text = simulate(folder, leakage_deck(cell, corner, netlist, line, supply, drives, level))
    try:
        held = shared.printed(text, "v(a)")
        drawn = -shared.printed(text, f"i(v{supply})")
    except BenchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    if abs(held - level) > HELD * corner.volts(supply):
        raise BenchError(f"{relative(folder)}: {cell} settles with its node at {held:.4g} V, not held at "
                         f"{level:g} V")
    return drawn


def measure_ours(corner, runs):
    folder = Path(runs) / CELL
    try:
        bench, _ = hold.bench_from_build(CELL, corner.name)
        found = hold_figures(hold.measure(bench, folder / "hold"))
    except AnpitchError as error:
        raise BenchError(f"{CELL}: {error}") from None
    line = leveldown.instance(bench.netlist, CELL, OUR_NETS)
    for name, level in (("low", 0.0), ("high", corner.vddio)):
        found[f"leakage_{name}"] = leakage(folder / f"static_{name}", CELL, corner, bench.netlist, line, "vddio",
                                           {"s": level}, level)
    return found


def measure_kit(corner, netlist, runs):
    folder = Path(runs) / KIT_CELL
    line = leveldown.instance(netlist, KIT_CELL, KIT_NETS)
    simulate(folder / "hold", sweep_deck(corner, netlist, line))
    found = kit_figures(*read_sweeps(folder / "hold", corner.vdd), corner.vdd)
    for name, level in (("low", 0.0), ("high", corner.vdd)):
        found[f"leakage_{name}"] = leakage(folder / f"static_{name}", KIT_CELL, corner, netlist, line, "vdd", {},
                                           level)
    return found


def typical():
    corners = configuration.read_corners(ROOT / shared.CONFIG, ROOT)
    for corner in corners:
        if corner.name == CORNER:
            return corner
    raise BenchError(f"no corner {CORNER} in {shared.CONFIG}")


# outlines

def plan_outline(path):
    """Width and height of the slice in the plan, and the area of its guard rings."""
    area = plan_area(path)
    plan = json.loads(Path(path).read_text())
    return float(plan["width"]), float(plan["height"]), area


def lef_size(lef, cell):
    size = leveldown.lef_size(lef, cell)
    if size is None:
        raise BenchError(f"{Path(lef).name} has no macro {cell}")
    return size


# table

def rows(results, outlines, sources, corner):
    ours, kit = results[CELL], results[KIT_CELL]
    low, high = LOW_LIMIT * corner.vdd, HIGH_LIMIT * corner.vdd
    (width, height, area), (kit_width, kit_height) = outlines[CELL], outlines[KIT_CELL]
    figures = [
        ("Netlist", sources[CELL], sources[KIT_CELL]),
        ("Supply", f"VDDIO {corner.vddio:g} V", f"VDD {corner.vdd:g} V"),
        ("Hold current, node low", f"{amperes(ours['sink'])} at {hold.VIL:.2f} V",
         f"{amperes(kit['sink'])} at {low:.2f} V"),
        ("Hold current, node high", f"{amperes(ours['source'])} at {hold.VIH:.2f} V",
         f"{amperes(kit['source'])} at {high:.2f} V"),
        ("Overdrive, rising sweep", amperes(ours["overdrive_rise"]), amperes(kit["overdrive_rise"])),
        ("Overdrive, falling sweep", amperes(ours["overdrive_fall"]), amperes(kit["overdrive_fall"])),
        ("Overdrive, larger", *(amperes(max(result["overdrive_rise"], result["overdrive_fall"]))
                                for result in (ours, kit))),
        ("Flip level, rising sweep", "none, S held low", f"{kit['flip_rise']:.3f} V"),
        ("Flip level, falling sweep", "none, S held high", f"{kit['flip_fall']:.3f} V"),
        ("Supply leakage, held low", amperes(ours["leakage_low"]), amperes(kit["leakage_low"])),
        ("Supply leakage, held high", amperes(ours["leakage_high"]), amperes(kit["leakage_high"])),
        ("Outline", f"{width:.2f} by {height:.2f} um, {width * height:.1f} um² (plan)",
         f"{kit_width:.2f} by {kit_height:.2f} um, {kit_width * kit_height:.2f} um² (LEF)"),
        ("Guard-ring box", box_text(area), "none (row cell)"),
    ]
    return [list(row) for row in figures]


def table(results, outlines, sources, corner):
    header_row = ["Figure", CELL, KIT_CELL]
    body = rows(results, outlines, sources, corner)
    widths = [max(len(row[column]) for row in [header_row, *body]) for column in range(len(header_row))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header_row), rule, *(line(row) for row in body), rule])


def notes(corner, refusal):
    kit_source = (f"signoff extract refused {KIT_CELL} ({refusal}), so it is simulated from the kit SPICE."
                  if refusal else f"{KIT_CELL} is simulated from its extraction by signoff extract.")
    return [
        f"Both cells were simulated at {corner.process}, {corner.temp:g} C. Currents are positive when the cell "
        f"holds its node against the driver, so it sinks on the rising sweep and sources on the falling one.",
        f"{CELL} is measured by its hold bench on its extracted netlist, with A swept from 0 to {hold.VIH:.1f} V "
        f"while S is low and from {corner.vddio:g} to {hold.VIL:.1f} V while S is high. Its hold currents are read at "
        f"the LVCMOS33 input limits. SH of {KIT_CELL} is swept from 0 to {corner.vdd:g} V and back in "
        f"{hold.STEP * 1e3:g} mV steps, and its hold currents are read at the JEDEC 1.2 V input limits "
        f"({LOW_LIMIT:g} and {HIGH_LIMIT:g} VDD). Its overdrive is the largest holding current before the current "
        f"changes sign, and the flip level is the interpolated SH level of that change. {kit_source}",
        f"The leakage is the supply current at the operating point of each held state, with the held node left to "
        f"the cell and gmin and abstol at 1e-18. The outline of {CELL} is its slice in the plan, and the guard-ring "
        f"box spans the rings of the plan. The outline of {KIT_CELL} is the SIZE of its macro in the kit LEF.",
    ]


def render(results, outlines, sources, corner, refusal=None):
    return "\n\n".join([*notes(corner, refusal), table(results, outlines, sources, corner)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} against the kit's {KIT_CELL}")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)

    try:
        corner = typical()
        kit, refusal = extract_kit(args.runs)
        sources = {CELL: "extracted", KIT_CELL: "extracted"}
        if kit is None:
            kit = kit_spice()
            sources[KIT_CELL] = "kit SPICE"
        outlines = {CELL: plan_outline(PLAN),
                    KIT_CELL: lef_size(shared.pdk_root() / KIT_LIBRARY / "lef" / "sg13g2_stdcell.lef",
                                       KIT_CELL)}
        results = {CELL: measure_ours(corner, args.runs), KIT_CELL: measure_kit(corner, kit, args.runs)}
    except AnpitchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename or 'a file'}: {error.strerror}", file=sys.stderr)
        return 1

    text = render(results, outlines, sources, corner, refusal)
    print(text, end="")
    if args.out:
        try:
            args.out.write_text(text)
        except OSError as error:
            print(f"error: cannot write {args.out} ({error.strerror})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
