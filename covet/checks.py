import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells, constrain, criteria, delay, grid, pulse
from . import kit as kits
from .errors import RunError
from .judge import STEPS_PER_D0, Judge, reference_round
from .search import RESOLUTION, Search
from .liberty import CONSTRAINT_TYPES
from .sheet import liberty_path

DIRECT_OFFSET = 2e-12
# the direct check runs at half the search's time step, so that a step too coarse shows
DIRECT_STEPS = 2 * STEPS_PER_D0
COINCIDENCE = 1e-16
NUDGE = 0.1e-12
REFERENCE_TOLERANCE = 0.01
PRINTED = 1e-6


def check_path(root: Path, corner: str, cell: str, name: str) -> Path:
    return Path(root) / "checks" / corner / f"{cell}.{name}.json"


def result_points(context, rows: list) -> list:
    """Points rebuilt from a results file, with the tabled value of each criterion."""
    related_index = context.grids["constraint"]["index_1"]
    constrained_index = context.grids["constraint"]["index_2"]
    points = []
    for row in rows:
        arcs = [arc for arc in context.cell.constraints
                if arc.pin == row["pin"] and arc.related == row["related_pin"]
                and row["timing_type"] in arc.timing_types.values()]
        if len(arcs) != 1:
            raise RunError(f"results row {row['pin']} {row['timing_type']} matches no arc of {context.cell.name}")
        arc = arcs[0]
        kind = next(kind for kind, name in arc.timing_types.items() if name == row["timing_type"])
        edge = row["table"].split("_")[0]
        related_slew = float(row["related_slew_ns"])
        constrained_slew = float(row["constrained_slew_ns"])
        try:
            position = (related_index.index(related_slew), constrained_index.index(constrained_slew))
        except ValueError:
            raise RunError(f"results row at slews {related_slew}, {constrained_slew} is off the grid") from None
        polarity = row.get("polarity") or None
        if (polarity is None) != (None in arc.polarities) or polarity not in (None, "0", "1"):
            raise RunError(f"results row {row['pin']} {row['timing_type']} has old output value {polarity!r}")
        point = constrain.Point(arc, kind, edge, *position, related_slew * 1e-9, constrained_slew * 1e-9,
                                context=context, polarity=None if polarity is None else int(polarity))
        point.values = {"pass-fail": float(row["pass_fail_ns"]) * 1e-9, "pushout": float(row["pushout_ns"]) * 1e-9}
        point.tabled_reference = float(row["reference_delay_ns"]) * 1e-9
        known = cells.histories(context.cell, arc)
        point.set_by = {criterion: row.get(f"set_by_{criterion.replace('-', '_')}") for criterion in point.values}
        if any(history not in known for history in point.set_by.values()):
            raise RunError(f"results row {point.key} names a history outside {', '.join(known)}")
        points.append(point)
    return points


def history_points(point) -> dict:
    """A point of each history of the case state of the point's arc."""
    return {history: constrain.Point(point.arc, point.kind, point.edge, point.row, point.column,
                                     point.related_slew, point.constrained_slew, context=point.context,
                                     polarity=point.polarity, history=history)
            for history in cells.histories(point.context.cell, point.arc)}


def _clear_of_probes(offset: float, probes: list, outward: float) -> tuple:
    moved = False
    while any(abs(offset - probe) < COINCIDENCE for probe in probes):
        offset += outward
        moved = True
    return offset, moved


CRITERION = re.compile(r"constraints from the (\S+) criterion")


def liberty_constraints(path: Path, cell: str) -> tuple:
    """The criterion and the constraint tables of one cell in a written Liberty."""
    if not path.exists():
        raise RunError(f"missing Liberty {path}")
    text = path.read_text()
    stated = CRITERION.search(text)
    if stated is None or stated.group(1) not in constrain.CRITERIA:
        raise RunError(f"{path} does not state its criterion")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise RunError(f"{path} does not parse: {error}") from None
    cells = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise RunError(f"{path} does not hold cell {cell} once")

    tables = {}
    for pin in cells[0].get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            timing_type = str(timing["timing_type"]).strip('"')
            if timing_type not in CONSTRAINT_TYPES:
                continue
            related = str(timing["related_pin"]).strip('"')
            when = timing.get("when")
            when = None if when is None else str(when).strip('"')
            for group in timing.groups:
                try:
                    index_1 = [float(value) for value in group.get_array("index_1")[0]]
                    index_2 = None
                    if timing_type != "min_pulse_width":
                        index_2 = [float(value) for value in group.get_array("index_2")[0]]
                    values = [[float(value) for value in row] for row in group.get_array("values")]
                except (KeyError, IndexError, TypeError, ValueError) as error:
                    raise RunError(f"{path} {pin_name} {timing_type} {group.group_name} is unreadable: "
                                   f"{error}") from None
                key = (pin_name, related, timing_type, group.group_name, when)
                if key in tables:
                    raise RunError(f"{path} holds {key} twice")
                tables[key] = (index_1, index_2, values)
    return stated.group(1), tables


