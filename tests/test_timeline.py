# Stop times and bracket reach

import pytest

from yagelib import arcs, characterise
from yagelib.search import Bisection


def test_stop_follows_the_window_when_every_corner_is_earlier():
    params = {"vdd": 1.2, "ra": 3.0, "rb": 3.5}
    assert arcs._stop(5.0, params) == pytest.approx(5.01)


@pytest.mark.parametrize("params", [
    {"vdd": 1.2, "ya": 4.0, "yb": 6.2, "ra": 3.0, "rb": 5.5},
    {"vdd": 1.2, "ya": 4.0, "yb": 5.5, "ra": 3.0, "rb": 6.2},
])
def test_stop_follows_the_last_corner_in_either_source(params):
    # the window ends at 5 ns and the last corner, in either source, at 6.2 ns
    assert arcs._stop(5.0, params) == pytest.approx(6.21)


def test_stop_ignores_levels():
    params = {"vdd": 9.0, "released": 9.0, "ra": 3.0}
    assert arcs._stop(5.0, params) == pytest.approx(5.01)


def test_stop_lies_on_the_grid_just_past_a_corner():
    params = {"vdd": 1.2, "rb": 6.0001}
    stop = arcs._stop(5.0, params)
    assert stop == pytest.approx(6.02)
    assert stop >= 6.0001 + arcs.STOP_MARGIN


class Stand:
    def __init__(self, low, high):
        self.search = Bisection(low, high)


@pytest.mark.parametrize("low, high, x, expected", [
    (-1.0, 0.5, 0.2, 1.0),
    (-0.5, 1.0, 0.2, 1.0),
    (-0.5, 0.4, 2.0, 2.0),
    (-0.5, 0.4, -2.5, 2.5),
])
def test_reach_is_the_largest_excursion(low, high, x, expected):
    assert characterise._reach(Stand(low, high), x) == expected
