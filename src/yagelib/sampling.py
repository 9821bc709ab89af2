# Adaptive sample of each arc

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise
from .reach import Draw
from .liberty import table_axes
from .refine import bound
from .surrogate import Domain, Fit, SHIFT_MAX_MV, SurrogateError, _finite, budget, finished, next_batch, screen

FIT_SEED = 1
PER_INPUT = 8
BATCH = 8
CANDIDATES = 1024

# The first sample is measured in rounds of 2·d points. A point of the first round starts from
# +-20 ps around its fresh value, because the shifts move recovery by up to 110 ps at the largest
# slews, or from +-5 ps around the first state's predicted move in a later state. Every later point
# starts from the predicted move, +- three predictive deviations of a fit of the points before it,
# kept between +-0.25 and +-20 ps. A bracket that misses is widened as any other.
ROUND_PER_INPUT = 2
FIRST_SPAN = 0.020
SIGMAS = 3.0


class SamplingError(Exception):
    pass


def fresh_table(rows, cell, arc, state):
    """{point: (value, edge_limited)} of one arc and state of fresh result rows. A failed point
    fails the table."""
    table = {}
    for row in rows:
        if (row["cell"], row["arc"], row["state"]) != (cell, arc, state):
            continue
        if row["value"] is None:
            raise SamplingError(f"{cell} {arc} {state} has no fresh value at {row['point']}: {row.get('error')}")
        try:
            value = _finite(row["value"], f"{cell} {arc} {state} at {row['point']}")
            limited = row["edge_limited"]
        except SurrogateError as error:
            raise SamplingError(str(error)) from None
        except KeyError:
            raise SamplingError(f"{cell} {arc} {state} at {row['point']} does not say whether it is limited by its "
                                "edges") from None
        table[tuple(row["point"])] = (value, bool(limited))
    if not table:
        raise SamplingError(f"the fresh results hold no table of {cell} {arc} {state}")
    return table


def fit_axes(kind, fresh):
    """Slew axes of a fit. A pulse's move is fitted only at index slews where its fresh width was
    bisected, because above its meet with the ramp the fresh width is the ramp and tells nothing
    of the width that the shifts move."""
    if kind in ("recovery", "removal"):
        return [tuple(axis) for axis in table_axes({point: value for point, (value, _) in fresh.items()})]
    slews = sorted(point[0] for point, (_, limited) in fresh.items() if not limited)
    if len(slews) < 2:
        raise SamplingError(f"a pulse needs two bisected fresh widths to fit, and has {len(slews)}")
    return [tuple(slews)]


def arc_bound_ps(kind, fresh):
    """The specification's bound of an arc (ps): 3 ps for recovery and removal, the larger of 5%
    and 2 ps at the smallest bisected fresh width for a pulse."""
    values = [value for value, limited in fresh.values() if not limited]
    if not values:
        raise SamplingError("no bisected fresh value to take a bound from")
    for value in values:
        if not math.isfinite(value):
            raise SamplingError(f"fresh value {value} is not finite")
    return bound(kind, min(values)) * 1e3


def point_span(deviation_ps, based):
    """Half width (ns) of a shifted point's bracket from the predictive deviation (ps) of the
    state's own fit, or None before it has one. based says that the state has a first state's fit
    to start from."""
    if deviation_ps is None:
        return characterise.SPAN if based else FIRST_SPAN
    if not (math.isfinite(deviation_ps) and deviation_ps >= 0):
        raise SamplingError(f"a predictive deviation of {deviation_ps} ps cannot size a bracket")
    return min(FIRST_SPAN, max(characterise.LEAST_SPAN, SIGMAS * deviation_ps * 1e-3))


def device_shifts(groups, shifts_mv):
    """Shift (mV) of every device from shifts of its groups."""
    return {device: shifts_mv[name] for name, devices in groups.items() if name in shifts_mv for device in devices}


