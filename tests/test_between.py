import json
from types import SimpleNamespace

import pytest

from vane_load import between
from vane_load.between import Bound, BetweenError
from vane_load.characterise import ArcPlan, new_points

PS = 1000.0
BOUND = Bound(5.0, 2.0)
SLEWS = [0.1, 0.4]
LOADS = [0.01, 0.04]
# cell_fall at the four corners, all different (ns)
CORNERS = {(0.1, 0.01): 0.010, (0.1, 0.04): 0.020, (0.4, 0.01): 0.030, (0.4, 0.04): 0.050}


def plan_of(states=1, slews=SLEWS, loads=LOADS, pull=None, timing_type="combinational"):
    arc = SimpleNamespace(key="A->Y:negative_unate", related_pin="A", pin="Y", timing_type=timing_type,
                          timing_sense="negative_unate")
    edges = {edge: SimpleNamespace(states=[{"B": s} for s in range(states)], pull=pull)
             for edge in ("rise", "fall")}
    return ArcPlan(arc, edges, list(slews), list(loads))


def filled(plan, corners=CORNERS, chosen=None):
    """Grid points of both edges; `chosen` gives the slowest state at each corner, the others 1 ps faster."""
    chosen = chosen or {}
    for edge in ("rise", "fall"):
        for point, delay in corners.items():
            slow = chosen.get(point, 0)
            plan.grid[edge][point] = [(delay - (0 if s == slow else 0.001), 0.02 + delay, s)
                                      for s in range(len(plan.edges[edge].states))]
    return plan


def exact(plan, edge, points, states):
    """Simulations at `points` that agree with the tables' bilinear values, so that they never miss."""
    tables, _ = between.tables_of(plan)
    for x, y in points:
        delay, _ = tables[f"cell_{edge}"].lookup(x, y)
        plan.between[edge][(x, y)] = {s: (delay, 0.02 + delay, s) for s in states}


def test_midpoint_is_geometric_to_six_digits():
    assert between.midpoint(0.859614, 1.5) == 1.13553
    assert between.midpoint(0.0148875, 0.0347765) == 0.0227538


@pytest.mark.parametrize("table_ps, measured_ps, ratio", [
    # 5% of 100 ps is past the 2 ps floor
    (105.01, 100.0, 1.002), (104.99, 100.0, 0.998), (94.99, 100.0, 1.002),
    # 5% of 20 ps is under it
    (22.01, 20.0, 1.005), (21.99, 20.0, 0.995), (17.99, 20.0, 1.005)])
def test_error_just_inside_and_just_past_the_bound(table_ps, measured_ps, ratio):
    found = between.error(table_ps / PS, measured_ps / PS, PS, BOUND)
    assert found["ratio"] == pytest.approx(ratio, abs=5e-4)
    assert found["ps"] == pytest.approx(table_ps - measured_ps, abs=1e-6)
    assert found["pct"] == pytest.approx((table_ps - measured_ps) / measured_ps * 100, abs=1e-3)


def test_middle_takes_the_states_of_its_four_corners():
    plan = filled(plan_of(states=3), chosen={(0.4, 0.01): 2})
    [(edge, i, j, x, y, states), _] = between.middles(plan)
    assert (edge, i, j, x, y) == ("rise", 0, 0, 0.2, 0.02)
    assert states == [0, 2]
    wanted = between.wanted(plan, PS, BOUND)
    assert ("fall", 2, 0.2, 0.02) in wanted and ("fall", 1, 0.2, 0.02) not in wanted


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_error_at_a_middle_by_hand(order):
    plan = filled(plan_of(states=2), chosen={(0.4, 0.04): 1})
    # the slower state at the middle is the one that counts, whichever was simulated first
    simulated = {0: (0.025, 0.06, 0), 1: (0.024, 0.07, 1)}
    for edge in ("rise", "fall"):
        plan.between[edge][(0.2, 0.02)] = {s: simulated[s] for s in order}
        exact(plan, edge, between.quarter_points(plan, 0, 0), [0, 1])
    found = {entry["table"]: entry for entry in between.errors(plan, PS, BOUND) if entry["point"] == "middle"}

    # u = v = 1/3: 4/9 10 + 2/9 (30 + 20) + 1/9 50 ps
    assert found["cell_fall"]["table_value"] == pytest.approx(0.0211111, abs=1e-7)
    assert found["cell_fall"]["ps"] == pytest.approx(21.1111 - 25.0, abs=1e-3)
    assert found["cell_fall"]["ratio"] == pytest.approx(3.8889 / 2.0, abs=1e-3)
    assert found["cell_fall"]["state"] == 0
    assert found["fall_transition"]["measured"] == pytest.approx(0.06)


