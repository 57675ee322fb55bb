import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from covet import cells, checks, constrain, results
from covet.cli import check_inputs, main, parser
from covet.corners import parse_corner_name, parse_corners
from covet.errors import UsageError


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    # work outside the repository, so the run identity never calls git on it
    monkeypatch.chdir(tmp_path)

    def run(*argv):
        status = main([*argv, "--build", str(tmp_path)])
        out, err = capsys.readouterr()
        return status, out, err

    return run


def one_line(err):
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("covet: ")
    return lines[0]


# usage errors

@pytest.mark.parametrize("argv, named", [
    (["constrain", "--cells", "nocell"], "nocell"),
    (["constrain", "--cells", "dfxtp_1,nocell"], "nocell"),
    (["constrain", "--cells", "dlxtp_1"], "dlxtp_1"),
    (["constrain", "--cells", "dfxtp_1", "--kit", "nokit"], "nokit"),
    (["constrain", "--cells", "dfxtp_1", "--vdd", "1.8,,0.9"], "1.8,,0.9"),
    (["constrain", "--cells", "dfxtp_1", "--vdd", "1.8,abc"], "1.8,abc"),
    (["constrain", "--cells", "dfxtp_1", "--corner", "nocorner"], "nocorner"),
    (["constrain", "--cells", "dfxtp_1", "--vdd", "1.801"], "1.801"),
    (["constrain", "--cells", "dfxtp_1", "--vdd", "1.8,0.905"], "0.905"),
    (["check", "--cells", "dfxtp_1", "--vdd", "1.795", "--direct"], "1.795"),
    (["constrain", "--cells", "dfxtp_1", "--temp", "25.5"], "25.5"),
    (["constrain", "--cells", "dfxtp_1", "--temp", "-40.2"], "-40.2"),
    (["constrain", "--cells", "dfxtp_1", "--points", "D/setup_rising/rise_constraint/0/0,,"], "--points"),
    (["constrain", "--cells", "dfxtp_1", "--points", "Q/setup_rising/rise_constraint/0/0"], "Q/setup_rising"),
    (["constrain", "--cells", "dfxtp_1", "--points", "D/setup_falling/rise_constraint/0/0"], "setup_falling"),
    (["constrain", "--cells", "dfxtp_1", "--points", "D/hold_rising/rise_constraint/x/0"], "x/0"),
    (["check", "--cells", "dfxtp_1", "--direct", "--points", "D/hold_rising/rise/0/0"], "rise/0/0"),
    (["check", "--cells", "dfxtp_1", "--reference", "--points", "D/hold_rising/rise_constraint/0/0"],
     "--points"),
    (["constrain", "--cells", "dfxtp_1", "--pushout", "0"], "pushout"),
    (["constrain", "--cells", "dfxtp_1", "--pushout", "1.5"], "1.5"),
    (["constrain", "--cells", "dfxtp_1", "--netlist", "wrong"], "wrong"),
    (["check", "--cells", "dfxtp_1"], "--direct"),
    (["check", "--cells", "dfxtp_1", "--netlist", "wrong", "--direct"], "wrong"),
    (["check", "--cells", "dfxtp_1", "--direct", "--grow"], "--grow"),
    (["sheet", "--cells", "nocell"], "nocell"),
    (["sheet", "--cell", "nocell"], "nocell"),
    (["sheet", "--cells", "dfxtp_1", "--kit", "nokit"], "nokit"),
    (["sheet", "--cells", "dfxtp_1", "--criterion", "nocriterion"], "nocriterion"),
    (["sheet", "--cells", ","], "','"),
    (["constrain", "--cells", "dfxtp_1,sky130_fd_sc_hd__dfxtp_1", "--pushout", "5"], "repeated"),
    (["constrain", "--cells", "dfxtp_1", "--jobs", "x"], "--jobs"),
    (["check", "--cells", "dfxtp_1", "--direct", "--jobs", "0"], "--jobs"),
    (["constrain", "--cells", "dfxtp_1", "--vdd", "2.5"], "2.5"),
    (["constrain", "--cells", "dfxtp_1", "--temp", "200"], "200"),
    (["constrain"], "--cells"),
    (["sheet"], "--cells"),
    (["nocommand"], "nocommand"),
    (["extract", "--cells", "nocell"], "nocell"),
    (["extract", "--cells", "dlxtp_1"], "dlxtp_1"),
    (["extract", "--cells", "dfxtp_1", "--jobs", "2"], "--jobs"),
    (["sheet", "--cells", "dfxtp_1", "--jobs", "2"], "--jobs"),
    (["extract"], "--cells"),
    (["check", "--cells", "dfxtp_1", "--direct", "--tables", "D/setup_rising/rise_constraint"], "--tables"),
    (["check", "--cells", "dfxtp_1", "--offgrid", "--grow", "--tables", "D/setup_rising/rise_constraint"],
     "--tables"),
    (["check", "--cells", "dfxtp_1", "--offgrid", "--tables", ","], "--tables"),
    (["check", "--cells", "dfxtp_1", "--reference", "--kit-points"], "--kit-points"),
], ids=["cell", "cell in list", "not characterised", "kit", "empty vdd", "vdd", "corner",
        "vdd 1.801", "vdd 0.905 in list", "check vdd 1.795", "temp 25.5", "temp -40.2",
        "empty point", "point pin", "point timing type", "point row", "check point table", "points reference",
        "pushout 0", "pushout 1.5", "netlist", "no check", "check netlist", "grow without offgrid", "sheet cell",
        "sheet cell alias", "sheet kit", "criterion", "empty cell list", "repeated cell", "jobs", "jobs 0",
        "vdd 2.5", "temp 200", "no cells", "sheet no cells", "command", "extract cell",
        "extract not characterised", "extract jobs", "sheet jobs", "extract no cells", "tables with direct",
        "tables with grow", "empty tables", "kit points without direct"])
