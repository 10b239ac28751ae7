import json
from pathlib import Path

from dataclasses import replace

import numpy as np
import pytest

from vane_load.ceff import CeffError, read_driver
from vane_load.driver import StateFigures, effective, ladder_ceff, load_entry, slowest_state
from vane_load.driver_tables import (DriverDeckWriter, DriverError, Waveform, WindowCut, arc_models, arc_states,
                                     check_recording, gate_groups, lengthened, plan_transient, recording_loads)
from vane_load.stage import open_stage
from vane_load.stage_nets import read_subcircuit

LADDER = [1.0, 2.0, 4.0, 8.0]
TIMES = [10.0, 12.0, 16.0, 24.0]


def test_ladder_between_points_and_in_the_last_interval():
    assert ladder_ceff(LADDER, TIMES, 11.0) == (1.5, 0, None)
    assert ladder_ceff(LADDER, TIMES, 14.0) == (3.0, 1, None)
    assert ladder_ceff(LADDER, TIMES, 22.0) == (7.0, 2, None)
    assert ladder_ceff(LADDER, TIMES, 24.0) == (8.0, 2, None)


def test_ladder_flags_a_load_before_and_above():
    value, _, reason = ladder_ceff(LADDER, TIMES, 9.99)
    assert value is None and reason.startswith("before the ladder's earliest crossing")
    value, _, reason = ladder_ceff(LADDER, TIMES, 24.01)
    assert value is None and reason.startswith("above the ladder")


LADDER_5 = [0.0, 1.0, 2.0, 4.0, 8.0]


@pytest.mark.parametrize("times, t, expected", [
    # the lightest rungs cross late; the earliest is rung 2 in one order and rung 3 in the other, and the
    # bracket on the light side of it, which also holds t, is never taken
    ([12.0, 10.5, 10.0, 10.8, 20.0], 10.2, (2.5, 2)),
    ([12.0, 10.0, 10.5, 10.8, 20.0], 10.2, (1.4, 1)),
    ([12.0, 10.8, 10.5, 10.0, 20.0], 10.2, (4.08, 3)),
])
def test_ladder_takes_the_bracket_on_the_heavy_side_of_the_earliest_crossing(times, t, expected):
    value, low, reason = ladder_ceff(LADDER_5, times, t)
    assert reason is None and (value, low) == (pytest.approx(expected[0]), expected[1])


def test_ladder_with_a_dip_gives_no_value_where_no_bracket_holds_the_crossing():
    value, _, reason = ladder_ceff(LADDER_5, [12.0, 10.5, 10.0, 10.8, 20.0], 9.9)
    assert value is None and reason.startswith("before the ladder's earliest crossing (9.9000e+00 s, ladder "
                                               "load 2 at 1.0000e+01 s)")


def test_a_rung_that_failed_voids_only_the_loads_whose_bracket_needs_it():
    nan = float("nan")
    failures = {2: "leaves the driver table at Vo = -0.5042 V"}
    times = [10.0, 11.0, nan, 14.0, 20.0]
    assert ladder_ceff(LADDER_5, times, 10.5, failures) == (0.5, 0, None)
    assert ladder_ceff(LADDER_5, times, 17.0, failures) == (6.0, 3, None)
    value, _, reason = ladder_ceff(LADDER_5, times, 12.0, failures)
    assert value is None and reason == ("its bracket needs ladder load 2, which gave no value: leaves the driver "
                                        "table at Vo = -0.5042 V")


def test_a_failed_lightest_rung_voids_a_load_that_crosses_first():
    nan = float("nan")
    failures = {0: "leaves the driver table", 1: "leaves the driver table"}
    times = [nan, nan, 10.0, 12.0, 20.0]
    assert ladder_ceff(LADDER_5, times, 11.0, failures) == (3.0, 2, None)
    value, _, reason = ladder_ceff(LADDER_5, times, 9.0, failures)
    assert value is None and reason.startswith("its bracket needs ladder load 1")
    value, _, reason = ladder_ceff(LADDER_5, [10.0, 11.0, 12.0, 14.0, nan], 15.0, {4: "did not settle"})
    assert value is None and reason.startswith("its bracket needs ladder load 8")


