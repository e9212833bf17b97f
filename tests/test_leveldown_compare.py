import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "leveldown_compare.py"
spec = importlib.util.spec_from_file_location("leveldown_compare", BENCH)
leveldown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leveldown)
BenchError = leveldown.BenchError


def sampled(points, step, stop):
    times = [index * step for index in range(round(stop / step) + 1)]
    values = []
    for when in times:
        for (early, low), (late, high) in zip(points, points[1:]):
            if early <= when <= late:
                values.append(low + (high - low) * (when - early) / (late - early))
                break
    return times, values


# thresholds

def triangle():
    """A rises 2 mV a sample to 2 V and falls back, Y switches between A = 1.600 and 1.602 V going up
    and between 1.200 and 1.198 V going down."""
    times = [index * 1e-9 for index in range(2001)]
    inputs = [0.002 * index if index <= 1000 else 0.002 * (2000 - index) for index in range(2001)]
    outputs = []
    for index in range(2001):
        high = index >= 801 if index <= 1000 else index < 1401
        outputs.append(1.2 if high else 0.0)
    return {"time": times, "v(a)": inputs, "v(y)": outputs}


def test_thresholds_by_hand():
    waves = triangle()
    assert leveldown.threshold(waves, 0.6, 0.0, 1000e-9, True) == pytest.approx(1.601)
    assert leveldown.threshold(waves, 0.6, 1000e-9, 2000e-9, False) == pytest.approx(1.199)


def test_threshold_of_the_wrong_sweep_fails():
    with pytest.raises(BenchError, match="against the input"):
        leveldown.threshold(triangle(), 0.6, 1000e-9, 2000e-9, True)


def test_threshold_without_a_crossing_fails():
    waves = triangle()
    waves["v(y)"] = [0.0] * len(waves["time"])
    with pytest.raises(BenchError, match="never crosses"):
        leveldown.threshold(waves, 0.6, 0.0, 1000e-9, True)


def test_short_run_fails():
    waves = {name: column[:1500] for name, column in triangle().items()}
    with pytest.raises(BenchError, match="the run ends"):
        leveldown.threshold(waves, 0.6, 1000e-9, 2000e-9, False)


# delays

def edges():
    """A crosses 1.65 V at 5.5 ns and 20.5 ns, Y crosses 0.6 V at 6.0 ns and 21.3 ns."""
    step, stop = 10e-12, 30e-9
    times, inputs = sampled([(0, 0), (5e-9, 0), (6e-9, 3.3), (20e-9, 3.3), (21e-9, 0), (stop, 0)], step, stop)
    _, outputs = sampled([(0, 0), (5.8e-9, 0), (6.2e-9, 1.2), (21e-9, 1.2), (21.6e-9, 0), (stop, 0)], step, stop)
    return {"time": times, "v(a)": inputs, "v(y)": outputs}


def test_delays_by_hand():
    assert leveldown.delay(edges(), True) == pytest.approx(0.5e-9, abs=1e-15)
    assert leveldown.delay(edges(), False) == pytest.approx(0.8e-9, abs=1e-15)


def test_inverted_output_fails():
    waves = edges()
    waves["v(y)"] = [1.2 - value for value in waves["v(y)"]]
    with pytest.raises(BenchError):
        leveldown.delay(waves, True)


# static currents

def test_currents_are_drawn_from_the_supplies():
    text = "i(vvddio) = -4.41807e-13\ni(vvdd) = -2.20378e-10\n"
    assert leveldown.supply_currents(text) == pytest.approx({"vddio": 4.41807e-13, "vdd": 2.20378e-10}, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["i(vvdd) = -2.2e-10\n", "i(vvddio) = -4.4e-1x\ni(vvdd) = -2.2e-10\n",
                                  "i(vvddio) = nan\ni(vvdd) = -2.2e-10\n"])
def test_missing_or_garbled_current_fails(text):
    with pytest.raises(BenchError, match="vvddio"):
        leveldown.supply_currents(text)


def test_currents_are_printed_readably():
    assert leveldown.amperes(2.20378e-10) == "220 pA"
    assert leveldown.amperes(4.41807e-13) == "442 fA"
    assert leveldown.amperes(1.3e-21) == "below 1 fA"


# areas

def write_plan(path, primitives, width=80.0, height=60.0):
    path.write_text(json.dumps({"cell": "x", "width": width, "height": height, "primitives": primitives}))
    return path


def test_plan_area_by_hand(tmp_path):
    plan = write_plan(tmp_path / "plan.json", [
        {"type": "band", "bbox": [0.0, 0.0, 80.0, 0.6]},
        {"type": "ring", "bbox": [0.0, 1.0, 2.0, 4.0]},
        {"type": "ring", "bbox": [10.0, 2.0, 11.0, 6.0]},
    ])
    area = leveldown.plan_area(plan)
    assert area.device == pytest.approx(10.0)
    assert area.box == (0.0, 1.0, 11.0, 6.0)
    assert area.box_area == pytest.approx(55.0)
    assert area.outline == pytest.approx(4800.0)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ('{"width": 80, "height": 60, "primitives": [', "not JSON"),
    ('{"width": 80, "height": 60, "primitives": [{"type": "band", "bbox": [0, 0, 1, 1]}]}', "no guard ring"),
    ('{"width": 80, "height": 60, "primitives": [{"type": "ring", "bbox": [2, 0, 1, 1]}]}', "ring 1"),
    ('{"width": 80, "primitives": [{"type": "ring", "bbox": [0, 0, 1, 1]}]}', "no width"),
])
def test_bad_plan_fails(tmp_path, text, message):
    path = tmp_path / "plan.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        leveldown.plan_area(path)


def test_kit_area_by_hand(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    activ = layout.layer(1, 0)
    top = layout.create_cell("sg13g2_LevelDown")
    protection = layout.create_cell("sg13g2_SecondaryProtection")
    for box in ((0, 0, 10, 1), (0, 9, 10, 10), (0, 1, 1, 9), (9, 1, 10, 9), (4, 4, 6, 6)):
        protection.shapes(activ).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(protection.cell_index(), db.DTrans()))
    top.shapes(activ).insert(db.DBox(20, 0, 22, 3))
    gds = tmp_path / "io.gds"
    layout.write(str(gds))
    lef = tmp_path / "io.lef"
    lef.write_text("MACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\n")

    area = leveldown.kit_area(gds, lef)
    assert area.device == pytest.approx(106.0)
    assert area.rings == 1
    assert area.outline == pytest.approx(220.0)
    assert area.outline_from == "GDS"
    assert area.protection == pytest.approx(100.0)
