import math
from pathlib import Path

from anpitch import ROOT
from anpitch.errors import AnpitchError
from anpitch.layout.rules import read_toml, shown_path, snap_up

DEFAULT_PATH = ROOT / "template" / "slice.toml"

# float slack in the placement checks
TOLERANCE = 1e-9


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


KINDS = {
    "a number": is_number,
    "a string": lambda value: isinstance(value, str),
    "a table": lambda value: isinstance(value, dict),
    "an array of tables": lambda value: isinstance(value, list)
    and all(isinstance(item, dict) for item in value),
    "an array of numbers": lambda value: isinstance(value, list)
    and all(is_number(item) for item in value),
}


def fail(path, message):
    return AnpitchError(f"{shown_path(path)}: {message}")


class Template:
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

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path is not None else DEFAULT_PATH
        data = read_toml(path, "template")

        def value(key, kind, node=data, prefix=""):
            for part in key.split("."):
                if not isinstance(node, dict) or part not in node:
                    raise fail(path, f"missing key '{prefix}{key}'")
                node = node[part]
            if not KINDS[kind](node):
                raise fail(path, f"'{prefix}{key}' must be {kind}, not {node!r}")
            return node

        def number(key):
            return float(value(key, "a number"))

        def numbers(key, count, node=data, prefix=""):
            values = value(key, "an array of numbers", node, prefix)
            if len(values) != count:
                raise fail(path, f"'{prefix}{key}' must hold {count} numbers, "
                                 f"not {len(values)}")
            return tuple(float(item) for item in values)

        # io cell
        width = number("io.width")
        height = number("io.height")
        if width <= 0 or height <= 0:
            raise fail(path, f"io.width and io.height must be positive, not {width}, {height}")
        p2c = numbers("io.p2c", 4)
        pad = numbers("io.pad", 4)
        bands = []
        for i, band in enumerate(value("io.band", "an array of tables")):
            prefix = f"io.band[{i}]."
            net = value("net", "a string", band, prefix)
            layer = value("layer", "a string", band, prefix)
            y0, y1 = numbers("y", 2, band, prefix)
            if not y0 < y1:
                raise fail(path, f"io.band[{i}].y = [{y0}, {y1}] is empty or reversed")
            bands.append({"net": net, "layer": layer, "y0": y0, "y1": y1})

        # chosen floorplan
        side_margin = number("slice.side_margin")
        budget = {kind: number(f"budget.{kind}") for kind in value("budget", "a table")}
        edges = dict(value("edges", "a table"))
        straps = {net: numbers(f"strap.{net}.x", 2) for net in value("strap", "a table")}
        tracks = {name: (number(f"track.{name}.x"), number(f"track.{name}.width"))
                  for name in value("track", "a table")}
        rings = {name: dict(value(f"ring.{name}", "a table")) for name in ("nmos", "pmos")}
        route = dict(value("route", "a table"))

        template = cls(path, width=width, height=height, side_margin=side_margin,
                       budget=budget, edges=edges, straps=straps, tracks=tracks,
                       rings=rings, route=route, bands=bands, p2c=p2c, pad=pad)
        template.check()
        return template

    def check(self):
        # chain on the p2c pin
        if "chain" not in self.tracks:
            raise fail(self.path, "missing key 'track.chain'")
        p2c_centre = (self.p2c[0] + self.p2c[2]) / 2
        chain_x = self.tracks["chain"][0]
        if abs(chain_x - p2c_centre) > TOLERANCE:
            raise fail(self.path, f"track.chain.x = {chain_x} is not the centre of the p2c pin "
                                  f"({p2c_centre:.6g})")

        # spans inside the margins
        left, right = self.side_margin, self.width - self.side_margin
        if not 0 <= left < right:
            raise fail(self.path, f"slice.side_margin = {self.side_margin} leaves no room "
                                  f"in the width {self.width}")
        spans = []
        for net, (x0, x1) in self.straps.items():
            if not x0 < x1:
                raise fail(self.path, f"strap.{net}.x = [{x0}, {x1}] is empty or reversed")
            spans.append((f"strap.{net}", x0, x1))
        for name, (x, width) in self.tracks.items():
            if not width > 0:
                raise fail(self.path, f"track.{name}.width = {width} must be positive")
            spans.append((f"track.{name}", x - width / 2, x + width / 2))
        for key, x0, x1 in spans:
            if x0 < left - TOLERANCE or x1 > right + TOLERANCE:
                raise fail(self.path, f"{key} spans x {x0:.6g}..{x1:.6g}, outside "
                                      f"{left:.6g}..{right:.6g} "
                                      f"(side margin {self.side_margin:.6g})")

        # no overlaps
        spans.sort(key=lambda span: span[1])
        for (first, _, end), (second, start, _) in zip(spans, spans[1:]):
            if start < end - TOLERANCE:
                raise fail(self.path, f"{first} and {second} overlap "
                                      f"({first} ends at {end:.6g}, {second} starts at {start:.6g})")

    def edge_distance(self, name, rules):
        """Return rules[rule] * factor for a { rule, factor } entry, or a plain number as it is, snapped up."""
        if name not in self.edges:
            raise fail(self.path, f"missing key 'edges.{name}'")
        entry = self.edges[name]
        if is_number(entry):
            return snap_up(float(entry), rules.grid)
        if not isinstance(entry, dict):
            raise fail(self.path, f"'edges.{name}' is not a distance: {entry!r}")
        unknown = set(entry) - {"rule", "factor"}
        if unknown:
            raise fail(self.path, f"'edges.{name}' has unknown keys: {', '.join(sorted(unknown))}")
        rule = entry.get("rule")
        if not isinstance(rule, str):
            raise fail(self.path, f"missing key 'edges.{name}.rule'")
        factor = entry.get("factor", 1.0)
        if not is_number(factor):
            raise fail(self.path, f"'edges.{name}.factor' must be a number, not {factor!r}")
        return snap_up(rules[rule] * float(factor), rules.grid)
