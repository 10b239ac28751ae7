"""`make check-ceff`: every arc on its held-out pi loads and named review cases against direct runs,
at both ends.

An arc passes when the gate's method, with our table, holds the worst near-end delay and slew
within the near-end bound of spec/limits.toml and the worst far-end delay and slew within the
path bound. An arc that misses must stand in signoff/pending under
vane-load:ceff:KIND:CELL/PIN-OUTPUT, KIND being the netlist kind it was measured on, with its
recorded worst errors and the count of points without a value; it is still judged, and fails when
a worst error grows past the recorded one by more than the listed margin or when more points lose
their value. A row whose arc now passes fails too, because it no longer stands for a
miss. Each named review case of an arc is judged the same way on its own, under
vane-load:ceff:KIND:CELL/PIN-OUTPUT@CASE, so a case that once showed a miss cannot drop out of the gate.
"""

import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.ceff import PREDICTIONS, read_left_out, read_predictions
from vane_load.direct import read_direct
from vane_load.kit import open_kit
from vane_load.stage import corner_of, unit_scale

GATE_METHOD = "driver_ceff"
FIGURES = ("near_delay", "near_slew", "far_delay", "far_slew")
ROW_PREFIX = "vane-load:ceff:"
KINDS = ("plain", "extracted")
_NUMBER = r"[+-]?\d+(?:\.\d+)?"


def recorded_pattern(figures):
    """What a listed row records: 'worst near delay X% (Y ps), ...' over the judged figures, or 'none' for a
    figure that no point gave."""
    return re.compile(r"worst " + ", ".join(
        rf"{figure.replace('_', ' ')} (?:(?P<{figure}_pct>{_NUMBER})% \((?P<{figure}_ps>{_NUMBER}) ps\)|none)"
        for figure in figures))


RECORDED = recorded_pattern(FIGURES)
RECORDED_MISSING = re.compile(r"no value on (?P<missing>\d+) of (?P<points>\d+) (?:held-out )?points")
CASE_MARK = "@"
# the rows of check-grid, under which an arc that our Liberty leaves out must stand
GRID_ROW_PREFIX = "vane-load:grid:"
GRID_FIGURES = ("delay", "transition")


class CheckError(VaneError):
    pass


@dataclass
class Error:
    """Signed error of one prediction at one point, and its size as a share of the bound."""
    pct: float
    ps: float
    ratio: float
    load: str
    edge: str

    def text(self):
        return f"{self.pct:+.1f}% ({self.ps:+.2f} ps)"


def point_error(predicted, direct, time_ps, pct_bound, floor_ps, load, edge):
    difference = predicted - direct
    ps = difference * time_ps
    bound = max(pct_bound / 100.0 * abs(direct) * time_ps, floor_ps)
    return Error(difference / abs(direct) * 100.0, ps, abs(ps) / bound, load, edge)


def worst(errors):
    """The error with the largest share of the bound; the first wins a tie."""
    if not errors:
        raise CheckError("no error to choose from")
    chosen = errors[0]
    for error in errors[1:]:
        if error.ratio > chosen.ratio:
            chosen = error
    return chosen


def bounds_of(limits):
    """(percentage, floor in ps) of every figure the gate judges."""
    near = (spec.value(limits, "ceff", "near_pct"), spec.value(limits, "ceff", "near_floor_ps"))
    far = (spec.value(limits, "ceff", "far_path_pct"), 0.0)
    return {figure: near if figure.startswith("near") else far for figure in FIGURES}


def arc_errors(direct_loads, predicted_loads, method, time_ps, bounds, where):
    """Worst error of one arc in every figure, the points where the method gave no value, and the
    smallest R of a load where it misses (None where it misses nowhere)."""
    errors = {figure: [] for figure in FIGURES}
    missing = []
    miss_resistances = []
    for load_id, edges in direct_loads.items():
        if load_id not in predicted_loads:
            raise CheckError(f"{where}: load {load_id} has no prediction")
        for edge in liberty.EDGES:
            figures = predicted_loads[load_id][edge]["ours"][method]
            if "failure" in figures:
                missing.append(f"{load_id} {edge}: {figures['failure']}")
                continue
            absent = [figure for figure in FIGURES if figures.get(figure) is None]
            if absent:
                missing.append(f"{load_id} {edge}: no {absent[0].replace('_', ' ')}, "
                               f"{figures.get('far_failure', 'not given')}")
                continue
            for figure in FIGURES:
                error = point_error(figures[figure], edges[edge][figure], time_ps, *bounds[figure], load_id, edge)
                errors[figure].append(error)
                if error.ratio > 1.0:
                    miss_resistances.append(predicted_loads[load_id]["load"]["r"])
    worst_errors = {figure: worst(values) if values else None for figure, values in errors.items()}
    return worst_errors, missing, min(miss_resistances, default=None)


def row_prefix(kind, stem=ROW_PREFIX):
    """The start of a listed miss's key on netlist kind `kind`: vane-load:ceff:plain: and the like."""
    if kind not in KINDS:
        raise CheckError(f"unknown netlist kind {kind}; the kinds are {', '.join(KINDS)}")
    return f"{stem}{kind}:"


