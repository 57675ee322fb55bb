import pytest

from covet import grid


@pytest.fixture(autouse=True)
def kit_grid(tmp_path_factory, monkeypatch):
    """Every test sees the kit's grid alone, unless it stores grid additions of its own
    (tests/test_left_out.py reads the repository's on purpose)."""
    monkeypatch.setattr(grid, "FOLDER", tmp_path_factory.mktemp("grids"))
