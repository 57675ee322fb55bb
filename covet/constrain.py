import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, criteria, grid, guide, results
from .errors import RunError, UsageError
from .judge import (CRITERIA, GRID_POINTS, STEPS_PER_D0, Judge, Searches, reference_round, refined,
                    stop_after)
from .progress import quiet
from .search import RESOLUTION, Confirmation, Search, lockstep

TEMPLATE = "constraint.sp.j2"
REQUIRED = ("vobs", "vmax", "vmin", "vset")

FRACTION = re.compile(r"f = ([0-9.eE+-]+)")

SETTLE = 4.0

# high time of the settling pulse of each history, in time scales
PULSE_LENGTH = {"pulse": 4.0, "long": 7.0, "clear": 4.0, "dc": 4.0}

HISTORIES = {
    "pulse": "the state that a settling pulse of the related pin 4 D0 high stores, read before any data edge",
    "long": "the same with a settling pulse 7 D0 high, for a net that follows the pulse's length",
    "dc": "the DC operating point with the case's levels and no earlier pulse",
    "clear": "a capture of the value that the clear pin must overturn, then the pin's assertion at the "
             "fastest slew 2 D0 after the settling pulse and at least 4 D0 before the related edge",
}
HISTORY_RULE = ("every point is searched from one history (the one that set the value at its row's first point, "
                "the stored pulse in the first row and column), every other history is judged once at the value "
                "found and searched on only where it fails there, and the table takes the largest value")

# first bracket, see predicted_end
DATA_SHARE = 0.25
CLOCK_SHARE = 0.1
REFERENCE_SHARE = 0.25

