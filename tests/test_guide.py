import math

import pytest

from covet import guide

PS = 1e-12
D0 = 272 * PS
LIMIT = 1.1 * D0
DECAY = 27 * PS
PUSHOUT = 73.0 * PS
BOUNDARY = 41.2 * PS
TAU = 0.15 * D0


def exponential(x):
    """Excess delay decaying exponentially away from the pushout boundary."""
    return D0 + (LIMIT - D0) * math.exp(-(x - PUSHOUT) / DECAY)


def metastable(x):
    return 450 * PS - TAU * math.log((x - BOUNDARY) / PS)


def metastable_at(excess):
    """Offset at which metastable() exceeds D0 by excess."""
    return BOUNDARY + PS * math.exp((450 * PS - D0 - excess) / TAU)


# pushout

def test_interpolation_spans_both_scales():
    # a hand calculation of the two interpolations between 60 and 90 ps
    (x0, d0), (x1, d1) = [(x, exponential(x)) for x in (60 * PS, 90 * PS)]
    linear = x0 + (LIMIT - d0) * (x1 - x0) / (d1 - d0)
    logarithmic = x0 + (math.log(LIMIT - D0) - math.log(d0 - D0)) * (x1 - x0) \
        / (math.log(d1 - D0) - math.log(d0 - D0))
    assert logarithmic == pytest.approx(PUSHOUT, abs=1e-16)
    assert linear > PUSHOUT + 3 * PS
    spread = 0.05 * min(logarithmic - x0, x1 - linear)

    low, high = guide.pushout_probes([(x0, d0), (x1, d1)], LIMIT, D0, 0.0, 200 * PS)
    assert low == pytest.approx(logarithmic - spread, abs=1e-16)
    assert high == pytest.approx(linear + spread, abs=1e-16)


def test_close_samples_give_a_closing_pair():
    samples = [(x, exponential(x)) for x in (72.5 * PS, 73.5 * PS)]
    low, high = guide.pushout_probes(samples, LIMIT, D0, 72.5 * PS, 73.5 * PS)
    assert low < PUSHOUT < high
    assert high - low == pytest.approx(2 * guide.STRADDLE)


def test_extrapolated_from_two_passing_samples():
    samples = [(x, exponential(x)) for x in (80 * PS, 95 * PS)]
    low, high = guide.pushout_probes(samples, LIMIT, D0, 0.0, 80 * PS)
    assert low < PUSHOUT < high
    assert high - low == pytest.approx(2 * guide.EXTRAPOLATED * (80 * PS - PUSHOUT), rel=1e-6)


@pytest.mark.parametrize("share, used", [(guide.MEASURABLE * 0.99, False), (guide.MEASURABLE * 1.01, True)])
def test_measurable_excess_limit(share, used):
    # one sample just below or above the share of the allowed excess that is measurable
    x = 100 * PS
    samples = [(x, D0 + share * (LIMIT - D0))]
    probes = guide.pushout_probes(samples, LIMIT, D0, 0.0, x)
    assert (probes is not None) is used


def test_pushout_needs_a_passing_sample():
    assert guide.pushout_probes([], LIMIT, D0, 0.0, 100 * PS) is None
    assert guide.pushout_probes([(50 * PS, 400 * PS)], LIMIT, D0, 0.0, 100 * PS) is None


@pytest.mark.parametrize("samples", [
    [(60 * PS, exponential(90 * PS)), (90 * PS, exponential(60 * PS))],
    [(80 * PS, exponential(95 * PS)), (95 * PS, exponential(80 * PS))],
], ids=["interpolation", "extrapolation"])
def test_delay_falling_with_offset_is_refused(samples):
    assert guide.pushout_probes(samples, LIMIT, D0, 0.0, 200 * PS) is None


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_sample_is_refused(bad):
    samples = [(60 * PS, exponential(60 * PS)), (90 * PS, bad)]
    assert guide.pushout_probes(samples, LIMIT, D0, 0.0, 200 * PS) is None


def test_probes_stay_inside_the_bracket():
    samples = [(x, exponential(x)) for x in (60 * PS, 90 * PS)]
    low, high = guide.pushout_probes(samples, LIMIT, D0, 0.0, 200 * PS)
    assert guide.pushout_probes(samples, LIMIT, D0, 60 * PS, (low + high) / 2) == [low]
    assert guide.pushout_probes(samples, LIMIT, D0, (low + high) / 2, 90 * PS) == [high]
    # a probe within a quarter of the resolution of an end is dropped
    assert guide.pushout_probes(samples, LIMIT, D0, 60 * PS, low + 0.1 * PS) is None


# pass-fail

def boundary_for(x1, x2, d1, d2, share):
    """b of d = c - tau ln(x - b) through two samples, tau = share D0, by hand."""
    ratio = math.exp((d1 - d2) / (share * D0))
    return (ratio * x1 - x2) / (ratio - 1)


