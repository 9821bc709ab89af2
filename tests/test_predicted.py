# Aged tables from the surrogate

import json
import re
from pathlib import Path

import numpy as np
import pytest

from yagelib import cli, predicted, spice
from yagelib.checks import written
from yagelib.predicted import PredictionError, check_shifts, condition_rows, meet, meets_of, sampled_range
from yagelib.sampling import ArcFit

FRACTION = 0.6
CELL = "made_up"
INDEX = (0.0186, 0.51636, 1.263, 2.5074)
SHIFTS = {"strong": 50.0, "weak": 20.0, "faint": 0.0}

# Fresh recovery (ns) by constrained slew, then related slew. No two corners of any interval are
# equal, so a swapped axis or a value taken from the wrong corner shows.
RECOVERY = {
    0.0186: (0.1412, 0.1368, 0.1297, 0.1203),
    0.51636: (0.1509, 0.1461, 0.1388, 0.1290),
    1.263: (0.1655, 0.1602, 0.1524, 0.1419),
    2.5074: (0.1893, 0.1832, 0.1747, 0.1635),
}
REMOVAL = {
    0.0186: (-0.1016, -0.0987, -0.0931, -0.0855),
    0.51636: (-0.1104, -0.1069, -0.1012, -0.0933),
    1.263: (-0.1233, -0.1194, -0.1129, -0.1046),
    2.5074: (-0.1452, -0.1405, -0.1337, -0.1241),
}

# Fresh high clock pulses (ns). capture1 meets its ramp at 1.6 ns, where its width is the ramp, as
# is its slowest, so its last bisected slew is 1.263 ns. capture0 is bisected everywhere.
CAPTURE1 = {(0.0186,): 0.069, (0.2,): 0.41, (0.51636,): 0.95, (1.263,): 2.13, (1.6,): 1.6 / FRACTION,
            (2.5074,): 4.179}
CAPTURE1_LIMITED = ((1.6,), (2.5074,))
CAPTURE0 = {(0.0186,): 0.072, (0.2,): 0.43, (0.51636,): 0.98, (1.263,): 2.2, (1.6,): 2.75, (2.5074,): 4.31}

# A capture1 whose last bisected slew is 0.51636 ns and whose fresh meet is 0.6 ns, so that its
# aged meet falls inside the interval from 0.51636 to 1.263 ns of capture0
EARLY = {(0.0186,): 0.069, (0.2,): 0.3638, (0.51636,): 0.87, (0.6,): 0.6 / FRACTION, (1.263,): 2.105,
         (2.5074,): 4.179}
EARLY_LIMITED = ((0.6,), (1.263,), (2.5074,))


class LineFit:
    """Stands in for a fitted surrogate. Its move (ps) is a fixed line in the raw inputs."""

    def __init__(self, offset, weights):
        self.offset = offset
        self.weights = weights

    def predict(self, raws):
        mean = [self.offset + sum(weight * value for weight, value in zip(self.weights, raw)) for raw in raws]
        return np.array(mean), np.zeros(len(raws))


def sample(strong, weak, faint, limited=False):
    return {"slews": [0.51636], "shifts_mv": {"strong": strong, "weak": weak, "faint": faint}, "move_ps": 1.0,
            "edge_limited": limited}


# The used samples hold strong from 12.5 to 80.25 mV and weak from 0.5 to 40 mV. The limited ones
# lie outside both ranges and must not widen them.
SAMPLES = [sample(12.5, 40.0, 1.0), sample(80.25, 0.5, 2.0), sample(47.0, 22.0, 3.0), sample(63.5, 9.75, 4.0),
           sample(3.75, 55.0, 9.0, limited=True), sample(99.0, 0.1, 9.0, limited=True)]


def grid_table(values):
    return {(constrained, related): (value, False) for constrained, row in values.items()
            for related, value in zip(INDEX, row)}


def pulse_table(widths, limited=()):
    return {point: (value, point in limited) for point, value in widths.items()}


def made_up_fit(kind, arc, state, fresh, line, samples=SAMPLES):
    if kind in ("recovery", "removal"):
        axes = [INDEX, INDEX]
    else:
        axes = [tuple(sorted(point[0] for point, (_, limited) in fresh.items() if not limited))]
    return ArcFit(CELL, arc, state, kind, {}, ["strong", "weak"], ["faint"], axes, fresh, 3.0,
                  samples=list(samples), fit=line)


