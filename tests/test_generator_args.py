# Generator arguments, failed builds and the package loader

import hashlib
import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

from conftest import MAGICRC, PDK_ROOT, ROOT, run_magic

# Calls of the comparator generator that must stop with one line naming an argument
CASES = [
    ("zi::cmp -ibias abc", "-ibias"),
    ("zi::cmp -ikeep -5u", "-ikeep"),
    ("zi::cmp -ibias", "-ibias"),
    ("zi::cmp -ikeep", "-ikeep"),
    ("zi::cmp -ibias 0", "-ibias"),
    ("zi::cmp -ibias 1.0m -rl 350x", "-rl"),
    ("zi::cmp -colour red", "-colour"),
    ("zi::cmp 1.0m", "1.0m"),
    ("zi::cmp -ikeep 100u -bypass 50f", "-bypass"),
    ("zi::cmp -ikeep 100u -ikeep 0", "-ikeep"),
    ("zi::cmp -ibias 1k", "-ibias"),
    ("zi::cmp -ikeep 1m", "-ikeep"),
    ("zi::cmp -rl 1", "-rl"),
    ("zi::cmp -rl 1meg", "-rl"),
    ("zi::cmp -shift 10", "-shift"),
    ("zi::cmp -ikeep 1n", "-ikeep"),
    ("zi::cmp -ikeep 1e-30", "-ikeep"),
    ("zi::cmp -ibias 1.0m", "-rls"),
    ("zi::cmp -ntail 3", "-ntail"),
    ("zi::cmp -ntail 5", "-ntail"),
    ("zi::cmp -nin 2", "-nin"),
    ("zi::cmp -shift 0", "-shift"),
    ("zi::cmp -shift 0.099", "-shift"),
    ("zi::cmp -ifollow 0.2m", "-ifollow"),
    ("zi::cmp -iout 0.2m", "-iout"),
    ("zi::cmp -shift 0.6 -ifollow 0.4m", "-shift"),
]

# Ends of each range of zi::cmp_intent: flag, low, high, a value just past each
# end, and other arguments that keep the checks across arguments inside
ENDS = [
    ("-ibias", "0.5m", "4m", "0.4995m", "4.004m", "-rl 800 -rls 800", "-rl 100 -rls 100"),
    ("-ikeep", "10u", "200u", "9.99u", "200.2u", "", ""),
    ("-rl", "50", "1000", "49.95", "1001", "-ibias 4m -rls 100", "-ibias 0.5m -rls 800"),
    ("-rls", "50", "1000", "49.95", "1001", "-ibias 4m -rl 100", "-ibias 0.5m -rl 800"),
    ("-nin", "1", "10", "0", "11", "", ""),
    ("-ntail", "1", "10", "0", "11", "-ibias 0.5m -rl 800 -rls 800", ""),
    ("-ifollow", "0.1m", "1.2m", "0.0999m", "1.2012m", "", ""),
    ("-iout", "0.1m", "1.2m", "0.0999m", "1.2012m", "", ""),
    ("-shift", "0", "0.6", "-0.001", "0.6006", "", ""),
    ("-bypass", "0", "200f", "-1f", "200.2f", "", ""),
    ("-ishift", "100u", "600u", "99.9u", "600.6u", "", ""),
]

# Checks across arguments: the swing ibias x RL in 0.2..0.5 V, at most 1 mA per tail Nx
ACROSS = [
    ("-ibias 1m -rl 200 -rls 200", None),
    ("-ibias 1m -rl 199.8 -rls 200", "-rl"),
    ("-ibias 1m -rl 200 -rls 199.8", "-rls"),
    ("-ibias 1m -rl 500 -rls 500", None),
    ("-ibias 1m -rl 500.5 -rls 500", "-rl"),
    ("-ibias 1m -rl 500 -rls 500.5", "-rls"),
    ("-ibias 2m -ntail 2", None),
    ("-ibias 2.002m -ntail 2 -rl 200 -rls 200", "-ntail"),
]

