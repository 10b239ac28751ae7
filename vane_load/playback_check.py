"""`make playback`: the driver model of one arc and state per cell, played back in ngspice into
three held-out pi loads at both edges, against the transistor runs of the same loads and state."""

import json
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.characterise import open_stage, unit_scale
from vane_load.check import FIGURES, bounds_of, point_error, worst
from vane_load.direct import read_direct
from vane_load.driver import level_volts, read_tables, window
from vane_load.loads import cell_loads
from vane_load.playback import LEVELS, play_back
from vane_load.waveform import levels

# one arc and state per cell: (related pin, output, state index); a2111oi_1's D1 state 2 (A1 A2 = 10)
# is the slowest in both the model and the transistor runs of these loads
SAMPLE = {"inv_8": ("A", "Y", 0), "nand2_1": ("A", "Y", 0), "a2111oi_1": ("D1", "Y", 2), "buf_1": ("A", "X", 0)}
LOADS = ("h0", "h1", "h2")


class PlaybackCheckError(VaneError):
    pass


def check_cell(stage, cell, kind, build, limits):
    """Playback errors of one cell's sample against the transistor runs, one per load, edge and figure."""
    short = cell.split("__", 1)[1]
    if short not in SAMPLE:
        raise PlaybackCheckError(f"{cell}: no playback sample; add one to SAMPLE")
    related_pin, pin, state_index = SAMPLE[short]
    header = stage.header
    time_scale = stage.writer.time_scale
    cap_scale = stage.writer.cap_scale
    ohm = unit_scale(header.resistance_unit, "ohm")
    vdd = stage.corner.vdd
    path = build / "driver" / kind / f"{cell}.json"
    if not path.is_file():
        raise PlaybackCheckError(f"{path}: not found; `vane-load driver` writes it")
    model = json.loads(path.read_text())
    matching = [entry for entry in model["arc_states"]
                if liberty.split_key(entry["arc"])[:2] == (related_pin, pin) and entry["state_index"] == state_index]
    if len(matching) != 1:
        raise PlaybackCheckError(f"{path}: no arc {related_pin}-{pin} in state {state_index}")
    index = matching[0]["index"]
    key = matching[0]["arc"]
    tables, drives = read_tables(build / "driver" / kind / f"{cell}.npz")
    loads = {load.id: load for load in cell_loads(build, cell, header)[1][key]}
    _, direct = read_direct(build / "direct" / kind / f"{cell}.held_out.json")
    bounds = bounds_of(limits)
    time_ps = time_scale / 1e-12

    errors = []
    for load_id in LOADS:
        load = loads[load_id]
        for edge in liberty.EDGES:
            drive = drives[(index, edge, load.slew)]
            pi = (load.c1 * cap_scale, load.r * ohm, load.c2 * cap_scale)
            t_near, t_end = window(tables[index], drive, *pi, vdd)
            edge_levels = levels(header, edge)
            volts = [level_volts(header, edge, vdd)[name] for name in LEVELS]
            [times] = play_back(tables[index], (drive.times, drive.values), [pi], 0.0 if edge == "rise" else vdd,
                                edge, volts, (t_near, t_end), build / "runs" / kind / "playback", build / "cache",
                                f"{cell}.{load_id}.{edge}")
            played = {}
            for end in ("near", "far"):
                played[f"{end}_delay"] = (times[end]["delay"] - drive.t_input) / time_scale
                played[f"{end}_slew"] = edge_levels.table_slew(times[end]["first"], times[end]["second"]) / time_scale
            try:
                reference = direct[key][load_id][edge]["by_state"][state_index]
            except (KeyError, IndexError):
                raise PlaybackCheckError(f"{cell}: the direct runs hold no figures of {load_id} {edge} in state "
                                         f"{state_index}; `vane-load direct` writes them") from None
            for figure in FIGURES:
                errors.append((figure, point_error(played[figure], reference[figure], time_ps, *bounds[figure],
                                                   load_id, edge)))
    return f"{short} {related_pin}-{pin} state {state_index}", errors


def check_playback(cells, kind="plain", build=ROOT / "build", limits=None):
    limits = limits or spec.limits()
    stage = open_stage(cells, kind)
    lines = ["playback: the driver model in ngspice against transistor runs, near and far end, held-out loads "
             + ", ".join(LOADS)]
    failed = 0
    for cell in stage.names:
        name, errors = check_cell(stage, cell, kind, Path(build), limits)
        worst_errors = {figure: worst([error for kind_of, error in errors if kind_of == figure]) for figure in FIGURES}
        missed = any(error.ratio > 1.0 for error in worst_errors.values())
        failed += missed
        lines.append(f"{'FAIL' if missed else 'PASS':7s} {name}: " + "; ".join(
            f"{figure} {error.text()} at {error.load} {error.edge}, {error.ratio:.2f} of the bound"
            for figure, error in worst_errors.items()))
    lines.append(f"playback: {'FAIL' if failed else 'PASS'}: {len(stage.names) - failed} cells within the gate's "
                 f"bounds, {failed} outside")
    return "\n".join(lines), not failed
