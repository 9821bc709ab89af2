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


@pytest.fixture(scope="module")
def searched(kit, corner, header, cache, make_runner, work_folder):
    paths = {name: netlist.write_fresh(kit, name, corner, work_folder("convergence_cells")) for name in CELLS}
    found = {}
    for scale in (1.0, HALF):
        tasks = {}
        for name, arc_name, slew in cases():
            cell = cells.load_cell(name)
            arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == arc_name)
            point = (slew, slew) if arc.kind in ("recovery", "removal") else (slew,)
            tasks[(name, arc_name, slew)] = characterise.new_task(cell, arc, arc.states[0], point, header)
        print(f"searching {len(tasks)} points with every step control scaled by {scale}")
        runner = make_runner(f"convergence_cells_{scale}")
        characterise.Characteriser(kit, corner, header, runner, cache, paths, log=print, step_scale=scale).run(list(tasks.values()))
        runner.close()
        found[scale] = {key: task for key, task in tasks.items()}
    return found


@pytest.mark.parametrize("case", cases(), ids=lambda case: f"{case[0]}-{case[1]}-{case[2]:g}")
def test_halved_steps_move_no_value(searched, case):
    coarse, fine = searched[1.0][case], searched[HALF][case]
    assert coarse.error is None and fine.error is None, (coarse.error, fine.error)
    move = fine.search.value - coarse.search.value
    print(f"{coarse.label()}: {coarse.search.value * 1e3:.4f} ps, halved steps {fine.search.value * 1e3:.4f} ps, "
          f"move {move * 1e3:+.4f} ps")
    assert abs(move) < LIMIT
