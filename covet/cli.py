import argparse
import functools
import json
import os
import shlex
import subprocess
import sys
import textwrap
import time
from pathlib import Path

from . import checks, constrain, delay, grid, pulse, results, sheet
from . import netlist as netlists
from . import kit as kits
from .cells import PREFIX, parse_cells
from .context import Context, build_root
from .corners import PROCESSES, parse_corners
from .errors import RunError, UsageError
from .interrupt import Interrupted, release, stop_descendants, trap
from .pool import Pool
from .progress import Progress


class HelpFormatter(argparse.HelpFormatter):
    # wrap help text at spaces alone, so that pass-fail, option names and paths stay whole
    def _split_lines(self, text, width):
        return textwrap.wrap(" ".join(text.split()), width, break_on_hyphens=False, break_long_words=False)

    def _fill_text(self, text, width, indent):
        return textwrap.fill(" ".join(text.split()), width, initial_indent=indent, subsequent_indent=indent,
                             break_on_hyphens=False, break_long_words=False)


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        kwargs.setdefault("allow_abbrev", False)
        kwargs.setdefault("formatter_class", HelpFormatter)
        super().__init__(*args, **kwargs)

    def error(self, message):
        raise UsageError(message)

    def parse_known_args(self, args=None, namespace=None):
        # argparse reports a missing required option before an unknown one, so --cel alone
        # would read as a missing --cells. The parse is repeated without required options
        # to name the unknown one first.
        try:
            return super().parse_known_args(args, namespace)
        except UsageError as error:
            if not str(error).startswith("the following arguments are required"):
                raise
            required = [action for action in self._actions if action.required]
            for action in required:
                action.required = False
            try:
                _, extras = super().parse_known_args(args, namespace)
            except UsageError:
                extras = []
            finally:
                for action in required:
                    action.required = True
            unknown = [item for item in extras if item.startswith("-")]
            if unknown:
                raise UsageError(f"unrecognized arguments: {' '.join(unknown)}") from None
            raise


def _jobs(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise UsageError(f"malformed --jobs '{text}'") from None
    if value < 1:
        raise UsageError(f"--jobs must be at least 1, not {value}")
    return value


def _fraction(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"malformed --pushout '{text}'") from None
    if not 0.0 < value < 1.0:
        raise UsageError(f"--pushout {value} is outside 0 to 1")
    return value


def _cells(parser, meaning):
    parser.add_argument("--cells", "--cell", dest="cells", required=True, metavar="CELL[,CELL...]",
                        help=f"{meaning}, each by its short or full name (dfxtp_1 or {PREFIX}dfxtp_1) (required)")


def _corners(parser):
    parser.add_argument("--corner", default="tt", metavar="PROCESS",
                        help=f"process corner, {', '.join(PROCESSES)} only (default: %(default)s)")
    parser.add_argument("--vdd", default="1.8", metavar="V[,V...]",
                        help="supply voltages in V, whole 10 mV steps from 0.01 to 1.95 (default: %(default)s)")
    parser.add_argument("--temp", default="25", metavar="T[,T...]",
                        help="temperatures in degrees C, whole degrees from -55 to 150 (default: %(default)s)")


def _netlist(arguments) -> str:
    if arguments.netlist not in ("extracted", "plain"):
        raise UsageError(f"unknown netlist kind {arguments.netlist}: use extracted or plain")
    return arguments.netlist


def _common(parser, simulates=True):
    # taskset and cgroup cpusets narrow the affinity mask, which cpu_count ignores
    if simulates:
        parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))), metavar="N",
                            help="decks simulated at once, each ngspice on one thread (default: %(default)s, "
                                 "the cores this process may run on)")
    parser.add_argument("--kit", default=kits.KIT,
                        help=f"kit under $PDK_ROOT, {kits.KIT} only (default: %(default)s)")
    parser.add_argument("--netlist", default="extracted", metavar="KIND",
                        help="extracted (Magic extraction of the kit's GDS) or plain (the kit's SPICE netlist) "
                             "(default: %(default)s)")
    parser.add_argument("--build", default="build", metavar="BUILD",
                        help="folder of results, caches and run folders, those of the plain netlist in "
                             "BUILD/plain (default: %(default)s)")


