# Shared ngspice test set-up

import os
from pathlib import Path

import pytest

from yagelib import arcs, cells, characterise, netlist, spice
from yagelib import kit as kitmodule

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TEST_BUILD = BUILD / "tests"
CELL = "sg13g2_dfrbp_1"
# one worker per core that this process may use
WORKERS = len(os.sched_getaffinity(0))

# The cache folder can be moved with YAGELIB_TEST_CACHE, so that a cold-cache run can be timed
# without emptying the cache that the characterisation keeps in build/cache.
CACHE_VARIABLE = "YAGELIB_TEST_CACHE"

# Fresh library of every cell, committed from a full build
COMMITTED = ROOT / "libs" / "yagelib_tt_1p20V_25C_fresh.lib"


@pytest.fixture(scope="session")
def kit():
    return kitmodule.find_kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def corner():
    return kitmodule.CORNERS["tt"]


@pytest.fixture(scope="session")
def header(kit, corner):
    return kitmodule.read_header(kit.liberty(corner))


@pytest.fixture(scope="session")
def cell():
    return cells.load_cell(CELL)


@pytest.fixture(scope="session")
def netlist_path(kit, corner, cell):
    return netlist.write_fresh(kit, cell.name, corner, TEST_BUILD)


@pytest.fixture(scope="session")
def cache():
    return spice.Cache(os.environ.get(CACHE_VARIABLE) or BUILD / "cache")


@pytest.fixture(scope="session")
def work_folder():
    def folder(name):
        return TEST_BUILD / name

    return folder


@pytest.fixture(scope="session")
def make_runner(kit):
    def make(name):
        return spice.Runner(kit, TEST_BUILD / name, WORKERS)

    return make


@pytest.fixture(scope="session")
def make_characteriser(kit, corner, header, cell, netlist_path, cache, make_runner):
    def make(name, step_scale=1.0):
        return characterise.Characteriser(kit, corner, header, make_runner(name), cache, {cell.name: netlist_path},
                                          log=print, step_scale=step_scale)

    return make


@pytest.fixture(scope="session")
def arc_state(cell):
    def find(arc_name, state_name):
        arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == arc_name)
        return arc, next(state for state in arc.states if state.name == state_name)

    return find


@pytest.fixture(scope="session")
def committed():
    """Value (ns) of an arc and state at a point of the committed fresh library, None where the
    library has no such point. A search started around it takes fewer runs, and one that misses
    widens and then falls back to the arc's own bracket, so the value found does not hang on it."""
    from yagelib.checks.written import read_tables

    text = COMMITTED.read_text()
    tables = {}

    def value(cell, arc, state, point):
        if cell.name not in tables:
            tables[cell.name] = read_tables(text, [(cell, arcs.cell_arcs(cell))])
        own = tables[cell.name].get((cell.name, arc.name, state.when)) if len(arc.states) > 1 and state.when else None
        _, values = own or tables[cell.name][(cell.name, arc.name, "")]
        return values.get(tuple(point))

    return value
