from anpitch.errors import AnpitchError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
}

# spacing between shapes of different primitives, by kit rule name
SPACING = {
    ("Activ", "Activ"): "Act_b",
    ("GatPoly", "GatPoly"): "Gat_b1",
    ("GatPoly", "Activ"): "Gat_d",
    ("Cont", "Cont"): "Cnt_b",
    ("Metal1", "Metal1"): "M1_e",
    ("Metal2", "Metal2"): "Mn_e",
    ("Via1", "Via1"): "V1_b",
    ("pSD", "pSD"): "pSD_b",
    ("pSD", "Activ"): "pSD_d",
    ("pSD", "GatPoly"): "pSD_j1",
    ("ThickGateOx", "ThickGateOx"): "TGO_e",
    ("ThickGateOx", "Activ"): "TGO_b",
    ("ThickGateOx", "GatPoly"): "TGO_d",
    ("NWell", "NWell"): "NW_b1",
    ("NWell", "Activ"): "NW_d1",
    ("SalBlock", "SalBlock"): "Sal_b",
    ("SalBlock", "GatPoly"): "Sal_d",
    ("SalBlock", "Activ"): "Sal_d",
    ("EXTBlock", "EXTBlock"): "EXTB_b",
    ("EXTBlock", "pSD"): "EXTB_c",
}


