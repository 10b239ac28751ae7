"""Driver models: each arc's output stage as a current source I(Vd, Vo) with a Miller capacitance
Cm and an output capacitance Co, tabulated in one ngspice session per cell.

The stage solves the model into a fixed ladder of lumped loads and into every pi load of an arc,
state, edge and input slew in one vector, and reads each pi load's effective capacitances off the
ladder by the times at which the near end crosses the lower slew, delay and upper slew thresholds.
"""

import hashlib
import json
import os
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty
from vane_load.characterise import START, fill, input_edge, open_stage, slowest, unit_scale
from vane_load.loads import cell_loads, library_units
from vane_load.logic import sensitising_states
from vane_load.runner import Deck, cache_key, run_decks
from vane_load.solver import DriverTable, SolverError, crossings, graded_axis, solve
from vane_load.stage_nets import moving_gate, read_subcircuit
from vane_load.waveform import levels

GRID_POINTS = 73
CAP_GRID_POINTS = 25
V_LOW = -0.5
V_HIGH = 2.3
AC_FREQUENCY = 100e6
LADDER_LOADS = 40
WAVEFORM_STEPS_PER_RAMP = 40
SETTLED_FRACTION = 0.02
NEAR_WINDOW_TIME_CONSTANTS = 8.0
TAIL_TIME_CONSTANTS = 12.0
RAIL_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class DriverError(VaneError):
    pass


@dataclass
class ArcState:
    """One arc in one sensitising state, and the gate net that drives its output stage."""
    index: int
    arc: liberty.Arc
    state_index: int
    state: dict
    moving: str
    internal: bool
    start: dict

    @property
    def name(self):
        return f"{self.arc.key} state {self.state_index}"


def arc_states(cell, kit_cell, devices):
    """Every combinational arc and sensitising state of a cell, with its output stage's moving gate."""
    inputs = [pin.name for pin in kit_cell.inputs]
    found = []
    for arc in kit_cell.arcs:
        if arc.timing_type != "combinational":
            raise DriverError(f"{cell}: timing_type {arc.timing_type} has no driver model yet")
        states = sensitising_states(kit_cell.pins[arc.pin].function, arc.related_pin, inputs, arc.timing_sense)
        if not states:
            raise DriverError(f"{cell}: arc {arc.key} has no sensitising state")
        for s, state in enumerate(states):
            stages = {}
            for edge in liberty.EDGES:
                start = 0 if input_edge(edge, arc.timing_sense) == "rise" else 1
                where = f"{cell}: arc {arc.key} state {state} output {edge}"
                stages[edge] = moving_gate(devices, arc.pin, state, arc.related_pin, start, where)
            if stages["rise"].moving != stages["fall"].moving:
                raise DriverError(f"{cell}: arc {arc.key} state {state}: the moving gate differs between edges")
            found.append(ArcState(len(found), arc, s, state, stages["rise"].moving, stages["rise"].internal,
                                  {edge: stages[edge].start for edge in liberty.EDGES}))
    return found


def copy_name(cell, net):
    return f"{cell}__{re.sub(r'[^A-Za-z0-9_]', '_', net)}"


def port_copy(netlist_text, cell, net):
    """The subcircuit with `net` brought out as a last port, under a name of its own."""
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*?)$(.*?^\.ends)", netlist_text, re.M | re.S | re.I)
    if match is None:
        raise DriverError(f"subcircuit {cell} not found")
    return f".subckt {copy_name(cell, net)} {match.group(1).strip()} {net}{match.group(2)}\n"


def voltage_axis(points):
    return np.linspace(V_LOW, V_HIGH, points)


@dataclass
class Waveform:
    """A recorded internal gate waveform: one input slew and edge, output held at its first rail."""
    key: str
    arc_state: ArcState
    edge: str
    slew: float
    ramp: float


