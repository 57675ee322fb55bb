import dataclasses
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from covet import cells, grid, pending, release
from covet import configuration as configuration_module
from covet.errors import RunError, UsageError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "release"
FIRST, SECOND = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2"
CORNERS = ("tt_025C_1v80", "tt_025C_0v90")

CONFIGURATION = """\
include = "signoff/library.limits.toml"

[vars]
lib = "liberty"

[[corner]]
name = "tt_025C_1v80"
lib = ["$lib/tt_025C_1v80/*.lib"]

[[corner]]
name = "tt_025C_0v90"
lib = ["$lib/tt_025C_0v90/*.lib"]

[library]
cells = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfxtp_4"]
netlist = "build/extracted/{cell}.sp"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the library's limits, a configuration of two built cells and their libs."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setitem(cells.CATALOGUE, "dfxtp_2", dataclasses.replace(cells.CATALOGUE["dfxtp_1"], name="dfxtp_2"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "library.limits.toml", tmp_path / "signoff")
    (tmp_path / "signoff" / "library.toml").write_text(CONFIGURATION)
    (tmp_path / "signoff" / "pending").write_text(
        "# cells of the specification without a library\n"
        "library:liberty:sky130_fd_sc_hd__dfrtp_4/*/present   cell not in the catalogue yet\n"
        "library:liberty:tt_125C_1v80/present                 corner not characterised yet\n")
    for corner in CORNERS:
        text = (CASES / "lib" / corner / f"{FIRST}.lib").read_text()
        folder = tmp_path / "build" / "lib" / corner
        folder.mkdir(parents=True)
        (folder / f"{FIRST}.lib").write_text(text)
        (folder / f"{SECOND}.lib").write_text(text.replace(FIRST, SECOND))
    return tmp_path


class FakeSignoff:
    """Writes a report.json as signoff would for the libs present: the case's items of the cells and
    arcs still there, a present item where a cell is gone, standing on a pending row when one matches,
    the items named in failing as failed, and the extra liberty items."""

    def __init__(self, failing=(), extra=(), pending_path=Path("signoff/pending")):
        self.failing = set(failing)
        self.extra = list(extra)
        self.pending_path = pending_path
        self.passes = 0
        self.folder = Path("build/signoff/library")

    def __call__(self):
        self.passes += 1
        data = json.loads((CASES / "report.json").read_text())
        rows = {key: reason for _, key, reason in pending.read_rows(self.pending_path)}
        kept = {}
        for check, result in data["checks"].items():
            items = []
            for item in result["items"]:
                parts = item["name"].split("/")
                if parts[0] in (FIRST, SECOND):
                    path = Path("build/lib") / parts[1] / f"{parts[0]}.lib"
                    if not path.is_file():
                        continue
                    if check == "arcs" and len(parts) >= 4 and parts[2] in release.KINDS:
                        judged = [arc.split("/")[1] for arc in release.liberty_arcs(path)
                                  if arc.split("/")[0] == parts[3]]
                        if not any(release.KINDS[parts[2]](kind) for kind in judged):
                            continue
                if item["name"] in self.failing:
                    item = {**item, "status": "fail"}
                items.append(item)
            kept[check] = items
        for cell in (FIRST, SECOND):
            for corner in CORNERS:
                if not (Path("build/lib") / corner / f"{cell}.lib").is_file():
                    item = {"name": f"{cell}/{corner}/present", "status": "fail",
                            "text": f"{cell} is not in the lib of corner {corner}", "may_stand": True}
                    key = f"library:liberty:{cell}/{corner}/present"
                    if key in rows:
                        item["pending"] = rows[key]
                    kept["liberty"].append(item)
        kept["liberty"] += self.extra
        for check, items in kept.items():
            data["checks"][check]["items"] = items
        failed = [item for items in kept.values() for item in items
                  if item["status"] == "fail" and "pending" not in item]
        data["verdict"] = "FAIL" if failed else "OPEN"
        data["inputs"] = {str(path): "0" * 64 for path in sorted(Path("build/lib").glob("*/*.lib"))}

        models = self.folder / "models"
        models.mkdir(parents=True, exist_ok=True)
        lines = (CASES / "models" / "reference.tt_025C_1v80.csv").read_text().splitlines()
        there = [line for line in lines[1:]
                 if (Path("build/lib/tt_025C_1v80") / f"{line.split(',')[0]}.lib").is_file()]
        (models / "reference.tt_025C_1v80.csv").write_text("\n".join([lines[0], *there]) + "\n")
        (self.folder / "report.json").write_text(json.dumps(data))
        return release.read_report(self.folder)


def settle(project, fake, passes=release.PASSES, misses=(), kept=()):
    configuration = release.read_configuration()
    base = Path("signoff/pending").read_text()
    return release.settle(configuration, ["dfxtp_1", "dfxtp_2"], fake, fake.folder, Path("signoff/pending"), base,
                          list(misses), passes, kept=list(kept))


# configuration

def test_corners_come_from_the_configuration(project):
    configuration = release.read_configuration()
    assert [corner.name for corner in configuration.corners] == list(CORNERS)
    first, second = configuration.corners
    assert (first.vdd, first.temp, second.vdd, second.temp) == (1.8, 25.0, 0.9, 25.0)
    assert first.release == Path("build/lib/tt_025C_1v80")
    assert first.committed == Path("liberty/tt_025C_1v80")
    assert second.options == ["--corner", "tt", "--vdd", "0.9", "--temp", "25"]
    assert configuration.value == "build/lib"
    assert configuration.limits["reference_extracted_pct"] == 10


def test_a_corner_gains_its_lib_in_the_configuration(project):
    path = Path("signoff/library.toml")
    path.write_text(path.read_text() + '\n[[corner]]\nname = "tt_n40C_1v20"\nlib = ["$lib/tt_n40C_1v20/*.lib"]\n')
    configuration = release.read_configuration()
    assert [corner.name for corner in configuration.corners] == [*CORNERS, "tt_n40C_1v20"]
    assert (configuration.corners[-1].vdd, configuration.corners[-1].temp) == (1.2, -40.0)


def test_the_project_configuration_fills_build_lib(monkeypatch):
    monkeypatch.chdir(ROOT)
    configuration = release.read_configuration()
    assert configuration.corners
    for corner in configuration.corners:
        assert corner.release == Path("build/lib") / corner.name
        assert corner.committed == Path("liberty") / corner.name


@pytest.mark.parametrize("edit, named", [
    (('name = "tt_025C_0v90"\nlib', 'name = "tt_025C_0v91"\nlib'), "tt_025C_0v91"),
    (('lib = ["$lib/tt_025C_0v90/*.lib"]', 'lib = ["$lib/tt_025C_0v90/*.lib", "other/*.lib"]'), "2 libs"),
    (('lib = ["$lib/tt_025C_0v90/*.lib"]', 'lib = ["$lib/elsewhere/*.lib"]'), "elsewhere"),
    (('[vars]\nlib = "liberty"', '[vars]\nfolder = "liberty"'), "[vars]"),
    (('include = "signoff/library.limits.toml"', 'include = "signoff/absent.toml"'), "absent"),
], ids=["unknown corner", "two libs", "other folder", "no variable", "missing include"])
def test_configuration_refused(project, edit, named):
    path = Path("signoff/library.toml")
    path.write_text(path.read_text().replace(*edit))
    with pytest.raises(RunError, match=named.replace("[", r"\[").replace("]", r"\]")):
        release.read_configuration()


def test_built_cells_are_those_of_the_catalogue(project):
    assert release.built_cells(release.read_configuration()) == ["dfxtp_1", "dfxtp_2"]


def test_committed_cells(project):
    configuration = release.read_configuration()
    assert release.committed_cells(configuration) == []
    Path("liberty/tt_025C_0v90").mkdir(parents=True)
    Path(f"liberty/tt_025C_0v90/{SECOND}.lib").write_text("")
    assert release.committed_cells(configuration) == ["dfxtp_2"]
    assert configuration_module.committed_pairs(configuration) == 1


# medians

def test_cell_medians_of_the_case():
    medians = release.cell_medians(CASES / "models" / "reference.tt_025C_1v80.csv")
    assert medians[FIRST]["delays"] == (pytest.approx(4.0), 5)
    assert medians[FIRST]["constraints"] == (pytest.approx(12.0), 3)
    assert medians[SECOND]["delays"] == (pytest.approx(13.0), 5)
    assert medians[SECOND]["constraints"] == (pytest.approx(5.0), 3)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_unequal_medians_in_both_orders(tmp_path, order):
    lines = (CASES / "models" / "reference.tt_025C_1v80.csv").read_text().splitlines()
    rows = lines[1:] if order == "as written" else lines[:0:-1]
    path = tmp_path / "reference.csv"
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    medians = release.cell_medians(path)
    assert medians[FIRST]["delays"][0] < medians[SECOND]["delays"][0]
    assert medians[FIRST]["constraints"][0] > medians[SECOND]["constraints"][0]
    assert (medians[FIRST]["delays"][0], medians[SECOND]["delays"][0]) == (pytest.approx(4.0), pytest.approx(13.0))


def test_a_pooled_median_does_not_hide_a_cell(project):
    configuration = release.read_configuration()
    data = release.read_report(CASES)
    assert data["figures"]["kit_median_error_tt_025C_1v80_extracted_pct"] < 10
    libs = release.present(configuration, ["dfxtp_1", "dfxtp_2"])
    misses, medians, unplaced = release.judge(data, CASES, configuration, libs)
    assert unplaced == []
    assert [(miss.cell, miss.corner, miss.arc) for miss in misses] == [("dfxtp_2", "tt_025C_1v80", None)]
    assert "kit median of delays and slews 13.00 % over 5 entries, bound 10 %" == misses[0].reason
    assert set(medians) == {("dfxtp_1", "tt_025C_1v80"), ("dfxtp_2", "tt_025C_1v80")}


# report.json

def test_missing_report(tmp_path):
    with pytest.raises(RunError, match="missing"):
        release.read_report(tmp_path)


@pytest.mark.parametrize("text", [
    '{"verdict": "PASS", "figures": {}, "checks": {',
    '{"verdict": "PASS", "figures": {}, "inputs": {}}',
    '{"verdict": "PASS", "figures": {}, "inputs": {}, "checks": {"arcs": {"status": "pass"}}}',
    '{"verdict": "PASS", "figures": {}, "inputs": {}, "checks": {"arcs": {"status": "pass", "items": [{"status": "fail"}]}}}',
    '[]',
], ids=["truncated", "no checks", "no items", "item without name", "list"])
def test_garbled_report(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(RunError):
        release.read_report(tmp_path)


def test_a_compared_corner_needs_its_reference_file(project, tmp_path):
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    configuration = release.read_configuration()
    with pytest.raises(RunError, match="reference.tt_025C_1v80.csv"):
        release.judge(release.read_report(tmp_path), tmp_path, configuration,
                      release.present(configuration, ["dfxtp_1", "dfxtp_2"]))


def test_signoff_must_read_the_release_libs(project):
    configuration = release.read_configuration()
    data = release.read_report(CASES)
    data["inputs"] = {name.replace("build/lib", "liberty"): digest for name, digest in data["inputs"].items()}
    with pytest.raises(RunError, match="-D lib=build/lib"):
        release.check_inputs(data, configuration, release.present(configuration, ["dfxtp_1", "dfxtp_2"]))


# the loop

def test_a_cell_over_its_median_is_dropped_and_signoff_runs_again(project):
    fake = FakeSignoff()
    misses, history, medians = settle(project, fake)
    assert fake.passes == 2
    assert [verdict for _, verdict, _, _ in history] == ["OPEN", "OPEN"]
    assert [miss.key for miss in misses] == [f"library:liberty:{SECOND}/tt_025C_1v80/present"]
    assert not Path(f"build/lib/tt_025C_1v80/{SECOND}.lib").exists()
    assert Path(f"build/lib/tt_025C_0v90/{SECOND}.lib").exists()
    rows = {key: reason for _, key, reason in pending.read_rows(Path("signoff/pending"))}
    assert rows[f"library:liberty:{SECOND}/tt_025C_1v80/present"].startswith("kit median of delays and slews 13.00 %")
    assert rows["library:liberty:tt_125C_1v80/present"] == "corner not characterised yet"


def test_an_arc_that_misses_is_left_out_and_signoff_runs_again(project):
    item = f"{FIRST}/tt_025C_0v90/setup/CLK-D/rise"
    fake = FakeSignoff(failing=[item])
    misses, history, _ = settle(project, fake)
    assert fake.passes == 2
    keys = [miss.key for miss in misses]
    assert "own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_0v90" in keys
    arcs = release.liberty_arcs(Path(f"build/lib/tt_025C_0v90/{FIRST}.lib"))
    assert "CLK-D/setup_rising" not in arcs
    assert {"CLK-D/hold_rising", "CLK-Q/rising_edge", "CLK-CLK/min_pulse_width"} <= arcs
    assert "CLK-D/setup_rising" in release.liberty_arcs(Path(f"build/lib/tt_025C_1v80/{FIRST}.lib"))
    rows = {key: reason for _, key, reason in pending.read_rows(Path("signoff/pending"))}
    assert rows["own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_0v90"].startswith(
        "arcs setup/CLK-D/rise: the table gives 183.6 ps")
    assert history[-1][3] == []


def test_rows_outside_the_release_stay_on_the_list(project):
    kept = [release.Miss("library", "dfxtp_2", "tt_025C_0v90", "CLK-D/hold_rising", "off-grid: error +3.00 ps")]
    misses, _, _ = settle(project, FakeSignoff(), kept=kept)
    rows = {key: reason for _, key, reason in pending.read_rows(Path("signoff/pending"))}
    assert rows["own:omitted:dfxtp_2/CLK-D/hold_rising/tt_025C_0v90"] == "off-grid: error +3.00 ps"
    assert kept[0].key not in [miss.key for miss in misses]


def test_block_rows_read_back_as_misses():
    text = (f"# other rows\nown:build:x  y\n\n{release.HEADING}\n"
            "own:omitted:dlclkp_1/CLK-GATE/setup_rising/tt_025C_1v80  kit median 28.96 %\n"
            f"library:liberty:{SECOND}/tt_025C_0v90/present  direct missed\n")
    misses = release.block_misses(text, "library")
    assert [(miss.cell, miss.corner, miss.arc, miss.reason) for miss in misses] == [
        ("dlclkp_1", "tt_025C_1v80", "CLK-GATE/setup_rising", "kit median 28.96 %"),
        ("dfxtp_2", "tt_025C_0v90", None, "direct missed")]
    assert [miss.key for miss in misses] == ["own:omitted:dlclkp_1/CLK-GATE/setup_rising/tt_025C_1v80",
                                            f"library:liberty:{SECOND}/tt_025C_0v90/present"]
    assert release.block_misses("own:build:x  y\n", "library") == []
    with pytest.raises(RunError, match="unreadable row"):
        release.block_misses(f"{release.HEADING}\nown:build:x  y\n", "library")


def test_named_cells(project):
    configuration = release.read_configuration()
    assert release.named_cells(configuration, None) == ["dfxtp_1", "dfxtp_2"]
    assert release.named_cells(configuration, [SECOND]) == ["dfxtp_2"]
    for names in (["nokit_cell"], []):
        with pytest.raises(UsageError, match="--cells"):
            release.named_cells(configuration, names)


def test_the_passes_are_bounded(project):
    with pytest.raises(RunError, match="after 1 passes"):
        settle(project, FakeSignoff(), passes=1)


def test_a_failure_of_no_cell_fails_the_run(project):
    with pytest.raises(RunError, match="tt_025C_1v80/opensta"):
        settle(project, FakeSignoff(failing=["tt_025C_1v80/opensta"]))


def test_a_stale_pending_row_fails_the_run(project):
    row = {"name": f"pending/{FIRST}/tt_025C_1v80/present", "status": "fail",
           "text": f"nothing fails under the pending row library:liberty:{FIRST}/tt_025C_1v80/present: remove the row"}
    with pytest.raises(RunError, match="remove the row"):
        settle(project, FakeSignoff(extra=[row]))


def test_a_corner_left_empty_stops_the_run(project):
    misses = [release.Miss("library", cell, "tt_025C_0v90", None, "direct check missed at two points")
              for cell in ("dfxtp_1", "dfxtp_2")]
    for path in Path("build/lib/tt_025C_0v90").glob("*.lib"):
        path.unlink()
    with pytest.raises(RunError, match="no cell is left at tt_025C_0v90"):
        settle(project, FakeSignoff(), misses=misses)


# pending rows

def test_pending_rows_of_a_dropped_cell_and_arc(project):
    base = Path("signoff/pending").read_text()
    misses = [
        release.Miss("library", "dfxtp_2", "tt_025C_1v80", None, "kit median of delays and slews 13.00 %"),
        release.Miss("library", "dfxtp_1", "tt_025C_0v90", "CLK-D/setup_rising", "arcs setup/CLK-D/rise: the table"
                     " gives 183.6 ps; the cell works at 250 ps"),
    ]
    text = release.pending_text(base, misses)
    assert text.startswith(base)
    path = project / "written"
    path.write_text(text)
    rows = {key: reason for _, key, reason in pending.read_rows(path)}
    assert rows[f"library:liberty:{SECOND}/tt_025C_1v80/present"] == "kit median of delays and slews 13.00 %"
    assert rows["own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_0v90"].endswith("works at 250 ps")
    assert pending.accuracy_rows(pending.read_rows(path)) == []

    # a later run rewrites its own rows and keeps the others
    again = release.pending_text(text, misses[1:])
    assert again == release.pending_text(base, misses[1:])
    assert release.pending_text(again, []) == base


def test_a_cell_left_out_takes_its_arcs(project):
    misses = release.merge([
        release.Miss("library", "dfxtp_1", "tt_025C_0v90", "CLK-D/setup_rising", "arcs setup: late"),
        release.Miss("library", "dfxtp_1", "tt_025C_0v90", None, "capacitance: low"),
        release.Miss("library", "dfxtp_1", "tt_025C_1v80", "CLK-D/setup_rising", "arcs setup: late"),
    ])
    assert sorted((miss.corner, miss.arc, miss.reason) for miss in misses) == [
        ("tt_025C_0v90", None, "arcs setup: late; capacitance: low"),
        ("tt_025C_1v80", "CLK-D/setup_rising", "arcs setup: late"),
    ]


# own checks

def test_own_check_misses(project):
    configuration = release.read_configuration()
    corner = configuration.corners[0]
    direct = {"items": [
        {"point": "D/hold_rising/fall_constraint/0/0", "criterion": "pushout", "value_ps": -126.5,
         "offset_ps": -128.5, "must": "fail", "ok": False},
        {"point": "D/setup_rising/rise_constraint/0/0", "criterion": "pushout", "value_ps": 183.6,
         "offset_ps": 185.6, "must": "pass", "ok": True},
    ], "failed": 1}
    reference = {"tolerance_pct": 1.0, "items": [
        {"edge": "rise", "d0_ps": 300.0, "delay_deck_ps": 310.0, "error_pct": 3.2, "ok": False},
        {"edge": "fall", "d0_ps": 280.0, "delay_deck_ps": 280.5, "error_pct": 0.2, "ok": True},
    ]}
    misses = release.own_misses(configuration, "dfxtp_1", corner, direct, reference)
    assert [(miss.arc, miss.reason.split(":")[0]) for miss in misses] == [
        ("CLK-D/hold_rising", "direct D/hold_rising/fall_constraint/0/0 pushout"), (None, "reference rise")]
    assert release.direct_summary(direct)["widest_ps"] == pytest.approx(2.0)


def offgrid_worst(table, error, bound, excess):
    return {"table": table, "related_slew_ns": 0.255, "constrained_slew_ns": 1.0, "searched_ps": 50.0,
            "interpolated_ps": 50.0 + error, "error_ps": error, "bound_ps": bound, "excess": excess,
            "ok": excess <= 1.0}


def test_off_grid_misses_leave_their_arc_out(project):
    configuration = release.read_configuration()
    corner = configuration.corners[0]
    offgrid = {"points": 16, "failed": 1, "worst": {
        "D/setup_rising/rise_constraint": offgrid_worst("D/setup_rising/rise_constraint", -2.5, 2.0, 1.25),
        "D/hold_rising/rise_constraint": offgrid_worst("D/hold_rising/rise_constraint", 2.0, 2.0, 1.0)}}
    misses = release.own_misses(configuration, "dfxtp_1", corner, {"items": [], "failed": 0},
                                {"tolerance_pct": 1.0, "items": []}, offgrid)
    assert [miss.arc for miss in misses] == ["CLK-D/setup_rising"]
    assert "error -2.50 ps, bound 2.00 ps" in misses[0].reason


@pytest.mark.parametrize("order", [1, -1])
def test_offgrid_summary_takes_the_worst_in_either_order(order):
    items = [offgrid_worst("D/setup_rising/rise_constraint", 3.0, 2.0, 1.5),
             offgrid_worst("D/hold_rising/fall_constraint", -6.0, 4.0, 1.5001)][::order]
    summary = release.offgrid_summary({"points": 16, "failed": 2, "worst": {item["table"]: item for item in items}})
    assert (summary["error_ps"], summary["bound_ps"]) == (-6.0, 4.0)
    with pytest.raises(RunError, match="no table"):
        release.offgrid_summary({"points": 0, "failed": 0, "worst": {}})
    # where the growth left every arc out, there is nothing to judge, and the release report says so
    summary = release.offgrid_summary({"points": 0, "failed": 0, "worst": {}, "left_out": [{"arc": "D/setup_rising"}]})
    assert summary["points"] == 0 and "nothing to judge" in release.offgrid_text(summary)


# liberty

def test_drop_arc_keeps_the_other_arcs(tmp_path):
    path = tmp_path / f"{FIRST}.lib"
    shutil.copy(ROOT / "liberty" / "tt_025C_1v80" / f"{FIRST}.lib", path)
    before = release.liberty_arcs(path)
    release.drop_arc(path, "CLK-CLK/min_pulse_width")
    assert release.liberty_arcs(path) == before - {"CLK-CLK/min_pulse_width"}
    assert "left out by the release run: CLK-CLK/min_pulse_width" in path.read_text()
    with pytest.raises(RunError, match="no arc"):
        release.drop_arc(path, "CLK-CLK/min_pulse_width")


def test_omitted_arcs_are_absent_from_the_committed_library():
    rows = [key for _, key, _ in pending.read_rows(ROOT / "signoff" / "pending") if key.startswith("own:omitted:")]
    for key in rows:
        cell, *arc, corner = key.split(":", 2)[2].split("/")
        path = ROOT / "liberty" / corner / f"{cells.PREFIX}{cell}.lib"
        if path.exists():
            assert "/".join(arc) not in release.liberty_arcs(path), key


def test_named_corners(project):
    configuration = release.read_configuration()
    every = [corner.name for corner in configuration.corners]
    assert [corner.name for corner in release.named_corners(configuration, None)] == every
    assert [corner.name for corner in release.named_corners(configuration, [every[-1], every[-1]])] == [every[-1]]
    for names in (["tt_n40C_1v80"], []):
        with pytest.raises(UsageError, match="--corners"):
            release.named_corners(configuration, names)


def test_table_lines():
    tables = {"tt_025C_1v80": {("sky130_fd_sc_hd__dfrtp_4", "CLK-Q", "rising_edge", "cell_rise"): (2.0612, 49),
                               ("sky130_fd_sc_hd__dfrtp_4", "RESET_B-Q", "clear", "cell_fall"): (0.8411, 49)}}
    lines = release.table_lines(tables)
    assert lines[2] == "| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | CLK-Q | rising_edge | cell_rise | 49 | 2.06 |"
    assert lines[3].endswith("| clear | cell_fall | 49 | 0.84 |")
    assert release.table_lines({}) == ["No corner of this release was compared with the kit."]


# output limits

def written_lib(tmp_path, slow_rise=None):
    from test_sheet import CORNER, write_results
    from covet import delay, results, sheet
    from covet.kit import open_kit
    from covet.liberty import write_liberty

    root = tmp_path / f"build_{slow_rise}"
    write_results(root)
    if slow_rise is not None:
        path = results.delay_path(root, CORNER, "dfxtp_1")
        comments, rows = results.read_rows(path, delay.DELAY_COLUMNS)
        for row in rows:
            if row["input_slew_ns"] == "0.7":
                row["rise_transition"] = str(slow_rise + float(row["load_pf"]))
        results.write_rows(path, comments, delay.DELAY_COLUMNS, rows)
    model = sheet.cell_model(open_kit(), cells.lookup("dfxtp_1"), root, CORNER, "pushout", "test")
    return write_liberty(model, root / "cell.lib")


def test_written_limits(tmp_path):
    [(pin, limit)] = release.written_limits(written_lib(tmp_path), "dfxtp_1")
    assert pin == "Q" and not limit.exceeded
    assert (limit.max_transition, limit.max_capacitance) == (pytest.approx(0.7), pytest.approx(0.05))

    [(pin, limit)] = release.written_limits(written_lib(tmp_path, slow_rise=4.68), "dfxtp_1")
    assert limit.exceeded and limit.max_capacitance == pytest.approx(0.0005)
    assert (limit.table, limit.slew, limit.transition) == ("rise_transition", 0.7, pytest.approx(4.6805))


@pytest.mark.parametrize("edit, named", [
    (("max_capacitance : 0.05;", "max_capacitance : 0.06;"), "max_capacitance of Q is 0.06"),
    (("max_capacitance : 0.05;", "max_capacitance : 0.049;"), "max_capacitance of Q is 0.049"),
    (("max_transition : 0.7;", ""), "no max_transition"),
    (("library (", "library ( ("), "does not parse"),
])
def test_written_limits_refuse_a_file_that_breaks_the_rule(tmp_path, edit, named):
    path = written_lib(tmp_path)
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(RunError, match=named):
        release.written_limits(path, "dfxtp_1")
    with pytest.raises(RunError, match="missing|No such"):
        release.written_limits(tmp_path / "none.lib", "dfxtp_1")


def test_output_limit_lines(tmp_path):
    from covet.sheet import OutputLimit

    within = release.Entry("dfxtp_1", "tt_025C_1v80", limits=[("Q", OutputLimit(1.5, 0.14150317))])
    past = release.Entry("dfxtp_1", "tt_n40C_0v90", limits=[("Q", OutputLimit(1.5, 0.0005, "rise_transition",
                                                                              1.5, 4.68))])
    lines = release.output_limit_lines([within, past])
    assert lines[2] == "| dfxtp_1 | tt_025C_1v80 | Q | 1.5 | 0.141503 | within max_transition |"
    assert lines[3] == ("| dfxtp_1 | tt_n40C_0v90 | Q | 1.5 | 0.0005 | rise_transition 4.680 ns at an input slew "
                        "of 1.5 ns, above max_transition, so max_capacitance is the smallest load index |")
    assert release.output_limit_lines([release.Entry("dfxtp_1", "tt_025C_1v80")]) == [
        "No output pin of this release has a limit."]


# a release is made from a commit

def git(*arguments):
    subprocess.run(["git", *arguments], check=True, capture_output=True, text=True)


@pytest.fixture
def repository(project):
    git("init", "-q")
    git("-c", "user.name=covet", "-c", "user.email=covet@localhost", "commit", "-q", "--allow-empty", "-m", "empty")
    (project / ".gitignore").write_text("build/\n")
    git("add", "-A")
    git("-c", "user.name=covet", "-c", "user.email=covet@localhost", "commit", "-q", "-m", "project")
    return project


def no_characterisation(*_):
    raise AssertionError("characterised from a work tree with local changes")


@pytest.mark.parametrize("change", ["tracked", "untracked"])
def test_a_work_tree_with_local_changes_is_refused(repository, monkeypatch, capsys, change):
    if change == "tracked":
        with Path("signoff/library.toml").open("a") as handle:
            handle.write("# edited\n")
        named = "signoff/library.toml"
    else:
        Path("signoff/stray.toml").write_text("")
        named = "signoff/stray.toml"
    monkeypatch.setattr(release, "characterise", no_characterisation)
    assert release.main(["--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and named in error and "local changes" in error
    assert not Path("liberty").exists()


def test_a_clean_work_tree_passes_and_the_pending_list_may_change(repository):
    assert release.local_changes() == []
    Path("signoff/pending").write_text("own:build:example  rewritten by the run\n")
    assert release.local_changes() == ["signoff/pending"]
    assert release.local_changes((release.PENDING,)) == []


def test_a_change_during_the_run_stops_it_before_the_copy(repository, monkeypatch, capsys):
    original = Path("signoff/pending").read_text()

    def characterise(configuration, cell, corner, jobs):
        Path("signoff/library.limits.toml").write_text("# edited while the run went on\n")
        return release.Entry(cell, corner.name), []

    def settle(configuration, cells, signoff, folder, pending, base, misses, passes, kept=()):
        pending.write_text(base + "own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_1v80  late\n")
        return [], [], {}

    monkeypatch.setattr(release, "characterise", characterise)
    monkeypatch.setattr(release, "settle", settle)
    assert release.main(["--jobs", "1"]) == 1
    assert "signoff/library.limits.toml" in capsys.readouterr().err
    assert not Path("liberty").exists()
    assert Path("signoff/pending").read_text() == original


def test_outside_a_work_tree_the_release_is_refused(project, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(project.parent))
    with pytest.raises(RunError, match="git status failed"):
        release.refuse_local_changes()


# an arc whose own kit median misses the constraint goal

def constraint_reference(folder, rows):
    models = Path(folder) / "models"
    models.mkdir(parents=True, exist_ok=True)
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    for arc, timing_type, errors in rows:
        for index, error in enumerate(errors):
            lines.append(f"{FIRST},{arc},{timing_type},rise_constraint,{index} 0,{100 * (1 + error / 100):.4f},100")
    lines += [f"{FIRST},CLK-Q,rising_edge,cell_rise,{index} 0,101,100" for index in range(9)]
    (models / "reference.tt_025C_1v80.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [0, 1], ids=["worst first", "worst second"])
def test_worst_constraint_arc_takes_the_largest_own_median(tmp_path, order):
    rows = [("CLK-D", "setup_rising", [30, 31, 32]), ("CLK-D@DE", "hold_rising", [5, 6, 7])]
    constraint_reference(tmp_path, rows if order == 0 else rows[::-1])
    assert release.worst_constraint_arc(tmp_path / "models" / "reference.tt_025C_1v80.csv", FIRST) == (
        "CLK-D/setup_rising", pytest.approx(31.0), 3)
    with pytest.raises(RunError, match="no constraint entry"):
        release.worst_constraint_arc(tmp_path / "models" / "reference.tt_025C_1v80.csv", SECOND)


def judged(project, rows):
    constraint_reference(project / "build" / "signoff" / "library", rows)
    data = {"checks": {}, "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 1.0}}
    configuration = release.read_configuration()
    misses, _, _ = release.judge(data, project / "build" / "signoff" / "library", configuration,
                                 {"tt_025C_1v80": ["dfxtp_1"], "tt_025C_0v90": []})
    return misses


def test_a_constraint_median_miss_leaves_out_the_arc_over_the_goal(project):
    # the cell's constraints sit at 31 %, the setup arc at 40.5 % and the hold arc at 21.5 %
    misses = judged(project, [("CLK-D", "hold_rising", [5, 21, 22, 23]), ("CLK-D", "setup_rising", [39, 40, 41, 42])])
    assert [miss.key for miss in misses] == ["own:omitted:dfxtp_1/CLK-D/setup_rising/tt_025C_1v80"]
    assert misses[0].reason == ("kit median of constraints 31.00 % over 8 entries, bound 20 %; "
                                "this arc's own kit median 40.50 % over 4 entries")


def test_a_constraint_median_just_within_the_goal_leaves_out_nothing(project):
    assert judged(project, [("CLK-D", "setup_rising", [19, 20, 40, 41]), ("CLK-D", "hold_rising", [1, 2, 3, 4])]) == []


def test_an_arc_that_the_growth_left_out_is_not_dropped_again(project, monkeypatch):
    # the committed lib at 1.8 V has no setup arc of D, which the growth left out
    monkeypatch.setattr(grid, "FOLDER", project / "grids")
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test",
               [{"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
                 "table": "D/setup_rising/fall_constraint", "error_ps": 2.99, "bound_ps": 2.58}])
    configuration = release.read_configuration()
    corner = next(corner for corner in configuration.corners if corner.name == "tt_025C_1v80")
    corner.release.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "liberty" / "tt_025C_1v80" / f"{FIRST}.lib", corner.release / f"{FIRST}.lib")
    grown = release.grid_misses(configuration, "dfxtp_1", "tt_025C_1v80")
    release.drop_misses(configuration, grown, ["dfxtp_1"], [corner])
    # a miss of the same absent arc from a check is an error, since the lib should hold it
    own = release.Miss(configuration.name, "dfxtp_1", "tt_025C_1v80", "CLK-D/setup_rising", "direct")
    with pytest.raises(RunError, match="has no arc CLK-D/setup_rising"):
        release.drop_misses(configuration, [own], ["dfxtp_1"], [])
