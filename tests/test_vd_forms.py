import json
from dataclasses import replace

import numpy as np
import pytest

from vane_load.driver import Circuit, effective, solve_figures
from vane_load.driver_tables import Drive
from vane_load.loads import PiLoad
from vane_load.recordings import Iteration, mix_at
from vane_load.stage import open_stage
from vane_load.vd_forms import FormsError, MATCH_SHARE, Point, StateRef, mixed_form, summary_rows, write_report
from tests.test_playback import VDD, inverter_stage

# library units: ns, pF, kohm
SCALES = (1e-9, 1e-12, 1e3)
LADDER = [0.0] + list(0.0001 * 1.25 ** np.arange(39))
RECORDINGS = [0.002, 0.02]
LOAD = PiLoad("g1", "grid", 0.05, 0.003, 3.0, 0.01)
STATE = StateRef(0, "A->Y:negative_unate", 0)


def gate_net(ramp, load):
    """An inverter's gate net falling for a rising output, recorded into `load` pF."""
    return Drive(np.array([0.0, 20e-12, 20e-12 + ramp]), np.array([VDD, VDD, 0.0]), 20e-12 + ramp / 2,
                 20e-12 + ramp, load * 1e-12)


@pytest.fixture(scope="module")
def header():
    return open_stage(["inv_8"], "plain").header


def c_delay_with(drive, header):
    """C_delay of the pi load with one gate-net drive: the ladder and the pi solved once."""
    key = (0, "rise", LOAD.slew)
    circuits = [Circuit(STATE, "rise", LOAD.slew, c * 1e-12, 0.0, 0.0, ("ladder", n)) for n, c in enumerate(LADDER)]
    circuits.append(Circuit(STATE, "rise", LOAD.slew, LOAD.c1 * 1e-12, LOAD.r * 1e3, LOAD.c2 * 1e-12, ("load", "g1")))
    figures = solve_figures(circuits, {0: inverter_stage()}, {key: [drive]}, header, VDD, 1e-9)
    rungs = [figures[(*key, 0, ("ladder", n))] for n in range(len(LADDER))]
    return effective(LADDER, rungs, figures[(*key, 0, ("load", "g1"))])["ceff"]["delay"]


@pytest.fixture(scope="module")
def points(header):
    """Two loads solved together: one whose recordings are the same waveform, one whose heavier
    recording is a slower gate net."""
    same = [gate_net(60e-12, RECORDINGS[0]), gate_net(60e-12, RECORDINGS[1])]
    apart = [gate_net(30e-12, RECORDINGS[0]), gate_net(150e-12, RECORDINGS[1])]
    found = []
    drives = {}
    for n, recorded in enumerate((same, apart)):
        slew = LOAD.slew + n
        drives[(0, "rise", slew)] = recorded
        found.append(Point(STATE.key, replace(LOAD, slew=slew), "rise", STATE, RECORDINGS, LADDER,
                           Iteration(RECORDINGS)))
    mixed_form(found, {0: inverter_stage()}, drives, header, VDD, SCALES)
    for point in found:
        assert point.failure is None and point.iteration.done
    return found, same, apart


def test_identical_recordings_give_the_single_solve(points, header):
    [point, _], same, _ = points
    assert point.result["ceff"]["delay"] == pytest.approx(c_delay_with(same[0], header), rel=1e-9)


def test_the_mixed_form_stops_at_its_own_fixed_point(points, header):
    # at the load the iteration stopped at, a solve with the waveform mixed there gives C_delay back
    # within the 1% tolerance
    [_, point], _, drives = points
    found = point.result["ceff"]["delay"]
    mix = mix_at(RECORDINGS, found)
    assert 0 < mix.weight < 1
    times = np.unique(np.concatenate([drive.times for drive in drives]))
    blended = Drive(times, mix.blend(lambda r: drives[r].at(times)), drives[0].t_input, times[-1])
    assert c_delay_with(blended, header) == pytest.approx(found, rel=0.01)


def row(arc, delay_share, slew_share, cheap_ratio, failure=None, r=6.4):
    figures = {figure: {"cheap": 1.0, "mixed": 1.0, "share": share,
                        "ratio": {"cheap": cheap_ratio, "mixed": 0.1}}
               for figure, share in (("near_delay", delay_share), ("near_slew", slew_share))}
    entry = {"arc": arc, "solves": 2, "r": r, **figures}
    return dict(entry, failure=failure) if failure else entry


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_largest_share_and_worst_error_in_either_order(order):
    rows = [row("A->Y", 0.02, 0.05, 0.3), row("A->Y", 0.04, 0.01, 0.7), row("A->Y", 0.0, 0.0, 0.0, "no value"),
            row("A->Y", 0.09, 0.08, 0.9, r=1.6)]
    below, at = summary_rows([{"cell": "sky130_fd_sc_hd__inv_8", "rows": rows[::order]}])
    assert below[:5] == ["inv_8 A->Y", "R < 6.4", "1", "0.090", "0.080"]
    assert at[:5] == ["inv_8 A->Y", "R = 6.4", "3", "0.040", "0.050"]
    assert at[5] == "+1.0% (0.70)"
    assert at[-2:] == ["2: 2", "1"]


@pytest.mark.parametrize("worst, verdict", [(MATCH_SHARE, "stands"), (MATCH_SHARE + 1e-4, "does not stand")])
def test_the_cheaper_form_stands_up_to_the_share(tmp_path, worst, verdict):
    (tmp_path / "vd_forms").mkdir()
    result = {"cell": "sky130_fd_sc_hd__fa_1", "cpu_s": 1.0, "no_value": [], "rows": [row("A->SUM", worst, 0.01, 0.2)]}
    (tmp_path / "vd_forms" / "plain.grid.json").write_text(json.dumps([result]))
    out = write_report(["plain"], tmp_path, out=tmp_path / "vd_forms.md")
    text = out.read_text()
    assert f"plain, R = 6.4 kohm: the largest difference is {worst:.3f} of the bound, so the cheaper form {verdict}." in text
    assert "\n| arc | R (kohm) | points | share near delay |" in text
    assert "\n| fa_1 A->SUM | R = 6.4 | 1 |" in text


def test_a_missing_kind_fails_with_its_file(tmp_path):
    with pytest.raises(FormsError, match=r"vd_forms/extracted\.grid\.json: not found"):
        write_report(["extracted"], tmp_path, out=tmp_path / "vd_forms.md")
