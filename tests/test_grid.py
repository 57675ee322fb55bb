import json

import pytest

from covet import grid
from covet.errors import RunError

PS = 1e-12
KIT = [0.01, 0.5, 1.5]


# point rule

def test_centres_of_the_kit_grid():
    found = grid.centres(KIT, KIT)
    assert [(i, j) for i, j, *_ in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [value for *_, row, column in found for value in (row, column)] == pytest.approx(
        [0.255, 0.255, 0.255, 1.0, 1.0, 0.255, 1.0, 1.0])


def test_centres_lie_off_the_grid_in_both_axes():
    rows, columns = [0.01, 0.1, 0.5, 1.5], [0.02, 0.7, 3.0]
    found = grid.centres(rows, columns)
    assert len(found) == 3 * 2
    for i, j, row, column in found:
        assert rows[i] < row < rows[i + 1] and row not in rows
        assert columns[j] < column < columns[j + 1] and column not in columns

    # the last interval of each axis is tested
    assert (2, 1, 1.0, 1.85) in [(i, j, round(row, 9), round(column, 9)) for i, j, row, column in found]


def test_edge_midpoints_lie_off_the_grid_in_one_axis():
    rows, columns = [0.01, 0.1, 0.5, 1.5], [0.02, 0.7, 3.0]
    edges = grid.edge_midpoints(rows, columns, 2, 1)
    assert edges["index_1"] == [(1.0, 0.7), (1.0, 3.0)]
    assert edges["index_2"] == [(0.5, 1.85), (1.5, 1.85)]


# bound

@pytest.mark.parametrize("value, expected", [
    (100 * PS, 5 * PS), (-100 * PS, 5 * PS), (40 * PS, 2 * PS), (10 * PS, 2 * PS), (0.0, 2 * PS),
])
def test_bound_is_the_larger_of_share_and_floor(value, expected):
    assert grid.bound(value) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("searched, interpolated, misses", [
    (100 * PS, 105 * PS, False), (100 * PS, 105.001 * PS, True), (100 * PS, 94.999 * PS, True),
    (-300 * PS, -315 * PS, False), (-300 * PS, -315.01 * PS, True),
    (10 * PS, 12 * PS, False), (10 * PS, 12.001 * PS, True), (0.0, -2.001 * PS, True),
])
def test_miss_just_past_the_bound(searched, interpolated, misses):
    assert (grid.excess(searched, interpolated) > 1.0) == misses


def test_non_finite_value_fails():
    with pytest.raises(RunError, match="not finite"):
        grid.excess(float("nan"), 1 * PS)


# worst

def items(*excesses):
    return [{"excess": value, "name": f"item {index}"} for index, value in enumerate(excesses)]


def test_worst_picks_the_largest_in_either_order():
    assert grid.worst(items(0.4, 1.7))["excess"] == 1.7
    assert grid.worst(items(1.7, 0.4))["excess"] == 1.7
    assert grid.worst(items(0.2, 3.1, 0.9))["name"] == "item 1"


def test_worst_of_nothing_fails():
    with pytest.raises(RunError):
        grid.worst([])


# growth rule

def test_axis_whose_edges_miss_is_split():
    assert grid.split_axes({"index_1": 1.2, "index_2": 0.3}) == ["index_1"]
    assert grid.split_axes({"index_1": 0.3, "index_2": 1.2}) == ["index_2"]
    assert grid.split_axes({"index_1": 1.5, "index_2": 2.0}) == ["index_1", "index_2"]


def test_edges_at_the_bound_do_not_split_both():
    assert grid.split_axes({"index_1": 1.0, "index_2": 0.6}) == ["index_1"]


def test_larger_error_is_split_where_neither_edge_misses():
    assert grid.split_axes({"index_1": 0.8, "index_2": 0.9}) == ["index_2"]
    assert grid.split_axes({"index_1": 0.9, "index_2": 0.8}) == ["index_1"]


def test_edges_of_one_axis_missing_fail():
    with pytest.raises(RunError):
        grid.split_axes({"index_1": 0.8})


def test_grown_index_gains_the_midpoint():
    assert grid.grown(KIT, 1) == pytest.approx([0.01, 0.5, 1.0, 1.5])
    with pytest.raises(RunError):
        grid.grown(KIT, 2)


def test_axis_of_seven_points_does_not_grow():
    seven = [0.01, 0.1325, 0.255, 0.3775, 0.5, 1.0, 1.5]
    index, overflow = grid.extend(seven, [1.25])
    assert overflow and index == seven
    index, overflow = grid.extend(seven[:6], [1.25])
    assert not overflow and index == [*seven[:5], 1.0, 1.25]


def test_more_than_seven_points_fail_to_merge():
    with pytest.raises(RunError, match="exceeds 7"):
        grid.merged(KIT, [0.1, 0.2, 0.3, 0.4, 0.6])


# stored additions

def test_no_file_adds_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    assert grid.added("dfxtp_1") == {"index_1": [], "index_2": []}


def test_additions_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    grid.write("dfxtp_1", {"index_1": [1.0], "index_2": [1.0, 0.255]}, "covet check --offgrid --grow")
    assert grid.added("dfxtp_1") == {"index_1": [1.0], "index_2": [0.255, 1.0]}
    assert json.loads((tmp_path / "dfxtp_1.json").read_text())["generated_by"].startswith("covet check")


@pytest.mark.parametrize("text", ["{", '{"index_1": [1.0]}', '{"index_1": ["x"], "index_2": []}',
                                  '{"index_1": [-0.5], "index_2": []}'])
def test_garbled_additions_fail(tmp_path, monkeypatch, text):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    (tmp_path / "dfxtp_1.json").write_text(text)
    with pytest.raises(RunError):
        grid.added("dfxtp_1")


# settling the growth at the 7-point limit

SIX = [0.01, 0.1325, 0.255, 0.5, 1.0, 1.5]


def test_settle_adds_what_fits():
    index = {"index_1": list(KIT), "index_2": list(KIT)}
    demands = {("c", "D/setup_rising"): {"index_1": [0.255], "index_2": []},
               ("c", "D/hold_rising"): {"index_1": [1.0], "index_2": [0.255]}}
    additions, left = grid.settle(index, demands)
    assert additions == {"index_1": [0.255, 1.0], "index_2": [0.255]} and left == set()


def test_settle_at_seven_points_adds_the_seventh():
    index = {"index_1": SIX, "index_2": list(KIT)}
    additions, left = grid.settle(index, {("c", "D/setup_rising"): {"index_1": [0.75], "index_2": []}})
    assert additions["index_1"] == [0.75] and left == set()


def test_settle_past_seven_points_leaves_the_arc_out():
    seven = [*SIX, 0.75]
    index = {"index_1": seven, "index_2": list(KIT)}
    demands = {("c", "D/setup_rising"): {"index_1": [0.07125], "index_2": [0.255]},
               ("c", "D/hold_rising"): {"index_1": [], "index_2": [1.0]}}
    additions, left = grid.settle(index, demands)
    # the arc that needs an eighth point takes none of its points; the other arc grows
    assert left == {("c", "D/setup_rising")}
    assert additions == {"index_1": [], "index_2": [1.0]}


@pytest.mark.parametrize("order", [1, -1])
def test_settle_fills_an_axis_by_the_worst_error_when_points_do_not_all_fit(order):
    index = {"index_1": SIX, "index_2": list(KIT)}
    demands = {("c", "D/setup_rising"): {"index_1": [0.07125], "index_2": []},
               ("c", "D/hold_rising"): {"index_1": [0.75], "index_2": [1.0]}}
    errors = dict(zip(demands, (2.0, 1.5)[::order]))
    additions, left = grid.settle(index, demands, errors)
    # each arc alone fits in 7 points, so neither is left out; the axis takes the worse one's point
    assert left == set()
    assert additions == {"index_1": [0.07125] if order == 1 else [0.75], "index_2": [1.0]}


def test_settle_of_equal_errors_takes_the_smaller_value():
    index = {"index_1": SIX, "index_2": list(KIT)}
    demands = {("c", "D/setup_rising"): {"index_1": [0.75]}, ("c", "D/hold_rising"): {"index_1": [0.07125]}}
    additions, _ = grid.settle(index, demands, {key: 1.5 for key in demands})
    assert additions["index_1"] == [0.07125]


LEFT = {"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
        "table": "D/setup_rising/rise_constraint", "error_ps": 3.1, "bound_ps": 2.0}


def test_left_out_arcs_read_back_and_stay(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    grid.write("dfxtp_1", {"index_1": [1.0], "index_2": []}, "covet check --offgrid --grow", [LEFT])
    grid.write("dfxtp_1", {"index_1": [1.0, 0.255], "index_2": []}, "covet check --offgrid --grow")
    assert grid.left_out("dfxtp_1") == [LEFT]
    assert grid.is_left_out("dfxtp_1", "D/setup_rising", "tt_025C_1v80", "extracted")
    assert not grid.is_left_out("dfxtp_1", "D/setup_rising", "tt_025C_0v90", "extracted")
    assert not grid.is_left_out("dfxtp_1", "D/setup_rising", "tt_025C_1v80", "plain")
    assert not grid.is_left_out("dfxtp_1", "D/hold_rising", "tt_025C_1v80", "extracted")


@pytest.mark.parametrize("text", ['{"index_1": [], "index_2": [], "left_out": {}}',
                                  '{"index_1": [], "index_2": [], "left_out": [{"arc": "D/setup_rising"}]}',
                                  '[]'])
def test_garbled_left_out_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    (tmp_path / "dfxtp_1.json").write_text(text)
    with pytest.raises(RunError):
        grid.left_out("dfxtp_1")


def test_a_full_axis_passes_the_split_to_the_other_where_neither_edge_misses():
    assert grid.split_axes({"index_1": 0.9, "index_2": 0.4}, full=("index_1",)) == ["index_2"]
    assert grid.split_axes({"index_1": 0.4, "index_2": 0.9}, full=("index_2",)) == ["index_1"]
    # both full: the larger error's axis, which the settling then finds full
    assert grid.split_axes({"index_1": 0.9, "index_2": 0.4}, full=("index_1", "index_2")) == ["index_1"]
    # an edge that misses names its axis, full or not
    assert grid.split_axes({"index_1": 1.2, "index_2": 0.4}, full=("index_1",)) == ["index_1"]


def test_each_netlist_has_its_own_grid_file(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    plain = {**LEFT, "netlist": "plain"}
    grid.write("dfxtp_1", {"index_1": [1.0], "index_2": []}, "covet check --offgrid --grow", [LEFT])
    grid.write("dfxtp_1", {"index_1": [0.255], "index_2": [0.255]}, "covet check --offgrid --grow", [plain], "plain")
    assert grid.path("dfxtp_1", "plain") == tmp_path / "dfxtp_1.plain.json"
    assert grid.added("dfxtp_1") == {"index_1": [1.0], "index_2": []}
    assert grid.added("dfxtp_1", "plain") == {"index_1": [0.255], "index_2": [0.255]}
    assert grid.left_here("dfxtp_1", "tt_025C_1v80", "plain") == [plain]
    assert grid.left_here("dfxtp_1", "tt_025C_1v80", "extracted") == [LEFT]


def test_an_arc_of_another_netlist_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path)
    with pytest.raises(RunError, match="not stored"):
        grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test", [LEFT], "plain")
    (tmp_path / "dfxtp_1.plain.json").write_text(json.dumps({"index_1": [], "index_2": [], "left_out": [LEFT]}))
    with pytest.raises(RunError, match="another netlist"):
        grid.left_out("dfxtp_1", "plain")
    with pytest.raises(RunError, match="no grid file"):
        grid.path("dfxtp_1", "nokit")
