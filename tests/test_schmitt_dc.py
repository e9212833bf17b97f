import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "schmitt_dc.py"
spec = importlib.util.spec_from_file_location("schmitt_dc", BENCH)
schmitt_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schmitt_dc)


def ramp(start, stop, steps):
    return [start + (stop - start) * index / steps for index in range(steps + 1)]


def buffer(inputs, vt_plus, vt_minus, vddio):
    samples, high = [], False
    for a in inputs:
        if a >= vt_plus:
            high = True
        elif a <= vt_minus:
            high = False
        samples.append((a, vddio if high else 0.0))
    return samples


def write_sweep(path, samples):
    lines = [" time v(a) v(y)"]
    lines += [f" {index * 1e-6:.7e} {a:.7e} {y:.7e}" for index, (a, y) in enumerate(samples)]
    path.write_text("\n".join(lines) + "\n")


def test_missing_output_fails(tmp_path):
    with pytest.raises(schmitt_dc.BenchError, match="no sweep output"):
        schmitt_dc.read_sweep(tmp_path / "sweep.txt")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, buffer(ramp(0, 3.3, 100), 1.6, 1.2, 3.3))
    lines = path.read_text().splitlines()
    lines[40] = " 3.9000000e-05 1.2870000e+0x 0.0000000e+00"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(schmitt_dc.BenchError, match="line 41"):
        schmitt_dc.read_sweep(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [(0.0, 0.0), (float("nan"), 0.0), (3.3, 3.3)])
    with pytest.raises(schmitt_dc.BenchError, match="not finite"):
        schmitt_dc.read_sweep(path)


def test_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    inputs = ramp(0, 3.3, 3300) + ramp(3.3, 0, 3300)[1:]
    write_sweep(path, buffer(inputs, 1.6, 1.2, 3.3))
    vt_plus, vt_minus = schmitt_dc.thresholds(schmitt_dc.read_sweep(path), 3.3)
    assert vt_plus == pytest.approx(1.6, abs=1e-3)
    assert vt_minus == pytest.approx(1.2, abs=1e-3)


def test_no_crossing_fails():
    inputs = ramp(0, 3.3, 330) + ramp(3.3, 0, 330)[1:]
    stuck = [(a, 0.0) for a in inputs]
    with pytest.raises(schmitt_dc.BenchError, match="0 times on the rising sweep"):
        schmitt_dc.thresholds(stuck, 3.3)


def test_falling_sweep_first():
    rising_first = buffer(ramp(0, 3.3, 330) + ramp(3.3, 0, 330)[1:], 1.7, 1.1, 3.3)
    falling_first = buffer(ramp(3.3, 0, 330) + ramp(0, 3.3, 330)[1:], 1.7, 1.1, 3.3)
    assert falling_first[0][1] == 3.3
    for samples in (rising_first, falling_first):
        vt_plus, vt_minus = schmitt_dc.thresholds(samples, 3.3)
        assert vt_plus == pytest.approx(1.7, abs=0.011)
        assert vt_minus == pytest.approx(1.1, abs=0.011)


def test_inverting_output_fails():
    inputs = ramp(0, 3.3, 330) + ramp(3.3, 0, 330)[1:]
    inverted = [(a, 3.3 - y) for a, y in buffer(inputs, 1.6, 1.2, 3.3)]
    with pytest.raises(schmitt_dc.BenchError, match="against A"):
        schmitt_dc.thresholds(inverted, 3.3)


@pytest.mark.ngspice
def test_typical_point(tmp_path):
    result = schmitt_dc.run_point(schmitt_dc.Point("tt", 27, 3.3), runs=tmp_path)
    assert 0.92 < result.vt_minus < result.vt_plus < 1.88
    assert result.hysteresis > 0.3
