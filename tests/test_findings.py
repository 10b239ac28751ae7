"""The findings: ranking, the action rules at their limits, one point's error by hand, the histogram's
bins, and stage files that are missing or garbled."""

import json

import pytest

from vane_load import findings, spec
from vane_load.check import bounds_of, point_error
from vane_load.findings import FindingsError, Point, decide, histogram, minimax_factor

LIMITS = spec.limits()
BOUNDS = bounds_of(LIMITS)
TIME_PS = 1000.0
OHM = 1000.0
CELL = "sky130_fd_sc_hd__inv_8"
KEY = "A->Y:negative_unate"


def point(predicted, direct=0.100, r=0.4, load_id="h0", kind="plain", cell=CELL, figure="near_delay", edge="rise"):
    """A point whose driver-model prediction of one figure is `predicted` against `direct` (ns); the other
    figures sit on the direct value."""
    direct_figures = {name: 0.100 for name in ("near_delay", "near_slew", "far_delay", "far_slew")}
    direct_figures[figure] = direct
    values = dict(direct_figures)
    values[figure] = predicted
    errors = {name: point_error(values[name], direct_figures[name], TIME_PS, *BOUNDS[name], load_id, edge)
              for name in values}
    return Point(kind, cell, "A-Y", KEY, "negative unate", edge, "held_out", load_id,
                 {"slew": 0.05, "c1": 0.01, "r": r, "c2": 0.02}, direct_figures,
                 {"driver_ceff": values}, {"driver_ceff": errors}, {})


# ranking

@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_puts_the_worst_first_in_either_order(reverse):
    points = [point(0.106, load_id="h0"), point(0.120, load_id="h1"), point(0.102, load_id="h2")]
    ranked = sorted(points[::-1] if reverse else points, key=lambda item: item.sort_key)
    assert [item.load_id for item in ranked] == ["h1", "h0", "h2"]


def test_ties_go_by_kind_cell_arc_edge_set_and_load():
    tied = [point(0.110, load_id="h3", kind="plain"), point(0.110, load_id="h1", kind="plain"),
            point(0.110, load_id="h0", kind="extracted")]
    ranked = sorted(tied, key=lambda item: item.sort_key)
    assert [(item.kind, item.load_id) for item in ranked] == [("extracted", "h0"), ("plain", "h1"), ("plain", "h3")]


def test_one_points_error_by_hand():
    # kit 112 ps against 100 ps direct: +12%, +12 ps, 2.4 times the 5% bound of 5 ps
    found = point(0.112)
    assert found.worst == "near_delay"
    error = found.errors["driver_ceff"]["near_delay"]
    assert (error.pct, error.ps, error.ratio) == pytest.approx((12.0, 12.0, 2.4))
    # a kit value under the direct one gives a negative error
    assert point(0.088).errors["driver_ceff"]["near_delay"].pct == pytest.approx(-12.0)


# the action rules

def test_derate_just_inside_twice_the_bound():
    # 10 ps of 100 ps is 2.0 times the bound
    verdict = decide([point(0.1099, load_id="h0"), point(0.1050, load_id="h1", r=0.1)], 3.0, 25.0, OHM)
    assert verdict.action == "derate"
    # r = 100 / 109.9 and 100 / 105: f = 2 / (1.099 + 1.05)
    assert verdict.factors["near_delay"] == pytest.approx(2.0 / (1.099 + 1.05), rel=1e-9)


def test_no_derate_just_past_twice_the_bound():
    verdict = decide([point(0.1101, load_id="h0", r=0.0), point(0.1050, load_id="h1", r=0.1)], 3.0, 25.0, OHM)
    assert verdict.action == "re-characterise"
    assert "2.02 times the bound, past twice" in verdict.reason


def test_no_derate_when_the_sign_changes():
    verdict = decide([point(0.107, load_id="h0", r=0.0), point(0.094, load_id="h1", r=0.1)], 3.0, 25.0, OHM)
    assert verdict.action == "re-characterise"
    assert "change sign" in verdict.reason


