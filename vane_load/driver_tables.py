"""Driver tables: each arc's output stage as a current source I(Vd, Vo) with a Miller capacitance Cm and an
output capacitance Co, tabulated in one ngspice deck per cell. The internal gate waveforms that drive the
stages are recorded with the output loaded by lumped capacitors, in one deck per related pin, input slew
and load.
"""

import re
import zipfile
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty
from vane_load.decks import FLOATING_OHM, START, fill
from vane_load.logic import FunctionError, arc_edges
from vane_load.solver import DriverTable, SolverError
from vane_load.stage_nets import moving_gate, table_key
from vane_load.waveform import WaveformError

GRID_POINTS = 73
CAP_GRID_POINTS = 25
V_LOW = -0.5
V_HIGH = 2.3
AC_FREQUENCY = 100e6
WAVEFORM_STEPS_PER_RAMP = 40
# the longest step of a gate deck: a deck takes the fortieth of its own ramp up to this
WAVEFORM_LONGEST_STEP = 2.5e-12
# a gate deck's window after its ramp, which the gate nets' settling must leave a tenth of; the gate
# nets that a window cuts are recorded again with the window after the ramp WINDOW_GROWTH times as
# long, in at most WINDOW_ROUNDS runs in all
GATE_SETTLING = 1e-9
WINDOW_GROWTH = 1.5
WINDOW_ROUNDS = 4
SETTLED_FRACTION = 0.02
# a recording's gate net must stay within SETTLED_FRACTION of its last rail over this last share of
# its window, else the window has cut it
SETTLED_TAIL = 0.1
# the recordings' loads: the second, fourth and sixth load index of the kit's table for the arc
RECORDING_INDICES = (1, 3, 5)
RAIL_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class DriverError(VaneError):
    pass


class WindowCut(DriverError):
    """A gate deck's window ended before a gate net it records had settled."""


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


def recording_loads(kit_cell, arc):
    """The external loads, in the library's capacitance unit, into which an arc's internal gate nets are
    recorded: the kit table's second, fourth and sixth load index, less the kit's own capacitance of a
    three-state output, which that output's index includes.

    The kit's capacitance and not our own is taken off, so that both netlist kinds record into the
    same loads (our extracted ebufn_4 Z, 8.74 fF, exceeds the kit's second index less nothing but
    its 5.20 fF).
    """
    index = arc.tables["cell_rise"].index_2
    if len(index) <= max(RECORDING_INDICES):
        raise DriverError(f"{arc.cell}: arc {arc.key}: the kit's table has {len(index)} load indices, "
                          f"fewer than the recordings need")
    output = kit_cell.pins[arc.pin]
    offset = output.capacitance if output.three_state is not None else 0.0
    if output.three_state is not None and offset is None:
        raise DriverError(f"{arc.cell}: three-state output {arc.pin} has no capacitance in the kit's Liberty")
    loads = [float(index[i]) - offset for i in RECORDING_INDICES]
    if loads[0] <= 0:
        raise DriverError(f"{arc.cell}: arc {arc.key}: load index {index[RECORDING_INDICES[0]]:g} is not above "
                          f"the output's own capacitance {offset:g}")
    return loads


@dataclass
class Waveform:
    """A recorded internal gate waveform: one input slew and edge, output loaded by a lumped capacitor.

    `position` is the slew's place in its arc's list of slews, `recording` the load's place in the arc's
    recording loads, `load` that capacitance in farads, and `step` and `steps` the step and number of
    steps of the transient that records it.
    """
    key: str
    arc_state: ArcState
    edge: str
    slew: float
    ramp: float
    position: int
    recording: int = 0
    load: float = 0.0
    step: float = 0.0
    steps: int = 0
    settling: float = GATE_SETTLING
    deck_ramp: float = 0.0

    def times(self):
        return self.step * np.arange(self.steps + 1)

    def deck(self, cell):
        """Name of the gate deck that records this waveform; a longer window than the first gets its own."""
        name = f"{cell}.driver_gate.{self.arc_state.arc.related_pin}.{self.position}.{self.recording}"
        return name if self.settling == GATE_SETTLING else f"{name}.w{self.settling / GATE_SETTLING:.4g}"


