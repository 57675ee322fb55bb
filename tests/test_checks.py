import json
from pathlib import Path

import pytest

from covet import checks, constrain, grid, pulse, results
from covet.cells import lookup
from covet.checks import _clear_of_probes, _tabled, liberty_constraints
from covet.constrain import Point
from covet.errors import RunError
from covet.liberty import write_liberty

MODEL = Path(__file__).parent / "cases" / "liberty" / "dfxtp_small.json"
CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12
NS = 1e-9
CRITERION_LINE = "constraints from the pushout criterion, f = 0.1"


def header():
    ramps = [0.01, 0.1, 1.0]
    levels = [0.0, 0.5, 1.0]
    result = {
        "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
        "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": [1.0, "pf"], "slew_derate_from_library": 1.0, "default_max_transition": 1.5,
        "normalized_driver_waveform": {
            "template": "driver_waveform_template", "driver_waveform_name": "ramp",
            "index_1": ramps, "index_2": levels, "values": [[t * v / 0.6 for v in levels] for t in ramps],
        },
        "templates": {
            "vio_3_3_1": {"variable_1": "related_pin_transition", "variable_2": "constrained_pin_transition",
                          "index_1": [1, 2, 3], "index_2": [1, 2, 3]},
            "del_1_7_7": {"variable_1": "input_net_transition",
                          "variable_2": "total_output_net_capacitance",
                          "index_1": list(range(1, 8)), "index_2": list(range(1, 8))},
            "driver_waveform_template": {"variable_1": "input_net_transition",
                                         "variable_2": "normalized_voltage",
                                         "index_1": [1, 2], "index_2": [1, 2]},
        },
    }
    for kind, level in (("input", 50), ("output", 50), ("slew_lower", 20), ("slew_upper", 80)):
        for edge in ("rise", "fall"):
            result[f"{kind}_threshold_pct_{edge}"] = level
    return result


def model(comment):
    result = json.loads(MODEL.read_text())
    result["header"] = header()
    result["comment"] = comment
    return result


def constraint_timings(result):
    pin = next(p for p in result["cell"]["pins"] if p["name"] == "D")
    return {timing["timing_type"]: timing for timing in pin["timing"]}


# probes

def test_offset_on_probe_moves_outward():
    value = 123.4 * PS
    for sign in (+1, -1):
        offset = value + sign * 2 * PS
        moved, was_moved = _clear_of_probes(offset, [value - 5 * PS, offset], sign * checks.NUDGE)
        assert was_moved
        assert moved == pytest.approx(offset + sign * 0.1 * PS, abs=1e-18)


def test_offset_near_probe_stays():
    offset = 50 * PS
    assert _clear_of_probes(offset, [offset + 0.05 * PS, offset - 0.05 * PS], checks.NUDGE) == (offset, False)


def test_offset_moves_past_two_probes():
    offset = -7 * PS
    probes = [offset, offset - checks.NUDGE]
    moved, was_moved = _clear_of_probes(offset, probes, -checks.NUDGE)
    assert was_moved
    assert moved == pytest.approx(offset - 0.2 * PS, abs=1e-18)


# constraint tables read back from a written liberty

def test_liberty_round_trip(tmp_path):
    written = model(["synthetic tables", CRITERION_LINE])
    path = write_liberty(written, tmp_path / "small.lib")
    criterion, tables = liberty_constraints(path, CELL)

    assert criterion == "pushout"
    expected = {}
    for timing_type, timing in constraint_timings(written).items():
        for table in ("rise_constraint", "fall_constraint"):
            expected[("D", "CLK", timing_type, table, None)] = (timing["index_1"], timing["index_2"], timing[table])
    assert set(tables) == set(expected)
    for key, (index_1, index_2, values) in expected.items():
        assert tables[key][0] == pytest.approx(index_1)
        assert tables[key][1] == pytest.approx(index_2)
        assert tables[key][2] == [pytest.approx(row) for row in values]


def test_missing_liberty(tmp_path):
    with pytest.raises(RunError, match="missing"):
        liberty_constraints(tmp_path / "absent.lib", CELL)


