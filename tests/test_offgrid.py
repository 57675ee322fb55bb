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
