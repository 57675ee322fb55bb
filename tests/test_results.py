import pytest

from covet import results
from covet.errors import RunError


def test_an_object_reads_back(tmp_path):
    (tmp_path / "a.json").write_text('{"failed": 0}')
    assert results.read_object(tmp_path / "a.json", "no a") == {"failed": 0}


def test_a_missing_file_fails_or_reads_empty(tmp_path):
    with pytest.raises(RunError, match="covet check wrote no"):
        results.read_object(tmp_path / "a.json", "covet check wrote no a.json")
    assert results.read_object(tmp_path / "a.json") == {}


@pytest.mark.parametrize("text", ["{", "[]", '"failed"', ""])
def test_a_garbled_file_fails_even_where_a_missing_one_would_not(tmp_path, text):
    (tmp_path / "a.json").write_text(text)
    with pytest.raises(RunError, match="unreadable"):
        results.read_object(tmp_path / "a.json")
