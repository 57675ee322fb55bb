import math
from dataclasses import dataclass, field

from . import criteria, results
from .constrain import reference_key, relaxed_point
from .errors import RunError, UsageError
from .judge import CRITERIA, GRID_POINTS, STEPS_PER_D0, Judge, Searches, reference_round, refined, stop_after
from .progress import quiet
from .search import RESOLUTION, Search, lockstep

TEMPLATE = "pulse.sp.j2"
REQUIRED = ("vobs", "vmax", "vmin", "vset")

# a high pulse is written as rise_constraint, a low one as fall_constraint
TABLES = {"high": "rise_constraint", "low": "fall_constraint"}
CLOCK_LEVELS = {"high": (0, 1, 0, 1, 0), "low": (0, 1, 1, 0, 1)}
CLEAR_LEVELS = (1, 1, 1, 0, 1)
# levels of the clock while a clear pulse is applied, after the capture of a 1
CLEAR_CLOCKS = ("high", "low")

SETTLE = 4.0

# first pass end, the floor plus this many D0
PASS_SHARE = 2.0

# At D0 / 50 the low pulses of dfxtp_1 at the fastest clock slew came out 0.26 to 0.28 ps under the
# value on which D0 / 100 to D0 / 400 agree, so the widths are searched at D0 / 100.
STEPS = 2 * STEPS_PER_D0

COLUMNS = ("pin", "related_pin", "timing_type", "table", "level", "output_edge", "clock_level", "related_slew_ns",
           "floor_ns", "pass_fail_ns", "pushout_ns", "reference_delay_ns",
           "transients_pass_fail", "transients_pushout")

RULES = [
    "width: between the 50 % points of the pulse's two clock edges, both at the tabled slew",
    "floor: one full ramp of that slew plus 0.5 ps at the rail, and a floor that passes is the value",
    "capture: a rising clock edge, which starts a high pulse and ends a low one",
    "pulse observation: the pulse's last edge (50 %) plus 4 D0",
]
RULE_NAMES = ("width:", "floor:", "capture:", "pulse observation:", "pulse D0:", "clear pulse:")


@dataclass
class PulsePoint:
    """One clock slew, pulse level and captured value, and for a clear pulse the
    level that the clock holds during it. The Liberty takes the larger width of the
    captured values and clock levels."""

    context: object
    arc: object
    level: str
    edge: str
    row: int
    slew: float
    reference: float = math.nan
    searches: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    evidence: dict = field(default_factory=dict)
    cleared: str | None = None
    clock: str | None = None
    state: None = None

    @property
    def pin(self) -> str:
        return self.cleared or self.arc.related

    @property
    def floor(self) -> float:
        # the pulse holds the rail for one resolution step, because ngspice refuses a
        # PWL source whose time points repeat
        return self.context.full_ramp(self.slew) + RESOLUTION

    @property
    def runs(self) -> int:
        """Transients simulated for this point's searches, its relaxed case aside."""
        return len(self.evidence)

    @property
    def key(self) -> str:
        clock = f"/clock_{self.clock}" if self.clock else ""
        return f"{self.pin}/min_pulse_width/{TABLES[self.level]}/{self.row}/{self.edge}{clock}"

    @property
    def label(self) -> str:
        action = f"clearing with the clock {self.clock}" if self.cleared else f"capturing {1 if self.edge == 'rise' else 0}"
        return f"{self.pin}/min_pulse_width/{self.level}[{self.row}] {action}"

    def value(self, criterion: str) -> float:
        if criterion in self.values:
            return self.values[criterion]
        return self.searches[criterion].value

    def deck_group(self, scale: float, reference: float, steps: float) -> tuple:
        return ("pulse", id(self.context), id(self.arc), self.cleared, refined(reference, steps))

    def timing(self, width: float, scale: float, reference: float, steps: float) -> tuple:
        return timeline(self, width, scale, reference, steps)

    def deck(self, fine: bool) -> tuple:
        """The pulsed pin drives the template's clock source. A clear pulse drives the
        clock through the data source, for the one capture of a 1 before it and the
        return to the level that the clock holds during the pulse."""
        context, arc, cleared = self.context, self.arc, self.cleared
        tied = {pin: level for pin, level in arc.side.items() if pin != cleared}
        pulsed, single = arc.related, arc.pin
        if cleared:
            pulsed, single = cleared, arc.related
            tied[arc.pin] = 1
        data = {
            "grid": GRID_POINTS if fine else 0, "clock": pulsed, "data": single, "output": arc.output,
            "returns": bool(cleared),
            "tied": {pin: ("VPWR" if level else "VGND") for pin, level in tied.items()},
            "load": f"{min(context.grids['delay']['index_2']) * 1e-12:.6e}", "half": context.vdd / 2,
        }
        return TEMPLATE, "pulse", REQUIRED, data

    def stored_state(self, values: dict, name: str):
        return None

    def reference_case(self) -> tuple:
        """A clock pulse shares the relaxed capture of its arc at the same clock slew
        and output edge, because its D0 is the clock to output delay from the capturing
        edge. A clear pulse measures its own, from the clear pin's edge, and so does a
        pulse that times another move than that capture: the opening of a latch, or a
        clock gate's output falling to its rest level with the clock."""
        if not shares_capture(self):
            return ("pulse", id(self)), self
        return (reference_key(self.context, self.arc, self.slew, self.edge),
                relaxed_point(self.context, self.arc, self.slew, self.edge))

    def relaxed_offset(self, scale: float) -> float:
        return self.floor + scale


