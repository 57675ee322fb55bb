import hashlib
import json
import os

import pytest
from liberty.parser import parse_liberty

from covet import kit as kit_module
from covet.errors import UsageError
from covet.kit import (
    Kit,
    cell_area,
    cell_grids,
    file_digest,
    full_name,
    library_header,
    model_files,
    open_kit,
)

SETUP_INDEX = [0.01, 0.5, 1.5]


@pytest.fixture(scope="module")
def kit():
    return open_kit()


# opening the kit

def test_unknown_kit_is_named():
    with pytest.raises(UsageError, match="nokit"):
        open_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UsageError, match="PDK_ROOT"):
        open_kit()


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UsageError, match="sky130.lib.spice"):
        open_kit()


def test_kit_paths(kit):
    assert kit.root.name == "sky130A"
    assert kit.liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert all(path.is_file() for path in (kit.models, kit.lef, kit.gds, kit.magicrc, kit.plain_spice))


def test_full_name():
    assert full_name("dfxtp_1") == "sky130_fd_sc_hd__dfxtp_1"
    assert full_name("sky130_fd_sc_hd__inv_4") == "sky130_fd_sc_hd__inv_4"


# liberty header

def test_header(kit, tmp_path):
    header = library_header(kit, tmp_path)
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["delay_model"] == "table_lookup"
    for edge in ("rise", "fall"):
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0
        assert header[f"input_threshold_pct_{edge}"] == 50.0
    assert header["nom_voltage"] == 1.8
    assert header["default_max_transition"] == 1.5
    assert header["voltage_map"]["VPWR"] == 1.8
    assert header["templates"]["vio_3_3_1"]["variable_2"] == "constrained_pin_transition"

    waveform = header["normalized_driver_waveform"]
    assert waveform["template"] == "driver_waveform_template"
    assert waveform["driver_waveform_name"] == "ramp"
    assert waveform["index_1"][0] == 0.01 and waveform["index_1"][-1] == 1.5
    assert waveform["index_2"] == [0.0, 0.5, 1.0]
    assert len(waveform["values"]) == len(waveform["index_1"])
    assert waveform["values"][-1] == [0.0, 1.25, 2.5]


def test_header_cache(kit, tmp_path, monkeypatch):
    header = library_header(kit, tmp_path)
    cache = tmp_path / "kit" / "header.json"
    assert json.loads(cache.read_text()) == header

    def refuse(text):
        raise AssertionError("liberty parsed again")

    monkeypatch.setattr(kit_module, "parse_liberty", refuse)
    assert library_header(kit, tmp_path) == header

    os.utime(cache, (0, 0))
    with pytest.raises(AssertionError, match="parsed again"):
        library_header(kit, tmp_path)


# cell data

def test_dfxtp_grids(kit, tmp_path):
    grids = cell_grids(kit, "dfxtp_1", tmp_path)
    assert grids["constraint"] == {"index_1": SETUP_INDEX, "index_2": SETUP_INDEX}

    delay = grids["delay"]
    assert len(delay["index_1"]) == 7 and len(delay["index_2"]) == 7
    assert delay["index_1"][0] == 0.01 and delay["index_1"][-1] == 1.5
    assert delay["index_2"][0] == 0.0005
    assert delay["index_2"][-1] == pytest.approx(0.162, abs=1e-4)
    assert json.loads((tmp_path / "kit" / "cells" / "dfxtp_1.json").read_text()) == grids


def test_recovery_and_latch_grids(kit, tmp_path):
    assert cell_grids(kit, "dfrtp_4", tmp_path)["constraint"]["index_1"] == SETUP_INDEX
    assert cell_grids(kit, "dlxtp_1", tmp_path)["constraint"]["index_2"] == SETUP_INDEX
    assert cell_grids(kit, "inv_1", tmp_path)["constraint"] is None


def test_dfrtp_4_delay_grid_is_its_own(kit, tmp_path):
    # the clear arc on Q has no cell_rise, so the grid comes from the clock arc
    grids = cell_grids(kit, "dfrtp_4", tmp_path)["delay"]
    library = parse_liberty(kit.liberty.read_text())
    [cell] = [group for group in library.get_groups("cell") if group.args[0] == "sky130_fd_sc_hd__dfrtp_4"]
    [pin] = [group for group in cell.get_groups("pin") if group.args[0] == "Q"]
    tables = [table for timing in pin.get_groups("timing") for table in timing.get_groups("cell_fall")]
    assert len(tables) == 2
    for table in tables:
        assert grids["index_1"] == [float(value) for value in table.get_array("index_1")[0]]
        assert grids["index_2"] == [float(value) for value in table.get_array("index_2")[0]]
    assert len(grids["index_1"]) == len(grids["index_2"]) == 7
    assert grids["index_2"] != cell_grids(kit, "dfxtp_1", tmp_path)["delay"]["index_2"]


def test_missing_cell(kit, tmp_path):
    with pytest.raises(UsageError, match="nocell_1"):
        cell_grids(kit, "nocell_1", tmp_path)
    with pytest.raises(UsageError, match="nocell_1"):
        cell_area(kit, "nocell_1")


def test_cell_area(kit):
    assert cell_area(kit, "dfxtp_1") == pytest.approx(20.0192)
    assert cell_area(kit, "inv_1") < cell_area(kit, "inv_4")


# device models

def test_model_files(kit):
    files = model_files(kit, "tt")
    assert len(files) > 1
    assert files[0] == kit.models
    assert all(path.is_file() for path in files)
    assert len(set(files)) == len(files)
    assert any("libs.ref" in path.parts for path in files)
    assert set(model_files(kit, "tt_mm")) == set(files)


def test_missing_section(kit):
    with pytest.raises(UsageError, match="nosection"):
        model_files(kit, "nosection")


def test_nested_lib_and_include(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "top.lib").write_text(
        ".lib fast\n.include 'inner/skipped.spice'\n.endl fast\n"
        ".LIB slow\n.inc \"inner/a.spice\"\n.lib inner/more.lib deep\n.endl slow\n"
    )
    (tmp_path / "inner" / "a.spice").write_text("* a\n.include ../b.spice\n")
    (tmp_path / "b.spice").write_text("* b\n")
    (tmp_path / "inner" / "more.lib").write_text(
        ".lib other\n.include nowhere.spice\n.endl\n.lib deep\n.include c.spice\n.endl\n"
    )
    (tmp_path / "inner" / "c.spice").write_text("* c\n")
    kit = Kit(tmp_path, tmp_path / "top.lib", *(tmp_path for _ in range(5)))

    files = [path.relative_to(tmp_path).as_posix() for path in model_files(kit, "slow")]
    assert files == ["top.lib", "inner/a.spice", "b.spice", "inner/more.lib", "inner/c.spice"]

    (tmp_path / "b.spice").unlink()
    model_files.cache_clear()
    with pytest.raises(UsageError, match="b.spice"):
        model_files(kit, "slow")


def test_digests(kit, tmp_path):
    path = tmp_path / "some.txt"
    path.write_bytes(b"covet\n")
    assert file_digest(path) == hashlib.sha256(b"covet\n").hexdigest()
