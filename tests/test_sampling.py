# Screening and adaptive sample of one arc against made-up runs

import math

import pytest

from yagelib import arcs, cells
from yagelib.liberty import LibertyError, interpolate
from yagelib.sampling import SamplingError, fit_arc, screen_arc, Sampler
from yagelib.surrogate import SurrogateError

CELL = "sg13g2_dfrbp_1"
AXIS = (0.0186, 0.2, 0.51636, 1.263, 2.5074)
GROUPS = {"strong": ["XP0", "XP1"], "weak": ["XP2"], "faint": ["XP3"], "idle": ["XP4"]}

# A fresh high clock pulse (ns), from the fast corner to the slow one, where it is 1 ps past its
# 4.179 ns ramp
PULSE = {(0.0186,): 0.069, (0.2,): 0.41, (0.51636,): 0.93, (1.263,): 2.16, (2.5074,): 4.18}


def fresh_value(slews):
    constrained, related = slews
    return 0.13 + 0.02 * constrained - 0.01 * math.sqrt(related)


def made_up(slews, shifts):
    """Recovery (ns) of made-up physics: the strong group moves it by up to 12 ps, more at slow
    slews, the weak one by 4 ps, and the faint and idle ones by 0.1 ps together."""
    device = {name: shifts.get(devices[0], 0.0) for name, devices in GROUPS.items()}
    constrained, related = slews
    move = (0.08 * (1 + 0.2 * constrained) * device["strong"] + 0.04 * device["weak"]
            + 0.0006 * device["faint"] + 0.0004 * device["idle"])
    return fresh_value(slews) + move * 1e-3


class MadeUpMeasurer:
    """Answers every run from a made-up function of the slews and device shifts."""

    def __init__(self, function, fail=None):
        self.function = function
        self.fail = fail
        self.points = 0

    def run(self, tasks):
        self.points += len(tasks)
        for task in tasks:
            if self.fail and self.fail(task):
                task.error = "made-up failed run"
                continue
            boundary = self.function(task.point, task.shifts)
            while not task.done:
                if task.needs_nominal:
                    task.nominal = 0.2
                    continue
                task.search.update({x: x >= boundary for x in task.search.pending()})


@pytest.fixture(scope="module")
def cell():
    return cells.load_cell(CELL)


@pytest.fixture(scope="module")
def recovery(cell):
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == "recovery")
    return arc, arc.states[0]


def fresh_table():
    return {(constrained, related): fresh_value((constrained, related)) for constrained in AXIS for related in AXIS}


def test_screening_keeps_the_strong_groups(cell, recovery, header):
    arc, state = recovery
    sampler = Sampler(MadeUpMeasurer(made_up), cell, arc, state, header, fresh_table(), GROUPS)
    effects, kept, inert, points = screen_arc(sampler)
    print(effects, kept, inert, points)
    assert kept == ["strong", "weak"]
    assert sorted(inert) == ["faint", "idle"]
    assert effects["strong"] == pytest.approx(8.0 * (1 + 0.2 * 2.5074), abs=0.11)
    assert effects["weak"] == pytest.approx(4.0, abs=0.11)

    # four groups at two corners, and the inert pair together at both
    assert points == 4 * 2 + 2


def test_inert_groups_that_add_past_the_limit_are_kept(cell, recovery, header):
    arc, state = recovery

    def heavier(slews, shifts):
        return made_up(slews, shifts) + (0.0009 * shifts.get("XP3", 0.0) + 0.0014 * shifts.get("XP4", 0.0)) * 1e-3

    measurer = MadeUpMeasurer(heavier)
    sampler = Sampler(measurer, cell, arc, state, header, fresh_table(), GROUPS)
    effects, kept, inert, points = screen_arc(sampler)
    print(effects, kept, inert)

    # faint alone moves it by 0.15 ps and idle by 0.18 ps, each under 0.3 ps but not together, so
    # the stronger of the two is kept and the pair and then faint alone are run together
    assert effects["faint"] <= 0.3 and effects["idle"] <= 0.3
    assert kept == ["strong", "weak", "idle"] and inert == ["faint"]
    assert points == 4 * 2 + 2 + 2


def test_fit_stops_within_a_quarter_of_the_bound(cell, recovery, header):
    arc, state = recovery
    measurer = MadeUpMeasurer(made_up)
    result = fit_arc(measurer, cell, arc, state, header, fresh_table(), GROUPS, log=print)
    dimensions = 2 + len(result.kept)
    print(f"{len(result.samples)} points, leave-one-out worst {result.loo_worst_ps:.3f} ps")
    assert result.loo_worst_ps < result.bound_ps / 4
    assert 8 * dimensions <= len(result.samples) <= 8 * dimensions + 32

    # an unseen point with every group shifted, inert ones too
    slews, shifts = (0.9, 0.07), {"strong": 73.0, "weak": 12.0, "faint": 55.0, "idle": 90.0}
    devices = {device: shifts[name] for name, members in GROUPS.items() for device in members}
    predicted = result.predict(fresh_table(), slews, shifts)
    assert predicted == pytest.approx(made_up(slews, devices), abs=0.00075)


