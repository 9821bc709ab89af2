# Prediction and schedule tests

import statistics

import pytest

from yagelib import cells, characterise
from yagelib.predict import predict
from yagelib.search import Bisection, SearchError

INDEX = (0.0186, 0.51636, 1.263, 2.5074)
POINTS = [(constrained, related) for constrained in INDEX for related in INDEX]
CELL = "sg13g2_dfrbp_1"


def plane(point):
    """A table whose corners all differ, straight along both axes."""
    return 0.1 + 0.2 * point[0] - 0.05 * point[1]


# predict single points
def test_nothing_finished_gives_no_prediction():
    assert predict({}, (0.0186, 0.0186), POINTS) is None


def test_interpolation_between_sides_of_an_axis():
    finished = {(0.0186, 0.0186): 0.10, (0.0186, 2.5074): 0.30}

    value = predict(finished, (0.0186, 1.263), POINTS)

    print(f"interpolated {value:.6f} ns")
    assert value == pytest.approx(0.10 + 0.20 * (1.263 - 0.0186) / (2.5074 - 0.0186))


def test_interpolation_is_preferred_to_the_plane():
    finished = {point: plane(point) for point in POINTS if point != (1.263, 1.263)}
    finished[(1.263, 0.51636)] += 0.01

    value = predict(finished, (1.263, 1.263), POINTS)

    # both lines through the point agree on the plane, but the first axis is interpolated first
    assert value == pytest.approx(plane((1.263, 1.263)))


@pytest.mark.parametrize("corner", [(-1, -1), (-1, 1), (1, -1), (1, 1)])
def test_plane_through_each_adjacent_cell(corner):
    point = (1.263, 0.51636)
    row, column = INDEX.index(point[0]) + corner[0], INDEX.index(point[1]) + corner[1]
    finished = {(INDEX[row], point[1]): 0.30, (point[0], INDEX[column]): 0.20, (INDEX[row], INDEX[column]): 0.25}

    assert predict(finished, point, POINTS) == pytest.approx(0.30 + 0.20 - 0.25)


def bent(point):
    """A table whose corners all differ, bent along both axes."""
    return 0.1 + 0.2 * point[0] ** 0.5 - 0.05 * point[1] ** 0.5


def along(axis, coordinate, other=0.51636):
    return (coordinate, other) if axis == 0 else (other, coordinate)


@pytest.mark.parametrize("nearest_first", [True, False], ids=["nearest_first", "farthest_first"])
@pytest.mark.parametrize("axis", [0, 1], ids=["constrained", "related"])
def test_interpolation_takes_the_nearest_lower_point(axis, nearest_first):
    lower = [0.51636, 0.0186] if nearest_first else [0.0186, 0.51636]
    line = [along(axis, coordinate) for coordinate in lower + [2.5074]]
    finished = {point: bent(point) for point in line}

    value = predict(finished, along(axis, 1.263), POINTS)

    near, high = along(axis, 0.51636), along(axis, 2.5074)
    expected = bent(near) + (bent(high) - bent(near)) * (1.263 - 0.51636) / (2.5074 - 0.51636)
    far = along(axis, 0.0186)
    through_far = bent(far) + (bent(high) - bent(far)) * (1.263 - 0.0186) / (2.5074 - 0.0186)
    print(f"axis {axis}: predicted {value * 1e3:.2f} ps, line from 0.51636 ns {expected * 1e3:.2f} ps, "
          f"line from 0.0186 ns {through_far * 1e3:.2f} ps, table {bent(along(axis, 1.263)) * 1e3:.2f} ps")
    assert abs(expected - through_far) > 0.005
    assert value == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("nearest_first", [True, False], ids=["nearest_first", "farthest_first"])
@pytest.mark.parametrize("axis", [0, 1], ids=["constrained", "related"])
def test_interpolation_takes_the_nearest_upper_point(axis, nearest_first):
    upper = [1.263, 2.5074] if nearest_first else [2.5074, 1.263]
    line = [along(axis, coordinate, 1.263) for coordinate in [0.0186] + upper]
    finished = {point: bent(point) for point in line}

    value = predict(finished, along(axis, 0.51636, 1.263), POINTS)

    low, near = along(axis, 0.0186, 1.263), along(axis, 1.263, 1.263)
    expected = bent(low) + (bent(near) - bent(low)) * (0.51636 - 0.0186) / (1.263 - 0.0186)
    far = along(axis, 2.5074, 1.263)
    through_far = bent(low) + (bent(far) - bent(low)) * (0.51636 - 0.0186) / (2.5074 - 0.0186)
    print(f"axis {axis}: predicted {value * 1e3:.2f} ps, line to 1.263 ns {expected * 1e3:.2f} ps, "
          f"line to 2.5074 ns {through_far * 1e3:.2f} ps")
    assert abs(expected - through_far) > 0.005
    assert value == pytest.approx(expected, abs=1e-9)


