import types

import pytest

from covet import constrain, pulse, sheet
from covet.cells import lookup
from covet.context import Context
from covet.errors import RunError, UsageError

NS = 1e-9
SLEWS = [0.01, 0.5, 1.5]
CELL = lookup("dfrtp_4")
DATA, RESET = CELL.constraints


def stand_in():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.5]}},
        vdd=1.8, netlist_kind="extracted", cell=CELL,
    )
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def point(arc, kind, edge="rise"):
    return constrain.Point(arc, kind, edge, 1, 2, 0.5 * NS, 1.5 * NS, context=stand_in())


# recovery and removal

def test_release_levels():
    assert constrain.point_levels(point(RESET, "setup")) == ((0, 1, 1), 0, 1)
    assert constrain.point_levels(point(RESET, "hold")) == ((0, 0, 1), 0, 0)
    assert constrain.point_levels(point(DATA, "setup", "fall")) == constrain.levels("setup", "fall")


def test_removal_takes_its_reference_from_recovery():
    removal = point(RESET, "hold")
    twin = constrain.reference_twin(removal)
    assert twin is not removal
    assert (twin.kind, twin.arc, twin.related_slew, twin.constrained_slew) == ("setup", RESET, 0.5 * NS, 1.5 * NS)
    for moving in (point(RESET, "setup"), point(DATA, "hold"), point(DATA, "setup", "fall")):
        assert constrain.reference_twin(moving) is moving


@pytest.mark.parametrize("offset", [-0.4 * NS, 0.0, 0.3 * NS, 2.0 * NS])
def test_release_timelines(offset):
    recovery, _, expected = constrain.timeline(stand_in(), point(RESET, "setup"), offset, 0.3 * NS, 0.3 * NS)
    related = recovery["tc"] + recovery["rc"] / 2
    assert related - recovery["t1"] == pytest.approx(offset)
    assert (recovery["d0"], recovery["d1"], recovery["d2"]) == (0, 1, 1)
    assert (expected.old, expected.new) == (0, 1)

    removal, _, expected = constrain.timeline(stand_in(), point(RESET, "hold"), offset, 0.3 * NS, 0.3 * NS)
    related = removal["tc"] + removal["rc"] / 2
    assert removal["t2"] - related == pytest.approx(offset)
    assert (removal["d0"], removal["d1"], removal["d2"]) == (0, 0, 1)
    assert not expected.moves


def test_release_brackets_start_after_the_clock():
    for kind in ("setup", "hold"):
        chosen = point(RESET, kind)
        chosen.reference = 0.3 * NS
        constrain.open_searches(chosen)
        for search in chosen.searches.values():
            assert search.failing == 0.0 and search.passing > 0.0
    held = point(DATA, "hold")
    held.reference = 0.3 * NS
    constrain.open_searches(held)
    assert held.searches["pushout"].passing == 0.0


def test_table_points_follow_the_arc_edges():
    context = stand_in()
    points = constrain.table_points(context)
    assert len(points) == 2 * 2 * 9 + 2 * 1 * 9
    assert {point.arc.timing_types[point.kind] for point in points if point.arc is RESET} == {
        "recovery_rising", "removal_rising"}
    assert {point.edge for point in points if point.arc is RESET} == {"rise"}
    assert len({point.key for point in points}) == len(points)


def test_keys_of_release_edges():
    constrain.check_keys(CELL, ["RESET_B/recovery_rising/rise_constraint/0/0", "D/hold_rising/fall_constraint/2/2"])
    with pytest.raises(UsageError, match="unknown table point"):
        constrain.check_keys(CELL, ["RESET_B/removal_rising/fall_constraint/0/0"])


def rows(extra=()):
    made = []
    for arc in CELL.constraints:
        for timing_type in arc.timing_types.values():
            for edge in (*arc.edges, *(extra if arc is RESET else ())):
                for i, related in enumerate(SLEWS):
                    for j, constrained in enumerate(SLEWS):
                        value = 0.1 * i + 0.01 * j + (0.5 if arc is RESET else 0.0)
                        made.append({"pin": arc.pin, "related_pin": arc.related, "timing_type": timing_type,
                                     "table": f"{edge}_constraint", "related_slew_ns": str(related),
                                     "constrained_slew_ns": str(constrained), "pass_fail_ns": str(value),
                                     "pushout_ns": str(value + 0.005)})
    return made


