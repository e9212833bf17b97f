#!/usr/bin/env python3
import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import klayout.db as db

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch.benches import shared
from anpitch.benches.shared import BenchError, crossings, read_waves, value_at
from anpitch.errors import AnpitchError
from anpitch.views import characterise
from anpitch.layout.geometry import LAYERS
from anpitch.layout.kit import KIT_NAME

RUNS = ROOT / "build" / "bench" / "leveldown_compare"
CELL = "anp_down33_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PLAN = ROOT / "build" / "plan" / f"{CELL}.json"
KIT_CELL = "sg13g2_LevelDown"
PROTECTION = "sg13g2_SecondaryProtection"
KIT_LIBRARY = Path(KIT_NAME) / "libs.ref" / "sg13g2_io"
WAVES = "waves.txt"
WORKERS = 4

# conditions
CORNER = "tt"
RESISTORS = "typ"
TEMP = 27.0
VDD = 1.2
VDDIO = 3.3
LOAD = 10e-15

# the transient runs keep the input 0.1 V inside the rails, because the kit's antenna diode models
# are discontinuous at a junction bias of -3 n Vt (-78 mV) and ngspice stops when one crosses it
LOW = 0.1
HIGH = 3.2

# threshold ramp in V/s. The kit's hv inverter on VDD is in weak inversion at its threshold and lags
# the 10 mV per 40 ns of the threshold bench by 10 mV, which would read as hysteresis
RAMP_RATE = 2.5e3
RAMP_HOLD = 1e-6
RAMP_STEP = 0.4e-6

# delay edges, 10 to 90 % of the swing
EDGE = 0.5e-9
RISE_AT = 5e-9
FALL_AT = 20e-9
EDGE_STOP = 30e-9
EDGE_STEP = 2e-12

# the default gmin alone puts 3.3 pA across every reverse-biased kit diode at 3.3 V
STATIC_OPTIONS = "gmin=1e-18 abstol=1e-18"

OUR_NETS = {"A": "a", "Y": "y", "VDDIO": "vddio", "VDD": "vdd", "VSS": "0"}
KIT_NETS = {"vdd": "vdd", "vss": "0", "iovdd": "vddio", "iovss": "0", "pad": "a", "core": "y"}


@dataclass(frozen=True)
class Area:
    device: float
    box: tuple
    outline: float
    rings: int
    protection: float = None
    outline_from: str = "plan"

    @property
    def box_area(self):
        return (self.box[2] - self.box[0]) * (self.box[3] - self.box[1])


@dataclass(frozen=True)
class Job:
    cell: str
    kind: str
    folder: Path
    deck: str


# ramp and edges

def ramp_times():
    span = (HIGH - LOW) / RAMP_RATE
    bottom_end = RAMP_HOLD
    top_start = bottom_end + span
    top_end = top_start + RAMP_HOLD
    bottom_start = top_end + span
    return {"bottom_end": bottom_end, "top_start": top_start, "top_end": top_end, "bottom_start": bottom_start,
            "stop": bottom_start + RAMP_HOLD}


def edge_tau():
    return EDGE / (2 * math.atanh(0.8))


def windows():
    middle = (RISE_AT + FALL_AT) / 2
    return {True: (0.0, middle), False: (middle, EDGE_STOP)}


# measurement

def reaches(waves, stop):
    last = waves["time"][-1]
    if last < stop * (1 - 1e-9):
        raise BenchError(f"the run ends at {last * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")


def threshold(waves, half, start, stop, rising):
    """Input level at the first crossing of half by the output in [start, stop)."""
    way = "rising" if rising else "falling"
    reaches(waves, stop)
    times = waves["time"]
    found = crossings(times, waves["v(y)"], half, start, stop)
    if not found:
        raise BenchError(f"Y never crosses {half:g} V on the {way} sweep")
    at, direction = found[0]
    if direction != (1 if rising else -1):
        raise BenchError(f"Y first crosses {half:g} V against the input on the {way} sweep, "
                         f"at {at * 1e9:.4g} ns")
    return value_at(times, waves["v(a)"], at)


def delay(waves, rising, input_swing=VDDIO, output_swing=VDD):
    """From A at half of input_swing to Y at half of output_swing, for the input edge in its window."""
    start, stop = windows()[rising]
    reaches(waves, stop)
    edge = characterise.measure_edge(waves, ["v(a)", "v(y)"], input_swing, output_swing, start, stop,
                                     rising, rising)
    return edge["delay"]