def table_key(arc, timing_type: str, edge: str) -> tuple:
    """Key of an arc's table in liberty_constraints, which holds its condition."""
    return (arc.pin, arc.related, timing_type, f"{edge}_constraint", arc.when)


def _named(key: tuple) -> str:
    return " ".join(key[:4]) + (f" when {key[4]}" if key[4] else "")


def _tabled(tables: dict, point, where: str) -> float:
    key = table_key(point.arc, point.arc.timing_types[point.kind], point.edge)
    if key not in tables:
        raise RunError(f"{where} has no {_named(key)} table")
    index_1, index_2, values = tables[key]
    try:
        row = next(i for i, value in enumerate(index_1) if abs(value * 1e-9 - point.related_slew) < 1e-15)
        column = next(j for j, value in enumerate(index_2) if abs(value * 1e-9 - point.constrained_slew) < 1e-15)
    except StopIteration:
        raise RunError(f"{where} {_named(key)} lacks the point at slews {point.related_slew}, "
                       f"{point.constrained_slew}") from None
    return values[row][column] * 1e-9


def on_grid(value: float, index: list) -> bool:
    """Whether a slew in seconds is one of the index values in ns."""
    return any(abs(value - point * 1e-9) <= 1e-6 * point * 1e-9 for point in index)


def direct(context, keys: list | None = None, kit_points: bool = False) -> dict:
    """Fresh transients at each constraint plus and minus 2 ps, for both criteria. The
    criterion that the Liberty was written from is read from the Liberty itself, so
    the check judges the model and not only the results it came from. With
    kit_points, only the points at the kit's own index values are checked, and the
    report says so."""
    results = constrain.results_path(context)
    comments, rows = constrain.read_csv(results)
    fraction = constrain.stated_fraction(comments, str(results))
    probes = constrain.read_probes(constrain.probes_path(results))

    liberty = liberty_path(context.build, context.corner.name, context.cell)
    written, tables = liberty_constraints(liberty, context.cell.full_name)
    constraint_keys, pulse_keys = pulse.split_keys(keys)
    every = result_points(context, rows)
    searched = {point.key: (dict(point.values), point.set_by) for point in every}
    gone = {entry["arc"] for entry in grid.left_here(context.cell.name, context.corner.name, context.netlist_kind)}
    points = [point for point in constrain.select(every, constraint_keys)
              if grid.arc_label(point.arc, point.arc.timing_types[point.kind]) not in gone]
    kit_index = kits.cell_grids(context.kit, context.cell.name, context.build)["constraint"]
    if kit_points:
        points = [point for point in points if on_grid(point.related_slew, kit_index["index_1"])
                  and on_grid(point.constrained_slew, kit_index["index_2"])]
    for point in points:
        point.values[written] = _tabled(tables, point, str(liberty))
    judge = Judge(context.pool, fraction)
    every_width, widths = [], []
    if keys is None or pulse_keys:
        every_width, widths = pulse_selection(context, fraction, str(liberty), pulse_keys)
        if kit_points:
            widths = [point for point in widths if on_grid(point.slew, kit_index["index_1"])]
    histories = {point.key: history_points(point) for point in points}
    reference_round(judge, [*points, *widths, *(other for each in histories.values() for other in each.values())])

    plan = direct_plan(points, written, searched, histories, probes)
    requests = [(history, offset, history.reference, history.reference, DIRECT_STEPS)
                for history, _, _, _, offset, *_ in plan]

    pulse_plan = pulse_cases(context, tables, written, str(liberty), every_width, widths)
    every_outcome = judge.simulate([*requests, *(request for *_, request in pulse_plan)])
    outcomes, pulse_outcomes = every_outcome[:len(requests)], every_outcome[len(requests):]

    items = []
    for (point, key, criterion, value, offset, expected, moved, source), (seen, expectation, _) in zip(plan, outcomes):
        passed = criteria.judge(seen, expectation, fraction)[criterion]
        items.append({
            "point": key, "criterion": criterion, "source": source, "history": point.history,
            "value_ps": value * 1e12, "offset_ps": offset * 1e12,
            "must": "pass" if expected else "fail", "result": "pass" if passed else "fail",
            "ok": passed == expected, "moved_off_probe": moved,
        })
    for (point, criterion, source, value, width, expected, _), (seen, expectation, _) in zip(pulse_plan, pulse_outcomes):
        passed = criteria.judge(seen, expectation, fraction)[criterion]
        items.append({
            "point": point.key, "criterion": criterion, "source": source,
            "value_ps": value * 1e12, "offset_ps": width * 1e12,
            "must": "pass" if expected else "fail", "result": "pass" if passed else "fail",
            "ok": passed == expected, "moved_off_probe": False,
        })
    return {"check": "direct", "netlist": str(context.netlist.path), "liberty": str(liberty),
            "liberty_criterion": written, "bound_ps": DIRECT_OFFSET * 1e12,
            "subset": "the kit's index values" if kit_points else "every table point",
            "items": items, "failed": sum(1 for item in items if not item["ok"]),
            "transients": judge.transients}


