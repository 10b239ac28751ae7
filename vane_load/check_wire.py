"""`make check-wire`: every driven arc into the fanout net against direct runs, and OpenSTA's pi of our SPEF
against our own reduction.

An arc passes when the gate's method with our table holds the driver-plus-wire path delay and the slew at
every receiver within the path bound of spec/limits.toml, at each of the arc's three fanout loads and both
edges; the near end is reported beside them against the near-end bound, which check-ceff holds on pi loads. An arc that misses must stand in
signoff/pending under vane-load:wire:KIND:CELL/PIN-OUTPUT with its recorded worst errors, as in
check-ceff. Every net of the OpenSTA stage (the held-out pi loads and the fanout net) must give back, from
OpenSTA's pi under dmp_ceff_two_pole, the first three admittance moments of our own tree with the pin
capacitances OpenSTA adds, within the moment bound; a net with R = 0 is one lumped capacitance.
"""

from dataclasses import asdict
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.ceff import our_liberty, own_capacitance, read_left_out, read_predictions
from vane_load.check import (FIGURES, GATE_METHOD, GRID_FIGURES, GRID_ROW_PREFIX, arc_name, bounds_of, judge,
                             left_out_verdict, point_error, read_listed, row_prefix, worst)
from vane_load.direct import read_fanout
from vane_load.kit import open_kit
from vane_load.loads import FANOUT, FANOUT_NET, RECEIVER, cell_loads
from vane_load.rctree import RCTree, read_magic
from vane_load.sta_loads import design_of, read_sta
from vane_load.stage import corner_of, open_stage, unit_scale

ROW_PREFIX = "vane-load:wire:"
# the figures the gate judges; the near end is reported beside them, and check-ceff judges it on pi loads
JUDGED = ("far_delay", "far_slew")
MOMENT_CALCULATOR = "dmp_ceff_two_pole"


class CheckWireError(VaneError):
    pass


def far_errors(direct_far, predicted_far, time_ps, bound, load_id, edge, where):
    """The error of every receiver's delay and slew, and the receivers the prediction gave no value."""
    errors = {"far_delay": [], "far_slew": []}
    missing = []
    for receiver, direct in direct_far.items():
        predicted = predicted_far.get(receiver)
        if predicted is None:
            raise CheckWireError(f"{where}: load {load_id} {edge}: receiver {receiver} has no prediction")
        if "failure" in predicted:
            missing.append(f"{load_id} {edge} {receiver}: {predicted['failure']}")
            continue
        errors["far_delay"].append(point_error(predicted["delay"], direct["delay"], time_ps, *bound,
                                               f"{load_id}:{receiver}", edge))
        errors["far_slew"].append(point_error(predicted["slew"], direct["slew"], time_ps, *bound,
                                              f"{load_id}:{receiver}", edge))
    return errors, missing


def arc_errors(direct_loads, predicted_loads, method, time_ps, bounds, where):
    """Worst error of one arc in every figure over its fanout loads, edges and receivers, and the points
    where the method gave no value."""
    errors = {figure: [] for figure in FIGURES}
    missing = []
    for load_id, edges in direct_loads.items():
        if load_id not in predicted_loads:
            raise CheckWireError(f"{where}: load {load_id} has no prediction")
        for edge in liberty.EDGES:
            figures = predicted_loads[load_id][edge]["ours"][method]
            if "failure" in figures:
                missing.append(f"{load_id} {edge}: {figures['failure']}")
                continue
            if "far" not in figures:
                missing.append(f"{load_id} {edge}: {figures.get('far_failure', 'no receiver figures')}")
                continue
            for figure in ("near_delay", "near_slew"):
                errors[figure].append(point_error(figures[figure], edges[edge][figure], time_ps, *bounds[figure],
                                                  load_id, edge))
            far, far_missing = far_errors(edges[edge]["far"], figures["far"], time_ps, bounds["far_delay"],
                                          load_id, edge, where)
            missing += far_missing
            for figure, values in far.items():
                errors[figure] += values
    return {figure: worst(values) if values else None for figure, values in errors.items()}, missing


