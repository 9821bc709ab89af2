# Screening and adaptive sample of one arc against made-up runs

import json
import math

import numpy as np
import pytest

from test_reach import AXIS, GROUPS, made_up_cell, made_up_reach
from yagelib import arcs
from yagelib.checks.unseen import unseen_draws
from yagelib.liberty import LibertyError, interpolate
from yagelib.sampling import (ArcFit, Sampler, SamplingError, arc_bound_ps, device_shifts, fit_arc,
                              fit_axes, fresh_table, load_fit, point_span, screen_arc)
from yagelib.surrogate import SurrogateError, budget, finished

FRACTION = 0.6
RECOVERY = arcs.Arc("recovery", "recovery", "recovery.sp", "RESET_B", "CLK", states=(arcs.State("made_up", ""),))
CLOCK_HIGH = arcs.Arc("clock_high", "clock_high", "pulse.sp", "CLK", "CLK", states=(arcs.State("made_up", ""),))

# A fresh high clock pulse (ns), from the fast corner to the slow one, where it is 1 ps past its
# 4.179 ns ramp
PULSE = {(0.0186,): 0.069, (0.2,): 0.41, (0.51636,): 0.93, (1.263,): 2.16, (2.5074,): 4.18}


def fresh_value(slews):
    constrained, related = slews
    return 0.13 + 0.02 * constrained - 0.01 * math.sqrt(related)


def group_shifts(shifts):
    """Shift of each made-up group from the shifts of its devices."""
    return {name: shifts.get(devices[0], 0.0) for name, devices in GROUPS.items()}


def made_up(slews, shifts):
    """Recovery (ns) of made-up physics: the strong group moves it by up to 12 ps, more at slow
    slews, the weak one by 4 ps, and the faint and idle ones by 0.1 ps together."""
    group = group_shifts(shifts)
    constrained, related = slews
    move = (0.08 * (1 + 0.2 * constrained) * group["strong"] + 0.04 * group["weak"]
            + 0.0006 * group["faint"] + 0.0004 * group["idle"])
    return fresh_value(slews) + move * 1e-3


class MadeUpMeasurer:
    """Answers every run from a made-up function of the slews and device shifts."""

    def __init__(self, function, fail=None):
        self.function = function
        self.fail = fail
        self.points = 0
        self.asked = set()

    def run(self, tasks):
        self.points += len(tasks)
        for task in tasks:
            self.asked.add(task.point)
            if self.fail and self.fail(task):
                task.error = "made-up failed run"
                continue
            boundary = self.function(task.point, task.shifts)
            while not task.done:
                if task.needs_nominal:
                    task.nominal = 0.2
                    continue
                task.search.update({x: x >= boundary for x in task.search.pending()})


class LineFit:
    """Stands in for a fitted surrogate. Its move (ps) is a fixed line in the raw inputs."""

    def __init__(self, offset, weights):
        self.offset = offset
        self.weights = weights

    def predict(self, raws):
        mean = [self.offset + sum(weight * value for weight, value in zip(self.weights, raw)) for raw in raws]
        return np.array(mean), np.zeros(len(raws))


def recovery_table():
    return {(constrained, related): (fresh_value((constrained, related)), False) for constrained in AXIS
            for related in AXIS}


def pulse_table(widths, limited=()):
    return {point: (value, point in limited) for point, value in widths.items()}


def made_up_pulse(fresh, weak_ps=0.01, ripple_ps=0.0):
    """Pulse width (ns) of made-up physics: the fresh table read as STA reads it, widened by up to
    3 ps by the strong group, moved by weak_ps per mV of the weak one, with an optional ripple
    along the strong shift. No width is shorter than its ramp, which the bisection finds."""
    widths = {point: value for point, (value, _) in fresh.items()}

    def width(slews, shifts):
        group = group_shifts(shifts)
        move = 0.03 * group["strong"] + weak_ps * group["weak"] + ripple_ps * math.sin(0.9 * group["strong"])
        return interpolate(widths, tuple(slews)) + move * 1e-3

    return width


def ordered(table, order):
    return dict(sorted(table.items(), reverse=order == "slow first"))


def fit_recovery(function, header, **options):
    return fit_arc(MadeUpMeasurer(function, **options), made_up_cell(), RECOVERY, RECOVERY.states[0], header,
                   recovery_table(), GROUPS, made_up_reach(), log=print)


@pytest.fixture(scope="module")
def smooth(header):
    return fit_recovery(made_up, header)


# fresh tables
def fresh_rows(table, arc="recovery", state="made_up"):
    return [{"cell": "made_up", "arc": arc, "state": state, "point": list(point), "value": value,
             "edge_limited": limited} for point, (value, limited) in table.items()]


