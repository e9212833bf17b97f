"""The slice template, template/slice.toml.

Its [io] part is generated from the kit's IO LEF by template/read_io_lef.py;
the rest (margins, budgets, straps, tracks, rings, routing) is chosen by hand.
Template.load() reads it, checks that the chosen part fits the IO cell and
gives the values by attribute or by key: template.width, template["straps"].
"""

import math
import tomllib
from pathlib import Path

from . import ROOT
from .errors import AnpitchError
from .rules import shown_path, snap_up

DEFAULT_PATH = ROOT / "template" / "slice.toml"

# how far the chain track may sit from the centre of the p2c pin, and how far
# a strap or track may poke into the side margin or into its neighbour
TOLERANCE = 1e-9

_MISSING = object()


class _Source:
    """Typed access to the parsed TOML with messages naming file and key."""

    def __init__(self, data, shown, prefix=""):
        self.data = data
        self.shown = shown
        self.prefix = prefix

    def error(self, message):
        return AnpitchError(f"{self.shown}: {message}")

    def get(self, key, kind=None, default=_MISSING):
        node = self.data
        full = self.prefix + key
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                if default is not _MISSING:
                    return default
                raise self.error(f"missing key '{full}'")
            node = node[part]
        if kind is not None:
            check = _KINDS[kind]
            if not check(node):
                raise self.error(f"'{full}' must be {kind}, not {node!r}")
        return node

    def number(self, key):
        return float(self.get(key, "a number"))

    def numbers(self, key, count):
        values = self.get(key, "an array of numbers")
        if len(values) != count:
            raise self.error(f"'{self.prefix}{key}' must hold {count} numbers, "
                             f"not {len(values)}")
        return tuple(float(v) for v in values)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


_KINDS = {
    "a number": _is_number,
    "a string": lambda v: isinstance(v, str),
    "a table": lambda v: isinstance(v, dict),
    "an array of tables": lambda v: isinstance(v, list) and all(isinstance(x, dict) for x in v),
    "an array of numbers": lambda v: isinstance(v, list) and all(_is_number(x) for x in v),
}