def parser() -> argparse.ArgumentParser:
    criteria = " and ".join(constrain.CRITERIA)
    top = Parser(prog="covet", description="Setup and hold characterisation of the sky130_fd_sc_hd sequential "
                                           "cells with ngspice, written as Liberty.")
    commands = top.add_subparsers(dest="command", parser_class=Parser, metavar="COMMAND")

    run = commands.add_parser(
        "constrain", help="search setup and hold, measure output arcs and capacitance",
        description=f"Search setup and hold at every constraint table point under both criteria, {criteria}, "
                    "then measure the output arcs and the input capacitances. Results go under "
                    "BUILD/results.")
    _cells(run, "cells to characterise")
    _corners(run)
    run.add_argument("--pushout", default="0.10", metavar="F",
                     help="fraction f of the pushout criterion, above 0 and below 1 (default: %(default)s)")
    run.add_argument("--points", metavar="KEY[,KEY...]",
                     help="table points PIN/TIMING_TYPE/TABLE/ROW/COLUMN to search again, replacing their "
                          "rows in the existing results (default: every point, searched afresh)")
    _common(run)

    check = commands.add_parser(
        "check", help="check results and Liberty against fresh simulations",
        description="Check the results and the written Liberty against fresh simulations of the source "
                    "netlist. Each check writes its report under BUILD/checks and prints every miss.")
    _cells(check, "cells to check")
    _corners(check)
    check.add_argument("--direct", action="store_true",
                       help=f"transients 2 ps either side of each tabled value, under both criteria, {criteria} "
                            "(default: off)")
    check.add_argument("--reference", action="store_true",
                       help="D0 of the setup points at the smallest slews against the output-arc deck "
                            "(default: off)")
    check.add_argument("--offgrid", action="store_true",
                       help="searches at the centre of every grid cell under the criterion the Liberty "
                            "states, against interpolation of its table (default: off)")
    check.add_argument("--grow", action="store_true",
                       help="with --offgrid, also search the edges of each cell that misses and add the "
                            "index values it needs to covet/grids/CELL.json (default: off)")
    check.add_argument("--tables", metavar="TABLE[,TABLE...]",
                       help="with --offgrid, the constraint tables PIN/TIMING_TYPE/TABLE to search, such as "
                            "D/setup_rising/rise_constraint (default: every table)")
    check.add_argument("--kit-points", action="store_true",
                       help="with --direct, check only the table points and pulse widths at the kit's own "
                            "index values, the fixed subset that CI runs on a grown grid (default: every point)")
    check.add_argument("--points", metavar="KEY[,KEY...]",
                       help="table points PIN/TIMING_TYPE/TABLE/ROW/COLUMN and pulse widths "
                            "PIN/min_pulse_width/TABLE/ROW/EDGE, with /clock_LEVEL for a clear pin, for --direct to check "
                            "(default: every point)")
    _common(check)

    write = commands.add_parser(
        "sheet", help="write Liberty from the results",
        description="Write the Liberty of each cell at every corner that has results under BUILD, "
                    "without simulating.")
    _cells(write, "cells to write")
    write.add_argument("--out", default="build", metavar="OUT",
                       help="folder that receives OUT/lib/CORNER/FULL_CELL_NAME.lib (default: %(default)s)")
    write.add_argument("--criterion", default="pushout", metavar="NAME",
                       help=f"criterion of the constraint tables, {' or '.join(constrain.CRITERIA)} "
                            "(default: %(default)s)")
    _common(write, simulates=False)

    netlist = commands.add_parser(
        "extract", help="extract the cells' netlists from the kit's layout",
        description="Extract each cell from the kit's GDS with Magic into BUILD/extracted/FULL_CELL_NAME.sp, "
                    "the netlist that the other commands and signoff simulate. A netlist whose inputs are "
                    "unchanged is kept.")
    _cells(netlist, "cells to extract")
    netlist.add_argument("--kit", default=kits.KIT,
                         help=f"kit under $PDK_ROOT, {kits.KIT} only (default: %(default)s)")
    netlist.add_argument("--build", default="build", metavar="BUILD",
                         help="folder that receives BUILD/extracted (default: %(default)s)")
    return top


def run_identity(argv) -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "no commit", ""
    return f"{commit}{' with local changes' if dirty else ''}: covet {shlex.join(argv)}"


