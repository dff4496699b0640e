"""Corner lookup: fresh corners, aged corners under the profile's suffix, and every other name."""

import re
from pathlib import Path

import pytest

from arbti import config, nbti

PROFILES = Path(__file__).parent / "cases" / "profiles"
KNOWN = "tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95"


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
    entry = config.corner("ss_100C_1v60_nbti10y", "5v0", suffix)
    assert (entry["name"], entry["base"], entry["aged"]) == ("ss_100C_1v60_nbti10y", "ss_100C_1v60", True)
    assert (entry["process"], entry["vdd"], entry["temperature"]) == ("ss", 3.0, 100.0)
    assert config.corner("ss_100C_1v60", "5v0", suffix)["aged"] is False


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
    listed = "tt_025C_1v80, tt_025C_1v80_nbti3y, ss_100C_1v60, ss_100C_1v60_nbti3y"
    with pytest.raises(config.ConfigError, match=rf"unknown corner '{re.escape(name)}'.*{listed}"):
        config.corner(name, suffix="nbti3y")


@pytest.mark.parametrize("suffix", ["", "nbti_3y", "Nbti3y", "nbti 3y", "_nbti3y", 3])
def test_suffix_that_is_not_a_plain_word_fails(suffix):
    with pytest.raises(config.ConfigError, match="plain word"):
        config.corner("tt_025C_1v80", suffix=suffix)


def test_unknown_supply_class_fails():
    with pytest.raises(config.ConfigError, match="corner 'tt_025C_1v80' gives no Vdd for supply class 'nokit'"):
        config.corner("tt_025C_1v80_nbti3y", "nokit", "nbti3y")


def test_suffix_that_names_a_fresh_corner_fails(monkeypatch):
    table = config.corners()
    table["tt_025C"] = dict(table["tt_025C_1v80"], name="tt_025C")
    monkeypatch.setattr(config, "corners", lambda: table)
    with pytest.raises(config.ConfigError, match="suffix '1v80' makes an aged name that is a fresh corner: tt_025C_1v80"):
        config.corner("tt_025C", suffix="1v80")
    assert config.corner("tt_025C_1v80", suffix="1v81")["aged"] is False
