"""`make playback`: the driver model of one arc and state per cell, played back in ngspice into
three held-out pi loads at both edges, against the transistor runs of the same loads and state."""

import json
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.check import FIGURES, arc_name, bounds_of, judge, point_error, read_listed, row_prefix, worst
from vane_load.direct import read_direct
from vane_load.driver import level_volts, mixed_drive, window
from vane_load.driver_tables import read_tables
from vane_load.loads import cell_loads
from vane_load.playback import LEVELS, crossings_of, playback_run
from vane_load.recordings import Mix
from vane_load.runner import run_decks
from vane_load.stage import open_stage, unit_scale
from vane_load.waveform import levels

# One arc and state per cell: (arc key, state index). a2111oi_1's D1 state 2 (A1 A2 = 10) is the
# slowest in both the model and the transistor runs of these loads. The four cells below it play back
# an internal Vd, shared tables (fa_1 SUM and xnor3_1 X) and ebufn_4's enable arc, which rises on TE_B
# itself and falls on its inverse a_214_47#. A cell named outside the library plays back by the rule of
# sample_of.
SAMPLE = {"inv_8": ("A->Y:negative_unate", 0), "nand2_1": ("A->Y:negative_unate", 0),
          "a2111oi_1": ("D1->Y:negative_unate", 2), "buf_1": ("A->X:positive_unate", 0),
          "mux2i_2": ("S->Y:positive_unate", 0), "fa_1": ("A->SUM:positive_unate", 0),
          "xnor3_1": ("A->X:negative_unate", 0), "ebufn_4": ("TE_B->Z:negative_unate", 0)}
LOADS = ("h0", "h1", "h2")
ROW_PREFIX = "vane-load:playback:"


class PlaybackCheckError(VaneError):
    pass


def sample_of(cell, kit_cell):
    """The arc and side state that a cell plays back: its entry in SAMPLE, else (a cell outside the
    library) its first driven arc in the kit's order, in that arc's first side state."""
    short = cell.split("__", 1)[1]
    if short in SAMPLE:
        return SAMPLE[short]
    if not kit_cell.driven_arcs:
        raise PlaybackCheckError(f"{cell}: no driven arc to play back")
    return kit_cell.driven_arcs[0].key, 0


def sample_drive(recorded, entry, state_index, vdd, where):
    """The gate-net drive of one state at one load: its one drive, or its recordings mixed as the driver
    stage mixed them for that load."""
    if len(recorded) == 1:
        return recorded[0]
    mixes = entry.get("mix_by_state")
    if mixes is None:
        raise PlaybackCheckError(f"{where}: {entry.get('failure', 'no mix of the gate-net recordings')}")
    if state_index >= len(mixes) or mixes[state_index] is None:
        raise PlaybackCheckError(f"{where}: state {state_index} has no mix of the gate-net recordings")
    mix = mixes[state_index]
    return mixed_drive(recorded, Mix(mix["low"], mix["weight"], mix["load"]), vdd)


