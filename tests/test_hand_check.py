# Recovery hand check in a separate deck

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yagelib import characterise

TEMPLATE = Path(__file__).parent / "cases" / "hand_recovery.sp"
SLEW = 0.0186
RAMP = SLEW / (0.8 - 0.2)
CLOCK = 3.0
WATCH = 2.5
WINDOW = 2.0
MARGIN = 0.0005
PUSH_OUT = 1.1
HALF_SUPPLY = 0.6
PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


@pytest.fixture(scope="module")
def product(make_characteriser, cell, header, arc_state):
    arc, state = arc_state("recovery", "d1")
    task = characterise.new_task(cell, arc, state, (SLEW, SLEW), header)
    print(f"characterising {task.label()}")
    make_characteriser("hand_check").run([task])
    row = characterise.records([task])[0]
    assert row["error"] is None, row["error"]
    return row


def write_deck(folder, kit, netlist_path, release):
    """The hand deck with the release's 50% point at release ns."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(netlist_path, folder / "sg13g2_dfrbp_1.sp")
    times = {
        "clock_start": CLOCK - RAMP / 2,
        "clock_end": CLOCK + RAMP / 2,
        "release_start": release - RAMP / 2,
        "release_end": release + RAMP / 2,
        "stop": CLOCK + WINDOW,
        "watch": WATCH,
    }
    text = TEMPLATE.read_text().format(**{name: f"{value:.7f}" for name, value in times.items()})
    (folder / "hand.sp").write_text(text)


def measure(output):
    """Q at the watch time, and Q's first rise through half supply (None when it never rises)."""
    start = re.search(r"^qstart\s*=\s*(\S+)", output, re.M)
    rise = re.search(r"^tq\s*=\s*(\S+)", output, re.M)
    assert start, f"no start level in the ngspice log:\n{output}"
    return float(start.group(1)), float(rise.group(1)) * 1e9 if rise else None


def test_hand_check_brackets_recovery(product, kit, netlist_path, work_folder):
    recovery, nominal = product["value"], product["nominal"]
    limit = PUSH_OUT * nominal
    print(f"product recovery {recovery * 1e3:.3f} ps, nominal delay {nominal * 1e3:.3f} ps, limit {limit * 1e3:.3f} ps")

    # check the cell's pin order
    first = Path(netlist_path).read_text().splitlines()[0].split()
    assert first[2:] == PORTS

    # start both runs
    releases = {"early": CLOCK - recovery - MARGIN, "late": CLOCK - recovery + MARGIN}
    runs = {}
    for name, release in releases.items():
        folder = work_folder("hand_check") / name
        write_deck(folder, kit, netlist_path, release)
        runs[name] = subprocess.Popen(["ngspice", "-b", "hand.sp"], cwd=folder, env=kit.environment(),
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # measure the clock-to-Q delays
    delays = {}
    for name, run in runs.items():
        output, _ = run.communicate(timeout=300)
        (work_folder("hand_check") / name / "hand.log").write_text(output)
        assert run.returncode == 0, f"{name} run failed:\n{output}"
        start, rise = measure(output)
        assert start < HALF_SUPPLY, f"{name} run: Q starts at {start} V"
        delays[name] = None if rise is None else rise - CLOCK

    # judge both runs
    early, late = delays["early"], delays["late"]
    early_captures = early is not None and 0 < early <= limit
    late_captures = late is not None and 0 < late <= limit
    for name, delay, captured in (("early", early, early_captures), ("late", late, late_captures)):
        shown = "no rise" if delay is None else f"delay {delay * 1e3:.3f} ps"
        print(f"release {MARGIN * 1e3:g} ps {name}: {shown}, {'captures' if captured else 'does not capture'}")
    assert early_captures
    assert not late_captures
