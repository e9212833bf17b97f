import pytest

from anpitch import ROOT
from anpitch.benches import shared

stack_budget = shared.script("stack_budget")

CI = ROOT / "signoff" / "slices.toml"
PVT = ROOT / "signoff" / "slices_pvt.toml"
HEADER = "row,where,value,unit,netlist"

# a healthy corner: trigger thresholds in V, keeper overdrive of each sweep in uA, resistance at res_bcs and res_wcs
HEALTHY = {"vih": 1.62, "vil": 1.16, "rise": 72.2567, "fall": 61.8765, "least": 500.209, "largest": 603.589}
ROWS = {"vih": ("schmitt33_vih_budget", "V"), "vil": ("schmitt33_vil_budget", "V"),
        "overdrive": ("keeper33_overdrive", "uA"), "least": ("secprot_resistance_bcs", "Ohm"),
        "largest": ("secprot_resistance_wcs", "Ohm")}


def values_of(corners):
    return {corner: HEALTHY | values for corner, values in corners.items()}


def lines_of(corners):
    lines = [HEADER]
    for corner, values in values_of(corners).items():
        rows = {key: value for key, value in values.items() if key in ROWS}
        rows["overdrive"] = max(values["rise"], values["fall"])
        for key, value in rows.items():
            row, unit = ROWS[key]
            lines.append(f"{row},{corner},{value},{unit},layout")
        lines.append(f"keeper33_sink,{corner},49.739,uA,layout")
    return lines


def log_of(values):
    return "\n".join(["sink_ua = 49.739", f"overdrive_ua = {max(values['rise'], values['fall'])}",
                      f"overdrive_rise_ua = {values['rise']}", f"overdrive_fall_ua = {values['fall']}"]) + "\n"


def write_run(folder, corners=None, lines=None):
    """values.csv and the hold bench's log at each corner, as a sign-off run leaves them under spec/."""
    corners = corners or {"typical": {}, "slow": {}}
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines_of(corners) if lines is None else lines) + "\n")
    for corner, values in values_of(corners).items():
        log = folder / "spec" / "keeper33_hold" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(log_of(values))
    return folder


def run(path, capsys, config=CI):
    code = stack_budget.main([str(path), "--config", str(config)])
    out, error = capsys.readouterr()
    return code, out, error


def points_of(tmp_path, corners):
    return stack_budget.read_values(write_run(tmp_path, corners), stack_budget.configuration.read_corners(CI), CI)


# limits and sums

def test_limits_come_from_the_locked_rows():
    limits = stack_budget.read_limits(CI)
    assert (limits.vih_budget, limits.vil_budget, limits.pad_vih, limits.pad_vil) == (1.88, 0.92, 2.0, 0.8)
    assert limits.vih_reserve == pytest.approx(0.12) and limits.vil_reserve == pytest.approx(0.12)


def test_rising_overdrive_widens_vih_and_falling_overdrive_widens_vil(tmp_path):
    typical, slow = points_of(tmp_path, {"typical": {}, "slow": {"rise": 117.6, "fall": 98.8, "largest": 700}})
    assert typical.vih_widening == pytest.approx(72.2567e-6 * 603.589)
    assert typical.vih_widening_least == pytest.approx(72.2567e-6 * 500.209)
    assert typical.vil_widening == pytest.approx(61.8765e-6 * 603.589)
    assert typical.vil_widening_least == pytest.approx(61.8765e-6 * 500.209)
    assert slow.vih_widening == pytest.approx(0.08232) and slow.vil_widening == pytest.approx(0.06916)
    assert slow.pad_vih == pytest.approx(1.62 + 0.08232) and slow.pad_vil == pytest.approx(1.16 - 0.06916)


def test_healthy_run_passes(tmp_path, capsys):
    code, out, error = run(write_run(tmp_path), capsys)
    assert code == 0 and error == "" and "missed" not in out
    assert "highest VIH at the pad 1.6636 V (typical" in out and "lowest VIL at the pad 1.1227 V (typical" in out


# a hair either side of each limit at the pad

