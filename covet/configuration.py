import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX
from .corners import Corner
from .errors import RunError

CONFIGURATION = Path("signoff/library.toml")
BUILD = Path("build")
VARIABLE = "lib"


@dataclass(frozen=True)
class ReleaseCorner:
    name: str
    process: str
    vdd: float
    temp: float
    release: Path
    committed: Path

    @property
    def options(self) -> list:
        return ["--corner", self.process, "--vdd", f"{self.vdd:g}", "--temp", f"{self.temp:g}"]


@dataclass
class Configuration:
    path: Path
    name: str
    cells: list
    corners: list
    limits: dict
    goals: list
    value: str


def _load(path: Path, seen: set) -> list:
    if path in seen:
        raise RunError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"unreadable {path}: {error}") from None
    includes = data.get("include", [])
    loaded = []
    for include in [includes] if isinstance(includes, str) else includes:
        loaded += _load(Path(include), seen)
    return [*loaded, data]


def _expand(text: str, variables: dict) -> str:
    return re.sub(r"\$(\w+)|\$\{(\w+)\}",
                  lambda match: variables.get(match.group(1) or match.group(2), match.group()), text)


def _lib_folder(pattern: str, corner: str, where: Path) -> Path:
    path = Path(pattern)
    if "*" not in path.name or any(char in str(path.parent) for char in "*$?["):
        raise RunError(f"{where}: the lib of corner {corner} is not a folder of libs: {pattern}")
    return path.parent


def read_configuration(path=CONFIGURATION, build=BUILD) -> Configuration:
    """The corners that have a lib, the cells and the bounds of a signoff configuration and its includes,
    read from the project's root as signoff reads them."""
    path = Path(path)
    files = _load(path, set())
    own = files[-1]
    variables = own.get("vars", {})
    if VARIABLE not in variables:
        raise RunError(f"{path} has no [vars] entry {VARIABLE}")

    merged, limits, goals = {}, {}, []
    for data in files:
        for corner in data.get("corner", []):
            merged.setdefault(corner.get("name"), {}).update(corner)
        limits.update(data.get("limits", {}))
        goals += data.get("goal", [])

    release_value = str(Path(build) / "lib")
    corners = []
    for entry in own.get("corner", []):
        if "lib" not in entry:
            continue
        name = entry.get("name")
        if not isinstance(name, str):
            raise RunError(f"{path}: a corner with a lib has no name")
        values = merged[name]
        if not all(key in values for key in ("process", "vdd", "temp")):
            raise RunError(f"{path}: corner {name} lacks its process, vdd or temp")
        named = Corner(values["process"], float(values["vdd"]), float(values["temp"])).name
        if named != name:
            raise RunError(f"{path}: corner {name} holds the values of {named}")
        libs = [entry["lib"]] if isinstance(entry["lib"], str) else entry["lib"]
        if len(libs) != 1:
            raise RunError(f"{path}: corner {name} lists {len(libs)} libs, and the release run fills one folder")
        release = _lib_folder(_expand(libs[0], {**variables, VARIABLE: release_value}), name, path)
        committed = _lib_folder(_expand(libs[0], variables), name, path)
        if release != Path(build) / "lib" / name:
            raise RunError(f"{path}: corner {name} takes its lib from {release}, not from where covet sheet "
                           f"writes it ({Path(build) / 'lib' / name})")
        corners.append(ReleaseCorner(name, values["process"], float(values["vdd"]), float(values["temp"]),
                                     release, committed))

    name = own.get("name", path.stem)
    if "$" in name:
        raise RunError(f"{path}: the release run needs a fixed name, not {name}")
    cells = own.get("library", {}).get("cells", [])
    return Configuration(path, name, cells, corners, limits, goals, release_value)


def committed_cells(configuration: Configuration) -> list:
    """Short names of the configuration's cells that have a committed lib at some corner."""
    return [cell.removeprefix(PREFIX) for cell in configuration.cells
            if any((corner.committed / f"{PREFIX}{cell.removeprefix(PREFIX)}.lib").is_file()
                   for corner in configuration.corners)]


def committed_pairs(configuration: Configuration) -> int:
    return sum((corner.committed / f"{PREFIX}{cell.removeprefix(PREFIX)}.lib").is_file()
               for cell in configuration.cells for corner in configuration.corners)
