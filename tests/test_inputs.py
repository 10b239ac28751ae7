"""Bad inputs and cells named outside the library: each stage fails with one message that names the
input, and leaves what was built before unchanged (vane-load architecture, sections "Liberty
reader", "Characterisation", "Deck runner and cache" and "Written library")."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vane_load import ROOT, cli, liberty, runner, writer
from vane_load.kit import open_kit
from vane_load.playback_check import SAMPLE, sample_of
from vane_load.stage import ScopeError, open_cells

KIT = open_kit("sky130hd")
CASES = Path(__file__).parent / "cases" / "named"
NAMED = "sky130_fd_sc_hd__dlygate4sd3_1"
# SHA-256 of the merge of the committed per-cell files by the merge of 825df77, before this check existed
MERGED_825DF77 = {"plain": "af93819246ef64e353d15b9f3f8f9cfabfd4e82248c234720ee6be148224061f",
                  "extracted": "38e8622f424349489f0f42927a5736c308cbf30bf735272c40dd820da1f8d51b"}


def make_dry_run(*targets):
    """Commands that `make -n` prints, also when the tests themselves run under make."""
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", *targets], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip().splitlines()


def library_files(kind):
    return [ROOT / "liberty" / kind / f"{KIT.cell(cell)}.lib" for cell in writer.LIBRARY_CELLS]


def vane(capsys, *arguments):
    """Exit status, stdout and stderr of one vane-load command."""
    status = cli.main(list(arguments))
    out, err = capsys.readouterr()
    return status, out, err


def seeded_build(tmp_path, kind="plain"):
    """A build folder holding our own measurement of dlygate4sd3_1, as `vane-load characterise` wrote it,
    pointed at this machine's kit."""
    build = tmp_path / "build"
    measured = json.loads((CASES / f"{NAMED}.{kind}.json").read_text())
    measured["kit_liberty"] = str(KIT.liberty())
    (build / "measure" / kind).mkdir(parents=True)
    (build / "measure" / kind / f"{NAMED}.json").write_text(json.dumps(measured))
    return build


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# the library's cells and the lists that must name exactly them

def test_every_list_names_the_library_cells():
    library = set(writer.LIBRARY_CELLS)
    makefile = (ROOT / "Makefile").read_text()
    assert set(re.search(r"^LIBRARY_CELLS = (.*)$", makefile, re.M).group(1).split()) == library
    yosys = (ROOT / "tests" / "cases" / "yosys" / "map.tcl").read_text()
    assert set(re.search(r"^set cells \{(.*)\}$", yosys, re.M).group(1).split()) == library
    for kind in ("plain", "extracted"):
        text = (ROOT / "signoff" / f"{kind}.toml").read_text()
        block = re.search(r"^cells = \[(.*?)\]", text, re.M | re.S).group(1)
        named = {KIT.cell(name) for name in re.findall(r'"([^"]+)"', block)}
        assert named == {KIT.cell(cell) for cell in library}, kind


# a cell named outside the library

def test_named_cell_goes_to_its_own_library(tmp_path, capsys):
    build = seeded_build(tmp_path)
    status, out, _ = vane(capsys, "write", "--cells", "dlygate4sd3_1", "--build", str(build))
    assert status == 0
    cell_file = build / "liberty" / "plain" / f"{NAMED}.lib"
    assert f"wrote {cell_file}" in out

    status, out, _ = vane(capsys, "merge", "--cells", "dlygate4sd3_1", "--build", str(build))
    assert status == 0
    signed = writer.library_path(build, "plain")
    named = writer.library_path(build, "plain", named=True)
    assert f"wrote {signed} from the library's 8 cells" in out
    assert f"wrote {named} from 1 cell named outside the library ({NAMED})" in out
    # the signed library is the committed cells' merge, byte for byte, and the named one holds the cell alone
    assert digest(signed) == MERGED_825DF77["plain"]
    _, signed_cells = liberty.check_written(signed)
    assert sorted(signed_cells) == sorted(KIT.cell(cell) for cell in writer.LIBRARY_CELLS)
    _, named_cells = liberty.check_written(named)
    assert list(named_cells) == [NAMED]

    # commit-liberty copies the library's cells only
    committed = tmp_path / "liberty"
    shutil.copytree(ROOT / "liberty" / "plain", committed / "plain")
    shutil.copyfile(ROOT / "liberty" / "plain" / f"{KIT.cell('inv_8')}.lib",
                    build / "liberty" / "plain" / f"{KIT.cell('inv_8')}.lib")
    status, out, _ = vane(capsys, "commit-liberty", "--build", str(build), "--liberty", str(committed))
    assert status == 0
    assert f"left {cell_file}: {NAMED} is not one of the library's cells" in out
    assert sorted(path.name for path in (committed / "plain").iterdir()) == sorted(
        path.name for path in library_files("plain"))


