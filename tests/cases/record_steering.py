# usage, from the project root at a commit without local changes: python tests/cases/record_steering.py
import json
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

HERE = Path(__file__).resolve().parent

CASES = [
    ("hold_fall_0v90", 0.9, "D/hold_rising/fall_constraint/0/0",
     "hold_rising fall_constraint at the first slews, where the interpolated pass-fail probes stalled"),
    ("setup_rise_1v80", 1.8, "D/setup_rising/rise_constraint/0/0",
     "setup_rising rise_constraint at the first slews, a steep pushout curve"),
    ("setup_fall_slow_1v80", 1.8, "D/setup_rising/fall_constraint/2/2",
     "setup_rising fall_constraint at the last slews, where slow edges bend the pushout curve"),
    ("hold_rise_1v80", 1.8, "D/hold_rising/rise_constraint/1/1",
     "hold_rising rise_constraint at the middle slews"),
]

# offsets from each boundary found by the search, dense where a replay interpolates
FINE = [0.2e-12 * step for step in range(-10, 11)]
NEAR = [1e-12 * step for step in range(-12, 13) if abs(step) > 2]
ACROSS = 32


def commit() -> str:
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True).stdout.strip()
    if dirty:
        raise SystemExit("record_steering.py records at a commit, and the tree has local changes")
    return subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def sample(offset, seen, expected) -> dict:
    related = expected.related_time
    return {
        "offset_ps": offset * 1e12,
        "final": seen.final, "highest": seen.highest, "lowest": seen.lowest, "initial": seen.initial,
        "delay_ps": None if seen.crossing is None else (seen.crossing - related) * 1e12,
        "last_ps": None if seen.last is None else (seen.last - related) * 1e12,
    }


def record(kit, build, made, name, vdd, key, story) -> None:
    pool = Pool(build / name, 2, cache=False)
    context = Context.open(kit, lookup("dfxtp_1"), Corner("tt", vdd, 25), build / name, "extracted", pool)
    judge = constrain.Judge(pool, criteria.PUSHOUT)
    [point] = constrain.select(constrain.table_points(context), [key])

    # the search as the recording commit runs it, alone at its point
    constrain.reference_round(judge, [point])
    constrain.open_searches(point)
    first = {criterion: (search.passing, search.failing, search.cold)
             for criterion, search in point.searches.items()}
    constrain.run_searches(judge, [point], lambda *_: None)
    searched = {criterion: {"value_ps": search.value * 1e12, "transients": search.transients,
                            "widenings": search.widened, "probes_ps": [x * 1e12 for x in search.judged]}
                for criterion, search in point.searches.items()}

    passing, failing, cold = first["pass-fail"]
    offsets = set(point.evidence)
    offsets.update(failing + (passing - failing) * step / ACROSS for step in range(ACROSS + 1))
    for search in point.searches.values():
        offsets.update(search.value + shift for shift in FINE + NEAR)
    offsets = sorted(offsets)

    # every offset from the state that the search stored, as its later rounds run them
    outcomes = judge.simulate([(point, offset, point.reference, point.reference, constrain.STEPS_PER_D0)
                               for offset in offsets])
    expected = outcomes[0][1]
    data = {
        "generated_by": f"tests/cases/record_steering.py at commit {made}",
        "story": story,
        "corner": context.corner.name, "point": key,
        "fraction": criteria.PUSHOUT,
        "vdd": expected.vdd, "old": expected.old, "new": expected.new,
        "reference_delay_ps": point.reference * 1e12,
        "first_bracket_ps": {"passing": passing * 1e12, "failing": failing * 1e12,
                             "cold": [end * 1e12 for end in cold]},
        "searched": searched,
        "samples": [sample(offset, seen, expectation) for offset, (seen, expectation, _) in zip(offsets, outcomes)],
    }
    folder = HERE / "steering"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


def main() -> int:
    made = commit()
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    for name, vdd, key, story in CASES:
        record(kit, build, made, name, vdd, key, story)
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
