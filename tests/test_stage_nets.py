import pytest

from vane_load import netlists
from vane_load.characterise import corner_of, input_edge
from vane_load.kit import open_kit
from vane_load.liberty import read_liberty
from vane_load.logic import sensitising_states
from vane_load.stage_nets import StageError, component, evaluate, moving_gate, read_subcircuit

# every arc of the four cells is driven by its related pin, except buf_1's output stage
EXPECTED = {"inv_8": None, "nand2_1": None, "a2111oi_1": None, "buf_1": "a_27_47#"}

TWO_MOVING = """.subckt twomoving A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

NONE_MOVING = """.subckt nonemoving A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def kit_cells():
    kit_name, _ = corner_of("plain")
    kit = open_kit(kit_name)
    names = [kit.cell(cell) for cell in EXPECTED]
    _, cells = read_liberty(kit.liberty(), names)
    text = open(kit.spice).read()
    return {name: (cells[name], netlists.subcircuit(text, name, kit.spice)) for name in names}


def test_moving_gate_of_every_arc_state_and_edge():
    checked = 0
    for name, (cell, text) in kit_cells().items():
        _, devices = read_subcircuit(text, name)
        inputs = [pin.name for pin in cell.inputs]
        for arc in cell.arcs:
            states = sensitising_states(cell.pins[arc.pin].function, arc.related_pin, inputs, arc.timing_sense)
            for state in states:
                for edge in ("rise", "fall"):
                    start = 0 if input_edge(edge, arc.timing_sense) == "rise" else 1
                    stage = moving_gate(devices, arc.pin, state, arc.related_pin, start, f"{name} {arc.key}")
                    expected = EXPECTED[name.split("__")[1]] or arc.related_pin
                    assert stage.moving == expected
                    assert stage.internal == (expected != arc.related_pin)

                    # the moving gate goes from rail to rail and no other gate of the stage moves
                    before = evaluate(devices, {**state, arc.related_pin: start})
                    after = evaluate(devices, {**state, arc.related_pin: 1 - start})
                    gates = {device.gate for device in component(devices, arc.pin)}
                    assert {before[stage.moving], after[stage.moving]} == {0, 1}
                    assert [gate for gate in gates if before[gate] != after[gate]] == [stage.moving]
                    checked += 1
    # inv_8 1, nand2_1 2, a2111oi_1 1 + 1 + 3 + 3 + 3 and buf_1 1 states, both edges
    assert checked == 2 * (1 + 2 + 11 + 1)


def test_a2111oi_stage_holds_every_transistor():
    _, text = kit_cells()["sky130_fd_sc_hd__a2111oi_1"]
    _, devices = read_subcircuit(text, "sky130_fd_sc_hd__a2111oi_1")
    assert len(component(devices, "Y")) == 10


def test_two_moving_gates_fail_with_the_arc_named():
    _, devices = read_subcircuit(TWO_MOVING, "twomoving")
    with pytest.raises(StageError, match=r"twomoving A->Y.*found A, n2"):
        moving_gate(devices, "Y", {}, "A", 0, "twomoving A->Y")


def test_no_moving_gate_fails_with_the_arc_named():
    _, devices = read_subcircuit(NONE_MOVING, "nonemoving")
    with pytest.raises(StageError, match=r"nonemoving A->Y.*found none"):
        moving_gate(devices, "Y", {"B": 1}, "A", 0, "nonemoving A->Y")


def test_garbled_device_line_fails():
    garbled = NONE_MOVING.replace("X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "X2 Y B")
    with pytest.raises(StageError, match="cannot read device line"):
        read_subcircuit(garbled, "nonemoving")


def test_missing_subcircuit_fails():
    with pytest.raises(StageError, match="subcircuit absent not found"):
        read_subcircuit(NONE_MOVING, "absent")
