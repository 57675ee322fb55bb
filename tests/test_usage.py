import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from covet import release

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
COMMITTED = ROOT / "liberty" / CORNER / f"{CELL}.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / \
    f"sky130_fd_sc_hd__{CORNER}.lib"

ONE = f"module top (clk, d, q);\n  input clk, d;\n  output q;\n  {CELL} r (.CLK(clk), .D(d), .Q(q));\nendmodule\n"

RTL = """module top (input clk, input en, input d, output reg [1:0] q);
  always @(posedge clk) begin
    q[0] <= d;
    if (en) q[1] <= q[0];
  end
endmodule
"""

PROBE = """create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [get_ports q]
puts "linked [get_full_name [get_lib_cells -of_objects [get_cells r]]]"
report_checks -to q -path_delay max -format end -digits 4
report_checks -to r/D -path_delay max -format end -digits 4
report_checks -to r/D -path_delay min -format end -digits 4
report_check_types -min_pulse_width -verbose -digits 4
report_power -digits 4
report_check_types -max_slew -max_capacitance -digits 4
"""


def readme_block(language):
    text = (ROOT / "README.md").read_text()
    assert "\n## Using the library\n" in text, "the README has no section Using the library"
    section = text.split("\n## Using the library\n", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(rf"^```{language}\n(.*?)^```", section, re.S | re.M)
    assert len(blocks) == 1, blocks
    return blocks[0]


def folder_with_liberty(tmp_path):
    # the README's paths are relative to the project's root
    folder = tmp_path / "flow"
    folder.mkdir()
    (folder / "liberty").symlink_to(ROOT / "liberty")
    return folder


def sta(folder, script_text):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    assert KIT.is_file(), f"missing {KIT}"
    script = folder / "run.tcl"
    script.write_text(script_text)
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return output


def figures(output):
    """Linked cell, clock to Q arrival, setup and hold required times, low pulse width,
    sequential internal power and the max_slew and max_capacitance limits of r/Q."""
    found = {}
    found["linked"] = re.search(r"^linked (\S+)$", output, re.M).group(1)
    found["clock to q"] = float(re.search(r"^q \(output\)\s+\S+\s+(\S+)", output, re.M).group(1))
    # a library that lacks the setup and hold of D gives no check at r/D
    required = re.findall(r"^r/D \(\S+\)\s+(\S+)", output, re.M)
    assert len(required) in (0, 2), output
    found["setup"], found["hold"] = (float(value) for value in required) if required else (None, None)
    width = re.search(r"^\s*(\S+)\s+required pulse width \(low\)", output, re.M)
    found["pulse width"] = None if width is None else float(width.group(1))
    found["internal power"] = float(re.search(r"^Sequential\s+(\S+)", output, re.M).group(1))
    found["leakage power"] = float(re.search(r"^Sequential\s+\S+\s+\S+\s+(\S+)", output, re.M).group(1))
    limits = re.findall(r"^r/Q\s+(\S+)\s+\S+\s+\S+ \((?:MET|VIOLATED)\)", output, re.M)
    assert len(limits) == 2, output
    found["max_slew"], found["max_capacitance"] = (float(value) for value in limits)
    return found


def omitted_roles() -> set:
    """The roles of D against CLK that signoff/pending lists as left out of the committed file."""
    text = (ROOT / "signoff" / "pending").read_text()
    return {role for role in ("setup", "hold")
            if re.search(rf"^own:omitted:dfxtp_1/CLK-D/{role}_rising/{CORNER}\s", text, re.M)}


def only_omitted_warnings(output: str, roles: set) -> None:
    """Reading the files warns only for the kit's arcs that the committed file lacks, because
    the growth or the release run left them out."""
    assert "error" not in output.lower(), output
    for line in output.splitlines():
        if "warning" in line.lower():
            match = re.search(r"^Warning 1111: .* CLK -> D timing group (\w+) not found in cell covet_", line)
            assert match is not None and match.group(1) in roles, line


def test_opensta_as_the_readme_reads_it(tmp_path):
    folder = folder_with_liberty(tmp_path)
    (folder / "top.v").write_text(ONE)
    block = readme_block("tcl")
    output = sta(folder, block + PROBE)
    roles = omitted_roles()
    only_omitted_warnings(output, roles)
    shown = figures(output)

    # the same probe on each library alone
    read = "read_verilog top.v\nlink_design top\n"
    own = figures(sta(folder, f"read_liberty {{{COMMITTED}}}\n{read}{PROBE}"))
    kit = figures(sta(folder, f"read_liberty {{{KIT}}}\n{read}{PROBE}"))

    assert shown["linked"] == f"sky130_fd_sc_hd__{CORNER}/{CELL}"
    for key in ("clock to q", "max_slew", "max_capacitance"):
        assert shown[key] == own[key], key
    assert own["clock to q"] != kit["clock to q"]
    # read alone, a file without setup and hold gives OpenSTA no pulse width check to report,
    # so the file's width shows against the kit's only in the README's order
    assert shown["pulse width"] != kit["pulse width"]
    assert own["pulse width"] in (None, shown["pulse width"])
    # an arc left out keeps the kit's data, and a kept one takes the file's
    for key in ("setup", "hold"):
        assert shown[key] == (kit[key] if key in roles else own[key]), key
        assert (own[key] is None) == (key in roles), key
    assert shown["internal power"] == 0 and own["internal power"] == 0 and kit["internal power"] > 0
    assert shown["leakage power"] == kit["leakage power"] > 0

    [pin] = [pin for pin in parse_liberty(COMMITTED.read_text()).get_group("cell").get_groups("pin")
             if str(pin.args[0]).strip('"') == "Q"]
    assert shown["max_capacitance"] == pytest.approx(float(pin["max_capacitance"]), abs=5e-5)


def test_an_arc_left_out_keeps_the_kit_data(tmp_path):
    # the committed file less its clock pulse width, cut as the release run cuts it
    folder = tmp_path / "flow"
    (folder / "liberty" / CORNER).mkdir(parents=True)
    trimmed = folder / "liberty" / CORNER / f"{CELL}.lib"
    shutil.copyfile(COMMITTED, trimmed)
    release.drop_arc(trimmed, "CLK-CLK/min_pulse_width")
    (folder / "top.v").write_text(ONE)
    name = getattr(parse_liberty(trimmed.read_text()).args[0], "value", None)
    assert name and name.startswith("covet_"), name

    output = sta(folder, readme_block("tcl") + PROBE)
    warnings = [line for line in output.splitlines() if "warning" in line.lower()]
    assert all(line.startswith("Warning 1111: ") for line in warnings), warnings
    assert any(f"CLK -> CLK timing group width not found in cell {name}/{CELL}" in line for line in warnings)

    read = "read_verilog top.v\nlink_design top\n"
    kit = figures(sta(folder, f"read_liberty {{{KIT}}}\n{read}{PROBE}"))
    own = figures(sta(folder, f"read_liberty {{{COMMITTED}}}\n{read}{PROBE}"))
    shown = figures(output)
    assert shown["pulse width"] == kit["pulse width"] != own["pulse width"]
    assert shown["clock to q"] == own["clock to q"] != kit["clock to q"]


def test_yosys_as_the_readme_maps_it(tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    assert shutil.which("bash"), "bash is not on PATH"
    folder = folder_with_liberty(tmp_path)
    (folder / "rtl.v").write_text(RTL)
    run = subprocess.run(["bash", "-c", readme_block("sh")], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr
    mapped = (folder / "top.v").read_text()
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", mapped, re.M)
    assert instances.count(CELL) == 1 and instances.count("sky130_fd_sc_hd__edfxtp_1") == 1, mapped
    assert "$_DFF" not in mapped and "\\$dff" not in mapped

    # the mapped netlist then reads in OpenSTA as the README says
    output = sta(folder, readme_block("tcl") + "report_checks -unconstrained -format end\n")
    only_omitted_warnings(output, omitted_roles())
