# usage, from the project root: python tests/cases/record_pulse.py
import json
import shutil
import sys
import tempfile
from pathlib import Path

from covet import constrain, criteria, pulse
from covet import kit as kits
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.pool import Pool
from covet.judge import MAY_FAIL, STEPS_PER_D0, Judge, reference_round
from covet.search import lockstep

HERE = Path(__file__).resolve().parent

# widths placed from the boundaries that a search of the same point finds first
SCENARIOS = [
    ("wide", lambda values: values["pushout"] + 3e-12, {"pass-fail": True, "pushout": True},
     "3 ps wider than the pushout width: Q moves in time"),
    ("pushed_out", lambda values: 0.5 * (values["pass-fail"] + values["pushout"]),
     {"pass-fail": True, "pushout": False},
     "between the pass-fail and the pushout width: Q settles correctly but late"),
    ("short", lambda values: values["pass-fail"] - 3e-12, {"pass-fail": False, "pushout": False},
     "3 ps short of the pass-fail width: Q is wrong"),
]


def main() -> int:
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 1, cache=False)
    context = Context.open(kit, lookup("dfxtp_1"), Corner("tt", 1.8, 25), build, "extracted", pool)

    # high pulse capturing 1 and low pulse capturing 0, at the fastest clock slew
    points = [point for point in pulse.table_points(context)
              if point.row == 0 and (point.level, point.edge) in (("high", "rise"), ("low", "fall"))]
    judge = Judge(pool, criteria.PUSHOUT)
    reference_round(judge, points)
    pulse.open_searches(judge, points)
    lockstep([pulse.part(judge, points)], pool)

    folder = HERE / "pulse"
    folder.mkdir(exist_ok=True)
    for point in points:
        values = {criterion: point.value(criterion) for criterion in constrain.CRITERIA}
        for name, place, verdict, story in SCENARIOS:
            width = place(values)
            case, expected = judge.case(point, width, point.reference, point.reference, STEPS_PER_D0)
            measured = context.run(pulse.TEMPLATE, "pulse", [case], pulse.REQUIRED, MAY_FAIL,
                                   **point.deck(False)[3])
            record = {
                "generated_by": "tests/cases/record_pulse.py",
                "story": f"{point.level} pulse capturing {expected.new}, {story}",
                "width_ps": width * 1e12,
                "searched_ps": {criterion: value * 1e12 for criterion, value in values.items()},
                "expected": {"vdd": expected.vdd, "old": expected.old, "new": expected.new,
                             "related_time": expected.related_time, "reference_delay": expected.reference_delay},
                "values": {key.rsplit("_", 1)[0]: value for key, value in measured.items()},
                "verdict": verdict,
            }
            (folder / f"{point.level}_{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
