import json
from pathlib import Path

import pytest

from covet import constrain, grid, report, results
from covet.errors import RunError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def test_relative_error_by_hand():
    assert report.relative_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert report.relative_error_pct(-45.0, -50.0) == pytest.approx(10.0)
    assert report.relative_error_pct(0.0, -20.0) == pytest.approx(100.0)


def test_relative_error_needs_a_kit_value():
    with pytest.raises(RunError):
        report.relative_error_pct(1.0, 0.0)


def test_table_medians_by_hand(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER
                    + "c,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                    + "c,CLK-Q,rising_edge,cell_rise,0 1,190,200\n"
                    + "c,CLK-Q,rising_edge,cell_rise,0 2,330,300\n"
                    + "c,CLK-D,setup_rising,rise_constraint,0 0,-60,-50\n")
    medians = report.table_medians(path)
    assert medians[("c", "CLK-Q", "rising_edge", "cell_rise")] == (pytest.approx(10.0), 3)
    assert medians[("c", "CLK-D", "setup_rising", "rise_constraint")] == (pytest.approx(20.0), 1)


def test_table_medians_missing_file(tmp_path):
    with pytest.raises(RunError):
        report.table_medians(tmp_path / "absent.csv")


def test_table_medians_garbled_entry(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER + "c,CLK-Q,rising_edge,cell_rise,0 0,abc,100\n")
    with pytest.raises(RunError):
        report.table_medians(path)


def test_table_medians_missing_column(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,table,own_ps,kit_ps\nc,CLK-Q,cell_rise,1,2\n")
    with pytest.raises(RunError):
        report.table_medians(path)


def test_kit_comparison_needs_both_configurations(tmp_path):
    folder = tmp_path / "signoff" / "covet"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "pass", "figures": {}}))
    with pytest.raises(RunError):
        report.kit_comparison(tmp_path, "tt_025C_1v80", "test")


def test_ci_time_sums_steps(tmp_path):
    (tmp_path / "ci").mkdir()
    (tmp_path / "ci" / "steps.tsv").write_text("pytest\t40\t0\nsample\t300\t0\n")
    text = report.ci_time(tmp_path / "ci" / "steps.tsv", "test")
    assert "| all steps of make test | 340 |" in text


def library_project(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "library.limits.toml").write_text(
        'kind = "models"\nkit = "sky130hd"\n'
        '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
        '[[corner]]\nname = "tt_025C_0v90"\nprocess = "tt"\nvdd = 0.9\ntemp = 25\n')
    (root / "signoff" / "library.toml").write_text(
        'include = "signoff/library.limits.toml"\n[vars]\nlib = "liberty"\n'
        '[[corner]]\nname = "tt_025C_1v80"\nlib = ["$lib/tt_025C_1v80/*.lib"]\n'
        '[[corner]]\nname = "tt_025C_0v90"\nlib = ["$lib/tt_025C_0v90/*.lib"]\n'
        '[library]\ncells = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"]\n')
    for corner in ("tt_025C_1v80", "tt_025C_0v90"):
        (root / "liberty" / corner).mkdir(parents=True)
        (root / "liberty" / corner / "sky130_fd_sc_hd__dfxtp_1.lib").write_text("")
    return Path("signoff/library.toml")


def test_ci_time_of_the_library_per_cell_and_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    library = library_project(tmp_path)
    path = tmp_path / "steps.tsv"
    path.write_text("pytest\t40\t0\nsignoff-library\t19\t0\n")
    text = report.ci_time(path, "test", library)
    assert "on the committed library, 2 cells and corners, which is 9.5 s for each" in text


