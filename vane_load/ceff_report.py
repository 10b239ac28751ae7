"""reports/ceff_first_cells.md: every prediction's near-end and far-end error against the direct runs."""

import json
import statistics
import subprocess
from datetime import date
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.ceff import PREDICTIONS, TABLE_SOURCES, read_predictions
from vane_load.check import FIGURES, GATE_METHOD, arc_name, check_ceff, point_error
from vane_load.direct import read_direct
from vane_load.kit import open_kit
from vane_load.loads import REVIEW_CASES
from vane_load.stage import corner_of, unit_scale

GENERATOR = "vane_load/ceff_report.py"


class ReportError(VaneError):
    pass


def _pairs(cells, kind, load_set, build):
    """(cell, arc name, load id, edge, direct figures, predictions, load) over one load set."""
    for cell in cells:
        _, direct_arcs = read_direct(build / "direct" / kind / f"{cell}.{load_set}.json")
        predicted = read_predictions(build / "ceff" / kind / f"{cell}.{load_set}.json")
        for key, loads in direct_arcs.items():
            name = f"{cell.split('__')[1]} {arc_name(key, direct_arcs)}"
            for load_id, edges in loads.items():
                for edge in liberty.EDGES:
                    entry = predicted[key][load_id]
                    yield cell, name, load_id, edge, edges[edge], entry[edge], entry["load"]


def _pct(predicted, direct):
    return (predicted - direct) / abs(direct) * 100.0


def _stats(values):
    if not values:
        return "n/a"
    signed = max(values, key=abs)
    return f"{statistics.median(abs(value) for value in values):.1f} / {signed:+.1f}"


def collect(cells, kind, build, sets):
    """Errors in percent by (set, source, method, figure, arc, edge), and the failures."""
    errors = {}
    failures = []
    for load_set in sets:
        for cell, arc, load_id, edge, direct, predicted, load in _pairs(cells, kind, load_set, build):
            # an arc that our Liberty leaves out holds the kit's predictions alone
            for source in (source for source in TABLE_SOURCES if source in predicted):
                for method in PREDICTIONS:
                    figures = predicted[source][method]
                    if "failure" in figures:
                        failures.append((load_set, arc, load_id, edge, source, method,
                                         figures["failure"]))
                        continue
                    for figure in ("near_delay", "near_slew", "far_delay", "far_slew"):
                        if figures.get(figure) is None:
                            continue
                        errors.setdefault((load_set, source, method, figure, arc, edge), []).append(
                            (_pct(figures[figure], direct[figure]), load))
    return errors, failures


def selection(cells, kind, build, time_ps, limits):
    """Share of grid and review points where each method holds both near-end figures."""
    pct = limits["ceff"]["near_pct"]
    floor = limits["ceff"]["near_floor_ps"]
    inside = {method: [0, 0] for method in PREDICTIONS}
    for load_set in ("grid", "review"):
        for _, _, load_id, edge, direct, predicted, _ in _pairs(cells, kind, load_set, build):
            if "ours" not in predicted:
                continue
            for method in PREDICTIONS:
                figures = predicted["ours"][method]
                inside[method][1] += 1
                if "failure" in figures:
                    continue
                ratios = [point_error(figures[figure], direct[figure], time_ps, pct, floor, load_id, edge).ratio
                          for figure in ("near_delay", "near_slew")]
                inside[method][0] += max(ratios) <= 1.0
    return inside


def run_name(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        # the committed reports are the stages' output, so a report written before this one (make report
        # writes reports/spread.md first) does not make the tree differ from the commit
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)reports"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot name the run: {error}") from None
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}, {date.today().isoformat()}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report_cells(cells, kind, build):
    """The kit's names of the cells, and the library's units as the direct runs give them."""
    kit = open_kit(corner_of(kind)[0])
    names = [kit.cell(cell) for cell in cells]
    units = read_direct(Path(build) / "direct" / kind / f"{names[0]}.held_out.json")[0]["units"]
    return names, units


