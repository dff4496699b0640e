"""Pin capacitance, leakage and energy of each flavour's inverter against a second simulation.

The testbench is written apart from the characteriser. The comparison and its Liberty reader run
on a sample of real numbers in the plain test run. The tests marked built read the Liberty and
netlists of a characterisation, so make check runs them after the derates (pytest -m built).
"""

import concurrent.futures
import math
import re
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from arbti import cells, config, flow, spice
from test_crosscheck import run_batch

CASES = Path(__file__).parent / "cases" / "figures"
TESTBENCH = CASES / "inverter_tb.sp"
SAMPLE = CASES / "arbti_inv_01v8.lib"
CORNER = "tt_025C_1v80"
FLAVOURS = ("01v8", "01v8_lvt", "01v8_hvt", "g5v0d10v5")

# The testbench agreed within 0.04 % on every figure of the four inverters; a factor of 2, the
# two states swapped or the load's C V^2 left in the energy each miss by far more
BOUND = 0.01

# The pin capacitance entry as the characterisation describes it: the index values nearest 50 ps and 5 fF
CAPACITANCE_SLEW = 0.05
CAPACITANCE_LOAD = 0.005

# rise_capacitance and fall_capacitance as the characterisation describes them: the charge to the
# kit header's 50 % threshold at 0.3 ns, the output loaded by four times the written capacitance
THRESHOLD_SLEW = 0.3
THRESHOLD_FANOUT = 4
THRESHOLD = 0.5

# The energy entry: a point of the starting grid inside both axes, which refinement never removes
ENERGY_SLEW = 0.282311
ENERGY_LOAD = 0.0413519

# Each edge ramps from rail to rail in the index slew over 0.6 (20 % to 80 %), then settles for
# 0.5 ns plus 200 ns per pF, and its output must end within 1 % of its rail
SLEW_SWING = 0.6
START_NS = 0.1
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 200.0
SETTLED_FRACTION = 0.01

# The time step is a 200th of the shorter ramp. At a 50th, the pin charge of arbti_inv_01v8 came
# out 0.13 % below the characteriser's, and 0.01 % at a 200th.
RAMP_STEPS = 200

FIGURES = ("A capacitance", "A rise_capacitance", "A fall_capacitance", "leakage A", "leakage !A",
           "cell_leakage_power", "rise_power", "fall_power")
MEASURES = ("leak_low", "leak_high", "pin_rise", "pin_fall", "threshold_rise", "threshold_fall",
            "supply_rise", "supply_fall",
            "settled_pin_rise", "settled_pin_fall", "settled_energy_rise", "settled_energy_fall")


class FigureError(ValueError):
    """A Liberty that lacks a figure the comparison needs, or a testbench run that gave none."""


# Figures written in a Liberty

def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def only(groups: list, what: str, where: str):
    if len(groups) != 1:
        raise FigureError(f"{where}: {len(groups)} {what} groups, not one")
    return groups[0]


def number(group, key: str, where: str) -> float:
    value = group.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def position(axis: list[float], value: float, name: str, where: str) -> int:
    found = [k for k, each in enumerate(axis) if math.isclose(each, value, rel_tol=1e-6)]
    if len(found) != 1:
        raise FigureError(f"{where}: {name} has no index point {value} ({', '.join(map(str, axis))})")
    return found[0]


def nearest(axis: list[float], target: float) -> float:
    """The index value nearest the target; the first of two at equal distance."""
    return min(axis, key=lambda each: abs(each - target))


def energy_table(power, kind: str, where: str) -> tuple[list[float], list[float], list[list[float]]]:
    table = only(power.get_groups(kind), kind, where)
    try:
        slews = [float(v) for v in table.get_array("index_1")[0]]
        loads = [float(v) for v in table.get_array("index_2")[0]]
        values = table.get_array("values").tolist()
    except (KeyError, ValueError, IndexError, TypeError) as error:
        raise FigureError(f"{where}: {kind} has no readable index or values ({error})") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise FigureError(f"{where}: {kind} values are not {len(slews)} x {len(loads)}")
    return slews, loads, values


