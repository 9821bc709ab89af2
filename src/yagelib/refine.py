# Slew index refined by direct runs

from dataclasses import dataclass, field
from itertools import product

CAP = 10

# Midpoints that join an axis in one pass, worst first. Adding every failing midpoint at once spent
# the cap of run 731e38c-84fbd0bb evenly and left 5.6 ps at the sharp bend of recovery in the first
# related interval.
PER_PASS = 2

# Index values are kept to 1 fs, as the Liberty writer prints them
DIGITS = 6

# Midpoints and the slew where a pulse turns edge-limited are held to a quarter of the bound
SHARE = 0.25


class RefineError(Exception):
    pass


def bound(kind, value):
    """The specification's bound between grid points (ns): 3 ps for recovery and removal, the
    larger of 5% and 2 ps for a pulse width."""
    if kind in ("recovery", "removal"):
        return 0.003
    return max(0.05 * abs(value), 0.002)


@dataclass
class Refinement:
    """The refined index of one arc, what its runs cost and what they left."""

    axes: list
    residual: float = 0.0
    checked: int = 0
    added: list = field(default_factory=list)
    kept: bool = False


def _grid(axes):
    return list(product(*axes))


def _with(point, axis, value):
    return tuple(value if position == axis else coordinate for position, coordinate in enumerate(point))


def refine_arc(kind, axes, states, values=None, cap=CAP, edge_fraction=None, midpoints=True):
    """Refine the index of one arc, one axis at a time, as a generator. It yields the points that it
    needs measured in every state, and is sent back {state: {point: (value, edge_limited)}} for
    them. values may hold the points measured already. It returns the Refinement and every
    measured value. A width limited by its edges is slew / edge_fraction wide. Without midpoints,
    a pulse table only gains the slews where its widths meet the ramp.

    For each interval of an axis, the midpoint is measured at every index value of the other axis
    and compared with linear interpolation along the axis. Where any state differs by more than a
    quarter of the bound, the midpoint joins that axis only, the worst ones first. This repeats
    until every midpoint agrees or the axis holds cap values. A pulse table first gains, for each state, the slew where
    its bisected width meets the ramp, found by bisection on the slew to a quarter of the bound.
    """
    axes = [sorted(axis) for axis in axes]
    values = values or {state: {} for state in states}

    def measure(points):
        wanted = [point for point in dict.fromkeys(points) if point not in values[states[0]]]
        if not wanted:
            return
        got = yield wanted
        for state in states:
            for point in wanted:
                if point not in got.get(state, {}):
                    raise RefineError(f"no value for {state} at {point}")
                values[state][point] = got[state][point]

    yield from measure(_grid(axes))
    result = Refinement(axes)

    # find where a pulse turns from bisected to limited by its edges
    if len(axes) == 1 and edge_fraction:
        for state in states:
            table = values[state]
            slews = axes[0]
            for low, high in zip(slews, slews[1:]):
                if table[(low,)][1] or not table[(high,)][1]:
                    continue

                # try just below the limited end first, because an aged table's meet often moves
                # by less than the resolution and one run then settles it
                below = round(high - SHARE * bound(kind, high / edge_fraction) * edge_fraction, DIGITS)
                if low < below:
                    yield from measure([(below,)])
                    if values[state][(below,)][1]:
                        high = below
                    else:
                        low = below
                while True:
                    resolution = SHARE * bound(kind, high / edge_fraction) * edge_fraction
                    if high - low <= resolution + 10 ** -DIGITS:
                        break
                    middle = round((low + high) / 2, DIGITS)
                    yield from measure([(middle,)])
                    if values[state][(middle,)][1]:
                        high = middle
                    else:
                        low = middle
                if high not in axes[0]:
                    axes[0] = sorted(axes[0] + [high])
                    result.added.append((0, high))
                    yield from measure(_grid(axes))

    # add midpoints, one axis at a time
    while midpoints:
        grew = False
        residual = 0.0
        for axis in range(len(axes)):
            others = [axes[position] for position in range(len(axes)) if position != axis]
            errors = {}
            intervals = [(low, high, round((low + high) / 2, DIGITS)) for low, high in zip(axes[axis], axes[axis][1:])]
            rows = [point[:axis] + (0.0,) + point[axis:] for point in product(*others)]
            yield from measure([_with(row, axis, middle) for _, _, middle in intervals for row in rows])
            for low, high, middle in intervals:
                rows = [_with(row, axis, low) for row in rows]
                result.checked += len(rows) * len(states)
                for row, state in product(rows, states):
                    below, above = values[state][row][0], values[state][_with(row, axis, high)][0]
                    direct = values[state][_with(row, axis, middle)][0]
                    error = abs(direct - (below + (above - below) * (middle - low) / (high - low)))
                    if error > SHARE * bound(kind, direct):
                        errors[middle] = max(errors.get(middle, 0.0), error)
            room = max(0, min(cap - len(axes[axis]), PER_PASS))
            chosen = sorted(errors, key=lambda middle: -errors[middle])[:room]
            left = [errors[middle] for middle in errors if middle not in chosen]
            residual = max([residual] + left)
            if chosen:
                axes[axis] = sorted(axes[axis] + chosen)
                result.added += [(axis, middle) for middle in chosen]
                grew = True
                yield from measure(_grid(axes))
        if not grew:
            result.residual = residual
            break
    if not midpoints:
        result.residual = None
    result.axes = axes
    return result, values


