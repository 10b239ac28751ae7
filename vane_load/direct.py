"""Direct ngspice runs of every arc into its pi loads, measured at the near and the far end.

Each arc is simulated in every sensitising side state, and at each load and edge the state with
the largest near-end delay is kept, as in the tables. One deck per cell, related pin, output, load
set and edge.
"""

import json
from pathlib import Path

from vane_load import ROOT, VaneError, liberty
from vane_load.characterise import floating_outputs, slowest
from vane_load.decks import START, DeckWriter, report_lines, transient
from vane_load.loads import SETS, cell_loads, library_units
from vane_load.logic import FunctionError, arc_edges
from vane_load.runner import STOPPED, run_decks
from vane_load.stage import open_stage, unit_scale

# ngspice refuses a zero resistor; 1 mohm moves the far node by R C2, under 1e-3 ps at 1 pF
ZERO_OHM = 1e-3
VALUES = ("t_in", "near_delay", "near_lower", "near_upper", "far_delay", "far_lower", "far_upper", "near_min",
          "near_max")


class DirectError(VaneError):
    pass


class PiDeckWriter(DeckWriter):
    template_name = "pi_load.sp"

    def floating_lines(self, outputs):
        # the far node starts where the output does
        lines = super().floating_lines(outputs)
        return lines + [f".ic v(far)={{{output.lower()}_ic}}" for output in outputs]

    def pi_point(self, identifier, kit_arc, setup, edge, state, load, inputs, ohm, floating=False):
        """Control lines of one pi-load point, its expected value count and its (stop, step)."""
        header = self.header
        vdd = self.corner.vdd
        pin = kit_arc.related_pin
        output = kit_arc.pin
        in_edge = setup.in_edge
        sources, ramp = self.sources(pin, in_edge, state, load.slew, inputs)
        r_ohm = load.r * ohm if load.r > 0 else ZERO_OHM
        lines = [f"alterparam c1={load.c1 * self.cap_scale:.6e}", f"alterparam rw={r_ohm:.6e}",
                 f"alterparam c2={load.c2 * self.cap_scale:.6e}"] + sources
        if floating:
            lines += self.output_lines(output, setup)

        # window from the kit's delay and slew at total C, plus the wire's own time constant;
        # step from the fastest edge the near end can show, the kit's slew at C1 alone
        delay, _ = kit_arc.tables[f"cell_{edge}"].lookup(load.slew, load.total)
        total_slew, _ = kit_arc.tables[f"{edge}_transition"].lookup(load.slew, load.total)
        near_slew, _ = kit_arc.tables[f"{edge}_transition"].lookup(load.slew, load.c1)
        total_ramp = header.ramp_time(max(total_slew, 1e-4), edge) * self.time_scale
        near_ramp = header.ramp_time(max(near_slew, 1e-4), edge) * self.time_scale
        wire = load.r * ohm * load.c2 * self.cap_scale
        stop = START + ramp + 2 * max(delay, 0.0) * self.time_scale + 3 * total_ramp + 5 * wire + 20e-12
        step = max(min(ramp, near_ramp) / 50, 5e-14)
        tran, window = transient(step, stop)
        lines += ["reset", tran]

        v_in = header.input_threshold[in_edge] / 100 * vdd
        levels = (header.output_threshold[edge], header.slew_lower[edge], header.slew_upper[edge])
        lines.append(f"meas tran t_in when v({pin.lower()})={v_in:.6g} {in_edge}=1")
        names = []
        for node, end in ((output.lower(), "near"), ("far", "far")):
            for name, level in zip(("delay", "lower", "upper"), levels):
                lines.append(f"meas tran {end}_{name} when v({node})={level / 100 * vdd:.6g} {edge}=1")
                names.append(f"$&{end}_{name}")

        # near-end extremes, overshoot included
        lines += [f"meas tran near_min min v({output.lower()})", f"meas tran near_max max v({output.lower()})"]
        names += ["$&near_min", "$&near_max"]
        lines += report_lines(identifier, ["$&t_in"] + names)
        return lines, len(VALUES), window


def _arc_decks(stage, cell, kit_arc, loads, load_set, netlist, port_order, run_root, ohm):
    kit_cell = stage.kit_cells[cell]
    inputs = [pin.name for pin in kit_cell.inputs]
    try:
        edges = arc_edges(kit_cell, kit_arc)
    except FunctionError as error:
        raise DirectError(str(error)) from None
    floating = kit_arc.pin in [pin.name for pin in floating_outputs(kit_cell)]
    decks = []
    for edge in liberty.EDGES:
        # split arcs share their pins, so the sense is part of the name
        name = f"{cell}.{kit_arc.related_pin}.{kit_arc.pin}.{kit_arc.timing_sense}.{load_set}.{edge}"
        body = []
        expected = {}
        stops = {}
        for load in loads:
            for s, state in enumerate(edges[edge].states):
                identifier = f"{load.id}.s{s}"
                lines, width, stops[identifier] = stage.writer.pi_point(identifier, kit_arc, edges[edge], edge, state,
                                                                        load, inputs, ohm, floating)
                body += lines
                expected[identifier] = width
        decks.append(stage.writer.make_deck(name, cell, netlist, run_root, port_order, inputs, kit_arc.pin, body,
                                            expected, [kit_arc.pin] if floating else [], stops))
    return decks, {edge: setup.states for edge, setup in edges.items()}


