import json
from dataclasses import dataclass, field
from pathlib import Path

from anpitch import ROOT
from anpitch.layout import cdl, geometry, recipe as recipes
from anpitch.errors import AnpitchError
from anpitch.layout.geometry import Rules, Shapes, shift
from anpitch.layout.rules import RuleTable
from anpitch.layout.template import Template

# lengths for which the process specification (HV-NMOS and HV-PMOS sections) allows 3.3 V on the gate
VDDIO_LENGTH = {"nmos": 600, "pmos": 500}
MIN_LENGTH = {("nmos", True): "Gat_a3", ("pmos", True): "Gat_a4",
              ("nmos", False): "Gat_a1", ("pmos", False): "Gat_a2"}


@dataclass
class Stack:
    kind: str
    hv: bool
    w: int
    lengths: list = field(default_factory=list)
    gate_nets: list = field(default_factory=list)
    strip_nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    x: int = 0
    y: int = 0


@dataclass
class Pin:
    net: str
    x: int
    y: int
    row: str
    on_ring: bool = False


def um(value):
    return round(value / 1000, 3)


def nm(value):
    return round(value * 1000)


def rect_um(rect):
    return [um(v) for v in rect]


class Planner:
    def __init__(self, cell, rules=None, template=None, root=ROOT):
        self.cell = cell
        self.root = Path(root)
        self.table = rules or RuleTable.load()
        self.rules = Rules(self.table)
        self.template = template or Template.load()
        self.primitives = []
        self.landed = {}

    # inputs

    def read(self):
        folder = self.root / "cells" / self.cell
        self.recipe = recipes.load(folder / f"{self.cell}.toml", self.cell)
        self.circuit = cdl.parse(folder / self.recipe.netlist, self.cell)
        if self.recipe.kind not in self.template.budget:
            raise AnpitchError(f"{self.cell}: unknown slice kind '{self.recipe.kind}'")
        self.height = nm(self.template.budget[self.recipe.kind])
        self.width = nm(self.template.width)
        self.check_nets()
        self.check_devices()

    def check_nets(self):
        for net in self.circuit.nets():
            if net not in self.recipe.nets:
                raise AnpitchError(f"{self.cell}: net {net} is not placed by the recipe")
        for port in self.circuit.ports:
            if port not in self.recipe.ports:
                raise AnpitchError(f"{self.cell}: port {port} has no track or strap in the recipe")
        for port, place in self.recipe.ports.items():
            if port not in self.circuit.ports:
                raise AnpitchError(f"{self.cell}: recipe places port {port}, which the schematic lacks")
            if "track" in place and place["track"] not in self.template.tracks:
                raise AnpitchError(f"{self.cell}: port {port} on unknown track '{place['track']}'")
            if "strap" in place and place["strap"] not in self.template.straps:
                raise AnpitchError(f"{self.cell}: port {port} on unknown strap '{place['strap']}'")

    def placed(self, rows, devices, kind):
        """The names that the recipe's rows place, each once and each in the schematic."""
        placed = [name for row in rows for name in row]
        names = [device.name for device in devices]
        for name in placed:
            if name not in names:
                raise AnpitchError(f"{self.cell}: recipe places {kind}{name}, which the schematic lacks")
            if placed.count(name) > 1:
                raise AnpitchError(f"{self.cell}: recipe places {name} twice")
        return placed

    def check_devices(self):
        grid = self.rules.grid
        placed = self.placed([group.devices for group in self.recipe.groups], self.circuit.devices, "")
        devices = {device.name: device for device in self.circuit.devices}
        for group in self.recipe.groups:
            ring = self.template.rings.get(group.ring)
            if ring is None:
                raise AnpitchError(f"{self.cell}: group {group.name} has unknown ring '{group.ring}'")
            if ring["net"] != "supply" and ring["net"] != group.supply:
                raise AnpitchError(f"{self.cell}: group {group.name} on {group.supply}, but a {group.ring} ring "
                                   f"is tied to {ring['net']}")
            if len({devices[name].hv for name in group.devices}) > 1:
                raise AnpitchError(f"{self.cell}: group {group.name} mixes thick and thin oxide")
            for name in group.devices:
                device = devices[name]
                if device.kind != group.ring:
                    raise AnpitchError(f"{self.cell}: {name} is {device.kind} in a {group.ring} group")
                if device.bulk != group.supply:
                    raise AnpitchError(f"{self.cell}: bulk of {name} is {device.bulk}, but its group "
                                       f"{group.name} is tied to {group.supply}")

        for device in self.circuit.devices:
            if device.name not in placed:
                raise AnpitchError(f"{self.cell}: device {device.name} is in no group of the recipe")
            fingers = device.fingers
            w, length = nm(device.w), nm(device.l)
            least_w = self.rules.Cnt_a + 2 * self.rules.Cnt_c
            least_l = self.rules.nm(MIN_LENGTH[(device.kind, device.hv)])
            if length < least_l or length % grid:
                raise AnpitchError(f"{self.cell}: {device.name} l {device.l} um cannot be built "
                                   f"(at least {um(least_l)} um on the {um(grid)} um grid)")
            if w % (fingers * grid) or w // fingers < least_w:
                raise AnpitchError(f"{self.cell}: {device.name} w {device.w} um in {fingers} fingers cannot be built "
                                   f"(at least {um(least_w)} um a finger on the {um(grid)} um grid)")
            domains = {self.recipe.nets[net] for net in (device.drain, device.gate, device.source, device.bulk)}
            if device.hv and "vddio" in domains and length < VDDIO_LENGTH[device.kind]:
                raise AnpitchError(f"{self.cell}: {device.name} l {device.l} um is shorter than "
                                   f"{um(VDDIO_LENGTH[device.kind])} um on a VDDIO-domain net")
            if not device.hv and self.recipe.nets[device.gate] == "vddio":
                raise AnpitchError(f"{self.cell}: thin-oxide {device.name} has its gate on {device.gate}, "
                                   f"a VDDIO-domain net")
            if not device.hv and "vddio" in domains:
                raise AnpitchError(f"{self.cell}: thin-oxide {device.name} touches a VDDIO-domain net")
        self.check_resistors()

    def check_resistors(self):
        grid = self.rules.grid
        placed = self.placed([entry.devices for entry in self.recipe.resistors], self.circuit.resistors, "resistor ")
        for resistor in self.circuit.resistors:
            if resistor.name not in placed:
                raise AnpitchError(f"{self.cell}: resistor {resistor.name} is in no resistor row of the recipe")
            if self.recipe.nets[resistor.bulk] != "ground":
                raise AnpitchError(f"{self.cell}: {resistor.name} has its body on {resistor.bulk}, but an rppd "
                                   f"lies on the substrate, which is ground")
            for key, least in (("w", self.rules.Rppd_a), ("l", self.rules.Rppd_e)):
                size = nm(getattr(resistor, key))
                if size < least or size % grid:
                    raise AnpitchError(f"{self.cell}: {resistor.name} {key} {getattr(resistor, key)} um cannot be "
                                       f"built (at least {um(least)} um on the {um(grid)} um grid)")

    # stacks

    def stacks(self, group):
        devices = {device.name: device for device in self.circuit.devices}
        stacks = []
        for name in group.devices:
            device = devices[name]
            fingers = device.fingers
            w = nm(device.w) // fingers
            strips = [device.source if index % 2 == 0 else device.drain for index in range(fingers + 1)]
            current = stacks[-1] if stacks else None
            fits = current and (current.kind, current.hv, current.w) == (device.kind, device.hv, w)
            if fits and strips[-1] == current.strip_nets[-1] and strips[0] != current.strip_nets[-1]:
                strips.reverse()
            if fits and len(current.devices) == 1 and current.strip_nets[0] in (strips[0], strips[-1]) \
                    and current.strip_nets[-1] not in (strips[0], strips[-1]):
                current.strip_nets.reverse()
                current.gate_nets.reverse()
                current.lengths.reverse()
                if strips[-1] == current.strip_nets[-1]:
                    strips.reverse()
            if fits and strips[0] == current.strip_nets[-1]:
                current.strip_nets += strips[1:]
            else:
                current = Stack(device.kind, device.hv, w, strip_nets=list(strips))
                stacks.append(current)
            current.lengths += [nm(device.l)] * fingers
            current.gate_nets += [device.gate] * fingers
            current.devices.append(name)
        return stacks

    def mos(self, stack, head, x=None, y=None):
        ring_net = self.ring_net_of(stack)
        return geometry.mos(self.rules, stack.kind, stack.hv, stack.x if x is None else x,
                            stack.y if y is None else y, stack.w, stack.lengths, stack.gate_nets,
                            stack.strip_nets, head, [net != ring_net for net in stack.strip_nets])

    def ring_net_of(self, stack):
        return self.group_of_stack[id(stack)].supply

    # placement

    def columns(self):
        columns = [tuple(nm(v) for v in span) for span in self.template.straps.values()]
        for x, width in self.template.tracks.values():
            columns.append((nm(x) - nm(width) // 2, nm(x) + nm(width) // 2))
        return columns

    def column_shift(self, pins, avoid):
        """How far a set of (x, net) pins must move right to clear the columns and the pins in `avoid`."""
        reach = self.rules.Mn_a // 2 + self.rules.Mn_e
        needed = 0
        for x, net in pins:
            for left, right in self.columns():
                if x + reach > left and x - reach < right:
                    needed = max(needed, right + reach - x)
            for other, other_net in avoid:
                if other_net != net and abs(other - x) < reach + self.rules.Mn_a // 2:
                    needed = max(needed, other + reach + self.rules.Mn_a // 2 - x)
        return needed

    def clearance_x(self, left_shapes, right_shapes):
        """Least distance from the left object's origin to the right one's so that no rule is broken."""
        gap = 0
        for layer_a, box_a in left_shapes.layer_boxes().items():
            for layer_b, box_b in right_shapes.layer_boxes().items():
                space = self.rules.spacing(layer_a, layer_b)
                if space is not None:
                    gap = max(gap, box_a[2] + space - box_b[0])
        return gap

    def place_row(self, row, start, avoid=()):
        head = "top" if row == "bottom" else "bottom"
        cursor = start
        placed = []
        for group in [g for g in self.recipe.groups if g.row == row]:
            stacks = self.stacks(group)
            for stack in stacks:
                self.group_of_stack[id(stack)] = group
            ring_width = nm(self.template.rings[group.ring]["width"])
            heights = [stack.w for stack in stacks]
            for stack in stacks:
                stack.y = max(heights) - stack.w if row == "bottom" else 0
            margins = None
            previous = None
            for index, stack in enumerate(stacks):
                shapes, pins = self.mos(stack, head, x=0)
                if previous is None:
                    margins = self.ring_margins(stacks, head, group)
                    x = cursor + self.ring_reach(group, stack.hv, ring_width) + ring_width + margins[0] \
                        - shapes.bbox()[0]
                else:
                    x = self.clearance_x(self.mos(previous, head)[0], shapes)
                while True:
                    xs = [(pin["x"] + x, pin["net"]) for pin in pins]
                    if previous is None:
                        xs.append((x + shapes.bbox()[0] - margins[0] - ring_width // 2, group.supply))
                    needed = self.column_shift(xs, avoid)
                    if not needed:
                        break
                    x = self.rules.up(x + needed)
                stack.x = x
                previous = stack
            inner = self.ring_inner(stacks, head, group, margins)
            ring = geometry.ring(self.rules, self.template.rings[group.ring]["kind"],
                                 stacks[0].hv, inner, ring_width)
            placed.append({"group": group, "stacks": stacks, "inner": inner, "ring": ring,
                           "width": ring_width, "head": head})
            cursor = ring.bbox()[2] + self.rules.nm("NW_b1")

        resistors = {resistor.name: resistor for resistor in self.circuit.resistors}
        for name in [name for entry in self.recipe.resistors if entry.row == row for name in entry.devices]:
            entry = {"resistor": resistors[name], "x": 0, "y": 0, "head": head}
            shapes, pins = self.rppd(entry)
            x = cursor - shapes.bbox()[0]
            if placed:
                x = max(x, self.clearance_x(self.group_shapes(placed[-1]), shapes))
            while True:
                needed = self.column_shift([(pin["x"] + x, pin["net"]) for pin in pins], avoid)
                if not needed:
                    break
                x = self.rules.up(x + needed)
            entry["x"] = x
            placed.append(entry)
            cursor = self.group_shapes(entry).bbox()[2] + self.rules.nm("NW_b1")
        return placed

    def rppd(self, entry):
        resistor = entry["resistor"]
        return geometry.rppd(self.rules, entry["x"], entry["y"], nm(resistor.w), nm(resistor.l),
                             [resistor.plus, resistor.minus], entry["head"])

    def ring_reach(self, group, hv, width):
        """How far the ring's well, implant or oxide reaches past its outer edge."""
        probe = geometry.ring(self.rules, self.template.rings[group.ring]["kind"], hv, (0, 0, 10000, 10000), width)
        return -width - probe.bbox()[0]

    def ring_margins(self, stacks, head, group):
        """Distances from the stacks' layer boxes to the ring's inner edge: left, bottom, right, top."""
        kind = self.template.rings[group.ring]["kind"]
        ring_layers = {"Activ": 0, "Metal1": 0}
        if kind == "ptap":
            ring_layers["pSD"] = self.rules.pSD_c1
        boxes = Shapes()
        for stack in stacks:
            for layer, rect in self.mos(stack, head, x=0)[0].items:
                boxes.add(layer, rect)
        margin = 0
        for layer_r, reach in ring_layers.items():
            for layer_s in boxes.layer_boxes():
                space = self.rules.spacing(layer_r, layer_s)
                if space is not None:
                    margin = max(margin, space + reach)
        return (margin, margin, margin, margin)

    def ring_inner(self, stacks, head, group, margins):
        shapes = Shapes()
        for stack in stacks:
            for layer, rect in self.mos(stack, head)[0].items:
                shapes.add(layer, rect)
        box = shapes.bbox()
        return (box[0] - margins[0], box[1] - margins[1], box[2] + margins[2], box[3] + margins[3])

    # routing

    def route(self, rows):
        pins = [pin for placed in rows.values() for entry in placed for pin in self.pins_of(entry)]

        # a net that only joins two devices through their shared diffusion needs no wire
        counts = {}
        for pin in pins:
            counts[pin.net] = counts.get(pin.net, 0) + 1
        self.unrouted = {net for net, count in counts.items() if count == 1 and net not in self.recipe.ports}
        pins = [pin for pin in pins if pin.net not in self.unrouted]
        self.pins = pins

        reach = self.rules.Mn_a + self.rules.Mn_b
        below = set()
        for low in pins:
            for high in pins:
                if low.row == "bottom" and high.row == "top" and low.net != high.net \
                        and abs(low.x - high.x) < reach:
                    below.add((low.net, high.net))

        below |= self.shared_tracks()

        spans = {}
        for pin in pins:
            spans.setdefault(pin.net, []).append(pin.x)
        for port, place in self.recipe.ports.items():
            if "track" in place:
                spans.setdefault(port, []).append(nm(self.template.tracks[place["track"]][0]))
            else:
                left, right = (nm(v) for v in self.template.straps[place["strap"]])
                spans.setdefault(port, []).extend([left, right])
        half = self.rules.V1_a // 2 + self.rules.V1_c1
        intervals = {net: (min(xs) - half, max(xs) + half) for net, xs in spans.items()}
        self.tracks = self.assign_tracks(intervals, below, {net: self.signal_domain(net) for net in intervals})
        self.intervals = intervals

    def shared_tracks(self):
        """Two ports may share a track when one leaves by the bottom edge and the other by the top, and then
        the bottom one's trunk must lie lower so that their Metal2 pieces do not meet."""
        order = set()
        on_track = {}
        for port, place in self.recipe.ports.items():
            if "track" in place:
                on_track.setdefault(place["track"], []).append(port)
        for track, ports in on_track.items():
            if len(ports) == 1:
                continue
            edges = {port: tuple(self.recipe.ports[port]["edges"]) for port in ports}
            if len(ports) > 2 or sorted(edges.values()) != [("bottom",), ("top",)]:
                raise AnpitchError(f"{self.cell}: ports {' and '.join(ports)} share the {track} track, "
                                   f"which only one port leaving by each edge can")
            low, high = sorted(ports, key=lambda port: edges[port] != ("bottom",))
            order.add((low, high))
        return order

    def signal_domain(self, net):
        """The swing of a signal net, VDD or VDDIO, or None for a supply or ground net."""
        if "strap" in self.recipe.ports.get(net, {}):
            return None
        domain = self.recipe.nets.get(net)
        return domain if domain in ("vdd", "vddio") else None

    def assign_tracks(self, intervals, below, swings=None):
        space = self.rules.M1_b
        swings = swings or {}
        track = {}
        waiting = set(intervals)

        def overlap(first, second):
            (low, high), (other_low, other_high) = intervals[first], intervals[second]
            return low < other_high + space and other_low < high + space

        # a VDDIO signal trunk beside a VDD one would couple its full swing into thin-oxide gates
        def beside(net, other, level):
            if abs(track[other] - level) != 1 or not overlap(net, other):
                return False
            return {swings.get(net), swings.get(other)} == {"vdd", "vddio"}

        while waiting:
            ready = [net for net in waiting if all(a not in waiting for a, b in below if b == net)]
            if not ready:
                raise AnpitchError(f"{self.cell}: the channel cannot be routed, vertical constraints "
                                   f"form a loop among {', '.join(sorted(waiting))}")
            net = min(ready, key=lambda name: (intervals[name][0], name))
            level = max([track[a] + 1 for a, b in below if b == net] + [0])
            while any((track[other] == level and overlap(net, other)) or beside(net, other, level) for other in track):
                level += 1
            track[net] = level
            waiting.remove(net)
        return track

    # vertical

    def clearance_y(self, below, above):
        """Least shift of `above` (shapes at y offset 0) so that it clears every shape of `below`."""
        lift = None
        boxes_below = below.layer_boxes()
        for layer_a, box_a in boxes_below.items():
            for layer_b, box_b in above.layer_boxes().items():
                space = self.rules.spacing(layer_a, layer_b)
                if space is None:
                    continue
                if box_a[0] - space < box_b[2] and box_b[0] < box_a[2] + space:
                    need = box_a[3] + space - box_b[1]
                    lift = need if lift is None else max(lift, need)
        return lift

    def plan(self):
        self.read()
        self.group_of_stack = {}
        r = self.rules
        margin = nm(self.template.side_margin)
        band_width = nm(self.template.edges["band_width"])
        past = nm(self.template.edge_distance("psd_past_edge", self.table))
        start = max(nm(span[1]) for span in self.template.straps.values()) + r.NW_b1

        # rows, left to right
        rows = {"bottom": self.place_row("bottom", start)}
        below = [(pin.x, pin.net) for entry in rows["bottom"] for pin in self.pins_of(entry)]
        rows["top"] = self.place_row("top", start, below)
        for entry in rows["bottom"] + rows["top"]:
            if self.group_shapes(entry).bbox()[2] > self.width - margin:
                name = entry["resistor"].name if "resistor" in entry else f"group {entry['group'].name}"
                raise AnpitchError(f"{self.cell}: {name} runs past the side margin")
        self.route(rows)

        # bottom band and bottom row
        self.bands = {
            "bottom": {"x": margin, "x1": self.width - margin, "y": 0, "y1": band_width, "past": past},
            "top": {"x": margin, "x1": self.width - margin, "y": self.height - band_width, "y1": self.height,
                    "past": past},
        }
        bands = {edge: geometry.band(r, band["x"], band["x1"], band["y"], band["y1"], edge, band["past"])
                 for edge, band in self.bands.items()}
        self.band_shapes = bands
        floor = Shapes(bands["bottom"].items)
        for entry in rows["bottom"]:
            self.lift(entry, self.clearance_y(floor, self.group_shapes(entry)))
        for entry in rows["bottom"]:
            floor.items += self.group_shapes(entry).items

        # channel
        trunk_width = nm(self.template.route["trunk_width"])
        pitch = nm(self.template.route["track_pitch"])
        if pitch < trunk_width + r.M1_b:
            raise AnpitchError("template track_pitch is below trunk_width plus M1_b")
        probe = Shapes([("Metal1", (margin, 0, self.width - margin, trunk_width))])
        channel = r.up(self.clearance_y(floor, probe) or 0)
        self.trunks = {}
        for net, level in self.tracks.items():
            x0, x1 = self.intervals[net]
            self.trunks[net] = (x0, channel + level * pitch, x1, channel + level * pitch + trunk_width)
            floor.add("Metal1", self.trunks[net])

        # top row, then the top band must still fit
        for entry in rows["top"]:
            self.lift(entry, self.clearance_y(floor, self.group_shapes(entry)))
        for entry in rows["top"]:
            floor.items += self.group_shapes(entry).items
        top = bands["top"]
        need = self.clearance_y(floor, Shapes([(layer, shift(rect, 0, band_width - self.height))
                                               for layer, rect in top.items]))
        if need is not None and need > self.height - band_width:
            raise AnpitchError(f"{self.cell}: slice needs {um(need + band_width)} um, "
                               f"more than its budget of {um(self.height)} um")
        nwell_edge = nm(self.template.edge_distance("nwell_from_edge", self.table))
        nwell = floor.layer_boxes().get("NWell")
        if nwell and (nwell[3] > self.height - nwell_edge or nwell[1] < nwell_edge):
            raise AnpitchError(f"{self.cell}: NWell comes closer than {um(nwell_edge)} um to an edge")

        self.emit(rows)
        return self.document()

    def lift(self, entry, distance):
        distance = self.rules.up(distance or 0)
        if "resistor" in entry:
            entry["y"] += distance
            return
        for stack in entry["stacks"]:
            stack.y += distance
        entry["inner"] = shift(entry["inner"], 0, distance)
        entry["ring"] = Shapes([(layer, shift(rect, 0, distance)) for layer, rect in entry["ring"].items])

    def group_shapes(self, entry):
        if "resistor" in entry:
            return self.rppd(entry)[0]
        shapes = Shapes(entry["ring"].items)
        for stack in entry["stacks"]:
            shapes.items += self.mos(stack, entry["head"])[0].items
        return shapes

    # output

    def add(self, primitive, bbox, **fields):
        entry = {"type": primitive}
        entry.update(fields)
        entry["bbox"] = rect_um(bbox)
        self.primitives.append(entry)

    def emit(self, rows):
        r = self.rules
        for edge, band in self.bands.items():
            self.add("band", self.band_shapes[edge].bbox(), edge=edge, **{key: um(value) for key, value in band.items()})

        via_half = r.V1_a // 2
        landing = r.Mn_a // 2
        trunk_y = {net: (rect[1] + rect[3]) // 2 for net, rect in self.trunks.items()}

        for row, placed in rows.items():
            for entry in placed:
                if "resistor" in entry:
                    resistor = entry["resistor"]
                    self.add("rppd", self.rppd(entry)[0].bbox(), name=resistor.name, x=um(entry["x"]),
                             y=um(entry["y"]), w=resistor.w, l=resistor.l, nets=[resistor.plus, resistor.minus],
                             head=entry["head"])
                    for pin in self.pins_of(entry):
                        if pin.net not in self.unrouted:
                            self.branch(pin, trunk_y[pin.net], via_half, landing)
                    continue
                group, inner, width = entry["group"], entry["inner"], entry["width"]
                hv = entry["stacks"][0].hv
                kind = self.template.rings[group.ring]["kind"]
                self.add("ring", entry["ring"].bbox(), kind=kind, hv=hv, inner=rect_um(inner),
                         width=um(width), net=group.supply)
                for stack in entry["stacks"]:
                    shapes, pins = self.mos(stack, entry["head"])
                    self.add("mos", shapes.bbox(), name="+".join(stack.devices), kind=stack.kind, hv=stack.hv,
                             x=um(stack.x), y=um(stack.y), w=um(stack.w), lengths=[um(v) for v in stack.lengths],
                             gate_nets=stack.gate_nets, strip_nets=stack.strip_nets, head=entry["head"],
                             strip_vias=[net != group.supply and net not in self.unrouted for net in stack.strip_nets])

                    # supply strips join the ring on the side away from the channel
                    strips = [rect for layer, rect in shapes.items if layer == "Metal1"]
                    for index, net in enumerate(stack.strip_nets):
                        if net != group.supply:
                            continue
                        metal = strips[index]
                        if row == "bottom":
                            rect = (metal[0], inner[1] - width, metal[2], metal[3])
                        else:
                            rect = (metal[0], metal[1], metal[2], inner[3] + width)
                        self.add("wire", rect, layer="Metal1", rect=rect_um(rect), net=net)

                for pin in self.pins_of(entry):
                    if pin.net in self.unrouted:
                        continue
                    if pin.on_ring:
                        self.via(pin.x - via_half, pin.y - via_half, pin.x + via_half, pin.y + via_half)
                    self.branch(pin, trunk_y[pin.net], via_half, landing)

        for net, rect in self.trunks.items():
            self.add("wire", rect, layer="Metal1", rect=rect_um(rect), net=net)

        # straps, with vias to their trunk and to the edge bands
        height = self.height
        for port, place in self.recipe.ports.items():
            if "strap" not in place:
                continue
            x0, x1 = (nm(v) for v in self.template.straps[place["strap"]])
            rect = (x0, 0, x1, height)
            self.add("wire", rect, layer="Metal2", rect=rect_um(rect), net=port)
            self.add("pin", rect, layer="Metal2", rect=rect_um(rect), net=port)
            if port in trunk_y:
                y = trunk_y[port]
                self.via(x0 + r.Mn_c, y - via_half, x1 - r.Mn_c, y + via_half)
            if port == self.template.edges["band_net"]:
                for band in self.band_shapes.values():
                    metal = band.layer_boxes()["Metal1"]
                    self.via(x0 + r.Mn_c, metal[1] + r.V1_c1, x1 - r.Mn_c, metal[3] - r.V1_c1)

        # signal ports on their tracks
        for port, place in self.recipe.ports.items():
            if "track" not in place:
                continue
            x, track_width = (nm(v) for v in self.template.tracks[place["track"]])
            left, right = x - track_width // 2, x + track_width // 2
            y = trunk_y[port]
            edges = place["edges"]
            bottom = 0 if "bottom" in edges else y - via_half - r.V1_c1
            top = height if "top" in edges else y + via_half + r.V1_c1
            rect = (left, bottom, right, top)
            self.add("wire", rect, layer="Metal2", rect=rect_um(rect), net=port)
            self.via(x - via_half, y - via_half, x + via_half, y + via_half)
            pin_length = nm(1.0)
            for edge in edges:
                pin = (left, 0, right, pin_length) if edge == "bottom" else (left, height - pin_length, right, height)
                self.add("pin", pin, layer="Metal2", rect=rect_um(pin), net=port)

    def pins_of(self, entry):
        row = "bottom" if entry["head"] == "top" else "top"
        if "resistor" in entry:
            return [Pin(pin["net"], pin["x"], pin["y"], row) for pin in self.rppd(entry)[1]]
        group = entry["group"]
        pins = []
        for stack in entry["stacks"]:
            for pin in self.mos(stack, entry["head"])[1]:
                if pin["role"] == "gate" or pin["net"] != group.supply:
                    pins.append(Pin(pin["net"], pin["x"], pin["y"], row))
        inner, width = entry["inner"], entry["width"]
        x = inner[0] - width // 2
        y = inner[3] + width // 2 if row == "bottom" else inner[1] - width // 2
        pins.append(Pin(group.supply, x, y, row, on_ring=True))
        return pins

    def branch(self, pin, trunk, via_half, landing):
        r = self.rules
        low, high = sorted((pin.y, trunk))
        rect = (pin.x - landing, low - via_half - r.V1_c1, pin.x + landing, high + via_half + r.V1_c1)
        self.add("wire", rect, layer="Metal2", rect=rect_um(rect), net=pin.net)

        # a branch from the other row that lands too close shares the first one's via
        landed = self.landed.setdefault(pin.net, [])
        near = [x for x in landed if abs(x - pin.x) < 2 * via_half + r.V1_b]
        if near:
            left, right = sorted((near[0], pin.x))
            bridge = (left - landing, trunk - via_half - r.V1_c1, right + landing, trunk + via_half + r.V1_c1)
            self.add("wire", bridge, layer="Metal2", rect=rect_um(bridge), net=pin.net)
            return
        landed.append(pin.x)
        self.via(pin.x - via_half, trunk - via_half, pin.x + via_half, trunk + via_half)

    def via(self, x0, y0, x1, y1):
        shapes = geometry.via_array(self.rules, (x0, y0, x1, y1))
        self.add("via1", shapes.bbox(), region=rect_um((x0, y0, x1, y1)))

    def document(self):
        return {
            "cell": self.cell,
            "width": um(self.width),
            "height": um(self.height),
            "ports": list(self.circuit.ports),
            "primitives": self.primitives,
        }


def write(cell, out=None, root=ROOT, rules=None):
    document = Planner(cell, rules=rules, root=root).plan()
    out = Path(out) if out else Path(root) / "build" / "plan" / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=1) + "\n")
    return out
