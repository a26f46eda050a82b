#!/usr/bin/env python3
# Comparator schematic study

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cmp  # noqa: E402
import rate  # noqa: E402
import wiring  # noqa: E402
from cmp import log  # noqa: E402

JOBS = 3
RL_VALUES = (210.0,)
RATE_CORNERS = ("tt", "ss")
OP_CORNERS = ("tt", "ss", "hv_cold", "hv_hot", "ff")
TRACK = 2e-9
# Clock slower than the slowest ss limit of the extracted netlist (136 ps at I1 = 0), so the
# clocked window shows correct operation at every corner. A 40 ps period stalled ngspice
# (1e-24 s step in Q4M) at the first edge after the 2 ns phases.
OP_PERIOD = 140e-12
OP_PERIODS = 16
GROUPS = ("input", "steering", "latch", "tail", "keepalive", "follower", "sink", "output", "bias")

# Period list and judged decisions of the rate search
PERIODS = rate.PERIODS
DECISIONS = rate.DECISIONS

# Limits of the operating-point bench
VCE_LIMIT = 1.6
ICC_LIMIT = 6e-3
ICC_CORNERS = ("tt", "ss")
SWING_LIMIT = 0.25
SWING_CORNERS = ("ss",)

# Master output levels below VCC for the operating point at t = 0. The master
# latches at t = 0, so the operating point has three solutions: balanced, and
# a decision either way. Which one ngspice finds with no hint changes with RL.
# A latched start is a decision held for ever. The self-heating of npn13G2
# then leaves the latch device that was on about 9 K hotter at ss, and that
# heat takes about 5 ns to leave.
STARTS = {"free": None, "balanced": (0.14, 0.14), "latched": (0.0, 0.28)}

# Rate limits, shortest period in seconds
RATE_LIMITS = {"tt": 40e-12, "ss": 55.5e-12}

# Delay bench, as the characterisation deck runs it
DELAY_PERIOD = 140e-12
DELAY_FIRST = 4
DELAY_COUNT = 4
DELAY_LIMIT = 15e-12


def variant(name):
    """Cell and I1 of a study variant: ref, or I1 in uA for the main cell."""
    if name == "ref":
        return cmp.reference_cell(), 0.0
    try:
        i1 = float(name) * 1e-6
    except ValueError:
        raise cmp.BenchError(f"variant {name!r} is neither ref nor I1 in uA")
    if not i1 >= 0:
        raise cmp.BenchError(f"variant {name!r} is a negative I1")
    return cmp.main_cell(), i1


def intent_of(cell, rl, knobs):
    """Intent of CELL at RL with the study's generator arguments; ikeep applies to the main cell only."""
    arguments = {key: value for key, value in knobs.items() if cell == cmp.main_cell() or key != "ikeep"}
    return cmp.intent(cell, **{**arguments, "rl": rl})


def tag(value):
    return f"{value:g}".replace(".", "p")


def netlist_path(source, cell):
    """Extracted netlist of CELL, from a file or from a folder of them."""
    path = Path(source)
    return path / f"{cell}.spice" if path.is_dir() else path


def dut(name, rl, setup):
    """I1, subcircuit text and intent of a variant, with its wiring or as extracted."""
    cell, i1 = variant(name)
    found = intent_of(cell, rl, setup["knobs"])
    cdl, ports = found.cdl, found.ports
    found.ibk(i1)
    if setup.get("extracted"):
        path = netlist_path(setup["extracted"], cell)
        if not path.is_file():
            raise cmp.BenchError(f"{path}: no extracted netlist of {cell}")
        text = path.read_text()
        extracted_cell, extracted_ports = cmp.cell_name(text)
        if (extracted_cell, extracted_ports) != (cell, ports):
            raise cmp.BenchError(f"{path}: subcircuit {extracted_cell} {extracted_ports} "
                                 f"instead of {cell} {ports}")

        # refuse a layout that no longer matches the intent at this RL
        differences = wiring.size_differences(cdl, text)
        if differences:
            raise cmp.BenchError(f"{path}: devices differ from {found.call} ({'; '.join(differences[:3])}); "
                                 "rebuild the layout and extract it again")
        return i1, text, found
    if setup.get("wiring") == "budget":
        return i1, cmp.with_budget(cdl), found
    if setup.get("wiring"):
        capacitance = wiring.net_capacitance(netlist_path(setup["wiring"], cell))
        text, _ = wiring.with_layout_wiring(cdl, capacitance)
        return i1, text, found
    return i1, cmp.with_wiring(cdl), found


