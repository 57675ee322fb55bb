import json
import os
import re
import shutil
import struct
import subprocess
import sys
import time
from collections import defaultdict
from functools import cache
from pathlib import Path

from covet.errors import RunError, UsageError
from covet.kit import Kit, file_digest, full_name, save_json, update_text

SCRIPT = """\
gds read {{{gds}}}
load {cell}
select top cell
extract path {{{work}}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{{output}}}
quit -noprompt
"""

# scale of each spice suffix against femtofarads
FEMTO = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "meg": 1e21, "": 1e15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?[a-z]*$", re.I)


@cache
def magic_version() -> str:
    try:
        result = subprocess.run(
            ["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
        )
    except OSError as error:
        raise RunError(f"magic --version did not run: {error}") from error
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise RunError(f"magic --version failed with status {result.returncode}")
    return version


def _in_gds(path: Path, name: str) -> bool:
    # look for the STRNAME record itself, so that inv_1 does not match inv_12
    data = name.encode()
    if len(data) % 2:
        data += b"\0"
    return struct.pack(">HBB", len(data) + 4, 0x06, 0x06) + data in path.read_bytes()


def run_magic(kit: Kit, name: str, work: Path) -> str:
    """Extract one cell from the kit's GDS in the work folder; returns Magic's netlist."""
    # start from an empty folder so that an output left by an earlier run cannot pass for this one
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    work = work.absolute()
    output = work / f"{name}.spice"
    (work / "script.tcl").write_text(SCRIPT.format(gds=kit.gds, cell=name, work=work, output=output))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "script.tcl"]
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent))
    try:
        with open(work / "magic.log", "w") as log:
            result = subprocess.run(
                command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                stdout=log, stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise RunError(f"magic did not finish for {name} in {work}: {error}") from error
    if result.returncode != 0 or not output.is_file():
        raise RunError(f"magic failed for {name} (status {result.returncode}); see magic.log in {work}")
    return output.read_text(errors="replace")


def _femtofarads(text: str) -> float:
    match = NUMBER.match(text)
    if match is None:
        raise RunError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * FEMTO[(match.group(2) or "").lower()]


def _capacitor_lines(capacitors: dict) -> list:
    lines = []
    for number, pair in enumerate(sorted(capacitors)):
        values = capacitors[pair]
        if len(values) == 1:
            value = values[0]
        else:
            total = sum(sorted(_femtofarads(v) for v in values))
            value = f"{total:.6g}f" if total else "0"
        lines.append(f"C{number} {pair[0]} {pair[1]} {value}")
    return lines


def canonical_netlist(text: str) -> str:
    """Magic's netlist with its coupling capacitors in a fixed order.

    Capacitors are sorted by their sorted node pair, renumbered from C0, and
    capacitors on the same pair are merged into one. Everything else keeps
    Magic's lines and order.
    """
    # magic lists the capacitors in a new order on each run while the devices keep
    # theirs, so only the capacitors are sorted
    records = []
    for line in text.splitlines():
        if line.startswith("+") and records:
            records[-1].append(line)
        else:
            records.append([line])

    lines = []
    capacitors = defaultdict(list)
    inside = False
    for record in records:
        words = " ".join([record[0]] + [r[1:] for r in record[1:]]).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            lines += _capacitor_lines(capacitors)
            capacitors.clear()
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise RunError(f"capacitor line {' '.join(words)!r} is not 'name node node value'")
            capacitors[tuple(sorted(words[1:3]))].append(words[3])
            continue
        lines += record
    lines += _capacitor_lines(capacitors)
    return "\n".join(lines) + "\n"


def _stamp_holds(path: Path, stamp: dict, netlist: Path) -> bool:
    if not path.is_file() or not netlist.is_file():
        return False
    try:
        saved = json.loads(path.read_text())
    except ValueError:
        return False
    return saved == {**stamp, "netlist": file_digest(netlist)}


def extract(kit: Kit, cell: str, build) -> Path:
    """Netlist of the cell extracted from the kit's layout, rebuilt only when an input changes."""
    name = full_name(cell)
    folder = Path(build) / "extracted"
    netlist = folder / f"{name}.sp"
    stamp_path = folder / f"{name}.stamp.json"
    stamp = {
        "cell": name,
        "gds": file_digest(kit.gds),
        "magicrc": file_digest(kit.magicrc),
        "magic": magic_version(),
    }
    if _stamp_holds(stamp_path, stamp, netlist):
        return netlist

    if not _in_gds(kit.gds, name):
        raise UsageError(f"cell {cell} is not in {kit.gds.name}")
    work = folder / "work" / cell
    started = time.monotonic()
    print(f"{cell} extraction: Magic running on {kit.gds.name}", file=sys.stderr, flush=True)
    text = run_magic(kit, name, work)
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I):
        raise RunError(f"magic wrote no .subckt {name}; see {work}")

    update_text(netlist, canonical_netlist(text))
    save_json(stamp_path, {**stamp, "netlist": file_digest(netlist)})
    print(f"{cell} extraction: {netlist} written in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    return netlist