def test_extrapolation_in_the_last_interval():
    finished = {(0.0186, 0.51636): 0.06, (0.0186, 1.263): 0.02}

    value = predict(finished, (0.0186, 2.5074), POINTS)

    slope = (0.02 - 0.06) / (1.263 - 0.51636)
    assert value == pytest.approx(0.02 + slope * (2.5074 - 1.263))


def test_extrapolation_needs_the_next_two_grid_points():
    # the points two and three positions away leave a gap, so no line is drawn
    finished = {(0.0186, 0.51636): 0.06, (0.0186, 0.0186): 0.13}

    assert predict(finished, (0.0186, 2.5074), POINTS) is None
    assert predict(finished, (0.0186, 1.263), POINTS) == pytest.approx(
        0.06 + (0.06 - 0.13) / (0.51636 - 0.0186) * (1.263 - 0.51636))


def test_one_axis_table():
    points = [(slew,) for slew in INDEX]
    finished = {(0.0186,): 0.11, (0.51636,): 0.86}

    assert predict(finished, (1.263,), points) == pytest.approx(0.86 + 0.75 / 0.49776 * 0.74664)


# search from a prediction
def drive(search, boundary):
    while not search.done:
        search.update({x: x >= boundary for x in search.pending()})
    return search


# Three doublings of a +-5 ps bracket reach 5 + 10 + 20 + 40 = 75 ps on the side that missed
REACH = 0.075


@pytest.mark.parametrize("miss", [0.041, -0.041, REACH - 1e-5, -(REACH - 1e-5), REACH + 1e-5, -(REACH + 1e-5), 0.3, -0.5],
                         ids=["late_41ps", "early_41ps", "late_inside", "early_inside", "late_past", "early_past",
                              "late_300ps", "early_500ps"])
def test_prediction_that_misses_ends_at_the_boundary(miss):
    boundary = 0.1299
    search = Bisection(boundary - miss - 0.005, boundary - miss + 0.005, fallback=characterise.BRACKET)

    drive(search, boundary)

    print(f"miss {miss * 1e3:+.3f} ps: {search.value * 1e3:.3f} ps after {search.runs} runs, "
          f"{'restarted' if search.restarted else 'no restart'}")
    assert search.restarted == (abs(miss) > REACH)
    assert boundary <= search.value <= boundary + 1e-4


def test_prediction_past_the_own_bracket_still_fails():
    search = Bisection(0.3 - 0.005, 0.3 + 0.005, fallback=characterise.BRACKET)

    with pytest.raises(SearchError, match="does not straddle"):
        drive(search, 15.5)


def test_prediction_on_target_takes_seven_runs():
    boundary = 0.1299
    search = drive(Bisection(boundary + 0.0012 - 0.005, boundary + 0.0012 + 0.005, fallback=characterise.BRACKET), boundary)

    # seven halvings of 10 ps reach 0.08 ps, and neither end of the bracket is run
    assert search.runs == 7


def test_pulse_prediction_below_its_ramp(cell, header, arc_state):
    # At 0.065 ns the ramp is 108.3 ps, and a prediction of 100 ps would ask for a negative flat top
    arc, state = arc_state("clock_high", "capture1")
    slew = 0.065
    ramp = slew / header.slew_fraction
    task = characterise.new_task(cell, arc, state, (slew,), header, around=0.100)

    assert task.search.low == pytest.approx(ramp)
    assert task.search.high > task.search.low
    assert task.search.pending() == [ramp]

    # a width 20 ps past the ramp is still found
    boundary = ramp + 0.020
    drive(task.search, boundary)
    print(f"ramp {ramp * 1e3:.1f} ps, width {task.search.value * 1e3:.3f} ps after {task.search.runs} runs")
    assert boundary <= task.search.value <= boundary + 1e-4
    assert not task.search.edge_limited


