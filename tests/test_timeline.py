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


# latches and scan flops
def arc_of(name, kind, state_name):
    from yagelib import cells
    cell = cells.load_cell(name)
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.kind == kind)
    return cell, arc, next(state for state in arc.states if state.name == state_name)


@pytest.mark.parametrize("name, off, on", [("sg13g2_dllrq_1", 0.0, 1.2), ("sg13g2_dlhrq_1", 1.2, 0.0)])
def test_closing_edge_sets_the_clock_levels(header, name, off, on):
    cell, arc, state = arc_of(name, "recovery", "d1_clocked")

    line = arcs.timeline(arc, state, cell, header, (0.0186, 0.0186), 0.1, 1.0)

    # the latch is open before the closing edge, and the clocked history closes it under reset
    print(f"{name}: off {line.params['off']} V, on {line.params['on']} V, preset {line.params['preset']} V")
    assert (line.params["off"], line.params["on"]) == (off, on)
    assert line.params["preset"] == on


@pytest.mark.parametrize("name, kind", [("sg13g2_dlhrq_1", "recovery"), ("sg13g2_dfrbp_1", "recovery"),
                                        ("sg13g2_dlhrq_1", "removal")])
def test_only_a_latch_recovery_is_timed_from_the_release(header, name, kind):
    cell, arc, state = arc_of(name, kind, "d1_clocked")
    x = 0.1

    line = arcs.timeline(arc, state, cell, header, (0.0186, 0.0186), x, 1.0)

    release = (line.params["ya"] + line.params["yb"]) / 2
    expected = release if cell.is_latch and kind == "recovery" else line.reference
    print(f"{name} {kind}: launch {line.launch:.4f} ns, release {release:.4f} ns, reference {line.reference:.4f} ns")
    assert line.launch == pytest.approx(expected)
    assert abs(line.reference - release) == pytest.approx(x)


@pytest.mark.parametrize("name, kind, leading", [("sg13g2_dllrq_1", "clock_low", True), ("sg13g2_dfrbp_1", "clock_low", False),
                                                 ("sg13g2_dlhrq_1", "clock_high", True)])
def test_a_latch_pulse_is_launched_by_its_opening_edge(header, name, kind, leading):
    cell, arc, state = arc_of(name, kind, "capture1")

    line = arcs.timeline(arc, state, cell, header, (0.0186,), 0.2, 0.2)

    opening = (line.params["pa"] + line.params["pb"]) / 2
    trailing = (line.params["pc"] + line.params["pd"]) / 2
    assert line.launch == pytest.approx(opening if leading else trailing)


def test_scan_path_drives_its_own_pin_and_holds_the_other(header):
    cell, arc, state = arc_of("sg13g2_sdfbbp_1", "recovery", "scd1_quiet")

    line = arcs.timeline(arc, state, cell, header, (0.0186, 0.0186), 0.1, 1.0)

    # SCD is the deck's data pin, D is held opposite, SCE selects SCD, SET_B stays released
    sides = {name: value for name, value in line.params.items() if name.startswith(arcs.SIDE)}
    print(f"sides {sides}, data {line.params['data']} V")
    assert state.data == "SCD" and line.params["data"] == 1.2
    assert sides == {"side_d": 0.0, "side_sce": 1.2, "side_set_b": 1.2}
