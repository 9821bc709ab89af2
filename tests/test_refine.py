# Index refinement tests

import math

import pytest

from test_predict import TableRunner
from yagelib import arcs, cells, characterise, refine
from yagelib.arcs import MeasurementError
from yagelib.refine import CAP, SHARE, bound, refine_arc

KIT = (0.0186, 0.51636, 1.263, 2.5074)
FRACTION = 0.6


def drive(generator, function, states=("first", "second")):
    """Answer every request of a refinement from a function of state and point."""
    requests = []
    try:
        wanted = next(generator)
        while True:
            requests.append(wanted)
            wanted = generator.send({state: {point: function(state, point) for point in wanted} for state in states})
    except StopIteration as stop:
        refinement, values = stop.value
    return refinement, values, requests


def bends_along_related(state, point):
    """Straight along the constrained slew, bending sharply in the first related interval."""
    constrained, related = point
    offset = 0.0004 if state == "second" else 0.0
    return 0.1 + 0.3 * constrained - 0.06 * (1 - math.exp(-related / 0.08)) + offset, False


def test_only_the_bending_axis_grows():
    refinement, values, requests = drive(refine_arc("recovery", [KIT, KIT], ["first", "second"]), bends_along_related)

    constrained, related = refinement.axes
    print(f"related index {related}, {refinement.checked} midpoint values checked, residual {refinement.residual * 1e3:.3f} ps")
    assert constrained == list(KIT)
    assert len(related) > len(KIT)
    assert set(KIT) <= set(related)
    assert all(axis == 1 for axis, _ in refinement.added)

    # every remaining midpoint along the related axis agrees within a quarter of the bound
    for low, high in zip(related, related[1:]):
        middle = (low + high) / 2
        for row in constrained:
            direct = bends_along_related("first", (row, middle))[0]
            linear = (bends_along_related("first", (row, low))[0] + bends_along_related("first", (row, high))[0]) / 2
            if len(related) < CAP:
                assert abs(direct - linear) <= SHARE * bound("recovery", direct)


def test_straight_table_keeps_the_kit_index():
    def plane(state, point):
        return 0.1 + 0.3 * point[0] - 0.02 * point[1], False

    refinement, values, requests = drive(refine_arc("removal", [KIT, KIT], ["first", "second"]), plane)

    assert refinement.axes == [list(KIT), list(KIT)]
    assert refinement.residual == 0.0
    assert refinement.checked == 2 * 3 * 4 * 2


def test_axis_stops_at_the_cap_and_carries_the_residual():
    def ripple(state, point):
        return 0.1 + 0.02 * math.sin(point[1] * 40.0), False

    refinement, values, requests = drive(refine_arc("recovery", [KIT, KIT], ["first", "second"]), ripple)

    print(f"related index {len(refinement.axes[1])} values, residual {refinement.residual * 1e3:.2f} ps")
    assert len(refinement.axes[1]) == CAP
    assert refinement.axes[0] == list(KIT)
    assert refinement.residual > SHARE * 0.003


def test_quarter_bound_just_past_the_limit():
    # a bend that leaves the midpoint of the first related interval 0.76 ps off the line, just past
    # the quarter of 3 ps, and every other midpoint on it
    def kink(state, point):
        related = point[1]
        middle = (KIT[0] + KIT[1]) / 2
        return 0.1 + (0.00076 if abs(related - middle) < 1e-12 else 0.0), False

    refinement, values, requests = drive(refine_arc("recovery", [KIT, KIT], ["first", "second"]), kink)

    assert (1, (KIT[0] + KIT[1]) / 2) in refinement.added

    def within(state, point):
        related = point[1]
        middle = (KIT[0] + KIT[1]) / 2
        return 0.1 + (0.00074 if abs(related - middle) < 1e-12 else 0.0), False

    refinement, values, requests = drive(refine_arc("recovery", [KIT, KIT], ["first", "second"]), within)
    assert refinement.axes == [list(KIT), list(KIT)]


