import math
from dataclasses import dataclass, field

from .errors import RunError

RESOLUTION = 0.5e-12
WIDENINGS = 4

# a steered search may take this many rounds more than bisection from its first judged bracket
SLACK = 2


@dataclass
class Search:
    """Bisection of one offset, where a larger offset is easier. A model of the
    boundary may steer the probes, but the bracket always holds a judged passing
    and a judged failing end, and the passing end is the value. kept counts, for
    each end, the steered rounds in a row in which it stayed while the other end
    moved, for the Illinois rule of the steering."""

    name: str
    passing: float
    failing: float
    cold: tuple | None = None
    resolution: float = RESOLUTION
    widenings: int = WIDENINGS
    judged: dict = field(default_factory=dict)
    widened: int = 0
    fell_back: bool = False
    transients: int = 0
    step: float = 0.0
    slack: int = SLACK
    origin: float | None = None
    inner_rounds: int = 0
    steered: bool = False
    kept: dict = field(default_factory=lambda: {"passing": 0, "failing": 0})

    def __post_init__(self):
        if not self.passing > self.failing:
            raise RunError(f"{self.name}: pass end {self.passing} is not above fail end {self.failing}")
        if self.cold is not None and not self.cold[0] > self.cold[1]:
            raise RunError(f"{self.name}: cold pass end {self.cold[0]} is not above fail end {self.cold[1]}")
        self.step = self.passing - self.failing

    @property
    def ends_known(self) -> bool:
        return self.passing in self.judged and self.failing in self.judged

    @property
    def width(self) -> float:
        return self.passing - self.failing

    @property
    def closed(self) -> bool:
        return self.ends_known and self.width <= self.resolution

    @property
    def value(self) -> float:
        if not self.closed:
            raise RunError(f"{self.name}: search is still open")
        return self.passing

    def probes(self, steering: list | None = None) -> list[float]:
        """Offsets to judge next: the ends while they are unknown, then the
        steering offsets, or the midpoint where there are none inside the bracket.
        Steering is held to the bracket that bisection from the first judged
        bracket would leave with slack rounds to spare: each probe must leave
        either side no wider than that bound after this round, so a steered
        search never needs more than slack rounds beyond bisection."""
        self.steered = False
        if self.closed:
            return []
        if not self.ends_known:
            return [end for end in (self.passing, self.failing) if end not in self.judged]

        if self.origin is None:
            self.origin, self.inner_rounds = self.width, 0
        halvings = max(0, math.ceil(math.log2(self.origin / self.resolution)))
        bound = self.resolution * 2.0 ** (halvings + self.slack - self.inner_rounds - 1)
        self.inner_rounds += 1

        middle = 0.5 * (self.passing + self.failing)
        low, high = self.passing - bound, self.failing + bound
        if steering is None or low > high:
            return [middle]
        chosen = sorted({min(max(offset, low), high) for offset in steering if math.isfinite(offset)})
        chosen = [offset for offset in chosen if self.failing < offset < self.passing and offset not in self.judged]
        if not chosen:
            return [middle]
        self.steered = all(offset in steering for offset in chosen)
        return chosen

    def note_round(self, before: tuple | None) -> None:
        """Counts which end stayed put in the round that began with the ends before,
        while the steering placed every probe as it asked."""
        if before is None or not self.ends_known or not self.steered:
            self.kept = {"passing": 0, "failing": 0}
            return
        moved = {"passing": self.passing != before[0], "failing": self.failing != before[1]}
        for end, other in (("passing", "failing"), ("failing", "passing")):
            if moved[end]:
                self.kept[end] = 0
            elif moved[other]:
                self.kept[end] += 1

    def observe(self, offset: float, passed: bool) -> None:
        if offset in self.judged:
            return
        # A failure above the passing end moves the boundary above it, whenever it comes.
        # A pass below the failing end is dropped.
        if not passed and offset > self.passing:
            self.judged[offset] = passed
            self.transients += 1
            if self.ends_known:
                self._settle()
            return
        if self.closed:
            return
        if self.ends_known:
            if not self.failing < offset < self.passing:
                return
        elif not self.failing <= offset <= self.passing:
            return
        self.judged[offset] = passed
        self.transients += 1
        if self.ends_known:
            self._settle()

    def _resolve(self, failure: float) -> None:
        passes = [x for x, passed in self.judged.items() if passed and x > failure]
        if not passes:
            raise RunError(f"{self.name}: the failure at {failure:.4g} lies above every pass")
        self.passing = min(passes)
        self.failing = max(x for x, passed in self.judged.items() if not passed and x < self.passing)
        self.origin = None

    def _settle(self) -> None:
        while self.ends_known:
            pass_ok = self.judged[self.passing]
            fail_ok = not self.judged[self.failing]
            if pass_ok and fail_ok:
                above = [x for x, passed in self.judged.items() if not passed and x > self.passing]
                if above:
                    self._resolve(max(above))
                self._tighten()
                return
            if not pass_ok and not fail_ok:
                raise RunError(
                    f"{self.name}: the pass end {self.passing:.4g} fails and the fail end "
                    f"{self.failing:.4g} passes, so the sense is inverted"
                )
            if self.widened < self.widenings:
                self._widen(pass_ok)
            else:
                self._fall_back()

    def _widen(self, pass_ok: bool) -> None:
        # the wrong end is known on the other side, so it becomes the near end
        self.widened += 1
        self.origin = None
        if not pass_ok:
            self.failing = self.passing
            self.passing = self.passing + self.step
        else:
            self.passing = self.failing
            self.failing = self.failing - self.step
        self.step *= 2

    def _fall_back(self) -> None:
        if self.cold is None or self.fell_back:
            raise RunError(f"{self.name}: no boundary found after {self.widened} widenings")
        self.fell_back = True
        self.origin = None
        self.passing, self.failing = self.cold
        self.step = self.passing - self.failing

    def _tighten(self) -> None:
        # the highest failure inside the bracket first, then the lowest pass above it, so
        # that verdicts out of order leave the value on the safe side
        inside = {x: passed for x, passed in self.judged.items() if self.failing < x < self.passing}
        failures = [x for x, passed in inside.items() if not passed]
        if failures:
            self.failing = max(failures)
        passes = [x for x, passed in inside.items() if passed and x > self.failing]
        if passes:
            self.passing = min(passes)