def test_release_groups_carry_rise_constraint_alone():
    groups = sheet.constraint_groups(rows(), "pushout", 0.1, CELL.constraints, "here")
    release = {group["timing_type"]: group for group in groups["RESET_B"]}
    assert set(release) == {"recovery_rising", "removal_rising"}
    for group in release.values():
        assert "fall_constraint" not in group
        assert group["rise_constraint"][2][1] == pytest.approx(0.2 + 0.01 + 0.5 + 0.005)
    assert {"rise_constraint", "fall_constraint"} <= set(groups["D"][0])


def test_release_fall_rows_are_refused():
    stray = rows(("fall",))
    with pytest.raises(RunError, match="which its arc lacks"):
        sheet.constraint_groups(stray, "pushout", 0.1, CELL.constraints, "here")


# the clear pin's pulse width

def test_clear_pulse_points():
    points = pulse.table_points(stand_in())
    cleared = [chosen for chosen in points if chosen.cleared]
    assert len(points) == 12 + 2 * 3
    assert {(chosen.pin, chosen.level, chosen.edge, chosen.clock) for chosen in cleared} == {
        ("RESET_B", "low", "fall", "high"), ("RESET_B", "low", "fall", "low")}
    assert {chosen.key for chosen in cleared} == {f"RESET_B/min_pulse_width/fall_constraint/{row}/fall/clock_{clock}"
                                                  for row in range(3) for clock in ("high", "low")}
    assert {chosen.clock for chosen in points if not chosen.cleared} == {None}


def test_clear_pulse_header_line():
    [line] = pulse.clear_lines(CELL)
    assert line.startswith("clear pulse: CLK captures a 1") and "RESET_B" in line
    assert pulse.clear_lines(lookup("dfxtp_1")) == []


