import json

import pytest

from vane_load.loads import (LoadsError, PiLoad, grid_loads, grid_slews, held_out_loads, held_out_slews,
                             read_loads, review_loads)

UNITS = {"time": "1ns", "capacitance": "1pf", "resistance": "1kohm"}
SLEWS = (0.01, 1.5)
LOADS = (0.0005, 1.03547)


def test_grid():
    loads = grid_loads(SLEWS, LOADS, 1000.0)
    # 3 slews by 4 totals by (R = 0 once, four more R by three shares)
    assert len(loads) == 3 * 4 * (1 + 4 * 3)
    assert {load.r for load in loads} == {0.0, 0.1, 0.4, 1.6, 6.4}
    assert max(load.total for load in loads) == pytest.approx(LOADS[1], rel=1e-5)
    assert all(SLEWS[0] < load.slew < SLEWS[1] for load in loads)


def test_held_out_slews_lie_between_and_below_the_grid():
    grid = grid_slews(*SLEWS)
    held = held_out_slews(*SLEWS)
    assert SLEWS[0] < held[0] < grid[0] < held[1] < grid[1] < held[2] < grid[2]
    assert held[1] == pytest.approx((grid[0] * grid[1]) ** 0.5, rel=1e-5)


def test_held_out_draw():
    first = held_out_loads(SLEWS, LOADS, 1000.0, 1481, 12, "cell/A->Y:negative_unate")
    again = held_out_loads(SLEWS, LOADS, 1000.0, 1481, 12, "cell/A->Y:negative_unate")
    other = held_out_loads(SLEWS, LOADS, 1000.0, 1481, 12, "cell/B->Y:negative_unate")
    assert first == again
    assert first != other
    assert len(first) == 12
    grid = grid_loads(SLEWS, LOADS, 1000.0)
    on_grid = {(load.slew, load.c1, load.r, load.c2) for load in grid}
    assert not any((load.slew, load.c1, load.r, load.c2) in on_grid for load in first)
    assert all(0.1 <= load.r <= 6.4 and 0.1 <= load.c1 / load.total <= 0.6 + 1e-5 for load in first)
    assert sorted(load.slew for load in first) == sorted(held_out_slews(*SLEWS) * 4)


def test_review_cases():
    loads = review_loads("sky130_fd_sc_hd__inv_8", "A", "Y", "negative_unate", UNITS)
    assert len(loads) == 6
    assert loads[3] == PiLoad("review:c310f7_r1k6_c724f9", "review", 0.1, 0.3107, 1.6, 0.7249)
    assert review_loads("sky130_fd_sc_hd__nand2_1", "A", "Y", "negative_unate", UNITS) == []
    with pytest.raises(LoadsError, match="units"):
        review_loads("sky130_fd_sc_hd__inv_8", "A", "Y", "negative_unate", {**UNITS, "resistance": "1ohm"})


def test_a_review_case_with_a_sense_serves_only_that_split_arc():
    positive = review_loads("sky130_fd_sc_hd__fa_1", "B", "SUM", "positive_unate", UNITS)
    assert [load.id for load in positive] == ["review:fresh_fa1_b_sum_pos"]
    negative = review_loads("sky130_fd_sc_hd__fa_1", "B", "SUM", "negative_unate", UNITS)
    assert [load.id for load in negative] == ["review:fresh_fa1_b_sum_neg_7"]
    assert [load.id for load in review_loads("sky130_fd_sc_hd__fa_1", "CIN", "COUT", "positive_unate", UNITS)] == [
        "review:fresh_fa1_cin_cout", "review:fresh_fa1_cin_cout_stop"]


def test_a_review_case_with_an_unknown_sense_fails(tmp_path):
    path = tmp_path / "cases.json"
    case = {"name": "x", "cell": "c", "related_pin": "A", "pin": "Y", "timing_sense": "negative",
            "slew": 0.1, "c1": 0.01, "r": 1.0, "c2": 0.02}
    path.write_text(json.dumps({"units": UNITS, "cases": [case]}))
    with pytest.raises(LoadsError, match="case x: timing_sense 'negative' is none of"):
        review_loads("other", "A", "Y", "negative_unate", UNITS, path)


def write(tmp_path, data):
    path = tmp_path / "cell.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def arc(**load):
    entry = {"id": "h0", "set": "held_out", "slew": 0.1, "c1": 0.01, "r": 1.0, "c2": 0.02, **load}
    return {"units": UNITS, "arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                                      "loads": [entry]}]}


def test_read_loads(tmp_path):
    loads = read_loads(write(tmp_path, arc()), UNITS)
    assert loads == {"A->Y:negative_unate": [PiLoad("h0", "held_out", 0.1, 0.01, 1.0, 0.02)]}


@pytest.mark.parametrize("data, message", [
    ("{\"arcs\": [", "not valid JSON"),
    (arc(c2="20f"), "c2 is not a number"),
    (arc(c1=-0.01), "c1 must be above 0"),
    (arc(r=-1.0), "r must be at least 0"),
    (arc(set="training"), "unknown set"),
    ({"units": UNITS}, "arcs is missing"),
])
def test_garbled_loads_fail(tmp_path, data, message):
    with pytest.raises(LoadsError, match=message):
        read_loads(write(tmp_path, data), UNITS)


def test_missing_loads_file_fails(tmp_path):
    with pytest.raises(LoadsError, match="file not found"):
        read_loads(tmp_path / "none.json")


def test_units_must_match(tmp_path):
    with pytest.raises(LoadsError, match="units"):
        read_loads(write(tmp_path, arc()), {**UNITS, "time": "1ps"})
