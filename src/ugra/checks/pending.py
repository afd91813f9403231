"""The list of unmet figures and unbuilt parts"""

import re
from dataclasses import dataclass
from pathlib import Path

# Accuracy gates must fail CI when missed, so none may stand on the list
ACCURACY_CHECKS = ("reference", "arcs", "heldout", "paths")

KEY = re.compile(r"^[A-Za-z0-9_.*/\-]+(?::[A-Za-z0-9_.*/\-]+)*$")


class PendingError(Exception):
    """A pending list that cannot be read, or that holds an accuracy gate."""


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path: Path) -> list[Row]:
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: expected a key and a reason, got {text.strip()!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if any(part in ACCURACY_CHECKS for part in re.split(r"[^A-Za-z0-9]+", row.key))]


def check_pending(path: Path) -> list[Row]:
    rows = read_pending(path)
    bad = accuracy_rows(rows)
    if bad:
        raise PendingError(f"{path}:{bad[0].line}: {bad[0].key} names an accuracy check, which must fail CI instead")
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: {repeated[0]} stands twice")
    return rows
