import math
from dataclasses import dataclass
from pathlib import Path

from . import constrain, delay, grid, pulse, results
from . import kit as kits
from .context import build_root
from .corners import parse_corner_name
from .errors import RunError
from .liberty import CONSTRAINT_TABLES, DELAY_TABLES, DELAY_TYPES, number, write_liberty


def liberty_path(out: Path, corner: str, cell) -> Path:
    return Path(out) / "lib" / corner / f"{cell.full_name}.lib"


def corners_built(root: Path, cell) -> list:
    found = sorted((Path(root) / "results" / "constrain").glob(f"*/{cell.name}.csv"))
    if not found:
        raise RunError(f"no constraint results for {cell.name} under {Path(root) / 'results' / 'constrain'}")
    return [path.parent.name for path in found]


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"unreadable value '{text}' in {where}") from None
    if not math.isfinite(value):
        raise RunError(f"non-finite value in {where}")
    return value


def _grid(rows, row_key, column_key, value_key, where) -> tuple:
    row_index = sorted({_number(row[row_key], where) for row in rows})
    column_index = sorted({_number(row[column_key], where) for row in rows})
    table = [[math.nan] * len(column_index) for _ in row_index]
    for row in rows:
        i = row_index.index(_number(row[row_key], where))
        j = column_index.index(_number(row[column_key], where))
        if not math.isnan(table[i][j]):
            raise RunError(f"repeated entry in {where}")
        table[i][j] = _number(row[value_key], where)
    if any(math.isnan(value) for line in table for value in line):
        raise RunError(f"incomplete table in {where}")
    return row_index, column_index, table


def constraint_groups(rows: list, criterion: str, fraction: float, arcs, where: str,
                      left: frozenset = frozenset()) -> dict:
    """The constraint groups of each pin, less the arcs named in left (by
    grid.arc_label); a default arc whose conditions lost one is left out too."""
    column = "pass_fail_ns" if criterion == "pass-fail" else "pushout_ns"
    groups = {}
    dropped = set()
    for arc in arcs:
        for kind, timing_type in arc.timing_types.items():
            if grid.arc_label(arc, timing_type) in left:
                dropped.add((arc.pin, arc.related, timing_type))
                continue
            selected = [row for row in rows if row["pin"] == arc.pin and row["related_pin"] == arc.related
                        and row["timing_type"] == timing_type]
            group = {"related_pin": arc.related, "timing_type": timing_type}
            if arc.when:
                group["when"] = arc.when
                group["sdf_cond"] = arc.sdf_cond
            if criterion == "pushout":
                group["violation_delay_degrade_pct"] = round(100 * fraction, 6)
            for table in (f"{edge}_constraint" for edge in arc.edges):
                chosen = [row for row in selected if row["table"] == table]
                if not chosen:
                    raise RunError(f"{where} has no {timing_type} {table} for {arc.pin}")
                if None not in arc.polarities:
                    chosen = larger_polarity(chosen, column, f"{where} {timing_type} {table}")
                index_1, index_2, values = _grid(chosen, "related_slew_ns", "constrained_slew_ns", column,
                                                 f"{where} {timing_type} {table}")
                if "index_1" in group and (group["index_1"] != index_1 or group["index_2"] != index_2):
                    raise RunError(f"{where} {timing_type} tables have different grids")
                group["index_1"], group["index_2"] = index_1, index_2
                group[table] = values
            strays = {row["table"] for row in selected} - {f"{edge}_constraint" for edge in arc.edges}
            if strays:
                raise RunError(f"{where} has {timing_type} {sorted(strays)[0]} for {arc.pin}, which its arc lacks")
            groups.setdefault(arc.pin, []).append(group)
    for pin, found in groups.items():
        found.extend(default for default in default_arcs(found, f"{where} {pin}")
                     if (pin, default["related_pin"], default["timing_type"]) not in dropped)
    return groups


