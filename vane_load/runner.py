"""ngspice deck runner with a content-keyed cache.

A deck prints one line per point, `POINT id v1 v2 ...`. A run is accepted only when ngspice exits
with status 0, the log holds no error and no `timestep too small`, and every expected point
printed a number for every value; only then is it stored under build/cache. ngspice exits with
status 0 after a failed `meas`, so the log scan is what catches that.

A deck may also give each point's stop time and maximum step, and then prints each transient's end
time last on its POINT line. ngspice 45 can abort a transient with `timestep too small` at exactly
its stop time after every measurement has been taken, so for such a deck that one message is
accepted within one step of a stop time, as long as no point ended a step or more early.
"""

import functools
import hashlib
import json
import math
import os
import re
import signal
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vane_load import VaneError, models
from vane_load.models import ModelError

FAILURE = re.compile(r"\berror\b|timestep too small|failed!", re.I)
TIMESTEP = re.compile(r"timestep too small;\s*time\s*=\s*([^\s,;:]+)", re.I)
ABORTED = re.compile(r"tran simulation\(s\) aborted", re.I)
# what ngspice 45 prints, with exit status 1, when the last analysis of a deck was aborted
NOTHING_RUN = (re.compile(r"^\s*error: incomplete or empty netlist\s*$", re.I),
               re.compile(r'^\s*or no "\.plot", "\.print", or "\.fourier" lines in batch mode;\s*$', re.I),
               re.compile(r"^\s*no simulations run!\s*$", re.I))
# ngspice prints the abort time with %g, which keeps six significant digits
PRINTED_DIGITS = 6
# points whose stop time matched an accepted `timestep too small`; no point id has a space
STOPPED = "stopped at stop time"


class RunError(VaneError):
    pass


@dataclass
class Deck:
    """One ngspice deck and the points it prints.

    `points` maps each point id to the number of values the caller gets back. `stops` maps point
    ids to their (stop time, maximum step) in seconds, as the `tran` line gives them; each of those
    points prints its end time after its values, which the runner checks and strips.
    """

    name: str
    text: str
    points: dict
    includes: list = field(default_factory=list)
    models: tuple | None = None
    stops: dict | None = None


def model_tree(library, section):
    """Every file that `.lib library section` reads, in the order ngspice reads them."""
    return _model_tree(str(Path(library).resolve()), section)


@functools.cache
def _model_tree(library, section):
    try:
        return models.tree_files(library, section)
    except ModelError as error:
        raise RunError(str(error)) from None


