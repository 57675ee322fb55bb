import math

import pytest

from covet.errors import RunError
from covet.search import SLACK, Confirmation, Search, bisect

PS = 1e-12


def above(boundary):
    return lambda offset: offset >= boundary


def below(boundary):
    return lambda offset: offset < boundary


def oracle_judge(oracles, calls=None):
    def judge(requests):
        if calls is not None:
            calls.append([(search.name, offset) for search, offset in requests])
        return [oracles[search.name](offset) for search, offset in requests]
    return judge


def solve(boundary, oracle=None):
    search = Search("D/setup_rising/rise_constraint[0,0] pushout", 100 * PS, -100 * PS)
    bisect([search], oracle_judge({search.name: oracle or above(boundary)}))
    return search


# boundaries

@pytest.mark.parametrize("boundary", [37.3 * PS, 0.0, -12.06 * PS, -99.9 * PS, 100 * PS, 100.2 * PS])
def test_boundary_on_safe_side(boundary):
    search = solve(boundary)
    assert search.closed
    assert boundary <= search.value < boundary + 0.5 * PS
    assert search.widened == (1 if boundary > 100 * PS else 0)


def test_failing_pass_end_moves_out():
    search = solve(260 * PS)
    assert search.widened == 1
    assert 260 * PS <= search.value < 260.5 * PS


def test_passing_fail_end_moves_out():
    search = solve(-180.2 * PS)
    assert search.widened == 1
    assert -180.2 * PS <= search.value < -179.7 * PS


def test_widening_runs_out():
    # four widenings reach 100 + 200 * (1 + 2 + 4 + 8) = 3100 ps
    assert solve(3000 * PS).widened == 4
    with pytest.raises(RunError, match=r"D/setup_rising/rise_constraint\[0,0\] pushout"):
        solve(5000 * PS)


def test_inverted_sense():
    with pytest.raises(RunError, match=r"rise_constraint\[0,0\] pushout.*inverted"):
        solve(0.0, oracle=below(0.0))


@pytest.mark.parametrize("passing, failing", [(0.0, 0.0), (-10 * PS, 10 * PS)])
def test_ends_out_of_order(passing, failing):
    with pytest.raises(RunError, match="hold"):
        Search("hold", passing, failing)


# lockstep

def test_lockstep_rounds():
    early = Search("early", 150 * PS, -50 * PS)
    late = Search("late", 150 * PS, -50 * PS)
    calls = []
    rounds = bisect([early, late], oracle_judge({"early": above(-31.4 * PS), "late": above(88.8 * PS)}, calls))

    # one round for both ends, then 200 ps / 2**9 = 0.39 ps is the first width under 0.5 ps
    assert math.ceil(math.log2(200 / 0.5)) == 9
    assert rounds == 1 + 9
    assert len(calls) == rounds

    assert sorted(calls[0]) == sorted([("early", 150 * PS), ("early", -50 * PS),
                                       ("late", 150 * PS), ("late", -50 * PS)])
    for call in calls[1:]:
        assert sorted(name for name, _ in call) == ["early", "late"]

    assert -31.4 * PS <= early.value < -30.9 * PS
    assert 88.8 * PS <= late.value < 89.3 * PS
    assert early.transients == late.transients == 2 + 9


def test_closed_search_asks_nothing():
    quick = Search("quick", 0.3 * PS, 0.0)
    slow = Search("slow", 100 * PS, 0.0)
    calls = []
    bisect([quick, slow], oracle_judge({"quick": above(0.1 * PS), "slow": above(50.05 * PS)}, calls))
    assert quick.closed and slow.closed
    assert [name for name, _ in calls[0]] == ["quick", "quick", "slow", "slow"]
    assert all(name == "slow" for call in calls[1:] for name, _ in call)


def test_report_counts_open_searches():
    searches = [Search("a", 1 * PS, 0.0), Search("b", 60 * PS, 0.0)]
    seen = []
    rounds = bisect(searches, oracle_judge({"a": above(0.7 * PS), "b": above(3 * PS)}),
                    lambda done, open_count: seen.append((done, open_count)))
    assert rounds == 8
    assert seen[:2] == [(1, 2), (2, 1)]
    assert seen[-1] == (8, 0)


