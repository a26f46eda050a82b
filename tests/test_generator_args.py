# Generator argument errors

import pytest

from conftest import run_magic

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
]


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
    assert argument in caught
    cells = output.split("CELLS<", 1)[1].split(">", 1)[0].split()
    assert not [cell for cell in cells if cell.startswith("zi_")]
    assert not views.exists()
    assert not list(tmp_path.glob("*.mag"))


def test_views_of_unknown_cell_fails(tmp_path):
    views = tmp_path / "views"
    output = run_magic('if {[catch {zi::views zi_nocell} message]} { puts "CAUGHT<$message>" }',
                       tmp_path, {"ZI_VIEWS": str(views)})
    assert "CAUGHT<" in output and "zi_nocell" in output
    assert not views.exists()
