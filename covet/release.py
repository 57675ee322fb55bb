import argparse
import json
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from liberty.parser import parse_liberty

from . import grid, report, results, sheet
from .cells import CATALOGUE, PREFIX, lookup
from .configuration import (BUILD, CONFIGURATION, VARIABLE, Configuration, ReleaseCorner, committed_cells,
                            read_configuration)
from .errors import RunError, UsageError
from .liberty import DELAY_TYPES

PENDING = Path("signoff/pending")
REPORT = Path("reports/library.md")
PASSES = 4
HEADING = "# left out by the release run (python -m covet.release rewrites these rows)"
VERDICTS = ("PASS", "OPEN")

# signoff's item kind against the timing types of the Liberty groups it judges
KINDS = {
    "delay": lambda kind: kind in DELAY_TYPES,
    "slew": lambda kind: kind in DELAY_TYPES,
    "setup": lambda kind: kind.startswith("setup_"),
    "hold": lambda kind: kind.startswith("hold_"),
    "recovery": lambda kind: kind.startswith("recovery_"),
    "removal": lambda kind: kind.startswith("removal_"),
    "pulse": lambda kind: kind == "min_pulse_width",
}

TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|(?P<header>(?P<name>\w+)\s*\((?P<argument>[^()]*)\)\s*\{)|[{}]', re.S)
ATTRIBUTE = r'^\s*{}\s*:\s*"?([^";]*)"?\s*;'


@dataclass(frozen=True)
class Miss:
    name: str
    cell: str
    corner: str
    arc: str | None
    reason: str

    @property
    def key(self) -> str:
        if self.arc is None:
            return f"{self.name}:liberty:{PREFIX}{self.cell}/{self.corner}/present"
        return f"own:omitted:{self.cell}/{self.arc}/{self.corner}"


@dataclass
class Entry:
    cell: str
    corner: str
    seconds: float = 0.0
    transients: float | None = None
    cached: bool = False
    direct: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)
    limits: list = field(default_factory=list)
    offgrid: dict | None = None


def built_cells(configuration: Configuration) -> list:
    """Short names of the configuration's cells that covet can characterise."""
    return [cell.removeprefix(PREFIX) for cell in configuration.cells if cell.removeprefix(PREFIX) in CATALOGUE]


# signoff's report

