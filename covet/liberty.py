import math
import os
from contextlib import contextmanager
from pathlib import Path

CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "min_pulse_width",
}
DELAY_TYPES = {"rising_edge", "falling_edge", "preset", "clear", "combinational"}

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# kit template for each table family and rank, and the name a resized copy takes
TEMPLATES = {
    ("constraint", 2): ("vio_3_3_1", "vio_{}_{}_1"),
    ("constraint", 1): ("constraint_3_0_1", "constraint_{}_0_1"),
    ("delay", 2): ("del_1_7_7", "del_1_{}_{}"),
}

HEADER_STRINGS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit",
    "leakage_power_unit", "pulling_resistance_unit",
)
HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
)

POWER_TYPES = {"primary_power", "nwell"}
GROUND_TYPES = {"primary_ground", "pwell"}

STATE_KEYS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in"), "statetable": ("table",)}
STATE_OPTIONAL = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

LIMITS = {"input": ("max_transition",), "output": ("max_capacitance", "max_transition")}
GATING_PINS = {"clock_gate_enable_pin": "input", "clock_gate_clock_pin": "input", "clock_gate_out_pin": "output"}
GATING_KINDS = {"latch_posedge", "latch_negedge"}
PIN_KEYS = {"name", "direction", "clock", "function", "state_function", "internal_node", "timing", *CAPACITANCES,
            *LIMITS["output"], *GATING_PINS}
TIMING_KEYS = {
    "related_pin", "timing_type", "timing_sense", "when", "sdf_cond",
    "violation_delay_degrade_pct", "index_1", "index_2",
    *CONSTRAINT_TABLES, *DELAY_TABLES,
}


def render_liberty(model: dict) -> str:
    return _Library(model).render()


def write_liberty(model: dict, path: Path) -> Path:
    text = render_liberty(model)

    path = Path(path)
    if path.is_dir():
        path = path / f"{model['library']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)

    # write beside the target and rename, so a reader never sees half a library
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def number(value) -> str:
    text = f"{float(value):.10f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def numbers(values) -> str:
    return ", ".join(number(v) for v in values)


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def string(self, name, value):
        self.line(f'{name} : "{value}";')

    @contextmanager
    def group(self, head):
        self.line(head + " {")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")


