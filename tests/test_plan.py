import json
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from anpitch import ROOT, geometry, planner
from anpitch.errors import AnpitchError
from anpitch.rules import RuleTable
from cell_copy import copy_cell

CASES = ROOT / "tests" / "cases"
BAD = sorted(path.name for path in CASES.iterdir() if (path / "case.toml").exists())
CELL = "anp_schmitt33_x1"


def run_plan(root, *extra):
    command = [sys.executable, "-m", "anpitch", "--root", str(root), "plan", CELL, *extra]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("name", BAD)
def test_bad_input_stops_with_one_line(name, tmp_path):
    case = tomllib.loads((CASES / name / "case.toml").read_text())
    shutil.copytree(CASES / name / "cells", tmp_path / "cells")
    extra = []
    if "drop_rule" in case:
        lines = (ROOT / "rules" / "sg13g2_rules.toml").read_text().splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(case["drop_rule"] + " ")]
        assert len(kept) == len(lines) - 1
        (tmp_path / "rules.toml").write_text("".join(kept))
        extra = ["--rules", str(tmp_path / "rules.toml")]
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / f"{CELL}.gds").write_text("stale")

    result = run_plan(tmp_path, *extra)

    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("anpitch: error:")
    assert case["expect"] in lines[0]
    assert not (tmp_path / "build" / "plan" / f"{CELL}.json").exists()
    assert not (tmp_path / "build" / "gds" / f"{CELL}.gds").exists()


def test_every_bad_input_kind_has_a_case():
    assert set(BAD) >= {"cdl_garbled", "unknown_model", "unbuildable_length", "unbuildable_width",
                        "short_hv_nmos_on_vddio", "short_hv_pmos_on_vddio", "unplaced_net", "missing_rule", "over_budget"}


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


def stacks_of(root):
    planning = planner.Planner(CELL, root=root)
    planning.plan()
    return {item["name"]: item for item in planning.primitives if item["type"] == "mos"}


def test_shared_diffusion(plan):
    stacks = {item["name"]: item for item in plan["primitives"] if item["type"] == "mos"}
    assert stacks["XMN2+XMN1"]["strip_nets"] == ["X", "n2", "VSS"]
    assert stacks["XMN2+XMN1"]["gate_nets"] == ["A", "A"]


def test_fingers_split_the_width(tmp_path):
    root = copy_cell(tmp_path, edit_recipe=lambda text: text + "\n[fingers]\nXMP4 = 2\n")
    stack = stacks_of(root)["XMP4"]
    assert stack["w"] == 1.0 and stack["gate_nets"] == ["X", "X"]
    assert stack["strip_nets"] in (["VDDIO", "Y", "VDDIO"], ["Y", "VDDIO", "Y"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMP3 VSS X n1 VDDIO", "XMP3 VSS X n1 n1"), "bulk of XMP3 is n1"),
    (lambda text: text.replace("XMN4 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1",
                               "XMN4 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=2"), "XMN4 has ng=2"),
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
    with pytest.raises(AnpitchError, match="thin-oxide XMN1 touches a VDDIO-domain net"):
        planner.Planner(CELL, root=root).plan()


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
