# Written value check tests

import re

import pytest

from test_worst import CELL, INDEX, made_up_rows
from yagelib import arcs, cells, liberty
from yagelib.checks import written
from yagelib.checks.results import check_capture_window
from yagelib.checks.written import ABOVE, BELOW, Entry, Outcome, Run, WrittenError

RAMP = 0.031
STATES = ("d1_clocked", "d1_quiet")
POINT = (0.0186, 0.0186)


@pytest.fixture(scope="module")
def written_cell():
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)
    text = "library (check) {\n" + liberty.cell_text(cell, cell_arcs, rows, 52.6)[0] + "}\n"
    return cell, cell_arcs, rows, text


# read the written tables back
def test_entries_cover_every_group(written_cell):
    cell, cell_arcs, rows, text = written_cell

    entries = written.read_entries(text, [(cell, cell_arcs)])

    # 16 values for each of recovery and removal, 4 for each of three pulse groups of three arcs
    print(f"{len(entries)} written values read")
    assert len(entries) == 2 * 16 + 3 * 3 * 4
    recovery = [entry for entry in entries if entry.arc == "recovery"]
    assert {entry.states for entry in recovery} == {STATES}
    high = {entry.when: entry.states for entry in entries if entry.arc == "clock_high"}
    assert high == {"": ("capture0", "capture1"), "D": ("capture1",), "!D": ("capture0",)}


def test_entries_hold_the_written_values(written_cell):
    cell, cell_arcs, rows, text = written_cell

    entries = written.read_entries(text, [(cell, cell_arcs)])

    # compare each conditional value with its own state's row
    measured = {(row["arc"], row["state"], tuple(row["point"])): row["value"] for row in rows}
    conditional = [entry for entry in entries if entry.when]
    assert conditional
    for entry in conditional:
        assert entry.value == pytest.approx(measured[(entry.arc, entry.states[0], entry.point)], abs=1e-6)


# compare the recovery and removal tables with the worst state's rows
def worst_row(rows, arc, point):
    values = [row["value"] for row in rows if row["arc"] == arc and tuple(row["point"]) == point]
    assert len(values) == len(STATES)
    return max(values)


@pytest.mark.parametrize("arc", ["recovery", "removal"])
@pytest.mark.parametrize("point", [(0.0186, 2.5074), (2.5074, 0.0186)], ids=["fast_constrained", "slow_constrained"])
def test_two_axis_value_is_read_at_its_own_point(written_cell, arc, point):
    cell, cell_arcs, rows, text = written_cell

    entries = written.read_entries(text, [(cell, cell_arcs)])

    (entry,) = [entry for entry in entries if entry.arc == arc and entry.point == point]
    own, transposed = worst_row(rows, arc, point), worst_row(rows, arc, point[::-1])
    print(f"{arc} at {point[0]:g}/{point[1]:g} ns: read {entry.value * 1e3:.1f} ps, worst state "
          f"{own * 1e3:.1f} ps, worst state at {point[1]:g}/{point[0]:g} ns {transposed * 1e3:.1f} ps")
    assert abs(own - transposed) > 0.05
    assert entry.value == pytest.approx(own, abs=1e-6)


