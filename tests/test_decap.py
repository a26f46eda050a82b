# Decap bench

import cmath
import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import bias  # noqa: E402
import decap  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
SCHEMATIC = ROOT / "tests" / "cases" / "decap" / "zi_decap_16.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sg13g2_decap_8.spice"
OUR_SIZE = "zi_decap_16=7.68x3.78"

# Hand numbers: Cox = eps0 epsroxo / toxo of the tt cards in sg13g2_moslv_parm.lib, times the
# drawn gate areas of the schematic and of the kit's CDL (two sg13g2_decap_8)
VACUUM = 8.8541878128e-12
COX_N = VACUUM * 3.9 / 2.2404e-9
COX_P = VACUUM * 3.9 / 1.9704e-9
HAND_OURS = 1.4e-6 * 3e-6 * COX_N + 2.4e-6 * 3e-6 * COX_P
HAND_KIT = 2 * (0.84e-6 * 1e-6 * COX_N + 2e-6 * 1e-6 * COX_P)
AREA_OURS = 7.68 * 3.78
AREA_KIT = 2 * 3.36 * 3.78

# Simulated C over w l Cox in inversion, both cells alike, which catches a factor of 2
HAND_WINDOW = (0.6, 0.9)

BASES = ("c_100m_ff", "c_1g_ff", "r_100m_ohm", "r_1g_ohm", "leak_na", "area_um2", "c_per_um2",
         "hand_c_ff", "hand_ratio")
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


@pytest.fixture(autouse=True)
def no_signoff_settings(monkeypatch):
    for name in SETTINGS:
        monkeypatch.delenv(name, raising=False)


