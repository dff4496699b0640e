"""Output files: written whole through a temporary name, removed before a run rewrites them."""

from __future__ import annotations

import os
import threading
from pathlib import Path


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


def remove(paths) -> list[Path]:
    """Remove the files given; those that existed are returned."""
    removed = []
    for path in map(Path, paths):
        if path.is_file() or path.is_symlink():
            path.unlink()
            removed.append(path)
    return removed