# schedule a whole cell against made-up tables
class TableRunner:
    """Answers every run from a known table instead of ngspice."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.rounds = 0
        self.order = []

    def run(self, tasks, feed=None):
        tasks = list(tasks)
        while True:
            added = [] if feed is None else feed(tasks, idle=all(task.done for task in tasks))
            self.order.append([(task.arc.name, task.state.name, task.point) for task in added])
            tasks += added
            active = [task for task in tasks if not task.done]
            if not active:
                return
            self.rounds += 1
            for task in active:
                if task.needs_nominal:
                    task.nominal = 0.2
                    continue
                boundary = self.boundary(task)
                task.search.update({x: x >= boundary for x in task.search.pending()})


def made_up_boundary(task):
    """Recovery bends along the related slew, removal is minus recovery plus a window of 10 to
    30 ps, the quiet history is 0.3 ps later, and pulses are bisected only at the smallest slew."""
    point = task.point
    if task.arc.kind in ("recovery", "removal"):
        recovery = 0.13 + 0.2 * point[0] - 0.06 * point[1] ** 0.5
        value = recovery if task.arc.kind == "recovery" else -recovery + 0.01 + 0.008 * point[0]
        return value + (0.0003 if task.state.name.endswith("quiet") else 0.0)
    ramp = point[0] / 0.6
    return ramp + (0.08 if point[0] < 0.1 else 0.0) + (0.01 if task.state.name.endswith("1") else 0.0)


@pytest.fixture(scope="module")
def kit_cell(cell):
    """The cell on the kit's index, whatever its description commits."""
    return cells.Cell(**{**cell.__dict__, "index": {}})


@pytest.fixture(scope="module")
def scheduled(kit_cell, header):
    runner = TableRunner(made_up_boundary)
    tasks = characterise.characterise_cells(runner, [kit_cell], header)
    return runner, tasks


def test_every_point_found(scheduled):
    runner, tasks = scheduled
    print(f"{len(tasks)} points in {runner.rounds} rounds")
    assert len(tasks) == 2 * 2 * 16 + 3 * 2 * 4
    for task in tasks:
        assert task.error is None
        boundary = made_up_boundary(task)
        assert boundary <= task.search.value <= boundary + 1e-4, task.label()


def test_seeds_start_first_and_removal_waits_for_recovery(scheduled):
    runner, tasks = scheduled
    first = runner.order[0]
    window = {(arc, state, point) for arc, state, point in first if arc in ("recovery", "removal")}
    assert window == {("recovery", "d1_clocked", point) for point in [(0.0186, 0.0186), (0.0186, 0.51636), (0.51636, 0.0186)]}

    # removal at a point never starts before recovery of the same state has finished there
    started = {}
    for round_number, added in enumerate(runner.order):
        for entry in added:
            started[entry] = round_number
    for task in tasks:
        if task.arc.name == "removal":
            recovery = next(other for other in tasks if other.arc.name == "recovery"
                            and other.state.name == task.state.name and other.point == task.point)
            assert started[("recovery", task.state.name, task.point)] < started[("removal", task.state.name, task.point)]
            assert recovery.search.value is not None


def test_most_points_start_from_a_prediction(scheduled):
    runner, tasks = scheduled
    predicted = [task for task in tasks if task.search.fallback is not None or task.search.restarted]
    bisected = [task.search.runs + (task.nominal is not None) for task in tasks if not task.search.edge_limited]
    print(f"{len(predicted)} of {len(tasks)} points predicted, {statistics.mean(bisected):.2f} runs per bisected point")
    assert len(predicted) >= len(tasks) - 3 - 3 * 4


def test_failed_seed_releases_its_table(kit_cell, header):
    # a seed that fails leaves its neighbours without a prediction, and they must still run
    def boundary(task):
        if task.arc.name == "recovery" and task.state.name == "d1_clocked" and task.point == (0.0186, 0.51636):
            task.error = "made-up failed run"
            return 0.0
        return made_up_boundary(task)

    runner = TableRunner(boundary)
    tasks = characterise.characterise_cells(runner, [kit_cell], header)

    failed = [task for task in tasks if task.error]
    assert [task.label() for task in failed] == [f"{CELL} recovery d1_clocked 0.0186/0.51636"]
    assert all(task.search.value is not None for task in tasks if not task.error)


