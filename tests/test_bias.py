# Bias cell benches

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import bias  # noqa: E402
import cmp  # noqa: E402
import hand  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
FAST, SLOW = bias.RAMPS

# A bias cell of two diodes and a string of five rppd segments, with one line left for a
# test to add, and a comparator stand-in that has the ports of zi_cmp_ms and two npn13G2
STAND_IN = """
.subckt zi_cmp_bias IBT IBK VCC VSS
XQ1 e1 e1 VSS VSS npn13G2 Nx=1
XQ2 e2 e2 VSS VSS npn13G2 Nx=8
XR_1 r2 r_1 VSS rppd w=1u l=4.08u m=1 b=0
XR_2 r_1 r_2 VSS rppd w=1u l=4.08u m=1 b=0
XR_3 r_2 r_3 VSS rppd w=1u l=4.08u m=1 b=0
XR_4 r_3 r_4 VSS rppd w=1u l=4.08u m=1 b=0
XR_5 r_4 e2 VSS rppd w=1u l=4.08u m=1 b=0
{extra}
.ends zi_cmp_bias

.subckt zi_cmp_ms INP INN CKP CKN QP QN Q IBT IBK VCC VDD VSS
Rt IBT VSS 22k
XQK ka IBT kb VSS npn13G2 Nx=1
XQF VCC fb fe VSS npn13G2 Nx=1
.ends zi_cmp_ms
"""


