# Constraint characterisation

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcmodule
from . import spice
from .arcs import MeasurementError
from .search import Bisection, SearchError

BATCH = 8
BRACKET = (-1.0, 1.0)
PULSE_SPAN = 2.0
NOMINAL_AHEAD = 1.0
# A later history of recovery or removal starts within 5 ps of the first one's value, because the
# two differed by at most 3.6 ps on both cells in run 0fde759-84fbd0bb. A bracket that misses is
# widened as any other.
HISTORY_SPAN = 0.005

# Removal starts 20 ps +- 20 ps past minus recovery at the same point, because recovery plus
# removal lay between 3.8 and 70.4 ps on both cells in run 0fde759-84fbd0bb. A bracket that misses
# is widened as any other.
WINDOW_GUESS = 0.02
PAIR_SPAN = 0.02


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

    @property
    def needs_nominal(self):
        return self.arc.kind != "removal" and self.nominal is None

    @property
    def done(self):
        return self.error is not None or self.search.done

    def label(self):
        slews = "/".join(f"{slew:g}" for slew in self.point)
        return f"{self.cell.name} {self.arc.name} {self.state.name} {slews}"


def grid(header, arc):
    index = header.constraint_index
    if arc.kind in ("recovery", "removal"):
        return [(constrained, related) for constrained in index for related in index]
    return [(slew,) for slew in index]


def new_task(cell, arc, state, point, header, around=None, span=None):
    """A search over the arc's own bracket, or over around +- span where a prediction exists."""
    if arc.kind in ("recovery", "removal"):
        low, high = BRACKET if around is None else (around - span, around + span)
        return Task(cell, arc, state, point, Bisection(low, high))
    width = arcmodule.ramp(point[0], header.slew_fraction)
    if around is None:
        return Task(cell, arc, state, point, Bisection(width, width + PULSE_SPAN, first=width))
    return Task(cell, arc, state, point, Bisection(max(width, around - span), around + span, first=width))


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


class Characteriser:
    def __init__(self, kit, corner, header, runner, cache, netlists, log=None, step_scale=1.0):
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
        self.step_scale = step_scale
        self.threshold = header.voltage * header.output_threshold_rise / 100.0
        if header.output_threshold_rise != header.output_threshold_fall:
            raise MeasurementError("rise and fall output thresholds differ")

    def _context(self, cell):
        if cell.name not in self.contexts:
            self.contexts[cell.name] = spice.Context(self.kit, self.corner.section, self.netlists[cell.name])
        return self.contexts[cell.name]

    def _deck(self, cell, name):
        if (cell.name, name) not in self.decks:
            nets = " ".join("0" if port == "VSS" else port.lower() for port in cell.ports)
            asynchronous = cell.asynchronous[0]
            static = {
                "cell": cell.name,
                "section": self.corner.section,
                "netlist": Path(self.netlists[cell.name]).name,
                "temperature": f"{self.header.temperature:g}",
                "nets": nets,
                "loads": "\n".join(f"Cload_{pin.lower()} {pin.lower()} 0 1f" for pin in cell.loads),
                "sides": "\n".join(f"Vside_{pin.lower()} {pin.lower()} 0 {{vdd*{level}}}" for pin, level in cell.side.items()),
                "data_net": cell.data.lower(),
                "clock_net": cell.clock_pin.lower(),
                "clock_pin": cell.clock_pin,
                "async_net": asynchronous.pin.lower(),
                "async_pin": asynchronous.pin,
            }
            self.decks[(cell.name, name)] = spice.Deck(name, static, cell.output.lower())
        return self.decks[(cell.name, name)]

    def _jobs(self, task):
        """The runs a task wants this round, as (x, timeline, job, key)."""
        if task.needs_nominal:
            wanted = [nominal_x(task, self.header)]
        else:
            wanted = task.search.pending()
        result = []
        for x in wanted:
            line = arcmodule.timeline(task.arc, task.state, task.cell, self.header, task.point, x, _reach(task, x))
            step = spice.MAX_STEP_PS[task.arc.deck] * self.step_scale
            job = spice.Job(f"{task.label()} x={x:.6f}", line.params, line.stop, step)
            single = self._deck(task.cell, task.arc.deck).single(job)
            key = self._context(task.cell).key(single)
            result.append((x, line, job, key))
        return result

    def run(self, tasks):
        started = time.monotonic()
        rounds = 0
        while True:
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
                        group = (task.cell.name, task.arc.deck)
                        misses.setdefault(group, []).append((task, x, line, job, key))

            # run the misses in batches
            batches = []
            for (cell_name, deck_name), entries in misses.items():
                for start in range(0, len(entries), BATCH):
                    batches.append((cell_name, deck_name, entries[start:start + BATCH]))
            pending_runs = sum(len(entries) for _, _, entries in batches)
            self.log(f"round {rounds}: {len(active)} points active, {pending_runs} runs in {len(batches)} batches")

            def execute(batch):
                cell_name, deck_name, entries = batch
                task0 = entries[0][0]
                deck = self._deck(task0.cell, deck_name)
                outcomes = self.runner.run_batch(deck, self.netlists[cell_name], [entry[3] for entry in entries])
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


def characterise_cells(measurer, cells, header):
    """Every arc, state and grid point of the cells, in three stages. Recovery's first state and
    the pulses are searched from their own brackets. Removal's first state then starts from
    recovery at the same point, and every later state of recovery or removal from its first."""
    stages = ([], [], [])
    for cell in cells:
        for arc in arcmodule.cell_arcs(cell):
            for index, state in enumerate(arc.states):
                for point in grid(header, arc):
                    if arc.kind == "removal":
                        stage = 2 if index else 1
                    elif arc.kind == "recovery":
                        stage = 1 if index else 0
                    else:
                        stage = 0
                    stages[stage].append((cell, arc, state, point))

    tasks = []
    values = {}
    for entries in stages:
        stage_tasks = [_predicted_task(cell, arc, state, point, header, values) for cell, arc, state, point in entries]
        if stage_tasks:
            measurer.run(stage_tasks)
        for task in stage_tasks:
            if task.error is None:
                values[(task.cell.name, task.arc.name, task.state.name, task.point)] = task.search.value
        tasks += stage_tasks
    return tasks


def _predicted_task(cell, arc, state, point, header, values):
    first = arc.states[0].name
    if arc.kind in ("recovery", "removal") and state.name != first:
        guess = values.get((cell.name, arc.name, first, point))
        if guess is not None:
            return new_task(cell, arc, state, point, header, around=guess, span=HISTORY_SPAN)
    if arc.kind == "removal":
        recovery = values.get((cell.name, "recovery", state.name, point))
        if recovery is not None:
            return new_task(cell, arc, state, point, header, around=WINDOW_GUESS - recovery, span=PAIR_SPAN)
    return new_task(cell, arc, state, point, header)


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


def save(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1))
    return path