def refine_cells(measurer, cells, header, initial, log=print, keep=None, start=None, midpoints=True):
    """Refine the index of every arc of the cells, all arcs at once, from the tasks of a
    characterisation at the kit's index, or at start(cell, arc) where given. An arc in keep,
    {(cell, arc): axes}, keeps that index and is not refined. Without midpoints only the pulse
    tables gain their meets. Returns {(cell, arc): Refinement} and the tasks of every point of
    the refined grids."""
    from . import arcs as arcmodule

    keep = keep or {}
    tasks = {(task.cell.name, task.arc.name, task.state.name, task.point): task for task in initial}
    failed = [task for task in initial if task.error and (task.cell.name, task.arc.name) not in keep]
    if failed:
        raise RefineError(f"{len(failed)} points failed at the kit's index, first {failed[0].label()}: {failed[0].error}")

    # start one generator per arc
    generators, requests, arcs_of = {}, {}, {}
    results = {}
    for cell in cells:
        for arc in arcmodule.cell_arcs(cell):
            key = (cell.name, arc.name)
            arcs_of[key] = (cell, arc)
            if key in keep:
                results[key] = Refinement([tuple(axis) for axis in keep[key]], residual=None, kept=True)
                continue
            states = [state.name for state in arc.states]
            if start is None:
                first = [tuple(header.constraint_index)] * (2 if arc.kind in ("recovery", "removal") else 1)
            else:
                first = [tuple(axis) for axis in start(cell, arc)]
            values = {state: {point: (task.search.value, task.search.edge_limited)
                              for (name, arc_name, state_name, point), task in tasks.items()
                              if (name, arc_name, state_name) == (cell.name, arc.name, state)} for state in states}
            fraction = header.slew_fraction if len(first) == 1 else None
            generators[key] = refine_arc(arc.kind, first, states, values=values, edge_fraction=fraction,
                                         midpoints=midpoints)

    for key, generator in generators.items():
        try:
            requests[key] = next(generator)
        except StopIteration as stop:
            results[key] = stop.value[0]
    while requests:
        # measure every requested point of every arc in one characterisation
        batch = []
        for key, points in list(requests.items()):
            cell, arc = arcs_of[key]
            batch += _new_tasks(tasks, cell, arc, points, header)
        log(f"refining: {len(batch)} points for {len(requests)} arcs")
        _measure(measurer, batch, tasks, "during refinement")

        # answer each arc and take its next request
        for key in list(requests):
            cell, arc = arcs_of[key]
            got = {state.name: {point: (tasks[(cell.name, arc.name, state.name, point)].search.value,
                                        tasks[(cell.name, arc.name, state.name, point)].search.edge_limited)
                                for point in requests[key]} for state in arc.states}
            try:
                requests[key] = generators[key].send(got)
            except StopIteration as stop:
                results[key] = stop.value[0]
                del requests[key]

    # measure the points that joining recovery and removal adds
    joined = join_pairs(results, arcs_of)
    batch = []
    for key, axes in joined.items():
        cell, arc = arcs_of[key]
        results[key].axes = axes
        wanted = [point for point in _grid(axes) if (cell.name, arc.name, arc.states[0].name, point) not in tasks]
        batch += _new_tasks(tasks, cell, arc, wanted, header)
    if batch:
        log(f"joining recovery and removal: {len(batch)} points")
        _measure(measurer, batch, tasks, "while joining recovery and removal")

    # keep the tasks of the refined grids only
    kept = []
    for key, refinement in results.items():
        cell, arc = arcs_of[key]
        for state in arc.states:
            kept += [tasks[(cell.name, arc.name, state.name, point)] for point in _grid(refinement.axes)]
    return results, kept


