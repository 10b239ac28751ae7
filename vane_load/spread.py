"""Corner spread: the reference thesis's figure Df over every shipped Liberty corner of the kit.

Df = (max - min) / min x 100% (Energy Reduction Techniques to Increase Battery Life for Electronic
Sensor Nodes, section 1.3.1.2), taken at every point of the tt table's grid, each corner's table
looked up bilinearly on its own indices. A point enters only where every corner's value is at least
the floor of spec/limits.toml and the point lies inside every corner's index range; an arc's Df is
the largest over the points that enter. Df_c is the same formula over the pair (tt, one corner), held
to the limit of spec/limits.toml, which the report states as a property of the kit.

Each corner's process, voltage and temperature come from the operating_conditions group its header
names as the default. Two files whose corners have the same name are compared table by table; equal
ones count as one corner, unequal ones as two.
"""

import json
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, spec
from vane_load.liberty import LibertyError, ScalarTable, TABLES, Table, read_liberty, temperature_extrapolated

REFERENCE = "tt_025C_1v80"
# the kit's Liberty files, each named by its corner; a file missing or one more than these fails the step
KIT_CORNERS = {
    "sky130hd": ("ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
                 "ff_n40C_1v95_ccsnoise", "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35",
                 "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v60_ccsnoise", "ss_n40C_1v76",
                 "tt_025C_1v80", "tt_100C_1v80"),
}
# the axes that every two-axis table must have, in this order
AXES = ("input_net_transition", "total_output_net_capacitance")
TIME_UNITS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}
# the voltage and temperature that a kit file's name gives, compared with its header in the report
NAME_LABEL = re.compile(r"_(?P<process>[a-z]{2})_(?P<temperature>n?\d+)C_(?P<volts>\d+)v(?P<decimals>\d+)")


class SpreadError(VaneError):
    pass


@dataclass
class Corner:
    """One corner as its own file's header gives it, with the cells read from that file."""
    name: str
    path: Path
    process: float
    voltage: float
    temperature: float
    time_ps: float
    capacitance_ff: float
    cells: dict
    templates: dict
    extrapolated: bool = False
    same_as: list = field(default_factory=list)


def _scale(text, units, what, path):
    match = re.fullmatch(r"\s*(\d*\.?\d*)\s*([a-zA-Z]+)\s*", str(text))
    if match is None or match.group(2).lower() not in units:
        raise SpreadError(f"{path}: {what} {text!r} is not one of {', '.join(units)}")
    return float(match.group(1) or 1.0) * units[match.group(2).lower()]


def read_corner(path, cells, conditions):
    """Header and cells of one corner file. A missing file or one that cannot be parsed raises an error
    that names it."""
    path = Path(path)
    try:
        header, read = read_liberty(path, cells)
    except LibertyError as error:
        message = str(error)
        raise SpreadError(message if str(path) in message else f"{path}: {message}") from None
    point = header.conditions
    number, unit = header.capacitance_unit
    return Corner(name=header.default_operating_conditions, path=path, process=point["process"],
                  voltage=point["voltage"], temperature=point["temperature"],
                  time_ps=_scale(header.time_unit, TIME_UNITS, "time_unit", path),
                  capacitance_ff=number * _scale(unit, CAPACITANCE_UNITS, "capacitive_load_unit", path),
                  cells=read, templates=header.templates,
                  extrapolated=temperature_extrapolated(point["temperature"], conditions))


def _read_one(job):
    return read_corner(*job)


def corner_files(kit):
    """The kit's Liberty file of every corner, in the order of KIT_CORNERS; a missing one raises an error
    that names it, and so does a file the list does not hold."""
    if kit.name not in KIT_CORNERS:
        raise SpreadError(f"no corner list for kit '{kit.name}'")
    wanted = [kit.liberty(corner) for corner in KIT_CORNERS[kit.name]]
    missing = [str(path) for path in wanted if not path.is_file()]
    if missing:
        raise SpreadError(f"corner file not found: {', '.join(missing)}")
    others = sorted(set(map(str, kit.liberty_corners())) - set(map(str, wanted)))
    if others:
        raise SpreadError(f"Liberty file in the kit that the corner list does not hold: {', '.join(others)}")
    return wanted


