"""Driver tables: each arc's output stage as a current source I(Vd, Vo) with a Miller capacitance Cm and an
output capacitance Co, tabulated in one ngspice deck per cell. The internal gate waveforms that drive the
stages are recorded in one deck per related pin.
"""

import re
import zipfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty
from vane_load.decks import START, fill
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
SETTLED_FRACTION = 0.02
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
    """A recorded internal gate waveform: one input slew and edge, output held at its first rail.

    `position` is the slew's place in its arc's list of slews, and `steps` the number of steps of the
    transient that records it.
    """
    key: str
    arc_state: ArcState
    edge: str
    slew: float
    ramp: float
    position: int
    steps: int = 0

    def times(self, step):
        return step * np.arange(self.steps + 1)


@dataclass
class Transient:
    """The internal gate waveforms of a cell and the one time step on which every one is recorded."""
    waveforms: list
    step: float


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

    def gate_deck(self, cell, netlist_text, relative_netlist, relative_models, port_order, transient,
                  waveforms):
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
        steps = {waveform.steps for waveform in waveforms}
        if len(steps) != 1:
            raise DriverError(f"{cell}: the waveforms of one gate deck need {len(steps)} transient lengths")
        [steps] = steps
        stop = transient.step * steps
        points = [f"tran {transient.step:.6e} {stop:.6e} 0 {transient.step:.6e}", "linearize"]
        expected = {}
        for waveform in waveforms:
            key = waveform.key
            points += [f"let w{key} = v(w{key})", f"echo POINT tran.{key} $&w{key}"]
            expected[f"tran.{key}"] = steps + 1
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


def plan_transient(arc_states, slews_by_arc, header, time_scale):
    """Waveforms to record, one per internal arc state, output edge and input slew, all on the step of
    the fastest ramp, each over the window of the slowest ramp of its gate deck."""
    waveforms = []
    for arc_state in arc_states:
        if not arc_state.internal:
            continue
        for edge in served(arc_state):
            in_edge = arc_state.edges[edge].in_edge
            for m, slew in enumerate(slews_by_arc[arc_state.arc.key]):
                ramp = header.ramp_time(slew, in_edge) * time_scale
                waveforms.append(Waveform(f"{arc_state.index}{edge[0]}{m}", arc_state, edge, slew, ramp, m))
    if not waveforms:
        return Transient([], 0.0)

    # a round step, so that linearize gives exactly steps + 1 samples
    step = float(f"{min(waveform.ramp for waveform in waveforms) / WAVEFORM_STEPS_PER_RAMP:.2g}")
    for group in gate_groups(waveforms).values():
        stop = START + 2 * max(waveform.ramp for waveform in group) + 1e-9
        for waveform in group:
            waveform.steps = int(np.ceil(stop / step))
    return Transient(waveforms, step)


def gate_groups(waveforms):
    """Waveforms grouped by the related pin of their arc and the slew's position, in the order of first
    appearance; each group is one gate deck."""
    groups = {}
    for waveform in waveforms:
        groups.setdefault((waveform.arc_state.arc.related_pin, waveform.position), []).append(waveform)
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
