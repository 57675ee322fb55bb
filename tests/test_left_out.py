"""Every arc that the off-grid growth left out is absent from every written Liberty
of its cell and corner, and stands on signoff/pending by name."""

from pathlib import Path

import pytest

from covet import grid, release
from covet.cells import PREFIX
from covet.errors import RunError

ROOT = Path(__file__).resolve().parent.parent


def libraries(root: Path, entry: dict, cell: str) -> list:
    """The committed Liberty files of a cell at the entry's corner and netlist; covet sheet
    leaves the arc out of those it writes (tests/test_scan.py)."""
    folder = root / "liberty" / ("plain/" if entry["netlist"] == "plain" else "") / entry["corner"]
    return [folder / f"{PREFIX}{cell}.lib"] if (folder / f"{PREFIX}{cell}.lib").is_file() else []


def unmet(root: Path, cell: str, pending: str) -> list:
    """Left-out arcs still present in a Liberty, or without their pending row."""
    found = []
    for entry in [entry for netlist in grid.NETLISTS for entry in grid.left_out(cell, netlist)]:
        arc = release.liberty_arc(cell, entry["arc"])
        for path in libraries(root, entry, cell):
            if arc in release.liberty_arcs(path):
                found.append(f"{path} holds {arc}")
        key = f"own:omitted:{cell}/{arc}/{entry['corner']}" + ("/plain" if entry["netlist"] == "plain" else "")
        if not any(line.split()[:1] == [key] for line in pending.splitlines()):
            found.append(f"signoff/pending lacks {key}")
    return found


def test_left_out_arcs_are_absent_and_listed(monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", ROOT / "covet" / "grids")
    pending = (ROOT / "signoff" / "pending").read_text()
    cells = sorted({path.name.split(".")[0] for path in (ROOT / "covet" / "grids").glob("*.json")})
    assert [problem for cell in cells for problem in unmet(ROOT, cell, pending)] == []


LEFT = {"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
        "table": "D/setup_rising/rise_constraint", "error_ps": 3.1, "bound_ps": 2.0}


def test_a_present_or_unlisted_arc_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path / "grids")
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test", [LEFT])
    folder = tmp_path / "liberty" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    # the committed file at 0.9 V holds the setup arc
    source = ROOT / "liberty" / "tt_025C_0v90" / f"{PREFIX}dfxtp_1.lib"
    (folder / source.name).write_text(source.read_text())
    problems = unmet(tmp_path, "dfxtp_1", "")
    assert problems == [f"{folder / source.name} holds CLK-D/setup_rising",
                        "signoff/pending lacks own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_1v80"]
    release.drop_arc(folder / source.name, "CLK-D/setup_rising")
    row = "own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_1v80  off-grid: worst error +3.10 ps\n"
    assert unmet(tmp_path, "dfxtp_1", row) == []


def test_liberty_arc_of_a_condition_and_of_no_arc():
    assert release.liberty_arc("sdfxtp_1", "D/setup_rising when !SCE") == "CLK-D/setup_rising"
    with pytest.raises(RunError, match="no constraint arc"):
        release.liberty_arc("dfxtp_1", "D/recovery_rising")


def test_a_plain_arc_is_looked_for_in_the_plain_library(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path / "grids")
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test", [{**LEFT, "netlist": "plain"}], "plain")
    folder = tmp_path / "liberty" / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    source = ROOT / "liberty" / "tt_025C_0v90" / f"{PREFIX}dfxtp_1.lib"
    (folder / source.name).write_text(source.read_text())
    assert unmet(tmp_path, "dfxtp_1", "") == [
        f"{folder / source.name} holds CLK-D/setup_rising",
        "signoff/pending lacks own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_1v80/plain"]
