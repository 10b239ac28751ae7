"""Driver models: each arc's output stage as a current source I(Vd, Vo) with a Miller capacitance
Cm and an output capacitance Co, tabulated in one ngspice deck per cell, with the waveforms of
internal gate nets recorded in one deck per related pin. A model belongs to one arc and side state
and serves the output edges that share its moving gate; models whose stages see the same gate
levels share one table.

The stage solves the model into a fixed ladder of lumped loads and into every pi load of an arc,
state, edge and input slew in one vector, and reads each pi load's effective capacitances off the
ladder by the times at which the near end crosses the lower slew, delay and upper slew thresholds.
"""

import hashlib
import json
import os
import re
import zipfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty
from vane_load.characterise import START, fill, open_stage, slowest, unit_scale
from vane_load.loads import cell_loads, library_units
from vane_load.logic import FunctionError, arc_edges
from vane_load.runner import Deck, cache_key, run_decks
from vane_load.solver import DriverTable, SolverError, crossings, graded_axis, solve
from vane_load.stage_nets import moving_gate, read_subcircuit, table_key
from vane_load.waveform import Sampled, WaveformError, levels

GRID_POINTS = 73
CAP_GRID_POINTS = 25
V_LOW = -0.5
V_HIGH = 2.3
AC_FREQUENCY = 100e6
LADDER_LOADS = 40
LADDER_LIGHTEST_F = 0.1e-15
WAVEFORM_STEPS_PER_RAMP = 40
SETTLED_FRACTION = 0.02
NEAR_WINDOW_TIME_CONSTANTS = 8.0
TAIL_TIME_CONSTANTS = 12.0
RAIL_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class DriverError(VaneError):
    pass


@dataclass
class EdgeUse:
    """One output edge served by a model: the state's place in that edge's state list, the related
    pin's edge, the moving gate's and the output's levels before the edge, and the levels of the
    stage's other gates after it."""
    state_index: int
    in_edge: str
    start: int
    output_start: int
    held: dict


@dataclass
class ArcState:
    """One output-stage model of an arc: a side state, the gate net Vd that drives the stage and the
    output edges it serves.

    Where Vd is internal the related pin sits at `related_level` in the deck. `table` numbers the
    model's table in the table deck, which arc_states sets.
    """
    index: int
    arc: liberty.Arc
    state: dict
    moving: str
    internal: bool
    related_level: int | None
    edges: dict
    table: int | None = None

    def pins(self):
        """Levels of the cell's inputs in the table deck, Vd aside."""
        if self.internal:
            return {**self.state, self.arc.related_pin: self.related_level}
        return dict(self.state)

    def label(self, edge):
        return f"{self.arc.key} state {self.edges[edge].state_index}"


def arc_models(cell, kit_cell, arc, devices, first_index=0):
    """The models of one arc, one per state and moving gate, each serving the edges that share it."""
    if arc.timing_type == "three_state_disable":
        raise DriverError(f"{cell}: arc {arc.key} is a three_state_disable arc, which has no driver model "
                          f"because the cell lets go of its output")
    try:
        setups = arc_edges(kit_cell, arc)
    except FunctionError as error:
        raise DriverError(str(error)) from None
    models = []
    for edge in liberty.EDGES:
        setup = setups[edge]
        related_start = 0 if setup.in_edge == "rise" else 1
        for s, state in enumerate(setup.states):
            where = f"{cell}: arc {arc.key} state {state} output {edge}"
            stage = moving_gate(devices, arc.pin, state, arc.related_pin, start_level=related_start, edge=edge,
                                where=where)

            # The deck forces an internal Vd with a source of its own and sets the related pin at its
            # level after the edge, which it reaches before Vd moves. Both edges share one model where
            # the stage's other gates end at the same levels, so the related pin gates none of them,
            # and always where Vd is the related pin.
            related_level = 1 - related_start if stage.internal else None
            shared = [model for model in models if model.state == state and model.moving == stage.moving
                      and edge not in model.edges
                      and (not stage.internal or all(use.held == stage.held for use in model.edges.values()))]
            if shared:
                model = shared[0]
            else:
                model = ArcState(first_index + len(models), arc, state, stage.moving, stage.internal, related_level,
                                 {})
                models.append(model)
            model.edges[edge] = EdgeUse(s, setup.in_edge, stage.start, setup.start, stage.held)
    return models


def arc_states(cell, kit_cell, devices):
    """The models of every arc that drives the output, with their tables numbered; three-state disable
    arcs have none."""
    found = []
    for arc in kit_cell.driven_arcs:
        found += arc_models(cell, kit_cell, arc, devices, len(found))

    # One table per (output, stage transistors, Vd, levels of the stage's other gates). The deck fixes
    # those gates, and the rest of the cell reaches Vo only through them, so I(Vd, Vo), Cm and Co
    # are the same for every model with that key: all 18 of fa_1 come down to two tables. The Vd
    # waveforms stay per model, edge and slew.
    keys = []
    for model in found:
        key = table_key(devices, model.arc.pin, model.moving, model.pins())
        if key not in keys:
            keys.append(key)
        model.table = keys.index(key)
    return found


