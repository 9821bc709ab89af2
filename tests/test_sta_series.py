# OpenSTA series check

import re
from pathlib import Path

import pytest

from yagelib import arcs, cells, liberty
from yagelib.checks import sta
from yagelib.checks.tools import CheckError, StorageCell

CELL = "sg13g2_dfrbp_1"
RISING = {CELL: "rising"}
INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# Made-up values at the smallest slews (ns), each state's own, so that the worst state is known
AT_SMALLEST = {
    ("recovery", "d1_clocked"): 0.1234, ("recovery", "d1_quiet"): 0.1201,
    ("removal", "d1_clocked"): -0.0987, ("removal", "d1_quiet"): -0.1012,
    ("clock_high", "capture0"): 0.1111, ("clock_high", "capture1"): 0.1022,
    ("clock_low", "capture0"): 0.1500, ("clock_low", "capture1"): 0.1300,
}


def made_up_rows(cell_arcs, shift=0.0, cell_name=CELL):
    """Rows of every arc and state, with AT_SMALLEST at the smallest slews and larger values
    elsewhere, every value moved by shift."""
    rows = []
    for arc in cell_arcs:
        for number, state in enumerate(arc.states):
            grid = ([(a, b) for a in INDEX for b in INDEX] if arc.kind in ("recovery", "removal")
                    else [(slew,) for slew in INDEX])
            for point in grid:
                base = AT_SMALLEST.get((arc.name, state.name), 0.09 + 0.001 * number)
                value = base + 0.01 * sum(point) + shift
                rows.append({"cell": cell_name, "arc": arc.name, "kind": arc.kind, "state": state.name,
                             "point": list(point), "value": round(value, 6), "edge_limited": False, "nominal": 0.2,
                             "delay_at_value": 0.21, "runs": 8, "error": None})
    return rows


@pytest.fixture(scope="module")
def written(tmp_path_factory, header):
    """A library of sg13g2_dfrbp_1 from the made-up rows, and its pin map."""
    return write_made_up(tmp_path_factory.mktemp("sta") / "made_up.lib", header, CELL)


def write_made_up(path, header, cell_name):
    """Write a library of one cell from the made-up rows, and return it with its rows and pin map."""
    cell = cells.load_cell(cell_name)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs, cell_name=cell_name)
    left_out = liberty.write(path, "made_up", header, "test", "fresh", [(cell, cell_arcs)], rows, {cell_name: 40.0})
    assert not left_out
    pins = {(cell_name, arc.name): arc.pin for arc in cell_arcs}
    return path, rows, pins


def slacks_by_pin(path, tmp_path):
    """OpenSTA's slacks of a library by (pin, kind), and its storage cells."""
    slacks, found_cells = sta.run(path, tmp_path)
    found = {(slack.pin, slack.kind): slack.slack for slack in slacks}
    print(found)
    return found, found_cells


# slacks against a hand calculation
def test_slacks_match_hand_calculation(written, tmp_path):
    found, _ = slacks_by_pin(written[0], tmp_path)

    # the smallest slews add 0.01 * 0.0372 ns to every table value; the worst state counts
    extra = 0.01 * 2 * 0.0186
    assert found[("RESET_B", "recovery")] == pytest.approx(2.0 - 0.5 - (0.1234 + extra), abs=1e-4)
    assert found[("RESET_B", "removal")] == pytest.approx(0.5 - (-0.0987 + extra), abs=1e-4)
    assert found[("CLK", "clock_high")] == pytest.approx(1.0 - (0.1111 + extra / 2), abs=1e-4)

    # the low pulse of capture1 is shorter and its group is written before the unconditional one
    assert found[("CLK", "clock_low")] == pytest.approx(1.0 - (0.1500 + extra / 2), abs=1e-4)


def test_slacks_held_to_direct_values(written, tmp_path):
    path, rows, pins = written
    slacks, _ = sta.run(path, tmp_path)
    comparisons = sta.judge(["fresh"], {"fresh": slacks}, {"fresh": sta.direct_values(rows, pins)}, RISING)
    for comparison in comparisons:
        print(comparison)
    assert {(c.pin, c.kind) for c in comparisons} == {("RESET_B", "recovery"), ("RESET_B", "removal"),
                                                      ("CLK", "clock_high"), ("CLK", "clock_low")}
    assert not any(comparison.problems for comparison in comparisons)


