import pytest

from vane_load import spec
from vane_load.check import CheckError, Error, arc_errors, grew, judge, point_error, read_listed, worst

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


def test_judge():
    within = {"near_delay": error(0.9), "near_slew": error(0.8)}
    miss = {"near_delay": error(0.9), "near_slew": Error(-30.0, -8.0, 4.0, "h1", "fall")}
    recorded = {"delay_pct": 3.0, "delay_ps": 1.0, "slew_pct": -30.0, "slew_ps": -8.0}
    assert judge("c/A-Y", within, [], None, LIMITS)[0] == "pass"
    status, reason = judge("c/A-Y", miss, [], None, LIMITS, 1600.0)
    assert status == "fail" and ("from R = 1600 ohm up (avoid the cell for high-R nets); worst near delay "
                                 "+1.0% (+1.00 ps), near slew -30.0% (-8.00 ps)") in reason
    assert judge("c/A-Y", miss, [], recorded, LIMITS)[0] == "listed"
    assert judge("c/A-Y", within, [], recorded, LIMITS)[0] == "fail"
    grown = {**miss, "near_slew": Error(-31.5, -8.6, 4.3, "h1", "fall")}
    assert judge("c/A-Y", grown, [], recorded, LIMITS)[0] == "fail"
    assert judge("c/A-Y", within, ["h2 rise: did not converge"], None, LIMITS)[0] == "fail"


def test_arc_errors_take_the_worst_edge_and_report_missing_values():
    direct = {"h0": {"rise": {"near_delay": 0.1, "near_slew": 0.1}, "fall": {"near_delay": 0.05, "near_slew": 0.2}},
              "h1": {"rise": {"near_delay": 0.1, "near_slew": 0.1}, "fall": {"near_delay": 0.1, "near_slew": 0.1}}}
    predicted = {"h0": {"load": {"r": 0.8},
                        "rise": {"ours": {"m": {"near_delay": 0.102, "near_slew": 0.13}}},
                        "fall": {"ours": {"m": {"failure": "did not converge"}}}},
                 "h1": {"load": {"r": 0.4},
                        "rise": {"ours": {"m": {"near_delay": 0.1, "near_slew": 0.1}}},
                        "fall": {"ours": {"m": {"near_delay": 0.1, "near_slew": 0.1}}}}}
    errors, missing, miss_r = arc_errors(direct, predicted, "m", 1000.0, PCT, FLOOR, "test")
    assert errors["near_slew"].pct == pytest.approx(30.0) and errors["near_slew"].edge == "rise"
    assert missing == ["h0 fall: did not converge"]
    assert miss_r == 0.8


def test_read_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("vane-load:stage:x  not built\n"
                       "vane-load:ceff:cell/A-Y  misses at high R; worst near delay +3.2% (+1.10 ps), "
                       "near slew -45.1% (-20.30 ps)\n")
    assert read_listed(pending) == {"cell/A-Y": {"delay_pct": 3.2, "delay_ps": 1.1, "slew_pct": -45.1,
                                                  "slew_ps": -20.3}}
    pending.write_text("vane-load:ceff:cell/A-Y  misses by a lot\n")
    with pytest.raises(CheckError, match="does not give"):
        read_listed(pending)
    with pytest.raises(CheckError, match="not found"):
        read_listed(tmp_path / "none")
