# Worst-state merge and cell writer tests

import pytest
from liberty.parser import parse_liberty

from yagelib import arcs, cells, liberty
from yagelib.liberty import LibertyError

CELL = "sg13g2_dfrbp_1"
INDEX = (0.0186, 0.51636, 1.263, 2.5074)


# merge states
def test_worst_takes_larger_value_each_point():
    first = {(0.0186,): 0.30, (2.5074,): 0.70}
    second = {(0.0186,): 0.35, (2.5074,): 0.65}

    assert liberty.worst_over_states([first, second]) == {(0.0186,): 0.35, (2.5074,): 0.70}
    assert liberty.worst_over_states([second, first]) == {(0.0186,): 0.35, (2.5074,): 0.70}


def test_worst_refuses_different_points():
    with pytest.raises(LibertyError, match="different points"):
        liberty.worst_over_states([{(0.0186,): 0.3}, {(2.5074,): 0.3}])


def test_worst_refuses_empty_list():
    with pytest.raises(LibertyError):
        liberty.worst_over_states([])


# write the cell group
def points(arc):
    if arc.kind in ("recovery", "removal"):
        return [(constrained, related) for constrained in INDEX for related in INDEX]
    return [(slew,) for slew in INDEX]


def value(arc_number, state_number, point_number):
    """Distinct values in which the worse state alternates from point to point."""
    swap = 0.005 if (state_number + point_number) % 2 else 0.0
    return round(arc_number + 0.01 * point_number + swap + 0.0001 * state_number, 6)


def made_up_rows(cell_arcs):
    rows = []
    for arc_number, arc in enumerate(cell_arcs, start=1):
        for state_number, state in enumerate(arc.states):
            for point_number, point in enumerate(points(arc)):
                rows.append({"cell": CELL, "arc": arc.name, "kind": arc.kind, "state": state.name,
                             "point": list(point), "value": value(arc_number, state_number, point_number),
                             "edge_limited": False, "nominal": 0.2, "delay_at_value": 0.21, "runs": 12,
                             "error": None})
    return rows


def test_unconditional_clock_pulse_is_worst():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)[0]

    # find the CLK pulse group that has no when condition
    library = parse_liberty(f"library (check) {{\n{text}}}\n")
    clock = library.get_groups("cell")[0].get_groups("pin", "CLK")[0]
    plain = [group for group in clock.get_groups("timing")
             if group["timing_type"] == "min_pulse_width" and group.get("when") is None]
    assert len(plain) == 1

    # compare each edge with the larger of the two capture states
    for edge, name in (("rise_constraint", "clock_high"), ("fall_constraint", "clock_low")):
        arc_number = next(number for number, arc in enumerate(cell_arcs, start=1) if arc.name == name)
        expected = [max(value(arc_number, 0, point), value(arc_number, 1, point)) for point in range(len(INDEX))]
        written = plain[0].get_groups(edge)[0].get_array("values")[0]
        assert list(written) == pytest.approx(expected, abs=1e-9)


def test_missing_worst_state_leaves_the_arc_out():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    # fail one point of the state that is worse there
    failed = next(row for row in rows if row["arc"] == "clock_low" and row["state"] == "capture1"
                  and row["point"] == [INDEX[0]])
    other = next(row for row in rows if row["arc"] == "clock_low" and row["state"] == "capture0"
                 and row["point"] == [INDEX[0]])
    assert failed["value"] > other["value"]
    failed["value"] = None
    failed["error"] = "failed run at x=0.050000 ns: no readable trace"

    text, left_out = liberty.cell_text(cell, cell_arcs, rows, 52.6)

    # expect no fall constraint in any group, and the high pulse still written
    print(f"left out: {left_out}")
    assert set(left_out) == {"clock_low"}
    assert "capture1" in left_out["clock_low"]
    clock = parse_liberty(f"library (check) {{\n{text}}}\n").get_groups("cell")[0].get_groups("pin", "CLK")[0]
    pulses = [group for group in clock.get_groups("timing") if group["timing_type"] == "min_pulse_width"]
    assert pulses and all(not group.get_groups("fall_constraint") for group in pulses)
    assert all(group.get_groups("rise_constraint") for group in pulses)


def test_cell_with_no_complete_arc_is_refused():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = [dict(row, value=None, error="no readable trace") for row in made_up_rows(cell_arcs)]

    with pytest.raises(LibertyError, match="no arc with a value"):
        liberty.cell_text(cell, cell_arcs, rows, 52.6)