def sta_moments(pi):
    """Admittance moments of OpenSTA's pi (C1 near, R, C2 far), in farads and ohms."""
    c1, r, c2 = pi
    return c1 + c2, -r * c2 * c2, r * r * c2 ** 3


def moment_error(ours, theirs):
    """The largest relative difference of the three moments; R = 0 (y2 = 0) compares y1 alone."""
    if ours[1] == 0.0:
        return abs(theirs[0] - ours[0]) / abs(ours[0])
    return max(abs(t - o) / abs(o) for o, t in zip(ours, theirs))


def net_trees(stage, cell, arc_loads, tree, pin, own):
    """Our own tree of every net that the OpenSTA stage times, by net name, with the pin capacitances
    OpenSTA adds: `pin` (farads) on every cell input on the net and, on a three-state output, the driver's
    own (farads, by arc key); and each net's (arc key, load id)."""
    design, meaning = design_of(stage, cell, arc_loads, [], tree)
    trees = {}
    for net in design.nets:
        key, _ = meaning[net.name]
        capacitance = dict(net.tree.capacitance)
        for node, load in net.loads.items():
            if ":" in load:
                capacitance[node] = capacitance.get(node, 0.0) + pin
        capacitance[net.tree.root] = capacitance.get(net.tree.root, 0.0) + own[key]
        trees[net.name] = RCTree(net.name, net.tree.root, capacitance, list(net.tree.resistors),
                                 dict(net.tree.receivers))
    return trees, meaning


def check_moments(stage, cell, kind, build, tree, arc_loads, left_out=()):
    """Worst moment error of every net of a cell's OpenSTA run with our Liberty, and the net that gave it;
    the nets of the arcs that our Liberty leaves out are not timed with it."""
    data = read_sta(Path(build) / "sta" / kind / f"{cell}.json")
    run = data["sources"]["ours"]["calculators"][MOMENT_CALCULATOR]
    if not run["ran"]:
        raise CheckWireError(f"{cell}: {MOMENT_CALCULATOR} did not run: {run['reason']}")
    ours_path = our_liberty(cell, kind, build)
    _, our_cells = liberty.read_liberty(ours_path, [cell])
    receiver_path = our_liberty(RECEIVER, kind, build)
    _, receiver_cells = liberty.read_liberty(receiver_path, [RECEIVER])
    cap_scale = stage.writer.cap_scale
    ohm = unit_scale(stage.header.resistance_unit, "ohm")
    pin = receiver_cells[RECEIVER].pins["A"].capacitance * cap_scale
    own = {arc.key: own_capacitance(our_cells[cell], arc.pin, ours_path) * cap_scale
           for arc in stage.kit_cells[cell].driven_arcs}
    trees, meaning = net_trees(stage, cell, arc_loads, tree, pin, own)
    by_net = {}
    for net, ours in trees.items():
        key, load_id = meaning[net]
        if key in left_out:
            continue
        edges = run["arcs"].get(key, {}).get(load_id, {})
        for edge in liberty.EDGES:
            if "pi" not in edges.get(edge, {}):
                raise CheckWireError(f"{cell}: {key} {load_id} {edge}: OpenSTA gave no pi for net {net}")
        c1, r, c2 = edges["rise"]["pi"]
        by_net[net] = moment_error(ours.admittance_moments(), sta_moments((c1 * cap_scale, r * ohm, c2 * cap_scale)))
    net = max(by_net, key=by_net.get)
    return by_net[net], net, len(by_net)


