#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import klayout.db as db

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import leveldown_compare as leveldown
from anpitch.benches import margin, shared
from anpitch.configuration import PROCESSES, Corner
from anpitch.errors import AnpitchError
from anpitch.views import characterise
from leveldown_compare import BenchError, Job, amperes, box_text, plan_area, reaches, relative

RUNS = ROOT / "build" / "bench" / "levelup_compare"
EXTRACTED = ROOT / "build" / "extracted"
PLANS = ROOT / "build" / "plan"
CELLS = ("anp_up12dd_x1", "anp_up12_x1")
KIT_CELL = "sg13g2_LevelUp"
TABLE_CELLS = (*CELLS, KIT_CELL)
KIT_CONFIG = BENCHES / "levelup_kit.toml"
DECK = BENCHES / "levelup_compare.sp"
WAVES = shared.WAVES
COLUMNS = ("v(a)", "v(y)", "i(vvdd)", "i(vvddio)")
SUPPLIES = ("vdd", "vddio")
EDGES = ("rise", "fall")

# two ngspice runs at a time, because the machine is shared
WORKERS = 2

# candidate and reference of the per-point comparison
COMPARED = ("anp_up12dd_x1", "anp_up12_x1")

# conditions
TYPICAL = Corner("typical", "tt", 27.0, 1.2, 3.3, "typ")
LOAD = 20e-15
EDGE_OPTIONS = "method=gear reltol=1e-4"

# input edges, 50 ps from 10 to 90 %, so the linear ramp runs 62.5 ps from rail to rail
EDGE = 50e-12
RAMP = EDGE / 0.8
RISE_AT = 2e-9
FALL_AT = 22e-9
STOP = 42e-9
LEAD = 1e-9
STEP = 2e-12

# switching margin at the two CI corners and at both contention points of every process. The contention
# points are named in the style of signoff/slices_pvt.toml and take its res typ
CONTENTION_VDD = 1.08
CONTENTION_VDDIO = 3.6
CONTENTION_TEMPS = (-40.0, 125.0)


def contention_point(process, temp):
    label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    supplies = "_".join(f"{volts:.2f}".replace(".", "v") for volts in (CONTENTION_VDD, CONTENTION_VDDIO))
    return Corner(f"{process}_{label}_{supplies}", process, temp, CONTENTION_VDD, CONTENTION_VDDIO, "typ")


MARGIN_POINTS = (
    TYPICAL,
    Corner("slow", "ss", 125.0, 1.08, 3.0, "wcs"),
    *(contention_point(process, temp) for process in PROCESSES for temp in CONTENTION_TEMPS),
)

OUR_NETS = leveldown.OUR_NETS
KIT_NETS = {"vdd": "vdd", "iovdd": "vddio", "vss": "0", "i": "a", "o": "y"}
KIT_DOMAINS = {"i": "vdd", "i_n": "vdd", "lvld": "vddio", "lvld_n": "vddio", "o": "vddio",
               "vdd": "vdd", "iovdd": "vddio", "vss": "ground"}

# the margin deck places only ports named A and Y on the input and output, so the kit cell is
# wrapped in a subcircuit with the project's port names
WRAPPER = "kit_levelup"
WRAPPER_PORTS = {"vdd": "VDD", "iovdd": "VDDIO", "vss": "VSS", "i": "A", "o": "Y"}
WRAPPER_DOMAINS = {"A": "vdd", "Y": "vddio", "VDDIO": "vddio", "VDD": "vdd", "VSS": "ground"}


def netlist_path(cell):
    return EXTRACTED / f"{cell}.spice"


def plan_path(cell):
    return PLANS / f"{cell}.json"


# edges

def input_points(rail):
    return [(0.0, 0.0), (RISE_AT, 0.0), (RISE_AT + RAMP, rail), (FALL_AT, rail), (FALL_AT + RAMP, 0.0),
            (STOP, 0.0)]


def windows():
    """Each edge's window as (start, middle of the input edge, stop)."""
    return {True: (RISE_AT - LEAD, RISE_AT + RAMP / 2, FALL_AT - LEAD),
            False: (FALL_AT - LEAD, FALL_AT + RAMP / 2, STOP)}


# measurement

def edge(waves, rises, input_swing=TYPICAL.vdd, output_swing=TYPICAL.vddio):
    """Delay and output slew of one input edge, and the charge each supply gives in its window."""
    start, middle, stop = windows()[rises]
    reaches(waves, stop)
    found = characterise.measure_edge(waves, ["v(a)", "v(y)"], input_swing, output_swing, start, stop,
                                      rises, rises)
    charges = {supply: drawn_charge(waves, supply, start, stop) for supply in SUPPLIES}
    return {"delay": found["delay"], "slew": found["slew"], "charges": charges,
            "spans": (middle - start, stop - middle)}


