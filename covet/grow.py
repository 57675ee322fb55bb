"""Grows the constraint grid of one cell by the off-grid rule: characterise, write the
Liberty, search the centre of every grid cell and, where one misses, the midpoints
of its edges, then add the points that the rule names and start again, until a
round adds none. The additions hold for every constraint table of the cell, at every
corner and netlist given here, and covet/grids/CELL.json keeps them."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import grid, release
from .cells import parse_cells
from .configuration import BUILD
from .corners import parse_corners
from .errors import RunError, UsageError
from .release import identity, local_changes

# an axis of 3 points reaches MOST_POINTS after 4 rounds that each add one point, a round
# may leave arcs out without adding one, and one more round shows that the last changes pass
ROUNDS = 6


def covet(arguments: list, allowed=(0,)) -> int:
    return release.covet(arguments, allowed, label="grow")


def characterise(cell: str, chosen: list, jobs: int, build: Path) -> None:
    """covet constrain and covet sheet of one library."""
    plain = "--netlist" in chosen
    covet(["constrain", "--cells", cell, *chosen, "--jobs", str(jobs), "--build", str(build)])
    covet(["sheet", "--cells", cell, *(["--netlist", "plain"] if plain else []), "--build", str(build),
           "--out", f"{build / 'plain' if plain else build}/"])


def shares(options: list, jobs: int) -> list:
    """The jobs of each library characterised at once, by its corners, at least one each."""
    weights = [len(dict(zip(chosen[0::2], chosen[1::2]))["--vdd"].split(",")) for chosen in options]
    given = [max(1, jobs * weight // sum(weights)) for weight in weights]
    return given


def stored(cell: str) -> dict:
    """The grid file of a cell as it stands, or an empty one."""
    grid.added(cell)  # fails on a garbled file
    return grid.stored(cell) or {axis: [] for axis in grid.AXES}


def libraries(corners: str, vdd: str, temp: str, plain_vdd: str | None) -> list:
    """The covet options of each library that the growth judges."""
    chosen = [["--corner", corners, "--vdd", vdd, "--temp", temp]]
    if plain_vdd:
        chosen.append(["--corner", corners, "--vdd", plain_vdd, "--temp", temp, "--netlist", "plain"])
    return chosen


def reports(cell: str, chosen: list, build: Path) -> list:
    """The off-grid report of each corner that one library's options name."""
    values = dict(zip(chosen[0::2], chosen[1::2]))
    root = build / "plain" if values.get("--netlist") == "plain" else build
    return [root / "checks" / corner.name / f"{cell}.offgrid.json"
            for corner in parse_corners(values["--corner"], values["--vdd"], values["--temp"])]


def read_report(path: Path) -> dict:
    if not path.is_file():
        raise RunError(f"covet check wrote no {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"unreadable {path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("failed"), int):
        raise RunError(f"{path} lacks its count of misses")
    return report


def one_round(cell: str, options: list, jobs: int, build: Path) -> int:
    """Characterise and write every library, then check each off the grid with growth;
    the number of centres that missed. A check that exits 1 without a miss in its
    reports failed otherwise, and stops the run."""
    # the libraries are characterised at once, each with its share of the jobs; the checks
    # run one after another, because each adds to the same grid file
    with ThreadPoolExecutor(max_workers=len(options)) as running:
        done = [running.submit(characterise, cell, chosen, share, build)
                for chosen, share in zip(options, shares(options, jobs))]
        for future in done:
            future.result()
    missed = 0
    for chosen in options:
        paths = reports(cell, chosen, build)
        for path in paths:
            path.unlink(missing_ok=True)
        status = covet(["check", "--cells", cell, *chosen, "--jobs", str(jobs), "--build", str(build),
                        "--offgrid", "--grow"], allowed=(0, 1))
        found = sum(read_report(path)["failed"] for path in paths)
        if (status == 1) != (found > 0):
            raise RunError(f"covet check of {cell} exited with status {status} and its reports hold {found} misses")
        missed += found
    return missed


def grow(argv: list, cell: str, options: list, jobs: int, build: Path, rounds: int = ROUNDS) -> int:
    # the grid file is the generator's own output, and git names a new folder alone
    folder = grid.FOLDER.resolve()
    own = ([str(grid.path(cell).resolve().relative_to(Path.cwd().resolve())),
            f"{folder.relative_to(Path.cwd().resolve())}/"] if folder.is_relative_to(Path.cwd().resolve()) else [])
    changed = local_changes(tuple(own))
    if changed:
        raise RunError(f"the work tree has local changes ({changed[0]}); grow a grid from a commit")
    run = identity(argv, "python -m covet.grow")
    # a grid file that is there already is grown on, and its earlier rounds are kept
    earlier = stored(cell)
    history = list(earlier.get("rounds", []))
    spent = int(earlier.get("seconds", 0))
    first = len(history) + 1
    started = time.monotonic()
    for number in range(first, first + rounds):
        before = stored(cell)
        missed = one_round(cell, options, jobs, build)
        after = stored(cell)
        added = {axis: sorted(set(after.get(axis, [])) - set(before.get(axis, []))) for axis in grid.AXES}
        left = after.get("left_out", []) != before.get("left_out", [])
        history.append({"round": number, "run": run, "centres_missed": missed, "added": added,
                        "left_out_changed": left})
        # the rounds so far stay in the file, so that a stopped run can be grown on
        grid.path(cell).parent.mkdir(parents=True, exist_ok=True)
        grid.path(cell).write_text(json.dumps({**after, "rounds": history,
                                               "seconds": round(time.monotonic() - started) + spent},
                                              indent=1) + "\n")
        print(f"grow: round {number}: {missed} centres missed, added "
              + (", ".join(f"{axis} {value:g}" for axis in grid.AXES for value in added[axis]) or "nothing"),
              flush=True)
        if not any(added.values()) and not left:
            final = {**after, "generated_by": run, "rounds": history,
                     "seconds": round(time.monotonic() - started) + spent}
            grid.path(cell).parent.mkdir(parents=True, exist_ok=True)
            grid.path(cell).write_text(json.dumps(final, indent=1) + "\n")
            print(f"grow: {grid.path(cell)} written after {number} rounds", flush=True)
            return 1 if missed else 0
    raise RunError(f"the grid of {cell} still grew after {rounds} rounds")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m covet.grow", allow_abbrev=False,
                                     description="Grow the constraint grid of one cell until the off-grid check "
                                                 "passes or an arc is left out at the 7-point limit.")
    parser.add_argument("--cells", required=True, help="the one cell to grow (required)")
    parser.add_argument("--corner", default="tt", help="process corner (default: %(default)s)")
    parser.add_argument("--vdd", default="1.8", help="supply voltages of the extracted netlist (default: %(default)s)")
    parser.add_argument("--temp", default="25", help="temperatures (default: %(default)s)")
    parser.add_argument("--plain-vdd", default=None,
                        help="supply voltages of the plain netlist, whose library is judged too (default: none)")
    parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))),
                        help="decks simulated at once (default: %(default)s, the cores this process may run on)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        cells = parse_cells(arguments.cells)
        if len(cells) != 1:
            raise UsageError("grow one cell at a time")
        try:
            jobs = int(arguments.jobs)
        except ValueError:
            raise UsageError(f"malformed --jobs '{arguments.jobs}'") from None
        if jobs < 1:
            raise UsageError("--jobs must be at least 1")
        options = libraries(arguments.corner, arguments.vdd, arguments.temp, arguments.plain_vdd)
        return grow(argv, cells[0].name, options, jobs, Path(arguments.build))
    except UsageError as error:
        print(f"grow: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"grow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
