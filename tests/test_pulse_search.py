# Clock pulse search in ngspice

import pytest

from yagelib import characterise

FAST = 0.0186
EDGE_LIMITED = 0.51636
FRACTION = 0.6


@pytest.fixture(scope="module")
def rows(make_characteriser, cell, header, arc_state):
    arc, state = arc_state("clock_high", "capture1")
    tasks = [characterise.new_task(cell, arc, state, (slew,), header) for slew in (FAST, EDGE_LIMITED)]
    print(f"searching the CLK high pulse at slews {FAST} and {EDGE_LIMITED} ns")
    make_characteriser("pulse_search").run(tasks)
    return {row["point"][0]: row for row in characterise.records(tasks)}


def test_fast_pulse_is_bisected(rows):
    row = rows[FAST]
    ramp = FAST / FRACTION
    print(f"slew {FAST} ns: {row['value']} ns, edge limited {row['edge_limited']}, ramp {ramp:.6f} ns")

    assert row["error"] is None
    assert not row["edge_limited"]
    assert row["value"] > ramp


def test_slow_pulse_is_edge_limited(rows):
    row = rows[EDGE_LIMITED]
    ramp = EDGE_LIMITED / FRACTION
    print(f"slew {EDGE_LIMITED} ns: {row['value']} ns, edge limited {row['edge_limited']}, ramp {ramp:.6f} ns")

    assert row["error"] is None
    assert row["edge_limited"]
    assert row["value"] == pytest.approx(ramp, abs=1e-9)
