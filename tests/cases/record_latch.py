# usage, from the project root at a commit without local changes: python tests/cases/record_latch.py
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
from covet.judge import MAY_FAIL, STEPS_PER_D0, Judge, refined
from covet.pool import Pool

HERE = Path(__file__).resolve().parent
PS = 1e-12

# each scenario places its offset from the boundaries that a search of the same point finds
# first, and names the verdicts it must give
SCENARIOS = {
    "dlxtp_1": [
        ("D/setup_falling/rise_constraint/0/0", "setup_captures", lambda v: v["pushout"] + 3 * PS,
         {"pass-fail": True, "pushout": True},
         "D rises 3 ps before the pushout value ahead of GATE falling, and Q follows it in time"),
        ("D/setup_falling/rise_constraint/0/0", "setup_fails", lambda v: v["pass-fail"] - 3 * PS,
         {"pass-fail": False, "pushout": False},
         "D rises 3 ps short of the pass-fail value, and the closing latch keeps Q low"),
        ("D/hold_falling/rise_constraint/0/0", "hold_stays", lambda v: v["pushout"] + 3 * PS,
         {"pass-fail": True, "pushout": True},
         "D rises 3 ps after the pushout value behind GATE falling, and Q stays low"),
        ("D/hold_falling/rise_constraint/0/0", "hold_moves", lambda v: v["pass-fail"] - 50 * PS,
         {"pass-fail": False, "pushout": False},
         "D rises 50 ps short of the pass-fail value, while the latch still passes it, and Q goes high"),
    ],
    "dlclkp_1": [
        ("GATE/setup_rising/rise_constraint/0/0", "setup_pulses", lambda v: v["pushout"] + 3 * PS,
         {"pass-fail": True, "pushout": True},
         "GATE rises 3 ps past the pushout value ahead of CLK, and GCLK pulses with CLK high"),
        ("GATE/setup_rising/rise_constraint/0/0", "setup_does_not", lambda v: v["pass-fail"] - 50 * PS,
         {"pass-fail": False, "pushout": False},
         "GATE rises 50 ps short of the pass-fail value, after the latch closed, and GCLK stays low"),
        ("GATE/hold_rising/rise_constraint/0/0", "hold_stays_low", lambda v: v["pushout"] + 3 * PS,
         {"pass-fail": True, "pushout": True},
         "GATE rises 3 ps past the pushout value behind CLK, and GCLK stays low"),
        ("GATE/hold_rising/rise_constraint/0/0", "hold_glitches", lambda v: v["pass-fail"] - 3 * PS,
         {"pass-fail": False, "pushout": False},
         "GATE rises 3 ps short of the pass-fail value behind CLK, the closing latch still takes it, and "
         "GCLK leaves its low rail while CLK is high"),
    ],
}


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, check=True)
    if changes.stdout.strip():
        raise SystemExit("record_latch.py: the tree has local changes; record at a commit")
    return head.stdout.strip()


def main() -> int:
    made_at = commit()
    kit = kits.open_kit()
    build = Path(tempfile.mkdtemp(prefix="covet-record-"))
    pool = Pool(build, 1, cache=False)
    folder = HERE / "latch"
    folder.mkdir(exist_ok=True)
    for name, scenarios in SCENARIOS.items():
        context = Context.open(kit, lookup(name), Corner("tt", 1.8, 25), build, "extracted", pool)
        keys = list(dict.fromkeys(key for key, *_ in scenarios))
        outcome = constrain.characterise([context], criteria.PUSHOUT, keys)
        found = {chosen.key: chosen for chosen in outcome["points"]}
        judge = Judge(pool, criteria.PUSHOUT)
        for key, label, place, verdict, story in scenarios:
            chosen = found[key]
            values = {criterion: search.value for criterion, search in chosen.searches.items()}
            offset = place(values)
            # a whole relaxed case, as the direct check runs it
            chosen.state = None
            case, expected = judge.case(chosen, offset, chosen.reference, chosen.reference, STEPS_PER_D0)
            template, kind, required, data = chosen.deck(refined(chosen.reference, STEPS_PER_D0))
            measured = context.run(template, kind, [case], required, MAY_FAIL, **data)
            kept = {measure.rsplit("_", 1)[0]: value for measure, value in measured.items()
                    if not re.match(r"s\d+_", measure)}
            seen = criteria.observation({f"{measure}_c0": value for measure, value in kept.items()}, "c0")
            judged = criteria.judge(seen, expected, criteria.PUSHOUT)
            if judged != verdict:
                raise SystemExit(f"{name} {label}: judged {judged}, not {verdict}")
            record = {
                "generated_by": f"tests/cases/record_latch.py at commit {made_at}",
                "cell": context.cell.full_name, "corner": context.corner.name, "point": key,
                "story": story,
                "offset_ps": offset / PS,
                "searched_ps": {criterion: value / PS for criterion, value in values.items()},
                "fraction": criteria.PUSHOUT,
                "params": case["params"],
                "expected": {"vdd": expected.vdd, "old": expected.old, "new": expected.new,
                             "related_time": expected.related_time, "reference_delay": expected.reference_delay},
                "values": kept,
                "verdict": verdict,
            }
            (folder / f"{name}_{label}.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(build, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
