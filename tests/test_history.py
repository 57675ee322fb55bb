import types

import pytest

from covet import cells, checks, constrain
from covet.cells import lookup
from covet.context import ENVIRONMENT, Context
from covet.search import Confirmation, Search

SLEWS = [0.01, 0.5, 1.5]
NS = 1e-9
PS = 1e-12


def stand_in(cell="dfxtp_1"):
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.2]}},
        vdd=1.8, netlist_kind="extracted", cell=lookup(cell), netlist=types.SimpleNamespace(nets=["a_561_413#", "net1"]))
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def point(cell="dfxtp_1", arc=0, kind="setup", edge="rise", history="pulse", row=1, column=2):
    context = stand_in(cell)
    chosen = context.cell.constraints[arc]
    return constrain.Point(chosen, kind, edge, row, column, SLEWS[row] * NS, SLEWS[column] * NS, context=context,
                           history=history)


# histories of each arc

@pytest.mark.parametrize("cell, arc, expected", [
    ("dfxtp_1", 0, ("pulse", "long", "dc")),
    ("dfrtp_4", 0, ("pulse", "dc")),
    ("dfrtp_4", 1, ("pulse", "dc", "clear")),
    ("edfxtp_1", 1, ("pulse", "dc")),
])
def test_histories_of_each_arc(cell, arc, expected):
    chosen = lookup(cell)
    assert cells.histories(chosen, chosen.constraints[arc]) == expected


# timelines

def test_long_pulse_is_seven_time_scales_high():
    short, _, _ = constrain.timeline(stand_in(), point(), 0.2 * NS, 0.3 * NS, 0.3 * NS)
    long, _, _ = constrain.timeline(stand_in(), point(history="long"), 0.2 * NS, 0.3 * NS, 0.3 * NS)
    fast = 0.01 * NS / 0.6
    assert short["tb"] - short["ta"] == pytest.approx(fast + 4 * 0.3 * NS)
    assert long["tb"] - long["ta"] == pytest.approx(fast + 7 * 0.3 * NS)
    # the gap after the pulse and the case itself are the same
    assert long["tc"] - long["tb"] == pytest.approx(short["tc"] - short["tb"])


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_clear_history_captures_then_asserts(kind):
    chosen = point("dfrtp_4", arc=1, kind=kind, history="clear", column=0)
    params, window, expected = constrain.timeline(chosen.context, chosen, -50 * PS, 0.3 * NS, 0.3 * NS)
    fast = 0.01 * NS / 0.6
    # the pulse captures D = 1 with RESET_B released, which is then asserted at the fastest slew
    assert params["ds"] == 1 and params["d0"] == 0
    assert params["tb"] + fast < params["tz"] and params["rf"] == pytest.approx(fast)
    assert expected.old == 0
    # at least 4 D0 between the assertion's end and the related edge, and the state is read after it
    assert expected.related_time - (params["tz"] + fast) >= 4 * 0.3 * NS
    assert window["settled"] >= params["tz"] + fast + 4 * 0.3 * NS - 1e-18


def test_pulse_history_of_a_clear_pin_keeps_it_asserted():
    chosen = point("dfrtp_4", arc=1, history="pulse", column=0)
    params, _, _ = constrain.timeline(chosen.context, chosen, 0.2 * NS, 0.3 * NS, 0.3 * NS)
    assert "ds" not in params and params["d0"] == 0


def test_dc_history_starts_from_the_dc_point():
    chosen = point(history="dc")
    with pytest.raises(constrain.RunError, match="no stored state steers"):
        chosen.timing(0.2 * NS, 0.3 * NS, 0.3 * NS, 50.0)
    chosen.steering = (0.0, 1.8)
    params, window, expected = chosen.timing(0.2 * NS, 0.3 * NS, 0.3 * NS, 50.0)
    assert not {"ta", "tb", "rf", "ds", "tz"} & set(params)
    assert params["sq"] == expected.old * expected.vdd
    assert (params["s0"], params["s1"]) == (0.0, 1.8)
    assert window["settled"] < params["tc"]
    template, _, required, data = chosen.deck(False)
    assert data["dc"] and not data["stored"]
    assert not any(name.startswith("s") and name[1:].isdigit() for name in required)
    # the DC history never stores a state of its own
    assert chosen.stored_state({"s0_c0": 0.1, "s1_c0": 0.2}, "c0") is None


def render(chosen):
    template, kind, _, data = chosen.deck(False)
    common = dict(cell="c", corner="k", models="m", section="tt", netlist="n", temp=25, vdd=1.8, subckt="s",
                  ports=["CLK", "D", "Q"], params={}, cases=[])
    return ENVIRONMENT.get_template(template).render(**common, **data)


def test_dc_deck_sets_no_state_and_steers_the_output():
    text = render(point(history="dc"))
    assert ".nodeset v(x1.a_561_413#)={s0} v(x1.net1)={s1} v(Q)={sq}" in text
    assert ".ic" not in text
    assert "VCLK CLK 0 PWL(0 {r0*vdd} {tc}" in text
    assert text.splitlines()[0] == "* covet constraint c k dc history, DC point cases"