def _file_errors(command):
    # a file or folder that cannot be made, read or written fails the run with one line naming it
    @functools.wraps(command)
    def checked(arguments, argv):
        try:
            return command(arguments, argv)
        except OSError as error:
            if error.filename is None:
                raise RunError(str(error)) from error
            raise RunError(f"{error.filename}: {error.strerror}") from error
    return checked


def _points(text):
    if text is None:
        return None
    keys = [item.strip() for item in text.split(",")]
    if any(not key for key in keys):
        raise UsageError(f"malformed --points list '{text}'")
    return keys


@_file_errors
def constrain_command(arguments, argv) -> int:
    kit = kits.open_kit(arguments.kit)
    cells = parse_cells(arguments.cells)
    corners = parse_corners(arguments.corner, arguments.vdd, arguments.temp)
    fraction = _fraction(arguments.pushout)
    jobs = _jobs(arguments.jobs)
    _netlist(arguments)

    build = Path(arguments.build)
    identity = run_identity(argv)
    keys = _points(arguments.points)
    if keys is not None:
        for cell in cells:
            constrain.check_keys(cell, keys)
            for corner in corners:
                # points searched again join tables of the fraction their header states
                path = results.constrain_path(build_root(build, arguments.netlist), corner.name, cell.name)
                stated = constrain.stated_fraction(constrain.read_csv(path)[0], str(path))
                if abs(stated - fraction) > 1e-9:
                    raise UsageError(f"--pushout {fraction:g} differs from f = {stated:g} in {path}")
    pool = Pool(build_root(build, arguments.netlist), jobs)
    contexts = [Context.open(kit, cell, corner, build, arguments.netlist, pool)
                for cell in cells for corner in corners]

    if keys is not None:
        # a few points searched again in place, the rest of the results kept
        earlier = {}
        for context in contexts:
            path = constrain.results_path(context)
            earlier[id(context)] = (constrain.read_csv(path), constrain.read_probes(constrain.probes_path(path)))
        outcome = constrain.characterise(contexts, fraction, keys)
        for context in contexts:
            (comments, rows), probes = earlier[id(context)]
            path = constrain.results_path(context)
            points = [point for point in outcome["points"] if point.context is context]
            lines = [*comments, f"searched again: {', '.join(keys)}, transients "
                                f"{sum(point.runs for point in points)}, command: {identity}"]
            constrain.write_csv(path, lines, points, rows)
            constrain.write_probes(constrain.probes_path(path), points, probes)
        return 0

    progress = Progress(pool, ", ".join(f"{context.cell.name} {context.corner.name}" for context in contexts))
    pulses = pulse.Widths(contexts)
    outcome = constrain.characterise(contexts, fraction, companions=(pulses,), progress=progress)
    pulse_points = pulses.points
    widths = {"points": pulse_points, "rounds": 1, "reference": "the relaxed cases of the constraint search",
              "lockstep": f"the {outcome['rounds']} rounds of the constraint search"}
    for context in contexts:
        path = constrain.results_path(context)
        points = [point for point in outcome["points"] if point.context is context]
        lines = constrain.header_lines(context, fraction, outcome, identity)
        constrain.write_csv(path, lines, points)
        constrain.write_probes(constrain.probes_path(path), points)
        pulse.write_csv(pulse.results_path(context), pulse.header_lines(context, fraction, widths, identity),
                        [point for point in pulse_points if point.context is context])

    for context in contexts:
        started = time.monotonic()
        cell, corner = context.cell, context.corner
        progress = Progress(pool, f"{cell.name} {corner.name}")
        rows, scale = delay.characterise(context, progress)
        results.write_rows(results.delay_path(context.build, corner.name, cell.name),
                           [f"cell {cell.full_name} corner {corner.name} netlist {context.netlist_kind}",
                            f"command: {identity}"], delay.DELAY_COLUMNS, rows)
        capacitances = delay.capacitance(context, scale, progress)
        results.write_rows(results.capacitance_path(context.build, corner.name, cell.name),
                           [f"cell {cell.full_name} corner {corner.name} netlist {context.netlist_kind}",
                            f"command: {identity}"], delay.CAPACITANCE_COLUMNS, capacitances)
        print(f"{cell.name} {corner.name}: output arcs and capacitance in {time.monotonic() - started:.0f} s",
              file=sys.stderr)
    print(summary(pool), file=sys.stderr)
    return 0


