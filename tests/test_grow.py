import json
from pathlib import Path

import pytest

from covet import grid, grow
from covet.errors import RunError


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A stand-in for the covet commands: the check of round N adds the points that
    the list gives for it and misses while it adds."""
    monkeypatch.setattr(grid, "FOLDER", tmp_path / "grids")
    monkeypatch.setattr(grow, "local_changes", lambda written=(): [])
    monkeypatch.setattr(grow, "identity", lambda argv, program: f"`{program} --cells dfxtp_1` at commit abc")
    calls = []
    plan = {"rounds": [], "left": {}}

    def covet(arguments, allowed=(0,)):
        calls.append(arguments)
        if arguments[0] != "check":
            return 0
        number = sum(1 for call in calls if call[0] == "check") - 1
        paths = grow.reports("dfxtp_1", arguments[3:arguments.index("--jobs")], Path(arguments[-3]))
        if plan.get("crash") == "before its report":
            return 1
        netlist = "plain" if "--netlist" in arguments else "extracted"
        adds = {} if number >= len(plan["rounds"]) else plan["rounds"][number]
        left = plan["left"].get(number, [])
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"failed": 2 if adds or left else 0}))
        if plan.get("crash"):
            return 1
        if adds or left:
            old = grid.added("dfxtp_1", netlist)
            points = {axis: sorted({*old[axis], *adds.get(axis, [])}) for axis in grid.AXES}
            grid.write("dfxtp_1", points, "covet check --offgrid --grow", left, netlist)
            return 1
        return 0

    monkeypatch.setattr(grow, "covet", covet)
    return plan, calls


OPTIONS = grow.library("tt", "1.8,0.9", "25", "extracted")
PLAIN = grow.library("tt", "1.8", "25", "plain")


def test_rounds_until_nothing_is_added(fake, tmp_path):
    plan, calls = fake
    plan["rounds"] = [{"index_1": [0.255, 1.0], "index_2": [0.255]}, {"index_2": [1.0]}]
    assert grow.grow(["--cells", "dfxtp_1"], "dfxtp_1", "extracted", OPTIONS, 2, tmp_path / "build") == 0
    stored = json.loads(grid.path("dfxtp_1").read_text())
    assert stored["index_1"] == [0.255, 1.0] and stored["index_2"] == [0.255, 1.0]
    assert [entry["added"] for entry in stored["rounds"]] == [
        {"index_1": [0.255, 1.0], "index_2": [0.255]}, {"index_1": [], "index_2": [1.0]},
        {"index_1": [], "index_2": []}]
    assert stored["generated_by"].startswith("`python -m covet.grow")
    # each round characterises, writes and checks the library
    assert [call[0] for call in calls[:3]] == ["constrain", "sheet", "check"]
    assert len(calls) == 9


def test_a_left_out_arc_ends_growth_with_a_miss_noted(fake, tmp_path):
    plan, _ = fake
    entry = {"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
             "table": "D/setup_rising/rise_constraint", "error_ps": 3.0, "bound_ps": 2.0}
    plan["rounds"] = [{"index_1": [0.255]}]
    plan["left"] = {1: [entry]}
    assert grow.grow([], "dfxtp_1", "extracted", OPTIONS, 2, tmp_path / "build") == 0
    assert grid.left_out("dfxtp_1") == [entry]


def test_growth_that_never_stops_fails(fake, tmp_path):
    plan, _ = fake
    plan["rounds"] = [{"index_1": [0.1 * (number + 1)]} for number in range(grow.ROUNDS + 1)]
    with pytest.raises(RunError, match="still grew"):
        grow.grow([], "dfxtp_1", "extracted", OPTIONS, 2, tmp_path / "build")


def test_local_changes_refuse(fake, tmp_path, monkeypatch):
    monkeypatch.setattr(grow, "local_changes", lambda written=(): ["covet/grid.py"])
    with pytest.raises(RunError, match="local changes"):
        grow.grow([], "dfxtp_1", "extracted", OPTIONS, 2, tmp_path / "build")


def test_usage_errors():
    assert grow.main(["--cells", "dfxtp_1,dfrtp_4"]) == 2
    assert grow.main(["--cells", "dfxtp_1", "--jobs", "0"]) == 2
    assert grow.main(["--cells", "nokit_cell"]) == 2


@pytest.mark.parametrize("crash, message", [("before its report", "wrote no"),
                                            ("after its report", "status 1 and its reports hold 0")])
def test_a_check_that_fails_without_a_miss_stops_the_run(fake, tmp_path, crash, message):
    plan, _ = fake
    plan["crash"] = crash
    with pytest.raises(RunError, match=message):
        grow.grow([], "dfxtp_1", "extracted", OPTIONS, 2, tmp_path / "build")


def test_reports_of_each_library():
    assert [str(path) for path in grow.reports("dfxtp_1", OPTIONS, Path("b"))] == [
        "b/checks/tt_025C_1v80/dfxtp_1.offgrid.json", "b/checks/tt_025C_0v90/dfxtp_1.offgrid.json"]
    assert [str(path) for path in grow.reports("dfxtp_1", PLAIN, Path("b"))] == [
        "b/plain/checks/tt_025C_1v80/dfxtp_1.offgrid.json"]


def test_the_plain_library_grows_its_own_grid(fake, tmp_path):
    plan, calls = fake
    plan["rounds"] = [{"index_1": [0.255]}]
    assert grow.grow([], "dfxtp_1", "plain", PLAIN, 2, tmp_path / "build") == 0
    assert json.loads(grid.path("dfxtp_1", "plain").read_text())["index_1"] == [0.255]
    assert not grid.path("dfxtp_1").exists()
    assert all("--netlist" in call for call in calls if call[0] != "sheet")


def test_a_grid_file_there_is_grown_on(fake, tmp_path):
    plan, _ = fake
    grid.write("dfxtp_1", {"index_1": [0.255], "index_2": [0.255]}, "covet check --offgrid --grow")
    earlier = json.loads(grid.path("dfxtp_1").read_text())
    earlier.update(rounds=[{"round": 1, "run": "an earlier run", "centres_missed": 9,
                            "added": {"index_1": [0.255], "index_2": [0.255]}, "left_out_changed": False}],
                   seconds=100)
    grid.path("dfxtp_1").write_text(json.dumps(earlier))
    plan["rounds"] = [{"index_1": [1.0]}]
    assert grow.grow([], "dfxtp_1", "extracted", OPTIONS, 2, tmp_path / "build") == 0
    stored = json.loads(grid.path("dfxtp_1").read_text())
    assert [entry["round"] for entry in stored["rounds"]] == [1, 2, 3]
    assert stored["rounds"][0]["run"] == "an earlier run" and stored["index_1"] == [0.255, 1.0]
    assert stored["seconds"] >= 100
