# Grid check tests

import pytest

from yagelib.checks import grid
from yagelib.checks.grid import Comparison, GridError

CELL = "sg13g2_dfrbp_1"
INDEX = (0.0186, 0.2, 0.51636, 2.5074)
KINDS = {"recovery": "recovery", "clock_high": "clock_high"}
# 20 to 80% of the swing, so a ramp from rail to rail lasts slew / 0.6
FRACTION = 0.6


def plane(point):
    return 0.1 + 0.3 * point[0] - 0.02 * point[1]


RECOVERY = {(c, r): plane((c, r)) for c in INDEX for r in INDEX}
PULSE = {(s,): 0.1 + 1.5 * s for s in INDEX}
TABLES = {(CELL, "recovery", ""): (("d1_clocked", "d1_quiet"), RECOVERY),
          (CELL, "clock_high", ""): (("capture0", "capture1"), PULSE),
          (CELL, "clock_high", "D"): (("capture1",), PULSE)}
FIRST = (round(0.0186 + 0.37 * (0.2 - 0.0186), 6), round(0.0186 + 0.37 * (0.2 - 0.0186), 6))
LAST = (round(0.51636 + 0.63 * (2.5074 - 0.51636), 6), round(0.51636 + 0.63 * (2.5074 - 0.51636), 6))


def directs(offset=0.0, state_offsets=None):
    """Direct values that lie on the tables, shifted by offset (ns), per state where given."""
    state_offsets = state_offsets or {}
    values = {}
    for (cell, arc, when), (states, table) in TABLES.items():
        axes = [sorted({point[axis] for point in table}) for axis in range(len(next(iter(table))))]
        for point in grid.check_points(axes):
            for state in states:
                exact = plane(point) if arc == "recovery" else 0.1 + 1.5 * point[0]
                values[(cell, arc, state, point)] = exact + offset + state_offsets.get(state, 0.0)
    return values


def test_check_points_lie_in_the_first_and_last_intervals():
    points = grid.check_points([INDEX, INDEX])

    print(points)
    assert points == [FIRST, LAST]
    assert all(value not in INDEX for point in points for value in point)


def test_tables_on_their_direct_values_pass():
    comparisons = grid.compare(TABLES, directs(), KINDS, FRACTION)

    assert len(comparisons) == 6
    assert all(comparison.error < 1e-12 for comparison in comparisons)
    assert grid.worst_by_arc(comparisons) == {}


@pytest.mark.parametrize("offset, passed", [(0.00299, True), (0.00301, False), (-0.00301, False)],
                         ids=["inside", "just_past", "just_past_below"])
def test_recovery_bound_of_three_ps(offset, passed):
    values = directs()
    for key in values:
        if key[1] == "recovery" and key[3] == LAST:
            values[key] += offset

    comparisons = [c for c in grid.compare(TABLES, values, KINDS, FRACTION) if c.arc == "recovery" and c.point == LAST]

    assert [comparison.passed for comparison in comparisons] == [passed]


@pytest.mark.parametrize("share, passed", [(0.95 + 1e-6, True), (0.95 - 1e-6, False)], ids=["inside", "just_past"])
def test_pulse_bound_is_five_percent_of_a_long_width(share, passed):
    # a direct value of table / 0.95 lies exactly 5% of itself above the table, far above 2 ps
    values = directs()
    last = (LAST[0],)
    for key in values:
        if key[1] == "clock_high" and key[3] == last:
            values[key] = (0.1 + 1.5 * last[0]) / share

    comparisons = [c for c in grid.compare(TABLES, values, KINDS, FRACTION) if c.point == last]

    assert [comparison.passed for comparison in comparisons] == [passed, passed]


@pytest.mark.parametrize("error, passed", [(0.00199, True), (0.00201, False)], ids=["inside", "just_past"])
def test_pulse_bound_is_two_ps_for_a_short_width(error, passed):
    # a 30 ps width has 5% of 1.5 ps, so 2 ps holds
    tables = {(CELL, "clock_high", ""): (("capture0",), {(0.0186,): 0.03, (0.2,): 0.03})}
    values = {(CELL, "clock_high", "capture0", point): 0.03 + error for point in grid.check_points([(0.0186, 0.2)])}

    comparisons = grid.compare(tables, values, KINDS, FRACTION)

    assert [comparison.passed for comparison in comparisons] == [passed, passed]


@pytest.mark.parametrize("worse", ["d1_clocked", "d1_quiet"])
def test_unconditional_table_is_held_to_the_worst_state(worse):
    values = directs(state_offsets={worse: 0.004})

    comparisons = [c for c in grid.compare(TABLES, values, KINDS, FRACTION) if c.arc == "recovery"]

    # the worse state lies 4 ps above the table in either order, so both points miss
    assert [round(comparison.error * 1e3, 6) for comparison in comparisons] == [4.0, 4.0]


def test_when_table_is_held_to_its_own_state():
    values = directs(state_offsets={"capture0": 0.02})

    comparisons = {(c.when, c.point): c for c in grid.compare(TABLES, values, KINDS, FRACTION) if c.arc == "clock_high"}

    assert comparisons[("D", (FIRST[0],))].passed
    assert not comparisons[("", (FIRST[0],))].passed


def test_missing_direct_value_raises():
    values = directs()
    del values[(CELL, "recovery", "d1_quiet", LAST)]

    with pytest.raises(GridError, match="no direct value for d1_quiet"):
        grid.compare(TABLES, values, KINDS, FRACTION)


@pytest.mark.parametrize("first, second", [(0.004, 0.005), (0.005, 0.004)])
def test_worst_miss_of_an_arc_in_both_orders(first, second):
    comparisons = [Comparison(CELL, "recovery", "", FIRST, 0.1, 0.1 + first, first, 0.003),
                   Comparison(CELL, "recovery", "", LAST, 0.2, 0.2 + second, second, 0.003)]

    worst = grid.worst_by_arc(comparisons)

    assert worst[(CELL, "recovery")].error == max(first, second)


def test_missing_library_raises(tmp_path):
    with pytest.raises(GridError, match="cannot read"):
        grid.check(tmp_path / "absent.lib", [], None, None, tmp_path / "out.json")


# arcs that a library leaves out
def test_left_out_arcs_are_read_from_the_last_writing(tmp_path, monkeypatch):
    from yagelib import cli

    monkeypatch.setattr(cli, "BUILD", tmp_path)
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "left_out_a.json").write_text('{"sg13g2_dfrbp_1 recovery": "missed", '
                                                          '"sg13g2_dfrbp_1 reset_b_pulse": "missed"}')
    (tmp_path / "results" / "left_out_b.json").write_text('{"sg13g2_dfrbp_1": "no arc left"}')

    assert cli.left_out_arcs("a") == {(CELL, "recovery"), (CELL, "reset_b_pulse")}
    with pytest.raises(cli.ConfigError, match="left out whole"):
        cli.left_out_arcs("b")
    with pytest.raises(cli.ConfigError, match="cannot read"):
        cli.left_out_arcs("c")
