# yagelib command line

import argparse
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from . import arcs as arcmodule
from . import characterise, liberty, netlist, spice
from .cells import CellError, load_cell
from .arcs import MeasurementError
from .ageing import AgeingError
from .ageing_report import AgeingReportError
from .refine import RefineError, add_meets
from .stress import StressError
from .report import ReportError
from .kit import CORNERS, KitError, cell_area, find_kit, ngspice_version, read_header
from .peer import PeerError
from .surrogate_flow import FlowError

BUILD = Path("build")
AGEING = "config/ageing.toml"

# The STA design's pins see the smallest slew of the index
AGE_SLEW = 0.0186


class ConfigError(Exception):
    pass


def load_config(path):
    try:
        text = Path(path).read_text()
        config = tomllib.loads(text)
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} is garbled: {error}") from None
    for key in ("corner", "conditions", "cells"):
        if key not in config:
            raise ConfigError(f"{path} has no {key}")
    if config["corner"] not in CORNERS:
        raise ConfigError(f"{path}: unknown corner {config['corner']}")
    conditions = config["conditions"]
    if (not isinstance(conditions, list) or not conditions or conditions[0] != "fresh"
            or len(set(conditions)) != len(conditions)):
        raise ConfigError(f"{path}: conditions must start with fresh and name each condition once")
    if len(conditions) > 1:
        unknown = [name for name in conditions[1:] if name not in ageing_conditions(config, path)]
        if unknown:
            raise ConfigError(f"{path}: {', '.join(unknown)} is not a condition of {config.get('ageing', AGEING)}")
    return config, hashlib.sha256(text.encode()).hexdigest()[:8]


def ageing_conditions(config, path="the configuration"):
    """Every condition of the ageing file that a configuration names, as {name: Condition}."""
    from .ageing import read_conditions

    try:
        return read_conditions(config.get("ageing", AGEING))
    except AgeingError as error:
        raise ConfigError(f"{path}: {error}") from None


def results_path(corner, condition):
    return BUILD / "results" / f"{corner.name}_{condition}.json"


def library_path(corner, condition):
    return BUILD / "lib" / f"{corner.library_name}_{condition}.lib"


def condition_netlists(kit, corner, header, cells, config):
    """The netlists of every condition of a configuration, {condition: {cell: path}}, and the stress
    data of each cell where a condition is aged."""
    from .ageing import aged_netlists

    fresh = {cell.name: netlist.write_fresh(kit, cell.name, corner, BUILD) for cell in cells}
    aged = config["conditions"][1:]
    if not aged:
        return {"fresh": fresh}, {}
    known = ageing_conditions(config)
    netlists, stress_data = aged_netlists(kit, corner, header, cells, {name: known[name] for name in aged}, BUILD, fresh)
    return {"fresh": fresh, **netlists}, stress_data


def run_identifier(config_hash):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "nocommit", ""
    return f"{commit}{'+' if dirty else ''}-{config_hash}"


def command_run(arguments):
    config, config_hash = load_config(arguments.config)
    run = run_identifier(config_hash)
    print(f"run {run}: corner {config['corner']}, conditions {', '.join(config['conditions'])}, "
          f"cells {', '.join(config['cells'])}")
    if arguments.refine and len(config["conditions"]) > 1:
        raise ConfigError(f"{arguments.config}: an index is refined fresh only, and this configuration names aged conditions")

    kit = find_kit()
    corner = CORNERS[config["corner"]]
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    netlists, stress_data = condition_netlists(kit, corner, header, cells, config)

    # characterise fresh
    runner = spice.Runner(kit, BUILD, arguments.workers)
    cache = spice.Cache(BUILD / "cache")
    measurer = characterise.Characteriser(kit, corner, header, runner, cache, netlists["fresh"])
    refinement = {}
    if arguments.refine:
        tasks, refinement = refine_index(measurer, cells, header, run)
    else:
        tasks = characterise.characterise_cells(measurer, cells, header)
    rows = characterise.records(tasks)
    if refinement:
        index = {cell: {arc: entry["axes"] for arc, entry in arcs.items()} for cell, arcs in refinement.items()}
    else:
        index = {cell.name: {arc.name: characterise.axes(header, arc, cell) for arc in arcmodule.cell_arcs(cell)}
                 for cell in cells}
    results = {"run": run, "config": str(arguments.config), "corner": corner.name, "condition": "fresh", "runs": runner.runs,
               "run_seconds": runner.seconds, "cache_hits": measurer.hits, "index": index, "refinement": refinement,
               "points": rows}
    characterise.save(results, results_path(corner, "fresh"))
    failed = [row for row in rows if row["error"]]
    print(f"fresh: {len(rows) - len(failed)} points measured, {len(failed)} failed")

    # characterise each aged condition on its own netlists, each point predicted from the condition before
    measured = ["fresh"] if config.get("surrogate") else config["conditions"]
    if len(measured) < len(config["conditions"]):
        print(f"{', '.join(config['conditions'][1:])}: written from the surrogate by yagelib write after yagelib fit "
              "and yagelib check unseen")
    for before, name in zip(measured, measured[1:]):
        runs, seconds = runner.runs, runner.seconds
        measurer = characterise.Characteriser(kit, corner, header, runner, cache, netlists[name])
        tasks = characterise.characterise_cells(measurer, cells, header, prior=characterise.values_of(rows))

        # add each pulse table's own meets with its ramp
        meets, tasks = add_meets(measurer, cells, header, tasks)
        aged_index = {}
        for (cell_name, arc_name), refinement in sorted(meets.items()):
            axes = [[round(value, 6) for value in axis] for axis in refinement.axes]
            aged_index.setdefault(cell_name, {})[arc_name] = axes
            for _, slew in refinement.added:
                print(f"{name}: {cell_name} {arc_name} meets its ramp at {slew:g} ns, added to its index")
        rows = characterise.records(tasks)
        shifts = {cell: {group["name"]: group["shift_mv"][name] for group in data["groups"]}
                  for cell, data in stress_data.items()}
        characterise.save({"run": run, "config": str(arguments.config), "corner": corner.name, "condition": name,
                           "predicted_from": before, "runs": runner.runs - runs,
                           "run_seconds": runner.seconds - seconds, "cache_hits": measurer.hits, "index": aged_index,
                           "shifts_mv": shifts, "points": rows}, results_path(corner, name))
        failed = [row for row in rows if row["error"]]
        print(f"{name}: {len(rows) - len(failed)} points measured, {len(failed)} failed")
    status = 0
    for name in measured:
        status |= write_libraries(config, kit, header, cells, condition=name)
    return status