@pytest.mark.parametrize("arc", ["recovery", "removal"])
def test_two_axis_table_matches_the_worst_state_everywhere(written_cell, arc):
    cell, cell_arcs, rows, text = written_cell

    entries = written.read_entries(text, [(cell, cell_arcs)])

    table = {entry.point: entry.value for entry in entries if entry.arc == arc and not entry.when}
    print(f"{arc}: {len(table)} values read")
    assert set(table) == {(constrained, related) for constrained in INDEX for related in INDEX}
    for point, value in table.items():
        assert value == pytest.approx(worst_row(rows, arc, point), abs=1e-6), point


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("when : \"!D\";", "when : \"!SCE\";", 1), "groups with when"),
    (lambda text: text.replace("timing_type : removal_rising;", "timing_type : hold_rising;"), "groups with when"),
    (lambda text: text.replace("0.0186, 0.51636, 1.263, 2.5074\");\n          values (\"",
                               "0.0186, 0.51636, 1.263\");\n          values (\"", 1), "values for"),
    (lambda text: text.replace("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_2)"), "not written once"),
    (lambda text: text[: len(text) // 2], "does not parse"),
    (lambda text: re.sub(r'(values \( \\\n\s+")[^,]+', r"\1nan", text, count=1), "not finite"),
], ids=["unknown_when", "missing_group", "short_index", "missing_cell", "truncated", "not_finite"])
def test_damaged_library_raises(written_cell, damage, message):
    cell, cell_arcs, rows, text = written_cell
    damaged = damage(text)
    assert damaged != text

    with pytest.raises(WrittenError, match=message):
        written.read_entries(damaged, [(cell, cell_arcs)])


def test_missing_file_fails(tmp_path, written_cell):
    cell, cell_arcs, rows, text = written_cell

    errors = written.check(tmp_path / "absent.lib", [cell], rows, None, None, log=print)

    assert len(errors) == 1
    assert "cannot read" in errors[0]


# the written index against the measured points
def library_file(tmp_path, text):
    path = tmp_path / "check.lib"
    path.write_text(text)
    return path


def test_index_of_the_results_passes(written_cell):
    cell, cell_arcs, rows, text = written_cell
    tables = written.read_tables(text, [(cell, cell_arcs)])
    print(f"{len(tables)} tables on the measured index")
    assert written.index_errors(tables, rows) == []


@pytest.mark.parametrize("change, counts", [
    (lambda rows: rows[1:], "0 of them not written and 1"),
    (lambda rows: rows + [{**rows[0], "point": [9.9, 9.9]}], "1 of them not written and 0"),
], ids=["written_point_not_measured", "measured_point_not_written"])
def test_table_off_the_measured_index_fails(tmp_path, written_cell, change, counts):
    cell, cell_arcs, rows, text = written_cell

    # no characteriser is given, so a check that went on to measure would crash
    errors = written.check(library_file(tmp_path, text), [cell], change(rows), None, None, log=print)
    print("\n".join(errors))
    assert errors and all("written index" in error for error in errors)
    assert any(counts in error for error in errors)


# plan the runs
def test_runs_straddle_the_written_value():
    entry = Entry(CELL, "recovery", "", POINT, 0.1299, STATES)

    above, below = written.plan([entry], {"recovery": "recovery"}, lambda slew: RAMP)

    assert [(run.state, run.x) for run in above[entry]] == [(state, pytest.approx(0.1299 + ABOVE)) for state in STATES]
    assert [(run.state, run.x) for run in below[entry]] == [(state, pytest.approx(0.1299 - BELOW)) for state in STATES]


@pytest.mark.parametrize("width, runs_below", [(RAMP + BELOW, 2), (RAMP + BELOW - 1e-9, 0)],
                         ids=["at_ramp", "just_below_ramp"])
def test_pulse_below_its_ramp_gets_no_lower_run(width, runs_below):
    entry = Entry(CELL, "clock_high", "", (0.0186,), width, ("capture0", "capture1"))

    above, below = written.plan([entry], {"clock_high": "clock_high"}, lambda slew: RAMP)

    assert len(above[entry]) == 2
    assert len(below[entry]) == runs_below


# judge the outcomes
def outcomes_for(entry, above_passes, below_passes):
    above, below = written.plan([entry], {entry.arc: "recovery"}, lambda slew: RAMP)
    outcomes = {}
    for runs, verdicts in ((above[entry], above_passes), (below[entry], below_passes)):
        for run, verdict in zip(runs, verdicts):
            outcomes[run] = verdict if isinstance(verdict, Outcome) else Outcome(verdict)
    return above, below, outcomes


ENTRY = Entry(CELL, "recovery", "", POINT, 0.1299, STATES)


