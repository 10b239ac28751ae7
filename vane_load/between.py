"""Points between the grid points of the measured tables, and the points a grid gains where they miss.

The characteriser simulates the middle of every cell of an arc's grid, the geometric midpoint of a
slew interval and a load interval, in the side states that are slowest at the cell's four corners,
and holds the slowest of them against the tables' bilinear value there. Where a table's error at the
middle is past NEAR of the bound, the cell's quarter points are simulated and held the same way: in
each axis the points a quarter and three quarters of the way across the interval and its middle,
eight points besides the cell's middle. A grid cell with a miss is split at its middle in both axes
and the new slew and load are measured across the grid, at most SPLITS times over, so the grid gains
points only where the bound between points needs them.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty, spec

SPLITS = 2
# share of the bound at a grid cell's middle past which the cell's quarter points are simulated too
NEAR = 0.5
QUARTERS = (0.25, 0.75)
NAMED_POINTS = ROOT / "tests" / "cases" / "grid" / "named_points.json"
DISABLE = "three_state_disable"


class BetweenError(VaneError):
    pass


def rounded(value):
    """Six significant digits, as every grid index is written."""
    return float(f"{value:.6g}")


def midpoint(low, high):
    return rounded(math.sqrt(low * high))


def across(low, high):
    """The points a quarter of the way across an interval, its middle and three quarters of the way."""
    first, last = (rounded(low + part * (high - low)) for part in QUARTERS)
    return [first, midpoint(low, high), last]


def slowest(candidates):
    """The (delay, slew, state) with the largest delay; the first wins a tie."""
    if not candidates:
        raise BetweenError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


@dataclass
class Bound:
    pct: float
    floor_ps: float


def bounds(kind, limits=None, signoff_limits=None):
    """The bound between points of every timing type: signoff's arc bound, and the specification's
    table bound for the disable arcs that signoff does not simulate."""
    limits = limits or spec.limits()
    signoff_limits = signoff_limits or spec.signoff_limits(kind)
    arcs = Bound(spec.value(signoff_limits, "limits", "arc_error_pct"),
                 spec.value(signoff_limits, "limits", "arc_error_ps"))
    disable = Bound(spec.value(limits, "table", "error_pct"), spec.value(limits, "table", "floor_ps"))
    return lambda timing_type: disable if timing_type == DISABLE else arcs


def error(table_value, measured, time_ps, bound):
    """Signed error of the table against the simulation, in ps and percent, and its share of the bound."""
    ps = (table_value - measured) * time_ps
    allowed = max(bound.pct / 100.0 * abs(measured) * time_ps, bound.floor_ps)
    pct = (table_value - measured) / abs(measured) * 100.0 if measured else None
    return {"ps": round(ps, 4), "pct": None if pct is None else round(pct, 3), "ratio": round(abs(ps) / allowed, 4)}


def edge_of(table_name):
    return "rise" if table_name in ("cell_rise", "rise_transition") else "fall"


def tables_of(plan):
    """Every table of an arc on its present grid, as liberty.Table, and the state chosen at each point."""
    tables = {}
    chosen = {}
    for edge in liberty.EDGES:
        points = plan.grid[edge]
        missing = [(x, y) for x in plan.slews for y in plan.loads if (x, y) not in points]
        if missing:
            raise BetweenError(f"{plan.arc.key} {edge}: no grid point at {missing[0]}")
        picked = [[slowest(points[(x, y)]) for y in plan.loads] for x in plan.slews]
        chosen[edge] = np.array([[candidate[2] for candidate in row] for row in picked])
        tables[f"cell_{edge}"] = liberty.Table(plan.slews, plan.loads, [[c[0] for c in row] for row in picked])
        if plan.edges[edge].pull is None:
            tables[f"{edge}_transition"] = liberty.Table(plan.slews, plan.loads,
                                                         [[c[1] for c in row] for row in picked])
    return tables, chosen


def middles(plan, chosen=None):
    """(edge, i, j, slew, load, states) of the middle of every grid cell, with the states chosen at its
    corners; `chosen` is the second value of tables_of where the caller has it."""
    if chosen is None:
        _, chosen = tables_of(plan)
    cells = []
    for edge in liberty.EDGES:
        states = chosen[edge]
        for i in range(len(plan.slews) - 1):
            for j in range(len(plan.loads) - 1):
                corners = sorted({int(states[i, j]), int(states[i + 1, j]), int(states[i, j + 1]),
                                  int(states[i + 1, j + 1])})
                cells.append((edge, i, j, midpoint(plan.slews[i], plan.slews[i + 1]),
                              midpoint(plan.loads[j], plan.loads[j + 1]), corners))
    return cells


def quarter_points(plan, i, j):
    """The (slew, load) of a grid cell's quarter points other than its middle."""
    slews = across(plan.slews[i], plan.slews[i + 1])
    loads = across(plan.loads[j], plan.loads[j + 1])
    return [(x, y) for a, x in enumerate(slews) for b, y in enumerate(loads) if (a, b) != (1, 1)]


