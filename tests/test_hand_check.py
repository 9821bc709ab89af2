# Hand checks of constraints in separate decks

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yagelib import characterise

CASES = Path(__file__).parent / "cases"
SLEW = 0.0186
RAMP = SLEW / (0.8 - 0.2)
CLOCK = 3.0
WATCH = 2.5
WINDOW = 2.0
STOP_MARGIN = 0.01
MARGIN = 0.0005
PUSH_OUT = 1.1
HALF_SUPPLY = 0.6
PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
POINTS = {
    "recovery": ("recovery", "d1_clocked", (SLEW, SLEW)),
    "removal": ("removal", "d1_clocked", (SLEW, SLEW)),
    "clock_low": ("clock_low", "capture1", (SLEW,)),
}

# The wide pulse of the independent nominal run, and how far its delay may stray from the product's
NOMINAL_WIDTH = 2.0
NOMINAL_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def products(make_characteriser, cell, header, arc_state):
    tasks = {}
    for name, (arc_name, state_name, point) in POINTS.items():
        arc, state = arc_state(arc_name, state_name)
        tasks[name] = characterise.new_task(cell, arc, state, point, header)
        print(f"characterising {tasks[name].label()}")

    # run every point in one characteriser
    make_characteriser("hand_check").run(list(tasks.values()))
    rows = dict(zip(tasks, characterise.records(list(tasks.values()))))
    for name, row in rows.items():
        assert row["error"] is None, f"{name}: {row['error']}"
    return rows


@pytest.fixture(scope="module", autouse=True)
def pin_order(netlist_path):
    first = Path(netlist_path).read_text().splitlines()[0].split()
    assert first[2:] == PORTS


def start(folder, kit, netlist_path, template, times):
    """Fill a hand deck's times (ns) and start ngspice on it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(netlist_path, folder / "sg13g2_dfrbp_1.sp")
    text = (CASES / template).read_text().format(**{name: f"{value:.7f}" for name, value in times.items()})
    (folder / "hand.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "hand.sp"], cwd=folder, env=kit.environment(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(folder, run, levels):
    """The run's .meas results, times in ns, with None for a crossing that never happened."""
    output, _ = run.communicate(timeout=300)
    (folder / "hand.log").write_text(output)
    assert run.returncode == 0 and "aborted" not in output, f"{folder.name} run failed:\n{output}"
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)}
    for name in levels:
        assert name in found, f"{folder.name} run: no {name} in the ngspice log:\n{output}"
    return {name: value if name in levels else value * 1e9 for name, value in found.items()}


def show(delay):
    return "no rise" if delay is None else f"delay {delay * 1e3:.3f} ps"


def test_hand_check_brackets_recovery(products, kit, netlist_path, work_folder):
    recovery, nominal = products["recovery"]["value"], products["recovery"]["nominal"]
    limit = PUSH_OUT * nominal
    print(f"product recovery {recovery * 1e3:.3f} ps, nominal delay {nominal * 1e3:.3f} ps, limit {limit * 1e3:.3f} ps")

    # start both runs
    releases = {"early": CLOCK - recovery - MARGIN, "late": CLOCK - recovery + MARGIN}
    runs = {}
    for name, release in releases.items():
        times = {
            "clock_start": CLOCK - RAMP / 2,
            "clock_end": CLOCK + RAMP / 2,
            "release_start": release - RAMP / 2,
            "release_end": release + RAMP / 2,
            "stop": CLOCK + WINDOW,
            "watch": WATCH,
        }
        folder = work_folder("hand_check") / "recovery" / name
        runs[name] = folder, start(folder, kit, netlist_path, "hand_recovery.sp", times)

    # measure the clock-to-Q delays
    delays = {}
    for name, (folder, run) in runs.items():
        result = finish(folder, run, ["qstart"])
        assert result["qstart"] < HALF_SUPPLY, f"{name} run: Q starts at {result['qstart']} V"
        delays[name] = result["tq"] - CLOCK if "tq" in result else None

    # judge both runs
    early, late = delays["early"], delays["late"]
    early_captures = early is not None and 0 < early <= limit
    late_captures = late is not None and 0 < late <= limit
    for name, delay, captured in (("early", early, early_captures), ("late", late, late_captures)):
        print(f"release {MARGIN * 1e3:g} ps {name}: {show(delay)}, {'captures' if captured else 'does not capture'}")
    assert early_captures
    assert not late_captures


