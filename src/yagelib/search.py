# Bisection of the smallest passing value

from dataclasses import dataclass, field

TOLERANCE = 1e-4
MAX_STEPS = 28
MAX_DOUBLINGS = 3


class SearchError(Exception):
    pass


@dataclass
class Bisection:
    """Smallest x that passes, for a criterion that passes at every x above it."""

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

    def pending(self):
        """The x values to run next; empty once the search has a value."""
        if self.done:
            return []
        if self.first is not None and self.first not in self.known:
            return [self.first]
        wanted = [x for x in (self.low, self.high) if x not in self.known]
        if wanted:
            return wanted
        return [(self.low + self.high) / 2]

    def update(self, results):
        for x, passed in results.items():
            if not isinstance(passed, bool):
                raise SearchError(f"result at {x} is not a verdict")
            self.known[x] = passed
            self.runs += 1

        # pulse with no flat top
        if self.first is not None:
            if self.first not in self.known:
                return
            if self.known[self.first]:
                self.value = self.first
                self.edge_limited = True
                return
            self.first = None

        if self.low not in self.known or self.high not in self.known:
            return

        # widen a bracket that does not straddle
        width = self.high - self.low
        if self.known[self.low] or not self.known[self.high]:
            if self.doublings == MAX_DOUBLINGS and self.fallback is not None:
                self._restart()
                return
            if self.doublings == MAX_DOUBLINGS:
                raise SearchError(f"bracket [{self.low:.6f}, {self.high:.6f}] does not straddle after {MAX_DOUBLINGS} doublings")
            self.doublings += 1
            if self.known[self.low]:
                self.low = self.low - width if self.floor is None else max(self.floor, self.low - width)
            else:
                self.high += width
            return

        # halve
        middle = (self.low + self.high) / 2
        if middle in self.known:
            if self.known[middle]:
                self.high = middle
            else:
                self.low = middle
            self.steps += 1
        if self.high - self.low <= TOLERANCE or self.steps >= MAX_STEPS:
            self.value = self.high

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
