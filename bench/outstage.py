#!/usr/bin/env python3
# Comparator output stage benches

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import cmp  # noqa: E402
import rate  # noqa: E402
from cmp import log  # noqa: E402

JOBS = 2
RESULTS = cmp.ROOT / "build" / "outstage_runs"

# generator arguments from --knob
KNOBS = {}

# Wiring estimate of the output nets, farad
OUTPUT_WIRING = {"xp_o": 5e-15, "xn_o": 5e-15, "yp_o": 5e-15, "yn_o": 5e-15,
                 "d_o": 2e-15, "out_o": 3e-15, "qb_o": 3e-15}
Q_WIRE = 10e-15

VCE_LIMIT = 1.6
GATE_LIMIT = 1.32

# Logic nodes sit on VDD, which is exactly the gate limit at ff, so the gate
# check allows 1 mV of numerical overshoot
GATE_TOLERANCE = 1e-3

# Q must lie this fraction of VDD beyond VDD/2 when judged
Q_MARGIN = 0.3

# Clock periods of the Q rate search, 20 ps to 1.26 ns in 20 ps steps. Q of
# zi_cmp_ms passed at 0.3 ns at tt in a search from 0.2 ns, and the core itself
# fails below about 60 ps, so the list spans both.
QPERIODS = tuple(round((1 + index) * 20e-12, 15) for index in range(63))

OP_TRACK = 2e-9
OP_PERIOD = 80e-12
OP_PERIODS = 16
SLOW_PERIOD = 2e-9
SLOW_PERIODS = 4
SLOW_EDGE = 100e-12
DELAY_PERIODS = 8

# VCC ramp times of the start-up bench, each with IBT driven and with IBT open
RAMPS = ((1e-6, False), (1e-3, False), (1e-6, True), (1e-3, True))

# ngspice stalled (2e-24 s step in Q4S) at the first slow clock edge with a 1.6 ps limit
MAXIMUM_STEP = 0.5e-12

# Largest step of a rate run, a fraction of its period up to 5 ps, because
# 10 ps steps stalled ngspice in Q1M 53 ps into the 2 ns delay run at tt
RATE_STEP = 1 / 200
RATE_STEP_LIMIT = 5e-12


class NotRun(cmp.BenchError):
    pass


# Schematic
def variant(name):
    """Cell and I1 of a variant: ref, or I1 in uA for the main cell."""
    if name == "ref":
        return cmp.reference_cell(), 0.0
    try:
        return cmp.main_cell(), float(name) * 1e-6
    except ValueError:
        raise cmp.BenchError(f"variant {name!r} is neither ref nor I1 in uA")


def intent(name):
    """Subcircuit text with the wiring estimate, and the intent, of a variant."""
    cell, i1 = variant(name)
    knobs = {key: value for key, value in KNOBS.items() if cell == cmp.main_cell() or key != "ikeep"}
    found = cmp.intent(cell, **knobs)
    found.ibk(i1)
    text = cmp.with_wiring(found.cdl)
    wires = "\n".join(f"Cw_{net} {net} VSS {value:.3g}" for net, value in OUTPUT_WIRING.items())
    return text.replace(".ENDS", wires + "\n.ENDS", 1), found


def header(title, corner):
    text, facts = cmp.header(title, corner)
    return text + ".include sg13g2_stdcell.spice\n", facts.vcc, facts.vdd


def bias_sources(found, i1, on=None, rise=1e-9):
    """IBT and IBK from a 5 V node of their own, switched on from ON over RISE when given."""
    lines = ["Vbias vbias 0 5"]
    currents = [("Ibt", "IBT", found.currents["IBT"])]
    if "IBK" in found.ports:
        currents.append(("Ibk", "IBK", found.ibk(i1)))
    for name, pin, value in currents:
        if on is None:
            lines.append(f"{name} vbias {pin} {value:.6g}")
        else:
            lines.append(f"{name} vbias {pin} PWL(0 0 {on:.6g} 0 {on + rise:.6g} {value:.6g})")
    return lines


