import json

import pytest

from vane_load import spec
from vane_load.check import (FIGURES, CheckError, Error, arc_errors, bounds_of, grew, judge, point_error, read_listed,
                             row_prefix, worst)

LIMITS = spec.limits()
PCT = LIMITS["ceff"]["near_pct"]
FLOOR = LIMITS["ceff"]["near_floor_ps"]


def error(ratio, pct=1.0, ps=1.0):
    return Error(pct, ps, ratio, "h0", "rise")


@pytest.mark.parametrize("predicted, direct, passes", [
    (0.10499, 0.100, True),     # 4.99% of 100 ps
    (0.10501, 0.100, False),    # 5.01%
    (0.09499, 0.100, False),    # -5.01%
    (0.02199, 0.020, True),     # 1.99 ps where 5% is 1 ps
    (0.02201, 0.020, False),    # 2.01 ps
])
def test_bound(predicted, direct, passes):
    assert (point_error(predicted, direct, 1000.0, PCT, FLOOR, "h0", "rise").ratio <= 1.0) == passes


def test_error_sign_and_units():
    found = point_error(0.09, 0.10, 1000.0, PCT, FLOOR, "h0", "fall")
    assert found.pct == pytest.approx(-10.0)
    assert found.ps == pytest.approx(-10.0)
    assert found.ratio == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_in_both_orders(order):
    assert worst([error(ratio) for ratio in order]).ratio == 1.5


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError):
        worst([])


@pytest.mark.parametrize("pct, ps, grows", [
    (-21.01, -5.51, True),     # past both margins (1.0 point and 0.5 ps)
    (-20.99, -5.51, False),    # within the percentage margin
    (-21.01, -5.49, False),    # within the time margin
    (19.0, 4.0, False),        # smaller than recorded, other sign
])
def test_growth_margin(pct, ps, grows):
    assert grew(Error(pct, ps, 3.0, "h0", "rise"), -20.0, -5.0, 1.0, 0.5) == grows


def figures(**changed):
    values = {figure: error(0.5) for figure in FIGURES}
    values.update(changed)
    return values


PREFIX = "vane-load:ceff:plain:"
RECORDED = {"near_delay_pct": 3.0, "near_delay_ps": 1.0, "near_slew_pct": -30.0, "near_slew_ps": -8.0,
            "far_delay_pct": 1.0, "far_delay_ps": 1.0, "far_slew_pct": 1.0, "far_slew_ps": 1.0, "missing": 0}


def test_judge():
    within = figures(near_delay=error(0.9), near_slew=error(0.8))
    miss = figures(near_delay=error(0.9), near_slew=Error(-30.0, -8.0, 4.0, "h1", "fall"))
    assert judge("c/A-Y", within, [], None, LIMITS, PREFIX)[0] == "pass"
    status, reason = judge("c/A-Y", miss, [], None, LIMITS, PREFIX, 1600.0)
    assert status == "fail" and ("from R = 1600 ohm up; worst near delay +1.0% (+1.00 ps), near slew -30.0% "
                                 "(-8.00 ps), far delay +1.0% (+1.00 ps), far slew +1.0% (+1.00 ps)") in reason
    assert judge("c/A-Y", miss, [], RECORDED, LIMITS, PREFIX)[0] == "listed"
    assert judge("c/A-Y", within, [], RECORDED, LIMITS, PREFIX)[0] == "fail"
    grown = {**miss, "near_slew": Error(-31.5, -8.6, 4.3, "h1", "fall")}
    assert judge("c/A-Y", grown, [], RECORDED, LIMITS, PREFIX)[0] == "fail"
    assert judge("c/A-Y", within, ["h2 rise: did not converge"], None, LIMITS, PREFIX)[0] == "fail"


def test_judge_far_end():
    far_miss = figures(far_delay=Error(12.0, 3.0, 1.2, "h3", "fall"))
    assert judge("c/A-Y", far_miss, [], None, LIMITS, PREFIX)[0] == "fail"
    recorded = {**RECORDED, "far_delay_pct": 12.0, "far_delay_ps": 3.0}
    assert judge("c/A-Y", far_miss, [], recorded, LIMITS, PREFIX)[0] == "listed"
    grown = figures(far_delay=Error(13.1, 3.6, 1.31, "h3", "fall"))
    assert judge("c/A-Y", grown, [], recorded, LIMITS, PREFIX) == (
        "fail", "far_delay grew to +13.1% (+3.60 ps) from the recorded +12.0% (+3.00 ps)")


