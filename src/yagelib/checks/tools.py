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

# Both runs take well under a second, so this only stops a hung tool.
TIME_LIMIT_S = 120

STORAGE_TYPE = re.compile(r"dff|dlatch|_sr_", re.IGNORECASE)
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z_][A-Za-z0-9_]*)\"?\s*\)", re.MULTILINE)
FLOP_GROUP = re.compile(r"^\s*ff\s*\(", re.MULTILINE)
LEGALIZE_ERROR = re.compile(r"^ERROR: .* cannot be legalized", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(ERROR|Error)\b.*$", re.MULTILINE)
MESSAGE_LINE = re.compile(r"^\s*(Warning|Error)\b.*$", re.MULTILINE)
ASYNC_ENDPOINT = re.compile(r"^Endpoint: (\S+) \((recovery|removal) check against", re.MULTILINE)
PULSE_CHECK = re.compile(
    r"^Pin: (\S+)/\S+\nCheck: sequential_clock_pulse_width\n(?:(?!\nPin: ).)*?required pulse width \((high|low)\)",
    re.MULTILINE | re.DOTALL,
)
INSTANCE_LINE = re.compile(r"^instance (\S+) (\S+)$", re.MULTILINE)
SECTION_LINE = re.compile(r"^== (.+)\n", re.MULTILINE)
SECTIONS = ("check types", "asynchronous checks", "instances", "end")


class CheckError(RuntimeError):
    """A check that could not run or could not be read"""


class UnmappedError(CheckError):
    """Yosys found no way to place the flops on the allowed cells"""


@dataclass
class MapResult:
    liberty: Path
    netlist: Path
    log: Path
    flops: int
    cells: dict[str, int]
    leftover: dict[str, int]
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems


@dataclass
class StaResult:
    liberty: Path
    netlist: Path
    log: Path
    instances: dict[str, str]
    recovery: set[str]
    removal: set[str]
    pulse_high: set[str]
    pulse_low: set[str]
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

    @property
    def passed(self) -> bool:
        return not self.problems


def _require_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise CheckError(f"{what} {path} does not exist")
    return path.resolve()


def _run(command: list[str], log: Path, variables: dict[str, str]) -> str:
    tool = command[0]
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
            timeout=TIME_LIMIT_S,
        )
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise CheckError(f"{tool} timed out after {TIME_LIMIT_S} s, see {log}") from None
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
) -> tuple[int, dict[str, int], dict[str, int], list[str]]:
    flops = sum(count for name, count in before.items() if _is_storage(name))
    if flops == 0:
        raise CheckError("synthesis of shift4 left no flops to map")

    cells = {name: count for name, count in after.items() if name in library}
    leftover = {name: count for name, count in after.items() if name not in library}

    problems = []
    unmapped = sum(count for name, count in leftover.items() if _is_storage(name))
    if unmapped:
        problems.append(f"{unmapped} of {flops} flops left unmapped")
    if sum(cells.values()) != flops:
        problems.append(f"{sum(cells.values())} library cells for {flops} flops")
    if target is not None and cells.get(target, 0) != flops:
        problems.append(f"{cells.get(target, 0)} of {flops} flops placed on {target}")
    if leftover:
        listed = ", ".join(f"{name} x{count}" for name, count in sorted(leftover.items()))
        problems.append(f"cells outside the library left in the netlist: {listed}")
    problems.extend(f"Yosys: {line}" for line in warnings)
    return flops, cells, leftover, problems


