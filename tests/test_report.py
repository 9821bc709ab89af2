# Characterisation report tests

import csv
import hashlib
import json
import math

import pytest

from yagelib import cli
from yagelib.report import (
    PERCENT_BINS,
    PICOSECOND_BINS,
    ReportError,
    histogram,
    read_reference,
    read_report_tables,
    relative_error,
    signoff_name,
    write_report,
)

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
CELL = "sg13g2_dfrbp_1"
OTHER_CELL = "sg13g2_dfrbpq_2"
LIBRARY = "build/lib/yagelib_tt_1p20V_25C_fresh.lib"
LIBRARY_TEXT = "library (yagelib_tt_1p20V_25C_fresh) {\n}\n"
LIBRARY_DIGEST = hashlib.sha256(LIBRARY_TEXT.encode()).hexdigest()
CLASS = "recovery_rising rise_constraint"

# Invented values, one class, four rows
#   own 101, kit 100: |1| / 100 = 1 %, on the edge of <= 1 %
#   own 90, kit 100: |-10| / 100 = 10 %, on the edge of <= 10 %
#   own -30, kit -40: |10| / 40 = 25 %, on the edge of <= 25 %
#   own 52, kit 40: |12| / 40 = 30 %, in > 25 %
# Counts for <= 1, 2, 5, 10, 25 % and > 25 %: 1 0 0 1 1 1
# Median of 1, 10, 25 and 30 %: (10 + 25) / 2 = 17.5 %
# Absolute differences 1, 10, 10 and 12 ps give 1 0 0 2 1 0 with a median of 10 ps.
HAND_ROWS = [
    (CELL, "recovery", "recovery_rising", "rise_constraint", "0", "101", "100"),
    (CELL, "recovery", "recovery_rising", "rise_constraint", "1", "90", "100"),
    (CELL, "recovery", "recovery_rising", "rise_constraint", "2", "-30", "-40"),
    (CELL, "recovery", "recovery_rising", "rise_constraint", "3", "52", "40"),
]
HAND_PERCENT_ROW = f"| {CLASS} | 4 | 17.50 % | 1 | 0 | 0 | 1 | 1 | 1 |"
HAND_PICOSECOND_ROW = f"| {CLASS} | 4 | 10.00 ps | 1 | 0 | 0 | 2 | 1 | 0 |"

POINTS = [
    {"cell": CELL, "arc": "recovery", "kind": "recovery", "state": "d1", "point": [0.02, 0.02],
     "value": 0.1, "edge_limited": False, "runs": 12, "error": None},
    {"cell": CELL, "arc": "recovery", "kind": "recovery", "state": "d1", "point": [0.5, 0.02],
     "value": 0.2, "edge_limited": False, "runs": 14, "error": None},
]
RESULTS = {"run": "nocommit-00000000", "config": "config/ci.toml", "corner": "tt", "condition": "fresh", "runs": 26,
           "run_seconds": 52.0, "cache_hits": 0, "points": POINTS}


def signoff_report(cells, libraries=(LIBRARY,), name="yagelib"):
    """A report.json of signoff in its own layout, cut down to what the report reads."""
    items = [{"name": "tt/opensta", "status": "pass", "text": "0 complaints from OpenSTA"}]
    items += [{"name": f"{cell}/tt/pins", "status": "pass", "text": "0 pins disagree"} for cell in cells]
    inputs = {path: LIBRARY_DIGEST for path in libraries}
    inputs |= {f"build/netlists/tt/{cell}.sp": "1" * 64 for cell in cells}
    return {"version": "1.6c", "name": name, "verdict": "PASS", "figures": {"kit_median_error_tt_constraints_pct": 17.5},
            "checks": {"liberty": {"status": "pass", "items": items}}, "inputs": inputs}


SIGNOFF = signoff_report([CELL])
FULL_RESULTS = dict(RESULTS, config="config/full.toml", points=POINTS + [dict(POINTS[0], cell=OTHER_CELL)])