def summary(pool) -> str:
    if pool.decks_run:
        return (f"{pool.decks_run} decks run, {pool.cache_hits} from the cache, "
                f"model loading {100 * pool.load_share:.0f} % of simulator time")
    return f"all {pool.cache_hits} decks came from the cache, so every figure comes from the runs that made them"


def check_inputs(root: Path, cell, corner: str, chosen: list, pulses: bool = True) -> list:
    """The result and Liberty files that the chosen checks of one cell and corner read."""
    constraints = results.constrain_path(root, corner, cell.name)
    needed = [constraints]
    if "direct" in chosen:
        needed.append(constrain.probes_path(constraints))
        if pulses:
            needed.append(results.pulse_path(root, corner, cell.name))
    if "direct" in chosen or "offgrid" in chosen:
        needed.append(sheet.liberty_path(root, corner, cell))
    return needed


def settle_growth(cell: str, netlist: str, demands: dict, worsts: dict, index: dict, identity: str) -> None:
    """Store the points that the missing centres of a cell ask for, those of the worst
    errors first where they do not all fit, and leave out at its corner each arc that
    would need more than grid.MOST_POINTS on an axis."""
    if not demands:
        return
    extra = grid.added(cell, netlist)
    additions, left = grid.settle(index, demands, {key: item["excess"] for key, item in worsts.items()})
    entries = []
    for corner, arc in sorted(left):
        item = worsts[(corner, arc)]
        entries.append({"arc": arc, "corner": corner, "netlist": netlist, "table": item["table"],
                        "error_ps": round(item["error_ps"], 3), "bound_ps": round(item["bound_ps"], 3)})
        print(f"left out {cell} {arc} at {corner} ({netlist}): its tables would need more than "
              f"{grid.MOST_POINTS} points on an axis, worst error {item['error_ps']:+.2f} ps against "
              f"{item['bound_ps']:.2f} ps in {item['table']}")
    points = {axis: sorted({*extra[axis], *additions[axis]}) for axis in grid.AXES}
    path = grid.write(cell, points, identity, entries, netlist)
    found = [f"{axis} {value:g}" for axis in grid.AXES for value in additions[axis] if value not in extra[axis]]
    print(f"grid points added for {cell}: {', '.join(found) or 'none'} ({path})")


