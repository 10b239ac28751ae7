import re

import pytest

from vane_load import netlists, runner
from vane_load.decks import report_lines
from vane_load.direct import PiDeckWriter
from vane_load.kit import open_kit
from vane_load.models import reduced_for
from vane_load.runner import Deck, RunError
from vane_load.stage import corner_of

DIVIDER = """* resistor divider for the runner tests
v1 a 0 pwl(0 0 1n 1)
r1 a y 1k
r2 y 0 1k
.control
set num_threads=1
tran 10p 2n
meas tran tmid when v(y)=0.25 rise=1
meas tran tout when v(y)=@LEVEL@ rise=1
echo POINT p0 $&tmid $&tout
.endc
.end
"""


@pytest.fixture
def models(tmp_path):
    """A small model library: section tt reads sub/a.spice, which reads sub/b.spice."""
    root = tmp_path / "models"
    (root / "sub").mkdir(parents=True)
    (root / "top.lib.spice").write_text(
        "* fake model library\n"
        ".lib tt\n"
        ".param corner_factor=1\n"
        ".include sub/a.spice\n"
        ".endl tt\n"
        "\n"
        ".lib ss\n"
        ".include sub/c.spice\n"
        ".endl ss\n")
    (root / "sub" / "a.spice").write_text("* a\n.include b.spice\n")
    (root / "sub" / "b.spice").write_text("* b\n.param vth0=0.45\n")
    (root / "sub" / "c.spice").write_text("* c\n.param vth0=0.50\n")
    runner._model_tree.cache_clear()
    yield root
    runner._model_tree.cache_clear()


