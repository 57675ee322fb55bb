import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from covet.liberty import render_liberty, write_liberty

CASES = Path(__file__).parent / "cases" / "liberty"
TABLES = ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_header():
    waveform_times = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5]
    levels = [0.0, 0.5, 1.0]
    header = {
        "time_unit": "1ns",
        "voltage_unit": "1V",
        "current_unit": "1mA",
        "leakage_power_unit": "1nW",
        "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": [1.0, "pf"],
        "delay_model": "table_lookup",
        "slew_derate_from_library": 1.0,
        "nom_process": 1,
        "nom_temperature": 25,
        "nom_voltage": 1.8,
        "default_max_transition": 1.5,
        "normalized_driver_waveform": {
            "template": "driver_waveform_template",
            "driver_waveform_name": "ramp",
            "index_1": waveform_times,
            "index_2": levels,
            "values": [[t / 0.6 * v for v in levels] for t in waveform_times],
        },
        "templates": {
            "vio_3_3_1": {
                "variable_1": "related_pin_transition",
                "variable_2": "constrained_pin_transition",
                "index_1": [1, 2, 3],
                "index_2": [1, 2, 3],
            },
            "del_1_7_7": {
                "variable_1": "input_net_transition",
                "variable_2": "total_output_net_capacitance",
                "index_1": [1, 2, 3, 4, 5, 6, 7],
                "index_2": [1, 2, 3, 4, 5, 6, 7],
            },
            "driver_waveform_template": {
                "variable_1": "input_net_transition",
                "variable_2": "normalized_voltage",
                "index_1": [1, 2],
                "index_2": [1, 2],
            },
            "constraint_3_0_1": {"variable_1": "related_pin_transition", "index_1": [1, 2, 3]},
        },
    }
    for kind, level in (("input", 50), ("output", 50), ("slew_lower", 20), ("slew_upper", 80)):
        for edge in ("rise", "fall"):
            header[f"{kind}_threshold_pct_{edge}"] = level
    return header


def small_model():
    model = json.loads((CASES / "dfxtp_small.json").read_text())
    model["header"] = kit_header()
    return model


def pin_of(model, name):
    return next(p for p in model["cell"]["pins"] if p["name"] == name)


def timing_of(model, pin, kind):
    return next(t for t in pin_of(model, pin)["timing"] if t["timing_type"] == kind)


def text(value):
    return getattr(value, "value", value)


def parsed_timing(cell, pin, kind):
    groups = [t for t in cell.get_group("pin", pin).get_groups("timing") if text(t["timing_type"]) == kind]
    assert len(groups) == 1
    return groups[0]