# Ends of the ranges that the drawn core narrows, each inside and built
BUILT_ENDS = [
    "-ibias 0.5m -rl 800 -rls 800",
    "-ibias 4m -rl 100 -rls 100",
    "-ikeep 10u",
    "-ikeep 200u",
    "-ibias 4m -rl 50 -rls 100",
    "-ibias 0.5m -rl 1000 -rls 1000",
    "-ibias 4m -rl 100 -rls 50",
    "-ifollow 0.25m",
    "-ifollow 1.2m",
    "-iout 0.25m",
    "-iout 1.2m",
    "-shift 0.1",
    "-shift 0.6",
    "-ishift 100u",
    "-ishift 600u",
]


def run_tclsh(script, timeout=60):
    """Run a script in tclsh from a file, since tclsh goes on after an error in a script on stdin."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"lappend auto_path {ROOT / 'tcl'}\npackage require zi\n{script}\n")
        result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def call_results(calls, runner):
    """Error line of each Tcl call, or None where it returns, from one run of RUNNER."""
    lines = [f'if {{[catch {{{call}}} message]}} {{ puts "R{index}<$message>" }} else {{ puts "R{index}<>" }}'
             for index, call in enumerate(calls)]
    output = runner("\n".join(lines))
    results = []
    for index in range(len(calls)):
        if f"R{index}<" not in output:
            raise AssertionError(f"no result of {calls[index]}: {output[-2000:]}")
        text = output.split(f"R{index}<", 1)[1].split(">\n", 1)[0]
        assert "\n" not in text, text
        results.append(text or None)
    return results


def tclsh_results(calls):
    """Results of CALLS in one tclsh run, which must end without an error."""
    def runner(script):
        code, output = run_tclsh(script)
        assert code == 0, output
        return output
    return call_results(calls, runner)


def intent_errors(calls):
    """Error line of each zi::cmp_intent call, or None where it returns."""
    return tclsh_results([f"zi::cmp_intent {call}" for call in calls])


def built_in_magic(calls, folder):
    """Calls of CALLS that fail in one Magic run, each with its error, printing every result."""
    results = call_results(calls, lambda script: run_magic(script, folder))
    for call, text in zip(calls, results):
        print(f"  {call}: {text or 'built'}")
    return [f"{call}: {text}" for call, text in zip(calls, results) if text]


def digest(folder):
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.mark.parametrize("call,argument", CASES)
def test_bad_argument_stops_call(tmp_path, call, argument):
    print(f"calling {call}")
    views = tmp_path / "views"
    script = f"""
if {{[catch {{{call}}} message]}} {{
    puts "CAUGHT<$message>"
}} else {{
    puts "NO ERROR"
}}
puts "CELLS<[lsort [cellname list allcells]]>"
"""
    output = run_magic(script, tmp_path, {"ZI_VIEWS": str(views)})
    assert "NO ERROR" not in output, output
    caught = output.split("CAUGHT<", 1)[1].split(">\n", 1)[0]
    assert "\n" not in caught
    assert caught.startswith("zi::cmp: "), caught
    assert argument in caught
    cells = output.split("CELLS<", 1)[1].split(">", 1)[0].split()
    assert not [cell for cell in cells if cell.startswith("zi_")]
    assert not views.exists()
    assert not list(tmp_path.glob("*.mag"))


def test_range_ends():
    print("each range of zi::cmp_intent at its ends and just past them")
    calls, expected = [], []
    for flag, low, high, below, above, low_with, high_with in ENDS:
        calls += [f"{flag} {low} {low_with}", f"{flag} {high} {high_with}",
                  f"{flag} {below} {low_with}", f"{flag} {above} {high_with}"]
        expected += [None, None, flag, flag]
    for call, flag in ACROSS:
        calls.append(call)
        expected.append(flag)
    for call, flag, error in zip(calls, expected, intent_errors(calls)):
        print(f"  zi::cmp_intent {call}: {error or 'returns'}")
        if flag is None:
            assert error is None, f"{call}: {error}"
        else:
            assert error is not None, f"{call} returned"
            assert error.startswith("zi::cmp_intent: ") and flag in error, error


def test_zero_keep_alive_builds_reference():
    print("-ikeep 0 gives zi_cmp_ref without IBK")
    code, output = run_tclsh('set intent [zi::cmp_intent -ikeep 0]\n'
                             'puts "<[dict get $intent cell]|[dict get $intent currents]>"')
    assert code == 0, output
    assert "<zi_cmp_ref|IBT 100e-6>" in output


def test_huge_resistor_returns():
    print("zi::cmp_intent -ikeep 1e-30 returns an error at once")
    code, output = run_tclsh("catch {zi::cmp_intent -ikeep 1e-30} message\nputs $message", timeout=10)
    assert code == 0 and "-ikeep" in output


def test_rppd_string_is_bounded():
    print("a resistor of more than 20 segments stops")
    code, output = run_tclsh("catch {zi::rppd RX g m a b 1e9 0.5} message\nputs <$message>")
    assert code == 0 and "<zi::rppd: RX" in output and "20 segments" in output, output


def test_range_ends_build(tmp_path):
    print(f"building zi::cmp at {len(BUILT_ENDS)} range ends in one Magic run")
    failed = built_in_magic([f"zi::cmp {call}" for call in BUILT_ENDS], tmp_path)
    assert not failed, failed


def test_failed_build_keeps_earlier_cell_and_views(tmp_path):
    print("a build that fails in drawing leaves the earlier zi_cmp_ms and its views")
    views = tmp_path / "views"
    script = f"""
