# Surrogate against direct runs at unseen points

import json
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from ..liberty import interpolate
from ..refine import DIGITS, bound
from ..sampling import SamplingError, Sampler, point_span
from .grid import worst_by_arc

SEED = 2
POINTS = 16
SPAN = 0.005


class UnseenError(Exception):
    pass


@dataclass
class Comparison:
    cell: str
    arc: str
    state: str
    slews: tuple
    condition: str | None
    scale_mv: float
    shifted: float
    unshifted: float
    predicted: float
    error: float
    bound: float

    @property
    def passed(self):
        return self.error <= self.bound


def unseen_draws(reach, axes, count=POINTS, seed=SEED, ranges=None):
    """Draws of a second Sobol stream with slews anywhere in ranges, the ends of each axis where
    none are given, and the first draws moved into the last interval of each axis in turn, at the
    share of the range that they had."""
    ranges = ranges or [(axis[0], axis[-1]) for axis in axes]
    if count < len(axes):
        raise UnseenError(f"{count} points cannot place one in the last interval of each of {len(axes)} axes")
    draws = reach.draw(count, seed, ranges, on_index=False)
    for position, (axis, (low, high)) in enumerate(zip(axes, ranges)):
        slews = list(draws[position].slews)
        share = (slews[position] - low) / (high - low)
        slews[position] = axis[-2] + share * (axis[-1] - axis[-2])
        draws[position] = replace(draws[position], slews=tuple(slews))
    return [replace(draw, slews=tuple(round(slew, DIGITS) for slew in draw.slews)) for draw in draws]


def pulse_range(fit, axis):
    """Slews where a pulse's unseen points are drawn: from the first index value to twice the last
    bisected fresh slew. Above that every width is its own ramp, which a uniform draw over the
    whole axis would hit fifteen times in sixteen, while an aged meet lies within it."""
    return [(axis[0], min(2 * fit.axes[0][-1], axis[-1]))]


def judge(fit, draws, shifted, unshifted, shifts, fraction):
    """Comparisons of the surrogate with the shifted runs. shifted and unshifted hold (value,
    edge_limited) of every draw, and shifts the group shifts of each."""
    if not len(draws) == len(shifted) == len(unshifted) == len(shifts):
        raise UnseenError(f"{len(draws)} draws, {len(shifted)} shifted, {len(unshifted)} unshifted runs and "
                          f"{len(shifts)} shifts")
    result = []
    for draw, (direct, _), (base, _), moved in zip(draws, shifted, unshifted, shifts):
        predicted = fit.value(draw.slews, moved, base, fraction)
        result.append(Comparison(fit.cell, fit.arc, fit.state, draw.slews, draw.condition, draw.scale_mv, direct, base,
                                 predicted, abs(predicted - direct), bound(fit.kind, direct)))
    return result


def measure_state(measurer, cell, arc, state, header, fit, reach, groups, axes, fresh, count=POINTS, seed=SEED):
    """Draws of one arc and state, run with every group shifted, inert ones included, and unshifted
    at the same slews, as (draws, group shifts, shifted, unshifted, runs)."""
    if (fit.cell, fit.arc, fit.state) != (cell.name, arc.name, state.name):
        raise UnseenError(f"the fit of {fit.cell} {fit.arc} {fit.state} cannot judge {cell.name} {arc.name} {state.name}")
    ranges = None if fit.kind in ("recovery", "removal") else pulse_range(fit, axes[0])
    draws = unseen_draws(reach, axes, count=count, seed=seed, ranges=ranges)
    shifts = [reach.shifts(draw.probabilities, draw.scale_mv) for draw in draws]
    sampler = Sampler(measurer, cell, arc, state, header, groups)

    # A shifted run starts from the surrogate's value, +- three predictive deviations of its fit as
    # a fit point does, and a bracket that misses is widened, so the bracket moves no verdict.
    try:
        unshifted = sampler.measure([(draw.slews, {}, interpolate(fresh, draw.slews), SPAN) for draw in draws])
        guesses = [fit.value(draw.slews, moved, base, header.slew_fraction)
                   for draw, moved, (base, _) in zip(draws, shifts, unshifted)]
        spans = [point_span(fit.prediction(fit.move_slews(draw.slews), moved)[1], False)
                 for draw, moved in zip(draws, shifts)]
        shifted = sampler.measure(list(zip([draw.slews for draw in draws], shifts, guesses, spans)))
    except SamplingError as error:
        raise UnseenError(str(error)) from None
    return draws, shifts, shifted, unshifted, sampler.runs


def check_state(measurer, cell, arc, state, header, fit, reach, groups, axes, fresh):
    """Run every unseen point of one arc and state shifted and unshifted, and compare the surrogate
    with the shifted run."""
    draws, shifts, shifted, unshifted, runs = measure_state(measurer, cell, arc, state, header, fit, reach, groups,
                                                            axes, fresh)
    return judge(fit, draws, shifted, unshifted, shifts, header.slew_fraction), runs


def save(path, run, comparisons, runs, hits):
    misses = worst_by_arc(comparisons)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"run": run, "runs": runs, "cache_hits": hits,
                                      "left_out": sorted(f"{cell} {arc}" for cell, arc in misses),
                                      "comparisons": [asdict(comparison) for comparison in comparisons]}, indent=1))
    return misses
