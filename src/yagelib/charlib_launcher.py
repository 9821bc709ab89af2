# CharLib launcher

import inspect
import json
import resource
import sys
import time
import traceback
from collections import Counter

# CharLib's own steps that start an ngspice analysis
STEPS = ("_run_input_capacitance", "_find_stabilizing_time", "_measure_cell_delays", "_measure_c2q",
         "_run_delay_trial")


def caller_step():
    for frame in inspect.stack()[2:]:
        if frame.function in STEPS:
            return frame.function
    return "other"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# This runs in CharLib's own environment, which does not hold yagelib, so it imports nothing of
# yagelib and is started by its path with python -P, to keep this folder off the module path.
def main(folder, summary_path, plain):
    from PySpice.Spice.NgSpice import Shared
    from charlib.characterizer import TestManager, run

    runs = Counter()
    calls = Counter()
    stderr = Counter()

    # count every analysis that reaches ngspice, by the CharLib step that asked for it
    original_run = Shared.NgSpiceShared.run

    def counted_run(self, *arguments, **keywords):
        runs[caller_step()] += 1
        return original_run(self, *arguments, **keywords)

    Shared.NgSpiceShared.run = counted_run

    # count the clock-to-Q probes of the setup and hold search, which may end before any run
    original_probe = TestManager.SequentialTestManager._measure_c2q

    def counted_probe(self, *arguments, **keywords):
        calls["_measure_c2q"] += 1
        try:
            return original_probe(self, *arguments, **keywords)
        except Exception as error:
            calls[f"_measure_c2q raised {type(error).__name__}: {error}"] += 1
            raise

    TestManager.SequentialTestManager._measure_c2q = counted_probe

    # PyPI's PySpice 1.5 fails a command on any line that ngspice writes to stderr except a
    # warning, and ngspice 45 writes its convergence notes there ("Note: Starting dynamic gmin
    # stepping"). Unless plain, a note no longer fails the command. Errors still do.
    original_send = Shared.NgSpiceShared._send_char

    def send_char(message_c, ngspice_id, user_data):
        shared = Shared.ffi.from_handle(user_data)
        before = shared._error_in_stderr
        result = original_send(message_c, ngspice_id, user_data)
        prefix, _, content = Shared.ffi_string_utf8(message_c).partition(" ")
        if prefix == "stderr":
            stderr[content.strip()] += 1
            if not plain and content.startswith("Note:"):
                shared._error_in_stderr = before
        return result

    Shared.NgSpiceShared._send_char = staticmethod(send_char)

    started = time.monotonic()
    failure = None
    sys.argv = ["charlib", "run", str(folder)]
    try:
        run.main()
    except SystemExit as stop:
        if stop.code not in (0, None):
            failure = f"CharLib exited with {stop.code}"
    except Exception:
        failure = traceback.format_exc()
    summary = {
        "plain": plain,
        "failure": failure,
        "runs": dict(runs),
        "calls": dict(calls),
        "stderr": dict(stderr),
        "cpu_seconds": cpu_seconds(),
        "wall_seconds": time.monotonic() - started,
    }
    with open(summary_path, "w") as handle:
        json.dump(summary, handle, indent=1)
    print(f"charlib launcher: {sum(runs.values())} ngspice analyses, {summary['cpu_seconds']:.1f} s of CPU, "
          f"{'failed' if failure else 'finished'}")
    if failure:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4) or (len(sys.argv) == 4 and sys.argv[3] != "--plain"):
        print("usage: charlib_launcher.py CONFIG_FOLDER SUMMARY_JSON [--plain]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], len(sys.argv) == 4))