def test_hand_check_brackets_removal(products, kit, netlist_path, work_folder):
    removal = products["removal"]["value"]
    print(f"product removal {removal * 1e3:.3f} ps")

    # start both runs
    releases = {"early": CLOCK + removal - MARGIN, "late": CLOCK + removal + MARGIN}
    runs = {}
    for name, release in releases.items():
        times = {
            "clock_start": CLOCK - RAMP / 2,
            "clock_end": CLOCK + RAMP / 2,
            "release_start": release - RAMP / 2,
            "release_end": release + RAMP / 2,
            "watch": WATCH,
            "window_end": CLOCK + WINDOW,
            "stop": CLOCK + WINDOW + STOP_MARGIN,
        }
        folder = work_folder("hand_check") / "removal" / name
        runs[name] = folder, start(folder, kit, netlist_path, "hand_removal.sp", times)

    # read Q in both runs
    results = {}
    for name, (folder, run) in runs.items():
        results[name] = finish(folder, run, ["qstart", "qpeak", "qend"])
        assert results[name]["qstart"] < HALF_SUPPLY, f"{name} run: Q starts at {results[name]['qstart']} V"

    # judge the early release
    early = results["early"]
    rise = early["tq"] - CLOCK if "tq" in early else None
    captures = rise is not None and 0 < rise <= WINDOW and early["qend"] > HALF_SUPPLY
    print(f"release {MARGIN * 1e3:g} ps early: {show(rise)}, Q {early['qend']:.3f} V at the window end, "
          f"{'captures' if captures else 'does not capture'}")

    # judge the late release
    late = results["late"]
    holds = late["qpeak"] < HALF_SUPPLY
    print(f"release {MARGIN * 1e3:g} ps late: Q peaks at {late['qpeak']:.3f} V in the window, "
          f"{'holds' if holds else 'does not hold'}")

    assert captures
    assert holds


def test_hand_check_brackets_low_clock_pulse(products, kit, netlist_path, work_folder):
    width, nominal = products["clock_low"]["value"], products["clock_low"]["nominal"]
    limit = PUSH_OUT * nominal
    print(f"product low clock pulse {width * 1e3:.3f} ps, nominal delay {nominal * 1e3:.3f} ps, limit {limit * 1e3:.3f} ps")

    # start the wider, narrower and nominal runs
    widths = {"wider": width + MARGIN, "narrower": width - MARGIN, "nominal": NOMINAL_WIDTH}
    runs = {}
    for name, pulse in widths.items():
        trailing = CLOCK + pulse
        times = {
            "fall_start": CLOCK - RAMP / 2,
            "fall_end": CLOCK + RAMP / 2,
            "rise_start": trailing - RAMP / 2,
            "rise_end": trailing + RAMP / 2,
            "watch": WATCH,
            "window_end": trailing + WINDOW,
            "stop": trailing + WINDOW + STOP_MARGIN,
        }
        folder = work_folder("hand_check") / "clock_low" / name
        runs[name] = folder, trailing, start(folder, kit, netlist_path, "hand_clock_low.sp", times)

    # judge each run from the trailing edge
    verdicts, delays = {}, {}
    for name, (folder, trailing, run) in runs.items():
        result = finish(folder, run, ["qstart", "qend"])
        assert result["qstart"] < HALF_SUPPLY, f"{name} run: Q starts at {result['qstart']} V"
        delay = result["tq"] - trailing if "tq" in result else None
        back = "tback" in result
        verdicts[name] = delay is not None and 0 < delay <= limit and not back and result["qend"] > HALF_SUPPLY
        delays[name] = delay
        crossing = ", crosses back" if back else ""
        print(f"{name} pulse {widths[name] * 1e3:.3f} ps: {show(delay)}{crossing}, "
              f"{'captures' if verdicts[name] else 'does not capture'}")

    # compare the nominal delays
    assert verdicts["nominal"]
    ratio = delays["nominal"] / nominal
    print(f"hand nominal delay {delays['nominal'] * 1e3:.3f} ps, {ratio:.4f} of the product's")
    assert abs(ratio - 1) <= NOMINAL_TOLERANCE

    assert verdicts["wider"]
    assert not verdicts["narrower"]