def test_fresh_table_keeps_one_arc_and_state():
    rows = fresh_rows(pulse_table(PULSE, limited=[(2.5074,)]), arc="clock_high")
    rows += fresh_rows({(0.2,): (9.9, False)}, arc="clock_high", state="other")
    rows += fresh_rows({(0.2,): (8.8, False)}, arc="clock_low")
    table = fresh_table(rows, "made_up", "clock_high", "made_up")
    print(table)
    assert table == pulse_table(PULSE, limited=[(2.5074,)])


@pytest.mark.parametrize("rows, message", [
    ([], "hold no table"),
    (fresh_rows({(0.2,): (0.41, False)}, state="other"), "hold no table"),
    ([{"cell": "made_up", "arc": "recovery", "state": "made_up", "point": [0.2], "value": None,
       "error": "made-up failed run"}], "no fresh value at \\[0.2\\]: made-up failed run"),
], ids=["empty", "other_state", "failed_point"])
def test_garbled_fresh_table_fails(rows, message):
    with pytest.raises(SamplingError, match=message) as raised:
        fresh_table(rows, "made_up", "recovery", "made_up")
    print(raised.value)


# axes of a fit
def test_recovery_fits_every_index_slew():
    axes = fit_axes("recovery", recovery_table())
    print(axes)
    assert axes == [AXIS, AXIS]


@pytest.mark.parametrize("order", ["fast first", "slow first"])
def test_pulse_fits_only_its_bisected_slews(order):
    fresh = ordered(pulse_table(PULSE, limited=[(1.263,), (2.5074,)]), order)
    axes = fit_axes("clock_high", fresh)
    print(f"{order}: {axes}")
    assert axes == [(0.0186, 0.2, 0.51636)]


def test_pulse_with_one_bisected_slew_fails():
    fresh = pulse_table(PULSE, limited=[(0.2,), (0.51636,), (1.263,), (2.5074,)])
    with pytest.raises(SamplingError, match="needs two bisected fresh widths to fit, and has 1") as raised:
        fit_axes("clock_high", fresh)
    print(raised.value)


# bounds
@pytest.mark.parametrize("order", ["fast first", "slow first"])
@pytest.mark.parametrize("smallest, expected_ps", [(0.069, 3.45), (0.041, 2.05), (0.039, 2.0)])
def test_pulse_bound_is_taken_at_the_smallest_width(order, smallest, expected_ps):
    # 41 ps is just past the 40 ps width where 5% meets the 2 ps floor, and 39 ps just inside it
    fresh = ordered(pulse_table({**PULSE, (0.0186,): smallest}), order)
    found = arc_bound_ps("clock_high", fresh)
    print(f"{order}, smallest width {smallest} ns: bound {found:.4f} ps, expected {expected_ps} ps")
    assert found == pytest.approx(expected_ps, abs=1e-9)


def test_pulse_bound_skips_widths_limited_by_their_edges():
    fresh = pulse_table(PULSE, limited=[(0.0186,)])
    found = arc_bound_ps("clock_high", fresh)

    # 5% of the 0.41 ns width, because the 0.069 ns one is its ramp
    print(f"bound {found:.4f} ps, expected 20.5 ps")
    assert found == pytest.approx(20.5, abs=1e-9)


def test_recovery_bound_is_3_ps():
    found = arc_bound_ps("recovery", recovery_table())
    print(f"bound {found} ps, expected 3 ps")
    assert found == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("fresh, message", [
    (pulse_table({**PULSE, (0.2,): math.nan}), "not finite"),
    (pulse_table(PULSE, limited=list(PULSE)), "no bisected fresh value"),
], ids=["nan", "all_limited"])
def test_garbled_bound_fails(fresh, message):
    with pytest.raises(SamplingError, match=message) as raised:
        arc_bound_ps("clock_high", fresh)
    print(raised.value)


# screening
def test_screening_keeps_the_strong_groups(header):
    measurer = MadeUpMeasurer(made_up)
    sampler = Sampler(measurer, made_up_cell(), RECOVERY, RECOVERY.states[0], header, GROUPS)
    effects, kept, inert, points = screen_arc(sampler, [AXIS, AXIS], recovery_table())
    print(effects, kept, inert, points)
    assert kept == ["strong", "weak"]
    assert sorted(inert) == ["faint", "idle"]
    assert effects["strong"] == pytest.approx(8.0 * (1 + 0.2 * 2.5074), abs=0.11)
    assert effects["weak"] == pytest.approx(4.0, abs=0.11)

    # four groups at two corners, and the inert pair together at both
    assert points == 4 * 2 + 2
    assert measurer.points == points


