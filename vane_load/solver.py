"""Near-end equation of the driver model, solved for many pi loads at once.

Each circuit is the tabulated output stage, I(Vd, Vo) with Cm and Co, driving C1 and, through R,
C2. All circuits of a call share the step count, and each has its own time axis: uniform steps
up to the end of its near-end edge, then steps that grow geometrically to cover the far end's
settling. The scheme is the trapezoidal rule in charge form, so the Miller term enters as
Cm times the step's change in Vd and needs no derivative of the drive waveform.
"""

from dataclasses import dataclass

import numpy as np

from vane_load import VaneError

NEAR_STEPS = 1500
TAIL_STEPS = 1500
NEWTON_LIMIT = 12
NEWTON_TOLERANCE_V = 1e-7


class SolverError(VaneError):
    pass


@dataclass
class DriverTable:
    """Output current and capacitances of one output stage on uniform voltage grids, in SI units.

    `current[i, j]` flows from the cell into the load at Vd = voltages[i], Vo = voltages[j]; the
    capacitances are tabulated the same way on `cap_voltages`.
    """
    voltages: np.ndarray
    current: np.ndarray
    cap_voltages: np.ndarray
    miller: np.ndarray
    output: np.ndarray

    def __post_init__(self):
        for name in ("voltages", "current", "cap_voltages", "miller", "output"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        for axis, tables in ((self.voltages, ("current",)), (self.cap_voltages, ("miller", "output"))):
            steps = np.diff(axis)
            if axis.ndim != 1 or len(axis) < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-9 * np.mean(steps):
                raise SolverError("a driver table axis must be uniform and increasing")
            for name in tables:
                if getattr(self, name).shape != (len(axis), len(axis)):
                    raise SolverError(f"driver table {name} is not {len(axis)} by {len(axis)}")
            if not all(np.all(np.isfinite(getattr(self, name))) for name in tables):
                raise SolverError("a driver table holds a value that is not finite")

    def at(self, vd, vo):
        """Current, Miller and output capacitance at one operating point."""
        values = []
        for axis, table in ((self.voltages, self.current), (self.cap_voltages, self.miller),
                            (self.cap_voltages, self.output)):
            value, _ = _bilinear(axis, table[None], np.zeros(1, dtype=int), np.array([vd]), np.array([vo]))
            values.append(float(value[0]))
        return tuple(values)

    @property
    def low(self):
        return max(self.voltages[0], self.cap_voltages[0])

    @property
    def high(self):
        return min(self.voltages[-1], self.cap_voltages[-1])


def _bilinear(axis, table, which, x, y):
    """Bilinear value of table[which] and its slope in y, with x and y held inside the axis."""
    return _interpolate(table, which, _cell(axis, x, y))


def _cell(axis, x, y):
    """The table cell of each (x, y), held inside the axis, and the place within it."""
    step = axis[1] - axis[0]
    last = len(axis) - 2
    u = np.clip((x - axis[0]) / step, 0.0, last + 1.0)
    w = np.clip((y - axis[0]) / step, 0.0, last + 1.0)
    i = np.minimum(u.astype(int), last)
    j = np.minimum(w.astype(int), last)
    return i, j, u - i, w - j, step


def _interpolate(table, which, cell):
    # one flat index gathers the four corners several times faster than three index arrays
    i, j, fu, fw, step = cell
    n = table.shape[-1]
    flat = table.reshape(-1)
    corner = (which * n + i) * n + j
    low = flat[corner] * (1 - fu) + flat[corner + n] * fu
    high = flat[corner + 1] * (1 - fu) + flat[corner + n + 1] * fu
    return low * (1 - fw) + high * fw, (high - low) / step


def graded_axis(t_near, t_end, near_steps=NEAR_STEPS, tail_steps=TAIL_STEPS):
    """Time axes, one row per circuit: uniform to t_near, then growing steps to t_end."""
    t_near = np.asarray(t_near, dtype=float)
    t_end = np.maximum(np.asarray(t_end, dtype=float), t_near * (1 + tail_steps / near_steps))
    h = t_near / near_steps
    near = t_near[:, None] * np.linspace(0.0, 1.0, near_steps + 1)[None, :]

    # growth rate g with h (exp(g n) - 1) / (exp(g) - 1) = tail span, by bisection
    span = t_end - t_near
    low = np.zeros_like(span)
    high = np.full_like(span, 1.0)
    for _ in range(80):
        g = (low + high) / 2
        with np.errstate(over="ignore"):
            total = h * np.expm1(g * tail_steps) / np.maximum(np.expm1(g), 1e-300)
        too_long = total > span
        high = np.where(too_long, g, high)
        low = np.where(too_long, low, g)
    g = (low + high) / 2
    k = np.arange(1, tail_steps + 1)[None, :]
    tail = t_near[:, None] + span[:, None] * np.expm1(g[:, None] * k) / np.expm1(g[:, None] * tail_steps)
    return np.concatenate([near, tail], axis=1)


class _Stack:
    """Tables of several output stages on shared axes, for lookups by circuit."""

    def __init__(self, tables):
        first = tables[0]
        for table in tables[1:]:
            if not (np.array_equal(table.voltages, first.voltages)
                    and np.array_equal(table.cap_voltages, first.cap_voltages)):
                raise SolverError("driver tables solved together must share their axes")
        self.voltages = first.voltages
        self.cap_voltages = first.cap_voltages
        self.low = first.low
        self.high = first.high
        self.current = np.stack([table.current for table in tables])
        self.miller = np.stack([table.miller for table in tables])
        self.output = np.stack([table.output for table in tables])

    def at(self, which, vd, vo):
        current, d_current = _bilinear(self.voltages, self.current, which, vd, vo)
        cell = _cell(self.cap_voltages, vd, vo)
        miller, d_miller = _interpolate(self.miller, which, cell)
        output, d_output = _interpolate(self.output, which, cell)
        return current, d_current, miller, d_miller, output, d_output


def solve(tables, which, times, vd, c1, r, c2, v_start):
    """Near-end and far-end voltages of every circuit on its own time axis, and the circuits that failed.

    Circuit k is driven by the stage tables[which[k]]. A circuit with r = 0 is lumped: its load is
    c1 + c2, and its far end follows the near end. A circuit whose voltages leave the table, or
    whose Newton iteration does not settle within the count, stops there and is returned in the
    failures, by index, with the time and the reason; the others go on.
    """
    stack = _Stack(list(tables))
    which = np.asarray(which, dtype=int)
    # column-major, so that each step reads and writes one contiguous column of every circuit
    times = np.asfortranarray(times, dtype=float)
    vd = np.asfortranarray(vd, dtype=float)
    c1, r, c2 = (np.asarray(value, dtype=float) for value in (c1, r, c2))
    count, points = times.shape
    if vd.shape != times.shape or not (which.shape == c1.shape == r.shape == c2.shape == (count,)):
        raise SolverError("drive waveforms, time axes, stages and loads do not match in shape")
    lumped = r <= 0
    near_c = np.where(lumped, c1 + c2, c1)
    conductance = np.where(lumped, 0.0, 1.0 / np.where(lumped, 1.0, r))
    far_c = np.where(lumped, 1.0, c2)

    vo = np.empty((count, points), order="F")
    vf = np.empty((count, points), order="F")
    vo[:, 0] = v_start
    vf[:, 0] = v_start
    failures = {}
    alive = np.ones(count, dtype=bool)
    _leave(stack, vd[:, 0], vo[:, 0], times[:, 0], alive, failures)
    current, _, miller, _, output, _ = stack.at(which, vd[:, 0], vo[:, 0])
    for n in range(1, points):
        h = times[:, n] - times[:, n - 1]
        a = h * conductance / (2 * far_c)
        wire0 = (vo[:, n - 1] - vf[:, n - 1]) * conductance
        far_base = vf[:, n - 1] + h / (2 * far_c) * wire0
        dvd = vd[:, n] - vd[:, n - 1]
        x = vo[:, n - 1].copy()
        settled = ~alive

        # Newton on the circuits that have not settled yet; a settled one keeps its x
        for _ in range(NEWTON_LIMIT):
            live = np.nonzero(~settled)[0]
            if len(live) == 0:
                break
            xk = x[live]
            i1, di1, m1, dm1, o1, do1 = stack.at(which[live], vd[live, n], xk)
            far = (far_base[live] + a[live] * xk) / (1 + a[live])
            charge_c = near_c[live] + (output[live] + o1) / 2
            moved = xk - vo[live, n - 1]
            residual = (charge_c * moved
                        - h[live] / 2 * (current[live] - wire0[live] + i1 - (xk - far) * conductance[live])
                        - (miller[live] + m1) / 2 * dvd[live])
            slope = (charge_c + moved * do1 / 2
                     - h[live] / 2 * (di1 - conductance[live] / (1 + a[live])) - dm1 / 2 * dvd[live])
            change = residual / slope
            x[live] = xk - change
            settled[live] = np.abs(change) < NEWTON_TOLERANCE_V
        for k in np.nonzero(~settled)[0]:
            failures[int(k)] = (f"Newton iteration did not settle in {NEWTON_LIMIT} steps at "
                                f"t = {times[k, n]:.4e} s")
            alive[k] = False
        x = np.where(alive, x, vo[:, n - 1])
        vo[:, n] = x
        far_now = np.where(lumped, x, (far_base + a * x) / (1 + a))
        vf[:, n] = np.where(alive, far_now, vf[:, n - 1])
        _leave(stack, vd[:, n], vo[:, n], times[:, n], alive, failures)
        current, _, miller, _, output, _ = stack.at(which, vd[:, n], vo[:, n])
    return vo, vf, failures


def _leave(table, vd, vo, t, alive, failures):
    """Stop every live circuit whose operating point lies outside the table."""
    outside = alive & ((vd < table.low) | (vd > table.high) | (vo < table.low) | (vo > table.high))
    for k in np.nonzero(outside)[0]:
        failures[int(k)] = (f"leaves the driver table ({table.low:g} to {table.high:g} V) at t = {t[k]:.4e} s: "
                            f"Vd = {vd[k]:.4f} V, Vo = {vo[k]:.4f} V")
        alive[k] = False


def crossings(times, waves, level, rising):
    """First time each waveform passes `level` in the edge's direction, interpolated linearly;
    NaN where it never does."""
    times = np.asarray(times)
    waves = np.asarray(waves)
    above = waves >= level if rising else waves <= level
    passed = above[:, 1:] & ~above[:, :-1]
    found = passed.any(axis=1)
    n = np.argmax(passed, axis=1)
    rows = np.arange(len(times))
    v0 = waves[rows, n]
    v1 = waves[rows, n + 1]
    t0 = times[rows, n]
    t1 = times[rows, n + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(found, t0 + (level - v0) / (v1 - v0) * (t1 - t0), np.nan)
