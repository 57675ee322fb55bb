import itertools
import math

from . import criteria
from .context import format_params
from .errors import RunError
from .progress import quiet
from .search import Part, drive

CRITERIA = ("pass-fail", "pushout")
MAY_FAIL = ("tx", "tl")

# first time scale of the relaxed round, and how often it may double
GUESS = 1e-9
GUESS_DOUBLINGS = 5
GUESS_STEPS = 200.0

# At tt_025C_0v90 the time scale reaches 16 ns, and a step of a 200th of it moved D0 (6.65 ns) by
# up to 2.5 ps from one constrained slew to another, while 3200 steps held it within 0.1 ps. So D0
# is measured once more at the time scale found, with FINE_STEPS.
FINE_STEPS = 1600.0

STEPS_PER_D0 = 50.0

# The time step D0 / 50 is 5 to 10 ps at tt_025C_1v80 but about 150 ps at tt_025C_0v90, where
# the delay near the pushout boundary then falls short of the converged value and is not
# monotone in the offset (tests/test_time_step.py). Where the step exceeds STEP_LIMIT, the deck
# adds GRID_POINTS breakpoints around the related edge. ngspice restarts with a short step after
# each.
STEP_LIMIT = 20e-12
GRID_POINTS = 300

# A case is weighed in time steps, its length over its step plus about GRID_WEIGHT steps for
# each grid point. A model load takes about as long as LOAD_WEIGHT time steps of dfxtp_1, so a
# round is split into more decks only while each keeps that much work. With the whole library
# a load took 5 to 7 s, worth about 25000 steps; the model subset takes 0.2 to 0.3 s, and a
# 1.8 V case of about 1000 steps about 0.19 s (growth run at a335878, plain netlist, 5 by 5
# grid: 260 decks, 16 % of 493 s of simulator time in loads), so a load is worth about 1500.
# At 25000, every round of fewer than about 20 cases went to one deck and left a core idle.
GRID_WEIGHT = 5
LOAD_WEIGHT = 1500


def refined(reference: float, steps: float) -> bool:
    """Whether a case needs the finer window around its related edge."""
    return reference / steps > STEP_LIMIT


def stop_after(times: list, end: float, step: float) -> float:
    """The first time from end on that lies a whole number of steps after the last
    breakpoint before it."""
    last = max((time for time in times if time < end), default=0.0)
    while True:
        stop = last + step * max(1, math.ceil((end - last) / step))
        later = [time for time in times if last < time <= stop]
        if not later:
            return stop
        last = max(later)


