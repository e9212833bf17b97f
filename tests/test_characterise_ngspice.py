import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from anpitch import ROOT
from anpitch.layout import cdl
from anpitch.views import characterise, liberty
from anpitch.configuration import Corner

CELL = "anp_schmitt33_x1"
LIBRARY = ROOT / "build" / "views" / "lib" / "anp_slices_typical.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDDIO = 3.3

pytestmark = pytest.mark.ngspice


def typical_tables():
    library = liberty.read(LIBRARY)
    timing = library.first("cell", CELL).first("pin", "Y").first("timing")
    return {kind: liberty.table(timing.first(kind))
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def measured(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    assert len(found) == 1, f"no {name} in the ngspice output"
    return float(found[0])


# second run: ngspice's own .meas at a quarter of the characteriser's time step

def test_delays_and_slews_agree_with_a_finer_run(tmp_path):
    tables = typical_tables()
    slews, loads, _ = tables["cell_rise"]
    row, column = 1, 2
    ramp = slews[row] * 1e-9 / 0.8
    load = loads[column] * 1e-12
    start, settle = 1e-9, 10e-9
    fall_at = start + ramp + settle
    deck = f"""* second run of {CELL}
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include {NETLIST}
.temp 27
.option method=gear reltol=1e-4
vddio VDDIO 0 {VDDIO}
vss VSS 0 0
va A 0 pwl(0 0 {start} 0 {start + ramp} {VDDIO} {fall_at} {VDDIO} {fall_at + ramp} 0)
cload Y 0 {load}
xdut A Y VDDIO VSS {CELL}
.control
set num_threads=1
tran 0.25p {fall_at + ramp + settle} 0 0.5p
meas tran rise_delay trig v(a) val={VDDIO / 2} rise=1 targ v(y) val={VDDIO / 2} rise=1
meas tran fall_delay trig v(a) val={VDDIO / 2} fall=1 targ v(y) val={VDDIO / 2} fall=1
meas tran rise_slew trig v(y) val={0.1 * VDDIO} rise=1 targ v(y) val={0.9 * VDDIO} rise=1
meas tran fall_slew trig v(y) val={0.9 * VDDIO} fall=1 targ v(y) val={0.1 * VDDIO} fall=1
.endc
.end
"""
    text = ngspice(tmp_path / "second", deck)
    second = {name: measured(text, name) * 1e9 for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}
    pairs = {"rise_delay": "cell_rise", "fall_delay": "cell_fall", "rise_slew": "rise_transition",
             "fall_slew": "fall_transition"}
    for name, kind in pairs.items():
        assert tables[kind][2][row][column] == pytest.approx(second[name], rel=0.02), name

    # a swap of rise and fall would move each delay by far more than the 2 % above
    assert abs(second["fall_delay"] - second["rise_delay"]) > 0.2 * second["rise_delay"]


# hand calculation: the output inverter as a resistor into the load

def equivalent_resistance(tmp_path, device):
    """Mean of V/I of the output device, on with its gate at the rail, while its drain moves from the rail to half."""
    kind = "nmos" if device.kind == "nmos" else "pmos"
    if kind == "nmos":
        body = f"vg g 0 {VDDIO}\nvd d 0 {VDDIO}\nxm d g 0 0 {device.model} w={device.w}u l={device.l}u ng=1 m=1\n"
        sweep = f"dc vd {VDDIO / 2} {VDDIO} 0.01"
    else:
        body = f"vs s 0 {VDDIO}\nvd d 0 0\nxm d 0 s s {device.model} w={device.w}u l={device.l}u ng=1 m=1\n"
        sweep = f"dc vd 0 {VDDIO / 2} 0.01"
    deck = (f"* on resistance of {device.name}\n.lib cornerMOShv.lib mos_tt\n.temp 27\n{body}.control\n"
            f"set num_threads=1\n{sweep}\nprint i(vd)\n.endc\n.end\n")
    text = ngspice(tmp_path / device.name, deck)
    points = [(float(drain), abs(float(current)))
              for drain, current in re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s*$", text)]
    assert len(points) == round(VDDIO / 2 / 0.01) + 1
    across = [drain if kind == "nmos" else VDDIO - drain for drain, _ in points]
    ratios = [volts / current for volts, (_, current) in zip(across, points)]
    return sum((left + right) / 2 for left, right in zip(ratios, ratios[1:])) / (len(ratios) - 1)


def test_load_slope_agrees_with_the_output_resistance(tmp_path):
    tables = typical_tables()
    _, loads, _ = tables["cell_rise"]
    devices = {device.name: device for device in cdl.parse(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL).devices}
    added = (loads[-1] - loads[0]) * 1e-12
    for kind, name in (("cell_rise", "XMP4"), ("cell_fall", "XMN4")):
        values = tables[kind][2]
        slope = (values[0][-1] - values[0][0]) * 1e-9
        expected = math.log(2) * equivalent_resistance(tmp_path, devices[name]) * added
        # a quarter either way: a factor of 2 in the table, or a load in the wrong unit, falls outside
        assert 0.75 * expected < slope < 1.25 * expected, (kind, slope, expected)


# keeper output load: ramps of two lengths against the ac sweep

KEEPER = "anp_keeper33"
RAMP = 4e-9


def keeper_root(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(ROOT / "cells" / KEEPER, root / "cells" / KEEPER)
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "extracted" / f"{KEEPER}.spice", root / "build" / "extracted")
    return root


def ramp_load(folder, netlist, held):
    """Capacitance of A from its charge over a rise of RAMP and one of twice RAMP, with S held at held volts."""
    start, settle = 1e-9, 5e-9
    first_end = start + RAMP
    back = first_end + settle
    second = back + 1e-9 + settle
    second_end = second + 2 * RAMP
    wave = (f"0 0 {start:g} 0 {first_end:g} {VDDIO} {back:g} {VDDIO} {back + 1e-9:g} 0 {second:g} 0 "
            f"{second_end:g} {VDDIO}")
    deck = f"""* ramps into {KEEPER} A
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include {netlist}
.temp 27
.option method=gear reltol=1e-4
vddio VDDIO 0 {VDDIO}
vss VSS 0 0
vs S 0 {held}
va A 0 pwl({wave})
xdut A S VDDIO VSS {KEEPER}
.control
set num_threads=1
option numdgt=8
tran 2p {second_end + 1e-9:g} 0 2p
meas tran q_short integ i(va) from={start:g} to={first_end:g}
meas tran q_long integ i(va) from={second:g} to={second_end:g}
.endc
.end
"""
    text = ngspice(folder, deck)
    # the keeper's own current adds charge in proportion to the ramp time, which 2 Q(T) - Q(2T) removes
    delivered = [-measured(text, name) for name in ("q_short", "q_long")]
    return (2 * delivered[0] - delivered[1]) / VDDIO


def test_keeper_load_agrees_with_ramps(tmp_path):
    typical = Corner("typical", "tt", 27.0, 1.2, VDDIO)
    root = keeper_root(tmp_path)
    cell = characterise.load_cell(KEEPER, root)
    assert cell.through == ("A",)

    swept, ramped = {}, {}
    for run in characterise.plan_loads(cell, typical, tmp_path / "swept"):
        level = run.state["S"]
        swept[level] = characterise.pin_load(run)
        ramped[level] = ramp_load(tmp_path / f"ramped_S{level}", cell.netlist, level * VDDIO)
    assert sorted(swept) == [0, 1]

    # 2 %: the ramps read a few tenths of a percent low at 4 ns as the keeper lags, and a factor of 2 or of 2 pi
    # falls far outside
    figures = {level: (swept[level] * 1e15, ramped[level] * 1e15) for level in swept}
    for level, (swept_ff, ramped_ff) in figures.items():
        assert swept_ff == pytest.approx(ramped_ff, rel=0.02, abs=0), figures

    libraries, _ = characterise.characterise([KEEPER], [typical], root, runs_root=tmp_path / "runs")
    path = tmp_path / "anp_slices_typical.lib"
    path.write_text(liberty.render(libraries["typical"]))
    written = float(liberty.read(path).first("cell", KEEPER).first("pin", "A").attributes["capacitance"]) * 1e3
    assert written == pytest.approx(max(swept.values()) * 1e15, rel=1e-5, abs=0), figures
    assert written == pytest.approx(max(ramped.values()) * 1e15, rel=0.02, abs=0), figures
