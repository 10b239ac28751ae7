"""Lumped-load characterisation of combinational arcs in ngspice.

One deck per cell, related pin and output loads the models once and walks every side state, both
output edges and the first 10 by 10 grid of input slew and load with `alterparam` and `reset`. Each
point has its own stop time and maximum step, estimated from the kit's table at that point. The
table entry is the slowest side state at each point, and its slew goes with it. Later rounds of
decks simulate the points between grid points and the points the grid gains (vane_load/between.py).
"""

import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, between, liberty
from vane_load.between import slowest
from vane_load.decks import START, DeckWriter, report_lines, transient
from vane_load.logic import FunctionError, arc_edges, compile_function
from vane_load.runner import run_decks
from vane_load.stage import open_stage

GRID_POINTS = 10
CAPACITANCE_SLEW_INDEX = 4


class CharacteriseError(VaneError):
    pass


def log_grid(low, high, count=GRID_POINTS):
    return [between.rounded(value) for value in np.geomspace(low, high, count)]


def _by_edge():
    return {edge: {} for edge in liberty.EDGES}


@dataclass(eq=False)
class ArcPlan:
    """One arc's grid and what has been simulated of it: `grid` holds every state's (delay, slew, state)
    at each (input slew, load) of the grid, `between` each state's at points between grid points."""
    arc: liberty.Arc
    edges: dict
    slews: list
    loads: list
    grid: dict = field(default_factory=_by_edge)
    between: dict = field(default_factory=_by_edge)
    named: list = field(default_factory=list)
    added: list = field(default_factory=list)


def plan_arcs(cell, kit_cell):
    plans = []
    for arc in kit_cell.arcs:
        try:
            edges = arc_edges(kit_cell, arc)
        except FunctionError as error:
            raise CharacteriseError(f"{cell}: arc {arc.key}: {error}") from None
        reference = arc.tables["cell_rise"]
        plans.append(ArcPlan(arc, edges,
                             log_grid(reference.index_1[0], reference.index_1[-1]),
                             log_grid(reference.index_2[0], reference.index_2[-1])))
    return plans


def floating_outputs(kit_cell):
    """Output pins with a three_state condition, whose tables are indexed by total net capacitance."""
    return [pin for pin in kit_cell.outputs if pin.three_state is not None]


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
                            meaning[(name, identifier)] = (plan, edge, s, slew, load)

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


def point_decks(cell, kit_cell, points, writer, netlist, port_order, run_root, offsets, suffix):
    """Decks of single points off the first grid, one per related pin, output and output edge, so that a
    round of them keeps two cores busy even on a cell of one pin: `points` holds (plan, edge, state,
    input slew, load) of each, and every deck's name ends in `suffix`."""
    inputs = [pin.name for pin in kit_cell.inputs]
    floating = [pin.name for pin in floating_outputs(kit_cell)]
    groups = {}
    for point in points:
        groups.setdefault((point[0].arc.related_pin, point[0].arc.pin, point[1]), []).append(point)
    decks = []
    meaning = {}
    for (pin, output, edge), group in groups.items():
        name = f"{cell}.{pin}.{output}.{edge}.{suffix}"
        options = {"offset": offsets.get(output, 0.0), "floating": output in floating}
        body = []
        expected = {}
        stops = {}
        for n, (plan, _, s, slew, load) in enumerate(group):
            identifier = f"p{n}.{edge}.s{s}"
            lines, expected[identifier], stops[identifier] = writer.point(
                identifier, plan, edge, plan.edges[edge].states[s], slew, load, inputs, **options)
            body += lines
            meaning[(name, identifier)] = (plan, edge, s, slew, load)
        decks.append(writer.make_deck(name, cell, netlist, run_root, port_order, inputs, output, body, expected,
                                      [output] if options["floating"] else [], stops))
    return decks, meaning


