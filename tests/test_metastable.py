# Latch regeneration and metastability fits

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import metastable  # noqa: E402
import rate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "metastable"
SAMPLE = CASES / "settled_0_tt_overdrive_1uV.txt"
SAMPLE_CASE = metastable.Case("tt", "0", "settled")

RATE = 0.3e12
CROSSING = 100e-12
EDGE = 10e-12
SWING = 0.36
STEP = 0.2e-12


def trajectory(amplitude, rate_=RATE, swing=SWING, residual=0.0, step=STEP, stop=300e-12):
    """op_m - on_m of an ideal latch: exponential growth from the crossing, limited by tanh."""
    time_axis = CROSSING + step * np.arange(-round(EDGE / step), round((stop - CROSSING) / step))
    growth = amplitude * np.exp(rate_ * (time_axis - CROSSING))
    decay = residual * np.exp(-np.clip(time_axis - CROSSING, 0, None) / 2e-12)
    return time_axis, swing * np.tanh(growth / swing) + decay


def synthetic_waves(amplitude, **options):
    time_axis, difference = trajectory(amplitude, **options)
    return metastable.Waves(CROSSING, time_axis, difference, abs(float(difference[-1])),
                            1 if difference[-1] > 0 else -1)


# Regeneration fit
LOW = metastable.HIGH_FRACTION * SWING * math.exp(-metastable.SPAN)


@pytest.mark.parametrize("amplitude", [1e-6, -1e-6, 3e-5])
def test_regeneration_recovers_a_known_rate(amplitude):
    print(f"fitting an exponential of {RATE * 1e-12:g} per ps from {amplitude * 1e6:g} uV")
    time_axis, difference = trajectory(amplitude, residual=2e-4)
    fit = metastable.regeneration(time_axis, difference, CROSSING, SWING)
    assert fit.rate == pytest.approx(RATE, rel=0.01)
    assert fit.sign == (1 if amplitude > 0 else -1)
    assert fit.amplitude(CROSSING) == pytest.approx(amplitude, rel=0.05)
    assert fit.high == pytest.approx(metastable.HIGH_FRACTION * SWING)
    assert fit.low == pytest.approx(LOW)


@pytest.mark.parametrize("factor, refused", [(0.99, True), (1.01, False)])
def test_regeneration_span_just_too_short_fails(factor, refused):
    span = metastable.LEAST_SPAN * factor
    print(f"fit window of {span:.3f} e-folds")
    time_axis, difference = trajectory(1e-6)
    if refused:
        with pytest.raises(metastable.FitError, match="e-folds"):
            metastable.regeneration(time_axis, difference, CROSSING, SWING, span)
    else:
        assert metastable.regeneration(time_axis, difference, CROSSING, SWING, span).rate > 0


@pytest.mark.parametrize("factor, refused", [(0.99, False), (1.01, True)])
def test_regeneration_start_just_too_close_to_the_initial_imbalance_fails(factor, refused):
    amplitude = LOW / metastable.LOW_FACTOR * factor
    print(f"initial imbalance {amplitude * 1e3:.4f} mV against a window from {LOW * 1e3:.4f} mV")
    time_axis, difference = trajectory(amplitude)
    if refused:
        with pytest.raises(metastable.FitError, match="times below"):
            metastable.regeneration(time_axis, difference, CROSSING, SWING)
    else:
        assert metastable.regeneration(time_axis, difference, CROSSING, SWING).rate == pytest.approx(RATE, rel=0.01)


@pytest.mark.parametrize("step, refused", [(1.7e-12, False), (1.75e-12, True)])
def test_regeneration_with_one_sample_too_few_fails(step, refused):
    print(f"fit window sampled every {step * 1e12:g} ps, {metastable.LEAST_POINTS} samples needed")
    time_axis, difference = trajectory(1e-6, step=step)
    if refused:
        with pytest.raises(metastable.FitError, match=f"{metastable.LEAST_POINTS - 1} samples"):
            metastable.regeneration(time_axis, difference, CROSSING, SWING)
    else:
        fit = metastable.regeneration(time_axis, difference, CROSSING, SWING)
        assert fit.points == metastable.LEAST_POINTS
        assert fit.rate == pytest.approx(RATE, rel=0.01)


