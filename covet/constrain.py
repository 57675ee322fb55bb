import json
import itertools
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import criteria, results
from .context import format_params
from .errors import RunError
from .search import RESOLUTION, Search, bisect

TEMPLATE = "constraint.sp.j2"
REQUIRED = ("vobs", "vmax", "vmin")
MAY_FAIL = ("tx",)
CRITERIA = ("pass-fail", "pushout")

FRACTION = re.compile(r"f = ([0-9.eE+-]+)")

GUESS = 1e-9
GUESS_DOUBLINGS = 5
WARM_MARGIN = 64e-12
SETTLE = 4.0
STEPS_PER_D0 = 50.0
GUESS_STEPS = 200.0


@dataclass
class Point:
    """One table entry of one arc: the searches of both criteria share its cases."""

    arc: object
    kind: str
    edge: str
    row: int
    column: int
    related_slew: float
    constrained_slew: float
    reference: float = math.nan
    searches: dict = field(default_factory=dict)

    @property
    def label(self) -> str:
        return (f"{self.arc.pin}/{self.arc.timing_types[self.kind]}/{self.edge}_constraint"
                f"[{self.row},{self.column}]")


def levels(kind: str, edge: str) -> tuple:
    """Constrained pin levels (before, between, after) and the output's old and new values."""
    rises = edge == "rise"
    if kind == "setup":
        start = 0 if rises else 1
        return (start, 1 - start, 1 - start), start, 1 - start
    captured = 0 if rises else 1
    return (1 - captured, captured, 1 - captured), 1 - captured, captured


def timeline(context, point: Point, offset: float, scale: float, reference: float,
             steps: float = STEPS_PER_D0) -> tuple:
    """Case parameters for one offset, with every setting edge a few scales away
    from the edges that matter."""
    fast = context.full_ramp(min(context.grids["constraint"]["index_1"]) * 1e-9)
    related_ramp = context.full_ramp(point.related_slew)
    data_ramp = context.full_ramp(point.constrained_slew)
    settle = SETTLE * scale

    start = scale
    fall = start + fast + settle
    earliest_related = fall + fast + settle + related_ramp / 2
    data_free = start + fast + settle

    (first, second, third), old, new = levels(point.kind, point.edge)
    if point.arc.related_edge == "rise":
        low, high = 0, 1
    else:
        low, high = 1, 0

    if point.kind == "setup":
        related = max(earliest_related, data_free + data_ramp / 2 + offset)
        edge_one = related - offset
        edge_two = None
    else:
        # the data holds the captured value for a settle time before the late edge starts
        lead = max(related_ramp / 2 + data_ramp / 2 + settle, data_ramp - offset + settle)
        related = max(earliest_related, data_free + data_ramp / 2 + lead)
        edge_one = related - lead
        edge_two = related + offset

    observe = related + 4.0 * reference
    stop = observe + scale / 5.0
    if edge_two is None:
        edge_two = max(stop, edge_one) + 2.0 * data_ramp

    params = {
        "r0": low, "r1": high,
        "ta": start, "tb": fall, "tc": related - related_ramp / 2,
        "rf": fast, "rc": related_ramp, "rd": data_ramp,
        "d0": first, "d1": second, "d2": third,
        "t1": edge_one, "t2": edge_two,
    }
    expected = criteria.Expectation(context.vdd, old, new, related, reference)
    window = {"start": related - related_ramp / 2, "observe": observe, "stop": stop,
              "step": min(scale, reference) / steps}
    return params, window, expected


class Judge:
    """Turns requested offsets into cases, runs them, and judges both criteria."""

    def __init__(self, context, fraction: float):
        self.context = context
        self.fraction = fraction
        self.count = itertools.count()
        self.transients = 0

    def case(self, point: Point, offset: float, scale: float, reference: float, steps: float):
        params, window, expected = timeline(self.context, point, offset, scale, reference, steps)
        name = f"c{next(self.count)}"
        case = {
            "name": name, "params": format_params(params), "stop": f"{window['stop']:.6e}",
            "step": f"{window['step']:.6e}", "start": f"{window['start']:.6e}",
            "observe": f"{window['observe']:.6e}",
        }
        return case, expected

    def simulate(self, requests: list) -> list:
        cases = []
        expectations = []
        for point, offset, scale, reference, steps in requests:
            case, expected = self.case(point, offset, scale, reference, steps)
            cases.append(case)
            expectations.append(expected)
        values = self.context.run(
            TEMPLATE, "constraint", cases, REQUIRED, MAY_FAIL,
            related=self.context_arc_pin("related", requests),
            constrained=self.context_arc_pin("pin", requests),
            output=requests[0][0].arc.output,
            tied=self.tied(requests[0][0].arc),
            load=self.load(), half=self.context.vdd / 2,
        )
        self.transients += len(cases)
        return [(criteria.observation(values, case["name"]), expected)
                for case, expected in zip(cases, expectations)]

    def context_arc_pin(self, attribute: str, requests: list) -> str:
        names = {getattr(point.arc, attribute) for point, *_ in requests}
        if len(names) != 1:
            raise RunError("one deck holds cases of different pins")
        return names.pop()

    def tied(self, arc) -> dict:
        return {pin: ("VPWR" if level else "VGND") for pin, level in arc.side.items()}

    def load(self) -> str:
        return f"{min(self.context.grids['delay']['index_2']) * 1e-12:.6e}"


