# Hand calculations of t_charge and t_rec

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import hand  # noqa: E402
import rate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "hand"
WANTED = ("cje", "pe", "me", "tf", "re", "is", "cbeo")


def small_card(name="model.lib"):
    return hand.read_model(CASES / name, "npnsmall")


# Model card
def test_card_reads_the_named_device_only():
    card = small_card()
    print(f"{card.model}: {sorted(card.values)}")
    assert card.model == "npnsmall_vbic"
    assert card.instance == "Qdev"
    assert card.params["nx"] == "1"
    assert card.params["el"] == "le*1e6"
    assert card.values["cje"] == "8.0E-15*(Nx*0.25)*vbic_cje"


@pytest.mark.parametrize("section, cje, re", [("hbt_typ", 2.0e-15, 32.0), ("hbt_wcs", 2.34e-15, 40.64)])
def test_card_values_at_each_corner(section, cje, re):
    factors = hand.read_corner(CASES / "corner.lib", section)
    values = hand.model_values(small_card(), factors, 125, nx=1, wanted=WANTED)
    print(f"{section}: cje {values['cje'].value:.4g}, re {values['re'].value:.4g}, tf {values['tf'].value:.5g}")
    assert values["cje"].value == pytest.approx(cje)
    assert values["re"].value == pytest.approx(re)
    assert values["cje"].factors == {"vbic_cje": factors["vbic_cje"]}

    # 2e-13 * (398 / 300) ** 0.7, worked by hand
    assert values["tf"].value == pytest.approx(2.43756e-13, rel=1e-5)
    assert values["cbeo"].value == pytest.approx(2e-15)


def test_card_takes_nx_from_the_caller():
    factors = hand.read_corner(CASES / "corner.lib", "hbt_typ")
    values = hand.model_values(small_card(), factors, 27, nx=4, wanted=("cje", "re", "width"))
    print(f"Nx = 4: cje {values['cje'].value:.4g}, re {values['re'].value:.4g}")
    assert values["cje"].value == pytest.approx(8e-15)
    assert values["re"].value == pytest.approx(8.0)
    assert values["width"].value == pytest.approx(1.92)


def test_missing_parameter_fails():
    factors = hand.read_corner(CASES / "corner.lib", "hbt_typ")
    with pytest.raises(hand.ModelError, match="no parameter ikf"):
        hand.model_values(small_card(), factors, 27, wanted=("cje", "ikf"))


@pytest.mark.parametrize("name, message", [("model_unbalanced.lib", "unreadable expression"),
                                           ("model_unknown_name.lib", "unknown name vbic_rex")])
def test_garbled_expression_fails(name, message):
    factors = hand.read_corner(CASES / "corner.lib", "hbt_typ")
    with pytest.raises(hand.ModelError, match=message):
        hand.model_values(small_card(name), factors, 27, wanted=WANTED)


def test_unparsed_card_line_fails():
    with pytest.raises(hand.ModelError, match="unparsed text"):
        small_card("model_no_equals.lib")


@pytest.mark.parametrize("path, device, section, message", [
    ("nokit.lib", "npnsmall", "hbt_typ", "no such file"),
    ("model.lib", "npnnone", "hbt_typ", "no subcircuit npnnone"),
    ("corner.lib", "npnsmall", "hbt_bcs", "no section hbt_bcs"),
])
def test_missing_file_device_or_section_fails(path, device, section, message):
    with pytest.raises(hand.ModelError, match=message):
        if path == "corner.lib":
            hand.read_corner(CASES / path, section)
        else:
            hand.read_model(CASES / path, device)


def test_no_scaling_at_tnom():
    values = {name: hand.Source(value, "", {}) for name, value in {
        "is": 1e-17, "nf": 1.02, "ikf": 2e-3, "cje": 2e-15, "pe": 0.92, "me": 0.12, "aje": -0.5, "fc": 0.8,
        "cbeo": 0.2e-15, "tf": 0.2e-12, "re": 28.0, "rbi": 80.0, "rbx": 25.0, "cjc": 0.4e-15, "cjep": 0.9e-15,
        "pc": 0.56, "mc": 0.12, "cbco": 0.6e-15, "cjcp": 1.5e-15, "ps": 0.46, "ms": 0.23, "tnom": 27.0,
        "xis": 2.3, "ea": 1.056, "eaie": 1.056, "eaic": 1.12, "eais": 1.12, "xre": -0.42, "xrb": 0.9}.items()}
    device = hand.device_at(values, 27.0)
    hot = hand.device_at(values, 125.0)
    print(f"IS {device.values['is']:.4g} at 27 C, {hot.values['is']:.4g} at 125 C")
    assert device.values["is"] == pytest.approx(1e-17)
    assert device.pe == pytest.approx(0.92, abs=1e-6)
    assert device.cje == pytest.approx(2e-15, rel=1e-6)
    assert hot.values["is"] > 1e4 * device.values["is"]
    assert hot.pe < device.pe


