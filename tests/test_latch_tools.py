import re
import shutil
import subprocess

import pytest

from covet import constrain, criteria, delay, pulse, results, sheet
from covet.cells import lookup
from covet import kit as kits
from covet.kit import open_kit
from covet.liberty import write_liberty

CORNER = "tt_025C_1v80"
SLEWS = ["0.01", "0.5", "1.5"]
DELAY_SLEWS = (0.01, 0.1, 1.5)
LATCH = lookup("dlxtp_1")
GATE = lookup("dlclkp_1")
DELAY_TABLE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def constraint_value(number, i, j):
    # every entry differs, and none is near the kit's
    return 0.6 + 0.1 * number + 0.01 * i + 0.001 * j


def delay_value(number, table, i, j):
    return 0.7 + 0.1 * number + 0.05 * DELAY_TABLE_ORDER.index(table) + 0.01 * i + 0.001 * j


def write_results(root, cell, loads):
    rows = []
    number = 0
    for arc in cell.constraints:
        for timing_type in arc.timing_types.values():
            for edge in arc.edges:
                for i, related in enumerate(SLEWS):
                    for j, constrained in enumerate(SLEWS):
                        value = constraint_value(number, i, j)
                        rows.append({"pin": arc.pin, "related_pin": arc.related, "timing_type": timing_type,
                                     "table": f"{edge}_constraint", "related_slew_ns": related,
                                     "constrained_slew_ns": constrained, "pass_fail_ns": f"{value - 0.02:.7f}",
                                     "pushout_ns": f"{value:.7f}", "reference_delay_ns": "0.3",
                                     "transients_pass_fail": "9", "transients_pushout": "8",
                                     "widenings_pass_fail": "0", "widenings_pushout": "0"})
                number += 1
    results.write_rows(results.constrain_path(root, CORNER, cell.name),
                       [f"cell {cell.full_name} corner {CORNER} netlist extracted",
                        f"pushout: {criteria.RULES['pushout']}, f = 0.1", *constrain.arc_lines(cell),
                        "load on the output: 0.0005 pF"],
                       constrain.COLUMNS, rows)

    delays = []
    for number, arc in enumerate(cell.delays):
        for i, slew in enumerate(DELAY_SLEWS):
            for j, load in enumerate(loads):
                delays.append({"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type,
                               "input_slew_ns": slew, "load_pf": load, "phase_ns": 2.0,
                               **{table: delay_value(number, table, i, j) for table in DELAY_TABLE_ORDER}})
    results.write_rows(results.delay_path(root, CORNER, cell.name), ["synthetic delays"], delay.DELAY_COLUMNS,
                       delays)
    results.write_rows(results.capacitance_path(root, CORNER, cell.name), [], delay.CAPACITANCE_COLUMNS,
                       [{"pin": pin, "rise_capacitance_pf": 0.0031, "fall_capacitance_pf": 0.0033}
                        for pin in cell.inputs])

    widths = []
    for pin in cell.clocks:
        levels, edges = pulse.captures(cell, pin)
        for level in levels:
            for edge in edges:
                for i, slew in enumerate(SLEWS):
                    widths.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
                                   "table": pulse.TABLES[level], "level": level, "output_edge": edge, "clock_level": "",
                                   "related_slew_ns": slew, "floor_ns": 0.017,
                                   "pass_fail_ns": 0.4 + 0.1 * i, "pushout_ns": 0.41 + 0.1 * i + (edge == "fall") * 0.02,
                                   "reference_delay_ns": 0.3, "transients_pass_fail": 9, "transients_pushout": 9})
    results.write_rows(results.pulse_path(root, CORNER, cell.name),
                       ["synthetic pulse widths", f"pushout: {criteria.RULES['pushout']}, f = 0.1", *pulse.RULES,
                        *pulse.own_reference_lines(cell)],
                       pulse.COLUMNS, widths)


def kit_loads(kit, cell, root):
    grid = kits.cell_grids(kit, cell.name, root)["delay"]["index_2"]
    return (grid[0], grid[3], grid[-1])


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    kit = open_kit()
    folder = tmp_path_factory.mktemp("latches")
    root = folder / "build"
    paths = {}
    for cell in (LATCH, GATE):
        loads = kit_loads(kit, cell, root)
        write_results(root, cell, loads)
        model = sheet.cell_model(kit, cell, root, CORNER, "pushout", "test")
        paths[cell.name] = write_liberty(model, folder / f"{cell.full_name}.lib")
    shipped = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib"
    return folder, paths, shipped


