# Group shifts reachable from pin probabilities

import pytest

from yagelib import cells, stress
from yagelib.ageing import Condition
from yagelib.checks.unseen import SEED as UNSEEN_SEED
from yagelib.reach import HIGH, LOW, Reach, ReachError, scale_mv
from yagelib.sampling import FIT_SEED

AXIS = (0.0186, 0.2, 0.51636, 1.263, 2.5074)
PINS = ("CLK", "D", "RESET_B")

# Devices of each made-up group, in the form the sampler takes them
GROUPS = {"strong": ["XP0", "XP1"], "weak": ["XP2"], "faint": ["XP3"], "idle": ["XP4"]}

# Static states of the made-up cell in the order stress.static_states gives them, as CLK D RESET_B
# levels: 000, 001, 010, 011, 100, 101, 110, 111
PATTERNS = {
    "strong": (True, True, True, True, False, False, False, False),
    "weak": (False, False, False, True, False, False, False, True),
    "faint": (True, False, True, False, True, False, True, False),
    "idle": (False, False, True, False, False, True, False, False),
}


def made_up_cell():
    """A description of a cell with three inputs that stores nothing."""
    return cells.Cell(name="made_up", storage="none", ports=("CLK", "D", "RESET_B", "Q", "VDD", "VSS"),
                      inputs=PINS, output="Q", loads=("Q",), functions={}, ff={}, clock={"pin": None},
                      data="D", side={}, asynchronous=())


def made_up_groups():
    return [stress.Group(name, GROUPS[name], name, PATTERNS[name]) for name in GROUPS]


def condition(name, clock, a_mv=60.0, years=10.0, reset=0.999, data=0.5):
    return Condition(name, {"CLK": clock, "D": data, "RESET_B": reset}, a_mv, years)


def made_up_conditions():
    """Three conditions with reset idle and the clock toggling, and the clock parked low and high."""
    return {"reset_idle_36mv": condition("reset_idle_36mv", 0.5, a_mv=36.0),
            "reset_idle_69mv": condition("reset_idle_69mv", 0.5, a_mv=69.0),
            "reset_idle_100mv": condition("reset_idle_100mv", 0.5, a_mv=100.0),
            "clock_parked_low": condition("clock_parked_low", 0.001),
            "clock_parked_high": condition("clock_parked_high", 0.999)}


def made_up_reach(conditions=None):
    cell = made_up_cell()
    return Reach(cell, stress.static_states(cell), made_up_groups(), conditions or made_up_conditions())


# hand calculation
def test_states_follow_the_pattern_order():
    labels = [state.label() for state in stress.static_states(made_up_cell())]
    print(labels)
    assert labels[0] == "CLK=0 D=0 RESET_B=0"
    assert labels[3] == "CLK=0 D=1 RESET_B=1"
    assert labels[5] == "CLK=1 D=0 RESET_B=1"
    assert labels[7] == "CLK=1 D=1 RESET_B=1"


def test_hand_shifts_of_one_condition():
    hand = condition("hand", 0.3, a_mv=50.0, years=5.0, reset=0.8, data=0.6)
    reach = made_up_reach({"hand": hand})

    # State weights with P(CLK) 0.3, P(D) 0.6 and P(RESET_B) 0.8, which sum to 1
    #   000  0.7 * 0.4 * 0.2 = 0.056     100  0.3 * 0.4 * 0.2 = 0.024
    #   001  0.7 * 0.4 * 0.8 = 0.224     101  0.3 * 0.4 * 0.8 = 0.096
    #   010  0.7 * 0.6 * 0.2 = 0.084     110  0.3 * 0.6 * 0.2 = 0.036
    #   011  0.7 * 0.6 * 0.8 = 0.336     111  0.3 * 0.6 * 0.8 = 0.144
    # beta of strong (000 to 011) 0.7, weak (011, 111) 0.48, faint (000, 010, 100, 110) 0.2 and
    # idle (010, 101) 0.18
    # K = 50 mV (5 / 10)^(1/4) = 42.0448208 mV, and each shift is K beta^(1/4)
    expected = {"strong": 38.4580284, "weak": 34.9963551, "faint": 28.1170663, "idle": 27.3861279}

    print(f"K {scale_mv(hand):.7f} mV, expected 42.0448208 mV")
    assert scale_mv(hand) == pytest.approx(42.0448208, abs=1e-7)

    found = reach.shifts((0.3, 0.6, 0.8), 42.0448208)
    print(f"shifts {found}, expected {expected}")
    assert found == pytest.approx(expected, abs=1e-6)
    assert reach.condition_shifts("hand") == pytest.approx(expected, abs=1e-6)


