# Stalled scheduler

from dataclasses import dataclass

import pytest

from yagelib.arcs import MeasurementError
from yagelib.characterise import STALLED_ROUNDS, Characteriser, StallError, Task


@dataclass
class Named:
    name: str
    kind: str = "removal"


class Steps:
    """A search that asks for no run in its first idle rounds and is done after steps runs."""

    def __init__(self, steps, idle=0):
        self.left = steps
        self.idle = idle
        self.runs = 0

    @property
    def done(self):
        return self.left == 0

    def pending(self):
        if self.idle:
            self.idle -= 1
            return []
        return [] if self.done else [float(self.left)]

    def update(self, verdicts):
        for _ in verdicts:
            self.left -= 1
            self.runs += 1


class Broken(Steps):
    """A search whose deck cannot be written once its idle rounds are over."""

    def pending(self):
        if self.idle:
            self.idle -= 1
            return []
        raise MeasurementError("no deck")


class Answers:
    """A cache that answers every run, so that no ngspice run is started."""

    def get(self, key):
        return {"key": key}


class Idle:
    workers = 1
    runs = 0

    def map(self, function, items):
        return [function(item) for item in items]


class Bare(Characteriser):
    def __init__(self):
        self.runner = Idle()
        self.cache = Answers()
        self.hits = 0
        self.log = print

    def _jobs(self, task):
        return [(x, None, None, (task.point, x)) for x in task.search.pending()]

    def _advance(self, task, runs):
        task.search.update({x: True for x, _, _ in runs})


def task(search, state="d1_clocked"):
    return Task(Named("sg13g2_dfrbp_1"), Named("recovery"), Named(state), (0.0186, 0.0186), search)


def test_tasks_that_progress_finish():
    print("running three tasks of three steps each")
    tasks = [task(Steps(3)) for _ in range(3)]
    Bare().run(tasks)
    assert all(entry.done for entry in tasks)
    assert [entry.search.runs for entry in tasks] == [3, 3, 3]


def test_stall_at_the_limit_passes():
    print(f"running a task that asks for nothing in {STALLED_ROUNDS} rounds")
    stalled = task(Steps(2, idle=STALLED_ROUNDS))
    Bare().run([stalled])
    assert stalled.done and stalled.search.runs == 2


def test_stall_past_the_limit_fails():
    print(f"running a task that asks for nothing in {STALLED_ROUNDS + 1} rounds")
    with pytest.raises(StallError, match="sg13g2_dfrbp_1 recovery d1_clocked"):
        Bare().run([task(Steps(2, idle=STALLED_ROUNDS + 1))])


def test_stall_names_every_waiting_table():
    print("running two stalled tables beside one that finishes")
    tasks = [task(Steps(1)), task(Steps(1, idle=9), "d1_quiet"), task(Steps(1, idle=9), "d0_clocked")]
    with pytest.raises(StallError) as caught:
        Bare().run(tasks)
    assert "d0_clocked" in str(caught.value) and "d1_quiet" in str(caught.value)
    assert "d1_clocked" not in str(caught.value)


def test_a_failed_task_counts_as_progress():
    print("running a task that stalls on both sides of a round in which another task fails")
    failing = task(Broken(1, idle=STALLED_ROUNDS), "d0_clocked")
    waiting = task(Steps(1, idle=2 * STALLED_ROUNDS + 1))
    Bare().run([failing, waiting])
    assert failing.error == "no deck" and waiting.search.done