def direct_plan(points: list, written: str, searched: dict, histories: dict, probes: dict) -> list:
    """Cases of the direct check, as (history point, key, criterion, value, offset, must
    pass, moved off a probe, source). Every history must pass 2 ps above a value and the
    history that set it must fail 2 ps below. The table of an arc searched at both old
    output values holds the larger, which must fail 2 ps short only at the old value
    that set it."""
    plan = []

    def add(history, key, criterion, value, sign, expected, source):
        offset, moved = _clear_of_probes(value + sign * DIRECT_OFFSET, probes[key], sign * NUDGE)
        plan.append((history, key, criterion, value, offset, expected, moved, source))

    for point in points:
        key = point.key
        if key not in probes:
            raise RunError(f"no search probes recorded for {key}")
        own_values, set_by = searched[key]
        for criterion, value in point.values.items():
            source = "liberty" if criterion == written else "results"
            own = own_values[criterion]
            setter = histories[key][set_by[criterion]]
            for history in histories[key].values():
                add(history, key, criterion, value, +1, True, source)
            if point.polarity is not None and criterion == written and own < value:
                for history in histories[key].values():
                    add(history, key, criterion, own, +1, True, "results")
                add(setter, key, criterion, own, -1, False, "results")
            else:
                add(setter, key, criterion, value, -1, False, source)
    return plan


def pulse_selection(context, fraction: float, where: str, keys: list | None = None) -> tuple:
    """Every pulse point of the results, and those that keys name (all where None)."""
    comments, rows = pulse.read_csv(pulse.results_path(context))
    if constrain.stated_fraction(comments, f"{where} pulse widths") != fraction:
        raise RunError(f"{where}: the pulse widths were searched with another f than the constraints")
    every = pulse.result_points(context, rows)
    points = every
    if keys is not None:
        known = {point.key: point for point in every}
        unknown = [key for key in keys if key not in known]
        if unknown:
            raise RunError(f"no pulse width {unknown[0]} in the results of {context.cell.name}")
        points = [known[key] for key in dict.fromkeys(keys)]
    return every, points


