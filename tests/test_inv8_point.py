import os
import re
import subprocess
from pathlib import Path

import pytest

from vane_load import liberty, netlists, runner
from vane_load.characterise import ArcPlan
from vane_load.decks import DeckWriter
from vane_load.kit import open_kit
from vane_load.logic import arc_edges
from vane_load.models import reduced_for
from vane_load.stage import corner_of, unit_scale

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__inv_8"
HAND_DECK = Path(__file__).parent / "cases" / "inv_8_point.sp"
SLEW_NS = 0.1
LOAD_PF = 0.01


def start_hand_deck(kit, run_dir, deck=HAND_DECK):
    """Start a committed deck on the kit's own inv_8 subcircuit; the caller waits."""
    spice = kit.spice.read_text()
    match = re.search(r"^\.subckt " + CELL + r"\s.*?^\.ends", spice, re.M | re.S | re.I)
    assert match, f"{kit.spice}: no subcircuit {CELL}"
    (run_dir / "inv_8.spice").write_text(match.group(0) + "\n")

    # the deck names the kit under /opt/pdk
    text = deck.read_text().replace("/opt/pdk/", f"{kit.pdk_root}/")

    # and reads the reduced model section, which tests/test_models.py holds equal to the kit's
    library = f'"{reduced_for(kit, "tt", run_dir)}"'
    assert text.count(f'"{kit.models}"') == 1, deck
    text = text.replace(f'"{kit.models}"', library)
    (run_dir / deck.name).write_text(text)
    with (run_dir / deck.with_suffix(".log").name).open("w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))


def hand_results(process, run_dir):
    assert process.returncode == 0
    log = (run_dir / "inv_8_point.log").read_text()
    found = dict(re.findall(r"^(\w+_(?:delay|slew))\s*=\s*(\S+)", log, re.M))
    assert sorted(found) == ["fall_delay", "fall_slew", "rise_delay", "rise_slew"], log
    return {name: float(value) for name, value in found.items()}


def product_results(kit, corner, build):
    header, cells = liberty.read_liberty(kit.liberty(), [CELL])
    cell = cells[CELL]
    writer = DeckWriter(header, corner, reduced_for(kit, corner.process, build), unit_scale(header.time_unit, "s"),
                        header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f"))
    netlist = netlists.plain(kit, CELL, build / "netlists")
    port_order = netlists.ports(netlist.read_text(), CELL)

    [arc] = cell.arcs
    plan = ArcPlan(arc, arc_edges(cell, arc), [SLEW_NS], [LOAD_PF])
    inputs = [pin.name for pin in cell.inputs]
    body = []
    points = {}
    stops = {}
    for edge in liberty.EDGES:
        lines, width, stops[edge] = writer.point(edge, plan, edge, {}, SLEW_NS, LOAD_PF, inputs)
        body += lines
        points[edge] = width
    text = writer.deck(f"{CELL}.A.Y", CELL, netlist, writer.models, port_order, inputs, "Y", body)
    deck = runner.Deck(f"{CELL}.A.Y", text, points, includes=[netlist],
                       models=(str(writer.models), corner.process), stops=stops)
    values = runner.run_deck(deck, build / "runs", build / "cache")

    results = {}
    for edge, (t_in, t_out, t_lo, t_hi) in values.items():
        results[f"{edge}_delay"] = t_out - t_in
        results[f"{edge}_slew"] = header.table_slew(t_lo, t_hi)
    return results


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    # both decks spend most of their time loading the models, so they run side by side
    kit_name, corner = corner_of("plain")
    kit = open_kit(kit_name)
    hand_dir = tmp_path_factory.mktemp("hand")
    process = start_hand_deck(kit, hand_dir)
    try:
        product = product_results(kit, corner, tmp_path_factory.mktemp("product"))
    finally:
        process.wait(timeout=120)
    return product, hand_results(process, hand_dir)


@pytest.mark.parametrize("name", ["fall_delay", "fall_slew", "rise_delay", "rise_slew"])
def test_product_agrees_with_hand_deck(measured, name):
    product, hand = measured
    assert product[name] == pytest.approx(hand[name], rel=0.03)


def test_edges_differ(measured):
    product, hand = measured
    for results in (product, hand):
        # 2.05 in ngspice 45 and 2.0 in the kit's own table at this point
        ratio = results["rise_delay"] / results["fall_delay"]
        assert ratio == pytest.approx(2.05, rel=0.05)