@pytest.mark.parametrize("clock, level", [("high", 1), ("low", 0)])
def test_clear_pulse_timeline(clock, level):
    chosen = next(chosen for chosen in pulse.table_points(stand_in())
                  if chosen.cleared and chosen.row == 1 and chosen.clock == clock)
    params, window, expected = pulse.timeline(chosen, 1.2 * NS, 0.3 * NS, 0.3 * NS)
    assert [params[f"c{index}"] for index in range(5)] == [1, 1, 1, 0, 1]
    times = [params["ta"], params["ta"] + params["rf"], params["tb"], params["tb"] + params["rf"],
             params["tc"], params["tc"] + params["rc"], params["td"], params["td"] + params["rc"]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    # the clock captures a 1, holds its level for the pulse, and the output must then fall
    assert (params["d0"], params["d1"], params["d2"]) == (0, 1, level)
    clock_edges = [params["t1"] - params["rd"] / 2, params["t1"] + params["rd"] / 2,
                   params["t2"] - params["rd"] / 2, params["t2"] + params["rd"] / 2, params["tc"]]
    assert all(later > earlier for earlier, later in zip(clock_edges, clock_edges[1:]))
    assert params["t2"] - params["t1"] == pytest.approx(4 * 0.3 * NS)
    assert params["tc"] - params["t2"] > 4 * 0.3 * NS
    assert (expected.old, expected.new) == (1, 0)
    assert expected.related_time == pytest.approx(params["tc"] + params["rc"] / 2)
    assert window["settled"] == pytest.approx(params["tc"])
    assert params["td"] - params["tc"] == pytest.approx(1.2 * NS)

    _, _, _, data = chosen.deck(False)
    assert (data["clock"], data["data"], data["returns"]) == ("RESET_B", "CLK", True)
    assert data["tied"] == {"D": "VPWR"}


def clear_rows(values, clock):
    made = []
    for row, (slew, value) in enumerate(zip(SLEWS, values)):
        made.append({"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
                     "table": "fall_constraint", "level": "low", "output_edge": "fall", "clock_level": clock,
                     "related_slew_ns": str(slew), "floor_ns": "0.017", "pass_fail_ns": str(value - 0.002),
                     "pushout_ns": str(value), "reference_delay_ns": "0.3",
                     "transients_pass_fail": "9", "transients_pushout": "9"})
    return made


UNCLOCKED = CELL.__class__(**{**CELL.__dict__, "clocks": ()})


def test_clear_pulse_group_takes_the_wider_clock_level():
    # each clock level is the wider at some slew
    rows = [*clear_rows([0.2, 0.9, 2.6], "high"), *clear_rows([0.3, 0.8, 2.7], "low")]
    [group] = sheet.pulse_groups(rows, "pushout", 0.1, UNCLOCKED, "here")["RESET_B"]
    assert group["fall_constraint"] == pytest.approx([0.3, 0.9, 2.7])
    assert "rise_constraint" not in group
    [group] = sheet.pulse_groups(rows[::-1], "pushout", 0.1, UNCLOCKED, "here")["RESET_B"]
    assert group["fall_constraint"] == pytest.approx([0.3, 0.9, 2.7])


def test_clear_pulse_group_refuses_bad_rows():
    with pytest.raises(RunError, match="output edge"):
        bad = [*clear_rows([0.2, 0.9, 2.6], "high"), *clear_rows([0.2, 0.9, 2.6], "low")]
        bad[0]["output_edge"] = "rise"
        sheet.pulse_groups(bad, "pushout", 0.1, UNCLOCKED, "here")
    with pytest.raises(RunError, match="lacks the low pulse of RESET_B at 0.01 ns with the output's fall and the clock low"):
        sheet.pulse_groups(clear_rows([0.2, 0.9, 2.6], "high"), "pushout", 0.1, UNCLOCKED, "here")
    for clock in ("", "middle"):
        with pytest.raises(RunError, match="clock level"):
            bad = [*clear_rows([0.2, 0.9, 2.6], "high"), *clear_rows([0.2, 0.9, 2.6], "low")]
            bad[4]["clock_level"] = clock
            sheet.pulse_groups(bad, "pushout", 0.1, UNCLOCKED, "here")
    with pytest.raises(RunError, match="repeated"):
        sheet.pulse_groups([*clear_rows([0.2, 0.9, 2.6], "high")] * 2, "pushout", 0.1, UNCLOCKED, "here")


def test_clear_pulse_keys():
    pulse.check_keys(CELL, ["RESET_B/min_pulse_width/fall_constraint/0/fall/clock_low",
                            "CLK/min_pulse_width/rise_constraint/0/rise"])
    for key in ("RESET_B/min_pulse_width/fall_constraint/0/fall", "RESET_B/min_pulse_width/fall_constraint/0/fall/clock_mid",
                "CLK/min_pulse_width/rise_constraint/0/rise/clock_low"):
        with pytest.raises(UsageError):
            pulse.check_keys(CELL, [key])


# recorded release cases

RELEASE = __import__("pathlib").Path(__file__).parent / "cases" / "recovery"


def recorded():
    return sorted(RELEASE.glob("*.json"))


def test_recorded_release_cases_exist():
    assert {path.stem for path in recorded()} == {f"{timing_type}_{name}" for timing_type in
                                                  ("recovery_rising", "removal_rising") for name in ("late", "early")}


@pytest.mark.parametrize("path", recorded(), ids=lambda path: path.stem)
def test_recorded_release_case(path):
    import json

    from covet import criteria

    record = json.loads(path.read_text())
    expected = criteria.Expectation(**record["expected"])
    values = {f"{name}_c0": value for name, value in record["values"].items()}
    seen = criteria.observation(values, "c0")
    assert criteria.judge(seen, expected, criteria.PUSHOUT) == record["verdict"], record["story"]
    if path.stem.startswith("removal"):
        # the output stays cleared, or rises where the release came too soon
        assert not expected.moves
        assert (seen.final < 0.1 * expected.vdd) == record["verdict"]["pass-fail"]