def test_aged_library_tightens(written, header, tmp_path):
    """A library whose every value is 3 ps larger gives 3 ps less slack for recovery and pulses, and
    3 ps more for removal."""
    path, rows, pins = written
    cell = cells.load_cell(CELL)
    aged_rows = made_up_rows(arcs.cell_arcs(cell), shift=0.003)
    aged = tmp_path / "aged.lib"
    liberty.write(aged, "aged", header, "test", "aged", [(cell, arcs.cell_arcs(cell))], aged_rows, {CELL: 40.0})
    slacks = {"fresh": sta.run(path, tmp_path / "fresh")[0], "aged": sta.run(aged, tmp_path / "aged")[0]}
    values = {"fresh": sta.direct_values(rows, pins), "aged": sta.direct_values(aged_rows, pins)}
    comparisons = sta.judge(["fresh", "aged"], slacks, values, RISING)
    for comparison in comparisons:
        print(comparison, comparison.direction())
        assert not comparison.problems
        move = comparison.slacks[1] - comparison.slacks[0]
        assert move == pytest.approx(-0.003, abs=1e-4)
    assert {c.kind: c.direction() for c in comparisons}["removal"] == "falls"


# a latch that closes on the falling edge of its enable
LATCH = "sg13g2_dlhrq_1"


@pytest.fixture(scope="module")
def written_latch(tmp_path_factory, header):
    """A library of sg13g2_dlhrq_1 from the made-up rows, and its pin map."""
    return write_made_up(tmp_path_factory.mktemp("sta_latch") / "made_up_latch.lib", header, LATCH)


def test_latch_closing_falling_slacks_match_hand_calculation(written_latch, tmp_path):
    """GATE falls at 1 ns: a release at 0.5 ns is recovered before 1 ns and removed after -1 ns."""
    found, found_cells = slacks_by_pin(written_latch[0], tmp_path)
    extra = 0.01 * 2 * 0.0186
    assert found[("RESET_B", "recovery")] == pytest.approx(1.0 - 0.5 - (0.1234 + extra), abs=1e-4)
    assert found[("RESET_B", "removal")] == pytest.approx(0.5 + 1.0 - (-0.0987 + extra), abs=1e-4)
    assert sta.closing_edge(found_cells[LATCH]) == "falling"


@pytest.mark.parametrize("edge, fails", [("falling", False), ("rising", True)])
def test_latch_slacks_held_with_its_own_closing_edge(written_latch, tmp_path, edge, fails):
    """Judged as if GATE closed rising, both asynchronous checks of the latch miss by 1 ns."""
    path, rows, pins = written_latch
    slacks, _ = sta.run(path, tmp_path)
    comparisons = sta.judge(["fresh"], {"fresh": slacks}, {"fresh": sta.direct_values(rows, pins)}, {LATCH: edge})
    missed = {c.kind for c in comparisons if c.problems}
    assert missed == ({"recovery", "removal"} if fails else set())


@pytest.mark.parametrize("kind, inverted, edge", [("ff", False, "rising"), ("ff", True, "falling"),
                                                   ("latch", False, "falling"), ("latch", True, "rising")])
def test_closing_edge_of_each_storage_kind(kind, inverted, edge):
    cell = StorageCell("x", kind, "C", inverted, "D", "IQ", ("R",), ("C", "D", "R"), {"Q": "IQ"}, {})
    assert sta.closing_edge(cell) == edge


@pytest.mark.parametrize("kind, closing, slack", [
    ("recovery", "rising", 2.0 - 0.5 - 0.1), ("recovery", "falling", 1.0 - 0.5 - 0.1),
    ("removal", "rising", 0.5 - 0.1), ("removal", "falling", 0.5 + 1.0 - 0.1),
    ("clock_high", "falling", 1.0 - 0.1), ("clock_low", "rising", 1.0 - 0.1)])
def test_expected_slack_by_hand(kind, closing, slack):
    assert sta.expected_slack(kind, 0.1, closing) == pytest.approx(slack, abs=1e-12)


@pytest.mark.parametrize("closing", [None, "high"])
def test_recovery_without_a_known_closing_edge_fails(closing):
    with pytest.raises(CheckError, match="no closing edge"):
        sta.expected_slack("recovery", 0.1, closing)


