import bisect
import csv
import dataclasses
import math
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from covet import constrain, criteria, delay, pulse, results, sheet
from covet.cells import lookup
from covet.errors import RunError
from covet.kit import open_kit
from covet.liberty import write_liberty

CELL = lookup("dfxtp_1")
CORNER = "tt_n40C_1v60"
SLEWS = ["0.01", "0.5", "1.5"]
BASE = {("setup_rising", "rise_constraint"): 0.1, ("setup_rising", "fall_constraint"): 0.2,
        ("hold_rising", "rise_constraint"): -0.3, ("hold_rising", "fall_constraint"): -0.4}
PASS_FAIL_SHIFT = -0.05


def pushout(timing_type, table, i, j):
    return BASE[(timing_type, table)] + 0.01 * i + 0.001 * j


def constraint_rows():
    rows = []
    for (timing_type, table) in BASE:
        for i, related in enumerate(SLEWS):
            for j, constrained in enumerate(SLEWS):
                value = pushout(timing_type, table, i, j)
                rows.append({
                    "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "table": table,
                    "related_slew_ns": related, "constrained_slew_ns": constrained,
                    "pass_fail_ns": f"{value + PASS_FAIL_SHIFT:.7f}", "pushout_ns": f"{value:.7f}",
                    "reference_delay_ns": "0.3000000", "transients_pass_fail": "9",
                    "transients_pushout": "8", "widenings_pass_fail": "0", "widenings_pushout": "0",
                })

    # reversed so the grid has to sort its rows
    return rows[::-1]


# grid

def grid_rows(entries):
    return [{"x": x, "y": y, "v": v} for x, y, v in entries]


def test_grid_any_order():
    rows = grid_rows([("2", "20", "6"), ("1", "10", "1"), ("2", "10", "4"), ("1", "30", "3"),
                      ("2", "30", "5"), ("1", "20", "2")])
    assert sheet._grid(rows, "x", "y", "v", "test") == ([1, 2], [10, 20, 30], [[1, 2, 3], [4, 6, 5]])


def test_grid_repeated_entry():
    rows = grid_rows([("1", "10", "1"), ("1", "20", "2"), ("2", "10", "3"), ("2", "20", "4"),
                      ("2.0", "20", "5")])
    with pytest.raises(RunError, match="repeated"):
        sheet._grid(rows, "x", "y", "v", "test")


def test_grid_missing_entry():
    rows = grid_rows([("1", "10", "1"), ("1", "20", "2"), ("2", "10", "3")])
    with pytest.raises(RunError, match="incomplete"):
        sheet._grid(rows, "x", "y", "v", "test")


@pytest.mark.parametrize("value", ["", "abc", "nan", "inf", "-inf"])
def test_grid_bad_value(value):
    rows = grid_rows([("1", "10", "1"), ("1", "20", value), ("2", "10", "3"), ("2", "20", "4")])
    with pytest.raises(RunError):
        sheet._grid(rows, "x", "y", "v", "test")


# constraint groups

def test_constraint_groups_pushout():
    groups = sheet.constraint_groups(constraint_rows(), "pushout", 0.1, CELL.constraints, "test")
    setup, hold = groups["D"]
    assert (setup["timing_type"], hold["timing_type"]) == ("setup_rising", "hold_rising")
    for group in (setup, hold):
        assert group["related_pin"] == "CLK"
        assert group["index_1"] == group["index_2"] == [0.01, 0.5, 1.5]
        assert group["violation_delay_degrade_pct"] == pytest.approx(10.0)
        for table in ("rise_constraint", "fall_constraint"):
            expected = [[pushout(group["timing_type"], table, i, j) for j in range(3)] for i in range(3)]
            assert group[table] == [pytest.approx(row) for row in expected]

    # row is the related slew, column the constrained slew
    assert setup["rise_constraint"][0][2] == pytest.approx(0.102)
    assert setup["rise_constraint"][2][0] == pytest.approx(0.120)
    assert hold["fall_constraint"][1][2] == pytest.approx(-0.388)


