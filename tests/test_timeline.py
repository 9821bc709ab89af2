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


# place the reference edge
@pytest.mark.parametrize("point", [(0.0186, 0.0186), (0.0186, 2.5074), (2.5074, 0.0186), (2.5074, 2.5074)])
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_earliest_ramp_follows_the_preset_by_the_settle_time(cell, header, arc_state, kind, point):
    arc, state = arc_state(kind, "d1_clocked")
    reach = 0.6
    starts = []
    for x in (-reach, reach):
        line = arcs.timeline(arc, state, cell, header, point, x, reach)
        preset = line.params["c4b"]
        starts.append(min(line.params["ra"], line.params["ya"]))
        assert line.params["ra"] >= preset + arcs.SETTLE - 1e-9
        assert line.params["ya"] >= preset + arcs.SETTLE - 1e-9

    # the ramp that starts first at the far end of the bracket starts exactly SETTLE after the preset
    print(f"{kind} at {point}: earliest ramps start at {starts[0]:.4f} and {starts[1]:.4f} ns")
    assert min(starts) == pytest.approx(preset + arcs.SETTLE)
