# Surrogate tables against directly measured ones

import json

import pytest

from yagelib import arcs, cells, liberty
from yagelib.checks import direct
from yagelib.checks.direct import DirectError, compare, largest_by_arc
from yagelib.checks.grid import Comparison
from yagelib.checks.written import read_tables

CELL = "sg13g2_dfrbp_1"
INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# Recovery (ns) of d1_clocked by constrained slew, then related slew, no two corners alike.
# d1_quiet lies 0.4 ps under it everywhere.
RECOVERY = {
    0.0186: (0.1412, 0.1368, 0.1297, 0.1203),
    0.51636: (0.1509, 0.1461, 0.1388, 0.1290),
    1.263: (0.1655, 0.1602, 0.1524, 0.1419),
    2.5074: (0.1893, 0.1832, 0.1747, 0.1635),
}

# High clock pulses (ns) of both states. They agree at 0.51636 ns, so that one bound of 44.085 ps
# holds all three tables there, and at 0.0186 ns both lie under 40 ps, where the bound is 2 ps.
CLOCK_HIGH = {
    "capture1": (0.0312, 0.8817, 2.1384, 4.179),
    "capture0": (0.0301, 0.8817, 2.1297, 4.1793),
}

SHORT = (0.0186,)
LONG = (0.51636,)
OFF_DIAGONAL = (1.263, 0.51636)


@pytest.fixture(scope="module")
def cell_arcs():
    cell = cells.load_cell(CELL)
    chosen = [arc for arc in arcs.cell_arcs(cell) if arc.name in ("recovery", "clock_high")]
    return [(cell, chosen)]


def row(arc, kind, state, point, value):
    return {"cell": CELL, "arc": arc, "kind": kind, "state": state, "point": list(point), "value": round(value, 6),
            "edge_limited": False, "nominal": None, "delay_at_value": None, "runs": 0, "error": None}


def made_up_rows(pulse_slews=INDEX, recovery_index=INDEX):
    rows = []
    for constrained, values in zip(recovery_index, RECOVERY.values()):
        for related, value in zip(recovery_index, values):
            rows.append(row("recovery", "recovery", "d1_clocked", (constrained, related), value))
            rows.append(row("recovery", "recovery", "d1_quiet", (constrained, related), value - 0.0004))
    for state, widths in CLOCK_HIGH.items():
        for slew, width in zip(pulse_slews, widths):
            rows.append(row("clock_high", "clock_high", state, (slew,), width))
    return rows


def moved(rows, arc, point, delta):
    """Rows with every state of an arc moved by delta (ns) at one point, which moves each written
    table of the arc by delta there."""
    result = []
    for entry in rows:
        if entry["arc"] == arc and tuple(entry["point"]) == point:
            entry = {**entry, "value": round(entry["value"] + delta, 6)}
        result.append(entry)
    return result


def with_meet(rows, slew, width):
    """Rows with a meet added to the pulse index of both states."""
    return rows + [row("clock_high", "clock_high", state, (slew,), width) for state in CLOCK_HIGH]


def library(tmp_path, name, rows, cell_arcs, header):
    path = tmp_path / f"{name}.lib"
    liberty.write(path, name, header, "made_up_run", "made_up_condition", cell_arcs, rows, {CELL: 52.6})
    return path


def run_check(tmp_path, cell_arcs, header, surrogate_rows, direct_rows):
    surrogate = library(tmp_path, "surrogate", surrogate_rows, cell_arcs, header)
    measured = library(tmp_path, "direct", direct_rows, cell_arcs, header)
    return direct.check(surrogate, measured, cell_arcs, tmp_path / "results" / "direct.json")


# bounds
@pytest.mark.parametrize("arc, point, delta, fails", [
    ("recovery", OFF_DIAGONAL, 0.003001, True),
    ("recovery", OFF_DIAGONAL, 0.002999, False),
    ("recovery", OFF_DIAGONAL, -0.003001, True),
    ("recovery", OFF_DIAGONAL, -0.002999, False),
    ("clock_high", LONG, 0.044086, True),
    ("clock_high", LONG, 0.044084, False),
    ("clock_high", LONG, -0.044086, True),
    ("clock_high", LONG, -0.044084, False),
    ("clock_high", SHORT, 0.002001, True),
    ("clock_high", SHORT, 0.001999, False),
    ("clock_high", SHORT, -0.002001, True),
    ("clock_high", SHORT, -0.001999, False),
], ids=["recovery_above_past", "recovery_above_inside", "recovery_below_past", "recovery_below_inside",
        "long_above_past", "long_above_inside", "long_below_past", "long_below_inside",
        "short_above_past", "short_above_inside", "short_below_past", "short_below_inside"])
