import csv
import json
import math
import os
import re
import textwrap
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT, configuration
from anpitch.errors import AnpitchError
from anpitch.layout.rules import shown_path

HEADER = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"stretch row (\S+), ([^:]+): (.*)")
SETTING = re.compile(r"[A-Za-z_]\w*=\S+")


@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    unit: str
    stretch: bool
    at: bool = False


# configuration

def read_rows(config, root=ROOT):
    rows = {}
    for path, entry in configuration.rows(config, root):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                or not isinstance(entry.get("figure"), str) or "." not in entry["figure"]:
            raise AnpitchError(f"{shown_path(path)}: each [[spec]] needs a name and a figure BENCH.FIGURE")
        cell = entry.get("cell") or entry["figure"].split(".")[0]
        rows[entry["name"]] = Row(entry["name"], str(cell), str(entry.get("unit", "")),
                                  bool(entry.get("stretch", False)), "at" in entry)
    if not rows:
        raise AnpitchError(f"no [[spec]] in {shown_path(config)} or its included files")
    return rows


# sign-off run

def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise AnpitchError(f"{shown_path(path)}: missing, so the run did not finish")
    except OSError as error:
        raise AnpitchError(f"{shown_path(path)}: cannot read ({error.strerror})")
    except ValueError:
        raise AnpitchError(f"{shown_path(path)}: not JSON")
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise AnpitchError(f"{shown_path(path)}: no verdict or no checks")
    for name, check in report["checks"].items():
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(items, list) or "status" not in check or not all(
                isinstance(item, dict) and {"name", "status", "text"} <= item.keys() for item in items):
            raise AnpitchError(f"{shown_path(path)}: check {name} lacks a status or has garbled items")
    return report


def read_values(run, corners, rows):
    path = Path(run) / "spec" / "values.csv"
    where = shown_path(path)
    values = {}
    try:
        with open(path, newline="") as stream:
            table = csv.reader(stream)
            if next(table, None) != HEADER:
                raise AnpitchError(f"{where}: the header is not {','.join(HEADER)}")
            for line in table:
                at = f"{where} line {table.line_num}"
                if len(line) != len(HEADER):
                    raise AnpitchError(f"{at}: {len(line)} fields, not {len(HEADER)}")
                name, where_run, value = line[:3]
                try:
                    number = float(value)
                except ValueError:
                    number = math.nan
                if not math.isfinite(number):
                    raise AnpitchError(f"{at}: the value '{value}' is not a number")
                if name not in rows:
                    raise AnpitchError(f"{at}: {name} is no [[spec]] of the configuration")

                # a row with an at key is run once a point, named after the corner as key=value words
                corner, *settings = where_run.split()
                point = " ".join(settings)
                if corner not in corners:
                    raise AnpitchError(f"{at}: {corner} is no corner of the configuration")
                if not all(SETTING.fullmatch(setting) for setting in settings):
                    raise AnpitchError(f"{at}: the point '{point}' is not a list of key=value")
                if rows[name].at != bool(point):
                    raise AnpitchError(f"{at}: {name} " + ("has an at key but no point" if rows[name].at else
                                                           f"has no at key but the point '{point}'"))
                if (name, corner, point) in values:
                    raise AnpitchError(f"{at}: a second value of {name} at {where_run}")
                values[name, corner, point] = value
    except FileNotFoundError:
        raise AnpitchError(f"{where}: missing, so the spec check wrote no values")
    except OSError as error:
        raise AnpitchError(f"{where}: cannot read ({error.strerror})")
    except (csv.Error, UnicodeDecodeError) as error:
        raise AnpitchError(f"{where}: garbled ({error})")
    return values


# reStructuredText

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(text):
    return f"``{text}``"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def paragraph(text):
    # keep each literal on one line, so that a command reads whole in the source
    text = re.sub(r"``.+?``", lambda found: found[0].replace(" ", "\0"), text)
    text = textwrap.fill(text, 79, break_long_words=False, break_on_hyphens=False)
    return text.replace("\0", " ").splitlines() + [""]


def heading(title, mark):
    return [title, mark * len(title), ""]


def table(header, body):
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(cells) for cells in body), rule, ""]


def short_names(names):
    prefix = os.path.commonprefix(names)
    prefix = prefix[:prefix.rfind("_") + 1]
    shortened = [name[len(prefix):] for name in names]
    return (prefix, shortened) if all(shortened) else ("", list(names))


def units_sentence(rows, shortened):
    counts = Counter(row.unit for row in rows)
    main = counts.most_common(1)[0][0]
    others = {}
    for row, name in zip(rows, shortened):
        if row.unit != main:
            others.setdefault(row.unit, []).append(literal(name))
    if not others:
        return f"All values are in {main}." if main else "No value has a unit."
    parts = [f"{listed(names)} in {unit}" if unit else f"{listed(names)}, which {'has' if len(names) == 1 else 'have'} "
             "no unit" for unit, names in others.items()]
    opening = f"Values are in {main}" if main else "Values have no unit"
    return f"{opening}, except {listed(parts)}."


def points(row, values):
    """The points of a row in the order of the run, the empty point alone for a row without an at key."""
    if not row.at:
        return [""]
    return list(dict.fromkeys(point for name, _, point in values if name == row.name))


def has_value(row, corner, values):
    return any((row.name, corner.name, point) in values for point in points(row, values))


def point_section(row, corners, values):
    found = points(row, values)
    header = ["corner", "process", *(escape(point) for point in found)]
    body = [[escape(corner.name), escape(corner.process), *(values.get((row.name, corner.name, point), "none")
                                                           for point in found)] for corner in corners]
    unit = f" in {row.unit}" if row.unit else ""
    text = (f"{literal(row.name)} is run at the points of its ``at`` key, which replace the corner's own "
            f"temperature and supplies, one column a point, with values{unit}:")
    return [*paragraph(text), *table(header, body)]


