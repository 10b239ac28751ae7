"""Driver models solved into loads.

The stage solves each model into a fixed ladder of lumped loads and into every pi load of an arc, state,
edge, input slew and gate-net recording in one vector, and reads each pi load's effective capacitances
off the ladder by the times at which the near end crosses the lower slew, delay and upper slew
thresholds. Where the gate net is internal and recorded into three loads, the load's figures are the
recordings' figures interpolated at its own C_delay (vane_load/recordings.py).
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
from vane_load.driver_tables import (CAP_GRID_POINTS, GRID_POINTS, RECORDING_INDICES, SETTLED_FRACTION,
                                     WINDOW_ROUNDS, ArcState, Drive, DriverDeckWriter, DriverError, WindowCut,
                                     arc_states, check_recording, drive_arrays, gate_groups, lengthened,
                                     plan_transient, recording_loads, served, stage_arrays, tables_of, voltage_axis)
from vane_load.loads import cell_loads, library_units
from vane_load.recordings import MixError, settle
from vane_load.runner import Deck, cache_key, in_parallel, run_decks
from vane_load.solver import TAIL_STEPS, crossings, graded_axis, solve
from vane_load.stage import open_stage, unit_scale
from vane_load.stage_nets import read_subcircuit
from vane_load.waveform import Sampled, levels

LADDER_LOADS = 40
LADDER_LIGHTEST_F = 0.1e-15
NEAR_WINDOW_TIME_CONSTANTS = 8.0
TAIL_TIME_CONSTANTS = 12.0
BATCH_CIRCUITS = 4000
# a ladder load is read only at its near-end crossings, which fall in the uniform steps, and at its last
# step for the settled check, so its tail takes fewer steps than a pi load's far end needs
LADDER_TAIL_STEPS = 200


def ramp_drive(arc_state, edge, slew, header, vdd, time_scale):
    in_edge = arc_state.edges[edge].in_edge
    ramp = header.ramp_time(slew, in_edge) * time_scale
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    return Drive(np.array([0.0, START, START + ramp]), np.array([v0, v0, v1]),
                 input_crossing(header, in_edge, ramp), START + ramp)


def input_crossing(header, in_edge, ramp):
    fraction = header.input_threshold[in_edge] / 100.0
    return START + ramp * (fraction if in_edge == "rise" else 1.0 - fraction)


def recorded_drive(waveform, samples, header, vdd):
    in_edge = waveform.arc_state.edges[waveform.edge].in_edge
    times = waveform.times()
    return settled_drive(times, samples, input_crossing(header, in_edge, waveform.ramp), vdd, waveform.load)


def settled_drive(times, samples, t_input, vdd, load=None):
    """A gate-net drive, settled where it last leaves the band around its last sample."""
    samples = np.asarray(samples, dtype=float)
    outside = np.nonzero(np.abs(samples - samples[-1]) > SETTLED_FRACTION * vdd)[0]
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    return Drive(np.asarray(times, dtype=float), samples, t_input, float(settled), load)


def mixed_drive(drives, mix, vdd):
    """The gate-net drive of a mix of recordings, sample by sample on the union of their time axes."""
    times = np.unique(np.concatenate([drives[r].times for r, _ in mix.shares()]))
    samples = mix.blend(lambda r: drives[r].at(times))
    return settled_drive(times, samples, drives[mix.low].t_input, vdd, None)


@dataclass
class Circuit:
    """One load driven by one arc state's model at one edge and slew, with the gate net's recording
    into the arc's load `recording` (0 where the gate net is the related pin)."""
    arc_state: ArcState
    edge: str
    slew: float
    c1: float
    r: float
    c2: float
    tag: object
    recording: int = 0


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
                               drives[(circuit.arc_state.index, circuit.edge, circuit.slew)][circuit.recording],
                               circuit.c1, circuit.r, circuit.c2, vdd)
        except DriverError as error:
            raise DriverError(f"{circuit.arc_state.label(circuit.edge)} {circuit.edge}: {error}") from None
        t_near.append(near)
        t_end.append(end)
    return np.array(t_near), np.array(t_end)