def written_figures(path: Path, cell: str) -> tuple[dict, tuple[float, float]]:
    """The figures of an inverter in a Liberty, and the slew and load of its pin capacitance entry."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise FigureError(f"{path}: cannot read the Liberty ({error})") from None
    where = f"{path} cell {cell}"
    group = only([each for each in library.get_groups("cell") if plain(each.args[0]) == cell], "cell", where)

    # Input pin
    pin = only([each for each in group.get_groups("pin") if plain(each.args[0]) == "A"], "pin A", where)
    figures = {f"A {key}": number(pin, key, f"{where} pin A")
               for key in ("capacitance", "rise_capacitance", "fall_capacitance")}

    # Leakage per state
    states = [plain(each.get("when")) for each in group.get_groups("leakage_power")]
    if sorted(map(str, states)) != ["!A", "A"]:
        raise FigureError(f"{where}: leakage_power when states are {states}, not A and !A once each")
    for each in group.get_groups("leakage_power"):
        figures[f"leakage {plain(each['when'])}"] = number(each, "value", f"{where} leakage")
    figures["cell_leakage_power"] = number(group, "cell_leakage_power", where)

    # Energy at the fixed entry; the pin capacitance entry is on the same grid
    output = only([each for each in group.get_groups("pin") if plain(each.args[0]) == "Y"], "pin Y", where)
    power = only([each for each in output.get_groups("internal_power") if plain(each.get("related_pin")) == "A"],
                 "internal_power of A", where)
    for kind in ("fall_power", "rise_power"):
        slews, loads, values = energy_table(power, kind, where)
        i = position(slews, ENERGY_SLEW, f"{kind} index_1", where)
        j = position(loads, ENERGY_LOAD, f"{kind} index_2", where)
        figures[kind] = values[i][j]
    reference = (nearest(slews, CAPACITANCE_SLEW), nearest(loads, CAPACITANCE_LOAD))
    return figures, reference


# The comparison

def misses(written: dict, simulated: dict, bound: float = BOUND) -> list[str]:
    """Every figure of the testbench that the Liberty misses by more than the bound, or lacks.

    An energy may be negative, as fall_power of each inverter is at the fixed entry, so a
    testbench figure only has to be nonzero.
    """
    found = []
    for name in sorted(set(written) | set(simulated)):
        if name not in written or name not in simulated:
            side = "Liberty" if name not in written else "testbench"
            found.append(f"{name}: missing from the {side}")
            continue
        value, reference = written[name], simulated[name]
        if not (math.isfinite(value) and math.isfinite(reference) and reference != 0):
            found.append(f"{name}: Liberty {value!r} against testbench {reference!r} cannot be compared")
            continue
        share = value / reference - 1
        if not abs(share) <= bound:
            found.append(f"{name}: Liberty {value:.6g} against testbench {reference:.6g} ({share:+.2%})")
    return found


# The second simulation

def filled_testbench(flavour: str, netlist: Path, reference: tuple[float, float],
                     capacitance: float) -> tuple[str, dict]:
    """The separate testbench filled in for one inverter, and the length of each edge window in ns."""
    corner = config.corner_for(CORNER, config.flavour(flavour)["supply"])
    pin_slew, pin_load = reference
    pin_ramp, energy_ramp = pin_slew / SLEW_SWING, ENERGY_SLEW / SLEW_SWING
    threshold_ramp, threshold_load = THRESHOLD_SLEW / SLEW_SWING, THRESHOLD_FANOUT * capacitance
    windows = {"pin": pin_ramp + SETTLE_NS + SETTLE_NS_PER_PF * pin_load,
               "energy": energy_ramp + SETTLE_NS + SETTLE_NS_PER_PF * ENERGY_LOAD}
    stop = START_NS + max(windows.values())
    step = min(pin_ramp, energy_ramp, threshold_ramp) / RAMP_STEPS

    def ns(value: float) -> str:
        return f"{value:.9g}n"

    text = TESTBENCH.read_text().format(
        models=spice.models_path(), process=corner["process"], netlist=netlist.resolve(),
        temperature=corner["temperature"], vdd=corner["vdd"], cell=cells.cell_name("inv", flavour),
        start=ns(START_NS), pin_ramp_end=ns(START_NS + pin_ramp), energy_ramp_end=ns(START_NS + energy_ramp),
        pin_end=ns(START_NS + windows["pin"]), energy_end=ns(START_NS + windows["energy"]),
        threshold_ramp_end=ns(START_NS + threshold_ramp), threshold_crossing=ns(START_NS + THRESHOLD * threshold_ramp),
        threshold_load=f"{threshold_load:.9g}p",
        pin_load=f"{pin_load:.9g}p", energy_load=f"{ENERGY_LOAD:.9g}p", step=ns(step), stop=ns(stop * 1.01))
    return text, windows


def measured_values(text: str, where: str) -> dict[str, float]:
    """The testbench's measurements from its ngspice output; each must be there once, as a number."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        if name not in MEASURES:
            continue
        try:
            measured = float(value)
        except ValueError:
            raise FigureError(f"{where}: {name} is not a number ({value})") from None
        if name in found or not math.isfinite(measured):
            raise FigureError(f"{where}: {name} is given twice or is not finite ({value})")
        found[name] = measured
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise FigureError(f"{where}: ngspice gave no {', '.join(missing)}")
    return found


