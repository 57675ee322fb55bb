import math
from dataclasses import dataclass

from .errors import RunError

PASS_FAIL_BAND = 0.10
PUSHOUT = 0.10

RULES = {
    "pass-fail": "output within 10 % of VDD of the correct rail at the observation time",
    "pushout": "passes pass-fail, and the output crosses 50 % once, in the expected direction, at most "
               "(1 + f) times the relaxed delay D0 of the same slew pair after the related edge, "
               "or where no output move is due, the output stays within f VDD of its rail until "
               "the observation time",
    "observation": "related edge (50 %) plus 4 D0",
}


@dataclass(frozen=True)
class Expectation:
    vdd: float
    old: int
    new: int
    related_time: float
    reference_delay: float

    @property
    def moves(self) -> bool:
        return self.old != self.new


@dataclass(frozen=True)
class Observation:
    final: float
    highest: float
    lowest: float
    crossing: float | None
    last: float | None = None
    initial: float | None = None

    @property
    def recrossed(self) -> bool:
        """The output crossed 50 % again after its first crossing in the expected direction."""
        return self.crossing is not None and self.last is not None and self.last - self.crossing > SAME_CROSSING


# two reports of the one crossing agree to the printed digits
SAME_CROSSING = 1e-15


def observation(values: dict, case: str) -> Observation:
    try:
        final = values[f"vobs_{case}"]
        highest = values[f"vmax_{case}"]
        lowest = values[f"vmin_{case}"]
    except KeyError as missing:
        raise RunError(f"case {case} lacks measurement {missing.args[0]}") from None
    crossing = values.get(f"tx_{case}")
    last = values.get(f"tl_{case}")
    initial = values.get(f"vset_{case}")
    for value in (final, highest, lowest, crossing, last, initial):
        if value is not None and not math.isfinite(value):
            raise RunError(f"case {case} has a non-finite measurement")
    if crossing is not None and (last is None or last < crossing - SAME_CROSSING):
        raise RunError(f"case {case} has a first crossing in the expected direction but no later last crossing")
    return Observation(final, highest, lowest, crossing, last, initial)


def pass_fail(seen: Observation, expected: Expectation) -> bool:
    rail = expected.new * expected.vdd
    return abs(seen.final - rail) <= PASS_FAIL_BAND * expected.vdd


def delay(seen: Observation, expected: Expectation) -> float | None:
    if seen.crossing is None:
        return None
    return seen.crossing - expected.related_time


def pushout(seen: Observation, expected: Expectation, fraction: float = PUSHOUT) -> bool:
    if not pass_fail(seen, expected):
        return False

    if not expected.moves:
        rail = expected.new * expected.vdd
        excursion = max(abs(seen.highest - rail), abs(seen.lowest - rail))
        return excursion <= fraction * expected.vdd

    measured = delay(seen, expected)
    if measured is None:
        raise RunError("the output passed pass-fail but never crossed 50 % where a transition was due")
    if seen.recrossed:
        return False
    return measured <= (1.0 + fraction) * expected.reference_delay


def check_start(seen: Observation, expected: Expectation) -> None:
    """A case whose output does not hold its old value before the data and related edges
    stored no state, and judges nothing."""
    if seen.initial is None:
        raise RunError("the case has no output value from before its edges")
    if abs(seen.initial - expected.old * expected.vdd) > PASS_FAIL_BAND * expected.vdd:
        raise RunError(f"the output held {seen.initial:.4g} V before the edges, not its old value "
                       f"{expected.old * expected.vdd:g} V, so the stored state was not set")


def judge(seen: Observation, expected: Expectation, fraction: float = PUSHOUT) -> dict:
    check_start(seen, expected)
    return {"pass-fail": pass_fail(seen, expected), "pushout": pushout(seen, expected, fraction)}