def test_make_lib_passes_the_named_cell_to_the_merge():
    merges = [line for line in make_dry_run("lib", "CELLS=dlygate4sd3_1") if " merge " in line]
    assert len(merges) == 1 and merges[0].endswith("merge --netlist plain --cells dlygate4sd3_1")
    assert make_dry_run("commit-liberty")[-1].endswith("commit-liberty --netlist plain")


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_merge_of_good_files_is_todays(tmp_path, kind):
    out = writer.merge(library_files(kind), tmp_path / "merged.lib")
    assert digest(out) == MERGED_825DF77[kind]


# a garbled per-cell file

FIRST_VALUE = re.compile(r'(cell_rise \("[^"]+"\) \{.*?values\( \\\n\s*")(\d)\.(\d+), ', re.S)


@pytest.mark.parametrize("garble, message", [
    # the first cell_rise entry 0.0NNN written as 0.O0NNN
    (lambda text: FIRST_VALUE.sub(r"\1\2.O\3, ", text, count=1), r"cell_rise vane_load_10x10: values: '0\.O\d+' is not a number"),
    (lambda text: FIRST_VALUE.sub(r"\1", text, count=1), r"cell_rise vane_load_10x10: 99 values for indices of 10 by 10"),
    (lambda text: text.replace("max_transition : 1.5;", "max_transition : 1.5O;", 1),
     r"attribute max_transition is not a number"),
    (lambda text: text[:len(text) // 2], r"truncated"),
], ids=["number", "count", "attribute", "truncated"])
def test_garbled_cell_file_leaves_the_library(tmp_path, capsys, garble, message):
    build = tmp_path / "build"
    built = build / "liberty" / "plain"
    built.mkdir(parents=True)
    for path in library_files("plain"):
        shutil.copyfile(path, built / path.name)
    assert vane(capsys, "merge", "--cells", "inv_8", "--build", str(build))[0] == 0
    library = writer.library_path(build, "plain")
    before = library.read_bytes()

    victim = built / f"{KIT.cell('buf_1')}.lib"
    text = victim.read_text()
    assert FIRST_VALUE.search(text) and "max_transition : 1.5;" in text
    victim.write_text(garble(text))
    status, _, err = vane(capsys, "merge", "--cells", "inv_8", "--build", str(build))
    assert status == 1
    assert str(victim) in err and re.search(message, err), err
    assert library.read_bytes() == before
    assert sorted(path.name for path in library.parent.iterdir() if path.is_file()) == [library.name]


# the kit's Liberty cut short

@pytest.fixture
def truncated_kit(tmp_path, monkeypatch):
    """A copy of the kit's tree whose tt Liberty ends inside the cell after inv_8."""
    root = tmp_path / "pdk"
    reference = root / KIT.pdk / "libs.ref" / KIT.library
    (reference / "lib").mkdir(parents=True)
    text = KIT.liberty().read_text()
    start = text.index(f'cell ("{KIT.cell("inv_8")}")')
    following = liberty.CELL_START.search(text, text.index("{", start)).start()
    cut = following + 2000
    (reference / "lib" / KIT.liberty().name).write_text(text[:cut])
    monkeypatch.setenv("PDK_ROOT", str(root))
    return reference / "lib" / KIT.liberty().name, text[following:cut]


def test_truncated_kit_fails_for_a_cell_before_the_cut(truncated_kit):
    path, _ = truncated_kit
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: truncated or unbalanced braces")):
        liberty.read_liberty(path, [KIT.cell("inv_8")])


def test_truncated_kit_fails_for_a_cell_after_the_cut(truncated_kit):
    path, _ = truncated_kit
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: truncated or unbalanced braces")):
        liberty.read_liberty(path, [KIT.cell("xnor3_1")])


def test_truncated_kit_stops_a_stage(truncated_kit, tmp_path, capsys):
    path, _ = truncated_kit
    status, _, err = vane(capsys, "loads", "--cells", "inv_8", "--build", str(tmp_path / "build"))
    assert status == 1 and f"{path}: truncated or unbalanced braces" in err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n cell (a) { }\n}\n}\n", "closes no group"),
    ("library (x) {\n cell (a) { }\n}\ncell (b) { }\n", "text after the library group"),
    ("library (x) {\n cell (a) { }\n}\n/* end */\n", None),
])
def test_whole_file_check(text, message):
    if message is None:
        liberty.check_whole(text, "x.lib")
    else:
        with pytest.raises(liberty.LibertyError, match=message):
            liberty.check_whole(text, "x.lib")


