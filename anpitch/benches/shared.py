import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from anpitch import ROOT, configuration
from anpitch.errors import AnpitchError
from anpitch.layout import recipe as recipes
from anpitch.layout.kit import KIT_NAME

CONFIG = "signoff/slices.toml"
# abstol of the benches that resolve pA of leakage, which leave rshunt out as well
ABSTOL = 1e-15
WAVES = "waves.txt"
LOAD = 20e-15
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd",)
TERMINALS = ("drain", "gate", "source", "bulk")
PARAMETER = re.compile(r"\w+=\S+")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.I)
SIZE = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([unp]m?)?", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# the scale column of a dc sweep in wrdata, and how close a held node must sit to its level
SWEEP_SCALE = "v-sweep"
HELD = 1e-6


class BenchError(AnpitchError):
    pass


# corners

def models(corner):
    return "\n".join([f".lib cornerMOShv.lib mos_{corner.process}", f".lib cornerMOSlv.lib mos_{corner.process}",
                      f".lib cornerRES.lib res_{corner.res}"])


def header(corner):
    return "\n".join([models(corner), f".temp {corner.temp:g}"])


def signoff_corner():
    try:
        corner = configuration.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                                      float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                                      float(os.environ["SIGNOFF_VDDIO"]), os.environ["SIGNOFF_RES"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; sign-off runs this bench") from None
    except ValueError as error:
        raise BenchError(f"a sign-off corner value is not a number ({error})") from None
    if corner.res not in configuration.RESISTOR_SECTIONS:
        raise BenchError(f"SIGNOFF_RES {corner.res!r} is none of {', '.join(configuration.RESISTOR_SECTIONS)}")
    return corner


def build_corner(corner_name, root=ROOT):
    corners = {corner.name: corner for corner in configuration.read_corners(Path(root) / CONFIG, root)}
    if corner_name not in corners:
        raise BenchError(f"no corner {corner_name} in {CONFIG}")
    return corners[corner_name]


# fixture

@dataclass
class Bench:
    cell: str
    ports: list
    domains: dict
    header: str
    netlist: Path
    corner: str
    vdd: float
    vddio: float
    signals: tuple = ("A", "Y")

    @property
    def half(self):
        return self.volts("Y") / 2

    def volts(self, net):
        return {"vddio": self.vddio, "vdd": self.vdd, "ground": 0.0}[self.domains[net]]


def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError:
        raise BenchError(f"no netlist {netlist}")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise BenchError(f"{Path(netlist).name} holds no subcircuit {cell}")
    return found.group(1).split()


def connection(bench, port):
    domain = bench.domains.get(port)
    if port in bench.signals:
        return port.lower()
    if domain == "vddio":
        return "vddio_chip"
    if domain == "ground":
        return "vss_chip"
    if domain == "vdd":
        return "vdd"
    raise BenchError(f"{bench.cell}: port {port} has no place in the fixture of the bench")


def supply_nodes(bench, domains=("vddio", "vdd", "ground")):
    """The node and voltage of each supply domain, which every port of that domain is tied to."""
    nodes = {}
    for port in bench.ports:
        if port not in bench.signals:
            nodes.setdefault(bench.domains[port], (connection(bench, port), bench.volts(port)))
    missing = [domain for domain in domains if domain not in nodes]
    if missing:
        raise BenchError(f"{bench.cell} has no supply port in the {missing[0]} domain")
    return nodes


def instance(bench):
    return f"xdut {' '.join(connection(bench, port) for port in bench.ports)} {bench.cell}"


def fixture(bench, points, domains=("vddio", "vdd", "ground")):
    """Ideal supplies, A driven through points and the cell, as the benches of held inputs share them."""
    nodes = supply_nodes(bench, domains)
    lines = ["* ideal supplies"]
    lines += [f"v_{domain} {node} 0 {volts:g}" for domain, (node, volts) in nodes.items()]
    return lines + ["", f"va a 0 {pwl(points)}", instance(bench)]


def probe(bench, net):
    """Ports are probed at the fixture's nodes, other nets inside the instance."""
    ports = {port.lower(): port for port in bench.ports}
    if net.lower() in ports:
        return f"v({connection(bench, ports[net.lower()])})"
    return f"v(xdut.{net.lower()})"


def load_bench(cell, corner, header, netlist, root=ROOT, signals=("A", "Y")):
    recipe = recipes.load(Path(root) / "cells" / cell / f"{cell}.toml", cell)
    ports = subckt_ports(netlist, cell)
    for port in signals:
        if port not in ports:
            raise BenchError(f"{cell} has no port {port}")
    missing = [port for port in ports if port not in recipe.nets]
    if missing:
        raise BenchError(f"{cell}: the recipe gives no domain of port {missing[0]}")
    return Bench(cell, ports, recipe.nets, header, Path(netlist).resolve(), corner.name, corner.vdd, corner.vddio,
                 tuple(signals))


def bench_from_signoff(cell, name=None, signals=("A", "Y")):
    """The bench on the netlist and corner that sign-off hands over, and the run folder of the bench name."""
    corner = signoff_corner()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder) / "runs"
    return (load_bench(cell, corner, f".include {Path(header).resolve()}", netlist, signals=signals),
            folder / name if name else folder)


