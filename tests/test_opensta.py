import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from covet import grid, pending
from covet import kit as kits
from covet.cells import PREFIX, lookup
from covet.checks import liberty_constraints

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
# the committed cells by default; another folder of libs at the same corner can be named to try them
FOLDER = Path(os.environ.get("COVET_OPENSTA_LIBS", ROOT / "liberty" / CORNER))

# off the grid in both axes, the clock slew in the last interval
CLOCK_SLEW = 0.8
DATA_SLEW = 0.27
TOLERANCE = 5e-6

ROLES = {"setup": "max", "recovery": "max", "hold": "min", "removal": "min"}
WARNING = re.compile(r"Warning 1111: cell (\S+)/(\S+) (\S+) -> (\S+) timing group (\w+) not found in cell (\S+)/(\S+)\.")
LIBRARY = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


def libs() -> list:
    return sorted(FOLDER.glob("*.lib"))


def short(path: Path) -> str:
    return path.stem.removeprefix(PREFIX)


def checked(cell) -> list:
    """(pin, timing type, table, role) of every constraint arc that a report can time."""
    found = []
    for arc in cell.constraints:
        for timing_type in arc.timing_types.values():
            role = timing_type.split("_")[0]
            for edge in arc.edges:
                found.append((arc.pin, timing_type, f"{edge}_constraint", role))
    return found


def omitted(cell_name: str) -> set:
    rows = [key for _, key, _ in pending.read_rows(ROOT / "signoff" / "pending") if key.startswith("own:omitted:")]
    arcs = set()
    for key in rows:
        cell, *arc, corner = key.split(":", 2)[2].split("/")
        if cell == cell_name and corner == CORNER:
            related, _, pin = arc[0].partition("-")
            arcs.add((pin, related, arc[1]))
    return arcs


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """One OpenSTA run that reads the kit's Liberty and then every lib of the folder, and times
    one instance of each cell."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    found = libs()
    if not found:
        pytest.fail(f"no lib in {FOLDER}")
    folder = tmp_path_factory.mktemp("opensta")

    ports, instances, reports, clocks = [], [], [], []
    for path in found:
        cell = lookup(short(path))
        name = short(path)
        pins = [f".{pin}({name}_{pin})" for pin in (*cell.inputs, *cell.outputs)]
        ports += [(f"{name}_{pin}", "input" if pin in cell.inputs else "output") for pin in (*cell.inputs, *cell.outputs)]
        instances.append(f"  {cell.full_name} u_{name} ({', '.join(pins)});")
        clocks += [f"{name}_{pin}" for pin in cell.clocks]
        for pin, timing_type, table, role in checked(cell):
            edge = "-rise_to" if table == "rise_constraint" else "-fall_to"
            key = f"{name} {pin} {timing_type} {table}"
            reports.append(f'puts "== {key}"')
            reports.append(f"report_checks {edge} [get_pins u_{name}/{pin}] -path_delay {ROLES[role]} -digits 6")

    data = [port for port, direction in ports if direction == "input" and port not in clocks]
    (folder / "top.v").write_text(
        f"module top ({', '.join(port for port, _ in ports)});\n"
        + "".join(f"  {direction} {port};\n" for port, direction in ports)
        + "\n".join(instances) + "\nendmodule\n")
    script = [
        f"read_liberty {kits.open_kit().liberty}",
        *[f"read_liberty {path.resolve()}" for path in found],
        f"read_verilog {folder / 'top.v'}",
        "link_design top",
        f"create_clock -name clk -period 20 [get_ports {{{' '.join(clocks)}}}]",
        f"set_clock_transition {CLOCK_SLEW} [get_clocks clk]",
        f"set_input_transition {DATA_SLEW} [get_ports {{{' '.join(data)}}}]",
        f"set_input_delay 0 -clock clk [get_ports {{{' '.join(data)}}}]",
        *reports,
    ]
    (folder / "run.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(folder / "run.tcl")], capture_output=True, text=True,
                         cwd=folder)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"sta exited with status {run.returncode}: {output[-2000:]}")

    values = {}
    for chunk in output.split("== ")[1:]:
        key = chunk.splitlines()[0].strip()
        match = re.search(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library (setup|hold|recovery|removal) time", chunk, re.M)
        # a latch's setup stands in the time borrowing report, with the same sign
        borrowed = re.search(r"^library (setup) time\s+(-?[0-9.]+)$", chunk, re.M)
        if match is not None:
            values[key] = (float(match.group(1)), match.group(2))
        elif borrowed is not None:
            values[key] = (float(borrowed.group(2)), borrowed.group(1))
        else:
            values[key] = None
    libraries = {LIBRARY.search(path.read_text()).group(1): short(path) for path in found}
    kit_library = LIBRARY.search(kits.open_kit().liberty.read_text(errors="replace")[:4000]).group(1)
    return {"values": values, "output": output, "libraries": libraries, "kit": kit_library}


def expected(path: Path, cell, pin: str, timing_type: str, table: str) -> float:
    """Bilinear interpolation of the project's table, the largest of its arcs where a pin has
    several conditions, as OpenSTA takes the worst arc in force."""
    _, tables = liberty_constraints(path, cell.full_name)
    arcs = [key for key in tables if key[0] == pin and key[2] == timing_type and key[3] == table]
    assert arcs, f"{path.name} holds no {pin} {timing_type} {table}"
    return max(grid.interpolate_bilinear(*tables[key], CLOCK_SLEW, DATA_SLEW) for key in arcs)


CASES = [pytest.param(path, id=short(path)) for path in libs()] or [pytest.param(None, id="none")]


@pytest.mark.parametrize("path", CASES)
def test_opensta_times_the_project_tables_after_the_kit(timed, path):
    assert path is not None, f"no lib in {FOLDER}"
    cell = lookup(short(path))
    left_out = omitted(cell.name)
    for pin, timing_type, table, role in checked(cell):
        key = f"{cell.name} {pin} {timing_type} {table}"
        if any(arc[0] == pin and arc[2] == timing_type for arc in left_out):
            continue
        found = timed["values"].get(key)
        assert found is not None, f"OpenSTA reported no library {role} time for {key}"
        printed, reported_role = found
        assert reported_role == role, key
        # the report gives a setup or recovery time as its share of the required time, so negated
        value = -printed if ROLES[role] == "max" else printed
        assert value == pytest.approx(expected(path, cell, pin, timing_type, table), abs=TOLERANCE), key


def left_out(arcs: set, pin: str, related: str, role: str) -> bool:
    """Whether OpenSTA's timing group role of pin against related is among the arcs left out.
    OpenSTA names a min_pulse_width group a width group."""
    return any(arc[0] == pin and arc[1] == related
               and (arc[2].startswith(role + "_") or (role, arc[2]) == ("width", "min_pulse_width"))
               for arc in arcs)


def explained(timed, warning: re.Match) -> bool:
    """OpenSTA warns for an arc of a cell that the other library lacks. That is expected for the
    project's conditioned arc, which the kit's cell holds only without a condition, once the
    project's default arc stands beside it, and for the kit's arc where signoff/pending lists the
    project's as left out."""
    source, cell_name, related, pin, role, target = warning.group(1, 2, 3, 4, 5, 6)
    libraries = timed["libraries"]
    if source in libraries and target == timed["kit"]:
        _, tables = liberty_constraints(FOLDER / f"{cell_name}.lib", cell_name)
        arcs = [key for key in tables if key[0] == pin and key[1] == related and key[2].startswith(role + "_")]
        conditioned = {key[:4] for key in arcs if key[4] is not None}
        return bool(conditioned) and conditioned <= {key[:4] for key in arcs if key[4] is None}
    if source == timed["kit"] and target in libraries:
        return left_out(omitted(libraries[target]), pin, related, role)
    return False


