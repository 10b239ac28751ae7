"""Driver models solved into loads.

The stage solves each model into a fixed ladder of lumped loads and into every pi load of an arc, state,
edge and input slew in one vector, and reads each pi load's effective capacitances off the ladder by the
times at which the near end crosses the lower slew, delay and upper slew thresholds.
"""

import hashlib
import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, liberty
from vane_load.characterise import slowest
from vane_load.decks import START
from vane_load.driver_tables import (CAP_GRID_POINTS, GRID_POINTS, SETTLED_FRACTION, ArcState, Drive, DriverDeckWriter,
                                     DriverError, arc_states, check_swing, gate_groups, plan_transient, served,
                                     stage_arrays, tables_of, voltage_axis)
from vane_load.loads import cell_loads, library_units
from vane_load.runner import Deck, cache_key, in_parallel, run_decks
from vane_load.solver import crossings, graded_axis, solve
from vane_load.stage import open_stage, unit_scale
from vane_load.stage_nets import read_subcircuit
from vane_load.waveform import Sampled, levels

LADDER_LOADS = 40
LADDER_LIGHTEST_F = 0.1e-15
NEAR_WINDOW_TIME_CONSTANTS = 8.0
TAIL_TIME_CONSTANTS = 12.0
BATCH_CIRCUITS = 4000


def ramp_drive(arc_state, edge, slew, header, vdd, time_scale):
    in_edge = arc_state.edges[edge].in_edge
    ramp = header.ramp_time(slew, in_edge) * time_scale
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    return Drive(np.array([0.0, START, START + ramp]), np.array([v0, v0, v1]),
                 input_crossing(header, in_edge, ramp), START + ramp)


def input_crossing(header, in_edge, ramp):
    fraction = header.input_threshold[in_edge] / 100.0
    return START + ramp * (fraction if in_edge == "rise" else 1.0 - fraction)


def recorded_drive(waveform, transient, samples, header, vdd):
    in_edge = waveform.arc_state.edges[waveform.edge].in_edge
    times = waveform.times(transient.step)
    samples = np.asarray(samples)
    outside = np.nonzero(np.abs(samples - samples[-1]) > SETTLED_FRACTION * vdd)[0]
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    return Drive(times, samples, input_crossing(header, in_edge, waveform.ramp), settled)


@dataclass
class Circuit:
    """One load driven by one arc state's model at one edge and slew."""
    arc_state: ArcState
    edge: str
    slew: float
    c1: float
    r: float
    c2: float
    tag: object


def window(table, drive, c1, r, c2, vdd):
    """End of the near-end edge and end of settling of one load, from the stage's drive at mid swing."""
    current, _, output = table.at(drive.values[-1], vdd / 2)
    if current == 0:
        raise DriverError("the stage drives no current at mid swing")
    lumped = vdd / 2 / abs(current) * (c1 + c2 + max(output, 0.0))
    near = drive.settled + NEAR_WINDOW_TIME_CONSTANTS * lumped
    return near, near + TAIL_TIME_CONSTANTS * (lumped + r * c2)


def windows(circuits, tables, drives, vdd):
    t_near = []
    t_end = []
    for circuit in circuits:
        try:
            near, end = window(tables[circuit.arc_state.index],
                               drives[(circuit.arc_state.index, circuit.edge, circuit.slew)],
                               circuit.c1, circuit.r, circuit.c2, vdd)
        except DriverError as error:
            raise DriverError(f"{circuit.arc_state.label(circuit.edge)} {circuit.edge}: {error}") from None
        t_near.append(near)
        t_end.append(end)
    return np.array(t_near), np.array(t_end)


def solve_circuits(circuits, tables, drives, vdd):
    """Every circuit's time axis and near-end and far-end voltages, and the circuits that failed."""
    order = sorted(tables)
    position = {k: n for n, k in enumerate(order)}
    t_near, t_end = windows(circuits, tables, drives, vdd)
    times = graded_axis(t_near, t_end)
    vd = np.empty_like(times)
    for n, circuit in enumerate(circuits):
        vd[n] = drives[(circuit.arc_state.index, circuit.edge, circuit.slew)].at(times[n])
    which = [position[circuit.arc_state.index] for circuit in circuits]
    rising = np.array([circuit.edge == "rise" for circuit in circuits])
    v_start = np.where(rising, 0.0, vdd)
    near, far, failures = solve([tables[k] for k in order], which, times, vd, [circuit.c1 for circuit in circuits],
                                [circuit.r for circuit in circuits], [circuit.c2 for circuit in circuits], v_start)
    final = np.where(rising, vdd, 0.0)
    for wave, end in ((near, "near"), (far, "far")):
        for k in np.nonzero(np.abs(wave[:, -1] - final) > SETTLED_FRACTION * vdd)[0]:
            failures.setdefault(int(k), f"the {end} end has not settled at {times[k, -1]:.3e} s")
    return times, near, far, failures


