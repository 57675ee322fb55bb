import bisect
import json
import math
from pathlib import Path

import pytest

from covet import constrain, criteria, guide
from covet.judge import Searches
from covet.search import SLACK, Search, lockstep

STEERING = Path(__file__).parent / "cases" / "steering"

# half the spacing of the closing pair of the replayed old steering
STRADDLE = 0.24e-12

PS = 1e-12
D0 = 272 * PS
LIMIT = 1.1 * D0
DECAY = 27 * PS
PUSHOUT = 73.0 * PS


def exponential(x):
    """Excess delay decaying exponentially away from the pushout boundary."""
    return D0 + (LIMIT - D0) * math.exp(-(x - PUSHOUT) / DECAY)


# false position and probe placement

NONE_KEPT = {"passing": 0, "failing": 0}


def test_false_position_by_hand():
    # 2 at the failing end 0 ps and -1 at the passing end 9 ps meet zero two thirds along
    assert guide.false_position(0.0, 2.0, 9 * PS, -1.0, NONE_KEPT) == pytest.approx(6 * PS, abs=1e-16)


@pytest.mark.parametrize("end, rounds, estimate", [
    ("failing", 1, 6.0), ("failing", 2, 4.5), ("failing", 3, 3.0),
    ("passing", 1, 6.0), ("passing", 2, 7.2),
])
def test_illinois_scales_an_end_that_stays(end, rounds, estimate):
    # an end scaled by a half from its second round in a row: 1 / (1 + 1) of 9 ps, 0.5 / 1.5 and so on
    kept = dict(NONE_KEPT, **{end: rounds})
    assert guide.false_position(0.0, 2.0, 9 * PS, -1.0, kept) == pytest.approx(estimate * PS, abs=1e-16)


@pytest.mark.parametrize("share, moved", [(1.01, False), (0.99, True)])
def test_placed_near_the_passing_end(share, moved):
    estimate = 10 * PS - share * guide.CLOSING
    assert guide.placed(estimate, 0.0, 10 * PS) == [10 * PS - guide.CLOSING if moved else estimate]


@pytest.mark.parametrize("share, moved", [(1.01, False), (0.99, True)])
def test_placed_near_the_failing_end(share, moved):
    estimate = share * guide.CLOSING
    assert guide.placed(estimate, 0.0, 10 * PS) == [guide.CLOSING if moved else estimate]


def test_placed_on_an_end_closes():
    assert guide.placed(10 * PS, 0.0, 10 * PS) == [10 * PS - guide.CLOSING]
    assert guide.placed(0.0, 0.0, 10 * PS) == [guide.CLOSING]


@pytest.mark.parametrize("estimate", [-0.01 * PS, 10.01 * PS, math.nan, math.inf])
def test_placed_refuses_outside_the_bracket(estimate):
    assert guide.placed(estimate, 0.0, 10 * PS) is None


# pushout

def test_secant_between_the_ends_by_hand():
    # on ln(D - D0) the exponential is a line, so the ends place its boundary exactly
    failing, passing = 60 * PS, 90 * PS
    samples = [(x, exponential(x)) for x in (failing, passing)]
    height = [math.log((exponential(x) - D0) / (LIMIT - D0)) for x in (failing, passing)]
    by_hand = failing + height[0] * (passing - failing) / (height[0] - height[1])
    assert by_hand == pytest.approx(PUSHOUT, abs=1e-16)
    [probe] = guide.pushout_probes(samples, LIMIT, D0, failing, passing, NONE_KEPT)
    assert probe == pytest.approx(PUSHOUT, abs=1e-16)


def test_secant_scales_a_failing_end_that_stays():
    failing, passing = 60 * PS, 90 * PS
    samples = [(x, exponential(x)) for x in (failing, passing)]
    [plain] = guide.pushout_probes(samples, LIMIT, D0, failing, passing, NONE_KEPT)
    [scaled] = guide.pushout_probes(samples, LIMIT, D0, failing, passing, {"passing": 0, "failing": 2})
    assert failing < scaled < plain


def test_secant_from_two_passing_samples():
    # the failing end never moved the output, so the two lowest passes extrapolate
    samples = [(x, exponential(x)) for x in (80 * PS, 95 * PS, 140 * PS)]
    [probe] = guide.pushout_probes(samples, LIMIT, D0, 0.0, 80 * PS, NONE_KEPT)
    assert probe == pytest.approx(PUSHOUT, abs=1e-16)
    assert guide.pushout_probes(samples[::-1], LIMIT, D0, 0.0, 80 * PS, NONE_KEPT) == [probe]


