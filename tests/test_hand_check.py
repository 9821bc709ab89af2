# Hand checks of constraints in separate decks

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yagelib import characterise

CASES = Path(__file__).parent / "cases"
FAST = 0.0186
SLOW = 2.5074
SLEW_FRACTION = 0.8 - 0.2
RAMP = FAST / SLEW_FRACTION
CLOCK = 3.0
WATCH = 2.5
WINDOW = 2.0
STOP_MARGIN = 0.01
MARGIN = 0.0005
PUSH_OUT = 1.1
HALF_SUPPLY = 0.6
PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]

# The hand decks' preset clocking ends at 2.031 ns. The reset is released no earlier than 0.5 ns
# after that, even in the nominal run, whose release leads the clock edge by 2 ns.
PRESET_END = 2.031
SETTLE = 0.5
NOMINAL_RELEASE = 2.0

# Recovery and removal at the symmetric point and at both asymmetric corners, as (constrained,
# related) slews. The kit's recovery runs from about -29 ps at (FAST, SLOW) to about 566 ps at
# (SLOW, FAST), so a swap of the two slews misses by hundreds of ps.
WINDOW_POINTS = {"fast": (FAST, FAST), "fast_slow": (FAST, SLOW), "slow_fast": (SLOW, FAST)}
POINTS = {"clock_low": ("clock_low", "capture1", (FAST,))}
for name, point in WINDOW_POINTS.items():
    POINTS[f"recovery_{name}"] = ("recovery", "d1_clocked", point)
    POINTS[f"removal_{name}"] = ("removal", "d1_clocked", point)

# The wide pulse of the independent nominal run, and how far a product's nominal delay may stray
# from the hand deck's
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
    return dict(zip(tasks, characterise.records(list(tasks.values()))))


def product(products, name):
    """The product's row of one point, which must have a value."""
    row = products[name]
    assert row["error"] is None, f"{name}: {row['error']}"
    return row


def window_times(point, release):
    """Clock and release ramps (ns) of a recovery or removal hand run, with its clock edge."""
    constrained, related = (slew / SLEW_FRACTION for slew in point)
    clock = PRESET_END + SETTLE + NOMINAL_RELEASE + related / 2 + constrained
    moment = clock + release
    times = {
        "clock_start": clock - related / 2,
        "clock_end": clock + related / 2,
        "release_start": moment - constrained / 2,
        "release_end": moment + constrained / 2,
        "watch": PRESET_END + SETTLE / 2,
        "window_end": clock + WINDOW,
        "stop": clock + WINDOW + STOP_MARGIN,
    }
    return clock, times


@pytest.fixture(scope="module", autouse=True)
def pin_order(netlist_path):
    first = Path(netlist_path).read_text().splitlines()[0].split()
    assert first[2:] == PORTS


def start(folder, kit, netlist_path, template, times):
    """Fill a hand deck's times (ns) and start ngspice on it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(netlist_path, folder / Path(netlist_path).name)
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


@pytest.mark.parametrize("where", WINDOW_POINTS)
def test_hand_check_brackets_recovery(products, kit, netlist_path, work_folder, where):
    row = product(products, f"recovery_{where}")
    recovery, product_nominal = row["value"], row["nominal"]
    point = WINDOW_POINTS[where]
    print(f"slews {point}: product recovery {recovery * 1e3:.3f} ps, nominal delay {product_nominal * 1e3:.3f} ps")

    # start the early, late and nominal runs
    releases = {"early": -recovery - MARGIN, "late": -recovery + MARGIN, "nominal": -NOMINAL_RELEASE}
    runs = {}
    for name, release in releases.items():
        clock, times = window_times(point, release)
        folder = work_folder("hand_check") / f"recovery_{where}" / name
        runs[name] = folder, clock, start(folder, kit, netlist_path, "hand_recovery.sp", times)

    # measure the clock-to-Q delays
    delays = {}
    for name, (folder, clock, run) in runs.items():
        result = finish(folder, run, ["qstart"])
        assert result["qstart"] < HALF_SUPPLY, f"{name} run: Q starts at {result['qstart']} V"
        delays[name] = result["tq"] - clock if "tq" in result else None

    # compare the nominal delays
    nominal = delays["nominal"]
    assert nominal is not None and nominal > 0, f"the nominal run did not capture: {show(nominal)}"
    ratio = product_nominal / nominal
    limit = PUSH_OUT * nominal
    print(f"hand nominal delay {nominal * 1e3:.3f} ps, the product's is {ratio:.4f} of it, limit {limit * 1e3:.3f} ps")

    # judge both runs against the hand deck's own limit
    early, late = delays["early"], delays["late"]
    early_captures = early is not None and 0 < early <= limit
    late_captures = late is not None and 0 < late <= limit
    for name, delay, captured in (("early", early, early_captures), ("late", late, late_captures)):
        print(f"release {MARGIN * 1e3:g} ps {name}: {show(delay)}, {'captures' if captured else 'does not capture'}")
    assert abs(ratio - 1) <= NOMINAL_TOLERANCE
    assert early_captures
    assert not late_captures


@pytest.mark.parametrize("where", WINDOW_POINTS)
def test_hand_check_brackets_removal(products, kit, netlist_path, work_folder, where):
    removal = product(products, f"removal_{where}")["value"]
    point = WINDOW_POINTS[where]
    print(f"slews {point}: product removal {removal * 1e3:.3f} ps")

    # start both runs
    releases = {"early": removal - MARGIN, "late": removal + MARGIN}
    runs = {}
    for name, release in releases.items():
        clock, times = window_times(point, release)
        folder = work_folder("hand_check") / f"removal_{where}" / name
        runs[name] = folder, clock, start(folder, kit, netlist_path, "hand_removal.sp", times)

    # read Q in both runs
    results, clocks = {}, {}
    for name, (folder, clock, run) in runs.items():
        results[name] = finish(folder, run, ["qstart", "qpeak", "qend"])
        clocks[name] = clock
        assert results[name]["qstart"] < HALF_SUPPLY, f"{name} run: Q starts at {results[name]['qstart']} V"

    # judge the early release
    early = results["early"]
    rise = early["tq"] - clocks["early"] if "tq" in early else None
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
    row = product(products, "clock_low")
    width, nominal = row["value"], row["nominal"]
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
