import types

import pytest

from covet.cells import lookup
from covet.constrain import Point, levels, stored_timeline, timeline
from covet.context import Context

NS = 1e-9
SLEWS = [0.01, 0.5, 1.5]
SCALE = 0.3 * NS
REFERENCE = 0.3 * NS

# dense around zero and around the full data ramps of 0.0167, 0.833 and 2.5 ns
OFFSETS = sorted({*(step / 2 for step in range(-12, 13)), 0.01, -0.01, 0.0167, -0.0167,
                  0.4, -0.4, 0.8333, -0.8333, 0.9, -0.9, 1.25, -1.25, 2.5, -2.5, 2.6, -2.6})

CASES = [(kind, edge, related, constrained)
         for kind in ("setup", "hold") for edge in ("rise", "fall")
         for related in SLEWS for constrained in SLEWS]


def stand_in():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 0.02, 0.05, 0.1, 0.3, 0.7, 1.5],
                         "index_2": [0.0005, 0.001, 0.003, 0.01, 0.03, 0.1, 0.2]}},
        vdd=1.8, netlist_kind="extracted",
        cell=lookup("dfxtp_1"),
    )
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def point(kind, edge, related, constrained):
    arc = lookup("dfxtp_1").constraints[0]
    return Point(arc, kind, edge, 0, 0, related * NS, constrained * NS)


def sources(params):
    p = params
    related = [0, p["ta"], p["ta"] + p["rf"], p["tb"], p["tb"] + p["rf"], p["tc"], p["tc"] + p["rc"]]
    constrained = [0, p["t1"] - p["rd"] / 2, p["t1"] + p["rd"] / 2, p["t2"] - p["rd"] / 2, p["t2"] + p["rd"] / 2]
    return related, constrained


def test_full_ramp_from_twenty_eighty_slew():
    assert stand_in().full_ramp(0.5 * NS) == pytest.approx(0.8333e-9, rel=1e-4)


@pytest.mark.parametrize("kind, edge, related_slew, constrained_slew", CASES)
def test_sources_increase(kind, edge, related_slew, constrained_slew):
    context = stand_in()
    bad = []
    for offset in OFFSETS:
        params, _, _ = timeline(context, point(kind, edge, related_slew, constrained_slew),
                                offset * NS, SCALE, REFERENCE)
        assert params["ta"] > 0
        for name, times in zip(("related", "constrained"), sources(params)):
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                bad.append(f"{name} at {offset:g} ns: {[f'{t / NS:.4f}' for t in times]}")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kind, edge, related_slew, constrained_slew", CASES)
def test_edge_times(kind, edge, related_slew, constrained_slew):
    context = stand_in()
    for offset in OFFSETS:
        params, window, expected = timeline(context, point(kind, edge, related_slew, constrained_slew),
                                            offset * NS, SCALE, REFERENCE)
        related = params["tc"] + params["rc"] / 2
        assert expected.related_time == pytest.approx(related, abs=1e-18)

        constrained = params["t1"] if kind == "setup" else params["t2"]
        sign = -1 if kind == "setup" else 1
        assert constrained == pytest.approx(related + sign * offset * NS, abs=1e-18)

        assert window["observe"] == pytest.approx(related + 4 * REFERENCE, abs=1e-18)
        assert window["stop"] > window["observe"] > window["start"]
        assert_end_after_last_corner(params, window, kind, stored=False)
        assert expected.reference_delay == REFERENCE