def reference_round(judge: Judge, points: list) -> None:
    """D0 of every point from a relaxed capture, with the time scale doubled
    until the relaxed delay is well inside it."""
    scale = GUESS
    pending = list(points)
    for attempt in range(GUESS_DOUBLINGS + 1):
        requests = []
        for point in pending:
            relaxed = 3.0 * scale + judge.context.full_ramp(point.related_slew) \
                + judge.context.full_ramp(point.constrained_slew)
            requests.append((point, relaxed, scale, scale, GUESS_STEPS))
        outcomes = _by_arc(judge, requests)

        retry = []
        for point, (seen, expected) in zip(pending, outcomes):
            measured = criteria.delay(seen, expected)
            if measured is None or not criteria.pass_fail(seen, expected) or measured > scale / 2:
                retry.append(point)
            else:
                point.reference = measured
        if not retry:
            return
        pending = retry
        scale *= 2.0
    raise RunError(f"{pending[0].label}: the relaxed capture never settled within the time scale")


def _by_arc(judge: Judge, requests: list) -> list:
    """Runs requests grouped by arc, since one deck drives one pin pair."""
    outcomes = [None] * len(requests)
    groups = {}
    for index, request in enumerate(requests):
        groups.setdefault(id(request[0].arc), []).append(index)
    for indices in groups.values():
        results = judge.simulate([requests[index] for index in indices])
        for index, result in zip(indices, results):
            outcomes[index] = result
    return outcomes


def pass_end(context, point: Point) -> float:
    return 3.0 * point.reference + context.full_ramp(point.related_slew) \
        + context.full_ramp(point.constrained_slew)


def open_search(context, point: Point, criterion: str, centre: float | None) -> None:
    if centre is None:
        high = pass_end(context, point)
        low = -high
    else:
        margin = max(WARM_MARGIN, point.reference / 8.0)
        high, low = centre + margin, centre - margin
    point.searches[criterion] = Search(f"{point.label} {criterion}", high, low)


def run_searches(judge: Judge, points: list, report) -> int:
    searches = []
    owner = {}
    for point in points:
        for criterion, search in point.searches.items():
            searches.append(search)
            owner[id(search)] = (point, criterion)

    def verdicts(requests):
        unique = {}
        for search, offset in requests:
            point, _ = owner[id(search)]
            unique.setdefault((id(point), offset), (point, offset))
        outcomes = _by_arc(judge, [(point, offset, point.reference, point.reference, STEPS_PER_D0)
                                   for point, offset in unique.values()])
        judged = {key: criteria.judge(seen, expected, judge.fraction)
                  for key, (seen, expected) in zip(unique, outcomes)}

        # each transient also narrows the other criterion's bracket
        asked = {(id(search), offset) for search, offset in requests}
        for key, (point, offset) in unique.items():
            for criterion, search in point.searches.items():
                if (id(search), offset) not in asked:
                    search.observe(offset, judged[key][criterion])

        answers = []
        for search, offset in requests:
            point, criterion = owner[id(search)]
            answers.append(judged[(id(point), offset)][criterion])
        return answers

    return bisect(searches, verdicts, report)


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