def simulated_figures(values: dict, vdd: float, windows: dict, where: str) -> dict:
    """The Liberty's figures from the testbench's measurements: pF, nW and pJ."""
    for name, low in (("settled_pin_rise", True), ("settled_pin_fall", False),
                      ("settled_energy_rise", True), ("settled_energy_fall", False)):
        final = values[name]
        if (low and final > SETTLED_FRACTION * vdd) or (not low and final < (1 - SETTLED_FRACTION) * vdd):
            raise FigureError(f"{where}: output not settled, {name} is {final:.4g} V")

    # Leakage: the input low leaves state !A, the input high state A
    leak = {"!A": -values["leak_low"], "A": -values["leak_high"]}

    # Pin charge from the input's source; it flows out of the source while the input rises
    rise = -values["pin_rise"] / vdd
    fall = values["pin_fall"] / vdd
    threshold_rise = -values["threshold_rise"] / (THRESHOLD * vdd)
    threshold_fall = values["threshold_fall"] / ((1 - THRESHOLD) * vdd)

    # Energy beyond leakage; the rising input ends in state A with the output falling, and the
    # falling input charges the load from the supply
    window = windows["energy"] * 1e-9
    fall_energy = -values["supply_rise"] * vdd - leak["A"] * vdd * window
    rise_energy = -values["supply_fall"] * vdd - leak["!A"] * vdd * window - ENERGY_LOAD * 1e-12 * vdd**2
    return {
        "A capacitance": (rise + fall) / 2 * 1e12,
        "A rise_capacitance": threshold_rise * 1e12,
        "A fall_capacitance": threshold_fall * 1e12,
        "leakage A": leak["A"] * vdd * 1e9,
        "leakage !A": leak["!A"] * vdd * 1e9,
        "cell_leakage_power": (leak["A"] + leak["!A"]) / 2 * vdd * 1e9,
        "rise_power": rise_energy * 1e12,
        "fall_power": fall_energy * 1e12,
    }


def run_testbench(flavour: str, folder: Path) -> tuple[dict, dict]:
    """The written and the simulated figures of one flavour's inverter at its fresh tt corner."""
    corner = config.corner_for(CORNER, config.flavour(flavour)["supply"])
    cell = cells.cell_name("inv", flavour)
    library = flow.library_path(flavour, corner["name"])
    netlist = cells.netlist_path(corner["name"], cell)
    for path in (library, netlist):
        if not path.is_file():
            pytest.fail(f"{path} is missing; characterise {cell} first")
    written, reference = written_figures(library, cell)
    folder.mkdir(parents=True, exist_ok=True)
    text, windows = filled_testbench(flavour, netlist, reference, written["A capacitance"])
    (folder / "tb.sp").write_text(text)
    code, output, threads = run_batch(folder)
    where = str(folder / "tb.sp")
    assert code == 0, f"{where}: ngspice exited {code}\n{output[-2000:]}"
    assert threads == 1, f"{where}: ngspice ran {threads} threads"
    return written, simulated_figures(measured_values(output, where), corner["vdd"], windows, where)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        jobs = {flavour: pool.submit(run_testbench, flavour, folder / flavour) for flavour in FLAVOURS}
        return {flavour: job.result() for flavour, job in jobs.items()}


@pytest.mark.built
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_figures_match_a_second_simulation(runs, flavour):
    written, simulated = runs[flavour]
    found = misses(written, simulated)
    assert not found, f"arbti_inv_{flavour}: " + "; ".join(found)


# The comparison on a sample of real numbers

@pytest.fixture(scope="module")
def sample():
    return written_figures(SAMPLE, "arbti_inv_01v8")


