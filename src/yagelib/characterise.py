# Constraint characterisation

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcmodule
from . import spice
from .ageing import source_name
from .arcs import MeasurementError
from .predict import predict
from .search import Bisection, SearchError

BATCH = 8
BRACKET = (-1.0, 1.0)
PULSE_SPAN = 2.0
NOMINAL_AHEAD = 1.0

# A predicted bracket is +-5 ps wide at most. One that misses is widened as any other, and after
# three widenings the search starts again from the arc's own bracket.
SPAN = 0.005

# A point whose finished neighbours (within one index step on every axis) missed their own
# predictions by little takes twice their largest miss, but never less than +-0.25 ps. A later
# state follows its first state closely, while the first state's planes miss most where the table
# bends, so the bracket follows the misses nearby rather than one width for every table.
LEAST_SPAN = 0.00025
SPAN_MARGIN = 2.0
SPAN_NEIGHBOURS = 2

# Batches a worker in a round, where there are runs enough
SPREAD = 3

# Rounds in a row that may ask for no run and finish no task. A round of the scheduler always does
# one or the other, so a longer stall is a fault of the code, and it fails the run instead of
# looping without end.
STALLED_ROUNDS = 2

# Removal starts from 20 ps past minus recovery at the same point until a neighbour has finished,
# because recovery plus removal lay between 3.8 and 70.4 ps on both cells in run 0fde759-84fbd0bb.
WINDOW_GUESS = 0.02

# Points of a table with no base that start from the arc's own bracket, by index position
SEEDS_2D = ((0, 0), (0, 1), (1, 0))
SEEDS_1D = ((0,), (1,))


@dataclass
class Task:
    cell: object
    arc: object
    state: object
    point: tuple
    search: Bisection
    nominal: float | None = None
    delay_at_value: float | None = None
    error: str | None = None
    summaries: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)

    @property
    def needs_nominal(self):
        return self.arc.kind != "removal" and self.nominal is None

    @property
    def done(self):
        return self.error is not None or self.search.done

    def label(self):
        slews = "/".join(f"{slew:g}" for slew in self.point)
        return f"{self.cell.name} {self.arc.name} {self.state.name} {slews}"


def axes(header, arc, cell):
    """The slew index of each axis of an arc, the cell's own where its description holds one. The
    kit's values must all stay in it, so that the kit's tables are compared at their own points."""
    dimensions = 2 if arc.kind in ("recovery", "removal") else 1
    kit = tuple(header.constraint_index)
    own = cell.index.get(arc.name)
    if own is None:
        return [kit] * dimensions
    if len(own) != dimensions:
        raise MeasurementError(f"{cell.name} {arc.name}: the index has {len(own)} axes, not {dimensions}")
    for axis in own:
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])) or axis[0] <= 0:
            raise MeasurementError(f"{cell.name} {arc.name}: index {list(axis)} is not positive and increasing")
        missing = [value for value in kit if not any(abs(value - other) < 1e-9 for other in axis)]
        if missing:
            raise MeasurementError(f"{cell.name} {arc.name}: index {list(axis)} lacks the kit's {missing}")
    return [tuple(axis) for axis in own]


def grid(header, arc, cell):
    """Every point of an arc's table."""
    index = axes(header, arc, cell)
    if len(index) == 2:
        return [(constrained, related) for constrained in index[0] for related in index[1]]
    return [(slew,) for slew in index[0]]


def new_task(cell, arc, state, point, header, around=None, span=SPAN):
    """A search over the arc's own bracket, or over around +- span where a prediction exists. A
    predicted search falls back to the arc's own bracket, and a pulse bracket never reaches below
    the pulse's own ramp, which is run first."""
    if arc.kind in ("recovery", "removal"):
        if around is None:
            return Task(cell, arc, state, point, Bisection(*BRACKET))
        return Task(cell, arc, state, point, Bisection(around - span, around + span, fallback=BRACKET))
    width = arcmodule.ramp(point[0], header.slew_fraction)
    own = (width, width + PULSE_SPAN)
    if around is None:
        return Task(cell, arc, state, point, Bisection(*own, first=width, floor=width))
    low = max(width, around - span)
    return Task(cell, arc, state, point, Bisection(low, low + 2 * span, first=width, fallback=own, floor=width))


