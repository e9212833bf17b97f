#!/usr/bin/env python3
import argparse
import ast
import operator
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch.benches import margin, shared, static
from anpitch.benches.shared import BenchError
from anpitch.configuration import Corner
from anpitch.errors import AnpitchError

LIBRARY = BENCHES / "up12dd_candidates.sp"
RUNS = ROOT / "build" / "bench" / "up12dd_candidates"
WAVES = "waves.txt"
LOAD = 20e-15
SCALE = margin.SCALE
LARGEST_STEP = 10e-12

# candidate label, subcircuit and its instance parameters
CANDIDATES = (
    ("plain", "plain", {}),
    ("printed", "printed", {}),
    ("gated 0.8/0.5, loads 0.4/0.5", "gated", {"wgate": 0.8e-6, "lload": 0.5e-6}),
    ("gated 0.8/0.5, loads 1/0.5", "gated", {"wgate": 0.8e-6, "wload": 1e-6, "lload": 0.5e-6}),
    ("follower 0.5/0.6", "follower", {"wfollow": 0.5e-6}),
    ("follower 1/0.6", "follower", {"wfollow": 1e-6}),
    ("gated and follower", "both", {"wgate": 0.8e-6, "lload": 0.5e-6, "wfollow": 1e-6}),
    ("held", "held", {}),
    ("held, inverters 2u", "held", {"wp": 2e-6}),
    ("held, latch 0.3/2", "held", {"llatch": 2e-6}),
    ("held and follower 0.5/0.6", "held_follower", {}),
    ("crossed 0.3/0.6", "crossed", {"wlatch": 0.3e-6}),
    ("crossed 0.6/0.6", "crossed", {}),
    ("crossed 1.2/0.6", "crossed", {"wlatch": 1.2e-6}),
)

# every process at the contention points, the typical corner and the slow CI corner
POINTS = (
    Corner("typical", "tt", 27.0, 1.2, 3.3, "typ"),
    Corner("slow", "ss", 125.0, 1.08, 3.0, "wcs"),
    *(Corner(f"{process}_{'cold' if temp < 0 else 'hot'}", process, temp, 1.08, 3.6, "typ")
      for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 125.0)),
)


@dataclass(frozen=True)
class Result:
    rise: float
    fall: float
    vddio_low: float
    vddio_high: float
    vdd_low: float
    vdd_high: float
    failure: str = ""

    @property
    def vddio(self):
        return max(self.vddio_low, self.vddio_high)

    @property
    def vdd(self):
        return max(self.vdd_low, self.vdd_high)


# sizes

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
SUFFIXES = {"u": 1e-6, "n": 1e-9}


def evaluate(text, names):
    """A size such as 0.4u or {5e-6*pd_scale}, with the names of the instance and pd_scale at 1."""
    text = text.strip("{}")
    text = re.sub(r"(\d+(?:\.\d*)?)([un])\b", lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]})", text)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise BenchError(f"cannot read the size {text!r}")

    try:
        return value(ast.parse(text, mode="eval").body)
    except SyntaxError:
        raise BenchError(f"cannot read the size {text!r}") from None


def subcircuits(text):
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, body = words[1], []
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            found[name] = (defaults, body)
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            body.append(words)
    return found


def gate_area(text, name, parameters):
    """Sum of W times L over the devices of a subcircuit and those it instantiates, in um2."""
    circuits = subcircuits(text)
    if name not in circuits:
        raise BenchError(f"no subcircuit {name}")
    defaults, body = circuits[name]
    names = {key: evaluate(value, {}) for key, value in defaults.items()} | dict(parameters) | {"pd_scale": 1.0}
    area = 0.0
    for words in body:
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if "w" in sizes and "l" in sizes:
            area += evaluate(sizes["w"], names) * evaluate(sizes["l"], names) * 1e12
        elif model in circuits:
            area += gate_area(text, model, {key: evaluate(value, names) for key, value in sizes.items()})
        else:
            raise BenchError(f"{name}: cannot size {' '.join(words)}")
    return area


# decks

def header(point, title):
    return [f"* {title}",
            shared.models(point),
            f".temp {point.temp:g}",
            f".include {LIBRARY}",
            ""]


def instance(subcircuit, parameters):
    sizes = " ".join(f"{key}={value:g}" for key, value in parameters.items())
    return f"xdut a y vdd vddio 0 {subcircuit} {sizes}".rstrip()


