# Subsampling judge and aperture delay

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import cmp  # noqa: E402
import rate  # noqa: E402
import subsample  # noqa: E402

CASES = ROOT / "tests" / "cases" / "subsample"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
PERIOD = 40e-12
DELAY = 7e-12


# Synthetic runs
def sampled(period=PERIOD, delay=DELAY, count=subsample.DECISIONS, first=subsample.FIRST):
    """Input at each sampling instant of the sine that the deck applies."""
    frequency = subsample.input_frequency(period)
    instants = {index: subsample.sample_time(period, index) - delay for index in range(first, first + count)}
    return {index: subsample.AMPLITUDE * math.sin(2 * math.pi * frequency * instant)
            for index, instant in instants.items()}


def waveforms(signs, period=PERIOD, swing=0.3, last=None):
    """Time, QP - QN and INP - INN, with decision n held for one period around its judge time."""
    last = last if last is not None else max(signs) + 3
    time = np.arange(0, last * period, period / 100)
    frequency = subsample.input_frequency(period)
    difference = subsample.AMPLITUDE * np.sin(2 * math.pi * frequency * time)
    decision = np.zeros_like(time)
    for index, sign in signs.items():
        middle = subsample.judge_time(period, index)
        held = (time >= middle - period / 2) & (time < middle + period / 2)
        decision[held] = (swing[index] if isinstance(swing, dict) else swing) * sign
    return time, decision, difference


def correct(inputs):
    return {index: 1 if value > 0 else -1 for index, value in inputs.items()}


def nearest_crossing(inputs):
    """Index of the sampled input closest to zero."""
    return min(inputs, key=lambda index: abs(inputs[index]))


def test_correct_stream_passes():
    print("judging a stream that follows the input")
    inputs = sampled()
    verdict = subsample.judge(*waveforms(correct(inputs)), PERIOD, DELAY)
    assert verdict.errors == [] and verdict.beat == []
    assert len(verdict.apart) == sum(1 for value in inputs.values() if abs(value) < subsample.BAND)
    assert verdict.smallest == pytest.approx(0.3)


@pytest.mark.parametrize("offset, counted", [(-1e-6, "errors"), (1e-6, "apart")])
def test_wrong_decision_just_past_band(offset, counted):
    inputs = sampled()
    first_beat = {index: value for index, value in inputs.items() if index < subsample.FIRST + subsample.BEAT}
    index = nearest_crossing(first_beat)
    band = abs(inputs[index]) + offset
    print(f"decisions {index} and {index + subsample.BEAT} wrong at {inputs[index] * 1e3:+.3f} mV "
          f"with a band of {band * 1e3:.3f} mV")

    # the same decision is wrong in both beat periods, as a threshold offset would make it
    signs = correct(inputs)
    pair = [index, index + subsample.BEAT]
    for wrong in pair:
        signs[wrong] = -signs[wrong]
    verdict = subsample.judge(*waveforms(signs), PERIOD, DELAY, band=band)
    errors = [entry[0] for entry in verdict.errors]
    if counted == "errors":
        assert errors == pair
    else:
        assert errors == [] and set(pair) <= {entry[0] for entry in verdict.apart}
    assert verdict.beat == []


@pytest.mark.parametrize("swing, fails", [(0.0999, True), (0.1001, False)])
def test_decision_just_past_minimum(swing, fails):
    print(f"every decision at {swing * 1e3:.1f} mV")
    inputs = sampled()
    verdict = subsample.judge(*waveforms(correct(inputs), swing=swing), PERIOD, DELAY)
    assert bool(verdict.errors) == fails


@pytest.mark.parametrize("order", ["small first", "small last"])
def test_smallest_decision_in_both_orders(order):
    print(f"two weak decisions outside the band, {order}")
    inputs = sampled()
    outside = [index for index, value in inputs.items() if abs(value) >= subsample.BAND]
    first, second = outside[3], outside[40]
    swing = {index: 0.3 for index in inputs}
    swing[first], swing[second] = (0.12, 0.2) if order == "small first" else (0.2, 0.12)
    verdict = subsample.judge(*waveforms(correct(inputs), swing=swing), PERIOD, DELAY)
    assert verdict.smallest == pytest.approx(0.12)


@pytest.mark.parametrize("step", [1, -1])
def test_beat_that_drifts_by_one_decision(step):
    print(f"the second beat period {'late' if step > 0 else 'early'} by one decision")
    inputs = sampled(count=subsample.DECISIONS + 2, first=subsample.FIRST - 1)
    signs = correct(inputs)
    drifted = {index: signs[index - step] if index >= subsample.FIRST + subsample.BEAT else signs[index]
               for index in range(subsample.FIRST, subsample.FIRST + subsample.DECISIONS)}
    verdict = subsample.judge(*waveforms(drifted), PERIOD, DELAY)

    # the displaced decisions lie within the band, so only the beat catches them
    assert verdict.errors == []
    assert len(verdict.beat) == 2