def solve_circuits(circuits, tables, drives, vdd, tail_steps=TAIL_STEPS):
    """Every circuit's time axis and near-end and far-end voltages, and the circuits that failed."""
    order = sorted(tables)
    position = {k: n for n, k in enumerate(order)}
    t_near, t_end = windows(circuits, tables, drives, vdd)
    times = graded_axis(t_near, t_end, tail_steps=tail_steps)
    vd = np.empty_like(times)
    for n, circuit in enumerate(circuits):
        vd[n] = drives[(circuit.arc_state.index, circuit.edge, circuit.slew)][circuit.recording].at(times[n])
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


def solve_figures(circuits, tables, drives, header, vdd, time_scale):
    """Each circuit's figures by (arc-state index, edge, slew, recording, tag): the near-end crossing
    times, the near and far delay and slew, and for a pi load its near end; or its failure.

    Ladder loads and pi loads are solved apart, on their own tail steps, each in calls of at most
    BATCH_CIRCUITS circuits, because a call's cost is mostly per step.
    """
    figures = {}
    ladder = [circuit for circuit in circuits if circuit.tag[0] == "ladder"]
    others = [circuit for circuit in circuits if circuit.tag[0] != "ladder"]
    for group, tail_steps in ((ladder, LADDER_TAIL_STEPS), (others, TAIL_STEPS)):
        for start in range(0, len(group), BATCH_CIRCUITS):
            figures.update(_group_figures(group[start:start + BATCH_CIRCUITS], tables, drives, header, vdd,
                                          time_scale, tail_steps))
    return figures


def _group_figures(circuits, tables, drives, header, vdd, time_scale, tail_steps):
    figures = {}
    times, near, far, failures = solve_circuits(circuits, tables, drives, vdd, tail_steps)
    near_t = edge_crossings(times, near, circuits, header, vdd)
    far_t = edge_crossings(times, far, circuits, header, vdd)
    for n, circuit in enumerate(circuits):
        arc_state = circuit.arc_state
        key = (arc_state.index, circuit.edge, circuit.slew, circuit.recording, circuit.tag)
        crossed = all(np.isfinite(t[name][n]) for t in (near_t, far_t) for name in t)
        if n in failures or not crossed:
            reason = failures.get(n, "a threshold is never crossed within the window")
            figures[key] = {"failure": f"{arc_state.label(circuit.edge)} {circuit.edge}: {reason}"}
            continue
        t_in = drives[(arc_state.index, circuit.edge, circuit.slew)][circuit.recording].t_input
        edge_levels = levels(header, circuit.edge)
        figures[key] = {
            "t": {name: float(near_t[name][n]) for name in near_t},
            "near_delay": (near_t["delay"][n] - t_in) / time_scale,
            "near_slew": edge_levels.table_slew(near_t["first"][n], near_t["second"][n]) / time_scale,
            "far_delay": (far_t["delay"][n] - t_in) / time_scale,
            "far_slew": edge_levels.table_slew(far_t["first"][n], far_t["second"][n]) / time_scale}
        if circuit.tag[0] == "load":
            figures[key]["near"] = (times[n] - t_in, near[n])
    return figures


def cell_drives(cell, states, transient, arc_loads, values, header, vdd, time_scale):
    """Every model's drives by (arc-state index, edge, slew): the related pin's ramp, or the gate net's
    recordings, checked, lightest load first."""
    drives = {}
    for arc_state in states:
        if arc_state.internal:
            continue
        for edge in served(arc_state):
            for slew in sorted({load.slew for load in arc_loads[arc_state.arc.key]}):
                drives[(arc_state.index, edge, slew)] = [ramp_drive(arc_state, edge, slew, header, vdd, time_scale)]
    recorded = {}
    for waveform in transient.waveforms:
        samples = values[f"tran.{waveform.key}"]
        check_recording(cell, waveform, samples, values[f"out.{waveform.key}"], header, vdd)
        recorded.setdefault((waveform.arc_state.index, waveform.edge, waveform.slew), {})[waveform.recording] = (
            recorded_drive(waveform, samples, header, vdd))
    for key, by_recording in recorded.items():
        drives[key] = [by_recording[r] for r in sorted(by_recording)]
    return drives