def bench_from_build(cell, corner_name, name, root=ROOT, signals=("A", "Y")):
    """The bench on the extracted netlist of build/, at a corner of the CI configuration."""
    corner = build_corner(corner_name, root)
    netlist = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise BenchError(f"no {netlist.relative_to(root)}, run 'signoff extract' first")
    return (load_bench(cell, corner, header(corner), netlist, root, signals),
            Path(root) / "build" / name / corner.name / cell)


def spec_bounds(path, name, unit, keys):
    """The bounds named by keys of one [[spec]] row of a limits file, which must give them in unit."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    entry = next((entry for entry in entries if isinstance(entry, dict) and entry.get("name") == name), {})
    if entry.get("unit") != unit or not all(key in entry for key in keys):
        raise BenchError(f"{Path(path).name}: spec {name} has no {' and '.join(keys)} in {unit}")
    return tuple(float(entry[key]) for key in keys)


def script(name):
    """A script of benches/ as a module, for the schematic decks that build on one another."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# deck writing

def pwl(points):
    pairs = [f"{when:.7g} {volts:.4f}" for when, volts in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def control(commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            *commands, ".endc", ".end"]


def transient_control(step, stop, largest_step, columns):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            f"tran {step:g} {stop:.7g} 0 {largest_step:g}",
            f"wrdata {WAVES} {' '.join(columns)}",
            ".endc",
            ".end"]


# simulation

def pdk_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk_root)


def spiceinit():
    path = pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"no {path}")
    return path


