"""Lumped-load characterisation of combinational arcs in ngspice.

One deck per cell, related pin and output loads the models once and walks every side state, both
output edges and the 10 by 10 grid of input slew and load with `alterparam` and `reset`. Each
point has its own stop time and maximum step, estimated from the kit's table at that point. The
table entry is the slowest side state at each point, and its slew goes with it.
"""

import itertools
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty, netlists, spec
from vane_load.kit import open_kit
from vane_load.logic import FunctionError, arc_edges, compile_function
from vane_load.runner import Deck, run_decks

GRID_POINTS = 10
START = 20e-12
# disable arcs: the pull resistor and the share of the swing the output must move through it
PULL_OHM = 10e3
DISABLE_MOVE = 0.1
# the pull resistor of every other point, which leaks under 1e-11 of the output's current
FLOATING_OHM = 1e12
CAPACITANCE_SLEW_INDEX = 4
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class CharacteriseError(VaneError):
    pass


def unit_scale(text, base):
    match = re.fullmatch(r"\s*([0-9.]+)?\s*([fpnumk]?)" + base + r"\s*", text.lower())
    if match is None:
        raise CharacteriseError(f"unit {text!r} is not a multiple of {base}")
    return float(match.group(1) or 1.0) * SCALE[match.group(2)]


def log_grid(low, high, count=GRID_POINTS):
    values = np.geomspace(low, high, count)
    return [float(f"{value:.6g}") for value in values]


