import json
import math
from pathlib import Path

import pytest

from covet import criteria
from covet.criteria import Expectation, Observation, observation
from covet.errors import RunError

CASES = Path(__file__).parent / "cases" / "criteria"
RECORDED = sorted(path.stem for path in CASES.glob("*.json"))

VDD = 1.8
HAIR = 1e-9
RELATED = 2e-9
D0 = 100e-12


def recorded(name):
    record = json.loads((CASES / f"{name}.json").read_text())
    values = {f"{measure}_c0": value for measure, value in record["values"].items()}
    return observation(values, "c0"), Expectation(**record["expected"]), record


def settled(final, highest=None, lowest=None, crossing=None):
    highest = final if highest is None else highest
    lowest = final if lowest is None else lowest
    return Observation(final, highest, lowest, crossing)


# recorded runs

def test_all_stories_recorded():
    assert RECORDED == ["late", "no_crossing", "pushed_out", "relaxed"]


@pytest.mark.parametrize("name", RECORDED)
def test_recorded_verdicts(name):
    seen, expected, record = recorded(name)
    assert criteria.pass_fail(seen, expected) is record["verdict"]["pass-fail"]
    assert criteria.pushout(seen, expected) is record["verdict"]["pushout"]
    assert criteria.judge(seen, expected) == record["verdict"]


def test_recorded_stories():
    verdicts = {name: recorded(name)[2]["verdict"] for name in RECORDED}
    assert verdicts["relaxed"] == {"pass-fail": True, "pushout": True}
    assert verdicts["pushed_out"] == {"pass-fail": True, "pushout": False}
    assert verdicts["late"] == {"pass-fail": False, "pushout": False}
    assert verdicts["no_crossing"] == {"pass-fail": False, "pushout": False}

    seen, _, record = recorded("no_crossing")
    assert "tx" not in record["values"]
    assert seen.crossing is None


def test_relaxed_output_leaves_old_value():
    # the recorded pass only counts if the old rail would have failed it
    seen, expected, _ = recorded("relaxed")
    assert (expected.old, expected.new) == (0, 1)
    assert abs(seen.final - expected.vdd) <= 0.01 * expected.vdd
    assert abs(seen.final - expected.old * expected.vdd) > criteria.PASS_FAIL_BAND * expected.vdd


# pass-fail limit

@pytest.mark.parametrize("new", [0, 1])
def test_pass_fail_band(new):
    expected = Expectation(VDD, 1 - new, new, RELATED, D0)
    rail = new * VDD
    inward = 1 if new == 0 else -1
    assert criteria.pass_fail(settled(rail + inward * (0.10 * VDD - HAIR)), expected)
    assert not criteria.pass_fail(settled(rail + inward * (0.10 * VDD + HAIR)), expected)
    assert criteria.pass_fail(settled(rail - inward * (0.10 * VDD - HAIR)), expected)
    assert not criteria.pass_fail(settled(rail - inward * (0.10 * VDD + HAIR)), expected)


# pushout limits

@pytest.mark.parametrize("fraction", [0.10, 0.25])
@pytest.mark.parametrize("new", [0, 1])
def test_pushout_delay_limit(fraction, new):
    expected = Expectation(VDD, 1 - new, new, RELATED, D0)
    limit = RELATED + (1 + fraction) * D0
    assert criteria.pushout(settled(new * VDD, crossing=limit - 1e-16), expected, fraction)
    assert not criteria.pushout(settled(new * VDD, crossing=limit + 1e-16), expected, fraction)


@pytest.mark.parametrize("fraction", [0.10, 0.25])
def test_pushout_default_fraction(fraction):
    expected = Expectation(VDD, 0, 1, RELATED, D0)
    seen = settled(VDD, crossing=RELATED + 1.2 * D0)
    assert criteria.pushout(seen, expected) is False
    assert criteria.pushout(seen, expected, fraction) is (fraction == 0.25)


@pytest.mark.parametrize("fraction", [0.10, 0.25])
@pytest.mark.parametrize("level", [0, 1])
def test_pushout_excursion_upward(fraction, level):
    expected = Expectation(VDD, level, level, RELATED, D0)
    rail = level * VDD
    bound = fraction * VDD

    # the high swing is the farther one
    assert criteria.pushout(settled(rail, rail + bound - HAIR, rail - bound / 2), expected, fraction)
    assert not criteria.pushout(settled(rail, rail + bound + HAIR, rail - bound / 2), expected, fraction)


