# Aged tables from the surrogate

from .liberty import interpolate
from .refine import DIGITS

# A written width within this of its ramp is limited by its edges, as the grid check reads it
EDGE = 1e-5


class PredictionError(Exception):
    pass


def sampled_range(fit, group):
    """Least and greatest shift (mV) of a kept group over the points that a fit used."""
    shifts = [sample["shifts_mv"][group] for sample in fit.samples if not sample["edge_limited"]]
    if not shifts:
        raise PredictionError(f"{fit.cell} {fit.arc} {fit.state} has no sample of {group}")
    return min(shifts), max(shifts)


def check_shifts(fit, shifts, condition):
    """Refuse a condition whose shift of a kept group lies outside what the fit sampled, because a
    Gaussian process says nothing of a point outside its sample."""
    for group in fit.kept:
        if group not in shifts:
            raise PredictionError(f"{condition} gives no shift for {group} of {fit.cell}")
        low, high = sampled_range(fit, group)
        if not low <= shifts[group] <= high:
            raise PredictionError(f"{condition}: {fit.cell} {fit.arc} {fit.state} group {group} shifts by "
                                  f"{shifts[group]!r} mV, outside the {low:.3f} to {high:.3f} mV that its fit sampled")


def meet(fit, shifts, fraction):
    """The slew above the last bisected fresh slew where the predicted width meets the ramp, or
    None where it never does. The width there follows the fit's fresh line plus the move at the
    last bisected slew."""
    high, above, slope = fit.fresh_line()
    start = above + fit.move_ps((high,), shifts) * 1e-3
    if slope >= 1 / fraction:
        return None
    slew = (start - slope * high) / (1 / fraction - slope)
    return round(slew, DIGITS) if slew > high else None


def condition_rows(fits, fresh_rows, shifts, fraction, condition):
    """Result rows of one condition from the surrogate: every fresh grid point of every fitted arc
    and state, and the meet of each pulse state, which joins every state of its arc. fits maps
    (cell, arc, state) to a fit, and shifts maps each cell to its group shifts (mV)."""
    fresh = {}
    for row in fresh_rows:
        key = (row["cell"], row["arc"], row["state"])
        if key in fits:
            if row["value"] is None:
                raise PredictionError(f"{' '.join(key)} has no fresh value at {row['point']}")
            fresh.setdefault(key, {})[tuple(row["point"])] = row["value"]
    missing = sorted(" ".join(key) for key in fits if key not in fresh)
    if missing:
        raise PredictionError(f"the fresh results hold no table of {', '.join(missing)}")

    # gather each arc's points, its states' meets included
    points = {}
    for key, fit in fits.items():
        if fit.cell not in shifts:
            raise PredictionError(f"{condition} gives no shifts for {fit.cell}")
        check_shifts(fit, shifts[fit.cell], condition)
        points.setdefault(key[:2], set()).update(fresh[key])

    # A meet past the last index value is left out, because STA reads that interval as a line
    # and the meets of the direct build lie between index values too.
    for key, fit in fits.items():
        if fit.kind not in ("recovery", "removal"):
            slew = meet(fit, shifts[fit.cell], fraction)
            if slew is not None and slew < max(point[0] for point in points[key[:2]]):
                points[key[:2]].add((slew,))

    rows = []
    for key, fit in sorted(fits.items()):
        table = fresh[key]
        for point in sorted(points[key[:2]]):
            unshifted = table[point] if point in table else interpolate(table, point)
            value = fit.value(point, shifts[fit.cell], unshifted, fraction)
            limited = len(point) == 1 and abs(value - point[0] / fraction) <= EDGE
            rows.append({"cell": key[0], "arc": key[1], "kind": fit.kind, "state": key[2], "point": list(point),
                         "value": value, "edge_limited": limited, "nominal": None, "delay_at_value": None,
                         "runs": 0, "error": None})
    return rows


def meets_of(rows, fresh_rows):
    """{(cell, arc): slews} that the rows of a condition hold beyond the fresh grid."""
    fresh = {(row["cell"], row["arc"], tuple(row["point"])) for row in fresh_rows}
    added = {}
    for row in rows:
        if (row["cell"], row["arc"], tuple(row["point"])) not in fresh:
            added.setdefault((row["cell"], row["arc"]), set()).add(row["point"][0])
    return {key: sorted(slews) for key, slews in added.items()}
