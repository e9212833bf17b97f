import os
import re
from dataclasses import dataclass, fields
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared

SIGNALS = ("PAD", "Y")
SECTIONS = ("bcs", "typ", "wcs")
TEST_VOLTS = 0.1
LEAKAGE = "leakage.txt"
COLUMNS = (shared.SWEEP_SCALE, "v(y)", "i(vy)")
RESISTOR_LINE = re.compile(r"""(?im)^[ \t]*\.lib[ \t]+(["']?)\S*?cornerRES\.lib\1[ \t]+(\S+)[ \t]*$""")


class DcError(shared.BenchError):
    pass


@dataclass
class Bench(shared.Bench):
    """The bench with the text of the corner's header, whose resistor section the resistance runs replace."""
    source_header: str = ""


# headers

def section_header(text, section):
    """The header with its one cornerRES.lib line loading res_SECTION in place of the corner's own section."""
    found = list(RESISTOR_LINE.finditer(text))
    if len(found) != 1:
        raise DcError(f"the corner's header holds {len(found)} .lib lines of cornerRES.lib, expected exactly one")
    loaded = found[0].group(2)
    if loaded.lower() not in {f"res_{name}" for name in SECTIONS}:
        raise DcError(f"the corner's header loads the resistor section {loaded}, none of "
                      f"{', '.join(f'res_{name}' for name in SECTIONS)}")
    start, end = found[0].span(2)
    return text[:start] + f"res_{section}" + text[end:]


# decks

def supplies(bench):
    outside = [port for port in SIGNALS if bench.domains.get(port) != "vddio"]
    if outside:
        raise DcError(f"{bench.cell}: the dc bench holds PAD and Y up to VDDIO, and {outside[0]} is not in the "
                      f"VDDIO domain")
    nodes = shared.supply_nodes(bench, domains=("ground",))
    extra = sorted(domain for domain in nodes if domain != "ground")
    if extra:
        raise DcError(f"{bench.cell}: the dc bench feeds a cell on ground alone, not on {' and '.join(extra)}")
    return [f"v_ground {nodes['ground'][0]} 0 0"]


def preamble(bench, title, header):
    return [title, header, f".include {bench.netlist}",
            # abstol is cut to 1 fA and rshunt left out, so pA of leakage are resolved
            f".option reltol=1e-4 abstol={shared.ABSTOL:g}",
            "",
            "* ideal ground",
            *supplies(bench),
            ""]


def resistance_deck(bench, section, header_path):
    lines = [*preamble(bench, f"* resistance of {bench.cell} at {bench.corner}, rppd at res_{section}",
                       f".include {header_path}"),
             f"vpad pad 0 {TEST_VOLTS:g}",
             "vy y 0 0",
             shared.instance(bench),
             "",
             *shared.control(["op", "print v(pad)", "print i(vy)"])]
    return "\n".join(lines) + "\n"


def leakage_deck(bench):
    ports = {port: "pad_open" if port == "PAD" else shared.connection(bench, port) for port in bench.ports}
    lines = [*preamble(bench, f"* leakage of {bench.cell} at {bench.corner}, PAD open", bench.header),
             "vy y 0 0",
             f"xdut {' '.join(ports[port] for port in bench.ports)} {bench.cell}",
             "",
             *shared.control([f"dc vy {bench.vddio:g} 0 {-bench.vddio:g}", f"wrdata {LEAKAGE} v(y) i(vy)"])]
    return "\n".join(lines) + "\n"


# measurement

def resistance(log):
    """PAD over the current that the Y source takes from the cell, in ohms."""
    volts = shared.printed(log, "v(pad)")
    if abs(volts - TEST_VOLTS) > shared.HELD:
        raise DcError(f"PAD is at {volts:.6g} V, not held at {TEST_VOLTS:g} V")
    current = shared.printed(log, "i(vy)")
    if not current > 0:
        raise DcError(f"Y takes {current:.6g} A from the cell with PAD {TEST_VOLTS:g} V above it, so PAD drives "
                      f"no current through the resistor")
    return volts / current


def leakage(path, rail):
    """Current into Y held at the rail and at 0 V, in amperes. ngspice signs the current that vy drives into the cell
    negative."""
    high, low = shared.sweep_ends(path, COLUMNS, (rail, 0.0), "Y")
    return -high, -low


def lines(resistances, high, low):
    figures = [(f"resistance_{section}_ohm", resistances[section]) for section in SECTIONS]
    figures += [("leakage_high_na", high * 1e9), ("leakage_low_na", low * 1e9),
                ("leakage_na", max(abs(high), abs(low)) * 1e9)]
    return [f"{name} = {value + 0.0:.6g}" for name, value in figures]


def measure(bench, folder):
    folder = Path(folder)
    shared.netlist_devices(bench.netlist, bench.cell)
    headers = {section: section_header(bench.source_header, section) for section in SECTIONS}
    folder.mkdir(parents=True, exist_ok=True)
    resistances = {}
    for section in SECTIONS:
        path = folder / f"header_res_{section}.spice"
        path.write_text(headers[section] if headers[section].endswith("\n") else headers[section] + "\n")
        log = shared.simulate(folder / section, resistance_deck(bench, section, path.resolve()))
        resistances[section] = resistance(log)
    shared.simulate(folder / "leakage", leakage_deck(bench))
    high, low = leakage(folder / "leakage" / LEAKAGE, bench.vddio)
    return lines(resistances, high, low)


# benches

def with_source(bench, text):
    return Bench(**{field.name: getattr(bench, field.name) for field in fields(shared.Bench)}, source_header=text)


def bench_from_signoff(cell):
    bench, folder = shared.bench_from_signoff(cell, "dc", SIGNALS)
    path = Path(os.environ["SIGNOFF_HEADER"])
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise DcError(f"no sign-off header {path}") from None
    return with_source(bench, text), folder


def bench_from_build(cell, corner_name, root=ROOT):
    bench, folder = shared.bench_from_build(cell, corner_name, "dc", root, SIGNALS)
    return with_source(bench, bench.header), folder
