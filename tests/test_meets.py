# Pulse meets of aged tables

import pytest

from yagelib import ageing_report, arcs, cells, characterise
from yagelib.checks import grid
from yagelib.liberty import interpolate
from yagelib.refine import refine_arc

FRACTION = 0.6
CELL = "sg13g2_dfrbp_1"


def width(slew, intrinsic=0.16, slope=0.1):
    """A made-up pulse: an intrinsic width that grows with the slew, never below its own ramp."""
    own = intrinsic + slope * slew
    ramp = slew / FRACTION
    return (max(own, ramp), ramp >= own)


def drive(generator, measured):
    """Answer a refinement's requests from the made-up pulse, and count what it asked for."""
    try:
        request = next(generator)
        while True:
            measured += request
            request = generator.send({"capture0": {point: width(point[0]) for point in request}})
    except StopIteration as stop:
        return stop.value


# meets that an aged condition moves
def test_meet_between_index_values_joins_the_index():
    axis = [0.0186, 0.089569, 0.51636, 1.263]
    values = {"capture0": {(slew,): width(slew) for slew in axis}}
    measured = []

    result, values = drive(refine_arc("clock_low", [axis], ["capture0"], values=values, edge_fraction=FRACTION,
                                      midpoints=False), measured)

    # 0.16 + 0.1 s = s / 0.6 at s = 0.096 / 0.94
    meet = 0.096 / 0.94
    added = [slew for _, slew in result.added]
    print(f"meet {meet:.6f} ns, added {added}, {len(measured)} slews measured")
    assert len(added) == 1
    # the slew is bisected to a quarter of 5% of the ramp there
    assert meet <= added[0] <= meet * (1 + 0.25 * 0.05) + 1e-6
    assert result.axes == [sorted(axis + added)]
    assert all(axis[1] < point[0] < axis[2] for point in measured)
    assert result.residual is None


def test_meet_already_in_the_index_adds_nothing():
    meet = round(0.096 / 0.94 + 1e-6, 6)
    axis = [0.0186, 0.089569, meet, 0.51636]
    values = {"capture0": {(slew,): width(slew) for slew in axis}}
    measured = []

    result, _ = drive(refine_arc("clock_low", [axis], ["capture0"], values=values, edge_fraction=FRACTION,
                                 midpoints=False), measured)

    # one run just below the meet settles it
    print(f"added {result.added}, slews measured {measured}")
    assert result.added == [] and len(measured) == 1
    assert result.axes == [axis]


# the grid check around each written meet
MISSING_MEET = {(0.0186,): 0.1619, (0.089569,): 0.1733, (0.51636,): 0.51636 / FRACTION, (1.263,): 1.263 / FRACTION}


def test_meet_point_lies_where_the_ramp_reaches_the_last_bisected_width():
    points = grid.meet_points(MISSING_MEET, FRACTION)

    # 0.1733 ns of width is the ramp of a 0.10398 ns slew, and 37% into the next interval above
    print(points)
    assert points == [(0.10398,), (round(0.51636 + 0.37 * (1.263 - 0.51636), 6),)]


def test_table_without_its_meet_misses_and_one_with_it_passes():
    # The aged low clock pulse of finding 20, bisected at 173.3 ps at 0.089569 ns, is made up as an
    # intrinsic width of 167.5 ps + 0.065 s, which meets its ramp at 0.1675 / (1 / 0.6 - 0.065) ns.
    meet = 0.10458
    kinds = {"clock_low": "clock_low"}
    missing = {(CELL, "clock_low", ""): (("capture0",), MISSING_MEET)}
    present = {(CELL, "clock_low", ""): (("capture0",), {**MISSING_MEET, (meet,): meet / FRACTION})}
    direct = {(CELL, "clock_low", "capture0", point): width(point[0], 0.1675, 0.065)[0]
              for table in (missing, present) for point in grid.table_points(table[(CELL, "clock_low", "")][1], FRACTION)}

    without = {c.point: c for c in grid.compare(missing, direct, kinds, FRACTION)}
    with_meet = grid.compare(present, direct, kinds, FRACTION)

    for comparison in [*without.values(), *with_meet]:
        print(f"{comparison.point}: table {comparison.table * 1e3:.2f} ps, direct {comparison.direct * 1e3:.2f} ps")
    assert not without[(0.10398,)].passed
    assert all(comparison.passed for comparison in with_meet)


def test_bisected_table_has_no_meet_point():
    table = {(0.0186,): 0.3, (0.2,): 0.35, (0.5,): 0.4}

    assert grid.meet_points(table, FRACTION) == []
    assert grid.table_points(table, FRACTION) == grid.check_points([[0.0186, 0.2, 0.5]])