def edge_deck(point, subcircuit, parameters):
    wave = " ".join(f"{when:.6g} {volts:g}" for when, volts in margin.input_points(point.vdd))
    lines = header(point, f"{subcircuit} at {point.name}, pull-downs at {SCALE:g} of their width")
    lines += [f".param pd_scale={SCALE:g}",
              f"v_vdd vdd 0 {point.vdd:g}",
              f"v_vddio vddio 0 {point.vddio:g}",
              f"va a 0 pwl({wave})",
              instance(subcircuit, parameters),
              f"cload y 0 {LOAD:g}",
              ".option method=gear reltol=1e-4",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"tran {LARGEST_STEP / 10:g} {margin.STOP:.7g} 0 {LARGEST_STEP:g}",
              f"wrdata {WAVES} v(a) v(y)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def static_deck(point, subcircuit, parameters):
    wave = " ".join(f"{when:.6g} {volts:g}" for when, volts in static.input_points(point.vdd))
    lines = header(point, f"{subcircuit} at {point.name}, held states at drawn width")
    lines += [".param pd_scale=1",
              f"v_vdd vdd 0 {point.vdd:g}",
              f"v_vddio vddio 0 {point.vddio:g}",
              f"va a 0 pwl({wave})",
              instance(subcircuit, parameters),
              f".option method=gear reltol=1e-4 abstol={shared.ABSTOL:g}",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"tran {static.EDGE / 10:g} {static.STOP:.7g} 0 {static.LARGEST_STEP:g}",
              f"wrdata {WAVES} {' '.join(static.COLUMNS)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# measurement

def run(label, subcircuit, parameters, point, runs=RUNS):
    folder = runs / re.sub(r"\W+", "_", label).strip("_") / point.name
    try:
        shared.simulate(folder / "edges", edge_deck(point, subcircuit, parameters))
        waves = shared.read_waves(folder / "edges" / WAVES, ("v(a)", "v(y)"))
        shared.simulate(folder / "static", static_deck(point, subcircuit, parameters))
        held = shared.read_waves(folder / "static" / WAVES, static.COLUMNS)
    except BenchError as error:
        raise BenchError(f"{label} at {point.name}: {error}") from None
    currents = static.currents(held, point.vdd)
    try:
        rise = margin.edge_delay(waves, point.vdd, point.vddio, margin.RISE_AT, rises=True)
        fall = margin.edge_delay(waves, point.vdd, point.vddio, margin.FALL_AT, rises=False)
        failure = ""
    except margin.MarginError as error:
        rise, fall, failure = float("nan"), float("nan"), str(error)
    return Result(rise, fall, currents["vddio"].low, currents["vddio"].high, currents["vdd"].low,
                  currents["vdd"].high, failure)


def slowest(results, edge):
    """The largest delay of one edge over the points where both edges were measured, with its point."""
    measured = {name: result for name, result in results.items() if not result.failure}
    if not measured:
        return float("nan"), "none"
    name, result = max(measured.items(), key=lambda item: getattr(item[1], edge))
    return getattr(result, edge), name


def table(rows):
    lines = [f"{'candidate':<28} {'area um2':>8} {'tt rise':>8} {'tt fall':>8} {'slowest rise':>22} "
             f"{'slowest fall':>22} {'VDDIO worst':>12} {'VDD worst':>12}  failed points"]
    for label, area, results in rows:
        rise, rise_at = slowest(results, "rise")
        fall, fall_at = slowest(results, "fall")
        vddio = max(result.vddio for result in results.values())
        vdd = max(result.vdd for result in results.values())
        typical = results["typical"]
        failed = [name for name, result in results.items() if result.failure]
        lines.append(f"{label:<28} {area:8.2f} {typical.rise * 1e9:8.3f} {typical.fall * 1e9:8.3f} "
                     f"{rise * 1e9:8.3f} {rise_at:>13} {fall * 1e9:8.3f} {fall_at:>13} "
                     f"{vddio * 1e6:12.4g} {vdd * 1e6:12.4g}  {' '.join(failed) or '-'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="edges and static currents of the anp_up12dd_x1 candidates")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="labels of candidates to run")
    args = parser.parse_args(argv)
    text = LIBRARY.read_text()
    chosen = [candidate for candidate in CANDIDATES if not args.only or candidate[0] in args.only]
    if not chosen:
        raise BenchError("no candidate matches --only")
    jobs = [(candidate, point) for candidate in chosen for point in POINTS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job[0], job[1]), jobs))
    rows = []
    for candidate in chosen:
        found = {point.name: result for (job, point), result in zip(jobs, results) if job is candidate}
        rows.append((candidate[0], gate_area(text, candidate[1], candidate[2]), found))
    print(table(rows))
    for label, _, found in rows:
        print(f"\n{label}")
        for name, result in found.items():
            if result.failure:
                print(f"  {name:<10} {result.failure}")
            print(f"  {name:<10} rise {result.rise * 1e9:6.3f} ns  fall {result.fall * 1e9:6.3f} ns  "
                  f"VDDIO {result.vddio_low:.3g}/{result.vddio_high:.3g} A  VDD {result.vdd_low:.3g}/"
                  f"{result.vdd_high:.3g} A")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AnpitchError as error:
        print(f"up12dd_candidates: {error}", file=sys.stderr)
        sys.exit(1)
