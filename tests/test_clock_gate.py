import json
import types
from pathlib import Path

import pytest

from covet import checks, constrain, criteria, delay, pulse, results
from covet.cells import lookup
from covet.context import ENVIRONMENT, Context
from covet.errors import RunError, UsageError
from covet.judge import reference_round

NS = 1e-9
VDD = 1.8
SLEWS = [0.01, 0.5, 1.5]
CELL = lookup("dlclkp_1")
[ARC] = CELL.constraints


def stand_in():
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.2]}},
        vdd=VDD, netlist_kind="extracted", cell=CELL)
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def point(kind, edge, row=1, column=2, context=None):
    return constrain.Point(ARC, kind, edge, row, column, SLEWS[row] * NS, SLEWS[column] * NS,
                           context=context or stand_in())


# levels: GCLK is low while CLK is low, whatever the latch holds

@pytest.mark.parametrize("kind, edge, pattern, new", [
    ("setup", "rise", (0, 1, 1), 1),
    ("setup", "fall", (1, 0, 0), 0),
    ("hold", "rise", (1, 0, 1), 0),
    ("hold", "fall", (0, 1, 0), 1),
])
def test_gate_levels(kind, edge, pattern, new):
    assert constrain.point_levels(point(kind, edge)) == (pattern, 0, new)


def test_every_point_takes_d0_from_the_pulse_of_gclk():
    context = stand_in()
    points = constrain.table_points(context)
    for chosen in points:
        twin = constrain.reference_twin(chosen)
        _, old, new = constrain.point_levels(chosen)
        if old == new:
            assert (twin.kind, twin.edge) == ("setup", "rise")
        else:
            assert twin is chosen
        assert constrain.output_edge(chosen) == "rise"
    # D0 runs from the clock edge, so one relaxed case serves each clock slew
    keys = {chosen.reference_case()[0] for chosen in points}
    assert len(keys) == 3


def test_clock_stays_high_to_the_end_of_the_case():
    context = stand_in()
    chosen = point("setup", "rise", 2, 0, context)
    params, window, expected = constrain.timeline(context, chosen, 0.2 * NS, 0.25 * NS, 0.25 * NS)
    rising = params["tc"] + params["rc"] / 2
    assert (params["r0"], params["r1"]) == (0, 1)
    assert expected.related_time == pytest.approx(rising, abs=1e-18)
    assert window["observe"] == pytest.approx(rising + 4 * 0.25 * NS, abs=1e-18)
    assert window["stop"] > window["observe"]

    text = ENVIRONMENT.get_template(constrain.TEMPLATE).render(
        cell="c", corner="k", models="m", section="tt", netlist="n", temp=25, vdd=VDD, subckt="s",
        ports=["CLK", "GATE", "GCLK"], params={}, cases=[], grid=0, related="CLK", constrained="GATE",
        output="GCLK", tied={}, held={}, load="1e-15", half=0.9, nets=[], opposite=None, stored=False,
        history="pulse", dc=False, asserted=False)
    [clock] = [line for line in text.splitlines() if line.startswith("VCLK ")]
    # the related edge is the clock source's last corner, so CLK never falls again in a case
    assert clock.endswith("{tc} {r0*vdd} {tc+rc} {r1*vdd})")


class Relaxed:
    def __init__(self):
        self.transients = 0
        self.requests = []

    @staticmethod
    def delay(chosen):
        slew = chosen.related_slew if isinstance(chosen, constrain.Point) else chosen.slew
        fall = isinstance(chosen, pulse.PulsePoint) and chosen.edge == "fall"
        return (0.095 if fall else 0.09) * NS + 0.1 * slew

    def simulate(self, requests):
        outcomes = []
        for chosen, offset, scale, reference, steps in requests:
            self.requests.append(chosen)
            self.transients += 1
            _, _, expected = chosen.timing(offset, scale, reference, steps)
            crossing = expected.related_time + self.delay(chosen)
            seen = criteria.Observation(VDD * expected.new, VDD, 0.0, crossing, crossing, VDD * expected.old)
            outcomes.append((seen, expected, None))
        return outcomes


