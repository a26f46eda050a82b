# Corners, pin levels and simulator options of the library

import math
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

LIBRARY = Path(__file__).resolve().parent.parent / "signoff" / "zi_lib.toml"

# Spec row whose VCC and temperatures make the hv_cold and hv_hot review points
HIGH_VCC_SPEC = "vce_high_vcc"

LIBRARIES = ("hbt", "res", "cap")
CORNER_WORDS = ("process", *LIBRARIES, "vdd", "vcc", "temp")
LEVEL = re.compile(r"^\s*vcc\s*(?:([-+])\s*(\d+(?:\.\d*)?|\.\d+)\s*)?$")


class ConfigError(RuntimeError):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    vcc: float
    temp: float


class Levels(NamedTuple):
    """Pin levels in volts below VCC."""
    clock_high: float
    clock_low: float
    input_cm: float


def read(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{what}: {value!r} is not a number")
    return float(value)


def name_word(value, what):
    if not isinstance(value, str) or not re.fullmatch(r"[a-z]+", value):
        raise ConfigError(f"{what}: {value!r} is not a corner name")
    return value


def corner(name, facts, where):
    missing = [word for word in ("process", "vdd", "vcc", "temp") if word not in facts]
    if missing:
        raise ConfigError(f"{where}: corner {name} has no {', '.join(missing)}")
    return Corner(name, name_word(facts["process"], f"{where}: {name} process"),
                  *(name_word(facts.get(word, "typ"), f"{where}: {name} {word}") for word in LIBRARIES),
                  *(number(facts[word], f"{where}: {name} {word}") for word in ("vdd", "vcc", "temp")))


def corner_words(name, text, where):
    """Facts of a corner string such as "process=ff hbt=bcs vdd=1.32 vcc=3.465 temp=-40"."""
    if not isinstance(text, str):
        raise ConfigError(f"{where}: corner_{name} is not a string")
    facts = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals or key not in CORNER_WORDS or key in facts:
            raise ConfigError(f"{where}: corner_{name} has an unknown or repeated word {word!r}")
        if key in ("vdd", "vcc", "temp"):
            try:
                value = float(value)
            except ValueError:
                raise ConfigError(f"{where}: corner_{name} has {key}={value!r}, not a number")
        facts[key] = value
    return corner(name, facts, where)


def corners(path=LIBRARY):
    """Every corner by name: sign-off's, the corner_NAME strings of [vars], then hv_cold and hv_hot."""
    document = read(path)
    found = {}

    # collect the sign-off corners
    for table in document.get("corner", []):
        if "name" not in table:
            raise ConfigError(f"{path}: a [[corner]] has no name")
        facts = {key: value for key, value in table.items() if key != "params"}
        if "vcc" in table.get("params", {}):
            facts["vcc"] = table["params"]["vcc"]
        found[table["name"]] = corner(table["name"], facts, path)

    # add the corners of make corners
    for key, text in document.get("vars", {}).items():
        if key.startswith("corner_"):
            name = key.removeprefix("corner_")
            found[name] = corner_words(name, text, path)

    # add the high-VCC review points at the typical corner
    if "tt" not in found:
        raise ConfigError(f"{path}: no corner tt")
    rows = [row for row in document.get("spec", []) if row.get("name") == HIGH_VCC_SPEC]
    if len(rows) != 1:
        raise ConfigError(f"{path}: {len(rows)} spec rows named {HIGH_VCC_SPEC}, 1 needed")
    at = rows[0].get("at", {})
    temps = at.get("temp")
    if not isinstance(temps, list) or len(temps) != 2:
        raise ConfigError(f"{path}: spec {HIGH_VCC_SPEC} needs two temperatures in at.temp")
    vcc = number(at.get("vcc"), f"{path}: spec {HIGH_VCC_SPEC} at.vcc")
    cold, hot = sorted(number(temp, f"{path}: spec {HIGH_VCC_SPEC} at.temp") for temp in temps)
    if cold == hot:
        raise ConfigError(f"{path}: spec {HIGH_VCC_SPEC} gives one temperature twice")
    for name, temp in (("hv_cold", cold), ("hv_hot", hot)):
        found[name] = found["tt"]._replace(name=name, vcc=vcc, temp=temp)
    return found


def below_vcc(text, what):
    """Volts below VCC of a level such as "vcc - 0.85"."""
    match = LEVEL.match(text) if isinstance(text, str) else None
    if not match:
        raise ConfigError(f"{what}: level {text!r} is not of the form 'vcc - volts'")
    sign, volts = match.groups()
    if volts is None:
        return 0.0
    return float(volts) if sign == "-" else -float(volts)


def band(levels, pin, where):
    values = levels.get(pin)
    if not isinstance(values, list) or len(values) != 2:
        raise ConfigError(f"{where}: pin {pin} needs a low and a high level")
    low, high = sorted((below_vcc(value, f"{where}: {pin}") for value in values), reverse=True)
    if low == high:
        raise ConfigError(f"{where}: pin {pin} has one level twice")
    return low, high


def levels(cell, path=LIBRARY):
    """Clock high and low and input common mode of CELL, in volts below VCC."""
    tables = [table for table in read(path).get("cell", []) if table.get("name") == cell]
    if len(tables) != 1:
        raise ConfigError(f"{path}: {len(tables)} [[cell]] tables named {cell}, 1 needed")
    given = tables[0].get("levels", {})
    where = f"{path}: {cell}"
    bands = {pin: band(given, pin, where) for pin in ("CKP", "CKN", "INP", "INN")}

    # hold the pins of each pair to one band
    for first, second in (("CKP", "CKN"), ("INP", "INN")):
        if bands[first] != bands[second]:
            raise ConfigError(f"{where}: {first} and {second} have different levels")
    clock_low, clock_high = bands["CKP"]
    input_low, input_high = bands["INP"]
    return Levels(clock_high, clock_low, round((input_low + input_high) / 2, 9))


def spice_options(path=LIBRARY):
    """Options line of [spice] that sign-off adds to every simulation, or an empty string."""
    options = read(path).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise ConfigError(f"{path}: [spice] options is not a string")
    return options.strip()
