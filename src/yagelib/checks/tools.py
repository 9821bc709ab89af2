"""Yosys and OpenSTA checks"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
MAP_SCRIPT = ROOT / "sta" / "yosys_map.tcl"
LINK_SCRIPT = ROOT / "sta" / "link_check.tcl"
DESIGN = ROOT / "designs" / "shift4.v"
STAGES = 4

# Both runs take well under a second, so this only stops a hung tool.
TIME_LIMIT_S = 120
TIME_LIMITS_S = {"yosys": TIME_LIMIT_S, "sta": TIME_LIMIT_S}

STORAGE_TYPE = re.compile(r"dff|dlatch|_sr_", re.IGNORECASE)
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z_][A-Za-z0-9_]*)\"?\s*\)", re.MULTILINE)
FLOP_GROUP = re.compile(r"^\s*ff\s*\(", re.MULTILINE)
STORAGE_GROUP = re.compile(r"^\s*(ff|latch)\s*\(\s*\"?([A-Za-z_][A-Za-z0-9_]*)\"?[^)]*\)\s*\{", re.MULTILINE)
PIN_GROUP = re.compile(r"^\s*pin\s*\(\s*\"?([A-Za-z_][A-Za-z0-9_]*)\"?\s*\)\s*\{", re.MULTILINE)
ATTRIBUTE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(\"[^\"]*\"|[^;\n]*?)\s*;")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
BARE_PIN = re.compile(r"^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*$")
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
LEGALIZE_ERROR = re.compile(r"^ERROR: .* cannot be legalized", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(ERROR|Error)\b.*$", re.MULTILINE)
MESSAGE_LINE = re.compile(r"^\s*(Warning|Error)\b.*$", re.MULTILINE)
ENDPOINT_ROW = re.compile(r"^(\S+)/(\S+) \((\S+)\)\s+\S+\s+\S+\s+\S+ \((?:MET|VIOLATED)\)$")
PULSE_ROW = re.compile(r"^(\S+)/(\S+) \((high|low)\)\s+\S+\s+\S+\s+\S+ \((?:MET|VIOLATED)\)$")
TABLE_HEADER = re.compile(r"^\s*(Required\s+Actual|(Endpoint|Pin)\s+\w+\s+\w+\s+Slack|-+)?\s*$")
ASYNCHRONOUS_GROUPS = {
    "min_delay/hold group asynchronous": "removal",
    "max_delay/setup group asynchronous": "recovery",
}
INSTANCE_LINE = re.compile(r"^instance (\S+) (\S+)$", re.MULTILINE)
SECTION_LINE = re.compile(r"^== (.+)\n", re.MULTILINE)
SECTIONS = ("asynchronous checks", "pulse width checks", "instances", "end")


class CheckError(RuntimeError):
    """A check that could not run or could not be read"""


class UnmappedError(CheckError):
    """Yosys found no way to place the flops or latches on the allowed cells"""


@dataclass
class StorageCell:
    name: str
    kind: str
    clock: str
    clock_inverted: bool
    # data_in for a latch
    next_state: str
    state: str
    asynchronous: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: dict[str, str]
    roles: dict[str, str]

    @property
    def is_latch(self) -> bool:
        return self.kind == "latch"

    @property
    def noun(self) -> str:
        return "latches" if self.is_latch else "flops"

    @property
    def mappable(self) -> bool:
        return BARE_PIN.match(self.next_state) is not None

    @property
    def pulse_levels(self) -> tuple[str, ...]:
        # A latch's opaque level never moves Q, so only its transparent level is constrained
        if not self.is_latch:
            return ("high", "low")
        return ("low",) if self.clock_inverted else ("high",)


@dataclass
class MapResult:
    liberty: Path
    netlist: Path
    log: Path | None
    flops: int
    cells: dict[str, int]
    leftover: dict[str, int]
    problems: list[str] = field(default_factory=list)
    mapped_by_yosys: bool = True
    reason: str = ""

    @property
    def passed(self) -> bool:
        return not self.problems


@dataclass
class StaResult:
    liberty: Path
    netlist: Path
    log: Path
    instances: dict[str, str]
    recovery: dict[str, set[str]]
    removal: dict[str, set[str]]
    pulse_high: dict[str, set[str]]
    pulse_low: dict[str, set[str]]
    messages: list[str]
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems


@dataclass
class CellResult:
    cell: str
    mapping: MapResult | None
    link: StaResult | None
    problems: list[str] = field(default_factory=list)
    storage: StorageCell | None = None

    @property
    def passed(self) -> bool:
        return not self.problems

    @property
    def summary(self) -> str:
        if self.problems or self.mapping is None:
            return "; ".join(self.problems)
        noun = self.storage.noun if self.storage else "flops"
        if self.mapping.mapped_by_yosys:
            return f"{self.mapping.flops} {noun} mapped and linked"
        return (
            f"{self.mapping.flops} {noun} linked from a structural netlist, not mapped by Yosys, "
            f"because {self.mapping.reason}"
        )


def _require_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise CheckError(f"{what} {path} does not exist")
    return path.resolve()


def _run(command: list[str], log: Path, variables: dict[str, str]) -> str:
    tool = command[0]
    limit = TIME_LIMITS_S.get(tool, TIME_LIMIT_S)
    if shutil.which(tool) is None:
        raise CheckError(f"{tool} is not on PATH")

    environment = dict(os.environ)
    environment.update(variables)

    # Point TMPDIR at /tmp, because abc inside synth can hang with a long TMPDIR and no terminal.
    environment["TMPDIR"] = "/tmp"

    try:
        completed = subprocess.run(
            command,
            cwd=ROOT,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=limit,
        )
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise CheckError(f"{tool} timed out after {limit} s, see {log}") from None
    except OSError as error:
        raise CheckError(f"{tool} could not start: {error}") from None

    log.write_text(completed.stdout)
    if completed.returncode != 0:
        first = ERROR_LINE.search(completed.stdout)
        reason = f" ({first.group(0).strip()})" if first else ""
        raise CheckError(f"{tool} exited with {completed.returncode}{reason}, see {log}")
    return completed.stdout


def _liberty_cells(liberty: Path) -> set[str]:
    names = set(LIBERTY_CELL.findall(liberty.read_text(errors="replace")))
    if not names:
        raise CheckError(f"no cell groups found in {liberty}")
    return names


def flop_cells(liberty: Path) -> list[str]:
    text = liberty.read_text(errors="replace")
    starts = list(LIBERTY_CELL.finditer(text))
    names = []
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        if FLOP_GROUP.search(text, start.end(), end):
            names.append(start.group(1))
    return names


def _group_body(text: str, brace: int, where: str) -> str:
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1 : index]
    raise CheckError(f"unbalanced braces in {where}")


def _attributes(body: str) -> dict[str, str]:
    # Keep the group's own attributes, not those of its nested groups
    flat = []
    depth = 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            flat.append(character)
    return {name: value.strip().strip('"') for name, value in ATTRIBUTE.findall("".join(flat))}


def _single_pin(expression: str, where: str) -> tuple[str, bool]:
    match = BARE_PIN.match(expression)
    if match is None:
        raise CheckError(f"{where} is {expression!r}, which is not a single pin")
    return match.group(2), bool(match.group(1)) != bool(match.group(3))


def storage_cells(liberty: Path) -> dict[str, StorageCell]:
    text = COMMENT.sub("", liberty.read_text(errors="replace"))
    starts = list(LIBERTY_CELL.finditer(text))
    cells = {}
    for index, start in enumerate(starts):
        name = start.group(1)
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        chunk = text[start.end() : end]
        group = STORAGE_GROUP.search(chunk)
        if group is None:
            continue
        kind, state = group.group(1), group.group(2)
        attributes = _attributes(_group_body(chunk, group.end() - 1, f"{name} {kind} group"))

        # Read the clock or enable and the data
        clock_key, data_key = ("enable", "data_in") if kind == "latch" else ("clocked_on", "next_state")
        missing = [key for key in (clock_key, data_key) if key not in attributes]
        if missing:
            raise CheckError(f"{name} {kind} group of {liberty} has no {' or '.join(missing)}")
        clock, inverted = _single_pin(attributes[clock_key], f"{clock_key} of {name}")

        # Collect the asynchronous pins
        asynchronous = []
        for key in ("clear", "preset"):
            for pin in IDENTIFIER.findall(attributes.get(key, "")):
                if pin not in asynchronous:
                    asynchronous.append(pin)

        # Sort the pins
        inputs, outputs, roles = [], {}, {}
        for pin in PIN_GROUP.finditer(chunk):
            pin_attributes = _attributes(_group_body(chunk, pin.end() - 1, f"{name} pin {pin.group(1)}"))
            direction = pin_attributes.get("direction")
            if direction == "input":
                inputs.append(pin.group(1))
            elif direction == "output":
                outputs[pin.group(1)] = pin_attributes.get("function", "")
            if "nextstate_type" in pin_attributes:
                roles[pin.group(1)] = pin_attributes["nextstate_type"]

        cells[name] = StorageCell(
            name, kind, clock, inverted, attributes[data_key], state, tuple(asynchronous), tuple(inputs), outputs, roles
        )
    return cells


def _cell_counts(stat_path: Path) -> dict[str, int]:
    try:
        report = json.loads(stat_path.read_text())
        counts = report["design"]["num_cells_by_type"]
        return {str(name): int(count) for name, count in counts.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"cannot read the Yosys statistics in {stat_path}: {error}") from None


def _is_storage(name: str) -> bool:
    return name.startswith("$") and STORAGE_TYPE.search(name) is not None


def judge_mapping(
    before: dict[str, int],
    after: dict[str, int],
    library: set[str],
    warnings: list[str],
    target: str | None = None,
    noun: str = "flops",
) -> tuple[int, dict[str, int], dict[str, int], list[str]]:
    flops = sum(count for name, count in before.items() if _is_storage(name))
    if flops == 0:
        raise CheckError(f"synthesis left no {noun} to map")

    cells = {name: count for name, count in after.items() if name in library}
    leftover = {name: count for name, count in after.items() if name not in library}

    problems = []
    unmapped = sum(count for name, count in leftover.items() if _is_storage(name))
    if unmapped:
        problems.append(f"{unmapped} of {flops} {noun} left unmapped")
    if sum(cells.values()) != flops:
        problems.append(f"{sum(cells.values())} library cells for {flops} {noun}")
    if target is not None and cells.get(target, 0) != flops:
        problems.append(f"{cells.get(target, 0)} of {flops} {noun} placed on {target}")
    if leftover:
        listed = ", ".join(f"{name} x{count}" for name, count in sorted(leftover.items()))
        problems.append(f"cells outside the library left in the netlist: {listed}")
    problems.extend(f"Yosys: {line}" for line in warnings)
    return flops, cells, leftover, problems


def latch_design(path: Path, cell: StorageCell, inverted: bool | None = None) -> Path:
    # Take the enable polarity from the cell unless the caller forces one
    if inverted is None:
        inverted = cell.clock_inverted
    kind = f"$_DLATCH_{'N' if inverted else 'P'}N0_"
    level = "low" if inverted else "high"

    lines = [
        f"// Four latches open while gate is {level}, with an active-low reset",
        "",
        "module latch4 (",
        "    input  wire gate,",
        "    input  wire rst_n,",
        "    input  wire din,",
        "    output wire dout",
        ");",
        "",
        f"    wire [{STAGES - 1}:0] stage;",
        "",
    ]
    for index in range(STAGES):
        source = "din" if index == 0 else f"stage[{index - 1}]"
        lines.append(f"    \\{kind} stage{index} (.E(gate), .R(rst_n), .D({source}), .Q(stage[{index}]));")
    lines += ["", f"    assign dout = stage[{STAGES - 1}];", "", "endmodule", ""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def chain_design(path: Path, cell: StorageCell) -> Path:
    # Find the output of the first state variable
    output = next((pin for pin, function in cell.outputs.items() if function == cell.state), None)
    if output is None:
        raise CheckError(f"{cell.name} has no output pin with function {cell.state}")
    if "data" not in cell.roles.values():
        raise CheckError(f"{cell.name} has no pin with nextstate_type data")
    # Drive every asynchronous pin from its own port, because OpenSTA times no check on a pin tied
    # to a constant. Scan enable is tied low, so that D shifts and SCD only loads din.
    ports = ["clk", "din", *(pin.lower() for pin in cell.asynchronous)]

    lines = [
        f"// Four {cell.name} in a shift register, scan enable low",
        "",
        f"module chain4 ({', '.join(ports)}, dout);",
        *(f"    input {port};" for port in ports),
        "    output dout;",
        f"    wire [{STAGES - 1}:0] stage;",
        "",
    ]
    for index in range(STAGES):
        source = "din" if index == 0 else f"stage[{index - 1}]"
        connections = []
        for pin in cell.inputs:
            if pin == cell.clock:
                net = "clk"
            elif pin in cell.asynchronous:
                net = pin.lower()
            elif cell.roles.get(pin) == "data":
                net = source
            elif cell.roles.get(pin) == "scan_in":
                net = "din"
            elif cell.roles.get(pin) == "scan_enable":
                net = "1'b0"
            else:
                raise CheckError(f"{cell.name} pin {pin} has no role that the chain can connect")
            connections.append(f".{pin}({net})")
        for pin in cell.outputs:
            connections.append(f".{pin}(stage[{index}])" if pin == output else f".{pin}()")
        lines.append(f"    {cell.name} stage{index} ({', '.join(connections)});")
    lines += ["", f"    assign dout = stage[{STAGES - 1}];", "endmodule", ""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def map_design(
    lib_path: str | os.PathLike,
    out_dir: str | os.PathLike,
    cell: str | None = None,
    design: str | os.PathLike = DESIGN,
    top: str = "shift4",
) -> MapResult:
    liberty = _require_file(Path(lib_path), "Liberty file")
    _require_file(MAP_SCRIPT, "Yosys script")
    design = _require_file(Path(design), "design")
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{top}_mapped.v"
    log = out / "yosys_map.log"

    # Keep the other flop and latch cells out
    excluded = []
    noun = "flops"
    if cell is not None:
        storage = storage_cells(liberty)
        if cell not in storage:
            raise CheckError(f"{liberty} has no flop or latch cell {cell}")
        excluded = [name for name in storage if name != cell]
        noun = storage[cell].noun
    target = f"{cell} of {liberty.name}" if cell else liberty.name
    print(f"yosys: mapping {top} onto {target}, log {log}", flush=True)

    # Clear earlier outputs
    generic_stat = out / f"{top}_mapped_generic.json"
    mapped_stat = out / f"{top}_mapped_mapped.json"
    for stale in (netlist, generic_stat, mapped_stat, log):
        stale.unlink(missing_ok=True)

    # Run Yosys
    # A legalisation error means that the allowed cells cannot hold these flops, which the caller
    # judges as a failed mapping rather than as a tool that could not run.
    try:
        _run(
            ["yosys", "-c", str(MAP_SCRIPT)],
            log,
            {
                "YAGELIB_LIB": str(liberty),
                "YAGELIB_OUT": str(netlist),
                "YAGELIB_DESIGN": str(design),
                "YAGELIB_TOP": top,
                "YAGELIB_DONT_USE": " ".join(excluded),
            },
        )
    except CheckError as error:
        if log.is_file() and LEGALIZE_ERROR.search(log.read_text(errors="replace")):
            raise UnmappedError(str(error)) from None
        raise
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise CheckError(f"Yosys wrote no netlist at {netlist}")

    # Count and judge
    before = _cell_counts(generic_stat)
    after = _cell_counts(mapped_stat)
    library = _liberty_cells(liberty)
    warnings = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("Warning:")]
    flops, cells, leftover, problems = judge_mapping(before, after, library, warnings, cell, noun)

    return MapResult(liberty, netlist, log, flops, cells, leftover, problems)


def _sections(text: str, log: Path) -> dict[str, str]:
    parts = SECTION_LINE.split(text)
    sections = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise CheckError(f"sections {', '.join(missing)} missing from the OpenSTA report {log}")
    return sections


def sta_link(
    lib_path: str | os.PathLike,
    netlist_path: str | os.PathLike,
    out_dir: str | os.PathLike,
    top: str = "shift4",
    clock: str = "clk",
) -> StaResult:
    liberty = _require_file(Path(lib_path), "Liberty file")
    netlist = _require_file(Path(netlist_path), "netlist")
    _require_file(LINK_SCRIPT, "OpenSTA script")
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = out / "sta_link.log"
    print(f"sta: linking {netlist.name} with {liberty.name}, log {log}", flush=True)

    # Run OpenSTA
    text = _run(
        ["sta", "-no_init", "-no_splash", "-exit", str(LINK_SCRIPT)],
        log,
        {"YAGELIB_LIB": str(liberty), "YAGELIB_NETLIST": str(netlist), "YAGELIB_TOP": top, "YAGELIB_CLOCK": clock},
    )

    return judge_link(text, storage_cells(liberty), liberty, netlist, log)


def _read_asynchronous(section: str) -> tuple[dict[str, list[tuple[str, str, str]]], list[str]]:
    rows: dict[str, list[tuple[str, str, str]]] = {}
    unread = []
    kind = None
    for line in section.splitlines():
        if line.strip() in ASYNCHRONOUS_GROUPS:
            kind = ASYNCHRONOUS_GROUPS[line.strip()]
            rows.setdefault(kind, [])
            continue
        row = ENDPOINT_ROW.match(line)
        if row and kind is not None:
            rows[kind].append(row.groups())
        elif not TABLE_HEADER.match(line):
            unread.append(line)
    return rows, unread


def _read_pulses(section: str) -> tuple[list[tuple[str, str, str]], list[str]]:
    rows = []
    unread = []
    for line in section.splitlines():
        row = PULSE_ROW.match(line)
        if row:
            rows.append(row.groups())
        elif not TABLE_HEADER.match(line):
            unread.append(line)
    return rows, unread


def _by_instance(rows) -> dict[str, set[str]]:
    found: dict[str, set[str]] = {}
    for instance, pin, _ in rows:
        found.setdefault(instance, set()).add(pin)
    return found


def _missing(instances: list[str], total: int, what: str) -> str:
    return f"{len(instances)} of {total} instances have no {what}: {' '.join(instances)}"


def judge_link(
    text: str, cells: dict[str, StorageCell], liberty: Path, netlist: Path, log: Path
) -> StaResult:
    sections = _sections(text, log)
    instances = dict(INSTANCE_LINE.findall(sections["instances"]))
    if not instances:
        raise CheckError(f"OpenSTA listed no instances, see {log}")
    messages = [match.group(0).strip() for match in MESSAGE_LINE.finditer(text)]
    problems = [f"OpenSTA: {line}" for line in messages]

    # Read both tables
    asynchronous, unread = _read_asynchronous(sections["asynchronous checks"])
    pulses, unread_pulses = _read_pulses(sections["pulse width checks"])
    problems += [f"OpenSTA line not understood in the asynchronous checks: {line!r}" for line in unread]
    problems += [f"OpenSTA line not understood in the pulse width checks: {line!r}" for line in unread_pulses]
    for header, kind in ASYNCHRONOUS_GROUPS.items():
        if kind not in asynchronous:
            problems.append(f"OpenSTA reported no {kind} checks ({header} is missing)")

    # Check every row against its instance
    for kind in ("recovery", "removal"):
        for instance, pin, reference in asynchronous.get(kind, []):
            if instance not in instances:
                problems.append(f"OpenSTA reported a {kind} check on {instance}/{pin}, which is no listed instance")
            elif reference != instances[instance]:
                problems.append(f"{kind} check on {instance}/{pin} names {reference}, not {instances[instance]}")
    recovery = _by_instance(asynchronous.get("recovery", []))
    removal = _by_instance(asynchronous.get("removal", []))
    pulse_high = _by_instance(row for row in pulses if row[2] == "high")
    pulse_low = _by_instance(row for row in pulses if row[2] == "low")

    # Ask every instance for the checks of its own cell
    missing: dict[str, list[str]] = {}
    for instance, reference in instances.items():
        cell = cells.get(reference)
        if cell is None:
            problems.append(f"{instance} is a {reference}, which is no flop or latch of {liberty.name}")
            continue
        for pin in cell.asynchronous:
            for kind, found in (("recovery", recovery), ("removal", removal)):
                if pin not in found.get(instance, set()):
                    missing.setdefault(f"{kind} check on {pin}", []).append(instance)
        for level in cell.pulse_levels:
            found = pulse_high if level == "high" else pulse_low
            if cell.clock not in found.get(instance, set()):
                missing.setdefault(f"{level} pulse width check on {cell.clock}", []).append(instance)
    problems += [_missing(names, len(instances), what) for what, names in missing.items()]

    return StaResult(
        liberty, netlist, log, instances, recovery, removal, pulse_high, pulse_low, messages, problems
    )


def check_cell(liberty: Path, cell: StorageCell, out: Path) -> CellResult:
    # Link a structural chain where dfflibmap cannot map
    if not cell.mappable:
        reason = f"its next_state {cell.next_state} is no single pin, which dfflibmap requires"
        print(f"check: {cell.name}: Yosys mapping is not possible, because {reason}", flush=True)
        netlist = chain_design(out / "chain4.v", cell)
        mapping = MapResult(
            liberty, netlist, None, STAGES, {cell.name: STAGES}, {}, mapped_by_yosys=False, reason=reason
        )
        top, clock = "chain4", "clk"

    # Map onto this cell alone
    else:
        if cell.is_latch:
            design, top, clock = latch_design(out / "latch4.v", cell), "latch4", "gate"
        else:
            design, top, clock = DESIGN, "shift4", "clk"
        mapping = map_design(liberty, out, cell.name, design, top)
        if not mapping.passed:
            return CellResult(cell.name, mapping, None, list(mapping.problems), cell)

    # Link the netlist
    link = sta_link(liberty, mapping.netlist, out, top, clock)
    problems = list(link.problems)
    others = sorted({name for name in link.instances.values() if name != cell.name})
    if others:
        problems.append(f"OpenSTA linked {' '.join(others)} instead of {cell.name}")
    if len(link.instances) != mapping.flops:
        problems.append(f"OpenSTA linked {len(link.instances)} instances for {mapping.flops} {cell.noun}")
    return CellResult(cell.name, mapping, link, problems, cell)


def check_library(lib_path: str | os.PathLike, out_dir: str | os.PathLike) -> dict[str, CellResult]:
    liberty = _require_file(Path(lib_path), "Liberty file")
    cells = storage_cells(liberty)
    if not cells:
        raise CheckError(f"no cell with an ff group or latch group in {liberty}")
    print(f"check: flop and latch cells of {liberty.name}: {' '.join(cells)}", flush=True)

    # Check each cell, and keep going past one that cannot be checked
    results = {}
    for name, cell in cells.items():
        try:
            results[name] = check_cell(liberty, cell, Path(out_dir) / name)
        except CheckError as error:
            results[name] = CellResult(name, None, None, [str(error)], cell)
        status = "pass" if results[name].passed else "FAIL"
        print(f"check: {status} {name}: {results[name].summary}", flush=True)
    return results