def cell_section(cell, rows, corners, values):
    lines = heading(escape(cell), "-")
    for row in rows:
        if row.at:
            lines += point_section(row, corners, values)
    rows = [row for row in rows if not row.at]
    if not rows:
        return lines
    prefix, shortened = short_names([row.name for row in rows])
    header = ["corner", "process", "temp (C)", "VDD (V)", "VDDIO (V)", *(escape(name) for name in shortened)]
    body = [[escape(corner.name), escape(corner.process), f"{corner.temp:g}", f"{corner.vdd:.2f}",
             f"{corner.vddio:.2f}", *(values.get((row.name, corner.name, ""), "none") for row in rows)]
            for corner in corners]
    notes = []
    if prefix:
        notes.append(f"The columns after VDDIO are the rows {literal(prefix + '*')}, with the values that sign-off "
                     "printed in ``spec/values.csv``.")
    notes.append(units_sentence(rows, shortened))
    stretch = [literal(name) for row, name in zip(rows, shortened) if row.stretch]
    if stretch:
        notes.append(f"{listed(stretch)} " + ("is a stretch row, which gates" if len(stretch) == 1 else
                                              "are stretch rows, which gate") + " nothing.")
    return [*lines[:3], *table(header, body), *paragraph(" ".join(notes)), *lines[3:]]


def unmeasured_section(cells):
    lines = [*heading("Cells without values", "-"), *paragraph("No row of these cells has a value at any corner of "
                                                                  "the run.")]
    for cell, cell_rows in cells.items():
        text = f"- {escape(cell)}: {', '.join(literal(row.name) for row in cell_rows)}"
        lines += textwrap.wrap(text, 79, subsequent_indent="  ", break_long_words=False, break_on_hyphens=False)
    return lines + [""]


def misses(report, rows, corners, values, unmeasured):
    lines = []
    for check, result in report["checks"].items():
        for item in result["items"]:
            if item["status"] == "pass":
                continue
            line = f"- {literal(check)} {literal(item['name'])}, {item['status']}: {escape(item['text'])}"
            if "pending" in item:
                line += f" (open in ``signoff/pending``: {escape(item['pending'])})"
            lines.append(line)

    # sign-off reports stretch rows only in its notes
    noted = set()
    for note in report["checks"].get("spec", {}).get("notes", []):
        found = STRETCH_NOTE.fullmatch(str(note))
        if not found:
            continue
        noted.add(found[1])
        if found[2] not in ("met", "measured"):
            lines.append(f"- ``spec`` stretch row {literal(found[1])}, {found[2]}: {escape(found[3])}")
    unnoted = [row.name for row in rows.values() if row.stretch and row.name not in noted]
    if unnoted:
        raise AnpitchError(f"the spec check has no note of the stretch row {unnoted[0]}")

    for row in rows.values():
        if row.cell in unmeasured:
            continue
        found = points(row, values)
        if not found:
            lines.append(f"- {literal(row.name)} has no value at any corner.")
            continue
        absent = [literal(f"{corner.name} {point}".strip()) for corner in corners for point in found
                  if (row.name, corner.name, point) not in values]
        if len(absent) == len(corners) * len(found):
            lines.append(f"- {literal(row.name)} has no value at any corner.")
        elif absent:
            lines.append(f"- {literal(row.name)} has no value at {listed(absent)}.")
    if not lines:
        return paragraph("There were none: every item of every check passed, and every row has a value at every "
                         "corner.")
    return lines + [""]


def render(run, config, commit, date, root=ROOT):
    run = Path(run)
    if not run.is_dir():
        raise AnpitchError(f"{shown_path(run)}: no such sign-off run folder")
    corners = configuration.read_corners(config, root)
    rows = read_rows(config, root)
    report = read_report(run)
    values = read_values(run, {corner.name for corner in corners}, rows)

    # header
    command = f"python3 -m anpitch report {shown_path(config)}"
    lines = [*heading("Corner runs", "=")]
    lines += paragraph(f"This page is written by ``make corners`` ({literal(command)}) from the run of "
                       f"``signoff run {shown_path(config)}``. Do not edit it: run ``make corners`` again "
                       "and commit the new page.")
    lines += [f":Sign-off: version {escape(report.get('version', 'unknown'))}",
              f":Configuration: {literal(report.get('name') or Path(config).stem)}",
              f":Commit: {escape(commit)}", f":Date: {escape(date)}", f":Verdict: {escape(report['verdict'])}"]
    if report.get("not_run"):
        lines.append(f":Not run: {', '.join(escape(name) for name in report['not_run'])}")
    lines.append("")

    # checks
    lines += heading("Checks", "-")
    body = []
    for name, check in report["checks"].items():
        items = check["items"]
        passed = sum(item["status"] == "pass" for item in items)
        body.append([escape(name), escape(check["status"]), f"{passed} of {len(items)}" if items else "no items"])
    lines += table(["check", "status", "items passed"], body)

    # one table a cell that has a value
    cells = {}
    for row in rows.values():
        cells.setdefault(row.cell, []).append(row)
    unmeasured = {cell: cell_rows for cell, cell_rows in cells.items()
                  if not any(has_value(row, corner, values) for row in cell_rows for corner in corners)}
    for cell, cell_rows in cells.items():
        if cell not in unmeasured:
            lines += cell_section(cell, cell_rows, corners, values)
    if unmeasured:
        lines += unmeasured_section(unmeasured)

    lines += heading("Misses", "-")
    lines += misses(report, rows, corners, values, unmeasured)
    return "\n".join(lines[:-1]) + "\n"