@pytest.mark.parametrize("fraction", [0.10, 0.25])
@pytest.mark.parametrize("level", [0, 1])
def test_pushout_excursion_downward(fraction, level):
    expected = Expectation(VDD, level, level, RELATED, D0)
    rail = level * VDD
    bound = fraction * VDD

    # the low swing is the farther one
    assert criteria.pushout(settled(rail, rail + bound / 2, rail - bound + HAIR), expected, fraction)
    assert not criteria.pushout(settled(rail, rail + bound / 2, rail - bound - HAIR), expected, fraction)


def test_pushout_needs_pass_fail():
    expected = Expectation(VDD, 1, 1, RELATED, D0)
    assert not criteria.pushout(settled(0.5 * VDD, VDD, 0.5 * VDD), expected, 0.25)


# bad measurements

@pytest.mark.parametrize("absent", ["vobs_c3", "vmax_c3", "vmin_c3"])
def test_missing_measurement(absent):
    values = {"vobs_c3": VDD, "vmax_c3": VDD, "vmin_c3": 0.0, "tx_c3": 2.3e-9}
    del values[absent]
    with pytest.raises(RunError, match=absent):
        observation(values, "c3")


def test_other_case_is_not_read():
    values = {"vobs_c1": VDD, "vmax_c1": VDD, "vmin_c1": 0.0, "tx_c1": 2.3e-9}
    with pytest.raises(RunError, match="c2"):
        observation(values, "c2")


@pytest.mark.parametrize("measure", ["vobs", "vmax", "vmin", "tx"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_measurement(measure, bad):
    values = {"vobs_c0": VDD, "vmax_c0": VDD, "vmin_c0": 0.0, "tx_c0": 2.3e-9}
    values[f"{measure}_c0"] = bad
    with pytest.raises(RunError, match="c0"):
        observation(values, "c0")


def test_transition_without_crossing():
    seen = observation({"vobs_c0": VDD, "vmax_c0": VDD, "vmin_c0": 0.0}, "c0")
    expected = Expectation(VDD, 0, 1, RELATED, D0)
    assert criteria.pass_fail(seen, expected)
    with pytest.raises(RunError, match="50 %"):
        criteria.pushout(seen, expected)


# crossings in the expected direction

@pytest.mark.parametrize("new", [0, 1])
def test_glitch_before_the_transition_fails_pushout(new):
    # the output crosses 50 % early, comes back, then makes its real transition:
    # the first crossing alone would read as a fast capture
    expected = Expectation(VDD, 1 - new, new, RELATED, D0)
    glitch = RELATED + 0.3 * D0
    real = RELATED + 1.05 * D0
    seen = Observation(new * VDD, VDD, 0.0, glitch, real)
    assert seen.recrossed
    assert criteria.pass_fail(seen, expected)
    assert criteria.pushout(seen, expected) is False

    # the same delay crossed once passes
    clean = Observation(new * VDD, VDD, 0.0, real, real)
    assert not clean.recrossed
    assert criteria.pushout(clean, expected) is True


def test_last_crossing_just_past_the_first():
    first = RELATED + D0
    assert not Observation(VDD, VDD, 0.0, first, first + 0.9 * criteria.SAME_CROSSING).recrossed
    assert Observation(VDD, VDD, 0.0, first, first + 1.1 * criteria.SAME_CROSSING).recrossed


@pytest.mark.parametrize("values, reason", [
    ({"vobs_c0": VDD, "vmax_c0": VDD, "vmin_c0": 0.0, "tx_c0": 2.3e-9}, "last crossing"),
    ({"vobs_c0": VDD, "vmax_c0": VDD, "vmin_c0": 0.0, "tx_c0": 2.3e-9, "tl_c0": 2.2e-9}, "last crossing"),
], ids=["no last crossing", "last before first"])
def test_garbled_crossings(values, reason):
    with pytest.raises(RunError, match=reason):
        observation(values, "c0")


# the stored state before the edges

@pytest.mark.parametrize("old", [0, 1])
def test_start_band(old):
    expected = Expectation(VDD, old, 1 - old, RELATED, D0)
    rail = old * VDD
    inward = 1 if old == 0 else -1
    inside = Observation(1.0, VDD, 0.0, None, None, rail + inward * (0.10 * VDD - HAIR))
    outside = Observation(1.0, VDD, 0.0, None, None, rail + inward * (0.10 * VDD + HAIR))
    criteria.check_start(inside, expected)
    with pytest.raises(RunError, match="stored state"):
        criteria.check_start(outside, expected)
    with pytest.raises(RunError, match="stored state"):
        criteria.judge(outside, expected)


def test_start_missing():
    expected = Expectation(VDD, 0, 1, RELATED, D0)
    with pytest.raises(RunError, match="before its edges"):
        criteria.judge(Observation(VDD, VDD, 0.0, None), expected)
