#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

from anpitch import configuration
from anpitch.benches import shared
from anpitch.benches.shared import BenchError
from anpitch.errors import AnpitchError
from anpitch.layout.kit import KIT_NAME, display_path
from anpitch.views import liberty
from leveldown_compare import instance
from levelup_compare import table

RUNS = ROOT / "build" / "bench" / "core_compare"
EXTRACTED = ROOT / "build" / "extracted"
OUR_LIBERTY = ROOT / "lib" / "anp_slices_typical.lib"
STDCELLS = Path("libs.ref") / "sg13g2_stdcell"
KIT_LIBERTY = STDCELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = STDCELLS / "spice" / "sg13g2_stdcell.spice"
CORNERS = "signoff/slices_pvt.toml"
STATIC_CORNERS = ("typical", "ff_125_1v32_3v00")

# two ngspice runs at a time, because the machine is shared
WORKERS = 2


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    pins: tuple
    output: tuple = ("Y", "Y")
    isolation: str = None

    @property
    def inputs(self):
        return tuple(ours for ours, _ in self.pins)

    def kit_pin(self, pin):
        return dict((*self.pins, self.output))[pin]


PAIRS = (
    Pair("anp_iso12_x1", "sg13g2_nor2b_1", (("A", "B_N"), ("ISO", "A")), isolation="ISO"),
    Pair("anp_schmitt12_x1", "sg13g2_buf_1", (("A", "A"),), ("Y", "X")),
)

# the point of the Liberty figures, its input transition from 10 to 90 % of a linear edge
SLEW = 0.2e-9
LOAD = 10e-15
POINT_SPAN = 80.0

AXES = ("input_net_transition", "total_output_net_capacitance")
TABLES = (("cell_rise", "rise delay"), ("cell_fall", "fall delay"),
          ("rise_transition", "rise transition"), ("fall_transition", "fall transition"))

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
POWER_UNITS = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
UNIT = re.compile(r"\s*(\d+\.?\d*|\.\d+)\s*([A-Za-z]+)\s*")

# operating points with ISO high, A at these shares of VDD
LEVELS = (("low", 0.0), ("half", 0.5), ("high", 1.0))

# the default gmin alone would put more current through the off devices than they leak
STATIC_OPTIONS = "gmin=1e-18 abstol=1e-18"


def kit_liberty():
    return shared.pdk_root() / KIT_NAME / KIT_LIBERTY


def kit_spice():
    return shared.pdk_root() / KIT_NAME / KIT_SPICE


# units and thresholds

def scaled(text, units, what, where):
    found = UNIT.fullmatch(text)
    if not found or found.group(2).lower() not in units:
        raise BenchError(f"{where}: cannot read {what} {text!r}")
    return float(found.group(1)) * units[found.group(2).lower()]


def percent(top, attribute, where):
    if attribute not in top.attributes:
        raise BenchError(f"{where} has no {attribute}")
    try:
        value = float(top.attributes[attribute])
    except ValueError:
        raise BenchError(f"{where}: {attribute} is not a number") from None
    if not 0 <= value <= 100:
        raise BenchError(f"{where}: {attribute} is {value:g} %")
    return value


@dataclass(frozen=True)
class Library:
    name: str
    top: liberty.Group
    time: float
    capacitance: float
    power: float
    delay_thresholds: tuple
    slew_thresholds: tuple
    derate: float

    def index_slew(self, seconds):
        """The point's 10-90 % transition as this library's index holds it, in its time unit."""
        lower, upper = self.slew_thresholds
        return seconds * (upper - lower) / POINT_SPAN / self.derate / self.time

    def transition(self, value):
        """A table transition in seconds between this library's slew thresholds."""
        return value * self.derate * self.time


def units(top, where):
    for attribute in ("time_unit", "leakage_power_unit"):
        if attribute not in top.attributes:
            raise BenchError(f"{where} has no {attribute}")
    entries = top.complex.get("capacitive_load_unit")
    if not entries:
        raise BenchError(f"{where} has no capacitive_load_unit")
    if len(entries) != 1 or len(entries[0]) != 2:
        raise BenchError(f"{where}: cannot read capacitive_load_unit {entries!r}")
    number, unit = entries[0]
    return (scaled(top.attributes["time_unit"], TIME_UNITS, "time_unit", where),
            scaled(f"{number}{unit}", CAPACITANCE_UNITS, "capacitive_load_unit", where),
            scaled(top.attributes["leakage_power_unit"], POWER_UNITS, "leakage_power_unit", where))


