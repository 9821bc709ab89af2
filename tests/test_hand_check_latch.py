# Hand check of a latch's recovery in a separate deck

import pytest

from test_hand_check import MARGIN, NOMINAL_RELEASE, NOMINAL_TOLERANCE, PUSH_OUT, HALF_SUPPLY, finish, show, start, window_times
from yagelib import arcs, cells, characterise, netlist

CELL = "sg13g2_dlhrq_1"
PORTS = ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]
FAST = 0.0186
POINT = (FAST, FAST)


@pytest.fixture(scope="module")
def latch(kit, corner, header, cache, make_runner, work_folder):
    cell = cells.load_cell(CELL)
    path = netlist.write_fresh(kit, CELL, corner, work_folder("hand_latch"))
    assert path.read_text().splitlines()[0].split()[2:] == PORTS
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.kind == "recovery")
    state = next(state for state in arc.states if state.name == "d1_clocked")

    # characterise the one point
    task = characterise.new_task(cell, arc, state, POINT, header)
    print(f"characterising {task.label()}")
    characterise.Characteriser(kit, corner, header, make_runner("hand_latch"), cache, {CELL: path}, log=print).run([task])
    row = characterise.records([task])[0]
    assert row["error"] is None, row["error"]
    return path, row


def test_hand_check_brackets_latch_recovery(latch, kit, work_folder):
    path, row = latch
    recovery, product_nominal = row["value"], row["nominal"]
    print(f"product recovery {recovery * 1e3:.3f} ps, nominal delay from the release {product_nominal * 1e3:.3f} ps")

    # start the early, late and nominal runs, released before the closing edge
    releases = {"early": -recovery - MARGIN, "late": -recovery + MARGIN, "nominal": -NOMINAL_RELEASE}
    runs = {}
    for name, release in releases.items():
        clock, times = window_times(POINT, release)
        folder = work_folder("hand_latch") / name
        runs[name] = folder, clock + release, start(folder, kit, path, "hand_latch_recovery.sp", times)

    # time Q from the release, and see that it holds after the latch closes
    delays, holds = {}, {}
    for name, (folder, moment, run) in runs.items():
        result = finish(folder, run, ["qstart", "qend"])
        assert result["qstart"] < HALF_SUPPLY, f"{name} run: Q starts at {result['qstart']} V"
        delays[name] = result["tq"] - moment if "tq" in result else None
        holds[name] = "tback" not in result and result["qend"] > HALF_SUPPLY

    # compare the nominal delays
    nominal = delays["nominal"]
    assert nominal is not None and nominal > 0 and holds["nominal"], f"the nominal run did not load: {show(nominal)}"
    ratio = product_nominal / nominal
    limit = PUSH_OUT * nominal
    print(f"hand nominal delay {nominal * 1e3:.3f} ps, the product's is {ratio:.4f} of it, limit {limit * 1e3:.3f} ps")

    # judge both runs against the hand deck's own limit
    verdicts = {}
    for name in ("early", "late"):
        delay = delays[name]
        verdicts[name] = delay is not None and 0 < delay <= limit and holds[name]
        print(f"release {MARGIN * 1e3:g} ps {name}: {show(delay)}, {'holds' if holds[name] else 'does not hold'}, "
              f"{'loads' if verdicts[name] else 'does not load'}")
    assert abs(ratio - 1) <= NOMINAL_TOLERANCE
    assert verdicts["early"]
    assert not verdicts["late"]