def _lacking(plan, edge, x, y, states):
    done = plan.between[edge].get((x, y), {})
    return [s for s in states if s not in done]


def _judged(plan, table_name, table, edge, x, y, states, time_ps, bound):
    lacking = _lacking(plan, edge, x, y, states)
    if lacking:
        raise BetweenError(f"{plan.arc.key} {edge}: no simulation of state {lacking[0]} at {x:g}, {y:g}")
    delay, slew, state = slowest([plan.between[edge][(x, y)][s] for s in states])
    measured = delay if table_name.startswith("cell_") else slew
    value, _ = table.lookup(x, y)
    return {"table": table_name, "index_1": x, "index_2": y, "state": state, "measured": round(measured, 7),
            "table_value": round(value, 7), **error(value, measured, time_ps, bound)}


def _judged_cell(plan, tables, cell, time_ps, bound, points):
    edge, i, j, _, _, states = cell
    return [{"interval": i, "load_interval": j, "point": point,
             **_judged(plan, table_name, tables[table_name], edge, x, y, states, time_ps, bound)}
            for point, (x, y) in points
            for table_name in (f"cell_{edge}", f"{edge}_transition") if table_name in tables]


def _checked_cells(plan, time_ps, bound):
    """Each grid cell with its judged middle, or None while its middle is not simulated yet."""
    tables, chosen = tables_of(plan)
    cells = []
    for cell in middles(plan, chosen):
        edge, _, _, x, y, states = cell
        if _lacking(plan, edge, x, y, states):
            cells.append((cell, None))
        else:
            cells.append((cell, _judged_cell(plan, tables, cell, time_ps, bound, [("middle", (x, y))])))
    return tables, cells


def near(judged):
    """Whether any table's error at a grid cell's middle is past NEAR of the bound."""
    return any(entry["ratio"] > NEAR for entry in judged)


def wanted(plan, time_ps, bound):
    """(edge, state, slew, load) of every point between grid points that is not simulated yet: the
    middles in their corners' states, the quarter points of each cell whose simulated middle is near the
    bound in the same states, and the named points in every state of their edge."""
    points = []
    _, cells = _checked_cells(plan, time_ps, bound)
    for (edge, i, j, x, y, states), judged in cells:
        if judged is None:
            points += [(edge, s, x, y) for s in _lacking(plan, edge, x, y, states)]
        elif near(judged):
            points += [(edge, s, qx, qy) for qx, qy in quarter_points(plan, i, j)
                       for s in _lacking(plan, edge, qx, qy, states)]
    for named in plan.named:
        states = range(len(plan.edges[named["edge"]].states))
        points += [(named["edge"], s, named["index_1"], named["index_2"])
                   for s in _lacking(plan, named["edge"], named["index_1"], named["index_2"], states)]
    return list(dict.fromkeys(points))


def errors(plan, time_ps, bound):
    """The error of every table at the middle of every grid cell, and at the quarter points of each cell
    whose middle is near the bound, with the cell's slew and load interval."""
    tables, cells = _checked_cells(plan, time_ps, bound)
    found = []
    for cell, judged in cells:
        if judged is None:
            edge, _, _, x, y, states = cell
            raise BetweenError(f"{plan.arc.key} {edge}: no simulation of state "
                               f"{_lacking(plan, edge, x, y, states)[0]} at {x:g}, {y:g}")
        found += judged
        if near(judged):
            found += _judged_cell(plan, tables, cell, time_ps, bound,
                                  [("quarter", point) for point in quarter_points(plan, cell[1], cell[2])])
    return found


