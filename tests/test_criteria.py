# Pass-fail criteria tests

import pytest

from yagelib import arcs
from yagelib.arcs import MeasurementError, Timeline

LAUNCH = 4.0
NOMINAL = 0.5
THRESHOLD = 0.6


def rising_line():
    return Timeline({}, LAUNCH, 2.0, 6.0, 6.01, 0, 1, LAUNCH)


def summary(crossings, start=0, end=1):
    return {"start": start, "crossings": crossings, "end": end}


# judge capture against the push-out limit
def test_crossing_at_limit_passes():
    line = rising_line()
    limit = LAUNCH + arcs.PUSH_OUT * NOMINAL

    assert arcs.recovery_passes(summary([(limit, 1)]), line, NOMINAL)
    assert arcs.pulse_passes(summary([(limit, 1)]), line, NOMINAL)


def test_crossing_past_limit_fails():
    line = rising_line()
    late = LAUNCH + arcs.PUSH_OUT * NOMINAL + 1e-6

    assert not arcs.recovery_passes(summary([(late, 1)]), line, NOMINAL)
    assert not arcs.pulse_passes(summary([(late, 1)]), line, NOMINAL)


def test_falling_capture_passes():
    line = Timeline({}, LAUNCH, 2.0, 6.0, 6.01, 1, 0, LAUNCH)

    assert arcs.captures(summary([(LAUNCH + 0.2, -1)], start=1, end=0), line, 0.3)


@pytest.mark.parametrize("crossings, end", [
    ([(LAUNCH - 0.01, 1)], 1),
    ([(LAUNCH + 0.2, 1), (LAUNCH + 0.4, -1)], 0),
    ([(LAUNCH + 0.2, 1), (LAUNCH + 0.3, -1), (LAUNCH + 0.4, 1)], 1),
    ([(LAUNCH + 0.2, -1)], 1),
    ([(LAUNCH + 0.2, 1)], 0),
    ([], 1),
], ids=["before_launch", "crosses_back", "glitch", "wrong_direction", "wrong_end", "no_crossing"])
def test_bad_capture_fails(crossings, end):
    assert not arcs.captures(summary(crossings, end=end), rising_line(), 1.0)


# judge removal by the held level
def test_quiet_run_holds():
    assert arcs.removal_passes(summary([], end=0), rising_line())


@pytest.mark.parametrize("crossings, end", [
    ([(LAUNCH + 0.2, 1)], 1),
    ([(LAUNCH + 0.2, 1), (LAUNCH + 0.4, -1)], 0),
    ([], 1),
], ids=["captured", "glitch", "wrong_end"])
def test_disturbed_run_does_not_hold(crossings, end):
    assert not arcs.removal_passes(summary(crossings, end=end), rising_line())


# refuse bad measurements
def test_wrong_start_level_raises():
    with pytest.raises(MeasurementError, match="preset level"):
        arcs.captures(summary([(LAUNCH + 0.2, 1)], start=1), rising_line(), 1.0)


@pytest.mark.parametrize("garbled", [
    {"start": 0, "crossings": [(4.2, 1)]},
    {"crossings": [(4.2, 1)], "end": 1},
    summary([(4.2, 2)]),
    summary([("late", 1)]),
    summary([(4.2,)]),
    summary(None),
    summary([(4.2, 1)], start=2),
], ids=["no_end", "no_start", "direction_2", "word_time", "short_pair", "no_crossings", "start_2"])
def test_garbled_summary_raises(garbled):
    with pytest.raises(MeasurementError, match="garbled"):
        arcs.check_summary(garbled, rising_line())


def test_numeric_string_time_raises():
    with pytest.raises(MeasurementError, match="garbled"):
        arcs.check_summary(summary([("4.2", 1)]), rising_line())


# measure the nominal delay
def test_delay_of_clean_capture():
    assert arcs.delay(summary([(LAUNCH + 0.3, 1)]), rising_line()) == pytest.approx(0.3)


@pytest.mark.parametrize("crossings, end", [
    ([], 0),
    ([(LAUNCH + 0.2, 1), (LAUNCH + 0.4, -1)], 0),
    ([(LAUNCH - 0.1, 1)], 1),
], ids=["no_capture", "crosses_back", "before_launch"])
def test_delay_without_capture_raises(crossings, end):
    with pytest.raises(MeasurementError):
        arcs.delay(summary(crossings, end=end), rising_line())


# summarise sampled traces
def watch_line():
    return Timeline({}, 2.0, 1.0, 4.0, 4.01, 0, 1, 2.0)


def test_ramp_crossing_interpolated():
    times = [0.0, 0.2, 0.4, 1.5, 2.0, 2.5, 3.0, 5.0]
    values = [0.0, 1.2, 0.0, 0.0, 0.1, 0.9, 1.2, 1.2]

    # Expect the crossing 0.625 of the way from 2.0 to 2.5 ns. The glitch before watching starts is ignored.
    result = arcs.summarise(times, values, watch_line(), THRESHOLD)

    assert result["start"] == 0
    assert result["end"] == 1
    assert len(result["crossings"]) == 1
    assert result["crossings"][0][0] == pytest.approx(2.3125)
    assert result["crossings"][0][1] == 1


def test_short_trace_raises():
    with pytest.raises(MeasurementError, match="before the window ends"):
        arcs.summarise([0.0, 2.0, 3.9], [0.0, 0.0, 1.2], watch_line(), THRESHOLD)


def test_late_trace_raises():
    with pytest.raises(MeasurementError, match="after watching starts"):
        arcs.summarise([1.5, 5.0], [0.0, 0.0], watch_line(), THRESHOLD)
