import pytest

from vane_load import characterise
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
    with pytest.raises(CharacteriseError):
        slowest([])


def test_state_spread_takes_the_widest_point_in_either_order():
    plan = characterise.ArcPlan(arc=None, states=[{}, {}], slews=[0.01, 0.1], loads=[0.001, 0.01])
    narrow = [(0.100, 0.05, 0), (0.104, 0.04, 1)]
    wide = [(0.300, 0.09, 0), (0.250, 0.08, 1)]
    for points in ({(0, 1): narrow, (1, 0): wide}, {(1, 0): wide, (0, 1): narrow}):
        spread = characterise.state_spread(points, plan)
        assert spread["spread"] == pytest.approx(0.05, rel=1e-9)
        assert (spread["index_1"], spread["index_2"]) == (0.1, 0.001)
        assert spread["delay_by_state"] == [0.3, 0.25]
