# Sample size replay

import pytest

from yagelib import replay
from yagelib.checks.unseen import Comparison
from yagelib.reach import Draw
from yagelib.sampling import ArcFit, SamplingError
from yagelib.surrogate import Fit

AXES = [(0.0186, 0.5, 1.0, 2.5074), (0.0186, 0.5, 1.0, 2.5074)]


def move(slews, shift):
    """A plane in ps that the fit can hold exactly."""
    return 4.0 * slews[0] + 2.0 * slews[1] + 0.2 * shift


def synthetic(count):
    """A recovery fit of one group on count points of a plane, in the order they were measured."""
    samples = []
    for number in range(count):
        slews = (AXES[0][number % 4], AXES[1][(number // 4) % 4])
        shift = (number * 37) % 100
        samples.append({"slews": list(slews), "shifts_mv": {"clk": float(shift)}, "move_ps": move(slews, shift),
                        "edge_limited": False})
    fresh = {(a, b): (0.1, False) for a in AXES[0] for b in AXES[1]}
    result = ArcFit("sg13g2_dfrbp_1", "recovery", "d1_clocked", "recovery", {"clk": 30.0}, ["clk"], [], AXES, fresh,
                    3.0, samples=samples)
    used = samples
    raws = [tuple(sample["slews"]) + (sample["shifts_mv"]["clk"],) for sample in used]
    result.fit = Fit(result.domain, raws, result.targets(used))
    result.loo_worst_ps = result.fit.loo_worst()
    return result


def comparison(error_ps, condition):
    return Comparison("sg13g2_dfrbp_1", "recovery", "d1_clocked", (0.1, 0.1), condition, 50.0, 0.1, 0.1, 0.1,
                      error_ps * 1e-3, 3e-3)


# sizes a cap could stop at
def test_sizes_step_by_batch_and_end_at_the_whole():
    print("listing sizes from 79 of 100 points")
    assert replay.sizes(79, 100) == [79, 87, 95, 100]
    assert replay.sizes(80, 80) == [80]


@pytest.mark.parametrize("first, total", [(0, 10), (11, 10), (-1, 5)])
def test_sizes_refuse_a_first_sample_outside_the_fit(first, total):
    print(f"listing sizes from {first} of {total} points")
    with pytest.raises(SamplingError):
        replay.sizes(first, total)


# fits cut to a size
def test_truncated_fit_keeps_the_first_points():
    print("cutting a fit of 24 points to 12")
    fit = synthetic(24)
    part = replay.truncated(fit, 12)
    assert part.samples == fit.samples[:12] and len(fit.samples) == 24
    assert part.fit.predict([(0.7, 1.2, 40.0)])[0][0] == pytest.approx(move((0.7, 1.2), 40.0), abs=0.05)


def test_truncated_refuses_sizes_outside_the_fit():
    print("cutting a fit of 12 points to 13, 0 and 3")
    fit = synthetic(12)
    for size in (13, 0):
        with pytest.raises(SamplingError, match="holds 12 points"):
            replay.truncated(fit, size)
    with pytest.raises(SamplingError, match="at 3 points"):
        replay.truncated(fit, 3)


def test_truncated_refuses_a_later_state():
    print("cutting a fit that rests on a first state")
    fit = synthetic(12)
    fit.base = synthetic(12)
    with pytest.raises(SamplingError, match="only a first state"):
        replay.truncated(fit, 10)


# rows of errors
@pytest.mark.parametrize("order", [1, -1])
def test_row_takes_the_largest_error_in_either_order(order):
    print(f"scoring four points in order {order}")
    found = [comparison(1.0, "reset_idle_36mv"), comparison(3.5, "clock_parked_low"), comparison(2.0, None),
             comparison(0.5, None)][::order]
    entry = replay.row(synthetic(12), found)
    assert (entry.worst_ps, entry.worst_at_conditions_ps, entry.worst_uniform_ps) == pytest.approx((3.5, 3.5, 2.0))
    assert entry.median_ps == pytest.approx(1.5)
    assert entry.misses == 1 and entry.bound_ps == pytest.approx(3.0)


def test_row_refuses_no_points_or_one_half():
    print("scoring no points, and points at conditions only")
    with pytest.raises(SamplingError, match="no replayed point"):
        replay.row(synthetic(12), [])
    with pytest.raises(SamplingError, match="both halves"):
        replay.row(synthetic(12), [comparison(1.0, "reset_idle_36mv")])


def test_replay_error_matches_a_hand_calculation():
    print("replaying a plane fit on two points, one of them measured 2 ps off the plane")
    fit = synthetic(20)
    draws = [Draw((0.7, 1.2), (0.5, 0.5, 0.999), 40.0, "reset_idle_36mv"), Draw((2.0, 0.3), (0.3, 0.6, 0.2), 70.0, None)]
    shifts = [{"clk": 40.0}, {"clk": 70.0}]
    unshifted = [(0.1, False), (0.2, False)]
    shifted = [(0.1 + move((0.7, 1.2), 40.0) * 1e-3, False), (0.2 + (move((2.0, 0.3), 70.0) + 2.0) * 1e-3, False)]
    rows = replay.replay(fit, 12, draws, shifted, unshifted, shifts, 0.6)
    assert [entry.points for entry in rows] == [12, 20]
    for entry in rows:
        assert entry.worst_uniform_ps == pytest.approx(2.0, abs=0.05)
        assert entry.worst_at_conditions_ps < 0.05


@pytest.mark.parametrize("seed", [1, 2])
def test_replay_refuses_the_streams_of_the_fit_and_the_gate(seed, capsys):
    from yagelib.cli import main

    print(f"replaying on stream {seed}")
    assert main(["replay", "--seed", str(seed)]) == 2
    assert "no sample size may be chosen on it" in capsys.readouterr().err