def loads():
    return [f"CQP QP 0 {cmp.OUTPUT_LOAD:.3g}", f"CQN QN 0 {cmp.OUTPUT_LOAD:.3g}",
            "Xff ffq ffqn 0 Q VDD VDD 0 sg13g2_dfrbp_1", f"CQ Q 0 {Q_WIRE:.3g}"]


def vector(net):
    return (f"v({net})" if net == net.upper() else f"v(xdut.{net})").lower()


def nets_of(devices):
    return sorted({net for device in devices for net in device["nets"].values()
                   if net not in ("VSS", "VCC", "VDD")})


def gate_nets(devices):
    return sorted({device["nets"]["g"] for device in devices if device["type"].startswith("sg13_lv")})


def controls(step, stop, names, maximum=None):
    tran = f"tran {step:.5g} {stop:.9g}" + (f" 0 {maximum:.5g}" if maximum else "")
    return [".control", "set num_threads=1", "set rndseed=1", tran, "set wr_singlescale",
            "set wr_vecnames", "option numdgt=7", "wrdata out.txt " + " ".join(names), ".endc", ".end", ""]


# Runs
def simulate(deck, folder, names, stop):
    """Run a deck and return its table; a stall, crash or short output raises NotRun."""
    try:
        cmp.run(deck, folder, outputs=["out.txt"])
    except cmp.BenchError as error:
        raise NotRun(str(error))
    try:
        table = rate.read_table(folder / "out.txt", names)
    except rate.OutputError as error:
        raise NotRun(str(error))
    covers(table["time"], stop, folder)
    return table


def covers(time_axis, stop, where=""):
    if time_axis[-1] < stop * (1 - 1e-6):
        raise NotRun(f"{where}: output ends at {time_axis[-1]:.4g} s, before {stop:.4g} s")


# Measurements
def voltages(table, nets, vcc, vdd):
    time_axis = table["time"]
    result = {net: table[vector(net)] for net in nets}
    result["VCC"] = table["v(vcc)"] if "v(vcc)" in table else np.full_like(time_axis, vcc)
    result["VDD"] = np.full_like(time_axis, vdd)
    result["VSS"] = np.zeros_like(time_axis)
    return result


def largest_vce(devices, voltage, window):
    """Largest VCE of each group over WINDOW, as group: (volts, device)."""
    groups = {}
    for device in devices:
        if device["type"] != "npn13G2":
            continue
        nets = device["nets"]
        vce = float((voltage[nets["c"]][window] - voltage[nets["e"]][window]).max())
        if device["group"] not in groups or vce > groups[device["group"]][0]:
            groups[device["group"]] = (vce, device["name"])
    return groups


def vce_passes(value):
    return value < VCE_LIMIT


def highest_gate(voltage, gates):
    """Net and value of the highest gate voltage over the whole run."""
    missing = [gate for gate in gates if gate not in voltage]
    if not gates or missing:
        raise NotRun(f"no waveform for gates {missing or 'at all'}")
    peaks = {gate: float(np.max(voltage[gate])) for gate in gates}
    worst = max(peaks, key=peaks.get)
    return worst, peaks[worst]


def gate_passes(value):
    return value <= GATE_LIMIT + GATE_TOLERANCE


def crossing(time_axis, values, level, begin, end):
    """Time and direction (True for rising) of the one crossing of LEVEL in [begin, end)."""
    window = np.nonzero((time_axis >= begin) & (time_axis < end))[0]
    if len(window) < 2:
        raise NotRun(f"no samples between {begin:.4g} s and {end:.4g} s")
    above = values[window] > level
    steps = np.nonzero(np.diff(above.astype(int)))[0]
    if len(steps) != 1:
        raise NotRun(f"{len(steps)} crossings of {level:.3g} V between {begin:.4g} s and {end:.4g} s")
    first, second = window[steps[0]], window[steps[0] + 1]
    t0, t1 = time_axis[first], time_axis[second]
    v0, v1 = values[first], values[second]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(above[steps[0] + 1])


