#!/usr/bin/env python3
# Comparator rate and threshold searches

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import char_deck  # noqa: E402
import cmp  # noqa: E402
import rate  # noqa: E402

# Differential inputs of the threshold search, -3.1 mV to +3.1 mV in 0.1 mV steps. The
# thresholds of the extracted layout lie between -1 mV and +1.5 mV at tt and ss.
THRESHOLDS = tuple(round((-3.1 + 0.1 * index) * 1e-3, 7) for index in range(63))

# Prior decisions and the tested one of the threshold search. Fewer priors move the
# thresholds, because the memory of a decision still builds up over three of them. Keep
# the I1 = 50 uA instances too: without them the operating point at ss did not converge.
PRIOR = 3
TESTED = PRIOR

# Clock periods of the max_rate search at each corner, 15 entries for 4 runs. The shortest
# passing periods of the extracted layout are 32 ps (tt) and 48 ps (ss). The middle entry is
# the row's limit, so the first run decides the row and a miss still gets a figure. At ss it
# is 55.5 ps, not 1/18 GHz, because at 55.5556 ps the clock and input edges met within
# rounding and ngspice stopped with a timestep too small.
RATE_PERIODS = {
    "tt": tuple(round((26 + 2 * index) * 1e-12, 15) for index in range(15)),
    "ss": (*(round((42 + 2 * index) * 1e-12, 15) for index in range(7)), 55.5e-12,
           *(round((58 + 2 * index) * 1e-12, 15) for index in range(7))),
}

# Shortest passing period of zi_cmp_ms at I1 = 100 uA on the extracted netlist, from
# python3 bench/study.py rate --rl 210 --extracted build/extracted --start balanced.
# The same search at I1 = 0 ends at the same periods, so no window where I1 is
# needed exists to run this test in.
RATE_TEST = {"tt": 34e-12, "ss": 48e-12}

VARIANTS = {"0": ("zi_cmp_ms", 0.0), "50": ("zi_cmp_ms", 5e-6), "100": ("zi_cmp_ms", 10e-6),
            "ref": ("zi_cmp_ref", None)}

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open|no such vector|undefined parameter",
                     re.IGNORECASE | re.MULTILINE)