def test_liberty_without_criterion(tmp_path):
    path = write_liberty(model(["synthetic tables"]), tmp_path / "small.lib")
    with pytest.raises(RunError, match="criterion"):
        liberty_constraints(path, CELL)


def test_garbled_liberty(tmp_path):
    path = write_liberty(model([CRITERION_LINE]), tmp_path / "small.lib")
    text = path.read_text()
    path.write_text(text[:len(text) // 2].replace("{", "(", 3))
    with pytest.raises(RunError, match="parse"):
        liberty_constraints(path, CELL)


def test_liberty_without_cell(tmp_path):
    path = write_liberty(model([CRITERION_LINE]), tmp_path / "small.lib")
    with pytest.raises(RunError, match="dfxtp_2"):
        liberty_constraints(path, "sky130_fd_sc_hd__dfxtp_2")


# tabled value of one point

SLEWS = [0.01, 0.5, 1.5]
SETUP_RISE = [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23], [0.31, 0.32, 0.33]]
TABLES = {("D", "CLK", "setup_rising", "rise_constraint", None): (SLEWS, SLEWS, SETUP_RISE)}


def point(kind, edge, related, constrained):
    return Point(lookup("dfxtp_1").constraints[0], kind, edge, 0, 0, related * NS, constrained * NS)


def test_tabled_row_is_related_slew():
    assert _tabled(TABLES, point("setup", "rise", 0.01, 1.5), "small.lib") == pytest.approx(0.13 * NS)
    assert _tabled(TABLES, point("setup", "rise", 1.5, 0.01), "small.lib") == pytest.approx(0.31 * NS)
    assert _tabled(TABLES, point("setup", "rise", 0.5, 0.5), "small.lib") == pytest.approx(0.22 * NS)


def test_tabled_off_grid():
    with pytest.raises(RunError):
        _tabled(TABLES, point("setup", "rise", 0.3, 0.5), "small.lib")
    with pytest.raises(RunError):
        _tabled(TABLES, point("setup", "rise", 0.5, 1.0), "small.lib")


def test_tabled_missing_timing_type():
    with pytest.raises(RunError):
        _tabled(TABLES, point("hold", "rise", 0.5, 0.5), "small.lib")
    with pytest.raises(RunError):
        _tabled(TABLES, point("setup", "fall", 0.5, 0.5), "small.lib")


def test_check_bounds():
    assert checks.REFERENCE_TOLERANCE == 0.01
    assert checks.DIRECT_OFFSET == 2 * PS


# pulse widths simulated again

class PulseContext:
    cell = lookup("dfxtp_1")
    grids = {"constraint": {"index_1": SLEWS, "index_2": SLEWS}, "delay": {"index_1": SLEWS, "index_2": [0.0005]}}
    vdd = 1.8

    def __init__(self, build):
        self.build = build
        self.corner = type("Corner", (), {"name": "tt_025C_1v80"})()

    def full_ramp(self, slew):
        return slew / 0.6


# the relaxed capture of every pulse point settles 0.1 ns after the clock
RELAXED_DELAY = 0.1e-9


def selected(context, keys=None):
    every, points = checks.pulse_selection(context, 0.1, "here", keys)
    for point in points:
        point.reference = RELAXED_DELAY
    return every, points


def pulse_rows(high_rise, high_fall, low_rise=0.09, low_fall=0.12):
    rows = []
    for level, table in pulse.TABLES.items():
        for edge in ("rise", "fall"):
            for row, slew in enumerate(SLEWS):
                if row == 0:
                    value = {("high", "rise"): high_rise, ("high", "fall"): high_fall,
                             ("low", "rise"): low_rise, ("low", "fall"): low_fall}[(level, edge)]
                else:
                    value = float(f"{slew / 0.6 + 0.0005:.7g}")
                rows.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": table,
                             "level": level, "output_edge": edge, "clock_level": "", "related_slew_ns": slew,
                             "floor_ns": slew / 0.6 + 0.0005, "pass_fail_ns": value - 0.004, "pushout_ns": value,
                             "reference_delay_ns": 0.3, "transients_pass_fail": 9, "transients_pushout": 9})
    return rows