@pytest.mark.parametrize("lumped, action", [(24.9, "derate"), (25.1, "re-characterise"), (-25.1, "re-characterise")])
def test_re_characterise_past_the_kit_median_bound_on_either_side(lumped, action):
    verdict = decide([point(0.107)], lumped, 25.0, OHM)
    assert verdict.action == action


def test_avoid_for_high_r_names_the_smallest_r_that_misses():
    # a sign change and a growing error: holds at 0 and 100 ohm, misses at 1600 and 6400 ohm
    points = [point(0.1001, r=0.0, load_id="g0"), point(0.0990, r=0.1, load_id="g1"),
              point(0.125, r=1.6, load_id="g2"), point(0.080, r=6.4, load_id="g3")]
    verdict = decide(points, 3.0, 25.0, OHM)
    assert verdict.action == "avoid for high-R nets"
    assert verdict.smallest_miss_ohm == pytest.approx(1600.0)


def test_no_miss_needs_no_action():
    assert decide([point(0.104), point(0.096, load_id="h1")], 3.0, 25.0, OHM).action == "none"


def test_minimax_factor_by_hand():
    # r = 0.9 and 1.1: f = 2 / (1 / 0.9 + 1 / 1.1) = 0.99, leaving 10% either side
    factor = minimax_factor([1.0, 1.0], [0.9, 1.1])
    assert factor == pytest.approx(0.99, rel=1e-12)
    assert abs(factor - 0.9) / 0.9 == pytest.approx(abs(factor - 1.1) / 1.1, rel=1e-12)


def test_the_extracted_kinds_verdict_decides():
    verdicts = {("plain", CELL, KEY, "rise"): findings.Verdict("re-characterise", "a"),
                ("extracted", CELL, KEY, "rise"): findings.Verdict("derate", "b")}
    assert findings.action_of(point(0.11), verdicts)[0] == "extracted"
    assert findings.action_of(point(0.11), verdicts)[1].action == "derate"
    del verdicts[("extracted", CELL, KEY, "rise")]
    assert findings.action_of(point(0.11), verdicts)[1].action == "re-characterise"


# arc classes and histograms

def test_arc_classes():
    keys = ["S->Y:negative_unate", "S->Y:positive_unate", "A0->Y:negative_unate", "A->X:positive_unate"]
    assert findings.arc_class("S->Y:positive_unate", "combinational", keys) == "split non-unate"
    assert findings.arc_class("A0->Y:negative_unate", "combinational", keys) == "negative unate"
    assert findings.arc_class("A->X:positive_unate", "combinational", keys) == "positive unate"
    assert findings.arc_class("TE_B->Z:negative_unate", "three_state_enable", keys) == "three-state enable"


def test_histogram_against_a_hand_count():
    edges = (-10.0, -2.0, 2.0, 10.0)
    # below -10: -30; -10 to -2: -10, -2.5; -2 to 2: -2, 0, 1.99; 2 to 10: 2, 9.99; from 10: 10, 50
    values = [-30.0, -10.0, -2.5, -2.0, 0.0, 1.99, 2.0, 9.99, 10.0, 50.0]
    assert histogram(values, edges) == [1, 2, 3, 2, 2]
    assert histogram(values[::-1], edges) == [1, 2, 3, 2, 2]


def test_single_ceff_against_total_c_by_r_bin():
    chosen = []
    for r, single, total in ((0.1, 0.103, 0.110), (0.1, 0.101, 0.120), (1.6, 0.130, 0.110)):
        item = point(0.1, r=r)
        item.errors["single_ceff"] = {"near_delay": point_error(single, 0.1, TIME_PS, 5.0, 2.0, "h0", "rise")}
        item.errors["total_c"] = {"near_delay": point_error(total, 0.1, TIME_PS, 5.0, 2.0, "h0", "rise")}
        chosen.append(item)
    rows = {row["r_ohm"]: row for row in findings.ceff_against_total(chosen, OHM)}
    assert rows[100.0]["single_ceff_pct"] == pytest.approx(2.0)
    assert rows[100.0]["total_c_pct"] == pytest.approx(15.0)
    assert rows[100.0]["single_beats_total"] is True
    assert rows[1600.0]["single_beats_total"] is False


# stage files

