"""Each kit cell's own median against the kit's tables, and the cells a corner's kit library leaves out."""

from __future__ import annotations

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import config, pending

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_RUNS = ROOT / "build" / "signoff"

# The specification's bound on a kit cell's median error from a plain netlist, in %
BOUND_PERCENT = 25.0
COLUMNS = ("cell", "table", "own_ps", "kit_ps")


class MedianError(ValueError):
    """A configuration or reference report that the medians cannot be taken from."""


@dataclass(frozen=True)
class Median:
    cell: str
    corner: str
    percent: float
    entries: int

    @property
    def misses(self) -> bool:
        return self.percent > BOUND_PERCENT


@dataclass(frozen=True)
class Configuration:
    """A kit configuration as the medians need it: its signoff name, corners and listed cells."""

    path: Path
    name: str
    corners: list[str]
    cells: list[str]

    def reference(self, corner: str) -> Path:
        return SIGNOFF_RUNS / self.name / "models" / f"reference.{corner}.csv"

    def leave_out_key(self, cell: str, corner: str) -> str:
        return f"{self.name}:liberty:{cell}/{corner}/present"


def read_configuration(path: Path) -> Configuration:
    path = Path(path)
    content = config.load_toml(path)
    name = content.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise MedianError(f"{path}: name must be a word, not {name!r}")
    corners = []
    for entry in content.get("corner") or []:
        corner = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(corner, str):
            raise MedianError(f"{path}: a [[corner]] without a name")
        corners.append(corner)
    if not corners:
        raise MedianError(f"{path}: no [[corner]]")
    library = content.get("library")
    listed = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(listed, list) or not listed or not all(isinstance(cell, str) for cell in listed):
        raise MedianError(f"{path}: [library] names no cells")
    return Configuration(path, name, corners, list(listed))


def read_reference(path: Path) -> dict[str, list[float]]:
    """Each cell's errors from signoff's per-entry reference report: |ours - kit's| in % of |kit's|."""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} is missing; run signoff on the configuration first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise MedianError(f"{path}: no column {', '.join(missing)}")
        found: dict[str, list[float]] = {}
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise MedianError(f"{path}:{number}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r}"
                                  " is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0.0 or not row["cell"]:
                raise MedianError(f"{path}:{number}: an entry with no cell, a kit value of zero or a value"
                                  " that is not finite")
            found.setdefault(row["cell"], []).append(abs(own - kit) / abs(kit) * 100.0)
    if not found:
        raise MedianError(f"{path}: no entry")
    return found


def medians(configuration: Configuration, corner: str, written: list[str]) -> list[Median]:
    """The median of each written cell at one corner; a written cell with no entry fails."""
    path = configuration.reference(corner)
    errors = read_reference(path)
    absent = [cell for cell in written if cell not in errors]
    if absent:
        raise MedianError(f"{path}: no entry of {', '.join(absent)}")
    unknown = sorted(set(errors) - set(written))
    if unknown:
        raise MedianError(f"{path}: entries of {', '.join(unknown)}, which the library does not hold")
    return [Median(cell, corner, statistics.median(errors[cell]), len(errors[cell])) for cell in written]


def left_out(configuration: Configuration, rows: dict[str, str]) -> dict[str, list[str]]:
    """The cells that signoff/pending leaves out of each corner under this configuration's name."""
    found: dict[str, list[str]] = {corner: [] for corner in configuration.corners}
    for cell, corner, key in pending.leave_outs(rows, configuration.name):
        if cell not in configuration.cells or corner not in configuration.corners:
            raise MedianError(f"{pending.PENDING}: row {key} names no cell and corner of {configuration.path}")
        found[corner].append(cell)
    return found


def listing(found: list[Median], configuration: Configuration, rows: dict[str, str]) -> list[str]:
    """Where the pending list and the measured misses disagree, one line each."""
    problems = []
    for each in found:
        key = configuration.leave_out_key(each.cell, each.corner)
        if each.misses and not pending.covers(rows, key):
            problems.append(f"{each.cell} at {each.corner} misses ({each.percent:.2f} % over {BOUND_PERCENT:g} %)"
                            f" and signoff/pending has no row {key}")
        if not each.misses and pending.covers(rows, key):
            problems.append(f"{each.cell} at {each.corner} is within the bound ({each.percent:.2f} %), so the row"
                            f" {key} goes")
    return problems
