import json
import itertools
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import criteria, guide, results
from .context import format_params
from .errors import RunError, UsageError
from .progress import quiet
from .search import RESOLUTION, Part, Search, drive, finish, lockstep

TEMPLATE = "constraint.sp.j2"
REQUIRED = ("vobs", "vmax", "vmin", "vset")
MAY_FAIL = ("tx", "tl")
CRITERIA = ("pass-fail", "pushout")

FRACTION = re.compile(r"f = ([0-9.eE+-]+)")

GUESS = 1e-9
GUESS_DOUBLINGS = 5
SETTLE = 4.0

# The time step D0 / 50 is 5 to 10 ps at tt_025C_1v80 but about 150 ps at tt_025C_0v90, where
# the delay near the pushout boundary then falls short of the converged value and is not
# monotone in the offset (tests/test_time_step.py). Where the step exceeds STEP_LIMIT, the deck
# adds GRID_POINTS breakpoints from D0 / 4 before the earliest of the moving constrained edge's
# start, the related edge's start and D0 / 2 before the related edge, up to 1.5 D0 after the
# related edge. ngspice restarts with a short step after each.
STEP_LIMIT = 20e-12
GRID_POINTS = 300

# A case is weighed in time steps, its length over its step plus about GRID_WEIGHT steps for
# each grid point. A model load takes about as long as LOAD_WEIGHT time steps of dfxtp_1, so a
# round is split into more decks only while each keeps that much work.
GRID_WEIGHT = 5
LOAD_WEIGHT = 25000