def record(cell, meaning, results, time_scale, table_slew, vdd, where="grid"):
    """Each simulated point's (delay, slew, state) into its plan, on the grid or between grid points."""
    for (name, identifier), (plan, edge, s, slew_in, load) in meaning.items():
        values = results[name][identifier]
        setup = plan.edges[edge]
        if setup.pull is None:
            t_in, t_out, t_lo, t_hi = values
            slew = table_slew(t_lo, t_hi) / time_scale
        else:
            t_in, t_out, z_start = values
            # the cell must hold the output nearer its own rail than the resistor's
            if abs(z_start - vdd * setup.start) >= vdd / 2:
                raise CharacteriseError(f"{cell}: arc {plan.arc.key} {edge} point {identifier}: the output "
                                        f"starts at {z_start:.4g} V, nearer the pull rail than "
                                        f"{vdd * setup.start:g} V")
            slew = None
        candidate = ((t_out - t_in) / time_scale, slew, s)
        if where == "grid":
            plan.grid[edge].setdefault((slew_in, load), []).append(candidate)
        else:
            plan.between[edge].setdefault((slew_in, load), {})[s] = candidate


class OutputCapacitanceWriter(DeckWriter):
    template_name = "output_cap.sp"


def disabled_states(kit_cell, output):
    """Every assignment of the inputs under which the three-state output floats."""
    disabled, _ = compile_function(output.three_state)
    inputs = [pin.name for pin in kit_cell.inputs]
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    return [state for state in states if disabled(state)]


def floored_loads(cell, kit_cell, plan, own_capacitance):
    """The load grid of an arc of a three-state output, whose index is total net capacitance.

    The kit's first index is its own capacitance of the pin plus the smallest load it simulated
    outside the cell. Our grid keeps the kit's last index and starts no lower than our measured
    capacitance plus that same outside load, so the first column stands for the same load on the
    net on either netlist kind: where ours exceeds the kit's (the extracted ebufn_4's Z), the kit's
    first index would lie below the pin's own capacitance.
    """
    index = plan.arc.tables["cell_rise"].index_2
    kit_capacitance = kit_cell.pins[plan.arc.pin].capacitance
    if kit_capacitance is None:
        raise CharacteriseError(f"{cell}: three-state output {plan.arc.pin} has no capacitance in the kit's Liberty")
    outside = index[0] - kit_capacitance
    if outside <= 0:
        raise CharacteriseError(f"{cell}: the kit's first load index {index[0]} of {plan.arc.key} is not above "
                                f"its capacitance {kit_capacitance} of {plan.arc.pin}")
    return log_grid(max(index[0], own_capacitance + outside), index[-1])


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


def state_spread(points):
    """Where the side states of one edge differ most in delay, and each state's delay there."""
    widest = max(points, key=lambda point: max(c[0] for c in points[point]) - min(c[0] for c in points[point]))
    candidates = points[widest]
    delays = [c[0] for c in candidates]
    return {"spread": round(max(delays) - min(delays), 7), "index_1": widest[0], "index_2": widest[1],
            "delay_by_state": [round(delay, 7) for delay in delays]}


def assemble(cell, kind, header, kit_cell, plans, decks, results, writer, outputs=None, checked=None):
    """The measurement file of one cell from its plans' simulated points; `outputs` holds each three-state
    output's capacitance and `checked` each plan's errors between grid points and at its named points."""
    cap_scale = writer.cap_scale
    vdd = writer.corner.vdd
    checked = checked or {}
    arcs = []
    for plan in plans:
        entry = {"pin": plan.arc.pin, "related_pin": plan.arc.related_pin,
                 "timing_type": plan.arc.timing_type, "timing_sense": plan.arc.timing_sense,
                 "index_1": plan.slews, "index_2": plan.loads,
                 "states": {edge: setup.states for edge, setup in plan.edges.items()}}
        for edge in liberty.EDGES:
            points = plan.grid[edge]
            if any((x, y) not in points for x in plan.slews for y in plan.loads):
                raise CharacteriseError(f"{cell}: arc {plan.arc.key} {edge}: points are missing")
            picked = [[slowest(points[(x, y)]) for y in plan.loads] for x in plan.slews]
            entry[f"cell_{edge}"] = np.array([[c[0] for c in row] for row in picked]).round(7).tolist()
            if plan.edges[edge].pull is None:
                entry[f"{edge}_transition"] = np.array([[c[1] for c in row] for row in picked]).round(7).tolist()
            entry[f"{edge}_state"] = [[c[2] for c in row] for row in picked]
            entry[f"{edge}_state_spread"] = state_spread(points)
        if plan in checked:
            entry["between"] = checked[plan]
            entry["added_points"] = plan.added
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


