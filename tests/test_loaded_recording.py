"""The gate-net recordings with the output loaded, against second simulations of the transistors.

fa_1 A to SUM: the driver model, its gate net interpolated between the loaded recordings at a lumped
load, against the transistor run into that load (tests/cases/fa_1_a_sum_point.sp), close enough to
catch the model with the gate net recorded into a held output, which the same test solves too.

ebufn_4 TE_B to Z falling: the loaded recording's output and gate net against the kit's ebufn_4 run
into the same load with Z starting at 1.8 V (tests/cases/ebufn_4_te_b_fall.sp).
"""

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vane_load import spec
from vane_load.driver import Circuit, cell_drives, mixed_drive, settled_drive, solve_figures
from vane_load.driver_tables import (DriverDeckWriter, arc_states, gate_groups, plan_transient, recording_loads,
                                     tables_of)
from vane_load.models import reduced_for
from vane_load.recordings import mix_at
from vane_load.runner import Deck, run_decks
from vane_load.stage import open_stage
from vane_load.stage_nets import read_subcircuit

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).parent / "cases"
FA_SLEW_NS = 0.0654688
FA_LOAD_PF = 0.004
EBUFN_SLEW_NS = 0.229117


def hand_run(stage, cell, deck, run_dir):
    """Run a committed hand deck on the kit's own subcircuit of `cell` and the reduced model section."""
    kit = stage.kit
    spice = kit.spice.read_text()
    match = re.search(r"^\.subckt " + cell + r"\s.*?^\.ends", spice, re.M | re.S | re.I)
    assert match, f"{kit.spice}: no subcircuit {cell}"
    short = cell.split("__", 1)[1]
    (run_dir / f"{short}.spice").write_text(match.group(0) + "\n")
    text = deck.read_text()
    assert text.count(f'"{kit.models}"') == 1, deck
    text = text.replace(f'"{kit.models}"', f'"{reduced_for(kit, "tt", run_dir)}"')
    (run_dir / deck.name).write_text(text)
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True, timeout=300)
    assert log.returncode == 0, log.stdout[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def recordings_of(stage, cell, key, state_of, slew, tmp_path, extra=None):
    """The table deck and the loaded gate decks of one arc state at one slew, run; and the pieces to
    solve it. `extra(waveform, text)` may add decks made from a gate deck's text."""
    netlist, port_order = stage.netlist(cell, "plain", tmp_path)
    text = netlist.read_text()
    _, devices = read_subcircuit(text, cell)
    kit_cell = stage.kit_cells[cell]
    [state] = [model for model in arc_states(cell, kit_cell, devices) if model.arc.key == key and state_of(model)]
    # the one table of this deck
    state = replace(state, table=0)
    loads = {key: recording_loads(kit_cell, state.arc)}
    transient = plan_transient([state], {key: [slew]}, loads, stage.header, stage.writer.time_scale,
                               stage.writer.cap_scale)
    writer = DriverDeckWriter(stage)
    library = stage.writer.models
    texts = {"table": writer.deck(cell, text, str(netlist), str(library), port_order, [state])}
    for waveforms in gate_groups(transient.waveforms).values():
        texts[waveforms[0].deck(cell)] = writer.gate_deck(cell, text, str(netlist), str(library), port_order,
                                                           waveforms)
        if extra:
            texts.update(extra(waveforms, texts[waveforms[0].deck(cell)]))
    decks = [Deck(name, deck_text, expected, includes=[netlist], models=(str(library), stage.corner.process))
             for name, (deck_text, expected) in texts.items()]
    results = run_decks(decks, tmp_path / "runs", tmp_path / "cache", 4)
    values = {}
    for result in results.values():
        values.update(result)
    return state, transient, loads[key], values


def held_deck(waveforms, gate_deck):
    """The gate deck as the first build wrote it, with the output held at its first rail by a source."""
    deck_text, expected = gate_deck
    if waveforms[0].recording != 1:
        return {}
    for waveform in waveforms:
        key = waveform.key
        start = waveform.arc_state.edges[waveform.edge].output_start * 1.8
        deck_text = re.sub(rf"^cq{key} q{key} 0 \S+$", f"vq{key} q{key} 0 {start:g}", deck_text, flags=re.M)
        deck_text = re.sub(rf"^\.ic v\(q{key}\)=\S+$\n", "", deck_text, flags=re.M)
    held = {f"held.{name}": count for name, count in expected.items()}
    deck_text = re.sub(r"POINT (tran|out)\.", r"POINT held.\1.", deck_text)
    return {f"{waveforms[0].deck('held')}": (deck_text, held)}


def recorded_case(short, deck, key, state_of, slew, tmp_path_factory, extra=None):
    """The hand deck's figures and one arc state's recordings of a plain cell, with what solves them."""
    stage = open_stage([short], "plain")
    [cell] = stage.names
    hand = hand_run(stage, cell, CASES / deck, tmp_path_factory.mktemp("hand"))
    state, transient, loads, values = recordings_of(stage, cell, key, state_of, slew, tmp_path_factory.mktemp(short),
                                                    extra)
    return stage, state, transient, loads, values, hand


@pytest.fixture(scope="module")
def fa_1(tmp_path_factory):
    return recorded_case("fa_1", "fa_1_a_sum_point.sp", "A->SUM:positive_unate",
                         lambda model: model.state == {"B": 0, "CIN": 0}, FA_SLEW_NS, tmp_path_factory, held_deck)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fa_1_loaded_recordings_against_the_transistor_run(fa_1, edge):
    stage, state, transient, loads, values, hand = fa_1
    tables = tables_of(values, [state])
    drives = cell_drives(stage.names[0], [state], transient, {}, values, stage.header, stage.corner.vdd,
                         stage.writer.time_scale)
    recorded = drives[(state.index, edge, FA_SLEW_NS)]
    assert [drive.load for drive in recorded] == pytest.approx([1.2979e-15, 8.8155e-15, 59.841e-15], rel=1e-3)
    mix = mix_at(loads, FA_LOAD_PF)
    # 4 fF lies between the second and the fourth index
    assert mix.low == 0 and 0 < mix.weight < 1

    loaded = solve(stage, state, tables, mixed_drive(recorded, mix, stage.corner.vdd), edge)
    [waveform] = [w for w in transient.waveforms if w.edge == edge and w.recording == 1]
    held_samples = values[f"held.tran.{waveform.key}"]
    held = solve(stage, state, tables, settled_drive(waveform.times(), held_samples, recorded[1].t_input,
                                                     stage.corner.vdd), edge)
    reference = (hand[f"{edge}_delay"] / 1e-9, hand[f"{edge}_slew"] / 1e-9)

    # the gate's near-end bound; the loaded model held +0.2% and +0.6% rising, +2.1% and +1.0% falling,
    # and the held recording missed the falling slew by -11.5% (delay, slew)
    limits = spec.limits()
    pct, floor_ps = spec.value(limits, "ceff", "near_pct"), spec.value(limits, "ceff", "near_floor_ps")

    def shares(model):
        return [abs(model[n] - reference[n]) * 1e3 / max(pct / 100 * reference[n] * 1e3, floor_ps) for n in (0, 1)]

    assert max(shares(loaded)) < 1.0
    if edge == "fall":
        assert shares(held)[1] > 2.0


def solve(stage, state, tables, drive, edge):
    key = (state.index, edge, FA_SLEW_NS)
    circuit = Circuit(state, edge, FA_SLEW_NS, FA_LOAD_PF * stage.writer.cap_scale, 0.0, 0.0, ("load", "c"), 0)
    figures = solve_figures([circuit], tables, {key: [drive]}, stage.header, stage.corner.vdd,
                            stage.writer.time_scale)
    figure = figures[(*key, 0, ("load", "c"))]
    assert "failure" not in figure, figure
    return figure["near_delay"], figure["near_slew"]


def test_ebufn_4_enable_recording_against_the_transistor_run(tmp_path_factory):
    stage, state, transient, _, values, hand = recorded_case(
        "ebufn_4", "ebufn_4_te_b_fall.sp", "TE_B->Z:negative_unate", lambda model: "fall" in model.edges,
        EBUFN_SLEW_NS, tmp_path_factory)
    assert state.moving == "a_214_47#"
    [waveform] = [w for w in transient.waveforms if w.recording == 1]
    # the kit's fourth index of 15.68 fF less its own Z capacitance, as in the hand deck
    assert waveform.load == pytest.approx(10.4755e-15, rel=1e-3)
    times = waveform.times()
    vd = np.asarray(values[f"tran.{waveform.key}"])
    out = np.asarray(values[f"out.{waveform.key}"])
    vdd = stage.corner.vdd
    assert out[0] == pytest.approx(vdd, abs=1e-3) and hand["z_start"] == pytest.approx(vdd, abs=1e-3)
    t_in = 20e-12 + 0.5 * waveform.ramp

    def falling(samples, level):
        n = np.flatnonzero(samples <= level)[0]
        return times[n - 1] + (samples[n - 1] - level) / (samples[n - 1] - samples[n]) * (times[n] - times[n - 1])

    def rising(samples, level):
        n = np.flatnonzero(samples >= level)[0]
        return times[n - 1] + (level - samples[n - 1]) / (samples[n] - samples[n - 1]) * (times[n] - times[n - 1])

    assert rising(vd, 0.5 * vdd) - t_in == pytest.approx(hand["vd_mid"], rel=0.01, abs=0.3e-12)
    assert falling(out, 0.5 * vdd) - t_in == pytest.approx(hand["z_delay"], rel=0.01, abs=0.3e-12)
    assert falling(out, 0.2 * vdd) - falling(out, 0.8 * vdd) == pytest.approx(hand["z_slew"], rel=0.01, abs=0.3e-12)
