"""The ranked findings: the kit's tables on pi loads and the fanout net against direct runs.

Every (netlist kind, cell, arc, edge, load) that the stages measured becomes a point, with the kit's
table at the driver-model Ceffs, at the single Ceff and at total C against the direct run at both
ends. Points are ranked by the worst driver-model error as a share of the gate's bound, and each arc
and edge gets one action by the rules of doc/method.rst, decided on the extracted kind where it was
measured.
"""

import statistics
from dataclasses import dataclass, field
from pathlib import Path

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.ceff import read_predictions
from vane_load.check import FIGURES, arc_name, bounds_of, point_error
from vane_load.direct import read_direct, read_fanout
from vane_load.loads import GRID_RESISTANCES_OHM

KINDS = ("plain", "extracted")
# the plan's three predictions with the kit's tables; the first ranks the points
METHODS = ("driver_ceff", "single_ceff", "total_c")
RANK_METHOD = "driver_ceff"
CLASSES = ("negative unate", "positive unate", "split non-unate", "three-state enable")
FANOUT = "fanout"
ACTIONS = ("re-characterise", "derate", "avoid for high-R nets", "none")


class FindingsError(VaneError):
    pass


@dataclass
class Point:
    kind: str
    cell: str
    arc: str
    key: str
    arc_class: str
    edge: str
    load_set: str
    load_id: str
    load: dict
    direct: dict
    predicted: dict
    errors: dict
    failures: dict
    receiver: dict = field(default_factory=dict)

    @property
    def worst(self):
        """The figure whose driver-model error is the largest share of its bound; the first of FIGURES
        wins a tie. None where the method gave no value."""
        errors = self.errors.get(RANK_METHOD)
        if not errors:
            return None
        chosen = None
        for figure in FIGURES:
            error = errors.get(figure)
            if error is not None and (chosen is None or error.ratio > errors[chosen].ratio):
                chosen = figure
        return chosen

    @property
    def ratio(self):
        figure = self.worst
        return self.errors[RANK_METHOD][figure].ratio if figure else None

    @property
    def sort_key(self):
        """Worst first; ties go by kind, cell, arc, edge, load set and load id."""
        return (-(self.ratio or 0.0), self.kind, self.cell, self.arc, self.edge, self.load_set, self.load_id)


def arc_class(key, timing_type, keys):
    """negative unate, positive unate, split non-unate (the kit gives the pin pair both senses) or
    three-state enable."""
    if timing_type == "three_state_enable":
        return "three-state enable"
    related_pin, pin, sense = liberty.split_key(key)
    if sum(liberty.split_key(other)[:2] == (related_pin, pin) for other in keys) > 1:
        return "split non-unate"
    if sense in ("negative_unate", "positive_unate"):
        return sense.replace("_", " ")
    raise FindingsError(f"arc {key}: timing_sense {sense} has no class")


def _fanout_errors(direct_far, predicted_far, time_ps, bound, load_id, edge, where):
    """The worst receiver's far delay and slew error, and which receiver gave it."""
    if not isinstance(predicted_far, dict) or sorted(predicted_far) != sorted(direct_far):
        raise FindingsError(f"{where}: load {load_id} {edge}: the receivers of the prediction are not the run's")
    chosen = {}
    for receiver in sorted(direct_far):
        for name, figure in (("delay", "far_delay"), ("slew", "far_slew")):
            error = point_error(predicted_far[receiver][name], direct_far[receiver][name], time_ps, *bound,
                                load_id, edge)
            if figure not in chosen or error.ratio > chosen[figure][0].ratio:
                chosen[figure] = (error, receiver, predicted_far[receiver][name], direct_far[receiver][name])
    return chosen


