import re

import pytest

from vane_load import liberty
from vane_load.characterise import ArcPlan
from vane_load.decks import DeckWriter
from vane_load.logic import EdgeSetup
from vane_load.stage import Corner

VDD = 1.8


def read(header_text, lower, upper, derate, tmp_path):
    return liberty.read_header(header_text(lower, upper, derate), tmp_path / "small.lib")


def inverter_arc():
    slews = [0.01, 1.5]
    loads = [0.0005, 0.5]
    tables = {
        "cell_rise": liberty.Table(slews, loads, [[0.03, 2.1], [0.2, 2.4]]),
        "cell_fall": liberty.Table(slews, loads, [[0.02, 1.3], [0.15, 1.6]]),
        "rise_transition": liberty.Table(slews, loads, [[0.02, 4.0], [0.5, 4.1]]),
        "fall_transition": liberty.Table(slews, loads, [[0.015, 2.5], [0.4, 2.6]]),
    }
    return liberty.Arc("inv", "Y", "A", "combinational", "negative_unate", None, tables)


def falling_point(header):
    writer = DeckWriter(header, Corner("tt", "tt", VDD, 25.0),
                        "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice", 1e-9, 1e-12)
    edges = {"rise": EdgeSetup("fall", [{}], 0), "fall": EdgeSetup("rise", [{}], 1)}
    plan = ArcPlan(inverter_arc(), edges, [0.3], [0.01])
    lines, count, _ = writer.point("p0", plan, "fall", {}, 0.3, 0.01, ["A"])
    assert count == 4
    return lines


def ramp_of(lines):
    ramps = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam a_tr=")]
    assert len(ramps) == 1
    return ramps[0]


def meas_levels(lines):
    levels = {}
    for line in lines:
        match = re.fullmatch(r"meas tran (\w+) when v\((\w+)\)=(\S+) (rise|fall)=1", line)
        if match:
            levels[match[1]] = (match[2], float(match[3]), match[4])
    return levels


def test_twenty_eighty(header_text, tmp_path):
    header = read(header_text, 20, 80, 1.0, tmp_path)
    assert header.slew_lower == {"rise": 20.0, "fall": 20.0}
    assert header.slew_upper == {"rise": 80.0, "fall": 80.0}
    assert header.slew_derate == 1.0
    assert header.capacitance_unit == (1.0, "pf")
    assert header.conditions == {"process": 1.0, "voltage": 1.8, "temperature": 25.0}

    # 0.3 * 1.0 / 0.6
    assert header.ramp_time(0.3, "rise") == pytest.approx(0.5, rel=1e-9)
    # 0.6 / 1.0
    assert header.table_slew(1.0, 1.6) == pytest.approx(0.6, rel=1e-9)

    lines = falling_point(header)
    assert ramp_of(lines) == pytest.approx(0.5e-9, rel=1e-6)
    assert meas_levels(lines) == {
        "tin": ("a", pytest.approx(0.9, rel=1e-9), "rise"),
        "tout": ("y", pytest.approx(0.9, rel=1e-9), "fall"),
        "tlo": ("y", pytest.approx(0.36, rel=1e-9), "fall"),
        "thi": ("y", pytest.approx(1.44, rel=1e-9), "fall"),
    }


def test_thirty_seventy_derated(header_text, tmp_path):
    header = read(header_text, 30, 70, 0.5, tmp_path)
    assert header.slew_derate == 0.5

    # the table slew is the threshold time over the derate
    assert header.ramp_time(0.3, "rise") == pytest.approx(0.3 * 0.5 / 0.4, rel=1e-9)
    assert header.table_slew(1.0, 1.6) == pytest.approx(1.2, rel=1e-9)
    assert header.table_slew(1.6, 1.0) == pytest.approx(1.2, rel=1e-9)

    lines = falling_point(header)
    assert ramp_of(lines) == pytest.approx(0.3 * 0.5 / 0.4 * 1e-9, rel=1e-6)
    assert meas_levels(lines) == {
        "tin": ("a", pytest.approx(0.9, rel=1e-9), "rise"),
        "tout": ("y", pytest.approx(0.9, rel=1e-9), "fall"),
        "tlo": ("y", pytest.approx(0.54, rel=1e-9), "fall"),
        "thi": ("y", pytest.approx(1.26, rel=1e-9), "fall"),
    }
