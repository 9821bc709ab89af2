# Arc timelines and pass-fail criteria

import math
from dataclasses import dataclass, field

PRESET_SLEW = 0.0186
FIRST_EDGE = 0.5
HALF_PERIOD = 0.25
EARLY_RELEASE = 0.25
SETTLE = 0.5
WINDOW = 2.0
PUSH_OUT = 1.1
STOP_MARGIN = 0.01
STOP_GRID = 0.01

LEVELS = frozenset({"vdd", "asserted", "released", "data", "start", "target", "park", "preset", "on", "off"})
SIDE = "side_"

HISTORY = "history"
HISTORIES = ("clocked", "quiet")

# A pulse with no flat top would repeat a PWL time, which the deck writer refuses, so its
# top is kept 1 fs long. That is far below the bisection width.
MIN_FLAT = 1e-6


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    name: str
    kind: str
    deck: str
    pin: str
    related: str
    edge: str = ""
    states: tuple = ()
    release: str = ""


@dataclass(frozen=True)
class State:
    name: str
    when: str
    values: dict = field(default_factory=dict)
    data: str = ""


@dataclass
class Timeline:
    params: dict
    launch: float
    watch: float
    end: float
    stop: float
    start_level: int
    target_level: int
    reference: float


def is_level(name):
    """Parameters that hold a voltage rather than a time."""
    return name in LEVELS or name.startswith(SIDE)


def ramp(slew, fraction):
    """Rail-to-rail time of a straight ramp whose Liberty slew is slew."""
    return slew / fraction


def _edge(params, name, middle, length):
    params[f"{name}a"] = middle - length / 2
    params[f"{name}b"] = middle + length / 2


def _preset_clock(params, count, fast):
    for index in range(count):
        _edge(params, f"c{index + 1}", FIRST_EDGE + index * HALF_PERIOD, fast)
    return FIRST_EDGE + (count - 1) * HALF_PERIOD + fast / 2


def _levels(params, cell, vdd, asynchronous):
    params["vdd"] = vdd
    params["asserted"] = vdd * asynchronous.asserted
    params["released"] = vdd * (1 - asynchronous.asserted)


def _literal(pin, level):
    return pin if level else f"!{pin}"


def _path_values(cell, path, level):
    """Pin levels that make a data path carry level. The other data input is held at the opposite
    level, so that a leak through the deselected side works against the load."""
    values = {path.pin: level, **path.levels}
    for other in cell.paths():
        if other.pin != path.pin:
            values[other.pin] = 1 - level
    return values


def _path_state(cell, path, level, name, extra):
    when = "&".join(term for term in (_literal(path.pin, level), path.when) if term)
    return State(name, when, {**_path_values(cell, path, level), **extra}, path.pin)


def arc_name(cell, asynchronous, kind):
    """Arc names carry the asynchronous pin only where a cell has two."""
    return kind if len(cell.asynchronous) == 1 else f"{asynchronous.pin.lower()}_{kind}"


def cell_arcs(cell):
    """Every constraint arc of a flop or latch and its sensitising states."""
    arcs = []
    clock = cell.clock_pin
    paths = cell.paths()
    scan = len(paths) > 1
    for asynchronous in cell.asynchronous:
        loaded = 1 - asynchronous.forces

        # The clock's activity under reset leaves an internal node at another level, which moved
        # removal by up to 3.6 ps in run 0fde759-84fbd0bb, so both histories are states. No pin
        # condition tells them apart.
        states = []
        for path in paths:
            for history in HISTORIES:
                state = _path_state(cell, path, loaded, f"{path.pin.lower()}{loaded}_{history}", {HISTORY: history})
                states.append(state if scan else State(state.name, "", state.values, state.data))
        release = "rise" if asynchronous.asserted == 0 else "fall"
        for kind in ("recovery", "removal"):
            arcs.append(Arc(arc_name(cell, asynchronous, kind), kind, "recovery_removal", asynchronous.pin, clock,
                            cell.clock["edge"], tuple(states), release))

    # clock pulses of a flop, and the transparent pulse of a latch's enable
    captured = []
    for path in paths:
        for value in (0, 1):
            name = f"capture{value}" + (f"_{path.pin.lower()}" if scan else "")
            captured.append(_path_state(cell, path, value, name, {}))
    captured = tuple(captured)
    if cell.is_latch:
        high = cell.opaque == 0
        arcs.append(Arc("enable_high" if high else "enable_low", "clock_high" if high else "clock_low",
                        "clock_pulse_high" if high else "clock_pulse_low", clock, clock, "rise" if high else "fall", captured))
    else:
        arcs.append(Arc("clock_high", "clock_high", "clock_pulse_high", clock, clock, "rise", captured))
        arcs.append(Arc("clock_low", "clock_low", "clock_pulse_low", clock, clock, "fall", captured))

    # asynchronous pulses, the clock parked at either level or a latch's enable held opaque
    for asynchronous in cell.asynchronous:
        loaded = 1 - asynchronous.forces
        levels = (cell.opaque,) if cell.is_latch else (0, 1)
        parked = []
        for level in levels:
            state = _path_state(cell, paths[0], loaded, f"{clock.lower()}{level}", {clock: level})
            when = "" if cell.is_latch else _literal(clock, level)
            parked.append(State(state.name, when, state.values, state.data))
        edge = "fall" if asynchronous.asserted == 0 else "rise"
        arcs.append(Arc(f"{asynchronous.pin.lower()}_pulse", "async_pulse", "async_pulse", asynchronous.pin,
                        asynchronous.pin, edge, tuple(parked)))
    return arcs


