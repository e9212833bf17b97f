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

from anpitch.benches import shared
from anpitch.benches.shared import BenchError
from anpitch.errors import AnpitchError
from anpitch.layout import cdl
from anpitch.layout.kit import KIT_NAME


schmitt_dc = shared.script("schmitt_dc")
Point = schmitt_dc.Point

CELL = "anp_secprot"
NETLIST = ROOT / "cells" / CELL / f"{CELL}.cdl"
LIMITS = ROOT / "signoff" / "slices.limits.toml"
RUNS = ROOT / "build" / "bench" / "secprot_sizing"
RESISTANCE = "resistance.txt"
LEAKAGE = "leakage.txt"
WORKERS = 2

SECTIONS = ("bcs", "typ", "wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)
TNOM = 27.0
PROBE_VOLTS = (0.1, 1.0)
CANDIDATES = ("2x1.25", "2x2.5", "6x2.5", "8x2.5", "16x2.5", "8x1.25", "2x5")
SMALLEST_FINGER = 0.3
GRID = 0.005
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


# cell

@dataclass(frozen=True)
class Sizes:
    resistor: cdl.Resistor
    clamp: cdl.Device
    ports: tuple

    @property
    def clamp_label(self):
        return f"{self.clamp.fingers} x {self.clamp.w / self.clamp.fingers:g}"


def read_sizes(netlist=NETLIST):
    name = Path(netlist).name
    try:
        circuit = cdl.parse(netlist, CELL)
    except AnpitchError as error:
        raise BenchError(str(error)) from None

    ports = tuple(port.upper() for port in circuit.ports)
    if sorted(ports) != ["PAD", "VSS", "Y"]:
        raise BenchError(f"{name}: {CELL} has ports {' '.join(ports)}, expected PAD Y VSS")
    resistors = {resistor.name.upper(): resistor for resistor in circuit.resistors}
    devices = {device.name.upper(): device for device in circuit.devices}
    if "XR1" not in resistors or resistors["XR1"].model != "rppd":
        raise BenchError(f"{name}: no rppd XR1 in {CELL}")
    if "XMN1" not in devices or devices["XMN1"].model != "sg13_hv_nmos":
        raise BenchError(f"{name}: no sg13_hv_nmos XMN1 in {CELL}")

    resistor, clamp = resistors["XR1"], devices["XMN1"]
    if (resistor.plus.upper(), resistor.minus.upper(), resistor.bulk.upper()) != ("PAD", "Y", "VSS"):
        raise BenchError(f"{name}: XR1 is not placed from PAD to Y over VSS")
    if [net.upper() for net in (clamp.drain, clamp.gate, clamp.source, clamp.bulk)] != ["Y", "VSS", "VSS", "VSS"]:
        raise BenchError(f"{name}: XMN1 is not a clamp from Y with gate, source and bulk on VSS")
    return Sizes(resistor, clamp, ports)


# rppd model of the kit

@dataclass(frozen=True)
class RppdModel:
    sheet: dict
    width_offset: float
    xw: float
    rzspec: float
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float

    def effective_width(self, w):
        return w + self.width_offset + self.xw

    def head(self, w):
        return self.rzspec / (w * 1e-6)

    def resistance(self, section, w, l, temp):
        """Body and both heads in Ohm, for w and l in um; the body's depletion factor cancels at low bias."""
        delta = temp - TNOM
        body = self.sheet[section] * l / self.effective_width(w) * (1 + delta * (self.tc1 + delta * self.tc2))
        heads = 2 * self.head(w) * (1 + delta * (self.tc1rc + delta * self.tc2rc))
        return body + heads


def models_folder():
    return shared.pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / "models"


def block(text, pattern, what):
    found = re.findall(pattern, text, re.I | re.M | re.S)
    if len(found) != 1:
        raise BenchError(f"{what} is found {len(found)} times, expected once")
    return found[0]


def parameter(text, name, what, default=None):
    found = re.findall(rf"(?<![\w.]){name}\s*=\s*({NUMBER})(?![\w.*/+-])", text, re.I)
    if not found and default is not None:
        return default
    if len(found) != 1:
        raise BenchError(f"{what}: {name} is given {len(found)} times, expected once")
    return float(found[0])


def read_rppd_model(folder=None):
    folder = Path(folder) if folder else models_folder()
    try:
        corners = (folder / "cornerRES.lib").read_text(errors="replace")
        models = (folder / "resistors_mod.lib").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the kit's resistor models ({error})") from None

    sheet = {}
    for section in SECTIONS:
        library = block(corners, rf"^\.lib\s+res_{section}\s*$(.*?)^\.endl\b", f"cornerRES.lib section res_{section}")
        sheet[section] = parameter(library, "rsh_rppd", f"res_{section}")

    subckt = block(models, r"^\.subckt\s+rppd\b(.*?)^\.ends\b", "resistors_mod.lib subcircuit rppd")
    what = "rppd"

    # the subcircuit widens w by its own offset in metres, and the model adds xw in um on top
    offset = block(subckt, rf"(?<![\w.])weff\s*=\s*w\s*([-+]\s*{NUMBER})", "rppd weff = w + offset")
    return RppdModel(sheet, float(offset.replace(" ", "")) * 1e6, parameter(subckt, "xw", what),
                     parameter(subckt, "rzspec", what), parameter(subckt, "tc1", what), parameter(subckt, "tc2", what),
                     parameter(subckt, "tc1rc", what), parameter(subckt, "tc2rc", what, default=0.0))


# resistor runs

@dataclass(frozen=True)
class Resistance:
    section: str
    temp: float
    hand: float
    low: float
    high: float

    @property
    def shift(self):
        return (self.high - self.low) / self.low

    @property
    def error(self):
        return (self.hand - self.low) / self.low


def temp_name(temp):
    return f"m{-temp:g}C" if temp < 0 else f"{temp:g}C"


def resistor_deck(section, temp, sizes):
    resistor = sizes.resistor
    lines = [f"* {CELL} XR1 alone at res_{section}, {temp:g} C",
             f".lib cornerRES.lib res_{section}",
             f".temp {temp:g}",
             "",
             f"vpad pad 0 {PROBE_VOLTS[0]:g}",
             "vy y 0 0",
             f"xr1 pad y 0 rppd w={resistor.w:g}u l={resistor.l:g}u",
             "",
             *shared.control([f"dc vpad {PROBE_VOLTS[0]:g} {PROBE_VOLTS[1]:g} {PROBE_VOLTS[1] - PROBE_VOLTS[0]:g}",
                              "let current = i(vy)",
                              f"wrdata {RESISTANCE} current"])]
    return "\n".join(lines) + "\n"


def read_resistance(path):
    """Resistance at each probe voltage, from a sweep of exactly those voltages."""
    columns = shared.read_table(path, ("v-sweep", "current"))
    volts, currents = columns["v-sweep"], columns["current"]
    if len(volts) != len(PROBE_VOLTS) or any(abs(seen - wanted) > 1e-9 for seen, wanted in zip(volts, PROBE_VOLTS)):
        raise BenchError(f"{Path(path).name} sweeps PAD at {' '.join(f'{v:g}' for v in volts)} V, "
                         f"expected {' '.join(f'{v:g}' for v in PROBE_VOLTS)} V")
    if any(current <= 0 for current in currents):
        raise BenchError(f"{Path(path).name}: no current flows from PAD to Y")
    return tuple(v / current for v, current in zip(volts, currents))


def run_resistor(section, temp, sizes, model, runs=RUNS):
    folder = Path(runs) / "resistor" / f"{section}_{temp_name(temp)}"
    shared.simulate(folder, resistor_deck(section, temp, sizes))
    try:
        low, high = read_resistance(folder / RESISTANCE)
    except BenchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    hand = model.resistance(section, sizes.resistor.w, sizes.resistor.l, temp)
    return Resistance(section, temp, hand, low, high)


def extremes(results):
    return min(results, key=lambda result: result.low), max(results, key=lambda result: result.low)


# clamp runs

@dataclass(frozen=True)
class Candidate:
    fingers: int
    finger: float

    @property
    def width(self):
        return self.fingers * self.finger

    @property
    def label(self):
        return f"{self.fingers} x {self.finger:g}"


def read_candidate(text):
    found = re.fullmatch(r"\s*(\d+)\s*x\s*(\d+\.?\d*|\.\d+)\s*", text)
    if not found:
        raise BenchError(f"cannot read the clamp {text!r}, expected fingers x finger width in um (4x2.5)")
    candidate = Candidate(int(found.group(1)), float(found.group(2)))
    if candidate.fingers < 1:
        raise BenchError(f"the clamp {text} has no finger")
    if candidate.finger < SMALLEST_FINGER - 1e-9:
        raise BenchError(f"the clamp {text} has fingers narrower than {SMALLEST_FINGER:g} um")
    if abs(candidate.finger / GRID - round(candidate.finger / GRID)) > 1e-6:
        raise BenchError(f"the clamp {text} has fingers off the {GRID * 1e3:g} nm grid")
    return candidate


@dataclass(frozen=True)
class Leakage:
    """Current into Y in amperes with Y held at VDDIO and at 0 V."""
    at_vddio: float
    at_zero: float

    @property
    def larger(self):
        return max(abs(self.at_vddio), abs(self.at_zero))


@dataclass(frozen=True)
class ClampRun:
    point: Point
    cell: Leakage
    candidates: dict
    resistor_alone: Leakage


def clamp_deck(point, sizes, candidates, netlist=NETLIST):
    resistor, clamp = sizes.resistor, sizes.clamp
    nodes = {"PAD": "pad", "Y": "y", "VSS": "0"}
    lines = [f"* {CELL} leakage into Y at {point.corner}, {point.temp:g} C, vddio {point.vddio:g} V",
             f".lib cornerMOShv.lib mos_{point.corner}",
             ".lib cornerRES.lib res_typ",
             f".include {Path(netlist).resolve()}",
             f".temp {point.temp:g}",
             f".option abstol={shared.ABSTOL:g}",
             "",
             "vhold hold 0 0",
             "vcell hold y 0",
             f"xdut {' '.join(nodes[port] for port in sizes.ports)} {CELL}",
             "",
             "* the cell's rppd alone, then each candidate clamp with it, every pad left open",
             "vresistor hold y_resistor 0",
             f"xr_resistor pad_resistor y_resistor 0 rppd w={resistor.w:g}u l={resistor.l:g}u"]
    for index, candidate in enumerate(candidates):
        lines += [f"vc{index} hold y_c{index} 0",
                  f"xr_c{index} pad_c{index} y_c{index} 0 rppd w={resistor.w:g}u l={resistor.l:g}u",
                  f"xmn_c{index} y_c{index} 0 0 0 sg13_hv_nmos w={candidate.width:g}u l={clamp.l:g}u "
                  f"ng={candidate.fingers} m=1"]

    names = ["cell", "resistor", *[f"c{index}" for index in range(len(candidates))]]
    lines += ["",
              *shared.control([f"dc vhold 0 {point.vddio:g} {point.vddio:g}",
                               *[f"let {name} = i(v{name})" for name in names],
                               f"wrdata {LEAKAGE} {' '.join(names)}"])]
    return "\n".join(lines) + "\n"


def read_leakage(path, vddio, count):
    """Leakage of the cell, of the rppd alone and of each of count candidates, Y held at 0 V and at vddio."""
    names = ["cell", "resistor", *[f"c{index}" for index in range(count)]]
    columns = shared.read_table(path, ["v-sweep", *names])
    held = columns["v-sweep"]
    if len(held) != 2 or abs(held[0]) > 1e-9 or abs(held[1] - vddio) > 1e-9:
        raise BenchError(f"{Path(path).name} holds Y at {' '.join(f'{v:g}' for v in held)} V, "
                         f"expected 0 and {vddio:g} V")
    found = {name: Leakage(at_vddio=columns[name][1], at_zero=columns[name][0]) for name in names}
    return found["cell"], found["resistor"], [found[f"c{index}"] for index in range(count)]


def run_clamp(point, sizes, candidates, netlist=NETLIST, runs=RUNS):
    folder = Path(runs) / "clamp" / point.name
    shared.simulate(folder, clamp_deck(point, sizes, candidates, netlist))
    try:
        cell, resistor_alone, leakages = read_leakage(folder / LEAKAGE, point.vddio, len(candidates))
    except BenchError as error:
        raise BenchError(f"{relative(folder)}: {error}") from None
    return ClampRun(point, cell, dict(zip(candidates, leakages)), resistor_alone)


def worst(runs, leakage_of=lambda run: run.cell):
    return max(runs, key=lambda run: leakage_of(run).larger)


# report

def relative(folder):
    try:
        return str(folder.relative_to(Path.cwd()))
    except ValueError:
        return str(folder)


def label(point):
    return f"{point.corner} {point.temp:g} C {point.vddio:.2f} V"


def read_limits(path=LIMITS):
    limits = {section: shared.spec_bounds(path, f"secprot_resistance_{section}", "Ohm", ("min", "max"))
              for section in SECTIONS}
    (leakage,) = shared.spec_bounds(path, "secprot_leakage", "nA", ("max",))
    limits["leakage"] = leakage * 1e-9
    return limits


def print_resistor(sizes, model, results, limits):
    resistor = sizes.resistor
    print(f"{CELL} XR1: rppd w {resistor.w:g} um, l {resistor.l:g} um")
    print(f"hand: weff = w + {model.width_offset:g} + {model.xw:g} um = {model.effective_width(resistor.w):g} um, "
          f"heads 2 x {model.head(resistor.w):.2f} Ohm at {TNOM:g} C")
    print(f"body tc1 {model.tc1 * 1e6:g} ppm/K, tc2 {model.tc2 * 1e6:g} ppm/K2, "
          f"heads tc1rc {model.tc1rc * 1e6:g} ppm/K, tc2rc {model.tc2rc * 1e6:g} ppm/K2")
    print()
    low, high = (f"{volts:g} V" for volts in PROBE_VOLTS)
    print(f"{'section':<7} {'rsh':>5} {'temp':>5} {'hand':>8} {low:>8} {high:>8} {'shift':>9} {'hand-sim':>9}")
    for result in results:
        print(f"{result.section:<7} {model.sheet[result.section]:>5g} {result.temp:>5g} {result.hand:>8.2f} "
              f"{result.low:>8.2f} {result.high:>8.2f} {result.shift * 1e6:>5.1f} ppm {result.error * 1e6:>5.1f} ppm")
    print(f"resistance in Ohm from PAD to Y, Y at 0 V, simulated at PAD = {low} and {high}")
    print()

    lowest, highest = extremes(results)
    floor, ceiling = limits[lowest.section][0], limits[highest.section][1]
    print(f"lowest  {lowest.low:.2f} Ohm ({lowest.section} {lowest.temp:g} C), "
          f"{lowest.low - floor:.2f} Ohm above {floor:g}")
    print(f"highest {highest.low:.2f} Ohm ({highest.section} {highest.temp:g} C), "
          f"{ceiling - highest.low:.2f} Ohm below {ceiling:g}")
    largest_shift = max(results, key=lambda result: abs(result.shift))
    print(f"largest shift from {low} to {high}: {largest_shift.shift * 1e6:.1f} ppm "
          f"({largest_shift.section} {largest_shift.temp:g} C)")


def picoamps(value):
    return f"{value * 1e12:.2f}"


def print_clamp(sizes, runs, candidates, limits):
    clamp = sizes.clamp
    print(f"{CELL} XMN1: sg13_hv_nmos {sizes.clamp_label} um, l {clamp.l:g} um, with XR1, PAD open")
    print()
    print(f"{'pvt':<16} {'at vddio':>9} {'at 0 V':>9} {'larger':>9}")
    for run in runs:
        cell = run.cell
        print(f"{label(run.point):<16} {picoamps(cell.at_vddio):>9} {picoamps(cell.at_zero):>9} "
              f"{picoamps(cell.larger):>9}")
    print("current into Y in pA")
    print()

    limit = limits["leakage"]
    highest = worst(runs)
    print(f"worst {highest.cell.larger * 1e9:.3f} nA ({label(highest.point)}), limit {limit * 1e9:g} nA, "
          f"aim below {limit / 2 * 1e9:g} nA")
    alone = worst(runs, lambda run: run.resistor_alone)
    print(f"rppd alone, largest {alone.resistor_alone.larger * 1e15:.3g} fA ({label(alone.point)})")
    if not candidates:
        return
    print()

    headings = [f"{candidate.label:>9}" for candidate in candidates]
    print(f"{'pvt':<16} {'cell':>9} {' '.join(headings)}")
    for run in runs:
        columns = [f"{picoamps(run.candidates[candidate].larger):>9}" for candidate in candidates]
        print(f"{label(run.point):<16} {picoamps(run.cell.larger):>9} {' '.join(columns)}")
    print(f"larger current into Y in pA, cell {sizes.clamp_label} um beside the candidates (fingers x um)")
    print()
    for candidate in candidates:
        found = worst(runs, lambda run: run.candidates[candidate])
        print(f"{candidate.label:>9} um, w {candidate.width:>5g} um: worst "
              f"{found.candidates[candidate].larger * 1e9:.3f} nA ({label(found.point)})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"sizing record of the {CELL} rppd and clamp")
    parser.add_argument("--part", choices=("resistor", "clamp", "both"), default="both")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES),
                        help="clamps run beside the cell, as fingers x finger width in um")
    args = parser.parse_args(argv)

    try:
        sizes = read_sizes(args.netlist)
        limits = read_limits()
        candidates = [read_candidate(text) for text in args.candidates]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            if args.part in ("resistor", "both"):
                model = read_rppd_model()
                pairs = [(section, temp) for section in SECTIONS for temp in TEMPERATURES]
                resistances = list(pool.map(lambda pair: run_resistor(*pair, sizes, model), pairs))
            if args.part in ("clamp", "both"):
                points = schmitt_dc.pvt_points("VDDIO")
                clamps = list(pool.map(lambda point: run_clamp(point, sizes, candidates, args.netlist), points))
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.part in ("resistor", "both"):
        print_resistor(sizes, model, resistances, limits)
    if args.part == "both":
        print()
    if args.part in ("clamp", "both"):
        print_clamp(sizes, clamps, candidates, limits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