class _Library:
    def __init__(self, model):
        self.where = "library"
        self.model = self.mapping(model, "model")
        self.header = self.mapping(self.need(model, "header"), "header")
        self.templates = self.mapping(self.need(self.header, "templates"), "header templates")
        self.waveform = self.mapping(self.need(self.header, "normalized_driver_waveform"), "waveform")
        self.used = {}

    # checks

    def fail(self, message):
        raise ValueError(f"{self.where}: {message}")

    def need(self, group, key):
        if not isinstance(group, dict) or group.get(key) is None:
            self.fail(f"missing {key}")
        return group[key]

    def mapping(self, value, what):
        if not isinstance(value, dict):
            self.fail(f"{what} is not a mapping")
        return value

    def name(self, group, key):
        return self.quoted(self.need(group, key), key)

    def quoted(self, value, what):
        if not isinstance(value, str) or not value or '"' in value or "\n" in value:
            self.fail(f"{what} {value!r} is not a usable name")
        return value

    def real(self, value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{what} holds {value!r}, not a number")
        if not math.isfinite(value):
            self.fail(f"{what} holds {value!r}")
        return float(value)

    def index(self, values, what):
        if not isinstance(values, (list, tuple)) or not values:
            self.fail(f"{what} is not a list of numbers")
        values = [self.real(v, what) for v in values]
        if any(b <= a for a, b in zip(values, values[1:])):
            self.fail(f"{what} is not increasing: {numbers(values)}")
        return values

    def table(self, values, index_1, index_2, what):
        if not isinstance(values, (list, tuple)):
            self.fail(f"{what} is not a list")
        if index_2 is None:
            if len(values) != len(index_1):
                self.fail(f"{what} has {len(values)} entries for {len(index_1)} in index_1")
            return [[self.real(v, what) for v in values]]

        if not all(isinstance(row, (list, tuple)) for row in values):
            self.fail(f"{what} is not a list of rows")
        widths = {len(row) for row in values}
        if len(widths) > 1:
            self.fail(f"{what} is ragged, row lengths {sorted(widths)}")
        if len(values) != len(index_1) or widths != {len(index_2)}:
            shape = f"{len(values)} by {widths.pop() if widths else 0}"
            self.fail(f"{what} is {shape} for indices of {len(index_1)} by {len(index_2)}")
        return [[self.real(v, what) for v in row] for row in values]

    # output

    def render(self):
        model = self.model
        library = self.name(model, "library")
        comment = self.need(model, "comment")
        corner = self.mapping(self.need(model, "corner"), "corner")
        cell = self.mapping(self.need(model, "cell"), "cell")

        # the cell goes first so that templates and defines are known
        body = _Text()
        body.depth = 1
        self.cell(body, cell)
        self.where = "library"

        text = _Text()
        with text.group(f'library ("{library}")'):
            self.comment(text, comment)
            if self.degrade_used:
                text.line("define(violation_delay_degrade_pct, timing, string);")
            self.units(text)
            self.corner(text, corner)
            self.voltage_maps(text)
            self.lu_table_templates(text)
            self.driver_waveform(text)
            text.line()
            text.lines.extend(body.lines)
        return "\n".join(text.lines) + "\n"

    def comment(self, text, lines):
        if not isinstance(lines, (list, tuple)) or not all(isinstance(v, str) for v in lines):
            self.fail("comment is not a list of lines")
        if not lines:
            return
        if any("*/" in v or "\n" in v for v in lines):
            self.fail("comment lines may not hold '*/' or a line break")
        text.line("/*")
        for line in lines:
            text.line(f"  {line}".rstrip())
        text.line("*/")

    def units(self, text):
        header = self.header
        text.line('technology ("cmos");')
        for key in HEADER_STRINGS:
            text.string(key, self.name(header, key))

        load = self.need(header, "capacitive_load_unit")
        if not isinstance(load, (list, tuple)) or len(load) != 2 or not isinstance(load[1], str):
            self.fail(f"capacitive_load_unit {load!r} is not [scale, unit]")
        scale = self.real(load[0], "capacitive_load_unit")
        text.line(f'capacitive_load_unit({number(scale)}, "{load[1]}");')

        for key in HEADER_NUMBERS:
            text.attribute(key, number(self.real(self.need(header, key), key)))

    def corner(self, text, corner):
        self.where = "corner"
        name = self.name(corner, "name")
        values = {key: self.real(self.need(corner, key), key) for key in ("process", "vdd", "temp")}
        self.vdd = values["vdd"]

        # nominal values follow the corner, not the shipped header, because a corner
        # the kit does not ship borrows its header from another one
        text.attribute("nom_process", number(values["process"]))
        text.attribute("nom_temperature", number(values["temp"]))
        text.attribute("nom_voltage", number(values["vdd"]))
        text.string("default_operating_conditions", name)
        with text.group(f'operating_conditions ("{name}")'):
            text.attribute("voltage", number(values["vdd"]))
            text.attribute("process", number(values["process"]))
            text.attribute("temperature", number(values["temp"]))
            text.string("tree_type", "balanced_tree")
        self.where = "library"

    def voltage_maps(self, text):
        for name, kind in self.pg_pins:
            level = self.vdd if kind in POWER_TYPES else 0.0
            text.line(f'voltage_map("{name}", {number(level)});')

    def lu_table_templates(self, text):
        for name in sorted(self.used):
            variables, indices = self.used[name]
            with text.group(f'lu_table_template ("{name}")'):
                for i, variable in enumerate(variables, 1):
                    text.string(f"variable_{i}", variable)
                for i, index in enumerate(indices, 1):
                    text.line(f'index_{i}("{numbers(index)}");')

    def driver_waveform(self, text):
        self.where = "normalized_driver_waveform"
        waveform = self.waveform
        template = self.name(waveform, "template")
        index_1 = self.index(self.need(waveform, "index_1"), "index_1")
        index_2 = self.index(self.need(waveform, "index_2"), "index_2")
        values = self.table(self.need(waveform, "values"), index_1, index_2, "values")

        with text.group(f'normalized_driver_waveform ("{template}")'):
            text.string("driver_waveform_name", self.waveform_name)
            self.write_table_body(text, index_1, index_2, values)
        self.where = "library"

    def template_of(self, name):
        template = self.templates.get(name)
        if not isinstance(template, dict):
            self.fail(f"header has no template {name}")
        variables = [template.get(f"variable_{i}") for i in (1, 2)]
        variables = [v for v in variables if v is not None]
        indices = [template.get(f"index_{i}") for i in range(1, len(variables) + 1)]
        if not variables or any(not isinstance(v, str) for v in variables) or None in indices:
            self.fail(f"template {name} is incomplete")
        return variables, [self.index(v, f"template {name}") for v in indices]

    def use_template(self, family, shape):
        kit_name, pattern = TEMPLATES[(family, len(shape))]
        name = pattern.format(*shape)
        if name in self.templates:
            variables, indices = self.template_of(name)
            if [len(v) for v in indices] != list(shape):
                self.fail(f"kit template {name} does not have the shape its name gives")
        else:
            variables, _ = self.template_of(kit_name)
            indices = [list(range(1, n + 1)) for n in shape]
        if len(variables) != len(shape):
            self.fail(f"template {name} has {len(variables)} variables for a table of rank {len(shape)}")
        self.used[name] = (variables, indices)
        return name

    # cell

    def cell(self, text, cell):
        self.where = "cell"
        name = self.name(cell, "name")
        self.where = f"cell {name}"
        self.cell_name = name
        area = self.real(self.need(cell, "area"), "area")
        self.pg_pins = self.read_pg_pins(self.need(cell, "pg_pins"))
        pins = self.need(cell, "pins")
        if not isinstance(pins, (list, tuple)) or not pins:
            self.fail("pins is not a list of pins")
        self.pin_names = {self.name(p, "name") for p in pins}
        if len(self.pin_names) != len(pins):
            self.fail("pin names repeat")

        self.waveform_name = self.name(self.waveform, "driver_waveform_name")
        self.degrade_used = False
        self.used[self.name(self.waveform, "template")] = self.template_of(self.waveform["template"])

        gating = self.gating(cell, pins)

        with text.group(f'cell ("{name}")'):
            text.attribute("area", number(area))
            if gating is not None:
                text.string("clock_gating_integrated_cell", gating)
            text.string("driver_waveform_fall", self.waveform_name)
            text.string("driver_waveform_rise", self.waveform_name)
            self.state(text, self.mapping(self.need(cell, "state"), "state"))
            self.write_pg_pins(text)
            for pin in pins:
                self.pin(text, pin)
                self.where = f"cell {name}"

    def gating(self, cell, pins):
        """The clock gate's kind, where the cell is one, after checking that its pins
        name each role exactly once and on a pin of the right direction."""
        kind = cell.get("clock_gating_integrated_cell")
        roles = {key: [p.get("name") for p in pins if isinstance(p, dict) and key in p] for key in GATING_PINS}
        if kind is None:
            marked = [key for key, names in roles.items() if names]
            if marked:
                self.fail(f"{marked[0]} on a cell that is no clock gate")
            return None
        if kind not in GATING_KINDS:
            self.fail(f"clock_gating_integrated_cell {kind!r} is not one of {sorted(GATING_KINDS)}")
        for key, names in roles.items():
            if len(names) != 1:
                self.fail(f"a clock gate needs exactly one {key}, not {len(names)}")
        for p in pins:
            for key, direction in GATING_PINS.items():
                if key in p and (p[key] is not True or p.get("direction") != direction):
                    self.fail(f"{key} on pin {p.get('name')} must be true on an {direction} pin")
        return kind

    def read_pg_pins(self, pg_pins):
        if not isinstance(pg_pins, (list, tuple)):
            self.fail("pg_pins is not a list")
        result = []
        for entry in pg_pins:
            if not isinstance(entry, (list, tuple)) or len(entry) != 2:
                self.fail(f"pg_pin {entry!r} is not [name, pg_type]")
            name, kind = entry
            if kind not in POWER_TYPES | GROUND_TYPES:
                self.fail(f"pg_pin {name} has unknown pg_type {kind!r}")
            self.quoted(name, "pg_pin")
            result.append((name, kind))

        kinds = [kind for _, kind in result]
        for kind in ("primary_power", "primary_ground"):
            if kinds.count(kind) != 1:
                self.fail(f"needs exactly one {kind} pg_pin")
        if len(set(kinds)) != len(kinds):
            self.fail("pg_pins repeat a pg_type")
        self.power = {kind: name for name, kind in result}
        return result

    def write_pg_pins(self, text):
        bias = {"primary_power": "nwell", "primary_ground": "pwell"}
        for name, kind in self.pg_pins:
            with text.group(f'pg_pin ("{name}")'):
                text.string("pg_type", kind)
                if kind in bias and bias[kind] in self.power:
                    text.string("related_bias_pin", self.power[bias[kind]])
                text.string("voltage_name", name)

    def state(self, text, state):
        kind = self.need(state, "kind")
        if kind not in STATE_KEYS:
            self.fail(f"state kind {kind!r} is not one of {', '.join(STATE_KEYS)}")
        names = self.need(state, "names")
        if not isinstance(names, (list, tuple)) or len(names) != 2:
            self.fail("state names is not a pair")
        names = [self.quoted(v, "state name") for v in names]
        # a statetable names its inputs and its internal nodes, each list separated by spaces
        self.nodes = set(names[1].split()) if kind == "statetable" else set()

        with text.group(f'{kind} ("{names[0]}","{names[1]}")'):
            for key in STATE_KEYS[kind]:
                text.string(key, self.name(state, key))
            for key in STATE_OPTIONAL:
                if state.get(key) is not None:
                    text.string(key, self.name(state, key))

    def pin(self, text, pin):
        name = pin["name"]
        self.where = f"cell {self.cell_name}, pin {name}"
        unknown = set(pin) - PIN_KEYS
        if unknown:
            self.fail(f"unknown keys {sorted(unknown)}")
        direction = self.need(pin, "direction")
        if direction not in ("input", "output", "inout", "internal"):
            self.fail(f"direction {direction!r}")
        if direction == "internal" and pin.get("internal_node") not in self.nodes:
            self.fail(f"internal pin names no node of a statetable: {pin.get('internal_node')!r}")
        if direction != "internal" and "internal_node" in pin:
            self.fail("internal_node on a pin that is not internal")
        if direction in ("output", "inout") and ("function" in pin) == ("state_function" in pin):
            self.fail("needs exactly one of function and state_function")

        with text.group(f'pin ("{name}")'):
            text.string("direction", direction)
            clock = pin.get("clock", False)
            if not isinstance(clock, bool):
                self.fail(f"clock {clock!r} is not true or false")
            if clock:
                text.attribute("clock", "true")
            for key in GATING_PINS:
                if key in pin:
                    text.attribute(key, "true")

            for key in CAPACITANCES:
                if direction not in ("output", "internal") or key in pin:
                    text.attribute(key, number(self.real(self.need(pin, key), key)))

            allowed = LIMITS.get(direction, ())
            for limit in allowed:
                if pin.get(limit) is not None:
                    value = self.real(pin[limit], limit)
                    if value <= 0:
                        self.fail(f"{limit} {value!r} is not positive")
                    text.attribute(limit, number(value))
            wrong = [key for key in LIMITS["output"] if key not in allowed and key in pin]
            if wrong:
                self.fail(f"{wrong[0]} does not belong on an {direction} pin")

            text.string("related_power_pin", self.power["primary_power"])
            text.string("related_ground_pin", self.power["primary_ground"])
            if direction == "internal":
                text.string("internal_node", self.name(pin, "internal_node"))
            elif direction != "input":
                key = "function" if "function" in pin else "state_function"
                text.string(key, self.name(pin, key))

            timings = pin.get("timing", [])
            if not isinstance(timings, (list, tuple)):
                self.fail("timing is not a list")
            for timing in timings:
                self.timing(text, name, self.mapping(timing, "timing"))

    def timing(self, text, pin, timing):
        self.where = f"cell {self.cell_name}, pin {pin}"
        kind = self.name(timing, "timing_type")
        self.where = f"cell {self.cell_name}, pin {pin}, {kind}"
        unknown = set(timing) - TIMING_KEYS
        if unknown:
            self.fail(f"unknown keys {sorted(unknown)}")
        related = self.name(timing, "related_pin")
        if related not in self.pin_names:
            self.fail(f"related_pin {related} is not a pin of the cell")

        if kind in CONSTRAINT_TYPES:
            family, names, other = "constraint", CONSTRAINT_TABLES, DELAY_TABLES
        elif kind in DELAY_TYPES:
            family, names, other = "delay", DELAY_TABLES, CONSTRAINT_TABLES
        else:
            self.fail("unknown timing_type")
        wrong = [k for k in other if k in timing]
        if wrong:
            self.fail(f"tables {wrong} do not belong in a {family} arc")
        present = [k for k in names if k in timing]
        if not present:
            self.fail("no tables")
        if family == "delay":
            for cell_table, slew_table in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                if (cell_table in present) != (slew_table in present):
                    self.fail(f"{cell_table} and {slew_table} come as a pair")

        tables = {}
        for key in present:
            self.where = f"cell {self.cell_name}, pin {pin}, {kind}, table {key}"
            index_1 = self.index(self.need(timing, "index_1"), "index_1")
            index_2 = timing.get("index_2")
            if index_2 is not None:
                index_2 = self.index(index_2, "index_2")
            elif family == "delay":
                self.fail("missing index_2")
            values = self.table(timing[key], index_1, index_2, "values")
            shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
            tables[key] = (self.use_template(family, shape), index_1, index_2, values)
        self.where = f"cell {self.cell_name}, pin {pin}, {kind}"

        with text.group("timing ()"):
            text.string("related_pin", related)
            text.string("timing_type", kind)
            for key in ("timing_sense", "when", "sdf_cond"):
                if timing.get(key) is not None:
                    text.string(key, self.name(timing, key))
            if timing.get("violation_delay_degrade_pct") is not None:
                degrade = self.real(timing["violation_delay_degrade_pct"], "violation_delay_degrade_pct")
                text.attribute("violation_delay_degrade_pct", number(degrade))
                self.degrade_used = True
            for key, (template, index_1, index_2, values) in tables.items():
                with text.group(f'{key} ("{template}")'):
                    self.write_table_body(text, index_1, index_2, values)

    def write_table_body(self, text, index_1, index_2, values):
        text.line(f'index_1("{numbers(index_1)}");')
        if index_2 is None:
            text.line(f'values("{numbers(values[0])}");')
            return
        text.line(f'index_2("{numbers(index_2)}");')
        rows = [f'"{numbers(row)}"' for row in values]
        if len(rows) == 1:
            text.line(f"values({rows[0]});")
            return
        text.line(f"values({rows[0]}, \\")
        text.depth += 1
        for row in rows[1:-1]:
            text.line(f"{row}, \\")
        text.line(f"{rows[-1]});")
        text.depth -= 1
