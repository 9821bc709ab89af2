# Surrogate report tests

import pytest

from yagelib import surrogate_report
from yagelib.surrogate_report import SurrogateReportError

CELL = "c"


def fit(arc, state, runs):
    return {"run": "nocommit-00000000", "cell": CELL, "arc": arc, "state": state, "kept": ["a", "b"],
            "samples": [{}] * 40, "edge_limited": 1, "runs": runs, "loo_worst_ps": 0.8, "bound_ps": 3.0}


def comparison(arc, state, error, bound=0.003):
    return {"arc": arc, "state": state, "error": error, "bound": bound}


FITS = [fit("recovery", "s1", 400), fit("recovery", "s2", 300)]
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
    assert "| recovery | s1 | 2 | 40 | 1 | 400 | 0.80 | 1.00 | 2.10 | 3.00 | yes |" in lines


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
