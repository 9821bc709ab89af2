# Adaptive sample of each arc

from dataclasses import dataclass, field

from . import characterise
from .liberty import interpolate, table_axes
from .refine import bound
from .surrogate import Domain, Fit, SHIFT_MAX_MV, SurrogateError, finished, next_batch, screen, sobol_points

FIT_SEED = 1
UNSEEN_SEED = 2
PER_INPUT = 8
BATCH = 8
UNSEEN_POINTS = 16
CANDIDATES = 512

# A shifted point starts from +-20 ps around its prediction, the fresh table before the fit and the
# surrogate after it, and widens as any other search.
SPAN = 0.020


class SamplingError(Exception):
    pass


@dataclass
class ArcFit:
    """The sample and fit of one arc and state."""

    cell: str
    arc: str
    state: str
    kind: str
    effects: dict
    kept: list
    inert: list
    domain: Domain
    samples: list = field(default_factory=list)
    fit: Fit | None = None
    loo_worst_ps: float | None = None
    bound_ps: float | None = None
    runs: int = 0
    screening_points: int = 0

    def predict(self, fresh, slews, shifts_mv):
        """Constraint (ns) at slews and group shifts (mV): the fresh table read as STA reads it plus
        the fitted difference."""
        raw = tuple(slews) + tuple(shifts_mv.get(name, 0.0) for name in self.kept)
        mean, _ = self.fit.predict([raw])
        return interpolate(fresh, tuple(slews)) + float(mean[0]) * 1e-3


def corners(axes):
    """The two extreme slew corners of a table."""
    return [tuple(axis[0] for axis in axes), tuple(axis[-1] for axis in axes)]


def device_shifts(groups, shifts_mv):
    """Shift (mV) of every device from shifts of its groups."""
    return {device: shifts_mv[name] for name, devices in groups.items() if name in shifts_mv for device in devices}


class Sampler:
    """Measures shifted points of one arc and state on the shiftable netlist."""

    def __init__(self, measurer, cell, arc, state, header, fresh, groups, log=print):
        self.measurer = measurer
        self.cell = cell
        self.arc = arc
        self.state = state
        self.header = header
        self.fresh = fresh
        self.groups = groups
        self.log = log
        self.axes = table_axes(fresh)
        self.runs = 0

    def measure(self, points):
        """Values (ns) of (slews, group shifts in mV, predicted value in ns) points. A failed point
        fails the arc, because no failed run gets a value."""
        tasks = []
        for slews, shifts, around in points:
            task = characterise.new_task(self.cell, self.arc, self.state, tuple(slews), self.header, around=around,
                                         span=SPAN)
            task.shifts = device_shifts(self.groups, shifts)
            tasks.append(task)
        self.measurer.run(tasks)
        failed = [task for task in tasks if task.error]
        if failed:
            raise SamplingError(f"{failed[0].label()} with shifts {points[tasks.index(failed[0])][1]}: {failed[0].error}")
        self.runs += sum(task.search.runs + (task.nominal is not None) for task in tasks)
        return [task.search.value for task in tasks]

    def fresh_at(self, slews):
        return interpolate(self.fresh, tuple(slews))


def screen_arc(sampler):
    """Effects (ps) of each group alone at 100 mV at both extreme slew corners, and the kept and
    inert groups."""
    ends = corners(sampler.axes)
    names = sorted(sampler.groups)
    points = [(corner, {name: SHIFT_MAX_MV}, sampler.fresh[corner]) for name in names for corner in ends]
    values = sampler.measure(points)
    effects = {}
    for (corner, shifts, fresh), value in zip(points, values):
        name = next(iter(shifts))
        effects[name] = max(effects.get(name, 0.0), abs(value - fresh) * 1e3)
    count = [len(points)]

    def combined(together):
        both = [(corner, {name: SHIFT_MAX_MV for name in together}, sampler.fresh[corner]) for corner in ends]
        count[0] += len(both)
        return max(abs(value - fresh) * 1e3 for (_, _, fresh), value in zip(both, sampler.measure(both)))

    kept, inert = screen(effects, combined)
    return effects, kept, inert, count[0]


def fit_arc(measurer, cell, arc, state, header, fresh, groups, log=print):
    """Screen, sample and fit one arc and state. fresh maps grid points to the fresh values (ns)
    and groups maps group names to their devices."""
    sampler = Sampler(measurer, cell, arc, state, header, fresh, groups, log)
    effects, kept, inert, screened = screen_arc(sampler)
    log(f"{cell.name} {arc.name} {state.name}: kept {', '.join(kept) or 'no group'}, "
        f"{len(inert)} inert, effects {', '.join(f'{name} {effects[name]:.2f}' for name in kept)} ps")
    domain = Domain(sampler.axes, kept)
    result = ArcFit(cell.name, arc.name, state.name, arc.kind, effects, kept, inert, domain,
                    screening_points=screened)
    result.bound_ps = min(bound(arc.kind, value) for value in fresh.values()) * 1e3

    # the first Sobol sample, predicted from the fresh table
    def run(raws, predictor):
        points = []
        for raw in raws:
            slews, shifts = raw[:len(sampler.axes)], dict(zip(kept, raw[len(sampler.axes):]))
            points.append((slews, shifts, predictor(raw)))
        values = sampler.measure(points)
        for raw, value in zip(raws, values):
            result.samples.append((raw, value, (value - sampler.fresh_at(raw[:len(sampler.axes)])) * 1e3))

    first = sobol_points(domain, PER_INPUT * domain.dimensions, FIT_SEED)
    run(first, lambda raw: sampler.fresh_at(raw[:len(sampler.axes)]))
    candidates = sobol_points(domain, CANDIDATES, FIT_SEED, skip=len(first))

    # batches at the largest deviation until the leave-one-out error or the point budget stops
    while True:
        result.fit = Fit(domain, [raw for raw, _, _ in result.samples], [residual for _, _, residual in result.samples])
        result.loo_worst_ps = result.fit.loo_worst()
        log(f"{cell.name} {arc.name} {state.name}: {len(result.samples)} points, leave-one-out worst "
            f"{result.loo_worst_ps:.3f} ps against {result.bound_ps / 4:.3f} ps")
        if finished(result.loo_worst_ps, result.bound_ps, len(result.samples), domain.dimensions):
            break
        batch = next_batch(result.fit, candidates, min(BATCH, 8 * domain.dimensions + 32 - len(result.samples)))
        if not batch:
            raise SurrogateError(f"{cell.name} {arc.name} {state.name}: no candidate left")
        fit = result.fit
        run(batch, lambda raw: sampler.fresh_at(raw[:len(sampler.axes)]) + float(fit.predict([raw])[0][0]) * 1e-3)
    result.runs = sampler.runs
    return result
