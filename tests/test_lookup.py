import pytest

from vane_load.liberty import OneAxisTable, Table

# unequal spacing on both axes, and no single bilinear plane fits the values
SLEWS = [0.1, 0.3, 0.8]
LOADS = [1.0, 2.0, 4.0, 8.0]
VALUES = [[1.0, 2.0, 4.5, 7.0],
          [1.5, 3.5, 5.0, 9.5],
          [2.5, 4.0, 8.0, 12.0]]


def bilinear(z00, z10, z01, z11, u, v):
    return (1 - u) * (1 - v) * z00 + u * (1 - v) * z10 + (1 - u) * v * z01 + u * v * z11


@pytest.fixture
def table():
    return Table(SLEWS, LOADS, VALUES)


@pytest.mark.parametrize("x, y, expected", [
    # u = 0.05 / 0.2 = 0.25, v = 0.5 / 1 = 0.5
    # 0.375 * 1.0 + 0.125 * 1.5 + 0.375 * 2.0 + 0.125 * 3.5 = 1.75
    (0.15, 1.5, 1.75),
    # u = 0.2 / 0.5 = 0.4, v = 1 / 2 = 0.5
    # 0.3 * 3.5 + 0.2 * 4.0 + 0.3 * 5.0 + 0.2 * 8.0 = 4.95
    (0.5, 3.0, 4.95),
    # last interval of both axes: u = 0.4 / 0.5 = 0.8, v = 3 / 4 = 0.75
    # 0.05 * 5.0 + 0.2 * 8.0 + 0.15 * 9.5 + 0.6 * 12.0 = 10.475
    (0.7, 7.0, 10.475),
    # on a slew index, between loads: u = 0, v = 0.5
    # 0.5 * 5.0 + 0.5 * 9.5 = 7.25
    (0.3, 6.0, 7.25),
])
def test_inside(table, x, y, expected):
    value, extrapolated = table.lookup(x, y)
    assert value == pytest.approx(expected, rel=1e-9)
    assert not extrapolated


def test_hand_values_follow_the_formula():
    assert bilinear(1.0, 1.5, 2.0, 3.5, 0.25, 0.5) == pytest.approx(1.75, rel=1e-12)
    assert bilinear(3.5, 4.0, 5.0, 8.0, 0.4, 0.5) == pytest.approx(4.95, rel=1e-12)
    assert bilinear(5.0, 8.0, 9.5, 12.0, 0.8, 0.75) == pytest.approx(10.475, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (0.1, 1.0, 1.0),
    (0.3, 2.0, 3.5),
    (0.8, 4.0, 8.0),
    (0.1, 8.0, 7.0),
    (0.8, 1.0, 2.5),
    (0.8, 8.0, 12.0),
])
def test_grid_points(table, x, y, expected):
    value, extrapolated = table.lookup(x, y)
    assert value == pytest.approx(expected, rel=1e-9)
    assert not extrapolated


@pytest.mark.parametrize("x, y, expected", [
    # above the slews, last interval: u = 0.7 / 0.5 = 1.4, v = 0.5
    # -0.2 * 3.5 + 0.7 * 4.0 - 0.2 * 5.0 + 0.7 * 8.0 = 6.7
    (1.0, 3.0, 6.7),
    # above the loads, last interval: u = 0.25, v = 6 / 4 = 1.5
    # -0.375 * 4.5 - 0.125 * 5.0 + 1.125 * 7.0 + 0.375 * 9.5 = 9.125
    (0.15, 10.0, 9.125),
    # below the slews on a load index: u = -0.05 / 0.2 = -0.25, v = 0
    # 1.25 * 2.0 - 0.25 * 3.5 = 1.625
    (0.05, 2.0, 1.625),
    # below the loads on a slew index: u = 0, v = -0.5
    # 1.5 * 1.5 - 0.5 * 3.5 = 0.5
    (0.3, 0.5, 0.5),
    # beyond the last corner: u = 1.0 / 0.5 = 2, v = 8 / 4 = 2
    # 1 * 5.0 - 2 * 8.0 - 2 * 9.5 + 4 * 12.0 = 18
    (1.3, 12.0, 18.0),
])
def test_extrapolated(table, x, y, expected):
    value, extrapolated = table.lookup(x, y)
    assert value == pytest.approx(expected, rel=1e-9)
    assert extrapolated


def test_one_axis():
    table = OneAxisTable([0.1, 0.4, 1.0], [2.0, 3.5, 4.1])

    # u = 0.2 / 0.6, 3.5 + (0.6 / 3) = 3.7
    value, extrapolated = table.lookup(0.6)
    assert value == pytest.approx(3.7, rel=1e-9)
    assert not extrapolated

    # u = 0.9 / 0.6 = 1.5, 3.5 + 1.5 * 0.6 = 4.4
    value, extrapolated = table.lookup(1.3)
    assert value == pytest.approx(4.4, rel=1e-9)
    assert extrapolated
