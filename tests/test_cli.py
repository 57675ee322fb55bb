import subprocess
import sys
from pathlib import Path

import pytest

from covet.cli import main
from covet.corners import parse_corner_name, parse_corners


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
    (["sheet", "--cell", "nocell"], "nocell"),
    (["sheet", "--cell", "dfxtp_1", "--kit", "nokit"], "nokit"),
    (["constrain"], "--cells"),
    (["nocommand"], "nocommand"),
], ids=["cell", "cell in list", "not characterised", "kit", "empty vdd", "vdd", "corner",
        "vdd 1.801", "vdd 0.905 in list", "check vdd 1.795", "temp 25.5", "temp -40.2",
        "empty point", "point pin", "point timing type", "point row", "check point table", "points reference",
        "pushout 0", "pushout 1.5", "netlist", "no check", "check netlist", "grow without offgrid", "sheet cell", "sheet kit",
        "no cells", "command"])
def test_usage_error(run, tmp_path, argv, named):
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


def test_not_characterised_yet(run):
    status, _, err = run("constrain", "--cells", "dlxtp_1")
    assert status == 2
    assert "not characterised yet" in one_line(err)


def test_no_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main([]) == 2
    assert "command" in one_line(capsys.readouterr().err)


# run errors

def test_sheet_without_results(run, tmp_path):
    status, out, err = run("sheet", "--cell", "dfxtp_1", "--out", str(tmp_path))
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
