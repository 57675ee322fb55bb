from dataclasses import dataclass, field

from .errors import RunError

RESOLUTION = 0.5e-12
WIDENINGS = 4


@dataclass
class Search:
    """Bisection of one offset, where a larger offset is easier."""

    name: str
    passing: float
    failing: float
    resolution: float = RESOLUTION
    widenings: int = WIDENINGS
    judged: dict = field(default_factory=dict)
    widened: int = 0
    transients: int = 0
    step: float = 0.0

    def __post_init__(self):
        if not self.passing > self.failing:
            raise RunError(f"{self.name}: pass end {self.passing} is not above fail end {self.failing}")
        self.step = self.passing - self.failing

    @property
    def ends_known(self) -> bool:
        return self.passing in self.judged and self.failing in self.judged

    @property
    def closed(self) -> bool:
        return self.ends_known and self.passing - self.failing <= self.resolution

    @property
    def value(self) -> float:
        if not self.closed:
            raise RunError(f"{self.name}: search is still open")
        return self.passing

    def probes(self) -> list[float]:
        if self.closed:
            return []
        if not self.ends_known:
            return [end for end in (self.passing, self.failing) if end not in self.judged]
        return [0.5 * (self.passing + self.failing)]

    def observe(self, offset: float, passed: bool) -> None:
        if self.closed:
            return

        if not self.ends_known:
            if offset in (self.passing, self.failing):
                self.judged[offset] = passed
                self.transients += 1
                if self.ends_known:
                    self._settle_ends()
            return

        if self.failing < offset < self.passing:
            self.transients += 1
            self.judged[offset] = passed
            if passed:
                self.passing = offset
            else:
                self.failing = offset

    def _settle_ends(self) -> None:
        pass_ok = self.judged[self.passing]
        fail_ok = not self.judged[self.failing]
        if pass_ok and fail_ok:
            return
        if not pass_ok and not fail_ok:
            raise RunError(
                f"{self.name}: the pass end {self.passing:.4g} fails and the fail end "
                f"{self.failing:.4g} passes, so the sense is inverted"
            )
        if self.widened >= self.widenings:
            raise RunError(f"{self.name}: no boundary found after {self.widened} widenings")
        self.widened += 1

        # the wrong end is known on the other side, so it becomes the near end
        if not pass_ok:
            self.failing = self.passing
            self.passing = self.passing + self.step
            self.judged.setdefault(self.failing, False)
        else:
            self.passing = self.failing
            self.failing = self.failing - self.step
            self.judged.setdefault(self.passing, True)
        self.step *= 2


def bisect(searches: list, judge, report=None) -> int:
    """Advance every search in lockstep. judge takes a list of (search, offset)
    and returns one boolean per pair. Returns the number of rounds."""
    rounds = 0
    while True:
        requests = [(search, offset) for search in searches for offset in search.probes()]
        if not requests:
            return rounds
        verdicts = judge(requests)
        if len(verdicts) != len(requests):
            raise RunError("judge returned the wrong number of verdicts")
        for (search, offset), passed in zip(requests, verdicts):
            search.observe(offset, passed)
        rounds += 1
        if report is not None:
            report(rounds, sum(1 for search in searches if not search.closed))