@pytest.mark.parametrize("share, used", [(guide.MEASURABLE * 0.99, False), (guide.MEASURABLE * 1.01, True)])
def test_measurable_excess_limit(share, used):
    # the second passing sample just below or above the share of the allowed excess that is measurable
    x1 = 80 * PS
    x2 = PUSHOUT - DECAY * math.log(share)
    samples = [(x1, exponential(x1)), (x2, exponential(x2))]
    probes = guide.pushout_probes(samples, LIMIT, D0, 0.0, x1, NONE_KEPT)
    assert (probes is not None) is used


def test_secant_needs_two_passing_samples():
    assert guide.pushout_probes([], LIMIT, D0, 0.0, 100 * PS, NONE_KEPT) is None
    assert guide.pushout_probes([(80 * PS, exponential(80 * PS))], LIMIT, D0, 0.0, 80 * PS, NONE_KEPT) is None
    # a pass that is not the passing end of the bracket
    samples = [(x, exponential(x)) for x in (80 * PS, 95 * PS)]
    assert guide.pushout_probes(samples, LIMIT, D0, 0.0, 85 * PS, NONE_KEPT) is None


@pytest.mark.parametrize("delay", [D0, D0 - 1 * PS, LIMIT + 1 * PS],
                         ids=["at the relaxed delay", "below it", "above the limit"])
def test_passing_end_without_a_usable_excess(delay):
    samples = [(60 * PS, exponential(60 * PS)), (90 * PS, delay)]
    assert guide.pushout_probes(samples, LIMIT, D0, 60 * PS, 90 * PS, NONE_KEPT) is None


def test_failing_end_within_the_limit_is_refused():
    samples = [(60 * PS, LIMIT), (90 * PS, exponential(90 * PS))]
    assert guide.pushout_probes(samples, LIMIT, D0, 60 * PS, 90 * PS, NONE_KEPT) is None


def test_delay_falling_with_offset_is_refused():
    samples = [(80 * PS, exponential(95 * PS)), (95 * PS, exponential(80 * PS))]
    assert guide.pushout_probes(samples, LIMIT, D0, 0.0, 80 * PS, NONE_KEPT) is None


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_sample_is_refused(bad):
    samples = [(60 * PS, exponential(60 * PS)), (90 * PS, exponential(90 * PS)), (120 * PS, bad)]
    assert guide.pushout_probes(samples, LIMIT, D0, 60 * PS, 90 * PS, NONE_KEPT) is None


# pass-fail from the output at the observation time

def test_observed_false_position_by_hand():
    # the output has left the old rail at the failing end and sits inside the band at
    # the passing end: the boundary is where the line through both meets the band
    failing, passing = -4110 * PS, -4100 * PS
    distances = {failing: 0.48, passing: 0.0067}
    above, below = math.log(0.48 / 0.10), math.log(0.0067 / 0.10)
    estimate = failing + above * (passing - failing) / (above - below)
    assert estimate == pytest.approx(-4106.328 * PS, abs=1e-3 * PS)
    [probe] = guide.observed_probes(distances, 0.10, failing, passing, NONE_KEPT)
    assert probe == pytest.approx(estimate, abs=1e-16)


@pytest.mark.parametrize("share, floored", [(0.99, True), (1.01, False)])
def test_settled_distance_limit(share, floored):
    # a passing end just closer to its rail than SETTLED counts as SETTLED
    distances = {0.0: 0.5, 10 * PS: share * guide.SETTLED}
    at_limit = {0.0: 0.5, 10 * PS: guide.SETTLED}
    probe = guide.observed_probes(distances, 0.10, 0.0, 10 * PS, NONE_KEPT)
    limit = guide.observed_probes(at_limit, 0.10, 0.0, 10 * PS, NONE_KEPT)
    assert (probe == limit) is floored


@pytest.mark.parametrize("kept, side", [({"passing": 0, "failing": 3}, -1), ({"passing": 3, "failing": 0}, 1)])
def test_observed_moves_off_the_end_that_stays(kept, side):
    failing, passing = 0.0, 10 * PS
    distances = {failing: 0.5, passing: 0.02}
    [plain] = guide.observed_probes(distances, 0.10, failing, passing, NONE_KEPT)
    [moved] = guide.observed_probes(distances, 0.10, failing, passing, kept)
    assert side * (moved - plain) > 0


@pytest.mark.parametrize("far, steered", [(1.0 - guide.OBSERVED_MARGIN * 1.01, True),
                                          (1.0 - guide.OBSERVED_MARGIN * 0.99, False)])