# first bracket, see predicted_end
DATA_SHARE = 0.25
CLOCK_SHARE = 0.1
REFERENCE_SHARE = 0.25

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
    context: object = None
    searches: dict = field(default_factory=dict)
    evidence: dict = field(default_factory=dict)
    relaxed_runs: int = 0
    state: tuple | None = None
    polarity: int | None = None

    @property
    def runs(self) -> int:
        """Transients simulated for this point, the relaxed captures among them."""
        return self.relaxed_runs + len(self.evidence)

    @property
    def key(self) -> str:
        return point_key(self.arc.pin, self.arc.timing_types[self.kind], f"{self.edge}_constraint",
                         self.row, self.column, self.polarity)

    @property
    def label(self) -> str:
        return (f"{self.arc.pin}/{self.arc.timing_types[self.kind]}/{self.edge}_constraint"
                f"[{self.row},{self.column}]" + ("" if self.polarity is None else f" from Q = {self.polarity}"))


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
    if not point.arc.clear:
        return levels(point.kind, point.edge)
    if point.kind == "setup":
        return (0, 1, 1), 0, point.arc.side[point.context.cell.state["next_state"]]
    return (0, 0, 1), 0, 0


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
    fall = start + fast + settle
    data_free = fall + fast + settle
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
    expected = criteria.Expectation(context.vdd, old, new, related, reference)
    window = {"start": related - related_ramp / 2, "observe": observe, "end": observe + scale / 5.0,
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


def stop_after(times: list, end: float, step: float) -> float:
    """The first time from end on that lies a whole number of steps after the last
    breakpoint before it."""
    last = max((time for time in times if time < end), default=0.0)
    while True:
        stop = last + step * max(1, math.ceil((end - last) / step))
        later = [time for time in times if last < time <= stop]
        if not later:
            return stop
        last = max(later)


class Judge:
    """Turns requested offsets into cases, runs them, and judges both criteria. The
    cases of one round go to one pool call, a deck or more for each context and arc."""

    def __init__(self, pool, fraction: float):
        self.pool = pool
        self.fraction = fraction
        self.count = itertools.count()
        self.transients = 0

    def case(self, point: Point, offset: float, scale: float, reference: float, steps: float):
        """A case from the point's stored state once it has one, else a relaxed case.
        The state is read at the time scale D0, because the undriven nets of the
        master and slave latches drift while they hold, so a state read after a
        longer relaxed cycle is another state."""
        if point.state is None:
            params, window, expected = timeline(point.context, point, offset, scale, reference, steps)
        else:
            params, window, expected = stored_timeline(point.context, point, offset, reference, steps)
            params.update({f"s{index}": value for index, value in enumerate(point.state)})
            params["sq"] = expected.old * expected.vdd
        if refined(reference, steps):
            # the window opens D0 / 4 before the moving constrained edge (the late one for
            # hold), the related edge or D0 / 2 before it, whichever starts first, and a
            # stored case may open it no earlier than its first step
            moving = params["t1"] if point.kind == "setup" else params["t2"]
            first = min(window["start"], moving - params["rd"] / 2)
            opening = max(min(first, expected.related_time - reference / 2) - reference / 4, window["step"])
            params["wa"] = opening
            params["wh"] = (expected.related_time + 1.5 * reference - opening) / GRID_POINTS
            place_end(params, window, point.kind, point.state is not None)
        name = f"c{next(self.count)}"
        case = {
            "name": name, "params": format_params(params), "stop": f"{window['stop']:.9e}",
            "step": f"{window['step']:.6e}", "start": f"{window['start']:.6e}",
            "observe": f"{window['observe']:.6e}", "settled": f"{window['settled']:.6e}",
            "direction": ("rise" if expected.new > expected.old else "fall") if expected.moves else "cross",
            "weight": window["stop"] / window["step"] + (GRID_WEIGHT * GRID_POINTS if "wa" in params else 0),
        }
        return case, expected

    def deck_data(self, context, arc, stored: bool, grid: int = 0) -> dict:
        return {
            "grid": grid,
            "related": arc.related, "constrained": arc.pin, "output": arc.output,
            "tied": {pin: ("VPWR" if level else "VGND") for pin, level in arc.side.items()},
            "load": f"{min(context.grids['delay']['index_2']) * 1e-12:.6e}", "half": context.vdd / 2,
            "stored": stored, "nets": context.netlist.nets, "opposite": arc.opposite,
        }

    def simulate(self, requests: list) -> list:
        return drive(self.simulation(requests), self.pool)

    def simulation(self, requests: list):
        """Observations of the requests, and for relaxed cases the state of every
        net at the settled time, as (observation, expectation, state). It yields
        its decks and takes back their measurements, so that other searches can
        share the pool call."""
        if not requests:
            yield []
            return []
        groups = {}
        for index, (point, *_) in enumerate(requests):
            key = (id(point.context), id(point.arc), point.state is not None, refined(*requests[index][3:]))
            groups.setdefault(key, []).append(index)

        built = []
        expectations = [None] * len(requests)
        names = [None] * len(requests)
        for (_, _, stored, fine), indices in groups.items():
            cases = []
            for index in indices:
                case, expectations[index] = self.case(*requests[index])
                names[index] = case["name"]
                cases.append(case)
            point = requests[indices[0]][0]
            built.append((point.context, point.arc, stored, fine, cases))

        decks = []
        counts = deck_counts([sum(case["weight"] for case in cases) for *_, cases in built], self.pool.jobs)
        for (context, arc, stored, fine, cases), count in zip(built, counts):
            nets = context.netlist.nets
            required = REQUIRED if stored else (*REQUIRED, *(f"s{index}" for index in range(len(nets))))
            decks.extend(context.decks(TEMPLATE, "constraint", cases, required, MAY_FAIL, count=count,
                                       **self.deck_data(context, arc, stored, GRID_POINTS if fine else 0)))
        values = yield decks
        self.transients += len(requests)

        outcomes = []
        for (point, *_), name, expected in zip(requests, names, expectations):
            state = None
            if point.state is None:
                state = tuple(values[f"s{index}_{name}"] for index in range(len(point.context.netlist.nets)))
            outcomes.append((criteria.observation(values, name), expected, state))
        return outcomes


def refined(reference: float, steps: float) -> bool:
    """Whether a case needs the finer window around its related edge."""
    return reference / steps > STEP_LIMIT


def deck_counts(weights: list, jobs: int) -> list:
    """Decks for each group of cases in one round: one a group at least, and more
    while cores are free and each deck keeps time steps worth a model load."""
    wanted = max(len(weights), min(jobs, int(sum(weights) // LOAD_WEIGHT)))
    counts = [1] * len(weights)
    for _ in range(wanted - len(weights)):
        # the next deck goes to the group with the most steps per deck
        share = [weight / count if weight / (count + 1) >= LOAD_WEIGHT else 0.0
                 for weight, count in zip(weights, counts)]
        best = max(range(len(weights)), key=lambda index: share[index])
        if share[best] == 0.0:
            break
        counts[best] += 1
    return counts


def reference_round(judge: Judge, points: list, progress=quiet) -> int:
    """D0 of every point from a relaxed capture, with the time scale doubled
    until the relaxed delay is well inside it."""
    scale = GUESS
    pending = list(points)
    for attempt in range(GUESS_DOUBLINGS + 1):
        requests = []
        for point in pending:
            point.relaxed_runs += 1
            relaxed = 3.0 * scale + point.context.full_ramp(point.related_slew) \
                + point.context.full_ramp(point.constrained_slew)
            requests.append((reference_twin(point), relaxed, scale, scale, GUESS_STEPS))
        outcomes = judge.simulate(requests)

        retry = []
        for point, (seen, expected, state) in zip(pending, outcomes):
            criteria.check_start(seen, expected)
            measured = criteria.delay(seen, expected)
            if (measured is None or not criteria.pass_fail(seen, expected) or seen.recrossed
                    or measured > scale / 2):
                retry.append(point)
            else:
                point.reference = measured
        progress("reference delays", judge.transients, len(retry))
        if not retry:
            return attempt + 1
        pending = retry
        scale *= 2.0
    raise RunError(f"{pending[0].label}: the relaxed capture never settled within the time scale")


def reference_twin(point: Point) -> Point:
    """The point whose relaxed case gives D0. Where a correct capture moves no
    output (removal), D0 comes from the setup side of the same arc and slews, which
    captures the data and moves it."""
    _, old, new = point_levels(point)
    if old != new:
        return point
    twin = Point(point.arc, "setup", "rise" if point.arc.opposite else point.edge, point.row, point.column,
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


def run_searches(judge: Judge, points: list, report, parts: list | None = None) -> int:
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

        # an offset that the other criterion has judged already is not run again
        fresh = [(point, offset) for point, offset in unique.values() if offset not in point.evidence]
        outcomes = yield from judge.simulation([(point, offset, point.reference, point.reference, STEPS_PER_D0)
                                                for point, offset in fresh])
        for (point, offset), (seen, expected, state) in zip(fresh, outcomes):
            point.evidence[offset] = (seen, expected)
            # the first round runs whole relaxed cycles at the time scale D0, and the state
            # they leave serves every later case of the point
            if point.state is None and state is not None:
                point.state = state
        judged = {key: criteria.judge(*point.evidence[offset], judge.fraction)
                  for key, (point, offset) in unique.items()}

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

    def steer(search):
        point, criterion = owner[id(search)]
        return predict(point, criterion, search, judge.fraction)

    return lockstep([Part(searches, verdicts, steer), *(parts or [])], judge.pool, report)


def table_points(context) -> list:
    related_index = context.grids["constraint"]["index_1"]
    constrained_index = context.grids["constraint"]["index_2"]
    points = []
    for arc in context.cell.constraints:
        for kind in arc.timing_types:
            for edge in arc.edges:
                for row, related_slew in enumerate(related_index):
                    for column, constrained_slew in enumerate(constrained_index):
                        for polarity in ((0, 1) if arc.opposite else (None,)):
                            points.append(Point(arc, kind, edge, row, column, related_slew * 1e-9,
                                                constrained_slew * 1e-9, context=context, polarity=polarity))
    return points


def check_keys(cell, keys: list) -> None:
    """Refuses a point key that cannot name a table point of the cell, before any run."""
    tables = {(arc.pin, timing_type, f"{edge}_constraint")
              for arc in cell.constraints for timing_type in arc.timing_types.values() for edge in arc.edges}
    both = {(arc.pin, timing_type) for arc in cell.constraints if arc.opposite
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


def characterise(contexts: list, fraction: float, keys: list | None = None, parts: list | None = None,
                 progress=quiet) -> dict:
    """Searches every table point of every context in one lockstep, so that the
    cell-corners of one command, and other searches given as parts, share each
    round's pool call."""
    pool = contexts[0].pool
    started = time.monotonic()
    seconds, load_seconds = pool.seconds, pool.load_seconds
    decks, hits = pool.decks_run, pool.cache_hits
    judge = Judge(pool, fraction)
    points = [point for context in contexts for point in select(table_points(context), keys)]
    names = ", ".join(f"{context.cell.name} {context.corner.name}" for context in contexts)

    def report(rounds, open_count):
        run = judge.transients + sum(part.count() for part in parts or [] if part.count is not None)
        progress(f"search round {rounds}", run, open_count, "searches")

    rounds = reference_round(judge, points, progress)
    for point in points:
        open_searches(point)
    rounds += run_searches(judge, points, lambda done, open_count: report(rounds + done, open_count), parts)

    wall = time.monotonic() - started
    simulator = pool.seconds - seconds
    return {
        "points": points,
        "rounds": rounds,
        "transients": judge.transients,
        "seconds": wall,
        "simulator_seconds": simulator,
        "load_share": (pool.load_seconds - load_seconds) / simulator if simulator > 0 else math.nan,
        "busy_share": simulator / (wall * pool.jobs) if wall > 0 else math.nan,
        "cells": names,
        "shared": bool(parts),
        "cached": pool.cache_hits - hits if pool.decks_run == decks else 0,
    }


COLUMNS = ("pin", "related_pin", "timing_type", "table", "related_slew_ns", "constrained_slew_ns",
           "pass_fail_ns", "pushout_ns", "reference_delay_ns",
           "transients_pass_fail", "transients_pushout", "widenings_pass_fail", "widenings_pushout", "polarity")


def header_lines(context, fraction: float, outcome: dict, command: str) -> list:
    points = [point for point in outcome["points"] if point.context is context]
    transients = sum(point.runs for point in points)
    return [
        f"cell {context.cell.full_name} corner {context.corner.name} netlist {context.netlist_kind}",
        f"pass-fail: {criteria.RULES['pass-fail']}",
        f"pushout: {criteria.RULES['pushout']}, f = {fraction:g}",
        f"observation: {criteria.RULES['observation']}",
        f"resolution: {RESOLUTION * 1e12:g} ps, the passing end of the final bracket",
        f"load on the output: {min(context.grids['delay']['index_2']):g} pF",
        f"transients {transients} for {len(points)} table points ({transients / len(points):.1f} a point) "
        f"in {outcome['rounds']} rounds",
        *(["every deck of the search came from the cache, so the times below are those of the runs "
           "that made them"] if outcome.get("cached") else []),
        f"search of {outcome['cells']} in one lockstep: {outcome['simulator_seconds']:.0f} s of simulator "
        f"time, of which model loading {100 * outcome['load_share']:.0f} %, cores busy "
        f"{100 * outcome['busy_share']:.0f} % of {outcome['seconds']:.0f} s on {context.pool.jobs}"
        + (", the pulse-width searches sharing its rounds" if outcome.get("shared") else ""),
        f"command: {command}",
    ]


def result_rows(points: list) -> list:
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
            "polarity": "" if point.polarity is None else point.polarity,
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
        for search in point.searches.values():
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
