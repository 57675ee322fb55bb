# usage, from the project root: python tests/cases/record_clear.py
import json
import shutil
import sys
import tempfile
from pathlib import Path

from covet import delay
from covet import kit as kits
from covet.cells import lookup
from covet.context import Context
from covet.corners import Corner
from covet.pool import Pool

HERE = Path(__file__).resolve().parent

# positions on the cell's own delay grid
SCENARIOS = [
    ("fast", 0, 0, "the fastest RESET_B fall into the smallest load"),
    ("slow", 5, 5, "a slow RESET_B fall into a large load"),
]


def main() -> int:
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 1, cache=False)
    context = Context.open(kit, lookup("dfrtp_4"), Corner("tt", 1.8, 25), build, "extracted", pool)
    arc = next(arc for arc in context.cell.delays if arc.timing_type == "clear")
    scale = delay.time_scale(context, arc)
    slews = context.grids["delay"]["index_1"]
    loads = context.grids["delay"]["index_2"]
    thresholds = {key: float(value) for key, value in delay._thresholds(context, "fall").items()}

    folder = HERE / "clear"
    folder.mkdir(exist_ok=True)
    for name, row, column, story in SCENARIOS:
        slew = slews[row] * 1e-9
        phase = 4 * scale + 4 * context.full_ramp(slew)
        for _ in range(delay.DOUBLINGS + 1):
            case = delay.clear_case(context, "c0", slew, loads[column] * 1e-12, phase, scale)
            values = delay._run(context, arc, [case])
            if delay._clear_settled(values, "c0", context.vdd):
                break
            phase *= 2
        else:
            raise RuntimeError(f"the {name} clear case never settled")
        record = {
            "generated_by": "tests/cases/record_clear.py",
            "story": f"dfrtp_4 stores 1 with RESET_B high, then {story}",
            "slew_ns": slews[row], "load_pf": loads[column], "vdd": context.vdd,
            "thresholds": thresholds,
            "params": {key: float(value) for key, value in case["params"].items()},
            "fall_reference": case["fall_reference"], "first": float(case["first"]), "end": float(case["end"]),
            "values": {key.rsplit("_", 1)[0]: value for key, value in values.items()},
        }
        (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