def stand_in(tmp_path, extra="", text=STAND_IN):
    path = tmp_path / "cells.spice"
    path.write_text(text.format(extra=extra))
    return path


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 25\n.param vcc=3.3 vdd=1.2\n")
    return path


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def write_table(path, names, rows):
    lines = [" ".join(["v-sweep", *names])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Measurements
def step(moment, final=100e-6, start=0.0, stop=3e-6, count=3001):
    """A current that rises linearly from 0 to FINAL between START and MOMENT and stays there."""
    time = np.linspace(0, stop, count)
    return time, final * np.clip((time - start) / (moment - start), 0, 1)


def test_settle_time_of_a_ramp_worked_by_hand():
    time, current = step(1.0e-6)
    moment = bias.settle_time(time, current, 0.02, 1e-6)
    print(f"ramp to 1 us: in the 2 % band from {moment * 1e6:.4f} us")
    assert moment == pytest.approx(0.98e-6, rel=1e-6)


@pytest.mark.parametrize("dip, counted", [(0.0199, False), (0.0201, True)])
def test_settle_time_with_a_late_dip_either_side_of_the_band(dip, counted):
    time, current = step(1.0e-6)
    late = (time > 1.6e-6) & (time < 1.7e-6)
    current = np.where(late, current[-1] * (1 - dip), current)
    moment = bias.settle_time(time, current, 0.02, 1e-6)
    print(f"dip of {dip * 100:g} % at 1.6 us: settled at {moment * 1e6:.4f} us")
    assert (moment > 1.6e-6) == counted


def test_waveform_that_leaves_the_band_near_the_end_is_not_settled():
    time, current = step(1.0e-6)
    late = (time > 2.8e-6) & (time < 2.9e-6)
    current = np.where(late, current[-1] * 1.021, current)
    print("excursion of 2.1 % at 2.8 us, 1 us hold")
    with pytest.raises(bias.BiasError, match="not settled"):
        bias.settle_time(time, current, 0.02, 1e-6)


@pytest.mark.parametrize("moment, settles", [(1.99e-6, True), (2.01e-6, False)])
def test_hold_before_the_end_either_side_of_the_limit(moment, settles):
    time, current = step(moment / 0.98)
    print(f"in the band from {moment * 1e6:g} us of 3 us, 1 us hold: {'settles' if settles else 'fails'}")
    if settles:
        assert bias.settle_time(time, current, 0.02, 1e-6) == pytest.approx(moment, rel=1e-3)
    else:
        with pytest.raises(bias.BiasError, match="not settled"):
            bias.settle_time(time, current, 0.02, 1e-6)


def test_settle_time_from_an_overshoot():
    time = np.linspace(0, 3e-6, 3001)
    current = 100e-6 * (1 + 0.5 * np.exp(-time / 0.2e-6))
    moment = bias.settle_time(time, current, 0.02, 1e-6)
    print(f"decaying 50 % overshoot, 0.2 us: settled at {moment * 1e6:.4f} us")
    assert moment == pytest.approx(0.2e-6 * math.log(25), rel=1e-3)


@pytest.mark.parametrize("final", [0.0, -1e-6, float("nan")])
def test_current_that_ends_at_zero_or_below_fails(final):
    time, current = step(1.0e-6, final=final if math.isfinite(final) else 1e-6)
    if not math.isfinite(final):
        current[-1] = final
    print(f"current ending at {final:g} A")
    with pytest.raises(bias.BiasError):
        bias.settle_time(time, current, 0.02, 1e-6)


def ramp_table(ibt_moment, ibk_moment, ibt_final=100e-6, ibk_final=10e-6):
    time, ibt = step(ibt_moment, ibt_final)
    _, ibk = step(ibk_moment, ibk_final)
    return {"time": time, "i(vibt)": ibt, "i(vibk)": ibk, "v(xdut.yp_o)": 0.5 + 0 * time,
            "v(xdut.qb_o)": np.minimum(time * 1e6, 1.2), "v(xbias.e1)": 0.7 * ibt / ibt_final,
            "v(xbias.e2)": 0.65 * ibk / ibk_final}


GATES = ["v(xdut.yp_o)", "v(xdut.qb_o)"]
NPNS = [("XQ1", "v(xbias.e1)", None), ("XQ2", "v(xbias.e2)", None)]
COMPARATOR_NPNS = [("XQ1", "v(xbias.e1)", "v(xbias.e2)")]


@pytest.mark.parametrize("ibt, ibk, slower", [(1.2e-6, 1.1e-6, "IBT"), (1.1e-6, 1.2e-6, "IBK")])
def test_ramp_takes_the_slower_pin(ibt, ibk, slower):
    found = bias.measure_ramp(ramp_table(ibt, ibk), FAST, GATES, NPNS, COMPARATOR_NPNS)
    print(f"IBT at {ibt * 1e6:g} us, IBK at {ibk * 1e6:g} us: settled at {found.settle * 1e6:.4f} us")
    assert found.settle == pytest.approx(0.98 * max(ibt, ibk), rel=1e-6)
    assert found.ends == {"IBT": pytest.approx(100e-6), "IBK": pytest.approx(10e-6)}
    assert found.gate == (pytest.approx(1.2), "v(xdut.qb_o)")
    assert found.vce == (pytest.approx(0.7), "XQ1")
    table = ramp_table(ibt, ibk)
    assert found.comparator_vce == (pytest.approx(float(np.max(table["v(xbias.e1)"] - table["v(xbias.e2)"]))), "XQ1")


def test_ramp_without_a_current_column_fails():
    table = ramp_table(1e-6, 1e-6)
    del table["i(vibk)"]
    print("ramp table without i(vibk)")
    with pytest.raises(KeyError):
        bias.measure_ramp(table, FAST, GATES, NPNS, COMPARATOR_NPNS)


def startup(ibt_end, ibk_end):
    return bias.Startup(1e-6, {"IBT": ibt_end, "IBK": ibk_end}, (1.0, "g"), (0.7, "XQ1"), (1.2, "XQK"))


@pytest.mark.parametrize("runs, value, where", [
    ({"fast": startup(103e-6, 10.1e-6), "slow": startup(100e-6, 10e-6)}, 3.0, "fast IBT"),
    ({"fast": startup(100e-6, 10e-6), "slow": startup(101e-6, 10.4e-6)}, 4.0, "slow IBK"),
    ({"fast": startup(100e-6, 9.5e-6), "slow": startup(98e-6, 10e-6)}, 5.0, "fast IBK"),
])
def test_start_error_takes_the_largest_of_both_pins_and_ramps(runs, value, where):
    found = bias.start_error({"IBT": 100e-6, "IBK": 10e-6}, runs)
    print(f"start error {found[0]:.3f} % in {found[1]}")
    assert found == (pytest.approx(value), where)


@pytest.mark.parametrize("low, high, change", [(99e-6, 100.5e-6, 1.0), (99.5e-6, 102e-6, 2.0)])
def test_supply_change_takes_the_larger_end(low, high, change):
    found = bias.supply_change(low, 100e-6, high)
    print(f"{low * 1e6:g} and {high * 1e6:g} uA around 100 uA: {found:.3f} %")
    assert found == pytest.approx(change)


@pytest.mark.parametrize("reference", [0.0, -1e-6])
def test_relative_to_no_current_fails(reference):
    print(f"change against {reference:g} A")
    with pytest.raises(bias.BiasError, match="not above zero"):
        bias.relative(1e-6, reference)


def knee(voltage, corner=2.6, slope=0.1):
    """100 uA falling by SLOPE per volt past CORNER, and 0.1 % per volt before it."""
    voltage = np.asarray(voltage)
    return 100e-6 * (1 - 0.001 * (voltage - 2.0) - slope * np.clip(voltage - corner, 0, None))


def test_window_change_against_the_own_voltage():
    voltage = np.round(np.arange(1.8, 2.7001, 0.02), 6)
    found = bias.window_change(voltage, knee(voltage), (1.8, 2.7), 2.2)
    expected = abs(knee(2.7) / knee(2.2) - 1) * 100
    print(f"knee at 2.6 V: {found:.4f} % over 1.8 to 2.7 V, {expected:.4f} % by hand")
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("own, side", [(1.85, "high"), (2.65, "low")])
def test_window_change_takes_the_farther_edge(own, side):
    voltage = np.round(np.arange(1.8, 2.7001, 0.02), 6)
    current = 100e-6 * (1 + 0.01 * (voltage - 2.25))
    found = bias.window_change(voltage, current, (1.8, 2.7), own)
    edge = 2.7 if side == "high" else 1.8
    expected = abs((1 + 0.01 * (edge - 2.25)) / (1 + 0.01 * (own - 2.25)) - 1) * 100
    print(f"own voltage {own} V: {found:.4f} %, the {side} edge gives {expected:.4f} %")
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first, last, covered", [(1.8, 2.7, True), (1.81, 2.7, False), (1.8, 2.69, False)])
def test_pin_sweep_must_cover_the_window(first, last, covered):
    voltage = np.linspace(first, last, 46)
    print(f"sweep {first} to {last} V over a 1.8 to 2.7 V window")
    if covered:
        bias.window_change(voltage, knee(voltage), (1.8, 2.7), 2.2)
    else:
        with pytest.raises(bias.BiasError, match="covers"):
            bias.window_change(voltage, knee(voltage), (1.8, 2.7), 2.2)


def test_pin_sweep_must_cover_the_own_voltage():
    voltage = np.linspace(1.8, 2.7, 46)
    print("own voltage 2.75 V outside a sweep that ends at 2.7 V")
    with pytest.raises(bias.BiasError, match="covers"):
        bias.window_change(voltage, knee(voltage), (1.8, 2.7), 2.75)


@pytest.mark.parametrize("voltages, margin, pin", [
    ({"IBT": 2.2, "IBK": 0.8}, 0.1, "IBK"),
    ({"IBT": 2.62, "IBK": 0.95}, 0.08, "IBT"),
    ({"IBT": 1.79, "IBK": 0.95}, -0.01, "IBT"),
    ({"IBT": 2.2, "IBK": 1.21}, -0.01, "IBK"),
])
def test_window_margin_is_the_least_of_both_pins(voltages, margin, pin):
    found = bias.window_margin(voltages, {"IBT": (1.8, 2.7), "IBK": (0.7, 1.2)})
    print(f"{voltages}: least margin {found[0]:+.3f} V at {found[1]}")
    assert found == (pytest.approx(margin), pin)


@pytest.mark.parametrize("entries, largest, smallest", [
    ([(1.0, "a"), (2.0, "b")], "b", "a"),
    ([(2.0, "a"), (1.0, "b")], "a", "b"),
    ([(1.0, "a"), (1.0, "b")], "a", "a"),
])
def test_greatest_and_least_in_both_orders(entries, largest, smallest):
    print(f"{entries}: greatest {bias.greatest(entries)}, least {bias.least(entries)}")
    assert bias.greatest(entries)[1] == largest
    assert bias.least(entries)[1] == smallest


def test_choosing_from_nothing_fails():
    print("greatest and least of no entries")
    with pytest.raises(bias.BiasError):
        bias.greatest([])
    with pytest.raises(bias.BiasError):
        bias.least([])


@pytest.mark.parametrize("first, second, net", [(1.2, 1.1, "v(xdut.yp_o)"), (1.1, 1.2, "v(xdut.qb_o)")])
def test_highest_gate_either_net(first, second, net):
    time = np.linspace(0, 1, 11)
    table = {"time": time, "v(xdut.yp_o)": first * time, "v(xdut.qb_o)": second * time}
    found = bias.largest_voltage(table, GATES)
    print(f"yp_o {first} V, qb_o {second} V: {found}")
    assert found == (pytest.approx(1.2), net)


@pytest.mark.parametrize("first, second, device", [(0.73, 0.67, "XQ1"), (0.67, 0.73, "XQ2")])
def test_largest_vce_either_device(first, second, device):
    time = np.linspace(0, 1, 11)
    table = {"time": time, "v(xbias.e1)": first * time, "v(xbias.e2)": second * time, "v(vcc)": 3.3 + 0 * time}
    found = bias.largest_vce(table, NPNS + [("XQ3", "v(vcc)", "v(vcc)")])
    print(f"e1 {first} V, e2 {second} V: {found}")
    assert found == (pytest.approx(max(first, second)), device)


def supply_table(spike_at=None):
    percent = np.arange(0, 106, 1.0)
    scale = np.clip(percent / 100, 0, None)
    table = {"time": percent, "i(vibt)": 100e-6 * (0.9 + 0.1 * scale), "i(vibk)": 10e-6 * (0.95 + 0.05 * scale),
             "v(ibt)": 2.2 * np.minimum(scale * 3, 1), "v(ibk)": 0.92 * np.minimum(scale * 3, 1),
             "v(xbias.e1)": 0.72 * np.minimum(scale * 3, 1), "v(xbias.e2)": 0.67 * np.minimum(scale * 3, 1)}
    if spike_at is not None:
        table["v(xbias.e2)"][int(spike_at)] = 0.9
    return table


@pytest.mark.parametrize("spike, vce, device", [(None, 0.72, "XQ1"), (50, 0.72, "XQ1"), (94, 0.72, "XQ1"),
                                                (95, 0.9, "XQ2"), (105, 0.9, "XQ2")])
def test_supply_points_and_vce_between_both_ends(spike, vce, device):
    points, found = bias.supply_points(supply_table(spike), NPNS)
    print(f"spike on e2 at {spike} %: largest VCE {found}")
    assert found == (pytest.approx(vce), device)
    assert points[100].currents == {"IBT": pytest.approx(100e-6), "IBK": pytest.approx(10e-6)}
    assert points[95].currents["IBT"] == pytest.approx(99.5e-6)
    assert points[105].voltages == {"IBT": pytest.approx(2.2), "IBK": pytest.approx(0.92)}


def test_supply_sweep_without_the_nominal_point_fails():
    table = supply_table()
    table["time"] = table["time"] + 0.5
    print("sweep at half percent steps only")
    with pytest.raises(bias.BiasError, match="points at"):
        bias.supply_points(table, NPNS)


# Netlist and header
def test_schematic_netlist_holds_both_cells(tmp_path):
    path = tmp_path / "schematic.spice"
    assert bias.main(["schematic", "--out", str(path)]) == 0
    cells = bias.subcircuits(path.read_text(), path)
    print(f"{path.name}: {', '.join(cell.name for cell in cells.values())}")
    assert set(cells) == {cmp.bias_cell().lower(), cmp.main_cell().lower()}
    found = bias.cell_of(cells, cmp.bias_cell(), path)
    assert bias.thin_oxide_count(found) == 0
    assert {"XQ1", "XQ2"} <= {name for name, _, _ in bias.npn_nets(found)}


def test_stand_in_cells_and_probes(tmp_path):
    bench = bias.Bench(header(tmp_path), stand_in(tmp_path, "XM1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u"), tmp_path)
    print(f"npn {bench.npns}, gates {bench.gates}")
    assert bench.npns == [("XQ1", "v(xbias.e1)", None), ("XQ2", "v(xbias.e2)", None)]
    assert bias.thin_oxide_count(bench.bias) == 1
    assert "v(xdut.qb_o)" in bench.gates and "v(xdut.yp_o)" in bench.gates
    assert bench.bias_probe("IBT") == "v(bias_ibt)" and bench.bias_probe("vss") is None


@pytest.mark.parametrize("text, message", [
    (STAND_IN.replace(".subckt zi_cmp_bias IBT IBK VCC VSS", ".subckt zi_cmp_bias IBT VCC VSS"), "ports"),
    (STAND_IN.replace("zi_cmp_bias", "zi_other"), "no subcircuit zi_cmp_bias"),
    (STAND_IN.replace("npn13G2", "npn13G2hv"), "holds no npn13G2"),
    (STAND_IN.replace(".ends zi_cmp_ms", ""), "no .ends"),
])
def test_unusable_netlist_fails(tmp_path, text, message):
    print(f"netlist that fails with {message!r}")
    with pytest.raises(bias.BiasError, match=message):
        bias.Bench(header(tmp_path), stand_in(tmp_path, text=text), tmp_path)


def arguments(**given):
    values = dict(header=None, netlist=None, dir=None, corner=None)
    values.update(given)
    return argparse.Namespace(**values)


def test_header_option_comes_first(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    path, corner = bias.header_for(arguments(header="given.spice"), tmp_path)
    print(f"--header given: {path} at {corner}")
    assert (path, corner) == (Path("given.spice"), "tt")


def test_sign_off_header_at_its_own_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    path, corner = bias.header_for(arguments(), tmp_path)
    print(f"sign-off's header at {corner}: {path}")
    assert (path, corner) == (Path("/nowhere/header.spice"), "ss")


def test_corner_without_sign_off_gets_its_own_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    path, corner = bias.header_for(arguments(corner="ff"), tmp_path)
    text = path.read_text()
    print(f"--corner ff under sign-off's tt: {path}\n{text}")
    assert path.parent == tmp_path and corner == "ff"
    for line in ("cornerMOSlv.lib mos_ff", "cornerMOShv.lib mos_ff", "cornerHBT.lib hbt_bcs",
                 "cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs", "cornerDIO.lib dio_ff",
                 ".param vcc=3.465 vdd=1.32", ".temp -40"):
        assert line in text
    facts = bias.header_facts(path)
    assert facts.temp == -40
    assert facts.libraries["cornerhbt.lib"] == (hand.MODELS / "cornerHBT.lib", "hbt_bcs")
    assert f".lib {hand.MODELS / 'cornerDIO.lib'} dio_ff" in text


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    print("--corner xx, which bench/config.py does not know")
    with pytest.raises(cmp.BenchError, match="no corner xx"):
        bias.header_for(arguments(corner="xx"), tmp_path)


def test_no_corner_at_all_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    print("neither --corner nor SIGNOFF_CORNER")
    with pytest.raises(cmp.BenchError, match="SIGNOFF_CORNER"):
        bias.header_for(arguments(), tmp_path)


def test_sign_off_header_facts(tmp_path):
    path = tmp_path / "header.spice"
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    path.write_text(f"* ss\n.lib {models}/cornerHBT.lib hbt_wcs\n.lib {models}/cornerRES.lib res_wcs\n"
                    ".option seed=1 trtol=2\n.temp 125\n.param vcc=3.135\n")
    facts = bias.header_facts(path)
    print(f"{facts}")
    assert facts.temp == 125
    assert facts.libraries["cornerres.lib"] == (Path(models) / "cornerRES.lib", "res_wcs")


@pytest.mark.parametrize("text, message", [
    (".lib cornerHBT.lib hbt_typ\n", "0 .temp lines"),
    (".temp 25\n.temp 125\n", "2 .temp lines"),
    (".temp hot\n", "not a number"),
    (".temp\n", "unparsed"),
])
def test_unusable_header_fails(tmp_path, text, message):
    path = tmp_path / "header.spice"
    path.write_text("* header\n" + text)
    print(f"header {text.strip()!r}")
    with pytest.raises(bias.BiasError, match=message):
        bias.header_facts(path)


# Hand calculation
INTENT_CDL = STAND_IN.split(".ends zi_cmp_bias")[0].format(extra="") + ".ends zi_cmp_bias\n"


def stand_in_intent(cdl=INTENT_CDL, nx=8.0):
    return cmp.Intent("stand-in", "zi_cmp_bias", ["IBT", "IBK", "VCC", "VSS"], {"IBT": 100e-6, "IBK": 10e-6},
                      {"unit": 10e-6, "nx": nx}, [], cdl)


def test_string_resistance_worked_by_hand():
    segments = bias.resistor_segments(INTENT_CDL)
    ohms = bias.string_resistance(segments, 260.0, 70e-6)
    print(f"{len(segments)} segments: {ohms:.2f} ohm")
    assert segments == [(pytest.approx(1e-6), pytest.approx(4.08e-6))] * 5
    assert ohms == pytest.approx(5 * (260 * 4.08 / 1.006 + 70), rel=1e-9)


def test_other_resistors_are_left_out():
    cdl = INTENT_CDL.replace(".ends", "XRS st VSS VSS rppd w=0.5u l=20u m=1 b=0\nXR r2 e2 VSS rppd w=2u l=1u\n.ends")
    segments = bias.resistor_segments(cdl)
    print(f"string of five, a single piece R and a start-up resistor RS: {len(segments)} segments taken")
    assert len(segments) == 6 and (pytest.approx(2e-6), pytest.approx(1e-6)) in segments


@pytest.mark.parametrize("change, message", [
    (("m=1 b=0", "m=2 b=0"), "only m = 1"),
    (("m=1 b=0", "m=1 b=1"), "only m = 1"),
    (("l=4.08u", "l=long"), "unreadable"),
    (("rppd", "rhigh"), "no rppd named R"),
])
def test_unusable_resistor_fails(change, message):
    print(f"resistor line with {change[1]!r}")
    with pytest.raises(bias.BiasError, match=message):
        bias.resistor_segments(INTENT_CDL.replace(*change))


@pytest.mark.parametrize("section, temp", [("hbt_typ", 25), ("hbt_wcs", 125), ("hbt_bcs", -40)])
def test_saturation_current_scales_with_nx(section, temp):
    ratio = bias.saturation_ratio(hand.MODELS / hand.CORNER_FILE, section, temp, 8)
    print(f"{section} at {temp} C: IS(8) / IS(1) = {ratio:.6f}")
    assert ratio == pytest.approx(8.0, rel=1e-9)


def test_hand_current_worked_by_hand(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.temp 25\n")
    found = bias.hand_current(bias.header_facts(path), stand_in_intent(), 70e-6)
    vt = 1.380649e-23 * 298.15 / 1.602176634e-19
    expected = vt * math.log(8) / (5 * (260 * 4.08 / 1.006 + 70))
    print(f"hand current {found * 1e6:.4f} uA, {expected * 1e6:.4f} uA by hand")
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(9.5025e-6, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (".lib cornerHBT.lib hbt_typ\n.temp 25\n", "no cornerres.lib"),
    (".lib cornerRES.lib res_typ\n.temp 25\n", "no cornerhbt.lib"),
    (".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_none\n.temp 25\n", "no section res_none"),
])
def test_hand_current_without_its_libraries_fails(tmp_path, text, message):
    path = tmp_path / "header.spice"
    path.write_text(text)
    print(f"header {text!r}")
    with pytest.raises((bias.BiasError, hand.ModelError), match=message):
        bias.hand_current(bias.header_facts(path), stand_in_intent(), 70e-6)


def test_head_resistance_from_the_generator():
    head = bias.head_resistance()
    print(f"zi::rppd_head {head:g} ohm m")
    assert head == pytest.approx(70e-6)


# Commands on stand-in output, with ngspice replaced
def fake_run(writer):
    def run(deck, folder, timeout=1800, outputs=()):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        writer(deck, folder)
        return ""
    return run


def good_output(deck, folder):
    if "dc Vpercent" in deck:
        table = supply_table()
        names = ["i(Vibt)", "i(Vibk)", "v(IBT)", "v(IBK)", "v(xbias.e1)", "v(xbias.e2)"]
        rows = zip(table["time"], *(table[name.lower()] for name in names))
        write_table(folder / "supply.txt", names, rows)
    if "dc Vpin_ibt" in deck:
        voltage = np.round(np.arange(1.6, 3.0, 0.02), 6)
        write_table(folder / "ibt.txt", ["i(Vpin_ibt)"], zip(voltage, knee(voltage)))
        voltage = np.round(np.arange(0.5, 1.5, 0.02), 6)
        write_table(folder / "ibk.txt", ["i(Vpin_ibk)"], zip(voltage, 10e-6 + 0 * voltage))


def test_currents_on_stand_in_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bias.cmp, "run", fake_run(good_output))
    code = bias.main(["currents", "--header", str(header(tmp_path)), "--netlist", str(stand_in(tmp_path)),
                      "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    found = figures(capsys.readouterr().out)
    print(f"exit {code}: {found}")
    assert code == 0
    assert found["ibt"] == pytest.approx(100.0) and found["ibk"] == pytest.approx(10.0)
    assert found["ibt_error"] == 0 and found["ibk_error"] == 0
    assert found["ibt_vcc_change"] == pytest.approx(0.5, abs=0.01)
    assert found["ibk_vcc_change"] == pytest.approx(0.25, abs=0.01)
    assert found["ibt_window_change"] == pytest.approx(abs(knee(2.7) / knee(2.2) - 1) * 100, abs=0.01)
    assert found["ibk_window_change"] == 0
    assert found["window_margin"] == pytest.approx(0.22)
    assert found["vce_max"] == pytest.approx(0.72)
    assert found["thin_oxide_devices"] == 0


def garbled(deck, folder):
    good_output(deck, folder)
    if "dc Vpercent" in deck:
        text = (folder / "supply.txt").read_text().splitlines()
        text[50] = text[50].replace("e-0", "x-0", 1)
        (folder / "supply.txt").write_text("\n".join(text) + "\n")


def cut_short(deck, folder):
    good_output(deck, folder)
    if "dc Vpercent" in deck:
        lines = (folder / "supply.txt").read_text().splitlines()
        (folder / "supply.txt").write_text("\n".join(lines[:90]) + "\n")


def renamed(deck, folder):
    good_output(deck, folder)
    if "dc Vpin_ibt" in deck:
        path = folder / "ibt.txt"
        path.write_text(path.read_text().replace("i(Vpin_ibt)", "i(Vpin_ibk)"))


def nothing(deck, folder):
    pass


def not_a_number(deck, folder):
    good_output(deck, folder)
    if "dc Vpin_ibk" in deck:
        path = folder / "ibk.txt"
        lines = path.read_text().splitlines()
        lines[5] = lines[5].split()[0] + " nan"
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("writer", [garbled, cut_short, renamed, nothing, not_a_number])
def test_currents_on_unusable_output_fails_without_figures(tmp_path, monkeypatch, capsys, writer):
    monkeypatch.setattr(bias.cmp, "run", fake_run(writer))
    code = bias.main(["currents", "--header", str(header(tmp_path)), "--netlist", str(stand_in(tmp_path)),
                      "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    captured = capsys.readouterr()
    print(f"{writer.__name__}: exit {code}, {captured.err.strip().splitlines()[-1]}")
    assert code == 1
    assert figures(captured.out) == {}
    assert "currents failed" in captured.err


def test_missing_netlist_or_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    runs = [["currents", "--header", str(header(tmp_path)), "--dir", str(tmp_path), "--corner", "tt"],
            ["startup", "--header", str(header(tmp_path)), "--netlist", str(stand_in(tmp_path)), "--corner", "tt"],
            ["hand", "--header", str(header(tmp_path)), "--netlist", str(tmp_path / "none.spice"),
             "--dir", str(tmp_path), "--corner", "tt"]]
    results = []
    for argv in runs:
        code = bias.main(argv)
        captured = capsys.readouterr()
        results.append((argv[0], code, captured.err.strip().splitlines()[-1], figures(captured.out)))
    for command, code, message, found in results:
        print(f"{command}: exit {code}, {message}")
        assert code == 1 and found == {}


def rise(deck):
    return float(re.search(r"PWL\(0 0 (\S+)p", deck).group(1)) * 1e-12


def ramp_output(gates=(1.2, 1.2, 1.25), diodes=(0.72, 0.72), comparator=((1.5, 1.4), (1.3, 1.2))):
    """Ramp tables whose highest gate is GATES of the fast, slow and open run, Q1's VCE DIODES, and
    the peak VCE of the comparator's XQK and XQF in COMPARATOR, fast then slow ramp."""
    def writer(deck, folder):
        good_output(deck, folder)
        if "tran" not in deck:
            return
        ramp = FAST if rise(deck) == FAST.rise else SLOW
        opened = "Vibt " not in deck
        gate = gates[2] if opened else gates[0] if ramp is FAST else gates[1]
        diode = diodes[0] if ramp is FAST else diodes[1]
        keep, follower = comparator[0] if ramp is FAST else comparator[1]
        time = np.linspace(0, ramp.stop, 3001)
        scale = np.clip(time / ramp.rise, 0, 1)

        # the comparator's VCEs peak halfway up the ramp, on a time point
        peak = 1 - np.abs(2 * scale - 1)
        columns = {"i(Vibt)": 100e-6 * scale, "i(Vibk)": 10e-6 * scale,
                   "v(xbias.e1)": diode * scale, "v(xbias.e2)": 0.67 * scale,
                   "v(VCC)": 3.3 * scale, "v(xdut.ka)": 0.8 + keep * peak, "v(xdut.kb)": 0.8 + 0 * time,
                   "v(xdut.fe)": 3.3 * scale - follower * peak}
        names = re.search(r"wrdata ramp.txt (.*)", deck).group(1).split()
        for name in names:
            if name.startswith("v(xdut.") and name not in columns:
                columns[name] = (gate if name == "v(xdut.qb_o)" else 0.5) * scale
        write_table(folder / "ramp.txt", names, zip(time, *(columns[name] for name in names)))
    return writer


def run_startup(tmp_path, monkeypatch, capsys, writer):
    monkeypatch.setattr(bias.cmp, "run", fake_run(writer))
    code = bias.main(["startup", "--header", str(header(tmp_path)), "--netlist", str(stand_in(tmp_path)),
                      "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


@pytest.mark.parametrize("gates, diodes, comparator", [
    ((1.2, 1.1, 1.25), (0.72, 0.71), ((1.61, 1.5), (1.2, 1.3))),
    ((1.1, 1.2, 1.05), (0.71, 0.72), ((1.2, 1.3), (1.5, 1.61))),
    ((1.2, 1.1, 1.25), (0.72, 0.71), ((1.5, 1.59), (1.2, 1.3))),
])
def test_startup_on_stand_in_output(tmp_path, monkeypatch, capsys, gates, diodes, comparator):
    code, found, _ = run_startup(tmp_path, monkeypatch, capsys, ramp_output(gates, diodes, comparator))
    print(f"gates {gates}, Q1 {diodes}, comparator {comparator}: exit {code}, {found}")
    assert code == 0
    assert found["settle_fast_us"] == pytest.approx(0.98, abs=2e-3)
    assert found["settle_slow_ms"] == pytest.approx(0.98, abs=2e-3)
    assert found["start_error"] == 0
    assert found["gate_max"] == pytest.approx(max(gates[:2])) and found["gate_open"] == pytest.approx(gates[2])
    assert found["vce_max"] == pytest.approx(max(diodes))

    # the comparator's largest VCE of each ramp, over both devices, and of both ramps
    assert found["cmp_vce_fast"] == pytest.approx(max(comparator[0]), abs=2e-3)
    assert found["cmp_vce_slow"] == pytest.approx(max(comparator[1]), abs=2e-3)
    assert found["cmp_vce_max"] == pytest.approx(max(max(comparator[0]), max(comparator[1])), abs=2e-3)

    # every ramp integrates with Gear, and the open run leaves IBT of the comparator open
    decks = {path.parent.name: path.read_text() for path in (tmp_path / "runs").glob("*/deck.sp")}
    assert all(".options method=gear" in decks[name] for name in ("ramp_fast", "ramp_slow", "ramp_fast_open"))
    assert "Vibt " not in decks["ramp_fast_open"] and " open_ibt " in decks["ramp_fast_open"]
    assert "Bckp CKP 0 V=max(v(VCC)-0.45,0)" in decks["ramp_slow"]


def cut_fast_ramp(deck, folder):
    ramp_output()(deck, folder)
    if "tran" in deck and rise(deck) == FAST.rise:
        lines = (folder / "ramp.txt").read_text().splitlines()
        (folder / "ramp.txt").write_text("\n".join(lines[:1500]) + "\n")


def garbled_slow_ramp(deck, folder):
    ramp_output()(deck, folder)
    if "tran" in deck and rise(deck) == SLOW.rise:
        path = folder / "ramp.txt"
        path.write_text(path.read_text().replace("e-04", "e-O4", 1))


def no_ramp_output(deck, folder):
    good_output(deck, folder)


@pytest.mark.parametrize("writer", [cut_fast_ramp, garbled_slow_ramp, no_ramp_output])
def test_startup_on_unusable_output_fails_without_figures(tmp_path, monkeypatch, capsys, writer):
    code, found, err = run_startup(tmp_path, monkeypatch, capsys, writer)
    print(f"{writer.__name__}: exit {code}, {err.strip().splitlines()[-1]}")
    assert code == 1 and found == {}


def test_hand_on_stand_in_output(tmp_path, monkeypatch, capsys):
    path = tmp_path / "header.spice"
    path.write_text(".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.temp 25\n")
    estimate = bias.hand_current(bias.header_facts(path), cmp.intent(cmp.bias_cell()), bias.head_resistance())
    monkeypatch.setattr(bias.cmp, "run", fake_run(good_output))
    code = bias.main(["hand", "--header", str(path), "--netlist", str(stand_in(tmp_path)),
                      "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    found = figures(capsys.readouterr().out)
    print(f"exit {code}: {found}, estimate {estimate * 1e6:.4f} uA")
    assert code == 0
    assert found["hand_current"] == pytest.approx(estimate * 1e6, abs=1e-3)
    assert found["sim_current"] == pytest.approx(10.0)
    assert found["hand_ratio"] == pytest.approx(10e-6 / estimate, abs=1e-4)


def test_hand_on_garbled_output_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "header.spice"
    path.write_text(".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.temp 25\n")
    monkeypatch.setattr(bias.cmp, "run", fake_run(garbled))
    code = bias.main(["hand", "--header", str(path), "--netlist", str(stand_in(tmp_path)),
                      "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    captured = capsys.readouterr()
    print(f"garbled supply sweep: exit {code}, {captured.err.strip().splitlines()[-1]}")
    assert code == 1 and figures(captured.out) == {}


# ngspice
def test_failing_ngspice_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    netlist = stand_in(tmp_path, text=STAND_IN.replace("npn13G2 Nx=1", "npn13G2 Nx=1\nXU1 e1 VSS nomodel", 1))
    schematic = tmp_path / "schematic.spice"
    bias.main(["schematic", "--out", str(schematic)])
    netlist.write_text(netlist.read_text().split(".subckt zi_cmp_ms")[0]
                       + ".subckt zi_cmp_ms" + schematic.read_text().split(".SUBCKT zi_cmp_ms")[1])
    code = bias.main(["currents", "--netlist", str(netlist), "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    captured = capsys.readouterr()
    print(f"bias cell with an unknown subcircuit: exit {code}, {captured.err.strip().splitlines()[-1]}")
    assert code == 1 and figures(captured.out) == {}


def test_currents_at_tt_on_the_schematic(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    netlist = tmp_path / "schematic.spice"
    assert bias.main(["schematic", "--out", str(netlist)]) == 0
    code = bias.main(["currents", "--netlist", str(netlist), "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    captured = capsys.readouterr()
    found = figures(captured.out)
    print(f"exit {code}: {found}")
    assert code == 0

    # the schematic study: IBT 99.8 uA, IBK 10.03 uA, IBT pin about 2.22 V, IBK pin 0.90 to 0.97 V,
    # about 1 % over VCC +-5 %, IBT flat within 0.3 % from 1.8 to 2.5 V
    assert found["ibt"] == pytest.approx(99.8, rel=0.03)
    assert found["ibk"] == pytest.approx(10.03, rel=0.03)
    assert abs(found["ibt_error"]) < 3 and abs(found["ibk_error"]) < 3
    assert found["ibt_pin_v"] == pytest.approx(2.22, rel=0.03)
    assert 0.87 < found["ibk_pin_v"] < 1.0
    assert 0.5 < found["ibt_vcc_change"] < 2 and 0.5 < found["ibk_vcc_change"] < 2
    assert found["ibt_window_change"] < 1 and found["ibk_window_change"] < 0.5
    assert found["window_margin"] > 0
    assert 0.6 < found["vce_max"] < 0.8
    assert found["thin_oxide_devices"] == 0