def pulse_cases(context, tables: dict, written: str, where: str, every: list, points: list) -> list:
    """Pulse widths to simulate again, as (point, criterion, source, value, width,
    must pass, request), for points whose D0 is known. Each searched width must pass
    and fail 2 ps short of it, unless it is the floor. The Liberty's width must pass
    at both captured values and fail 2 ps short at the value that set it."""
    plan = []

    def add(point, criterion, source, value, width, expected):
        # a floor read back from 7 printed digits can lie a hair below the floor itself
        if abs(width - point.floor) <= PRINTED * point.floor:
            width = point.floor
        # a width has no margin, so it is checked at the search's own step: at half that step the
        # searched widths moved by fractions of a ps, which no check at the value can absorb
        request = (point, width, point.reference, point.reference, pulse.STEPS)
        plan.append((point, criterion, source, value, width, expected, request))

    for point in points:
        for criterion in constrain.CRITERIA:
            value = point.values[criterion]
            add(point, criterion, "results", value, value, True)
            if value - DIRECT_OFFSET > point.floor * (1 + PRINTED):
                add(point, criterion, "results", value - DIRECT_OFFSET, value - DIRECT_OFFSET, False)

        key = (point.pin, point.pin, "min_pulse_width", pulse.TABLES[point.level], None)
        if key not in tables:
            raise RunError(f"{where} has no {_named(key)} table")
        index_1, _, values = tables[key]
        rows_at = [i for i, slew in enumerate(index_1) if abs(slew * 1e-9 - point.slew) < 1e-15]
        if len(rows_at) != 1:
            raise RunError(f"{where} {_named(key)} lacks the clock slew {point.slew * 1e9:g} ns")
        tabled = values[0][rows_at[0]] * 1e-9
        add(point, written, "liberty", tabled, tabled, True)
        others = [other.values[written] for other in every if other.key != point.key and other.pin == point.pin
                  and other.level == point.level and other.row == point.row]
        if point.values[written] >= max(others, default=-math.inf) and tabled - DIRECT_OFFSET > point.floor * (1 + PRINTED):
            add(point, written, "liberty", tabled, tabled - DIRECT_OFFSET, False)
    return plan


# an off-grid search starts from the interpolated value, this many bounds to either side,
# and closes at the larger of the search's resolution and this share of the bound there
OFFGRID_BRACKET = 2.0
OFFGRID_RESOLUTION_SHARE = 1 / 8


@dataclass
class OffgridPoint(constrain.Point):
    """A point between grid values, named by its slews, with the value that the
    written table interpolates there."""

    interpolated: float = math.nan
    cell: tuple = ()
    place: str = "centre"

    @property
    def table(self) -> str:
        return f"{grid.arc_label(self.arc, self.arc.timing_types[self.kind])}/{self.edge}_constraint"

    @property
    def key(self) -> str:
        polarity = "" if self.polarity is None else f"/{self.polarity}"
        return f"{self.table}/{self.related_slew * 1e9:g}/{self.constrained_slew * 1e9:g}{polarity}"

    @property
    def label(self) -> str:
        polarity = "" if self.polarity is None else f" at polarity {self.polarity}"
        return f"{self.table}({self.related_slew * 1e9:g},{self.constrained_slew * 1e9:g}){polarity}"


def offgrid_points(context, tables: dict, place: str = "centre", cells: dict | None = None) -> list:
    """Points at the centre of every cell of each constraint table, or, with place
    index_1 or index_2, at the midpoints of the edges of the given cells that lie off
    the grid in that axis alone."""
    points = []
    gone = {entry["arc"] for entry in grid.left_here(context.cell.name, context.corner.name, context.netlist_kind)}
    for arc in context.cell.constraints:
        for kind, timing_type in arc.timing_types.items():
            if grid.arc_label(arc, timing_type) in gone:
                continue
            for edge in arc.edges:
                key = table_key(arc, timing_type, edge)
                if key not in tables:
                    raise RunError(f"the Liberty has no {_named(key)} table")
                index_1, index_2, values = tables[key]
                if len(index_1) < 2 or len(index_2) < 2:
                    raise RunError(f"the {_named(key)} table has no cell between grid points")
                if place == "centre":
                    chosen = [((i, j), row, column) for i, j, row, column in grid.centres(index_1, index_2)]
                else:
                    chosen = [((i, j), row, column) for i, j in (cells or {}).get(key, [])
                              for row, column in grid.edge_midpoints(index_1, index_2, i, j)[place]]
                for cell, row, column in chosen:
                    try:
                        interpolated = grid.interpolate_bilinear(index_1, index_2, values, row, column) * 1e-9
                    except ValueError as error:
                        raise RunError(f"the {_named(key)} table cannot be interpolated: {error}") from None
                    # an arc searched at both old values (or select levels) is written with the larger,
                    # so both are searched here too
                    for polarity in arc.polarities:
                        point = OffgridPoint(arc, kind, edge, *cell, row * 1e-9, column * 1e-9, context=context,
                                             polarity=polarity, cell=cell, place=place)
                        point.interpolated = interpolated
                        points.append(point)
    return points