def test_cell_without_a_closing_edge_fails():
    values = {"fresh": values_for("recovery", 0.1)}
    with pytest.raises(CheckError, match="no closing edge"):
        sta.judge(["fresh"], {"fresh": [slack("recovery", 1.4)]}, values, {})


# the series verdict on made-up slacks
def slack(kind, value, pin="RESET_B"):
    return sta.Slack(f"u_{CELL}", pin, kind, value)


def values_for(kind, value, pin="RESET_B"):
    return {(CELL, pin, kind): value}


SERIES = ["fresh", "a", "b"]


def judged(kind, slacks, pin="RESET_B"):
    expected = {name: values_for(kind, _value(kind, value), pin) for name, value in zip(SERIES, slacks)}
    return sta.judge(SERIES, {name: [slack(kind, value, pin)] for name, value in zip(SERIES, slacks)}, expected, RISING)[0]


def _value(kind, slack_value):
    """The constraint value that gives a slack, the inverse of expected_slack."""
    return {"recovery": 1.5 - slack_value, "removal": 0.5 - slack_value}.get(kind, 1.0 - slack_value)


def test_recovery_falling_passes():
    comparison = judged("recovery", [1.37, 1.367, 1.364])
    assert not comparison.problems and comparison.direction() == "falls"


@pytest.mark.parametrize("slacks", [[1.37, 1.37, 1.367], [1.37, 1.367, 1.37], [1.364, 1.367, 1.37]])
def test_recovery_not_falling_fails(slacks):
    comparison = judged("recovery", slacks)
    print(comparison.problems)
    assert any("does not fall" in problem for problem in comparison.problems)


@pytest.mark.parametrize("slacks", [[0.86, 0.8599, 0.8598], [0.80, 0.79, 0.78]])
def test_pulse_falling_by_a_little_passes(slacks):
    comparison = judged("clock_low", slacks, pin="CLK")
    assert not comparison.problems


def test_pulse_rising_fails():
    comparison = judged("clock_high", [0.85, 0.86, 0.87], pin="CLK")
    assert comparison.problems


@pytest.mark.parametrize("slacks, direction", [([0.60, 0.602, 0.604], "rises"), ([0.604, 0.602, 0.60], "falls"),
                                               ([0.60, 0.602, 0.601], "moves both ways")])
def test_removal_direction_reported_not_judged(slacks, direction):
    comparison = judged("removal", slacks)
    assert not comparison.problems and comparison.direction() == direction


@pytest.mark.parametrize("slacks", [[0.599, 0.599, 0.5987], [0.5993, 0.599, 0.599], [0.599, 0.599, 0.5993],
                                    [0.5987, 0.599, 0.599], [0.599, 0.599, 0.599]],
                         ids=["flat_then_falls", "falls_then_flat", "flat_then_rises", "rises_then_flat", "flat"])
def test_removal_with_a_flat_step_moves_both_ways(slacks):
    comparison = judged("removal", slacks)
    print(f"removal slacks {slacks}: {comparison.direction()}")
    assert not comparison.problems and comparison.direction() == "moves both ways"


@pytest.mark.parametrize("offset, fails", [(0.00011, True), (-0.00011, True), (0.00009, False), (-0.00009, False)])
def test_slack_held_to_direct_value(offset, fails):
    slacks = {name: [slack("recovery", 1.37 - 0.003 * index)] for index, name in enumerate(SERIES)}
    values = {name: values_for("recovery", 1.5 - (1.37 - 0.003 * index)) for index, name in enumerate(SERIES)}
    values["b"] = values_for("recovery", values["b"][(CELL, "RESET_B", "recovery")] + offset)
    comparison = sta.judge(SERIES, slacks, values, RISING)[0]
    print(comparison.problems)
    assert bool(comparison.problems) == fails


@pytest.mark.parametrize("value", [None, "absent"])
def test_missing_or_failed_direct_value_fails(value):
    slacks = {name: [slack("recovery", 1.37 - 0.003 * index)] for index, name in enumerate(SERIES)}
    values = {name: values_for("recovery", 0.13 + 0.003 * index) for index, name in enumerate(SERIES)}
    values["a"] = {} if value == "absent" else values_for("recovery", None)
    comparison = sta.judge(SERIES, slacks, values, RISING)[0]
    assert any("no direct recovery" in problem for problem in comparison.problems)