def test_a_middle_without_its_corner_state_fails():
    plan = filled(plan_of(states=2), chosen={(0.4, 0.04): 1})
    for edge in ("rise", "fall"):
        plan.between[edge][(0.2, 0.02)] = {0: (0.025, 0.06, 0)}
    with pytest.raises(BetweenError, match="no simulation of state 1"):
        between.errors(plan, PS, BOUND)


def test_a_missing_grid_point_fails():
    plan = filled(plan_of())
    del plan.grid["fall"][(0.4, 0.04)]
    with pytest.raises(BetweenError, match="no grid point"):
        between.middles(plan)


def entry(i, j, ratio, table="cell_fall"):
    return {"interval": i, "load_interval": j, "point": "middle", "table": table, "index_1": 0.2, "index_2": 0.02,
            "measured": 0.025, "table_value": 0.021, "ps": -4.0, "pct": -16.0, "ratio": ratio}


@pytest.mark.parametrize("found", [[entry(0, 0, 1.2), entry(0, 0, 1.9)], [entry(0, 0, 1.9), entry(0, 0, 1.2)]])
def test_a_missed_cell_splits_both_axes_with_its_worst_miss(found):
    added = between.splits(plan_of(), found)
    assert [(entry["axis"], entry["value"], entry["ratio"]) for entry in added] == [("slew", 0.2, 1.9),
                                                                                   ("load", 0.02, 1.9)]


def test_no_split_inside_the_bound():
    assert between.splits(plan_of(), [entry(0, 0, 1.0), entry(0, 0, 0.4)]) == []


def test_an_interval_too_narrow_to_split_fails():
    with pytest.raises(BetweenError, match="too narrow"):
        between.splits(plan_of(slews=[0.1, 0.1000001]), [entry(0, 0, 1.5)])


def test_new_points_cover_the_new_rows_and_columns_once():
    points = new_points(plan_of(slews=[0.1, 0.4], loads=[0.01, 0.04]), [0.2], [0.02])
    assert sorted(points) == sorted([(0.2, 0.01), (0.2, 0.02), (0.2, 0.04), (0.1, 0.02), (0.4, 0.02)])


@pytest.mark.parametrize("found", [[entry(0, 0, 0.3), entry(0, 0, 0.7)], [entry(0, 0, 0.7), entry(0, 0, 0.3)]])
def test_summary_keeps_the_worst_of_each_table(found):
    summary = between.summary(found, [])
    assert summary["worst"]["cell_fall"]["ratio"] == 0.7
    assert summary["misses"] == []


def named_file(tmp_path, points):
    path = tmp_path / "named.json"
    path.write_text(json.dumps({"points": points}))
    return path


NAMED = {"name": "fall_200ps_20fF", "kind": "plain", "cell": "sky130_fd_sc_hd__inv_8", "related_pin": "A",
         "pin": "Y", "timing_type": "combinational", "table": "cell_fall", "index_1": 0.2, "index_2": 0.02}


def test_named_points_read(tmp_path):
    [point] = between.read_named(named_file(tmp_path, [NAMED]))
    assert point["edge"] == "fall"