# schedule an aged condition from another condition's values
def aged_boundary(task):
    """The made-up table moved by 2 ps plus 1 ps per ns of the constrained slew."""
    return made_up_boundary(task) + 0.002 + 0.001 * task.point[0]


@pytest.fixture(scope="module")
def aged_scheduled(kit_cell, header, scheduled):
    _, fresh = scheduled
    prior = {(task.cell.name, task.arc.name, task.state.name, task.point): task.search.value for task in fresh}
    runner = TableRunner(aged_boundary)
    return runner, characterise.characterise_cells(runner, [kit_cell], header, prior=prior), prior


def test_aged_points_found_from_the_prior(aged_scheduled):
    runner, tasks, prior = aged_scheduled
    print(f"{len(tasks)} points in {runner.rounds} rounds")
    assert len(tasks) == len(prior)
    for task in tasks:
        assert task.error is None
        boundary = aged_boundary(task)
        assert boundary <= task.search.value <= boundary + 1e-4, task.label()


def test_aged_first_corner_starts_around_the_prior_and_the_rest_add_a_residual(aged_scheduled):
    runner, tasks, prior = aged_scheduled

    # the first corner of every table starts at once, around the other condition's value
    first = set(runner.order[0])
    corners = {(task.arc.name, task.state.name, task.point) for task in tasks if all(s == 0.0186 for s in task.point)}
    assert first == corners
    for task in tasks:
        key = (task.cell.name, task.arc.name, task.state.name, task.point)
        if task.arc.kind in ("recovery", "removal"):
            middle = (task.search.low + task.search.high) / 2
            if (task.arc.name, task.state.name, task.point) in first:
                assert middle == pytest.approx(prior[key])
            elif 0.51636 in task.point:
                # a point off the coarse grid interpolates the residual of its finished neighbours,
                # exact here but for the bisection's 0.1 ps
                assert middle - prior[key] == pytest.approx(0.002 + 0.001 * task.point[0], abs=0.0003), task.label()
            else:
                # a coarse point takes the residual of the coarse points nearer the first corner
                assert middle - prior[key] == pytest.approx(0.002 + 0.001 * task.point[0], abs=0.0015), task.label()
        assert task.search.doublings == 0, task.label()


def test_aged_points_take_no_more_runs_than_fresh(scheduled, aged_scheduled):
    _, fresh = scheduled
    runner, aged, _ = aged_scheduled

    def mean_runs(tasks):
        return statistics.mean(task.search.runs + (task.nominal is not None) for task in tasks if not task.search.edge_limited)

    print(f"fresh {mean_runs(fresh):.2f}, aged {mean_runs(aged):.2f} runs per bisected point in {runner.rounds} rounds")
    assert mean_runs(aged) <= mean_runs(fresh)


def test_failed_prior_point_starts_from_its_own_bracket(kit_cell, header, scheduled):
    _, fresh = scheduled
    prior = {(task.cell.name, task.arc.name, task.state.name, task.point): task.search.value for task in fresh}
    missing = (CELL, "recovery", "d1_clocked", (1.263, 1.263))
    prior[missing] = None
    runner = TableRunner(aged_boundary)
    tasks = characterise.characterise_cells(runner, [kit_cell], header, prior=prior)
    task = next(task for task in tasks if (task.cell.name, task.arc.name, task.state.name, task.point) == missing)
    assert task.search.fallback is None and (task.search.low, task.search.high) == characterise.BRACKET
    assert task.search.value is not None


# narrow a predicted bracket by the misses of finished neighbours
TABLE = (CELL, "recovery", "d1_clocked")
MIDDLE = (0.51636, 0.51636)


def span_with(kit_cell, header, misses):
    scheduler = characterise.Scheduler([kit_cell], header)
    for table, point, miss in misses:
        scheduler.misses.setdefault(table, {})[point] = miss
    return scheduler.span(TABLE, MIDDLE)