def study_root(command, setup):
    if setup.get("extracted"):
        suffix = "_extracted"
    elif setup.get("wiring") == "budget":
        suffix = "_budget"
    else:
        suffix = "_layout" if setup.get("wiring") else ""
    if setup.get("start", "free") != "free":
        suffix += "_" + setup["start"]
    return Path(setup.get("runs") or cmp.STUDY) / f"{command}{suffix}"


# Rate bench
def rate_deck(name, rl, corner, period, setup, stop=None, vectors=("v(QP)", "v(QN)")):
    i1, cdl, found = dut(name, rl, setup)
    title, facts = cmp.header(f"* zi comparator rate, {found.cell} I1={i1:g} RL={rl:g} {corner} T={period:g}",
                              corner)
    lines = [title, cdl, *cmp.supplies(found, i1), cmp.dut_line(found.cell, found.ports),
             f"CQP QP 0 {cmp.OUTPUT_LOAD:.3g}", f"CQN QN 0 {cmp.OUTPUT_LOAD:.3g}",
             *cmp.clock_pulse(period), *cmp.alternating_input(period, amplitude=setup.get("input", rate.INPUT)),
             *start_hint(setup.get("start", "free"), facts.vcc),
             ".control",
             "set num_threads=1",
             f"tran {period / 200:.5g} {stop or (rate.FIRST + DECISIONS + 1) * period:.5g} 0 {period / 100:.5g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata out.txt " + " ".join(vectors),
             ".endc", ".end", ""]
    return "\n".join(lines)


def start_hint(start, vcc):
    """Deck lines that hold the master outputs at START for the operating point at t = 0.

    Hold them by .ic, because ngspice left a .nodeset unused in some runs.
    """
    if STARTS[start] is None:
        return []
    positive, negative = STARTS[start]
    return [f".ic v(xdut.op_m)={vcc - positive:.4f} v(xdut.on_m)={vcc - negative:.4f}"]


def start_state(start, difference):
    """Refuse a run whose QP - QN at t = 0 is not the START that was asked for."""
    if start == "balanced" and not abs(difference) < 0.01:
        raise cmp.BenchError(f"operating point latched ({difference * 1e3:.0f} mV) instead of balanced")
    if start == "latched" and not difference > 0.1:
        raise cmp.BenchError(f"operating point at {difference * 1e3:.0f} mV instead of latched high")


def rate_run(name, rl, corner, period, setup, root):
    folder = root / f"rate_{name}_rl{tag(rl)}_{corner}_{period * 1e12:.0f}ps"
    cmp.run(rate_deck(name, rl, corner, period, setup), folder, outputs=["out.txt"])
    table = rate.read_table(folder / "out.txt", ["v(qp)", "v(qn)"])
    start_state(setup.get("start", "free"), float(table["v(qp)"][0] - table["v(qn)"][0]))
    errors, smallest = rate.judge(table["time"], table["v(qp)"] - table["v(qn)"], period, count=DECISIONS)
    result = {"period": period, "errors": len(errors), "smallest": smallest,
              "first": errors[0] if errors else None, "last": errors[-1] if errors else None}
    (folder / "result.json").write_text(json.dumps(result))
    span = f" (decisions {errors[0][0]} to {errors[-1][0]})" if errors else ""
    log(f"  {name:>4} RL={rl:g} {corner} T={period * 1e12:.0f} ps: "
        f"{'pass' if not errors else f'{len(errors)} errors'}{span}, smallest |QP-QN| {smallest * 1e3:.0f} mV")
    return not errors


def rate_search(name, rl, corner, setup, root):
    index = rate.search(PERIODS, lambda period: rate_run(name, rl, corner, period, setup, root))
    text = rate.describe(PERIODS, index)
    log(f"{name:>4} RL={rl:g} {corner}: {text}")
    return {"variant": name, "rl": rl, "corner": corner, "index": index, "text": text}