def test_constraint_groups_leave_out_the_named_arc():
    groups = sheet.constraint_groups(constraint_rows(), "pushout", 0.1, CELL.constraints, "test",
                                     frozenset({"D/setup_rising"}))
    [hold] = groups["D"]
    assert hold["timing_type"] == "hold_rising"
    # a label of another pin or condition leaves nothing out
    groups = sheet.constraint_groups(constraint_rows(), "pushout", 0.1, CELL.constraints, "test",
                                     frozenset({"D/setup_rising when DE", "CLK/setup_rising"}))
    assert [group["timing_type"] for group in groups["D"]] == ["setup_rising", "hold_rising"]


def test_constraint_groups_pass_fail():
    groups = sheet.constraint_groups(constraint_rows(), "pass-fail", 0.1, CELL.constraints, "test")
    setup, hold = groups["D"]
    assert "violation_delay_degrade_pct" not in setup
    assert "violation_delay_degrade_pct" not in hold
    assert setup["rise_constraint"][0][2] == pytest.approx(0.102 + PASS_FAIL_SHIFT)
    assert hold["rise_constraint"][2][1] == pytest.approx(-0.279 + PASS_FAIL_SHIFT)


def test_constraint_groups_missing_table():
    rows = [row for row in constraint_rows()
            if (row["timing_type"], row["table"]) != ("hold_rising", "fall_constraint")]
    with pytest.raises(RunError):
        sheet.constraint_groups(rows, "pushout", 0.1, CELL.constraints, "test")


# cell model from a build folder

def write_results(root):
    path = results.constrain_path(root, CORNER, CELL.name)
    path.parent.mkdir(parents=True)
    with path.open("w", newline="") as stream:
        for line in (f"cell {CELL.full_name} corner {CORNER} netlist extracted",
                     f"pass-fail: {criteria.RULES['pass-fail']}",
                     f"pushout: {criteria.RULES['pushout']}, f = 0.1",
                     f"observation: {criteria.RULES['observation']}",
                     "load on the output: 0.0005 pF", *constrain.history_lines(CELL)):
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=constrain.COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(constraint_rows())

    delays = []
    for i, slew in enumerate((0.01, 0.7)):
        for j, load in enumerate((0.0005, 0.005, 0.05)):
            delays.append({"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                           "input_slew_ns": slew, "load_pf": load,
                           "cell_rise": 0.3 + 0.01 * i + 0.001 * j, "cell_fall": 0.35 + 0.01 * i + 0.001 * j,
                           "rise_transition": 0.05 + 0.01 * i + 0.001 * j,
                           "fall_transition": 0.04 + 0.01 * i + 0.001 * j, "phase_ns": 2.4})
    results.write_rows(results.delay_path(root, CORNER, CELL.name), ["synthetic delays"], delay.DELAY_COLUMNS, delays)

    capacitances = [{"pin": "CLK", "rise_capacitance_pf": 0.0017, "fall_capacitance_pf": 0.0019},
                    {"pin": "D", "rise_capacitance_pf": 0.0021, "fall_capacitance_pf": 0.0026}]
    results.write_rows(results.capacitance_path(root, CORNER, CELL.name), [], delay.CAPACITANCE_COLUMNS,
                     capacitances)
    results.write_rows(results.pulse_path(root, CORNER, CELL.name),
                       ["synthetic pulse widths", f"pushout: {criteria.RULES['pushout']}, f = 0.1", *pulse.RULES],
                       pulse.COLUMNS, pulse_rows())


def pulse_width(level, edge, i):
    # every entry differs, and the larger captured value swaps between the levels
    base = {("high", "rise"): 0.09, ("high", "fall"): 0.05, ("low", "rise"): 0.08, ("low", "fall"): 0.12}
    return base[(level, edge)] + 0.01 * i


def pulse_rows():
    rows = []
    for level, table in pulse.TABLES.items():
        for edge in ("rise", "fall"):
            for i, slew in enumerate(SLEWS):
                value = pulse_width(level, edge, i)
                rows.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": table,
                             "level": level, "output_edge": edge, "clock_level": "", "related_slew_ns": slew, "floor_ns": 0.017,
                             "pass_fail_ns": value - 0.005, "pushout_ns": value, "reference_delay_ns": 0.3,
                             "transients_pass_fail": 10, "transients_pushout": 10})
    return rows


