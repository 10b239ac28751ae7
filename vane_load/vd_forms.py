"""`make vd-forms`: the driver stage's cheaper form of the loaded gate-net rule against the mixed-Vd solve.

Where an arc's gate net is internal, the driver stage solves the ladder and every pi load once per
recording and interpolates the effective capacitances between recordings at the load's own C_delay
(the cheaper form). The reference interpolates the gate net's waveform itself at C_delay and solves
the ladder and the pi again with it, until C_delay moves by less than 1% (the mixed-Vd form). Both
follow vane_load/recordings.py. This module runs the reference on loads the driver stage has solved,
in the state the stage chose, and sets the gate's prediction at each form's effective capacitances
(our table, both ends) beside the other and beside the direct run.
"""

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.ceff import (TableModel, driver_entry, our_liberty, own_capacitance, predict, read_driver,
                            settings_of)
from vane_load.ceff_report import run_name, table
from vane_load.check import FIGURES, bounds_of, point_error
from vane_load.direct import read_direct
from vane_load.driver import (BATCH_CIRCUITS, Circuit, FIGURES as MODEL_FIGURES, effective, mixed_drive, near_waveform,
                              read_near, solve_figures)
from vane_load.driver_tables import read_tables
from vane_load.loads import cell_loads
from vane_load.recordings import Iteration, MixError
from vane_load.stage import open_stage, unit_scale
from vane_load.waveform import Sampled

GATE_METHOD = "driver_ceff"
# the planning run's points: every grid load behind the grid's largest R at a falling output of fa_1's
# SUM arcs and ebufn_4 A to Z
POINTS = {"sky130_fd_sc_hd__fa_1": ["A->SUM:positive_unate", "A->SUM:negative_unate", "B->SUM:positive_unate",
                                    "B->SUM:negative_unate", "CIN->SUM:positive_unate", "CIN->SUM:negative_unate"],
          "sky130_fd_sc_hd__ebufn_4": ["A->Z:positive_unate"]}
POINT_EDGE = "fall"
POINT_SET = "grid"
# the cheaper form stands where it is this close to the reference, as a share of the bound
MATCH_SHARE = 0.1
REPORT = ROOT / "reports" / "vd_forms.md"
GENERATOR = "vane_load/vd_forms.py"


class FormsError(VaneError):
    pass


@dataclass
class StateRef:
    """What the solver reads of an arc state: its index and its label."""
    index: int
    key: str
    state_index: int

    def label(self, edge):
        return f"{self.key} state {self.state_index}"


@dataclass
class Point:
    """One load and edge of an arc with recorded gate nets, solved with the mixed waveform."""
    key: str
    load: object
    edge: str
    state: StateRef
    recordings: list
    ladder: list
    iteration: Iteration
    slot: int = 0
    failure: str | None = None
    result: dict = field(default_factory=dict)


def points_of(cell, model, loads, arc_keys, load_set, edges):
    """The loads and edges of the arcs named whose state the driver stage chose has recorded gate nets,
    and those that have no value in the driver stage or a gate net that is the related pin."""
    arc_states = {}
    for entry in model["arc_states"]:
        for edge, use in entry["edges"].items():
            arc_states[(entry["arc"], edge, use["state_index"])] = StateRef(entry["index"], entry["arc"],
                                                                            use["state_index"])
    arcs = {liberty.arc_key(arc["related_pin"], arc["pin"], arc["timing_sense"]): arc for arc in model["arcs"]}
    points = []
    left = {"no value": [], "no recordings": []}
    for key in arc_keys:
        if key not in arcs:
            raise FormsError(f"{cell}: the driver stage holds no arc {key}")
        arc = arcs[key]
        for load in loads[key]:
            if load.set != load_set:
                continue
            for edge in edges:
                entry = arc["loads"][load.id][edge]
                if entry.get("state") is None:
                    left["no value"].append(f"{key} {load.id} {edge}: {entry.get('failure', 'no state')}")
                    continue
                if "mix_by_state" not in entry:
                    left["no recordings"].append(f"{key} {load.id} {edge}")
                    continue
                points.append(Point(key, load, edge, arc_states[(key, edge, entry["state"])], arc["recording_loads"],
                                    arc["ladder"], Iteration(arc["recording_loads"])))
    return points, left


