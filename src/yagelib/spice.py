# Batch decks, runs and cache

import atexit
import fcntl
import hashlib
import json
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

from . import kit as kitmodule
from .arcs import is_level

@dataclass(frozen=True)
class StepControl:
    """Largest time step (ps) and truncation-error tolerance of a deck's runs."""

    max_step: float
    trtol: float

    def tightened(self, factor):
        """Every step control scaled so that the steps it allows shrink by factor. The local error
        of the trapezoidal rule grows with the cube of the step, so the tolerance shrinks by the
        cube of the factor."""
        return StepControl(self.max_step * factor, self.trtol * factor ** 3)


# Step control of every deck, chosen by measurement (doc/performance.rst) and held by the half-step
# test in tests/test_convergence.py. ngspice's own truncation-error control sets the step where
# the cell moves, at a tolerance far below its default of 7, and the largest step guards the long
# ramps. At trtol=0.1 recovery and removal moved by 0.12 ps at (0.0186, 2.5074) ns, where a fast
# release meets a slow clock ramp. Commit 95eec18 forced a largest step of 2.5 ps for recovery and
# removal and 1.25 ps for pulses instead.
STEPS = {"recovery_removal": StepControl(20.0, 0.02), "clock_pulse_high": StepControl(20.0, 0.05),
         "clock_pulse_low": StepControl(20.0, 0.05), "async_pulse": StepControl(20.0, 0.05)}

PRINT_STEP_PS = 1.0
MARKER = "@@point"
FAILURE = re.compile(r"error|warning|timestep too small|singular|aborted|no such vector|not found", re.I)


class DeckError(Exception):
    pass


class BusyError(Exception):
    """Another process runs ngspice in the same build folder."""


HELD = {}