def arc_identity(arc):
    return arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"]


def measured_before(path, pins, kit_cell):
    """The measurement file that a measurement of some related pins only is merged into."""
    related = {arc.related_pin for arc in kit_cell.arcs}
    unknown = sorted(set(pins) - related)
    if unknown:
        raise CharacteriseError(f"{kit_cell.name}: no arc is related to pin {', '.join(unknown)}")
    if not path.is_file():
        raise CharacteriseError(f"{path}: not found; measuring pins {' '.join(pins)} alone needs the whole cell "
                                f"measured first")
    try:
        data = json.loads(path.read_text())
        keys = [arc_identity(arc) for arc in data["arcs"]]
        if not isinstance(data["pins"], dict):
            raise TypeError("pins is not a table")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: garbled measurement ({type(error).__name__}: {error})") from None
    expected = [(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense) for arc in kit_cell.arcs]
    if sorted(keys) != sorted(expected):
        raise CharacteriseError(f"{path}: its arcs differ from the kit's arcs of {kit_cell.name}")
    return data


def merged(before, data, pins):
    """`before` with the arcs and input capacitances of `pins` taken from `data`."""
    fresh = {arc_identity(arc): arc for arc in data["arcs"]}
    arcs = [fresh.get(arc_identity(arc), arc) for arc in before["arcs"]]
    pins_of = dict(before["pins"])
    pins_of.update({pin: data["pins"][pin] for pin in pins})
    return {**before, "pins": pins_of, "arcs": arcs, "measured_pins": sorted(pins)}


def characterise(cells, kind="plain", build=ROOT / "build", workers=None, root=ROOT, pins=None):
    """Measure every arc of the cells, or with `pins` only the arcs related to those pins of one cell,
    whose other arcs and pin capacitances come from its measurement file as it stands."""
    stage = open_stage(cells, kind, root)
    build = Path(build)
    run_root = build / "runs" / kind
    cache = build / "cache"
    out_dir = build / "measure" / kind
    if pins and len(stage.names) != 1:
        raise CharacteriseError(f"pins {' '.join(pins)} can be measured alone on one cell, not {len(stage.names)}")
    before = {name: measured_before(out_dir / f"{name}.json", pins, stage.kit_cells[name])
              for name in stage.names} if pins else {}
    # every cell's arcs are planned before the first netlist is written or Magic runs
    plans_of = {}
    for name in stage.names:
        plans = plan_arcs(name, stage.kit_cells[name])
        plans_of[name] = [plan for plan in plans if plan.arc.related_pin in pins] if pins else plans
    planned = {}
    for name in stage.names:
        netlist, port_order = stage.netlist(name, kind, build)
        planned[name] = (netlist, port_order, plans_of[name])

    # three-state outputs first, because their capacitance is part of every load index
    capacitance_decks = {name: output_capacitance_decks(name, stage.kit_cells[name], plans,
                                                        OutputCapacitanceWriter(*stage.writer.settings),
                                                        netlist, port_order, run_root)
                         for name, (netlist, port_order, plans) in planned.items() if name not in before}
    results = run_decks([deck for decks in capacitance_decks.values() for deck in decks], run_root, cache, workers)
    outputs = {name: output_capacitances(stage.kit_cells[name], decks, results, stage.corner.vdd,
                                         stage.writer.cap_scale) for name, decks in capacitance_decks.items()}
    for name, data in before.items():
        outputs[name] = {pin.name: data["pins"][pin.name] for pin in floating_outputs(stage.kit_cells[name])}

    all_decks = []
    per_cell = {}
    offsets = {}
    for name, (netlist, port_order, plans) in planned.items():
        offsets[name] = {output: pin["capacitance"] for output, pin in outputs[name].items()}
        for plan in plans:
            if plan.arc.pin in offsets[name]:
                plan.loads = floored_loads(name, stage.kit_cells[name], plan, offsets[name][plan.arc.pin])
        decks, meaning = cell_decks(name, stage.kit_cells[name], plans, stage.writer, netlist, port_order,
                                    run_root, offsets[name])
        per_cell[name] = (plans, decks, meaning)
        all_decks += decks
    results = run_decks(all_decks, run_root, cache, workers)
    for name, (plans, decks, meaning) in per_cell.items():
        record(name, meaning, results, stage.writer.time_scale, stage.header.table_slew, stage.corner.vdd)
    checked = between_rounds(stage, kind, planned, offsets, run_root, cache, workers, pins)

    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (plans, decks, meaning) in per_cell.items():
        data = assemble(name, kind, stage.header, stage.kit_cells[name], plans, decks, results, stage.writer,
                        outputs[name], checked)
        if name in before:
            data = merged(before[name], data, pins)
        path = out_dir / f"{name}.json"
        path.write_text(json.dumps(data, indent=1))
        written.append(path)
    return written


