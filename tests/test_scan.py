import json
import types
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from covet import constrain, criteria, delay, grid, pulse, results, sheet
from covet.cells import lookup
from covet.context import ENVIRONMENT, Context
from covet.errors import RunError, UsageError
from covet.kit import open_kit
from covet.liberty import write_liberty

NS = 1e-9
SLEWS = [0.01, 0.5, 1.5]
CELL = lookup("sdfxtp_1")
DATA, SCAN, ENABLE = CELL.constraints
CORNER = "tt_n40C_1v60"


def stand_in():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.5]}},
        vdd=1.8, netlist_kind="extracted", cell=CELL, netlist=types.SimpleNamespace(nets=[]),
    )
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def point(arc, kind, edge, polarity=None):
    return constrain.Point(arc, kind, edge, 1, 2, 0.5 * NS, 1.5 * NS, context=stand_in(), polarity=polarity)


# levels of each arc

PATTERNS = {("setup", "rise"): (0, 1, 1), ("setup", "fall"): (1, 0, 0),
            ("hold", "rise"): (1, 0, 1), ("hold", "fall"): (0, 1, 0)}


@pytest.mark.parametrize("kind, edge", list(PATTERNS))
@pytest.mark.parametrize("polarity", [0, 1])
def test_scan_enable_captures_the_selected_input(kind, edge, polarity):
    chosen = point(ENABLE, kind, edge, polarity)
    pattern, old, new = constrain.point_levels(chosen)
    assert pattern == PATTERNS[(kind, edge)]
    # D = polarity and SCD = its complement; SCE high at the clock edge selects SCD
    levels = {"D": polarity, "SCD": 1 - polarity}
    assert new == levels["SCD" if pattern[1] else "D"]
    # the settling capture, made at the other level of SCE, stores the other input
    assert old == levels["SCD" if pattern[0] else "D"] == 1 - new

    params, _, expected = constrain.timeline(stand_in(), chosen, 0.2 * NS, 0.3 * NS, 0.3 * NS)
    assert (params["h0"], params["h1"]) == (polarity, 1 - polarity)
    assert (expected.old, expected.new) == (old, new)
    assert "tz" not in params and "q0" not in params
    stored, _, _ = constrain.stored_timeline(stand_in(), chosen, 0.2 * NS, 0.3 * NS)
    assert (stored["h0"], stored["h1"]) == (polarity, 1 - polarity)


@pytest.mark.parametrize("arc, other", [(DATA, "SCD"), (SCAN, "D")])
@pytest.mark.parametrize("kind, edge", list(PATTERNS))
def test_the_other_data_input_holds_the_complement_of_the_capture(arc, other, kind, edge):
    chosen = point(arc, kind, edge)
    pattern, old, new = constrain.point_levels(chosen)
    assert (pattern, old, new) == constrain.levels(kind, edge)
    assert constrain.held(chosen, new) == {other: 1 - new}
    params, _, _ = constrain.timeline(stand_in(), chosen, 0.2 * NS, 0.3 * NS, 0.3 * NS)
    assert params["h0"] == 1 - new


def test_scan_deck_sets_the_held_pins_by_case():
    def deck_data(arc):
        return point(arc, "setup", "rise").deck(False)[3]

    data = deck_data(DATA)
    assert data["tied"] == {"SCE": "VGND"} and data["held"] == {"SCD": "h0"}
    assert deck_data(SCAN)["tied"] == {"SCE": "VPWR"}
    enable = deck_data(ENABLE)
    assert enable["tied"] == {} and enable["held"] == {"D": "h0", "SCD": "h1"}

    template = ENVIRONMENT.get_template(constrain.TEMPLATE)
    common = dict(cell="c", corner="k", models="m", section="tt", netlist="n", temp=25, vdd=1.8, subckt="s",
                  ports=["CLK", "D", "SCE", "SCD", "Q"], params={}, cases=[], **enable)
    for stored in (False, True):
        text = template.render(**{**common, "stored": stored})
        assert "VD D 0 {h0*vdd}" in text and "VSCD SCD 0 {h1*vdd}" in text
        assert "VSCE SCE 0 PWL(0 {d0*vdd}" in text