def read_corners(paths, cells, conditions, workers=None):
    """Every corner file read side by side, one process per file up to the cores this process may use."""
    jobs = [(path, cells, conditions) for path in paths]
    workers = min(len(jobs), workers or len(os.sched_getaffinity(0)))
    if workers <= 1:
        return [_read_one(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_read_one, jobs))


def arc_id(arc):
    return (arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when)


def arc_label(arc):
    label = f"{arc.related_pin}-{arc.pin} {arc.timing_sense}"
    if arc.timing_type != "combinational":
        label += f" {arc.timing_type}"
    return label + (f" when {arc.when}" if arc.when else "")


def cell_arcs(corner, cell):
    """The arcs of one cell keyed by pin, related pin, type, sense and condition, numbered where a key repeats."""
    arcs = {}
    for arc in corner.cells[cell].arcs:
        key = arc_id(arc)
        count = sum(1 for other in arcs if other[0] == key)
        arcs[(key, count)] = arc
    return arcs


def axes_problem(templates, table):
    """Why a two-axis table's template does not give it the axes AXES, or None when it does."""
    variables = templates.get(table.template)
    if variables is None:
        return f"template {table.template} is not in the header"
    axes = (variables.get("variable_1"), variables.get("variable_2"))
    if axes != AXES:
        return f"template {table.template} has axes {axes}, not {AXES}"
    return None


def table_scales(corner, table, where):
    """Picoseconds per unit of the values, and of each index, for one table of one corner."""
    if isinstance(table, ScalarTable):
        return corner.time_ps, ()
    if not isinstance(table, Table):
        raise SpreadError(f"{corner.path}: {where}: a table of {type(table).__name__}, which Df does not take")
    problem = axes_problem(corner.templates, table)
    if problem:
        raise SpreadError(f"{corner.path}: {where}: {problem}")
    return corner.time_ps, (corner.time_ps, corner.capacitance_ff)


def same_tables(first, second, cells):
    """Whether two corners hold the same arcs with equal indices and values in every table, and where not."""
    for cell in cells:
        arcs_1, arcs_2 = cell_arcs(first, cell), cell_arcs(second, cell)
        if arcs_1.keys() != arcs_2.keys():
            return False, f"{cell}: the arcs differ"
        for key, arc in arcs_1.items():
            other = arcs_2[key].tables
            if arc.tables.keys() != other.keys():
                return False, f"{cell} {arc_label(arc)}: the tables differ"
            for name, table in arc.tables.items():
                mine, theirs = _arrays(table), _arrays(other[name])
                if len(mine) != len(theirs) or not all(np.array_equal(a, b) for a, b in zip(mine, theirs)):
                    return False, f"{cell} {arc_label(arc)} {name}"
    conditions = ("process", "voltage", "temperature", "time_ps", "capacitance_ff")
    unequal = [key for key in conditions if getattr(first, key) != getattr(second, key)]
    if unequal:
        return False, f"the header's {', '.join(unequal)}"
    return True, None


def _arrays(table):
    if isinstance(table, ScalarTable):
        return (np.asarray([table.value]),)
    return (table.index_1, table.index_2, table.values)


def distinct_corners(corners, cells):
    """Corners counted once: a file whose corner name an earlier file holds with equal tables joins that
    corner, and one with unequal tables counts as a corner of its own under its file's stem. Returns the
    corners and one line per file that shares a name."""
    kept = []
    lines = []
    for corner in corners:
        twin = next((other for other in kept if other.name == corner.name), None)
        if twin is None:
            kept.append(corner)
            continue
        equal, where = same_tables(twin, corner, cells)
        if equal:
            twin.same_as.append(str(corner.path))
            lines.append((corner.path.name, twin.path.name, "equal", None))
        else:
            corner.name = corner.path.stem.split("__")[-1]
            kept.append(corner)
            lines.append((corner.path.name, twin.path.name, "unequal", where))
    return kept, lines


@dataclass
class PointSpread:
    """Df at one point over a set of corners, or why the point does not enter."""
    df_pct: float | None
    largest: str | None = None
    smallest: str | None = None
    left_out: str | None = None


