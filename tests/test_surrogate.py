# Surrogate fit tests

import math
import warnings

import numpy as np
import pytest
from sklearn.gaussian_process import GaussianProcessRegressor

from threadpoolctl import threadpool_limits

from yagelib.surrogate import THREADS, Domain, Fit, SurrogateError, finished, next_batch, one_thread, screen, sobol_points

INDEX = (0.0186, 0.51636, 1.263, 2.5074)
GROUPS = ["clock", "reset"]


def arc(raw):
    """A smooth made-up move in ps over two slews and two shifts, growing with the slews."""
    constrained, related, clock, reset = raw
    return ((0.06 * clock + 0.02 * reset) * (1 + 0.8 * constrained + 0.4 * related) + 0.0002 * clock * reset
            + 0.5 * math.sin(constrained))


def rough(raw):
    """A less smooth arc, so that the fitted noise stays well clear of its floor."""
    return arc(raw) + 0.3 * math.sin(3 * raw[0])


@pytest.fixture(scope="module")
def domain():
    return Domain([INDEX, INDEX], GROUPS)


@pytest.fixture(scope="module")
def fit(domain):
    raws = sobol_points(domain, 48, 1)
    return Fit(domain, raws, [arc(raw) for raw in raws])


@pytest.fixture(scope="module")
def small_fit(domain):
    raws = sobol_points(domain, 24, 1)
    return Fit(domain, raws, [rough(raw) for raw in raws])


# stop rule
def test_finished_at_the_error_limit():
    bound = 3.0
    at, under = bound / 3, np.nextafter(bound / 3, 0.0)

    print(f"loo {at!r} ps gives {finished(at, bound, 10, 4)}, loo {under!r} ps gives {finished(under, bound, 10, 4)}")
    assert finished(at, bound, 10, 4) is False
    assert finished(under, bound, 10, 4) is True


def test_finished_at_the_point_budget():
    dimensions = 4

    print(f"{16 * dimensions + 31} points give {finished(5.0, 2.0, 16 * dimensions + 31, dimensions)}, "
          f"{16 * dimensions + 32} give {finished(5.0, 2.0, 16 * dimensions + 32, dimensions)}")
    assert finished(5.0, 2.0, 16 * dimensions + 31, dimensions) is False
    assert finished(5.0, 2.0, 16 * dimensions + 32, dimensions) is True


@pytest.mark.parametrize("loo, bound", [(math.nan, 2.0), (0.1, math.nan), (None, 2.0), (0.1, 0.0)])
def test_finished_refuses_garbled_errors(loo, bound):
    with pytest.raises(SurrogateError):
        finished(loo, bound, 100, 4)


# group screening
EFFECTS = {"clock": 2.0, "data": 0.25, "reset": 0.1, "scan": 0.05}


def combined_moving(move_with_data):
    """combined(names) that moves the arc by move_with_data ps while data is in the set."""
    asked = []

    def combined(names):
        asked.append(tuple(names))
        return move_with_data if "data" in names else 0.2

    return combined, asked


def test_screen_drops_the_strongest_just_past_the_limit():
    combined, asked = combined_moving(0.3001)

    kept, inert = screen(EFFECTS, combined)

    print(f"asked {asked}, kept {kept}, inert {inert}")
    assert asked == [("data", "reset", "scan"), ("reset", "scan")]
    assert kept == ["clock", "data"]
    assert inert == ["reset", "scan"]


def test_screen_keeps_the_set_at_the_limit():
    combined, asked = combined_moving(0.3)

    kept, inert = screen(EFFECTS, combined)

    print(f"asked {asked}, kept {kept}, inert {inert}")
    assert asked == [("data", "reset", "scan")]
    assert kept == ["clock"]
    assert inert == ["data", "reset", "scan"]


def test_screen_ignores_dictionary_order():
    # clock and scan tie, so clock goes first by name
    effects = {"clock": 0.15, "data": 0.25, "reset": 0.1, "scan": 0.15, "enable": 0.9}
    results = []
    for order in (sorted(effects), sorted(effects, reverse=True)):
        asked = []

        def combined(names):
            asked.append(tuple(names))
            return sum(effects[name] for name in names)

        results.append((screen({name: effects[name] for name in order}, combined), asked))
        print(f"order {order} gives {results[-1]}")

    assert results[0] == results[1]
    assert results[0][0] == (["enable", "data", "clock"], ["scan", "reset"])


def test_screen_with_no_weak_group_asks_nothing():
    def combined(names):
        raise AssertionError(f"combined asked for {names}")

    assert screen({"clock": 1.0, "reset": 0.31}, combined) == (["clock", "reset"], [])


@pytest.mark.parametrize("effect", [None, math.nan, math.inf, -0.1, "garbled"])
def test_screen_refuses_a_garbled_effect(effect):
    with pytest.raises(SurrogateError):
        screen({"clock": 1.0, "reset": effect}, lambda names: 0.0)


