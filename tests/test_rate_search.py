# Rate search picks, decision minimum and rate_test

import argparse
import functools
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import char_deck  # noqa: E402
import char_search  # noqa: E402
import rate  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
HEADER = ".param vcc=3.3\n.param vdd=1.2\n.temp 25\n.option trtol=2\n"
RUNS = rate.run_count(len(rate.PERIODS))

# Stand-in zi_cmp_ms, built as in test_char.py. QP - QN follows the input DELAY late, with
# AMPLITUDE on each output, and V(flip) at -1 inverts the decisions read while it lasts.
# With gain 30 the decision at 34 ps holds 109 mV at 43.5 ps of delay and 94 mV at 44 ps,
# and at 48 ps 108 mV at 61.5 ps and 96 mV at 62 ps.
DECIDING = """
.subckt zi_cmp_ms {ports}
Vk kbias IBK 0
Rk kbias VSS 100k
Ein drive VSS value={{{gain} * (V(INP) - V(INN))}}
Rs drive sent 50
T1 sent VSS late VSS Z0=50 TD={delay}
Rl late VSS 50
Vflip flip VSS {flip}
Bqp QP VSS V = V(VCC) - 0.82 + {amplitude} * tanh(V(late) * V(flip) / 0.3)
Bqn QN VSS V = V(VCC) - 0.82 - {amplitude} * tanh(V(late) * V(flip) / 0.3)
Rload VCC VSS 1meg
Rt IBT VSS 10k
Rmp op_m VSS 1meg
Rmn on_m VSS 1meg
.ends
"""

# Stand-in for ngspice that runs the real one in the run folder, then spoils out.txt
SPOILING = """#!/bin/sh
"{ngspice}" "$@"
status=$?
{action}
exit $status
"""

SPOILS = {
    "missing": "rm -f out.txt",
    "empty": ": > out.txt",
    "truncated": "head -n 200 out.txt > cut.txt && mv cut.txt out.txt",
    "garbled": "sed -i '300s/[^ ]* *$/garbled/' out.txt",
    "not_finite": "sed -i '300s/[^ ]* *$/nan/' out.txt",
}


# Stand-in zi_cmp_bias that delivers IBT and IBK from VCC
BIAS = """
.subckt zi_cmp_bias {ports}
Ibt VCC IBT {ibt}
Ibk VCC IBK {ibk}
.ends
"""


@functools.cache
def ports():
    return tuple(char_deck.ports_of("zi_cmp_ms"))


def bias_stand_in(ibt="100u", ibk="10u"):
    return BIAS.format(ports=" ".join(char_deck.bias_intent().ports), ibt=ibt, ibk=ibk)


def stand_in(delay="30p", gain=30.0, amplitude=0.15, flip="DC 1"):
    return DECIDING.format(ports=" ".join(ports()), gain=gain, delay=delay, amplitude=amplitude, flip=flip)


class FakeBench:
    """Rate runs of each I1 variant that pass from its own period on, without ngspice."""

    def __init__(self, passing):
        self.passing = passing
        self.runs = []

    def decides(self, variant, period):
        self.runs.append((variant, period))
        return [] if period >= self.passing[variant] else [(rate.FIRST, 0.0)]


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


# Decision minimum
def decision_stream(period, index, value):
    """QP - QN at every judged instant, correct at 0.3 V except VALUE at decision INDEX."""
    indices = range(rate.FIRST + rate.DECISIONS)
    time = np.array([rate.judge_time(period, position) for position in indices])
    difference = np.array([0.3 * rate.input_sign(position) for position in indices])
    difference[index] = value
    return time, difference


@pytest.mark.parametrize("index", [rate.FIRST + 20, rate.FIRST + 21])
@pytest.mark.parametrize("level,passes", [(0.1005, True), (0.0995, False), (-0.1005, False)])
def test_judge_just_past_minimum(index, level, passes):
    sign = rate.input_sign(index)
    print(f"decision {index} of sign {sign:+d} at {level * sign * 1e3:+.1f} mV against the 0.1 V minimum")
    period = 40e-12
    time, difference = decision_stream(period, index, level * sign)
    errors, smallest = rate.judge(time, difference, period)
    print(f"errors {errors}, smallest {smallest * 1e3:.1f} mV")
    assert smallest == pytest.approx(abs(level))
    if passes:
        assert errors == []
    else:
        assert [position for position, _ in errors] == [index]


