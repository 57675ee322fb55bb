import dataclasses
import json
import types
from pathlib import Path

import pytest

from covet import delay, results, sheet
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.errors import RunError
from covet.kit import Subset
from covet.netlist import Netlist

NS = 1e-9
VDD = 1.8
DELAY_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.3, 0.7, 1.5]
DELAY_LOADS = [0.0005, 0.001, 0.003, 0.01, 0.03, 0.1, 0.2]


def stand_in():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "output_threshold_pct_rise": 50, "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]},
               "delay": {"index_1": DELAY_SLEWS, "index_2": DELAY_LOADS}},
        vdd=VDD, netlist_kind="extracted",
        cell=lookup("dfxtp_1"),
    )
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


# settling

def settle_values(pre_one=0.0, pre_two=VDD, end=0.0):
    return {"vpre1_c0": pre_one, "vpre2_c0": pre_two, "vend_c0": end}


def test_settled_at_limit():
    assert delay._settled(settle_values(), "c0", VDD)
    assert delay._settled(settle_values(pre_one=0.01 * VDD), "c0", VDD)
    assert delay._settled(settle_values(pre_two=0.99 * VDD), "c0", VDD)
    assert delay._settled(settle_values(end=0.01 * VDD), "c0", VDD)


@pytest.mark.parametrize("values", [
    settle_values(pre_one=0.01 * VDD + 1e-6),
    settle_values(pre_two=0.99 * VDD - 1e-6),
    settle_values(end=0.01 * VDD + 1e-6),
])
def test_settled_past_limit(values):
    assert not delay._settled(values, "c0", VDD)


# table entry from crossings

CASE = {"rise_reference": 10.0 * NS, "fall_reference": 20.0 * NS}
CROSSINGS = {"rmid_c0": 10.31 * NS, "rlow_c0": 10.27 * NS, "rhigh_c0": 10.36 * NS,
             "fmid_c0": 20.42 * NS, "fhigh_c0": 20.39 * NS, "flow_c0": 20.46 * NS}


def test_entry_by_hand():
    entry = delay._entry(CROSSINGS, CASE, "c0")
    assert entry["cell_rise"] == pytest.approx(0.31 * NS)
    assert entry["cell_fall"] == pytest.approx(0.42 * NS)
    assert entry["rise_transition"] == pytest.approx(0.09 * NS)
    assert entry["fall_transition"] == pytest.approx(0.07 * NS)


@pytest.mark.parametrize("missing", sorted(CROSSINGS))
def test_entry_missing_crossing(missing):
    values = {key: value for key, value in CROSSINGS.items() if key != missing}
    with pytest.raises(RunError, match=missing.split("_")[0]):
        delay._entry(values, CASE, "c0")


# case timeline