class Rules:
    """Rule values in nm, looked up by kit name."""

    def __init__(self, table):
        self.table = table
        self.grid = self.nm("grid")

    def nm(self, name):
        return round(self.table[name] * 1000)

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return self.nm(name)

    def area(self, name):
        return round(self.table[name] * 1e6)

    def length_for_area(self, name, width):
        return self.up(-(-self.area(name) // width))

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return value // self.grid * self.grid

    def spacing(self, first, second):
        name = SPACING.get((first, second)) or SPACING.get((second, first))
        return self.nm(name) if name else None


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def union(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def frame(outer, inner):
    return [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]


def row_of(start, span, size, space, rules):
    """Lower edges of as many cuts of `size` as fit in `span`, centred."""
    count = (span + space) // (size + space)
    if count < 1:
        return []
    total = count * size + (count - 1) * space
    first = start + rules.down((span - total) // 2)
    return [first + index * (size + space) for index in range(count)]


class Shapes:
    def __init__(self, items=()):
        self.items = list(items)

    def add(self, layer, rect):
        if rect[0] >= rect[2] or rect[1] >= rect[3]:
            raise AnpitchError(f"empty {layer} shape {rect}")
        self.items.append((layer, tuple(rect)))

    def bbox(self):
        return union(rect for _, rect in self.items)

    def layer_boxes(self):
        boxes = {}
        for layer, rect in self.items:
            boxes[layer] = union([boxes[layer], rect]) if layer in boxes else rect
        return boxes


def mos_dimensions(rules, hv, lengths):
    # beside a short gate the strip's Metal2 branch passes the gate's Metal2 landing, so the contacts keep clear of it
    gap = max(rules.Cnt_f, rules.up(rules.Mn_a + rules.Mn_b - rules.Cnt_a // 2 - rules.down(min(lengths) // 2)))
    end = max(rules.Act_c, rules.Cnt_c + rules.Cnt_a + gap)
    inner = max(2 * gap + rules.Cnt_a, rules.Gat_b1 if hv else rules.Gat_b)
    pad_high = rules.Cnt_a + 2 * rules.Cnt_d
    via_pad = rules.V1_a + 2 * rules.V1_c1
    # the gate's Metal1 pad must clear the strips' Metal1, which ends past the last contact
    head_gap = max(rules.Gat_c, rules.Cnt_e - rules.Cnt_d,
                   rules.M1_b + rules.M1_c1 - rules.Cnt_c - (rules.Cnt_d + rules.Cnt_a // 2 - via_pad // 2))
    return {"gap": gap, "end": end, "inner": inner, "pad_high": pad_high, "via_pad": via_pad,
            "head_gap": rules.up(head_gap), "strip_metal": rules.Cnt_a + 2 * rules.M1_c1}


def oriented(local, pins, x, y, height, head):
    """Shapes and pins drawn with their heads up, turned over for heads at the bottom and moved to (x, y)."""
    shapes = Shapes()
    for layer, rect in local.items:
        if head == "bottom":
            rect = (rect[0], height - rect[3], rect[2], height - rect[1])
        shapes.add(layer, shift(rect, x, y))
    for pin in pins:
        pin["x"] += x
        pin["y"] = y + (height - pin["y"] if head == "bottom" else pin["y"])
    return shapes, pins


def mos(rules, kind, hv, x, y, w, lengths, gate_nets, strip_nets, head, strip_vias=None):
    """Shapes and pins of a row of gates on one Activ, gates vertical.

    (x, y) is the lower left corner of Activ; head is the side of the gate contacts.
    """
    if len(strip_nets) != len(lengths) + 1 or len(gate_nets) != len(lengths):
        raise AnpitchError("mos: strips must be one more than gates")
    strip_vias = strip_vias or [True] * len(strip_nets)
    size = mos_dimensions(rules, hv, lengths)
    cut, enclosure = rules.Cnt_a, rules.Cnt_c
    via, via_half = rules.V1_a, rules.V1_a // 2
    # Metal2 ends past a Via1 by V1_c1, because the deck's table has no Mn_c1 (0.05 um in the layout rules)
    landing_half = rules.Mn_a // 2
    pins = []

    lefts = []
    position = size["end"]
    for length in lengths:
        lefts.append(position)
        position += length + size["inner"]
    width = position - size["inner"] + size["end"]
    local = Shapes()
    local.add("Activ", (0, 0, width, w))

    cuts = row_of(enclosure, w - 2 * enclosure, cut, rules.Cnt_b, rules)
    if not cuts:
        raise AnpitchError(f"mos: w {w / 1000:.3f} um holds no contact")
    strip_top = cuts[-1] + cut + rules.M1_c1
    strip_bottom = min(cuts[0] - rules.M1_c1, strip_top - rules.length_for_area("M1_d", size["strip_metal"]))
    for index, net in enumerate(strip_nets):
        if index == 0:
            left = size["end"] - size["gap"] - cut
        elif index == len(lengths):
            left = lefts[-1] + lengths[-1] + size["gap"]
        else:
            right_of_gate = lefts[index - 1] + lengths[index - 1]
            left = right_of_gate + rules.down((size["inner"] - cut) // 2)
        centre = left + cut // 2
        for bottom in cuts:
            local.add("Cont", (left, bottom, left + cut, bottom + cut))
        half = size["strip_metal"] // 2
        local.add("Metal1", (centre - half, strip_bottom, centre + half, strip_top))
        if not strip_vias[index]:
            continue
        via_top = strip_top - rules.V1_c1
        local.add("Via1", (centre - via_half, via_top - via, centre + via_half, via_top))
        local.add("Metal2", (centre - landing_half, via_top - via - rules.V1_c1,
                             centre + landing_half, via_top))
        pins.append({"net": net, "x": centre, "y": via_top - via_half, "role": "strip"})

    pad_bottom = w + size["head_gap"]
    pad_top = pad_bottom + size["pad_high"]
    contact_bottom = pad_bottom + rules.Cnt_d
    contact_centre = contact_bottom + cut // 2
    pad_half = size["via_pad"] // 2
    for index, (left, length) in enumerate(zip(lefts, lengths)):
        local.add("GatPoly", (left, -rules.Gat_c, left + length, pad_top))
        centre = left + rules.down(length // 2)
        if length < cut + 2 * rules.Cnt_d:
            half = (cut + 2 * rules.Cnt_d) // 2
            local.add("GatPoly", (centre - half, pad_bottom, centre + half, pad_top))
        if index + 1 < len(lengths) and gate_nets[index + 1] == gate_nets[index]:
            local.add("GatPoly", (left, pad_bottom, lefts[index + 1] + lengths[index + 1], pad_top))
        local.add("Cont", (centre - cut // 2, contact_bottom, centre + cut // 2, contact_bottom + cut))
        pad_long = max(size["via_pad"], rules.length_for_area("M1_d", size["via_pad"]))
        local.add("Metal1", (centre - pad_half, contact_centre - pad_half,
                             centre + pad_half, contact_centre - pad_half + pad_long))
        local.add("Via1", (centre - via_half, contact_centre - via_half, centre + via_half, contact_centre + via_half))
        local.add("Metal2", (centre - landing_half, contact_centre - via_half - rules.V1_c1,
                             centre + landing_half, contact_centre + via_half + rules.V1_c1))
        pins.append({"net": gate_nets[index], "x": centre, "y": contact_centre, "role": "gate"})

    if kind == "pmos":
        along = rules.pSD_i1 if hv else rules.pSD_i
        local.add("pSD", (-rules.pSD_c, -along, width + rules.pSD_c, max(w + along, pad_top)))

    return oriented(local, pins, x, y, w, head)


def rppd_end(rules):
    """Poly past each end of a resistor's body: the contact, its enclosure and the fixed gap to SalBlock."""
    return rules.Cnt_d + rules.Cnt_a + rules.Rppd_c


def rppd(rules, x, y, w, l, nets, head):
    """Shapes and pins of a straight rppd, its body of length l along x between two contact heads.

    (x, y) is the lower left corner of the poly; head is the side of the heads' Via1.
    """
    if len(nets) != 2:
        raise AnpitchError("rppd: a resistor has two terminals")
    cut = rules.Cnt_a
    end = rppd_end(rules)
    poly = (0, 0, 2 * end + l, w)
    local = Shapes()
    local.add("GatPoly", poly)
    local.add("SalBlock", (end, -rules.Sal_c, end + l, w + rules.Sal_c))
    local.add("EXTBlock", grow(poly, rules.Rppd_d))
    local.add("pSD", grow(poly, rules.Rppd_b))

    cuts = row_of(rules.Cnt_d, w - 2 * rules.Cnt_d, cut, rules.Cnt_b, rules)
    if not cuts:
        raise AnpitchError(f"rppd: w {w / 1000:.3f} um holds no contact")
    metal = cut + 2 * rules.M1_c1
    strip_top = cuts[-1] + cut + rules.M1_c1
    strip_bottom = min(cuts[0] - rules.M1_c1, strip_top - rules.length_for_area("M1_d", metal))
    via, via_half = rules.V1_a, rules.V1_a // 2
    landing_half = rules.Mn_a // 2
    pins = []
    for net, left in zip(nets, (rules.Cnt_d, poly[2] - rules.Cnt_d - cut)):
        centre = left + cut // 2
        for bottom in cuts:
            local.add("Cont", (left, bottom, left + cut, bottom + cut))
        local.add("Metal1", (centre - metal // 2, strip_bottom, centre + metal // 2, strip_top))
        via_top = strip_top - rules.V1_c1
        local.add("Via1", (centre - via_half, via_top - via, centre + via_half, via_top))
        local.add("Metal2", (centre - landing_half, via_top - via - rules.V1_c1, centre + landing_half, via_top))
        pins.append({"net": net, "x": centre, "y": via_top - via_half, "role": "strip"})

    return oriented(local, pins, x, y, w, head)


def mos_width(rules, hv, lengths):
    size = mos_dimensions(rules, hv, lengths)
    return 2 * size["end"] + sum(lengths) + (len(lengths) - 1) * size["inner"]


def ring(rules, kind, hv, inner, width):
    """Guard ring of Activ, Cont and Metal1 around `inner`, with its implant, well and oxide."""
    shapes = Shapes()
    outer = grow(inner, width)
    for rect in frame(outer, inner):
        shapes.add("Activ", rect)
        shapes.add("Metal1", rect)
    cut, space = rules.Cnt_a, rules.Cnt_b
    offset = rules.down((width - cut) // 2)
    for y0 in (outer[1] + offset, inner[3] + offset):
        for x0 in row_of(outer[0] + rules.Cnt_c, outer[2] - outer[0] - 2 * rules.Cnt_c, cut, space, rules):
            shapes.add("Cont", (x0, y0, x0 + cut, y0 + cut))
    for x0 in (outer[0] + offset, inner[2] + offset):
        for y0 in row_of(inner[1] + space, inner[3] - inner[1] - 2 * space, cut, space, rules):
            shapes.add("Cont", (x0, y0, x0 + cut, y0 + cut))
    if kind == "ptap":
        for rect in frame(grow(outer, rules.pSD_c1), grow(inner, -rules.pSD_c1)):
            shapes.add("pSD", rect)
    if hv:
        shapes.add("ThickGateOx", grow(outer, rules.TGO_a))
    if kind == "ntap":
        shapes.add("NWell", grow(outer, rules.NW_e1 if hv else rules.NW_e))
    return shapes


def band(rules, x0, x1, y0, y1, edge, past):
    """VSS substrate tie along a slice edge; its pSD runs `past` beyond that edge."""
    shapes = Shapes()
    inset = rules.pSD_c1
    shapes.add("Activ", (x0 + inset, y0, x1 - inset, y1))
    shapes.add("Metal1", (x0 + inset, y0, x1 - inset, y1))
    below, above = (past, inset) if edge == "bottom" else (inset, past)
    shapes.add("pSD", (x0, y0 - below, x1, y1 + above))
    cut = rules.Cnt_a
    row = row_of(y0 + rules.Cnt_c, y1 - y0 - 2 * rules.Cnt_c, cut, rules.Cnt_b, rules)
    for x in row_of(x0 + inset + rules.Cnt_c, x1 - x0 - 2 * inset - 2 * rules.Cnt_c, cut, rules.Cnt_b, rules):
        for y in row:
            shapes.add("Cont", (x, y, x + cut, y + cut))
    return shapes


def via_array(rules, region):
    """Via1 cuts filling `region` (the area both metals cover, enclosures already taken off)."""
    shapes = Shapes()
    cut = rules.V1_a
    xs = row_of(region[0], region[2] - region[0], cut, rules.V1_b, rules)
    ys = row_of(region[1], region[3] - region[1], cut, rules.V1_b, rules)
    if len(xs) > rules.table["V1_b1_nr"] and len(ys) > rules.table["V1_b1_nr"]:
        xs = row_of(region[0], region[2] - region[0], cut, rules.V1_b1, rules)
        ys = row_of(region[1], region[3] - region[1], cut, rules.V1_b1, rules)
    if not xs or not ys:
        raise AnpitchError(f"no Via1 fits in {region}")
    for x in xs:
        for y in ys:
            shapes.add("Via1", (x, y, x + cut, y + cut))
    return shapes
