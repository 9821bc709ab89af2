# CharLib peer configuration and report

import dataclasses
import json
from pathlib import Path

import pytest

from yagelib import cells, peer, peer_report
from yagelib.kit import KitError

CASES = Path(__file__).parent / "cases" / "peer"
CELL = "sg13g2_dfrbp_1"
YAGELIB_LIBRARY = Path(__file__).resolve().parents[1] / "libs" / "yagelib_tt_1p20V_25C_fresh.lib"


def kit_grid(kit, corner, cell):
    tables = peer.read_tables(kit.liberty(corner).read_text(), cell.name, peer.arc_kinds(cell), "the kit")
    delay = tables["clock-to-Q delay"]["cell_rise"]
    return sorted({point[0] for point in delay}), sorted({point[1] for point in delay})


def test_configuration_holds_kit_header(kit, corner, header, tmp_path):
    cell = cells.load_cell(CELL)
    slews, loads = kit_grid(kit, corner, cell)
    slews = sorted(set(slews) | set(header.constraint_index))
    path = peer.write_configuration(kit, corner, header, cell, slews, loads, tmp_path)
    print(f"wrote {path}")
    written = json.loads(path.read_text())
    settings, entry = written["settings"], written["cells"][CELL]

    # hold every value that CharLib takes to the kit's header
    assert settings["named_nodes"]["vdd"] == {"name": "VDD", "voltage": header.voltage}
    assert settings["temperature"] == header.temperature
    assert settings["logic_thresholds"] == {
        "low": header.slew_lower_rise / 100, "high": header.slew_upper_rise / 100,
        "low_to_high": header.output_threshold_rise / 100, "high_to_low": header.output_threshold_fall / 100}
    for name, value in (("input_threshold_pct_rise", header.input_threshold_rise),
                        ("output_threshold_pct_fall", header.output_threshold_fall),
                        ("slew_upper_threshold_pct_rise", header.slew_upper_rise),
                        ("nom_voltage", header.nom_voltage), ("nom_temperature", header.nom_temperature)):
        assert settings[name] == value, name
    assert settings["units"]["time"] == header.time_unit.removeprefix("1")
    assert settings["units"]["capacitive_load"] == header.capacitive_load_unit[1]
    print(f"header values held: {header.voltage} V, {header.temperature} C, thresholds "
          f"{header.slew_lower_rise}/{header.output_threshold_rise}/{header.slew_upper_rise} %")

    # the cell on the kit's models, netlist and slews
    assert entry["models"] == [f"{kit.model_library} {corner.section}"]
    assert Path(entry["netlist"]).read_text().lower().startswith(f".subckt {CELL}")
    assert set(header.constraint_index) <= set(entry["slews"])
    assert entry["clock_slew"] == min(header.constraint_index)
    assert entry["loads"] == loads and len(loads) == 7
    assert entry["functions"] == "Q<=D Q_N<=!D"
    assert (entry["clock"], entry["reset"]) == ("posedge CLK", "negedge RESET_B")
    spiceinit = (tmp_path / ".spiceinit").read_text()
    assert "osdi" in spiceinit and "set num_threads=1" in spiceinit
    print(f"{len(entry['slews'])} slews, {len(loads)} loads, models {entry['models'][0]}")


def test_configuration_refuses_what_charlib_cannot_take(kit, corner, header, tmp_path):
    cell = cells.load_cell(CELL)
    split = dataclasses.replace(header, input_threshold_rise=header.output_threshold_rise - 10)
    with pytest.raises(peer.PeerError, match="one threshold"):
        peer.configuration(kit, corner, split, cell, tmp_path / "x.sp", [0.0186], [0.001])
    with pytest.raises(KitError, match="nocell not found"):
        peer.write_configuration(kit, corner, header, dataclasses.replace(cell, name="nocell"), [0.0186], [0.001],
                                 tmp_path)
    print("split thresholds and an unknown cell refused")


def test_reader_reports_missing_arcs():
    kinds = peer.arc_kinds(cells.load_cell(CELL))
    tables = peer.read_tables((CASES / "charlib_dfrbp_1.lib").read_text(), CELL, kinds, "case")
    print(f"kinds read: {sorted(tables)}")
    assert sorted(tables) == ["clock-to-Q delay", "clock-to-Q transition", "setup"]
    assert tables["setup"]["rise_constraint"][(2.5074, 0.3)] == pytest.approx(0.32)
    assert len(tables["clock-to-Q delay"]["cell_fall"]) == 49


def test_reader_fails_on_garbled_table():
    kinds = peer.arc_kinds(cells.load_cell(CELL))
    with pytest.raises(peer.PeerError, match="setup rise_constraint: values does not parse"):
        peer.read_tables((CASES / "charlib_garbled.lib").read_text(), CELL, kinds, "case")
    short = (CASES / "charlib_dfrbp_1.lib").read_text().replace('"0.090000, 0.110000", \\\n', "")
    with pytest.raises(peer.PeerError, match="2 values for 4 index points"):
        peer.read_tables(short, CELL, kinds, "case")
    with pytest.raises(peer.PeerError, match="holds 0 cells"):
        peer.read_tables((CASES / "charlib_dfrbp_1.lib").read_text(), "sg13g2_dfrbpq_2", kinds, "case")
    print("garbled, short and absent tables refused")


