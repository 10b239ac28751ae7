"""A point between the first grid's points, simulated by the characteriser's own deck and by a hand deck."""

import re
from pathlib import Path

import pytest

from vane_load import ROOT, liberty, netlists, runner
from vane_load.characterise import ArcPlan, point_decks
from vane_load.kit import open_kit
from vane_load.logic import arc_edges
from vane_load.models import reduced_for
from vane_load.stage import corner_of, open_stage

from test_inv8_point import start_hand_deck

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__inv_8"
HAND_DECK = Path(__file__).parent / "cases" / "inv_8_between_point.sp"
SLEW_NS = 1.13553
LOAD_PF = 0.0227538


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    kit_name, corner = corner_of("plain")
    kit = open_kit(kit_name)
    hand_dir = tmp_path_factory.mktemp("hand")
    process = start_hand_deck(kit, hand_dir, HAND_DECK)
    try:
        build = tmp_path_factory.mktemp("product")
        stage = open_stage([CELL], "plain")
        cell = stage.kit_cells[CELL]
        [arc] = cell.arcs
        plan = ArcPlan(arc, arc_edges(cell, arc), [SLEW_NS], [LOAD_PF])
        netlist = netlists.plain(kit, CELL, build / "netlists")
        port_order = netlists.ports(netlist.read_text(), CELL)
        writer = stage.writer
        writer.models = reduced_for(kit, corner.process, build)
        decks, meaning = point_decks(CELL, cell, [(plan, "fall", 0, SLEW_NS, LOAD_PF)], writer, netlist, port_order,
                                     build / "runs", {}, "between0")
        [(name, identifier)] = meaning
        t_in, t_out, t_lo, t_hi = runner.run_decks(decks, build / "runs", build / "cache", 1)[name][identifier]
        product = {"fall_delay": t_out - t_in, "fall_slew": stage.header.table_slew(t_lo, t_hi)}
    finally:
        process.wait(timeout=120)
    assert process.returncode == 0
    log = (hand_dir / HAND_DECK.with_suffix(".log").name).read_text()
    hand = {name: float(value) for name, value in re.findall(r"^(fall_(?:delay|slew))\s*=\s*(\S+)", log, re.M)}
    assert sorted(hand) == ["fall_delay", "fall_slew"], log
    return product, hand


@pytest.mark.parametrize("name", ["fall_delay", "fall_slew"])
def test_product_point_agrees_with_hand_deck(measured, name):
    product, hand = measured
    assert product[name] == pytest.approx(hand[name], rel=0.01)


def test_written_table_holds_the_point(measured):
    # 45.5 ps here; the first 10 by 10 grid's bilinear value was 40.8 ps, 2.06 times the bound
    _, hand = measured
    assert hand["fall_delay"] == pytest.approx(45.5e-12, rel=0.01)
    header, cells = liberty.read_liberty(ROOT / "liberty" / "plain" / f"{CELL}.lib", [CELL])
    [arc] = cells[CELL].arcs
    table, _ = arc.tables["cell_fall"].lookup(SLEW_NS, LOAD_PF)
    assert abs(table * 1e-9 - hand["fall_delay"]) <= max(0.05 * hand["fall_delay"], 2e-12)