def split_batches(misses, workers):
    """Batches of at most BATCH runs of one deck, split further until every worker has SPREAD of
    them where there are runs enough, and longest first. A round lasts as long as its busiest
    worker, and the workers take the next batch as each comes free, so short batches at the end of
    a round fill the gaps that long ones leave."""
    batches = []
    for group, entries in misses.items():
        for start in range(0, len(entries), BATCH):
            batches.append((group, entries[start:start + BATCH]))
    while len(batches) < SPREAD * workers:
        longest = max(batches, key=lambda batch: len(batch[1]), default=None)
        if longest is None or len(longest[1]) < 2:
            break
        batches.remove(longest)
        group, entries = longest
        half = (len(entries) + 1) // 2
        batches += [(group, entries[:half]), (group, entries[half:])]
    return sorted(batches, key=lambda batch: -len(batch[1]))


def nominal_x(task, header):
    """Release or width of a point's nominal run, 1 ns past the arc's own bracket. It is fixed per
    point, because a nominal run that followed a narrowed bracket gave a different nominal delay
    and moved the low clock pulse by 0.12 ps."""
    if task.arc.kind in ("recovery", "removal"):
        return BRACKET[1] + NOMINAL_AHEAD
    return arcmodule.ramp(task.point[0], header.slew_fraction) + PULSE_SPAN + NOMINAL_AHEAD


def _reach(task, x):
    search = task.search
    return max(abs(search.low), abs(search.high), abs(x))


class StallError(MeasurementError):
    pass


def stalled(active):
    """The error of rounds that made no progress, naming each table that still waits."""
    tables = sorted({f"{task.cell.name} {task.arc.name} {task.state.name}" for task in active})
    return StallError(f"{len(active)} points of {'; '.join(tables)} asked for no run and none finished in "
                      f"{STALLED_ROUNDS + 1} rounds in a row")


