"""What every report script of scripts/ shares: the commit it names and the writing of its file."""

from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit() -> str:
    """The short hash of HEAD, which each report names beside its run."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "uncommitted"


def write(path, lines: list[str]) -> int:
    Path(path).write_text("\n".join(lines))
    print(f"wrote {path}")
    return 0