def test_shifts_follow_the_pin_order_of_the_cell():
    reach = made_up_reach()

    # swapping CLK and RESET_B moves strong and faint
    forward, swapped = reach.shifts((0.3, 0.6, 0.8), 50.0), reach.shifts((0.8, 0.6, 0.3), 50.0)
    print(f"forward {forward}, swapped {swapped}")
    assert forward["strong"] == pytest.approx(50.0 * 0.7 ** 0.25)
    assert swapped["strong"] == pytest.approx(50.0 * 0.2 ** 0.25)
    assert swapped["faint"] == pytest.approx(50.0 * 0.7 ** 0.25)


@pytest.mark.parametrize("probabilities, scale", [((0.3, 0.6), 50.0), ((0.3, 0.6, 0.8, 0.5), 50.0),
                                                  ((0.3, 0.6, 0.8), 100.0001), ((0.3, 0.6, 0.8), -0.0001)],
                         ids=["short", "long", "k_over", "k_under"])
def test_shifts_refuse_garbled_inputs(probabilities, scale):
    with pytest.raises(ReachError) as raised:
        made_up_reach().shifts(probabilities, scale)
    print(f"{probabilities}, K {scale}: {raised.value}")


# limits of a condition
@pytest.mark.parametrize("pin", PINS)
@pytest.mark.parametrize("value, accepted", [(0.0009, False), (0.001, True), (0.999, True), (0.9991, False)])
def test_condition_probability_limits(pin, value, accepted):
    probabilities = {"CLK": 0.5, "D": 0.5, "RESET_B": 0.5, pin: value}
    conditions = {"edge": Condition("edge", probabilities, 60.0, 10.0)}
    print(f"{pin} = {value}: {'accepted' if accepted else 'refused'} between {LOW} and {HIGH}")
    if accepted:
        assert made_up_reach(conditions).vectors() == [("edge", tuple(probabilities[name] for name in PINS))]
    else:
        with pytest.raises(ReachError, match=f"{pin} = {value} lies outside"):
            made_up_reach(conditions)


@pytest.mark.parametrize("a_mv, years, accepted", [(100.0, 10.0, True), (100.0001, 10.0, False),
                                                   (100.0, 10.0001, False), (99.9999, 10.0, True)])
def test_condition_scale_limit(a_mv, years, accepted):
    conditions = {"heavy": condition("heavy", 0.5, a_mv=a_mv, years=years)}
    print(f"A {a_mv} mV over {years} years gives K {scale_mv(conditions['heavy'])!r} mV")
    if accepted:
        assert made_up_reach(conditions).conditions["heavy"][1] <= 100.0
    else:
        with pytest.raises(ReachError, match="passes the sampled 100 mV"):
            made_up_reach(conditions)


def test_condition_without_a_pin_is_refused():
    conditions = {"short": Condition("short", {"CLK": 0.5, "D": 0.5}, 60.0, 10.0)}
    with pytest.raises(ReachError, match="RESET_B = nan lies outside") as raised:
        made_up_reach(conditions)
    print(raised.value)


def test_no_condition_is_refused():
    cell = made_up_cell()
    with pytest.raises(ReachError, match="no condition") as raised:
        Reach(cell, stress.static_states(cell), made_up_groups(), {})
    print(raised.value)


# draws at the conditions
def near(vector, probabilities, tolerance=0.01):
    return all(abs(a - b) <= tolerance for a, b in zip(vector, probabilities))


def test_half_the_draws_sit_at_the_conditions():
    reach = made_up_reach()
    vectors = reach.vectors()
    draws = reach.draw(64, 1, [AXIS, AXIS])

    # three conditions share the reset idle vector, so three distinct vectors are taken in turn
    assert [name for name, _ in vectors] == ["reset_idle_36mv", "clock_parked_low", "clock_parked_high"]
    at = {name: sum(draw.probabilities == vector for draw in draws) for name, vector in vectors}
    print(f"of 64 draws: {at}")
    assert sum(at.values()) == 32
    assert at == {"reset_idle_36mv": 11, "clock_parked_low": 11, "clock_parked_high": 10}
    assert all(draw.condition == name for draw in draws[::2] for name, vector in vectors
               if draw.probabilities == vector)

    # the 32 uniform draws hold none within 0.01 of a condition in every pin
    uniform = draws[1::2]
    close = sum(near(vector, draw.probabilities) for draw in uniform for _, vector in vectors)
    print(f"uniform draws within 0.01 of a condition: {close} of {len(uniform)}")
    assert all(draw.condition is None for draw in uniform)
    assert close == 0