@pytest.mark.parametrize("extra", [-1, 1])
def test_wrong_verdict_count(extra):
    search = Search("count", 10 * PS, -10 * PS)

    def judge(requests):
        return [True] * (len(requests) + extra)

    with pytest.raises(RunError, match="verdicts"):
        bisect([search], judge)


# steering and fallback

def steered(boundary, steering, calls=None, **bracket):
    search = Search("D/hold_rising/fall_constraint[1,2] pass-fail", **bracket)
    bisect([search], oracle_judge({search.name: above(boundary)}, calls),
           predict=lambda s: steering(s))
    return search


def test_straddling_pair_closes_in_one_round():
    calls = []
    boundary = 41.37 * PS
    search = steered(boundary, lambda s: [boundary - 0.24 * PS, boundary + 0.24 * PS], calls,
                     passing=300 * PS, failing=-300 * PS)
    assert len(calls) == 2
    assert boundary <= search.value < boundary + 0.5 * PS
    assert search.transients == 4


@pytest.mark.parametrize("steering", [
    lambda s: [s.passing - 0.1 * PS], lambda s: [s.failing + 0.1 * PS],
    lambda s: [s.passing - 0.1 * PS, s.failing + 0.1 * PS],
], ids=["by the passing end", "by the failing end", "by both ends"])
def test_steering_that_stalls_costs_at_most_the_slack(steering):
    # a steer that always lands by an end never halves the bracket, and from the ends
    # bisection needs ceil(log2(200 / 0.5)) = 9 rounds
    calls = []
    search = steered(-12.3 * PS, steering, calls, passing=100 * PS, failing=-100 * PS)
    assert -12.3 * PS <= search.value < -11.8 * PS
    assert len(calls) - 1 <= 9 + SLACK


@pytest.mark.parametrize("offset, probe", [(27.9 * PS, 27.9 * PS), (28.1 * PS, 28 * PS),
                                           (-27.9 * PS, -27.9 * PS), (-28.1 * PS, -28 * PS)])
def test_steering_held_to_the_bound(offset, probe):
    # without slack the first steered probe must leave either side within 0.5 ps * 2**8 = 128 ps,
    # so it lies between 100 - 128 and -100 + 128 ps
    search = Search("D/setup_rising/fall_constraint[2,0] pushout", 100 * PS, -100 * PS, slack=0)
    search.observe(100 * PS, True)
    search.observe(-100 * PS, False)
    assert search.probes([offset]) == [pytest.approx(probe, abs=1e-18)]


def test_steering_without_slack_is_bisection():
    # 128 ps is 0.5 ps * 2**8, so without slack every probe is the midpoint
    calls = []
    search = Search("D/setup_rising/fall_constraint[2,0] pushout", 64 * PS, -64 * PS, slack=0)
    bisect([search], oracle_judge({search.name: above(37.3 * PS)}, calls),
           predict=lambda s: [s.passing - 0.1 * PS])
    assert [offset for call in calls[1:4] for _, offset in call] == [
        pytest.approx(0.0), pytest.approx(32 * PS), pytest.approx(48 * PS)]
    assert len(calls) == 1 + 8


def test_a_grown_bracket_restarts_the_bound():
    search = Search("D/hold_rising/rise_constraint[1,1] pushout", 10 * PS, 0.0, slack=0)
    search.observe(10 * PS, True)
    search.observe(0.0, False)
    search.probes([5 * PS])
    search.observe(5 * PS, True)
    assert search.origin == 10 * PS
    # a failure above the passing end widens the bracket to 5 .. 10 ps again from a new origin
    search.observe(6 * PS, True)
    search.observe(7 * PS, False)
    assert (search.failing, search.passing) == (7 * PS, 10 * PS) and search.origin is None


def test_kept_counts_rounds_in_a_row():
    # passes at 32, 16 and 8 ps move the passing end while the failing end stays for three rounds
    search = Search("D/hold_rising/fall_constraint[0,0] pass-fail", 64 * PS, 0.0)
    history = []
    verdict = iter([True, True, True, False, False, True, False])

    def judge(requests):
        return [offset == 64 * PS if offset in (64 * PS, 0.0) else next(verdict) for _, offset in requests]

    def watch(rounds, open_count):
        history.append(dict(search.kept))

    bisect([search], judge, watch, predict=lambda s: [0.5 * (s.passing + s.failing)])
    assert history[:7] == [
        {"passing": 0, "failing": 0},
        {"passing": 0, "failing": 1}, {"passing": 0, "failing": 2}, {"passing": 0, "failing": 3},
        {"passing": 1, "failing": 0}, {"passing": 2, "failing": 0},
        {"passing": 0, "failing": 1},
    ]


