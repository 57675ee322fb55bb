from pathlib import Path

import pytest

from covet import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_build_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "# heading\n\nown:build:writer/sdf   not written yet\ncovet:liberty:tt_025C_0v90/present  not run\n")
    assert pending.main([str(path)]) == 0
    assert "2 open rows" in capsys.readouterr().out


@pytest.mark.parametrize("check", pending.ACCURACY)
def test_every_accuracy_check_fails(tmp_path, check):
    path = write(tmp_path, f"covet:{check}:some/item   missed by 3 %\n")
    assert pending.main([str(path)]) == 1


@pytest.mark.parametrize("key", ["own:offgrid:dfxtp_1", "covet:arcs:x", "plain:reference", "covet:goals:kit"])
def test_tool_reason_does_not_excuse_accuracy(tmp_path, key):
    path = write(tmp_path, f"{key}   tool: the command misjudges this item\n")
    assert pending.main([str(path)]) == 1


def test_accuracy_name_inside_an_item_is_not_a_check(tmp_path):
    path = write(tmp_path, "own:build:check/offgrid   not built yet\n")
    assert pending.main([str(path)]) == 0


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "own:build:writer/sdf\n")
    assert pending.main([str(path)]) == 1


def test_garbled_key_fails(tmp_path):
    path = write(tmp_path, "not a key at all\n")
    assert pending.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_project_list_has_no_accuracy_row():
    rows = pending.read_rows(Path(__file__).resolve().parent.parent / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows) == []
