"""The table audit on made-up tables, on hand-written spread files, and on the kit's inv_8."""

import json
from collections import Counter

import pytest

from vane_load import audit
from vane_load.audit import AuditError
from vane_load.liberty import TABLES, Arc, OneAxisTable, ScalarTable, Table

FLOOR = 10.0
SLEWS = [10.0, 100.0, 1000.0]
LOADS = [1.0, 10.0, 50.0, 200.0]


def kinds(found):
    return Counter(finding["kind"] for finding in found)


def spread_file(tmp_path, cells):
    path = tmp_path / "spread.json"
    path.write_text(json.dumps({"reference": "tt_025C_1v80", "floor_ps": FLOOR, "df_limit_pct": 372.0,
                                "corners": [], "cells": cells}))
    return path


def spread_arc(pin, related_pin, sense, points, left_out=None):
    tables = {name: {"points": points, "df": None, "entered": [], "left_out": []} for name in TABLES}
    for name, entries in (left_out or {}).items():
        tables[name]["left_out"] = entries
    return {"arc": f"{related_pin}-{pin} {sense}", "pin": pin, "related_pin": related_pin,
            "timing_type": "combinational", "timing_sense": sense, "when": None, "tables": tables}


# made-up tables in ps and fF

def test_one_load_step_and_one_disagreement_are_each_found_once():
    # every corner differs; cell_rise falls from 45 to 40 ps at 100 ps and 10 to 50 fF, and
    # cell_fall runs down the slew axis where cell_rise runs up
    rise = Table(SLEWS, LOADS, [[12.0, 20.0, 50.0, 160.0],
                                [30.0, 45.0, 40.0, 210.0],
                                [150.0, 170.0, 230.0, 400.0]])
    fall = Table(SLEWS, LOADS, [[60.0, 70.0, 100.0, 220.0],
                                [40.0, 52.0, 85.0, 200.0],
                                [20.0, 31.0, 66.0, 180.0]])
    assert audit.load_steps(rise) == [(1, 1)]
    assert audit.load_steps(fall) == []

    found, skipped = audit.arc_findings({"cell_rise": rise, "cell_fall": fall}, FLOOR)
    assert skipped == 0
    assert kinds(found) == {"falls_with_load": 1, "trends_disagree": 1}
    [step] = [finding for finding in found if finding["kind"] == "falls_with_load"]
    assert step["table"] == "cell_rise"
    assert step["points"] == [{"slew_ps": 100.0, "load_ff": 10.0}, {"slew_ps": 100.0, "load_ff": 50.0}]
    assert step["values_ps"] == [45.0, 40.0]
    [trend] = [finding for finding in found if finding["kind"] == "trends_disagree"]
    assert (trend["table"], trend["axis"]) == ("cell_rise/cell_fall", "slew")
    assert trend["values_ps"] == [138.0 + 150.0 + 180.0 + 240.0, -40.0 - 39.0 - 34.0 - 40.0]


def test_a_clean_arc_has_no_finding():
    clean = Table(SLEWS, LOADS, [[12.0, 20.0, 50.0, 160.0],
                                 [30.0, 45.0, 70.0, 210.0],
                                 [150.0, 170.0, 230.0, 400.0]])
    found, skipped = audit.arc_findings({name: clean for name in TABLES}, FLOOR)
    assert (found, skipped) == ([], 0)


def test_slew_steps_count_in_transitions_only():
    # falls from 150 to 140 ps as the slew grows from 100 to 1000 ps at 1 fF
    table = Table(SLEWS, LOADS, [[100.0, 110.0, 130.0, 200.0],
                                 [150.0, 160.0, 180.0, 250.0],
                                 [140.0, 190.0, 220.0, 300.0]])
    assert audit.slew_steps(table) == [(1, 0)]

    found, _ = audit.arc_findings({"fall_transition": table}, FLOOR)
    assert kinds(found) == {"falls_with_slew": 1}
    assert found[0]["points"] == [{"slew_ps": 100.0, "load_ff": 1.0}, {"slew_ps": 1000.0, "load_ff": 1.0}]
    assert found[0]["values_ps"] == [150.0, 140.0]

    found, _ = audit.arc_findings({"cell_fall": table}, FLOOR)
    assert found == []


def test_negative_and_near_zero_delays_and_the_floor_itself():
    table = Table(SLEWS, LOADS, [[-3.0, 9.999, 10.0, 50.0],
                                 [20.0, 30.0, 40.0, 60.0],
                                 [30.0, 40.0, 50.0, 70.0]])
    assert audit.small_delays(table, FLOOR) == [(0, 0, "negative_delay"), (0, 1, "near_zero_delay")]

    found = audit.table_findings("cell_rise", table, FLOOR)
    assert kinds(found) == {"negative_delay": 1, "near_zero_delay": 1}
    near = next(finding for finding in found if finding["kind"] == "near_zero_delay")
    assert near["points"] == [{"slew_ps": 10.0, "load_ff": 10.0}]
    assert "floor of the corner spread" in near["text"]

    # transitions are not delays
    assert audit.table_findings("rise_transition", table, FLOOR) == []


def test_scalar_and_one_axis_tables_are_skipped_and_counted():
    found, skipped = audit.arc_findings({"rise_transition": ScalarTable(0.1),
                                         "fall_transition": OneAxisTable([0.01, 0.1], [0.2, 0.3])}, FLOOR)
    assert (found, skipped) == ([], 2)


# the spread's left-out points