def hold_folder(folder):
    """Lock a folder of worker folders for this process. A second yagelib process in the same build
    folder would wipe the first one's workers and read its point files as its own."""
    path = Path(folder).resolve()
    if path in HELD:
        return
    path.mkdir(parents=True, exist_ok=True)
    handle = open(path / "lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise BusyError(f"another process runs ngspice in {path}; give each run a build folder of its own") from None
    HELD[path] = handle


@dataclass
class Job:
    key: str
    params: dict
    stop: float
    steps: StepControl
    shifts: dict = field(default_factory=dict)


@dataclass
class Outcome:
    trace: tuple | None
    error: str | None


def template_text(name):
    try:
        return resources.files("yagelib.decks").joinpath(f"{name}.sp").read_text()
    except FileNotFoundError:
        raise DeckError(f"no deck template {name}") from None


def _number(value):
    return f"{value:.12e}"


def _seconds(params):
    """Times are kept in ns, levels in V. Anything not a level is converted to seconds."""
    return {name: (value if is_level(name) else value * 1e-9) for name, value in params.items()}


class Deck:
    """A template with the cell's static facts filled in and {name} parameters left open."""

    def __init__(self, name, static, output_net):
        self.name = name
        self.output_net = output_net
        self.text = Template(template_text(name)).safe_substitute(static)
        if "${" in self.text.replace("${parameters}", "").replace("${points}", ""):
            raise DeckError(f"template {name} has unfilled fields")

    def _sources(self):
        """Sources whose value holds a parameter, as (name, 'pwl' or 'dc', value fields)."""
        sources = []
        for match in re.finditer(r"^(V\S+)\s+\S+\s+\S+\s+(.*)$", self.text, re.M | re.I):
            name, value = match.group(1).lower(), match.group(2).strip()
            if "{" not in value:
                continue
            pwl = re.fullmatch(r"PWL\s*\((.*)\)", value, re.I)
            if pwl:
                sources.append((name, "pwl", pwl.group(1).split()))
            elif re.fullmatch(r"\{[^}]*\}", value):
                sources.append((name, "dc", [value]))
            else:
                raise DeckError(f"deck {self.name}: source {name} has a value that cannot be altered: {value}")
        return sources

    def _alters(self, job):
        """alter commands that set every source of a point. alterparam takes effect only through
        reset, which parses the whole model library again for every point."""
        seconds = _seconds(job.params)

        def field(text):
            match = re.fullmatch(r"\{(\w+)(?:\*([-+.\deE]+))?\}", text)
            if match is None:
                try:
                    return float(text)
                except ValueError:
                    raise DeckError(f"deck {self.name}: field {text} is neither a number nor a parameter") from None
            if match.group(1) not in seconds:
                raise DeckError(f"deck {self.name} uses parameter {match.group(1)} that the timeline does not set")
            return seconds[match.group(1)] * (float(match.group(2)) if match.group(2) else 1.0)

        lines = []

        # set each shift source of the cell, which a shiftable netlist holds at 0 V
        for name, volts in sorted(job.shifts.items()):
            lines.append(f"alter @v.xdut.{name.lower()}[dc] = {_number(volts)}")

        for name, kind, fields in self._sources():
            values = [field(text) for text in fields]
            if kind == "pwl":
                lines.append(f"alter @{name}[pwl] = [ {' '.join(_number(value) for value in values)} ]")
            else:
                lines.append(f"alter @{name}[dc] = {_number(values[0])}")
        return lines

    def _control(self, job, index, data_file):
        lines = [f"echo {MARKER} {index}", "destroy all"] + self._alters(job)
        lines.append(f"option trtol={job.steps.trtol:g}")
        lines += [f"tran {_number(PRINT_STEP_PS * 1e-12)} {_number(job.stop * 1e-9)} 0 {_number(job.steps.max_step * 1e-12)}",
                  f"wrdata {data_file} v({self.output_net})"]
        return "\n".join(lines)

    def _parameters(self, job):
        return " ".join(f"{name}={_number(value)}" for name, value in sorted(_seconds(job.params).items()))

    def single(self, job):
        """The one-point deck with every parameter substituted, as hashed and checked."""
        seconds = _seconds(job.params)
        text = self.text.replace("${parameters}", "point=0").replace("${points}", self._control(job, 0, "point.txt"))

        def value(match):
            name = match.group(1)
            if name not in seconds:
                raise DeckError(f"deck {self.name} uses parameter {name} that the timeline does not set")
            return _number(seconds[name])

        text = re.sub(r"\{(\w+)\}", value, text)
        check_pwl(text)
        return text

    def circuit(self, job):
        """The deck with a point's parameters and no runs, which a session loads once."""
        return self.text.replace("${parameters}", self._parameters(job)).replace("${points}", "")

    def batch(self, jobs):
        parameters = self._parameters(jobs[0])
        points = "\n".join(self._control(job, index, f"point{index}.txt") for index, job in enumerate(jobs))
        return self.text.replace("${parameters}", parameters).replace("${points}", points)


def check_pwl(text):
    """Refuse a PWL source whose times are negative or not strictly increasing."""
    for match in re.finditer(r"^(\S+)\s.*?PWL\s*\(([^)]*)\)", text, re.M | re.I):
        fields = match.group(2).split()
        if len(fields) % 2:
            raise DeckError(f"{match.group(1)}: PWL has an odd number of fields")
        try:
            times = [float(field) for field in fields[0::2]]
        except ValueError:
            raise DeckError(f"{match.group(1)}: PWL time is not a number") from None
        if any(time < 0 for time in times):
            raise DeckError(f"{match.group(1)}: negative PWL time")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise DeckError(f"{match.group(1)}: PWL times are not strictly increasing")


class Context:
    """Everything outside the deck text that a run's result depends on."""

    def __init__(self, kit, section, netlist_path):
        self.kit = kit
        self.section = section
        self.netlist_path = Path(netlist_path)
        self.spiceinit = kit.expanded_spiceinit()
        digest = hashlib.sha256()
        digest.update(self.netlist_path.read_bytes())
        digest.update(self.spiceinit.encode())
        digest.update(section.encode())
        digest.update(kitmodule.file_digest(kit.model_files(section) + kit.osdi_files()).encode())
        digest.update(kitmodule.ngspice_version().encode())
        self.digest = digest.hexdigest()

    def key(self, single_text):
        return hashlib.sha256((self.digest + single_text).encode()).hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.lock = threading.Lock()

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self._path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            if not isinstance(entry, dict) or entry.get("key") != key or not isinstance(entry.get("summary"), dict):
                raise ValueError
            return entry["summary"]
        except (ValueError, OSError):
            path.unlink(missing_ok=True)
            return None

    def put(self, key, summary):
        path = self._path(key)
        with self.lock:
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_suffix(".tmp")
            temporary.write_text(json.dumps({"key": key, "summary": summary}))
            temporary.replace(path)


def split_log(text):
    """Log text of each point, keyed by its index."""
    parts = {}
    current = None
    for line in text.splitlines():
        match = re.match(rf"^{MARKER} (\d+)\s*$", line)
        if match:
            current = int(match.group(1))
            parts[current] = []
            continue
        if current is not None:
            parts[current].append(line)
    return {index: "\n".join(lines) for index, lines in parts.items()}


def point_failure(log_part):
    for line in log_part.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return None


def read_trace(path):
    times, values = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return None
    for line in lines:
        fields = line.split()
        if len(fields) != 2:
            return None
        try:
            times.append(float(fields[0]) * 1e9)
            values.append(float(fields[1]))
        except ValueError:
            return None
    if len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        return None
    return times, values


PROMPT = re.compile(r"^ngspice \d+ -> ")
DONE = "@@done"
LOADED = "@@loaded"
SESSIONS_PER_WORKER = 16


class Session:
    """One ngspice in pipe mode that holds one deck's circuit in a folder of its own. Each point
    is sent as the commands that a batch deck holds for it, and read back up to its end marker.
    The kit's model library is then parsed once for each worker and deck, not once for each batch;
    run b678a4d-bench spent a third of the new code's CPU time on one-point batches."""

    def __init__(self, kit, folder, deck, netlist_path, job):
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(kit.spiceinit, self.folder / ".spiceinit")
        shutil.copy(netlist_path, self.folder / Path(netlist_path).name)
        (self.folder / "circuit.sp").write_text(deck.circuit(job))
        self.count = 0
        self.ended = self._load_check(kit, deck, job)
        if self.ended:
            self.process = None
            return
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", "circuit.sp"], cwd=self.folder,
                                            env=kit.environment(), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.process = None
            self.ended = "ngspice or stdbuf is not on PATH"

    def _load_check(self, kit, deck, job):
        """Why the circuit does not load cleanly, or None. In pipe mode ngspice asks on stdin
        whether to run a circuit with parameter errors and reads the points' commands as answers,
        so the circuit is first loaded in batch mode with one operating point."""
        text = deck.circuit(job).replace(".control\n", f".control\nop\necho {LOADED}\n", 1)
        (self.folder / "load_check.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "load_check.sp"], cwd=self.folder, env=kit.environment(),
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            return "ngspice is not on PATH"
        log = result.stdout + result.stderr
        (self.folder / "load_check.log").write_text(log)
        failure = point_failure(log)
        if result.returncode != 0 or failure or LOADED not in log.splitlines():
            return f"the circuit did not load cleanly (exit {result.returncode}): {failure or 'no load marker'}"
        return None

    def run(self, deck, job):
        """The outcome of one point and the log text that ngspice wrote for it."""
        if self.ended:
            return Outcome(None, self.ended), ""
        index = self.count
        self.count += 1
        data = self.folder / f"point{index}.txt"
        try:
            self.process.stdin.write(f"{deck._control(job, index, data.name)}\necho {DONE} {index}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.ended = f"ngspice ended with exit {self.process.wait()}"
            return Outcome(None, self.ended), ""
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.ended = f"ngspice ended with exit {self.process.wait()}"
                return Outcome(None, self.ended), "".join(lines)
            if line.strip() == f"{DONE} {index}":
                break
            lines.append(line)
        log = "".join(lines)
        part = split_log("".join(line for line in lines if not PROMPT.match(line))).get(index)
        if part is None:
            return Outcome(None, "no log for this point"), log
        failure = point_failure(part)
        if failure:
            return Outcome(None, failure), log
        trace = read_trace(data)
        data.unlink(missing_ok=True)
        if trace is None:
            return Outcome(None, "no readable trace"), log
        return Outcome(trace, None), log

    def close(self):
        if self.process is None or self.process.poll() is not None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.process.stdout.read()
        self.process.wait()


class Runner:
    """Runs points in one folder per worker, one ngspice thread each. Each worker keeps an ngspice
    session for each of the last few decks and netlists it ran."""

    def __init__(self, kit, build, workers):
        self.kit = kit
        self.workers = max(1, int(workers))
        hold_folder(Path(build) / "runs")
        self.folders = [Path(build) / "runs" / f"worker{index}" for index in range(self.workers)]
        for folder in self.folders:
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
        self.free = list(self.folders)
        self.sessions = {folder: {} for folder in self.folders}
        self.lock = threading.Lock()
        self.runs = 0
        self.seconds = 0.0
        atexit.register(self.close)

    def _take(self):
        with self.lock:
            return self.free.pop()

    def _give(self, folder):
        with self.lock:
            self.free.append(folder)

    def run_batch(self, deck, netlist_path, jobs):
        folder = self._take()
        try:
            return self._run(folder, deck, netlist_path, jobs)
        finally:
            self._give(folder)

    def _session(self, folder, deck, netlist_path, job):
        """The worker's live session of this deck and netlist, started where there is none."""
        key = hashlib.sha256((deck.text + str(Path(netlist_path).resolve())).encode()
                             + Path(netlist_path).read_bytes()).hexdigest()[:12]
        sessions = self.sessions[folder]
        session = sessions.pop(key, None)
        if session is None or session.ended:
            if session is not None:
                session.close()
            session = Session(self.kit, folder / f"{deck.name}-{key}", deck, netlist_path, job)
        sessions[key] = session
        while len(sessions) > SESSIONS_PER_WORKER:
            sessions.pop(next(iter(sessions))).close()
        return session

    def _run(self, folder, deck, netlist_path, jobs):
        started = time.monotonic()
        session = self._session(folder, deck, netlist_path, jobs[0])
        outcomes, logs = [], []
        for job in jobs:
            if session.ended:
                outcomes.append(Outcome(None, f"{session.ended} before this point"))
                logs.append("")
                continue
            outcome, log = session.run(deck, job)
            outcomes.append(outcome)
            logs.append(log)
        (folder / "batch.log").write_text("".join(logs))

        # keep the log of every failed point, because the worker's next batch overwrites batch.log
        failed = [f"* {deck.name} {netlist_path} {job.key}: {outcome.error}\n{log}"
                  for job, outcome, log in zip(jobs, outcomes, logs) if outcome.error]
        if failed:
            with open(folder / "failed.log", "a") as stream:
                stream.write("".join(failed))
        with self.lock:
            self.runs += len(jobs)
            self.seconds += time.monotonic() - started
        return outcomes

    def close(self):
        """End every session, so that the CPU time of ngspice counts as its children's."""
        for sessions in self.sessions.values():
            while sessions:
                sessions.popitem()[1].close()

    def map(self, function, items):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, items))
