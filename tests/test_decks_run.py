# Recovery deck runs in ngspice

from concurrent.futures import ThreadPoolExecutor

import pytest

from yagelib import arcs, characterise, spice

SLEWS = (0.0186, 2.5074)
LOW, HIGH = characterise.BRACKET
REACH = max(abs(LOW), abs(HIGH))


def recovery_jobs(header, cell, arc, state, entries):
    """Timelines and jobs of (point, x) entries in the first bracket."""
    result = []
    for point, x in entries:
        line = arcs.timeline(arc, state, cell, header, point, x, REACH)
        result.append((line, spice.Job(f"{point} x={x:g}", dict(line.params), line.stop, spice.STEPS[arc.deck])))
    return result


def threshold(header):
    return header.voltage * header.output_threshold_rise / 100.0


@pytest.fixture(scope="module")
def recovery(make_characteriser, cell, arc_state):
    characteriser = make_characteriser("decks_run")
    arc, state = arc_state("recovery", "d1_clocked")
    return characteriser, characteriser._deck(cell, arc, state), arc, state


# extreme slews
def test_extreme_slews_run_clean(recovery, header, cell, netlist_path, work_folder):
    characteriser, deck, arc, state = recovery
    points = [(constrained, related) for constrained in SLEWS for related in SLEWS]
    entries = [(point, x) for point in points for x in (LOW, HIGH)]
    jobs = recovery_jobs(header, cell, arc, state, entries)

    # Give each batch a one-worker runner of its own, so that its log stays in its own folder
    # however many cores there are and whichever batch ends first.
    batches = [jobs[0::2], jobs[1::2]]
    runners = [spice.Runner(characteriser.kit, work_folder(f"extreme_slews{index}"), 1) for index in range(2)]

    def run(runner, batch):
        return runner.run_batch(deck, netlist_path, [job for _, job in batch])

    print(f"running {len(jobs)} recovery points in {len(batches)} batches side by side")
    try:
        with ThreadPoolExecutor(max_workers=len(batches)) as pool:
            results = list(pool.map(run, runners, batches))
    finally:
        for runner in runners:
            runner.close()
    outcomes = [None] * len(jobs)
    outcomes[0::2], outcomes[1::2] = results

    # check each point
    for (point, x), (line, _), outcome in zip(entries, jobs, outcomes):
        print(f"point {point} x={x:+g} ns: {outcome.error or 'ran'}")
        assert outcome.error is None, f"{point} x={x}: {outcome.error}"
        summary = arcs.summarise(*outcome.trace, line, threshold(header))
        assert summary["start"] == line.start_level, f"{point} x={x}: Q starts at {summary['start']}"

    # Scan each whole log as well, because ngspice prints a parse warning of the first job
    # before the first point's marker.
    for runner, batch in zip(runners, batches):
        log = runner.folders[0] / "batch.log"
        print(f"{log}: {len(batch)} points")
        assert log.is_file(), f"{log} is missing"
        assert "warning" not in log.read_text().lower(), f"{log} holds a warning"


# planted failure
def test_planted_failure_stays_in_its_point(recovery, header, cell, netlist_path):
    characteriser, deck, arc, state = recovery
    point = (SLEWS[0], SLEWS[0])
    jobs = recovery_jobs(header, cell, arc, state, [(point, HIGH), (point, 0.0), (point, HIGH / 2)])

    # Move the release's second corner before its first. Deck.batch does not run check_pwl,
    # so the bad source reaches ngspice, which warns and still simulates.
    planted = jobs[1][1]
    planted.params["yb"] = planted.params["ya"] - 0.01
    with pytest.raises(spice.DeckError, match="not strictly increasing"):
        deck.single(planted)

    # run the batch and both clean jobs alone
    runner = characteriser.runner
    print("running the batch with a planted PWL fault")
    together = runner.run_batch(deck, netlist_path, [job for _, job in jobs])
    # Each lone run gets a runner of its own, so that no earlier point ran in its ngspice session
    print("running the clean jobs alone")
    alone = []
    for index in (0, 2):
        lone = spice.Runner(runner.kit, runner.folders[0].parents[1] / f"alone{index}", 1)
        alone.append(lone.run_batch(deck, netlist_path, [jobs[index][1]])[0])
        lone.close()

    # expect the planted point to fail
    print(f"planted point: {together[1].error}")
    assert together[1].error is not None
    assert "non-increasing PWL" in together[1].error
    assert together[1].trace is None

    # the failed point's log outlives the worker's next batch
    runner.run_batch(deck, netlist_path, [jobs[0][1]])
    kept = "".join((folder / "failed.log").read_text() for folder in runner.folders
                   if (folder / "failed.log").is_file())
    print(f"failed.log: {len(kept)} characters")
    assert jobs[1][1].key in kept and "non-increasing PWL" in kept
    assert jobs[0][1].key not in kept

    # compare the clean points with their lone runs
    for (line, job), batched, single in zip([jobs[0], jobs[2]], [together[0], together[2]], alone):
        assert batched.error is None, f"{job.key} in the batch: {batched.error}"
        assert single.error is None, f"{job.key} alone: {single.error}"
        first = arcs.summarise(*batched.trace, line, threshold(header))["crossings"]
        second = arcs.summarise(*single.trace, line, threshold(header))["crossings"]
        print(f"{job.key}: crossings {first} in the batch, {second} alone")
        assert first, f"{job.key} should capture"
        assert len(first) == len(second)
        for (time, direction), (lone_time, lone_direction) in zip(first, second):
            assert direction == lone_direction
            assert time == pytest.approx(lone_time, abs=1e-6)


# a circuit that does not load cleanly
def test_load_error_fails_every_point_of_the_session(recovery, header, cell, netlist_path, work_folder):
    characteriser, deck, arc, state = recovery
    jobs = recovery_jobs(header, cell, arc, state, [((SLEWS[0], SLEWS[0]), HIGH), ((SLEWS[0], SLEWS[0]), LOW)])

    # give the circuit an element whose value names no parameter
    broken = spice.Deck.__new__(spice.Deck)
    broken.name, broken.output_net = deck.name, deck.output_net
    broken.text = deck.text.replace("* supply and cell", "* supply and cell\nCbroken vdd 0 {nosuchvalue}", 1)
    assert broken.text != deck.text
    runner = spice.Runner(characteriser.kit, work_folder("load_error"), 1)

    outcomes = runner.run_batch(broken, netlist_path, [job for _, job in jobs])
    runner.close()

    for outcome in outcomes:
        print(f"outcome: {outcome.error}")
        assert outcome.trace is None and outcome.error
