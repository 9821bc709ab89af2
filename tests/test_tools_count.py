# Linked instances against mapped flops

from pathlib import Path

import pytest

from yagelib.checks import tools
from yagelib.checks.tools import MapResult, StaResult, check_cell, storage_cells

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_ff.lib"
TINY_SCAN = CASES / "tools" / "tiny_scan.lib"


def stand_ins(monkeypatch, tmp_path, cell, flops, instances):
    """Replace Yosys and OpenSTA by results that map flops and link instances of the cell, with no
    other problem."""
    netlist = tmp_path / "mapped.v"

    def map_design(liberty, out, name, design, top):
        return MapResult(Path(liberty), netlist, None, flops, {name: flops}, {})

    def sta_link(liberty, netlist_path, out, top, clock):
        names = {f"stage{index}": cell.name for index in range(instances)}
        found = {name: set(cell.asynchronous) for name in names}
        clocks = {name: {cell.clock} for name in names}
        return StaResult(Path(liberty), Path(netlist_path), tmp_path / "sta_link.log", names, found, found, clocks,
                         clocks, [])

    monkeypatch.setattr(tools, "map_design", map_design)
    monkeypatch.setattr(tools, "sta_link", sta_link)


# four flops mapped by Yosys
@pytest.mark.parametrize("instances, passes", [(3, False), (4, True), (5, False)],
                         ids=["one_fewer", "equal", "one_more"])
def test_linked_instances_must_equal_mapped_flops(monkeypatch, tmp_path, instances, passes):
    cell = storage_cells(TINY)["sg13g2_dfrbp_1"]
    stand_ins(monkeypatch, tmp_path, cell, 4, instances)

    result = check_cell(TINY, cell, tmp_path)

    print(f"{instances} instances for 4 flops: {result.problems or 'pass'}")
    assert result.passed == passes
    if not passes:
        assert result.problems == [f"OpenSTA linked {instances} instances for 4 flops"]


# four flops of a structural chain
@pytest.mark.parametrize("instances, passes", [(3, False), (4, True), (5, False)],
                         ids=["one_fewer", "equal", "one_more"])
def test_chain_instances_must_equal_its_stages(monkeypatch, tmp_path, instances, passes):
    cell = storage_cells(TINY_SCAN)["sg13g2_sdfbbp_1"]
    assert not cell.mappable
    stand_ins(monkeypatch, tmp_path, cell, 4, instances)

    result = check_cell(TINY_SCAN, cell, tmp_path)

    print(f"{instances} instances for a chain of {tools.STAGES}: {result.problems or 'pass'}")
    assert result.passed == passes
    if not passes:
        assert result.problems == [f"OpenSTA linked {instances} instances for {tools.STAGES} flops"]