def planted(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "planted.lib"
    path.write_text(text)
    return path


def replaced(old: str, new: str) -> str:
    text = SAMPLE.read_text()
    assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times in the sample"
    return text.replace(old, new)


def with_entry(kind: str, added: float) -> str:
    """The sample with one energy entry at the fixed slew and load raised by the given pJ."""
    text = SAMPLE.read_text()
    start = text.index(f"{kind} (")
    end = text.index("}", start)
    block = text[start:end]
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', block).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', block).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', block.split("values", 1)[1])
    row = rows[slews.index(ENERGY_SLEW)]
    entries = row.split(", ")
    j = loads.index(ENERGY_LOAD)
    entries[j] = f"{float(entries[j]) + added:.7g}"
    assert block.count(f'"{row}"') == 1
    return text[:start] + block.replace(f'"{row}"', '"' + ", ".join(entries) + '"') + text[end:]


def test_the_sample_reads_every_figure_at_its_entries(sample):
    figures, reference = sample
    assert set(figures) == set(FIGURES)
    assert reference == (0.0531329, 0.00499754)
    assert not misses(figures, dict(figures))


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_one_percent_either_way(sample, name, factor, passes):
    figures, _ = sample
    written = {**figures, name: figures[name] * factor}
    assert (not misses(written, figures)) is passes


@pytest.mark.parametrize("key", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_a_doubled_capacitance_fails(sample, tmp_path, key):
    figures, _ = sample
    old = f"    {key} : {figures[f'A {key}']:.7g};"
    path = planted(tmp_path, replaced(old, f"    {key} : {2 * figures[f'A {key}']:.7g};"))
    assert [line.split(":")[0] for line in misses(written_figures(path, "arbti_inv_01v8")[0], figures)] == [f"A {key}"]


def test_swapped_leakage_states_fail(sample, tmp_path):
    figures, _ = sample
    text = replaced('when : "A";', 'when : "swapped";').replace('when : "!A";', 'when : "A";')
    path = planted(tmp_path, text.replace('when : "swapped";', 'when : "!A";'))
    found = misses(written_figures(path, "arbti_inv_01v8")[0], figures)
    assert [line.split(":")[0] for line in found] == ["leakage !A", "leakage A"]


def test_rise_power_with_the_load_energy_added_back_fails(sample, tmp_path):
    figures, _ = sample
    load_energy = ENERGY_LOAD * 1.8**2
    path = planted(tmp_path, with_entry("rise_power", load_energy))
    found = misses(written_figures(path, "arbti_inv_01v8")[0], figures)
    assert [line.split(":")[0] for line in found] == ["rise_power"]


def test_swapped_energy_tables_fail(sample, tmp_path):
    figures, _ = sample
    text = replaced("rise_power (", "swapped (").replace("fall_power (", "rise_power (").replace("swapped (", "fall_power (")
    found = misses(written_figures(planted(tmp_path, text), "arbti_inv_01v8")[0], figures)
    assert [line.split(":")[0] for line in found] == ["fall_power", "rise_power"]


@pytest.mark.parametrize("old, new, message", [
    ('cell ("arbti_inv_01v8")', 'cell ("arbti_inv_01v8_other")', "0 cell groups"),
    ('pin ("A")', 'pin ("B")', "0 pin A groups"),
    ('pin ("Y")', 'pin ("Z")', "0 pin Y groups"),
    ("    rise_capacitance :", "    rise_capacitance_missing :", "rise_capacitance is not a number"),
    ('when : "A";', 'when : "!A";', "not A and !A once each"),
    ('related_pin : "A";', 'related_pin : "B";', "0 internal_power of A groups"),
    ("rise_power (", "other_power (", "0 rise_power groups"),
    ("cell_leakage_power :", "cell_leakage :", "cell_leakage_power is not a number"),
])
def test_a_missing_group_fails_with_its_name(tmp_path, old, new, message):
    path = planted(tmp_path, replaced(old, new))
    with pytest.raises(FigureError, match=re.escape(message)) as error:
        written_figures(path, "arbti_inv_01v8")
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("0.202392, 0.282311,", "0.202392, 0.282312,", "rise_power index_1 has no index point 0.282311"),
    ("0.0170998, 0.0413519,", "0.0170998, 0.0413518,", "rise_power index_2 has no index point 0.0413519"),
])
def test_an_energy_table_without_the_fixed_entry_fails(tmp_path, old, new, message):
    path = planted(tmp_path, SAMPLE.read_text().replace(old, new, 1))
    with pytest.raises(FigureError, match=re.escape(message)):
        written_figures(path, "arbti_inv_01v8")


