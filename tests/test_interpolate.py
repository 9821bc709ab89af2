# Table interpolation tests

import pytest

from yagelib import liberty
from yagelib.liberty import LibertyError

CONSTRAINED = (0.0186, 0.2, 0.51636, 2.5074)
RELATED = (0.0186, 0.51636, 1.263)


def corners(point):
    """A table that is bilinear in each grid cell, with a different twist in every cell, so that
    every corner differs and a wrong cell or a swapped axis gives another value."""
    constrained, related = point
    return 0.1 + 0.3 * constrained - 0.05 * related + 0.07 * constrained * related * (1 + CONSTRAINED.index(constrained))


TABLE = {(constrained, related): corners((constrained, related)) for constrained in CONSTRAINED for related in RELATED}


def bilinear(row, column, point):
    """The bilinear value by hand from the four corners of the grid cell (row, column)."""
    c0, c1 = CONSTRAINED[row], CONSTRAINED[row + 1]
    r0, r1 = RELATED[column], RELATED[column + 1]
    s = (point[0] - c0) / (c1 - c0)
    t = (point[1] - r0) / (r1 - r0)
    return ((1 - s) * (1 - t) * TABLE[(c0, r0)] + (1 - s) * t * TABLE[(c0, r1)]
            + s * (1 - t) * TABLE[(c1, r0)] + s * t * TABLE[(c1, r1)])


def test_corners_all_differ():
    assert len(set(TABLE.values())) == len(TABLE)


def test_grid_points_read_back():
    for point, value in TABLE.items():
        assert liberty.interpolate(TABLE, point) == pytest.approx(value, abs=1e-15)


@pytest.mark.parametrize("point, cell", [
    ((0.1, 0.3), (0, 0)),
    ((0.4, 0.9), (1, 1)),
    ((1.9, 1.0), (2, 1)),
    ((0.1, 1.0), (0, 1)),
], ids=["first_interval_both", "middle", "last_interval_both", "first_and_last"])
def test_off_grid_in_both_axes(point, cell):
    value = liberty.interpolate(TABLE, point)

    print(f"{point}: {value:.6f}")
    assert value == pytest.approx(bilinear(*cell, point), abs=1e-15)


@pytest.mark.parametrize("point, cell", [
    ((3.0, 0.3), (2, 0)),
    ((0.3, 1.5), (1, 1)),
    ((3.0, 1.5), (2, 1)),
    ((0.01, 0.01), (0, 0)),
], ids=["past_last_constrained", "past_last_related", "past_both", "below_first"])
def test_past_the_index_extrapolates_the_end_interval(point, cell):
    assert liberty.interpolate(TABLE, point) == pytest.approx(bilinear(*cell, point), abs=1e-15)


def test_swapped_axes_read_another_value():
    point = (0.4, 0.9)
    assert liberty.interpolate(TABLE, point) != pytest.approx(liberty.interpolate(TABLE, point[::-1]), abs=1e-6)


def test_one_axis_table():
    table = {(0.0186,): 0.109, (0.065,): 0.12, (0.51636,): 0.8606}

    assert liberty.interpolate(table, (0.3,)) == pytest.approx(0.12 + (0.8606 - 0.12) * (0.3 - 0.065) / (0.51636 - 0.065))
    assert liberty.interpolate(table, (0.6,)) == pytest.approx(0.12 + (0.8606 - 0.12) * (0.6 - 0.065) / (0.51636 - 0.065))


@pytest.mark.parametrize("table, point, message", [
    ({point: value for point, value in TABLE.items() if point != (0.2, 0.51636)}, (0.1, 0.3), "grid of"),
    ({}, (0.1, 0.3), "empty"),
    ({(0.0186,): 0.1}, (0.1,), "two index values"),
    (TABLE, (0.1,), "does not fit"),
    ({(0.0186,): 0.1, (0.0186, 0.5): 0.2}, (0.1,), "different dimensions"),
], ids=["missing_point", "empty", "single_value", "wrong_point", "mixed"])
def test_garbled_table_raises(table, point, message):
    with pytest.raises(LibertyError, match=message):
        liberty.interpolate(table, point)
