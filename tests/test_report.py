import json
import shutil

import pytest

from anpitch import ROOT, cli
from anpitch.views import report
from anpitch.errors import AnpitchError

FIXTURES = ROOT / "tests" / "fixtures" / "corners"
CONFIG = FIXTURES / "corners.toml"
COMMIT = "1a2b3c4"
DATE = "2000-01-01"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURES / "run", folder)
    return folder


def render(folder, commit=COMMIT):
    return report.render(folder, CONFIG, commit, DATE)


def section(text, title):
    lines = text.splitlines()
    start = lines.index(title) + 2
    end = next((index - 1 for index in range(start + 1, len(lines))
                if set(lines[index]) == {"-"} and len(lines[index]) == len(lines[index - 1])), len(lines))
    return [line for line in lines[start:end] if line]


def corner_lines(text):
    names = ("typical", "ff_m40_1v32_3v60", "slow")
    return [line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0] in names]


def edit_report(run, change):
    path = run / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1))


def edit_values(run, change):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


# the run named

def test_names_version_commit_date_and_verdict(run):
    text = render(run, f"{COMMIT} with uncommitted changes")
    assert text.startswith("Corner runs\n===========\n")
    assert "``make corners``" in text and "``signoff run tests/fixtures/corners/corners.toml``" in text
    fields = [line for line in text.splitlines() if line.startswith(":")]
    assert fields == [":Sign-off: version 1.6c", ":Configuration: ``slices_pvt``",
                      f":Commit: {COMMIT} with uncommitted changes", f":Date: {DATE}", ":Verdict: PASS"]


def test_checks_in_report_order(run):
    lines = section(render(run), "Checks")
    assert [line.split() for line in lines[3:7]] == [["lock", "n/a", "no", "items"], ["drc", "pass", "1", "of", "1"],
                                                      ["lvs", "pass", "2", "of", "2"], ["spec", "pass", "3", "of", "3"]]


def test_rows_come_from_the_included_file():
    assert [path for path, _ in report.configuration.files(CONFIG)] == [FIXTURES / "cells.toml", CONFIG]
    assert set(report.read_rows(CONFIG)) == {"schmitt33_vih", "schmitt33_vil_budget", "schmitt33_windows_missed",
                                             "schmitt33_hysteresis_bounce"}


# corner tables

def test_one_line_a_corner_in_configuration_order(run):
    text = render(run)
    header = next(line for line in text.splitlines() if line.startswith("corner "))
    assert header.split()[-4:] == ["vih", "vil_budget", "windows_missed", "hysteresis_bounce"]
    assert corner_lines(text) == [
        ["typical", "tt", "27", "1.20", "3.30", "1.62", "1.16", "0.0", "0.36"],
        ["ff_m40_1v32_3v60", "ff", "-40", "1.32", "3.60", "1.68", "1.22", "0.0", "0.36"],
        ["slow", "ss", "125", "1.08", "3.00", "1.53", "1.09", "0.0", "0.36"],
    ]
    assert "``hysteresis_bounce`` is a stretch row" in " ".join(text.split())


def test_missing_corner_shows_none_and_is_listed(run):
    edit_values(run, lambda lines: [line for line in lines if not line.startswith("schmitt33_vih,slow,")])
    text = render(run)
    assert corner_lines(text)[2][5:] == ["none", "1.09", "0.0", "0.36"]
    assert "- ``schmitt33_vih`` has no value at ``slow``." in section(text, "Misses")


def test_cell_without_values_gets_no_table(run, tmp_path):
    config = tmp_path / "unbuilt.toml"
    config.write_text('include = "tests/fixtures/corners/corners.toml"\n'
                      '[[spec]]\nname = "down33_vih"\nfigure = "down33_thresholds.vih"\ncell = "anp_down33_x1"\n'
                      'max = 2.0\nunit = "V"\n')
    text = report.render(run, config, COMMIT, DATE)
    assert "anp_down33_x1\n-------------" not in text
    assert section(text, "Cells without values")[1:] == ["- anp_down33_x1: ``down33_vih``"]
    assert not any("down33" in line for line in section(text, "Misses"))
    assert len(corner_lines(text)) == 3