def test_usage_error(run, tmp_path, monkeypatch, argv, named):
    # dlxtp_1 stands for a cell of the specification that the catalogue lacks
    monkeypatch.delitem(cells.CATALOGUE, "dlxtp_1")
    status, out, err = run(*argv)
    assert status == 2
    assert named in one_line(err)
    assert out == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("vdd, temp, name", [
    ("1.8", "25", "tt_025C_1v80"), ("0.9", "25", "tt_025C_0v90"), ("1.2", "-40", "tt_n40C_1v20"),
    ("1.15", "125", "tt_125C_1v15"), ("0.07", "0", "tt_000C_0v07"),
])
def test_corner_values_survive_their_name(vdd, temp, name):
    [corner] = parse_corners("tt", vdd, temp)
    assert corner.name == name
    assert parse_corner_name(name) == corner


def test_not_characterised_yet(run, monkeypatch):
    monkeypatch.delitem(cells.CATALOGUE, "dlxtp_1")
    status, _, err = run("constrain", "--cells", "dlxtp_1")
    assert status == 2
    line = one_line(err)
    assert "not characterised yet" in line
    assert all(name in line.split("catalogue holds ", 1)[1] for name in cells.CATALOGUE)


@pytest.mark.parametrize("name", ["dfxtp_2", "sky130_fd_sc_hd__dfxtp_2", "nocell"])
def test_cell_outside_the_catalogue(run, name):
    # dfxtp_2 is a cell of the kit, so the line lists the catalogue rather than calling it unknown
    status, out, err = run("constrain", "--cells", f"dfxtp_1,{name}")
    assert status == 2 and out == ""
    line = one_line(err)
    assert f"cell {name} is not in the catalogue, which holds " in line
    listed = line.split("which holds ", 1)[1]
    assert all(cell in listed for cell in cells.CATALOGUE) and " and " in listed
    assert "dfxtp_2" not in listed and "unknown" not in line


def test_no_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main([]) == 2
    assert "command" in one_line(capsys.readouterr().err)


# run errors

def test_sheet_without_results(run, tmp_path):
    status, out, err = run("sheet", "--cells", "dfxtp_1", "--out", str(tmp_path))
    assert status == 1
    line = one_line(err)
    assert "no constraint results for dfxtp_1" in line
    assert str(tmp_path / "results" / "constrain") in line
    assert out == ""
    assert not (tmp_path / "lib").exists()


# installed entry point