def refine_index(measurer, cells, header, run):
    """Characterise at the kit's index, refine it, and write each cell's index for its description."""
    from .refine import refine_cells

    # Arcs with an index in the description keep it. The others start from the kit's index.
    keep = {(cell.name, arc): axes for cell in cells for arc, axes in cell.index.items()}
    initial = characterise.characterise_cells(measurer, cells, header)
    refinements, tasks = refine_cells(measurer, cells, header, initial, keep=keep)
    summary = {}
    folder = BUILD / "index"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        lines = [f"# Slew index of each arc (ns), refined by run {run} where not kept", "[index]"]
        for arc in arcmodule.cell_arcs(cell):
            refinement = refinements[(cell.name, arc.name)]
            axes = [[round(value, 6) for value in axis] for axis in refinement.axes]
            lines.append(f"{arc.name} = {json.dumps(axes)}" + ("  # kept" if refinement.kept else ""))
            summary.setdefault(cell.name, {})[arc.name] = {"axes": axes, "residual": refinement.residual,
                                                           "checked": refinement.checked, "kept": refinement.kept}
            if refinement.kept:
                print(f"{cell.name} {arc.name}: {' x '.join(str(len(axis)) for axis in axes)} values kept from the description")
                continue
            print(f"{cell.name} {arc.name}: {' x '.join(str(len(axis)) for axis in axes)} values, "
                  f"{refinement.checked} midpoint values checked, residual {refinement.residual * 1e3:.2f} ps")
        (folder / f"{cell.name}.toml").write_text("\n".join(lines) + "\n")
        print(f"wrote {folder / cell.name}.toml, to be committed in the cell's description")
    return tasks, summary


def write_libraries(config, kit, header, cells, leave_out=(), condition="fresh"):
    corner = CORNERS[config["corner"]]
    source = results_path(corner, condition)
    try:
        results = json.loads(source.read_text())
        rows, run = results["points"], results["run"]
        if results["condition"] != condition:
            raise ValueError(f"it holds the condition {results['condition']}")
    except (OSError, ValueError, KeyError) as error:
        raise ConfigError(f"cannot read results {source}: {error}") from None
    areas = {cell.name: cell_area(kit, cell.name) for cell in cells}
    cell_arcs = [(cell, [arc for arc in arcmodule.cell_arcs(cell) if (cell.name, arc.name) not in leave_out])
                 for cell in cells]
    path = library_path(corner, condition)
    left_out = liberty.write(path, path.stem, header, run, condition, cell_arcs, rows, areas)
    left_out.update({f"{cell} {arc}": "left out by a yagelib check" for cell, arc in sorted(leave_out)})
    print(f"wrote {path}")
    for cell_name, reason in left_out.items():
        print(f"left out {cell_name}: {reason}")
    (BUILD / "results" / f"left_out_{condition}.json").write_text(json.dumps(left_out, indent=1))
    return 1 if left_out else 0


def left_out_arcs(condition):
    """(cell, arc) of every arc that the last writing of a condition's library left out. A check
    reads the library without them and says so, because the library holds no table of theirs."""
    source = BUILD / "results" / f"left_out_{condition}.json"
    try:
        entries = json.loads(source.read_text())
    except (OSError, ValueError) as error:
        raise ConfigError(f"cannot read {source}, so the arcs of the library are not known: {error}") from None
    whole = [entry for entry in entries if " " not in entry]
    if whole:
        raise ConfigError(f"{condition}: {', '.join(whole)} left out whole, so its library cannot be checked")
    return {tuple(entry.split()) for entry in entries}


