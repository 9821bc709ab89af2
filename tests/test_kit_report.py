# Kit comparison report tests

import json
import shutil
from pathlib import Path

import pytest

from yagelib.kit_report import ERROR_BINS, read_comparison, row_class, summarise, write_kit_report
from yagelib.report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "kit_report"
LIBRARY = Path("build/lib/yagelib_tt_1p20V_25C_fresh.lib")
PICTURES = ["kit_tt_recovery.png", "kit_tt_removal.png", "kit_tt_clock_pulse.png", "kit_tt_asynchronous_pulse.png"]

# Recovery rows of reference.tt.csv, by hand
#   index 0 0: own 104, kit 100: |4| / 100 = 4 %, 4 ps
#   index 0 1: own 180, kit 200: |-20| / 200 = 10 %, 20 ps
#   index 1 0: own -30, kit -40: |10| / 40 = 25 %, 10 ps
#   index 1 1: own 61, kit 50: |11| / 50 = 22 %, 11 ps
# Median of 4, 10, 22 and 25 %: (10 + 22) / 2 = 16 %. Worst: 25 % at index 1 0.
# Median of 4, 10, 11 and 20 ps: (10 + 11) / 2 = 10.5 ps. Worst: 20 ps.
# report.json holds two recovery items, and both passed.
HAND_ROW = ("| recovery | 4 | 16.00 | 25.00 | sg13g2_dfrbp_1 CLK-RESET_B rise_constraint at index 1 0 "
            "| 10.50 | 20.00 | 2 | 2 |")


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build tree that holds the library exactly as the sign-off of report.json read it."""
    (tmp_path / LIBRARY.parent).mkdir(parents=True)
    shutil.copy(CASES / LIBRARY.name, tmp_path / LIBRARY)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run_report(folder, reference="reference.tt.csv", signoff=CASES / "report.json", results=CASES / "tt_fresh.json"):
    written = write_kit_report(results, signoff, CASES / reference, folder)
    return written[0].read_text()


def edited_report(folder, edit):
    """A copy of report.json, changed by edit."""
    signoff = json.loads((CASES / "report.json").read_text())
    edit(signoff)
    path = folder / "report.json"
    path.write_text(json.dumps(signoff))
    return path


def class_rows(reference):
    rows = read_comparison(CASES / reference)
    pins = {"sg13g2_dfrbp_1": "CLK", "sg13g2_dfrbpq_2": "CLK"}
    return {key: [row for row in rows if row_class(row, pins) == key]
            for key in ("recovery", "removal", "clock_pulse", "asynchronous_pulse")}


# Check one class by hand
def test_hand_median_and_worst():
    summary = summarise(class_rows("reference.tt.csv")["recovery"])
    worst = summary["worst_row"]
    print(f"recovery: median {summary['median_percent']:.4f} %, worst {summary['worst_percent']:.4f} % "
          f"at {worst['cell']} {worst['arc']} {worst['index']}")
    assert summary["rows"] == 4
    assert summary["median_percent"] == pytest.approx(16.0, rel=1e-4)
    assert summary["worst_percent"] == pytest.approx(25.0, rel=1e-4)
    assert summary["median_ps"] == pytest.approx(10.5, rel=1e-4)
    assert summary["worst_ps"] == pytest.approx(20.0, rel=1e-4)
    assert (worst["cell"], worst["arc"], worst["table"], worst["index"]) == (
        "sg13g2_dfrbp_1", "CLK-RESET_B", "rise_constraint", (1, 0))


def test_hand_row_in_report(build):
    text = run_report(build / "reports")
    lines = text.splitlines()
    print(next(line for line in lines if line.startswith("| recovery ")))
    assert HAND_ROW in lines


@pytest.mark.parametrize("reference", ["worst_first.tt.csv", "worst_last.tt.csv"])
def test_worst_in_either_order(reference):
    summary = summarise(class_rows(reference)["clock_pulse"])
    worst = summary["worst_row"]
    print(f"{reference}: worst {summary['worst_percent']:.2f} % at {worst['cell']} index {worst['index']}")
    assert summary["worst_percent"] == pytest.approx(30.0, rel=1e-4)
    assert (worst["cell"], worst["index"]) == ("sg13g2_dfrbp_1", (3,))
    assert summary["worst_ps"] == pytest.approx(30.0, rel=1e-4)


# Count rows against the last bin edge
def test_rows_on_and_past_last_edge():
    rows = class_rows("limit.tt.csv")["recovery"]
    counts = summarise(rows)["counts"]
    print(f"errors {[row['error'] for row in rows]} give {counts[-2]} in the last bin and {counts[-1]} past it")
    assert rows[0]["error"] == ERROR_BINS[-1]
    assert rows[1]["error"] > ERROR_BINS[-1]
    assert counts[-2:] == [1, 1]
    assert sum(counts) == 2


# Class the rows and signoff items
@pytest.mark.parametrize("timing_type, expected", [("recovery_rising", "recovery"), ("recovery_falling", "recovery"),
                                                   ("removal_rising", "removal"), ("removal_falling", "removal")])
def test_timing_type_gives_class(timing_type, expected):
    row = {"cell": "sg13g2_dfrbp_1", "timing_type": timing_type, "pin": "CLK"}
    print(f"{timing_type} is {expected}")
    assert row_class(row, {"sg13g2_dfrbp_1": "CLK"}) == expected


def test_item_counts_by_class(build):
    lines = run_report(build / "reports").splitlines()
    counts = {}
    for line in lines[lines.index("|---|---|---|---|---|---|---|---|---|") + 1:]:
        if not line.startswith("| "):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        counts[cells[0]] = cells[-2:]
    print(counts)
    assert counts == {"recovery": ["2", "2"], "removal": ["2", "1"], "clock or enable pulse": ["3", "3"],
                      "asynchronous pulse": ["2", "1"]}


def test_report_names_run_and_signoff(build):
    text = run_report(build / "reports")
    sentence = text.split("\n\n")[1]
    print(sentence)
    assert "`yagelib report kit`" in sentence
    assert "run nocommit-00000000" in sentence
    assert "`signoff run` of `yagelib-full`" in sentence


# Write every class, even an empty one
def test_class_without_rows_named(build):
    signoff = edited_report(build, lambda report: report["checks"]["arcs"].update(
        items=[item for item in report["checks"]["arcs"]["items"] if "RESET_B-RESET_B" not in item["name"]]))
    text = run_report(build / "reports", reference="no_asynchronous.tt.csv", signoff=signoff)
    print(text.split("## Histograms")[0])
    assert "The run holds no asynchronous pulse arc." in text.splitlines()
    assert "| asynchronous pulse |" not in text
    assert "kit_tt_asynchronous_pulse.png" not in text
    assert not (build / "reports" / "kit_tt_asynchronous_pulse.png").exists()


def test_class_without_rows_keeps_its_items(build):
    text = run_report(build / "reports", reference="no_asynchronous.tt.csv")
    line = next(line for line in text.splitlines() if "asynchronous pulse arc" in line)
    print(line)
    assert line == "The comparison holds no asynchronous pulse arc, although signoff simulated 2 of them and 1 passed."


# Write the histograms
def test_histograms_written(build):
    folder = build / "reports"
    written = write_kit_report(CASES / "tt_fresh.json", CASES / "report.json", CASES / "reference.tt.csv", folder)
    text = written[0].read_text()
    for name in PICTURES:
        size = (folder / name).stat().st_size
        print(f"{name}: {size} bytes")
        assert (folder / name).read_bytes().startswith(b"\x89PNG")
        assert 0 < size < 50_000
        assert f"]({name})" in text
    assert [path.name for path in written] == ["kit_tt.md"] + PICTURES


def test_histogram_of_empty_class_removed(build):
    folder = build / "reports"
    run_report(folder)
    run_report(folder, reference="no_asynchronous.tt.csv")
    left = sorted(path.name for path in folder.glob("*.png"))
    print(f"left after the second report: {left}")
    assert "kit_tt_asynchronous_pulse.png" not in left
    assert len(left) == 3


# Refuse what cannot be read
def test_missing_comparison_raises(build):
    with pytest.raises(ReportError, match="missing") as error:
        run_report(build / "reports", reference="absent.tt.csv")
    print(error.value)
    assert not (build / "reports").exists()


@pytest.mark.parametrize("reference, message", [("garbled.tt.csv", "line 3 is garbled"),
                                                ("unknown_type.tt.csv", "setup_rising is of no arc class")])
def test_garbled_comparison_raises(build, reference, message):
    with pytest.raises(ReportError, match=message) as error:
        run_report(build / "reports", reference=reference)
    print(error.value)
    assert not (build / "reports").exists()


def test_signoff_without_arcs_check_raises(build):
    with pytest.raises(ReportError, match="no readable arcs check") as error:
        run_report(build / "reports", signoff=CASES / "report_no_arcs.json")
    print(error.value)
    assert not (build / "reports").exists()


def test_unclassified_item_raises(build):
    with pytest.raises(ReportError, match="setup/CLK-D/rise is of no arc class") as error:
        run_report(build / "reports", signoff=CASES / "report_unclassified.json")
    print(error.value)
    assert not (build / "reports").exists()


@pytest.mark.parametrize("name", ["sg13g2_dfrbp_1/tt/capacitance/CLK", "sg13g2_dfrbp_1/tt/pulse/CLK/fall",
                                  "sg13g2_dfrbp_1/tt/pulse/CLK-D/rise"])
def test_item_of_no_class_raises(build, name):
    signoff = edited_report(build, lambda report: report["checks"]["arcs"]["items"].append(
        {"name": name, "status": "pass", "text": ""}))
    with pytest.raises(ReportError, match="no arc class|two pins") as error:
        run_report(build / "reports", signoff=signoff)
    print(error.value)


# Refuse a sign-off of another run
def test_library_written_again_raises(build):
    (build / LIBRARY).write_text((build / LIBRARY).read_text() + "\n")
    with pytest.raises(ReportError, match="changed since") as error:
        run_report(build / "reports")
    print(error.value)
    assert not (build / "reports").exists()


def remove_cell(report):
    report["checks"]["liberty"]["items"] = [item for item in report["checks"]["liberty"]["items"]
                                            if not item["name"].startswith("sg13g2_dfrbpq_2/")]


@pytest.mark.parametrize("edit, message", [
    (lambda report: report.update(name="yagelib"), "signed off by yagelib-full"),
    (remove_cell, "judged sg13g2_dfrbp_1, but"),
    (lambda report: report["inputs"].update({"libs/yagelib_tt_1p20V_25C_fresh.lib": "0" * 64}), "was written to"),
], ids=["other name", "other cells", "other library"])
def test_signoff_of_another_run_raises(build, edit, message):
    signoff = edited_report(build, edit)
    with pytest.raises(ReportError, match=message) as error:
        run_report(build / "reports", signoff=signoff)
    print(error.value)
    assert not (build / "reports").exists()


def test_missing_library_raises(build):
    (build / LIBRARY).unlink()
    with pytest.raises(ReportError, match="is missing") as error:
        run_report(build / "reports")
    print(error.value)


def test_zero_kit_value_raises(build, tmp_path):
    lines = (CASES / "reference.tt.csv").read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0] + ",0"
    path = tmp_path / "zero.tt.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReportError, match="line 3: kit value of zero") as error:
        write_kit_report(CASES / "tt_fresh.json", CASES / "report.json", path, build / "reports")
    print(error.value)


def test_non_finite_value_raises(build, tmp_path):
    path = tmp_path / "infinite.tt.csv"
    path.write_text((CASES / "limit.tt.csv").read_text().replace("150.01", "inf"))
    with pytest.raises(ReportError, match="not finite") as error:
        write_kit_report(CASES / "tt_fresh.json", CASES / "report.json", path, build / "reports")
    print(error.value)