def test_history_states_give_one_worst_recovery_group():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)[0]

    # the clock histories have no pin condition, so only the worst group is written
    library = parse_liberty(f"library (check) {{\n{text}}}\n")
    reset = library.get_groups("cell")[0].get_groups("pin", "RESET_B")[0]
    for kind in ("recovery", "removal"):
        groups = [group for group in reset.get_groups("timing") if group["timing_type"] == f"{kind}_rising"]
        assert len(groups) == 1
        assert groups[0].get("when") is None

        # compare each point with the larger of the two histories
        arc_number = next(number for number, arc in enumerate(cell_arcs, start=1) if arc.name == kind)
        expected = [max(value(arc_number, 0, point), value(arc_number, 1, point)) for point in range(len(INDEX) ** 2)]
        written = [entry for row in groups[0].get_groups("rise_constraint")[0].get_array("values") for entry in row]
        assert written == pytest.approx(expected, abs=1e-9)


def test_two_states_with_the_same_when_are_refused():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    # give both capture states of the high clock pulse the condition D
    high = next(arc for arc in cell_arcs if arc.name == "clock_high")
    states = tuple(arcs.State(state.name, "D", state.values) for state in high.states)
    cell_arcs = [arcs.Arc(**{**arc.__dict__, "states": states}) if arc is high else arc for arc in cell_arcs]

    with pytest.raises(LibertyError, match="same when"):
        liberty.cell_text(cell, cell_arcs, rows, 52.6)[0]


def test_each_table_carries_its_own_index():
    cell = cells.load_cell(CELL)
    cell_arcs = [arc for arc in arcs.cell_arcs(cell) if arc.name in ("recovery", "clock_high")]
    constrained = (0.0186, 0.1, 0.51636, 1.263, 2.5074)
    related = (0.0186, 0.05, 0.2, 0.51636, 1.263, 2.5074)
    slews = (0.0186, 0.065, 0.51636, 1.263, 2.5074)
    rows = []
    for arc in cell_arcs:
        points = [(c, r) for c in constrained for r in related] if arc.kind == "recovery" else [(s,) for s in slews]
        for state_number, state in enumerate(arc.states):
            rows += [{"cell": CELL, "arc": arc.name, "kind": arc.kind, "state": state.name, "point": list(point),
                      "value": 0.1 + 0.01 * number + 0.001 * state_number, "edge_limited": False, "nominal": 0.2,
                      "delay_at_value": 0.21, "runs": 10, "error": None} for number, point in enumerate(points)]
    cell = cells.Cell(**{**cell.__dict__, "inputs": ("CLK", "D", "RESET_B")})

    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)[0]

    library = parse_liberty(f"library (check) {{\n{text}}}\n")
    reset = library.get_groups("cell")[0].get_groups("pin", "RESET_B")[0]
    table = reset.get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert list(table.get_array("index_1")[0]) == pytest.approx(constrained)
    assert list(table.get_array("index_2")[0]) == pytest.approx(related)
    assert len(table.get_array("values")) == len(constrained)
    clock = library.get_groups("cell")[0].get_groups("pin", "CLK")[0]
    pulse = clock.get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert list(pulse.get_array("index_1")[0]) == pytest.approx(slews)


# scan flops and latches
def scan_rows(cell, cell_arcs):
    rows = []
    for arc_number, arc in enumerate(cell_arcs, start=1):
        for state_number, state in enumerate(arc.states):
            for point_number, point in enumerate(points(arc)):
                rows.append({"cell": cell.name, "arc": arc.name, "kind": arc.kind, "state": state.name,
                             "point": list(point), "value": value(arc_number, state_number, point_number),
                             "edge_limited": False, "nominal": 0.2, "delay_at_value": 0.21, "runs": 12,
                             "error": None})
    return rows