def assert_end_after_last_corner(params, window, kind, stored):
    # a whole number of steps after the last breakpoint, and a setup case's return edge after the end
    from covet.constrain import corners
    last = max(time for time in corners(params, kind, stored) if time < window["stop"])
    assert (window["stop"] - last) / window["step"] % 1.0 == pytest.approx(0.0, abs=1e-6) or \
        (window["stop"] - last) / window["step"] % 1.0 == pytest.approx(1.0, abs=1e-6)
    assert window["stop"] >= window["end"]
    assert window["stop"] - last <= max(window["step"], window["end"] - last + window["step"]) + 1e-18
    if kind == "setup":
        assert params["t2"] - params["rd"] / 2 > window["stop"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("related_slew", SLEWS)
@pytest.mark.parametrize("constrained_slew", SLEWS)
def test_hold_keeps_captured_value(edge, related_slew, constrained_slew):
    context = stand_in()
    for offset in OFFSETS:
        params, _, _ = timeline(context, point("hold", edge, related_slew, constrained_slew),
                                offset * NS, SCALE, REFERENCE)
        prep_end = params["t1"] + params["rd"] / 2
        assert params["t2"] - params["rd"] / 2 - prep_end >= 4 * SCALE - 1e-18
        if offset > 0:
            assert params["tc"] - prep_end >= 4 * SCALE - 1e-18


@pytest.mark.parametrize("kind, edge, related_slew, constrained_slew", CASES)
def test_data_waits_for_return_edge(kind, edge, related_slew, constrained_slew):
    # the return of the settling edge reopens a latch, so no data edge may start
    # until it has ended and a settling time has passed
    context = stand_in()
    for offset in OFFSETS:
        params, window, _ = timeline(context, point(kind, edge, related_slew, constrained_slew),
                                     offset * NS, SCALE, REFERENCE)
        returned = params["tb"] + params["rf"]
        for start in (params["t1"] - params["rd"] / 2, params["t2"] - params["rd"] / 2):
            assert start - returned >= 4 * SCALE - 1e-18, f"offset {offset} ns"
        assert params["tc"] - returned >= 4 * SCALE - 1e-18

        # the state is read once settled, before any data edge
        assert returned < window["settled"] <= min(params["t1"] - params["rd"] / 2, params["tc"]) + 1e-18


@pytest.mark.parametrize("kind, edge, data, old, new", [
    ("setup", "rise", (0, 1, 1), 0, 1),
    ("setup", "fall", (1, 0, 0), 1, 0),
    ("hold", "rise", (1, 0, 1), 1, 0),
    ("hold", "fall", (0, 1, 0), 0, 1),
])
def test_levels(kind, edge, data, old, new):
    assert levels(kind, edge) == (data, old, new)

    # the deck takes the same levels and the expectation the same old and new
    params, _, expected = timeline(stand_in(), point(kind, edge, 0.5, 0.5), 0.2 * NS, SCALE, REFERENCE)
    assert (params["d0"], params["d1"], params["d2"]) == data
    assert (expected.old, expected.new) == (old, new)


# cases from a stored state

@pytest.mark.parametrize("kind, edge, related_slew, constrained_slew", CASES)
def test_stored_case_is_the_relaxed_case_moved_up(kind, edge, related_slew, constrained_slew):
    # every edge after the stored moment keeps its distance from that moment, so every
    # net holds exactly as long as in the relaxed case at the time scale D0
    context = stand_in()
    for offset in OFFSETS:
        relaxed, relaxed_window, relaxed_expected = timeline(
            context, point(kind, edge, related_slew, constrained_slew), offset * NS, REFERENCE, REFERENCE)
        stored, window, expected = stored_timeline(
            context, point(kind, edge, related_slew, constrained_slew), offset * NS, REFERENCE)
        shift = relaxed_window["settled"] - relaxed_window["step"]
        for name in ("tc", "t1", "t2"):
            assert stored[name] == pytest.approx(relaxed[name] - shift, abs=1e-18)
        for name in ("r0", "r1", "rc", "rd", "d0", "d1", "d2"):
            assert stored[name] == relaxed[name]
        assert not {"ta", "tb", "rf"} & set(stored)

        assert expected.related_time == pytest.approx(relaxed_expected.related_time - shift, abs=1e-18)
        assert (expected.old, expected.new) == (relaxed_expected.old, relaxed_expected.new)
        assert window["observe"] - expected.related_time == pytest.approx(4 * REFERENCE, abs=1e-18)
        assert window["start"] == pytest.approx(stored["tc"], abs=1e-18)

        # the edges begin after the stored moment, and the output is read for its old value before them
        related_times = [0, stored["tc"], stored["tc"] + stored["rc"]]
        data_times = [0, stored["t1"] - stored["rd"] / 2, stored["t1"] + stored["rd"] / 2,
                      stored["t2"] - stored["rd"] / 2, stored["t2"] + stored["rd"] / 2]
        assert all(b > a for a, b in zip(related_times, related_times[1:]))
        assert all(b > a for a, b in zip(data_times, data_times[1:]))
        assert 0 < window["settled"] < min(stored["tc"], stored["t1"] - stored["rd"] / 2)
        assert window["stop"] > window["observe"]
        assert_end_after_last_corner(stored, window, kind, stored=True)


# the finer window

def test_refined_above_the_step_limit():
    from covet.judge import STEP_LIMIT, STEPS_PER_D0, refined
    assert not refined(STEP_LIMIT * STEPS_PER_D0 * 0.99, STEPS_PER_D0)
    assert refined(STEP_LIMIT * STEPS_PER_D0 * 1.01, STEPS_PER_D0)
