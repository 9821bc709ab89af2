# Group shifts reachable from pin probabilities

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import qmc

from .ageing import DOMAIN_MV, EXPONENT, REFERENCE_YEARS
from .stress import state_probability, stress_probability

# Pin probabilities of the uniform half are drawn between these
LOW = 0.001
HIGH = 0.999

# Every other draw lies at a configured condition's probability vector
AT_CONDITIONS = 2


class ReachError(Exception):
    pass


@dataclass(frozen=True)
class Draw:
    """One sampled point: slews, pin probabilities, the scale K (mV) and the condition it sits at."""

    slews: tuple
    probabilities: tuple
    scale_mv: float
    condition: str | None


def scale_mv(condition):
    """K = A (t / t_ref)^(1/4), so that a group of stress probability beta shifts by K beta^(1/4)."""
    return condition.a_mv * (condition.years / REFERENCE_YEARS) ** EXPONENT


class Reach:
    """Shifts of a cell's groups from the probability of each input pin and one scale."""

    def __init__(self, cell, states, groups, conditions):
        self.cell = cell
        self.states = list(states)
        self.groups = list(groups)
        self.pins = tuple(cell.inputs)
        self.conditions = {}
        for name, condition in conditions.items():
            vector = tuple(condition.probabilities.get(pin, math.nan) for pin in self.pins)
            outside = [f"{pin} = {value}" for pin, value in zip(self.pins, vector) if not LOW <= value <= HIGH]
            if outside:
                raise ReachError(f"{name}: {', '.join(outside)} lies outside the sampled {LOW} to {HIGH}")
            if scale_mv(condition) > DOMAIN_MV:
                raise ReachError(f"{name}: K of {scale_mv(condition):.1f} mV passes the sampled {DOMAIN_MV:g} mV")
            self.conditions[name] = (vector, scale_mv(condition))
        if not self.conditions:
            raise ReachError(f"{cell.name}: no condition to sample at")

    def vectors(self):
        """Distinct probability vectors of the conditions, in their order, each with its first name."""
        seen = {}
        for name, (vector, _) in self.conditions.items():
            seen.setdefault(vector, name)
        return [(name, vector) for vector, name in seen.items()]

    def shifts(self, probabilities, scale):
        """Shift (mV) of every group at pin probabilities (in the order of the cell's inputs) and K."""
        if len(probabilities) != len(self.pins):
            raise ReachError(f"{len(probabilities)} probabilities for the pins {', '.join(self.pins)}")
        if not 0.0 <= scale <= DOMAIN_MV:
            raise ReachError(f"K of {scale} mV lies outside 0 to {DOMAIN_MV:g} mV")
        given = dict(zip(self.pins, probabilities))
        weights = [state_probability(self.cell, state, given) for state in self.states]
        return {group.name: scale * stress_probability(group, weights) ** EXPONENT for group in self.groups}

    def condition_shifts(self, name):
        vector, scale = self.conditions[name]
        return self.shifts(vector, scale)

    def draw(self, count, seed, slew_axes, skip=0, on_index=True):
        """Draws from scrambled Sobol streams. Every other draw sits at a condition's probability
        vector, the conditions taken in turn, and the others draw every probability uniformly
        between LOW and HIGH. On the index, each slew is one of its axis's values, otherwise it
        lies anywhere between the axis's ends.

        Each half takes consecutive points of its own stream. Consecutive points of one Sobol
        stream fall in opposite halves of every dimension, so alternate points of a single stream
        gave the uniform half of the fit only the fast half of the clock slew axis, and the unseen
        check's uniform half only the slow half."""
        if count < 1 or skip < 0:
            raise ReachError(f"cannot draw {count} points after {skip}")
        numbers = range(skip, skip + count)
        length = (skip + count + AT_CONDITIONS - 1) // AT_CONDITIONS
        power = max(0, math.ceil(math.log2(length)))
        streams = [qmc.Sobol(d=len(slew_axes) + 1 + len(self.pins), scramble=True,
                             seed=np.random.default_rng([seed, half])).random_base2(power)
                   for half in range(AT_CONDITIONS)]
        vectors = self.vectors()
        draws = []
        for number in numbers:
            unit = streams[number % AT_CONDITIONS][number // AT_CONDITIONS]
            slews = []
            for axis, value in zip(slew_axes, unit):
                if on_index:
                    slews.append(axis[min(int(value * len(axis)), len(axis) - 1)])
                else:
                    slews.append(axis[0] + float(value) * (axis[-1] - axis[0]))
            scale = float(unit[len(slew_axes)]) * DOMAIN_MV
            if number % AT_CONDITIONS == 0:
                name, vector = vectors[(number // AT_CONDITIONS) % len(vectors)]
            else:
                name = None
                vector = tuple(LOW + float(value) * (HIGH - LOW) for value in unit[len(slew_axes) + 1:])
            draws.append(Draw(tuple(slews), vector, scale, name))
        return draws
