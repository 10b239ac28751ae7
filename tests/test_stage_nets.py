import itertools

import pytest

from vane_load import netlists
from vane_load.kit import open_kit
from vane_load.liberty import read_liberty
from vane_load.logic import arc_edges
from vane_load.stage import corner_of
from vane_load.stage_nets import StageError, component, evaluate, moving_gate, read_subcircuit, table_key

# moving gate by output pin, None for the related pin; a switching input flips one gate of these stages
EXPECTED = {"inv_8": {"Y": None}, "nand2_1": {"Y": None}, "a2111oi_1": {"Y": None}, "buf_1": {"X": "a_27_47#"},
            "fa_1": {"COUT": "a_76_199#", "SUM": "a_995_47#"}, "xnor3_1": {"X": "a_78_199#"}}

TWO_MOVING = """.subckt twomoving A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

# Y falls through X6 and X7, whose gates A and n2 both flip
BOTH_ON_PATH = """.subckt bothonpath A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A m VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 m n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

NONE_MOVING = """.subckt nonemoving A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def kit_cells(cells=tuple(EXPECTED)):
    kit_name, _ = corner_of("plain")
    kit = open_kit(kit_name)
    names = [kit.cell(cell) for cell in cells]
    _, cells = read_liberty(kit.liberty(), names)
    text = open(kit.spice).read()
    return {name: (cells[name], netlists.subcircuit(text, name, kit.spice)) for name in names}


def test_moving_gate_of_every_arc_state_and_edge():
    checked = 0
    for name, (cell, text) in kit_cells().items():
        _, devices = read_subcircuit(text, name)
        for arc in cell.driven_arcs:
            for edge, setup in arc_edges(cell, arc).items():
                start = 0 if setup.in_edge == "rise" else 1
                for state in setup.states:
                    stage = moving_gate(devices, arc.pin, state, arc.related_pin, start, edge, f"{name} {arc.key}")
                    expected = EXPECTED[name.split("__")[1]][arc.pin] or arc.related_pin
                    assert stage.moving == expected
                    assert stage.internal == (expected != arc.related_pin)

                    # the moving gate goes from rail to rail and no other gate of the stage moves
                    before = evaluate(devices, {**state, arc.related_pin: start})
                    after = evaluate(devices, {**state, arc.related_pin: 1 - start})
                    gates = {device.gate for device in component(devices, arc.pin)}
                    assert {before[stage.moving], after[stage.moving]} == {0, 1}
                    assert [gate for gate in gates if before[gate] != after[gate]] == [stage.moving]
                    checked += 1
    # inv_8 1, nand2_1 2, a2111oi_1 1 + 1 + 3 + 3 + 3, buf_1 1, fa_1 9 arcs and xnor3_1 6 arcs of 2
    # states each, at both edges
    assert checked == 2 * (1 + 2 + 11 + 1 + 18 + 12)


def stages_of(cell, arc_key):
    """Moving gate of every state and edge of one arc, by edge."""
    name = f"sky130_fd_sc_hd__{cell}"
    kit_cell, text = kit_cells([cell])[name]
    _, devices = read_subcircuit(text, name)
    [arc] = [arc for arc in kit_cell.arcs if arc.key == arc_key]
    found = {}
    for edge, setup in arc_edges(kit_cell, arc).items():
        start = 0 if setup.in_edge == "rise" else 1
        found[edge] = [(state, moving_gate(devices, arc.pin, state, arc.related_pin, start, edge, arc_key))
                       for state in setup.states]
    return found


def test_ebufn_4_enable_moves_te_b_on_the_header_and_its_inverse_on_the_footer():
    # Z's stage: pfets X2 X4 X9 X18 (gate a_27_47#, A inverted) from Z to a_320_309#, which the header
    # pfets X11 X12 X15 X16 (gate TE_B) tie to VPWR, and nfets X3 X6 X17 X19 (gate a_27_47#) from Z to
    # a_393_47#, which the footer nfets X0 X5 X7 X10 (gate a_214_47#, TE_B inverted by X1 X8) tie to
    # VGND. A falling TE_B flips TE_B and a_214_47#. With A = 1 Z rises through the header, so Vd is
    # TE_B; with A = 0 Z falls through the footer, so Vd is a_214_47#, rising.
    stages = stages_of("ebufn_4", "TE_B->Z:negative_unate")
    [(state, rise)] = stages["rise"]
    assert state == {"A": 1}
    assert (rise.moving, rise.start, rise.internal) == ("TE_B", 1, False)
    assert rise.held == {"a_27_47#": 0, "a_214_47#": 1}
    [(state, fall)] = stages["fall"]
    assert state == {"A": 0}
    assert (fall.moving, fall.start, fall.internal) == ("a_214_47#", 0, True)
    assert fall.held == {"a_27_47#": 1, "TE_B": 0}


@pytest.mark.parametrize("arc_key, state, moving, internal", [
    ("S->Y:negative_unate", {"A0": 0, "A1": 1}, "S", False),
    ("S->Y:positive_unate", {"A0": 1, "A1": 0}, "a_27_47#", True)])
def test_mux2i_2_s_moves_s_or_its_inverse(arc_key, state, moving, internal):
    # Y's stage: A1 nfets X1 X13 to a_193_47#, footed by X8 X9 (gate S); A0 nfets X2 X6 to a_361_47#,
    # footed by X0 X3 (gate a_27_47#, S inverted by X12 X15); A1 pfets X4 X7 to a_361_297#, headed by
    # X14 X17 (gate a_27_47#); A0 pfets X5 X11 to a_193_297#, headed by X10 X16 (gate S). S flips S
    # and a_27_47#. With A0 = 0 and A1 = 1 Y rises through the A0 pfets and the S header and falls
    # through the A1 nfets and the S footer, so Vd is S. With A0 = 1 and A1 = 0 Y rises through the
    # A1 pfets and the a_27_47# header and falls through the A0 nfets and the a_27_47# footer.
    other = ({"S", "a_27_47#"} - {moving}).pop()
    for edge, found in stages_of("mux2i_2", arc_key).items():
        assert [(side, stage.moving, stage.internal) for side, stage in found] == [(state, moving, internal)]

        # the other one is held at its level after the edge, which is Y's new level in both senses
        assert found[0][1].held[other] == (1 if edge == "rise" else 0)


def test_a2111oi_stage_holds_every_transistor():
    _, text = kit_cells()["sky130_fd_sc_hd__a2111oi_1"]
    _, devices = read_subcircuit(text, "sky130_fd_sc_hd__a2111oi_1")
    assert len(component(devices, "Y")) == 10


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("start, edge, moving, held", [(0, "fall", "A", {"n2": 1}), (1, "rise", "n2", {"A": 0})])
def test_of_two_moving_gates_the_one_on_the_conducting_path_wins(start, edge, moving, held, reverse):
    # A and n2 (A through two inverters) both flip. Y falls through X4 (gate A, first of the two by
    # name) and rises through X5 (gate n2, last), whatever the order of the devices.
    lines = TWO_MOVING.splitlines()
    body = lines[1:-1][::-1] if reverse else lines[1:-1]
    _, devices = read_subcircuit("\n".join([lines[0], *body, lines[-1]]) + "\n", "twomoving")
    stage = moving_gate(devices, "Y", {}, "A", start, edge, "twomoving A->Y")
    assert stage.moving == moving
    assert stage.internal == (moving == "n2")
    assert stage.held == held


def test_two_moving_gates_on_the_path_fail_with_the_arc_named():
    _, devices = read_subcircuit(BOTH_ON_PATH, "bothonpath")
    with pytest.raises(StageError, match=r"bothonpath A->Y.*found A, n2"):
        moving_gate(devices, "Y", {}, "A", 0, "fall", "bothonpath A->Y")


def test_an_output_that_does_not_make_the_edge_fails():
    _, devices = read_subcircuit(TWO_MOVING, "twomoving")
    with pytest.raises(StageError, match=r"twomoving A->Y: the output goes from 1 to 0, which is no rise"):
        moving_gate(devices, "Y", {}, "A", 0, "rise", "twomoving A->Y")


def test_no_moving_gate_fails_with_the_arc_named():
    _, devices = read_subcircuit(NONE_MOVING, "nonemoving")
    with pytest.raises(StageError, match=r"nonemoving A->Y.*found none"):
        moving_gate(devices, "Y", {"B": 1}, "A", 0, "fall", "nonemoving A->Y")


def test_garbled_device_line_fails():
    garbled = NONE_MOVING.replace("X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "X2 Y B")
    with pytest.raises(StageError, match="cannot read device line"):
        read_subcircuit(garbled, "nonemoving")


def test_missing_subcircuit_fails():
    with pytest.raises(StageError, match="subcircuit absent not found"):
        read_subcircuit(NONE_MOVING, "absent")


def test_every_input_state_of_fa_1_sum_has_one_table_key():
    # SUM's stage is the inverter X14 X20 on a_995_47#, which has no other gate
    name = "sky130_fd_sc_hd__fa_1"
    _, text = kit_cells(("fa_1",))[name]
    _, devices = read_subcircuit(text, name)
    keys = {table_key(devices, "SUM", "a_995_47#", dict(zip(("A", "B", "CIN"), levels)))
            for levels in itertools.product((0, 1), repeat=3)}
    assert keys == {("SUM", ("X14", "X20"), "a_995_47#", ())}


def test_a_gate_that_follows_vd_puts_the_pins_in_the_key():
    # n2 is A through two inverters, so sweeping A moves X5's gate as well
    _, devices = read_subcircuit(TWO_MOVING, "twomoving")
    assert table_key(devices, "Y", "n2", {"A": 0}) == ("Y", ("X4", "X5"), "n2", (("A", 0),))
    assert table_key(devices, "Y", "A", {}) == ("Y", ("X4", "X5"), "A", (("n2", 0),), ())


def test_a_transistor_gated_by_the_stage_puts_the_pins_in_the_key():
    loaded = NONE_MOVING.replace(".ends", "X4 n3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends")
    _, devices = read_subcircuit(loaded, "nonemoving")
    assert table_key(devices, "Y", "B", {"A": 1}) == ("Y", ("X2", "X3"), "B", (), (("A", 1),))
    _, devices = read_subcircuit(NONE_MOVING, "nonemoving")
    assert table_key(devices, "Y", "B", {"A": 1}) == ("Y", ("X2", "X3"), "B", ())
