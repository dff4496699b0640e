"""Corner lookup: fresh corners, aged corners under the profile's suffix, and every other name."""

import re
from pathlib import Path

import pytest

from arbti import config, nbti

PROFILES = Path(__file__).parent / "cases" / "profiles"
KNOWN = "tt_025C_1v80, tt_025C_3v30, ss_100C_1v60, ss_100C_3v00, ff_n40C_1v95, ff_n40C_3v60"


def test_fresh_corner():
    entry = config.corner("tt_025C_1v80")
    assert (entry["name"], entry["base"], entry["aged"]) == ("tt_025C_1v80", "tt_025C_1v80", False)
    assert (entry["process"], entry["vdd"], entry["temperature"]) == ("tt", 1.8, 25.0)


@pytest.mark.parametrize("name", ["tt_025C_1v80_nbtinokit", "tt_025C_1v80_nbti10y"])
def test_aged_name_without_a_suffix_fails(name):
    with pytest.raises(config.ConfigError, match=rf"unknown corner '{name}'.*{KNOWN}$"):
        config.corner(name)


def test_default_profile_ages_each_corner():
    suffix = nbti.load_profile("ten-year-105C").suffix
    entry = config.corner("ss_100C_3v00_nbti10y", "5v0", suffix)
    assert (entry["name"], entry["base"], entry["aged"]) == ("ss_100C_3v00_nbti10y", "ss_100C_3v00", True)
    assert (entry["process"], entry["vdd"], entry["temperature"]) == ("ss", 3.0, 100.0)
    assert config.corner("ss_100C_3v00", "5v0", suffix)["aged"] is False


def test_profile_with_another_suffix():
    profile = nbti.load_profile("three-year-105C", folder=PROFILES)
    assert profile.suffix == "nbti3y"
    entry = config.corner("tt_025C_1v80_nbti3y", suffix=profile.suffix)
    assert (entry["name"], entry["base"], entry["aged"]) == ("tt_025C_1v80_nbti3y", "tt_025C_1v80", True)


@pytest.mark.parametrize("name", [
    "tt_025C_1v80_nbtinokit",
    "tt_025C_1v80_nbti10y",
    "tt_025C_1v80_nbti3",
    "tt_025C_1v80_nbti3yy",
    "tt_025C_1v80nbti3y",
    "tt_025C_1v80_nbti3y_nbti3y",
    "tt_025C_1v80_",
    "nokit_025C_1v80_nbti3y",
    "tt_025C_1v80_NBTI3Y",
])
def test_other_names_under_a_suffix_fail(name):
    listed = "tt_025C_1v80, tt_025C_1v80_nbti3y, tt_025C_3v30, tt_025C_3v30_nbti3y, ss_100C_1v60"
    with pytest.raises(config.ConfigError, match=rf"unknown corner '{re.escape(name)}'.*{listed}"):
        config.corner(name, suffix="nbti3y")


@pytest.mark.parametrize("suffix", ["", "nbti_3y", "Nbti3y", "nbti 3y", "_nbti3y", 3])
def test_suffix_that_is_not_a_plain_word_fails(suffix):
    with pytest.raises(config.ConfigError, match="plain word"):
        config.corner("tt_025C_1v80", suffix=suffix)


def test_unknown_supply_class_fails():
    with pytest.raises(config.ConfigError, match="corner 'tt_025C_1v80' serves supply class '1v8', not 'nokit'"):
        config.corner("tt_025C_1v80_nbti3y", "nokit", "nbti3y")


def test_a_corner_of_the_other_supply_fails():
    with pytest.raises(config.ConfigError, match="corner 'tt_025C_1v80' serves supply class '1v8', not '5v0'"):
        config.corner("tt_025C_1v80", "5v0")
    with pytest.raises(config.ConfigError, match="corner 'tt_025C_3v30' serves supply class '5v0', not '1v8'"):
        config.corner("tt_025C_3v30_nbti10y", "1v8", "nbti10y")


@pytest.mark.parametrize("given, supply, expected", [
    ("tt_025C_1v80", "5v0", "tt_025C_3v30"),
    ("tt_025C_3v30", "1v8", "tt_025C_1v80"),
    ("tt_025C_1v80", "1v8", "tt_025C_1v80"),
    ("ss_100C_1v60", "5v0", "ss_100C_3v00"),
    ("ff_n40C_3v60", "1v8", "ff_n40C_1v95"),
    ("tt_025C_1v80_nbti10y", "5v0", "tt_025C_3v30_nbti10y"),
])
def test_each_supply_finds_its_sibling_corner(given, supply, expected):
    entry = config.corner_for(given, supply, "nbti10y")
    assert entry["name"] == expected and entry["supply"] == supply
    assert entry["aged"] == given.endswith("_nbti10y")
    assert entry["vdd"] == {"1v8": {"tt": 1.8, "ss": 1.6, "ff": 1.95}, "5v0": {"tt": 3.3, "ss": 3.0, "ff": 3.6}}[supply][entry["process"]]


