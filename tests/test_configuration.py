import pytest

from anpitch.benches import shared
from anpitch import ROOT, cli, configuration
from anpitch.configuration import Corner
from anpitch.errors import AnpitchError

TYPICAL = '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nparams = {vddio = 3.3}\n'
SLOW = '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\nres = "wcs"\nparams = {vddio = 3.0}\n'


def write(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder / next(iter(files))


def described(corners):
    return [(corner.name, corner.process, corner.temp, corner.vdd, corner.vddio, corner.res) for corner in corners]


# the project's configurations

def test_ci_corners_come_from_the_locked_file():
    corners = configuration.read_corners(ROOT / "signoff" / "slices.toml")
    assert described(corners) == [("typical", "tt", 27.0, 1.2, 3.3, "typ"), ("slow", "ss", 125.0, 1.08, 3.0, "wcs")]


def test_pvt_corners_add_to_the_locked_ones():
    corners = configuration.read_corners(ROOT / "signoff" / "slices_pvt.toml")
    assert len(corners) == 35 and len({corner.name for corner in corners}) == 35
    assert described(corners[:2]) == described(configuration.read_corners(ROOT / "signoff" / "slices.toml"))
    assert {corner.res for corner in corners[2:]} == {"typ"}
    points = {(corner.process, corner.temp, corner.vdd, corner.vddio) for corner in corners}
    assert len(points) == 35


def test_both_configurations_include_the_locked_file():
    for name in ("slices.toml", "slices_pvt.toml"):
        paths = [path for path, _ in configuration.files(ROOT / "signoff" / name)]
        assert paths[0] == ROOT / "signoff" / "slices.limits.toml"


# includes

def test_limits_file_is_merged_first(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = ["own.toml", "spec.limits.toml"]\n',
                              "own.toml": TYPICAL.replace("typical", "own"),
                              "spec.limits.toml": SLOW})
    assert [path.name for path, _ in configuration.files(config, tmp_path)] == ["spec.limits.toml", "own.toml",
                                                                                 "top.toml"]
    assert [corner.name for corner in configuration.read_corners(config, tmp_path)] == ["slow", "own"]


def test_nested_include_and_a_file_read_once(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = ["a.toml", "b.toml"]\n',
                              "a.toml": 'include = "b.toml"\n' + TYPICAL, "b.toml": SLOW})
    assert [path.name for path, _ in configuration.files(config, tmp_path)] == ["b.toml", "a.toml", "top.toml"]


