"""Bisection for setup and hold, one trial at a time, so that many searches can share a batch
of runs.

A search looks for the least offset at which the cell works. It tries a hand estimate first
and then steps away from it, doubling the step each time, until one trial works and another
fails. Each later trial halves that bracket, and the search ends on the side that works.
Both parts are limited by count, so a search that never brackets the limit fails.
"""

from dataclasses import dataclass, field


class SearchError(Exception):
    pass


@dataclass
class Search:
    """Offsets in seconds; the cell is taken to work at every offset above the limit."""

    name: str
    estimate: float
    step: float
    reaches: int = 4
    halvings: int = 5
    trials: list = field(default_factory=list)
    bracketed: int = None

    def bounds(self):
        """(largest offset that failed, least that worked), None where there is none yet."""
        failed = [offset for offset, works in self.trials if not works]
        worked = [offset for offset, works in self.trials if works]
        return (max(failed) if failed else None, min(worked) if worked else None)

    def next(self):
        """The next offset to try, or None once the search has ended; raises SearchError when
        the steps away from the estimate are used up with no bracket."""
        if not self.trials:
            return self.estimate
        low, high = self.bounds()
        if self.bracketed is None:
            steps = len(self.trials) - 1
            if steps >= self.reaches:
                tried = sorted(offset for offset, _ in self.trials)
                raise SearchError(
                    f"{self.name}: no limit between {tried[0] * 1e12:.4g} and "
                    f"{tried[-1] * 1e12:.4g} ps, where every trial "
                    f"{'worked' if low is None else 'failed'}")
            direction = -1 if low is None else 1
            return self.trials[-1][0] + direction * self.step * 2 ** steps
        if len(self.trials) - self.bracketed >= self.halvings:
            return None
        return (low + high) / 2

    def record(self, offset, works):
        self.trials.append((offset, bool(works)))
        if self.bracketed is None and None not in self.bounds():
            self.bracketed = len(self.trials)

    @property
    def result(self):
        """The least offset that worked; raises SearchError before the search has ended."""
        if self.next() is not None:
            raise SearchError(f"{self.name}: the search has not ended")
        return self.bounds()[1]
