# Time-step convergence of the latch and the set-and-reset flop

import pytest

from yagelib import arcs, cells, characterise, netlist

CELLS = ("sg13g2_dlhrq_1", "sg13g2_sdfbbp_1")
SLEWS = (0.0186, 2.5074)
HALF = 0.5
LIMIT = 1e-4


def cases():
    result = []
    for name in CELLS:
        for arc in arcs.cell_arcs(cells.load_cell(name)):
            for slew in SLEWS:
                result.append((name, arc.name, slew))
    return result


def search(kit, corner, header, cache, make_runner, paths, name, tasks, scale):
    runner = make_runner(name)
    characterise.Characteriser(kit, corner, header, runner, cache, paths, log=print, step_scale=scale).run(list(tasks.values()))
    runner.close()


@pytest.fixture(scope="module")
def searched(kit, corner, header, cache, make_runner, work_folder, committed):
    paths = {name: netlist.write_fresh(kit, name, corner, work_folder("convergence_cells")) for name in CELLS}

    # search every point at the default step, around the committed value where there is one
    coarse = {}
    for name, arc_name, slew in cases():
        cell = cells.load_cell(name)
        arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == arc_name)
        point = (slew, slew) if arc.kind in ("recovery", "removal") else (slew,)
        coarse[(name, arc_name, slew)] = characterise.new_task(cell, arc, arc.states[0], point, header,
                                                               around=committed(cell, arc, arc.states[0], point))
    print(f"searching {len(coarse)} points at each deck's own step")
    search(kit, corner, header, cache, make_runner, paths, "convergence_cells_1.0", coarse, 1.0)

    # Search again at half the step from the first search's last bracket. Both searches then
    # stand on the same grid of x, so a difference is the step's own and not bisection rounding.
    fine = {}
    for key, task in coarse.items():
        if task.error is None:
            low, high = task.search.interval()
            fine[key] = characterise.new_task(task.cell, task.arc, task.state, task.point, header,
                                              around=(low + high) / 2, span=(high - low) / 2)
    print(f"searching {len(fine)} points at half the step")
    search(kit, corner, header, cache, make_runner, paths, f"convergence_cells_{HALF}", fine, HALF)
    return {1.0: coarse, HALF: fine}


@pytest.mark.parametrize("case", cases(), ids=lambda case: f"{case[0]}-{case[1]}-{case[2]:g}")
def test_halved_steps_move_no_value(searched, case):
    coarse, fine = searched[1.0][case], searched[HALF].get(case)
    assert coarse.error is None, coarse.error
    assert fine is not None and fine.error is None, fine.error
    move = fine.search.value - coarse.search.value
    print(f"{coarse.label()}: {coarse.search.value * 1e3:.4f} ps, halved steps {fine.search.value * 1e3:.4f} ps, "
          f"move {move * 1e3:+.4f} ps")
    assert abs(move) < LIMIT
