import itertools
import math
from dataclasses import dataclass
from typing import Callable

from .context import format_params
from .errors import RunError
from .progress import quiet

TEMPLATE = "delay.sp.j2"
CLEAR_TEMPLATE = "clear.sp.j2"
COMBINATIONAL_TEMPLATE = "combinational.sp.j2"
CAPACITANCE_TEMPLATE = "capacitance.sp.j2"
REQUIRED = ("vpre1", "vpre2", "vend")
MAY_FAIL = ("rmid", "rlow", "rhigh", "fmid", "fhigh", "flow")
CLEAR_REQUIRED = ("vpre", "vend", "tin")
CLEAR_MAY_FAIL = ("fmid", "fhigh", "flow")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

SETTLED = 0.01
DOUBLINGS = 6
GUESS = 1e-9
STEPS_PER_SCALE = 100.0
CAPACITANCE_SLEW = 0.05e-9
# the charge is integrated at this many steps a full input ramp at most, because at 0.9 V a time
# scale over 100 is nearly the whole ramp and leaves the rise charge 8 % low
STEPS_PER_RAMP = 100.0
CASES_PER_DECK = 16


def held(cell, driven, side=None) -> dict:
    """The rail of each input that a deck does not drive, from the arc's side
    level, else the cell's idle level, else 0."""
    levels = {**cell.idle, **(side or {})}
    rails = {}
    for pin in cell.inputs:
        if pin in driven:
            continue
        level = levels.get(pin, 0)
        if level not in (0, 1):
            raise RunError(f"{cell.name} holds {pin} at level {level!r}, not 0 or 1")
        rails[pin] = "VPWR" if level else "VGND"
    return rails


def delay_case(context, name: str, slew: float, load: float, phase: float, scale: float) -> dict:
    ramp = context.full_ramp(slew)
    fast = context.full_ramp(min(context.grids["delay"]["index_1"]) * 1e-9)
    first_edge = scale
    first_fall = first_edge + ramp + phase
    rise_edge = first_fall + ramp + phase
    second_fall = rise_edge + ramp + phase
    fall_edge = second_fall + ramp + phase
    stop = fall_edge + ramp + phase
    params = {
        "r0": 0, "r1": 1, "a0": 0, "a1": 1,
        "e0": first_edge, "f0": first_fall, "e1": rise_edge, "f1": second_fall, "e2": fall_edge,
        "rc": ramp, "rf": fast,
        "u1": first_fall + ramp + phase / 2, "u2": second_fall + ramp + phase / 2,
        "cload": load,
    }
    return {
        "name": name, "params": format_params(params),
        "first": f"{rise_edge:.6e}", "second": f"{fall_edge:.6e}", "end": f"{stop:.6e}",
        "stop": f"{stop + 2 * scale / STEPS_PER_SCALE:.6e}", "step": f"{scale / STEPS_PER_SCALE:.6e}",
        "rise_reference": rise_edge + ramp / 2, "fall_reference": fall_edge + ramp / 2,
    }


def combinational_case(context, name: str, slew: float, load: float, phase: float, scale: float) -> dict:
    """A settling rise and fall of the related pin, then the measured rise and fall, with
    the other inputs at the levels that let the output follow it."""
    ramp = context.full_ramp(slew)
    settle_rise = scale
    settle_fall = settle_rise + ramp + phase
    rise_edge = settle_fall + ramp + phase
    fall_edge = rise_edge + ramp + phase
    stop = fall_edge + ramp + phase
    params = {"e0": settle_rise, "f0": settle_fall, "e1": rise_edge, "f1": fall_edge, "rc": ramp, "cload": load}
    return {
        "name": name, "params": format_params(params),
        "first": f"{rise_edge:.6e}", "second": f"{fall_edge:.6e}", "end": f"{stop:.6e}",
        "stop": f"{stop + 2 * scale / STEPS_PER_SCALE:.6e}", "step": f"{scale / STEPS_PER_SCALE:.6e}",
        "rise_reference": rise_edge + ramp / 2, "fall_reference": fall_edge + ramp / 2,
    }


def clear_case(context, name: str, slew: float, load: float, phase: float, scale: float) -> dict:
    """A clock capture of 1 with the clear pin high, then the clear pin falls at the tabled slew."""
    ramp = context.full_ramp(slew)
    fast = context.full_ramp(min(context.grids["delay"]["index_1"]) * 1e-9)
    capture = scale
    release = capture + fast + phase
    clear = release + fast + phase
    stop = clear + ramp + phase
    params = {"e0": capture, "f0": release, "e1": clear, "rc": ramp, "rf": fast, "cload": load}
    return {
        "name": name, "params": format_params(params), "first": f"{clear:.6e}", "end": f"{stop:.6e}",
        "stop": f"{stop + 2 * scale / STEPS_PER_SCALE:.6e}", "step": f"{scale / STEPS_PER_SCALE:.6e}",
        "fall_reference": clear + ramp / 2,
    }