@pytest.mark.parametrize("points, message", [
    ([{key: value for key, value in NAMED.items() if key != "index_2"}], "garbled"),
    ([{**NAMED, "table": "cell_slow"}], "unknown table"),
    ([{**NAMED, "index_1": "fast"}], "garbled"),
    ([NAMED, NAMED], "given twice")])
def test_garbled_named_points_fail(tmp_path, points, message):
    with pytest.raises(BetweenError, match=message):
        between.read_named(named_file(tmp_path, points))


def test_named_points_missing_or_not_json_fail(tmp_path):
    with pytest.raises(BetweenError, match="not found"):
        between.read_named(tmp_path / "none.json")
    path = tmp_path / "broken.json"
    path.write_text('{"points": [')
    with pytest.raises(BetweenError, match="garbled"):
        between.read_named(path)


def test_named_point_goes_to_its_arc_and_a_stray_one_fails():
    plan = plan_of()
    between.attach_named([plan], "sky130_fd_sc_hd__inv_8", "plain", [NAMED])
    assert plan.named == [NAMED]
    between.attach_named([plan_of()], "sky130_fd_sc_hd__inv_8", "extracted", [NAMED])
    between.attach_named([plan_of()], "sky130_fd_sc_hd__inv_8", "plain", [NAMED], pins=["B"])
    with pytest.raises(BetweenError, match="0 arcs"):
        between.attach_named([plan_of()], "sky130_fd_sc_hd__inv_8", "plain", [{**NAMED, "related_pin": "B"}])


def test_named_point_takes_every_state_of_its_edge():
    plan = filled(plan_of(states=2))
    plan.named.append({**NAMED, "edge": "fall"})
    assert {(edge, s) for edge, s, x, y in between.wanted(plan, PS, BOUND) if (x, y) == (0.2, 0.02) and edge == "fall"} \
        == \
        {("fall", 0), ("fall", 1)}
    plan.between["fall"][(0.2, 0.02)] = {0: (0.020, 0.05, 0), 1: (0.026, 0.05, 1)}
    [found] = between.named_errors(plan, PS, BOUND)
    assert found["state"] == 1 and found["measured"] == 0.026


def test_disable_arcs_take_the_table_bound_and_others_signoffs():
    limits = {"table": {"error_pct": 4.0, "floor_ps": 1.0}}
    signoff_limits = {"limits": {"arc_error_pct": 5.0, "arc_error_ps": 2.0}}
    bound_of = between.bounds("plain", limits, signoff_limits)
    assert bound_of("three_state_disable") == Bound(4.0, 1.0)
    assert bound_of("combinational") == Bound(5.0, 2.0)
    with pytest.raises(Exception, match="arc_error_ps"):
        between.bounds("plain", limits, {"limits": {"arc_error_pct": 5.0}})


def test_a_named_miss_splits_the_cell_it_lies_in():
    plan = filled(plan_of(slews=[0.1, 0.2, 0.4], loads=[0.01, 0.02, 0.04]),
                  corners={(x, y): 0.01 + x / 10 + y for x in (0.1, 0.2, 0.4) for y in (0.01, 0.02, 0.04)})
    plan.named.append({**NAMED, "index_1": 0.3, "index_2": 0.03, "edge": "fall"})
    plan.between["fall"][(0.3, 0.03)] = {0: (0.08, 0.05, 0)}
    [found] = between.named_errors(plan, PS, BOUND)
    assert (found["interval"], found["load_interval"]) == (1, 1)
    added = between.splits(plan, [found])
    assert [(entry["axis"], entry["value"]) for entry in added] == [("slew", 0.282843), ("load", 0.0282843)]


def test_points_across_an_interval_by_hand():
    assert between.across(0.86, 1.5) == [1.02, 1.13578, 1.34]
    assert between.across(0.1, 0.4) == [0.175, 0.2, 0.325]


