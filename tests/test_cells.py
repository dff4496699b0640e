import re

import pytest

from arbti import cells, config

FLAVOURS = ["01v8", "01v8_lvt", "01v8_hvt", "g5v0d10v5"]

# Truth tables written out, one row per (A, B)
TRUTH = {
    "inv": {(0,): 1, (1,): 0},
    "nand2": {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0},
    "nor2": {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0},
}


def aged_shifts(kind: str) -> dict:
    values = {"mp_a": 0.165, "mp_b": 0.158}
    return {device: {"value": values[device],
                     "comment": f"ten-year-105C, duty {0.5 if device == 'mp_a' else 0.4}, |Vth| 0.552 V"}
            for device in cells.KINDS[kind].pmos}


def elements(text: str) -> list[list[str]]:
    """Device lines of a netlist, split into words."""
    return [line.split() for line in text.splitlines() if line[:1].upper() in ("X", "V", "M")]


# Logic

@pytest.mark.parametrize("kind", sorted(TRUTH))
def test_evaluate_in_every_state(kind):
    spec = cells.KINDS[kind]
    for state in cells.states(spec.inputs):
        row = tuple(state[name] for name in spec.inputs)
        assert cells.evaluate(spec.function, state) == TRUTH[kind][row], state
    assert len(cells.states(spec.inputs)) == len(TRUTH[kind])


@pytest.mark.parametrize("function", ["A^B", "A+B", "A'"])
def test_an_unsupported_symbol_fails(function):
    with pytest.raises(cells.CellError, match="not supported"):
        cells.evaluate(function, {"A": 1, "B": 0})


def test_an_unknown_pin_fails():
    with pytest.raises(cells.CellError, match="'C'"):
        cells.evaluate("!(A&C)", {"A": 1, "B": 1})


@pytest.mark.parametrize("function", ["!(A&B", "A B", "A&"])
def test_a_garbled_function_fails(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "B": 0})


def test_sensitising_states():
    assert cells.sensitising("inv", "A") == [{}]
    assert cells.sensitising("nand2", "A") == [{"B": 1}]
    assert cells.sensitising("nand2", "B") == [{"A": 1}]
    assert cells.sensitising("nor2", "A") == [{"B": 0}]
    assert cells.sensitising("nor2", "B") == [{"A": 0}]


def test_when_conditions():
    assert cells.when({"A": 1, "B": 0}) == "A&!B"
    assert cells.when({"A": 0, "B": 1}) == "!A&B"


# Names

def test_split_name():
    assert cells.split_name("arbti_nand2_01v8_lvt") == ("nand2", "01v8_lvt")
    assert cells.split_name("arbti_inv_g5v0d10v5") == ("inv", "g5v0d10v5")


def test_an_unknown_kind_is_rejected():
    with pytest.raises(cells.CellError, match="arbti_xor9_01v8"):
        cells.split_name("arbti_xor9_01v8")


def test_an_unknown_flavour_is_rejected():
    with pytest.raises(config.ConfigError, match="nokit"):
        cells.split_name("arbti_inv_nokit")


def test_a_name_without_a_flavour_is_rejected():
    with pytest.raises(cells.CellError):
        cells.split_name("arbti_inv")


# Aged netlist

@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("kind", sorted(cells.KINDS))
def test_each_pmos_gate_sits_behind_one_shift_source(kind, flavour):
    text = cells.netlist_text(kind, flavour, aged_shifts(kind), "aged")
    devices = config.flavour(flavour)
    words = elements(text)
    sources = [line for line in words if line[0].upper().startswith("V")]
    transistors = {line[0][1:].lower(): line for line in words if line[0].upper().startswith("X")}
    pmos = {name: line for name, line in transistors.items() if line[5] == devices["pmos"]}
    nmos = {name: line for name, line in transistors.items() if line[5] == devices["nmos"]}
    assert sorted(pmos) == sorted(cells.KINDS[kind].pmos)
    assert len(pmos) + len(nmos) == cells.KINDS[kind].devices

    # One source per PMOS, device side positive
    assert len(sources) == len(pmos)
    for device, pin in cells.KINDS[kind].pmos.items():
        expected = f"Vnbti_{device} {device}_g {pin} DC {{dvth_{device}}}"
        assert [" ".join(line) for line in sources if line[0] == f"Vnbti_{device}"] == [expected]
        assert pmos[device][2] == f"{device}_g"

        # The gate node joins the source and the gate only
        assert sum(line.count(f"{device}_g") for line in words) == 2

    # NMOS gates on the input pins
    behind = {line[1] for line in sources}
    for device, line in nmos.items():
        assert line[2] in cells.KINDS[kind].inputs
        assert line[2] not in behind


@pytest.mark.parametrize("kind", sorted(cells.KINDS))
def test_each_shift_has_a_comment_with_its_inputs(kind):
    shifts = aged_shifts(kind)
    lines = cells.netlist_text(kind, "01v8", shifts, "aged").splitlines()
    params = [n for n, line in enumerate(lines) if line.startswith(".param dvth_")]
    assert len(params) == len(cells.KINDS[kind].pmos)
    for number in params:
        device = re.match(r"\.param dvth_(\w+) = (\S+)$", lines[number])
        assert device is not None
        assert float(device.group(2)) == shifts[device.group(1)]["value"]
        comment = lines[number - 1]
        assert comment.startswith("*")
        assert shifts[device.group(1)]["comment"] in comment


def test_a_missing_shift_fails():
    shifts = aged_shifts("nand2")
    del shifts["mp_b"]
    with pytest.raises(cells.CellError, match="mp_b"):
        cells.netlist_text("nand2", "01v8", shifts, "aged")


def test_a_nan_shift_fails():
    shifts = aged_shifts("inv")
    shifts["mp_a"]["value"] = float("nan")
    with pytest.raises(cells.CellError):
        cells.netlist_text("inv", "01v8", shifts, "aged")


@pytest.mark.parametrize("kind", sorted(cells.KINDS))
def test_the_fresh_netlist_has_every_shift_at_zero(kind):
    text = cells.netlist_text(kind, "01v8", None, "fresh")
    params = re.findall(r"^\.param (dvth_\w+) = (\S+)$", text, re.MULTILINE)
    assert sorted(name for name, _ in params) == sorted(f"dvth_{device}" for device in cells.KINDS[kind].pmos)
    assert all(float(value) == 0.0 for _, value in params)
    assert text.count("Vnbti_") == len(cells.KINDS[kind].pmos)


def test_the_g5v0d10v5_stack_is_doubled():
    words = {line[0]: line for line in elements(cells.netlist_text("nor2", "g5v0d10v5", None, "fresh"))}
    assert words["Xmp_a"][6:] == ["w=3", "l=0.5"]
    assert words["Xmn_a"][6:] == ["w=0.75", "l=0.5"]


# Area

def test_area_from_the_hd_site():
    site = 0.46 * 2.72
    assert site == pytest.approx(1.2512)
    # Two devices take two sites; four devices take three
    assert cells.KINDS["inv"].area == pytest.approx(2 * 1.2512, abs=1e-9)
    assert cells.KINDS["nand2"].area == pytest.approx(3 * 1.2512, abs=1e-9)
    assert cells.KINDS["nor2"].area == pytest.approx(3 * 1.2512, abs=1e-9)