def test_scan_histories_share_their_path_group():
    cell = cells.load_cell("sg13g2_sdfrbp_2")
    cell_arcs = arcs.cell_arcs(cell)
    rows = scan_rows(cell, cell_arcs)

    text, left_out = liberty.cell_text(cell, cell_arcs, rows, 60.0)

    # one worst group and one group per data path, each the worse of its two histories
    assert not left_out
    reset = parse_liberty(f"library (check) {{\n{text}}}\n").get_groups("cell")[0].get_groups("pin", "RESET_B")[0]
    groups = {group.get("when"): group for group in reset.get_groups("timing") if group["timing_type"] == "recovery_rising"}
    print(f"recovery groups: {sorted(str(when) for when in groups)}")
    assert set(groups) == {None, "D&!SCE", "SCD&SCE"}
    recovery = next(arc for arc in cell_arcs if arc.name == "recovery")
    arc_number = cell_arcs.index(recovery) + 1
    names = [state.name for state in recovery.states]
    assert names == ["d1_clocked", "d1_quiet", "scd1_clocked", "scd1_quiet"]
    for when, numbers in (("D&!SCE", (0, 1)), ("SCD&SCE", (2, 3)), (None, (0, 1, 2, 3))):
        expected = [max(value(arc_number, number, point) for number in numbers) for point in range(len(INDEX) ** 2)]
        written = [entry for row in groups[when].get_groups("rise_constraint")[0].get_array("values") for entry in row]
        assert written == pytest.approx(expected, abs=1e-9)


def test_scan_states_hold_the_other_data_input_opposite():
    cell = cells.load_cell("sg13g2_sdfrbp_2")
    recovery = next(arc for arc in arcs.cell_arcs(cell) if arc.name == "recovery")

    values = {state.name: {pin: level for pin, level in state.values.items() if pin != arcs.HISTORY}
              for state in recovery.states}

    assert values["d1_clocked"] == {"D": 1, "SCE": 0, "SCD": 0}
    assert values["scd1_quiet"] == {"SCD": 1, "SCE": 1, "D": 0}


def test_set_and_reset_flop_writes_both_and_their_clear_preset_values():
    cell = cells.load_cell("sg13g2_sdfbbp_1")
    cell_arcs = arcs.cell_arcs(cell)
    rows = scan_rows(cell, cell_arcs)

    text, left_out = liberty.cell_text(cell, cell_arcs, rows, 70.0)

    assert not left_out
    group = parse_liberty(f"library (check) {{\n{text}}}\n").get_groups("cell")[0]
    ff = group.get_groups("ff")[0]
    assert ff["clear"] == "!RESET_B" and ff["preset"] == "!SET_B"
    assert (ff["clear_preset_var1"], ff["clear_preset_var2"]) == ("H", "L")
    for pin in ("RESET_B", "SET_B"):
        kinds = sorted(timing["timing_type"] for timing in group.get_groups("pin", pin)[0].get_groups("timing")
                       if timing.get("when") is None)
        assert kinds == ["min_pulse_width", "recovery_rising", "removal_rising"]

    # the set arcs load 0, so their states carry the data at 0
    names = [state.name for arc in cell_arcs if arc.name == "set_b_recovery" for state in arc.states]
    assert names == ["d0_clocked", "d0_quiet", "scd0_clocked", "scd0_quiet"]


@pytest.mark.parametrize("name, enable, edge, pulse", [
    ("sg13g2_dllrq_1", "!GATE_N", "recovery_rising", "fall_constraint"),
    ("sg13g2_dlhrq_1", "GATE", "recovery_falling", "rise_constraint"),
])
def test_latch_group_and_transparent_pulse_only(name, enable, edge, pulse):
    cell = cells.load_cell(name)
    cell_arcs = arcs.cell_arcs(cell)
    rows = scan_rows(cell, cell_arcs)

    text, left_out = liberty.cell_text(cell, cell_arcs, rows, 40.0)

    assert not left_out
    group = parse_liberty(f"library (check) {{\n{text}}}\n").get_groups("cell")[0]
    latch = group.get_groups("latch")[0]
    assert latch["enable"] == enable and latch["data_in"] == "D" and latch["clear"] == "!RESET_B"
    assert not group.get_groups("ff")
    reset = group.get_groups("pin", "RESET_B")[0]
    assert sorted(timing["timing_type"] for timing in reset.get_groups("timing")) == sorted(
        ["min_pulse_width", edge, edge.replace("recovery", "removal")])
    enable_pin = group.get_groups("pin", cell.clock_pin)[0]
    pulses = enable_pin.get_groups("timing")
    print(f"{name}: {len(pulses)} pulse groups on {cell.clock_pin}")
    assert all(timing.get_groups(pulse) and len(timing.get_groups("rise_constraint")) + len(timing.get_groups("fall_constraint")) == 1
               for timing in pulses)

    # the asynchronous pulse is applied with the enable opaque, which no pin condition names
    reset_pulse = next(arc for arc in cell_arcs if arc.kind == "async_pulse")
    assert [state.values[cell.clock_pin] for state in reset_pulse.states] == [cell.opaque]
