import csv
import io
import json
from pathlib import Path

from .errors import RunError


def constrain_path(root: Path, corner: str, cell: str) -> Path:
    return Path(root) / "results" / "constrain" / corner / f"{cell}.csv"


def delay_path(root: Path, corner: str, cell: str) -> Path:
    return Path(root) / "results" / "delay" / corner / f"{cell}.csv"


def capacitance_path(root: Path, corner: str, cell: str) -> Path:
    return Path(root) / "results" / "capacitance" / corner / f"{cell}.csv"


def pulse_path(root: Path, corner: str, cell: str) -> Path:
    return Path(root) / "results" / "pulse" / corner / f"{cell}.csv"


def write_rows(path: Path, lines: list, columns: tuple, rows: list) -> Path:
    """A results file: comment lines, then one CSV row per dict, floats at 7 digits."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.StringIO()
    for line in lines:
        buffer.write(f"# {line}\n")
    writer = csv.DictWriter(buffer, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.7g}" if isinstance(value, float) else value) for key, value in row.items()})
    path.write_text(buffer.getvalue())
    return path


def read_rows(path: Path, columns: tuple) -> tuple:
    """Comment lines and rows of a results file, which must hold every column."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"missing results {path}")
    lines = path.read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    # a file may hold its header alone, as the constraint results of a corner where every
    # arc is left out do
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if reader.fieldnames is None or set(columns) - set(reader.fieldnames):
        raise RunError(f"results {path} lack columns")
    return comments, list(reader)


def read_object(path: Path, missing: str | None = None) -> dict:
    """A JSON file that holds one object. A missing file fails with the message given,
    or reads as an empty object where none is; an unreadable one, or one that holds
    anything else, always fails."""
    path = Path(path)
    if not path.is_file():
        if missing is None:
            return {}
        raise RunError(missing)
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"unreadable {path}: {error}") from None
    if not isinstance(found, dict):
        raise RunError(f"unreadable {path}: not an object")
    return found