def test_screen_refuses_a_garbled_combined_move():
    with pytest.raises(SurrogateError):
        screen({"clock": 0.1, "reset": 0.2}, lambda names: math.nan)


# domain mapping
@pytest.mark.parametrize("index, groups, raw", [
    ([INDEX], ["clock"], (INDEX[0], 0.0)),
    ([INDEX], ["clock"], (INDEX[-1], 100.0)),
    ([INDEX], ["clock"], (0.7, 37.5)),
    ([INDEX, INDEX], GROUPS, (INDEX[0], INDEX[-1], 0.0, 100.0)),
    ([INDEX, INDEX], GROUPS, (INDEX[-1], INDEX[0], 100.0, 0.0)),
    ([INDEX, INDEX], GROUPS, (0.1, 1.9, 12.0, 63.0)),
])
def test_domain_round_trip(index, groups, raw):
    domain = Domain(index, groups)

    unit = domain.unit(raw)
    back = domain.raw(unit)

    print(f"{raw} -> {unit} -> {back}")
    assert domain.dimensions == len(raw)
    assert all(0.0 <= value <= 1.0 for value in unit)
    assert back == pytest.approx(raw, rel=1e-12)


def test_domain_ends_map_to_cube_corners(domain):
    assert domain.unit((INDEX[0], INDEX[-1], 0.0, 100.0)) == (0.0, 1.0, 0.0, 1.0)
    assert domain.raw((0.0, 1.0, 0.0, 1.0)) == (INDEX[0], INDEX[-1], 0.0, 100.0)


@pytest.mark.parametrize("raw", [
    (0.1, 0.1, 10.0),
    (0.1, 0.1, 10.0, 10.0, 10.0),
    (math.nan, 0.1, 10.0, 10.0),
    (0.1, 0.1, math.inf, 10.0),
    (0.1, 0.1, None, 10.0),
    (0.0185, 0.1, 10.0, 10.0),
    (0.1, 2.51, 10.0, 10.0),
    (0.1, 0.1, 100.001, 10.0),
    (0.1, 0.1, 10.0, -0.5),
])
def test_domain_refuses_garbled_raw(domain, raw):
    with pytest.raises(SurrogateError) as caught:
        domain.unit(raw)
    print(f"{raw}: {caught.value}")


@pytest.mark.parametrize("unit", [(0.5, 0.5, 0.5), (0.5, math.nan, 0.5, 0.5), (0.5, 1.1, 0.5, 0.5)])
def test_domain_refuses_garbled_unit(domain, unit):
    with pytest.raises(SurrogateError):
        domain.raw(unit)


@pytest.mark.parametrize("index", [[], [INDEX, INDEX, INDEX], [(0.1,)], [(0.5, 0.1)], [(0.0, 0.1)]])
def test_domain_refuses_a_garbled_index(index):
    with pytest.raises(SurrogateError):
        Domain(index, GROUPS)


# Sobol points
def test_sobol_repeats_with_a_seed(domain):
    # Treat every warning as an error to catch a draw that is not a power of two.
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        first, again, other = sobol_points(domain, 20, 1), sobol_points(domain, 20, 1), sobol_points(domain, 20, 2)

    print(f"seed 1 starts {first[0]}, seed 2 starts {other[0]}")
    assert first == again
    assert not set(first) & set(other)
    assert all(domain.unit(raw) for raw in first + other)


def test_sobol_continues_a_stream(domain):
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        head, tail, whole = sobol_points(domain, 48, 1), sobol_points(domain, 20, 1, skip=48), sobol_points(domain, 68, 1)

    print(f"{len(head)} + {len(tail)} points, {len(set(head + tail))} distinct")
    assert head + tail == whole
    assert len(set(head + tail)) == 68


def test_sobol_refuses_an_empty_draw(domain):
    with pytest.raises(SurrogateError):
        sobol_points(domain, 0, 1)


# fit and leave-one-out errors
def test_fit_is_repeatable(domain, fit):
    again = Fit(domain, fit.raws, fit.values)
    probe = sobol_points(domain, 8, 2)

    print(f"kernel {fit.kernel}")
    for first, second in zip(fit.predict(probe), again.predict(probe)):
        np.testing.assert_array_equal(first, second)


def test_fit_holds_one_thread_whatever_the_caller_sets():
    seen = one_thread(lambda: [library["num_threads"] for library in THREADS.info()])
    with threadpool_limits(limits=4):
        outside = [library["num_threads"] for library in THREADS.info()]
        inside = seen()
    print(f"threads outside {outside}, inside a fit {inside}")
    assert inside and set(inside) == {1}