def warnings(timed, path: Path) -> list:
    return [line for line in timed["output"].splitlines()
            if ("Warning" in line or "Error" in line) and f"/{path.stem} " in line]


@pytest.mark.parametrize("path", CASES)
def test_opensta_warns_only_where_an_arc_is_explained(timed, path):
    assert path is not None, f"no lib in {FOLDER}"
    for line in warnings(timed, path):
        warning = WARNING.search(line)
        assert warning is not None, line
        assert explained(timed, warning), line
    named = [line for line in timed["output"].splitlines() if ("Warning" in line or "Error" in line)
             and not any(f"/{other.stem} " in line for other in libs())]
    assert not named, named[0]


def conditioned(path: Path) -> list:
    """The expected failure for a lib that holds a conditioned arc; an arc left out takes its
    condition with it."""
    if path is not None and any(key[4] is not None
                                for key in liberty_constraints(path, lookup(short(path)).full_name)[1]):
        return [pytest.mark.xfail(reason="OpenSTA 3.1 gives Warning 1111 for each conditioned arc that the kit's "
                                         "cell holds only without a condition", strict=True)]
    return []


@pytest.mark.parametrize("path", [pytest.param(case.values[0], marks=conditioned(case.values[0]), id=case.id)
                                  for case in CASES])
def test_opensta_warns_only_for_omitted_arcs(timed, path):
    assert path is not None, f"no lib in {FOLDER}"
    for line in warnings(timed, path):
        warning = WARNING.search(line)
        assert warning is not None, line
        source, _, related, pin, role, target = warning.group(1, 2, 3, 4, 5, 6)
        assert source == timed["kit"] and target in timed["libraries"], line
        assert left_out(omitted(short(path)), pin, related, role), line