def _thresholds(context, edge: str = "rise") -> dict:
    header = context.header
    vdd = context.vdd
    return {
        "mid": f"{vdd * header[f'output_threshold_pct_{edge}'] / 100:.6g}",
        "low": f"{vdd * header[f'slew_lower_threshold_pct_{edge}'] / 100:.6g}",
        "high": f"{vdd * header[f'slew_upper_threshold_pct_{edge}'] / 100:.6g}",
        "input": f"{vdd * header[f'input_threshold_pct_{edge}'] / 100:.6g}",
    }


def _settled(values: dict, name: str, vdd: float) -> bool:
    return (values[f"vpre1_{name}"] <= SETTLED * vdd
            and values[f"vpre2_{name}"] >= (1 - SETTLED) * vdd
            and values[f"vend_{name}"] <= SETTLED * vdd)


def _entry(values: dict, case: dict, name: str) -> dict:
    keys = ("rmid", "rlow", "rhigh", "fmid", "fhigh", "flow")
    found = {key: values.get(f"{key}_{name}") for key in keys}
    absent = [key for key, value in found.items() if value is None]
    if absent:
        raise RunError(f"delay case {name} settled but lacks crossing {absent[0]}")
    return {
        "cell_rise": found["rmid"] - case["rise_reference"],
        "cell_fall": found["fmid"] - case["fall_reference"],
        "rise_transition": found["rhigh"] - found["rlow"],
        "fall_transition": found["flow"] - found["fhigh"],
    }


def _clear_settled(values: dict, name: str, vdd: float) -> bool:
    return values[f"vpre_{name}"] >= (1 - SETTLED) * vdd and values[f"vend_{name}"] <= SETTLED * vdd


def _clear_entry(values: dict, case: dict, name: str) -> dict:
    keys = ("fmid", "fhigh", "flow")
    found = {key: values.get(f"{key}_{name}") for key in keys}
    absent = [key for key, value in found.items() if value is None]
    if absent:
        raise RunError(f"clear case {name} settled but lacks crossing {absent[0]}")
    return {
        "cell_fall": found["fmid"] - values[f"tin_{name}"],
        "fall_transition": found["flow"] - found["fhigh"],
    }


@dataclass(frozen=True)
class Bench:
    """The deck of one kind of output arc. A clocked bench also drives the
    cell's clock, which is then not held at a level, and a bench without data
    holds the arc's data pin at its side level."""

    template: str
    kind: str
    required: tuple
    may_fail: tuple
    tables: tuple
    edge: str
    clocked: bool
    case: Callable
    settled: Callable
    entry: Callable
    data: bool = True


CAPTURE = Bench(TEMPLATE, "delay", REQUIRED, MAY_FAIL, TABLES, "rise", False, delay_case, _settled, _entry)
CLEAR = Bench(CLEAR_TEMPLATE, "clear", CLEAR_REQUIRED, CLEAR_MAY_FAIL, ("cell_fall", "fall_transition"),
              "fall", True, clear_case, _clear_settled, _clear_entry)
COMBINATIONAL = Bench(COMBINATIONAL_TEMPLATE, "combinational", REQUIRED, MAY_FAIL, TABLES, "rise", False,
                      combinational_case, _settled, _entry, data=False)
BENCHES = {"rising_edge": CAPTURE, "clear": CLEAR, "combinational": COMBINATIONAL}


def bench(arc) -> Bench:
    if arc.timing_type not in BENCHES:
        raise RunError(f"no deck measures {arc.timing_type} arcs ({arc.related} to {arc.pin})")
    return BENCHES[arc.timing_type]


def time_scale(context, arc) -> float:
    """The relaxed delay of the arc at the smallest slew and load, found by
    doubling a guessed scale until the output settles well inside it."""
    chosen = bench(arc)
    slew = min(context.grids["delay"]["index_1"]) * 1e-9
    load = min(context.grids["delay"]["index_2"]) * 1e-12
    scale = GUESS
    for attempt in range(DOUBLINGS + 1):
        case = chosen.case(context, f"c{attempt}", slew, load, 4 * scale, scale)
        values = _run(context, arc, [case])
        if chosen.settled(values, case["name"], context.vdd):
            entry = chosen.entry(values, case, case["name"])
            longest = max(value for table, value in entry.items() if table.startswith("cell_"))
            if longest < scale / 2:
                return longest
        scale *= 2
    raise RunError(f"{context.cell.name} {arc.related} to {arc.pin} never settled within {scale:.3g} s")


def driven(context, arc) -> tuple:
    pins = (arc.related, arc.data) if bench(arc).data else (arc.related,)
    if bench(arc).clocked:
        if not context.cell.clocks:
            raise RunError(f"{context.cell.name} has no clock to capture with before {arc.related} to {arc.pin}")
        pins += (context.cell.clocks[0],)
    return pins


