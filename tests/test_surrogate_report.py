# Surrogate report tests

import pytest

from yagelib import surrogate_report
from yagelib.surrogate_report import SurrogateReportError

CELL = "c"


def fit(arc, state, runs, base=None):
    return {"run": "nocommit-00000000", "cell": CELL, "arc": arc, "state": state, "kept": ["a", "b"],
            "samples": [{}] * 40, "edge_limited": 1, "runs": runs, "loo_worst_ps": 0.8, "bound_ps": 3.0,
            "base": None if base is None else {"state": base, "theta": [0.0], "points": 40}}


def comparison(arc, state, error, bound=0.003):
    return {"arc": arc, "state": state, "error": error, "bound": bound}


FITS = [fit("recovery", "s1", 400), fit("recovery", "s2", 300, base="s1")]
UNSEEN = {"run": "nocommit-00000001", "runs": 100, "left_out": [],
          "comparisons": [comparison("recovery", "s1", 0.0012), comparison("recovery", "s1", 0.0021),
                          comparison("recovery", "s2", 0.0009)]}
FRESH = [{"cell": CELL, "runs": 10}] * 20 + [{"cell": "other", "runs": 50}]
DIRECT = {"a": {"run": "r1", "points": [{"cell": CELL, "runs": 8}] * 20},
          "b": {"run": "r1", "points": [{"cell": CELL, "runs": 6}] * 20}}


def test_cost_by_hand():
    # 400 + 300 fit runs and 100 unseen, 20 fresh points of 10 runs, and a mean of 140 runs a
    # direct condition over five conditions
    surrogate, fresh, direct = surrogate_report.cost(FITS, UNSEEN, FRESH, {name: data["points"] for name, data in
                                                                           DIRECT.items()}, CELL, 5)

    print(f"surrogate {surrogate}, fresh {fresh}, direct {direct}")
    assert (surrogate, fresh, direct) == (800, 200, 700)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_rows_take_the_worst_unseen_point_in_any_order(order):
    unseen = {**UNSEEN, "comparisons": UNSEEN["comparisons"][::order]}

    lines = surrogate_report.fit_rows(FITS, unseen)

    print("\n".join(lines))
    assert "| recovery | s1 | its move | 2 | 40 | 1 | 400 | 0.80 | 1.00 | 2.10 | 3.00 | yes |" in lines
    assert "| recovery | s2 | its difference from s1 | 2 | 40 | 1 | 300 | 0.80 | 1.00 | 0.90 | 3.00 | yes |" in lines


def test_fit_without_unseen_points_fails():
    unseen = {**UNSEEN, "comparisons": UNSEEN["comparisons"][:2]}

    with pytest.raises(SurrogateReportError, match="no point of recovery s2"):
        surrogate_report.fit_rows(FITS, unseen)


@pytest.mark.parametrize("order", [1, -1])
def test_direct_rows_take_the_largest_difference_in_any_order(order):
    differences = [{"arc": "recovery", "point": [0.1, 0.2], "error": 0.0011, "bound": 0.003},
                   {"arc": "recovery", "point": [0.5, 0.2], "error": 0.0031, "bound": 0.003}][::order]

    lines = surrogate_report.direct_rows({"a": {"differences": differences}})

    print("\n".join(lines))
    assert lines[-1] == "| a | recovery | 3.10 | 0.5/0.2 | 3.00 | no |"


def test_empty_comparison_or_missing_direct_results_fail(tmp_path):
    with pytest.raises(SurrogateReportError, match="no difference"):
        surrogate_report.direct_rows({"a": {"differences": []}})
    with pytest.raises(SurrogateReportError, match="no directly measured"):
        surrogate_report.cost(FITS, UNSEEN, FRESH, {}, CELL, 5)
    with pytest.raises(SurrogateReportError, match="cannot read"):
        surrogate_report._read(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(SurrogateReportError, match="garbled"):
        surrogate_report._read(tmp_path / "garbled.json")


def write(path):
    comparisons = {"a": {"differences": [{"arc": "recovery", "point": [0.1, 0.2], "error": 0.0011, "bound": 0.003}]}}
    return surrogate_report.write(path, "nocommit-00000002", "config/surrogate.toml", CELL, FITS, UNSEEN, comparisons,
                                  None, FRESH, DIRECT, ["a", "b"])


AGEING = "# NBTI ageing at the typical corner\n\nOpening.\n\n## c\n\n| group | devices |\n|---|---|\n"
STA = "## OpenSTA along the series\n\n| pin | check |\n|---|---|\n"


def test_section_is_appended_to_a_report_without_one(tmp_path):
    (tmp_path / "ageing.md").write_text(AGEING)

    text = write(tmp_path / "ageing.md")

    print(text)
    assert text.startswith(AGEING + "\n## Surrogate\n\nThis section was written by `yagelib report surrogate` from run "
                           "nocommit-00000002 with `config/surrogate.toml`.")
    assert [line for line in text.splitlines() if line.startswith("##")] == [
        "## c", "## Surrogate", "### Fits and unseen points", "### Against the directly measured libraries", "### Cost"]
    assert (tmp_path / "ageing.md").read_text() == text


def test_older_section_is_replaced_and_its_neighbours_kept(tmp_path):
    older = "## Surrogate\n\nOlder section.\n\n### Cost\n\nOlder cost.\n"
    (tmp_path / "ageing.md").write_text(AGEING + "\n" + older + "\n" + STA)

    text = write(tmp_path / "ageing.md")

    print(text)
    assert text.startswith(AGEING + "\n## Surrogate\n\nThis section was written")
    assert text.endswith("### Cost\n\nThe surrogate of c took 800 runs (screening, fits and unseen points), "
                         "against 200 for its fresh characterisation, 4.00 times as many. A direct characterisation of all 2 "
                         "conditions would take about 280 runs, counted from the mean of a, b (runs r1).\n\n" + STA)
    assert "Older" not in text
    assert text.count("## Surrogate\n") == 1


def test_missing_report_fails_and_nothing_is_written(tmp_path):
    with pytest.raises(SurrogateReportError, match="cannot read the ageing report"):
        write(tmp_path / "ageing.md")

    print(f"files after the failure: {list(tmp_path.iterdir())}")
    assert not (tmp_path / "ageing.md").exists()


@pytest.mark.parametrize("content", [AGEING + "\n## Surrogate\n\nOne.\n\n## Surrogate\n\nTwo.\n",
                                     "# Characterisation at the typical corner\n\nOpening.\n"],
                         ids=["two_sections", "other_report"])
def test_report_that_cannot_take_the_section_fails_unchanged(tmp_path, content):
    (tmp_path / "ageing.md").write_text(content)

    with pytest.raises(SurrogateReportError, match="2 ## Surrogate headings|does not begin") as error:
        write(tmp_path / "ageing.md")

    print(f"refused: {error.value}")
    assert (tmp_path / "ageing.md").read_text() == content
