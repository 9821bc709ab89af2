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
from .refine import RefineError
from .stress import StressError
from .report import ReportError
from .kit import CORNERS, KitError, cell_area, find_kit, read_header

BUILD = Path("build")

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
    if config["conditions"] != ["fresh"]:
        raise ConfigError(f"{path}: only the condition fresh is built yet")
    return config, hashlib.sha256(text.encode()).hexdigest()[:8]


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
    print(f"run {run}: corner {config['corner']}, cells {', '.join(config['cells'])}")

    kit = find_kit()
    corner = CORNERS[config["corner"]]
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]

    # fresh netlists
    netlists = {cell.name: netlist.write_fresh(kit, cell.name, corner, BUILD) for cell in cells}

    # characterise
    runner = spice.Runner(kit, BUILD, arguments.workers)
    cache = spice.Cache(BUILD / "cache")
    measurer = characterise.Characteriser(kit, corner, header, runner, cache, netlists)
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
    characterise.save(results, BUILD / "results" / f"{corner.name}_fresh.json")

    failed = [row for row in rows if row["error"]]
    print(f"{len(rows) - len(failed)} points measured, {len(failed)} failed")
    return write_libraries(config, kit, header, cells)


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


def write_libraries(config, kit, header, cells, leave_out=()):
    corner = CORNERS[config["corner"]]
    source = BUILD / "results" / f"{corner.name}_fresh.json"
    try:
        results = json.loads(source.read_text())
        rows, run = results["points"], results["run"]
    except (OSError, ValueError, KeyError) as error:
        raise ConfigError(f"cannot read results {source}: {error}") from None
    name = f"{corner.library_name}_fresh"
    areas = {cell.name: cell_area(kit, cell.name) for cell in cells}
    cell_arcs = [(cell, [arc for arc in arcmodule.cell_arcs(cell) if (cell.name, arc.name) not in leave_out])
                 for cell in cells]
    path = BUILD / "lib" / f"{name}.lib"
    left_out = liberty.write(path, name, header, run, "fresh", cell_arcs, rows, areas)
    print(f"wrote {path}")
    for cell_name, reason in left_out.items():
        print(f"left out {cell_name}: {reason}")
    (BUILD / "results" / "left_out.json").write_text(json.dumps(left_out, indent=1))
    return 1 if left_out else 0


def command_write(arguments):
    config, _ = load_config(arguments.config)
    kit = find_kit()
    header = read_header(kit.liberty(CORNERS[config["corner"]]))
    return write_libraries(config, kit, header, [load_cell(name) for name in config["cells"]])


def command_check_results(arguments):
    from .checks import written
    from .checks.results import check_capture_window

    config, _ = load_config(arguments.config)
    corner = CORNERS[config["corner"]]
    source = BUILD / "results" / f"{corner.name}_fresh.json"
    try:
        rows = json.loads(source.read_text())["points"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"FAIL cannot read {source}: {error}")
        return 1

    # pair recovery with removal
    errors = check_capture_window(rows)
    print(f"{len(rows)} points checked for their capture window, {len(errors)} errors")

    # measure the written values again
    kit = find_kit()
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    netlists = {cell.name: netlist.write_fresh(kit, cell.name, corner, BUILD) for cell in cells}
    runner = spice.Runner(kit, BUILD / "checks" / "written", arguments.workers)
    measurer = characterise.Characteriser(kit, corner, header, runner, written.NoCache(), netlists)
    library = BUILD / "lib" / f"{corner.library_name}_fresh.lib"
    problems = written.check(library, cells, rows, measurer, header)
    print(f"written values of {library} measured again, {len(problems)} errors")
    errors += problems

    for error in errors:
        print(f"FAIL {error}")
    return 1 if errors or not rows else 0