def test_observed_margin_limit(far, steered):
    # a failing end whose output has hardly left the old rail steers nothing
    distances = {0.0: far, 10 * PS: 0.05}
    assert (guide.observed_probes(distances, 0.10, 0.0, 10 * PS, NONE_KEPT) is not None) is steered


@pytest.mark.parametrize("distances", [{0.0: 0.5}, {10 * PS: 0.05}, {0.0: 0.05, 10 * PS: 0.02},
                                       {0.0: 0.5, 10 * PS: 0.2}, {0.0: math.nan, 10 * PS: 0.02}],
                         ids=["no passing end", "no failing end", "failing end inside the band",
                              "passing end outside the band", "garbled"])
def test_observed_refuses(distances):
    assert guide.observed_probes(distances, 0.10, 0.0, 10 * PS, NONE_KEPT) is None


# replays of recorded table points

class Recording:
    """Observations of one table point, linear between its recorded offsets."""

    def __init__(self, name):
        self.data = json.loads((STEERING / f"{name}.json").read_text())
        self.samples = sorted(self.data["samples"], key=lambda sample: sample["offset_ps"])
        self.offsets = [sample["offset_ps"] * PS for sample in self.samples]
        self.expected = criteria.Expectation(self.data["vdd"], self.data["old"], self.data["new"], 0.0,
                                             self.data["reference_delay_ps"] * PS)

    def observation(self, offset):
        if not self.offsets[0] <= offset <= self.offsets[-1]:
            raise AssertionError(f"the replay left the recording at {offset * 1e12:.3f} ps")
        upper = min(bisect.bisect_right(self.offsets, offset), len(self.offsets) - 1)
        low, high = self.samples[upper - 1], self.samples[upper]
        share = (offset - self.offsets[upper - 1]) / (self.offsets[upper] - self.offsets[upper - 1])

        def between(name, unit=1.0):
            if low[name] is None or high[name] is None:
                return None
            return unit * (low[name] + share * (high[name] - low[name]))

        seen = criteria.Observation(between("final"), between("highest"), between("lowest"),
                                    between("delay_ps", PS), between("last_ps", PS), between("initial"))
        return seen, self.expected

    def verdicts(self, criterion):
        """(offset, verdict) of every recorded offset."""
        judged = []
        for offset in self.offsets:
            judged.append((offset, criteria.judge(*self.observation(offset), self.data["fraction"])[criterion]))
        return judged


class Replay:
    """A judge that answers from a recording in place of ngspice."""

    def __init__(self, recording):
        self.recording = recording
        self.pool = None
        self.fraction = recording.data["fraction"]
        self.transients = 0

    def simulation(self, requests):
        yield []
        self.transients += len(requests)
        return [(*self.recording.observation(offset), None) for _, offset, *_ in requests]


def replay(recording, searched=constrain.CRITERIA, slack=SLACK):
    first = recording.data["first_bracket_ps"]
    point = constrain.Point(None, "hold", "fall", 0, 0, 0.0, 0.0, reference=recording.expected.reference_delay)
    for criterion in searched:
        point.searches[criterion] = Search(f"{recording.data['point']} {criterion}", first["passing"] * PS,
                                           first["failing"] * PS, cold=tuple(end * PS for end in first["cold"]),
                                           slack=slack)
    # the first history's search alone, steered as the constraint search steers it
    judge = Replay(recording)
    lockstep([Searches(judge, [point], lambda chosen, criterion, search: constrain.predict(
        chosen, criterion, search, judge.fraction))], None)
    return point


def boundary(recording, criterion):
    """The highest recorded failure and the lowest recorded pass above it."""
    judged = recording.verdicts(criterion)
    failing = max(offset for offset, passed in judged if not passed)
    return failing, min(offset for offset, passed in judged if passed and offset > failing)


def metastable_pairs(samples, relaxed, failing, passing):
    """The pass-fail steering by a metastable run-away of the delay that the
    recording's commit ran: two passing samples with an excess of 0.3 D0 or more
    place b of -tau ln(x - b) for tau from 0.1 D0 to 0.25 D0."""
    lowest = sorted((x, d) for x, d in samples if x >= passing)
    regime = [(x, d) for x, d in lowest if d - relaxed >= 0.3 * relaxed]
    if not lowest or lowest[0][0] != passing or len(regime) < 2 or not regime[0][1] > regime[1][1]:
        return None
    (x1, d1), (x2, d2) = regime[0], regime[1]
    ends = []
    for tau in (0.1, 0.25):
        ratio = math.exp((d1 - d2) / (tau * relaxed))
        ends.append((ratio * x1 - x2) / (ratio - 1.0))
    low, high = min(ends), max(ends)
    if not high < x1 or x1 - low > 4.0 * (x2 - x1):
        return None
    return [low, high] if high - low > 2 * STRADDLE else [0.5 * (low + high) - STRADDLE, 0.5 * (low + high) + STRADDLE]