def fresh_rows(arc, state, table):
    return [{"cell": CELL, "arc": arc, "state": state, "point": list(point), "value": value, "edge_limited": limited}
            for point, (value, limited) in table.items()]


def pulse_fits(widths=CAPTURE1, limited=CAPTURE1_LIMITED):
    """Two states of one pulse arc. capture1 moves by 2 + 1.5 slew + 0.04 strong + 0.01 weak ps and
    capture0 by 1 + 0.5 slew + 0.02 strong + 0.03 weak ps."""
    first = pulse_table(widths, limited=limited)
    second = pulse_table(CAPTURE0)
    fits = {(CELL, "clock_high", "capture1"): made_up_fit("clock_high", "clock_high", "capture1", first,
                                                          LineFit(2.0, (1.5, 0.04, 0.01))),
            (CELL, "clock_high", "capture0"): made_up_fit("clock_high", "clock_high", "capture0", second,
                                                          LineFit(1.0, (0.5, 0.02, 0.03)))}
    rows = fresh_rows("clock_high", "capture1", first) + fresh_rows("clock_high", "capture0", second)
    return fits, rows


def recovery_fits():
    """Recovery moves by 1 + 2 constrained + 0.5 related + 0.04 strong + 0.01 weak ps, and removal
    by -6 + constrained + 0.02 strong ps, so that a sign or a factor of 1000 shows."""
    fits = {(CELL, "recovery", "d1"): made_up_fit("recovery", "recovery", "d1", grid_table(RECOVERY),
                                                  LineFit(1.0, (2.0, 0.5, 0.04, 0.01))),
            (CELL, "removal", "d1"): made_up_fit("removal", "removal", "d1", grid_table(REMOVAL),
                                                 LineFit(-6.0, (1.0, 0.0, 0.02, 0.0)))}
    rows = fresh_rows("recovery", "d1", grid_table(RECOVERY)) + fresh_rows("removal", "d1", grid_table(REMOVAL))
    return fits, rows


def row_at(rows, arc, state, point):
    found = [row for row in rows if (row["arc"], row["state"], tuple(row["point"])) == (arc, state, point)]
    assert len(found) == 1, f"{arc} {state} at {point}: {len(found)} rows"
    return found[0]