def command_check_grid(arguments):
    from .checks import grid

    config, _ = load_config(arguments.config)
    corner = CORNERS[config["corner"]]
    kit = find_kit()
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    netlists = {cell.name: netlist.write_fresh(kit, cell.name, corner, BUILD) for cell in cells}
    runner = spice.Runner(kit, BUILD / "checks" / "grid", arguments.workers)
    measurer = characterise.Characteriser(kit, corner, header, runner, spice.Cache(BUILD / "cache"), netlists)
    library = BUILD / "lib" / f"{corner.library_name}_fresh.lib"
    try:
        comparisons, misses = grid.check(library, cells, measurer, header, BUILD / "results" / "grid_check.json")
    except grid.GridError as error:
        print(f"FAIL {error}")
        return 1
    print(f"{len(comparisons)} table values between grid points compared with direct runs, "
          f"{sum(not comparison.passed for comparison in comparisons)} past their bound")
    if not misses:
        return 0

    # leave every arc that misses out of the library, with all its states
    for (cell, arc), worst in sorted(misses.items()):
        print(f"FAIL {cell} {arc} is left out: {worst.error * 1e3:.2f} ps against {worst.bound * 1e3:.2f} ps "
              f"at {'/'.join(f'{slew:g}' for slew in worst.point)} ns ({worst.when or 'unconditional'})")
    write_libraries(config, kit, header, cells, leave_out=set(misses))
    return 1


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
    from . import ageing, ageing_report, stress

    config, config_hash = load_config(arguments.config)
    run = run_identifier(config_hash)
    conditions = ageing.read_conditions(arguments.ageing)
    series, reason = ageing.read_series(arguments.ageing, conditions)
    print(f"run {run}: stress and direct aged runs of {', '.join(config['cells'])} at {', '.join(conditions)}")
    kit = find_kit()
    corner = CORNERS[config["corner"]]
    header = read_header(kit.liberty(corner))
    cells = [load_cell(name) for name in config["cells"]]
    point = (AGE_SLEW, AGE_SLEW)

    # stress, groups and aged netlists of each cell
    netlists = {"fresh": {}}
    stress_data = {}
    for cell in cells:
        fresh = netlist.write_fresh(kit, cell.name, corner, BUILD)
        netlists["fresh"][cell.name] = fresh
        states, groups = stress.analyse(kit, BUILD / "stress" / "runs" / cell.name, cell, fresh, corner.section,
                                        header.temperature, header.voltage)
        shifts = {name: ageing.group_shifts(cell, states, groups, condition) for name, condition in conditions.items()}
        stress_data[cell.name] = stress.save(BUILD / "stress" / f"{cell.name}.json", cell, states, groups, shifts)
        print(f"{cell.name}: {sum(len(group.devices) for group in groups)} PMOS in {len(groups)} groups over "
              f"{len(states)} static states, written to {BUILD / 'stress' / cell.name}.json")
        for name in conditions:
            netlists.setdefault(name, {})[cell.name] = ageing.write_aged(
                kit, cell.name, corner, BUILD, fresh, ageing.device_shifts(groups, shifts[name]), name)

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

    ageing_report.write(arguments.output, run, arguments.config, point, [cell.name for cell in cells], conditions,
                        stress_data, measured, series, reason)
    print(f"wrote {arguments.output}")
    return 1 if any(value is None for value in measured.values()) else 0


def command_report(arguments):
    from .report import signoff_name, write_report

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
    grid = BUILD / "results" / "grid_check.json"
    write_report(results, signoff / "report.json", signoff / "models" / "reference.tt.csv", arguments.output,
                 arguments.against, grid if grid.exists() else None)
    print(f"wrote {arguments.output} from {results} and the sign-off {name}")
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
    report.add_argument("what", nargs="?", choices=["fresh", "kit"], default="fresh",
                        help="the fresh report, or the error against the kit by arc class with its plots")
    report.add_argument("--output", default=str(BUILD / "reports" / "fresh_tt.md"))
    report.add_argument("--folder", default="reports", help="folder of the kit report and its plots")
    report.add_argument("--against", help="an earlier report, whose values the new ones are compared with")
    commands.add_parser("bench", help="CPU time per bisected point, old and new settings side by side")
    age = commands.add_parser("age", help="stress groups, aged netlists and direct aged runs at one point")
    age.add_argument("--config", default="config/ci.toml")
    age.add_argument("--ageing", default="config/ageing.toml")
    age.add_argument("--workers", type=int, default=2)
    age.add_argument("--output", default=str(BUILD / "reports" / "ageing_tt.md"))
    check = commands.add_parser("check", help="own checks of the written Liberty")
    check.add_argument("what", choices=["tools", "results", "pending", "grid"])
    check.add_argument("--config", default="config/ci.toml")
    check.add_argument("--workers", type=int, default=2)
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
        if arguments.what == "results":
            return command_check_results(arguments)
        if arguments.what == "pending":
            return command_check_pending()
        if arguments.what == "grid":
            return command_check_grid(arguments)
        return command_check(arguments)
    except (ConfigError, KitError, CellError, liberty.LibertyError, spice.DeckError, ReportError, RefineError,
            MeasurementError, AgeingError, StressError) as error:
        print(f"yagelib: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