def test_pulse_groups_take_the_larger_capture():
    for criterion, shift in (("pushout", 0.0), ("pass-fail", -0.005)):
        [group] = sheet.pulse_groups(pulse_rows(), criterion, 0.1, CELL, "here")["CLK"]
        assert group["timing_type"] == "min_pulse_width" and group["related_pin"] == "CLK"
        assert group["index_1"] == [0.01, 0.5, 1.5]
        assert group["rise_constraint"] == pytest.approx([0.09 + shift + 0.01 * i for i in range(3)])
        assert group["fall_constraint"] == pytest.approx([0.12 + shift + 0.01 * i for i in range(3)])
        assert ("violation_delay_degrade_pct" in group) == (criterion == "pushout")


def test_pulse_groups_refuse_a_missing_capture():
    rows = [row for row in pulse_rows() if not (row["level"] == "low" and row["output_edge"] == "fall"
                                                and row["related_slew_ns"] == "0.5")]
    with pytest.raises(RunError, match="lacks the low pulse"):
        sheet.pulse_groups(rows, "pushout", 0.1, CELL, "here")
    rows = pulse_rows()
    rows[3]["pushout_ns"] = "nan"
    with pytest.raises(RunError, match="non-finite"):
        sheet.pulse_groups(rows, "pushout", 0.1, CELL, "here")
    rows = pulse_rows()
    rows[0]["output_edge"] = "up"
    with pytest.raises(RunError, match="output edge"):
        sheet.pulse_groups(rows, "pushout", 0.1, CELL, "here")
    with pytest.raises(RunError, match="no high pulse"):
        sheet.pulse_groups([row for row in pulse_rows() if row["level"] == "low"], "pushout", 0.1, CELL, "here")


@pytest.mark.parametrize("order", [1, -1])
def test_limits_take_the_largest_index(order):
    setup = {"related_pin": "CLK", "timing_type": "setup_rising", "index_1": [0.01, 0.7], "index_2": [0.01, 0.9]}
    output = {"related_pin": "CLK", "timing_type": "rising_edge", "index_1": [0.01, 1.2],
              "index_2": [0.0005, 0.16]}
    other = {"related_pin": "CLK", "timing_type": "rising_edge", "index_1": [0.01, 0.4],
             "index_2": [0.0005, 0.31]}
    width = {"related_pin": "CLK", "timing_type": "min_pulse_width", "index_1": [0.01, 0.5]}
    groups = [("D", setup), ("Q", output), ("Q", other), ("CLK", width)][::order]
    slews = sheet.limits(groups)
    assert slews == {"CLK": pytest.approx(1.2), "D": pytest.approx(0.9)}


# output limits

LOADS = [0.001, 0.01, 0.05, 0.2]


def clock_to_q(rise=None, fall=None, slews=(0.01, 0.5, 1.5), loads=LOADS, timing_type="rising_edge"):
    group = {"related_pin": "CLK", "timing_type": timing_type, "index_1": list(slews), "index_2": list(loads)}
    if rise is not None:
        group["cell_rise"], group["rise_transition"] = rise, rise
    if fall is not None:
        group["cell_fall"], group["fall_transition"] = fall, fall
    return group


# every entry differs, rise crosses 1.5 ns in the last interval on the fast rows and
# in the second one on the slow row, and fall stays within on every row
RISE = [[0.02, 0.12, 0.55, 1.9], [0.3, 0.4, 0.8, 2.1], [1.1, 1.2, 1.6, 2.9]]
FALL = [[0.03, 0.1, 0.4, 1.4], [0.2, 0.31, 0.7, 1.45], [0.9, 1.05, 1.3, 1.49]]


def test_output_limit_by_hand():
    [(pin, limit)] = sheet.output_limits([("Q", clock_to_q(RISE, FALL))]).items()
    assert pin == "Q" and limit.max_transition == 1.5 and not limit.exceeded
    # the slow row of rise_transition: 1.2 ns at 0.01 pF and 1.6 ns at 0.05 pF
    assert limit.max_capacitance == pytest.approx(0.01 + (1.5 - 1.2) / (1.6 - 1.2) * (0.05 - 0.01))
    assert limit.max_capacitance == pytest.approx(0.04)

    # the fast rows alone cross in the last interval
    fast = clock_to_q([row for row in RISE[:2]], [row for row in FALL[:2]], slews=(0.01, 1.5))
    [limit] = sheet.output_limits([("Q", fast)]).values()
    assert limit.max_capacitance == pytest.approx(0.05 + (1.5 - 0.8) / (2.1 - 0.8) * (0.2 - 0.05))


