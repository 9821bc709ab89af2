# OpenSTA along the ageing series

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .tools import ROOT, CheckError, MESSAGE_LINE, SECTION_LINE, _run, storage_cells

SCRIPT = ROOT / "sta" / "check_types.tcl"
TOP = "reset_heavy"

# The design's constraints. Every pin sees the smallest slew of the kit's index, a grid point of
# every table, and every input but the clock is launched half a nanosecond after the clock edge.
PERIOD = 2.0
INPUT_DELAY = 0.5
SLEW = 0.0186

# OpenSTA prints four decimals of a nanosecond, so a slack may be rounded by 0.05 ps.
TOLERANCE = 1e-4

# bounds of the unseen and grid gates (ns, and a share of a pulse)
RECOVERY_BOUND = 3e-3
PULSE_SHARE = 0.05
PULSE_FLOOR = 2e-3

SECTIONS = ("asynchronous checks", "worst asynchronous checks", "pulse width checks", "end")
GROUPS = {"min_delay/hold group asynchronous": "removal", "max_delay/setup group asynchronous": "recovery"}
ENDPOINT = re.compile(r"^(\S+)/(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
PULSE = re.compile(r"^(\S+)/(\S+) \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^\s*(Required\s+Actual|(Endpoint|Pin)\s+\w+\s+\w+\s+Slack|-+)?\s*$")
NO_PATHS = "No paths found."


@dataclass(frozen=True)
class Slack:
    """One check of one instance pin: kind is recovery, removal, clock_high or clock_low."""

    instance: str
    pin: str
    kind: str
    slack: float


def instance_name(cell):
    return f"u_{cell}"


def design(path, liberty):
    """The reset-heavy design of a library: every storage cell once, its clock on clk, each
    asynchronous pin on a port of its own name shared by every cell, scan enables low and every
    other input on a port of its own."""
    if not Path(liberty).is_file():
        raise CheckError(f"Liberty file {liberty} does not exist")
    cells = storage_cells(Path(liberty))
    if not cells:
        raise CheckError(f"{liberty} holds no flop or latch")
    shared = sorted({pin.lower() for cell in cells.values() for pin in cell.asynchronous})
    ports, lines = ["clk", *shared], []
    for cell in cells.values():
        connections = []
        for pin in cell.inputs:
            role = cell.roles.get(pin)
            if pin == cell.clock:
                net = "clk"
            elif pin in cell.asynchronous:
                net = pin.lower()
            elif role == "scan_enable":
                net = "1'b0"
            else:
                net = f"{pin.lower()}_{cell.name}"
                ports.append(net)
            connections.append(f".{pin}({net})")
        connections += [f".{pin}()" for pin in cell.outputs]
        lines.append(f"    {cell.name} {instance_name(cell.name)} ({', '.join(connections)});")
    text = "\n".join([f"// Reset-heavy design of {Path(liberty).name}, written by yagelib check sta", "",
                      f"module {TOP} ({', '.join(ports)});", *(f"    input {port};" for port in ports), "",
                      *lines, "endmodule", ""])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, cells


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"OpenSTA line does not parse: {line}") from None


def parse(text, log="the OpenSTA report"):
    """Every slack of the report, and the worst recovery and removal slack of report_check_types."""
    parts = SECTION_LINE.split(text)
    sections = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise CheckError(f"sections {', '.join(missing)} missing from {log}")
    messages = [match.group(0).strip() for match in MESSAGE_LINE.finditer(text)]
    if messages:
        raise CheckError(f"OpenSTA warned or failed reading the library: {messages[0]}")

    slacks = []
    for name in ("asynchronous checks", "worst asynchronous checks"):
        kind = None
        found = []
        for line in sections[name].splitlines():
            stripped = line.strip()
            if stripped in GROUPS:
                kind = GROUPS[stripped]
                continue
            if HEADER.match(line) or stripped == NO_PATHS:
                continue
            match = ENDPOINT.match(stripped)
            if match is None or kind is None:
                raise CheckError(f"OpenSTA line does not parse: {stripped}")
            found.append(Slack(match.group(1), match.group(2), kind, _number(match.group(6), stripped)))
        if name == "asynchronous checks":
            slacks += found
        else:
            worst = found
    for line in sections["pulse width checks"].splitlines():
        stripped = line.strip()
        if HEADER.match(line) or stripped == NO_PATHS:
            continue
        match = PULSE.match(stripped)
        if match is None:
            raise CheckError(f"OpenSTA line does not parse: {stripped}")
        slacks.append(Slack(match.group(1), match.group(2), f"clock_{match.group(3)}", _number(match.group(6), stripped)))
    if sections["end"].strip():
        raise CheckError(f"OpenSTA printed after the end of the report: {sections['end'].strip().splitlines()[0]}")

    # report_check_types must name the worst of every kind that the endpoints hold
    missing = sorted({slack.kind for slack in slacks if slack.kind in GROUPS.values()} - {entry.kind for entry in worst})
    if missing:
        raise CheckError(f"report_check_types names no worst {' or '.join(missing)} path")
    for entry in worst:
        same = [slack.slack for slack in slacks if slack.kind == entry.kind]
        if not same or abs(min(same) - entry.slack) > TOLERANCE / 2:
            raise CheckError(f"report_check_types gives the worst {entry.kind} slack {entry.slack:.4f} ns, "
                             f"but the endpoints' worst is {min(same) if same else 'missing'}")
    return slacks