def load_library(path):
    path = Path(path)
    where = display_path(path)
    if not path.is_file():
        raise BenchError(f"no Liberty file {where}")
    try:
        top = liberty.read(path)
    except AnpitchError as error:
        raise BenchError(str(error)) from None
    time, capacitance, power = units(top, where)

    delays = {edge: (percent(top, f"input_threshold_pct_{edge}", where),
                     percent(top, f"output_threshold_pct_{edge}", where)) for edge in ("rise", "fall")}
    slews = {edge: (percent(top, f"slew_lower_threshold_pct_{edge}", where),
                    percent(top, f"slew_upper_threshold_pct_{edge}", where)) for edge in ("rise", "fall")}
    if delays["rise"] != delays["fall"] or slews["rise"] != slews["fall"]:
        raise BenchError(f"{where}: its thresholds differ between rise and fall, which this bench does not convert")
    if slews["rise"][1] <= slews["rise"][0]:
        raise BenchError(f"{where}: the upper slew threshold is not above the lower")

    # Liberty's own default when the attribute is left out
    text = top.attributes.get("slew_derate_from_library", "1")
    try:
        derate = float(text)
    except ValueError:
        raise BenchError(f"{where}: slew_derate_from_library {text!r} is not a number") from None
    if not derate > 0:
        raise BenchError(f"{where}: slew_derate_from_library is {text}")
    return Library(where, top, time, capacitance, power, delays["rise"], slews["rise"], derate)


def comparable(ours, kit):
    if ours.delay_thresholds != kit.delay_thresholds:
        raise BenchError(f"the delay thresholds differ ({ours.name} {ours.delay_thresholds}, "
                         f"{kit.name} {kit.delay_thresholds}), so the delays cannot be compared")


# tables

def bracket(axis, value, what):
    """Index of the lower neighbour and the share of the way to the next."""
    tolerance = 1e-9 * (abs(axis[-1] - axis[0]) or abs(axis[0]) or 1.0)
    if not axis[0] - tolerance <= value <= axis[-1] + tolerance:
        raise BenchError(f"{what} {value:.6g} is outside the index, {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return 0, 0.0
    value = min(max(value, axis[0]), axis[-1])
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    return len(axis) - 2, 1.0


def bilinear(first, second, rows, x, y, where="table"):
    row, slew_share = bracket(first, x, f"{where}: the input transition")
    column, load_share = bracket(second, y, f"{where}: the load")

    def along(values):
        if len(second) == 1:
            return values[0]
        return values[column] + load_share * (values[column + 1] - values[column])

    if len(first) == 1:
        return along(rows[0])
    return along(rows[row]) + slew_share * (along(rows[row + 1]) - along(rows[row]))


def cell_of(library, name):
    found = library.top.first("cell", name)
    if found is None:
        raise BenchError(f"{library.name} holds no cell {name}")
    return found


def pin_of(library, cell, name):
    found = cell.first("pin", name)
    if found is None:
        raise BenchError(f"{library.name}: cell {cell.name} has no pin {name}")
    return found


def arc(library, cell, related, output):
    timings = [timing for timing in pin_of(library, cell, output).all("timing")
               if related in timing.attributes.get("related_pin", "").split()
               and timing.attributes.get("timing_type", "combinational") == "combinational"
               and "when" not in timing.attributes]
    if len(timings) != 1:
        many = "no" if not timings else f"{len(timings)} unconditional"
        raise BenchError(f"{library.name}: cell {cell.name} has {many} arcs from {related} to {output}")
    return timings[0]


def lookup(library, timing, kind, slew, load, where):
    group = timing.first(kind)
    if group is None:
        raise BenchError(f"{where} has no {kind}")
    try:
        first, second, rows = liberty.table(group)
    except AnpitchError as error:
        raise BenchError(str(error)) from None
    template = group.template.attributes if group.template else {}
    axes = (template.get("variable_1"), template.get("variable_2"))
    if axes != AXES:
        raise BenchError(f"{where} {kind}: the axes are {axes}, expected {' and '.join(AXES)}")
    return bilinear(first, second, rows, library.index_slew(slew), load / library.capacitance, f"{where} {kind}")


def arc_figures(library, cell, related, output, slew, load):
    """Delays and output transitions of one arc in seconds, the transitions between the library's thresholds."""
    where = f"{library.name}: {cell.name} {related} to {output}"
    timing = arc(library, cell, related, output)
    found = {}
    for kind, _ in TABLES:
        value = lookup(library, timing, kind, slew, load, where)
        found[kind] = library.transition(value) if kind.endswith("transition") else value * library.time
    return found


def number(library, group, attribute):
    try:
        return group.number(attribute)
    except AnpitchError:
        raise BenchError(f"{library.name}: {group.kind} {group.name} has no numeric {attribute}") from None


def pin_capacitance(library, cell, pin):
    return number(library, pin_of(library, cell, pin), "capacitance") * library.capacitance


def leakage(library, cell):
    return number(library, cell, "cell_leakage_power") * library.power


def area(library, cell):
    return number(library, cell, "area")


def liberty_figures(pair, ours, kit, slew, load):
    """Figures of each side, by row label, in SI units (areas in um²)."""
    sides = ((ours, cell_of(ours, pair.ours), lambda pin: pin),
             (kit, cell_of(kit, pair.kit), pair.kit_pin))
    rows = {}
    output = pair.output[0]
    for pin in pair.inputs:
        label = f"{pin} to {output}"
        if (pair.kit_pin(pin), pair.kit_pin(output)) != (pin, output):
            label += f" (kit {pair.kit_pin(pin)} to {pair.kit_pin(output)})"
        found = [arc_figures(library, cell, name(pin), name(output), slew, load) for library, cell, name in sides]
        for kind, text in TABLES:
            rows[f"{label}, {text}"] = [side[kind] for side in found]
    for pin in pair.inputs:
        label = f"{pin} capacitance" + ("" if pair.kit_pin(pin) == pin else f" (kit {pair.kit_pin(pin)})")
        rows[label] = [pin_capacitance(library, cell, name(pin)) for library, cell, name in sides]
    rows["Leakage"] = [leakage(library, cell) for library, cell, _ in sides]
    rows["Area"] = [area(library, cell) for library, cell, _ in sides]
    return rows


# operating points

@dataclass(frozen=True)
class Job:
    cell: str
    corner: configuration.Corner
    level: float
    folder: Path
    deck: str


def nets(pair):
    """Nodes of each side's ports, with the kit's pins on the nodes of the pins they stand for."""
    supplies = {"VDD": "vdd", "VSS": "0"}
    ours = {pin: pin.lower() for pin in (*pair.inputs, pair.output[0])} | supplies
    kit = {pair.kit_pin(pin): pin.lower() for pin in (*pair.inputs, pair.output[0])} | supplies
    return ours, kit


def static_deck(cell, netlist, line, corner, isolation, level):
    return "\n".join([
        f"* {cell} at {corner.name}, {isolation} high, A at {level:g} V",
        shared.header(corner),
        f".include {Path(netlist).resolve()}",
        f".option {STATIC_OPTIONS}",
        "",
        f"vvdd vdd 0 {corner.vdd:g}",
        f"v{isolation.lower()} {isolation.lower()} 0 {corner.vdd:g}",
        f"va a 0 {level:g}",
        line,
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vvdd)",
        ".endc",
        ".end",
    ]) + "\n"