def named_errors(plan, time_ps, bound):
    """The error of each named point's table, the slowest of every state of its edge simulated."""
    tables, _ = tables_of(plan)
    found = []
    for named in plan.named:
        if named["table"] not in tables:
            raise BetweenError(f"named point {named['name']}: {plan.arc.key} has no table {named['table']}")
        states = list(range(len(plan.edges[named["edge"]].states)))
        i, _, _ = liberty.interval(plan.slews, named["index_1"])
        j, _, _ = liberty.interval(plan.loads, named["index_2"])
        found.append({"name": named["name"], "interval": i, "load_interval": j,
                      **_judged(plan, named["table"], tables[named["table"]], named["edge"], named["index_1"],
                                named["index_2"], states, time_ps, bound)})
    return found


def splits(plan, found):
    """The slews and loads that split each interval of a grid cell whose middle or named point misses, each
    with the worst miss that asked for it. One point cannot tell which axis bends, so both are split."""
    worst = {"slew": {}, "load": {}}
    for entry in (entry for entry in found if entry["ratio"] > 1.0):
        for axis, k in (("slew", entry["interval"]), ("load", entry["load_interval"])):
            if entry["ratio"] > worst[axis].get(k, {"ratio": 0.0})["ratio"]:
                worst[axis][k] = entry
    added = []
    for axis, index in (("slew", plan.slews), ("load", plan.loads)):
        for k, entry in sorted(worst[axis].items()):
            low, high = index[k], index[k + 1]
            value = midpoint(low, high)
            if not low < value < high:
                raise BetweenError(f"{plan.arc.key}: {axis} interval {low:g} to {high:g} is too narrow to split")
            added.append({"axis": axis, "value": value, "interval": [low, high],
                          **{key: entry[key] for key in ("table", "index_1", "index_2", "measured", "table_value",
                                                         "ps", "pct", "ratio")}})
    return added


def summary(found, named):
    """What the measurement file keeps of the points between: how many middles and cells of quarter
    points were simulated, the worst of each table, every miss, and the named points."""
    worst = {}
    for entry in found:
        if entry["ratio"] > worst.get(entry["table"], {"ratio": -1.0})["ratio"]:
            worst[entry["table"]] = entry
    cells = {(edge_of(entry["table"]), entry["interval"], entry["load_interval"]) for entry in found
             if entry["point"] == "quarter"}
    return {"middles": len({(entry["index_1"], entry["index_2"]) for entry in found if entry["point"] == "middle"}),
            "quartered": len(cells), "worst": worst, "misses": [entry for entry in found if entry["ratio"] > 1.0],
            "named": named}


def read_named(path=NAMED_POINTS):
    """The named points between grid points, each of a netlist kind, cell, arc and table."""
    path = Path(path)
    if not path.is_file():
        raise BetweenError(f"{path}: not found")
    try:
        points = json.loads(path.read_text())["points"]
        for point in points:
            for field in ("name", "kind", "cell", "related_pin", "pin", "timing_type", "table", "index_1",
                          "index_2"):
                if field not in point:
                    raise KeyError(field)
            if point["table"] not in liberty.TABLES:
                raise ValueError(f"unknown table {point['table']}")
            point["edge"] = edge_of(point["table"])
            point["index_1"] = float(point["index_1"])
            point["index_2"] = float(point["index_2"])
    except (ValueError, KeyError, TypeError) as problem:
        raise BetweenError(f"{path}: garbled named points ({type(problem).__name__}: {problem})") from None
    keys = [(point["kind"], point["cell"], point["related_pin"], point["pin"], point["timing_type"], point["name"])
            for point in points]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise BetweenError(f"{path}: named point {' '.join(repeated[0])} is given twice")
    return points


def attach_named(plans, cell, kind, points, pins=None):
    """Give each plan the named points of its arc on this netlist kind, of the related pins measured when
    `pins` names some; a point whose arc the cell lacks fails."""
    for point in (point for point in points if point["kind"] == kind and point["cell"] == cell):
        if pins and point["related_pin"] not in pins:
            continue
        matches = [plan for plan in plans if (plan.arc.related_pin, plan.arc.pin, plan.arc.timing_type)
                   == (point["related_pin"], point["pin"], point["timing_type"])
                   and point.get("timing_sense", plan.arc.timing_sense) == plan.arc.timing_sense]
        if len(matches) != 1:
            raise BetweenError(f"named point {point['name']}: {len(matches)} arcs of {cell} match it")
        matches[0].named.append(point)
