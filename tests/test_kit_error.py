"""Our tables against the kit's: entries, medians and worsts against hand figures, and the report's
inputs."""

import json

import pytest

from vane_load import liberty
from vane_load.extracted_report import ExtractedReportError, gate_median, signoff_figure, worst_ps
from vane_load.kit_error import Entry, KitErrorError, entries, median

# the kit's table: unequal spacing on both axes, and no single bilinear plane fits the values
KIT = liberty.Table([0.1, 0.3, 0.8], [1.0, 2.0, 4.0, 8.0], [[1.0, 2.0, 4.5, 7.0],
                                                           [1.5, 3.5, 5.0, 9.5],
                                                           [2.5, 4.0, 8.0, 12.0]])


def cell(name, tables, timing_type="combinational"):
    arc = liberty.Arc(name, "Y", "A", timing_type, "negative_unate", None, tables)
    return liberty.Cell(name, 1.0, {}, [arc])


def test_entries_against_hand_lookups():
    # our grid is off the kit's in both axes and reaches its last interval
    ours = liberty.Table([0.15, 0.5], [1.5, 6.0], [[2.0, 5.0], [4.0, 10.0]])
    found = entries(cell("c", {"cell_rise": ours}), cell("c", {"cell_rise": KIT, "rise_transition": KIT}), "ours")
    assert [(entry.i, entry.j) for entry in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    # (0.15, 1.5): u = 0.25, v = 0.5 -> 0.375 * 1.0 + 0.125 * 1.5 + 0.375 * 2.0 + 0.125 * 3.5 = 1.75
    # (0.5, 6.0), last interval of both axes: u = 0.4, v = 0.5 -> 0.3 * 5.0 + 0.2 * 8.0 + 0.3 * 9.5 + 0.2 * 12.0
    #   = 8.35
    assert found[0].kit == pytest.approx(1.75)
    assert found[3].kit == pytest.approx(8.35)
    # (kit - ours) / |ours|: the kit reads 12.5% under ours at the first entry and 16.5% under at the last
    assert found[0].error == pytest.approx((1.75 - 2.0) / 2.0)
    assert found[3].error == pytest.approx((8.35 - 10.0) / 10.0)
    assert all(entry.figure == "delay" for entry in found)


def test_an_arc_keeps_its_sense_when_our_liberty_leaves_its_twin_out():
    ours = liberty.Table([0.15, 0.5], [1.5, 6.0], [[2.0, 5.0], [4.0, 10.0]])
    kit_arcs = [liberty.Arc("fa", "SUM", "A", "combinational", sense, None, {"cell_rise": KIT})
                for sense in ("positive_unate", "negative_unate")]
    our_arc = liberty.Arc("fa", "SUM", "A", "combinational", "positive_unate", None, {"cell_rise": ours})
    found = entries(liberty.Cell("fa", 1.0, {}, [our_arc]), liberty.Cell("fa", 1.0, {}, kit_arcs), "ours")
    assert {entry.arc for entry in found} == {"A-SUM~pos"}


def test_negative_delay_takes_its_magnitude():
    entry = Entry("c", "A-Y", "combinational", "cell_fall", 0, 0, -2.0, 1.0, False)
    assert entry.error == pytest.approx(1.5)


def test_zero_entry_fails():
    ours = liberty.Table([0.15, 0.5], [1.5, 6.0], [[0.0, 5.0], [4.0, 10.0]])
    with pytest.raises(KitErrorError, match=r"cell_rise\[0\]\[0\] is 0"):
        entries(cell("c", {"cell_rise": ours}), cell("c", {"cell_rise": KIT}), "ours")


def test_arc_the_kit_lacks_fails():
    ours = liberty.Table([0.15, 0.5], [1.5, 6.0], [[2.0, 5.0], [4.0, 10.0]])
    with pytest.raises(KitErrorError, match="has no arc in the kit's Liberty"):
        entries(cell("c", {"cell_rise": ours}), cell("c", {"cell_rise": KIT}, "three_state_enable"), "ours")
    with pytest.raises(KitErrorError, match="the kit's arc has none"):
        entries(cell("c", {"cell_fall": ours}), cell("c", {"cell_rise": KIT}), "ours")


def test_median():
    assert median([0.3, -0.1, 0.2]) == pytest.approx(0.2)
    with pytest.raises(KitErrorError, match="no entry"):
        median([])


def test_gate_median_divides_by_the_kit_and_leaves_out_disable_arcs():
    found = [Entry("c", "A-Y", "combinational", "cell_rise", 0, 0, 10.0, 12.0, False),
             Entry("c", "A-Y", "combinational", "cell_fall", 0, 1, 10.0, 8.0, False),
             Entry("c", "A-Y", "three_state_enable", "cell_fall", 0, 2, 10.0, 5.0, False),
             Entry("c", "TE_B-Z", "three_state_disable", "cell_rise", 0, 0, 10.0, 100.0, False)]
    # |kit - ours| / |kit|: 2/12, 2/8 and 5/5; their median is 0.25
    assert gate_median(found) == pytest.approx(0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_time_in_either_order(order):
    found = [Entry("c", "A-Y", "combinational", "cell_rise", 0, 0, 0.010, 0.012, False),
             Entry("c", "A-Y", "combinational", "cell_rise", 0, 1, 0.100, 0.095, False)][::order]
    # 2 ps at +20% against 5 ps at -5%, in ns
    assert worst_ps(found, 1000.0) == "-5.0 ps (-5.0%)"


def test_signoff_figure_read_and_refused(tmp_path):
    folder = tmp_path / "signoff" / "extracted"
    with pytest.raises(ExtractedReportError, match="report.json: not found"):
        signoff_figure("extracted", tmp_path)
    folder.mkdir(parents=True)
    report = folder / "report.json"
    report.write_text(json.dumps({"verdict": "SIGNOFF OPEN", "figures": {
        "kit_median_error_tt_extracted_pct": {"value": 4.25, "recorded": False, "scale": None}}}))
    assert signoff_figure("extracted", tmp_path) == (4.25, "SIGNOFF OPEN")
    report.write_text(json.dumps({"verdict": "SIGNOFF OPEN", "figures": {}}))
    with pytest.raises(ExtractedReportError, match="no kit_median_error_tt_extracted_pct"):
        signoff_figure("extracted", tmp_path)
    report.write_text("{garbled")
    with pytest.raises(ExtractedReportError, match="no kit_median_error_tt_extracted_pct"):
        signoff_figure("extracted", tmp_path)