def test_inert_groups_that_add_past_the_limit_are_kept(header):
    def heavier(slews, shifts):
        return made_up(slews, shifts) + (0.0009 * shifts.get("XP3", 0.0) + 0.0014 * shifts.get("XP4", 0.0)) * 1e-3

    sampler = Sampler(MadeUpMeasurer(heavier), made_up_cell(), RECOVERY, RECOVERY.states[0], header, GROUPS)
    effects, kept, inert, points = screen_arc(sampler, [AXIS, AXIS], recovery_table())
    print(effects, kept, inert)

    # Faint alone moves it by 0.15 ps and idle by 0.18 ps, each under 0.3 ps but not together, so
    # the stronger of the two is kept and the pair and then faint alone are run together.
    assert effects["faint"] <= 0.3 and effects["idle"] <= 0.3
    assert kept == ["strong", "weak", "idle"] and inert == ["faint"]
    assert points == 4 * 2 + 2 + 2


def test_pulse_screens_at_its_bisected_ends(header):
    measurer = MadeUpMeasurer(made_up_pulse(pulse_table(PULSE)))
    fresh = pulse_table({**PULSE, (2.5074,): 4.179}, limited=[(2.5074,)])
    sampler = Sampler(measurer, made_up_cell(), CLOCK_HIGH, CLOCK_HIGH.states[0], header, GROUPS)
    effects, kept, inert, points = screen_arc(sampler, fit_axes("clock_high", fresh), fresh)

    # 3 ps of strong and 1 ps of weak at 1.263 ns, the last bisected slew
    print(effects, kept, inert, f"at {sorted(measurer.asked)}")
    assert measurer.asked == {(0.0186,), (1.263,)}
    assert effects["strong"] == pytest.approx(3.0, abs=0.11)
    assert effects["weak"] == pytest.approx(1.0, abs=0.11)
    assert kept == ["strong", "weak"]


# fits
def test_smooth_fit_stops_within_a_third_of_the_bound(smooth):
    dimensions = 2 + len(smooth.kept)
    print(f"{len(smooth.samples)} points, leave-one-out worst {smooth.loo_worst_ps:.3f} ps, "
          f"{smooth.screening_points} screening points")
    assert smooth.kept == ["strong", "weak"]
    assert smooth.loo_worst_ps < smooth.bound_ps / 3
    assert 8 * dimensions <= len(smooth.samples) < budget(dimensions)
    assert smooth.edge_limited == 0


def test_smooth_fit_samples_at_the_conditions(smooth):
    first = smooth.samples[:8 * smooth.domain.dimensions]
    at = [sample["condition"] for sample in first[::2]]
    print(f"conditions of the first sample: {at[:6]}")
    assert set(at) == {"reset_idle_36mv", "clock_parked_low", "clock_parked_high"}
    assert all(sample["condition"] is None for sample in first[1::2])


def test_sample_covers_every_condition_at_100_mv_and_at_zero(smooth):
    covering = smooth.samples[8 * smooth.domain.dimensions:][:7]
    top = sorted((sample["condition"], tuple(sample["slews"])) for sample in covering if sample["scale_mv"] == 100.0)
    zero = [sample for sample in covering if sample["scale_mv"] == 0.0]

    print(f"at 100 mV: {top}, at zero: {[sample['shifts_mv'] for sample in zero]}")
    ends = [tuple(axis[0] for axis in smooth.axes), tuple(axis[-1] for axis in smooth.axes)]
    assert top == sorted((name, end) for name in ("reset_idle_36mv", "clock_parked_low", "clock_parked_high")
                         for end in ends)
    assert len(zero) == 1 and set(zero[0]["shifts_mv"].values()) == {0.0}


def unseen_errors(fit, function):
    """Errors (ps) of a fit against a made-up function at the unseen check's 16 points."""
    reach = made_up_reach()
    errors = []
    for draw in unseen_draws(reach, fit.axes):
        shifts = reach.shifts(draw.probabilities, draw.scale_mv)
        predicted = fit.value(draw.slews, shifts, fresh_value(draw.slews), FRACTION)
        direct = function(draw.slews, device_shifts(GROUPS, shifts))
        errors.append(abs(predicted - direct) * 1e3)
        print(f"{'/'.join(f'{slew:g}' for slew in draw.slews)} ns, K {draw.scale_mv:.1f} mV: "
              f"predicted {predicted:.6f} ns, made-up {direct:.6f} ns")
    print(f"worst error {max(errors):.3f} ps at {len(errors)} unseen points")
    return errors


def test_smooth_fit_recovers_unseen_points(smooth):
    errors = unseen_errors(smooth, made_up)

    # half the stop rule's 1 ps
    assert len(errors) == 16
    assert max(errors) < 0.5


def test_given_screening_runs_no_screening_point(smooth, header):
    measurer = MadeUpMeasurer(made_up)
    screening = (smooth.effects, smooth.kept, smooth.inert, smooth.screening_points)
    result = fit_arc(measurer, made_up_cell(), RECOVERY, RECOVERY.states[0], header, recovery_table(), GROUPS,
                     made_up_reach(), screening=screening, log=print)
    print(f"{measurer.points} runs for {len(result.samples)} points, {result.screening_points} screening points")
    assert measurer.points == len(result.samples)
    assert (result.kept, result.screening_points) == (smooth.kept, smooth.screening_points)