def mixed_form(points, tables, drives, header, vdd, scales):
    """Solve every point's ladder and pi with its gate net mixed at its current C_delay until each has
    settled or failed; all points of one round go into one vector of circuits."""
    time_scale, cap_scale, ohm = scales
    pending = list(points)
    while pending:
        local = {}
        circuits = []
        mixes = {}
        for point in pending:
            mix = point.iteration.mix()
            mixes[id(point)] = mix
            key = (point.state.index, point.edge, point.load.slew)
            local.setdefault(key, []).append(mixed_drive(drives[key], mix, vdd))
            point.slot = len(local[key]) - 1
            circuits += [Circuit(point.state, point.edge, point.load.slew, c * cap_scale, 0.0, 0.0, ("ladder", n),
                                 point.slot) for n, c in enumerate(point.ladder)]
            circuits.append(Circuit(point.state, point.edge, point.load.slew, point.load.c1 * cap_scale,
                                    point.load.r * ohm, point.load.c2 * cap_scale, ("load", point.load.id), point.slot))
        figures = {}
        for start in range(0, len(circuits), BATCH_CIRCUITS):
            figures.update(solve_figures(circuits[start:start + BATCH_CIRCUITS], tables, local, header, vdd,
                                         time_scale))
        for point in pending:
            stem = (point.state.index, point.edge, point.load.slew, point.slot)
            own = figures[(*stem, ("load", point.load.id))]
            rungs = [figures[(*stem, ("ladder", n))] for n in range(len(point.ladder))]
            if "failure" in own:
                point.failure = own["failure"]
                continue
            found = effective(point.ladder, rungs, own)
            if "failure" in found:
                point.failure = found["failure"]
                continue
            times, progress, _ = near_waveform(*own["near"], point.edge, vdd, time_scale)
            point.result = {"mix": mixes[id(point)], "ceff": found["ceff"], "shape": found["shape"],
                            "waveform": {name: own[name] for name in MODEL_FIGURES},
                            "near": Sampled(times.astype(float), progress.astype(float))}
            try:
                point.iteration.feed(found["ceff"]["delay"])
            except MixError as error:
                point.failure = str(error)
        pending = [point for point in pending if point.failure is None and not point.iteration.done]
    return points


def gate_figures(model, load, settings, entry):
    """The gate's prediction (our table at the entry's effective capacitances), or its failure."""
    figures = predict(GATE_METHOD, model, load, settings, entry)
    if "failure" in figures or any(figures.get(name) is None for name in FIGURES):
        return None
    return figures


