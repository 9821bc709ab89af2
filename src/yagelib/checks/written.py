# Written constraints measured again

import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import arcs as arcmodule
from .. import characterise
from ..search import Probe

# The written value is the passing end of a bisection bracket 0.1 ps wide, and a run placed at
# another time may move the boundary by up to the 0.1 ps that the half-step test allows. Every
# state must therefore pass 0.1 ps above the written value, and at least one must fail 0.2 ps
# below it.
ABOVE = 1e-4
BELOW = 2e-4

PULSES = ("clock_high", "clock_low", "async_pulse")


class WrittenError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One written table value and the states that its group covers."""

    cell: str
    arc: str
    when: str
    point: tuple
    value: float
    states: tuple


@dataclass(frozen=True)
class Run:
    cell: str
    arc: str
    state: str
    point: tuple
    x: float


@dataclass(frozen=True)
class Outcome:
    passed: bool | None
    delay: float | None = None
    nominal: float | None = None
    error: str | None = None


def _text(value):
    return None if value is None else str(value).strip('"')


def _numbers(group, name):
    try:
        return [float(number) for row in group.get_array(name) for number in row]
    except (ValueError, TypeError, AttributeError):
        raise WrittenError(f"{name} does not parse") from None


def _points(table, two_axes):
    """Points and values of one constraint table, checked for shape and finite numbers."""
    first = _numbers(table, "index_1")
    values = _numbers(table, "values")
    if two_axes:
        second = _numbers(table, "index_2")
        points = [(constrained, related) for constrained in first for related in second]
    else:
        points = [(slew,) for slew in first]
    if not points or len(values) != len(points):
        raise WrittenError(f"{len(values)} values for {len(points)} index points")
    if not all(math.isfinite(number) for number in values):
        raise WrittenError("a value is not finite")
    return dict(zip(points, values))


def _groups(pin, arc):
    """Timing groups of a pin that carry the arc's table, keyed by their when (empty for none)."""
    if arc.kind in ("recovery", "removal"):
        timing_type, table_name = f"{arc.kind}_{arc.edge}", f"{arc.release}_constraint"
    else:
        timing_type, table_name = "min_pulse_width", f"{arc.edge}_constraint"
    found = {}
    for group in pin.get_groups("timing"):
        if _text(group.get("timing_type")) != timing_type or _text(group.get("related_pin")) != arc.related:
            continue
        tables = group.get_groups(table_name)
        if not tables:
            continue
        when = _text(group.get("when")) or ""
        if when in found or len(tables) > 1:
            raise WrittenError(f"more than one {table_name} of {timing_type} with when {when!r}")
        found[when] = tables[0]
    return found


def read_tables(text, cell_arcs):
    """Every written table of the cells' arcs, keyed by (cell, arc, when), as the states that its
    group covers and its values by point."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise WrittenError(f"the Liberty file does not parse: {error}") from None
    found = {}
    for cell, arcs in cell_arcs:
        groups = library.get_groups("cell", cell.name)
        if len(groups) != 1:
            raise WrittenError(f"{cell.name} is not written once")
        for arc in arcs:
            pins = groups[0].get_groups("pin", arc.pin)
            if len(pins) != 1:
                raise WrittenError(f"{cell.name} has no single pin {arc.pin}")
            tables = _groups(pins[0], arc)

            # expect the unconditional group and one per state with a pin condition
            expected = {"": tuple(state.name for state in arc.states)}
            if len(arc.states) > 1:
                for state in arc.states:
                    if state.when:
                        expected[state.when] = expected.get(state.when, ()) + (state.name,)
            if set(tables) != set(expected):
                raise WrittenError(f"{cell.name} {arc.name}: groups with when {sorted(tables)}, "
                                   f"expected {sorted(expected)}")

            for when, table in tables.items():
                try:
                    values = _points(table, arc.kind in ("recovery", "removal"))
                except WrittenError as error:
                    raise WrittenError(f"{cell.name} {arc.name} when {when!r}: {error}") from None
                found[(cell.name, arc.name, when)] = (expected[when], values)
    return found


def entries_of(tables):
    return [Entry(cell, arc, when, point, value, states)
            for (cell, arc, when), (states, values) in tables.items() for point, value in values.items()]


def read_entries(text, cell_arcs):
    """Every written value of the cells' arcs with the states that its group covers."""
    return entries_of(read_tables(text, cell_arcs))


def index_errors(tables, rows):
    """Tables whose points are not exactly the measured points of every state that they cover."""
    measured = {}
    for row in rows:
        measured.setdefault((row["cell"], row["arc"], row["state"]), set()).add(tuple(row["point"]))
    errors = []
    for (cell, arc, when), (states, values) in tables.items():
        for state in states:
            points = measured.get((cell, arc, state), set())
            missing, extra = points - set(values), set(values) - points
            if missing or extra:
                errors.append(f"{cell} {arc} when {when!r}: the written index holds {len(values)} points and the "
                              f"results of {state} {len(points)}, {len(missing)} of them not written and {len(extra)} "
                              "written points not measured")
    return errors


def is_pulse(arc_kind):
    return arc_kind in PULSES