@pytest.mark.parametrize("delays, chosen", [([0.2, 0.3], 1), ([0.3, 0.2], 0), ([0.2, 0.3, 0.3], 1)])
def test_slowest_state_in_both_orders(delays, chosen):
    assert slowest_state(delays) == chosen


def rung(first, delay, second):
    return {"t": {"first": first, "delay": delay, "second": second}}


def test_effective_capacitances_and_shape_from_the_ladder():
    # each rung's crossings grow with the load; the shape (delay - first) / (second - first) is 0.25 to 0.4
    rungs = [rung(10.0, 11.0, 14.0), rung(12.0, 14.0, 18.0), rung(16.0, 19.0, 24.0), rung(24.0, 28.0, 34.0)]
    load = rung(11.0, 14.0, 24.0)
    result = effective(LADDER, rungs, load)
    assert result["ceff"] == {"first": 1.5, "delay": 2.0, "second": 4.0}
    assert result["shape"]["first"] == pytest.approx(0.25 + 0.5 * (1 / 3 - 0.25))
    assert result["shape"]["second"] == pytest.approx(0.375)
    assert "failure" not in result

    before = effective(LADDER, rungs, rung(9.0, 14.0, 24.0))
    assert before["failure"].startswith("C_first: before the ladder's earliest crossing")

    # a failed heaviest rung leaves C_first and C_delay their values and voids C_second, whose bracket needs it
    rungs[3] = {"failure": "did not settle"}
    broken = effective(LADDER, rungs, rung(11.0, 14.0, 30.0))
    assert broken["ceff"] == {"first": 1.5, "delay": 2.0}
    assert broken["failure"] == "C_second: its bracket needs ladder load 8, which gave no value: did not settle"


def states_of(by_state, rungs):
    """StateFigures of states with one drive each, their rungs from rungs[position]."""
    return [StateFigures([figures], lambda r, n, position=position: rungs[position][n])
            for position, figures in enumerate(by_state)]


def test_load_entry_takes_the_slowest_state_and_reports_failures():
    figures = {"t": {"first": 11.0, "delay": 14.0, "second": 24.0}, "near_delay": 0.02, "near_slew": 0.03,
               "far_delay": 0.04, "far_slew": 0.05}
    slower = dict(figures, near_delay=0.021)
    rungs = {0: [rung(10.0 + n, 11.0 + 2 * n, 14.0 + 4 * n) for n in range(4)],
             1: [rung(10.0, 11.0, 14.0), rung(12.0, 14.0, 18.0), rung(16.0, 19.0, 24.0), rung(24.0, 28.0, 34.0)]}

    # an edge served by states 2 and 5 of its own list
    entry = load_entry([2, 5], states_of([figures, slower], rungs), LADDER)
    assert entry["state"] == 5
    assert entry["waveform"]["near_delay"] == 0.021
    assert entry["ceff"]["delay"] == 2.0
    assert "mix_by_state" not in entry

    failed = load_entry([0, 1], states_of([figures, {"failure": "state 1: leaves the driver table"}], rungs), LADDER)
    assert failed == {"state": None, "failure": "state 1: leaves the driver table"}

    # a failed rung outside every bracket of this load is dropped and named
    rungs[1][3] = {"failure": "leaves the driver table"}
    kept = load_entry([0, 1], states_of([figures, dict(slower, t={"first": 11.0, "delay": 14.0, "second": 18.0})],
                                        rungs), LADDER)
    assert kept["dropped_rungs"] == [3] and kept["ceff"] == {"first": 1.5, "delay": 2.0, "second": 2.0}
    rungs[1][2] = {"failure": "leaves the driver table"}
    broken = load_entry([0, 1], states_of([figures, slower], rungs), LADDER)
    assert broken["failure"] == "C_second: its bracket needs ladder load 4, which gave no value: leaves the driver table"
    assert broken["waveform"]["near_delay"] == 0.021


