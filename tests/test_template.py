# Row cell template against the kit

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from test_generator_args import run_tclsh

SCRIPT = ROOT / "klayout" / "template.py"
TEMPLATE = ROOT / "tcl" / "zi" / "template.tcl"

spec = importlib.util.spec_from_file_location("template_check", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

NUMBERS = [name for name, count in check.VARIABLES.items() if count]


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def call(capsys, *arguments):
    """The check run in this process, for the many variants that differ only in the template."""
    code = check.main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    print(output)
    return subprocess.CompletedProcess(["template.py", *arguments], code, output, "")


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL")]


def file_value(name):
    found = re.search(rf"^\s*variable {name} (.*)$", TEMPLATE.read_text(), re.M)
    assert found, f"{name} is not in {TEMPLATE}"
    return found.group(1).strip("{}").split()


def variant(tmp_path, name, value=None):
    """The template with NAME set to VALUE, or without NAME when VALUE is None."""
    lines = []
    for line in TEMPLATE.read_text().splitlines():
        if re.match(rf"\s*variable {name} ", line):
            if value is None:
                continue
            line = f"    variable {name} {value}"
        lines.append(line)
    path = tmp_path / "template.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def kit():
    """Kit LEF texts and GDS, read once; tests change them in memory only."""
    return (check.read_text(check.KIT / "lef/sg13g2_stdcell.lef", "kit LEF"),
            check.read_text(check.KIT / "lef/sg13g2_tech.lef", "kit tech LEF"),
            check.KIT / "gds/sg13g2_stdcell.gds")


def test_template_matches_kit():
    print("tcl/zi/template.tcl against the kit's LEF and GDS")
    result = run()
    assert result.returncode == 0
    assert not failures(result)
    for name in check.VARIABLES:
        assert re.search(rf"^ok   {name}: ", result.stdout, re.M), name
    assert result.stdout.splitlines()[-1].startswith("template: PASS")


def test_package_loads_template():
    print("package zi in tclsh holds the template variables")
    code, output = run_tclsh('puts "<$zi::row_height $zi::site_width $zi::tap_vdd $zi::tap_policy>"')
    assert code == 0, output
    assert "<3.78 0.48 3.63 3.93 full_width>" in output


@pytest.mark.parametrize("name", NUMBERS)
def test_changed_number_fails(tmp_path, capsys, name):
    words = file_value(name)
    old = [float(word) for word in words]
    new = list(old)
    new[-1] += 0.001
    text = " ".join(f"{value:g}" for value in new)
    print(f"{name} moved by one grid step to {text} fails and names {name}")
    result = call(capsys, "--tcl", variant(tmp_path, name, "{" + text + "}" if len(new) > 1 else text))
    assert result.returncode == 1
    shown = " ".join(f"{value:g}" for value in old)
    assert failures(result) == [f"FAIL {name}: file {text}, kit {shown}"]
    assert result.stdout.splitlines()[-1] == "template: FAIL, 1 problem"


def test_changed_policy_fails(tmp_path, capsys):
    print("a tap policy other than full_width fails")
    result = call(capsys, "--tcl", variant(tmp_path, "tap_policy", "column"))
    assert result.returncode == 1
    assert failures(result) == ["FAIL tap_policy: file column, kit full_width"]


@pytest.mark.parametrize("name", list(check.VARIABLES))
def test_removed_variable_fails(tmp_path, capsys, name):
    print(f"a template without {name} fails and names it")
    result = call(capsys, "--tcl", variant(tmp_path, name))
    assert result.returncode == 1
    assert len(failures(result)) == 1
    assert failures(result)[0].startswith(f"FAIL {name}: file has no such variable, kit ")


@pytest.mark.parametrize("name, value", [
    ("row_height", "3.7.8"),
    ("nwell_top", "4.17um"),
    ("tap_cut", "abc"),
    ("pin_offset", "{}"),
    ("tap_vss", "{-0.15}"),
    ("tap_vdd", "{3.63 3.93 4.0}"),
    ("psd_overhang", "nan"),
])
def test_garbled_value_fails(tmp_path, capsys, name, value):
    print(f"{name} set to {value} fails and names {name}")
    result = call(capsys, "--tcl", variant(tmp_path, name, value))
    assert result.returncode == 1
    assert len(failures(result)) == 1
    assert failures(result)[0].startswith(f"FAIL {name}: file value ")


@pytest.mark.parametrize("line, message", [
    ("    variable psd_overhang {0.07", "does not load in tclsh"),
    ("box 0 0 1 1", "does not load in tclsh: invalid command name \"box\""),
], ids=["open_brace", "magic_command"])
def test_unloadable_template_fails(tmp_path, capsys, line, message):
    print(f"a template with the line '{line}' fails, since plain tclsh cannot load it")
    path = tmp_path / "template.tcl"
    path.write_text(TEMPLATE.read_text() + line + "\n")
    result = call(capsys, "--tcl", path)
    assert result.returncode == 1
    assert message in failures(result)[0]


def test_missing_template_fails(tmp_path, capsys):
    print("a template path that does not exist fails")
    result = call(capsys, "--tcl", tmp_path / "nokit.tcl")
    assert result.returncode == 1
    assert failures(result) == [f"FAIL tcl: {tmp_path / 'nokit.tcl'} does not exist"]


@pytest.mark.parametrize("option, name", [
    ("--lef", "sg13g2_stdcell.lef"),
    ("--tech-lef", "sg13g2_tech.lef"),
    ("--gds", "sg13g2_stdcell.gds"),
])
def test_missing_kit_file_fails(tmp_path, option, name):
    path = tmp_path / "nokit" / name
    print(f"{option} {path}, which does not exist, fails")
    result = run(option, path)
    assert result.returncode == 1
    assert len(failures(result)) == 1
    assert failures(result)[0].startswith("FAIL kit: ") and str(path) in failures(result)[0]


@pytest.mark.parametrize("absent", check.CELLS)
def test_gds_without_cell_fails(tmp_path, capsys, absent):
    print(f"a GDS with empty cells of the other names and no {absent} fails and names it")
    layout = db.Layout()
    for name in check.CELLS:
        if name != absent:
            layout.create_cell(name)
    path = tmp_path / "nokit.gds"
    layout.write(str(path))
    result = call(capsys, "--gds", path)
    assert result.returncode == 1
    assert failures(result) == [f"FAIL kit: kit GDS has no cell {absent}"]


def test_unreadable_gds_fails(tmp_path, capsys):
    print("a GDS of random bytes fails")
    path = tmp_path / "nokit.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = call(capsys, "--gds", path)
    assert result.returncode == 1
    assert failures(result)[0].startswith("FAIL kit: ") and "cannot be read" in failures(result)[0]


# Kit drift, applied to the kit as read into memory

def change_box(layout, cell, layer, old, new):
    """Replace the box OLD (um) of LAYER in CELL by NEW."""
    index = layout.find_layer(*check.LAYERS[layer])
    shapes = layout.cell(cell).shapes(index)
    hits = [shape for shape in shapes.each() if shape.is_box() and shape.dbox == db.DBox(*old)]
    assert hits, f"{cell} {layer} has no box {old}"
    for shape in hits:
        shape.dbox = db.DBox(*new)


def test_kit_as_read_passes(kit):
    print("the kit as read in memory gives the template's values")
    lef_text, tech_text, gds = kit
    values = check.derive(lef_text, tech_text, check.read_gds(gds))
    assert check.compare(check.read_template(TEMPLATE)[0], values) == []


def test_track_drift_fails(kit):
    print("a tech LEF with a Metal2 pitch of 0.56 fails pin_pitch")
    lef_text, tech_text, gds = kit
    changed = re.sub(r"(LAYER Metal2\s.*?PITCH\s+)0\.48", r"\g<1>0.56", tech_text, count=1, flags=re.S)
    assert changed != tech_text
    values = check.derive(lef_text, changed, check.read_gds(gds))
    assert check.compare(check.read_template(TEMPLATE)[0], values) == ["FAIL pin_pitch: file 0.48, kit 0.56"]


def test_rail_drift_fails(kit):
    print("a decap_4 LEF VDD rail of 0.46 fails, since the other cells keep 0.44")
    lef_text, tech_text, gds = kit
    macro = re.search(r"^MACRO sg13g2_decap_4$.*?^END sg13g2_decap_4$", lef_text, re.M | re.S).group(0)
    changed = lef_text.replace(macro, macro.replace("RECT 0 3.56 1.92 4 ;", "RECT 0 3.55 1.92 4.01 ;"))
    assert changed != lef_text
    with pytest.raises(check.KitError, match="rail width differs"):
        check.derive(changed, tech_text, check.read_gds(gds))


def test_nwell_drift_fails(kit):
    print("an sg13g2_fill_1 NWell that starts at 1.7 fails, since sg13g2_inv_1 starts at 1.75")
    lef_text, tech_text, gds = kit
    layout = check.read_gds(gds)
    change_box(layout, "sg13g2_fill_1", "NWell", (-0.24, 1.75, 0.72, 4.17), (-0.24, 1.7, 0.72, 4.17))
    with pytest.raises(check.KitError, match=r"NWell \(bottom, top, overhang\) differs"):
        check.derive(lef_text, tech_text, layout)


def test_psd_drift_fails(kit):
    print("an sg13g2_inv_1 pSD strip that runs 0.1 past its right edge fails")
    lef_text, tech_text, gds = kit
    layout = check.read_gds(gds)
    change_box(layout, "sg13g2_inv_1", "pSD", (-0.07, 1.76, 1.51, 3.6), (-0.07, 1.76, 1.54, 3.6))
    with pytest.raises(check.KitError, match="sg13g2_inv_1 pSD overhang differs"):
        check.derive(lef_text, tech_text, layout)


def test_tap_cut_drift_fails(kit):
    print("an sg13g2_decap_4 tap cut moved by 0.01 fails")
    lef_text, tech_text, gds = kit
    layout = check.read_gds(gds)
    change_box(layout, "sg13g2_decap_4", "Cont", (0.64, -0.08, 0.8, 0.08), (0.65, -0.08, 0.81, 0.08))
    with pytest.raises(check.KitError, match="not evenly spaced"):
        check.derive(lef_text, tech_text, layout)


def test_tap_drift_fails(kit):
    print("an sg13g2_fill_1 VDD tap that stops short of the right edge fails")
    lef_text, tech_text, gds = kit
    layout = check.read_gds(gds)
    change_box(layout, "sg13g2_fill_1", "Activ", (0, 3.63, 0.48, 3.93), (0, 3.63, 0.4, 3.93))
    with pytest.raises(check.KitError, match="sg13g2_fill_1 has 0 Activ rectangles across the cell over y = 3.78"):
        check.derive(lef_text, tech_text, layout)
