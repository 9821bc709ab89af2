# When group tests

import functools
import itertools
import operator
import re
from dataclasses import dataclass

import pytest
from liberty.parser import parse_liberty

from test_worst import CELL, INDEX, made_up_rows
from yagelib import arcs, cells, liberty

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Binary operators run from loosest to tightest. Liberty inverts first, then XOR, then AND, then OR.
LIBERTY_SYNTAX = {"invert": "!", "binary": ("|", "&", "^"), "constants": {}}
SDF_SYNTAX = {"invert": "~", "binary": ("||", "&&", "=="), "constants": {"1'b1": 1, "1'b0": 0}}
OPERATIONS = {
    "|": operator.or_,
    "||": operator.or_,
    "&": operator.and_,
    "&&": operator.and_,
    "^": operator.xor,
    "==": lambda left, right: int(left == right),
}


class ExpressionError(ValueError):
    pass


# boolean expressions
def tokenize(text, syntax):
    symbols = sorted(["(", ")", syntax["invert"], *syntax["binary"], *syntax["constants"]], key=len, reverse=True)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        symbol = next((symbol for symbol in symbols if text.startswith(symbol, position)), None)
        if symbol is None:
            name = NAME.match(text, position)
            if name is None:
                raise ExpressionError(f"unknown token at {text[position:]!r} in {text!r}")
            symbol = name.group()
        tokens.append(symbol)
        position += len(symbol)
    return tokens


class Parser:
    def __init__(self, text, syntax):
        self.text = text
        self.syntax = syntax
        self.tokens = tokenize(text, syntax)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ExpressionError(f"{self.text!r} ends early")
        self.position += 1
        return token

    def whole(self):
        tree = self.binary(0)
        if self.peek() == ")":
            raise ExpressionError(f"unbalanced parenthesis in {self.text!r}")
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.peek()!r} in {self.text!r}")
        return tree

    def binary(self, level):
        if level == len(self.syntax["binary"]):
            return self.unary()
        symbol = self.syntax["binary"][level]
        tree = self.binary(level + 1)
        while self.peek() == symbol:
            self.take()
            tree = (symbol, tree, self.binary(level + 1))
        return tree

    def unary(self):
        token = self.take()
        if token == self.syntax["invert"]:
            return ("invert", self.unary())
        if token == "(":
            tree = self.binary(0)
            if self.peek() != ")":
                raise ExpressionError(f"unbalanced parenthesis in {self.text!r}")
            self.take()
            return tree
        if token in self.syntax["constants"]:
            return ("constant", self.syntax["constants"][token])
        if NAME.fullmatch(token):
            return ("pin", token)
        raise ExpressionError(f"operand expected at {token!r} in {self.text!r}")


def parse(text, syntax):
    return Parser(text, syntax).whole()


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise ExpressionError(f"unknown pin {tree[1]}")
        return levels[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "invert":
        return 1 - evaluate(tree[1], levels)
    return OPERATIONS[kind](evaluate(tree[1], levels), evaluate(tree[2], levels))


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(branch) for branch in tree[1:] if isinstance(branch, tuple)))


def truth(text, syntax, levels):
    return evaluate(parse(text, syntax), levels)


def assignments(names):
    names = sorted(names)
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


# evaluator checks
LEVELS = {"CLK": 1, "D": 0, "RESET_B": 1}


def test_liberty_precedence():
    assert truth("!D & CLK", LIBERTY_SYNTAX, LEVELS) == 1
    assert truth("!(D | CLK)", LIBERTY_SYNTAX, LEVELS) == 0
    assert truth("CLK | D & !RESET_B", LIBERTY_SYNTAX, LEVELS) == 1
    assert truth("(CLK | D) & !RESET_B", LIBERTY_SYNTAX, LEVELS) == 0

    # XOR binds tighter than AND
    assert truth("RESET_B ^ CLK & D", LIBERTY_SYNTAX, {"CLK": 0, "D": 0, "RESET_B": 1}) == 0
    assert truth("RESET_B ^ (CLK & D)", LIBERTY_SYNTAX, {"CLK": 0, "D": 0, "RESET_B": 1}) == 1


