from pathlib import Path

import klayout.db as db

from anpitch import ROOT
from anpitch.layout import cdl
from anpitch.layout import recipe as recipes
from anpitch.errors import AnpitchError
from anpitch.layout.geometry import LAYERS
from anpitch.layout.template import Template

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
POWER = {"VDDIO", "VDD"}
GROUND = {"VSS"}


def microns(value):
    return f"{value / 1000:.3f}"


def rect_line(box):
    return f"        RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def read_pins(cell, layout):
    pins = {}
    for layer in ("Metal1", "Metal2"):
        shapes = cell.shapes(layout.layer(*LAYERS[layer + ".pin"]))
        texts = cell.shapes(layout.layer(*LAYERS[layer + ".text"]))
        labels = [(text.text_string, text.text_pos) for text in texts.each() if text.is_text()]
        for shape in shapes.each():
            box = shape.box
            names = {name for name, point in labels if box.contains(point)}
            if len(names) != 1:
                raise AnpitchError(f"{cell.name}: {layer} pin at {box} carries {len(names)} labels")
            pins.setdefault(names.pop(), []).append((layer, box))
    return pins


def write(cell_name, root=ROOT, gds=None, out=None):
    root = Path(root)
    template = Template.load()
    gds = Path(gds) if gds else root / "build" / "gds" / f"{cell_name}.gds"
    out = Path(out) if out else root / "build" / "views" / "lef" / f"{cell_name}.lef"
    if not gds.exists():
        raise AnpitchError(f"{gds}: no layout, draw the cell first")
    circuit = cdl.parse(root / "cells" / cell_name / f"{cell_name}.cdl", cell_name)
    kind = recipes.load(root / "cells" / cell_name / f"{cell_name}.toml", cell_name).kind
    width = round(template.width * 1000)
    height = round(template.budget[kind] * 1000)

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise AnpitchError(f"{gds}: no cell {cell_name}")
    pins = read_pins(cell, layout)
    for port in circuit.ports:
        if port not in pins:
            raise AnpitchError(f"{cell_name}: port {port} has no pin in the layout")

    lines = [
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {cell_name} 0.000 0.000 ;",
        f"  SIZE {microns(width)} BY {microns(height)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in circuit.ports:
        use = "POWER" if port in POWER else "GROUND" if port in GROUND else "SIGNAL"
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[circuit.directions.get(port, 'B')]} ;",
                  f"    USE {use} ;", "    PORT"]
        for layer, box in sorted(pins[port], key=lambda item: (item[0], item[1].bottom, item[1].left)):
            lines += [f"      LAYER {layer} ;", rect_line(box)]
        lines += ["    END", f"  END {port}"]

    # everything else on the routing layers is blockage
    lines.append("  OBS")
    whole = db.Box(0, 0, width, height)
    lines += ["      LAYER Metal1 ;", rect_line(whole), "      LAYER Via1 ;", rect_line(whole)]
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2"]))).merged()
    for _, box in (item for items in pins.values() for item in items):
        metal -= db.Region(box)
    if not metal.is_empty():
        lines.append("      LAYER Metal2 ;")
        for polygon in metal.decompose_trapezoids_to_region().each():
            lines.append(rect_line(polygon.bbox()))
    lines += ["  END", f"END {cell_name}", ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n".join(lines) + "\nEND LIBRARY\n")
    return out
