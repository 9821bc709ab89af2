# CharLib as a peer characteriser

import json
import math
import re
import shutil
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .kit import cell_area
from .netlist import subcircuit

LAUNCHER = Path(__file__).with_name("charlib_launcher.py")
SHARED_LIBRARY = "/usr/local/lib/libngspice.so"
SUPPLIES = ("VDD", "VSS")


class PeerError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    """One kind of arc as the report counts it: a timing group of a pin and its tables."""

    name: str
    pin: str
    timing_type: str
    tables: tuple
    attributes: tuple = ()


def arc_kinds(cell):
    """The kinds of arc that either characteriser or the kit writes for a flop with one
    asynchronous pin."""
    if cell.is_latch or len(cell.asynchronous) != 1 or cell.scan:
        raise PeerError(f"{cell.name}: the peer step takes flops with one asynchronous pin and no scan path")
    clock = cell.clock["pin"]
    edge = cell.clock["edge"]
    reset = cell.asynchronous[0]
    release = "rise" if reset.active == "low" else "fall"
    asserted = "fall" if reset.active == "low" else "rise"
    return (
        Kind("clock-to-Q delay", cell.output, f"{edge}_edge", ("cell_rise", "cell_fall")),
        Kind("clock-to-Q transition", cell.output, f"{edge}_edge", ("rise_transition", "fall_transition")),
        Kind("setup", cell.data, f"setup_{edge}", ("rise_constraint", "fall_constraint")),
        Kind("hold", cell.data, f"hold_{edge}", ("rise_constraint", "fall_constraint")),
        Kind("recovery", reset.pin, f"recovery_{edge}", (f"{release}_constraint",)),
        Kind("removal", reset.pin, f"removal_{edge}", (f"{release}_constraint",)),
        Kind("clock pulse width", clock, "min_pulse_width", ("rise_constraint", "fall_constraint"),
             ("min_pulse_width_high", "min_pulse_width_low")),
        Kind(f"{reset.pin} pulse width", reset.pin, "min_pulse_width", (f"{asserted}_constraint",),
             ("min_pulse_width_low",) if reset.active == "low" else ("min_pulse_width_high",)),
    )


# Configuration

def _unit(text, what):
    match = re.fullmatch(r"\s*1\s*([a-zA-Z]+)\s*", str(text))
    if not match:
        raise PeerError(f"the kit's {what} {text!r} is not one of a unit")
    return match.group(1)


def functions(cell):
    """CharLib's function line, each output loading the next state or its inverse."""
    state = cell.ff.get("state", [])
    if len(state) != 2 or "next_state" not in cell.ff:
        raise PeerError(f"{cell.name} has no flop state pair and next state")
    terms = []
    for pin, function in cell.functions.items():
        if function == state[0]:
            terms.append(f"{pin}<={cell.ff['next_state']}")
        elif function == state[1]:
            terms.append(f"{pin}<=!{cell.ff['next_state']}")
        else:
            raise PeerError(f"{cell.name}: output {pin} is neither state of the flop")
    return " ".join(terms)


