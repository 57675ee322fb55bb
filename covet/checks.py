import json
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import constrain, criteria, delay
from .errors import RunError
from .liberty import CONSTRAINT_TYPES
from .sheet import liberty_path

DIRECT_OFFSET = 2e-12
COINCIDENCE = 1e-16
NUDGE = 0.1e-12
REFERENCE_TOLERANCE = 0.01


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
        point = constrain.Point(arc, kind, edge, *position, related_slew * 1e-9, constrained_slew * 1e-9,
                                context=context)
        point.values = {"pass-fail": float(row["pass_fail_ns"]) * 1e-9, "pushout": float(row["pushout_ns"]) * 1e-9}
        point.tabled_reference = float(row["reference_delay_ns"]) * 1e-9
        points.append(point)
    return points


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
            for group in timing.groups:
                index_1 = [float(value) for value in group.get_array("index_1")[0]]
                index_2 = [float(value) for value in group.get_array("index_2")[0]]
                values = [[float(value) for value in row] for row in group.get_array("values")]
                key = (pin_name, related, timing_type, group.group_name)
                if key in tables:
                    raise RunError(f"{path} holds {key} twice")
                tables[key] = (index_1, index_2, values)
    return stated.group(1), tables


def _tabled(tables: dict, point, where: str) -> float:
    key = (point.arc.pin, point.arc.related, point.arc.timing_types[point.kind], f"{point.edge}_constraint")
    if key not in tables:
        raise RunError(f"{where} has no {' '.join(key)} table")
    index_1, index_2, values = tables[key]
    try:
        row = next(i for i, value in enumerate(index_1) if abs(value * 1e-9 - point.related_slew) < 1e-15)
        column = next(j for j, value in enumerate(index_2) if abs(value * 1e-9 - point.constrained_slew) < 1e-15)
    except StopIteration:
        raise RunError(f"{where} {' '.join(key)} lacks the point at slews {point.related_slew}, "
                       f"{point.constrained_slew}") from None
    return values[row][column] * 1e-9


def direct(context, keys: list | None = None) -> dict:
    """Fresh transients at each constraint plus and minus 2 ps, for both criteria. The
    criterion that the Liberty was written from is read from the Liberty itself, so
    the check judges the model and not only the results it came from."""
    results = constrain.results_path(context)
    comments, rows = constrain.read_csv(results)
    fraction = constrain.stated_fraction(comments, str(results))
    probes = constrain.read_probes(constrain.probes_path(results))

    liberty = liberty_path(context.build, context.corner.name, context.cell)
    written, tables = liberty_constraints(liberty, context.cell.full_name)
    points = constrain.select(result_points(context, rows), keys)
    for point in points:
        point.values[written] = _tabled(tables, point, str(liberty))
    judge = constrain.Judge(context.pool, fraction)
    constrain.reference_round(judge, points)

    requests = []
    plan = []
    for point in points:
        key = point.key
        if key not in probes:
            raise RunError(f"no search probes recorded for {key}")
        for criterion, value in point.values.items():
            for sign, expected in ((+1, True), (-1, False)):
                offset, moved = _clear_of_probes(value + sign * DIRECT_OFFSET, probes[key], sign * NUDGE)
                plan.append((point, key, criterion, value, offset, expected, moved))
                requests.append((point, offset, point.reference, point.reference, constrain.STEPS_PER_D0))

    outcomes = judge.simulate(requests)
    items = []
    for (point, key, criterion, value, offset, expected, moved), (seen, expectation, _) in zip(plan, outcomes):
        passed = criteria.judge(seen, expectation, fraction)[criterion]
        items.append({
            "point": key, "criterion": criterion, "source": "liberty" if criterion == written else "results",
            "value_ps": value * 1e12, "offset_ps": offset * 1e12,
            "must": "pass" if expected else "fail", "result": "pass" if passed else "fail",
            "ok": passed == expected, "moved_off_probe": moved,
        })
    return {"check": "direct", "netlist": str(context.netlist.path), "liberty": str(liberty),
            "liberty_criterion": written, "bound_ps": DIRECT_OFFSET * 1e12,
            "items": items, "failed": sum(1 for item in items if not item["ok"]),
            "transients": judge.transients}


def reference(context) -> dict:
    """D0 of the constraint results against the output-arc deck at the same
    clock slew and load, for both output edges."""
    comments, rows = constrain.read_csv(constrain.results_path(context))
    points = result_points(context, rows)
    slew = min(context.grids["delay"]["index_1"]) * 1e-9
    chosen = {}
    for point in points:
        if point.kind == "setup" and point.column == 0 and abs(point.related_slew - slew) < 1e-15:
            chosen[point.edge] = point
    if set(chosen) != {"rise", "fall"}:
        raise RunError("the constraint results lack the setup points at the smallest slews")

    arc = next(arc for arc in context.cell.delays if arc.related == chosen["rise"].arc.related)
    scale = max(point.tabled_reference for point in chosen.values())
    load = min(context.grids["delay"]["index_2"]) * 1e-12
    case = delay.delay_case(context, "c0", slew, load, 4 * scale, scale)
    values = delay._run(context, arc, [case])
    if not delay._settled(values, "c0", context.vdd):
        raise RunError("the output-arc deck did not settle in the reference check")
    entry = delay._entry(values, case, "c0")

    items = []
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        tabled = chosen[edge].tabled_reference
        measured = entry[table]
        error = abs(tabled - measured) / measured
        items.append({"edge": edge, "d0_ps": tabled * 1e12, "delay_deck_ps": measured * 1e12,
                      "error_pct": 100 * error, "ok": math.isfinite(error) and error <= REFERENCE_TOLERANCE})
    return {"check": "reference", "tolerance_pct": 100 * REFERENCE_TOLERANCE, "items": items,
            "failed": sum(1 for item in items if not item["ok"])}


def write(report: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path
