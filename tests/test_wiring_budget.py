# Wiring budget of the comparator

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import wiring  # noqa: E402

SCRIPT = ROOT / "bench" / "wiring.py"
WITHIN = ROOT / "tests" / "cases" / "wiring" / "within_budget.spice"


def variant(tmp_path, extra, name="variant.spice"):
    """The hand netlist with extra capacitor lines before its .ends."""
    lines = [f"Cx{index} {line}" for index, line in enumerate(extra)]
    text = WITHIN.read_text().replace(".ends", "\n".join(lines + [".ends"]), 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def tight(value):
    """Tight comparison; pytest's default absolute tolerance of 1e-12 would pass any femtofarad."""
    return pytest.approx(value, rel=1e-9, abs=0)


def failing(path):
    report = wiring.budget_report(path)
    return {row.name: row.failures for row in report.every_row() if not row.passed}


def run(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=env)
    print(result.stdout + result.stderr)
    return result


LIMITS = {
    "5 fF on op_m and on_m": (["op_m VSS {}", "on_m VSS {}"], "1.49f", "1.51f", "op_m / on_m", "budget"),
    "4 fF on node L": (["l_s VSS {}"], "0.49f", "0.51f", "l_s", "budget"),
    "3 fF on a fast net": (["tail_m VSS {}"], "0.49f", "0.51f", "tail_m", "budget"),
    "3 fF on QP and QN": (["QP VSS {}", "QN VSS {}"], "0.99f", "1.01f", "QP / QN", "budget"),
    "1 fF from op_m to on_m": (["op_m on_m {}"], "0.49f", "0.51f", "op_m to on_m", "coupling"),
    "1 fF from op_s to on_s": (["op_s on_s {}"], "0.49f", "0.51f", "op_s to on_s", "coupling"),
}


@pytest.mark.parametrize("limit", sorted(LIMITS))
def test_each_limit_just_inside_and_just_past(tmp_path, limit):
    templates, inside, past, row, failure = LIMITS[limit]
    print(f"{limit}: {inside} added passes, {past} added fails row {row}")
    assert failing(variant(tmp_path, [line.format(inside) for line in templates])) == {}
    assert failing(variant(tmp_path, [line.format(past) for line in templates])) == {row: (failure,)}


# add to one member of a pair, which one is the parameter
MISMATCHES = {
    "3 % on c1p_m and c1n_m": ("{} VSS {}", ("c1p_m", "c1n_m"), "0.080f", "0.087f",
                               "c1p_m / c1n_m", "mismatch"),
    "3 % on INP and INN": ("{} VSS {}", ("INP", "INN"), "0.030f", "0.032f", "INP / INN", "mismatch"),
    "3 % of CKP into c1p_s and c1n_s": ("CKP {} {}", ("c1p_s", "c1n_s"), "0.0089f", "0.0095f",
                                        "CKP to c1p_s / c1n_s", "clock mismatch"),
    "3 % of CKN into ip_s and in_s": ("CKN {} {}", ("ip_s", "in_s"), "0.0058f", "0.0064f",
                                      "CKN to ip_s / in_s", "clock mismatch"),
}


@pytest.mark.parametrize("side", [0, 1], ids=["P above N", "N above P"])
@pytest.mark.parametrize("limit", sorted(MISMATCHES))
def test_each_mismatch_just_inside_and_just_past(tmp_path, limit, side):
    template, pair, inside, past, row, failure = MISMATCHES[limit]
    net = pair[side]
    print(f"{limit}: {inside} added to {net} passes, {past} fails row {row}")
    assert failing(variant(tmp_path, [template.format(net, inside)])) == {}
    assert failing(variant(tmp_path, [template.format(net, past)])) == {row: (failure,)}


@pytest.mark.parametrize("side", ["QP", "QN"])
def test_clock_floor(tmp_path, side):
    print(f"CKN into {side} alone: 0.049 fF is below the floor and passes, 0.051 fF fails")
    report = wiring.budget_report(variant(tmp_path, [f"CKN {side} 0.049f"]))
    row = next(row for row in report.clocks if row.name == "CKN to QP / QN")
    assert row.floored and row.passed and row.mismatch == pytest.approx(1.0)
    assert failing(variant(tmp_path, [f"CKN {side} 0.051f"])) == {"CKN to QP / QN": ("clock mismatch",)}


def test_sums_against_hand_calculation(tmp_path):
    print("CKN sums to 4.9 fF, c1p_s to 2.7 fF, op_s to on_s couples 0.5 fF, all capacitors 53.3 fF")
    assert wiring.net_capacitance(WITHIN)["ckn"] == tight(4.9e-15)
    report = wiring.budget_report(WITHIN)
    rows = {row.name: row for row in report.every_row()}
    assert rows["c1p_s / c1n_s"].positive == tight(2.7e-15)
    assert rows["c1p_s / c1n_s"].negative == tight(2.7e-15)
    assert rows["op_s to on_s"].positive == tight(0.5e-15)
    assert rows["CKN to c1p_s / c1n_s"].negative == tight(0.4e-15)
    assert rows["CKP to c1p_s / c1n_s"].positive == tight(0.3e-15)
    assert report.total == tight(53.3e-15)
    assert len(report.every_row()) == 30

    print("c1n_m raised by 0.05 fF to 2.75 fF, c1p_m staying at 2.7 fF")
    report = wiring.budget_report(variant(tmp_path, ["c1n_m VSS 0.05f"]))
    row = next(row for row in report.rows if row.name == "c1p_m / c1n_m")
    assert (row.positive, row.negative) == (tight(2.7e-15), tight(2.75e-15))
    assert row.mismatch == tight(0.05 / 2.75)


@pytest.mark.parametrize("net", ["l_s", "CKN", "INN"])
def test_missing_budget_net(tmp_path, net):
    print(f"renaming {net} away from the netlist")
    path = tmp_path / "renamed.spice"
    path.write_text(WITHIN.read_text().replace(f" {net} ", " other ").replace(f" {net}\n", " other\n"))
    with pytest.raises(wiring.WiringError, match=net):
        wiring.budget_report(path)
    assert run("budget", path).returncode == 2


@pytest.mark.parametrize("line", ["op_m VSS", "op_m VSS 1,5f", "op_m VSS w=1f", "op_m VSS f1"])
def test_garbled_capacitor(tmp_path, line):
    print(f"reading the capacitor line 'Cx0 {line}'")
    path = variant(tmp_path, [line])
    assert run("budget", path).returncode == 2
    assert run("figures", path).returncode != 0


def test_missing_file(tmp_path):
    print("reading a netlist that does not exist, alone and after a good one")
    assert run("budget", tmp_path / "absent.spice").returncode == 2
    result = run("budget", WITHIN, tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "0 of 30 rows fail" in result.stdout
    assert run("figures", tmp_path / "absent.spice").returncode != 0


def test_budget_command(tmp_path):
    print("printing the table of a passing and of a failing netlist")
    result = run("budget", WITHIN)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == f"python3 bench/wiring.py budget {WITHIN}"
    assert "total of every capacitor 53.300 fF" in result.stdout
    assert "0.05 fF" in result.stdout
    past = variant(tmp_path, ["l_m VSS 0.6f"])
    result = run("budget", past)
    assert result.returncode == 1
    assert "1 of 30 rows fail" in result.stdout


def test_figures_from_environment(tmp_path):
    print("printing figures for the netlist named by SIGNOFF_NETLIST")
    result = run("figures", env=dict(os.environ, SIGNOFF_NETLIST=str(WITHIN)))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["wiring_op_m"]) == pytest.approx(3.5)
    assert float(figures["wiring_worst_ratio"]) == pytest.approx(0.9)
    assert float(figures["wiring_coupling_op_on"]) == pytest.approx(0.5)
    assert float(figures["wiring_mismatch_pct"]) == 0
    assert float(figures["wiring_clock_mismatch_pct"]) == 0
    assert int(figures["wiring_failed_rows"]) == 0

    print("the largest mismatch over pairs, with c1n_m 0.087 fF above c1p_m")
    env = dict(os.environ, SIGNOFF_NETLIST=str(variant(tmp_path, ["c1n_m VSS 0.087f"])))
    figures = dict(line.split(" = ") for line in run("figures", env=env).stdout.splitlines())
    assert float(figures["wiring_mismatch_pct"]) == pytest.approx(100 * 0.087 / 2.787, abs=1e-3)

    print("no netlist and no SIGNOFF_NETLIST")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    assert run("figures", env=env).returncode != 0


def test_cell_option_reads_one_subcircuit(tmp_path):
    print("reading each cell of a file that holds two")
    path = tmp_path / "two.spice"
    path.write_text(".subckt first a b\nC1 a b 2f\nC2 a 0 1f\n.ends first\n"
                    ".subckt second a b\nC1 a b 5f\n.ends second\n")
    first = wiring.per_net(wiring.read_extracted(path, "first")[0])
    second = wiring.per_net(wiring.read_extracted(path, "second")[0])
    assert first["a"] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert second["a"] == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert wiring.per_net(wiring.read_extracted(path)[0])["a"] == pytest.approx(8e-15, rel=1e-9, abs=0)


def test_cell_option_missing_subcircuit_fails(tmp_path):
    print("asking for a cell that the file lacks")
    path = tmp_path / "one.spice"
    path.write_text(".subckt first a b\nC1 a b 2f\n.ends first\n")
    with pytest.raises(wiring.WiringError):
        wiring.read_extracted(path, "nocell")
