# TOML reader and the characteriser's corners and levels

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "toml"
SMALL = CASES / "small.toml"
LIBRARY = ROOT / "signoff" / "zi_lib.toml"


def tcl(script, library=None):
    """Run Tcl with the reader and corners loaded; return (ok, result or error)."""
    setting = f"set zi::char::library_file {library}\n" if library else ""
    text = (f"fconfigure stdout -encoding utf-8\n"
            f"source {ROOT / 'char' / 'corners.tcl'}\n{setting}"
            f"if {{[catch {{{script}}} result]}} {{ puts \"ERROR<$result>\" }} else {{ puts \"OK<$result>\" }}\n")
    result = subprocess.run(["tclsh"], input=text.encode(), capture_output=True, timeout=60)
    output = (result.stdout + result.stderr).decode()
    if "OK<" in output:
        return True, output.split("OK<", 1)[1].rsplit(">", 1)[0]
    if "ERROR<" in output:
        return False, output.split("ERROR<", 1)[1].rsplit(">", 1)[0]
    return False, output


def pick(document, path):
    for step in path:
        document = document[step]
    return document


# Reader
PATHS = [
    ("kind",), ("count",), ("ratio",), ("quoted",), ("odd key",), ("escaped",),
    ("flags", 0), ("flags", 1), ("nested", 0, 1), ("nested", 1, 0),
    ("corner", 0, "vdd"), ("corner", 1, "params", "vcc"), ("corner", 1, "hbt"),
    ("vars", "corner_ff"), ("cell", 0, "levels", "CKP", 1), ("cell", 0, "levels", "Q", 0),
]


def read_paths(path, paths):
    """Values at PATHS of a file as the Tcl reader gives them, and its top-level keys."""
    steps = " ".join("{" + " ".join("{" + str(step) + "}" for step in steps) + "}" for steps in paths)
    script = (f"set document [zi::toml::read_file {path}]\n"
              "set picked [list [dict keys $document]]\n"
              f"foreach path [list {steps}] {{\n"
              "    set value $document\n"
              "    foreach step $path {\n"
              "        set value [expr {[string is integer -strict $step] ? [lindex $value $step] : [dict get $value $step]}]\n"
              "    }\n"
              "    lappend picked $value\n"
              "}\n"
              "join $picked \\x1f")
    ok, output = tcl(script)
    assert ok, output
    keys, *values = output.split("\x1f")
    return keys, values


def test_reader_matches_tomllib_on_small_case():
    print(f"reading {SMALL.name} with the Tcl reader and with tomllib")
    expected = tomllib.loads(SMALL.read_text())
    keys, values = read_paths(SMALL, PATHS + [("empty",)])
    assert keys.split(" ")[:4] == ["kind", "count", "ratio", "quoted"]
    assert values.pop() == ""
    for path, value in zip(PATHS, values):
        want = pick(expected, path)
        print(path, repr(value), repr(want))
        if isinstance(want, bool):
            assert value == str(want).lower()
        elif isinstance(want, (int, float)):
            assert float(value) == pytest.approx(want, rel=1e-12)
        else:
            assert value == want


def test_reader_reads_the_sign_off_file():
    print("reading signoff/zi_lib.toml with both readers")
    expected = tomllib.loads(LIBRARY.read_text())
    paths = [("spice", "options"), ("library", "cells", 1), ("cell", 0, "fixture"), ("spec", len(expected["spec"]) - 1, "name")]
    keys, values = read_paths(LIBRARY, paths)
    assert keys.split() == list(expected)
    assert values == [pick(expected, path) for path in paths]


def test_missing_file_fails():
    print("reading a file that is not there")
    ok, output = tcl(f"zi::toml::read_file {CASES / 'none.toml'}")
    assert not ok and "is missing" in output and "\n" not in output


