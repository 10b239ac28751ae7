"""The corner spread: Df at one point by hand, the floor and index-range rules, Df_c against the limit,
the lookup on another corner's indices, the temperature flag, files that share a corner, and files
that are missing or garbled."""

import re
from pathlib import Path

import pytest

from vane_load import liberty, spec, spread
from vane_load.kit import Kit, open_kit
from vane_load.liberty import Arc, Cell, Table
from vane_load.spread import Corner, SpreadError
from vane_load.spread_report import write_report

CELL = "small_inv"
TEMPLATE = "del_2_2"
AXES = {TEMPLATE: {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}}
FLOOR = 10.0
LIMIT = 372.0


def corner(name, rows, index_1=(0.01, 0.5), index_2=(0.001, 0.1), time_ps=1000.0, capacitance_ff=1000.0,
           tables=("cell_rise",)):
    """A corner of one cell with one arc whose tables hold `rows` (in the corner's own units)."""
    made = {key: Table(index_1, index_2, rows, TEMPLATE) for key in tables}
    arc = Arc(CELL, "Y", "A", "combinational", "negative_unate", None, made)
    return Corner(name=name, path=Path(f"{name}.lib"), process=1.0, voltage=1.8, temperature=25.0,
                  time_ps=time_ps, capacitance_ff=capacitance_ff, cells={CELL: Cell(CELL, 1.0, {}, [arc])},
                  templates=AXES)


def spread_of(corners):
    [arc] = spread.arc_spread(corners, "tt", CELL, FLOOR, LIMIT)
    return arc


# Df at one point

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_df_at_one_point_by_hand(order):
    values = {"a": 30.0, "b": 12.0, "c": 20.0}
    found = spread.point_spread({name: values[name] for name in order}, FLOOR)
    # (30 - 12) / 12 = 1.5
    assert found.df_pct == pytest.approx(150.0, rel=1e-12)
    assert (found.largest, found.smallest) == ("a", "b")


@pytest.mark.parametrize("order", [("tt", "fast", "slow"), ("slow", "fast", "tt")])
def test_df_of_a_table_by_hand_over_three_corners(order):
    # values in ns at the tt grid; the largest spread is at the second row and first column
    rows = {"tt": [[0.020, 0.030], [0.040, 0.050]],
            "fast": [[0.015, 0.025], [0.025, 0.045]],
            "slow": [[0.030, 0.040], [0.090, 0.060]]}
    arc = spread_of([corner(name, rows[name]) for name in order])
    df = arc["tables"]["cell_rise"]["df"]
    # (90 - 25) / 25 = 2.6
    assert df["df_pct"] == pytest.approx(260.0, rel=1e-9)
    assert (df["slew_ps"], df["load_ff"]) == pytest.approx((500.0, 1.0))
    assert (df["largest"], df["smallest"]) == ("slow", "fast")
    # Df_c of each corner with tt: fast (40 - 25) / 25 = 60%, slow (90 - 40) / 40 = 125%
    assert arc["corners"]["fast"]["df_pct"] == pytest.approx(60.0, rel=1e-9)
    assert arc["corners"]["slow"]["df_pct"] == pytest.approx(125.0, rel=1e-9)


def test_of_equal_dfs_the_first_grid_point_is_named():
    # Df 100% at the first and last points, 50% between
    tt = corner("tt", [[0.02, 0.02], [0.02, 0.04]])
    other = corner("other", [[0.04, 0.03], [0.03, 0.08]])
    df = spread_of([tt, other])["tables"]["cell_rise"]["df"]
    assert df["df_pct"] == pytest.approx(100.0, rel=1e-9)
    assert df["index"] == 0


def test_a_scalar_table_is_one_point():
    tt, other = corner("tt", [[0.02, 0.02], [0.02, 0.04]]), corner("other", [[0.04, 0.03], [0.03, 0.08]])
    for item, value in ((tt, 0.02), (other, 0.05)):
        item.cells[CELL].arcs[0].tables["rise_transition"] = liberty.ScalarTable(value)
    table = spread_of([tt, other])["tables"]["rise_transition"]
    assert table["points"] == 1
    assert table["df"]["df_pct"] == pytest.approx(150.0, rel=1e-9)


# Df_c against the limit

@pytest.mark.parametrize("past_first", [True, False], ids=["past-first", "past-last"])
def test_one_corner_past_the_limit_is_named_and_the_others_pass(past_first):
    tt = corner("tt", [[0.1, 0.1], [0.1, 0.1]])
    past = corner("past", [[0.4721, 0.2], [0.2, 0.2]])
    inside = corner("inside", [[0.4719, 0.2], [0.2, 0.2]])
    slower = corner("slower", [[0.3, 0.3], [0.3, 0.3]])
    corners = [past, tt, slower, inside] if past_first else [tt, slower, inside, past]
    found = spread_of(corners)["corners"]
    assert found["past"]["df_pct"] == pytest.approx(372.1, rel=1e-9)
    assert found["past"]["over_limit"] is True
    assert found["inside"]["df_pct"] == pytest.approx(371.9, rel=1e-9)
    assert found["inside"]["over_limit"] is False
    assert found["slower"]["over_limit"] is False