def test_clock_pulse_capturing_1_shares_the_relaxed_capture():
    context = stand_in()
    points = constrain.table_points(context)
    widths = pulse.table_points(context)
    assert {(chosen.pin, chosen.level) for chosen in widths} == {("CLK", "low")}
    judge = Relaxed()
    rounds, runs = reference_round(judge, [*points, *widths])
    # 3 clock slews, and the 3 pulses capturing 0 on their own, each at the coarse and the fine step
    assert (rounds, runs) == (2, {id(context): 12})
    for chosen in widths:
        assert pulse.shares_capture(chosen) is (chosen.edge == "rise")
        assert chosen.reference == pytest.approx(Relaxed.delay(chosen))


def test_clock_pulse_capturing_0_is_timed_from_its_first_edge():
    context = stand_in()
    widths = {(chosen.edge, chosen.row): chosen for chosen in pulse.table_points(context)}
    for edge, first_edge in (("rise", False), ("fall", True)):
        chosen = widths[(edge, 1)]
        chosen.reference = 0.2 * NS
        params, window, expected = pulse.timeline(chosen, chosen.floor + 0.3 * NS, 0.2 * NS, 0.2 * NS)
        assert [params[f"c{index}"] for index in range(5)] == [0, 1, 1, 0, 1]
        edge_time = (params["tc"] if first_edge else params["td"]) + params["rc"] / 2
        assert expected.related_time == pytest.approx(edge_time, abs=1e-18)
        assert (expected.old, expected.new) == ((0, 1) if edge == "rise" else (1, 0))
        assert window["observe"] == pytest.approx(params["td"] + params["rc"] / 2 + 4 * 0.2 * NS, abs=1e-18)


def test_clock_pulse_keys():
    pulse.check_keys(CELL, ["CLK/min_pulse_width/fall_constraint/2/fall"])
    for key in ("CLK/min_pulse_width/rise_constraint/2/fall", "GATE/min_pulse_width/fall_constraint/0/rise"):
        with pytest.raises(UsageError, match="unknown pulse width"):
            pulse.check_keys(CELL, [key])


def test_delay_bench_holds_the_gate_open():
    [arc] = CELL.delays
    assert (arc.timing_type, arc.timing_sense) == ("combinational", "positive_unate")
    assert delay.bench(arc) is delay.COMBINATIONAL
    assert delay.driven(stand_in(), arc) == ("CLK",)
    assert delay.held(CELL, delay.driven(stand_in(), arc), arc.side) == {"GATE": "VPWR"}


# reference check: D0 against the clock to GCLK deck, rise alone

DECK = {"rise": 0.092 * NS, "fall": 0.095 * NS}


class ReferenceContext:
    header = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "output_threshold_pct_rise": 50, "input_threshold_pct_rise": 50, "slew_derate_from_library": 1.0}
    grids = {"constraint": {"index_1": SLEWS, "index_2": SLEWS},
             "delay": {"index_1": [0.01, 0.05, 1.5], "index_2": [0.0005, 0.01, 0.5]}}
    vdd = VDD
    pool = type("Pool", (), {"jobs": 2})()

    def __init__(self, build):
        self.build = build
        self.cell = CELL
        self.netlist_kind = "extracted"
        self.corner = type("Corner", (), {"name": "tt_025C_1v80"})()
        self.decks = []

    def full_ramp(self, slew):
        return slew / 0.6

    def run(self, template, kind, cases, required, may_fail, count=None, **data):
        self.decks.append((template, data["related"], data["tied"]))
        [case] = cases
        rise = case["rise_reference"] + DECK["rise"]
        fall = case["fall_reference"] + DECK["fall"]
        return {"vpre1_c0": 0.0, "vpre2_c0": VDD, "vend_c0": 0.0,
                "rmid_c0": rise, "rlow_c0": rise - 0.05 * NS, "rhigh_c0": rise + 0.05 * NS,
                "fmid_c0": fall, "fhigh_c0": fall - 0.04 * NS, "flow_c0": fall + 0.04 * NS}


def reference_rows(d0, tables=("rise_constraint", "fall_constraint")):
    return [{"pin": "GATE", "related_pin": "CLK", "timing_type": "setup_rising", "table": table,
             "related_slew_ns": 0.01, "constrained_slew_ns": 0.01, "pass_fail_ns": 0.1, "pushout_ns": 0.11,
             "reference_delay_ns": f"{d0 / NS:.9f}", "transients_pass_fail": 9, "transients_pushout": 9,
             "set_by_pass_fail": "pulse", "set_by_pushout": "pulse",
             "widenings_pass_fail": 0, "widenings_pushout": 0} for table in tables]