def new_points(plan, slews, loads):
    """The grid points that new slews and loads add to a plan's grid."""
    return ([(x, y) for x in slews for y in sorted(plan.loads + loads)]
            + [(x, y) for x in plan.slews for y in loads])


def between_rounds(stage, kind, planned, offsets, run_root, cache, workers, pins=None):
    """Simulate the points between grid points, split every grid cell that misses at its middle or a
    quarter point in both axes and measure the new points, until no cell misses or after SPLITS splits;
    each plan's errors at the end."""
    bound_of = between.bounds(kind)
    time_ps = stage.writer.time_scale / 1e-12
    named = between.read_named()
    for name, (_, _, plans) in planned.items():
        between.attach_named(plans, name, kind, named, pins)

    def simulate(points_of, suffix, where):
        decks = []
        meanings = {}
        for name, points in points_of.items():
            if points:
                netlist, port_order, _ = planned[name]
                decks_of_cell, meanings[name] = point_decks(name, stage.kit_cells[name], points, stage.writer,
                                                            netlist, port_order, run_root, offsets[name], suffix)
                decks += decks_of_cell
        results = run_decks(decks, run_root, cache, workers)
        for name, meaning in meanings.items():
            record(name, meaning, results, stage.writer.time_scale, stage.header.table_slew, stage.corner.vdd, where)

    every_plan = [plan for _, _, plans in planned.values() for plan in plans]
    for split in range(between.SPLITS + 1):
        # the middles and named points, then the quarter points of the cells whose middle is near the bound
        for suffix in (f"between{split}", f"quarters{split}"):
            simulate({name: [(plan, *point) for plan in plans
                             for point in between.wanted(plan, time_ps, bound_of(plan.arc.timing_type))]
                      for name, (_, _, plans) in planned.items()}, suffix, "between")
        found = {plan: between.errors(plan, time_ps, bound_of(plan.arc.timing_type)) for plan in every_plan}
        named_found = {plan: between.named_errors(plan, time_ps, bound_of(plan.arc.timing_type))
                       for plan in every_plan}
        if split == between.SPLITS:
            break
        added = {plan: between.splits(plan, found[plan] + named_found[plan]) for plan in every_plan}
        if not any(added.values()):
            break
        grown = {plan: ([entry["value"] for entry in added[plan] if entry["axis"] == "slew"],
                        [entry["value"] for entry in added[plan] if entry["axis"] == "load"]) for plan in every_plan}
        simulate({name: [(plan, edge, s, x, y) for plan in plans for x, y in new_points(plan, *grown[plan])
                         for edge in liberty.EDGES for s in range(len(plan.edges[edge].states))]
                  for name, (_, _, plans) in planned.items()}, f"grown{split}", "grid")
        for plan in every_plan:
            plan.slews = sorted(plan.slews + grown[plan][0])
            plan.loads = sorted(plan.loads + grown[plan][1])
            plan.added += added[plan]
    return {plan: between.summary(found[plan], named_found[plan]) for plan in every_plan}