def write_csv(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


@pytest.fixture(autouse=True)
def written_library(tmp_path, monkeypatch):
    """The library that the sign-off read, in a build tree of its own."""
    path = tmp_path / LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(LIBRARY_TEXT)
    monkeypatch.chdir(tmp_path)
    return path


def write_inputs(tmp_path, results=RESULTS, signoff=SIGNOFF, rows=HAND_ROWS):
    results_path = tmp_path / "tt_fresh.json"
    results_path.write_text(json.dumps(results))
    signoff_path = tmp_path / "report.json"
    signoff_path.write_text(json.dumps(signoff))
    reference_path = write_csv(tmp_path / "reference.tt.csv", rows)
    return results_path, signoff_path, reference_path


# Bin the errors
@pytest.mark.parametrize("edge", PERCENT_BINS)
def test_value_on_edge_counts_in_its_bin(edge):
    index = PERCENT_BINS.index(edge)
    expected = [0] * (len(PERCENT_BINS) + 1)
    expected[index] = 1
    print(f"{edge} % lands in bin {index}")
    assert histogram([float(edge)], PERCENT_BINS) == expected


@pytest.mark.parametrize("edge", PICOSECOND_BINS)
def test_value_past_edge_counts_in_next_bin(edge):
    index = PICOSECOND_BINS.index(edge)
    expected = [0] * (len(PICOSECOND_BINS) + 1)
    expected[index + 1] = 1
    past = math.nextafter(float(edge), math.inf)
    print(f"{past!r} ps lands in bin {index + 1}")
    assert histogram([past], PICOSECOND_BINS) == expected


def test_histogram_keeps_every_value():
    values = [0.0, 1.0, 1.5, 5.0, 5.01, 25.0, 25.01, 400.0]
    counts = histogram(values, PERCENT_BINS)
    assert counts == [2, 1, 1, 1, 1, 2]
    assert sum(counts) == len(values)


# Take the relative error
def test_relative_error_against_kit():
    assert relative_error(52.0, 40.0) == pytest.approx(30.0)
    assert relative_error(-30.0, -40.0) == pytest.approx(25.0)


@pytest.mark.parametrize("kit", [0.0, -0.0, 0])
def test_zero_kit_value_raises(kit):
    with pytest.raises(ReportError, match="zero"):
        relative_error(3.0, kit)


# Read the comparison
def test_reference_rows_read(tmp_path):
    rows = read_reference(write_csv(tmp_path / "reference.csv", HAND_ROWS))
    assert len(rows) == 4
    assert rows[2] == {"cell": CELL, "class": CLASS, "own": -30.0, "kit": -40.0}


def test_missing_reference_raises(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_reference(tmp_path / "absent.csv")


def test_garbled_number_raises(tmp_path):
    rows = list(HAND_ROWS)
    rows[1] = rows[1][:5] + ("9O.5", "100")
    path = write_csv(tmp_path / "reference.csv", rows)
    with pytest.raises(ReportError, match="garbled"):
        read_reference(path)


def test_short_row_raises(tmp_path):
    path = write_csv(tmp_path / "reference.csv", [HAND_ROWS[0][:6]])
    with pytest.raises(ReportError, match="garbled"):
        read_reference(path)


def test_header_only_raises(tmp_path):
    path = write_csv(tmp_path / "reference.csv", [])
    with pytest.raises(ReportError, match="no row"):
        read_reference(path)


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_non_finite_number_raises(tmp_path, text):
    rows = list(HAND_ROWS)
    rows[0] = rows[0][:5] + (text, "100")
    path = write_csv(tmp_path / "reference.csv", rows)
    with pytest.raises(ReportError):
        read_reference(path)


# Check the inputs of the report
def test_results_without_points_raise(tmp_path):
    results = {key: value for key, value in RESULTS.items() if key != "points"}
    inputs = write_inputs(tmp_path, results=results)
    with pytest.raises(ReportError, match="lacks a section"):
        write_report(*inputs, tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


def test_signoff_without_constraint_median_raises(tmp_path):
    signoff = {"verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": 2.0}}
    inputs = write_inputs(tmp_path, signoff=signoff)
    with pytest.raises(ReportError, match="no kit median"):
        write_report(*inputs, tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


def test_signoff_without_figures_raises(tmp_path):
    inputs = write_inputs(tmp_path, signoff={"verdict": "PASS"})
    with pytest.raises(ReportError, match="lacks a section"):
        write_report(*inputs, tmp_path / "report.md")


def test_zero_kit_value_in_comparison_raises(tmp_path):
    rows = list(HAND_ROWS)
    rows[3] = rows[3][:6] + ("0",)
    inputs = write_inputs(tmp_path, rows=rows)
    with pytest.raises(ReportError, match="zero"):
        write_report(*inputs, tmp_path / "report.md")


# Check one class by hand
def test_histogram_rows_match_hand_count(tmp_path):
    output = tmp_path / "report.md"
    text = write_report(*write_inputs(tmp_path), output)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(f"| {CLASS} ")))
    assert output.read_text() == text
    assert HAND_PERCENT_ROW in lines
    assert HAND_PICOSECOND_ROW in lines
    assert sum(line.startswith(f"| {CLASS} ") for line in lines) == 2


def test_runs_table_unbroken_without_bisected_points(tmp_path):
    points = [dict(point, edge_limited=True) for point in POINTS]
    text = write_report(*write_inputs(tmp_path, results=dict(RESULTS, points=points)), tmp_path / "report.md")
    runs = text.split("## Runs\n\n", 1)[1].split("\n\n## ", 1)[0]
    print(runs)
    assert "| seconds per run, batch wall time over runs | 2.00 |" in runs
    assert "\n\n" not in runs


# Match the sign-off to the run
@pytest.mark.parametrize("config, name", [("config/ci.toml", "yagelib"), ("config/full.toml", "yagelib-full"),
                                          ("./config/full.toml", "yagelib-full")])
def test_configuration_names_its_signoff(tmp_path, config, name):
    path = tmp_path / "tt_fresh.json"
    path.write_text(json.dumps(dict(RESULTS, config=config)))
    print(f"{config} is signed off by {name}")
    assert signoff_name(path) == name


def test_report_names_run_and_signoff(tmp_path):
    inputs = write_inputs(tmp_path, results=FULL_RESULTS, signoff=signoff_report([CELL, OTHER_CELL], name="yagelib-full"))
    text = write_report(*inputs, tmp_path / "report.md")
    sentence = text.split("\n\n")[1]
    print(sentence)
    assert "run nocommit-00000000" in sentence
    assert "`config/full.toml`" in sentence
    assert "`yagelib-full`" in sentence


@pytest.mark.parametrize("results, name, cells", [(RESULTS, "yagelib", [CELL, OTHER_CELL]),
                                                 (FULL_RESULTS, "yagelib-full", [CELL])],
                         ids=["one cell more", "one cell fewer"])
def test_signoff_of_other_cells_raises(tmp_path, results, name, cells):
    inputs = write_inputs(tmp_path, results=results, signoff=signoff_report(cells, name=name))
    with pytest.raises(ReportError, match="judged") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)
    assert not (tmp_path / "report.md").exists()