def level_volts(header, edge, vdd):
    """Output voltages at the first, delay and second levels of an edge, in the order it crosses them."""
    edge_levels = levels(header, edge)
    return {name: vdd * (getattr(edge_levels, name) if edge == "rise" else 1.0 - getattr(edge_levels, name))
            for name in ("first", "delay", "second")}


def ladder_of(arc, cap_scale):
    """The fixed lumped loads of an arc, in the library's capacitance unit: none at all, then loads spaced
    geometrically from the lightest rung to the kit's largest load index and one step past it.

    The last step gives a bracket to a load whose effective capacitance is the largest index itself (a
    lumped load there crosses a rounding error after a rung placed exactly on it).
    """
    index = arc.tables["cell_rise"].index_2
    lightest = LADDER_LIGHTEST_F / cap_scale
    spacing = (index[-1] / lightest) ** (1.0 / (LADDER_LOADS - 3))
    return np.concatenate([[0.0], lightest * spacing ** np.arange(LADDER_LOADS - 1)])


def edge_crossings(times, waves, circuits, header, vdd):
    """Crossing times at the first, delay and second levels of each circuit's output edge (NaN for none)."""
    result = {name: np.full(len(circuits), np.nan) for name in ("first", "delay", "second")}
    for edge in liberty.EDGES:
        rows = np.array([n for n, circuit in enumerate(circuits) if circuit.edge == edge], dtype=int)
        if not len(rows):
            continue
        for name, volts in level_volts(header, edge, vdd).items():
            result[name][rows] = crossings(times[rows], waves[rows], volts, edge == "rise")
    return result


def ladder_ceff(ladder_c, ladder_t, t, failures=None):
    """Lumped load whose crossing time equals t, by linear interpolation within one bracket of the ladder.

    A light rung can cross later than heavier ones (the Miller charge of a fast input first pushes the
    output past its rail), so the bracket is the first pair of neighbouring rungs on the heavy side of
    the earliest crossing whose times hold t. A rung without a crossing (NaN in `ladder_t`, its reason
    in `failures`) is dropped, and a load loses its value only when its bracket needs that rung.
    Returns the load, the bracket's lighter rung and None, or None, None and the reason.
    """
    ladder_t = np.asarray(ladder_t, dtype=float)
    failures = failures or {}
    valid = np.flatnonzero(np.isfinite(ladder_t))
    if not len(valid):
        return None, None, f"no ladder load gave a crossing ({failures.get(0, 'no reason given')})"

    def needs(n):
        return None, None, (f"its bracket needs ladder load {ladder_c[n]:.4g}, which gave no value: "
                            f"{failures.get(n, 'no reason given')}")

    earliest = int(valid[np.argmin(ladder_t[valid])])
    if t < ladder_t[earliest]:
        lighter = [n for n in range(earliest) if n not in valid]
        if lighter:
            return needs(lighter[-1])
        return None, None, (f"before the ladder's earliest crossing ({t:.4e} s, ladder load "
                            f"{ladder_c[earliest]:.4g} at {ladder_t[earliest]:.4e} s)")
    heavy = valid[valid >= earliest]
    for low, high in zip(heavy[:-1], heavy[1:]):
        if min(ladder_t[low], ladder_t[high]) <= t <= max(ladder_t[low], ladder_t[high]):
            if high != low + 1:
                return needs(low + 1)
            if ladder_t[high] == ladder_t[low]:
                return float(ladder_c[low]), int(low), None
            share = (t - ladder_t[low]) / (ladder_t[high] - ladder_t[low])
            return float(ladder_c[low] + share * (ladder_c[high] - ladder_c[low])), int(low), None
    if heavy[-1] < len(ladder_t) - 1 and t > ladder_t[heavy[-1]]:
        return needs(int(heavy[-1]) + 1)
    if t > np.max(ladder_t[heavy]):
        return None, None, (f"above the ladder ({t:.4e} s after its heaviest crossing at "
                            f"{np.max(ladder_t[heavy]):.4e} s)")
    return None, None, (f"no bracket on the heavy side of the ladder's earliest crossing (load "
                        f"{ladder_c[earliest]:.4g}) holds {t:.4e} s")