# choose among failing midpoints
FIRST_MIDDLE = round((KIT[0] + KIT[1]) / 2, 6)
MIDDLE_MIDDLE = round((KIT[1] + KIT[2]) / 2, 6)
LAST_MIDDLE = round((KIT[2] + KIT[3]) / 2, 6)


def bumps_along_related(bumps):
    """Flat at 100 ps but for a bump at each related midpoint in bumps, in both states."""
    def table(state, point):
        return 0.1 + bumps.get(point[1], 0.0), False
    return table


@pytest.mark.parametrize("bumps", [(0.0010, 0.0016), (0.0016, 0.0010)], ids=["larger_last", "larger_first"])
def test_room_for_one_takes_the_larger_failing_midpoint(bumps):
    # Both bumps lie past the quarter of 3 ps, and a cap one above the kit's index leaves room for one.
    table = bumps_along_related({FIRST_MIDDLE: bumps[0], LAST_MIDDLE: bumps[1]})

    refinement, values, requests = drive(refine_arc("recovery", [KIT, KIT], ["first", "second"], cap=len(KIT) + 1),
                                         table)

    larger = FIRST_MIDDLE if bumps[0] > bumps[1] else LAST_MIDDLE
    print(f"bumps {bumps[0] * 1e3:.1f} and {bumps[1] * 1e3:.1f} ps: added {refinement.added}, "
          f"residual {refinement.residual * 1e3:.2f} ps")
    assert refinement.added == [(1, larger)]
    assert refinement.axes[0] == list(KIT)
    assert refinement.residual == pytest.approx(min(bumps))


@pytest.mark.parametrize("order", [0, 1, 2])
def test_one_pass_adds_the_two_largest_of_three(order):
    sizes = [0.0010, 0.0013, 0.0016]
    sizes = sizes[order:] + sizes[:order]
    middles = (FIRST_MIDDLE, MIDDLE_MIDDLE, LAST_MIDDLE)
    table = bumps_along_related(dict(zip(middles, sizes)))

    refinement, values, requests = drive(refine_arc("recovery", [KIT, KIT], ["first", "second"]), table)

    largest = {middle for middle, size in zip(middles, sizes) if size > min(sizes)}
    print(f"bumps {[f'{size * 1e3:.1f}' for size in sizes]} ps: first pass added {refinement.added[:2]}")
    assert {middle for _, middle in refinement.added[:2]} == largest
    assert all(axis == 1 for axis, _ in refinement.added[:2])


def test_pulse_gains_the_slew_where_the_width_meets_the_ramp():
    # bisected widths of 109 ps (first) and 120 ps (second) meet the ramp at 65.4 and 72 ps of slew
    widths = {"first": 0.109, "second": 0.120}

    def pulse(state, point):
        ramp = point[0] / FRACTION
        return max(widths[state], ramp), ramp >= widths[state]

    refinement, values, requests = drive(refine_arc("clock_high", [KIT], ["first", "second"], edge_fraction=FRACTION), pulse)

    slews = refinement.axes[0]
    print(f"pulse index {slews}")
    for width in widths.values():
        meet = width * FRACTION
        resolution = SHARE * bound("clock_high", width) * FRACTION
        assert any(meet <= slew <= meet + resolution for slew in slews)
    for low, high in zip(slews, slews[1:]):
        middle = (low + high) / 2
        for state in widths:
            direct = pulse(state, (middle,))[0]
            linear = (pulse(state, (low,))[0] + pulse(state, (high,))[0]) / 2
            assert abs(direct - linear) <= SHARE * bound("clock_high", direct) + 1e-12


def test_missing_answer_raises():
    generator = refine_arc("recovery", [KIT, KIT], ["first", "second"])
    wanted = next(generator)

    with pytest.raises(refine.RefineError, match="no value"):
        generator.send({"first": {point: (0.1, False) for point in wanted}})


# committed index of a cell
def test_committed_index_gives_the_grid(header, arc_state):
    cell = cells.load_cell("sg13g2_dfrbp_1")
    arc, _ = arc_state("recovery", "d1_clocked")
    own = cells.Cell(**{**cell.__dict__, "index": {"recovery": ((0.0186, 0.1, 0.51636, 1.263, 2.5074), KIT)}})

    points = characterise.grid(header, arc, own)

    assert len(points) == 5 * 4
    assert (0.1, 2.5074) in points
    assert len(characterise.grid(header, arc, cells.Cell(**{**cell.__dict__, "index": {}}))) == 16