@_file_errors
def check_command(arguments, argv) -> int:
    kit = kits.open_kit(arguments.kit)
    cells = parse_cells(arguments.cells)
    corners = parse_corners(arguments.corner, arguments.vdd, arguments.temp)
    jobs = _jobs(arguments.jobs)
    _netlist(arguments)
    chosen = [name for name in ("direct", "reference", "offgrid") if getattr(arguments, name)]
    if not chosen:
        raise UsageError("no check chosen: give --direct, --reference or --offgrid")
    if arguments.grow and "offgrid" not in chosen:
        raise UsageError("--grow applies to --offgrid alone")
    keys = _points(arguments.points)
    if keys is not None and chosen != ["direct"]:
        raise UsageError("--points applies to --direct alone")
    only = None if arguments.tables is None else [name.strip() for name in arguments.tables.split(",")
                                                   if name.strip()]
    if only is not None and (chosen != ["offgrid"] or arguments.grow or not only):
        raise UsageError("--tables names at least one table and applies to --offgrid alone, without --grow")
    if arguments.kit_points and "direct" not in chosen:
        raise UsageError("--kit-points applies to --direct alone")
    if arguments.kit_points and keys is not None:
        raise UsageError("--kit-points and --points are not given together")
    pulse_keys = None
    if keys is not None:
        constraint_keys, pulse_keys = pulse.split_keys(keys)
        for cell in cells:
            constrain.check_keys(cell, constraint_keys)
            pulse.check_keys(cell, pulse_keys)

    # every file the checks read is looked for before Magic or ngspice runs
    build = Path(arguments.build)
    root = build_root(build, arguments.netlist)
    for cell in cells:
        for corner in corners:
            for path in check_inputs(root, cell, corner.name, chosen, pulses=keys is None or bool(pulse_keys)):
                if not path.is_file():
                    made_by = "covet sheet" if path.suffix == ".lib" else "covet constrain"
                    raise RunError(f"missing {path}: run {made_by} first")

    failed = 0
    demands, worsts, indices = {}, {}, {}
    for cell in cells:
        for corner in corners:
            pool = Pool(build_root(build, arguments.netlist), jobs, cache=False)
            source = netlists.source_netlist(kit, cell.name, build, arguments.netlist)
            context = Context.open(kit, cell, corner, build, arguments.netlist, pool, netlist_path=source)
            for name in chosen:
                if name == "direct":
                    report = checks.direct(context, keys, kit_points=arguments.kit_points)
                elif name == "reference":
                    report = checks.reference(context)
                else:
                    report = checks.offgrid(context, grow=arguments.grow, only=only)
                    indices[cell.name] = {axis: context.grids["constraint"][axis] for axis in grid.AXES}
                    for table, asked in report["asked"].items():
                        found = demands.setdefault(cell.name, {}).setdefault((corner.name, checks.arc_of(table)),
                                                                             {axis: set() for axis in grid.AXES})
                        for axis in grid.AXES:
                            found[axis].update(asked[axis])
                    for item in report["items"]:
                        if item["place"] == "centre":
                            key = (corner.name, checks.arc_of(item["table"]))
                            known = worsts.setdefault(cell.name, {}).get(key)
                            if known is None or item["excess"] > known["excess"]:
                                worsts[cell.name][key] = item
                path = checks.write(report, checks.check_path(context.build, corner.name, cell.name, name))
                judged = report["points"] if name == "offgrid" else len(report["items"])
                if name == "offgrid" and not judged:
                    print(f"{name} {cell.name} {corner.name}: nothing to judge, every constraint arc is left out "
                          f"here ({grid.path(cell.name, arguments.netlist).name}: "
                          f"{', '.join(entry['arc'] for entry in report['left_out'])}) ({path})")
                else:
                    print(f"{name} {cell.name} {corner.name}: {judged - report['failed']} of {judged} "
                          f"{'centres' if name == 'offgrid' else 'items'} pass ({path})")
                for item in report["items"]:
                    if not item["ok"]:
                        label = "miss" if item.get("place", "centre") == "centre" else "edge off its bound"
                        print(f"  {label}: {json.dumps(item)}")
                failed += report["failed"]

    if arguments.grow:
        for cell in cells:
            settle_growth(cell.name, arguments.netlist, demands.get(cell.name, {}), worsts.get(cell.name, {}),
                          indices.get(cell.name, {}), run_identity(argv))
    return 1 if failed else 0


@_file_errors
def sheet_command(arguments, argv) -> int:
    kit = kits.open_kit(arguments.kit)
    cells = parse_cells(arguments.cells)
    _netlist(arguments)
    if arguments.criterion not in constrain.CRITERIA:
        raise UsageError(f"unknown criterion {arguments.criterion}: use {' or '.join(constrain.CRITERIA)}")
    for cell in cells:
        written = sheet.write_sheets(kit, cell, Path(arguments.build), arguments.netlist, Path(arguments.out),
                                     arguments.criterion, run_identity(argv))
        for path in written:
            print(path)
    return 0


@_file_errors
def extract_command(arguments, argv) -> int:
    kit = kits.open_kit(arguments.kit)
    cells = parse_cells(arguments.cells)
    for cell in cells:
        print(netlists.source_netlist(kit, cell.name, Path(arguments.build)))
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    previous = trap()
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "constrain":
            return constrain_command(arguments, argv)
        if arguments.command == "check":
            return check_command(arguments, argv)
        if arguments.command == "sheet":
            return sheet_command(arguments, argv)
        if arguments.command == "extract":
            return extract_command(arguments, argv)
        raise UsageError("a command is needed: constrain, sheet, check or extract")
    except UsageError as error:
        print(f"covet: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"covet: {error}", file=sys.stderr)
        return 1
    except Interrupted as interruption:
        # loky can start workers again while it shuts down
        running = stop_descendants()
        outcome = f"processes {' '.join(map(str, running))} still running" if running else \
            "workers and ngspice runs stopped"
        print(f"covet: interrupted by {interruption}, {outcome}", file=sys.stderr)
        return interruption.status
    finally:
        release(previous)
