"""Yosys and OpenSTA checks"""

import os
import re
from pathlib import Path

import pytest

from yagelib.checks import CheckError, map_design, sta_link
from yagelib.checks.tools import (
    TIME_LIMITS_S,
    check_library,
    flop_cells,
    judge_link,
    judge_mapping,
    latch_design,
    storage_cells,
)

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny_ff.lib"
TINY_LATCH = CASES / "tools" / "tiny_latch.lib"
TINY_SCAN = CASES / "tools" / "tiny_scan.lib"
CHAIN_REPORT = CASES / "tools" / "chain4_report.txt"
FLOP_CELLS = {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"}
LATCH_CELLS = {"sg13g2_dlhrq_1": ("GATE", "high"), "sg13g2_dllrq_1": ("GATE_N", "low")}
STAGES = {"stage0", "stage1", "stage2", "stage3"}
RECOVERY_GROUP = re.compile(r"\n      timing \(\) \{\n[^}]*timing_type : recovery_rising;.*?\n      \}", re.DOTALL)


def variant(tmp_path, pattern, replacement, flags=0, source=TINY):
    text = source.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=flags)
    assert count > 0, f"pattern {pattern!r} not found in {source.name}"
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
    for found in (link.recovery, link.removal):
        assert found == {name: {"RESET_B"} for name in link.instances}
    for found in (link.pulse_high, link.pulse_low):
        assert found == {name: {"CLK"} for name in link.instances}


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
    instance = sorted(link.instances)[1]
    row = re.search(rf"^{instance}/RESET_B .*\n", text, re.MULTILINE).group(0)

    # Drop the first row, which stands in the removal table
    result = judge_link(text.replace(row, "", 1), storage_cells(TINY), link.liberty, link.netlist, link.log)
    print(f"removal rows left: {sorted(result.removal)}")
    assert set(result.removal) == set(link.instances) - {instance}
    assert set(result.recovery) == set(link.instances)
    assert result.problems == [f"1 of 4 instances have no removal check on RESET_B: {instance}"]


def test_report_without_instances_raises(clean):
    _, link = clean
    text = link.log.read_text().replace("== instances\n", "")
    with pytest.raises(CheckError, match="instances"):
        judge_link(text, storage_cells(TINY), link.liberty, link.netlist, link.log)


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
        for found in (result.link.recovery, result.link.removal):
            assert found == {name: {"RESET_B"} for name in result.link.instances}
        for found in (result.link.pulse_high, result.link.pulse_low):
            assert found == {name: {"CLK"} for name in result.link.instances}
        assert result.summary == "4 flops mapped and linked"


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
    with pytest.raises(CheckError, match="no flop or latch cell nokit_dff"):
        map_design(TINY, tmp_path / "out", "nokit_dff")


def test_flops_on_another_cell_fail():
    before = {"$_DFF_PN0_": 4}
    after = {"sg13g2_dfrbp_1": 3, "sg13g2_dfrbpq_2": 1}
    _, _, _, problems = judge_mapping(before, after, FLOP_CELLS, [], "sg13g2_dfrbp_1")
    assert problems == ["3 of 4 flops placed on sg13g2_dfrbp_1"]


@pytest.fixture(scope="module")
def latches(tmp_path_factory):
    return check_library(TINY_LATCH, tmp_path_factory.mktemp("latches"))


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    return check_library(TINY_SCAN, tmp_path_factory.mktemp("scan"))


def chain_report(tmp_path):
    return (
        CHAIN_REPORT.read_text(),
        storage_cells(TINY_SCAN),
        TINY_SCAN,
        tmp_path / "chain4.v",
        tmp_path / "sta_link.log",
    )


def test_storage_cells_of_each_kind():
    cells = {**storage_cells(TINY_LATCH), **storage_cells(TINY_SCAN)}
    for name, cell in cells.items():
        print(f"{name}: {cell.kind} on {cell.clock}, asynchronous {cell.asynchronous}, levels {cell.pulse_levels}")
    assert cells["sg13g2_dlhrq_1"].pulse_levels == ("high",)
    assert cells["sg13g2_dllrq_1"].pulse_levels == ("low",)
    assert cells["sg13g2_dllrq_1"].clock == "GATE_N"
    assert cells["sg13g2_sdfbbp_1"].asynchronous == ("RESET_B", "SET_B")
    assert cells["sg13g2_sdfbbp_1"].pulse_levels == ("high", "low")
    assert not cells["sg13g2_sdfbbp_1"].mappable
    assert cells["sg13g2_dfrbp_1"].mappable