class Characteriser:
    def __init__(self, kit, corner, header, runner, cache, netlists, log=None, step_scale=1.0, steps=None,
                 shiftable=None):
        """shiftable, where given, maps each cell whose netlist carries a shift source on every listed
        PMOS to those devices, and every run then sets every one of them."""
        self.shiftable = shiftable or {}
        self.kit = kit
        self.corner = corner
        self.header = header
        self.runner = runner
        self.cache = cache
        self.netlists = netlists
        self.log = log or (lambda message: print(message, flush=True))
        self.contexts = {}
        self.decks = {}
        self.hits = 0
        steps = spice.STEPS if steps is None else steps
        self.steps = steps if step_scale == 1.0 else {deck: control.tightened(step_scale) for deck, control in steps.items()}
        self.threshold = header.voltage * header.output_threshold_rise / 100.0
        if header.output_threshold_rise != header.output_threshold_fall:
            raise MeasurementError("rise and fall output thresholds differ")

    def _context(self, cell):
        if cell.name not in self.contexts:
            self.contexts[cell.name] = spice.Context(self.kit, self.corner.section, self.netlists[cell.name])
        return self.contexts[cell.name]

    def _deck(self, cell, arc, state):
        """The deck of an arc and state. Its data and asynchronous pins and its side sources
        follow the state, so a scan flop's two data paths take two decks."""
        asynchronous = arcmodule._async_for(cell, arc)
        key = (cell.name, arc.deck, state.data, asynchronous.pin)
        if key not in self.decks:
            nets = " ".join("0" if port == "VSS" else port.lower() for port in cell.ports)
            sides = arcmodule.side_levels(cell, arc, state, self.header.voltage)
            static = {
                "cell": cell.name,
                "section": self.corner.section,
                "netlist": Path(self.netlists[cell.name]).name,
                "temperature": f"{self.header.temperature:g}",
                "nets": nets,
                "loads": "\n".join(f"Cload_{pin.lower()} {pin.lower()} 0 1f" for pin in cell.loads),
                "sides": "\n".join(f"V{name} {name[len(arcmodule.SIDE):]} 0 {{{name}}}" for name in sorted(sides)),
                "data_net": state.data.lower(),
                "clock_net": cell.clock_pin.lower(),
                "clock_pin": cell.clock_pin,
                "async_net": asynchronous.pin.lower(),
                "async_pin": asynchronous.pin,
            }
            self.decks[key] = spice.Deck(arc.deck, static, cell.output.lower())
        return self.decks[key]

    def _jobs(self, task):
        """The runs a task wants this round, as (x, timeline, job, key)."""
        if task.needs_nominal:
            wanted = [nominal_x(task, self.header)]
        else:
            wanted = task.search.pending()
        result = []
        for x in wanted:
            line = arcmodule.timeline(task.arc, task.state, task.cell, self.header, task.point, x, _reach(task, x))
            job = spice.Job(f"{task.label()} x={x:.6f}", line.params, line.stop, self.steps[task.arc.deck],
                            self._shifts(task))
            single = self._deck(task.cell, task.arc, task.state).single(job)
            key = self._context(task.cell).key(single)
            result.append((x, line, job, key))
        return result

    def _shifts(self, task):
        """Volts of every shift source of the cell's netlist. A session keeps the last value of a
        source, so every run sets every source, unshifted ones to 0 V."""
        devices = self.shiftable.get(task.cell.name)
        if devices is None:
            if task.shifts:
                raise MeasurementError(f"{task.label()}: shifts asked of a netlist with no shift sources")
            return {}
        unknown = sorted(set(task.shifts) - set(devices))
        if unknown:
            raise MeasurementError(f"{task.label()}: no shift source on {', '.join(unknown)}")
        return {source_name(device): task.shifts.get(device, 0.0) * 1e-3 for device in devices}

    def run(self, tasks, feed=None):
        """Run the tasks to the end. feed, where given, is asked before every round for tasks to add,
        and is told whether anything is still running."""
        started = time.monotonic()
        tasks = list(tasks)
        rounds = 0
        idle_rounds = 0
        while True:
            if feed is not None:
                tasks += feed(tasks, idle=all(task.done for task in tasks))
            active = [task for task in tasks if not task.done]
            if not active:
                break
            rounds += 1

            # collect runs, answering from the cache where possible
            wanted = {}
            misses = {}
            for task in active:
                try:
                    jobs = self._jobs(task)
                except (MeasurementError, spice.DeckError) as error:
                    task.error = str(error)
                    continue
                for x, line, job, key in jobs:
                    summary = self.cache.get(key)
                    wanted.setdefault(id(task), (task, []))[1].append((x, line, key))
                    if summary is not None:
                        self.hits += 1
                        task.summaries[key] = summary
                    else:
                        group = (task.cell.name, task.arc.deck, task.state.data, arcmodule._async_for(task.cell, task.arc).pin)
                        misses.setdefault(group, []).append((task, x, line, job, key))

            # run the misses in batches
            batches = split_batches(misses, getattr(self.runner, "workers", 1))
            pending_runs = sum(len(entries) for _, entries in batches)
            self.log(f"round {rounds}: {len(active)} points active, {pending_runs} runs in {len(batches)} batches")

            def execute(batch):
                group, entries = batch
                first = entries[0][0]
                deck = self._deck(first.cell, first.arc, first.state)
                outcomes = self.runner.run_batch(deck, self.netlists[first.cell.name], [entry[3] for entry in entries])
                return entries, outcomes

            for entries, outcomes in self.runner.map(execute, batches):
                for (task, x, line, job, key), outcome in zip(entries, outcomes):
                    if outcome.error:
                        task.error = f"failed run at x={x:.6f} ns: {outcome.error}"
                        continue
                    try:
                        summary = arcmodule.summarise(*outcome.trace, line, self.threshold)
                    except MeasurementError as error:
                        task.error = f"failed run at x={x:.6f} ns: {error}"
                        continue
                    self.cache.put(key, summary)
                    task.summaries[key] = summary

            # judge
            for task, runs in wanted.values():
                if task.error:
                    continue
                try:
                    self._advance(task, runs)
                except (MeasurementError, SearchError) as error:
                    task.error = str(error)
                if task.error:
                    self.log(f"  failed: {task.label()}: {task.error}")

            # fail rounds that ask for no run and finish no task
            asked = sum(len(runs) for _, runs in wanted.values())
            if asked == 0 and not any(task.done for task in active):
                idle_rounds += 1
                if idle_rounds > STALLED_ROUNDS:
                    raise stalled(active)
            else:
                idle_rounds = 0

        self.log(f"{len(tasks)} points in {rounds} rounds, {self.runner.runs} runs, {self.hits} cache hits, "
                 f"{time.monotonic() - started:.0f} s")

    def _advance(self, task, runs):
        if task.needs_nominal:
            x, line, key = runs[0]
            task.nominal = arcmodule.delay(task.summaries[key], line)
            return
        verdicts = {}
        for x, line, key in runs:
            summary = task.summaries[key]
            verdicts[x] = arcmodule.judge(task.arc, summary, line, task.nominal)
            task.lines[x] = (line, summary)
        task.search.update(verdicts)
        if task.search.value is not None and task.arc.kind != "removal":
            line, summary = task.lines[task.search.value]
            task.delay_at_value = arcmodule.delay(summary, line)


@dataclass(frozen=True)
class TablePlan:
    """Where a table's points take their predictions from."""

    base: tuple | None = None
    sign: float = 1.0
    residual: float | None = None
    seeds: tuple = ()