def drawn_charge(waves, supply, start, stop):
    """Charge that a supply gives in [start, stop), from the current into its source's positive node."""
    reaches(waves, stop)
    name = f"i(v{supply})"
    if name not in waves:
        raise BenchError(f"the waves hold no {name}")
    return -shared.integral(waves["time"], waves[name], start, stop)


def switching_energy(charge, volts, spans, static_before, static_after):
    """Energy of one edge from one supply, less the static current of each state over its part of the window."""
    return volts * (charge - static_before * spans[0] - static_after * spans[1])


def measure_edges(path):
    waves = shared.read_waves(path, COLUMNS)
    return {"rise": edge(waves, True), "fall": edge(waves, False)}


def energies(result, rails=TYPICAL):
    """Switching energy of each edge from each supply, and their sum over one cycle."""
    found = {}
    for way, before, after in (("rise", "low", "high"), ("fall", "high", "low")):
        measured = result[way]
        for supply in SUPPLIES:
            found[f"energy_{way}_{supply}"] = switching_energy(
                measured["charges"][supply], rails.volts(supply), measured["spans"],
                result[f"{supply}_{before}"], result[f"{supply}_{after}"])
    found["energy_cycle"] = sum(found.values())
    return found


def margin_edges(path, point):
    waves = shared.read_waves(path, margin.COLUMNS)
    return (margin.edge_delay(waves, point.vdd, point.vddio, margin.RISE_AT, rises=True),
            margin.edge_delay(waves, point.vdd, point.vddio, margin.FALL_AT, rises=False))


# margin points

def delays(pair, what):
    """A (rise, fall) pair of positive, finite delays in seconds."""
    try:
        values = tuple(float(value) for value in pair)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: {pair!r} is not a pair of delays") from None
    if len(values) != len(EDGES) or not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"{what}: {pair!r} is not a pair of delays")
    return values


def margin_at(result, cell, point):
    try:
        pair = result[f"margin_{point.name}"]
    except KeyError:
        raise BenchError(f"{cell} has no margin at {point.name}") from None
    return delays(pair, f"{cell} at {point.name}")


def margins(result, cell, points=MARGIN_POINTS):
    return {point.name: margin_at(result, cell, point) for point in points}


def slowest(found, way):
    """Name and delay of the point whose edge of one way is slowest. The earlier point wins a tie."""
    if not found:
        raise BenchError(f"no margin point to take the slowest {way} from")
    index = EDGES.index(way)
    values = {name: delays(pair, name)[index] for name, pair in found.items()}
    name = max(values, key=values.get)
    return name, values[name]


def edges_not_faster(candidate, reference):
    """Edges on which the candidate's delay is not below the reference's."""
    ours, theirs = delays(candidate, "candidate"), delays(reference, "reference")
    return [way for way, mine, other in zip(EDGES, ours, theirs) if not mine < other]


def faster_on_both(candidate, reference):
    return not edges_not_faster(candidate, reference)


# netlists

def extract_kit(runs):
    return leveldown.extract_kit(runs, KIT_CONFIG, KIT_CELL)


def kit_spice(runs):
    """A copy of the kit's io netlist with sub! on ground."""
    return leveldown.kit_netlist(Path(runs) / "kit_spice")


def wrapper(netlist, cell=KIT_CELL):
    ports = shared.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(WRAPPER_PORTS):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, expected {' '.join(WRAPPER_PORTS)}")
    return "\n".join([f".subckt {WRAPPER} {' '.join(WRAPPER_DOMAINS)}",
                      f"xkit {' '.join(WRAPPER_PORTS[port] for port in ports)} {cell}",
                      f".ends {WRAPPER}"])


