"""Output files written whole through a temporary name, and the JSON files that commands read."""

from __future__ import annotations

import contextlib
import fcntl
import hashlib
import json
import os
import tempfile
import threading
from pathlib import Path

# How a message names the kind of value a field must hold
KINDS = {dict: "an object", list: "a list", str: "a string", bool: "true or false", (int, float): "a number"}


def replace_text(path, text: str) -> Path:
    """Write a file under a temporary name in its folder, then rename it over the old one.

    A reader sees the old file or the new one, never a part, and a run that stops midway
    leaves no partial file under the real name.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


class FolderError(RuntimeError):
    """An output folder that a command cannot create or write."""


def check_writable(folders) -> None:
    """Fail, naming the first folder, unless each can be made and a file written in it.

    Commands call this before they remove or simulate anything. A probe file is written and removed
    rather than asking os.access, which says yes to root whatever the folder's mode.
    """
    for folder in map(Path, dict.fromkeys(folders)):
        # A file on the way would fail below as "File exists" or "Not a directory"
        for place in (folder, *folder.parents):
            if place.exists() and not place.is_dir():
                named = "it" if place == folder else str(place)
                raise FolderError(f"{folder}: cannot write there ({named} is a file, where a folder is needed);"
                                  " nothing was removed or simulated")
        try:
            folder.mkdir(parents=True, exist_ok=True)
            handle, probe = tempfile.mkstemp(prefix=".probe.", dir=folder)
            os.close(handle)
            os.unlink(probe)
        except OSError as problem:
            reason = problem.strerror or type(problem).__name__
            raise FolderError(f"{folder}: cannot write there ({reason}); nothing was removed or simulated") from None


@contextlib.contextmanager
def locked(path):
    """Hold an exclusive lock beside `path` while a report that runs side by side share is read,
    changed and written, so that no run's record is lost."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(f".{path.name}.lock"), "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def remove(paths) -> list[Path]:
    """Remove the files given; those that existed are returned."""
    removed = []
    for path in map(Path, paths):
        if path.is_file() or path.is_symlink():
            path.unlink()
            removed.append(path)
    return removed


def digest(path) -> str | None:
    """The SHA-256 of a file's bytes, or None when there is no such file."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except (FileNotFoundError, IsADirectoryError, NotADirectoryError):
        return None


def _constant(name: str):
    raise ValueError(f"{name} is not a number JSON allows")


def read_json(path, error: type[Exception] = ValueError, what: str = "file"):
    """A JSON file's content; a missing, cut or garbled file fails as `error`, naming the place."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (FileNotFoundError, IsADirectoryError, NotADirectoryError):
        raise error(f"{path}: the {what} is missing") from None
    except UnicodeDecodeError as problem:
        raise error(f"{path}: byte {problem.start} is not UTF-8 text; the {what} is garbled") from None
    except OSError as problem:
        raise error(f"{path}: the {what} cannot be read ({problem.strerror})") from None
    try:
        return json.loads(text, parse_constant=_constant)
    except json.JSONDecodeError as problem:
        reason = problem.msg.removesuffix(" starting at")
        raise error(f"{path}: line {problem.lineno} column {problem.colno}: {reason};"
                    f" the {what} is cut or garbled") from None
    except ValueError as problem:
        raise error(f"{path}: {problem}; the {what} is garbled") from None


def kind_error(value, kind, path, error: type[Exception], place: str) -> Exception:
    """The error for a value at a place of a file that is not of the kind asked for."""
    return error(f"{path}: '{place}' is {type(value).__name__}, not {KINDS[kind]}")


def is_kind(value, kind) -> bool:
    if kind is bool:
        return isinstance(value, bool)
    return isinstance(value, kind) and not isinstance(value, bool)


def field(content, key: str, kind, path, error: type[Exception] = ValueError, where: str = ""):
    """content[key], which must be there and of the kind given; `where` names the place above it."""
    if not isinstance(content, dict) or key not in content:
        raise error(f"{path}: '{where}{key}' is missing")
    value = content[key]
    if not is_kind(value, kind):
        raise kind_error(value, kind, path, error, f"{where}{key}")
    return value