@dataclass
class Transient:
    """The one transient of a cell's deck that records every internal gate waveform."""
    waveforms: list
    step: float
    steps: int

    @property
    def stop(self):
        return self.step * self.steps

    def times(self):
        return self.step * np.arange(self.steps + 1)


class DriverDeckWriter:
    """Text of one cell's driver deck: its dc sweep, its ac grid and its gate-waveform transient."""

    def __init__(self, stage):
        self.stage = stage
        self.template = (ROOT / "decks" / "driver.sp").read_text()

    def _nodes(self, port_order, arc_state, output, moving_node, related_node):
        nodes = []
        for port in port_order:
            if port in RAIL_NETS:
                nodes.append(RAIL_NETS[port])
            elif port == arc_state.arc.pin:
                nodes.append(output)
            elif port == arc_state.arc.related_pin:
                nodes.append(related_node)
            elif port in arc_state.state:
                nodes.append("vpwr" if arc_state.state[port] else "vgnd")
            else:
                raise DriverError(f"port {port} of {arc_state.name} is neither a rail, an input nor the output")
        if arc_state.internal:
            nodes.append(moving_node)
        return nodes

    def _subcircuit(self, cell, arc_state):
        return copy_name(cell, arc_state.moving) if arc_state.internal else cell

    def deck(self, cell, netlist_text, relative_netlist, port_order, arc_states, transient):
        vdd = self.stage.corner.vdd
        copies = sorted({arc_state.moving for arc_state in arc_states if arc_state.internal})
        instances = []
        for arc_state in arc_states:
            k = arc_state.index
            related_level = "vpwr" if arc_state.start["rise"] else "vgnd"
            for side, gate in (("g", "dg"), ("o", "do")):
                related = related_level if arc_state.internal else gate
                nodes = self._nodes(port_order, arc_state, f"y{k}{side}", gate, related)
                instances.append(f"x{k}{side} {' '.join(nodes)} {self._subcircuit(cell, arc_state)}")
                instances.append(f"vam{k}{side} y{k}{side} o{side} 0")
        for waveform in transient.waveforms:
            arc_state = waveform.arc_state
            key = waveform.key
            in_edge = input_edge(waveform.edge, arc_state.arc.timing_sense)
            v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
            out_start = 0.0 if waveform.edge == "rise" else vdd
            nodes = self._nodes(port_order, arc_state, f"q{key}", f"w{key}", f"p{key}")
            instances += [f"x{key} {' '.join(nodes)} {self._subcircuit(cell, arc_state)}",
                          f"vq{key} q{key} 0 {out_start:g}",
                          f"vp{key} p{key} 0 pwl(0 {v0:g} {START:.4e} {v0:g} {START + waveform.ramp:.6e} {v1:g})"]
        points, expected = self._control(arc_states, transient)
        values = {
            "CELL": cell, "MODELS": str(self.stage.writer.models), "CORNER": self.stage.corner.process,
            "NETLIST": str(relative_netlist), "COPIES": "".join(port_copy(netlist_text, cell, net) for net in copies),
            "TEMP": f"{self.stage.corner.temp:g}", "OPTIONS": "method=gear", "VDD": f"{vdd:g}",
            "INSTANCES": "\n".join(instances), "POINTS": "\n".join(points),
        }
        return fill(self.template, values), expected

    def _control(self, arc_states, transient):
        lines = []
        expected = {}
        step = (V_HIGH - V_LOW) / (GRID_POINTS - 1)

        # current: Vd is the inner loop of the nested sweep; the stop sits a quarter step past the
        # last point, because ngspice drops a last point that rounding puts just beyond the stop
        stop = V_HIGH + step / 4
        lines.append(f"dc vdg {V_LOW:g} {stop:.12g} {step:.12g} vog {V_LOW:g} {stop:.12g} {step:.12g}")
        for arc_state in arc_states:
            k = arc_state.index
            lines += [f"let i{k} = i(vam{k}g)", f"echo POINT dc.{k} $&i{k}"]
            expected[f"dc.{k}"] = GRID_POINTS * GRID_POINTS
        lines.append("destroy all")

        # capacitances: one ac point per operating point of the coarser grid
        for i, vd in enumerate(voltage_axis(CAP_GRID_POINTS)):
            for j, vo in enumerate(voltage_axis(CAP_GRID_POINTS)):
                lines += [f"alter vdg dc={vd:.6g}", f"alter vdo dc={vd:.6g}", f"alter vog dc={vo:.6g}",
                          f"alter voo dc={vo:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
                names = []
                for arc_state in arc_states:
                    k = arc_state.index
                    lines += [f"let m{k} = imag(i(vam{k}g))", f"let o{k} = imag(i(vam{k}o))"]
                    names += [f"$&m{k}", f"$&o{k}"]
                lines += [f"echo POINT ac.{i}.{j} {' '.join(names)}", "destroy all"]
                expected[f"ac.{i}.{j}"] = 2 * len(arc_states)

        # internal gate waveforms, output held at its first rail
        if transient.waveforms:
            lines += [f"tran {transient.step:.6e} {transient.stop:.6e} 0 {transient.step:.6e}", "linearize"]
            for waveform in transient.waveforms:
                key = waveform.key
                lines += [f"let w{key} = v(w{key})", f"echo POINT tran.{key} $&w{key}"]
                expected[f"tran.{key}"] = transient.steps + 1
        return lines, expected


def plan_transient(arc_states, slews_by_arc, header, time_scale):
    """Waveforms to record, one per internal arc state, output edge and input slew, on one time axis."""
    waveforms = []
    for arc_state in arc_states:
        if not arc_state.internal:
            continue
        for edge in liberty.EDGES:
            in_edge = input_edge(edge, arc_state.arc.timing_sense)
            for m, slew in enumerate(slews_by_arc[arc_state.arc.key]):
                ramp = header.ramp_time(slew, in_edge) * time_scale
                waveforms.append(Waveform(f"{arc_state.index}{edge[0]}{m}", arc_state, edge, slew, ramp))
    if not waveforms:
        return Transient([], 0.0, 0)
    fastest = min(waveform.ramp for waveform in waveforms)
    slowest_ramp = max(waveform.ramp for waveform in waveforms)

    # a round step, so that linearize gives exactly steps + 1 samples
    step = float(f"{fastest / WAVEFORM_STEPS_PER_RAMP:.2g}")
    stop = START + 2 * slowest_ramp + 1e-9
    return Transient(waveforms, step, int(np.ceil(stop / step)))


def tables_of(values, arc_states):
    """The DriverTable of every arc state from the deck's printed values."""
    axis = voltage_axis(GRID_POINTS)
    cap_axis = voltage_axis(CAP_GRID_POINTS)
    omega = 2 * np.pi * AC_FREQUENCY
    tables = {}
    for arc_state in arc_states:
        k = arc_state.index
        # the nested sweep prints Vd fastest, so rows of the reshaped vector are Vo
        current = np.asarray(values[f"dc.{k}"]).reshape(GRID_POINTS, GRID_POINTS).T
        miller = np.empty((CAP_GRID_POINTS, CAP_GRID_POINTS))
        output = np.empty((CAP_GRID_POINTS, CAP_GRID_POINTS))
        for i in range(CAP_GRID_POINTS):
            for j in range(CAP_GRID_POINTS):
                point = values[f"ac.{i}.{j}"]
                miller[i, j] = point[2 * k] / omega
                output[i, j] = -point[2 * k + 1] / omega
        tables[k] = DriverTable(axis, current, cap_axis, miller, output)
    return tables


def check_swing(waveform, samples, vdd):
    """A recorded gate waveform must start at one rail and settle at the other."""
    rising = waveform.arc_state.start[waveform.edge] == 0
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    tolerance = SETTLED_FRACTION * vdd
    if abs(samples[0] - first) > tolerance or abs(samples[-1] - last) > tolerance:
        raise DriverError(f"{waveform.arc_state.name} {waveform.edge} slew {waveform.slew:g}: gate net "
                          f"{waveform.arc_state.moving} goes from {samples[0]:.3f} V to {samples[-1]:.3f} V, "
                          f"not from rail to rail")


@dataclass
class Drive:
    """The moving gate's waveform for one arc state, output edge and input slew."""
    times: np.ndarray
    values: np.ndarray
    t_input: float
    settled: float

    def at(self, times):
        return np.interp(times, self.times, self.values)


def ramp_drive(arc_state, edge, slew, header, vdd, time_scale):
    in_edge = input_edge(edge, arc_state.arc.timing_sense)
    ramp = header.ramp_time(slew, in_edge) * time_scale
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    return Drive(np.array([0.0, START, START + ramp]), np.array([v0, v0, v1]),
                 input_crossing(header, in_edge, ramp), START + ramp)


def input_crossing(header, in_edge, ramp):
    fraction = header.input_threshold[in_edge] / 100.0
    return START + ramp * (fraction if in_edge == "rise" else 1.0 - fraction)


def recorded_drive(waveform, transient, samples, header, vdd):
    in_edge = input_edge(waveform.edge, waveform.arc_state.arc.timing_sense)
    times = transient.times()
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
            raise DriverError(f"{circuit.arc_state.name} {circuit.edge}: {error}") from None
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


def ladder_of(arc):
    """The fixed lumped loads of an arc: spaced geometrically over the kit's load index."""
    index = arc.tables["cell_rise"].index_2
    return np.geomspace(index[0], index[-1], LADDER_LOADS)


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


def ladder_ceff(ladder_c, ladder_t, t):
    """Lumped load whose crossing time equals t, by linear interpolation on the ladder.

    Returns the load and a flag; a time outside the ladder gives no load and says which side.
    """
    ladder_t = np.asarray(ladder_t, dtype=float)
    if np.any(np.diff(ladder_t) <= 0):
        raise DriverError("ladder crossing times do not grow with the load")
    if t < ladder_t[0]:
        return None, f"below the ladder ({t:.4e} s before its lightest load's {ladder_t[0]:.4e} s)"
    if t > ladder_t[-1]:
        return None, f"above the ladder ({t:.4e} s after its heaviest load's {ladder_t[-1]:.4e} s)"
    return float(np.interp(t, ladder_t, ladder_c)), None


def slowest_state(delays):
    """Index of the state with the largest delay; the first wins a tie."""
    return slowest([(delay, 0.0, s) for s, delay in enumerate(delays)])[2]


def model_cell(states, transient, arc_loads, kit_cell, values, header, scales, vdd):
    """Tables, drives and every load's figures and effective capacitances for one cell."""
    time_scale, cap_scale, ohm = scales
    tables = tables_of(values, states)
    drives = {}
    for arc_state in states:
        for edge in liberty.EDGES:
            for slew in sorted({load.slew for load in arc_loads[arc_state.arc.key]}):
                drives[(arc_state.index, edge, slew)] = ramp_drive(arc_state, edge, slew, header, vdd, time_scale)
    for waveform in transient.waveforms:
        samples = values[f"tran.{waveform.key}"]
        check_swing(waveform, samples, vdd)
        drives[(waveform.arc_state.index, waveform.edge, waveform.slew)] = recorded_drive(
            waveform, transient, samples, header, vdd)

    figures = {}
    for arc_state in states:
        arc = arc_state.arc
        ladder = ladder_of(arc)
        circuits = []
        for edge in liberty.EDGES:
            for slew in sorted({load.slew for load in arc_loads[arc.key]}):
                circuits += [Circuit(arc_state, edge, slew, c * cap_scale, 0.0, 0.0, ("ladder", n))
                             for n, c in enumerate(ladder)]
                circuits += [Circuit(arc_state, edge, slew, load.c1 * cap_scale, load.r * ohm, load.c2 * cap_scale,
                                     ("load", load.id)) for load in arc_loads[arc.key] if load.slew == slew]
        times, near, far, failures = solve_circuits(circuits, tables, drives, vdd)
        near_t = edge_crossings(times, near, circuits, header, vdd)
        far_t = edge_crossings(times, far, circuits, header, vdd)
        for n, circuit in enumerate(circuits):
            key = (arc_state.index, circuit.edge, circuit.slew, circuit.tag)
            crossed = all(np.isfinite(t[name][n]) for t in (near_t, far_t) for name in t)
            if n in failures or not crossed:
                reason = failures.get(n, "a threshold is never crossed within the window")
                figures[key] = {"failure": f"{arc_state.name} {circuit.edge}: {reason}"}
                continue
            t_in = drives[(arc_state.index, circuit.edge, circuit.slew)].t_input
            edge_levels = levels(header, circuit.edge)
            figures[key] = {
                "t": {name: float(near_t[name][n]) for name in near_t},
                "near_delay": (near_t["delay"][n] - t_in) / time_scale,
                "near_slew": edge_levels.table_slew(near_t["first"][n], near_t["second"][n]) / time_scale,
                "far_delay": (far_t["delay"][n] - t_in) / time_scale,
                "far_slew": edge_levels.table_slew(far_t["first"][n], far_t["second"][n]) / time_scale}

    arcs = []
    for arc in kit_cell.arcs:
        members = [arc_state for arc_state in states if arc_state.arc is arc]
        ladder = ladder_of(arc)
        loads = {}
        for load in arc_loads[arc.key]:
            entry = {"load": {"set": load.set, "slew": load.slew, "c1": load.c1, "r": load.r, "c2": load.c2}}
            for edge in liberty.EDGES:
                by_state = [figures[(member.index, edge, load.slew, ("load", load.id))] for member in members]
                entry[edge] = load_entry(members, by_state, ladder,
                                         lambda member, n: figures[(member.index, edge, load.slew, ("ladder", n))])
            loads[load.id] = entry
        arcs.append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                     "ladder": [round(float(c), 7) for c in ladder], "loads": loads})
    return tables, drives, arcs