# measure followed by compare, every arc and table
class StandIn:
    """Answers every task with a made-up value and records what it was asked."""

    def __init__(self):
        self.asked = []

    def run(self, tasks):
        for task in tasks:
            self.asked.append((task.arc.name, task.state.name, task.point))
            task.search.value = self.value(task.arc.name, task.state.name, task.point)

    @staticmethod
    def value(arc, state, point):
        offset = 0.001 if state.endswith("1") or state.endswith("quiet") else 0.0
        if len(point) == 2:
            return 0.1 + 0.02 * point[0] - 0.03 * point[1] + offset
        return max(0.15 + 0.1 * point[0] + offset, point[0] / FRACTION)


class Header:
    constraint_index = (0.0186, 0.51636, 1.263, 2.5074)
    slew_fraction = FRACTION


def made_up_tables(cell):
    """The unconditional table of every arc, the worst state at each index point, and the when
    table of the clock pulse's first state."""
    tables = {}
    for arc in arcs.cell_arcs(cell):
        points = characterise.grid(Header(), arc, cell)
        states = tuple(state.name for state in arc.states)
        tables[(cell.name, arc.name, "")] = (states, {point: max(StandIn.value(arc.name, state, point)
                                                                  for state in states) for point in points})
        if arc.name == "clock_high":
            first = states[0]
            tables[(cell.name, arc.name, "!D")] = ((first,), {point: StandIn.value(arc.name, first, point)
                                                             for point in points})
    return tables


def test_measure_asks_every_state_of_every_arc_at_every_table_point():
    cell = cells.load_cell(CELL)
    tables = made_up_tables(cell)
    stand_in = StandIn()

    directs = grid.measure(stand_in, [cell], tables, Header())
    comparisons = grid.compare(tables, directs, {arc.name: arc.kind for arc in arcs.cell_arcs(cell)},
                               FRACTION)

    # every arc measured in every state, and every table compared at each of its points
    measured = {(arc, state) for arc, state, _ in stand_in.asked}
    wanted = {(arc.name, state.name) for arc in arcs.cell_arcs(cell) for state in arc.states}
    print(f"{len(stand_in.asked)} direct runs, {len(comparisons)} comparisons")
    assert measured == wanted
    assert {(c.arc, c.when) for c in comparisons} == {(arc, when) for _, arc, when in tables}
    for (_, arc, when), (states, values) in tables.items():
        assert sum(c.arc == arc and c.when == when for c in comparisons) == len(grid.table_points(values, FRACTION))
    assert all(c.error < 1e-9 for c in comparisons if len(c.point) == 2)


def test_measure_refuses_a_table_of_another_cell():
    cell = cells.load_cell(CELL)
    tables = {("sg13g2_nocell", "recovery", ""): (("a",), {(0.1, 0.1): 0.1, (0.2, 0.1): 0.1,
                                                          (0.1, 0.2): 0.1, (0.2, 0.2): 0.1})}

    with pytest.raises(grid.GridError, match="no arc"):
        grid.measure(StandIn(), [cell], tables, Header())


# aged tables with points that fresh lacks
def rows(table):
    return [{"cell": "c", "arc": "clock_low", "state": "s", "point": list(point), "value": value}
            for point, value in table.items()]


def test_moves_skip_the_meet_that_only_the_aged_table_holds():
    fresh = {(0.0186,): 0.160, (0.51636,): 0.8606}
    aged = {(0.0186,): 0.163, (0.10415,): 0.1736, (0.51636,): 0.8606}

    least, median, greatest, count, failed = ageing_report.table_moves(rows(fresh), rows(aged))[("c", "clock_low")]

    assert (count, failed) == (2, 0)
    assert (least, greatest) == (pytest.approx(0.0), pytest.approx(0.003))


def test_moves_refuse_an_aged_table_that_lacks_a_fresh_point():
    fresh = {(0.0186,): 0.160, (0.51636,): 0.8606}

    with pytest.raises(ageing_report.AgeingReportError, match="lacks"):
        ageing_report.table_moves(rows(fresh), rows({(0.0186,): 0.163, (0.10415,): 0.1736}))


def test_interpolation_across_a_missing_meet_is_what_finding_20_reads():
    # at 0.1 ns the table without the aged meet reads about 190 ps, as the committed library did
    value = interpolate(MISSING_MEET, (0.1,))

    print(f"{value * 1e3:.1f} ps")
    assert value == pytest.approx(0.1733 + (0.1 - 0.089569) / (0.51636 - 0.089569) * (0.8606 - 0.1733), abs=1e-6)
    assert 0.189 < value < 0.191


def test_meets_added_lists_only_slews_off_the_fresh_index():
    fresh = {"c": {"clock_low": [[0.0186, 0.089569, 0.51636]], "recovery": [[0.0186, 0.5], [0.0186, 0.5]]}}
    aged = {"c": {"clock_low": [[0.0186, 0.089569, 0.10458, 0.51636]], "recovery": [[0.0186, 0.5], [0.0186, 0.5]]}}

    assert ageing_report.meets_added(fresh, aged) == {("c", "clock_low"): [0.10458]}
    assert ageing_report.meets_added(fresh, fresh) == {}