@dataclass
class Transient:
    """The internal gate waveforms of a cell."""
    waveforms: list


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

    def _fill(self, cell, netlist_text, relative_netlist, relative_models, arc_states, instances, points):
        copies = sorted({arc_state.moving for arc_state in arc_states if arc_state.internal})
        values = {
            "CELL": cell, "MODELS": str(relative_models), "CORNER": self.stage.corner.process,
            "NETLIST": str(relative_netlist), "COPIES": "".join(port_copy(netlist_text, cell, net) for net in copies),
            "TEMP": f"{self.stage.corner.temp:g}", "OPTIONS": "method=gear", "VDD": f"{self.stage.corner.vdd:g}",
            "INSTANCES": "\n".join(instances), "POINTS": "\n".join(points),
        }
        return fill(self.template, values)

    def deck(self, cell, netlist_text, relative_netlist, relative_models, port_order, arc_states):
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
        return (self._fill(cell, netlist_text, relative_netlist, relative_models, arc_states, instances, points),
                expected)

    def gate_deck(self, cell, netlist_text, relative_netlist, relative_models, port_order, waveforms):
        """A gate deck: one transient on the cell's time axis that records some of its internal gate
        waveforms, each with the output driving a lumped capacitor, and the outputs too.

        Every output starts at its level before the edge through an initial condition; a three-state
        output also has the arc decks' 1e12 ohm pull to that level, so that a disabled output starts
        there and not where leakage puts it. The gate decks are apart from the table deck because every
        dc and ac point would otherwise solve the recording copies of the cell too, and fa_1 has 324 of
        those against two tables.
        """
        vdd = self.stage.corner.vdd
        floating = {pin.name for pin in self.stage.kit_cells[cell].outputs if pin.three_state is not None}
        instances = []
        for waveform in waveforms:
            arc_state = waveform.arc_state
            key = waveform.key
            use = arc_state.edges[waveform.edge]
            v0, v1 = (0.0, vdd) if use.in_edge == "rise" else (vdd, 0.0)
            out_start = use.output_start * vdd
            nodes = self._nodes(port_order, arc_state, f"q{key}", f"w{key}", f"p{key}")
            instances += [f"x{key} {' '.join(nodes)} {self._subcircuit(cell, arc_state)}",
                          f"cq{key} q{key} 0 {waveform.load:.6e}",
                          f".ic v(q{key})={out_start:g}",
                          f"vp{key} p{key} 0 pwl(0 {v0:g} {START:.4e} {v0:g} {START + waveform.ramp:.6e} {v1:g})"]
            if arc_state.arc.pin in floating:
                instances += [f"rq{key} q{key} u{key} {FLOATING_OHM:g}", f"vu{key} u{key} 0 {out_start:g}"]

        axes = {(waveform.step, waveform.steps) for waveform in waveforms}
        if len(axes) != 1:
            raise DriverError(f"{cell}: the waveforms of one gate deck need {len(axes)} time axes")
        [(step, steps)] = axes
        points = [f"tran {step:.6e} {step * steps:.6e} 0 {step:.6e}", "linearize"]
        expected = {}
        for waveform in waveforms:
            key = waveform.key
            points += [f"let w{key} = v(w{key})", f"echo POINT tran.{key} $&w{key}",
                       f"let q{key} = v(q{key})", f"echo POINT out.{key} $&q{key}"]
            expected[f"tran.{key}"] = steps + 1
            expected[f"out.{key}"] = steps + 1
        arc_states = [waveform.arc_state for waveform in waveforms]
        return (self._fill(cell, netlist_text, relative_netlist, relative_models, arc_states, instances, points),
                expected)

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


def plan_transient(arc_states, slews_by_arc, loads_by_arc, header, time_scale, cap_scale):
    """Waveforms to record, one per internal arc state, output edge, input slew and recording load, each
    over the window and on the step of its gate deck's slew.

    `loads_by_arc` holds each arc's recording loads in the library's capacitance unit. The window, the
    ramp and 1 ns after it, is the slew's and not the load's, because it has to hold the gate net's
    settling and not the output's: at the fastest held-out slew fa_1's gate net a_995_47# settled
    110 ps later into the sixth index than into the second, where its output took 1.4 ns longer.
    """
    waveforms = []
    for arc_state in arc_states:
        if not arc_state.internal:
            continue
        for edge in served(arc_state):
            in_edge = arc_state.edges[edge].in_edge
            for m, slew in enumerate(slews_by_arc[arc_state.arc.key]):
                ramp = header.ramp_time(slew, in_edge) * time_scale
                for r, load in enumerate(loads_by_arc[arc_state.arc.key]):
                    waveforms.append(Waveform(f"{arc_state.index}{edge[0]}{m}l{r}", arc_state, edge, slew, ramp, m,
                                              r, load * cap_scale))
    for group in gate_groups(waveforms).values():
        ramp = max(waveform.ramp for waveform in group)
        # a round step, so that linearize gives exactly steps + 1 samples
        step = float(f"{min(min(w.ramp for w in group) / WAVEFORM_STEPS_PER_RAMP, WAVEFORM_LONGEST_STEP):.2g}")
        for waveform in group:
            waveform.step = step
            waveform.deck_ramp = ramp
            waveform.steps = int(np.ceil((START + ramp + waveform.settling) / step))
    return Transient(waveforms)


def lengthened(waveform):
    """A waveform again, with the window after its deck's ramp WINDOW_GROWTH times as long, on the same
    step."""
    settling = WINDOW_GROWTH * waveform.settling
    return replace(waveform, settling=settling,
                   steps=int(np.ceil((START + waveform.deck_ramp + settling) / waveform.step)))


def gate_groups(waveforms):
    """Waveforms grouped by the related pin of their arc, the slew's position, the recording load and the
    window, in the order of first appearance; each group is one gate deck."""
    groups = {}
    for waveform in waveforms:
        groups.setdefault((waveform.arc_state.arc.related_pin, waveform.position, waveform.recording,
                           waveform.settling), []).append(waveform)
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


