import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vane_load import ROOT, liberty, runner, spec
from vane_load.characterise import (CharacteriseError, OutputCapacitanceWriter, disabled_states, floored_loads,
                                    output_capacitance_decks, output_capacitances, plan_arcs)
from vane_load.decks import DeckError, DeckWriter
from vane_load.kit import open_kit
from vane_load.models import reduced_for
from vane_load.logic import FunctionError
from vane_load.stage import corner_of, open_stage, unit_scale

CELL = "sky130_fd_sc_hd__ebufn_4"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return open_kit(corner_of("plain")[0])


@pytest.fixture(scope="module")
def kit_library(kit):
    header, cells = liberty.read_liberty(kit.liberty(), [CELL])
    return header, cells[CELL]


@pytest.fixture(scope="module")
def kit_cell(kit_library):
    return kit_library[1]


def written(kind):
    header, cells = liberty.read_liberty(ROOT / "liberty" / kind / f"{CELL}.lib", [CELL])
    return header, cells[CELL]


@pytest.fixture(scope="module")
def extracted_netlist(tmp_path_factory):
    netlist, _ = open_stage([CELL], "extracted").netlist(CELL, "extracted", tmp_path_factory.mktemp("extracted"))
    return netlist


def netlist_of(kind, extracted_netlist):
    return extracted_netlist if kind == "extracted" else None


def case_deck(name, kind):
    return CASES / (f"{name}.sp" if kind == "plain" else f"{name}_{kind}.sp")


def within_table_bound(value, reference):
    limits = spec.limits()
    bound = max(spec.value(limits, "table", "error_pct") / 100 * abs(reference),
                spec.value(limits, "table", "floor_ps") * 1e-12)
    return abs(value - reference) <= bound


# hand decks