def default_arcs(groups: list, where: str) -> list:
    """An arc without a condition for each related pin and timing type that only
    conditioned arcs carry, with the largest value of its conditions at each point.
    Tools that do not evaluate conditions read it, and OpenSTA maps it onto the arc
    of an earlier library that has none."""
    conditioned, plain = {}, set()
    for group in groups:
        key = (group["related_pin"], group["timing_type"])
        if group.get("when") is None:
            plain.add(key)
        else:
            conditioned.setdefault(key, []).append(group)

    defaults = []
    for (related, timing_type), found in conditioned.items():
        label = f"{where} {timing_type} against {related}"
        if (related, timing_type) in plain:
            raise RunError(f"{label} has an arc without a condition beside its conditioned ones")
        first = found[0]
        tables = [table for table in CONSTRAINT_TABLES if table in first]
        for group in found[1:]:
            if group["index_1"] != first["index_1"] or group["index_2"] != first["index_2"]:
                raise RunError(f"{label}: its conditions have different grids")
            if [table for table in CONSTRAINT_TABLES if table in group] != tables:
                raise RunError(f"{label}: its conditions carry different tables")
        default = {key: value for key, value in first.items()
                   if key not in ("when", "sdf_cond", *CONSTRAINT_TABLES)}
        for table in tables:
            default[table] = [[max(group[table][i][j] for group in found) for j in range(len(first["index_2"]))]
                              for i in range(len(first["index_1"]))]
        defaults.append(default)
    return defaults


def larger_polarity(rows: list, column: str, where: str) -> list:
    """One row a slew pair, with the larger value of the two old output values."""
    pairs = {}
    for row in rows:
        if row.get("polarity") not in ("0", "1"):
            raise RunError(f"{where} has a row without an old output value of 0 or 1")
        pairs.setdefault((row["related_slew_ns"], row["constrained_slew_ns"]), {})
        if row["polarity"] in pairs[(row["related_slew_ns"], row["constrained_slew_ns"])]:
            raise RunError(f"repeated entry in {where}")
        pairs[(row["related_slew_ns"], row["constrained_slew_ns"])][row["polarity"]] = row
    chosen = []
    for key, both in pairs.items():
        if set(both) != {"0", "1"}:
            raise RunError(f"{where} lacks the old output value {({'0', '1'} - set(both)).pop()} at slews {key[0]}, {key[1]}")
        chosen.append(max(both.values(), key=lambda row: _number(row[column], where)))
    return chosen