def table_models(arc_states):
    """The first model of each table, in table order."""
    first = {}
    for arc_state in arc_states:
        first.setdefault(arc_state.table, arc_state)
    return [first[table] for table in sorted(first)]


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
    """Text of one cell's driver decks: the dc sweep and ac grid of its tables, and the transients that
    record its internal gate waveforms."""

    def __init__(self, stage):
        self.stage = stage
        self.template = (ROOT / "decks" / "driver.sp").read_text()

    def _nodes(self, port_order, arc_state, output, moving_node, related_node):
        outputs = {pin.name for pin in self.stage.kit_cells[arc_state.arc.cell].outputs}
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
            elif port in outputs:
                # another output of the cell is left unloaded, as in the characterisation decks
                nodes.append(f"{output}_{port.lower()}")
            else:
                raise DriverError(f"port {port} of {arc_state.arc.key} state {arc_state.state} is neither a rail, "
                                  f"an input nor an output")
        if arc_state.internal:
            nodes.append(moving_node)
        return nodes

    def _subcircuit(self, cell, arc_state):
        return copy_name(cell, arc_state.moving) if arc_state.internal else cell

    def _fill(self, cell, netlist_text, relative_netlist, arc_states, instances, points):
        copies = sorted({arc_state.moving for arc_state in arc_states if arc_state.internal})
        values = {
            "CELL": cell, "MODELS": str(self.stage.writer.models), "CORNER": self.stage.corner.process,
            "NETLIST": str(relative_netlist), "COPIES": "".join(port_copy(netlist_text, cell, net) for net in copies),
            "TEMP": f"{self.stage.corner.temp:g}", "OPTIONS": "method=gear", "VDD": f"{self.stage.corner.vdd:g}",
            "INSTANCES": "\n".join(instances), "POINTS": "\n".join(points),
        }
        return fill(self.template, values)

    def deck(self, cell, netlist_text, relative_netlist, port_order, arc_states):
        """The table deck: the dc sweep and ac grid of every table, each on its first model."""
        arc_states = table_models(arc_states)
        instances = []
        for arc_state in arc_states:
            k = arc_state.table
            related_level = "vpwr" if arc_state.related_level else "vgnd"
            for side, gate in (("g", "dg"), ("o", "do")):
                related = related_level if arc_state.internal else gate
                nodes = self._nodes(port_order, arc_state, f"y{k}{side}", gate, related)
                instances.append(f"x{k}{side} {' '.join(nodes)} {self._subcircuit(cell, arc_state)}")
                instances.append(f"vam{k}{side} y{k}{side} o{side} 0")
        points, expected = self._control(arc_states)
        return self._fill(cell, netlist_text, relative_netlist, arc_states, instances, points), expected

    def gate_deck(self, cell, netlist_text, relative_netlist, port_order, transient, waveforms):
        """A gate deck: one transient on the cell's time axis that records some of its internal gate
        waveforms.

        The gate decks are apart from the table deck because every dc and ac point would otherwise
        solve the recording copies of the cell too, and fa_1 has 108 of those against two tables.
        """
        vdd = self.stage.corner.vdd
        instances = []
        for waveform in waveforms:
            arc_state = waveform.arc_state
            key = waveform.key
            use = arc_state.edges[waveform.edge]
            v0, v1 = (0.0, vdd) if use.in_edge == "rise" else (vdd, 0.0)
            out_start = use.output_start * vdd
            nodes = self._nodes(port_order, arc_state, f"q{key}", f"w{key}", f"p{key}")
            instances += [f"x{key} {' '.join(nodes)} {self._subcircuit(cell, arc_state)}",
                          f"vq{key} q{key} 0 {out_start:g}",
                          f"vp{key} p{key} 0 pwl(0 {v0:g} {START:.4e} {v0:g} {START + waveform.ramp:.6e} {v1:g})"]

        # internal gate waveforms, output held at its first rail
        points = [f"tran {transient.step:.6e} {transient.stop:.6e} 0 {transient.step:.6e}", "linearize"]
        expected = {}
        for waveform in waveforms:
            key = waveform.key
            points += [f"let w{key} = v(w{key})", f"echo POINT tran.{key} $&w{key}"]
            expected[f"tran.{key}"] = transient.steps + 1
        arc_states = [waveform.arc_state for waveform in waveforms]
        return self._fill(cell, netlist_text, relative_netlist, arc_states, instances, points), expected

    def _control(self, arc_states):
        lines = []
        expected = {}
        step = (V_HIGH - V_LOW) / (GRID_POINTS - 1)

        # current: Vd is the inner loop of the nested sweep; the stop sits a quarter step past the
        # last point, because ngspice drops a last point that rounding puts just beyond the stop
        stop = V_HIGH + step / 4
        lines.append(f"dc vdg {V_LOW:g} {stop:.12g} {step:.12g} vog {V_LOW:g} {stop:.12g} {step:.12g}")
        for arc_state in arc_states:
            k = arc_state.table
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
                    k = arc_state.table
                    lines += [f"let m{k} = imag(i(vam{k}g))", f"let o{k} = imag(i(vam{k}o))"]
                    names += [f"$&m{k}", f"$&o{k}"]
                lines += [f"echo POINT ac.{i}.{j} {' '.join(names)}", "destroy all"]
                expected[f"ac.{i}.{j}"] = 2 * len(arc_states)
        return lines, expected


