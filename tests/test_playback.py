import numpy as np
import pytest

from vane_load.playback import LEVELS, play_back
from vane_load.runner import RunError
from vane_load.solver import DriverTable, crossings, graded_axis, solve

pytestmark = pytest.mark.ngspice

VDD = 1.8
AXIS = np.linspace(-0.5, 2.3, 73)
CAP_AXIS = np.linspace(-0.5, 2.3, 25)
START = 20e-12
RAMP = 60e-12
PI = (5e-15, 3000.0, 10e-15)
LUMPED = (8e-15, 0.0, 7e-15)
WINDOW = (300e-12, 1e-9)
VOLTS = {"rise": (0.36, 0.9, 1.44), "fall": (1.44, 0.9, 0.36)}
TOLERANCE = 0.01


def square_law(gate, drain, k, threshold=0.45):
    """Drain current of a square-law device with its source on the rail; it reverses with the drain."""
    overdrive = np.maximum(gate - threshold, 0.0)
    vds = np.clip(drain, -overdrive, overdrive)
    return k * (2 * overdrive * vds - vds * np.abs(vds))


def inverter_stage(miller_scale=1.0):
    """An inverter whose pull-down is twice its pull-up, so the two output edges differ."""
    vd, vo = np.meshgrid(AXIS, AXIS, indexing="ij")
    current = square_law(VDD - vd, VDD - vo, 150e-6) - square_law(vd, vo, 300e-6)
    cd, co = np.meshgrid(CAP_AXIS, CAP_AXIS, indexing="ij")
    miller = miller_scale * 0.6e-15 * (1 + 0.4 * cd / VDD) * (1 - 0.2 * co / VDD)
    output = 2e-15 * (1.5 - 0.5 * np.tanh((co - 0.9) / 0.4)) + 0.2e-15 * cd
    return DriverTable(AXIS, current, CAP_AXIS, miller, output)


def drive(edge):
    """Gate-net ramp of an inverter for the given output edge."""
    first, last = (VDD, 0.0) if edge == "rise" else (0.0, VDD)
    return np.array([0.0, START, START + RAMP]), np.array([first, first, last])


def start_of(edge):
    return 0.0 if edge == "rise" else VDD


def solved(table, edge, loads=(PI,)):
    count = len(loads)
    times = graded_axis(np.full(count, WINDOW[0]), np.full(count, WINDOW[1]))
    vd = np.interp(times, *drive(edge))
    c1, r, c2 = (list(column) for column in zip(*loads))
    near, far, failures = solve([table], [0] * count, times, vd, c1, r, c2, [start_of(edge)] * count)
    assert failures == {}
    ends = {}
    for end, waves in (("near", near), ("far", far)):
        ends[end] = {name: crossings(times, waves, level, edge == "rise")
                     for name, level in zip(LEVELS, VOLTS[edge])}
    return [{end: {name: float(t[k]) for name, t in ends[end].items()} for end in ends} for k in range(count)]


def played(table, edge, tmp_path, loads=(PI,)):
    return play_back(table, drive(edge), list(loads), start_of(edge), edge, VOLTS[edge], WINDOW,
                     tmp_path / "runs", tmp_path / "cache")


def figures(crossed):
    """Delay from the gate ramp's midpoint and slew between the first and second levels, at both ends."""
    t_input = START + RAMP / 2
    result = {}
    for end, t in crossed.items():
        result[f"{end}_delay"] = t["delay"] - t_input
        result[f"{end}_slew"] = t["second"] - t["first"]
    return result


def worst_mismatch(reference, other):
    reference = figures(reference)
    other = figures(other)
    return max(abs(other[name] / reference[name] - 1) for name in reference)


@pytest.fixture(scope="module")
def rising():
    return solved(inverter_stage(), "rise")[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_playback_agrees_with_the_solver(edge, tmp_path):
    references = solved(inverter_stage(), edge, (PI, LUMPED))
    found = figures(references[0])
    assert found["far_delay"] > found["near_delay"] * 1.2
    playbacks = played(inverter_stage(), edge, tmp_path, (PI, LUMPED))
    for reference, playback in zip(references, playbacks):
        assert worst_mismatch(reference, playback) < TOLERANCE


def test_doubled_miller_capacitance_misses(rising, tmp_path):
    assert worst_mismatch(rising, played(inverter_stage(miller_scale=2.0), "rise", tmp_path)[0]) > TOLERANCE


def test_swapped_edge_misses(rising, tmp_path):
    assert worst_mismatch(rising, played(inverter_stage(), "fall", tmp_path)[0]) > TOLERANCE


def test_gate_net_outside_the_table_fails(tmp_path):
    times, values = drive("rise")
    with pytest.raises(RunError, match=r"v\(d\) leaves the driver table"):
        play_back(inverter_stage(), (times, values + 0.55), [PI], 0.0, "rise", VOLTS["rise"], WINDOW,
                  tmp_path / "runs", tmp_path / "cache")