def shares_capture(point: PulsePoint) -> bool:
    """Whether the pulse times the same move as the relaxed capture of its arc."""
    arc = point.arc
    if point.cleared or arc.transparent or arc.related_edge != "rise":
        return False
    return arc.rest is None or point.edge == ("rise" if arc.rest == 0 else "fall")


def clock_arc(cell, pin: str):
    """The constraint arc whose data the pulse captures, with its side pins. A latch
    that closes on the clock's fall opens on its rise, which starts a high pulse."""
    arcs = [arc for arc in cell.constraints if arc.related == pin and "setup" in arc.timing_types]
    if not arcs:
        raise RunError(f"{cell.name} has no setup arc against {pin} to capture through")
    if arcs[0].related_edge != "rise" and not arcs[0].transparent:
        raise RunError(f"pulse width of {cell.name} {pin}, which captures on its fall, is not built")
    return arcs[0]


def clock_levels(cell, pin: str) -> tuple:
    """Levels of the clock during a pulse of the pin: both for a clear pin, and none
    named for a clock, whose pulse is the clock itself."""
    return CLEAR_CLOCKS if pin in cell.pulses else ("",)


def captures(cell, pin: str) -> tuple:
    """Pulse levels and output edges searched at a pin: both of each for a clock, or
    the level that the catalogue names, and for a clear pin its asserted level and the
    output's fall."""
    if pin in cell.clocks:
        return ((cell.widths[pin],) if pin in cell.widths else tuple(TABLES)), ("rise", "fall")
    if pin in cell.pulses:
        return (cell.pulses[pin],), ("fall",)
    raise RunError(f"{pin} of {cell.name} has no pulse width")


def table_points(context) -> list:
    points = []
    cell = context.cell
    for pin in (*cell.clocks, *cell.pulses):
        arc = clock_arc(cell, cell.clocks[0] if pin in cell.pulses else pin)
        levels, edges = captures(cell, pin)
        for level in levels:
            for edge in edges:
                for clock in clock_levels(cell, pin):
                    for row, slew in enumerate(context.grids["constraint"]["index_1"]):
                        points.append(PulsePoint(context, arc, level, edge, row, slew * 1e-9,
                                                 cleared=pin if pin in cell.pulses else None, clock=clock or None))
    return points


