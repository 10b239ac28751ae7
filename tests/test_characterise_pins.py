"""Measuring some related pins of a measured cell: what is replaced, what is kept, and what fails."""

import json

import pytest

from vane_load import liberty
from vane_load.characterise import CharacteriseError, characterise, measured_before, merged
from vane_load.kit import open_kit

CELL = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit_cell():
    kit = open_kit("sky130hd")
    _, cells = liberty.read_liberty(kit.liberty(), [CELL])
    return cells[CELL]


def arc(related_pin, delay):
    return {"pin": "Y", "related_pin": related_pin, "timing_type": "combinational",
            "timing_sense": "negative_unate", "cell_rise": [[delay]]}


def measurement(delay_a, delay_b, cap_a, cap_b):
    return {"cell": CELL, "kind": "plain", "pins": {"A": {"capacitance": cap_a}, "B": {"capacitance": cap_b},
                                                    "Y": {}},
            "arcs": [arc("A", delay_a), arc("B", delay_b)]}


def test_merged_replaces_only_the_pins_measured():
    before = measurement(0.031, 0.042, 0.0023, 0.0024)
    fresh = {"pins": {"B": {"capacitance": 0.0031}}, "arcs": [arc("B", 0.057)]}
    after = merged(before, fresh, ["B"])
    assert [entry["cell_rise"] for entry in after["arcs"]] == [[[0.031]], [[0.057]]]
    assert after["pins"]["A"] == {"capacitance": 0.0023}
    assert after["pins"]["B"] == {"capacitance": 0.0031}
    assert after["measured_pins"] == ["B"]

    # the other pin, in the other order of the file
    before["arcs"].reverse()
    fresh = {"pins": {"A": {"capacitance": 0.0019}}, "arcs": [arc("A", 0.025)]}
    after = merged(before, fresh, ["A"])
    assert [(entry["related_pin"], entry["cell_rise"]) for entry in after["arcs"]] == [("B", [[0.042]]),
                                                                                        ("A", [[0.025]])]
    assert after["pins"]["B"] == {"capacitance": 0.0024}


def test_the_measurement_before_must_exist_and_read(tmp_path, kit_cell):
    path = tmp_path / f"{CELL}.json"
    with pytest.raises(CharacteriseError, match=r"nand2_1\.json: not found"):
        measured_before(path, ["A"], kit_cell)
    path.write_text('{"arcs": [')
    with pytest.raises(CharacteriseError, match="garbled measurement"):
        measured_before(path, ["A"], kit_cell)
    path.write_text(json.dumps({"pins": {}, "arcs": [arc("A", 0.03)]}))
    with pytest.raises(CharacteriseError, match="arcs differ from the kit's"):
        measured_before(path, ["A"], kit_cell)
    path.write_text(json.dumps(measurement(0.031, 0.042, 0.0023, 0.0024)))
    assert measured_before(path, ["A"], kit_cell)["arcs"][1]["related_pin"] == "B"


def test_a_pin_without_an_arc_fails(tmp_path, kit_cell):
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(measurement(0.031, 0.042, 0.0023, 0.0024)))
    with pytest.raises(CharacteriseError, match="no arc is related to pin C"):
        measured_before(path, ["A", "C"], kit_cell)


def test_pins_go_with_one_cell_only(tmp_path):
    with pytest.raises(CharacteriseError, match="on one cell, not 2"):
        characterise(["nand2_1", "inv_8"], build=tmp_path, pins=["A"])
    with pytest.raises(CharacteriseError, match="not found; measuring pins A alone"):
        characterise(["nand2_1"], build=tmp_path, pins=["A"])