@dataclass
class ArcFit:
    """The sample and fit of one arc and state, and the surrogate that they make."""

    cell: str
    arc: str
    state: str
    kind: str
    effects: dict
    kept: list
    inert: list
    axes: list
    fresh: dict
    bound_ps: float
    samples: list = field(default_factory=list)
    edge_limited: int = 0
    fit: Fit | None = None
    loo_worst_ps: float | None = None
    runs: int = 0
    screening_points: int = 0
    run: str | None = None
    base: "ArcFit | None" = None

    @property
    def domain(self):
        return Domain(self.axes, self.kept)

    def move_ps(self, slews, shifts_mv):
        """Predicted move (ps) at slews on the fit's axes and group shifts (mV). A fit on a base
        adds its own fit of the difference to the base's move."""
        return self.prediction(slews, shifts_mv)[0]

    def prediction(self, slews, shifts_mv):
        """Predicted move (ps) and the predictive deviation (ps) of the state's own fit, None before
        it has one."""
        move = 0.0 if self.base is None else self.base.move_ps(slews, shifts_mv)
        if self.fit is None:
            return move, None
        raw = tuple(slews) + tuple(shifts_mv.get(name, 0.0) for name in self.kept)
        mean, deviation = self.fit.predict([raw])
        return move + float(mean[0]), float(deviation[0])

    def targets(self, samples):
        """Training values (ps) of samples: their moves, less the base's move where there is one."""
        if self.base is None:
            return [sample["move_ps"] for sample in samples]
        return [sample["move_ps"] - self.base.move_ps(sample["slews"], sample["shifts_mv"]) for sample in samples]

    def value(self, slews, shifts_mv, unshifted, fraction):
        """The surrogate's constraint (ns) at slews and group shifts, from the unshifted value at
        the same slews. A pulse above its last bisected fresh slew continues its fresh width along
        fresh_line plus the move there, and no pulse is shorter than its own ramp."""
        if self.kind in ("recovery", "removal"):
            return unshifted + self.move_ps(self.move_slews(slews), shifts_mv) * 1e-3
        slew, axis = slews[0], self.axes[0]
        if slew <= axis[-1]:
            width = unshifted + self.move_ps(self.move_slews(slews), shifts_mv) * 1e-3
        else:
            high, above, slope = self.fresh_line()
            width = above + slope * (slew - high) + self.move_ps((high,), shifts_mv) * 1e-3
        return max(width, slew / fraction)

    def move_slews(self, slews):
        """Slews where the move of a point at slews is taken, each kept on its fit axis."""
        return tuple(min(max(slew, axis[0]), axis[-1]) for slew, axis in zip(slews, self.axes))

    def fresh_line(self):
        """The fresh width above a pulse's last bisected slew, as (that slew, its width, slope).

        The line runs to the first fresh width above it that its ramp limits, because there the
        width meets the ramp, as the refined index places each state's meet. Where no limited
        width lies above, it runs through the last two bisected widths. Between the last bisected
        slew and the meet the fresh width still climbs to its ramp, so a line through two bisected
        widths far below the meet came out too flat, and aged meets came out early."""
        axis = self.axes[0]
        high = axis[-1]
        above = self.fresh[(high,)][0]
        limited = sorted(point[0] for point, (_, edge) in self.fresh.items() if edge and point[0] > high)
        if limited:
            meet = limited[0]
            return high, above, (self.fresh[(meet,)][0] - above) / (meet - high)
        low = axis[-2]
        return high, above, (above - self.fresh[(low,)][0]) / (high - low)

    def record(self, run):
        return {"run": run, "cell": self.cell, "arc": self.arc, "state": self.state, "kind": self.kind,
                "effects_ps": self.effects, "kept": self.kept, "inert": self.inert,
                "axes": [list(axis) for axis in self.axes],
                "fresh": [[list(point), value, limited] for point, (value, limited) in sorted(self.fresh.items())],
                "bound_ps": self.bound_ps, "loo_worst_ps": self.loo_worst_ps, "theta": self.fit.theta,
                "runs": self.runs, "screening_points": self.screening_points, "edge_limited": self.edge_limited,
                "base": None if self.base is None else {"state": self.base.state, "theta": self.base.fit.theta,
                                                        "points": len(self.base.samples)},
                "samples": self.samples}


def shares_base(base, axes, kept):
    """True where a later state can be fitted on the first state's move: both have the same slew
    axes and kept groups. Pulse states that meet their ramps at other slews do not."""
    return base is not None and base.axes == [tuple(axis) for axis in axes] and base.kept == list(kept)


