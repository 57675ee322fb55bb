# usage, from the project root: python tests/cases/record_history.py
import json
import shutil
import sys
import tempfile
from pathlib import Path

from covet import cells, constrain, criteria
from covet import kit as kits
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.judge import STEPS_PER_D0, Judge, Searches, reference_round
from covet.pool import Pool, simulate
from covet.search import Search, finish, lockstep

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "history"

# removal of dfrtp_4 at CLK 10 ps and RESET_B 500 ps, where the histories part the most
KEY = "RESET_B/removal_rising/rise_constraint/0/1"
BRACKET = (600e-12, 250e-12)
NETS = ("a_639_47#", "a_805_47#")

# cases at these steps to either side of each boundary, so that a replay can place it
SPREAD = [step * 1e-12 for step in (-6, -3, -1.5, -1, -0.5, 0.5, 1, 1.5, 3, 6)]

# the waveform is kept from this long before the related edge to this long after it
BEFORE, AFTER = 1e-9, 0.3e-9


def observation_record(seen, offset) -> dict:
    return {"offset_ps": offset * 1e12, "final": seen.final, "highest": seen.highest, "lowest": seen.lowest,
            "crossing": seen.crossing, "last": seen.last, "initial": seen.initial}


def waveform(judge, point, offset, folder) -> tuple:
    """A relaxed case of the point run alone with the voltages of NETS written out, and
    its observation, expectation and stored state."""
    simulation = judge.simulation([(point, offset, point.reference, point.reference, STEPS_PER_D0)])
    [deck] = next(simulation)
    probes = " ".join(f"v(x1.{net})" for net in NETS)
    deck.text = deck.text.replace("\n.endc", f"\nwrdata nets.txt {probes}\n.endc")
    result = simulate(deck, folder)
    [(seen, expected, state)] = finish(simulation, [result])
    rows = []
    for line in (folder / "nets.txt").read_text().splitlines():
        words = [float(word) for word in line.split()]
        if expected.related_time - BEFORE <= words[0] <= expected.related_time + AFTER:
            rows.append([words[0], words[1], words[3]])
    return seen, expected, state, rows


def main() -> int:
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 3, cache=False)
    context = Context.open(kit, lookup("dfrtp_4"), Corner("tt", 1.8, 25), build, "extracted", pool)
    judge = Judge(pool, criteria.PUSHOUT)
    [point] = constrain.select(constrain.table_points(context), [KEY])
    reference_round(judge, [point])

    chosen = {}
    for history in cells.histories(context.cell, point.arc):
        other = constrain.Point(point.arc, point.kind, point.edge, point.row, point.column, point.related_slew,
                                point.constrained_slew, reference=point.reference, context=context,
                                history=history, steering=point.steering)
        for criterion in constrain.CRITERIA:
            other.searches[criterion] = Search(f"{other.label} {criterion} {history}", *BRACKET)
        chosen[history] = other
    lockstep([Searches(judge, list(chosen.values()))], pool)

    extra = [(other, other.searches["pushout"].value + step) for other in chosen.values() for step in SPREAD]
    fresh = [(other, offset) for other, offset in extra if offset not in other.evidence]
    outcomes = judge.simulate([(other, offset, other.reference, other.reference, STEPS_PER_D0)
                               for other, offset in fresh])
    for (other, offset), (seen, expected, _) in zip(fresh, outcomes):
        other.evidence[offset] = (seen, expected)

    FOLDER.mkdir(exist_ok=True)
    for history, other in chosen.items():
        expected = next(iter(other.evidence.values()))[1]
        record = {
            "generated_by": "tests/cases/record_history.py",
            "story": f"removal_rising of dfrtp_4 at tt_025C_1v80, CLK 10 ps and RESET_B 500 ps, from the {history} "
                     f"history: {constrain.HISTORIES[history]}",
            "searched_ps": {criterion: search.value * 1e12 for criterion, search in other.searches.items()},
            "expected": {"vdd": expected.vdd, "old": expected.old, "new": expected.new,
                         "reference_delay": expected.reference_delay},
            "cases": [observation_record(seen, offset) for offset, (seen, _) in sorted(other.evidence.items())],
        }
        (FOLDER / f"removal_{history}.json").write_text(json.dumps(record, indent=1) + "\n")

    # the pulse history's relaxed case at its pushout value, with the nets it precharges
    pulse = constrain.Point(point.arc, point.kind, point.edge, point.row, point.column, point.related_slew,
                            point.constrained_slew, reference=point.reference, context=context, history="pulse")
    offset = chosen["pulse"].searches["pushout"].value
    seen, expected, state, rows = waveform(judge, pulse, offset, build / "waveform")
    indices = [context.netlist.nets.index(net) for net in NETS]
    record = {
        "generated_by": "tests/cases/record_history.py",
        "story": "the relaxed case of the pulse history at its pushout value; the voltages of the master's "
                 "clocked reset path from 1 ns before the related edge to 0.3 ns after it",
        "offset_ps": offset * 1e12, "related_time": expected.related_time,
        "stored": {net: state[index] for net, index in zip(NETS, indices)},
        "columns": ["time", *NETS],
        "rows": rows,
    }
    (FOLDER / "removal_pulse_waveform.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