def test_round_trip(tmp_path):
    model = small_model()

    # every table entry distinct, so a swapped group or transposed table shows
    entries = [v for p in model["cell"]["pins"] for t in p["timing"]
               for k in TABLES if k in t for row in t[k] for v in row]
    assert len(entries) == len(set(entries))

    path = write_liberty(model, tmp_path / "small.lib")
    library = parse_liberty(path.read_text())
    assert library.args == [model["library"]]

    # units and thresholds
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "delay_model"):
        assert text(library[key]) == model["header"][key]
    scale, unit = library["capacitive_load_unit"]
    assert (scale, text(unit)) == (1, "pf")
    assert library["slew_upper_threshold_pct_rise"] == 80
    assert library["input_threshold_pct_fall"] == 50

    # corner
    corner = model["corner"]
    assert text(library["default_operating_conditions"]) == corner["name"]
    conditions = library.get_group("operating_conditions", corner["name"])
    assert conditions["voltage"] == pytest.approx(corner["vdd"])
    assert conditions["process"] == pytest.approx(corner["process"])
    assert conditions["temperature"] == pytest.approx(corner["temp"])
    assert text(conditions["tree_type"]) == "balanced_tree"
    assert library["nom_voltage"] == pytest.approx(corner["vdd"])
    maps = {text(name): level for name, level in library.get_attributes("voltage_map")}
    assert maps == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0, "VNB": 0}
    assert any(d.attribute_name == "violation_delay_degrade_pct" for d in library.defines)

    cell = library.get_group("cell", model["cell"]["name"])
    assert cell["area"] == pytest.approx(model["cell"]["area"])
    assert text(cell["driver_waveform_rise"]) == "ramp"
    waveform = library.get_group("normalized_driver_waveform")
    assert waveform.get_array("values")[-1] == pytest.approx([0, 1.25, 2.5])

    # power pins and state
    pg = {text(g.args[0]): g for g in cell.get_groups("pg_pin")}
    assert {name: text(g["pg_type"]) for name, g in pg.items()} == dict(model["cell"]["pg_pins"])
    assert text(pg["VPWR"]["related_bias_pin"]) == "VPB"
    assert text(pg["VGND"]["related_bias_pin"]) == "VNB"
    assert all(text(g["voltage_name"]) == name for name, g in pg.items())
    (ff,) = cell.get_groups("ff")
    assert [text(a) for a in ff.args] == ["IQ", "IQ_N"]
    assert (text(ff["clocked_on"]), text(ff["next_state"])) == ("CLK", "D")

    # pins
    for pin in model["cell"]["pins"]:
        group = cell.get_group("pin", pin["name"])
        assert text(group["direction"]) == pin["direction"]
        assert text(group["related_power_pin"]) == "VPWR"
        assert text(group["related_ground_pin"]) == "VGND"
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in pin:
                assert group[key] == pytest.approx(pin[key], abs=1e-9)
        assert len(group.get_groups("timing")) == len(pin["timing"])
    assert str(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert text(cell.get_group("pin", "Q")["function"]) == "IQ"

    # every table, index and template
    templates = {text(g.args[0]): g for g in library.get_groups("lu_table_template")}
    for pin in model["cell"]["pins"]:
        for timing in pin["timing"]:
            group = parsed_timing(cell, pin["name"], timing["timing_type"])
            assert text(group["related_pin"]) == timing["related_pin"]
            if timing.get("timing_sense"):
                assert text(group["timing_sense"]) == timing["timing_sense"]
            for key in TABLES:
                if key not in timing:
                    continue
                (table,) = group.get_groups(key)
                assert table.get_array("index_1")[0] == pytest.approx(timing["index_1"], abs=1e-9)
                assert table.get_array("index_2")[0] == pytest.approx(timing["index_2"], abs=1e-9)
                assert table.get_array("values") == pytest.approx(np.array(timing[key]), abs=1e-9)
                template = templates[text(table.args[0])]
                assert template.get_array("index_1").size == len(timing["index_1"])
                assert template.get_array("index_2").size == len(timing["index_2"])

    # setup and hold each in their own group
    setup = parsed_timing(cell, "D", "setup_rising")
    hold = parsed_timing(cell, "D", "hold_rising")
    for key in ("rise_constraint", "fall_constraint"):
        setup_values = setup.get_groups(key)[0].get_array("values")
        hold_values = hold.get_groups(key)[0].get_array("values")
        assert setup_values == pytest.approx(np.array(timing_of(model, "D", "setup_rising")[key]))
        assert hold_values == pytest.approx(np.array(timing_of(model, "D", "hold_rising")[key]))
        assert not np.allclose(setup_values, hold_values)
    assert setup["violation_delay_degrade_pct"] == pytest.approx(10.0)


def test_nan_raises_and_writes_nothing(tmp_path):
    model = small_model()
    timing_of(model, "D", "hold_rising")["fall_constraint"][1][2] = math.nan
    path = tmp_path / "bad.lib"
    with pytest.raises(ValueError, match=r"dfxtp_1, pin D, hold_rising, table fall_constraint"):
        write_liberty(model, path)
    assert list(tmp_path.iterdir()) == []


def test_missing_value_raises():
    model = small_model()
    timing_of(model, "Q", "rising_edge")["cell_fall"][0][1] = None
    with pytest.raises(ValueError, match="pin Q, rising_edge, table cell_fall"):
        render_liberty(model)


def test_ragged_table_raises():
    model = small_model()
    timing_of(model, "D", "setup_rising")["rise_constraint"][2].pop()
    with pytest.raises(ValueError, match="setup_rising, table rise_constraint.*ragged"):
        render_liberty(model)


def test_bad_index_and_missing_key_raise():
    model = small_model()
    timing_of(model, "D", "setup_rising")["index_2"] = [0.03, 0.03, 1.4]
    with pytest.raises(ValueError, match="not increasing"):
        render_liberty(model)

    model = small_model()
    del pin_of(model, "D")["rise_capacitance"]
    with pytest.raises(ValueError, match="pin D: missing rise_capacitance"):
        render_liberty(model)


def test_pin_limits():
    model = small_model()
    pin_of(model, "Q").update(max_transition=1.5, max_capacitance=0.1415)
    pin_of(model, "D")["max_transition"] = 1.25
    cell = parse_liberty(render_liberty(model)).get_group("cell")
    output = cell.get_group("pin", "Q")
    assert (output["max_transition"], output["max_capacitance"]) == (1.5, pytest.approx(0.1415))
    assert cell.get_group("pin", "D")["max_transition"] == 1.25
    assert "max_capacitance" not in cell.get_group("pin", "D")

    pin_of(model, "D")["max_capacitance"] = 0.1
    with pytest.raises(ValueError, match="max_capacitance does not belong on an input pin"):
        render_liberty(model)
    model = small_model()
    pin_of(model, "Q")["max_transition"] = 0
    with pytest.raises(ValueError, match="pin Q: max_transition 0.0 is not positive"):
        render_liberty(model)


def test_resized_constraint_gets_own_template():
    model = small_model()
    for kind, base in (("setup_rising", 0.5), ("hold_rising", -0.5)):
        timing = timing_of(model, "D", kind)
        timing["index_1"] = [0.02, 0.1, 0.4, 0.8, 1.2]
        for offset, key in enumerate(("rise_constraint", "fall_constraint")):
            timing[key] = [[base + offset + 0.01 * i + 0.001 * j for j in range(3)] for i in range(5)]

    library = parse_liberty(render_liberty(model))
    template = library.get_group("lu_table_template", "vio_5_3_1")
    assert text(template["variable_1"]) == "related_pin_transition"
    assert text(template["variable_2"]) == "constrained_pin_transition"
    assert template.get_array("index_1")[0].tolist() == [1, 2, 3, 4, 5]
    assert template.get_array("index_2")[0].tolist() == [1, 2, 3]
    assert library.get_groups("lu_table_template", "vio_3_3_1") == []

    table = parsed_timing(library.get_group("cell"), "D", "setup_rising").get_groups("rise_constraint")[0]
    assert text(table.args[0]) == "vio_5_3_1"
    assert table.get_array("values").shape == (5, 3)


def test_when_and_sdf_cond():
    model = small_model()
    timing = timing_of(model, "D", "setup_rising")
    timing["when"] = "!RESET_B"
    timing["sdf_cond"] = "RESET_B_LOW"

    cell = parse_liberty(render_liberty(model)).get_group("cell")
    setup = parsed_timing(cell, "D", "setup_rising")
    assert text(setup["when"]) == "!RESET_B"
    assert text(setup["sdf_cond"]) == "RESET_B_LOW"
    assert "when" not in parsed_timing(cell, "D", "hold_rising")


def test_opensta_reads_without_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = write_liberty(small_model(), tmp_path / "small.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")

    run = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output


# clear arc

def cleared_model():
    model = small_model()
    model["cell"]["state"]["clear"] = "!RESET_B"
    pins = model["cell"]["pins"]
    pins.insert(-1, {"name": "RESET_B", "direction": "input", "capacitance": 0.0035,
                     "rise_capacitance": 0.0034, "fall_capacitance": 0.0036, "timing": []})
    capture = timing_of(model, "Q", "rising_edge")
    pin_of(model, "Q")["timing"].append({
        "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate",
        "index_1": capture["index_1"], "index_2": capture["index_2"],
        "cell_fall": [[0.25 + v for v in row] for row in capture["cell_fall"]],
        "fall_transition": [[0.02 + v for v in row] for row in capture["fall_transition"]],
    })
    return model


def test_clear_arc_and_state(tmp_path):
    cell = parse_liberty(render_liberty(cleared_model())).get_group("cell")
    assert text(cell.get_groups("ff")[0]["clear"]) == "!RESET_B"
    clear = parsed_timing(cell, "Q", "clear")
    assert text(clear["related_pin"]) == "RESET_B"
    assert text(clear["timing_sense"]) == "positive_unate"
    assert sorted(group.group_name for group in clear.groups) == ["cell_fall", "fall_transition"]
    assert cell.get_group("pin", "RESET_B")["capacitance"] == pytest.approx(0.0035)

    path = write_liberty(cleared_model(), tmp_path / "cleared.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "warning" not in output.lower(), output


@pytest.mark.parametrize("dropped", ["fall_transition", "cell_fall"])
def test_clear_arc_needs_both_fall_tables(dropped):
    model = cleared_model()
    del timing_of(model, "Q", "clear")[dropped]
    with pytest.raises(ValueError, match="pin Q, clear: cell_fall and fall_transition come as a pair"):
        render_liberty(model)
