import types

import pytest

from covet import constrain, criteria, pulse
from covet.cells import lookup
from covet.context import Context
from covet.errors import RunError
from covet.judge import FINE_STEPS, GUESS_STEPS, reference_round

SLEWS = [0.01, 0.5, 1.5]
NS = 1e-9


def stand_in(cell="dfxtp_1", vdd=1.8):
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.2]}},
        vdd=vdd, netlist_kind="extracted", cell=lookup(cell))
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


class Relaxed:
    """Answers each relaxed case with a capture whose delay depends on the case's
    related slew and output edge alone, and counts the cases. delays[edge] is
    (delay at a sharp clock, growth with the clock slew)."""

    fraction = criteria.PUSHOUT

    def __init__(self, delays, settles_at=1e-9, fine_fails=False):
        self.delays = delays
        self.settles_at = settles_at
        self.fine_fails = fine_fails
        self.transients = 0
        self.requests = []

    def delay(self, point):
        edge = constrain.output_edge(point) if isinstance(point, constrain.Point) else point.edge
        base, growth = self.delays[edge]
        slew = point.related_slew if isinstance(point, constrain.Point) else point.slew
        return base + growth * slew

    def simulate(self, requests):
        outcomes = []
        for point, offset, scale, reference, steps in requests:
            self.requests.append((point, scale, steps))
            self.transients += 1
            edge = constrain.output_edge(point) if isinstance(point, constrain.Point) else point.edge
            new = 1 if edge == "rise" else 0
            expected = criteria.Expectation(1.8, 1 - new, new, 2 * NS, scale)
            delay = self.delay(point)
            if scale < self.settles_at or (self.fine_fails and steps == FINE_STEPS):
                seen = criteria.Observation(1.8 * (1 - new), 1.8, 0.0, None, None, 1.8 * (1 - new))
            else:
                crossing = 2 * NS + delay
                seen = criteria.Observation(1.8 * new, 1.8, 0.0, crossing, crossing, 1.8 * (1 - new))
            outcomes.append((seen, expected, None))
        return outcomes


DELAYS = {"rise": (0.30 * NS, 0.04), "fall": (0.34 * NS, 0.05)}


def every_point(context):
    return [*constrain.table_points(context), *pulse.table_points(context)]


def test_one_relaxed_case_per_slew_and_edge():
    context = stand_in()
    points = every_point(context)
    judge = Relaxed(DELAYS)
    rounds, runs = reference_round(judge, points)
    assert rounds == 2
    assert runs == {id(context): 12}
    assert [steps for *_, steps in judge.requests] == [GUESS_STEPS] * 6 + [FINE_STEPS] * 6

    # every representative is a setup capture at the fastest data slew
    for representative, *_ in judge.requests:
        assert representative.kind == "setup"
        assert representative.constrained_slew == pytest.approx(SLEWS[0] * NS)

    for point in points:
        assert point.reference == pytest.approx(judge.delay(point))


def test_hold_shares_the_setup_case_of_its_output_edge():
    context = stand_in()
    arc = context.cell.constraints[0]
    hold = constrain.Point(arc, "hold", "rise", 2, 1, 1.5 * NS, 0.5 * NS, context=context)
    setup = constrain.Point(arc, "setup", "fall", 2, 2, 1.5 * NS, 1.5 * NS, context=context)
    other = constrain.Point(arc, "setup", "rise", 2, 2, 1.5 * NS, 1.5 * NS, context=context)
    assert constrain.output_edge(hold) == "fall"
    assert hold.reference_case()[0] == setup.reference_case()[0]
    assert hold.reference_case()[0] != other.reference_case()[0]


def test_clock_pulse_shares_and_clear_pulse_does_not():
    context = stand_in("dfrtp_4")
    widths = pulse.table_points(context)
    clock = next(p for p in widths if not p.cleared and p.edge == "rise" and p.row == 1)
    clear = [p for p in widths if p.cleared]
    capture = next(p for p in constrain.table_points(context)
                   if p.arc.pin == "D" and p.kind == "setup" and p.edge == "rise" and p.row == 1)
    assert clock.reference_case()[0] == capture.reference_case()[0]
    assert len({p.reference_case()[0] for p in clear}) == len(clear)
    assert all(p.reference_case()[1] is p for p in clear)


def test_removal_takes_the_recovery_capture():
    context = stand_in("dfrtp_4")
    points = constrain.table_points(context)
    removal = next(p for p in points if p.kind == "hold" and p.arc.clear and p.row == 2)
    recovery = next(p for p in points if p.kind == "setup" and p.arc.clear and p.row == 2 and p.column == 2)
    assert removal.reference_case()[0] == recovery.reference_case()[0]
    assert constrain.output_edge(removal) == "rise"


def test_enable_groups_follow_the_old_value():
    context = stand_in("edfxtp_1")
    points = [p for p in constrain.table_points(context) if p.arc.opposite and p.row == 0]
    keys = {p.polarity: set() for p in points}
    for p in points:
        keys[p.polarity].add(p.reference_case()[0])
    assert len(keys[0]) == len(keys[1]) == 1
    assert keys[0] != keys[1]


def test_time_scale_doubles_for_every_group_together():
    context = stand_in(vdd=0.9)
    points = every_point(context)
    judge = Relaxed(DELAYS, settles_at=4 * NS)
    rounds, runs = reference_round(judge, points)
    assert rounds == 4
    assert runs == {id(context): 24}
    assert sorted({scale for _, scale, _ in judge.requests}) == pytest.approx([1 * NS, 2 * NS, 4 * NS])
    # the fine step runs at the time scale found
    assert [scale for _, scale, steps in judge.requests if steps == FINE_STEPS] == pytest.approx([4 * NS] * 6)


def test_fine_step_that_does_not_settle_fails():
    with pytest.raises(RunError, match="fine step"):
        reference_round(Relaxed(DELAYS, fine_fails=True), every_point(stand_in()))


def test_relaxed_case_that_never_settles_fails():
    judge = Relaxed(DELAYS, settles_at=1e-3)
    with pytest.raises(RunError, match="never settled"):
        reference_round(judge, every_point(stand_in()))


def test_scan_enable_groups_keep_the_selected_levels_apart():
    context = stand_in("sdfxtp_1")
    points = [p for p in constrain.table_points(context) if p.arc.select and p.row == 0]
    groups = {}
    for p in points:
        key, representative = p.reference_case()
        assert constrain.output_edge(representative) == constrain.output_edge(p)
        assert representative.polarity == p.polarity
        groups.setdefault(key, set()).add(p.polarity)
    # each output edge at each level of D, so four groups, none mixing the levels
    assert len(groups) == 4 and all(len(levels) == 1 for levels in groups.values())