def offgrid_items(points: list, criterion: str) -> list:
    """One item a table, place, grid cell and point: the value of a point searched at
    both polarities is the larger, as the Liberty takes it."""
    grouped = {}
    for point in points:
        # an edge midpoint that two cells share is an item of each
        key = (point.table, point.place, tuple(point.cell), point.related_slew, point.constrained_slew)
        grouped.setdefault(key, []).append(point)
    return [offgrid_item(max(found, key=lambda point: point.table_value(criterion)), criterion)
            for found in grouped.values()]


def offgrid_resolution(interpolated: float) -> float:
    """Where an off-grid search closes: an eighth of the bound at the interpolated value,
    and the search's own resolution at least. The value found then lies within an
    eighth of the bound of the boundary, where the 0.5 ps of the table search is a
    quarter of the 2 ps floor of the bound."""
    return max(RESOLUTION, OFFGRID_RESOLUTION_SHARE * grid.bound(interpolated))


def search_offgrid(context, points: list, criterion: str, fraction: float) -> int:
    """Fresh bisections of one criterion, each from a bracket around the interpolated
    value that widens and then falls back to the cold bracket where it is wrong. A
    point that two cells share is searched once."""
    unique = {}
    for point in points:
        unique.setdefault(point.key, point)
    searched = list(unique.values())

    judge = Judge(context.pool, fraction)
    reference_round(judge, searched)
    for point in searched:
        width = OFFGRID_BRACKET * grid.bound(point.interpolated)
        cold = constrain.pass_end(point)
        point.searches = {criterion: Search(f"{point.label} {criterion}", point.interpolated + width,
                                            point.interpolated - width, cold=(cold, -cold),
                                            resolution=offgrid_resolution(point.interpolated))}
    constrain.run_searches(judge, searched, None)
    for point in points:
        point.searches = unique[point.key].searches
        point.others = unique[point.key].others
    return judge.transients


def offgrid_item(point: OffgridPoint, criterion: str) -> dict:
    searched = point.table_value(criterion)
    excess = grid.excess(searched, point.interpolated)
    return {
        "table": point.table, "place": point.place, "cell": list(point.cell),
        "related_slew_ns": round(point.related_slew * 1e9, 9),
        "constrained_slew_ns": round(point.constrained_slew * 1e9, 9), "searched_ps": searched * 1e12,
        "interpolated_ps": point.interpolated * 1e12,
        "error_ps": (point.interpolated - searched) * 1e12, "bound_ps": grid.bound(searched) * 1e12,
        "excess": excess, "ok": excess <= 1.0,
    }


def table_names(cell) -> list:
    """The names of the constraint tables of a cell, as OffgridPoint.table gives them."""
    return [f"{grid.arc_label(arc, timing_type)}/{edge}_constraint" for arc in cell.constraints
            for timing_type in arc.timing_types.values() for edge in arc.edges]


def only_tables(points: list, only: list | None, cell) -> list:
    """The points of the tables that only names, all where it is None."""
    if only is None:
        return points
    unknown = sorted(set(only) - set(table_names(cell)))
    if unknown:
        raise RunError(f"{cell.name} has no constraint table {unknown[0]}")
    return [point for point in points if point.table in only]


