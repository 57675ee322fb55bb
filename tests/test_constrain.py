import types

import pytest

from covet import constrain, grid
from covet import judge as judge_module
from covet.cells import lookup
from covet.errors import RunError, UsageError
from covet.context import Context
from covet.search import Search

SLEWS = [0.01, 0.5, 1.5]


def stand_in():
    return types.SimpleNamespace(grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS}},
                                 cell=lookup("dfxtp_1"), netlist_kind="extracted")


def solved(points, pass_fail, pushout):
    for point in points:
        point.reference = 0.3e-9
        for criterion, value in (("pass-fail", pass_fail), ("pushout", pushout)):
            search = Search(criterion, value, value - 0.4e-12)
            search.judged.update({value: True, value - 0.4e-12: False})
            point.searches[criterion] = search
    return points


# table points and their keys

def test_table_points_and_keys():
    points = constrain.table_points(stand_in())
    assert len(points) == 36
    assert len({point.key for point in points}) == 36
    assert points[0].key == "D/setup_rising/rise_constraint/0/0"
    assert points[-1].key == "D/hold_rising/fall_constraint/2/2"


def test_select_in_the_order_named():
    points = constrain.table_points(stand_in())
    keys = ["D/hold_rising/fall_constraint/1/2", "D/setup_rising/rise_constraint/0/0",
            "D/hold_rising/fall_constraint/1/2"]
    assert [point.key for point in constrain.select(points, keys)] == keys[:2]
    assert constrain.select(points, None) == points


@pytest.mark.parametrize("key", ["D/setup_rising/rise_constraint/3/0", "D/setup_rising/rise_constraint/0/-1"])
def test_select_unknown(key):
    with pytest.raises(UsageError, match="unknown table point"):
        constrain.select(constrain.table_points(stand_in()), [key])


# results written in place

def test_points_searched_again_replace_their_rows(tmp_path):
    points = constrain.table_points(stand_in())
    path = tmp_path / "dfxtp_1.csv"
    constrain.write_csv(path, ["first run"], solved(points, 50e-12, 80e-12))
    _, earlier = constrain.read_csv(path)

    again = constrain.select(constrain.table_points(stand_in()), ["D/hold_rising/rise_constraint/2/1"])
    constrain.write_csv(path, ["first run", "searched again"], solved(again, -20e-12, -10e-12), earlier)
    comments, rows = constrain.read_csv(path)
    assert comments == ["first run", "searched again"]
    assert len(rows) == 36
    changed = [row for row in rows if row["pass_fail_ns"] != "0.05"]
    assert [(row["timing_type"], row["table"], row["related_slew_ns"], row["constrained_slew_ns"],
             row["pass_fail_ns"], row["pushout_ns"]) for row in changed] == [
        ("hold_rising", "rise_constraint", "1.5", "0.5", "-0.02", "-0.01")]
    assert [row["pin"] for row in rows] == [row["pin"] for row in earlier]


def test_point_searched_again_needs_its_row(tmp_path):
    points = constrain.table_points(stand_in())
    path = tmp_path / "dfxtp_1.csv"
    constrain.write_csv(path, ["first run"], solved(points[:9], 50e-12, 80e-12))
    _, earlier = constrain.read_csv(path)
    with pytest.raises(RunError, match="no row"):
        constrain.write_csv(path, ["again"], solved(points[30:31], 1e-12, 2e-12), earlier)


def test_probes_in_place(tmp_path):
    points = solved(constrain.table_points(stand_in())[:2], 50e-12, 80e-12)
    path = constrain.write_probes(tmp_path / "p.json", points[1:], {"D/setup_rising/rise_constraint/0/0": [1.0]})
    probes = constrain.read_probes(path)
    assert probes["D/setup_rising/rise_constraint/0/0"] == [1.0]
    assert probes[points[1].key] == sorted([50e-12, 50e-12 - 0.4e-12, 80e-12, 80e-12 - 0.4e-12])


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"k": ["x"]}', '{"k": 3}'],
                         ids=["cut", "list", "text offset", "no list"])