def load_fit(path):
    """An ArcFit from its saved file, its kernel held as it was fitted. A fit on a base reads the
    base's file beside it, and fails where that fit is not the one it was made on."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SamplingError(f"cannot read the fit {path}: {error.strerror}") from None
    except ValueError as error:
        raise SamplingError(f"the fit {path} is garbled: {error}") from None
    try:
        fresh = {tuple(point): (_finite(value, "fresh value"), bool(limited)) for point, value, limited in data["fresh"]}
        result = ArcFit(data["cell"], data["arc"], data["state"], data["kind"], data["effects_ps"], list(data["kept"]),
                        list(data["inert"]), [tuple(axis) for axis in data["axes"]], fresh,
                        _finite(data["bound_ps"], "bound"),
                        samples=data["samples"], edge_limited=data["edge_limited"], runs=data["runs"],
                        screening_points=data["screening_points"], run=data["run"])
        if data["base"] is not None:
            result.base = _load_base(path, result, data["base"])
        used = [sample for sample in result.samples if not sample["edge_limited"]]
        raws = [tuple(sample["slews"]) + tuple(sample["shifts_mv"][name] for name in result.kept) for sample in used]
        result.fit = Fit.held(result.domain, raws, result.targets(used), data["theta"])
        result.loo_worst_ps = _finite(data["loo_worst_ps"], "leave-one-out error")
    except (KeyError, TypeError, ValueError, AttributeError, SurrogateError) as error:
        raise SamplingError(f"the fit {path} is garbled: {error!r}") from None
    return result


def _load_base(path, fit, entry):
    """The first state's fit that a later state's fit was made on, from the file beside it."""
    name = path.name.replace(f"_{fit.arc}_{fit.state}.json", f"_{fit.arc}_{entry['state']}.json")
    if name == path.name or entry["state"] == fit.state:
        raise SamplingError(f"the fit {path} names no other state as its base")
    base = load_fit(path.with_name(name))
    theta = [_finite(value, "base hyperparameter") for value in entry["theta"]]
    if (len(base.samples) != entry["points"] or len(theta) != len(base.fit.theta)
            or any(abs(a - b) > 1e-12 for a, b in zip(theta, base.fit.theta))):
        raise SamplingError(f"the fit {path} was made on another fit of {fit.arc} {entry['state']} than "
                            f"{path.with_name(name)}, so it must be fitted again")
    if not shares_base(base, fit.axes, fit.kept):
        raise SamplingError(f"the fit {path} and its base {path.with_name(name)} have other axes or groups")
    return base


class Sampler:
    """Measures shifted points of one arc and state on the shiftable netlist."""

    def __init__(self, measurer, cell, arc, state, header, groups):
        self.measurer = measurer
        self.cell = cell
        self.arc = arc
        self.state = state
        self.header = header
        self.groups = groups
        self.runs = 0

    def measure(self, points):
        """(value in ns, edge_limited) of (slews, group shifts in mV, predicted value in ns, span)
        points. A failed point fails the arc, because no failed run gets a value."""
        tasks = []
        for slews, shifts, around, span in points:
            task = characterise.new_task(self.cell, self.arc, self.state, tuple(slews), self.header, around=around,
                                         span=span)
            task.shifts = device_shifts(self.groups, shifts)
            tasks.append(task)
        self.measurer.run(tasks)
        failed = [task for task in tasks if task.error]
        if failed:
            raise SamplingError(f"{failed[0].label()} with shifts {points[tasks.index(failed[0])][1]}: {failed[0].error}")
        self.runs += sum(task.search.runs + (task.nominal is not None) for task in tasks)
        return [(task.search.value, task.search.edge_limited) for task in tasks]


def screen_arc(sampler, axes, fresh):
    """Effects (ps) of each group alone at 100 mV at both extreme slew corners of the fit's axes,
    and the kept and inert groups."""
    ends = [tuple(axis[0] for axis in axes), tuple(axis[-1] for axis in axes)]
    names = sorted(sampler.groups)
    points = [(corner, {name: SHIFT_MAX_MV}, fresh[corner][0], FIRST_SPAN) for name in names for corner in ends]
    effects = {}
    for (corner, shifts, value, _), (shifted, _) in zip(points, sampler.measure(points)):
        name = next(iter(shifts))
        effects[name] = max(effects.get(name, 0.0), abs(shifted - value) * 1e3)
    count = [len(points)]

    def combined(together):
        both = [(corner, {name: SHIFT_MAX_MV for name in together}, fresh[corner][0], FIRST_SPAN) for corner in ends]
        count[0] += len(both)
        return max(abs(shifted - value) * 1e3 for (_, _, value, _), (shifted, _) in zip(both, sampler.measure(both)))

    kept, inert = screen(effects, combined)
    return effects, kept, inert, count[0]


def covering(reach, axes):
    """Draws that make the sample span every condition's group shifts: K at 100 mV at each
    condition's probability vector at both extreme slew corners, and every shift at zero once. At
    a fixed vector a shift grows with K, so a Sobol draw of K alone stops short of the largest
    condition (84.1 mV against 83.1 mV sampled for a group of sg13g2_dfrbp_1 in run
    3b336ee-717acd21), and the writer refuses a condition outside the sample."""
    ends = [tuple(axis[0] for axis in axes), tuple(axis[-1] for axis in axes)]
    draws = [Draw(corner, vector, SHIFT_MAX_MV, name) for name, vector in reach.vectors() for corner in ends]
    name, vector = reach.vectors()[0]
    return draws + [Draw(ends[0], vector, 0.0, name)]


def fit_arc(measurer, cell, arc, state, header, fresh, groups, reach, screening=None, base=None, log=print):
    """Sample and fit one arc and state. fresh maps grid points to (value in ns, edge_limited),
    groups maps group names to their devices, and reach turns pin probabilities and K into group
    shifts. screening, where given, is (effects, kept, inert, points) of the arc's first state,
    which the states of an arc share. base, where given, is the first state's fit. A later state
    with the same axes is fitted to its difference from that fit's move, which the clock histories
    of recovery and removal keep within about 1 ps, so its brackets are narrow and its stop rule is
    met with fewer points."""
    sampler = Sampler(measurer, cell, arc, state, header, groups)
    axes = fit_axes(arc.kind, fresh)
    bound_ps = arc_bound_ps(arc.kind, fresh)
    if screening is None:
        screening = screen_arc(sampler, axes, fresh)
    effects, kept, inert, screened = screening
    if base is not None and not shares_base(base, axes, kept):
        log(f"{cell.name} {arc.name} {state.name}: fitted on its own, because its slews differ from {base.state}'s")
        base = None
    log(f"{cell.name} {arc.name} {state.name}: kept {', '.join(kept) or 'no group'}, {len(inert)} inert"
        + (f", fitted on the move of {base.state}" if base else ""))
    result = ArcFit(cell.name, arc.name, state.name, arc.kind, effects, kept, inert, axes,
                    {point: entry for point, entry in fresh.items()}, bound_ps,
                    screening_points=screened, base=base)
    domain = result.domain
    size = budget(domain.dimensions)

    # fit the points so far, where they are enough
    def refit():
        used = [sample for sample in result.samples if not sample["edge_limited"]]
        if len(used) < domain.dimensions + 2:
            return False
        raws = [tuple(sample["slews"]) + tuple(sample["shifts_mv"][name] for name in kept) for sample in used]
        result.fit = Fit(domain, raws, result.targets(used))
        result.loo_worst_ps = result.fit.loo_worst()
        return True

    # measure draws, keeping the move from the fresh grid value
    def run(draws):
        points = []
        for draw in draws:
            shifts = reach.shifts(draw.probabilities, draw.scale_mv)
            move, deviation = result.prediction(draw.slews, shifts)
            points.append((draw.slews, shifts, fresh[draw.slews][0] + move * 1e-3,
                           point_span(deviation, result.base is not None)))
        for (slews, shifts, _, span), draw, (value, limited) in zip(points, draws, sampler.measure(points)):
            result.edge_limited += limited
            result.samples.append({"slews": list(slews), "probabilities": list(draw.probabilities),
                                   "scale_mv": draw.scale_mv, "condition": draw.condition, "shifts_mv": shifts,
                                   "value": value, "move_ps": (value - fresh[slews][0]) * 1e3,
                                   "edge_limited": limited, "span_ps": span * 1e3})

    # first sample in rounds, each bracketed by a fit of the rounds before
    first = reach.draw(PER_INPUT * domain.dimensions, FIT_SEED, axes) + covering(reach, axes)
    step = ROUND_PER_INPUT * domain.dimensions
    for start in range(0, len(first), step):
        if start:
            refit()
        run(first[start:start + step])
    candidates = {}
    for draw in reach.draw(CANDIDATES, FIT_SEED, axes, skip=PER_INPUT * domain.dimensions):
        shifts = reach.shifts(draw.probabilities, draw.scale_mv)
        candidates.setdefault(tuple(draw.slews) + tuple(shifts[name] for name in kept), draw)

    # batches at the largest deviation until the leave-one-out error or the point budget stops
    while True:
        if not refit():
            raise SamplingError(f"{cell.name} {arc.name} {state.name}: {result.edge_limited} of "
                                f"{len(result.samples)} points are limited by their edges, too few are left to fit")
        log(f"{cell.name} {arc.name} {state.name}: {len(result.samples) - result.edge_limited} points fitted, "
            f"{result.edge_limited} limited by their edges, leave-one-out worst {result.loo_worst_ps:.3f} ps against "
            f"{result.bound_ps / 3:.3f} ps")
        if finished(result.loo_worst_ps, result.bound_ps, len(result.samples), domain.dimensions):
            break
        batch = next_batch(result.fit, list(candidates), min(BATCH, size - len(result.samples)))
        if not batch:
            raise SurrogateError(f"{cell.name} {arc.name} {state.name}: no candidate left")
        run([candidates.pop(raw) for raw in batch])
    result.runs = sampler.runs
    return result
