import json
from pathlib import Path

import pytest

from covet import judge as judge_module
from covet import criteria, pulse
from covet.cells import lookup
from covet.errors import RunError

CASES = Path(__file__).parent / "cases" / "pulse"
HEADER = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0}
GRIDS = {"constraint": {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]},
         "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.16]}}


class Context:
    """The parts of a context that pulse timelines read."""

    cell = lookup("dfxtp_1")
    header = HEADER
    grids = GRIDS
    vdd = 1.8

    def full_ramp(self, slew):
        return slew / 0.6


def point(level, edge, row=0):
    context = Context()
    return pulse.PulsePoint(context, pulse.clock_arc(context.cell, "CLK"), level, edge, row,
                            GRIDS["constraint"]["index_1"][row] * 1e-9)


# timeline

@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_timeline_order(level, edge):
    chosen = point(level, edge, row=1)
    params, window, expected = pulse.timeline(chosen, 0.9e-9, 0.3e-9, 0.3e-9)
    ramp = 0.5e-9 / 0.6
    assert params["rc"] == pytest.approx(ramp)
    assert params["td"] - params["tc"] == pytest.approx(0.9e-9)
    corners = [params["ta"], params["ta"] + params["rf"], params["tb"], params["tb"] + params["rf"],
               params["tc"], params["tc"] + params["rc"], params["td"], params["td"] + params["rc"]]
    assert all(later > earlier for earlier, later in zip(corners, corners[1:]))

    # the data settles before the pulse and after the settling edge's return
    assert params["tb"] + params["rf"] <= params["t1"] - params["rd"] / 2 or level == "low"
    assert params["t1"] + params["rd"] / 2 + 4 * 0.3e-9 == pytest.approx(params["tc"])
    assert window["settled"] < params["t1"] - params["rd"] / 2 + 1e-18

    capture = params["tc"] if level == "high" else params["td"]
    assert expected.related_time == pytest.approx(capture + ramp / 2)
    assert window["observe"] == pytest.approx(params["td"] + ramp / 2 + 4 * 0.3e-9)
    assert (expected.old, expected.new) == ((0, 1) if edge == "rise" else (1, 0))
    assert (params["d0"], params["d1"]) == (expected.old, expected.new)
    levels = [params[f"c{index}"] for index in range(5)]
    assert levels == ([0, 1, 0, 1, 0] if level == "high" else [0, 1, 1, 0, 1])

    # the end lies a whole number of steps after the last breakpoint
    assert window["stop"] >= window["end"]
    gaps = (window["stop"] - params["td"] - params["rc"]) / window["step"]
    assert gaps == pytest.approx(round(gaps), abs=1e-6)


def test_timeline_floor():
    chosen = point("high", "rise", row=2)
    assert chosen.floor == pytest.approx(1.5e-9 / 0.6 + 0.5e-12)
    pulse.timeline(chosen, chosen.floor, 0.3e-9, 0.3e-9)
    with pytest.raises(RunError, match="below its floor"):
        pulse.timeline(chosen, chosen.floor - 0.01e-12, 0.3e-9, 0.3e-9)


def test_timeline_refined_at_a_long_step():
    chosen = point("low", "fall")
    params, window, _ = pulse.timeline(chosen, 5e-9, 7.5e-9, 7.5e-9)
    assert judge_module.refined(7.5e-9, judge_module.STEPS_PER_D0)
    assert params["wa"] < params["tc"]
    assert params["wa"] + judge_module.GRID_POINTS * params["wh"] > params["td"] + params["rc"]
    params, _, _ = pulse.timeline(chosen, 0.2e-9, 0.3e-9, 0.3e-9)
    assert "wa" not in params


def test_table_points():
    points = pulse.table_points(Context())
    assert len(points) == 12
    assert len({chosen.key for chosen in points}) == 12
    assert {chosen.pin for chosen in points} == {"CLK"}
    assert sorted({chosen.slew for chosen in points}) == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])


def test_clock_arc_needs_a_rising_capture():
    cell = lookup("dfxtp_1")
    with pytest.raises(RunError, match="no setup arc"):
        pulse.clock_arc(cell, "D")


# searches against a boundary model