def test_probes_garbled(tmp_path, text):
    path = tmp_path / "p.json"
    path.write_text(text)
    with pytest.raises(RunError, match="search probes"):
        constrain.read_probes(path)


def test_probes_missing(tmp_path):
    with pytest.raises(RunError, match="missing search probes"):
        constrain.read_probes(tmp_path / "p.json")


# decks a round

LOAD = judge_module.LOAD_WEIGHT


@pytest.mark.parametrize("weights, jobs, counts", [
    ([0.5 * LOAD], 2, [1]),
    ([2 * LOAD - 1], 2, [1]),
    ([2 * LOAD], 2, [2]),
    ([4 * LOAD], 2, [2]),
    ([4 * LOAD], 3, [3]),
    ([0.5 * LOAD, 0.2 * LOAD], 2, [1, 1]),
    ([3 * LOAD, 0.2 * LOAD], 3, [2, 1]),
    ([0.2 * LOAD, 3 * LOAD], 3, [1, 2]),
    ([3 * LOAD, 2 * LOAD], 3, [2, 1]),
    ([2 * LOAD, 3 * LOAD], 3, [1, 2]),
], ids=["light", "just short of a split", "just enough to split", "no more than jobs", "three jobs",
        "two groups", "heavier first", "heavier second", "heavier of two first", "heavier of two second"])
def test_deck_counts(weights, jobs, counts):
    assert judge_module.deck_counts(weights, jobs) == counts


def test_case_weight_counts_its_steps_and_grid():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.2]}},
        vdd=0.9, netlist_kind="extracted", cell=lookup("dfxtp_1"))
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    judge = judge_module.Judge(types.SimpleNamespace(jobs=2), 0.1)
    point = constrain.Point(context.cell.constraints[0], "setup", "rise", 0, 0, 10e-12, 10e-12, context=context)
    for reference, points in ((0.3e-9, 0), (7e-9, judge_module.GRID_WEIGHT * judge_module.GRID_POINTS)):
        case, _ = judge.case(point, 100e-12, reference, reference, judge_module.STEPS_PER_D0)
        assert case["weight"] == pytest.approx(float(case["stop"]) / float(case["step"]) + points, rel=1e-6)


# second wave

def ramp_context():
    context = stand_in()
    context.header = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                      "slew_derate_from_library": 1.0}
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def table(points, kind="setup", edge="rise"):
    return {(point.row, point.column): point for point in points if point.kind == kind and point.edge == edge}


def settle(point, pass_fail, pushout):
    solved([point], pass_fail * 1e-12, pushout * 1e-12)


def confirmed(opened):
    for other in opened:
        for search in other.searches.values():
            search.observe(search.lead, True)
    return sorted((other.row, other.column, other.history) for other in opened)


def test_interior_points_wait_for_their_neighbours():
    points = constrain.table_points(ramp_context())
    for point in points:
        point.reference = 0.3e-9
    first, ready, waiting = constrain.waves(points)
    assert len(first) == 20 and len(waiting) == 16
    assert all(point.row == 0 or point.column == 0 for point in first)
    assert all(point.searches for point in first)
    assert ready() == []

    # the other histories of a point start once its own searches close
    chosen = table(points)
    settle(chosen[(0, 0)], 100, 110)
    settle(chosen[(2, 0)], 140, 160)
    settle(chosen[(0, 1)], 180, 185)
    assert confirmed(ready()) == [(0, 0, "dc"), (0, 0, "long"), (0, 1, "dc"), (0, 1, "long"),
                                  (2, 0, "dc"), (2, 0, "long")]
    # (2, 1) waits for (1, 1) and (1, 0) too
    assert ready() == []
    settle(chosen[(1, 0)], 120, 130)
    assert confirmed(ready()) == [(1, 0, "dc"), (1, 0, "long")]
    assert [(point.row, point.column) for point in ready()] == [(1, 1)]
    settle(chosen[(0, 2)], 300, 320)
    confirmed(ready())
    assert ready() == []
    settle(chosen[(1, 1)], 150, 160)
    confirmed(ready())
    assert sorted((point.row, point.column) for point in ready()) == [(1, 2), (2, 1)]
    assert ready() == []
    assert len(waiting) == 13