def test_key_follows_included_netlist(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a y\nr1 a y 1k\n.ends\n")
    deck = Deck("cell", "* deck\n.include cell.sp\n.end\n", {"p0": 1}, includes=[netlist])
    before = runner.cache_key(deck)
    assert runner.cache_key(deck) == before

    netlist.write_text(".subckt cell a y\nr1 a y 2k\n.ends\n")
    assert runner.cache_key(deck) != before


def test_key_follows_model_files(tmp_path, models):
    top = models / "top.lib.spice"
    assert runner.model_tree(top, "tt") == (
        str(top.resolve()),
        str((models / "sub" / "a.spice").resolve()),
        str((models / "sub" / "b.spice").resolve()),
    )

    deck = Deck("cell", "* deck\n.end\n", {"p0": 1}, models=(str(top), "tt"))
    before = runner.cache_key(deck)

    # the file list is cached, the contents are read at key time
    (models / "sub" / "c.spice").write_text("* c\n.param vth0=0.55\n")
    assert runner.cache_key(deck) == before
    (models / "sub" / "b.spice").write_text("* b\n.param vth0=0.46\n")
    changed = runner.cache_key(deck)
    assert changed != before

    runner._model_tree.cache_clear()
    assert runner.cache_key(deck) == changed


def test_log_values(tmp_path):
    deck = Deck("cell", "", {"p0": 2, "p1": 2})
    log = ("Circuit: * deck\n"
           "No. of Data Rows : 211\n"
           "POINT p0 5E-10 8E-10\n"
           "POINT p1 -1.25e-11 3.5e-12\n")
    assert runner.parse_log(log, deck, tmp_path / "cell.sp") == {
        "p0": [pytest.approx(5e-10, rel=1e-12), pytest.approx(8e-10, rel=1e-12)],
        "p1": [pytest.approx(-1.25e-11, rel=1e-12), pytest.approx(3.5e-12, rel=1e-12)],
    }


@pytest.mark.parametrize("log", [
    # ngspice 45 prints these for a meas that finds no crossing, and still exits with status 0
    "No. of Data Rows : 211\n"
    "Error: measure  tout  when(WHEN) : out of interval\n"
    " meas tran tout when v(y)=0.9 rise=1 failed!\n"
    "POINT p0 5E-10\n",
    " meas tran tout when v(y)=0.9 rise=1 failed!\n",
    "POINT p0 5E-10 8E-10\n",
    "POINT p0 5E-10 8E-10\nPOINT p1 5E-10 tout\n",
    "POINT p0 5E-10 8E-10\nPOINT p1 5E-10 nan\n",
    "POINT p0 5E-10 8E-10\nPOINT p1 5E-10\n",
], ids=["failed-meas", "failed-line", "missing-point", "text-value", "nan-value", "short-point"])
def test_log_failures(tmp_path, log):
    deck = Deck("cell", "", {"p0": 2, "p1": 2})
    deck_path = tmp_path / "cell.sp"
    with pytest.raises(RunError, match=re.escape(str(deck_path))):
        runner.parse_log(log, deck, deck_path)


@pytest.mark.ngspice
def test_run_deck(tmp_path):
    run_dir = tmp_path / "run"
    cache = tmp_path / "cache"

    # v(y) stops at 0.5 V, so a 0.9 V crossing is never found
    failing = Deck("divider", DIVIDER.replace("@LEVEL@", "0.9"), {"p0": 2})
    with pytest.raises(RunError) as error:
        runner.run_deck(failing, run_dir, cache)
    assert str(run_dir / "divider.sp") in str(error.value)
    assert not cache.exists() or list(cache.iterdir()) == []

    fixed = Deck("divider", DIVIDER.replace("@LEVEL@", "0.4"), {"p0": 2})
    values = runner.run_deck(fixed, run_dir, cache)
    # v(y) = t / 2 ns, so 0.25 V at 0.5 ns and 0.4 V at 0.8 ns
    assert values["p0"] == [pytest.approx(0.5e-9, rel=1e-6), pytest.approx(0.8e-9, rel=1e-6)]
    stored = list(cache.iterdir())
    assert [path.name for path in stored] == [f"{runner.cache_key(fixed)}.json"]


def test_a_deck_on_two_threads_is_refused_before_it_runs(tmp_path):
    two_threads = Deck("divider", DIVIDER.replace("set num_threads=1\n", "").replace("@LEVEL@", "0.4"), {"p0": 2})
    with pytest.raises(RunError, match=re.escape(f"{tmp_path / 'run' / 'divider.sp'}: the deck does not set "
                                                 "num_threads=1")):
        runner.run_deck(two_threads, tmp_path / "run", tmp_path / "cache")
    assert not (tmp_path / "run").exists()
    two = Deck("divider", DIVIDER.replace("num_threads=1", "num_threads=2").replace("@LEVEL@", "0.4"), {"p0": 2})
    with pytest.raises(RunError, match="num_threads=1"):
        runner.run_deck(two, tmp_path / "run", tmp_path / "cache")


def test_decks_with_one_name_fail(tmp_path):
    decks = [runner.Deck("cell.A.Y.held_out.rise", "* one\n.end\n", {}),
             runner.Deck("cell.A.Y.held_out.rise", "* two\n.end\n", {})]
    with pytest.raises(runner.RunError, match="share a name"):
        runner.run_decks(decks, tmp_path / "runs", tmp_path / "cache")


# stop times

# the held-out fa_1 point that ngspice 45 aborted at its own stop time, and a clean one beside it
STOP = 1.6173e-09
STEP = 6.2358e-13
STOPS = {"p0": (1.6076e-09, 1.7354e-12), "p1": (STOP, STEP)}
NOTHING_RUN = ["Error: incomplete or empty netlist",
               '       or no ".plot", ".print", or ".fourier" lines in batch mode;',
               "no simulations run!"]


def stop_log(message=None, end=STOP, values="3.55894E-11 3.52427E-10", trailing=()):
    """A log of the two points, p1 ending at `end`, with a `timestep too small` at `message` if given.

    stderr is unbuffered and stdout is not, so the error lines come before the points' own output.
    """
    lines = []
    if message is not None:
        lines += [" Reference value :  0.00000e+00 Reference value :  1.09536e-09doAnalyses: TRAN:  Timestep too "
                  f'small; time = {message:g}, timestep = 7.79475e-25: trouble with node "vcin#branch"',
                  "tran simulation(s) aborted"]
    lines += list(trailing)
    lines += ["POINT p0 2.10931E-10 5.24388E-10 1.6076E-09", f"POINT p1 {values} {end:G}"]
    return "\n".join(lines) + "\n"


def stop_deck():
    return Deck("cell", "", {"p0": 2, "p1": 2}, stops=STOPS)


def test_message_at_stop_time_is_accepted(tmp_path):
    values = runner.parse_log(stop_log(STOP), stop_deck(), tmp_path / "cell.sp")
    assert values == {"p0": [pytest.approx(2.10931e-10), pytest.approx(5.24388e-10)],
                      "p1": [pytest.approx(3.55894e-11), pytest.approx(3.52427e-10)],
                      runner.STOPPED: ["p1"]}


def test_clean_run_lists_no_stopped_point(tmp_path):
    values = runner.parse_log(stop_log(), stop_deck(), tmp_path / "cell.sp")
    assert sorted(values) == ["p0", "p1"]
    assert values["p1"] == [pytest.approx(3.55894e-11), pytest.approx(3.52427e-10)]


@pytest.mark.parametrize("steps, passes", [(0.99, True), (1.01, False)])
def test_message_must_lie_within_one_step_of_stop_time(tmp_path, steps, passes):
    # p1 ends at its stop time, so only the message's own time decides
    log = stop_log(STOP - steps * STEP)
    deck_path = tmp_path / "cell.sp"
    if passes:
        assert runner.parse_log(log, stop_deck(), deck_path)[runner.STOPPED] == ["p1"]
    else:
        with pytest.raises(RunError, match=f"{re.escape(str(deck_path))}: .*Timestep too small; time = 1.61667e-09"):
            runner.parse_log(log, stop_deck(), deck_path)


def test_message_with_a_missing_measurement_fails(tmp_path):
    with pytest.raises(RunError, match="expected 3 values"):
        runner.parse_log(stop_log(STOP, values="3.55894E-11"), stop_deck(), tmp_path / "cell.sp")


@pytest.mark.parametrize("steps, passes", [(0.99, True), (1.01, False)])
def test_end_time_before_stop_time(tmp_path, steps, passes):
    log = stop_log(end=STOP - steps * STEP)
    if passes:
        assert "p1" in runner.parse_log(log, stop_deck(), tmp_path / "cell.sp")
    else:
        with pytest.raises(RunError, match=r"point p1 ended at 1\.61667e-09 s, .* stop time 1\.6173e-09 s"):
            runner.parse_log(log, stop_deck(), tmp_path / "cell.sp")


@pytest.mark.parametrize("message, trailing, status, passes", [
    (STOP, NOTHING_RUN, 1, True),
    (STOP, NOTHING_RUN, 0, True),
    (STOP, (), 1, False),
    (STOP, NOTHING_RUN[:1], 1, False),
    (None, NOTHING_RUN, 1, False),
    (None, (), 1, False),
    (STOP, NOTHING_RUN, 2, False),
], ids=["last-aborted", "status-0", "no-trailing-lines", "one-trailing-line", "no-message", "clean-log",
        "status-2"])
def test_exit_status(tmp_path, message, trailing, status, passes):
    log = stop_log(message, trailing=trailing)
    deck_path = tmp_path / "cell.sp"
    if passes:
        assert runner.parse_log(log, stop_deck(), deck_path, status)[runner.STOPPED] == ["p1"]
    else:
        with pytest.raises(RunError, match=re.escape(str(deck_path))):
            runner.parse_log(log, stop_deck(), deck_path, status)


def test_deck_without_stops_still_fails_on_message(tmp_path):
    deck = Deck("cell", "", {"p0": 3, "p1": 3})
    with pytest.raises(RunError, match="Timestep too small"):
        runner.parse_log(stop_log(STOP), deck, tmp_path / "cell.sp")
    with pytest.raises(RunError, match="exit status 1"):
        runner.parse_log(stop_log(STOP, trailing=NOTHING_RUN), deck, tmp_path / "cell.sp", 1)


def test_garbled_end_time_fails(tmp_path):
    log = stop_log().replace("1.6173E-09\n", "tend\n")
    with pytest.raises(RunError, match="no value in"):
        runner.parse_log(log, stop_deck(), tmp_path / "cell.sp")


@pytest.mark.ngspice
def test_end_time_is_the_stop_time(tmp_path):
    # the same end-time lines as the deck writers, in the divider deck
    text = DIVIDER.replace("tran 10p 2n", "tran 10p 1.6076n").replace(
        "echo POINT p0 $&tmid $&tout", "\n".join(report_lines("p0", ["$&tmid", "$&tout"])))
    text = text.replace("@LEVEL@", "0.4")
    cache = tmp_path / "cache"

    # a stop time the transient never reached
    early = Deck("divider", text, {"p0": 2}, stops={"p0": (2e-9, 10e-12)})
    with pytest.raises(RunError, match=r"point p0 ended at 1\.6076e-09 s"):
        runner.run_deck(early, tmp_path / "early", cache)

    deck = Deck("divider", text, {"p0": 2}, stops={"p0": (1.6076e-9, 10e-12)})
    values = runner.run_deck(deck, tmp_path / "run", cache)
    assert values == {"p0": [pytest.approx(0.5e-9, rel=1e-6), pytest.approx(0.8e-9, rel=1e-6)]}
    log = (tmp_path / "run" / "divider.log").read_text()
    assert re.search(r"^POINT p0 \S+ \S+ 1\.6076E-09$", log, re.M), log


# a held-out fa_1 point, CIN to COUT falling, that ngspice 45 aborts at exactly its stop time, after a clean one
FA1 = "sky130_fd_sc_hd__fa_1"
FA1_POINTS = {"clean": (["c1=7.379540e-16", "rw=3.688320e+03", "c2=1.534460e-15"], "3.818617e-10", 1.7354e-12,
                        1.6076e-09),
              "stopped": (["c1=5.026920e-15", "rw=1.255180e+02", "c2=1.072210e-14"], "3.117883e-11", 6.2358e-13,
                          1.6173e-09)}


@pytest.mark.ngspice
def test_real_abort_at_stop_time_is_accepted(tmp_path):
    kit_name, corner = corner_of("plain")
    kit = open_kit(kit_name)
    netlist = netlists.plain(kit, FA1, tmp_path / "netlists")
    body = []
    for point, (load, ramp, step, stop) in FA1_POINTS.items():
        body += [f"alterparam {value}" for value in load]
        body += ["alterparam a_v0=0.0", "alterparam a_v1=0.0", "alterparam b_v0=1.8", "alterparam b_v1=1.8",
                 "alterparam cin_v0=1.8", "alterparam cin_v1=0.0", f"alterparam cin_tr={ramp}", "reset",
                 f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "meas tran t_in when v(cin)=0.9 fall=1",
                 "meas tran near_delay when v(cout)=0.9 fall=1"]
        body += report_lines(point, ["$&t_in", "$&near_delay"])
    library = reduced_for(kit, corner.process, tmp_path)
    writer = PiDeckWriter(None, corner, library, 1e-9, 1e-12)
    name = f"{FA1}.CIN.COUT.fall"
    text = writer.deck(name, FA1, netlist.resolve(), library, netlists.ports(netlist.read_text(), FA1),
                       ["A", "B", "CIN"], "COUT", body)
    stops = {point: (stop, step) for point, (_, _, step, stop) in FA1_POINTS.items()}
    deck = Deck(name, text, {point: 2 for point in FA1_POINTS}, includes=[netlist],
                models=(str(library), corner.process), stops=stops)

    # the last transient is the aborted one, so ngspice also exits with status 1
    values = runner.run_deck(deck, tmp_path / "run", tmp_path / "cache")
    log = (tmp_path / "run" / f"{name}.log").read_text()
    assert "Timestep too small; time = 1.6173e-09" in log
    assert "no simulations run!" in log
    assert values[runner.STOPPED] == ["stopped"]
    assert [len(values[point]) for point in FA1_POINTS] == [2, 2]

    # without its stop times the same log fails, as every log did before
    with pytest.raises(RunError, match="exit status 1"):
        runner.parse_log(log, Deck(name, text, {point: 3 for point in FA1_POINTS}), tmp_path / "run" / name, 1)
    with pytest.raises(RunError, match="Timestep too small"):
        runner.parse_log(log, Deck(name, text, {point: 3 for point in FA1_POINTS}), tmp_path / "run" / name, 0)


def test_the_pool_follows_the_cpu_affinity(monkeypatch):
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(runner.os, "cpu_count", lambda: 8)
    assert runner.default_workers() == 2


def pool_size(monkeypatch, workers):
    """The worker count that run_decks gives its pool, with no deck to run."""
    sizes = []
    real = runner.ThreadPoolExecutor

    def recording(max_workers):
        sizes.append(max_workers)
        return real(max_workers=max_workers)

    monkeypatch.setattr(runner, "ThreadPoolExecutor", recording)
    runner.run_decks([], "run", "cache", workers)
    return sizes[0]


def test_an_explicit_worker_count_wins_over_the_affinity(monkeypatch):
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 1})
    assert pool_size(monkeypatch, None) == 2
    assert pool_size(monkeypatch, 3) == 3