def test_rough_fit_is_the_same_on_more_threads(domain):
    # From about 128 points BLAS splits the sums over threads, and a fit of this arc under eight
    # threads took hyperparameters 1e-5 off those under one, before a fit held its own thread.
    raws = sobol_points(domain, 128, 1)
    values = [arc(raw) + 0.4 * math.sin(raw[2]) for raw in raws]
    fits = []
    for threads in (8, 1):
        with threadpool_limits(limits=threads):
            fits.append(Fit(domain, raws, values))
    print(f"theta {fits[0].theta} and {fits[1].theta}")
    assert fits[0].theta == fits[1].theta
    np.testing.assert_array_equal(fits[0].loo_errors(), fits[1].loo_errors())


def test_fit_predicts_the_second_stream(domain, fit):
    probe = sobol_points(domain, 16, 2)
    mean, deviation = fit.predict(probe)
    errors = mean - np.array([arc(raw) for raw in probe])

    print(f"worst error {np.max(np.abs(errors)):.4f} ps, largest deviation {np.max(deviation):.4f} ps, "
          f"worst leave-one-out {fit.loo_worst():.4f} ps")
    assert np.max(np.abs(errors)) < 0.75


def test_loo_matches_refits(small_fit):
    closed = small_fit.loo_errors()
    # Hold the mean of the whole set too, because normalize_y would take a new one from each
    # smaller set and move the refit by about 1e-3 ps.
    mean = np.mean(small_fit.values)
    refits = []
    for left in range(len(small_fit.values)):
        others = np.arange(len(small_fit.values)) != left
        model = GaussianProcessRegressor(kernel=small_fit.kernel, optimizer=None)
        model.fit(small_fit.units[others], small_fit.values[others] - mean)
        refits.append(small_fit.values[left] - mean - model.predict(small_fit.units[left:left + 1])[0])

    difference = np.max(np.abs(closed - np.array(refits)))
    print(f"kernel {small_fit.kernel}, worst leave-one-out {small_fit.loo_worst():.4f} ps, "
          f"largest difference to refits {difference:.3g} ps")
    assert difference < 1e-6
    assert small_fit.loo_worst() == pytest.approx(np.max(np.abs(refits)), abs=1e-6)


@pytest.mark.parametrize("count", [5, 3])
def test_fit_refuses_too_few_points(domain, count):
    raws = sobol_points(domain, count, 1)
    with pytest.raises(SurrogateError):
        Fit(domain, raws, [arc(raw) for raw in raws])


def test_fit_refuses_garbled_values(domain):
    raws = sobol_points(domain, 8, 1)
    values = [arc(raw) for raw in raws]
    for garbled in ([math.nan] + values[1:], values[:-1], [None] + values[1:]):
        with pytest.raises(SurrogateError):
            Fit(domain, raws, garbled)


def test_fit_refuses_a_raw_off_the_axis(domain):
    raws = sobol_points(domain, 8, 1)
    values = [arc(raw) for raw in raws]
    raws[3] = (3.0,) + raws[3][1:]
    with pytest.raises(SurrogateError):
        Fit(domain, raws, values)


# next batch
def test_next_batch_takes_the_largest_deviation_in_any_order(domain, fit):
    candidates = sobol_points(domain, 12, 2)
    _, deviation = fit.predict(candidates)
    widest = candidates[int(np.argmax(deviation))]
    assert np.sum(deviation == np.max(deviation)) == 1

    forward, backward = next_batch(fit, candidates, size=1), next_batch(fit, candidates[::-1], size=1)
    forward_batch, backward_batch = next_batch(fit, candidates, size=4), next_batch(fit, candidates[::-1], size=4)

    print(f"deviations {np.round(deviation, 4)}, widest {widest}, picked {forward} and {backward}")
    assert forward == backward == [widest]
    assert forward_batch == backward_batch
    assert forward_batch[0] == widest
    assert len(set(forward_batch)) == 4


def test_next_batch_conditions_each_choice(domain, fit):
    # A near copy of the widest candidate is as wide on its own, but not once the widest is taken.
    candidates = sobol_points(domain, 12, 2)
    _, deviation = fit.predict(candidates)
    widest = candidates[int(np.argmax(deviation))]
    twin = domain.raw(tuple(value * 0.999 for value in domain.unit(widest)))
    _, twin_deviation = fit.predict([twin])

    batch = next_batch(fit, candidates + [twin], size=2)

    print(f"widest {np.max(deviation):.5f} ps, twin {twin_deviation[0]:.5f} ps, "
          f"others below {np.sort(deviation)[-2]:.5f} ps, batch {batch}")
    assert twin_deviation[0] > np.sort(deviation)[-2]
    assert batch[0] == widest
    assert twin not in batch


def test_next_batch_skips_trained_points(domain, fit):
    fresh = sobol_points(domain, 2, 2)
    candidates = fit.raws[:10] + fresh

    batch = next_batch(fit, candidates, size=8)

    print(f"{len(candidates)} candidates, batch {batch}")
    assert batch == fresh


def test_next_batch_takes_every_candidate_when_short(domain, fit):
    candidates = sobol_points(domain, 5, 2)
    assert next_batch(fit, candidates, size=8) == candidates
