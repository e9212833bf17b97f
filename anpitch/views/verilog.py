import re
from pathlib import Path

from anpitch import ROOT
from anpitch.views import liberty
from anpitch.errors import AnpitchError

TIMESCALE = "`timescale 1ns / 1ps"
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
DIRECTIVE = re.compile(r"^[ \t]*`timescale\s+(\S+)\s*/\s*(\S+)[ \t]*\n?", re.MULTILINE)
MODULE = re.compile(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)")
ENDMODULE = re.compile(r"\bendmodule\b")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def blanked(text):
    return COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)


def read_model(cell, path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnpitchError(f"{cell}: cannot read its model {path} ({error.__class__.__name__})")

    # drop the model's own timescale, which must match the one at the top of the file
    for match in reversed(list(DIRECTIVE.finditer(blanked(text)))):
        if (match.group(1), match.group(2)) != ("1ns", "1ps"):
            raise AnpitchError(f"{cell}: {path} sets `timescale {match.group(1)} / {match.group(2)}, not 1ns / 1ps")
        text = text[:match.start()] + text[match.end():]

    text = text.strip("\n")
    code = blanked(text)
    modules = MODULE.findall(code)
    ends = list(ENDMODULE.finditer(code))
    if modules != [cell] or len(ends) != 1 or ends[0].start() < MODULE.search(code).start():
        raise AnpitchError(f"{cell}: {path} must hold exactly one module {cell} ... endmodule, "
                           f"found modules {modules or 'none'} and {len(ends)} endmodule")
    if re.search(r"\bspecify\b", code):
        raise AnpitchError(f"{cell}: {path} already has a specify block")
    return text, ends[0].start()


def timing_arcs(cell, group):
    arcs = {}
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            if "related_pin" not in timing.attributes:
                raise AnpitchError(f"{cell}: {timing.where()}: timing of pin {pin.name} has no related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise AnpitchError(f"{cell}: {timing.where()}: timing_type {kind} has no path delay form")
            for related in timing.attributes["related_pin"].split():
                if (related, pin.name) in arcs:
                    raise AnpitchError(f"{cell}: {timing.where()}: arc {related} to {pin.name} is given twice")
                arcs[related, pin.name] = timing
    return arcs


def delay(value):
    return f"{value:.4g}"


def specify_lines(cell, libraries, typical):
    found = {corner: library.first("cell", cell) for corner, library in libraries}
    missing = [corner for corner, group in found.items() if group is None]
    if len(missing) == len(found):
        return []
    if missing:
        raise AnpitchError(f"{cell}: missing from the {', '.join(missing)} library")
    arcs = {corner: timing_arcs(cell, group) for corner, group in found.items()}
    for corner, own in arcs.items():
        if own.keys() != arcs[typical].keys():
            odd = sorted(own.keys() ^ arcs[typical].keys())
            raise AnpitchError(f"{cell}: arcs {odd} differ between the {corner} and {typical} libraries")

    lines = []
    for related, pin in arcs[typical]:
        triples = []
        for kind in ("cell_rise", "cell_fall"):
            values = []
            for corner in found:
                group = arcs[corner][related, pin].first(kind)
                if group is None:
                    raise AnpitchError(f"{cell}: arc {related} to {pin} has no {kind} in the {corner} library")
                index_1, index_2, rows = liberty.table(group)
                values += [value for row in rows for value in row]
                if corner == typical:
                    middle = rows[len(index_1) // 2][len(index_2) // 2]
            if min(values) < 0:
                raise AnpitchError(f"{cell}: arc {related} to {pin} has a negative {kind} of {min(values):g} ns")
            triples.append(f"{delay(min(values))}:{delay(middle)}:{delay(max(values))}")
        lines.append(f"        ({related} => {pin}) = ({triples[0]}, {triples[1]});")
    return ["    specify"] + lines + ["    endspecify"] if lines else []


def render(cells, libraries, typical):
    corners = [corner for corner, _ in libraries]
    if len(set(corners)) != len(corners):
        raise AnpitchError(f"corners {corners} name one library twice")
    if typical not in corners:
        raise AnpitchError(f"no library for the typical corner {typical}, only {corners}")
    for corner, library in libraries:
        unit = library.attributes.get("time_unit")
        if unit != "1ns":
            raise AnpitchError(f"{library.where('time_unit')}: time_unit is {unit}, the models need 1ns")

    sources = " ".join([shown(library.path) for _, library in libraries] + [shown(path) for _, path in cells])
    parts = [f"// generated by anpitch verilog (anpitch/views/verilog.py) from {sources}", TIMESCALE]
    for cell, path in cells:
        text, end = read_model(cell, path)
        specify = specify_lines(cell, libraries, typical)
        if specify:
            start = text.rfind("\n", 0, end) + 1
            text = text[:start] + "\n".join(specify) + "\n" + text[start:]
        parts += ["", text]
    return "\n".join(parts) + "\n"
