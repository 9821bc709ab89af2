"""Yosys and OpenSTA checks"""

import re
from pathlib import Path

import pytest

from yagelib.checks import CheckError, map_design, sta_link
from yagelib.checks.tools import check_library, flop_cells, judge_link, judge_mapping

TINY = Path(__file__).parent / "cases" / "tiny_ff.lib"
FLOP_CELLS = {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"}


def variant(tmp_path, pattern, replacement, flags=0):
    text = TINY.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=flags)
    assert count > 0, f"pattern {pattern!r} not found in {TINY.name}"
    path = tmp_path / "variant.lib"
    path.write_text(changed)
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    out = tmp_path_factory.mktemp("clean")
    mapping = map_design(TINY, out)
    link = sta_link(TINY, mapping.netlist, out)
    return mapping, link


@pytest.fixture(scope="module")
def per_cell(tmp_path_factory):
    return check_library(TINY, tmp_path_factory.mktemp("per_cell"))


def test_clean_library_maps(clean):
    mapping, _ = clean
    assert mapping.passed, mapping.problems
    assert mapping.flops == 4
    assert sum(mapping.cells.values()) == 4
    assert set(mapping.cells) <= FLOP_CELLS
    assert mapping.leftover == {}


def test_clean_library_links(clean):
    _, link = clean
    assert link.passed, link.problems
    assert link.messages == []
    assert len(link.instances) == 4
    for found in (link.recovery, link.removal, link.pulse_high, link.pulse_low):
        assert found == set(link.instances)


def test_missing_ff_group_fails_mapping(tmp_path):
    liberty = variant(tmp_path, r"\n    ff \(IQ, IQN\) \{.*?\n    \}", "", flags=re.DOTALL)
    with pytest.raises(CheckError, match="yosys exited with"):
        map_design(liberty, tmp_path / "out")


def test_active_high_clear_leaves_inverters(tmp_path):
    liberty = variant(tmp_path, r'clear : "!RESET_B";', 'clear : "RESET_B";')
    mapping = map_design(liberty, tmp_path / "out")
    assert not mapping.passed
    assert mapping.leftover.get("$_NOT_") == 4


def test_liberty_warning_fails_link(tmp_path, clean):
    mapping, _ = clean
    liberty = variant(tmp_path, r"timing_type : removal_rising;", "timing_type : removal_risng;")
    link = sta_link(liberty, mapping.netlist, tmp_path / "out")
    assert not link.passed
    assert any(line.startswith("Warning") for line in link.messages)


def test_missing_liberty_raises(tmp_path, clean):
    mapping, _ = clean
    missing = tmp_path / "absent.lib"
    with pytest.raises(CheckError, match="does not exist"):
        map_design(missing, tmp_path / "out")
    with pytest.raises(CheckError, match="does not exist"):
        sta_link(missing, mapping.netlist, tmp_path / "out")


def test_truncated_liberty_raises(tmp_path):
    text = TINY.read_text()
    liberty = tmp_path / "truncated.lib"
    liberty.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError, match="yosys exited with"):
        map_design(liberty, tmp_path / "out")


def test_missing_tools_raise(tmp_path, clean, monkeypatch):
    mapping, _ = clean
    monkeypatch.setenv("PATH", "")
    with pytest.raises(CheckError, match="yosys is not on PATH"):
        map_design(TINY, tmp_path / "out")
    with pytest.raises(CheckError, match="sta is not on PATH"):
        sta_link(TINY, mapping.netlist, tmp_path / "out")


def test_one_unmapped_flop_fails():
    before = {"$_DFF_PN0_": 4}
    after = {"sg13g2_dfrbp_1": 3, "$_DFF_PN0_": 1}
    _, _, _, problems = judge_mapping(before, after, FLOP_CELLS, [])
    assert "1 of 4 flops left unmapped" in problems


def test_no_flops_raises():
    with pytest.raises(CheckError, match="no flops"):
        judge_mapping({"$_NOT_": 1}, {"$_NOT_": 1}, FLOP_CELLS, [])


def test_one_missing_removal_check_fails(clean):
    _, link = clean
    text = link.log.read_text()
    line = "Endpoint: _2_ (removal check against rising-edge clock clk)\n"
    assert line in text
    result = judge_link(text.replace(line, ""), link.liberty, link.netlist, link.log)
    assert result.removal == set(link.instances) - {"_2_"}
    assert "1 of 4 flops have no removal check: _2_" in result.problems


