import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from vane_load.ceff import PREDICTIONS, TableModel, charge_ceff, iterate_ceff, predict
from vane_load.liberty import Table
from vane_load.loads import PiLoad
from vane_load.waveform import Pwl, Sampled, far_end, levels, measure

HEADER = SimpleNamespace(slew_lower={"rise": 20.0, "fall": 20.0}, slew_upper={"rise": 80.0, "fall": 80.0},
                         output_threshold={"rise": 50.0, "fall": 50.0}, slew_derate=1.0)
SETTINGS = (1e-4, 50)


def linear_tables(delay=(0.01, 2.0), slew=(0.02, 3.0), fall_scale=1.0):
    """Tables that are exactly D = d0 + d1 C and S = s0 + s1 C at every input slew (ns, pF)."""
    slews = np.array([0.01, 0.1, 1.0])
    loads = np.array([0.0, 0.05, 0.1, 0.2])

    def table(intercept, slope, scale):
        return Table(slews, loads, scale * (intercept + slope * np.tile(loads, (3, 1))))

    return {"cell_rise": table(*delay, 1.0), "rise_transition": table(*slew, 1.0),
            "cell_fall": table(*delay, fall_scale), "fall_transition": table(*slew, fall_scale)}


def corner_table():
    """A 3 by 4 table whose entries, corners included, all differ."""
    return Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.05, 0.2],
                 [[0.010, 0.020, 0.050, 0.160],
                  [0.030, 0.045, 0.085, 0.210],
                  [0.150, 0.170, 0.230, 0.400]])


def test_per_threshold_crossing_against_hand_calculation():
    # D = 0.01 + 2 C and S = 0.02 + 3 C; C1 = 10 fF, R = 1 kohm, C2 = 20 fF, so tau = 0.02 ns
    model = TableModel(linear_tables(), "rise", HEADER)
    load = PiLoad("x", "grid", 0.1, 0.01, 1.0, 0.02)

    def fixed_point(level):
        def residual(c):
            t = level * (0.02 + 3.0 * c) / 0.6
            return 0.01 + 0.02 * (1 - 0.02 / t * (1 - math.exp(-t / 0.02))) - c
        return brentq(residual, 0.01, 0.03, xtol=1e-15)

    # the fixed point in numbers: C = 18.657 fF gives S = 75.97 ps, a 126.6 ps ramp, t = 25.32 ps = 1.266 tau,
    # and 10 fF + 20 fF (1 - 0.790 (1 - exp(-1.266))) = 18.657 fF; t20 = 47.31 ps - 0.5 S = 9.33 ps
    c_first = fixed_point(0.2)
    t_first = 0.01 + 2.0 * c_first - 0.5 * (0.02 + 3.0 * c_first)
    assert c_first == pytest.approx(0.0186574, rel=1e-5)
    assert t_first == pytest.approx(0.00932872, rel=1e-5)

    result = predict("per_threshold", model, load, SETTINGS)
    c_second = fixed_point(0.8)
    t_second = 0.01 + 2.0 * c_second + 0.5 * (0.02 + 3.0 * c_second)
    assert result["ceff_first"] == pytest.approx(c_first, rel=1e-4)
    assert result["near_delay"] == pytest.approx(0.01 + 2.0 * fixed_point(0.5), rel=1e-4)
    assert result["near_slew"] == pytest.approx(t_second - t_first, rel=1e-4)


def test_iteration_limit():
    # a strong slew dependence makes the iteration creep towards its fixed point
    model = TableModel(linear_tables(slew=(0.001, 20.0)), "rise", HEADER)
    load = PiLoad("x", "grid", 0.1, 0.002, 2.0, 0.2)
    needed = iterate_ceff(model, load, 0.5, 1e-4, 1000)
    assert needed.converged and needed.iterations > 3
    assert iterate_ceff(model, load, 0.5, 1e-4, needed.iterations).converged
    short = iterate_ceff(model, load, 0.5, 1e-4, needed.iterations - 1)
    assert not short.converged
    assert len(short.iterates) == 5

    failed = predict("single_ceff", model, load, (1e-4, needed.iterations - 1))
    assert failed["not_converged"] and "last iterates" in failed["failure"]


def test_ceff_lies_between_near_and_total():
    model = TableModel(linear_tables(), "rise", HEADER)
    load = PiLoad("x", "grid", 0.1, 0.01, 1.0, 0.04)
    result = predict("single_ceff", model, load, SETTINGS)
    assert load.c1 < result["ceff"] < load.total
    assert predict("total_c", model, load, SETTINGS)["near_delay"] == pytest.approx(0.01 + 2.0 * 0.05)


def test_zero_resistance_gives_total_capacitance_for_every_method():
    model = TableModel(linear_tables(), "rise", HEADER)
    load = PiLoad("x", "grid", 0.1, 0.01, 0.0, 0.04)
    total = predict("total_c", model, load, SETTINGS)
    for name in ("single_ceff", "per_threshold"):
        result = predict(name, model, load, SETTINGS)
        assert result["near_delay"] == pytest.approx(total["near_delay"], rel=1e-6)
        assert result["near_slew"] == pytest.approx(total["near_slew"], rel=1e-6)


