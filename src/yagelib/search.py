# Bisection of the smallest passing value

from dataclasses import dataclass, field

TOLERANCE = 1e-4
MAX_STEPS = 28
MAX_DOUBLINGS = 3


class SearchError(Exception):
    pass


@dataclass
class Bisection:
    """Smallest x that passes, for a criterion that passes at every x above it.

    The low end of the bracket is taken to fail and the high end to pass until either is run. The
    search halves the bracket from its middle and runs an end only once the interval still
    touching it has shrunk to an eighth of the bracket, because a predicted bracket usually holds
    its boundary well inside. A bracket that has missed once is widened, and its new end is run at
    once. The value is always the passing side of a run pair that fails and
    passes within the tolerance."""

    low: float
    high: float
    first: float | None = None
    fallback: tuple | None = None
    floor: float | None = None
    known: dict = field(default_factory=dict)
    steps: int = 0
    doublings: int = 0
    value: float | None = None
    edge_limited: bool = False
    runs: int = 0
    restarted: bool = False

    @property
    def done(self):
        return self.value is not None

    def interval(self):
        """The narrowest (failing, passing) pair that the runs so far allow, ends included."""
        inside = {x: passed for x, passed in self.known.items() if self.low <= x <= self.high}
        failing = max((x for x, passed in inside.items() if not passed), default=self.low)
        passing = min((x for x, passed in inside.items() if passed), default=self.high)
        if failing > passing:
            raise SearchError(f"fails at {failing:.6f} above a pass at {passing:.6f}: the criterion is not monotonic")
        return failing, passing

    def _ends(self):
        """Ends of the bracket that the search must run before it can go on."""
        failing, passing = self.interval()
        close = self.doublings > 0 or passing - failing <= max(TOLERANCE, (self.high - self.low) / 8)
        return [x for x in (failing, passing) if x not in self.known and close]

    def pending(self):
        """The x values to run next; empty once the search has a value."""
        if self.done:
            return []
        if self.first is not None and self.first not in self.known:
            return [self.first]
        ends = self._ends()
        if ends:
            return ends
        failing, passing = self.interval()
        return [(failing + passing) / 2]

    def update(self, results):
        for x, passed in results.items():
            if not isinstance(passed, bool):
                raise SearchError(f"result at {x} is not a verdict")
            self.known[x] = passed
            self.runs += 1
            if self.low < x < self.high:
                self.steps += 1

        # pulse with no flat top
        if self.first is not None:
            if self.first not in self.known:
                return
            if self.known[self.first]:
                self.value = self.first
                self.edge_limited = True
                return
            self.first = None

        # widen a bracket whose end was run and does not straddle
        if self.known.get(self.low) is True or self.known.get(self.high) is False:
            if self.doublings == MAX_DOUBLINGS and self.fallback is not None:
                self._restart()
                return
            if self.doublings == MAX_DOUBLINGS:
                raise SearchError(f"bracket [{self.low:.6f}, {self.high:.6f}] does not straddle after {MAX_DOUBLINGS} doublings")
            self.doublings += 1
            width = self.high - self.low
            if self.known.get(self.low) is True:
                self.low = self.low - width if self.floor is None else max(self.floor, self.low - width)
            else:
                self.high += width
            return

        failing, passing = self.interval()
        if failing in self.known and passing in self.known and (passing - failing <= TOLERANCE or self.steps >= MAX_STEPS):
            self.value = passing

    def _restart(self):
        """Start again from the arc's own bracket after a predicted one missed."""
        self.low, self.high = self.fallback
        self.fallback = None
        self.doublings = 0
        self.restarted = True
        self.update({})


@dataclass
class Probe:
    """One run at x, placed in time as a search over [low, high] would place it."""

    x: float
    low: float
    high: float
    passed: bool | None = None
    runs: int = 0
    first = None
    edge_limited = False

    @property
    def done(self):
        return self.passed is not None

    @property
    def value(self):
        return self.x if self.passed else None

    def pending(self):
        return [] if self.done else [self.x]

    def update(self, results):
        if set(results) != {self.x}:
            raise SearchError(f"probe at {self.x} got results at {sorted(results)}")
        passed = results[self.x]
        if not isinstance(passed, bool):
            raise SearchError(f"result at {self.x} is not a verdict")
        self.passed = passed
        self.runs += 1