def rough(slews, shifts):
    return made_up(slews, shifts) + 0.004 * math.sin(0.9 * shifts.get("XP0", 0.0))


@pytest.fixture(scope="module")
def rough_fit(header):
    return fit_recovery(rough, header)


def test_rough_arc_runs_to_the_point_budget(rough_fit):
    result = rough_fit
    dimensions = 2 + len(result.kept)
    print(f"{len(result.samples)} points against a budget of {budget(dimensions)}, "
          f"leave-one-out worst {result.loo_worst_ps:.3f} ps")
    assert len(result.samples) == 16 * dimensions + 32
    assert result.loo_worst_ps >= result.bound_ps / 3


@pytest.mark.parametrize("dimensions", [3, 5])
def test_point_budget_of_other_dimensions(dimensions):
    # A pulse with two kept groups has 3 inputs and a recovery with three 5.
    print(f"{dimensions} inputs: budget {budget(dimensions)}")
    assert budget(dimensions) == 16 * dimensions + 32
    assert finished(5.0, 3.45, 16 * dimensions + 31, dimensions) is False
    assert finished(5.0, 3.45, 16 * dimensions + 32, dimensions) is True


def test_error_limit_of_a_pulse_bound():
    bound = 3.45
    at, under = bound / 3, np.nextafter(bound / 3, 0.0)
    print(f"loo {at!r} ps gives {finished(at, bound, 10, 3)}, loo {under!r} ps gives {finished(under, bound, 10, 3)}")
    assert finished(at, bound, 10, 3) is False
    assert finished(under, bound, 10, 3) is True


@pytest.mark.parametrize("where", ["screening", "sampling"])
def test_failed_point_fails_the_arc(header, where):
    if where == "screening":
        def fail(task):
            return task.shifts.get("XP2") == 100.0
    else:
        def fail(task):
            return any(0.0 < shift < 100.0 for shift in task.shifts.values())

    with pytest.raises(SamplingError, match="made-up failed run") as raised:
        fit_recovery(made_up, header, fail=fail)
    print(f"{where}: {raised.value}")


# pulses
@pytest.mark.parametrize("order", ["fast first", "slow first"])
def test_pulse_fit_takes_its_bound_at_the_smallest_width(header, order):
    fresh = ordered(pulse_table(PULSE), order)
    result = fit_arc(MadeUpMeasurer(made_up_pulse(fresh)), made_up_cell(), CLOCK_HIGH, CLOCK_HIGH.states[0], header,
                     fresh, GROUPS, made_up_reach(), log=print)

    # 5% of the 0.069 ns width, not of the 4.18 ns one
    print(f"{order}: bound {result.bound_ps:.4f} ps, expected 3.45 ps, {len(result.samples)} points")
    assert result.bound_ps == pytest.approx(3.45, abs=1e-9)

    # A smooth arc stops at its first sample of 8 points for each of 3 inputs, and the 7 that
    # cover the three conditions' vectors at 100 mV at both slew ends and every shift at zero.
    assert result.kept == ["strong", "weak"]
    assert len(result.samples) == 24 + 7
    assert result.loo_worst_ps < 1.15


def test_pulse_point_limited_by_its_edges_stays_out_of_the_fit(header):
    fresh = pulse_table(PULSE)

    # The weak group shortens the width by 0.05 ps per mV, which takes the slowest width, 1 ps past
    # its ramp, onto the ramp wherever it outweighs the strong group by 1 ps.
    width = made_up_pulse(fresh, weak_ps=-0.05)
    result = fit_arc(MadeUpMeasurer(width), made_up_cell(), CLOCK_HIGH, CLOCK_HIGH.states[0], header, fresh, GROUPS,
                     made_up_reach(), log=print)

    limited = [sample for sample in result.samples if sample["edge_limited"]]
    expected = [sample for sample in result.samples
                if width(sample["slews"], device_shifts(GROUPS, sample["shifts_mv"])) <= sample["slews"][0] / FRACTION]
    print(f"{len(limited)} of {len(result.samples)} points limited by their edges, {len(expected)} expected, "
          f"{len(result.fit.raws)} fitted")
    assert len(limited) == len(expected) > 0
    assert result.edge_limited == len(limited)
    assert all(sample["slews"] == [2.5074] for sample in limited)
    assert all(sample["value"] == pytest.approx(2.5074 / FRACTION) for sample in limited)
    assert len(result.fit.raws) == len(result.samples) - len(limited)
    fitted = set(result.fit.raws)
    for sample in limited:
        assert tuple(sample["slews"]) + tuple(sample["shifts_mv"][name] for name in result.kept) not in fitted