def characterise(context, fraction: float) -> dict:
    started = time.monotonic()
    judge = Judge(context, fraction)
    related_index = context.grids["constraint"]["index_1"]
    constrained_index = context.grids["constraint"]["index_2"]

    points = []
    for arc in context.cell.constraints:
        for kind in arc.timing_types:
            for edge in ("rise", "fall"):
                for row, related_slew in enumerate(related_index):
                    for column, constrained_slew in enumerate(constrained_index):
                        points.append(Point(arc, kind, edge, row, column,
                                            related_slew * 1e-9, constrained_slew * 1e-9))

    def report(rounds, open_count):
        context.pool.report(open_count, f"{context.cell.name} {context.corner.name} round {rounds}: ")

    reference_round(judge, points)
    report(0, len(points) * len(CRITERIA))

    last_row, last_column = len(related_index) - 1, len(constrained_index) - 1
    corners = [p for p in points if p.row in (0, last_row) and p.column in (0, last_column)]
    others = [p for p in points if p not in corners]

    for point in corners:
        for criterion in CRITERIA:
            open_search(context, point, criterion, None)
    rounds = run_searches(judge, corners, report)

    for point in others:
        group = [p for p in corners if p.arc is point.arc and p.kind == point.kind and p.edge == point.edge]
        for criterion in CRITERIA:
            table = np.full((2, 2), math.nan)
            for solved in group:
                table[0 if solved.row == 0 else 1, 0 if solved.column == 0 else 1] = \
                    solved.searches[criterion].value
            centre = interpolate_bilinear(
                [related_index[0], related_index[-1]], [constrained_index[0], constrained_index[-1]],
                table, related_index[point.row], constrained_index[point.column])
            open_search(context, point, criterion, centre)
    rounds += run_searches(judge, others, report)

    return {
        "points": points,
        "rounds": rounds,
        "transients": judge.transients,
        "seconds": time.monotonic() - started,
        "simulator_seconds": context.pool.seconds,
        "load_share": context.pool.load_share,
    }


COLUMNS = ("pin", "related_pin", "timing_type", "table", "related_slew_ns", "constrained_slew_ns",
           "pass_fail_ns", "pushout_ns", "reference_delay_ns",
           "transients_pass_fail", "transients_pushout", "widenings_pass_fail", "widenings_pushout")


def header_lines(context, fraction: float, outcome: dict, command: str) -> list:
    return [
        f"cell {context.cell.full_name} corner {context.corner.name} netlist {context.netlist_kind}",
        f"pass-fail: {criteria.RULES['pass-fail']}",
        f"pushout: {criteria.RULES['pushout']}, f = {fraction:g}",
        f"observation: {criteria.RULES['observation']}",
        f"resolution: {RESOLUTION * 1e12:g} ps, the passing end of the final bracket",
        f"load on the output: {min(context.grids['delay']['index_2']):g} pF",
        f"transients {outcome['transients']} in {outcome['rounds']} rounds, "
        f"{outcome['simulator_seconds']:.0f} s of simulator time, "
        f"of which model loading {100 * outcome['load_share']:.0f} %",
        f"command: {command}",
    ]


def write_csv(path: Path, lines: list, points: list) -> Path:
    rows = []
    for point in points:
        rows.append({
            "pin": point.arc.pin, "related_pin": point.arc.related,
            "timing_type": point.arc.timing_types[point.kind], "table": f"{point.edge}_constraint",
            "related_slew_ns": point.related_slew * 1e9, "constrained_slew_ns": point.constrained_slew * 1e9,
            "pass_fail_ns": point.searches["pass-fail"].value * 1e9,
            "pushout_ns": point.searches["pushout"].value * 1e9,
            "reference_delay_ns": point.reference * 1e9,
            "transients_pass_fail": point.searches["pass-fail"].transients,
            "transients_pushout": point.searches["pushout"].transients,
            "widenings_pass_fail": point.searches["pass-fail"].widened,
            "widenings_pushout": point.searches["pushout"].widened,
        })
    return results.write_rows(path, lines, COLUMNS, rows)


def point_key(pin: str, timing_type: str, table: str, row: int, column: int) -> str:
    return f"{pin}/{timing_type}/{table}/{row}/{column}"


def write_probes(path: Path, points: list) -> Path:
    probes = {}
    for point in points:
        offsets = set()
        for search in point.searches.values():
            offsets.update(search.judged)
        key = point_key(point.arc.pin, point.arc.timing_types[point.kind], f"{point.edge}_constraint",
                        point.row, point.column)
        probes[key] = sorted(offsets)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(probes, indent=1) + "\n")
    return path


def probes_path(csv_path: Path) -> Path:
    return csv_path.with_suffix(".probes.json")


def results_path(context) -> Path:
    return results.constrain_path(context.build, context.corner.name, context.cell.name)


def stated_fraction(comments: list, where: str) -> float:
    """The pushout fraction f that a results file states in its header."""
    for line in comments:
        match = FRACTION.search(line) if line.startswith("pushout:") else None
        if match:
            return float(match.group(1))
    raise RunError(f"constraint results of {where} do not state f")


def read_csv(path: Path) -> tuple:
    return results.read_rows(path, COLUMNS)
