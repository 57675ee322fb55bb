import math

import numpy as np
import pytest

from covet.grid import interpolate_bilinear

ROWS = [0.0, 1.0, 3.0]
COLUMNS = [0.0, 2.0, 3.0, 7.0]
TABLE = [
    [1.0, 4.0, 2.0, 8.0],
    [5.0, 3.0, 9.0, 6.0],
    [7.0, 11.0, 10.0, 13.0],
]


def at(row, column, rows=ROWS, columns=COLUMNS, table=TABLE):
    return interpolate_bilinear(rows, columns, table, row, column)


# hand calculations, rows first then columns

def test_inside():
    # u = 0.5 over rows 0..1, v = 0.25 over columns 2..3
    left = 4.0 + 0.5 * (3.0 - 4.0)
    right = 2.0 + 0.5 * (9.0 - 2.0)
    assert (left, right) == (3.5, 5.5)
    assert at(0.5, 2.25) == pytest.approx(left + 0.25 * (right - left))
    assert at(0.5, 2.25) == pytest.approx(4.0)


def test_last_interval():
    # u = 0.75 over rows 1..3, v = 0.75 over columns 3..7
    left = 9.0 + 0.75 * (10.0 - 9.0)
    right = 6.0 + 0.75 * (13.0 - 6.0)
    assert at(2.5, 6.0) == pytest.approx(left + 0.75 * (right - left))
    assert at(2.5, 6.0) == pytest.approx(10.875)


def test_grid_points():
    for i, row in enumerate(ROWS):
        for j, column in enumerate(COLUMNS):
            assert at(row, column) == pytest.approx(TABLE[i][j], abs=1e-12)


def test_beyond_last_index():
    # u = 1.5 and v = 1.5 on the last interval of each axis
    left = 9.0 + 1.5 * (10.0 - 9.0)
    right = 6.0 + 1.5 * (13.0 - 6.0)
    assert at(4.0, 9.0) == pytest.approx(left + 1.5 * (right - left))
    assert at(4.0, 9.0) == pytest.approx(19.5)

    # past the rows only, between columns 2 and 3
    assert at(4.0, 2.5) == pytest.approx(12.75)


def test_before_first_index():
    # u = -1 and v = -1 on the first interval of each axis
    assert at(-1.0, -2.0) == pytest.approx(-11.0)


def test_unequal_spacing():
    # a bilinear surface comes back exactly, inside the grid and out of it
    rows = [0.01, 0.05, 0.5, 1.5]
    columns = [0.0005, 0.0017, 0.0184, 0.1621]

    def surface(row, column):
        return 2.0 + 3.0 * row - 40.0 * column + 500.0 * row * column

    table = [[surface(row, column) for column in columns] for row in rows]
    for row, column in [(0.02, 0.001), (0.3, 0.05), (1.2, 0.0017), (0.05, 0.1), (2.0, 0.3), (0.0, 0.0)]:
        assert at(row, column, rows, columns, table) == pytest.approx(surface(row, column), rel=1e-12, abs=1e-12)


def test_accepts_arrays():
    assert at(0.5, 2.25, np.array(ROWS), np.array(COLUMNS), np.array(TABLE)) == pytest.approx(4.0)


# bad tables

@pytest.mark.parametrize("rows, columns, table", [
    (ROWS, COLUMNS, [TABLE[0], TABLE[1][:3], TABLE[2]]),
    (ROWS, COLUMNS, [row[:3] for row in TABLE]),
    (ROWS, COLUMNS, TABLE[:2]),
    (ROWS, COLUMNS, np.array(TABLE).T.tolist()),
    (ROWS[:2], COLUMNS, TABLE),
    ([0.0], COLUMNS, [TABLE[0]]),
    (ROWS, [0.0], [[1.0], [2.0], [3.0]]),
], ids=["ragged", "short rows", "missing row", "transposed", "short index", "one row", "one column"])
def test_shape(rows, columns, table):
    with pytest.raises(ValueError):
        at(0.5, 1.0, rows, columns, table)


@pytest.mark.parametrize("rows, columns", [
    ([0.0, 1.0, 1.0], COLUMNS),
    ([0.0, 3.0, 1.0], COLUMNS),
    (ROWS, [0.0, 2.0, 2.0, 7.0]),
    (ROWS, [7.0, 3.0, 2.0, 0.0]),
])
def test_index_must_increase(rows, columns):
    with pytest.raises(ValueError):
        at(0.5, 1.0, rows, columns)


@pytest.mark.parametrize("where", ["table", "row", "column", "row index", "column index"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_not_finite(where, bad):
    rows, columns = list(ROWS), list(COLUMNS)
    table = [list(line) for line in TABLE]
    row, column = 0.5, 2.25
    if where == "table":
        table[2][1] = bad
    elif where == "row":
        row = bad
    elif where == "column":
        column = bad
    elif where == "row index":
        rows[-1] = bad
    else:
        columns[-1] = bad
    with pytest.raises(ValueError):
        at(row, column, rows, columns, table)
