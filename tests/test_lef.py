import shutil
import subprocess

import klayout.db as db
import pytest

from anpitch import ROOT
from anpitch.layout import lef, planner
from anpitch.errors import AnpitchError
from anpitch.layout.geometry import LAYERS

CELL = "anp_schmitt33_x1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    shutil.copytree(ROOT / "cells" / CELL, root / "cells" / CELL)
    plan = planner.write(CELL, root=root)
    gds = root / "build" / "gds" / f"{CELL}.gds"
    gds.parent.mkdir(parents=True)
    subprocess.run(["klayout", "-zz", "-rd", f"plan={plan}", "-rd", f"rules={ROOT / 'rules' / 'sg13g2_rules.toml'}",
                    "-rd", f"out={gds}", "-r", str(ROOT / "klayout" / "draw_slice.rb")], check=True)
    return root, gds


def test_abstract_has_the_ports_on_their_tracks(built):
    root, _ = built
    text = lef.write(CELL, root=root).read_text()
    assert "  CLASS BLOCK ;" in text and "  SIZE 80.000 BY 45.000 ;" in text
    for port, use in (("A", "SIGNAL"), ("Y", "SIGNAL"), ("VDDIO", "POWER"), ("VSS", "GROUND")):
        assert f"  PIN {port}\n" in text and f"USE {use} ;" in text
    pin_a = text[text.index("  PIN A\n"):text.index("  END A\n")]
    assert "RECT 19.500 0.000 20.500 1.000 ;" in pin_a and "RECT 19.500 44.000 20.500 45.000 ;" in pin_a
    pin_y = text[text.index("  PIN Y\n"):text.index("  END Y\n")]
    assert "RECT 39.825 44.000 40.125 45.000 ;" in pin_y


def test_unlabelled_pin_fails(built, tmp_path):
    root, gds = built
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    texts = cell.shapes(layout.layer(*LAYERS["Metal2.text"]))
    for shape in list(texts.each()):
        if shape.text_string == "Y":
            texts.erase(shape)
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    with pytest.raises(AnpitchError, match="pin at .* carries 0 labels"):
        lef.write(CELL, root=root, gds=broken, out=tmp_path / "broken.lef")


def test_missing_layout_fails(built, tmp_path):
    root, _ = built
    with pytest.raises(AnpitchError, match="no layout"):
        lef.write(CELL, root=root, gds=tmp_path / "none.gds", out=tmp_path / "none.lef")
