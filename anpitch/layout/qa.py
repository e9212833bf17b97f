import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from anpitch import ROOT
from anpitch.layout import kit
from anpitch.errors import AnpitchError
from anpitch.layout.planner import Planner

DECK = ROOT / "klayout" / "qa" / "slice_qa.lydrc"
CHECKS = ("guard_ring", "ring_metal", "ring_net", "thick_oxide", "nwell_edge", "edge_band", "side_margin",
          "strap", "port_pin", "free_track")


def nm(value):
    return round(value * 1000)


def um(value):
    return f"{value / 1000:.3f}"


def column(x0, x1):
    return f"{um(x0)}:{um(x1)}"


def variables(cell, root=ROOT, rules=None, template=None, kit_rules=None):
    # the planner's reader checks the recipe against the netlist, the template and the rule table
    planning = Planner(cell, rules=rules, template=template, root=root)
    planning.read()
    table, template, recipe = planning.table, planning.template, planning.recipe
    devices = {device.name: device for device in planning.circuit.devices}

    # gates a finger each
    gates = {True: 0, False: 0}
    for device in devices.values():
        gates[device.hv] += device.fingers

    rings = []
    for group in recipe.groups:
        thickness = "hv" if devices[group.devices[0]].hv else "lv"
        rings.append(f"{template.rings[group.ring]['kind']}:{thickness}:{group.supply}")

    straps, pins, used_tracks, used_straps = [], [], set(), set()
    for port, place in recipe.ports.items():
        if "strap" in place:
            x0, x1 = (nm(value) for value in template.straps[place["strap"]])
            straps.append(f"{port}:{column(x0, x1)}")
            used_straps.add(place["strap"])
            continue
        x, width = (nm(value) for value in template.tracks[place["track"]])
        for edge in place["edges"]:
            pins.append(f"{port}:{column(x - width // 2, x + width // 2)}:{edge}")
        used_tracks.add(place["track"])

    free = []
    for name, (x, width) in template.tracks.items():
        if name not in used_tracks:
            free.append(column(nm(x) - nm(width) // 2, nm(x) + nm(width) // 2))
    for name, (x0, x1) in template.straps.items():
        if name not in used_straps:
            free.append(column(nm(x0), nm(x1)))

    return {
        "cell": cell,
        "grid": f"{table.grid:.3f}",
        "width": um(nm(template.width)),
        "height": um(planning.height),
        "margin": um(nm(template.side_margin)),
        # the deck reads the NWell edge margin from the kit, never from the rule table that the planner draws by
        "kit_rules": str(kit_rules or kit.rule_file()),
        "band_width": um(nm(template.edges["band_width"])),
        "tie_inset": um(nm(table["pSD_c1"])),
        "psd_past": um(nm(template.edge_distance("psd_past_edge", table))),
        "band_net": template.edges["band_net"],
        "hv_gates": str(gates[True]),
        "lv_gates": str(gates[False]),
        "rings": ",".join(rings) or "-",
        "straps": ",".join(straps) or "-",
        "pins": ",".join(pins) or "-",
        "free": ",".join(free) or "-",
    }


def read_report(path):
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise AnpitchError(f"cannot read QA report {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise AnpitchError(f"QA report {path} is garbled: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AnpitchError(f"QA report {path} is not a KLayout report database")

    names = [category.findtext("name") for category in root.find("categories").findall("category")]
    missing = [name for name in CHECKS if name not in names]
    if missing:
        raise AnpitchError(f"QA report {path} lacks the check {missing[0]}")
    counts = dict.fromkeys(CHECKS, 0)
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in counts:
            raise AnpitchError(f"QA report {path} has an item of unknown check '{category}'")
        counts[category] += 1
    return counts


def run_deck(values, gds, report, deck=DECK):
    gds, report, deck = Path(gds), Path(report), Path(deck)
    if not deck.is_file():
        raise AnpitchError(f"no deck {deck}")
    if not gds.is_file():
        raise AnpitchError(f"no layout {gds}, run 'anpitch draw {values['cell']}' first")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"gds={gds}", "-rd", f"report={report}"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise AnpitchError("klayout is not on PATH")
    except subprocess.TimeoutExpired:
        raise AnpitchError("the deck did not finish within 600 s")
    if result.returncode != 0:
        report.unlink(missing_ok=True)
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        message = next((line for line in lines if "slice_qa:" in line), lines[0] if lines else "no message")
        raise AnpitchError(f"the deck failed: {message.removeprefix('ERROR: ').strip()}")
    return read_report(report)


def check(cell, gds=None, report=None, root=ROOT, rules=None, kit_rules=None):
    root = Path(root)
    gds = Path(gds) if gds else root / "build" / "gds" / f"{cell}.gds"
    report = Path(report) if report else root / "build" / "qa" / f"{cell}.lyrdb"
    try:
        counts = run_deck(variables(cell, root, rules, kit_rules=kit_rules), gds, report)
    except AnpitchError as error:
        raise AnpitchError(f"{cell}: slice QA: {error}") from None
    failed = [f"{name} ({count})" for name, count in counts.items() if count]
    if failed:
        raise AnpitchError(f"{cell}: slice QA fails {', '.join(failed)}, see {report}")
    return report