def test_load_entry_interpolates_the_recordings_at_c_delay():
    # one state recorded into 1 and 4 (library units); with the light recording the pi's delay
    # crossing reads C_delay = 2 off the ladder, with the heavy one C_delay = 4
    light = {"t": {"first": 11.0, "delay": 14.0, "second": 24.0}, "near_delay": 0.02, "near_slew": 0.03,
             "far_delay": 0.04, "far_slew": 0.05, "near": ([0.0, 1.0], [0.0, 1.8])}
    heavy = {"t": {"first": 12.0, "delay": 19.0, "second": 24.0}, "near_delay": 0.03, "near_slew": 0.05,
             "far_delay": 0.06, "far_slew": 0.07, "near": ([0.0, 2.0], [0.0, 1.8])}
    ladder_rungs = [rung(10.0, 11.0, 14.0), rung(12.0, 14.0, 18.0), rung(16.0, 19.0, 24.0), rung(24.0, 28.0, 34.0)]
    state = StateFigures([light, heavy], lambda r, n: ladder_rungs[n], [1.0, 4.0])
    entry = load_entry([0], [state], LADDER)
    # C_delay(C) = 2 + 2 ln(C) / ln 4 on 1 <= C <= 4 has its fixed point where C = 2 + 1.4427 ln C, near
    # 3.8; the iteration stops within 1% of it
    c = entry["mix_by_state"][0]["load"]
    assert c == pytest.approx(2.0 + 2.0 * np.log(c) / np.log(4.0), rel=0.01)
    weight = entry["mix_by_state"][0]["weight"]
    assert weight == pytest.approx(np.log(c) / np.log(4.0), abs=1e-6)
    assert entry["ceff"]["delay"] == pytest.approx(2.0 + 2.0 * weight, abs=1e-6)
    assert entry["waveform"]["near_slew"] == pytest.approx(0.03 + 0.02 * weight, abs=1e-6)
    # the near end is blended on the longer recording's time axis
    times, volts = state.near()
    assert list(times) == [0.0, 2.0] and volts[1] == pytest.approx(1.8)

    # a recording that the mix needs and that failed voids the load
    broken = StateFigures([light, {"failure": "state 0 fall: leaves the driver table"}], lambda r, n: ladder_rungs[n],
                          [1.0, 4.0])
    assert load_entry([0], [broken], LADDER)["failure"] == (
        "gate-net recordings: state 0 fall: leaves the driver table")


def test_read_driver_missing_and_garbled(tmp_path):
    with pytest.raises(CeffError, match="not found; `vane-load driver` writes it"):
        read_driver(tmp_path / "absent.json")
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"arcs": [{"pin": "Y", "related_pin": "A"}]}))
    with pytest.raises(CeffError, match="garbled driver results"):
        read_driver(path)
    path.write_text("{")
    with pytest.raises(CeffError, match="garbled driver results"):
        read_driver(path)


def kit_cell_of(cell):
    stage = open_stage([cell], "plain")
    [name] = stage.names
    kit_cell = stage.kit_cells[name]
    _, devices = read_subcircuit(Path(stage.kit.spice).read_text(), name)
    return name, kit_cell, devices


def ebufn_4():
    return kit_cell_of("ebufn_4")


def test_the_enable_arc_has_a_model_per_edge():
    # rising Z: A = 1 and TE_B itself on the header; falling Z: A = 0 and its inverse a_214_47# on the
    # footer, with TE_B held at its level after the edge, low
    name, kit_cell, devices = ebufn_4()
    [arc] = [arc for arc in kit_cell.arcs if arc.timing_type == "three_state_enable"]
    rise, fall = arc_models(name, kit_cell, arc, devices)
    assert (rise.state, rise.moving, rise.internal, rise.related_level, list(rise.edges)) == (
        {"A": 1}, "TE_B", False, None, ["rise"])
    assert (rise.edges["rise"].in_edge, rise.edges["rise"].start, rise.edges["rise"].output_start) == ("fall", 1, 0)
    assert (fall.state, fall.moving, fall.internal, fall.related_level, list(fall.edges)) == (
        {"A": 0}, "a_214_47#", True, 0, ["fall"])
    assert (fall.edges["fall"].in_edge, fall.edges["fall"].start, fall.edges["fall"].output_start) == ("fall", 0, 1)