def q_delays(time_axis, q, vdd, period, indices):
    """Mean rise and fall delays of Q from the CKP falling crossing of each sample."""
    rises, falls = [], []
    for index in indices:
        begin = rate.sample_time(period, index)
        moment, rising = crossing(time_axis, q, vdd / 2, begin, begin + period)
        if rising != (rate.input_sign(index) > 0):
            raise NotRun(f"Q goes the wrong way after sample {index}")
        (rises if rising else falls).append(moment - begin)
    if not rises or not falls:
        raise NotRun("no Q rise or no Q fall to measure")
    return float(np.mean(rises)), float(np.mean(falls))


def judge_moment(period, index, latency):
    return rate.sample_time(period, index) + latency + period / 2


def q_errors(time_axis, q, vdd, period, latency, first=rate.FIRST, count=rate.DECISIONS):
    """Decisions whose Q lies less than Q_MARGIN * VDD beyond VDD/2 on the correct side."""
    last = judge_moment(period, first + count - 1, latency)
    if time_axis[-1] < last:
        raise NotRun(f"the run ends at {time_axis[-1]:.4g} s, before the last judgement at {last:.4g} s")
    errors, smallest = [], np.inf
    for index in range(first, first + count):
        value = float(np.interp(judge_moment(period, index, latency), time_axis, q)) - vdd / 2
        margin = value * rate.input_sign(index)
        smallest = min(smallest, margin)
        if margin < Q_MARGIN * vdd:
            errors.append(index)
    return errors, float(smallest)


# Operating points
def clock_sources(start):
    """Long phases, OP_PERIODS fast periods, then SLOW_PERIODS slow ones."""
    high, low = cmp.level(cmp.LEVELS.clock_high), cmp.level(cmp.LEVELS.clock_low)
    slow = start + OP_PERIODS * OP_PERIOD
    points = []
    for index in range(SLOW_PERIODS):
        begin = slow + index * SLOW_PERIOD
        points += [(begin + SLOW_EDGE, high), (begin + SLOW_PERIOD / 2, high),
                   (begin + SLOW_PERIOD / 2 + SLOW_EDGE, low), (begin + SLOW_PERIOD, low)]
    return cmp.phase_clock(OP_TRACK, start, OP_PERIOD, OP_PERIODS, points)


def input_pwl(sign, start):
    """One sign through the long phases and fast periods, alternating in the slow ones."""
    half = sign * rate.INPUT / 2
    slow = start + OP_PERIODS * OP_PERIOD
    first, second = cmp.level(cmp.LEVELS.input_cm - half), cmp.level(cmp.LEVELS.input_cm + half)
    points = [(0, first), (slow, first)]
    for index in range(SLOW_PERIODS):
        level = first if index % 2 == 0 else second
        points += [(slow + index * SLOW_PERIOD + 1e-12, level), (slow + (index + 1) * SLOW_PERIOD, level)]
    return cmp.pwl(points)


def settled_levels(time_axis, voltage, nets, moments, vdd):
    """Voltage of each net at MOMENTS, sorted by the state of Q there."""
    levels = {}
    for moment in moments:
        row = int(np.searchsorted(time_axis, moment))
        state = "1" if voltage["Q"][row] > vdd / 2 else "0"
        for net in nets:
            levels.setdefault(net, {})[state] = float(voltage[net][row])
    if any(set(states) != {"0", "1"} for states in levels.values()):
        raise NotRun("Q did not take both states in the slow periods")
    return levels