@pytest.mark.parametrize("misses, span", [
    ([], characterise.SPAN),
    ([(0.0186, 0.0186, 0.00001)], characterise.SPAN),
    ([(0.0186, 0.0186, 0.00005), (0.0186, 0.51636, 0.0003)], 0.0006),
    ([(0.0186, 0.0186, 0.0003), (0.0186, 0.51636, 0.00005)], 0.0006),
    ([(0.0186, 0.0186, 0.0001), (1.263, 1.263, 0.0001)], characterise.LEAST_SPAN),
    ([(0.0186, 0.0186, 0.00013), (1.263, 1.263, 0.0001)], 0.00026),
    ([(0.0186, 0.0186, 0.0024), (1.263, 0.0186, 0.0001)], 0.0048),
    ([(0.0186, 0.0186, 0.0026), (1.263, 0.0186, 0.0001)], characterise.SPAN),
    ([(0.0186, 0.0186, 0.0001), (0.0186, 0.51636, 0.0001), (2.5074, 0.51636, 0.004)], characterise.LEAST_SPAN),
], ids=["none", "one_neighbour", "larger_second", "larger_first", "least", "just_past_least", "just_inside_most",
        "just_past_most", "two_steps_away"])
def test_span_from_the_misses_of_neighbours(kit_cell, header, misses, span):
    entries = [(TABLE, (constrained, related), miss) for constrained, related, miss in misses]

    found = span_with(kit_cell, header, entries)

    print(f"misses {[round(miss * 1e3, 3) for *_, miss in misses]} ps: span {found * 1e3:.3f} ps")
    assert found == pytest.approx(span)


def test_span_ignores_other_tables(kit_cell, header):
    other = (CELL, "recovery", "d1_quiet")
    entries = [(other, (0.0186, 0.0186), 0.0001), (other, (0.0186, 0.51636), 0.0001)]

    assert span_with(kit_cell, header, entries) == characterise.SPAN


def test_later_points_start_from_narrow_brackets(scheduled):
    runner, tasks = scheduled
    narrow = [task for task in tasks if task.search.fallback is not None
              and task.search.high - task.search.low < 2 * characterise.SPAN - 1e-12]
    print(f"{len(narrow)} of {len(tasks)} points started from a bracket narrower than +-5 ps")
    assert narrow


# split a round into batches
@pytest.mark.parametrize("counts, workers, sizes", [
    ({("a", "deck"): 20}, 2, [4, 4, 4, 4, 2, 2]),
    ({("a", "deck"): 30}, 2, [8, 6, 4, 4, 4, 4]),
    ({("a", "deck"): 8}, 2, [2, 2, 1, 1, 1, 1]),
    ({("a", "deck"): 3}, 6, [1, 1, 1]),
    ({("a", "deck"): 1, ("b", "deck"): 7}, 2, [2, 2, 1, 1, 1, 1]),
    ({("a", "deck"): 7, ("b", "deck"): 1}, 2, [2, 2, 1, 1, 1, 1]),
    ({("a", "deck"): 5, ("b", "deck"): 1}, 4, [1, 1, 1, 1, 1, 1]),
], ids=["long_group", "spread_reached", "one_group_two_workers", "fewer_runs_than_workers", "unequal_groups",
        "unequal_groups_reversed", "split_to_single_runs"])
def test_batches_keep_every_run_and_fill_the_workers(counts, workers, sizes):
    misses = {key: [f"{key[0]}{index}" for index in range(count)] for key, count in counts.items()}

    batches = characterise.split_batches(misses, workers)

    print([len(entries) for _, entries in batches])
    assert [len(entries) for _, entries in batches] == sizes
    assert sorted(run for _, entries in batches for run in entries) == sorted(run for runs in misses.values() for run in runs)
    assert all(run.startswith(group[0]) for group, entries in batches for run in entries)


def test_pulse_bracket_widened_downwards_stops_at_the_ramp(cell, header, arc_state):
    # a prediction 20 ps above the boundary, which lies 2 ps past the ramp, widens its low end
    # downwards, and that end must stop at the ramp
    arc, state = arc_state("clock_low", "capture0")
    slew = 0.08082
    ramp = slew / header.slew_fraction
    boundary = ramp + 0.002
    task = characterise.new_task(cell, arc, state, (slew,), header, around=boundary + 0.020)

    asked = []
    while not task.search.done:
        pending = task.search.pending()
        asked += pending
        task.search.update({x: x >= boundary for x in pending})

    print(f"ramp {ramp * 1e3:.2f} ps, lowest run {min(asked) * 1e3:.2f} ps, width {task.search.value * 1e3:.3f} ps")
    assert min(asked) >= ramp - 1e-12
    assert boundary <= task.search.value <= boundary + 1e-4
