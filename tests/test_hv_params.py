import importlib.util
import os
import shutil
import subprocess

import pytest

from anpitch import ROOT

spec = importlib.util.spec_from_file_location("hv_params", ROOT / "benches" / "hv_params.py")
hv_params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hv_params)

OP_DECK = """* one diode-connected sg13_hv_nmos at a fixed gate voltage
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 {vgs}
vin g d 0
xn d d 0 0 sg13_hv_nmos w={w}u l={l}u ng=1 m=1
.control
set num_threads=1
op
print i(vin)
.endc
.end
"""


def test_tangent_recovers_a_square_law():
    vgs = [0.005 * step for step in range(661)]
    current = [0.5 * 2e-4 * max(v - 0.7, 0) ** 2 for v in vgs]
    law = hv_params.tangent(vgs, current)
    assert law.vt == pytest.approx(0.7, abs=0.01)
    assert law.k == pytest.approx(2e-4, rel=0.02)


def test_tangent_fails_without_a_rising_current():
    with pytest.raises(hv_params.BenchError, match="no rising"):
        hv_params.tangent([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-6] * 6)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep_0"
    path.write_text("v-sweep n1\n0.0 1e-9\n0.005 x\n")
    with pytest.raises(hv_params.BenchError, match="not numeric"):
        hv_params.read_columns(path)
    with pytest.raises(hv_params.BenchError, match="no sweep output"):
        hv_params.read_columns(tmp_path / "none")


@pytest.mark.ngspice
def test_extracted_law_predicts_a_separate_operating_point(tmp_path):
    sizes = hv_params.read_sizes(hv_params.NETLIST)
    law = hv_params.simulate(sizes, tmp_path / "sweep")["XMN1"][0]
    vgs = law.vt + 0.4
    folder = tmp_path / "op"
    folder.mkdir()
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    (folder / "deck.sp").write_text(OP_DECK.format(vgs=f"{vgs:.4f}", w=sizes["XMN1"].w, l=sizes["XMN1"].l))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            check=True)
    line = [text for text in result.stdout.splitlines() if "i(vin)" in text][-1]
    simulated = abs(float(line.split("=")[1]))
    assert simulated == pytest.approx(law.k / 2 * 0.4 ** 2, rel=0.25)
