import types

import pytest

from covet import constrain, sheet
from covet.cells import lookup
from covet.context import Context
from covet.errors import RunError, UsageError

NS = 1e-9
SLEWS = [0.01, 0.5, 1.5]
CELL = lookup("edfxtp_1")
DATA, ENABLE = CELL.constraints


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


def point(kind, edge, polarity, arc=ENABLE):
    return constrain.Point(arc, kind, edge, 1, 2, 0.5 * NS, 1.5 * NS, context=stand_in(), polarity=polarity)


@pytest.mark.parametrize("kind, edge, pattern, moves", [
    ("setup", "rise", (0, 1, 1), True),
    ("setup", "fall", (1, 0, 0), False),
    ("hold", "rise", (1, 0, 1), False),
    ("hold", "fall", (0, 1, 0), True),
])
@pytest.mark.parametrize("polarity", [0, 1])
def test_enable_levels(kind, edge, pattern, moves, polarity):
    levels, old, new = constrain.point_levels(point(kind, edge, polarity))
    assert levels == pattern
    assert old == polarity
    assert new == (1 - polarity if moves else polarity)


def test_enable_timeline_settles_through_the_enabled_pin():
    for polarity in (0, 1):
        params, window, expected = constrain.timeline(stand_in(), point("setup", "rise", polarity),
                                                      0.2 * NS, 0.3 * NS, 0.3 * NS)
        assert (params["ds"], params["q0"], params["q1"]) == (1, polarity, 1 - polarity)
        # the switch lies after the settling edge returns and before the state is read
        assert params["tb"] + params["rf"] < params["tz"] < params["tz"] + params["rf"] < window["settled"]
        assert params["tz"] + params["rf"] < params["t1"] - params["rd"] / 2
        assert (expected.old, expected.new) == (polarity, 1 - polarity)

        stored, _, _ = constrain.stored_timeline(stand_in(), point("setup", "rise", polarity), 0.2 * NS, 0.3 * NS)
        assert "ds" not in stored and "tz" not in stored and "q0" not in stored
        assert stored["q1"] == 1 - polarity


def test_data_arc_has_no_settle_levels():
    params, _, expected = constrain.timeline(stand_in(), point("setup", "rise", None, DATA), 0.2 * NS,
                                             0.3 * NS, 0.3 * NS)
    assert "tz" not in params and (expected.old, expected.new) == (0, 1)


def test_no_move_enable_points_take_their_reference_from_a_capture():
    kept = point("setup", "fall", 1)
    twin = constrain.reference_twin(kept)
    assert (twin.kind, twin.edge, twin.polarity) == ("setup", "rise", 1)
    moving = point("hold", "fall", 0)
    assert constrain.reference_twin(moving) is moving


def test_table_points_at_both_old_values():
    points = constrain.table_points(stand_in())
    assert len(points) == 2 * 2 * 9 + 2 * 2 * 9 * 2
    assert {chosen.polarity for chosen in points if chosen.arc is ENABLE} == {0, 1}
    assert {chosen.polarity for chosen in points if chosen.arc is DATA} == {None}
    assert len({chosen.key for chosen in points}) == len(points)
    assert point("hold", "rise", 1).key == "DE/hold_rising/rise_constraint/1/2/1"


def test_keys_name_the_old_value():
    constrain.check_keys(CELL, ["DE/setup_rising/fall_constraint/0/0/1", "D/hold_rising/rise_constraint/2/2"])
    for key in ("DE/setup_rising/fall_constraint/0/0", "DE/setup_rising/fall_constraint/0/0/2",
                "D/hold_rising/rise_constraint/2/2/0"):
        with pytest.raises(UsageError, match="unknown table point"):
            constrain.check_keys(CELL, [key])


def rows(first, second):
    made = []
    for polarity, base in (("0", first), ("1", second)):
        for i, related in enumerate(SLEWS):
            for j, constrained in enumerate(SLEWS):
                made.append({"pin": "DE", "related_pin": "CLK", "timing_type": "setup_rising",
                             "table": "rise_constraint", "related_slew_ns": str(related),
                             "constrained_slew_ns": str(constrained), "pass_fail_ns": str(base + 0.1 * i + 0.01 * j),
                             "pushout_ns": str(base + 0.1 * i + 0.01 * j + 0.003), "polarity": polarity})
    return made


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_larger_old_value_is_written(first, second):
    chosen = sheet.larger_polarity(rows(first, second), "pushout_ns", "here")
    assert len(chosen) == 9
    assert {row["polarity"] for row in chosen} == {"0" if first > second else "1"}


def test_larger_polarity_refuses_bad_rows():
    with pytest.raises(RunError, match="lacks the old output value 1"):
        sheet.larger_polarity([row for row in rows(0.2, 0.1) if row["polarity"] == "0"], "pushout_ns", "here")
    garbled = rows(0.2, 0.1)
    garbled[0]["polarity"] = ""
    with pytest.raises(RunError, match="without an old output value"):
        sheet.larger_polarity(garbled, "pushout_ns", "here")
    doubled = rows(0.2, 0.1)
    doubled.append(dict(doubled[0]))
    with pytest.raises(RunError, match="repeated entry"):
        sheet.larger_polarity(doubled, "pushout_ns", "here")


def test_enable_deck_renders_the_opposite_pin(tmp_path):
    from covet.context import ENVIRONMENT

    template = ENVIRONMENT.get_template(constrain.TEMPLATE)
    common = dict(cell="c", corner="k", models="m", section="tt", netlist="n", temp=25, vdd=1.8, subckt="s",
                  ports=["CLK", "D", "DE", "Q"], params={}, cases=[], grid=0, related="CLK",
                  constrained="DE", output="Q", tied={}, held={}, load="1e-15", half=0.9, nets=[], opposite="D",
                  history="pulse", dc=False, asserted=False)
    relaxed = template.render(stored=False, **common)
    assert "VD D 0 PWL(0 {q0*vdd} {tz} {q0*vdd} {tz+rf} {q1*vdd})" in relaxed
    assert "VDE DE 0 PWL(0 {ds*vdd} {tz}" in relaxed
    stored = template.render(stored=True, **common)
    assert "VD D 0 {q1*vdd}" in stored and "{tz}" not in stored


# recorded cases from both old values

RECORDED = __import__("pathlib").Path(__file__).parent / "cases" / "enable"


def recorded():
    return sorted(RECORDED.glob("*.json"))


def test_recorded_enable_cases_exist():
    assert {path.stem for path in recorded()} == {f"from_{old}_{name}" for old in (0, 1) for name in ("late", "early")}


@pytest.mark.parametrize("path", recorded(), ids=lambda path: path.stem)
def test_recorded_enable_case(path):
    import json

    from covet import criteria

    record = json.loads(path.read_text())
    expected = criteria.Expectation(**record["expected"])
    values = {f"{name}_c0": value for name, value in record["values"].items()}
    seen = criteria.observation(values, "c0")
    assert criteria.judge(seen, expected, criteria.PUSHOUT) == record["verdict"], record["story"]
    # the late case takes D, the complement of the old value, and the early one keeps Q
    old = int(path.stem.split("_")[1])
    assert (expected.old, expected.new) == (old, 1 - old)
    final = round(seen.final / expected.vdd)
    assert final == (1 - old if path.stem.endswith("late") else old)
