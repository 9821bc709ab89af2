# Surrogate against made-up runs at unseen points

import json
from dataclasses import replace

import pytest

from test_reach import AXIS, GROUPS, made_up_cell, made_up_reach
from test_sampling import (FRACTION, RECOVERY, LineFit, MadeUpMeasurer, fit_recovery, fresh_value, made_up,
                           pulse_table, recovery_table)
from yagelib import arcs, cells
from yagelib.checks.unseen import (Comparison, UnseenError, check_state, judge, pulse_range, save, unseen_draws,
                                   worst_by_arc)
from yagelib.reach import Draw
from yagelib.refine import DIGITS
from yagelib.sampling import ArcFit, SamplingError, device_shifts, load_fit

PULSE_AXIS = (0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074)
FRESH = {point: value for point, (value, _) in recovery_table().items()}


# unseen draws
@pytest.mark.parametrize("axes", [[AXIS, PULSE_AXIS], [PULSE_AXIS]], ids=["two_axes", "one_axis"])
def test_unseen_draws_reach_the_last_interval_of_each_axis(axes):
    draws = unseen_draws(made_up_reach(), axes)
    for position, axis in enumerate(axes):
        last = [draw for draw in draws if axis[-2] < draw.slews[position] < axis[-1]]
        print(f"axis {position}: draw {position} at {draws[position].slews[position]:g} ns, {len(last)} of "
              f"{len(draws)} in its last interval {axis[-2]:g} to {axis[-1]:g} ns")
        assert axis[-2] < draws[position].slews[position] < axis[-1]
        assert all(axis[0] < draw.slews[position] < axis[-1] for draw in draws)
    on = [draw.slews for draw in draws if any(slew in axis for slew, axis in zip(draw.slews, axes))]
    assert len(draws) == 16
    assert on == []
    assert all(slew == round(slew, DIGITS) for draw in draws for slew in draw.slews)


def test_unseen_slews_give_plain_verdicts(header):
    cell = cells.load_cell("sg13g2_dfrbp_1")
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == "recovery")
    draw = unseen_draws(made_up_reach(), [AXIS, AXIS])[0]

    # A run that captures 0.1 ns after its launch passes. The bisection takes only a plain bool as
    # a verdict, and a numpy slew carries numpy types through the timeline into the verdict.
    line = arcs.timeline(arc, arc.states[0], cell, header, draw.slews, 0.05, 1.0)
    toward = 1 if line.target_level == 1 else -1
    summary = {"start": line.start_level, "end": line.target_level, "crossings": [(line.launch + 0.1, toward)]}
    verdict = arcs.judge(arc, summary, line, 0.2)
    print(f"slews {draw.slews!r}: verdict {verdict!r}")
    assert verdict is True
    assert [type(slew) for slew in draw.slews] == [float, float]


def test_unseen_draws_differ_from_the_fit_draws():
    reach = made_up_reach()
    unseen = unseen_draws(reach, [AXIS, AXIS])
    fitted = reach.draw(64, 1, [AXIS, AXIS])
    print(f"unseen K {[round(draw.scale_mv, 1) for draw in unseen[:4]]}, fitted K "
          f"{[round(draw.scale_mv, 1) for draw in fitted[:4]]}")
    assert not {draw.scale_mv for draw in unseen} & {draw.scale_mv for draw in fitted}
    assert sum(draw.condition is not None for draw in unseen) == 8


def test_unseen_draws_repeat():
    reach = made_up_reach()
    first, again = unseen_draws(reach, [AXIS, AXIS]), unseen_draws(reach, [AXIS, AXIS])
    print(f"first draw {first[0].slews} and {again[0].slews}")
    assert first == again


def test_too_few_unseen_draws_fail():
    with pytest.raises(UnseenError, match="1 points cannot place one in the last interval of each of 2 axes") as raised:
        unseen_draws(made_up_reach(), [AXIS, AXIS], count=1)
    print(raised.value)


# judging one point
def recovery_fit(move_ps):
    return ArcFit("made_up", "recovery", "made_up", "recovery", {}, ["strong", "weak"], [], [AXIS, AXIS],
                  recovery_table(), 3.0, fit=LineFit(move_ps, (0.0, 0.0, 0.0, 0.0)))


def pulse_fit():
    fresh = pulse_table({(0.0186,): 0.069, (0.2,): 0.41, (0.51636,): 0.95, (1.263,): 2.13, (2.5074,): 4.179},
                        limited=[(2.5074,)])
    return ArcFit("made_up", "clock_high", "made_up", "clock_high", {}, ["strong", "weak"], [],
                  [(0.0186, 0.2, 0.51636, 1.263)], fresh, 3.45, fit=LineFit(0.0, (0.0, 0.0, 0.0)))