def test_moved_table_against_its_bound(tmp_path, cell_arcs, header, arc, point, delta, fails):
    largest, misses, _ = run_check(tmp_path, cell_arcs, header, moved(made_up_rows(), arc, point, delta), made_up_rows())

    worst = largest[(CELL, arc)]
    print(f"{arc} moved by {delta * 1e3:+.3f} ps at {point}: largest {worst.error * 1e3:.4f} ps against "
          f"{worst.bound * 1e3:.4f} ps at {worst.point} ({worst.when or 'unconditional'}), "
          f"misses {sorted(misses)}")
    assert worst.point == point
    assert worst.error == pytest.approx(abs(delta), abs=1e-9)
    assert worst.table - worst.direct == pytest.approx(delta, abs=1e-9)
    assert set(misses) == ({(CELL, arc)} if fails else set())
    if fails:
        assert misses[(CELL, arc)].point == point
    other = "recovery" if arc == "clock_high" else "clock_high"
    assert largest[(CELL, other)].error == pytest.approx(0.0, abs=1e-12)


def test_every_shared_point_is_compared_and_saved(tmp_path, cell_arcs, header):
    output = tmp_path / "results" / "direct.json"

    largest, misses, _ = run_check(tmp_path, cell_arcs, header, made_up_rows(), made_up_rows())

    saved = json.loads(output.read_text())
    by_table = {}
    for difference in saved["differences"]:
        key = (difference["arc"], difference["when"])
        by_table[key] = by_table.get(key, 0) + 1
    print(f"{len(saved['differences'])} differences saved: {by_table}")
    assert by_table == {("recovery", ""): 16, ("clock_high", ""): 4, ("clock_high", "D"): 4, ("clock_high", "!D"): 4}
    assert misses == {}
    assert saved["surrogate"].endswith("surrogate.lib") and saved["direct"].endswith("direct.lib")


# meets that only one library holds
@pytest.mark.parametrize("holder", ["surrogate", "direct"])
def test_meet_held_by_one_library_is_not_compared(tmp_path, cell_arcs, header, holder):
    # a width far from anything the other table could give there
    extra = with_meet(made_up_rows(), 1.8, 9.0)
    surrogate_rows, direct_rows = (extra, made_up_rows()) if holder == "surrogate" else (made_up_rows(), extra)

    largest, misses, _ = run_check(tmp_path, cell_arcs, header, surrogate_rows, direct_rows)

    saved = json.loads((tmp_path / "results" / "direct.json").read_text())
    slews = sorted({difference["point"][0] for difference in saved["differences"] if difference["arc"] == "clock_high"})
    print(f"meet at 1.8 ns in the {holder} library: pulse slews compared {slews}, misses {sorted(misses)}")
    assert slews == list(INDEX)
    assert misses == {}


# missing and garbled inputs
def test_table_missing_from_the_direct_library_fails(tmp_path, cell_arcs, header):
    surrogate = read_tables(library(tmp_path, "surrogate", made_up_rows(), cell_arcs, header).read_text(), cell_arcs)
    measured = dict(surrogate)
    del measured[(CELL, "clock_high", "!D")]
    kinds = {arc.name: arc.kind for _, chosen in cell_arcs for arc in chosen}

    with pytest.raises(DirectError, match="has no table of sg13g2_dfrbp_1 clock_high !D") as raised:
        compare(surrogate, measured, kinds)
    print(raised.value)


def test_arc_missing_from_the_direct_library_fails(tmp_path, cell_arcs, header):
    cell, chosen = cell_arcs[0]
    recovery_only = [(cell, [arc for arc in chosen if arc.name == "recovery"])]
    surrogate = library(tmp_path, "surrogate", made_up_rows(), cell_arcs, header)
    measured = library(tmp_path, "direct", made_up_rows(), recovery_only, header)

    with pytest.raises(DirectError, match="clock_high") as raised:
        direct.check(surrogate, measured, cell_arcs, tmp_path / "direct.json")
    print(raised.value)


@pytest.mark.parametrize("shifted", ["recovery", "clock_high"])
def test_tables_that_share_no_grid_point_fail(tmp_path, cell_arcs, header, shifted):
    other = (0.02, 0.5, 1.3, 2.6)
    if shifted == "recovery":
        direct_rows = made_up_rows(recovery_index=other)
    else:
        direct_rows = made_up_rows(pulse_slews=other)

    # a two-axis table must lie on the same grid, a pulse table only shares its points
    message = "different grids" if shifted == "recovery" else "share no grid point"
    with pytest.raises(DirectError, match=f"{shifted}.*{message}") as raised:
        run_check(tmp_path, cell_arcs, header, made_up_rows(), direct_rows)
    print(raised.value)