def deck_counts(weights: list, jobs: int) -> list:
    """Decks for each group of cases in one round: one a group at least, and more
    while cores are free and each deck keeps time steps worth a model load."""
    wanted = max(len(weights), min(jobs, int(sum(weights) // LOAD_WEIGHT)))
    counts = [1] * len(weights)
    for _ in range(wanted - len(weights)):
        # the next deck goes to the group with the most steps per deck
        share = [weight / count if weight / (count + 1) >= LOAD_WEIGHT else 0.0
                 for weight, count in zip(weights, counts)]
        best = max(range(len(weights)), key=lambda index: share[index])
        if share[best] == 0.0:
            break
        counts[best] += 1
    return counts


class Judge:
    """Turns requested offsets of constraint and pulse points into cases and runs
    them, a deck or more for each group of cases that share a deck, all in one pool
    call a round. A request is (point, offset, scale, reference, steps). A point
    names its deck group, times its case, builds its deck and reads back the state
    a relaxed case stored."""

    def __init__(self, pool, fraction: float):
        self.pool = pool
        self.fraction = fraction
        self.count = itertools.count()
        self.transients = 0

    def case(self, point, offset: float, scale: float, reference: float, steps: float) -> tuple:
        """The case of one request and what it must show."""
        params, window, expected = point.timing(offset, scale, reference, steps)
        return {
            "name": f"c{next(self.count)}", "params": format_params(params), "stop": f"{window['stop']:.9e}",
            "step": f"{window['step']:.6e}", "start": f"{window['start']:.6e}",
            "observe": f"{window['observe']:.6e}", "settled": f"{window['settled']:.6e}",
            "direction": ("rise" if expected.new > expected.old else "fall") if expected.moves else "cross",
            "weight": window["stop"] / window["step"] + (GRID_WEIGHT * GRID_POINTS if "wa" in params else 0),
        }, expected

    def simulate(self, requests: list) -> list:
        return drive(self.simulation(requests), self.pool)

    def simulation(self, requests: list):
        """(observation, expectation, stored state or None) of each request. It yields
        its decks and takes back their measurements, so that other searches can share
        the pool call."""
        if not requests:
            yield []
            return []
        groups = {}
        for index, (point, _, *timing) in enumerate(requests):
            groups.setdefault(point.deck_group(*timing), []).append(index)

        built = []
        expectations = [None] * len(requests)
        names = [None] * len(requests)
        for indices in groups.values():
            cases = []
            for index in indices:
                case, expectations[index] = self.case(*requests[index])
                names[index] = case["name"]
                cases.append(case)
            point, _, _, reference, steps = requests[indices[0]]
            built.append((point, refined(reference, steps), cases))

        decks = []
        counts = deck_counts([sum(case["weight"] for case in cases) for *_, cases in built], self.pool.jobs)
        for (point, fine, cases), count in zip(built, counts):
            template, kind, required, data = point.deck(fine)
            decks.extend(point.context.decks(template, kind, cases, required, MAY_FAIL, count=count, **data))
        values = yield decks
        self.transients += len(requests)

        return [(criteria.observation(values, name), expected, point.stored_state(values, name))
                for (point, *_), name, expected in zip(requests, names, expectations)]


def reference_round(judge: Judge, points: list, progress=quiet) -> tuple:
    """D0 of every point from one relaxed case for each reference group, with the time
    scale doubled until the relaxed delay lies well inside it, and then measured again
    at that time scale with a fine step. Points of one group (one related slew, output
    edge and side levels) share the case, whether they are constraint points or pulse
    widths, and also take the state it stored, as steering for a DC point. Returns the
    rounds taken and the relaxed cases run for each context."""
    groups = {}
    for point in points:
        key, representative = point.reference_case()
        groups.setdefault(key, (representative, []))[1].append(point)

    runs = {}

    def relaxed(chosen, steps):
        requests = [(representative, representative.relaxed_offset(scale), scale, scale, steps)
                    for representative, _, scale in chosen]
        for representative, _, _ in chosen:
            runs[id(representative.context)] = runs.get(id(representative.context), 0) + 1
        measured = []
        for seen, expected, state in judge.simulate(requests):
            criteria.check_start(seen, expected)
            delay = criteria.delay(seen, expected)
            good = delay is not None and criteria.pass_fail(seen, expected) and not seen.recrossed
            measured.append((delay if good else None, state))
        return measured

    settled = []
    scale = GUESS
    pending = [(representative, members, scale) for representative, members in groups.values()]
    for attempt in range(GUESS_DOUBLINGS + 1):
        retry = []
        for (representative, members, _), (delay, _) in zip(pending, relaxed(pending, GUESS_STEPS)):
            if delay is None or delay > scale / 2:
                retry.append((representative, members, 2.0 * scale))
            else:
                settled.append((representative, members, scale))
        progress("reference delays", judge.transients, len(retry))
        if not retry:
            break
        pending = retry
        scale *= 2.0
    else:
        raise RunError(f"{pending[0][0].label}: the relaxed capture never settled within the time scale")

    for (representative, members, scale), (delay, state) in zip(settled, relaxed(settled, FINE_STEPS)):
        if delay is None or delay > scale / 2:
            raise RunError(f"{representative.label}: the relaxed capture at a fine step did not settle as at "
                           f"the coarse one")
        for point in members:
            point.reference = delay
            # the state the relaxed capture stored steers the DC point of a cell that could
            # hold either value
            point.steering = state
    progress("reference delays at a fine step", judge.transients, 0)
    return attempt + 2, runs


class Searches(Part):
    """The searches of a set of points, both criteria of a point sharing its cases.
    Every offset that a point has judged narrows both of its brackets. steer places
    the probes of a search with both ends judged, and expand returns points whose
    searches open only once others have closed."""

    def __init__(self, judge: Judge, points: list, steer=None, expand=None, steps: float = STEPS_PER_D0):
        self.judge = judge
        self.steps = steps
        self.owner = {}
        self.searches = []
        self.steer = steer
        self.waiting = expand
        self.add(points)
        super().__init__(self.searches, self.run, self.predict if steer else None,
                         lambda: judge.transients, self.expand if expand else None)

    def add(self, points: list) -> list:
        added = []
        for point in points:
            for criterion, search in point.searches.items():
                if id(search) not in self.owner:
                    self.owner[id(search)] = (point, criterion)
                    added.append(search)
        self.searches.extend(added)
        return added

    def expand(self) -> list:
        return self.add(self.waiting())

    def predict(self, search):
        point, criterion = self.owner[id(search)]
        return self.steer(point, criterion, search)

    def run(self, requests):
        unique = {}
        for search, offset in requests:
            point, _ = self.owner[id(search)]
            unique.setdefault((id(point), offset), (point, offset))

        # an offset that the other criterion has judged already is not run again
        fresh = [(point, offset) for point, offset in unique.values() if offset not in point.evidence]
        outcomes = yield from self.judge.simulation([(point, offset, point.reference, point.reference, self.steps)
                                                     for point, offset in fresh])
        for (point, offset), (seen, expected, state) in zip(fresh, outcomes):
            point.evidence[offset] = (seen, expected)
            # the first case of a point runs a whole relaxed cycle at the time scale D0,
            # and the state it leaves serves every later case of the point
            if state is not None and point.state is None:
                point.state = state
        judged = {key: criteria.judge(*point.evidence[offset], self.judge.fraction)
                  for key, (point, offset) in unique.items()}

        # each transient also narrows the other criterion's bracket
        asked = {(id(search), offset) for search, offset in requests}
        for key, (point, offset) in unique.items():
            for criterion, search in point.searches.items():
                if (id(search), offset) not in asked:
                    search.observe(offset, judged[key][criterion])

        answers = []
        for search, offset in requests:
            point, criterion = self.owner[id(search)]
            answers.append(judged[(id(point), offset)][criterion])
        return answers