def test_judge_counts_points_without_a_value():
    recorded = {**RECORDED, "missing": 2}
    miss = figures(near_slew=Error(-30.0, -8.0, 4.0, "h1", "fall"))
    two = ["h0 rise: leaves the driver table", "h3 rise: leaves the driver table"]
    assert judge("c/A-Y", miss, two, recorded, LIMITS, PREFIX)[0] == "listed"
    status, reason = judge("c/A-Y", miss, two + ["h6 rise: leaves the driver table"], recorded, LIMITS, PREFIX)
    assert status == "fail" and reason.startswith("gives no value on 3 points, 2 recorded")
    assert "no value on 2 of 24 held-out points (first h0 rise: leaves the driver table)" in \
        judge("c/A-Y", miss, two, None, LIMITS, PREFIX, None, 24)[1]


def test_far_end_bound_has_no_floor():
    bounds = bounds_of(LIMITS)
    assert bounds["far_delay"] == (LIMITS["ceff"]["far_path_pct"], 0.0)
    assert point_error(0.01101, 0.010, 1000.0, *bounds["far_delay"], "h0", "rise").ratio > 1.0
    assert point_error(0.01099, 0.010, 1000.0, *bounds["far_delay"], "h0", "rise").ratio <= 1.0
    assert bounds["near_slew"] == (PCT, FLOOR)


def test_arc_errors_take_the_worst_edge_and_report_missing_values():
    def edge(delay, slew):
        return {"near_delay": delay, "near_slew": slew, "far_delay": delay, "far_slew": slew}

    direct = {"h0": {"rise": edge(0.1, 0.1), "fall": edge(0.05, 0.2)},
              "h1": {"rise": edge(0.1, 0.1), "fall": edge(0.1, 0.1)}}
    predicted = {"h0": {"load": {"r": 0.8},
                        "rise": {"ours": {"m": edge(0.102, 0.13)}},
                        "fall": {"ours": {"m": {"failure": "did not converge"}}}},
                 "h1": {"load": {"r": 0.4},
                        "rise": {"ours": {"m": edge(0.1, 0.1)}},
                        "fall": {"ours": {"m": {**edge(0.1, 0.1), "far_slew": None,
                                                "far_failure": "no far crossing"}}}}}
    errors, missing, miss_r = arc_errors(direct, predicted, "m", 1000.0, bounds_of(LIMITS), "test")
    assert errors["near_slew"].pct == pytest.approx(30.0) and errors["near_slew"].edge == "rise"
    assert errors["far_slew"].pct == pytest.approx(30.0)
    assert missing == ["h0 fall: did not converge", "h1 fall: no far slew, no far crossing"]
    assert miss_r == 0.8


def test_read_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("vane-load:stage:x  not built\n"
                       "vane-load:ceff:plain:cell/A-Y  no value on 4 of 24 held-out points (first h0 rise: x); "
                       "worst near delay +3.2% (+1.10 ps), near slew -45.1% (-20.30 ps), far delay +58.1% "
                       "(+20.95 ps), far slew +11.1% (+3.99 ps)\n")
    assert read_listed(pending, PREFIX) == {"cell/A-Y": {
        "near_delay_pct": 3.2, "near_delay_ps": 1.1, "near_slew_pct": -45.1, "near_slew_ps": -20.3,
        "far_delay_pct": 58.1, "far_delay_ps": 20.95, "far_slew_pct": 11.1, "far_slew_ps": 3.99, "missing": 4}}
    assert read_listed(pending, "vane-load:ceff:extracted:") == {}
    pending.write_text("vane-load:ceff:plain:cell/A-Y  worst near delay +3.2% (+1.10 ps), "
                       "near slew -45.1% (-20.30 ps)\n")
    with pytest.raises(CheckError, match="does not give"):
        read_listed(pending, PREFIX)
    with pytest.raises(CheckError, match="not found"):
        read_listed(tmp_path / "none", PREFIX)


@pytest.mark.parametrize("key", ["vane-load:ceff:cell/A-Y", "vane-load:ceff:nokind:cell/A-Y"])
def test_listed_row_without_a_netlist_kind_fails(tmp_path, key):
    pending = tmp_path / "pending"
    pending.write_text(f"{key}  worst near delay +3.2% (+1.10 ps), near slew -45.1% (-20.30 ps), far delay +58.1% "
                       "(+20.95 ps), far slew +11.1% (+3.99 ps)\n")
    for kind in ("plain", "extracted"):
        with pytest.raises(CheckError, match=f"row {key} names no netlist kind"):
            read_listed(pending, row_prefix(kind))