def test_kept_clears_after_a_round_that_was_not_steered():
    # the steering asks for 1 ps below the passing end, which the bound moves, so the
    # round counts as a plain one whatever its verdict
    search = Search("D/hold_rising/fall_constraint[0,0] pass-fail", 64 * PS, 0.0, slack=0)
    search.observe(64 * PS, True)
    search.observe(0.0, False)
    search.kept = {"passing": 0, "failing": 2}
    before = (search.passing, search.failing)
    [probe] = search.probes([63 * PS])
    assert probe == pytest.approx(32 * PS) and not search.steered
    search.observe(probe, True)
    search.note_round(before)
    assert search.kept == {"passing": 0, "failing": 0}


def test_kept_clears_when_the_ends_are_judged_again():
    search = Search("D/hold_rising/fall_constraint[0,0] pass-fail", 16 * PS, 0.0)
    search.kept = {"passing": 2, "failing": 0}
    search.note_round(None)
    assert search.kept == {"passing": 0, "failing": 0}
    search.observe(16 * PS, False)
    search.observe(0.0, False)
    search.note_round((16 * PS, 0.0))
    assert not search.ends_known and search.kept == {"passing": 0, "failing": 0}


@pytest.mark.parametrize("wrong", [[1e-9], [-1e-9], [float("nan")], []])
def test_steering_outside_the_bracket_bisects(wrong):
    calls = []
    search = steered(7.7 * PS, lambda s: wrong, calls, passing=100 * PS, failing=-100 * PS)
    assert calls[1] == [(search.name, 0.0)]
    assert 7.7 * PS <= search.value < 8.2 * PS


@pytest.mark.parametrize("boundary", [3000 * PS, -3000 * PS, 20000 * PS, -40000 * PS])
def test_wrong_prediction_falls_back_to_cold(boundary):
    search = Search("D/setup_rising/rise_constraint[2,2] pushout", 100 * PS, -100 * PS,
                    widenings=2, cold=(50000 * PS, -50000 * PS))
    bisect([search], oracle_judge({search.name: above(boundary)}))
    assert search.fell_back is (abs(boundary) > 700 * PS)
    assert boundary <= search.value < boundary + 0.5 * PS


def test_cold_bracket_still_wrong_names_the_case():
    search = Search("D/setup_rising/rise_constraint[2,2] pushout", 100 * PS, -100 * PS,
                    widenings=1, cold=(1000 * PS, -1000 * PS))
    with pytest.raises(RunError, match=r"rise_constraint\[2,2\] pushout.*widenings"):
        bisect([search], oracle_judge({search.name: above(5000 * PS)}))


def test_cold_bracket_out_of_order():
    with pytest.raises(RunError, match="cold"):
        Search("cold", 1 * PS, -1 * PS, cold=(-5 * PS, 5 * PS))


# verdicts out of order

def out_of_order(order):
    # 4 ps passes and 6 ps fails, so the boundary cannot lie below 6 ps
    search = Search("D/hold_rising/fall_constraint[1,1] pass-fail", 10 * PS, 0.0)
    search.observe(10 * PS, True)
    search.observe(0.0, False)
    verdicts = {4 * PS: True, 6 * PS: False}
    for offset in order:
        search.observe(offset, verdicts[offset])
    return search


@pytest.mark.parametrize("order", [(4 * PS, 6 * PS), (6 * PS, 4 * PS)])
def test_failure_above_a_pass_wins(order):
    search = out_of_order(order)
    assert search.failing == 6 * PS
    assert search.passing == 10 * PS


def test_failure_above_a_closed_bracket_reopens_it():
    search = Search("D/setup_rising/rise_constraint[0,0] pass-fail", 10 * PS, 0.0)
    search.observe(10 * PS, True)
    search.observe(0.0, False)
    search.observe(4 * PS, True)
    search.observe(3.7 * PS, False)
    assert search.closed and search.value == 4 * PS
    search.observe(6 * PS, False)
    assert not search.closed
    assert (search.failing, search.passing) == (6 * PS, 10 * PS)