def test_signoff_without_cell_items_raises(tmp_path):
    inputs = write_inputs(tmp_path, signoff=signoff_report([]))
    with pytest.raises(ReportError, match="no cell") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)


@pytest.mark.parametrize("libraries", [("libs/yagelib_tt_1p20V_25C_fresh.lib",),
                                       ("build/lib/yagelib_tt_1p20V_25C_aged.lib",),
                                       (LIBRARY, "libs/yagelib_tt_1p20V_25C_fresh.lib"),
                                       ()],
                         ids=["recorded copy", "other condition", "one file more", "no file"])
def test_signoff_of_another_library_raises(tmp_path, libraries):
    inputs = write_inputs(tmp_path, signoff=signoff_report([CELL], libraries=libraries))
    with pytest.raises(ReportError, match="written to") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)
    assert not (tmp_path / "report.md").exists()


def test_signoff_of_another_configuration_raises(tmp_path):
    inputs = write_inputs(tmp_path, signoff=dict(SIGNOFF, name="yagelib-full"))
    with pytest.raises(ReportError, match="signed off by yagelib") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)


def test_unknown_configuration_raises(tmp_path):
    inputs = write_inputs(tmp_path, results=dict(RESULTS, config="config/other.toml"))
    with pytest.raises(ReportError, match="no sign-off configuration") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)


@pytest.mark.parametrize("section", ["name", "checks", "inputs", "liberty", "items"])
def test_signoff_without_matching_section_raises(tmp_path, section):
    signoff = json.loads(json.dumps(SIGNOFF))
    if section == "liberty":
        signoff["checks"] = {"arcs": signoff["checks"]["liberty"]}
    elif section == "items":
        del signoff["checks"]["liberty"]["items"]
    else:
        del signoff[section]
    inputs = write_inputs(tmp_path, signoff=signoff)
    with pytest.raises(ReportError, match="lacks") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)
    assert not (tmp_path / "report.md").exists()


