import json
import math
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from anpitch import ROOT
from anpitch.layout import cdl, geometry, planner
from anpitch.errors import AnpitchError
from anpitch.layout.rules import RuleTable
from anpitch.layout.template import Template
from cell_copy import copy_cell

CASES = ROOT / "tests" / "cases"
BAD = sorted(path.name for path in CASES.iterdir() if (path / "case.toml").exists())
CELL = "anp_schmitt33_x1"
DOWN = "anp_down33_x1"
RULES = geometry.Rules(RuleTable.load())


def run_plan(root, *extra, cell=CELL):
    command = [sys.executable, "-m", "anpitch", "--root", str(root), "plan", cell, *extra]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("name", BAD)
def test_bad_input_stops_with_one_line(name, tmp_path):
    case = tomllib.loads((CASES / name / "case.toml").read_text())
    cell = case.get("cell", CELL)
    shutil.copytree(CASES / name / "cells", tmp_path / "cells")
    extra = []
    if "drop_rule" in case:
        lines = (ROOT / "rules" / "sg13g2_rules.toml").read_text().splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(case["drop_rule"] + " ")]
        assert len(kept) == len(lines) - 1
        (tmp_path / "rules.toml").write_text("".join(kept))
        extra = ["--rules", str(tmp_path / "rules.toml")]
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / f"{cell}.gds").write_text("stale")

    result = run_plan(tmp_path, *extra, cell=cell)

    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("anpitch: error:")
    assert case["expect"] in lines[0]
    assert not (tmp_path / "build" / "plan" / f"{cell}.json").exists()
    assert not (tmp_path / "build" / "gds" / f"{cell}.gds").exists()


def test_every_bad_input_kind_has_a_case():
    assert set(BAD) >= {"cdl_garbled", "unknown_model", "unbuildable_length", "unbuildable_width",
                        "short_hv_nmos_on_vddio", "short_hv_pmos_on_vddio", "unplaced_net", "missing_rule", "over_budget",
                        "lv_gate_on_vddio", "unbuildable_rppd_width", "unbuildable_rppd_length"}


@pytest.fixture(scope="module")
def plan():
    return planner.Planner(CELL).plan()


def shapes_of(plan):
    rules = geometry.Rules(RuleTable.load())
    found = []
    for item in plan["primitives"]:
        nm = lambda value: round(value * 1000)
        kind = item["type"]
        if kind == "mos":
            shapes, _ = geometry.mos(rules, item["kind"], item["hv"], nm(item["x"]), nm(item["y"]), nm(item["w"]),
                                     [nm(v) for v in item["lengths"]], item["gate_nets"], item["strip_nets"],
                                     item["head"], item["strip_vias"])
        elif kind == "ring":
            shapes = geometry.ring(rules, item["kind"], item["hv"], tuple(nm(v) for v in item["inner"]),
                                   nm(item["width"]))
        elif kind == "band":
            shapes = geometry.band(rules, nm(item["x"]), nm(item["x1"]), nm(item["y"]), nm(item["y1"]),
                                   item["edge"], nm(item["past"]))
        elif kind == "via1":
            shapes = geometry.via_array(rules, tuple(nm(v) for v in item["region"]))
        elif kind == "rppd":
            shapes, _ = geometry.rppd(rules, nm(item["x"]), nm(item["y"]), nm(item["w"]), nm(item["l"]),
                                      item["nets"], item["head"])
        else:
            shapes = geometry.Shapes()
            shapes.add(item["layer"], tuple(nm(v) for v in item["rect"]))
        assert tuple(nm(v) for v in item["bbox"]) == shapes.bbox(), item
        found.append((item, shapes))
    return found


def test_plan_is_repeatable(plan):
    assert json.dumps(planner.Planner(CELL).plan()) == json.dumps(plan)


def test_nothing_enters_the_side_margins(plan):
    for _, shapes in shapes_of(plan):
        for layer, rect in shapes.items:
            assert rect[0] >= 3000 and rect[2] <= 77000, (layer, rect)


def test_nwell_keeps_half_nw_b1_from_the_edges(plan):
    height = round(plan["height"] * 1000)
    for _, shapes in shapes_of(plan):
        for layer, rect in shapes.items:
            if layer == "NWell":
                assert rect[1] >= 900 and rect[3] <= height - 900


