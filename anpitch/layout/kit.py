import os
from pathlib import Path

from anpitch import ROOT
from anpitch.errors import AnpitchError

KIT_NAME = "ihp-sg13g2"
# the rule values that the kit's own DRC deck reads
RULE_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
ESCAPES = {'"': '\\"', "\\": "\\\\", "\n": "\\n", "\t": "\\t", "\r": "\\r"}


def toml_string(text):
    out = []
    for ch in text:
        if ch in ESCAPES:
            out.append(ESCAPES[ch])
        elif ord(ch) < 0x20 or ord(ch) == 0x7F:
            out.append("\\u%04X" % ord(ch))
        else:
            out.append(ch)
    return '"' + "".join(out) + '"'


def display_path(path):
    """$PDK_ROOT/... for a file inside the kit, so that no machine path is written."""
    path = Path(os.path.abspath(path))
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        for base, target in ((Path(os.path.abspath(pdk_root)), path),
                             (Path(pdk_root).resolve(), path.resolve())):
            try:
                return "$PDK_ROOT/" + target.relative_to(base).as_posix()
            except ValueError:
                pass
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def rule_file():
    """The kit's own rule values, under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AnpitchError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    return Path(pdk_root) / KIT_NAME / RULE_FILE
