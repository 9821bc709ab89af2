# Surrogate report tests

import pytest

from yagelib import surrogate_report
from yagelib.surrogate_report import SurrogateReportError

CELL = "c"
OTHER = "d"


def fit(arc, state, runs, base=None, cell=CELL):
    return {"run": "nocommit-00000000", "cell": cell, "arc": arc, "state": state, "kept": ["a", "b"],
            "samples": [{}] * 40, "edge_limited": 1, "runs": runs, "loo_worst_ps": 0.8, "bound_ps": 3.0,
            "base": None if base is None else {"state": base, "theta": [0.0], "points": 40}}


def comparison(arc, state, error, bound=0.003, cell=CELL):
    return {"cell": cell, "arc": arc, "state": state, "error": error, "bound": bound}


def difference(cell, arc, error, point=(0.1, 0.2), bound=0.003):
    return {"cell": cell, "arc": arc, "when": "", "point": list(point), "error": error, "bound": bound}


FITS = [fit("recovery", "s1", 400), fit("recovery", "s2", 300, base="s1")]
UNSEEN = {"run": "nocommit-00000001", "runs": 100, "left_out": [],
          "comparisons": [comparison("recovery", "s1", 0.0012), comparison("recovery", "s1", 0.0021),
                          comparison("recovery", "s2", 0.0009)]}
OTHER_FITS = [fit("clock_high", "capture0", 50, cell=OTHER)]
OTHER_UNSEEN = {"run": "nocommit-00000003", "runs": 30, "left_out": [f"{OTHER} clock_high"],
                "comparisons": [comparison("clock_high", "capture0", 0.0041, cell=OTHER)]}
FRESH = [{"cell": CELL, "runs": 10}] * 20 + [{"cell": OTHER, "runs": 5}] * 4
DIRECT = {"a": {"run": "r1", "points": [{"cell": CELL, "runs": 8}] * 20},
          "b": {"run": "r1", "points": [{"cell": CELL, "runs": 6}] * 20}}
SERIES = {"series": ["fresh", "x1", "x2"],
          "series_point": [{"check": "c/RESET_B/recovery", "tolerance": 0.00156, "largest": 0.00017,
                            "rule": "half step", "direct_steps": [-0.0035, -0.00312]},
                           {"check": "d/RESET_B/recovery", "tolerance": 0.003, "largest": 0.0009,
                            "rule": "bound", "direct_steps": [0.0011, -0.0004]}],
          "series_point_problems": [],
          "checks": [{"instance": "u_c", "pin": "RESET_B", "kind": "recovery", "slacks": [1.3701, 1.367, 1.364],
                      "direction": "falls", "required": True, "problems": []},
                     {"instance": "u_d", "pin": "RESET_B", "kind": "recovery", "slacks": [1.2, 1.2011, 1.2007],
                      "direction": "moves both ways", "required": False, "problems": []}]}


def test_cost_by_hand():
    # 400 + 300 fit runs and 100 unseen, 20 fresh points of 10 runs, and a mean of 140 runs a
    # direct condition over five conditions
    surrogate, fresh, direct = surrogate_report.cost(FITS, UNSEEN, FRESH, {name: data["points"] for name, data in
                                                                           DIRECT.items()}, CELL, 5)

    print(f"surrogate {surrogate}, fresh {fresh}, direct {direct}")
    assert (surrogate, fresh, direct) == (800, 200, 700)


@pytest.mark.parametrize("order", [1, -1])
def test_cost_rows_keep_each_cell_to_its_own_counts(order):
    # c: 800 surrogate and 200 fresh runs, direct 140 a condition over two conditions. d: 80 and 20,
    # and direct 3 x 4 runs in condition a only.
    cells = [CELL, OTHER][::order]
    direct = {"a": {"run": "r1", "points": ([{"cell": CELL, "runs": 8}] * 20 + [{"cell": OTHER, "runs": 3}] * 4)[::order]},
              "b": DIRECT["b"]}

    lines = surrogate_report.cost_rows(cells, {CELL: FITS, OTHER: OTHER_FITS}, {CELL: UNSEEN, OTHER: OTHER_UNSEEN},
                                       FRESH[::order], direct, 2)

    print("\n".join(lines))
    rows = {CELL: "| c | 800 | 200 | 4.00 | 280 | a, b |", OTHER: "| d | 80 | 20 | 4.00 | 24 | a |"}
    assert lines[2:] == [rows[cell] for cell in cells]