def table_plans(cell, header, points_of=None):
    """One plan per arc and state of a cell, keyed by (arc name, state name). The first state of
    recovery and of each pulse starts from a few seeds and grows from its own finished points.
    Every other table is predicted as a related table at the same point plus a residual, which
    its own finished points give once they exist. Removal's related table is minus recovery, and a
    later state's is the arc's first state."""
    points_of = points_of or (lambda arc: grid(header, arc, cell))
    plans = {}
    for arc in arcmodule.cell_arcs(cell):
        points = points_of(arc)
        axes = [sorted({point[axis] for point in points}) for axis in range(len(points[0]))]
        seeds = SEEDS_2D if len(axes) == 2 else SEEDS_1D
        seeds = tuple(tuple(axis[position] for axis, position in zip(axes, seed)) for seed in seeds
                      if all(position < len(axis) for axis, position in zip(axes, seed)))
        first = arc.states[0].name
        for index, state in enumerate(arc.states):
            if index:
                plan = TablePlan(base=(arc.name, first), residual=0.0)
            elif arc.kind == "removal":
                recovery = next(other.name for other in arcmodule.cell_arcs(cell) if other.kind == "recovery" and other.pin == arc.pin)
                plan = TablePlan(base=(recovery, state.name), sign=-1.0, residual=WINDOW_GUESS)
            else:
                plan = TablePlan(seeds=seeds)
            plans[(arc.name, state.name)] = plan
    return plans