def test_report_without_instances_raises(clean):
    _, link = clean
    text = link.log.read_text().replace("== instances\n", "")
    with pytest.raises(CheckError, match="instances"):
        judge_link(text, link.liberty, link.netlist, link.log)


def test_flop_cells_in_library_order():
    assert flop_cells(TINY) == ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"]


def test_every_flop_cell_mapped_and_linked(per_cell):
    assert set(per_cell) == FLOP_CELLS
    for cell, result in per_cell.items():
        print(f"{cell}: {result.mapping.cells}, linked {sorted(set(result.link.instances.values()))}")
        assert result.passed, result.problems
        assert result.mapping.cells == {cell: 4}
        assert len(result.link.instances) == 4
        assert set(result.link.instances.values()) == {cell}
        for found in (result.link.recovery, result.link.removal, result.link.pulse_high, result.link.pulse_low):
            assert found == set(result.link.instances)


def test_other_flop_cells_kept_out(per_cell):
    for cell, result in per_cell.items():
        (other,) = FLOP_CELLS - {cell}
        log = result.mapping.log.read_text()
        assert f"dfflibmap options: -dont_use {other}\n" in log
        assert f"cell {other} (" not in log


def test_unmappable_cell_fails(tmp_path):
    # Drop the clear of the second cell only, so that it cannot hold a flop with asynchronous reset.
    text = TINY.read_text()
    first, second = text.split("cell (sg13g2_dfrbpq_2)")
    liberty = tmp_path / "variant.lib"
    liberty.write_text(first + "cell (sg13g2_dfrbpq_2)" + second.replace('      clear : "!RESET_B";\n', "", 1))
    results = check_library(liberty, tmp_path / "out")
    assert results["sg13g2_dfrbp_1"].passed, results["sg13g2_dfrbp_1"].problems
    failed = results["sg13g2_dfrbpq_2"]
    assert not failed.passed
    assert failed.mapping is None and failed.link is None
    assert "cannot be legalized" in failed.problems[0]


def test_inverted_clear_fails_one_cell(tmp_path):
    text = TINY.read_text()
    first, second = text.split("cell (sg13g2_dfrbpq_2)")
    liberty = tmp_path / "variant.lib"
    liberty.write_text(first + "cell (sg13g2_dfrbpq_2)" + second.replace('clear : "!RESET_B";', 'clear : "RESET_B";', 1))
    results = check_library(liberty, tmp_path / "out")
    assert results["sg13g2_dfrbp_1"].passed, results["sg13g2_dfrbp_1"].problems
    failed = results["sg13g2_dfrbpq_2"]
    assert not failed.passed
    assert failed.link is None
    assert failed.mapping.leftover.get("$_NOT_") == 4


def test_single_flop_cell_library(tmp_path):
    liberty = variant(tmp_path, r"\n  cell \(sg13g2_dfrbpq_2\) \{.*?\n  \}\n", "\n", flags=re.DOTALL)
    results = check_library(liberty, tmp_path / "out")
    assert list(results) == ["sg13g2_dfrbp_1"]
    assert results["sg13g2_dfrbp_1"].passed, results["sg13g2_dfrbp_1"].problems
    assert "dfflibmap options: \n" in results["sg13g2_dfrbp_1"].mapping.log.read_text()


def test_library_without_flop_cells_raises(tmp_path):
    liberty = variant(tmp_path, r"\n    ff \(IQ, IQN\) \{.*?\n    \}", "", flags=re.DOTALL)
    with pytest.raises(CheckError, match="no cell with an ff group"):
        check_library(liberty, tmp_path / "out")


def test_unknown_cell_raises(tmp_path):
    with pytest.raises(CheckError, match="no flop cell nokit_dff"):
        map_design(TINY, tmp_path / "out", "nokit_dff")


def test_flops_on_another_cell_fail():
    before = {"$_DFF_PN0_": 4}
    after = {"sg13g2_dfrbp_1": 3, "sg13g2_dfrbpq_2": 1}
    _, _, _, problems = judge_mapping(before, after, FLOP_CELLS, [], "sg13g2_dfrbp_1")
    assert problems == ["3 of 4 flops placed on sg13g2_dfrbp_1"]