def compare_cell(cell, kind, build, arc_keys, load_set, edges, limits):
    """Both forms on one cell's points, with the direct run of each."""
    build = Path(build)
    stage = open_stage([cell], kind)
    [name] = stage.names
    header = stage.header
    scales = (stage.writer.time_scale, stage.writer.cap_scale, unit_scale(header.resistance_unit, "ohm"))
    time_ps = stage.writer.time_scale / 1e-12
    path = build / "driver" / kind / f"{name}.json"
    if not path.is_file():
        raise FormsError(f"{path}: not found; `vane-load driver --sets {load_set}` writes it")
    model = json.loads(path.read_text())
    tables, drives = read_tables(build / "driver" / kind / f"{name}.npz")
    _, loads = cell_loads(build, name, header)
    points, left = points_of(name, model, loads, arc_keys, load_set, edges)
    started = time.process_time()
    mixed_form(points, tables, drives, header, stage.corner.vdd, scales)
    seconds = time.process_time() - started

    driven = read_driver(path)
    near = read_near(build / "driver" / kind / f"{name}.npz")
    _, direct = read_direct(build / "direct" / kind / f"{name}.{load_set}.json")
    ours_path = our_liberty(name, kind, build)
    _, our_cells = liberty.read_liberty(ours_path, [name])
    ours = {arc.key: arc for arc in our_cells[name].arcs}
    left_out = liberty.left_out_keys(ours_path)
    rc_scale = (unit_scale(header.resistance_unit, "ohm") * header.capacitance_unit[0]
                * unit_scale(header.capacitance_unit[1], "f") / unit_scale(header.time_unit, "s"))
    settings = settings_of(limits)
    bounds = bounds_of(limits)
    rows = []
    for point in points:
        row = {"cell": name, "arc": point.key, "load": point.load.id, "edge": point.edge,
               "slew": point.load.slew, "c1": point.load.c1, "r": point.load.r, "c2": point.load.c2}
        cheap = driver_entry(driven, near, point.key, point.load.id, point.edge, path)
        row["cheap_mix"] = cheap["mix_by_state"][point.state.state_index]
        row["cheap_c_delay"] = cheap["ceff"]["delay"]
        if point.failure:
            row["failure"] = point.failure
            rows.append(row)
            continue
        row["mixed_c_delay"] = point.result["ceff"]["delay"]
        row["solves"] = point.iteration.count
        if point.key not in ours:
            if point.key not in left_out:
                raise FormsError(f"{ours_path}: arc {point.key} is missing")
            row["failure"] = "our Liberty leaves the arc out, past the bound between grid points"
            rows.append(row)
            continue
        table_model = TableModel(ours[point.key].tables, point.edge, header, rc_scale,
                                 own_capacitance(our_cells[name], ours[point.key].pin, ours_path))
        mixed_entry = {"ceff": point.result["ceff"], "shape": point.result["shape"], "near": point.result["near"],
                       "waveform": point.result["waveform"]}
        predicted = {form: gate_figures(table_model, point.load, settings, entry)
                     for form, entry in (("cheap", cheap), ("mixed", mixed_entry))}
        reference = direct[point.key][point.load.id][point.edge]
        for figure in FIGURES:
            if predicted["cheap"] is None or predicted["mixed"] is None:
                row["failure"] = "a form gave no gate prediction"
                break
            errors = {form: point_error(predicted[form][figure], reference[figure], time_ps, *bounds[figure],
                                        point.load.id, point.edge) for form in predicted}
            row[figure] = {form: round(error.pct, 3) for form, error in errors.items()}
            row[figure]["ratio"] = {form: round(error.ratio, 3) for form, error in errors.items()}
            # the forms' difference as a share of the bound at the direct value
            difference = point_error(predicted["cheap"][figure], predicted["mixed"][figure], time_ps, *bounds[figure],
                                     point.load.id, point.edge)
            bound = max(bounds[figure][0] / 100.0 * abs(reference[figure]) * time_ps, bounds[figure][1])
            row[figure]["share"] = round(abs(difference.ps) / bound, 4)
        rows.append(row)
    return {"cell": name, "kind": kind, "points": len(points), "no_value": left["no value"],
            "no_recordings": len(left["no recordings"]), "cpu_s": round(seconds, 1), "rows": rows}


def vd_forms(cells, kind="plain", build=ROOT / "build", load_set=POINT_SET, every_arc=False, limits=None):
    """Both forms on the planning run's points of each cell named (every arc and both edges of its set
    with `every_arc`), written to build/vd_forms/KIND.json."""
    limits = limits or spec.limits()
    results = []
    for cell in cells:
        stage = open_stage([cell], kind)
        [name] = stage.names
        if every_arc:
            keys, edges = [arc.key for arc in stage.kit_cells[name].driven_arcs], list(liberty.EDGES)
        elif name in POINTS:
            keys, edges = POINTS[name], [POINT_EDGE]
        else:
            raise FormsError(f"{name}: no points of the planning run; name every arc with --every-arc")
        results.append(compare_cell(name, kind, build, keys, load_set, edges, limits))
    out = Path(build) / "vd_forms" / f"{kind}.{load_set}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=1))
    return out, results