# Shortest passing period
@pytest.mark.parametrize("passes_high", [True, False])
def test_search_takes_boundary_at_every_entry(passes_high):
    print(f"bisecting {len(rate.PERIODS)} periods for every boundary, passes_high {passes_high}")
    periods = rate.PERIODS
    for boundary in range(len(periods) + 1):
        calls = []

        def run(period):
            calls.append(period)
            inside = periods.index(period) >= boundary
            return inside if passes_high else not inside

        index = rate.search(periods, run, passes_high=passes_high)
        assert index == boundary
        assert len(calls) == RUNS


def test_search_refuses_descending_list():
    print("bisecting a list in descending order")
    calls = []
    with pytest.raises(ValueError):
        rate.search(tuple(reversed(rate.PERIODS)), calls.append)
    assert calls == []


@pytest.mark.parametrize("corner", sorted(char_search.RATE_PERIODS))
@pytest.mark.parametrize("entry", [3, 11])
@pytest.mark.parametrize("past", [0.0, 0.1e-12])
def test_max_rate_takes_shortest_passing_period(capsys, corner, entry, past):
    periods = char_search.RATE_PERIODS[corner]
    passing = periods[entry] + past
    print(f"max_rate at {corner} of a cell that passes from {passing * 1e12:g} ps")
    bench = FakeBench({"100": passing})
    status = char_search.command_max_rate(bench, argparse.Namespace(corner=corner, variant=["100"]))
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    picked = periods[entry + 1] if past else periods[entry]
    assert figures(printed)["max_rate"] == pytest.approx(1e-9 / picked, abs=1e-4)

    # expect the first run at the row's limit
    assert bench.runs[0][1] == periods[len(periods) // 2]
    assert len(bench.runs) == rate.run_count(len(periods))


@pytest.mark.parametrize("fast,slow", [("100", "0"), ("0", "100")])
def test_max_rate_names_first_variant(capsys, fast, slow):
    periods = char_search.RATE_PERIODS["tt"]
    passing = {fast: periods[4], slow: periods[10]}
    print(f"max_rate of variant {fast} passing from {passing[fast] * 1e12:g} ps "
          f"and {slow} from {passing[slow] * 1e12:g} ps")
    for variants in ([fast, slow], [slow, fast]):
        bench = FakeBench(passing)
        char_search.command_max_rate(bench, argparse.Namespace(corner="tt", variant=variants))
        found = figures(capsys.readouterr().out)
        print(variants, found)
        assert found["max_rate"] == pytest.approx(1e-9 / passing[variants[0]], abs=1e-4)
        assert found[f"max_rate_{variants[1]}"] == pytest.approx(1e-9 / passing[variants[1]], abs=1e-4)


@pytest.mark.parametrize("limits", [(-1.05e-3, 1.45e-3), (1.45e-3, -1.05e-3)])
def test_together_keeps_each_pick(limits):
    print(f"two lockstep threshold searches with limits {limits[0] * 1e3:g} and {limits[1] * 1e3:g} mV")
    values = char_search.THRESHOLDS

    def batch(inputs, step):
        return [value >= limit for value, limit in zip(inputs, limits)]

    found = char_search.together([("a",), ("b",)], values, batch)
    assert [values[index] for index in found] == [pytest.approx(limit + 0.05e-3) for limit in limits]


# Duplicate entries
def duplicated(values, entry):
    """VALUES with ENTRY repeated in place of its successor, so the length still bisects."""
    values = list(values)
    values[entry + 1] = values[entry]
    return values


@pytest.mark.parametrize("entry", [0, 31, 61])
def test_search_refuses_duplicate_entry(entry):
    print(f"bisecting the period list with entry {entry} twice")
    calls = []
    with pytest.raises(ValueError, match="distinct"):
        rate.search(duplicated(rate.PERIODS, entry), calls.append)
    assert calls == []


@pytest.mark.parametrize("corner", sorted(char_search.RATE_PERIODS))
def test_max_rate_refuses_duplicate_period(monkeypatch, capsys, corner):
    periods = duplicated(char_search.RATE_PERIODS[corner], 7)
    print(f"max_rate at {corner} over a list with {periods[7] * 1e12:g} ps twice")
    monkeypatch.setitem(char_search.RATE_PERIODS, corner, tuple(periods))
    bench = FakeBench({"100": periods[7]})
    with pytest.raises((ValueError, char_search.SearchError)):
        char_search.command_max_rate(bench, argparse.Namespace(corner=corner, variant=["100"]))
    assert bench.runs == []
    assert "max_rate =" not in capsys.readouterr().out


def test_together_refuses_duplicate_entry():
    print("lockstep threshold searches over a list with one input twice")
    steps = []
    with pytest.raises(ValueError):
        char_search.together([("a",), ("b",)], duplicated(char_search.THRESHOLDS, 31),
                             lambda inputs, step: steps.append(step) or [True] * len(inputs))
    assert steps == []


def test_together_refuses_short_step():
    print("a step that answers fewer searches than it was asked stops the searches")
    with pytest.raises(rate.OutputError):
        char_search.together([("a",), ("b",)], char_search.THRESHOLDS, lambda inputs, step: [True])


SEARCHED = {"periods": rate.PERIODS, "thresholds": char_search.THRESHOLDS,
            **{f"rate periods {corner}": periods for corner, periods in char_search.RATE_PERIODS.items()}}


@pytest.mark.parametrize("name", sorted(SEARCHED))
def test_searched_lists_strictly_increase(name):
    values = SEARCHED[name]
    print(f"{name}: {len(values)} entries")
    assert np.all(np.diff(values) > 0)


# rate_test command
def rate_test(tmp_path, monkeypatch, capsys, cells, corner="tt", options=()):
    """Run rate_test with its inputs in SIGNOFF_* variables, as sign-off calls it."""
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    status = char_search.main(["rate_test", *options])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


@pytest.mark.parametrize("corner,delay,figure", [
    ("tt", "43.5p", 1), ("tt", "44p", 0), ("ss", "61.5p", 1), ("ss", "62p", 0),
])
def test_rate_test_just_past_period(tmp_path, monkeypatch, capsys, corner, delay, figure):
    print(f"rate_test at {corner} of a stand-in whose decisions come {delay} late")
    status, printed, _ = rate_test(tmp_path, monkeypatch, capsys, stand_in(delay=delay), corner)
    assert status == 0
    found = figures(printed)
    assert found["rate_test"] == figure
    assert found["rate_test_errors"] == (0 if figure else rate.DECISIONS)
    assert len(list((tmp_path / "runs").iterdir())) == 1


@pytest.mark.parametrize("amplitude,figure", [(0.0503, 1), (0.0497, 0)])
def test_rate_test_just_past_minimum(tmp_path, monkeypatch, capsys, amplitude, figure):
    print(f"rate_test of a stand-in whose decisions settle at {2 * amplitude * 1e3:.1f} mV")
    status, printed, _ = rate_test(tmp_path, monkeypatch, capsys, stand_in(gain=300.0, amplitude=amplitude))
    assert status == 0
    assert figures(printed)["rate_test"] == figure


def test_rate_test_catches_one_wrong_decision(tmp_path, monkeypatch, capsys):
    print("rate_test of a stand-in that inverts decision 20 only")
    period = char_search.RATE_TEST["tt"]
    middle = rate.judge_time(period, 20)
    corners = [middle - 0.2 * period, middle - 0.15 * period, middle + 0.15 * period, middle + 0.2 * period]
    flip = "PWL(0 1 {:.3f}p 1 {:.3f}p -1 {:.3f}p -1 {:.3f}p 1)".format(*(time * 1e12 for time in corners))
    status, printed, _ = rate_test(tmp_path, monkeypatch, capsys, stand_in(flip=flip))
    assert status == 0
    found = figures(printed)
    assert found["rate_test_errors"] == 1
    assert found["rate_test"] == 0


@pytest.mark.parametrize("fed", [False, True], ids=["ideal", "bias"])
@pytest.mark.parametrize("spoil", sorted(SPOILS))
def test_rate_test_spoiled_output_fails(tmp_path, monkeypatch, capsys, spoil, fed):
    name = "rate_test_bias" if fed else "rate_test"
    print(f"{name} with an ngspice output that is {spoil.replace('_', ' ')}")
    ngspice = shutil.which("ngspice")
    assert ngspice, "no ngspice on PATH"

    # place the spoiling ngspice ahead of the real one
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(SPOILING.format(ngspice=ngspice, action=SPOILS[spoil]))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    netlist = stand_in() + (bias_stand_in() if fed else "")
    status, printed, error = rate_test(tmp_path, monkeypatch, capsys, netlist, options=["--bias"] if fed else [])
    assert status != 0
    assert f"{name} =" not in printed
    assert "rate_test failed" in error
    assert "rate_test failed" in error


def test_rate_test_failing_simulation(tmp_path, monkeypatch, capsys):
    print("rate_test on a netlist without zi_cmp_ms")
    status, printed, _ = rate_test(tmp_path, monkeypatch, capsys, "* no cells\n")
    assert status != 0
    assert "rate_test =" not in printed


def test_rate_test_needs_corner(tmp_path, monkeypatch, capsys):
    print("rate_test without SIGNOFF_CORNER")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(stand_in())
    status = char_search.main(["rate_test", "--header", str(tmp_path / "header.spice"),
                               "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "runs")])
    assert status != 0
    assert "rate_test =" not in capsys.readouterr().out


# rate_test fed by the bias cell
@pytest.mark.parametrize("corner,delay,figure", [
    ("tt", "43.5p", 1), ("tt", "44p", 0), ("ss", "61.5p", 1), ("ss", "62p", 0),
])
def test_rate_test_bias_just_past_period(tmp_path, monkeypatch, capsys, corner, delay, figure):
    print(f"rate_test --bias at {corner} of a stand-in whose decisions come {delay} late")
    cells = stand_in(delay=delay) + bias_stand_in()
    status, printed, _ = rate_test(tmp_path, monkeypatch, capsys, cells, corner, ["--bias"])
    assert status == 0
    found = figures(printed)
    assert found["rate_test_bias"] == figure
    assert found["rate_test_bias_errors"] == (0 if figure else rate.DECISIONS)
    assert "rate_test" not in found and "rate_test_errors" not in found
    (folder,) = (tmp_path / "runs").iterdir()
    deck = (folder / "deck.sp").read_text()
    assert re.search(r"(?m)^xbias_v100 .* zi_cmp_bias$", deck)
    assert not re.search(r"(?m)^Ib[tk]_", deck)


@pytest.mark.parametrize("ibt,figure", [("100u", 1), ("0", 0)])
def test_rate_test_bias_takes_the_bias_current(tmp_path, monkeypatch, capsys, ibt, figure):
    print(f"rate_test --bias of a stand-in whose gain follows V(IBT), with a bias delivering {ibt}A of IBT")
    cells = stand_in(gain="30 * V(IBT)") + bias_stand_in(ibt=ibt)
    status, printed, _ = rate_test(tmp_path, monkeypatch, capsys, cells, options=["--bias"])
    assert status == 0
    assert figures(printed)["rate_test_bias"] == figure


def test_rate_test_bias_without_bias_cell_fails(tmp_path, monkeypatch, capsys):
    print("rate_test --bias on a netlist without zi_cmp_bias")
    status, printed, error = rate_test(tmp_path, monkeypatch, capsys, stand_in(), options=["--bias"])
    assert status != 0
    assert "rate_test_bias =" not in printed
    assert "rate_test failed" in error


@pytest.mark.parametrize("command", ["max_rate", "offset"])
def test_bias_option_is_refused_elsewhere(tmp_path, monkeypatch, capsys, command):
    print(f"{command} --bias")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(stand_in() + bias_stand_in())
    status = char_search.main([command, "--bias", "--header", str(tmp_path / "header.spice"), "--netlist",
                               str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert status != 0
    assert "--bias" in captured.err
    assert not (tmp_path / "runs").exists()
