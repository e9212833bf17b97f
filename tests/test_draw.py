import json
import subprocess

import klayout.db as db
import pytest

from anpitch import ROOT
from anpitch.layout import geometry, planner
from anpitch.layout.geometry import LAYERS, Rules
from anpitch.layout.rules import RuleTable

CELL = "anp_schmitt33_x1"
MACRO = ROOT / "klayout" / "draw_slice.rb"
RULES = ROOT / "rules" / "sg13g2_rules.toml"


def nm(value):
    return round(value * 1000)


def rect_nm(values):
    return tuple(nm(v) for v in values)


def draw(plan, out, rules=RULES):
    return subprocess.run(["klayout", "-zz", "-rd", f"plan={plan}", "-rd", f"rules={rules}",
                           "-rd", f"out={out}", "-r", str(MACRO)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def expected_shapes(document, rules):
    boxes = []
    texts = []
    for primitive in document["primitives"]:
        kind = primitive["type"]
        if kind == "band":
            shapes = geometry.band(rules, nm(primitive["x"]), nm(primitive["x1"]), nm(primitive["y"]),
                                   nm(primitive["y1"]), primitive["edge"], nm(primitive["past"]))
        elif kind == "ring":
            shapes = geometry.ring(rules, primitive["kind"], primitive["hv"], rect_nm(primitive["inner"]),
                                   nm(primitive["width"]))
        elif kind == "mos":
            shapes, _ = geometry.mos(rules, primitive["kind"], primitive["hv"], nm(primitive["x"]),
                                     nm(primitive["y"]), nm(primitive["w"]),
                                     [nm(v) for v in primitive["lengths"]], primitive["gate_nets"],
                                     primitive["strip_nets"], primitive["head"], primitive["strip_vias"])
        elif kind == "via1":
            shapes = geometry.via_array(rules, rect_nm(primitive["region"]))
        elif kind == "rppd":
            shapes, _ = geometry.rppd(rules, nm(primitive["x"]), nm(primitive["y"]), nm(primitive["w"]),
                                      nm(primitive["l"]), primitive["nets"], primitive["head"])
        elif kind == "wire":
            boxes.append((LAYERS[primitive["layer"]], rect_nm(primitive["rect"])))
            continue
        elif kind == "pin":
            rect = rect_nm(primitive["rect"])
            boxes.append((LAYERS[primitive["layer"] + ".pin"], rect))
            centre = ((rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2)
            texts.append((LAYERS[primitive["layer"] + ".text"], primitive["net"], centre))
            continue
        else:
            raise AssertionError(f"plan has a {kind} primitive the test does not know")
        boxes += [(LAYERS[layer], rect) for layer, rect in shapes.items]
    return sorted(boxes), sorted(texts)


def drawn_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    boxes = []
    texts = []
    others = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer = (info.layer, info.datatype)
            for shape in cell.shapes(index).each():
                if shape.is_box():
                    box = shape.box
                    boxes.append((layer, (box.left, box.bottom, box.right, box.top)))
                elif shape.is_text():
                    texts.append((layer, shape.text_string, (shape.text_pos.x, shape.text_pos.y)))
                else:
                    others.append((layer, str(shape)))
    names = [cell.name for cell in layout.each_cell()]
    return names, sorted(boxes), sorted(texts), others


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    return planner.write(CELL, out=tmp_path_factory.mktemp("plan") / "plan.json")


def write_plan(document, folder):
    path = folder / "plan.json"
    path.write_text(json.dumps(document, indent=1) + "\n")
    return path


def empty_out(folder):
    out = folder / "gds" / f"{CELL}.gds"
    out.parent.mkdir()
    return out


def assert_refused(result, out, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert message.startswith("draw_slice: error:"), result.stderr
    assert "\n" not in message, result.stderr
    for word in words:
        assert word in message, message
    assert not out.exists()
    assert list(out.parent.iterdir()) == []


def test_drawing_matches_python_geometry(plan, tmp_path):
    out = tmp_path / f"{CELL}.gds"
    result = draw(plan, out)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    document = json.loads(plan.read_text())
    boxes, texts = expected_shapes(document, Rules(RuleTable.load(RULES)))
    names, drawn_boxes, drawn_texts, others = drawn_shapes(out)
    assert names == [CELL]
    assert others == []
    assert drawn_boxes == boxes
    assert drawn_texts == texts
    assert {net for _, net, _ in texts} == set(document["ports"])


def test_resistor_is_drawn_as_the_python_geometry(tmp_path):
    plan = planner.write("anp_secprot", out=tmp_path / "plan.json")
    out = tmp_path / "gds" / "anp_secprot.gds"
    out.parent.mkdir()
    result = draw(plan, out)
    assert result.returncode == 0, result.stderr

    document = json.loads(plan.read_text())
    assert [item["type"] for item in document["primitives"]].count("rppd") == 1
    boxes, texts = expected_shapes(document, Rules(RuleTable.load(RULES)))
    _, drawn_boxes, drawn_texts, others = drawn_shapes(out)
    assert others == []
    assert drawn_boxes == boxes and drawn_texts == texts
    assert {LAYERS["SalBlock"], LAYERS["EXTBlock"]} <= {layer for layer, _ in drawn_boxes}


def test_refuses_a_bbox_off_by_one_grid_step(plan, tmp_path):
    document = json.loads(plan.read_text())
    index = next(i for i, p in enumerate(document["primitives"]) if p["type"] == "mos")
    bbox = document["primitives"][index]["bbox"]
    bbox[2] = round(bbox[2] + 0.005, 3)
    out = empty_out(tmp_path)
    assert_refused(draw(write_plan(document, tmp_path), out), out, f"primitive {index} (mos", str(bbox[2]))


def test_refuses_an_unknown_primitive(plan, tmp_path):
    document = json.loads(plan.read_text())
    document["primitives"].append({"type": "resistor", "bbox": [0, 0, 1, 1]})
    index = len(document["primitives"]) - 1
    out = empty_out(tmp_path)
    assert_refused(draw(write_plan(document, tmp_path), out), out, f"primitive {index} (resistor)", "unknown type")


def test_refuses_a_truncated_plan(plan, tmp_path):
    text = plan.read_text()
    path = tmp_path / "plan.json"
    path.write_text(text[:len(text) // 2])
    out = empty_out(tmp_path)
    assert_refused(draw(path, out), out, "not valid JSON")


def test_refuses_a_rule_table_without_a_used_rule(plan, tmp_path):
    lines = RULES.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("Cnt_a ")]
    assert len(kept) == len(lines) - 1
    rules = tmp_path / "rules.toml"
    rules.write_text("".join(kept))
    out = empty_out(tmp_path)
    assert_refused(draw(plan, out, rules), out, "rule 'Cnt_a' is not in the rule table")
