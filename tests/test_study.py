# Schematic study figures and limits

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import cmp  # noqa: E402
import study  # noqa: E402
import wiring  # noqa: E402

CDL = """.SUBCKT zi_cmp_ms INP INN QP QN VCC VSS
XQ7M on_m op_m L_m VSS npn13G2 Nx=1
XQ8M op_m on_m L_m VSS npn13G2 Nx=1
XQ7S on_s op_s L_s VSS npn13G2 Nx=1
XQ8S op_s on_s L_s VSS npn13G2 Nx=1
XQFPS VCC op_s QP VSS npn13G2 Nx=1
XCSHPM fp_m ip_s cap_cmim w=5.55u l=5.55u m=1
XMP0 pb_o pb_o VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 m=1
.ENDS zi_cmp_ms
"""


def result(corner="ss", vce=(1.2, 1.3), icc=(5e-3, 5e-3), swing=0.3, master=0.3):
    return {"corner": corner,
            "groups": {"steering": {"track": {"vce_max": vce[0], "worst": "Q3M"},
                                    "clocked": {"vce_max": vce[1], "worst": "Q5M"}}},
            "icc_track": icc[0], "icc_clocked": icc[1], "swing_track": swing, "master_swing": master}


# Wiring budget
def test_budget_adds_ground_and_coupling_capacitors():
    print("adding the wiring budget to a small subcircuit")
    text = cmp.with_budget(CDL)
    lines = text.splitlines()
    assert "Cw_op_m op_m VSS 5e-15" in lines
    assert "Cw_L_s L_s VSS 4e-15" in lines
    assert "Cw_fp_m fp_m VSS 3e-15" in lines
    assert "Cw_QP QP VSS 3e-15" in lines
    assert "Cx_op_m_on_m op_m on_m 1e-15" in lines
    assert "Cx_op_s_on_s op_s on_s 1e-15" in lines
    assert text.index("Cx_op_s_on_s") < text.index(".ENDS")


def test_budget_skips_nets_the_cell_lacks():
    print("leaving out budget nets that the subcircuit does not have")
    text = cmp.with_budget(CDL)
    assert "Cw_fn_m" not in text and "Cw_tail_m" not in text and "Cw_QN" not in text
    assert "Cw_VDD" not in text and "Cw_pb_o" not in text


def test_budget_without_ends_raises():
    print("refusing a subcircuit without .ENDS")
    with pytest.raises(cmp.BenchError):
        cmp.with_budget(CDL.replace(".ENDS zi_cmp_ms", ""))


# Settled swing
def test_settled_swing_takes_the_smallest_in_the_window():
    print("smallest difference inside the window only")
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    positive = np.array([0.0, 0.30, 0.28, 0.29, 0.0])
    negative = np.zeros(5)
    assert study.settled_swing(time_axis, positive, negative, 0.5, 3.0) == pytest.approx(0.28)
    assert study.settled_swing(time_axis, negative, positive, 0.5, 3.0) == pytest.approx(0.28)


def test_settled_swing_of_an_empty_window_raises():
    print("refusing a window without samples")
    time_axis = np.array([0.0, 1.0, 2.0])
    with pytest.raises(cmp.BenchError):
        study.settled_swing(time_axis, time_axis, time_axis, 2.0, 3.0)


def test_settled_swing_of_garbled_values_raises():
    print("refusing values that are not finite")
    time_axis = np.array([0.0, 1.0, 2.0])
    with pytest.raises(cmp.BenchError):
        study.settled_swing(time_axis, np.array([0.3, np.nan, 0.3]), np.zeros(3), 0.0, 2.0)


# Operating-point limits
def test_result_within_every_limit_has_no_miss():
    print("a result inside every limit")
    assert study.misses(result()) == []


@pytest.mark.parametrize("vce,missed", [(1.5999, False), (1.6, True)])
def test_vce_just_past_its_limit(vce, missed):
    print(f"largest VCE {vce} V")
    assert bool(study.misses(result(vce=(1.2, vce)))) == missed


@pytest.mark.parametrize("order", [(6.001e-3, 5e-3), (5e-3, 6.001e-3)])
def test_icc_takes_the_larger_window(order):
    print(f"ICC track, clocked {order}")
    found = study.misses(result(icc=order))
    assert found == ["ICC 6.00 mA"]


@pytest.mark.parametrize("corner,icc,missed", [("tt", 6.0e-3, False), ("tt", 6.001e-3, True),
                                               ("ss", 6.001e-3, True), ("ff", 6.5e-3, False)])
def test_icc_just_past_its_limit(corner, icc, missed):
    print(f"ICC {icc * 1e3:g} mA at {corner}")
    assert bool(study.misses(result(corner=corner, icc=(icc, icc)))) == missed


@pytest.mark.parametrize("swing,master,count", [(0.25, 0.25, 0), (0.2499, 0.25, 1), (0.25, 0.2499, 1),
                                                (0.2499, 0.2499, 2)])
def test_swings_just_past_their_limit(swing, master, count):
    print(f"QP-QN swing {swing} V, master swing {master} V at ss")
    assert len(study.misses(result(swing=swing, master=master))) == count


