import itertools
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from anpitch import ROOT
from anpitch.benches.shared import (CONFIG, WAVES, BenchError, integral, models, one_crossing, read_waves, simulate,
                                    value_at)
from anpitch.configuration import Corner, read_corners
from anpitch.layout import cdl
from anpitch.layout import recipe as recipes
from anpitch.layout.template import Template
from anpitch.views import liberty

# the pad side drives slow edges, the core side loads Y with a gate or two and the chain track
SLEWS = (0.2e-9, 0.5e-9, 1.5e-9, 4e-9, 10e-9)
LOADS = (1e-15, 3e-15, 8e-15, 20e-15, 50e-15)
LOWER, UPPER = liberty.SLEW_LOWER / 100, liberty.SLEW_UPPER / 100
MIDDLE = liberty.THRESHOLD / 100
LEAD = 1e-9
SETTLE = 10e-9
STEP = 2e-12
SETTLED = 0.01
# ac runs across the swing of an output that the slices above and below share
LOAD_LEVELS = 33
LOAD_FREQUENCY = 1e6


class CharacteriseError(BenchError):
    pass


@dataclass
class CellView:
    name: str
    ports: list
    directions: dict
    domains: dict
    functions: dict
    area: float
    netlist: Path
    through: tuple = ()

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions.get(port) == "I"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions.get(port) == "O"]

    @property
    def supplies(self):
        return [port for port in self.ports if self.directions.get(port) == "B"]

    def supply_of(self, pin):
        domain = self.domains[pin]
        found = [port for port in self.supplies if self.domains[port] == domain]
        if len(found) != 1:
            raise CharacteriseError(f"{self.name}: {pin} is in the {domain} domain, which has {len(found)} supply ports")
        return found[0]

    def ground(self):
        found = [port for port in self.supplies if self.domains[port] == "ground"]
        if len(found) != 1:
            raise CharacteriseError(f"{self.name}: {len(found)} ground ports")
        return found[0]


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str
    sides: tuple


@dataclass
class Run:
    corner: Corner
    cell: CellView
    folder: Path
    arc: Arc = None
    side: dict = field(default_factory=dict)
    slew: float = 0.0
    load: float = 0.0
    state: dict = None
    pin: str = None


# cells

def liberty_function(expression, where):
    if not re.fullmatch(r"[\w\s~&|^()!]+", expression):
        raise CharacteriseError(f"{where}: cannot read the function '{expression}'")
    return " ".join(expression.replace("~", "!").split())


def read_functions(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the Verilog model ({error.strerror})")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    functions = {}
    for output, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text):
        functions[output] = liberty_function(expression, Path(path).name)
    return functions


def evaluate(function, levels):
    python = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    python = re.sub(r"\^", " != ", python)
    names = set(re.findall(r"[A-Za-z_]\w*", python)) - {"not", "and", "or"}
    missing = names - set(levels)
    if missing:
        raise CharacteriseError(f"the function '{function}' names {', '.join(sorted(missing))}, which is no input")
    return int(bool(eval(python, {"__builtins__": {}}, {name: bool(levels[name]) for name in names})))


def arcs_of(cell):
    arcs = []
    for output, function in cell.functions.items():
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            sides, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(function, side | {related: level}) for level in (0, 1))
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if not sides:
                continue
            if len(senses) != 1:
                raise CharacteriseError(f"{cell.name}: {related} to {output} is not unate, which is not characterised")
            arcs.append(Arc(output, related, senses.pop(), tuple(sides)))
    return arcs


def load_cell(name, root=ROOT):
    root = Path(root)
    folder = root / "cells" / name
    circuit = cdl.parse(folder / f"{name}.cdl", name)
    recipe = recipes.load(folder / f"{name}.toml", name)
    netlist = root / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{name}: no {netlist.relative_to(root)}, run 'signoff extract {CONFIG} {name}' first")
    missing = [port for port in circuit.ports if port not in recipe.nets or port not in circuit.directions]
    if missing:
        raise CharacteriseError(f"{name}: port {missing[0]} has no domain in the recipe or no direction in *.PININFO")
    template = Template.load()
    area = template.width * template.budget[recipe.kind]
    functions = read_functions(folder / f"{name}.v")
    through = tuple(port for port in circuit.ports if circuit.directions[port] == "O"
                    and set(recipe.ports[port].get("edges", [])) == {"bottom", "top"})
    cell = CellView(name, list(circuit.ports), dict(circuit.directions), {port: recipe.nets[port] for port in circuit.ports},
                    functions, area, netlist, through)
    unknown = [output for output in functions if output not in cell.outputs]
    if unknown:
        raise CharacteriseError(f"{name}: the Verilog model assigns {unknown[0]}, which is no output")
    return cell


