import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import static, thresholds
from anpitch.views import characterise
from anpitch.errors import AnpitchError

STEPS = 10
# pwl() writes times to seven digits, which resolve the 1 ns edge only while the run stays under 10 ms,
# so the holds are shorter than those of the static bench
HOLD = 0.4e-3
EDGE = 1e-9
LARGEST_STEP = static.LARGEST_STEP
SETTLED = 0.01
DRIFT = 1e-3
WAVES = thresholds.WAVES
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
PARAMETER = re.compile(r"\w+=\S+")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.I)
SIZE = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([unp]m?)?", re.I)


class StressError(AnpitchError):
    pass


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


@dataclass(frozen=True)
class Stress:
    lv_max: float
    lv_held: float
    hv_max: float
    vddio: float

    @property
    def hv_over_mv(self):
        return round((self.hv_max - self.vddio) * 1000)

    def lines(self):
        return [f"lv_max_v = {self.lv_max:.6g}", f"lv_held_v = {self.lv_held:.6g}",
                f"hv_max_v = {self.hv_max:.6g}", f"hv_over_v = {self.hv_over_mv / 1000:g}"]


# netlist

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
                raise StressError(f"{name} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
            continue
        lines.append((number, line))
    if inside:
        raise StressError(f"{name}: the subcircuit {cell} has no .ends")
    raise StressError(f"{name} holds no subcircuit {cell}")


def parse_device(words):
    """A MOS instance (X d g s b MODEL key=value ...) with its w and l, or None."""
    if len(words) < 6 or words[0][0] not in "Xx" or words[5].lower() not in LV_MODELS + HV_MODELS:
        return None
    if not all(PARAMETER.fullmatch(word) for word in words[6:]):
        return None

    # ngspice builds a device that lacks w or l at the model's default size and says nothing
    sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:])}
    if not all(SIZE.fullmatch(sizes.get(key, "")) for key in ("w", "l")):
        return None
    return Device(words[0], words[5].lower(), tuple(words[1:5]))


def is_passive(words):
    """A resistor or capacitor between two nets, such as the wiring capacitance Cw of Magic."""
    if len(words) < 4 or words[0][0] not in "CcRr":
        return False
    if any(re.search(r"[=(){}]", word) for word in words[1:3]) or not VALUE.fullmatch(words[3]):
        return False
    return all(PARAMETER.fullmatch(word) for word in words[4:])


def numbered_devices(text, cell, name):
    """Each MOS device of the subcircuit with the number of its line; any other line but R, C or a comment fails."""
    devices = []
    for number, line in subcircuit_lines(text, cell, name):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        device = parse_device(words)
        if device:
            devices.append((number, device))
        elif not is_passive(words):
            raise StressError(f"{name} line {number}: cannot read {line.strip()!r} in {cell}")
    return devices


def netlist_devices(netlist, cell):
    name = Path(netlist).name
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError:
        raise StressError(f"no netlist {netlist}")
    devices = [device for _, device in numbered_devices(text, cell, name)]
    if not devices:
        raise StressError(f"{cell} has no MOS device in {name}")
    return devices


def read_devices(netlist, cell):
    name = Path(netlist).name
    devices = netlist_devices(netlist, cell)
    if not any(device.low_voltage for device in devices):
        raise StressError(f"{cell} has no lv device ({', '.join(LV_MODELS)}) in {name}")
    if all(device.low_voltage for device in devices):
        raise StressError(f"{cell} has no hv device ({', '.join(HV_MODELS)}) in {name}")
    return devices


# probes

def probe(bench, net):
    """Ports are probed at the fixture's nodes, other nets inside the instance."""
    ports = {port.lower(): port for port in bench.ports}
    if net.lower() in ports:
        return f"v({thresholds.connection(bench, ports[net.lower()])})"
    return f"v(xdut.{net.lower()})"


def columns(bench, devices):
    probes = {"v(a)": None}
    for device in devices:
        for net in device.nets:
            probes.setdefault(probe(bench, net), None)
    return tuple(probes)


# swing

def levels(rail):
    """From 0 V to the rail and back, one hold a level."""
    up = [rail * step / STEPS for step in range(STEPS + 1)]
    return up + up[-2::-1]