def op_run(name, corner):
    _, i1 = variant(name)
    cdl, found = intent(name)
    devices = found.devices
    title, vcc, vdd = header(f"* zi output stage operating points, {found.cell} I1={i1:g} {corner}", corner)
    start = 2 * OP_TRACK
    slow = start + OP_PERIODS * OP_PERIOD
    stop = slow + SLOW_PERIODS * SLOW_PERIOD
    nets = nets_of(devices)
    names = ["i(vcc)", "i(vdd)", *map(vector, nets)]
    lines = [title, cdl, "Vcc VCC 0 {vcc}", "Vdd VDD 0 {vdd}", *bias_sources(found, i1),
             cmp.dut_line(found.cell, found.ports), *loads(), *clock_sources(start),
             f"Vinp INP 0 {input_pwl(1, start)}", f"Vinn INN 0 {input_pwl(-1, start)}",
             *controls(OP_PERIOD / 100, stop, names, MAXIMUM_STEP)]
    folder = RESULTS / f"op_{name}_{corner}"
    table = simulate("\n".join(lines), folder, names, stop)
    time_axis = table["time"]
    voltage = voltages(table, nets, vcc, vdd)

    # windows: end of each long phase, fast clocking, slow clocking
    long_phase = ((time_axis > OP_TRACK - 0.2e-9) & (time_axis <= OP_TRACK)) | \
                 ((time_axis > 2 * OP_TRACK - 0.2e-9) & (time_axis <= 2 * OP_TRACK))
    clocked = (time_axis > start + 3 * OP_PERIOD) & (time_axis <= slow)
    settled = time_axis > slow + SLOW_PERIOD
    result = {"variant": name, "corner": corner, "vcc": vcc, "vdd": vdd, "vce": {}}
    for label, window in (("track", long_phase), ("clocked", clocked), ("slow", settled)):
        result["vce"][label] = largest_vce(devices, voltage, window)
    result["icc"] = float(-table["i(vcc)"][clocked].mean())
    result["idd"] = float(-table["i(vdd)"][settled].mean())
    result["idd_static"] = float(-table["i(vdd)"][long_phase].mean())

    # levels late in each slow period after the first
    moments = [slow + (index + 1) * SLOW_PERIOD - 0.1e-9 for index in range(1, SLOW_PERIODS)]
    result["levels"] = settled_levels(time_axis, voltage, ["QP", "QN", *nets], moments, vdd)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    worst = max(value[0] for groups in result["vce"].values() for value in groups.values())
    log(f"  op {name} {corner}: largest VCE {worst:.3f} V, ICC {result['icc'] * 1e3:.2f} mA, "
        f"IDD {result['idd'] * 1e6:.0f} uA")
    return result


def guarded(function, *job):
    """Run one job, turning a run that did not finish into a 'not run' entry."""
    try:
        return function(*job)
    except NotRun as error:
        log(f"  {function.__name__} {' '.join(map(str, job))}: NOT RUN, {error}")
        return {"job": [str(part) for part in job], "not_run": str(error)}


def command_op(arguments):
    jobs = [(name, corner) for corner in arguments.corner for name in arguments.variant]
    log(f"op: {len(jobs)} runs, {JOBS} at a time")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: guarded(op_run, *job), jobs))
    (RESULTS / "op.json").write_text(json.dumps(results, indent=1))
    done = [result for result in results if "not_run" not in result]
    missed = [result for result in results if "not_run" in result]
    groups = sorted({group for result in done for window in result["vce"].values() for group in window})

    log("\nlargest VCE per group, V (track, clocked and slow windows together)")
    log(f"{'variant':8}{'corner':8}" + "".join(f"{group:>11}" for group in groups) + "  worst output device")
    failed = False
    for result in done:
        cells = []
        for group in groups:
            value = max(result["vce"][window].get(group, (-9.0, ""))[0] for window in result["vce"])
            failed |= not vce_passes(value)
            cells.append(f"{value:11.3f}")
        output = max((result["vce"][window]["output"] for window in result["vce"]), key=lambda entry: entry[0])
        log(f"{result['variant']:8}{result['corner']:8}" + "".join(cells) + f"  {output[1]}")

    log(f"\n{'variant':8}{'corner':8}{'ICC mA':>8}{'IDD uA':>8}{'IDD still':>10}")
    for result in done:
        log(f"{result['variant']:8}{result['corner']:8}{result['icc'] * 1e3:8.2f}{result['idd'] * 1e6:8.0f}"
            f"{result['idd_static'] * 1e6:10.0f}")

    log("\nlevels at Q = 1 / Q = 0, V")
    shown = ["QP", "QN", "xp_o", "xn_o", "yp_o", "yn_o", "t_o", "pb_o", "d_o", "out_o", "qb_o", "Q"]
    log(f"{'variant':8}{'corner':8}" + "".join(f"{net:>12}" for net in shown))
    for result in done:
        log(f"{result['variant']:8}{result['corner']:8}" + "".join(
            f"{result['levels'][net]['1']:6.3f}/{result['levels'][net]['0']:<5.3f}" for net in shown))
    return verdict(failed, missed, f"every VCE below {VCE_LIMIT} V", f"a VCE reaches {VCE_LIMIT} V")