def test_pulse_whose_points_are_all_limited_by_their_edges_fails(header, smooth):
    fresh = pulse_table(PULSE)
    screening = (smooth.effects, ["strong", "weak"], ["faint", "idle"], 0)

    # every width lies on its ramp once shifted, so no point is left to fit
    with pytest.raises(SamplingError, match="too few are left to fit") as raised:
        fit_arc(MadeUpMeasurer(lambda slews, shifts: 0.0), made_up_cell(), CLOCK_HIGH, CLOCK_HIGH.states[0], header,
                fresh, GROUPS, made_up_reach(), screening=screening, log=print)
    print(raised.value)


@pytest.mark.parametrize("slews", [(0.0186,), (0.2,)])
def test_garbled_pulse_width_fails_the_arc(header, slews):
    fresh = pulse_table({**PULSE, slews: math.nan})
    with pytest.raises((SamplingError, SurrogateError), match="not finite") as raised:
        fit_arc(MadeUpMeasurer(made_up_pulse(pulse_table(PULSE))), made_up_cell(), CLOCK_HIGH, CLOCK_HIGH.states[0],
                header, fresh, GROUPS, made_up_reach(), log=print)
    print(f"NaN width at {slews}: {raised.type.__name__} {raised.value}")


@pytest.mark.parametrize("arc, error, message", [(CLOCK_HIGH, SamplingError, "needs two bisected"),
                                                 (RECOVERY, LibertyError, "empty table")],
                         ids=["pulse", "recovery"])
def test_empty_fresh_table_fails_the_arc(header, arc, error, message):
    measurer = MadeUpMeasurer(made_up)
    with pytest.raises(error, match=message) as raised:
        fit_arc(measurer, made_up_cell(), arc, arc.states[0], header, {}, GROUPS, made_up_reach(), log=print)
    print(f"empty {arc.name} table: {raised.value}")
    assert measurer.points == 0


def test_recovery_table_short_of_a_point_fails(header):
    fresh = recovery_table()
    del fresh[(0.2, 1.263)]
    with pytest.raises(LibertyError, match="holds 24 points of a grid of 25") as raised:
        fit_arc(MadeUpMeasurer(made_up), made_up_cell(), RECOVERY, RECOVERY.states[0], header, fresh, GROUPS,
                made_up_reach(), log=print)
    print(raised.value)


# the surrogate's constraint
SHIFTS = {"strong": 50.0, "weak": 20.0}


# Fresh widths of a pulse whose last bisected slew is 1.263 ns and whose meet with its ramp was
# placed at 1.6 ns, where the width is its 2.6666667 ns ramp, as is the slowest
MEET_WIDTHS = {(0.0186,): 0.069, (0.2,): 0.41, (0.51636,): 0.95, (1.263,): 2.13, (1.6,): 1.6 / 0.6, (2.5074,): 4.179}
MEET_LIMITED = [(1.6,), (2.5074,)]


def pulse_fit(widths=MEET_WIDTHS, limited=MEET_LIMITED):
    """A pulse fit of hand numbers. The fresh widths all differ. The move is 2 + 1.5 slew + 0.04
    strong + 0.01 weak ps, which is 4.2 + 1.5 slew ps at SHIFTS."""
    fresh = pulse_table(widths, limited=limited)
    return ArcFit("made_up", "clock_high", "made_up", "clock_high", {}, ["strong", "weak"], [],
                  fit_axes("clock_high", fresh), fresh, 3.45, fit=LineFit(2.0, (1.5, 0.04, 0.01)))


@pytest.mark.parametrize("slew, unshifted, expected", [
    # below the first slew, the move at 0.0186 ns: 0.05 + 4.2279 ps
    (0.01, 0.05, 0.0542279),
    # below the last bisected slew: 1.2345 ns + 5.25 ps
    (0.7, 1.2345, 1.23975),
    # there the ramp of 1.5 ns outweighs 1.4 ns + 5.55 ps
    (0.9, 1.4, 1.5),
    # at the last bisected slew: 2.13 + 6.0945 ps
    (1.263, 2.13, 2.1360945),
    # above it, 2.13 + 0.5366667 * 0.137 / 0.337 ns on the line from 2.13 ns at 1.263 ns to the
    # 2.6666667 ns ramp at the meet, plus the 6.0945 ps move at 1.263 ns, whatever the unshifted value
    (1.4, 9.99, 2.3542646),
    # and the ramp of 3.6667 ns outweighs the line's 3.6283 ns at 2.2 ns
    (2.2, 9.99, 2.2 / 0.6),
], ids=["below_first", "below_last", "ramp_below_last", "at_last", "line", "ramp_above_last"])
def test_pulse_value_by_hand(slew, unshifted, expected):
    found = pulse_fit().value((slew,), SHIFTS, unshifted, FRACTION)
    print(f"{slew} ns: {found:.7f} ns, expected {expected:.7f} ns")
    assert found == pytest.approx(expected, abs=1e-7)