def test_swing_limit_holds_only_at_ss():
    print("a small swing at tt is not a miss")
    assert study.misses(result(corner="tt", swing=0.2, master=0.2)) == []


def test_result_without_master_swing_raises():
    print("refusing a result without a master swing")
    broken = result()
    del broken["master_swing"]
    with pytest.raises(cmp.BenchError):
        study.misses(broken)


def test_nan_vce_is_a_miss():
    print("a VCE that is not a number")
    assert study.misses(result(vce=(1.2, float("nan"))))


# Clock-to-output delay
def waves(delays, period=140e-12, step=0.1e-12):
    """Clock falling at 0.625 T of each period, output crossing DELAYS later, alternating."""
    time_axis = np.arange(0, (len(delays) + 1) * period, step)
    clock = np.cos(2 * np.pi * (time_axis / period - 0.375))
    output = np.full_like(time_axis, 0.3)
    for index, delay in enumerate(delays):
        moment = (index + 0.625) * period + delay
        output[time_axis >= moment] = 0.3 if index % 2 else -0.3
    return time_axis, clock, output


@pytest.mark.parametrize("delays", [(10e-12, 14e-12), (14e-12, 10e-12)])
def test_delays_follow_each_falling_clock(delays):
    print(f"output crossings {delays} after the clock")
    time_axis, clock, output = waves(delays)
    found = study.clock_to_output(time_axis, clock, output, 0.0, 2)
    assert found == pytest.approx(list(delays), abs=0.2e-12)


def test_missing_output_crossing_raises():
    print("an output that never crosses")
    time_axis, clock, _ = waves((10e-12, 10e-12))
    with pytest.raises(cmp.BenchError):
        study.clock_to_output(time_axis, clock, np.full_like(time_axis, 0.3), 0.0, 2)


def test_too_few_clock_edges_raise():
    print("asking for more clock edges than the run holds")
    time_axis, clock, output = waves((10e-12, 10e-12))
    with pytest.raises(cmp.BenchError):
        study.clock_to_output(time_axis, clock, output, 0.0, 5)


def test_garbled_waves_raise():
    print("a clock with a sample that is not finite")
    time_axis, clock, output = waves((10e-12, 10e-12))
    clock[5] = np.nan
    with pytest.raises(cmp.BenchError):
        study.clock_to_output(time_axis, clock, output, 0.0, 2)


@pytest.mark.parametrize("delays,missed", [((15e-12, 9e-12), False), ((9e-12, 15.01e-12), True),
                                           ((15.01e-12, 9e-12), True)])
def test_delay_just_past_its_limit(delays, missed):
    print(f"delays {delays} at tt")
    assert bool(study.delay_miss("tt", list(delays))) == missed


def test_delay_limit_holds_only_at_tt():
    print("a long delay at ss is not a miss")
    assert study.delay_miss("ss", [30e-12]) == ""


@pytest.mark.parametrize("delays", [[], [float("nan")]])
def test_garbled_delays_raise(delays):
    print(f"delays {delays}")
    with pytest.raises(cmp.BenchError):
        study.delay_miss("tt", delays)


# Operating point at t = 0
@pytest.mark.parametrize("difference,refused", [(0.0099, False), (-0.0099, False), (0.01, True), (-0.01, True)])
def test_balanced_start_just_past_its_limit(difference, refused):
    print(f"QP - QN of {difference * 1e3:g} mV at t = 0, balanced start")
    if refused:
        with pytest.raises(cmp.BenchError):
            study.start_state("balanced", difference)
    else:
        study.start_state("balanced", difference)


@pytest.mark.parametrize("difference,refused", [(0.1001, False), (0.1, True), (-0.3, True)])
def test_latched_start_just_past_its_limit(difference, refused):
    print(f"QP - QN of {difference * 1e3:g} mV at t = 0, latched start")
    if refused:
        with pytest.raises(cmp.BenchError):
            study.start_state("latched", difference)
    else:
        study.start_state("latched", difference)


@pytest.mark.parametrize("start", ["balanced", "latched"])
def test_start_of_garbled_output_raises(start):
    print(f"QP - QN that is not a number, {start} start")
    with pytest.raises(cmp.BenchError):
        study.start_state(start, float("nan"))


def test_free_start_takes_any_state():
    print("a free start refuses nothing")
    study.start_state("free", 0.3)
    assert study.start_hint("free", 3.3) == []


def test_start_hints():
    print("initial conditions on the master outputs for the balanced and the latched start")
    assert study.start_hint("balanced", 3.3) == [".ic v(xdut.op_m)=3.1600 v(xdut.on_m)=3.1600"]
    assert study.start_hint("latched", 3.3) == [".ic v(xdut.op_m)=3.3000 v(xdut.on_m)=3.0200"]