def test_every_group_has_its_ring(plan):
    rings = [item for item in plan["primitives"] if item["type"] == "ring"]
    for item in plan["primitives"]:
        if item["type"] != "mos":
            continue
        kind = "ptap" if item["kind"] == "nmos" else "ntap"
        box = item["bbox"]
        assert any(ring["kind"] == kind and ring["inner"][0] <= box[0] and ring["inner"][1] <= box[1]
                   and ring["inner"][2] >= box[2] and ring["inner"][3] >= box[3] for ring in rings), item["name"]


def test_pad_track_runs_the_full_height(plan):
    height = plan["height"]
    wires = [item for item in plan["primitives"] if item["type"] == "wire" and item["net"] == "A"
             and item["layer"] == "Metal2" and item["rect"][0] <= 20.0 <= item["rect"][2]]
    assert any(wire["rect"][1] == 0.0 and wire["rect"][3] == height for wire in wires)
    pins = [item["rect"] for item in plan["primitives"] if item["type"] == "pin" and item["net"] == "A"]
    assert sorted(rect[1] for rect in pins) == [0.0, height - 1.0]


def test_bands_on_both_edges(plan):
    bands = [item for item in plan["primitives"] if item["type"] == "band"]
    assert sorted(band["edge"] for band in bands) == ["bottom", "top"]
    assert [band["y"] for band in bands if band["edge"] == "bottom"] == [0.0]
    assert [band["y1"] for band in bands if band["edge"] == "top"] == [plan["height"]]


def test_channel_loop_is_refused():
    rules = RuleTable.load()
    planning = planner.Planner(CELL, rules=rules)
    with pytest.raises(AnpitchError, match="vertical constraints form a loop"):
        planning.cell = CELL
        planning.assign_tracks({"P": (0, 1000), "Q": (0, 1000)}, {("P", "Q"), ("Q", "P")})


def test_tracks_follow_vertical_constraints_in_either_order():
    planning = planner.Planner(CELL)
    intervals = {"P": (0, 1000), "Q": (500, 1500)}
    assert planning.assign_tracks(intervals, {("P", "Q")}) == {"P": 0, "Q": 1}
    assert planning.assign_tracks(intervals, {("Q", "P")}) == {"Q": 0, "P": 1}


def stacks_of(root, cell=CELL):
    planning = planner.Planner(cell, root=root)
    planning.plan()
    return {item["name"]: item for item in planning.primitives if item["type"] == "mos"}


def test_shared_diffusion(plan):
    stacks = {item["name"]: item for item in plan["primitives"] if item["type"] == "mos"}
    assert stacks["XMN2+XMN1"]["strip_nets"] == ["X", "n2", "VSS"]
    assert stacks["XMN2+XMN1"]["gate_nets"] == ["A", "A"]


def test_net_inside_one_shared_strip_is_not_routed():
    primitives = planner.Planner("anp_iso12_x1").plan()["primitives"]
    wired = {item["net"] for item in primitives if item["type"] == "wire" and "net" in item}
    assert {"p1", "p2"}.isdisjoint(wired)
    assert {"n1", "A", "ISO", "Y"} <= wired
    for stack in (item for item in primitives if item["type"] == "mos"):
        for net, via in zip(stack["strip_nets"], stack["strip_vias"]):
            assert via == (net in {"n1", "Y"}), (stack["name"], net)


def fingers(device, count):
    def edit(text):
        changed, found = re.subn(rf"^({device} .*) ng=1", rf"\g<1> ng={count}", text, flags=re.MULTILINE)
        assert found == 1
        return changed
    return edit


def test_fingers_split_the_width(tmp_path):
    root = copy_cell(tmp_path, edit_cdl=fingers("XMP4", 2))
    stack = stacks_of(root)["XMP4"]
    assert stack["w"] == 1.0 and stack["gate_nets"] == ["X", "X"]
    assert stack["strip_nets"] in (["VDDIO", "Y", "VDDIO"], ["Y", "VDDIO", "Y"])


def test_recipe_fingers_are_refused(tmp_path):
    root = copy_cell(tmp_path, edit_recipe=lambda text: text + "\n[fingers]\nXMP4 = 2\n")
    with pytest.raises(AnpitchError, match="unknown key 'fingers'"):
        planner.Planner(CELL, root=root).plan()