def start_hand_deck(kit, run_dir, deck, zcap=None, netlist=None):
    """Start a committed deck on ebufn_4's subcircuit, the kit's own or the one in the file
    `netlist`; the caller waits.

    `zcap` (farads) replaces the deck's Z capacitance with the written Liberty's figure.
    """
    spice = Path(netlist).read_text() if netlist else kit.spice.read_text()
    match = re.search(r"^\.subckt " + CELL + r"\s.*?^\.ends", spice, re.M | re.S | re.I)
    assert match, f"{netlist or kit.spice}: no subcircuit {CELL}"
    (run_dir / "ebufn_4.spice").write_text(match.group(0) + "\n")

    # the deck names the kit under /opt/pdk
    text = deck.read_text().replace("/opt/pdk/", f"{kit.pdk_root}/")

    # and reads the reduced model section, which tests/test_models.py holds equal to the kit's
    library = f'"{reduced_for(kit, "tt", run_dir)}"'
    assert text.count(f'"{kit.models}"') == 1, deck
    text = text.replace(f'"{kit.models}"', library)
    if zcap is not None:
        text, count = re.subn(r"\bzcap=\S+", f"zcap={zcap:.6e}", text)
        assert count == 1, deck
    (run_dir / deck.name).write_text(text)
    with (run_dir / deck.with_suffix(".log").name).open("w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))


def hand_log(process, run_dir, deck):
    assert process.returncode == 0
    return (run_dir / deck.with_suffix(".log").name).read_text()


def hand_measures(log, names):
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    assert all(name in found for name in names), log
    return {name: float(found[name]) for name in names}


def deck_point(deck, header, table):
    """Grid position (i, j) of the deck's own slew and index in a written table."""
    match = re.search(r"^\.param vdd=\S+ slew=(\S+)n index=(\S+)f ", deck.read_text(), re.M)
    assert match, deck
    time_scale = unit_scale(header.time_unit, "s")
    cap_scale = header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f")
    i = grid_position(table.index_1, time_scale, float(match[1]) * 1e-9)
    j = grid_position(table.index_2, cap_scale, float(match[2]) * 1e-15)
    return i, j


def grid_position(axis, scale, value):
    [position] = np.flatnonzero(np.isclose(np.asarray(axis) * scale, value, rtol=1e-5, atol=0))
    assert 0 < position < len(axis) - 1, f"{value:g} is not an interior point of {list(axis)}"
    return position


def run_point_deck(kit, written, run_dir, deck, timing_type, names, netlist=None):
    """Hand figures of a point deck, the written arc, its grid position and the time unit."""
    header, cell = written
    [arc] = [arc for arc in cell.arcs if arc.timing_type == timing_type]
    i, j = deck_point(deck, header, arc.tables["cell_rise"])
    cap_scale = header.capacitance_unit[0] * unit_scale(header.capacitance_unit[1], "f")
    process = start_hand_deck(kit, run_dir, deck, cell.pins["Z"].capacitance * cap_scale, netlist)
    process.wait(timeout=300)
    hand = hand_measures(hand_log(process, run_dir, deck), names)
    return hand, arc, (i, j), unit_scale(header.time_unit, "s")


# Z capacitance

def product_z_capacitance(build, kind="plain"):
    stage = open_stage([CELL], kind)
    kit_cell = stage.kit_cells[CELL]
    netlist, port_order = stage.netlist(CELL, kind, build)
    decks = output_capacitance_decks(CELL, kit_cell, plan_arcs(CELL, kit_cell),
                                     OutputCapacitanceWriter(*stage.writer.settings), netlist, port_order,
                                     build / "runs")
    results = runner.run_decks(decks, build / "runs", build / "cache", workers=1)
    pins = output_capacitances(kit_cell, decks, results, stage.corner.vdd, stage.writer.cap_scale)
    return pins["Z"], stage.writer.cap_scale, netlist


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_z_capacitance_agrees_with_ac_sweep(kit, tmp_path_factory, kind):
    # the product's netlist first, so that the extracted kind's hand deck reads Magic's netlist too
    product_dir = tmp_path_factory.mktemp("product")
    if kind == "extracted":
        netlist, _ = open_stage([CELL], kind).netlist(CELL, kind, product_dir)
    else:
        netlist = None
    deck = CASES / "ebufn_4_z_ac.sp"
    hand_dir = tmp_path_factory.mktemp("hand")
    process = start_hand_deck(kit, hand_dir, deck, netlist=netlist)
    try:
        product, cap_scale, _ = product_z_capacitance(product_dir, kind)
    finally:
        process.wait(timeout=300)
    rows = re.findall(r"^CAP (\S+) (\S+) (\S+)", hand_log(process, hand_dir, deck), re.M)
    assert len(rows) == 2 * 19

    # charge over swing is the mean of C(V) over the swing
    ac = {}
    for level in sorted({row[0] for row in rows}):
        bias, capacitance = np.array([(float(row[1]), float(row[2])) for row in rows if row[0] == level]).T
        ac[int(float(level) > 0)] = np.trapezoid(capacitance, bias) / (bias[-1] - bias[0]) / cap_scale

    # the transient's rise and fall differ by up to 10% in one state, so their mean is compared
    for entry in product["by_state"]:
        assert entry["state"]["TE_B"] == 1
        mean = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        assert mean == pytest.approx(ac[entry["state"]["A"]], rel=0.05), entry
    assert product["capacitance"] == pytest.approx(np.mean(list(ac.values())), rel=0.05)


# disable and A to Z points

@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_disable_point_agrees_with_second_simulation(kit, extracted_netlist, tmp_path, kind):
    names = ["rise_delay", "fall_delay"]
    hand, arc, (i, j), time_scale = run_point_deck(kit, written(kind), tmp_path, case_deck("ebufn_4_disable", kind),
                                                   "three_state_disable", names, netlist_of(kind, extracted_netlist))
    for edge in liberty.EDGES:
        table = arc.tables[f"cell_{edge}"].values[i, j] * time_scale
        assert within_table_bound(table, hand[f"{edge}_delay"]), (edge, table, hand[f"{edge}_delay"])


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_a_to_z_point_counts_total_net_capacitance(kit, extracted_netlist, tmp_path, kind):
    names = ["rise_delay", "fall_delay", "whole_rise_delay", "whole_fall_delay"]
    hand, arc, (i, j), time_scale = run_point_deck(kit, written(kind), tmp_path, case_deck("ebufn_4_a_z", kind),
                                                   "combinational", names, netlist_of(kind, extracted_netlist))
    print(kind, {name: f"{value * 1e12:.1f} ps" for name, value in hand.items()},
          {edge: f"{arc.tables[f'cell_{edge}'].values[i, j] * time_scale * 1e12:.1f} ps" for edge in liberty.EDGES})
    floor = spec.value(spec.limits(), "table", "floor_ps") * 1e-12
    for edge in liberty.EDGES:
        table = arc.tables[f"cell_{edge}"].values[i, j] * time_scale
        assert within_table_bound(table, hand[f"{edge}_delay"]), (edge, table, hand[f"{edge}_delay"])

        # Loading with the whole index counts Z twice. The fall shift alone stays inside the table
        # bound at this point, so the rise edge is the one that tells the two conventions apart.
        shift = hand[f"whole_{edge}_delay"] - hand[f"{edge}_delay"]
        assert shift > floor, (edge, shift)


# checks without ngspice

def test_disabled_states_hold_te_b_high(kit_cell):
    assert disabled_states(kit_cell, kit_cell.pins["Z"]) == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


def test_three_state_never_true_fails(kit_cell):
    plans = plan_arcs(CELL, kit_cell)
    never = dataclasses.replace(kit_cell.pins["Z"], three_state="(TE_B&!TE_B)")
    cell = dataclasses.replace(kit_cell, pins={**kit_cell.pins, "Z": never})
    assert disabled_states(cell, never) == []
    with pytest.raises(CharacteriseError, match="never true"):
        output_capacitance_decks(CELL, cell, plans, None, None, None, None)


def test_garbled_three_state_fails(kit_cell):
    with pytest.raises(FunctionError):
        disabled_states(kit_cell, dataclasses.replace(kit_cell.pins["Z"], three_state="(TE_B"))


def test_z_capacitance_from_charges(kit_cell):
    deck = runner.Deck(f"{CELL}.Z.capacitance", "", {})
    charges = {"cap.s0.rise": [-9.0e-15], "cap.s0.fall": [9.0e-15], "cap.s1.rise": [-10.8e-15],
               "cap.s1.fall": [10.8e-15]}
    [z] = output_capacitances(kit_cell, [deck], {deck.name: charges}, 1.8, 1e-12).values()
    assert [entry["rise_capacitance"] for entry in z["by_state"]] == pytest.approx([0.005, 0.006])
    assert z["capacitance"] == pytest.approx(0.0055)

    del charges["cap.s1.fall"]
    with pytest.raises(CharacteriseError, match="no result for cap.s1.fall"):
        output_capacitances(kit_cell, [deck], {deck.name: charges}, 1.8, 1e-12)


def test_load_index_at_z_capacitance_fails(kit, kit_library):
    header, kit_cell = kit_library
    writer = DeckWriter(header, corner_of("plain")[1], kit.models, 1e-9, 1e-12)
    [plan] = [plan for plan in plan_arcs(CELL, kit_cell) if plan.arc.timing_type == "three_state_disable"]
    state = plan.edges["rise"].states[0]
    with pytest.raises(DeckError, match="not above"):
        writer.point("x", plan, "rise", state, plan.slews[0], 0.005, ["A", "TE_B"], offset=0.005, floating=True)


# the load grid of Z

def test_load_grid_starts_at_the_kits_outside_load(kit_cell):
    [plan] = [plan for plan in plan_arcs(CELL, kit_cell) if plan.arc.timing_type == "combinational"]
    index = plan.arc.tables["cell_rise"].index_2
    kit_capacitance = kit_cell.pins["Z"].capacitance
    outside = index[0] - kit_capacitance
    assert outside == pytest.approx(0.0005, rel=1e-3)
    # a Z lighter than the kit's keeps the kit's range, and one just heavier starts past it
    assert floored_loads(CELL, kit_cell, plan, kit_capacitance - 1e-7) == plan.loads
    heavier = floored_loads(CELL, kit_cell, plan, kit_capacitance + 1e-6)
    assert heavier[0] == pytest.approx(index[0] + 1e-6, rel=1e-5) and heavier[0] > plan.loads[0]
    assert heavier[-1] == plan.loads[-1]
    # the extracted Z
    assert floored_loads(CELL, kit_cell, plan, 0.0087429)[0] == pytest.approx(0.0092428, rel=1e-5)


def test_load_grid_needs_the_kits_capacitance_below_its_first_index(kit_cell):
    [plan] = [plan for plan in plan_arcs(CELL, kit_cell) if plan.arc.timing_type == "combinational"]
    index = plan.arc.tables["cell_rise"].index_2
    for capacitance, message in ((None, "has no capacitance"), (index[0], "is not above")):
        pin = dataclasses.replace(kit_cell.pins["Z"], capacitance=capacitance)
        cell = dataclasses.replace(kit_cell, pins={**kit_cell.pins, "Z": pin})
        with pytest.raises(CharacteriseError, match=message):
            floored_loads(CELL, cell, plan, 0.005)