def test_regeneration_that_turns_back_fails():
    print("refusing a trajectory that changes sign inside the window")
    time_axis, difference = trajectory(1e-6)
    window = (time_axis > CROSSING + 30e-12) & (time_axis < CROSSING + 31e-12)
    difference[window] = -difference[window]
    with pytest.raises(metastable.FitError):
        metastable.regeneration(time_axis, difference, CROSSING, SWING)


def test_regeneration_that_never_grows_fails():
    print("refusing a trajectory that stays small")
    time_axis, difference = trajectory(1e-6, stop=120e-12)
    with pytest.raises(metastable.FitError, match="never passes"):
        metastable.regeneration(time_axis, difference, CROSSING, SWING)


@pytest.mark.parametrize("order", [1, -1])
def test_initial_imbalance_takes_the_least(order):
    print(f"least |op_m - on_m| after the crossing, values in {'rising' if order > 0 else 'falling'} order")
    time_axis = np.array([90, 100, 101, 102, 103, 104, 105, 110]) * 1e-12
    inside = [2e-4, -7e-4, 3e-4, -4e-5, 5e-5, 4e-4][::order]
    difference = np.array([1e-6, *inside, 1e-6])
    assert metastable.initial_imbalance(time_axis, difference, CROSSING, 105e-12) == pytest.approx(4e-5)


