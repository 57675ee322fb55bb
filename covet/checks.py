import json
import math
from pathlib import Path

from . import constrain, criteria, delay
from .errors import RunError

DIRECT_OFFSET = 2e-12
COINCIDENCE = 1e-16
NUDGE = 0.1e-12
REFERENCE_TOLERANCE = 0.01


def check_path(root: Path, corner: str, cell: str, name: str) -> Path:
    return Path(root) / "checks" / corner / f"{cell}.{name}.json"


def _fraction(comments: list) -> float:
    for line in comments:
        match = constrain.FRACTION.search(line) if line.startswith("pushout:") else None
        if match:
            return float(match.group(1))
    raise RunError("constraint results do not state f")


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
        point = constrain.Point(arc, kind, edge, *position, related_slew * 1e-9, constrained_slew * 1e-9)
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


def direct(context) -> dict:
    """Fresh transients at each tabled value plus and minus 2 ps, for both criteria."""
    results = constrain.results_path(context)
    comments, rows = constrain.read_csv(results)
    fraction = _fraction(comments)
    probes_file = constrain.probes_path(results)
    if not probes_file.exists():
        raise RunError(f"missing search probes {probes_file}")
    probes = json.loads(probes_file.read_text())

    points = result_points(context, rows)
    judge = constrain.Judge(context, fraction)
    constrain.reference_round(judge, points)

    requests = []
    plan = []
    for point in points:
        key = constrain.point_key(point.arc.pin, point.arc.timing_types[point.kind], f"{point.edge}_constraint",
                                  point.row, point.column)
        if key not in probes:
            raise RunError(f"no search probes recorded for {key}")
        for criterion, value in point.values.items():
            for sign, expected in ((+1, True), (-1, False)):
                offset, moved = _clear_of_probes(value + sign * DIRECT_OFFSET, probes[key], sign * NUDGE)
                plan.append((point, key, criterion, value, offset, expected, moved))
                requests.append((point, offset, point.reference, point.reference, constrain.STEPS_PER_D0))

    outcomes = constrain._by_arc(judge, requests)
    items = []
    for (point, key, criterion, value, offset, expected, moved), (seen, expectation) in zip(plan, outcomes):
        passed = criteria.judge(seen, expectation, fraction)[criterion]
        items.append({
            "point": key, "criterion": criterion, "value_ps": value * 1e12, "offset_ps": offset * 1e12,
            "must": "pass" if expected else "fail", "result": "pass" if passed else "fail",
            "ok": passed == expected, "moved_off_probe": moved,
        })
    return {"check": "direct", "netlist": str(context.netlist.path), "bound_ps": DIRECT_OFFSET * 1e12,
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