# An interior point of a table is searched once its three neighbours towards the table's
# first point are solved, each criterion from its own sum of the moves along the point's row
# and column from the diagonal one. The same sum taken from the table's first point missed the 3 by 3 tables of
# dfxtp_1, dfrtp_4 and edfxtp_1 by up to 2 % of the two full ramps (0.8 % for dfxtp_1), so
# the bracket reaches WAVE_SHARE of the two ramps' moves from the diagonal neighbour to
# either side of it, which is the same reach at the first interior point.
WAVE_SHARE = 0.01
WAVE_FLOOR = 4e-12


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
    context: object = None
    searches: dict = field(default_factory=dict)
    evidence: dict = field(default_factory=dict)
    state: tuple | None = None
    polarity: int | None = None
    history: str = "pulse"
    # the state that the relaxed capture of the point's reference group stored
    steering: tuple | None = field(default=None, repr=False)
    # the points of the other histories, once the point's own searches have closed
    others: dict | None = field(default=None, repr=False, compare=False)
    # a point of another history than the one its table point was searched from
    secondary: bool = False

    @property
    def runs(self) -> int:
        """Transients simulated for this point's searches, its shared relaxed case aside."""
        return len(self.evidence)

    @property
    def history_runs(self) -> int:
        return sum(other.runs for other in (self.others or {}).values())

    @property
    def histories(self) -> list:
        return [self, *(self.others or {}).values()]

    @property
    def finished(self) -> bool:
        """Every history of the point has closed under both criteria."""
        wanted = len(cells.histories(self.context.cell, self.arc))
        return (len(self.histories) == wanted and
                all(search.closed for point in self.histories for search in point.searches.values()))

    def table_value(self, criterion: str) -> float:
        return max(point.searches[criterion].value for point in self.histories)

    def setter(self, criterion: str) -> str:
        """The history whose value the table takes, the point's own where histories tie."""
        value = self.table_value(criterion)
        return next(point.history for point in self.histories if point.searches[criterion].value == value)

    @property
    def key(self) -> str:
        return point_key(self.arc.pin, self.arc.timing_types[self.kind], f"{self.edge}_constraint",
                         self.row, self.column, self.polarity)

    @property
    def label(self) -> str:
        polarity = ""
        if self.polarity is not None:
            polarity = f" with {self.arc.select[0]} = " if self.arc.select else " from Q = "
            polarity += str(self.polarity)
        return (f"{self.arc.pin}/{self.arc.timing_types[self.kind]}/{self.edge}_constraint"
                f"[{self.row},{self.column}]" + polarity)

    @property
    def table_id(self) -> tuple:
        return (id(self.context), id(self.arc), self.kind, self.edge, self.polarity)

    def deck_group(self, scale: float, reference: float, steps: float) -> tuple:
        return ("constraint", id(self.context), id(self.arc), self.history, self.secondary, self.state is not None,
                refined(reference, steps))

    def timing(self, offset: float, scale: float, reference: float, steps: float) -> tuple:
        """A case from the point's stored state once it has one, else a relaxed case.
        The state is read at the time scale D0, because the undriven nets of the
        master and slave latches drift while they hold, so a state read after a
        longer relaxed cycle is another state. A case of the DC history starts from the
        DC point with the case's levels, on the stored case's timeline."""
        if self.history == "dc":
            if self.steering is None:
                raise RunError(f"{self.label}: no stored state steers its DC point")
            params, window, expected = stored_timeline(self.context, self, offset, reference, steps)
            params.update({f"s{index}": value for index, value in enumerate(self.steering)})
            params["sq"] = expected.old * expected.vdd
        elif self.state is None:
            params, window, expected = timeline(self.context, self, offset, scale, reference, steps)
        else:
            params, window, expected = stored_timeline(self.context, self, offset, reference, steps)
            params.update({f"s{index}": value for index, value in enumerate(self.state)})
            params["sq"] = expected.old * expected.vdd
        if refined(reference, steps):
            # the window opens D0 / 4 before the moving constrained edge (the late one for
            # hold), the related edge or D0 / 2 before it, whichever starts first, and a
            # stored case may open it no earlier than its first step
            moving = params["t1"] if self.kind == "setup" else params["t2"]
            first = min(window["start"], moving - params["rd"] / 2)
            opening = max(min(first, expected.related_time - reference / 2) - reference / 4, window["step"])
            params["wa"] = opening
            params["wh"] = (expected.related_time + 1.5 * reference - opening) / GRID_POINTS
            place_end(params, window, self.kind, self.state is not None or self.history == "dc")
        return params, window, expected

    def deck(self, fine: bool) -> tuple:
        context, arc = self.context, self.arc
        dc = self.history == "dc"
        stored = self.state is not None and not dc
        nets = context.netlist.nets
        required = REQUIRED if stored or dc else (*REQUIRED, *(f"s{index}" for index in range(len(nets))))
        data = {
            "grid": GRID_POINTS if fine else 0,
            "related": arc.related, "constrained": arc.pin, "output": arc.output,
            "tied": {pin: ("VPWR" if level else "VGND") for pin, level in arc.side.items()
                     if pin not in arc.complement},
            "held": held_names(arc),
            "load": f"{min(context.grids['delay']['index_2']) * 1e-12:.6e}", "half": context.vdd / 2,
            "stored": stored, "nets": nets, "opposite": arc.opposite,
            "dc": dc, "history": self.history, "asserted": self.history == "clear",
        }
        # decks of the other histories are told apart, so that their time is counted beside the search's
        return TEMPLATE, "history" if self.secondary else "constraint", required, data

    def stored_state(self, values: dict, name: str):
        if self.state is not None or self.history == "dc":
            return None
        return tuple(values[f"s{index}_{name}"] for index in range(len(self.context.netlist.nets)))

    def reference_case(self) -> tuple:
        edge = output_edge(self)
        key = reference_key(self.context, self.arc, self.related_slew, edge, self.polarity)
        if self.arc.transparent:
            # a latch's capture is timed from the data edge, so its D0 follows the data slew
            # and is never shared across it
            representative = relaxed_point(self.context, self.arc, self.related_slew, edge, self.polarity,
                                           self.constrained_slew)
            return (*key, self.constrained_slew), representative
        return key, relaxed_point(self.context, self.arc, self.related_slew, edge, self.polarity)

    def relaxed_offset(self, scale: float) -> float:
        return 3.0 * scale + self.context.full_ramp(self.related_slew) + self.context.full_ramp(self.constrained_slew)


def levels(kind: str, edge: str) -> tuple:
    """Constrained pin levels (before, between, after) and the output's old and new values."""
    rises = edge == "rise"
    if kind == "setup":
        start = 0 if rises else 1
        return (start, 1 - start, 1 - start), start, 1 - start
    captured = 0 if rises else 1
    return (1 - captured, captured, 1 - captured), 1 - captured, captured