def offgrid(context, grow: bool = False, only: list | None = None) -> dict:
    """Fresh searches at the centre of every cell of each constraint table of the
    written Liberty, under the criterion it was written from, against bilinear
    interpolation of that table. With grow, the edges of each cell whose centre
    misses are searched too, and the report names the index values to add. With
    only, the tables that it names alone are searched, and the report says so."""
    results = constrain.results_path(context)
    comments, _ = constrain.read_csv(results)
    fraction = constrain.stated_fraction(comments, str(results))
    liberty = liberty_path(context.build, context.corner.name, context.cell)
    written, tables = liberty_constraints(liberty, context.cell.full_name)

    points = only_tables(offgrid_points(context, tables), only, context.cell)
    left = grid.left_here(context.cell.name, context.corner.name, context.netlist_kind)
    if not points and (only is not None or not left):
        raise RunError(f"{context.cell.name} at {context.corner.name} has no constraint table to check off the "
                       "grid" + (" among those named" if only is not None else ""))
    # where the growth left every arc out here, there is nothing to judge, and the report says so
    transients = search_offgrid(context, points, written, fraction) if points else 0
    items = offgrid_items(points, written)

    additions = {axis: [] for axis in grid.AXES}
    asked = {}
    if grow:
        missing = {}
        failed = {(item["table"], tuple(item["cell"])) for item in items if not item["ok"]}
        for point in points:
            if (point.table, tuple(point.cell)) in failed:
                key = table_key(point.arc, point.arc.timing_types[point.kind], point.edge)
                if point.cell not in missing.setdefault(key, []):
                    missing[key].append(point.cell)
        edges = {axis: offgrid_points(context, tables, axis, missing) for axis in grid.AXES}
        searched = [point for axis in grid.AXES for point in edges[axis]]
        if searched:
            transients += search_offgrid(context, searched, written, fraction)
        items.extend(offgrid_items(searched, written))
        full = tuple(axis for axis in grid.AXES if len(context.grids["constraint"][axis]) >= grid.MOST_POINTS)
        additions = growth(items, full)
        asked = table_growth(items, full)

    worst = {}
    for item in items:
        if item["place"] == "centre":
            worst.setdefault(item["table"], []).append(item)
    indices = table_indices(tables)
    return {"check": "offgrid", "cell": context.cell.name, "corner": context.corner.name,
            "netlist_kind": context.netlist_kind, "netlist": str(context.netlist.path), "liberty": str(liberty),
            "index": [{"index_1": list(index_1), "index_2": list(index_2)} for index_1, index_2 in indices],
            "left_out": left, "tables": "every table" if only is None else sorted(only),
            "resolution": f"{100 * OFFGRID_RESOLUTION_SHARE:g} % of the bound, {RESOLUTION * 1e12:g} ps at least",
            "liberty_criterion": written, "bound_pct": 100 * grid.BOUND_SHARE,
            "bound_ps": grid.BOUND_FLOOR * 1e12, "items": items,
            "worst": {table: grid.worst(chosen) for table, chosen in sorted(worst.items())},
            "points": sum(1 for item in items if item["place"] == "centre"),
            "failed": sum(1 for item in items if item["place"] == "centre" and not item["ok"]),
            "grown": grow, "additions": additions, "asked": asked, "transients": transients}