class Scheduler:
    """Starts each grid point once a prediction for it can be made, so that most points start
    from a bracket of +-0.25 to +-5 ps. A point whose prediction can never be made, because the
    points it waits for failed, starts from the arc's own bracket."""

    def __init__(self, cells, header, only=None, prior=None):
        """only, where given, maps (arc name, state name) to the points of the only tables to run.
        prior, where given, maps (cell, arc, state, point) to the value of another condition."""
        self.header = header
        self.prior = prior
        self.waiting = []
        self.plans = {}
        self.points = {}
        for cell in cells:
            plans = table_plans(cell, header, None if only is None else
                                lambda arc: only.get((arc.name, arc.states[0].name), grid(header, arc, cell)))
            for arc in arcmodule.cell_arcs(cell):
                for state in arc.states:
                    if only is not None and (arc.name, state.name) not in only:
                        continue
                    table = (cell.name, arc.name, state.name)
                    self.plans[table] = plans[(arc.name, state.name)]
                    self.points[table] = grid(header, arc, cell) if only is None else list(only[(arc.name, state.name)])
                    self.waiting += [(cell, arc, state, point) for point in self.points[table]]
        self.values = {}
        self.centres = {}
        self.misses = {}
        self.started = []

    def _record(self, tasks):
        for task in tasks:
            if task.done:
                key = (task.cell.name, task.arc.name, task.state.name, task.point)
                value = task.search.value if task.error is None else None
                self.values[key] = value
                centre = self.centres.get(key)
                if centre is not None and value is not None:
                    self.misses.setdefault(key[:3], {})[task.point] = abs(value - centre)

    def span(self, table, point):
        """Half-width of a point's predicted bracket, from the misses of its finished neighbours."""
        points = self.points[table]
        axes = [sorted({other[axis] for other in points}) for axis in range(len(point))]
        position = [axis.index(coordinate) for axis, coordinate in zip(axes, point)]
        near = [miss for other, miss in self.misses.get(table, {}).items()
                if all(abs(axis.index(coordinate) - at) <= 1 for axis, coordinate, at in zip(axes, other, position))]
        if len(near) < SPAN_NEIGHBOURS:
            return SPAN
        return min(SPAN, max(LEAST_SPAN, SPAN_MARGIN * max(near)))

    @staticmethod
    def _order(point, axes):
        return sum(axis.index(coordinate) for axis, coordinate in zip(axes, point))

    def prediction(self, cell, arc, state, point):
        """('own', None) for the arc's own bracket, ('around', value), or None to wait."""
        table = (cell.name, arc.name, state.name)
        if self.prior is not None:
            return self._from_prior(table, point)
        plan = self.plans[table]
        if plan.base is None:
            if point in plan.seeds:
                return "own", None

            # wait for every point nearer the first corner, so that a plane or a line through
            # adjacent points can be drawn
            points = self.points[table]
            axes = [sorted({other[axis] for other in points}) for axis in range(len(point))]
            order = self._order(point, axes)
            if any((*table, other) not in self.values for other in points if self._order(other, axes) < order):
                return None
            finished = {other: value for (name, arc_name, state_name, other), value in self.values.items()
                        if (name, arc_name, state_name) == table and value is not None}
            guess = predict(finished, point, points)
            return None if guess is None else ("around", guess)

        # wait for the related table at the same point
        base_table = (cell.name, *plan.base)
        base = self.values.get((*base_table, point), "pending")
        if base == "pending":
            return None
        if base is None:
            return "own", None

        # predict the residual from finished points of both tables
        residuals = {}
        for (name, arc_name, state_name, other), value in self.values.items():
            if (name, arc_name, state_name) != table or value is None:
                continue
            related = self.values.get((*base_table, other))
            if related is not None:
                residuals[other] = value - plan.sign * related
        residual = predict(residuals, point, self.points[table])
        if residual is None:
            residual = plan.residual
        return "around", plan.sign * base + residual

    def _from_prior(self, table, point):
        """Another condition's value at the point plus the residual of this table, the difference
        between the two conditions, predicted from finished points. A coarse grid, every other index
        value of each axis and the last, runs first, each point waiting for the coarse points nearer
        the first corner. Then the points off the coarse grid in one axis run, whose neighbours along
        that axis are coarse, and last the points off it in both axes, so that every residual is
        interpolated between finished neighbours. In run 4ff4ec6+-625bf15e the residual of recovery
        moved by 41 ps across a table at reset_idle_36mv, which the first corner alone cannot
        predict."""
        base = self.prior.get((*table, point))
        if base is None:
            return "own", None
        points = self.points[table]
        axes = [sorted({other[axis] for other in points}) for axis in range(len(point))]
        coarse_axes = [axis[::2] + ([axis[-1]] if len(axis) % 2 == 0 else []) for axis in axes]

        def off(other):
            return sum(coordinate not in axis for coordinate, axis in zip(other, coarse_axes))

        if off(point) == 0:
            order = self._order(point, coarse_axes)
            earlier = [other for other in points if off(other) == 0 and self._order(other, coarse_axes) < order]
            within = [other for other in points if off(other) == 0]
        else:
            earlier = [other for other in points if off(other) < off(point)]
            within = points
        if any((*table, other) not in self.values for other in earlier):
            return None
        residuals = {}
        for other in earlier:
            value, before = self.values[(*table, other)], self.prior.get((*table, other))
            if value is not None and before is not None:
                residuals[other] = value - before
        residual = predict(residuals, point, within) if residuals else None
        if residual is None:
            residual = sum(residuals.values()) / len(residuals) if residuals else 0.0
        return "around", base + residual

    def __call__(self, tasks, idle):
        """New tasks that can start now. When nothing runs and nothing can start, every waiting
        point starts from its own bracket."""
        self._record(tasks)
        ready, still = [], []
        for entry in self.waiting:
            decision = self.prediction(*entry)
            (still if decision is None else ready).append((entry, decision))
        if not ready and idle and still:
            ready, still = [(entry, ("own", None)) for entry, _ in still], []
        self.waiting = [entry for entry, _ in still]
        started = []
        for (cell, arc, state, point), (kind, value) in ready:
            if kind == "own":
                started.append(new_task(cell, arc, state, point, self.header))
            else:
                table = (cell.name, arc.name, state.name)
                started.append(new_task(cell, arc, state, point, self.header, around=value, span=self.span(table, point)))
                self.centres[(*table, point)] = value
        self.started += started
        return started


def characterise_cells(measurer, cells, header, prior=None):
    """Every arc, state and grid point of the cells, each point started once it has a prediction.
    prior, where given, holds another condition's values, from which every point is predicted."""
    scheduler = Scheduler(cells, header, prior=prior)
    measurer.run([], feed=scheduler)
    return scheduler.started


def records(tasks):
    rows = []
    for task in tasks:
        rows.append({
            "cell": task.cell.name,
            "arc": task.arc.name,
            "kind": task.arc.kind,
            "state": task.state.name,
            "point": list(task.point),
            "value": task.search.value if task.error is None else None,
            "edge_limited": task.search.edge_limited,
            "nominal": task.nominal,
            "delay_at_value": task.delay_at_value,
            "runs": task.search.runs + (1 if task.nominal is not None else 0),
            "error": task.error,
        })
    return rows


def values_of(rows):
    """{(cell, arc, state, point): value} of saved result rows."""
    return {(row["cell"], row["arc"], row["state"], tuple(row["point"])): row["value"] for row in rows}


def save(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1))
    return path