def test_a_models_both_edges_and_the_disable_arc_has_none():
    # TE_B and a_214_47# end at the same levels after either edge of A, so one model of a_27_47#
    # serves both
    name, kit_cell, devices = ebufn_4()
    models = arc_states(name, kit_cell, devices)
    assert [(model.arc.key, model.moving, list(model.edges)) for model in models] == [
        ("A->Z:positive_unate", "a_27_47#", ["rise", "fall"]),
        ("TE_B->Z:negative_unate", "TE_B", ["rise"]),
        ("TE_B->Z:negative_unate", "a_214_47#", ["fall"])]
    assert [model.index for model in models] == [0, 1, 2]


def test_a_disable_arc_is_refused():
    name, kit_cell, devices = ebufn_4()
    [arc] = [arc for arc in kit_cell.arcs if arc.timing_type == "three_state_disable"]
    with pytest.raises(DriverError, match=r"TE_B->Z:positive_unate is a three_state_disable arc, which has no "
                                          r"driver model"):
        arc_models(name, kit_cell, arc, devices)


def test_mux2i_2_s_positive_has_a_model_per_edge():
    # S gates Y's stage beside its inverse a_27_47#, and the deck sets S at its level after the edge
    name, kit_cell, devices = kit_cell_of("mux2i_2")
    [arc] = [arc for arc in kit_cell.arcs if arc.key == "S->Y:positive_unate"]
    assert [(model.moving, model.related_level, list(model.edges)) for model in
            arc_models(name, kit_cell, arc, devices)] == [("a_27_47#", 1, ["rise"]), ("a_27_47#", 0, ["fall"])]


@pytest.mark.parametrize("cell, tables", [
    ("fa_1", [0] * 6 + [1] * 12), ("xnor3_1", [0] * 12), ("mux2i_2", list(range(7))), ("ebufn_4", [0, 1, 2]),
    ("a2111oi_1", list(range(11)))])
def test_models_share_a_table_where_the_stage_sees_the_same_gates(cell, tables):
    # fa_1's six COUT models drive the inverter on a_76_199# and its twelve SUM models the one on
    # a_995_47#; mux2i_2's S->Y negative model sweeps a_27_47# with S, so it shares with no other
    name, kit_cell, devices = kit_cell_of(cell)
    assert [model.table for model in arc_states(name, kit_cell, devices)] == tables


def test_fa_1_decks_hold_two_tables_and_a_gate_deck_per_related_pin():
    name, kit_cell, devices = kit_cell_of("fa_1")
    stage = open_stage(["fa_1"], "plain")
    netlist_text = Path(stage.kit.spice).read_text()
    port_order, _ = read_subcircuit(netlist_text, name)
    states = arc_states(name, kit_cell, devices)
    writer = DriverDeckWriter(stage)
    text, expected = writer.deck(name, netlist_text, "cell.sp", "models.spice", port_order, states)
    assert sorted(point for point in expected if point.startswith("dc.")) == ["dc.0", "dc.1"]
    assert expected["ac.0.0"] == 4
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("x")] == [
        "sky130_fd_sc_hd__fa_1__a_76_199_"] * 2 + ["sky130_fd_sc_hd__fa_1__a_995_47_"] * 2

    slews = {arc.key: [0.05, 0.4] for arc in kit_cell.driven_arcs}
    recordings = {arc.key: recording_loads(kit_cell, arc) for arc in kit_cell.driven_arcs}
    transient = plan_transient(states, slews, recordings, stage.header, stage.writer.time_scale,
                               stage.writer.cap_scale)
    groups = gate_groups(transient.waveforms)
    assert {key: len(waveforms) for key, waveforms in groups.items()} == {
        (pin, position, recording, 1e-9): 12 for pin in ("A", "B", "CIN") for position in (0, 1)
        for recording in (0, 1, 2)}
    recorded = []
    tran = {}
    for (pin, position, recording, _), waveforms in groups.items():
        text, expected = writer.gate_deck(name, netlist_text, "cell.sp", "models.spice", port_order, waveforms)
        recorded += expected
        [line] = [line.split() for line in text.splitlines() if line.startswith("tran ")]
        tran[(position, recording)] = float(line[1]), float(line[2])
        # every instance drives its own capacitor at its arc's recording load, from its start level
        loads = [float(line.split()[3]) for line in text.splitlines() if line.startswith("cq")]
        assert loads == pytest.approx([waveform.load for waveform in waveforms], rel=1e-6)
        assert {waveform.recording for waveform in waveforms} == {recording}
        assert len([line for line in text.splitlines() if line.startswith(".ic v(q")]) == 12
    assert sorted(recorded) == sorted([f"tran.{waveform.key}" for waveform in transient.waveforms]
                                      + [f"out.{waveform.key}" for waveform in transient.waveforms])
    # SUM's index less nothing: the second, fourth and sixth of the kit's 0.5 to 155.6 fF
    sum_loads = sorted({waveform.load for waveform in transient.waveforms if waveform.arc_state.arc.pin == "SUM"})
    assert sum_loads == pytest.approx([1.2979e-15, 8.8155e-15, 59.841e-15], rel=1e-3)

    # each slew's own window, 20 ps, its ramp and 1 ns, and its own step, a fortieth of its ramp up
    # to 2.5 ps, the same for every recording load
    for position, slew in enumerate([0.05, 0.4]):
        ramp = stage.header.ramp_time(slew, "rise") * 1e-9
        step = float(f"{min(ramp / 40, 2.5e-12):.2g}")
        for recording in (0, 1, 2):
            assert tran[(position, recording)][0] == step
            assert tran[(position, recording)][1] == pytest.approx(20e-12 + ramp + 1e-9, abs=step)
    assert tran[(1, 0)][0] == 2.5e-12 and tran[(0, 0)][0] < 2.5e-12

    mixed = groups[("A", 0, 0, 1e-9)][:1] + groups[("A", 1, 0, 1e-9)][:1]
    with pytest.raises(DriverError, match="2 time axes"):
        writer.gate_deck(name, netlist_text, "cell.sp", "models.spice", port_order, mixed)


