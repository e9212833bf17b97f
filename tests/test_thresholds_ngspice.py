import pytest

from anpitch import ROOT, configuration
from anpitch.benches import shared, thresholds
from anpitch.views import characterise

CELL = "anp_schmitt33_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
CENTRES = (1.61, 1.17)
STEP = 0.001

pytestmark = pytest.mark.ngspice


def typical_corner():
    corners = configuration.read_corners(ROOT / characterise.CONFIG)
    return next(corner for corner in corners if corner.name == thresholds.TYPICAL)


def dc_vt_plus(folder, corner):
    ports = shared.subckt_ports(NETLIST, CELL)
    deck = "\n".join([f"* dc sweep of {CELL} at {corner.name}", shared.models(corner),
                      f".include {NETLIST}", f".temp {corner.temp:g}",
                      f"vddio vddio 0 {corner.vddio:g}", "vss vss 0 0", "va a 0 0",
                      f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                      f"dc va 0 {corner.vddio:g} {STEP:g}", "wrdata dc.txt v(a) v(y)", ".endc", ".end"]) + "\n"
    shared.simulate(folder, deck)

    rows = [[float(text) for text in line.split()] for line in (folder / "dc.txt").read_text().splitlines()[1:]]
    assert len(rows) == round(corner.vddio / STEP) + 1
    inputs, outputs = [row[1] for row in rows], [row[2] for row in rows]
    found = shared.crossings(inputs, outputs, corner.vddio / 2, 0.0, corner.vddio + STEP)
    assert len(found) == 1 and found[0][1] == 1, found
    return found[0][0]


# second opinion: a slow dc sweep against the stepped window

def test_stepped_vt_plus_agrees_with_a_dc_sweep(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run make first"
    corner = typical_corner()
    bench, _ = thresholds.bench_from_build(CELL, corner.name)
    stepped, _, missed = thresholds.run(bench, tmp_path / "window", centres=CENTRES, ramp=False)
    assert missed == 0
    dc = dc_vt_plus(tmp_path / "dc", corner)

    # the stepped Vt+ is the first 10 mV step at or above the true threshold
    assert dc <= stepped.vt_plus <= dc + 0.010 + 0.002, (dc, stepped.vt_plus)

    # a swapped edge would land on Vt- instead
    assert abs(stepped.vt_plus - stepped.vt_minus) > 0.2


# hand check of the fixture: the VSS pin's L di/dt under the aggressor edge

def test_ground_bounce_of_the_fixture_is_l_di_dt(tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run make first"
    bench, _ = thresholds.bench_from_build(CELL, thresholds.TYPICAL)
    quiet_input = [(0.0, 0.0), (4 * thresholds.PERIOD, 0.0)]
    bounced = shared.simulate_waves(tmp_path / "bounce", thresholds.deck(bench, quiet_input, True), thresholds.COLUMNS)
    quiet = shared.simulate_waves(tmp_path / "quiet", thresholds.deck(bench, quiet_input, False), thresholds.COLUMNS)

    # most of the aggressor's edge flows through the VSS pin, the decoupling carries the rest
    hand = thresholds.PIN_INDUCTANCE * thresholds.AGGRESSOR / thresholds.AGGRESSOR_EDGE
    assert thresholds.bounce_peak(bounced) == pytest.approx(hand, rel=0.3)
    assert thresholds.bounce_peak(quiet) < 0.01 * hand


def test_bench_of_the_slow_corner_loads_res_wcs():
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run make first"
    bench, _ = thresholds.bench_from_build(CELL, "slow")
    assert ".lib cornerRES.lib res_wcs" in bench.header.splitlines()
    assert "res_typ" not in bench.header