def model_cell(cell, states, transient, arc_loads, kit_cell, values, header, scales, vdd):
    """Tables, drives and every load's figures and effective capacitances for one cell."""
    time_scale, cap_scale, ohm = scales
    tables = tables_of(values, states)
    drives = cell_drives(cell, states, transient, arc_loads, values, header, vdd, time_scale)

    circuits = []
    for arc_state in states:
        arc = arc_state.arc
        ladder = ladder_of(arc, cap_scale)
        for edge in served(arc_state):
            for slew in sorted({load.slew for load in arc_loads[arc.key]}):
                for r in range(len(drives[(arc_state.index, edge, slew)])):
                    circuits += [Circuit(arc_state, edge, slew, c * cap_scale, 0.0, 0.0, ("ladder", n), r)
                                 for n, c in enumerate(ladder)]
                    circuits += [Circuit(arc_state, edge, slew, load.c1 * cap_scale, load.r * ohm,
                                         load.c2 * cap_scale, ("load", load.id), r)
                                 for load in arc_loads[arc.key] if load.slew == slew]
    figures = solve_figures(circuits, tables, drives, header, vdd, time_scale)

    arcs = []
    waveforms = {}
    for arc in kit_cell.driven_arcs:
        members = {edge: sorted((arc_state for arc_state in states if arc_state.arc is arc and edge in arc_state.edges),
                                key=lambda arc_state: arc_state.edges[edge].state_index)
                   for edge in liberty.EDGES}
        ladder = ladder_of(arc, cap_scale)
        recordings = recording_loads(kit_cell, arc)
        loads = {}
        for load in arc_loads[arc.key]:
            entry = {"load": {"set": load.set, "slew": load.slew, "c1": load.c1, "r": load.r, "c2": load.c2}}
            for edge in liberty.EDGES:
                by_state = []
                for member in members[edge]:
                    count = len(drives[(member.index, edge, load.slew)])
                    by_state.append(StateFigures(
                        [figures[(member.index, edge, load.slew, r, ("load", load.id))] for r in range(count)],
                        lambda r, n, key=(member.index, edge, load.slew): figures[(*key, r, ("ladder", n))],
                        recordings if count > 1 else None))
                state_indices = [member.edges[edge].state_index for member in members[edge]]
                entry[edge] = load_entry(state_indices, by_state, ladder)
                if entry[edge]["state"] is not None:
                    chosen = by_state[state_indices.index(entry[edge]["state"])]
                    times, progress, extremes = near_waveform(*chosen.near(), edge, vdd, time_scale)
                    name = f"near.{len(waveforms)}"
                    waveforms[name] = (times, progress)
                    entry[edge]["near_waveform"] = name
                    entry[edge]["near_min"], entry[edge]["near_max"] = extremes
            loads[load.id] = entry
        arcs.append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                     "ladder": [round(float(c), 9) for c in ladder],
                     "recording_loads": [round(c, 9) for c in recordings], "loads": loads})
    return tables, drives, arcs, waveforms


def near_waveform(times, volts, edge, vdd, time_scale):
    """A solved near end as the Ceff stage reads it: time from the input's crossing (`times` count from
    it, in seconds) in the library's unit, the edge's progress from 0 to 1, and the lowest and highest
    voltage in volts."""
    progress = volts / vdd if edge == "rise" else 1.0 - volts / vdd
    extremes = (round(float(np.min(volts)), 5), round(float(np.max(volts)), 5))
    return (times / time_scale).astype(np.float32), progress.astype(np.float32), extremes


def read_near(path):
    """Near-end waveforms of the driver stage's file by name, as sampled progress waveforms."""
    with stage_arrays(path, "near-end waveforms") as arrays:
        names = {name[:-2] for name in arrays.files if name.startswith("near.") and name.endswith(".t")}
        return {name: Sampled(arrays[f"{name}.t"].astype(float), arrays[f"{name}.v"].astype(float))
                for name in names}


FIGURES = ("near_delay", "near_slew", "far_delay", "far_slew")


