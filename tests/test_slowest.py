from types import SimpleNamespace

import pytest

from vane_load import characterise
from vane_load import VaneError
from vane_load.characterise import CharacteriseError, slowest

# the slower state has the smaller slew, so a mixed-up tuple shows
FAST = (0.052, 0.031, 0)
SLOW = (0.087, 0.019, 2)


@pytest.mark.parametrize("candidates", [[FAST, SLOW], [SLOW, FAST]])
def test_largest_delay_wins(candidates):
    delay, slew, state = slowest(candidates)
    assert delay == pytest.approx(0.087, rel=1e-12)
    assert slew == pytest.approx(0.019, rel=1e-12)
    assert state == 2


def test_no_candidate():
    with pytest.raises(VaneError, match="no side state"):
        slowest([])


def test_state_spread_takes_the_widest_point_in_either_order():
    narrow = [(0.100, 0.05, 0), (0.104, 0.04, 1)]
    wide = [(0.300, 0.09, 0), (0.250, 0.08, 1)]
    for points in ({(0.01, 0.01): narrow, (0.1, 0.001): wide}, {(0.1, 0.001): wide, (0.01, 0.01): narrow}):
        spread = characterise.state_spread(points)
        assert spread["spread"] == pytest.approx(0.05, rel=1e-9)
        assert (spread["index_1"], spread["index_2"]) == (0.1, 0.001)
        assert spread["delay_by_state"] == [0.3, 0.25]


def disable_plan():
    from vane_load.logic import EdgeSetup
    arc = SimpleNamespace(pin="Z", related_pin="TE_B", timing_type="three_state_disable",
                          timing_sense="positive_unate", key="TE_B->Z:positive_unate")
    edges = {"rise": EdgeSetup("rise", [{"A": 0}, {"A": 0}], 0, 1), "fall": EdgeSetup("rise", [{"A": 1}], 1, 0)}
    return characterise.ArcPlan(arc, edges, [0.1], [0.01])


def assemble_disable(rise_points):
    plan = disable_plan()
    meaning = {("d", f"rise.s{s}"): (plan, "rise", s, 0.1, 0.01) for s in range(2)}
    meaning[("d", "fall.s0")] = (plan, "fall", 0, 0.1, 0.01)
    results = {"d": {"rise.s0": rise_points[0], "rise.s1": rise_points[1], "fall.s0": [1e-10, 1.6e-10, 1.75]}}
    writer = SimpleNamespace(time_scale=1e-9, cap_scale=1e-12, corner=SimpleNamespace(vdd=1.8, __dict__={}))
    header = SimpleNamespace(path="kit.lib", table_slew=lambda low, high: abs(high - low))
    characterise.record("cell", meaning, results, writer.time_scale, header.table_slew, writer.corner.vdd)
    return characterise.assemble("cell", "plain", header, SimpleNamespace(area=1.0), [plan], [], results, writer)


# a disable point is (t_in, t_out, output level before the edge); state 1 is the slower one
EARLY = [1e-10, 1.3e-10, 0.10]
LATE = [1e-10, 1.5e-10, 0.12]


@pytest.mark.parametrize("order", [(EARLY, LATE), (LATE, EARLY)])
def test_disable_arc_keeps_the_slowest_state_and_writes_no_transition(order):
    [arc] = assemble_disable(order)["arcs"]
    assert arc["cell_rise"][0][0] == pytest.approx(0.05, rel=1e-6)
    assert arc["rise_state"][0][0] == order.index(LATE)
    assert arc["cell_fall"][0][0] == pytest.approx(0.06, rel=1e-6)
    assert "rise_transition" not in arc and "fall_transition" not in arc


def test_disable_output_held_nearer_the_pull_rail_fails():
    # the rise point starts low against a pull-up; half of 1.8 V is the limit
    assemble_disable(([1e-10, 1.3e-10, 0.89], LATE))
    with pytest.raises(CharacteriseError, match="starts at 0.91 V, nearer the pull rail"):
        assemble_disable(([1e-10, 1.3e-10, 0.91], LATE))
