import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from typing import Callable

import klayout.db as db
import pytest

from anpitch import ROOT
from anpitch.layout import kit, planner, qa
from anpitch.errors import AnpitchError
from anpitch.layout.geometry import LAYERS
from anpitch.layout.rules import RuleTable
from cell_copy import copy_cell

CELL = "anp_schmitt33_x1"
STEP = 0.005
# half of the kit's NW_b1 of 1.8 um
KIT_NWELL_EDGE = 0.9
far = 1000.0


def draw(cell, folder):
    plan = planner.write(cell, out=folder / "plan.json")
    gds = folder / f"{cell}.gds"
    result = subprocess.run(["klayout", "-zz", "-rd", f"plan={plan}", "-rd", f"rules={ROOT / 'rules' / 'sg13g2_rules.toml'}",
                             "-rd", f"out={gds}", "-r", str(ROOT / "klayout" / "draw_slice.rb")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return gds


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = draw(CELL, tmp_path_factory.mktemp("drawn"))
    document = planner.Planner(CELL).plan()
    return gds, document


@pytest.fixture(scope="module")
def values():
    return qa.variables(CELL)


def primitives(document, primitive, **match):
    return [item for item in document["primitives"] if item["type"] == primitive
            and all(item.get(key) == value for key, value in match.items())]


class Edit:
    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()

    def index(self, layer):
        return self.layout.layer(*LAYERS[layer])

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index(layer)))

    def replace(self, layer, region):
        # a region read from the layout follows its shapes, so it is copied before they are cleared
        polygons = list(region.each())
        shapes = self.top.shapes(self.index(layer))
        shapes.clear()
        for polygon in polygons:
            shapes.insert(polygon)

    def box(self, x0, y0, x1, y1):
        return db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def add(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index(layer)).insert(db.DBox(x0, y0, x1, y1))

    def cut(self, layer, x0, y0, x1, y1):
        self.replace(layer, self.region(layer) - self.box(x0, y0, x1, y1))

    def keep_outside(self, layer, x0, y0, x1, y1):
        # drop every shape that touches the box, such as a contact or via row
        region = self.region(layer)
        self.replace(layer, region - region.interacting(self.box(x0, y0, x1, y1)))

    def move(self, layer, x0, y0, x1, y1, dx):
        region = self.region(layer)
        moved = region.interacting(self.box(x0, y0, x1, y1))
        self.replace(layer, (region - moved) + moved.moved(round(dx / self.layout.dbu), 0))

    def drop_text(self, layer, text):
        shapes = self.top.shapes(self.index(layer))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == text:
                shapes.erase(shape)

    def save(self, path):
        self.layout.write(str(path))
        return path


def run(gds, folder, values, **changes):
    return qa.run_deck({**values, **changes}, gds, folder / "report.lyrdb")


def edited(drawn, folder, change):
    edit = Edit(drawn[0])
    change(edit, drawn[1])
    return edit.save(folder / "edited.gds")


def ring(document, kind):
    return primitives(document, "ring", kind=kind)[0]


def band(document, edge):
    return primitives(document, "band", edge=edge)[0]


