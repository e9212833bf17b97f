import importlib.util
from pathlib import Path

import pytest

from anpitch.configuration import Corner

BENCH = Path(__file__).resolve().parent.parent / "benches" / "core_compare.py"
spec = importlib.util.spec_from_file_location("core_compare", BENCH)
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)
BenchError = core.BenchError

# value = 1 + 2 i + j at row i, column j
FIRST = [0.1, 0.5]
SECOND = [0.01, 0.02]
ROWS = [[1.0, 2.0], [3.0, 4.0]]


def liberty_text(time="1ns", capacitance="1,pf", power="1pW", slews=(10, 90), index=("0.1, 0.5", "0.01, 0.02"),
                 rows=("0.1, 0.2", "0.3, 0.4"), pin_capacitance="0.002", leakage="1.5", related="A", cell="cell_a"):
    lower, upper = slews
    units = [f'time_unit : "{time}";' if time else "", f"capacitive_load_unit ({capacitance});" if capacitance else "",
             f'leakage_power_unit : "{power}";' if power else ""]
    thresholds = [f"{kind}_{edge} : {value};" for edge in ("rise", "fall") for kind, value in (
        ("input_threshold_pct", 50), ("output_threshold_pct", 50),
        ("slew_lower_threshold_pct", lower), ("slew_upper_threshold_pct", upper))]
    tables = "\n".join(f"""        {kind} (delay) {{ values ("{rows[0]}", "{rows[1]}"); }}"""
                       for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    return f"""library (small) {{
  {' '.join(units)}
  {' '.join(thresholds)}
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{index[0]}");
    index_2 ("{index[1]}");
  }}
  cell ({cell}) {{
    area : 9.072;
    cell_leakage_power : {leakage};
    pin (A) {{ direction : input; capacitance : {pin_capacitance}; }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "{related}";
        timing_type : combinational;
{tables}
      }}
    }}
  }}
}}
"""


def library(tmp_path, name="small.lib", **changes):
    path = tmp_path / name
    path.write_text(liberty_text(**changes))
    return core.load_library(path)


# interpolation

def test_interpolation_at_a_grid_point():
    assert core.bilinear(FIRST, SECOND, ROWS, 0.5, 0.01) == pytest.approx(3.0)
    assert core.bilinear(FIRST, SECOND, ROWS, 0.1, 0.02) == pytest.approx(2.0)


def test_interpolation_between_points():
    assert core.bilinear(FIRST, SECOND, ROWS, 0.2, 0.0125) == pytest.approx(1 + 2 * 0.25 + 0.25)


@pytest.mark.parametrize("slew, load", [(0.05, 0.015), (0.6, 0.015), (0.3, 0.005), (0.3, 0.03)])
def test_point_outside_the_index_fails(slew, load):
    with pytest.raises(BenchError, match="outside the index"):
        core.bilinear(FIRST, SECOND, ROWS, slew, load)


def test_point_outside_a_library_table_fails(tmp_path):
    small = library(tmp_path)
    cell = core.cell_of(small, "cell_a")
    with pytest.raises(BenchError, match="cell_rise: the load 0.5 is outside the index"):
        core.arc_figures(small, cell, "A", "Y", 0.2e-9, 0.5e-12)


# missing cells, arcs and units

def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="holds no cell sg13g2_buf_1"):
        core.cell_of(library(tmp_path), "sg13g2_buf_1")


def test_missing_arc_fails(tmp_path):
    small = library(tmp_path, related="B")
    with pytest.raises(BenchError, match="has no arcs from A to Y"):
        core.arc_figures(small, core.cell_of(small, "cell_a"), "A", "Y", 0.2e-9, 10e-15)


@pytest.mark.parametrize("missing, unit", [("time", "time_unit"), ("capacitance", "capacitive_load_unit"),
                                           ("power", "leakage_power_unit")])