def test_interior_point_takes_the_history_that_set_its_row():
    points = constrain.table_points(ramp_context())
    for point in points:
        point.reference = 0.3e-9
    _, ready, _ = constrain.waves(points)
    chosen = table(points)
    for position in ((0, 0), (1, 0), (0, 1)):
        settle(chosen[position], 100, 110)
    opened = ready()
    # the DC history fails at the value found and sets a larger one in the row's first point
    for other in opened:
        for criterion, search in other.searches.items():
            if other.history == "dc" and (other.row, other.column) == (1, 0):
                search.observe(search.lead, False)
                search.observe(search.lead + 2e-12, True)
                search.observe(search.lead + 1.6e-12, False)
            else:
                search.observe(search.lead, True)
    assert chosen[(1, 0)].setter("pushout") == "dc"
    assert chosen[(1, 0)].table_value("pushout") == pytest.approx(112e-12)
    [interior] = [point for point in ready() if point.searches]
    assert (interior.row, interior.column, interior.history) == (1, 1, "dc")


@pytest.mark.parametrize("pass_fail, pushout", [((100, 120, 180), (110, 130, 185)),
                                                 ((110, 130, 185), (100, 120, 180))],
                         ids=["pushout higher", "pass-fail higher"])
def test_interior_bracket_of_each_criterion_is_its_own(pass_fail, pushout):
    points = constrain.table_points(ramp_context())
    chosen = table(points)
    for (row, column), index in (((0, 0), 0), ((1, 0), 1), ((0, 1), 2)):
        settle(chosen[(row, column)], pass_fail[index], pushout[index])
    interior = chosen[(1, 1)]
    interior.reference = 0.3e-9
    found = constrain.anchors(interior, {(point.table_id, point.row, point.column): point for point in points})
    constrain.open_interior(interior, found)

    # 130 + 185 - 110 and 120 + 180 - 100, each for its own criterion, and 1 % of the two ramps'
    # moves from 0.01 to 0.5 ns, each 0.49 / 0.6 ns
    reach = 0.01 * 2 * 0.49e-9 / 0.6
    expected = {"pass-fail": pass_fail[1] + pass_fail[2] - pass_fail[0],
                "pushout": pushout[1] + pushout[2] - pushout[0]}
    assert sorted(expected.values()) == [200, 205]
    for criterion, search in interior.searches.items():
        assert search.passing == pytest.approx(expected[criterion] * 1e-12 + reach)
        assert search.failing == pytest.approx(expected[criterion] * 1e-12 - reach)
        assert search.cold == pytest.approx((constrain.pass_end(interior), -constrain.pass_end(interior)))