@pytest.mark.parametrize("ohms, passes", [(1199.99, True), (1200.01, False)])
def test_vih_at_the_pad_just_inside_and_past_its_limit(tmp_path, capsys, ohms, passes):
    # 1.88 V + 100 uA x 1200 Ohm is exactly 2.0 V
    path = write_run(tmp_path, {"typical": {}, "slow": {"vih": 1.88, "rise": 100, "largest": ohms}})
    code, out, _ = run(path, capsys)
    assert (code == 0) == passes
    assert ("missed: VIH at the pad 2.0000 V at slow is above 2 V" in out) != passes


@pytest.mark.parametrize("ohms, passes", [(1199.99, True), (1200.01, False)])
def test_vil_at_the_pad_just_inside_and_past_its_limit(tmp_path, capsys, ohms, passes):
    path = write_run(tmp_path, {"typical": {"vil": 0.92, "rise": 10, "fall": 100, "largest": ohms}, "slow": {}})
    code, out, _ = run(path, capsys)
    assert (code == 0) == passes
    assert ("missed: VIL at the pad 0.8000 V at typical is below 0.8 V" in out) != passes


def test_the_least_resistance_does_not_set_the_pad_figures(tmp_path, capsys):
    path = write_run(tmp_path, {"typical": {"vih": 1.88, "rise": 100, "least": 1300, "largest": 1100}, "slow": {}})
    code, out, _ = run(path, capsys)
    assert code == 0 and "highest VIH at the pad 1.9900 V (typical" in out


def test_the_other_sweep_does_not_set_the_pad_figures(tmp_path, capsys):
    # a falling overdrive that would take VIH past 2.0 V, and a rising one that would take VIL below 0.8 V
    path = write_run(tmp_path, {"typical": {"vih": 1.88, "vil": 0.92, "rise": 50, "fall": 200, "largest": 1000},
                                "slow": {"vih": 1.88, "vil": 0.92, "rise": 200, "fall": 50, "largest": 1000}})
    code, out, _ = run(path, capsys)
    assert code == 1
    assert "missed: VIH at the pad 2.0800 V at slow is above 2 V" in out
    assert "missed: VIL at the pad 0.7200 V at typical is below 0.8 V" in out


# worst picks, with unequal values in both orders

@pytest.mark.parametrize("first, second", [(1.70, 1.60), (1.60, 1.70)])
def test_highest_vih_in_either_order(tmp_path, first, second):
    points = points_of(tmp_path, {"typical": {"vih": first}, "slow": {"vih": second}})
    assert stack_budget.highest_vih(points).corner.name == ("typical" if first > second else "slow")


@pytest.mark.parametrize("first, second", [(1.00, 1.10), (1.10, 1.00)])
def test_lowest_vil_in_either_order(tmp_path, first, second):
    points = points_of(tmp_path, {"typical": {"vil": first}, "slow": {"vil": second}})
    assert stack_budget.lowest_vil(points).corner.name == ("typical" if first < second else "slow")


@pytest.mark.parametrize("first, second", [(117.6, 41.5), (41.5, 117.6)])
def test_largest_widening_in_either_order(tmp_path, first, second):
    points = points_of(tmp_path, {"typical": {"rise": first, "fall": first - 1},
                                  "slow": {"rise": second, "fall": second - 1}})
    wanted = "typical" if first > second else "slow"
    assert stack_budget.largest_vih_widening(points).corner.name == wanted
    assert stack_budget.largest_vil_widening(points).corner.name == wanted


def test_worst_vih_and_widening_may_fall_at_different_corners(tmp_path):
    points = points_of(tmp_path, {"typical": {"vih": 1.77, "rise": 41.5}, "slow": {"vih": 1.48, "rise": 117.6}})
    assert stack_budget.highest_vih(points).corner.name == "typical"
    assert stack_budget.largest_vih_widening(points).corner.name == "slow"


# missing and garbled runs

def test_missing_corner_fails(tmp_path, capsys):
    code, out, error = run(write_run(tmp_path, {"typical": {}}), capsys)
    assert code == 2 and out == ""
    assert "no schmitt33_vih_budget or schmitt33_vil_budget or keeper33_overdrive" in error and "at slow" in error