def command_rate(arguments, setup):
    root = study_root("rate", setup)
    jobs = [(name, rl, corner) for corner in arguments.corner for rl in arguments.rl
            for name in arguments.variant]
    log(f"rate: {len(jobs)} searches of {rate.run_count(len(PERIODS))} runs, "
        f"{len(PERIODS)} periods from {PERIODS[0] * 1e12:g} to {PERIODS[-1] * 1e12:g} ps")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: rate_search(*job, setup, root), jobs))
    path = root / f"rate_{'_'.join(arguments.corner)}.json"
    path.write_text(json.dumps(results, indent=1))

    log("")
    log("limits: " + ", ".join(f"{corner} <= {limit * 1e12:g} ps" for corner, limit in RATE_LIMITS.items()))
    log(f"{'corner':6} {'RL':>5}  " + "  ".join(f"{name:>26}" for name in arguments.variant))
    for corner in arguments.corner:
        for rl in arguments.rl:
            cells = {r["variant"]: r for r in results if r["corner"] == corner and r["rl"] == rl}
            log(f"{corner:6} {rl:5g}  " + "  ".join(f"{cells[name]['text']:>26}" for name in arguments.variant))
    return 0


def command_check(arguments, setup):
    root = study_root("check", setup)
    jobs = [(name, rl, corner, period * 1e-12) for corner in arguments.corner for rl in arguments.rl
            for period in arguments.period for name in arguments.variant]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda job: rate_run(*job, setup, root), jobs))
    log("")
    for job, outcome in zip(jobs, outcomes):
        log(f"{job[0]:>4} RL={job[1]:g} {job[2]} T={job[3] * 1e12:.0f} ps: {'pass' if outcome else 'fail'}")
    return 0 if all(outcomes) else 1


# Operating-point bench
def op_deck(name, rl, corner, setup):
    i1, cdl, found = dut(name, rl, setup)
    devices = found.devices
    title, facts = cmp.header(f"* zi comparator operating points, {found.cell} I1={i1:g} RL={rl:g} {corner}",
                              corner)
    period = OP_PERIOD
    start = 2 * TRACK
    stop = start + OP_PERIODS * period
    nets = sorted({net for device in devices for net in device["nets"].values()
                   if net not in ("VSS", "VCC")})
    vectors = [f"v({net})" if net == net.upper() else f"v(xdut.{net})" for net in nets]
    lines = [title, cdl, *cmp.supplies(found, i1), cmp.dut_line(found.cell, found.ports),
             f"CQP QP 0 {cmp.OUTPUT_LOAD:.3g}", f"CQN QN 0 {cmp.OUTPUT_LOAD:.3g}",
             *cmp.phase_clock(TRACK, start, period, OP_PERIODS), *cmp.alternating_input(period, start),
             ".control",
             "set num_threads=1",
             f"tran {period / 100:.5g} {stop:.5g} 0 {period / 50:.5g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata out.txt i(Vcc) " + " ".join(vectors),
             ".endc", ".end", ""]
    return "\n".join(lines), found, vectors, nets, facts.vcc, i1