def bilinear(slews, loads, table, slew, load):
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    t = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - t) * table[i][j] + s * (1 - t) * table[i + 1][j]
            + (1 - s) * t * table[i][j + 1] + s * t * table[i + 1][j + 1])


def test_output_limit_holds_off_the_grid():
    between = [0.01 + k * (1.5 - 0.01) / 97 for k in range(98)]
    fast = [RISE[0], RISE[1]], [FALL[0], FALL[1]]
    # crossing in the second load interval, and in the last one
    for slews, (rise, fall) in (([0.01, 0.5, 1.5], (RISE, FALL)), ([0.01, 1.5], fast)):
        [limit] = sheet.output_limits([("Q", clock_to_q(rise, fall, slews=slews))]).values()
        for load in (limit.max_capacitance, 0.37 * limit.max_capacitance, 0.0037):
            worst = max(bilinear(slews, LOADS, table, slew, load) for table in (rise, fall) for slew in between)
            assert worst <= 1.5 + 1e-12
        assert bilinear(slews, LOADS, rise, 1.5, limit.max_capacitance * 1.001) > 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_output_limit_takes_the_least(order):
    # an arc and a clear arc of one pin, each the worse one in turn
    arc = clock_to_q(RISE, FALL)
    clear = clock_to_q(fall=[[0.01, 0.2, 1.0, 2.0], [0.1, 0.5, 1.6, 2.5], [0.3, 0.7, 1.8, 3.0]], timing_type="clear")
    [limit] = sheet.output_limits([("Q", arc), ("Q", clear)][::order]).values()
    assert limit.max_capacitance == pytest.approx(0.01 + (1.5 - 0.7) / (1.8 - 0.7) * 0.04)

    # rise and fall swapped, and the worst row moved from last to first
    swapped = clock_to_q([row[:] for row in reversed(FALL)], [row[:] for row in reversed(RISE)])
    [limit] = sheet.output_limits([("Q", swapped)]).values()
    assert limit.max_capacitance == pytest.approx(0.04)


def test_output_limit_just_past():
    within = clock_to_q([[0.1, 0.5, 1.0, 1.5]] * 3)
    [limit] = sheet.output_limits([("Q", within)]).values()
    assert limit.max_capacitance == 0.2 and not limit.exceeded

    past = clock_to_q([[0.1, 0.5, 1.0, 1.5]] * 2 + [[0.1, 0.5, 1.0, 1.5 + 1e-9]])
    [limit] = sheet.output_limits([("Q", past)]).values()
    assert 0.2 - 1e-9 < limit.max_capacitance < 0.2

    at_smallest = clock_to_q([[1.5, 1.6, 1.7, 1.8]] * 3)
    [limit] = sheet.output_limits([("Q", at_smallest)]).values()
    assert limit.max_capacitance == 0.001 and not limit.exceeded


@pytest.mark.parametrize("order", [1, -1])
def test_output_limit_when_the_smallest_load_exceeds(order):
    # the slow row exceeds already at 0.001 pF, the others would allow a larger load
    rise = [[0.02, 0.12, 0.55, 1.9], [1.51, 1.7, 2.0, 3.0], [4.68, 4.7, 4.9, 6.0]][::order]
    [limit] = sheet.output_limits([("Q", clock_to_q(rise, FALL))]).values()
    assert limit.exceeded
    assert limit.max_capacitance == 0.001
    assert (limit.table, limit.transition) == ("rise_transition", 4.68)
    assert limit.slew == (1.5 if order == 1 else 0.01)
    [line] = sheet.limit_lines({"Q": limit})
    assert "max_capacitance of Q is its smallest load index, 0.001 pF" in line
    assert "rise_transition there reaches 4.680 ns" in line and "above max_transition 1.5 ns" in line
    assert sheet.limit_lines({"Q": sheet.output_limits([("Q", clock_to_q(RISE, FALL))])["Q"]}) == []