def stage_files(build, kind="plain", load_set="held_out", drop=None, scale=1.1):
    """A direct-run file and a prediction file of inv_8 with one load, the kit's figures `scale` times the
    direct ones."""
    figures = {"near_delay": 0.1, "near_slew": 0.08, "far_delay": 0.12, "far_slew": 0.09}
    direct = {"cell": CELL, "kind": kind, "set": load_set, "units": {},
              "arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                        "loads": {"h0": {edge: {**figures, "near_min": 0.0, "near_max": 1.8}
                                         for edge in ("rise", "fall")}}}]}
    kit = {method: {name: value * scale for name, value in figures.items()} for method in findings.METHODS}
    predicted = {"cell": CELL, "kind": kind, "set": load_set,
                 "arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                           "loads": {"h0": {"load": {"slew": 0.05, "c1": 0.01, "r": 0.4, "c2": 0.02},
                                            **{edge: {"kit": kit} for edge in ("rise", "fall")}}}}]}
    if drop == "arc":
        predicted["arcs"] = []
    for stage, data in (("direct", direct), ("ceff", predicted)):
        folder = build / stage / kind
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{CELL}.{load_set}.json").write_text(json.dumps(data))
    return build


def test_points_from_stage_files_by_hand(tmp_path):
    build = stage_files(tmp_path)
    points = findings.cell_points("plain", CELL, "held_out", build, TIME_PS, BOUNDS, {KEY: "combinational"})
    assert [(item.edge, item.load_id) for item in points] == [("rise", "h0"), ("fall", "h0")]
    errors = points[0].errors["total_c"]
    assert errors["near_delay"].pct == pytest.approx(10.0)
    assert errors["far_slew"].ps == pytest.approx(9.0)
    # the far end's 10% is its bound exactly, the near end's 10% twice its 5% bound
    ratios = {figure: error.ratio for figure, error in points[0].errors["driver_ceff"].items()}
    assert ratios == pytest.approx({"near_delay": 2.0, "near_slew": 2.0, "far_delay": 1.0, "far_slew": 1.0})
    assert points[0].ratio == pytest.approx(2.0)


def test_a_missing_direct_file_fails_with_its_name(tmp_path):
    with pytest.raises(Exception, match=str(tmp_path / "direct" / "plain" / f"{CELL}.held_out.json")):
        findings.cell_points("plain", CELL, "held_out", tmp_path, TIME_PS, BOUNDS, {KEY: "combinational"})


def test_predictions_without_the_arc_fail_with_the_files_name(tmp_path):
    build = stage_files(tmp_path, drop="arc")
    with pytest.raises(FindingsError, match=rf"{CELL}\.held_out\.json: no arc {KEY}"):
        findings.cell_points("plain", CELL, "held_out", build, TIME_PS, BOUNDS, {KEY: "combinational"})


def test_a_garbled_prediction_file_fails_with_its_name(tmp_path):
    build = stage_files(tmp_path)
    path = build / "ceff" / "plain" / f"{CELL}.held_out.json"
    path.write_text("{\"arcs\": [")
    with pytest.raises(Exception, match=str(path)):
        findings.cell_points("plain", CELL, "held_out", build, TIME_PS, BOUNDS, {KEY: "combinational"})


def test_an_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit_cell"):
        findings.collect(["nokit_cell"], ["plain"], ["held_out"])


def test_missing_inputs_are_named(tmp_path):
    stage_files(tmp_path)
    missing = findings.missing_inputs([CELL], "plain", ["held_out", "review"], tmp_path)
    assert [path.name for path in missing] == [f"{CELL}.review.json", f"{CELL}.review.json"]


def test_listed_misses_of_the_cells(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"vane-load:ceff:plain:{CELL}/A-Y  a miss\nvane-load:stage:findings  not built\n"
                       "vane-load:wire:extracted:sky130_fd_sc_hd__buf_1/A-X  another\n")
    rows = findings.listed_misses(pending, ["plain", "extracted"], [CELL])
    assert rows == [{"row": f"vane-load:ceff:plain:{CELL}/A-Y", "kind": "plain", "reason": "a miss"}]
    with pytest.raises(FindingsError, match="absent"):
        findings.listed_misses(tmp_path / "absent", ["plain"], [CELL])


