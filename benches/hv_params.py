#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_suffix(".sp")
NETLIST = ROOT / "cells" / "anp_schmitt33_x1" / "anp_schmitt33_x1.cdl"
RUN = ROOT / "build" / "bench" / "hv_params"
VSB = [0.25 * step for step in range(9)]
VDDIO = 3.3

# deck column per device, the sweep holds |vgs| = |vds| for all four
COLUMNS = {"XMN1": "n1", "XMN3": "n3", "XMP1": "p1", "XMP3": "p3"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float


@dataclass(frozen=True)
class SquareLaw:
    vt: float
    k: float


def read_sizes(netlist):
    sizes = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"(XM[NP]\d)\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", line, re.IGNORECASE)
        if match:
            name = match.group(1).upper()
            sizes[name] = Device(name, float(match.group(2)), float(match.group(3)))

    missing = [name for name in ("XMN1", "XMN2", "XMN3", "XMP1", "XMP2", "XMP3") if name not in sizes]
    if missing:
        raise BenchError(f"{netlist}: no {', '.join(missing)}")

    # the solve takes the input and series devices as one size
    for first, second in (("XMN1", "XMN2"), ("XMP1", "XMP2")):
        if (sizes[first].w, sizes[first].l) != (sizes[second].w, sizes[second].l):
            raise BenchError(f"{netlist}: {first} and {second} differ in size")
    return sizes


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


def read_columns(path):
    if not path.is_file():
        raise BenchError(f"no sweep output {path.name}")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    columns = {name: [] for name in names}
    try:
        for line in lines[1:]:
            for name, field in zip(names, line.split(), strict=True):
                columns[name].append(float(field))
    except ValueError:
        raise BenchError(f"{path.name} is not numeric: {line.strip()!r}") from None
    return columns


def simulate(sizes, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    labels = [f"{vsb:g}" for vsb in VSB]
    deck = Template(DECK.read_text()).substitute(
        wn1=sizes["XMN1"].w, ln1=sizes["XMN1"].l,
        wn3=sizes["XMN3"].w, ln3=sizes["XMN3"].l,
        wp1=sizes["XMP1"].w, lp1=sizes["XMP1"].l,
        wp3=sizes["XMP3"].w, lp3=sizes["XMP3"].l,
        vsb_list=" ".join(labels),
    )
    (folder / "deck.sp").write_text(deck)
    for label in labels:
        (folder / f"sweep_{label}").unlink(missing_ok=True)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {done.returncode}, see ngspice.log")

    laws = {name: [] for name in COLUMNS}
    for label in labels:
        try:
            columns = read_columns(folder / f"sweep_{label}")
            vgs = columns["v-sweep"]
            for name, column in COLUMNS.items():
                laws[name].append(tangent(vgs, columns[column]))
        except (BenchError, KeyError) as error:
            raise BenchError(f"{folder}: sweep_{label}: {error}") from None
    return laws


def at_bias(laws, vsb):
    # linear in vsb between the swept points
    position = min(max(vsb, VSB[0]), VSB[-1]) / (VSB[1] - VSB[0])
    low = min(int(position), len(VSB) - 2)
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


def formula(kn1, kn3, vtn, kp1, kp3, vtp, vddio):
    ratio_n = math.sqrt(kn1 / kn3)
    ratio_p = math.sqrt(kp1 / kp3)
    vt_plus = (vddio + ratio_n * vtn) / (1 + ratio_n)
    vt_minus = ratio_p * (vddio - vtp) / (1 + ratio_p)
    return vt_plus, vt_minus


def current(law, overdrive, vds):
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return 0.5 * law.k * overdrive * overdrive
    return law.k * (overdrive - 0.5 * vds) * vds


def solve_with_body(laws, vddio):
    mn1 = laws["XMN1"][0]
    mp1 = laws["XMP1"][0]

    # rising input: MN2 at turn-on, MN3 a follower into n2, MN1 may sit in triode
    def rising(vin):
        n2 = edge_source(vin, lambda value: at_bias(laws["XMN1"], value).vt)
        mn3 = at_bias(laws["XMN3"], n2)
        return current(mn1, vin - mn1.vt, n2) - current(mn3, vddio - n2 - mn3.vt, vddio - n2)

    # falling input: MP2 at turn-on, MP3 a follower into n1, MP1 may sit in triode
    def falling(vin):
        n1 = vddio - edge_source(vddio - vin, lambda value: at_bias(laws["XMP1"], value).vt)
        mp3 = at_bias(laws["XMP3"], vddio - n1)
        return current(mp1, vddio - vin - mp1.vt, vddio - n1) - current(mp3, n1 - mp3.vt, n1)

    vt_plus = bisect(rising, mn1.vt, vddio)
    vt_minus = bisect(falling, 0.0, vddio - mp1.vt)
    n2 = edge_source(vt_plus, lambda value: at_bias(laws["XMN1"], value).vt)
    n1 = vddio - edge_source(vddio - vt_minus, lambda value: at_bias(laws["XMP1"], value).vt)
    return vt_plus, vt_minus, n2, n1


def main(argv=None):
    parser = argparse.ArgumentParser(description="square-law parameters of the hv devices and the Schmitt formula")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    try:
        sizes = read_sizes(args.netlist)
        laws = simulate(sizes, RUN)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("tt 27 C, |vds| = |vgs|, tangent at the steepest point of sqrt(id)")
    print(f"{'device':<6} {'w':>5} {'l':>5} {'vt0':>6} {'kprime':>7} " + " ".join(f"{'vt@' + format(vsb, 'g'):>7}" for vsb in VSB[2::2]))
    for name, device in ((name, sizes[name]) for name in COLUMNS):
        zero = laws[name][0]
        kprime = zero.k * device.l / device.w * 1e6
        shifted = " ".join(f"{laws[name][index].vt:>7.3f}" for index in range(2, len(VSB), 2))
        print(f"{name:<6} {device.w:>5.2f} {device.l:>5.2f} {zero.vt:>6.3f} {kprime:>7.1f} {shifted}")
    print("vt in V, kprime in uA/V^2, vt@x at source-bulk reverse bias x V")
    print()

    kn1, kn3 = laws["XMN1"][0].k, laws["XMN3"][0].k
    kp1, kp3 = laws["XMP1"][0].k, laws["XMP3"][0].k
    vtn, vtp = laws["XMN1"][0].vt, laws["XMP1"][0].vt
    vt_plus, vt_minus = formula(kn1, kn3, vtn, kp1, kp3, vtp, VDDIO)
    body_plus, body_minus, n2, n1 = solve_with_body(laws, VDDIO)

    print(f"vddio {VDDIO:g} V, sqrt(Kn1/Kn3) = {math.sqrt(kn1 / kn3):.3f}, sqrt(Kp1/Kp3) = {math.sqrt(kp1 / kp3):.3f}")
    print(f"{'form':<22} {'vt_plus':>7} {'vt_minus':>8} {'hysteresis':>10}")
    print(f"{'closed form':<22} {vt_plus:>7.3f} {vt_minus:>8.3f} {vt_plus - vt_minus:>10.3f}")
    print(f"{'with body bias':<22} {body_plus:>7.3f} {body_minus:>8.3f} {body_plus - body_minus:>10.3f}")
    print(f"n2 = {n2:.3f} V at vt_plus, n1 = {n1:.3f} V at vt_minus")
    return 0


if __name__ == "__main__":
    sys.exit(main())
