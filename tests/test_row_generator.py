# Row cell generators: arguments, builds and the committed row views

import re

import pytest

from conftest import ROOT
from test_generator_args import built_in_magic, run_tclsh, tclsh_results

# Each call of an intent command, and the flag its error must name, or None where it returns
CALLS = [
    ("zi::decap_intent 16", None),
    ("zi::decap_intent -sites 32", None),
    ("zi::decap_intent -sites 15", "-sites"),
    ("zi::decap_intent -sites 33", "-sites"),
    ("zi::decap_intent -sites 24", "-sites"),
    ("zi::decap_intent -sites 16.5", "-sites"),
    ("zi::decap_intent -sites 16 -sites 32", "-sites"),
    ("zi::decap_intent -width 16", "-width"),
    ("zi::tapcol_intent 4", None),
    ("zi::tapcol_intent -rows 2 -sites 4", None),
    ("zi::tapcol_intent -rows 8 -sites 16", None),
    ("zi::tapcol_intent -rows 1", "-rows"),
    ("zi::tapcol_intent -rows 3", "-rows"),
    ("zi::tapcol_intent -rows 9", "-rows"),
    ("zi::tapcol_intent -sites 3", "-sites"),
    ("zi::tapcol_intent -sites 17", "-sites"),
    ("zi::tapcol_intent -rows", "-rows"),
]

# Range ends that are built in Magic
BUILT = ["zi::decap 32", "zi::tapcol -rows 2 -sites 4", "zi::tapcol -rows 8 -sites 16"]


@pytest.mark.parametrize("call,flag", CALLS)
def test_intent_arguments(call, flag):
    error, = tclsh_results([call])
    print(f"{call}: {error or 'returns'}")
    if flag is None:
        assert error is None, error
    else:
        command = call.split()[0]
        assert error is not None and error.startswith(f"{command}: ") and flag in error, error


def test_decap_fills_the_row():
    print("the gate fingers of zi_decap_16 and zi_decap_32 fill the row between the diffusion ends")
    code, output = run_tclsh(
        "foreach sites {16 32} {\n"
        "    set intent [zi::decap_intent $sites]\n"
        '    puts "W$sites [dict get $intent values length] [dict get $intent values fingers]"\n'
        "}\n")
    assert code == 0, output
    for sites in (16, 32):
        length, fingers = output.split(f"W{sites} ", 1)[1].split("\n", 1)[0].split()
        drawn = 2 * 0.31 + 2 * 0.34 + (int(fingers) - 1) * 0.38 + int(fingers) * float(length)
        print(f"  {sites} sites: {fingers} fingers of {length} um, diffusion ends {drawn:.2f} of {sites * 0.48:.2f} um")
        assert sites * 0.48 - 0.01 * int(fingers) - 1e-9 <= drawn <= sites * 0.48 + 1e-9


def test_range_ends_build(tmp_path):
    print(f"building {len(BUILT)} row cells at their range ends in one Magic run")
    failed = built_in_magic(BUILT, tmp_path)
    assert not failed, failed


def test_decap_lef_is_a_row_cell():
    print("zi_decap_16's LEF is a CoreSite spacer with its rails as pins")
    text = (ROOT / "views/lef/zi_decap_16.lef").read_text()
    assert "CLASS CORE SPACER ;" in text and "SITE CoreSite ;" in text and "SYMMETRY X Y ;" in text
    assert re.search(r"SIZE 7\.680 BY 3\.780 ;", text)
    assert "RECT 0.000 3.560 7.680 4.000 ;" in text and "RECT 0.000 -0.220 7.680 0.220 ;" in text


def test_tapcol_vss_pieces_stop_short_of_the_rows():
    print("zi_tapcol_4: three VSS pieces with a Metal1 gap to the sides, two VDD rails across")
    text = (ROOT / "views/lef/zi_tapcol_4.lef").read_text()
    assert "CLASS BLOCK ;" in text
    width = float(re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).group(1))
    vss = re.findall(r"RECT ([\d.]+) (-?[\d.]+) ([\d.]+) (-?[\d.]+) ;", text.split("PIN VSS", 1)[1].split("END VSS")[0])
    vdd = re.findall(r"RECT ([\d.]+) (-?[\d.]+) ([\d.]+) (-?[\d.]+) ;", text.split("PIN VDD", 1)[1].split("END VDD")[0])
    print(f"  VSS {vss}\n  VDD {vdd}")
    assert len(vss) == 3 and len(vdd) == 2
    assert all(float(x1) >= 0.18 and width - float(x2) >= 0.18 for x1, _, x2, _ in vss)
    assert all(float(x1) == 0 and float(x2) == width for x1, _, x2, _ in vdd)