class SearchError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def setting(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise SearchError(f"no {variable} and no option in its place")
    return value


def ngspice(deck, folder, timeout=1800):
    """Run one deck in its own folder; any ngspice error raises."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        shutil.copy(cmp.SPICEINIT, folder / ".spiceinit")
        environment.update(PDK=cmp.PDK, PDK_ROOT=cmp.PDK_ROOT)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SearchError(f"ngspice ran past {timeout} s in {folder}")
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    if result.returncode != 0:
        raise SearchError(f"ngspice exited with {result.returncode} in {folder}")
    if found := FAILURE.search(text):
        raise SearchError(f"ngspice in {folder}: {found.group(0).strip()}")
    return text


class Bench:
    """Decks of one corner on the netlist and header that sign-off supplies."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SearchError(f"{path}: no such file")
        self.ports = {cell: char_deck.ports_of(cell) for cell in ("zi_cmp_ms", "zi_cmp_ref")}

    def start(self, text):
        return [text, f".include {self.header}", f".include {self.netlist}", ""]

    def rate_deck(self, variant, period):
        cell, ibk = VARIANTS[variant]
        name = f"v{variant}"
        half = rate.INPUT / 2
        edge = rate.edge(period)
        high, low = char_deck.level(cmp.CLOCK_HIGH), char_deck.level(cmp.CLOCK_LOW)
        positive, negative = char_deck.level(cmp.INPUT_CM - half), char_deck.level(cmp.INPUT_CM + half)
        seconds = char_deck.seconds
        clock = f"0 {seconds(edge)} {seconds(edge)} {seconds(period / 2 - edge)} {seconds(period)}"
        change = f"{seconds(period)} {seconds(edge)} {seconds(edge)} {seconds(period - edge)} {seconds(2 * period)}"
        lines = self.start(f"{cell} decisions at {period * 1e12:g} ps, I1 variant {variant}")
        lines += char_deck.supplies(self.ports[cell], [(name, ibk)]) + [""]
        lines += ["* clock and input, 10 mV changing sign at every rising CKP",
                  f"Vckp CKP 0 PULSE({low} {high} {clock})", f"Vckn CKN 0 PULSE({high} {low} {clock})",
                  f"Vinp INP 0 PULSE({positive} {negative} {change})",
                  f"Vinn INN 0 PULSE({negative} {positive} {change})", ""]
        body, _ = char_deck.instances_of(cell, self.ports[cell], [(name, ibk)])
        lines += body + ["", ".control", "set num_threads=1",
                         f"tran {seconds(period / 200)} {seconds(rate.stop_time(period))} 0 {seconds(period / 50)}",
                         "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                         f"wrdata out.txt v(QP_{name}) v(QN_{name})", ".endc", ".end", ""]
        return "\n".join(lines)

    def decides(self, variant, period):
        """Errors among the judged decisions at one period, and the smallest |QP - QN|."""
        folder = self.folder / f"rate_{variant}_{period * 1e12:g}ps"
        ngspice(self.rate_deck(variant, period), folder)
        names = [f"v(qp_v{variant})", f"v(qn_v{variant})"]
        table = rate.read_table(folder / "out.txt", names)
        errors, smallest = rate.judge(table["time"], table[names[0]] - table[names[1]], period)
        log(f"  I1 variant {variant}, {period * 1e12:g} ps: "
            f"{'pass' if not errors else f'{len(errors)} wrong decisions'}, "
            f"smallest |QP-QN| {smallest * 1e3:.0f} mV")
        return errors

    def threshold_deck(self, searches, inputs):
        """One instance for each search, every one with its own prior sign and tested input."""
        lines = self.start(f"zi_cmp_ms threshold after a prior decision, {len(searches)} searches")
        instances = [(name, ibk) for name, ibk, _ in searches]
        lines += char_deck.supplies(self.ports["zi_cmp_ms"], instances) + [""]
        lines += char_deck.clock_pulse() + [""]
        lines += ["* inputs, the prior sign for three periods, then the tested input"]
        for (name, _, prior), value in zip(searches, inputs):
            values = [prior * rate.INPUT] * PRIOR + [value]
            lines += char_deck.input_pwl(values, f"_{name}")
        shared = tuple(port for port in char_deck.SHARED if port not in ("INP", "INN"))
        body, _ = char_deck.instances_of("zi_cmp_ms", self.ports["zi_cmp_ms"], instances, shared)
        stop = rate.judge_time(char_deck.PERIOD, TESTED) + char_deck.PERIOD / 4
        probes = " ".join(f"v(QP_{name}) v(QN_{name})" for name, _, _ in searches)
        lines += [""] + body + ["", ".control", "set num_threads=1",
                                f"tran {char_deck.seconds(char_deck.PERIOD / 200)} {char_deck.seconds(stop)} 0 "
                                f"{char_deck.seconds(char_deck.PERIOD / 50)}",
                                "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                                f"wrdata out.txt {probes}", ".endc", ".end", ""]
        return "\n".join(lines)

    def tested_decisions(self, searches, inputs, step):
        """Sign of the tested decision of every search, from one run."""
        folder = self.folder / f"threshold_{step}"
        ngspice(self.threshold_deck(searches, inputs), folder)
        names = [name for search, _, _ in searches for name in (f"v(qp_{search})", f"v(qn_{search})")]
        table = rate.read_table(folder / "out.txt", names)
        when = rate.judge_time(char_deck.PERIOD, TESTED)
        if table["time"][-1] < when:
            raise rate.OutputError(f"{folder}: the run ends before the tested decision")
        signs = []
        for name, _, _ in searches:
            qp, qn = (numpy.interp(when, table["time"], table[f"v({pin}_{name})"]) for pin in ("qp", "qn"))
            signs.append(qp > qn)
        log(f"  step {step}: " + ", ".join(f"{name} {value * 1e3:+.1f} mV {'+' if sign else '-'}"
                                           for (name, _, _), value, sign in zip(searches, inputs, signs)))
        return signs


def together(searches, values, batch):
    """Run one rate.search for each search in step, with every step's runs in one call of BATCH.

    Each search keeps its own bisection, and every step waits until all searches
    have asked for their next entry, so the count of calls stays log2(len + 1).
    """
    asked, answers, failures, steps = [None] * len(searches), [None] * len(searches), [], [0]

    def run_step():
        try:
            answers[:] = batch(list(asked), steps[0])
        except Exception as error:  # noqa: BLE001
            failures.append(error)
            answers[:] = [False] * len(searches)
        steps[0] += 1

    barrier = threading.Barrier(len(searches), action=run_step)
    found = [None] * len(searches)

    def one(position):
        def run(value):
            asked[position] = value
            barrier.wait()
            return answers[position]
        found[position] = rate.search(values, run)

    threads = [threading.Thread(target=one, args=(position,)) for position in range(len(searches))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return found


def threshold(values, index):
    """Switching threshold between the last failing and the first passing entry."""
    if index == 0:
        raise SearchError(f"the threshold lies below the list, {values[0] * 1e3:g} mV already decides +")
    if index >= len(values):
        raise SearchError(f"the threshold lies above the list, {values[-1] * 1e3:g} mV still decides -")
    return (values[index - 1] + values[index]) / 2


def induced(thresholds, label, reference="i0"):
    """Larger threshold shift of LABEL against REFERENCE over both prior decisions."""
    return max(abs(thresholds[(label, prior)] - thresholds[(reference, prior)]) for prior in (1, -1))


def command_max_rate(bench, arguments):
    corner = setting(arguments.corner, "SIGNOFF_CORNER")
    if corner not in RATE_PERIODS:
        raise SearchError(f"no max_rate periods for corner {corner}")
    periods = RATE_PERIODS[corner]
    for variant in arguments.variant:
        log(f"max_rate at {corner}, I1 variant {variant}: {rate.run_count(len(periods))} runs over "
            f"{periods[0] * 1e12:g} to {periods[-1] * 1e12:g} ps")
        index = rate.search(periods, lambda period: not bench.decides(variant, period))

        # stop at either end, where the boundary may lie outside the list
        if index == 0 or index >= len(periods):
            raise SearchError(f"I1 variant {variant} at {corner}: {rate.describe(periods, index)}, "
                              "move the period list")
        gigahertz = 1e-9 / periods[index]
        name = "max_rate" if variant == arguments.variant[0] else f"max_rate_{variant}"
        log(f"I1 variant {variant}: shortest passing period {rate.describe(periods, index)}")
        print(f"{name} = {gigahertz:.4f}", flush=True)
    return 0


def command_offset(bench, arguments):
    searches = [(f"{label}{'p' if prior > 0 else 'n'}", ibk, prior)
                for label, ibk in char_deck.SWEEP["zi_cmp_ms"] for prior in (1, -1)]
    log(f"offset: {len(searches)} threshold searches together, {rate.run_count(len(THRESHOLDS))} runs over "
        f"{THRESHOLDS[0] * 1e3:g} to {THRESHOLDS[-1] * 1e3:g} mV")
    indices = together(searches, THRESHOLDS, lambda inputs, step: bench.tested_decisions(searches, inputs, step))
    thresholds = {}
    for (name, _, prior), index in zip(searches, indices):
        value = threshold(THRESHOLDS, index)
        thresholds[(name[:-1], prior)] = value
        print(f"threshold_{name} = {value * 1e3:.2f}", flush=True)
    for label, _ in char_deck.SWEEP["zi_cmp_ms"][1:]:
        name = "offset" if label == char_deck.SIGNED["zi_cmp_ms"] else f"offset_{label}"
        print(f"{name} = {induced(thresholds, label) * 1e3:.2f}", flush=True)
    return 0


def command_rate_test(bench, arguments):
    corner = setting(arguments.corner, "SIGNOFF_CORNER")
    if corner not in RATE_TEST:
        raise SearchError(f"no rate-test period for corner {corner}")
    period = RATE_TEST[corner]
    log(f"rate_test: zi_cmp_ms at I1 = 100 uA, {period * 1e12:g} ps, {rate.DECISIONS} decisions")
    errors = bench.decides("100", period)
    print(f"rate_test_errors = {len(errors)}", flush=True)
    print(f"rate_test = {0 if errors else 1}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator searches on the netlist that sign-off supplies")
    parser.add_argument("command", choices=("max_rate", "offset", "rate_test"))
    parser.add_argument("--variant", nargs="+", default=["100"], choices=sorted(VARIANTS),
                        help="I1 in uA, or ref, for max_rate; the first one prints max_rate")
    parser.add_argument("--header", help="in place of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="in place of $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="in place of $SIGNOFF_DIR")
    parser.add_argument("--corner", help="in place of $SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    try:
        bench = Bench(setting(arguments.header, "SIGNOFF_HEADER"), setting(arguments.netlist, "SIGNOFF_NETLIST"),
                      setting(arguments.dir, "SIGNOFF_DIR"))
        command = {"max_rate": command_max_rate, "offset": command_offset, "rate_test": command_rate_test}
        return command[arguments.command](bench, arguments)
    except (SearchError, rate.OutputError, cmp.BenchError, char_deck.DeckError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
