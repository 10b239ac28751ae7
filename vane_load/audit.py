"""Table audit: entries of the kit's NLDM tables and of our own written ones that a timer would trip on.

Every two-axis table of every arc is scanned in picoseconds and femtofarads for steps that fall as the
load or (in a transition table) the input slew grows, for rise and fall tables whose trends run in
opposite directions, and for delays that are negative or under the corner spread's floor. The points
that the corner spread left out of Df are listed against the kit arc they belong to.
"""

import numpy as np

from vane_load import VaneError, spec
from vane_load.ceff import our_liberty
from vane_load.kit import open_kit
from vane_load.liberty import TABLES, ScalarTable, Table, read_liberty
from vane_load.spread import arc_id, arc_label, axes_problem, read_json
from vane_load.stage import unit_scale

DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
PAIRS = (DELAYS, TRANSITIONS)
# table axes by name, in the order of the values' array
AXIS_NAMES = ("slew", "load")
KINDS = ("falls_with_load", "falls_with_slew", "trends_disagree", "negative_delay", "near_zero_delay")
KIT_KINDS = KINDS + ("left_out",)
# relative tolerance on a left-out point's slew and load against the kit's own grid
GRID_TOLERANCE = 1e-6


class AuditError(VaneError):
    pass


# per-table checks, on tables in ps and fF

def load_steps(table):
    """Index pairs (i, j) where the value falls from load j to load j + 1 at input slew i."""
    rows, columns = np.nonzero(np.diff(table.values, axis=1) < 0)
    return [(int(i), int(j)) for i, j in zip(rows, columns)]


def slew_steps(table):
    """Index pairs (i, j) where the value falls from input slew i to input slew i + 1 at load j."""
    rows, columns = np.nonzero(np.diff(table.values, axis=0) < 0)
    return [(int(i), int(j)) for i, j in zip(rows, columns)]


def trend(table, axis):
    """Sum over the other axis of last minus first along `axis` ("slew" or "load"); its sign is the trend."""
    values = table.values
    if axis == "slew":
        return float(np.sum(values[-1, :] - values[0, :]))
    if axis == "load":
        return float(np.sum(values[:, -1] - values[:, 0]))
    raise AuditError(f"axis {axis!r} is neither slew nor load")


def disagreements(rise, fall):
    """Axes along which two tables trend in opposite directions, each with both sums. A zero trend
    disagrees with nothing."""
    found = []
    for axis in AXIS_NAMES:
        first, second = trend(rise, axis), trend(fall, axis)
        if first * second < 0:
            found.append((axis, first, second))
    return found


def small_delays(table, floor_ps):
    """Entries (i, j, kind) of a delay table that are negative, or at least zero and under `floor_ps`."""
    found = []
    for (i, j), value in np.ndenumerate(table.values):
        if value < 0:
            found.append((i, j, "negative_delay"))
        elif value < floor_ps:
            found.append((i, j, "near_zero_delay"))
    return found


# findings of one arc

def _point(table, i, j):
    return {"slew_ps": round(float(table.index_1[i]), 6), "load_ff": round(float(table.index_2[j]), 6)}


def _value(table, i, j):
    return round(float(table.values[i, j]), 6)


def _finding(table_name, kind, axis, points, values, text):
    return {"table": table_name, "kind": kind, "axis": axis, "points": points, "values_ps": values, "text": text}


def table_findings(name, table, floor_ps):
    """Findings of one two-axis table in ps and fF: falls with load, falls with slew for a transition,
    and small delays for a delay."""
    found = []
    for i, j in load_steps(table):
        first, second = _point(table, i, j), _point(table, i, j + 1)
        values = [_value(table, i, j), _value(table, i, j + 1)]
        found.append(_finding(name, "falls_with_load", "load", [first, second], values,
                              f"{name} falls from {values[0]:g} ps to {values[1]:g} ps as the load grows from "
                              f"{first['load_ff']:g} fF to {second['load_ff']:g} fF at {first['slew_ps']:g} ps "
                              f"input slew"))

    # Only transitions are held to the slew axis. A delay between 50% points can fall as the input
    # slows at light loads, because the output starts to move before a slow input reaches 50%. That
    # is physical, and it is also how the kit's negative delays arise.
    if name in TRANSITIONS:
        for i, j in slew_steps(table):
            first, second = _point(table, i, j), _point(table, i + 1, j)
            values = [_value(table, i, j), _value(table, i + 1, j)]
            found.append(_finding(name, "falls_with_slew", "slew", [first, second], values,
                                  f"{name} falls from {values[0]:g} ps to {values[1]:g} ps as the input slew "
                                  f"grows from {first['slew_ps']:g} ps to {second['slew_ps']:g} ps at "
                                  f"{first['load_ff']:g} fF"))

    if name in DELAYS:
        for i, j, kind in small_delays(table, floor_ps):
            point, value = _point(table, i, j), _value(table, i, j)
            where = f"{name} is {value:g} ps at {point['slew_ps']:g} ps input slew and {point['load_ff']:g} fF"
            text = where if kind == "negative_delay" else \
                f"{where}, under the {floor_ps:g} ps floor of the corner spread"
            found.append(_finding(name, kind, None, [point], [value], text))
    return found