def test_recording_loads_take_the_kits_three_state_capacitance_off():
    # ebufn_4 Z: the kit's 6.58, 15.65 and 84.9 fF less its own Z capacitance of 5.20 fF, on both kinds
    name, kit_cell, _ = ebufn_4()
    [arc] = [arc for arc in kit_cell.driven_arcs if arc.key == "A->Z:positive_unate"]
    assert kit_cell.pins["Z"].capacitance == pytest.approx(0.005204)
    assert recording_loads(kit_cell, arc) == pytest.approx([0.0013760, 0.0104755, 0.0797], rel=2e-3)


def test_read_predictions_missing_and_garbled(tmp_path):
    from vane_load.ceff import read_predictions
    path = tmp_path / "cell.held_out.json"
    with pytest.raises(CeffError, match=f"{path}: not found; `vane-load ceff` writes it"):
        read_predictions(path)
    path.write_text(json.dumps({"arcs": [{"pin": "Y", "related_pin": "A", "loads": {}}]}))
    with pytest.raises(CeffError, match=f"{path}: garbled predictions"):
        read_predictions(path)


def test_read_near_missing_and_garbled(tmp_path):
    import numpy as np
    from vane_load.driver import read_near
    path = tmp_path / "cell.npz"
    with pytest.raises(DriverError, match=f"{path}: not found; `vane-load driver` writes it"):
        read_near(path)
    np.savez(path, **{"near.0.t": np.array([0.0, 1.0, 1.0]), "near.0.v": np.array([0.0, 0.5, 1.0])})
    with pytest.raises(DriverError, match=f"{path}: garbled near-end waveforms .*not in increasing time"):
        read_near(path)
    np.savez(path, **{"near.0.t": np.array([0.0, 1.0])})
    with pytest.raises(DriverError, match=f"{path}: garbled near-end waveforms"):
        read_near(path)
    path.write_bytes(b"not a zip file")
    with pytest.raises(DriverError, match=f"{path}: garbled near-end waveforms"):
        read_near(path)


def test_the_ladder_runs_from_no_load_to_one_step_past_the_largest_index():
    from types import SimpleNamespace
    from vane_load.driver import LADDER_LOADS, ladder_of
    arc = SimpleNamespace(tables={"cell_rise": SimpleNamespace(index_2=[0.0005, 0.01, 0.156565])})
    ladder = ladder_of(arc, 1e-12)
    assert len(ladder) == LADDER_LOADS and ladder[0] == 0.0 and ladder[1] == pytest.approx(1e-4)
    assert ladder[-2] == pytest.approx(0.156565, rel=1e-12)
    assert ladder[-1] / ladder[-2] == pytest.approx(ladder[2] / ladder[1]) and ladder[-1] > 0.156565


