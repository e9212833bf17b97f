from dataclasses import dataclass
from pathlib import Path

from anpitch import ROOT
from anpitch.benches import shared

SIGNALS = ("A",)
SWEEP = "sweep.txt"
COLUMNS = (shared.SWEEP_SCALE, "v(a)", "i(va)")
OPEN = "v(a_open)"


class PullError(shared.BenchError):
    pass


@dataclass(frozen=True)
class Pull:
    """Currents into A held at 0 V and at the rail, in amperes, and A in volts when left open."""
    low: float
    high: float
    open: float
    rail: float

    def lines(self):
        span = self.high - self.low
        if not span > 0:
            raise PullError(f"the current into A changes by {span * 1e6:.6g} uA from 0 V to {self.rail:g} V, "
                            f"so the cell pulls nothing or pulls the wrong way")
        figures = [("resistance_kohm", self.rail / span / 1e3), ("i_low_ua", self.low * 1e6),
                   ("i_high_ua", self.high * 1e6), ("open_ratio", self.open / self.rail)]
        # adding 0.0 prints a current of exactly -0.0 as 0
        return [f"{name} = {value + 0.0:.6g}" for name, value in figures]


# deck

def deck(bench):
    if bench.domains.get("A") != "vddio":
        raise PullError(f"{bench.cell}: the pull bench holds A at 0 V and at VDDIO, and A is not in the VDDIO domain")
    supplies = shared.supply_nodes(bench, domains=("vddio", "ground"))
    rail = bench.vddio
    lines = [f"* pull of {bench.cell} at {bench.corner}",
             bench.header, f".include {bench.netlist}",
             f".option reltol=1e-4 abstol={shared.ABSTOL:g}",
             "",
             "* ideal supplies",
             *(f"v_{domain} {node} 0 {volts:g}" for domain, (node, volts) in supplies.items()),
             "",
             "va a 0 0",
             shared.instance(bench),
             "",
             # a second instance whose A is tied to nothing, for the level the cell alone sets
             f"xopen {' '.join('a_open' if port == 'A' else shared.connection(bench, port) for port in bench.ports)} "
             f"{bench.cell}",
             "",
             *shared.control(["op", f"print {OPEN}", f"dc va 0 {rail:g} {rail:g}", f"wrdata {SWEEP} v(a) i(va)"])]
    return "\n".join(lines) + "\n"


# measurement

def currents(path, rail):
    """Current into A held at 0 V and at the rail, in amperes. ngspice signs the current that va drives into the
    cell negative."""
    low, high = shared.sweep_ends(path, COLUMNS, (0.0, rail), "A")
    return -low, -high


def measure(bench, folder):
    shared.netlist_devices(bench.netlist, bench.cell)
    log = shared.simulate(folder, deck(bench))
    low, high = currents(Path(folder) / SWEEP, bench.vddio)
    return Pull(low, high, shared.printed(log, OPEN), bench.vddio).lines()


# benches

def bench_from_signoff(cell):
    return shared.bench_from_signoff(cell, "pull", SIGNALS)


def bench_from_build(cell, corner_name, root=ROOT):
    return shared.bench_from_build(cell, corner_name, "pull", root, SIGNALS)
