# Sample size replayed on a later stream

import json
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

from .checks.unseen import judge
from .sampling import BATCH, SamplingError
from .surrogate import Fit, SurrogateError

# The third Sobol stream. The first draws the fits and the second is the unseen-point gate's, so
# the sample size is never chosen on the points that the gate holds it to.
SEED = 3
POINTS = 32


@dataclass
class Row:
    points: int
    loo_worst_ps: float
    worst_ps: float
    median_ps: float
    worst_at_conditions_ps: float
    worst_uniform_ps: float
    bound_ps: float
    misses: int


def sizes(first, total, step=BATCH):
    """Sample sizes that a cap could stop at: the first sample, each batch after it, and the whole."""
    if not 0 < first <= total or step < 1:
        raise SamplingError(f"cannot replay from {first} of {total} points in steps of {step}")
    return list(range(first, total, step)) + [total]


def truncated(fit, size):
    """The fit that a cap of size points would have made: the same first points, fitted afresh.
    A later state's fit rests on its first state's, whose own sample a cap would cut too, so only a
    first state is replayed."""
    if fit.base is not None:
        raise SamplingError(f"{fit.cell} {fit.arc} {fit.state} is fitted on {fit.base.state}, and only a first "
                            "state is replayed")
    if not 0 < size <= len(fit.samples):
        raise SamplingError(f"{fit.cell} {fit.arc} {fit.state} holds {len(fit.samples)} points, not {size}")
    samples = fit.samples[:size]
    used = [sample for sample in samples if not sample["edge_limited"]]
    raws = [tuple(sample["slews"]) + tuple(sample["shifts_mv"][name] for name in fit.kept) for sample in used]
    try:
        model = Fit(fit.domain, raws, fit.targets(used))
    except SurrogateError as error:
        raise SamplingError(f"{fit.cell} {fit.arc} {fit.state} at {size} points: {error}") from None
    return replace(fit, samples=samples, fit=model, loo_worst_ps=model.loo_worst())


def row(fit, comparisons):
    """Errors of one sample size over the replayed points."""
    if not comparisons:
        raise SamplingError(f"{fit.cell} {fit.arc} {fit.state}: no replayed point to score")
    errors = [comparison.error * 1e3 for comparison in comparisons]
    at = [comparison.error * 1e3 for comparison in comparisons if comparison.condition]
    uniform = [comparison.error * 1e3 for comparison in comparisons if not comparison.condition]
    if not at or not uniform:
        raise SamplingError(f"{fit.cell} {fit.arc} {fit.state}: the replayed points need both halves, "
                            f"and hold {len(at)} at conditions and {len(uniform)} uniform")
    return Row(len(fit.samples), fit.loo_worst_ps, max(errors), statistics.median(errors), max(at), max(uniform),
               min(comparison.bound for comparison in comparisons) * 1e3,
               sum(not comparison.passed for comparison in comparisons))


def replay(fit, first, draws, shifted, unshifted, shifts, fraction, log=print):
    """A row for every size from the first sample to the whole, each fitted again on its first
    points and held to the same measured points."""
    rows = []
    for size in sizes(first, len(fit.samples)):
        part = truncated(fit, size)
        rows.append(row(part, judge(part, draws, shifted, unshifted, shifts, fraction)))
        entry = rows[-1]
        log(f"{fit.cell} {fit.arc} {fit.state}: {entry.points} points, leave-one-out worst {entry.loo_worst_ps:.2f} "
            f"ps, worst {entry.worst_ps:.2f} ps ({entry.worst_at_conditions_ps:.2f} at conditions, "
            f"{entry.worst_uniform_ps:.2f} uniform), median {entry.median_ps:.2f} ps, {entry.misses} past "
            f"{entry.bound_ps:.2f} ps")
    return rows


def save(path, run, seed, entries):
    """entries maps 'cell arc state' to (rows, runs)."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"run": run, "seed": seed, "states": {
        name: {"runs": runs, "rows": [vars(entry) for entry in rows]} for name, (rows, runs) in entries.items()}},
        indent=1))
