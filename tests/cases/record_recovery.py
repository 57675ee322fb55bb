# usage, from the project root: python tests/cases/record_recovery.py
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

from covet import constrain, criteria
from covet import kit as kits
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.pool import Pool
from covet.judge import MAY_FAIL, STEPS_PER_D0, Judge

HERE = Path(__file__).resolve().parent

KEYS = ["RESET_B/recovery_rising/rise_constraint/0/0", "RESET_B/removal_rising/rise_constraint/0/0"]

# offsets placed from the boundaries that a search of the same point finds first
SCENARIOS = [
    ("late", lambda values: values["pushout"] + 3e-12, {"pass-fail": True, "pushout": True},
     "3 ps past the pushout value"),
    ("early", lambda values: values["pass-fail"] - 3e-12, {"pass-fail": False, "pushout": False},
     "3 ps short of the pass-fail value"),
]
STORIES = {
    ("setup", "late"): "RESET_B released early enough before CLK: Q captures the 1 in time",
    ("setup", "early"): "RESET_B released too close to CLK: the flop is still cleared and Q stays 0",
    ("hold", "late"): "RESET_B held long enough after CLK: Q stays cleared",
    ("hold", "early"): "RESET_B released too soon after CLK: the flop captures the 1 and Q rises",
}


def main() -> int:
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 1, cache=False)
    context = Context.open(kit, lookup("dfrtp_4"), Corner("tt", 1.8, 25), build, "extracted", pool)
    outcome = constrain.characterise([context], criteria.PUSHOUT, KEYS)
    judge = Judge(pool, criteria.PUSHOUT)

    folder = HERE / "recovery"
    folder.mkdir(exist_ok=True)
    for point in outcome["points"]:
        values = {criterion: search.value for criterion, search in point.searches.items()}
        for name, place, verdict, story in SCENARIOS:
            offset = place(values)
            case, expected = judge.case(point, offset, point.reference, point.reference, STEPS_PER_D0)
            stored = point.state is not None
            required = constrain.REQUIRED if stored else (
                *constrain.REQUIRED, *(f"s{index}" for index in range(len(context.netlist.nets))))
            measured = context.run(constrain.TEMPLATE, "constraint", [case], required, MAY_FAIL,
                                   **dict(point.deck(False)[3], stored=stored))
            record = {
                "generated_by": "tests/cases/record_recovery.py",
                "story": f"{point.arc.timing_types[point.kind]}, {STORIES[(point.kind, name)]}, {story}",
                "offset_ps": offset * 1e12,
                "searched_ps": {criterion: value * 1e12 for criterion, value in values.items()},
                "expected": {"vdd": expected.vdd, "old": expected.old, "new": expected.new,
                             "related_time": expected.related_time, "reference_delay": expected.reference_delay},
                "values": {key.rsplit("_", 1)[0]: value for key, value in measured.items()
                           if not re.match(r"s\d+_", key)},
                "verdict": verdict,
            }
            (folder / f"{point.arc.timing_types[point.kind]}_{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
