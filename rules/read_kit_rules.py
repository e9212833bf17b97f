#!/usr/bin/env python3
"""Read the DRC rule values of the IHP SG13G2 kit into rules/sg13g2_rules.toml.

The kit's KLayout DRC deck keeps its rule values in a JSON file
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, key
"drc_rules").  This script copies every rule, in the JSON's order, into a
TOML table.  Numbers are written with the JSON's own text (a JSON number
is a valid TOML number), so floats stay floats and integers stay integers;
a value that is not a number is written as a TOML string.

    python3 rules/read_kit_rules.py            # print the TOML
    python3 rules/read_kit_rules.py --write    # write rules/sg13g2_rules.toml
    python3 rules/read_kit_rules.py --kit DIR  # kit root other than $PDK_ROOT/ihp-sg13g2
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "rules/read_kit_rules.py"
OUTPUT = ROOT / "rules" / "sg13g2_rules.toml"
KIT_NAME = "ihp-sg13g2"
JSON_IN_KIT = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

_BARE_KEY = re.compile(r"[A-Za-z0-9_-]+\Z")
# the non-standard constants Python's json accepts, in TOML spelling
_TOML_CONSTANT = {"NaN": "nan", "Infinity": "inf", "-Infinity": "-inf"}


class ReadError(Exception):
    """A problem with the input; the message is one line for the user."""


class _Number:
    """A JSON number kept as the text the JSON wrote it with."""

    def __init__(self, text):
        self.text = text


def toml_string(text):
    """A TOML basic string for any Python string."""
    out = ['"']
    for ch in text:
        code = ord(ch)
        if ch == '"':
            out.append('\\"')
        elif ch == "\\":
            out.append("\\\\")
        elif ch == "\n":
            out.append("\\n")
        elif ch == "\t":
            out.append("\\t")
        elif ch == "\r":
            out.append("\\r")
        elif code < 0x20 or code == 0x7F:
            out.append("\\u%04X" % code)
        else:
            out.append(ch)
    out.append('"')
    return "".join(out)


def toml_key(name):
    return name if _BARE_KEY.match(name) else toml_string(name)


def _plain(value):
    """Turn a parsed value (with _Number leaves) back into plain JSON data."""
    if isinstance(value, _Number):
        return float(value.text) if value.text in ("nan", "inf", "-inf") else json.loads(value.text)
    if isinstance(value, list):
        return [_plain(v) for v in value]
    if isinstance(value, tuple):  # object kept as pairs
        return {k: _plain(v) for k, v in value}
    return value


def toml_value(value):
    if isinstance(value, _Number):
        return value.text
    if isinstance(value, str):
        return toml_string(value)
    # true/false/null, arrays and objects are not numbers: keep their JSON text
    return toml_string(json.dumps(_plain(value)))


def display_path(path):
    """The path as written in the generated file: $PDK_ROOT/... when inside the PDK."""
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


def default_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ReadError("PDK_ROOT is not set; set it or pass --kit DIR")
    return Path(pdk_root) / KIT_NAME


def read_rules(json_path):
    """The rules as a list of (name, value) pairs, in the JSON's order."""
    shown = display_path(json_path)
    try:
        text = Path(json_path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReadError(f"rule JSON not found: {shown}")
    except (OSError, UnicodeDecodeError) as exc:
        raise ReadError(f"cannot read rule JSON {shown}: {exc}")
    try:
        data = json.loads(
            text,
            object_pairs_hook=tuple,
            parse_int=_Number,
            parse_float=_Number,
            parse_constant=lambda text: _Number(_TOML_CONSTANT[text]),
        )
    except json.JSONDecodeError as exc:
        raise ReadError(f"rule JSON {shown} is not valid JSON: {exc}")
    if not isinstance(data, tuple):
        raise ReadError(f"rule JSON {shown} is not a JSON object")
    found = [v for k, v in data if k == "drc_rules"]
    if not found:
        raise ReadError(f'rule JSON {shown} has no "drc_rules" key')
    rules = found[-1]
    if not isinstance(rules, tuple):
        raise ReadError(f'rule JSON {shown}: "drc_rules" is not an object')
    if not rules:
        raise ReadError(f'rule JSON {shown}: "drc_rules" is empty')
    seen = set()
    for name, _ in rules:
        if name in seen:
            raise ReadError(f"rule JSON {shown}: rule {name!r} appears twice")
        seen.add(name)
    return list(rules)


def render(json_path, rules):
    lines = [f"# generated by {SCRIPT} from {display_path(json_path)}", "[rules]"]
    for name, value in rules:
        lines.append(f"{toml_key(name)} = {toml_value(value)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Read the SG13G2 DRC rule values into rules/sg13g2_rules.toml")
    parser.add_argument("--kit", metavar="DIR",
                        help=f"kit root (default $PDK_ROOT/{KIT_NAME})")
    parser.add_argument("--write", action="store_true",
                        help=f"write {OUTPUT.relative_to(ROOT).as_posix()} instead of printing")
    args = parser.parse_args(argv)
    try:
        kit = Path(args.kit) if args.kit else default_kit()
        json_path = kit / JSON_IN_KIT
        rules = read_rules(json_path)
        text = render(json_path, rules)
        if args.write:
            try:
                with open(OUTPUT, "w", encoding="utf-8", newline="\n") as out:
                    out.write(text)
            except OSError as exc:
                raise ReadError(f"cannot write {OUTPUT}: {exc}")
            print(f"wrote {OUTPUT.relative_to(ROOT).as_posix()} ({len(rules)} rules)",
                  file=sys.stderr)
        else:
            sys.stdout.write(text)
    except ReadError as exc:
        print(f"read_kit_rules: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