def read_listed(path, prefix, figures=FIGURES):
    """Recorded worst errors and missing counts of the arcs that signoff/pending lists as misses
    under `prefix` (a stem and a netlist kind). A row of the stem that names no netlist kind fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: not found")
    stem = prefix.rstrip(":").rpartition(":")[0] + ":"
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(stem) and line[len(stem):].split(":", 1)[0] not in KINDS:
            raise CheckError(f"{path}:{number}: row {line.split(' ', 1)[0]} names no netlist kind "
                             f"({', '.join(KINDS)}) after {stem}")
        if not line.startswith(prefix):
            continue
        key, _, reason = line.partition(" ")
        match = (RECORDED if figures == FIGURES else recorded_pattern(figures)).search(reason)
        if match is None:
            raise CheckError(f"{path}:{number}: row {key} does not give 'worst "
                             + ", ".join(f"{figure.replace('_', ' ')} X% (Y ps)" for figure in figures) + "'")
        recorded = {name: None if value is None else float(value) for name, value in match.groupdict().items()}
        missing = RECORDED_MISSING.search(reason)
        recorded["missing"] = int(missing["missing"]) if missing else 0
        listed[key[len(prefix):]] = recorded
    return listed


def grew(error, recorded_pct, recorded_ps, margin_pct, margin_ps):
    """True when a worst error is past the recorded one by more than the margin, in % and in ps."""
    return (abs(error.pct) - abs(recorded_pct) > margin_pct) and (abs(error.ps) - abs(recorded_ps) > margin_ps)


def judge(name, worst_errors, missing, recorded, limits, prefix, miss_ohm=None, points=None, figures=FIGURES,
          optional=()):
    """Verdict of one arc: pass, listed (a recorded miss), or fail with the reason. A figure in `optional`
    may have no value, as a disable arc has no transition."""
    margin_pct = spec.value(limits, "ceff", "listed_margin_pct")
    margin_ps = spec.value(limits, "ceff", "listed_margin_ps")
    misses = missing or any(worst_errors[figure].ratio > 1.0 if worst_errors[figure] else figure not in optional
                            for figure in figures)
    if recorded is None:
        if not misses:
            return "pass", ""
        return "fail", ("misses and is not listed; list it as "
                        + row(name, worst_errors, missing, prefix, points, miss_ohm, figures))
    if not misses:
        return "fail", f"passes, so its signoff/pending row {prefix}{name} must be removed"
    if len(missing) > recorded["missing"]:
        return "fail", (f"gives no value on {len(missing)} points, {recorded['missing']} recorded; "
                        f"first {missing[0]}")
    for figure in figures:
        error = worst_errors[figure]
        if error is None:
            if recorded[f"{figure}_pct"] is None:
                continue
            return "fail", f"has no {figure.replace('_', ' ')} on any point"
        if recorded[f"{figure}_pct"] is None:
            return "fail", (f"now gives a {figure.replace('_', ' ')} of {error.text()}, where its row records none; "
                            "record it")
        if grew(error, recorded[f"{figure}_pct"], recorded[f"{figure}_ps"], margin_pct, margin_ps):
            return "fail", (f"{figure} grew to {error.text()} from the recorded "
                            f"{recorded[f'{figure}_pct']:+.1f}% ({recorded[f'{figure}_ps']:+.2f} ps)")
    return "listed", "recorded miss"


def row(name, worst_errors, missing, prefix, points=None, miss_ohm=None, figures=FIGURES):
    parts = []
    if missing:
        what = "points" if CASE_MARK in name or figures != FIGURES else "held-out points"
        parts.append(f"no value on {len(missing)} of {points} {what} (first {missing[0]})")
    if miss_ohm:
        parts.append(f"misses from R = {miss_ohm:.0f} ohm up")
    worst_text = ", ".join(f"{figure.replace('_', ' ')} "
                           f"{worst_errors[figure].text() if worst_errors[figure] else 'none'}" for figure in figures)
    parts.append(f"worst {worst_text}")
    return f"{prefix}{name}  " + "; ".join(parts)


def arc_name(key, keys):
    """'A-Y' for an arc, with '~pos' or '~neg' where the kit splits the pair by sense ('S-Y~neg')."""
    related_pin, pin, sense = liberty.split_key(key)
    split = sum(liberty.split_key(other)[:2] == (related_pin, pin) for other in keys) > 1
    return f"{related_pin}-{pin}" + (f"~{sense[:3]}" if split else "")


def left_out_verdict(name, grid_listed, grid_prefix):
    """(status, reason) of an arc that our Liberty leaves out, which no gate can judge: listed while
    signoff/pending holds its row between grid points, and a failure without it."""
    if name in grid_listed:
        return "listed", f"left out of our Liberty, which {grid_prefix}{name} lists"
    return "fail", f"left out of our Liberty, but signoff/pending has no row {grid_prefix}{name}"


def _verdict(name, direct_loads, predicted_loads, method, time_ps, ohm, bounds, listed, limits, where, prefix):
    worst_errors, missing, miss_r = arc_errors(direct_loads, predicted_loads, method, time_ps, bounds, where)
    miss_ohm = miss_r * ohm if miss_r is not None else None
    points = len(direct_loads) * len(liberty.EDGES)
    status, reason = judge(name, worst_errors, missing, listed.get(name), limits, prefix, miss_ohm, points)
    return {"arc": name, "status": status, "reason": reason, "missing": missing, "miss_ohm": miss_ohm,
            **{figure: asdict(error) if error else None for figure, error in worst_errors.items()}}


def check_ceff(cells, kind="plain", build=ROOT / "build", pending=ROOT / "signoff" / "pending",
               method=GATE_METHOD, limits=None):
    """Verdicts of every arc on its held-out loads, and of every named review case by its own name
    (CELL/ARC@CASE), which never enters the held-out figures."""
    if method not in PREDICTIONS:
        raise CheckError(f"unknown method {method}; the methods are {', '.join(PREDICTIONS)}")
    limits = limits or spec.limits()
    bounds = bounds_of(limits)
    kit_name, _ = corner_of(kind)
    kit = open_kit(kit_name)
    prefix = row_prefix(kind)
    listed = read_listed(pending, prefix)
    grid_prefix = row_prefix(kind, GRID_ROW_PREFIX)
    grid_listed = read_listed(pending, grid_prefix, GRID_FIGURES)
    build = Path(build)
    verdicts = []
    for cell in (kit.cell(name) for name in cells):
        direct_data, direct_arcs = read_direct(build / "direct" / kind / f"{cell}.held_out.json")
        time_ps = unit_scale(direct_data["units"]["time"], "s") / 1e-12
        ohm = unit_scale(direct_data["units"]["resistance"], "ohm")
        _, review_arcs = read_direct(build / "direct" / kind / f"{cell}.review.json")
        for load_set, arcs in (("held_out", direct_arcs), ("review", review_arcs)):
            predicted_path = build / "ceff" / kind / f"{cell}.{load_set}.json"
            predicted_arcs = read_predictions(predicted_path)
            left_out = read_left_out(predicted_path)
            for key, direct_loads in arcs.items():
                name = f"{cell}/{arc_name(key, direct_arcs)}"
                if key not in predicted_arcs:
                    raise CheckError(f"{predicted_path}: arc {key} is missing")
                if key in left_out:
                    if load_set == "held_out":
                        status, reason = left_out_verdict(name, grid_listed, grid_prefix)
                        verdicts.append({"arc": name, "status": status, "reason": reason, "missing": [],
                                         "miss_ohm": None, **{figure: None for figure in FIGURES}})
                    continue
                where = f"{predicted_path}: arc {key}"
                if load_set == "held_out":
                    verdicts.append(_verdict(name, direct_loads, predicted_arcs[key], method, time_ps, ohm, bounds,
                                             listed, limits, where, prefix))
                    continue
                for load_id, edges in direct_loads.items():
                    case = load_id.split(":", 1)[1]
                    verdicts.append(_verdict(f"{name}{CASE_MARK}{case}", {load_id: edges}, predicted_arcs[key],
                                             method, time_ps, ohm, bounds, listed, limits, where, prefix))
    names = {verdict["arc"] for verdict in verdicts}
    cells_run = {name.split("/")[0] for name in names}
    for name in listed:
        if name.split("/")[0] in cells_run and name not in names:
            verdicts.append({"arc": name, "status": "fail", "reason": "listed in signoff/pending, but no such arc",
                             "missing": [], "miss_ohm": None, **{figure: None for figure in FIGURES}})
    out = build / "check" / f"ceff_{kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"method": method, "kind": kind, "arcs": verdicts}, indent=1))
    return verdicts


def summary(verdicts, method):
    lines = [f"check-ceff: method {method}, near and far end on held-out pi loads and named review cases "
             f"(ARC{CASE_MARK}CASE), our tables against direct runs"]
    for verdict in verdicts:
        figures = []
        for figure in FIGURES:
            error = verdict[figure]
            if error:
                figures.append(f"{figure} {error['pct']:+.1f}% ({error['ps']:+.2f} ps) at {error['load']} "
                               f"{error['edge']}, {error['ratio']:.2f} of the bound")
        lines.append(f"{verdict['status'].upper():7s} {verdict['arc']}: {'; '.join(figures)}"
                     + (f" -- {verdict['reason']}" if verdict["reason"] else ""))
    failed = [verdict for verdict in verdicts if verdict["status"] == "fail"]
    arcs = {}
    for verdict in verdicts:
        arcs.setdefault(verdict["arc"].split(CASE_MARK)[0], []).append(verdict["status"])
    validated = sum(all(status == "pass" for status in statuses) for statuses in arcs.values())
    listed = sum(verdict["status"] == "listed" for verdict in verdicts)
    verdict = "FAIL" if failed else "PASS"
    lines.append(f"check-ceff: {verdict}: {validated} arcs validated on held-out loads and named cases, {listed} listed "
                 f"misses, {len(failed)} failed")
    return "\n".join(lines), not failed
