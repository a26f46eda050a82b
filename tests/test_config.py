# Corners, pin levels and options from the library file

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import config  # noqa: E402

CASE = ROOT / "tests" / "cases" / "config" / "zi_lib.toml"


def edited(tmp_path, old, new):
    """The test library file with OLD replaced by NEW, written to TMP_PATH."""
    text = CASE.read_text()
    assert old in text, f"{old!r} is not in {CASE}"
    path = tmp_path / "zi_lib.toml"
    path.write_text(text.replace(old, new))
    return path


# Corners
def test_every_corner_is_read():
    print(f"reading the corners of {CASE.name}")
    corners = config.corners(CASE)
    print(corners)
    assert list(corners) == ["tt", "ss", "ff", "hv_cold", "hv_hot"]
    assert corners["tt"] == config.Corner("tt", "tt", "typ", "typ", "typ", 1.25, 3.2, 27.0)
    assert corners["ss"] == config.Corner("ss", "ss", "wcs", "wcs", "wcs", 1.1, 3.0, 110.0)
    assert corners["ff"] == config.Corner("ff", "ff", "bcs", "bcs", "bcs", 1.35, 3.5, -30.0)
    assert corners["hv_cold"] == config.Corner("hv_cold", "tt", "typ", "typ", "typ", 1.25, 3.6, -20.0)
    assert corners["hv_hot"] == config.Corner("hv_hot", "tt", "typ", "typ", "typ", 1.25, 3.6, 100.0)


def test_high_vcc_temperatures_in_either_order(tmp_path):
    print("hv_cold and hv_hot with the temperatures listed hot first")
    corners = config.corners(edited(tmp_path, "temp = [-20, 100]", "temp = [100, -20]"))
    assert (corners["hv_cold"].temp, corners["hv_hot"].temp) == (-20.0, 100.0)


def test_library_file_of_the_project_reads():
    print(f"reading {config.LIBRARY}")
    corners = config.corners()
    assert {"tt", "ss", "ff", "hv_cold", "hv_hot"} <= set(corners)
    assert corners["hv_cold"].process == corners["tt"].process


def test_missing_file_fails(tmp_path):
    print("a library file that does not exist")
    with pytest.raises(config.ConfigError, match="no such file"):
        config.corners(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    print("a library file that is not TOML")
    with pytest.raises(config.ConfigError):
        config.corners(edited(tmp_path, 'kind = "cells"', 'kind = "cells'))


@pytest.mark.parametrize("old,new", [
    ('name = "tt"', 'name = "typical"'),
    ("params = {vcc = 3.2}", ""),
    ('process = "ss"\n', ""),
    ("temp = 110", 'temp = "hot"'),
    ('name = "vce_high_vcc"', 'name = "vce_high"'),
    ("temp = [-20, 100]", "temp = [-20]"),
    ("temp = [-20, 100]", "temp = [100, 100]"),
    ("at = {vcc = 3.6, ", "at = {"),
])
def test_missing_or_garbled_corner_fails(tmp_path, old, new):
    print(f"corners with {old!r} changed to {new!r}")
    with pytest.raises(config.ConfigError):
        config.corners(edited(tmp_path, old, new))


@pytest.mark.parametrize("text", [
    "process=ff hbt=bcs res=bcs cap=bcs vdd=1.35 vcc=3.5",
    "process=ff hbt=bcs vdd=1.35 vcc=3.5 temp=cold",
    "process=ff speed=fast vdd=1.35 vcc=3.5 temp=-30",
    "process=ff vdd=1.35 vdd=1.3 vcc=3.5 temp=-30",
    "process=ff vdd 1.35 vcc=3.5 temp=-30",
    "process=FF vdd=1.35 vcc=3.5 temp=-30",
])
def test_garbled_fast_corner_fails(tmp_path, text):
    print(f"corner_ff = {text!r}")
    path = edited(tmp_path, "process=ff hbt=bcs res=bcs cap=bcs vdd=1.35 vcc=3.5 temp=-30", text)
    with pytest.raises(config.ConfigError):
        config.corners(path)


def test_fast_corner_libraries_default_to_typical(tmp_path):
    print("corner_ff without library words")
    path = edited(tmp_path, "hbt=bcs res=bcs cap=bcs ", "")
    assert config.corners(path)["ff"][1:5] == ("ff", "typ", "typ", "typ")


# Pin levels
def test_levels_are_read():
    print(f"pin levels of zi_cmp_ms in {CASE.name}")
    levels = config.levels("zi_cmp_ms", CASE)
    print(levels)
    assert levels == config.Levels(0.4, 0.9, 1.25)


@pytest.mark.parametrize("clock", ['["vcc - 0.9", "vcc - 0.4"]', '["vcc - 0.4", "vcc - 0.9"]'])
def test_clock_levels_in_either_order(tmp_path, clock):
    print(f"CKP and CKN at {clock}")
    text = 'CKP = ["vcc - 0.9", "vcc - 0.4"], CKN = ["vcc - 0.9", "vcc - 0.4"]'
    path = edited(tmp_path, text, f"CKP = {clock}, CKN = {clock}")
    levels = config.levels("zi_cmp_ms", path)
    assert (levels.clock_high, levels.clock_low) == (0.4, 0.9)


@pytest.mark.parametrize("text,volts", [("vcc - 0.85", 0.85), ("vcc-0.85", 0.85), ("  vcc -.5 ", 0.5),
                                        ("vcc + 0.1", -0.1), ("vcc", 0.0)])
def test_level_forms(text, volts):
    print(f"level {text!r}")
    assert config.below_vcc(text, "test") == pytest.approx(volts)


@pytest.mark.parametrize("text", ["vdd - 0.85", "vcc - ", "vcc * 0.5", "0.85", "vcc - 0.8.5", "vcc - 0.85 V", "",
                                  None, 0.85])
def test_garbled_level_fails(text):
    print(f"level {text!r}")
    with pytest.raises(config.ConfigError):
        config.below_vcc(text, "test")


@pytest.mark.parametrize("old,new", [
    ('CKN = ["vcc - 0.9", "vcc - 0.4"]', 'CKN = ["vcc - 0.9", "vcc - 0.45"]'),
    ('INN = ["vcc - 1.4", "vcc - 1.1"]', 'INN = ["vcc - 1.4"]'),
    ('INP = ["vcc - 1.4", "vcc - 1.1"], ', ""),
    ('CKP = ["vcc - 0.9", "vcc - 0.4"]', 'CKP = ["vcc - 0.9", "vcc x 0.4"]'),
    ('CKP = ["vcc - 0.9", "vcc - 0.4"], CKN = ["vcc - 0.9", "vcc - 0.4"]',
     'CKP = ["vcc - 0.9", "vcc - 0.9"], CKN = ["vcc - 0.9", "vcc - 0.9"]'),
])
def test_missing_or_garbled_levels_fail(tmp_path, old, new):
    print(f"levels with {old!r} changed to {new!r}")
    with pytest.raises(config.ConfigError):
        config.levels("zi_cmp_ms", edited(tmp_path, old, new))


def test_missing_cell_fails():
    print("levels of a cell that the file does not list")
    with pytest.raises(config.ConfigError, match="zi_cmp_ref"):
        config.levels("zi_cmp_ref", CASE)


# Simulator options
def test_spice_options():
    print("options of [spice]")
    assert config.spice_options(CASE) == "trtol=3"


def test_no_spice_options(tmp_path):
    print("a file without [spice]")
    assert config.spice_options(edited(tmp_path, '[spice]\noptions = "trtol=3"\n', "")) == ""
