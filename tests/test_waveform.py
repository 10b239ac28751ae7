import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from vane_load.ceff import charge_ceff
from vane_load.waveform import (Levels, Pwl, RcResponse, Sampled, WaveformError, crossing, far_end, far_figures,
                                fit_thevenin, measure, ramp, ramp_rc_crossing, retime, source_into_pi,
                                through_crossings)

LEVELS = Levels(0.2, 0.5, 0.8, 1.0)


def test_closed_form_against_integration():
    # unit ramp of full swing 0.3 ns into C1 = 10 fF, R = 2 kohm, C2 = 40 fF (tau 0.08 ns), up to 0.15 ns
    c1, r, c2, full_swing, t = 0.010, 2.0, 0.040, 0.3, 0.15

    def far(time, v2):
        return [(time / full_swing - v2[0]) / (r * c2)]

    v2 = solve_ivp(far, (0.0, t), [0.0], rtol=1e-11, atol=1e-14).y[0, -1]
    charge = c1 * t / full_swing + c2 * v2
    assert charge_ceff(c1, r * c2, c2, t) == pytest.approx(charge / (t / full_swing), rel=1e-6)


def test_zero_and_large_resistance():
    assert charge_ceff(0.01, 0.0, 0.04, 0.1) == pytest.approx(0.05)
    assert charge_ceff(0.01, 1e6, 0.04, 0.1) == pytest.approx(0.01, rel=1e-6)


def test_ramp_crossings():
    assert ramp_rc_crossing(0.5, 0.0) == 0.5
    # an exponential of time constant rho delayed by half the ramp, for rho much longer than the ramp
    assert ramp_rc_crossing(0.5, 1e3) == pytest.approx(1e3 * math.log(2) + 0.5, rel=1e-6)


def test_response_of_ramp_through_rc():
    near = ramp(0.5, 1.0, 0.5)
    t_delay, _ = measure(far_end(near, 0.3), LEVELS)
    assert t_delay == pytest.approx(near.times[0] + ramp_rc_crossing(0.5, 0.3), abs=1e-12)


def test_far_end_of_zero_resistance_is_the_near_end():
    near = ramp(0.1, 0.2, 0.5)
    assert measure(far_end(near, 0.0), LEVELS) == pytest.approx(measure(far_end(near, 1e-9), LEVELS), rel=1e-6)


def test_pi_at_zero_resistance_is_one_capacitor():
    source = Pwl([0.0, 0.1], [0.0, 1.0])
    near, far = source_into_pi(source, 2.0, 0.01, 0.0, 0.03)
    lumped, _ = source_into_pi(source, 2.0, 0.04, 0.0, 0.0)
    assert measure(near, LEVELS) == pytest.approx(measure(lumped, LEVELS))
    assert measure(far, LEVELS) == pytest.approx(measure(lumped, LEVELS))


def test_fit_reproduces_the_table_at_ceff():
    delay, slew, slope, ceff = 0.08, 0.12, 1.1, 0.05
    source = fit_thevenin(delay, slew, slope, ceff, LEVELS)
    assert source.rd == pytest.approx(slope / math.log(4.0))
    near, _ = source_into_pi(source.source(), source.rd, ceff, 0.0, 0.0)
    assert measure(near, LEVELS) == pytest.approx((delay, slew), rel=1e-7)


def test_fit_without_slew_intercept_fails():
    # the slew of 0.05 is not above Ceff times its slope (0.06)
    with pytest.raises(WaveformError, match="no ramp behind Rd"):
        fit_thevenin(0.08, 0.05, 1.2, 0.05, LEVELS)
    with pytest.raises(WaveformError, match="does not grow"):
        fit_thevenin(0.08, 0.05, 0.0, 0.05, LEVELS)


def test_falling_levels_count_down():
    class Header:
        slew_lower = {"rise": 10.0, "fall": 30.0}
        slew_upper = {"rise": 90.0, "fall": 70.0}
        output_threshold = {"rise": 50.0, "fall": 40.0}
        slew_derate = 0.5

    from vane_load.waveform import levels
    assert levels(Header, "rise") == Levels(0.1, 0.5, 0.9, 0.5)
    falling = levels(Header, "fall")
    assert (falling.first, falling.delay, falling.second) == pytest.approx((0.3, 0.6, 0.7))
    assert levels(Header, "fall").table_slew(1.0, 1.2) == pytest.approx(0.4)


