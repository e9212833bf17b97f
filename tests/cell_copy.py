import shutil

from anpitch import ROOT

CELL = "anp_schmitt33_x1"


def copy_cell(tmp_path, edit_cdl=None, edit_recipe=None):
    folder = tmp_path / "cells" / CELL
    shutil.copytree(ROOT / "cells" / CELL, folder)
    for name, edit in ((f"{CELL}.cdl", edit_cdl), (f"{CELL}.toml", edit_recipe)):
        if edit:
            path = folder / name
            path.write_text(edit(path.read_text()))
    return tmp_path
