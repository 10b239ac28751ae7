"""Near-end and far-end predictions of an NLDM table on a pi load, one function per method.

Every method takes the arc's tables for one output edge and one pi load, and returns the near-end
delay and slew it predicts with the far-end delay and slew of R and C2 driven by its near-end
waveform. The methods are registered by name, so the stage, the gate and the report loop over
names. The effective capacitances come from the charge-matching iteration of the plan, which stops
on the relative tolerance or the iteration count in spec/limits.toml; a load that does not
converge is a finding with its last iterates, never a value.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty, spec
from vane_load.driver import read_near
from vane_load.driver_tables import DriverError
from vane_load.loads import FANOUT, RECEIVER, cell_loads, library_units
from vane_load.runner import in_parallel
from vane_load.stage import open_stage, unit_scale
from vane_load.waveform import (WaveformError, crossing, far_end, far_figures, fit_thevenin, levels, measure,
                                moment_response, ramp, retime, Sampled, source_into_pi, through_crossings)

TABLE_SOURCES = ("ours", "kit")
# the share of the swing past which a sampled waveform is taken as settled
SETTLED = 0.999


class CeffError(VaneError):
    pass


class TableModel:
    """Delay and slew tables of one arc and output edge, looked up in the library's units.

    Every load is external. A three-state output's tables are indexed by total net capacitance,
    so `offset` (that library's capacitance of the pin) is added before each lookup.
    """

    def __init__(self, tables, edge, header, rc_scale=1.0, offset=0.0):
        self.delay_table = tables[f"cell_{edge}"]
        self.slew_table = tables[f"{edge}_transition"]
        self.levels = levels(header, edge)
        self.rc_scale = rc_scale
        self.offset = offset
        self.extrapolated = 0

    def delay(self, slew, load):
        value, outside = self.delay_table.lookup(slew, load + self.offset)
        self.extrapolated += outside
        return value

    def slew(self, slew, load):
        value, outside = self.slew_table.lookup(slew, load + self.offset)
        self.extrapolated += outside
        return value

    def slew_slope(self, slew, load):
        """dS/dC of the bilinear table at `load`: the secant of the load interval holding it."""
        index = self.slew_table.index_2
        j, _, _ = liberty.interval(index, load + self.offset)
        low, high = index[j], index[j + 1]
        return (self.slew_table.lookup(slew, high)[0] - self.slew_table.lookup(slew, low)[0]) / (high - low)


def charge_ceff(c1, tau, c2, t):
    """Capacitance that takes the same charge as the pi from a ramp, up to time t of the ramp."""
    if tau == 0.0:
        return c1 + c2
    if t <= 0:
        raise CeffError(f"charge window {t} is not positive")
    return c1 + c2 * (1.0 - (tau / t) * -math.expm1(-t / tau))


@dataclass
class Iteration:
    value: float
    iterations: int
    converged: bool
    iterates: list = field(default_factory=list)


def iterate_ceff(model, load, level, tolerance, limit):
    """Ceff matched by charge up to the crossing of `level`, from C1 + C2 downwards."""
    tau = load.r * load.c2 * model.rc_scale
    ceff = load.total
    iterates = [ceff]
    for n in range(1, limit + 1):
        full_swing = model.levels.ramp_time(model.slew(load.slew, ceff))
        updated = charge_ceff(load.c1, tau, load.c2, level * full_swing)
        iterates.append(updated)
        if abs(updated - ceff) < tolerance * abs(ceff):
            return Iteration(updated, n, True)
        ceff = updated
    return Iteration(ceff, limit, False, iterates[-5:])


class NotConverged(CeffError):
    def __init__(self, level, iteration):
        super().__init__(f"Ceff for level {level:g} did not converge in {iteration.iterations} iterations; "
                         f"last iterates {[round(value, 7) for value in iteration.iterates]}")


@dataclass
class Prediction:
    near_delay: float
    near_slew: float
    far_delay: float | None = None
    far_slew: float | None = None
    far_failure: str | None = None
    detail: dict = field(default_factory=dict)
    # the near-end waveform the far end was driven by, which a receiver of an RC tree is driven by too
    near_waveform: object = None


PREDICTIONS = {}


def prediction(name):
    def register(function):
        PREDICTIONS[name] = function
        return function
    return register


def _converged(model, load, level, settings):
    iteration = iterate_ceff(model, load, level, *settings)
    if not iteration.converged:
        raise NotConverged(level, iteration)
    return iteration


def _with_far_end(model, load, near_waveform, near_delay, near_slew, detail):
    result = Prediction(near_delay, near_slew, detail=detail, near_waveform=near_waveform)
    try:
        result.far_delay, result.far_slew = measure(far_end(near_waveform, load.r * load.c2 * model.rc_scale),
                                                    model.levels)
    except WaveformError as error:
        result.far_failure = str(error)
    return result


def _ramp_at(model, load, ceff, detail):
    delay = model.delay(load.slew, ceff)
    slew = model.slew(load.slew, ceff)
    waveform = ramp(delay, model.levels.ramp_time(slew), model.levels.delay)
    return _with_far_end(model, load, waveform, delay, slew, detail)


@prediction("single_ceff")
def single_ceff(model, load, settings, driver):
    """Table at the Ceff matched by charge up to the delay threshold, as a single ramp."""
    iteration = _converged(model, load, model.levels.delay, settings)
    return _ramp_at(model, load, iteration.value, {"ceff": iteration.value, "iterations": iteration.iterations})


@prediction("per_threshold")
def per_threshold(model, load, settings, driver):
    """Delay at C50, and each slew threshold's crossing at the Ceff matched up to that threshold."""
    edge_levels = model.levels
    ceffs = {}
    for name in ("first", "delay", "second"):
        ceffs[name] = _converged(model, load, getattr(edge_levels, name), settings).value
    delay = model.delay(load.slew, ceffs["delay"])
    raw = {name: model.slew(load.slew, ceffs[name]) * edge_levels.derate for name in ("first", "second")}
    t_first = model.delay(load.slew, ceffs["first"]) - edge_levels.shape * raw["first"]
    t_second = model.delay(load.slew, ceffs["second"]) + (1.0 - edge_levels.shape) * raw["second"]
    detail = {f"ceff_{name}": value for name, value in ceffs.items()}
    slew = edge_levels.table_slew(t_first, t_second)
    try:
        waveform = through_crossings([t_first, delay, t_second],
                                     [edge_levels.first, edge_levels.delay, edge_levels.second])
    except WaveformError as error:
        return Prediction(delay, slew, far_failure=str(error), detail=detail)
    return _with_far_end(model, load, waveform, delay, slew, detail)


@prediction("thevenin")
def thevenin(model, load, settings, driver):
    """Ramp source behind Rd, fitted to the table at Ceff, solved into the real pi."""
    iteration = _converged(model, load, model.levels.delay, settings)
    ceff = iteration.value
    source = fit_thevenin(model.delay(load.slew, ceff), model.slew(load.slew, ceff),
                          model.slew_slope(load.slew, ceff), ceff, model.levels)
    near, far = source_into_pi(source.source(), source.rd * model.rc_scale, load.c1, load.r, load.c2)
    near_delay, near_slew = measure(near, model.levels)
    far_delay, far_slew = measure(far, model.levels)
    return Prediction(near_delay, near_slew, far_delay, far_slew,
                      detail={"ceff": ceff, "t0": source.t0, "dt": source.dt, "rd": source.rd},
                      near_waveform=sampled(near))


@prediction("total_c")
def total_c(model, load, settings, driver):
    """Table at C1 + C2."""
    return _ramp_at(model, load, load.total, {})


@prediction("driver_ceff")
def driver_ceff(model, load, settings, driver):
    """Table at the driver model's C_first, C_delay and C_second; the far end is the model's own near
    end re-timed through the table's three crossings and driven through R into C2."""
    if driver is None:
        raise CeffError("no driver model for this load")
    if "failure" in driver:
        raise CeffError(driver["failure"])
    ceffs = driver["ceff"]
    shape = driver["shape"]
    edge_levels = model.levels
    delay = model.delay(load.slew, ceffs["delay"])
    raw = {name: model.slew(load.slew, ceffs[name]) * edge_levels.derate for name in ("first", "second")}
    t_first = model.delay(load.slew, ceffs["first"]) - shape["first"] * raw["first"]
    t_second = model.delay(load.slew, ceffs["second"]) + (1.0 - shape["second"]) * raw["second"]
    result = Prediction(delay, edge_levels.table_slew(t_first, t_second),
                        detail={f"ceff_{name}": value for name, value in ceffs.items()})
    try:
        if "near" not in driver:
            raise WaveformError("the driver stage kept no near-end waveform for this load")
        near = retime(driver["near"], [edge_levels.first, edge_levels.delay, edge_levels.second],
                      [t_first, delay, t_second])
        result.near_waveform = near
        result.far_delay, result.far_slew = far_figures(near, load.r * load.c2 * model.rc_scale, edge_levels)
    except WaveformError as error:
        result.far_failure = str(error)
    return result


@prediction("driver_waveform")
def driver_waveform(model, load, settings, driver):
    """The driver model's own near-end and far-end waveform, solved into the pi."""
    if driver is None:
        raise CeffError("no driver model for this load")
    if "waveform" not in driver:
        raise CeffError(driver["failure"])
    waveform = driver["waveform"]
    return Prediction(waveform["near_delay"], waveform["near_slew"], waveform["far_delay"], waveform["far_slew"],
                      near_waveform=driver.get("near"))


def sampled(waveform, samples=4001):
    """A waveform given as a function of time, sampled densely up to where it has nearly settled and
    sparsely after that, because its end lies many of its slowest time constants out."""
    try:
        settled = crossing(waveform, SETTLED)
    except WaveformError:
        settled = waveform.end
    dense = np.linspace(waveform.start, settled + (settled - waveform.start), samples)
    times = np.concatenate([dense[dense < waveform.end], np.linspace(dense[-1], waveform.end, 200)[1:]])
    times = np.unique(times)
    return Sampled(times, waveform(times))


def receiver_figures(near, moments, edge_levels):
    """Delay-threshold time and table slew at each receiver, its transfer moments (m1, m2) in the
    library's time unit, driven by the near-end waveform."""
    far = {}
    for receiver, (m1, m2) in moments.items():
        try:
            response = moment_response(near, m1, m2)
            t_first, delay, t_second = (response.crossing(getattr(edge_levels, name))
                                        for name in ("first", "delay", "second"))
            far[receiver] = {"delay": round(delay, 9), "slew": round(edge_levels.table_slew(t_first, t_second), 9)}
        except WaveformError as error:
            far[receiver] = {"failure": str(error)}
    return far


def predict(name, model, load, settings, driver=None, receivers=None):
    """One method's figures as a dict; a method that cannot give a value says why instead.

    `driver` is the driver stage's entry for this load and edge, which only the driver-model
    methods read. With `receivers` (each receiver's transfer moments on an RC tree whose pi the load
    is) the far end is every receiver's, driven by the method's near-end waveform, instead of the
    pi's own far node, which is no node of the tree.
    """
    model.extrapolated = 0
    try:
        result = PREDICTIONS[name](model, load, settings, driver)
    except NotConverged as error:
        return {"failure": str(error), "not_converged": True}
    except (WaveformError, CeffError) as error:
        return {"failure": str(error)}
    figures = {"near_delay": result.near_delay, "near_slew": result.near_slew,
               "far_delay": result.far_delay, "far_slew": result.far_slew,
               "extrapolated": model.extrapolated, **result.detail}
    if result.far_failure:
        figures["far_failure"] = result.far_failure
    if receivers is not None:
        figures["far_delay"] = figures["far_slew"] = None
        figures.pop("far_failure", None)
        if result.near_waveform is None:
            figures["far_failure"] = f"{name} gave no near-end waveform to drive the receivers"
        else:
            figures["far"] = receiver_figures(result.near_waveform, receivers, model.levels)
    return {key: round(value, 9) if isinstance(value, float) else value for key, value in figures.items()}


def settings_of(limits):
    return (spec.value(limits, "ceff", "relative_tolerance"), spec.value(limits, "ceff", "max_iterations"))


def our_liberty(cell, kind, build):
    """Our per-cell Liberty: the one just built, else the committed one."""
    built = Path(build) / "liberty" / kind / f"{cell}.lib"
    committed = ROOT / "liberty" / kind / f"{cell}.lib"
    for path in (built, committed):
        if path.is_file():
            return path
    raise CeffError(f"{cell}: no Liberty at {built} or {committed}; `make lib CELLS=...` writes it")


def own_capacitance(cell, pin, path):
    """A three-state output's own capacitance in that library, which its load index includes; else 0."""
    output = cell.pins[pin]
    if output.three_state is None:
        return 0.0
    if output.capacitance is None:
        raise CeffError(f"{path}: three-state output {cell.name}/{pin} has no capacitance")
    return output.capacitance


def driver_entry(driven, near, key, load_id, edge, path):
    """The driver stage's entry of one load and edge, with its near-end waveform where it has one."""
    entry = driven.get(key, {}).get(load_id)
    if entry is None:
        return None
    entry = dict(entry[edge])
    if "near_waveform" in entry:
        if entry["near_waveform"] not in near:
            raise CeffError(f"{path}: near-end waveform {entry['near_waveform']} is missing")
        entry["near"] = near[entry["near_waveform"]]
    return entry


def receiver_moments(header, pin_capacitance, folder=None):
    """Each fanout-net receiver's transfer moments (m1, m2) from the driver pin, in the library's time
    unit, with the kit's receiver pin capacitance on every receiver, as the fanout loads' pi has."""
    from vane_load.loads import FANOUT_NET
    from vane_load.rctree import read_magic, with_pins
    cap_scale = header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f")
    time_scale = unit_scale(header.time_unit, "s")
    tree = read_magic(folder or FANOUT_NET)
    tree = with_pins(tree, {name: pin_capacitance * cap_scale for name in tree.receivers})
    moments = tree.transfer_moments()
    return {name: (moments[node][0] / time_scale, moments[node][1] / time_scale ** 2)
            for name, node in tree.receivers.items()}


def predict_cell(cell, kind, sets, kit_header, kit_cell, build, limits, receivers=None):
    build = Path(build)
    driven = read_driver(build / "driver" / kind / f"{cell}.json")
    near_path = build / "driver" / kind / f"{cell}.npz"
    try:
        near = read_near(near_path)
    except DriverError as error:
        raise CeffError(str(error)) from None
    units = library_units(kit_header)
    loads_path, arc_loads = cell_loads(build, cell, kit_header)
    ours_path = our_liberty(cell, kind, build)
    our_header, our_cells = liberty.read_liberty(ours_path, [cell])
    if library_units(our_header) != units:
        raise CeffError(f"{ours_path}: units differ from the kit's {units}")
    rc_scale = (unit_scale(kit_header.resistance_unit, "ohm") * kit_header.capacitance_unit[0]
                * unit_scale(kit_header.capacitance_unit[1], "f") / unit_scale(kit_header.time_unit, "s"))
    ours = {arc.key: arc for arc in our_cells[cell].arcs}
    left_out = liberty.left_out_keys(ours_path)
    settings = settings_of(limits)
    out = {load_set: {"cell": cell, "kind": kind, "set": load_set, "units": units, "our_liberty": str(ours_path),
                      "arcs": []} for load_set in sets}
    for kit_arc in kit_cell.driven_arcs:
        # an arc that our Liberty leaves out, past the bound between grid points, is predicted from the kit's
        # tables alone
        if kit_arc.key in ours and kit_arc.key in left_out:
            raise CeffError(f"{ours_path}: arc {kit_arc.key} is named as left out, yet it is there")
        if kit_arc.key not in ours and kit_arc.key not in left_out:
            raise CeffError(f"{ours_path}: arc {kit_arc.key} is missing")
        sources = [source for source in TABLE_SOURCES if source == "kit" or kit_arc.key not in left_out]
        if kit_arc.key not in arc_loads:
            raise CeffError(f"{loads_path}: no loads for arc {kit_arc.key}")
        tables = {"ours": ours[kit_arc.key].tables if kit_arc.key in ours else None, "kit": kit_arc.tables}
        offsets = {"ours": own_capacitance(our_cells[cell], kit_arc.pin, ours_path),
                   "kit": own_capacitance(kit_cell, kit_arc.pin, kit_header.path)}
        if kit_arc.key not in driven:
            raise CeffError(f"{build / 'driver' / kind / (cell + '.json')}: arc {kit_arc.key} is missing")
        for load_set in sets:
            figures = {}
            for load in (load for load in arc_loads[kit_arc.key] if load.set == load_set):
                figures[load.id] = {"load": {"slew": load.slew, "c1": load.c1, "r": load.r, "c2": load.c2}}
                for edge in liberty.EDGES:
                    driver = driver_entry(driven, near, kit_arc.key, load.id, edge, near_path)
                    figures[load.id][edge] = {}
                    on_tree = receivers if load_set == FANOUT else None
                    for source in sources:
                        model = TableModel(tables[source], edge, kit_header, rc_scale, offsets[source])
                        figures[load.id][edge][source] = {name: predict(name, model, load, settings, driver, on_tree)
                                                          for name in PREDICTIONS}
            out[load_set]["arcs"].append({"pin": kit_arc.pin, "related_pin": kit_arc.related_pin,
                                          "timing_sense": kit_arc.timing_sense,
                                          "left_out": kit_arc.key in left_out, "loads": figures})
    return out


def _arcs_by_key(path, what, command):
    path = Path(path)
    if not path.is_file():
        raise CeffError(f"{path}: not found; `{command}` writes it")
    try:
        arcs = json.loads(path.read_text())["arcs"]
        return {liberty.arc_key(arc["related_pin"], arc["pin"], arc["timing_sense"]): arc["loads"] for arc in arcs}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CeffError(f"{path}: garbled {what} ({type(error).__name__}: {error})") from None


def read_predictions(path):
    """Predictions of one cell and load set by arc key; a missing or garbled file stops with its path."""
    return _arcs_by_key(path, "predictions", "vane-load ceff")


def read_left_out(path):
    """Keys of the arcs of one predictions file that our Liberty leaves out, predicted from the kit's tables
    alone; a missing or garbled file stops with its path."""
    path = Path(path)
    if not path.is_file():
        raise CeffError(f"{path}: not found; `vane-load ceff` writes it")
    try:
        arcs = json.loads(path.read_text())["arcs"]
        return {liberty.arc_key(arc["related_pin"], arc["pin"], arc["timing_sense"]) for arc in arcs
                if arc["left_out"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CeffError(f"{path}: garbled predictions ({type(error).__name__}: {error})") from None


def read_driver(path):
    """Driver-stage entries of one cell by arc key; a missing or garbled file stops with its path."""
    return _arcs_by_key(path, "driver results", "vane-load driver")


def ceff(cells, kind="plain", sets=("review", "held_out"), build=ROOT / "build", root=ROOT, workers=None):
    drivers = list(dict.fromkeys(cells))
    stage = open_stage(drivers + [RECEIVER], kind, root)
    wanted = {stage.kit.cell(cell) for cell in drivers}
    limits = spec.limits()
    receivers = (receiver_moments(stage.header, stage.kit_cells[RECEIVER].pins["A"].capacitance)
                 if FANOUT in sets else None)
    out_dir = Path(build) / "ceff" / kind
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = [(out_dir, cell, kind, sets, stage.header, stage.kit_cells[cell], build, limits, receivers)
            for cell in stage.names if cell in wanted]
    return [path for paths in in_parallel(write_predictions, jobs, workers) for path in paths]


def write_predictions(out_dir, cell, kind, sets, kit_header, kit_cell, build, limits, receivers=None):
    """Predict one cell and write a file per load set; cells go to worker processes."""
    written = []
    for load_set, data in predict_cell(cell, kind, sets, kit_header, kit_cell, build, limits, receivers).items():
        path = out_dir / f"{cell}.{load_set}.json"
        path.write_text(json.dumps(data, indent=1))
        written.append(path)
    return written