@pytest.mark.parametrize("margin, fails", [(-0.01, True), (0.01, False)])
def test_stream_just_past_last_decision(margin, fails):
    end = subsample.judge_time(PERIOD, subsample.FIRST + subsample.DECISIONS - 1) + margin * PERIOD
    print(f"judging a run that stops {margin:+.2f} periods from the last decision")
    time, decision, difference = waveforms(correct(sampled()))
    kept = time <= end
    if fails:
        with pytest.raises(rate.OutputError):
            subsample.judge(time[kept], decision[kept], difference[kept], PERIOD, DELAY)
    else:
        assert subsample.judge(time[kept], decision[kept], difference[kept], PERIOD, DELAY).errors == []


def test_short_stream_refused():
    print("judging one beat period only")
    inputs = sampled()
    with pytest.raises(subsample.SubsampleError):
        subsample.judge(*waveforms(correct(inputs)), PERIOD, DELAY, count=subsample.DECISIONS - 1)


def test_input_without_beat_refused():
    print("judging an input at the clock rate, which has no beat")
    inputs = sampled()
    time, decision, _ = waveforms(correct(inputs))
    difference = subsample.AMPLITUDE * np.sin(2 * math.pi * time / PERIOD)
    with pytest.raises(subsample.SubsampleError):
        subsample.judge(time, decision, difference, PERIOD, DELAY)


def test_swapped_inputs_fail():
    print("judging every decision inverted")
    inputs = sampled()
    signs = {index: -sign for index, sign in correct(inputs).items()}
    verdict = subsample.judge(*waveforms(signs), PERIOD, DELAY)
    assert len(verdict.errors) == subsample.DECISIONS - len(verdict.apart)


# Aperture delay
def first_order(frequency, pole, gain=4.0, points=subsample.AC_POINTS):
    axis = np.linspace(frequency / points, frequency, points)
    response = gain / (1 + 1j * axis / pole)
    return {"time": axis, "re": response.real, "im": response.imag}


def test_aperture_of_first_order_lag():
    # f_in = 25 GHz * 65 / 64 = 25.390625 GHz against a 20 GHz pole:
    # atan(1.26953) = 51.773 deg, and 51.773 / 360 / 25.390625 GHz = 5.664 ps
    print("aperture of a first-order lag with its pole at 20 GHz")
    delay = subsample.aperture(first_order(subsample.input_frequency(40e-12), 20e9), 25.390625e9)
    assert delay.seconds == pytest.approx(5.664e-12, abs=0.001e-12)
    assert delay.degrees == pytest.approx(51.773, abs=0.001)
    assert not delay.inverted


def test_aperture_keeps_delay_of_inverted_response():
    print("aperture of the same lag with the response inverted")
    table = first_order(25.390625e9, 20e9)
    table = {"time": table["time"], "re": -table["re"], "im": -table["im"]}
    delay = subsample.aperture(table, 25.390625e9)
    assert delay.seconds == pytest.approx(5.664e-12, abs=0.001e-12)
    assert delay.inverted


@pytest.mark.parametrize("periods, refused", [(0.499, False), (0.501, True)])
def test_aperture_just_past_half_period(periods, refused):
    print(f"a pure delay of {periods} input periods")
    frequency = 25.390625e9
    axis = np.linspace(frequency / subsample.AC_POINTS, frequency, subsample.AC_POINTS)
    response = 4.0 * np.exp(-2j * math.pi * axis * periods / frequency)
    table = {"time": axis, "re": response.real, "im": response.imag}
    if refused:
        with pytest.raises(subsample.SubsampleError):
            subsample.aperture(table, frequency)
    else:
        assert subsample.aperture(table, frequency).seconds == pytest.approx(periods / frequency)


@pytest.mark.parametrize("gain, refused", [(0.999, True), (1.001, False)])
def test_aperture_just_past_track_gain(gain, refused):
    print(f"a master that tracks with a gain of {gain}")
    frequency = 25.390625e9
    table = first_order(frequency, 1e15, gain=gain)
    if refused:
        with pytest.raises(subsample.SubsampleError):
            subsample.aperture(table, frequency)
    else:
        subsample.aperture(table, frequency)


def test_aperture_refuses_other_frequency():
    print("an AC run that ends 1 % below f_in")
    with pytest.raises(subsample.SubsampleError):
        subsample.aperture(first_order(25e9, 20e9), 25.390625e9 * 1.01)