def test_table_points_search_scan_enable_at_both_polarities():
    points = constrain.table_points(stand_in())
    assert len(points) == 2 * (2 * 2 * 9) + 2 * 2 * 9 * 2
    assert {chosen.polarity for chosen in points if chosen.arc is ENABLE} == {0, 1}
    assert {chosen.polarity for chosen in points if chosen.arc is not ENABLE} == {None}
    assert len({chosen.key for chosen in points}) == len(points)
    assert point(ENABLE, "setup", "rise", 1).label == "SCE/setup_rising/rise_constraint[1,2] with D = 1"


def test_keys_of_scan_enable_name_the_polarity():
    constrain.check_keys(CELL, ["SCE/hold_rising/fall_constraint/2/0/1", "SCD/setup_rising/rise_constraint/0/0"])
    for key in ("SCE/hold_rising/fall_constraint/2/0", "SCD/setup_rising/rise_constraint/0/0/1",
                "SCE/recovery_rising/rise_constraint/0/0/0"):
        with pytest.raises(UsageError, match="unknown table point"):
            constrain.check_keys(CELL, [key])


# default arcs

def conditioned(when, values, index_2=(0.01, 0.5)):
    return {"related_pin": "CLK", "timing_type": "setup_rising", "when": when, "sdf_cond": when,
            "violation_delay_degrade_pct": 10.0, "index_1": [0.01, 0.5], "index_2": list(index_2),
            "rise_constraint": values, "fall_constraint": [[-value for value in row] for row in values]}


@pytest.mark.parametrize("order", [1, -1])
def test_default_arc_takes_the_largest_condition_at_each_point(order):
    first = conditioned("!SCE", [[0.1, 0.4], [0.3, 0.2]])
    second = conditioned("SCE", [[0.2, 0.3], [0.1, 0.5]])
    [default] = sheet.default_arcs([first, second][::order], "here")
    assert "when" not in default and "sdf_cond" not in default
    assert default["rise_constraint"] == [[0.2, 0.4], [0.3, 0.5]]
    assert default["fall_constraint"] == [[-0.1, -0.3], [-0.1, -0.2]]
    assert default["violation_delay_degrade_pct"] == 10.0 and default["index_2"] == [0.01, 0.5]


def test_default_arcs_only_for_conditions():
    plain = conditioned(None, [[0.1, 0.2], [0.3, 0.4]])
    del plain["when"], plain["sdf_cond"]
    assert sheet.default_arcs([plain], "here") == []
    with pytest.raises(RunError, match="beside its conditioned ones"):
        sheet.default_arcs([plain, conditioned("SCE", [[0.1, 0.2], [0.3, 0.4]])], "here")
    with pytest.raises(RunError, match="different grids"):
        sheet.default_arcs([conditioned("SCE", [[0.1, 0.2], [0.3, 0.4]]),
                            conditioned("!SCE", [[0.1, 0.2], [0.3, 0.4]], index_2=(0.01, 0.7))], "here")
    lacking = conditioned("!SCE", [[0.1, 0.2], [0.3, 0.4]])
    del lacking["fall_constraint"]
    with pytest.raises(RunError, match="different tables"):
        sheet.default_arcs([conditioned("SCE", [[0.1, 0.2], [0.3, 0.4]]), lacking], "here")


# a synthetic sdfxtp_1 model from a build folder

BASE = {("D", "setup_rising"): 0.1, ("D", "hold_rising"): -0.05, ("SCD", "setup_rising"): 0.12,
        ("SCD", "hold_rising"): -0.07, ("SCE", "setup_rising"): 0.2, ("SCE", "hold_rising"): -0.02}


def value(pin, timing_type, edge, i, j, polarity):
    # every entry differs, and the larger SCE polarity swaps between the tables
    shift = 0.0 if polarity is None else 0.03 * (polarity if edge == "rise" else 1 - polarity)
    return BASE[(pin, timing_type)] + (0.005 if edge == "fall" else 0.0) + 0.01 * i + 0.001 * j + shift


def constraint_rows():
    rows = []
    for (pin, timing_type) in BASE:
        for edge in ("rise", "fall"):
            for polarity in ((0, 1) if pin == "SCE" else (None,)):
                for i, related in enumerate(SLEWS):
                    for j, constrained in enumerate(SLEWS):
                        found = value(pin, timing_type, edge, i, j, polarity)
                        rows.append({
                            "pin": pin, "related_pin": "CLK", "timing_type": timing_type,
                            "table": f"{edge}_constraint", "related_slew_ns": related,
                            "constrained_slew_ns": constrained, "pass_fail_ns": f"{found - 0.01:.7f}",
                            "pushout_ns": f"{found:.7f}", "reference_delay_ns": "0.3", "transients_pass_fail": "9",
                            "transients_pushout": "8", "widenings_pass_fail": "0", "widenings_pushout": "0",
                            "polarity": "" if polarity is None else polarity})
    return rows