@pytest.mark.parametrize("absent", ["surrogate", "direct"])
def test_missing_library_fails(tmp_path, cell_arcs, header, absent):
    paths = {name: library(tmp_path, name, made_up_rows(), cell_arcs, header) for name in ("surrogate", "direct")}
    paths[absent] = tmp_path / "absent.lib"

    with pytest.raises(DirectError, match="cannot read .*absent.lib") as raised:
        direct.check(paths["surrogate"], paths["direct"], cell_arcs, tmp_path / "direct.json")
    print(raised.value)
    assert not (tmp_path / "direct.json").exists()


@pytest.mark.parametrize("garbled", ["surrogate", "direct"])
@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("values (\"0.0312", "values (\"nan", 1),
    lambda text: "",
], ids=["truncated", "not_finite", "empty"])
def test_garbled_library_fails(tmp_path, cell_arcs, header, garbled, damage):
    paths = {name: library(tmp_path, name, made_up_rows(), cell_arcs, header) for name in ("surrogate", "direct")}
    text = paths[garbled].read_text()
    assert damage(text) != text
    paths[garbled].write_text(damage(text))

    with pytest.raises(DirectError, match=f"{garbled}.lib: ") as raised:
        direct.check(paths["surrogate"], paths["direct"], cell_arcs, tmp_path / "direct.json")
    print(f"{garbled}: {raised.value}")


# the largest difference of each arc
def difference(arc, when, point, error):
    return Comparison(CELL, arc, when, point, 0.1 + error, 0.1, error, 0.003)


@pytest.mark.parametrize("order", ["smaller_first", "larger_first"])
def test_largest_difference_of_each_arc(order):
    pairs = [difference("recovery", "", (0.0186, 0.0186), 0.0011), difference("recovery", "", (2.5074, 0.0186), 0.0023),
             difference("clock_high", "D", (0.0186,), 0.0042), difference("clock_high", "!D", (1.263,), 0.0017)]
    found = largest_by_arc(pairs if order == "smaller_first" else pairs[::-1])

    print(f"{order}: {[(arc, entry.point, entry.error) for (_, arc), entry in sorted(found.items())]}")
    assert found[(CELL, "recovery")].point == (2.5074, 0.0186)
    assert found[(CELL, "clock_high")].when == "D"
    assert set(found) == {(CELL, "recovery"), (CELL, "clock_high")}


# a cell that the direct library lacks
def test_cell_absent_from_the_direct_library_is_named_and_not_compared(tmp_path, cell_arcs, header):
    cell, chosen = cell_arcs[0]
    other = cells.load_cell("sg13g2_dfrbpq_2")
    both = [(cell, chosen), (other, [arc for arc in arcs.cell_arcs(other) if arc.name in ("recovery", "clock_high")])]
    rows = made_up_rows()
    surrogate_rows = rows + [{**entry, "cell": other.name} for entry in moved(rows, "recovery", OFF_DIAGONAL, 0.01)]
    surrogate = tmp_path / "surrogate.lib"
    liberty.write(surrogate, "surrogate", header, "made_up_run", "made_up_condition", both, surrogate_rows,
                  {CELL: 52.6, other.name: 60.0})
    measured = library(tmp_path, "direct", rows, cell_arcs, header)

    largest, misses, absent = direct.check(surrogate, measured, both, tmp_path / "direct.json")

    print(f"compared {sorted(largest)}, not compared {absent}")
    assert absent == [other.name]
    assert {name for name, _ in largest} == {CELL} and not misses
    assert json.loads((tmp_path / "direct.json").read_text())["not_compared"] == [other.name]


def test_direct_library_without_any_cell_of_the_run_fails(tmp_path, cell_arcs, header):
    other = cells.load_cell("sg13g2_dfrbpq_2")
    only_other = [(other, [arc for arc in arcs.cell_arcs(other) if arc.name in ("recovery", "clock_high")])]
    surrogate = library(tmp_path, "surrogate", made_up_rows(), cell_arcs, header)
    measured = tmp_path / "direct.lib"
    liberty.write(measured, "direct", header, "made_up_run", "made_up_condition", only_other,
                  [{**entry, "cell": other.name} for entry in made_up_rows()], {other.name: 60.0})

    with pytest.raises(DirectError, match="holds none of the cells sg13g2_dfrbp_1"):
        direct.check(surrogate, measured, cell_arcs, tmp_path / "direct.json")