def simulate(folder, deck):
    """One ngspice run on one thread in its own folder, which is emptied first; the log is returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT_NAME, OMP_NUM_THREADS="1")
    try:
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError(f"{folder}: ngspice is not on PATH")
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|aborted|timestep too small", text):
        raise BenchError(f"{folder}: ngspice failed (exit {done.returncode}), see ngspice.log")
    return text


def simulate_waves(folder, deck, columns):
    simulate(folder, deck)
    return read_waves(Path(folder) / WAVES, columns)


def printed(log, name):
    """A value that the log prints exactly once as NAME = VALUE."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def read_figures(lines, where="bench output"):
    """Every 'name = value' line that a bench printed, each value finite and each name once."""
    figures = {}
    for number, line in enumerate(lines, start=1):
        found = FIGURE.match(line)
        if not found:
            raise BenchError(f"{where} line {number}: cannot read {line.strip()!r}")
        name, text_value = found.groups()
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{where} line {number}: {name} = {text_value} holds no number")
        if name in figures:
            raise BenchError(f"{where} line {number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise BenchError(f"{where} holds no figure")
    return figures


# waveforms

def table_lines(path):
    """The header and the numbered rows of a wrdata file, each row whole, numeric and finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulator output {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name} line {number} is not finite: {line.strip()!r}")
        rows.append((number, values))
    return header, rows


def read_waves(path, names):
    """A transient run's columns, exactly time and names in that order, with time advancing."""
    header, rows = table_lines(path)
    file_name = Path(path).name
    wanted = ["time", *[name.lower() for name in names]]
    if header != wanted:
        raise BenchError(f"{file_name} has columns {' '.join(header)}, expected {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, values in rows:
        if columns[0] and values[0] <= columns[0][-1]:
            raise BenchError(f"{file_name} line {number}: time does not advance")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{file_name} holds fewer than two samples")
    return dict(zip(wanted, columns))


def read_table(path, names):
    """The named columns of a wrdata table, such as a dc sweep, in any order among others."""
    header, rows = table_lines(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{Path(path).name} has no column {missing[0]}")
    if not rows:
        raise BenchError(f"{Path(path).name} holds no data")
    return {name: [values[header.index(name)] for _, values in rows] for name in names}


def sweep_ends(path, columns, levels, what):
    """The rows of a sweep of exactly two points, the swept node at each of levels in turn."""
    scale, node, current = columns
    table = read_table(path, columns)
    name = Path(path).name
    if len(table[scale]) != len(levels):
        raise BenchError(f"{name} holds {len(table[scale])} rows, the sweep of {what} has {len(levels)}")
    for index, level in enumerate(levels):
        for column in (scale, node):
            if abs(table[column][index] - level) > HELD:
                raise BenchError(f"{name} line {index + 2}: {column} is {table[column][index]:.6g} V, the "
                                 f"sweep holds {what} at {level:g} V")
    return table[current]


def check_header(path, probes):
    """Each (probe, what) pair must be a column of the output, named in the error when it is not."""
    path = Path(path)
    if not path.is_file():
        return
    header = path.read_text(errors="replace").split("\n", 1)[0].lower().split()
    for name, what in probes:
        if name not in header:
            raise BenchError(f"{path.name} has no {name}, {what}")


def crossings(times, values, level, start, stop):
    """Times at which the wave passes level inside [start, stop), each with its direction (+1 up, -1 down)."""
    found = []
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        at = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
        if start <= at < stop:
            found.append((at, 1 if after >= 0 else -1))
    return found


def one_crossing(times, values, level, direction, start, stop, what):
    found = crossings(times, values, level, start, stop)
    if len(found) != 1 or found[0][1] != direction:
        way = "rising" if direction > 0 else "falling"
        seen = ", ".join(f"{at * 1e9:.4g} ns {'up' if sign > 0 else 'down'}" for at, sign in found) or "none"
        raise BenchError(f"{what} should cross {level:.4g} V once {way} between {start * 1e9:.4g} and "
                         f"{stop * 1e9:.4g} ns, crossings: {seen}")
    return found[0][0]


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"no sample at {when * 1e9:.4g} ns, the run ends at {times[-1] * 1e9:.4g} ns")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window_values(times, values, start, stop):
    """The wave at both ends of a window and at every sample inside it, as (time, value) pairs."""
    found = [(start, value_at(times, values, start)), (stop, value_at(times, values, stop))]
    return found + [(when, value) for when, value in zip(times, values) if start <= when <= stop]


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += (at_left + at_right) / 2 * (right - left)
    return total


# netlist devices

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple

    @property
    def low_voltage(self):
        return self.model in LV_MODELS

    def terminals(self):
        return dict(zip(TERMINALS, self.nets))

    def stress(self, volts):
        """The largest gate-source or gate-drain voltage of an lv device, the largest of any pair of an hv one."""
        drain, gate, source, bulk = (volts[net] for net in self.nets)
        if self.low_voltage:
            return max(abs(gate - source), abs(gate - drain))
        return max(abs(first - second) for first, second in combinations((drain, gate, source, bulk), 2))


def largest(volts, devices, low_voltage):
    return max(device.stress(volts) for device in devices if device.low_voltage == low_voltage)


def subcircuit_lines(text, cell, name):
    """The numbered lines between .subckt CELL and its .ends, each continuation joined to its line."""
    lines, inside = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not inside:
            inside = len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower()
            continue
        if words and words[0].lower() == ".ends":
            return lines
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{name} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
            continue
        lines.append((number, line))
    if inside:
        raise BenchError(f"{name}: the subcircuit {cell} has no .ends")
    raise BenchError(f"{name} holds no subcircuit {cell}")


def parse_device(words):
    """A MOS instance (X d g s b MODEL key=value ...) with its w and l, or None."""
    if len(words) < 6 or words[0][0] not in "Xx" or words[5].lower() not in LV_MODELS + HV_MODELS:
        return None
    if not sized(words[6:]):
        return None
    return Device(words[0], words[5].lower(), tuple(words[1:5]))


def sized(parameters):
    """Every word a key=value pair, among them a w and an l that read as sizes."""
    if not all(PARAMETER.fullmatch(word) for word in parameters):
        return False

    # ngspice builds a device that lacks w or l at the model's default size and says nothing
    sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in parameters)}
    return all(SIZE.fullmatch(sizes.get(key, "")) for key in ("w", "l"))


def is_resistor(words):
    """A kit resistor (X a b body MODEL w= l= ...), which ngspice simulates and no MOS check is handed."""
    if len(words) < 5 or words[0][0] not in "Xx" or words[4].lower() not in RESISTOR_MODELS:
        return False
    return not any(re.search(r"[=(){}]", word) for word in words[1:4]) and sized(words[5:])


def is_passive(words):
    """A resistor or capacitor between two nets, such as the wiring capacitance Cw of Magic."""
    if len(words) < 4 or words[0][0] not in "CcRr":
        return False
    if any(re.search(r"[=(){}]", word) for word in words[1:3]) or not VALUE.fullmatch(words[3]):
        return False
    return all(PARAMETER.fullmatch(word) for word in words[4:])


def numbered_devices(text, cell, name):
    """Each MOS device of the subcircuit with the number of its line; any other line but R, C, a kit resistor or a
    comment fails."""
    devices = []
    for number, line in subcircuit_lines(text, cell, name):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        device = parse_device(words)
        if device:
            devices.append((number, device))
        elif not (is_passive(words) or is_resistor(words)):
            raise BenchError(f"{name} line {number}: cannot read {line.strip()!r} in {cell}")
    return devices


def netlist_devices(netlist, cell):
    name = Path(netlist).name
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError:
        raise BenchError(f"no netlist {netlist}")
    devices = [device for _, device in numbered_devices(text, cell, name)]
    if not devices:
        raise BenchError(f"{cell} has no MOS device in {name}")
    return devices
