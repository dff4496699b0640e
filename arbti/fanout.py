"""Stages and chains with real gate fanout: OpenSTA on the written Liberty against ngspice."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import cells, characterise, files, flow, kit, paths, spice, sta

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "paths" / "fanout"

# A stage: an ideal ramp into one pin of the cell, whose output drives four inverters of its family;
# each inverter's output carries four times the inverter's pin capacitance
STAGE_SLEW = 0.0335
STAGE_FANOUT = 4
LOAD_SHARE = 4

# The chain: six cells of one flavour, whose first, third and fifth outputs drive twenty inverters
# each, so that on a rising input every heavy node falls
CHAIN = (("inv", "A", {}), ("nand2", "A", {"B": 1}), ("nor2", "B", {"A": 0}),
         ("inv", "A", {}), ("nand2", "B", {"A": 1}), ("nor2", "A", {"B": 0}))
CHAIN_SLEW = 0.1
CHAIN_HEAVY = {1: 20, 3: 20, 5: 20}

# The kit's stages load each output with four of this cell
KIT_LOAD = "sky130_fd_sc_hd__inv_2"

# Each edge's window, long enough for the slowest stage at every corner
WINDOW_NS = 6.0
STEP_PS = 5.0
DIGITS = 6


class FanoutError(RuntimeError):
    """A stage that cannot be built, simulated or timed."""


@dataclass(frozen=True)
class Gate:
    """One instance: its cell and the net or constant (0 or 1) on each signal pin."""

    instance: str
    cell: str
    pins: tuple


@dataclass(frozen=True)
class Setup:
    """A path from a ramp to a measured node, with the gates along it and those that load it.

    group names what the comparison is made for; set-ups of one group are the side states of one
    pin, and the slowest of them is compared. probes are the loaded nodes whose 20 % to 80 % time is
    measured, each with whether it rises as the ramp rises.
    """

    name: str
    group: str
    family: str
    gates: tuple
    input: str
    output: str
    output_rises: bool
    slew: float
    caps: tuple
    probes: tuple = ()


def is_own(cell: str) -> bool:
    return not kit.is_kit_cell(cell)


def pin_capacitance(tables: dict, cell: str, pin: str) -> float:
    """The full-swing capacitance of a pin, in pF, from a cell's tables."""
    try:
        value = tables["pins"][pin]["capacitance"]
    except (KeyError, TypeError):
        raise FanoutError(f"the tables of {cell} give no capacitance of pin {pin}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FanoutError(f"the tables of {cell} give pin {pin} a capacitance of {value!r}")
    return float(value)


def inverting(kind, pin: str, side: dict) -> bool:
    spec = cells.spec_of(kind)
    return cells.evaluate(spec.function, {**side, pin: 1}) < cells.evaluate(spec.function, {**side, pin: 0})


def loads(prefix: str, net: str, count: int, load_cell: str, load_pf: float) -> tuple[list[Gate], list[tuple]]:
    """count inverters on a net, each output carrying load_pf."""
    gates, caps = [], []
    for number in range(count):
        out = f"{prefix}_{net}_l{number}"
        gates.append(Gate(f"{prefix}_{net}_u{number}", load_cell, (("A", net), ("Y", out))))
        caps.append((out, load_pf))
    return gates, caps


def stage(name: str, group: str, family: str, cell: str, kind, pin: str, side: dict, load_cell: str,
          load_pf: float, slew: float = STAGE_SLEW, fanout: int = STAGE_FANOUT) -> Setup:
    """One cell between a ramp and fanout inverters."""
    spec = cells.spec_of(kind)
    prefix = re.sub(r"\W", "_", name)
    net_in, net_out = f"{prefix}_in", f"{prefix}_out"
    pins = [(each, net_in if each == pin else str(side[each])) for each in spec.inputs]
    gate = Gate(f"{prefix}_dut", cell, (*pins, (spec.output, net_out)))
    load_gates, caps = loads(prefix, net_out, fanout, load_cell, load_pf)
    rises = not inverting(kind, pin, side)
    return Setup(name, group, family, (gate, *load_gates), net_in, net_out, rises, slew, tuple(caps),
                 ((net_out, rises),))


def own_stages(flavour: str, tables: dict[str, dict]) -> list[Setup]:
    """Every pin of every own cell of a flavour, its side inputs at their non-controlling levels."""
    inverter = cells.cell_name("inv", flavour)
    load_pf = LOAD_SHARE * pin_capacitance(tables[inverter], inverter, "A")
    found = []
    for kind in cells.KINDS:
        cell = cells.cell_name(kind, flavour)
        for pin in cells.spec_of(kind).inputs:
            for side in cells.sensitising(kind, pin):
                found.append(stage(f"stage {cell} {pin}", f"{cell} {pin}", flavour, cell, kind, pin, side,
                                   inverter, load_pf))
    return found


def kit_stages(kit_cells: list[str], tables: dict[str, dict], kit_liberty: str) -> list[Setup]:
    """Every pin and side state of each kit cell, loaded by four of KIT_LOAD."""
    load_pf = LOAD_SHARE * pin_capacitance(tables[KIT_LOAD], KIT_LOAD, "A")
    found = []
    for cell in kit_cells:
        kind = kit.spec(cell, kit_liberty)
        for pin in cells.spec_of(kind).inputs:
            for number, side in enumerate(cells.sensitising(kind, pin)):
                found.append(stage(f"stage {cell} {pin} {number}", f"{cell} {pin}", kit.split(cell)[0], cell, kind,
                                   pin, side, KIT_LOAD, load_pf))
    return found


def chain(flavour: str, tables: dict[str, dict]) -> Setup:
    """The six-cell chain of one flavour, its heavy nodes loaded by CHAIN_HEAVY inverters each."""
    inverter = cells.cell_name("inv", flavour)
    load_pf = LOAD_SHARE * pin_capacitance(tables[inverter], inverter, "A")
    prefix = f"chain_{flavour}"
    gates, caps, probes = [], [], []
    net = f"{prefix}_in"
    rises = True
    for number, (kind, pin, side) in enumerate(CHAIN, 1):
        spec = cells.spec_of(kind)
        out = f"{prefix}_n{number}"
        pins = [(each, net if each == pin else str(side[each])) for each in spec.inputs]
        gates.append(Gate(f"{prefix}_s{number}", cells.cell_name(kind, flavour), (*pins, (spec.output, out))))
        rises = rises != inverting(kind, pin, side)
        probes.append((out, rises))
        if number in CHAIN_HEAVY:
            heavy, heavy_caps = loads(prefix, out, CHAIN_HEAVY[number], inverter, load_pf)
            gates += heavy
            caps += heavy_caps
        net = out
    caps.append((net, load_pf))
    return Setup(f"chain {flavour}", f"chain {flavour}", flavour, tuple(gates), f"{prefix}_in", net, rises,
                 CHAIN_SLEW, tuple(caps), tuple(probes))


# OpenSTA

CONSTANTS = {"0": "1'b0", "1": "1'b1"}


def verilog(setups: list[Setup], top: str = "arbti_fanout") -> str:
    """One flat module: each set-up's ramp is an input port and its measured node an output port."""
    ports = [each.input for each in setups] + [each.output for each in setups]
    outer = set(ports)
    wires = sorted({net for each in setups for gate in each.gates for _, net in gate.pins
                    if net not in outer and net not in ("0", "1")})
    lines = [f"module {top} ({', '.join(ports)});"]
    lines += [f"  input {each.input};" for each in setups]
    lines += [f"  output {each.output};" for each in setups]
    lines += [f"  wire {net};" for net in wires]
    for each in setups:
        for gate in each.gates:
            joined = ", ".join(f".{pin}({CONSTANTS.get(net, net)})" for pin, net in gate.pins)
            lines.append(f"  {gate.cell} {gate.instance} ({joined});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(liberties: list[Path], sdcs: list[Path], verilog_path: Path, setups: list[Setup],
               top: str = "arbti_fanout") -> str:
    script = [f"source {sta.tcl_word(sta.SCRIPTS / 'read_sdc.tcl')}"]
    script += [f"arbti_read_liberty {sta.tcl_word(Path(path).resolve())}" for path in liberties]
    script += [f"read_verilog {sta.tcl_word(Path(verilog_path).resolve())}", f"link_design {top}"]
    # After link_design, which drops the derates read before it
    script += [f"arbti_read_derates {sta.tcl_word(Path(path).resolve())}" for path in sdcs]
    script.append("create_clock -name virtual -period 100")
    for each in setups:
        script.append(f"set_input_delay 0 -clock virtual [get_ports {each.input}]")
        script.append(f"set_input_transition {each.slew} [get_ports {each.input}]")
        script.append(f"set_output_delay 0 -clock virtual [get_ports {each.output}]")
        ported = sum(farads for net, farads in each.caps if net == each.output)
        script.append(f"set_load {ported} [get_ports {each.output}]")
    for number, each in enumerate(setups):
        for edge in ("rise", "fall"):
            script.append(f"puts \"arbti_fanout {number} {edge}\"")
            script.append(f"report_checks -path_delay max -{edge}_from [get_ports {each.input}]"
                          f" -to [get_ports {each.output}] -digits {DIGITS}")
    return "\n".join(script)


def sta_arrivals(output: str, setups: list[Setup], where: Path) -> dict[tuple, float]:
    """The arrival in ns per (set-up name, input edge), after each marker line."""
    found, key = {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "arbti_fanout":
            key = (int(words[1]), words[2])
            continue
        match = paths._ARRIVAL.match(line)
        if match and key is not None and key not in found:
            found[key] = float(match.group(1))
    wanted = {(number, edge) for number in range(len(setups)) for edge in ("rise", "fall")}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        raise FanoutError(f"{where}: OpenSTA reported {len(found)} of the {len(wanted)} paths; the first missing is"
                          f" {setups[missing[0][0]].name}, input {missing[0][1]}")
    return {(setups[number].name, edge): value for (number, edge), value in found.items()}


def sta_times(liberties: list[Path], sdcs: list[Path], setups: list[Setup], folder: Path) -> dict[tuple, float]:
    for path in (*liberties, *sdcs):
        if not Path(path).is_file():
            raise FanoutError(f"{path} is missing")
    folder = Path(folder)
    verilog_path = files.replace_text(folder / "fanout.v", verilog(setups))
    output = sta.run(sta_script(liberties, sdcs, verilog_path, setups), folder)
    return sta_arrivals(output, setups, folder / sta.SESSION)


# ngspice

def netlists(setups: list[Setup], netlist_corner: str) -> list[Path]:
    """The netlist files of every cell of the set-ups: own cells at the corner, and the kit's netlist."""
    found = []
    for each in setups:
        for gate in each.gates:
            path = flow.netlist_of(gate.cell, netlist_corner)
            if not path.is_file():
                raise FanoutError(f"{path} is missing")
            if path not in found:
                found.append(path)
    return found


def ports(cell: str) -> tuple[str, ...]:
    return cells.ports(cells.split_name(cell)[0]) if is_own(cell) else kit.subckt_ports(cell)


def gate_line(gate: Gate) -> str:
    nets = dict(gate.pins)
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    for pin, net in nets.items():
        nodes[pin] = {"0": "0", "1": "vpwr"}.get(net, net)
    missing = [port for port in ports(gate.cell) if port not in nodes]
    if missing:
        raise FanoutError(f"{gate.instance} ({gate.cell}) leaves port {', '.join(missing)} unconnected")
    return f"X{gate.instance} {' '.join(nodes[port] for port in ports(gate.cell))} {gate.cell}"


def times(setups: list[Setup], limits: dict) -> dict:
    """The edges of every ramp: each rises at t1 and falls at t2, the window apart."""
    swing = limits["upper_rise"] - limits["lower_rise"]
    longest = max(each.slew for each in setups) / swing * 1e-9
    t1 = 0.1e-9
    t2 = t1 + longest + WINDOW_NS * 1e-9
    stop = t2 + longest + WINDOW_NS * 1e-9
    return {"t1": t1, "t2": t2, "stop": stop, "swing": swing}


def header(setups: list[Setup], corner: dict, netlist_corner: str, limits: dict) -> str:
    when = times(setups, limits)
    sources, gates, caps = [], [], []
    for each in setups:
        ramp = each.slew / when["swing"] * 1e-9
        points = [0.0, 0.0, when["t1"], 0.0, when["t1"] + ramp, corner["vdd"], when["t2"], corner["vdd"],
                  when["t2"] + ramp, 0.0]
        sources.append(f"V{each.input} {each.input} 0 pwl({' '.join(f'{value:.9g}' for value in points)})")
        gates += [gate_line(gate) for gate in each.gates]
        caps += [f"C{net} {net} 0 {farads:.9g}p" for net, farads in each.caps]
    includes = "\n".join(f'.include "{path.resolve()}"' for path in netlists(setups, netlist_corner))
    return spice.render("fanout.sp", corner=netlist_corner, models=spice.models_path(), process=corner["process"],
                        includes=includes, temperature=corner["temperature"], vdd=corner["vdd"],
                        sources="\n".join(sources), gates="\n".join(gates), caps="\n".join(caps))


def point(setups: list[Setup], vdd: float, limits: dict) -> spice.Point:
    """Every ramp rises and then falls; each set-up's delay is measured in each window."""
    when = times(setups, limits)
    smallest = min(each.slew for each in setups) / when["swing"] * 1e-9
    lines = [f"tran {smallest / 20:.9g} {when['stop'] + STEP_PS * 1e-12:.9g} 0 {STEP_PS * 1e-12:.9g}"]
    expects, notes = [], {}
    for number, each in enumerate(setups):
        for tag, edge, start, end in (("r", "rise", when["t1"], when["t2"]), ("f", "fall", when["t2"], when["stop"])):
            out = "rise" if each.output_rises == (edge == "rise") else "fall"
            lines += [
                f"meas tran d{number}_{tag} trig v({each.input}) val={vdd * limits[f'input_{edge}']:.9g}"
                f" td={start:.9g} {edge}=1 targ v({each.output}) val={vdd * limits[f'output_{out}']:.9g}"
                f" td={start:.9g} {out}=1",
                f"meas tran y{number}_{tag} find v({each.output}) at={end:.9g}",
            ]
            expects += [f"d{number}_{tag}", f"y{number}_{tag}"]
            notes[f"d{number}_{tag}"] = f"delay of {each.name} after the input {edge}"
            notes[f"y{number}_{tag}"] = f"settled node of {each.name} after the input {edge}"
            for probe, (net, with_input) in enumerate(each.probes):
                node = "rise" if with_input == (edge == "rise") else "fall"
                first, second = (limits[f"lower_{node}"], limits[f"upper_{node}"]) if node == "rise" else \
                    (limits[f"upper_{node}"], limits[f"lower_{node}"])
                name = f"s{number}_{probe}_{tag}"
                lines.append(f"meas tran {name} trig v({net}) val={vdd * first:.9g} td={start:.9g} {node}=1"
                             f" targ v({net}) val={vdd * second:.9g} td={start:.9g} {node}=1")
                expects.append(name)
                notes[name] = f"20 % to 80 % time of {net} after the input {edge}"
    lines += [f"print {name}" for name in expects] + ["rusage trantime", "destroy all"]
    return spice.Point("p0", "\n".join(lines), expects, title=f"{len(setups)} fanout set-ups", notes=notes)


def spice_times(setups: list[Setup], result: spice.SweepResult, vdd: float, corner: str) -> dict[tuple, float]:
    """The delay in ns per (set-up name, input edge); a node that did not settle fails."""
    if "p0" in result.errors:
        raise FanoutError(result.errors["p0"])
    if "p0" not in result.values:
        raise FanoutError(f"the fanout set-ups at {corner}: ngspice gave no values")
    values = result.values["p0"]
    found = {}
    for number, each in enumerate(setups):
        for tag, edge in (("r", "rise"), ("f", "fall")):
            final = values[f"y{number}_{tag}"]
            high = each.output_rises == (edge == "rise")
            if (high and final < (1 - characterise.SETTLED_FRACTION) * vdd) or \
                    (not high and final > characterise.SETTLED_FRACTION * vdd):
                raise FanoutError(f"{each.name} at {corner}: the node did not settle after the input {edge}"
                                  f" ({final:.4g} V)")
            found[(each.name, edge)] = values[f"d{number}_{tag}"] * 1e9
    return found


def node_slews(setups: list[Setup], result: spice.SweepResult) -> dict[tuple, float]:
    """The 20 % to 80 % time in ns of every probed node per (set-up name, node, input edge)."""
    values = result.values.get("p0", {})
    found = {}
    for number, each in enumerate(setups):
        for probe, (net, _) in enumerate(each.probes):
            for tag, edge in (("r", "rise"), ("f", "fall")):
                name = f"s{number}_{probe}_{tag}"
                if name not in values:
                    raise FanoutError(f"{each.name}: ngspice gave no 20 % to 80 % time of {net} after the input {edge}")
                found[(each.name, net, edge)] = values[name] * 1e9
    return found


# The comparison

@dataclass(frozen=True)
class Comparison(paths.Timed):
    way: str
    family: str
    group: str
    input_edge: str
    output_edge: str
    sta: float
    spice: float
    gated: bool

    def line(self) -> str:
        state = "within" if self.within else "misses"
        return (f"{WAYS[self.way]}: {self.group}, input {self.input_edge}, output {self.output_edge}:"
                f" OpenSTA {self.sta * 1e3:.2f} ps, ngspice {self.spice * 1e3:.2f} ps, {self.error_percent:+.2f} %"
                f" ({state} {paths.PATH_PERCENT:g} %{'' if self.gated else ', reported'})")


def compare(way: str, family: str, setups: list[Setup], timed: dict[tuple, float], simulated: dict[tuple, float],
            gated: bool) -> list[Comparison]:
    """Per group, input edge and output edge, OpenSTA's slowest set-up against ngspice's slowest."""
    grouped: dict[tuple, list[str]] = {}
    for each in setups:
        for edge in ("rise", "fall"):
            out = "rise" if each.output_rises == (edge == "rise") else "fall"
            grouped.setdefault((each.group, edge, out), []).append(each.name)
    found = []
    for (group, edge, out), names in grouped.items():
        found.append(Comparison(way, family, group, edge, out, max(timed[(name, edge)] for name in names),
                                max(simulated[(name, edge)] for name in names), gated))
    return found


# Ways and the run

WAYS = {
    "fresh": "fresh Liberty against the fresh netlists",
    "aged": "aged Liberty against the aged netlists",
    "derated": "fresh Liberty plus the SDC against the aged netlists",
}


@dataclass(frozen=True)
class Way:
    """One way of timing a family's set-ups: what OpenSTA reads, and the netlists ngspice runs."""

    name: str
    family: str
    liberties: tuple
    sdcs: tuple
    corner: str
    gated: bool


def own_ways(flavour: str, fresh: str, aged: str, library_of, sdc_of) -> list[Way]:
    """Fresh and aged Liberty are held to the bound; the derate is reported, since a cell-delay
    derate cannot carry the charge that aged loads no longer take."""
    return [
        Way("fresh", flavour, (library_of(flavour, fresh),), (), fresh, True),
        Way("aged", flavour, (library_of(flavour, aged),), (), aged, True),
        Way("derated", flavour, (library_of(flavour, fresh),), (sdc_of(fresh, flavour, aged),), aged, False),
    ]


@dataclass
class Run:
    comparisons: list
    slews: dict
    transients: int = 0
    cached: int = 0
    loads: int = 0
    sessions: int = 0


def check_inputs(ways: list[Way], setups: dict[str, list[Setup]]) -> None:
    """Every Liberty, SDC and netlist that the run reads."""
    for way in ways:
        if way.family not in setups:
            raise FanoutError(f"no set-ups of {way.family}")
        for path in (*way.liberties, *way.sdcs):
            if not Path(path).is_file():
                raise FanoutError(f"{path} is missing")
        netlists(setups[way.family], way.corner)


def check(ways: list[Way], setups: dict[str, list[Setup]], corners: dict[str, dict], limits: dict[str, dict],
          folder: Path = RUNS, workers: int | None = None) -> Run:
    """Every way of every family: OpenSTA against one ngspice run per netlist corner."""
    check_inputs(ways, setups)
    simulated_at: dict[str, list[Setup]] = {}
    for way in ways:
        group = simulated_at.setdefault(way.corner, [])
        group += [each for each in setups[way.family] if each not in group]
    sweeps = {name: spice.Sweep(f"paths/fanout/{name}",
                                header(group, corners[name], name, limits[name]),
                                [point(group, corners[name]["vdd"], limits[name])])
              for name, group in simulated_at.items()}
    results = spice.simulate(list(sweeps.values()), workers)
    simulated = {name: spice_times(simulated_at[name], results[sweep.name], corners[name]["vdd"], name)
                 for name, sweep in sweeps.items()}

    # The slews of the loaded nodes, fastest and slowest per family
    run = Run([], {})
    for name, sweep in sweeps.items():
        for (setup, net, edge), value in node_slews(simulated_at[name], results[sweep.name]).items():
            family = next(each.family for each in simulated_at[name] if each.name == setup)
            key = f"{family} {name}"
            low, high = run.slews.get(key, ((value, setup, net, edge), (value, setup, net, edge)))
            run.slews[key] = (min(low, (value, setup, net, edge)), max(high, (value, setup, net, edge)))
    for way in ways:
        timed = sta_times(list(way.liberties), list(way.sdcs), setups[way.family],
                          Path(folder) / way.family / way.name)
        run.sessions += 1
        run.comparisons += compare(way.name, way.family, setups[way.family], timed, simulated[way.corner], way.gated)
    for result in results.values():
        run.transients += result.transients
        run.cached += result.cached
        run.loads += result.loads
    return run


def misses(comparisons: list[Comparison]) -> list[str]:
    return [each.line() for each in comparisons if each.gated and not each.within]


def worst_of(comparisons: list[Comparison]) -> dict[str, Comparison]:
    """The worst comparison of each family and way, keyed family/way."""
    keys = dict.fromkeys(f"{each.family}/{each.way}" for each in comparisons)
    return {key: paths.worst([each for each in comparisons if f"{each.family}/{each.way}" == key]) for key in keys}


def entry(run: Run, ways: list[Way], setups: dict[str, list[Setup]], shown) -> dict:
    """The fanout entry of the path report; shown gives a path as reports name it."""
    return {
        "stage_slew": STAGE_SLEW, "stage_fanout": STAGE_FANOUT, "load_share": LOAD_SHARE, "kit_load": KIT_LOAD,
        "chain_slew": CHAIN_SLEW, "chain": [f"{kind} {pin}" + "".join(f" {side}={level}" for side, level in sides.items())
                                            for kind, pin, sides in CHAIN],
        "chain_heavy": {f"n{number}": count for number, count in CHAIN_HEAVY.items()},
        "setups": {family: len(found) for family, found in setups.items()},
        "ways": [{"way": way.name, "family": way.family, "text": WAYS[way.name], "gated": way.gated,
                  "netlists": way.corner, "liberty": [shown(Path(path)) for path in way.liberties],
                  "sdc": [shown(Path(path)) for path in way.sdcs]} for way in ways],
        "comparisons": [{"way": each.way, "family": each.family, "group": each.group, "input_edge": each.input_edge,
                         "output_edge": each.output_edge, "sta_ns": each.sta, "spice_ns": each.spice,
                         "error_percent": each.error_percent, "gated": each.gated, "within": each.within}
                        for each in run.comparisons],
        "worst_percent": {key: each.error_percent for key, each in worst_of(run.comparisons).items()},
        "node_slews": {key: {"fastest_ns": low[0], "fastest": f"{low[2]} after the input {low[3]}",
                             "slowest_ns": high[0], "slowest": f"{high[2]} after the input {high[3]}"}
                       for key, (low, high) in run.slews.items()},
        "cost": {"transients": run.transients, "cached": run.cached, "model_loads": run.loads,
                 "sta_sessions": run.sessions},
    }