def test_output_limit_empty_and_garbled():
    setup = {"related_pin": "CLK", "timing_type": "setup_rising", "index_1": [0.01, 0.7], "index_2": [0.01, 0.9]}
    assert sheet.output_limits([("D", setup)]) == {}
    assert sheet.output_limits([]) == {}
    for row in ([0.1, math.nan, 1.0, 1.5], [0.1, 0.5, 1.0]):
        with pytest.raises(RunError, match="transition row"):
            sheet.output_limits([("Q", clock_to_q([row] * 3))])
    with pytest.raises(RunError, match="2 rows for 3 input slews"):
        sheet.output_limits([("Q", clock_to_q([[0.1, 0.5, 1.0, 1.5]] * 2))])


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def test_cell_model(tmp_path, kit):
    root = tmp_path / "build"
    write_results(root)
    model = sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test")

    pins = {pin["name"]: pin for pin in model["cell"]["pins"]}
    assert pins["CLK"]["capacitance"] == pytest.approx(0.0018)
    assert pins["D"]["capacitance"] == pytest.approx(0.00235)
    assert pins["D"]["rise_capacitance"] == pytest.approx(0.0021)
    assert pins["CLK"]["clock"] is True
    assert "clock" not in pins["D"]
    assert pins["Q"]["function"] == "IQ"
    assert pins["Q"]["timing"][0]["cell_fall"][1][2] == pytest.approx(0.362)
    assert pins["D"]["timing"][0]["rise_constraint"][0][2] == pytest.approx(0.102)

    widths = [group for group in pins["CLK"]["timing"] if group["timing_type"] == "min_pulse_width"]
    assert widths[0]["fall_constraint"][2] == pytest.approx(0.14)
    assert pins["CLK"]["max_transition"] == pytest.approx(1.5)
    assert pins["D"]["max_transition"] == pytest.approx(1.5)
    assert pins["Q"]["max_capacitance"] == pytest.approx(0.05)
    assert pins["Q"]["max_transition"] == pytest.approx(0.7)
    assert not any("smallest load index" in line for line in model["comment"])

    assert model["corner"]["vdd"] == pytest.approx(1.6)
    assert model["corner"]["temp"] == pytest.approx(-40.0)
    assert "constraints from the pushout criterion, f = 0.1" in model["comment"]
    # the histories of the case state and their settling pulses
    assert any(line.startswith("history rule: every point is searched from one history") for line in model["comment"])
    assert any(line.startswith("history long: the same with a settling pulse 7 D0 high") and "a_561_413#" in line
               for line in model["comment"])
    assert any("Magic-extracted" in line for line in model["comment"])

    results.delay_path(root, CORNER, CELL.name).unlink()
    with pytest.raises(RunError):
        sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test")


def test_cell_model_at_a_load_past_the_limit(tmp_path, kit):
    root = tmp_path / "build"
    write_results(root)
    path = results.delay_path(root, CORNER, CELL.name)
    comments, rows = results.read_rows(path, delay.DELAY_COLUMNS)
    for row in rows:
        if row["input_slew_ns"] == "0.7":
            row["rise_transition"] = str(4.68 + float(row["load_pf"]))
    results.write_rows(path, comments, delay.DELAY_COLUMNS, rows)

    model = sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test")
    [pin] = [pin for pin in model["cell"]["pins"] if pin["name"] == "Q"]
    assert (pin["max_transition"], pin["max_capacitance"]) == (pytest.approx(0.7), pytest.approx(0.0005))
    assert ("max_capacitance of Q is its smallest load index, 0.0005 pF, because rise_transition there "
            "reaches 4.680 ns at an input slew of 0.7 ns, above max_transition 0.7 ns") in model["comment"]


def test_cell_model_needs_pulse_widths(tmp_path, kit):
    root = tmp_path / "build"
    write_results(root)
    path = results.pulse_path(root, CORNER, CELL.name)
    path.write_text(path.read_text().replace("f = 0.1", "f = 0.2"))
    with pytest.raises(RunError, match="another f"):
        sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test")
    path.unlink()
    with pytest.raises(RunError, match="missing results"):
        sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test")