def test_missing_include_fails(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = ["absent.limits.toml"]\n' + TYPICAL})
    with pytest.raises(AnpitchError, match="the included file absent.limits.toml cannot be read") as raised:
        configuration.read_corners(config, tmp_path)
    assert "\n" not in str(raised.value)


def test_garbled_include_fails(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = "part.toml"\n', "part.toml": "[[corner]\nname = \n"})
    with pytest.raises(AnpitchError, match="sign-off configuration .*part.toml is not valid TOML"):
        configuration.read_corners(config, tmp_path)


def test_include_that_is_no_name_fails(tmp_path):
    config = write(tmp_path, {"top.toml": "include = 3\n" + TYPICAL})
    with pytest.raises(AnpitchError, match="neither a file name nor a list"):
        configuration.read_corners(config, tmp_path)


def test_file_that_includes_itself_fails(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = "part.toml"\n', "part.toml": 'include = "top.toml"\n'})
    with pytest.raises(AnpitchError, match="includes itself"):
        configuration.read_corners(config, tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(AnpitchError, match="sign-off configuration not found: .*absent.toml"):
        configuration.read_corners(tmp_path / "absent.toml", tmp_path)


def test_no_corner_anywhere_fails(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = "part.toml"\n', "part.toml": 'kind = "cells"\n'})
    with pytest.raises(AnpitchError, match="no \\[\\[corner\\]\\]"):
        configuration.read_corners(config, tmp_path)


# corners merged by name

def test_liberty_added_to_an_included_corner(tmp_path):
    config = write(tmp_path, {"top.toml": 'include = "spec.limits.toml"\n[[corner]]\nname = "slow"\nlib = ["x.lib"]\n',
                              "spec.limits.toml": SLOW})
    assert described(configuration.read_corners(config, tmp_path)) == [("slow", "ss", 125.0, 1.08, 3.0, "wcs")]


@pytest.mark.parametrize("key, value", [("temp", "27"), ("res", '"typ"'), ("process", '"ss"')])
def test_included_corner_cannot_be_changed(tmp_path, key, value):
    config = write(tmp_path, {"top.toml": f'include = "spec.limits.toml"\n[[corner]]\nname = "slow"\n{key} = {value}\n',
                              "spec.limits.toml": SLOW})
    with pytest.raises(AnpitchError, match=f"corner slow is set in .*spec.limits.toml, .* not {key}$"):
        configuration.read_corners(config, tmp_path)


# resistor section

@pytest.mark.parametrize("res", ["bcs", "typ", "wcs"])
def test_known_resistor_sections(tmp_path, res):
    config = write(tmp_path, {"top.toml": SLOW.replace('"wcs"', f'"{res}"')})
    assert configuration.read_corners(config, tmp_path)[0].res == res


def test_corner_without_res_is_typical(tmp_path):
    config = write(tmp_path, {"top.toml": TYPICAL})
    assert configuration.read_corners(config, tmp_path)[0].res == "typ"


# corners refused

REFUSED = {
    "no vddio": (TYPICAL.replace("params = {vddio = 3.3}\n", ""), "corner typical needs .* params.vddio"),
    "res worst": (SLOW.replace('"wcs"', '"worst"'), "corner slow: res 'worst' is none of typ, bcs, wcs"),
    "res in capitals": (SLOW.replace('"wcs"', '"WCS"'), "res 'WCS' is none of"),
    "res section name": (SLOW.replace('"wcs"', '"res_wcs"'), "res 'res_wcs' is none of"),
    "res of another kit": (SLOW.replace('"wcs"', '"high"'), "res 'high' is none of"),
    "cap": (SLOW + 'cap = "bcs"\n', "load no cap section"),
    "hbt": (SLOW + 'hbt = "wcs"\n', "load no hbt section"),
    "process": (TYPICAL.replace('"tt"', '"nokit"'), "process 'nokit' is none of"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_corner_refused(tmp_path, case):
    text, message = REFUSED[case]
    config = write(tmp_path, {"top.toml": text})
    with pytest.raises(AnpitchError, match=message) as raised:
        configuration.read_corners(config, tmp_path)
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("res", ["bcs", "typ", "wcs"])
def test_decks_load_the_corner_resistor_section(res):
    lines = shared.models(Corner("any", "ss", 125.0, 1.08, 3.0, res)).splitlines()
    assert lines == [".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss", f".lib cornerRES.lib res_{res}"]


# second simulation: the sheet resistance of each section, through one rppd

RPPD_DECK = """* rppd at res_{res}
{models}
.temp 27
vr a 0 1
xr a 0 0 rppd w=1e-6 l=2e-6
.control
set num_threads=1
op
print -i(vr)
.endc
.end
"""

# rppd sheet resistance of each section of cornerRES.lib, in Ohm a square
SHEET = {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}


def rppd_ohms(rsh):
    # the kit's rppd subcircuit widens W by 6 nm and its model by 6 nm more, and each end adds 35 Ohm um of head
    width, length = 1.012, 2.0
    return rsh * length / width + 2 * 35.0 / 1.0


@pytest.mark.ngspice
@pytest.mark.parametrize("res", ["bcs", "typ", "wcs"])
def test_rppd_follows_the_resistor_section(tmp_path, res):
    corner = Corner("any", "tt", 27.0, 1.2, 3.3, res)
    log = shared.simulate(tmp_path, RPPD_DECK.format(res=res, models=shared.models(corner)))
    current = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("-i(vr)")]
    assert len(current) == 1, log
    ohms = 1.0 / current[0]
    assert ohms == pytest.approx(rppd_ohms(SHEET[res]), rel=0.02)

    # the sections lie about 10 % apart, so a swapped or ignored section misses the 2 % bound
    others = [rppd_ohms(SHEET[other]) for other in SHEET if other != res]
    assert all(abs(ohms - other) / other > 0.05 for other in others)


# command line

def test_corners_command_prints_the_names(capsys):
    assert cli.main(["corners", str(ROOT / "signoff" / "slices.toml")]) == 0
    assert capsys.readouterr().out.split() == ["typical", "slow"]


def test_corners_command_fails_on_a_missing_include(tmp_path, capsys):
    config = write(tmp_path, {"top.toml": 'include = "absent.limits.toml"\n' + TYPICAL})
    assert cli.main(["corners", str(config)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and "absent.limits.toml cannot be read" in captured.err