@pytest.mark.parametrize("order", [MEET_LIMITED, MEET_LIMITED[::-1]], ids=["meet_first", "meet_last"])
def test_pulse_value_continues_to_the_meet(order):
    widths = {point: MEET_WIDTHS[point] for point in [point for point in MEET_WIDTHS if point not in order] + order}
    fit = pulse_fit(widths)

    # Neither the line through the last two bisected widths (2.13 + 1.18 * 0.137 / 0.74664 ns) nor
    # the one to the ramp at 2.5074 ns (2.13 + 2.049 * 0.137 / 1.2444 ns) may be taken at 1.4 ns.
    found = fit.value((1.4,), SHIFTS, 9.99, FRACTION)
    bisected = 2.13 + 1.18 * 0.137 / 0.74664 + 0.0060945
    farther = 2.13 + 2.049 * 0.137 / 1.2444 + 0.0060945
    print(f"{found:.7f} ns against {bisected:.7f} ns through two bisected widths and {farther:.7f} ns to the far ramp")
    assert found == pytest.approx(2.3542646, abs=1e-7)
    assert abs(found - bisected) > 1e-3 and abs(found - farther) > 1e-3


def test_pulse_value_without_a_limited_width_above_takes_the_last_two_bisected():
    widths = {point: value for point, value in MEET_WIDTHS.items() if point not in MEET_LIMITED}
    fit = pulse_fit(widths, limited=[])
    fit.axes = [(0.0186, 0.2, 0.51636, 1.263)]

    # 2.13 + 1.18 * 0.137 / 0.74664 ns plus the 6.0945 ps move at 1.263 ns
    found = fit.value((1.4,), SHIFTS, 9.99, FRACTION)
    print(f"{found:.7f} ns")
    assert found == pytest.approx(2.3526112, abs=1e-7)


@pytest.mark.parametrize("slews, expected_ps", [
    # off the grid in both axes, 1 + 2 * 0.3 + 0.5 * 0.7 + 0.04 * 50 + 0.01 * 20
    ((0.3, 0.7), 4.15),
    # in the last interval of both axes
    ((2.0, 1.9), 1 + 4.0 + 0.95 + 2.2),
    # past both ends, the move taken at the nearest corner
    ((3.0, 0.01), 1 + 2 * 2.5074 + 0.5 * 0.0186 + 2.2),
], ids=["off_grid", "last_interval", "past_the_ends"])
def test_recovery_value_by_hand(slews, expected_ps):
    fit = ArcFit("made_up", "recovery", "made_up", "recovery", {}, ["strong", "weak"], [], [AXIS, AXIS],
                 recovery_table(), 3.0, fit=LineFit(1.0, (2.0, 0.5, 0.04, 0.01)))
    found = fit.value(slews, SHIFTS, 0.1234, FRACTION)
    print(f"{slews}: {found:.7f} ns, expected 0.1234 ns + {expected_ps:.4f} ps")
    assert found == pytest.approx(0.1234 + expected_ps * 1e-3, abs=1e-9)


# saved fits
def saved(smooth, tmp_path, change=None, text=None):
    path = tmp_path / "fit.json"
    data = json.loads(json.dumps(smooth.record("made_up_run")))
    if change:
        change(data)
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_saved_fit_predicts_the_same_moves(smooth, tmp_path):
    loaded = load_fit(saved(smooth, tmp_path))
    reach = made_up_reach()
    draws = unseen_draws(reach, smooth.axes)
    points = [(draw.slews, reach.shifts(draw.probabilities, draw.scale_mv)) for draw in draws]
    points += [(tuple(sample["slews"]), sample["shifts_mv"]) for sample in smooth.samples[:8]]
    worst = max(abs(loaded.move_ps(slews, shifts) - smooth.move_ps(slews, shifts)) for slews, shifts in points)
    print(f"worst difference {worst:.3e} ps at {len(points)} points")
    assert worst < 1e-9
    assert (loaded.cell, loaded.arc, loaded.state, loaded.kind) == ("made_up", "recovery", "made_up", "recovery")
    assert (loaded.kept, loaded.inert, loaded.axes) == (smooth.kept, smooth.inert, smooth.axes)
    assert loaded.fresh == smooth.fresh
    assert loaded.bound_ps == smooth.bound_ps and loaded.loo_worst_ps == smooth.loo_worst_ps
    assert loaded.fit.theta == pytest.approx(smooth.fit.theta, abs=1e-12)