def report_path(stem, kind, root=ROOT):
    """A kind's committed report: reports/STEM.md for the plain netlists, reports/STEM_KIND.md for another."""
    return Path(root) / "reports" / (f"{stem}.md" if kind == "plain" else f"{stem}_{kind}.md")


def write_report(cells, kind="plain", build=ROOT / "build", out=None):
    out = out or report_path("ceff_first_cells", kind)
    limits = spec.limits()
    build = Path(build)
    names, units = report_cells(cells, kind, build)
    time_ps = unit_scale(units["time"], "s") / 1e-12
    ohm = unit_scale(units["resistance"], "ohm")
    errors, failures = collect(names, kind, build, ("review", "held_out", "grid"))
    inside = selection(names, kind, build, time_ps, limits)
    verdicts = check_ceff(cells, kind, build)
    arcs = list(dict.fromkeys(key[4] for key in errors))
    methods = list(PREDICTIONS)

    lines = [f"<!-- Generated by {GENERATOR} (`make ceff-grid`); do not edit. -->",
             "# Effective capacitance on the first cells",
             "",
             f"Run: {run_name()}, `make ceff-grid KIND={kind}`. Cells {', '.join(cells)} on {kind} netlists at tt. "
             "Errors are the prediction against the direct ngspice run with the real pi, in percent of the "
             "direct value. Each entry gives the median of the absolute errors and the signed error of "
             "largest size. The near-end bound is "
             f"{limits['ceff']['near_pct']:g}% or {limits['ceff']['near_floor_ps']:g} ps, whichever is larger.",
             "",
             "## Share of points inside the near-end bound",
             "",
             "Points (arc, load, edge) of the grid and the review's loads where our table's near-end delay and "
             "slew are both inside the bound, for every method.",
             "",
             table(["method", "points inside", "share"],
                   [[method, f"{hit} of {count}", f"{hit / count * 100:.1f}%"] for method, (hit, count) in inside.items()]),
             "",
             f"The gate uses `{GATE_METHOD}`, the table at the driver model's effective capacitances, with the far "
             "end of the model's near end re-timed through the table's three crossings "
             f"({report_path('driver_model_first_cells', kind).relative_to(ROOT)}).",
             "",
             "## check-ceff on the held-out loads and the named cases",
             "",
             table(["arc", "verdict", *(f"worst {figure.replace('_', ' ')}" for figure in FIGURES), "misses from R"],
                   [[verdict["arc"].split("__")[1], verdict["status"],
                     *(f"{verdict[figure]['pct']:+.1f}% ({verdict[figure]['ps']:+.2f} ps)" if verdict[figure] else "n/a"
                       for figure in FIGURES),
                     f"{verdict['miss_ohm']:.0f} ohm" if verdict["miss_ohm"] else "none"] for verdict in verdicts]),
             "",
             "An arc that misses is listed in signoff/pending with its errors and the smallest held-out R at which "
             "it misses.",
             ""]

    lines += ["## Named review cases", "",
              "Each case at its own input slew, both edges. Where the case has figures from the near-end planning "
              "run, they follow our direct run in parentheses.", ""]
    review = json.loads(Path(REVIEW_CASES).read_text())
    review_runs = {(cell, arc, load_id, edge): (direct, predicted)
                   for cell, arc, load_id, edge, direct, predicted, _ in _pairs(names, kind, "review", build)}
    rows = []
    for case in review["cases"]:
        if case["cell"] not in names:
            continue
        load_id = f"review:{case['name']}"
        runs = {edge: value for (cell, _, found, edge), value in review_runs.items()
                if cell == case["cell"] and found == load_id}
        for edge in liberty.EDGES:
            if edge not in runs:
                raise ReportError(f"review case {case['name']} has no direct run")
            direct, predicted = runs[edge]
            planned = case.get("planning_ps", {}).get(edge)
            cells_of_row = [case["name"], edge,
                            f"{direct['near_delay'] * time_ps:.1f}" + (f" ({planned[0]:.1f})" if planned else ""),
                            f"{direct['near_slew'] * time_ps:.1f}" + (f" ({planned[1]:.1f})" if planned else "")]
            for method in methods:
                figures = predicted.get("ours", {}).get(method)
                if figures is None:
                    cells_of_row.append("left out")
                elif "failure" in figures:
                    cells_of_row.append("no value")
                else:
                    cells_of_row.append(f"{_pct(figures['near_delay'], direct['near_delay']):+.1f}, "
                                        f"{_pct(figures['near_slew'], direct['near_slew']):+.1f}")
            rows.append(cells_of_row)
    lines += [table(["load", "edge", "delay ps", "slew ps", *(f"{method} delay, slew %" for method in methods)],
                    rows), ""]

    for source, title in (("ours", "our tables"), ("kit", "the kit's tables")):
        lines += [f"## Near end with {title}", "",
                  "Median absolute and largest signed error in percent, delay then slew, on the grid and on "
                  "the held-out loads.", ""]
        rows = []
        for arc in arcs:
            for edge in liberty.EDGES:
                for method in methods:
                    row = [arc, edge, method]
                    for load_set in ("grid", "held_out"):
                        for figure in ("near_delay", "near_slew"):
                            values = [value for value, _ in errors.get((load_set, source, method, figure, arc, edge), [])]
                            row.append(_stats(values))
                    rows.append(row)
        lines += [table(["arc", "edge", "method", "grid delay", "grid slew", "held-out delay", "held-out slew"], rows),
                  ""]

    lines += ["## Far end with our tables", "",
              "R and C2 driven by each method's near-end waveform, on the held-out loads (both edges). Median "
              "absolute and largest signed error in percent.", ""]
    rows = []
    for arc in arcs:
        row = [arc]
        for method in methods:
            for figure in ("far_delay", "far_slew"):
                values = [value for edge in liberty.EDGES
                          for value, _ in errors.get(("held_out", "ours", method, figure, arc, edge), [])]
                row.append(_stats(values))
        rows.append(row)
    lines += [table(["arc", *(f"{method} {figure}" for method in methods for figure in ("delay", "slew"))], rows), ""]

    lines += ["## Effective capacitance against total capacitance by R", "",
              "Median absolute near-end error over every arc, edge and grid load of each R, for the single Ceff "
              "and for total C. This is reported, not judged.", ""]
    rows = []
    resistances = sorted({load["r"] for key, values in errors.items() if key[0] == "grid"
                          for _, load in values if load["r"] > 0})
    for source in TABLE_SOURCES:
        for r in resistances:
            row = [source, f"{r * ohm:.0f} ohm"]
            for figure in ("near_delay", "near_slew"):
                medians = []
                for method in ("single_ceff", "total_c"):
                    values = [abs(value) for key, pairs in errors.items()
                              if key[0] == "grid" and key[1] == source and key[2] == method and key[3] == figure
                              for value, load in pairs if load["r"] == r]
                    medians.append(statistics.median(values))
                row += [f"{medians[0]:.1f}", f"{medians[1]:.1f}", "yes" if medians[0] < medians[1] else "no"]
            rows.append(row)
    lines += [table(["tables", "R", "delay at Ceff", "delay at total C", "Ceff better",
                     "slew at Ceff", "slew at total C", "Ceff better"], rows), ""]

    lines += ["## Loads without a value", ""]
    if failures:
        groups = {}
        for load_set, arc, load_id, edge, source, method, reason in failures:
            groups.setdefault((load_set, arc, edge, source, method), []).append((load_id, reason))
        lines += ["Grouped by set, arc, edge, tables and method, with the first load's reason.", "",
                  table(["set", "arc", "edge", "tables", "method", "loads", "first reason"],
                        [[*group, len(members), f"{members[0][0]}: {members[0][1]}"]
                         for group, members in groups.items()]), ""]
    else:
        lines += ["Every method gave a value on every load, and every Ceff iteration converged.", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
