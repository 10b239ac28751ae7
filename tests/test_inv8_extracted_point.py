"""One point of the extracted inv_8 table against a deck of its own that holds Magic's netlist, and
the same deck with every parasitic capacitor doubled, which the comparison must tell apart."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from vane_load import ROOT, liberty, netlists
from vane_load.kit import open_kit
from vane_load.models import reduced_for
from vane_load.stage import corner_of, unit_scale

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__inv_8"
HAND_DECK = Path(__file__).parent / "cases" / "inv_8_extracted_point.sp"
LIBERTY = ROOT / "liberty" / "extracted" / f"{CELL}.lib"
# the deck's point on our grid: the second slew and the second load
POINT = (1, 1)
TOLERANCE = 0.03
CAPACITOR = re.compile(r"^(C\d+ \S+ \S+ )([0-9.]+)f$", re.M)


def subcircuit_lines(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {CELL} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


def start_deck(kit, run_dir, name, scale):
    text = HAND_DECK.read_text().replace("/opt/pdk/", f"{kit.pdk_root}/")
    library = f'"{reduced_for(kit, "tt", run_dir)}"'
    assert text.count(f'"{kit.models}"') == 1
    text = text.replace(f'"{kit.models}"', library)
    text, count = CAPACITOR.subn(lambda match: f"{match[1]}{float(match[2]) * scale:.6g}f", text)
    assert count == 15, "Magic's inv_8 has 15 capacitors"
    (run_dir / f"{name}.sp").write_text(text)
    with (run_dir / f"{name}.log").open("w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))


def results(process, run_dir, name):
    assert process.returncode == 0
    found = dict(re.findall(r"^(\w+_(?:delay|slew))\s*=\s*(\S+)", (run_dir / f"{name}.log").read_text(), re.M))
    assert sorted(found) == ["fall_delay", "fall_slew", "rise_delay", "rise_slew"]
    return {key: float(value) for key, value in found.items()}


@pytest.fixture(scope="module")
def kit():
    return open_kit(corner_of("extracted")[0])


@pytest.fixture(scope="module")
def hand(kit, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("hand")
    processes = {name: start_deck(kit, run_dir, name, scale) for name, scale in (("as_extracted", 1.0),
                                                                                ("doubled", 2.0))}
    for process in processes.values():
        process.wait(timeout=300)
    return {name: results(process, run_dir, name) for name, process in processes.items()}


@pytest.fixture(scope="module")
def table():
    header, cells = liberty.read_liberty(LIBERTY, [CELL])
    [arc] = cells[CELL].arcs
    time_scale = unit_scale(header.time_unit, "s")
    cap_scale = header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f")
    i, j = POINT
    reference = arc.tables["cell_rise"]
    deck = HAND_DECK.read_text()
    assert f"slew={reference.index_1[i]:g}n" in deck
    assert re.search(rf"^cload y 0 {reference.index_2[j] * cap_scale / 1e-15:g}f$", deck, re.M)
    names = {"rise_delay": "cell_rise", "fall_delay": "cell_fall", "rise_slew": "rise_transition",
             "fall_slew": "fall_transition"}
    return {figure: arc.tables[name].values[i, j] * time_scale for figure, name in names.items()}


def test_deck_holds_the_current_extraction(kit, tmp_path):
    [path] = netlists.extracted(kit, [CELL], tmp_path / "netlists", tmp_path / "run").values()
    assert subcircuit_lines(HAND_DECK.read_text()) == subcircuit_lines(path.read_text())


@pytest.mark.parametrize("figure", ["fall_delay", "fall_slew", "rise_delay", "rise_slew"])
def test_table_agrees_with_the_deck(hand, table, figure):
    assert table[figure] == pytest.approx(hand["as_extracted"][figure], rel=TOLERANCE)


@pytest.mark.parametrize("figure", ["fall_delay", "fall_slew", "rise_delay", "rise_slew"])
def test_doubled_capacitors_are_told_apart(hand, table, figure):
    assert abs(hand["doubled"][figure] - table[figure]) > TOLERANCE * table[figure]