def slowest(candidates):
    """The (delay, slew, state) with the largest delay; the first wins a tie."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_of(kind, root=ROOT):
    table = spec.signoff_limits(kind, root)
    corners = spec.value(table, "corner")
    if len(corners) != 1:
        raise CharacteriseError(f"signoff/{kind}.limits.toml: expected one corner, found {len(corners)}")
    corner = corners[0]
    return table["kit"], Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))


@dataclass
class ArcPlan:
    arc: liberty.Arc
    edges: dict
    slews: list
    loads: list


def plan_arcs(cell, kit_cell):
    plans = []
    for arc in kit_cell.arcs:
        try:
            edges = arc_edges(kit_cell, arc)
        except FunctionError as error:
            raise CharacteriseError(str(error)) from None
        reference = arc.tables["cell_rise"]
        plans.append(ArcPlan(arc, edges,
                             log_grid(reference.index_1[0], reference.index_1[-1]),
                             log_grid(reference.index_2[0], reference.index_2[-1])))
    return plans


def transient(step, stop):
    """The `tran` line of one point, and its (stop time, maximum step) as ngspice reads them."""
    step_text = f"{step:.4e}"
    stop_text = f"{stop:.4e}"
    return f"tran {step_text} {stop_text} 0 {step_text}", (float(stop_text), float(step_text))


def report_lines(identifier, names):
    """Lines that print a point's values and then its transient's end time, and clear the plots."""
    return ["let tend = time[length(time)-1]", f"echo POINT {identifier} {' '.join(names)} $&tend", "destroy all"]


def floating_outputs(kit_cell):
    """Output pins with a three_state condition, whose tables are indexed by total net capacitance."""
    return [pin for pin in kit_cell.outputs if pin.three_state is not None]


class DeckWriter:
    """Text of one arc deck from decks/arc.sp, with one control block per point."""

    template_name = "arc.sp"

    def __init__(self, header, corner, models, time_scale, cap_scale):
        self.header = header
        self.corner = corner
        self.models = models
        self.time_scale = time_scale
        self.cap_scale = cap_scale
        self.template = (ROOT / "decks" / self.template_name).read_text()

    @property
    def settings(self):
        return self.header, self.corner, self.models, self.time_scale, self.cap_scale

    def sources(self, pin, in_edge, state, slew, inputs):
        """Control lines that set every input source, and the input's full-swing ramp time."""
        vdd = self.corner.vdd
        ramp = self.header.ramp_time(slew, in_edge) * self.time_scale
        lines = []
        for name in inputs:
            stem = name.lower()
            if name == pin:
                start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
                lines += [f"alterparam {stem}_v0={start}", f"alterparam {stem}_v1={end}",
                          f"alterparam {stem}_tr={ramp:.6e}"]
            else:
                level = vdd * state[name]
                lines += [f"alterparam {stem}_v0={level}", f"alterparam {stem}_v1={level}"]
        return lines, ramp

    def output_lines(self, output, setup):
        """Control lines that set a three-state output's start level and its pull resistor.

        A floating output starts at its rail. A pulled output starts where the cell holds it against
        the resistor, which an operating point finds first, because `.ic` would otherwise start it
        at the rail and the transient would begin with the output still settling.
        """
        vdd = self.corner.vdd
        stem = output.lower()
        if setup.pull is None:
            return [f"alterparam {stem}_ic={vdd * setup.start:g}", f"alterparam {stem}_rpull={FLOATING_OHM:g}",
                    f"alterparam {stem}_vpull={vdd * setup.start:g}"]
        return [f"alterparam {stem}_rpull={PULL_OHM:g}", f"alterparam {stem}_vpull={vdd * setup.pull:g}",
                "reset", "op", f"let held = v({stem})", f"alterparam {stem}_ic=$&held"]

    def _transient(self, plan, edge, state, slew, index, inputs, in_edge=None, offset=0.0, floating=False):
        """Control lines that set up and run one transient, and its (stop time, maximum step).

        `index` is the table's load, at which the kit's tables are read for the window, and the
        simulated capacitor is the index less `offset` (a three-state output's own capacitance).
        """
        kit_arc = plan.arc
        setup = plan.edges[edge]
        in_edge = in_edge or setup.in_edge
        sources, ramp = self.sources(kit_arc.related_pin, in_edge, state, slew, inputs)
        external = index - offset
        if external <= 0:
            raise CharacteriseError(f"{kit_arc.cell}: arc {kit_arc.key}: load index {index:g} is not above the "
                                    f"output's own capacitance {offset:g}")
        lines = [f"alterparam cload={external * self.cap_scale:.6e}"] + sources
        if floating:
            lines += self.output_lines(kit_arc.pin, setup)

        # window and step from the kit's own delay and slew at this point; a disable arc's output
        # moves through the pull resistor instead
        delay, _ = kit_arc.tables[f"cell_{edge}"].lookup(slew, index)
        if setup.pull is None:
            out_slew, _ = kit_arc.tables[f"{edge}_transition"].lookup(slew, index)
            out_ramp = self.header.ramp_time(max(out_slew, 1e-4), edge) * self.time_scale
            stop = START + ramp + 2 * max(delay, 0.0) * self.time_scale + 3 * out_ramp + 20e-12
        else:
            out_ramp = PULL_OHM * index * self.cap_scale
            stop = START + ramp + 2 * abs(delay) * self.time_scale + out_ramp + 50e-12
        step = max(min(ramp, out_ramp) / 50, 5e-14)
        tran, window = transient(step, stop)
        lines += ["reset", tran]
        return lines, window

    def point(self, identifier, plan, edge, state, slew, index, inputs, offset=0.0, floating=False):
        """Control lines of one lumped-load point, its expected value count and its (stop, step)."""
        header = self.header
        vdd = self.corner.vdd
        setup = plan.edges[edge]
        pin = plan.arc.related_pin
        node = plan.arc.pin.lower()
        lines, window = self._transient(plan, edge, state, slew, index, inputs, offset=offset, floating=floating)
        v_in = header.input_threshold[setup.in_edge] / 100 * vdd
        lines.append(f"meas tran tin when v({pin.lower()})={v_in:.6g} {setup.in_edge}=1")
        if setup.pull is not None:
            # disable: the output moves a share of the swing away from where it was held
            move = DISABLE_MOVE * vdd * (1 if edge == "rise" else -1)
            lines += [f"meas tran zstart find v({node}) at={START:.4e}",
                      f"let zmove = zstart + {move:g}",
                      f"meas tran tout when v({node})=$&zmove {edge}=1"]
            lines += report_lines(identifier, ["$&tin", "$&tout", "$&zstart"])
            return lines, 3, window
        v_out = header.output_threshold[edge] / 100 * vdd
        v_lo = header.slew_lower[edge] / 100 * vdd
        v_hi = header.slew_upper[edge] / 100 * vdd
        lines += [f"meas tran tout when v({node})={v_out:.6g} {edge}=1",
                  f"meas tran tlo when v({node})={v_lo:.6g} {edge}=1",
                  f"meas tran thi when v({node})={v_hi:.6g} {edge}=1"]
        lines += report_lines(identifier, ["$&tin", "$&tout", "$&tlo", "$&thi"])
        return lines, 4, window

    def capacitance_point(self, identifier, plan, edge, in_edge, slew, index, inputs, offset=0.0,
                          floating=False):
        """Control lines that integrate the pin's source current over one full swing."""
        pin = plan.arc.related_pin
        lines, window = self._transient(plan, edge, plan.edges[edge].states[0], slew, index, inputs, in_edge,
                                        offset, floating)
        lines.append(f"meas tran q integ i(v{pin.lower()}) from=0 to={window[0]:.4e}")
        lines += report_lines(identifier, ["$&q"])
        return lines, 1, window

    def floating_lines(self, outputs):
        """Netlist lines of each three-state output: its start level and a pull resistor."""
        lines = []
        for output in outputs:
            stem = output.lower()
            lines += [f".param {stem}_ic=0 {stem}_rpull={FLOATING_OHM:g} {stem}_vpull=0",
                      f"rpull_{stem} {stem} {stem}_pull {{{stem}_rpull}}",
                      f"vpull_{stem} {stem}_pull 0 {{{stem}_vpull}}",
                      f".ic v({stem})={{{stem}_ic}}"]
        return lines

    def deck(self, name, cell, netlist, port_order, inputs, output, body, floating=()):
        nets = {port: SUPPLIES.get(port, port.lower()) for port in port_order}
        params = []
        sources = []
        for pin in inputs:
            stem = pin.lower()
            params.append(f".param {stem}_v0=0 {stem}_v1=0 {stem}_tr=10p")
            sources.append(f"v{stem} {stem} 0 pwl(0 {{{stem}_v0}} {START:.4e} {{{stem}_v0}} "
                           f"{{{START:.4e}+{stem}_tr}} {{{stem}_v1}})")
        values = {
            "CELL": cell, "PIN": name.split(".")[1], "MODELS": str(self.models),
            "CORNER": self.corner.process, "NETLIST": str(netlist), "TEMP": f"{self.corner.temp:g}",
            "OPTIONS": "method=gear", "VDD": f"{self.corner.vdd:g}", "PARAMS": "\n".join(params),
            "SOURCES": "\n".join(sources), "PORTS": " ".join(nets[port] for port in port_order),
            "OUTPUT": output.lower(), "POINTS": "\n".join(body),
            "EXTRA": "\n".join(self.floating_lines(floating)),
        }
        return fill(self.template, values)

    def make_deck(self, name, cell, netlist, run_root, port_order, inputs, output, body, expected, floating=(),
                  stops=None):
        """A Deck whose text includes the netlist by a path relative to its run folder.

        `stops` holds the (stop time, maximum step) of every point that prints its end time.
        """
        relative = os.path.relpath(Path(netlist).resolve(), (Path(run_root) / name).resolve())
        text = self.deck(name, cell, relative, port_order, inputs, output, body, floating)
        return Deck(name, text, expected, includes=[netlist], models=(str(self.models), self.corner.process),
                    stops=stops)


