import importlib.util
import os
import shutil
import subprocess

import pytest

from anpitch import ROOT
from anpitch.benches import shared

spec = importlib.util.spec_from_file_location("schmitt_params", ROOT / "benches" / "schmitt_params.py")
schmitt_params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schmitt_params)

OP_DECK = """* one diode-connected sg13_{flavour}_nmos at a fixed gate voltage
.lib cornerMOS{flavour}.lib mos_tt
.temp 27
vg g 0 {vgs}
vin g d 0
xn d d 0 0 sg13_{flavour}_nmos w={w}u l={l}u ng=1 m=1
.control
set num_threads=1
op
print i(vin)
.endc
.end
"""


CELLS = ("anp_schmitt33_x1", "anp_schmitt12_x1")

TRIGGER = """* {cell}
.SUBCKT {cell} A Y {rail} VSS
XMP1 n1 A {rail} {rail} sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP2 X A n1 {rail} sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP3 VSS X n1 {rail} {p3} w=0.5u l=0.13u ng=1 m=1
XMN1 n2 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN2 X A n2 VSS sg13_lv_nmos w=0.5u
+ l=0.13u ng=1 m=1
XMN3 {rail} X n2 VSS sg13_lv_nmos w=250n l=0.13u ng=1 m=1
.ENDS
"""


def write_trigger(path, cell="anp_test", rail="VDD", p3="sg13_lv_pmos"):
    path.write_text(TRIGGER.format(cell=cell, rail=rail, p3=p3))
    return path


# netlist reader

def test_cells_read_their_supply_and_oxide():
    hv = schmitt_params.read_cell()
    assert (hv.name, hv.rail, hv.flavour, hv.supply) == ("anp_schmitt33_x1", "VDDIO", "hv", 3.3)
    assert hv.biases == pytest.approx([0.25 * step for step in range(9)])
    assert (hv.sizes["XMN3"].w, hv.sizes["XMN3"].l) == (0.85, 0.6)

    lv = schmitt_params.read_cell(schmitt_params.netlist_of("anp_schmitt12_x1"), "anp_schmitt12_x1")
    assert (lv.rail, lv.flavour, lv.supply) == ("VDD", "lv", 1.2)
    assert lv.biases[-1] == pytest.approx(1.0)
    assert {device.model for device in lv.sizes.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_continuation_and_units(tmp_path):
    schmitt = schmitt_params.read_cell(write_trigger(tmp_path / "trigger.cdl"), "anp_test")
    assert schmitt.sizes["XMN2"].l == pytest.approx(0.13)
    assert schmitt.sizes["XMN3"].w == pytest.approx(0.25)


def test_mixed_oxide_fails(tmp_path):
    netlist = write_trigger(tmp_path / "trigger.cdl", p3="sg13_hv_pmos")
    with pytest.raises(schmitt_params.BenchError, match="mixes lv and hv"):
        schmitt_params.read_cell(netlist, "anp_test")


def test_wrong_polarity_fails(tmp_path):
    netlist = write_trigger(tmp_path / "trigger.cdl", p3="sg13_lv_nmos")
    with pytest.raises(schmitt_params.BenchError, match="XMP3 is a sg13_lv_nmos"):
        schmitt_params.read_cell(netlist, "anp_test")


def test_cell_without_one_rail_fails(tmp_path):
    netlist = write_trigger(tmp_path / "trigger.cdl", rail="VCC")
    with pytest.raises(schmitt_params.BenchError, match="exactly one of VDDIO, VDD"):
        schmitt_params.read_cell(netlist, "anp_test")
    with pytest.raises(schmitt_params.BenchError, match="no .SUBCKT anp_other"):
        schmitt_params.read_cell(netlist, "anp_other")


# square law

def test_tangent_recovers_a_square_law():
    vgs = [0.005 * step for step in range(661)]
    current = [0.5 * 2e-4 * max(v - 0.7, 0) ** 2 for v in vgs]
    law = schmitt_params.tangent(vgs, current)
    assert law.vt == pytest.approx(0.7, abs=0.01)
    assert law.k == pytest.approx(2e-4, rel=0.02)


def test_tangent_fails_without_a_rising_current():
    with pytest.raises(schmitt_params.BenchError, match="no rising"):
        schmitt_params.tangent([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-6] * 6)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep_0"
    path.write_text("v-sweep n1\n0.0 1e-9\n0.005 x\n")
    with pytest.raises(shared.BenchError, match="not numeric"):
        shared.read_table(path, ("v-sweep", "n1"))
    with pytest.raises(shared.BenchError, match="no simulator output"):
        shared.read_table(tmp_path / "none", ("v-sweep", "n1"))


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_law_predicts_a_separate_operating_point(tmp_path, cell):
    schmitt = schmitt_params.read_cell(schmitt_params.netlist_of(cell), cell)
    law = schmitt_params.simulate(schmitt, tmp_path / "sweep")["XMN1"][0]
    vgs = law.vt + 0.4
    folder = tmp_path / "op"
    folder.mkdir()
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    device = schmitt.sizes["XMN1"]
    (folder / "deck.sp").write_text(OP_DECK.format(flavour=schmitt.flavour, vgs=f"{vgs:.4f}", w=device.w, l=device.l))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            check=True)
    line = [text for text in result.stdout.splitlines() if "i(vin)" in text][-1]
    simulated = abs(float(line.split("=")[1]))
    assert simulated == pytest.approx(law.k / 2 * 0.4 ** 2, rel=0.25)
