import math

from .search import RESOLUTION

# an excess delay below this share of the allowed pushout is too far from the
# boundary to extrapolate from, because slow data edges bend the curve there
MEASURABLE = 0.25

# an output this close to the old rail at the observation time has not started to move
OBSERVED_MARGIN = 0.05

# A settled output is taken to lie at least this far from its rail, in units of VDD. The
# printed voltage carries 7 digits, so a smaller distance is mostly rounding, and its
# logarithm would pull every estimate toward the failing end.
SETTLED = 1e-4

# false position scales an end down by this for each further round it stays put
ILLINOIS = 0.5

# a probe this far inside an end closes the bracket when it judges the other way
CLOSING = 0.9 * RESOLUTION


def false_position(failing: float, above: float, passing: float, below: float, kept: dict) -> float:
    """Offset where a quantity that lies above zero at the failing end and at or
    below zero at the passing end meets zero, on the line through both ends. An end
    that has stayed put for a second round in a row or more has its value scaled
    down by ILLINOIS for each such round (the Illinois rule), so that the next
    estimate moves off it."""
    above *= ILLINOIS ** max(0, kept["failing"] - 1)
    below *= ILLINOIS ** max(0, kept["passing"] - 1)
    return failing + above * (passing - failing) / (above - below)


def placed(estimate: float, failing: float, passing: float):
    """The probe for an estimated boundary. An estimate within CLOSING of an end is
    moved to CLOSING inside it, so that the probe closes the bracket where the
    estimate is right. An estimate outside the bracket places nothing."""
    if not (math.isfinite(estimate) and failing <= estimate <= passing):
        return None
    if passing - estimate < CLOSING:
        probe = passing - CLOSING
    elif estimate - failing < CLOSING:
        probe = failing + CLOSING
    else:
        probe = estimate
    return [probe] if failing < probe < passing else None


def pushout_probes(samples: list, limit: float, relaxed: float, failing: float, passing: float, kept: dict):
    """Offset to judge next for the pushout boundary, where the delay meets limit,
    from (offset, delay) samples of cases that passed pass-fail and whose output
    moved once. Near the boundary the excess of the delay over relaxed grows
    roughly exponentially as the offset shrinks, so the boundary is placed on
    ln(delay - relaxed) by false position between the bracket ends. A failing end
    without a measurable delay (its output never crossed, or it failed pass-fail)
    lies where the excess has run away, so it places nothing. The boundary is then
    extrapolated on the same scale from the two lowest passing samples, where both
    carry a measurable excess, and left to the midpoint otherwise."""
    delays = dict(samples)
    allowed = limit - relaxed
    if not all(math.isfinite(x) and math.isfinite(d) for x, d in delays.items()):
        return None
    if passing not in delays or not relaxed < delays[passing] <= limit:
        return None

    def height(delay):
        return math.log((delay - relaxed) / allowed)

    if failing in delays:
        if not delays[failing] > limit:
            return None
        estimate = false_position(failing, height(delays[failing]), passing, height(delays[passing]), kept)
        return placed(estimate, failing, passing)

    passes = sorted((x, d) for x, d in delays.items() if x >= passing)
    if len(passes) < 2:
        return None
    (x0, d0), (x1, d1) = passes[:2]
    if not d0 > d1 >= relaxed + MEASURABLE * allowed:
        return None
    estimate = x0 - height(d0) * (x1 - x0) / (height(d1) - height(d0))
    return placed(estimate, failing, passing)


def observed_probes(distances: dict, band: float, failing: float, passing: float, kept: dict):
    """Offset to judge next for the pass-fail boundary from the output at the
    observation time, as distances from the correct rail in units of VDD at judged
    offsets. Where the capture is slow rather than metastable (at low VDD), the
    output at the observation time moves smoothly across the band, and the boundary
    is placed where the distance meets the band, by false position on its logarithm
    between the bracket ends. On the passing side the output settles exponentially,
    so the logarithm is close to a line there, where the distance itself bends
    flat and would hold every estimate by the passing end. A failing end whose
    output has not left the old rail tells nothing."""
    if failing not in distances or passing not in distances:
        return None
    far, near = distances[failing], distances[passing]
    if not (band < far < 1.0 - OBSERVED_MARGIN and near <= band):
        return None
    above, below = math.log(far / band), math.log(max(near, SETTLED) / band)
    return placed(false_position(failing, above, passing, below, kept), failing, passing)