@pytest.mark.parametrize("device, count, message", [
    ("XMP4", 3, r"XMP4 w 2.0 um in 3 fingers cannot be built"),
    ("XMN4", 4, r"XMN4 w 1.0 um in 4 fingers cannot be built"),
])
def test_width_that_does_not_split_into_fingers_is_refused(tmp_path, device, count, message):
    root = copy_cell(tmp_path, edit_cdl=fingers(device, count))
    with pytest.raises(AnpitchError, match=message):
        planner.Planner(CELL, root=root).plan()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMP3 VSS X n1 VDDIO", "XMP3 VSS X n1 n1"), "bulk of XMP3 is n1"),
    (lambda text: text.replace("XMN4 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1",
                               "XMN4 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=2"), "XMN4 has m=2"),
    (lambda text: text.replace("XMN4 Y X VSS VSS sg13_hv_nmos", "XMN4 Y X VSS VSS sg13_hv_pmos"),
     "XMN4 is pmos in a nmos group"),
])
def test_group_mismatch_is_refused(tmp_path, edit, message):
    root = copy_cell(tmp_path, edit_cdl=edit)
    with pytest.raises(AnpitchError, match=message):
        planner.Planner(CELL, root=root).plan()


def test_mixed_oxide_group_is_refused(tmp_path):
    root = copy_cell(tmp_path, edit_cdl=lambda text: text.replace(
        "XMN4 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.6u", "XMN4 Y X VSS VSS sg13_lv_nmos w=1.0u l=0.6u"))
    with pytest.raises(AnpitchError, match="group nmos mixes thick and thin oxide"):
        planner.Planner(CELL, root=root).plan()


@pytest.mark.parametrize("device, length", [("XMN4", 0.6), ("XMP4", 0.5)])
def test_hv_length_at_the_vddio_limit_is_accepted(tmp_path, device, length):
    def edit(text):
        changed, count = re.subn(rf"^({device} .* l=)\S+", rf"\g<1>{length}u", text, flags=re.MULTILINE)
        assert count == 1
        return changed
    root = copy_cell(tmp_path, edit_cdl=edit)
    assert stacks_of(root)[device]["lengths"] == [length]


def test_empty_group_is_refused(tmp_path):
    root = copy_cell(tmp_path, edit_recipe=lambda text: text + '\n[[group]]\nname = "spare"\nrow = "top"\n'
                                                               'ring = "pmos"\nsupply = "VDDIO"\ndevices = []\n')
    with pytest.raises(AnpitchError, match="group 3: no devices"):
        planner.Planner(CELL, root=root).plan()


def test_thin_oxide_on_vddio_is_refused(tmp_path):
    root = copy_cell(tmp_path, edit_cdl=lambda text: text.replace("sg13_hv_nmos", "sg13_lv_nmos"))
    with pytest.raises(AnpitchError, match="thin-oxide XMN1 has its gate on A, a VDDIO-domain net"):
        planner.Planner(CELL, root=root).plan()


def test_thin_oxide_drain_on_vddio_is_refused(tmp_path):
    root = copy_cell(tmp_path, edit_cdl=lambda text: text.replace("XMN6 Y C VSS", "XMN6 B C VSS"), cell=DOWN)
    with pytest.raises(AnpitchError, match="thin-oxide XMN6 touches a VDDIO-domain net"):
        planner.Planner(DOWN, root=root).plan()


# the netlist a recipe draws

def test_recipe_draws_the_netlist_it_names(tmp_path):
    root = copy_cell(tmp_path, edit_recipe=lambda text: text.replace(
        'kind = "receiver"', 'kind = "receiver"\nnetlist = "split.cdl"').replace('X = "vddio"', 'X = "vddio"\nxf = "vddio"'))
    folder = root / "cells" / CELL
    text = (folder / f"{CELL}.cdl").read_text()
    (folder / "split.cdl").write_text(text.replace("XMP3 VSS X n1", "XMP3 VSS xf n1"))
    stacks = stacks_of(root)
    assert stacks["XMP3"]["gate_nets"] == ["xf"]
    assert stacks["XMN3"]["gate_nets"] == ["X"]


@pytest.mark.parametrize("name, message", [("../other/anp_schmitt33_x1.cdl", "in the cell's folder"),
                                           ("anp_schmitt33_x1.sp", "in the cell's folder"),
                                           ("absent.cdl", "absent.cdl")])
