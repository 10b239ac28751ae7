"""Lumped-load characterisation of combinational arcs in ngspice.

One deck per cell, related pin and output loads the models once and walks every side state, both
output edges and the 10 by 10 grid of input slew and load with `alterparam` and `reset`. Each
point has its own stop time and maximum step, estimated from the kit's table at that point. The
table entry is the slowest side state at each point, and its slew goes with it.
"""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty, netlists, spec
from vane_load.kit import open_kit
from vane_load.logic import sensitising_states
from vane_load.runner import Deck, run_decks

GRID_POINTS = 10
START = 20e-12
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


def input_edge(output_edge, sense):
    """Input edge that gives `output_edge` through an arc of `sense` (and the reverse)."""
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise CharacteriseError(f"timing_sense {sense} needs a split arc")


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
    states: list
    slews: list
    loads: list


def plan_arcs(cell, kit_cell):
    plans = []
    inputs = [pin.name for pin in kit_cell.inputs]
    for arc in kit_cell.arcs:
        if arc.timing_type != "combinational":
            raise CharacteriseError(f"{cell}: timing_type {arc.timing_type} is not characterised yet")
        function = kit_cell.pins[arc.pin].function
        if function is None:
            raise CharacteriseError(f"{cell}: pin {arc.pin} has no function")
        states = sensitising_states(function, arc.related_pin, inputs, arc.timing_sense)
        if not states:
            raise CharacteriseError(f"{cell}: arc {arc.key} has no sensitising state")
        reference = arc.tables["cell_rise"]
        plans.append(ArcPlan(arc, states,
                             log_grid(reference.index_1[0], reference.index_1[-1]),
                             log_grid(reference.index_2[0], reference.index_2[-1])))
    return plans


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

    def _transient(self, kit_arc, pin, in_edge, state, slew, load, inputs):
        """Control lines that set up and run one transient, and its stop time."""
        edge = input_edge(in_edge, kit_arc.timing_sense)
        sources, ramp = self.sources(pin, in_edge, state, slew, inputs)
        lines = [f"alterparam cload={load * self.cap_scale:.6e}"] + sources

        # window and step from the kit's own delay and slew at this point
        delay, _ = kit_arc.tables[f"cell_{edge}"].lookup(slew, load)
        out_slew, _ = kit_arc.tables[f"{edge}_transition"].lookup(slew, load)
        out_ramp = self.header.ramp_time(max(out_slew, 1e-4), edge) * self.time_scale
        stop = START + ramp + 2 * max(delay, 0.0) * self.time_scale + 3 * out_ramp + 20e-12
        step = max(min(ramp, out_ramp) / 50, 5e-14)
        lines += ["reset", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
        return lines, stop

    def point(self, identifier, kit_arc, pin, edge, state, slew, load, inputs, output):
        """Control lines of one lumped-load point and its expected value count."""
        header = self.header
        vdd = self.corner.vdd
        in_edge = input_edge(edge, kit_arc.timing_sense)
        lines, _ = self._transient(kit_arc, pin, in_edge, state, slew, load, inputs)
        v_in = header.input_threshold[in_edge] / 100 * vdd
        v_out = header.output_threshold[edge] / 100 * vdd
        v_lo = header.slew_lower[edge] / 100 * vdd
        v_hi = header.slew_upper[edge] / 100 * vdd
        node = output.lower()
        lines += [f"meas tran tin when v({pin.lower()})={v_in:.6g} {in_edge}=1",
                  f"meas tran tout when v({node})={v_out:.6g} {edge}=1",
                  f"meas tran tlo when v({node})={v_lo:.6g} {edge}=1",
                  f"meas tran thi when v({node})={v_hi:.6g} {edge}=1",
                  f"echo POINT {identifier} $&tin $&tout $&tlo $&thi",
                  "destroy all"]
        return lines, 4

    def capacitance_point(self, identifier, pin, in_edge, state, slew, load, inputs, kit_arc):
        """Control lines that integrate the pin's source current over one full swing."""
        lines, stop = self._transient(kit_arc, pin, in_edge, state, slew, load, inputs)
        lines += [f"meas tran q integ i(v{pin.lower()}) from=0 to={stop:.4e}",
                  f"echo POINT {identifier} $&q",
                  "destroy all"]
        return lines, 1

    def deck(self, name, cell, netlist, port_order, inputs, output, body):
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
        }
        return fill(self.template, values)