def test_decks_go_by_their_least_number_of_steps():
    many_points = Deck("many", "", {f"p{i}": 1 for i in range(50)})
    long_steps = Deck("long", "", {"p0": 1, "p1": 1}, stops={"p0": (2e-9, 1e-12), "p1": (1e-9, 1e-12)})
    short_steps = Deck("short", "", {"p0": 1}, stops={"p0": (1e-9, 1e-10)})
    assert runner.work(long_steps) == pytest.approx(3000)
    assert runner.work(short_steps) == pytest.approx(10)
    assert runner.work(many_points) == 50
    for decks in ([many_points, long_steps, short_steps], [short_steps, long_steps, many_points]):
        assert [deck.name for deck in runner.ordered(decks)] == ["long", "many", "short"]


def square_or_fail(value):
    if value < 0:
        raise RunError(f"negative {value}")
    return value * value


def test_in_parallel_keeps_the_order_of_the_jobs():
    assert runner.in_parallel(square_or_fail, [(3,), (1,), (2,)], workers=2) == [9, 1, 4]
    assert runner.in_parallel(square_or_fail, [(3,)], workers=2) == [9]


@pytest.mark.parametrize("jobs", [[(1,), (-2,), (3,)], [(3,), (1,), (-2,)]])
def test_in_parallel_stops_on_an_error_of_any_job(jobs):
    with pytest.raises(RunError, match="negative -2"):
        runner.in_parallel(square_or_fail, jobs, workers=2)


@pytest.mark.parametrize("stops", [None, {"p0": (1e-9, 1e-12)}], ids=["plain", "with-stops"])
def test_signal_is_named_apart_from_missing_points(tmp_path, stops):
    deck = Deck("cell", "", {"p0": 2}, stops=stops)
    with pytest.raises(RunError, match=re.escape(f"{tmp_path / 'cell.sp'}: ngspice was ended by signal 9 (SIGKILL)")):
        runner.parse_log("Circuit: * deck\n", deck, tmp_path / "cell.sp", status=-9)