def judged(fit, slews, unshifted, direct):
    draw = Draw(slews, (0.5, 0.5, 0.999), 60.0, "reset_idle_36mv")
    comparison, = judge(fit, [draw], [(direct, False)], [(unshifted, False)], [{"strong": 40.0, "weak": 30.0}],
                        FRACTION)
    print(f"{fit.arc} at {slews}: predicted {comparison.predicted:.6f} ns, direct {direct:.6f} ns, error "
          f"{comparison.error * 1e3:.4f} ps against {comparison.bound * 1e3:.4f} ps, "
          f"{'pass' if comparison.passed else 'FAIL'}")
    return comparison


# The surrogate predicts 0.1 ns unshifted plus a 5 ps move, and the direct run lies 1 fs either side
# of the 3 ps bound, above and below it.
@pytest.mark.parametrize("direct, passed", [(0.108001, False), (0.107999, True), (0.101999, False),
                                            (0.102001, True)],
                         ids=["above_past", "above_inside", "below_past", "below_inside"])
def test_recovery_bound_of_3_ps(direct, passed):
    comparison = judged(recovery_fit(5.0), (0.3, 0.7), 0.1, direct)
    assert comparison.predicted == pytest.approx(0.105, abs=1e-12)
    assert comparison.bound == pytest.approx(0.003, abs=1e-15)
    assert comparison.passed is passed


# A long width's bound is 5% of the direct width, which a prediction of 2.1 ns and one of 1.9 ns
# both meet at a direct 2.0 ns, so the direct runs lie 1 fs either side of 2.0 ns.
@pytest.mark.parametrize("predicted, direct, passed", [(2.1, 1.999999, False), (2.1, 2.000001, True),
                                                       (1.9, 2.000001, False), (1.9, 1.999999, True)],
                         ids=["over_past", "over_inside", "under_past", "under_inside"])
def test_long_pulse_bound_of_5_percent(predicted, direct, passed):
    comparison = judged(pulse_fit(), (0.5,), predicted, direct)
    assert comparison.predicted == pytest.approx(predicted, abs=1e-12)
    assert comparison.bound == pytest.approx(0.05 * direct, abs=1e-15)
    assert comparison.passed is passed


# A 35 ps prediction at 0.0186 ns, 4 ps past its 31 ps ramp, with the direct run 1 fs either side
# of the 2 ps floor
@pytest.mark.parametrize("direct, passed", [(0.037001, False), (0.036999, True), (0.032999, False),
                                            (0.033001, True)],
                         ids=["above_past", "above_inside", "below_past", "below_inside"])
def test_short_pulse_bound_of_2_ps(direct, passed):
    comparison = judged(pulse_fit(), (0.0186,), 0.035, direct)
    assert comparison.predicted == pytest.approx(0.035, abs=1e-12)
    assert comparison.bound == pytest.approx(0.002, abs=1e-15)
    assert comparison.passed is passed


def test_judge_refuses_uneven_lists():
    draw = Draw((0.3, 0.7), (0.5, 0.5, 0.999), 60.0, None)
    with pytest.raises(UnseenError, match="1 draws, 2 shifted") as raised:
        judge(recovery_fit(5.0), [draw], [(0.1, False)] * 2, [(0.1, False)], [{}], FRACTION)
    print(raised.value)


# the worst miss of each arc
def comparison(arc, state, error, bound):
    return Comparison("made_up", arc, state, (0.3, 0.7), None, 50.0, 0.1, 0.1, 0.1 + error, error, bound)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_by_arc_takes_the_larger_overshoot(order, tmp_path):
    # 5 ps against 3 ps overshoots by 2 ps and 4.5 ps against 2 ps by 2.5 ps, so the smaller error wins
    larger = comparison("recovery", "d1_quiet", 0.0045, 0.002)
    smaller = comparison("recovery", "d1_clocked", 0.005, 0.003)
    passing = comparison("recovery", "d1_clocked", 0.0029, 0.003)
    others = [comparison("clock_high", "capture0", 0.0021, 0.002), comparison("clock_low", "capture0", 0.09, 0.1)]
    found = worst_by_arc(([larger, smaller] if order == "larger first" else [smaller, larger]) + [passing] + others)
    print(f"{order}: {[(key, value.state, value.error) for key, value in found.items()]}")
    assert set(found) == {("made_up", "recovery"), ("made_up", "clock_high")}
    assert found[("made_up", "recovery")] is larger

    # the saved file leaves out every arc with a miss
    misses = save(tmp_path / "unseen.json", "made_up_run", [larger, smaller, passing] + others, 10, 2)
    data = json.loads((tmp_path / "unseen.json").read_text())
    assert data["left_out"] == ["made_up clock_high", "made_up recovery"]
    assert misses == found and len(data["comparisons"]) == 5


