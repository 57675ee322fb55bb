import math

# half the spacing of a closing pair, just under half the 0.5 ps resolution
STRADDLE = 0.24e-12

# an interpolated boundary is taken to be good to this fraction of its distance
# from the nearer sample it came from, an extrapolated one to EXTRAPOLATED
INTERPOLATED = 0.05
EXTRAPOLATED = 0.25

# an excess delay below this share of the allowed pushout is too far from the
# boundary to extrapolate from, because slow data edges bend the curve there
MEASURABLE = 0.25

# decay length of the excess delay in units of the relaxed delay, used only
# while a single sample lies close enough to measure it
DECAY = 0.1

# Near the pass-fail boundary b the capture goes metastable and the delay runs
# away as -tau ln(x - b). A sample whose delay exceeds the relaxed one by
# METASTABLE_EXCESS of it is taken to be in that regime, and tau is taken to lie
# between the METASTABLE_TAU shares of the relaxed delay. A tau outside them costs
# probes, never accuracy, because the bracket decides the value.
METASTABLE_EXCESS = 0.3
METASTABLE_TAU = (0.1, 0.25)
METASTABLE_REACH = 4.0

# an output this close to the old rail at the observation time has not started to move
OBSERVED_MARGIN = 0.05


def straddle(estimate: float, spread: float) -> list:
    spread = max(spread, STRADDLE)
    return [estimate - spread, estimate + spread]


def _interpolate(x0, y0, x1, y1, target):
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def _inside(offsets, failing, passing):
    # a probe this close to an end of the bracket would hardly narrow it
    if not all(math.isfinite(x) for x in offsets):
        return None
    margin = 0.5 * STRADDLE
    inside = [x for x in offsets if failing + margin < x < passing - margin]
    return inside or None


def _measurable(samples, limit, relaxed):
    allowed = limit - relaxed
    return [(x, d) for x, d in sorted(samples) if relaxed + MEASURABLE * allowed <= d <= limit]


def pushout_probes(samples: list, limit: float, relaxed: float, failing: float, passing: float):
    """Offsets to judge next for the pushout boundary, where the delay meets limit,
    from (offset, delay) samples of cases whose output moved once. Near the
    boundary the excess of the delay over relaxed grows roughly exponentially as
    the offset shrinks, though with slow data edges it is closer to linear, so a
    boundary between two samples is taken to lie between the interpolations on
    both scales."""
    ordered = sorted(samples)
    above = [(x, d) for x, d in ordered if d > limit]
    measurable = _measurable(ordered, limit, relaxed)
    allowed = limit - relaxed

    if above and measurable:
        (x0, d0), (x1, d1) = above[-1], measurable[0]
        if not (x0 < x1 and d0 > d1):
            return None
        estimates = [_interpolate(x0, d0, x1, d1, limit),
                     _interpolate(x0, math.log(d0 - relaxed), x1, math.log(d1 - relaxed), math.log(allowed))]
        low, high = min(estimates), max(estimates)
        spread = INTERPOLATED * min(low - x0, x1 - high)
        if high - low + 2 * spread <= 2 * STRADDLE:
            return _inside(straddle(0.5 * (low + high), 0.0), failing, passing)
        return _inside([low - spread, high + spread], failing, passing)

    if len(measurable) >= 2:
        (x0, d0), (x1, d1) = measurable[0], measurable[1]
        if not d0 > d1:
            return None
        estimate = _interpolate(x0, math.log(d0 - relaxed), x1, math.log(d1 - relaxed), math.log(allowed))
        return _inside(straddle(estimate, EXTRAPOLATED * (x0 - estimate)), failing, passing)

    if len(measurable) == 1:
        (x0, d0), = measurable
        estimate = x0 - DECAY * relaxed * math.log(allowed / (d0 - relaxed))
        return _inside(straddle(estimate, 0.5 * (x0 - estimate)), failing, passing)
    return None


def observed_probes(distances: dict, band: float, failing: float, passing: float):
    """Offsets to judge next for the pass-fail boundary from the output at the
    observation time, as distances from the correct rail in units of VDD at
    judged offsets. Where the capture is slow rather than metastable (at low VDD),
    the output at the observation time moves smoothly across the band, and the
    boundary is interpolated between the bracket ends. A failing end whose output
    has not left the old rail tells nothing."""
    if failing not in distances or passing not in distances:
        return None
    far, near = distances[failing], distances[passing]
    if not (band < far < 1.0 - OBSERVED_MARGIN and near <= band):
        return None
    estimate = _interpolate(failing, far, passing, near, band)
    spread = INTERPOLATED * (passing - failing)
    if 2 * spread <= 2 * STRADDLE:
        return _inside(straddle(estimate, 0.0), failing, passing)
    return _inside([estimate - spread, estimate + spread], failing, passing)


def pass_fail_probes(samples: list, limit: float, relaxed: float, failing: float, passing: float):
    """Offsets to judge next for the pass-fail boundary, from (offset, delay)
    samples of cases whose output moved once, with the passing end among them.
    Close to the boundary the delay runs away as -tau ln(x - b), with tau a
    share of the relaxed delay in a known range, so two samples in that regime
    place b within a range, whose ends are probed."""
    lowest = sorted((x, d) for x, d in samples if x >= passing)
    if not lowest or lowest[0][0] != passing:
        return None
    regime = [(x, d) for x, d in lowest if d - relaxed >= METASTABLE_EXCESS * relaxed]
    if len(regime) < 2:
        return None
    (x1, d1), (x2, d2) = regime[0], regime[1]
    if not d1 > d2:
        return None

    # a larger tau places b farther below the samples
    points = []
    for tau in METASTABLE_TAU:
        ratio = math.exp((d1 - d2) / (tau * relaxed))
        points.append((ratio * x1 - x2) / (ratio - 1.0))
    low, high = min(points), max(points)
    # a delay that hardly grows toward the boundary is no metastable run-away, and
    # its fit lands far below the samples
    if not high < x1 or x1 - low > METASTABLE_REACH * (x2 - x1):
        return None
    if high - low <= 2 * STRADDLE:
        return _inside(straddle(0.5 * (low + high), 0.0), failing, passing)
    return _inside([low, high], failing, passing)