def test_row_prefix_names_the_kind():
    assert row_prefix("extracted") == "vane-load:ceff:extracted:"
    assert row_prefix("plain", "vane-load:playback:") == "vane-load:playback:plain:"
    with pytest.raises(CheckError, match="unknown netlist kind nokind"):
        row_prefix("nokind")


@pytest.mark.parametrize("keys", [["S->Y:negative_unate", "S->Y:positive_unate", "A0->Y:negative_unate"],
                                  ["A0->Y:negative_unate", "S->Y:positive_unate", "S->Y:negative_unate"]])
def test_split_arcs_are_named_by_sense(keys):
    from vane_load.check import arc_name
    assert arc_name("S->Y:negative_unate", keys) == "S-Y~neg"
    assert arc_name("S->Y:positive_unate", keys) == "S-Y~pos"
    assert arc_name("A0->Y:negative_unate", keys) == "A0-Y"


def test_listed_rows_are_read_by_their_prefix(tmp_path):
    from vane_load.check import read_listed
    figures = "worst near delay -1.0% (-2.00 ps), near slew -11.2% (-7.26 ps), far delay +1.0% (+1.00 ps), " \
              "far slew +2.0% (+1.00 ps)"
    path = tmp_path / "pending"
    path.write_text(f"vane-load:ceff:plain:cell/A-Y  misses; {figures}\n"
                    f"vane-load:ceff:extracted:cell/C-Y  misses; {figures}\n"
                    f"vane-load:playback:plain:cell/B-Y/state0  misses; {figures.replace('-11.2', '-9.9')}\n")
    assert list(read_listed(path, PREFIX)) == ["cell/A-Y"]
    assert list(read_listed(path, "vane-load:ceff:extracted:")) == ["cell/C-Y"]
    playback = read_listed(path, "vane-load:playback:plain:")
    assert list(playback) == ["cell/B-Y/state0"]
    assert playback["cell/B-Y/state0"]["near_slew_pct"] == -9.9


def write_cell(build, held_out_slew, case_far_slew, left_out=False):
    """Direct runs and predictions of inv_8 on one held-out load and one named case, both edges; with
    `left_out`, our Liberty leaves the arc out, so it is predicted from the kit's tables alone."""
    units = {"time": "1ns", "capacitance": "1pf", "resistance": "1kohm"}
    direct = {"near_delay": 0.1, "near_slew": 0.1, "far_delay": 0.2, "far_slew": 0.2, "near_min": -0.1,
              "near_max": 1.9}

    def predicted(far_slew):
        return {"near_delay": 0.1, "near_slew": 0.1, "far_delay": 0.2, "far_slew": far_slew}

    for load_set, load_id, far_slew in (("held_out", "h0", held_out_slew), ("review", "review:named", case_far_slew)):
        load = {"slew": 0.1, "c1": 0.01, "r": 1.0, "c2": 0.02}
        arc = {"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate"}
        source = "kit" if left_out else "ours"
        for stage, entry, extra in (("direct", {edge: direct for edge in ("rise", "fall")}, {}),
                                    ("ceff", {"load": load, **{edge: {source: {"driver_ceff": predicted(far_slew)}}
                                                               for edge in ("rise", "fall")}},
                                     {"left_out": left_out})):
            path = build / stage / "plain" / f"sky130_fd_sc_hd__inv_8.{load_set}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"units": units, "arcs": [{**arc, **extra, "loads": {load_id: entry}}]}))


CASE_ROW = ("vane-load:ceff:plain:sky130_fd_sc_hd__inv_8/A-Y@named  worst near delay +0.0% (+0.00 ps), near slew +0.0% "
            "(+0.00 ps), far delay +0.0% (+0.00 ps), far slew +12.0% (+24.00 ps)\n")


@pytest.mark.parametrize("held_out_slew, case_far_slew, pending, statuses", [
    (0.2, 0.2, "", ["pass", "pass"]),
    # the named case misses the far slew by 12%: unlisted it fails, listed it stands, and the arc is not validated
    (0.2, 0.224, "", ["pass", "fail"]),
    (0.2, 0.224, CASE_ROW, ["pass", "listed"]),
    # a listed case that now passes fails, so its row is removed
    (0.2, 0.2, CASE_ROW, ["pass", "fail"]),
    # the held-out load misses and the case passes
    (0.224, 0.2, "", ["fail", "pass"]),
])
def test_named_cases_are_judged_by_name(tmp_path, held_out_slew, case_far_slew, pending, statuses):
    from vane_load.check import check_ceff, summary
    write_cell(tmp_path, held_out_slew, case_far_slew)
    (tmp_path / "pending").write_text(pending)
    verdicts = check_ceff(["inv_8"], build=tmp_path, pending=tmp_path / "pending")
    assert [(verdict["arc"], verdict["status"]) for verdict in verdicts] == [
        ("sky130_fd_sc_hd__inv_8/A-Y", statuses[0]), ("sky130_fd_sc_hd__inv_8/A-Y@named", statuses[1])]
    text, _ = summary(verdicts, "driver_ceff")
    assert text.splitlines()[-1].startswith(f"check-ceff: {'FAIL' if 'fail' in statuses else 'PASS'}: "
                                            f"{int(statuses == ['pass', 'pass'])} arcs validated")