# cells outside the tool's scope, refused by every stage before it writes

@pytest.mark.parametrize("stage", ["characterise", "loads", "netlists", "write", "merge", "direct", "driver",
                                   "ceff", "check-ceff", "playback"])
@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_sequential_cell_is_refused_before_anything_is_written(tmp_path, capsys, stage, kind):
    build = tmp_path / "build"
    status, out, err = vane(capsys, stage, "--netlist", kind, "--cells", "sky130_fd_sc_hd__dfxtp_1",
                            "--build", str(build))
    assert status == 1 and out == ""
    assert err == (f"vane-load {stage}: outside what vane-load measures: sky130_fd_sc_hd__dfxtp_1: it is "
                   "sequential (ff IQ, IQ_N group, pin CLK with clock : true); vane-load measures combinational "
                   "cells only\n")
    assert not build.exists()


@pytest.mark.parametrize("cell, reason", [
    ("lpflow_clkinvkapwr_1", "it has the supply pin KAPWR, which the decks do not drive (they drive VPWR, VGND, "
                             "VPB, VNB)"),
    ("conb_1", "it has no timing group, so it has no arc to measure"),
    ("decap_3", "it has no timing group, so it has no arc to measure"),
])
def test_cells_outside_the_scope_are_refused_with_their_reason(tmp_path, capsys, cell, reason):
    build = tmp_path / "build"
    status, _, err = vane(capsys, "characterise", "--netlist", "extracted", "--cells", cell, "--build", str(build))
    assert status == 1
    assert err == f"vane-load characterise: outside what vane-load measures: {KIT.cell(cell)}: {reason}\n"
    assert not build.exists()


def test_every_refused_cell_is_named_at_once():
    with pytest.raises(ScopeError) as error:
        open_cells(["conb_1", "inv_8", "dfxtp_1"], "plain")
    text = str(error.value)
    assert KIT.cell("conb_1") in text and KIT.cell("dfxtp_1") in text and KIT.cell("inv_8") not in text


@pytest.mark.parametrize("stage", ["write", "merge", "check-ceff", "characterise", "playback"])
def test_a_cell_the_kit_lacks(tmp_path, capsys, stage):
    status, out, err = vane(capsys, stage, "--cells", "sky130_fd_sc_hd__nokit_1", "--build", str(tmp_path / "b"))
    assert status == 1 and out == ""
    assert err == (f"vane-load {stage}: the kit sky130hd has no cell sky130_fd_sc_hd__nokit_1: its Liberty "
                   f"{KIT.liberty()} holds no cell of that name, so there is nothing to measure\n")
    assert "characterise" not in err.replace("vane-load characterise:", "")


def test_a_kit_cell_without_a_measurement_gets_the_command_that_writes_it(tmp_path, capsys):
    status, _, err = vane(capsys, "write", "--cells", "dlygate4sd3_1", "--build", str(tmp_path / "b"))
    assert status == 1
    assert "`vane-load characterise --netlist plain --cells dlygate4sd3_1`" in err


# ngspice ended by a signal