# Report from the build tree
def write_build(root, results, signoffs):
    (root / "build" / "results").mkdir(parents=True)
    (root / "build" / "results" / "tt_fresh.json").write_text(json.dumps(results))
    for name, cells in signoffs.items():
        folder = root / "build" / "signoff" / name
        (folder / "models").mkdir(parents=True)
        (folder / "report.json").write_text(json.dumps(signoff_report(cells, name=name)))
        write_csv(folder / "models" / "reference.tt.csv", HAND_ROWS)


def test_full_run_refuses_sample_signoff(tmp_path, monkeypatch, capsys):
    write_build(tmp_path, FULL_RESULTS, {"yagelib": [CELL]})
    monkeypatch.chdir(tmp_path)
    status = cli.main(["report", "--output", str(tmp_path / "fresh_tt.md")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "build/signoff/yagelib-full/report.json is missing" in error
    assert not (tmp_path / "fresh_tt.md").exists()


def test_full_run_reads_full_signoff(tmp_path, monkeypatch):
    write_build(tmp_path, FULL_RESULTS, {"yagelib": [CELL], "yagelib-full": [CELL, OTHER_CELL]})
    monkeypatch.chdir(tmp_path)
    assert cli.main(["report", "--output", str(tmp_path / "fresh_tt.md")]) == 0
    assert "`signoff run` of `yagelib-full`" in (tmp_path / "fresh_tt.md").read_text()


def test_library_written_again_after_signoff_raises(tmp_path, written_library):
    inputs = write_inputs(tmp_path)
    written_library.write_text(LIBRARY_TEXT + "\n")
    with pytest.raises(ReportError, match="changed since") as error:
        write_report(*inputs, tmp_path / "report.md")
    print(error.value)
    assert not (tmp_path / "report.md").exists()


def test_missing_library_raises(tmp_path, written_library):
    inputs = write_inputs(tmp_path)
    written_library.unlink()
    with pytest.raises(ReportError, match="is missing"):
        write_report(*inputs, tmp_path / "report.md")


# Compare with an earlier run
EARLIER = """# Fresh constraints at the typical corner

This report was written by `yagelib report` from run 0000000-11111111 of `yagelib run` with the configuration `config/full.toml`.

## Tables

### sg13g2_dfrbp_1 recovery d1

| constrained \\\\ related (ns) | 0.02 |
|---|---|
| 0.02 | 100.0 |
| 0.5 | 200.3 |

### sg13g2_dfrbp_1 clock_high

| state \\\\ slew (ns) | 0.0186 | 2.5074 |
|---|---|---|
| capture1 | 109.1 | 4179.0 (edge) |
"""


def test_earlier_tables_read(tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)

    run, values = read_report_tables(path)

    assert run == "0000000-11111111"
    assert values == {(CELL, "recovery", "d1", (0.02, 0.02)): 100.0, (CELL, "recovery", "d1", (0.5, 0.02)): 200.3,
                      (CELL, "clock_high", "capture1", (0.0186,)): 109.1,
                      (CELL, "clock_high", "capture1", (2.5074,)): 4179.0}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("from run 0000000-11111111 of", "from"), "names no run"),
    (lambda text: text.replace("| 0.5 | 200.3 |", "| 0.5 | 2OO.3 |"), "garbled row"),
    (lambda text: text.replace("| 0.5 | 200.3 |", "| 0.5 | 200.3 | 1.0 |"), "garbled row"),
    (lambda text: text.split("## Tables")[0], "no table"),
], ids=["no_run", "garbled_value", "extra_cell", "no_table"])
def test_garbled_earlier_report_raises(tmp_path, damage, message):
    path = tmp_path / "earlier.md"
    path.write_text(damage(EARLIER))

    with pytest.raises(ReportError, match=message):
        read_report_tables(path)


def test_earlier_tables_end_at_the_next_section(tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER + "\n## Difference from run 0000000-00000000\n\n| cell | arc |\n|---|---|\n| c | a |\n")

    run, values = read_report_tables(path)
    assert len(values) == 4


def test_missing_earlier_report_raises(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_report_tables(tmp_path / "absent.md")


# The earlier values are 100.0 and 200.3 ps
@pytest.mark.parametrize("first, second, expected", [(0.1009, 0.2, "+0.90"), (0.1003, 0.1994, "-0.90")],
                         ids=["first_larger", "second_larger"])
def test_largest_difference_in_both_orders(tmp_path, first, second, expected):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)
    points = [dict(POINTS[0], state="d1", value=first), dict(POINTS[1], state="d1", value=second)]

    text = write_report(*write_inputs(tmp_path, results=dict(RESULTS, points=points)), tmp_path / "report.md", earlier=path)

    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | recovery |"))
    print(row)
    assert f"| {expected} |" in row