def test_one_value_keeps_the_table(run):
    edit_values(run, lambda lines: [line for line in lines if not line.startswith("schmitt33_")
                                    or line.startswith("schmitt33_vih,slow,")])
    text = render(run)
    assert "Cells without values" not in text
    assert corner_lines(text)[2][5:] == ["1.53", "none", "none", "none"]
    assert "- ``schmitt33_vil_budget`` has no value at any corner." in section(text, "Misses")


def test_no_value_moves_the_cell_out_of_the_tables(run):
    edit_values(run, lambda lines: [line for line in lines if not line.startswith("schmitt33_")])
    text = render(run)
    assert corner_lines(text) == []
    assert section(text, "Cells without values")[1].startswith("- anp_schmitt33_x1: ``schmitt33_vih``")


# rows run at the points of an at key

MARGIN_ROW = ('[[spec]]\nname = "up12_contention_rise"\nfigure = "up12_margin.rise_ns"\ncell = "anp_up12_x1"\n'
              'max = 5\nunit = "ns"\nat = {temp = [-40, 125], vdd = 1.08, vddio = 3.6}\n')
COLD = "temp=-40 vdd=1.08 vddio=3.6"
HOT = "temp=125 vdd=1.08 vddio=3.6"


@pytest.fixture
def points_config(tmp_path):
    config = tmp_path / "points.toml"
    config.write_text('include = "tests/fixtures/corners/corners.toml"\n' + MARGIN_ROW)
    return config


def add_points(run, values):
    edit_values(run, lambda lines: lines + [f"up12_contention_rise,{corner} {point},{value},ns,layout"
                                            for corner, point, value in values])


def test_points_get_a_table_with_a_column_each(run, points_config):
    add_points(run, [(corner, point, value) for corner, cold, hot in
                     (("typical", "0.92", "1.34"), ("ff_m40_1v32_3v60", "0.69", "1.04"), ("slow", "1.26", "1.74"))
                     for point, value in ((COLD, cold), (HOT, hot))])
    text = report.render(run, points_config, COMMIT, DATE)
    lines = section(text, "anp_up12_x1")
    assert any(COLD in line and HOT in line and line.index(COLD) < line.index(HOT) for line in lines)
    assert [line.split() for line in lines if line.split()[:1] == ["slow"]] == [["slow", "ss", "1.26", "1.74"]]
    assert not any("up12_contention_rise" in line for line in section(text, "Misses"))


def test_missing_point_is_listed(run, points_config):
    add_points(run, [("typical", COLD, "0.92"), ("typical", HOT, "1.34"), ("slow", COLD, "1.26"),
                     ("ff_m40_1v32_3v60", COLD, "0.69"), ("ff_m40_1v32_3v60", HOT, "1.04")])
    text = report.render(run, points_config, COMMIT, DATE)
    assert [line.split() for line in section(text, "anp_up12_x1") if line.split()[:1] == ["slow"]] == \
        [["slow", "ss", "1.26", "none"]]
    assert f"- ``up12_contention_rise`` has no value at ``slow {HOT}``." in " ".join(section(text, "Misses"))


@pytest.mark.parametrize("line, message", [
    ("up12_contention_rise,slow temp:-40,1.26,ns,layout", "is not a list of key=value"),
    ("up12_contention_rise,slow,1.26,ns,layout", "has an at key but no point"),
    (f"schmitt33_vih,slow {COLD},1.53,V,layout", "has no at key but the point"),
    (f"up12_contention_rise,tt_125 {COLD},1.26,ns,layout", "tt_125 is no corner"),
])
def test_garbled_point_is_refused(run, points_config, line, message):
    edit_values(run, lambda lines: lines + [line])
    with pytest.raises(AnpitchError, match=message):
        report.render(run, points_config, COMMIT, DATE)


# misses

def test_none_missed(run):
    assert " ".join(section(render(run), "Misses")).startswith("There were none")