def point_levels(point: Point) -> tuple:
    """levels() of the point's arc, with the output's old value and the value it
    must take. A clear pin is released (rises) before the clock
    for recovery, and the clock then captures the data held at its side level. For
    removal the pin is still asserted at the clock and released after it, so the
    output must stay cleared."""
    if point.arc.opposite:
        # the opposite pin holds the complement of the old value, so the output moves
        # where the constrained pin enables the capture at the clock edge
        pattern, _, _ = levels(point.kind, point.edge)
        old = point.polarity
        return pattern, old, 1 - old if pattern[1] else old
    if point.arc.select:
        # the output takes the input selected at the clock edge, and the settling capture,
        # made at the other level of the constrained pin, stores the complement
        pattern, _, _ = levels(point.kind, point.edge)
        new = point.polarity if pattern[1] == 0 else 1 - point.polarity
        return pattern, 1 - new, new
    if point.arc.transparent and point.kind == "hold":
        # the open latch already shows the captured value, which the late edge must not reach
        captured = 0 if point.edge == "rise" else 1
        return (captured, captured, 1 - captured), captured, captured
    if point.arc.rest is not None:
        pattern, _, new = levels(point.kind, point.edge)
        return pattern, point.arc.rest, new
    if not point.arc.clear:
        return levels(point.kind, point.edge)
    if point.kind == "setup":
        return (0, 1, 1), 0, point.arc.side[point.context.cell.state["next_state"]]
    return (0, 0, 1), 0, 0


def held(point: Point, new: int) -> dict:
    """Level of each pin that the point's cases set, where the arc's side does not fix it."""
    if point.arc.select:
        return dict(zip(point.arc.select, (point.polarity, 1 - point.polarity)))
    return {pin: 1 - new for pin in point.arc.complement}


def held_names(arc) -> dict:
    """The case parameter that holds the level of each such pin."""
    return {pin: f"h{index}" for index, pin in enumerate((*arc.select, *arc.complement))}


def timeline(context, point: Point, offset: float, scale: float, reference: float,
             steps: float = STEPS_PER_D0) -> tuple:
    """Relaxed case parameters for one offset. A settling edge of the related pin
    stores the old value, and every data edge starts a settling time after its
    return. The state of the cell is read at that moment, before any data edge,
    which is the same for every offset of a point."""
    fast = context.full_ramp(min(context.grids["constraint"]["index_1"]) * 1e-9)
    related_ramp = context.full_ramp(point.related_slew)
    data_ramp = context.full_ramp(point.constrained_slew)
    settle = SETTLE * scale

    start = scale
    fall = start + fast + PULSE_LENGTH[point.history] * scale
    data_free = fall + fast + settle
    if point.history == "clear":
        # the pulse captures with the clear pin released, and the pin is asserted after it
        assertion = fall + fast + settle / 2
        data_free = assertion + fast + settle
    earliest_related = data_free + related_ramp / 2

    (first, second, third), old, new = point_levels(point)
    low, high = (0, 1) if point.arc.related_edge == "rise" else (1, 0)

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
    watched = related - related_ramp / 2
    timed_from = related
    if point.arc.transparent and point.kind == "setup":
        # Q follows D while the latch is open, so the capture is timed from the data edge
        timed_from = edge_one
        watched = min(watched, edge_one - data_ramp / 2)
    params = {
        "r0": low, "r1": high,
        "ta": start, "tb": fall, "tc": related - related_ramp / 2,
        "rf": fast, "rc": related_ramp, "rd": data_ramp,
        "d0": first, "d1": second, "d2": third,
        "t1": edge_one, "t2": edge_two,
    }
    if point.arc.opposite:
        # the settling capture stores the old value through the enabled pin, and both
        # pins then take their case levels half a settling time later
        params.update({"ds": point.arc.settle, "tz": fall + fast + settle / 2, "q0": old, "q1": 1 - old})
    if point.history == "clear":
        params.update({"ds": 1, "tz": assertion})
    names = held_names(point.arc)
    params.update({names[pin]: level for pin, level in held(point, new).items()})
    expected = criteria.Expectation(context.vdd, old, new, timed_from, reference)
    window = {"start": watched, "observe": observe, "end": observe + scale / 5.0,
              "step": min(scale, reference) / steps, "settled": data_free}
    place_end(params, window, point.kind, stored=False)
    return params, window, expected


def stored_timeline(context, point: Point, offset: float, reference: float,
                    steps: float = STEPS_PER_D0) -> tuple:
    """Case parameters for one offset that start from the state a relaxed case of
    the point stored: the relaxed case at the time scale D0, with its settling
    edge left out and every later time moved up to one time step after the
    stored moment, so that each net holds one time step longer than it would have."""
    params, window, expected = timeline(context, point, offset, reference, reference, steps)
    shift = window["settled"] - window["step"]
    params = {name: value for name, value in params.items() if name not in ("ta", "tb", "rf", "ds", "tz", "q0")}
    for name in ("tc", "t1", "t2"):
        params[name] -= shift
    related = expected.related_time - shift
    expected = criteria.Expectation(expected.vdd, expected.old, expected.new, related, reference)
    window = {"start": window["start"] - shift, "observe": window["observe"] - shift,
              "end": window["end"] - shift, "step": window["step"], "settled": window["step"] / 2}
    place_end(params, window, point.kind, stored=True)
    return params, window, expected