def plan(entries, kinds, ramp):
    """Runs above and below each entry. A pulse whose lower run would be shorter than its own ramp
    gets none, because no shorter full-swing pulse exists."""
    above, below = {}, {}
    for entry in entries:
        above[entry] = [Run(entry.cell, entry.arc, state, entry.point, entry.value + ABOVE) for state in entry.states]
        low = entry.value - BELOW
        if is_pulse(kinds[entry.arc]) and low < ramp(entry.point[0]):
            below[entry] = []
        else:
            below[entry] = [Run(entry.cell, entry.arc, state, entry.point, low) for state in entry.states]
    return above, below


def judge(entries, above, below, outcomes):
    """Errors of the written values, given the outcome of every planned run."""
    errors = []
    for entry in entries:
        name = (f"{entry.cell} {entry.arc} {'when ' + entry.when if entry.when else 'unconditional'} "
                f"at {'/'.join(f'{slew:g}' for slew in entry.point)} ({entry.value * 1e3:.3f} ps)")
        results = {}
        for run in above[entry] + below[entry]:
            outcome = outcomes.get(run)
            if outcome is None:
                errors.append(f"{name}: no outcome for {run.state} at {run.x * 1e3:.3f} ps")
            elif outcome.error or not isinstance(outcome.passed, bool):
                errors.append(f"{name}: {run.state} at {run.x * 1e3:.3f} ps failed to run: {outcome.error}")
            else:
                results[run] = outcome.passed
        if len(results) != len(above[entry]) + len(below[entry]):
            continue

        # every state passes above the value
        for run in above[entry]:
            if not results[run]:
                errors.append(f"{name}: {run.state} fails {ABOVE * 1e3:g} ps above the written value")

        # some state fails below it
        if below[entry] and all(results[run] for run in below[entry]):
            errors.append(f"{name}: every state passes {BELOW * 1e3:g} ps below the written value, "
                          "so the table is pessimistic")
    return errors


class NoCache:
    """A cache that never answers, so that every run is made again."""

    def get(self, key):
        return None

    def put(self, key, summary):
        pass


def measure(characteriser, cells, runs, rows, header):
    """Outcomes of the runs, each judged by its arc's criterion against the recorded nominal."""
    arcs_by_name = {(cell.name, arc.name): (cell, arc) for cell in cells for arc in arcmodule.cell_arcs(cell)}
    nominals = {(row["cell"], row["arc"], row["state"], tuple(row["point"])): row.get("nominal") for row in rows}
    tasks, outcomes = {}, {}
    for run in runs:
        cell, arc = arcs_by_name[(run.cell, run.arc)]
        state = next(state for state in arc.states if state.name == run.state)
        low, high = characterise.BRACKET if arc.kind in ("recovery", "removal") else (run.x, run.x)
        task = characterise.Task(cell, arc, state, run.point, Probe(run.x, low, high))
        if arc.kind != "removal":
            nominal = nominals.get((run.cell, run.arc, run.state, run.point))
            if not isinstance(nominal, (int, float)) or isinstance(nominal, bool) or not nominal > 0:
                outcomes[run] = Outcome(None, error=f"no recorded nominal delay ({nominal!r})")
                continue
            task.nominal = float(nominal)
        tasks[run] = task

    characteriser.run(list(tasks.values()))
    for run, task in tasks.items():
        if task.error:
            outcomes[run] = Outcome(None, error=task.error)
        else:
            outcomes[run] = Outcome(task.search.passed, task.delay_at_value, task.nominal)
    return outcomes


def check(library_path, cells, rows, characteriser, header, log=print):
    """Errors of every written value of the cells, measured again in ngspice."""
    try:
        text = Path(library_path).read_text()
    except OSError as error:
        return [f"cannot read {library_path}: {error.strerror}"]
    cell_arcs = [(cell, arcmodule.cell_arcs(cell)) for cell in cells]
    try:
        tables = read_tables(text, cell_arcs)
    except WrittenError as error:
        return [f"{library_path}: {error}"]
    entries = entries_of(tables)
    if not entries:
        return [f"{library_path}: no written value to check"]

    # refuse a table that is not written on the measured index
    errors = index_errors(tables, rows)
    if errors:
        return [f"{library_path}: {error}" for error in errors]

    kinds = {arc.name: arc.kind for _, arcs in cell_arcs for arc in arcs}
    above, below = plan(entries, kinds, lambda slew: arcmodule.ramp(slew, header.slew_fraction))
    runs = sorted({run for planned in (above, below) for runs in planned.values() for run in runs},
                  key=lambda run: (run.cell, run.arc, run.state, run.point, run.x))
    skipped = sum(1 for entry in entries if not below[entry])
    log(f"{len(entries)} written values, {len(runs)} runs, {skipped} pulses limited by their edges "
        "get no run below")

    outcomes = measure(characteriser, cells, runs, rows, header)

    # show the largest push-out above the written values
    upper = {run for runs in above.values() for run in runs}
    ratios = {}
    for run, outcome in outcomes.items():
        if run in upper and outcome.delay is not None and outcome.nominal:
            ratios[run.arc] = max(ratios.get(run.arc, 0.0), outcome.delay / outcome.nominal)
    for arc_name, ratio in sorted(ratios.items()):
        log(f"{arc_name}: largest delay above the written value is {ratio:.3f} times the nominal")
    return judge(entries, above, below, outcomes)
