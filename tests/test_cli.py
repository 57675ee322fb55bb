import subprocess
import sys
from pathlib import Path

import pytest

from covet.cli import main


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
    (["constrain", "--cells", "dfxtp_1", "--pushout", "0"], "pushout"),
    (["constrain", "--cells", "dfxtp_1", "--pushout", "1.5"], "1.5"),
    (["constrain", "--cells", "dfxtp_1", "--netlist", "wrong"], "wrong"),
    (["check", "--cells", "dfxtp_1"], "--direct"),
    (["check", "--cells", "dfxtp_1", "--netlist", "wrong", "--direct"], "wrong"),
    (["sheet", "--cell", "nocell"], "nocell"),
    (["sheet", "--cell", "dfxtp_1", "--kit", "nokit"], "nokit"),
    (["constrain"], "--cells"),
    (["nocommand"], "nocommand"),
], ids=["cell", "cell in list", "not characterised", "kit", "empty vdd", "vdd", "corner",
        "pushout 0", "pushout 1.5", "netlist", "no check", "check netlist", "sheet cell", "sheet kit",
        "no cells", "command"])
def test_usage_error(run, tmp_path, argv, named):
    status, out, err = run(*argv)
    assert status == 2
    assert named in one_line(err)
    assert out == ""
    assert list(tmp_path.iterdir()) == []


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
