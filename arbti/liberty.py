"""Liberty for our cells: the kit header we take units from, and the library writer."""

from __future__ import annotations

import math
import os
import re
from numbers import Real
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from arbti import config, files, spice, table

KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"

UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
         "pulling_resistance_unit")
THRESHOLDS = tuple(f"{kind}_{edge}" for kind in (
    "input_threshold_pct", "output_threshold_pct",
    "slew_lower_threshold_pct", "slew_upper_threshold_pct") for edge in ("rise", "fall"))
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")

# The cell dictionaries are in ns, pF, nW and V, with energy in pJ.
CELL_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
CELL_LOAD_UNIT = (1.0, "pf")

DELAY_TEMPLATE = "arbti_delay"
ENERGY_TEMPLATE = "arbti_energy"


def template_name(base: str, arc: dict) -> str:
    """The template of an arc's tables, named by its grid size, such as arbti_delay_7x8."""
    return f"{base}_{len(arc['index_1'])}x{len(arc['index_2'])}"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CELL_KEYS = ("cell", "function", "area", "inputs", "output", "pins", "leakage",
             "cell_leakage_power", "arcs")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
HD_SITE = "0.46 um x 2.72 um"


class LibertyError(ValueError):
    """A kit header or a cell table cannot be read or written as Liberty."""


# Kit header

def kit_path(kit_liberty: str) -> Path:
    """The kit's sky130_fd_sc_hd Liberty of that file name, found through PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set; the kit Liberty is found through it")
    return Path(root) / KIT_LIB / kit_liberty


def _head_text(path: Path) -> str:
    # Stop at the first cell group and close the library brace there. liberty-parser takes
    # about 9 s on the whole 13 MB kit file, and the header is all we take from it.
    lines = []
    try:
        with open(path, encoding="utf-8") as stream:
            for line in stream:
                if re.match(r"\s*cell\s*\(", line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except FileNotFoundError:
        raise LibertyError(f"{path}: kit Liberty not found") from None
    except (UnicodeDecodeError, IsADirectoryError) as error:
        raise LibertyError(f"{path}: not a Liberty text file ({error})") from None
    return "".join(lines)


def _single(library, key: str, path: Path):
    values = library.get_attributes(key)
    if not values:
        raise LibertyError(f"{path}: the library header lacks '{key}'")
    if len(values) > 1:
        raise LibertyError(f"{path}: the library header sets '{key}' {len(values)} times")
    return values[0]


def _text(value, key: str, path: Path) -> str:
    if isinstance(value, EscapedString):
        value = value.value
    if not isinstance(value, str) or not value:
        raise LibertyError(f"{path}: '{key}' is not a name ({value!r})")
    return value


def _float(value, key: str, path: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise LibertyError(f"{path}: '{key}' is not a number ({value!r})")
    return float(value)


def kit_header(path) -> dict:
    """Units, thresholds, slew derate, delay model and nominal conditions of a kit Liberty.

    Keys are the Liberty attribute names. capacitive_load_unit is a (scale, unit) pair.
    """
    path = Path(path)
    text = _head_text(path)
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: cannot parse the library header ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is '{library.group_name}', not 'library'")

    # Units
    header = {key: _text(_single(library, key, path), key, path) for key in UNITS}
    load = _single(library, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2:
        raise LibertyError(f"{path}: 'capacitive_load_unit' is not a (scale, unit) pair ({load!r})")
    header["capacitive_load_unit"] = (_float(load[0], "capacitive_load_unit", path),
                                      _text(load[1], "capacitive_load_unit", path))

    # Thresholds and nominal conditions
    for key in (*THRESHOLDS, "slew_derate_from_library", *NOMINAL):
        header[key] = _float(_single(library, key, path), key, path)
    for key in THRESHOLDS:
        if not 0 < header[key] < 100:
            raise LibertyError(f"{path}: '{key}' is {header[key]}, not a percentage inside 0 to 100")

    header["delay_model"] = _text(_single(library, "delay_model", path), "delay_model", path)
    if header["delay_model"] != "table_lookup":
        raise LibertyError(f"{path}: delay_model is '{header['delay_model']}', we write table_lookup")
    return header


# Number formatting

def cell_names(path) -> list[str]:
    """The cells of a written library, in its order."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty not found") from None
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot parse the library ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is '{library.group_name}', not 'library'")
    return [str(group.args[0]).strip('"') for group in library.get_groups("cell")]


def number(value) -> str:
    """A finite number at 7 significant digits."""
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise LibertyError(f"not a finite number: {value!r}")
    text = f"{float(value):.7g}"
    return "0" if float(text) == 0 else text