# check of one arc and state
@pytest.fixture(scope="module")
def smooth(header):
    return fit_recovery(made_up, header)


@pytest.fixture(scope="module")
def doubled(smooth, tmp_path_factory):
    """The smooth fit with every move doubled, as a saved fit of it would hold it."""
    data = json.loads(json.dumps(smooth.record("made_up_run")))
    for sample in data["samples"]:
        sample["move_ps"] *= 2
    path = tmp_path_factory.mktemp("doubled") / "fit.json"
    path.write_text(json.dumps(data))
    return load_fit(path)


def check(fit, header, measurer=None):
    measurer = measurer or MadeUpMeasurer(made_up)
    return check_state(measurer, made_up_cell(), RECOVERY, RECOVERY.states[0], header, fit, made_up_reach(), GROUPS,
                       [AXIS, AXIS], FRESH)


def show(found):
    for entry in found:
        print(f"{'/'.join(f'{slew:g}' for slew in entry.slews)} ns, {entry.condition or 'uniform'}, K "
              f"{entry.scale_mv:.1f} mV: predicted {entry.predicted:.6f} ns, direct {entry.shifted:.6f} ns, "
              f"error {entry.error * 1e3:.3f} ps")


def test_good_fit_passes_every_unseen_point(smooth, header):
    measurer = MadeUpMeasurer(made_up)
    found, runs = check(smooth, header, measurer)
    show(found)
    assert len(found) == 16 and runs > 0
    assert measurer.points == 32
    assert all(entry.passed for entry in found)
    assert max(entry.error for entry in found) < 0.0005

    # the unshifted runs sit on the fresh values within the bisection's 0.1 ps
    assert all(abs(entry.unshifted - fresh_value(entry.slews)) <= 1.01e-4 for entry in found)


def test_fit_with_doubled_moves_fails(doubled, header):
    found, _ = check(doubled, header)
    show(found)
    failed = [entry for entry in found if not entry.passed]
    print(f"{len(failed)} of {len(found)} unseen points miss the 3 ps bound")
    assert failed
    assert worst_by_arc(found)[("made_up", "recovery")].error > 0.003

    # A doubled move misses by the move itself, so every point that moves by more than 3.3 ps
    # misses and every one that moves by less than 2.7 ps passes.
    reach = made_up_reach()
    for draw, entry in zip(unseen_draws(reach, [AXIS, AXIS]), found):
        move = made_up(draw.slews, device_shifts(GROUPS, reach.shifts(draw.probabilities, draw.scale_mv)))
        move -= fresh_value(draw.slews)
        if move > 0.0033:
            assert not entry.passed
        if move < 0.0027:
            assert entry.passed


@pytest.mark.parametrize("field, value", [("state", "other"), ("arc", "removal"), ("cell", "other_cell")])
def test_fit_of_another_arc_or_state_is_refused(smooth, header, field, value):
    measurer = MadeUpMeasurer(made_up)
    with pytest.raises(UnseenError, match="cannot judge made_up recovery made_up") as raised:
        check(replace(smooth, **{field: value}), header, measurer)
    print(f"{field} {value}: {raised.value}, {measurer.points} runs")
    assert measurer.points == 0


def test_failed_run_fails_the_check(smooth, header):
    measurer = MadeUpMeasurer(made_up, fail=lambda task: bool(task.shifts))
    with pytest.raises(UnseenError, match="made-up failed run") as raised:
        check(smooth, header, measurer)
    print(raised.value)


@pytest.mark.parametrize("text", ["{", None], ids=["garbled", "missing"])
def test_garbled_or_missing_fit_file_fails(tmp_path, text):
    path = tmp_path / "made_up_recovery_made_up.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SamplingError) as raised:
        load_fit(path)
    print(raised.value)


def test_pulse_points_lie_where_the_width_is_bisected_or_an_aged_meet_can_fall():
    # the fit's last bisected slew is 0.0739 ns, so points are drawn up to 0.147716 ns, and the
    # first is moved into the last interval of the whole axis
    fit = replace(pulse_fit(), axes=[PULSE_AXIS[:4]])
    ranges = pulse_range(fit, PULSE_AXIS)

    draws = unseen_draws(made_up_reach(), [PULSE_AXIS], ranges=ranges)

    slews = [draw.slews[0] for draw in draws]
    print(f"range {ranges}, slews {slews}")
    assert ranges == [(0.0186, 2 * 0.073858)]
    assert PULSE_AXIS[-2] < slews[0] < PULSE_AXIS[-1]
    assert all(0.0186 < slew < 2 * 0.073858 for slew in slews[1:])
    assert sum(slew > 0.073858 for slew in slews[1:]) >= 4
