"""The pending list: one row per open item, 'KEY  reason', as signoff reads it."""

from __future__ import annotations

import fnmatch
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"

# Accuracy gates may never stand on the list
ACCURACY = ("*:reference", "*:reference:*", "fit:heldout*", "paths:*")


class PendingError(ValueError):
    """A pending list that cannot be read, or a row that may not stand on it."""


def read(path: Path = PENDING) -> dict[str, str]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the pending list is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row '{parts[0]}' gives no reason")
        if parts[0].count(":") < 1:
            raise PendingError(f"{path}:{number}: key '{parts[0]}' is not NAME:CHECK[:ITEM]")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: key '{parts[0]}' stands twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def covers(rows: dict[str, str], key: str) -> bool:
    return any(fnmatch.fnmatchcase(key, pattern) for pattern in rows)


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    """Rows that would put an accuracy gate on the list, by name or through a pattern."""
    found = []
    for key in rows:
        for gate in ACCURACY:
            instance = gate.replace("*", "x")
            if fnmatch.fnmatchcase(key, gate) or fnmatch.fnmatchcase(instance, key):
                found.append(key)
                break
    return sorted(found)