def corners(params: dict, kind: str, stored: bool) -> list:
    """Times of the source corners that ngspice takes as breakpoints, the edge after the
    end of a setup case aside."""
    times = [params["tc"], params["tc"] + params["rc"], params["t1"] - params["rd"] / 2,
             params["t1"] + params["rd"] / 2]
    if not stored:
        times += [params["ta"], params["ta"] + params["rf"], params["tb"], params["tb"] + params["rf"]]
        if "tz" in params:
            times += [params["tz"], params["tz"] + params["rf"]]
    if kind == "hold":
        times += [params["t2"] - params["rd"] / 2, params["t2"] + params["rd"] / 2]
    if "wa" in params:
        times += [params["wa"] + index * params["wh"] for index in range(GRID_POINTS)]
    return times


def place_end(params: dict, window: dict, kind: str, stored: bool) -> None:
    """The end of a case, a whole number of time steps after its last breakpoint, and
    the edge of a setup case that returns the data after it."""
    # after its last breakpoint a case cruises on a grid half a step off that breakpoint, and
    # ngspice 45 stops with "Timestep too small" at an end on that grid (tests/test_time_step.py)
    window["stop"] = stop_after(corners(params, kind, stored), window["end"], window["step"])
    if kind == "setup":
        params["t2"] = max(window["stop"], params["t1"]) + 2.0 * params["rd"]


def reference_key(context, arc, related_slew: float, edge: str, polarity: int | None = None) -> tuple:
    """The reference group of a relaxed capture through arc: one related slew, output
    edge and set of side levels, the level of the inputs that a select pin chooses
    between among them. A delay measured from the related edge does not depend on the
    constrained slew, so the group's D0 serves every point in it."""
    return ("capture", id(context), id(arc), related_slew, edge, polarity if arc.select else None)


def output_edge(point: Point) -> str:
    _, old, new = point_levels(reference_twin(point))
    return "rise" if new > old else "fall"


def relaxed_point(context, arc, related_slew: float, edge: str, polarity: int | None = None,
                  constrained_slew: float | None = None) -> Point:
    """The setup point whose relaxed case measures D0 for a reference group, at the
    fastest constrained slew unless one is given."""
    if constrained_slew is None:
        constrained_slew = min(context.grids["constraint"]["index_2"]) * 1e-9
    related = context.grids["constraint"]["index_1"]
    row = min(range(len(related)), key=lambda index: abs(related[index] * 1e-9 - related_slew))
    constrained = context.grids["constraint"]["index_2"]
    column = min(range(len(constrained)), key=lambda index: abs(constrained[index] * 1e-9 - constrained_slew))
    if arc.clear:
        data_edge = "rise"
    elif arc.select:
        # the select pin's edge picks the input that holds the new value
        data_edge = "rise" if (edge == "rise") == (polarity == 0) else "fall"
    elif arc.opposite:
        # the old output value is the polarity, so the edge is set by it, not by the data
        data_edge, polarity = "rise", (0 if edge == "rise" else 1) if polarity is None else polarity
    else:
        data_edge = edge
    point = Point(arc, "setup", data_edge, row, column, related_slew, constrained_slew, context=context,
                  polarity=polarity)
    twin = reference_twin(point)
    _, old, new = point_levels(twin)
    if ("rise" if new > old else "fall") != edge:
        raise RunError(f"{point.label}: its relaxed case moves the output the other way than {edge}")
    return twin


def reference_twin(point: Point) -> Point:
    """The point whose relaxed case gives D0. Where a correct capture moves no
    output (removal, latch hold, a clock gate keeping its output low), D0 comes from
    the setup side of the same arc and slews, which captures the data and moves it."""
    _, old, new = point_levels(point)
    if old != new:
        return point
    edge = "rise" if point.arc.opposite else point.edge
    if point.arc.rest is not None:
        edge = "rise" if point.arc.rest == 0 else "fall"
    twin = Point(point.arc, "setup", edge, point.row, point.column,
                 point.related_slew, point.constrained_slew, context=point.context, polarity=point.polarity)
    if len(set(point_levels(twin)[1:])) != 2:
        raise RunError(f"{point.label}: no relaxed case of its arc moves the output")
    return twin


def pass_end(point: Point) -> float:
    return 3.0 * point.reference + point.context.full_ramp(point.related_slew) \
        + point.context.full_ramp(point.constrained_slew)