def cell_points(kind, cell, load_set, build, time_ps, bounds, kit_arcs):
    """The points of one cell and load set; a missing or garbled file stops with its path."""
    build = Path(build)
    direct_path = build / "direct" / kind / f"{cell}.{load_set}.json"
    predicted_path = build / "ceff" / kind / f"{cell}.{load_set}.json"
    _, direct_arcs = (read_fanout if load_set == FANOUT else read_direct)(direct_path)
    predicted = read_predictions(predicted_path)
    keys = list(direct_arcs)
    points = []
    for key, loads in direct_arcs.items():
        if key not in predicted:
            raise FindingsError(f"{predicted_path}: no arc {key}, which {direct_path} holds")
        if key not in kit_arcs:
            raise FindingsError(f"{direct_path}: arc {key} is not an arc of {cell} in the kit's Liberty")
        label = arc_name(key, keys)
        group = arc_class(key, kit_arcs[key], keys)
        for load_id, edges in loads.items():
            entry = predicted[key].get(load_id)
            if entry is None:
                raise FindingsError(f"{predicted_path}: arc {key} has no load {load_id}")
            for edge in liberty.EDGES:
                direct = edges[edge]
                values, errors, failures, receivers = {}, {}, {}, {}
                for method in METHODS:
                    try:
                        figures = entry[edge]["kit"][method]
                    except (KeyError, TypeError):
                        raise FindingsError(f"{predicted_path}: arc {key} load {load_id} {edge} has no kit "
                                            f"{method}") from None
                    if "failure" in figures:
                        failures[method] = figures["failure"]
                        continue
                    values[method], errors[method] = {}, {}
                    for figure in ("near_delay", "near_slew"):
                        values[method][figure] = figures[figure]
                        errors[method][figure] = point_error(figures[figure], direct[figure], time_ps,
                                                             *bounds[figure], load_id, edge)
                    if load_set == FANOUT:
                        chosen = _fanout_errors(direct["far"], figures.get("far"), time_ps, bounds["far_delay"],
                                                load_id, edge, predicted_path)
                        for figure, (error, receiver, value, _) in chosen.items():
                            values[method][figure] = value
                            errors[method][figure] = error
                            receivers.setdefault(method, {})[figure] = receiver
                        continue
                    for figure in ("far_delay", "far_slew"):
                        if figures.get(figure) is None:
                            failures.setdefault(method, f"no {figure.replace('_', ' ')}: "
                                                        f"{figures.get('far_failure', 'not given')}")
                            continue
                        values[method][figure] = figures[figure]
                        errors[method][figure] = point_error(figures[figure], direct[figure], time_ps,
                                                             *bounds[figure], load_id, edge)
                direct_figures = {figure: direct[figure] for figure in ("near_delay", "near_slew")}
                if load_set == FANOUT:
                    for figure, method_receivers in ((figure, receivers.get(RANK_METHOD, {})) for figure in
                                                     ("far_delay", "far_slew")):
                        receiver = method_receivers.get(figure)
                        if receiver is not None:
                            direct_figures[figure] = direct["far"][receiver][figure.split("_")[1]]
                else:
                    direct_figures.update({figure: direct[figure] for figure in ("far_delay", "far_slew")})
                points.append(Point(kind, cell, label, key, group, edge, load_set, load_id, dict(entry["load"]),
                                    direct_figures, values, errors, failures, receivers.get(RANK_METHOD, {})))
    return points


def missing_inputs(cells, kind, sets, build):
    """The direct-run, prediction and Liberty files of one kind that `vane-load report` reads and that do
    not exist yet."""
    build = Path(build)
    missing = []
    for cell in cells:
        for load_set in sets:
            for stage in ("direct", "ceff"):
                path = build / stage / kind / f"{cell}.{load_set}.json"
                if not path.is_file():
                    missing.append(path)
        built, committed = build / "liberty" / kind / f"{cell}.lib", ROOT / "liberty" / kind / f"{cell}.lib"
        if not built.is_file() and not committed.is_file():
            missing.append(built)
    return missing


def minimax_factor(predicted, direct):
    """The one factor f on the kit's values that makes the worst |f * predicted - direct| / |direct| least:
    with r = direct / predicted over the points, f = 2 / (1 / r_min + 1 / r_max)."""
    ratios = [d / p for p, d in zip(predicted, direct)]
    if not ratios or any(r <= 0 for r in ratios):
        raise FindingsError("a derate factor needs positive predictions and direct values")
    return 2.0 / (1.0 / min(ratios) + 1.0 / max(ratios))


@dataclass
class Verdict:
    action: str
    reason: str
    factors: dict = field(default_factory=dict)
    smallest_miss_ohm: float | None = None
    lumped_pct: float | None = None