@pytest.fixture(scope="module")
def kit_netlist():
    """The kit's sg13g2_decap_8 as signoff extracts it."""
    print("signoff extract sg13g2_decap_8")
    result = subprocess.run(["signoff", "extract", "signoff/zi_lib.toml", "sg13g2_decap_8"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert EXTRACTED.is_file()
    return EXTRACTED


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def bench(argv):
    """Exit code, figures and error output of the bench, run in this process."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = decap.main([str(word) for word in argv])
    found = figures(output.getvalue())
    lines = errors.getvalue().strip().splitlines()
    print(f"exit {code}: {lines[-1] if lines else 'no messages'}")
    return code, found, errors.getvalue()


def tt_run(folder, netlists, extra=()):
    argv = ["--dir", folder, "--corner", "tt", "--size", OUR_SIZE, *extra]
    for path in netlists:
        argv += ["--netlist", path]
    return bench(argv)


@pytest.fixture(scope="module")
def tt_figures(kit_netlist, tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        for name in SETTINGS:
            patch.delenv(name, raising=False)
        code, found, _ = tt_run(tmp_path_factory.mktemp("tt"), [SCHEMATIC, kit_netlist])
    assert code == 0
    return found


# Real runs
def test_real_bench_at_tt_against_hand_numbers(tt_figures):
    found = tt_figures
    for name, value in found.items():
        print(f"  {name} = {value}")
    assert found["area_um2"] == pytest.approx(AREA_OURS, abs=1e-4)
    assert found["kit_area_um2"] == pytest.approx(AREA_KIT, abs=1e-4)
    assert found["hand_c_ff"] == pytest.approx(HAND_OURS * 1e15, rel=1e-4)
    assert found["kit_hand_c_ff"] == pytest.approx(HAND_KIT * 1e15, rel=1e-4)

    # the inversion loss of C is alike in both cells, so the density ratio follows the hand ratio
    hand_ratio = (HAND_OURS / AREA_OURS) / (HAND_KIT / AREA_KIT)
    print(f"hand: {HAND_OURS * 1e15:.3f} fF and {HAND_KIT * 1e15:.3f} fF, density ratio {hand_ratio:.4f}")
    assert found["ratio_to_kit"] == pytest.approx(hand_ratio, rel=0.03)
    assert found["hand_ratio"] == pytest.approx(found["kit_hand_ratio"], rel=0.03)
    for prefix in ("", "kit_"):
        assert HAND_WINDOW[0] < found[f"{prefix}hand_ratio"] < HAND_WINDOW[1]
        assert found[f"{prefix}c_1g_ff"] == pytest.approx(found[f"{prefix}c_100m_ff"], rel=0.02)
        assert found[f"{prefix}c_per_um2"] == pytest.approx(
            found[f"{prefix}c_100m_ff"] / found[f"{prefix}area_um2"], rel=1e-3)
        assert found[f"{prefix}leak_na"] > 0
        assert found[f"{prefix}r_100m_ohm"] > 0 and found[f"{prefix}r_1g_ohm"] > 0


def test_netlists_in_either_order_give_the_same_figures(tt_figures, kit_netlist, tmp_path):
    code, found, _ = tt_run(tmp_path, [kit_netlist, SCHEMATIC])
    print(f"kit netlist first: ratio_to_kit {found.get('ratio_to_kit')}")
    assert code == 0
    assert found == tt_figures


def test_swapped_cells_swap_the_figures(tt_figures, kit_netlist, tmp_path):
    swap = ["--cell", "sg13g2_decap_8", "--cell-copies", "2", "--kit", "zi_decap_16", "--kit-copies", "1"]
    code, found, _ = tt_run(tmp_path, [SCHEMATIC, kit_netlist], swap)
    print(f"swapped: ratio_to_kit {found.get('ratio_to_kit')} against {tt_figures['ratio_to_kit']}")
    assert code == 0
    for base in BASES:
        assert found[base] == tt_figures[f"kit_{base}"]
        assert found[f"kit_{base}"] == tt_figures[base]
    assert found["ratio_to_kit"] == pytest.approx(1 / tt_figures["ratio_to_kit"], abs=2e-4)


@pytest.mark.parametrize("ratio", [0.999, 1.001])
def test_ratio_just_past_the_limit(tmp_path, ratio):
    # two equal cells, so that C per um2 goes as the inverse of the area given to each
    text = SCHEMATIC.read_text()
    path = tmp_path / "pair.spice"
    path.write_text(text.replace("zi_decap_16", "decap_a") + text.replace("zi_decap_16", "decap_b"))
    sizes = ["--size", "decap_a=7.68x3.78", "--size", f"decap_b=7.68x{3.78 * ratio:.5f}"]
    code, found, _ = bench(["--netlist", path, "--dir", tmp_path, "--corner", "tt", "--cell", "decap_a",
                            "--kit", "decap_b", "--kit-copies", "1", *sizes])
    print(f"area ratio {ratio}: ratio_to_kit {found.get('ratio_to_kit')}")
    assert code == 0
    assert found["ratio_to_kit"] == ratio
    assert (found["ratio_to_kit"] >= 1) == (ratio > 1)


# Failures
def test_missing_netlist_fails(kit_netlist, tmp_path):
    code, found, errors = tt_run(tmp_path, [tmp_path / "none.spice", kit_netlist])
    assert code == 1 and found == {}
    assert "no such netlist" in errors


def test_no_netlist_at_all_fails(tmp_path):
    code, found, errors = bench(["--dir", tmp_path, "--corner", "tt", "--size", OUR_SIZE])
    assert code == 1 and found == {}
    assert "SIGNOFF_NETLIST" in errors


@pytest.mark.parametrize("missing", ["zi_decap_16", "sg13g2_decap_8"])
def test_netlist_without_the_cell_fails(kit_netlist, tmp_path, missing):
    netlist = kit_netlist if missing == "zi_decap_16" else SCHEMATIC
    code, found, errors = tt_run(tmp_path, [netlist])
    assert code == 1 and found == {}
    assert f"no subcircuit {missing}" in errors


def test_cell_with_other_ports_fails(kit_netlist, tmp_path):
    path = tmp_path / "ports.spice"
    path.write_text(SCHEMATIC.read_text().replace("zi_decap_16 VDD VSS", "zi_decap_16 VDD VSS SUB", 1))
    code, found, errors = tt_run(tmp_path, [path, kit_netlist])
    assert code == 1 and found == {}
    assert "not VDD VSS" in errors


def test_device_unknown_to_the_hand_calculation_fails(kit_netlist, tmp_path):
    path = tmp_path / "resistor.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends", "XR VDD VSS VSS rppd w=1u l=4u\n.ends", 1))
    code, found, errors = tt_run(tmp_path, [path, kit_netlist])
    assert code == 1 and found == {}
    assert "rppd" in errors


def test_rf_device_fails_the_hand_calculation(kit_netlist, tmp_path):
    path = tmp_path / "rf.spice"
    path.write_text(SCHEMATIC.read_text().replace("ng=2 m=1", "ng=2 m=1 rfmode=1"))
    code, found, errors = tt_run(tmp_path, [path, kit_netlist])
    assert code == 1 and found == {}
    assert "rfmode" in errors


def test_header_without_vdd_fails_in_ngspice(kit_netlist, tmp_path):
    header = bias.own_header("tt", tmp_path)
    lines = [line for line in header.read_text().splitlines() if not line.startswith(".param")]
    header.write_text("\n".join(lines) + "\n")
    code, found, errors = tt_run(tmp_path, [SCHEMATIC, kit_netlist], ["--header", header])
    assert code == 1 and found == {}
    assert "ngspice" in errors


def test_no_ngspice_on_the_path_fails(kit_netlist, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code, found, errors = tt_run(tmp_path, [SCHEMATIC, kit_netlist])
    assert code == 1 and found == {}
    assert "no ngspice" in errors


def test_script_exits_1_without_figures(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "decap.py"), "--netlist", tmp_path / "none.spice",
                             "--dir", tmp_path, "--corner", "tt"],
                            capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    print(f"exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 1
    assert result.stdout == ""


# Made-up ngspice output: each side a series R and C with a DC leakage
SERIES = {"i(Vours)": (2.0, 141e-15, 2.7e-9), "i(Vkit)": (4.0, 71e-15, 1.3e-9)}


def fake_run(writer):
    def run(deck, folder, timeout=1800, outputs=()):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        writer(folder)
        return ""
    return run


def good_output(folder):
    names = list(SERIES)
    row = ["1.2000000e+00"] + [f"{-leak:.7e}" for _, _, leak in SERIES.values()]
    (folder / "op.txt").write_text(" v-sweep " + " ".join(names) + "\n " + " ".join(row) + "\n")
    for label, frequency in decap.FREQUENCIES.items():
        omega = 2 * math.pi * frequency
        row = [f"{frequency:.7e}"]
        for resistance, capacitance, _ in SERIES.values():
            current = -decap.AC_VOLTS / (resistance + 1 / (1j * omega * capacitance))
            row += [f"{current.real:.7e}", f"{current.imag:.7e}"]
        heading = "frequency " + " ".join(name for name in names for _ in range(2))
        (folder / f"ac_{label}.txt").write_text(f" {heading}\n " + " ".join(row) + "\n")


def edit(name, change):
    def writer(folder):
        good_output(folder)
        path = folder / name
        path.write_text(change(path.read_text()))
    writer.__name__ = f"{name} {change.__name__}"
    return writer


def nothing(folder):
    pass


def without_op(folder):
    good_output(folder)
    (folder / "op.txt").unlink()


def emptied(text):
    return ""


def bad_line(text):
    return text.replace("e-", "x-", 1)


def not_a_number(text):
    heading, row = text.splitlines()
    words = row.split()
    return heading + "\n " + " ".join(words[:-1] + ["nan"]) + "\n"


def second_row(text):
    return text + text.splitlines()[1] + "\n"


def other_frequency(text):
    heading, row = text.splitlines()
    return heading + "\n 2.0000000e+08 " + " ".join(row.split()[1:]) + "\n"


def renamed(text):
    return text.replace("i(Vkit)", "i(Vother)")


def short_row(text):
    heading, row = text.splitlines()
    return heading + "\n " + " ".join(row.split()[:-1]) + "\n"


def test_made_up_output_gives_its_own_figures(kit_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(decap.cmp, "run", fake_run(good_output))
    code, found, _ = tt_run(tmp_path, [SCHEMATIC, kit_netlist])
    assert code == 0
    for prefix, (resistance, capacitance, leak) in zip(("", "kit_"), SERIES.values()):
        for label, frequency in decap.FREQUENCIES.items():
            shunt = capacitance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
            print(f"  {prefix}{label}: R {resistance} ohm, C {shunt * 1e15:.4f} fF")
            assert found[f"{prefix}c_{label}_ff"] == pytest.approx(shunt * 1e15, abs=2e-3)
            assert found[f"{prefix}r_{label}_ohm"] == pytest.approx(resistance, abs=2e-3)
        assert found[f"{prefix}leak_na"] == pytest.approx(leak * 1e9, abs=1e-4)


@pytest.mark.parametrize("writer", [
    nothing, without_op,
    edit("op.txt", emptied), edit("ac_100m.txt", emptied),
    edit("ac_100m.txt", bad_line), edit("op.txt", bad_line),
    edit("ac_1g.txt", not_a_number), edit("op.txt", not_a_number),
    edit("ac_1g.txt", second_row), edit("ac_100m.txt", other_frequency),
    edit("ac_1g.txt", renamed), edit("ac_100m.txt", short_row),
], ids=lambda writer: writer.__name__)
def test_unusable_output_fails_without_figures(kit_netlist, tmp_path, monkeypatch, writer):
    monkeypatch.setattr(decap.cmp, "run", fake_run(writer))
    code, found, errors = tt_run(tmp_path, [SCHEMATIC, kit_netlist])
    assert code == 1 and found == {}
    assert "decap failed" in errors


# Measurements
def test_series_rc_worked_by_hand():
    resistance, capacitance, frequency = 100.0, 100e-15, 1e9
    omega = 2 * math.pi * frequency
    current = -decap.AC_VOLTS / (resistance + 1 / (1j * omega * capacitance))
    value = decap.admittance(current)
    expected = capacitance / (1 + (omega * resistance * capacitance) ** 2)
    print(f"100 ohm and 100 fF at 1 GHz: C {decap.capacitance(value, frequency) * 1e15:.4f} fF "
          f"(hand {expected * 1e15:.4f}), R {decap.series_resistance(value):.4f} ohm")
    assert decap.capacitance(value, frequency) == pytest.approx(expected, rel=1e-12)
    assert decap.series_resistance(value) == pytest.approx(resistance, rel=1e-12)


def test_capacitor_current_gives_a_positive_c():
    omega = 2 * math.pi * 1e8
    current = -1j * omega * 1e-13 * decap.AC_VOLTS
    print(f"current {current} A into the source")
    assert decap.capacitance(decap.admittance(current), 1e8) == pytest.approx(1e-13)
    assert cmath.isclose(decap.admittance(current), 1j * omega * 1e-13)


def test_zero_admittance_fails():
    print("series resistance of Y = 0")
    with pytest.raises(decap.DecapError):
        decap.series_resistance(0j)


# Sizes
def test_kit_lef_size():
    size = decap.lef_size(decap.KIT_LEF, "sg13g2_decap_8")
    print(f"sg13g2_decap_8: {size}")
    assert size == (3.36, 3.78)


def test_lef_without_the_macro_or_file(tmp_path):
    print("nokit_decap in the kit's LEF, and a LEF that does not exist")
    assert decap.lef_size(decap.KIT_LEF, "nokit_decap") is None
    assert decap.lef_size(tmp_path / "none.lef", "sg13g2_decap_8") is None


@pytest.mark.parametrize("body", ["  CLASS CORE ;\n", "  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\n", "  SIZE 0 BY 3.78 ;\n"])
def test_lef_macro_without_one_usable_size_fails(tmp_path, body):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO decap_a\n{body}END decap_a\n")
    print(f"macro body {body!r}")
    with pytest.raises(decap.DecapError):
        decap.lef_size(path, "decap_a")


def test_given_size_comes_before_the_lef():
    size, source = decap.cell_size("sg13g2_decap_8", {"sg13g2_decap_8": (1.0, 2.0)})
    print(f"given {size} from {source}")
    assert (size, source) == ((1.0, 2.0), "--size")


def test_cell_without_lef_or_size_fails(tmp_path):
    print("decap_a with no LEF and no --size")
    with pytest.raises(decap.DecapError, match="no LEF macro"):
        decap.cell_size("decap_a", {}, [tmp_path / "decap_a.lef", decap.KIT_LEF])


@pytest.mark.parametrize("text", ["zi_decap_16", "zi_decap_16=7.68", "zi_decap_16=0x3.78", "=7.68x3.78",
                                  "zi_decap_16=7.68x3.78x1", "zi_decap_16=1.2.3x3.78"])
def test_malformed_size_fails(text):
    print(f"--size {text}")
    with pytest.raises(decap.DecapError):
        decap.parse_size(text)


# Hand calculation
@pytest.mark.parametrize("corner, factor", [("tt", 1.0), ("ss", 1.04)])
def test_oxide_capacitance_of_each_corner(tmp_path, corner, factor):
    found = decap.oxides(bias.own_header(corner, tmp_path))
    print(f"{corner}: Cox {found['sg13_lv_nmos'].cox * 1e3:.4f} and {found['sg13_lv_pmos'].cox * 1e3:.4f} fF/um2")
    assert found["sg13_lv_nmos"].cox == pytest.approx(COX_N / factor, rel=1e-9)
    assert found["sg13_lv_pmos"].cox == pytest.approx(COX_P / factor, rel=1e-9)


def test_gate_capacitance_counts_m(tmp_path):
    oxides = decap.oxides(bias.own_header("tt", tmp_path))
    text = SCHEMATIC.read_text()
    single = bias.subcircuits(text, "single")["zi_decap_16"]
    double = bias.subcircuits(text.replace("m=1", "m=2"), "double")["zi_decap_16"]
    once, twice = decap.gate_capacitance(single, oxides), decap.gate_capacitance(double, oxides)
    print(f"m=1 {once * 1e15:.3f} fF, m=2 {twice * 1e15:.3f} fF")
    assert once == pytest.approx(HAND_OURS, rel=1e-9)
    assert twice == pytest.approx(2 * HAND_OURS, rel=1e-9)