def pulse_plan(tmp_path, rows, f="0.1", keys=None):
    context = PulseContext(tmp_path)
    results.write_rows(pulse.results_path(context), [f"pushout: delay within (1 + f) D0, f = {f}"],
                       pulse.COLUMNS, rows)
    tables = {}
    for level, table in pulse.TABLES.items():
        values = [max(row["pushout_ns"] for row in rows if row["level"] == level and row["related_slew_ns"] == slew)
                  for slew in SLEWS]
        tables[("CLK", "CLK", "min_pulse_width", table, None)] = (SLEWS, None, [values])
    return checks.pulse_cases(context, tables, "pushout", "here", *selected(context, keys)), tables


def items(plan, row, level):
    return [(chosen.edge, criterion, source, round(width / PS, 3), must)
            for chosen, criterion, source, value, width, must, _ in plan if chosen.row == row and chosen.level == level]


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_pulse_cases_fail_short_of_the_larger_capture(tmp_path, larger):
    high = (0.0966, 0.0526) if larger == "rise" else (0.0526, 0.0966)
    plan, _ = pulse_plan(tmp_path, pulse_rows(*high))
    found = items(plan, 0, "high")
    liberty = [item for item in found if item[2] == "liberty"]
    assert sorted(liberty) == sorted([("rise", "pushout", "liberty", 96.6, True),
                                      ("fall", "pushout", "liberty", 96.6, True),
                                      (larger, "pushout", "liberty", 94.6, False)])
    results_items = [item for item in found if item[2] == "results"]
    for edge, value in zip(("rise", "fall"), high):
        ps = round(value * 1e3, 3)
        assert (edge, "pushout", "results", ps, True) in results_items
        assert (edge, "pushout", "results", round(ps - 2, 3), False) in results_items
        assert (edge, "pass-fail", "results", round(ps - 4, 3), True) in results_items
        assert (edge, "pass-fail", "results", round(ps - 6, 3), False) in results_items


def test_pulse_cases_at_the_floor(tmp_path):
    plan, _ = pulse_plan(tmp_path, pulse_rows(0.0966, 0.0526))
    floor = 0.5e-9 / 0.6 + 0.5e-12
    widths = [(width, must, source) for chosen, criterion, source, value, width, must, _ in plan
              if chosen.row == 1 and criterion == "pushout"]
    # the printed floor is read as the floor, and nothing is run below it
    assert {width for width, must, source in widths} == {floor}
    assert all(must for width, must, source in widths)


def test_pulse_cases_just_past_the_floor(tmp_path):
    floor_ns = 0.01 / 0.6 + 0.0005
    above = pulse_rows(floor_ns + 0.00201, floor_ns)
    plan, _ = pulse_plan(tmp_path, above)
    assert ("rise", "pushout", "liberty", round((floor_ns + 0.00001) * 1e3, 3), False) in items(plan, 0, "high")
    below = pulse_rows(floor_ns + 0.00199, floor_ns)
    plan, _ = pulse_plan(tmp_path, below)
    assert not [item for item in items(plan, 0, "high") if item[1] == "pushout" and not item[4]]


def test_pulse_cases_refuse_bad_inputs(tmp_path):
    with pytest.raises(RunError, match="another f"):
        pulse_plan(tmp_path, pulse_rows(0.0966, 0.0526), f="0.2")
    with pytest.raises(RunError, match="no pulse width"):
        pulse_plan(tmp_path, pulse_rows(0.0966, 0.0526), keys=["CLK/min_pulse_width/rise_constraint/7/rise"])
    plan, tables = pulse_plan(tmp_path, pulse_rows(0.0966, 0.0526), keys=["CLK/min_pulse_width/rise_constraint/0/rise"])
    assert {chosen.key for chosen, *_ in plan} == {"CLK/min_pulse_width/rise_constraint/0/rise"}
    context = PulseContext(tmp_path)
    del tables[("CLK", "CLK", "min_pulse_width", "fall_constraint", None)]
    with pytest.raises(RunError, match="no CLK CLK min_pulse_width fall_constraint"):
        checks.pulse_cases(context, tables, "pushout", "here", *selected(context))
    pulse.results_path(context).unlink()
    with pytest.raises(RunError, match="missing results"):
        selected(context)