# points left out

def test_negative_and_under_floor_points_are_left_out_and_one_at_the_floor_enters():
    tt = corner("tt", [[0.05, 0.05], [0.05, 0.05]])
    # ns: negative at (0, 0), just under the 10 ps floor at (0, 1), exactly at it at (1, 0)
    low = corner("low", [[-0.005, 0.00999], [0.010, 0.040]])
    table = spread_of([tt, low])["tables"]["cell_rise"]
    assert table["points"] == 4
    assert [point["index"] for point in table["left_out"]] == [0, 1]
    assert "low -5.00 ps" in table["left_out"][0]["reason"]
    assert "low 9.99 ps" in table["left_out"][1]["reason"]
    # the point at the floor enters and gives the largest Df: (50 - 10) / 10
    assert table["df"]["index"] == 2
    assert table["df"]["df_pct"] == pytest.approx(400.0, rel=1e-9)


def test_a_point_outside_one_corners_indices_is_left_out():
    tt = corner("tt", [[0.02, 0.03], [0.04, 0.05]])
    short = corner("short", [[0.02, 0.03], [0.04, 0.05]], index_2=(0.001, 0.05))
    table = spread_of([tt, short])["tables"]["cell_rise"]
    assert [point["index"] for point in table["left_out"]] == [1, 3]
    assert table["left_out"][0]["reason"] == "outside the indices of short"


def test_no_point_entering_gives_no_df():
    tt = corner("tt", [[0.005, 0.005], [0.005, 0.005]])
    table = spread_of([tt, corner("other", [[0.02, 0.02], [0.02, 0.02]])])["tables"]["cell_rise"]
    assert table["df"] is None
    assert len(table["left_out"]) == 4


# the lookup on another corner's indices

def test_lookup_on_another_corners_indices_off_the_grid():
    # a corner in ps and fF whose table corners all differ; the point is given in ps and fF
    other = corner("other", [[11.0, 12.0, 13.0], [21.0, 23.0, 26.0], [31.0, 35.0, 47.0]],
                   index_1=(10.0, 50.0, 200.0), index_2=(1.0, 5.0, 40.0), time_ps=1.0, capacitance_ff=1.0)
    table = other.cells[CELL].arcs[0].tables["cell_rise"]
    where = "test"
    # last interval of both axes: u = 50 / 150, v = 15 / 35, (8 * 23 + 4 * 35 + 6 * 26 + 3 * 47) / 21
    assert spread.lookup(other, table, 100.0, 20.0, where) == pytest.approx(621.0 / 21.0, rel=1e-12)
    # first interval, halfway on both axes
    assert spread.lookup(other, table, 30.0, 3.0, where) == pytest.approx(16.75, rel=1e-12)
    # off the grid in one axis only, the other on a grid line
    assert spread.lookup(other, table, 50.0, 3.0, where) == pytest.approx(22.0, rel=1e-12)
    assert spread.lookup(other, table, 250.0, 3.0, where) is None
    assert spread.lookup(other, table, 30.0, 0.5, where) is None


def test_lookup_in_ns_and_pf_against_ps_and_ff():
    rows = [[0.011, 0.012, 0.013], [0.021, 0.023, 0.026], [0.031, 0.035, 0.047]]
    in_ns = corner("ns", rows, index_1=(0.010, 0.050, 0.200), index_2=(0.001, 0.005, 0.040))
    table = in_ns.cells[CELL].arcs[0].tables["cell_rise"]
    assert spread.lookup(in_ns, table, 100.0, 20.0, "test") == pytest.approx(621.0 / 21.0, rel=1e-9)


def test_a_table_with_other_axes_fails():
    swapped = corner("tt", [[0.02, 0.03], [0.04, 0.05]])
    swapped.templates = {TEMPLATE: {"variable_1": "total_output_net_capacitance",
                                    "variable_2": "input_net_transition"}}
    with pytest.raises(SpreadError, match="axes"):
        spread_of([swapped, corner("other", [[0.02, 0.03], [0.04, 0.05]])])


def test_a_corner_without_an_arc_of_tt_fails():
    tt = corner("tt", [[0.02, 0.03], [0.04, 0.05]])
    other = corner("other", [[0.02, 0.03], [0.04, 0.05]])
    other.cells[CELL].arcs[0].timing_sense = "positive_unate"
    with pytest.raises(SpreadError, match="other.lib: cell small_inv: its arcs are not those"):
        spread_of([tt, other])


