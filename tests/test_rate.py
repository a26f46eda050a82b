# Clock-rate search and ngspice output parsing

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import rate  # noqa: E402

PERIODS = rate.PERIODS
RUNS = rate.run_count(len(PERIODS))


class Counter:
    def __init__(self, passes):
        self.passes = passes
        self.calls = []

    def __call__(self, period):
        self.calls.append(period)
        return self.passes(period)


def test_fixed_list_has_fixed_run_count():
    print(f"{len(PERIODS)} periods, {RUNS} runs per search")
    assert PERIODS == tuple(sorted(PERIODS))
    assert 2 ** RUNS == len(PERIODS) + 1


@pytest.mark.parametrize("threshold", [PERIODS[0] - 1e-12, PERIODS[-1] + 1e-12])
def test_threshold_just_past_each_end(threshold):
    print(f"threshold {threshold * 1e12:g} ps")
    run = Counter(lambda period: period >= threshold)
    index = rate.search(PERIODS, run)
    assert len(run.calls) == RUNS
    if threshold < PERIODS[0]:
        assert index == 0
        assert rate.describe(PERIODS, index).startswith("fastest entry passes")
    else:
        assert index == len(PERIODS)
        assert rate.describe(PERIODS, index).startswith("slowest entry fails")


@pytest.mark.parametrize("boundary", [1, 17, 31, 62])
def test_pass_above_threshold(boundary):
    print(f"passing from entry {boundary} upward")
    run = Counter(lambda period: period >= PERIODS[boundary])
    assert rate.search(PERIODS, run) == boundary
    assert len(run.calls) == RUNS
    assert rate.describe(PERIODS, boundary) == f"{PERIODS[boundary] * 1e12:g} ps"


@pytest.mark.parametrize("boundary", [1, 17, 31, 62])
def test_pass_below_threshold(boundary):
    print(f"passing below entry {boundary}")
    run = Counter(lambda period: period < PERIODS[boundary])
    assert rate.search(PERIODS, run, passes_high=False) == boundary
    assert len(run.calls) == RUNS


def test_unsorted_or_odd_lists_refused():
    print("refusing an unsorted list and a list of 20 entries")
    with pytest.raises(ValueError):
        rate.search([3, 1, 2], lambda value: True)
    with pytest.raises(ValueError):
        rate.search(list(range(20)), lambda value: True)


def write_table(path, period, flip=None):
    times = np.arange(0, rate.stop_time(period) + period / 10, period / 20)
    lines = [" time v(qp) v(qn)"]
    for t in times:
        index = int((t - 0.625 * period) // period)
        sign = rate.input_sign(index) if index >= 0 else 1
        if flip is not None and index == flip:
            sign = -sign
        lines.append(f" {t:.7e} {2.5 + 0.15 * sign:.7e} {2.5 - 0.15 * sign:.7e}")
    path.write_text("\n".join(lines) + "\n")


def test_judge_passes_correct_decisions(tmp_path):
    print("judging a clean decision stream")
    period = 40e-12
    write_table(tmp_path / "out.txt", period)
    table = rate.read_table(tmp_path / "out.txt", ["v(qp)", "v(qn)"])
    errors, smallest = rate.judge(table["time"], table["v(qp)"] - table["v(qn)"], period)
    assert errors == []
    assert smallest == pytest.approx(0.3)


def test_judge_counts_one_wrong_decision(tmp_path):
    print("judging a stream with decision 20 inverted")
    period = 40e-12
    write_table(tmp_path / "out.txt", period, flip=20)
    table = rate.read_table(tmp_path / "out.txt", ["v(qp)", "v(qn)"])
    errors, _ = rate.judge(table["time"], table["v(qp)"] - table["v(qn)"], period)
    assert [index for index, _ in errors] == [20]


def test_missing_output_raises(tmp_path):
    print("reading an output that ngspice never wrote")
    with pytest.raises(rate.OutputError):
        rate.read_table(tmp_path / "out.txt", ["v(qp)", "v(qn)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(qp) v(qn)\n 0 2.5 2.4\n",
    " time v(qp)\n 0 2.5\n 1e-12 2.5\n 2e-12 2.5\n",
    " time v(qp) v(qn)\n 0 2.5 2.4\n 1e-12 2.5 garbled\n 2e-12 2.5 2.4\n",
    " time v(qp) v(qn)\n 0 2.5 2.4\n 1e-12 2.5\n 2e-12 2.5 2.4\n",
    " time v(qp) v(qn)\n 0 2.5 2.4\n 1e-12 nan 2.4\n 2e-12 2.5 2.4\n",
    " time v(qp) v(qn)\n 0 2.5 2.4\n 2e-12 2.5 2.4\n 1e-12 2.5 2.4\n",
])
def test_garbled_output_raises(tmp_path, text):
    print(f"reading a garbled output of {len(text)} characters")
    (tmp_path / "out.txt").write_text(text)
    with pytest.raises(rate.OutputError):
        rate.read_table(tmp_path / "out.txt", ["v(qp)", "v(qn)"])


def test_short_run_raises(tmp_path):
    print("judging a run that stopped early")
    period = 40e-12
    time = np.linspace(0, 10 * period, 100)
    with pytest.raises(rate.OutputError):
        rate.judge(time, np.ones_like(time), period)
