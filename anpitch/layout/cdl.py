import re
from dataclasses import dataclass, field
from pathlib import Path

from anpitch.errors import AnpitchError

MODELS = {
    "sg13_hv_nmos": ("nmos", True),
    "sg13_hv_pmos": ("pmos", True),
    "sg13_lv_nmos": ("nmos", False),
    "sg13_lv_pmos": ("pmos", False),
}
RESISTORS = ("rppd",)

SCALE_UM = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1

    @property
    def kind(self):
        return MODELS[self.model][0]

    @property
    def hv(self):
        return MODELS[self.model][1]


@dataclass
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""
    directions: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    def nets(self):
        found = list(self.ports)
        terminals = [(device.drain, device.gate, device.source, device.bulk) for device in self.devices]
        terminals += [(resistor.plus, resistor.minus, resistor.bulk) for resistor in self.resistors]
        for nets in terminals:
            for net in nets:
                if net not in found:
                    found.append(net)
        return found


def length_um(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([unp]?)", text.strip().lower())
    if not match:
        raise AnpitchError(f"{where}: cannot read length '{text}'")
    return round(float(match.group(1)) * SCALE_UM[match.group(2)], 6)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+"):
            if not lines:
                raise AnpitchError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AnpitchError(f"{path}: cannot read schematic ({error.strerror})")
    subckts = {}
    current = None
    for number, line in logical_lines(text):
        where = f"{path.name}:{number}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise AnpitchError(f"{where}: .SUBCKT inside .SUBCKT {current.name}")
            if len(words) < 2:
                raise AnpitchError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:], path=str(path))
        elif head == ".ENDS":
            if current is None:
                raise AnpitchError(f"{where}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head.startswith("*.PININFO"):
            if current is None:
                raise AnpitchError(f"{where}: *.PININFO outside a .SUBCKT")
            for word in words[1:]:
                port, _, direction = word.partition(":")
                if direction not in ("I", "O", "B"):
                    raise AnpitchError(f"{where}: cannot read pin direction '{word}'")
                current.directions[port] = direction
        elif head in (".GLOBAL", ".PARAM", ".END"):
            continue
        elif head[0] in "XM":
            if current is None:
                raise AnpitchError(f"{where}: device outside a .SUBCKT")
            found = device(words, where)
            (current.resistors if isinstance(found, Resistor) else current.devices).append(found)
        else:
            raise AnpitchError(f"{where}: cannot parse '{line}'")
    if current is not None:
        raise AnpitchError(f"{path.name}: .SUBCKT {current.name} has no .ENDS")
    if cell is None:
        if len(subckts) != 1:
            raise AnpitchError(f"{path.name}: expected one .SUBCKT, found {len(subckts)}")
        return next(iter(subckts.values()))
    if cell not in subckts:
        raise AnpitchError(f"{path.name}: no .SUBCKT {cell}")
    return subckts[cell]


def device(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if words[0][0].upper() == "X" and len(positional) == 4 and positional[-1] in RESISTORS:
        return resistor(words[0], positional, params, where)
    if len(positional) == 4 and positional[-1] not in MODELS:
        raise AnpitchError(f"{where}: {words[0]} has unknown model '{positional[-1]}'")
    if len(positional) != 5:
        raise AnpitchError(f"{where}: {words[0]} needs four nodes and a model")
    drain, gate, source, bulk, model = positional
    if model not in MODELS:
        raise AnpitchError(f"{where}: {words[0]} has unknown model '{model}'")
    for key in ("w", "l"):
        if key not in {name.lower() for name in params}:
            raise AnpitchError(f"{where}: {words[0]} has no {key}")
    params = {name.lower(): value for name, value in params.items()}
    try:
        fingers = int(params.get("ng", "1"))
        multiplier = int(params.get("m", "1"))
    except ValueError:
        raise AnpitchError(f"{where}: {words[0]} has a garbled ng or m")
    if fingers < 1:
        raise AnpitchError(f"{where}: {words[0]} has ng={fingers}")
    if multiplier != 1:
        raise AnpitchError(f"{where}: {words[0]} has m={multiplier}; write the fingers as ng instead")
    return Device(words[0], model, drain, gate, source, bulk,
                  length_um(params["w"], where), length_um(params["l"], where), fingers, multiplier)


def resistor(name, positional, params, where):
    plus, minus, bulk, model = positional
    params = {key.lower(): value for key, value in params.items()}
    for key in ("w", "l"):
        if key not in params:
            raise AnpitchError(f"{where}: {name} has no {key}")

    # a bent resistor would need its PCell's l, and the drawer places straight ones only
    unknown = set(params) - {"w", "l", "b", "m"}
    if unknown:
        raise AnpitchError(f"{where}: {name} has unknown parameter '{sorted(unknown)[0]}'")
    if params.get("b", "0") != "0":
        raise AnpitchError(f"{where}: {name} has b={params['b']}; only a straight resistor (b=0) is drawn")
    if params.get("m", "1") != "1":
        raise AnpitchError(f"{where}: {name} has m={params['m']}; draw parallel resistors as devices of their own")
    return Resistor(name, model, plus, minus, bulk, length_um(params["w"], where), length_um(params["l"], where))