def stop_time(rail):
    return len(levels(rail)) * HOLD


def input_points(rail):
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels(rail)[1:], start=1):
        points += [(index * HOLD, previous), (index * HOLD + EDGE, level)]
        previous = level
    return points + [(stop_time(rail), previous)]


def hold_ends(rail):
    return [((index + 1) * HOLD, level) for index, level in enumerate(levels(rail))]


# deck

def deck(bench, devices):
    rail = bench.volts("A")
    try:
        fixture = static.fixture(bench, input_points(rail))
    except static.StaticError as error:
        raise StressError(str(error)) from None
    lines = [f"* device stress of {bench.cell} at {bench.corner}",
             bench.header, f".include {bench.netlist}",
             ".option method=gear reltol=1e-4",
             "",
             *fixture,
             f"cload y 0 {thresholds.LOAD:g}",
             "",
             *thresholds.transient_control(EDGE / 10, stop_time(rail), LARGEST_STEP, columns(bench, devices))]
    return "\n".join(lines) + "\n"


# measurement

def read_waves(path, bench, devices):
    path = Path(path)
    if path.is_file():
        header = path.read_text(errors="replace").split("\n", 1)[0].lower().split()
        for device in devices:
            for terminal, net in device.terminals().items():
                if probe(bench, net) not in header:
                    raise StressError(f"{path.name} has no {probe(bench, net)}, the {terminal} of {device.name}")
    try:
        return characterise.read_waves(path, columns(bench, devices))
    except characterise.CharacteriseError as error:
        raise StressError(str(error)) from None


def largest(volts, devices, low_voltage):
    return max(device.stress(volts) for device in devices if device.low_voltage == low_voltage)


def held(waves, bench, devices, when, level):
    """The largest lv and hv stress at one instant of a hold, after a check that A is at its level."""
    times = waves["time"]
    volts = characterise.value_at(times, waves["v(a)"], when)
    if abs(volts - level) > SETTLED * bench.volts("A"):
        raise StressError(f"A is at {volts:.4g} V at {when * 1e6:.6g} us, not held at {level:.4g} V")
    nets = {net for device in devices for net in device.nets}
    volts = {net: characterise.value_at(times, waves[probe(bench, net)], when) for net in nets}
    return largest(volts, devices, True), largest(volts, devices, False)


def stress(waves, bench, devices):
    rail = bench.volts("A")
    times = waves["time"]
    stop = stop_time(rail)
    if times[-1] < stop * (1 - 1e-9):
        raise StressError(f"the run ends at {times[-1] * 1e6:.6g} us, before the last hold ends at "
                          f"{stop * 1e6:.6g} us")

    # settled end of each hold
    lv_held = hv_max = 0.0
    for end, level in hold_ends(rail):
        end = min(end, times[-1])
        lv, hv = held(waves, bench, devices, end, level)
        lv_before, hv_before = held(waves, bench, devices, end - HOLD / 10, level)
        if max(abs(lv - lv_before), abs(hv - hv_before)) > DRIFT:
            raise StressError(f"the hold at {level:.4g} V has not settled by {end * 1e6:.6g} us")
        lv_held, hv_max = max(lv_held, lv), max(hv_max, hv)

    # every sample, edges included
    nets = {net: waves[probe(bench, net)] for device in devices for net in device.nets}
    lv_max = max(largest({net: values[index] for net, values in nets.items()}, devices, True)
                 for index in range(len(times)))
    return Stress(lv_max, lv_held, hv_max, bench.vddio)


def measure(bench, folder):
    folder = Path(folder)
    devices = read_devices(bench.netlist, bench.cell)
    try:
        characterise.simulate(folder, deck(bench, devices))
    except characterise.CharacteriseError as error:
        raise StressError(str(error)) from None
    return stress(read_waves(folder / WAVES, bench, devices), bench, devices).lines()


# benches

def bench_from_signoff(cell):
    bench, folder = thresholds.bench_from_signoff(cell)
    return bench, folder / "stress"


def bench_from_build(cell, corner_name, root=ROOT):
    bench, _ = thresholds.bench_from_build(cell, corner_name, root)
    return bench, Path(root) / "build" / "stress" / corner_name / cell