def side_levels(cell, arc, state, vdd):
    """Level parameters of every input that no edge of the deck drives."""
    driven = {cell.clock_pin, _async_for(cell, arc).pin, state.data}
    levels = {}
    for pin in cell.inputs:
        if pin in driven:
            continue
        if pin in state.values:
            level = state.values[pin]
        elif pin in cell.side:
            level = cell.side[pin]
        else:
            other = next((entry for entry in cell.asynchronous if entry.pin == pin), None)
            if other is None:
                raise MeasurementError(f"{cell.name} {arc.name} {state.name}: no level for input {pin}")
            level = 1 - other.asserted
        levels[f"{SIDE}{pin.lower()}"] = vdd * level
    return levels


def timeline(arc, state, cell, header, point, x, reach):
    """Stimulus times (ns) of one run at swept value x, for a bracket that reaches reach."""
    fraction = header.slew_fraction
    vdd = header.voltage
    fast = ramp(PRESET_SLEW, fraction)
    asynchronous = _async_for(cell, arc)
    params = {}
    _levels(params, cell, vdd, asynchronous)
    params.update(side_levels(cell, arc, state, vdd))

    if arc.kind in ("recovery", "removal"):
        constrained = ramp(point[0], fraction)
        related = ramp(point[1], fraction)
        preset = _preset_clock(params, 4, fast)
        # Place the reference edge so that the earlier of the two ramps starts SETTLE after the
        # preset, wherever in the bracket the release lies. Reserving both whole ramps instead
        # left up to 4 ns of idle run at the largest slews.
        reference = preset + SETTLE + max(abs(reach) + constrained / 2, related / 2)
        release = reference - x if arc.kind == "recovery" else reference + x
        _edge(params, "r", reference, related)
        _edge(params, "y", release, constrained)
        params["data"] = vdd * state.values[state.data]

        # A falling reference edge turns the clock over, so that the deck's edges stay the same
        falling = cell.clock["edge"] == "falling"
        params["off"], params["on"] = (vdd, 0.0) if falling else (0.0, vdd)
        params["preset"] = params["on"] if state.values[HISTORY] == "clocked" else params["off"]

        # A transparent latch passes the release straight to Q, so its recovery is timed from the
        # release and not from the closing edge
        launch = release if cell.is_latch and arc.kind == "recovery" else reference
        end = reference + WINDOW
        return Timeline(params, launch, preset + SETTLE / 2, end, _stop(end, params),
                        asynchronous.forces, 1 - asynchronous.forces, reference)

    width = ramp(point[0], fraction)
    if x < width - 1e-9:
        raise MeasurementError(f"pulse of {x:.6f} ns is shorter than its own ramp {width:.6f} ns")
    flat = max(x - width, MIN_FLAT)

    if arc.kind in ("clock_high", "clock_low"):
        target = state.values[state.data]
        _edge(params, "y", EARLY_RELEASE, fast)
        params["start"] = vdd * (1 - target)
        params["target"] = vdd * target
        count = 4 if arc.kind == "clock_high" else 3
        change = FIRST_EDGE + (count - 0.5) * HALF_PERIOD
        _preset_clock(params, count, fast)
        _edge(params, "d", change, fast)
        preset = change + fast / 2
        start, target_level = 1 - target, target
    else:
        _edge(params, "y", EARLY_RELEASE, fast)
        preset = _preset_clock(params, 4, fast)
        params["park"] = vdd * state.values[cell.clock_pin]
        params["data"] = vdd * (1 - asynchronous.forces)
        start, target_level = 1 - asynchronous.forces, asynchronous.forces

    reference = preset + SETTLE + width / 2
    params["pa"] = reference - width / 2
    params["pb"] = reference + width / 2
    params["pc"] = params["pb"] + flat
    params["pd"] = params["pc"] + width
    trailing = (params["pc"] + params["pd"]) / 2
    launch = trailing if arc.kind == "clock_low" and not cell.is_latch else reference
    end = trailing + WINDOW
    return Timeline(params, launch, preset + SETTLE / 2, end, _stop(end, params), start, target_level, reference)