class Template:
    """The slice template: geometry of the IO cell plus the chosen floorplan."""

    FIELDS = ("width", "height", "side_margin", "budget", "edges", "straps", "tracks",
              "rings", "route", "bands", "p2c", "pad")

    def __init__(self, path, **values):
        self.path = Path(path)
        for name in self.FIELDS:
            setattr(self, name, values[name])

    def __getitem__(self, name):
        if name not in self.FIELDS:
            raise AnpitchError(f"the template has no field '{name}'")
        return getattr(self, name)

    def __contains__(self, name):
        return name in self.FIELDS

    def keys(self):
        return self.FIELDS

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path is not None else DEFAULT_PATH
        shown = shown_path(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise AnpitchError(f"template not found: {shown}") from None
        except OSError as exc:
            raise AnpitchError(f"cannot read template {shown}: {exc.strerror}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
            raise AnpitchError(f"template {shown} is not valid TOML: {exc}") from None
        src = _Source(data, shown)

        width = src.number("io.width")
        height = src.number("io.height")
        if width <= 0 or height <= 0:
            raise src.error(f"io.width and io.height must be positive, not {width}, {height}")
        p2c = src.numbers("io.p2c", 4)
        pad = src.numbers("io.pad", 4)
        bands = []
        for i, band in enumerate(src.get("io.band", "an array of tables")):
            sub = _Source(band, shown, prefix=f"io.band[{i}].")
            net = sub.get("net", "a string")
            layer = sub.get("layer", "a string")
            y0, y1 = sub.numbers("y", 2)
            if not y0 < y1:
                raise src.error(f"io.band[{i}].y = [{y0}, {y1}] is empty or reversed")
            bands.append({"net": net, "layer": layer, "y0": y0, "y1": y1})

        side_margin = src.number("slice.side_margin")
        budget = {kind: src.number(f"budget.{kind}")
                  for kind in src.get("budget", "a table")}
        edges = dict(src.get("edges", "a table"))

        straps = {}
        for net in src.get("strap", "a table"):
            straps[net] = src.numbers(f"strap.{net}.x", 2)
        tracks = {}
        for name in src.get("track", "a table"):
            tracks[name] = (src.number(f"track.{name}.x"), src.number(f"track.{name}.width"))

        rings = {}
        for name in ("nmos", "pmos"):
            rings[name] = dict(src.get(f"ring.{name}", "a table"))
        route = dict(src.get("route", "a table"))

        template = cls(path, width=width, height=height, side_margin=side_margin,
                       budget=budget, edges=edges, straps=straps, tracks=tracks,
                       rings=rings, route=route, bands=bands, p2c=p2c, pad=pad)
        template._validate(src)
        return template

    def _validate(self, src):
        if "chain" not in self.tracks:
            raise src.error("missing key 'track.chain'")
        p2c_centre = (self.p2c[0] + self.p2c[2]) / 2
        chain_x = self.tracks["chain"][0]
        if abs(chain_x - p2c_centre) > TOLERANCE:
            raise src.error(f"track.chain.x = {chain_x} is not the centre of the p2c pin "
                            f"({p2c_centre:.6g})")

        lo, hi = self.side_margin, self.width - self.side_margin
        if not 0 <= lo < hi:
            raise src.error(f"slice.side_margin = {self.side_margin} leaves no room "
                            f"in the width {self.width}")
        spans = []
        for net, (x0, x1) in self.straps.items():
            if not x0 < x1:
                raise src.error(f"strap.{net}.x = [{x0}, {x1}] is empty or reversed")
            spans.append((f"strap.{net}", x0, x1))
        for name, (x, w) in self.tracks.items():
            if not w > 0:
                raise src.error(f"track.{name}.width = {w} must be positive")
            spans.append((f"track.{name}", x - w / 2, x + w / 2))
        for key, x0, x1 in spans:
            if x0 < lo - TOLERANCE or x1 > hi + TOLERANCE:
                raise src.error(f"{key} spans x {x0:.6g}..{x1:.6g}, outside "
                                f"{lo:.6g}..{hi:.6g} (side margin {self.side_margin:.6g})")
        spans.sort(key=lambda s: s[1])
        for (key_a, _, a1), (key_b, b0, _) in zip(spans, spans[1:]):
            if b0 < a1 - TOLERANCE:
                raise src.error(f"{key_a} and {key_b} overlap "
                                f"({key_a} ends at {a1:.6g}, {key_b} starts at {b0:.6g})")

    def edge_distance(self, name, rules):
        """An [edges] entry { rule = "NAME", factor = F } as rules[NAME] * F, snapped up
        to the grid.  A plain number is snapped up as it is."""
        shown = shown_path(self.path)
        if name not in self.edges:
            raise AnpitchError(f"{shown}: missing key 'edges.{name}'")
        entry = self.edges[name]
        if _is_number(entry):
            return snap_up(float(entry), rules.grid)
        if not isinstance(entry, dict):
            raise AnpitchError(f"{shown}: 'edges.{name}' is not a distance: {entry!r}")
        unknown = set(entry) - {"rule", "factor"}
        if unknown:
            raise AnpitchError(f"{shown}: 'edges.{name}' has unknown keys: "
                               f"{', '.join(sorted(unknown))}")
        rule = entry.get("rule")
        if not isinstance(rule, str):
            raise AnpitchError(f"{shown}: missing key 'edges.{name}.rule'")
        factor = entry.get("factor", 1.0)
        if not _is_number(factor):
            raise AnpitchError(f"{shown}: 'edges.{name}.factor' must be a number, "
                               f"not {factor!r}")
        return snap_up(rules[rule] * float(factor), rules.grid)