def predicted_end(point: Point) -> float:
    """Width of the first bracket. The data ramp moves a boundary more than the
    clock ramp does, and neither by half its length."""
    context = point.context
    return (REFERENCE_SHARE * point.reference + DATA_SHARE * context.full_ramp(point.constrained_slew)
            + CLOCK_SHARE * context.full_ramp(point.related_slew))


def open_searches(point: Point) -> None:
    """The first bracket lies on the usual side of zero, a setup from 0 to W and a
    hold from -W to 0, so that either data edge lies up to W ahead of the related
    edge. A clear pin's release comes before the clock for recovery and after it for
    removal, so both start from 0 to W. Where that is wrong it widens, and after its widenings it falls back to
    the cold bracket."""
    width = predicted_end(point)
    passing, failing = (width, 0.0) if point.kind == "setup" or point.arc.clear else (0.0, -width)
    cold = pass_end(point)
    for criterion in CRITERIA:
        point.searches[criterion] = Search(f"{point.label} {criterion}", passing, failing, cold=(cold, -cold))


def moved_samples(point: Point) -> list:
    """(offset, delay) of every case at this point whose output passed pass-fail
    and crossed once in the expected direction."""
    samples = []
    for offset, (seen, expected) in point.evidence.items():
        measured = criteria.delay(seen, expected)
        if measured is not None and criteria.pass_fail(seen, expected) and not seen.recrossed:
            samples.append((offset, measured))
    return samples


def predict(point: Point, criterion: str, search: Search, fraction: float):
    if criterion == "pushout":
        limit = (1.0 + fraction) * point.reference
        return guide.pushout_probes(moved_samples(point), limit, point.reference, search.failing, search.passing,
                                    search.kept)
    distances = {offset: abs(seen.final - expected.new * expected.vdd) / expected.vdd
                 for offset, (seen, expected) in point.evidence.items()}
    return guide.observed_probes(distances, criteria.PASS_FAIL_BAND, search.failing, search.passing, search.kept)


def anchors(point: Point, searched: dict):
    """The point's neighbours in its row and column and on the diagonal towards the
    table's first point, and the first point of its row, where all are searched too,
    else None."""
    if point.row == 0 or point.column == 0:
        return None
    table = point.table_id
    found = [searched.get((table, row, column)) for row, column in
             ((point.row, point.column - 1), (point.row - 1, point.column), (point.row - 1, point.column - 1),
              (point.row, 0))]
    return None if None in found else found


def open_interior(point: Point, found: list) -> None:
    """Searches of an interior point, each criterion from a bracket around its own sum
    of the moves along the point's row and column from its diagonal neighbour, to
    either side by WAVE_SHARE of the two ramps' moves from that neighbour. Where that
    is wrong it widens, and after its widenings it falls back to the cold bracket. The
    point is searched from the history that set its row's first value under pushout."""
    in_row, in_column, diagonal, first = found
    context = point.context
    moves = (abs(context.full_ramp(point.related_slew) - context.full_ramp(diagonal.related_slew))
             + abs(context.full_ramp(point.constrained_slew) - context.full_ramp(diagonal.constrained_slew)))
    reach = max(WAVE_FLOOR, WAVE_SHARE * moves)
    cold = pass_end(point)
    point.history = first.setter("pushout")
    for criterion in CRITERIA:
        predicted = (in_row.table_value(criterion) + in_column.table_value(criterion)
                     - diagonal.table_value(criterion))
        point.searches[criterion] = Search(f"{point.label} {criterion}", predicted + reach, predicted - reach,
                                           cold=(cold, -cold))


def confirm(point: Point) -> list:
    """Points of the arc's other histories, each judged first at the value that the
    point found and searched on from there, under each criterion, where it fails."""
    point.others = {}
    width = predicted_end(point)
    cold = pass_end(point)
    for history in cells.histories(point.context.cell, point.arc):
        if history == point.history:
            continue
        other = Point(point.arc, point.kind, point.edge, point.row, point.column, point.related_slew,
                      point.constrained_slew, reference=point.reference, context=point.context,
                      polarity=point.polarity, history=history, steering=point.steering, secondary=True)
        for criterion in point.searches:
            value = point.searches[criterion].value
            other.searches[criterion] = Confirmation(f"{other.label} {criterion} from the {history} history",
                                                     value + width, value, cold=(cold, -cold), lead=value)
        point.others[history] = other
    return list(point.others.values())