def leftmost_gate(edit):
    gates = edit.region("Activ") & edit.region("GatPoly")
    box = min((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    return box.to_dtype(edit.layout.dbu)


def add_thin_gate(edit, x0):
    edit.add("Activ", x0, 20.0, x0 + 1.0, 21.0)
    edit.add("GatPoly", x0 + 0.3, 19.8, x0 + 0.7, 21.2)


@dataclass
class Case:
    name: str
    check: str
    passes: bool
    change: Callable
    overrides: dict = field(default_factory=dict)


def ring_gap(kind):
    def change(edit, document):
        inner, outer = ring(document, kind)["inner"], ring(document, kind)["bbox"]
        y = inner[1] + 1.0
        edit.cut("Activ", outer[0], y, inner[0], y + STEP)
    return change


def ptap_implant_gap(edit, document):
    inner, outer = ring(document, "ptap")["inner"], ring(document, "ptap")["bbox"]
    edit.cut("pSD", inner[0] + 1.0, outer[1] - 0.1, inner[0] + 1.0 + STEP, inner[1])


def ptap_ring_without_implant(edit, document):
    outer = ring(document, "ptap")["bbox"]
    frame = edit.box(outer[0] - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[3] + 0.1) - edit.box(*ring(document, "ptap")["inner"])
    edit.replace("pSD", edit.region("pSD") - frame)


def ntap_ring_under_implant(edit, document):
    entry = ring(document, "ntap")
    edit.replace("pSD", edit.region("pSD") + (edit.box(*entry["bbox"]) - edit.box(*entry["inner"])))


def ring_metal_gap(edit, document):
    inner, outer = ring(document, "ntap")["inner"], ring(document, "ntap")["bbox"]
    x = inner[0] + 2.0
    edit.cut("Metal1", x, inner[3], x + STEP, outer[3])


def ring_without_contacts(edit, document):
    entry = ring(document, "ptap")
    contacts = edit.region("Cont")
    edit.replace("Cont", contacts - contacts.interacting(edit.box(*entry["bbox"]) - edit.box(*entry["inner"])))


def ring_cut_off_its_strap(edit, document):
    entry = ring(document, "ptap")
    edit.keep_outside("Via1", *entry["bbox"][:2], entry["inner"][0], entry["bbox"][3])


def oxide_at_hv_gate(into):
    def change(edit, document):
        gate = leftmost_gate(edit)
        edit.cut("ThickGateOx", -far, gate.bottom, gate.left + into, gate.top)
    return change


def oxide_at_lv_gate(overlap):
    def change(edit, document):
        add_thin_gate(edit, 50.0)
        edit.add("ThickGateOx", 49.0, 19.0, 50.3 + overlap, 22.0)
    return change


def thin_gate_in_thick_ring(edit, document):
    gate = leftmost_gate(edit)
    edit.cut("ThickGateOx", gate.left - 0.1, gate.bottom - 0.1, gate.right + 0.1, gate.top + 0.1)


def lv_gate_under_oxide(edit, document):
    add_thin_gate(edit, 50.0)
    edit.add("ThickGateOx", 49.0, 19.0, 52.0, 22.0)


def hv_group_without_oxide(edit, document):
    edit.cut("ThickGateOx", *ring(document, "ntap")["bbox"])


def nwell_near(edge, closer, limit=KIT_NWELL_EDGE):
    def change(edit, document):
        if edge == "bottom":
            edit.add("NWell", 9.5, limit - closer, 11.5, 5.0)
        else:
            edit.add("NWell", 9.5, 40.0, 11.5, document["height"] - limit + closer)
    return change


def band_missing(edge):
    def change(edit, document):
        entry = band(document, edge)
        for layer in ("Activ", "Metal1", "Cont"):
            edit.cut(layer, entry["x"], entry["y"], entry["x1"], entry["y1"])
    return change


def band_short(layer, edge):
    def change(edit, document):
        entry = band(document, edge)
        y = entry["y"] if edge == "bottom" else entry["y1"] - STEP
        edit.cut(layer, entry["x"], y, entry["x1"], y + STEP)
    return change


def band_implant(short):
    def change(edit, document):
        past = 0.03
        edit.cut("pSD", -far, -far, far, -past + short)
        edit.cut("pSD", -far, document["height"] + past - short, far, far)
    return change


def band_cut_off_vss(edit, document):
    entry = band(document, "bottom")
    edit.keep_outside("Via1", 3.5, entry["y"], 5.5, entry["y1"])


def into_margin(layer, side, into):
    def change(edit, document):
        margin, width = 3.0, document["width"]
        if side == "left":
            edit.add(layer, margin - into, 20.0, margin + 0.2, 21.0)
        else:
            edit.add(layer, width - margin - 0.2, 20.0, width - margin + into, 21.0)
    return change


def strap_short(edge):
    def change(edit, document):
        y = 0.0 if edge == "bottom" else document["height"] - STEP
        edit.cut("Metal2", 3.5, y, 5.5, y + STEP)
    return change


def strap_narrow(edit, document):
    edit.cut("Metal2", 8.5 - STEP, -far, 8.5, far)


def strap_without_label(edit, document):
    edit.drop_text("Metal2.text", "VDDIO")


def pin_shifted(shift):
    def change(edit, document):
        height = document["height"]
        edit.move("Metal2.pin", 39.8, height - 0.5, 40.2, height, shift)
    return change


def pin_short_of_edge(edit, document):
    edit.cut("Metal2.pin", 19.5, 0.0, 20.5, STEP)


def pin_missing(edit, document):
    edit.cut("Metal2.pin", 19.5, document["height"] - 1.0, 20.5, document["height"])


def metal2_at(left, right):
    def change(edit, document):
        edit.add("Metal2", left, 20.0, right, 21.0)
    return change


# a layout exactly at a limit passes and one a grid step past it fails; the drawn slice is at the other limits
CASES = [
    Case("ring_gap_ptap", "guard_ring", False, ring_gap("ptap")),
    Case("ring_gap_ntap", "guard_ring", False, ring_gap("ntap")),
    Case("ptap_implant_gap", "guard_ring", False, ptap_implant_gap),
    Case("nmos_in_n_plus_ring", "guard_ring", False, ptap_ring_without_implant),
    Case("pmos_in_p_plus_ring", "guard_ring", False, ntap_ring_under_implant),
    Case("ring_metal_gap", "ring_metal", False, ring_metal_gap),
    Case("ring_without_contacts", "ring_metal", False, ring_without_contacts),
    Case("ring_cut_off_its_strap", "ring_net", False, ring_cut_off_its_strap),
    Case("ptap_ring_on_vddio", "ring_net", False, lambda edit, document: None,
         {"rings": "ptap:hv:VDDIO,ntap:hv:VDDIO"}),
    Case("ntap_ring_on_vss", "ring_net", False, lambda edit, document: None, {"rings": "ptap:hv:VSS,ntap:hv:VSS"}),
    Case("ptap_ring_of_lv_group", "ring_net", False, lambda edit, document: None,
         {"rings": "ptap:lv:VSS,ntap:hv:VDDIO"}),
    Case("oxide_edge_at_hv_gate", "thick_oxide", True, oxide_at_hv_gate(0.0)),
    Case("oxide_edge_into_hv_gate", "thick_oxide", False, oxide_at_hv_gate(STEP)),
    Case("oxide_edge_at_lv_gate", "thick_oxide", True, oxide_at_lv_gate(0.0), {"lv_gates": "1"}),
    Case("oxide_edge_over_lv_gate", "thick_oxide", False, oxide_at_lv_gate(STEP), {"lv_gates": "1"}),
    Case("lv_gate_under_oxide", "thick_oxide", False, lv_gate_under_oxide, {"lv_gates": "1"}),
    Case("hv_group_without_oxide", "thick_oxide", False, hv_group_without_oxide),
    Case("thin_gate_in_thick_ring", "thick_oxide", False, thin_gate_in_thick_ring,
         {"hv_gates": "7", "lv_gates": "1"}),
    Case("nwell_at_limit_bottom", "nwell_edge", True, nwell_near("bottom", 0.0)),
    Case("nwell_past_limit_bottom", "nwell_edge", False, nwell_near("bottom", STEP)),
    Case("nwell_at_limit_top", "nwell_edge", True, nwell_near("top", 0.0)),
    Case("nwell_past_limit_top", "nwell_edge", False, nwell_near("top", STEP)),
    Case("band_missing_bottom", "edge_band", False, band_missing("bottom")),
    Case("band_missing_top", "edge_band", False, band_missing("top")),
    Case("band_activ_short_bottom", "edge_band", False, band_short("Activ", "bottom")),
    Case("band_activ_short_top", "edge_band", False, band_short("Activ", "top")),
    Case("band_metal_short_top", "edge_band", False, band_short("Metal1", "top")),
    Case("band_implant_at_limit", "edge_band", True, band_implant(0.0)),
    Case("band_implant_short", "edge_band", False, band_implant(STEP)),
    Case("band_cut_off_vss", "edge_band", False, band_cut_off_vss),
    Case("metal1_at_left_margin", "side_margin", True, into_margin("Metal1", "left", 0.0)),
    Case("metal1_into_left_margin", "side_margin", False, into_margin("Metal1", "left", STEP)),
    Case("nwell_at_right_margin", "side_margin", True, into_margin("NWell", "right", 0.0)),
    Case("nwell_into_right_margin", "side_margin", False, into_margin("NWell", "right", STEP)),
    Case("metal2_at_right_margin", "side_margin", True, into_margin("Metal2", "right", 0.0)),
    Case("metal2_into_right_margin", "side_margin", False, into_margin("Metal2", "right", STEP)),
    Case("strap_short_bottom", "strap", False, strap_short("bottom")),
    Case("strap_short_top", "strap", False, strap_short("top")),
    Case("strap_narrow", "strap", False, strap_narrow),
    Case("strap_without_label", "strap", False, strap_without_label),
    Case("pin_right_of_track", "port_pin", False, pin_shifted(STEP)),
    Case("pin_left_of_track", "port_pin", False, pin_shifted(-STEP)),
    Case("pin_short_of_edge", "port_pin", False, pin_short_of_edge),
    Case("pin_missing", "port_pin", False, pin_missing),
    Case("metal2_beside_spare_left", "free_track", True, metal2_at(55.5, 55.85)),
    Case("metal2_beside_spare_right", "free_track", True, metal2_at(56.15, 56.5)),
    Case("metal2_into_spare_left", "free_track", False, metal2_at(55.5, 55.85 + STEP)),
    Case("metal2_into_spare_right", "free_track", False, metal2_at(56.15 - STEP, 56.5)),
    Case("metal2_beside_free_strap", "free_track", True, metal2_at(9.0, 9.5)),
    Case("metal2_into_free_strap", "free_track", False, metal2_at(9.0, 9.5 + STEP)),
]


@pytest.fixture(scope="module")
def outcomes(drawn, values, tmp_path_factory):
    def judge(case):
        folder = tmp_path_factory.mktemp(case.name)
        return case.name, run(edited(drawn, folder, case.change), folder, values, **case.overrides)

    # one deck run a worker, each in its own folder
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(pool.map(judge, CASES))


# the drawn slice

def test_drawn_slice_passes_every_check(drawn, tmp_path, values):
    assert run(drawn[0], tmp_path, values) == dict.fromkeys(qa.CHECKS, 0)


@pytest.mark.parametrize("cell", ["anp_down33_x1", "anp_up12_x1", "anp_up12dd_x1"])
def test_two_supply_slice_passes_every_check(cell, tmp_path):
    gds = draw(cell, tmp_path)
    assert run(gds, tmp_path, qa.variables(cell)) == dict.fromkeys(qa.CHECKS, 0)


def test_variables_come_from_template_rules_and_recipe(values):
    assert values["margin"] == "3.000" and values["psd_past"] == "0.030"
    assert values["kit_rules"] == os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                               "drc", "rule_decks", "sg13g2_tech_default.json")
    assert values["rings"] == "ptap:hv:VSS,ntap:hv:VDDIO"
    assert values["hv_gates"] == "8" and values["lv_gates"] == "0"
    assert values["straps"] == "VDDIO:6.500:8.500,VSS:3.500:5.500"
    assert values["pins"] == "A:19.500:20.500:bottom,A:19.500:20.500:top,Y:39.825:40.125:top"
    assert values["free"] == "55.850:56.150,63.850:64.150,9.500:11.500"


def test_gate_counts_follow_ng(tmp_path):
    root = copy_cell(tmp_path, edit_cdl=lambda text: text.replace("w=2.0u l=0.5u ng=1", "w=2.0u l=0.5u ng=2"))
    assert qa.variables(CELL, root=root)["hv_gates"] == "9"


def test_two_supply_cell_counts_its_fingers_and_rings():
    values = qa.variables("anp_down33_x1")
    assert (values["hv_gates"], values["lv_gates"]) == ("13", "8")
    assert values["rings"] == "ptap:hv:VSS,ptap:lv:VSS,ntap:hv:VDDIO,ntap:hv:VDD,ntap:lv:VDD"


def test_up_converter_counts_its_fingers_and_rings():
    values = qa.variables("anp_up12_x1")
    assert (values["hv_gates"], values["lv_gates"]) == ("11", "2")
    assert values["rings"] == "ptap:lv:VSS,ptap:hv:VSS,ntap:lv:VDD,ntap:hv:VDDIO"


def test_differential_up_converter_counts_its_fingers_and_rings():
    # two pull-downs of two fingers, two loads, four holding devices and the output inverter
    values = qa.variables("anp_up12dd_x1")
    assert (values["hv_gates"], values["lv_gates"]) == ("12", "4")
    assert values["rings"] == "ptap:lv:VSS,ptap:hv:VSS,ntap:lv:VDD,ntap:hv:VDDIO"


def test_keeper_passes_every_check_with_both_ports_through(tmp_path):
    values = qa.variables("anp_keeper33")
    assert (values["hv_gates"], values["lv_gates"]) == ("4", "0")
    assert values["rings"] == "ptap:hv:VSS,ntap:hv:VDDIO"
    assert values["pins"] == ("A:19.500:20.500:bottom,A:19.500:20.500:top,"
                              "S:39.825:40.125:bottom,S:39.825:40.125:top")
    gds = draw("anp_keeper33", tmp_path)
    assert run(gds, tmp_path, values) == dict.fromkeys(qa.CHECKS, 0)


def test_lv_gates_and_rings_are_counted_apart(tmp_path):
    def thin(text):
        return text.replace("XMN3 VDDIO X n2 VSS sg13_hv_nmos", "XMN3 VSS VSS VSS VSS sg13_lv_nmos")

    def split(text):
        return text.replace('devices = ["XMN2", "XMN1", "XMN4", "XMN3"]',
                            'devices = ["XMN2", "XMN1", "XMN4"]\n\n[[group]]\nname = "thin"\nrow = "bottom"\n'
                            'ring = "nmos"\nsupply = "VSS"\ndevices = ["XMN3"]')
    values = qa.variables(CELL, root=copy_cell(tmp_path, thin, split))
    assert (values["hv_gates"], values["lv_gates"]) == ("7", "1")
    assert values["rings"] == "ptap:hv:VSS,ptap:lv:VSS,ntap:hv:VDDIO"


def test_group_of_mixed_oxide_is_refused(tmp_path):
    root = copy_cell(tmp_path, edit_cdl=lambda text: text.replace("XMN3 VDDIO X n2 VSS sg13_hv_nmos",
                                                                  "XMN3 VDDIO X n2 VSS sg13_lv_nmos"))
    with pytest.raises(AnpitchError, match="group nmos mixes thick and thin oxide"):
        qa.variables(CELL, root=root)


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_limit(outcomes, case):
    counts = outcomes[case.name]
    assert (counts[case.check] == 0) == case.passes, counts


def test_every_check_has_a_case_at_and_past_its_limit():
    failing = {case.check for case in CASES if not case.passes}
    assert failing == set(qa.CHECKS)


# inputs that cannot be judged

def test_missing_layout_fails(tmp_path, values):
    with pytest.raises(AnpitchError, match="no layout"):
        run(tmp_path / "absent.gds", tmp_path, values)


def test_missing_deck_fails(drawn, tmp_path, values):
    with pytest.raises(AnpitchError, match="no deck"):
        qa.run_deck(values, drawn[0], tmp_path / "report.lyrdb", deck=tmp_path / "absent.lydrc")


@pytest.mark.parametrize("name, value, message", [
    ("margin", None, "variable margin is not given"),
    ("margin", "three", "variable margin is not a length"),
    ("hv_gates", "8.5", "variable hv_gates is not a whole number"),
    ("pins", "A:19.5:bottom", "needs 4 fields"),
    ("pins", "A:19.5:20.5:left", "pin edge 'left'"),
])
def test_missing_or_garbled_variable_fails(drawn, tmp_path, values, name, value, message):
    changed = dict(values)
    if value is None:
        del changed[name]
    else:
        changed[name] = value
    with pytest.raises(AnpitchError, match=message):
        qa.run_deck(changed, drawn[0], tmp_path / "report.lyrdb")
    assert not (tmp_path / "report.lyrdb").exists()


# the NWell edge margin comes from the kit's rule file, not from the rule table

def kit_nw_b1(value):
    def edit(text):
        assert '"NW_b1": 1.8,' in text
        return text.replace('"NW_b1": 1.8,', f'"NW_b1": {value},')
    return edit


def lowered_table():
    table = RuleTable.load()
    table.values["NW_b1"] = 1.44
    return table


@dataclass
class KitCase:
    name: str
    kit_edit: Callable
    change: Callable
    # True passes, False fails nwell_edge, a text is the message of a run that must fail
    outcome: object
    table: Callable = RuleTable.load


def unchanged(text):
    return text


def no_well(edit, document):
    pass


KIT_CASES = [
    KitCase("kit_1.81_well_on", kit_nw_b1("1.81"), nwell_near("bottom", 0.0, 0.905), True),
    KitCase("kit_1.81_well_inside", kit_nw_b1("1.81"), nwell_near("bottom", 0.0, 0.900), False),
    # 0.9025 rounds up to the 5 nm grid
    KitCase("kit_1.805_well_on", kit_nw_b1("1.805"), nwell_near("top", 0.0, 0.905), True),
    KitCase("kit_1.805_well_inside", kit_nw_b1("1.805"), nwell_near("top", 0.0, 0.900), False),
    KitCase("kit_1.79_well_on", kit_nw_b1("1.79"), nwell_near("bottom", 0.0, 0.895), True),
    KitCase("kit_1.79_well_inside", kit_nw_b1("1.79"), nwell_near("bottom", 0.0, 0.890), False),
    # a table lowered to 1.44 um would allow a well 0.72 um from an edge
    KitCase("table_1.44_well_at_0.72_bottom", unchanged, nwell_near("bottom", KIT_NWELL_EDGE - 0.72), False,
            lowered_table),
    KitCase("table_1.44_well_at_0.72_top", unchanged, nwell_near("top", KIT_NWELL_EDGE - 0.72), False, lowered_table),
    KitCase("table_1.44_well_inside_bottom", unchanged, nwell_near("bottom", STEP), False, lowered_table),
    KitCase("table_1.44_well_on_top", unchanged, nwell_near("top", 0.0), True, lowered_table),
    KitCase("kit_file_truncated", lambda text: text[:len(text) // 2], no_well, "is garbled"),
    KitCase("kit_file_without_rules", lambda text: '{ "drc_rules": [] }', no_well, "has no drc_rules object"),
    KitCase("kit_file_of_a_list", lambda text: "[1.8]", no_well, "has no drc_rules object"),
    KitCase("kit_file_without_nw_b1", lambda text: text.replace('"NW_b1": 1.8,', ""), no_well, "has no rule NW_b1"),
    KitCase("kit_file_without_grid", lambda text: text.replace('"grid": 0.005,', ""), no_well, "has no rule grid"),
    KitCase("kit_nw_b1_text", kit_nw_b1('"1.8"'), no_well, "kit rule NW_b1 .* is not a positive length"),
    KitCase("kit_nw_b1_zero", kit_nw_b1("0"), no_well, "kit rule NW_b1 .* is not a positive length"),
    KitCase("kit_nw_b1_negative", kit_nw_b1("-1.8"), no_well, "kit rule NW_b1 .* is not a positive length"),
    KitCase("kit_nw_b1_null", kit_nw_b1("null"), no_well, "has no rule NW_b1"),
    KitCase("kit_file_missing", None, no_well, "no kit rule file"),
]


@pytest.fixture(scope="module")
def kit_outcomes(drawn, tmp_path_factory):
    def judge(case):
        folder = tmp_path_factory.mktemp(case.name)
        path = folder / "sg13g2_tech_default.json"
        if case.kit_edit:
            path.write_text(case.kit_edit(kit.rule_file().read_text()))
        values = qa.variables(CELL, rules=case.table())
        assert values["kit_rules"] == str(kit.rule_file())
        try:
            counts = run(edited(drawn, folder, case.change), folder, values, kit_rules=str(path))
        except AnpitchError as error:
            return case.name, (str(error), (folder / "report.lyrdb").exists())
        return case.name, counts

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(pool.map(judge, KIT_CASES))


@pytest.mark.parametrize("case", KIT_CASES, ids=lambda case: case.name)
def test_nwell_edge_from_the_kit_file(kit_outcomes, case):
    result = kit_outcomes[case.name]
    if isinstance(case.outcome, str):
        assert isinstance(result, tuple), result
        message, report_left = result
        assert re.search(case.outcome, message), message
        assert not report_left
    else:
        assert isinstance(result, dict), result
        assert (result["nwell_edge"] == 0) == case.outcome, result


def test_kit_file_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(AnpitchError, match="PDK_ROOT is not set"):
        qa.variables(CELL)


def test_missing_rule_value_fails():
    table = RuleTable.load()
    del table.values["pSD_c1"]
    with pytest.raises(AnpitchError, match="pSD_c1"):
        qa.variables(CELL, rules=table)


@pytest.fixture
def report(drawn, tmp_path, values):
    run(drawn[0], tmp_path, values)
    return tmp_path / "report.lyrdb"


def test_report_is_read_back(report):
    assert qa.read_report(report) == dict.fromkeys(qa.CHECKS, 0)


def test_truncated_report_fails(report):
    text = report.read_text()
    report.write_text(text[:len(text) // 2])
    with pytest.raises(AnpitchError, match="garbled"):
        qa.read_report(report)


def test_garbled_report_fails(report):
    report.write_text("guard_ring 0\n")
    with pytest.raises(AnpitchError, match="garbled"):
        qa.read_report(report)


def test_report_without_a_check_fails(report):
    report.write_text(report.read_text().replace("<name>free_track</name>", "<name>other</name>"))
    with pytest.raises(AnpitchError, match="lacks the check free_track"):
        qa.read_report(report)


def test_report_item_of_an_unknown_check_fails(drawn, tmp_path, values):
    def change(edit, document):
        edit.add("Metal2", 56.0, 20.0, 56.1, 21.0)
    run(edited(drawn, tmp_path, change), tmp_path, values)
    path = tmp_path / "report.lyrdb"
    assert qa.read_report(path)["free_track"] == 1
    path.write_text(path.read_text().replace("<category>'free_track'</category>", "<category>'spare'</category>")
                    .replace("<category>free_track</category>", "<category>spare</category>"))
    with pytest.raises(AnpitchError, match="unknown check 'spare'"):
        qa.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(AnpitchError, match="cannot read QA report"):
        qa.read_report(tmp_path / "absent.lyrdb")


# command line

def anpitch_qa(*arguments):
    return subprocess.run([sys.executable, "-m", "anpitch", "qa", CELL, *arguments],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def test_command_names_the_cell_and_the_check(drawn, tmp_path, values):
    def change(edit, document):
        edit.add("Metal1", 2.0, 20.0, 3.5, 21.0)
    gds = edited(drawn, tmp_path, change)
    result = anpitch_qa("--gds", str(gds), "--report", str(tmp_path / "out.lyrdb"))
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"anpitch: error: {CELL}: slice QA fails side_margin (1)")


def test_command_fails_on_a_missing_layout(tmp_path):
    result = anpitch_qa("--gds", str(tmp_path / "absent.gds"), "--report", str(tmp_path / "out.lyrdb"))
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"anpitch: error: {CELL}: slice QA: no layout")


def test_command_passes_the_drawn_slice(drawn, tmp_path):
    result = anpitch_qa("--gds", str(drawn[0]), "--report", str(tmp_path / "out.lyrdb"))
    assert result.returncode == 0, result.stderr
    assert qa.read_report(tmp_path / "out.lyrdb") == dict.fromkeys(qa.CHECKS, 0)