# decks

def source_name(port):
    return f"v_{port.lower()}"


def supply_lines(cell, corner):
    return [f"{source_name(port)} {port} 0 {corner.volts(cell.domains[port]):g}" for port in cell.supplies]


def edge_times(slew):
    ramp = slew / (UPPER - LOWER)
    first = LEAD
    second = first + ramp + SETTLE
    return ramp, first, second, second + ramp + SETTLE


def transient_deck(run):
    cell, corner, arc = run.cell, run.corner, run.arc
    swing = corner.volts(cell.domains[arc.related])
    ramp, first, second, stop = edge_times(run.slew)
    points = [(0, 0), (first, 0), (first + ramp, swing), (second, swing), (second + ramp, 0)]
    wave = " ".join(f"{when:.6g} {volts:g}" for when, volts in points)
    lines = [f"* characterise {cell.name} {arc.related} to {arc.output} at {corner.name}", models(corner),
             f".include {cell.netlist}", f".temp {corner.temp:g}", ".option method=gear reltol=1e-4",
             *supply_lines(cell, corner), f"{source_name(arc.related)} {arc.related} 0 pwl({wave})"]
    for pin, level in run.side.items():
        lines.append(f"{source_name(pin)} {pin} 0 {level * corner.volts(cell.domains[pin]):g}")
    lines += [f"cload {arc.output} 0 {run.load:.6g}", f"xdut {' '.join(cell.ports)} {cell.name}", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran {STEP / 2:.6g} {stop:.6g} 0 {STEP:.6g}",
              f"wrdata {WAVES} v({arc.related}) v({arc.output}) "
              + " ".join(f"i({source_name(port)})" for port in [arc.related, *cell.supplies]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(run):
    cell, corner = run.cell, run.corner
    lines = [f"* leakage of {cell.name} at {corner.name}", models(corner), f".include {cell.netlist}",
             f".temp {corner.temp:g}", *supply_lines(cell, corner)]
    for pin, level in run.state.items():
        lines.append(f"{source_name(pin)} {pin} 0 {level * corner.volts(cell.domains[pin]):g}")
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}", ".control", "set num_threads=1", "op"]
    lines += [f"print i({source_name(port)})" for port in cell.supplies]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_levels(swing):
    return [swing * index / (LOAD_LEVELS - 1) for index in range(LOAD_LEVELS)]


def load_deck(run):
    """The pin driven through its swing with the inputs held, and its admittance read at each level."""
    cell, corner, pin = run.cell, run.corner, run.pin
    source = source_name(pin)
    lines = [f"* load of {cell.name} {pin} at {corner.name}", models(corner), f".include {cell.netlist}",
             f".temp {corner.temp:g}", *supply_lines(cell, corner)]
    for name, level in run.state.items():
        lines.append(f"{source_name(name)} {name} 0 {level * corner.volts(cell.domains[name]):g}")
    lines += [f"{source} {pin} 0 dc 0 ac 1", f"xdut {' '.join(cell.ports)} {cell.name}", ".control",
              "set num_threads=1", "option numdgt=8"]
    for level in load_levels(corner.volts(cell.domains[pin])):
        lines += [f"alter {source} dc = {level:.6g}", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
                  f"print imag(i({source}))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def measure_edge(waves, names, input_swing, output_swing, start, stop, input_rises, output_rises):
    """Delay, slew and charges of one input edge, in seconds and coulombs."""
    times = waves["time"]
    pin, out = waves[names[0].lower()], waves[names[1].lower()]
    before, after = (0.0, output_swing) if output_rises else (output_swing, 0.0)
    for when, level, what in ((start, before, "before the edge"), (stop, after, "at the end of the edge")):
        if abs(value_at(times, out, when) - level) > SETTLED * output_swing:
            raise CharacteriseError(f"the output is at {value_at(times, out, when):.4g} V {what}, "
                                    f"not within {SETTLED:.0%} of {level:g} V")
    sense_in, sense_out = (1 if input_rises else -1), (1 if output_rises else -1)
    input_at = one_crossing(times, pin, MIDDLE * input_swing, sense_in, start, stop, "the input")
    output_at = one_crossing(times, out, MIDDLE * output_swing, sense_out, start, stop, "the output")
    first, last = (LOWER, UPPER) if output_rises else (UPPER, LOWER)
    begin = one_crossing(times, out, first * output_swing, sense_out, start, stop, "the output")
    end = one_crossing(times, out, last * output_swing, sense_out, start, stop, "the output")
    charges = {name: integral(times, waves[name.lower()], start, stop) for name in names[2:]}
    return {"delay": output_at - input_at, "slew": end - begin, "charges": charges, "window": stop - start}


# runs

def run_name(arc, side, slew_index, load_index):
    sides = "".join(f"_{pin}{level}" for pin, level in side.items())
    return f"{arc.related}_{arc.output}{sides}_s{slew_index}_l{load_index}"


def transient(run):
    simulate(run.folder, transient_deck(run))
    cell, corner, arc = run.cell, run.corner, run.arc
    names = [f"v({arc.related})", f"v({arc.output})", *[f"i({source_name(port)})" for port in [arc.related, *cell.supplies]]]
    try:
        waves = read_waves(run.folder / WAVES, names)
        ramp, first, second, stop = edge_times(run.slew)
        input_swing = corner.volts(cell.domains[arc.related])
        output_swing = corner.volts(cell.domains[arc.output])
        positive = arc.sense == "positive_unate"
        edges = []
        for start, end, input_rises in ((first, second, True), (second, stop, False)):
            edges.append(measure_edge(waves, names, input_swing, output_swing, start, end, input_rises,
                                      input_rises == positive))
    except BenchError as error:
        raise CharacteriseError(f"{run.folder}: {error}") from None
    return edges


def leakage(run):
    text = simulate(run.folder, leakage_deck(run))
    currents = {}
    for port in run.cell.supplies:
        found = re.findall(rf"(?im)^\s*i\({source_name(port)}\)\s*=\s*(\S+)\s*$", text)
        try:
            value = float(found[-1]) if len(found) == 1 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise CharacteriseError(f"{run.folder}: cannot read i({source_name(port)}) from ngspice.log")
        currents[port] = value
    return currents


def pin_load(run):
    """The pin's capacitance averaged over its swing, which is its charge over the swing, in farads."""
    text = simulate(run.folder, load_deck(run))
    source = source_name(run.pin)
    found = re.findall(rf"(?im)^\s*imag\(i\({source}\)\)\s*=\s*(\S+)\s*$", text)
    swing = run.corner.volts(run.cell.domains[run.pin])
    levels = load_levels(swing)
    if len(found) != len(levels):
        raise CharacteriseError(f"{run.folder}: ngspice.log holds {len(found)} admittances of {run.pin}, "
                                f"expected {len(levels)}")
    farads = []
    for level, text_value in zip(levels, found):
        try:
            value = -float(text_value) / (2 * math.pi * LOAD_FREQUENCY)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{run.folder}: {run.pin} at {level:.4g} V reads {text_value} as its "
                                    f"capacitive current, no positive capacitance")
        farads.append(value)
    step = swing / (len(levels) - 1)
    return sum((first + second) / 2 * step for first, second in zip(farads, farads[1:])) / swing


def energies(cell, corner, arc, edge, output_rises, load, static):
    """Energy that each supply gives in one edge, less its static current over the window and, for the output's
    own supply, the load's CV2."""
    result = {}
    output_supply = cell.supply_of(arc.output)
    output_swing = corner.volts(cell.domains[arc.output])
    for port in cell.supplies:
        volts = corner.volts(cell.domains[port])
        if volts == 0:
            continue
        drawn = -volts * (edge["charges"][f"i({source_name(port)})"] - static[port] * edge["window"])
        if output_rises and port == output_supply:
            drawn -= load * output_swing ** 2
        result[port] = drawn
    return result


def worst(tables):
    """The greatest value at each grid point over the side states."""
    return [[max(table[row][column] for table in tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


def grid(values, what):
    table = []
    for slew_index in range(len(SLEWS)):
        row = []
        for load_index in range(len(LOADS)):
            if (slew_index, load_index) not in values:
                raise CharacteriseError(f"{what}: no value at slew {SLEWS[slew_index] * 1e9:g} ns and load "
                                        f"{LOADS[load_index] * 1e15:g} fF")
            row.append(values[slew_index, load_index])
        table.append(row)
    return table


def states(cell):
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items()) or "1"


def plan_runs(cell, corner, runs_folder):
    transients, leaks = [], []
    for state in states(cell):
        label = "".join(f"{pin}{level}" for pin, level in state.items()) or "none"
        leaks.append(Run(corner, cell, runs_folder / cell.name / f"leakage_{label}", state=state))
    for arc in arcs_of(cell):
        for side in arc.sides:
            for (slew_index, slew), (load_index, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
                folder = runs_folder / cell.name / run_name(arc, dict(side), slew_index, load_index)
                transients.append(Run(corner, cell, folder, arc, dict(side), slew, load))
    return transients, leaks


def plan_loads(cell, corner, runs_folder):
    runs = []
    for pin in cell.through:
        for state in states(cell):
            label = "".join(f"{name}{level}" for name, level in state.items()) or "none"
            runs.append(Run(corner, cell, runs_folder / cell.name / f"load_{pin}_{label}", state=state, pin=pin))
    return runs


def assemble(cell, corner, transients, transient_results, leaks, leak_results, loads=(), load_results=()):
    static = {}
    leakage_entries = []
    for run, currents in zip(leaks, leak_results):
        static[tuple(sorted(run.state.items()))] = currents
        for port in cell.supplies:
            volts = corner.volts(cell.domains[port])
            if volts == 0:
                continue
            watts = -volts * currents[port]
            if watts < -1e-15:
                raise CharacteriseError(f"{run.folder}: {port} takes back {-watts:.3g} W at rest")
            leakage_entries.append({"when": when(run.state), "pg_pin": port, "watts": watts})

    # tables by arc, side state and grid point
    found = {}
    capacitance = {}
    for run, edges in zip(transients, transient_results):
        arc = run.arc
        slew_index, load_index = SLEWS.index(run.slew), LOADS.index(run.load)
        positive = arc.sense == "positive_unate"
        for edge, input_rises in zip(edges, (True, False)):
            output_rises = input_rises == positive
            way = "rise" if output_rises else "fall"
            key = (arc, tuple(run.side.items()))
            found.setdefault(key, {}).setdefault(f"cell_{way}", {})[slew_index, load_index] = edge["delay"]
            found[key].setdefault(f"{way}_transition", {})[slew_index, load_index] = edge["slew"]
            after = tuple(sorted((run.side | {arc.related: int(input_rises)}).items()))
            for port, joules in energies(cell, corner, arc, edge, output_rises, run.load, static[after]).items():
                found[key].setdefault(("energy", port, way), {})[slew_index, load_index] = joules
            if slew_index == 0 and load_index == 0:
                swing = corner.volts(cell.domains[arc.related])
                charge = abs(edge["charges"][f"i({source_name(arc.related)})"])
                capacitance.setdefault(arc.related, {}).setdefault("rise" if input_rises else "fall", []).append(
                    charge / swing)

    pins = []
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacteriseError(f"{cell.name}: {pin} drives no arc, so its capacitance was not measured")
        rise, fall = max(capacitance[pin]["rise"]), max(capacitance[pin]["fall"])
        pins.append({"name": pin, "direction": "input", "power": cell.supply_of(pin), "ground": cell.ground(),
                     "capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall})
    for output in cell.outputs:
        arcs = []
        for arc in arcs_of(cell):
            if arc.output != output:
                continue
            tables = {}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tables[name] = worst([grid(found[arc, side][name], f"{cell.name} {arc.related} to {output} {name}")
                                      for side in arc.sides])
            energy = []
            for port in cell.supplies:
                if corner.volts(cell.domains[port]) == 0:
                    continue
                energy.append({"pg_pin": port, **{way: worst([grid(found[arc, side]["energy", port, way],
                                                                    f"{cell.name} {arc.related} to {output} {way} energy")
                                                               for side in arc.sides]) for way in ("rise", "fall")}})
            arcs.append({"related": arc.related, "sense": arc.sense, **tables, "energy": energy})
        entry = {"name": output, "direction": "output", "power": cell.supply_of(output), "ground": cell.ground(),
                 "max_capacitance": LOADS[-1], "arcs": arcs}
        if output in cell.functions:
            entry["function"] = cell.functions[output]
        held = [farads for run, farads in zip(loads, load_results) if run.pin == output]
        if output in cell.through:
            if len(held) != len(states(cell)):
                raise CharacteriseError(f"{cell.name}: {output} is joined to the slices beside it, and its load was "
                                        f"read in {len(held)} of {len(states(cell))} input states")
            entry["capacitance"] = max(held)
        pins.append(entry)

    pg_pins = [{"name": port, "type": "primary_ground" if cell.domains[port] == "ground" else "primary_power"}
               for port in cell.supplies]
    return {"name": cell.name, "area": cell.area, "pg_pins": pg_pins, "leakage": leakage_entries, "pins": pins}


def characterise(cell_names, corners, root=ROOT, workers=None, runs_root=None):
    """Liberty dicts by corner name, and the number of ngspice runs."""
    root = Path(root)
    cells = [load_cell(name, root) for name in cell_names]
    runs_root = Path(runs_root) if runs_root else root / "build" / "char"
    workers = workers or os.cpu_count() or 1
    libraries, count = {}, 0
    for corner in corners:
        plans = {cell.name: plan_runs(cell, corner, runs_root / corner.name) for cell in cells}
        loads = {cell.name: plan_loads(cell, corner, runs_root / corner.name) for cell in cells}
        jobs = [(transient, run) for transients, _ in plans.values() for run in transients]
        jobs += [(leakage, run) for _, leaks in plans.values() for run in leaks]
        jobs += [(pin_load, run) for runs in loads.values() for run in runs]

        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(work, run) for work, run in jobs]
            results = {}
            for (work, run), future in zip(jobs, futures):
                results[run.folder] = future.result()
        count += len(jobs)

        entries = []
        for cell in cells:
            transients, leaks = plans[cell.name]
            entries.append(assemble(cell, corner, transients, [results[run.folder] for run in transients],
                                    leaks, [results[run.folder] for run in leaks],
                                    loads[cell.name], [results[run.folder] for run in loads[cell.name]]))
        supplies = {"VDDIO": corner.vddio, "VDD": corner.vdd, "VSS": 0.0}
        libraries[corner.name] = {
            "name": f"anp_slices_{corner.name}",
            "source": "build/extracted/*.spice",
            "corner": {"name": corner.name, "process": corner.process, "res": corner.res, "temp": corner.temp,
                       "vdd": corner.vdd},
            "voltages": supplies,
            "slews": list(SLEWS),
            "loads": list(LOADS),
            "cells": entries,
        }
    return libraries, count


def library_path(corner_name, folder=None, root=ROOT):
    folder = Path(folder) if folder else Path(root) / "build" / "views" / "lib"
    return folder / f"anp_slices_{corner_name}.lib"


def write(cell_names, corner_names=None, root=ROOT, out_folder=None, workers=None):
    root = Path(root)
    corners = read_corners(root / CONFIG, root)
    if corner_names:
        unknown = [name for name in corner_names if name not in {corner.name for corner in corners}]
        if unknown:
            raise CharacteriseError(f"{CONFIG} has no corner {unknown[0]}")
        corners = [corner for corner in corners if corner.name in corner_names]
    written = []
    for corner in corners:
        path = library_path(corner.name, out_folder, root)
        path.unlink(missing_ok=True)
        started = time.monotonic()
        libraries, count = characterise(cell_names, [corner], root, workers)
        text = liberty.render(libraries[corner.name])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append((corner.name, path, count, time.monotonic() - started))
    return written
