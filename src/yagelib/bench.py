# Cost of a bisected point, old and new code side by side

import json
import os
import shutil
import statistics
import subprocess
import sys
import tarfile
from concurrent.futures import ThreadPoolExecutor
from io import BytesIO
from pathlib import Path

OLD_COMMIT = "95eec18"
CELL = "sg13g2_dfrbp_1"
ARC = "recovery"
STATE = "d1_clocked"
SLEWS = (0.0186, 2.5074)
POINTS = [[constrained, related] for constrained in SLEWS for related in SLEWS]

# The worker runs in a process of its own, so that the CPU time of its ngspice children is its own.
# It uses only what commit 95eec18 and the new code share, and the scheduler where it exists.
WORKER = """
import json, resource, sys, tempfile, time
from pathlib import Path
from yagelib import arcs, characterise, netlist, spice
from yagelib.cells import load_cell
from yagelib.kit import CORNERS, find_kit, read_header

folder, cell_name, arc_name, state_name, points = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], json.loads(sys.argv[5])
points = [tuple(point) for point in points]
kit = find_kit()
corner = CORNERS["tt"]
header = read_header(kit.liberty(corner))
cell = load_cell(cell_name)
path = netlist.write_fresh(kit, cell.name, corner, folder)
runner = spice.Runner(kit, folder, 1)
cache = spice.Cache(tempfile.mkdtemp(dir=folder))
measurer = characterise.Characteriser(kit, corner, header, runner, cache, {cell.name: path}, log=lambda message: None)
arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == arc_name)
state = next(state for state in arc.states if state.name == state_name)
if hasattr(characterise, "Scheduler"):
    scheduler = characterise.Scheduler([cell], header, only={(arc_name, state_name): points})
    measurer.run([], feed=scheduler)
    tasks = scheduler.started
else:
    tasks = [characterise.new_task(cell, arc, state, point, header) for point in points]
    measurer.run(tasks)
# end the ngspice sessions where the code keeps them, so that their CPU time is counted
getattr(runner, "close", lambda: None)()
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(json.dumps({"rows": characterise.records(tasks), "runs": runner.runs, "cpu": usage.ru_utime + usage.ru_stime}))
"""


class BenchError(Exception):
    pass


def old_source(folder):
    """The package of the old commit, unpacked from git."""
    try:
        archive = subprocess.run(["git", "archive", "--format=tar", OLD_COMMIT, "src"], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot read commit {OLD_COMMIT} from git: {error}") from None
    target = Path(folder) / "old_source"
    shutil.rmtree(target, ignore_errors=True)
    with tarfile.open(fileobj=BytesIO(archive)) as bundle:
        bundle.extractall(target, filter="data")
    return target / "src"


def characterise_points(source, folder):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    variables = dict(os.environ, PYTHONPATH=str(Path(source).resolve()))
    command = [sys.executable, "-c", WORKER, str(folder), CELL, ARC, STATE, json.dumps(POINTS)]
    result = subprocess.run(command, capture_output=True, text=True, env=variables)
    if result.returncode != 0:
        raise BenchError(f"the worker in {folder} failed:\n{result.stderr[-2000:]}")
    try:
        return json.loads(result.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError):
        raise BenchError(f"the worker in {folder} printed no result") from None


def bench(build, log=print):
    """Characterise the bench points with the old and the new code at once, one worker each."""
    build = Path(build)
    sources = {"old": old_source(build), "new": Path(__file__).resolve().parents[1]}
    log(f"{CELL} {ARC} {STATE} at {len(POINTS)} points, commit {OLD_COMMIT} and this tree side by side, one worker each")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {mode: pool.submit(characterise_points, source, build / mode) for mode, source in sources.items()}
        results = {mode: future.result() for mode, future in futures.items()}

    # summarise each side
    lines = ["| code | points | runs | runs per point | CPU s per run | CPU s per point |", "|---|---|---|---|---|---|"]
    cost = {}
    for mode, result in results.items():
        rows = result["rows"]
        failed = [row for row in rows if row["error"] or row["value"] is None]
        if failed or len(rows) != len(POINTS):
            raise BenchError(f"{mode}: {len(failed)} of {len(rows)} points failed")
        runs = statistics.mean(row["runs"] for row in rows)
        per_run = result["cpu"] / result["runs"]
        cost[mode] = runs * per_run
        lines.append(f"| {mode} | {len(rows)} | {result['runs']} | {runs:.2f} | {per_run:.3f} | {cost[mode]:.2f} |")

    # compare the values
    old = {tuple(row["point"]): row["value"] for row in results["old"]["rows"]}
    new = {tuple(row["point"]): row["value"] for row in results["new"]["rows"]}
    if set(old) != set(new):
        raise BenchError("the two sides measured different points")
    point, difference = max(((point, new[point] - old[point]) for point in old), key=lambda entry: abs(entry[1]))
    ratio = cost["old"] / cost["new"]
    lines += ["", f"CPU time per bisected point, old over new: {ratio:.2f}",
              f"largest value difference, new minus old: {difference * 1e3:+.3f} ps at {point[0]:g}/{point[1]:g} ns"]
    for line in lines:
        log(line)
    return ratio, difference
