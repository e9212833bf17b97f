import re
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared

# A is held low from the operating point, steps up, is held high and steps down again
SETTLE = 20e-9
HOLD = 30e-9
EDGE = 0.1e-9
RISE_AT = SETTLE
FALL_AT = SETTLE + EDGE + HOLD
STOP = FALL_AT + EDGE + HOLD
LARGEST_STEP = 10e-12
SCALE = 0.8
SETTLED = 0.01
LOAD = shared.LOAD
WAVES = shared.WAVES
COLUMNS = ("v(a)", "v(y)")
PULL_DOWN = "sg13_hv_nmos"


class MarginError(shared.BenchError):
    pass


# netlist

def pull_downs(text, cell, domains, name="netlist"):
    """hv NMOS with the gate on a VDD-domain net, one of drain and source on a VDDIO-domain net and the other on
    ground, each with the number of its line."""
    domains = {net.lower(): domain for net, domain in domains.items()}
    devices = shared.numbered_devices(text, cell, name)
    found = []
    for number, device in devices:
        if device.model != PULL_DOWN:
            continue
        drain, gate, source, _ = (net.lower() for net in device.nets)
        # an assist device from VDD onto a VDDIO net pulls nothing down and keeps its drawn width
        if domains.get(gate) == "vdd" and {domains.get(drain), domains.get(source)} == {"vddio", "ground"}:
            found.append((number, device))
    if not found:
        raise MarginError(f"{cell}: no hv NMOS with its gate on a VDD net pulls a VDDIO net down")
    return found


def scale_size(line, scale):
    """The line with w, ad and as multiplied by scale; pd and ps are left as drawn."""
    def scaled(match):
        value = float(match.group(2)) * scale
        return f"{match.group(1)}={value:.6g}{match.group(3)}"

    # extracted netlists write 2.5u, the kit's own netlists 2.5um
    if not re.search(r"(?i)\bw=[\d.eE+-]+um?(?=\s|$)", line):
        raise MarginError(f"no width in microns on the line {line.strip()!r}")
    return re.sub(r"(?i)\b(w|ad|as)=([\d.]+(?:[eE][+-]?\d+)?)([fpnu]m?|)(?=\s|$)", scaled, line)


def weakened(text, cell, domains, scale=SCALE, name="netlist"):
    lines = text.splitlines()
    devices = pull_downs(text, cell, domains, name)
    for number, _ in devices:
        if lines[number:number + 1] and lines[number].startswith("+"):
            raise MarginError(f"{name} line {number}: the pull-down continues on the next line")
        lines[number - 1] = scale_size(lines[number - 1], scale)
    return "\n".join(lines) + "\n", [device.name for _, device in devices]


# deck

def input_points(rail):
    return [(0.0, 0.0), (RISE_AT, 0.0), (RISE_AT + EDGE, rail), (FALL_AT, rail), (FALL_AT + EDGE, 0.0),
            (STOP, 0.0)]


def deck(bench, netlist, largest_step=LARGEST_STEP):
    fixture = shared.fixture(bench, input_points(bench.volts("A")))
    lines = [f"* switching margin of {bench.cell} at {bench.corner}, pull-downs at {SCALE:g} of their width",
             bench.header,
             "",
             "* netlist of the cell, pull-downs weakened",
             netlist.rstrip(),
             "",
             *fixture,
             f"cload y 0 {LOAD:g}",
             "",
             *shared.transient_control(largest_step / 10, STOP, largest_step, COLUMNS)]
    return "\n".join(lines) + "\n"


# measurement

def edge_delay(waves, input_rail, output_rail, at, rises):
    """From A at half its swing to Y at 90 % (rising) or 10 % (falling) of its rail, Y settled before."""
    times = waves["time"]
    end = at + EDGE + HOLD
    if times[-1] < end * (1 - 1e-9):
        raise MarginError(f"the run ends at {times[-1] * 1e9:.4g} ns, before the hold after {at * 1e9:.4g} ns ends")
    settled = 0.0 if rises else output_rail
    before = shared.value_at(times, waves["v(y)"], at)
    if abs(before - settled) > SETTLED * output_rail:
        raise MarginError(f"Y is at {before:.4g} V at {at * 1e9:.4g} ns, not settled at {settled:g} V before "
                          f"the {'rising' if rises else 'falling'} edge")
    trigger = shared.crossings(times, waves["v(a)"], input_rail / 2, at, at + EDGE * 1.01)
    if len(trigger) != 1 or trigger[0][1] != (1 if rises else -1):
        raise MarginError(f"A does not cross {input_rail / 2:g} V once {'up' if rises else 'down'} at "
                          f"{at * 1e9:.4g} ns")
    level = (0.9 if rises else 0.1) * output_rail
    target = [when for when, sense in shared.crossings(times, waves["v(y)"], level, at, end)
              if sense == (1 if rises else -1)]
    if not target:
        raise MarginError(f"Y never reaches {level:.4g} V within {HOLD * 1e9:g} ns of the "
                          f"{'rising' if rises else 'falling'} edge of A")
    return target[0] - trigger[0][0]


def lines(waves, input_rail, output_rail):
    rise = edge_delay(waves, input_rail, output_rail, RISE_AT, rises=True)
    fall = edge_delay(waves, input_rail, output_rail, FALL_AT, rises=False)
    return [f"rise_ns = {rise * 1e9:.4f}", f"fall_ns = {fall * 1e9:.4f}"]


def measure(bench, folder, largest_step=LARGEST_STEP):
    folder = Path(folder)
    try:
        text = Path(bench.netlist).read_text(errors="replace")
    except OSError:
        raise MarginError(f"no netlist {bench.netlist}") from None
    scaled, _ = weakened(text, bench.cell, bench.domains, name=Path(bench.netlist).name)
    waves = shared.simulate_waves(folder, deck(bench, scaled, largest_step), COLUMNS)
    return lines(waves, bench.volts("A"), bench.volts("Y"))


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "margin")


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "margin", root)
