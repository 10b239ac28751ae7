"""The OpenSTA stage: every driven arc of a cell timed into its held-out pi loads and into the fanout net,
with our Liberty and with the kit's, by each delay calculator in a process of its own.

A design holds one driver instance per arc and load, its related pin on an input port of its own and
its other inputs tied to the arc's first sensitising state. A pi load's far node is an output port,
which adds no capacitance, and the fanout net carries a buf_1 on each receiver pin.
"""

import json
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, sta
from vane_load.ceff import our_liberty
from vane_load.loads import FANOUT, FANOUT_NET, RECEIVER, cell_loads, library_units
from vane_load.logic import FunctionError, arc_edges
from vane_load.rctree import read_magic, tree_of_pi
from vane_load.spef import SpefNet
from vane_load.stage import open_stage, unit_scale

SETS = ("held_out", FANOUT)
SOURCES = ("ours", "kit")
CALCULATORS = ("dmp_ceff_two_pole", "dmp_ceff_elmore", "arnoldi", "prima", "ccs_ceff")


class StaStageError(VaneError):
    pass


def design_of(stage, cell, arc_loads, libraries, tree, left_out=()):
    """The design that times every driven arc of `cell` into its loads, but those in `left_out`, and each
    net's (arc key, load id)."""
    kit_cell = stage.kit_cells[cell]
    header = stage.header
    cap_scale = stage.writer.cap_scale
    ohm = unit_scale(header.resistance_unit, "ohm")
    inputs_of_cell = [pin.name for pin in kit_cell.inputs]
    instances = []
    inputs = []
    outputs = []
    nets = []
    arcs = []
    meaning = {}
    for a, kit_arc in enumerate(kit_cell.driven_arcs):
        if kit_arc.key in left_out:
            continue
        try:
            state = arc_edges(kit_cell, kit_arc)["rise"].states[0]
        except (FunctionError, IndexError) as error:
            raise StaStageError(f"{cell}: arc {kit_arc.key}: no sensitising state ({error})") from None
        for load in (entry for entry in arc_loads[kit_arc.key] if entry.set in SETS):
            stem = f"a{a}_{load.id}"
            pins = {pin: f"1'b{state[pin]}" for pin in inputs_of_cell if pin != kit_arc.related_pin}
            pins[kit_arc.related_pin] = f"i_{stem}"
            inputs.append(f"i_{stem}")
            driver = f"d_{stem}"
            if load.set == FANOUT:
                net = f"w_{stem}"
                pins[kit_arc.pin] = net
                loads = {}
                for receiver in sorted(tree.receivers):
                    name = f"r_{stem}_{receiver}"
                    instances.append((name, RECEIVER, {"A": net, "X": None}))
                    loads[tree.receivers[receiver]] = f"{name}:A"
                nets.append(SpefNet(net, tree, f"{driver}:{kit_arc.pin}", loads))
            else:
                net = f"o_{stem}"
                pins[kit_arc.pin] = net
                outputs.append(net)
                pi = tree_of_pi(net, load.c1 * cap_scale, load.r * ohm, load.c2 * cap_scale)
                nets.append(SpefNet(net, pi, f"{driver}:{kit_arc.pin}", {pi.receivers["far"]: net}))
            instances.append((driver, cell, pins))
            # the sense also parts an enable arc from the disable arc of the same pins
            arcs.append(sta.Arc(net, kit_arc.related_pin, load.slew, kit_arc.timing_sense))
            meaning[net] = (kit_arc.key, load.id)
    module = cell.split("__", 1)[1] + "_loads"
    return sta.Design(module, libraries, instances, inputs, outputs, nets, arcs), meaning


def figures_of(result, meaning):
    """One calculator's figures by arc key, load id and edge: near end, and the far end of the pi's port or
    of each fanout receiver by its name."""
    by_arc = {}
    for net, figures in result["nets"].items():
        key, load_id = meaning[net]
        entry = by_arc.setdefault(key, {}).setdefault(load_id, {})
        for pin, edges in figures["loads"].items():
            instance = pin.replace(":", "/").split("/")[0]
            receiver = instance.rsplit("_", 1)[1] if instance.startswith("r_") else None
            for edge, values in edges.items():
                target = entry.setdefault(edge, {"near_delay": values["near_delay"], "near_slew": values["near_slew"]})
                if receiver is None:
                    target.update(far_delay=values["far_delay"], far_slew=values["far_slew"])
                else:
                    target.setdefault("far", {})[receiver] = {"delay": values["far_delay"], "slew": values["far_slew"]}
                for extra in ("ceff", "pi"):
                    if extra in values:
                        target[extra] = values[extra]
        if figures.get("not_a_result"):
            entry["not_a_result"] = figures["not_a_result"]
    return by_arc


def time_cell(stage, cell, kind, build, tree):
    """Every calculator's figures of one cell with our Liberty and the kit's; calculators that cannot run on
    a library are kept with their reason."""
    build = Path(build)
    _, arc_loads = cell_loads(build, cell, stage.header)
    missing = [arc.key for arc in stage.kit_cells[cell].driven_arcs if arc.key not in arc_loads]
    if missing:
        raise StaStageError(f"{cell}: no loads for arcs {missing}")
    ours = [our_liberty(cell, kind, build)]
    if cell != RECEIVER:
        ours.append(our_liberty(RECEIVER, kind, build))
    libraries = {"ours": ours, "kit": [stage.kit.liberty()]}
    # the arcs that our Liberty leaves out are timed with the kit's alone
    left_out = {"ours": sorted(liberty.left_out_keys(ours[0])), "kit": []}
    out = {"cell": cell, "kind": kind, "units": library_units(stage.header), "net": tree.name,
           "receivers": sorted(tree.receivers), "sources": {}}
    for source in SOURCES:
        design, meaning = design_of(stage, cell, arc_loads, [str(path) for path in libraries[source]], tree,
                                    left_out[source])
        folder = build / "runs" / kind / "sta" / cell / source
        out["sources"][source] = {"liberty": [str(path) for path in libraries[source]],
                                  "left_out": left_out[source], "calculators": {}}
        for name in CALCULATORS:
            result = sta.run(name, design, folder)
            entry = {"ran": result["ran"], "reason": result["reason"]}
            if result["ran"]:
                entry["arcs"] = figures_of(result, meaning)
                entry["nets"] = {net: {key: value for key, value in figures.items() if key != "loads"}
                                 for net, figures in result["nets"].items()}
            out["sources"][source]["calculators"][name] = entry
    return out


def time_cells(cells, kind="plain", build=ROOT / "build", root=ROOT, net_folder=FANOUT_NET):
    drivers = list(dict.fromkeys(cells))
    stage = open_stage(drivers + [RECEIVER], kind, root)
    wanted = {stage.kit.cell(cell) for cell in drivers}
    tree = read_magic(net_folder)
    out_dir = Path(build) / "sta" / kind
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in (name for name in stage.names if name in wanted):
        path = out_dir / f"{cell}.json"
        path.write_text(json.dumps(time_cell(stage, cell, kind, build, tree), indent=1))
        written.append(path)
    return written


def read_sta(path):
    path = Path(path)
    if not path.is_file():
        raise StaStageError(f"{path}: not found; `vane-load sta` writes it")
    try:
        data = json.loads(path.read_text())
        for source in SOURCES:
            for name in CALCULATORS:
                data["sources"][source]["calculators"][name]["ran"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StaStageError(f"{path}: garbled OpenSTA results ({type(error).__name__}: {error})") from None
    return data