@pytest.mark.parametrize("index, message", [
    (((0.0186, 0.51636, 2.5074), KIT), "lacks the kit"),
    (((0.0186, 0.6, 0.51636, 1.263, 2.5074), KIT), "increasing"),
    ((KIT,), "axes"),
], ids=["kit_value_dropped", "not_increasing", "one_axis"])
def test_bad_committed_index_raises(header, arc_state, index, message):
    cell = cells.load_cell("sg13g2_dfrbp_1")
    arc, _ = arc_state("recovery", "d1_clocked")
    own = cells.Cell(**{**cell.__dict__, "index": {"recovery": index}})

    with pytest.raises(MeasurementError, match=message):
        characterise.grid(header, arc, own)


# refine every arc of a cell against made-up tables
def made_up(task):
    """Recovery and removal bend along the related slew only, and pulses are 109 ps wide until
    their ramp is longer."""
    constrained, *rest = task.point
    if task.arc.kind in ("recovery", "removal"):
        recovery = 0.13 + 0.2 * constrained - 0.06 * (1 - math.exp(-rest[0] / 0.3))
        return recovery if task.arc.kind == "recovery" else 0.02 - recovery
    return max(0.109, constrained / FRACTION)


def test_refine_cells_keeps_the_refined_grids(header):
    cell = cells.Cell(**{**cells.load_cell("sg13g2_dfrbp_1").__dict__, "index": {}})
    runner = TableRunner(made_up)
    initial = characterise.characterise_cells(runner, [cell], header)

    refinements, tasks = refine.refine_cells(runner, [cell], header, initial, log=print)

    recovery = refinements[(cell.name, "recovery")]
    print(f"recovery index {recovery.axes}, pulse index {refinements[(cell.name, 'clock_high')].axes}")
    assert recovery.axes[0] == list(KIT)
    assert len(recovery.axes[1]) > len(KIT)
    expected = sum(len(refinement.axes[0]) * (len(refinement.axes[1]) if len(refinement.axes) > 1 else 1) * 2
                   for refinement in refinements.values())
    assert len(tasks) == expected
    for task in tasks:
        assert made_up(task) <= task.search.value <= made_up(task) + 1e-4, task.label()


def test_refine_cells_refuses_a_failed_point(header):
    cell = cells.Cell(**{**cells.load_cell("sg13g2_dfrbp_1").__dict__, "index": {}})
    initial = characterise.characterise_cells(TableRunner(made_up), [cell], header)
    initial[0].error = "made-up failed run"

    with pytest.raises(refine.RefineError, match="failed at the kit's index"):
        refine.refine_cells(TableRunner(made_up), [cell], header, initial)


def test_refine_cells_keeps_a_committed_index(header):
    own = ((0.0186, 0.2, 0.51636, 1.263, 2.5074), (0.0186, 0.1, 0.51636, 1.263, 2.5074))
    cell = cells.Cell(**{**cells.load_cell("sg13g2_dfrbp_1").__dict__, "index": {"recovery": own}})
    runner = TableRunner(made_up)
    initial = characterise.characterise_cells(runner, [cell], header)

    refinements, tasks = refine.refine_cells(runner, [cell], header, initial, log=print,
                                             keep={(cell.name, "recovery"): own})

    # the kept arc is measured at its own index only, and the others are refined from the kit's
    recovery = refinements[(cell.name, "recovery")]
    assert recovery.kept and recovery.residual is None
    assert [tuple(axis) for axis in recovery.axes] == list(own)
    kept_points = {task.point for task in tasks if task.arc.name == "recovery"}
    assert kept_points == {(c, r) for c in own[0] for r in own[1]}
    assert not refinements[(cell.name, "removal")].kept
    assert len(refinements[(cell.name, "removal")].axes[1]) > len(KIT)