def supply_currents(text):
    """Currents drawn from VDDIO and VDD, from the printed operating point."""
    return {supply: -shared.printed(text, f"i(v{supply})") for supply in ("vddio", "vdd")}


# areas

def plan_area(path):
    path = Path(path)
    try:
        plan = json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the plan {path.name} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path.name} is not JSON ({error.msg}, line {error.lineno})") from None
    try:
        outline = float(plan["width"]) * float(plan["height"])
        rings = [item for item in plan["primitives"] if item.get("type") == "ring"]
    except (KeyError, TypeError, ValueError, AttributeError):
        raise BenchError(f"{path.name} has no width, height or primitives list") from None
    if not rings:
        raise BenchError(f"{path.name} holds no guard ring")

    boxes = []
    for number, ring in enumerate(rings, start=1):
        box = ring.get("bbox")
        try:
            box = tuple(float(value) for value in box)
        except (TypeError, ValueError):
            raise BenchError(f"{path.name}: ring {number} has no numeric bbox") from None
        if len(box) != 4 or not all(math.isfinite(value) for value in box) or box[2] <= box[0] or box[3] <= box[1]:
            raise BenchError(f"{path.name}: ring {number} has the bbox {list(box)}")
        boxes.append(box)
    if outline <= 0:
        raise BenchError(f"{path.name}: the outline is {outline:g} um2")

    device = sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes)
    union = (min(box[0] for box in boxes), min(box[1] for box in boxes),
             max(box[2] for box in boxes), max(box[3] for box in boxes))
    return Area(device, union, outline, len(boxes))


