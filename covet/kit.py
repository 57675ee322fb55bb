import hashlib
import json
import os
import re
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from covet.errors import UsageError

KIT = "sky130A"
PREFIX = "sky130_fd_sc_hd__"
CORNER = "tt_025C_1v80"

HEADER_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_max_transition",
)

SETUP_TYPES = ("setup_rising", "setup_falling")
RECOVERY_TYPES = ("recovery_rising", "recovery_falling")

# strings and comments are skipped so that a brace inside them cannot end a group
LIBERTY_TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
SPICE_DIRECTIVE = re.compile(r"^\s*\.(include|inc|lib|endl)\b(.*)$", re.I)


@dataclass(frozen=True)
class Kit:
    root: Path
    models: Path
    liberty: Path
    lef: Path
    gds: Path
    magicrc: Path
    plain_spice: Path


def open_kit(name: str = KIT) -> Kit:
    if name != KIT:
        raise UsageError(f"unknown kit {name!r}: only {KIT} is supported")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise UsageError("PDK_ROOT is not set")
    root = Path(pdk_root).absolute() / name
    if not root.is_dir():
        raise UsageError(f"kit folder {root} is missing (PDK_ROOT={pdk_root})")

    library = root / "libs.ref" / "sky130_fd_sc_hd"
    kit = Kit(
        root=root,
        models=root / "libs.tech" / "combined" / "sky130.lib.spice",
        liberty=library / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib",
        lef=library / "lef" / "sky130_fd_sc_hd.lef",
        gds=library / "gds" / "sky130_fd_sc_hd.gds",
        magicrc=root / "libs.tech" / "magic" / "sky130A.magicrc",
        plain_spice=library / "spice" / "sky130_fd_sc_hd.spice",
    )
    for field in fields(kit):
        path = getattr(kit, field.name)
        if field.name != "root" and not path.is_file():
            raise UsageError(f"kit file {path} ({field.name}) is missing")
    return kit


def full_name(cell: str) -> str:
    return cell if cell.startswith(PREFIX) else PREFIX + cell


# files

def file_digest(path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def update_text(path, text: str) -> Path:
    """Write text through a temporary file; an unchanged file keeps its time stamp."""
    path = Path(path)
    if path.is_file() and path.read_text(encoding="utf-8", errors="replace") == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text, encoding="utf-8")
    os.replace(temporary, path)
    return path


def save_json(path, data) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")
    os.replace(temporary, path)
    return path


def _cached(path: Path, source: Path):
    if not path.is_file() or path.stat().st_mtime <= source.stat().st_mtime:
        return None
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except ValueError:
        return None


# liberty

def _plain(value):
    if isinstance(value, (list, tuple)):
        return [_plain(v) for v in value]
    if hasattr(value, "value"):
        return value.value
    return value


def _vector(group, key):
    if group.get(key) is None:
        return None
    return [float(v) for v in group.get_array(key).ravel()]


def _table(group):
    index_1 = _vector(group, "index_1")
    index_2 = _vector(group, "index_2")
    values = group.get_array("values")
    values = values.ravel().tolist() if index_2 is None else values.tolist()
    return {"index_1": index_1, "index_2": index_2, "values": values}


def _group_end(text: str, start: int) -> int:
    depth = 0
    for match in LIBERTY_TOKENS.finditer(text, start):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise UsageError(f"unbalanced braces after offset {start} of the liberty file")


def _liberty_text(kit: Kit) -> str:
    return kit.liberty.read_text(encoding="utf-8", errors="replace")


