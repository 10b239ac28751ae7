import json

import pytest

from vane_load.ceff import CeffError, read_driver
from vane_load.driver import DriverError, effective, ladder_ceff, load_entry, slowest_state

LADDER = [1.0, 2.0, 4.0, 8.0]
TIMES = [10.0, 12.0, 16.0, 24.0]


def test_ladder_between_points_and_in_the_last_interval():
    assert ladder_ceff(LADDER, TIMES, 11.0) == (1.5, None)
    assert ladder_ceff(LADDER, TIMES, 14.0) == (3.0, None)
    assert ladder_ceff(LADDER, TIMES, 22.0) == (7.0, None)
    assert ladder_ceff(LADDER, TIMES, 24.0) == (8.0, None)


def test_ladder_flags_a_load_below_and_above():
    value, flag = ladder_ceff(LADDER, TIMES, 9.99)
    assert value is None and flag.startswith("below the ladder")
    value, flag = ladder_ceff(LADDER, TIMES, 24.01)
    assert value is None and flag.startswith("above the ladder")


def test_ladder_times_must_grow():
    with pytest.raises(DriverError, match="do not grow"):
        ladder_ceff(LADDER, [10.0, 12.0, 11.0, 24.0], 11.5)


@pytest.mark.parametrize("delays, chosen", [([0.2, 0.3], 1), ([0.3, 0.2], 0), ([0.2, 0.3, 0.3], 1)])
def test_slowest_state_in_both_orders(delays, chosen):
    assert slowest_state(delays) == chosen


def rung(first, delay, second):
    return {"t": {"first": first, "delay": delay, "second": second}}


def test_effective_capacitances_and_shape_from_the_ladder():
    # each rung's crossings grow with the load; the shape (delay - first) / (second - first) is 0.25 to 0.4
    rungs = [rung(10.0, 11.0, 14.0), rung(12.0, 14.0, 18.0), rung(16.0, 19.0, 24.0), rung(24.0, 28.0, 34.0)]
    load = rung(11.0, 14.0, 24.0)
    result = effective(LADDER, rungs, load)
    assert result["ceff"] == {"first": 1.5, "delay": 2.0, "second": 4.0}
    assert result["shape"]["first"] == pytest.approx(0.25 + 0.5 * (1 / 3 - 0.25))
    assert result["shape"]["second"] == pytest.approx(0.375)
    assert "failure" not in result

    below = effective(LADDER, rungs, rung(9.0, 14.0, 24.0))
    assert below["failure"].startswith("C_first below the ladder")


def test_load_entry_takes_the_slowest_state_and_reports_failures():
    members = [type("Member", (), {"state_index": s})() for s in range(2)]
    figures = {"t": {"first": 11.0, "delay": 14.0, "second": 24.0}, "near_delay": 0.02, "near_slew": 0.03,
               "far_delay": 0.04, "far_slew": 0.05}
    slower = dict(figures, near_delay=0.021)
    rungs = {0: [rung(10.0 + n, 11.0 + 2 * n, 14.0 + 4 * n) for n in range(4)],
             1: [rung(10.0, 11.0, 14.0), rung(12.0, 14.0, 18.0), rung(16.0, 19.0, 24.0), rung(24.0, 28.0, 34.0)]}
    entry = load_entry(members, [figures, slower], LADDER, lambda member, n: rungs[member.state_index][n])
    assert entry["state"] == 1
    assert entry["waveform"]["near_delay"] == 0.021
    assert entry["ceff"]["delay"] == 2.0

    failed = load_entry(members, [figures, {"failure": "state 1: leaves the driver table"}], LADDER, None)
    assert failed == {"state": None, "failure": "state 1: leaves the driver table"}

    rungs[1][2] = {"failure": "leaves the driver table"}
    broken = load_entry(members, [figures, slower], LADDER, lambda member, n: rungs[member.state_index][n])
    assert broken["failure"] == "ladder load 4: leaves the driver table"
    assert broken["waveform"]["near_delay"] == 0.021


def test_read_driver_missing_and_garbled(tmp_path):
    with pytest.raises(CeffError, match="not found; `vane-load driver` writes it"):
        read_driver(tmp_path / "absent.json")
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"arcs": [{"pin": "Y", "related_pin": "A"}]}))
    with pytest.raises(CeffError, match="garbled driver results"):
        read_driver(path)
    path.write_text("{")
    with pytest.raises(CeffError, match="garbled driver results"):
        read_driver(path)