def _stop(end, params):
    """Stop time past the window's end and every PWL corner, on a 10 ps grid. ngspice failed with
    a timestep too small at the stop time when the run stopped inside a ramp."""
    last = max(value for name, value in params.items() if not is_level(name))
    return math.ceil((max(end, last) + STOP_MARGIN) / STOP_GRID) * STOP_GRID


def _async_for(cell, arc):
    for asynchronous in cell.asynchronous:
        if asynchronous.pin in (arc.pin, arc.related) or arc.kind in ("clock_high", "clock_low"):
            return asynchronous
    raise MeasurementError(f"{cell.name} has no asynchronous pin for {arc.name}")


# Pass-fail criteria. A summary holds Q's level where watching starts, its crossings of the
# output threshold after that as (time, +1 rising or -1 falling), and its level at the
# window's end.

def check_summary(summary, line):
    try:
        start, end = summary["start"], summary["end"]
        crossings = [(time, direction) for time, direction in summary["crossings"]]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"garbled measurement: {summary!r}") from None
    numbers = all(isinstance(time, (int, float)) and not isinstance(time, bool) for time, _ in crossings)
    if start not in (0, 1) or end not in (0, 1) or not numbers or any(d not in (-1, 1) for _, d in crossings):
        raise MeasurementError(f"garbled measurement: {summary!r}")
    if start != line.start_level:
        raise MeasurementError(f"Q starts at {start}, not at the preset level {line.start_level}")
    return start, end, crossings


def captures(summary, line, limit):
    """Q crosses towards the target after launch, within limit, and holds until the window ends."""
    _, end, crossings = check_summary(summary, line)
    if not crossings or end != line.target_level:
        return False
    toward = 1 if line.target_level == 1 else -1
    first_time, first_direction = crossings[0]
    if first_direction != toward or first_time < line.launch:
        return False
    if len(crossings) != 1:
        return False
    return first_time - line.launch <= limit


def holds(summary, line):
    """Q never crosses the output threshold before the window ends."""
    _, end, crossings = check_summary(summary, line)
    return not crossings and end == line.start_level


def delay(summary, line):
    """Launch to Q crossing of a run that must capture cleanly."""
    _, end, crossings = check_summary(summary, line)
    toward = 1 if line.target_level == 1 else -1
    if len(crossings) != 1 or crossings[0][1] != toward or end != line.target_level:
        raise MeasurementError(f"nominal run did not capture cleanly: {summary!r}")
    value = crossings[0][0] - line.launch
    if value <= 0:
        raise MeasurementError(f"nominal run crossed {value:.6f} ns before its launch edge")
    return value


def recovery_passes(summary, line, nominal):
    return captures(summary, line, PUSH_OUT * nominal)


def removal_passes(summary, line):
    return holds(summary, line)


def pulse_passes(summary, line, nominal):
    return captures(summary, line, PUSH_OUT * nominal)


def judge(arc, summary, line, nominal):
    if arc.kind == "recovery":
        return recovery_passes(summary, line, nominal)
    if arc.kind == "removal":
        return removal_passes(summary, line)
    return pulse_passes(summary, line, nominal)


def summarise(times, values, line, threshold):
    """Crossings of threshold between watch and end, from a sampled trace."""
    if len(times) < 2 or len(times) != len(values):
        raise MeasurementError("trace has too few samples")
    if times[-1] < line.end:
        raise MeasurementError(f"trace stops at {times[-1]:.6f} ns, before the window ends at {line.end:.6f} ns")
    if times[0] > line.watch:
        raise MeasurementError("trace starts after watching starts")

    def level_at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                share = 0.0 if times[index] == times[index - 1] else (moment - times[index - 1]) / (times[index] - times[index - 1])
                value = values[index - 1] + share * (values[index] - values[index - 1])
                return 1 if value > threshold else 0
        raise MeasurementError("moment lies past the trace")

    crossings = []
    for index in range(1, len(times)):
        before, after = times[index - 1], times[index]
        if after <= line.watch or before > line.end:
            continue
        low, high = values[index - 1] - threshold, values[index] - threshold
        if (low <= 0 < high) or (low > 0 >= high):
            moment = before + (after - before) * (-low) / (high - low)
            if line.watch <= moment <= line.end:
                crossings.append((moment, 1 if high > 0 else -1))
    return {"start": level_at(line.watch), "crossings": crossings, "end": level_at(line.end)}
