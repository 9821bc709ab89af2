# Kit lookup and header tests

import re

import pytest

from yagelib import kit, netlist
from yagelib.kit import KitError

CELL = "sg13g2_dfrbp_1"

BROKEN_HEADER = """library (broken) {
  time_unit : "1ns" ;
  operating_conditions (typ {
    voltage : 1.2 ;
}
"""


@pytest.fixture(scope="module")
def pdk():
    return kit.find_kit("ihp-sg13g2")


# look up the kit
def test_unknown_kit_named():
    with pytest.raises(KitError, match="nokit"):
        kit.find_kit("nokit")


def test_empty_root_misses_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="kit file missing"):
        kit.find_kit("ihp-sg13g2")


# read the Liberty header
def test_missing_header_raises(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        kit.read_header(tmp_path / "absent.lib")


def test_garbled_header_raises(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text(BROKEN_HEADER)

    with pytest.raises(KitError, match="garbled"):
        kit.read_header(path)


def test_other_time_unit_is_refused(pdk, tmp_path):
    text = pdk.liberty(kit.CORNERS["tt"]).read_text()
    cell = text.index("\n  cell (")
    broken = tmp_path / "picoseconds.lib"
    broken.write_text(text[:cell].replace('time_unit : "1ns"', 'time_unit : "1ps"') + "\n}\n")
    with pytest.raises(kit.KitError, match="1ps"):
        kit.read_header(broken)


def test_typical_header(pdk):
    header = kit.read_header(pdk.liberty(kit.CORNERS["tt"]))

    assert (header.input_threshold_rise, header.input_threshold_fall) == (50, 50)
    assert (header.output_threshold_rise, header.output_threshold_fall) == (50, 50)
    assert (header.slew_lower_rise, header.slew_lower_fall) == (20, 20)
    assert (header.slew_upper_rise, header.slew_upper_fall) == (80, 80)
    assert header.time_unit == "1ns"
    assert header.voltage == 1.2
    assert header.constraint_index == (0.0186, 0.51636, 1.263, 2.5074)


# read area and netlist
def test_area_matches_lef_size(pdk):
    text = pdk.lef.read_text()
    macro = text[text.index(f"MACRO {CELL}\n"):text.index(f"END {CELL}\n")]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro).groups()

    assert kit.cell_area(pdk, CELL) == pytest.approx(float(width) * float(height))


def test_subcircuit_verbatim(pdk):
    lines = pdk.spice.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL])
    last = next(index for index in range(first, len(lines)) if lines[index].lower().startswith(".ends"))

    assert netlist.subcircuit(pdk, CELL) == "".join(lines[first:last + 1])


def test_unknown_subcircuit_raises(pdk):
    with pytest.raises(KitError, match="nocell"):
        netlist.subcircuit(pdk, "nocell")
