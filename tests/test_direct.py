import json
from types import SimpleNamespace

import pytest

from vane_load.direct import VALUES, ZERO_OHM, DirectError, PiDeckWriter, collect, read_direct
from vane_load.liberty import Table
from vane_load.loads import PiLoad
from vane_load.logic import EdgeSetup
from vane_load.runner import STOPPED

HEADER = SimpleNamespace(slew_lower={"rise": 20.0, "fall": 20.0}, slew_upper={"rise": 80.0, "fall": 80.0},
                         output_threshold={"rise": 50.0, "fall": 50.0}, input_threshold={"rise": 50.0, "fall": 50.0},
                         slew_derate=1.0)
HEADER.ramp_time = lambda slew, edge: slew / 0.6
HEADER.table_slew = lambda low, high: abs(high - low)
CORNER = SimpleNamespace(vdd=1.8, process="tt", temp=25.0)


def kit_arc():
    table = Table([0.01, 1.0], [0.001, 1.0], [[0.02, 0.5], [0.1, 0.6]])
    tables = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return SimpleNamespace(timing_sense="negative_unate", related_pin="A", pin="Y", tables=tables)


def point(load):
    writer = PiDeckWriter(HEADER, CORNER, "models.lib", 1e-9, 1e-12)
    # the input rises for a falling output through a negative-unate arc
    setup = EdgeSetup("rise", [{}], 1)
    return writer.pi_point("h0.s0", kit_arc(), setup, "fall", {}, load, ["A"], 1000.0)


def test_pi_point_places_near_and_far_capacitors():
    lines, width, _ = point(PiLoad("h0", "held_out", 0.1, 0.01, 1.6, 0.04))
    assert width == 9
    assert "alterparam c1=1.000000e-14" in lines
    assert "alterparam rw=1.600000e+03" in lines
    assert "alterparam c2=4.000000e-14" in lines
    assert "meas tran t_in when v(a)=0.9 rise=1" in lines
    assert "meas tran near_delay when v(y)=0.9 fall=1" in lines
    assert "meas tran far_upper when v(far)=1.44 fall=1" in lines
    stop = float(next(line for line in lines if line.startswith("tran")).split()[2])
    # the window covers five time constants of the wire
    assert stop > 5 * 1.6e3 * 4e-14


def test_pi_point_prints_near_end_extremes_and_end_time():
    lines, width, (stop, step) = point(PiLoad("h0", "held_out", 0.1, 0.01, 1.6, 0.04))
    assert "meas tran near_min min v(y)" in lines
    assert "meas tran near_max max v(y)" in lines
    assert lines[-3:] == ["let tend = time[length(time)-1]",
                          "echo POINT h0.s0 " + " ".join(f"$&{name}" for name in VALUES) + " $&tend", "destroy all"]
    assert width == len(VALUES)

    # the stop time and step as the tran line gives them to ngspice
    [tran] = [line.split() for line in lines if line.startswith("tran ")]
    assert (stop, step) == (float(tran[2]), float(tran[1]))
    assert tran[4] == tran[1]


def test_zero_resistance_is_simulated_as_one_milliohm():
    lines, _, _ = point(PiLoad("g0", "grid", 0.1, 0.01, 0.0, 0.04))
    assert f"alterparam rw={ZERO_OHM:.6e}" in lines


# state 1 is the slower one, with the smaller slew and the smaller overshoot, so a mixed-up choice shows
FAST = [0.0, 0.05, 0.04, 0.07, 0.30, 0.25, 0.35, -0.21, 2.04]
SLOW = [0.0, 0.08, 0.075, 0.09, 0.32, 0.28, 0.36, -0.12, 1.93]
LOAD = PiLoad("h0", "held_out", 0.1, 0.01, 1.0, 0.02)


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_collect_keeps_the_slowest_state(order):
    values = {"fall": {"h0.s0": order[0], "h0.s1": order[1]}}
    figures = collect(HEADER, [LOAD], {"fall": [{}, {}]}, values, 1.0)
    chosen = figures["h0"]["fall"]
    assert chosen["near_delay"] == pytest.approx(0.08)
    assert chosen["near_slew"] == pytest.approx(0.015)
    assert chosen["far_delay"] == pytest.approx(0.32)
    assert chosen["state"] == order.index(SLOW)
    assert (chosen["near_min"], chosen["near_max"]) == (pytest.approx(-0.12), pytest.approx(1.93))
    assert [state["near_max"] for state in chosen["by_state"]] == pytest.approx([order[0][8], order[1][8]])
    assert "stopped_at_stop_time" not in chosen


def test_collect_records_states_stopped_at_stop_time():
    values = {"fall": {"h0.s0": FAST, "h0.s1": SLOW, STOPPED: ["h0.s1", "h1.s0"]},
              "rise": {"h0.s0": FAST, "h0.s1": SLOW}}
    figures = collect(HEADER, [LOAD], {"fall": [{}, {}], "rise": [{}, {}]}, values, 1.0)
    assert figures["h0"]["fall"]["stopped_at_stop_time"] == [1]
    assert "stopped_at_stop_time" not in figures["h0"]["rise"]


def test_read_direct_reads_collected_figures(tmp_path):
    values = {edge: {"h0.s0": FAST, "h0.s1": SLOW, STOPPED: ["h0.s0"]} for edge in ("rise", "fall")}
    loads = collect(HEADER, [LOAD], {"rise": [{}, {}], "fall": [{}, {}]}, values, 1.0)
    path = tmp_path / "cell.held_out.json"
    path.write_text(json.dumps({"arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                                          "loads": loads}]}))
    _, arcs = read_direct(path)
    [edges] = [arc["h0"] for arc in arcs.values()]
    assert edges["rise"]["stopped_at_stop_time"] == [0]
    assert edges["fall"]["near_min"] == pytest.approx(-0.12)


def test_read_direct_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(DirectError, match="not found"):
        read_direct(tmp_path / "none.json")
    path = tmp_path / "cell.held_out.json"
    entry = {"near_delay": 0.1, "near_slew": 0.1, "far_delay": 0.2, "far_slew": 0.2, "near_min": -0.1,
             "near_max": 1.9}
    data = {"arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                      "loads": {"h0": {"rise": entry, "fall": {**entry, "far_slew": "n/a"}}}}]}
    path.write_text(json.dumps(data))
    with pytest.raises(DirectError, match="garbled.*n/a"):
        read_direct(path)
    data["arcs"][0]["loads"]["h0"]["fall"] = {**entry, "stopped_at_stop_time": ["s1"]}
    path.write_text(json.dumps(data))
    with pytest.raises(DirectError, match="garbled.*stopped_at_stop_time"):
        read_direct(path)
    path.write_text("{")
    with pytest.raises(DirectError, match="garbled"):
        read_direct(path)