def point_spread(values, floor_ps):
    """Df over the corners' values at one point, in picoseconds, each None where the point lies outside
    that corner's indices. Of equal values, the corner given first is named."""
    outside = [name for name, value in values.items() if value is None]
    if outside:
        return PointSpread(None, left_out=f"outside the indices of {', '.join(outside)}")
    low = [name for name, value in values.items() if value < floor_ps]
    if low:
        shown = ", ".join(f"{name} {values[name]:.2f} ps" for name in low)
        return PointSpread(None, left_out=f"under the {floor_ps:g} ps floor at {shown}")
    names = list(values)
    largest = max(names, key=lambda name: values[name])
    smallest = min(names, key=lambda name: values[name])
    df = (values[largest] - values[smallest]) / values[smallest] * 100.0
    return PointSpread(df, largest, smallest)


def lookup(corner, table, slew_ps, load_ff, where):
    """Value in picoseconds of one corner's table at a point given in picoseconds and femtofarads, looked
    up bilinearly on that table's own indices; None where the point lies outside them."""
    value_ps, axes = table_scales(corner, table, where)
    if not axes:
        return table.value * value_ps
    x, y = slew_ps / axes[0], load_ff / axes[1]
    if not (table.index_1[0] <= x <= table.index_1[-1] and table.index_2[0] <= y <= table.index_2[-1]):
        return None
    value, _ = table.lookup(x, y)
    return value * value_ps


def grid(corner, table, where):
    """The points of a corner's table in picoseconds and femtofarads, row by row; one point for a scalar."""
    _, axes = table_scales(corner, table, where)
    if not axes:
        return [(None, None)]
    return [(float(x * axes[0]), float(y * axes[1])) for x in table.index_1 for y in table.index_2]


@dataclass
class TableSpread:
    points: int
    df: dict | None
    entered: list
    left_out: list
    pairs: dict


def table_spread(corners, reference, tables, floor_ps, where):
    """Df of one table over every corner, and Df_c of each corner with the reference, at the reference's
    grid. `tables` maps each corner's name to its table."""
    by_name = {corner.name: corner for corner in corners}
    best = None
    entered = []
    left_out = []
    pairs = {name: None for name in by_name if name != reference}
    points = grid(by_name[reference], tables[reference], where)
    for index, (slew, load) in enumerate(points):
        values = {name: lookup(by_name[name], tables[name], slew, load, where) for name in by_name}
        found = point_spread(values, floor_ps)
        point = {"index": index, "slew_ps": slew, "load_ff": load}
        if found.df_pct is None:
            left_out.append({**point, "reason": found.left_out})
        else:
            entered.append([index, found.df_pct])
            if best is None or found.df_pct > best["df_pct"]:
                best = {**point, "df_pct": found.df_pct, "largest": found.largest,
                        "largest_ps": values[found.largest], "smallest": found.smallest,
                        "smallest_ps": values[found.smallest]}
        for name in pairs:
            pair = point_spread({reference: values[reference], name: values[name]}, floor_ps)
            if pair.df_pct is not None and (pairs[name] is None or pair.df_pct > pairs[name]["df_pct"]):
                pairs[name] = {**point, "df_pct": pair.df_pct, "tt_ps": values[reference],
                               "corner_ps": values[name]}
    return TableSpread(len(points), best, entered, left_out, pairs)