def collect(header, loads, states, results, time_scale):
    """Per load and edge: the slowest state's near and far delay and slew, and every state's figures.

    `states` holds the side states of each output edge. The near end's lowest and highest voltage
    are kept in volts. A state whose transient ngspice ended at its stop time with `timestep too
    small` is listed under `stopped_at_stop_time`.
    """
    figures = {}
    for load in loads:
        figures[load.id] = {}
        for edge, values in results.items():
            candidates = []
            for s in range(len(states[edge])):
                t_in, near, near_low, near_high, far, far_low, far_high, near_min, near_max = values[f"{load.id}.s{s}"]
                candidates.append(((near - t_in) / time_scale, header.table_slew(near_low, near_high) / time_scale,
                                   s, (far - t_in) / time_scale, header.table_slew(far_low, far_high) / time_scale,
                                   near_min, near_max))
            near_delay, near_slew, state, far_delay, far_slew, near_min, near_max = slowest(candidates)
            entry = {
                "near_delay": round(near_delay, 7), "near_slew": round(near_slew, 7),
                "far_delay": round(far_delay, 7), "far_slew": round(far_slew, 7), "state": state,
                "near_min": round(near_min, 7), "near_max": round(near_max, 7),
                "near_delay_by_state": [round(candidate[0], 7) for candidate in candidates],
                "by_state": [{"near_delay": round(candidate[0], 7), "near_slew": round(candidate[1], 7),
                              "far_delay": round(candidate[3], 7), "far_slew": round(candidate[4], 7),
                              "near_min": round(candidate[5], 7), "near_max": round(candidate[6], 7)}
                             for candidate in candidates]}
            stopped = [s for s in range(len(states[edge])) if f"{load.id}.s{s}" in values.get(STOPPED, [])]
            if stopped:
                entry["stopped_at_stop_time"] = stopped
            figures[load.id][edge] = entry
    return figures


def direct(cells, kind="plain", sets=("review", "held_out"), build=ROOT / "build", workers=None, root=ROOT):
    unknown = set(sets) - set(SETS)
    if unknown:
        raise DirectError(f"unknown load sets {sorted(unknown)}; the sets are {', '.join(SETS)}")
    stage = open_stage(cells, kind, root, PiDeckWriter)
    header = stage.header
    ohm = unit_scale(header.resistance_unit, "ohm")
    build = Path(build)
    run_root = build / "runs" / kind
    plans = []
    all_decks = []
    for cell in stage.names:
        loads_path, arc_loads = cell_loads(build, cell, header)
        netlist, port_order = stage.netlist(cell, kind, build)
        for kit_arc in stage.kit_cells[cell].driven_arcs:
            if kit_arc.key not in arc_loads:
                raise DirectError(f"{loads_path}: no loads for arc {kit_arc.key}")
            for load_set in sets:
                # a set without loads for this arc (the review's cases name a few arcs) runs no deck
                loads = [load for load in arc_loads[kit_arc.key] if load.set == load_set]
                decks, states = _arc_decks(stage, cell, kit_arc, loads, load_set, netlist, port_order, run_root,
                                           ohm) if loads else ([], [])
                plans.append((cell, kit_arc, load_set, loads, states, decks))
                all_decks += decks
    results = run_decks(all_decks, run_root, build / "cache", workers)

    out_dir = build / "direct" / kind
    out_dir.mkdir(parents=True, exist_ok=True)
    by_file = {}
    for cell, kit_arc, load_set, loads, states, decks in plans:
        per_edge = {deck.name.rsplit(".", 1)[1]: results[deck.name] for deck in decks}
        entry = {"pin": kit_arc.pin, "related_pin": kit_arc.related_pin, "timing_sense": kit_arc.timing_sense,
                 "states": states,
                 "loads": collect(header, loads, states, per_edge, stage.writer.time_scale)}
        by_file.setdefault((cell, load_set), []).append(entry)
    written = []
    for (cell, load_set), arcs in by_file.items():
        path = out_dir / f"{cell}.{load_set}.json"
        path.write_text(json.dumps({"cell": cell, "kind": kind, "set": load_set, "units": library_units(header),
                                    "arcs": arcs}, indent=1))
        written.append(path)
    return written


def read_direct(path):
    """Direct figures by arc key, load id and edge; a missing or garbled file stops with its path."""
    path = Path(path)
    if not path.is_file():
        raise DirectError(f"{path}: not found; `vane-load direct` writes it")
    try:
        data = json.loads(path.read_text())
        arcs = {}
        for arc in data["arcs"]:
            key = liberty.arc_key(arc["related_pin"], arc["pin"], arc["timing_sense"])
            arcs[key] = arc["loads"]
            for load_id, edges in arc["loads"].items():
                for edge in liberty.EDGES:
                    for figure in ("near_delay", "near_slew", "far_delay", "far_slew", "near_min", "near_max"):
                        float(edges[edge][figure])
                    stopped = edges[edge].get("stopped_at_stop_time", [])
                    if not isinstance(stopped, list) or not all(isinstance(s, int) for s in stopped):
                        raise ValueError(f"load {load_id} {edge}: stopped_at_stop_time {stopped!r} is not a state list")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DirectError(f"{path}: garbled direct results ({type(error).__name__}: {error})") from None
    return data, arcs
