# Ageing report tests

import re

import pytest

from yagelib import ageing_report
from yagelib.ageing_report import AgeingReportError

SERIES = ["reset_idle_36mv"]


def report(tmp_path, measured):
    """A report of one cell at one aged condition, from measured {(arc, state, condition): ns}."""
    data = {"c": {"states": ["s"], "groups": [{"name": "clk", "devices": ["XP2"], "stressed_in": ["s"],
                                                "probability": {SERIES[0]: 0.5}, "shift_mv": {SERIES[0]: 25.0}}]}}
    values = {("c", arc, state, condition): value for (arc, state, condition), value in measured.items()}
    return ageing_report.write(tmp_path / "ageing.md", "nocommit-00000000", "config/ci.toml", (0.0186, 0.0186), ["c"],
                               {SERIES[0]: None}, data, values, SERIES)


def constraint_row(text, arc, state):
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {arc} | {state} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


# signed move of one constraint
@pytest.mark.parametrize("arc, state, fresh, aged, move", [
    ("recovery", "d1_clocked", 0.1300, 0.1335, "+3.50"),
    ("removal", "d1_clocked", -0.1000, -0.1012, "-1.20"),
], ids=["grows", "shrinks"])
def test_move_is_aged_minus_fresh(tmp_path, arc, state, fresh, aged, move):
    text = report(tmp_path, {(arc, state, "fresh"): fresh, (arc, state, SERIES[0]): aged})

    row = constraint_row(text, arc, state)
    print(f"{arc} row: {row}")
    assert row[2] == f"{fresh * 1e3:.2f}"
    assert row[3] == f"{aged * 1e3:.2f} ({move})"


def test_constraint_move_agrees_with_the_step_table(tmp_path):
    text = report(tmp_path, {("recovery", "d1_clocked", "fresh"): 0.1300,
                             ("recovery", "d1_clocked", SERIES[0]): 0.1335})

    constraint = re.search(r"\(([+-]\d+\.\d+)\)", constraint_row(text, "recovery", "d1_clocked")[3]).group(1)
    (step,) = [line for line in text.splitlines() if line.startswith(f"| fresh to {SERIES[0]} |")]
    print(f"constraint move {constraint} ps, step row {step}")
    assert step.split("|")[2].strip() == constraint == "+3.50"


@pytest.mark.parametrize("missing", ["fresh", SERIES[0]])
def test_missing_value_prints_failed(tmp_path, missing):
    measured = {("recovery", "d1_clocked", "fresh"): 0.1300, ("recovery", "d1_clocked", SERIES[0]): 0.1335}
    measured[("recovery", "d1_clocked", missing)] = None

    text = report(tmp_path, measured)

    row = constraint_row(text, "recovery", "d1_clocked")
    print(f"without {missing}: {row}")
    assert row[3] == "failed"
    assert row[2] == ("failed" if missing == "fresh" else "130.00")


MEASURED = {("recovery", "d1_clocked", "fresh"): 0.1300, ("recovery", "d1_clocked", SERIES[0]): 0.1335}
KEPT_NOTE = "The Surrogate section at the end is kept unchanged"


def test_surrogate_section_of_the_earlier_report_is_kept(tmp_path):
    section = "## Surrogate\n\nWritten by yagelib report surrogate.\n\n### Cost\n\n| a | b |\n"
    (tmp_path / "ageing.md").write_text("# NBTI ageing at the typical corner\n\nOlder opening.\n\n" + section)

    text = report(tmp_path, MEASURED)

    print(text)
    assert text.endswith("|\n\n" + section)
    assert "Older opening" not in text
    assert KEPT_NOTE in text.split("\n\n")[1]


def test_report_without_a_surrogate_section_gains_none(tmp_path):
    (tmp_path / "ageing.md").write_text("# NBTI ageing at the typical corner\n\nOlder opening.\n\n## c\n")

    text = report(tmp_path, MEASURED)

    print(f"headings: {[line for line in text.splitlines() if line.startswith('#')]}")
    assert "## Surrogate" not in text
    assert KEPT_NOTE not in text


def test_kept_section_of_a_missing_report_is_empty(tmp_path):
    print(repr(ageing_report.kept_section(tmp_path / "absent.md")))
    assert ageing_report.kept_section(tmp_path / "absent.md") == ""


def test_report_with_two_surrogate_sections_is_refused_before_any_run(tmp_path):
    path = tmp_path / "ageing_tt.md"
    path.write_text("# NBTI ageing at the typical corner\n\n## Surrogate\n\nold\n\n## Surrogate\n\nolder\n")
    with pytest.raises(AgeingReportError, match="2 ## Surrogate headings") as raised:
        ageing_report.kept_section(path)
    print(raised.value)
