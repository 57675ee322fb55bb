import math
from dataclasses import dataclass

from .errors import RunError

PASS_FAIL_BAND = 0.10
PUSHOUT = 0.10

RULES = {
    "pass-fail": "output within 10 % of VDD of the correct rail at the observation time",
    "pushout": "passes pass-fail, and the related-edge-to-output delay is at most (1 + f) times "
               "the relaxed delay D0 of the same slew pair, or where no output move is due, "
               "the output stays within f VDD of its rail until the observation time",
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


def observation(values: dict, case: str) -> Observation:
    try:
        final = values[f"vobs_{case}"]
        highest = values[f"vmax_{case}"]
        lowest = values[f"vmin_{case}"]
    except KeyError as missing:
        raise RunError(f"case {case} lacks measurement {missing.args[0]}") from None
    crossing = values.get(f"tx_{case}")
    for value in (final, highest, lowest, crossing):
        if value is not None and not math.isfinite(value):
            raise RunError(f"case {case} has a non-finite measurement")
    return Observation(final, highest, lowest, crossing)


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
    return measured <= (1.0 + fraction) * expected.reference_delay


def judge(seen: Observation, expected: Expectation, fraction: float = PUSHOUT) -> dict:
    return {"pass-fail": pass_fail(seen, expected), "pushout": pushout(seen, expected, fraction)}