def test_missing_slack_at_one_condition_fails():
    slacks = {"fresh": [slack("recovery", 1.37)], "a": [], "b": [slack("recovery", 1.364)]}
    values = {name: values_for("recovery", 0.13 + 0.003 * index) for index, name in enumerate(SERIES)}
    comparison = sta.judge(SERIES, slacks, values, RISING)[0]
    assert any("0 slacks" in problem for problem in comparison.problems)


def test_direct_check_that_sta_omits_fails():
    slacks = {name: [slack("recovery", 1.37 - 0.003 * index)] for index, name in enumerate(SERIES)}
    values = {name: {**values_for("recovery", 0.13 + 0.003 * index), **values_for("removal", -0.1)}
              for index, name in enumerate(SERIES)}
    with pytest.raises(CheckError, match="no removal check"):
        sta.judge(SERIES, slacks, values, RISING)


def test_no_checks_fails():
    with pytest.raises(CheckError, match="no recovery"):
        sta.judge(["fresh"], {"fresh": []}, {"fresh": {}}, RISING)


# the worst state of the direct runs
def rows_of(values, kind="recovery", point=(0.0186, 0.0186)):
    return [{"cell": CELL, "arc": kind, "kind": kind, "state": f"s{index}", "point": list(point), "value": value}
            for index, value in enumerate(values)]


PINS = {(CELL, "recovery"): "RESET_B", (CELL, "clock_low"): "CLK"}


@pytest.mark.parametrize("values", [[0.12, 0.13], [0.13, 0.12]])
def test_direct_value_is_the_worst_state(values):
    assert sta.direct_values(rows_of(values), PINS) == {(CELL, "RESET_B", "recovery"): 0.13}


@pytest.mark.parametrize("values", [[None, 0.13], [0.13, None]])
def test_failed_state_leaves_no_direct_value(values):
    assert sta.direct_values(rows_of(values), PINS) == {(CELL, "RESET_B", "recovery"): None}


def test_direct_values_read_the_design_slews_only():
    rows = rows_of([0.2], point=(0.0186, 0.51636)) + rows_of([0.15], kind="clock_low", point=(0.0186,))
    assert sta.direct_values(rows, PINS) == {(CELL, "CLK", "clock_low"): 0.15}


# reading OpenSTA's report, as OpenSTA wrote it for the made-up library
@pytest.fixture(scope="module")
def report(written, tmp_path_factory):
    out = tmp_path_factory.mktemp("report")
    sta.run(written[0], out)
    return (out / "check_types.log").read_text()


def test_report_parses(report):
    slacks = sta.parse(report)
    print(slacks)
    assert {(s.pin, s.kind) for s in slacks} == {("RESET_B", "recovery"), ("RESET_B", "removal"),
                                                 ("CLK", "clock_high"), ("CLK", "clock_low")}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("== pulse width checks\n", ""), "missing"),
    (lambda text: text.replace("== end\n", ""), "missing"),
    (lambda text: text.replace("(MET)", "(MET?)", 1), "does not parse"),
    (lambda text: text.replace("(high)", "(hi)", 1), "does not parse"),
    (lambda text: "Warning: made_up.lib line 3, unknown attribute.\n" + text, "warned"),
    (lambda text: text + "one more line\n", "after the end"),
])
def test_garbled_report_fails(report, change, message):
    with pytest.raises(CheckError, match=message):
        sta.parse(change(report))


def test_worst_that_disagrees_with_endpoints_fails(report):
    head, tail = report.split("== worst asynchronous checks\n")
    worst, rest = tail.split("== pulse width checks\n")
    lines = worst.splitlines()
    changed = [re.sub(r"(\S+) \(MET\)", lambda match: f"{float(match.group(1)) - 0.001:.4f} (MET)", line)
               for line in lines]
    assert changed != lines
    with pytest.raises(CheckError, match="report_check_types gives the worst"):
        sta.parse(head + "== worst asynchronous checks\n" + "\n".join(changed) + "\n== pulse width checks\n" + rest)


def test_worst_section_without_paths_fails(report):
    head, tail = report.split("== worst asynchronous checks\n")
    _, rest = tail.split("== pulse width checks\n")
    with pytest.raises(CheckError, match="names no worst recovery or removal path"):
        sta.parse(head + "== worst asynchronous checks\nNo paths found.\n== pulse width checks\n" + rest)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        sta.run(tmp_path / "absent.lib", tmp_path)