def test_a_sibling_that_is_missing_or_twice_fails(monkeypatch):
    table = config.corners()
    del table["tt_025C_3v30"]
    monkeypatch.setattr(config, "corners", lambda: table)
    with pytest.raises(config.ConfigError, match="0 sibling"):
        config.corner_for("tt_025C_1v80", "5v0")
    table["tt_025C_3v31"] = dict(table["tt_025C_1v80"], supply="5v0", vdd=3.31, name="tt_025C_3v31")
    table["tt_025C_3v32"] = dict(table["tt_025C_1v80"], supply="5v0", vdd=3.32, name="tt_025C_3v32")
    with pytest.raises(config.ConfigError, match="2 sibling"):
        config.corner_for("tt_025C_1v80", "5v0")


def corner_file(path, name, process, temperature, vdd, kit="sky130_fd_sc_hd__tt_025C_1v80.lib"):
    path.write_text(f'[{name}]\nprocess = "{process}"\ntemperature = {temperature}\nsupply = "5v0"\n'
                    f'vdd = {vdd}\nkit_liberty = "{kit}"\n')
    return path


@pytest.mark.parametrize("name, vdd, good", [
    ("tt_025C_3v30", 3.3, True),
    ("tt_025C_1v80", 3.3, False),
    ("tt_025C_3v30", 3.29, False),
    ("tt_025C_1v60", 1.6, True),
])
def test_a_corner_name_carries_its_vdd(tmp_path, name, vdd, good):
    path = corner_file(tmp_path / "corners.toml", name, "tt", 25.0, vdd)
    if good:
        assert config.corners(path)[name]["vdd"] == vdd
    else:
        with pytest.raises(config.ConfigError, match="must end in"):
            config.corners(path)


@pytest.mark.parametrize("name, process, temperature, message", [
    ("ss_100C_1v60", "ff", 100.0, "must start with ff_, its process"),
    ("ff_n40C_1v60", "ss", -40.0, "must start with ss_, its process"),
    ("ss_100C_1v60", "ss", 25.0, "must hold _025C_, its temperature"),
    ("ff_n40C_1v60", "ff", 40.0, "must hold _040C_, its temperature"),
    ("ss_100C_1v60", "nokit", 100.0, "process 'nokit' is none of tt, ss, ff"),
])
def test_a_corner_whose_name_and_process_disagree_fails(tmp_path, name, process, temperature, message):
    kit = f"sky130_fd_sc_hd__{name.split('_')[0]}_100C_1v60.lib"
    path = corner_file(tmp_path / "corners.toml", name, process, temperature, 1.6, kit)
    with pytest.raises(config.ConfigError, match=message):
        config.corners(path)


@pytest.mark.parametrize("process, kit, good", [
    ("ss", "sky130_fd_sc_hd__ss_100C_1v60.lib", True),
    ("ss", "sky130_fd_sc_hd__ff_n40C_1v95.lib", False),
    ("ff", "sky130_fd_sc_hd__ff_n40C_1v95.lib", True),
    ("ff", "sky130_fd_sc_hd__ss_100C_1v60.lib", False),
])
def test_a_corner_takes_units_from_a_kit_library_of_its_process(tmp_path, process, kit, good):
    temperature = {"ss": 100.0, "ff": -40.0}[process]
    name = f"{process}_{config.temperature_word(temperature)}_1v60"
    path = corner_file(tmp_path / "corners.toml", name, process, temperature, 1.6, kit)
    if good:
        assert config.corners(path)[name]["kit_liberty"] == kit
    else:
        with pytest.raises(config.ConfigError, match=f"is not a library of process {process}"):
            config.corners(path)


@pytest.mark.parametrize("celsius, word", [(25.0, "025C"), (100.0, "100C"), (-40.0, "n40C"), (-5.0, "n05C"),
                                           (0.0, "000C"), (150.0, "150C")])
def test_temperature_word(celsius, word):
    assert config.temperature_word(celsius) == word


def test_suffix_that_names_a_fresh_corner_fails(monkeypatch):
    table = config.corners()
    table["tt_025C"] = dict(table["tt_025C_1v80"], name="tt_025C")
    monkeypatch.setattr(config, "corners", lambda: table)
    with pytest.raises(config.ConfigError, match="suffix '1v80' makes an aged name that is a fresh corner: tt_025C_1v80"):
        config.corner("tt_025C", suffix="1v80")
    assert config.corner("tt_025C_1v80", suffix="1v81")["aged"] is False


