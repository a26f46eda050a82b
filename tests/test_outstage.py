# Output stage judging and measurement

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import outstage  # noqa: E402
import rate  # noqa: E402

VDD = 1.2
STEP = 1e-12


def npn(name, group, c, e):
    return {"name": name, "type": "npn13G2", "group": group, "nets": {"c": c, "b": "x", "e": e}}


def q_wave(period, latency, count, swing=1.0, wrong=None):
    """Ideal Q: full swing after each sample, one decision inverted when asked."""
    time_axis = np.arange(0, (count + 4) * period, STEP)
    q = np.zeros_like(time_axis)
    for index in range(count + 3):
        start = rate.sample_time(period, index) + latency
        high = rate.input_sign(index) > 0
        if index == wrong:
            high = not high
        level = VDD / 2 + (swing / 2 if high else -swing / 2) * VDD
        q[time_axis >= start] = level
    return time_axis, q


# Largest VCE
@pytest.mark.parametrize("order", [(1.2, 1.5), (1.5, 1.2)])
def test_largest_vce_takes_the_greater_device(order):
    print(f"VCE of QOLP, QOCP: {order}")
    devices = [npn("QOLP", "output", "a", "VSS"), npn("QOCP", "output", "b", "VSS"),
               {"name": "MP2", "type": "sg13_lv_pmos", "group": "cmos", "nets": {"d": "a", "g": "b", "s": "c", "b": "c"}}]
    voltage = {"a": np.array([0.0, order[0]]), "b": np.array([order[1], 0.0]), "VSS": np.zeros(2)}
    groups = outstage.largest_vce(devices, voltage, np.ones(2, dtype=bool))
    assert groups == {"output": (1.5, "QOLP" if order[0] > order[1] else "QOCP")}


def test_largest_vce_keeps_to_its_window():
    devices = [npn("QOSP", "output", "a", "VSS")]
    voltage = {"a": np.array([1.9, 1.1]), "VSS": np.zeros(2)}
    groups = outstage.largest_vce(devices, voltage, np.array([False, True]))
    print(f"window VCE {groups}")
    assert groups["output"][0] == pytest.approx(1.1)


@pytest.mark.parametrize("value, passes", [(1.599, True), (1.6, False), (1.601, False)])
def test_vce_limit(value, passes):
    print(f"VCE {value} V")
    assert outstage.vce_passes(value) is passes


# Highest gate
@pytest.mark.parametrize("order", [(1.0, 1.3), (1.3, 1.0)])
def test_highest_gate_takes_the_greater_net(order):
    print(f"peaks of yp_o, qb_o: {order}")
    voltage = {"yp_o": np.array([0.2, order[0], 0.1]), "qb_o": np.array([order[1], 0.0, 0.0])}
    net, value = outstage.highest_gate(voltage, ["qb_o", "yp_o"])
    assert value == pytest.approx(1.3)
    assert net == ("yp_o" if order[0] > order[1] else "qb_o")


@pytest.mark.parametrize("value, passes", [(1.32, True), (1.3209, True), (1.3211, False), (2.01, False)])
def test_gate_limit(value, passes):
    print(f"gate {value} V")
    assert outstage.gate_passes(value) is passes


def test_missing_gate_waveform_is_not_run():
    with pytest.raises(outstage.NotRun):
        outstage.highest_gate({"yp_o": np.zeros(3)}, ["yp_o", "yn_o"])
    with pytest.raises(outstage.NotRun):
        outstage.highest_gate({}, [])


