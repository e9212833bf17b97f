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
