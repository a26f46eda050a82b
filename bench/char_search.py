#!/usr/bin/env python3
# Comparator rate and threshold searches

import argparse
import itertools
import math
import re
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import char_deck  # noqa: E402
import cmp  # noqa: E402
import rate  # noqa: E402
from cmp import log, seconds  # noqa: E402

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

# Raw file of every vector of a search's first run, read for its operating point
START = "start.raw"
NODE = re.compile(r"v\((.+)\)", re.IGNORECASE)
HELD = re.compile(r"v\(([^)]+)\)\s*=", re.IGNORECASE)


class SearchError(RuntimeError):
    pass


def variants():
    """Cell and IBK current of each I1 variant, by I1 in uA or ref for the reference cell."""
    main = cmp.main_cell()
    found = {name.removeprefix("i"): (main, ibk) for name, ibk in char_deck.sweep(main)}
    found["ref"] = (cmp.reference_cell(), None)
    return found


def full_variant():
    """Variant at the main cell's full keep-alive current, which sign-off judges."""
    name, _ = char_deck.signed(cmp.main_cell())
    return name.removeprefix("i")


def read_start(path):
    """Node voltages at the first point of an ngspice ASCII raw file, by node name.

    Device-internal nodes (names with #) are left out, because no netlist line can name them.
    """
    path = Path(path)
    if not path.is_file():
        raise rate.OutputError(f"{path}: no ngspice raw file")
    with path.open(errors="replace") as file:
        lines = iter(file)

        # read the heading up to the variable list
        heading = {}
        for line in lines:
            key, _, rest = line.partition(":")
            if key == "Variables":
                break
            heading[key] = rest.strip()
        if heading.get("Flags") != "real":
            raise rate.OutputError(f"{path}: flags {heading.get('Flags')!r} instead of real")
        try:
            count = int(heading.get("No. Variables", ""))
        except ValueError:
            raise rate.OutputError(f"{path}: no variable count")
        variables = [line.split() for line in itertools.islice(lines, count)]
        if len(variables) != count or any(len(words) < 3 or words[0] != str(index)
                                          for index, words in enumerate(variables)):
            raise rate.OutputError(f"{path}: garbled variable list")
        if next(lines, "").strip() != "Values:":
            raise rate.OutputError(f"{path}: no ASCII values after the variable list")

        # read the first point, its index ahead of the first value
        point = [line.split() for line in itertools.islice(lines, count)]
    if len(point) != count or not point or point[0][:1] != ["0"]:
        raise rate.OutputError(f"{path}: first point cut short")
    point[0] = point[0][1:]
    if any(len(words) != 1 for words in point):
        raise rate.OutputError(f"{path}: garbled first point")
    try:
        values = [float(words[0]) for words in point]
    except ValueError as error:
        raise rate.OutputError(f"{path}: unparsed value in the first point ({error})")
    if not all(math.isfinite(value) for value in values):
        raise rate.OutputError(f"{path}: values that are not finite in the first point")
    if variables[0][2] != "time" or values[0] != 0:
        raise rate.OutputError(f"{path}: first point is not the operating point at time 0")

    voltages = {}
    for (_, name, kind, *_), value in zip(variables, values):
        found = NODE.fullmatch(name)
        if kind == "voltage" and found and "#" not in found.group(1):
            voltages[found.group(1)] = value
    if not voltages:
        raise rate.OutputError(f"{path}: no node voltages")
    return voltages


def keeping_start(deck):
    """DECK that also writes every vector of its analysis to START."""
    lines = deck.split("\n")
    if ".endc" not in lines:
        raise SearchError("deck without a .endc line")
    end = lines.index(".endc")
    return "\n".join(lines[:end] + ["set filetype=ascii", f"write {START}"] + lines[end:])


def with_start(deck, voltages):
    """DECK with a .nodeset line for each node voltage, except on nodes that an .ic line holds."""
    lines = deck.split("\n")
    if ".control" not in lines:
        raise SearchError("deck without a .control line")
    held = {name.lower() for line in lines if line.lower().startswith(".ic ") for name in HELD.findall(line)}
    nodesets = ["* operating point of the search's first run"]
    nodesets += [f".nodeset v({name})={value:.15g}" for name, value in voltages.items() if name.lower() not in held]
    start = lines.index(".control")
    return "\n".join(lines[:start] + nodesets + [""] + lines[start:])


