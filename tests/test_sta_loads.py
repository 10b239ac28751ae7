"""The OpenSTA stage's designs, and the trees the moment check compares OpenSTA's pi with."""

import pytest

from vane_load.check_wire import net_trees
from vane_load.loads import FANOUT_NET, PiLoad, RECEIVER
from vane_load.rctree import read_magic
from vane_load.sta_loads import design_of
from vane_load.stage import open_stage

TREE = read_magic(FANOUT_NET)


@pytest.fixture(scope="module")
def stage():
    return open_stage(["mux2i_2", "ebufn_4", RECEIVER], "plain")


def loads_of(cell):
    held_out = PiLoad("h0", "held_out", 0.05, 0.002, 0.4, 0.008)
    fanout = PiLoad("f0", "fanout", 0.02, 0.011, 0.26, 0.065)
    return {arc.key: [held_out, fanout] for arc in cell.driven_arcs}


def test_one_driver_per_arc_and_load_with_its_side_inputs_tied(stage):
    cell = stage.kit_cells["sky130_fd_sc_hd__mux2i_2"]
    design, meaning = design_of(stage, cell.name, loads_of(cell), ["ours.lib"], TREE)
    drivers = [entry for entry in design.instances if entry[1] == cell.name]
    receivers = [entry for entry in design.instances if entry[1] == RECEIVER]
    assert len(drivers) == 2 * len(cell.driven_arcs)
    assert len(receivers) == 5 * len(cell.driven_arcs)
    assert len(design.inputs) == len(drivers) and len(design.outputs) == len(cell.driven_arcs)
    # S to Y in the positive sense needs A0 = 1 and A1 = 0, and keeps that sense in OpenSTA
    index = [arc.key for arc in cell.driven_arcs].index("S->Y:positive_unate")
    pins = dict(next(entry for entry in drivers if entry[0] == f"d_a{index}_h0")[2])
    assert pins == {"A0": "1'b1", "A1": "1'b0", "S": f"i_a{index}_h0", "Y": f"o_a{index}_h0"}
    arc = next(arc for arc in design.arcs if arc.net == f"o_a{index}_h0")
    assert arc.sense == "positive_unate" and arc.slew == 0.05
    assert meaning[f"w_a{index}_f0"] == ("S->Y:positive_unate", "f0")
    net = next(net for net in design.nets if net.name == f"w_a{index}_f0")
    assert sorted(net.loads.values()) == [f"r_a{index}_f0_r{k}:A" for k in range(1, 6)]


def test_an_arc_that_our_liberty_leaves_out_is_not_timed_with_it(stage):
    cell = stage.kit_cells["sky130_fd_sc_hd__mux2i_2"]
    keys = [arc.key for arc in cell.driven_arcs]
    design, meaning = design_of(stage, cell.name, loads_of(cell), ["ours.lib"], TREE, ["S->Y:positive_unate"])
    index = keys.index("S->Y:positive_unate")
    assert {key for key, _ in meaning.values()} == set(keys) - {"S->Y:positive_unate"}
    assert not [entry for entry in design.instances if entry[0].startswith(f"d_a{index}_")]
    # the other arcs keep their names
    other = keys.index("A0->Y:negative_unate")
    assert meaning[f"w_a{other}_f0"] == ("A0->Y:negative_unate", "f0")


def test_the_pi_load_net_ends_in_its_output_port(stage):
    cell = stage.kit_cells["sky130_fd_sc_hd__mux2i_2"]
    design, _ = design_of(stage, cell.name, loads_of(cell), ["ours.lib"], TREE)
    net = next(net for net in design.nets if net.name == "o_a0_h0")
    assert list(net.loads.values()) == ["o_a0_h0"]
    # C1 2 fF, R 400 ohm, C2 8 fF in the library's pF and kohm
    assert net.tree.pi() == pytest.approx((2e-15, 400.0, 8e-15), rel=1e-9)


def test_the_moment_check_adds_the_pins_opensta_adds(stage):
    cell = stage.kit_cells["sky130_fd_sc_hd__ebufn_4"]
    own = {arc.key: (5e-15 if arc.pin == "Z" else 0.0) for arc in cell.driven_arcs}
    trees, meaning = net_trees(stage, cell.name, loads_of(cell), TREE, 2e-15, own)
    assert meaning["w_a0_f0"] == (cell.driven_arcs[0].key, "f0")
    assert trees["o_a0_h0"].total_capacitance == pytest.approx(10e-15 + 5e-15, rel=1e-9)
    assert trees["w_a0_f0"].total_capacitance == pytest.approx(TREE.total_capacitance + 5 * 2e-15 + 5e-15,
                                                               rel=1e-9)
    assert trees["w_a0_f0"].capacitance[TREE.root] == pytest.approx(TREE.capacitance[TREE.root] + 5e-15, rel=1e-9)
