import shutil

from anpitch import ROOT

CELL = "anp_schmitt33_x1"


def copy_cell(tmp_path, edit_cdl=None, edit_recipe=None, cell=CELL):
    folder = tmp_path / "cells" / cell
    shutil.copytree(ROOT / "cells" / cell, folder)
    for name, edit in ((f"{cell}.cdl", edit_cdl), (f"{cell}.toml", edit_recipe)):
        if edit:
            path = folder / name
            path.write_text(edit(path.read_text()))
    return tmp_path