def lef_size(lef, cell):
    """Width and height of the macro's SIZE, or None when the LEF has no such macro."""
    try:
        text = Path(lef).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {lef} ({error.strerror})") from None
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    if not macro:
        return None
    size = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1))
    if not size:
        raise BenchError(f"{Path(lef).name}: macro {cell} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise BenchError(f"{Path(lef).name}: cannot read the SIZE of {cell}") from None


def lef_outline(lef, cell):
    """Area of the macro's SIZE, or None when the LEF has no such macro."""
    size = lef_size(lef, cell)
    return size[0] * size[1] if size else None


def kit_area(gds, lef, cell=KIT_CELL, protection=PROTECTION):
    """Activ boxes of the guard rings, plus one box around the Activ that no ring holds."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BenchError(f"cannot read {gds}: {error}") from None
    for name in (cell, protection):
        if not layout.has_cell(name):
            raise BenchError(f"{Path(gds).name} has no cell {name}")
    top = layout.cell(cell)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    if activ.is_empty():
        raise BenchError(f"{cell} has no Activ")

    rings = [polygon.bbox() for polygon in activ.each() if polygon.holes()]
    if not rings:
        raise BenchError(f"{cell} has no Activ guard ring")
    loose = db.Box()
    for polygon in activ.each():
        box = polygon.bbox()
        if not polygon.holes() and not any(box.inside(ring) for ring in rings):
            loose += box

    def microns(box):
        return box.to_dtype(layout.dbu).area()

    device = sum(microns(ring) for ring in rings) + (microns(loose) if not loose.empty() else 0.0)
    union = activ.bbox().to_dtype(layout.dbu)
    outline = lef_outline(lef, cell)
    return Area(device, (union.left, union.bottom, union.right, union.top),
                top.dbbox().area() if outline is None else outline, len(rings),
                layout.cell(protection).dbbox().area(), "GDS" if outline is None else "LEF")


# decks

def extract_kit(runs, config, cell):
    """The kit cell as signoff extracts it, or None and signoff's reason when it refuses the cell."""
    folder = Path(runs).resolve() / "kit_extract"
    netlist = folder / f"{cell}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", relative(config), cell, "--out", str(folder / "signoff"),
               "--to", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("signoff is not on PATH, so the kit cell cannot be extracted") from None
    (folder / "extract.log").write_text(done.stdout)
    said = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    last = said[-1] if said else "nothing"

    # exit 1 is a failed match, so the kit SPICE is simulated instead. Any other exit is an error of the run
    if done.returncode == 1:
        return None, last
    if done.returncode != 0:
        raise BenchError(f"signoff extract stopped with exit {done.returncode}: {last}")
    if not netlist.is_file():
        raise BenchError(f"signoff extract passed but wrote no {relative(netlist)}")
    return netlist, None


def instance(netlist, cell, nets):
    ports = shared.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(nets):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, expected {' '.join(nets)}")
    return f"xdut {' '.join(nets[port] for port in ports)} {cell}"


def kit_netlist(folder):
    """A copy of the kit's io netlist with the floating sub! of its resistors on ground."""
    source = shared.pdk_root() / KIT_LIBRARY / "spice" / "sg13g2_io.spi"
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {source} ({error.strerror})") from None
    for name in (KIT_CELL, PROTECTION):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise BenchError(f"{source.name} holds no subcircuit {name}")

    # sub! is local to each subcircuit and tied to nothing, which gives ngspice a singular matrix
    patched = re.sub(r"(?<=\s)sub!(?=\s)", "0", text)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / source.name
    target.write_text(patched)
    return target


def conditions():
    return {"corner": CORNER, "resistors": RESISTORS, "temp": f"{TEMP:g}", "vdd": f"{VDD:g}",
            "vddio": f"{VDDIO:g}", "load": f"{LOAD:g}", "waves": WAVES}


def decks(cell, netlist, line, runs):
    common = conditions() | {"cell": cell, "netlist": Path(netlist).resolve(), "instance": line}
    ramp = Template((BENCHES / "leveldown_ramp.sp").read_text()).substitute(
        common, low=f"{LOW:g}", high=f"{HIGH:g}", step=f"{RAMP_STEP:g}",
        **{name: f"{value:.7g}" for name, value in ramp_times().items()})
    edge = Template((BENCHES / "leveldown_edge.sp").read_text()).substitute(
        common, low=f"{LOW:g}", swing=f"{HIGH - LOW:g}", rise=f"{RISE_AT:g}", fall=f"{FALL_AT:g}",
        tau=f"{edge_tau():.6g}", step=f"{EDGE_STEP:g}", stop=f"{EDGE_STOP:g}")
    static = Template((BENCHES / "leveldown_static.sp").read_text())
    folder = Path(runs) / cell
    jobs = [Job(cell, "ramp", folder / "ramp", ramp), Job(cell, "edge", folder / "edge", edge)]
    for name, level in (("low", 0.0), ("high", VDDIO)):
        text = static.substitute(common, level=f"{level:g}", options=STATIC_OPTIONS)
        jobs.append(Job(cell, name, folder / f"static_{name}", text))
    return jobs


# runs

def simulate(folder, deck):
    text = shared.simulate(folder, deck)

    # ngspice goes on after a singular matrix, which the kit netlist gives while sub! floats
    if re.search(r"(?i)singular matrix", text):
        raise BenchError("ngspice reported a singular matrix, see ngspice.log")
    return text


def run(job):
    try:
        log = simulate(job.folder, job.deck)
        if job.kind == "ramp":
            times = ramp_times()
            waves = read_waves(job.folder / WAVES, ["v(a)", "v(y)"])
            return {"vt_plus": threshold(waves, VDD / 2, 0.0, times["top_end"], True),
                    "vt_minus": threshold(waves, VDD / 2, times["top_end"], times["stop"], False)}
        if job.kind == "edge":
            waves = read_waves(job.folder / WAVES, ["v(a)", "v(y)"])
            return {"rise": delay(waves, True), "fall": delay(waves, False)}
        return {f"{supply}_{job.kind}": current for supply, current in supply_currents(log).items()}
    except (AnpitchError, OSError) as error:
        raise BenchError(f"{relative(job.folder)}: {error}") from None


def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def run_all(jobs):
    def attempt(job):
        try:
            return run(job)
        except BenchError as error:
            return error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(attempt, jobs))
    failures = [outcome for outcome in outcomes if isinstance(outcome, Exception)]
    if failures:
        raise BenchError("\n".join(str(failure) for failure in failures))
    results = {}
    for job, outcome in zip(jobs, outcomes):
        results.setdefault(job.cell, {}).update(outcome)
    return results


# table

