import numpy as np
import pytest

from vane_load.driver import mixed_drive
from vane_load.driver_tables import Drive
from vane_load.recordings import ITERATIONS, TOLERANCE, Iteration, Mix, MixError, interpolate, mix_at, settle

# two made-up gate-net waveforms whose samples all differ, recorded into 2 fF and 8 fF
TIMES = np.array([0.0, 1.0, 2.0, 3.0])
LIGHT = np.array([1.7, 1.3, 0.8, 0.1])
HEAVY = np.array([1.6, 1.1, 0.5, 0.05])


@pytest.mark.parametrize("recordings", [[(2.0, LIGHT), (8.0, HEAVY)], [(8.0, HEAVY), (2.0, LIGHT)]])
def test_interpolation_in_log_c_between_two_recordings(recordings):
    # 4 fF is half way from 2 to 8 fF in log C: w = ln(4 / 2) / ln(8 / 2) = 0.5
    assert interpolate(recordings, 4.0) == pytest.approx([1.65, 1.2, 0.65, 0.075])
    # 3 fF: w = ln 1.5 / ln 4 = 0.29248
    w = np.log(1.5) / np.log(4.0)
    assert w == pytest.approx(0.29248, abs=1e-5)
    assert interpolate(recordings, 3.0) == pytest.approx([1.7 - 0.1 * w, 1.3 - 0.2 * w, 0.8 - 0.3 * w, 0.1 - 0.05 * w])
    # at each end the recording itself, and just outside the nearest one
    assert interpolate(recordings, 2.0) == pytest.approx(LIGHT)
    assert interpolate(recordings, 8.0) == pytest.approx(HEAVY)
    assert interpolate(recordings, 1.99) == pytest.approx(LIGHT)
    assert interpolate(recordings, 8.01) == pytest.approx(HEAVY)


def test_mix_of_three_recordings_picks_the_bracketing_pair():
    loads = [1.0, 4.0, 16.0]
    assert mix_at(loads, 2.0) == Mix(0, pytest.approx(0.5), 2.0)
    assert mix_at(loads, 8.0) == Mix(1, pytest.approx(0.5), 8.0)
    assert mix_at(loads, 4.0).shares() == [(1, 1.0)]
    assert mix_at(loads, 0.0).shares() == [(0, 1.0)]
    assert mix_at(loads, 20.0).shares() == [(2, 1.0)]
    with pytest.raises(MixError, match="not in increasing order"):
        mix_at([4.0, 1.0, 16.0], 2.0)
    with pytest.raises(MixError, match="not positive numbers"):
        mix_at([0.0, 4.0], 2.0)
    with pytest.raises(MixError, match="not a number"):
        mix_at(loads, float("nan"))


def test_mixed_drive_blends_the_samples():
    drives = [Drive(TIMES, LIGHT, 0.5, 3.0, 2e-15), Drive(TIMES, HEAVY, 0.5, 3.0, 8e-15)]
    drive = mixed_drive(drives, mix_at([2.0, 8.0], 4.0), 1.8)
    assert drive.values == pytest.approx([1.65, 1.2, 0.65, 0.075])
    assert drive.t_input == 0.5 and drive.load is None


def test_iteration_stops_within_its_count():
    # C_delay = 0.5 C + 3 on the recordings 2, 4 and 8 fF has its fixed point at 6 fF
    mix, count = settle([2.0, 4.0, 8.0], lambda mix: 0.5 * mix.load + 3.0)
    assert mix.load == pytest.approx(6.0, rel=2 * TOLERANCE)
    assert 1 < count < ITERATIONS
    # a start on the fixed point stops at the first solve
    mix, count = settle([2.0, 6.0, 8.0], lambda mix: 0.5 * mix.load + 3.0)
    assert (mix.load, count) == (6.0, 1)


def test_iteration_that_does_not_settle_is_reported():
    # C_delay jumps between 2 and 8 fF as the mix crosses 5 fF
    with pytest.raises(MixError, match=r"did not settle within 20 iterations \(last iterates 8, 2, 8, 2\)"):
        settle([2.0, 4.0, 8.0], lambda mix: 8.0 if mix.load < 5.0 else 2.0)


@pytest.mark.parametrize("move, stops", [(0.0099, True), (0.0101, False)])
def test_tolerance_on_either_side(move, stops):
    iteration = Iteration([2.0, 4.0, 8.0])
    iteration.feed(4.0 * (1 + move))
    assert iteration.done == stops


@pytest.mark.parametrize("limit, settles", [(3, True), (2, False)])
def test_count_limit_on_either_side(limit, settles):
    # from 4 fF: 5, then 5.5, then 5.52 (within 1% of 5.5) settles at the third solve
    answers = iter([5.0, 5.5, 5.52])
    iteration = Iteration([2.0, 4.0, 8.0], iterations=limit)
    try:
        while not iteration.done:
            iteration.feed(next(answers))
    except MixError as error:
        assert not settles and f"within {limit} iterations" in str(error)
        return
    assert settles and iteration.count == 3


def test_garbled_inputs_fail():
    with pytest.raises(MixError, match="not a number"):
        Iteration([2.0, 4.0]).feed(float("nan"))
    with pytest.raises(MixError, match="iteration count 0"):
        Iteration([2.0, 4.0], iterations=0)
    with pytest.raises(MixError, match="two recordings of one load"):
        interpolate([(2.0, LIGHT), (2.0, HEAVY)], 3.0)
    with pytest.raises(MixError, match="samples"):
        interpolate([(2.0, LIGHT), (8.0, HEAVY[:3])], 3.0)
