import pytest

from anpitch.benches import shared


def write(path, text):
    path.write_text(text)
    return path


def test_table_keeps_the_named_columns_in_any_order(tmp_path):
    path = write(tmp_path / "sweep", "v-sweep n p\n0 1e-9 -2e-9\n0.01 2e-9 -3e-9\n")
    assert shared.read_table(path, ("p", "v-sweep")) == {"p": [-2e-9, -3e-9], "v-sweep": [0.0, 0.01]}


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("v-sweep n p\n", "holds no data"),
    ("v-sweep n\n0 1e-9\n", "has no column p"),
    ("v-sweep n p\n0 1e-9\n", "has 2 fields, expected 3"),
    ("v-sweep n p\n0 1e-9 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = write(tmp_path / "sweep", text)
    with pytest.raises(shared.BenchError, match=message):
        shared.read_table(path, ("n", "p"))


def test_waves_need_time_first_and_advancing(tmp_path):
    path = write(tmp_path / "waves.txt", "time v(a)\n0 0\n1e-9 1.2\n")
    assert shared.read_waves(path, ("v(a)",)) == {"time": [0.0, 1e-9], "v(a)": [0.0, 1.2]}
    write(path, "time v(a)\n0 0\n0 1.2\n")
    with pytest.raises(shared.BenchError, match="time does not advance"):
        shared.read_waves(path, ("v(a)",))
    write(path, "v(a) time\n0 0\n1e-9 1.2\n")
    with pytest.raises(shared.BenchError, match="has columns"):
        shared.read_waves(path, ("v(a)",))


def test_figures_are_read_once_each():
    assert shared.read_figures(["y_ratio = 4.2e-08", "vdd_ua = 8.3e-05"]) == {"y_ratio": 4.2e-8, "vdd_ua": 8.3e-5}
    with pytest.raises(shared.BenchError, match="printed twice"):
        shared.read_figures(["vdd_ua = 1", "vdd_ua = 2"])
    with pytest.raises(shared.BenchError, match="holds no figure"):
        shared.read_figures([])


@pytest.mark.parametrize("log, message", [("", "0 times"), ("v(y) = 1\nv(y) = 2\n", "2 times"),
                                          ("v(y) = junk\n", "not a number"), ("v(y) = inf\n", "not finite")])
def test_printed_value_must_be_one_number(log, message):
    with pytest.raises(shared.BenchError, match=message):
        shared.printed(log, "v(y)")
    assert shared.printed("v(y) = 1.5e-3\n", "v(y)") == 1.5e-3


# netlist devices

SECPROT = ["X0 Y VSS VSS VSS sg13_hv_nmos w=10u l=0.6u ng=4", "X1 PAD Y VSS rppd w=2u l=4u"]


def netlist(path, lines):
    return write(path, "\n".join(["* secondary protection", ".subckt anp_secprot PAD Y VSS", *lines,
                                  ".ends anp_secprot"]) + "\n")


@pytest.mark.parametrize("resistor", ["X1 PAD Y VSS rppd w=2u l=4u", "X1 PAD Y VSS rppd w=2u l=4u m=1 b=0",
                                      "XR1 PAD Y VSS RPPD l=4e-6 w=2e-6", "X1 PAD Y VSS rppd w=2um l=4um"])
def test_kit_resistor_is_read_past_and_never_handed_on(tmp_path, resistor):
    path = netlist(tmp_path / "secprot.spice", [SECPROT[0], resistor])
    devices = shared.netlist_devices(path, "anp_secprot")
    assert devices == [shared.Device("X0", "sg13_hv_nmos", ("Y", "VSS", "VSS", "VSS"))]
    assert shared.numbered_devices(path.read_text(), "anp_secprot", path.name) == [(3, devices[0])]
    assert shared.largest({"Y": 3.3, "VSS": 0.0}, devices, low_voltage=False) == 3.3


def test_resistor_alone_is_no_mos_device(tmp_path):
    path = netlist(tmp_path / "secprot.spice", SECPROT[1:])
    with pytest.raises(shared.BenchError, match="no MOS device"):
        shared.netlist_devices(path, "anp_secprot")


@pytest.mark.parametrize("line", ["X1 PAD Y VSS rppd w=2u", "X1 PAD Y VSS rppd l=4u", "X1 PAD Y VSS rppd w=2u l=4x",
                                  "X1 PAD Y VSS rppd 2u 4u", "X1 PAD Y rppd w=2u l=4u", "X1 PAD Y VSS rhigh w=2u l=4u",
                                  "X1 PAD Y w=1 rppd w=2u l=4u", "X1 PAD Y VSS rppd w=2u l=4u ( )", "R1 PAD Y rppd",
                                  "X1 PAD Y VSS VSS rppd w=2u l=4u"])
def test_unreadable_resistor_line_fails(tmp_path, line):
    path = netlist(tmp_path / "secprot.spice", [SECPROT[0], line])
    with pytest.raises(shared.BenchError, match="line 4: cannot read"):
        shared.netlist_devices(path, "anp_secprot")


def test_script_of_the_benches_folder_loads_as_a_module():
    assert shared.script("schmitt_dc").Point.__name__ == "Point"
    with pytest.raises(FileNotFoundError):
        shared.script("no_such_script")


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "row"\nmin = 1\nmax = 2\nunit = "Ohm"\n', None),
    ('[[spec]]\nname = "row"\nmin = 1\nunit = "Ohm"\n', "spec row has no min and max in Ohm"),
    ('[[spec]]\nname = "row"\nmin = 1\nmax = 2\nunit = "kOhm"\n', "spec row has no min and max in Ohm"),
    ('[[spec]]\nname = "other"\nmin = 1\nmax = 2\nunit = "Ohm"\n', "spec row has no min and max in Ohm"),
    ('[[spec]\nname = "row"\n', "limits.toml"),
])
def test_spec_bounds_of_a_limits_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    if message is None:
        assert shared.spec_bounds(path, "row", "Ohm", ("min", "max")) == (1.0, 2.0)
        return
    with pytest.raises(shared.BenchError, match=message):
        shared.spec_bounds(path, "row", "Ohm", ("min", "max"))


def test_spec_bounds_of_a_missing_file_fails(tmp_path):
    with pytest.raises(shared.BenchError, match="none.toml"):
        shared.spec_bounds(tmp_path / "none.toml", "row", "Ohm", ("max",))
