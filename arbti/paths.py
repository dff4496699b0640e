"""Timed paths against ngspice: one inverter per flavour, and the six-cell chain with and without wires."""

from __future__ import annotations

import math
import resource
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, characterise, config, derate, files, spice, sta, table

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "paths"

# The specification's bound on a timed path
PATH_PERCENT = 10.0

# Two input slews (ns) and loads (pF) per inverter, off the grid and inside the derate's domain
INVERTER_POINTS = ((0.02, 0.004), (0.06, 0.03))


class PathError(RuntimeError):
    """A path that cannot be timed or simulated, or a point outside the derate's domain."""


class Timed:
    """OpenSTA's delay against ngspice's, and whether it lies within the bound on timed paths."""

    sta: float
    spice: float

    @property
    def error_percent(self) -> float:
        return (self.sta - self.spice) / self.spice * 100.0

    @property
    def within(self) -> bool:
        return abs(self.error_percent) <= PATH_PERCENT


@dataclass(frozen=True)
class Comparison(Timed):
    cell: str
    output_edge: str
    slew: float
    load: float
    sta: float
    spice: float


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


def check_inverter_inputs(requests: list[tuple], points=INVERTER_POINTS) -> None:
    """Every file that the single inverters read, and each point inside the derate's domain."""
    for flavour, fresh_corner, aged_corner, liberty, sdc, _ in requests:
        cell = cells.cell_name("inv", flavour)
        fresh = derate.read_tables(characterise.TABLES / fresh_corner["name"] / f"{cell}.json")
        for slew, load in points:
            if not inside_domain(fresh, slew, load):
                raise PathError(f"{cell}: {slew} ns into {load} pF lies outside the derate's domain"
                                " (a fresh delay below the input slew)")
        _present(cells.netlist_path(aged_corner, cell), liberty, sdc)


def check_inverters(requests: list[tuple], folder: Path = RUNS, points=INVERTER_POINTS,
                    workers: int | None = None) -> list[Comparison]:
    """Fresh Liberty plus SDC in OpenSTA against ngspice on the aged netlist, per point and edge.

    Each request is (flavour, fresh corner, aged corner name, Liberty, SDC, limits). The ngspice
    runs of every inverter go in one call, side by side within the process limit.
    """
    check_inverter_inputs(requests, points)
    sweeps, checked = [], []
    for flavour, fresh_corner, aged_corner, liberty, sdc, limits in requests:
        cell = cells.cell_name("inv", flavour)
        netlist = cells.netlist_path(aged_corner, cell)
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


# The chain of six mixed cells

CHAIN = ROOT / "tests" / "cases" / "chain" / "chain.v"

# Two input slews (ns) inside the derate's domain of the first cell, and the load on the chain's output (pF)
CHAIN_SLEWS = (0.012, 0.022)
CHAIN_LOAD = 0.02

# A met1 wire on each net that a cell drives, each its own length (um)
WIRE_LAYER = "met1"
WIRE_LENGTHS = {"n1": 50.0, "n2": 190.0, "n3": 400.0, "n4": 120.0, "n5": 260.0, "out": 330.0}
WIRE_SEGMENTS = 4

# The transistor chain: time after each input ramp for the output to settle, and the steps
CHAIN_SETTLE_NS = 6.0
CHAIN_RAMP_STEPS = 20
CHAIN_STEP_PS = 2.0

# Digits of OpenSTA's reports and of the SDF it writes
STA_DIGITS = 6

WAYS = {
    "aged": "aged Liberty against the aged chain",
    "derated": "fresh Liberty plus the SDC against the aged chain",
    "fresh": "fresh Liberty against the fresh chain",
}
VARIANTS = ("direct", "wired")


@dataclass(frozen=True)
class Stage:
    """One cell of the chain: the pin the path enters by, the nets on either side and the side levels."""

    instance: str
    cell: str
    pin: str
    input_net: str
    output_net: str
    sides: dict
    inverting: bool


@dataclass(frozen=True)
class Chain:
    path: Path
    top: str
    input: str
    output: str
    stages: tuple
    nets: frozenset

    def pins_of(self, net: str) -> list[str]:
        """What a net joins, driver first: instance pins as inst:pin and ports by name."""
        found = [net] if net == self.input else []
        for stage in self.stages:
            if stage.output_net == net:
                found.insert(0, f"{stage.instance}:Y")
            if stage.input_net == net:
                found.append(f"{stage.instance}:{stage.pin}")
        if net == self.output:
            found.append(net)
        return found

    def output_edge(self, input_edge: str) -> str:
        inversions = sum(stage.inverting for stage in self.stages)
        if inversions % 2 == 0:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


_CONNECTION = re.compile(r"\.\s*(\w+)\s*\(\s*([^()\s]+)\s*\)")
_CONSTANTS = {"1'b0": 0, "1'b1": 1}