def reference_report(tmp_path, rows):
    context = ReferenceContext(tmp_path)
    results.write_rows(results.constrain_path(tmp_path, context.corner.name, CELL.name),
                       ["pushout: delay within (1 + f) D0, f = 0.1"], constrain.COLUMNS, rows)
    return checks.reference(context), context


@pytest.mark.parametrize("share, ok", [(1.0, True), (1.0099, True), (1.0101, False), (0.9899, False)])
def test_reference_check_of_the_clock_gate(tmp_path, share, ok):
    report, context = reference_report(tmp_path, reference_rows(DECK["rise"] * share))
    [item] = report["items"]
    assert (item["edge"], item["arc"], item["ok"]) == ("rise", "CLK to GCLK", ok)
    assert context.decks == [(delay.COMBINATIONAL_TEMPLATE, "CLK", {"GATE": "VPWR"})]


def test_reference_check_needs_the_capture_of_1(tmp_path):
    with pytest.raises(RunError, match="GATE setup points"):
        reference_report(tmp_path, reference_rows(DECK["rise"], ("fall_constraint",)))


# recorded cases of the extracted dlclkp_1 (tests/cases/record_latch.py)

RECORDED = Path(__file__).parent / "cases" / "latch"


def recorded():
    return sorted(RECORDED.glob("dlclkp_1_*.json"))


def observed(record):
    expected = criteria.Expectation(**record["expected"])
    values = {f"{name}_c0": value for name, value in record["values"].items()}
    return criteria.observation(values, "c0"), expected


def test_recorded_gate_cases_exist():
    assert {path.stem for path in recorded()} == {
        "dlclkp_1_setup_pulses", "dlclkp_1_setup_does_not", "dlclkp_1_hold_stays_low", "dlclkp_1_hold_glitches"}


@pytest.mark.parametrize("path", recorded(), ids=lambda path: path.stem)
def test_recorded_gate_case(path):
    record = json.loads(path.read_text())
    seen, expected = observed(record)
    fraction = record["fraction"]
    assert criteria.judge(seen, expected, fraction) == record["verdict"], record["story"]
    assert expected.old == 0

    rail = expected.new * expected.vdd
    assert (abs(seen.final - rail) <= 0.1 * expected.vdd) is record["verdict"]["pass-fail"]
    if expected.moves:
        measured = criteria.delay(seen, expected)
        by_hand = measured is not None and not seen.recrossed and measured <= (1 + fraction) * expected.reference_delay
        assert (record["verdict"]["pass-fail"] and by_hand) is record["verdict"]["pushout"]
    else:
        excursion = max(seen.highest - rail, rail - seen.lowest)
        assert (record["verdict"]["pass-fail"] and excursion <= fraction * expected.vdd) is record["verdict"]["pushout"]


def test_recorded_glitch_leaves_the_low_rail():
    glitch, expected = observed(json.loads((RECORDED / "dlclkp_1_hold_glitches.json").read_text()))
    low, _ = observed(json.loads((RECORDED / "dlclkp_1_hold_stays_low.json").read_text()))
    assert not expected.moves and expected.new == 0
    assert glitch.highest > criteria.PUSHOUT * expected.vdd
    assert low.highest < criteria.PUSHOUT * expected.vdd


def test_recorded_setup_that_does_not_pulse_keeps_gclk_low():
    record = json.loads((RECORDED / "dlclkp_1_setup_does_not.json").read_text())
    seen, expected = observed(record)
    assert expected.new == 1 and seen.highest < 0.5 * expected.vdd


# clock-gating attributes in the Liberty

def gated_model():
    from test_liberty import small_model

    model = small_model()
    model["cell"]["clock_gating_integrated_cell"] = "latch_posedge"
    roles = {"CLK": "clock_gate_clock_pin", "D": "clock_gate_enable_pin", "Q": "clock_gate_out_pin"}
    for pin in model["cell"]["pins"]:
        pin[roles[pin["name"]]] = True
    return model