def fill(template, values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise CharacteriseError(f"deck template names @{key}@, which has no value")
        return values[key]
    return re.sub(r"@([A-Z]+)@", replace, template)


def cell_decks(cell, kit_cell, plans, writer, netlist, port_order, run_root, offsets=None):
    """Decks of one cell, one per related pin and output, and what each point stands for.

    `offsets` holds the measured capacitance of each three-state output, which its tables' load
    index includes. The netlist is included by a path relative to the deck's run folder, so the deck
    text and its cache key do not depend on where the project is checked out.
    """
    inputs = [pin.name for pin in kit_cell.inputs]
    floating = [pin.name for pin in floating_outputs(kit_cell)]
    offsets = offsets or {}
    missing = [name for name in floating if name not in offsets]
    if missing:
        raise CharacteriseError(f"{cell}: three-state outputs {missing} have no measured capacitance")
    groups = {}
    for plan in plans:
        groups.setdefault((plan.arc.related_pin, plan.arc.pin), []).append(plan)
    decks = []
    meaning = {}
    for (pin, output), group in groups.items():
        name = f"{cell}.{pin}.{output}"
        options = {"offset": offsets.get(output, 0.0), "floating": output in floating}
        body = []
        expected = {}
        stops = {}
        for a, plan in enumerate(group):
            for edge in liberty.EDGES:
                for s, state in enumerate(plan.edges[edge].states):
                    for i, slew in enumerate(plan.slews):
                        for j, load in enumerate(plan.loads):
                            identifier = f"a{a}.{edge}.s{s}.{i}.{j}"
                            lines, width, stops[identifier] = writer.point(identifier, plan, edge, state, slew,
                                                                           load, inputs, **options)
                            body += lines
                            expected[identifier] = width
                            meaning[(name, identifier)] = (plan, edge, s, i, j)

        # each input edge in the first arc and output edge of the group that has it
        for in_edge in liberty.EDGES:
            found = [(plan, edge) for plan in group for edge in liberty.EDGES if plan.edges[edge].in_edge == in_edge]
            if not found:
                raise CharacteriseError(f"{cell}: no arc of {pin} to {output} switches {pin} with a {in_edge}")
            plan, edge = found[0]
            identifier = f"cap.{in_edge}"
            lines, width, stops[identifier] = writer.capacitance_point(identifier, plan, edge, in_edge,
                                                                       plan.slews[CAPACITANCE_SLEW_INDEX],
                                                                       plan.loads[0], inputs, **options)
            body += lines
            expected[identifier] = width
        decks.append(writer.make_deck(name, cell, netlist, run_root, port_order, inputs, output, body, expected,
                                      [output] if options["floating"] else [], stops))
    return decks, meaning


class OutputCapacitanceWriter(DeckWriter):
    template_name = "output_cap.sp"


def disabled_states(kit_cell, output):
    """Every assignment of the inputs under which the three-state output floats."""
    disabled, _ = compile_function(output.three_state)
    inputs = [pin.name for pin in kit_cell.inputs]
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    return [state for state in states if disabled(state)]


def output_capacitance_decks(cell, kit_cell, plans, writer, netlist, port_order, run_root):
    """One deck per three-state output: the output driven by a ramp in every state that disables it.

    The charge drawn from the output's source over one full swing, divided by the swing, is the
    pin's capacitance, as for the inputs. The ramp is the input capacitance's slew of the output's
    first arc.
    """
    inputs = [pin.name for pin in kit_cell.inputs]
    decks = []
    for output in floating_outputs(kit_cell):
        plan = next((plan for plan in plans if plan.arc.pin == output.name), None)
        if plan is None:
            raise CharacteriseError(f"{cell}: three-state output {output.name} has no arc")
        slew = plan.slews[CAPACITANCE_SLEW_INDEX]
        states = disabled_states(kit_cell, output)
        if not states:
            raise CharacteriseError(f"{cell}: three_state {output.three_state!r} of {output.name} is never true")
        name = f"{cell}.{output.name}.capacitance"
        body = []
        expected = {}
        stops = {}
        for s, state in enumerate(states):
            for edge in liberty.EDGES:
                sources, ramp = writer.sources(output.name, edge, {**state, output.name: 0}, slew,
                                               inputs + [output.name])
                identifier = f"cap.s{s}.{edge}"
                tran, window = transient(ramp / 100, START + ramp + 50e-12)
                body += sources + ["reset", tran,
                                   f"meas tran q integ i(v{output.name.lower()}) from=0 to={window[0]:.4e}"]
                body += report_lines(identifier, ["$&q"])
                expected[identifier] = 1
                stops[identifier] = window
        decks.append(writer.make_deck(name, cell, netlist, run_root, port_order, inputs + [output.name],
                                      output.name, body, expected, stops=stops))
    return decks


def output_capacitances(kit_cell, decks, results, vdd, cap_scale):
    """Capacitance of each three-state output: every disabled state's charge over swing, and their mean."""
    pins = {}
    for deck in decks:
        output = deck.name.split(".")[1]
        states = disabled_states(kit_cell, kit_cell.pins[output])
        found = results.get(deck.name, {})
        by_state = []
        for s, state in enumerate(states):
            missing = [f"cap.s{s}.{edge}" for edge in liberty.EDGES if f"cap.s{s}.{edge}" not in found]
            if missing:
                raise CharacteriseError(f"{deck.name}: no result for {', '.join(missing)}")
            by_state.append({"state": state, **{f"{edge}_capacitance": round(
                abs(found[f"cap.s{s}.{edge}"][0]) / vdd / cap_scale, 7) for edge in liberty.EDGES}})
        rise = sum(entry["rise_capacitance"] for entry in by_state) / len(by_state)
        fall = sum(entry["fall_capacitance"] for entry in by_state) / len(by_state)
        pins[output] = {"capacitance": round((rise + fall) / 2, 7), "rise_capacitance": round(rise, 7),
                        "fall_capacitance": round(fall, 7), "by_state": by_state}
    return pins


def state_spread(points, plan):
    """Where the side states of one edge differ most in delay, and each state's delay there."""
    widest = max(points, key=lambda point: max(c[0] for c in points[point]) - min(c[0] for c in points[point]))
    candidates = points[widest]
    delays = [c[0] for c in candidates]
    i, j = widest
    return {"spread": round(max(delays) - min(delays), 7), "index_1": plan.slews[i], "index_2": plan.loads[j],
            "delay_by_state": [round(delay, 7) for delay in delays]}


def assemble(cell, kind, header, kit_cell, plans, decks, meaning, results, writer, outputs=None):
    """The measurement file of one cell; `outputs` holds each three-state output's capacitance."""
    time_scale = writer.time_scale
    cap_scale = writer.cap_scale
    vdd = writer.corner.vdd
    arcs = []
    for plan in plans:
        entry = {"pin": plan.arc.pin, "related_pin": plan.arc.related_pin,
                 "timing_type": plan.arc.timing_type, "timing_sense": plan.arc.timing_sense,
                 "index_1": plan.slews, "index_2": plan.loads,
                 "states": {edge: setup.states for edge, setup in plan.edges.items()}}
        collected = {edge: {} for edge in liberty.EDGES}
        for (name, identifier), (owner, edge, s, i, j) in meaning.items():
            if owner is not plan:
                continue
            values = results[name][identifier]
            setup = plan.edges[edge]
            if setup.pull is None:
                t_in, t_out, t_lo, t_hi = values
                slew = header.table_slew(t_lo, t_hi) / time_scale
            else:
                t_in, t_out, z_start = values
                # the cell must hold the output nearer its own rail than the resistor's
                if abs(z_start - vdd * setup.start) >= vdd / 2:
                    raise CharacteriseError(f"{cell}: arc {plan.arc.key} {edge} point {identifier}: the output "
                                            f"starts at {z_start:.4g} V, nearer the pull rail than "
                                            f"{vdd * setup.start:g} V")
                slew = None
            collected[edge].setdefault((i, j), []).append(((t_out - t_in) / time_scale, slew, s))
        for edge in liberty.EDGES:
            shape = (len(plan.slews), len(plan.loads))
            delay = np.zeros(shape)
            slew = np.zeros(shape)
            chosen = np.zeros(shape, dtype=int)
            for (i, j), candidates in collected[edge].items():
                delay[i, j], slew[i, j], chosen[i, j] = slowest(candidates)
            if len(collected[edge]) != shape[0] * shape[1]:
                raise CharacteriseError(f"{cell}: arc {plan.arc.key} {edge}: points are missing")
            entry[f"cell_{edge}"] = delay.round(7).tolist()
            if plan.edges[edge].pull is None:
                entry[f"{edge}_transition"] = slew.round(7).tolist()
            entry[f"{edge}_state"] = chosen.tolist()
            entry[f"{edge}_state_spread"] = state_spread(collected[edge], plan)
        arcs.append(entry)
    pins = {}
    for deck in decks:
        pin = deck.name.split(".")[1]
        charges = {edge: abs(results[deck.name][f"cap.{edge}"][0]) for edge in liberty.EDGES}
        capacitance = {f"{edge}_capacitance": charges[edge] / vdd / cap_scale for edge in liberty.EDGES}
        pins.setdefault(pin, {key: round(value, 7) for key, value in capacitance.items()})
    for pin in pins.values():
        pin["capacitance"] = round((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2, 7)
    pins.update(outputs or {})
    return {"cell": cell, "kind": kind, "kit_liberty": header.path, "corner": writer.corner.__dict__,
            "area": kit_cell.area, "pins": pins, "arcs": arcs}


@dataclass
class Stage:
    """What every simulation stage of one netlist kind reads before it writes decks."""
    kit: object
    corner: Corner
    header: liberty.Header
    kit_cells: dict
    writer: DeckWriter
    names: list

    def netlist(self, name, kind, build):
        if kind != "plain":
            raise CharacteriseError(f"netlist kind {kind} is not built yet")
        netlist = netlists.plain(self.kit, name, Path(build) / "netlists" / kind)
        return netlist, netlists.ports(netlist.read_text(), name)


def open_stage(cells, kind, root=ROOT, writer_class=DeckWriter):
    kit_name, corner = corner_of(kind, root)
    kit = open_kit(kit_name)
    names = [kit.cell(cell) for cell in cells]
    header, kit_cells = liberty.read_liberty(kit.liberty(), names)
    conditions = header.conditions
    if abs(conditions["voltage"] - corner.vdd) > 1e-9 or abs(conditions["temperature"] - corner.temp) > 1e-9:
        raise CharacteriseError(f"{header.path}: operating conditions {conditions} differ from corner {corner}")
    time_scale = unit_scale(header.time_unit, "s")
    cap_scale = header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f")
    writer = writer_class(header, corner, kit.models, time_scale, cap_scale)
    return Stage(kit, corner, header, kit_cells, writer, names)


def characterise(cells, kind="plain", build=ROOT / "build", workers=None, root=ROOT):
    stage = open_stage(cells, kind, root)
    build = Path(build)
    run_root = build / "runs" / kind
    cache = build / "cache"
    planned = {}
    for name in stage.names:
        netlist, port_order = stage.netlist(name, kind, build)
        planned[name] = (netlist, port_order, plan_arcs(name, stage.kit_cells[name]))

    # three-state outputs first, because their capacitance is part of every load index
    capacitance_decks = {name: output_capacitance_decks(name, stage.kit_cells[name], plans,
                                                        OutputCapacitanceWriter(*stage.writer.settings),
                                                        netlist, port_order, run_root)
                         for name, (netlist, port_order, plans) in planned.items()}
    results = run_decks([deck for decks in capacitance_decks.values() for deck in decks], run_root, cache, workers)
    outputs = {name: output_capacitances(stage.kit_cells[name], decks, results, stage.corner.vdd,
                                         stage.writer.cap_scale) for name, decks in capacitance_decks.items()}

    all_decks = []
    per_cell = {}
    for name, (netlist, port_order, plans) in planned.items():
        offsets = {output: pin["capacitance"] for output, pin in outputs[name].items()}
        decks, meaning = cell_decks(name, stage.kit_cells[name], plans, stage.writer, netlist, port_order,
                                    run_root, offsets)
        per_cell[name] = (plans, decks, meaning)
        all_decks += decks
    results = run_decks(all_decks, run_root, cache, workers)
    out_dir = build / "measure" / kind
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (plans, decks, meaning) in per_cell.items():
        data = assemble(name, kind, stage.header, stage.kit_cells[name], plans, decks, meaning, results,
                        stage.writer, outputs[name])
        path = out_dir / f"{name}.json"
        path.write_text(json.dumps(data, indent=1))
        written.append(path)
    return written