def test_arc_sharing_no_point_with_the_earlier_run_raises(tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)
    points = [dict(POINTS[0], state="d1", point=[0.02, 0.5])]

    with pytest.raises(ReportError, match="shares no point"):
        write_report(*write_inputs(tmp_path, results=dict(RESULTS, points=points)), tmp_path / "report.md", earlier=path)


# Show the index and the grid check
GRID = {"library": LIBRARY, "library_sha256": LIBRARY_DIGEST, "runs": 40, "cache_hits": 3, "comparisons": [
    {"cell": CELL, "arc": "recovery", "when": "", "point": [0.0852, 0.0852], "table": 0.1101, "direct": 0.1093,
     "error": 0.0008, "bound": 0.003}]}


def test_grid_comparisons_shown(tmp_path):
    grid = tmp_path / "grid_check.json"
    grid.write_text(json.dumps(GRID))
    results = dict(RESULTS, index={CELL: {"recovery": [[0.0186, 0.1], [0.0186, 0.5]]}},
                   refinement={CELL: {"recovery": {"axes": [[0.0186, 0.1], [0.0186, 0.5]], "checked": 12, "residual": 0.0}}})

    text = write_report(*write_inputs(tmp_path, results=results), tmp_path / "report.md", grid=grid)

    print("\n".join(line for line in text.splitlines() if line.startswith(f"| {CELL} | recovery |")))
    assert f"| {CELL} | recovery | unconditional | 0.0852/0.0852 | 110.10 | 109.30 | 0.80 | 3.00 |" in text
    assert f"| {CELL} | recovery | 0.0186, 0.1 | 0.0186, 0.5 | 12 | 0.00 |" in text
    assert "in 40 ngspice runs, with 3 more answered from the cache" in text


def test_missing_grid_record_is_said(tmp_path):
    text = write_report(*write_inputs(tmp_path), tmp_path / "report.md")
    assert "has left no record" in text


@pytest.mark.parametrize("damage", [lambda record: record.pop("comparisons"), lambda record: record["comparisons"][0].pop("error")],
                         ids=["no_comparisons", "no_error"])
def test_garbled_grid_record_raises(tmp_path, damage):
    record = json.loads(json.dumps(GRID))
    damage(record)
    grid = tmp_path / "grid_check.json"
    grid.write_text(json.dumps(record))

    with pytest.raises(ReportError, match="garbled"):
        write_report(*write_inputs(tmp_path), tmp_path / "report.md", grid=grid)


def test_points_only_this_run_measured_are_not_compared(tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)
    points = [dict(POINTS[0], state="d1", value=0.1004), dict(POINTS[0], state="d1", point=[0.02, 0.3], value=0.5)]

    text = write_report(*write_inputs(tmp_path, results=dict(RESULTS, points=points)), tmp_path / "report.md", earlier=path)

    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | recovery | 1 |"))
    assert "| +0.40 |" in row


@pytest.mark.parametrize("change", [{"library_sha256": "0" * 64}, {"library": "libs/yagelib_tt_1p20V_25C_fresh.lib"}],
                         ids=["other_content", "other_file"])
def test_grid_record_of_another_library_raises(tmp_path, change):
    grid = tmp_path / "grid_check.json"
    grid.write_text(json.dumps(dict(GRID, **change)))

    with pytest.raises(ReportError, match="as it was before"):
        write_report(*write_inputs(tmp_path), tmp_path / "report.md", grid=grid)


def test_cell_the_earlier_run_never_measured_is_named(tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)
    points = [dict(POINTS[0], state="d1"), dict(POINTS[0], cell=OTHER_CELL, state="d1")]
    results = dict(FULL_RESULTS, points=points)
    signoff = dict(signoff_report([CELL, OTHER_CELL]), name="yagelib-full")

    text = write_report(*write_inputs(tmp_path, results=results, signoff=signoff), tmp_path / "report.md", earlier=path)

    line = next(line for line in text.splitlines() if line.startswith("The values of run"))
    print(line)
    assert f"did not measure {OTHER_CELL}" in line
    assert not any(line.startswith(f"| {OTHER_CELL} | recovery | 1 |") for line in text.splitlines())