def test_entry_point(tmp_path):
    covet = Path(sys.executable).with_name("covet")
    process = subprocess.run(
        [str(covet), "constrain", "--cells", "nocell", "--build", str(tmp_path)],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert process.returncode == 2
    assert "nocell" in one_line(process.stderr)
    assert process.stdout == ""


def test_points_keep_the_stated_fraction(run, tmp_path):
    from covet import constrain, results
    path = results.constrain_path(tmp_path, "tt_025C_1v80", "dfxtp_1")
    row = {column: "0" for column in constrain.COLUMNS}
    results.write_rows(path, ["pushout: as stated, f = 0.1"], constrain.COLUMNS, [row])
    status, out, err = run("constrain", "--cells", "dfxtp_1", "--pushout", "0.2",
                           "--points", "D/setup_rising/rise_constraint/0/0")
    assert status == 2
    assert "f = 0.1" in one_line(err)
    assert out == ""


# option names

COMMANDS = ("constrain", "check", "sheet")
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("argv, named", [
    (["constrain", "--cells", "dfxtp_1", "--cel", "dfxtp_1"], "--cel"),
    (["sheet", "--cel", "dfxtp_1"], "--cel"),
    (["constrain", "--cells", "dfxtp_1", "--jo", "1"], "--jo"),
    (["check", "--cells", "dfxtp_1", "--direct", "--job", "1"], "--job"),
    (["sheet", "--cells", "dfxtp_1", "--job=1"], "--job=1"),
    (["constrain", "--cells", "dfxtp_1", "--push", "0.2"], "--push"),
    (["sheet", "--cells", "dfxtp_1", "--crit", "pass-fail"], "--crit"),
    (["con", "--cells", "dfxtp_1"], "con"),
], ids=["cel", "cel alone", "jo", "job", "job=", "push", "crit", "command"])
def test_abbreviation_refused(run, tmp_path, argv, named):
    # the made-up kit stops an abbreviation that gets through before it can simulate
    status, out, err = run(*argv, "--kit", "nokit")
    assert status == 2
    assert named in one_line(err)
    assert out == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv", [
    ["sheet", "--cel", "dfxtp_1"], ["extract", "--cel", "dfxtp_1"], ["constrain", "--cel", "dfxtp_1"],
    ["check", "--direct", "--cel=dfxtp_1"],
])
def test_unknown_option_named_before_a_missing_one(run, tmp_path, argv):
    status, out, err = run(*argv)
    assert status == 2 and out == ""
    line = one_line(err)
    assert line.startswith("covet: unrecognized arguments: --cel")
    assert "required" not in line and "--cells" not in line
    assert list(tmp_path.iterdir()) == []


def test_missing_option_still_named():
    with pytest.raises(UsageError, match="required: --cells/--cell"):
        parser().parse_args(["sheet", "--out", "build"])
    with pytest.raises(UsageError, match="required: --cells/--cell"):
        parser().parse_args(["sheet", "stray"])


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("option", ["--cells", "--cell"])
def test_cells_on_every_command(command, option):
    arguments = parser().parse_args([command, option, "dfxtp_1,sky130_fd_sc_hd__dfxtp_2"])
    assert arguments.cells == "dfxtp_1,sky130_fd_sc_hd__dfxtp_2"


# help

def subcommands():
    [action] = [action for action in parser()._actions if isinstance(action, argparse._SubParsersAction)]
    return action.choices


def help_text(command, capsys):
    with pytest.raises(SystemExit) as stop:
        main([command, "--help"] if command else ["--help"])
    assert stop.value.code == 0
    out, err = capsys.readouterr()
    assert err == ""
    return " ".join(out.split())


def test_help_names_the_commands(monkeypatch, capsys):
    monkeypatch.setenv("COLUMNS", "80")
    text = help_text(None, capsys)
    assert all(command in text for command in COMMANDS)


@pytest.mark.parametrize("command", COMMANDS)
def test_help_names_every_default(command, monkeypatch, capsys):
    monkeypatch.setenv("COLUMNS", "80")
    text = help_text(command, capsys)
    assert all(criterion in text for criterion in constrain.CRITERIA)

    options = [action for action in subcommands()[command]._actions if not isinstance(action, argparse._HelpAction)]
    names = {name for action in options for name in action.option_strings}
    assert {"--cells", "--cell", "--kit", "--netlist", "--build"} <= names
    # sheet never simulates, so it takes no --jobs
    assert ("--jobs" in names) == (command != "sheet")
    for action in options:
        shown = " ".join((action.help % {"default": action.default}).split())
        assert shown in text
        if action.required:
            assert "(required)" in shown
        elif action.default in (None, False):
            assert "(default: " in shown
        else:
            assert f"(default: {action.default}" in shown


def test_help_of_sheet_names_the_criteria(monkeypatch, capsys):
    monkeypatch.setenv("COLUMNS", "60")
    assert "pass-fail or pushout (default: pushout)" in help_text("sheet", capsys)


# jobs

def test_default_jobs_follow_affinity():
    cores = str(len(os.sched_getaffinity(0)))
    for command in ("constrain", "check"):
        assert parser().parse_args([command, "--cells", "dfxtp_1"]).jobs == cores


