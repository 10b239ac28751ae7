import re
from pathlib import Path

import pytest

from tests.test_inv8_point import start_hand_deck
from vane_load import liberty, netlists, runner
from vane_load.direct import PiDeckWriter, collect
from vane_load.kit import open_kit
from vane_load.loads import PiLoad
from vane_load.logic import arc_edges
from vane_load.models import reduced_for
from vane_load.stage import corner_of, unit_scale

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__inv_8"
HAND_DECK = Path(__file__).parent / "cases" / "ceff" / "inv_8_pi_point.sp"
LOAD = PiLoad("review:c15f_r400_c135f", "review", 0.1, 0.015, 0.4, 0.135)
FIGURES = ["fall_far_delay", "fall_far_slew", "fall_near_delay", "fall_near_slew",
           "rise_far_delay", "rise_far_slew", "rise_near_delay", "rise_near_slew"]


def product_results(kit, corner, build):
    header, cells = liberty.read_liberty(kit.liberty(), [CELL])
    writer = PiDeckWriter(header, corner, reduced_for(kit, corner.process, build), unit_scale(header.time_unit, "s"),
                          header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f"))
    netlist = netlists.plain(kit, CELL, build / "netlists")
    [arc] = cells[CELL].arcs
    results = {}
    for edge in liberty.EDGES:
        setup = arc_edges(cells[CELL], arc)[edge]
        lines, width, window = writer.pi_point(f"{LOAD.id}.s0", arc, setup, edge, {}, LOAD, ["A"],
                                               unit_scale(header.resistance_unit, "ohm"))
        text = writer.deck(f"{CELL}.A.Y", CELL, netlist, writer.models, netlists.ports(netlist.read_text(), CELL),
                           ["A"], "Y", lines)
        deck = runner.Deck(f"{CELL}.A.Y.{edge}", text, {f"{LOAD.id}.s0": width}, includes=[netlist],
                           models=(str(writer.models), corner.process), stops={f"{LOAD.id}.s0": window})
        results[edge] = runner.run_deck(deck, build / "runs" / edge, build / "cache")
    figures = collect(header, [LOAD], {edge: [{}] for edge in liberty.EDGES}, results, 1e-9)[LOAD.id]
    return {f"{edge}_{name}": figures[edge][name] * 1e-9 for edge in liberty.EDGES
            for name in ("near_delay", "near_slew", "far_delay", "far_slew")}


def test_product_pi_deck_agrees_with_hand_deck(tmp_path_factory):
    kit_name, corner = corner_of("plain")
    kit = open_kit(kit_name)
    hand_dir = tmp_path_factory.mktemp("hand")
    process = start_hand_deck(kit, hand_dir, HAND_DECK)
    try:
        product = product_results(kit, corner, tmp_path_factory.mktemp("product"))
    finally:
        process.wait(timeout=120)
    assert process.returncode == 0
    log = (hand_dir / HAND_DECK.name.replace(".sp", ".log")).read_text()
    hand = {name: float(value) for name, value in re.findall(r"^(\w+_(?:delay|slew))\s*=\s*(\S+)", log, re.M)}
    assert sorted(hand) == FIGURES, log
    for name in FIGURES:
        assert product[name] == pytest.approx(hand[name], rel=0.03), name
    # the wire shows: the far end lags the near end by about R C2 ln 2
    assert product["fall_far_delay"] - product["fall_near_delay"] > 0.5 * 400 * 135e-15
