import json

import pytest

from vane_load import liberty
from vane_load.check_grid import CheckGridError, check_grid, grid_name, summary, worst_of
from vane_load.kit import open_kit
from vane_load.writer import WriterError, write_cell

CELL = "sky130_fd_sc_hd__nand2_1"
LIMITS = {"ceff": {"listed_margin_pct": 1.0, "listed_margin_ps": 0.5}}
ROW = "vane-load:grid:plain:sky130_fd_sc_hd__nand2_1"


def middle(table, ratio, ps=-1.0, pct=-2.0):
    return {"interval": 0, "load_interval": 0, "table": table, "index_1": 0.2, "index_2": 0.02, "state": 0,
            "measured": 0.05, "table_value": 0.049, "ps": ps, "pct": pct, "ratio": ratio}


def arc(pin, ratio=0.4, named=()):
    worst = {table: middle(table, ratio if table == "cell_fall" else 0.2) for table in liberty.TABLES}
    return {"pin": "Y", "related_pin": pin, "timing_sense": "negative_unate", "timing_type": "combinational",
            "index_1": [0.01, 1.5], "index_2": [0.0005, 0.17],
            "cell_rise": [[0.02, 0.3], [0.1, 0.5]], "cell_fall": [[0.01, 0.2], [0.05, 0.4]],
            "rise_transition": [[0.02, 0.4], [0.2, 0.6]], "fall_transition": [[0.01, 0.2], [0.15, 0.3]],
            "between": {"middles": 1, "quartered": 0, "worst": worst, "misses": [worst["cell_fall"]] if ratio > 1.0 else [],
                        "named": list(named)},
            "added_points": []}


def measurement(build, arcs):
    path = build / "measure" / "plain" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    pins = {pin: {"capacitance": 0.0023, "rise_capacitance": 0.0024, "fall_capacitance": 0.0022} for pin in "AB"}
    path.write_text(json.dumps({"cell": CELL, "kind": "plain", "kit_liberty": str(open_kit("sky130hd").liberty()),
                                "pins": pins, "arcs": arcs}))
    return path


def run(tmp_path, arcs, rows=()):
    measurement(tmp_path, arcs)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}\n" for row in rows))
    verdicts = check_grid(["nand2_1"], "plain", tmp_path, pending, LIMITS)
    return {verdict["arc"].split("/", 1)[1]: verdict for verdict in verdicts}


def test_arcs_inside_the_bound_pass(tmp_path):
    verdicts = run(tmp_path, [arc("A"), arc("B", ratio=0.999)])
    assert [verdict["status"] for verdict in verdicts.values()] == ["pass", "pass"]
    text, passed = summary(list(verdicts.values()))
    assert passed and text.endswith("check-grid: PASS: 2 arcs and 0 named points hold between grid points, "
                                    "0 listed misses, 0 failed")


def test_a_miss_just_past_the_bound_fails_until_listed(tmp_path):
    verdicts = run(tmp_path, [arc("A"), arc("B", ratio=1.001)])
    assert verdicts["B-Y"]["status"] == "fail"
    assert f"list it as {ROW}/B-Y  worst delay -2.0% (-1.00 ps), transition -2.0% (-1.00 ps)" in \
        verdicts["B-Y"]["reason"]
    assert not summary(list(verdicts.values()))[1]

    listed = run(tmp_path, [arc("A"), arc("B", ratio=1.001)],
                 [f"{ROW}/B-Y  one interval; worst delay -2.0% (-1.00 ps), transition -2.0% (-1.00 ps)"])
    assert listed["B-Y"]["status"] == "listed"


def test_a_listed_arc_that_passes_or_grew_fails(tmp_path):
    row = f"{ROW}/A-Y  one interval; worst delay -2.0% (-1.00 ps), transition -2.0% (-1.00 ps)"
    assert "must be removed" in run(tmp_path, [arc("A"), arc("B")], [row])["A-Y"]["reason"]

    grown = arc("A", ratio=1.5)
    grown["between"]["worst"]["cell_fall"].update(ps=-3.0, pct=-6.0)
    assert "grew" in run(tmp_path, [grown, arc("B")], [row])["A-Y"]["reason"]

    stray = f"{ROW}/C-Y  gone; worst delay -2.0% (-1.00 ps), transition none"
    assert run(tmp_path, [arc("A"), arc("B")], [stray])["C-Y"]["reason"] == \
        "listed in signoff/pending, but no such arc"