def _cell_group(kit: Kit, cell: str):
    text = _liberty_text(kit)
    name = full_name(cell)
    start = re.search(rf'^[ \t]*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
    if start is None:
        raise UsageError(f"cell {cell} is not in {kit.liberty.name}")
    return parse_liberty(text[start.start():_group_end(text, start.start())])


def _read_header(kit: Kit) -> dict:
    text = _liberty_text(kit)
    first_cell = re.search(r"^[ \t]*cell\s*\(", text, re.M)
    if first_cell is None:
        raise UsageError(f"{kit.liberty} holds no cell")
    library = parse_liberty(text[:first_cell.start()] + "\n}\n")

    header = {}
    for key in HEADER_ATTRIBUTES:
        value = library.get(key)
        if value is None:
            raise UsageError(f"{kit.liberty.name} has no {key} in its header")
        header[key] = _plain(value)

    templates = {}
    for group in library.get_groups("lu_table_template"):
        template = {}
        for i in (1, 2, 3):
            if group.get(f"variable_{i}") is not None:
                template[f"variable_{i}"] = _plain(group.get(f"variable_{i}"))
            if group.get(f"index_{i}") is not None:
                template[f"index_{i}"] = _vector(group, f"index_{i}")
        templates[_plain(group.args[0])] = template
    header["templates"] = templates

    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise UsageError(f"{kit.liberty.name} has no normalized_driver_waveform")
    waveform = waveforms[0]
    header["normalized_driver_waveform"] = {
        "template": _plain(waveform.args[0]),
        "driver_waveform_name": _plain(waveform.get("driver_waveform_name")),
        **_table(waveform),
    }

    header["voltage_map"] = {
        _plain(name): float(level) for name, level in library.get_attributes("voltage_map")
    }
    return header


def library_header(kit: Kit, build) -> dict:
    path = Path(build) / "kit" / "header.json"
    header = _cached(path, kit.liberty)
    if header is None:
        header = _read_header(kit)
        save_json(path, header)
    return header


def _timings(cell_group):
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            yield pin, timing


def _grid(table) -> dict:
    return {"index_1": _vector(table, "index_1"), "index_2": _vector(table, "index_2") or []}


def _constraint_grid(cell_group):
    for wanted in (SETUP_TYPES, RECOVERY_TYPES):
        for _, timing in _timings(cell_group):
            if _plain(timing.get("timing_type")) in wanted and timing.groups:
                return _grid(timing.groups[0])
    return None


def _delay_grid(cell_group):
    for pin, timing in _timings(cell_group):
        if _plain(pin.get("direction")) != "output":
            continue
        for table in timing.get_groups("cell_rise"):
            return _grid(table)
    return None


def cell_grids(kit: Kit, cell: str, build) -> dict:
    """Index vectors of the cell's own constraint and delay tables; None where it has none."""
    path = Path(build) / "kit" / "cells" / f"{cell}.json"
    grids = _cached(path, kit.liberty)
    if grids is None:
        group = _cell_group(kit, cell)
        grids = {"constraint": _constraint_grid(group), "delay": _delay_grid(group)}
        save_json(path, grids)
    return grids


# layout

def cell_area(kit: Kit, cell: str) -> float:
    name = full_name(cell)
    inside = False
    with open(kit.lef, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if words[:2] == ["MACRO", name]:
                inside = True
            elif inside and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:2] == ["END", name]:
                break
    raise UsageError(f"cell {cell} has no SIZE in {kit.lef.name}")


# device models

def _directives(path: Path):
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            match = SPICE_DIRECTIVE.match(line)
            if match:
                words = [w.strip("\"'") for w in match.group(2).split()]
                yield match.group(1).lower(), words


def _follow(path: Path, section, files: list, seen: set):
    # section None reads the whole file, skipping the .lib blocks it defines
    if (path, section) in seen:
        return
    seen.add((path, section))
    if not path.is_file():
        raise UsageError(f"model file {path} is missing")
    if path not in files:
        files.append(path)

    block = None
    found = section is None
    for directive, words in _directives(path):
        if directive == "endl":
            block = None
            continue
        if directive == "lib" and len(words) == 1:
            block = words[0].lower()
            found = found or block == section
            continue
        if block != section:
            continue

        # nested files resolve against the folder of the file naming them, as ngspice does
        if directive in ("include", "inc") and words:
            _follow(Path(os.path.normpath(path.parent / words[0])), None, files, seen)
        elif directive == "lib" and len(words) >= 2:
            _follow(Path(os.path.normpath(path.parent / words[0])), words[1].lower(), files, seen)

    if not found:
        raise UsageError(f"section {section} is not in {path}")


@lru_cache(maxsize=None)
def model_files(kit: Kit, section: str = "tt") -> tuple:
    files = []
    _follow(kit.models, section.lower(), files, set())
    return tuple(files)
