# Deselected scan input of a scan flop

import pytest

from yagelib import arcs, cells, characterise, netlist

CELL = "sg13g2_sdfrbp_2"
POINT = (0.0186, 0.0186)

# The bisection width and the half-step bound of the time step
LIMIT = 0.0002


@pytest.mark.parametrize("arc_name, state_name, pin", [("recovery", "d1_clocked", "SCD"), ("removal", "scd1_quiet", "D")])
def test_deselected_input_does_not_move_the_value(kit, corner, header, cache, make_runner, work_folder,
                                                  arc_name, state_name, pin):
    cell = cells.load_cell(CELL)
    path = netlist.write_fresh(kit, CELL, corner, work_folder("scan_paths"))
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == arc_name)
    state = next(state for state in arc.states if state.name == state_name)

    # the state as measured, and the same with the deselected input at the loaded level
    other = arcs.State(f"{state.name}_{pin.lower()}_same", "", {**state.values, pin: 1 - state.values[pin]}, state.data)
    tasks = [characterise.new_task(cell, arc, entry, POINT, header) for entry in (state, other)]
    print(f"characterising {tasks[0].label()} with {pin} at {state.values[pin]} and at {other.values[pin]}")
    characterise.Characteriser(kit, corner, header, make_runner("scan_paths"), cache, {CELL: path}, log=print).run(tasks)

    values = [task.search.value for task in tasks]
    assert all(task.error is None for task in tasks), [task.error for task in tasks]
    print(f"{pin} opposite: {values[0] * 1e3:.3f} ps, {pin} at the loaded level: {values[1] * 1e3:.3f} ps")
    assert abs(values[0] - values[1]) <= LIMIT