def test_failing_item_is_quoted(run):
    def fail(data):
        data["verdict"] = "FAIL"
        data["checks"]["spec"]["status"] = "fail"
        data["checks"]["spec"]["items"][0].update(status="fail", text="2.05 V (at most 2) at slow")
        data["checks"]["drc"]["items"][0].update(status="error", text="klayout stopped")

    edit_report(run, fail)
    text = render(run)
    assert ":Verdict: FAIL" in text
    assert section(text, "Misses") == ["- ``drc`` ``anp_schmitt33_x1``, error: klayout stopped",
                                       "- ``spec`` ``schmitt33_vih``, fail: 2.05 V (at most 2) at slow"]


def test_missed_stretch_row_is_listed(run):
    def miss(data):
        data["checks"]["spec"]["notes"][0] = "stretch row schmitt33_hysteresis_bounce, missed: 0.18 V (at least 0.2)"

    edit_report(run, miss)
    assert section(render(run), "Misses") == [
        "- ``spec`` stretch row ``schmitt33_hysteresis_bounce``, missed: 0.18 V (at least 0.2)"]


def test_stretch_row_without_its_note_is_refused(run):
    def drop(data):
        data["checks"]["spec"]["notes"] = data["checks"]["spec"]["notes"][1:]

    edit_report(run, drop)
    with pytest.raises(AnpitchError, match="no note of the stretch row schmitt33_hysteresis_bounce"):
        render(run)


# refused runs

def remove(path):
    path.unlink()


def replace_line(number, line):
    def change(lines):
        lines[number] = line
        return lines
    return change


REFUSED = {
    "missing report": (lambda run: remove(run / "report.json"), "report.json: missing"),
    "not json": (lambda run: (run / "report.json").write_text("SIGNOFF PASS\n"), "report.json: not JSON"),
    "no checks": (lambda run: edit_report(run, lambda data: data.pop("checks")), "no verdict or no checks"),
    "no verdict": (lambda run: edit_report(run, lambda data: data.pop("verdict")), "no verdict or no checks"),
    "missing values": (lambda run: remove(run / "spec" / "values.csv"), "values.csv: missing"),
    "wrong header": (lambda run: edit_values(run, replace_line(0, "row,corner,value,unit,netlist")),
                     "the header is not"),
    "short line": (lambda run: edit_values(run, replace_line(2, "schmitt33_vih,slow,1.53,V")),
                   "line 3: 4 fields, not 5"),
    "not a number": (lambda run: edit_values(run, replace_line(2, "schmitt33_vih,slow,1.5x,V,layout")),
                     "line 3: the value '1.5x' is not a number"),
    "unknown corner": (lambda run: edit_values(run, replace_line(2, "schmitt33_vih,tt_125,1.63,V,layout")),
                       "line 3: tt_125 is no corner"),
    "unknown row": (lambda run: edit_values(run, replace_line(2, "schmitt33_vil,slow,1.09,V,layout")),
                    "line 3: schmitt33_vil is no [[spec]]"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused(run, case):
    spoil, message = REFUSED[case]
    spoil(run)
    with pytest.raises(AnpitchError, match=message.replace("[", r"\[").replace("]", r"\]")) as raised:
        render(run)
    assert "\n" not in str(raised.value)


def test_missing_folder(tmp_path):
    with pytest.raises(AnpitchError, match="no such sign-off run folder"):
        render(tmp_path / "absent")


# command line

def test_command_writes_the_report(run, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "commit_name", lambda: COMMIT)
    out = tmp_path / "doc" / "corners.rst"
    assert cli.main(["report", str(CONFIG), "--run", str(run), "--out", str(out)]) == 0
    assert f":Commit: {COMMIT}" in out.read_text()
    assert capsys.readouterr().out.strip() == str(out)


def test_command_error_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "commit_name", lambda: COMMIT)
    out = tmp_path / "corners.rst"
    assert cli.main(["report", str(CONFIG), "--run", str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("anpitch: error: ")
    assert not out.exists()


def test_commit_that_git_cannot_name_fails(monkeypatch):
    def no_git(*args, **kwargs):
        raise FileNotFoundError("git")

    monkeypatch.setattr(cli.subprocess, "run", no_git)
    with pytest.raises(AnpitchError, match="cannot name the commit"):
        cli.commit_name()