def test_quarter_points_leave_the_middle_out():
    points = between.quarter_points(plan_of(), 0, 0)
    assert len(points) == len(set(points)) == 8
    assert (0.2, 0.02) not in points
    assert (0.175, 0.0325) in points and (0.325, 0.0175) in points


@pytest.mark.parametrize("ratios, near", [([0.5], False), ([0.5001], True), ([0.2, 0.5001], True),
                                          ([0.5001, 0.2], True), ([0.49, 0.3], False)])
def test_near_the_bound_just_inside_and_past(ratios, near):
    assert between.near([{"ratio": ratio} for ratio in ratios]) is near


def middle_at(plan, ratio, states=(0,)):
    """The middle of the one grid cell simulated with cell_fall and cell_rise off by `ratio` of the 2 ps
    floor, the table early; 21.111 ps is the bilinear value there (u = v = 1/3)."""
    for edge in ("rise", "fall"):
        measured = 0.0211111 + ratio * 0.002
        plan.between[edge][(0.2, 0.02)] = {s: (measured, 0.02 + 0.0211111, s) for s in states}


@pytest.mark.parametrize("ratio, asked", [(0.49, False), (0.51, True)])
def test_only_a_middle_near_the_bound_asks_for_its_quarter_points(ratio, asked):
    plan = filled(plan_of(states=3), chosen={(0.4, 0.01): 2})
    middle_at(plan, ratio, states=(0, 2))
    wanted = between.wanted(plan, PS, BOUND)
    expected = [(edge, s, x, y) for edge in ("rise", "fall") for x, y in between.quarter_points(plan, 0, 0)
                for s in (0, 2)]
    assert sorted(wanted) == (sorted(expected) if asked else [])


def test_a_quarter_point_miss_splits_a_cell_whose_middle_holds():
    plan = filled(plan_of())
    middle_at(plan, 0.9)
    for edge in ("rise", "fall"):
        exact(plan, edge, between.quarter_points(plan, 0, 0), [0])
    # a quarter of the way in slew, three quarters in load: 3/16 10 + 9/16 20 + 1/16 30 + 3/16 50 ps
    plan.between["fall"][(0.175, 0.0325)] = {0: (0.028, 0.02 + 0.024375, 0)}
    found = between.errors(plan, PS, BOUND)
    worst = max(found, key=lambda entry: entry["ratio"])
    assert (worst["point"], worst["table"], worst["index_1"], worst["index_2"]) == \
        ("quarter", "cell_fall", 0.175, 0.0325)
    assert worst["table_value"] == pytest.approx(0.024375, abs=1e-7)
    assert worst["ps"] == pytest.approx(-3.625, abs=1e-3)
    assert worst["ratio"] == pytest.approx(1.8125, abs=1e-3)
    middle = [entry for entry in found if entry["point"] == "middle" and entry["table"] == "cell_fall"]
    assert middle[0]["ratio"] == pytest.approx(0.9, abs=1e-3)
    added = between.splits(plan, found)
    assert [(entry["axis"], entry["value"], entry["ratio"]) for entry in added] == \
        [("slew", 0.2, worst["ratio"]), ("load", 0.02, worst["ratio"])]
    summary = between.summary(found, [])
    assert (summary["middles"], summary["quartered"]) == (1, 2)
    assert summary["worst"]["cell_fall"]["point"] == "quarter"


def test_a_quarter_point_not_simulated_fails():
    plan = filled(plan_of())
    middle_at(plan, 0.9)
    for edge in ("rise", "fall"):
        exact(plan, edge, between.quarter_points(plan, 0, 0)[1:], [0])
    with pytest.raises(BetweenError, match="no simulation of state 0 at 0.175, 0.0175"):
        between.errors(plan, PS, BOUND)


def test_a_middle_not_simulated_fails():
    with pytest.raises(BetweenError, match="no simulation of state 0 at 0.2, 0.02"):
        between.errors(filled(plan_of()), PS, BOUND)