def run(liberty, out):
    """OpenSTA's slacks of one library on its reset-heavy design."""
    out = Path(out)
    netlist, cells = design(out / "design.v", liberty)
    log = out / "check_types.log"
    text = _run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], log,
                {"YAGELIB_LIB": str(Path(liberty).resolve()), "YAGELIB_NETLIST": str(netlist.resolve()),
                 "YAGELIB_TOP": TOP, "YAGELIB_PERIOD": f"{PERIOD:g}", "YAGELIB_INPUT_DELAY": f"{INPUT_DELAY:g}",
                 "YAGELIB_SLEW": f"{SLEW:g}"})
    return parse(text, log), cells


def closing_edge(cell):
    """The clock edge that a storage cell of storage_cells checks its asynchronous pins against:
    a flop's active edge, a latch's closing edge. A latch open while its enable is high closes
    falling, and one open while it is low closes rising."""
    return "falling" if cell.is_latch != cell.clock_inverted else "rising"


def expected_slack(kind, value, closing):
    """The slack that a constraint value (ns) gives on the design, by hand. The clock rises at 0
    and falls at half the period. A release launched INPUT_DELAY after the rising edge is recovered
    before the first closing edge after it, and removed after the closing edge one period before
    that, as OpenSTA pairs a setup edge with its hold edge. A clock pulse lasts half the period."""
    if kind in ("clock_high", "clock_low"):
        return PERIOD / 2 - value
    if closing not in ("rising", "falling"):
        raise CheckError(f"no closing edge is known for a {kind} check ({closing})")
    first = 0.0 if closing == "rising" else PERIOD / 2
    setup_edge = first + PERIOD * math.floor((INPUT_DELAY - first) / PERIOD + 1)
    if kind == "recovery":
        return setup_edge - INPUT_DELAY - value
    if kind == "removal":
        return INPUT_DELAY - (setup_edge - PERIOD) - value
    raise CheckError(f"no slack is defined for {kind}")


def direct_values(rows, pins, point_2d=(SLEW, SLEW)):
    """{(cell, pin, kind): worst value over every state} at the design's slews, from the directly
    measured results of one condition. pins maps (cell, arc) to the arc's constrained pin. A failed
    point has no value and fails the check."""
    values = {}
    for row in rows:
        point = tuple(row["point"])
        wanted = point_2d if row["kind"] in ("recovery", "removal") else point_2d[:1]
        if len(point) != len(wanted) or any(abs(a - b) > 1e-9 for a, b in zip(point, wanted)):
            continue
        if row["kind"] not in ("recovery", "removal", "clock_high", "clock_low"):
            continue
        key = (row["cell"], pins[(row["cell"], row["arc"])], row["kind"])
        if row["value"] is None:
            values[key] = None
        elif key not in values or (values[key] is not None and row["value"] > values[key]):
            values[key] = row["value"]
    return values


def bound(kind, value):
    """The unseen and grid gates' bound (ns) of a value: 3 ps for recovery and removal, the larger
    of 5% and 2 ps for a pulse."""
    return RECOVERY_BOUND if kind in ("recovery", "removal") else max(PULSE_SHARE * value, PULSE_FLOOR)


def steps(walked, direct, key):
    """Direct steps (ns) of one check along the series, or None where a condition lacks its value."""
    series = [direct[name].get(key) for name in walked]
    if any(value is None for value in series):
        return None
    return [after - before for before, after in zip(series, series[1:])]


def directed_cells(walked, direct):
    """Cells whose direct recovery moves by more than the gates' 3 ps at every step of the series.
    A fit held to 3 ps can show the series' direction only for these."""
    moved = {}
    for key in direct[walked[0]]:
        cell, _, kind = key
        if kind != "recovery":
            continue
        found = steps(walked, direct, key)
        moved[cell] = moved.get(cell, True) and found is not None and all(abs(step) > RECOVERY_BOUND for step in found)
    return {cell for cell, every in moved.items() if every}


