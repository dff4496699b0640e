"""Timed paths against ngspice: one inverter per flavour, fresh Liberty plus SDC against its aged netlist."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import cells, characterise, derate, spice, sta, table

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "paths"

# The specification's bound on a timed path
PATH_PERCENT = 10.0

# Two input slews (ns) and loads (pF) per inverter, off the grid and inside the derate's domain
INVERTER_POINTS = ((0.02, 0.004), (0.06, 0.03))


class PathError(RuntimeError):
    """A path that cannot be timed or simulated, or a point outside the derate's domain."""


@dataclass(frozen=True)
class Comparison:
    cell: str
    output_edge: str
    slew: float
    load: float
    sta: float
    spice: float

    @property
    def error_percent(self) -> float:
        return (self.sta - self.spice) / self.spice * 100.0

    @property
    def within(self) -> bool:
        return abs(self.error_percent) <= PATH_PERCENT


# OpenSTA

def inverter_verilog(cell: str) -> str:
    return (f"module path_top (in, out);\n  input in;\n  output out;\n"
            f"  {cell} u1 (.A(in), .Y(out));\nendmodule\n")


_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$", re.MULTILINE)


def sta_delays(liberty: Path, sdc: Path | None, cell: str, slew: float, load: float, folder: Path) -> dict[str, float]:
    """OpenSTA's arrival at the output of one inverter per output edge, in ns."""
    for path in (liberty, sdc):
        if path is not None and not Path(path).is_file():
            raise PathError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path_top.v").write_text(inverter_verilog(cell))

    # One session times both output edges, the rising one first
    script = "\n".join([
        f"read_liberty {Path(liberty).resolve()}",
        f"read_verilog {(folder / 'path_top.v').resolve()}",
        "link_design path_top",
        *([f"read_sdc {Path(sdc).resolve()}"] if sdc else []),
        f"set_input_transition {slew} [get_ports in]",
        f"set_load {load} [get_ports out]",
        *(f"report_checks -unconstrained -path_delay max -{edge}_to [get_ports out] -digits 6"
          for edge in ("rise", "fall")),
    ]) + "\n"
    output = sta.run(script, folder)
    arrivals = _ARRIVAL.findall(output)
    if len(arrivals) != 2:
        raise PathError(f"{cell}: OpenSTA reported {len(arrivals)} arrival times for the two output edges:\n"
                        f"{output[-1500:]}")
    return {"rise": float(arrivals[0]), "fall": float(arrivals[1])}


# ngspice

def spice_point_sweep(cell: str, netlist: Path, corner: dict, limits: dict, points) -> spice.Sweep:
    """One sweep of the inverter's netlist at each (slew, load)."""
    kind, _ = cells.split_name(cell)
    header = characterise.header_text(cell, kind, corner, netlist)
    wanted = []
    for number, (slew, load) in enumerate(points):
        point = characterise.transient_point(kind, "A", {}, slew, load, corner["vdd"], limits)
        point.label = f"p{number}"
        point.title = f"{cell} at {corner['name']}, path point, slew {slew} ns, load {load} pF"
        wanted.append(point)
    return spice.Sweep(f"paths/{corner['name']}/{cell}", header, wanted)


def spice_delays(cell: str, result: spice.SweepResult, vdd: float, points) -> dict[tuple, dict[str, float]]:
    """The inverter's delay per output edge at each (slew, load), in ns, from its sweep."""
    found = {}
    for number, (slew, load) in enumerate(points):
        label = f"p{number}"
        if label in result.errors:
            raise PathError(result.errors[label])
        values = result.values[label]
        if values["y_r"] > characterise.SETTLED_FRACTION * vdd or values["y_f"] < (1 - characterise.SETTLED_FRACTION) * vdd:
            raise PathError(f"{cell} at {slew} ns, {load} pF: the output did not settle")
        # The input rises first, so d_r is the falling output and d_f the rising one
        found[(slew, load)] = {"fall": values["d_r"] * 1e9, "rise": values["d_f"] * 1e9}
    return found


# The check

def inside_domain(fresh: dict, slew: float, load: float) -> bool:
    """A point where the fresh delay of every arc and edge is at least the input slew."""
    for arc in fresh["arcs"]:
        for edge in ("rise", "fall"):
            delay = table.interpolate(arc["index_1"], arc["index_2"], arc[f"cell_{edge}"], slew, load)
            if delay < slew:
                return False
    return True


def check_inverters(requests: list[tuple], folder: Path = RUNS, points=INVERTER_POINTS,
                    workers: int | None = None) -> list[Comparison]:
    """Fresh Liberty plus SDC in OpenSTA against ngspice on the aged netlist, per point and edge.

    Each request is (flavour, fresh corner, aged corner name, Liberty, SDC, limits). The ngspice
    runs of every inverter go in one call, side by side within the process limit.
    """
    sweeps, checked = [], []
    for flavour, fresh_corner, aged_corner, liberty, sdc, limits in requests:
        cell = cells.cell_name("inv", flavour)
        fresh = derate.read_tables(characterise.TABLES / fresh_corner["name"] / f"{cell}.json")
        for slew, load in points:
            if not inside_domain(fresh, slew, load):
                raise PathError(f"{cell}: {slew} ns into {load} pF lies outside the derate's domain"
                                " (a fresh delay below the input slew)")
        netlist = cells.netlist_path(aged_corner, cell)
        if not netlist.is_file():
            raise PathError(f"{netlist} is missing")
        aged = dict(fresh_corner, name=aged_corner, aged=True)
        sweeps.append(spice_point_sweep(cell, netlist, aged, limits, points))
        checked.append((cell, aged["vdd"], liberty, sdc))
    results = spice.simulate(sweeps, workers)

    found = []
    for sweep, (cell, vdd, liberty, sdc) in zip(sweeps, checked):
        simulated = spice_delays(cell, results[sweep.name], vdd, points)
        for slew, load in points:
            timed = sta_delays(liberty, sdc, cell, slew, load, folder / cell / f"{slew}ns_{load}pF")
            for edge in ("rise", "fall"):
                found.append(Comparison(cell, edge, slew, load, timed[edge], simulated[(slew, load)][edge]))
    return found