def test_ci_time_of_the_library_needs_its_step(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    library = library_project(tmp_path)
    path = tmp_path / "steps.tsv"
    path.write_text("pytest\t40\t0\n")
    with pytest.raises(RunError, match="signoff-library"):
        report.ci_time(path, "test", library)


def test_ci_time_garbled_line(tmp_path):
    path = tmp_path / "steps.tsv"
    path.write_text("pytest 40 0\n")
    with pytest.raises(RunError):
        report.ci_time(path, "test")


# search cost

OLD_LINE = "transients 763 in 26 rounds, 515 s of simulator time, of which model loading 48 %"
NEW_LINES = ["transients 651 for 36 table points (18.1 a point) in 14 rounds",
             "search of dfxtp_1 tt_025C_1v80 in one lockstep: 219 s of simulator time, of which model "
             "loading 42 %, cores busy 49 % of 222 s on 2"]


def test_search_figures_in_both_formats():
    assert report.search_figures([OLD_LINE], "old") == {
        "transients": 763, "rounds": 26, "simulator_s": 515.0, "load_pct": 48.0}
    assert report.search_figures(NEW_LINES, "new") == {
        "transients": 651, "rounds": 14, "simulator_s": 219.0, "load_pct": 42.0, "busy_pct": 49.0}


@pytest.mark.parametrize("lines", [[], [NEW_LINES[0]], ["transients many in 26 rounds"]],
                         ids=["none", "no lockstep line", "garbled"])
def test_search_figures_missing(lines):
    with pytest.raises(RunError, match="transients"):
        report.search_figures(lines, "results")


def test_command_time_by_hand(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("\tUser time (seconds): 657.36\n\tSystem time (seconds): 17.12\n"
                    "\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:09:40.34\n")
    figures = report.command_time(path)
    assert figures["cpu"] == pytest.approx(674.48)
    assert figures["wall"] == pytest.approx(3600 + 9 * 60 + 40.34)


@pytest.mark.parametrize("text, reason", [
    ("\tUser time (seconds): 1\n\tSystem time (seconds): 1\n", "lacks"),
    ("\tUser time (seconds): x\n\tSystem time (seconds): 1\n"
     "\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:01\n", "unparsed"),
], ids=["no elapsed", "garbled"])
def test_command_time_bad(tmp_path, text, reason):
    path = tmp_path / "time.txt"
    path.write_text(text)
    with pytest.raises(RunError, match=reason):
        report.command_time(path)


def result_row(pass_fail, pushout, slew="0.01"):
    return {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise_constraint",
            "related_slew_ns": slew, "constrained_slew_ns": "0.01",
            "pass_fail_ns": str(pass_fail), "pushout_ns": str(pushout)}


def test_point_moves_in_ps():
    old = [result_row(0.0414, 0.0730), result_row(-0.0200, 0.0100, slew="0.5")]
    new = [result_row(0.0424, 0.0725), result_row(-0.0210, 0.0111, slew="0.5")]
    moves = report.point_moves(old, new, "results")
    assert [(criterion, round(after - before, 6)) for _, criterion, before, after in moves] == [
        ("pass-fail", 1.0), ("pushout", -0.5), ("pass-fail", -1.0), ("pushout", 1.1)]
    moved = [move for move in moves if abs(move[3] - move[2]) > report.MOVE_LIMIT_PS]
    assert len(moved) == 1


@pytest.mark.parametrize("new", [[result_row(0.04, 0.07)], [result_row(0.04, 0.07), result_row(0.04, "x", "0.5")]],
                         ids=["missing point", "garbled value"])
def test_point_moves_bad(new):
    old = [result_row(0.04, 0.07), result_row(0.04, 0.07, slew="0.5")]
    with pytest.raises(RunError):
        report.point_moves(old, new, "results")


# off-grid report

def worst_item(table, related, constrained, error, bound, excess):
    return {"table": table, "related_slew_ns": related, "constrained_slew_ns": constrained,
            "searched_ps": 50.0, "interpolated_ps": 50.0 + error, "error_ps": error, "bound_ps": bound,
            "excess": excess, "ok": excess <= 1.0}


def offgrid_file(tmp_path, **changes):
    worst = {"table": "D/setup_rising/rise_constraint", "related_slew_ns": 1.0, "constrained_slew_ns": 0.255,
             "searched_ps": 53.11, "interpolated_ps": 44.7, "error_ps": -8.41, "bound_ps": 2.66, "excess": 3.16,
             "ok": False}
    written = {"cell": "dfxtp_1", "corner": "tt_025C_1v80", "netlist_kind": "extracted",
               "liberty": "build/lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib", "liberty_criterion": "pushout",
               "index": [{"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}], "left_out": [],
               "bound_pct": 5.0, "bound_ps": 2.0, "items": [worst], "worst": {worst["table"]: worst},
               "points": 16, "failed": 8, "grown": True, "additions": {"index_1": [1.0], "index_2": []},
               "transients": 381}
    written.update(changes)
    path = tmp_path / "dfxtp_1.offgrid.json"
    path.write_text(json.dumps(written))
    return path


def without(tmp_path, name):
    path = offgrid_file(tmp_path)
    written = json.loads(path.read_text())
    del written[name]
    path.write_text(json.dumps(written))
    return path


@pytest.fixture(autouse=True)
def no_grid_file(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path / "grids")


def test_offgrid_report_rows(tmp_path):
    text = report.offgrid_report([offgrid_file(tmp_path)], "of a test")
    assert ("| build/lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib | pushout | 0.01 0.5 1.5 | 0.01 0.5 1.5 | "
            "16 | 8 | 381 | index_1 1 |") in text
    assert "| 1 | 0.255 | 53.11 | 44.70 | -8.41 | 2.66 | miss |" in text
    assert "| D/setup_rising | rise_constraint | 1 | 0.255 | -8.41 | 2.66 | miss |" in text
    assert "- dfxtp_1 (extracted): none, the kit's grid;" in text


@pytest.mark.parametrize("order", [1, -1])
def test_offgrid_report_worst_per_arc_in_either_order(order):
    items = [worst_item("D/setup_rising/rise_constraint", 0.255, 0.255, 3.0, 2.0, 1.5),
             worst_item("D/setup_rising/fall_constraint", 1.0, 0.255, -4.0, 2.0, 2.0),
             worst_item("D/hold_rising/rise_constraint", 1.0, 1.0, 1.0, 2.0, 0.5)][::order]
    chosen = report.worst_per_arc({item["table"]: item for item in items})
    assert chosen["D/setup_rising"][0] == "D/setup_rising/fall_constraint"
    assert chosen["D/hold_rising"][0] == "D/hold_rising/rise_constraint"


def test_offgrid_report_names_the_grown_grid_and_left_out_arcs(tmp_path):
    grid.write("dfxtp_1", {"index_1": [0.255, 1.0], "index_2": [0.255]}, "python -m covet.grow at a commit",
               [{"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
                 "table": "D/setup_rising/rise_constraint", "error_ps": 3.1, "bound_ps": 2.0}])
    text = report.offgrid_report([offgrid_file(tmp_path)], "of a test")
    assert "- dfxtp_1 (extracted): index_1 0.255 1 ns, index_2 0.255 ns, from dfxtp_1.json (python -m covet.grow" in text
    assert "left out: D/setup_rising at tt_025C_1v80 (extracted), worst error +3.10 ps against 2.00 ps" in text


def test_offgrid_report_missing_or_garbled(tmp_path):
    with pytest.raises(RunError, match="missing"):
        report.offgrid_report([tmp_path / "absent.json"], "of a test")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(RunError, match="unreadable"):
        report.offgrid_report([garbled], "of a test")
    with pytest.raises(RunError, match="lacks worst"):
        report.offgrid_report([without(tmp_path, "worst")], "of a test")
    with pytest.raises(RunError, match="no off-grid"):
        report.offgrid_report([], "of a test")



def test_offgrid_report_without_growth_says_so(tmp_path):
    text = report.offgrid_report([offgrid_file(tmp_path, grown=False)], "of a test")
    assert "| 16 | 8 | 381 | edges not searched |" in text


def test_offgrid_report_of_no_table_fails(tmp_path):
    with pytest.raises(RunError, match="judged no table"):
        report.offgrid_report([offgrid_file(tmp_path, worst={})], "of a test")


def test_offgrid_report_garbled_worst(tmp_path):
    path = offgrid_file(tmp_path)
    written = json.loads(path.read_text())
    del written["worst"]["D/setup_rising/rise_constraint"]["bound_ps"]
    path.write_text(json.dumps(written))
    with pytest.raises(RunError, match="lacks bound_ps"):
        report.offgrid_report([path], "of a test")


# side-by-side search cost

TIME_TEXT = ("\tUser time (seconds): {cpu}\n\tSystem time (seconds): 0.00\n"
             "\tElapsed (wall clock) time (h:mm:ss or m:ss): {wall}\n")


def side(tmp_path, name, corners):
    made = {}
    for corner, (header, values, cpu, wall) in corners.items():
        folder = tmp_path / name / corner
        folder.mkdir(parents=True)
        rows = [result_row(values[0], values[1]), result_row(values[0], values[1], slew="0.5")]
        results.write_rows(folder / "dfxtp_1.csv", header, constrain.COLUMNS,
                           [{column: row.get(column, "") for column in constrain.COLUMNS} for row in rows])
        (folder / "time.txt").write_text(TIME_TEXT.format(cpu=cpu, wall=wall))
        made[corner] = {"results": str(folder / "dfxtp_1.csv"), "time": str(folder / "time.txt")}
    return {"name": name, "commit": f"{name[:3]}0000", "corners": made}


def new_header(transients, seconds, constraint=None):
    lines = [f"transients {transients} for 2 table points ({transients / 2:.1f} a point) in 9 rounds, of which 1 "
             "relaxed cases that measure D0 for the pulse widths too",
             f"search of dfxtp_1 tt_025C_1v80 in one lockstep: {seconds} s of simulator time, of which model "
             "loading 10 %, cores busy 80 % of 100 s on 2, the pulse-width searches sharing its rounds"]
    if constraint is not None:
        lines += [f"constraint decks alone: {constraint} s of simulator time, of which model loading 5 %",
                  "decks of the other histories: 17 s of simulator time", "other histories: 9 transients (4.5 a point)"]
    return lines


def manifest(tmp_path, new_transients=(30, 42), new_seconds=45):
    corners = ("tt_025C_1v80", "tt_025C_0v90")
    first = side(tmp_path, "first", {corner: (["transients 44 in 20 rounds, 100 s of simulator time, of which "
                                                "model loading 50 %"], (0.0414, 0.0730), 90, "1:40")
                                      for corner in corners})
    current = side(tmp_path, "current", {corner: (new_header(40, 90), (0.0414, 0.0730), 80, "1:30")
                                         for corner in corners})
    new = side(tmp_path, "new", {corner: (new_header(count, 60, new_seconds), (0.0419, 0.07412), 40, "0:50")
                                 for corner, count in zip(corners, new_transients)})
    points = {"D/setup_rising/rise_constraint/0/0": {"pass-fail": 41.8, "pushout": 74.0},
              "D/setup_rising/rise_constraint/1/0": {"pass-fail": 41.8, "pushout": 73.1}}
    return {"commands": ["covet constrain --cells dfxtp_1"], "sides": [first, current, new],
            "finer": [{"corner": corner, "command": "a finer search", "points": points} for corner in corners]}


def test_search_cost_side_by_side(tmp_path):
    text = report.search_cost(manifest(tmp_path), "of a test")
    assert "| transients | 44 | 40 | 30 | 0.68 |" in text
    assert "| simulator time of the search (s) | 100 | 90 | 45 | 0.45 |" in text
    assert "| transients of the other histories, beside the search | none | none | 9 | |" in text
    assert "| simulator time of the other histories (s) | none | none | 17 | |" in text
    assert "| at most 15 transients a table point at tt_025C_1v80 | 15.0 | met |" in text
    assert "| at most 21 transients a table point at tt_025C_0v90 | 21.0 | met |" in text
    assert "| at most 0.45 of the first search's simulator time at tt_025C_1v80 | 0.45 | met |" in text
    # each point moves 0.5 ps under pass-fail and 1.12 ps under pushout
    assert "The largest move is 1.12 ps, and 2 of 4 values move by more than 1 ps" in text


def test_search_cost_just_past_the_targets(tmp_path):
    text = report.search_cost(manifest(tmp_path, new_transients=(31, 43), new_seconds=46), "of a test")
    assert "| at most 15 transients a table point at tt_025C_1v80 | 15.5 | missed |" in text
    assert "| at most 21 transients a table point at tt_025C_0v90 | 21.5 | missed |" in text
    assert "| 0.46 | missed |" in text


def test_search_cost_manifest_missing_or_garbled(tmp_path):
    with pytest.raises(RunError, match="missing"):
        report.read_manifest(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(RunError, match="unreadable"):
        report.read_manifest(garbled)
    written = manifest(tmp_path)
    del written["sides"][1]["corners"]["tt_025C_0v90"]
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps(written))
    with pytest.raises(RunError, match="same corners"):
        report.read_manifest(path)
    written["sides"] = written["sides"][:1]
    path.write_text(json.dumps(written))
    with pytest.raises(RunError, match="two sides"):
        report.read_manifest(path)


def test_search_cost_missing_time_report(tmp_path):
    written = manifest(tmp_path)
    Path(written["sides"][2]["corners"]["tt_025C_0v90"]["time"]).unlink()
    with pytest.raises(RunError, match="missing"):
        report.search_cost(written, "of a test")


# histories

def history_row(slew, pass_fail, pushout, first, setters, transients="2", history="pulse"):
    return {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise_constraint",
            "related_slew_ns": slew, "constrained_slew_ns": "0.01", "pass_fail_ns": str(pass_fail),
            "pushout_ns": str(pushout), "first_pass_fail_ns": str(first[0]), "first_pushout_ns": str(first[1]),
            "set_by_pass_fail": setters[0], "set_by_pushout": setters[1], "history": history,
            "transients_histories": transients}


def history_file(tmp_path, rows):
    from covet import constrain
    path = tmp_path / "dfrtp_4.csv"
    results.write_rows(path, ["cell sky130_fd_sc_hd__dfrtp_4 corner tt_025C_1v80 netlist extracted"],
                       constrain.COLUMNS, [{column: row.get(column, "") for column in constrain.COLUMNS}
                                           for row in rows])
    return path


@pytest.mark.parametrize("order", [0, 1], ids=["raise first", "raise second"])
def test_history_report_counts_and_largest_raise(tmp_path, order):
    rows = [history_row("0.01", 0.050, 0.0600, (0.050, 0.0600), ("pulse", "pulse")),
            history_row("0.5", 0.051, 0.0874, (0.049, 0.0600), ("dc", "clear"), transients="7")]
    if order:
        rows.reverse()
    text = report.history_report([history_file(tmp_path, rows)], "of a test")
    assert ("| sky130_fd_sc_hd__dfrtp_4 | tt_025C_1v80 | extracted | D setup_rising | 2 | 1, 1 | 27.40 | clear, dc "
            "| 9 |" in text)


def test_history_report_garbled(tmp_path):
    with pytest.raises(RunError, match="unreadable history"):
        report.history_report([history_file(tmp_path, [history_row("0.01", 0.05, 0.06, (0.05, "x"),
                                                                   ("pulse", "pulse"))])], "of a test")
    # a table value below its first history's value cannot be
    with pytest.raises(RunError, match="unreadable history"):
        report.history_report([history_file(tmp_path, [history_row("0.01", 0.05, 0.06, (0.05, 0.07),
                                                                   ("pulse", "pulse"))])], "of a test")
    with pytest.raises(RunError, match="no constraint results"):
        report.history_report([], "of a test")
    with pytest.raises(RunError, match="missing"):
        report.history_report([tmp_path / "absent.csv"], "of a test")
    path = history_file(tmp_path, [history_row("0.01", 0.05, 0.06, (0.05, 0.06), ("pulse", "pulse"))])
    path.write_text(path.read_text().replace(" netlist extracted", ""))
    with pytest.raises(RunError, match="does not name"):
        report.history_report([path], "of a test")


def test_first_history_values_stand_in_for_the_table_values():
    rows = [dict(result_row(0.0414, 0.0830), history="pulse", first_pass_fail_ns="0.0410", first_pushout_ns="0.0730"),
            dict(result_row(0.05, 0.06, slew="1.5"), history="long", first_pass_fail_ns="0.05",
                 first_pushout_ns="0.06"),
            result_row(0.02, 0.03, slew="0.5")]
    chosen = report.first_history(rows)
    assert len(chosen) == 2
    assert (chosen[0]["pass_fail_ns"], chosen[0]["pushout_ns"]) == ("0.0410", "0.0730")
    assert (chosen[1]["pass_fail_ns"], chosen[1]["pushout_ns"]) == ("0.02", "0.03")
    assert rows[0]["pushout_ns"] == "0.083"


def test_search_cost_needs_a_finer_search_of_every_value_that_moved(tmp_path):
    written = manifest(tmp_path)
    finer = written.pop("finer")
    with pytest.raises(RunError, match="no finer search"):
        report.search_cost(written, "of a test")
    written["finer"] = finer
    points = finer[0]["points"]
    text = report.search_cost(written, "of a test")
    # 74.0 ps lies nearer the new 74.12 ps, 73.1 ps nearer the current 73.00 ps
    assert "| setup_rising | rise_constraint | 0.01 | 0.01 | pushout | 73.00 | 74.12 | 74.00 | new |" in text
    assert "| setup_rising | rise_constraint | 0.5 | 0.01 | pushout | 73.00 | 74.12 | 73.10 | current |" in text
    del points["D/setup_rising/rise_constraint/1/0"]["pushout"]
    with pytest.raises(RunError, match="lacks"):
        report.search_cost(written, "of a test")


# constraint entries at the kit's index values and at added points

LIBERTY = """/* constraints from the pushout criterion */
library (test) {
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.255, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
        }
      }
    }
  }
}
"""

REFERENCE = ("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
             "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 0,300,290\n"
             "sky130_fd_sc_hd__dfxtp_1,CLK-CLK,min_pulse_width,rise_constraint,0,110,100\n"
             "sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,0 0,110,100\n"
             "sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,1 1,120,100\n"
             "sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,2 1,130,100\n")


def entry_files(tmp_path, reference=REFERENCE):
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / "sky130_fd_sc_hd__dfxtp_1.lib").write_text(LIBERTY)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "dfxtp_1.json").write_text(json.dumps({"constraint": {"index_1": [0.01, 0.5, 1.5],
                                                                   "index_2": [0.01, 0.5, 1.5]}}))
    path = tmp_path / "reference.csv"
    path.write_text(reference)
    return path, lib, cells


def test_constraint_entries_split_at_the_kit_index(tmp_path):
    split = report.constraint_entries(*entry_files(tmp_path))
    # (0.01, 0.01) and (1.5, 1.5) are the kit's; (0.255, 1.5) lies at an added point
    assert split["kit"] == pytest.approx([10.0, 30.0]) and split["added"] == pytest.approx([20.0])


@pytest.mark.parametrize("row", ["sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,3 0,1,1",
                                 "sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,x,1,1",
                                 "sky130_fd_sc_hd__dfxtp_1,CLK-D,setup_rising,rise_constraint,0 0,x,1"])
def test_constraint_entries_garbled_fail(tmp_path, row):
    with pytest.raises(RunError, match="unreadable"):
        report.constraint_entries(*entry_files(tmp_path, REFERENCE + row + "\n"))


def test_constraint_entries_missing_files_fail(tmp_path):
    path, lib, cells = entry_files(tmp_path)
    (cells / "dfxtp_1.json").unlink()
    with pytest.raises(RunError, match="missing"):
        report.constraint_entries(path, lib, cells)
    with pytest.raises(RunError, match="missing"):
        report.constraint_entries(tmp_path / "absent.csv", lib, cells)


def test_offgrid_report_of_a_library_whose_arcs_are_all_left_out(tmp_path):
    left = [{"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "plain",
             "table": "D/setup_rising/rise_constraint", "error_ps": -2.45, "bound_ps": 2.0}]
    text = report.offgrid_report([offgrid_file(tmp_path, worst={}, items=[], index=[], points=0, failed=0,
                                               left_out=left)], "of a test")
    assert "| no table | no table | 0 | 0 |" in text
    assert "| D/setup_rising | rise_constraint | | | -2.45 | 2.00 | left out |" in text


def test_pulse_width_entries_split_at_the_kit_index(tmp_path):
    liberty = LIBERTY.replace('''    pin ("D") {''', '''    pin ("CLK") {
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("constraint_3_0_1") {
          index_1 ("0.01, 0.255, 1.5");
          values ("0.1, 0.2, 0.3");
        }
      }
    }
    pin ("D") {''')
    path, lib, cells = entry_files(tmp_path, REFERENCE + "sky130_fd_sc_hd__dfxtp_1,CLK-CLK,min_pulse_width,"
                                                         "rise_constraint,1,150,100\n")
    (lib / "sky130_fd_sc_hd__dfxtp_1.lib").write_text(liberty)
    split = report.constraint_entries(path, lib, cells, pulse=True)
    # 0.01 ns is the kit's, 0.255 ns an added point
    assert split["kit"] == pytest.approx([10.0]) and split["added"] == pytest.approx([50.0])
    assert report.constraint_entries(path, lib, cells)["kit"] == pytest.approx([10.0, 30.0])
