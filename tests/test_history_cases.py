import json
from pathlib import Path

import numpy as np
import pytest

from covet import criteria

CASES = Path(__file__).parent / "cases" / "history"
HISTORIES = ("pulse", "dc", "clear")


def recorded(history):
    return json.loads((CASES / f"removal_{history}.json").read_text())


def verdicts(record):
    """Each recorded case judged again by the project's criteria, by offset."""
    facts = record["expected"]
    judged = {}
    for case in record["cases"]:
        expected = criteria.Expectation(facts["vdd"], facts["old"], facts["new"], 0.0, facts["reference_delay"])
        seen = criteria.Observation(case["final"], case["highest"], case["lowest"], case["crossing"], case["last"],
                                    case["initial"])
        judged[case["offset_ps"]] = criteria.judge(seen, expected, criteria.PUSHOUT)
    return judged


def boundary(judged, criterion):
    """The lowest passing offset above the highest failing one, with the verdicts
    monotone in the offset."""
    ordered = sorted(judged.items())
    failing = max(offset for offset, verdict in ordered if not verdict[criterion])
    passing = min(offset for offset, verdict in ordered if verdict[criterion] and offset > failing)
    assert all(not verdict[criterion] for offset, verdict in ordered if offset < failing)
    assert all(verdict[criterion] for offset, verdict in ordered if offset >= passing)
    return failing, passing


@pytest.mark.parametrize("history", HISTORIES)
def test_recorded_boundary_is_the_searched_value(history):
    record = recorded(history)
    for criterion in ("pass-fail", "pushout"):
        failing, passing = boundary(verdicts(record), criterion)
        assert passing - failing <= 0.5 + 1e-9
        assert passing == pytest.approx(record["searched_ps"][criterion], abs=1e-6)


def test_boundary_moves_with_the_history():
    # removal must hold longer where the reset path was not precharged by a settling pulse
    found = {history: boundary(verdicts(recorded(history)), "pushout")[1] for history in HISTORIES}
    assert found["dc"] - found["pulse"] > 40
    assert found["clear"] - found["pulse"] > 40
    assert found["clear"] >= found["dc"] - 2


def test_stored_net_read_by_hand_from_the_waveform():
    record = json.loads((CASES / "removal_pulse_waveform.json").read_text())
    rows = np.array(record["rows"])
    assert len(rows) > 20
    # just ahead of the related edge, whose 10 ps ramp couples into both nets by about 30 mV
    ahead = record["related_time"] - 50e-12
    for column, net in enumerate(record["columns"][1:], start=1):
        read = float(np.interp(ahead, rows[:, 0], rows[:, column]))
        assert read == pytest.approx(record["stored"][net], abs=0.01)
        # precharged well above ground, as the settling pulse under reset leaves it
        assert read > 0.5