def test_missing_unit_fails(tmp_path, missing, unit):
    with pytest.raises(BenchError, match=f"has no {unit}"):
        library(tmp_path, **{missing: ""})


def test_missing_pair_is_reported_and_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(core, "OUR_LIBERTY", tmp_path / "ours.lib")
    monkeypatch.setattr(core, "kit_liberty", lambda: tmp_path / "kit.lib")
    (tmp_path / "ours.lib").write_text(liberty_text(cell="anp_iso12_x1"))
    (tmp_path / "kit.lib").write_text(liberty_text(cell="sg13g2_buf_1", slews=(20, 80)))
    assert core.main(["--cells", "anp_schmitt12_x1", "--runs", str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    assert "anp_schmitt12_x1 against sg13g2_buf_1 is not compared" in out
    assert "holds no cell anp_schmitt12_x1" in out


# units

def test_kit_table_in_ns_and_pf_against_ours_in_ps_and_ff(tmp_path):
    kit = library(tmp_path, "kit.lib", slews=(20, 80), power="1nW", leakage="130")
    ours = library(tmp_path, "ours.lib", time="1ps", capacitance="1,ff", index=("100, 500", "10, 20"),
                   rows=("100, 200", "300, 400"), pin_capacitance="3")

    # 0.4 ns from 10 to 90 % is 0.3 ns from 20 to 80 %, and 12.5 fF a quarter of the way from 10 to 20 fF
    found = {}
    for name, side in (("kit", kit), ("ours", ours)):
        found[name] = core.arc_figures(side, core.cell_of(side, "cell_a"), "A", "Y", 0.4e-9, 12.5e-15)
    assert found["kit"]["cell_rise"] == pytest.approx(0.1e-9 + 0.2e-9 * 0.5 + 0.1e-9 * 0.25)
    assert found["ours"]["cell_rise"] == pytest.approx(100e-12 + 200e-12 * 0.75 + 100e-12 * 0.25)
    assert found["kit"]["fall_transition"] == pytest.approx(225e-12)

    assert core.pin_capacitance(kit, core.cell_of(kit, "cell_a"), "A") == pytest.approx(2e-15)
    assert core.pin_capacitance(ours, core.cell_of(ours, "cell_a"), "A") == pytest.approx(3e-15)
    assert core.leakage(kit, core.cell_of(kit, "cell_a")) == pytest.approx(130e-9)
    assert core.leakage(ours, core.cell_of(ours, "cell_a")) == pytest.approx(1.5e-12)


# largest current

@pytest.mark.parametrize("currents", [{0.0: 2e-12, 0.6: 9.8e-6}, {0.6: 9.8e-6, 0.0: 2e-12}])
def test_largest_current_in_either_order(currents):
    assert core.largest(currents) == (0.6, 9.8e-6)


# through ngspice

RESISTOR = """.subckt load A ISO Y VDD VSS
r1 VDD VSS 1.2meg
.ends load
"""


@pytest.mark.ngspice
def test_operating_point_reads_the_current_drawn_from_vdd(tmp_path):
    netlist = tmp_path / "load.spice"
    netlist.write_text(RESISTOR)
    corner = Corner("typical", "tt", 27.0, 1.2, 3.3)
    line = core.instance(netlist, "load", {"A": "a", "ISO": "iso", "Y": "y", "VDD": "vdd", "VSS": "0"})
    deck = core.static_deck("load", netlist, line, corner, "ISO", 0.6)
    found = core.run_all([core.Job("load", corner, 0.6, tmp_path / "op", deck)])
    assert found[("load", "typical")][0.6] == pytest.approx(1e-6, rel=1e-3)


@pytest.mark.ngspice
def test_failed_run_fails(tmp_path):
    corner = Corner("typical", "tt", 27.0, 1.2, 3.3)
    deck = "* broken\nxdut a y nothing\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        core.run_all([core.Job("load", corner, 0.0, tmp_path / "op", deck)])