# Command, with a stand-in for ngspice
def stand_in(corner, spoil=None, swapped=False, only=None):
    """Write the files of one subsampling run: a first-order track lag and ideal decisions.

    Decision n is held for one period around its judge time.
    """
    clocks = subsample.corner_clocks(corner)
    if only:
        clocks = {only: clocks[only]}
    pole = 30e9

    def run(deck, folder, timeout=1800, outputs=()):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        time = np.arange(0, subsample.stop_time(max(clocks.values())), min(clocks.values()) / 100)
        columns = []
        for name, period in clocks.items():
            frequency = subsample.input_frequency(period)
            table = first_order(frequency, pole)
            rows = [" frequency re im"] + [f" {f:.7e} {re:.7e} {im:.7e}"
                                            for f, re, im in zip(table["time"], table["re"], table["im"])]
            (folder / f"ac_{name}.txt").write_text("\n".join(rows) + "\n")
            delay = math.atan(frequency / pole) / (2 * math.pi * frequency)
            sign = -1 if swapped else 1
            index = np.round((time - subsample.judge_time(period, 0)) / period)
            instant = subsample.sample_time(period, 0) + index * period - delay
            decided = sign * 0.15 * np.sign(np.sin(2 * math.pi * frequency * instant))
            difference = subsample.AMPLITUDE * np.sin(2 * math.pi * frequency * time)
            columns += [2.5 + decided, 2.5 - decided, 2.05 + difference / 2, 2.05 - difference / 2]
        names = [probe for name in clocks for probe in subsample.probes(name)]
        lines = [" time " + " ".join(names)]
        lines += [" " + " ".join(f"{value:.7e}" for value in row) for row in zip(time, *columns)]
        (folder / "out.txt").write_text("\n".join(lines) + "\n")
        if spoil:
            spoil(folder)
        return ""

    return run


def command(tmp_path, monkeypatch, capsys, corner="tt", extra=(), **stand):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    only = extra[extra.index("--clock") + 1] if "--clock" in extra else None
    monkeypatch.setattr(cmp, "run", stand_in(corner, only=only, **stand))
    status = subsample.main(["subsample", "--corner", corner, "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path), *extra])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, {name: float(value) for name, value in FIGURE.findall(output.out)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_command_passes_ideal_decisions(tmp_path, monkeypatch, capsys, corner):
    status, figures = command(tmp_path, monkeypatch, capsys, corner)
    assert status == 0
    assert figures["subsample"] == 1 and figures["subsample_second"] == 1
    expected = {"tt": (25.0, 20.0), "ss": (18.018, 15.0376)}[corner]
    assert (figures["clock"], figures["clock_second"]) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("clock,printed,absent", [("spec", "subsample", "subsample_second"),
                                                   ("second", "subsample_second", "subsample")])
def test_command_runs_one_clock(tmp_path, monkeypatch, capsys, clock, printed, absent):
    print(f"--clock {clock} prints {printed} alone")
    status, figures = command(tmp_path, monkeypatch, capsys, extra=("--clock", clock))
    assert status == 0
    assert figures[printed] == 1 and absent not in figures


def test_command_fails_swapped_inputs(tmp_path, monkeypatch, capsys):
    status, figures = command(tmp_path, monkeypatch, capsys, swapped=True)
    assert status == 0
    assert figures["subsample"] == 0 and figures["subsample_second"] == 0
    assert figures["subsample_errors_second"] > 100


def spoil_file(name, action):
    def spoil(folder):
        path = Path(folder) / name
        if action == "missing":
            path.unlink()
        elif action == "garbled":
            lines = path.read_text().splitlines()
            lines[len(lines) // 2] = lines[len(lines) // 2].rsplit(" ", 1)[0] + " garbled"
            path.write_text("\n".join(lines) + "\n")
        elif action == "truncated":
            path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")
        else:
            path.write_text((CASES / action).read_text())
    return spoil


@pytest.mark.parametrize("name, action", [
    ("out.txt", "missing"), ("out.txt", "garbled"), ("out.txt", "truncated"),
    ("ac_second.txt", "missing"), ("ac_second.txt", "garbled"), ("ac_spec.txt", "ac_columns.txt"),
])
def test_command_fails_spoiled_output(tmp_path, monkeypatch, capsys, name, action):
    status, figures = command(tmp_path, monkeypatch, capsys, spoil=spoil_file(name, action))
    assert status == 1
    assert "subsample" not in figures and "subsample_second" not in figures


def test_command_needs_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    status = subsample.main(["subsample", "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path)])
    assert status == 1


def test_command_refuses_corner_without_clocks(tmp_path, monkeypatch, capsys):
    print("the ff corner, which has no subsampling clocks")
    with pytest.raises(subsample.SubsampleError):
        subsample.corner_clocks("ff")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    status = subsample.main(["subsample", "--corner", "ff", "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path)])
    assert status == 1


def test_deck_holds_both_clocks(tmp_path):
    print("writing the tt deck")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    bench = subsample.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = bench.deck(subsample.char_search.full_variant(), subsample.corner_clocks("tt"))
    assert deck.splitlines()[0].startswith("zi_cmp_ms subsampling at 25 GHz, 20 GHz")
    assert "SIN({vcc-1.25} 0.01 2.5390625e+10)" in deck and "SIN({vcc-1.25} -0.01 2.03125e+10)" in deck
    assert "PULSE({vcc-0.45} {vcc-0.85} 30p 10p 10p 10p 40p)" in deck
    assert deck.index("ac lin 64 ") < deck.index("tran ")
    assert ".ic" not in deck
