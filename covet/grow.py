"""Grows the constraint grid of one cell's library by the off-grid rule: characterise,
write the Liberty, search the centre of every grid cell and, where one misses, the
midpoints of its edges, then add the points that the rule names and start again,
until a round adds none. The additions hold for every constraint table of the
library, at every corner given here; covet/grids/CELL.json keeps those of the
extracted netlist and covet/grids/CELL.plain.json those of the plain one, since each
netlist is its own library."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import grid, release, results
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


def stored(cell: str, netlist: str) -> dict:
    """The grid file of a cell's netlist as it stands, or an empty one."""
    grid.added(cell, netlist)  # fails on a garbled file
    return grid.stored(cell, netlist) or {axis: [] for axis in grid.AXES}


def library(corners: str, vdd: str, temp: str, netlist: str) -> list:
    """The covet options of the library that the growth judges."""
    return ["--corner", corners, "--vdd", vdd, "--temp", temp, *(["--netlist", "plain"] if netlist == "plain" else [])]


def reports(cell: str, chosen: list, build: Path) -> list:
    """The off-grid report of each corner that one library's options name."""
    values = dict(zip(chosen[0::2], chosen[1::2]))
    root = build / "plain" if values.get("--netlist") == "plain" else build
    return [root / "checks" / corner.name / f"{cell}.offgrid.json"
            for corner in parse_corners(values["--corner"], values["--vdd"], values["--temp"])]


def read_report(path: Path) -> dict:
    report = results.read_object(path, f"covet check wrote no {path}")
    if not isinstance(report.get("failed"), int):
        raise RunError(f"{path} lacks its count of misses")
    return report


def one_round(cell: str, chosen: list, jobs: int, build: Path) -> int:
    """Characterise and write the library, then check it off the grid with growth; the
    number of centres that missed. A check that exits 1 without a miss in its reports
    failed otherwise, and stops the run."""
    characterise(cell, chosen, jobs, build)
    paths = reports(cell, chosen, build)
    for path in paths:
        path.unlink(missing_ok=True)
    status = covet(["check", "--cells", cell, *chosen, "--jobs", str(jobs), "--build", str(build),
                    "--offgrid", "--grow"], allowed=(0, 1))
    found = sum(read_report(path)["failed"] for path in paths)
    if (status == 1) != (found > 0):
        raise RunError(f"covet check of {cell} exited with status {status} and its reports hold {found} misses")
    return found


def grow(argv: list, cell: str, netlist: str, chosen: list, jobs: int, build: Path, rounds: int = ROUNDS) -> int:
    # the grid file is the generator's own output, and git names a new folder alone
    folder = grid.FOLDER.resolve()
    own = ([str(grid.path(cell, netlist).resolve().relative_to(Path.cwd().resolve())),
            f"{folder.relative_to(Path.cwd().resolve())}/"] if folder.is_relative_to(Path.cwd().resolve()) else [])
    changed = local_changes(tuple(own))
    if changed:
        raise RunError(f"the work tree has local changes ({changed[0]}); grow a grid from a commit")
    run = identity(argv, "python -m covet.grow")
    # a grid file that is there already is grown on, and its earlier rounds are kept
    earlier = stored(cell, netlist)
    history = list(earlier.get("rounds", []))
    spent = int(earlier.get("seconds", 0))
    first = len(history) + 1
    started = time.monotonic()
    for number in range(first, first + rounds):
        before = stored(cell, netlist)
        missed = one_round(cell, chosen, jobs, build)
        after = stored(cell, netlist)
        added = {axis: sorted(set(after.get(axis, [])) - set(before.get(axis, []))) for axis in grid.AXES}
        left = after.get("left_out", []) != before.get("left_out", [])
        history.append({"round": number, "run": run, "centres_missed": missed, "added": added,
                        "left_out_changed": left})
        # the rounds so far stay in the file, so that a stopped run can be grown on
        grid.path(cell, netlist).parent.mkdir(parents=True, exist_ok=True)
        grid.path(cell, netlist).write_text(json.dumps({**after, "rounds": history,
                                                        "seconds": round(time.monotonic() - started) + spent},
                                                       indent=1) + "\n")
        print(f"grow: round {number}: {missed} centres missed, added "
              + (", ".join(f"{axis} {value:g}" for axis in grid.AXES for value in added[axis]) or "nothing"),
              flush=True)
        if not any(added.values()) and not left:
            final = {**after, "generated_by": run, "rounds": history,
                     "seconds": round(time.monotonic() - started) + spent}
            grid.path(cell, netlist).parent.mkdir(parents=True, exist_ok=True)
            grid.path(cell, netlist).write_text(json.dumps(final, indent=1) + "\n")
            print(f"grow: {grid.path(cell, netlist)} written after {number} rounds", flush=True)
            return 1 if missed else 0
    raise RunError(f"the grid of {cell} still grew after {rounds} rounds")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m covet.grow", allow_abbrev=False,
                                     description="Grow the constraint grid of one cell until the off-grid check "
                                                 "passes or an arc is left out at the 7-point limit.")
    parser.add_argument("--cells", required=True, help="the one cell to grow (required)")
    parser.add_argument("--corner", default="tt", help="process corner (default: %(default)s)")
    parser.add_argument("--vdd", default="1.8", help="supply voltages (default: %(default)s)")
    parser.add_argument("--temp", default="25", help="temperatures (default: %(default)s)")
    parser.add_argument("--netlist", default="extracted", choices=grid.NETLISTS,
                        help="the netlist whose library is grown, on its own grid (default: %(default)s)")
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
        chosen = library(arguments.corner, arguments.vdd, arguments.temp, arguments.netlist)
        return grow(argv, cells[0].name, arguments.netlist, chosen, jobs, Path(arguments.build))
    except UsageError as error:
        print(f"grow: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"grow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