# Hand values worked by hand
def test_depletion_both_sides_of_the_knee():
    # below FC * PE: 2 fF * (1 - 0.5 / 0.9) ** -0.12
    assert hand.depletion(0.5, 2e-15, 0.9, 0.12, 0.8) == pytest.approx(2.2044e-15, rel=1e-4)

    # above: 2 fF * 0.2 ** -1.12 * (1 - 0.896 + 0.12 * 0.85 / 0.9)
    assert hand.depletion(0.85, 2e-15, 0.9, 0.12, 0.8) == pytest.approx(2.6361e-15, rel=1e-4)


def test_equations_against_numbers_worked_by_hand():
    device = hand.Device(25.0, 0.025693, {"is": 1e-17})
    print("eq. (1), (5) and (4) at worked points")
    assert hand.equation_1(device, 2e-3) == pytest.approx(0.84605, rel=1e-4)
    assert hand.equation_5(10e-15, 0.1, 2e-3) == pytest.approx(1.0e-12)
    assert hand.equation_4(200, 20e-15, 10e-3, 0.025) == pytest.approx(7.2112e-12, rel=1e-4)
    assert hand.charge_time(30e-15, 0.3, 1.8e-3) == pytest.approx(5.0e-12)


def test_wiring_on_node_l_and_the_output_pair():
    path = CASES / "wiring.spice"
    print(f"l_m {hand.wiring_on(path, 'l_m') * 1e15:.2f} fF")
    assert hand.wiring_on(path, "l_m") == pytest.approx(3.0e-15)
    assert hand.wiring_on(path, "op_m", "on_m") == pytest.approx(5.5e-15)
    with pytest.raises(hand.cmp.BenchError, match="no capacitor on c1p_m"):
        hand.wiring_on(path, "c1p_m")


# Settling detector
def ramp_with_dip(depth):
    """0.5 V until 10 ps, 0.95 V from 20 ps, with a triangular dip of DEPTH at 60 to 64 ps."""
    time = np.linspace(0, 100e-12, 1001)
    signal = np.interp(time, [0, 10e-12, 20e-12, 60e-12, 62e-12, 64e-12, 100e-12],
                       [0.5, 0.5, 0.95, 0.95, 0.95 - depth, 0.95, 0.95])
    return time, signal


def test_settling_with_a_dip_just_inside_the_band():
    time, signal = ramp_with_dip(0.049)
    duration, final = hand.settling(time, signal, 5e-12, 100e-12)
    print(f"dip 49 mV: settled {duration * 1e12:.3f} ps after the start")
    assert final == pytest.approx(0.95)
    assert duration == pytest.approx(18.889e-12 - 5e-12, abs=1e-15)


def test_settling_with_a_dip_just_outside_the_band():
    time, signal = ramp_with_dip(0.051)
    duration, _ = hand.settling(time, signal, 5e-12, 100e-12)
    print(f"dip 51 mV: settled {duration * 1e12:.3f} ps after the start")
    assert duration == pytest.approx(62.0392e-12 - 5e-12, abs=1e-15)


def test_settling_from_above():
    time = np.linspace(0, 50e-12, 501)
    signal = np.interp(time, [0, 10e-12, 50e-12], [1.0, 0.8, 0.8])
    duration, _ = hand.settling(time, signal, 0, 50e-12)
    assert duration == pytest.approx(7.5e-12, abs=1e-15)


def test_settling_fails_outside_the_run_or_unsettled():
    time, signal = ramp_with_dip(0.0)
    with pytest.raises(hand.MeasureError, match="not the window"):
        hand.settling(time, signal, 5e-12, 120e-12)
    with pytest.raises(hand.MeasureError, match="empty"):
        hand.settling(time, signal, 50e-12, 50e-12)

    # still ramping 3 ps before the end of the window, so there is no final value
    with pytest.raises(hand.MeasureError, match="not settled"):
        hand.settling(time, signal, 5e-12, 20e-12, band=0.1)


# Picking the worst
@pytest.mark.parametrize("entries", [[(2e-12, "a"), (3e-12, "b")], [(3e-12, "b"), (2e-12, "a")]])
def test_greatest_in_both_orders(entries):
    assert hand.greatest(entries) == (3e-12, "b")


def test_greatest_of_nothing_fails():
    with pytest.raises(hand.MeasureError):
        hand.greatest([])