def cell_playbacks(stage, cell, kind, build):
    """The playback decks of one cell's sample, with its name and, for each deck, the load, the edge,
    the input's crossing time and the transistor runs' figures of the same state."""
    key, state_index = sample_of(cell, stage.kit_cells[cell])
    header = stage.header
    cap_scale = stage.writer.cap_scale
    ohm = unit_scale(header.resistance_unit, "ohm")
    vdd = stage.corner.vdd
    path = build / "driver" / kind / f"{cell}.json"
    if not path.is_file():
        raise PlaybackCheckError(f"{path}: not found; `vane-load driver` writes it")
    model = json.loads(path.read_text())
    index = {}
    for edge in liberty.EDGES:
        matching = [entry for entry in model["arc_states"]
                    if entry["arc"] == key and entry["edges"].get(edge, {}).get("state_index") == state_index]
        if len(matching) != 1:
            raise PlaybackCheckError(f"{path}: no arc {key} in state {state_index} at output {edge}")
        index[edge] = matching[0]["index"]
    [entries] = [arc["loads"] for arc in model["arcs"]
                  if liberty.arc_key(arc["related_pin"], arc["pin"], arc["timing_sense"]) == key]
    tables, drives = read_tables(build / "driver" / kind / f"{cell}.npz")
    loads = {load.id: load for load in cell_loads(build, cell, header)[1][key]}
    _, direct = read_direct(build / "direct" / kind / f"{cell}.held_out.json")

    decks = []
    for load_id in LOADS:
        load = loads[load_id]
        for edge in liberty.EDGES:
            drive = sample_drive(drives[(index[edge], edge, load.slew)], entries[load_id][edge], state_index, vdd,
                                 f"{path}: {key} {load_id} {edge}")
            pi = (load.c1 * cap_scale, load.r * ohm, load.c2 * cap_scale)
            t_near, t_end = window(tables[index[edge]], drive, *pi, vdd)
            volts = [level_volts(header, edge, vdd)[name] for name in LEVELS]
            deck = playback_run(tables[index[edge]], (drive.times, drive.values), [pi], 0.0 if edge == "rise" else vdd,
                                edge, volts, (t_near, t_end), build / "runs" / kind / "playback",
                                f"{cell}.{load_id}.{edge}")
            try:
                reference = direct[key][load_id][edge]["by_state"][state_index]
            except (KeyError, IndexError):
                raise PlaybackCheckError(f"{cell}: the direct runs hold no figures of {load_id} {edge} in state "
                                         f"{state_index}; `vane-load direct` writes them") from None
            decks.append((deck, load_id, edge, drive.t_input, reference))
    return f"{cell}/{arc_name(key, direct)}/state{state_index}", decks


def sample_errors(decks, values, header, time_scale, limits):
    """Playback errors of one cell's sample against the transistor runs, one per load, edge and figure."""
    bounds = bounds_of(limits)
    time_ps = time_scale / 1e-12
    errors = []
    for deck, load_id, edge, t_input, reference in decks:
        [times] = crossings_of(values[deck.name], 1)
        edge_levels = levels(header, edge)
        played = {}
        for end in ("near", "far"):
            played[f"{end}_delay"] = (times[end]["delay"] - t_input) / time_scale
            played[f"{end}_slew"] = edge_levels.table_slew(times[end]["first"], times[end]["second"]) / time_scale
        for figure in FIGURES:
            errors.append((figure, point_error(played[figure], reference[figure], time_ps, *bounds[figure],
                                               load_id, edge)))
    return errors


def check_playback(cells, kind="plain", build=ROOT / "build", limits=None, pending=ROOT / "signoff" / "pending"):
    """A sample outside the gate's bounds must stand in `pending` with its worst errors, as check-ceff's misses do."""
    limits = limits or spec.limits()
    prefix = row_prefix(kind, ROW_PREFIX)
    listed = read_listed(pending, prefix)
    stage = open_stage(cells, kind)
    lines = ["playback: the driver model in ngspice against transistor runs, near and far end, held-out loads "
             + ", ".join(LOADS)]
    counts = {"pass": 0, "listed": 0, "fail": 0}
    names = set()
    samples = [cell_playbacks(stage, cell, kind, Path(build)) for cell in stage.names]
    values = run_decks([deck for _, decks in samples for deck, *_ in decks], Path(build) / "runs" / kind / "playback",
                       Path(build) / "cache")
    for name, decks in samples:
        errors = sample_errors(decks, values, stage.header, stage.writer.time_scale, limits)
        names.add(name)
        worst_errors = {figure: worst([error for kind_of, error in errors if kind_of == figure]) for figure in FIGURES}
        status, reason = judge(name, worst_errors, [], listed.get(name), limits, prefix)
        counts[status] += 1
        lines.append(f"{status.upper():7s} {name}: " + "; ".join(
            f"{figure} {error.text()} at {error.load} {error.edge}, {error.ratio:.2f} of the bound"
            for figure, error in worst_errors.items()) + (f" -- {reason}" if status == "fail" else ""))
    for name in sorted(set(listed) - names):
        if name.split("/")[0] in stage.names:
            counts["fail"] += 1
            lines.append(f"FAIL    {name}: listed in signoff/pending, but no such sample")
    lines.append(f"playback: {'FAIL' if counts['fail'] else 'PASS'}: {counts['pass']} cells within the gate's "
                 f"bounds, {counts['listed']} listed misses, {counts['fail']} failed")
    return "\n".join(lines), not counts["fail"]