def pair_findings(tables):
    """Rise and fall tables of one arc whose trends disagree, one finding per pair and axis."""
    found = []
    for rise_name, fall_name in PAIRS:
        rise, fall = tables.get(rise_name), tables.get(fall_name)
        if not (isinstance(rise, Table) and isinstance(fall, Table)):
            continue
        for axis, rise_sum, fall_sum in disagreements(rise, fall):
            sums = [round(rise_sum, 6), round(fall_sum, 6)]
            found.append(_finding(f"{rise_name}/{fall_name}", "trends_disagree", axis, [], sums,
                                  f"along the {axis} axis {rise_name} trends {_direction(rise_sum)} ({sums[0]:+g} ps "
                                  f"summed) while {fall_name} trends {_direction(fall_sum)} ({sums[1]:+g} ps)"))
    return found


def _direction(total):
    return "up" if total > 0 else "down"


def arc_findings(tables, floor_ps):
    """Findings of one arc's tables, given in ps and fF, and the count of tables skipped because they
    are scalar or one-axis."""
    found = []
    skipped = 0
    for name in TABLES:
        if name not in tables:
            continue
        if isinstance(tables[name], Table):
            found.extend(table_findings(name, tables[name], floor_ps))
        else:
            skipped += 1
    return found + pair_findings(tables), skipped


# units and files

def library_scales(header):
    """Picoseconds per time unit and femtofarads per capacitance unit of one Liberty header."""
    try:
        time_ps = unit_scale(header.time_unit, "s") / 1e-12
        number, unit = header.capacitance_unit
        capacitance_ff = number * unit_scale(unit, "f") / 1e-15
    except VaneError as error:
        raise AuditError(f"{header.path}: {error}") from None
    return time_ps, capacitance_ff


def in_ps(table, header, scales, where):
    """A table in ps and fF, a two-axis one after a check of its template's axes. A one-axis table is
    returned as it is, because no check reads it."""
    if isinstance(table, ScalarTable):
        return ScalarTable(table.value * scales[0])
    if not isinstance(table, Table):
        return table
    if table.template is not None:
        problem = axes_problem(header.templates, table)
        if problem:
            raise AuditError(f"{header.path}: {where}: {problem}")
    time_ps, capacitance_ff = scales
    return Table(table.index_1 * time_ps, table.index_2 * capacitance_ff, table.values * time_ps, table.template)


def read_cells(path, names):
    try:
        return read_liberty(path, names)
    except VaneError as error:
        message = str(error)
        raise AuditError(message if str(path) in message else f"{path}: {message}") from None


def read_spread(path):
    """The spread's cells; a missing or garbled file, or one without cells, fails naming it."""
    try:
        result = read_json(path)
    except VaneError as error:
        raise AuditError(str(error)) from None
    if not isinstance(result["cells"], dict):
        raise AuditError(f"{path}: 'cells' is not a mapping of cell to arcs")
    return result["cells"]


# points the spread left out

def matched_arcs(cell, arcs, spread_arcs, path):
    """Each kit arc with the spread's entry of the same pin, related pin, type, sense and condition,
    taken in order where a key repeats. A kit arc without an entry, or an entry without an arc, fails."""
    waiting = {}
    for entry in spread_arcs:
        try:
            key = (entry["pin"], entry["related_pin"], entry["timing_type"], entry["timing_sense"], entry["when"])
        except (KeyError, TypeError):
            raise AuditError(f"{path}: cell {cell}: an arc without pin, related_pin, timing_type, timing_sense "
                             f"and when") from None
        waiting.setdefault(key, []).append(entry)
    pairs = []
    for arc in arcs:
        entries = waiting.get(arc_id(arc))
        if not entries:
            raise AuditError(f"{path}: cell {cell}: no arc {arc_label(arc)} of the kit; `make spread` rewrites it")
        pairs.append((arc, entries.pop(0)))
    extra = [entry.get("arc", str(key)) for key, entries in waiting.items() for entry in entries]
    if extra:
        raise AuditError(f"{path}: cell {cell}: arcs the kit does not have: {', '.join(extra)}")
    return pairs