def test_latch_of_each_polarity_passes(latches):
    assert set(latches) == set(LATCH_CELLS)
    for cell, (enable, level) in LATCH_CELLS.items():
        result = latches[cell]
        print(f"{cell}: {result.summary}")
        assert result.passed, result.problems
        assert result.summary == "4 latches mapped and linked"
        assert result.mapping.cells == {cell: 4}
        assert result.mapping.leftover == {}
        assert set(result.link.instances.values()) == {cell}
        for found in (result.link.recovery, result.link.removal):
            assert found == {name: {"RESET_B"} for name in result.link.instances}
        found = result.link.pulse_high if level == "high" else result.link.pulse_low
        assert found == {name: {enable} for name in result.link.instances}

        # Expect the generated latches of the cell's own polarity
        design = (result.mapping.netlist.parent / "latch4.v").read_text()
        kind = "$_DLATCH_PN0_" if level == "high" else "$_DLATCH_NN0_"
        assert design.count(kind) == 4


def test_latch_of_wrong_polarity_leaves_inverters(tmp_path):
    cell = storage_cells(TINY_LATCH)["sg13g2_dlhrq_1"]
    design = latch_design(tmp_path / "latch4.v", cell, inverted=True)
    mapping = map_design(TINY_LATCH, tmp_path / "out", cell.name, design, "latch4")
    print(f"wrong polarity: {mapping.problems}")
    assert not mapping.passed
    assert mapping.leftover == {"$_NOT_": 4}
    assert "cells outside the library left in the netlist: $_NOT_ x4" in mapping.problems


def test_latch_without_recovery_fails(tmp_path):
    text = TINY_LATCH.read_text()
    first, second = text.split("cell (sg13g2_dllrq_1)")
    second, count = RECOVERY_GROUP.subn("", second, count=1)
    assert count == 1
    liberty = tmp_path / "no_recovery.lib"
    liberty.write_text(first + "cell (sg13g2_dllrq_1)" + second)

    results = check_library(liberty, tmp_path / "out")
    failed = results["sg13g2_dllrq_1"]
    print(f"without recovery: {failed.problems}")
    assert results["sg13g2_dlhrq_1"].passed, results["sg13g2_dlhrq_1"].problems
    assert not failed.passed
    assert failed.problems == [
        "OpenSTA reported no recovery checks (max_delay/setup group asynchronous is missing)",
        "4 of 4 instances have no recovery check on RESET_B: stage0 stage1 stage2 stage3",
    ]


def test_scan_flop_passes_on_chain(scan):
    result = scan["sg13g2_sdfbbp_1"]
    print(f"sg13g2_sdfbbp_1: {result.summary}")
    assert result.passed, result.problems
    assert not result.mapping.mapped_by_yosys
    assert result.mapping.log is None
    assert result.mapping.flops == 4
    assert "not mapped by Yosys" in result.summary
    assert "(D&!SCE)|(SCD&SCE)" in result.mapping.reason
    assert set(result.link.instances) == STAGES
    for found in (result.link.recovery, result.link.removal):
        assert found == {name: {"RESET_B", "SET_B"} for name in STAGES}
    for found in (result.link.pulse_high, result.link.pulse_low):
        assert found == {name: {"CLK"} for name in STAGES}

    # Expect scan enable tied low and each asynchronous pin on a port
    netlist = result.mapping.netlist.read_text()
    assert netlist.count(".SCE(1'b0)") == 4
    assert netlist.count(".RESET_B(reset_b)") == 4
    assert netlist.count(".SET_B(set_b)") == 4


def test_plain_flop_beside_scan_flops_maps(scan):
    result = scan["sg13g2_dfrbp_1"]
    print(f"sg13g2_dfrbp_1: {result.summary}")
    assert result.passed, result.problems
    assert result.mapping.mapped_by_yosys
    assert result.mapping.cells == {"sg13g2_dfrbp_1": 4}
    assert scan["sg13g2_sdfrbp_2"].passed, scan["sg13g2_sdfrbp_2"].problems
    log = result.mapping.log.read_text()
    assert "dfflibmap options: -dont_use sg13g2_sdfbbp_1 -dont_use sg13g2_sdfrbp_2\n" in log