def static_jobs(pair, netlists, corners, runs):
    jobs = []
    for (cell, netlist), nodes in zip(netlists, nets(pair)):
        if not Path(netlist).is_file():
            raise BenchError(f"no netlist {display_path(netlist)}")
        line = instance(netlist, cell, nodes)
        for corner in corners:
            for name, share in LEVELS:
                level = share * corner.vdd
                deck = static_deck(cell, netlist, line, corner, pair.isolation, level)
                jobs.append(Job(cell, corner, level, Path(runs) / cell / f"{corner.name}_{name}", deck))
    return jobs


def drawn_current(job):
    """Current that VDD gives, positive out of its source."""
    log = shared.simulate(job.folder, job.deck)
    return -shared.printed(log, "i(vvdd)")


def run_all(jobs, workers=WORKERS):
    def attempt(job):
        try:
            return drawn_current(job)
        except BenchError as error:
            return BenchError(f"{display_path(job.folder)}: {error}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(attempt, jobs))
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, Exception)]
    if failures:
        raise BenchError("\n".join(failures))
    currents = {}
    for job, current in zip(jobs, outcomes):
        currents.setdefault((job.cell, job.corner.name), {})[job.level] = current
    return currents


def largest(currents):
    """The level of A and the current of the largest magnitude. The earlier level wins a tie."""
    if not currents:
        raise BenchError("no operating point to take the largest current from")
    level = max(currents, key=lambda key: abs(currents[key]))
    return level, currents[level]


def static_corners(root=ROOT):
    try:
        found = {corner.name: corner for corner in configuration.read_corners(Path(root) / CORNERS, root)}
    except AnpitchError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in STATIC_CORNERS if name not in found]
    if missing:
        raise BenchError(f"{CORNERS} has no corner {missing[0]}")
    return [found[name] for name in STATIC_CORNERS]