def left_out_findings(cell, label, tables, entry, path):
    """One finding per point that the spread left out of one kit arc, with the kit's value there. The
    arc's tables are given in ps and fF."""
    where = f"{path}: {cell} {label}"
    spread_tables = entry.get("tables")
    if not isinstance(spread_tables, dict):
        raise AuditError(f"{where}: no 'tables'")
    if set(spread_tables) != set(tables):
        raise AuditError(f"{where}: tables {sorted(spread_tables)}, the kit has {sorted(tables)}")
    found = []
    for name in TABLES:
        if name not in tables:
            continue
        kit_points = _grid(tables[name], f"{where} {name}")
        spread_table = spread_tables[name]
        if not isinstance(spread_table, dict) or not isinstance(spread_table.get("left_out"), list):
            raise AuditError(f"{where} {name}: no 'left_out' list")
        if spread_table.get("points") != len(kit_points):
            raise AuditError(f"{where} {name}: {spread_table.get('points')} points, the kit's table has "
                             f"{len(kit_points)}")
        for point in spread_table["left_out"]:
            if not isinstance(point, dict) or not {"index", "slew_ps", "load_ff", "reason"} <= set(point):
                raise AuditError(f"{where} {name}: left-out point {point!r} lacks index, slew_ps, load_ff or reason")
            index = point["index"]
            if not isinstance(index, int) or not 0 <= index < len(kit_points):
                raise AuditError(f"{where} {name}: left-out index {index!r} is off the kit's grid")
            slew, load, value = kit_points[index]
            if not (_same(point["slew_ps"], slew) and _same(point["load_ff"], load)):
                raise AuditError(f"{where} {name}: left-out point {index} at {point['slew_ps']} ps and "
                                 f"{point['load_ff']} fF is not the kit's {slew} ps and {load} fF")
            at = "its one value" if slew is None else f"{slew:g} ps input slew and {load:g} fF"
            found.append(_finding(name, "left_out", None, [{"slew_ps": slew, "load_ff": load}], [value],
                                  f"the corner spread left out {name} at {at} (kit {value:g} ps): "
                                  f"{point['reason']}"))
    return found


def _grid(table, where):
    """(slew, load, value) in ps and fF at every point, row by row; one point without indices for a scalar."""
    if isinstance(table, ScalarTable):
        return [(None, None, round(float(table.value), 6))]
    if not isinstance(table, Table):
        raise AuditError(f"{where}: a table of {type(table).__name__}, which the corner spread does not take")
    grid = []
    for i in range(len(table.index_1)):
        for j in range(len(table.index_2)):
            point = _point(table, i, j)
            grid.append((point["slew_ps"], point["load_ff"], _value(table, i, j)))
    return grid


def _same(given, kit):
    if kit is None:
        return given is None
    return isinstance(given, (int, float)) and abs(given - kit) <= GRID_TOLERANCE * max(abs(kit), 1.0)


# the whole audit

def audit(cells, kinds, build, spread_path):
    """Findings of every arc of `cells` in the kit's tt tables and in our Liberty of each kind, with the
    spread's left-out points on the kit's arcs. Counts are keyed "source/kind" and include zeros."""
    floor_ps = float(spec.value(spec.limits(), "spread", "floor_ps"))
    kit = open_kit("sky130hd")
    names = [kit.cell(cell) for cell in cells]
    kit_read = read_cells(kit.liberty(), names)
    spread_cells = read_spread(spread_path)

    files = {"kit": [(kit.liberty(), names)]}
    for kind in kinds:
        files[f"ours {kind}"] = [(_our_path(name, kind, build), [name]) for name in names]

    counts = {}
    for source in files:
        for kind in KIT_KINDS if source == "kit" else KINDS:
            counts[f"{source}/{kind}"] = 0
        counts[f"{source}/tables_audited"] = 0
        counts[f"{source}/tables_skipped"] = 0

    findings = []
    for source, pieces in files.items():
        for path, wanted in pieces:
            header, read = kit_read if source == "kit" else read_cells(path, wanted)
            scales = library_scales(header)
            for name in wanted:
                arcs = read[name].arcs
                if source == "kit":
                    if name not in spread_cells:
                        raise AuditError(f"{spread_path}: no cell {name}; `make spread` rewrites it")
                    pairs = matched_arcs(name, arcs, spread_cells[name], spread_path)
                else:
                    pairs = [(arc, None) for arc in arcs]
                for arc, entry in pairs:
                    label = arc_label(arc)
                    tables = {table_name: in_ps(table, header, scales, f"{name} {label} {table_name}")
                              for table_name, table in arc.tables.items()}
                    found, skipped = arc_findings(tables, floor_ps)
                    counts[f"{source}/tables_audited"] += len(tables) - skipped
                    counts[f"{source}/tables_skipped"] += skipped
                    if entry is not None:
                        found += left_out_findings(name, label, tables, entry, spread_path)
                    for finding in found:
                        counts[f"{source}/{finding['kind']}"] += 1
                        findings.append({"source": source, "cell": name, "arc": label, **finding})
    return {"findings": findings, "counts": counts}


def _our_path(name, kind, build):
    try:
        return our_liberty(name, kind, build)
    except VaneError as error:
        raise AuditError(str(error)) from None