# two endpoints of each kind, from OpenSTA on the two-flop library
TINY = Path(__file__).parent / "cases" / "tiny_ff.lib"
ENDPOINTS = ("u_sg13g2_dfrbp_1/RESET_B", "u_sg13g2_dfrbpq_2/RESET_B")


@pytest.fixture(scope="module")
def tiny_report(tmp_path_factory):
    # Keep the report even where run fails to read it, so that the tests below fail on the reader
    # rather than erroring in this fixture.
    out = tmp_path_factory.mktemp("tiny")
    try:
        sta.run(TINY, out)
    except CheckError as error:
        print(f"reading the report of {TINY.name} failed: {error}")
    return (out / "check_types.log").read_text()


def endpoint_lines(section, kind):
    """The endpoint lines of one kind in a section of the report, in the order printed."""
    lines, current = [], None
    for line in section.splitlines():
        current = sta.GROUPS.get(line.strip(), current)
        if current == kind and line.startswith(ENDPOINTS):
            lines.append(line)
    return lines


def split_report(report):
    head, tail = report.split("== worst asynchronous checks\n")
    worst, rest = tail.split("== pulse width checks\n")
    return head, worst, rest


def joined(head, worst, rest):
    return head + "== worst asynchronous checks\n" + worst + "== pulse width checks\n" + rest


@pytest.mark.parametrize("kind", ["recovery", "removal"])
@pytest.mark.parametrize("swap", [False, True], ids=["as_printed", "swapped"])
def test_two_endpoints_of_a_kind_take_the_smallest_slack(tiny_report, kind, swap):
    head, worst, rest = split_report(tiny_report)
    lines = endpoint_lines(head, kind)
    assert len(lines) == 2
    if swap:
        head = head.replace(lines[0], "first endpoint").replace(lines[1], lines[0]).replace("first endpoint", lines[1])
        assert endpoint_lines(head, kind) == lines[::-1]

    slacks = sta.parse(joined(head, worst, rest))

    printed = [slack.slack for slack in slacks if slack.kind == kind]
    found = sorted(printed)
    (named,) = endpoint_lines(worst, kind)
    print(f"{kind} endpoints in order {printed}, report_check_types names {named.split()[-2]}")
    assert len(found) == 2 and found[1] - found[0] > 0.005
    assert float(named.split()[-2]) == pytest.approx(found[0], abs=1e-6)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_worst_naming_the_larger_endpoint_fails(tiny_report, kind):
    head, worst, rest = split_report(tiny_report)
    lines = endpoint_lines(head, kind)
    (named,) = endpoint_lines(worst, kind)
    (other,) = [line for line in lines if line != named]
    larger = float(other.split()[-2])
    print(f"{kind}: worst changed from {named.split()[-2]} to {larger:.4f} ns")

    with pytest.raises(CheckError, match=f"report_check_types gives the worst {kind} slack {larger:.4f}"):
        sta.parse(joined(head, worst.replace(named, other), rest))


# written surrogate values at the design's slews against direct runs
WALK = ["fresh", "a", "b", "c"]
KEY = ("u1", "RESET_B", "recovery")


def direct_walk(values):
    return {name: {KEY: value} for name, value in zip(WALK, values)}


@pytest.mark.parametrize("offset, passes", [(0.00154, True), (0.00156, False), (-0.00156, False)],
                         ids=["inside", "just_past_above", "just_past_below"])
def test_series_point_within_half_the_smallest_step(offset, passes):
    # steps of 3.2, 3.1 and 3.3 ps, so half the smallest is 1.55 ps
    direct = direct_walk([0.1300, 0.1332, 0.1363, 0.1396])
    written = direct_walk([0.1300, 0.1332 + offset, 0.1363, 0.1396])

    result, problems = sta.series_point(WALK, written, direct)

    print(f"offset {offset * 1e3:+.2f} ps: {result}, {problems}")
    assert result[KEY][0] == pytest.approx(0.00155)
    assert (not problems) == passes


@pytest.mark.parametrize("steps", [[0.0032, 0.0031, 0.0033], [0.0033, 0.0032, 0.0031]])
def test_series_point_takes_the_smallest_step_in_any_order(steps):
    values = [0.13]
    for step in steps:
        values.append(values[-1] + step)

    result, _ = sta.series_point(WALK, direct_walk(values), direct_walk(values))

    assert result[KEY][0] == pytest.approx(0.00155)