def decide(points, lumped_pct, kit_bound_pct, ohm):
    """One action for an arc and edge of one kind from its points and its kit table's signed median
    distance from our table at lumped loads, in this order: re-characterise when that distance is past
    the kit median bound; none when no point misses; derate when every figure that misses keeps one sign
    over the arc's loads within twice the bound; avoid for high-R nets when the smallest R that misses is
    above 0 with loads below it, and the error grows across it; re-characterise when no rule fits."""
    if lumped_pct is not None and abs(lumped_pct) > kit_bound_pct:
        return Verdict("re-characterise", f"the kit's table is {lumped_pct:+.1f}% from ours at lumped loads, past "
                                          f"the {kit_bound_pct:g}% kit median bound", lumped_pct=lumped_pct)
    judged = [point for point in points if point.errors.get(RANK_METHOD)]
    misses = [point for point in judged if point.ratio > 1.0]
    if not misses:
        return Verdict("none", "every point holds the bound", lumped_pct=lumped_pct)

    missing_figures = sorted({figure for point in misses for figure, error in point.errors[RANK_METHOD].items()
                              if error.ratio > 1.0}, key=FIGURES.index)
    factors = {}
    why = None
    for figure in missing_figures:
        chosen = [point for point in judged if figure in point.errors[RANK_METHOD]]
        errors = [point.errors[RANK_METHOD][figure] for point in chosen]
        signs = {error.pct > 0 for error in errors if error.pct != 0}
        largest = max(error.ratio for error in errors)
        if len(signs) != 1:
            why = f"the {figure.replace('_', ' ')} errors change sign over the arc's loads"
        elif largest > 2.0:
            why = f"the worst {figure.replace('_', ' ')} error is {largest:.2f} times the bound, past twice"
        if why:
            break
        factors[figure] = minimax_factor([point.predicted[RANK_METHOD][figure] for point in chosen],
                                         [point.direct[figure] for point in chosen])
    if why is None:
        text = ", ".join(f"{figure.replace('_', ' ')} x {factor:.3f}" for figure, factor in factors.items())
        return Verdict("derate", f"one sign over the arc's loads within twice the bound: {text}", factors,
                       lumped_pct=lumped_pct)

    # every load below the smallest R that misses holds by construction; the rule needs loads there, and
    # the error to grow with R across that resistance
    smallest = min(point.load["r"] for point in misses)
    below = [point.ratio for point in judged if point.load["r"] < smallest]
    above = [point.ratio for point in judged if point.load["r"] >= smallest]
    if smallest > 0 and below and statistics.median(above) > statistics.median(below):
        return Verdict("avoid for high-R nets", f"every load below R = {smallest * ohm:.0f} ohm holds, and the arc "
                                                f"misses from there up", smallest_miss_ohm=smallest * ohm,
                       lumped_pct=lumped_pct)
    where = "at R = 0" if smallest == 0 else f"from R = {smallest * ohm:.0f} ohm without growing with R"
    return Verdict("re-characterise", f"no other rule fits: {why}, and the misses start {where}",
                   lumped_pct=lumped_pct, smallest_miss_ohm=smallest * ohm)


def histogram(values, edges):
    """Counts of values in [edges[k], edges[k+1]), with one bin below the first edge and one from the last."""
    counts = [0] * (len(edges) + 1)
    for value in values:
        k = 0
        while k < len(edges) and value >= edges[k]:
            k += 1
        counts[k] += 1
    return counts


def resistance_bins():
    """Bins of R in ohm above the grid's smallest: each grid R from the geometric middle with the one below
    it (from the grid's smallest for the first) to the middle with the one above."""
    positive = [r for r in GRID_RESISTANCES_OHM if r > 0]
    middles = [(low * high) ** 0.5 for low, high in zip(positive, positive[1:])]
    lows = [0.0] + middles
    highs = middles + [float("inf")]
    return [(r, low, high) for r, low, high in zip(positive, lows, highs)]


def ceff_against_total(points, ohm):
    """Per arc class and R bin, the median |near delay error| of the kit's table at the single Ceff and at
    total C over the points with both, and whether the single Ceff's is the smaller."""
    rows = []
    for group in CLASSES:
        for r, low, high in resistance_bins():
            chosen = [point for point in points if point.arc_class == group and low < point.load["r"] * ohm <= high
                      and "single_ceff" in point.errors and "total_c" in point.errors]
            if not chosen:
                continue
            single = statistics.median(abs(point.errors["single_ceff"]["near_delay"].pct) for point in chosen)
            total = statistics.median(abs(point.errors["total_c"]["near_delay"].pct) for point in chosen)
            rows.append({"class": group, "r_ohm": r, "low_ohm": low, "high_ohm": high, "points": len(chosen),
                         "single_ceff_pct": single, "total_c_pct": total, "single_beats_total": single < total})
    return rows