@pytest.mark.parametrize("line", [
    "vdd 1.2",
    "[[corner]",
    "[corner",
    'name = "tt',
    "when = 1979-05-27",
    "vdd = 1.2.3",
    "vdd = 01",
    "level.low = 1",
    'doc = """',
    "levels = [1,",
    "params = {vcc = 3.3,}",
    "vdd = 1.2 1.3",
    "kind = \"twice\"",
    '"bad\\q" = 1',
])
def test_garbled_line_fails(tmp_path, line):
    print(f"reading the small case with the line {line!r} added")
    path = tmp_path / "garbled.toml"
    lines = SMALL.read_text().splitlines()
    lines.insert(5, line)
    path.write_text("\n".join(lines) + "\n")
    ok, output = tcl(f"zi::toml::read_file {path}")
    print(output)
    assert not ok and f"{path}:6:" in output and "\n" not in output


def test_table_defined_twice_fails(tmp_path):
    print("reading a file with [vars] after [[vars]]")
    path = tmp_path / "twice.toml"
    path.write_text("[[vars]]\na = 1\n[vars]\nb = 2\n")
    ok, output = tcl(f"zi::toml::read_file {path}")
    assert not ok and f"{path}:3: vars is defined twice" in output


# Corners
def toml_corners(path):
    """Corners as the sign-off file gives them, read with tomllib."""
    document = tomllib.loads(Path(path).read_text())
    corners = {}
    for table in document["corner"]:
        corners[table["name"]] = {"process": table["process"], "hbt": table.get("hbt", "typ"),
                                  "res": table.get("res", "typ"), "cap": table.get("cap", "typ"),
                                  "vdd": table["vdd"], "vcc": table["params"]["vcc"], "temp": table["temp"]}
    for key, text in document.get("vars", {}).items():
        if key.startswith("corner_"):
            facts = {"hbt": "typ", "res": "typ", "cap": "typ"}
            facts.update(word.split("=", 1) for word in text.split())
            corners[key[len("corner_"):]] = facts
    return corners


@pytest.mark.parametrize("path", [LIBRARY, SMALL])
def test_characteriser_corners_equal_the_toml(path):
    print(f"corners of the characteriser against {path.name}")
    ok, output = tcl("zi::char::corners", library=path)
    assert ok, output
    expected = toml_corners(path)
    ok, names = tcl(f"dict keys {{{output}}}")
    assert names.split() == list(expected)
    for name, facts in expected.items():
        for key, value in facts.items():
            ok, got = tcl(f"dict get {{{output}}} {name} {key}")
            print(name, key, got, value)
            if key in ("vdd", "vcc", "temp"):
                assert float(got) == pytest.approx(float(value), rel=1e-12)
            else:
                assert got == value


def test_fast_corner_models():
    print("model lines of the fast corner of [vars]")
    ok, output = tcl("zi::char::models ff", library=SMALL)
    assert ok, output
    for line in ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", ".temp -40", ".param vdd=1.32 vcc=3.465"):
        assert line in output


def test_missing_corner_fails():
    print("a corner that the sign-off file lacks")
    ok, output = tcl("zi::char::corner nokit")
    assert not ok and "unknown corner 'nokit'" in output and "tt, ss, ff" in output


def test_corner_without_vcc_fails():
    print("a corner without params.vcc")
    ok, output = tcl("zi::char::corners", library=CASES / "no_vcc.toml")
    assert not ok and "has no params.vcc" in output


@pytest.mark.parametrize("word", ["vdd=1.32x", "volt=1.32", "vdd=1.32 vdd=1.2", "temp", "hbt=fast"])
def test_garbled_corner_string_fails(tmp_path, word):
    print(f"corner_ff with {word!r}")
    path = tmp_path / "corner.toml"
    path.write_text(f'[vars]\ncorner_ff = "process=ff vcc=3.465 vdd=1.32 temp=-40 {word}"\n')
    ok, output = tcl("zi::char::corners", library=path)
    print(output)
    assert not ok and "corner" in output and "\n" not in output