def _run(context, arc, cases: list) -> dict:
    # a delay case runs three captures, so a table is split over the cores at fewer cases
    # a deck than a constraint round
    chosen = bench(arc)
    count = max(1, min(context.pool.jobs, len(cases) // CASES_PER_DECK))
    return context.run(
        chosen.template, chosen.kind, cases, chosen.required, chosen.may_fail, count=count,
        related=arc.related, data=arc.data, output=arc.pin, clock=next(iter(context.cell.clocks), None),
        tied=held(context.cell, driven(context, arc), arc.side), **_thresholds(context, chosen.edge),
    )


def characterise(context, progress=quiet) -> tuple:
    """Output-arc tables, and the largest time scale found, which the capacitance deck reuses."""
    names = itertools.count()
    rows = []
    scales = []
    for arc in context.cell.delays:
        chosen = bench(arc)
        unknown = [table for table in arc.tables if table not in chosen.tables]
        if unknown:
            raise RunError(f"the {chosen.kind} deck does not measure {unknown[0]} of {arc.related} to {arc.pin}")
        scale = time_scale(context, arc)
        scales.append(scale)
        slews = context.grids["delay"]["index_1"]
        loads = context.grids["delay"]["index_2"]
        pending = [(i, j, 4 * scale + 4 * context.full_ramp(slews[i] * 1e-9))
                   for i in range(len(slews)) for j in range(len(loads))]

        for attempt in range(DOUBLINGS + 1):
            cases = [chosen.case(context, f"c{next(names)}", slews[i] * 1e-9, loads[j] * 1e-12, phase, scale)
                     for i, j, phase in pending]
            values = _run(context, arc, cases)
            retry = []
            for (i, j, phase), case in zip(pending, cases):
                if chosen.settled(values, case["name"], context.vdd):
                    entry = chosen.entry(values, case, case["name"])
                    rows.append({"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type,
                                 "input_slew_ns": slews[i], "load_pf": loads[j],
                                 **{table: entry[table] * 1e9 for table in arc.tables},
                                 "phase_ns": phase * 1e9})
                else:
                    retry.append((i, j, 2 * phase))
            progress("output arcs", len(rows), len(retry))
            pending = retry
            if not pending:
                break
        if pending:
            i, j, phase = pending[0]
            raise RunError(f"{arc.related} to {arc.pin} at slew {slews[i]} ns and load {loads[j]} pF "
                           f"never settled within a phase of {phase:.3g} s")
    return rows, max(scales)


def capacitance_step(scale: float, ramp: float) -> float:
    return min(scale / STEPS_PER_SCALE, ramp / STEPS_PER_RAMP)


def capacitance(context, scale: float, progress=quiet) -> list:
    names = itertools.count()
    ramp = context.full_ramp(CAPACITANCE_SLEW)
    window = ramp + 4 * scale
    rows = []
    for pin in context.cell.inputs:
        t1 = scale
        t2 = t1 + ramp + window
        stop = t2 + ramp + window
        case = {
            "name": f"c{next(names)}",
            "params": format_params({"t1": t1, "t2": t2, "ramp": ramp}),
            "stop": f"{stop:.6e}", "step": f"{capacitance_step(scale, ramp):.6e}",
            "rise_from": f"{t1:.6e}", "rise_to": f"{t1 + window:.6e}",
            "fall_from": f"{t2:.6e}", "fall_to": f"{t2 + window:.6e}",
        }
        tied = held(context.cell, (pin,))
        values = context.run(
            CAPACITANCE_TEMPLATE, "capacitance", [case], ("qrise", "qfall", "vtop"), (),
            pin=pin, tied=tied, outputs=context.cell.outputs,
            load=f"{min(context.grids['delay']['index_2']) * 1e-12:.6e}",
        )
        name = case["name"]
        if abs(values[f"vtop_{name}"] - context.vdd) > SETTLED * context.vdd:
            raise RunError(f"{pin} did not reach VDD in the capacitance deck")
        rise = abs(values[f"qrise_{name}"]) / context.vdd
        fall = abs(values[f"qfall_{name}"]) / context.vdd
        if not (math.isfinite(rise) and math.isfinite(fall)):
            raise RunError(f"{pin} capacitance is not finite")
        rows.append({"pin": pin, "rise_capacitance_pf": rise * 1e12, "fall_capacitance_pf": fall * 1e12})
        progress("capacitance", len(rows), len(context.cell.inputs) - len(rows))
    return rows


DELAY_COLUMNS = ("pin", "related_pin", "timing_type", "input_slew_ns", "load_pf", *TABLES, "phase_ns")
CAPACITANCE_COLUMNS = ("pin", "rise_capacitance_pf", "fall_capacitance_pf")