@functools.cache
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise RunError("ngspice is not on the path") from None
    lines = [line for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise RunError(f"ngspice --version failed: {result.stdout}{result.stderr}")
    return lines[0].strip("* ")


def cache_key(deck):
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    for include in deck.includes:
        digest.update(Path(include).read_bytes())
    if deck.models:
        for name in model_tree(*deck.models):
            digest.update(Path(name).read_bytes())
    # the stored values of these points lack their end times
    if deck.stops:
        digest.update(json.dumps(sorted(deck.stops.items())).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def parse_log(log, deck, deck_path, status=0):
    """Values of every expected point, or RunError naming the deck and the failing line."""
    if status < 0:
        try:
            name = signal.Signals(-status).name
        except ValueError:
            name = "an unknown signal"
        raise RunError(f"{deck_path}: ngspice was ended by signal {-status} ({name}) before the deck finished; "
                       f"its last line: {last_line(log)}")
    if status != 0 and not deck.stops:
        raise RunError(f"{deck_path}: ngspice exit status {status}: {last_line(log)}")
    stops = deck.stops or {}
    unknown = [point for point in stops if point not in deck.points]
    if unknown:
        raise RunError(f"{deck_path}: stop time given for {unknown[0]}, which the deck does not expect")
    values = {}
    messages = []
    aborted = 0
    nothing_run = [False] * len(NOTHING_RUN)
    for line in log.splitlines():
        if stops:
            if TIMESTEP.search(line):
                messages.append(line.strip())
                continue
            if ABORTED.search(line):
                aborted += 1
                continue
            matched = [i for i, pattern in enumerate(NOTHING_RUN) if pattern.match(line)]
            if matched:
                nothing_run[matched[0]] = True
                continue
        if FAILURE.search(line):
            raise RunError(f"{deck_path}: {line.strip()}")
        if not line.startswith("POINT "):
            continue
        fields = line.split()
        numbers = []
        for text in fields[2:]:
            try:
                number = float(text)
            except ValueError:
                raise RunError(f"{deck_path}: no value in {line.strip()!r}") from None
            if not math.isfinite(number):
                raise RunError(f"{deck_path}: no value in {line.strip()!r}")
            numbers.append(number)
        point = fields[1]
        if point not in deck.points:
            raise RunError(f"{deck_path}: unexpected point in {line.strip()!r}")
        expected = deck.points[point] + (point in stops)
        if len(numbers) != expected:
            raise RunError(f"{deck_path}: expected {expected} values in {line.strip()!r}")
        values[point] = numbers
    missing = [point for point in deck.points if point not in values]
    if missing:
        raise RunError(f"{deck_path}: {len(missing)} points printed nothing, first {missing[0]}")
    if not stops:
        return values

    # end times
    for point, (stop, step) in stops.items():
        end = values[point].pop()
        if end < stop - step:
            raise RunError(f"{deck_path}: point {point} ended at {end:.6g} s, a step or more before its stop time "
                           f"{stop:.6g} s")

    # a timestep message at some point's own stop time; every point has passed the end check above
    stopped = set()
    for line in messages:
        text = TIMESTEP.search(line).group(1)
        try:
            time_printed = float(text)
        except ValueError:
            raise RunError(f"{deck_path}: no time in {line!r}") from None
        allowance = rounding(time_printed)
        matched = [point for point, (stop, step) in stops.items() if abs(time_printed - stop) <= step + allowance]
        if not matched:
            raise RunError(f"{deck_path}: {line}")
        stopped.update(matched)
    if aborted > len(messages):
        raise RunError(f"{deck_path}: {aborted} transients aborted but {len(messages)} ended at a stop time")
    if any(nothing_run) and not messages:
        raise RunError(f"{deck_path}: ngspice reports no simulations run, and no transient ended at a stop time")

    # exit status 1 comes with the lines ngspice prints when the deck's last transient was aborted
    if status != 0 and not (status == 1 and messages and all(nothing_run)):
        raise RunError(f"{deck_path}: ngspice exit status {status}: {last_line(log)}")
    if stopped:
        values[STOPPED] = sorted(stopped)
    return values


def rounding(value):
    """Half a unit in the last significant digit that %g prints of `value`."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - PRINTED_DIGITS + 1)


def last_line(log):
    lines = log.strip().splitlines()
    return lines[-1] if lines else "no output"


# ngspice built with OpenMP runs two threads by default whatever OMP_NUM_THREADS says; two such runs
# on two cores spin against each other and took 40 times as long in the tests' hand decks
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.M | re.I)


def run_deck(deck, run_dir, cache_dir):
    if not ONE_THREAD.search(deck.text):
        raise RunError(f"{Path(run_dir) / (deck.name + '.sp')}: the deck does not set num_threads=1 in a "
                       ".control section, so ngspice would run it on two threads")
    key = cache_key(deck)
    cached = Path(cache_dir) / f"{key}.json"
    if cached.is_file():
        return json.loads(cached.read_text())
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{deck.name}.sp"
    log_path = run_dir / f"{deck.name}.log"
    deck_path.write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with log_path.open("w") as log_file:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, stdout=log_file,
                                stderr=subprocess.STDOUT, env=environment)
    log = log_path.read_text(errors="replace")
    values = parse_log(log, deck, deck_path, result.returncode)
    Path(cache_dir).mkdir(parents=True, exist_ok=True)
    temporary = cached.with_suffix(".tmp")
    temporary.write_text(json.dumps(values))
    temporary.replace(cached)
    stopped = f", timestep too small at the stop time of {len(values[STOPPED])}" if STOPPED in values else ""
    print(f"ran {deck.name}: {len(deck.points)} points in {time.monotonic() - start:.0f} s{stopped}", flush=True)
    return values


def work(deck):
    """A deck's expected cost for ordering: the least number of time steps of its transients, which
    their stop times over their maximum steps give, and one for every other point."""
    stops = deck.stops or {}
    return sum(stops[point][0] / stops[point][1] if point in stops else 1.0 for point in deck.points)


def ordered(decks):
    """Decks with the most work first, so that no long deck starts last; equal ones keep their order."""
    return sorted(decks, key=lambda deck: -work(deck))


def default_workers():
    """One worker per core the process may run on: its CPU affinity, which taskset and a CI machine set,
    where os.cpu_count() gives every core of the host."""
    return len(os.sched_getaffinity(0))


def run_decks(decks, run_root, cache_dir, workers=None):
    """Run decks in parallel, one ngspice process and one run folder each, the most work first."""
    workers = workers or default_workers()
    names = [deck.name for deck in decks]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RunError(f"decks share a name and so a run folder: {', '.join(repeated)}")
    order = ordered(decks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {deck.name: pool.submit(run_deck, deck, Path(run_root) / deck.name, cache_dir)
                   for deck in order}
        errors = []
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except RunError as error:
                errors.append(str(error))
    if errors:
        raise RunError("\n".join(errors))
    return results


def in_parallel(function, jobs, workers=None):
    """function(*job) for every job, in worker processes, as a list in the order of `jobs`.

    The first error of any job stops the caller after every job has ended.
    """
    workers = min(workers or default_workers(), max(len(jobs), 1))
    if workers == 1:
        return [function(*job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except VaneError as error:
                outcomes.append(error)
    errors = [outcome for outcome in outcomes if isinstance(outcome, VaneError)]
    if errors:
        raise errors[0]
    return outcomes