def test_two_metastable_samples_bracket_the_boundary():
    # tau of the curve lies between the assumed shares, so the two probes straddle b
    x1, x2 = metastable_at(0.6 * D0), metastable_at(0.4 * D0)
    samples = [(x1, metastable(x1)), (x2, metastable(x2)), (90 * PS, exponential(90 * PS))]
    low, high = guide.pass_fail_probes(samples, LIMIT, D0, 30 * PS, x1)
    assert low < BOUNDARY < high
    shares = sorted(guide.METASTABLE_TAU)
    assert low == pytest.approx(boundary_for(x1, x2, metastable(x1), metastable(x2), shares[-1]), abs=1e-16)
    assert high == pytest.approx(boundary_for(x1, x2, metastable(x1), metastable(x2), shares[0]), abs=1e-16)


@pytest.mark.parametrize("scale, steered", [(0.99, False), (1.01, True)])
def test_metastable_reach_limit(scale, steered):
    # a delay that grows too little toward b puts the far estimate just past or within
    # METASTABLE_REACH times the spacing of the samples
    share = max(guide.METASTABLE_TAU)
    x1, x2 = 50 * PS, 51 * PS
    d2 = D0 * (1 + 2 * guide.METASTABLE_EXCESS)
    d1 = d2 + scale * share * D0 * math.log(1 + 1 / guide.METASTABLE_REACH)
    probes = guide.pass_fail_probes([(x1, d1), (x2, d2)], LIMIT, D0, 0.0, x1)
    assert (probes is not None) is steered


def test_closing_pair_near_the_boundary():
    x1, x2 = BOUNDARY + 0.2 * PS, BOUNDARY + 0.5 * PS
    samples = [(x1, metastable(x1)), (x2, metastable(x2))]
    estimates = [boundary_for(x1, x2, metastable(x1), metastable(x2), share) for share in guide.METASTABLE_TAU]
    assert max(estimates) - min(estimates) < 2 * guide.STRADDLE
    centre = sum(estimates) / 2

    # the upper probe of the pair would lie within a quarter of the resolution of the
    # passing end, so only the lower one is judged
    [low] = guide.pass_fail_probes(samples, LIMIT, D0, 30 * PS, x1)
    assert low == pytest.approx(centre - guide.STRADDLE, abs=1e-16)
    assert low < BOUNDARY
    assert guide.pass_fail_probes(samples, LIMIT, D0, 30 * PS, x1) == [low]


def test_pass_fail_needs_the_passing_end_among_the_samples():
    x1, x2 = BOUNDARY + 0.5 * PS, BOUNDARY + 1.5 * PS
    samples = [(x1, metastable(x1)), (x2, metastable(x2))]
    assert guide.pass_fail_probes(samples, LIMIT, D0, 30 * PS, x1 - 0.1 * PS) is None
    assert guide.pass_fail_probes([], LIMIT, D0, 30 * PS, x1) is None


@pytest.mark.parametrize("share, regime", [(guide.METASTABLE_EXCESS * 0.99, False),
                                            (guide.METASTABLE_EXCESS * 1.01, True)])
def test_metastable_regime_limit(share, regime):
    # the second sample just outside or inside the metastable regime
    x1, x2 = metastable_at(0.8 * D0), metastable_at(share * D0)
    samples = [(x1, metastable(x1)), (x2, metastable(x2))]
    probes = guide.pass_fail_probes(samples, LIMIT, D0, 30 * PS, x1)
    assert (probes is not None) is regime


def test_delay_rising_with_offset_is_refused():
    x1, x2 = metastable_at(0.6 * D0), metastable_at(0.4 * D0)
    samples = [(x1, metastable(x2)), (x2, metastable(x1))]
    assert guide.pass_fail_probes(samples, LIMIT, D0, 30 * PS, x1) is None


# pass-fail from the output at the observation time

def test_observed_interpolation_by_hand():
    # the output has left the old rail at the failing end and sits inside the band at
    # the passing end: the boundary is where the distance meets the band
    failing, passing = -4110 * PS, -4100 * PS
    distances = {failing: 0.48, passing: 0.0067}
    estimate = failing + (0.10 - 0.48) * (passing - failing) / (0.0067 - 0.48)
    low, high = guide.observed_probes(distances, 0.10, failing, passing)
    spread = guide.INTERPOLATED * (passing - failing)
    assert (low, high) == (pytest.approx(estimate - spread, abs=1e-16), pytest.approx(estimate + spread, abs=1e-16))


@pytest.mark.parametrize("far, steered", [(1.0 - guide.OBSERVED_MARGIN * 1.01, True),
                                          (1.0 - guide.OBSERVED_MARGIN * 0.99, False)])
def test_observed_margin_limit(far, steered):
    # a failing end whose output has hardly left the old rail steers nothing
    distances = {0.0: far, 10 * PS: 0.05}
    assert (guide.observed_probes(distances, 0.10, 0.0, 10 * PS) is not None) is steered


@pytest.mark.parametrize("distances", [{0.0: 0.5}, {10 * PS: 0.05}, {0.0: 0.05, 10 * PS: 0.02},
                                       {0.0: 0.5, 10 * PS: 0.2}],
                         ids=["no passing end", "no failing end", "failing end inside the band",
                              "passing end outside the band"])
def test_observed_refuses(distances):
    assert guide.observed_probes(distances, 0.10, 0.0, 10 * PS) is None