@pytest.mark.parametrize("errors", [[0.001, -0.004, 0.002], [0.002, -0.004, 0.001]])
def test_median_and_worst_in_both_orders(errors):
    median, worst = peer.median_and_worst(errors)
    print(f"{errors}: median {median}, worst {worst}")
    assert median == pytest.approx(0.002) and worst == pytest.approx(-0.004)


def test_median_of_nothing_fails():
    with pytest.raises(peer.PeerError, match="no error"):
        peer.median_and_worst([])


def test_constraints_meet_the_kit_at_the_clock_slew():
    kit = {"rise_constraint": {(0.0186, 0.0186): 0.1, (0.0186, 2.5074): 0.5, (2.5074, 0.0186): 0.3}}
    own = {"rise_constraint": {(0.0186, 0.001): 0.12, (0.0186, 0.3): 0.13, (2.5074, 0.001): 0.25}}
    errors = peer.compare(own, kit, "setup", clock_slew=0.0186)
    print(f"errors {errors}")
    assert errors == pytest.approx([0.02, 0.03, -0.05])
    with pytest.raises(peer.PeerError, match="no value at the kit's point"):
        peer.compare({"rise_constraint": {(0.0186, 0.0186): 0.1}}, kit, "recovery")


def record(tmp_path, kit, corner, library, drop=()):
    attempt = {"mode": "plain", "failure": None, "runs": {"_measure_cell_delays": 8}, "cpu_seconds": 4.0,
               "printed": ["Running sequential delay"], "library": str(library)}
    for key in drop:
        del attempt[key]
    path = tmp_path / "peer.json"
    path.write_text(json.dumps({
        "run": "abc1234-00000000", "versions": {"charlib": "1.0.0", "PySpice": "1.5", "numpy": "1.26.4"},
        "shared_library": "/usr/local/lib/libngspice.so", "ngspice": "ngspice-45", "corner": corner.section,
        "kit_liberty": str(kit.liberty(corner)), "yagelib_results": str(CASES / "yagelib_results.json"),
        "yagelib_library": str(YAGELIB_LIBRARY), "clock_slew": 0.0186, "not_run": ["Nothing else."],
        "cells": {CELL: {"slews": [0.0186, 2.5074], "loads": [0.001, 0.3], "attempts": [attempt]}}}))
    return path


def test_report_on_a_charlib_library(kit, corner, tmp_path):
    output = peer_report.write_report(record(tmp_path, kit, corner, CASES / "charlib_dfrbp_1.lib"),
                                      tmp_path / "peer.md")
    text = Path(output).read_text()
    print(text)
    assert "run abc1234-00000000" in text
    assert f"| {CELL} | hold | no | no |  |  |" in text
    assert f"| {CELL} | clock-to-Q delay | yes, 98 values | no |" in text
    assert f"| {CELL} | setup | yes, 8 values | no |" in text
    assert f"| {CELL} | recovery | no | yes, 100 values |" in text
    assert f"| {CELL} | CharLib as installed | 8 | 4.0 | 204 | 0.04 | 0.02 |" in text
    assert f"| {CELL} | yagelib, recovery | 24 | 18 | 1 | 24.00 | 18.00 |" in text


def test_report_fails_on_garbled_or_missing_library(kit, corner, tmp_path):
    with pytest.raises(peer.PeerError, match="values does not parse"):
        peer_report.write_report(record(tmp_path, kit, corner, CASES / "charlib_garbled.lib"), tmp_path / "peer.md")
    with pytest.raises(peer.PeerError, match="cannot read the CharLib Liberty"):
        peer_report.write_report(record(tmp_path, kit, corner, tmp_path / "absent.lib"), tmp_path / "peer.md")
    path = tmp_path / "broken.json"
    path.write_text("{")
    with pytest.raises(peer.PeerError, match="peer record .* is garbled"):
        peer_report.write_report(path, tmp_path / "peer.md")
    print("garbled and missing inputs refused")


@pytest.mark.parametrize("drop", [("runs",), ("cpu_seconds",)], ids=["runs", "cpu_seconds"])
def test_attempt_without_its_counts_is_not_counted_as_zero(kit, corner, tmp_path, drop):
    output = peer_report.write_report(record(tmp_path, kit, corner, CASES / "charlib_dfrbp_1.lib", drop),
                                      tmp_path / "peer.md")
    text = Path(output).read_text()
    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | CharLib as installed |"))
    print(row)
    assert row == f"| {CELL} | CharLib as installed | not counted | not counted | 204 | not counted | not counted |"