def op_run(name, rl, corner, setup, root):
    deck, found, vectors, nets, vcc, i1 = op_deck(name, rl, corner, setup)
    devices = found.devices
    folder = root / f"op_{name}_rl{tag(rl)}_{corner}"
    cmp.run(deck, folder, outputs=["out.txt"])
    table = rate.read_table(folder / "out.txt", ["i(vcc)", *vectors])
    time_axis = table["time"]
    voltage = {net: table[vector] for net, vector in zip(nets, vectors)}
    voltage["VCC"] = np.full_like(time_axis, vcc)
    voltage["VSS"] = np.zeros_like(time_axis)

    # windows: end of each long track phase, and the clocked run after one settling period
    long_phase = ((time_axis > TRACK - 0.2e-9) & (time_axis <= TRACK)) | \
                 ((time_axis > 2 * TRACK - 0.2e-9) & (time_axis <= 2 * TRACK))
    clocked = time_axis > 2 * TRACK + 3 * OP_PERIOD
    result = {"variant": name, "rl": rl, "corner": corner, "vcc": vcc,
              "clock_high": vcc - cmp.LEVELS.clock_high, "clock_low": vcc - cmp.LEVELS.clock_low,
              "input_cm": vcc - cmp.LEVELS.input_cm, "groups": {}}
    for window, label in ((long_phase, "track"), (clocked, "clocked")):
        for device in devices:
            if device["type"] != "npn13G2":
                continue
            nets_of = device["nets"]
            vce = voltage[nets_of["c"]][window] - voltage[nets_of["e"]][window]
            vbc = voltage[nets_of["b"]][window] - voltage[nets_of["c"]][window]
            entry = result["groups"].setdefault(device["group"], {}).setdefault(label, {
                "vce_max": -9.0, "vce_min": 9.0, "vbc_max": -9.0, "worst": ""})
            if vce.max() > entry["vce_max"]:
                entry["vce_max"], entry["worst"] = float(vce.max()), device["name"]
            entry["vce_min"] = min(entry["vce_min"], float(vce.min()))
            entry["vbc_max"] = max(entry["vbc_max"], float(vbc.max()))
    # Vcc feeds IBT and IBK as well, so these currents include the bias inputs
    current = -table["i(vcc)"]
    result["icc_track"] = float(current[long_phase].mean())
    result["icc_clocked"] = float(current[clocked].mean())
    result["ibias"] = found.currents["IBT"] + (found.ibk(i1) or 0.0)
    for net in ("QP", "QN", "ip_s", "in_s", "L_m", "L_s", "c1p_m", "tail_m", "bt", "va", "vb", "IBT"):
        if net in voltage:
            result.setdefault("levels", {})[net] = [float(voltage[net][clocked].min()),
                                                    float(voltage[net][clocked].max())]
    swing = np.abs(voltage["QP"] - voltage["QN"])
    result["swing_track"] = float(swing[long_phase].min())

    # The master holds its decision through its long latch phase, which is the
    # slave's long track phase. At the end of its own track phase it only
    # amplifies the 10 mV input, so that window is not a settled swing.
    result["master_swing"] = settled_swing(time_axis, voltage["op_m"], voltage["on_m"],
                                           2 * TRACK - 0.2e-9, 2 * TRACK)
    # latch VBE at the end of each stage's own long track phase
    result["latch_vbe_track"] = {}
    for stage, end in (("m", TRACK), ("s", 2 * TRACK)):
        index = int(np.searchsorted(time_axis, end)) - 1
        result["latch_vbe_track"][stage] = float(max(voltage["op_" + stage][index], voltage["on_" + stage][index])
                                                 - voltage["L_" + stage][index])
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    worst = max(entry["vce_max"] for group in result["groups"].values() for entry in group.values())
    log(f"  {name:>4} RL={rl:g} {corner}: largest VCE {worst:.3f} V, ICC {result['icc_clocked'] * 1e3:.2f} mA "
        f"with bias inputs")
    return result


def settled_swing(time_axis, positive, negative, start, end):
    """Smallest |POSITIVE - NEGATIVE| over START < t <= END."""
    window = (time_axis > start) & (time_axis <= end)
    if not window.any():
        raise cmp.BenchError(f"no samples between {start:.4g} s and {end:.4g} s")
    difference = positive[window] - negative[window]
    if not np.all(np.isfinite(difference)):
        raise cmp.BenchError(f"values that are not finite between {start:.4g} s and {end:.4g} s")
    return float(np.abs(difference).min())


def misses(result):
    """Limits that one operating-point result misses, as text; empty when it meets them all."""
    for key in ("corner", "groups", "icc_track", "icc_clocked", "swing_track", "master_swing"):
        if key not in result:
            raise cmp.BenchError(f"operating-point result without {key}")
    found = []
    for group, windows in result["groups"].items():
        for label, entry in windows.items():
            if not entry["vce_max"] < VCE_LIMIT:
                found.append(f"{group} VCE {entry['vce_max']:.3f} V in {label} ({entry['worst']})")
    corner = result["corner"]
    if corner in ICC_CORNERS:
        current = max(result["icc_track"], result["icc_clocked"])
        if not current <= ICC_LIMIT:
            found.append(f"ICC {current * 1e3:.2f} mA")
    if corner in SWING_CORNERS:
        for key, label in (("swing_track", "QP-QN swing"), ("master_swing", "master swing")):
            if not result[key] >= SWING_LIMIT:
                found.append(f"{label} {result[key]:.3f} V")
    return found