def read_netlist(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {relative(path)} ({error.strerror})") from None


# decks

def header(point):
    return shared.header(point)


def substitute(cell, netlist, line, what, **values):
    common = {"what": what, "cell": cell, "netlist": Path(netlist).resolve(), "instance": line,
              "corner": TYPICAL.process, "resistors": TYPICAL.res, "temp": f"{TYPICAL.temp:g}",
              "vdd": f"{TYPICAL.vdd:g}", "vddio": f"{TYPICAL.vddio:g}", "load": f"{LOAD:g}"}
    return Template(DECK.read_text()).substitute(common | values)


def margin_jobs(cell, text, domains, bench_of, folder):
    jobs = []
    try:
        weakened, _ = margin.weakened(text, cell, domains)
        for point in MARGIN_POINTS:
            deck = margin.deck(bench_of(point), weakened)
            jobs.append(Job(cell, f"margin_{point.name}", folder / f"margin_{point.name}", deck))
    except AnpitchError as error:
        raise BenchError(f"{cell}: {error}") from None
    return jobs


def edge_deck(cell, netlist, line):
    return substitute(cell, netlist, line, "delays and switching energy", options=EDGE_OPTIONS,
                      input=shared.pwl(input_points(TYPICAL.vdd)),
                      control="\n".join(shared.transient_control(STEP / 2, STOP, STEP, COLUMNS)))


def static_deck(cell, netlist, line, level):
    return substitute(cell, netlist, line, f"static supply currents with A at {level:g} V",
                      options=leveldown.STATIC_OPTIONS, input=f"{level:g}",
                      control="\n".join([".control", "set num_threads=1", "op", "print i(vvddio) i(vvdd)",
                                         ".endc", ".end"]))


def decks(cell, netlist, line, runs, bench_of, domains, extra=""):
    folder = Path(runs) / cell
    jobs = [Job(cell, "edge", folder / "edge", edge_deck(cell, netlist, line))]
    for name, level in (("low", 0.0), ("high", TYPICAL.vdd)):
        jobs.append(Job(cell, name, folder / f"static_{name}", static_deck(cell, netlist, line, level)))
    return jobs + margin_jobs(cell, read_netlist(netlist) + extra, domains, bench_of, folder)


def our_bench(cell, netlist):
    def bench_of(point):
        return shared.load_bench(cell, point, header(point), netlist)
    return bench_of


def kit_bench(netlist):
    def bench_of(point):
        return shared.Bench(WRAPPER, list(WRAPPER_DOMAINS), WRAPPER_DOMAINS, header(point), Path(netlist),
                                point.name, point.vdd, point.vddio)
    return bench_of


def our_jobs(cell, runs):
    netlist = netlist_path(cell)
    bench_of = our_bench(cell, netlist)
    return decks(cell, netlist, leveldown.instance(netlist, cell, OUR_NETS), runs, bench_of,
                 bench_of(TYPICAL).domains)


# runs

def run(job):
    try:
        log = leveldown.simulate(job.folder, job.deck)
        if job.kind == "edge":
            return measure_edges(job.folder / WAVES)
        if job.kind.startswith("margin_"):
            point = next(point for point in MARGIN_POINTS if job.kind == f"margin_{point.name}")
            return {job.kind: margin_edges(job.folder / margin.WAVES, point)}
        return {f"{supply}_{job.kind}": current for supply, current in leveldown.supply_currents(log).items()}
    except (AnpitchError, OSError) as error:
        raise BenchError(f"{relative(job.folder)}: {error}") from None


def run_all(jobs, workers=WORKERS):
    def attempt(job):
        try:
            return run(job)
        except BenchError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(attempt, jobs))
    failures = [outcome for outcome in outcomes if isinstance(outcome, Exception)]
    if failures:
        raise BenchError("\n".join(str(failure) for failure in failures))
    results = {}
    for job, outcome in zip(jobs, outcomes):
        results.setdefault(job.cell, {}).update(outcome)
    for result in results.values():
        result.update(energies(result))
    return results


# areas