def test_failure_above_every_pass_stops():
    search = Search("D/setup_rising/rise_constraint[0,0] pass-fail", 10 * PS, 0.0)
    search.observe(10 * PS, True)
    search.observe(0.0, False)
    with pytest.raises(RunError, match="above every pass"):
        search.observe(12 * PS, False)


def test_steered_pair_out_of_order_in_a_round():
    # a steered round judges 4 ps and 6 ps together, and 6 ps fails
    search = Search("D/setup_rising/fall_constraint[0,1] pushout", 10 * PS, 0.0)
    verdict = {4 * PS: True, 6 * PS: False}
    bisect([search], lambda requests: [verdict.get(offset, offset >= 6.2 * PS) for _, offset in requests],
           predict=lambda found: [4 * PS, 6 * PS])
    assert search.closed
    assert 6 * PS < search.value <= 6.5 * PS


def test_failure_above_the_cold_pass_end_stops():
    # widening upward judged failures above the cold pass end, which then passes
    search = Search("D/setup_rising/rise_constraint[0,0] pass-fail", 10 * PS, 0.0, cold=(100 * PS, -100 * PS))
    with pytest.raises(RunError, match="above every pass"):
        bisect([search], oracle_judge({search.name: lambda offset: 100 * PS <= offset < 150 * PS}))


def test_shared_failure_before_the_ends_are_judged_counts():
    # the other criterion's failure above the passing end arrives before the ends
    search = Search("D/hold_rising/rise_constraint[1,1] pushout", 10 * PS, 0.0)
    search.observe(12 * PS, False)
    search.observe(10 * PS, True)
    with pytest.raises(RunError, match="above every pass"):
        search.observe(0.0, False)


def test_shared_failure_during_widening_bounds_the_value():
    # the pass end fails and widens to 20 ps, and a failure at 14 ps comes in before 20 ps is judged
    search = Search("D/setup_rising/fall_constraint[2,2] pushout", 10 * PS, 0.0)
    search.observe(10 * PS, False)
    search.observe(0.0, False)
    assert (search.failing, search.passing) == (10 * PS, 20 * PS)
    search.observe(14 * PS, False)
    search.observe(20 * PS, True)
    assert (search.failing, search.passing) == (14 * PS, 20 * PS)


def test_searches_that_join_later_are_bisected():
    early = Search("early", 100 * PS, -100 * PS)
    late = Search("late", 50 * PS, -50 * PS)
    waiting = [late]
    calls = []

    def expand():
        # the late search joins once the early one has closed
        if early.closed and waiting:
            return [waiting.pop()]
        return []

    rounds = bisect([early], oracle_judge({"early": above(12.3 * PS), "late": above(-7.7 * PS)}, calls),
                    expand=expand)
    assert early.closed and late.closed
    assert 12.3 * PS <= early.value <= 12.8 * PS
    assert -7.7 * PS <= late.value <= -7.2 * PS
    first_late = next(index for index, call in enumerate(calls) if any(name == "late" for name, _ in call))
    assert all(name == "early" for call in calls[:first_late] for name, _ in call)
    assert rounds == len(calls)


# other histories of the case state

def confirmation(lead=40 * PS, width=100 * PS):
    return Confirmation("D/setup_rising/rise_constraint[0,0] pushout from the dc history", lead + width, lead,
                        cold=(900 * PS, -900 * PS), lead=lead)


def test_history_that_passes_at_the_value_found_costs_one_probe():
    search = confirmation()
    calls = []
    bisect([search], oracle_judge({search.name: above(37.1 * PS)}, calls))
    assert search.closed and search.value == 40 * PS
    assert calls == [[(search.name, 40 * PS)]]


@pytest.mark.parametrize("boundary", [40.2 * PS, 87.3 * PS, 180.0 * PS], ids=["just past", "inside", "beyond"])
def test_history_that_fails_at_the_value_found_is_searched_on(boundary):
    search = confirmation()
    bisect([search], oracle_judge({search.name: above(boundary)}))
    assert boundary <= search.value <= boundary + 0.5 * PS
    assert not search.confirmed


def test_history_that_passes_below_the_value_found_is_confirmed():
    search = confirmation()
    search.observe(30 * PS, True)
    assert search.closed and search.value == 40 * PS
    assert search.probes() == []


def test_history_lead_outside_its_bracket():
    with pytest.raises(RunError, match="outside"):
        Confirmation("x", 10 * PS, 0.0, lead=20 * PS)