# Each garbled file replaces one entry of a good one, or drops it where no value is given
MISSING = object()
GARBLED = {
    "no_theta": (("theta",), MISSING),
    "no_kept": (("kept",), MISSING),
    "no_samples": (("samples",), MISSING),
    "sample_without_move": (("samples", 3, "move_ps"), MISSING),
    "kept_group_unknown": (("kept",), ["strong", "weak", "absent"]),
    "theta_short": (("theta",), [0.0] * 5),
    "theta_long": (("theta",), [0.0] * 7),
    "theta_nan": (("theta", 0), math.nan),
    "move_nan": (("samples", 5, "move_ps"), math.nan),
    "fresh_nan": (("fresh", 7, 1), math.nan),
    "bound_nan": (("bound_ps",), math.nan),
}


def garble(keys, value):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        if value is MISSING:
            del target[keys[-1]]
        else:
            target[keys[-1]] = value

    return change


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_fit_file_fails(smooth, tmp_path, name):
    with pytest.raises(SamplingError, match="garbled") as raised:
        load_fit(saved(smooth, tmp_path, change=garble(*GARBLED[name])))
    print(f"{name}: {raised.value}")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"cell": "made_up"'], ids=["empty", "open", "list", "cut"])
def test_unreadable_fit_text_fails(smooth, tmp_path, text):
    with pytest.raises(SamplingError, match="garbled") as raised:
        load_fit(saved(smooth, tmp_path, text=text))
    print(f"{text!r}: {raised.value}")


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(SamplingError, match="cannot read the fit") as raised:
        load_fit(tmp_path / "absent.json")
    print(raised.value)


def test_fresh_row_without_its_edge_flag_fails():
    rows = [{"cell": "c", "arc": "clock_high", "state": "s", "point": [0.0186], "value": 0.069}]

    with pytest.raises(SamplingError, match="limited by its edges"):
        fresh_table(rows, "c", "clock_high", "s")


# brackets of shifted points
@pytest.mark.parametrize("deviation, based, expected", [
    (0.5, False, 0.0015),
    (0.5, True, 0.0015),
    # just under and just past the least span of 0.25 ps
    (0.08, False, 0.00025),
    (0.09, False, 0.00027),
    # just under and just past the widest of 20 ps
    (6.6, False, 0.0198),
    (6.7, True, 0.020),
    # before the state has a fit of its own
    (None, False, 0.020),
    (None, True, 0.005),
], ids=["first_state", "later_state", "under_least", "past_least", "under_widest", "past_widest", "no_fit",
        "no_fit_on_a_base"])
def test_point_span_by_hand(deviation, based, expected):
    found = point_span(deviation, based)
    print(f"deviation {deviation} ps, on a base {based}: +-{found * 1e3:.3f} ps")
    assert found == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("deviation", [math.nan, math.inf, -0.1], ids=["nan", "inf", "negative"])
def test_garbled_deviation_fails(deviation):
    with pytest.raises(SamplingError, match="cannot size") as raised:
        point_span(deviation, False)
    print(raised.value)


def test_first_round_is_wide_and_later_rounds_follow_the_fit(smooth):
    step = 2 * smooth.domain.dimensions
    spans = [sample["span_ps"] for sample in smooth.samples]
    print(f"first round {sorted(set(spans[:step]))} ps, later points {min(spans[step:]):.3f} to "
          f"{max(spans[step:]):.3f} ps")
    assert spans[:step] == [20.0] * step
    assert all(0.25 <= span < 20.0 for span in spans[step:])


# later states on the first state's fit
LATER = arcs.State("later", "")


def later_state(slews, shifts):
    """The made-up recovery of a second clock history: 0.2 ps later, and 0.3 ps more at 100 mV of
    the strong group."""
    return made_up(slews, shifts) + (0.2 + 0.003 * group_shifts(shifts)["strong"]) * 1e-3


def screening_of(fit):
    return fit.effects, fit.kept, fit.inert, fit.screening_points


@pytest.fixture(scope="module")
def based(smooth, header):
    return fit_arc(MadeUpMeasurer(later_state), made_up_cell(), RECOVERY, LATER, header, recovery_table(), GROUPS,
                   made_up_reach(), screening=screening_of(smooth), base=smooth, log=print)


def test_later_state_on_a_rough_base_stops_at_its_first_sample(rough_fit, header):
    def later_rough(slews, shifts):
        return rough(slews, shifts) + (0.2 + 0.003 * group_shifts(shifts)["strong"]) * 1e-3

    fits = {}
    for name, base in (("on its base", rough_fit), ("alone", None)):
        fits[name] = fit_arc(MadeUpMeasurer(later_rough), made_up_cell(), RECOVERY, LATER, header, recovery_table(),
                             GROUPS, made_up_reach(), screening=screening_of(rough_fit), base=base, log=print)
        print(f"{name}: {len(fits[name].samples)} points, {fits[name].runs} runs")
    first = 8 * rough_fit.domain.dimensions + 7
    assert fits["on its base"].base is rough_fit and fits["alone"].base is None
    assert len(fits["on its base"].samples) == first < len(fits["alone"].samples)
    assert fits["on its base"].runs < 0.5 * fits["alone"].runs