def test_recipe_netlist_outside_the_folder_or_missing_is_refused(tmp_path, name, message):
    root = copy_cell(tmp_path, edit_recipe=lambda text: text.replace(
        'kind = "receiver"', f'kind = "receiver"\nnetlist = "{name}"'))
    with pytest.raises(AnpitchError, match=message):
        planner.Planner(CELL, root=root).plan()


# two supplies

@pytest.fixture(scope="module")
def down33():
    return planner.Planner(DOWN).plan()


@pytest.fixture(scope="module")
def down33_shapes(down33):
    return shapes_of(down33)


def gap(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def least_gap(firsts, seconds):
    return min(gap(first, second) for first in firsts for second in seconds)


def rects_on(found, layer):
    return [rect for _, shapes in found for name, rect in shapes.items if name == layer]


def inside(box, frame):
    return frame[0] <= box[0] and frame[1] <= box[1] and box[2] <= frame[2] and box[3] <= frame[3]


def test_least_gap_takes_the_nearest_box_in_either_order():
    near, far = (2795, 0, 3795, 1000), (4000, 0, 5000, 1000)
    here = [(0, 0, 1000, 1000)]
    assert least_gap(here, [near, far]) == least_gap(here, [far, near]) == 1795
    assert least_gap([near, far], here) == least_gap([far, near], here) == 1795
    assert least_gap(here, [(1300, 1400, 2000, 2000)]) == 500


def test_nwells_just_below_nw_b1_are_caught():
    assert least_gap([(0, 0, 1000, 1000)], [(2795, 0, 3795, 1000)]) < RULES.NW_b1
    assert least_gap([(0, 0, 1000, 1000)], [(2800, 0, 3800, 1000)]) >= RULES.NW_b1


def test_each_lv_group_has_its_own_thin_oxide_ring(down33_shapes):
    rings = [(item, shapes) for item, shapes in down33_shapes if item["type"] == "ring"]
    stacks = [item for item, _ in down33_shapes if item["type"] == "mos"]
    thin = [item for item in stacks if not item["hv"]]
    assert sorted(item["name"] for item in thin) == ["XMN6", "XMP6"]
    for stack in thin:
        around = [(ring, shapes) for ring, shapes in rings if inside(stack["bbox"], ring["inner"])]
        assert len(around) == 1, stack["name"]
        ring, shapes = around[0]
        assert not ring["hv"]
        assert "ThickGateOx" not in {layer for layer, _ in shapes.items}
        assert [item["name"] for item in stacks if inside(item["bbox"], ring["inner"])] == [stack["name"]]


def test_thin_oxide_keeps_clear_of_thick_oxide(down33_shapes):
    thick = rects_on(down33_shapes, "ThickGateOx")
    thin = [(item, shapes) for item, shapes in down33_shapes if item["type"] in ("mos", "ring") and not item["hv"]]
    activ, poly = rects_on(thin, "Activ"), rects_on(thin, "GatPoly")
    assert thick and activ and poly
    assert least_gap(thick, activ) >= RULES.TGO_b
    assert least_gap(thick, poly) >= RULES.TGO_d


def test_each_supply_has_its_own_nwell(down33_shapes):
    wells = {}
    for item, shapes in down33_shapes:
        if item["type"] == "ring":
            wells.setdefault(item["net"], []).extend(rect for layer, rect in shapes.items if layer == "NWell")
    wells = {net: rects for net, rects in wells.items() if rects}
    assert sorted(wells) == ["VDD", "VDDIO"]
    assert least_gap(wells["VDDIO"], wells["VDD"]) >= RULES.NW_b1


def test_vdd_strap_is_a_full_height_pin(down33):
    left, right = Template.load().straps["VDD"]
    pins = [item for item in down33["primitives"] if item["type"] == "pin" and item["net"] == "VDD"]
    assert [(pin["layer"], pin["rect"]) for pin in pins] == [("Metal2", [left, 0.0, right, down33["height"]])]


@pytest.mark.parametrize("name", ["XMP5", "XMP6", "XMN6"])
def test_ng_is_drawn_as_fingers(down33_shapes, name):
    device = next(device for device in cdl.parse(ROOT / "cells" / DOWN / f"{DOWN}.cdl", DOWN).devices
                  if device.name == name)
    stack, shapes = next((item, shapes) for item, shapes in down33_shapes
                         if item["type"] == "mos" and item["name"] == name)
    count = device.fingers
    assert count >= 2
    assert round(stack["w"] * 1000) == round(device.w * 1000) // count
    assert stack["lengths"] == [device.l] * count
    assert stack["gate_nets"] == [device.gate] * count
    assert stack["strip_nets"] in ([(device.source, device.drain)[index % 2] for index in range(count + 1)],
                                   [(device.drain, device.source)[index % 2] for index in range(count + 1)])

    (activ,) = [rect for layer, rect in shapes.items if layer == "Activ"]
    across = [rect for layer, rect in shapes.items if layer == "GatPoly" and rect[1] < activ[1] and rect[3] > activ[3]]
    assert [rect[2] - rect[0] for rect in across] == [round(device.l * 1000)] * count


def chain_pieces(plan):
    x = Template.load().tracks["chain"][0]
    pieces = {}
    for item in plan["primitives"]:
        if item["type"] == "wire" and item["layer"] == "Metal2" and item["rect"][0] < x < item["rect"][2]:
            pieces.setdefault(item["net"], []).append([round(v * 1000) for v in item["rect"]])
    return pieces


PORT_A = 'A = { track = "chain", edges = ["bottom"] }\n'
PORT_Y = 'Y = { track = "chain", edges = ["top"] }\n'


@pytest.mark.parametrize("first", ["A", "Y"])
@pytest.mark.parametrize("low", ["A", "Y"])
def test_a_and_y_share_the_chain_track(tmp_path, low, first):
    high = "Y" if low == "A" else "A"
    lines = {low: f'{low} = {{ track = "chain", edges = ["bottom"] }}\n',
             high: f'{high} = {{ track = "chain", edges = ["top"] }}\n'}

    def order(text):
        assert PORT_A + PORT_Y in text
        return text.replace(PORT_A + PORT_Y, lines[first] + lines["Y" if first == "A" else "A"])

    planning = planner.Planner(DOWN, root=copy_cell(tmp_path, edit_recipe=order, cell=DOWN))
    plan = planning.plan()
    assert next(iter(planning.recipe.ports)) == first

    pieces = chain_pieces(plan)
    assert sorted(pieces) == ["A", "Y"]
    (bottom,), (top,) = pieces[low], pieces[high]
    assert bottom[1] == 0 and top[3] == round(plan["height"] * 1000)
    assert top[1] - bottom[3] >= RULES.Mn_b


@pytest.mark.parametrize("port, edges", [("A", '["top"]'), ("A", '["bottom", "top"]'), ("Y", '["bottom", "top"]'),
                                         ("Y", '["bottom"]')])
def test_other_sharing_of_a_track_is_refused(tmp_path, port, edges):
    line = PORT_A if port == "A" else PORT_Y
    root = copy_cell(tmp_path, edit_recipe=lambda text: text.replace(
        line, f'{port} = {{ track = "chain", edges = {edges} }}\n'), cell=DOWN)
    with pytest.raises(AnpitchError, match="ports A and Y share the chain track"):
        planner.Planner(DOWN, root=root).plan()


def metal2_by_net(found):
    nm = lambda value: round(value * 1000)
    metal = []
    for item, shapes in found:
        if item["type"] == "mos":
            _, pins = geometry.mos(RULES, item["kind"], item["hv"], nm(item["x"]), nm(item["y"]), nm(item["w"]),
                                   [nm(v) for v in item["lengths"]], item["gate_nets"], item["strip_nets"],
                                   item["head"], item["strip_vias"])
            rects = [rect for layer, rect in shapes.items if layer == "Metal2"]
            assert len(rects) == len(pins), item["name"]
            for rect, pin in zip(rects, pins):
                assert rect[0] <= pin["x"] <= rect[2] and rect[1] <= pin["y"] <= rect[3]
                metal.append((pin["net"], rect))
        elif item["type"] in ("wire", "pin") and item["layer"] == "Metal2":
            metal.extend((item["net"], rect) for _, rect in shapes.items)
    return metal


def test_metal2_of_different_nets_keeps_mn_b(down33_shapes):
    metal = metal2_by_net(down33_shapes)
    assert {net for net, _ in metal} >= {"A", "Y", "B", "C", "X", "VDD", "VDDIO", "VSS"}
    close = [(first, second) for index, first in enumerate(metal) for second in metal[index + 1:]
             if first[0] != second[0] and gap(first[1], second[1]) < RULES.Mn_b]
    assert close == []


def contact_gap(shapes):
    (activ,) = [rect for layer, rect in shapes.items if layer == "Activ"]
    contacts = [rect for layer, rect in shapes.items if layer == "Cont" and activ[1] <= rect[1] and rect[3] <= activ[3]]
    gates = [rect for layer, rect in shapes.items if layer == "GatPoly" and rect[1] < activ[1] and rect[3] > activ[3]]
    return min(rect[0] for rect in gates) - min(rect[2] for rect in contacts)


def test_contact_gap_in_the_plan(down33_shapes):
    for item, shapes in down33_shapes:
        if item["type"] != "mos":
            continue
        lengths = [round(v * 1000) for v in item["lengths"]]
        if item["hv"]:
            assert contact_gap(shapes) == RULES.Cnt_f, item["name"]
        else:
            assert contact_gap(shapes) == geometry.mos_dimensions(RULES, False, lengths)["gap"] > RULES.Cnt_f


@pytest.mark.parametrize("lengths", [[450], [500], [600], [500, 600], [600, 500]])
def test_hv_gates_keep_the_contact_gap(lengths):
    assert geometry.mos_dimensions(RULES, True, lengths)["gap"] == RULES.Cnt_f


@pytest.mark.parametrize("lengths", [[130], [130, 500], [500, 130]])
def test_short_lv_gate_widens_the_contact_gap(lengths):
    size = geometry.mos_dimensions(RULES, False, lengths)
    assert size["gap"] > RULES.Cnt_f
    assert size["gap"] == geometry.mos_dimensions(RULES, False, [130])["gap"]

    # a strip's Metal2 branch passes the gate's Metal2 landing beside it
    _, pins = geometry.mos(RULES, "nmos", False, 0, 0, 1000, lengths, ["G"] * len(lengths),
                           ["S", "D", "S"][:len(lengths) + 1], "top")
    strips = [pin["x"] for pin in pins if pin["role"] == "strip"]
    gates = [pin["x"] for pin in pins if pin["role"] == "gate"]
    assert min(abs(strip - gate) for strip in strips for gate in gates) >= RULES.Mn_a + RULES.Mn_b


# channel levels of the two supply domains

@pytest.fixture(scope="module")
def down33_planner():
    built = planner.Planner(DOWN)
    built.plan()
    return built


def swings(built):
    return {net: built.signal_domain(net) for net in ("A", "B", "C", "X", "Y", "VDD", "VDDIO", "VSS")}


def coupled_pairs(built):
    pairs = []
    for net, level in built.tracks.items():
        for other, other_level in built.tracks.items():
            domains = (built.signal_domain(net), built.signal_domain(other))
            low, high = built.intervals[net], built.intervals[other]
            if domains == ("vdd", "vddio") and low[0] < high[1] and high[0] < low[1]:
                pairs.append((net, other, abs(level - other_level)))
    return pairs


@pytest.mark.parametrize("cell", [DOWN, "anp_up12_x1"])
def test_no_vdd_trunk_beside_an_overlapping_vddio_trunk(cell):
    built = planner.Planner(cell)
    built.plan()
    pairs = coupled_pairs(built)
    assert pairs, "the cell has overlapping trunks of both domains"
    assert all(distance >= 2 for _, _, distance in pairs), pairs


@pytest.mark.parametrize("first, second", [("C", "B"), ("B", "C")])
def test_overlapping_trunks_of_the_two_domains_skip_a_level(down33_planner, first, second):
    levels = down33_planner.assign_tracks({first: (0, 10000), second: (5000, 15000)}, set(), swings(down33_planner))
    assert (levels[first], levels[second]) == (0, 2)


def test_trunks_of_the_two_domains_clear_by_the_spacing_may_share_a_level(down33_planner):
    space = down33_planner.rules.M1_b
    found = swings(down33_planner)
    assert down33_planner.assign_tracks({"B": (0, 10000), "C": (10000 + space, 20000)}, set(), found) == \
        {"B": 0, "C": 0}
    assert down33_planner.assign_tracks({"B": (0, 10000), "C": (10000 + space - 5, 20000)}, set(), found) == \
        {"B": 0, "C": 2}


@pytest.mark.parametrize("net", ["X", "VDD"])
def test_same_domain_or_supply_trunks_may_be_adjacent(down33_planner, net):
    assert down33_planner.assign_tracks({"B": (0, 10000), net: (5000, 15000)}, set(), swings(down33_planner)) == \
        {"B": 0, net: 1}


# long gates of the keeper

KEEPER = "anp_keeper33"


@pytest.fixture(scope="module")
def keeper_shapes():
    return shapes_of(planner.Planner(KEEPER).plan())


def test_longest_gate_is_drawn_at_its_length_and_ringed(keeper_shapes):
    devices = cdl.parse(ROOT / "cells" / KEEPER / f"{KEEPER}.cdl", KEEPER).devices
    longest = max(devices, key=lambda device: (device.l / device.w, device.l))
    assert longest.l >= 4 * longest.w and round(longest.w * 1000) == RULES.Cnt_a + 2 * RULES.Cnt_c
    stack, shapes = next((item, shapes) for item, shapes in keeper_shapes
                         if item["type"] == "mos" and item["name"] == longest.name)
    assert stack["lengths"] == [longest.l] and stack["w"] == longest.w

    # the gate crosses the whole Activ at its drawn length, with one contact row a strip
    activ = [rect for layer, rect in shapes.items if layer == "Activ"]
    assert len(activ) == 1 and activ[0][3] - activ[0][1] == round(longest.w * 1000)
    gates = [rect for layer, rect in shapes.items if layer == "GatPoly"
             and rect[1] < activ[0][1] and rect[3] > activ[0][3]]
    assert [rect[2] - rect[0] for rect in gates] == [round(longest.l * 1000)]
    cuts = [rect for layer, rect in shapes.items if layer == "Cont" and inside(rect, activ[0])]
    assert len(cuts) == 2

    rings = [item for item, _ in keeper_shapes if item["type"] == "ring" and inside(stack["bbox"], item["inner"])]
    assert [ring["kind"] for ring in rings] == ["ptap" if stack["kind"] == "nmos" else "ntap"]
    assert all(ring["hv"] for ring in rings)


@pytest.mark.parametrize("port, x", [("A", 20.0), ("S", 39.975)])
def test_keeper_ports_pass_through_the_slice(keeper_shapes, port, x):
    height = next(item for item, _ in keeper_shapes if item["type"] == "band" and item["edge"] == "top")["y1"]
    wires = [item for item, _ in keeper_shapes if item["type"] == "wire" and item["net"] == port
             and item["layer"] == "Metal2" and item["rect"][0] <= x <= item["rect"][2]]
    assert any(wire["rect"][1] == 0.0 and wire["rect"][3] == height for wire in wires)
    pins = [item["rect"] for item, _ in keeper_shapes if item["type"] == "pin" and item["net"] == port]
    assert sorted(rect[1] for rect in pins) == [0.0, height - 1.0]


# the isolation resistor of the protection slice

SECPROT = "anp_secprot"


@pytest.fixture(scope="module")
def secprot_shapes():
    return shapes_of(planner.Planner(SECPROT).plan())


def test_longest_resistor_is_drawn_at_its_size(secprot_shapes):
    longest = max(cdl.parse(ROOT / "cells" / SECPROT / f"{SECPROT}.cdl", SECPROT).resistors,
                  key=lambda resistor: resistor.l)
    item, shapes = next((item, shapes) for item, shapes in secprot_shapes if item["type"] == "rppd")
    assert (item["name"], item["w"], item["l"], item["nets"]) == (longest.name, longest.w, longest.l, ["PAD", "Y"])
    layers = shapes.layer_boxes()
    poly, block = layers["GatPoly"], layers["SalBlock"]

    # the body is the poly under SalBlock, which Magic measures as w and l
    assert poly[3] - poly[1] == round(longest.w * 1000)
    assert block[2] - block[0] == round(longest.l * 1000)
    assert block[1] == poly[1] - RULES.Sal_c and block[3] == poly[3] + RULES.Sal_c
    assert layers["EXTBlock"] == geometry.grow(poly, RULES.Rppd_d)
    assert layers["pSD"] == geometry.grow(poly, RULES.Rppd_b)

    # each head's contacts sit exactly Rppd_c from SalBlock, inside the poly by Cnt_d
    cuts = [rect for layer, rect in shapes.items if layer == "Cont"]
    left = [rect for rect in cuts if rect[2] <= block[0]]
    right = [rect for rect in cuts if rect[0] >= block[2]]
    assert len(left) == len(right) == len(cuts) // 2 > 1
    assert {block[0] - rect[2] for rect in left} == {RULES.Rppd_c}
    assert {rect[0] - block[2] for rect in right} == {RULES.Rppd_c}
    assert all(rect[0] - poly[0] >= RULES.Cnt_d and poly[2] - rect[2] >= RULES.Cnt_d
               and rect[1] - poly[1] >= RULES.Cnt_d and poly[3] - rect[3] >= RULES.Cnt_d for rect in cuts)
    assert not any(layer == "Activ" and rect[0] < poly[2] and rect[2] > poly[0] and rect[1] < poly[3]
                   and rect[3] > poly[1] for _, found in secprot_shapes for layer, rect in found.items)


def test_pad_enters_below_and_y_leaves_above_on_the_pad_track(secprot_shapes):
    height = next(item for item, _ in secprot_shapes if item["type"] == "band" and item["edge"] == "top")["y1"]
    pins = {item["net"]: item["rect"] for item, _ in secprot_shapes if item["type"] == "pin" and item["net"] != "VSS"}
    assert pins == {"PAD": [19.5, 0.0, 20.5, 1.0], "Y": [19.5, height - 1.0, 20.5, height]}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XR1 PAD Y VSS rppd", "XR1 PAD Y Y rppd"), "XR1 has its body on Y"),
    (lambda text: text.replace("w=2u l=4u", "w=0.5u l=0.5u"), None),
    (lambda text: text.replace("w=2u l=4u", "w=0.495u l=4u"), "XR1 w 0.495 um cannot be built"),
    (lambda text: text.replace("w=2u l=4u", "w=2u l=0.495u"), "XR1 l 0.495 um cannot be built"),
])
def test_resistor_size_at_and_past_the_kit_limits(tmp_path, edit, message):
    root = copy_cell(tmp_path, edit_cdl=edit, cell=SECPROT)
    if message is None:
        (item,) = [item for item in planner.Planner(SECPROT, root=root).plan()["primitives"] if item["type"] == "rppd"]
        assert (item["w"], item["l"]) == (0.5, 0.5)
        return
    with pytest.raises(AnpitchError, match=message):
        planner.Planner(SECPROT, root=root).plan()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('devices = ["XR1"]', 'devices = []'), "resistor 1: no devices"),
    (lambda text: text.replace('devices = ["XR1"]', 'devices = ["XR2"]'), "places resistor XR2, which the schematic"),
    (lambda text: text.replace('devices = ["XR1"]', 'devices = ["XR1", "XR1"]'), "places XR1 twice"),
    (lambda text: text.replace('row = "bottom"', 'row = "middle"'), "unknown row 'middle'"),
    (lambda text: text.replace('[[resistor]]', '[[spare]]'), "unknown key 'spare'"),
])
def test_resistor_rows_of_the_recipe(tmp_path, edit, message):
    root = copy_cell(tmp_path, edit_recipe=edit, cell=SECPROT)
    with pytest.raises(AnpitchError, match=message):
        planner.Planner(SECPROT, root=root).plan()


def test_resistor_in_no_row_is_refused(tmp_path):
    root = copy_cell(tmp_path, edit_recipe=lambda text: text.split("[[resistor]]")[0], cell=SECPROT)
    with pytest.raises(AnpitchError, match="resistor XR1 is in no resistor row of the recipe"):
        planner.Planner(SECPROT, root=root).plan()


@pytest.mark.parametrize("cell", ["anp_pullup33", "anp_pulldown33"])
def test_pull_cell_keeps_a_on_the_pad_track_in_one_piece(cell):
    document = planner.Planner(cell).plan()
    height = document["height"]
    wires = [item["rect"] for item in document["primitives"] if item["type"] == "wire" and item["net"] == "A"
             and item["layer"] == "Metal2" and item["rect"][0] <= 20.0 <= item["rect"][2]]
    assert [0.0, height] in [[rect[1], rect[3]] for rect in wires]
    pins = [item["rect"] for item in document["primitives"] if item["type"] == "pin" and item["net"] == "A"]
    assert sorted(rect[1] for rect in pins) == [0.0, height - 1.0]
    (device,) = [item for item in document["primitives"] if item["type"] == "mos"]
    assert device["lengths"][0] >= 4.0 and device["hv"]
