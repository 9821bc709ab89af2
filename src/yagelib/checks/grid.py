# Written tables between grid points against direct runs

import hashlib
import json
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import arcs as arcmodule
from .. import characterise
from ..liberty import LibertyError, interpolate
from ..refine import bound
from .written import WrittenError, read_tables

# Each table is read at 37% of its first interval and at 63% of its last interval on every axis,
# which lie strictly between index values and away from the midpoints that refinement adds
FIRST_SHARE = 0.37
LAST_SHARE = 0.63

# A written width within 0.01 ps of its ramp is limited by its edges
EDGE_TOLERANCE = 1e-5

# A point read below a meet stays 2% of the interval off either index value
MEET_MARGIN = 0.02


class GridError(Exception):
    pass


@dataclass
class Comparison:
    cell: str
    arc: str
    when: str
    point: tuple
    table: float
    direct: float
    error: float
    bound: float

    @property
    def passed(self):
        return self.error <= self.bound


def check_points(axes):
    """Two off-grid points of a table: one in the first interval and one in the last interval of
    every axis."""
    points = []
    for share, position in ((FIRST_SHARE, 0), (LAST_SHARE, -2)):
        point = []
        for axis in axes:
            if len(axis) < 2:
                raise GridError(f"index {axis} has no interval")
            low, high = axis[position], axis[position + 1]
            point.append(round(low + share * (high - low), 6))
        points.append(tuple(point))
    return points


def meet_points(values, fraction):
    """Off-grid points of a pulse table around each written meet, where a bisected width gives way
    to one limited by its edges (slew / fraction). Below the meet, the point is the slew whose ramp
    equals the last bisected width, where a meet that the index lacks misses most, kept 2% of the
    interval off either end. Above it, the point lies 37% into the next interval."""
    slews = sorted(point[0] for point in values)
    limited = [abs(values[(slew,)] - slew / fraction) <= EDGE_TOLERANCE for slew in slews]
    points = []
    for position in range(1, len(slews)):
        if limited[position - 1] or not limited[position]:
            continue
        low, high = slews[position - 1], slews[position]
        margin = MEET_MARGIN * (high - low)
        points.append((round(min(max(values[(low,)] * fraction, low + margin), high - margin), 6),))
        if position + 1 < len(slews):
            above = slews[position + 1]
            points.append((round(high + FIRST_SHARE * (above - high), 6),))
    return points


def table_points(values, fraction):
    """Every point at which a table is read: the first and last intervals, and around each meet of
    a pulse table."""
    axes = [sorted({point[axis] for point in values}) for axis in range(len(next(iter(values))))]
    points = check_points(axes)
    if len(axes) == 1:
        points += [point for point in meet_points(values, fraction) if point not in points]
    return points


def compare(tables, directs, kinds, fraction):
    """Comparisons of each table at its check points. tables maps (cell, arc, when) to (states,
    values); directs maps (cell, arc, state, point) to the direct value. The unconditional table is
    held to the worst of its states, as the writer makes it."""
    result = []
    for (cell, arc, when), (states, values) in sorted(tables.items()):
        for point in table_points(values, fraction):
            missing = [state for state in states if (cell, arc, state, point) not in directs]
            if missing:
                raise GridError(f"{cell} {arc} has no direct value for {', '.join(missing)} at {point}")
            direct = max(directs[(cell, arc, state, point)] for state in states)
            try:
                table = interpolate(values, point)
            except LibertyError as error:
                raise GridError(f"{cell} {arc} when {when!r}: {error}") from None
            result.append(Comparison(cell, arc, when, point, table, direct, abs(table - direct), bound(kinds[arc], direct)))
    return result


def worst_by_arc(comparisons):
    """The comparison that passes its bound by most, for each arc that misses."""
    worst = {}
    for comparison in comparisons:
        if comparison.passed:
            continue
        key = (comparison.cell, comparison.arc)
        if key not in worst or comparison.error - comparison.bound > worst[key].error - worst[key].bound:
            worst[key] = comparison
    return worst


def measure(measurer, cells, tables, header):
    """Direct values of every state of an arc at the check points of every table of the arc, each
    searched from the value of the table that asked for the point. Each table of a pulse has meets
    of its own, so a when table can ask for points that the unconditional one does not."""
    arcs_of = {(cell.name, arc.name): (cell, arc) for cell in cells for arc in arcmodule.cell_arcs(cell)}
    guesses = {}
    for (cell_name, arc_name, when), (states, values) in sorted(tables.items(), key=lambda item: bool(item[0][2])):
        if (cell_name, arc_name) not in arcs_of:
            raise GridError(f"{cell_name} {arc_name} is no arc of the checked cells")
        for point in table_points(values, header.slew_fraction):
            guesses.setdefault((cell_name, arc_name, point), interpolate(values, point))
    tasks = []
    for (cell_name, arc_name, point), guess in guesses.items():
        cell, arc = arcs_of[(cell_name, arc_name)]
        tasks += [characterise.new_task(cell, arc, state, point, header, around=guess) for state in arc.states]
    measurer.run(tasks)
    failed = [task for task in tasks if task.error]
    if failed:
        raise GridError(f"{len(failed)} direct runs failed, first {failed[0].label()}: {failed[0].error}")
    return {(task.cell.name, task.arc.name, task.state.name, task.point): task.search.value for task in tasks}


def check(library_path, cells, measurer, header, output, log=print, leave_out=()):
    """Compare every written table between its grid points with direct runs, but for the arcs
    (cell, arc) that the library leaves out. Returns the comparisons and the worst miss of each arc
    that misses."""
    try:
        text = Path(library_path).read_text()
    except OSError as error:
        raise GridError(f"cannot read {library_path}: {error.strerror}") from None
    cell_arcs = [(cell, [arc for arc in arcmodule.cell_arcs(cell) if (cell.name, arc.name) not in leave_out])
                 for cell in cells]
    try:
        tables = read_tables(text, cell_arcs)
    except WrittenError as error:
        raise GridError(f"{library_path}: {error}") from None
    if not tables:
        raise GridError(f"{library_path}: no table to check")

    directs = measure(measurer, cells, tables, header)
    kinds = {arc.name: arc.kind for _, arcs in cell_arcs for arc in arcs}
    comparisons = compare(tables, directs, kinds, header.slew_fraction)
    for comparison in comparisons:
        point = "/".join(f"{slew:g}" for slew in comparison.point)
        log(f"{'pass' if comparison.passed else 'FAIL'} {comparison.cell} {comparison.arc} "
            f"{comparison.when or 'unconditional'} at {point} ns: table {comparison.table * 1e3:.2f} ps, "
            f"direct {comparison.direct * 1e3:.2f} ps, error {comparison.error * 1e3:.2f} ps "
            f"against {comparison.bound * 1e3:.2f} ps")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    record = {"library": str(library_path), "library_sha256": hashlib.sha256(text.encode()).hexdigest(),
              "runs": measurer.runner.runs, "cache_hits": measurer.hits,
              "comparisons": [asdict(comparison) for comparison in comparisons]}
    Path(output).write_text(json.dumps(record, indent=1))
    return comparisons, worst_by_arc(comparisons)
