import json
import math
from pathlib import Path

import numpy as np

from . import results
from .errors import RunError

# a value between grid points may depart from bilinear interpolation by the larger of these
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12

MOST_POINTS = 7
AXES = ("index_1", "index_2")

FOLDER = Path(__file__).parent / "grids"


def interpolate_bilinear(rows, columns, table, row, column) -> float:
    """Bilinear interpolation on a rectilinear grid, holding the end slopes
    outside it."""
    rows = np.asarray(rows, dtype=float)
    columns = np.asarray(columns, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(rows), len(columns)) or len(rows) < 2 or len(columns) < 2:
        raise ValueError("table shape does not match its index vectors")
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(columns))):
        raise ValueError("index vectors must be finite")
    if np.any(np.diff(rows) <= 0) or np.any(np.diff(columns) <= 0):
        raise ValueError("index vectors must increase")
    if not np.all(np.isfinite(table)) or not (math.isfinite(row) and math.isfinite(column)):
        raise ValueError("table or point is not finite")
    i = int(np.clip(np.searchsorted(rows, row) - 1, 0, len(rows) - 2))
    j = int(np.clip(np.searchsorted(columns, column) - 1, 0, len(columns) - 2))
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def midpoints(index) -> list:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def centres(index_1, index_2) -> list:
    """(i, j, related slew, constrained slew) at the centre of every cell of a grid,
    so that each lies off the grid in both axes."""
    return [(i, j, row, column) for i, row in enumerate(midpoints(index_1))
            for j, column in enumerate(midpoints(index_2))]


def edge_midpoints(index_1, index_2, i: int, j: int) -> dict:
    """Midpoints of the edges of cell (i, j), by the one axis in which each lies off the grid."""
    row = (index_1[i] + index_1[i + 1]) / 2
    column = (index_2[j] + index_2[j + 1]) / 2
    return {"index_1": [(row, index_2[j]), (row, index_2[j + 1])],
            "index_2": [(index_1[i], column), (index_1[i + 1], column)]}


def bound(value: float) -> float:
    return max(BOUND_SHARE * abs(value), BOUND_FLOOR)


def excess(searched: float, interpolated: float) -> float:
    """Error of the interpolated value in units of the bound; above 1 misses. Both
    are taken in ps to 1e-6 ps, so that a value at the bound is not lost to rounding."""
    if not (math.isfinite(searched) and math.isfinite(interpolated)):
        raise RunError("a searched or interpolated value is not finite")
    error = round(abs(interpolated - searched) * 1e12, 6)
    return error / round(bound(searched) * 1e12, 6)


def worst(items: list) -> dict:
    """The item whose error is largest against its bound, the first of equals."""
    if not items:
        raise RunError("no off-grid items to judge")
    chosen = items[0]
    for item in items[1:]:
        if item["excess"] > chosen["excess"]:
            chosen = item
    return chosen


def split_axes(edge_excess: dict, full: tuple = ()) -> list:
    """Axes to split in a cell whose centre misses: those whose edge midpoints miss,
    or the one with the larger error where neither does. Where neither misses and the
    axis of the larger error already holds MOST_POINTS (named in full), the other one
    is split if it has room, since neither edge shows which axis the error comes from."""
    if set(edge_excess) != set(AXES):
        raise RunError("edge errors must be given for both axes")
    missing = [axis for axis in AXES if edge_excess[axis] > 1.0]
    if missing:
        return missing
    ranked = sorted(AXES, key=lambda axis: -edge_excess[axis])
    return [next((axis for axis in ranked if axis not in full), ranked[0])]


def grown(index: list, interval: int) -> list:
    """The index with the midpoint of one interval added."""
    if not 0 <= interval < len(index) - 1:
        raise RunError(f"interval {interval} is outside an index of {len(index)} points")
    return sorted([*index, (index[interval] + index[interval + 1]) / 2])


def arc_label(arc, timing_type: str) -> str:
    """An arc of the off-grid check and of the left-out list: pin and timing type, with
    the condition where the arc has one."""
    return f"{arc.pin}/{timing_type}" + (f" when {arc.when}" if arc.when else "")


# each netlist of a cell is its own library, whose grid grows from its own checks
NETLISTS = ("extracted", "plain")


def path(cell: str, netlist: str = "extracted") -> Path:
    """The grid file of a cell's netlist: CELL.json for the extracted netlist, CELL.plain.json
    for the plain one."""
    if netlist not in NETLISTS:
        raise RunError(f"no grid file for a netlist '{netlist}'")
    return FOLDER / (f"{cell}.json" if netlist == "extracted" else f"{cell}.{netlist}.json")


def stored(cell: str, netlist: str = "extracted") -> dict:
    """The grid file of a cell's netlist as an object, empty where there is none."""
    return results.read_object(path(cell, netlist))


