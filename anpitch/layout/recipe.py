import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from anpitch.errors import AnpitchError

DOMAINS = ("vddio", "vdd", "ground")
ROWS = ("bottom", "top")
EDGES = ("bottom", "top")


@dataclass
class Group:
    name: str
    row: str
    ring: str
    supply: str
    devices: list


@dataclass
class Resistors:
    name: str
    row: str
    devices: list


@dataclass
class Recipe:
    cell: str
    kind: str
    ports: dict
    nets: dict
    groups: list
    path: str = ""
    netlist: str = ""
    resistors: list = field(default_factory=list)


def need(table, key, where, kind=None):
    if key not in table:
        raise AnpitchError(f"{where}: missing '{key}'")
    value = table[key]
    if kind is not None and not isinstance(value, kind):
        raise AnpitchError(f"{where}: '{key}' has the wrong type")
    return value


def load(path, cell):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise AnpitchError(f"{path}: cannot read recipe ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise AnpitchError(f"{path.name}: garbled recipe ({error})")
    where = path.name
    unknown = set(data) - {"kind", "ports", "nets", "group", "resistor", "netlist"}
    if unknown:
        raise AnpitchError(f"{where}: unknown key '{sorted(unknown)[0]}'")

    ports = need(data, "ports", where, dict)
    for port, place in ports.items():
        if not isinstance(place, dict) or len({"track", "strap"} & set(place)) != 1:
            raise AnpitchError(f"{where}: port {port} needs exactly one of track or strap")
        for edge in place.get("edges", []):
            if edge not in EDGES:
                raise AnpitchError(f"{where}: port {port} has unknown edge '{edge}'")
        if "track" in place and not place.get("edges"):
            raise AnpitchError(f"{where}: port {port} on a track needs its edges")

    nets = need(data, "nets", where, dict)
    for net, domain in nets.items():
        if domain not in DOMAINS:
            raise AnpitchError(f"{where}: net {net} has unknown domain '{domain}'")

    groups = []
    for index, table in enumerate(need(data, "group", where, list)):
        here = f"{where} group {index + 1}"
        group = Group(need(table, "name", here, str), need(table, "row", here, str),
                      need(table, "ring", here, str), need(table, "supply", here, str),
                      need(table, "devices", here, list))
        if group.row not in ROWS:
            raise AnpitchError(f"{here}: unknown row '{group.row}'")
        if not group.devices:
            raise AnpitchError(f"{here}: no devices")
        groups.append(group)

    resistors = []
    tables = data.get("resistor", [])
    if not isinstance(tables, list):
        raise AnpitchError(f"{where}: 'resistor' has the wrong type")
    for index, table in enumerate(tables):
        here = f"{where} resistor {index + 1}"
        entry = Resistors(need(table, "name", here, str), need(table, "row", here, str),
                          need(table, "devices", here, list))
        if entry.row not in ROWS:
            raise AnpitchError(f"{here}: unknown row '{entry.row}'")
        if not entry.devices:
            raise AnpitchError(f"{here}: no devices")
        resistors.append(entry)

    # the schematic that is drawn, a file of the cell's folder
    netlist = data.get("netlist", f"{cell}.cdl")
    if not isinstance(netlist, str) or Path(netlist).name != netlist or not netlist.endswith(".cdl"):
        raise AnpitchError(f"{where}: netlist must name a .cdl file in the cell's folder")
    return Recipe(cell, need(data, "kind", where, str), ports, nets, groups, str(path), netlist, resistors)