def static_figures(pair, runs, workers=WORKERS):
    corners = static_corners()
    netlists = ((pair.ours, EXTRACTED / f"{pair.ours}.spice"), (pair.kit, kit_spice()))
    currents = run_all(static_jobs(pair, netlists, corners, runs), workers)
    rows = {}
    for corner in corners:
        label = f"Largest VDD current, {pair.isolation} high, {corner.process} {corner.temp:g} C {corner.vdd:g} V"
        rows[label] = [largest(currents[(cell, corner.name)]) for cell in (pair.ours, pair.kit)]
    return rows


# table

def si(value, unit):
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value / 1e-15:.3g} f{unit}"


def shown(label, value, library):
    if label.startswith("Largest"):
        level, current = value
        return f"{si(current, 'A')} at A {level:g} V"
    if label == "Leakage":
        return si(value, "W")
    if label == "Area":
        return f"{value:.4g} um²"
    if "capacitance" in label:
        return f"{value * 1e15:.2f} fF"
    if label.endswith("transition"):
        lower, upper = library.slew_thresholds
        return f"{value * 1e12:.1f} ps ({lower:g}-{upper:g} %)"
    return f"{value * 1e12:.1f} ps"


def conditions(library):
    attributes = library.top.attributes
    return f"{attributes.get('nom_temperature', '?')} C, {attributes.get('nom_voltage', '?')} V"


def notes(ours, kit, slew, load):
    return [f"Liberty figures at an input transition of {slew * 1e9:g} ns from 10 to 90 % of a linear edge "
            f"({ours.index_slew(slew) * ours.time * 1e9:.3g} ns in the slew thresholds of {ours.name}, "
            f"{kit.index_slew(slew) * kit.time * 1e9:.3g} ns in those of {kit.name}) and a load of "
            f"{load * 1e15:g} fF, interpolated bilinearly in each table. Ours are at {conditions(ours)}, "
            f"the kit's at {conditions(kit)}.",
            "The VDD currents are ngspice operating points with ISO high and A at 0, VDD/2 and VDD, on the "
            "extracted netlist of ours and on the kit's SPICE netlist, and the largest of the three is shown.",
            "sg13g2_nor2b_1 takes ISO on its A pin and A on its B_N pin."]


def render(pairs, results, missing, ours, kit, slew, load):
    body = []
    for pair in pairs:
        if pair.ours not in results:
            continue
        body.append(["Cell", pair.ours, pair.kit])
        body += [[label, shown(label, values[0], ours), shown(label, values[1], kit)]
                 for label, values in results[pair.ours].items()]
    lines = notes(ours, kit, slew, load)
    if body:
        lines += ["", table(["Figure", "Ours", "Kit"], body), "",
                  "The area of an anp cell is that of its whole slice, 80 um wide."]
    for pair in pairs:
        if pair.ours in missing:
            lines.append(f"{pair.ours} against {pair.kit} is not compared: {missing[pair.ours]}")
    return "\n".join(lines) + "\n"


def compare(pair, ours, kit, slew, load, runs, workers=WORKERS):
    rows = liberty_figures(pair, ours, kit, slew, load)
    if pair.isolation:
        rows |= static_figures(pair, runs, workers)
    return rows


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="The core-domain cells against the kit's standard cells")
    parser.add_argument("--cells", nargs="+", choices=[pair.ours for pair in PAIRS],
                        help="compare only these cells of ours (default every pair)")
    parser.add_argument("--slew", type=positive, default=SLEW * 1e9,
                        help=f"input transition in ns, 10 to 90 %% (default {SLEW * 1e9:g})")
    parser.add_argument("--load", type=positive, default=LOAD * 1e15,
                        help=f"output load in fF (default {LOAD * 1e15:g})")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs")
    args = parser.parse_args(argv)
    pairs = [pair for pair in PAIRS if not args.cells or pair.ours in args.cells]
    slew, load = args.slew * 1e-9, args.load * 1e-15

    try:
        ours = load_library(OUR_LIBERTY)
        kit = load_library(kit_liberty())
        comparable(ours, kit)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results, missing = {}, {}
    for pair in pairs:
        try:
            results[pair.ours] = compare(pair, ours, kit, slew, load, args.runs)
        except BenchError as error:
            missing[pair.ours] = str(error)
            print(f"error: {pair.ours} against {pair.kit}: {error}", file=sys.stderr)

    print(render(pairs, results, missing, ours, kit, slew, load), end="")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