@pytest.mark.parametrize("which", ["direct", "written"])
def test_series_point_with_a_missing_value_fails(which):
    direct = direct_walk([0.1300, 0.1332, 0.1363, 0.1396])
    written = direct_walk([0.1300, 0.1332, 0.1363, 0.1396])
    (direct if which == "direct" else written)["b"][KEY] = None

    _, problems = sta.series_point(WALK, written, direct)

    print(problems)
    assert problems and "no" in problems[0]


def test_direction_of_a_check_missing_at_one_condition():
    comparison = sta.Comparison("u1", "RESET_B", "recovery", [0.5, None, 0.49], [0.5, 0.495, 0.49], ["b: 0 slacks"])

    assert comparison.direction() == "not reported at every condition"


# cells whose direct steps lie within the gates' bound
SMALL = ("u2", "RESET_B", "recovery")


def walk_of(start, steps):
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


@pytest.mark.parametrize("step, directed", [(0.00301, True), (0.00299, False), (-0.00301, True)],
                         ids=["just_past", "just_under", "falling_just_past"])
def test_cell_is_directed_by_recovery_steps_past_the_bound(step, directed):
    direct = direct_walk(walk_of(0.13, [0.0035, step, 0.0034]))

    found = sta.directed_cells(WALK, direct)

    print(f"middle step {step * 1e3:+.2f} ps: directed {sorted(found)}")
    assert found == ({"u1"} if directed else set())


@pytest.mark.parametrize("order", [0, 1])
def test_cell_with_one_small_recovery_is_not_directed_in_any_order(order):
    keys = [("u1", "RESET_B", "recovery"), ("u1", "SET_B", "recovery")]
    walks = [walk_of(0.13, [0.0035, 0.0034, 0.0036]), walk_of(0.20, [0.0011, 0.0012, 0.0010])]
    if order:
        walks.reverse()
    direct = {name: {key: walk[index] for key, walk in zip(keys, walks)} for index, name in enumerate(WALK)}

    assert sta.directed_cells(WALK, direct) == set()


@pytest.mark.parametrize("kind, start, offset, passes", [
    ("recovery", 0.13, 0.0029, True), ("recovery", 0.13, 0.0031, False), ("recovery", 0.13, -0.0031, False),
    ("clock_high", 0.14, 0.0069, True), ("clock_high", 0.14, 0.0071, False),
    ("clock_low", 0.02, 0.0019, True), ("clock_low", 0.02, 0.0021, False)],
    ids=["recovery_inside", "recovery_just_past", "recovery_just_past_below", "pulse_share_inside",
         "pulse_share_just_past", "pulse_floor_inside", "pulse_floor_just_past"])
def test_undirected_cell_is_held_within_the_gates_bound(kind, start, offset, passes):
    recovery = walk_of(0.13, [0.0011, 0.0012, 0.0010])
    other = walk_of(start, [0.0005, 0.0004, 0.0006])
    key = ("u2", "CLK" if kind != "recovery" else "RESET_B", kind)
    direct = {name: {SMALL: recovery[index], key: other[index]} for index, name in enumerate(WALK)}
    written = {name: dict(values) for name, values in direct.items()}
    written["b"][key] += offset

    result, problems = sta.series_point(WALK, written, direct)

    print(f"{kind} written {offset * 1e3:+.2f} ps off: allowed {result[key][0] * 1e3:.2f} ps, {problems}")
    assert (not problems) == passes
    assert all("gates' bound" in problem for problem in problems)


@pytest.mark.parametrize("undirected, fails", [((), True), ((CELL,), False)])
def test_undirected_slack_need_not_fall(undirected, fails):
    slacks = [1.367, 1.37, 1.364]
    expected = {name: values_for("recovery", _value("recovery", value)) for name, value in zip(SERIES, slacks)}
    found = {name: [slack("recovery", value)] for name, value in zip(SERIES, slacks)}

    comparison = sta.judge(SERIES, found, expected, RISING, undirected)[0]

    print(f"undirected {undirected}: {comparison.direction()}, required {comparison.required}, {comparison.problems}")
    assert bool(comparison.problems) == fails
    assert comparison.required == (not undirected)