# Q delay
def test_delay_from_the_clock_crossing():
    period, latency = 2e-9, 340e-12
    time_axis, q = q_wave(period, latency, 8)
    rise, fall = outstage.q_delays(time_axis, q, VDD, period, range(2, 7))
    print(f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    assert rise == pytest.approx(latency, abs=2 * STEP)
    assert fall == pytest.approx(latency, abs=2 * STEP)


def test_delay_refuses_a_wrong_direction():
    period = 2e-9
    time_axis, q = q_wave(period, 340e-12, 8, wrong=4)
    with pytest.raises(outstage.NotRun):
        outstage.q_delays(time_axis, q, VDD, period, range(2, 7))


def test_delay_refuses_a_flat_output():
    period = 2e-9
    time_axis = np.arange(0, 10 * period, STEP)
    with pytest.raises(outstage.NotRun):
        outstage.q_delays(time_axis, np.full_like(time_axis, VDD), VDD, period, range(2, 7))


# Q rate judging
def test_clean_q_passes():
    period, latency = 1e-9, 340e-12
    time_axis, q = q_wave(period, latency, rate.FIRST + rate.DECISIONS)
    errors, smallest = outstage.q_errors(time_axis, q, VDD, period, latency)
    print(f"errors {errors}, smallest margin {smallest:.3f} V")
    assert errors == []
    assert smallest == pytest.approx(VDD / 2)


@pytest.mark.parametrize("swing, passes", [(0.61, True), (0.59, False)])
def test_q_margin_just_past_the_limit(swing, passes):
    period, latency = 1e-9, 340e-12
    time_axis, q = q_wave(period, latency, rate.FIRST + rate.DECISIONS, swing=swing)
    errors, smallest = outstage.q_errors(time_axis, q, VDD, period, latency)
    print(f"swing {swing} VDD: {len(errors)} errors, smallest margin {smallest:.3f} V")
    assert (errors == []) is passes


def test_one_wrong_decision_fails():
    period, latency = 1e-9, 340e-12
    time_axis, q = q_wave(period, latency, rate.FIRST + rate.DECISIONS, wrong=rate.FIRST + 10)
    errors, _ = outstage.q_errors(time_axis, q, VDD, period, latency)
    print(f"errors {errors}")
    assert errors == [rate.FIRST + 10]


def test_short_run_is_not_run():
    period, latency = 1e-9, 340e-12
    time_axis, q = q_wave(period, latency, rate.FIRST + rate.DECISIONS)
    keep = time_axis < outstage.judge_moment(period, rate.FIRST + rate.DECISIONS - 1, latency) - STEP
    with pytest.raises(outstage.NotRun):
        outstage.q_errors(time_axis[keep], q[keep], VDD, period, latency)


def test_rate_list_bisects_in_a_fixed_count():
    periods = outstage.QPERIODS
    print(f"{len(periods)} periods, {periods[0]:g} s to {periods[-1]:g} s")
    assert list(periods) == sorted(set(periods))
    assert rate.run_count(len(periods)) == 6
    assert periods[1] - periods[0] == pytest.approx(20e-12)


# ngspice output
def test_output_that_stops_early_is_not_run():
    with pytest.raises(outstage.NotRun):
        outstage.covers(np.array([0.0, 1e-9, 2e-9]), 3e-9)
    outstage.covers(np.array([0.0, 1e-9, 3e-9]), 3e-9)


@pytest.mark.parametrize("text", [None, "", "time v(q) i(vdd)\n0 1.2 1e-6\n1e-9 nan 1e-6\n2e-9 1.2 1e-6\n",
                                  "time v(q) i(vdd)\n0 1.2 1e-6\n1e-9 1.2x 1e-6\n2e-9 1.2 1e-6\n",
                                  "time v(qp) i(vdd)\n0 1.2 1e-6\n1e-9 1.2 1e-6\n2e-9 1.2 1e-6\n"])
def test_missing_or_garbled_output_is_not_run(tmp_path, monkeypatch, text):
    folder = tmp_path / "run"

    # Stand in for ngspice: write the log and the given output
    def fake_run(deck, where, outputs=()):
        where.mkdir(parents=True)
        (where / "ngspice.log").write_text("No. of Data Rows : 3\n")
        if text is not None:
            (where / "out.txt").write_text(text)
        return ""

    monkeypatch.setattr(outstage.cmp, "run", fake_run)
    print(f"output {text!r}")
    with pytest.raises(outstage.NotRun):
        outstage.simulate("* deck\n", folder, ["v(q)", "i(vdd)"], 2e-9)


def test_stalled_run_is_not_run(tmp_path, monkeypatch):
    def fake_run(deck, where, outputs=()):
        where.mkdir(parents=True)
        (where / "out.txt").write_text("time v(q) i(vdd)\n0 1.2 1e-6\n1e-9 1.2 1e-6\n2e-9 1.2 1e-6\n")
        raise outstage.cmp.RunError(f"ngspice in {where}: Timestep too small")

    monkeypatch.setattr(outstage.cmp, "run", fake_run)
    with pytest.raises(outstage.NotRun):
        outstage.simulate("* deck\n", tmp_path / "run", ["v(q)", "i(vdd)"], 2e-9)


def test_levels_need_both_states():
    time_axis = np.array([0.0, 1.0, 2.0])
    voltage = {"Q": np.array([1.2, 1.2, 1.2]), "yp_o": np.array([0.5, 0.5, 0.5])}
    with pytest.raises(outstage.NotRun):
        outstage.settled_levels(time_axis, voltage, ["Q", "yp_o"], [0.5, 1.5], VDD)
    voltage["Q"] = np.array([0.0, 1.2, 0.0])
    levels = outstage.settled_levels(time_axis, voltage, ["Q"], [0.5, 1.5], VDD)
    print(f"levels {levels}")
    assert levels["Q"] == {"1": 1.2, "0": 0.0}


def test_deck_stop_is_not_rounded_below_the_request():
    stop = outstage.judge_moment(3.3e-9, rate.FIRST + rate.DECISIONS - 1, 558e-12) + 3.3e-9
    tran = next(line for line in outstage.controls(1e-11, stop, ["v(q)"]) if line.startswith("tran"))
    print(f"{tran} for {stop:.12g} s")
    outstage.covers(np.array([0.0, float(tran.split()[2])]), stop)


# Operating-point command on a short run
def test_op_command(tmp_path, monkeypatch, capsys):
    print("python3 bench/outstage.py op --corner tt, with 0.3 ns long phases and three 0.6 ns slow periods")
    for name, value in (("OP_TRACK", 0.3e-9), ("OP_PERIODS", 4), ("SLOW_PERIOD", 0.6e-9), ("SLOW_PERIODS", 3),
                        ("MAXIMUM_STEP", 2e-12), ("RESULTS", tmp_path), ("KNOBS", {})):
        monkeypatch.setattr(outstage, name, value)
    status = outstage.main(["op", "--corner", "tt", "--runs", str(tmp_path)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "every VCE below 1.6 V" in printed
    deck = (tmp_path / "op_100_tt" / "deck.sp").read_text().splitlines()
    assert f".options {outstage.cmp.OPTIONS}" in deck
    assert any(line.startswith("Vckp CKP 0 PWL(0p {vcc-") for line in deck)