FIGURES = ("near_delay", "near_slew", "far_delay", "far_slew")


def load_entry(members, by_state, ladder, rung):
    """One pi load at one edge: the slowest state's own waveform figures and its effective capacitances."""
    failed = [figure for figure in by_state if "failure" in figure]
    if failed:
        return {"state": None, "failure": failed[0]["failure"]}
    chosen = slowest_state([figure["near_delay"] for figure in by_state])
    member = members[chosen]
    entry = {"state": member.state_index,
             "near_delay_by_state": [round(figure["near_delay"], 7) for figure in by_state],
             "waveform": {name: round(by_state[chosen][name], 7) for name in FIGURES}}
    rungs = [rung(member, n) for n in range(len(ladder))]
    broken = [n for n, figure in enumerate(rungs) if "failure" in figure]
    if broken:
        entry["failure"] = f"ladder load {ladder[broken[0]]:.4g}: {rungs[broken[0]]['failure']}"
        return entry
    entry.update(effective(ladder, rungs, by_state[chosen]))
    return entry


def effective(ladder, rungs, load_figures):
    """C_first, C_delay and C_second of one pi load from the ladder, and the ladder's shape at each."""
    shape = [(rung["t"]["delay"] - rung["t"]["first"]) / (rung["t"]["second"] - rung["t"]["first"])
             for rung in rungs]
    result = {"ceff": {}, "shape": {}}
    for name in ("first", "delay", "second"):
        value, flag = ladder_ceff(ladder, [rung["t"][name] for rung in rungs], load_figures["t"][name])
        if flag:
            result["failure"] = f"C_{name} {flag}"
            return result
        result["ceff"][name] = round(value, 9)
        result["shape"][name] = round(float(np.interp(value, ladder, shape)), 7)
    return result