def test_sdf_conditions():
    assert truth("~D", SDF_SYNTAX, LEVELS) == 1
    assert truth("D == 1'b0 && CLK == 1'b1", SDF_SYNTAX, LEVELS) == 1
    assert truth("~(D || RESET_B) || CLK == 1'b0", SDF_SYNTAX, LEVELS) == 0
    assert pins(parse("(D == 1'b1) && ~CLK", SDF_SYNTAX)) == {"CLK", "D"}


@pytest.mark.parametrize("text, syntax, reason", [
    ("D $ CLK", LIBERTY_SYNTAX, "unknown token"),
    ("D & CLK", SDF_SYNTAX, "unknown token"),
    ("(D & CLK", LIBERTY_SYNTAX, "unbalanced"),
    ("D & CLK)", LIBERTY_SYNTAX, "unbalanced"),
    ("((D == 1'b1)", SDF_SYNTAX, "unbalanced"),
    ("D & SCAN_IN", LIBERTY_SYNTAX, "unknown pin"),
    ("D && CLK", LIBERTY_SYNTAX, "operand expected"),
    ("D ==", SDF_SYNTAX, "ends early"),
    ("", LIBERTY_SYNTAX, "ends early"),
])
def test_garbled_expression_raises(text, syntax, reason):
    with pytest.raises(ExpressionError, match=reason):
        truth(text, syntax, LEVELS)


# written cell
@dataclass
class Conditional:
    group: int
    pin: str
    timing_type: str
    related: str
    when: str
    sdf_cond: str
    constraints: list


def plain(attribute):
    return getattr(attribute, "value", attribute)


def point_key(point):
    return tuple(round(float(coordinate), 6) for coordinate in point)


def written_table(constraint):
    first = constraint.get_array("index_1")[0]
    values = constraint.get_array("values")
    if constraint.get("index_2") is None:
        return {point_key((slew,)): float(values[0][position]) for position, slew in enumerate(first)}
    second = constraint.get_array("index_2")[0]
    return {point_key((constrained, related)): float(values[row][column])
            for row, constrained in enumerate(first) for column, related in enumerate(second)}


@functools.lru_cache(maxsize=None)
def read_back():
    """The cell written from made-up rows and read back. It is called in each test, so that a
    writer that refuses the cell fails the tests rather than their set-up."""
    cell = cells.load_cell(CELL)
    cell_arcs = arcs.cell_arcs(cell)
    rows = made_up_rows(cell_arcs)

    # collect each state's own table
    tables = {}
    for row in rows:
        tables.setdefault(row["arc"], {}).setdefault(row["state"], {})[point_key(row["point"])] = row["value"]

    # write the cell and read it back
    print(f"writing {CELL} from {len(rows)} made-up rows")
    text = liberty.cell_text(cell, cell_arcs, rows, 52.6)[0]
    library = parse_liberty(f"library (check) {{\n{text}}}\n")

    # keep every timing group that has a when
    conditionals = []
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if timing.get("when") is None:
                continue
            constraints = [(group.group_name, written_table(group)) for group in timing.groups
                           if group.group_name.endswith("_constraint")]
            conditionals.append(Conditional(len(conditionals), pin.args[0], plain(timing["timing_type"]),
                                            plain(timing["related_pin"]), plain(timing["when"]),
                                            plain(timing.get("sdf_cond")), constraints))
    print(f"read {len(conditionals)} timing groups with a when")
    return cell, cell_arcs, tables, conditionals


@pytest.fixture
def written():
    return read_back


def arc_of(cell_arcs, conditional, constraint):
    def fits(arc):
        if arc.pin != conditional.pin or arc.related != conditional.related:
            return False
        if arc.kind in ("recovery", "removal"):
            return conditional.timing_type == f"{arc.kind}_{arc.edge}" and constraint == f"{arc.release}_constraint"
        return conditional.timing_type == "min_pulse_width" and constraint == f"{arc.edge}_constraint"

    found = [arc for arc in cell_arcs if fits(arc)]
    assert len(found) == 1, f"{constraint} of {conditional.pin} {conditional.timing_type} fits {len(found)} arcs"
    return found[0]


