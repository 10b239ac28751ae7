import re

import pytest

from vane_load import runner
from vane_load.runner import Deck, RunError

DIVIDER = """* resistor divider for the runner tests
v1 a 0 pwl(0 0 1n 1)
r1 a y 1k
r2 y 0 1k
.control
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


def test_decks_with_one_name_fail(tmp_path):
    decks = [runner.Deck("cell.A.Y.held_out.rise", "* one\n.end\n", {}),
             runner.Deck("cell.A.Y.held_out.rise", "* two\n.end\n", {})]
    with pytest.raises(runner.RunError, match="share a name"):
        runner.run_decks(decks, tmp_path / "runs", tmp_path / "cache")
