# Written header against the kit's

import re
from dataclasses import replace

import pytest

from yagelib import kit, liberty

# Library attributes that the writer repeats from the kit
REPEATED = [
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions",
    "operating_conditions", "operating_conditions.process", "operating_conditions.voltage",
    "operating_conditions.temperature",
]


def _value(text):
    text = re.sub(r"\s+", "", text.strip().strip('"'))
    try:
        return float(text)
    except ValueError:
        return text


def library_facts(text):
    """Attributes of a Liberty library group and of its operating conditions, read line by line
    before the first cell, without the package's own reader."""
    facts = {}
    depth = 0
    group = None
    for line in text[:text.index("cell (") if "cell (" in text else len(text)].splitlines():
        line = line.strip()
        opened = re.match(r"(\w+)\s*\(([^)]*)\)\s*\{$", line)
        if opened:
            depth += 1
            group = opened.group(1) if depth == 2 else None
            if group == "operating_conditions":
                facts[group] = _value(opened.group(2))
            continue
        if line == "}":
            depth -= 1
            group = None
            continue
        simple = re.match(r"(\w+)\s*:\s*(.+?)\s*;$", line)
        complex_ = re.match(r"(\w+)\s*\((.+)\)\s*;$", line)
        if depth == 1 and simple:
            facts[simple.group(1)] = _value(simple.group(2))
        elif depth == 1 and complex_:
            facts[complex_.group(1)] = _value(complex_.group(2))
        elif depth == 2 and group == "operating_conditions" and simple:
            facts[f"{group}.{simple.group(1)}"] = _value(simple.group(2))
    return facts


def differences(written, reference):
    """Repeated facts whose written value is missing or differs from the kit's."""
    return [name for name in REPEATED if name not in written or written.get(name) != reference.get(name)]


@pytest.fixture(scope="module")
def kit_text():
    return kit.find_kit("ihp-sg13g2").liberty(kit.CORNERS["tt"]).read_text()


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.find_kit("ihp-sg13g2").liberty(kit.CORNERS["tt"]))


def written(header):
    return liberty.header_text("yagelib_test", header, "test", "fresh") + "}\n"


def test_kit_holds_every_repeated_fact(kit_text):
    print("reading the kit header line by line")
    facts = library_facts(kit_text)
    assert [name for name in REPEATED if name not in facts] == []
    assert facts["nom_process"] == 1 and facts["nom_voltage"] == 1.2 and facts["operating_conditions.temperature"] == 25


def test_written_header_repeats_the_kit(kit_text, header):
    print("comparing every repeated fact of a written header with the kit's")
    assert differences(library_facts(written(header)), library_facts(kit_text)) == []


@pytest.mark.parametrize("first, second, names", [
    ("nom_process", "nom_voltage", ["nom_process", "nom_voltage"]),
    ("voltage", "temperature", ["operating_conditions.voltage", "operating_conditions.temperature"]),
    ("time_unit", "voltage_unit", ["time_unit", "voltage_unit"]),
])
def test_two_swapped_facts_are_found(kit_text, header, first, second, names):
    print(f"swapping {first} and {second} in the header that is written")
    swapped = replace(header, **{first: getattr(header, second), second: getattr(header, first)})
    assert differences(library_facts(written(swapped)), library_facts(kit_text)) == names


def test_a_missing_fact_is_found(kit_text, header):
    print("leaving nom_temperature out of a written header")
    text = "\n".join(line for line in written(header).splitlines() if "nom_temperature" not in line)
    assert differences(library_facts(text), library_facts(kit_text)) == ["nom_temperature"]