def test_default_jobs_under_taskset(tmp_path):
    assert shutil.which("taskset"), "taskset is not on PATH"
    core = min(os.sched_getaffinity(0))
    process = subprocess.run(
        ["taskset", "-c", str(core), sys.executable, "-m", "covet", "check", "--help"],
        cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)},
    )
    assert process.returncode == 0, process.stderr
    assert "(default: 1, the cores this process may run on)" in " ".join(process.stdout.split())


# make install

def test_make_install_shows_what_it_installs(tmp_path):
    # a dry run into a folder of its own, so that nothing is installed
    assert shutil.which("make"), "make is not on PATH"
    process = subprocess.run(["make", "-n", "-B", "install", f"VENV={tmp_path / 'venv'}"], cwd=ROOT,
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    assert any(line.startswith("echo ") and "pyproject.toml" in line and str(tmp_path / "venv") in line
               for line in lines), lines
    [pip] = [line for line in lines if " install " in line and "/pip " in line]
    assert "--quiet" not in pip.split() and "-q" not in pip.split()
    assert not (tmp_path / "venv").exists()


# sheet of several cells

def test_sheet_writes_each_listed_cell(tmp_path, monkeypatch, capsys):
    from test_sheet import CORNER, write_results

    # a second cell of the kit with the arcs of dfxtp_1, so that the list has two entries
    monkeypatch.setitem(cells.CATALOGUE, "dfxtp_2", dataclasses.replace(cells.CATALOGUE["dfxtp_1"], name="dfxtp_2"))
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    write_results(build)
    for path in (results.constrain_path, results.delay_path, results.capacitance_path, results.pulse_path):
        shutil.copy(path(build, CORNER, "dfxtp_1"), path(build, CORNER, "dfxtp_2"))

    status = main(["sheet", "--cells", "dfxtp_1,dfxtp_2", "--build", str(build), "--out", str(tmp_path / "out")])
    out, err = capsys.readouterr()
    assert status == 0, err
    written = [tmp_path / "out" / "lib" / CORNER / f"sky130_fd_sc_hd__{name}.lib" for name in ("dfxtp_1", "dfxtp_2")]
    assert out.split() == [str(path) for path in written]
    assert all(path.is_file() for path in written)


# extract

def test_extract_writes_each_listed_cell(tmp_path, monkeypatch, capsys):
    from covet import cli

    monkeypatch.chdir(tmp_path)
    made = []

    def source_netlist(kit, cell, build, netlist="extracted"):
        made.append((cell, build, netlist))
        return build / "extracted" / f"{cells.PREFIX}{cell}.sp"

    monkeypatch.setitem(cells.CATALOGUE, "dfxtp_2", dataclasses.replace(cells.CATALOGUE["dfxtp_1"], name="dfxtp_2"))
    monkeypatch.setattr(cli.netlists, "source_netlist", source_netlist)
    status = main(["extract", "--cells", "dfxtp_1,sky130_fd_sc_hd__dfxtp_2", "--build", str(tmp_path)])
    out, err = capsys.readouterr()
    assert status == 0, err
    assert made == [("dfxtp_1", tmp_path, "extracted"), ("dfxtp_2", tmp_path, "extracted")]
    assert out.split() == [str(tmp_path / "extracted" / f"{cells.PREFIX}{name}.sp") for name in ("dfxtp_1", "dfxtp_2")]


def test_help_of_extract_names_every_default(monkeypatch, capsys):
    monkeypatch.setenv("COLUMNS", "80")
    text = help_text("extract", capsys)
    for action in subcommands()["extract"]._actions:
        if not isinstance(action, argparse._HelpAction):
            assert " ".join((action.help % {"default": action.default}).split()) in text


# exit status of failed runs

def test_unwritable_build(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    blocker = tmp_path / "file"
    blocker.write_text("")
    status = main(["constrain", "--cells", "dfxtp_1", "--netlist", "plain", "--jobs", "1",
                   "--build", str(blocker / "build")])
    out, err = capsys.readouterr()
    assert status == 1
    assert str(blocker / "build") in one_line(err)
    assert out == ""


def test_unwritable_out(tmp_path, monkeypatch, capsys):
    from test_sheet import write_results

    monkeypatch.chdir(tmp_path)
    write_results(tmp_path / "build")
    blocker = tmp_path / "file"
    blocker.write_text("")
    status = main(["sheet", "--cells", "dfxtp_1", "--build", str(tmp_path / "build"), "--out", str(blocker)])
    out, err = capsys.readouterr()
    assert status == 1
    assert str(blocker / "lib") in one_line(err)
    assert out == ""


def test_check_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    for path in check_inputs(tmp_path / "plain", cells.lookup("dfxtp_1"), "tt_025C_1v80", ["direct"]):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    item = {"point": "D/setup_rising/rise_constraint/0/0", "criterion": "pushout", "ok": False}
    seen = {}

    def direct(context, keys, kit_points=False):
        seen["kit_points"] = kit_points
        return {"items": [item], "failed": 1,
                "subset": "the kit's index values" if kit_points else "every table point"}

    monkeypatch.setattr(checks, "direct", direct)
    status = main(["check", "--cells", "dfxtp_1", "--netlist", "plain", "--direct", "--kit-points", "--jobs", "1",
                   "--build", str(tmp_path)])
    assert seen == {"kit_points": True}
    out, err = capsys.readouterr()
    assert status == 1
    assert err == ""
    summary, miss = out.splitlines()
    assert "0 of 1 items pass" in summary
    assert miss.startswith("  miss: ") and item["point"] in miss
    assert (tmp_path / "plain" / "checks" / "tt_025C_1v80" / "dfxtp_1.direct.json").is_file()


INPUTS = {
    "csv": "results/constrain/tt_025C_1v80/dfxtp_1.csv",
    "probes": "results/constrain/tt_025C_1v80/dfxtp_1.probes.json",
    "pulse": "results/pulse/tt_025C_1v80/dfxtp_1.csv",
    "lib": "lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib",
}


@pytest.mark.parametrize("chosen, present, named", [
    (["--direct"], [], "csv"),
    (["--reference"], [], "csv"),
    (["--offgrid"], [], "csv"),
    (["--offgrid"], ["csv"], "lib"),
    (["--direct"], ["csv"], "probes"),
    (["--direct"], ["csv", "probes"], "pulse"),
    (["--direct"], ["csv", "probes", "pulse"], "lib"),
    (["--direct", "--points", "D/setup_rising/rise_constraint/0/0"], ["csv", "probes"], "lib"),
    (["--reference", "--offgrid"], ["csv"], "lib"),
])
def test_check_inputs_come_first(tmp_path, monkeypatch, capsys, chosen, present, named):
    from covet import context, netlist

    def refuse(*args, **kwargs):
        raise AssertionError("a netlist was made before the inputs were checked")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(netlist, "source_netlist", refuse)
    monkeypatch.setattr(netlist, "prepare", refuse)
    monkeypatch.setattr(context.Context, "open", refuse)
    for key in present:
        (tmp_path / INPUTS[key]).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / INPUTS[key]).write_text("")
    status = main(["check", "--cells", "dfxtp_1", *chosen, "--jobs", "1", "--build", str(tmp_path)])
    out, err = capsys.readouterr()
    assert status == 1 and out == ""
    line = one_line(err)
    assert line == (f"covet: missing {tmp_path / INPUTS[named]}: run covet "
                    f"{'sheet' if named == 'lib' else 'constrain'} first")
    assert not (tmp_path / "extracted").exists()


def covet_process(tmp_path, search_path, *argv):
    # a process of its own, so that the simulator identity cached in this one does not apply
    return subprocess.run(
        [sys.executable, "-m", "covet", *argv, "--build", str(tmp_path / "build")],
        cwd=tmp_path, capture_output=True, text=True,
        env={**os.environ, "PATH": str(search_path), "PYTHONPATH": str(ROOT)},
    )


def test_ngspice_failure_keeps_its_folder(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\nif [ "$1" = --version ]; then echo ngspice-45; exit 0; fi\nexit 3\n')
    fake.chmod(0o755)
    process = covet_process(tmp_path, tools, "constrain", "--cells", "dfxtp_1", "--netlist", "plain", "--jobs", "1")
    assert process.returncode == 1
    assert "Traceback" not in process.stderr
    line = process.stderr.splitlines()[-1]
    assert line.startswith("covet: ngspice exited with 3 in ")
    folder = Path(line.rsplit(" in ", 1)[1])
    assert (folder / "deck.sp").is_file()
    assert process.stdout == ""


def test_missing_ngspice(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    process = covet_process(tmp_path, tools, "constrain", "--cells", "dfxtp_1", "--netlist", "plain", "--jobs", "1")
    assert process.returncode == 1
    assert "ngspice is not on PATH" in one_line(process.stderr)
    assert process.stdout == ""