def lumped_distances(kind, cells, kit_cells, build):
    """Signed median of (kit - ours) / |ours| over every delay and slew entry of each arc and output edge
    of our written tables, in percent, keyed by (cell, arc key, edge)."""
    from vane_load.ceff import our_liberty
    from vane_load.kit_error import arc_label, entries
    distances = {}
    for cell in cells:
        path = our_liberty(cell, kind, build)
        _, ours = liberty.read_liberty(path, [cell])
        arcs = ours[cell].arcs
        labels = {}
        for arc in arcs:
            same_type = [other.key for other in kit_cells[cell].arcs if other.timing_type == arc.timing_type]
            labels[arc_label(arc, same_type)] = arc.key
        by_arc = {}
        for entry in entries(ours[cell], kit_cells[cell], str(path)):
            if entry.timing_type == "three_state_disable":
                continue
            edge = "rise" if entry.table in ("cell_rise", "rise_transition") else "fall"
            by_arc.setdefault((cell, labels[entry.arc], edge), []).append(entry.error * 100.0)
        distances.update({where: statistics.median(values) for where, values in by_arc.items()})
    return distances


def listed_misses(pending, kinds, cells):
    """Our own listed misses from signoff/pending: (row name, reason) of the ceff and wire rows of the cells."""
    path = Path(pending)
    if not path.is_file():
        raise FindingsError(f"{path}: not found")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, _, reason = line.partition(" ")
        for kind in kinds:
            for stem in ("vane-load:ceff:", "vane-load:wire:"):
                prefix = f"{stem}{kind}:"
                if name.startswith(prefix) and name[len(prefix):].split("/")[0] in cells:
                    rows.append({"row": name, "kind": kind, "reason": reason.strip()})
    return rows


def collect(cells, kinds, sets, build=ROOT / "build", limits=None):
    """Every point of the named cells, kinds and load sets, worst first, with one verdict per kind, cell,
    arc and edge, and the action each point takes from the extracted kind where it was measured."""
    from vane_load.kit import open_kit
    from vane_load.stage import corner_of, unit_scale
    limits = limits or spec.limits()
    bounds = bounds_of(limits)
    kit = open_kit(corner_of(kinds[0])[0])
    names = [kit.cell(cell) for cell in cells]
    header, kit_cells = liberty.read_liberty(kit.liberty(), names)
    time_ps = unit_scale(header.time_unit, "s") / 1e-12
    ohm = unit_scale(header.resistance_unit, "ohm")
    number, unit = header.capacitance_unit
    units = {"time_ps": time_ps, "ohm": ohm, "capacitance_ff": number * unit_scale(unit, "f") / 1e-15}
    points = []
    verdicts = {}
    for kind in kinds:
        bound = spec.value(spec.signoff_limits(kind), "limits", f"reference_{kind}_pct")
        distances = lumped_distances(kind, names, kit_cells, build)
        kind_points = []
        for cell in names:
            kit_arcs = {arc.key: arc.timing_type for arc in kit_cells[cell].driven_arcs}
            for load_set in sets:
                kind_points += cell_points(kind, cell, load_set, build, time_ps, bounds, kit_arcs)
        groups = {}
        for point in kind_points:
            groups.setdefault((point.cell, point.key, point.edge), []).append(point)
        for where, members in groups.items():
            verdicts[(kind,) + where] = decide(members, distances.get(where), bound, ohm)
        points += kind_points
    if not points:
        raise FindingsError(f"{build}: no point of {', '.join(cells)} in load sets {', '.join(sets)}")
    points.sort(key=lambda point: point.sort_key)
    return points, verdicts, units


def action_of(point, verdicts):
    """The verdict a point takes: its arc's on the extracted kind where that kind was measured, else its own."""
    decided = ("extracted",) + (point.cell, point.key, point.edge)
    if decided in verdicts:
        return "extracted", verdicts[decided]
    return point.kind, verdicts[(point.kind, point.cell, point.key, point.edge)]