# Study commands on short runs
def as_extracted(cdl):
    """The intent's CDL in the form Magic extracts it: MOS fingers apart, without m=1, b=0 and ng."""
    lines = []
    for line in cdl.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            lines.append(line)
            continue
        plain = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key: value for key, value in params.items() if (key, value) not in (("m", "1"), ("b", "0"))}
        fingers = int(params.pop("ng", "1"))
        if fingers > 1:
            params["w"] = f"{wiring.number(params['w']) / fingers * 1e6:g}u"
        for index in range(fingers):
            name = plain[0] if fingers == 1 else f"{plain[0]}_{index}"
            lines.append(" ".join([name, *plain[1:], *(f"{key}={value}" for key, value in params.items())]))
    return "\n".join(lines) + "\n"


@pytest.fixture
def extracted(tmp_path):
    """A folder with the main cell as Magic would extract it from the current intent, without wiring."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    cell = cmp.main_cell()
    (folder / f"{cell}.spice").write_text(as_extracted(cmp.intent(cell, rl=210.0).cdl))
    return folder


@pytest.fixture
def short(monkeypatch):
    """One 60 ps rate run of two decisions, 0.3 ns track phases and a delay read from decision 2."""
    monkeypatch.setattr(study, "PERIODS", (60e-12,))
    monkeypatch.setattr(study, "DECISIONS", 2)
    monkeypatch.setattr(study, "TRACK", 0.3e-9)
    monkeypatch.setattr(study, "OP_PERIODS", 4)
    monkeypatch.setattr(study, "DELAY_FIRST", 2)
    monkeypatch.setattr(study, "DELAY_COUNT", 1)


def study_command(capsys, *argv):
    print("python3 bench/study.py " + " ".join(argv))
    status = study.main(list(argv))
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


def test_as_extracted_splits_fingers():
    print("extraction form of a two-finger pmos")
    text = as_extracted("XMP0 a b VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 m=1\n")
    assert text.splitlines() == ["XMP0_0 a b VDD VDD sg13_lv_pmos w=2u l=0.26u",
                                 "XMP0_1 a b VDD VDD sg13_lv_pmos w=2u l=0.26u"]


def test_rate_command(tmp_path, capsys, short):
    status, printed, _ = study_command(capsys, "rate", "--rl", "210", "--wiring", "budget", "--variant", "100",
                                       "--corner", "tt", "--start", "balanced", "--runs", str(tmp_path))
    assert status == 0
    assert "fastest entry passes" in printed
    assert (tmp_path / "rate_budget_balanced" / "rate_tt.json").is_file()


def test_check_command_on_extracted_netlist(tmp_path, capsys, short, extracted):
    status, printed, _ = study_command(capsys, "check", "--extracted", str(extracted), "--variant", "50",
                                       "--corner", "ss", "--period", "60", "--runs", str(tmp_path))
    assert status == 0
    assert re.search(r"(?m)^\s*50 RL=210 ss T=60 ps: pass$", printed)


def test_check_refuses_extraction_with_a_finger_less(tmp_path, capsys, extracted):
    path = extracted / f"{cmp.main_cell()}.spice"
    lines = path.read_text().splitlines()
    finger = next(index for index, line in enumerate(lines) if line.startswith("XMP1_"))
    path.write_text("\n".join(lines[:finger] + lines[finger + 1:]) + "\n")
    status, printed, error = study_command(capsys, "check", "--extracted", str(extracted), "--variant", "100",
                                           "--corner", "tt", "--runs", str(tmp_path))
    assert status != 0
    counts = re.search(r"sg13_lv_pmos l=2\.6e-07 w=2e-06: (\d+) in the intent, (\d+) extracted", error)
    assert "devices differ" in error and counts
    assert int(counts.group(1)) - int(counts.group(2)) == 1
    assert " pass" not in printed


def test_op_command(tmp_path, capsys, short):
    status, printed, _ = study_command(capsys, "op", "--rl", "210", "--wiring", "budget", "--variant", "100",
                                       "--corner", "tt", "--runs", str(tmp_path))
    assert status == 0
    assert re.search(r"(?m)^100\s+210 tt\s+meets every limit$", printed)
    deck = (tmp_path / "op_budget" / "op_100_rl210_tt" / "deck.sp").read_text()
    assert f".options {cmp.OPTIONS}" in deck.splitlines()


def test_delay_command_on_extracted_netlist(tmp_path, capsys, short, extracted):
    status, printed, _ = study_command(capsys, "delay", "--extracted", str(extracted), "--variant", "100",
                                       "--corner", "tt", "--runs", str(tmp_path))
    assert status == 0
    delay = float(re.search(r"(?m)^100\s+RL=210 tt\s+([\d.]+) ps$", printed).group(1))
    assert 1 < delay < study.DELAY_LIMIT * 1e12


def test_ft_command(tmp_path, capsys):
    status, printed, _ = study_command(capsys, "ft", "--nx", "1", "--runs", str(tmp_path))
    assert status == 0
    peak = float(re.search(r"(?m)^Nx=1: peak fT (\d+) GHz", printed).group(1))
    assert 100 < peak < 1000


def test_sizes_command(capsys):
    status, printed, _ = study_command(capsys, "sizes", "--rl", "210")
    assert status == 0
    assert "-rl 210" in printed
    assert re.search(r"(?m)^Q7M\s+latch", printed)