def arc_spread(corners, reference, cell, floor_ps, limit_pct):
    """Df of every table of every arc of one cell, and Df_c of each corner, judged against the limit."""
    by_name = {corner.name: corner for corner in corners}
    if reference not in by_name:
        raise SpreadError(f"no corner {reference} among {', '.join(by_name)}")
    arcs_by_corner = {name: cell_arcs(corner, cell) for name, corner in by_name.items()}
    keys = arcs_by_corner[reference].keys()
    for name, arcs in arcs_by_corner.items():
        if arcs.keys() != keys:
            raise SpreadError(f"{by_name[name].path}: cell {cell}: its arcs are not those of the {reference} "
                              f"file {by_name[reference].path}")
    results = []
    for key in keys:
        arc = arcs_by_corner[reference][key]
        entry = {"arc": arc_label(arc), "pin": arc.pin, "related_pin": arc.related_pin,
                 "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "when": arc.when,
                 "tables": {}, "corners": {}}
        for table_name in TABLES:
            present = [name for name in by_name if table_name in arcs_by_corner[name][key].tables]
            if not present:
                continue
            if len(present) != len(by_name):
                lacking = sorted(set(by_name) - set(present))
                raise SpreadError(f"cell {cell} {arc_label(arc)}: no {table_name} at {', '.join(lacking)}")
            tables = {name: arcs_by_corner[name][key].tables[table_name] for name in by_name}
            kinds = {type(table).__name__ for table in tables.values()}
            if len(kinds) != 1:
                raise SpreadError(f"cell {cell} {arc_label(arc)} {table_name}: the corners mix {sorted(kinds)}")
            found = table_spread(corners, reference, tables, floor_ps, f"cell {cell} {arc_label(arc)} {table_name}")
            entry["tables"][table_name] = {"points": found.points, "df": found.df, "entered": found.entered,
                                           "left_out": found.left_out}
            for name, pair in found.pairs.items():
                worst = entry["corners"].get(name)
                if pair is not None and (worst is None or pair["df_pct"] > worst["df_pct"]):
                    worst = {**pair, "table": table_name}
                entry["corners"][name] = worst
        for name, pair in entry["corners"].items():
            if pair is not None:
                pair["over_limit"] = pair["df_pct"] > limit_pct
        results.append(entry)
    return results


def spread(kit, names, limits, workers=None):
    """The whole spread as one dictionary: the corners as read, the files that share a corner, and every
    arc of the named cells."""
    conditions = spec.value(limits, "conditions")
    floor_ps = float(spec.value(limits, "spread", "floor_ps"))
    limit_pct = float(spec.value(limits, "spread", "df_limit_pct"))
    paths = corner_files(kit)
    read = read_corners(paths, names, conditions, workers)
    corners, shared = distinct_corners(read, names)
    cells = {cell: arc_spread(corners, REFERENCE, cell, floor_ps, limit_pct) for cell in names}
    return {
        "reference": REFERENCE,
        "floor_ps": floor_ps,
        "df_limit_pct": limit_pct,
        "conditions": conditions,
        "files": [str(path) for path in paths],
        "corners": [{"name": corner.name, "file": corner.path.name, "process": corner.process,
                     "voltage": corner.voltage, "temperature": corner.temperature,
                     "extrapolated": corner.extrapolated, "name_label": name_label(corner.path),
                     "same_as": [Path(path).name for path in corner.same_as]} for corner in corners],
        "shared_names": [{"file": file, "corner_file": twin, "tables": verdict, "first_difference": where}
                         for file, twin, verdict, where in shared],
        "cells": cells,
    }


def name_label(path):
    """The voltage and temperature that a kit file's name gives, for comparison with its header only."""
    match = NAME_LABEL.search(Path(path).stem)
    if match is None:
        return None
    temperature = match.group("temperature")
    return {"voltage": float(f"{match.group('volts')}.{match.group('decimals')}"),
            "temperature": -float(temperature[1:]) if temperature.startswith("n") else float(temperature)}


def write_json(result, build):
    path = Path(build) / "spread.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.part")
    temporary.write_text(json.dumps(result, indent=1) + "\n")
    temporary.replace(path)
    return path


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: file not found; `make spread` writes it")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SpreadError(f"{path}: {error}") from None
    for key in ("corners", "cells", "df_limit_pct", "floor_ps", "reference"):
        if key not in result:
            raise SpreadError(f"{path}: no '{key}'")
    return result


def run(cells, build, workers=None, root=ROOT):
    """`vane-load spread`: read the corners and write build/spread.json, and reports/spread.md when the cells
    are the library's (a report of other cells would replace the committed one)."""
    from vane_load.kit import open_kit
    from vane_load.spread_report import write_report
    from vane_load.writer import LIBRARY_CELLS
    kit = open_kit("sky130hd")
    names = [kit.cell(cell) for cell in cells]
    result = spread(kit, names, spec.limits(Path(root) / "spec" / "limits.toml"), workers)
    path = write_json(result, build)
    if sorted(names) != sorted(kit.cell(cell) for cell in LIBRARY_CELLS):
        return path, None
    return path, write_report(read_json(path), root)