def test_opensta_reads_cell_model(tmp_path, kit):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    root = tmp_path / "build"
    write_results(root)
    path = write_liberty(sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test"), tmp_path / "cell.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")

    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output


def test_opensta_checks_pulse_width_and_limits(tmp_path, kit):
    # read beside the kit's own library, so that OpenSTA compares the two cells' arcs
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    root = tmp_path / "build"
    write_results(root)
    path = write_liberty(sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test"), tmp_path / "cell.lib")
    shipped = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    design = tmp_path / "one.v"
    design.write_text(f"module one (clk, d, q);\n  input clk, d;\n  output q;\n"
                      f"  {CELL.full_name} r (.CLK(clk), .D(d), .Q(q));\nendmodule\n")
    script = tmp_path / "check.tcl"
    script.write_text(f"read_liberty {{{shipped}}}\nread_liberty {{{path}}}\nread_verilog {{{design}}}\n"
                      "link_design one\ncreate_clock -name clk -period 0.1 [get_ports clk]\n"
                      "set_load 0.2 [get_ports q]\n"
                      "report_check_types -min_pulse_width -max_capacitance -verbose\n")

    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "required pulse width (low)" in output, output
    assert "max capacitance    0.05" in output, output


def test_plain_library_has_its_own_name(tmp_path, kit):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    paths = []
    for kind in ("extracted", "plain"):
        root = tmp_path / kind
        write_results(root)
        path = results.constrain_path(root, CORNER, CELL.name)
        path.write_text(path.read_text().replace("netlist extracted", f"netlist {kind}", 1))
        model = sheet.cell_model(kit, CELL, root, CORNER, "pushout", "test")
        paths.append(write_liberty(model, tmp_path / f"{kind}.lib"))
    names = [parse_liberty(path.read_text()).args[0] for path in paths]
    assert names == [f"covet_{CELL.full_name}_{CORNER}", f"covet_plain_{CELL.full_name}_{CORNER}"]

    # both in one session, which printed Warning 1140 while the names were equal
    script = tmp_path / "both.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in paths))
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output


def test_added_points_named():
    grids = {"constraint": {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]},
             "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.16]}}
    setup = {"timing_type": "setup_rising", "rise_constraint": [], "index_1": [0.01, 0.5, 1.0, 1.5],
             "index_2": [0.01, 0.5, 1.5]}
    output = {"timing_type": "rising_edge", "cell_rise": [], "index_1": [0.01, 1.5], "index_2": [0.0005, 0.16]}
    assert sheet.added_points(grids, [setup, output]) == "setup_rising index_1 1"
    assert sheet.added_points(grids, [output]) == ""


def test_stated_fraction():
    comments = ["cell x", "pushout: delay within (1 + f) D0, f = 0.25", "resolution: 0.5 ps"]
    assert constrain.stated_fraction(comments, "here") == pytest.approx(0.25)
    with pytest.raises(RunError, match="here"):
        constrain.stated_fraction(["pushout: no fraction given"], "here")
    with pytest.raises(RunError):
        constrain.stated_fraction([], "here")


# delay groups of arcs with some of the tables

DFRTP = lookup("dfrtp_4")
DELAY_SLEWS = (0.01, 0.7)
DELAY_LOADS = (0.0005, 0.005, 0.05)


def dfrtp_delay_rows():
    rows = []
    for i, slew in enumerate(DELAY_SLEWS):
        for j, load in enumerate(DELAY_LOADS):
            step = 0.01 * i + 0.001 * j
            rows.append({"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                         "input_slew_ns": slew, "load_pf": load,
                         "cell_rise": 0.4 + step, "cell_fall": 0.45 + step,
                         "rise_transition": 0.06 + step, "fall_transition": 0.05 + step, "phase_ns": 2.4})
            rows.append({"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
                         "input_slew_ns": slew, "load_pf": load,
                         "cell_fall": 0.25 + step, "fall_transition": 0.04 + step, "phase_ns": 2.4})
    return rows


def as_read(rows, tmp_path):
    path = results.write_rows(tmp_path / "delay.csv", ["synthetic delays"], delay.DELAY_COLUMNS, rows)
    return results.read_rows(path, delay.DELAY_COLUMNS)[1]


def test_delay_groups_with_partial_tables(tmp_path):
    capture, clear = sheet.delay_groups(as_read(dfrtp_delay_rows(), tmp_path), DFRTP.delays, "test")["Q"]
    assert (capture["related_pin"], capture["timing_type"], capture["timing_sense"]) == (
        "CLK", "rising_edge", "non_unate")
    assert (clear["related_pin"], clear["timing_type"], clear["timing_sense"]) == (
        "RESET_B", "clear", "positive_unate")
    assert all(table in capture for table in delay.TABLES)
    assert "cell_rise" not in clear and "rise_transition" not in clear
    assert clear["index_1"] == list(DELAY_SLEWS) and clear["index_2"] == list(DELAY_LOADS)
    assert clear["cell_fall"][1][2] == pytest.approx(0.262)
    assert clear["fall_transition"][0][1] == pytest.approx(0.041)


def test_delay_groups_refuse_a_missing_table(tmp_path):
    rows = dfrtp_delay_rows()
    for row in rows:
        if row["timing_type"] == "clear":
            del row["fall_transition"]
    with pytest.raises(RunError, match="RESET_B to Q fall_transition is missing"):
        sheet.delay_groups(as_read(rows, tmp_path), DFRTP.delays, "test")


def test_delay_groups_refuse_a_table_the_arc_does_not_carry(tmp_path):
    rows = dfrtp_delay_rows()
    rows[1]["cell_rise"] = 0.3
    with pytest.raises(RunError, match="RESET_B to Q cell_rise is present"):
        sheet.delay_groups(as_read(rows, tmp_path), DFRTP.delays, "test")


def test_delay_groups_refuse_a_partly_filled_table(tmp_path):
    rows = dfrtp_delay_rows()
    del rows[3]["cell_fall"]
    with pytest.raises(RunError, match="RESET_B to Q cell_fall"):
        sheet.delay_groups(as_read(rows, tmp_path), DFRTP.delays, "test")


def test_delay_groups_refuse_an_unknown_table(tmp_path):
    capture, clear = DFRTP.delays
    arcs = (capture, dataclasses.replace(clear, tables=("cell_fall", "fall_transtion")))
    with pytest.raises(RunError, match="fall_transtion"):
        sheet.delay_groups(as_read(dfrtp_delay_rows(), tmp_path), arcs, "test")


# synthetic dfrtp_4 model

def dfrtp_constraint_rows():
    rows = []
    tables = {("D", "setup_rising"): ("rise", "fall"), ("D", "hold_rising"): ("rise", "fall"),
              ("RESET_B", "recovery_rising"): ("rise",), ("RESET_B", "removal_rising"): ("rise",)}
    for number, ((pin, timing_type), edges) in enumerate(tables.items()):
        for edge in edges:
            for i, related in enumerate(SLEWS):
                for j, constrained in enumerate(SLEWS):
                    value = 0.1 * (number - 1.5) + 0.01 * i + 0.001 * j
                    rows.append({
                        "pin": pin, "related_pin": "CLK", "timing_type": timing_type, "table": f"{edge}_constraint",
                        "related_slew_ns": related, "constrained_slew_ns": constrained,
                        "pass_fail_ns": f"{value - 0.02:.7f}", "pushout_ns": f"{value:.7f}",
                        "reference_delay_ns": "0.4000000", "transients_pass_fail": "9",
                        "transients_pushout": "8", "widenings_pass_fail": "0", "widenings_pushout": "0",
                    })
    return rows


def write_dfrtp_results(root):
    path = results.constrain_path(root, CORNER, DFRTP.name)
    results.write_rows(path, [f"cell {DFRTP.full_name} corner {CORNER} netlist extracted",
                              f"pushout: {criteria.RULES['pushout']}, f = 0.1", "load on the output: 0.0005 pF"],
                       constrain.COLUMNS, dfrtp_constraint_rows())
    results.write_rows(results.delay_path(root, CORNER, DFRTP.name), ["synthetic delays"], delay.DELAY_COLUMNS,
                       dfrtp_delay_rows())
    capacitances = [{"pin": "CLK", "rise_capacitance_pf": 0.0017, "fall_capacitance_pf": 0.0019},
                    {"pin": "D", "rise_capacitance_pf": 0.0021, "fall_capacitance_pf": 0.0026},
                    {"pin": "RESET_B", "rise_capacitance_pf": 0.0034, "fall_capacitance_pf": 0.0036}]
    results.write_rows(results.capacitance_path(root, CORNER, DFRTP.name), [], delay.CAPACITANCE_COLUMNS,
                       capacitances)
    results.write_rows(results.pulse_path(root, CORNER, DFRTP.name),
                       ["synthetic pulse widths", f"pushout: {criteria.RULES['pushout']}, f = 0.1", *pulse.RULES],
                       pulse.COLUMNS, [*pulse_rows(), *clear_pulse_rows()])


def clear_pulse_rows():
    # the clock held low needs 0.02 ns more than held high
    return [{"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
             "table": "fall_constraint", "level": "low", "output_edge": "fall", "clock_level": clock,
             "related_slew_ns": slew, "floor_ns": 0.017, "pass_fail_ns": 0.3 + 0.1 * i + extra,
             "pushout_ns": 0.31 + 0.1 * i + extra, "reference_delay_ns": 0.28, "transients_pass_fail": 9,
             "transients_pushout": 9}
            for clock, extra in (("high", 0.0), ("low", 0.02)) for i, slew in enumerate(SLEWS)]


def test_dfrtp_model_reads_back(tmp_path, kit):
    root = tmp_path / "build"
    write_dfrtp_results(root)
    path = write_liberty(sheet.cell_model(kit, DFRTP, root, CORNER, "pushout", "test"), tmp_path / "cell.lib")
    [cell] = parse_liberty(path.read_text()).get_groups("cell")

    [state] = cell.get_groups("ff")
    assert str(state["clear"]).strip('"') == "!RESET_B"
    assert str(state["clocked_on"]).strip('"') == "CLK"

    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert float(pins["RESET_B"]["capacitance"]) == pytest.approx(0.0035)
    assert float(pins["RESET_B"]["rise_capacitance"]) == pytest.approx(0.0034)
    assert float(pins["RESET_B"]["max_transition"]) == pytest.approx(1.5)

    timings = {str(timing["timing_type"]).strip('"'): timing for timing in pins["Q"].get_groups("timing")}
    assert set(timings) == {"rising_edge", "clear"}
    clear = timings["clear"]
    assert str(clear["related_pin"]).strip('"') == "RESET_B"
    assert str(clear["timing_sense"]).strip('"') == "positive_unate"
    assert sorted(group.group_name for group in clear.groups) == ["cell_fall", "fall_transition"]
    [cell_fall] = clear.get_groups("cell_fall")
    assert [float(value) for value in cell_fall.get_array("index_2")[0]] == pytest.approx(DELAY_LOADS)
    assert float(cell_fall.get_array("values")[1][2]) == pytest.approx(0.262)
    assert len(timings["rising_edge"].groups) == 4

    recovery = [timing for timing in pins["RESET_B"].get_groups("timing")
                if str(timing["timing_type"]).strip('"') == "recovery_rising"]
    assert [group.group_name for group in recovery[0].groups] == ["rise_constraint"]
    [width] = [timing for timing in pins["RESET_B"].get_groups("timing")
               if str(timing["timing_type"]).strip('"') == "min_pulse_width"]
    assert str(width["related_pin"]).strip('"') == "RESET_B"
    assert [group.group_name for group in width.groups] == ["fall_constraint"]
    assert float(width.get_groups("fall_constraint")[0].get_array("values")[0][2]) == pytest.approx(0.53)


def test_opensta_reads_dfrtp_model(tmp_path, kit):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    root = tmp_path / "build"
    write_dfrtp_results(root)
    path = write_liberty(sheet.cell_model(kit, DFRTP, root, CORNER, "pushout", "test"), tmp_path / "cell.lib")
    design = tmp_path / "one.v"
    design.write_text(f"module one (clk, d, reset_b, q);\n  input clk, d, reset_b;\n  output q;\n"
                      f"  {DFRTP.full_name} r (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nread_verilog {{{design}}}\nlink_design one\n"
                      "set_input_transition 0.01 [get_ports reset_b]\nset_load 0.0005 [get_ports q]\n"
                      "report_dcalc -from r/RESET_B -to r/Q -digits 5\n")

    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output
    assert "Arc sense: positive_unate" in output, output
    assert "RESET_B v -> Q v" in output and "RESET_B ^" not in output, output
    assert "Delay = 0.25000" in output and "Slew = 0.04000" in output, output
