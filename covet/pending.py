import re
import sys
from pathlib import Path

ACCURACY = ("reference", "arcs", "goals", "direct", "offgrid", "paths", "fit", "sigma", "threshold")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[a-z_]+(:\S+)?$")


def read_rows(path: Path) -> list:
    if not path.exists():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if match is None or not KEY.match(match.group(1)):
            raise ValueError(f"{path}:{number}: unparsed row: {line}")
        rows.append((number, match.group(1), match.group(2)))
    return rows


def accuracy_rows(rows: list) -> list:
    """Rows that name an accuracy check, whatever their reason says."""
    return [row for row in rows if row[1].split(":")[1] in ACCURACY]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    try:
        rows = read_rows(path)
    except ValueError as error:
        print(f"pending: {error}")
        return 1

    print(f"{path}: {len(rows)} open rows")
    for number, key, reason in rows:
        print(f"  {key}  {reason}")

    offending = accuracy_rows(rows)
    for number, key, reason in offending:
        print(f"pending: {path}:{number}: {key} names an accuracy check, which never stands on the list")
    return 1 if offending else 0


if __name__ == "__main__":
    sys.exit(main())