def map_design(
    lib_path: str | os.PathLike, out_dir: str | os.PathLike, cell: str | None = None
) -> MapResult:
    liberty = _require_file(Path(lib_path), "Liberty file")
    _require_file(MAP_SCRIPT, "Yosys script")
    _require_file(DESIGN, "design")
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "shift4_mapped.v"
    log = out / "yosys_map.log"

    # Keep the other flop cells out
    excluded = []
    if cell is not None:
        flops = flop_cells(liberty)
        if cell not in flops:
            raise CheckError(f"{liberty} has no flop cell {cell}")
        excluded = [name for name in flops if name != cell]
    target = f"{cell} of {liberty.name}" if cell else liberty.name
    print(f"yosys: mapping shift4 onto {target}, log {log}", flush=True)

    # Clear earlier outputs
    generic_stat = out / "shift4_mapped_generic.json"
    mapped_stat = out / "shift4_mapped_mapped.json"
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
                "YAGELIB_DESIGN": str(DESIGN),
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
    flops, cells, leftover, problems = judge_mapping(before, after, library, warnings, cell)

    return MapResult(liberty, netlist, log, flops, cells, leftover, problems)


def _sections(text: str, log: Path) -> dict[str, str]:
    parts = SECTION_LINE.split(text)
    sections = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise CheckError(f"sections {', '.join(missing)} missing from the OpenSTA report {log}")
    return sections


def sta_link(
    lib_path: str | os.PathLike, netlist_path: str | os.PathLike, out_dir: str | os.PathLike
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
        {"YAGELIB_LIB": str(liberty), "YAGELIB_NETLIST": str(netlist)},
    )

    return judge_link(text, liberty, netlist, log)


def judge_link(text: str, liberty: Path, netlist: Path, log: Path) -> StaResult:
    sections = _sections(text, log)
    check_types = sections["check types"]
    asynchronous = sections["asynchronous checks"]
    instances = dict(INSTANCE_LINE.findall(sections["instances"]))
    if not instances:
        raise CheckError(f"OpenSTA listed no instances of shift4, see {log}")

    # Collect checks per flop
    recovery = {name for name, kind in ASYNC_ENDPOINT.findall(asynchronous) if kind == "recovery"}
    removal = {name for name, kind in ASYNC_ENDPOINT.findall(asynchronous) if kind == "removal"}
    pulse_high = {name for name, level in PULSE_CHECK.findall(check_types) if level == "high"}
    pulse_low = {name for name, level in PULSE_CHECK.findall(check_types) if level == "low"}
    messages = [match.group(0).strip() for match in MESSAGE_LINE.finditer(text)]

    # Judge the report
    problems = [f"OpenSTA: {line}" for line in messages]
    for kind in ("recovery check", "removal check", "sequential_clock_pulse_width"):
        if kind not in check_types:
            problems.append(f"report_check_types shows no {kind}")
    for kind, found in (
        ("recovery", recovery),
        ("removal", removal),
        ("high pulse width", pulse_high),
        ("low pulse width", pulse_low),
    ):
        missing = sorted(set(instances) - found)
        if missing:
            problems.append(f"{len(missing)} of {len(instances)} flops have no {kind} check: {' '.join(missing)}")

    return StaResult(
        liberty, netlist, log, instances, recovery, removal, pulse_high, pulse_low, messages, problems
    )


def check_library(lib_path: str | os.PathLike, out_dir: str | os.PathLike) -> dict[str, CellResult]:
    liberty = _require_file(Path(lib_path), "Liberty file")
    cells = flop_cells(liberty)
    if not cells:
        raise CheckError(f"no cell with an ff group in {liberty}")
    print(f"check: flop cells of {liberty.name}: {' '.join(cells)}", flush=True)

    results = {}
    for cell in cells:
        out = Path(out_dir) / cell

        # Map onto this cell alone
        try:
            mapping = map_design(liberty, out, cell)
        except UnmappedError as error:
            results[cell] = CellResult(cell, None, None, [str(error)])
            continue
        if not mapping.passed:
            results[cell] = CellResult(cell, mapping, None, list(mapping.problems))
            continue

        # Link the netlist
        link = sta_link(liberty, mapping.netlist, out)
        problems = list(link.problems)
        others = sorted({name for name in link.instances.values() if name != cell})
        if others:
            problems.append(f"OpenSTA linked {' '.join(others)} instead of {cell}")
        results[cell] = CellResult(cell, mapping, link, problems)
    return results