def check_wire(cells, kind="plain", build=ROOT / "build", pending=ROOT / "signoff" / "pending", limits=None,
               net_folder=FANOUT_NET):
    limits = limits or spec.limits()
    bounds = bounds_of(limits)
    moment_bound = spec.value(limits, "sta", "pi_match_pct") / 100.0
    kit_name, _ = corner_of(kind)
    kit = open_kit(kit_name)
    prefix = row_prefix(kind, ROW_PREFIX)
    listed = read_listed(pending, prefix, JUDGED)
    grid_prefix = row_prefix(kind, GRID_ROW_PREFIX)
    grid_listed = read_listed(pending, grid_prefix, GRID_FIGURES)
    build = Path(build)
    stage = open_stage(list(cells) + [RECEIVER], kind)
    wanted = {kit.cell(name) for name in cells}
    tree = read_magic(net_folder)
    verdicts = []
    moments = []
    for cell in (name for name in stage.names if name in wanted):
        data, direct_arcs = read_fanout(build / "direct" / kind / f"{cell}.{FANOUT}.json")
        time_ps = unit_scale(data["units"]["time"], "s") / 1e-12
        predicted_path = build / "ceff" / kind / f"{cell}.{FANOUT}.json"
        predicted = read_predictions(predicted_path)
        left_out = read_left_out(predicted_path)
        for key, direct_loads in direct_arcs.items():
            name = f"{cell}/{arc_name(key, direct_arcs)}"
            if key not in predicted:
                raise CheckWireError(f"{predicted_path}: arc {key} is missing")
            if key in left_out:
                status, reason = left_out_verdict(name, grid_listed, grid_prefix)
                verdicts.append({"arc": name, "status": status, "reason": reason, "missing": [],
                                 **{figure: None for figure in FIGURES}})
                continue
            worst_errors, missing = arc_errors(direct_loads, predicted[key], GATE_METHOD, time_ps, bounds,
                                               f"{predicted_path}: arc {key}")
            points = len(direct_loads) * len(liberty.EDGES)
            status, reason = judge(name, worst_errors, missing, listed.get(name), limits, prefix, None, points, JUDGED)
            verdicts.append({"arc": name, "status": status, "reason": reason, "missing": missing,
                             **{figure: asdict(error) if error else None for figure, error in worst_errors.items()}})
        _, arc_loads = cell_loads(build, cell, stage.header)
        error, net, count = check_moments(stage, cell, kind, build, tree, arc_loads, left_out)
        moments.append({"cell": cell, "worst": error, "net": net, "nets": count,
                        "status": "pass" if error <= moment_bound else "fail"})
    names = {verdict["arc"] for verdict in verdicts}
    for name in sorted(set(listed) - names):
        if name.split("/")[0] in wanted:
            verdicts.append({"arc": name, "status": "fail", "reason": "listed in signoff/pending, but no such arc",
                             "missing": [], **{figure: None for figure in FIGURES}})
    return verdicts, moments, moment_bound


def summary(verdicts, moments, moment_bound):
    lines = [f"check-wire: method {GATE_METHOD} into the fanout net, near end and every receiver, our tables "
             "against direct runs; OpenSTA's pi against our moments"]
    counts = {"pass": 0, "listed": 0, "fail": 0}
    for verdict in verdicts:
        counts[verdict["status"]] += 1
        figures = "; ".join(
            f"{figure} {verdict[figure]['pct']:+.1f}% ({verdict[figure]['ps']:+.2f} ps) at {verdict[figure]['load']} "
            f"{verdict[figure]['edge']}, {verdict[figure]['ratio']:.2f} of the "
            + ("bound" if figure in JUDGED else "near-end bound, not judged here")
            for figure in FIGURES if verdict[figure])
        if verdict["missing"]:
            figures = "; ".join(part for part in (figures, f"no value on {len(verdict['missing'])} points (first "
                                                  f"{verdict['missing'][0]})") if part)
        lines.append(f"{verdict['status'].upper():7s} {verdict['arc']}: {figures}"
                     + (f" -- {verdict['reason']}" if verdict["status"] == "fail" or not figures else ""))
    failed_moments = 0
    for entry in moments:
        failed_moments += entry["status"] == "fail"
        lines.append(f"{entry['status'].upper():7s} {entry['cell']} moments: worst {entry['worst'] * 100:.3f}% on "
                     f"{entry['net']} of {entry['nets']} nets, bound {moment_bound * 100:g}%")
    failed = counts["fail"] + failed_moments
    lines.append(f"check-wire: {'FAIL' if failed else 'PASS'}: {counts['pass']} arcs within the bounds, "
                 f"{counts['listed']} listed misses, {counts['fail']} failed; moments of "
                 f"{len(moments) - failed_moments} of {len(moments)} cells within the bound")
    return "\n".join(lines), not failed