@pytest.mark.parametrize("time_axis, difference", [
    (np.array([0.0, 1e-12, 2e-12]), np.array([0.0, math.nan, 0.1])),
    (np.array([0.0, 2e-12, 1e-12]), np.array([0.0, 0.01, 0.1])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waves_fail(time_axis, difference):
    print("refusing waves with a NaN, time running back or a single sample")
    with pytest.raises(metastable.FitError):
        metastable.resolution_time(time_axis, difference, 0.0)


# Resolution time
def test_resolution_time_of_a_known_trajectory():
    amplitude = 1e-5
    time_axis, difference = trajectory(amplitude)
    expected = math.log(SWING * math.atanh(metastable.LEVEL / SWING) / amplitude) / RATE
    print(f"resolution time {expected * 1e12:.3f} ps expected")
    found, sign = metastable.resolution_time(time_axis, difference, CROSSING)
    assert sign == 1
    assert found == pytest.approx(expected, abs=0.02e-12)


def test_resolution_level_just_out_of_reach_fails():
    time_axis, difference = trajectory(-1e-5)
    top = float(np.abs(difference).max())
    print(f"level just above the largest |op_m - on_m| of {top * 1e3:.1f} mV")
    assert metastable.resolution_time(time_axis, difference, CROSSING, top * 0.999)[1] == -1
    with pytest.raises(metastable.FitError, match="stays below"):
        metastable.resolution_time(time_axis, difference, CROSSING, top * 1.001)


# Log-linear fit
START, SLOPE = -6e-12, 3.3e-12
OVERDRIVES = [1e-6, 2e-6, 5e-6, 1e-5, 2e-5, 5e-5, 1e-4]


def curve(overdrives):
    return [START + SLOPE * math.log(1 / value) for value in overdrives]


@pytest.mark.parametrize("order", [1, -1])
def test_log_linear_recovers_known_constants_in_either_order(order):
    print(f"fitting t0 {START * 1e12:g} ps and slope {SLOPE * 1e12:g} ps, points in order {order}")
    overdrives = OVERDRIVES[::order]
    fit = metastable.log_linear(overdrives, curve(overdrives))
    assert fit.start == pytest.approx(START, abs=1e-16)
    assert fit.slope == pytest.approx(SLOPE, rel=1e-9)
    assert fit.residual < 1e-18
    assert fit.points == len(OVERDRIVES)


@pytest.mark.parametrize("order", [1, -1])
def test_log_linear_residual_names_the_worst_point(order):
    times = curve(OVERDRIVES)
    times[2] += 0.5e-12
    fit = metastable.log_linear(OVERDRIVES[::order], times[::order])
    print(f"residual {fit.residual * 1e12:.3f} ps with one point 0.5 ps off")
    assert 0.3e-12 < fit.residual < 0.5e-12


def test_log_linear_of_synthetic_latch_matches_its_rate():
    print("log-linear slope of an ideal latch equals the inverse of its rate")
    times = [metastable.resolution_time(*trajectory(2.7 * value), CROSSING)[0] for value in OVERDRIVES]
    assert metastable.log_linear(OVERDRIVES, times).slope == pytest.approx(1 / RATE, rel=0.005)


@pytest.mark.parametrize("overdrives, times", [
    (OVERDRIVES[:metastable.LEAST_FIT_POINTS - 1], curve(OVERDRIVES[:metastable.LEAST_FIT_POINTS - 1])),
    ([1e-6, 1e-6, 5e-6, 1e-5, 2e-5], curve([1e-6, 1e-6, 5e-6, 1e-5, 2e-5])),
    ([0.0, 2e-6, 5e-6, 1e-5, 2e-5], [40e-12, 36e-12, 33e-12, 31e-12, 29e-12]),
    (OVERDRIVES, curve(OVERDRIVES)[:-1] + [math.nan]),
    (OVERDRIVES, curve(OVERDRIVES)[::-1]),
    (OVERDRIVES, curve(OVERDRIVES)[:-1]),
])
def test_log_linear_refuses_bad_points(overdrives, times):
    print(f"refusing {len(overdrives)} overdrives against {len(times)} times")
    with pytest.raises(metastable.FitError):
        metastable.log_linear(overdrives, times)


def test_log_linear_takes_the_least_count():
    count = metastable.LEAST_FIT_POINTS
    print(f"{count} points are enough")
    assert metastable.log_linear(OVERDRIVES[:count], curve(OVERDRIVES[:count])).points == count


# Threshold steps
def test_crossing_point_of_a_line():
    print("zero of the line through (1 mV, -2 mV) and (2 mV, +3 mV)")
    assert metastable.crossing_point((1e-3, -2e-3), (2e-3, 3e-3)) == pytest.approx(1.4e-3)
    assert metastable.crossing_point((2e-3, 3e-3), (1e-3, -2e-3)) == pytest.approx(1.4e-3)


@pytest.mark.parametrize("first, second", [((1e-3, 1e-3), (1e-3, 2e-3)), ((1e-3, 2e-3), (2e-3, 2e-3)),
                                           ((1e-3, math.nan), (2e-3, 1e-3))])
def test_crossing_point_of_equal_or_garbled_points_fails(first, second):
    print(f"refusing a step through {first} and {second}")
    with pytest.raises(metastable.FitError):
        metastable.crossing_point(first, second)


@pytest.mark.parametrize("order", [1, -1])
def test_common_time_step_finds_the_threshold(order):
    threshold, gain = 1.1234567e-3, 2.7
    pair = [(value, synthetic_waves(gain * (value - threshold))) for value in (1.1e-3, 1.2e-3)][::order]
    found = metastable.common_time_step(*pair)
    print(f"threshold {found * 1e3:.7f} mV against {threshold * 1e3:.7f} mV")
    assert found == pytest.approx(threshold, abs=0.05e-6)


class FakeBench(metastable.Bench):
    """Bench whose runs are an ideal latch with a threshold and gain."""

    def __init__(self, threshold, gain=2.7):
        super().__init__(ROOT / "build" / "metastable" / "unused")
        self.level, self.gain, self.inputs = threshold, gain, []

    def simulate(self, case, value, label):
        self.inputs.append(value)
        return synthetic_waves(self.gain * (value - self.level))


@pytest.mark.parametrize("threshold", [-6.25e-3, -1.234567e-3, 0.0123e-3, 4.321e-3, 6.25e-3])
def test_threshold_search_in_a_fixed_count(threshold):
    bench = FakeBench(threshold)
    found, gain = bench.threshold(SAMPLE_CASE)
    print(f"threshold {found * 1e3:+.7f} mV in {len(bench.inputs)} runs, gain {gain:.3f}")
    assert found == pytest.approx(threshold, abs=1e-9)
    assert gain == pytest.approx(2.7, rel=1e-3)
    assert len(bench.inputs) == rate.run_count(len(metastable.THRESHOLDS)) + 4


@pytest.mark.parametrize("threshold", [-6.31e-3, 6.31e-3])
def test_threshold_just_outside_the_list_fails(threshold):
    print(f"threshold {threshold * 1e3:+g} mV lies outside the bisection list")
    with pytest.raises(metastable.FitError, match="outside the list"):
        FakeBench(threshold).threshold(SAMPLE_CASE)


def test_sweep_of_an_ideal_latch(tmp_path):
    print("full sweep of an ideal latch: rate, slope and t_charge")
    bench = FakeBench(0.37e-3)
    result = bench.sweep(SAMPLE_CASE)
    assert result["rate"] == pytest.approx(RATE, rel=0.01)
    assert result["slope"] == pytest.approx(1 / RATE, rel=0.01)
    assert abs(result["charge"]) < 0.2e-12
    assert result["clocks"][0]["period"] == 40e-12
    assert len(bench.inputs) == rate.run_count(len(metastable.THRESHOLDS)) + 4 + len(metastable.OVERDRIVES)


# Rates
def test_equation_7_by_hand():
    frequency, growth, charge = 25e9, 0.3e12, 3e-12
    expected = 25e9 * math.exp(-0.3e12 * (20e-12 - 3e-12))
    print(f"M_n {expected:.4g} per s")
    assert metastable.equation_7(frequency, growth, charge) == pytest.approx(expected)


@pytest.mark.parametrize("frequency, growth, charge", [(0, 0.3e12, 3e-12), (25e9, -0.3e12, 3e-12),
                                                        (25e9, 0.3e12, math.nan)])
def test_equation_7_refuses_bad_inputs(frequency, growth, charge):
    with pytest.raises(metastable.FitError):
        metastable.equation_7(frequency, growth, charge)


def test_curve_rate_by_hand_and_at_its_ceiling():
    fit = metastable.LogFit(START, SLOPE, 0.0, 7)
    critical = math.exp(-(20e-12 - START) / SLOPE)
    print(f"critical overdrive {critical * 1e6:.4g} uV at 25 GHz")
    assert metastable.curve_rate(25e9, fit) == pytest.approx(25e9 * critical / metastable.INPUT_RANGE)
    assert metastable.curve_rate(25e9, fit, critical * 0.5) == 25e9


def test_latch_gain_by_hand():
    current, transconductance, gain = metastable.latch_gain(0.36, 25.0)
    print(f"{current * 1e3:.3f} mA, gm {transconductance * 1e3:.2f} mS, A {gain:.2f}")
    assert current == pytest.approx(0.36 / 210)
    assert gain == pytest.approx(0.36 / (2 * 8.617333e-5 * 298.15), rel=1e-6)


# ngspice output
def test_sample_output_reads():
    found = metastable.waves(SAMPLE_CASE, SAMPLE)
    print(f"crossing {found.crossing * 1e12:.2f} ps, swing {found.swing:.3f} V, sign {found.sign}")
    assert found.crossing == pytest.approx(SAMPLE_CASE.fall + SAMPLE_CASE.edge / 2, abs=0.1e-12)
    assert found.sign == 1 and 0.3 < found.swing < 0.45
    fit = metastable.regeneration(found.time, found.difference, found.crossing, found.swing)
    assert 0.2e12 < fit.rate < 0.4e12
    assert 30e-12 < metastable.resolution_time(found.time, found.difference, found.crossing)[0] < 50e-12


def test_missing_output_fails(tmp_path):
    print("refusing a run folder without out.txt")
    with pytest.raises(rate.OutputError, match="no ngspice output"):
        metastable.waves(SAMPLE_CASE, tmp_path / "out.txt")


@pytest.mark.parametrize("garble", ["word", "columns", "short", "early"])
def test_garbled_output_fails(tmp_path, garble):
    lines = SAMPLE.read_text().splitlines()
    if garble == "word":
        lines[40] = lines[40].replace(lines[40].split()[2], "garbled")
    elif garble == "columns":
        lines[0] = lines[0].replace("v(xdut.on_m)", "v(xdut.on_s)")
    elif garble == "short":
        lines = lines[:2]
    else:
        lines = lines[:len(lines) // 2]
    path = tmp_path / "out.txt"
    path.write_text("\n".join(lines) + "\n")
    print(f"refusing an output with a {garble} fault")
    with pytest.raises((rate.OutputError, metastable.FitError)):
        metastable.waves(SAMPLE_CASE, path)


def test_undecided_output_fails(tmp_path):
    print("refusing a run that ends below the resolution level")
    lines = SAMPLE.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    scaled = [" ".join([row[0], row[1], row[2], f"{3.0 + 0.01 * (float(row[3]) - float(row[4])):.9e}", "3.0"])
              for row in rows]
    path = tmp_path / "out.txt"
    path.write_text("\n".join([lines[0], *scaled]) + "\n")
    with pytest.raises(metastable.FitError, match="below"):
        metastable.waves(SAMPLE_CASE, path)


# Decks
def test_clocked_stimulus_timing():
    case = metastable.Case("tt", "0", "spec")
    lines = metastable.stimulus(case, 1.5e-6)
    print(lines[0][:120])
    assert "+7.500000000e-07" in lines[2] and "-7.500000000e-07" in lines[3]
    words = lines[0].split("PWL(")[1].replace("\n+", " ").rstrip(")").split()
    times = [float(word.rstrip("p")) for word in words[0::2]]
    assert all(level in ("{vcc-0.45}", "{vcc-0.85}") for level in words[1::2])
    assert times == sorted(times)
    assert times[-1] == pytest.approx(case.stop * 1e12)


def test_settled_stimulus_holds_the_input():
    case = metastable.Case("ss", "100", "settled")
    lines = metastable.stimulus(case, -2e-6)
    print(lines[2])
    assert lines[2].count("-1.000000000e-06") == 2
    assert case.period == 55.5e-12 and case.fall == metastable.SETTLED_TRACK


def test_unknown_condition_or_corner_fails():
    print("refusing the condition fast and the corner nokit")
    with pytest.raises(metastable.cmp.BenchError):
        metastable.case_of("tt", "0", "fast")
    with pytest.raises(metastable.cmp.BenchError):
        metastable.case_of("nokit", "0", "spec")


# Tables
@pytest.fixture(scope="module")
def ideal_results():
    results = []
    for corner in ("tt", "ss"):
        for variant in ("0", "50", "100"):
            for condition in metastable.CONDITIONS:
                results.append(FakeBench(0.234e-3).sweep(metastable.Case(corner, variant, condition)))
    return results


def test_rst_tables_of_a_full_set(ideal_results):
    text = metastable.rst_tables(ideal_results)
    print(text.splitlines()[0])
    assert text.count(".. list-table::") == 4
    assert "At the specification's clock:" in text and "At the cell's shortest period:" in text
    assert text.count("   * - ss") == 3 + 9 + 3 + 3


def test_rst_tables_of_a_partial_set_fail(ideal_results):
    print("refusing tables with the own start of ss at 100 uA missing")
    partial = [result for result in ideal_results if result["case"] != {"corner": "ss", "variant": "100",
                                                                         "condition": "own"}]
    with pytest.raises(metastable.cmp.BenchError, match="own"):
        metastable.rst_tables(partial)


@pytest.mark.parametrize("content", [None, "{ garbled", "[]"])
def test_tables_command_without_results_fails(tmp_path, capsys, content):
    if content is not None:
        (tmp_path / "metastable.json").write_text(content)
    print(f"tables from {'no file' if content is None else repr(content)}")
    assert metastable.main(["tables", "--rst", "--runs", str(tmp_path)]) == 2
    assert "tables failed" in capsys.readouterr().err


def test_tables_command_of_an_incomplete_result_fails(tmp_path, capsys, ideal_results):
    result = dict(ideal_results[0])
    del result["charge"]
    (tmp_path / "metastable.json").write_text(json.dumps([result]))
    print("refusing a result without t_charge")
    assert metastable.main(["tables", "--runs", str(tmp_path)]) == 2
    assert "without charge" in capsys.readouterr().err


def test_tables_command_of_a_full_set(tmp_path, capsys, ideal_results):
    (tmp_path / "metastable.json").write_text(json.dumps(ideal_results))
    print("printing the tables of 18 ideal results")
    assert metastable.main(["tables", "--rst", "--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out.count(".. list-table::") == 4


def test_sweep_that_decides_against_its_overdrive_fails():
    print("refusing a sweep whose overdrive above the threshold decides -")

    class Wrong(FakeBench):
        def simulate(self, case, value, label):
            if label.startswith("overdrive"):
                value = 2 * self.level - value
            return super().simulate(case, value, label)

    with pytest.raises(metastable.FitError, match="decided -"):
        Wrong(0.37e-3).sweep(SAMPLE_CASE)


@pytest.mark.parametrize("marker, output, reused", [("deck", "1 2\n", True), ("other deck", "1 2\n", False),
                                                    ("deck", "", False), (None, "1 2\n", False)])
def test_reuse_takes_only_a_passed_run_of_the_same_deck(tmp_path, marker, output, reused):
    print(f"marker {marker!r}, output of {len(output)} characters")
    if marker is not None:
        (tmp_path / metastable.FINISHED).write_text(marker)
    (tmp_path / "out.txt").write_text(output)
    assert metastable.finished(tmp_path, "deck") == reused