def test_clear_deck_releases_then_asserts_the_pin():
    text = render(point("dfrtp_4", arc=1, history="clear"))
    assert "VRESET_B RESET_B 0 PWL(0 {ds*vdd} {tz} {ds*vdd} {tz+rf} {d0*vdd}" in text
    assert "{q0*vdd}" not in text


# the table value over histories

def closed(value):
    search = Search("x", value, value - 0.4 * PS)
    search.judged.update({value: True, value - 0.4 * PS: False})
    return search


def confirmed(lead):
    search = Confirmation("x", lead + 100 * PS, lead, lead=lead)
    search.observe(lead, True)
    return search


@pytest.mark.parametrize("dc_first", [True, False], ids=["dc above pushout", "dc above pass-fail"])
def test_table_takes_the_largest_history(dc_first):
    chosen = point()
    chosen.searches = {"pass-fail": closed(40 * PS), "pushout": closed(50 * PS)}
    dc = point(history="dc")
    if dc_first:
        dc.searches = {"pass-fail": confirmed(40 * PS), "pushout": closed(61 * PS)}
    else:
        dc.searches = {"pass-fail": closed(47 * PS), "pushout": confirmed(50 * PS)}
    long = point(history="long")
    long.searches = {"pass-fail": confirmed(40 * PS), "pushout": confirmed(50 * PS)}
    chosen.others = {"long": long, "dc": dc}
    assert chosen.finished
    if dc_first:
        assert (chosen.table_value("pushout"), chosen.setter("pushout")) == (pytest.approx(61 * PS), "dc")
        assert (chosen.table_value("pass-fail"), chosen.setter("pass-fail")) == (pytest.approx(40 * PS), "pulse")
    else:
        assert (chosen.table_value("pushout"), chosen.setter("pushout")) == (pytest.approx(50 * PS), "pulse")
        assert (chosen.table_value("pass-fail"), chosen.setter("pass-fail")) == (pytest.approx(47 * PS), "dc")


def test_point_is_not_finished_before_every_history():
    chosen = point()
    chosen.reference = 0.3 * NS
    chosen.searches = {"pass-fail": closed(40 * PS), "pushout": closed(50 * PS)}
    assert not chosen.finished
    others = constrain.confirm(chosen)
    assert sorted(other.history for other in others) == ["dc", "long"]
    assert not chosen.finished
    for other in others:
        for criterion, search in other.searches.items():
            assert search.lead == chosen.searches[criterion].value
            search.observe(search.lead, True)
    assert chosen.finished


# the direct check's cases

def test_direct_plan_runs_every_history_and_fails_the_setter():
    chosen = point()
    chosen.values = {"pass-fail": 40 * PS, "pushout": 60 * PS}
    histories = {chosen.key: checks.history_points(chosen)}
    searched = {chosen.key: (dict(chosen.values), {"pass-fail": "pulse", "pushout": "dc"})}
    plan = checks.direct_plan([chosen], "pushout", searched, histories, {chosen.key: []})
    cases = sorted((criterion, history.history, round((offset - value) / PS, 3), must)
                   for history, _, criterion, value, offset, must, _, _ in plan)
    assert cases == [("pass-fail", "dc", 2.0, True), ("pass-fail", "long", 2.0, True),
                     ("pass-fail", "pulse", -2.0, False), ("pass-fail", "pulse", 2.0, True),
                     ("pushout", "dc", -2.0, False), ("pushout", "dc", 2.0, True), ("pushout", "long", 2.0, True),
                     ("pushout", "pulse", 2.0, True)]


def test_results_row_with_an_unknown_history_fails(tmp_path):
    context = stand_in()
    row = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise_constraint",
           "related_slew_ns": "0.5", "constrained_slew_ns": "1.5", "pass_fail_ns": "0.04", "pushout_ns": "0.05",
           "reference_delay_ns": "0.3", "polarity": "", "set_by_pass_fail": "pulse", "set_by_pushout": "clear"}
    with pytest.raises(checks.RunError, match="history outside"):
        checks.result_points(context, [row])
    row["set_by_pushout"] = ""
    with pytest.raises(checks.RunError, match="history outside"):
        checks.result_points(context, [row])


def test_decks_of_the_other_histories_are_told_apart():
    chosen = point()
    chosen.reference = 0.3 * NS
    chosen.searches = {"pass-fail": closed(40 * PS), "pushout": closed(50 * PS)}
    others = {other.history: other for other in constrain.confirm(chosen)}
    assert chosen.deck(False)[1] == "constraint" and not chosen.secondary
    assert {other.deck(False)[1] for other in others.values()} == {"history"}
    # a point searched first from the long history does not share its decks with a confirmation
    first_long = point(history="long")
    assert first_long.deck_group(0.3 * NS, 0.3 * NS, 50.0) != others["long"].deck_group(0.3 * NS, 0.3 * NS, 50.0)