def command_op(arguments, setup):
    if setup.get("extracted"):
        raise cmp.BenchError("op probes schematic nets; run it with --wiring, not --extracted")
    root = study_root("op", setup)
    jobs = [(name, rl, corner) for corner in arguments.corner for rl in arguments.rl
            for name in arguments.variant]
    log(f"op: {len(jobs)} runs, {TRACK * 1e9:g} ns in each track phase, then {OP_PERIODS} periods "
        f"of {OP_PERIOD * 1e12:g} ps")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: op_run(*job, setup, root), jobs))
    (root / "op.json").write_text(json.dumps(results, indent=1))

    log("")
    log(f"{'variant':7} {'RL':>5} {'corner':7} {'window':7} " + " ".join(f"{group:>10}" for group in GROUPS)
        + "   steer/latch min")
    failed = False
    for result in results:
        for label in ("track", "clocked"):
            cells = []
            for group in GROUPS:
                entry = result["groups"].get(group, {}).get(label)
                cells.append(f"{entry['vce_max']:10.3f}" if entry else f"{'-':>10}")
                if entry and entry["vce_max"] >= 1.6:
                    failed = True
            low = min(result["groups"][group][label]["vce_min"] for group in ("steering", "latch"))
            log(f"{result['variant']:7} {result['rl']:5g} {result['corner']:7} {label:7} " + " ".join(cells)
                + f"   {low:8.3f}")
    log("every VCE below 1.6 V" if not failed else "a VCE reaches 1.6 V")

    # ICC is the mean from Vcc, which also feeds IBT and IBK; core is ICC less those
    log("")
    log(f"{'variant':7} {'RL':>5} {'corner':7} {'ICC mA':>7} {'core mA':>7} {'swing V':>8} {'mswing V':>8} "
        f"{'VBE7 m':>7} {'VBE7 s':>7} {'VBC in':>7} {'QP low':>7} {'QP high':>7} {'IBT V':>6}")
    for result in results:
        log(f"{result['variant']:7} {result['rl']:5g} {result['corner']:7} {result['icc_clocked'] * 1e3:7.2f} "
            f"{(result['icc_clocked'] - result['ibias']) * 1e3:7.2f} "
            f"{result['swing_track']:8.3f} {result['master_swing']:8.3f} {result['latch_vbe_track']['m']:7.3f} "
            f"{result['latch_vbe_track']['s']:7.3f} {result['groups']['input']['clocked']['vbc_max']:7.3f} "
            f"{result['levels']['QP'][0]:7.3f} {result['levels']['QP'][1]:7.3f} {result['levels']['IBT'][1]:6.3f}")

    log("")
    for result in results:
        found = misses(result)
        failed = failed or bool(found)
        log(f"{result['variant']:7} {result['rl']:5g} {result['corner']:7} "
            + ("; ".join(found) if found else "meets every limit"))
    return 1 if failed else 0


# Clock-to-output delay
def crossings(time_axis, values, start):
    """Times after START at which VALUES crosses zero, each with +1 rising or -1 falling."""
    if len(time_axis) != len(values) or len(time_axis) < 2:
        raise cmp.BenchError("crossings need two equal columns of at least two samples")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(values))):
        raise cmp.BenchError("crossings of values that are not finite")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if time_axis[index] <= start or (before < 0) == (after < 0):
            continue
        moment = time_axis[index - 1] + (time_axis[index] - time_axis[index - 1]) * before / (before - after)
        if moment > start:
            found.append((float(moment), 1 if after > before else -1))
    return found


def clock_to_output(time_axis, clock, output, start, count):
    """Delays from COUNT falling clock crossings after START to the next output crossing."""
    edges = [moment for moment, direction in crossings(time_axis, clock, start) if direction < 0][:count]
    if len(edges) < count:
        raise cmp.BenchError(f"{len(edges)} falling clock crossings after {start:.4g} s, {count} needed")
    delays = []
    for index, edge in enumerate(edges):
        limit = edges[index + 1] if index + 1 < len(edges) else time_axis[-1]
        following = [moment for moment, _ in crossings(time_axis, output, edge) if moment < limit]
        if not following:
            raise cmp.BenchError(f"no output crossing between {edge:.4g} s and {limit:.4g} s")
        delays.append(following[0] - edge)
    return delays