def write_results(root):
    results.write_rows(results.constrain_path(root, CORNER, CELL.name),
                       [f"cell {CELL.full_name} corner {CORNER} netlist extracted",
                        f"pushout: {criteria.RULES['pushout']}, f = 0.1", "load on the output: 0.0005 pF"],
                       constrain.COLUMNS, constraint_rows())
    delays = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "input_slew_ns": slew, "load_pf": load,
               "cell_rise": 0.3 + 0.01 * i + 0.001 * j, "cell_fall": 0.35 + 0.01 * i + 0.001 * j,
               "rise_transition": 0.05 + 0.01 * i + 0.001 * j, "fall_transition": 0.04 + 0.01 * i + 0.001 * j,
               "phase_ns": 2.4}
              for i, slew in enumerate((0.01, 0.7)) for j, load in enumerate((0.0005, 0.005, 0.05))]
    results.write_rows(results.delay_path(root, CORNER, CELL.name), ["synthetic delays"], delay.DELAY_COLUMNS, delays)
    capacitances = [{"pin": pin, "rise_capacitance_pf": 0.0017 + 0.0001 * number,
                     "fall_capacitance_pf": 0.0018 + 0.0001 * number}
                    for number, pin in enumerate(CELL.inputs)]
    results.write_rows(results.capacitance_path(root, CORNER, CELL.name), [], delay.CAPACITANCE_COLUMNS,
                       capacitances)
    widths = [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": table, "level": level,
               "output_edge": edge, "clock_level": "", "related_slew_ns": slew, "floor_ns": 0.017,
               "pass_fail_ns": 0.1 + 0.01 * i, "pushout_ns": 0.11 + 0.01 * i, "reference_delay_ns": 0.3,
               "transients_pass_fail": 10, "transients_pushout": 10}
              for level, table in pulse.TABLES.items() for edge in ("rise", "fall") for i, slew in enumerate(SLEWS)]
    results.write_rows(results.pulse_path(root, CORNER, CELL.name),
                       ["synthetic pulse widths", f"pushout: {criteria.RULES['pushout']}, f = 0.1", *pulse.RULES],
                       pulse.COLUMNS, widths)


def text(value):
    return str(value).strip('"')


def read_timings(group) -> list:
    found = []
    for timing in group.get_groups("timing"):
        tables = {table.group_name: [[float(entry) for entry in row] for row in table.get_array("values")]
                  for table in timing.groups}
        found.append({"related_pin": text(timing["related_pin"]), "timing_type": text(timing["timing_type"]),
                      "when": None if timing.get("when") is None else text(timing["when"]),
                      "sdf_cond": None if timing.get("sdf_cond") is None else text(timing["sdf_cond"]), **tables})
    return found


def test_conditions_and_default_arcs_read_back(tmp_path):
    root = tmp_path / "build"
    write_results(root)
    model = sheet.cell_model(open_kit(), CELL, root, CORNER, "pushout", "test")
    path = write_liberty(model, tmp_path / "cell.lib")
    [cell] = parse_liberty(path.read_text()).get_groups("cell")

    [state] = cell.get_groups("ff")
    assert text(state["next_state"]) == "(D&!SCE) | (SCD&SCE)"
    assert any("also written without one" in line for line in model["comment"])
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"CLK", "D", "SCD", "SCE", "Q"}
    assert all(float(pins[name]["capacitance"]) > 0 for name in CELL.inputs)

    for pin, when in (("D", "!SCE"), ("SCD", "SCE")):
        timings = read_timings(pins[pin])
        for timing_type in ("setup_rising", "hold_rising"):
            arcs = {timing["when"]: timing for timing in timings if timing["timing_type"] == timing_type}
            assert set(arcs) == {when, None}, (pin, timing_type)
            assert arcs[when]["sdf_cond"] == when and arcs[None]["sdf_cond"] is None
            assert arcs[None]["related_pin"] == "CLK"
            for edge in ("rise", "fall"):
                table = f"{edge}_constraint"
                expected = [[value(pin, timing_type, edge, i, j, None) for j in range(3)] for i in range(3)]
                assert arcs[when][table] == [pytest.approx(row) for row in expected]
                assert arcs[None][table] == arcs[when][table]

    timings = read_timings(pins["SCE"])
    assert len(timings) == 2 and all(timing["when"] is None and timing["sdf_cond"] is None for timing in timings)
    for timing in timings:
        for edge in ("rise", "fall"):
            expected = [[max(value("SCE", timing["timing_type"], edge, i, j, polarity) for polarity in (0, 1))
                         for j in range(3)] for i in range(3)]
            assert timing[f"{edge}_constraint"] == [pytest.approx(row) for row in expected]