def read_report(folder: Path) -> dict:
    path = Path(folder) / "report.json"
    if not path.exists():
        raise RunError(f"missing {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"unreadable {path}: {error}") from None
    if not isinstance(data, dict) or {"verdict", "figures", "checks", "inputs"} - set(data):
        raise RunError(f"{path} lacks its verdict, figures, checks or inputs")
    if not isinstance(data["checks"], dict) or not isinstance(data["figures"], dict):
        raise RunError(f"{path} holds garbled checks or figures")
    for name, check in data["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise RunError(f"{path}: check {name} lacks its status or items")
        for item in check["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
                raise RunError(f"{path}: an item of check {name} lacks its name or status")
    return data


def cell_medians(path: Path) -> dict:
    """Each cell's median error against the kit, of its delays and slews and of its constraints,
    as (median in %, entries)."""
    groups = {}
    for (cell, _, _, table), errors in report.reference_errors(Path(path)).items():
        group = "delays" if table in report.DELAY_TABLES else "constraints"
        groups.setdefault(cell, {}).setdefault(group, []).extend(errors)
    return {cell: {group: (statistics.median(errors), len(errors)) for group, errors in found.items()}
            for cell, found in groups.items()}


def present(configuration: Configuration, cells: list) -> dict:
    return {corner.name: [cell for cell in cells if (corner.release / f"{PREFIX}{cell}.lib").is_file()]
            for corner in configuration.corners}


def check_inputs(data: dict, configuration: Configuration, libs: dict) -> None:
    """The libs that signoff read must be exactly those of the release folders."""
    read = {Path(name) for name in data["inputs"] if name.endswith(".lib")}
    expected = {corner.release / f"{PREFIX}{cell}.lib" for corner in configuration.corners
                for cell in libs[corner.name]}
    folders = {corner.release for corner in configuration.corners}
    outside = sorted(str(path) for path in read if path.parent not in folders)
    unread = sorted(str(path) for path in expected - read)
    if outside or unread:
        raise RunError(f"signoff read {', '.join(outside) or 'every release lib'} but not "
                       f"{', '.join(unread) or 'another'}; is -D {VARIABLE}={configuration.value} in effect?")


def judge(data: dict, folder: Path, configuration: Configuration, libs: dict) -> tuple:
    """Misses of the cells in the release folders, each cell's kit medians, and the failed
    items that name no cell there."""
    corners = {corner.name: corner for corner in configuration.corners}
    misses, unplaced = [], []
    for check, result in data["checks"].items():
        failed = [item for item in result["items"] if item["status"] == "fail" and "pending" not in item]
        if result["status"] == "fail" and not failed:
            unplaced.append(f"{check} (no item)")
        for item in failed:
            parts = item["name"].split("/")
            cell = parts[0].removeprefix(PREFIX)
            if len(parts) < 3 or parts[1] not in corners or cell not in libs[parts[1]]:
                unplaced.append(f"{check} {item['name']} ({item.get('text', 'no text')})")
                continue
            corner = corners[parts[1]]
            reason = f"{check} {'/'.join(parts[2:])}: {item.get('text', '')}"
            arcs = []
            if check == "arcs" and parts[2] in KINDS and len(parts) >= 4:
                related, _, pin = parts[3].partition("-")
                arcs = [arc for arc in timing_groups(corner.release / f"{PREFIX}{cell}.lib")
                        if arc[0] == pin and arc[1] == related and KINDS[parts[2]](arc[2])]
            misses += [Miss(configuration.name, cell, corner.name, arc_name(arc), reason) for arc in arcs] or \
                [Miss(configuration.name, cell, corner.name, None, reason)]

    medians = {}
    for corner in configuration.corners:
        figures = [name for name in data["figures"]
                   if re.fullmatch(rf"kit_median_error_{corner.name}_(extracted|plain)_pct", name)]
        if not figures:
            continue
        kind = figures[0].rsplit("_", 2)[1]
        bound = configuration.limits.get(f"reference_{kind}_pct")
        if bound is None:
            raise RunError(f"{configuration.path} and its includes set no reference_{kind}_pct")
        goals = [goal["max"] for goal in configuration.goals
                 if goal.get("figure") == f"kit_median_error_{corner.name}_constraints_pct" and "max" in goal]
        path = Path(folder) / "models" / f"reference.{corner.name}.csv"
        found = cell_medians(path)
        for cell in libs[corner.name]:
            if PREFIX + cell not in found:
                raise RunError(f"signoff compared {corner.name} with the kit but its reference file has no "
                               f"entry of {PREFIX + cell}")
            medians[(cell, corner.name)] = found[PREFIX + cell]
            for group, label, limit in (("delays", "delays and slews", bound),
                                        ("constraints", "constraints", min(goals, default=None))):
                if group in found[PREFIX + cell] and limit is not None:
                    median, count = found[PREFIX + cell][group]
                    if median <= limit:
                        continue
                    reason = f"kit median of {label} {median:.2f} % over {count} entries, bound {limit:g} %"
                    if group == "delays":
                        misses.append(Miss(configuration.name, cell, corner.name, None, reason))
                        continue
                    # the median of the arcs together never exceeds the largest of their own
                    # medians, so the worst arc is left out and signoff judges the rest again
                    name, arc_median, arc_count = worst_constraint_arc(path, PREFIX + cell)
                    misses.append(Miss(configuration.name, cell, corner.name, name,
                                       f"{reason}; this arc's own kit median {arc_median:.2f} % over "
                                       f"{arc_count} entries"))
    return misses, medians, unplaced


def worst_constraint_arc(path: Path, cell: str):
    """The constraint arc of a cell whose own median error against the kit is largest, as
    (arc name, median in %, entries), its conditioned and unconditioned tables together."""
    arcs = {}
    for (name, arc, timing_type, table), errors in report.reference_errors(Path(path)).items():
        if name == cell and table not in report.DELAY_TABLES:
            arcs.setdefault(f"{arc.split('@')[0]}/{timing_type}", []).extend(errors)
    if not arcs:
        raise RunError(f"{path} has no constraint entry of {cell}")
    chosen = max(sorted(arcs), key=lambda arc: statistics.median(arcs[arc]))
    return chosen, statistics.median(arcs[chosen]), len(arcs[chosen])


# pending rows

def merge(misses: list) -> list:
    """One miss a key, a cell's arcs folded into the cell where the whole cell is left out."""
    whole = {(miss.cell, miss.corner) for miss in misses if miss.arc is None}
    reasons = {}
    for miss in misses:
        target = Miss(miss.name, miss.cell, miss.corner, None, "") if (miss.cell, miss.corner) in whole else miss
        key = (target.name, target.cell, target.corner, target.arc)
        if miss.reason not in reasons.setdefault(key, []):
            reasons[key].append(miss.reason)
    return [Miss(*key, "; ".join(found)) for key, found in reasons.items()]


def strip_block(text: str) -> str:
    lines = text.splitlines()
    kept, inside = [], False
    for line in lines:
        if line == HEADING:
            inside = True
            while kept and not kept[-1].strip():
                kept.pop()
            continue
        if inside and (not line.strip() or line.startswith("#")):
            inside = False
        if not inside:
            kept.append(line)
    return "\n".join(kept).rstrip() + "\n"


def block_misses(text: str, name: str) -> list:
    """The rows of the release block of signoff/pending, read back as misses."""
    misses, inside = [], False
    for line in text.splitlines():
        if line == HEADING:
            inside = True
            continue
        if inside and (not line.strip() or line.startswith("#")):
            inside = False
        if not inside:
            continue
        key, _, reason = line.partition(" ")
        omitted = re.fullmatch(r"own:omitted:([^/]+)/(.+)/([^/]+)", key)
        whole = re.fullmatch(rf"{re.escape(name)}:liberty:{re.escape(PREFIX)}([^/]+)/([^/]+)/present", key)
        if omitted:
            misses.append(Miss(name, omitted.group(1), omitted.group(3), omitted.group(2), reason.strip()))
        elif whole:
            misses.append(Miss(name, whole.group(1), whole.group(2), None, reason.strip()))
        else:
            raise RunError(f"signoff/pending: unreadable row under the release heading: {line}")
    return misses


def pending_text(base: str, misses: list) -> str:
    text = strip_block(base)
    if not misses:
        return text
    rows = sorted((miss.key, " ".join(miss.reason.split())) for miss in misses)
    width = max(len(key) for key, _ in rows) + 2
    return text + "\n" + HEADING + "\n" + "".join(f"{key:<{width}}{reason}\n" for key, reason in rows)


# liberty

def timing_groups(path: Path) -> list:
    """(pin, related pin, timing type, first offset, last offset) of each timing group of a Liberty
    file, the offsets spanning whole lines."""
    if not Path(path).is_file():
        raise RunError(f"missing {path}")
    text = Path(path).read_text()
    stack, groups = [], []
    for match in TOKENS.finditer(text):
        if match.group("header"):
            stack.append((match.group("name"), match.group("argument").strip().strip('"'), match.start()))
        elif match.group() == "{":
            stack.append(("", "", match.start()))
        elif match.group() == "}":
            if not stack:
                raise RunError(f"{path}: unbalanced braces at offset {match.start()}")
            name, _, start = stack.pop()
            if name != "timing":
                continue
            pins = [argument for group, argument, _ in stack if group == "pin"]
            body = text[start:match.end()]
            related = re.search(ATTRIBUTE.format("related_pin"), body, re.M)
            kind = re.search(ATTRIBUTE.format("timing_type"), body, re.M)
            if not pins or related is None or kind is None:
                raise RunError(f"{path}: a timing group at offset {start} lacks its pin, related_pin or timing_type")
            first = text.rfind("\n", 0, start) + 1
            last = text.find("\n", match.end())
            groups.append((pins[-1], related.group(1), kind.group(1), first, len(text) if last < 0 else last + 1))
    if stack:
        raise RunError(f"{path}: unbalanced braces")
    return groups


def arc_name(group: tuple) -> str:
    return f"{group[1]}-{group[0]}/{group[2]}"


def liberty_arcs(path: Path) -> set:
    """Arc names of every timing group, as the Liberty parser reads them."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise RunError(f"{path} does not parse: {error}") from None
    arcs = set()
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                arcs.add(f"{str(timing['related_pin']).strip(chr(34))}-{str(pin.args[0]).strip(chr(34))}/"
                         f"{str(timing['timing_type']).strip(chr(34))}")
    return arcs


def _text(value) -> str:
    return str(value).strip('"')


def written_limits(path: Path, cell: str) -> list:
    """(pin, sheet.OutputLimit) of each output pin of a written Liberty, computed again from
    its own transition tables, which must give the limits that the file states."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise RunError(f"{path} does not parse: {error}") from None
    cells = [group for group in library.get_groups("cell") if group.args and _text(group.args[0]) == PREFIX + cell]
    if len(cells) != 1:
        raise RunError(f"{path} does not hold cell {PREFIX}{cell} once")

    found = []
    for pin in cells[0].get_groups("pin"):
        name = _text(pin.args[0])
        if "direction" not in pin or _text(pin["direction"]) != "output":
            continue
        groups = []
        for timing in pin.get_groups("timing"):
            group = {"timing_type": _text(timing["timing_type"]) if "timing_type" in timing else ""}
            for table in timing.groups:
                if table.group_name not in ("rise_transition", "fall_transition"):
                    continue
                try:
                    group["index_1"] = [float(value) for value in table.get_array("index_1")[0]]
                    group["index_2"] = [float(value) for value in table.get_array("index_2")[0]]
                    group[table.group_name] = [[float(value) for value in row] for row in table.get_array("values")]
                except (KeyError, IndexError, TypeError, ValueError) as error:
                    raise RunError(f"{path} {name} {table.group_name} is unreadable: {error}") from None
            if "index_1" in group:
                groups.append((name, group))
        limit = sheet.output_limits(groups).get(name)
        if limit is None:
            continue
        for key in ("max_transition", "max_capacitance"):
            if key not in pin:
                raise RunError(f"{path}: output {name} has no {key}")
            if not math.isclose(float(pin[key]), getattr(limit, key), rel_tol=1e-6):
                raise RunError(f"{path}: {key} of {name} is {float(pin[key]):g}, where its transition tables "
                               f"give {getattr(limit, key):g}")
        found.append((name, limit))
    return found


def drop_arc(path: Path, arc: str) -> None:
    """Removes every timing group of the arc from a Liberty file and says so in its header."""
    text = Path(path).read_text()
    spans = [group[3:] for group in timing_groups(path) if arc_name(group) == arc]
    if not spans:
        raise RunError(f"{path} has no arc {arc}")
    for first, last in sorted(spans, reverse=True):
        text = text[:first] + text[last:]
    end = text.find("*/")
    if end >= 0:
        line = text.rfind("\n", 0, end) + 1
        indent = re.match(r"[ \t]*", text[text.rfind("\n", 0, line - 1) + 1:]).group()
        text = text[:line] + f"{indent}left out by the release run: {arc}\n" + text[line:]
    Path(path).write_text(text)
    if arc in liberty_arcs(path):
        raise RunError(f"{path} still holds {arc}")


def apply(configuration: Configuration, miss: Miss) -> None:
    corner = next(corner for corner in configuration.corners if corner.name == miss.corner)
    path = corner.release / f"{PREFIX}{miss.cell}.lib"
    if miss.arc is None:
        path.unlink(missing_ok=True)
    elif path.is_file():
        drop_arc(path, miss.arc)


def drop_misses(configuration: Configuration, misses: list, cells: list, corners: list) -> None:
    """Leaves each miss out of the release's libs. An arc that the growth left out was
    never written, so it has nothing to drop."""
    grown_out = {(miss.cell, miss.corner, miss.arc) for cell in cells for corner in corners
                 for miss in grid_misses(configuration, cell, corner.name)}
    for miss in misses:
        if (miss.cell, miss.corner, miss.arc) not in grown_out:
            apply(configuration, miss)


# the loop

def settle(configuration: Configuration, cells: list, signoff, folder: Path, pending: Path, base: str,
           misses: list, passes: int = PASSES, kept: list = ()) -> tuple:
    """Runs signoff, leaves out what misses and runs it again until no new miss comes, at most
    passes times. Returns the misses, each pass's verdict, time and new misses, and the kit medians.
    kept holds the rows of cells and corners outside the release, which stay on the list."""
    history, medians = [], {}
    misses = merge(misses)
    for number in range(1, passes + 1):
        pending.write_text(pending_text(base, [*misses, *kept]))
        libs = present(configuration, cells)
        # signoff cannot run on a corner whose lib folder is empty, and only an edit of the
        # configuration can drop the corner, so the run stops there
        empty = [corner.name for corner in configuration.corners
                 if not libs[corner.name] and not any(corner.release.glob("*.lib"))]
        if empty:
            raise RunError(f"no cell is left at {', '.join(empty)}: drop the corner's lib from "
                           f"{configuration.path} and list it as {configuration.name}:liberty:CORNER/present")
        started = time.monotonic()
        data = signoff()
        seconds = time.monotonic() - started
        check_inputs(data, configuration, libs)
        found, figures, unplaced = judge(data, folder, configuration, libs)
        medians.update(figures)
        known = {miss.key for miss in [*misses, *kept]}
        again = sorted({miss.key for miss in found} & known)
        if again:
            raise RunError(f"signoff pass {number} still finds {again[0]}, which was left out")
        new = merge(found)
        history.append((number, data["verdict"], seconds, new))
        if not new:
            if unplaced:
                raise RunError(f"signoff pass {number} failed on {', '.join(unplaced)}, which names no cell "
                               "of the release folders")
            if data["verdict"] not in VERDICTS:
                raise RunError(f"signoff pass {number} ended {data['verdict']} with nothing left to leave out")
            return misses, history, medians
        for miss in new:
            apply(configuration, miss)
        misses = merge(misses + new)
    raise RunError(f"signoff still found misses after {passes} passes")


# own checks

def own_misses(configuration: Configuration, cell: str, corner: ReleaseCorner, direct: dict,
               reference: dict, offgrid: dict | None = None) -> list:
    misses = []
    path = corner.release / f"{PREFIX}{cell}.lib"
    for table, item in sorted((offgrid or {}).get("worst", {}).items()):
        if item["ok"]:
            continue
        pin, kind = table.split("/")[:2]
        kind = kind.split(" when ")[0]
        reason = (f"off-grid {table} at {item['related_slew_ns']:g}, {item['constrained_slew_ns']:g} ns: "
                  f"interpolated {item['interpolated_ps']:.2f} ps against {item['searched_ps']:.2f} ps searched, "
                  f"error {item['error_ps']:+.2f} ps, bound {item['bound_ps']:.2f} ps")
        arcs = [group for group in timing_groups(path) if group[0] == pin and group[2] == kind]
        misses += [Miss(configuration.name, cell, corner.name, arc_name(arc), reason) for arc in arcs] or \
            [Miss(configuration.name, cell, corner.name, None, reason)]
    for item in direct["items"]:
        if item["ok"]:
            continue
        pin, kind = item["point"].split("/")[:2]
        reason = (f"direct {item['point']} {item['criterion']}: {item['value_ps']:.1f} ps must {item['must']} "
                  f"at {item['offset_ps']:.1f} ps and did not")
        arcs = [group for group in timing_groups(path) if group[0] == pin and group[2] == kind]
        misses += [Miss(configuration.name, cell, corner.name, arc_name(arc), reason) for arc in arcs] or \
            [Miss(configuration.name, cell, corner.name, None, reason)]
    for item in reference["items"]:
        if not item["ok"]:
            misses.append(Miss(configuration.name, cell, corner.name, None,
                               f"reference {item['edge']}: D0 {item['d0_ps']:.1f} ps against "
                               f"{item['delay_deck_ps']:.1f} ps of the output-arc deck, {item['error_pct']:.2f} % "
                               f"(bound {reference['tolerance_pct']:g} %)"))
    return misses


def liberty_arc(cell: str, label: str) -> str:
    """The Liberty arc name RELATED-PIN/TIMING_TYPE of an arc that the off-grid
    growth names by pin, timing type and condition."""
    pin, rest = label.split("/", 1)
    timing_type, _, when = rest.partition(" when ")
    for arc in lookup(cell).constraints:
        if arc.pin == pin and timing_type in arc.timing_types.values() and (arc.when or "") == when:
            return f"{arc.related}-{pin}/{timing_type}"
    raise RunError(f"{cell} has no constraint arc {label}")


def grid_misses(configuration: Configuration, cell: str, corner: str) -> list:
    """The arcs that the off-grid growth left out of the extracted library at a corner."""
    return [Miss(configuration.name, cell, corner, liberty_arc(cell, entry["arc"]),
                 f"off-grid: its tables would need more than {grid.MOST_POINTS} points on an axis; worst error "
                 f"{entry['error_ps']:+.2f} ps against {entry['bound_ps']:.2f} ps in {entry['table']}")
            for entry in grid.left_here(cell, corner, "extracted")]


def read_check(path: Path) -> dict:
    data = results.read_object(path, f"missing {path}")
    if not isinstance(data.get("items"), list) or "failed" not in data:
        raise RunError(f"{path} lacks its items")
    return data


def offgrid_summary(data: dict) -> dict:
    """Centres passing and the worst error against its bound, over every table; where
    the growth left every arc out at the corner, none, and the summary says so."""
    worst = max(data.get("worst", {}).values(), key=lambda item: item["excess"], default=None)
    if worst is None:
        if not data.get("left_out"):
            raise RunError("the off-grid report judged no table")
        return {"points": 0, "failed": 0, "error_ps": None, "bound_ps": None}
    return {"points": data["points"], "failed": data["failed"], "error_ps": worst["error_ps"],
            "bound_ps": worst["bound_ps"]}


def direct_summary(data: dict) -> dict:
    widest = max((abs(item["offset_ps"] - item["value_ps"]) for item in data["items"]), default=float("nan"))
    return {"items": len(data["items"]), "failed": data["failed"], "widest_ps": widest}


def search_figures(path: Path) -> tuple:
    comments, rows = report.read_results(path)
    for line in comments:
        match = report.NEW_HEADER.match(line)
        if match:
            return int(match.group(1)) / int(match.group(2)), any("came from the cache" in text for text in comments)
    raise RunError(f"{path} does not state its transients a point")


# commands

def covet(arguments: list, allowed=(0,), label: str = "release") -> int:
    shown = shlex.join(["covet", *arguments])
    print(f"{label}: {shown}", flush=True)
    try:
        status = subprocess.run([sys.executable, "-m", "covet", *arguments], stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        raise RunError(f"{shown} did not run: {error}") from None
    if status not in allowed:
        raise RunError(f"{shown} exited with status {status}")
    return status


def run_signoff(configuration: Configuration, folder: Path) -> dict:
    command = ["signoff", "run", str(configuration.path), "-D", f"{VARIABLE}={configuration.value}"]
    (Path(folder) / "report.json").unlink(missing_ok=True)
    print(f"release: {shlex.join(command)}", flush=True)
    try:
        status = subprocess.run(command, stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        raise RunError(f"{shlex.join(command)} did not run: {error}") from None
    if status not in (0, 1):
        raise RunError(f"{shlex.join(command)} exited with status {status}")
    return read_report(folder)


def characterise(configuration: Configuration, cell: str, corner: ReleaseCorner, jobs: int) -> tuple:
    options = ["--cells", cell, *corner.options, "--jobs", str(jobs)]
    started = time.monotonic()
    covet(["constrain", *options])
    covet(["sheet", "--cells", cell, "--out", f"{BUILD}/"])
    limits = written_limits(corner.release / f"{PREFIX}{cell}.lib", cell)
    paths = {name: BUILD / "checks" / corner.name / f"{cell}.{name}.json"
             for name in ("direct", "reference", "offgrid")}
    for path in paths.values():
        path.unlink(missing_ok=True)
    # every point of the grid, grown or not, is checked here; CI checks the kit's points
    status = covet(["check", *options, "--direct", "--reference", "--offgrid"], allowed=(0, 1))
    direct, reference, offgrid = (read_check(paths[name]) for name in ("direct", "reference", "offgrid"))
    failed = direct["failed"] + reference["failed"] + offgrid["failed"]
    if (status == 1) != bool(failed):
        raise RunError(f"covet check of {cell} at {corner.name} exited with status {status} and its reports "
                       f"hold {failed} misses")

    entry = Entry(cell, corner.name, seconds=time.monotonic() - started, limits=limits)
    entry.transients, entry.cached = search_figures(BUILD / "results" / "constrain" / corner.name / f"{cell}.csv")
    entry.direct = direct_summary(direct)
    entry.reference = {"worst_pct": max(item["error_pct"] for item in reference["items"]),
                       "bound_pct": reference["tolerance_pct"]}
    entry.offgrid = offgrid_summary(offgrid)
    return entry, [*grid_misses(configuration, cell, corner.name),
                   *own_misses(configuration, cell, corner, direct, reference, offgrid)]


def copy_libs(configuration: Configuration, cells: list, misses: list, chosen: list | None = None) -> list:
    dropped = {(miss.cell, miss.corner) for miss in misses if miss.arc is None}
    copied = []
    for corner in configuration.corners if chosen is None else chosen:
        corner.committed.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            source = corner.release / f"{PREFIX}{cell}.lib"
            target = corner.committed / f"{PREFIX}{cell}.lib"
            if (cell, corner.name) in dropped:
                target.unlink(missing_ok=True)
            elif not source.is_file():
                raise RunError(f"missing {source}, which passed")
            else:
                shutil.copyfile(source, target)
                copied.append(target)
    return copied


def local_changes(written: tuple = ()) -> list:
    """Paths that differ from the commit, untracked ones included, less those that the run writes itself."""
    try:
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise RunError("git status failed, and a release is made only from a commit") from None
    paths = [line[3:].split(" -> ")[-1].strip('"') for line in status.splitlines() if line.strip()]
    return [path for path in paths if path not in {str(name) for name in written}]


def refuse_local_changes(written: tuple = ()) -> None:
    changed = local_changes(written)
    if changed:
        more = f" and {len(changed) - 1} more" if len(changed) > 1 else ""
        raise RunError(f"the work tree has local changes ({changed[0]}{more}); release from a commit")


def identity(argv: list, program: str = "python -m covet.release") -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "no commit", ""
    return (f"`{program}{' ' + shlex.join(argv) if argv else ''}` at commit {commit}"
            f"{' with local changes' if dirty else ''} on {datetime.now(timezone.utc):%Y-%m-%d}, "
            f"{len(os.sched_getaffinity(0))} cores")


# report

def _figure(value, digits=2) -> str:
    return "n/a" if value is None else f"{value:.{digits}f}"


def table_lines(tables: dict) -> list:
    """Per-table kit medians of each corner, from signoff's reference file."""
    if not tables:
        return ["No corner of this release was compared with the kit."]
    lines = ["| corner | cell | arc | timing type | table | entries | median error (%) |",
             "|---|---|---|---|---|---|---|"]
    for corner, found in sorted(tables.items()):
        for (cell, arc, timing_type, table), (median, count) in sorted(found.items()):
            lines.append(f"| {corner} | {cell} | {arc} | {timing_type} | {table} | {count} | {median:.2f} |")
    return lines


def output_limit_lines(entries: list) -> list:
    """Output limits of each cell and corner, read from its written Liberty."""
    lines = ["| cell | corner | pin | max_transition (ns) | max_capacitance (pF) | transition at the smallest load |",
             "|---|---|---|---|---|---|"]
    for entry in entries:
        for pin, limit in entry.limits:
            if limit.exceeded:
                found = (f"{limit.table} {limit.transition:.3f} ns at an input slew of {limit.slew:g} ns, "
                         "above max_transition, so max_capacitance is the smallest load index")
            else:
                found = "within max_transition"
            lines.append(f"| {entry.cell} | {entry.corner} | {pin} | {limit.max_transition:g} | "
                         f"{limit.max_capacitance:.6g} | {found} |")
    if len(lines) == 2:
        return ["No output pin of this release has a limit."]
    return lines


def offgrid_text(summary: dict | None) -> str:
    if summary is None:
        return "not run"
    if summary["error_ps"] is None:
        return "nothing to judge, every arc left out by the growth"
    return (f"{summary['points'] - summary['failed']} of {summary['points']}, worst {summary['error_ps']:+.2f} ps "
            f"against {summary['bound_ps']:.2f}")


def library_report(run: str, configuration: Configuration, entries: list, misses: list, history: list,
                   medians: dict, seconds: float, tables: dict | None = None) -> str:
    dropped = {(miss.cell, miss.corner) for miss in misses if miss.arc is None}
    omitted = {}
    for miss in misses:
        if miss.arc is not None:
            omitted.setdefault((miss.cell, miss.corner), []).append(miss.arc)
    lines = [
        "# Library",
        "",
        f"Figures of the release run {run}. The cells of the release "
        f"({', '.join(dict.fromkeys(entry.cell for entry in entries))}) were "
        f"characterised at its corners ({', '.join(sorted({entry.corner for entry in entries}))}), "
        f"checked with `covet check --direct --reference --offgrid` at every point, "
        f"and judged by `signoff run {configuration.path} -D {VARIABLE}={configuration.value}`. A cell or arc "
        "that missed was left out and listed in signoff/pending, and signoff ran again until nothing new "
        "missed. The passing libs were then copied to the committed folders. Cells and corners outside the "
        "release were signed off with their committed libs, and their rows on signoff/pending were kept. This "
        "file is generated by `python -m covet.release`.",
        "",
        "The kit medians are each cell's median relative error against the kit's tables at the same index "
        "points, read from signoff's reference file of the corner, where the kit ships that corner. A passing "
        "direct item shows that the tabled value lies within its offset of the boundary, so the widest offset "
        "bounds the direct check's error. The off-grid column gives the centres that pass `covet check "
        "--offgrid` and the worst error against its bound, over every table of the cell. The time is that of "
        "`covet constrain`, `covet sheet` and `covet check` for the cell and corner.",
        "",
        "| cell | corner | kit median, delays and slews (%) | kit median, constraints (%) | direct items passing "
        "| direct widest offset (ps) | reference worst error (%) | off-grid | transients a point | time (s) "
        "| outcome |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        found = medians.get((entry.cell, entry.corner))
        if found is None:
            delays = constraints = "not compared"
        else:
            delays = _figure(found.get("delays", (None,))[0])
            constraints = _figure(found.get("constraints", (None,))[0])
        if (entry.cell, entry.corner) in dropped:
            outcome = "left out"
        elif (entry.cell, entry.corner) in omitted:
            outcome = "copied without " + ", ".join(omitted[(entry.cell, entry.corner)])
        else:
            outcome = "copied"
        direct = entry.direct
        lines.append(
            f"| {entry.cell} | {entry.corner} | {delays} | {constraints} | "
            f"{direct['items'] - direct['failed']} of {direct['items']} | {_figure(direct['widest_ps'], 1)} | "
            f"{_figure(entry.reference['worst_pct'])} | {offgrid_text(entry.offgrid)} | {entry.transients:.1f}"
            f"{' (cached)' if entry.cached else ''} | {entry.seconds:.0f} | {outcome} |")
    lines += [
        "",
        "## Per-table kit medians",
        "",
        *table_lines(tables or {}),
        "",
        "## Output limits",
        "",
        "The max_transition of an output pin is the largest input slew of its tables, and its max_capacitance the "
        "largest load at which every transition table of the pin stays within that, interpolated linearly in "
        "the load on each slew row. Where a row already exceeds max_transition at the smallest load, "
        "max_capacitance is the smallest load index. That is a finding about the cell at that corner, not a "
        "defect of the file.",
        "",
        *output_limit_lines(entries),
        "",
        "## Left out",
        "",
    ]
    if misses:
        lines += ["| row | measured error |", "|---|---|",
                  *[f"| {miss.key} | {miss.reason} |" for miss in sorted(misses, key=lambda miss: miss.key)]]
    else:
        lines.append("Nothing was left out.")
    lines += [
        "",
        "## Signoff passes",
        "",
        "| pass | verdict | time (s) | left out after it |",
        "|---|---|---|---|",
        *[f"| {number} | {verdict} | {spent:.0f} | {', '.join(miss.key for miss in new) or 'nothing'} |"
          for number, verdict, spent, new in history],
        "",
        f"The whole run took {seconds:.0f} s.",
        "",
    ]
    return "\n".join(lines)


def named_corners(configuration: Configuration, names: list | None) -> list:
    """The corners to release, all of them where no names are given."""
    if names is None:
        return list(configuration.corners)
    known = {corner.name: corner for corner in configuration.corners}
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise UsageError(f"--corners names {unknown[0] if unknown else 'nothing'}, not a corner with a lib in "
                         f"{configuration.path}")
    return [known[name] for name in dict.fromkeys(names)]


def named_cells(configuration: Configuration, names: list | None) -> list:
    """The cells to release, every characterised cell where no names are given."""
    every = built_cells(configuration)
    if names is None:
        return every
    unknown = [name for name in names if name.removeprefix(PREFIX) not in every]
    if unknown or not names:
        raise UsageError(f"--cells names {unknown[0] if unknown else 'nothing'}, and the release cells of "
                         f"{configuration.path} are {', '.join(every)}")
    return [cell for cell in every if cell in {name.removeprefix(PREFIX) for name in names}]


def release(argv: list, jobs: int, passes: int, configuration_path: Path, names: list | None = None,
            cell_names: list | None = None) -> int:
    started = time.monotonic()
    refuse_local_changes()
    run = identity(argv)
    configuration = read_configuration(configuration_path)
    every = built_cells(configuration)
    if not every or not configuration.corners:
        raise RunError(f"{configuration.path} names no cell that covet characterises at a corner with a lib")
    chosen = named_corners(configuration, names)
    cells = named_cells(configuration, cell_names)

    # a corner or cell left out of this release is signed off with its committed libs as they are
    for corner in configuration.corners:
        for path in corner.release.glob("*.lib"):
            path.unlink()
        corner.release.mkdir(parents=True, exist_ok=True)
        for path in sorted(corner.committed.glob("*.lib")):
            if corner not in chosen or path.stem.removeprefix(PREFIX) not in cells:
                shutil.copyfile(path, corner.release / path.name)

    # signoff simulates every cell on its extracted netlist, so those outside the release are extracted too
    others = [cell for cell in every if cell not in cells]
    if others:
        covet(["extract", "--cells", ",".join(others)])

    original = PENDING.read_text() if PENDING.exists() else ""
    released = {(cell, corner.name) for cell in cells for corner in chosen}
    outside = [miss for miss in block_misses(original, configuration.name)
               if (miss.cell, miss.corner) not in released]
    try:
        entries, misses = [], []
        for cell in cells:
            for corner in chosen:
                entry, found = characterise(configuration, cell, corner, jobs)
                entries.append(entry)
                misses += found
        misses = merge(misses)
        drop_misses(configuration, misses, cells, chosen)

        folder = BUILD / "signoff" / configuration.name
        misses, history, medians = settle(configuration, every, lambda: run_signoff(configuration, folder), folder,
                                          PENDING, original, misses, passes, kept=outside)
        kept = [miss.key for miss in misses if (miss.cell, miss.corner) not in released]
        if kept:
            raise RunError(f"{kept[0]} misses at a cell or corner that this release leaves as committed; "
                           "release it too")
        # a file changed while the run went on would make the copies differ from the commit
        refuse_local_changes((PENDING,))
    except BaseException:
        PENDING.write_text(original)
        raise

    copied = copy_libs(configuration, cells, misses, chosen)
    tables = {}
    for corner in chosen:
        path = folder / "models" / f"reference.{corner.name}.csv"
        if path.exists():
            tables[corner.name] = report.table_medians(path)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(library_report(run, configuration, entries, misses, history, medians,
                                     time.monotonic() - started, tables))
    for path in copied:
        print(f"release: {path}")
    for miss in misses:
        print(f"release: left out {miss.key}  {miss.reason}")
    print(f"release: {REPORT} written, {len(copied)} libs copied, {len(misses)} rows left out")
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m covet.release", allow_abbrev=False,
                                     description="Characterise, check and sign off every cell of the library "
                                                 "configuration, and copy the passing libs to the committed "
                                                 "folders.")
    parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))),
                        help="decks simulated at once (default: %(default)s, the cores this process may run on)")
    parser.add_argument("--passes", default=str(PASSES),
                        help="most signoff runs before the set must be stable (default: %(default)s)")
    parser.add_argument("--configuration", default=str(CONFIGURATION),
                        help="signoff configuration of the library (default: %(default)s)")
    parser.add_argument("--corners", default=None, metavar="CORNER[,CORNER...]",
                        help="corners to characterise and copy; the other corners with a lib are signed off "
                             "with their committed libs (default: every corner with a lib)")
    parser.add_argument("--cells", default=None, metavar="CELL[,CELL...]",
                        help="cells to characterise and copy; the other cells are signed off with their "
                             "committed libs, and their rows on signoff/pending stay (default: every cell)")
    parser.add_argument("--committed-cells", action="store_true",
                        help="print the cells that have a committed lib, comma-separated, and stop "
                             "(default: off)")
    arguments = parser.parse_args(argv)
    try:
        try:
            jobs, passes = int(arguments.jobs), int(arguments.passes)
        except ValueError:
            raise UsageError(f"malformed --jobs '{arguments.jobs}' or --passes '{arguments.passes}'") from None
        if jobs < 1 or passes < 1:
            raise UsageError("--jobs and --passes must be at least 1")
        if arguments.committed_cells:
            cells = committed_cells(read_configuration(arguments.configuration))
            if not cells:
                raise RunError(f"no cell of {arguments.configuration} has a committed lib")
            print(",".join(cells))
            return 0
        names = None if arguments.corners is None else [name.strip() for name in arguments.corners.split(",")]
        cell_names = None if arguments.cells is None else [name.strip() for name in arguments.cells.split(",")
                                                            if name.strip()]
        return release(argv, jobs, passes, Path(arguments.configuration), names, cell_names)
    except UsageError as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