def delay_run(name, rl, corner, setup, root):
    period = DELAY_PERIOD
    folder = root / f"delay_{name}_rl{tag(rl)}_{corner}"
    stop = (DELAY_FIRST + DELAY_COUNT + 1) * period
    vectors = ["v(CKP)", "v(CKN)", "v(QP)", "v(QN)"]
    cmp.run(rate_deck(name, rl, corner, period, setup, stop, vectors), folder, outputs=["out.txt"])
    table = rate.read_table(folder / "out.txt", vectors)
    delays = clock_to_output(table["time"], table["v(CKP)"] - table["v(CKN)"],
                             table["v(QP)"] - table["v(QN)"], DELAY_FIRST * period, DELAY_COUNT)
    result = {"variant": name, "rl": rl, "corner": corner, "delays": delays, "delay": max(delays)}
    (folder / "result.json").write_text(json.dumps(result))
    log(f"  {name:>4} RL={rl:g} {corner}: delay " + " ".join(f"{value * 1e12:.1f}" for value in delays) + " ps")
    return result


def command_delay(arguments, setup):
    root = study_root("delay", setup)
    jobs = [(name, rl, corner) for corner in arguments.corner for rl in arguments.rl
            for name in arguments.variant]
    log(f"delay: {len(jobs)} runs at {DELAY_PERIOD * 1e12:g} ps, falling CKP crossing to QP-QN crossing, "
        f"{DELAY_COUNT} decisions each")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: delay_run(*job, setup, root), jobs))
    (root / "delay.json").write_text(json.dumps(results, indent=1))
    log("")
    failed = False
    for result in results:
        miss = delay_miss(result["corner"], result["delays"])
        failed = failed or bool(miss)
        log(f"{result['variant']:7} RL={result['rl']:g} {result['corner']:7} {result['delay'] * 1e12:6.1f} ps"
            + (f"  {miss}" if miss else ""))
    return 1 if failed else 0


def delay_miss(corner, delays):
    """Text when the longest of DELAYS misses the tt limit, else an empty string."""
    if not delays or not all(np.isfinite(delays)):
        raise cmp.BenchError(f"no usable delays: {delays}")
    longest = max(delays)
    if corner == "tt" and not longest <= DELAY_LIMIT:
        return f"delay {longest * 1e12:.1f} ps above {DELAY_LIMIT * 1e12:g} ps"
    return ""


# fT of npn13G2 against collector current
def command_ft(arguments, setup):
    folder = study_root("ft", setup)
    volts = [0.76 + 0.01 * step for step in range(21)]
    lines = ["* npn13G2 fT against collector current", f".lib cornerHBT.lib hbt_{cmp.corner_of('tt').hbt}",
             ".param nx=1", "Vc c 0 0.6", "Vb b 0 dc 0.85 ac 1", "X1 c b 0 0 npn13G2 Nx={nx}",
             ".control", "set num_threads=1"]
    for count in arguments.nx:
        lines += [f"alterparam nx={count}", "reset"]
        for volt in volts:
            lines += [f"alter vb dc={volt}", "op", "let ic = -i(vc)", f"echo ROW {count} {volt}",
                      "print ic", "ac lin 1 10e9 10e9", "let ft = 10e9*mag(i(vc)/i(vb))",
                      "print ft", "destroy all"]
    lines += [".endc", ".end", ""]
    text = cmp.run("\n".join(lines), folder)
    rows = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["ROW"]:
            current = [int(words[1]), float(words[2])]
        elif words[:2] == ["ic", "="] and current:
            current.append(float(words[2]))
        elif words[:2] == ["ft", "="] and current and len(current) == 3:
            current.append(float(words[2]))
            rows.append(current)
            current = None
    if len(rows) != len(volts) * len(arguments.nx):
        raise cmp.BenchError(f"fT sweep: {len(rows)} rows parsed, {len(volts) * len(arguments.nx)} expected")
    log(f"{'Nx':>3} {'VBE':>6} {'Ic mA':>8} {'Ic/Nx mA':>9} {'fT GHz':>7}")
    for count, volt, current, ft in rows:
        log(f"{count:3d} {volt:6.2f} {current * 1e3:8.3f} {current * 1e3 / count:9.3f} {ft / 1e9:7.1f}")
    for count in arguments.nx:
        best = max((row for row in rows if row[0] == count), key=lambda row: row[3])
        log(f"Nx={count}: peak fT {best[3] / 1e9:.0f} GHz at {best[2] * 1e3 / count:.2f} mA per Nx")
    return 0


