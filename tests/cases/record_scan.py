# usage, from the project root of a work tree without local changes: python tests/cases/record_scan.py
import json
import re
import shutil
import subprocess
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

# setup of a rising edge at 10 ps slews, SCE at both polarities, the point of design review row 20
KEYS = ["SCE/setup_rising/rise_constraint/0/0/0", "SCE/setup_rising/rise_constraint/0/0/1",
        "D/setup_rising/rise_constraint/0/0", "SCD/setup_rising/rise_constraint/0/0"]

# offsets placed from the boundaries that a search of the same point finds first
SCENARIOS = [
    ("late", lambda values: values["pushout"] + 3e-12, {"pass-fail": True, "pushout": True},
     "3 ps past the pushout value: Q takes the selected input in time"),
    ("early", lambda values: values["pass-fail"] - 3e-12, {"pass-fail": False, "pushout": False},
     "3 ps short of the pass-fail value: Q keeps its old value"),
]


def setting(point) -> tuple:
    if point.arc.select:
        return (f"sce_with_d_{point.polarity}",
                f"SCE rising before CLK with D = {point.polarity} and SCD = {1 - point.polarity}")
    other = point.arc.complement[0]
    return (f"{point.arc.pin.lower()}_when_{point.arc.when.replace('!', 'not_').lower()}",
            f"{point.arc.pin} rising before CLK when {point.arc.when}, with {other} = 0")


def main() -> int:
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip():
        print("record_scan: the work tree has local changes; record from a commit", file=sys.stderr)
        return 1
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 1, cache=False)
    context = Context.open(kit, lookup("sdfxtp_1"), Corner("tt", 1.8, 25), build, "extracted", pool)
    outcome = constrain.characterise([context], criteria.PUSHOUT, KEYS)
    judge = Judge(pool, criteria.PUSHOUT)

    folder = HERE / "scan"
    folder.mkdir(exist_ok=True)
    for point in outcome["points"]:
        values = {criterion: search.value for criterion, search in point.searches.items()}
        stem, story = setting(point)
        for name, place, verdict, ending in SCENARIOS:
            offset = place(values)
            case, expected = judge.case(point, offset, point.reference, point.reference, STEPS_PER_D0)
            stored = point.state is not None
            required = constrain.REQUIRED if stored else (
                *constrain.REQUIRED, *(f"s{index}" for index in range(len(context.netlist.nets))))
            measured = context.run(constrain.TEMPLATE, "constraint", [case], required, MAY_FAIL,
                                   **dict(point.deck(False)[3], stored=stored))
            record = {
                "generated_by": f"tests/cases/record_scan.py at commit {commit}",
                "story": f"{story}, {ending}",
                "point": point.key,
                "levels": {name: int(value) for name, value in case["params"].items() if name.startswith("h")},
                "offset_ps": offset * 1e12,
                "searched_ps": {criterion: value * 1e12 for criterion, value in values.items()},
                "expected": {"vdd": expected.vdd, "old": expected.old, "new": expected.new,
                             "related_time": expected.related_time, "reference_delay": expected.reference_delay},
                "values": {key.rsplit("_", 1)[0]: value for key, value in measured.items()
                           if not re.match(r"s\d+_", key)},
                "verdict": verdict,
            }
            (folder / f"{stem}_{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