class StateFigures:
    """One state's figures at one pi load and edge: for each recording of its gate net, the pi's own
    figures and, through rung(recording, n), those of ladder load n. With `recordings` (the recording
    loads in the library's unit) the state's figures are the recordings' interpolated at the load's
    own C_delay; without, its one drive's."""

    def __init__(self, by_recording, rung, recordings=None):
        self.by_recording = by_recording
        self.rung = rung
        self.recordings = recordings
        self.mix = None
        self.iterations = 0
        self._effective = {}

    def effective_of(self, recording, ladder):
        if recording not in self._effective:
            rungs = [self.rung(recording, n) for n in range(len(ladder))]
            result = effective(ladder, rungs, self.by_recording[recording])
            dropped = [n for n, figure in enumerate(rungs) if "failure" in figure]
            if dropped:
                result["dropped_rungs"] = dropped
            self._effective[recording] = result
        return self._effective[recording]

    def settle(self, ladder):
        """The mix of recordings at the load's C_delay; a failed recording it needs or an iteration that
        does not settle raises MixError."""
        def c_delay(recording):
            result = self.effective_of(recording, ladder)
            if "failure" in result:
                raise MixError(f"with the recording into {self.recordings[recording]:.4g}: {result['failure']}")
            return result["ceff"]["delay"]

        self.mix, self.iterations = settle(self.recordings, lambda mix: mix.blend(c_delay))

    def figures(self, ladder):
        """The pi's own figures (FIGURES), or a dict with the failure."""
        failed = [figure for figure in self.by_recording if "failure" in figure]
        if self.recordings is None:
            return failed[0] if failed else self.by_recording[0]
        try:
            if failed:
                raise MixError(failed[0]["failure"])
            self.settle(ladder)
        except MixError as error:
            return {"failure": f"gate-net recordings: {error}"}
        return {name: self.mix.blend(lambda r, name=name: self.by_recording[r][name]) for name in FIGURES}

    def effective(self, ladder):
        """The effective capacitances and shapes (and any dropped rungs) of the chosen state."""
        if self.mix is None:
            return self.effective_of(0, ladder)
        result = {"ceff": {}, "shape": {}}
        dropped = set()
        for recording, _ in self.mix.shares():
            dropped.update(self.effective_of(recording, ladder).get("dropped_rungs", []))
        for group in ("ceff", "shape"):
            for name in ("first", "delay", "second"):
                result[group][name] = round(self.mix.blend(
                    lambda r: self.effective_of(r, ladder)[group][name]), 9 if group == "ceff" else 7)
        if dropped:
            result["dropped_rungs"] = sorted(dropped)
        return result

    def near(self):
        """The pi's near end, (time from the input's crossing in seconds, volts), blended on the time axis
        of the mixed recording whose solve ran longest where there is a mix (the other holds its settled
        value past its own end)."""
        if self.mix is None:
            return self.by_recording[0]["near"]
        axes = [self.by_recording[r]["near"][0] for r, _ in self.mix.shares()]
        times = max(axes, key=lambda axis: axis[-1])
        volts = self.mix.blend(lambda r: np.interp(times, *self.by_recording[r]["near"]))
        return times, volts


def load_entry(state_indices, by_state, ladder):
    """One pi load at one edge: the slowest state's own waveform figures and its effective capacitances.

    `by_state` holds the StateFigures of each state in `state_indices`.
    """
    state_figures = [state.figures(ladder) for state in by_state]
    failed = [figure for figure in state_figures if "failure" in figure]
    if failed:
        return {"state": None, "failure": failed[0]["failure"]}
    chosen = slowest_state([figure["near_delay"] for figure in state_figures])
    entry = {"state": state_indices[chosen],
             "near_delay_by_state": [round(figure["near_delay"], 7) for figure in state_figures],
             "waveform": {name: round(state_figures[chosen][name], 7) for name in FIGURES}}
    if any(state.mix is not None for state in by_state):
        entry["mix_by_state"] = [state.mix.as_dict() | {"iterations": state.iterations} if state.mix else None
                                 for state in by_state]
    entry.update(by_state[chosen].effective(ladder))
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
    for module in ("driver.py", "driver_tables.py", "recordings.py", "solver.py", "stage_nets.py", "waveform.py"):
        digest.update((ROOT / "vane_load" / module).read_bytes())
    return digest.hexdigest()


def window_cut(cell, waveform, values, header, vdd):
    """Whether the run of a waveform's gate deck cut its gate net before it settled."""
    try:
        check_recording(cell, waveform, values[f"tran.{waveform.key}"], values[f"out.{waveform.key}"], header, vdd)
    except WindowCut:
        return True
    except DriverError:
        return False
    return False


