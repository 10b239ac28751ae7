import json
from dataclasses import replace

import numpy as np
import pytest

from vane_load import driver as driver_stage
from vane_load import spec
from vane_load.driver import driver
from vane_load.driver_tables import (DriverDeckWriter, DriverError, arc_states, gate_groups, plan_transient,
                                     read_tables, recording_loads)
from vane_load.loads import write_loads
from vane_load.runner import Deck, run_deck
from vane_load.solver import DriverTable, graded_axis, solve
from vane_load.stage import open_stage
from vane_load.stage_nets import read_subcircuit

pytestmark = pytest.mark.ngspice

CELLS = ["inv_8", "buf_1", "nand2_1"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    stage = open_stage(CELLS, "plain")
    for cell in stage.names:
        write_loads(cell, stage.kit_cells[cell], stage.header, build / "loads", spec.limits())
    driver(CELLS, "plain", ("held_out",), build)
    return build


def test_buf_1_gate_net_swings_rail_to_rail(built):
    _, drives = read_tables(built / "driver" / "plain" / "sky130_fd_sc_hd__buf_1.npz")
    recorded = {key: recordings for key, recordings in drives.items() if recordings[0].load is not None}
    assert len(recorded) == 6
    for (_, edge, _), recordings in recorded.items():
        # a_27_47# is the inverse of A: it falls for a rising X and rises for a falling X, into each of
        # the kit's second, fourth and sixth load index
        assert [drive.load for drive in recordings] == pytest.approx([1.3e-15, 8.1e-15, 51.5e-15], rel=0.01)
        first, last = (1.8, 0.0) if edge == "rise" else (0.0, 1.8)
        for drive in recordings:
            assert abs(drive.values[0] - first) < 0.036 and abs(drive.values[-1] - last) < 0.036


def test_circuits_solved_in_smaller_calls_give_the_same_figures(built, monkeypatch):
    path = built / "driver" / "plain" / "sky130_fd_sc_hd__nand2_1.json"
    together = json.loads(path.read_text())
    assert len(together["arc_states"]) > 1
    path.unlink()
    # nand2_1's ladder loads in three calls of at most 400 circuits instead of one
    monkeypatch.setattr(driver_stage, "BATCH_CIRCUITS", 400)
    driver(["nand2_1"], "plain", ("held_out",), built)
    assert json.loads(path.read_text()) == together


def light_load_solve(table, input_edge="rise"):
    """inv_8 with its input moving in 10 ps into 0.5 fF, whose Miller kick overshoots the starting rail."""
    times = graded_axis(np.array([60e-12]), np.array([200e-12]))
    first, last = (0.0, 1.8) if input_edge == "rise" else (1.8, 0.0)
    ramp = np.interp(times, [0.0, 20e-12, 20e-12 + 10e-12 / 0.6, 1.0], [first, first, last, last])
    # an inverter's output starts where its input ends
    return solve([table], [0], times, ramp, [0.5e-15], [0.0], [0.0], [last])


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_light_load_overshoot_stays_inside_the_table(built, input_edge):
    tables, _ = read_tables(built / "driver" / "plain" / "sky130_fd_sc_hd__inv_8.npz")
    near, _, failures = light_load_solve(tables[0], input_edge)
    assert failures == {}
    if input_edge == "rise":
        assert near.max() > 2.1
    else:
        assert near.min() < -0.2


def test_a_table_narrowed_to_the_rails_stops_the_same_solve(built):
    tables, _ = read_tables(built / "driver" / "plain" / "sky130_fd_sc_hd__inv_8.npz")
    table = tables[0]
    axis = np.linspace(0.0, 1.8, 73)
    cap_axis = np.linspace(0.0, 1.8, 25)

    def resample(values, old, new):
        rows = np.array([np.interp(new, old, row) for row in values])
        return np.array([np.interp(new, old, column) for column in rows.T]).T

    narrowed = DriverTable(axis, resample(table.current, table.voltages, axis), cap_axis,
                           resample(table.miller, table.cap_voltages, cap_axis),
                           resample(table.output, table.cap_voltages, cap_axis))
    _, _, failures = light_load_solve(narrowed, "rise")
    assert list(failures) == [0]
    assert "leaves the driver table (0 to 1.8 V)" in failures[0]


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(DriverError, match="not found; `vane-load driver` writes it"):
        read_tables(tmp_path / "absent.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(DriverError, match="garbled driver tables"):
        read_tables(garbled)
    empty = tmp_path / "empty.npz"
    np.savez(empty, voltages=np.zeros(3))
    with pytest.raises(DriverError, match="holds no driver table"):
        read_tables(empty)


def test_gate_decks_on_their_own_step_record_what_the_fastest_step_does(tmp_path):
    """buf_1's gate net recorded per slew and load on each deck's own step (a fortieth of its ramp, up
    to 2.5 ps), against the same recordings on the fastest ramp's step, which every deck took before."""
    stage = open_stage(["buf_1"], "plain")
    [cell] = stage.names
    kit_cell = stage.kit_cells[cell]
    netlist, port_order = stage.netlist(cell, "plain", tmp_path)
    text = netlist.read_text()
    _, devices = read_subcircuit(text, cell)
    states = arc_states(cell, kit_cell, devices)
    slews = {arc.key: [0.01, 0.05, 0.4] for arc in kit_cell.driven_arcs}
    recordings = {arc.key: recording_loads(kit_cell, arc) for arc in kit_cell.driven_arcs}
    transient = plan_transient(states, slews, recordings, stage.header, stage.writer.time_scale,
                               stage.writer.cap_scale)
    writer = DriverDeckWriter(stage)
    library = stage.writer.models

    def record(name, waveforms):
        deck_text, expected = writer.gate_deck(cell, text, str(netlist), str(library), port_order, waveforms)
        deck = Deck(name, deck_text, expected, includes=[netlist], models=(str(library), stage.corner.process))
        return run_deck(deck, tmp_path / "runs" / name, tmp_path / "cache")

    fastest = min(waveform.step for waveform in transient.waveforms)
    assert max(waveform.step for waveform in transient.waveforms) == 2.5e-12 > 2 * fastest
    compared = 0
    for (pin, position, recording, _), waveforms in gate_groups(transient.waveforms).items():
        own = record(f"own.{position}.{recording}", waveforms)
        if waveforms[0].step == fastest:
            continue
        fine = [replace(waveform, step=fastest, steps=int(np.ceil(waveform.step * waveform.steps / fastest)))
                for waveform in waveforms]
        before = record(f"fine.{position}.{recording}", fine)
        for waveform, fine_waveform in zip(waveforms, fine):
            values = np.asarray(own[f"tran.{waveform.key}"])
            reference = np.asarray(before[f"tran.{waveform.key}"])
            on_own = np.interp(waveform.times(), fine_waveform.times(), reference)
            assert np.max(np.abs(values - on_own)) < 10e-3
            half = [np.interp(0.9, *(np.array([samples, times])[:, np.argsort(samples)]))
                    for samples, times in ((values, waveform.times()), (reference, fine_waveform.times()))]
            assert abs(half[0] - half[1]) < 0.3e-12
            compared += 1
    assert compared == 12
