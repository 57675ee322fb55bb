from types import SimpleNamespace

import pytest

from covet import checks, grid
from covet.cells import lookup
from covet.errors import RunError

NS = 1e-9
PS = 1e-12
ROWS = [0.01, 0.5, 1.5]
COLUMNS = [0.02, 0.7, 3.0]

# every corner of each table differs, and the tables differ from each other
TABLES = {
    ("D", "CLK", timing_type, table, None): (ROWS, COLUMNS, [[base + 0.011 * i + 0.037 * j + 0.005 * i * j
                                                       for j in range(3)] for i in range(3)])
    for base, (timing_type, table) in zip(
        (0.1, 0.2, -0.05, -0.3),
        [(t, e) for t in ("setup_rising", "hold_rising") for e in ("rise_constraint", "fall_constraint")])
}


@pytest.fixture(autouse=True)
def no_grid_file(tmp_path, monkeypatch):
    # the tests judge their own tables, not the grid file of the repository
    monkeypatch.setattr(grid, "FOLDER", tmp_path)


def context():
    return SimpleNamespace(cell=lookup("dfxtp_1"), corner=SimpleNamespace(name="tt_025C_1v80"),
                           netlist_kind="extracted")


def by_table(points):
    found = {}
    for point in points:
        found.setdefault(point.table, []).append(point)
    return found


def test_centre_points_of_every_table():
    points = checks.offgrid_points(context(), TABLES)
    tables = by_table(points)
    assert set(tables) == {"D/setup_rising/rise_constraint", "D/setup_rising/fall_constraint",
                           "D/hold_rising/rise_constraint", "D/hold_rising/fall_constraint"}
    for found in tables.values():
        assert [point.cell for point in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
        last = found[-1]
        assert (last.related_slew / NS, last.constrained_slew / NS) == pytest.approx((1.0, 1.85))


def test_centre_value_is_bilinear_in_its_cell():
    points = checks.offgrid_points(context(), TABLES)
    last = next(point for point in points if point.table == "D/hold_rising/fall_constraint" and point.cell == (1, 1))
    corners = [-0.3 + 0.011 * i + 0.037 * j + 0.005 * i * j for i in (1, 2) for j in (1, 2)]
    assert last.interpolated == pytest.approx(sum(corners) / 4 * NS)


def test_edge_points_of_missing_cells_only():
    key = ("D", "CLK", "setup_rising", "fall_constraint", None)
    points = checks.offgrid_points(context(), TABLES, "index_2", {key: [(1, 0)]})
    assert [value / NS for point in points for value in (point.related_slew, point.constrained_slew)] == \
        pytest.approx([0.5, 0.36, 1.5, 0.36])
    assert all(point.place == "index_2" and point.cell == (1, 0) for point in points)


def test_missing_table_fails():
    tables = dict(TABLES)
    del tables[("D", "CLK", "hold_rising", "rise_constraint", None)]
    with pytest.raises(RunError, match="hold_rising rise_constraint"):
        checks.offgrid_points(context(), tables)


def item(place, cell, excess, related=0.255, constrained=0.36, table="D/setup_rising/rise_constraint"):
    return {"table": table, "place": place, "cell": list(cell), "related_slew_ns": related,
            "constrained_slew_ns": constrained, "excess": excess, "ok": excess <= 1.0}


def test_growth_splits_the_axis_whose_edges_miss():
    items = [item("centre", (0, 0), 1.4), item("index_1", (0, 0), 0.3), item("index_1", (0, 0), 0.5),
             item("index_2", (0, 0), 0.2), item("index_2", (0, 0), 1.01)]
    assert checks.growth(items) == {"index_1": [], "index_2": [0.36]}


def test_growth_leaves_a_passing_centre_alone():
    items = [item("centre", (0, 0), 1.0), item("index_1", (0, 0), 3.0), item("index_1", (0, 0), 3.0),
             item("index_2", (0, 0), 3.0), item("index_2", (0, 0), 3.0)]
    assert checks.growth(items) == {"index_1": [], "index_2": []}


def test_growth_without_edges_fails():
    items = [item("centre", (0, 0), 1.4), item("index_1", (0, 0), 0.3)]
    with pytest.raises(RunError, match="edges"):
        checks.growth(items)


def test_table_of_one_point_fails():
    tables = dict(TABLES)
    tables[("D", "CLK", "setup_rising", "rise_constraint", None)] = ([0.01], COLUMNS, [[0.1, 0.2, 0.3]])
    with pytest.raises(RunError, match="no cell"):
        checks.offgrid_points(context(), tables)


def test_garbled_table_fails():
    tables = dict(TABLES)
    tables[("D", "CLK", "setup_rising", "rise_constraint", None)] = ([0.5, 0.01, 1.5], COLUMNS, TABLES[
        ("D", "CLK", "setup_rising", "rise_constraint", None)][2])
    with pytest.raises(RunError, match="cannot be interpolated"):
        checks.offgrid_points(context(), tables)


def test_growth_just_past_the_bound_grows():
    items = [item("centre", (0, 0), 1.0 + 1e-6), item("index_1", (0, 0), 1.2), item("index_1", (0, 0), 0.9),
             item("index_2", (0, 0), 0.4), item("index_2", (0, 0), 0.3)]
    assert checks.growth(items) == {"index_1": [0.255], "index_2": []}


def test_growth_is_asked_per_table():
    items = [item("centre", (0, 0), 2.0), item("index_1", (0, 0), 1.2), item("index_1", (0, 0), 0.9),
             item("index_2", (0, 0), 0.4), item("index_2", (0, 0), 0.3),
             item("centre", (0, 0), 2.0, table="D/hold_rising/fall_constraint"),
             item("index_1", (0, 0), 0.1, table="D/hold_rising/fall_constraint"),
             item("index_1", (0, 0), 0.2, table="D/hold_rising/fall_constraint"),
             item("index_2", (0, 0), 0.4, table="D/hold_rising/fall_constraint"),
             item("index_2", (0, 0), 3.0, table="D/hold_rising/fall_constraint")]
    assert checks.table_growth(items) == {"D/setup_rising/rise_constraint": {"index_1": [0.255], "index_2": []},
                                          "D/hold_rising/fall_constraint": {"index_1": [], "index_2": [0.36]}}
    assert checks.arc_of("D/hold_rising/fall_constraint") == "D/hold_rising"


def test_left_out_arc_is_not_checked():
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test",
               [{"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
                 "table": "D/setup_rising/rise_constraint", "error_ps": 3.0, "bound_ps": 2.0}])
    tables = dict(TABLES)
    del tables[("D", "CLK", "setup_rising", "rise_constraint", None)]
    del tables[("D", "CLK", "setup_rising", "fall_constraint", None)]
    points = checks.offgrid_points(context(), tables)
    assert set(by_table(points)) == {"D/hold_rising/rise_constraint", "D/hold_rising/fall_constraint"}
    # at another corner the arc is checked, and its missing table fails
    other = context()
    other.corner = SimpleNamespace(name="tt_025C_0v90")
    with pytest.raises(RunError, match="setup_rising"):
        checks.offgrid_points(other, tables)