def series_point(walked, written, direct):
    """Written worst values at the design's slews held to direct runs at every condition. written
    and direct map each condition to {(cell, pin, kind): value}. A cell of directed_cells is held
    within half the smallest step that its direct values take, because a value within the gates'
    bound could still reverse the series. Every other cell is held within that bound. Returns
    {key: (tolerance, largest difference)} and the problems."""
    result, problems = {}, []
    directed = directed_cells(walked, direct)
    for key in sorted(direct[walked[0]]):
        series = [direct[name].get(key) for name in walked]
        if any(value is None for value in series):
            problems.append(f"{'/'.join(key)} has no direct value at {walked[series.index(None)]}")
            continue
        if key[0] in directed:
            allowed = [min(abs(step) for step in steps(walked, direct, key)) / 2] * len(walked)
        else:
            allowed = [bound(key[2], measured) for measured in series]
        largest = 0.0
        for name, measured, tolerance in zip(walked, series, allowed):
            value = written[name].get(key)
            if value is None:
                problems.append(f"{'/'.join(key)} has no written value at {name}")
                continue
            largest = max(largest, abs(value - measured))
            if abs(value - measured) > tolerance:
                rule = "half the smallest step" if key[0] in directed else "the gates' bound"
                problems.append(f"{'/'.join(key)} at {name}: written {value * 1e3:.2f} ps, direct {measured * 1e3:.2f} ps, "
                                f"more than {rule} ({tolerance * 1e3:.2f} ps) apart")
        result[key] = (min(allowed), largest)
    return result, problems


@dataclass
class Comparison:
    instance: str
    pin: str
    kind: str
    slacks: list
    expected: list
    problems: list
    required: bool = True

    def direction(self):
        if any(slack is None for slack in self.slacks):
            return "not reported at every condition"
        moves = [after - before for before, after in zip(self.slacks, self.slacks[1:])]
        if all(move < 0 for move in moves):
            return "falls"
        if all(move > 0 for move in moves):
            return "rises"
        return "moves both ways"


def judge(series, slacks, values, closing, undirected=()):
    """Compare the slacks of each library of the series with the direct values. series lists the
    condition names in order, slacks maps each to its Slack list, values maps each to the
    direct_values of its results, closing maps each cell to its closing_edge. The slacks of a cell
    in undirected need not fall, and their direction is only reported. Returns one Comparison per
    checked pin and kind."""
    keys = []
    for name in series:
        for slack in slacks[name]:
            key = (slack.instance, slack.pin, slack.kind)
            if key not in keys:
                keys.append(key)
    if not keys:
        raise CheckError("OpenSTA reported no recovery, removal or pulse-width check")
    comparisons = []
    for instance, pin, kind in keys:
        cell = instance[2:] if instance.startswith("u_") else instance
        found, expected, problems = [], [], []
        for name in series:
            slack = [entry.slack for entry in slacks[name] if (entry.instance, entry.pin, entry.kind) == (instance, pin, kind)]
            if len(slack) != 1:
                problems.append(f"{name}: {len(slack)} slacks")
                found.append(None)
            else:
                found.append(slack[0])
            value = values[name].get((cell, pin, kind), "missing")
            if value == "missing" or value is None:
                problems.append(f"{name}: no direct {kind} value of {cell} {pin}")
                expected.append(None)
                continue
            expected.append(expected_slack(kind, value, closing.get(cell)))
            if found[-1] is not None and abs(found[-1] - expected[-1]) > TOLERANCE:
                problems.append(f"{name}: slack {found[-1] * 1e3:.2f} ps, {expected[-1] * 1e3:.2f} ps from the "
                                "direct runs")
        comparison = Comparison(instance, pin, kind, found, expected, problems, cell not in undirected)
        if not problems and kind != "removal" and comparison.required:
            for before, after, first, second in zip(series, series[1:], found, found[1:]):
                if not second < first:
                    problems.append(f"slack does not fall from {before} to {after} ({first * 1e3:.2f} to "
                                    f"{second * 1e3:.2f} ps)")
        comparisons.append(comparison)

    # every check of the direct runs must be reported
    for name in series:
        for (cell, pin, kind) in values[name]:
            if (instance_name(cell), pin, kind) not in keys:
                raise CheckError(f"OpenSTA reported no {kind} check of {cell} {pin} at {name}")
    return comparisons