def fill(template, values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise CharacteriseError(f"deck template names @{key}@, which has no value")
        return values[key]
    return re.sub(r"@([A-Z]+)@", replace, template)


def cell_decks(cell, kit_cell, plans, writer, netlist, port_order, run_root):
    """Decks of one cell, one per related pin and output, and what each point stands for.

    The netlist is included by a path relative to the deck's run folder, so the deck text and its
    cache key do not depend on where the project is checked out.
    """
    inputs = [pin.name for pin in kit_cell.inputs]
    groups = {}
    for plan in plans:
        groups.setdefault((plan.arc.related_pin, plan.arc.pin), []).append(plan)
    decks = []
    meaning = {}
    for (pin, output), group in groups.items():
        name = f"{cell}.{pin}.{output}"
        body = []
        expected = {}
        for a, plan in enumerate(group):
            for edge in liberty.EDGES:
                for s, state in enumerate(plan.states):
                    for i, slew in enumerate(plan.slews):
                        for j, load in enumerate(plan.loads):
                            identifier = f"a{a}.{edge}.s{s}.{i}.{j}"
                            lines, width = writer.point(identifier, plan.arc, pin, edge, state, slew, load,
                                                        inputs, output)
                            body += lines
                            expected[identifier] = width
                            meaning[(name, identifier)] = (plan, edge, s, i, j)
        first = group[0]
        for in_edge in liberty.EDGES:
            identifier = f"cap.{in_edge}"
            lines, width = writer.capacitance_point(identifier, pin, in_edge, first.states[0],
                                                    first.slews[CAPACITANCE_SLEW_INDEX], first.loads[0],
                                                    inputs, first.arc)
            body += lines
            expected[identifier] = width
        relative = os.path.relpath(Path(netlist).resolve(), (Path(run_root) / name).resolve())
        text = writer.deck(name, cell, relative, port_order, inputs, output, body)
        decks.append(Deck(name, text, expected, includes=[netlist],
                          models=(str(writer.models), writer.corner.process)))
    return decks, meaning


def state_spread(points, plan):
    """Where the side states of one edge differ most in delay, and each state's delay there."""
    widest = max(points, key=lambda point: max(c[0] for c in points[point]) - min(c[0] for c in points[point]))
    candidates = points[widest]
    delays = [c[0] for c in candidates]
    i, j = widest
    return {"spread": round(max(delays) - min(delays), 7), "index_1": plan.slews[i], "index_2": plan.loads[j],
            "delay_by_state": [round(delay, 7) for delay in delays]}


def assemble(cell, kind, header, kit_cell, plans, decks, meaning, results, writer):
    time_scale = writer.time_scale
    cap_scale = writer.cap_scale
    vdd = writer.corner.vdd
    arcs = []
    for plan in plans:
        entry = {"pin": plan.arc.pin, "related_pin": plan.arc.related_pin,
                 "timing_type": plan.arc.timing_type, "timing_sense": plan.arc.timing_sense,
                 "index_1": plan.slews, "index_2": plan.loads,
                 "states": plan.states}
        collected = {edge: {} for edge in liberty.EDGES}
        for (name, identifier), (owner, edge, s, i, j) in meaning.items():
            if owner is not plan:
                continue
            t_in, t_out, t_lo, t_hi = results[name][identifier]
            collected[edge].setdefault((i, j), []).append(
                ((t_out - t_in) / time_scale, header.table_slew(t_lo, t_hi) / time_scale, s))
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
    all_decks = []
    per_cell = {}
    for name in stage.names:
        netlist, port_order = stage.netlist(name, kind, build)
        plans = plan_arcs(name, stage.kit_cells[name])
        decks, meaning = cell_decks(name, stage.kit_cells[name], plans, stage.writer, netlist, port_order,
                                    build / "runs" / kind)
        per_cell[name] = (plans, decks, meaning)
        all_decks += decks
    results = run_decks(all_decks, build / "runs" / kind, build / "cache", workers)
    out_dir = build / "measure" / kind
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (plans, decks, meaning) in per_cell.items():
        data = assemble(name, kind, stage.header, stage.kit_cells[name], plans, decks, meaning, results,
                        stage.writer)
        path = out_dir / f"{name}.json"
        path.write_text(json.dumps(data, indent=1))
        written.append(path)
    return written
