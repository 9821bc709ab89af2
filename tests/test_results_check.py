# Capture window check tests

import pytest

from yagelib.checks.results import check_capture_window

CELL = "sg13g2_dfrbp_1"
FAST = [0.0186, 0.0186]
NOMINAL = 0.18


def row(arc, value, point=FAST, **changes):
    kind = {"reset_b_pulse": "async_pulse"}.get(arc, arc)
    state = {"recovery": "d1", "removal": "d1", "reset_b_pulse": "clk1"}.get(arc, "capture1")
    timed = kind != "removal"
    entry = {"cell": CELL, "arc": arc, "kind": kind, "state": state, "point": list(point), "value": value,
             "edge_limited": False, "nominal": NOMINAL if timed else None,
             "delay_at_value": 1.05 * NOMINAL if timed else None, "runs": 18, "error": None}
    entry.update(changes)
    return entry


def window(recovery, removal, **changes):
    return [row("recovery", recovery, **changes), row("removal", removal)]


def test_clean_rows_pass():
    rows = window(0.13, -0.10) + [row("clock_high", 0.11, point=[0.0186]),
                                  row("clock_high", 4.179, point=[2.5074], edge_limited=True)]

    assert check_capture_window(rows) == []


# close the capture window
def test_closed_window_fails():
    errors = check_capture_window(window(0.1, -0.1))

    assert len(errors) == 1
    assert "capture window" in errors[0]


def test_barely_open_window_passes():
    assert check_capture_window(window(0.1, -0.0999)) == []


# report incomplete results
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_missing_partner_fails(kind):
    rows = [entry for entry in window(0.13, -0.10) if entry["kind"] == kind]

    errors = check_capture_window(rows)

    assert len(errors) == 1
    assert "at the same point" in errors[0]


def test_partner_at_other_point_fails():
    rows = [row("recovery", 0.13), row("removal", -0.10, point=[0.0186, 2.5074])]

    assert len(check_capture_window(rows)) == 2


def test_none_value_fails():
    failed = "failed run at x=0.015442 ns: no readable trace"
    rows = window(None, -0.10, error=failed)

    errors = check_capture_window(rows)

    assert len(errors) == 1
    assert failed in errors[0]


def test_duplicate_row_fails():
    rows = window(0.13, -0.10) + [row("recovery", 0.14)]

    assert any("more than one" in error for error in check_capture_window(rows))


# never pass a garbled row
@pytest.mark.parametrize("garble", [
    lambda entry: entry.pop("delay_at_value"),
    lambda entry: entry.pop("kind"),
    lambda entry: entry.pop("point"),
    lambda entry: entry.update(kind="setup"),
    lambda entry: entry.update(value="0.13"),
    lambda entry: entry.update(point="0.0186"),
    lambda entry: entry.update(edge_limited=None),
], ids=["no_delay_key", "no_kind", "no_point", "unknown_kind", "text_value", "text_point", "edge_none"])
def test_garbled_row_never_passes(garble):
    rows = window(0.13, -0.10)
    garble(rows[0])

    try:
        errors = check_capture_window(rows)
    except (KeyError, TypeError, ValueError):
        return
    assert any("garbled" in error for error in errors)


def test_row_that_is_not_a_mapping_fails():
    errors = check_capture_window([["recovery", 0.13]])

    assert errors == ["row 0 is garbled: not a mapping: ['recovery', 0.13]"]
