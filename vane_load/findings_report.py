"""reports/findings.md and build/reports/findings.json: the findings ranked, their actions, the table
audit, the kit's error histograms per arc class and the single Ceff against total C by R."""

import json
import re
from dataclasses import asdict
from pathlib import Path

from vane_load import ROOT, spec
from vane_load.ceff_report import run_name, table
from vane_load.findings import (ACTIONS, CLASSES, METHODS, action_of, ceff_against_total, collect, histogram,
                                listed_misses)

GENERATOR = "vane_load/findings_report.py"
# near-end delay error of the kit's table, percent
HISTOGRAM_EDGES = (-20.0, -10.0, -5.0, -2.0, 2.0, 5.0, 10.0, 20.0, 50.0)
TOP = 10
METHOD_NAMES = {"driver_ceff": "driver-model Ceffs", "single_ceff": "single Ceff", "total_c": "total C"}
ITERATES = re.compile(r"last iterates (\[[^\]]*\])")


def bin_labels(edges=HISTOGRAM_EDGES):
    return ([f"< {edges[0]:g}"] + [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
            + [f">= {edges[-1]:g}"])


def histograms(points):
    """Counts of the near-delay error of the kit's table per arc class and method, of one netlist kind."""
    counts = {}
    for group in CLASSES:
        for method in METHODS:
            values = [point.errors[method]["near_delay"].pct for point in points
                      if point.arc_class == group and method in point.errors]
            if values:
                counts[(group, method)] = histogram(values, HISTOGRAM_EDGES)
    return counts


def draw(counts, out):
    """One panel per arc class, the three methods side by side in every bin."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    labels = bin_labels()
    groups = [group for group in CLASSES if any((group, method) in counts for method in METHODS)]
    figure, axes = plt.subplots(len(groups), 1, figsize=(9, 2.6 * len(groups)), squeeze=False)
    width = 0.8 / len(METHODS)
    for axis, group in zip(axes[:, 0], groups):
        for k, method in enumerate(METHODS):
            values = counts.get((group, method), [0] * len(labels))
            axis.bar([x + (k - 1) * width for x in range(len(labels))], values, width, label=METHOD_NAMES[method])
        axis.set_title(f"{group}: near-end delay error of the kit's table (%)", fontsize=9)
        axis.set_xticks(range(len(labels)))
        axis.set_xticklabels(labels, fontsize=7)
        axis.set_ylabel("points", fontsize=8)
        axis.legend(fontsize=7)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)
    return out


def point_record(point, verdicts, time_ps, ohm, capacitance_ff):
    decided_on, verdict = action_of(point, verdicts)
    return {
        "kind": point.kind, "cell": point.cell, "arc": point.arc, "key": point.key, "class": point.arc_class,
        "edge": point.edge, "set": point.load_set, "load_id": point.load_id,
        "load": {"slew_ps": point.load["slew"] * time_ps, "c1_ff": point.load["c1"] * capacitance_ff,
                 "r_ohm": point.load["r"] * ohm, "c2_ff": point.load["c2"] * capacitance_ff},
        "direct_ps": {figure: value * time_ps for figure, value in point.direct.items()},
        "predicted_ps": {method: {figure: value * time_ps for figure, value in values.items()}
                         for method, values in point.predicted.items()},
        "errors": {method: {figure: {"pct": error.pct, "ps": error.ps, "ratio": error.ratio}
                            for figure, error in errors.items()} for method, errors in point.errors.items()},
        "failures": point.failures, "receiver": point.receiver, "worst": point.worst, "ratio": point.ratio,
        "action": verdict.action, "action_reason": verdict.reason, "decided_on": decided_on,
    }


def report_path(names, build, root=ROOT):
    """reports/findings.md for the library's cells, build/reports/findings.md for any other set of cells,
    so that a report of named cells never replaces the committed one."""
    from vane_load.kit import open_kit
    from vane_load.writer import LIBRARY_CELLS
    kit = open_kit("sky130hd")
    if sorted(names) == sorted(kit.cell(cell) for cell in LIBRARY_CELLS):
        return Path(root) / "reports" / "findings.md"
    return Path(build) / "reports" / "findings.md"


def write_report(cells, kinds, sets, build=ROOT / "build", root=ROOT, out=None, audit_result=None, stage_run=None):
    from vane_load.audit import audit
    from vane_load.spread import read_json
    build = Path(build)
    limits = spec.limits()
    points, verdicts, units = collect(cells, kinds, sets, build, limits)
    time_ps, ohm, capacitance_ff = units["time_ps"], units["ohm"], units["capacitance_ff"]
    names = list(dict.fromkeys(point.cell for point in points))
    out = Path(out or report_path(names, build, root))
    spread_path = build / "spread.json"
    read_json(spread_path)
    audited = audit_result if audit_result is not None else audit(cells, list(kinds), build, spread_path)
    listed = listed_misses(Path(root) / "signoff" / "pending", kinds, names)
    counts = {kind: histograms([point for point in points if point.kind == kind]) for kind in kinds}
    pictures = {kind: draw(counts[kind], build / "reports" / f"findings_histograms_{kind}.png") for kind in kinds}
    by_r = {kind: ceff_against_total([point for point in points if point.kind == kind], ohm) for kind in kinds}
    records = [point_record(point, verdicts, time_ps, ohm, capacitance_ff) for point in points]
    unconverged = [record for record in records if "single_ceff" in record["failures"]]
    run = run_name(root)

    report = {"run": run, "stage_run": stage_run, "cells": names, "kinds": list(kinds), "sets": list(sets), "points": records,
              "verdicts": [{"kind": kind, "cell": cell, "key": key, "edge": edge, **asdict(verdict)}
                           for (kind, cell, key, edge), verdict in verdicts.items()],
              "not_converged": unconverged, "listed_misses": listed, "audit": audited,
              "histograms": {kind: {f"{group}/{method}": values for (group, method), values in kind_counts.items()}
                             for kind, kind_counts in counts.items()},
              "histogram_bins": bin_labels(), "ceff_against_total": by_r}
    json_path = build / "reports" / "findings.json"
    json_path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps(report, indent=1) + "\n")

    lines = [f"<!-- Generated by {GENERATOR} (`make report`); do not edit. -->", "# Findings", "",
             f"Run: {run}. `make report` read the direct runs and the predictions of {len(names)} cells on the "
             f"{' and '.join(kinds)} netlists, load sets {', '.join(sets)} ({len(points)} points, each an arc, "
             f"output edge and load), the kit's tt tables and ours, build/spread.json and signoff/pending. Each "
             f"point's error is that of the kit's table at the driver-model Ceffs against the direct run, at "
             f"both ends, as a share of the gate's bound ({limits['ceff']['near_pct']:g}% or "
             f"{limits['ceff']['near_floor_ps']:g} ps at the near end, {limits['ceff']['far_path_pct']:g}% at the "
             f"far end); points are ranked worst first. build/reports/findings.json holds every point. The "
             f"direct runs and predictions were made by {stage_run or 'the stages of this build'}.", ""]

    lines += ["## Actions", "",
              "One action per arc and output edge, decided on the extracted kind where that kind was measured "
              "(the Measurement method, section Findings, gives the rules).", ""]
    rows = []
    for kind in kinds:
        tally = {action: 0 for action in ACTIONS}
        for (verdict_kind, *_), verdict in verdicts.items():
            if verdict_kind == kind:
                tally[verdict.action] += 1
        rows.append([kind] + [str(tally[action]) for action in ACTIONS])
    lines += [table(["kind"] + list(ACTIONS), rows), ""]

    for kind in kinds:
        lines += [f"## The {TOP} worst points on the {kind} netlists", ""]
        rows = []
        for rank, record in enumerate([record for record in records if record["kind"] == kind
                                       and record["worst"] is not None][:TOP], 1):
            figure = record["worst"]
            cells_text = []
            for method in METHODS:
                error = record["errors"].get(method, {}).get(figure)
                value = record["predicted_ps"].get(method, {}).get(figure)
                cells_text.append("n/a" if error is None else f"{value:.1f} ({error['pct']:+.1f}%)")
            rows.append([str(rank), _short(record["cell"]), record["arc"], record["edge"],
                         f"{record['set']} {record['load_id']}", _record_load(record), figure.replace("_", " "),
                         f"{record['direct_ps'][figure]:.1f}", *cells_text, f"{record['ratio']:.2f}",
                         f"{record['action']} ({record['decided_on']})"])
        lines += [table(["#", "cell", "arc", "edge", "load", "slew; C1 (fF), R (ohm), C2 (fF)", "figure",
                         "direct (ps)", *(f"kit at {METHOD_NAMES[method]} (ps)" for method in METHODS), "of bound",
                         "action (decided on)"], rows), ""]

    lines += ["## Per cell", "",
              "Per arc and output edge and kind: the kit's worst point at the driver-model Ceffs (share of the "
              "bound), the signed median distance of the kit's table from ours at lumped loads, and the action.", ""]
    rows = []
    for (kind, cell, key, edge), verdict in sorted(verdicts.items(), key=lambda item: (item[0][1], item[0][2],
                                                                                      item[0][3], item[0][0])):
        members = [record for record in records if (record["kind"], record["cell"], record["key"], record["edge"])
                   == (kind, cell, key, edge) and record["ratio"] is not None]
        worst = members[0] if members else None
        rows.append([_short(cell), worst["arc"] if worst else key, edge, kind,
                     "n/a" if worst is None else f"{worst['ratio']:.2f} ({worst['worst'].replace('_', ' ')})",
                     "n/a" if verdict.lumped_pct is None else f"{verdict.lumped_pct:+.1f}%",
                     verdict.action, verdict.reason])
    lines += [table(["cell", "arc", "edge", "kind", "worst of bound", "lumped distance", "action", "why"], rows), ""]

    lines += ["## Loads without a value, and our listed misses", ""]
    if unconverged:
        lines += [f"{len(unconverged)} points where the single Ceff did not converge, each with its last iterates "
                  "in findings.json:", ""]
        rows = [[record["kind"], _short(record["cell"]), record["arc"], record["edge"],
                 f"{record['set']} {record['load_id']}", _iterates(record["failures"]["single_ceff"])]
                for record in unconverged[:TOP]]
        lines += [table(["kind", "cell", "arc", "edge", "load", "last iterates"], rows), ""]
    else:
        lines += ["The single Ceff converged on every point.", ""]
    named = [f"{_short(row['row'].split(':', 3)[-1])} ({row['row'].split(':')[1]}, {row['kind']})" for row in listed]
    lines += [f"signoff/pending lists {len(listed)} misses of our own on these cells: {', '.join(named) or 'none'}.",
              ""]

    lines += ["## Table audit", "", "Table findings in the kit's tt tables and ours (vane_load/audit.py).", ""]
    audit_counts = audited["counts"]
    lines += [table(["source / finding", "count"], [[name, str(count)] for name, count in sorted(audit_counts.items())]),
              ""]
    ours_slew = {kind: audit_counts.get(f"ours {kind}/falls_with_slew") for kind in kinds}
    if audit_counts.get("kit/falls_with_slew") and all(count is not None for count in ours_slew.values()):
        lines += [f"The kit's transition tables fall with input slew at {audit_counts['kit/falls_with_slew']} steps "
                  f"and ours at {', '.join(f'{count} ({kind})' for kind, count in ours_slew.items())}, so a "
                  "falling step is as common in our own ngspice runs as in the kit's tables and does not by "
                  "itself mark an error in them.", ""]

    lines += ["## Single Ceff against total C by R", "",
              "Median |near-end delay error| of the kit's table at the single Ceff and at total C, per kind, arc "
              "class and R bin (each grid R from the geometric middle with its neighbour below, or from just "
              "above 0, to the middle with the one above); reported, not a pass mark.", ""]
    rows = [[kind, row["class"], f"{row['r_ohm']:g}", f"{row['low_ohm']:.0f} to {row['high_ohm']:.0f}",
             str(row["points"]), f"{row['single_ceff_pct']:.1f}", f"{row['total_c_pct']:.1f}",
             "yes" if row["single_beats_total"] else "no"] for kind in kinds for row in by_r[kind]]
    lines += [table(["kind", "class", "R (ohm)", "bin (ohm)", "points", "single Ceff (%)", "total C (%)",
                     "single Ceff better"], rows), ""]

    lines += ["## Error histograms", "",
              "Near-end delay error of the kit's table, in percent, per kind and arc class; the pictures are "
              f"{', '.join('build/reports/' + picture.name for picture in pictures.values())}.", ""]
    rows = [[kind, group, METHOD_NAMES[method], *map(str, values)]
            for kind in kinds for (group, method), values in counts[kind].items()]
    lines += [table(["kind", "class", "kit at", *bin_labels()], rows), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out, json_path


def _short(cell):
    return cell.split("__")[-1]


def _record_load(record):
    load = record["load"]
    return f"{load['slew_ps']:.1f} ps; {load['c1_ff']:.2f}, {load['r_ohm']:.0f}, {load['c2_ff']:.2f}"


def _iterates(text):
    match = ITERATES.search(text)
    return match.group(1) if match else text