def gds_box(gds, cell=KIT_CELL):
    """Width and height of the cell's bounding box in the GDS, in um."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BenchError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise BenchError(f"{Path(gds).name} has no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.area() <= 0:
        raise BenchError(f"{cell} is empty in {Path(gds).name}")
    return box.width(), box.height()


def outline_text(area):
    """Takes a plan's Area or the kit cell's width and height in the GDS."""
    if isinstance(area, leveldown.Area):
        return f"{area.outline:.1f} um² (plan)"
    width, height = area
    return f"{width * height:.1f} um² ({width:.2f} by {height:.2f} um, GDS box)"


def ring_text(area):
    return box_text(area) if isinstance(area, leveldown.Area) else "no guard ring"


# tables

def joules(value):
    femto = value * 1e15
    return f"{femto:.0f} fJ" if abs(femto) >= 100 else f"{femto:.3g} fJ"


def nanoseconds(value):
    return f"{value * 1e9:.3f}"


def rows(results, areas, sources, cells=TABLE_CELLS):
    def each(text):
        return [text(cell, results[cell]) for cell in cells]

    figures = [["Netlist", *each(lambda cell, result: sources[cell])]]
    for way, sense in (("rise", "Rise"), ("fall", "Fall")):
        figures.append([f"{sense} delay", *each(lambda cell, result: f"{result[way]['delay'] * 1e12:.0f} ps")])
    for way, sense in (("rise", "Rise"), ("fall", "Fall")):
        figures.append([f"{sense} slew", *each(lambda cell, result: f"{result[way]['slew'] * 1e12:.0f} ps")])
    for supply in SUPPLIES:
        for level in ("low", "high"):
            figures.append([f"{supply.upper()} current, A {level}",
                            *each(lambda cell, result: amperes(result[f"{supply}_{level}"]))])
    for way, sense in (("rise", "rising"), ("fall", "falling")):
        for supply in SUPPLIES:
            figures.append([f"Energy from {supply.upper()}, A {sense}",
                            *each(lambda cell, result: joules(result[f"energy_{way}_{supply}"]))])
    figures += [
        ["Energy per cycle", *each(lambda cell, result: joules(result["energy_cycle"]))],
        ["Outline area", *each(lambda cell, result: outline_text(areas[cell]))],
        ["Guard-ring box", *each(lambda cell, result: ring_text(areas[cell]))],
    ]
    return figures


def conditions(point):
    return f"{point.process}, {point.temp:g} C, {point.vdd:g}/{point.vddio:.1f} V, res {point.res}"


def margin_rows(results, cells=TABLE_CELLS, points=MARGIN_POINTS):
    found = {cell: margins(results[cell], cell, points) for cell in cells}
    body = [[point.name, conditions(point),
             *(" / ".join(nanoseconds(value) for value in found[cell][point.name]) for cell in cells)]
            for point in points]
    for way in EDGES:
        picked = [slowest(found[cell], way) for cell in cells]
        body.append([f"Slowest {way}", "", *(f"{nanoseconds(value)} at {name}" for name, value in picked)])
    return body


def comparison_lines(results, pair=COMPARED, points=MARGIN_POINTS):
    candidate, reference = pair
    for cell in pair:
        if cell not in results:
            raise BenchError(f"no results of {cell} to compare")
    lines = []
    for point in points:
        ours = margin_at(results[candidate], candidate, point)
        theirs = margin_at(results[reference], reference, point)
        missed = edges_not_faster(ours, theirs)
        if not missed:
            lines.append(f"{point.name}: {candidate} is faster than {reference} on both edges")
            continue
        detail = ", ".join(f"{way} {nanoseconds(ours[EDGES.index(way)])} against "
                           f"{nanoseconds(theirs[EDGES.index(way)])} ns" for way in missed)
        lines.append(f"{point.name}: {candidate} is not faster than {reference} on both edges ({detail})")
    return lines


def table(header_row, body):
    widths = [max(len(row[column]) for row in [header_row, *body]) for column in range(len(header_row))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header_row), rule, *(line(row) for row in body), rule])


def notes(refusal):
    lines = [f"{TYPICAL.process}, {TYPICAL.temp:g} C, VDD {TYPICAL.vdd:g} V, VDDIO {TYPICAL.vddio:g} V, "
             f"Y loaded by {LOAD * 1e15:g} fF, A edges of {EDGE * 1e12:g} ps (10 to 90 %). {' and '.join(CELLS)} "
             f"are simulated from build/extracted, and their areas are read from build/plan."]
    if refusal:
        lines.append(f"signoff extract refused {KIT_CELL} ({refusal}), so it is simulated from the kit SPICE.")
    return lines


def margin_notes():
    return [f"Margins in ns, rise / fall from A at 50 % to Y at 90 % / 10 % of VDDIO, each from the settled "
            f"opposite state, with the pull-downs at {margin.SCALE:g} of their width and Y loaded by "
            f"{margin.LOAD * 1e15:g} fF."]


def render(results, areas, sources, refusal=None):
    figures = table(["Figure", *TABLE_CELLS], rows(results, areas, sources))
    points = table(["Point", "Conditions", *TABLE_CELLS], margin_rows(results))
    return "\n".join([*notes(refusal), "", figures, "", *margin_notes(), "", points, "",
                      *comparison_lines(results)]) + "\n"


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{', '.join(CELLS)} against the kit's {KIT_CELL}")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs")
    parser.add_argument("--out", type=Path, help="also write the tables to this file")
    parser.add_argument("--workers", type=positive, default=WORKERS,
                        help=f"ngspice runs at a time, one thread each (default {WORKERS})")
    args = parser.parse_args(argv)

    try:
        jobs = [job for cell in CELLS for job in our_jobs(cell, args.runs)]
        kit, refusal = extract_kit(args.runs)
        if kit is None:
            kit = kit_spice(args.runs)
            sources = {KIT_CELL: "kit SPICE"}
        else:
            sources = {KIT_CELL: "extracted"}
        sources |= {cell: "extracted" for cell in CELLS}
        extra = "\n" + wrapper(kit) + "\n"
        jobs += decks(KIT_CELL, kit, leveldown.instance(kit, KIT_CELL, KIT_NETS), args.runs, kit_bench(kit),
                      KIT_DOMAINS, extra)

        gds = shared.pdk_root() / leveldown.KIT_LIBRARY / "gds" / "sg13g2_io.gds"
        areas = {cell: plan_area(plan_path(cell)) for cell in CELLS} | {KIT_CELL: gds_box(gds)}
        results = run_all(jobs, args.workers)
        text = render(results, areas, sources, refusal)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(text, end="")
    if args.out:
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