def verdict(failed, missed, good, bad):
    for entry in missed:
        log(f"NOT RUN: {' '.join(entry['job'])}")
    if failed:
        log(f"FAIL: {bad}")
    elif missed:
        log(f"INCOMPLETE: {len(missed)} runs did not finish, so nothing is judged for them")
    else:
        log(good)
    return 1 if failed or missed else 0


# Start-up
def ramp_run(name, corner, ramp, open_ibt):
    _, i1 = variant(name)
    cdl, found = intent(name)
    devices, cell, ports = found.devices, found.cell, found.ports
    label = f"{ramp * 1e6:g}us" + ("_open" if open_ibt else "")
    title, vcc, vdd = header(f"* zi output stage start-up, {cell} {corner} ramp {label}", corner)

    # Switch the bias on over a tenth of the ramp, because a 1 ns step after a
    # 1 ms ramp stalled ngspice (timestep below 1e-18 s in Q1M).
    on = ramp + max(ramp * 0.1, 1e-6)
    rise = ramp * 0.1
    stop = on + 2 * rise
    bias = bias_sources(found, i1, on, rise)
    if open_ibt:
        bias = [line for line in bias if not line.startswith("Ibt")]

    # clock and input follow VCC, clipped at ground
    levels = cmp.LEVELS
    stimulus = [f"Bckp CKP 0 V=max(v(VCC)-{levels.clock_high:g}, 0)",
                f"Bckn CKN 0 V=max(v(VCC)-{levels.clock_low:g}, 0)",
                f"Binp INP 0 V=max(v(VCC)-{levels.input_cm - rate.INPUT / 2:g}, 0)",
                f"Binn INN 0 V=max(v(VCC)-{levels.input_cm + rate.INPUT / 2:g}, 0)"]
    nets = nets_of(devices)
    names = ["v(vcc)", *map(vector, nets)]
    step = ramp / 2000
    lines = [title, cdl, f"Vcc VCC 0 PWL(0 0 {ramp:.6g} {vcc})", "Vdd VDD 0 {vdd}", *bias,
             cmp.dut_line(cell, ports), *loads(), *stimulus, *controls(step, stop, names, step)]
    folder = RESULTS / f"ramp_{name}_{corner}_{label}"
    result = {"variant": name, "corner": corner, "case": label, "vdd": vdd}

    # Rerun up to the bias start when the whole run stalls, and leave the bias
    # start unjudged, because ngspice stalled there (timestep below 1e-18 s in Q1M).
    try:
        table = simulate("\n".join(lines), folder, names, stop)
        result["bias_start"] = "run"
    except NotRun as error:
        log(f"  ramp {name} {corner} {label}: bias start NOT RUN ({error}), rerun to {on:g} s")
        result["bias_start"] = f"not run: {error}"
        lines = lines[:-len(controls(step, stop, names, step))] + controls(step, on, names, step)
        table = simulate("\n".join(lines), folder, names, on)
    voltage = voltages(table, nets, vcc, vdd)
    ramp_window = table["time"] <= on
    result["ramp"] = highest_gate({net: values[ramp_window] for net, values in voltage.items()},
                                  gate_nets(devices))
    result["whole"] = highest_gate(voltage, gate_nets(devices)) if result["bias_start"] == "run" else None
    vce = largest_vce(devices, voltage, np.ones_like(table["time"], dtype=bool))
    result.update({"y_highest": float(max(voltage["yp_o"].max(), voltage["yn_o"].max())),
                   "x_highest": float(max(voltage["xp_o"].max(), voltage["xn_o"].max())),
                   "vce_output": vce["output"]})
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    whole = f"{result['whole'][1]:.3f} V on {result['whole'][0]}" if result["whole"] else "not run"
    log(f"  ramp {name} {corner} {label}: highest gate {result['ramp'][1]:.3f} V on {result['ramp'][0]} "
        f"during the ramp, with the bias start {whole}")
    return result


