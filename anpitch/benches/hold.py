import math
from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared

# LVCMOS33 input limits, at which the held node is loaded
VIL = 0.8
VIH = 2.0
STEP = 0.01
SIGNALS = ("A", "S")
SCALE = "v-sweep"
COLUMNS = (SCALE, "v(a)", "i(va)")
RISING = "rising.txt"
FALLING = "falling.txt"


class HoldError(shared.BenchError):
    pass


@dataclass(frozen=True)
class Sweep:
    """A swept from start to stop with S held at s_level, as the receiver leaves it until A crosses the limit."""
    name: str
    start: float
    stop: float
    s_level: float
    file: str

    @property
    def points(self):
        return round(abs(self.stop - self.start) / STEP) + 1


def sweeps(vddio):
    return (Sweep("rising", 0.0, VIH, 0.0, RISING), Sweep("falling", vddio, VIL, vddio, FALLING))


@dataclass(frozen=True)
class Hold:
    sink: float
    source: float
    overdrive_rise: float
    overdrive_fall: float

    @property
    def overdrive(self):
        return max(self.overdrive_rise, self.overdrive_fall)

    def lines(self):
        figures = {"sink_ua": self.sink, "source_ua": self.source, "overdrive_ua": self.overdrive,
                   "overdrive_rise_ua": self.overdrive_rise, "overdrive_fall_ua": self.overdrive_fall}
        return [f"{name} = {amperes * 1e6:.6g}" for name, amperes in figures.items()]


# deck

def deck(bench):
    supplies = shared.supply_nodes(bench, domains=())
    if set(supplies) != {"vddio", "ground"}:
        raise HoldError(f"{bench.cell}: the hold bench feeds a cell on VDDIO and ground, not on "
                        f"{' and '.join(sorted(supplies))}")
    lines = [f"* hold currents of {bench.cell} at {bench.corner}",
             bench.header, f".include {bench.netlist}",
             ".option reltol=1e-4",
             "",
             "* ideal supplies",
             *(f"v_{domain} {node} 0 {volts:g}" for domain, (node, volts) in supplies.items()),
             "",
             "va a 0 0",
             "vs s 0 0",
             shared.instance(bench),
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=12"]
    for sweep in sweeps(bench.vddio):
        step = STEP if sweep.stop > sweep.start else -STEP
        lines += [f"alter vs dc = {sweep.s_level:g}",
                  f"dc va {sweep.start:g} {sweep.stop:g} {step:g}",
                  f"wrdata {sweep.file} v(a) i(va)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# measurement

def read_sweep(path, sweep):
    """Rows of (A, current that the cell drives into A) of one sweep, in its order, each on the 10 mV grid."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"no simulator output {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or [name.lower() for name in lines[0].split()] != list(COLUMNS):
        raise HoldError(f"{path.name} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise HoldError(f"{path.name} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise HoldError(f"{path.name} line {number} does not hold {len(COLUMNS)} numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) != sweep.points:
        raise HoldError(f"{path.name} holds {len(rows)} points, the {sweep.name} sweep has {sweep.points}")
    for index, (swept, volts, _) in enumerate(rows):
        expected = sweep.start + math.copysign(index * STEP, sweep.stop - sweep.start)
        if abs(swept - expected) > STEP / 100 or abs(volts - swept) > STEP / 100:
            raise HoldError(f"{path.name} line {index + 2}: A is at {volts:.4g} V, the {sweep.name} sweep "
                            f"puts it at {expected:.4g} V")
    return [(volts, current) for _, volts, current in rows]


def at(rows, level, what):
    found = [current for volts, current in rows if abs(volts - level) < STEP / 10]
    if len(found) != 1:
        raise HoldError(f"the {what} sweep has no point at {level:g} V")
    return found[0]


def figures(rising, falling):
    """Currents in amperes, each signed so that a keeper holding against the driver counts positive: it sinks
    from A on the rising sweep and sources into A on the falling one."""
    return Hold(sink=-at(rising, VIL, "rising"), source=at(falling, VIH, "falling"),
                overdrive_rise=max(-current for _, current in rising),
                overdrive_fall=max(current for _, current in falling))


def measure(bench, folder):
    folder = Path(folder)
    shared.netlist_devices(bench.netlist, bench.cell)
    shared.simulate(folder, deck(bench))
    rising, falling = (read_sweep(folder / sweep.file, sweep) for sweep in sweeps(bench.vddio))
    return figures(rising, falling).lines()


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "hold", SIGNALS)


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "hold", root, SIGNALS)