def configuration(kit, corner, header, cell, netlist_path, slews, loads):
    """CharLib's settings and cell entry, with the corner, thresholds and slews that yagelib uses."""
    if header.input_threshold_rise != header.output_threshold_rise or \
            header.input_threshold_fall != header.output_threshold_fall:
        raise PeerError("CharLib takes one threshold for inputs and outputs, and the kit's header has two")
    if header.slew_lower_rise != header.slew_lower_fall or header.slew_upper_rise != header.slew_upper_fall:
        raise PeerError("CharLib takes one pair of slew thresholds, and the kit's rise and fall pairs differ")
    missing = [pin for pin in SUPPLIES if pin not in cell.ports]
    if missing:
        raise PeerError(f"{cell.name} has no supply port {', '.join(missing)}")
    load_value, load_unit = header.capacitive_load_unit
    if load_value != 1.0:
        raise PeerError(f"the kit's load unit {load_value} {load_unit} is not one of a unit")

    reset = cell.asynchronous[0]
    library_header = {
        "input_threshold_pct_rise": header.input_threshold_rise,
        "input_threshold_pct_fall": header.input_threshold_fall,
        "output_threshold_pct_rise": header.output_threshold_rise,
        "output_threshold_pct_fall": header.output_threshold_fall,
        "slew_lower_threshold_pct_rise": header.slew_lower_rise,
        "slew_lower_threshold_pct_fall": header.slew_lower_fall,
        "slew_upper_threshold_pct_rise": header.slew_upper_rise,
        "slew_upper_threshold_pct_fall": header.slew_upper_fall,
        "nom_process": header.nom_process,
        "nom_voltage": header.nom_voltage,
        "nom_temperature": header.nom_temperature,
    }
    settings = {
        "lib_name": "charlib_" + corner.library_name.removeprefix("yagelib_"),
        "results_dir": "results",
        "units": {
            "time": _unit(header.time_unit, "time unit"),
            "voltage": _unit(header.voltage_unit, "voltage unit"),
            "current": _unit(header.current_unit, "current unit"),
            "capacitive_load": load_unit,
            "leakage_power": _unit(header.leakage_power_unit, "leakage power unit"),
            "pulling_resistance": _unit(header.pulling_resistance_unit, "pulling resistance unit"),
        },
        "named_nodes": {"vdd": {"name": "VDD", "voltage": header.voltage}, "vss": {"name": "VSS", "voltage": 0.0}},
        "logic_thresholds": {
            "low": header.slew_lower_rise / 100.0,
            "high": header.slew_upper_rise / 100.0,
            "low_to_high": header.output_threshold_rise / 100.0,
            "high_to_low": header.output_threshold_fall / 100.0,
        },
        "temperature": header.temperature,
        **library_header,
    }
    entry = {
        "netlist": str(Path(netlist_path).resolve()),
        "models": [f"{kit.model_library} {corner.section}"],
        "area": cell_area(kit, cell.name),
        "inputs": [cell.data],
        "outputs": list(cell.functions),
        "functions": functions(cell),
        "clock": f"{'posedge' if cell.clock['edge'] == 'rising' else 'negedge'} {cell.clock['pin']}",
        "reset": f"{'negedge' if reset.active == 'low' else 'posedge'} {reset.pin}",
        "slews": list(slews),
        "loads": list(loads),
        "clock_slew": min(slews),
    }
    return {"settings": settings, "cells": {cell.name: entry}}


def write_configuration(kit, corner, header, cell, slews, loads, folder):
    """The cell's netlist, .spiceinit and CharLib configuration in a folder of its own. The file is
    JSON, which CharLib's YAML reader takes as it is."""
    folder = Path(folder)
    (folder / "config").mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{cell.name}.sp"
    netlist_path.write_text(subcircuit(kit, cell.name))

    # load the kit's OSDI models, one ngspice thread a run
    (folder / ".spiceinit").write_text(kit.expanded_spiceinit() + "\nset num_threads=1\n")

    text = json.dumps(configuration(kit, corner, header, cell, netlist_path, slews, loads), indent=1) + "\n"
    path = folder / "config" / "charlib.yml"
    path.write_text(text)
    return path


# Liberty tables

def _name(value):
    return None if value is None else str(value).strip('"')


def _floats(group, name, where):
    try:
        return [float(number) for row in group.get_array(name) for number in row]
    except (ValueError, TypeError, AttributeError, KeyError, IndexError):
        raise PeerError(f"{where}: {name} does not parse") from None


def _key(value):
    return round(value, 6)


def table_points(table, where):
    """Values of one table by point, as (index_1, index_2) or (index_1,)."""
    first = _floats(table, "index_1", where)
    values = _floats(table, "values", where)
    if table.get("index_2") is not None:
        second = _floats(table, "index_2", where)
        points = [(_key(one), _key(two)) for one in first for two in second]
    else:
        points = [(_key(one),) for one in first]
    if not points or len(values) != len(points):
        raise PeerError(f"{where}: {len(values)} values for {len(points)} index points")
    if not all(math.isfinite(value) for value in values):
        raise PeerError(f"{where}: a value is not finite")
    return dict(zip(points, values))


