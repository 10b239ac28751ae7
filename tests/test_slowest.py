import pytest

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
