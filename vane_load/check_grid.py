"""`make check-grid`: the written tables between their grid points, from the measurement files.

The characteriser simulates the middle of every grid cell of every arc, the quarter points of each
cell whose middle is near the bound, and each named point, and records the table's error there
(vane_load/between.py). An arc passes when every one of those errors
is within the bound, in its delay tables and in its transition tables. An arc that misses is left out
of the written library and must stand in signoff/pending under vane-load:grid:KIND:CELL/ARC with its
recorded worst errors, and a named point under vane-load:grid:KIND:CELL/ARC@NAME, as in check-ceff.
"""

import json
from pathlib import Path

from vane_load import ROOT, VaneError, between, liberty, spec
from vane_load.check import (CASE_MARK, GRID_FIGURES, GRID_ROW_PREFIX, Error, arc_name, judge, read_listed,
                             row_prefix)
from vane_load.kit import open_kit
from vane_load.stage import corner_of
from vane_load.writer import read_measured

ROW_PREFIX = GRID_ROW_PREFIX
FIGURES = GRID_FIGURES


class CheckGridError(VaneError):
    pass


def figure_of(table):
    return "delay" if table.startswith("cell_") else "transition"


def as_error(entry):
    where = f"{entry['index_1']:g} ns {entry['index_2'] * 1000:g} fF"
    pct = entry["pct"] if entry["pct"] is not None else float("inf")
    return Error(pct, entry["ps"], entry["ratio"], where, entry["table"])


def worst_of(entries):
    """The worst entry of each figure, by share of the bound; the first wins a tie."""
    chosen = {figure: None for figure in FIGURES}
    for entry in entries:
        figure = figure_of(entry["table"])
        if chosen[figure] is None or entry["ratio"] > chosen[figure].ratio:
            chosen[figure] = as_error(entry)
    return chosen


def grid_name(arc, arcs):
    """The arc as check-ceff names it, with ~enable or ~disable for a three-state arc."""
    if arc["timing_type"].startswith("three_state_"):
        return f"{arc['related_pin']}-{arc['pin']}~{arc['timing_type'].rsplit('_', 1)[1]}"
    keys = [liberty.arc_key(other["related_pin"], other["pin"], other["timing_sense"]) for other in arcs
            if not other["timing_type"].startswith("three_state_")]
    return arc_name(liberty.arc_key(arc["related_pin"], arc["pin"], arc["timing_sense"]), keys)


def read_between(path):
    """The measurement file's arcs, each with the errors recorded between its grid points."""
    measured = read_measured(path)
    for arc in measured["arcs"]:
        record = arc.get("between")
        if not isinstance(record, dict) or not {"worst", "misses", "named", "middles", "quartered"} <= set(record):
            raise CheckGridError(f"{path}: arc {arc['related_pin']}-{arc['pin']} {arc['timing_type']} has no "
                                 f"record between its grid points; measure the cell again")
    return measured


def check_grid(cells, kind="plain", build=ROOT / "build", pending=ROOT / "signoff" / "pending", limits=None):
    """Verdicts of every arc of the cells between its grid points, and of every named point by its name."""
    limits = limits or spec.limits()
    kit = open_kit(corner_of(kind)[0])
    prefix = row_prefix(kind, ROW_PREFIX)
    listed = read_listed(pending, prefix, FIGURES)
    verdicts = []
    for cell in (kit.cell(name) for name in cells):
        path = Path(build) / "measure" / kind / f"{cell}.json"
        if not path.is_file():
            raise CheckGridError(f"{path}: not found; `make lib KIND={kind} CELLS={cell}` measures it")
        measured = read_between(path)
        for arc in measured["arcs"]:
            name = f"{cell}/{grid_name(arc, measured['arcs'])}"
            record = arc["between"]
            worst = worst_of(list(record["worst"].values()))
            status, reason = judge(name, worst, [], listed.get(name), limits, prefix, figures=FIGURES,
                                   optional=FIGURES if arc["timing_type"] == "three_state_disable" else ())
            verdicts.append({"arc": name, "status": status, "reason": reason, "middles": record["middles"],
                             "quartered": record["quartered"], "misses": len(record["misses"]),
                             "added": arc.get("added_points", []),
                             **{figure: vars(error) if error else None for figure, error in worst.items()}})
            for named in record["named"]:
                case = f"{name}{CASE_MARK}{named['name']}"
                errors = worst_of([named])
                status, reason = judge(case, errors, [], listed.get(case), limits, prefix, figures=FIGURES,
                                       optional=FIGURES)
                verdicts.append({"arc": case, "status": status, "reason": reason, "middles": 0, "quartered": 0,
                                 "misses": 0, "added": [],
                                 **{figure: vars(error) if error else None for figure, error in errors.items()}})
    names = {verdict["arc"] for verdict in verdicts}
    checked_cells = {name.split("/")[0] for name in names}
    for name in listed:
        if name.split("/")[0] in checked_cells and name not in names:
            verdicts.append({"arc": name, "status": "fail", "reason": "listed in signoff/pending, but no such arc",
                             "middles": 0, "quartered": 0, "misses": 0, "added": [], "delay": None,
                             "transition": None})
    out = Path(build) / "check" / f"grid_{kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"kind": kind, "arcs": verdicts}, indent=1))
    return verdicts


def summary(verdicts):
    lines = ["check-grid: our tables against ngspice at the middle of every grid cell and at the quarter points "
             f"of each cell whose middle is past {between.NEAR:g} of the bound (worst of each figure, in the cell's "
             "corners' states), and at the named points (ARC@NAME, every state)"]
    for verdict in verdicts:
        figures = []
        for figure in FIGURES:
            error = verdict[figure]
            if error:
                pct = f"{error['pct']:+.1f}%" if error["pct"] != float("inf") else "at a zero delay"
                figures.append(f"{figure} {pct} ({error['ps']:+.2f} ps) in {error['edge']} at {error['load']}, "
                               f"{error['ratio']:.2f} of the bound")
        slews = [f"{entry['value']:g}" for entry in verdict["added"] if entry["axis"] == "slew"]
        loads = [f"{entry['value']:g}" for entry in verdict["added"] if entry["axis"] == "load"]
        added = "".join(f"; {axis} added {', '.join(values)}" for axis, values in (("slews", slews), ("loads", loads))
                        if values)
        lines.append(f"{verdict['status'].upper():7s} {verdict['arc']}: {'; '.join(figures)}{added}"
                     + (f" -- {verdict['reason']}" if verdict["reason"] else ""))
    failed = sum(verdict["status"] == "fail" for verdict in verdicts)
    listed = sum(verdict["status"] == "listed" for verdict in verdicts)
    arcs = sum(CASE_MARK not in verdict["arc"] and verdict["status"] == "pass" for verdict in verdicts)
    named = sum(CASE_MARK in verdict["arc"] and verdict["status"] == "pass" for verdict in verdicts)
    lines.append(f"check-grid: {'FAIL' if failed else 'PASS'}: {arcs} arcs and {named} named points hold between "
                 f"grid points, {listed} listed misses, {failed} failed")
    return "\n".join(lines), not failed
