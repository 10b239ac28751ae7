"""ngspice deck runner with a content-keyed cache.

A deck prints one line per point, `POINT id v1 v2 ...`. A run is accepted only when ngspice exits
with status 0, the log holds no error and no `timestep too small`, and every expected point
printed a number for every value; only then is it stored under build/cache. ngspice exits with
status 0 after a failed `meas`, so the log scan is what catches that.
"""

import functools
import hashlib
import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vane_load import VaneError

FAILURE = re.compile(r"\berror\b|timestep too small|failed!", re.I)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\s\"]+)\"?(?:\s+(\S+))?", re.I)


class RunError(VaneError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    points: dict
    includes: list = field(default_factory=list)
    models: tuple | None = None


def model_tree(library, section):
    """Every file that `.lib library section` reads, in the order ngspice reads them."""
    return _model_tree(str(Path(library).resolve()), section)


@functools.cache
def _model_tree(library, section):
    files = [library]
    _walk(Path(library), section, files)
    return tuple(files)


def _walk(path, section, files):
    if not path.is_file():
        raise RunError(f"model file {path} not found")
    inside = section is None
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if section is not None:
            if re.match(r"\.lib\s+" + re.escape(section.lower()) + r"\s*$", lower):
                inside = True
                continue
            if inside and lower.startswith(".endl"):
                return
        if not inside:
            continue
        match = INCLUDE.match(stripped)
        if not match:
            continue
        target = (path.parent / match.group(2)).resolve()
        files.append(str(target))
        if match.group(1).lower() == "lib" and match.group(3):
            _walk(target, match.group(3), files)
        else:
            _walk(target, None, files)
    if section is not None and not inside:
        raise RunError(f"{path}: section {section} not found")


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
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def parse_log(log, deck, deck_path):
    """Values of every expected point, or RunError naming the deck and the failing line."""
    values = {}
    for line in log.splitlines():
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
        if len(numbers) != deck.points[point]:
            raise RunError(f"{deck_path}: expected {deck.points[point]} values in {line.strip()!r}")
        values[point] = numbers
    missing = [point for point in deck.points if point not in values]
    if missing:
        raise RunError(f"{deck_path}: {len(missing)} points printed nothing, first {missing[0]}")
    return values


def run_deck(deck, run_dir, cache_dir):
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
    if result.returncode != 0:
        tail = log.strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"{deck_path}: ngspice exit status {result.returncode}: {tail[0]}")
    values = parse_log(log, deck, deck_path)
    Path(cache_dir).mkdir(parents=True, exist_ok=True)
    temporary = cached.with_suffix(".tmp")
    temporary.write_text(json.dumps(values))
    temporary.replace(cached)
    print(f"ran {deck.name}: {len(deck.points)} points in {time.monotonic() - start:.0f} s", flush=True)
    return values


def run_decks(decks, run_root, cache_dir, workers=None):
    """Run decks in parallel, one ngspice process and one run folder each, longest first."""
    workers = workers or os.cpu_count() or 1
    names = [deck.name for deck in decks]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RunError(f"decks share a name and so a run folder: {', '.join(repeated)}")
    order = sorted(decks, key=lambda deck: -len(deck.points))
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