def test_a_named_point_is_judged_by_its_own_name(tmp_path):
    named = {"name": "fall_1136ps_1.32fF", **middle("cell_fall", 1.2)}
    verdicts = run(tmp_path, [arc("A", named=[named]), arc("B")])
    assert verdicts["A-Y"]["status"] == "pass"
    case = verdicts["A-Y@fall_1136ps_1.32fF"]
    assert case["status"] == "fail" and case["transition"] is None
    assert "list it as " + ROW + "/A-Y@fall_1136ps_1.32fF  worst delay" in case["reason"]


@pytest.mark.parametrize("order", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_of_each_figure_in_either_order(order):
    entries = [middle("cell_rise", order[0]), middle("cell_fall", order[1]), middle("fall_transition", 0.1)]
    worst = worst_of(entries)
    assert worst["delay"].ratio == 0.8
    assert worst["delay"].edge == ("cell_fall" if order[1] == 0.8 else "cell_rise")
    assert worst["transition"].ratio == 0.1


def test_missing_or_unchecked_measurement_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(CheckGridError, match="nand2_1.json: not found"):
        check_grid(["nand2_1"], "plain", tmp_path, pending, LIMITS)
    unchecked = arc("A")
    del unchecked["between"]
    with pytest.raises(CheckGridError, match="no record between its grid points"):
        run(tmp_path, [unchecked, arc("B")])
    # a record made before the quarter points were simulated
    unquartered = arc("A")
    del unquartered["between"]["quartered"]
    with pytest.raises(CheckGridError, match="no record between its grid points"):
        run(tmp_path, [unquartered, arc("B")])


def test_three_state_and_split_arcs_are_named_apart():
    enable = {"related_pin": "TE_B", "pin": "Z", "timing_sense": "negative_unate", "timing_type": "three_state_enable"}
    disable = {**enable, "timing_sense": "positive_unate", "timing_type": "three_state_disable"}
    data = {"related_pin": "A", "pin": "Z", "timing_sense": "positive_unate", "timing_type": "combinational"}
    arcs = [data, enable, disable]
    assert [grid_name(arc, arcs) for arc in arcs] == ["A-Z", "TE_B-Z~enable", "TE_B-Z~disable"]
    positive = {"related_pin": "S", "pin": "Y", "timing_sense": "positive_unate", "timing_type": "combinational"}
    negative = {**positive, "timing_sense": "negative_unate"}
    assert [grid_name(arc, [positive, negative]) for arc in (positive, negative)] == ["S-Y~pos", "S-Y~neg"]


def test_the_writer_leaves_out_an_arc_that_misses(tmp_path):
    path = measurement(tmp_path, [arc("A"), arc("B", ratio=1.2)])
    text = write_cell(path, tmp_path / "liberty", "sky130hd").read_text()
    assert "/* Left out, past the bound between grid points: B-Y combinational negative_unate */" in text
    assert 'related_pin : "A";' in text and 'related_pin : "B";' not in text
    # the later stages read the arcs left out back from the written file
    assert liberty.left_out_keys(tmp_path / "liberty" / f"{CELL}.lib") == {"B->Y:negative_unate": "combinational"}

    named = {"name": "fall_1136ps_1.32fF", **middle("cell_fall", 1.01)}
    path = measurement(tmp_path, [arc("A", named=[named]), arc("B", ratio=1.2)])
    with pytest.raises(WriterError, match="every arc of output Y misses between grid points"):
        write_cell(path, tmp_path / "liberty", "sky130hd")


def test_arcs_left_out_are_read_back_and_a_garbled_name_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("/* Generated by vane_load/writer.py; do not edit. */\n"
                    "/* Left out, past the bound between grid points: A-SUM combinational negative_unate, "
                    "TE_B-Z three_state_disable positive_unate */\nlibrary (\"x\") {\n}\n")
    assert liberty.left_out_keys(path) == {"A->SUM:negative_unate": "combinational",
                                           "TE_B->Z:positive_unate": "three_state_disable"}
    # a comment after the opening ones is not the writer's
    path.write_text("library (\"x\") {\n/* Left out, past the bound between grid points: A-Y combinational "
                    "negative_unate */\n}\n")
    assert liberty.left_out_keys(path) == {}
    path.write_text("/* Left out, past the bound between grid points: A-SUM negative_unate */\nlibrary (\"x\") {}\n")
    with pytest.raises(liberty.LibertyError, match="garbled arc 'A-SUM negative_unate'"):
        liberty.left_out_keys(path)
    with pytest.raises(liberty.LibertyError, match="file not found"):
        liberty.left_out_keys(tmp_path / "none.lib")