def test_interior_point_is_predicted_from_its_neighbours():
    points = constrain.table_points(ramp_context())
    for point in points:
        point.reference = 0.3e-9
    first, ready, waiting = constrain.waves(points)
    chosen = table(points)
    # the first row and column, and the interior points that wait for them
    assert {(point.row, point.column) for point in first if point in chosen.values()} == \
        {(0, 0), (0, 1), (0, 2), (1, 0), (2, 0)}
    values = {(0, 0): 100, (0, 1): 130, (0, 2): 170, (1, 0): 90, (2, 0): 85}
    for position, value in values.items():
        settle(chosen[position], value, value + 20)
    for other in ready():
        for search in other.searches.values():
            search.observe(search.lead, True)
    opened = [point for point in ready() if point.searches and point in chosen.values()]
    # (1, 2) and (2, 1) wait for (1, 1), and (2, 2) for all three
    assert [(point.row, point.column) for point in opened] == [(1, 1)]
    settle(chosen[(1, 1)], 125, 145)
    for other in ready():
        for search in other.searches.values():
            search.observe(search.lead, True)
    opened = {(point.row, point.column): point for point in ready() if point.searches and point in chosen.values()}
    assert set(opened) == {(1, 2), (2, 1)}
    # 125 + 170 - 130 from the neighbours, not 90 + 170 - 100 from the first row and column
    search = opened[(1, 2)].searches["pass-fail"]
    # 1 % of the ramps' moves from (0.01, 0.5) to (0.5, 1.5) ns
    reach = 0.01 * (0.49e-9 + 1.0e-9) / 0.6
    assert search.passing == pytest.approx(165e-12 + reach) and search.failing == pytest.approx(165e-12 - reach)
    search = opened[(1, 2)].searches["pushout"]
    assert search.passing == pytest.approx(185e-12 + reach) and search.failing == pytest.approx(185e-12 - reach)
    settle(chosen[(1, 2)], 160, 180)
    settle(chosen[(2, 1)], 118, 138)
    for other in ready():
        for search in other.searches.values():
            search.observe(search.lead, True)
    [last] = [point for point in ready() if point.searches and point in chosen.values()]
    # 160 + 118 - 125, with 1 % of the two ramps' moves from 0.5 to 1.5 ns
    reach = 0.01 * 2 * (1.0e-9 / 0.6)
    assert (last.row, last.column) == (2, 2)
    assert last.searches["pass-fail"].failing == pytest.approx(153e-12 - reach)
    assert last.searches["pass-fail"].passing == pytest.approx(153e-12 + reach)
    assert last.searches["pushout"].passing == pytest.approx(173e-12 + reach)


def test_interior_reach_has_a_floor():
    context = ramp_context()
    context.grids = {"constraint": {"index_1": [0.001, 0.002, 0.003], "index_2": [0.001, 0.002, 0.003]}}
    points = constrain.table_points(context)
    chosen = table(points)
    for position in ((0, 0), (1, 0), (0, 1)):
        settle(chosen[position], 50, 50)
    interior = chosen[(1, 1)]
    interior.reference = 0.3e-9
    constrain.open_interior(interior, constrain.anchors(
        interior, {(point.table_id, point.row, point.column): point for point in points}))
    assert interior.searches["pushout"].passing == pytest.approx(50e-12 + constrain.WAVE_FLOOR)
    assert interior.searches["pushout"].failing == pytest.approx(50e-12 - constrain.WAVE_FLOOR)


def test_interior_point_without_its_anchors_starts_at_once():
    points = constrain.table_points(ramp_context())
    for point in points:
        point.reference = 0.3e-9
    chosen = [point for point in points if point.kind == "setup" and point.edge == "rise"
              and (point.row, point.column) != (0, 0)]
    first, ready, waiting = constrain.waves(chosen)
    # (1, 1) lacks its diagonal neighbour and starts at once; the others wait for it
    assert sorted((point.row, point.column) for point in first) == [(0, 1), (0, 2), (1, 0), (1, 1), (2, 0)]
    assert sorted((point.row, point.column) for point, _ in waiting.values()) == [(1, 2), (2, 1), (2, 2)]
    assert ready() == []


def test_an_arc_left_out_is_not_searched(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    context = ramp_context()
    context.corner = types.SimpleNamespace(name="tt_025C_1v80")
    context.netlist_kind = "extracted"
    every = constrain.table_points(context)
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test",
               [{"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
                 "table": "D/setup_rising/rise_constraint", "error_ps": 3.0, "bound_ps": 2.0}])
    kept = constrain.table_points(context)
    assert {point.kind for point in kept} == {"hold"} and len(kept) == len(every) // 2
    # at another netlist the arc is searched
    context.netlist_kind = "plain"
    assert len(constrain.table_points(context)) == len(every)


def test_per_point_figure_of_no_point():
    assert constrain.per_point(30, [1, 2, 3]) == "10.0 a point"
    assert constrain.per_point(0, []) == "every constraint arc is left out here"
