"""Writes the recorded cases under tests/cases from real ngspice runs of dfxtp_1.

Run from the project root: python tests/cases/record.py
The files it writes are generated; rerun this script rather than editing them.
"""
import json
import shutil
import sys
import tempfile
from pathlib import Path

from covet import constrain, criteria
from covet import kit as kits
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.pool import Pool, simulate

HERE = Path(__file__).resolve().parent

# setup_rising rise_constraint at 10 ps slews: pass-fail holds from about 41 ps, pushout from about 72 ps
SCENARIOS = [
    ("relaxed", 500e-12, {"pass-fail": True, "pushout": True},
     "data 500 ps ahead of the clock: Q rises at the relaxed delay"),
    ("pushed_out", 55e-12, {"pass-fail": True, "pushout": False},
     "data 55 ps ahead: Q reaches VDD but more than 10 % later than the relaxed delay"),
    ("late", 40e-12, {"pass-fail": False, "pushout": False},
     "data 40 ps ahead, just short of the pass-fail boundary: the master keeps the old value and Q stays at 0"),
    ("no_crossing", -100e-12, {"pass-fail": False, "pushout": False},
     "data 100 ps after the clock: Q never leaves 0"),
]


def main() -> int:
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 1, cache=False)
    context = Context.open(kit, lookup("dfxtp_1"), Corner("tt", 1.8, 25), build, "extracted", pool)
    judge = constrain.Judge(context, criteria.PUSHOUT)

    arc = context.cell.constraints[0]
    point = constrain.Point(arc, "setup", "rise", 0, 0, 10e-12, 10e-12)
    constrain.reference_round(judge, [point])

    folder = HERE / "criteria"
    folder.mkdir(exist_ok=True)
    for name, offset, verdict, story in SCENARIOS:
        case, expected = judge.case(point, offset, point.reference, point.reference, constrain.STEPS_PER_D0)
        values = context.run(
            constrain.TEMPLATE, "constraint", [case], constrain.REQUIRED, constrain.MAY_FAIL,
            related=arc.related, constrained=arc.pin, output=arc.output, tied={},
            load=judge.load(), half=context.vdd / 2,
        )
        record = {
            "generated_by": "tests/cases/record.py",
            "story": story,
            "offset_ps": offset * 1e12,
            "expected": {"vdd": expected.vdd, "old": expected.old, "new": expected.new,
                         "related_time": expected.related_time, "reference_delay": expected.reference_delay},
            "values": {key.rsplit("_", 1)[0]: value for key, value in values.items()},
            "verdict": verdict,
        }
        (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")

    # a whole log of a fail-end probe, whose crossing measure fails
    case, _ = judge.case(point, -200e-12, point.reference, point.reference, constrain.STEPS_PER_D0)
    decks = context.decks(constrain.TEMPLATE, "constraint", [case], constrain.REQUIRED, constrain.MAY_FAIL,
                          related=arc.related, constrained=arc.pin, output=arc.output, tied={},
                          load=judge.load(), half=context.vdd / 2)
    run = build / "log"
    simulate(decks[0], run)
    logs = HERE / "pool"
    logs.mkdir(exist_ok=True)
    text = (run / "deck.out").read_text()
    (logs / "fail_end.log").write_text(text.replace(str(build), "BUILD").replace(str(kit.root), "PDK"))
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