def test_liberty_reads_pulse_width_tables(tmp_path):
    written = model([CRITERION_LINE])
    clock = next(p for p in written["cell"]["pins"] if p["name"] == "CLK")
    clock["timing"] = [{"related_pin": "CLK", "timing_type": "min_pulse_width", "index_1": SLEWS,
                        "rise_constraint": [0.1, 0.8, 2.5], "fall_constraint": [0.2, 0.9, 2.6]}]
    written["header"]["templates"]["constraint_3_0_1"] = {"variable_1": "related_pin_transition",
                                                          "index_1": [1, 2, 3]}
    path = write_liberty(written, tmp_path / "small.lib")
    _, tables = liberty_constraints(path, CELL)
    assert tables[("CLK", "CLK", "min_pulse_width", "fall_constraint", None)] == (
        pytest.approx(SLEWS), None, [pytest.approx([0.2, 0.9, 2.6])])


# reference check: D0 against the output-arc deck

DECK_D0 = {"rise": 0.42 * NS, "fall": 0.47 * NS}
DELAY_GRID = {"index_1": [0.01, 0.05, 1.5], "index_2": [0.0005, 0.01, 0.5]}


class ReferenceContext:
    header = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "output_threshold_pct_rise": 50, "input_threshold_pct_rise": 50, "slew_derate_from_library": 1.0}
    grids = {"constraint": {"index_1": SLEWS, "index_2": SLEWS}, "delay": DELAY_GRID}
    vdd = 1.8
    pool = type("Pool", (), {"jobs": 2})()

    def __init__(self, build, cell):
        self.build = build
        self.cell = lookup(cell)
        self.corner = type("Corner", (), {"name": "tt_025C_1v80"})()
        self.netlist_kind = "extracted"
        self.held = []

    def full_ramp(self, slew):
        return slew / 0.6

    def run(self, template, kind, cases, required, may_fail, count=None, **data):
        self.held.append(data["tied"])
        [case] = cases
        rise = case["rise_reference"] + DECK_D0["rise"]
        fall = case["fall_reference"] + DECK_D0["fall"]
        return {"vpre1_c0": 0.0, "vpre2_c0": 1.8, "vend_c0": 0.0,
                "rmid_c0": rise, "rlow_c0": rise - 0.05 * NS, "rhigh_c0": rise + 0.05 * NS,
                "fmid_c0": fall, "fhigh_c0": fall - 0.04 * NS, "flow_c0": fall + 0.04 * NS}


def reference_row(pin, timing_type, edge, d0):
    return {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "table": f"{edge}_constraint",
            "related_slew_ns": 0.01, "constrained_slew_ns": 0.01, "pass_fail_ns": 0.05, "pushout_ns": 0.07,
            "reference_delay_ns": f"{d0 / NS:.9f}", "transients_pass_fail": 9, "transients_pushout": 9,
            "widenings_pass_fail": 0, "widenings_pushout": 0, "history": "pulse", "set_by_pass_fail": "pulse",
            "set_by_pushout": "pulse"}


def reference_report(tmp_path, cell, rows):
    context = ReferenceContext(tmp_path, cell)
    results.write_rows(results.constrain_path(tmp_path, context.corner.name, context.cell.name),
                       ["pushout: delay within (1 + f) D0, f = 0.1"], constrain.COLUMNS, rows)
    return checks.reference(context), context


def test_reference_of_dfxtp_1(tmp_path):
    rows = [reference_row("D", "setup_rising", edge, DECK_D0[edge]) for edge in ("rise", "fall")]
    report, context = reference_report(tmp_path, "dfxtp_1", rows)
    assert report["failed"] == 0
    assert [item["d0_ps"] for item in report["items"]] == pytest.approx([420, 470])
    assert context.held == [{}]


def test_reference_takes_hold_where_setup_is_left_out(tmp_path):
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test",
               [{"arc": "D/setup_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
                 "table": "D/setup_rising/rise_constraint", "error_ps": 3.0, "bound_ps": 2.0}])
    # a hold rise_constraint keeps Q at 1 against D rising, so its relaxed capture moves Q down
    rows = [reference_row("D", "hold_rising", "fall", DECK_D0["rise"]),
            reference_row("D", "hold_rising", "rise", DECK_D0["fall"])]
    report, _ = reference_report(tmp_path, "dfxtp_1", rows)
    assert report["failed"] == 0
    assert {item["edge"]: item["d0_ps"] for item in report["items"]} == pytest.approx({"rise": 420, "fall": 470})
    # with setup kept, the hold rows do not stand in
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test")
    grid.path("dfxtp_1").write_text('{"index_1": [], "index_2": [], "left_out": []}')
    with pytest.raises(RunError, match="lack the D setup points"):
        reference_report(tmp_path, "dfxtp_1", rows)