def read_tables(text, cell_name, kinds, where):
    """The unconditional tables of every kind of arc that a Liberty text holds for a cell, as
    {kind name: {table name: {point: value}}}. A kind without a group is left out. A fixed pulse
    attribute of a pin stands as a table of one value at the point ()."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise PeerError(f"{where} does not parse: {str(error).splitlines()[0] if str(error) else error}") from None
    cells = [group for group in library.get_groups("cell") if (_name(group.args[0]) or "").lower() == cell_name.lower()]
    if len(cells) != 1:
        raise PeerError(f"{where} holds {len(cells)} cells named {cell_name}")
    found = {}
    for kind in kinds:
        pins = [pin for pin in cells[0].get_groups("pin") if _name(pin.args[0]) == kind.pin]
        if len(pins) > 1:
            raise PeerError(f"{where}: {cell_name} has {len(pins)} pins {kind.pin}")
        if not pins:
            continue
        pin = pins[0]
        groups = [group for group in pin.get_groups("timing")
                  if _name(group.get("timing_type")) == kind.timing_type and group.get("when") is None]
        if len(groups) > 1:
            raise PeerError(f"{where}: {cell_name} pin {kind.pin} has {len(groups)} {kind.timing_type} groups without when")
        tables = {}
        if groups:
            for name in kind.tables:
                place = f"{where}: {cell_name} {kind.name} {name}"
                found_tables = groups[0].get_groups(name)
                if len(found_tables) != 1:
                    raise PeerError(f"{place}: the {kind.timing_type} group holds {len(found_tables)} such tables")
                tables[name] = table_points(found_tables[0], place)
        for attribute, name in zip(kind.attributes, kind.tables):
            if pin.get(attribute) is None:
                continue
            try:
                value = float(pin[attribute])
            except (TypeError, ValueError):
                raise PeerError(f"{where}: {cell_name} pin {kind.pin} {attribute} is not a number") from None
            if not math.isfinite(value):
                raise PeerError(f"{where}: {cell_name} pin {kind.pin} {attribute} is not finite")
            tables.setdefault(name, {})[()] = value
        if tables:
            found[kind.name] = tables
    return found


# Comparison with the kit

def median_and_worst(errors):
    """Median of the sizes of the errors, and the error of largest size with its sign."""
    if not errors:
        raise PeerError("no error to summarise")
    sizes = [abs(error) for error in errors]
    worst = max(errors, key=abs)
    return statistics.median(sizes), worst


def compare(own, kit, kind_name, clock_slew=None):
    """Errors (ns) of one characteriser's tables of a kind against the kit's, at every point of the
    kit's tables. A point of a constraint table is (constrained slew, related slew). CharLib's
    constraint tables hold (data slew, load) at its one clock slew, so each of its values at a data
    slew is held to the kit's value at that data slew and the clock slew. A single pulse value is
    held to every point of the kit's table."""
    errors = []
    for name, values in own.items():
        if name not in kit:
            raise PeerError(f"{kind_name}: the kit has no {name} table")
        reference = kit[name]
        if () in values:
            errors += [values[()] - value for value in reference.values()]
            continue
        if clock_slew is not None:
            for point, value in values.items():
                kit_point = (point[0], _key(clock_slew))
                if kit_point in reference:
                    errors.append(value - reference[kit_point])
            continue
        for point, value in reference.items():
            if point not in values:
                raise PeerError(f"{kind_name} {name}: no value at the kit's point {point}")
            errors.append(values[point] - value)
    if not errors:
        raise PeerError(f"{kind_name}: no point in common with the kit's tables")
    return errors


def value_count(tables):
    return sum(len(values) for values in tables.values())


# Runs

def environment(kit):
    env = kit.environment()
    env.update({"NGSPICE_LIBRARY_PATH": SHARED_LIBRARY, "OMP_NUM_THREADS": "1", "MPLBACKEND": "Agg"})
    return env