def circuit_count(states, arc_loads, recordings, arc):
    """The circuits that one arc's models solve, for the order of the jobs."""
    count = 0
    for arc_state in states:
        if arc_state.arc is arc:
            slews = {load.slew for load in arc_loads[arc.key]}
            count += len(arc_state.edges) * (recordings if arc_state.internal else 1) * (
                len(slews) * LADDER_LOADS + len(arc_loads[arc.key]))
    return count


def write_model(out_dir, cell, kind, key, sets, states, transient, arc_loads, kit_cell, values, header, scales, vdd):
    """Solve one cell's models into its loads and write CELL.npz and CELL.json; cells go to worker processes."""
    tables, drives, arcs, waveforms = model_cell(cell, states, transient, arc_loads, kit_cell, values, header, scales,
                                                 vdd)
    arrays = {"voltages": voltage_axis(GRID_POINTS), "cap_voltages": voltage_axis(CAP_GRID_POINTS)}
    for k, table in tables.items():
        arrays.update({f"current.{k}": table.current, f"miller.{k}": table.miller, f"output.{k}": table.output})
    arrays.update(drive_arrays(drives))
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
    writer = DriverDeckWriter(stage)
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
        recordings = {arc.key: recording_loads(stage.kit_cells[cell], arc) for arc in stage.kit_cells[cell].driven_arcs}
        transient = plan_transient(states, slews, recordings, header, stage.writer.time_scale, stage.writer.cap_scale)

        # every deck runs in a folder of its own directly under run_root, so one relative path serves all
        folder = (run_root / f"{cell}.driver").resolve()
        relative = (os.path.relpath(Path(netlist).resolve(), folder),
                    os.path.relpath(Path(stage.writer.models).resolve(), folder))
        texts = {f"{cell}.driver": writer.deck(cell, text, *relative, port_order, states)}

        # one gate deck per related pin, slew and recording load, so that the runner's workers share a
        # cell's waveforms and the fast ramps are not recorded over the slow ramps' window
        for waveforms in gate_groups(transient.waveforms).values():
            texts[waveforms[0].deck(cell)] = writer.gate_deck(cell, text, *relative, port_order, waveforms)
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

    # the gate nets whose window was cut are recorded again with a longer one, and their cell's values
    # take the longer run's
    for _ in range(WINDOW_ROUNDS - 1):
        again = []
        for cell, states, transient, arc_loads, cell_decks, key in plans:
            cut = [waveform for waveform in transient.waveforms
                   if window_cut(cell, waveform, results[waveform.deck(cell)], header, stage.corner.vdd)]
            if not cut:
                continue
            netlist, port_order = stage.netlist(cell, kind, build)
            folder = (run_root / f"{cell}.driver").resolve()
            relative = (os.path.relpath(Path(netlist).resolve(), folder),
                        os.path.relpath(Path(stage.writer.models).resolve(), folder))
            longer = {id(waveform): lengthened(waveform) for waveform in cut}
            transient.waveforms = [longer.get(id(waveform), waveform) for waveform in transient.waveforms]
            for waveforms in gate_groups(list(longer.values())).values():
                deck_text, expected = writer.gate_deck(cell, netlist.read_text(), *relative, port_order, waveforms)
                deck = Deck(waveforms[0].deck(cell), deck_text, expected, includes=[netlist],
                            models=(str(stage.writer.models), stage.corner.process))
                cell_decks.append(deck)
                again.append(deck)
        if not again:
            break
        results.update(run_decks(again, run_root, build / "cache", workers))

    # one job per cell, the largest first; a job per arc would pay the solver's cost per step on many
    # more, smaller calls
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = []
    for cell, states, transient, arc_loads, cell_decks, key in plans:
        values = {}
        for deck in cell_decks:
            values.update(results[deck.name])
        kit_cell = stage.kit_cells[cell]
        jobs.append((sum(circuit_count(states, arc_loads, len(RECORDING_INDICES), arc) for arc in kit_cell.driven_arcs),
                     (out_dir, cell, kind, key, sets, states, transient, arc_loads, kit_cell, values, header, scales,
                      stage.corner.vdd)))
    jobs.sort(key=lambda job: -job[0])
    paths = in_parallel(write_model, [job[1] for job in jobs], workers)
    return paths