def timeline(point: PulsePoint, width: float, scale: float, reference: float, steps: float = STEPS_PER_D0):
    """Case parameters for one pulse width. A settling edge stores the old value,
    the data moves to the new one a settling time later, and the pulse starts a
    settling time after that. Before a clear pulse the clock captures a 1 and, a
    settling time later, returns low or stays high."""
    context = point.context
    if width < point.floor * (1 - 1e-9):
        raise RunError(f"{point.label}: width {width:.4g} is below its floor {point.floor:.4g}")
    fast = context.full_ramp(min(context.grids["constraint"]["index_1"]) * 1e-9)
    ramp = context.full_ramp(point.slew)
    settle = SETTLE * scale
    old, new = (0, 1) if point.edge == "rise" else (1, 0)

    start = scale
    levels = CLOCK_LEVELS[point.level]
    returned = None
    if point.cleared:
        # the clock captures a 1, and the pulse that follows clears it
        old, new = 1, 0
        data = start + fast / 2
        start, back = start / 3, start / 2
        levels = CLEAR_LEVELS
        moving = (0, 1)
        returned = data + settle
    elif point.level == "high":
        back = start + fast + settle
        data = back + fast + settle + fast / 2
        moving = (old, new)
    else:
        data = start + fast + settle + fast / 2
        back = data
        moving = (old, new)
    first = (returned if returned is not None else data) + fast / 2 + settle
    second = first + width
    related = (second if point.level == "low" and not point.cleared else first) + ramp / 2
    if point.arc.rest is not None and new == point.arc.rest:
        # the output falls to its rest level with the pulse's first edge, and the second
        # edge must leave it there
        related = first + ramp / 2
    last = second + ramp / 2
    observe = last + 4.0 * reference

    params = {f"c{index}": level for index, level in enumerate(levels)}
    params.update({"ta": start, "tb": back, "tc": first, "td": second, "rf": fast, "rc": ramp, "rd": fast,
                   "d0": moving[0], "d1": moving[1], "t1": data})
    if returned is not None:
        params.update({"t2": returned, "d2": 1 if point.clock == "high" else 0})
    expected = criteria.Expectation(context.vdd, old, new, related, reference)
    step = min(scale, reference) / steps
    window = {"start": first, "observe": observe, "end": observe + scale / 5.0, "step": step,
              "settled": first if point.cleared else data - fast / 2}
    if refined(reference, steps):
        opening = max(min(first, related - reference / 2) - reference / 4, step)
        params["wa"] = opening
        params["wh"] = (last + 1.5 * reference - opening) / GRID_POINTS
    window["stop"] = stop_after(corners(params), window["end"], step)
    return params, window, expected


def corners(params: dict) -> list:
    times = [params["ta"], params["ta"] + params["rf"], params["tb"], params["tb"] + params["rf"],
             params["tc"], params["tc"] + params["rc"], params["td"], params["td"] + params["rc"],
             params["t1"] - params["rd"] / 2, params["t1"] + params["rd"] / 2]
    if "t2" in params:
        times += [params["t2"] - params["rd"] / 2, params["t2"] + params["rd"] / 2]
    if "wa" in params:
        times += [params["wa"] + index * params["wh"] for index in range(GRID_POINTS)]
    return times


def _requests(points_and_widths) -> list:
    return [(point, width, point.reference, point.reference, STEPS) for point, width in points_and_widths]


def open_searches(judge: Judge, points: list) -> None:
    """Judges the floor and the first pass end of every point in one round. A
    criterion whose floor passes takes the floor as its value, and the others
    search between the two."""
    pairs = []
    for point in points:
        ends = (point.floor, point.floor + PASS_SHARE * point.reference)
        pairs.extend((point, width) for width in ends)
    outcomes = judge.simulate(_requests(pairs))
    for (point, width), (seen, expected, _) in zip(pairs, outcomes):
        point.evidence[width] = (seen, expected)

    for point in points:
        floor, passing = point.floor, point.floor + PASS_SHARE * point.reference
        verdicts = {width: criteria.judge(*point.evidence[width], judge.fraction) for width in (floor, passing)}
        for criterion in CRITERIA:
            if verdicts[floor][criterion]:
                if not verdicts[passing][criterion]:
                    raise RunError(f"{point.label} {criterion}: the floor passes and a wider pulse "
                                   f"{passing:.4g} fails")
                point.values[criterion] = floor
                continue
            search = Search(f"{point.label} {criterion}", passing, floor)
            search.observe(floor, False)
            search.observe(passing, verdicts[passing][criterion])
            point.searches[criterion] = search


def part(judge: Judge, points: list) -> Searches:
    """The open searches of the points, to bisect in a lockstep."""
    return Searches(judge, [point for point in points if point.searches], steps=STEPS)


class Widths:
    """The pulse widths of a set of contexts as a companion of the constraint search:
    their points share its relaxed round, their first brackets are judged in one round
    after it, and their searches join its lockstep."""

    def __init__(self, contexts: list):
        self.points = [point for context in contexts for point in table_points(context)]

    def open(self, judge: Judge, progress=quiet) -> int:
        open_searches(judge, self.points)
        progress("pulse width first brackets", judge.transients,
                 sum(1 for point in self.points for search in point.searches.values() if not search.closed),
                 "searches")
        return 1

    def part(self, judge: Judge) -> Searches:
        return part(judge, self.points)