GRID_ROW = ("vane-load:grid:plain:sky130_fd_sc_hd__inv_8/A-Y its slew table jumps; worst delay -0.3% (-2.37 ps), "
            "transition +10.1% (+3.65 ps)\n")


@pytest.mark.parametrize("pending, status", [(GRID_ROW, "listed"), ("", "fail"),
                                             (GRID_ROW.replace("plain:", "extracted:"), "fail")])
def test_an_arc_that_our_liberty_leaves_out_stands_on_its_grid_row(tmp_path, pending, status):
    from vane_load.check import check_ceff
    write_cell(tmp_path, 0.2, 0.2, left_out=True)
    (tmp_path / "pending").write_text(pending)
    verdicts = check_ceff(["inv_8"], build=tmp_path, pending=tmp_path / "pending")
    # one verdict for the arc, none for its named cases, which no table of ours predicts
    assert [(verdict["arc"], verdict["status"]) for verdict in verdicts] == [("sky130_fd_sc_hd__inv_8/A-Y", status)]
    assert "left out of our Liberty" in verdicts[0]["reason"]
    assert "vane-load:grid:plain:sky130_fd_sc_hd__inv_8/A-Y" in verdicts[0]["reason"]


def test_predictions_without_the_left_out_mark_fail(tmp_path):
    from vane_load.ceff import CeffError
    from vane_load.check import check_ceff
    write_cell(tmp_path, 0.2, 0.2)
    path = tmp_path / "ceff" / "plain" / "sky130_fd_sc_hd__inv_8.held_out.json"
    data = json.loads(path.read_text())
    del data["arcs"][0]["left_out"]
    path.write_text(json.dumps(data))
    (tmp_path / "pending").write_text("")
    with pytest.raises(CeffError, match="garbled predictions"):
        check_ceff(["inv_8"], build=tmp_path, pending=tmp_path / "pending")


def test_a_missing_review_file_fails(tmp_path):
    from vane_load.check import check_ceff
    from vane_load.direct import DirectError
    write_cell(tmp_path, 0.2, 0.2)
    (tmp_path / "direct" / "plain" / "sky130_fd_sc_hd__inv_8.review.json").unlink()
    (tmp_path / "pending").write_text("")
    with pytest.raises(DirectError, match="review.json: not found"):
        check_ceff(["inv_8"], build=tmp_path, pending=tmp_path / "pending")


def test_a_row_that_records_no_value_on_any_point(tmp_path):
    from vane_load.check import judge, point_error
    pending = tmp_path / "pending"
    prefix = "vane-load:wire:plain:"
    pending.write_text(f"{prefix}cell/A-Y  no value on 2 of 2 points (first f0 rise: above the ladder); "
                       "worst far delay none, far slew none\n")
    figures = ("far_delay", "far_slew")
    recorded = read_listed(pending, prefix, figures)["cell/A-Y"]
    assert recorded == {"far_delay_pct": None, "far_delay_ps": None, "far_slew_pct": None, "far_slew_ps": None,
                        "missing": 2}
    missing = ["f0 rise: above the ladder", "f0 fall: above the ladder"]
    none = {figure: None for figure in FIGURES}
    assert judge("cell/A-Y", none, missing, recorded, LIMITS, prefix, None, 2, figures) == ("listed", "recorded miss")
    # a value where the row records none must be recorded, so the row fails until it is
    some = dict(none, far_delay=point_error(1.3, 1.0, 1000.0, 10.0, 0.0, "f0", "rise"))
    status, reason = judge("cell/A-Y", some, missing[:1], recorded, LIMITS, prefix, None, 2, figures)
    assert status == "fail" and "where its row records none" in reason
    # the near figures are not judged with this set of figures
    near_only = dict(none, near_delay=point_error(2.0, 1.0, 1000.0, 5.0, 2.0, "f0", "rise"))
    assert judge("cell/A-Y", near_only, missing, recorded, LIMITS, prefix, None, 2, figures)[0] == "listed"