# corner files: the header's conditions, the temperature flag, missing and garbled files

def corner_file(folder, name, temperature=25.0, voltage=1.8, rows="0.03, 0.05, 0.3", time_unit="1ns",
                stem=None):
    """A small Liberty file of one corner, named as the kit names its files."""
    label = name
    text = (f'library ("small_{label}") {{\n'
            f'    delay_model : "table_lookup";\n'
            f'    time_unit : "{time_unit}";\n'
            '    voltage_unit : "1V";\n'
            '    pulling_resistance_unit : "1kohm";\n'
            '    capacitive_load_unit (1.0, "pf");\n'
            f'    default_operating_conditions : "{label}";\n'
            f'    operating_conditions ("{label}") {{\n'
            '        process : 1.0;\n'
            f'        voltage : {voltage};\n'
            f'        temperature : {temperature};\n'
            '    }\n'
            f'    lu_table_template ("{TEMPLATE}") {{\n'
            '        variable_1 : "input_net_transition";\n'
            '        variable_2 : "total_output_net_capacitance";\n'
            '        index_1 ("1, 2");\n'
            '        index_2 ("1, 2, 3");\n'
            '    }\n')
    for stem_name in ("input_threshold_pct", "output_threshold_pct"):
        for edge in ("fall", "rise"):
            text += f"    {stem_name}_{edge} : 50.0;\n"
    for stem_name, level in (("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0)):
        for edge in ("fall", "rise"):
            text += f"    {stem_name}_{edge} : {level};\n"
    text += "    slew_derate_from_library : 1.0;\n"
    tables = ""
    for table_name in liberty.TABLES:
        tables += (f'                {table_name} ("{TEMPLATE}") {{\n'
                   '                    index_1 ("0.01, 0.5");\n'
                   '                    index_2 ("0.001, 0.01, 0.1");\n'
                   f'                    values ("{rows}", "0.1, 0.12, 0.4");\n'
                   '                }\n')
    text += (f'    cell ("{CELL}") {{\n'
             '        area : 3.75;\n'
             '        pin ("A") {\n            direction : input;\n            capacitance : 0.0024;\n        }\n'
             '        pin ("Y") {\n            direction : output;\n            function : "(!A)";\n'
             '            timing () {\n                related_pin : "A";\n'
             '                timing_sense : negative_unate;\n                timing_type : combinational;\n'
             + tables + '            }\n        }\n    }\n}\n')
    path = Path(folder) / f"small__{stem or name}.lib"
    path.write_text(text)
    return path


@pytest.fixture
def conditions():
    return spec.value(spec.limits(), "conditions")


@pytest.mark.parametrize("temperature, flagged", [(-41.0, True), (-40.0, False), (125.0, False), (126.0, True)])
def test_temperature_outside_the_range_is_flagged(tmp_path, conditions, temperature, flagged):
    path = corner_file(tmp_path, "tt_t_1v80", temperature=temperature)
    read = spread.read_corner(path, [CELL], conditions)
    assert read.temperature == temperature
    assert read.extrapolated is flagged


def test_conditions_come_from_the_header_not_the_file_name(tmp_path, conditions):
    path = corner_file(tmp_path, "ss_n40C_1v28", temperature=100.0, voltage=1.6)
    read = spread.read_corner(path, [CELL], conditions)
    assert (read.name, read.voltage, read.temperature) == ("ss_n40C_1v28", 1.6, 100.0)
    assert spread.name_label(path) == {"voltage": 1.28, "temperature": -40.0}


def test_a_missing_corner_file_fails_with_its_name(tmp_path, conditions):
    path = tmp_path / "small__ff_n40C_1v95.lib"
    with pytest.raises(SpreadError, match=str(path)):
        spread.read_corner(path, [CELL], conditions)


def test_a_garbled_table_fails_with_the_files_name(tmp_path, conditions):
    path = corner_file(tmp_path, "ss_100C_1v40", rows="0.03, 0.05")
    with pytest.raises(SpreadError, match=rf"{re.escape(str(path))}: .*cell_rise: values cannot be read"):
        spread.read_corner(path, [CELL], conditions)


def test_an_unknown_time_unit_fails_with_the_files_name(tmp_path, conditions):
    path = corner_file(tmp_path, "tt_025C_1v80", time_unit="1fortnight")
    with pytest.raises(SpreadError, match=rf"{path}: time_unit"):
        spread.read_corner(path, [CELL], conditions)


def kit_tree(root, corners):
    kit = Kit("sky130hd", root, "sky130A", "sky130_fd_sc_hd")
    (kit.reference / "lib").mkdir(parents=True)
    for name in corners:
        kit.liberty(name).write_text("library (x) {\n}\n")
    return kit


def test_a_corner_file_missing_from_the_kit_fails_with_its_name(tmp_path):
    names = spread.KIT_CORNERS["sky130hd"]
    kit = kit_tree(tmp_path, [name for name in names if name != "ss_n40C_1v28"])
    with pytest.raises(SpreadError, match=r"corner file not found: .*sky130_fd_sc_hd__ss_n40C_1v28\.lib$"):
        spread.corner_files(kit)


def test_a_kit_file_the_list_does_not_hold_fails(tmp_path):
    kit = kit_tree(tmp_path, list(spread.KIT_CORNERS["sky130hd"]) + ["tt_050C_1v80"])
    with pytest.raises(SpreadError, match=r"does not hold: .*tt_050C_1v80\.lib"):
        spread.corner_files(kit)


def test_a_kit_without_a_corner_list_fails(tmp_path):
    with pytest.raises(SpreadError, match="nokit"):
        spread.corner_files(Kit("nokit", tmp_path, "nokit", "nokit_lib"))


# files that share a corner

@pytest.mark.parametrize("rows, counted", [("0.03, 0.05, 0.3", 1), ("0.03, 0.05, 0.31", 2)], ids=["equal", "unequal"])
def test_a_second_file_of_a_corner_counts_once_only_with_equal_tables(tmp_path, conditions, rows, counted):
    first = spread.read_corner(corner_file(tmp_path, "ff_n40C_1v95"), [CELL], conditions)
    second = spread.read_corner(corner_file(tmp_path, "ff_n40C_1v95", rows=rows, stem="ff_n40C_1v95_ccsnoise"),
                                [CELL], conditions)
    kept, lines = spread.distinct_corners([first, second], [CELL])
    assert len(kept) == counted
    [(file, twin, verdict, where)] = lines
    assert (file, twin) == ("small__ff_n40C_1v95_ccsnoise.lib", "small__ff_n40C_1v95.lib")
    if counted == 1:
        assert verdict == "equal" and kept[0].same_as == [str(second.path)]
    else:
        assert verdict == "unequal" and where == "small_inv A-Y negative_unate cell_rise"
        assert [corner.name for corner in kept] == ["ff_n40C_1v95", "ff_n40C_1v95_ccsnoise"]


# the kit's own numbers at one point

def test_one_kit_point_by_hand(conditions):
    """inv_8 cell_rise at 10 ps and 0.5 fF, the first entry of both files' tables: 0.0202742 ns at tt and
    0.1163958 ns at ss_n40C_1v28, so Df_c = (116.3958 - 20.2742) / 20.2742 = 474.1%."""
    kit = open_kit("sky130hd")
    cell = kit.cell("inv_8")
    tt, slow = (spread.read_corner(kit.liberty(name), [cell], conditions) for name in ("tt_025C_1v80", "ss_n40C_1v28"))
    values = {}
    for read in (tt, slow):
        [arc] = read.cells[cell].arcs
        values[read.name] = spread.lookup(read, arc.tables["cell_rise"], 10.0, 0.5, "inv_8")
    assert values == pytest.approx({"tt_025C_1v80": 20.2742, "ss_n40C_1v28": 116.3958}, rel=1e-9)
    found = spread.point_spread(values, FLOOR)
    assert found.df_pct == pytest.approx((116.3958 - 20.2742) / 20.2742 * 100.0, rel=1e-9)
    assert found.df_pct == pytest.approx(474.1, abs=0.05)
    assert (found.largest, found.smallest) == ("ss_n40C_1v28", "tt_025C_1v80")


# the report

def test_report_names_the_corner_past_the_limit_and_the_flag(tmp_path):
    tt = corner("tt", [[0.1, 0.1], [0.1, 0.1]])
    past = corner("past", [[0.4721, 0.2], [0.2, 0.2]])
    past.temperature, past.extrapolated = 126.0, True
    result = {"reference": "tt", "floor_ps": FLOOR, "df_limit_pct": LIMIT,
              "conditions": {"temperature_min_c": -40.0, "temperature_max_c": 125.0}, "files": ["a", "b"],
              "corners": [{"name": item.name, "file": item.path.name, "process": 1.0, "voltage": 1.8,
                           "temperature": item.temperature, "extrapolated": item.extrapolated, "name_label": None,
                           "same_as": []} for item in (tt, past)],
              "shared_names": [], "cells": {CELL: spread.arc_spread([tt, past], "tt", CELL, FLOOR, LIMIT)}}
    text = write_report(result, out=tmp_path / "spread.md").read_text()
    assert "flagged as extrapolated: past." in text
    assert "| past | 1 of 1 | 372.1 |" in text
    assert "gives Df = 372% for its standard gates" in text