DESIGN = f"""module top (clk, en, d, q, gclk);
  input clk, en, d;
  output q, gclk;
  {GATE.full_name} g (.CLK(clk), .GATE(en), .GCLK(gclk));
  {LATCH.full_name} l (.GATE(clk), .D(d), .Q(q));
endmodule
"""

# slews and load at the first index points, so that each figure is a table's first entry
PROBE = """create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.01 [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {en d}]
set_input_transition 0.01 [all_inputs]
set_load 0.0005 [get_ports {q gclk}]
report_dcalc -from l/GATE -to l/Q -digits 5
report_dcalc -from l/D -to l/Q -digits 5
report_dcalc -from g/CLK -to g/GCLK -digits 5
report_check_types -verbose -digits 5
"""


def sta(folder, libraries):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    (folder / "top.v").write_text(DESIGN)
    reads = "".join(f"read_liberty {{{path}}}\n" for path in libraries)
    script = folder / "run.tcl"
    script.write_text(f"{reads}read_verilog {{{folder / 'top.v'}}}\nlink_design top\n{PROBE}")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return output


def figures(output):
    found = {}
    for name, arc in (("gate to q", r"GATE \^ -> Q \^"), ("d to q", r"D \^ -> Q \^"),
                      ("clk to gclk", r"CLK \^ -> GCLK \^")):
        found[name] = float(re.search(arc + r".*?^Delay = (\S+)", output, re.S | re.M).group(1))
    found["latch setup"] = -float(re.search(r"^library setup time\s+(\S+)", output, re.M).group(1))
    gating = output.split("clock gating-check end-point", 1)[1]
    found["gate hold"] = float(re.search(r"(\S+)\s+library hold time", gating).group(1))
    found["pulse width"] = float(re.search(r"^\s*(\S+)\s+required pulse width \(high\)", output, re.M).group(1))
    return found


def first(path, pin, timing_type, table):
    from liberty.parser import parse_liberty

    [cell] = parse_liberty(path.read_text()).get_groups("cell")
    [chosen] = [timing for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == pin
                for timing in group.get_groups("timing") if str(timing["timing_type"]).strip('"') == timing_type]
    return float(chosen.get_groups(table)[0].get_array("values")[0][0])


def test_opensta_takes_both_files_after_the_kit(written):
    folder, paths, shipped = written
    assert shipped.is_file(), f"missing {shipped}"
    output = sta(folder, [shipped, paths["dlxtp_1"], paths["dlclkp_1"]])
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    shown = figures(output)
    kit = figures(sta(folder, [shipped]))

    latch, gate = paths["dlxtp_1"], paths["dlclkp_1"]
    assert shown["gate to q"] == pytest.approx(first(latch, "Q", "rising_edge", "cell_rise"), abs=1e-5)
    assert shown["d to q"] == pytest.approx(first(latch, "Q", "combinational", "cell_rise"), abs=1e-5)
    assert shown["clk to gclk"] == pytest.approx(first(gate, "GCLK", "combinational", "cell_rise"), abs=1e-5)
    setups = [first(latch, "D", "setup_falling", table) for table in ("rise_constraint", "fall_constraint")]
    assert any(shown["latch setup"] == pytest.approx(value, abs=1e-5) for value in setups), (shown, setups)
    holds = [first(gate, "GATE", "hold_rising", table) for table in ("rise_constraint", "fall_constraint")]
    assert any(shown["gate hold"] == pytest.approx(value, abs=1e-5) for value in holds), (shown, holds)
    assert shown["pulse width"] == pytest.approx(first(latch, "GATE", "min_pulse_width", "rise_constraint"),
                                                 abs=1e-5)
    for key in shown:
        assert shown[key] != kit[key], key


def test_opensta_lists_the_latch_checks(written):
    folder, paths, shipped = written
    output = sta(folder, [shipped, paths["dlxtp_1"], paths["dlclkp_1"]])
    assert "Endpoint: l (positive level-sensitive latch clocked by clk)" in output, output
    assert "Time Borrowing Information" in output and "library setup time" in output
    assert "Endpoint: g (rising clock gating-check end-point clocked by clk)" in output
    assert "Pin: l/GATE" in output and "required pulse width (high)" in output