def delay_groups(rows: list, arcs, where: str) -> dict:
    groups = {}
    for arc in arcs:
        selected = [row for row in rows if row["pin"] == arc.pin and row["related_pin"] == arc.related
                    and row["timing_type"] == arc.timing_type]
        if not selected:
            raise RunError(f"{where} has no {arc.related} to {arc.pin} delays")
        unknown = [table for table in arc.tables if table not in DELAY_TABLES]
        if unknown:
            raise RunError(f"{where}: {arc.related} to {arc.pin} names an unknown table {unknown[0]}")
        group = {"related_pin": arc.related, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
        for table in DELAY_TABLES:
            filled = [row for row in selected if str(row.get(table) or "").strip()]
            label = f"{where} {arc.related} to {arc.pin} {table}"
            if table not in arc.tables:
                if filled:
                    raise RunError(f"{label} is present, but the {arc.timing_type} arc carries no such table")
                continue
            if not filled:
                raise RunError(f"{label} is missing")
            index_1, index_2, values = _grid(selected, "input_slew_ns", "load_pf", table, label)
            group["index_1"], group["index_2"], group[table] = index_1, index_2, values
        groups.setdefault(arc.pin, []).append(group)
    return groups


def pulse_groups(rows: list, criterion: str, fraction: float, cell, where: str) -> dict:
    """min_pulse_width of every clock pin and clear pin, high pulses as
    rise_constraint and low ones as fall_constraint, indexed by the pin's slew."""
    groups = {}
    for pin in (*cell.clocks, *cell.pulses):
        tables = pulse.widths(rows, criterion, pin, where, *pulse.captures(cell, pin), pulse.clock_levels(cell, pin))
        group = {"related_pin": pin, "timing_type": "min_pulse_width", "index_1": next(iter(tables.values()))[0]}
        if criterion == "pushout":
            group["violation_delay_degrade_pct"] = round(100 * fraction, 6)
        for table, (_, values) in tables.items():
            group[table] = values
        groups[pin] = [group]
    return groups


def limits(groups: list) -> dict:
    """The largest slew that some table of the cell indexes at each input pin."""
    slews = {}

    def note(pin, values):
        slews[pin] = max(slews.get(pin, 0.0), max(values))

    for pin, group in groups:
        note(group["related_pin"], group["index_1"])
        if group["timing_type"] not in DELAY_TYPES and "index_2" in group:
            note(pin, group["index_2"])
    return slews


@dataclass(frozen=True)
class OutputLimit:
    max_transition: float
    max_capacitance: float
    # the worst transition at the smallest load, where that already exceeds max_transition
    table: str | None = None
    slew: float | None = None
    transition: float | None = None

    @property
    def exceeded(self) -> bool:
        return self.table is not None


def load_within(loads: list, transitions: list, limit: float) -> float | None:
    """The largest load up to which a row of a transition table stays within limit, linear
    between its index points, or None where its smallest load already exceeds it."""
    if not loads or len(transitions) != len(loads) or not all(math.isfinite(value) for value in transitions):
        raise RunError(f"transition row {transitions!r} does not match the loads {loads!r}")
    if transitions[0] > limit:
        return None
    for (load, value), (next_load, next_value) in zip(zip(loads, transitions), zip(loads[1:], transitions[1:])):
        if next_value > limit:
            return load + (limit - value) / (next_value - value) * (next_load - load)
    return loads[-1]


def output_limits(groups: list) -> dict:
    """max_transition and max_capacitance of each output pin that has delay groups. A
    limit that holds on every slew row also holds between rows, because interpolation
    in the slew is linear."""
    delays = {}
    for pin, group in groups:
        if group["timing_type"] in DELAY_TYPES:
            delays.setdefault(pin, []).append(group)

    found = {}
    for pin, pin_groups in delays.items():
        limit = max(max(group["index_1"]) for group in pin_groups)
        least, smallest, worst = math.inf, math.inf, None
        for group in pin_groups:
            loads = group["index_2"]
            smallest = min(smallest, loads[0])
            for table in ("rise_transition", "fall_transition"):
                rows = group.get(table, [])
                if rows and len(rows) != len(group["index_1"]):
                    raise RunError(f"{pin} {table} has {len(rows)} rows for {len(group['index_1'])} input slews")
                for slew, row in zip(group["index_1"], rows):
                    load = load_within(loads, row, limit)
                    if load is not None:
                        least = min(least, load)
                    elif worst is None or row[0] > worst[2]:
                        worst = (table, slew, row[0])
        if worst is not None:
            found[pin] = OutputLimit(limit, smallest, *worst)
        elif math.isfinite(least):
            found[pin] = OutputLimit(limit, least)
    return found


def limit_lines(limits: dict) -> list:
    lines = []
    for pin, limit in sorted(limits.items()):
        if limit.exceeded:
            lines.append(f"max_capacitance of {pin} is its smallest load index, {number(limit.max_capacitance)} pF, "
                         f"because {limit.table} there reaches {limit.transition:.3f} ns at an input slew of "
                         f"{number(limit.slew)} ns, above max_transition {number(limit.max_transition)} ns")
    return lines


def added_points(kit_grids: dict, groups: list) -> str:
    """Index values of the written tables that the kit's own vectors lack."""
    extra = []
    for group in groups:
        family = "constraint" if "rise_constraint" in group or "fall_constraint" in group else "delay"
        for axis in ("index_1", "index_2"):
            known = kit_grids[family][axis]
            for value in group.get(axis, []):
                if not any(abs(value - point) <= 1e-9 * max(1.0, abs(point)) for point in known):
                    extra.append(f"{group['timing_type']} {axis} {value:g}")
    return ", ".join(sorted(set(extra)))


def cell_model(kit, cell, root: Path, corner_name: str, criterion: str, identity: str) -> dict:
    corner = parse_corner_name(corner_name)
    where = f"{cell.name} {corner_name}"
    comments, rows = constrain.read_csv(results.constrain_path(root, corner_name, cell.name))
    fraction = constrain.stated_fraction(comments, where)

    plain = "netlist plain" in comments[0]
    left = grid.left_here(cell.name, corner_name, "plain" if plain else "extracted")
    constraints = constraint_groups(rows, criterion, fraction, cell.constraints, where,
                                    frozenset(entry["arc"] for entry in left))
    _, delay_rows = results.read_rows(results.delay_path(root, corner_name, cell.name), delay.DELAY_COLUMNS)
    delays = delay_groups(delay_rows, cell.delays, where)
    _, capacitance_rows = results.read_rows(results.capacitance_path(root, corner_name, cell.name),
                                            delay.CAPACITANCE_COLUMNS)
    capacitances = {row["pin"]: row for row in capacitance_rows}
    pulse_comments, pulse_rows = pulse.read_csv(results.pulse_path(root, corner_name, cell.name))
    if constrain.stated_fraction(pulse_comments, f"{where} pulse widths") != fraction:
        raise RunError(f"{where}: the pulse widths were searched with another f than the constraints")
    for pin, groups in pulse_groups(pulse_rows, criterion, fraction, cell, f"{where} pulse widths").items():
        constraints.setdefault(pin, []).extend(groups)
    slews = limits([(pin, group) for table in (constraints, delays) for pin, groups in table.items()
                    for group in groups])
    outputs = output_limits([(pin, group) for pin, groups in delays.items() for group in groups])

    pins = []
    for name in cell.inputs:
        if name not in capacitances:
            raise RunError(f"{where} has no capacitance for {name}")
        rise = _number(capacitances[name]["rise_capacitance_pf"], where)
        fall = _number(capacitances[name]["fall_capacitance_pf"], where)
        pin = {"name": name, "direction": "input", "capacitance": (rise + fall) / 2,
               "rise_capacitance": rise, "fall_capacitance": fall, "timing": constraints.get(name, [])}
        if name in cell.clocks:
            pin["clock"] = True
        if name in slews:
            pin["max_transition"] = slews[name]
        pins.append(pin)
    table = cell.state["kind"] == "statetable"
    for name in cell.outputs:
        pin = {"name": name, "direction": "output", "state_function" if table else "function": cell.functions[name],
               "timing": delays.get(name, [])}
        if name in outputs:
            pin["max_transition"] = outputs[name].max_transition
            pin["max_capacitance"] = outputs[name].max_capacitance
        pins.append(pin)
    if table:
        pins.extend({"name": node, "direction": "internal", "internal_node": node}
                    for node in cell.state["names"][1].split())
    roles = {"enable": "clock_gate_enable_pin", "clock": "clock_gate_clock_pin", "out": "clock_gate_out_pin"}
    for pin in pins:
        for role, key in roles.items():
            if cell.gating.get(role) == pin["name"]:
                pin[key] = True

    provenance = [line for line in comments if line.startswith(("command", "load on"))]
    kit_grids = kits.cell_grids(kit, cell.name, root)
    added = added_points(kit_grids, [*[group for groups in constraints.values() for group in groups],
                                     *[group for groups in delays.values() for group in groups]])
    comment = [
        "generated by covet constrain and covet sheet with the commands below; remake it rather than edit it",
        f"{cell.full_name} at {corner_name}, characterised by covet on the "
        f"{'kit plain' if plain else 'Magic-extracted'} netlist",
        f"constraints from the {criterion} criterion"
        + (f", f = {fraction:g}" if criterion == "pushout" else ""),
        *[line for line in comments if line.startswith(("pass-fail:", "pushout:", "observation:", "latch:",
                                                        "clock gate:", "resolution:", "history rule:", "history "))],
        "min_pulse_width from the same criterion, the larger width of the two captured values",
        *[line for line in pulse_comments if line.startswith(pulse.RULE_NAMES)],
        "max_transition: the largest slew that the cell's tables index at the pin, for an output its input slew",
        "max_capacitance: the largest load at which every transition table of the output stays within its "
        "max_transition, linear in the load along each slew row, the least over the rows",
        *limit_lines(outputs),
        *(["each constraint arc with a condition is also written without one, with the largest value of its "
           "conditions at each point, for tools that do not evaluate conditions"]
          if any(arc.when for arc in cell.constraints) else []),
        *provenance,
        f"grid points added to the kit's index vectors: {added or 'none'}",
        *[f"left out: {entry['arc']}, whose tables would need more than {grid.MOST_POINTS} points on an axis "
          f"for the off-grid bound (worst error {entry['error_ps']:+.2f} ps against {entry['bound_ps']:.2f} ps "
          f"in {entry['table']})" for entry in left],
        f"written by: {identity}",
    ]
    return {
        "library": f"covet_{'plain_' if plain else ''}{cell.full_name}_{corner_name}",
        "header": kits.library_header(kit, root),
        "comment": comment,
        "corner": {"name": corner_name, "process": 1.0, "vdd": corner.vdd, "temp": corner.temp},
        "cell": {
            "name": cell.full_name,
            "area": kits.cell_area(kit, cell.name),
            **({"clock_gating_integrated_cell": cell.gating["kind"]} if cell.gating else {}),
            "state": cell.state,
            "pg_pins": [["VPWR", "primary_power"], ["VGND", "primary_ground"], ["VPB", "nwell"], ["VNB", "pwell"]],
            "pins": pins,
        },
    }


def write_sheets(kit, cell, build: Path, netlist: str, out: Path, criterion: str, identity: str) -> list:
    root = build_root(build, netlist)
    written = []
    for corner_name in corners_built(root, cell):
        model = cell_model(kit, cell, root, corner_name, criterion, identity)
        written.append(write_liberty(model, liberty_path(out, corner_name, cell)))
    return written
