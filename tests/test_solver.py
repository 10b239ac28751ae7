import numpy as np
import pytest

from vane_load.solver import DriverTable, SolverError, crossings, graded_axis, solve
from vane_load.waveform import crossing, ramp, source_into_pi

AXIS = np.linspace(-0.5, 2.3, 73)
CAP_AXIS = np.linspace(-0.5, 2.3, 25)
RD = 2000.0
CO = 2e-15


def resistor_table(cm=0.0):
    """A driver that is a 2 kohm resistor from the gate net to the output, with fixed Co and Cm."""
    vd, vo = np.meshgrid(AXIS, AXIS, indexing="ij")
    return DriverTable(AXIS, (vd - vo) / RD, CAP_AXIS, np.full((25, 25), cm), np.full((25, 25), CO))


def ramp_drive(times, start=20e-12, rise=100e-12):
    return np.interp(times, [0.0, start, start + rise, 1.0], [0.0, 0.0, 1.8, 1.8])


@pytest.mark.parametrize("c1, r, c2", [(50e-15, 1000.0, 200e-15), (20e-15, 0.0, 30e-15), (100e-15, 400.0, 10e-15)])
def test_resistor_driver_against_exact_response(c1, r, c2):
    """Against the exact modal response of a ramp behind Rd into the same pi (ps, kohm, fF)."""
    t_near = np.array([120e-12 + 8 * RD * (c1 + c2 + CO)])
    t_end = t_near + 12 * (RD * (c1 + c2 + CO) + r * c2)
    times = graded_axis(t_near, t_end)
    near, far, failures = solve([resistor_table()], [0], times, ramp_drive(times), [c1], [r], [c2], [0.0])
    assert failures == {}
    exact_near, exact_far = source_into_pi(ramp(70.0, 100.0, 0.5), RD / 1000, c1 * 1e15 + CO * 1e15, r / 1000,
                                           c2 * 1e15)
    for wave, exact in ((near, exact_near), (far, exact_far)):
        for level in (0.2, 0.5, 0.8):
            found = crossings(times, wave, 1.8 * level, True)[0] * 1e12
            assert found == pytest.approx(crossing(exact, level), abs=0.02)


def test_miller_current_moves_the_output_by_the_capacitance_ratio():
    """With no current, a ramp of Vd moves Vo by Cm / (C1 + Co) of its swing, as the near-end equation gives."""
    vd, _ = np.meshgrid(AXIS, AXIS, indexing="ij")
    table = DriverTable(AXIS, np.zeros_like(vd), CAP_AXIS, np.full((25, 25), 1e-15), np.full((25, 25), 1e-15))
    times = graded_axis(np.array([200e-12]), np.array([400e-12]))
    near, _, failures = solve([table], [0], times, ramp_drive(times), [2e-15], [0.0], [0.0], [0.0])
    assert failures == {}
    assert near[0, -1] == pytest.approx(1.8 * 1e-15 / 3e-15, rel=1e-6)


def test_leaving_the_table_stops_that_circuit_only():
    vd, _ = np.meshgrid(AXIS, AXIS, indexing="ij")
    kick = DriverTable(AXIS, np.zeros_like(vd), CAP_AXIS, np.full((25, 25), 5e-15), np.full((25, 25), 1e-15))
    times = graded_axis(np.array([200e-12, 200e-12]), np.array([400e-12, 400e-12]))
    drive = np.vstack([ramp_drive(times[0]), ramp_drive(times[1])])

    # 5 fF of Miller charge into 1 fF lifts the first circuit past 2.3 V; 100 fF holds the second
    near, _, failures = solve([kick], [0, 0], times, drive, [0.0, 100e-15], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])
    assert list(failures) == [0]
    assert "leaves the driver table" in failures[0]
    assert near[1, -1] == pytest.approx(1.8 * 5 / 101, rel=1e-6)


def test_solved_tables_must_share_axes():
    other = DriverTable(np.linspace(0.0, 1.8, 73), np.zeros((73, 73)), CAP_AXIS, np.zeros((25, 25)),
                        np.zeros((25, 25)))
    times = graded_axis(np.array([1e-10, 1e-10]), np.array([2e-10, 2e-10]))
    with pytest.raises(SolverError, match="share their axes"):
        solve([resistor_table(), other], [0, 1], times, np.zeros_like(times), [1e-15] * 2, [0.0] * 2, [0.0] * 2,
              [0.0] * 2)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.update(current=np.zeros((72, 73))), "is not 73 by 73"),
    (lambda table: table.update(voltages=np.r_[AXIS[:-1], 2.5]), "uniform and increasing"),
    (lambda table: table["output"].__setitem__((3, 4), np.nan), "not finite"),
])
def test_garbled_table_fails(change, message):
    vd, vo = np.meshgrid(AXIS, AXIS, indexing="ij")
    fields = {"voltages": AXIS, "current": (vd - vo) / RD, "cap_voltages": CAP_AXIS,
              "miller": np.zeros((25, 25)), "output": np.full((25, 25), CO)}
    change(fields)
    with pytest.raises(SolverError, match=message):
        DriverTable(**fields)


def test_graded_axis_is_uniform_then_grows_to_the_end():
    times = graded_axis(np.array([1e-10]), np.array([5e-9]), near_steps=100, tail_steps=100)[0]
    steps = np.diff(times)
    assert len(times) == 201
    assert times[100] == pytest.approx(1e-10)
    assert times[-1] == pytest.approx(5e-9)
    assert np.allclose(steps[:100], 1e-12)
    assert steps[100] == pytest.approx(1e-12, rel=0.05)
    assert np.all(np.diff(steps[100:]) > 0)


def test_crossings_interpolate_and_mark_a_missing_pass():
    times = np.array([[0.0, 1.0, 2.0], [0.0, 1.0, 2.0]])
    waves = np.array([[0.0, 1.0, 2.0], [0.0, 0.2, 0.4]])
    found = crossings(times, waves, 0.5, True)
    assert found[0] == pytest.approx(0.5)
    assert np.isnan(found[1])
    assert crossings(times[:1], 2.0 - waves[:1], 1.5, False)[0] == pytest.approx(0.5)