# the report from stage files

def test_report_from_stage_files(tmp_path):
    from tests.test_audit import spread_arc, spread_file
    from vane_load.findings_report import write_report
    build = stage_files(tmp_path / "build", scale=1.08)
    spread_file(build, {CELL: [spread_arc("Y", "A", "negative_unate", 49)]})
    out, json_path = write_report(["inv_8"], ["plain"], ["held_out"], build, out=tmp_path / "findings.md")
    text = out.read_text()
    # both edges 8% high: 1.6 times the near-end bound, one sign, so derate by 1 / 1.08, the committed
    # table's lumped distance (13% and 14%) being inside the 25% bound
    assert "## The 10 worst points on the plain netlists" in text
    assert "| 1 | inv_8 | A-Y | " in text
    report = json.loads(json_path.read_text())
    assert len(report["points"]) == 2
    verdicts = {verdict["edge"]: verdict for verdict in report["verdicts"]}
    for verdict in verdicts.values():
        assert verdict["action"] == "derate"
        assert verdict["factors"]["near_delay"] == pytest.approx(1 / 1.08, rel=1e-9)
    assert (build / "reports" / "findings_histograms_plain.png").is_file()


def test_lumped_distance_by_hand(tmp_path, header_text):
    """Kit tables 20% above ours on the rise edge and 10% below on the fall edge give +20% and -10%."""
    import copy

    from tests.test_liberty_errors import inverter
    from vane_load import liberty
    folder = tmp_path / "liberty" / "plain"
    folder.mkdir(parents=True)
    path = folder / "small_inv.lib"
    path.write_text(header_text() + inverter() + "}\n")
    _, ours = liberty.read_liberty(path, ["small_inv"])
    kit = copy.deepcopy(ours["small_inv"])
    [arc] = kit.arcs
    for name, scale in (("cell_rise", 1.2), ("rise_transition", 1.2), ("cell_fall", 0.9), ("fall_transition", 0.9)):
        arc.tables[name].values = arc.tables[name].values * scale
    found = findings.lumped_distances("plain", ["small_inv"], {"small_inv": kit}, tmp_path)
    assert found == pytest.approx({("small_inv", "A->Y:negative_unate", "rise"): 20.0,
                                   ("small_inv", "A->Y:negative_unate", "fall"): -10.0})


def test_run_name_ignores_the_reports_only(tmp_path):
    import subprocess

    from vane_load.ceff_report import run_name
    environment = {"GIT_AUTHOR_NAME": "ci", "GIT_AUTHOR_EMAIL": "ci@localhost", "GIT_COMMITTER_NAME": "ci",
                   "GIT_COMMITTER_EMAIL": "ci@localhost", "HOME": str(tmp_path), "PATH": "/usr/bin:/bin"}
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "spread.md").write_text("first\n")
    (tmp_path / "code.py").write_text("x = 1\n")
    for command in (["git", "init", "-q"], ["git", "add", "."], ["git", "commit", "-qm", "first"]):
        subprocess.run(command, cwd=tmp_path, check=True, env=environment)
    (tmp_path / "reports" / "spread.md").write_text("second\n")
    assert "uncommitted" not in run_name(tmp_path)
    (tmp_path / "code.py").write_text("x = 2\n")
    assert "with uncommitted changes" in run_name(tmp_path)


def test_a_report_of_other_cells_stays_in_build(tmp_path):
    from vane_load.findings_report import report_path
    from vane_load.kit import open_kit
    from vane_load.writer import LIBRARY_CELLS
    kit = open_kit("sky130hd")
    library = [kit.cell(cell) for cell in reversed(LIBRARY_CELLS)]
    assert report_path(library, tmp_path, tmp_path / "root") == tmp_path / "root" / "reports" / "findings.md"
    assert report_path([kit.cell("dlygate4sd3_1")], tmp_path, tmp_path / "root") == tmp_path / "reports" / "findings.md"
    assert report_path(library[1:], tmp_path, tmp_path / "root") == tmp_path / "reports" / "findings.md"