def test_edges_read_their_own_tables():
    tables = linear_tables(fall_scale=0.5)
    load = PiLoad("x", "grid", 0.1, 0.01, 1.0, 0.04)
    rise = predict("total_c", TableModel(tables, "rise", HEADER), load, SETTINGS)
    fall = predict("total_c", TableModel(tables, "fall", HEADER), load, SETTINGS)
    assert fall["near_delay"] == pytest.approx(0.5 * rise["near_delay"])
    assert fall["near_slew"] == pytest.approx(0.5 * rise["near_slew"])


@pytest.mark.parametrize("slew, load, expected", [
    # off the grid in both axes: secant of the 0.01 to 0.05 pF interval at a slew of 0.055 ns
    (0.055, 0.02, ((0.050 + 0.085) / 2 - (0.020 + 0.045) / 2) / 0.04),
    # last interval of both axes
    (0.55, 0.1, ((0.210 + 0.400) / 2 - (0.085 + 0.230) / 2) / 0.15),
    # on a grid load, the interval that starts there
    (0.1, 0.01, (0.085 - 0.045) / 0.04),
])
def test_slew_slope(slew, load, expected):
    tables = {"cell_rise": corner_table(), "rise_transition": corner_table()}
    assert TableModel(tables, "rise", HEADER).slew_slope(slew, load) == pytest.approx(expected)


def test_every_method_is_registered():
    assert sorted(PREDICTIONS) == ["driver_ceff", "driver_waveform", "per_threshold", "single_ceff", "thevenin", "total_c"]


def test_charge_window_must_be_positive():
    from vane_load.ceff import CeffError
    with pytest.raises(CeffError):
        charge_ceff(0.01, 0.1, 0.02, 0.0)


DRIVER = {"ceff": {"first": 0.01, "delay": 0.02, "second": 0.04}, "shape": {"first": 0.3, "second": 0.4},
          "waveform": {"near_delay": 0.5, "near_slew": 0.6, "far_delay": 0.07, "far_slew": 0.09},
          # the model's own near end: a ramp crossing 20%, 50% and 80% at 20, 50 and 80 ps
          "near": Sampled([-0.05, 0.0, 0.1, 0.4], [0.0, 0.0, 1.0, 1.0])}


def test_driver_ceff_against_hand_calculation():
    # D = 0.01 + 2 C and S = 0.02 + 3 C (ns, pF); Ck of 10, 20 and 40 fF with the ladder's shape 0.3 and 0.4
    model = TableModel(linear_tables(), "fall", HEADER)
    load = PiLoad("x", "held_out", 0.1, 0.02, 1.0, 0.03)
    result = predict("driver_ceff", model, load, SETTINGS, DRIVER)

    # delay 10 ps + 40 ps; t_first = 30 ps - 0.3 x 50 ps = 15 ps; t_second = 90 ps + 0.6 x 140 ps = 174 ps
    assert result["near_delay"] == pytest.approx(0.05)
    assert result["near_slew"] == pytest.approx(0.174 - 0.015)

    # fall tables twice the rise ones double the fall delay
    scaled = TableModel(linear_tables(fall_scale=2.0), "fall", HEADER)
    assert predict("driver_ceff", scaled, load, SETTINGS, DRIVER)["near_delay"] == pytest.approx(0.10)


@pytest.mark.parametrize("c1, c2", [(0.02, 0.03), (0.03, 0.02)])
def test_driver_ceff_far_end_against_a_second_calculation(c1, c2):
    # the re-timed near end holds the model's head (20 ps before 20%) and tail (20 ps after 80%) and runs
    # straight through the table's crossings at 15, 50 and 174 ps; its far end through R C2 is solved here
    # again by the modal solution of waveform.Network, with C2 whichever capacitor is given second
    model = TableModel(linear_tables(), "fall", HEADER)
    result = predict("driver_ceff", model, PiLoad("x", "held_out", 0.1, c1, 1.0, c2), SETTINGS, DRIVER)
    near = Pwl([-0.005, 0.015, 0.05, 0.174, 0.194], [0.0, 0.2, 0.5, 0.8, 1.0])
    far_delay, far_slew = measure(far_end(near, 1.0 * c2), levels(HEADER, "fall"))
    assert result["far_delay"] == pytest.approx(far_delay, rel=1e-6)
    assert result["far_slew"] == pytest.approx(far_slew, rel=1e-6)
    other, _ = measure(far_end(near, 1.0 * c1), levels(HEADER, "fall"))
    assert result["far_delay"] != pytest.approx(other, rel=1e-3)


def test_driver_ceff_far_end_needs_the_models_near_end():
    model = TableModel(linear_tables(), "fall", HEADER)
    without = {key: value for key, value in DRIVER.items() if key != "near"}
    result = predict("driver_ceff", model, PiLoad("x", "held_out", 0.1, 0.02, 1.0, 0.03), SETTINGS, without)
    assert result["far_delay"] is None
    assert result["far_failure"] == "the driver stage kept no near-end waveform for this load"


def test_driver_predictions_without_a_model_say_why():
    model = TableModel(linear_tables(), "rise", HEADER)
    load = PiLoad("x", "held_out", 0.1, 0.02, 1.0, 0.03)
    assert predict("driver_ceff", model, load, SETTINGS)["failure"] == "no driver model for this load"
    failed = {"state": None, "failure": "state 1: leaves the driver table"}
    assert predict("driver_ceff", model, load, SETTINGS, failed)["failure"] == "state 1: leaves the driver table"
    assert predict("driver_waveform", model, load, SETTINGS, failed)["failure"] == "state 1: leaves the driver table"