def test_a_missing_scan_enable_polarity_is_refused(tmp_path):
    root = tmp_path / "build"
    write_results(root)
    path = results.constrain_path(root, CORNER, CELL.name)
    comments, rows = constrain.read_csv(path)
    kept = [row for row in rows if not (row["pin"] == "SCE" and row["polarity"] == "1"
                                        and row["timing_type"] == "hold_rising")]
    results.write_rows(path, comments, constrain.COLUMNS, kept)
    with pytest.raises(RunError, match="lacks the old output value 1"):
        sheet.cell_model(open_kit(), CELL, root, CORNER, "pushout", "test")


# recorded cases of the extracted sdfxtp_1

RECORDED = Path(__file__).parent / "cases" / "scan"
STEMS = ("sce_with_d_0", "sce_with_d_1", "d_when_not_sce", "scd_when_sce")


def recorded():
    return sorted(RECORDED.glob("*.json"))


def test_recorded_scan_cases_exist():
    assert {path.stem for path in recorded()} == {f"{stem}_{name}" for stem in STEMS for name in ("late", "early")}


@pytest.mark.parametrize("path", recorded(), ids=lambda path: path.stem)
def test_recorded_scan_case(path):
    record = json.loads(path.read_text())
    expected = criteria.Expectation(**record["expected"])
    values = {f"{name}_c0": value for name, value in record["values"].items()}
    seen = criteria.observation(values, "c0")
    assert criteria.judge(seen, expected, criteria.PUSHOUT) == record["verdict"], record["story"]

    # the levels and the expectation are those that point_levels gives the recorded point
    pin, timing_type, table, row, column, *polarity = record["point"].split("/")
    arc = next(arc for arc in CELL.constraints if arc.pin == pin)
    kind = next(kind for kind, name in arc.timing_types.items() if name == timing_type)
    chosen = constrain.Point(arc, kind, table.split("_")[0], int(row), int(column), 0.01 * NS, 0.01 * NS,
                             context=stand_in(), polarity=int(polarity[0]) if polarity else None)
    _, old, new = constrain.point_levels(chosen)
    assert (expected.old, expected.new) == (old, new)
    names = constrain.held_names(arc)
    assert {pin: record["levels"][name] for pin, name in names.items()} == constrain.held(chosen, new)

    # the late case takes the selected input and the early one keeps the old value
    final = round(seen.final / expected.vdd)
    assert final == (new if path.stem.endswith("late") else old)


def test_scan_enable_polarities_differ_at_the_recorded_point():
    # design review row 20: the faster polarity alone would write too small a setup
    searched = {stem: json.loads((RECORDED / f"{stem}_late.json").read_text())["searched_ps"]["pushout"]
                for stem in ("sce_with_d_0", "sce_with_d_1")}
    assert searched["sce_with_d_1"] - searched["sce_with_d_0"] > 50


def test_left_out_condition_takes_its_default_arc_along(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "FOLDER", tmp_path / "grids")
    grid.write(CELL.name, {"index_1": [], "index_2": []}, "test",
               [{"arc": "D/setup_rising when !SCE", "corner": CORNER, "netlist": "extracted",
                 "table": "D/setup_rising when !SCE/rise_constraint", "error_ps": 3.0, "bound_ps": 2.0}])
    root = tmp_path / "build"
    write_results(root)
    model = sheet.cell_model(open_kit(), CELL, root, CORNER, "pushout", "test")
    path = write_liberty(model, tmp_path / "cell.lib")
    [cell] = parse_liberty(path.read_text()).get_groups("cell")
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    kinds = [(timing["timing_type"], timing["when"]) for timing in read_timings(pins["D"])]
    assert sorted(kinds, key=str) == sorted([("hold_rising", "!SCE"), ("hold_rising", None)], key=str)
    assert any(line.startswith("left out: D/setup_rising when !SCE") for line in model["comment"])
    # SCD keeps both of its arcs
    assert len(read_timings(pins["SCD"])) == 4
