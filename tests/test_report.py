import json

import pytest

from covet import report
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


def test_ci_time_garbled_line(tmp_path):
    path = tmp_path / "steps.tsv"
    path.write_text("pytest 40 0\n")
    with pytest.raises(RunError):
        report.ci_time(path, "test")