def test_characterise_stops_on_missing_corner(tmp_path):
    print("characterise.tcl at corner nokit")
    result = subprocess.run(["tclsh", str(ROOT / "char" / "characterise.tcl"), "zi_cmp_ms", "nokit",
                             str(tmp_path / "none.spice"), str(tmp_path / "run")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0 and "unknown corner 'nokit'" in result.stderr


# Levels
def test_levels_of_the_cells():
    print("levels of both cells in the sign-off file")
    script = ("set lines {}\n"
              "foreach cell {zi_cmp_ms zi_cmp_ref} {\n"
              "    set levels [zi::char::levels $cell]\n"
              "    foreach pin {INP INN CKP CKN Q} {\n"
              "        lassign [zi::char::pin_levels $levels $pin tt] low high\n"
              "        lappend lines \"$cell $pin [zi::char::level_text $low] [zi::char::level_text $high]\"\n"
              "    }\n"
              "}\n"
              "join $lines \\n")
    ok, output = tcl(script)
    assert ok, output
    pins = {"INP": "{vcc-1.3} {vcc-1.2}", "INN": "{vcc-1.3} {vcc-1.2}", "CKP": "{vcc-0.85} {vcc-0.45}",
            "CKN": "{vcc-0.85} {vcc-0.45}", "Q": "{0.1*vdd} {0.9*vdd}"}
    assert output.splitlines() == [f"{cell} {pin} {levels}" for cell in ("zi_cmp_ms", "zi_cmp_ref")
                                   for pin, levels in pins.items()]


@pytest.mark.parametrize("text,volts", [
    ("vcc - 0.85", 2.45), ("vcc+0.1", 3.4), ("0.1 * vdd", 0.12), ("vdd*0.9", 1.08), ("vcc", 3.3), ("-0.5", -0.5),
])
def test_level_values(text, volts):
    print(f"level '{text}' at tt")
    ok, output = tcl(f"zi::char::level_value [zi::char::parse_level {{{text}}}] tt")
    assert ok, output
    assert float(output) == pytest.approx(volts, abs=1e-12)


@pytest.mark.parametrize("text", ["vcc -", "vcc - 0.85 V", "vee - 1", "0.1 * vdd + 1", "2 * 3", ""])
def test_level_that_does_not_parse_fails(text):
    print(f"level '{text}'")
    ok, output = tcl(f"zi::char::parse_level {{{text}}}")
    assert not ok and "does not parse" in output


def test_cell_with_unparsed_level_fails():
    print("levels of a cell whose CKP high level does not parse")
    ok, output = tcl("zi::char::levels zi_cmp_ms", library=CASES / "bad_level.toml")
    assert not ok and "level 'vcc -' of CKP does not parse" in output and "\n" not in output


def test_missing_cell_fails():
    print("levels of a cell that the sign-off file lacks")
    ok, output = tcl("zi::char::levels zi_cmp_none")
    assert not ok and "no [[cell]] zi_cmp_none" in output


@pytest.mark.parametrize("low,high,ok", [
    ("vcc - 0.45", "vcc - 0.85", False), ("vcc - 0.85", "vcc - 0.45", True),
    ("vcc - 0.45", "vcc - 0.45", False), ("vcc - 0.45", "vcc - 0.449", True),
])
def test_levels_must_rise(tmp_path, low, high, ok):
    print(f"CKP levels {low!r} then {high!r}")
    path = tmp_path / "order.toml"
    path.write_text(SMALL.read_text().replace('CKP = ["vcc - 0.85", "vcc - 0.45"]', f'CKP = ["{low}", "{high}"]'))
    passed, output = tcl("zi::char::pin_levels [zi::char::levels zi_cmp_ms] CKP tt", library=path)
    print(output)
    assert passed == ok
    if not ok:
        assert "not low then high" in output