# Model range

CORNERS = Path(__file__).parent / "cases" / "corners"


@pytest.mark.parametrize("celsius, count", [(125.0, 0), (125.01, 1), (-40.0, 0), (-40.01, 1)])
def test_a_temperature_just_past_the_models_range_is_remarked(celsius, count):
    found = config.temperature_remarks(celsius, "corner temperature")
    assert len(found) == count
    if count:
        assert found == [f"model extrapolation: corner temperature {celsius:g} C lies outside the models'"
                         " -40 C to 125 C"]


@pytest.mark.parametrize("flavour, top", [("01v8", 1.95), ("01v8_lvt", 1.95), ("01v8_hvt", 1.95),
                                          ("g5v0d10v5", 3.6)])
def test_a_supply_just_above_the_highest_fit_supply_is_remarked(flavour, top):
    assert max(config.flavour(flavour)["fit_vdd"]) == top
    assert config.supply_remarks(top, config.flavour(flavour)) == []
    assert config.supply_remarks(top - 0.5, config.flavour(flavour)) == []
    assert config.supply_remarks(top + 0.01, config.flavour(flavour)) == [
        f"model extrapolation: stress supply {top + 0.01:g} V on {flavour} lies above its highest fit"
        f" supply of {top:g} V"]


def test_a_flavour_without_a_fit_supply_fails():
    flavour = dict(config.flavour("01v8"))
    del flavour["fit_vdd"]
    with pytest.raises(config.ConfigError, match="01v8.*'fit_vdd' is missing"):
        config.supply_remarks(1.8, flavour)


def test_every_corner_of_the_data_lies_inside_the_models_range():
    for entry in config.corners().values():
        assert config.corner_remarks(entry) == []


def test_a_corner_outside_the_models_range_is_remarked():
    entry = config.corners(CORNERS / "hot.toml")["tt_150C_1v80"]
    assert config.corner_remarks(entry) == [
        "model extrapolation: corner tt_150C_1v80 at 150 C lies outside the models' -40 C to 125 C"]


@pytest.mark.parametrize("name, message", [
    ("below-absolute-zero", "[tt_n300C_1v80]: 'temperature' -300 C lies at or below absolute zero (-273.15 C)"),
    ("temperature-garbled", "[tt_025C_1v80]: 'temperature' has the wrong type ('25 C')"),
    ("temperature-nan", "[tt_025C_1v80]: 'temperature' must be a finite number, not nan"),
])
def test_a_corner_temperature_below_absolute_zero_or_garbled_fails(name, message):
    # Messages give a file below the project root from the root
    with pytest.raises(config.ConfigError, match=re.escape(f"tests/cases/corners/{name}.toml: {message}")):
        config.corners(CORNERS / f"{name}.toml")


# The main job's cell lists

CELL_CASES = Path(__file__).parent / "cases" / "cells"


def test_the_cell_lists_name_twelve_own_cells_and_six_kit_cells():
    from arbti import flow
    assert len(flow.OWN_CELLS) == 12 and flow.OWN_CELLS[0] == "arbti_inv_01v8"
    assert len(flow.KIT_CELLS) == 6 and flow.KIT_SUPPLY == "1v8"


@pytest.mark.parametrize("name, said", [("twice.toml", "names 01v8 twice"),
                                        ("unknown_flavour.toml", "unknown flavour '01v9'"),
                                        ("no_kit.toml", "'kit' is missing"),
                                        ("empty_name.toml", "must be a list of names")])
def test_a_garbled_cell_list_fails(name, said):
    with pytest.raises(config.ConfigError, match=re.escape(said)):
        config.cell_lists(CELL_CASES / name)


# Garbled data files

CONFIG_CASES = Path(__file__).parent / "cases" / "config"


@pytest.mark.parametrize("reader, name, said", [
    (config.corners, "corners-empty.toml", "corners-empty.toml: lists no corners"),
    (config.flavours, "flavours-empty.toml", "flavours-empty.toml: lists no flavours"),
    (config.flavours, "flavours-entry-not-table.toml",
     "flavours-entry-not-table.toml: '01v8' is str, where a [01v8] table is needed"),
    (config.corners, "corners-vdd-nan.toml",
     "corners-vdd-nan.toml: [tt_025C_1v80]: 'vdd' must be a finite number above zero, not nan"),
    (config.corners, "corners-not-utf8.toml", "corners-not-utf8.toml: byte 0 is not UTF-8 text"),
    (config.cell_lists, "cells-not-toml.toml", "cells-not-toml.toml: not valid TOML"),
])
def test_a_garbled_data_file_fails_naming_it(reader, name, said):
    with pytest.raises(config.ConfigError, match=re.escape(f"tests/cases/config/{said}")):
        reader(CONFIG_CASES / name)