def command_write(arguments):
    config, config_hash = load_config(arguments.config)
    kit = find_kit()
    corner = CORNERS[config["corner"]]
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    status = 0
    for condition in config["conditions"]:
        leave_out = ()
        if condition != "fresh" and config.get("surrogate"):
            from . import surrogate_flow

            context = surrogate_flow.Context(config, run_identifier(config_hash), kit, corner, header,
                                             ageing_conditions(config), BUILD)
            leave_out = surrogate_flow.predict_condition(context, cells, condition)
        status |= write_libraries(config, kit, header, cells, leave_out=leave_out, condition=condition)
    return status


def command_check_results(arguments):
    from .checks import written
    from .checks.results import check_capture_window

    config, _ = load_config(arguments.config)
    corner = CORNERS[config["corner"]]
    kit = find_kit()
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    netlists, _ = condition_netlists(kit, corner, header, cells, config)
    failures = 0
    for condition in config["conditions"]:
        source = results_path(corner, condition)
        try:
            results = json.loads(source.read_text())
            rows = results["points"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"FAIL cannot read {source}: {error}")
            failures += 1
            continue
        if results.get("surrogate"):
            print(f"FAIL {condition}: refused, because the surrogate wrote this library. A written value is not a "
                  "bisection boundary, and yagelib check unseen, grid and direct hold it instead.")
            failures += 1
            continue

        # pair recovery with removal
        errors = check_capture_window(rows)
        print(f"{condition}: {len(rows)} points checked for their capture window, {len(errors)} errors")

        # measure the written values again
        runner = spice.Runner(kit, BUILD / "checks" / "written", arguments.workers)
        measurer = characterise.Characteriser(kit, corner, header, runner, written.NoCache(), netlists[condition])
        library = library_path(corner, condition)
        problems = written.check(library, cells, rows, measurer, header)
        runner.close()
        print(f"written values of {library} measured again, {len(problems)} errors")
        errors += problems
        for error in errors:
            print(f"FAIL {condition}: {error}")
        failures += len(errors) + (0 if rows else 1)
    return 1 if failures else 0


def command_check_grid(arguments):
    from .checks import grid

    config, _ = load_config(arguments.config)
    corner = CORNERS[config["corner"]]
    kit = find_kit()
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    netlists, _ = condition_netlists(kit, corner, header, cells, config)
    status = 0
    for condition in config["conditions"]:
        runner = spice.Runner(kit, BUILD / "checks" / "grid", arguments.workers)
        measurer = characterise.Characteriser(kit, corner, header, runner, spice.Cache(BUILD / "cache"), netlists[condition])
        library = library_path(corner, condition)
        left_out = left_out_arcs(condition)
        for cell_name, arc_name in sorted(left_out):
            print(f"{condition}: {cell_name} {arc_name} not checked, because the library leaves it out")
        try:
            comparisons, misses = grid.check(library, cells, measurer, header,
                                             BUILD / "results" / f"grid_check_{condition}.json", leave_out=left_out)
        except grid.GridError as error:
            print(f"FAIL {condition}: {error}")
            status = 1
            continue
        finally:
            runner.close()
        print(f"{condition}: {len(comparisons)} table values between grid points compared with direct runs, "
              f"{sum(not comparison.passed for comparison in comparisons)} past their bound")
        if not misses:
            continue

        # leave every arc that misses out of the library, with all its states
        for (cell, arc), worst in sorted(misses.items()):
            print(f"FAIL {condition} {cell} {arc} is left out: {worst.error * 1e3:.2f} ps against "
                  f"{worst.bound * 1e3:.2f} ps at {'/'.join(f'{slew:g}' for slew in worst.point)} ns "
                  f"({worst.when or 'unconditional'})")
        write_libraries(config, kit, header, cells, leave_out=set(misses) | left_out, condition=condition)
        status = 1
    return status


def command_check_direct(arguments):
    from .checks import direct

    config, _ = load_config(arguments.config)
    if not config.get("surrogate"):
        raise ConfigError(f"{arguments.config} writes no condition from the surrogate, so there is nothing to compare")
    corner = CORNERS[config["corner"]]
    kit = find_kit()
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    status = 0
    for condition in config["conditions"][1:]:
        library = library_path(corner, condition)
        measured = Path(arguments.direct) / library.name
        if not measured.exists():
            print(f"{condition}: not compared, because {arguments.direct} holds no directly measured {library.name}")
            continue
        left_out = left_out_arcs(condition)
        for cell_name, arc_name in sorted(left_out):
            print(f"{condition}: {cell_name} {arc_name} not compared, because the library leaves it out")
        cell_arcs = [(cell, [arc for arc in arcmodule.cell_arcs(cell) if (cell.name, arc.name) not in left_out])
                     for cell in cells]
        try:
            largest, misses, absent = direct.check(library, measured, cell_arcs,
                                                   BUILD / "results" / f"direct_{condition}.json")
        except direct.DirectError as error:
            print(f"FAIL {condition}: {error}")
            status = 1
            continue
        for cell_name in absent:
            print(f"{condition}: {cell_name} not compared, because {measured} holds no such cell")
        for (cell, arc), difference in sorted(largest.items()):
            print(f"{'pass' if (cell, arc) not in misses else 'FAIL'} {condition} {cell} {arc}: largest difference "
                  f"{difference.error * 1e3:.2f} ps at {'/'.join(f'{slew:g}' for slew in difference.point)} ns "
                  f"({difference.when or 'unconditional'}), bound there {difference.bound * 1e3:.2f} ps")
        if misses:
            for (cell, arc), worst in sorted(misses.items()):
                print(f"FAIL {condition} {cell} {arc} is left out: {worst.error * 1e3:.2f} ps against "
                      f"{worst.bound * 1e3:.2f} ps")
            write_libraries(config, kit, header, cells, leave_out=set(misses) | left_out, condition=condition)
            status = 1
    return status