def test_yosys_reads_both(written):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    _, paths, _ = written
    reads = "; ".join(f"read_liberty -lib {path}" for path in paths.values())
    run = subprocess.run(["yosys", "-p", reads], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    # the latch's own cell model too, which the clock gate's statetable cannot give, as with the kit's dlclkp_1
    run = subprocess.run(["yosys", "-p", f"read_liberty {paths['dlxtp_1']}; stat"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "$_DLATCH_P_" in run.stdout, run.stdout


def groups_of(path):
    from liberty.parser import parse_liberty

    [cell] = parse_liberty(path.read_text()).get_groups("cell")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    timings = {(name, str(timing["related_pin"]).strip('"'), str(timing["timing_type"]).strip('"')):
               sorted(group.group_name for group in timing.groups)
               for name, pin in pins.items() for timing in pin.get_groups("timing")}
    return cell, pins, timings


def test_latch_model(written):
    _, paths, _ = written
    cell, pins, timings = groups_of(paths["dlxtp_1"])
    [state] = cell.get_groups("latch")
    assert (str(state["enable"]).strip('"'), str(state["data_in"]).strip('"')) == ("GATE", "D")
    assert str(pins["GATE"]["clock"]) == "true" and "clock" not in pins["D"]
    assert str(pins["Q"]["function"]).strip('"') == "IQ"
    both = ["fall_constraint", "rise_constraint"]
    delays = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert timings == {("D", "GATE", "setup_falling"): both, ("D", "GATE", "hold_falling"): both,
                       ("GATE", "GATE", "min_pulse_width"): ["rise_constraint"],
                       ("Q", "GATE", "rising_edge"): delays, ("Q", "D", "combinational"): delays}
    senses = {str(timing["related_pin"]).strip('"'): str(timing["timing_sense"]).strip('"')
              for timing in pins["Q"].get_groups("timing")}
    assert senses == {"GATE": "non_unate", "D": "positive_unate"}
    assert "clock_gating_integrated_cell" not in paths["dlxtp_1"].read_text()


def test_clock_gate_model(written):
    _, paths, _ = written
    cell, pins, timings = groups_of(paths["dlclkp_1"])
    assert str(cell["clock_gating_integrated_cell"]).strip('"') == "latch_posedge"
    [state] = cell.get_groups("statetable")
    assert [str(value).strip('"') for value in state.args] == ["CLK GATE", "M0"]
    assert str(state["table"]).strip('"') == "L L : - : L, L H : - : H, H - : - : N"
    assert not cell.get_groups("latch") and not cell.get_groups("ff")
    assert str(pins["M0"]["direction"]).strip('"') == "internal"
    assert str(pins["M0"]["internal_node"]).strip('"') == "M0"
    assert str(pins["GCLK"]["state_function"]).strip('"') == "CLK&M0" and "function" not in pins["GCLK"]
    for pin, key in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"), ("GCLK", "clock_gate_out_pin")):
        assert str(pins[pin][key]) == "true", pin
    both = ["fall_constraint", "rise_constraint"]
    assert timings == {("GATE", "CLK", "setup_rising"): both, ("GATE", "CLK", "hold_rising"): both,
                       ("CLK", "CLK", "min_pulse_width"): ["fall_constraint"],
                       ("GCLK", "CLK", "combinational"): ["cell_fall", "cell_rise", "fall_transition",
                                                          "rise_transition"]}


@pytest.mark.parametrize("name, lines", [
    ("dlxtp_1", ["latch: Q follows D while GATE is open", "pulse D0: a high pulse of GATE opens the latch"]),
    ("dlclkp_1", ["clock gate: GCLK rests at 0 while CLK is low", "pulse D0: a low pulse of CLK that captures 0"]),
])
def test_header_states_what_the_criteria_time(written, name, lines):
    _, paths, _ = written
    comment = paths[name].read_text().split("*/", 1)[0]
    for line in lines:
        assert line in comment, line
    assert not constrain.arc_lines(lookup("dfxtp_1")) and not pulse.own_reference_lines(lookup("dfrtp_4"))