@pytest.mark.parametrize("below", [(False, True), (True, False), (False, False)],
                         ids=["first_fails", "second_fails", "both_fail"])
def test_straddled_value_passes(below):
    above, lower, outcomes = outcomes_for(ENTRY, (True, True), below)

    assert written.judge([ENTRY], above, lower, outcomes) == []


@pytest.mark.parametrize("above_passes", [(False, True), (True, False)], ids=["first", "second"])
def test_state_failing_above_fails(above_passes):
    above, below, outcomes = outcomes_for(ENTRY, above_passes, (False, True))

    errors = written.judge([ENTRY], above, below, outcomes)

    print(errors)
    assert len(errors) == 1
    assert "fails 0.1 ps above" in errors[0]


def test_pessimistic_value_fails():
    above, below, outcomes = outcomes_for(ENTRY, (True, True), (True, True))

    errors = written.judge([ENTRY], above, below, outcomes)

    assert len(errors) == 1
    assert "pessimistic" in errors[0]


@pytest.mark.parametrize("outcome", [Outcome(None, error="no readable trace"), Outcome(None), Outcome(1)],
                         ids=["failed_run", "no_verdict", "number_verdict"])
def test_run_without_verdict_fails(outcome):
    above, below, outcomes = outcomes_for(ENTRY, (True, outcome), (False, True))

    errors = written.judge([ENTRY], above, below, outcomes)

    assert len(errors) == 1
    assert "failed to run" in errors[0]


def test_missing_outcome_fails():
    above, below, outcomes = outcomes_for(ENTRY, (True, True), (False, True))
    del outcomes[above[ENTRY][1]]

    errors = written.judge([ENTRY], above, below, outcomes)

    assert len(errors) == 1
    assert "no outcome" in errors[0]


def test_push_out_at_written_value_fails_where_the_rows_pass():
    # The search recorded a delay within 1.1 times the nominal at its own value, which the capture
    # window check accepts. A run at the written value that misses the limit must still fail.
    rows = [
        {"cell": CELL, "arc": "recovery", "kind": "recovery", "state": STATES[1], "point": list(POINT),
         "value": 0.1299, "edge_limited": False, "nominal": 0.18, "delay_at_value": 0.19, "runs": 12, "error": None},
        {"cell": CELL, "arc": "removal", "kind": "removal", "state": STATES[1], "point": list(POINT),
         "value": -0.1016, "edge_limited": False, "nominal": None, "delay_at_value": None, "runs": 12, "error": None},
    ]
    assert check_capture_window(rows) == []

    above, below, outcomes = outcomes_for(ENTRY, (True, False), (False, True))

    assert len(written.judge([ENTRY], above, below, outcomes)) == 1


# measure with a stand-in characteriser
class FakeCharacteriser:
    """Passes a run when x reaches the boundary of its state, and records the tasks it ran."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.tasks = []

    def run(self, tasks):
        for task in tasks:
            self.tasks.append(task)
            passed = task.search.x >= self.boundaries[task.state.name]
            task.search.update({task.search.x: passed})
            if passed and task.arc.kind != "removal":
                task.delay_at_value = task.nominal


def test_measure_uses_recorded_nominal_and_refuses_a_missing_one(written_cell):
    cell, cell_arcs, rows, text = written_cell
    runs = [Run(CELL, "recovery", state, (0.0186, 0.0186), 0.2) for state in STATES]
    nominal_rows = [dict(row) for row in rows]
    for row in nominal_rows:
        if row["arc"] == "recovery" and row["state"] == STATES[1]:
            row["nominal"] = None
    fake = FakeCharacteriser({STATES[0]: 0.1, STATES[1]: 0.1})

    outcomes = written.measure(fake, [cell], runs, nominal_rows, None)

    assert outcomes[runs[0]] == Outcome(True, 0.2, 0.2)
    assert outcomes[runs[1]].error.startswith("no recorded nominal")
    assert [task.state.name for task in fake.tasks] == [STATES[0]]
