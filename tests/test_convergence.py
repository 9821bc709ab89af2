# Time-step convergence of bisected figures

import pytest

from yagelib import characterise

FAST = 0.0186
MIDDLE = 0.51636
SLOW = 2.5074
HALF = 0.5
LIMIT = 1e-4
PAIRS = 2

CASES = [
    ("recovery", "d1_clocked", (FAST, FAST)),
    ("recovery", "d1_clocked", (SLOW, SLOW)),
    ("recovery", "d1_clocked", (MIDDLE, FAST)),
    ("recovery", "d1_clocked", (FAST, SLOW)),
    ("removal", "d1_clocked", (FAST, FAST)),
    ("removal", "d1_clocked", (MIDDLE, FAST)),
    ("removal", "d1_clocked", (FAST, SLOW)),
    ("removal", "d1_clocked", (SLOW, SLOW)),
    ("removal", "d1_quiet", (SLOW, FAST)),
    ("clock_high", "capture1", (FAST,)),
    ("clock_high", "capture1", (SLOW,)),
    ("clock_low", "capture1", (FAST,)),
    ("clock_low", "capture1", (SLOW,)),
    ("reset_b_pulse", "clk1", (FAST,)),
    ("reset_b_pulse", "clk1", (SLOW,)),
]


def label(case):
    arc_name, state_name, point = case
    return f"{arc_name}-{state_name}-{'/'.join(f'{slew:g}' for slew in point)}"


@pytest.fixture(scope="module")
def pairs(make_characteriser, cell, header, arc_state, committed):
    # Batch the runs in pairs. Each round holds four recovery and removal runs of one deck, which
    # would otherwise be queued on one worker while the other finishes its two pulse runs early.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "BATCH", PAIRS)
        return search_both_steps(make_characteriser, cell, header, arc_state, committed)


def search_both_steps(make_characteriser, cell, header, arc_state, committed):
    # search every point at the default step, around the committed value where there is one
    coarse = []
    for arc_name, state_name, point in CASES:
        arc, state = arc_state(arc_name, state_name)
        coarse.append(characterise.new_task(cell, arc, state, point, header,
                                            around=committed(cell, arc, state, point)))
    print(f"searching {len(coarse)} points at each deck's own step")
    make_characteriser("convergence_coarse").run(coarse)
    coarse_rows = characterise.records(coarse)

    # Search again at half the step from the first search's last bracket. Both searches then
    # stand on the same grid of x, so a difference is the step's own and not bisection rounding.
    fine = {}
    for case, task, row in zip(CASES, coarse, coarse_rows):
        if row["error"] is None:
            low, high = task.search.interval()
            fine[label(case)] = characterise.new_task(cell, task.arc, task.state, task.point, header,
                                                      around=(low + high) / 2, span=(high - low) / 2)
    print(f"searching {len(fine)} points at half the step")
    make_characteriser("convergence_fine", step_scale=HALF).run(list(fine.values()))

    pairs = {}
    for case, row in zip(CASES, coarse_rows):
        task = fine.get(label(case))
        pairs[label(case)] = (row, characterise.records([task])[0] if task else None)
    return pairs


def shown(row):
    limited = ", edge limited" if row["edge_limited"] else ""
    return "no value" if row["value"] is None else f"{row['value'] * 1e3:.4f} ps{limited}"


@pytest.mark.parametrize("case", CASES, ids=label)
def test_half_step_agrees(pairs, case):
    coarse, fine = pairs[label(case)]
    assert coarse["error"] is None, f"at the deck's step: {coarse['error']}"
    assert fine["error"] is None, f"at half the step: {fine['error']}"

    # compare the pair
    difference = (fine["value"] - coarse["value"]) * 1e3
    print(f"{label(case)}: {shown(coarse)} at the deck's step, {shown(fine)} at half of it, "
          f"difference {difference:+.4f} ps")
    if coarse["edge_limited"]:
        assert fine["edge_limited"]
    assert abs(fine["value"] - coarse["value"]) < LIMIT