def test_uniform_draws_stay_in_range():
    draws = made_up_reach().draw(256, 1, [AXIS, AXIS])
    probabilities = [value for draw in draws[1::2] for value in draw.probabilities]
    scales = [draw.scale_mv for draw in draws]
    print(f"probabilities {min(probabilities):.4f} to {max(probabilities):.4f}, "
          f"K {min(scales):.2f} to {max(scales):.2f} mV")
    assert LOW <= min(probabilities) and max(probabilities) <= HIGH
    assert max(probabilities) - min(probabilities) > 0.99
    assert 0.0 <= min(scales) < 1.0 and 99.0 < max(scales) <= 100.0


def test_draws_repeat_with_a_seed():
    reach = made_up_reach()
    first, again, other = [reach.draw(16, seed, [AXIS, AXIS]) for seed in (1, 1, 2)]
    print(f"seed 1 starts {first[1]}, seed 2 starts {other[1]}")
    assert first == again
    assert [draw.scale_mv for draw in first] != [draw.scale_mv for draw in other]


@pytest.mark.parametrize("split", [10, 16])
def test_draws_continue_a_stream(split):
    reach = made_up_reach()
    whole = reach.draw(24, 1, [AXIS, AXIS])
    parts = reach.draw(split, 1, [AXIS, AXIS]) + reach.draw(24 - split, 1, [AXIS, AXIS], skip=split)
    print(f"split after {split}: {sum(a == b for a, b in zip(whole, parts))} of 24 draws agree")
    assert parts == whole


def test_slews_on_the_index():
    axes = [AXIS, AXIS[:3]]
    draws = made_up_reach().draw(64, 1, axes)
    used = [sorted({draw.slews[position] for draw in draws}) for position in range(2)]
    print(f"slews drawn: {used}")
    assert used == [list(AXIS), list(AXIS[:3])]


def test_slews_off_the_index():
    axes = [AXIS, AXIS[:3]]
    draws = made_up_reach().draw(64, 1, axes, on_index=False)
    on = sum(slew in axis for draw in draws for slew, axis in zip(draw.slews, axes))
    print(f"first slews {[draw.slews for draw in draws[:3]]}, {on} on an index value")
    assert on == 0
    assert {type(slew) for draw in draws for slew in draw.slews} == {float}
    for position, axis in enumerate(axes):
        slews = [draw.slews[position] for draw in draws]
        assert axis[0] <= min(slews) and max(slews) <= axis[-1]
        assert min(slews) < axis[1] and max(slews) > axis[-2]


@pytest.mark.parametrize("count, skip", [(0, 0), (4, -1)])
def test_empty_draw_is_refused(count, skip):
    with pytest.raises(ReachError, match="cannot draw") as raised:
        made_up_reach().draw(count, 1, [AXIS], skip=skip)
    print(raised.value)


def test_pulse_draws_take_one_slew():
    draws = made_up_reach().draw(8, 1, [AXIS])
    print([draw.slews for draw in draws])
    assert all(len(draw.slews) == 1 and draw.slews[0] in AXIS for draw in draws)


@pytest.mark.parametrize("count", [16, 64])
@pytest.mark.parametrize("seed", [FIT_SEED, UNSEEN_SEED], ids=["fit_seed", "unseen_seed"])
@pytest.mark.parametrize("axes", [[AXIS, AXIS], [AXIS]], ids=["two_slews", "one_slew"])
def test_each_half_spreads_over_both_halves_of_every_axis(axes, seed, count):
    draws = made_up_reach().draw(count, seed, axes, on_index=False)
    for name, half in (("conditions", draws[::2]), ("uniform", draws[1::2])):
        columns = [[draw.slews[position] for draw in half] for position in range(len(axes))]
        columns.append([draw.scale_mv for draw in half])
        middles = [(axis[0] + axis[-1]) / 2 for axis in axes] + [50.0]
        for position, (column, middle) in enumerate(zip(columns, middles)):
            lower = sum(value < middle for value in column)
            print(f"seed {seed}, {name} half, dimension {position}: {lower} of {len(column)} in the lower half")
            assert len(column) / 4 <= lower <= 3 * len(column) / 4