def slowest_state(delays):
    """Index of the state with the largest delay; the first wins a tie."""
    return slowest([(delay, 0.0, s) for s, delay in enumerate(delays)])[2]


def model_cell(states, transient, arc_loads, kit_cell, values, header, scales, vdd):
    """Tables, drives and every load's figures and effective capacitances for one cell."""
    time_scale, cap_scale, ohm = scales
    tables = tables_of(values, states)
    drives = {}
    for arc_state in states:
        for edge in served(arc_state):
            for slew in sorted({load.slew for load in arc_loads[arc_state.arc.key]}):
                drives[(arc_state.index, edge, slew)] = ramp_drive(arc_state, edge, slew, header, vdd, time_scale)
    for waveform in transient.waveforms:
        samples = values[f"tran.{waveform.key}"]
        check_swing(waveform, samples, vdd)
        drives[(waveform.arc_state.index, waveform.edge, waveform.slew)] = recorded_drive(
            waveform, transient, samples, header, vdd)

    # the circuits of several arc states go into one solve, because the solver's cost is mostly per step
    batches = []
    for arc_state in states:
        arc = arc_state.arc
        ladder = ladder_of(arc, cap_scale)
        circuits = []
        for edge in served(arc_state):
            for slew in sorted({load.slew for load in arc_loads[arc.key]}):
                circuits += [Circuit(arc_state, edge, slew, c * cap_scale, 0.0, 0.0, ("ladder", n))
                             for n, c in enumerate(ladder)]
                circuits += [Circuit(arc_state, edge, slew, load.c1 * cap_scale, load.r * ohm, load.c2 * cap_scale,
                                     ("load", load.id)) for load in arc_loads[arc.key] if load.slew == slew]
        if not batches or len(batches[-1]) + len(circuits) > BATCH_CIRCUITS:
            batches.append([])
        batches[-1] += circuits

    figures = {}
    waveforms = {}
    for circuits in batches:
        times, near, far, failures = solve_circuits(circuits, tables, drives, vdd)
        near_t = edge_crossings(times, near, circuits, header, vdd)
        far_t = edge_crossings(times, far, circuits, header, vdd)
        for n, circuit in enumerate(circuits):
            arc_state = circuit.arc_state
            key = (arc_state.index, circuit.edge, circuit.slew, circuit.tag)
            crossed = all(np.isfinite(t[name][n]) for t in (near_t, far_t) for name in t)
            if n in failures or not crossed:
                reason = failures.get(n, "a threshold is never crossed within the window")
                figures[key] = {"failure": f"{arc_state.label(circuit.edge)} {circuit.edge}: {reason}"}
                continue
            t_in = drives[(arc_state.index, circuit.edge, circuit.slew)].t_input
            edge_levels = levels(header, circuit.edge)
            figures[key] = {
                "t": {name: float(near_t[name][n]) for name in near_t},
                "near_delay": (near_t["delay"][n] - t_in) / time_scale,
                "near_slew": edge_levels.table_slew(near_t["first"][n], near_t["second"][n]) / time_scale,
                "far_delay": (far_t["delay"][n] - t_in) / time_scale,
                "far_slew": edge_levels.table_slew(far_t["first"][n], far_t["second"][n]) / time_scale}
            if circuit.tag[0] == "load":
                figures[key]["near"] = near_waveform(times[n], near[n], t_in, circuit.edge, vdd, time_scale)

    arcs = []
    for arc in kit_cell.driven_arcs:
        members = {edge: sorted((arc_state for arc_state in states if arc_state.arc is arc and edge in arc_state.edges),
                                key=lambda arc_state: arc_state.edges[edge].state_index)
                   for edge in liberty.EDGES}
        ladder = ladder_of(arc, cap_scale)
        loads = {}
        for load in arc_loads[arc.key]:
            entry = {"load": {"set": load.set, "slew": load.slew, "c1": load.c1, "r": load.r, "c2": load.c2}}
            for edge in liberty.EDGES:
                by_state = [figures[(member.index, edge, load.slew, ("load", load.id))] for member in members[edge]]
                state_indices = [member.edges[edge].state_index for member in members[edge]]
                entry[edge] = load_entry(state_indices, by_state, ladder,
                                         lambda chosen, n: figures[(members[edge][chosen].index, edge, load.slew,
                                                                    ("ladder", n))])
                if entry[edge]["state"] is not None:
                    times, progress, extremes = by_state[state_indices.index(entry[edge]["state"])]["near"]
                    name = f"near.{len(waveforms)}"
                    waveforms[name] = (times, progress)
                    entry[edge]["near_waveform"] = name
                    entry[edge]["near_min"], entry[edge]["near_max"] = extremes
            loads[load.id] = entry
        arcs.append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                     "ladder": [round(float(c), 9) for c in ladder], "loads": loads})
    return tables, drives, arcs, waveforms