def printed(log_text, stderr, lines=12):
    """What CharLib printed before it stopped: its last step, the distinct lines that ngspice wrote
    to stderr through PySpice, which PySpice's log shows as errors, and the exception that ended it."""
    rows = [row.rstrip() for row in re.sub(r"\x1b\[[0-9;]*m", "", log_text).splitlines() if row.strip()]
    steps = [row for row in rows if row.startswith("Running ")]
    ending = [row for row in rows if re.match(r"^[A-Za-z_.]+(Error|Exception)\b", row)]
    notes = [f"ngspice stderr ({count} {'time' if count == 1 else 'times'}): {message}"
             for message, count in stderr.items()]
    kept = steps[-1:] + notes[:lines] + ending[-1:]
    return kept or rows[-lines:]


def run_attempt(python, folder, plain, env, log=print):
    """One run of CharLib through the launcher in the cell's folder. Returns the launcher's
    summary, the log and the Liberty file, or None for the file where CharLib wrote none."""
    folder = Path(folder)
    shutil.rmtree(folder / "results", ignore_errors=True)
    mode = "plain" if plain else "notes"
    summary_path = folder / f"summary_{mode}.json"
    log_path = folder / f"charlib_{mode}.log"
    summary_path.unlink(missing_ok=True)
    command = [str(python), "-P", str(LAUNCHER), "config", summary_path.name] + (["--plain"] if plain else [])
    log(f"  {mode}: {' '.join(command)} in {folder}")
    with open(log_path, "w") as handle:
        completed = subprocess.run(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    try:
        summary = json.loads(summary_path.read_text())
    except (OSError, ValueError):
        summary = {"failure": f"the launcher exited with {completed.returncode} and wrote no summary"}
    libraries = sorted((folder / "results").glob("*.lib"))
    library = libraries[0] if completed.returncode == 0 and len(libraries) == 1 else None
    if completed.returncode == 0 and library is None:
        summary["failure"] = f"CharLib finished and wrote {len(libraries)} Liberty files"
    summary.update({"mode": mode, "exit": completed.returncode, "printed": printed(text, summary.get("stderr", {})),
                    "log": str(log_path),
                    "library": str(library) if library else None})
    return summary


# yagelib's side

def yagelib_costs(results, cell_name, kind_of_arc):
    """Runs and values of each kind of arc of a cell in a yagelib results file. A value is a point
    of the arc's unconditional table, which holds the worst of its states, so its runs are those of
    every state at that point."""
    costs = {}
    for point in results["points"]:
        if point["cell"] != cell_name:
            continue
        kind = kind_of_arc(point["arc"])
        runs, points = costs.get(kind, (0, set()))
        costs[kind] = (runs + int(point["runs"]), points | {(point["arc"], tuple(point["point"]))})
    return {kind: (runs, len(points)) for kind, (runs, points) in costs.items()}


def library_run(text):
    match = re.search(r"\brun ([0-9a-f]+\+?-[0-9a-zA-Z]+)", text)
    return match.group(1) if match else None


def check_tools(folder):
    python = Path(folder) / "venv" / "bin" / "python"
    if not python.is_file():
        raise PeerError(f"CharLib's environment {python.parent.parent} is missing: "
                        f"python3 -m venv {python.parent.parent} && {python.parent}/pip install charlib==1.0.0 PySpice")
    if not Path(SHARED_LIBRARY).is_file():
        raise PeerError(f"the ngspice shared library {SHARED_LIBRARY} is missing")

    # keep the venv's own link, which resolve() would follow to the base interpreter
    return python.absolute()


def versions(python):
    script = ("import importlib.metadata as m\n"
              "print(' '.join(f'{n}={m.version(n)}' for n in ('charlib', 'PySpice', 'numpy')))")
    try:
        result = subprocess.run([str(python), "-P", "-c", script], capture_output=True, text=True)
    except OSError as error:
        raise PeerError(f"cannot start {python}: {error.strerror}") from None
    if result.returncode != 0:
        raise PeerError(f"{python} cannot name the versions of charlib, PySpice and numpy: {result.stderr.strip()}")
    return dict(pair.split("=", 1) for pair in result.stdout.split())