def waves(points: list, second_wave: bool = True) -> tuple:
    """The points searched at once, and a function that returns, before each round, the
    points of other histories whose first history has closed and, with second_wave, the
    interior points of each table whose row and column are finished."""
    searched = {(point.table_id, point.row, point.column): point for point in points}
    waiting = {}
    for point in points:
        found = anchors(point, searched) if second_wave and not point.searches else None
        if found is not None:
            waiting[id(point)] = (point, found)
        elif not point.searches:
            open_searches(point)
    unconfirmed = {id(point): point for point in points}

    def ready():
        opened = []
        for key, point in list(unconfirmed.items()):
            if point.searches and all(search.closed for search in point.searches.values()):
                opened.extend(confirm(point))
                del unconfirmed[key]
        for key, (point, found) in list(waiting.items()):
            if all(anchor.finished for anchor in found):
                open_interior(point, found)
                opened.append(point)
                del waiting[key]
        return opened

    first = [point for point in points if id(point) not in waiting]
    return first, ready, waiting


def run_searches(judge: Judge, points: list, report, parts: list | None = None, second_wave: bool = False) -> int:
    """Bisects the searches of points and of their other histories, with other parts in
    the same lockstep. With second_wave, the interior points of each table wait for its
    first row and column."""
    def steer(point, criterion, search):
        return predict(point, criterion, search, judge.fraction)

    first, ready, waiting = waves(points, second_wave)
    rounds = lockstep([Searches(judge, first, steer, ready), *(parts or [])], judge.pool, report)
    if waiting:
        raise RunError(f"{next(iter(waiting.values()))[0].label}: its row and column never closed")
    unfinished = [point for point in points if not point.finished]
    if unfinished:
        raise RunError(f"{unfinished[0].label}: a history of its case state was never judged")
    return rounds


def table_points(context) -> list:
    """Every point of every constraint table of the cell, less the arcs that the
    off-grid growth left out at the context's corner and netlist, which no Liberty
    holds."""
    related_index = context.grids["constraint"]["index_1"]
    constrained_index = context.grids["constraint"]["index_2"]
    # a stand-in context without a corner serves where the cell has no grid file entries
    left = grid.left_out(context.cell.name, context.netlist_kind)
    if left:
        left = {entry["arc"] for entry in grid.left_here(context.cell.name, context.corner.name,
                                                         context.netlist_kind)}
    points = []
    for arc in context.cell.constraints:
        for kind, timing_type in arc.timing_types.items():
            if grid.arc_label(arc, timing_type) in left:
                continue
            for edge in arc.edges:
                for row, related_slew in enumerate(related_index):
                    for column, constrained_slew in enumerate(constrained_index):
                        for polarity in arc.polarities:
                            points.append(Point(arc, kind, edge, row, column, related_slew * 1e-9,
                                                constrained_slew * 1e-9, context=context, polarity=polarity))
    return points


def check_keys(cell, keys: list) -> None:
    """Refuses a point key that cannot name a table point of the cell, before any run."""
    tables = {(arc.pin, timing_type, f"{edge}_constraint")
              for arc in cell.constraints for timing_type in arc.timing_types.values() for edge in arc.edges}
    both = {(arc.pin, timing_type) for arc in cell.constraints if None not in arc.polarities
            for timing_type in arc.timing_types.values()}
    for key in keys:
        parts = key.split("/")
        size = 6 if tuple(parts[:2]) in both else 5
        if (len(parts) != size or tuple(parts[:3]) not in tables or not all(part.isdigit() for part in parts[3:])
                or (size == 6 and parts[5] not in ("0", "1"))):
            raise UsageError(f"unknown table point {key} of {cell.name}")


def select(points: list, keys: list | None) -> list:
    """The points named by keys (PIN/TIMING_TYPE/TABLE/ROW/COLUMN), or all of them."""
    if keys is None:
        return points
    known = {point.key: point for point in points}
    unknown = [key for key in keys if key not in known]
    if unknown:
        raise UsageError(f"unknown table point {unknown[0]}")
    return [known[key] for key in dict.fromkeys(keys)]