def command_check_sta(arguments):
    from .ageing import read_series
    from .checks import sta
    from .checks.tools import CheckError

    config, _ = load_config(arguments.config)
    corner = CORNERS[config["corner"]]
    conditions = ageing_conditions(config, arguments.config)
    series, _ = read_series(config.get("ageing", AGEING), conditions)
    walked = ["fresh", *series]
    absent = [name for name in walked if name not in config["conditions"]]
    if absent:
        print(f"FAIL {arguments.config} does not build {', '.join(absent)} of the series, so it cannot be walked")
        return 1
    cells = [load_cell(name) for name in config["cells"]]
    pins = {(cell.name, arc.name): arc.pin for cell in cells for arc in arcmodule.cell_arcs(cell)}
    slacks, values, closing = {}, {}, {}
    try:
        for name in walked:
            source = results_path(corner, name)
            try:
                rows = json.loads(source.read_text())["points"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise CheckError(f"cannot read {source}: {error}") from None
            values[name] = sta.direct_values(rows, pins)
            slacks[name], found = sta.run(library_path(corner, name), BUILD / "checks" / "sta" / name)
            closing.update({cell_name: sta.closing_edge(cell) for cell_name, cell in found.items()})
        point, point_problems, undirected, direct = {}, [], set(), {}
        if config.get("surrogate"):
            direct = series_direct(config, corner, cells, pins, walked, arguments.workers)
            point, point_problems = sta.series_point(walked, values, direct)
            undirected = {cell.name for cell in cells} - sta.directed_cells(walked, direct)
        comparisons = sta.judge(walked, slacks, values, closing, undirected)
    except CheckError as error:
        print(f"FAIL {error}")
        return 1

    # written values of the surrogate at the design's slews against direct runs
    for name in sorted(undirected):
        recovery = [key for key in direct[walked[0]] if key[0] == name and key[2] == "recovery"]
        for key in recovery:
            found = sta.steps(walked, direct, key) or []
            print(f"{name}/{key[1]} recovery moves by {', '.join(f'{step * 1e3:.2f}' for step in found)} ps along "
                  f"the series, not more than {sta.RECOVERY_BOUND * 1e3:.0f} ps at every step, so the written values "
                  "of the cell are held within the gates' bound and its direction is not required")
    for (cell, pin, kind), (tolerance, largest) in sorted(point.items()):
        rule = "the gates' bound" if cell in undirected else "half the smallest step"
        print(f"{cell}/{pin} {kind}: written within {largest * 1e3:.2f} ps of direct runs at every condition, "
              f"against {rule}, {tolerance * 1e3:.2f} ps")
    for problem in point_problems:
        print(f"FAIL {problem}")

    print(f"slack (ps) of every check along {', '.join(walked)}, at {sta.SLEW:g} ns slews, period {sta.PERIOD:g} ns "
          f"and releases {sta.INPUT_DELAY:g} ns after the clock")
    failures = 0
    for comparison in comparisons:
        text = " ".join("-" if slack is None else f"{slack * 1e3:.2f}" for slack in comparison.slacks)
        verdict = "FAIL" if comparison.problems else "pass"
        direction = comparison.direction() + ("" if comparison.required else ", not required")
        print(f"{verdict} {comparison.instance}/{comparison.pin} {comparison.kind}: {text}, {direction}"
              + (f"; {'; '.join(comparison.problems)}" if comparison.problems else ""))
        failures += bool(comparison.problems)
    failures += len(point_problems)
    print("Asynchronous pulse widths are not timed: OpenSTA checks pulse width on clock pins only.")
    (BUILD / "results").mkdir(parents=True, exist_ok=True)
    (BUILD / "results" / "sta_series.json").write_text(json.dumps(
        {"series": walked, "slew": sta.SLEW, "period": sta.PERIOD, "input_delay": sta.INPUT_DELAY,
         "libraries": {library_path(corner, name).as_posix(): file_digest(library_path(corner, name))
                       for name in walked},
         "checks": [{"instance": c.instance, "pin": c.pin, "kind": c.kind, "slacks": c.slacks, "expected": c.expected,
                     "direction": c.direction(), "required": c.required, "problems": c.problems} for c in comparisons],
         "series_point": [{"check": "/".join(key), "tolerance": tolerance, "largest": largest,
                           "rule": "bound" if key[0] in undirected else "half step",
                           "direct_steps": sta.steps(walked, direct, key)}
                          for key, (tolerance, largest) in sorted(point.items())],
         "series_point_problems": point_problems}, indent=1))
    return 1 if failures else 0


def series_direct(config, corner, cells, pins, walked, workers):
    """{condition: {(cell, pin, kind): worst value}} at the design's slews, measured directly on each
    condition's netlists in every state of recovery, removal and both clock pulses. Fresh comes
    from its own results, which are measured."""
    from .checks import sta
    from .checks.tools import CheckError

    kit = find_kit()
    header = read_header(kit.liberty(corner))
    netlists, _ = condition_netlists(kit, corner, header, cells, config)
    direct = {}
    for name in walked:
        if name == "fresh":
            direct[name] = sta.direct_values(json.loads(results_path(corner, name).read_text())["points"], pins)
            continue
        runner = spice.Runner(kit, BUILD / "checks" / "series" / name, workers)
        measurer = characterise.Characteriser(kit, corner, header, runner, spice.Cache(BUILD / "cache"), netlists[name],
                                              log=lambda message: None)
        tasks = []
        for cell in cells:
            for arc in arcmodule.cell_arcs(cell):
                if arc.kind not in ("recovery", "removal", "clock_high", "clock_low"):
                    continue
                point = (sta.SLEW, sta.SLEW) if arc.kind in ("recovery", "removal") else (sta.SLEW,)
                tasks += [characterise.new_task(cell, arc, state, point, header) for state in arc.states]
        measurer.run(tasks)
        runner.close()
        failed = [task for task in tasks if task.error]
        if failed:
            raise CheckError(f"{name}: the direct run of {failed[0].label()} failed: {failed[0].error}")
        print(f"{name}: {len(tasks)} points measured directly at the design's slews")
        direct[name] = sta.direct_values(characterise.records(tasks), pins)
    return direct


def command_check_pending():
    from .checks.pending import PendingError, accuracy_rows, read_pending

    path = Path("signoff") / "pending"
    try:
        rows = read_pending(path.read_text())
    except OSError:
        print(f"FAIL {path} is missing")
        return 1
    except PendingError as error:
        print(f"FAIL {path}: {error}")
        return 1
    listed = accuracy_rows(rows)
    for key, reason in listed:
        print(f"FAIL accuracy gate on the pending list: {key} {reason}")
    print(f"{len(rows)} pending rows, {len(listed)} of them accuracy gates")
    return 1 if listed else 0


def command_check(arguments):
    from .checks import tools

    libraries = sorted(BUILD.glob("lib/*.lib"))
    if not libraries:
        print("no Liberty file under build/lib")
        return 1
    failures = 0
    for library in libraries:
        out = BUILD / "checks" / library.stem
        try:
            results = tools.check_library(library, out)
        except tools.CheckError as error:
            print(f"FAIL {library.name}: {error}")
            failures += 1
            continue
        for cell, result in results.items():
            if result.passed:
                print(f"pass {library.name} {cell}: {result.summary}")
            else:
                print(f"FAIL {library.name} {cell}: {result.summary}")
                failures += 1
    return 1 if failures else 0


def command_age(arguments):
    from . import ageing, ageing_report

    config, config_hash = load_config(arguments.config)
    run = run_identifier(config_hash)
    conditions = ageing.read_conditions(arguments.ageing)
    series, reason = ageing.read_series(arguments.ageing, conditions)
    print(f"run {run}: stress and direct aged runs of {', '.join(config['cells'])} at {', '.join(conditions)}")

    # refuse a report that cannot keep its Surrogate section before any run
    ageing_report.kept_section(arguments.output)
    kit = find_kit()
    corner = CORNERS[config["corner"]]
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    point = (AGE_SLEW, AGE_SLEW)

    # stress, groups and aged netlists of each cell
    fresh = {cell.name: netlist.write_fresh(kit, cell.name, corner, BUILD) for cell in cells}
    aged, stress_data = ageing.aged_netlists(kit, corner, header, cells, conditions, BUILD, fresh)
    netlists = {"fresh": fresh, **aged}
    for cell in cells:
        data = stress_data[cell.name]
        print(f"{cell.name}: {sum(len(group['devices']) for group in data['groups'])} PMOS in {len(data['groups'])} "
              f"groups over {len(data['states'])} static states, written to {BUILD / 'stress' / cell.name}.json")

    # the first state of every arc at the point, fresh and at every condition
    measured = {}
    for name, paths in netlists.items():
        runner = spice.Runner(kit, BUILD / "age" / name, arguments.workers)
        measurer = characterise.Characteriser(kit, corner, header, runner, spice.Cache(BUILD / "cache"), paths,
                                              log=lambda message: None)
        tasks = []
        for cell in cells:
            for arc in arcmodule.cell_arcs(cell):
                where = point if arc.kind in ("recovery", "removal") else point[:1]
                tasks.append(characterise.new_task(cell, arc, arc.states[0], where, header))
        measurer.run(tasks)
        runner.close()
        for task in tasks:
            measured[(task.cell.name, task.arc.name, task.state.name, name)] = None if task.error else task.search.value
            if task.error:
                print(f"failed at {name}: {task.label()}: {task.error}")
        print(f"{name}: {len(tasks)} points measured")

    # the whole tables of every directly characterised condition, and OpenSTA along the series
    tables, meets, sta, source, signoff = {}, {}, None, "", ""
    if arguments.aged:
        aged_config, _ = load_config(arguments.aged)
        try:
            fresh_results = json.loads(results_path(corner, "fresh").read_text())
            for name in aged_config["conditions"][1:]:
                aged_results = json.loads(results_path(corner, name).read_text())
                label = (f"run {aged_results['run']}, {aged_results['runs']} ngspice runs and "
                         f"{aged_results['cache_hits']} answered from the cache")
                tables[name] = (label, ageing_report.table_moves(fresh_results["points"], aged_results["points"]))
                meets[name] = ageing_report.meets_added(fresh_results["index"], aged_results["index"])
            sta = json.loads((BUILD / "results" / "sta_series.json").read_text())
            stale = stale_libraries(sta["libraries"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ConfigError(f"cannot read the results of {arguments.aged} or its yagelib check sta: {error}") from None
        if stale or sta["series"] != ["fresh", *aged_config["conditions"][1:]]:
            raise ConfigError(f"the last yagelib check sta did not read the libraries of {arguments.aged} as they are "
                              f"now ({', '.join(stale) or 'another series'}); run it again")
        source = f"`{arguments.aged}` (fresh from run {fresh_results['run']})"
        signoff = aged_signoff(corner, aged_config, arguments.aged)

    ageing_report.write(arguments.output, run, arguments.config, point, [cell.name for cell in cells], conditions,
                        stress_data, measured, series, reason, tables, sta, source, signoff, meets)
    print(f"wrote {arguments.output}")
    return 1 if any(value is None for value in measured.values()) else 0


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stale_libraries(recorded):
    """Libraries whose content differs from the SHA-256 recorded for them, or that are gone."""
    stale = []
    for path, digest in sorted(recorded.items()):
        try:
            if file_digest(path) != digest:
                stale.append(path)
        except OSError:
            stale.append(path)
    return stale


def aged_signoff(corner, config, path):
    """A sentence on the last sign-off of an aged build, naming its verdict only where it read the
    very libraries that the build wrote."""
    from .report import _signoff_of

    name = _signoff_of(path)
    report = BUILD / "signoff" / name / "report.json"
    try:
        signoff = json.loads(report.read_text())
        verdict, inputs = signoff["verdict"], signoff["inputs"]
    except (OSError, ValueError, KeyError, TypeError):
        return f"No readable sign-off of `signoff/{name}.toml` was found in {report}."
    for condition in config["conditions"]:
        library = library_path(corner, condition)
        try:
            digest = file_digest(library)
        except OSError:
            return f"{library} is missing, so the sign-off of `signoff/{name}.toml` is not named here."
        if inputs.get(library.as_posix()) != digest:
            return f"The last sign-off of `signoff/{name}.toml` did not read {library} as written, so it is not named here."
    return f"`signoff run signoff/{name}.toml` read these libraries and gave the verdict {verdict}."


def surrogate_context(arguments):
    """The context of a command of the surrogate."""
    from .surrogate_flow import Context

    config, config_hash = load_config(arguments.config)
    kit = find_kit()
    corner = CORNERS[config["corner"]]
    return Context(config, run_identifier(config_hash), kit, corner, read_header(kit.liberty(corner)),
                   ageing_conditions(config), BUILD)


def selection(arguments):
    from .surrogate_flow import Selection

    return Selection(arguments.cell, arguments.arc, arguments.state)


def command_fit(arguments):
    from . import surrogate_flow

    return surrogate_flow.fit(surrogate_context(arguments), selection(arguments), arguments.workers)


def command_check_unseen(arguments):
    from . import surrogate_flow

    return surrogate_flow.check_unseen(surrogate_context(arguments), selection(arguments), arguments.workers)


def command_replay(arguments):
    from . import surrogate_flow

    return surrogate_flow.replay(surrogate_context(arguments), selection(arguments), arguments.workers,
                                 arguments.seed, arguments.points)


def command_report_surrogate(arguments):
    from . import surrogate_report

    config, config_hash = load_config(arguments.config)
    if not config.get("surrogate") or not config["cells"]:
        raise ConfigError(f"{arguments.config} must write at least one cell from the surrogate")
    corner = CORNERS[config["corner"]]
    cells = [load_cell(name) for name in config["cells"]]
    read = surrogate_report._read
    output = arguments.output or str(BUILD / "reports" / "ageing_tt.md")
    try:
        fits = {cell.name: [read(BUILD / "fits" / f"{cell.name}_{arc.name}_{state.name}.json")
                            for arc in arcmodule.cell_arcs(cell) for state in arc.states] for cell in cells}
        unseen = {cell.name: read(BUILD / "results" / f"unseen_{cell.name}.json") for cell in cells}
        comparisons = {name: read(BUILD / "results" / f"direct_{name}.json") for name in config["conditions"][1:]
                       if (BUILD / "results" / f"direct_{name}.json").exists()}
        series_path = BUILD / "results" / "sta_series.json"
        series = read(series_path) if series_path.exists() else None
        fresh_rows = read(results_path(corner, "fresh"))["points"]
        # count only results measured directly, because a surrogate configuration writes its own predictions there
        folder = Path(arguments.direct_results)
        if not folder.is_dir():
            raise ConfigError(f"the folder of directly measured results {folder} does not exist")
        direct_results = {path.stem.removeprefix(f"{corner.name}_"): read(path)
                          for path in sorted(folder.glob(f"{corner.name}_*.json"))
                          if path.stem != f"{corner.name}_fresh"}
        direct_results = {name: data for name, data in direct_results.items() if "surrogate" not in data}
        surrogate_report.write(output, run_identifier(config_hash), arguments.config, [cell.name for cell in cells],
                               fits, unseen, comparisons, series, fresh_rows, direct_results, config["conditions"][1:])
    except (surrogate_report.SurrogateReportError, KeyError, TypeError) as error:
        raise ConfigError(f"cannot write the Surrogate section: {error}") from None
    print(f"wrote the Surrogate section of {output}")
    return 0


def command_report(arguments):
    from .report import signoff_name, write_report

    if arguments.what == "surrogate":
        return command_report_surrogate(arguments)

    # read the sign-off of the configuration that made the results
    results = BUILD / "results" / "tt_fresh.json"
    name = signoff_name(results)
    signoff = BUILD / "signoff" / name
    if arguments.what == "kit":
        from .kit_report import write_kit_report

        written = write_kit_report(results, signoff / "report.json", signoff / "models" / "reference.tt.csv",
                                   Path(arguments.folder))
        print(f"wrote {', '.join(map(str, written))} from {results} and the sign-off {name}")
        return 0
    grid = BUILD / "results" / "grid_check_fresh.json"
    output = arguments.output or str(BUILD / "reports" / "fresh_tt.md")
    write_report(results, signoff / "report.json", signoff / "models" / "reference.tt.csv", output,
                 arguments.against, grid if grid.exists() else None)
    print(f"wrote {output} from {results} and the sign-off {name}")
    return 0


def command_bench():
    from .bench import BenchError, bench

    print(f"run {run_identifier('bench')}")
    try:
        bench(BUILD / "bench")
    except BenchError as error:
        print(f"FAIL {error}")
        return 1
    return 0


def command_peer(arguments):
    from . import peer
    from .peer_report import write_report

    kit = find_kit()
    corner = CORNERS["tt"]
    header = read_header(kit.liberty(corner))
    folder = Path(arguments.folder)
    python = peer.check_tools(folder)
    versions = peer.versions(python)
    kit_text = kit.liberty(corner).read_text()

    # write each cell's configuration on the kit's delay grid and constraint index
    configurations, grids = {}, {}
    for name in arguments.cells:
        cell = load_cell(name)
        kit_tables = peer.read_tables(kit_text, name, peer.arc_kinds(cell), kit.liberty(corner))
        if "clock-to-Q delay" not in kit_tables:
            raise peer.PeerError(f"the kit's Liberty has no clock-to-Q delay table of {name}")
        delay = kit_tables["clock-to-Q delay"]["cell_rise"]
        slews = sorted({point[0] for point in delay} | set(header.constraint_index))
        loads = sorted({point[1] for point in delay})
        grids[name] = {"slews": slews, "loads": loads}
        configurations[name] = peer.write_configuration(kit, corner, header, cell, slews, loads,
                                                         folder / "runs" / name)
        print(f"{name}: wrote {configurations[name]}")
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in configurations.values())).hexdigest()[:8]
    run = run_identifier(digest)
    print(f"run {run}, CharLib {versions.get('charlib')}, PySpice {versions.get('PySpice')}")

    # run CharLib as installed, and once more with ngspice's notes passed where that fails
    environment = peer.environment(kit)
    cells = {}
    for name, path in configurations.items():
        print(f"{name}: CharLib")
        attempts = [peer.run_attempt(python, path.parent.parent, True, environment)]
        if attempts[-1]["failure"]:
            print(f"  plain: stopped: {(attempts[-1]['printed'] or ['nothing printed'])[-1]}")
            attempts.append(peer.run_attempt(python, path.parent.parent, False, environment))
        last = attempts[-1]
        print(f"  {last['mode']}: {'stopped: ' + (last['printed'] or ['nothing printed'])[-1] if last['failure'] else 'wrote ' + str(last['library'])}")
        cells[name] = {"configuration": str(path), **grids[name], "attempts": attempts}

    failed = [name for name, entry in cells.items() if not entry["attempts"][-1]["library"]]
    not_run = ["The patched PySpice that CharLib's README names was not installed, and CharLib's Xyce back end was "
               "not tried."]
    if failed:
        not_run.append(f"CharLib wrote no Liberty file for {', '.join(failed)}, so no table of CharLib's could be "
                       "held to the kit's there, and its cost per value is left open.")
    record = {"run": run, "versions": versions, "shared_library": peer.SHARED_LIBRARY,
              "ngspice": ngspice_version(), "corner": corner.section, "kit_liberty": str(kit.liberty(corner)),
              "yagelib_results": arguments.yagelib_results, "yagelib_library": arguments.yagelib_library,
              "clock_slew": min(header.constraint_index), "cells": cells, "not_run": not_run}
    record_path = folder / "peer.json"
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    write_report(record_path, arguments.output)
    print(f"wrote {arguments.output} and {record_path}")
    if failed:
        print(f"CharLib produced no Liberty for {', '.join(failed)}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yagelib")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise, write netlists and Liberty")
    run.add_argument("--config", default="config/ci.toml")
    run.add_argument("--workers", type=int, default=2)
    run.add_argument("--refine", action="store_true", help="refine each arc's index from the kit's by direct runs")
    write = commands.add_parser("write", help="write Liberty from the measured results")
    write.add_argument("--config", default="config/ci.toml")
    report = commands.add_parser("report", help="write the characterisation report after signoff run")
    report.add_argument("what", nargs="?", choices=["fresh", "kit", "surrogate"], default="fresh",
                        help="the fresh report, the error against the kit by arc class with its plots, or the surrogate")
    report.add_argument("--config", default="config/surrogate.toml", help="with surrogate: its configuration")
    report.add_argument("--direct-results", default="build/results",
                        help="with surrogate: the folder of the results of the directly measured conditions")
    report.add_argument("--output", help="the fresh report (build/reports/fresh_tt.md by default), or with surrogate "
                                         "the ageing report that takes its section (build/reports/ageing_tt.md)")
    report.add_argument("--folder", default="reports", help="folder of the kit report and its plots")
    report.add_argument("--against", help="an earlier report, whose values the new ones are compared with")
    commands.add_parser("bench", help="CPU time per bisected point, old and new settings side by side")
    age = commands.add_parser("age", help="stress groups, aged netlists and direct aged runs at one point")
    age.add_argument("--config", default="config/ci.toml")
    age.add_argument("--ageing", default="config/ageing.toml")
    age.add_argument("--workers", type=int, default=2)
    age.add_argument("--output", default=str(BUILD / "reports" / "ageing_tt.md"))
    age.add_argument("--aged", help="a configuration of aged conditions, whose directly measured tables and "
                                    "yagelib check sta the report adds")
    fit = commands.add_parser("fit", help="screen, sample and fit each arc and state over slews and group shifts")
    fit.add_argument("--cell", help="one cell of the configuration, every cell where none is named")
    fit.add_argument("--arc", help="one arc, every arc where none is named")
    fit.add_argument("--state", help="one state, every state where none is named")
    fit.add_argument("--config", default="config/ci.toml")
    fit.add_argument("--workers", type=int, default=2)
    replay = commands.add_parser("replay", help="fit each saved first state again on its first points, batch by "
                                                "batch, and score every size on points of a later stream")
    replay.add_argument("--cell", help="one cell of the configuration, every cell where none is named")
    replay.add_argument("--arc", help="one arc, every arc where none is named")
    replay.add_argument("--state", help="one state, every state where none is named")
    replay.add_argument("--config", default="config/ci.toml")
    replay.add_argument("--workers", type=int, default=2)
    replay.add_argument("--seed", type=int, default=3, help="the Sobol stream of the scored points, never 1 or 2")
    replay.add_argument("--points", type=int, default=32, help="scored points an arc and state")
    peer = commands.add_parser("peer", help="run a peer characteriser on fresh flops beside yagelib and the kit")
    peer.add_argument("tool", choices=["charlib"])
    peer.add_argument("--cells", nargs="+", default=["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"])
    peer.add_argument("--folder", default=str(BUILD / "charlib"), help="CharLib's environment and runs")
    peer.add_argument("--yagelib-results", default=str(BUILD / "results" / "tt_fresh.json"))
    peer.add_argument("--yagelib-library", default=str(BUILD / "lib" / "yagelib_tt_1p20V_25C_fresh.lib"))
    peer.add_argument("--output", default=str(BUILD / "reports" / "peer_charlib.md"))
    check = commands.add_parser("check", help="own checks of the written Liberty")
    check.add_argument("what", choices=["tools", "results", "pending", "grid", "sta", "unseen", "direct"])
    check.add_argument("--config", default="config/ci.toml")
    check.add_argument("--workers", type=int, default=2)
    check.add_argument("--cell", help="with unseen: one cell")
    check.add_argument("--arc", help="with unseen: one arc")
    check.add_argument("--state", help="with unseen: one state")
    check.add_argument("--direct", default="libs", help="with direct: the folder of the directly measured libraries")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            return command_run(arguments)
        if arguments.command == "write":
            return command_write(arguments)
        if arguments.command == "report":
            return command_report(arguments)
        if arguments.command == "bench":
            return command_bench()
        if arguments.command == "age":
            return command_age(arguments)
        if arguments.command == "fit":
            return command_fit(arguments)
        if arguments.command == "peer":
            return command_peer(arguments)
        if arguments.command == "replay":
            return command_replay(arguments)
        if arguments.what == "results":
            return command_check_results(arguments)
        if arguments.what == "pending":
            return command_check_pending()
        if arguments.what == "grid":
            return command_check_grid(arguments)
        if arguments.what == "sta":
            return command_check_sta(arguments)
        if arguments.what == "unseen":
            return command_check_unseen(arguments)
        if arguments.what == "direct":
            return command_check_direct(arguments)
        return command_check(arguments)
    except (ConfigError, FlowError, KitError, CellError, liberty.LibertyError, spice.DeckError, spice.BusyError, ReportError,
            RefineError, MeasurementError, AgeingError, StressError, AgeingReportError, PeerError) as error:
        print(f"yagelib: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