def near_waveform(times, volts, t_input, edge, vdd, time_scale):
    """A solved near end as the Ceff stage reads it: time from the input's crossing in the library's
    unit, the edge's progress from 0 to 1, and the lowest and highest voltage in volts."""
    progress = volts / vdd if edge == "rise" else 1.0 - volts / vdd
    extremes = (round(float(np.min(volts)), 5), round(float(np.max(volts)), 5))
    return ((times - t_input) / time_scale).astype(np.float32), progress.astype(np.float32), extremes


def read_near(path):
    """Near-end waveforms of the driver stage's file by name, as sampled progress waveforms."""
    with stage_arrays(path, "near-end waveforms") as arrays:
        names = {name[:-2] for name in arrays.files if name.startswith("near.") and name.endswith(".t")}
        return {name: Sampled(arrays[f"{name}.t"].astype(float), arrays[f"{name}.v"].astype(float))
                for name in names}


FIGURES = ("near_delay", "near_slew", "far_delay", "far_slew")


def load_entry(state_indices, by_state, ladder, rung):
    """One pi load at one edge: the slowest state's own waveform figures and its effective capacitances.

    `by_state` holds the figures of each state in `state_indices`, and rung(position, n) the figures
    of ladder load n driven in the state at that position.
    """
    failed = [figure for figure in by_state if "failure" in figure]
    if failed:
        return {"state": None, "failure": failed[0]["failure"]}
    chosen = slowest_state([figure["near_delay"] for figure in by_state])
    entry = {"state": state_indices[chosen],
             "near_delay_by_state": [round(figure["near_delay"], 7) for figure in by_state],
             "waveform": {name: round(by_state[chosen][name], 7) for name in FIGURES}}
    rungs = [rung(chosen, n) for n in range(len(ladder))]
    dropped = [n for n, figure in enumerate(rungs) if "failure" in figure]
    if dropped:
        entry["dropped_rungs"] = dropped
    entry.update(effective(ladder, rungs, by_state[chosen]))
    return entry


def effective(ladder, rungs, load_figures):
    """C_first, C_delay and C_second of one pi load from the ladder, and the ladder's shape at each."""
    failures = {n: rung["failure"] for n, rung in enumerate(rungs) if "failure" in rung}
    shape = [np.nan if n in failures else
             (rung["t"]["delay"] - rung["t"]["first"]) / (rung["t"]["second"] - rung["t"]["first"])
             for n, rung in enumerate(rungs)]
    result = {"ceff": {}, "shape": {}}
    for name in ("first", "delay", "second"):
        times = [np.nan if n in failures else rung["t"][name] for n, rung in enumerate(rungs)]
        value, low, reason = ladder_ceff(ladder, times, load_figures["t"][name], failures)
        if reason:
            result["failure"] = f"C_{name}: {reason}"
            return result
        share = (value - ladder[low]) / (ladder[low + 1] - ladder[low])
        result["ceff"][name] = round(value, 9)
        result["shape"][name] = round(float(shape[low] + share * (shape[low + 1] - shape[low])), 7)
    return result


def _stage_key(cell_decks, loads_path, sets):
    """Hash of the decks with their netlist and models, the loads and the code that solves them."""
    digest = hashlib.sha256()
    for deck in cell_decks:
        digest.update(cache_key(deck).encode())
    digest.update(Path(loads_path).read_bytes())
    digest.update(" ".join(sets).encode())
    for module in ("driver.py", "driver_tables.py", "solver.py", "stage_nets.py", "waveform.py"):
        digest.update((ROOT / "vane_load" / module).read_bytes())
    return digest.hexdigest()