def characterise(contexts: list, fraction: float, keys: list | None = None, companions: tuple = (),
                 progress=quiet) -> dict:
    """Searches every table point of every context in one lockstep, so that the
    cell-corners of one command share each round's pool call. A companion (the pulse
    widths) adds points that share the relaxed reference round, opens its searches
    after it, and adds a part to the same lockstep."""
    pool = contexts[0].pool
    started = time.monotonic()
    seconds, load_seconds = pool.seconds, pool.load_seconds
    before = {kind: tuple(pool.kinds.get(kind, (0.0, 0.0))) for kind in ("constraint", "history")}
    decks, hits = pool.decks_run, pool.cache_hits
    judge = Judge(pool, fraction)
    points = [point for context in contexts for point in select(table_points(context), keys)]
    names = ", ".join(f"{context.cell.name} {context.corner.name}" for context in contexts)

    def report(rounds, open_count):
        progress(f"search round {rounds}", judge.transients, open_count, "searches")

    shared = [point for companion in companions for point in companion.points]
    rounds, relaxed = reference_round(judge, [*points, *shared], progress)
    constraint_runs = judge.transients
    parts = []
    for companion in companions:
        rounds += companion.open(judge, progress)
        parts.append(companion.part(judge))
    rounds += run_searches(judge, points, lambda done, open_count: report(rounds + done, open_count), parts,
                           second_wave=True)

    wall = time.monotonic() - started
    simulator = pool.seconds - seconds
    spent = {kind: [now - then for now, then in zip(pool.kinds.get(kind, (0.0, 0.0)), before[kind])]
             for kind in before}
    constraint_seconds, constraint_load = spent["constraint"]
    return {
        "points": points,
        "rounds": rounds,
        "relaxed": relaxed,
        "transients": judge.transients,
        "reference_transients": constraint_runs,
        "seconds": wall,
        "simulator_seconds": simulator,
        "load_share": (pool.load_seconds - load_seconds) / simulator if simulator > 0 else math.nan,
        "constraint_seconds": constraint_seconds,
        "constraint_load_share": constraint_load / constraint_seconds if constraint_seconds > 0 else math.nan,
        "history_seconds": spent["history"][0],
        "busy_share": simulator / (wall * pool.jobs) if wall > 0 else math.nan,
        "cells": names,
        "shared": bool(companions),
        "cached": pool.cache_hits - hits if pool.decks_run == decks else 0,
    }


COLUMNS = ("pin", "related_pin", "timing_type", "table", "related_slew_ns", "constrained_slew_ns",
           "pass_fail_ns", "pushout_ns", "reference_delay_ns",
           "transients_pass_fail", "transients_pushout", "widenings_pass_fail", "widenings_pushout", "polarity",
           "history", "set_by_pass_fail", "set_by_pushout", "first_pass_fail_ns", "first_pushout_ns",
           "transients_histories")


def header_lines(context, fraction: float, outcome: dict, command: str) -> list:
    points = [point for point in outcome["points"] if point.context is context]
    relaxed = outcome["relaxed"].get(id(context), 0)
    transients = sum(point.runs for point in points) + relaxed
    others = sum(point.history_runs for point in points)
    return [
        f"cell {context.cell.full_name} corner {context.corner.name} netlist {context.netlist_kind}",
        f"pass-fail: {criteria.RULES['pass-fail']}",
        f"pushout: {criteria.RULES['pushout']}, f = {fraction:g}",
        f"observation: {criteria.RULES['observation']}",
        *arc_lines(context.cell),
        f"resolution: {RESOLUTION * 1e12:g} ps, the passing end of the final bracket",
        f"load on the output: {min(context.grids['delay']['index_2']):g} pF",
        f"transients {transients} for {len(points)} table points ({per_point(transients, points)}) "
        f"in {outcome['rounds']} rounds, of which {relaxed} relaxed cases that measure D0"
        + (" for the pulse widths too" if outcome.get("shared") else ""),
        f"other histories: {others} transients ({per_point(others, points)})",
        *[f"left out: {entry['arc']}, whose tables would need more than {grid.MOST_POINTS} points on an axis "
          f"(covet/grids/{grid.path(context.cell.name, context.netlist_kind).name}), so it is not searched here"
          for entry in grid.left_here(context.cell.name, context.corner.name, context.netlist_kind)],
        *history_lines(context.cell),
        *(["every deck of the search came from the cache, so the times below are those of the runs "
           "that made them"] if outcome.get("cached") else []),
        f"search of {outcome['cells']} in one lockstep: {outcome['simulator_seconds']:.0f} s of simulator "
        f"time, of which model loading {100 * outcome['load_share']:.0f} %, cores busy "
        f"{100 * outcome['busy_share']:.0f} % of {outcome['seconds']:.0f} s on {context.pool.jobs}"
        + (", the pulse-width searches sharing its rounds" if outcome.get("shared") else ""),
        f"constraint decks alone: {outcome['constraint_seconds']:.0f} s of simulator time, of which model "
        f"loading {100 * outcome['constraint_load_share']:.0f} %",
        f"decks of the other histories: {outcome['history_seconds']:.0f} s of simulator time",
        f"command: {command}",
    ]


def per_point(count: int, points: list) -> str:
    return f"{count / len(points):.1f} a point" if points else "every constraint arc is left out here"