def test_a_corner_file_of_one_corner_reads(tmp_path):
    path = corner_file(tmp_path / "corners.toml", "tt_025C_3v30", "tt", 25.0, 3.3)
    assert list(config.corners(path)) == ["tt_025C_3v30"]


def test_an_empty_corner_file_fails_the_lookup_naming_it(monkeypatch):
    original = config.corners
    monkeypatch.setattr(config, "corners", lambda: original(CONFIG_CASES / "corners-empty.toml"))
    with pytest.raises(config.ConfigError, match=r"^tests/cases/config/corners-empty\.toml: lists no corners$"):
        config.corner("tt_025C_1v80")


def flavour_file(path, **changed):
    """data/flavours.toml with values of its 01v8 table changed."""
    lines = (config.DATA / "flavours.toml").read_text().splitlines()
    start = lines.index("[01v8]")
    for number in range(start + 1, len(lines)):
        key = lines[number].split("=")[0].strip()
        if key in changed:
            lines[number] = f"{key} = {changed[key]}"
        if lines[number].startswith("["):
            break
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("width, good", [(0.001, True), (0, False), (-1.0, False), ("nan", False), ("inf", False)])
def test_a_device_size_must_be_a_finite_number_above_zero(tmp_path, width, good):
    path = flavour_file(tmp_path / "flavours.toml", pmos_w=width)
    if good:
        assert config.flavours(path)["01v8"]["pmos_w"] == width
    else:
        with pytest.raises(config.ConfigError, match=r"\[01v8\]: 'pmos_w' must be a finite number above zero"):
            config.flavours(path)


def test_an_unknown_flavour_in_the_cell_list_names_the_cell_list():
    with pytest.raises(config.ConfigError, match=re.escape(
            "tests/cases/cells/unknown_flavour.toml: [own] flavours names unknown flavour '01v9';"
            " data/flavours.toml has 01v8, 01v8_lvt, 01v8_hvt, g5v0d10v5")):
        config.cell_lists(CELL_CASES / "unknown_flavour.toml")


@pytest.mark.parametrize("name, said", [
    ("cells-unknown-kind.toml", "[own] kinds names unknown kind(s) nor3; own kinds are inv, nand2, nor2"),
    ("cells-not-a-kit-cell.toml", "[kit] cells names inv_1, which is no kit cell name (<kit>__<cell>)"),
])
def test_a_cell_the_flow_cannot_build_names_the_cell_list(name, said):
    from arbti import flow
    with pytest.raises(config.ConfigError, match=re.escape(f"tests/cases/config/{name}: {said}")):
        flow.read_cell_lists(CONFIG_CASES / name)


def test_a_path_outside_the_project_is_given_whole(tmp_path):
    assert config.shown(config.DATA / "cells.toml") == "data/cells.toml"
    assert config.shown(tmp_path / "cells.toml") == str(tmp_path / "cells.toml")


# The cell lists are read on first use

@pytest.fixture
def unread(monkeypatch):
    """The flow module as a fresh import leaves it, before any cell name is read."""
    from arbti import flow
    for name in flow.CELL_NAMES:
        monkeypatch.delitem(vars(flow), name, raising=False)
    return flow


def test_a_name_set_by_a_test_stays_when_the_others_are_read(unread, monkeypatch):
    monkeypatch.setattr(unread, "FLAVOURS", ("01v8",))
    assert len(unread.KIT_CELLS) == 6
    assert unread.FLAVOURS == ("01v8",)
    assert unread.listed("FLAVOURS") == ("01v8",)


def test_a_garbled_cell_list_fails_on_first_use_and_stays_unread(unread, monkeypatch):
    original = config.cell_lists
    monkeypatch.setattr(config, "cell_lists", lambda: original(CONFIG_CASES / "cells-not-toml.toml"))
    for _ in range(2):
        with pytest.raises(config.ConfigError, match="cells-not-toml.toml: not valid TOML"):
            unread.OWN_CELLS
    assert not any(name in vars(unread) for name in unread.CELL_NAMES)


def test_an_unknown_name_of_the_flow_module_is_no_cell_list(unread):
    assert not hasattr(unread, "OWN_CELL")
    assert "OWN_CELLS" not in vars(unread)