class Searched:
    """A point whose search found the given value, as table_value gives it."""

    def __init__(self, value, interpolated):
        self.value = value
        self.interpolated = interpolated
        self.table = "D/setup_rising/rise_constraint"
        self.place, self.cell = "centre", (1, 2)
        self.related_slew, self.constrained_slew = 0.255 * NS, 1.0 * NS

    def table_value(self, criterion):
        assert criterion == "pushout"
        return self.value


@pytest.mark.parametrize("searched, interpolated, error, bound, ok", [
    # by hand: 110 - 100 = +10 ps against 5 % of 100 ps = 5 ps
    (100, 110, 10.0, 5.0, False),
    # the same error the other way round is -10 ps, with the same bound
    (100, 90, -10.0, 5.0, False),
    # 5 % of 30 ps is 1.5 ps, so the 2 ps floor holds, and 1.9 ps passes
    (30, 31.9, 1.9, 2.0, True),
])
def test_offgrid_item_by_hand(searched, interpolated, error, bound, ok):
    item = checks.offgrid_item(Searched(searched * PS, interpolated * PS), "pushout")
    assert item["error_ps"] == pytest.approx(error)
    assert item["bound_ps"] == pytest.approx(bound)
    assert item["ok"] is ok
    assert (item["searched_ps"], item["interpolated_ps"]) == (pytest.approx(searched), pytest.approx(interpolated))
    assert (item["related_slew_ns"], item["constrained_slew_ns"]) == (0.255, 1.0)


def test_table_indices_pass_the_pulse_width_by():
    tables = dict(TABLES)
    tables[("CLK", "CLK", "min_pulse_width", "rise_constraint", None)] = ([0.01, 0.5, 1.5], None, [[0.1, 0.2, 0.3]])
    assert checks.table_indices(tables) == [(tuple(ROWS), tuple(COLUMNS))]