def characterise(contexts: list, fraction: float, report=None) -> dict:
    """The pulse widths of every context in a lockstep of their own."""
    widths = Widths(contexts)
    judge = Judge(contexts[0].pool, fraction)
    rounds, relaxed = reference_round(judge, widths.points)
    rounds += widths.open(judge)
    shared = lockstep([widths.part(judge)], contexts[0].pool, report)
    return {"points": widths.points, "rounds": rounds, "lockstep": f"{shared} rounds of bisection",
            "transients": judge.transients, "relaxed": relaxed, "reference": "their own relaxed cases"}


def header_lines(context, fraction: float, outcome: dict, command: str) -> list:
    points = [point for point in outcome["points"] if point.context is context]
    transients = sum(point.runs for point in points)
    return [
        f"cell {context.cell.full_name} corner {context.corner.name} netlist {context.netlist_kind}",
        f"pass-fail: {criteria.RULES['pass-fail']}",
        f"pushout: {criteria.RULES['pushout']}, f = {fraction:g}",
        *RULES,
        *own_reference_lines(context.cell),
        *clear_lines(context.cell),
        f"resolution: {RESOLUTION * 1e12:g} ps, the passing end of the final bracket",
        f"load on the output: {min(context.grids['delay']['index_2']):g} pF",
        f"transients {transients} for {len(points)} pulse points ({transients / len(points):.1f} a point) "
        f"after D0 from {outcome['reference']}, {outcome['rounds']} round of their own before {outcome['lockstep']}",
        f"command: {command}",
    ]


def own_reference_lines(cell) -> list:
    """The pulses whose D0 does not come from the relaxed capture of the constraint search."""
    lines = []
    for pin in cell.widths:
        arc = clock_arc(cell, pin)
        if arc.transparent:
            lines.append(f"pulse D0: a {cell.widths[pin]} pulse of {pin} opens the latch, and D0 is {pin} to "
                         f"{arc.output} from its first edge, in a relaxed case of its own whose pulse is one time "
                         f"scale wider than the floor")
        if arc.rest is not None:
            lines.append(f"pulse D0: a {cell.widths[pin]} pulse of {pin} that captures {arc.rest} is timed from "
                         f"its first edge, where {arc.output} goes to its rest level, with D0 from a relaxed case "
                         f"of its own, while the capture of {1 - arc.rest} shares the constraint search's")
    return lines


def clear_lines(cell) -> list:
    """How the pulse of a clear pin is set up, where the cell has one."""
    return [f"clear pulse: {cell.clocks[0]} captures a 1, then stays high or returns low for 4 D0 before "
            f"a {level} pulse of {pin} that must clear the output, and the larger width of the two "
            f"{cell.clocks[0]} levels is written, each with D0 from a relaxed case of its own"
            for pin, level in cell.pulses.items()]


def result_rows(points: list) -> list:
    rows = []
    for point in points:
        rows.append({
            "pin": point.pin, "related_pin": point.pin, "timing_type": "min_pulse_width",
            "table": TABLES[point.level], "level": point.level, "output_edge": point.edge,
            "clock_level": point.clock or "",
            "related_slew_ns": point.slew * 1e9, "floor_ns": point.floor * 1e9,
            "pass_fail_ns": point.value("pass-fail") * 1e9, "pushout_ns": point.value("pushout") * 1e9,
            "reference_delay_ns": point.reference * 1e9,
            "transients_pass_fail": point.searches["pass-fail"].transients if "pass-fail" in point.searches else 0,
            "transients_pushout": point.searches["pushout"].transients if "pushout" in point.searches else 0,
        })
    return rows


def results_path(context):
    return results.pulse_path(context.build, context.corner.name, context.cell.name)


def write_csv(path, lines: list, points: list):
    return results.write_rows(path, lines, COLUMNS, result_rows(points))


def read_csv(path) -> tuple:
    return results.read_rows(path, COLUMNS)