def _stage_key(deck, loads_path, sets):
    """Hash of the deck with its netlist and models, the loads and the code that solves them."""
    digest = hashlib.sha256(cache_key(deck).encode())
    digest.update(Path(loads_path).read_bytes())
    digest.update(" ".join(sets).encode())
    for module in ("driver.py", "solver.py", "stage_nets.py", "waveform.py"):
        digest.update((ROOT / "vane_load" / module).read_bytes())
    return digest.hexdigest()


def read_tables(path):
    """Driver tables by arc-state index, and the gate-net drives by (index, edge, slew), from the stage's file."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: not found; `vane-load driver` writes it")
    try:
        with np.load(path) as arrays:
            indices = sorted(int(name.split(".")[1]) for name in arrays.files if name.startswith("current."))
            tables = {k: DriverTable(arrays["voltages"], arrays[f"current.{k}"], arrays["cap_voltages"],
                                     arrays[f"miller.{k}"], arrays[f"output.{k}"]) for k in indices}
            drives = {}
            for name in arrays.files:
                if name.startswith("drive.") and name.endswith(".t"):
                    stem = name[:-2]
                    _, k, edge, slew = stem.split(".", 3)
                    t_input, settled = arrays[f"{stem}.marks"]
                    drives[(int(k), edge, float(slew))] = Drive(arrays[name], arrays[f"{stem}.v"], float(t_input),
                                                                float(settled))
    except (OSError, ValueError, KeyError, zipfile.BadZipFile) as error:
        raise DriverError(f"{path}: garbled driver tables ({type(error).__name__}: {error})") from None
    except SolverError as error:
        raise DriverError(f"{path}: garbled driver tables ({error})") from None
    if not tables:
        raise DriverError(f"{path}: holds no driver table")
    return tables, drives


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
        name = f"{cell}.driver"
        relative = os.path.relpath(Path(netlist).resolve(), (run_root / name).resolve())
        deck_text, expected = DriverDeckWriter(stage).deck(cell, text, relative, port_order, states, transient)
        deck = Deck(name, deck_text, expected, includes=[netlist],
                    models=(str(stage.writer.models), stage.corner.process))
        key = _stage_key(deck, loads_path, sets)
        path = out_dir / f"{cell}.json"
        if path.is_file() and (out_dir / f"{cell}.npz").is_file():
            try:
                if json.loads(path.read_text()).get("key") == key:
                    continue
            except json.JSONDecodeError:
                pass
        plans.append((cell, states, transient, arc_loads, deck, key))
        decks.append(deck)
    results = run_decks(decks, run_root, build / "cache", workers)

    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, states, transient, arc_loads, deck, key in plans:
        tables, drives, arcs = model_cell(states, transient, arc_loads, stage.kit_cells[cell], results[deck.name],
                                          header, scales, stage.corner.vdd)
        arrays = {"voltages": voltage_axis(GRID_POINTS), "cap_voltages": voltage_axis(CAP_GRID_POINTS)}
        for k, table in tables.items():
            arrays.update({f"current.{k}": table.current, f"miller.{k}": table.miller, f"output.{k}": table.output})
        for (k, edge, slew), drive in drives.items():
            stem = f"drive.{k}.{edge}.{slew!r}"
            arrays.update({f"{stem}.t": drive.times, f"{stem}.v": drive.values,
                           f"{stem}.marks": np.array([drive.t_input, drive.settled])})
        np.savez_compressed(out_dir / f"{cell}.npz", **arrays)
        data = {"cell": cell, "kind": kind, "key": key, "sets": list(sets), "units": library_units(header),
                "arc_states": [{"index": s.index, "arc": s.arc.key, "state_index": s.state_index, "state": s.state,
                                "moving": s.moving, "internal": s.internal} for s in states],
                "arcs": arcs}
        path = out_dir / f"{cell}.json"
        path.write_text(json.dumps(data, indent=1))
        written.append(path)
    return written