def test_arc_of_two_polarities_is_searched_at_both():
    cell = lookup("edfxtp_1")
    chosen = SimpleNamespace(cell=cell, corner=SimpleNamespace(name="tt_025C_1v80"), netlist_kind="extracted")
    tables = {}
    for arc in cell.constraints:
        for timing_type in arc.timing_types.values():
            for edge in arc.edges:
                tables[checks.table_key(arc, timing_type, edge)] = TABLES[("D", "CLK", "setup_rising",
                                                                             "rise_constraint", None)]
    points = checks.offgrid_points(chosen, tables)
    de = [point for point in points if point.table == "DE/setup_rising/rise_constraint" and point.cell == (0, 0)]
    assert sorted(point.polarity for point in de) == [0, 1]
    assert len({point.key for point in de}) == 2
    d = [point for point in points if point.table.startswith("D/setup_rising when DE/rise") and point.cell == (0, 0)]
    assert [point.polarity for point in d] == [None]


@pytest.mark.parametrize("order", [1, -1])
def test_offgrid_items_take_the_larger_polarity(order):
    low, high = Searched(100 * PS, 104 * PS), Searched(110 * PS, 104 * PS)
    for point, polarity in ((low, 0), (high, 1)):
        point.polarity = polarity
    [item] = checks.offgrid_items([low, high][::order], "pushout")
    assert item["searched_ps"] == pytest.approx(110) and item["error_ps"] == pytest.approx(-6)


def test_an_edge_that_two_missing_cells_share_is_an_item_of_each():
    # cells (0, 0) and (0, 1) share the edge midpoint at (0.255, 0.7) ns of a 3 by 3 grid
    tables = {key: value for key, value in TABLES.items() if key[2:4] == ("setup_rising", "rise_constraint")}
    missing = {("D", "CLK", "setup_rising", "rise_constraint", None): [(0, 0), (0, 1)]}
    edges = checks.offgrid_points(context(), {**TABLES, **tables}, "index_1", missing)
    for point in edges:
        point.table_value = lambda criterion, point=point: point.interpolated
    items = checks.offgrid_items(edges, "pushout")
    assert sorted((tuple(item["cell"]), item["constrained_slew_ns"]) for item in items) == [
        ((0, 0), 0.02), ((0, 0), 0.7), ((0, 1), 0.7), ((0, 1), 3.0)]
    # both cells then have their two edges in each axis, and neither edge misses, so the
    # axis with the larger error (index_2 here) is split in each
    centres = [item("centre", cell, 2.0, 0.255, column) for cell, column in (((0, 0), 0.36), ((0, 1), 1.85))]
    others = [dict(found, place="index_2", excess=0.5, ok=True) for found in items]
    grown = checks.table_growth([*centres, *items, *others])
    assert grown == {"D/setup_rising/rise_constraint": {"index_1": [], "index_2": [0.36, 1.85]}}


def test_table_names_of_each_cell():
    assert checks.table_names(lookup("dfxtp_1")) == [
        "D/setup_rising/rise_constraint", "D/setup_rising/fall_constraint",
        "D/hold_rising/rise_constraint", "D/hold_rising/fall_constraint"]
    assert "D/setup_rising when DE/rise_constraint" in checks.table_names(lookup("edfxtp_1"))


def test_only_the_named_tables_are_searched():
    points = checks.offgrid_points(context(), TABLES)
    chosen = checks.only_tables(points, ["D/hold_rising/fall_constraint"], lookup("dfxtp_1"))
    assert {point.table for point in chosen} == {"D/hold_rising/fall_constraint"} and len(chosen) == 4
    assert checks.only_tables(points, None, lookup("dfxtp_1")) == points
    with pytest.raises(RunError, match="no constraint table D/setup_falling"):
        checks.only_tables(points, ["D/setup_falling/rise_constraint"], lookup("dfxtp_1"))


@pytest.mark.parametrize("interpolated, expected", [
    # 5 % of 400 ps is 20 ps, an eighth of it 2.5 ps
    (400 * PS, 2.5 * PS),
    # the 2 ps floor of the bound gives 0.25 ps, under the search's 0.5 ps
    (10 * PS, 0.5 * PS),
    # a negative value takes its magnitude: 5 % of 160 ps is 8 ps, an eighth 1 ps
    (-160 * PS, 1.0 * PS),
])
def test_offgrid_resolution_is_an_eighth_of_the_bound(interpolated, expected):
    assert checks.offgrid_resolution(interpolated) == pytest.approx(expected)
