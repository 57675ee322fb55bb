import json
import types
from pathlib import Path

import pytest

from covet import checks, constrain, criteria, delay, pulse, results
from covet.cells import lookup
from covet.context import Context
from covet.errors import RunError, UsageError
from covet.judge import reference_round

NS = 1e-9
VDD = 1.8
SLEWS = [0.01, 0.5, 1.5]
CELL = lookup("dlxtp_1")
[ARC] = CELL.constraints


def stand_in(cell=CELL):
    context = types.SimpleNamespace(
        header={"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                "slew_derate_from_library": 1.0},
        grids={"constraint": {"index_1": SLEWS, "index_2": SLEWS},
               "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.2]}},
        vdd=VDD, netlist_kind="extracted", cell=cell)
    context.full_ramp = types.MethodType(Context.full_ramp, context)
    return context


def point(kind, edge, row=1, column=2, context=None):
    return constrain.Point(ARC, kind, edge, row, column, SLEWS[row] * NS, SLEWS[column] * NS,
                           context=context or stand_in())


# levels and timeline

@pytest.mark.parametrize("kind, edge, pattern, old, new", [
    ("setup", "rise", (0, 1, 1), 0, 1),
    ("setup", "fall", (1, 0, 0), 1, 0),
    ("hold", "rise", (0, 0, 1), 0, 0),
    ("hold", "fall", (1, 1, 0), 1, 1),
])
def test_latch_levels(kind, edge, pattern, old, new):
    assert constrain.point_levels(point(kind, edge)) == (pattern, old, new)


@pytest.mark.parametrize("offset", [0.3 * NS, 0.0, -0.2 * NS, 2.0 * NS])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_is_timed_from_the_data_edge(offset, edge):
    context = stand_in()
    chosen = point("setup", edge, 2, 1, context)
    params, window, expected = constrain.timeline(context, chosen, offset, 0.3 * NS, 0.4 * NS)
    closing = params["tc"] + params["rc"] / 2
    assert (params["r0"], params["r1"]) == (1, 0)
    assert closing - params["t1"] == pytest.approx(offset, abs=1e-18)
    assert expected.related_time == pytest.approx(params["t1"], abs=1e-18)
    assert window["start"] <= params["t1"] - params["rd"] / 2
    assert window["start"] <= params["tc"]
    assert window["observe"] == pytest.approx(closing + 4 * 0.4 * NS, abs=1e-18)

    stored, stored_window, stored_expected = constrain.stored_timeline(context, chosen, offset, 0.4 * NS)
    assert stored_expected.related_time == pytest.approx(stored["t1"], abs=1e-18)
    assert stored_window["start"] <= stored["t1"] - stored["rd"] / 2 + 1e-18


def test_hold_is_timed_from_the_closing_edge():
    context = stand_in()
    params, window, expected = constrain.timeline(context, point("hold", "rise", 0, 2, context), 0.1 * NS,
                                                  0.3 * NS, 0.4 * NS)
    closing = params["tc"] + params["rc"] / 2
    assert expected.related_time == pytest.approx(closing, abs=1e-18)
    assert window["start"] == pytest.approx(params["tc"], abs=1e-18)
    assert params["t2"] == pytest.approx(closing + 0.1 * NS, abs=1e-18)
    assert (params["d0"], params["d1"], params["d2"]) == (0, 0, 1)
    assert not expected.moves


# D0 of the latch: the D to Q delay of a relaxed setup case, per constrained slew

def test_reference_is_keyed_by_the_constrained_slew():
    context = stand_in()
    keys = {}
    for column in range(3):
        chosen = point("setup", "rise", 1, column, context)
        key, representative = chosen.reference_case()
        assert representative.constrained_slew == pytest.approx(SLEWS[column] * NS)
        assert representative.related_slew == pytest.approx(SLEWS[1] * NS)
        assert (representative.kind, representative.edge) == ("setup", "rise")
        keys[column] = key
    assert len(set(keys.values())) == 3

    # hold keeps the value that the setup of its edge captures, at the same slews
    assert point("hold", "rise", 1, 2, context).reference_case()[0] == keys[2]
    assert point("setup", "fall", 1, 2, context).reference_case()[0] != keys[2]
    assert point("setup", "rise", 0, 2, context).reference_case()[0] != keys[2]


def test_flip_flop_reference_is_still_shared():
    context = stand_in(lookup("dfxtp_1"))
    arc = context.cell.constraints[0]
    made = [constrain.Point(arc, "setup", "rise", 1, column, 0.5 * NS, SLEWS[column] * NS, context=context)
            for column in range(3)]
    assert len({chosen.reference_case()[0] for chosen in made}) == 1


class Relaxed:
    """Answers each relaxed case with a crossing whose delay depends on the case's
    constrained slew (a latch setup point) or slew (a pulse point) and output edge."""

    def __init__(self):
        self.transients = 0
        self.requests = []

    @staticmethod
    def delay(chosen):
        if isinstance(chosen, constrain.Point):
            edge = constrain.output_edge(chosen)
            return (0.25 if edge == "rise" else 0.18) * NS + 0.12 * chosen.constrained_slew
        return (0.22 if chosen.edge == "rise" else 0.2) * NS + 0.1 * chosen.slew

    def simulate(self, requests):
        outcomes = []
        for chosen, offset, scale, reference, steps in requests:
            self.requests.append(chosen)
            self.transients += 1
            params, window, expected = chosen.timing(offset, scale, reference, steps)
            crossing = expected.related_time + self.delay(chosen)
            seen = criteria.Observation(VDD * expected.new, VDD, 0.0, crossing, crossing, VDD * expected.old)
            outcomes.append((seen, expected, None))
        return outcomes


def test_reference_round_keeps_d_to_q_per_constrained_slew():
    context = stand_in()
    points = constrain.table_points(context)
    widths = pulse.table_points(context)
    judge = Relaxed()
    rounds, runs = reference_round(judge, [*points, *widths])
    assert rounds == 2
    # 3 related by 3 constrained slews for each output edge, and the 6 pulse points on their own,
    # each at the coarse and at the fine step
    assert runs == {id(context): 2 * (18 + 6)}

    for chosen in points:
        edge = constrain.output_edge(chosen)
        own = (0.25 if edge == "rise" else 0.18) * NS + 0.12 * chosen.constrained_slew
        assert chosen.reference == pytest.approx(own), chosen.label
    # a D0 shared across the constrained slews would have taken the fastest one's
    slow = [chosen for chosen in points if chosen.column == 2]
    assert all(chosen.reference > 0.35 * NS for chosen in slow)
    for chosen in widths:
        assert chosen.reference == pytest.approx(Relaxed.delay(chosen))


def test_relaxed_setup_case_times_the_data_edge():
    context = stand_in()
    chosen = point("setup", "fall", 2, 2, context)
    _, representative = chosen.reference_case()
    offset = representative.relaxed_offset(1 * NS)
    params, window, expected = representative.timing(offset, 1 * NS, 1 * NS, 200.0)
    assert expected.related_time == pytest.approx(params["t1"], abs=1e-18)
    # the data edge ends before the latch starts to close
    assert params["t1"] + params["rd"] / 2 < params["tc"]


# pulse width of GATE high

def test_gate_pulse_is_high_only_and_times_the_opening():
    context = stand_in()
    widths = pulse.table_points(context)
    assert {(chosen.pin, chosen.level) for chosen in widths} == {("GATE", "high")}
    assert {chosen.edge for chosen in widths} == {"rise", "fall"}
    for chosen in widths:
        assert not pulse.shares_capture(chosen)
        key, representative = chosen.reference_case()
        assert representative is chosen and key == ("pulse", id(chosen))

        chosen.reference = 0.3 * NS
        params, window, expected = pulse.timeline(chosen, chosen.floor + 0.2 * NS, 0.3 * NS, 0.3 * NS)
        assert [params[f"c{index}"] for index in range(5)] == [0, 1, 0, 1, 0]
        assert expected.related_time == pytest.approx(params["tc"] + params["rc"] / 2, abs=1e-18)
        assert params["tb"] + params["rf"] < params["t1"] - params["rd"] / 2 < params["tc"]


def test_gate_pulse_keys():
    pulse.check_keys(CELL, ["GATE/min_pulse_width/rise_constraint/0/rise"])
    for key in ("GATE/min_pulse_width/fall_constraint/0/rise", "D/min_pulse_width/rise_constraint/0/rise"):
        with pytest.raises(UsageError, match="unknown pulse width"):
            pulse.check_keys(CELL, [key])


def test_pulse_clock_arc_refuses_a_flop_closing_on_the_fall():
    import dataclasses

    cell = dataclasses.replace(lookup("dfxtp_1"))
    arc = dataclasses.replace(cell.constraints[0], related_edge="fall")
    with pytest.raises(RunError, match="captures on its fall"):
        pulse.clock_arc(dataclasses.replace(cell, constraints=(arc,)), "CLK")
    assert pulse.clock_arc(CELL, "GATE") is ARC


# output arcs

def test_delay_benches_of_the_latch():
    capture, through = CELL.delays
    assert delay.bench(capture) is delay.CAPTURE
    assert delay.bench(through) is delay.COMBINATIONAL
    context = stand_in()
    assert delay.driven(context, capture) == ("GATE", "D")
    assert delay.driven(context, through) == ("D",)
    assert delay.held(CELL, delay.driven(context, through), through.side) == {"GATE": "VPWR"}
    assert delay.held(CELL, delay.driven(context, capture), capture.side) == {}


@pytest.mark.parametrize("slew", [0.01, 1.5])
@pytest.mark.parametrize("scale", [0.1 * NS, 2.0 * NS])
def test_combinational_case_timeline(slew, scale):
    context = stand_in()
    ramp = context.full_ramp(slew * NS)
    phase = 4 * scale + 4 * ramp
    case = delay.combinational_case(context, "c0", slew * NS, 0.01e-12, phase, scale)
    p = {name: float(value) for name, value in case["params"].items()}
    edges = [0, p["e0"], p["e0"] + ramp, p["f0"], p["f0"] + ramp, p["e1"], p["e1"] + ramp, p["f1"], p["f1"] + ramp]
    assert all(later > earlier for earlier, later in zip(edges, edges[1:]))
    assert p["rc"] == pytest.approx(ramp, rel=1e-5)
    assert float(case["first"]) == pytest.approx(p["e1"], rel=1e-6)
    assert float(case["second"]) == pytest.approx(p["f1"], rel=1e-6)
    assert case["rise_reference"] == pytest.approx(p["e1"] + ramp / 2, rel=1e-5)
    assert case["fall_reference"] == pytest.approx(p["f1"] + ramp / 2, rel=1e-5)
    assert p["f1"] + ramp < float(case["end"]) < float(case["stop"])


def test_combinational_deck_rendered():
    from covet.context import ENVIRONMENT

    text = ENVIRONMENT.get_template(delay.COMBINATIONAL_TEMPLATE).render(
        cell=CELL.full_name, corner="tt_025C_1v80", models="m", section="tt", netlist="n", temp=25, vdd=VDD,
        subckt=CELL.full_name, ports=["VGND", "VPWR", "VPB", "VNB", "Q", "D", "GATE"], params={"e0": 1},
        cases=[{"name": "c0", "params": {"e0": "1e-9"}, "step": "1e-12", "stop": "9e-9", "first": "3e-9",
                "second": "5e-9", "end": "8e-9"}],
        related="D", output="Q", tied={"GATE": "VPWR"}, mid="0.9", low="0.36", high="1.44")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert text.splitlines()[0] == f"* covet combinational {CELL.full_name} tt_025C_1v80"
    assert lines["VGATE"] == "VGATE GATE VPWR 0"
    assert lines["VD"].startswith("VD D 0 PWL(0 0 {e0} 0 {e0+rc} {vdd}")
    assert "meas tran rmid_c0 when v(Q)=0.9 rise=1 td=3e-9" in text
    assert "meas tran fmid_c0 when v(Q)=0.9 fall=1 td=5e-9" in text


# reference check: D0 against the D to Q deck with the latch open

DECK = {"rise": 0.31 * NS, "fall": 0.22 * NS}


class ReferenceContext:
    header = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "output_threshold_pct_rise": 50, "input_threshold_pct_rise": 50, "slew_derate_from_library": 1.0}
    grids = {"constraint": {"index_1": SLEWS, "index_2": SLEWS},
             "delay": {"index_1": [0.01, 0.05, 1.5], "index_2": [0.0005, 0.01, 0.5]}}
    vdd = VDD
    pool = type("Pool", (), {"jobs": 2})()

    def __init__(self, build, cell):
        self.build = build
        self.cell = cell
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


def reference_rows(rise, fall):
    rows = []
    for edge, d0 in (("rise", rise), ("fall", fall)):
        for column, constrained in enumerate(SLEWS):
            # slower data edges have longer D to Q delays, which the check must not pick
            rows.append({"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling",
                         "table": f"{edge}_constraint", "related_slew_ns": 0.01, "constrained_slew_ns": constrained,
                         "pass_fail_ns": 0.2, "pushout_ns": 0.21,
                         "reference_delay_ns": f"{(d0 + 0.2 * column * NS) / NS:.9f}", "set_by_pass_fail": "pulse",
                         "set_by_pushout": "pulse", "transients_pass_fail": 9,
                         "transients_pushout": 9, "widenings_pass_fail": 0, "widenings_pushout": 0})
    return rows


def reference_report(tmp_path, rows):
    context = ReferenceContext(tmp_path, CELL)
    results.write_rows(results.constrain_path(tmp_path, context.corner.name, CELL.name),
                       ["pushout: delay within (1 + f) D0, f = 0.1"], constrain.COLUMNS, rows)
    return checks.reference(context), context


def test_reference_check_of_the_latch(tmp_path):
    report, context = reference_report(tmp_path, reference_rows(DECK["rise"], DECK["fall"]))
    assert report["failed"] == 0
    assert [item["edge"] for item in report["items"]] == ["rise", "fall"]
    assert [item["d0_ps"] for item in report["items"]] == pytest.approx([310, 220])
    assert {item["arc"] for item in report["items"]} == {"D to Q"}
    assert context.decks == [(delay.COMBINATIONAL_TEMPLATE, "D", {"GATE": "VPWR"})]


@pytest.mark.parametrize("share, ok", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_reference_check_of_the_latch_just_past(tmp_path, share, ok):
    report, _ = reference_report(tmp_path, reference_rows(DECK["rise"], DECK["fall"] * share))
    assert report["items"][0]["ok"] and report["items"][1]["ok"] is ok


def test_reference_check_swapped_edges_fail(tmp_path):
    report, _ = reference_report(tmp_path, reference_rows(DECK["fall"], DECK["rise"]))
    assert report["failed"] == 2


def test_reference_check_needs_both_latch_setup_points(tmp_path):
    rows = [row for row in reference_rows(DECK["rise"], DECK["fall"]) if row["table"] == "rise_constraint"]
    with pytest.raises(RunError, match="D setup points"):
        reference_report(tmp_path, rows)


# recorded cases of the extracted dlxtp_1 (tests/cases/record_latch.py)

RECORDED = Path(__file__).parent / "cases" / "latch"


def recorded():
    return sorted(RECORDED.glob("dlxtp_1_*.json"))


def observed(record):
    expected = criteria.Expectation(**record["expected"])
    values = {f"{name}_c0": value for name, value in record["values"].items()}
    return criteria.observation(values, "c0"), expected


def test_recorded_latch_cases_exist():
    assert {path.stem for path in recorded()} == {
        "dlxtp_1_setup_captures", "dlxtp_1_setup_fails", "dlxtp_1_hold_stays", "dlxtp_1_hold_moves"}


@pytest.mark.parametrize("path", recorded(), ids=lambda path: path.stem)
def test_recorded_latch_case(path):
    record = json.loads(path.read_text())
    seen, expected = observed(record)
    fraction = record["fraction"]
    assert criteria.judge(seen, expected, fraction) == record["verdict"], record["story"]

    # pass-fail by hand: Q at the observation time against the rail it must reach
    rail = expected.new * expected.vdd
    assert (abs(seen.final - rail) <= 0.1 * expected.vdd) is record["verdict"]["pass-fail"]

    if expected.moves:
        # setup: the D to Q delay against (1 + f) D0, Q crossing once
        measured = criteria.delay(seen, expected)
        by_hand = measured is not None and not seen.recrossed and measured <= (1 + fraction) * expected.reference_delay
        assert (record["verdict"]["pass-fail"] and by_hand) is record["verdict"]["pushout"]
    else:
        # hold: Q's excursion from its rail against f VDD
        excursion = max(seen.highest - rail, rail - seen.lowest)
        by_hand = record["verdict"]["pass-fail"] and excursion <= fraction * expected.vdd
        assert by_hand is record["verdict"]["pushout"]


def test_recorded_hold_that_moves_leaves_its_rail():
    moves, expected = observed(json.loads((RECORDED / "dlxtp_1_hold_moves.json").read_text()))
    stays, _ = observed(json.loads((RECORDED / "dlxtp_1_hold_stays.json").read_text()))
    assert not expected.moves and expected.new == 0
    assert moves.highest > 0.5 * expected.vdd and moves.final > 0.9 * expected.vdd
    assert stays.highest < 0.1 * expected.vdd


def test_recorded_d_to_q_delay_by_hand():
    # Q's 50 % crossing less D's 50 % time, which the deck's ramp puts at t1
    record = json.loads((RECORDED / "dlxtp_1_setup_captures.json").read_text())
    seen, expected = observed(record)
    data_edge = float(record["params"]["t1"])
    closing = float(record["params"]["tc"]) + float(record["params"]["rc"]) / 2
    by_hand = record["values"]["tx"] - data_edge
    assert criteria.delay(seen, expected) == pytest.approx(by_hand, abs=1e-15)
    assert closing - data_edge == pytest.approx(record["offset_ps"] * 1e-12, abs=1e-15)
    # the latch is open, so D to Q lies within 10 % of the relaxed D to Q and well away from Q less the GATE fall
    assert by_hand == pytest.approx(expected.reference_delay, rel=0.1)
    assert abs((record["values"]["tx"] - closing) - by_hand) > 0.1e-9


def test_output_arcs_of_the_latch_end_to_end():
    from test_delay import CAPTURE_DELAY, recording, sources

    context = recording(CELL)
    rows, scale = delay.characterise(context)
    arcs = {(row["related_pin"], row["timing_type"]) for row in rows}
    assert arcs == {("GATE", "rising_edge"), ("D", "combinational")}
    through = [row for row in rows if row["timing_type"] == "combinational"]
    assert len(through) == 49
    assert all(row["cell_rise"] == pytest.approx(CAPTURE_DELAY["cell_rise"] * 1e9) for row in through)
    assert all(row["cell_fall"] == pytest.approx(CAPTURE_DELAY["cell_fall"] * 1e9) for row in through)
    decks = [text for text in context.decks_seen if text.startswith("* covet combinational")]
    assert decks
    for text in decks:
        lines = sources(text)
        assert lines["VGATE"] == "VGATE GATE VPWR 0" and "PWL" in lines["VD"]