# Measures of a run
class Setup:
    positive, negative, emitter, tail, sinks = "op_m", "on_m", "l_m", "QTM", ("Q4M", "Q6M")


class Card:
    instance = "qnpn13g2"


def long_table(swap=False, rise=True):
    """A long run: latched +0.35 V, track from 60 ps, latch again from 200 ps.

    op - on falls through zero 17.5 ps after the rising crossing, and the latch
    pair's VBE steps from 0.6 V to 0.9 V over 4 ps after the falling crossing.
    SWAP exchanges op and on, so the higher output is the other one.
    """
    edge = hand.EDGE
    schedule = hand.Schedule("long", 0.0, 300e-12, (10e-12, 200e-12), (60e-12,))
    time = np.linspace(0, 300e-12, 3001)
    clock_points = [(0, 0.4), (10e-12, 0.4), (10e-12 + edge, -0.4), (60e-12, -0.4)]
    clock_points += [(60e-12 + edge, 0.4), (200e-12, 0.4)] if rise else [(200e-12, -0.4)]
    clock_points += [(200e-12 + edge, -0.4), (300e-12, -0.4)]
    clock = np.interp(time, *zip(*clock_points))
    difference = np.interp(time, [0, 77.5e-12, 97.5e-12, 300e-12], [0.35, 0.35, -0.05, -0.05])
    vbe = np.interp(time, [0, 217.5e-12, 221.5e-12, 300e-12], [0.6, 0.6, 0.9, 0.9])
    emitter = np.full_like(time, 2.4)
    base = emitter + vbe - np.abs(difference) / 2
    positive, negative = base + difference / 2, base - difference / 2
    if swap:
        positive, negative = negative, positive
    table = {"time": time, "v(ckp)": 2.6 + clock / 2, "v(ckn)": 2.6 - clock / 2, "v(xdut.op_m)": positive,
             "v(xdut.on_m)": negative, "v(xdut.l_m)": emitter}
    for device, current in (("qtm", 1.7e-3), ("q4m", 0.05e-3), ("q6m", 0.05e-3)):
        table[f"@q.xdut.x{device}.qnpn13g2[ic]"] = np.full_like(time, current)
    return table, schedule


@pytest.mark.parametrize("swap", [False, True])
def test_measure_takes_the_higher_output_either_way(swap):
    table, schedule = long_table(swap)
    result = hand.measure(table, schedule, Setup, Card)
    edge, recovery = result["charge"][0], result["recovery"][0]
    print(f"swap {swap}: t_charge {edge['t_charge'] * 1e12:.3f} ps, t_rec {recovery['t_rec'] * 1e12:.3f} ps")

    # 0.6 V to 0.9 V over 4 ps passes 0.85 V after 3.33 ps
    assert edge["t_charge"] == pytest.approx(4e-12 * 0.25 / 0.3, abs=2e-15)
    assert edge["vbe_initial"] == pytest.approx(0.6)
    assert edge["vbe_final"] == pytest.approx(0.9)
    assert edge["current"] == pytest.approx(1.8e-3)
    assert recovery["t_rec"] == pytest.approx(17.5e-12, abs=2e-15)
    assert recovery["swing"] == pytest.approx(0.35)

    # a straight fall from +0.35 V to -0.05 V over 20 ps passes 75 % and 25 % 10 ps apart
    assert recovery["tau"] == pytest.approx(10e-12 / math.log(3), abs=2e-15)


def test_measure_without_a_rising_clock_fails():
    table, schedule = long_table(rise=False)
    with pytest.raises(hand.MeasureError, match="CKP crossing"):
        hand.measure(table, schedule, Setup, Card)


def test_measure_of_a_short_run_fails():
    table, schedule = long_table()
    short = {name: values[:2500] for name, values in table.items()}
    with pytest.raises(hand.MeasureError, match="not the window"):
        hand.measure(short, schedule, Setup, Card)


# ngspice output
NAMES = ["v(ckp)", "v(ckn)"]


def test_missing_output_fails(tmp_path):
    with pytest.raises(rate.OutputError, match="no ngspice output"):
        hand.load(tmp_path, NAMES)


@pytest.mark.parametrize("text, message", [
    (" time v(ckp) v(ckn)\n 0 1 2\n 1e-12 1 nan-ish\n", "unparsed line"),
    (" time v(ckp)\n 0 1\n 1e-12 1\n", "columns"),
    (" time v(ckp) v(ckn)\n", "too short"),
])
def test_garbled_output_fails(tmp_path, text, message):
    (tmp_path / "out.txt").write_text(text)
    with pytest.raises(rate.OutputError, match=message):
        hand.load(tmp_path, NAMES)