def _new_tasks(tasks, cell, arc, points, header):
    """Tasks of an arc at points in every state, each bracketed by a prediction from the values
    that the state has already."""
    from .characterise import new_task
    from .predict import predict

    batch = []
    for state in arc.states:
        finished = {point: task.search.value for (name, arc_name, state_name, point), task in tasks.items()
                    if (name, arc_name, state_name) == (cell.name, arc.name, state.name)}
        for point in points:
            guess = predict(finished, point, list(finished) + list(points))
            batch.append(new_task(cell, arc, state, point, header, around=guess) if guess is not None
                         else new_task(cell, arc, state, point, header))
    return batch


def _measure(measurer, batch, tasks, when):
    """Measure a batch and file each task by its cell, arc, state and point. A failed point fails
    the refinement."""
    measurer.run(batch)
    for task in batch:
        if task.error:
            raise RefineError(f"{task.label()} failed {when}: {task.error}")
        tasks[(task.cell.name, task.arc.name, task.state.name, task.point)] = task


def join_pairs(results, arcs_of):
    """{(cell, arc): axes} for the recovery and removal arcs of one asynchronous pin whose refined
    indexes differ, each given the union of both on every axis. The results check pairs recovery
    with removal at every point, and the capture window cannot be read where one of them is
    missing. A kept index is left as it is."""
    from . import arcs as arcmodule

    pairs = {}
    for key in sorted(results):
        cell, arc = arcs_of[key]
        if arc.kind in ("recovery", "removal"):
            pairs.setdefault((cell.name, arcmodule._async_for(cell, arc).pin), []).append(key)
    joined = {}
    for keys in pairs.values():
        if len(keys) != 2 or any(results[key].kept for key in keys):
            continue
        first, second = (results[key].axes for key in keys)
        if len(first) != len(second):
            raise RefineError(f"{keys[0][1]} and {keys[1][1]} of {keys[0][0]} have {len(first)} and {len(second)} axes")
        union = [sorted(set(one) | set(other)) for one, other in zip(first, second)]
        for key in keys:
            if [list(axis) for axis in results[key].axes] != union:
                joined[key] = union
    return joined


def add_meets(measurer, cells, header, tasks, log=print):
    """Refine nothing but the slews where each pulse table's widths meet the ramp, on the tasks of a
    characterisation at the committed index. An aged condition moves its meets off the fresh
    index, and a table read across a meet that is not in its index misses by up to 8.4%. An arc
    with a failed point keeps its index."""
    from .characterise import axes

    keep = {(task.cell.name, task.arc.name): axes(header, task.arc, task.cell) for task in tasks if task.error}
    return refine_cells(measurer, cells, header, tasks, log=log, keep=keep,
                        start=lambda cell, arc: axes(header, arc, cell), midpoints=False)
