# Pending list rules

import pytest

from yagelib import cli
from yagelib.checks.pending import PendingError, accuracy_rows, read_pending


def test_rows_and_comments():
    text = "# heading\n\ncell:sg13g2_dlhrq_1   not built yet: latches\n"
    assert read_pending(text) == [("cell:sg13g2_dlhrq_1", "not built yet: latches")]


def test_row_without_reason_is_garbled():
    with pytest.raises(PendingError, match="line 2"):
        read_pending("surrogate   not built yet\nyagelib:arcs\n")


@pytest.mark.parametrize("key", [
    "yagelib:goals:kit_median_error_tt_constraints_pct",
    "yagelib:reference:tt/plain",
    "check:unseen",
    "check:timed_paths",
])
def test_accuracy_gate_is_flagged(key):
    rows = read_pending(f"cell:sg13g2_dllrq_1   not built yet\n{key}   misses by 3 ps\n")
    assert accuracy_rows(rows) == [(key, "misses by 3 ps")]


def test_other_rows_pass():
    rows = read_pending("surrogate   not built yet\nfault:nmos_shift   not built yet\n")
    assert accuracy_rows(rows) == []


def test_command_fails_on_a_listed_gate(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("check:unseen   needs the surrogate\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["check", "pending"]) == 1


def test_command_fails_without_the_list(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["check", "pending"]) == 1