def pulse_row(level, output_edge, slew, d0):
    return {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
            "table": "rise_constraint" if level == "high" else "fall_constraint", "level": level,
            "output_edge": output_edge, "clock_level": "", "related_slew_ns": slew, "floor_ns": 0.0172, "pass_fail_ns": 0.15,
            "pushout_ns": 0.17, "reference_delay_ns": f"{d0 / NS:.9f}", "transients_pass_fail": 9,
            "transients_pushout": 9}


def test_reference_takes_the_pulse_widths_where_both_arcs_are_left_out(tmp_path):
    grid.write("dfxtp_1", {"index_1": [], "index_2": []}, "test",
               [{"arc": f"D/{kind}_rising", "corner": "tt_025C_1v80", "netlist": "extracted",
                 "table": f"D/{kind}_rising/rise_constraint", "error_ps": 3.0, "bound_ps": 2.0}
                for kind in ("setup", "hold")])
    context = ReferenceContext(tmp_path, "dfxtp_1")
    rows = [pulse_row("high", "rise", 0.01, DECK_D0["rise"]), pulse_row("high", "fall", 0.01, DECK_D0["fall"]),
            pulse_row("high", "rise", 0.5, 2 * DECK_D0["rise"]), pulse_row("low", "fall", 0.5, 2 * DECK_D0["fall"])]
    results.write_rows(results.pulse_path(tmp_path, context.corner.name, "dfxtp_1"),
                       ["pushout: delay within (1 + f) D0, f = 0.1"], pulse.COLUMNS, rows)
    report, _ = reference_report(tmp_path, "dfxtp_1", [])
    assert report["failed"] == 0 and report["d0_from"] == "the clock's pulse widths"
    assert {item["edge"]: item["d0_ps"] for item in report["items"]} == pytest.approx({"rise": 420, "fall": 470})
    # without the fall capture at the smallest slew the check cannot run
    results.write_rows(results.pulse_path(tmp_path, context.corner.name, "dfxtp_1"),
                       ["pushout: delay within (1 + f) D0, f = 0.1"], pulse.COLUMNS, rows[:1])
    with pytest.raises(RunError, match="pulse width results lack the CLK pulse points"):
        reference_report(tmp_path, "dfxtp_1", [])


def test_reference_of_dfrtp_4_skips_recovery(tmp_path):
    # the recovery point comes last and its D0 is far off, so picking it would fail the rise item
    rows = [reference_row("D", "setup_rising", edge, DECK_D0[edge]) for edge in ("rise", "fall")]
    rows.append(reference_row("RESET_B", "recovery_rising", "rise", 0.9 * NS))
    report, context = reference_report(tmp_path, "dfrtp_4", rows)
    assert report["failed"] == 0
    assert [item["d0_ps"] for item in report["items"]] == pytest.approx([420, 470])
    assert context.held == [{"RESET_B": "VPWR"}]


@pytest.mark.parametrize("share, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_reference_tolerance(tmp_path, share, ok):
    rows = [reference_row("D", "setup_rising", "rise", DECK_D0["rise"] * share),
            reference_row("D", "setup_rising", "fall", DECK_D0["fall"])]
    report, _ = reference_report(tmp_path, "dfrtp_4", rows)
    assert report["items"][0]["ok"] is ok
    assert report["items"][1]["ok"]
    assert report["failed"] == (0 if ok else 1)


def test_reference_needs_both_data_setup_points(tmp_path):
    rows = [reference_row("D", "setup_rising", "rise", DECK_D0["rise"]),
            reference_row("RESET_B", "recovery_rising", "rise", DECK_D0["fall"])]
    with pytest.raises(RunError, match="D setup points"):
        reference_report(tmp_path, "dfrtp_4", rows)