def write_model(out_dir, cell, kind, key, sets, states, transient, arc_loads, kit_cell, values, header, scales,
                vdd):
    """Solve one cell's models into its loads and write CELL.npz and CELL.json; cells go to worker processes."""
    tables, drives, arcs, waveforms = model_cell(states, transient, arc_loads, kit_cell, values, header, scales, vdd)
    arrays = {"voltages": voltage_axis(GRID_POINTS), "cap_voltages": voltage_axis(CAP_GRID_POINTS)}
    for k, table in tables.items():
        arrays.update({f"current.{k}": table.current, f"miller.{k}": table.miller, f"output.{k}": table.output})
    for (k, edge, slew), drive in drives.items():
        stem = f"drive.{k}.{edge}.{slew!r}"
        arrays.update({f"{stem}.t": drive.times, f"{stem}.v": drive.values,
                       f"{stem}.marks": np.array([drive.t_input, drive.settled])})
    for name, (times, progress) in waveforms.items():
        arrays.update({f"{name}.t": times, f"{name}.v": progress})
    np.savez_compressed(out_dir / f"{cell}.npz", **arrays)
    data = {"cell": cell, "kind": kind, "key": key, "sets": list(sets), "units": library_units(header),
            "arc_states": [{"index": s.index, "arc": s.arc.key, "state": s.state, "moving": s.moving,
                            "internal": s.internal, "related_level": s.related_level, "table": s.table,
                            "edges": {edge: {"state_index": use.state_index, "in_edge": use.in_edge,
                                             "start": use.start, "held": use.held}
                                      for edge, use in s.edges.items()}}
                           for s in states],
            "arcs": arcs}
    path = out_dir / f"{cell}.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def driver(cells, kind="plain", sets=("review", "held_out"), build=ROOT / "build", workers=None, root=ROOT):
    stage = open_stage(cells, kind, root)
    header = stage.header
    scales = (stage.writer.time_scale, stage.writer.cap_scale, unit_scale(header.resistance_unit, "ohm"))
    build = Path(build)
    run_root = build / "runs" / kind
    out_dir = build / "driver" / kind
    plans = []
    decks = []
    for cell in stage.names:
        loads_path, every_load = cell_loads(build, cell, header)
        arc_loads = {key: [load for load in loads if load.set in sets] for key, loads in every_load.items()}
        netlist, port_order = stage.netlist(cell, kind, build)
        text = netlist.read_text()
        _, devices = read_subcircuit(text, cell)
        states = arc_states(cell, stage.kit_cells[cell], devices)
        missing = [arc_state.arc.key for arc_state in states if not arc_loads.get(arc_state.arc.key)]
        if missing:
            raise DriverError(f"{loads_path}: no loads of sets {', '.join(sets)} for arcs {sorted(set(missing))}")
        slews = {key: sorted({load.slew for load in loads}) for key, loads in arc_loads.items()}
        transient = plan_transient(states, slews, header, stage.writer.time_scale)
        writer = DriverDeckWriter(stage)

        # every deck runs in a folder of its own directly under run_root, so one relative path serves all
        folder = (run_root / f"{cell}.driver").resolve()
        relative = (os.path.relpath(Path(netlist).resolve(), folder),
                    os.path.relpath(Path(stage.writer.models).resolve(), folder))
        texts = {f"{cell}.driver": writer.deck(cell, text, *relative, port_order, states)}

        # one gate deck per related pin and slew, so that the runner's workers share a cell's waveforms and
        # the fast ramps are not recorded over the slow ramps' window
        for (pin, position), waveforms in gate_groups(transient.waveforms).items():
            texts[f"{cell}.driver_gate.{pin}.{position}"] = writer.gate_deck(cell, text, *relative, port_order,
                                                                              transient, waveforms)
        cell_decks = [Deck(name, deck_text, expected, includes=[netlist],
                           models=(str(stage.writer.models), stage.corner.process))
                      for name, (deck_text, expected) in texts.items()]
        key = _stage_key(cell_decks, loads_path, sets)
        path = out_dir / f"{cell}.json"
        if path.is_file() and (out_dir / f"{cell}.npz").is_file():
            try:
                if json.loads(path.read_text()).get("key") == key:
                    continue
            except json.JSONDecodeError:
                pass
        plans.append((cell, states, transient, arc_loads, cell_decks, key))
        decks += cell_decks
    results = run_decks(decks, run_root, build / "cache", workers)

    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = []
    for cell, states, transient, arc_loads, cell_decks, key in plans:
        values = {}
        for deck in cell_decks:
            values.update(results[deck.name])
        jobs.append((out_dir, cell, kind, key, sets, states, transient, arc_loads, stage.kit_cells[cell], values,
                     header, scales, stage.corner.vdd))
    return in_parallel(write_model, jobs, workers)