@pytest.fixture
def killed_ngspice(tmp_path, monkeypatch):
    """An `ngspice` on the path that answers --version and otherwise ends itself with SIGTERM."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text('#!/bin/sh\nif [ "$1" = --version ]; then echo "** ngspice-45 : stand-in"; exit 0; fi\n'
                      'echo "Circuit: * deck"\nkill -TERM $$\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    runner.ngspice_version.cache_clear()
    yield
    runner.ngspice_version.cache_clear()


@pytest.mark.parametrize("stops", [None, {"a0.rise.s0.4.7": (1e-9, 1e-12)}], ids=["plain", "with-stops"])
def test_ngspice_ended_by_a_signal(tmp_path, killed_ngspice, stops):
    deck = runner.Deck("cell.A.Y", "* deck\n.control\nset num_threads=1\n.endc\n.end\n", {"a0.rise.s0.4.7": 2},
                       stops=stops)
    with pytest.raises(runner.RunError) as error:
        runner.run_deck(deck, tmp_path / "run", tmp_path / "cache")
    assert str(error.value) == (f"{tmp_path / 'run' / 'cell.A.Y.sp'}: ngspice was ended by signal 15 (SIGTERM) "
                                "before the deck finished; its last line: Circuit: * deck")
    assert not (tmp_path / "cache").exists()


# playback of a cell outside the library

def test_playback_sample_of_a_named_cell():
    _, _, _, cells, _ = open_cells(["dlygate4sd3_1", "inv_8"], "plain")
    assert sample_of(NAMED, cells[NAMED]) == ("A->X:positive_unate", 0)
    assert sample_of(KIT.cell("inv_8"), cells[KIT.cell("inv_8")]) == SAMPLE["inv_8"]


# the kit's place

def test_unset_pdk_root_is_said_once():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code = "from vane_load.kit import open_kit\nfor _ in range(3):\n    open_kit('sky130hd')\n"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.stderr.splitlines()[0] == "vane-load: PDK_ROOT is not set; using /opt/pdk"
    assert result.stderr.count("PDK_ROOT is not set") == 1


def test_make_test_without_a_kit_fails_once_at_the_start(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_lookup.py"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    text = result.stdout + result.stderr
    lines = [line for line in text.splitlines() if "not found under $PDK_ROOT" in line]
    assert len(lines) == 1, text
    assert f"{tmp_path / 'nowhere'}" in lines[0]
    assert not re.search(r"\d+ (passed|failed|error)", text), text


# the line that ends `make`

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The committed plain cells merged, and the Yosys check of `make yosys` run on them."""
    folder = tmp_path_factory.mktemp("mapped")
    library = writer.merge(library_files("plain"), folder / "vane_load_plain_tt_025C_1v80.lib")
    log = folder / "plain.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", "tests/cases/yosys/map.tcl"], cwd=ROOT,
                            env=dict(os.environ, LIBERTY=str(library), TMPDIR=str(folder)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return library, log


def test_make_ends_with_what_it_built(mapped):
    from vane_load.mapping import built_line
    library, log = mapped
    line = built_line(library, log)
    assert line.startswith(f"built {library} (8 cells: inv_8 a2111oi_1 nand2_1 buf_1 mux2i_2 fa_1 xnor3_1 "
                           "ebufn_4); Yosys mapped tests/cases/yosys/mix.v with it into ")
    assert "using all 8, and `check` found 0 problems" in line
    # the yosys target needs the library as a file, which a dry run of a fresh checkout has not written
    assert make_dry_run("LIBRARY=Makefile")[-1].endswith(
        f"built --netlist plain --cells {' '.join(writer.LIBRARY_CELLS)}")


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^.*\bcells$", "", text, flags=re.M), "no `stat` section"),
    (lambda text: re.sub(r"^(\s*\d+\s+[0-9.]+\s+)sky130_fd_sc_hd__inv_8$", r"\1sky130_fd_sc_hd__inv_1", text,
                         flags=re.M), "the mapping left sky130_fd_sc_hd__inv_8 unused, used sky130_fd_sc_hd__inv_1"),
    (lambda text: re.sub(r"^(\s*)1(\s+[0-9.]+\s+sky130_fd_sc_hd__buf_1)$", r"\g<1>2\2", text, flags=re.M),
     "counts \\d+ cells but lists"),
    (lambda text: re.sub(r"^Found and reported 0 problems\.$", "", text, flags=re.M), "no `check` result"),
], ids=["no-stat", "foreign-cell", "count", "no-check"])
def test_a_log_that_does_not_show_the_mapping_fails(mapped, tmp_path, edit, message):
    from vane_load.mapping import MappingError, built_line
    library, log = mapped
    edited = tmp_path / "plain.log"
    text = log.read_text()
    assert edit(text) != text
    edited.write_text(edit(text))
    with pytest.raises(MappingError, match=message):
        built_line(library, edited)
