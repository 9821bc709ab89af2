# Bisection search tests

import pytest

from yagelib import search
from yagelib.search import Bisection, SearchError

BOUNDARY = 0.1234


def step(boundary):
    return lambda x: x >= boundary


def drive(bisection, criterion):
    while not bisection.done:
        bisection.update({x: criterion(x) for x in bisection.pending()})
    return bisection


def test_step_found_within_tolerance_above_boundary():
    found = drive(Bisection(-1.0, 1.0), step(BOUNDARY))

    assert BOUNDARY <= found.value <= BOUNDARY + 1e-4
    assert found.known[found.value] is True
    assert not found.edge_limited


def test_passing_low_end_widens_bracket():
    bisection = Bisection(-1.0, 1.0)
    bisection.update({-1.0: True, 1.0: True})

    assert bisection.doublings == 1
    assert bisection.low == -3.0
    # a bracket that missed once runs its new end at once
    assert bisection.pending() == [-3.0]


# The bracket width doubles on each widening, so three widenings of (-1, 1) reach -15 or 15.
@pytest.mark.parametrize("boundary", [-14.99, 15.0])
def test_boundary_in_three_doublings_found(boundary):
    found = drive(Bisection(-1.0, 1.0), step(boundary))

    assert found.doublings == search.MAX_DOUBLINGS
    assert boundary <= found.value <= boundary + search.TOLERANCE


@pytest.mark.parametrize("boundary", [-15.0, 15.01])
def test_boundary_past_three_doublings_raises(boundary):
    with pytest.raises(SearchError, match="does not straddle"):
        drive(Bisection(-1.0, 1.0), step(boundary))


def test_step_limit_stops_search(monkeypatch):
    # Remove the tolerance so that only the step limit can end the search
    monkeypatch.setattr(search, "TOLERANCE", 0.0)

    found = drive(Bisection(-1.0, 1.0), step(BOUNDARY))

    assert found.steps == search.MAX_STEPS
    assert found.runs == search.MAX_STEPS
    failing, passing = found.interval()
    assert passing - failing == pytest.approx(2.0 / 2 ** search.MAX_STEPS)
    assert found.known[found.value] is True


def test_passing_first_pulse_is_edge_limited():
    width = 0.031
    found = drive(Bisection(width, width + 2.0, first=width), lambda x: True)

    assert found.value == width
    assert found.edge_limited
    assert found.runs == 1


def test_failing_first_pulse_continues_search():
    width = 0.031
    found = drive(Bisection(width, width + 2.0, first=width), step(0.5))

    assert not found.edge_limited
    assert 0.5 <= found.value <= 0.5 + search.TOLERANCE


# the ends of the bracket
def test_boundary_well_inside_runs_no_end():
    found = drive(Bisection(0.0, 1.0), step(0.5))

    assert 0.0 not in found.known and 1.0 not in found.known
    assert found.runs == 14
    failing, passing = found.interval()
    assert found.known[failing] is False and found.known[passing] is True


@pytest.mark.parametrize("boundary, end", [(0.12, 0.0), (0.88, 1.0)], ids=["low", "high"])
def test_boundary_in_the_outer_eighth_runs_its_end(boundary, end):
    found = drive(Bisection(0.0, 1.0), step(boundary))

    assert end in found.known
    assert (1.0 - end) not in found.known
    assert boundary <= found.value <= boundary + search.TOLERANCE


@pytest.mark.parametrize("boundary", [-0.001, 1.001], ids=["below", "above"])
def test_boundary_just_past_an_end_widens(boundary):
    found = drive(Bisection(0.0, 1.0), step(boundary))

    assert found.doublings == 1
    assert boundary <= found.value <= boundary + search.TOLERANCE


@pytest.mark.parametrize("known", [{0.2: True, 0.6: False}, {0.6: False, 0.2: True}], ids=["pass_first", "fail_first"])
def test_fail_above_a_pass_raises(known):
    with pytest.raises(SearchError, match="not monotonic"):
        Bisection(0.0, 1.0, known=dict(known)).pending()


@pytest.mark.parametrize("verdict", [1, None, "pass"])
def test_non_bool_verdict_raises(verdict):
    with pytest.raises(SearchError, match="not a verdict"):
        Bisection(-1.0, 1.0).update({-1.0: verdict})


# single probe runs
@pytest.mark.parametrize("verdict", [True, False])
def test_probe_takes_one_verdict(verdict):
    probe = search.Probe(0.13, -1.0, 1.0)
    assert probe.pending() == [0.13]

    probe.update({0.13: verdict})

    assert probe.done
    assert probe.pending() == []
    assert probe.value == (0.13 if verdict else None)
    assert probe.runs == 1


@pytest.mark.parametrize("results", [{0.14: True}, {0.13: True, 0.14: False}, {0.13: 1}],
                         ids=["other_x", "extra_x", "number"])
def test_probe_refuses_a_garbled_result(results):
    with pytest.raises(SearchError):
        search.Probe(0.13, -1.0, 1.0).update(results)