def verilog_statements(path: Path) -> list[tuple[int, str]]:
    """The statements of a structural Verilog file with the line each starts on, comments removed."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    statements, start, line = [], None, 1
    current = []
    for character in text:
        if character == "\n":
            line += 1
        if start is None and not character.isspace():
            start = line
        if character == ";":
            statements.append((start, "".join(current).strip()))
            current, start = [], None
            continue
        if start is not None:
            current.append(character)
    rest = "".join(current).strip()
    if rest:
        statements.append((start, rest))
    return statements


def read_chain(path: Path = CHAIN) -> Chain:
    """The chain of a one-module Verilog netlist: cells in series from its input to its output."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    top, ports, declared, instances = None, [], {}, []
    for line, text in verilog_statements(path):
        where = f"{path} line {line}"
        words = text.split()
        if not words:
            raise PathError(f"{where}: an empty statement")
        module = re.fullmatch(r"module\s+(\w+)\s*\(([^()]*)\)", text)
        if module:
            top = module.group(1)
            ports = [port.strip() for port in module.group(2).split(",")]
        elif words[0] in ("input", "output", "wire"):
            for net in " ".join(words[1:]).split(","):
                if not re.fullmatch(r"\w+", net.strip()):
                    raise PathError(f"{where}: cannot read the declaration '{text}'")
                declared[net.strip()] = words[0]
        elif text == "endmodule":
            continue
        else:
            instance = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", text, re.S)
            body = instance.group(3) if instance else ""
            connections = _CONNECTION.findall(body)
            if instance is None or _CONNECTION.sub("", body).replace(",", "").strip() \
                    or body.count(",") != len(connections) - 1:
                raise PathError(f"{where}: cannot read '{' '.join(words)}' as a cell with named pins")
            instances.append((line, instance.group(1), instance.group(2), dict(connections)))
    if top is None:
        raise PathError(f"{path}: holds no module")

    inputs = [port for port in ports if declared.get(port) == "input"]
    outputs = [port for port in ports if declared.get(port) == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or len(ports) != 2:
        raise PathError(f"{path}: module {top} must have one input and one output port, not {', '.join(ports)}")

    # Follow the path from the input
    stages, net, left = [], inputs[0], list(instances)
    while net != outputs[0]:
        entered = [each for each in left if net in each[3].values()]
        if len(entered) != 1:
            raise PathError(f"{path}: net {net} enters {len(entered)} cells; a chain enters one")
        line, cell, name, pins = entered[0]
        left.remove(entered[0])
        stages.append(chain_stage(path, line, cell, name, pins, net, declared))
        net = stages[-1].output_net
    if left:
        raise PathError(f"{path}: {', '.join(each[2] for each in left)} lie off the path from {inputs[0]}"
                        f" to {outputs[0]}")
    return Chain(path, top, inputs[0], outputs[0], tuple(stages), frozenset(declared))


def chain_stage(path: Path, line: int, cell: str, name: str, pins: dict, net: str, declared: dict) -> Stage:
    where = f"{path} line {line}"
    try:
        kind, _ = cells.split_name(cell)
        spec = cells.spec_of(kind)
    except cells.CellError as error:
        raise PathError(f"{where}: {error}") from None
    wanted = set(spec.inputs) | {spec.output}
    if set(pins) != wanted:
        raise PathError(f"{where}: {name} ({cell}) connects {', '.join(sorted(pins))}, not {', '.join(sorted(wanted))}")
    for pin, value in pins.items():
        if value not in _CONSTANTS and value not in declared:
            raise PathError(f"{where}: {name} pin {pin} is on {value}, which the module does not declare")
    entered = [pin for pin in spec.inputs if pins[pin] == net]
    if len(entered) != 1:
        raise PathError(f"{where}: net {net} enters {name} ({cell}) on {len(entered)} pins")
    pin = entered[0]

    # Each side input held at a level that lets the path through
    sides = {}
    for side in spec.inputs:
        if side == pin:
            continue
        if pins[side] not in _CONSTANTS:
            raise PathError(f"{where}: {name} ({cell}) has its side input {side} on net {pins[side]};"
                            " side inputs are tied to 1'b0 or 1'b1")
        sides[side] = _CONSTANTS[pins[side]]
    low = cells.evaluate(spec.function, {**sides, pin: 0})
    high = cells.evaluate(spec.function, {**sides, pin: 1})
    if low == high:
        held = ", ".join(f"{side} at {level}" for side, level in sides.items())
        raise PathError(f"{where}: {name} ({cell}) holds {held}, which fixes its output; side inputs"
                        " sit at their non-controlling levels")
    if pins[spec.output] in _CONSTANTS:
        raise PathError(f"{where}: {name} drives a constant")
    return Stage(name, cell, pin, net, pins[spec.output], sides, high < low)


# The kit's metal

@dataclass(frozen=True)
class Metal:
    """One routing layer of a technology LEF: width (um), ohm per square, pF per um^2 and per um of edge."""

    layer: str
    width: float
    rpersq: float
    cpersqdist: float
    edgecap: float
    source: str = ""

    def resistance(self, length: float) -> float:
        return self.rpersq * length / self.width

    def capacitance(self, length: float) -> float:
        # Area under the wire and edge capacitance along its whole perimeter, as the LEF defines it
        return self.cpersqdist * self.width * length + self.edgecap * 2 * (self.width + length)


def techlef_path() -> Path:
    return spice.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def read_metal(path: Path, layer: str = WIRE_LAYER) -> Metal:
    """A routing layer's width, sheet resistance and capacitances, read from a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    text = re.sub(r"#[^\n]*", "", path.read_text())

    # The LEF's own units must be the ones the SPEF is written in
    units = re.search(r"^\s*UNITS\b(.*?)^\s*END\s+UNITS\b", text, re.M | re.S)
    wanted = {"CAPACITANCE": ["PICOFARADS", "1"], "RESISTANCE": ["OHMS", "1"]}
    for statement in units.group(1).split(";") if units else []:
        words = statement.split()
        if words and words[0] in wanted and words[1:] != wanted[words[0]]:
            raise PathError(f"{path}: units '{' '.join(words)}' are not the pF and ohm that we read")

    block = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", text, re.M | re.S)
    if block is None:
        raise PathError(f"{path}: has no layer {layer}")
    statements = [statement.split() for statement in block.group(1).split(";")]
    found = {}
    for name, prefix in (("WIDTH", ["WIDTH"]), ("RPERSQ", ["RESISTANCE", "RPERSQ"]),
                         ("CPERSQDIST", ["CAPACITANCE", "CPERSQDIST"]), ("EDGECAPACITANCE", ["EDGECAPACITANCE"])):
        values = [words[len(prefix):] for words in statements if words[:len(prefix)] == prefix]
        if not values:
            raise PathError(f"{path}: layer {layer} gives no {name}")
        if len(values) > 1 or len(values[0]) != 1:
            raise PathError(f"{path}: layer {layer} gives {name} as {values}, not one number")
        try:
            found[name] = float(values[0][0])
        except ValueError:
            raise PathError(f"{path}: layer {layer} gives {name} as '{values[0][0]}', not a number") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise PathError(f"{path}: layer {layer} gives {name} {values[0][0]}, not a positive finite value")
    return Metal(layer, found["WIDTH"], found["RPERSQ"], found["CPERSQDIST"], found["EDGECAPACITANCE"], path.name)


# The SPEF of the wires

@dataclass
class Wire:
    """One net's parasitics as read from a SPEF: ground caps per node (pF) and resistors (ohm)."""

    net: str
    total: float
    pins: list = field(default_factory=list)
    caps: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    @property
    def nodes(self) -> set:
        return set(self.caps) | {node for a, b, _ in self.resistors for node in (a, b)}


def _value(number: float) -> str:
    return f"{number:.9g}"


def write_spef(chain: Chain, metal: Metal, lengths: dict, path: Path, segments: int = WIRE_SEGMENTS) -> Path:
    """A SPEF with a ladder of equal RC segments on each net named in lengths (um).

    Each segment carries its share of the resistance, and its capacitance goes half to either end.
    """
    driven = [stage.output_net for stage in chain.stages]
    for net in lengths:
        if net not in driven:
            raise PathError(f"{chain.path}: {net} is not a net that a cell of {chain.top} drives")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{chain.top}"',
        '*DATE "none"',
        '*VENDOR "arbti"',
        '*PROGRAM "arbti.paths"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// {metal.layer} of {metal.source}: {metal.rpersq:g} ohm per square, {metal.cpersqdist:g} pF/um^2,"
        f" {metal.edgecap:g} pF/um of edge, {metal.width:g} um wide",
        "",
        "*PORTS",
        f"{chain.input} I",
        f"{chain.output} O",
    ]
    for net in driven:
        if net not in lengths:
            continue
        length = lengths[net]
        resistance, capacitance = metal.resistance(length), metal.capacitance(length)
        driver, *loads = chain.pins_of(net)
        if len(loads) != 1:
            raise PathError(f"{chain.path}: net {net} has {len(loads)} loads; a chain net has one")
        nodes = [driver] + [f"{net}:{k}" for k in range(1, segments)] + loads
        shares = [0.5] + [1.0] * (segments - 1) + [0.5]
        lines += ["", f"// {length:g} um", f"*D_NET {net} {_value(capacitance)}", "*CONN"]
        for pin, direction in ((driver, "O"), (loads[0], "I")):
            if ":" in pin:
                lines.append(f"*I {pin} {direction}")
            else:
                lines.append(f"*P {pin} {'I' if pin == chain.input else 'O'}")
        lines.append("*CAP")
        lines += [f"{k} {node} {_value(capacitance * share / segments)}"
                  for k, (node, share) in enumerate(zip(nodes, shares), 1)]
        lines.append("*RES")
        lines += [f"{k} {nodes[k - 1]} {nodes[k]} {_value(resistance / segments)}" for k in range(1, segments + 1)]
        lines.append("*END")
    files.replace_text(path, "\n".join(lines) + "\n")
    return Path(path)


_SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*BUS_DELIMITER",
                "*L_UNIT"}
_SPEF_UNITS = {"*C_UNIT": {"PF": 1.0, "FF": 1e-3}, "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3}, "*T_UNIT": {"NS": 1.0}}


def read_spef(path: Path, chain: Chain) -> dict[str, Wire]:
    """The wires of a SPEF of the chain, each checked against the chain's netlist."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    scale = {"*C_UNIT": None, "*R_UNIT": None, "*T_UNIT": None}
    wires: dict[str, Wire] = {}
    section, wire, opened = None, None, 0

    def fail(number: int, problem: str):
        raise PathError(f"{path} line {number}: {problem}")

    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        words = text.split()
        head = words[0]

        # Header
        if head in _SPEF_HEADER:
            if head == "*DESIGN" and words[1:] != [f'"{chain.top}"']:
                fail(number, f"the design is {' '.join(words[1:])}, not \"{chain.top}\"")
            continue
        if head in ("*DIVIDER", "*DELIMITER"):
            if words[1:] != (["/"] if head == "*DIVIDER" else [":"]):
                fail(number, f"'{text}' is not the divider / and delimiter : that node names use here")
            continue
        if head in _SPEF_UNITS:
            if len(words) != 3 or words[1] != "1" or words[2] not in _SPEF_UNITS[head]:
                fail(number, f"cannot read the unit '{text}'")
            scale[head] = _SPEF_UNITS[head][words[2]]
            continue

        # Sections
        if head == "*PORTS":
            section = "ports"
            continue
        if head == "*D_NET":
            if wire is not None:
                fail(number, f"net {words[1] if len(words) > 1 else '?'} opens before net {wire.net} ends")
            if None in scale.values():
                fail(number, "a net comes before the units")
            if len(words) != 3 or _unsigned(words[2]) is None:
                fail(number, f"cannot read '{text}' as a net and its total capacitance")
            if words[1] not in chain.nets:
                fail(number, f"net {words[1]} is not a net of {chain.top} in {chain.path.name}")
            if words[1] in wires:
                fail(number, f"net {words[1]} comes twice")
            wire, opened, section = Wire(words[1], _unsigned(words[2]) * scale["*C_UNIT"]), number, "net"
            continue
        if head in ("*CONN", "*CAP", "*RES"):
            if wire is None:
                fail(number, f"{head} stands outside a net")
            section = head
            continue
        if head == "*END":
            if wire is None:
                fail(number, "*END closes no net")
            wires[wire.net] = checked_wire(wire, chain, path, opened)
            wire, section = None, None
            continue

        # Lines of a section
        if section == "ports":
            if len(words) != 2 or words[0] not in (chain.input, chain.output) or words[1] not in ("I", "O", "B"):
                fail(number, f"cannot read '{text}' as a port of {chain.top}")
        elif section == "*CONN":
            joined = chain.pins_of(wire.net)
            if len(words) != 3 or head not in ("*P", "*I") or words[2] not in ("I", "O", "B"):
                fail(number, f"cannot read '{text}' as a connection")
            if words[1] not in joined:
                fail(number, f"{words[1]} is not on net {wire.net} in {chain.path.name}")
            wire.pins.append(words[1])
        elif section == "*CAP":
            farads = _unsigned(words[2]) if len(words) == 3 else None
            if farads is None or not words[0].isdigit():
                fail(number, f"cannot read '{text}' as a ground capacitance")
            node = _node(words[1], wire, chain)
            if node is None:
                fail(number, f"{words[1]} is not a node of net {wire.net}")
            wire.caps[node] = wire.caps.get(node, 0.0) + farads * scale["*C_UNIT"]
        elif section == "*RES":
            ohms = _unsigned(words[3]) if len(words) == 4 else None
            if not ohms or not words[0].isdigit():
                fail(number, f"cannot read '{text}' as a resistor")
            ends = [_node(word, wire, chain) for word in words[1:3]]
            if None in ends or ends[0] == ends[1]:
                fail(number, f"'{text}' does not join two nodes of net {wire.net}")
            wire.resistors.append((ends[0], ends[1], ohms * scale["*R_UNIT"]))
        else:
            fail(number, f"cannot read '{text}'")
    if wire is not None:
        raise PathError(f"{path}: net {wire.net} from line {opened} has no *END")
    return wires


def _unsigned(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) and value >= 0 else None


def _node(name: str, wire: Wire, chain: Chain) -> str | None:
    """A node of a net: one of its pins or ports, or an inner node net:k."""
    if name in chain.pins_of(wire.net):
        return name
    inner = re.fullmatch(rf"{re.escape(wire.net)}:(\d+)", name)
    return name if inner else None


def checked_wire(wire: Wire, chain: Chain, path: Path, line: int) -> Wire:
    """A net whose connections are all its pins, whose resistors join them all and whose caps make its total."""
    where = f"{path} line {line}: net {wire.net}"
    joined = chain.pins_of(wire.net)
    if sorted(wire.pins) != sorted(joined):
        raise PathError(f"{where} connects {', '.join(wire.pins) or 'nothing'}, not {', '.join(joined)}")
    nodes = wire.nodes | set(joined)
    reached, frontier = {joined[0]}, [joined[0]]
    while frontier:
        node = frontier.pop()
        for a, b, _ in wire.resistors:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    if reached != nodes:
        raise PathError(f"{where}: its resistors leave {', '.join(sorted(nodes - reached))} apart from {joined[0]}")
    total = sum(wire.caps.values())
    if abs(total - wire.total) > 1e-6 * wire.total + 1e-12:
        raise PathError(f"{where} totals {wire.total:.9g} pF but its caps add up to {total:.9g} pF")
    return wire


# The transistor chain

def corner_of(chain: Chain, fresh_corner: str) -> dict:
    """The fresh corner of the chain's supply class; every cell of the chain must share it."""
    supplies = {config.flavour(cells.split_name(stage.cell)[1])["supply"] for stage in chain.stages}
    if len(supplies) != 1:
        raise PathError(f"{chain.path}: the cells of {chain.top} mix supply classes {', '.join(sorted(supplies))}")
    return config.corner_for(fresh_corner, supplies.pop())


def spice_node(name: str) -> str:
    return name.replace(":", "_")


def chain_header(chain: Chain, corner: dict, netlist_corner: str, wires: dict | None,
                 load: float = CHAIN_LOAD) -> str:
    """The transistor chain with every cell from its netlist at a corner, pins joined or through the wires."""
    wires = wires or {}
    includes = []
    for cell in dict.fromkeys(stage.cell for stage in chain.stages):
        netlist = cells.netlist_path(netlist_corner, cell)
        if not netlist.is_file():
            raise PathError(f"{netlist} is missing")
        includes.append(f'.include "{netlist.resolve()}"')

    def node(instance: str, pin: str, net: str) -> str:
        return spice_node(f"{instance}:{pin}") if net in wires else net

    lines = []
    for stage in chain.stages:
        kind, _ = cells.split_name(stage.cell)
        levels = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        levels.update({side: "vpwr" if level else "0" for side, level in stage.sides.items()})
        levels[stage.pin] = node(stage.instance, stage.pin, stage.input_net)
        levels["Y"] = node(stage.instance, "Y", stage.output_net)
        lines.append(f"X{stage.instance} {' '.join(levels[port] for port in cells.ports(kind))} {stage.cell}")

    segments = []
    for net, wire in wires.items():
        for k, (a, b, ohms) in enumerate(wire.resistors, 1):
            segments.append(f"Rwire_{net}_{k} {spice_node(a)} {spice_node(b)} {_value(ohms)}")
        for k, (where, farads) in enumerate(wire.caps.items(), 1):
            segments.append(f"Cwire_{net}_{k} {spice_node(where)} 0 {_value(farads)}p")
    every = {name for wire in wires.values() for name in wire.nodes}
    named = {spice_node(name) for name in every}
    if len(named) != len(every) or named & (chain.nets - every):
        raise PathError(f"{chain.top}: two nodes of the wires share one ngspice node name")

    variant = "wired" if wires else "direct"
    return spice.render("chain.sp", top=chain.top, variant=variant, corner=netlist_corner,
                        models=spice.models_path(), process=corner["process"], includes="\n".join(includes),
                        temperature=corner["temperature"], vdd=corner["vdd"], input=chain.input,
                        cells="\n".join(lines), wires="\n".join(segments) or "* no wires: each net joins its pins",
                        output=chain.output, load=f"{_value(load)}p")


def chain_point(chain: Chain, slew: float, vdd: float, limits: dict, label: str) -> spice.Point:
    """The input rises and then falls; the path delay of each edge is measured in its own window."""
    ramp = slew / (limits["upper_rise"] - limits["lower_rise"]) * 1e-9
    settle = CHAIN_SETTLE_NS * 1e-9
    t1 = 0.1e-9
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    ramp_points = [0.0, 0.0, t1, 0.0, t1 + ramp, vdd, t2, vdd, t2 + ramp, 0.0]
    lines = [f"alter @vin[pwl] = [ {' '.join(f'{value:.9g}' for value in ramp_points)} ]",
             f"tran {ramp / CHAIN_RAMP_STEPS:.9g} {stop + CHAIN_STEP_PS * 1e-12:.9g} 0 {CHAIN_STEP_PS * 1e-12:.9g}"]
    for tag, edge, start, end in (("r", "rise", t1, t2), ("f", "fall", t2, stop)):
        out = chain.output_edge(edge)
        lines += [
            f"meas tran d_{tag} trig v({chain.input}) val={vdd * limits[f'input_{edge}']:.9g} td={start:.9g} {edge}=1"
            f" targ v({chain.output}) val={vdd * limits[f'output_{out}']:.9g} td={start:.9g} {out}=1",
            f"meas tran y_{tag} find v({chain.output}) at={end:.9g}",
        ]
    expects = ["d_r", "y_r", "d_f", "y_f"]
    lines += [f"print {name}" for name in expects] + ["rusage trantime", "destroy all"]
    notes = {"d_r": "path delay after the input rise", "d_f": "path delay after the input fall",
             "y_r": "settled output after the input rise", "y_f": "settled output after the input fall"}
    return spice.Point(label, "\n".join(lines), expects,
                       title=f"{chain.top} at input slew {slew} ns", notes=notes)


def chain_delays(chain: Chain, variant: str, result: spice.SweepResult, vdd: float, slews,
                 corner: str = "") -> dict[tuple, float]:
    """The path delay in ns per (input slew, input edge), from one sweep of the transistor chain."""
    found = {}
    for number, slew in enumerate(slews):
        label = f"s{number}"
        if label in result.errors:
            raise PathError(result.errors[label])
        if label not in result.values:
            raise PathError(f"{chain.top} {variant} at {slew} ns: ngspice gave no values")
        values = result.values[label]
        for tag, edge in (("r", "rise"), ("f", "fall")):
            final = values[f"y_{tag}"]
            settled = final >= (1 - characterise.SETTLED_FRACTION) * vdd if chain.output_edge(edge) == "rise" \
                else final <= characterise.SETTLED_FRACTION * vdd
            if not settled:
                raise PathError(f"{chain.top} {variant} at {slew} ns: the output did not settle after the input"
                                f" {edge} ({final:.4g} V{f', netlists of {corner}' if corner else ''})")
            found[(slew, edge)] = values[f"d_{tag}"] * 1e9
    return found


# OpenSTA on the chain

@dataclass(frozen=True)
class Way:
    """One way of timing the chain: the Liberty and SDC that OpenSTA reads, and the netlists of the
    transistor chain it is held to. Only gated ways must meet the bound; sdf asks for the SDF read back."""

    name: str
    liberties: tuple
    sdcs: tuple
    corner: str
    gated: bool
    sdf: bool


@dataclass(frozen=True)
class TimedPath:
    """A path as report_checks lists it: its arrival and each pin with its edge and delay, in ns."""

    arrival: float
    arcs: list

    @property
    def arc_sum(self) -> float:
        return sum(delay for _, _, delay in self.arcs)


@dataclass
class StaChain:
    paths: dict = field(default_factory=dict)
    sdfs: dict = field(default_factory=dict)
    slow: dict = field(default_factory=dict)


_POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_EDGE_WORDS = {"^": "rise", "v": "fall"}


def rounding(digits: int = STA_DIGITS) -> float:
    """Half a unit of the last printed digit."""
    return 0.5 * 10.0 ** -digits


def timed_paths(output: str, chain: Chain, where: Path) -> dict[tuple, TimedPath]:
    """Each reported path after its marker line, keyed by (slew, input edge)."""
    reports = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "arbti_path":
            reports.append(((float(words[1]), words[2]), []))
        elif reports:
            reports[-1][1].append(line)
    return {key: timed_path(lines, chain, where, key) for key, lines in reports}


def timed_path(lines: list[str], chain: Chain, where: Path, key: tuple) -> TimedPath:
    slew, edge = key
    said = f"{where}: the input {edge} at {slew} ns"
    arrivals = [float(match.group(1)) for line in lines
                if (match := re.match(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", line))]
    arcs = [(match.group(4), _EDGE_WORDS[match.group(3)], float(match.group(1))) for line in lines
            if (match := _POINT.match(line))]
    if not arrivals or not arcs:
        raise PathError(f"{said} has no reported path; OpenSTA said:\n" + "\n".join(lines[-12:]))
    path = TimedPath(arrivals[0], arcs)
    if arcs[0][:2] != (chain.input, edge) or arcs[-1][0] != chain.output:
        raise PathError(f"{said}: the path runs from {arcs[0][0]} {arcs[0][1]} to {arcs[-1][0]},"
                        f" not from {chain.input} {edge} to {chain.output}")
    if abs(path.arc_sum - path.arrival) > (len(arcs) + 1) * rounding():
        raise PathError(f"{said}: its arcs add up to {path.arc_sum:.6f} ns, not its arrival {path.arrival:.6f} ns")
    return path


def _present(*found: Path) -> None:
    for path in found:
        if not Path(path).is_file():
            raise PathError(f"{path} is missing")


def _design_lines(way: Way, verilog: Path, chain: Chain) -> list[str]:
    return [
        f"source {sta.tcl_word(sta.SCRIPTS / 'read_sdc.tcl')}",
        f"source {sta.tcl_word(sta.SCRIPTS / 'slow_inputs.tcl')}",
        f"source {sta.tcl_word(sta.SCRIPTS / 'chain.tcl')}",
        *(f"arbti_read_liberty {sta.tcl_word(Path(liberty).resolve())}" for liberty in way.liberties),
        f"read_verilog {sta.tcl_word(Path(verilog).resolve())}",
        f"link_design {sta.tcl_word(chain.top)}",
    ]


def sta_chain(way: Way, verilog: Path, chain: Chain, spef: Path | None, slews, load: float,
              folder: Path) -> StaChain:
    """One OpenSTA session of a way: the chain's path per input slew and edge, and for the SDF of
    each slew when the way asks for it. With derates it also runs the slow-input guard."""
    _present(*way.liberties, *way.sdcs, verilog, *([spef] if spef else []))
    folder = Path(folder)
    sdfs = {slew: folder / f"chain_{slew}ns.sdf" for slew in slews} if way.sdf else {}
    files.remove(sdfs.values())
    script = _design_lines(way, verilog, chain)
    if spef:
        script.append(f"read_spef {sta.tcl_word(Path(spef).resolve())}")
    # After link_design, which drops the derates read before it
    script += [f"arbti_read_derates {sta.tcl_word(Path(sdc).resolve())}" for sdc in way.sdcs]
    script.append(f"arbti_chain_constraints {chain.input} {chain.output} {load}")
    for slew in slews:
        script.append(f"arbti_chain_report {chain.input} {chain.output} {slew} {STA_DIGITS}")
        if slew in sdfs:
            script.append(f"write_sdf -digits {STA_DIGITS} {sta.tcl_word(sdfs[slew].resolve())}")
        if way.sdcs:
            script.append(f"arbti_chain_slow_inputs {slew}")
    output = sta.run("\n".join(script), folder)

    found = StaChain(timed_paths(output, chain, folder / sta.SESSION), sdfs)
    wanted = {(slew, edge) for slew in slews for edge in ("rise", "fall")}
    if set(found.paths) != wanted:
        raise PathError(f"{folder / sta.SESSION}: OpenSTA reported {len(found.paths)} of the {len(wanted)} paths")
    for slew, sdf in sdfs.items():
        if not sdf.is_file():
            raise PathError(f"{sdf}: OpenSTA wrote no SDF")
    for line in output.splitlines():
        if line.startswith("arbti_slow "):
            _, slew, finding = line.split(" ", 2)
            found.slow.setdefault(float(slew), []).append(finding)
    return found


def read_back_sdf(way: Way, verilog: Path, chain: Chain, sdf: Path, slew: float, load: float,
                  folder: Path) -> dict[str, TimedPath]:
    """A fresh session that takes every delay from the SDF: the chain's path per input edge."""
    _present(sdf, *way.liberties, verilog)
    script = _design_lines(way, verilog, chain) + [
        f"read_sdf {sta.tcl_word(Path(sdf).resolve())}",
        f"arbti_chain_constraints {chain.input} {chain.output} {load}",
        f"arbti_chain_report {chain.input} {chain.output} {slew} {STA_DIGITS}",
    ]
    output = sta.run("\n".join(script), folder)
    found = timed_paths(output, chain, Path(folder) / sta.SESSION)
    return {edge: found[(slew, edge)] for edge in ("rise", "fall") if (slew, edge) in found}


def sdf_agrees(back: TimedPath, timed: TimedPath, digits: int = STA_DIGITS) -> bool:
    """Equal to the SDF's printed digits: each delay of the SDF is rounded once, and each printed
    arrival once more."""
    return abs(back.arrival - timed.arrival) <= (len(timed.arcs) + 2) * rounding(digits)


# The chain's comparisons

@dataclass(frozen=True)
class ChainComparison(Timed):
    chain: str
    way: str
    variant: str
    input_edge: str
    slew: float
    sta: float
    spice: float
    gated: bool

    def line(self) -> str:
        state = "within" if self.within else "misses"
        return (f"{self.chain} {self.variant}, {WAYS[self.way]}, input {self.input_edge} at {self.slew:g} ns:"
                f" OpenSTA {self.sta * 1e3:.2f} ps, ngspice {self.spice * 1e3:.2f} ps,"
                f" {self.error_percent:+.2f} % ({state} {PATH_PERCENT:g} %)")


def worst(comparisons):
    """The comparison with the largest error either way; the first of equals."""
    comparisons = list(comparisons)
    if not comparisons:
        raise PathError("no comparison to pick the worst of")
    found = comparisons[0]
    for each in comparisons[1:]:
        if abs(each.error_percent) > abs(found.error_percent):
            found = each
    return found


def chain_misses(comparisons) -> list[str]:
    """A line for each gated comparison past the bound."""
    return [each.line() for each in comparisons if each.gated and not each.within]


@dataclass
class ChainRun:
    chain: Chain
    ways: list
    spef: Path
    comparisons: list = field(default_factory=list)
    readbacks: list = field(default_factory=list)
    slow: dict = field(default_factory=dict)
    transients: int = 0
    cached: int = 0
    loads: int = 0
    sessions: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0

    @property
    def readback_misses(self) -> list[str]:
        return [f"{each['variant']} at {each['slew']:g} ns, input {each['input_edge']}: the SDF gives"
                f" {each['sdf_ns']:.6f} ns against {each['timed_ns']:.6f} ns timed"
                for each in self.readbacks if not each["agrees"]]

    def worst(self) -> dict:
        """The worst comparison of each way and variant, keyed way/variant."""
        return {f"{way.name}/{variant}": worst([each for each in self.comparisons
                                                if (each.way, each.variant) == (way.name, variant)])
                for way in self.ways for variant in VARIANTS}

    def entry(self, metal: Metal, shown) -> dict:
        """The chain's entry of the path report; shown gives a path as reports name it."""
        return {
            "top": self.chain.top, "verilog": shown(self.chain.path), "spef": shown(self.spef),
            "techlef": str(techlef_path()),
            "metal": {"layer": metal.layer, "width_um": metal.width, "rpersq_ohm": metal.rpersq,
                      "cpersqdist_pf_um2": metal.cpersqdist, "edgecap_pf_um": metal.edgecap},
            "wires_um": WIRE_LENGTHS, "segments": WIRE_SEGMENTS, "load_pf": CHAIN_LOAD,
            "cells": [stage.cell for stage in self.chain.stages],
            "ways": {way.name: {"text": WAYS[way.name], "gated": way.gated, "netlists": way.corner,
                                "liberty": [shown(path) for path in way.liberties],
                                "sdc": [shown(path) for path in way.sdcs]} for way in self.ways},
            "comparisons": [{"way": each.way, "variant": each.variant, "input_edge": each.input_edge,
                             "slew": each.slew, "sta_ns": each.sta, "spice_ns": each.spice,
                             "error_percent": each.error_percent, "gated": each.gated, "within": each.within}
                            for each in self.comparisons],
            "worst_percent": {key: each.error_percent for key, each in self.worst().items()},
            "sdf": [dict(each, sdf=shown(Path(each["sdf"]))) for each in self.readbacks],
            "slow_inputs": self.slow,
            "cost": {"transients": self.transients, "cached": self.cached, "model_loads": self.loads,
                     "sta_sessions": self.sessions, "cpu_s": self.cpu_s, "wall_s": self.wall_s},
        }


def chain_ways(chain: Chain, fresh: str, aged: str, library_of, sdc_of) -> list[Way]:
    """The three ways, from library_of(flavour, corner) and sdc_of(corner, flavour, aged corner)."""
    flavours = list(dict.fromkeys(cells.split_name(stage.cell)[1] for stage in chain.stages))
    return [
        Way("aged", tuple(library_of(flavour, aged) for flavour in flavours), (), aged, True, True),
        Way("derated", tuple(library_of(flavour, fresh) for flavour in flavours),
            tuple(sdc_of(fresh, flavour, aged) for flavour in flavours), aged, True, False),
        Way("fresh", tuple(library_of(flavour, fresh) for flavour in flavours), (), fresh, False, False),
    ]


def chain_domain(chain: Chain, fresh_corner: str, slews) -> None:
    """Each input slew inside the derate's domain of the first cell at its lightest load, the next pin."""
    first, second = chain.stages[0], chain.stages[1] if len(chain.stages) > 1 else None
    tables = derate.read_tables(characterise.TABLES / fresh_corner / f"{first.cell}.json")
    load = CHAIN_LOAD
    if second is not None:
        pins = derate.read_tables(characterise.TABLES / fresh_corner / f"{second.cell}.json").get("pins", {})
        if second.pin not in pins:
            raise PathError(f"the tables of {second.cell} at {fresh_corner} give no capacitance of pin {second.pin}")
        load = pins[second.pin]["capacitance"]
    for slew in slews:
        if not inside_domain(tables, slew, load):
            raise PathError(f"{chain.top}: input slew {slew} ns into {first.instance} ({first.cell}) at {load:.6g} pF"
                            " lies outside the derate's domain (a fresh delay below the input slew)")


def check_chain_inputs(chain: Chain, ways: list[Way], fresh_corner: str, slews=CHAIN_SLEWS) -> None:
    """Every file that the chain reads besides its SPEF, and each slew inside the derate's domain."""
    chain_domain(chain, fresh_corner, slews)
    for way in ways:
        _present(*way.liberties, *way.sdcs,
                 *(cells.netlist_path(way.corner, cell) for cell in dict.fromkeys(stage.cell for stage in chain.stages)))


def sta_inputs(requests: list[tuple], ways: list[Way]) -> list[tuple[Path, Path | None]]:
    """Each Liberty that the run gives OpenSTA, with the SDC read over it or None, once each.

    The requests are those of check_inverters and the ways those of the chain, and either may be
    empty. A Liberty that some session reads with its SDC is not read again alone.
    """
    pairs = [(Path(liberty), Path(sdc)) for _, _, _, liberty, sdc, _ in requests]
    for way in ways:
        if way.sdcs:
            pairs += [(Path(liberty), Path(sdc)) for liberty, sdc in zip(way.liberties, way.sdcs, strict=True)]
        else:
            pairs += [(Path(liberty), None) for liberty in way.liberties]
    with_sdc = {liberty for liberty, sdc in pairs if sdc is not None}
    return list(dict.fromkeys((liberty, sdc) for liberty, sdc in pairs if sdc is not None or liberty not in with_sdc))


def read_inputs(pairs: list[tuple[Path, Path | None]], folder: Path) -> None:
    """One OpenSTA session per Liberty and SDC pair, in a folder named by the Liberty, so that a file
    that OpenSTA refuses stops the run before any report or run of it is touched."""
    for liberty, sdc in pairs:
        sta.read_sdc(liberty, sdc, Path(folder) / liberty.stem)


def check_chain(ways: list[Way], fresh_corner: str, limits: dict, spef: Path, folder: Path = RUNS / "chain",
                verilog: Path = CHAIN, slews=CHAIN_SLEWS, load: float = CHAIN_LOAD,
                workers: int | None = None) -> ChainRun:
    """Every way, variant, input slew and edge of the chain: OpenSTA against the transistor chain."""
    started = time.monotonic()
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    chain = read_chain(verilog)
    corner = corner_of(chain, fresh_corner)
    check_chain_inputs(chain, ways, corner["name"], slews)
    wires = read_spef(spef, chain)
    variants = {"direct": None, "wired": spef}

    # The transistor chains, one sweep per netlist corner and variant
    sweeps = {}
    for netlist_corner in dict.fromkeys(way.corner for way in ways):
        for variant in variants:
            header = chain_header(chain, corner, netlist_corner, wires if variant == "wired" else None, load)
            points = [chain_point(chain, slew, corner["vdd"], limits, f"s{number}")
                      for number, slew in enumerate(slews)]
            sweeps[(netlist_corner, variant)] = spice.Sweep(f"paths/chain/{netlist_corner}/{variant}", header, points)
    results = spice.simulate(list(sweeps.values()), workers)
    simulated = {key: chain_delays(chain, key[1], results[sweep.name], corner["vdd"], slews, key[0])
                 for key, sweep in sweeps.items()}

    # OpenSTA, way by way
    run = ChainRun(chain, list(ways), Path(spef))
    for way in ways:
        for variant, wired in variants.items():
            where = Path(folder) / way.name / variant
            timed = sta_chain(way, verilog, chain, wired, slews, load, where)
            run.sessions += 1
            for slew, lines in timed.slow.items():
                run.slow[f"{way.name} {variant} {slew:g}"] = lines
            for slew, sdf in timed.sdfs.items():
                back = read_back_sdf(way, verilog, chain, sdf, slew, load, where / f"sdf_{slew}ns")
                run.sessions += 1
                for edge in ("rise", "fall"):
                    if edge not in back:
                        raise PathError(f"{sdf}: OpenSTA reported no path for the input {edge} from the SDF")
                    run.readbacks.append({"way": way.name, "variant": variant, "slew": slew, "input_edge": edge,
                                          "sdf": str(sdf), "timed_ns": timed.paths[(slew, edge)].arrival,
                                          "sdf_ns": back[edge].arrival,
                                          "agrees": sdf_agrees(back[edge], timed.paths[(slew, edge)])})
            for slew in slews:
                for edge in ("rise", "fall"):
                    run.comparisons.append(ChainComparison(chain.top, way.name, variant, edge, slew,
                                                           timed.paths[(slew, edge)].arrival,
                                                           simulated[(way.corner, variant)][(slew, edge)], way.gated))

    for result in results.values():
        run.transients += result.transients
        run.cached += result.cached
        run.loads += result.loads
    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    run.cpu_s = sum(end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime for start, end in zip(before, after))
    run.wall_s = time.monotonic() - started
    return run