def test_a_missing_when_group_fails(tmp_path):
    text = SAMPLE.read_text()
    group = re.search(r'\n\s*leakage_power \(\) \{\s*when : "!A";[^}]*\}', text).group(0)
    path = planted(tmp_path, text.replace(group, ""))
    with pytest.raises(FigureError, match=r"when states are \['A'\]"):
        written_figures(path, "arbti_inv_01v8")


@pytest.mark.parametrize("text", ["", 'library ("nokit") {\n  cell ("arbti_inv_01v8") {\n'])
def test_an_empty_or_cut_liberty_fails(tmp_path, text):
    with pytest.raises(FigureError, match="cannot read the Liberty"):
        written_figures(planted(tmp_path, text), "arbti_inv_01v8")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read the Liberty"):
        written_figures(tmp_path / "absent.lib", "arbti_inv_01v8")


@pytest.mark.parametrize("axis, chosen", [([0.00292402, 0.00707107], 0.00707107),
                                          ([0.00707107, 0.00292402], 0.00707107),
                                          ([0.003, 0.0071], 0.003), ([0.0071, 0.003], 0.003)])
def test_the_nearest_index_value_in_either_order(axis, chosen):
    assert nearest(axis, CAPACITANCE_LOAD) == chosen


def test_a_figure_missing_zero_or_of_the_other_sign_fails(sample):
    figures, _ = sample
    for broken in ({name: figures[name] for name in FIGURES[1:]}, {**figures, "leakage A": 0.0},
                   {**figures, "rise_power": -figures["rise_power"]}, {**figures, "fall_power": math.nan}):
        assert misses(figures, broken)
    assert misses({name: figures[name] for name in FIGURES[1:]}, figures) == ["A capacitance: missing from the Liberty"]


OUTPUT = "\n".join(f"{name:<20}=  {value}" for name, value in (
    ("leak_low", "-2.8e-10"), ("leak_high", "-2.82e-10"), ("pin_rise", "-3.9e-15"), ("pin_fall", "3.8e-15"),
    ("threshold_rise", "-1.7e-15"), ("threshold_fall", "1.5e-15"),
    ("supply_rise", "-1e-14"), ("supply_fall", "-8e-14"), ("settled_pin_rise", "1e-5"),
    ("settled_pin_fall", "1.79999"), ("settled_energy_rise", "2e-5"), ("settled_energy_fall", "1.79998")))


def test_measured_values_read_every_measure():
    assert set(measured_values(OUTPUT, "tb.sp")) == set(MEASURES)


@pytest.mark.parametrize("old, new, message", [
    ("pin_fall", "pin_falls", "ngspice gave no pin_fall"),
    ("=  -1e-14", "=  failed", "supply_rise is not a number"),
    ("=  -8e-14", "=  nan", "given twice or is not finite"),
])
def test_a_garbled_testbench_output_fails(old, new, message):
    with pytest.raises(FigureError, match=re.escape(message)):
        measured_values(OUTPUT.replace(old, new), "tb.sp")


@pytest.mark.parametrize("name, value", [("settled_pin_rise", 0.0181), ("settled_pin_fall", 1.7819),
                                         ("settled_energy_rise", 0.0181), ("settled_energy_fall", 1.7819)])
def test_an_unsettled_output_fails(name, value):
    values = {**measured_values(OUTPUT, "tb.sp"), name: value}
    with pytest.raises(FigureError, match=f"output not settled, {name}"):
        simulated_figures(values, 1.8, {"pin": 0.6, "energy": 9.2}, "tb.sp")


def test_the_testbench_figures_follow_the_inverters_edges():
    """Each figure from the measures of OUTPUT, worked by hand at 1.8 V over a 9.2 ns energy window."""
    found = simulated_figures(measured_values(OUTPUT, "tb.sp"), 1.8, {"pin": 0.6, "energy": 9.2}, "tb.sp")
    expected = {
        # 1.7e-15 C and 1.5e-15 C over the 0.9 V to the threshold
        "A rise_capacitance": 0.0018888889,
        "A fall_capacitance": 0.0016666667,
        "A capacitance": 0.0021388889,
        "leakage !A": 0.504,
        "leakage A": 0.5076,
        "cell_leakage_power": 0.5058,
        # 1e-14 C times 1.8 V, less 0.5076 nW over 9.2 ns
        "fall_power": 0.01799533,
        # 8e-14 C times 1.8 V, less 0.504 nW over 9.2 ns and 0.0413519 pF times 1.8 V squared
        "rise_power": 0.01001521,
    }
    assert found == pytest.approx(expected, rel=1e-6)