zi::cmp -ibias 2.0m -ikeep 100u
zi::views zi_cmp_ms
puts "FIRST<[file size {views}/mag/zi_cmp_ms.mag]>"

# fail after the core is drawn, as a routing failure would
rename zi::ring_ties zi::ring_ties_kept
proc zi::ring_ties {{}} {{ error "stand-in routing failure" }}
if {{[catch {{zi::cmp -ikeep 50u}} message]}} {{ puts "CAUGHT<$message>" }}
rename zi::ring_ties {{}}
rename zi::ring_ties_kept zi::ring_ties
puts "CELLS<[lsort [cellname list allcells]]>"
file rename {views} {views}_first
zi::views zi_cmp_ms

# the keep-alive current of the spec's middle point builds
puts "MIDDLE<[zi::cmp -ikeep 50u]>"
"""
    output = run_magic(script, tmp_path, {"ZI_VIEWS": str(views)})
    assert "CAUGHT<stand-in routing failure>" in output, output
    cells = output.split("CELLS<", 1)[1].split(">", 1)[0].split()
    assert "zi_cmp_ms" in cells and not [cell for cell in cells if "building" in cell], cells
    first = tmp_path / "views_first"
    assert digest(first) == digest(views)
    assert int(output.split("FIRST<", 1)[1].split(">", 1)[0]) > 50000
    assert "MIDDLE<zi_cmp_ms>" in output, output


def test_views_of_unknown_cell_fails(tmp_path):
    views = tmp_path / "views"
    output = run_magic('if {[catch {zi::views zi_nocell} message]} { puts "CAUGHT<$message>" }',
                       tmp_path, {"ZI_VIEWS": str(views)})
    assert "CAUGHT<" in output and "zi_nocell" in output
    assert not views.exists()


def test_verilog_without_liberty_writes_nothing(tmp_path):
    print("the Verilog writer stops on a missing Liberty and writes no view")
    result = subprocess.run(["tclsh", str(ROOT / "scripts/write_verilog.tcl"), str(tmp_path / "none.lib"),
                             str(tmp_path / "verilog"), "zi_cmp_ms", "zi_cmp_ref"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "none.lib is missing" in result.stderr
    assert not (tmp_path / "verilog").exists()


def test_verilog_takes_delay_of_given_liberty(tmp_path):
    print("the Verilog delay comes from the Liberty given, here a stand-in with 0.123 and 0.456 ns")
    liberty = tmp_path / "zi_rowguard_tt.lib"
    table = 'values ("9, 9, 9", "9, {0}, 9", "9, 9, 9");'
    liberty.write_text("library (x) {\n cell (zi_cmp_ms) {\n  pin (Q) {\n   timing () {\n"
                       f"    cell_rise (t) {{ {table.format('0.123')} }}\n"
                       f"    cell_fall (t) {{ {table.format('0.456')} }}\n"
                       "   }\n  }\n }\n}\n")
    result = subprocess.run(["tclsh", str(ROOT / "scripts/write_verilog.tcl"), str(liberty),
                             str(tmp_path / "verilog"), "zi_cmp_ms"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "verilog/zi_cmp_ms.v").read_text()
    assert "(negedge CKP => (Q +: INP)) = (0.123, 0.456);" in text


def test_gds_problems_of_another_kind():
    print("only the pSD note of the GDS write passes")
    known = 'feedback add "CIF error in cell zi_x, layer PSD: parent and child disagree on CIF" pale'
    other = 'feedback add "CIF error in cell zi_x, layer NW: parent and child disagree on CIF" pale'
    script = (f'puts "A<[zi::gds_problems zi_x 2 {{{known}\n{known}}}]>"\n'
              f'puts "B<[zi::gds_problems zi_x 2 {{{known}\n{other}}}]>"\n'
              f'puts "C<[zi::gds_problems zi_x 3 {{{known}\n{known}}}]>"\n'
              f'puts "D<[zi::gds_problems zi_y 1 {{{known}}}]>"\n')
    code, output = run_tclsh(script)
    assert code == 0, output
    assert "A<>" in output
    assert "B<{CIF error in cell zi_x, layer NW" in output
    assert "C<{3 problems counted, 2 read" in output
    assert "D<{CIF error in cell zi_x, layer PSD" in output


def test_loader_stops_on_missing_file(tmp_path):
    print("package zi stops when one of its files is missing")
    shutil.copytree(ROOT / "tcl", tmp_path / "tcl")
    (tmp_path / "tcl/zi/mirror.tcl").unlink()
    script = tmp_path / "load.tcl"
    script.write_text(f"lappend auto_path {tmp_path / 'tcl'}\npackage require zi\nputs loaded\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "mirror.tcl is missing" in result.stderr
    assert "loaded" not in result.stdout


def test_build_script_exits_non_zero(tmp_path):
    print("scripts/build_cells.tcl exits non-zero when a build fails, here without the npn13G2 cells")
    shutil.copytree(ROOT / "tcl", tmp_path / "tcl")
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    views = tmp_path / "views"
    (tmp_path / "build/mag").mkdir(parents=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                             str(tmp_path / "scripts/build_cells.tcl")],
                            cwd=tmp_path / "build/mag", stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, PDK_ROOT=PDK_ROOT, ZI_VIEWS=str(views)))
    assert result.returncode == 1, result.stdout[-2000:]
    assert "npn13g2_nx1.gds is missing" in result.stderr
    assert not views.exists()


def test_library_cells_match_signoff():
    print("the build calls make exactly the cells that sign-off lists")
    code, output = run_tclsh('puts "<[dict keys [zi::library_calls]]>"')
    assert code == 0, output
    built = output.split("<", 1)[1].split(">", 1)[0].split()
    with open(ROOT / "signoff/zi_lib.toml", "rb") as file:
        config = tomllib.load(file)
    assert built == config["library"]["cells"]


def intent_field(cell, key):
    code, output = run_tclsh(f'puts "<[dict get [zi::library_intent {cell}] {key}]>"')
    assert code == 0, output
    return output.split("<", 1)[1].split(">", 1)[0].split()


def test_signoff_fixture_matches_intent():
    print("the bias fixture of each cell in sign-off feeds the intent's currents")
    with open(ROOT / "signoff/zi_lib.toml", "rb") as file:
        config = tomllib.load(file)
    fed = [cell for cell in config["cell"] if "IBT" in cell.get("bias", {})]
    assert {cell["name"] for cell in fed} == {"zi_cmp_ms", "zi_cmp_ref"}
    for cell in fed:
        words = intent_field(cell["name"], "currents")
        currents = {pin: float(value) for pin, value in zip(words[::2], words[1::2])}

        # each line is a current source from VCC or a library cell with its ports on nets of their names
        fixture = {}
        for line in cell["fixture"].splitlines():
            words = line.split()
            if words[0][0].lower() == "i":
                name, plus, pin, value = words
                assert plus == "VCC"
                fixture[pin] = float(value.replace("u", "e-6"))
                continue
            feeder = words[-1]
            assert feeder in config["library"]["cells"]
            assert words[1:-1] == intent_field(feeder, "ports")
            delivered = intent_field(feeder, "currents")
            fixture.update({pin: float(value) for pin, value in zip(delivered[::2], delivered[1::2])})
        print(f"  {cell['name']}: {fixture} against {currents}")
        assert fixture.keys() == currents.keys()
        for pin in currents:
            assert fixture[pin] == pytest.approx(currents[pin], rel=1e-9)