def stalling_steering():
    """The pass-fail steering that the recording's commit ran: a pair 5 % of the
    bracket either side of the line through the distances at its ends, else the
    metastable pair, and a midpoint after each steered round that did not halve
    the bracket."""
    steered = {}

    def predict(point, criterion, search, fraction):
        before = steered.pop(id(search), None)
        if before is not None and search.width > 0.5 * before:
            return None
        distances = {offset: abs(seen.final - expected.new * expected.vdd) / expected.vdd
                     for offset, (seen, expected) in point.evidence.items()}
        far, near = distances[search.failing], distances[search.passing]
        probes = None
        if 0.10 < far < 1.0 - guide.OBSERVED_MARGIN and near <= 0.10:
            estimate = search.failing + (0.10 - far) * search.width / (near - far)
            spread = max(0.05 * search.width, STRADDLE)
            probes = [estimate - spread, estimate + spread]
        else:
            probes = metastable_pairs(constrain.moved_samples(point), point.reference, search.failing,
                                      search.passing)
        probes = [x for x in probes or [] if search.failing + 0.5 * STRADDLE < x < search.passing - 0.5 * STRADDLE]
        if probes:
            steered[id(search)] = search.width
        return probes or None

    return predict


def unsteered(point, criterion, search, fraction):
    return None


def test_replay_reproduces_the_recorded_search(monkeypatch):
    # the steering of the recording's commit, replayed on its own observations, takes the
    # same 17 pass-fail probes to the same value as the recorded search
    recording = Recording("hold_fall_0v90")
    monkeypatch.setattr(constrain, "predict", stalling_steering())
    point = replay(recording, ("pass-fail",), slack=100)
    searched = recording.data["searched"]["pass-fail"]
    assert point.searches["pass-fail"].transients == searched["transients"] == 17
    assert point.searches["pass-fail"].value == pytest.approx(searched["value_ps"] * PS, abs=1e-15)
    # its probe pairs cost 22 transients, 18 of them inside the bracket after two widenings
    assert len(point.evidence) == 22


def test_recorded_stall_closes_in_fewer_probes():
    recording = Recording("hold_fall_0v90")
    point = replay(recording, ("pass-fail",))
    search = point.searches["pass-fail"]
    failing, passing = boundary(recording, "pass-fail")
    assert failing < search.value < passing + 0.5 * PS
    # two ends and two widenings, then 7 midpoints while the failing end still sits at the
    # old rail and 3 steered probes
    assert search.widened == 2
    assert len(point.evidence) <= 14


def test_recorded_stall_point_with_both_criteria():
    recording = Recording("hold_fall_0v90")
    point = replay(recording)
    for criterion, search in point.searches.items():
        failing, passing = boundary(recording, criterion)
        assert failing < search.value < passing + 0.5 * PS
    recorded = {offset for searched in recording.data["searched"].values() for offset in searched["probes_ps"]}
    assert len(recorded) == 25
    assert len(point.evidence) <= 21


@pytest.mark.parametrize("name, steered, bisected", [
    ("setup_rise_1v80", 6, 10), ("setup_fall_slow_1v80", 10, 13), ("hold_rise_1v80", 11, 12),
    ("hold_fall_0v90", 9, 14),
])
def test_secant_on_recorded_pushout_curves(monkeypatch, name, steered, bisected):
    recording = Recording(name)
    failing, passing = boundary(recording, "pushout")
    point = replay(recording, ("pushout",))
    assert failing < point.searches["pushout"].value < passing + 0.5 * PS
    assert len(point.evidence) <= steered

    monkeypatch.setattr(constrain, "predict", unsteered)
    point = replay(recording, ("pushout",))
    assert failing < point.searches["pushout"].value < passing + 0.5 * PS
    assert len(point.evidence) == bisected


def test_replay_refuses_an_offset_outside_the_recording():
    recording = Recording("setup_rise_1v80")
    with pytest.raises(AssertionError, match="left the recording"):
        recording.observation(recording.offsets[-1] + 1 * PS)