# recovery and removal of one pin share one index
def pin_arcs(cell_name="sg13g2_sdfbbp_1"):
    cell = cells.load_cell(cell_name)
    return {(cell.name, arc.name): (cell, arc) for arc in arcs.cell_arcs(cell)}


@pytest.mark.parametrize("order", ["recovery_first", "removal_first"])
def test_join_gives_recovery_and_removal_their_union(order):
    arcs_of = pin_arcs()
    recovery = refine.Refinement([[0.0186, 0.3, 2.5074], [0.0186, 0.1, 2.5074]])
    removal = refine.Refinement([[0.0186, 0.2, 2.5074], [0.0186, 0.1, 0.7, 2.5074]])
    keys = [("sg13g2_sdfbbp_1", "set_b_recovery"), ("sg13g2_sdfbbp_1", "set_b_removal")]
    results = dict(zip(keys, [recovery, removal]) if order == "recovery_first" else zip(keys[::-1], [removal, recovery]))

    joined = refine.join_pairs(results, arcs_of)

    union = [[0.0186, 0.2, 0.3, 2.5074], [0.0186, 0.1, 0.7, 2.5074]]
    print(f"{order}: {joined}")
    assert joined == {keys[0]: union, keys[1]: union}


def test_join_leaves_other_pins_equal_pairs_and_kept_indexes():
    arcs_of = pin_arcs()
    wide = [[0.0186, 0.3, 2.5074], [0.0186, 2.5074]]
    narrow = [[0.0186, 2.5074], [0.0186, 2.5074]]
    results = {("sg13g2_sdfbbp_1", "reset_b_recovery"): refine.Refinement(wide),
               ("sg13g2_sdfbbp_1", "reset_b_removal"): refine.Refinement(wide),
               ("sg13g2_sdfbbp_1", "set_b_recovery"): refine.Refinement(narrow, kept=True),
               ("sg13g2_sdfbbp_1", "set_b_removal"): refine.Refinement(wide),
               ("sg13g2_sdfbbp_1", "clock_high"): refine.Refinement([[0.0186, 2.5074]])}

    assert refine.join_pairs(results, arcs_of) == {}


def apart(task):
    """Recovery bends along the related slew and removal along the constrained one."""
    constrained, *rest = task.point
    if task.arc.kind == "recovery":
        return 0.13 + 0.2 * constrained - 0.06 * (1 - math.exp(-rest[0] / 0.3))
    if task.arc.kind == "removal":
        return -0.1 + 0.06 * (1 - math.exp(-constrained / 0.3)) + 0.01 * rest[0]
    return max(0.109, task.point[0] / FRACTION)


def test_refine_cells_measures_the_joined_grid(header):
    cell = cells.Cell(**{**cells.load_cell("sg13g2_dfrbp_1").__dict__, "index": {}})
    runner = TableRunner(apart)
    initial = characterise.characterise_cells(runner, [cell], header)

    refinements, tasks = refine.refine_cells(runner, [cell], header, initial, log=print)

    recovery, removal = refinements[(cell.name, "recovery")], refinements[(cell.name, "removal")]
    print(f"joined index {recovery.axes}")
    assert recovery.axes == removal.axes
    assert len(recovery.axes[0]) > len(KIT) and len(recovery.axes[1]) > len(KIT)
    for arc_name in ("recovery", "removal"):
        points = {task.point for task in tasks if task.arc.name == arc_name and task.state.name == "d1_clocked"}
        assert points == {(c, r) for c in recovery.axes[0] for r in recovery.axes[1]}
    for task in tasks:
        assert apart(task) <= task.search.value <= apart(task) + 1e-4, task.label()


def test_join_refuses_a_pair_whose_axes_differ_in_number():
    results = {("sg13g2_sdfbbp_1", "set_b_recovery"): refine.Refinement([[0.0186, 2.5074], [0.0186, 2.5074]]),
               ("sg13g2_sdfbbp_1", "set_b_removal"): refine.Refinement([[0.0186, 2.5074]])}

    with pytest.raises(refine.RefineError, match="have 2 and 1 axes"):
        refine.join_pairs(results, pin_arcs())