@dataclass
class Confirmation(Search):
    """A search of another history of the case state, judged first at lead, the value
    that the first history found. Where it passes there its own boundary lies no
    higher, so it closes with lead as its value. Where it fails it searches on from the
    bracket between lead and its pass end above it."""

    lead: float = math.nan
    confirmed: bool = False

    def __post_init__(self):
        super().__post_init__()
        if not self.failing <= self.lead < self.passing:
            raise RunError(f"{self.name}: lead {self.lead} lies outside its bracket")

    @property
    def closed(self) -> bool:
        return self.confirmed or super().closed

    @property
    def value(self) -> float:
        return self.lead if self.confirmed else super().value

    def probes(self, steering: list | None = None) -> list[float]:
        if self.confirmed:
            return []
        if self.lead not in self.judged:
            return [self.lead]
        return super().probes(steering)

    def observe(self, offset: float, passed: bool) -> None:
        if self.confirmed or offset in self.judged:
            return
        if self.lead not in self.judged and passed and offset < self.lead:
            # a pass below the lead holds at the lead too
            self.confirmed = True
            return
        if self.lead in self.judged and not self.ends_known and passed and self.failing < offset < self.passing:
            # a pass inside the bracket becomes its judged passing end
            self.judged[offset] = passed
            self.transients += 1
            self.passing = offset
            self._settle()
            return
        if offset != self.lead or self.lead in self.judged:
            if self.lead in self.judged or offset > self.lead:
                super().observe(offset, passed)
            return
        self.judged[offset] = passed
        self.transients += 1
        if passed:
            self.confirmed = True
            return
        # a pass that came in above the lead already bounds the boundary from above
        passes = [x for x, good in self.judged.items() if good and x > self.lead]
        if passes:
            self.passing = min(passes)
        if self.ends_known:
            self._settle()


def bisect(searches: list, judge, report=None, predict=None, expand=None) -> int:
    """Advance every search in lockstep. judge takes a list of (search, offset)
    and returns one boolean per pair. predict, where given, takes a search with
    both ends judged and returns offsets to steer it or None. expand, where given,
    returns searches that join before each round. Returns the number of rounds."""
    rounds = 0
    searches = list(searches)
    while True:
        if expand is not None:
            searches.extend(expand())
        planned = {}
        before = {}
        for search in searches:
            predicted = None
            if predict is not None and search.ends_known and not search.closed:
                predicted = predict(search)
            before[id(search)] = (search.passing, search.failing) if search.ends_known else None
            planned[id(search)] = search.probes(predicted)

        requests = [(search, offset) for search in searches for offset in planned[id(search)]]
        if not requests:
            return rounds

        verdicts = judge(requests)
        if len(verdicts) != len(requests):
            raise RunError("judge returned the wrong number of verdicts")
        for (search, offset), passed in sorted(zip(requests, verdicts), key=lambda item: item[0][1]):
            search.observe(offset, passed)

        for search in searches:
            search.note_round(before[id(search)])
        rounds += 1
        if report is not None:
            report(rounds, sum(1 for search in searches if not search.closed))


@dataclass
class Part:
    """Searches that share a lockstep with others. verdicts is a generator function
    that takes (search, offset) requests, yields its decks, takes back their
    measurements and returns one verdict a request. predict steers as in bisect,
    count gives the cases run so far, and expand returns searches that join the
    part before a round."""

    searches: list
    verdicts: object
    predict: object = None
    count: object = None
    expand: object = None


def lockstep(parts: list, pool, report=None) -> int:
    """Bisects the searches of every part together, with one pool call a round."""
    owner = {id(search): part for part in parts for search in part.searches}

    def expand():
        added = []
        for part in parts:
            if part.expand is not None:
                for search in part.expand():
                    owner[id(search)] = part
                    added.append(search)
        return added

    def judge(requests):
        split = {}
        for index, (search, _) in enumerate(requests):
            split.setdefault(id(owner[id(search)]), (owner[id(search)], []))[1].append(index)

        running = []
        decks = []
        for part, indices in split.values():
            simulation = part.verdicts([requests[index] for index in indices])
            own = next(simulation)
            running.append((simulation, indices, len(decks), len(own)))
            decks.extend(own)
        results = pool.run(decks) if decks else []

        verdicts = [None] * len(requests)
        for simulation, indices, first, count in running:
            answers = finish(simulation, results[first:first + count])
            if len(answers) != len(indices):
                raise RunError("a search part returned the wrong number of verdicts")
            for index, answer in zip(indices, answers):
                verdicts[index] = answer
        return verdicts

    def predict(search):
        steer = owner[id(search)].predict
        return steer(search) if steer is not None else None

    return bisect([search for part in parts for search in part.searches], judge, report, predict, expand)


def drive(simulation, pool):
    """Runs the decks that a simulation yields and returns what it makes of them."""
    decks = next(simulation)
    return finish(simulation, pool.run(decks) if decks else [])


def finish(simulation, results: list):
    """Hands a simulation the measurements of its decks and returns its outcome."""
    values = {}
    for result in results:
        values.update(result.values)
    try:
        simulation.send(values)
    except StopIteration as stop:
        return stop.value
    raise RunError("a simulation asked for a second pool call")