def command_ramp(arguments):
    jobs = [(name, corner, ramp, open_ibt) for corner in arguments.corner for name in arguments.variant
            for ramp, open_ibt in RAMPS]
    log(f"ramp: {len(jobs)} runs, {JOBS} at a time, VDD held at its corner value, bias on after the ramp")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: guarded(ramp_run, *job), jobs))
    (RESULTS / "ramp.json").write_text(json.dumps(results, indent=1))
    return ramp_table(results)


def ramp_table(results):
    done = [result for result in results if "not_run" not in result]
    missed = [result for result in results if "not_run" in result]
    failed = False
    log(f"\n{'variant':8}{'corner':8}{'case':12}{'VDD':>6}{'ramp V':>8} {'net':7}{'+bias V':>8} {'net':7}"
        f"{'y V':>7}{'x V':>7}{'VCE out':>9}  device")
    for result in done:
        whole = result["whole"] or ("not run", "")
        failed |= not gate_passes(result["ramp"][1]) or bool(result["whole"] and not gate_passes(whole[1]))
        log(f"{result['variant']:8}{result['corner']:8}{result['case']:12}{result['vdd']:6.2f}"
            f"{result['ramp'][1]:8.3f} {result['ramp'][0]:7}"
            + (f"{whole[1]:8.3f} {whole[0]:7}" if result["whole"] else f"{'not run':>8} {'':7}")
            + f"{result['y_highest']:7.3f}{result['x_highest']:7.3f}"
            f"{result['vce_output'][0]:9.3f}  {result['vce_output'][1]}")
    missed += [{"job": [result["variant"], result["corner"], result["case"], "bias start"]}
               for result in done if not result["whole"]]
    return verdict(failed, missed, f"every thin-oxide gate at or below {GATE_LIMIT} V",
                   f"a thin-oxide gate exceeds {GATE_LIMIT} V")


# Q rate and delay
def rate_deck(name, corner, period, stop):
    _, i1 = variant(name)
    cdl, found = intent(name)
    title, _, vdd = header(f"* zi output stage rate, {found.cell} {corner} T={period:g}", corner)
    lines = [title, cdl, "Vcc VCC 0 {vcc}", "Vdd VDD 0 {vdd}", *bias_sources(found, i1),
             cmp.dut_line(found.cell, found.ports), *loads(), *cmp.clock_pulse(period), *cmp.alternating_input(period),
             *controls(period / 200, stop, ["v(q)", "i(vdd)"], min(period * RATE_STEP, RATE_STEP_LIMIT))]
    return "\n".join(lines), vdd


def delay_run(name, corner):
    period = SLOW_PERIOD
    stop = (DELAY_PERIODS + 1) * period
    deck, vdd = rate_deck(name, corner, period, stop)
    folder = RESULTS / f"delay_{name}_{corner}"
    table = simulate(deck, folder, ["v(q)", "i(vdd)"], stop)
    time_axis = table["time"]
    rise, fall = q_delays(time_axis, table["v(q)"], vdd, period, range(2, DELAY_PERIODS - 1))
    result = {"variant": name, "corner": corner, "rise": rise, "fall": fall,
              "idd": float(-table["i(vdd)"][time_axis > period].mean())}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    log(f"  delay {name} {corner}: Q rise {rise * 1e12:.0f} ps, fall {fall * 1e12:.0f} ps")
    return result