def summary_rows(results):
    """Per arc, for its loads below the largest R of its points and at it: points, worst share of the
    bound between the forms, worst gate errors of each form, the mixed form's solve counts and its
    failures."""
    rows = []
    for result in results:
        largest = max((row["r"] for row in result["rows"]), default=0.0)
        by_arc = {}
        for row in result["rows"]:
            by_arc.setdefault((row["arc"], row["r"] >= largest), []).append(row)
        for (key, at_largest), arc_rows in sorted(by_arc.items()):
            solved = [row for row in arc_rows if "failure" not in row]
            counts = {}
            for row in solved:
                counts[row["solves"]] = counts.get(row["solves"], 0) + 1
            band = f"R = {largest:g}" if at_largest else f"R < {largest:g}"
            line = [f"{result['cell'].split('__', 1)[1]} {key}", band, str(len(arc_rows))]
            for figure in ("near_delay", "near_slew"):
                shares = [row[figure]["share"] for row in solved]
                line.append(f"{max(shares):.3f}" if shares else "none")
            for form in ("cheap", "mixed"):
                for figure in ("near_delay", "near_slew"):
                    worst = max(solved, key=lambda row: row[figure]["ratio"][form], default=None)
                    line.append(f"{worst[figure][form]:+.1f}% ({worst[figure]['ratio'][form]:.2f})" if worst else "none")
            line.append(", ".join(f"{count}: {number}" for count, number in sorted(counts.items())) or "none")
            line.append(str(len(arc_rows) - len(solved)))
            rows.append(line)
    return rows


def write_report(kinds, build=ROOT / "build", load_set=POINT_SET, out=REPORT):
    """reports/vd_forms.md from build/vd_forms/KIND.SET.json of each kind."""
    lines = [f"<!-- Generated by {GENERATOR} (`make vd-forms`); do not edit. -->",
             "# The loaded gate-net rule: the cheaper form against the mixed-Vd solve", "",
             f"Run: {run_name()}, `make vd-forms KIND=...` after `make ceff-grid` of the same kind. The points are "
             f"every {load_set} load at a falling output of fa_1's SUM arcs and ebufn_4 A to Z, in the state the "
             f"driver stage chose; those at the grid's largest R are the planning run's. The cheaper form "
             f"interpolates the effective capacitances of one solve per recording at the load's C_delay; the mixed "
             f"form solves the ladder and the pi again with the gate net's waveform interpolated at C_delay until "
             f"C_delay moves by less than 1%. 'Share' is the largest difference between the two forms' gate "
             f"predictions (our table at their effective capacitances) as a share of the bound at the direct "
             f"value; the cheaper form stands where it is at most {MATCH_SHARE}. Errors are each form's gate "
             f"prediction against the direct run, with their share of the bound.", ""]
    header = ["arc", "R (kohm)", "points", "share near delay", "share near slew", "cheap near delay",
              "cheap near slew", "mixed near delay", "mixed near slew", "mixed solves: points", "failed"]
    verdicts = []
    for kind in kinds:
        path = Path(build) / "vd_forms" / f"{kind}.{load_set}.json"
        if not path.is_file():
            raise FormsError(f"{path}: not found; `make vd-forms KIND={kind}` writes it")
        results = json.loads(path.read_text())
        largest = max((row["r"] for result in results for row in result["rows"]), default=0.0)
        for at_largest in (False, True):
            shares = [row[figure]["share"] for result in results for row in result["rows"]
                      if "failure" not in row and (row["r"] >= largest) == at_largest
                      for figure in ("near_delay", "near_slew")]
            verdicts.append((kind, f"R = {largest:g}" if at_largest else f"R < {largest:g}", max(shares, default=None)))
        cpu = ", ".join(f"{result['cell'].split('__', 1)[1]} {result['cpu_s']:g} s" for result in results)
        no_value = [line for result in results for line in result["no_value"]]
        lines += [f"## {kind}", "", f"CPU time of the mixed solves, one process: {cpu}. Points where the driver "
                  f"stage gave no value, so neither form was compared: {len(no_value)}"
                  + (f" (first: {no_value[0]})." if no_value else "."), ""]
        lines.append(table(header, summary_rows(results)))
        lines.append("")
    lines += ["## Where the cheaper form stands", ""]
    for kind, band, worst in verdicts:
        if worst is None:
            lines.append(f"- {kind}, {band} kohm: no point was solved by both forms.")
        else:
            stands = "stands" if worst <= MATCH_SHARE else "does not stand"
            lines.append(f"- {kind}, {band} kohm: the largest difference is {worst:.3f} of the bound, so the cheaper "
                         f"form {stands}.")
    Path(out).write_text("\n".join(lines) + "\n")
    return out