def check_recording(cell, waveform, samples, output, header, vdd):
    """A recorded gate net must start at one rail, settle at the other and stay there over the last
    tenth of its window, and the loaded output must start at its rail and pass the first slew
    threshold of its edge inside the window.

    The output need not go further: the window holds the gate net's settling, and at the sixth index
    the output's tail runs past it (extracted fa_1 A to SUM rising at 59.8 fF stood at 0.887 V at the
    end of a window whose gate net had settled).
    """
    arc_state = waveform.arc_state
    use = arc_state.edges[waveform.edge]
    where = (f"{waveform.deck(cell)}: {arc_state.label(waveform.edge)} {waveform.edge} slew {waveform.slew:g} "
             f"into {waveform.load:.4g} F")
    samples = np.asarray(samples, dtype=float)
    output = np.asarray(output, dtype=float)
    tolerance = SETTLED_FRACTION * vdd
    first, last = (0.0, vdd) if use.start == 0 else (vdd, 0.0)
    if abs(samples[0] - first) > tolerance:
        raise DriverError(f"{where}: gate net {arc_state.moving} starts at {samples[0]:.3f} V, not at its rail")
    # a gate net short of its far rail at the end may still be on its way, so a longer window decides
    if abs(samples[-1] - last) > tolerance:
        raise WindowCut(f"{where}: gate net {arc_state.moving} goes from {samples[0]:.3f} V to {samples[-1]:.3f} V, "
                        f"not from rail to rail, by the end of the window at {waveform.times()[-1]:.4e} s")
    times = waveform.times()
    outside = np.flatnonzero(np.abs(samples - last) > tolerance)
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    if settled > (1.0 - SETTLED_TAIL) * times[-1]:
        raise WindowCut(f"{where}: the window ends at {times[-1]:.4e} s and cuts gate net {arc_state.moving}, "
                        f"which settles only at {settled:.4e} s")
    out_first = use.output_start * vdd
    # the edge's first slew threshold: the lower one of a rising output, the upper one of a falling one
    threshold = (header.slew_lower if waveform.edge == "rise" else header.slew_upper)[waveform.edge] / 100.0 * vdd
    passed = np.max(output) >= threshold if waveform.edge == "rise" else np.min(output) <= threshold
    if abs(output[0] - out_first) > tolerance or not passed:
        raise DriverError(f"{where}: the output starts at {output[0]:.3f} V and reaches "
                          f"{np.max(output) if waveform.edge == 'rise' else np.min(output):.3f} V, not a {waveform.edge} "
                          f"from its rail through {threshold:.3g} V")


@dataclass
class Drive:
    """The moving gate's waveform for one arc state, output edge and input slew, and the external load
    in farads it was recorded into (None for the related pin's own ramp)."""
    times: np.ndarray
    values: np.ndarray
    t_input: float
    settled: float
    load: float | None = None

    def at(self, times):
        return np.interp(times, self.times, self.values)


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


def drive_arrays(drives):
    """The stage file's arrays of every drive: (arc-state index, edge, slew) to its drives, one per
    recording load, lightest first."""
    arrays = {}
    for (k, edge, slew), recorded in drives.items():
        for r, drive in enumerate(recorded):
            stem = f"drive.{k}.{edge}.{r}.{slew!r}"
            load = np.nan if drive.load is None else drive.load
            arrays.update({f"{stem}.t": drive.times, f"{stem}.v": drive.values,
                           f"{stem}.marks": np.array([drive.t_input, drive.settled, load])})
    return arrays


def read_tables(path):
    """Driver tables by arc-state index, and the gate-net drives by (index, edge, slew), each a list with
    one drive per recording load, from the stage's file."""
    with stage_arrays(path, "driver tables") as arrays:
        indices = sorted(int(name.split(".")[1]) for name in arrays.files if name.startswith("current."))
        tables = {k: DriverTable(arrays["voltages"], arrays[f"current.{k}"], arrays["cap_voltages"],
                                 arrays[f"miller.{k}"], arrays[f"output.{k}"]) for k in indices}
        found = {}
        for name in arrays.files:
            if name.startswith("drive.") and name.endswith(".t"):
                stem = name[:-2]
                _, k, edge, r, slew = stem.split(".", 4)
                t_input, settled, load = arrays[f"{stem}.marks"]
                found.setdefault((int(k), edge, float(slew)), {})[int(r)] = Drive(
                    arrays[name], arrays[f"{stem}.v"], float(t_input), float(settled),
                    None if np.isnan(load) else float(load))
    if not tables:
        raise DriverError(f"{path}: holds no driver table")
    drives = {}
    for key, recorded in found.items():
        if sorted(recorded) != list(range(len(recorded))):
            raise DriverError(f"{path}: garbled driver tables (the drives of {key} are recordings {sorted(recorded)})")
        drives[key] = [recorded[r] for r in range(len(recorded))]
    return tables, drives