def table_indices(tables: dict) -> list:
    """The distinct index vectors of the two-axis tables of liberty_constraints; a
    pulse width's table has one axis and is passed by."""
    return sorted({(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in tables.values()
                   if index_2 is not None})


def table_growth(items: list, full: tuple = ()) -> dict:
    """Index values that each table asks for: for each cell whose centre misses, the
    midpoint of its interval on each axis that grid.split_axes chooses from its edge
    midpoints, full naming the axes that already hold grid.MOST_POINTS."""
    asked = {}
    for item in items:
        if item["place"] != "centre" or item["ok"]:
            continue
        edges = {axis: [other["excess"] for other in items
                        if other["place"] == axis and other["table"] == item["table"]
                        and other["cell"] == item["cell"]] for axis in grid.AXES}
        if any(len(found) != 2 for found in edges.values()):
            raise RunError(f"the edges of the cell at {item['related_slew_ns']:g}, "
                           f"{item['constrained_slew_ns']:g} ns of {item['table']} were not all searched")
        for axis in grid.split_axes({axis: max(found) for axis, found in edges.items()}, full):
            value = item["related_slew_ns"] if axis == "index_1" else item["constrained_slew_ns"]
            asked.setdefault(item["table"], {name: set() for name in grid.AXES})[axis].add(value)
    return {table: {axis: sorted(values) for axis, values in found.items()} for table, found in asked.items()}


def growth(items: list, full: tuple = ()) -> dict:
    """Index values to add for all tables together."""
    additions = {axis: set() for axis in grid.AXES}
    for found in table_growth(items, full).values():
        for axis in grid.AXES:
            additions[axis].update(found[axis])
    return {axis: sorted(values) for axis, values in additions.items()}


def arc_of(table: str) -> str:
    """The arc of a table named by OffgridPoint.table."""
    return table.rsplit("/", 1)[0]


def reference(context) -> dict:
    """D0 of the constraint results against the output-arc deck that times the same
    move at the same slew and load, for each output edge that the data pin's setup
    captures. Only the setup of the cell's first data arc is compared, because a
    recovery point (the setup of a clear pin) times the release of the clear and not
    the data. A flip-flop's D0 runs from the clock edge, a latch's from the data edge
    with the latch open, and a clock gate's from the clock with the gate enabled."""
    constraint = next((arc for arc in context.cell.constraints if not arc.clear), None)
    if constraint is None:
        raise RunError(f"{context.cell.name} has no data arc whose D0 could be compared")
    source = constraint.pin if constraint.transparent else constraint.related
    arcs = [arc for arc in context.cell.delays if arc.related == source
            and delay.BENCHES.get(arc.timing_type) in (delay.CAPTURE, delay.COMBINATIONAL)]
    if not arcs:
        raise RunError(f"{context.cell.name} has no {source} to output arc to compare with")
    arc = arcs[0]
    comments, rows = constrain.read_csv(constrain.results_path(context))
    points = result_points(context, rows)
    slew = min(context.grids["delay"]["index_1"]) * 1e-9
    # a flip-flop's hold and its clock's pulse widths share the relaxed capture of setup for
    # each output edge, so they stand in where the growth left the setup arc out here
    labels = {kind: grid.arc_label(constraint, timing_type) for kind, timing_type in constraint.timing_types.items()}
    left = grid.left_out(context.cell.name, context.netlist_kind)
    gone = {kind for kind, label in labels.items()
            if left and grid.is_left_out(context.cell.name, label, context.corner.name, context.netlist_kind)}
    kind = "setup"
    if not constraint.transparent and "setup" in gone:
        kind = "hold" if "hold" not in gone else "pulse"
    wanted = set()
    for edge in constraint.edges:
        probe = constrain.Point(constraint, "setup" if kind == "pulse" else kind, edge, 0, 0, slew, slew,
                                context=context)
        _, old, new = constrain.point_levels(probe)
        if old != new:
            wanted.add("rise" if new > old else "fall")
    tabled = {}
    if kind == "pulse":
        _, widths = pulse.read_csv(pulse.results_path(context))
        for row in widths:
            try:
                at = abs(float(row["related_slew_ns"]) * 1e-9 - slew) < 1e-15
                value = float(row["reference_delay_ns"]) * 1e-9
            except (KeyError, TypeError, ValueError):
                raise RunError(f"unreadable pulse row of {context.cell.name} in the reference check") from None
            if row["pin"] == constraint.related and at:
                tabled.setdefault(row["output_edge"], value)
    else:
        for point in points:
            _, old, new = constrain.point_levels(point)
            timed = point.constrained_slew if constraint.transparent else point.related_slew
            if (point.kind == kind and point.arc is constraint and point.column == 0 and point.row == 0
                    and old != new and abs(timed - slew) < 1e-15):
                tabled[constrain.output_edge(point)] = point.tabled_reference
    if not wanted or set(tabled) != wanted:
        raise RunError(f"the {'pulse width' if kind == 'pulse' else 'constraint'} results lack the "
                       f"{constraint.related if kind == 'pulse' else constraint.pin} {kind} points at the "
                       "smallest slews")

    bench = delay.bench(arc)
    scale = max(tabled.values())
    load = min(context.grids["delay"]["index_2"]) * 1e-12
    case = bench.case(context, "c0", slew, load, 4 * scale, scale)
    values = delay._run(context, arc, [case])
    if not bench.settled(values, "c0", context.vdd):
        raise RunError("the output-arc deck did not settle in the reference check")
    entry = bench.entry(values, case, "c0")

    items = []
    for edge in ("rise", "fall"):
        if edge not in tabled:
            continue
        measured = entry[f"cell_{edge}"]
        error = abs(tabled[edge] - measured) / measured
        items.append({"edge": edge, "arc": f"{arc.related} to {arc.pin}", "d0_ps": tabled[edge] * 1e12,
                      "delay_deck_ps": measured * 1e12, "error_pct": 100 * error,
                      "ok": math.isfinite(error) and error <= REFERENCE_TOLERANCE})
    return {"check": "reference", "tolerance_pct": 100 * REFERENCE_TOLERANCE, "items": items,
            "d0_from": "the clock's pulse widths" if kind == "pulse" else f"the {kind} points",
            "failed": sum(1 for item in items if not item["ok"])}


def write(report: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path