def _row(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def _index(values, where: str) -> str:
    # Two index points closer than the seventh digit would print as one and break the axis.
    printed = [float(number(value)) for value in values]
    if any(b <= a for a, b in zip(printed, printed[1:])):
        raise LibertyError(f"{where}: index points coincide at 7 significant digits ({values})")
    return _row(values)


# Cell checks

def _check_name(name, where: str) -> str:
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LibertyError(f"{where}: '{name}' is not a plain Liberty name")
    return name


def _state(when: str, inputs: list[str], where: str) -> tuple:
    """The input state of a leakage condition such as '!A&B', which names each input once."""
    levels = {}
    for literal in when.split("&"):
        literal = literal.strip()
        pin = literal.removeprefix("!")
        if pin not in inputs or pin in levels:
            raise LibertyError(f"{where}: when '{when}' is not one state of inputs {', '.join(inputs)}")
        levels[pin] = not literal.startswith("!")
    if len(levels) != len(inputs):
        raise LibertyError(f"{where}: when '{when}' does not fix every input")
    return tuple(levels[pin] for pin in inputs)


def _kind(value, kind: type, where: str, what: str):
    """A part of a cell entry, which must be of the kind given; a table file may hold anything."""
    if isinstance(value, bool) or not isinstance(value, kind):
        words = {dict: "an object", list: "a list"}[kind]
        raise LibertyError(f"{where}: {what}is {type(value).__name__}, not {words}")
    return value


def check_cell(cell: dict) -> None:
    """Raise LibertyError unless the cell dictionary is complete and consistent."""
    if not isinstance(cell, dict):
        raise LibertyError(f"a cell entry is not a dictionary ({cell!r:.60})")
    missing = [key for key in CELL_KEYS if key not in cell]
    if missing:
        raise LibertyError(f"cell {cell.get('cell', '?')}: missing {', '.join(missing)}")
    name = _check_name(cell["cell"], "cell name")
    where = f"cell {name}"
    for key, kind in (("pins", dict), ("leakage", list), ("arcs", list)):
        _kind(cell[key], kind, where, f"{key} ")

    # Pins and function
    inputs = cell["inputs"]
    if not isinstance(inputs, list) or not inputs:
        raise LibertyError(f"{where}: inputs must be a non-empty list")
    for pin in [*inputs, cell["output"]]:
        _check_name(pin, f"{where} pin")
    if len(set(inputs)) != len(inputs) or cell["output"] in inputs:
        raise LibertyError(f"{where}: pin names repeat ({', '.join(inputs)} and {cell['output']})")
    if sorted(cell["pins"]) != sorted(inputs):
        raise LibertyError(f"{where}: pins give {', '.join(sorted(cell['pins']))}, "
                           f"inputs are {', '.join(inputs)}")
    if not isinstance(cell["function"], str):
        raise LibertyError(f"{where}: function is not a string")
    unknown = set(NAME.findall(cell["function"])) - set(inputs)
    if unknown:
        raise LibertyError(f"{where}: function '{cell['function']}' names {', '.join(sorted(unknown))}")
    number(cell["area"])
    for pin, data in cell["pins"].items():
        _kind(data, dict, f"{where} pin {pin}", "the entry ")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key not in data:
                raise LibertyError(f"{where} pin {pin}: missing {key}")
            number(data[key])

    # Leakage states
    for entry in cell["leakage"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("when"), str) or "value" not in entry:
            raise LibertyError(f"{where}: a leakage entry lacks its when string or value ({entry!r})")
    states = [_state(entry["when"], inputs, where) for entry in cell["leakage"]]
    if len(set(states)) != len(states) or len(states) != 2 ** len(inputs):
        raise LibertyError(f"{where}: leakage needs each of the {2 ** len(inputs)} input states "
                           f"once, got {', '.join(entry['when'] for entry in cell['leakage'])}")
    for entry in cell["leakage"]:
        number(entry["value"])
    number(cell["cell_leakage_power"])

    # Arcs
    for i, arc in enumerate(cell["arcs"]):
        _kind(arc, dict, where, f"arcs[{i}] ")
        pin = arc.get("related_pin")
        if pin not in inputs:
            raise LibertyError(f"{where}: arc from '{pin}', which is not an input")
        if arc.get("timing_sense") not in SENSES:
            raise LibertyError(f"{where} arc {pin}: timing_sense '{arc.get('timing_sense')}' "
                               f"is not one of {', '.join(SENSES)}")
        for key in ("index_1", "index_2", *TIMING_TABLES, *POWER_TABLES):
            if key not in arc:
                raise LibertyError(f"{where} arc {pin}: missing {key}")
        for key in (*TIMING_TABLES, *POWER_TABLES):
            try:
                table.check(arc["index_1"], arc["index_2"], arc[key], key)
            except (ValueError, KeyError) as error:
                raise LibertyError(f"{where} arc {pin}: {error}") from None


# Writer

class _Lines:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def add(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def open(self, text: str) -> None:
        self.add(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.add("}")

    def table(self, kind: str, template: str, index_1, index_2, values, where: str) -> None:
        self.open(f'{kind} ("{template}")')
        self.add(f"index_1 ({_index(index_1, where + ' index_1')});")
        self.add(f"index_2 ({_index(index_2, where + ' index_2')});")
        rows = [_row(row) for row in values]
        self.add("values ( \\")
        for i, row in enumerate(rows):
            self.add("  " + row + (", \\" if i < len(rows) - 1 else " \\"))
        self.add(");")
        self.close()


def _header_units(header: dict) -> None:
    for key, unit in CELL_UNITS.items():
        if header.get(key) != unit:
            raise LibertyError(f"kit header gives {key} {header.get(key)!r}; "
                               f"the cell tables are in {unit}")
    if tuple(header.get("capacitive_load_unit", ())) != CELL_LOAD_UNIT:
        raise LibertyError(f"kit header gives capacitive_load_unit "
                           f"{header.get('capacitive_load_unit')!r}; the cell tables are in pF")


def _write_cell(out: _Lines, cell: dict) -> None:
    name = cell["cell"]
    out.open(f'cell ("{name}")')
    note = cell.get("area_note", f"estimate from the hd site ({HD_SITE}) and the device count")
    out.add(f"area : {number(cell['area'])}; /* {note} */")
    out.add(f"cell_leakage_power : {number(cell['cell_leakage_power'])};")

    # Supply pins
    for pin, kind, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                            ("VPB", "nwell", None), ("VNB", "pwell", None)):
        out.open(f'pg_pin ("{pin}")')
        out.add(f'pg_type : "{kind}";')
        out.add(f'voltage_name : "{pin}";')
        if bias:
            out.add(f'related_bias_pin : "{bias}";')
        else:
            out.add('physical_connection : "device_layer";')
        out.close()

    # Leakage per input state
    for entry in cell["leakage"]:
        out.open("leakage_power ()")
        out.add(f'when : "{entry["when"]}";')
        out.add(f"value : {number(entry['value'])};")
        out.close()

    # Inputs
    for pin in cell["inputs"]:
        data = cell["pins"][pin]
        out.open(f'pin ("{pin}")')
        out.add('direction : "input";')
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            out.add(f"{key} : {number(data[key])};")
        out.add('related_power_pin : "VPWR";')
        out.add('related_ground_pin : "VGND";')
        out.close()

    # Output, arcs and energy
    out.open(f'pin ("{cell["output"]}")')
    out.add('direction : "output";')
    out.add(f'function : "{cell["function"]}";')
    out.add('related_power_pin : "VPWR";')
    out.add('related_ground_pin : "VGND";')
    for arc in cell["arcs"]:
        where = f"cell {name} arc {arc['related_pin']}"
        out.open("timing ()")
        out.add(f'related_pin : "{arc["related_pin"]}";')
        out.add(f'timing_sense : "{arc["timing_sense"]}";')
        out.add('timing_type : "combinational";')
        for kind in TIMING_TABLES:
            out.table(kind, template_name(DELAY_TEMPLATE, arc), arc["index_1"], arc["index_2"], arc[kind], where)
        out.close()
    # One energy group per input pin; a non-unate pin's two arcs give the larger entry
    for pin in dict.fromkeys(arc["related_pin"] for arc in cell["arcs"]):
        group = [arc for arc in cell["arcs"] if arc["related_pin"] == pin]
        first = group[0]
        if any((arc["index_1"], arc["index_2"]) != (first["index_1"], first["index_2"]) for arc in group):
            raise LibertyError(f"cell {name}: the arcs from {pin} have different grids")
        where = f"cell {name} arc {pin}"
        out.open("internal_power ()")
        out.add(f'related_pin : "{pin}";')
        for kind in POWER_TABLES:
            values = [[max(arc[kind][i][j] for arc in group) for j in range(len(first["index_2"]))]
                      for i in range(len(first["index_1"]))]
            out.table(kind, template_name(ENERGY_TEMPLATE, first), first["index_1"], first["index_2"], values, where)
        out.close()
    out.close()
    out.close()


def write_library(tables: list[dict], header: dict, path, library_name: str, corner: dict, *,
                  profile: str | None = None, parameter_set: str | None = None,
                  ngspice_version: str | None = None, remarks: list[str] = ()) -> Path:
    """Write one Liberty library for one flavour and corner.

    corner is an entry of config.corner(): name, vdd, temperature and aged are used. An aged
    corner names its mission profile and NBTI parameter set, a fresh one names neither. The ngspice
    version defaults to the one on PATH. The header names the corner's own model extrapolation
    and each of the remarks given, which an aged library takes from its profile.
    """
    path = Path(path)
    _check_name(library_name, "library name")
    _check_name(corner.get("name"), "corner name")
    _header_units(header)
    vdd = float(number(corner["vdd"]))
    temperature = float(number(corner["temperature"]))
    if "aged" not in corner:
        raise LibertyError(f"corner {corner['name']} does not say whether it is aged;"
                           " take the corner from config.corner()")
    aged = corner["aged"]
    if not isinstance(aged, bool):
        raise LibertyError(f"corner {corner['name']}: 'aged' must be true or false, not {aged!r}")
    if aged and not (profile and parameter_set):
        raise LibertyError(f"corner {corner['name']} is aged; name its profile and parameter set")
    if not aged and (profile or parameter_set):
        raise LibertyError(f"corner {corner['name']} is fresh but a profile or parameter set is given")
    if ngspice_version is None:
        ngspice_version = spice.ngspice_version()

    # Cells
    if not tables:
        raise LibertyError(f"library {library_name}: no cells to write")
    for cell in tables:
        check_cell(cell)
    names = [cell["cell"] for cell in tables]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"library {library_name}: cells given twice: {', '.join(repeated)}")

    # Library header
    ageing = f"ageing {profile} with parameter set {parameter_set}" if aged else "fresh"
    out = _Lines()
    out.add(f"/* arbti, corner {corner['name']}, {ageing}, {ngspice_version} */")
    for remark in config.corner_remarks(corner) + list(remarks):
        out.add(f"/* {remark} */")
    source = corner.get("kit_liberty", "the kit's sky130_fd_sc_hd Liberty")
    if abs(vdd - header["nom_voltage"]) > 1e-9:
        out.add(f"/* Units and thresholds come from the header of {source} at {number(header['nom_voltage'])} V,"
                f" while these cells run at {number(vdd)} V. */")
    else:
        out.add(f"/* Units and thresholds come from the header of {source}. */")
    out.open(f'library ("{library_name}")')

    # Liberty readers expect delay_model before any other attribute.
    out.add(f'delay_model : "{header["delay_model"]}";')
    for key in UNITS:
        out.add(f'{key} : "{header[key]}";')
    scale, unit = header["capacitive_load_unit"]
    out.add(f'capacitive_load_unit ({number(scale)}, "{unit}");')
    for key in (*THRESHOLDS, "slew_derate_from_library"):
        out.add(f"{key} : {number(header[key])};")

    # Nominal voltage and temperature are the corner's, because the g5v0d10v5 flavour runs at
    # another Vdd than the kit header. The process number stays the kit's, 1 at every corner.
    out.add(f"nom_process : {number(header['nom_process'])};")
    out.add(f"nom_temperature : {number(temperature)};")
    out.add(f"nom_voltage : {number(vdd)};")
    for pin, volts in (("VPWR", vdd), ("VGND", 0.0), ("VPB", vdd), ("VNB", 0.0)):
        out.add(f'voltage_map ("{pin}", {number(volts)});')

    # Operating conditions
    out.open(f'operating_conditions ("{corner["name"]}")')
    out.add(f"process : {number(header['nom_process'])};")
    out.add(f"voltage : {number(vdd)};")
    out.add(f"temperature : {number(temperature)};")
    out.close()
    out.add(f'default_operating_conditions : "{corner["name"]}";')

    # Templates, one per grid size. Each table carries its own indices, which override the
    # template's; the template still holds indices of its size, because ABC's Liberty reader
    # (yosys abc -liberty) crashes on a template without them.
    sizes = {}
    for cell in sorted(tables, key=lambda cell: cell["cell"]):
        for arc in cell["arcs"]:
            sizes.setdefault((len(arc["index_1"]), len(arc["index_2"])), arc)
    for _, arc in sorted(sizes.items()):
        for group, base, variables in (("lu_table_template", DELAY_TEMPLATE,
                                        ("input_net_transition", "total_output_net_capacitance")),
                                       ("power_lut_template", ENERGY_TEMPLATE,
                                        ("input_transition_time", "total_output_net_capacitance"))):
            name = template_name(base, arc)
            out.open(f'{group} ("{name}")')
            out.add(f'variable_1 : "{variables[0]}";')
            out.add(f'variable_2 : "{variables[1]}";')
            out.add(f"index_1 ({_index(arc['index_1'], f'template {name} index_1')});")
            out.add(f"index_2 ({_index(arc['index_2'], f'template {name} index_2')});")
            out.close()

    for cell in sorted(tables, key=lambda cell: cell["cell"]):
        _write_cell(out, cell)
    out.close()

    return files.replace_text(path, "\n".join(out.lines) + "\n")