def amperes(value):
    for scale, unit in ((1, "A"), (1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return "below 1 fA"


def box_text(area):
    width, height = area.box[2] - area.box[0], area.box[3] - area.box[1]
    return f"{area.box_area:.1f} um² ({width:.2f} by {height:.2f} um)"


def rows(results, areas):
    figures = [
        ("Vt+", lambda cell: f"{results[cell]['vt_plus']:.3f} V"),
        ("Vt-", lambda cell: f"{results[cell]['vt_minus']:.3f} V"),
        ("Hysteresis", lambda cell: f"{(results[cell]['vt_plus'] - results[cell]['vt_minus']) * 1e3:.0f} mV"),
        ("Rise delay", lambda cell: f"{results[cell]['rise'] * 1e12:.0f} ps"),
        ("Fall delay", lambda cell: f"{results[cell]['fall'] * 1e12:.0f} ps"),
        ("VDDIO current, input low", lambda cell: amperes(results[cell]["vddio_low"])),
        ("VDDIO current, input high", lambda cell: amperes(results[cell]["vddio_high"])),
        ("VDD current, input low", lambda cell: amperes(results[cell]["vdd_low"])),
        ("VDD current, input high", lambda cell: amperes(results[cell]["vdd_high"])),
        ("Device area", lambda cell: f"{areas[cell].device:.1f} um²"),
        ("Device bounding box", lambda cell: box_text(areas[cell])),
        ("Outline area", lambda cell: f"{areas[cell].outline:.1f} um²"),
        ("Secondary protection", lambda cell: "none" if areas[cell].protection is None
         else f"{areas[cell].protection:.1f} um² of the outline"),
    ]
    return [[name, *(text(cell) for cell in (CELL, KIT_CELL))] for name, text in figures]


def table(results, areas):
    header = ["Figure", CELL, KIT_CELL]
    body = rows(results, areas)
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in body), rule])


def notes(areas):
    ramp = f"{RAMP_RATE * 1e-6 * 1e3:g} mV per us"
    if areas[KIT_CELL].outline_from == "LEF":
        outline = f"The outline of {KIT_CELL} is the SIZE of its macro in the kit LEF."
    else:
        outline = f"The kit LEF has no {KIT_CELL}, so its outline is the bounding box of the cell in the kit GDS."
    return [
        f"Both cells were simulated at {CORNER}, {TEMP:g} C, VDD {VDD:g} V and VDDIO {VDDIO:g} V, "
        f"with Y loaded by {LOAD * 1e15:g} fF. The thresholds are the input levels at which Y first "
        f"crosses {VDD / 2:g} V on a ramp of A from {LOW:g} to {HIGH:g} V and back at {ramp}. The delays "
        f"run from A at {VDDIO / 2:g} V to Y at {VDD / 2:g} V for a tanh edge of A between the same levels, "
        f"{EDGE * 1e9:g} ns from 10 to 90 %. The static currents are operating points with A at 0 V "
        f"and at {VDDIO:g} V.",
        f"anp_down33_x1 is simulated from its extracted netlist. {KIT_CELL} is simulated from the kit's "
        f"own SPICE netlist (sg13g2_io.spi), because sign-off cannot extract a cell whose vss and iovss "
        f"share the substrate. Its vss and iovss are both on ground, and the floating sub! node of its "
        f"secondary protection is tied to ground in a copy of the netlist. A stays {LOW:g} V inside "
        f"the rails in the transient runs because the kit's antenna diode models stop ngspice when "
        f"their junction bias crosses -78 mV.",
        f"The device area of anp_down33_x1 is the sum of the guard-ring boxes of its plan, which include "
        f"the rings' wells and thick oxide, and its outline is the slice. {outline} Its device area is "
        f"the sum of the Activ boxes of its {areas[KIT_CELL].rings} guard rings and of one box around the "
        f"Activ that no ring holds. The rings are those of the secondary protection, and the Activ outside "
        f"them is that of the two inverters, which lie between two substrate-tap strips.",
    ]


def render(results, areas):
    return "\n\n".join([*notes(areas), table(results, areas)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} against the kit's {KIT_CELL}")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)

    try:
        kit = kit_netlist(args.runs)
        jobs = decks(CELL, NETLIST, instance(NETLIST, CELL, OUR_NETS), args.runs)
        jobs += decks(KIT_CELL, kit, instance(kit, KIT_CELL, KIT_NETS), args.runs)
        library = shared.pdk_root() / KIT_LIBRARY
        areas = {CELL: plan_area(PLAN),
                 KIT_CELL: kit_area(library / "gds" / "sg13g2_io.gds", library / "lef" / "sg13g2_io.lef")}
        results = run_all(jobs)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = render(results, areas)
    print(text, end="")
    if args.out:
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