def test_cell_without_direct_results_is_not_measured():
    lines = surrogate_report.cost_rows([CELL, OTHER], {CELL: FITS, OTHER: OTHER_FITS},
                                       {CELL: UNSEEN, OTHER: OTHER_UNSEEN}, FRESH, DIRECT, 2)

    print("\n".join(lines))
    assert lines[-1] == "| d | 80 | 20 | 4.00 | not measured | - |"


def test_cell_without_fresh_rows_fails():
    with pytest.raises(SurrogateReportError, match="no row of d"):
        surrogate_report.cost(OTHER_FITS, OTHER_UNSEEN, FRESH[:20], {"a": DIRECT["a"]["points"]}, OTHER, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_rows_take_the_worst_unseen_point_in_any_order(order):
    unseen = {**UNSEEN, "comparisons": UNSEEN["comparisons"][::order]}

    lines = surrogate_report.fit_rows(FITS, unseen)

    print("\n".join(lines))
    assert "| recovery | s1 | its move | 2 | 40 | 1 | 400 | 0.80 | 1.00 | 2.10 | 3.00 | yes |" in lines
    assert "| recovery | s2 | its difference from s1 | 2 | 40 | 1 | 300 | 0.80 | 1.00 | 0.90 | 3.00 | yes |" in lines


def test_fit_without_unseen_points_fails():
    unseen = {**UNSEEN, "comparisons": UNSEEN["comparisons"][:2]}

    with pytest.raises(SurrogateReportError, match="unseen check of c holds no point of recovery s2"):
        surrogate_report.fit_rows(FITS, unseen)


def test_unseen_points_of_another_cell_do_not_count():
    unseen = {**UNSEEN, "comparisons": [comparison("recovery", "s1", 0.001, cell=OTHER)] + UNSEEN["comparisons"][2:]}

    with pytest.raises(SurrogateReportError, match="no point of recovery s1"):
        surrogate_report.fit_rows(FITS, unseen)


@pytest.mark.parametrize("order", [1, -1])
def test_direct_rows_take_the_largest_difference_in_any_order(order):
    differences = [difference(CELL, "recovery", 0.0011), difference(CELL, "recovery", 0.0031, point=(0.5, 0.2))][::order]

    lines = surrogate_report.direct_rows({"a": {"differences": differences}}, [CELL])

    print("\n".join(lines))
    assert lines[2:] == ["| a | c | recovery | 3.10 | 0.5/0.2 | 3.00 | no |"]


@pytest.mark.parametrize("order", [1, -1])
def test_direct_rows_keep_the_largest_of_each_cell(order):
    differences = [difference(CELL, "recovery", 0.0011), difference(OTHER, "recovery", 0.0029, point=(0.5, 0.2))][::order]

    lines = surrogate_report.direct_rows({"a": {"differences": differences}}, [OTHER, CELL])

    print("\n".join(lines))
    assert lines[2:] == ["| a | d | recovery | 2.90 | 0.5/0.2 | 3.00 | yes |",
                         "| a | c | recovery | 1.10 | 0.1/0.2 | 3.00 | yes |"]


def test_series_rows_give_each_rule():
    lines = surrogate_report.series_rows(SERIES)

    print("\n".join(lines))
    assert "| c/RESET_B/recovery | half the smallest step | 1.56 | 0.17 | -3.50, -3.12 |" in lines
    assert "| d/RESET_B/recovery | gates' bound, direction not required | 3.00 | 0.90 | 1.10, -0.40 |" in lines
    assert "| u_c/RESET_B | recovery | 1370.1 | 1367.0 | 1364.0 | falls | yes |" in lines
    assert "| u_d/RESET_B | recovery | 1200.0 | 1201.1 | 1200.7 | moves both ways, not required | yes |" in lines


def test_older_series_file_reads_as_half_step_and_required():
    older = {**SERIES, "series_point": [{"check": "c/RESET_B/recovery", "tolerance": 0.00156, "largest": 0.00017}],
             "checks": [{key: value for key, value in SERIES["checks"][0].items() if key != "required"}]}

    lines = surrogate_report.series_rows(older)

    print("\n".join(lines))
    assert "| c/RESET_B/recovery | half the smallest step | 1.56 | 0.17 | - |" in lines
    assert "| u_c/RESET_B | recovery | 1370.1 | 1367.0 | 1364.0 | falls | yes |" in lines


def test_unknown_series_rule_fails():
    garbled = {**SERIES, "series_point": [{**SERIES["series_point"][0], "rule": "quarter step"}]}

    with pytest.raises(SurrogateReportError, match="unknown rule 'quarter step'"):
        surrogate_report.series_rows(garbled)


def test_empty_comparison_or_missing_file_fails(tmp_path):
    with pytest.raises(SurrogateReportError, match="no difference"):
        surrogate_report.direct_rows({"a": {"differences": []}})
    with pytest.raises(SurrogateReportError, match="cannot read"):
        surrogate_report._read(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(SurrogateReportError, match="garbled"):
        surrogate_report._read(tmp_path / "garbled.json")


def write(path, cells=(CELL,), series=None):
    comparisons = {"a": {"differences": [difference(CELL, "recovery", 0.0011)]}}
    return surrogate_report.write(path, "nocommit-00000002", "config/surrogate.toml", list(cells),
                                  {CELL: FITS, OTHER: OTHER_FITS}, {CELL: UNSEEN, OTHER: OTHER_UNSEEN}, comparisons,
                                  series, FRESH, DIRECT, ["a", "b"])


AGEING = "# NBTI ageing at the typical corner\n\nOpening.\n\n## c\n\n| group | devices |\n|---|---|\n"
STA = "## OpenSTA along the series\n\n| pin | check |\n|---|---|\n"


def test_section_is_appended_to_a_report_without_one(tmp_path):
    (tmp_path / "ageing.md").write_text(AGEING)

    text = write(tmp_path / "ageing.md")

    print(text)
    assert text.startswith(AGEING + "\n## Surrogate\n\nThis section was written by `yagelib report surrogate` from run "
                           "nocommit-00000002 with `config/surrogate.toml`. The fits of c come from run "
                           "nocommit-00000000 and its unseen check from run nocommit-00000001.\n")
    assert [line for line in text.splitlines() if line.startswith("##")] == [
        "## c", "## Surrogate", "### Fits and unseen points", "#### c", "### Against the directly measured libraries",
        "### Cost"]
    assert "not compared." not in text
    assert (tmp_path / "ageing.md").read_text() == text


@pytest.mark.parametrize("cells", [(CELL, OTHER), (OTHER, CELL)], ids=["c_first", "d_first"])
def test_two_cells_share_one_section_in_config_order(tmp_path, cells):
    (tmp_path / "ageing.md").write_text(AGEING)

    text = write(tmp_path / "ageing.md", cells, SERIES)

    print(text)
    assert [line for line in text.splitlines() if line.startswith("####")] == [f"#### {cell}" for cell in cells]
    assert "| recovery | s1 | its move | 2 | 40 | 1 | 400 | 0.80 | 1.00 | 2.10 | 3.00 | yes |" in text
    assert "| clock_high | capture0 | its move | 2 | 40 | 1 | 50 | 0.80 | 1.00 | 4.10 | 3.00 | no |" in text
    assert "The fits of d come from run nocommit-00000000 and its unseen check from run nocommit-00000003." in text
    assert "No directly measured library holds d, so it is not compared." in text
    assert "| d/RESET_B/recovery | gates' bound, direction not required |" in text
    assert "moves both ways, not required" in text
    costs = {CELL: "| c | 800 | 200 |", OTHER: "| d | 80 | 20 |"}
    assert text.index(costs[cells[0]]) < text.index(costs[cells[1]])


def test_cell_whose_unseen_check_lacks_a_state_fails_unchanged(tmp_path):
    (tmp_path / "ageing.md").write_text(AGEING)
    fits = {CELL: FITS, OTHER: OTHER_FITS + [fit("clock_high", "capture1", 40, cell=OTHER)]}

    with pytest.raises(SurrogateReportError, match="unseen check of d holds no point of clock_high capture1"):
        surrogate_report.write(tmp_path / "ageing.md", "nocommit-00000002", "config/surrogate.toml", [CELL, OTHER],
                               fits, {CELL: UNSEEN, OTHER: OTHER_UNSEEN}, {}, None, FRESH, DIRECT, ["a", "b"])

    print("the report is unchanged")
    assert (tmp_path / "ageing.md").read_text() == AGEING


def test_older_section_is_replaced_and_its_neighbours_kept(tmp_path):
    older = "## Surrogate\n\nOlder section.\n\n### Cost\n\nOlder cost.\n"
    (tmp_path / "ageing.md").write_text(AGEING + "\n" + older + "\n" + STA)

    text = write(tmp_path / "ageing.md")

    print(text)
    assert text.startswith(AGEING + "\n## Surrogate\n\nThis section was written")
    assert text.endswith("| c | 800 | 200 | 4.00 | 280 | a, b |\n\n" + STA)
    assert "(run r1)" in text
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


def test_predicted_results_do_not_count_as_direct():
    predicted = {"a": {**DIRECT["a"], "surrogate": ["r0"]}, "b": DIRECT["b"]}

    with pytest.raises(SurrogateReportError, match="written by the surrogate"):
        surrogate_report.cost_rows([CELL], {CELL: FITS}, {CELL: UNSEEN}, FRESH, predicted, 2)


def test_no_direct_results_estimate_nothing(tmp_path):
    (tmp_path / "ageing.md").write_text(AGEING)
    comparisons = {"a": {"differences": [difference(CELL, "recovery", 0.0011)]}}

    text = surrogate_report.write(tmp_path / "ageing.md", "nocommit-00000002", "config/surrogate.toml", [CELL],
                                  {CELL: FITS}, {CELL: UNSEEN}, comparisons, None, FRESH, {}, ["a", "b"])

    print(text[text.index("### Cost"):])
    assert surrogate_report.cost(FITS, UNSEEN, FRESH, {}, CELL, 5)[2] is None
    assert "No directly measured results were read" in text
    assert "| c | 800 | 200 | 4.00 | not measured | - |" in text


def test_cells_of_one_run_share_one_sentence(tmp_path):
    (tmp_path / "ageing.md").write_text(AGEING)
    comparisons = {"a": {"differences": [difference(CELL, "recovery", 0.0011)]}}
    other_unseen = {**OTHER_UNSEEN, "run": UNSEEN["run"]}
    other_fits = [{**fit, "run": FITS[0]["run"]} for fit in OTHER_FITS]

    text = surrogate_report.write(tmp_path / "ageing.md", "nocommit-00000002", "config/surrogate.toml", [CELL, OTHER],
                                  {CELL: FITS, OTHER: other_fits}, {CELL: UNSEEN, OTHER: other_unseen}, comparisons,
                                  None, FRESH, DIRECT, ["a", "b"])

    opening = text.splitlines()[text.splitlines().index("## Surrogate") + 2]
    print(opening)
    assert opening.endswith(f"The fits of c and d come from run {FITS[0]['run']} and their unseen checks from run "
                            f"{UNSEEN['run']}.")