def test_corner_of_the_full_run_missing_fails(tmp_path, capsys):
    code, _, error = run(write_run(tmp_path), capsys, config=PVT)
    assert code == 2 and "at tt_m40" in error


@pytest.mark.parametrize("row", [row for row, _ in ROWS.values()])
def test_missing_row_fails(tmp_path, capsys, row):
    lines = [line for line in lines_of({"typical": {}, "slow": {}}) if not line.startswith(f"{row},slow,")]
    code, _, error = run(write_run(tmp_path, lines=lines), capsys)
    assert code == 2 and f"no {row} at slow" in error


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["row,where,value,unit"] + lines[1:], "the header is not"),
    (lambda lines: lines[:1] + ["keeper33_overdrive,slow,72.2567,uA"] + lines[1:], "4 fields, not 5"),
    (lambda lines: [line.replace(",72.2567,", ",72.x6,") for line in lines], "the value '72.x6' is not a number"),
    (lambda lines: [line.replace(",603.589,", ",nan,") for line in lines], "the value 'nan' is not a number"),
    (lambda lines: lines + [lines[1]], "a second value of schmitt33_vih_budget at typical"),
    (lambda lines: lines + ["keeper33_overdrive,ff_m40_1v32_3v60,117.6,uA,layout"],
     "ff_m40_1v32_3v60 is no corner of the configuration"),
    (lambda lines: [], "the header is not"),
])
def test_garbled_values_fail(tmp_path, capsys, change, message):
    path = write_run(tmp_path, lines=change(lines_of({"typical": {}, "slow": {}})))
    code, out, error = run(path, capsys)
    assert code == 2 and out == "" and message in error


def test_undecodable_values_fail(tmp_path, capsys):
    path = write_run(tmp_path) / "spec" / "values.csv"
    path.write_bytes(path.read_bytes() + b"\xff\xfe,slow\n")
    code, _, error = run(tmp_path, capsys)
    assert code == 2 and "garbled" in error


def test_row_in_another_unit_than_the_sum_takes_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(stack_budget, "READ", (*stack_budget.READ[:2], ("keeper33_overdrive", "nA"),
                                               *stack_budget.READ[3:]))
    code, out, error = run(write_run(tmp_path), capsys)
    assert code == 2 and out == "" and "spec keeper33_overdrive is not in nA" in error


def test_missing_values_fail(tmp_path, capsys):
    code, _, error = run(tmp_path, capsys)
    assert code == 2 and "values.csv: missing" in error


# the hold bench's log at each corner

def test_missing_hold_log_fails(tmp_path, capsys):
    path = write_run(tmp_path)
    (tmp_path / "spec" / "keeper33_hold" / "slow" / "command.log").unlink()
    code, out, error = run(path, capsys)
    assert code == 2 and out == "" and "the run kept no figures of keeper33_hold at slow" in error


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("overdrive_fall_ua", "overdrive_falls_ua"), "no overdrive_fall_ua"),
    (lambda text: text.replace("overdrive_rise_ua = 72.2567", "overdrive_rise_ua = 7x.2"), "holds no number"),
    (lambda text: text + "overdrive_rise_ua = 72.2567\n", "printed twice"),
    (lambda text: text + "ngspice stopped\n", "cannot read 'ngspice stopped'"),
    (lambda text: "", "holds no figure"),
    (lambda text: text.replace("overdrive_rise_ua = 72.2567", "overdrive_rise_ua = 70"),
     "the larger of overdrive_rise_ua 70 and overdrive_fall_ua 61.8765 is not the row keeper33_overdrive 72.2567"),
])
def test_garbled_hold_log_fails(tmp_path, capsys, change, message):
    path = write_run(tmp_path)
    log = tmp_path / "spec" / "keeper33_hold" / "typical" / "command.log"
    log.write_text(change(log.read_text()))
    code, out, error = run(path, capsys)
    assert code == 2 and out == "" and message in error
