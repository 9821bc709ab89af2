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

    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)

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


def test_missing_state_value_leaves_cell_out():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    # fail one point of one state
    failed = next(row for row in rows if row["arc"] == "clock_low" and row["state"] == "capture1")
    failed["value"] = None
    failed["error"] = "failed run at x=0.050000 ns: no readable trace"

    with pytest.raises(LibertyError, match="clock_low capture1"):
        liberty.cell_text(cell, cell_arcs, rows, 52.6)


def test_history_states_give_one_worst_recovery_group():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)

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
        liberty.cell_text(cell, cell_arcs, rows, 52.6)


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

    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)

    library = parse_liberty(f"library (check) {{\n{text}}}\n")
    reset = library.get_groups("cell")[0].get_groups("pin", "RESET_B")[0]
    table = reset.get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert list(table.get_array("index_1")[0]) == pytest.approx(constrained)
    assert list(table.get_array("index_2")[0]) == pytest.approx(related)
    assert len(table.get_array("values")) == len(constrained)
    clock = library.get_groups("cell")[0].get_groups("pin", "CLK")[0]
    pulse = clock.get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert list(pulse.get_array("index_1")[0]) == pytest.approx(slews)
