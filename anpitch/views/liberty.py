import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from anpitch.errors import AnpitchError

# SI to library units
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12

SENSES = ("positive_unate", "negative_unate", "non_unate")

# thresholds in percent, which the characteriser measures by too
THRESHOLD = 50
SLEW_LOWER, SLEW_UPPER = 10, 90

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN = re.compile(r"""
    (?P<blank>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n)*")
  | (?P<mark>[{}():;,])
  | (?P<word>(?:[A-Za-z0-9_.+\-!&|^*'<>~]|\[\d+(?::\d+)?\])+)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    kind: str
    name: str
    path: Path
    line: int
    args: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    lines: dict = field(default_factory=dict, repr=False)
    template: "Group | None" = field(default=None, repr=False)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def where(self, attribute=None):
        return f"{self.path}:{self.lines.get(attribute, self.line)}"

    def number(self, attribute):
        if attribute not in self.attributes:
            raise AnpitchError(f"{self.where()}: {self.kind} ({self.name}) has no {attribute}")
        return parse_number(self.attributes[attribute], self.where(attribute), attribute)


def parse_number(text, where, what):
    if not NUMBER.fullmatch(text.strip()):
        raise AnpitchError(f"{where}: {what}: {text.strip()!r} is not a number")
    return float(text)


# reading

def tokens(path, text):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise AnpitchError(f"{path}:{line}: comment is never closed")
            if text.startswith('"', position):
                raise AnpitchError(f"{path}:{line}: string is never closed")
            raise AnpitchError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        chunk = match.group()
        if kind == "string":
            yield Token(kind, re.sub(r"\\\r?\n", "", chunk[1:-1]), line)
        elif kind in ("mark", "word"):
            yield Token(kind, chunk, line)
        line += chunk.count("\n")
        position = match.end()


class Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = list(tokens(path, text))
        self.position = 0
        self.last_line = text.count("\n") + 1

    def fail(self, line, message):
        raise AnpitchError(f"{self.path}:{line}: {message}")

    def take(self, context):
        if self.position == len(self.tokens):
            self.fail(self.last_line, f"file ends inside {context}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def expect(self, mark, context):
        token = self.take(context)
        if token.kind != "mark" or token.text != mark:
            self.fail(token.line, f"expected '{mark}' in {context}, found {token.text!r}")

    def body(self, group, top=False):
        context = f"{group.kind} ({group.name}) opened at line {group.line}"
        while True:
            if top and self.position == len(self.tokens):
                return
            token = self.take(context)
            if token.kind == "mark" and token.text == "}":
                if top:
                    self.fail(token.line, "'}' without an open group")
                return
            self.statement(group, token)

    def statement(self, group, head):
        if head.kind != "word" or not NAME.fullmatch(head.text):
            self.fail(head.line, f"expected an attribute or group name, found {head.text!r}")
        context = f"{head.text} at line {head.line}"
        mark = self.take(context)
        if mark.kind == "mark" and mark.text == ":":
            value = self.take(context)
            if value.kind not in ("word", "string"):
                self.fail(value.line, f"{head.text} has no value")
            self.expect(";", context)
            if head.text in group.attributes:
                self.fail(head.line, f"{head.text} is given twice in {group.kind} ({group.name})")
            group.attributes[head.text] = value.text
            group.lines[head.text] = head.line
            return
        if mark.kind != "mark" or mark.text != "(":
            self.fail(mark.line, f"expected ':' or '(' after {head.text}, found {mark.text!r}")
        args = self.arguments(context)
        end = self.take(context)
        if end.kind == "mark" and end.text == ";":
            group.complex.setdefault(head.text, []).append(args)
            group.lines[head.text] = head.line
            return
        if end.kind != "mark" or end.text != "{":
            self.fail(end.line, f"expected ';' or '{{' after {head.text} (...), found {end.text!r}")
        name = args[0] if len(args) == 1 else ", ".join(args)
        child = Group(head.text, name, self.path, head.line, args)
        if name and group.first(child.kind, name):
            self.fail(head.line, f"{child.kind} ({name}) is given twice")
        self.body(child)
        group.groups.append(child)

    def arguments(self, context):
        args = []
        while True:
            token = self.take(context)
            if token.kind == "mark" and token.text == ")" and not args:
                return args
            if token.kind not in ("word", "string"):
                self.fail(token.line, f"expected a value in {context}, found {token.text!r}")
            args.append(token.text)
            token = self.take(context)
            if token.kind == "mark" and token.text == ")":
                return args
            if token.kind != "mark" or token.text != ",":
                self.fail(token.line, f"expected ',' or ')' in {context}, found {token.text!r}")


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AnpitchError(f"{path}: cannot read ({error.__class__.__name__})")
    parser = Parser(path, text)
    top = Group("file", "", path, 1)
    parser.body(top, top=True)
    if top.attributes or top.complex or [group.kind for group in top.groups] != ["library"]:
        raise AnpitchError(f"{path}:1: expected exactly one library group and nothing around it")
    library = top.groups[0]

    # check every table now, because callers take its shape on trust
    templates = {group.name: group for group in library.groups if group.kind.endswith("_template")}
    pending = [library]
    while pending:
        group = pending.pop()
        pending += group.groups
        if "values" in group.complex:
            if group.name and group.name != "scalar":
                group.template = templates.get(group.name)
                if group.template is None and "index_1" not in group.complex:
                    raise AnpitchError(f"{group.where()}: {group.kind} uses template {group.name}, which is not defined")
            grid(group)
    return library


# tables

def single(group, attribute):
    entries = group.complex[attribute]
    if len(entries) != 1:
        raise AnpitchError(f"{group.where(attribute)}: {attribute} is given {len(entries)} times")
    return entries[0]


def floats(group, attribute, words):
    values = []
    for word in words:
        for item in word.split(","):
            value = parse_number(item, group.where(attribute), attribute)
            if not math.isfinite(value):
                raise AnpitchError(f"{group.where(attribute)}: {attribute}: {item.strip()!r} is not finite")
            values.append(value)
    return values


def axes(group):
    template = group.template
    if template is not None:
        count = sum(1 for number in (1, 2, 3) if f"variable_{number}" in template.attributes)
    else:
        count = sum(1 for number in (1, 2, 3) if f"index_{number}" in group.complex)
    result = []
    for number in range(1, count + 1):
        attribute = f"index_{number}"
        source = group if attribute in group.complex else template
        if source is None or attribute not in source.complex:
            raise AnpitchError(f"{group.where()}: {group.kind} has no {attribute}")
        result.append(floats(source, attribute, single(source, attribute)))
    return result


def grid(group):
    indices = axes(group)
    rows = [floats(group, "values", [word]) for word in single(group, "values")]
    columns = len(indices[-1]) if indices else 1
    expected = math.prod(len(index) for index in indices[:-1]) if indices else 1
    if len(rows) != expected:
        raise AnpitchError(f"{group.where('values')}: {group.kind} has {len(rows)} rows of values, "
                           f"its index gives {expected}")
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise AnpitchError(f"{group.where('values')}: {group.kind} row {number} has {len(row)} values, "
                               f"its index gives {columns}")
    return indices, rows


def table(group):
    if "values" not in group.complex:
        raise AnpitchError(f"{group.where()}: {group.kind} has no values")
    indices, rows = grid(group)
    if len(indices) != 2:
        raise AnpitchError(f"{group.where()}: {group.kind} has {len(indices)} axes, expected 2")
    return indices[0], indices[1], rows


# writing

def written(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def listed(values, scale):
    return ", ".join(written(value * scale) for value in values)


def finite(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AnpitchError(f"{where}: {value!r} is not a finite number")
    return value


def checked_table(where, values, rows, columns, positive=False):
    shape = [len(row) for row in values]
    if shape != [columns] * rows:
        raise AnpitchError(f"{where}: table rows hold {shape} values, the grid is {rows} by {columns}")
    for row in values:
        for value in row:
            finite(where, value)
            if positive and value <= 0:
                raise AnpitchError(f"{where}: transition {value!r} s is not positive")
    return values


def checked_axis(where, values, positive):
    for value in values:
        finite(where, value)
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise AnpitchError(f"{where}: index must hold at least two ascending values")
    if values[0] < 0 or (positive and values[0] == 0):
        raise AnpitchError(f"{where}: {values[0]!r} is out of range")
    return values


def indent(lines, depth=1):
    return ["  " * depth + line for line in lines]


def table_group(kind, template, values, scale, slews, loads):
    lines = [f'index_1 ("{listed(slews, NS)}");', f'index_2 ("{listed(loads, PF)}");', "values ( \\"]
    for position, row in enumerate(values):
        tail = ", \\" if position < len(values) - 1 else " \\"
        lines.append(f'  "{listed(row, scale)}"{tail}')
    lines.append(");")
    return [f"{kind} ({template}) {{"] + indent(lines) + ["}"]


def template_group(kind, name, first, slews, loads):
    return [f"{kind} ({name}) {{"] + indent([
        f"variable_1 : {first};",
        "variable_2 : total_output_net_capacitance;",
        f'index_1 ("{listed(slews, NS)}");',
        f'index_2 ("{listed(loads, PF)}");',
    ]) + ["}"]


def cell_lines(cell, voltages, slews, loads, delay, power):
    name = cell["name"]
    rows, columns = len(slews), len(loads)
    supplies = {pin["name"]: pin["type"] for pin in cell["pg_pins"]}
    for supply in supplies:
        if supply not in voltages:
            raise AnpitchError(f"{name}: pg pin {supply} has no voltage")
    pins = [pin["name"] for pin in cell["pins"]]

    def supply_of(where, supply):
        if supply not in supplies:
            raise AnpitchError(f"{where}: {supply} is not a pg pin of the cell")
        return supply

    lines = [f"area : {written(finite(name + ' area', cell['area']))};"]
    for pin in cell["pg_pins"]:
        lines += [f"pg_pin ({pin['name']}) {{"] + indent([
            f"pg_type : {pin['type']};",
            f'voltage_name : "{pin["name"]}";',
        ]) + ["}"]

    # leakage
    states = {}
    for entry in cell["leakage"]:
        where = f"{name} leakage"
        states[entry.get("when")] = states.get(entry.get("when"), 0.0) + finite(where, entry["watts"])
        body = [f'when : "{entry["when"]}";'] if entry.get("when") else []
        body += [f"value : {written(entry['watts'] * PW)};",
                 f"related_pg_pin : {supply_of(where, entry['pg_pin'])};"]
        lines += ["leakage_power () {"] + indent(body) + ["}"]
    if states:
        lines.append(f"cell_leakage_power : {written(sum(states.values()) / len(states) * PW)};")

    for pin in cell["pins"]:
        where = f"{name} pin {pin['name']}"
        body = [f"direction : {pin['direction']};",
                f"related_power_pin : {supply_of(where, pin['power'])};",
                f"related_ground_pin : {supply_of(where, pin['ground'])};"]
        if pin["direction"] == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                body.append(f"{key} : {written(finite(where, pin[key]) * PF)};")
        elif "capacitance" in pin:
            body.append(f"capacitance : {written(finite(where, pin['capacitance']) * PF)};")
        if "function" in pin:
            body.append(f'function : "{pin["function"]}";')
        if "max_capacitance" in pin:
            body.append(f"max_capacitance : {written(finite(where, pin['max_capacitance']) * PF)};")
        for arc in pin.get("arcs", []):
            related = arc["related"]
            where = f"{name} {related} to {pin['name']}"
            if related not in pins:
                raise AnpitchError(f"{where}: {related} is not a pin of the cell")
            if arc["sense"] not in SENSES:
                raise AnpitchError(f"{where}: timing sense {arc['sense']} is not one of {', '.join(SENSES)}")
            timing = [f'related_pin : "{related}";', f"timing_sense : {arc['sense']};",
                      "timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                values = checked_table(f"{where} {kind}", arc[kind], rows, columns, kind.endswith("transition"))
                timing += table_group(kind, delay, values, NS, slews, loads)
            body += ["timing () {"] + indent(timing) + ["}"]
            for energy in arc.get("energy", []):
                internal = [f'related_pin : "{related}";',
                            f"related_pg_pin : {supply_of(where, energy['pg_pin'])};"]
                for edge in ("rise", "fall"):
                    values = checked_table(f"{where} {edge}_power", energy[edge], rows, columns)
                    internal += table_group(f"{edge}_power", power, values, PJ, slews, loads)
                body += ["internal_power () {"] + indent(internal) + ["}"]
        lines += [f"pin ({pin['name']}) {{"] + indent(body) + ["}"]
    return [f"cell ({name}) {{"] + indent(lines) + ["}"]


def render(library):
    corner = library["corner"]
    slews = checked_axis("slews", library["slews"], True)
    loads = checked_axis("loads", library["loads"], False)
    delay = f"delay_template_{len(slews)}x{len(loads)}"
    power = f"power_template_{len(slews)}x{len(loads)}"
    temperature = written(finite("corner temperature", corner["temp"]))
    vdd = written(finite("corner vdd", corner["vdd"]))

    lines = [
        f'comment : "corner {corner["name"]}, process {corner["process"]}, resistors res_{corner["res"]}";',
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'leakage_power_unit : "1pW";',
        "capacitive_load_unit (1,pf);",
        'pulling_resistance_unit : "1kohm";',
    ]
    for edge in ("rise", "fall"):
        lines += [f"input_threshold_pct_{edge} : {THRESHOLD};", f"output_threshold_pct_{edge} : {THRESHOLD};",
                  f"slew_lower_threshold_pct_{edge} : {SLEW_LOWER};", f"slew_upper_threshold_pct_{edge} : {SLEW_UPPER};"]
    lines += [
        "slew_derate_from_library : 1;",
        "nom_process : 1;",
        f"nom_temperature : {temperature};",
        f"nom_voltage : {vdd};",
    ]
    for supply, volts in library["voltages"].items():
        lines.append(f"voltage_map ({supply}, {written(finite(supply, volts))});")
    lines += [f"operating_conditions ({corner['name']}) {{"] + indent([
        "process : 1;",
        f"temperature : {temperature};",
        f"voltage : {vdd};",
    ]) + ["}", f"default_operating_conditions : {corner['name']};"]
    lines += template_group("lu_table_template", delay, "input_net_transition", slews, loads)
    lines += template_group("power_lut_template", power, "input_transition_time", slews, loads)
    for cell in library["cells"]:
        lines += cell_lines(cell, library["voltages"], slews, loads, delay, power)

    header = f"/* generated by anpitch characterise (anpitch/views/characterise.py) from {library['source']} */"
    return "\n".join([header, f"library ({library['name']}) {{"] + indent(lines) + ["}"]) + "\n"