def buf_1_recording():
    """buf_1's gate net a_27_47# for a rising X (it falls from 1.8 V), at 50 ps into the second recording
    load, on 11 samples 100 ps apart."""
    name, kit_cell, devices = kit_cell_of("buf_1")
    [model] = arc_states(name, kit_cell, devices)
    stage = open_stage(["buf_1"], "plain")
    waveform = Waveform("0r0l1", model, "rise", 0.05, 83e-12, 0, 1, 8.1e-15, 100e-12, 10)
    return name, stage.header, waveform


def test_a_recording_that_settles_within_its_window_passes():
    name, header, waveform = buf_1_recording()
    vd = [1.8, 1.2, 0.4, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    out = [0.0, 0.1, 0.6, 1.3, 1.7, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    check_recording(name, waveform, vd, out, header, 1.8)
    # Vd must stay inside its 2% band over the window's last tenth, from 900 ps of 1 ns: one sample
    # later than that is past the limit, and the sample at 900 ps is just inside it
    cut = [1.8, 1.2, 0.4, 0.2, 0.15, 0.12, 0.1, 0.08, 0.06, 0.04, 0.0]
    with pytest.raises(WindowCut, match=r"sky130_fd_sc_hd__buf_1\.driver_gate\.A\.0\.1: .* the window ends at "
                                          r"1\.0000e-09 s and cuts gate net a_27_47#, which settles only at "
                                          r"1\.0000e-09 s"):
        check_recording(name, waveform, cut, out, header, 1.8)
    check_recording(name, waveform, cut[:9] + [0.03, 0.0], out, header, 1.8)


def test_a_loaded_recording_whose_output_does_not_swing_fails():
    name, header, waveform = buf_1_recording()
    vd = [1.8, 1.2, 0.4, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    # an output that sits where leakage puts it, mid rail, before the edge
    with pytest.raises(DriverError, match=r"driver_gate\.A\.0\.1: .* the output starts at 0\.900 V"):
        check_recording(name, waveform, vd, [0.9, 0.9, 1.0, 1.3, 1.7, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8], header, 1.8)
    # an output that never reaches its first slew threshold, 0.36 V, and one just past it
    with pytest.raises(DriverError, match=r"reaches 0\.350 V, not a rise from its rail through 0\.36 V"):
        check_recording(name, waveform, vd, [0.0, 0.1, 0.2, 0.3, 0.34, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35], header,
                        1.8)
    check_recording(name, waveform, vd, [0.0, 0.1, 0.2, 0.3, 0.34, 0.37, 0.4, 0.5, 0.6, 0.7, 0.8], header, 1.8)
    # a gate net that does not start at its rail, and one that does not reach its far rail, which
    # only a longer window can tell from one on its way there
    with pytest.raises(DriverError, match="gate net a_27_47# starts at 1.500 V, not at its rail"):
        check_recording(name, waveform, [1.5, 1.2, 0.4, 0.05, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
                        [0.0, 0.1, 0.6, 1.3, 1.7, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8], header, 1.8)
    with pytest.raises(WindowCut, match="goes from 1.800 V to 0.300 V, not from rail to rail, by the end of the "
                                        "window at 1.0000e-09 s"):
        check_recording(name, waveform, [1.8, 1.2, 0.4, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3],
                        [0.0, 0.1, 0.6, 1.3, 1.7, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8], header, 1.8)


def test_a_cut_window_grows_by_half_after_the_ramp_on_the_same_step():
    name, header, waveform = buf_1_recording()
    longer = lengthened(replace(waveform, deck_ramp=83e-12))
    assert longer.step == waveform.step and longer.settling == 1.5 * waveform.settling
    assert longer.steps * longer.step == pytest.approx(20e-12 + 83e-12 + 1.5e-9, abs=longer.step)
    assert longer.deck(name) == "sky130_fd_sc_hd__buf_1.driver_gate.A.0.1.w1.5"
    assert lengthened(longer).deck(name) == "sky130_fd_sc_hd__buf_1.driver_gate.A.0.1.w2.25"