def history_lines(cell) -> list:
    """The histories of the case state that the cell's arcs use, and the rule."""
    lines = [f"history rule: {HISTORY_RULE}"]
    used = {}
    for arc in cell.constraints:
        for history in cells.histories(cell, arc):
            used.setdefault(history, []).append(arc.pin)
    for history, pins in used.items():
        floating = [net for net, reached in cell.floating.items() if history in reached]
        lines.append(f"history {history}: {HISTORIES[history]}; arcs of {', '.join(pins)}"
                     + (f"; floating nets {', '.join(floating)}" if floating else ""))
    return lines


def arc_lines(cell) -> list:
    """What the criteria time and bound on a latch or a clock gate, where that differs
    from a flip-flop."""
    lines = []
    for arc in cell.constraints:
        if arc.transparent:
            lines.append(f"latch: {arc.output} follows {arc.pin} while {arc.related} is open, so setup is timed "
                         f"from the {arc.pin} edge (50 %) with D0 the {arc.pin} to {arc.output} delay of a relaxed "
                         f"case at the same slews, kept per {arc.pin} slew, and hold keeps the value that the open "
                         f"latch shows, with pushout bounding the excursion of {arc.output}")
        if arc.rest is not None:
            lines.append(f"clock gate: {arc.output} rests at {arc.rest} while {arc.related} is low, so a case that "
                         f"captures {arc.rest} moves no output and pushout bounds its excursion, D0 is "
                         f"{arc.related} to {arc.output} of a capture of {1 - arc.rest}, and {arc.related} stays "
                         f"at its new level to the end of every case")
    return lines


def result_rows(points: list) -> list:
    rows = []
    for point in points:
        rows.append({
            "pin": point.arc.pin, "related_pin": point.arc.related,
            "timing_type": point.arc.timing_types[point.kind], "table": f"{point.edge}_constraint",
            "related_slew_ns": point.related_slew * 1e9, "constrained_slew_ns": point.constrained_slew * 1e9,
            "pass_fail_ns": point.table_value("pass-fail") * 1e9,
            "pushout_ns": point.table_value("pushout") * 1e9,
            "reference_delay_ns": point.reference * 1e9,
            "transients_pass_fail": point.searches["pass-fail"].transients,
            "transients_pushout": point.searches["pushout"].transients,
            "widenings_pass_fail": point.searches["pass-fail"].widened,
            "widenings_pushout": point.searches["pushout"].widened,
            "polarity": "" if point.polarity is None else point.polarity,
            "history": point.history,
            "set_by_pass_fail": point.setter("pass-fail"), "set_by_pushout": point.setter("pushout"),
            "first_pass_fail_ns": point.searches["pass-fail"].value * 1e9,
            "first_pushout_ns": point.searches["pushout"].value * 1e9,
            "transients_histories": point.history_runs,
        })
    return rows


def _row_key(row: dict) -> tuple:
    text = lambda value: f"{value:.7g}" if isinstance(value, float) else str(value)
    return tuple(text(row[column]) for column in ("pin", "related_pin", "timing_type", "table",
                                                  "related_slew_ns", "constrained_slew_ns", "polarity"))


def write_csv(path: Path, lines: list, points: list, earlier: list | None = None) -> Path:
    """The results of points, in place of the same points among earlier rows where given."""
    rows = result_rows(points)
    if earlier is not None:
        fresh = {_row_key(row): row for row in rows}
        known = {_row_key(row) for row in earlier}
        missing = [key for key in fresh if key not in known]
        if missing:
            raise RunError(f"{path} has no row for {' '.join(missing[0])} to replace")
        rows = [fresh.get(_row_key(row), row) for row in earlier]
    return results.write_rows(path, lines, COLUMNS, rows)


def point_key(pin: str, timing_type: str, table: str, row: int, column: int, polarity: int | None = None) -> str:
    return f"{pin}/{timing_type}/{table}/{row}/{column}" + ("" if polarity is None else f"/{polarity}")


def write_probes(path: Path, points: list, earlier: dict | None = None) -> Path:
    probes = dict(earlier or {})
    for point in points:
        offsets = set()
        for history in point.histories:
            for search in history.searches.values():
                offsets.update(search.judged)
        probes[point.key] = sorted(offsets)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(probes, indent=1) + "\n")
    return path


def read_probes(path: Path) -> dict:
    if not path.exists():
        raise RunError(f"missing search probes {path}")
    try:
        probes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"unreadable search probes {path}: {error}") from None
    if not isinstance(probes, dict) or not all(
            isinstance(offsets, list) and all(isinstance(x, (int, float)) for x in offsets)
            for offsets in probes.values()):
        raise RunError(f"unreadable search probes {path}")
    return probes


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