def pin_levels(cell, state):
    return {pin: level for pin, level in state.values.items() if pin in cell.inputs}


def state_of(cell, arc, conditional):
    """The one state whose stimulus satisfies the group's when."""
    matching = [state for state in arc.states if truth(conditional.when, LIBERTY_SYNTAX, pin_levels(cell, state))]
    names = [state.name for state in matching]
    assert len(matching) == 1, f"when {conditional.when!r} on {arc.name} holds for {names or 'no state'}"
    return matching[0]


# made-up values
def test_worse_state_alternates(written):
    _, cell_arcs, tables, _ = written()
    for arc in cell_arcs:
        for first, second in itertools.combinations(arc.states, 2):
            own, other = tables[arc.name][first.name], tables[arc.name][second.name]
            assert any(own[point] > other[point] for point in own), f"{arc.name} {first.name} never worse"
            assert any(own[point] < other[point] for point in own), f"{arc.name} {second.name} never worse"


# tables of the when groups
def test_when_group_carries_own_state_table(written):
    cell, cell_arcs, tables, conditionals = written()
    assert conditionals, "no timing group has a when"
    for conditional in conditionals:
        for constraint, table in conditional.constraints:
            arc = arc_of(cell_arcs, conditional, constraint)
            state = state_of(cell, arc, conditional)
            print(f"{conditional.pin} when {conditional.when}: {arc.name} {constraint} from {state.name}")
            assert table == pytest.approx(tables[arc.name][state.name], abs=1e-9), \
                f"{arc.name} {constraint} when {conditional.when} differs from {state.name}"


def test_every_conditional_state_has_one_group(written):
    cell, cell_arcs, _, conditionals = written()

    # each group carries each constraint once
    for conditional in conditionals:
        names = [constraint for constraint, _ in conditional.constraints]
        assert len(names) == len(set(names)), f"{conditional.pin} when {conditional.when} repeats {names}"

    # attribute every table to its arc and state
    groups = {}
    for conditional in conditionals:
        for constraint, _ in conditional.constraints:
            arc = arc_of(cell_arcs, conditional, constraint)
            state = state_of(cell, arc, conditional)
            groups.setdefault((arc.name, state.name), set()).add(conditional.group)

    for arc in cell_arcs:
        for state in arc.states:
            if state.when:
                count = len(groups.get((arc.name, state.name), ()))
                print(f"{arc.name} {state.name}: {count} group")
                assert count == 1, f"{arc.name} {state.name} has {count} when groups"


def test_no_two_groups_share_a_when(written):
    cell, _, _, conditionals = written()

    # compare whens by their truth tables over the cell's inputs
    seen = {}
    for conditional in conditionals:
        tree = parse(conditional.when, LIBERTY_SYNTAX)
        table = tuple(evaluate(tree, levels) for levels in assignments(cell.inputs))
        key = (conditional.pin, conditional.timing_type, conditional.related, table)
        assert key not in seen, \
            f"{conditional.pin} {conditional.timing_type} when {conditional.when!r} repeats {seen.get(key)!r}"
        seen[key] = conditional.when


def test_sdf_cond_matches_when(written):
    _, _, _, conditionals = written()
    for conditional in conditionals:
        assert conditional.sdf_cond, f"{conditional.pin} when {conditional.when} has no sdf_cond"
        when = parse(conditional.when, LIBERTY_SYNTAX)
        sdf = parse(conditional.sdf_cond, SDF_SYNTAX)
        for levels in assignments(pins(when) | pins(sdf)):
            assert evaluate(when, levels) == evaluate(sdf, levels), \
                f"when {conditional.when!r} and sdf_cond {conditional.sdf_cond!r} differ at {levels}"