def widths(rows: list, criterion: str, pin: str, where: str, levels=tuple(TABLES), edges=("rise", "fall"),
           clocks=("",)) -> dict:
    """The written table of each pulse level: per slew, the largest width of the
    captured values and clock levels."""
    column = "pass_fail_ns" if criterion == "pass-fail" else "pushout_ns"
    tables = {}
    for level in levels:
        table = TABLES[level]
        chosen = [row for row in rows if row["pin"] == pin and row["level"] == level]
        if not chosen:
            raise RunError(f"{where} has no {level} pulse of {pin}")
        found = {}
        for row in chosen:
            try:
                slew = float(row["related_slew_ns"])
                value = float(row[column])
            except (TypeError, ValueError):
                raise RunError(f"unreadable pulse row in {where}") from None
            if not math.isfinite(value) or not math.isfinite(slew):
                raise RunError(f"non-finite pulse row in {where}")
            if row["output_edge"] not in edges:
                raise RunError(f"pulse row with output edge {row['output_edge']!r} in {where}")
            if row.get("clock_level") not in clocks:
                raise RunError(f"pulse row with clock level {row.get('clock_level')!r} in {where}")
            if (slew, row["output_edge"], row["clock_level"]) in found:
                raise RunError(f"repeated pulse row in {where}")
            found[(slew, row["output_edge"], row["clock_level"])] = value
        slews = sorted({slew for slew, _, _ in found})
        cases = [(edge, clock) for edge in edges for clock in clocks]
        missing = [(slew, *case) for slew in slews for case in cases if (slew, *case) not in found]
        if missing:
            slew, edge, clock = missing[0]
            held = f" and the clock {clock}" if clock else ""
            raise RunError(f"{where} lacks the {level} pulse of {pin} at {slew:g} ns with the output's {edge}{held}")
        tables[table] = (slews, [max(found[(slew, *case)] for case in cases) for slew in slews])
    if len({tuple(slews) for slews, _ in tables.values()}) > 1:
        raise RunError(f"{where} pulse levels of {pin} have different slews")
    return tables


def result_points(context, rows: list) -> list:
    """Points rebuilt from a pulse results file, with the value of each criterion."""
    points = []
    index = context.grids["constraint"]["index_1"]
    for row in rows:
        pins = (*context.cell.clocks, *context.cell.pulses)
        levels, edges = captures(context.cell, row["pin"]) if row["pin"] in pins else ((), ())
        clocks = clock_levels(context.cell, row["pin"]) if row["pin"] in pins else ()
        if row["level"] not in levels or row["output_edge"] not in edges or row.get("clock_level") not in clocks:
            raise RunError(f"pulse row {row['pin']} {row['level']} {row['output_edge']} {row.get('clock_level')} "
                           f"is not one of {context.cell.name}")
        try:
            slew = float(row["related_slew_ns"])
            values = {"pass-fail": float(row["pass_fail_ns"]) * 1e-9, "pushout": float(row["pushout_ns"]) * 1e-9}
        except (TypeError, ValueError):
            raise RunError(f"unreadable pulse row of {context.cell.name}") from None
        rows_at = [i for i, value in enumerate(index) if abs(value - slew) < 1e-9 * max(1.0, slew)]
        if len(rows_at) != 1:
            raise RunError(f"pulse row at clock slew {slew} ns is off the grid")
        cleared = row["pin"] if row["pin"] in context.cell.pulses else None
        clock = context.cell.clocks[0] if cleared else row["pin"]
        point = PulsePoint(context, clock_arc(context.cell, clock), row["level"], row["output_edge"],
                           rows_at[0], index[rows_at[0]] * 1e-9, cleared=cleared, clock=row["clock_level"] or None)
        point.values = values
        points.append(point)
    return points


def split_keys(keys: list | None) -> tuple:
    """Constraint point keys and pulse width keys (PIN/min_pulse_width/TABLE/ROW/EDGE,
    with /clock_LEVEL for a clear pin), each None where no keys were given at all."""
    if keys is None:
        return None, None
    widths = [key for key in keys if key.split("/")[1:2] == ["min_pulse_width"]]
    return [key for key in keys if key not in widths], widths


def check_keys(cell, keys: list) -> None:
    """Refuses a pulse width key that cannot name a pulse point of the cell."""
    for key in keys:
        parts = key.split("/")
        pins = (*cell.clocks, *cell.pulses)
        tables = [TABLES[level] for level in captures(cell, parts[0])[0]] if parts[0] in pins else []
        clocks = [f"clock_{level}" for level in clock_levels(cell, parts[0]) if level] if parts[0] in pins else []
        if (len(parts) != 5 + bool(clocks) or parts[1] != "min_pulse_width" or parts[2] not in tables
                or not parts[3].isdigit() or parts[4] not in ("rise", "fall") or (clocks and parts[5] not in clocks)):
            raise UsageError(f"unknown pulse width {key} of {cell.name}")