class Bench:
    """Decks of one corner on the netlist and header that sign-off supplies."""

    def __init__(self, header, netlist, folder, bias=False):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SearchError(f"{path}: no such file")
        self.intents = {cell: char_deck.intent_of(cell) for cell in cmp.comparator_cells()}
        self.bias = char_deck.bias_intent() if bias else None
        self.variants = variants()
        self.starts = {}

    def start(self, text):
        return [text, f".include {self.header}", f".include {self.netlist}", ""]

    def run(self, deck, folder, search=None):
        """Run DECK, which starts from the operating point of the first run of SEARCH."""
        if search is None:
            cmp.run(deck, folder, outputs=["out.txt"])
        elif search in self.starts:
            cmp.run(with_start(deck, self.starts[search]), folder, outputs=["out.txt"])
        else:
            cmp.run(keeping_start(deck), folder, outputs=["out.txt", START])
            self.starts[search] = read_start(folder / START)

            # remove the raw file, which holds every vector at every time point
            (folder / START).unlink()

    def rate_deck(self, variant, period):
        if variant not in self.variants:
            raise SearchError(f"no I1 variant {variant}; known: {', '.join(self.variants)}")
        cell, ibk = self.variants[variant]
        name = f"v{variant}"
        lines = self.start(f"{cell} decisions at {period * 1e12:g} ps, I1 variant {variant}"
                           + char_deck.fed_by(self.bias))
        lines += char_deck.supplies(self.intents[cell], [(name, ibk)], bias=self.bias) + [""]
        lines += ["* clock and input, 10 mV changing sign at every rising CKP",
                  *cmp.clock_pulse(period), *cmp.alternating_input(period), ""]
        body, _ = char_deck.instances_of(self.intents[cell], [(name, ibk)])
        lines += body + ["", ".control", "set num_threads=1",
                         f"tran {seconds(period / 200)} {seconds(rate.stop_time(period))} 0 {seconds(period / 50)}",
                         "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                         f"wrdata out.txt v(QP_{name}) v(QN_{name})", ".endc", ".end", ""]
        return "\n".join(lines)

    def decides(self, variant, period, search=True):
        """Errors among the judged decisions at one period, and the smallest |QP - QN|.

        With SEARCH, every run of a variant after its first starts from the first one's
        operating point. The sources hold their initial values at time 0 whatever the
        period, so the runs share it, and .nodeset lines at its node voltages cut the gmin
        stepping short (a run took 8 s in place of 15 s at tt, 13 s in place of 22 s at ss).
        """
        fed = "bias_" if self.bias else ""
        folder = self.folder / f"rate_{fed}{variant}_{period * 1e12:g}ps"
        self.run(self.rate_deck(variant, period), folder, ("rate", variant) if search else None)
        names = [f"v(qp_v{variant})", f"v(qn_v{variant})"]
        table = rate.read_table(folder / "out.txt", names)
        errors, smallest = rate.judge(table["time"], table[names[0]] - table[names[1]], period)
        log(f"  I1 variant {variant}, {period * 1e12:g} ps: "
            f"{'pass' if not errors else f'{len(errors)} wrong decisions'}, "
            f"smallest |QP-QN| {smallest * 1e3:.0f} mV")
        return errors

    def threshold_deck(self, searches, inputs):
        """One instance for each search, every one with its own prior sign and tested input."""
        found = self.intents[cmp.main_cell()]
        lines = self.start(f"{found.cell} threshold after a prior decision, {len(searches)} searches")
        instances = [(name, ibk) for name, ibk, _ in searches]
        lines += char_deck.supplies(found, instances) + [""]
        lines += char_deck.clock_pulse() + [""]
        lines += ["* inputs, the prior sign for three periods, then the tested input"]
        for (name, _, prior), value in zip(searches, inputs):
            values = [prior * rate.INPUT] * PRIOR + [value]
            lines += char_deck.input_pwl(values, f"_{name}")
        shared = tuple(port for port in char_deck.SHARED if port not in ("INP", "INN"))
        body, _ = char_deck.instances_of(found, instances, shared)
        stop = rate.judge_time(char_deck.PERIOD, TESTED) + char_deck.PERIOD / 4
        probes = " ".join(f"v(QP_{name}) v(QN_{name})" for name, _, _ in searches)
        lines += [""] + body + ["", ".control", "set num_threads=1",
                                f"tran {seconds(char_deck.PERIOD / 200)} {seconds(stop)} 0 "
                                f"{seconds(char_deck.PERIOD / 50)}",
                                "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                                f"wrdata out.txt {probes}", ".endc", ".end", ""]
        return "\n".join(lines)

    def tested_decisions(self, searches, inputs, step):
        """Sign of the tested decision of every search, one run for each."""
        # Run each search's instance in a deck of its own. At ss the operating point of
        # six instances in one deck needs gmin stepping that took 30 s, and that of one
        # instance 2.3 s. Every step starts from scratch: with the first step's node
        # voltages as .nodeset lines, Newton still failed at ss and the gmin stepping that
        # followed took 213 s in place of 48 s, because ngspice ignores a .nodeset on a
        # device-internal node.
        when = rate.judge_time(char_deck.PERIOD, TESTED)
        signs = []
        for search, value in zip(searches, inputs):
            name = search[0]
            folder = self.folder / f"threshold_{step}_{name}"
            self.run(self.threshold_deck([search], [value]), folder)
            table = rate.read_table(folder / "out.txt", [f"v(qp_{name})", f"v(qn_{name})"])
            if table["time"][-1] < when:
                raise rate.OutputError(f"{folder}: the run ends before the tested decision")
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
            result = list(batch(list(asked), steps[0]))
            if len(result) != len(searches):
                raise rate.OutputError(f"a step gave {len(result)} answers for {len(searches)} searches")
            answers[:] = result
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
        # A search that stops breaks the barrier, so the others stop too
        try:
            found[position] = rate.search(values, run)
        except threading.BrokenBarrierError:
            pass
        except Exception as error:  # noqa: BLE001
            failures.append(error)
            barrier.abort()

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
    corner = cmp.setting(arguments.corner, "SIGNOFF_CORNER")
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
    main = cmp.main_cell()
    sweep = char_deck.sweep(main)
    searches = [(f"{label}{'p' if prior > 0 else 'n'}", ibk, prior) for label, ibk in sweep for prior in (1, -1)]
    log(f"offset: {len(searches)} threshold searches together, {rate.run_count(len(THRESHOLDS))} runs over "
        f"{THRESHOLDS[0] * 1e3:g} to {THRESHOLDS[-1] * 1e3:g} mV")
    indices = together(searches, THRESHOLDS, lambda inputs, step: bench.tested_decisions(searches, inputs, step))
    thresholds = {}
    for (name, _, prior), index in zip(searches, indices):
        value = threshold(THRESHOLDS, index)
        thresholds[(name[:-1], prior)] = value
        print(f"threshold_{name} = {value * 1e3:.2f}", flush=True)
    reference, _ = sweep[0]
    signed, _ = char_deck.signed(main)
    for label, _ in sweep[1:]:
        name = "offset" if label == signed else f"offset_{label}"
        print(f"{name} = {induced(thresholds, label, reference) * 1e3:.2f}", flush=True)
    return 0


def command_rate_test(bench, arguments):
    corner = cmp.setting(arguments.corner, "SIGNOFF_CORNER")
    if corner not in RATE_TEST:
        raise SearchError(f"no rate-test period for corner {corner}")
    period = RATE_TEST[corner]
    variant = full_variant()
    name = "rate_test_bias" if bench.bias else "rate_test"
    log(f"{name}: {cmp.main_cell()}{char_deck.fed_by(bench.bias)} at I1 = {variant} uA, {period * 1e12:g} ps, "
        f"{rate.DECISIONS} decisions")
    errors = bench.decides(variant, period, search=False)
    print(f"{name}_errors = {len(errors)}", flush=True)
    print(f"{name} = {0 if errors else 1}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator searches on the netlist that sign-off supplies")
    parser.add_argument("command", choices=("max_rate", "offset", "rate_test"))
    parser.add_argument("--variant", nargs="+", default=None,
                        help="I1 in uA, or ref, for max_rate; the first one prints max_rate "
                             "(default: the full keep-alive current of the library cell)")
    parser.add_argument("--bias", action="store_true",
                        help="rate_test only: feed IBT and IBK from the bias cell in place of ideal sources, "
                             "and print rate_test_bias")
    parser.add_argument("--header", help="in place of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="in place of $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="in place of $SIGNOFF_DIR")
    parser.add_argument("--corner", help="in place of $SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bias and arguments.command != "rate_test":
            raise SearchError("--bias applies to rate_test only")
        if arguments.variant is None:
            arguments.variant = [full_variant()]
        unknown = [name for name in arguments.variant if name not in variants()]
        if unknown:
            raise SearchError(f"no I1 variant {', '.join(unknown)}; known: {', '.join(variants())}")
        bench = Bench(cmp.setting(arguments.header, "SIGNOFF_HEADER"), cmp.setting(arguments.netlist, "SIGNOFF_NETLIST"),
                      cmp.setting(arguments.dir, "SIGNOFF_DIR"), bias=arguments.bias)
        command = {"max_rate": command_max_rate, "offset": command_offset, "rate_test": command_rate_test}
        return command[arguments.command](bench, arguments)
    except (SearchError, rate.OutputError, cmp.BenchError, char_deck.DeckError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
