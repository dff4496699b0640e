"""The pending list: one row per open item, 'KEY  reason', as signoff reads it."""

from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"

# Accuracy gates as (NAME, CHECK), None for any
ACCURACY = (
    (None, "reference"),
    (None, "arcs"),
    ("fit", "heldout"),
    ("paths", None),
)

# A row names one item, so these never appear in a key
WILDCARDS = "*?["


class PendingError(ValueError):
    """A pending list that cannot be read, or a row that may not stand on it."""


def text_of(path: Path) -> str:
    if path.is_dir():
        raise PendingError(f"{path}: is a folder, not the pending list")
    if not path.exists():
        raise PendingError(f"{path}: the pending list is missing")
    if not path.is_file():
        raise PendingError(f"{path}: is not a plain file, not the pending list")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PendingError(f"{path}: the pending list cannot be read ({error.strerror or error})") from error
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise PendingError(f"{path}:{line}: the pending list is not UTF-8"
                           f" (byte 0x{data[error.start]:02x})") from error


def shaped(key: str) -> bool:
    parts = key.split(":", 2)
    return len(parts) >= 2 and all(parts)


def read(path: Path = PENDING) -> dict[str, str]:
    path = Path(path)
    rows = {}
    for number, line in enumerate(text_of(path).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        key = parts[0]
        where = f"{path}:{number}: key '{key}'"
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row '{key}' gives no reason")
        if not shaped(key):
            raise PendingError(f"{where} is not NAME:CHECK[:ITEM]")
        if any(character in key for character in WILDCARDS):
            raise PendingError(f"{where} is a pattern; a row names one item, without * ? or [")
        if key in rows:
            raise PendingError(f"{where} stands twice")
        rows[key] = parts[1].strip()
    return rows


def covers(rows: dict[str, str], key: str) -> bool:
    return key in rows


def is_accuracy(key: str) -> bool:
    name, check = (key.split(":", 2) + [""])[:2]
    return any((gate_name is None or name == gate_name) and (gate_check is None or check == gate_check)
               for gate_name, gate_check in ACCURACY)


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    """Rows that put an accuracy gate on the list, sorted."""
    return sorted(key for key in rows if is_accuracy(key))


def leave_outs(rows: dict[str, str], name: str) -> list[tuple[str, str, str]]:
    """The cells that rows leave out of a configuration's libraries under signoff's key
    NAME:liberty:CELL/CORNER/present, as (cell, corner, key); a row of any other shape is none."""
    prefix, suffix = f"{name}:liberty:", "/present"
    found = []
    for key in rows:
        if key.startswith(prefix) and key.endswith(suffix):
            cell, _, corner = key[len(prefix):-len(suffix)].partition("/")
            found.append((cell, corner, key))
    return sorted(found)