def increasing(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("slew", [0.01, 0.3, 1.5])
@pytest.mark.parametrize("load", [0.0005, 0.2])
@pytest.mark.parametrize("scale", [0.1 * NS, 0.3 * NS, 2.0 * NS])
def test_case_timeline(slew, load, scale):
    context = stand_in()
    phase = 4 * scale + 4 * context.full_ramp(slew * NS)
    case = delay.delay_case(context, "c0", slew * NS, load * 1e-12, phase, scale)
    p = {name: float(value) for name, value in case["params"].items()}
    rc, rf = p["rc"], p["rf"]

    related = [0, p["e0"], p["e0"] + rc, p["f0"], p["f0"] + rc, p["e1"], p["e1"] + rc,
               p["f1"], p["f1"] + rc, p["e2"], p["e2"] + rc]
    data = [0, p["u1"], p["u1"] + rf, p["u2"], p["u2"] + rf]
    assert increasing(related), related
    assert increasing(data), data

    # data moves halfway through the low phase before each measured capture
    assert p["u1"] == pytest.approx((p["f0"] + rc + p["e1"]) / 2, rel=1e-5)
    assert p["u2"] == pytest.approx((p["f1"] + rc + p["e2"]) / 2, rel=1e-5)

    assert rc == pytest.approx(context.full_ramp(slew * NS), rel=1e-5)
    assert p["cload"] == pytest.approx(load * 1e-12, rel=1e-5)
    assert case["rise_reference"] == pytest.approx(p["e1"] + rc / 2, rel=1e-5)
    assert case["fall_reference"] == pytest.approx(p["e2"] + rc / 2, rel=1e-5)
    assert float(case["end"]) > p["e2"] + rc
    assert float(case["end"]) < float(case["stop"])


# levels of the inputs a deck does not drive

def test_held_levels_of_dfrtp_4():
    cell = lookup("dfrtp_4")
    assert delay.held(cell, ("CLK",)) == {"D": "VGND", "RESET_B": "VPWR"}
    assert delay.held(cell, ("RESET_B",)) == {"CLK": "VGND", "D": "VGND"}
    assert delay.held(cell, ("CLK", "D"), {"RESET_B": 1}) == {"RESET_B": "VPWR"}
    assert delay.held(lookup("dfxtp_1"), ("D",)) == {"CLK": "VGND"}


@pytest.mark.parametrize("idle, side, rail", [(1, 0, "VGND"), (0, 1, "VPWR")])
def test_held_side_level_wins_over_idle(idle, side, rail):
    cell = dataclasses.replace(lookup("dfrtp_4"), idle={"RESET_B": idle, "D": side})
    assert delay.held(cell, ("CLK",), {"RESET_B": side}) == {"RESET_B": rail, "D": "VPWR" if side else "VGND"}


@pytest.mark.parametrize("level", [2, 0.5, "1", None])
def test_held_refuses_a_level_other_than_0_or_1(level):
    cell = dataclasses.replace(lookup("dfrtp_4"), idle={"RESET_B": level})
    with pytest.raises(RunError, match="RESET_B"):
        delay.held(cell, ("CLK", "D"))


# rendered decks

HEADER = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
          "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
          "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
          "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "slew_derate_from_library": 1.0}
CLEAR_DELAY = 0.25 * NS
CAPTURE_DELAY = {"cell_rise": 0.4 * NS, "cell_fall": 0.45 * NS}


def answer(case):
    """Crossings of a cell that settles in time, at fixed delays and transitions."""
    name = case["name"]
    if "rise_reference" in case:
        rise = case["rise_reference"] + CAPTURE_DELAY["cell_rise"]
        fall = case["fall_reference"] + CAPTURE_DELAY["cell_fall"]
        return {f"vpre1_{name}": 0.0, f"vpre2_{name}": VDD, f"vend_{name}": 0.0,
                f"rmid_{name}": rise, f"rlow_{name}": rise - 0.05 * NS, f"rhigh_{name}": rise + 0.05 * NS,
                f"fmid_{name}": fall, f"fhigh_{name}": fall - 0.04 * NS, f"flow_{name}": fall + 0.04 * NS}
    fall = case["fall_reference"] + CLEAR_DELAY
    return {f"vpre_{name}": VDD, f"vend_{name}": 0.0, f"tin_{name}": case["fall_reference"],
            f"fmid_{name}": fall, f"fhigh_{name}": fall - 0.03 * NS, f"flow_{name}": fall + 0.03 * NS}


def recording(cell):
    """A context whose runs render their decks and answer from fixed crossings."""
    ports = ("VGND", "VPWR", "VPB", "VNB", *cell.inputs, *cell.outputs)
    context = Context(
        kit=types.SimpleNamespace(models=Path("/kit/sky130.lib.spice")), cell=cell, corner=Corner("tt", 1.8, 25),
        build=Path("/build"), netlist_kind="extracted", netlist=Netlist(Path("/build/cell.sp"), cell.full_name, ports),
        header=HEADER, grids={"delay": {"index_1": DELAY_SLEWS, "index_2": DELAY_LOADS}}, pool=None,
        subset=Subset(Path("/build/kit/models/cell.lib.spice"), Path("/build/kit/models/cell.fet.spice"), (),
                      ("tt",)),
    )
    context.pool = types.SimpleNamespace(jobs=2)
    context.decks_seen = []

    def run(template, kind, cases, required, may_fail, count=None, **data):
        context.decks_seen.append(context.render(template, kind, cases=cases, params=cases[0]["params"], **data))
        values = {}
        for case in cases:
            values.update(answer(case))
        return values

    context.run = run
    return context


def sources(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}


def test_capture_deck_holds_reset_high():
    context = recording(lookup("dfrtp_4"))
    arc = context.cell.delays[0]
    delay._run(context, arc, [delay.delay_case(context, "c0", 0.01 * NS, 0.0005e-12, 2 * NS, 0.5 * NS)])
    lines = sources(context.decks_seen[0])
    assert lines["VRESET_B"] == "VRESET_B RESET_B VPWR 0"
    assert "PWL" in lines["VCLK"] and "PWL" in lines["VD"]
    assert context.decks_seen[0].splitlines()[0] == "* covet delay sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80"


def test_capture_deck_of_dfxtp_1_holds_nothing():
    context = recording(lookup("dfxtp_1"))
    delay._run(context, context.cell.delays[0],
               [delay.delay_case(context, "c0", 0.01 * NS, 0.0005e-12, 2 * NS, 0.5 * NS)])
    assert set(sources(context.decks_seen[0])) == {"VVPWR", "VVGND", "VVPB", "VVNB", "VCLK", "VD"}
    assert "side level" not in context.decks_seen[0]


def capacitance_recorder(context):
    def run(template, kind, cases, required, may_fail, count=None, **data):
        context.decks_seen.append(context.render(template, kind, cases=cases, params=cases[0]["params"], **data))
        name = cases[0]["name"]
        return {f"qrise_{name}": -2e-15 * VDD, f"qfall_{name}": 2e-15 * VDD, f"vtop_{name}": VDD}
    return run


@pytest.mark.parametrize("pin, held", [
    ("CLK", {"VD": "VD D VGND 0", "VRESET_B": "VRESET_B RESET_B VPWR 0"}),
    ("D", {"VCLK": "VCLK CLK VGND 0", "VRESET_B": "VRESET_B RESET_B VPWR 0"}),
    ("RESET_B", {"VCLK": "VCLK CLK VGND 0", "VD": "VD D VGND 0"}),
])
def test_capacitance_deck_holds_idle_levels(pin, held):
    context = recording(lookup("dfrtp_4"))
    context.run = capacitance_recorder(context)
    delay.capacitance(context, 0.5 * NS)
    [lines] = [sources(text) for text in context.decks_seen if f"VIN {pin} 0 PWL" in text]
    assert {name: line for name, line in lines.items() if name in held} == held
    assert set(lines) == {"VVPWR", "VVGND", "VVPB", "VVNB", "VIN", *held}


def test_capacitance_step_is_the_finer_of_scale_and_ramp():
    ramp = 0.05 * NS / 0.6
    assert delay.capacitance_step(6.82 * NS, ramp) == pytest.approx(ramp / 100)
    assert delay.capacitance_step(0.05 * NS, ramp) == pytest.approx(0.05 * NS / 100)
    assert delay.capacitance_step(ramp, ramp) == pytest.approx(ramp / 100)


def test_capacitance_deck_step_resolves_the_ramp():
    context = recording(lookup("dfxtp_1"))
    context.run = capacitance_recorder(context)
    delay.capacitance(context, 6.82 * NS)
    ramp = context.full_ramp(delay.CAPACITANCE_SLEW)
    for text in context.decks_seen:
        [step] = [float(line.split()[1]) for line in text.splitlines() if line.startswith("tran ")]
        assert step == pytest.approx(ramp / 100, rel=1e-5)


# clear deck

def test_clear_case_timeline():
    context = recording(lookup("dfrtp_4"))
    for slew in DELAY_SLEWS:
        for scale in (0.1 * NS, 0.3 * NS, 2.0 * NS):
            phase = 4 * scale + 4 * context.full_ramp(slew * NS)
            case = delay.clear_case(context, "c0", slew * NS, 0.2e-12, phase, scale)
            p = {name: float(value) for name, value in case["params"].items()}

            # the capture's rising clock edge and its return both end before the clear starts
            clock = [0, p["e0"], p["e0"] + p["rf"], p["f0"], p["f0"] + p["rf"]]
            assert increasing(clock + [p["e1"], p["e1"] + p["rc"]])
            assert p["f0"] - (p["e0"] + p["rf"]) == pytest.approx(phase, rel=1e-5)
            assert p["e1"] - (p["f0"] + p["rf"]) == pytest.approx(phase, rel=1e-5)

            assert p["rc"] == pytest.approx(context.full_ramp(slew * NS), rel=1e-5)
            assert p["rf"] == pytest.approx(context.full_ramp(DELAY_SLEWS[0] * NS), rel=1e-5)
            assert p["cload"] == pytest.approx(0.2e-12, rel=1e-5)

            # the window opens as the clear starts and closes a phase after its ramp
            assert float(case["first"]) == pytest.approx(p["e1"], rel=1e-5)
            assert float(case["end"]) == pytest.approx(p["e1"] + p["rc"] + phase, rel=1e-5)
            assert float(case["end"]) < float(case["stop"])
            assert case["fall_reference"] == pytest.approx(p["e1"] + p["rc"] / 2, rel=1e-9)


def test_clear_deck_rendered():
    context = recording(lookup("dfrtp_4"))
    arc = context.cell.delays[1]
    case = delay.clear_case(context, "c0", 0.1 * NS, 0.01e-12, 2 * NS, 0.5 * NS)
    delay._run(context, arc, [case])
    text = context.decks_seen[0]
    lines = sources(text)
    assert text.splitlines()[0] == "* covet clear sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80"
    assert lines["VCLK"] == "VCLK CLK 0 PWL(0 0 {e0} 0 {e0+rf} {vdd} {f0} {vdd} {f0+rf} 0)"
    assert lines["VD"] == "VD D VPWR 0"
    assert lines["VRESET_B"] == "VRESET_B RESET_B 0 PWL(0 {vdd} {e1} {vdd} {e1+rc} 0)"
    assert "CLOAD Q 0 {cload}" in text
    first = case["first"]
    for line in (f"meas tran vpre_c0 find v(Q) at={first}",
                 f"meas tran vend_c0 find v(Q) at={case['end']}",
                 f"meas tran tin_c0 when v(RESET_B)=0.9 fall=1 td={first}",
                 f"meas tran fmid_c0 when v(Q)=0.9 fall=1 td={first}",
                 f"meas tran fhigh_c0 when v(Q)=1.44 fall=1 td={first}",
                 f"meas tran flow_c0 when v(Q)=0.36 fall=1 td={first}"):
        assert line in text, line


def clear_values(pre=VDD, end=0.0):
    return {"vpre_c0": pre, "vend_c0": end}


def test_clear_settled_at_limit():
    assert delay._clear_settled(clear_values(pre=0.99 * VDD), "c0", VDD)
    assert delay._clear_settled(clear_values(end=0.01 * VDD), "c0", VDD)


@pytest.mark.parametrize("values", [clear_values(pre=0.99 * VDD - 1e-6), clear_values(end=0.01 * VDD + 1e-6)])
def test_clear_settled_past_limit(values):
    assert not delay._clear_settled(values, "c0", VDD)


CLEAR_CROSSINGS = {"tin_c0": 30.05 * NS, "fmid_c0": 30.32 * NS, "fhigh_c0": 30.29 * NS, "flow_c0": 30.37 * NS}


def test_clear_entry_by_hand():
    entry = delay._clear_entry(CLEAR_CROSSINGS, {}, "c0")
    assert set(entry) == {"cell_fall", "fall_transition"}
    assert entry["cell_fall"] == pytest.approx(0.27 * NS)
    assert entry["fall_transition"] == pytest.approx(0.08 * NS)


@pytest.mark.parametrize("missing", ["fmid_c0", "fhigh_c0", "flow_c0"])
def test_clear_entry_missing_crossing(missing):
    values = {key: value for key, value in CLEAR_CROSSINGS.items() if key != missing}
    with pytest.raises(RunError, match=missing.split("_")[0]):
        delay._clear_entry(values, {}, "c0")


def test_bench_of_each_arc():
    capture, clear = lookup("dfrtp_4").delays
    assert delay.bench(capture) is delay.CAPTURE
    assert delay.bench(clear) is delay.CLEAR
    with pytest.raises(RunError, match="preset"):
        delay.bench(dataclasses.replace(clear, timing_type="preset"))


# rows of a whole characterisation

def test_rows_carry_only_the_tables_of_each_arc(tmp_path):
    context = recording(lookup("dfrtp_4"))
    rows, scale = delay.characterise(context)
    assert scale == pytest.approx(CAPTURE_DELAY["cell_fall"])
    capture = [row for row in rows if row["timing_type"] == "rising_edge"]
    clear = [row for row in rows if row["timing_type"] == "clear"]
    assert len(capture) == len(clear) == 49
    assert all(set(delay.TABLES) <= set(row) for row in capture)
    assert all(row["related_pin"] == "RESET_B" and "cell_rise" not in row and "rise_transition" not in row
               for row in clear)
    assert {round(row["cell_fall"], 9) for row in clear} == {round(CLEAR_DELAY / NS, 9)}
    assert {round(row["fall_transition"], 9) for row in clear} == {0.06}

    # the written file leaves the absent tables empty, and sheet reads back what each arc names
    path = results.write_rows(tmp_path / "delay.csv", ["test"], delay.DELAY_COLUMNS, rows)
    _, written = results.read_rows(path, delay.DELAY_COLUMNS)
    assert {row["cell_rise"] for row in written if row["timing_type"] == "clear"} == {""}
    groups = sheet.delay_groups(written, context.cell.delays, "test")
    assert [sorted(key for key in group if key in delay.TABLES) for group in groups["Q"]] == [
        sorted(delay.TABLES), ["cell_fall", "fall_transition"]]


def test_characterise_refuses_a_table_no_deck_measures():
    cell = lookup("dfrtp_4")
    capture, clear = cell.delays
    context = recording(dataclasses.replace(cell, delays=(capture, dataclasses.replace(
        clear, tables=("cell_rise", "cell_fall", "rise_transition", "fall_transition")))))
    with pytest.raises(RunError, match="cell_rise of RESET_B to Q"):
        delay.characterise(context)


# a recorded clear case of the extracted dfrtp_4

RECORDED = Path(__file__).parent / "cases" / "clear"

# crossing times subtracted by hand from the recorded values, in ns
HAND = {
    "fast": {"cell_fall": 2.924492 - 2.648497, "fall_transition": 2.950899 - 2.895553},
    "slow": {"cell_fall": 12.53822 - 11.72569, "fall_transition": 12.64436 - 12.42809},
}


@pytest.mark.parametrize("name", sorted(HAND))
def test_recorded_clear_case(name):
    record = json.loads((RECORDED / f"{name}.json").read_text())
    assert record["generated_by"] == "tests/cases/record_clear.py"
    values = {f"{key}_c0": value for key, value in record["values"].items()}
    vdd = record["vdd"]

    # RESET_B falls, and Q goes from a stored 1 to 0 after it, so the arc is positive_unate
    assert delay._clear_settled(values, "c0", vdd)
    assert record["values"]["vpre"] >= 0.99 * vdd and record["values"]["vend"] <= 0.01 * vdd
    tin = record["values"]["tin"]
    assert record["first"] < tin < record["values"]["fmid"] < record["end"]
    assert record["values"]["fhigh"] < record["values"]["fmid"] < record["values"]["flow"]
    assert lookup("dfrtp_4").delays[1].timing_sense == "positive_unate"

    # the input crosses 50 % where the ramp puts it
    assert tin == pytest.approx(record["fall_reference"], abs=1e-13)
    assert record["thresholds"] == pytest.approx({"mid": 0.5 * vdd, "low": 0.2 * vdd, "high": 0.8 * vdd,
                                                 "input": 0.5 * vdd})

    entry = delay._clear_entry(values, {}, "c0")
    for table, value in HAND[name].items():
        assert entry[table] == pytest.approx(value * NS, abs=1e-15)