# Device table of the intent
def command_sizes(arguments, setup):
    found = intent_of(cmp.main_cell(), arguments.rl[0], setup["knobs"])
    cdl, devices = found.cdl, found.devices
    sizes = {}
    for line in cdl.splitlines():
        if line.startswith("X"):
            words = line.split()

            # the model is the last word before the parameters
            model = max(index for index, word in enumerate(words) if "=" not in word)
            sizes[words[0][1:]] = " ".join(word for word in words[model + 1:] if not word.startswith(("m=", "b=")))
    log(f"{found.call} -rl {arguments.rl[0]:g}")
    log(f"{'device':8} {'group':12} {'stage':5} {'size':18} nets")
    for device in devices:
        nets = " ".join(f"{key}={value}" for key, value in device["nets"].items() if key != "bn")
        log(f"{device['name']:8} {device['group']:12} {device['stage']:5} {sizes[device['name']]:18} {nets}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="zi comparator schematic study")
    parser.add_argument("command", choices=("rate", "check", "op", "delay", "ft", "sizes"))
    parser.add_argument("--corner", nargs="+", default=None, choices=list(cmp.CORNERS))
    parser.add_argument("--rl", nargs="+", type=float, default=None)
    parser.add_argument("--variant", nargs="+", default=None,
                        help="I1 in uA, or ref; by default 0, half and full ikeep of the intent, and ref")
    parser.add_argument("--period", nargs="+", type=float, default=[40.0], help="ps, for check")
    parser.add_argument("--nx", nargs="+", type=int, default=[1, 2, 4])
    parser.add_argument("--knob", nargs="*", default=[], help="generator argument as key=value")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--wiring", default=None,
                        help="'budget' for the second drawing's wiring budget, or an extracted netlist, or a "
                             "folder of them by cell, whose capacitance per net replaces the wiring estimate")
    parser.add_argument("--runs", default=None, help="folder for the runs, build/study by default")
    parser.add_argument("--start", choices=sorted(STARTS), default="free",
                        help="operating point of the master at t = 0 in rate and check runs")
    parser.add_argument("--input", type=float, default=None,
                        help="differential input of the rate and check runs in volts, for margin runs only")
    parser.add_argument("--extracted", default=None,
                        help="extracted netlist, or a folder of them by cell, simulated in place of the intent")
    arguments = parser.parse_args(argv)
    if arguments.corner is None:
        arguments.corner = list(OP_CORNERS if arguments.command == "op" else RATE_CORNERS)
    if arguments.rl is None:
        arguments.rl = list(RL_VALUES)
    if any("=" not in item for item in arguments.knob):
        parser.error("--knob takes key=value")
    knobs = dict(item.split("=", 1) for item in arguments.knob)
    if arguments.wiring and arguments.extracted:
        parser.error("--wiring and --extracted exclude each other")
    setup = {"knobs": knobs, "wiring": arguments.wiring, "extracted": arguments.extracted,
             "runs": arguments.runs}
    if arguments.wiring == "budget":
        log("wiring: budget of the second drawing, op and on of each stage coupled by 1 fF")
    elif arguments.wiring:
        log(f"wiring: capacitance per net from {arguments.wiring}, coupling capacitors lumped to VSS")
    else:
        log("wiring: floorplan estimate")
    setup["start"] = arguments.start
    if arguments.start != "free":
        log(f"start: master {arguments.start} at t = 0")
    if arguments.input is not None:
        if not 0 < arguments.input <= 0.1:
            parser.error("--input must lie above 0 and at most 0.1 V")
        setup["input"] = arguments.input
        log(f"input: {arguments.input * 1e3:g} mV instead of {rate.INPUT * 1e3:g} mV, a margin run")
    if knobs:
        log("knobs: " + " ".join(f"-{key} {value}" for key, value in sorted(knobs.items())))
    if arguments.extracted:
        log(f"netlist: extracted, from {arguments.extracted}")
    started = time.time()
    command = {"rate": command_rate, "check": command_check, "op": command_op, "delay": command_delay,
               "ft": command_ft, "sizes": command_sizes}[arguments.command]
    try:
        if arguments.variant is None:
            sweep = intent_of(cmp.main_cell(), arguments.rl[0], knobs).sweep()
            arguments.variant = [name.removeprefix("i") for name, _, _ in sweep] + ["ref"]
        status = command(arguments, setup)
    except (cmp.BenchError, rate.OutputError, wiring.WiringError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 2
    log(f"{arguments.command}: done in {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