def test_left_out_points_go_to_the_arc_of_the_same_sense(tmp_path):
    def arc(sense, offset):
        rows = [[offset + 10.0 * (i + j) for j in range(len(LOADS))] for i in range(len(SLEWS))]
        return Arc("small_fa", "SUM", "A", "combinational", sense, None,
                   {name: Table(SLEWS, LOADS, rows) for name in TABLES})

    positive, negative = arc("positive_unate", 100.0), arc("negative_unate", 500.0)
    point = {"index": 5, "slew_ps": 100.0, "load_ff": 10.0, "reason": "under the 10 ps floor at ff 9.00 ps"}
    # the spread lists the arcs in the other order
    entries = [spread_arc("SUM", "A", "negative_unate", 12, {"cell_fall": [point]}),
               spread_arc("SUM", "A", "positive_unate", 12)]
    path = tmp_path / "spread.json"

    pairs = audit.matched_arcs("small_fa", [positive, negative], entries, path)
    found = [finding for arc, entry in pairs
             for finding in audit.left_out_findings("small_fa", f"A-SUM {arc.timing_sense}", arc.tables, entry, path)]
    assert len(found) == 1
    assert found[0]["points"] == [{"slew_ps": 100.0, "load_ff": 10.0}]
    # entry (1, 1) of the negative arc: 500 + 10 x 2
    assert found[0]["values_ps"] == [520.0]
    assert "under the 10 ps floor" in found[0]["text"]


def test_spread_without_an_arc_of_the_kit_fails_naming_it(tmp_path):
    path = spread_file(tmp_path, {"sky130_fd_sc_hd__inv_8": []})
    with pytest.raises(AuditError, match=str(path)):
        audit.audit(["inv_8"], [], tmp_path, path)


def test_missing_spread_fails_naming_it(tmp_path):
    path = tmp_path / "spread.json"
    with pytest.raises(AuditError, match=str(path)):
        audit.audit(["inv_8"], [], tmp_path, path)


def test_spread_without_cells_fails_naming_it(tmp_path):
    path = tmp_path / "spread.json"
    path.write_text(json.dumps({"reference": "tt_025C_1v80", "floor_ps": FLOOR, "df_limit_pct": 372.0,
                                "corners": []}))
    with pytest.raises(AuditError, match=f"{path}: no 'cells'"):
        audit.read_spread(path)


# names that do not exist

def test_unknown_cell_fails(tmp_path):
    path = spread_file(tmp_path, {})
    with pytest.raises(AuditError, match="nokit_cell"):
        audit.audit(["nokit_cell"], [], tmp_path, path)


def test_missing_liberty_of_ours_fails_naming_it(tmp_path):
    path = spread_file(tmp_path, {"sky130_fd_sc_hd__inv_8": [spread_arc("Y", "A", "negative_unate", 49)]})
    with pytest.raises(AuditError, match=r"liberty/nokit/sky130_fd_sc_hd__inv_8\.lib"):
        audit.audit(["inv_8"], ["nokit"], tmp_path, path)


# the kit's inv_8

def test_inv8_kit_and_plain(tmp_path):
    # the kit's cell_fall at 1.5 ns and 0.5 fF is -72.7 ps at tt
    point = {"index": 42, "slew_ps": 1500.0, "load_ff": 0.5, "reason": "under the 10 ps floor at tt_025C_1v80"}
    path = spread_file(tmp_path, {"sky130_fd_sc_hd__inv_8": [
        spread_arc("Y", "A", "negative_unate", 49, {"cell_fall": [point]})]})

    # tmp_path as the build, so our plain Liberty is the committed one
    result = audit.audit(["inv_8"], ["plain"], tmp_path, path)
    assert json.loads(json.dumps(result)) == result
    counts = result["counts"]
    assert counts["kit/tables_audited"] == 4 and counts["ours plain/tables_audited"] == 4
    assert counts["kit/left_out"] == 1

    kit = [finding for finding in result["findings"] if finding["source"] == "kit"]
    [left_out] = [finding for finding in kit if finding["kind"] == "left_out"]
    assert (left_out["table"], left_out["arc"]) == ("cell_fall", "A-Y negative_unate")
    assert left_out["points"] == [{"slew_ps": 1500.0, "load_ff": 0.5}]
    assert left_out["values_ps"][0] == pytest.approx(-72.7, abs=0.05)

    negative = {(finding["points"][0]["slew_ps"], finding["points"][0]["load_ff"]): finding["values_ps"][0]
                for finding in kit if finding["kind"] == "negative_delay" and finding["table"] == "cell_fall"}
    assert negative[(1500.0, 0.5)] == pytest.approx(-72.7, abs=0.05)
    assert all(value < 0 for value in negative.values())
    assert counts["kit/negative_delay"] == len(negative)


def test_left_out_point_off_the_kit_grid_fails_naming_the_file(tmp_path):
    arc = Arc("small_inv", "Y", "A", "combinational", "negative_unate", None,
              {name: Table(SLEWS, LOADS, [[10.0 * (i + j + 1) for j in range(4)] for i in range(3)])
               for name in TABLES})
    # index 5 is 100 ps and 10 fF on this grid
    point = {"index": 5, "slew_ps": 100.0, "load_ff": 50.0, "reason": "under the 10 ps floor at ff 9.00 ps"}
    entry = spread_arc("Y", "A", "negative_unate", 12, {"cell_rise": [point]})
    path = tmp_path / "spread.json"
    with pytest.raises(AuditError, match=str(path)):
        audit.left_out_findings("small_inv", "A-Y negative_unate", arc.tables, entry, path)