class Judge:
    """Judges widths against fixed boundaries: Q is wrong below PASS_FAIL, late
    below PUSHOUT, and the relaxed delay is REFERENCE."""

    PASS_FAIL = 91.3e-12
    PUSHOUT = 97.8e-12
    REFERENCE = 0.3e-9

    def __init__(self, floor_passes=False, wide_fails=False):
        self.fraction = criteria.PUSHOUT
        self.transients = 0
        self.floor_passes = floor_passes
        self.wide_fails = wide_fails

    def outcome(self, chosen, width):
        expected = criteria.Expectation(1.8, 0, 1, 1e-9, self.REFERENCE)
        wrong = width < self.PASS_FAIL and not (self.floor_passes and width == chosen.floor)
        if self.wide_fails and width > 2 * self.PUSHOUT:
            wrong = True
        if wrong:
            return criteria.Observation(0.0, 0.1, 0.0, None, None, 0.0), expected, None
        late = width < self.PUSHOUT and not (self.floor_passes and width == chosen.floor)
        crossing = 1e-9 + self.REFERENCE * (1.3 if late else 1.0)
        return criteria.Observation(1.8, 1.8, 0.0, crossing, crossing, 0.0), expected, None

    def simulate(self, requests):
        self.transients += len(requests)
        return [self.outcome(chosen, width) for chosen, width, *_ in requests]

    def simulation(self, requests):
        yield []
        return self.simulate(requests)


def searched(judge):
    chosen = point("high", "rise")
    chosen.reference = Judge.REFERENCE
    pulse.open_searches(judge, [chosen])
    pulse.lockstep([pulse.part(judge, [chosen])], pool=None)
    return chosen


def test_search_closes_on_the_passing_side():
    chosen = searched(Judge())
    for criterion, boundary in (("pass-fail", Judge.PASS_FAIL), ("pushout", Judge.PUSHOUT)):
        value = chosen.value(criterion)
        assert boundary <= value <= boundary + 0.5e-12


def test_floor_that_passes_is_the_value():
    chosen = searched(Judge(floor_passes=True))
    assert chosen.value("pass-fail") == chosen.floor
    assert chosen.value("pushout") == chosen.floor
    assert chosen.searches == {}


def test_floor_that_passes_below_a_failure_is_refused():
    chosen = point("high", "rise")
    chosen.reference = Judge.REFERENCE
    with pytest.raises(RunError, match="the floor passes and a wider pulse"):
        pulse.open_searches(Judge(floor_passes=True, wide_fails=True), [chosen])


def test_first_pass_end_that_fails_widens():
    class Slow(Judge):
        PASS_FAIL = 700e-12
        PUSHOUT = 750e-12

    chosen = searched(Slow())
    assert 700e-12 <= chosen.value("pass-fail") <= 700.5e-12
    assert chosen.searches["pass-fail"].widened >= 1


# results rows

def rows():
    made = []
    for level, table in pulse.TABLES.items():
        for edge in ("rise", "fall"):
            for slew in ("0.01", "0.5", "1.5"):
                made.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": table,
                             "level": level, "output_edge": edge, "clock_level": "", "related_slew_ns": slew, "floor_ns": "0.017",
                             "pass_fail_ns": "0.09", "pushout_ns": "0.1", "reference_delay_ns": "0.3",
                             "transients_pass_fail": "10", "transients_pushout": "10"})
    return made


def test_result_points():
    points = pulse.result_points(Context(), rows())
    assert len(points) == 12
    assert points[0].values == {"pass-fail": pytest.approx(0.09e-9), "pushout": pytest.approx(0.1e-9)}
    assert points[1].row == 1 and points[1].slew == pytest.approx(0.5e-9)


@pytest.mark.parametrize("field, value, message", [
    ("level", "middle", "is not one of"),
    ("output_edge", "up", "is not one of"),
    ("pin", "D", "is not one of"),
    ("pushout_ns", "abc", "unreadable"),
    ("related_slew_ns", "0.2", "off the grid"),
])
def test_result_points_refuse_garbled_rows(field, value, message):
    made = rows()
    made[4][field] = value
    with pytest.raises(RunError, match=message):
        pulse.result_points(Context(), made)


# recorded cases

def recorded():
    return sorted(CASES.glob("*.json"))


def test_recorded_cases_exist():
    assert {path.stem for path in recorded()} == {f"{level}_{name}" for level in pulse.TABLES
                                                  for name in ("wide", "pushed_out", "short")}


@pytest.mark.parametrize("path", recorded(), ids=lambda path: path.stem)
def test_recorded_case(path):
    record = json.loads(path.read_text())
    expected = criteria.Expectation(**record["expected"])
    values = {f"{name}_c0": value for name, value in record["values"].items()}
    seen = criteria.observation(values, "c0")
    assert criteria.judge(seen, expected, criteria.PUSHOUT) == record["verdict"], record["story"]
