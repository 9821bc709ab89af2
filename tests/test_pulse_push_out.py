# Clean capture at the minimum pulse width

from yagelib import arcs, characterise

SLEW = 0.0186


def measure(make_characteriser, header, cell, arc, state, name):
    task = characterise.new_task(cell, arc, state, (SLEW,), header)
    make_characteriser(name).run([task])
    row = characterise.records([task])[0]
    assert row["error"] is None, row["error"]
    return row


def test_low_clock_pulse_captures_cleanly(make_characteriser, header, cell, arc_state, monkeypatch):
    arc, state = arc_state("clock_low", "capture1")

    # measure with the push-out rule
    row = measure(make_characteriser, header, cell, arc, state, "push_out")
    ratio = row["delay_at_value"] / row["nominal"]
    print(f"with the rule: width {row['value'] * 1000:.2f} ps, delay {ratio:.3f} of nominal")
    assert not row["edge_limited"]
    assert ratio <= arcs.PUSH_OUT

    # measure again with Q allowed to arrive anywhere in the window
    monkeypatch.setattr(arcs, "PUSH_OUT", 1000.0)
    bare = measure(make_characteriser, header, cell, arc, state, "bare")
    bare_ratio = bare["delay_at_value"] / bare["nominal"]
    print(f"without it: width {bare['value'] * 1000:.2f} ps, delay {bare_ratio:.3f} of nominal")

    # the bare criterion accepts a narrower pulse that leaves Q slow
    assert bare["value"] < row["value"]
    assert bare_ratio > 1.5