def test_gating_attributes_written(tmp_path):
    from covet.liberty import render_liberty

    text = render_liberty(gated_model())
    cell = text.split('cell ("', 1)[1]
    assert '    clock_gating_integrated_cell : "latch_posedge";' in cell.splitlines()[2]
    for pin, key in (("CLK", "clock_gate_clock_pin"), ("D", "clock_gate_enable_pin"), ("Q", "clock_gate_out_pin")):
        block = cell.split(f'pin ("{pin}")', 1)[1].split("timing ()", 1)[0]
        assert f"{key} : true;" in block, pin
    assert text.count("clock_gate_") == 3


@pytest.mark.parametrize("change, message", [
    (lambda model: model["cell"].pop("clock_gating_integrated_cell"), "no clock gate"),
    (lambda model: model["cell"].update(clock_gating_integrated_cell="latch"), "is not one of"),
    (lambda model: model["cell"]["pins"][2].pop("clock_gate_out_pin"), "exactly one clock_gate_out_pin, not 0"),
    (lambda model: model["cell"]["pins"][0].update(clock_gate_enable_pin=True), "exactly one clock_gate_enable_pin"),
    (lambda model: model["cell"]["pins"][0].update(clock_gate_clock_pin="true"), "must be true"),
])
def test_gating_attributes_refused(change, message):
    from covet.liberty import render_liberty

    model = gated_model()
    change(model)
    with pytest.raises(ValueError, match=message):
        render_liberty(model)


def test_gating_role_on_a_pin_of_the_wrong_direction():
    from covet.liberty import render_liberty

    model = gated_model()
    for pin in model["cell"]["pins"]:
        pin.pop("clock_gate_out_pin", None)
        pin.pop("clock_gate_enable_pin", None)
        if pin["name"] == "Q":
            pin["clock_gate_enable_pin"] = True
        if pin["name"] == "D":
            pin["clock_gate_out_pin"] = True
    with pytest.raises(ValueError, match="must be true on an"):
        render_liberty(model)


def table_model():
    model = gated_model()
    model["cell"]["state"] = {"kind": "statetable", "names": ["CLK D", "M0"], "table": "L L : - : L, L H : - : H, H - : - : N"}
    out = next(pin for pin in model["cell"]["pins"] if pin["name"] == "Q")
    out["state_function"] = out.pop("function").replace("IQ", "CLK&M0")
    model["cell"]["pins"].append({"name": "M0", "direction": "internal", "internal_node": "M0"})
    return model


def test_statetable_and_internal_pin_written():
    from covet.liberty import render_liberty

    text = render_liberty(table_model())
    assert 'statetable ("CLK D","M0") {' in text
    assert 'table : "L L : - : L, L H : - : H, H - : - : N";' in text
    block = text.split('pin ("M0")', 1)[1]
    assert 'direction : "internal";' in block and 'internal_node : "M0";' in block
    assert "capacitance" not in block.split("}", 1)[0]
    assert 'state_function : "CLK&M0";' in text and "function : " not in text.replace("state_function", "")


@pytest.mark.parametrize("change, message", [
    (lambda model: model["cell"]["pins"][-1].update(internal_node="M1"), "names no node of a statetable"),
    (lambda model: model["cell"].update(state={"kind": "latch", "names": ["IQ", "IQ_N"], "enable": "!CLK",
                                               "data_in": "D"}), "names no node of a statetable"),
    (lambda model: model["cell"]["pins"][2].update(function="CLK"), "exactly one of function and state_function"),
    (lambda model: model["cell"]["pins"][2].pop("state_function"), "exactly one of function and state_function"),
    (lambda model: model["cell"]["pins"][1].update(internal_node="M0"), "not internal"),
    (lambda model: model["cell"].update(state={"kind": "table", "names": ["CLK D", "M0"]}), "is not one of"),
])
def test_statetable_refused(change, message):
    from covet.liberty import render_liberty

    model = table_model()
    change(model)
    with pytest.raises(ValueError, match=message):
        render_liberty(model)


def test_opensta_reads_the_statetable_form(tmp_path):
    import shutil
    import subprocess

    from covet.liberty import write_liberty

    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = write_liberty(table_model(), tmp_path / "gate.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "warning" not in output.lower() and "error" not in output.lower(), output