def rate_run(name, corner, period, latency):
    stop = judge_moment(period, rate.FIRST + rate.DECISIONS - 1, latency) + period
    deck, vdd = rate_deck(name, corner, period, stop)
    folder = RESULTS / f"qrate_{name}_{corner}_{period * 1e12:.0f}ps"
    table = simulate(deck, folder, ["v(q)", "i(vdd)"], stop)
    errors, smallest = q_errors(table["time"], table["v(q)"], vdd, period, latency)
    log(f"  qrate {name} {corner} T={period * 1e12:.0f} ps: "
        f"{'pass' if not errors else f'{len(errors)} errors'}, smallest margin {smallest * 1e3:.0f} mV beyond VDD/2")
    return not errors


def qrate_search(name, corner):
    delay = delay_run(name, corner)
    latency = max(delay["rise"], delay["fall"])
    index = rate.search(QPERIODS, lambda period: rate_run(name, corner, period, latency))
    return {**delay, "index": index, "text": rate.describe(QPERIODS, index, 1e-9, "ns")}


def command_qrate(arguments):
    jobs = [(name, corner) for corner in arguments.corner for name in arguments.variant]
    log(f"qrate: per job one delay run at {SLOW_PERIOD * 1e9:g} ns, then {rate.run_count(len(QPERIODS))} "
        f"runs over {len(QPERIODS)} periods ({QPERIODS[0] * 1e9:g} to {QPERIODS[-1] * 1e9:g} ns), "
        f"{JOBS} at a time")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: guarded(qrate_search, *job), jobs))
    (RESULTS / "qrate.json").write_text(json.dumps(results, indent=1))
    done = [result for result in results if "not_run" not in result]
    missed = [result for result in results if "not_run" in result]
    log(f"\n{'variant':8}{'corner':8}{'rise ps':>8}{'fall ps':>8}{'IDD uA':>8}  shortest passing period")
    for result in done:
        log(f"{result['variant']:8}{result['corner']:8}{result['rise'] * 1e12:8.0f}{result['fall'] * 1e12:8.0f}"
            f"{result['idd'] * 1e6:8.0f}  {result['text']}")
    failed = any(result["index"] >= len(QPERIODS) for result in done)
    return verdict(failed, missed, "every search found its boundary inside the list",
                   "a search found no passing period in the list")


def main(argv=None):
    parser = argparse.ArgumentParser(description="zi comparator output stage benches")
    parser.add_argument("command", choices=("op", "ramp", "qrate"))
    parser.add_argument("--corner", nargs="+", choices=list(cmp.CORNERS))
    parser.add_argument("--variant", nargs="+", default=None,
                        help="I1 in uA, or ref for the reference cell; by default the full ikeep of the intent")
    parser.add_argument("--knob", nargs="*", default=[], help="generator argument as key=value")
    parser.add_argument("--runs", default=None, help="folder for the runs, build/outstage_runs by default")
    arguments = parser.parse_args(argv)
    global RESULTS
    if any("=" not in item for item in arguments.knob):
        parser.error("--knob takes key=value")
    KNOBS.update(dict(item.split("=", 1) for item in arguments.knob))
    if arguments.runs:
        RESULTS = Path(arguments.runs).resolve()
    if KNOBS:
        log("knobs: " + " ".join(f"-{key} {value}" for key, value in sorted(KNOBS.items())))
    defaults = {"op": list(cmp.CORNERS), "ramp": ["tt", "ss", "ff"], "qrate": ["tt", "ss"]}
    arguments.corner = arguments.corner or defaults[arguments.command]
    RESULTS.mkdir(parents=True, exist_ok=True)
    started = time.time()
    command = {"op": command_op, "ramp": command_ramp, "qrate": command_qrate}[arguments.command]
    try:
        if arguments.variant is None:
            name, _, _ = cmp.intent(cmp.main_cell(), **KNOBS).sweep()[-1]
            arguments.variant = [name.removeprefix("i")]
        status = command(arguments)
    except cmp.BenchError as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 2
    log(f"{arguments.command}: done in {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
