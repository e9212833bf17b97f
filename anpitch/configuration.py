from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT
from anpitch.errors import AnpitchError
from anpitch.layout.rules import read_toml, shown_path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_SECTIONS = ("typ", "bcs", "wcs")
CORNER_FILES = {"lib", "extra_lib", "rcx"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vddio: float
    res: str = "typ"

    def volts(self, domain):
        return {"vddio": self.vddio, "vdd": self.vdd, "ground": 0.0}[domain]


def files(config, root=ROOT, parents=()):
    """The configuration and every file it includes, each as (path, table), in the order that sign-off merges them.

    Included files come before the file that names them, and a branch that holds a locked limits file comes
    before the others."""
    config = Path(config)
    if config.resolve() in parents:
        raise AnpitchError(f"{shown_path(config)} includes itself")
    data = read_toml(config, "sign-off configuration")
    names = data.get("include", [])
    names = [names] if isinstance(names, str) else names
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise AnpitchError(f"{shown_path(config)}: include is neither a file name nor a list of them")

    limits, others = [], []
    for name in names:
        path = Path(root) / name
        if not path.is_file():
            raise AnpitchError(f"{shown_path(config)}: the included file {name} cannot be read")
        branch = files(path, root, (*parents, config.resolve()))
        (limits if any(part.name.endswith(".limits.toml") for part, _ in branch) else others).append(branch)
    merged, seen = [], set()
    for path, table in [part for branch in limits + others for part in branch]:
        if path.resolve() not in seen:
            seen.add(path.resolve())
            merged.append((path, table))
    return merged + [(config, data)]


def read_corners(config, root=ROOT):
    """The corners of a configuration and its included files, merged by name as sign-off merges them."""
    entries, origins = {}, {}
    for path, data in files(config, root):
        table = data.get("corner", [])
        if not isinstance(table, list) or not all(isinstance(entry, dict) for entry in table):
            raise AnpitchError(f"{shown_path(path)}: corner is not an array of tables")
        for entry in table:
            name = entry.get("name")
            if not isinstance(name, str):
                raise AnpitchError(f"{shown_path(path)}: a corner has no name")
            if name not in entries:
                entries[name], origins[name] = dict(entry), path
                continue
            added = set(entry) - {"name"} - CORNER_FILES
            if added:
                raise AnpitchError(f"{shown_path(path)}: corner {name} is set in {shown_path(origins[name])}, "
                                         f"and only lib, extra_lib and rcx may be added to it, not {min(added)}")
            entries[name].update(entry)
    if not entries:
        raise AnpitchError(f"{shown_path(config)}: no [[corner]] in it or its included files")
    return [corner(entry, origins[name]) for name, entry in entries.items()]


def corner(entry, origin):
    where = f"{shown_path(origin)}: corner {entry['name']}"
    try:
        found = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                       float(entry["params"]["vddio"]), entry.get("res", "typ"))
    except (KeyError, TypeError, ValueError):
        raise AnpitchError(f"{where} needs name, process, temp, vdd and params.vddio") from None
    if found.process not in PROCESSES:
        raise AnpitchError(f"{where}: process {found.process!r} is none of {', '.join(PROCESSES)}")
    if found.res not in RESISTOR_SECTIONS:
        raise AnpitchError(f"{where}: res {found.res!r} is none of {', '.join(RESISTOR_SECTIONS)}")

    # the decks load no capacitor or bipolar models, so a corner that moves them is not one they can run
    for part in ("cap", "hbt"):
        if entry.get(part, "typ") != "typ":
            raise AnpitchError(f"{where}: {part} = {entry[part]!r}, and the anpitch decks load no {part} section")
    return found


def rows(config, root=ROOT):
    """Every [[spec]] entry of a configuration and its included files, each with the file that holds it."""
    found = []
    for path, data in files(config, root):
        table = data.get("spec", [])
        if not isinstance(table, list):
            raise AnpitchError(f"{shown_path(path)}: spec is not an array of tables")
        found += [(path, entry) for entry in table]
    return found