def test_crossing_errors():
    flat = far_end(Pwl([0.0, 1.0], [0.0, 1.0]), 0.1)
    with pytest.raises(WaveformError, match="never reaches"):
        crossing(flat, 1.5)
    with pytest.raises(WaveformError, match="increasing time"):
        through_crossings([0.2, 0.1, 0.3], [0.2, 0.5, 0.8])
    with pytest.raises(WaveformError, match="monotonically"):
        Pwl([0.0, 1.0], [0.0, 0.9])


def test_through_crossings_extends_to_the_rails():
    waveform = through_crossings([1.0, 2.0, 4.0], [0.2, 0.5, 0.8])
    assert waveform.times.tolist() == pytest.approx([1.0 - 0.2 / 0.3, 1.0, 2.0, 4.0, 4.0 + 0.2 / 0.15])
    assert np.interp(3.0, waveform.times, waveform.values) == pytest.approx(0.65)


# a made-up near end: flat, a Miller dip below the rail, then a ramp that overshoots and settles
NEAR = Sampled([0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 9.0, 12.0], [0.0, -0.05, 0.1, 0.5, 0.9, 1.04, 1.0, 1.0])
LEVELS_20_50_80 = [0.2, 0.5, 0.8]


def test_retime_moves_each_crossing_to_its_target():
    own = [NEAR.crossing(level) for level in LEVELS_20_50_80]
    assert own == pytest.approx([2.25, 3.0, 3.75])
    moved = retime(NEAR, LEVELS_20_50_80, [5.0, 5.5, 7.5])
    assert [moved.crossing(level) for level in LEVELS_20_50_80] == pytest.approx([5.0, 5.5, 7.5], abs=1e-12)

    # the head before the first crossing and the tail after the last keep their own time scale
    assert moved.times[0] == pytest.approx(0.0 + 5.0 - 2.25)
    assert moved.times[-1] - moved.times[-2] == pytest.approx(3.0)
    assert np.min(moved.values) == pytest.approx(-0.05) and np.max(moved.values) == pytest.approx(1.04)


@pytest.mark.parametrize("targets", [[7.5, 5.5, 5.0], [5.0, 7.5, 5.5]])
def test_retime_refuses_crossings_out_of_order(targets):
    with pytest.raises(WaveformError, match="target crossings are not in increasing time"):
        retime(NEAR, LEVELS_20_50_80, targets)


def test_retime_refuses_swapped_levels():
    with pytest.raises(WaveformError, match="not in increasing order"):
        retime(NEAR, [0.8, 0.5, 0.2], [5.0, 5.5, 7.5])


def test_a_sampled_waveform_that_never_crosses_fails():
    with pytest.raises(WaveformError, match="never reaches 0.8"):
        Sampled([0.0, 1.0, 2.0], [0.0, 0.5, 0.7]).crossing(0.8)
    with pytest.raises(WaveformError, match="not in increasing time"):
        Sampled([0.0, 1.0, 1.0], [0.0, 0.5, 1.0])


@pytest.mark.parametrize("tau", [0.05, 0.3, 2.0])
def test_far_end_of_a_saturated_ramp_against_the_closed_form(tau):
    # unit ramp of full swing 0.4 starting at 1.0, flat before and after
    near = Sampled([0.0, 1.0, 1.4, 3.0], [0.0, 0.0, 1.0, 1.0])
    t_delay, slew = far_figures(near, tau, LEVELS)
    rho = tau / 0.4
    expected = [1.0 + 0.4 * ramp_rc_crossing(level, rho) for level in (0.2, 0.5, 0.8)]
    assert t_delay == pytest.approx(expected[1], rel=1e-9)
    assert slew == pytest.approx(expected[2] - expected[0], rel=1e-9)

    # twice R or C2 lies far outside the tolerance above
    doubled, _ = far_figures(near, 2 * tau, LEVELS)
    assert doubled != pytest.approx(expected[1], rel=1e-3)


def test_far_end_with_no_wire_is_the_near_end():
    near = Sampled([0.0, 1.0, 1.4, 3.0], [0.0, 0.0, 1.0, 1.0])
    assert far_figures(near, 0.0, LEVELS) == pytest.approx((1.2, 0.24))


def test_far_end_crossing_after_the_last_sample():
    # the near end stops at 0.9 of the swing before the far end reaches it; the tail relaxes towards 0.9
    near = Sampled([0.0, 1.0, 1.1], [0.0, 0.0, 0.9])
    response = RcResponse(near, 1.0)
    t = response.crossing(0.8)
    assert response.values[-1] < 0.8
    assert 0.9 - (0.9 - response.values[-1]) * math.exp(-(t - 1.1)) == pytest.approx(0.8, rel=1e-12)
    with pytest.raises(WaveformError, match="never reaches 0.95"):
        response.crossing(0.95)
