#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from anpitch.benches import shared
from anpitch.benches.shared import BenchError
from anpitch.errors import AnpitchError
from anpitch.layout import cdl

DECK = Path(__file__).with_suffix(".sp")
CELL = "anp_schmitt33_x1"
RUN = ROOT / "build" / "bench" / "schmitt_params"
TRIGGER = ("XMN1", "XMN2", "XMN3", "XMP1", "XMP2", "XMP3")

# nominal supply of each rail, and the source-bulk biases swept for each oxide
RAILS = {"VDDIO": 3.3, "VDD": 1.2}
BIAS_STEP = {"hv": 0.25, "lv": 0.125}

# deck column per device, the sweep holds |vgs| = |vds| for all four
COLUMNS = {"XMN1": "n1", "XMN3": "n3", "XMP1": "p1", "XMP3": "p3"}


@dataclass(frozen=True)
class SquareLaw:
    vt: float
    k: float


@dataclass(frozen=True)
class Schmitt:
    name: str
    rail: str
    flavour: str
    sizes: dict

    @property
    def supply(self):
        return RAILS[self.rail]

    @property
    def biases(self):
        return [BIAS_STEP[self.flavour] * step for step in range(9)]


def netlist_of(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


NETLIST = netlist_of(CELL)


def read_cell(netlist=NETLIST, cell=CELL):
    try:
        circuit = cdl.parse(netlist, cell)
    except AnpitchError as error:
        raise BenchError(str(error)) from None
    ports = [port.upper() for port in circuit.ports]
    rails = [port for port in ports if port in RAILS]
    if len(rails) != 1:
        raise BenchError(f"{netlist}: {cell} needs exactly one of {', '.join(RAILS)}, has {len(rails)}")

    devices = {device.name.upper(): device for device in circuit.devices}
    missing = [name for name in TRIGGER if name not in devices]
    if missing:
        raise BenchError(f"{netlist}: no {', '.join(missing)}")
    sizes = {name: devices[name] for name in TRIGGER}

    flavours = set()
    for name, device in sizes.items():
        if device.kind[0] != name[2].lower():
            raise BenchError(f"{netlist}: {name} is a {device.model}")
        flavours.add("hv" if device.hv else "lv")
    if len(flavours) != 1:
        raise BenchError(f"{netlist}: the trigger mixes lv and hv devices")

    # the solve takes the input and series devices as one size
    for first, second in (("XMN1", "XMN2"), ("XMP1", "XMP2")):
        if (sizes[first].w, sizes[first].l) != (sizes[second].w, sizes[second].l):
            raise BenchError(f"{netlist}: {first} and {second} differ in size")
    return Schmitt(cell, rails[0], flavours.pop(), sizes)


def tangent(vgs, current):
    # square law: sqrt(id) = sqrt(k/2) * (vgs - vt), taken at the steepest point
    root = [math.sqrt(max(value, 0.0)) for value in current]
    best = None
    for index in range(2, len(vgs) - 2):
        slope = (root[index + 2] - root[index - 2]) / (vgs[index + 2] - vgs[index - 2])
        if best is None or slope > best[0]:
            best = (slope, index)
    if best is None or best[0] <= 0:
        raise BenchError("no rising sqrt(id) in the sweep")
    slope, index = best
    return SquareLaw(vgs[index] - root[index] / slope, 2 * slope * slope)


def labels(schmitt):
    return [f"{vsb:g}" for vsb in schmitt.biases]


def deck(schmitt):
    sizes = schmitt.sizes
    return Template(DECK.read_text()).substitute(
        flavour=schmitt.flavour,
        nmos=f"sg13_{schmitt.flavour}_nmos", pmos=f"sg13_{schmitt.flavour}_pmos",
        wn1=sizes["XMN1"].w, ln1=sizes["XMN1"].l,
        wn3=sizes["XMN3"].w, ln3=sizes["XMN3"].l,
        wp1=sizes["XMP1"].w, lp1=sizes["XMP1"].l,
        wp3=sizes["XMP3"].w, lp3=sizes["XMP3"].l,
        supply=f"{schmitt.supply:g}",
        vsb_list=" ".join(labels(schmitt)),
    )


def simulate(schmitt, folder):
    folder = Path(folder)
    shared.simulate(folder, deck(schmitt))

    laws = {name: [] for name in COLUMNS}
    for label in labels(schmitt):
        try:
            columns = shared.read_table(folder / f"sweep_{label}", ("v-sweep", *COLUMNS.values()))
            vgs = columns["v-sweep"]
            for name, column in COLUMNS.items():
                laws[name].append(tangent(vgs, columns[column]))
        except (BenchError, KeyError) as error:
            raise BenchError(f"{folder}: sweep_{label}: {error}") from None
    return laws


def at_bias(laws, vsb, biases):
    # linear in vsb between the swept points
    position = min(max(vsb, biases[0]), biases[-1]) / (biases[1] - biases[0])
    low = min(int(position), len(biases) - 2)
    fraction = position - low
    first, second = laws[low], laws[low + 1]
    return SquareLaw(
        first.vt + fraction * (second.vt - first.vt),
        first.k + fraction * (second.k - first.k),
    )


def bisect(function, low, high):
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def edge_source(gate, threshold):
    # source voltage at which a device just turns on, its threshold rising with that voltage
    source = gate
    for _ in range(50):
        source = gate - threshold(source)
    return source


def formula(kn1, kn3, vtn, kp1, kp3, vtp, supply):
    ratio_n = math.sqrt(kn1 / kn3)
    ratio_p = math.sqrt(kp1 / kp3)
    vt_plus = (supply + ratio_n * vtn) / (1 + ratio_n)
    vt_minus = ratio_p * (supply - vtp) / (1 + ratio_p)
    return vt_plus, vt_minus


def current(law, overdrive, vds):
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return 0.5 * law.k * overdrive * overdrive
    return law.k * (overdrive - 0.5 * vds) * vds


def solve_with_body(laws, supply, biases):
    mn1 = laws["XMN1"][0]
    mp1 = laws["XMP1"][0]

    def n_threshold(value):
        return at_bias(laws["XMN1"], value, biases).vt

    def p_threshold(value):
        return at_bias(laws["XMP1"], value, biases).vt

    # rising input: MN2 at turn-on, MN3 a follower into n2, MN1 may sit in triode
    def rising(vin):
        n2 = edge_source(vin, n_threshold)
        mn3 = at_bias(laws["XMN3"], n2, biases)
        return current(mn1, vin - mn1.vt, n2) - current(mn3, supply - n2 - mn3.vt, supply - n2)

    # falling input: MP2 at turn-on, MP3 a follower into n1, MP1 may sit in triode
    def falling(vin):
        n1 = supply - edge_source(supply - vin, p_threshold)
        mp3 = at_bias(laws["XMP3"], supply - n1, biases)
        return current(mp1, supply - vin - mp1.vt, supply - n1) - current(mp3, n1 - mp3.vt, n1)

    vt_plus = bisect(rising, mn1.vt, supply)
    vt_minus = bisect(falling, 0.0, supply - mp1.vt)
    n2 = edge_source(vt_plus, n_threshold)
    n1 = supply - edge_source(supply - vt_minus, p_threshold)
    return vt_plus, vt_minus, n2, n1


def size_text(value):
    return f"{value:>5.2f}" if abs(value * 100 - round(value * 100)) < 1e-6 else f"{value:>5.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="square-law parameters of a Schmitt cell's devices and its formula")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", type=Path, help="netlist holding the cell, by default its own CDL")
    args = parser.parse_args(argv)
    netlist = args.netlist or netlist_of(args.cell)
    run = RUN if args.cell == CELL else RUN / args.cell

    try:
        schmitt = read_cell(netlist, args.cell)
        laws = simulate(schmitt, run)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sizes, biases, supply = schmitt.sizes, schmitt.biases, schmitt.supply
    print("tt 27 C, |vds| = |vgs|, tangent at the steepest point of sqrt(id)")
    print(f"{'device':<6} {'w':>5} {'l':>5} {'vt0':>6} {'kprime':>7} " + " ".join(f"{'vt@' + format(vsb, 'g'):>7}" for vsb in biases[2::2]))
    for name, device in ((name, sizes[name]) for name in COLUMNS):
        zero = laws[name][0]
        kprime = zero.k * device.l / device.w * 1e6
        shifted = " ".join(f"{laws[name][index].vt:>7.3f}" for index in range(2, len(biases), 2))
        print(f"{name:<6} {size_text(device.w)} {size_text(device.l)} {zero.vt:>6.3f} {kprime:>7.1f} {shifted}")
    print("vt in V, kprime in uA/V^2, vt@x at source-bulk reverse bias x V")
    print()

    kn1, kn3 = laws["XMN1"][0].k, laws["XMN3"][0].k
    kp1, kp3 = laws["XMP1"][0].k, laws["XMP3"][0].k
    vtn, vtp = laws["XMN1"][0].vt, laws["XMP1"][0].vt
    vt_plus, vt_minus = formula(kn1, kn3, vtn, kp1, kp3, vtp, supply)
    body_plus, body_minus, n2, n1 = solve_with_body(laws, supply, biases)

    print(f"{schmitt.rail.lower()} {supply:g} V, sqrt(Kn1/Kn3) = {math.sqrt(kn1 / kn3):.3f}, sqrt(Kp1/Kp3) = {math.sqrt(kp1 / kp3):.3f}")
    print(f"{'form':<22} {'vt_plus':>7} {'vt_minus':>8} {'hysteresis':>10}")
    print(f"{'closed form':<22} {vt_plus:>7.3f} {vt_minus:>8.3f} {vt_plus - vt_minus:>10.3f}")
    print(f"{'with body bias':<22} {body_plus:>7.3f} {body_minus:>8.3f} {body_plus - body_minus:>10.3f}")
    print(f"n2 = {n2:.3f} V at vt_plus, n1 = {n1:.3f} V at vt_minus")
    return 0


if __name__ == "__main__":
    sys.exit(main())