def test_scan_flop_without_set_recovery_fails(tmp_path):
    text = TINY_SCAN.read_text()
    first, second = text.split("    pin (SET_B) {")
    second, count = RECOVERY_GROUP.subn("", second, count=1)
    assert count == 1
    liberty = tmp_path / "no_set_recovery.lib"
    liberty.write_text(first + "    pin (SET_B) {" + second)

    results = check_library(liberty, tmp_path / "out")
    failed = results["sg13g2_sdfbbp_1"]
    print(f"without SET_B recovery: {failed.problems}")
    assert not failed.passed
    assert failed.problems == ["4 of 4 instances have no recovery check on SET_B: stage0 stage1 stage2 stage3"]
    assert failed.link.removal == {name: {"RESET_B", "SET_B"} for name in STAGES}


def test_chain_report_passes(tmp_path):
    result = judge_link(*chain_report(tmp_path))
    print(f"clean report: {result.problems}")
    assert result.passed, result.problems


def test_report_without_removal_section_fails(tmp_path):
    text, *rest = chain_report(tmp_path)
    start = text.index("min_delay/hold group asynchronous")
    end = text.index("max_delay/setup group asynchronous")
    result = judge_link(text[:start] + text[end:], *rest)
    print(f"no removal section: {result.problems}")
    assert not result.passed
    assert result.removal == {}
    assert "OpenSTA reported no removal checks (min_delay/hold group asynchronous is missing)" in result.problems


@pytest.mark.parametrize("instance", ["stage0", "stage3"])
@pytest.mark.parametrize("pin", ["RESET_B", "SET_B"])
def test_one_instance_without_one_recovery_fails(tmp_path, pin, instance):
    text, *rest = chain_report(tmp_path)
    recovery = text.index("max_delay/setup group asynchronous")
    row = re.compile(rf"^{instance}/{pin} .*\n", re.MULTILINE)
    result = judge_link(text[:recovery] + row.sub("", text[recovery:], count=1), *rest)
    print(f"{instance} without {pin} recovery: {result.problems}")
    assert result.recovery[instance] == {"RESET_B", "SET_B"} - {pin}
    assert result.removal[instance] == {"RESET_B", "SET_B"}
    assert result.problems == [f"1 of 4 instances have no recovery check on {pin}: {instance}"]


def test_report_with_unread_line_fails(tmp_path):
    text, *rest = chain_report(tmp_path)
    text = text.replace("== pulse width checks\n", "== pulse width checks\nNo paths found.\n")
    result = judge_link(text, *rest)
    print(f"unread line: {result.problems}")
    assert result.problems == ["OpenSTA line not understood in the pulse width checks: 'No paths found.'"]


def test_report_on_unlisted_instance_fails(tmp_path):
    text, *rest = chain_report(tmp_path)
    text = text.replace("instance stage3 sg13g2_sdfbbp_1\n", "")
    result = judge_link(text, *rest)
    print(f"unlisted instance: {result.problems}")
    assert not result.passed
    assert "OpenSTA reported a recovery check on stage3/SET_B, which is no listed instance" in result.problems


# The hung case gives the short limit to the fake OpenSTA alone, and it sleeps far past it, so that
# Yosys keeps its own limit however busy the machine is.
@pytest.mark.parametrize("script, limit, message", [
    ("exit 139", None, "sta exited with 139"),
    ("exec sleep 600", 0.2, "sta timed out after 0.2 s"),
])
def test_broken_sta_fails_cell(tmp_path, monkeypatch, script, limit, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "sta"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    if limit is not None:
        monkeypatch.setitem(TIME_LIMITS_S, "sta", limit)
    print(f"{script}: limits {TIME_LIMITS_S}")

    # Check one cell only, so that the time-out is paid once
    liberty = variant(tmp_path, r"\n  cell \(sg13g2_dfrbpq_2\) \{.*?\n  \}\n", "\n", flags=re.DOTALL)
    results = check_library(liberty, tmp_path / "out")
    result = results["sg13g2_dfrbp_1"]
    log = (tmp_path / "out" / "sg13g2_dfrbp_1" / "sta_link.log").resolve()
    print(f"{script}: {result.problems}, expected {message}")
    assert not result.passed
    assert result.link is None
    assert result.problems == [f"{message}, see {log}"]
