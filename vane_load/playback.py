"""Driver-model playback in ngspice: the tabulated output stage drives each pi load in one deck.

table2d returns its tables' values by bilinear interpolation, the same as the solver. Outside its
table it keeps the last value it set, without a word, so the deck checks the gate net and every
near end against the table after the transient and prints an error line when one leaves it.
"""

from pathlib import Path

import numpy as np

from vane_load import ROOT, VaneError, liberty
from vane_load.decks import fill
from vane_load.runner import Deck, run_decks
from vane_load.solver import NEAR_STEPS

LEVELS = ("first", "delay", "second")
PAIRS_PER_LINE = 6
TABLE2D_POINTS = 4
OPTIONS = "method=gear reltol=1e-4"


class PlaybackError(VaneError):
    pass


def numbers(row):
    return " ".join(f"{value:.10e}" for value in row)


def table_text(axis, values, title):
    """A table2d file of values[i_vd, j_vo]: x is Vd along each row, y is Vo down the rows."""
    lines = [f"* {title}", str(len(axis)), str(len(axis)), numbers(axis), numbers(axis)]
    lines += [numbers(values[:, j]) for j in range(len(axis))]
    return "\n".join(lines) + "\n"


def pwl_text(times, values):
    pairs = [f"{t:.9e} {v:.9e}" for t, v in zip(times, values)]
    rows = [" ".join(pairs[n:n + PAIRS_PER_LINE]) for n in range(0, len(pairs), PAIRS_PER_LINE)]
    return "\n+ ".join(rows)


def load_lines(k, c1, r, c2):
    lines = [f"ai{k} d o{k} o{k} stage_current",
             f"am{k} d o{k} %v(m{k}) stage_miller",
             f"ac{k} d o{k} %v(c{k}) stage_output",
             f"ec{k} oc{k} 0 o{k} 0 1",
             f"cc{k} oc{k} os{k} 1f",
             f"vc{k} os{k} 0 0",
             f"bc{k} 0 o{k} i=v(m{k})*i(vdsense)-v(c{k})*i(vc{k})"]
    if r > 0:
        lines += [f"cn{k} o{k} 0 {c1:.9e}", f"rw{k} o{k} f{k} {r:.9e}", f"cf{k} f{k} 0 {c2:.9e}"]
    else:
        lines.append(f"cn{k} o{k} 0 {c1 + c2:.9e}")
    return lines


def control_lines(loads, edge, levels, window, low, high):
    t_near, t_end = window
    step = t_near / NEAR_STEPS
    lines = [f"tran {step:.6e} {t_end:.6e} 0 {step:.6e}"]

    # table bounds
    nodes = ["d"] + [f"o{k}" for k in range(len(loads))]
    for node in nodes:
        lines += [f"if vecmin(v({node})) <= {low:.6g} | vecmax(v({node})) >= {high:.6g}",
                  f"echo error: v({node}) leaves the driver table ({low:g} to {high:g} V)",
                  "end"]

    # crossings
    expected = {}
    for k, (_, r, _) in enumerate(loads):
        names = []
        for end, node in (("n", f"o{k}"), ("f", f"f{k}" if r > 0 else f"o{k}")):
            for name, level in zip(LEVELS, levels):
                lines.append(f"meas tran {end}{k}_{name} when v({node})={level:.9g} {edge}=1")
                names.append(f"$&{end}{k}_{name}")
        lines.append(f"echo POINT load.{k} {' '.join(names)}")
        expected[f"load.{k}"] = 2 * len(LEVELS)
    return lines, expected


def playback_deck(table, drive, loads, v_start, edge, levels, window):
    """Deck text, expected points and table files of one playback."""
    # table2d's derivatives come from third-order ENO, and ngspice crashes on a shorter axis
    if min(len(table.voltages), len(table.cap_voltages)) < TABLE2D_POINTS:
        raise PlaybackError(f"table2d needs at least {TABLE2D_POINTS} points on each table axis")
    if edge not in liberty.EDGES:
        raise PlaybackError(f"unknown edge {edge!r}")
    times, values = (np.asarray(column, dtype=float) for column in drive)
    if times.shape != values.shape or times.ndim != 1 or np.any(np.diff(times) <= 0):
        raise PlaybackError("the drive needs increasing times and one value each")
    if not loads:
        raise PlaybackError("no load to play back into")
    if len(levels) != len(LEVELS):
        raise PlaybackError(f"expected {len(LEVELS)} levels, got {len(levels)}")
    if any(c1 < 0 or r < 0 or c2 < 0 for c1, r, c2 in loads):
        raise PlaybackError("a load has a negative element")

    body = []
    for k, (c1, r, c2) in enumerate(loads):
        body += load_lines(k, c1, r, c2)

    # both ends start at v_start, as in the solver, whatever the stage's current there
    initial = " ".join(f"v(o{k})={v_start:.9g}" + (f" v(f{k})={v_start:.9g}" if r > 0 else "")
                       for k, (_, r, _) in enumerate(loads))
    body.append(f".ic {initial}")
    points, expected = control_lines(loads, edge, levels, window, table.low, table.high)
    text = fill((ROOT / "decks" / "driver_playback.sp").read_text(), {
        "OPTIONS": OPTIONS, "DRIVE": pwl_text(times, values),
        "LOADS": "\n".join(body), "POINTS": "\n".join(points)})
    files = {"current.table": table_text(table.voltages, table.current, "output-stage current, A"),
             "miller.table": table_text(table.cap_voltages, table.miller, "Miller capacitance, F"),
             "output.table": table_text(table.cap_voltages, table.output, "output capacitance, F")}
    return text, expected, files


def playback_run(table, drive, loads, v_start, edge, levels, window, run_root, name="playback"):
    """The deck of one playback, its table files written into its run folder; see play_back."""
    text, expected, files = playback_deck(table, drive, loads, v_start, edge, levels, window)
    run_dir = Path(run_root) / name
    run_dir.mkdir(parents=True, exist_ok=True)
    includes = []
    for file_name, content in files.items():
        path = run_dir / file_name
        path.write_text(content)
        includes.append(path)
    return Deck(name, text, expected, includes=includes)


def crossings_of(values, count):
    """Near-end and far-end crossing times of each of `count` loads from a playback deck's values."""
    result = []
    for k in range(count):
        printed = values[f"load.{k}"]
        result.append({"near": dict(zip(LEVELS, printed[:3])), "far": dict(zip(LEVELS, printed[3:]))})
    return result


def play_back(table, drive, loads, v_start, edge, levels, window, run_root, cache_dir, name="playback"):
    """Near-end and far-end crossing times of every load at the first, delay and second levels.

    `drive` is the gate net's (times, volts), `loads` a list of (c1, r, c2) with r = 0 for a lumped
    c1 + c2, `levels` the three output voltages and `window` the solver's (t_near, t_end): the
    transient runs to t_end in steps no longer than the solver's near-end step.
    """
    deck = playback_run(table, drive, loads, v_start, edge, levels, window, run_root, name)
    return crossings_of(run_decks([deck], run_root, cache_dir, 1)[name], len(loads))