def served(arc_state):
    """Output edges of a model, in the order of liberty.EDGES."""
    return [edge for edge in liberty.EDGES if edge in arc_state.edges]


def plan_transient(arc_states, slews_by_arc, header, time_scale):
    """Waveforms to record, one per internal arc state, output edge and input slew, on one time axis."""
    waveforms = []
    for arc_state in arc_states:
        if not arc_state.internal:
            continue
        for edge in served(arc_state):
            in_edge = arc_state.edges[edge].in_edge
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


def by_related_pin(waveforms):
    """Waveforms grouped by the related pin of their arc, in the order of first appearance."""
    groups = {}
    for waveform in waveforms:
        groups.setdefault(waveform.arc_state.arc.related_pin, []).append(waveform)
    return groups


def tables_of(values, arc_states):
    """The DriverTable of every arc state from the deck's printed values; models of one table share it."""
    axis = voltage_axis(GRID_POINTS)
    cap_axis = voltage_axis(CAP_GRID_POINTS)
    omega = 2 * np.pi * AC_FREQUENCY
    tables = {}
    for k in sorted({arc_state.table for arc_state in arc_states}):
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
    return {arc_state.index: tables[arc_state.table] for arc_state in arc_states}


def check_swing(waveform, samples, vdd):
    """A recorded gate waveform must start at one rail and settle at the other."""
    arc_state = waveform.arc_state
    rising = arc_state.edges[waveform.edge].start == 0
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    tolerance = SETTLED_FRACTION * vdd
    if abs(samples[0] - first) > tolerance or abs(samples[-1] - last) > tolerance:
        raise DriverError(f"{arc_state.label(waveform.edge)} {waveform.edge} slew {waveform.slew:g}: gate net "
                          f"{arc_state.moving} goes from {samples[0]:.3f} V to {samples[-1]:.3f} V, "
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

    figures = {}
    waveforms = {}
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
        times, near, far, failures = solve_circuits(circuits, tables, drives, vdd)
        near_t = edge_crossings(times, near, circuits, header, vdd)
        far_t = edge_crossings(times, far, circuits, header, vdd)
        for n, circuit in enumerate(circuits):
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


@contextmanager
def stage_arrays(path, what):
    """The driver stage's arrays; a missing file, or one that does not hold `what` as written, stops with
    its path."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: not found; `vane-load driver` writes it")
    try:
        with np.load(path) as arrays:
            yield arrays
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, SolverError, WaveformError) as error:
        raise DriverError(f"{path}: garbled {what} ({type(error).__name__}: {error})") from None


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
    for module in ("driver.py", "solver.py", "stage_nets.py", "waveform.py"):
        digest.update((ROOT / "vane_load" / module).read_bytes())
    return digest.hexdigest()


def read_tables(path):
    """Driver tables by arc-state index, and the gate-net drives by (index, edge, slew), from the stage's file."""
    with stage_arrays(path, "driver tables") as arrays:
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
        writer = DriverDeckWriter(stage)

        # every deck runs in a folder of its own directly under run_root, so one relative path serves all
        relative = os.path.relpath(Path(netlist).resolve(), (run_root / f"{cell}.driver").resolve())
        texts = {f"{cell}.driver": writer.deck(cell, text, relative, port_order, states)}

        # one gate deck per related pin, so that the runner's workers share a cell's waveforms
        for pin, waveforms in by_related_pin(transient.waveforms).items():
            texts[f"{cell}.driver_gate.{pin}"] = writer.gate_deck(cell, text, relative, port_order, transient,
                                                                  waveforms)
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
    written = []
    for cell, states, transient, arc_loads, cell_decks, key in plans:
        values = {}
        for deck in cell_decks:
            values.update(results[deck.name])
        tables, drives, arcs, waveforms = model_cell(states, transient, arc_loads, stage.kit_cells[cell], values,
                                                     header, scales, stage.corner.vdd)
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
        written.append(path)
    return written