def test_later_state_starts_from_its_base(based):
    step = 2 * based.domain.dimensions
    spans = [sample["span_ps"] for sample in based.samples]
    print(f"first round {sorted(set(spans[:step]))} ps, later points up to {max(spans[step:]):.3f} ps")
    assert spans[:step] == [5.0] * step
    assert all(0.25 <= span < 1.0 for span in spans[step:])


def test_later_state_recovers_unseen_points(based):
    assert max(unseen_errors(based, later_state)) < 0.5


def test_pulse_state_with_other_slews_is_fitted_alone(header):
    later = dict(PULSE)
    later[(0.51636,)] = 0.5163 / FRACTION
    first = pulse_table(PULSE)
    second = pulse_table(later, limited=[(0.51636,), (1.263,), (2.5074,)])
    logged = []
    reach = made_up_reach()
    lead = fit_arc(MadeUpMeasurer(made_up_pulse(first)), made_up_cell(), CLOCK_HIGH, CLOCK_HIGH.states[0], header,
                   first, GROUPS, reach, log=print)
    result = fit_arc(MadeUpMeasurer(made_up_pulse(second)), made_up_cell(), CLOCK_HIGH, LATER, header, second,
                     GROUPS, reach, screening=screening_of(lead), base=lead, log=logged.append)
    print(logged[0], f"axes {lead.axes} and {result.axes}")
    assert result.base is None and "fitted on its own" in logged[0]
    assert result.record("made_up_run")["base"] is None


def test_based_move_adds_the_base_by_hand():
    lead = ArcFit("made_up", "recovery", "made_up", "recovery", {}, ["strong", "weak"], [], [AXIS, AXIS],
                  recovery_table(), 3.0, fit=LineFit(1.0, (2.0, 0.5, 0.04, 0.01)))
    later = ArcFit("made_up", "recovery", "later", "recovery", {}, ["strong", "weak"], [], [AXIS, AXIS],
                   recovery_table(), 3.0, fit=LineFit(0.25, (0.0, 0.1, 0.002, 0.0)), base=lead)

    # 4.15 ps of the base at (0.3, 0.7) ns, 0.25 + 0.07 + 0.1 ps of its own
    found = later.value((0.3, 0.7), SHIFTS, 0.1234, FRACTION)
    print(f"{found:.7f} ns")
    assert later.move_ps((0.3, 0.7), SHIFTS) == pytest.approx(4.57, abs=1e-9)
    assert found == pytest.approx(0.1234 + 4.57e-3, abs=1e-9)


# saved fits on a base
def save_pair(smooth, based, folder, change=None):
    lead = folder / "made_up_recovery_made_up.json"
    later = folder / "made_up_recovery_later.json"
    lead.write_text(json.dumps(smooth.record("made_up_run")))
    data = json.loads(json.dumps(based.record("made_up_run")))
    if change:
        change(data)
    later.write_text(json.dumps(data))
    return lead, later


def test_saved_fit_on_a_base_predicts_the_same_moves(smooth, based, tmp_path):
    _, later = save_pair(smooth, based, tmp_path)
    loaded = load_fit(later)
    reach = made_up_reach()
    points = [(draw.slews, reach.shifts(draw.probabilities, draw.scale_mv)) for draw in unseen_draws(reach, based.axes)]
    worst = max(abs(loaded.move_ps(slews, shifts) - based.move_ps(slews, shifts)) for slews, shifts in points)
    print(f"worst difference {worst:.3e} ps, base {loaded.base.state}")
    assert loaded.base.state == "made_up" and worst < 1e-9


def test_fit_whose_base_is_missing_fails(smooth, based, tmp_path):
    lead, later = save_pair(smooth, based, tmp_path)
    lead.unlink()
    with pytest.raises(SamplingError, match="cannot read the fit") as raised:
        load_fit(later)
    print(raised.value)


def test_fit_whose_base_was_fitted_again_fails(smooth, based, tmp_path):
    lead, later = save_pair(smooth, based, tmp_path)
    data = json.loads(lead.read_text())
    data["theta"][0] += 0.01
    lead.write_text(json.dumps(data))
    with pytest.raises(SamplingError, match="fitted again") as raised:
        load_fit(later)
    print(raised.value)


@pytest.mark.parametrize("change", [garble(("base", "state"), "later"), garble(("base",), MISSING),
                                    garble(("base", "theta"), [0.0, math.nan])],
                         ids=["names_itself", "no_base_entry", "theta_nan"])
def test_garbled_base_entry_fails(smooth, based, tmp_path, change):
    _, later = save_pair(smooth, based, tmp_path, change=change)
    with pytest.raises(SamplingError) as raised:
        load_fit(later)
    print(raised.value)
