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


# model subset

SUBSET_SECTIONS = ("tt", "tt_mm")
FET_MODELS = "models_fet.spice"
DEFINITION = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.I)
BLOCK_START = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
BLOCK_END = re.compile(r"^\s*\.ends\b", re.I)
TOKEN = re.compile(r"[A-Za-z_][\w.]*")
SPICE_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$", re.I)


@dataclass(frozen=True)
class Subset:
    library: Path
    fet_models: Path
    devices: tuple
    sections: tuple


@lru_cache(maxsize=None)
def _stat_digest(path: str, size: int, mtime: int) -> str:
    return file_digest(path)


def _digest(path: Path) -> str:
    status = os.stat(path)
    return _stat_digest(str(path), status.st_size, status.st_mtime_ns)


def _scoped(path: Path, section):
    """Numbered lines of a file that a read of the section takes, as in _follow."""
    block = None
    with open(path, encoding="utf-8", errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            match = SPICE_DIRECTIVE.match(line)
            if match and match.group(1).lower() == "endl":
                block = None
                continue
            if match and match.group(1).lower() == "lib" and len(match.group(2).split()) == 1:
                block = match.group(2).split()[0].strip("\"'").lower()
                continue
            if block == section:
                yield number, line


def _logical(lines):
    """Words of each statement, continuation lines joined and comments left out."""
    statement = None
    for line in lines:
        words = line.split()
        inline = [index for index, word in enumerate(words) if index and word.startswith("$")]
        words = words[:inline[0]] if inline else words
        if not words or words[0].startswith(("*", "$")):
            continue
        if words[0].startswith("+") and statement is not None:
            statement += [*([words[0][1:]] if words[0][1:] else []), *words[1:]]
            continue
        if statement is not None:
            yield statement
        statement = words
    if statement is not None:
        yield statement


def netlist_devices(path) -> tuple:
    """Device types that a netlist instantiates and does not define itself, in lower case."""
    with open(path, encoding="utf-8", errors="replace") as stream:
        statements = list(_logical(stream))
    defined = {words[1].lower() for words in statements if words[0].lower() == ".subckt" and len(words) > 1}
    used = set()
    for words in statements:
        kind = words[0][0].upper()
        words = re.sub(r"\s*=\s*", "=", " ".join(words)).split()
        if "params:" in (word.lower() for word in words):
            words = words[:[word.lower() for word in words].index("params:")]
        plain = [word for word in words if "=" not in word]
        if kind == "X" and len(plain) >= 3:
            used.add(plain[-1].lower())
        elif kind == "M" and len(plain) >= 6:
            used.add(plain[5].lower())
        elif kind in "RCD":
            # a model name follows the two nodes, after a value or in its place
            used.update(word.lower() for word in plain[3:]
                        if not SPICE_NUMBER.match(word) and not word.startswith(("{", "'")))
    return tuple(sorted(used - defined))


@lru_cache(maxsize=None)
def _fet_blocks(path: str, size: int, mtime: int) -> dict:
    """The .subckt blocks of the FET models by lower-case name, in file order. A
    statement outside every block is refused, because a subset that drops blocks
    would drop it too."""
    blocks = {}
    name = None
    depth = 0
    with open(path, encoding="utf-8", errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            start = BLOCK_START.match(line)
            if start:
                if depth == 0:
                    name = start.group(1).lower()
                    if name in blocks:
                        raise UsageError(f"{path}:{number} defines {start.group(1)} a second time")
                    blocks[name] = []
                depth += 1
            if depth:
                blocks[name].append(line if line.endswith("\n") else line + "\n")
                if BLOCK_END.match(line):
                    depth -= 1
                continue
            words = line.split()
            if words and not words[0].startswith("*"):
                raise UsageError(f"{path}:{number} lies outside every .subckt block, "
                                 f"so a model subset cannot leave blocks out: {line.strip()}")
    if depth:
        raise UsageError(f"{path} ends inside the .subckt block of {name}")
    return {name: "".join(lines) for name, lines in blocks.items()}


def _kept_blocks(blocks: dict, devices: tuple) -> list:
    # a kept block may instantiate another block of the same file
    kept = {device for device in devices if device in blocks}
    pending = list(kept)
    while pending:
        text = blocks[pending.pop()]
        for words in _logical(text.splitlines()):
            for token in TOKEN.findall(" ".join(words)):
                token = token.lower()
                if token in blocks and token not in kept:
                    kept.add(token)
                    pending.append(token)
    return [name for name in blocks if name in kept]


@lru_cache(maxsize=None)
def _definitions(path: str, section, size: int, mtime: int) -> frozenset:
    names = set()
    for _, line in _scoped(Path(path), section):
        match = DEFINITION.match(line)
        if match:
            name = match.group(2).lower()
            # binned models carry a numeric suffix
            names.add(re.sub(r"\.\d+$", "", name) if match.group(1).lower() == "model" else name)
    return frozenset(names)


@lru_cache(maxsize=None)
def _scopes(kit: Kit, section: str) -> frozenset:
    """(file, section) of every read that the section makes, None for a whole file."""
    files, seen = [], set()
    _follow(kit.models, section.lower(), files, seen)
    return frozenset(seen)


def _fet_file(kit: Kit, sections) -> Path:
    found = {path for section in sections for path in model_files(kit, section) if path.name == FET_MODELS}
    if len(found) != 1:
        raise UsageError(f"the sections {', '.join(sections)} of {kit.models} read {len(found)} files "
                         f"named {FET_MODELS}, not one")
    return found.pop()


def _section_text(kit: Kit, section: str, fet: Path, fet_models: Path) -> str:
    """The section's own lines with every file named by its absolute path, and the
    FET models replaced by the subset's."""
    lines = [f".lib {section}\n"]
    replaced = False
    for _, line in _scoped(kit.models, section):
        match = SPICE_DIRECTIVE.match(line)
        if match and match.group(1).lower() in ("include", "inc", "lib"):
            words = [word.strip("\"'") for word in match.group(2).split()]
            path = Path(os.path.normpath(kit.models.parent / words[0]))
            if path == fet:
                if match.group(1).lower() == "lib":
                    raise UsageError(f"{kit.models} reads {FET_MODELS} with .lib, which a subset does not rewrite")
                path, replaced = fet_models, True
            line = f".{match.group(1)} \"{path}\"{''.join(' ' + word for word in words[1:])}\n"
        lines.append(line if line.endswith("\n") else line + "\n")
    if not replaced:
        raise UsageError(f"section {section} of {kit.models} does not include {FET_MODELS} itself")
    lines.append(f".endl {section}\n")
    return "".join(lines)


def model_subset(kit: Kit, netlist, build, cell: str, sections=SUBSET_SECTIONS) -> Subset:
    """The combined library's sections for one cell, with only the FET models that
    its netlist instantiates, written to build/kit/models under a name that the
    digest of the kit files and the device list sets."""
    sections = tuple(section.lower() for section in sections)
    if not Path(netlist).is_file():
        raise UsageError(f"netlist {netlist} of {cell} is missing")
    devices = netlist_devices(netlist)
    if not devices:
        raise UsageError(f"{netlist} of {cell} instantiates no device")
    fet = _fet_file(kit, sections)
    status = os.stat(fet)
    blocks = _fet_blocks(str(fet), status.st_size, status.st_mtime_ns)
    kept = _kept_blocks(blocks, devices)

    # every device must be defined somewhere in each section of the subset
    for section in sections:
        defined = set(kept)
        for path, scope in _scopes(kit, section):
            if path != fet:
                status = os.stat(path)
                defined |= _definitions(str(path), scope, status.st_size, status.st_mtime_ns)
        missing = [device for device in devices if device not in defined]
        if missing:
            raise UsageError(f"device type {missing[0]} of {cell} is defined nowhere in section "
                             f"{section} of the model subset")

    digest = hashlib.sha256()
    for section in sections:
        digest.update(f"section {section}\n".encode())
    for path in sorted({path for section in sections for path in model_files(kit, section)}):
        digest.update(f"{path} {_digest(path)}\n".encode())
    digest.update(" ".join(devices).encode())
    stem = Path(build) / "kit" / "models" / f"{cell}.{digest.hexdigest()[:16]}"
    fet_models = Path(f"{stem}.fet.spice").absolute()
    library = Path(f"{stem}.lib.spice").absolute()

    update_text(fet_models, f"* blocks of {fet} for {cell}: {' '.join(kept)}\n\n"
                        + "\n".join(blocks[name] for name in kept))
    update_text(library, f"* model subset of {kit.models.name} for {cell}: {' '.join(devices)}\n\n"
                         + "\n".join(_section_text(kit, section, fet, fet_models) for section in sections))
    return Subset(library, fet_models, devices, sections)