# values at fresh grid points
@pytest.mark.parametrize("arc, point, fresh, move_ps", [
    # 0.1388 ns + (1 + 2 * 0.51636 + 0.5 * 1.263 + 0.04 * 50 + 0.01 * 20) ps
    ("recovery", (0.51636, 1.263), 0.1388, 4.86422),
    # the transposed point, 0.1602 ns + (1 + 2.526 + 0.25818 + 2.2) ps
    ("recovery", (1.263, 0.51636), 0.1602, 5.98418),
    # -0.1129 ns + (-6 + 1.263 + 1) ps
    ("removal", (1.263, 1.263), -0.1129, -3.737),
], ids=["recovery", "recovery_transposed", "removal"])
def test_two_axis_value_is_fresh_plus_move(arc, point, fresh, move_ps):
    fits, rows = recovery_fits()

    found = row_at(condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition"), arc, "d1", point)

    expected = fresh + move_ps * 1e-3
    print(f"{arc} at {point}: written {found['value']:.8f} ns, fresh {fresh} ns + {move_ps} ps = {expected:.8f} ns")
    assert found["value"] == pytest.approx(expected, abs=1e-12)
    assert found["kind"] == arc and found["edge_limited"] is False


def test_two_axis_rows_cover_the_fresh_grid_only():
    fits, rows = recovery_fits()

    found = condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition")

    points = {(row["arc"], tuple(row["point"])) for row in found}
    print(f"{len(found)} rows of recovery and removal")
    assert len(found) == 32
    assert points == {(arc, (constrained, related)) for arc in ("recovery", "removal") for constrained in INDEX
                      for related in INDEX}
    assert meets_of(found, rows) == {}


@pytest.mark.parametrize("state, point, fresh, move_ps", [
    # 0.95 ns + (2 + 1.5 * 0.51636 + 0.04 * 50 + 0.01 * 20) ps
    ("capture1", (0.51636,), 0.95, 4.97454),
    # 0.43 ns + (1 + 0.5 * 0.2 + 0.02 * 50 + 0.03 * 20) ps
    ("capture0", (0.2,), 0.43, 2.7),
])
def test_pulse_value_below_the_last_bisected_slew_is_fresh_plus_move(state, point, fresh, move_ps):
    fits, rows = pulse_fits()

    found = row_at(condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition"), "clock_high", state, point)

    expected = fresh + move_ps * 1e-3
    print(f"{state} at {point[0]} ns: written {found['value']:.8f} ns, fresh {fresh} ns + {move_ps} ps "
          f"= {expected:.8f} ns")
    assert found["value"] == pytest.approx(expected, abs=1e-12)
    assert found["edge_limited"] is False


def test_pulse_above_its_meet_is_its_ramp():
    fits, rows = pulse_fits()

    found = row_at(condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition"), "clock_high",
                   "capture1", (2.5074,))

    # The line from 2.13 ns at 1.263 ns to the 2.6666667 ns ramp at 1.6 ns gives 4.1116855 ns + 6.0945 ps
    # at 2.5074 ns, under the 4.179 ns ramp
    print(f"capture1 at 2.5074 ns: written {found['value']:.7f} ns, limited {found['edge_limited']}")
    assert found["value"] == pytest.approx(2.5074 / FRACTION, abs=1e-12)
    assert found["edge_limited"] is True


@pytest.mark.parametrize("move_ps, limited", [(10.0099, True), (10.0101, False)], ids=["inside", "past"])
def test_width_within_a_hundredth_of_a_picosecond_of_its_ramp_is_limited(move_ps, limited):
    fresh = pulse_table({(0.3,): 0.6, (0.6,): 0.99, (1.2,): 2.1})
    fits = {(CELL, "clock_low", "capture1"): made_up_fit("clock_low", "clock_low", "capture1", fresh,
                                                         LineFit(move_ps, (0.0, 0.0, 0.0)))}

    found = row_at(condition_rows(fits, fresh_rows("clock_low", "capture1", fresh), {CELL: SHIFTS}, FRACTION,
                                  "made_up_condition"), "clock_low", "capture1", (0.6,))

    # 0.99 ns + 10.01 ps lies 0.01 ps above the 1 ns ramp, where the grid check reads a width as limited
    print(f"{move_ps} ps: written {found['value']:.7f} ns against the 1 ns ramp, limited {found['edge_limited']}")
    assert found["value"] == pytest.approx(0.99 + move_ps * 1e-3, abs=1e-12)
    assert found["edge_limited"] is limited


# meets with the ramp
@pytest.mark.parametrize("strong, expected", [(50.5, 1.6824235), (40.0, 1.6767619)],
                         ids=["meet_rounded_down", "meet_rounded_up"])
def test_meet_between_index_values_joins_every_state(strong, expected):
    fits, rows = pulse_fits()
    shifts = {**SHIFTS, "strong": strong}

    # The line from 2.13 ns at 1.263 ns to the 2.6666667 ns ramp at 1.6 ns rises by 0.5366667 / 0.337
    # per ns. At 50.5 mV its move at 1.263 ns is 6.1145 ps, and 2.1361145 + 1.5924827 (s - 1.263) =
    # s / 0.6 gives s = 1.6824235 ns. At 40 mV the move is 5.6945 ps and s = 1.6767619 ns.
    slope = (1.6 / FRACTION - 2.13) / 0.337
    move = (2 + 1.5 * 1.263 + 0.04 * strong + 0.2) * 1e-3
    assert 2.13 + move + slope * (expected - 1.263) == pytest.approx(expected / FRACTION, abs=1e-6)

    slew = meet(fits[(CELL, "clock_high", "capture1")], shifts, FRACTION)
    found = condition_rows(fits, rows, {CELL: shifts}, FRACTION, "made_up_condition")

    at_meet = [row for row in found if row["point"] == [slew]]
    print(f"strong {strong} mV: meet at {slew} ns, hand solution {expected} ns, rows there "
          f"{[(row['state'], round(row['value'], 7), row['edge_limited']) for row in at_meet]}")
    assert slew == pytest.approx(expected, abs=1e-6)
    assert 1.6 < slew < 2.5074
    assert sorted(row["state"] for row in at_meet) == ["capture0", "capture1"]
    assert meets_of(found, rows) == {(CELL, "clock_high"): [slew]}

    # the crossing row is the ramp and is marked limited by its edges
    crossing = row_at(found, "clock_high", "capture1", (slew,))
    assert crossing["value"] == pytest.approx(slew / FRACTION, abs=1e-6)
    assert crossing["edge_limited"] is True


@pytest.mark.parametrize("widths, limited, slew, expected", [
    # 2.75 + 1.56 * 0.082154 / 0.9074 ns, plus 1 + 0.841077 + 1 + 0.6 ps
    (CAPTURE1, CAPTURE1_LIMITED, 1.682154, 2.8912390 + 3.441077e-3),
    # 0.98 + 1.22 * 0.127903 / 0.74664 ns, plus 1 + 0.3221315 + 1 + 0.6 ps, at the meet of
    # 0.87 + 4.97454e-3 + 0.13 / 0.08364 (s - 0.51636) = s / 0.6
    (EARLY, EARLY_LIMITED, 0.644263, 1.1889918 + 2.9221315e-3),
], ids=["last_interval", "inner_interval"])
def test_other_state_at_a_meet_reads_its_own_table(widths, limited, slew, expected):
    fits, rows = pulse_fits(widths, limited)

    found = condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition")

    other = row_at(found, "clock_high", "capture0", (slew,))
    print(f"capture0 at the meet of capture1, {slew} ns: written {other['value']:.7f} ns, expected {expected:.7f} ns")
    assert meets_of(found, rows) == {(CELL, "clock_high"): [slew]}
    assert other["value"] == pytest.approx(expected, abs=1e-7)
    assert other["edge_limited"] is False


def test_width_steeper_than_its_ramp_never_meets():
    fits, _ = pulse_fits()

    # capture0 has no limited width, and rises by 1.56 / 0.9074 = 1.7192 per ns over its last
    # interval, steeper than 1 / 0.6
    found = meet(fits[(CELL, "clock_high", "capture0")], SHIFTS, FRACTION)

    print(f"capture0: meet {found}")
    assert found is None


def test_pulse_without_a_meet_adds_no_point():
    fits, rows = pulse_fits()
    del fits[(CELL, "clock_high", "capture1")]
    rows = [row for row in rows if row["state"] == "capture0"]

    found = condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition")

    print(f"capture0 alone: {len(found)} rows at {[row['point'][0] for row in found]}")
    assert sorted(row["point"][0] for row in found) == sorted(point[0] for point in CAPTURE0)
    assert meets_of(found, rows) == {}


def test_move_that_takes_the_last_bisected_width_below_its_ramp_never_meets():
    fits, _ = pulse_fits()
    fit = fits[(CELL, "clock_high", "capture1")]

    # A move of -40 ps leaves 2.09 ns at 1.263 ns, under the 2.105 ns ramp, so the line crosses below
    fit.fit = LineFit(-40.0, (0.0, 0.0, 0.0))
    found = meet(fit, SHIFTS, FRACTION)

    print(f"capture1 moved by -40 ps: meet {found}")
    assert found is None


# The last bisected width is 7.8125 ps above its 2.5 ns ramp at 1.5 ns, and its slope over the last
# interval from 0.75 ns is 1 / 0.6, or 0.01 per ns either side of it
@pytest.mark.parametrize("below, expected", [
    (1.2578125 + 0.0075, 2.28125),
    (1.2578125, None),
    (1.2578125 - 0.0075, None),
], ids=["shallower", "parallel", "steeper"])
def test_meet_at_the_slope_of_the_ramp(below, expected):
    fresh = pulse_table({(0.75,): below, (1.5,): 2.5078125})
    fit = made_up_fit("clock_high", "clock_high", "capture1", fresh, LineFit(0.0, (0.0, 0.0, 0.0)))

    found = meet(fit, SHIFTS, FRACTION)

    # 1.5 + 0.0078125 / 0.01 ns where the slope is 0.01 per ns under 1 / 0.6
    print(f"slope {(2.5078125 - below) / 0.75:.6f} per ns against {1 / FRACTION:.6f}: meet {found}, "
          f"expected {expected}")
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected, abs=1e-6)


# shifts outside the sample
@pytest.mark.parametrize("order", ["as_sampled", "reversed"])
def test_sampled_range_skips_points_limited_by_their_edges(order):
    samples = SAMPLES if order == "as_sampled" else SAMPLES[::-1]
    fit = made_up_fit("recovery", "recovery", "d1", grid_table(RECOVERY), LineFit(0.0, (0.0,) * 4), samples)

    strong, weak = sampled_range(fit, "strong"), sampled_range(fit, "weak")

    print(f"{order}: strong {strong} mV, weak {weak} mV")
    assert strong == (12.5, 80.25)
    assert weak == (0.5, 40.0)


def test_group_without_a_used_sample_fails():
    samples = [sample(12.5, 40.0, 1.0, limited=True)]
    fit = made_up_fit("recovery", "recovery", "d1", grid_table(RECOVERY), LineFit(0.0, (0.0,) * 4), samples)

    with pytest.raises(PredictionError, match="has no sample of strong") as raised:
        sampled_range(fit, "strong")
    print(raised.value)


@pytest.mark.parametrize("group, shift, shown", [
    ("strong", 12.499, "12.499"),
    ("strong", 80.251, "80.251"),
    ("strong", float(np.nextafter(12.5, 0.0)), repr(float(np.nextafter(12.5, 0.0)))),
    ("strong", float(np.nextafter(80.25, 100.0)), repr(float(np.nextafter(80.25, 100.0)))),
    ("strong", 3.75, "3.75"),
    ("weak", 0.499, "0.499"),
    ("weak", 40.001, "40.001"),
], ids=["strong_below", "strong_above", "strong_next_below", "strong_next_above", "strong_at_limited_sample",
        "weak_below", "weak_above"])
@pytest.mark.parametrize("arcs", ["recovery", "pulse"])
def test_shift_outside_the_sample_is_refused(group, shift, shown, arcs):
    fits, rows = recovery_fits() if arcs == "recovery" else pulse_fits()
    shifts = {**SHIFTS, group: shift}

    with pytest.raises(PredictionError, match=re.escape(f"group {group} shifts by {shown} mV")) as raised:
        condition_rows(fits, rows, {CELL: shifts}, FRACTION, "made_up_condition")
    print(f"{arcs}, {group} at {shift!r} mV: {raised.value}")
    assert str(raised.value).startswith("made_up_condition: made_up ")


@pytest.mark.parametrize("group, shift", [
    ("strong", 12.5), ("strong", 80.25), ("strong", 12.501), ("strong", 80.249), ("weak", 0.5), ("weak", 40.0),
    ("weak", 0.501), ("weak", 39.999), ("faint", 95.0), ("faint", -5.0),
], ids=["strong_least", "strong_greatest", "strong_inside_least", "strong_inside_greatest", "weak_least",
        "weak_greatest", "weak_inside_least", "weak_inside_greatest", "inert_above", "inert_below"])
def test_shift_inside_the_sample_or_of_an_inert_group_is_written(group, shift):
    fits, rows = recovery_fits()
    shifts = {**SHIFTS, group: shift}

    found = condition_rows(fits, rows, {CELL: shifts}, FRACTION, "made_up_condition")

    print(f"{group} at {shift} mV: {len(found)} rows written")
    assert len(found) == 32
    for fit in fits.values():
        check_shifts(fit, shifts, "made_up_condition")


def test_condition_without_a_kept_group_is_refused():
    fits, rows = recovery_fits()
    shifts = {"strong": 50.0, "faint": 0.0}

    with pytest.raises(PredictionError, match="made_up_condition gives no shift for weak of made_up") as raised:
        condition_rows(fits, rows, {CELL: shifts}, FRACTION, "made_up_condition")
    print(raised.value)


# missing fresh values
def test_failed_fresh_point_fails_the_condition():
    fits, rows = recovery_fits()
    row_at(rows, "recovery", "d1", (1.263, 0.0186))["value"] = None

    with pytest.raises(PredictionError, match=r"made_up recovery d1 has no fresh value at \[1.263, 0.0186\]") as raised:
        condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition")
    print(raised.value)


def test_fit_without_a_fresh_table_fails_the_condition():
    fits, rows = recovery_fits()
    rows = [row for row in rows if row["arc"] != "removal"]

    with pytest.raises(PredictionError, match="hold no table of made_up removal d1") as raised:
        condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition")
    print(raised.value)


# refusal of surrogate results by the written value check
ROOT = Path(__file__).resolve().parents[1]
AGED = "reset_idle_36mv"


class IdleRunner:
    """Stands in for the ngspice runner, which the refused results must never reach."""

    def __init__(self, kit, build, workers):
        self.runs = 0

    def close(self):
        pass


def check_results(tmp_path, monkeypatch, aged_results):
    """Run yagelib check results on a fresh and an aged results file, the aged netlists and the
    written value runs replaced by stand-ins. Returns the status and the libraries checked."""
    config = tmp_path / "surrogate.toml"
    config.write_text(f'corner = "tt"\nconditions = ["fresh", "{AGED}"]\ncells = ["sg13g2_dfrbp_1"]\n'
                      f'surrogate = true\nageing = "{ROOT / "config" / "ageing.toml"}"\n')
    monkeypatch.setattr(cli, "BUILD", tmp_path)

    # The aged netlists need the stress runs in ngspice, so they are left empty
    monkeypatch.setattr(cli, "condition_netlists", lambda *arguments: ({"fresh": {}, AGED: {}}, {}))
    monkeypatch.setattr(spice, "Runner", IdleRunner)
    checked = []

    def check(library, cells, rows, measurer, header):
        checked.append(Path(library).name)
        return []

    monkeypatch.setattr(written, "check", check)

    # write a fresh recovery and removal pair with an open capture window
    pair = [{"cell": "sg13g2_dfrbp_1", "arc": arc, "kind": arc, "state": "d1_quiet", "point": [0.0186, 0.0186],
             "value": value, "edge_limited": False, "nominal": 0.18 if arc == "recovery" else None,
             "delay_at_value": 0.185 if arc == "recovery" else None, "runs": 12, "error": None}
            for arc, value in (("recovery", 0.1299), ("removal", -0.1016))]
    folder = tmp_path / "results"
    folder.mkdir()
    (folder / "tt_fresh.json").write_text(json.dumps({"run": "made_up_run", "condition": "fresh", "points": pair}))
    (folder / f"tt_{AGED}.json").write_text(json.dumps({**aged_results, "run": "made_up_run", "condition": AGED,
                                                        "points": pair}))
    return cli.main(["check", "results", "--config", str(config)]), checked


def test_check_results_refuses_surrogate_results(tmp_path, monkeypatch, capsys):
    status, checked = check_results(tmp_path, monkeypatch, {"surrogate": ["made_up_fit_run"]})

    output = capsys.readouterr().out
    print(output)
    print(f"status {status}, libraries measured again {checked}")
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert status != 0
    assert len(failures) == 1
    assert failures[0].startswith(f"FAIL {AGED}: refused")
    assert checked == [cli.library_path(cli.CORNERS["tt"], "fresh").name]


def test_check_results_measures_results_of_direct_runs(tmp_path, monkeypatch, capsys):
    status, checked = check_results(tmp_path, monkeypatch, {})

    output = capsys.readouterr().out
    print(output)
    print(f"status {status}, libraries measured again {checked}")
    assert status == 0
    assert "refused" not in output
    assert len(checked) == 2


@pytest.mark.parametrize("slew, added", [(2.5073, True), (2.5074, False), (79.625, False)],
                         ids=["inside", "at_the_last_value", "far_past"])
def test_meet_past_the_last_index_value_is_left_out(monkeypatch, slew, added):
    fits, rows = pulse_fits()
    last = max(row["point"][0] for row in rows)
    monkeypatch.setattr(predicted, "meet", lambda fit, shifts, fraction: slew)

    found = condition_rows(fits, rows, {CELL: SHIFTS}, FRACTION, "made_up_condition")

    print(f"meet at {slew} ns against the last index value {last} ns: {meets_of(found, rows)}")
    assert last == 2.5074
    assert (meets_of(found, rows) == {(CELL, "clock_high"): [slew]}) == added
