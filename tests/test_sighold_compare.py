import importlib.util
from pathlib import Path

import pytest

from anpitch.benches import hold, shared
from hold_sweep import sweep_text

BENCH = Path(__file__).resolve().parent.parent / "benches" / "sighold_compare.py"
spec = importlib.util.spec_from_file_location("sighold_compare", BENCH)
sighold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sighold)
BenchError = sighold.BenchError

VDD = 1.2
FLIP = 0.613
LEAK = 1e-10


def rising_current(volts):
    """Sinks up to 40 uA at 0.3 V and flips at 0.613 V, with a leak against the hold at 0 V."""
    if volts == 0:
        return LEAK
    if volts <= 0.3:
        return -40e-6 * volts / 0.3
    return -40e-6 * (FLIP - volts) / (FLIP - 0.3)


def falling_current(volts):
    """Sources up to 12 uA at 0.9 V and flips at 0.613 V, with a leak against the hold at VDD."""
    if volts == VDD:
        return -LEAK
    if volts >= 0.9:
        return 12e-6 * (VDD - volts) / (VDD - 0.9)
    return 12e-6 * (volts - FLIP) / (0.9 - FLIP)


def write_sweeps(folder, rising=rising_current, falling=falling_current):
    for sweep, current in zip(sighold.sweeps(VDD), (rising, falling)):
        (folder / sweep.file).write_text(sweep_text(sweep, current))
    return folder


# flip and overdrive

def test_flip_and_peak_of_both_sweeps(tmp_path):
    rising, falling = sighold.read_sweeps(write_sweeps(tmp_path), VDD)
    assert rising[0][0] == 0.0 and falling[0][0] == VDD
    found = sighold.kit_figures(rising, falling, VDD)
    assert found["overdrive_rise"] == pytest.approx(40e-6, rel=1e-9)
    assert found["overdrive_fall"] == pytest.approx(12e-6, rel=1e-9)
    assert found["flip_rise"] == pytest.approx(FLIP, abs=1e-9)
    assert found["flip_fall"] == pytest.approx(FLIP, abs=1e-9)
    assert found["sink"] == pytest.approx(-rising_current(0.42), rel=1e-9)
    assert found["source"] == pytest.approx(falling_current(0.78), rel=1e-9)


def test_peak_after_the_flip_is_not_the_overdrive():
    rows = [(0.0, 0.0), (0.1, -5e-6), (0.2, 3e-6), (0.3, -90e-6), (0.4, 50e-6)]
    assert sighold.flip(rows, -1, "rising") == pytest.approx((5e-6, 0.1 + 0.1 * 5 / 8))


def test_flip_on_a_point_of_zero_current():
    rows = [(1.2, 0.0), (1.1, 7e-6), (1.0, 0.0), (0.9, -2e-6)]
    assert sighold.flip(rows, 1, "falling") == (7e-6, 1.0)


# sweeps that give no figure

def test_sweep_with_no_flip_fails(tmp_path):
    write_sweeps(tmp_path, rising=lambda volts: -1e-6 * (1 + volts))
    rising, falling = sighold.read_sweeps(tmp_path, VDD)
    with pytest.raises(BenchError, match="does not flip on the rising sweep"):
        sighold.kit_figures(rising, falling, VDD)


def test_sweep_that_never_holds_fails(tmp_path):
    write_sweeps(tmp_path, falling=lambda volts: -1e-6)
    rising, falling = sighold.read_sweeps(tmp_path, VDD)
    with pytest.raises(BenchError, match="never holds on the falling sweep"):
        sighold.kit_figures(rising, falling, VDD)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:],
    lambda lines: lines[:-1],
    lambda lines: ["v-sweep v(sh) i(vsh)"] + lines[1:],
    lambda lines: lines[:40] + [" ".join(lines[40].split()[:2])] + lines[41:],
])
def test_garbled_sweep_fails(tmp_path, garble):
    write_sweeps(tmp_path)
    path = tmp_path / hold.FALLING
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(BenchError, match=hold.FALLING):
        sighold.read_sweeps(tmp_path, VDD)


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / hold.RISING).unlink()
    with pytest.raises(BenchError, match=hold.RISING):
        sighold.read_sweeps(tmp_path, VDD)


# printed figures

def test_hold_figures_in_amperes():
    lines = ["sink_ua = 49.739", "source_ua = 53.9999", "overdrive_ua = 72.2567", "overdrive_rise_ua = 72.2567",
             "overdrive_fall_ua = 61.9"]
    assert sighold.hold_figures(lines)["sink"] == pytest.approx(49.739e-6)


@pytest.mark.parametrize("lines", [["sink_ua = 49.739"], ["sink_ua = nan"], ["sink_ua: 49.739"]])
def test_incomplete_hold_figures_fail(lines):
    with pytest.raises(BenchError):
        sighold.hold_figures(lines)


@pytest.mark.parametrize("text", ["", "i(vvdd) = 1e-10\ni(vvdd) = 1e-10\n", "i(vvdd) = junk\n"])
def test_operating_point_print_must_be_one_number(text):
    with pytest.raises(BenchError):
        shared.printed(text, "i(vvdd)")