def test_rough_arc_stops_at_the_point_budget(cell, recovery, header):
    arc, state = recovery

    def rough(slews, shifts):
        return made_up(slews, shifts) + 0.004 * math.sin(0.9 * shifts.get("XP0", 0.0))

    result = fit_arc(MadeUpMeasurer(rough), cell, arc, state, header, fresh_table(), GROUPS, log=print)
    dimensions = 2 + len(result.kept)
    assert len(result.samples) == 8 * dimensions + 32
    assert result.loo_worst_ps >= result.bound_ps / 4


def test_failed_point_fails_the_arc(cell, recovery, header):
    arc, state = recovery
    measurer = MadeUpMeasurer(made_up, fail=lambda task: task.shifts.get("XP2") == 100.0)
    with pytest.raises(SamplingError, match="made-up failed run"):
        fit_arc(measurer, cell, arc, state, header, fresh_table(), GROUPS, log=print)


@pytest.fixture(scope="module")
def clock_high(cell):
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == "clock_high")
    return arc, arc.states[0]


def made_up_pulse(fresh, ripple_ps=0.0):
    """Pulse width (ns) of made-up physics: the fresh table read as STA reads it, widened by up to
    3 ps by the strong group and 1 ps by the weak one, with an optional ripple along the strong
    shift."""

    def width(slews, shifts):
        strong, weak = shifts.get("XP0", 0.0), shifts.get("XP2", 0.0)
        move = 0.03 * strong + 0.01 * weak + ripple_ps * math.sin(0.9 * strong)
        return interpolate(fresh, tuple(slews)) + move * 1e-3

    return width


def ordered(table, order):
    return dict(sorted(table.items(), reverse=order == "slow first"))


@pytest.mark.parametrize("order", ["fast first", "slow first"])
def test_pulse_bound_is_taken_at_the_smallest_width(cell, clock_high, header, order):
    arc, state = clock_high
    fresh = ordered(PULSE, order)
    result = fit_arc(MadeUpMeasurer(made_up_pulse(fresh)), cell, arc, state, header, fresh, GROUPS, log=print)

    # 5% of the 0.069 ns width, not of the 4.18 ns one
    print(f"{order}: bound {result.bound_ps:.4f} ps, expected 3.45 ps, {len(result.samples)} points")
    assert result.bound_ps == pytest.approx(3.45, abs=1e-9)

    # a smooth arc stops at its first sample of 8 points for each of 3 inputs
    assert result.kept == ["strong", "weak"]
    assert len(result.samples) == 24
    assert result.loo_worst_ps < 0.8625


# 41 ps is just past the 40 ps width where 5% meets the 2 ps floor, and 39 ps just inside it
@pytest.mark.parametrize("order", ["fast first", "slow first"])
@pytest.mark.parametrize("smallest, expected_ps", [(0.041, 2.05), (0.039, 2.0)])
def test_pulse_bound_floor_of_2_ps(cell, clock_high, header, order, smallest, expected_ps):
    arc, state = clock_high
    fresh = ordered({**PULSE, (0.0186,): smallest}, order)
    result = fit_arc(MadeUpMeasurer(made_up_pulse(fresh)), cell, arc, state, header, fresh, GROUPS, log=print)
    print(f"{order}, smallest width {smallest} ns: bound {result.bound_ps:.4f} ps, expected {expected_ps} ps")
    assert result.bound_ps == pytest.approx(expected_ps, abs=1e-9)


def test_rippled_pulse_runs_to_the_point_budget(cell, clock_high, header):
    arc, state = clock_high

    # A 2 ps ripple leaves a leave-one-out error of a few ps. That is past a quarter of the 3.45 ps
    # bound of the narrowest width but far inside a quarter of the 209 ps bound of the widest one.
    result = fit_arc(MadeUpMeasurer(made_up_pulse(PULSE, ripple_ps=2.0)), cell, arc, state, header, PULSE, GROUPS,
                     log=print)
    print(f"{len(result.samples)} points, leave-one-out worst {result.loo_worst_ps:.3f} ps against 0.8625 ps")
    assert result.kept == ["strong", "weak"]
    assert len(result.samples) == 8 * 3 + 32
    assert 0.8625 <= result.loo_worst_ps < 52.25


def test_garbled_pulse_width_fails_the_arc(cell, clock_high, header):
    arc, state = clock_high
    for slews in [(0.0186,), (0.2,)]:
        fresh = {**PULSE, slews: math.nan}
        with pytest.raises(SurrogateError, match="not finite") as raised:
            fit_arc(MadeUpMeasurer(made_up_pulse(PULSE)), cell, arc, state, header, fresh, GROUPS, log=print)
        print(f"NaN width at {slews}: {raised.value}")


def test_empty_pulse_table_fails_the_arc(cell, clock_high, header):
    arc, state = clock_high
    with pytest.raises(LibertyError, match="empty table") as raised:
        fit_arc(MadeUpMeasurer(made_up_pulse(PULSE)), cell, arc, state, header, {}, GROUPS, log=print)
    print(f"empty table: {raised.value}")