def added(cell: str, netlist: str = "extracted") -> dict:
    """Constraint index values that the off-grid check added to the kit's grid of a cell's
    netlist."""
    where = path(cell, netlist)
    found = stored(cell, netlist)
    if not found:
        return {axis: [] for axis in AXES}
    try:
        points = {axis: [float(value) for value in found[axis]] for axis in AXES}
    except (KeyError, TypeError, ValueError) as error:
        raise RunError(f"unreadable grid additions {where}: {error}") from None
    if any(not math.isfinite(value) or value <= 0 for values in points.values() for value in values):
        raise RunError(f"grid additions {where} hold a value that is no slew")
    return points


LEFT_KEYS = ("arc", "corner", "netlist", "table", "error_ps", "bound_ps")


def left_out(cell: str, netlist: str = "extracted") -> list:
    """Arcs of a cell's netlist that the growth left out, each at one corner, with the
    worst error that its check measured there."""
    where = path(cell, netlist)
    entries = stored(cell, netlist).get("left_out", [])
    if not isinstance(entries, list) or any(not isinstance(entry, dict) or set(entry) != set(LEFT_KEYS)
                                            for entry in entries):
        raise RunError(f"grid additions {where} hold a garbled left_out list")
    if any(entry["netlist"] != netlist for entry in entries):
        raise RunError(f"grid additions {where} leave out an arc of another netlist than {netlist}")
    return entries


def left_here(cell: str, corner: str, netlist: str) -> list:
    """The left-out entries of a cell at one corner and netlist."""
    return [entry for entry in left_out(cell, netlist) if entry["corner"] == corner]


def is_left_out(cell: str, arc: str, corner: str, netlist: str) -> bool:
    return any(entry["arc"] == arc for entry in left_here(cell, corner, netlist))


def extend(index: list, values: list) -> tuple:
    """The index with values added, and whether it would then exceed MOST_POINTS,
    in which case the index stays as it was."""
    wanted = sorted({*index, *values})
    if len(wanted) > MOST_POINTS:
        return list(index), True
    return wanted, False


def merged(kit_index: list, extra: list) -> list:
    values, overflow = extend(kit_index, extra)
    if overflow:
        raise RunError(f"a constraint axis of {len({*kit_index, *extra})} points exceeds {MOST_POINTS}")
    return values


def settle(index: dict, demands: dict, priority: dict | None = None) -> tuple:
    """The points to add and the arcs to leave out. demands maps each arc (a key of the
    caller's) to the values it asks for on each axis, and priority maps it to its worst
    error against the bound. An arc whose own points would take an axis past
    MOST_POINTS is left out. Where the other arcs' points together would, an axis takes
    them by the largest error that asks for each until it holds MOST_POINTS, and the
    rest wait for the check of the next round."""
    priority = priority or {}
    left = {key for key, asked in demands.items()
            if any(len({*index[axis], *asked.get(axis, ())}) > MOST_POINTS for axis in AXES)}
    wanted = {axis: {} for axis in AXES}
    for key, asked in demands.items():
        if key in left:
            continue
        for axis in AXES:
            for value in asked.get(axis, ()):
                if value not in index[axis]:
                    wanted[axis][value] = max(wanted[axis].get(value, 0.0), priority.get(key, 0.0))
    additions = {}
    for axis in AXES:
        room = max(0, MOST_POINTS - len(set(index[axis])))
        ranked = sorted(wanted[axis], key=lambda value: (-wanted[axis][value], value))
        additions[axis] = sorted(ranked[:room])
    return additions, left


def write(cell: str, points: dict, command: str, left: list = (), netlist: str = "extracted") -> Path:
    """Store the additions of a cell's netlist, keeping the arcs left out before and adding left."""
    where = path(cell, netlist)
    where.parent.mkdir(parents=True, exist_ok=True)
    kept = [*left_out(cell, netlist)]
    for entry in left:
        if set(entry) != set(LEFT_KEYS):
            raise RunError(f"a left-out arc needs {', '.join(LEFT_KEYS)}")
        if entry["netlist"] != netlist:
            raise RunError(f"a left-out arc of the {entry['netlist']} netlist is not stored in {where}")
        if not any(all(old[key] == entry[key] for key in ("arc", "corner", "netlist")) for old in kept):
            kept.append(dict(entry))
    # the rounds of a growth run stay with the points they added
    history = {key: value for key, value in stored(cell, netlist).items() if key in ("rounds", "seconds")}
    text = {"generated_by": command, **{axis: sorted(points[axis]) for axis in AXES},
            "left_out": sorted(kept, key=lambda entry: (entry["arc"], entry["corner"], entry["netlist"])),
            **history}
    where.write_text(json.dumps(text, indent=1) + "\n")
    return where
