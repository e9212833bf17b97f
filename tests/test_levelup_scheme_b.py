import importlib.util

import pytest

from anpitch import ROOT

spec = importlib.util.spec_from_file_location("levelup_scheme_b", ROOT / "benches" / "levelup_scheme_b.py")
scheme_b = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scheme_b)

CASES = ROOT / "tests" / "cases"
GOOD = (CASES / "levelup_scheme_b_good.txt").read_text()
# log of the deck with the model of xn2ab misspelt
FAILED = (CASES / "levelup_scheme_b_failed.txt").read_text()


def replaced(old, new, text=GOOD):
    assert old in text
    return text.replace(old, new)


# simulator output

def test_good_log_parses():
    figures = scheme_b.parse(GOOD)
    assert sorted(figures) == sorted(scheme_b.figure_names())
    assert figures["tran_low_n1b"] == 2.341702
    assert figures["op_high_n2b"] == 2.341701
    assert figures["tran_high_vddio_current"] == 1.175145e-04
    assert figures["op_low_vddio_current"] == 8.459314e-05
    assert figures["delay_in_rise"] == 3.987636e-09
    assert figures["delay_in_fall"] == 1.964815e-09


def test_missing_figure_fails():
    with pytest.raises(scheme_b.BenchError, match="no op_high_vddio_current$"):
        scheme_b.parse(replaced("op_high_vddio_current = 1.175075e-04\n", ""))
    with pytest.raises(scheme_b.BenchError, match="no delay_in_fall$"):
        scheme_b.parse(replaced("delay_in_fall = 1.964815e-09", "delay_in_fall 1.964815e-09"))


def test_garbled_line_fails():
    with pytest.raises(scheme_b.BenchError, match="tran_low_n1b is not a number"):
        scheme_b.parse(replaced("tran_low_n1b = 2.341702e+00", "tran_low_n1b = 2.34x702e+00"))
    with pytest.raises(scheme_b.BenchError, match="op_low_in_b is not a number"):
        scheme_b.parse(replaced("op_low_in_b = 1.200000e+00", "op_low_in_b = 1.200000e+00 V"))
    with pytest.raises(scheme_b.BenchError, match="op_high_n1b is not finite"):
        scheme_b.parse(replaced("op_high_n1b = 2.466389e-03", "op_high_n1b = nan"))
    with pytest.raises(scheme_b.BenchError, match="tran_high_in is printed twice"):
        scheme_b.parse(GOOD + "tran_high_in = 1.200000e+00\n")


def test_delay_before_the_edge_fails():
    with pytest.raises(scheme_b.BenchError, match="delay_in_rise is -1e-10 s"):
        scheme_b.parse(replaced("delay_in_rise = 3.987636e-09", "delay_in_rise = -1.0e-10"))


def test_failed_run_log_fails():
    with pytest.raises(scheme_b.BenchError, match="no tran_low_in, "):
        scheme_b.parse(FAILED)

    # a run that stops after its transient prints no operating point
    stopped = GOOD[:GOOD.index("op_low_n1b")]
    with pytest.raises(scheme_b.BenchError, match="no op_low_in, "):
        scheme_b.parse(stopped)


def test_run_without_the_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(scheme_b.BenchError, match="ngspice is not on PATH"):
        scheme_b.run(tmp_path / "run")


def test_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(scheme_b.BenchError, match="PDK_ROOT is not set"):
        scheme_b.run(tmp_path / "run")


# transient against operating point

VOLTAGE = scheme_b.VOLTAGE_TOLERANCE
CURRENT = scheme_b.CURRENT_TOLERANCE


def with_values(**values):
    figures = scheme_b.parse(GOOD)
    # every tran figure equal to its op figure before the case sets its own
    for name in figures:
        if name.startswith("tran_"):
            figures[name] = figures["op_" + name[len("tran_"):]]
    figures.update(values)
    return figures


@pytest.mark.parametrize("step, found", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_voltage_tolerance(step, found, sign):
    figures = with_values(tran_high_n2b=2.3417 + sign * step * VOLTAGE, op_high_n2b=2.3417)
    assert bool(scheme_b.disagreements(figures)) == found

    figures = with_values(tran_low_n1b=2.3417, op_low_n1b=2.3417 + sign * step * VOLTAGE)
    assert bool(scheme_b.disagreements(figures)) == found


@pytest.mark.parametrize("step, found", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("tran_larger", [True, False])
def test_current_tolerance(step, found, tran_larger):
    larger, smaller = 100e-6, 100e-6 * (1 - step * CURRENT)
    tran, op = (larger, smaller) if tran_larger else (smaller, larger)
    figures = with_values(tran_low_vddio_current=tran, op_low_vddio_current=op)
    assert bool(scheme_b.disagreements(figures)) == found


def test_good_log_agrees():
    assert scheme_b.disagreements(scheme_b.parse(GOOD)) == []


def test_factor_of_two_disagrees():
    figures = scheme_b.parse(GOOD)
    figures["tran_high_vddio_current"] *= 2
    assert scheme_b.disagreements(figures) == ["high vddio_current: tran 235.03 uA, op 117.51 uA"]


def test_swapped_states_disagree():
    figures = scheme_b.parse(GOOD)
    for quantity in scheme_b.quantities():
        low, high = f"tran_low_{quantity}", f"tran_high_{quantity}"
        figures[low], figures[high] = figures[high], figures[low]
    found = scheme_b.disagreements(figures)
    assert len(found) == 2 * len(scheme_b.quantities())


def test_disagreement_fails_the_runner(monkeypatch, capsys):
    figures = scheme_b.parse(GOOD)
    figures["tran_low_n2b"] += 0.1
    monkeypatch.setattr(scheme_b, "run", lambda folder: figures)
    assert scheme_b.main([]) == 1
    captured = capsys.readouterr()
    assert "in low  tran" in captured.out
    assert "low n2b: tran 0.1025 V, op 0.0025 V" in captured.err


def test_failed_run_fails_the_runner(monkeypatch, capsys):
    def failing(folder):
        raise scheme_b.BenchError("ngspice failed")
    monkeypatch.setattr(scheme_b, "run", failing)
    assert scheme_b.main([]) == 1
    assert capsys.readouterr().err == "error: ngspice failed\n"


# simulated

@pytest.mark.ngspice
def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(scheme_b.DECK.read_text().replace("xn2ab n2b in 0 0 sg13_hv_nmos", "xn2ab n2b in 0 0 sg13_hv_nmox"))
    with pytest.raises(scheme_b.BenchError, match="ngspice failed"):
        scheme_b.run(tmp_path / "run", deck)


@pytest.mark.ngspice
def test_deck_runs_and_agrees(tmp_path):
    figures = scheme_b.run(tmp_path / "run")
    assert scheme_b.disagreements(figures) == []

    # the input state sets which cross-coupled node is high, and out_b follows n2b inverted
    assert figures["tran_low_n1b"] > 1.65 > figures["tran_low_n2b"]
    assert figures["tran_high_n2b"] > 1.65 > figures["tran_high_n1b"]
    assert figures["tran_low_out_b"] > 1.65 > figures["tran_high_out_b"]
    assert figures["tran_high_in"] == pytest.approx(1.2) and figures["tran_low_in"] == pytest.approx(0.0)
