#!/usr/bin/env python3
# Comparator subsampling bench

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import char_deck  # noqa: E402
import char_search  # noqa: E402
import cmp  # noqa: E402
import rate  # noqa: E402
from cmp import level, log, seconds  # noqa: E402

# The input runs a 64th of the clock rate above the clock, so the sampled input repeats
# after exactly 64 decisions
BEAT = 64
DECISIONS = 2 * BEAT
FIRST = rate.FIRST

# Differential peak of the input, as in the paper's subsampled measurement. At 50 mV the
# master leaves its linear range, and at 25 GHz its decisions then followed an instant
# about 2 ps later than the small-signal lag gives.
AMPLITUDE = 20e-3

# Decisions whose input at the sampling instant lies within this band are counted apart.
# It holds the threshold spread of the extracted cell (-1 to +1.5 mV) and the residual
# between the small-signal lag and the instant that the decisions follow. That residual is
# largest at tt and 20 GHz, where the decisions switch about 1.9 ps early and the wrong
# ones reach 4.74 mV.
BAND = 5e-3

# The clock falls first a quarter period late. For an aperture delay of 0.1 to 0.25 of a
# period, the first judged decisions then lie within 30 degrees of a peak of the beat. When
# the first decisions fell on a zero crossing, the start left decisions that the second
# beat period did not repeat.
START = 0.25

# Clock periods of each corner: the specification's rate, then the second rate. At ss the
# first is 55.5 ps, not 1/18 GHz, because at 55.5556 ps ngspice stopped with a timestep too
# small at the end of the first clock fall, as in the max_rate list. The second is 66.5 ps,
# not 1/15 GHz, for the same stop at 66.6667 ps in a deck of its own.
CLOCKS = {"tt": (40e-12, 50e-12), "ss": (55.5e-12, 66.5e-12)}
ROLES = ("spec", "second")

# Points of each AC sweep, from f_in / 64 up to f_in, so the phase unwraps with small steps
AC_POINTS = 64

# Least gain of the tracking master at f_in / 64. A master that stays latched has none.
TRACK_GAIN = 1.0

STUDY = cmp.ROOT / "build" / "subsample"
NETLIST = cmp.ROOT / "build" / "extracted"


class SubsampleError(RuntimeError):
    pass


class Delay(NamedTuple):
    seconds: float
    degrees: float
    gain: float
    inverted: bool


class Verdict(NamedTuple):
    errors: list
    apart: list
    beat: list
    smallest: float


def input_frequency(period):
    return (1 + 1 / BEAT) / period


def gigahertz(period):
    return 1e-9 / period


def sources(name, period, amplitude=AMPLITUDE):
    """Clock and input of one instance, CKP high and the input at zero at t = 0.

    The DC values equal the values at t = 0, so the AC run and the transient share one
    operating point, with the master tracking.
    """
    high, low = level(cmp.LEVELS.clock_high), level(cmp.LEVELS.clock_low)
    edge = rate.edge(period)
    timing = (f"{seconds((0.5 + START) * period)} {seconds(edge)} {seconds(edge)} {seconds(period / 2 - edge)} "
              f"{seconds(period)}")
    common = level(cmp.LEVELS.input_cm)
    frequency = f"{input_frequency(period):.9g}"
    half = f"{amplitude / 2:.6g}"
    return [f"Vckp_{name} CKP_{name} 0 DC {high} PULSE({high} {low} {timing})",
            f"Vckn_{name} CKN_{name} 0 DC {low} PULSE({low} {high} {timing})",
            f"Vinp_{name} INP_{name} 0 DC {common} AC 0.5 SIN({common} {half} {frequency})",
            f"Vinn_{name} INN_{name} 0 DC {common} AC 0.5 180 SIN({common} -{half} {frequency})"]


def sample_time(period, index):
    return rate.sample_time(period, index) + START * period


def judge_time(period, index):
    return rate.judge_time(period, index) + START * period


def stop_time(period, first=FIRST, count=DECISIONS):
    return judge_time(period, first + count - 1) + period / 4


def probes(name):
    return [f"v(qp_{name})", f"v(qn_{name})", f"v(inp_{name})", f"v(inn_{name})"]


class Bench(char_search.Bench):
    """Subsampling decks of one corner, one instance for each clock."""

    def deck(self, variant, clocks, amplitude=AMPLITUDE, transient=True):
        if variant not in self.variants:
            raise SubsampleError(f"no I1 variant {variant}; known: {', '.join(self.variants)}")
        cell, ibk = self.variants[variant]
        found = self.intents[cell]
        instances = [(name, ibk) for name in clocks]
        rates = ", ".join(f"{gigahertz(period):g} GHz" for period in clocks.values())
        lines = self.start(f"{cell} subsampling at {rates}, I1 variant {variant}")
        lines += char_deck.supplies(found, instances) + [""]
        for name, period in clocks.items():
            lines += [f"* clock and input at {gigahertz(period):g} GHz", *sources(name, period, amplitude), ""]

        # Leave out the balancing .ic lines of the shared instance writer, because the
        # master tracks at the operating point, which then has one solution
        body, nets = char_deck.instances_of(found, instances, shared=("VCC", "VDD", "VSS"))
        lines += [line for line in body if not line.startswith(".ic")]
        lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]

        # measure the track response of each instance up to its own f_in
        for name, period in clocks.items():
            frequency = input_frequency(period)
            high, low = (char_deck.probe(nets[name], name, net) for net in ("op_m", "on_m"))
            lines += [f"ac lin {AC_POINTS} {frequency / AC_POINTS:.9g} {frequency:.9g}",
                      f"let re = real({high} - {low})", f"let im = imag({high} - {low})",
                      f"wrdata ac_{name}.txt re im"]

        # run the decisions of both clocks in one transient
        if transient:
            fastest, slowest = min(clocks.values()), max(clocks.values())
            lines += [f"tran {seconds(fastest / 200)} {seconds(stop_time(slowest))} 0 {seconds(fastest / 50)}",
                      "wrdata out.txt " + " ".join(probe for name in clocks for probe in probes(name))]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, variant, clocks, folder, transient=True):
        outputs = [f"ac_{name}.txt" for name in clocks] + (["out.txt"] if transient else [])
        cmp.run(self.deck(variant, clocks, transient=transient), folder, outputs=outputs)
        return {name: aperture(rate.read_table(folder / f"ac_{name}.txt", ["re", "im"]), input_frequency(period))
                for name, period in clocks.items()}


# Aperture delay
def aperture(table, frequency, least_gain=TRACK_GAIN):
    """Phase delay of the track response at FREQUENCY, the last point of an AC table.

    The lag counts from the response's own sign at the lowest frequency, so swapped
    inputs keep their delay and fail the decisions instead. A lag of half an input
    period or more is refused, because it could hide swapped inputs.
    """
    points = table["time"]
    response = table["re"] + 1j * table["im"]
    if len(points) < 2 or np.any(np.diff(points) <= 0):
        raise SubsampleError("the AC frequencies do not rise")
    if not math.isclose(points[-1], frequency, rel_tol=1e-6):
        raise SubsampleError(f"the AC run ends at {points[-1]:.6g} Hz, not at f_in = {frequency:.6g} Hz")
    if points[0] > frequency / 8:
        raise SubsampleError(f"the AC run starts at {points[0]:.6g} Hz, too close to f_in to find the sign")
    gain = abs(response[0])
    if not gain >= least_gain:
        raise SubsampleError(f"track gain {gain:.3g} at {points[0]:.4g} Hz, under {least_gain:g}: "
                             "the master does not track")

    # unwrap from the lowest frequency, where the response is real
    phase = np.unwrap(np.angle(response))
    sign = round(phase[0] / math.pi)
    if abs(phase[0] - sign * math.pi) > math.radians(10):
        raise SubsampleError(f"track phase {math.degrees(phase[0]):.1f} deg at {points[0]:.4g} Hz, "
                             "neither in phase nor inverted")
    lag = sign * math.pi - phase[-1]
    if not 0 < lag < math.pi:
        raise SubsampleError(f"track lag {math.degrees(lag):.1f} deg at {frequency:.4g} Hz, "
                             "outside 0 to 180 deg")
    return Delay(lag / (2 * math.pi * frequency), math.degrees(lag), gain, sign % 2 == 1)


# Judge
def judge(time, decision, difference, period, delay, first=FIRST, count=DECISIONS, band=BAND,
          minimum=rate.MINIMUM):
    """Judge each decision against the sign of the input at its sampling instant.

    A decision outside the band must carry the input's sign by at least MINIMUM. Because
    the sampled input repeats after BEAT decisions, every resolved decision must also
    repeat one beat later, inside the band too, so a beat that drifts is caught there.
    """
    if count < 2 * BEAT:
        raise SubsampleError(f"{count} decisions judged, the beat needs at least {2 * BEAT}")
    last = judge_time(period, first + count - 1)
    if time[-1] < last:
        raise rate.OutputError(f"the run ends at {time[-1]:.4g} s, before the last decision at {last:.4g} s")
    if sample_time(period, first) - delay < time[0]:
        raise SubsampleError("the first sampling instant lies before the run")

    # read the input at each sampling instant and the held decision
    indices = range(first, first + count)
    inputs = [float(np.interp(sample_time(period, index) - delay, time, difference)) for index in indices]
    decided = [float(np.interp(judge_time(period, index), time, decision)) for index in indices]

    # check that the sampled input crosses zero twice in each beat period
    crossings = sum(1 for before, after in zip(inputs, inputs[1:]) if (before >= 0) != (after >= 0))
    if crossings != 2 * count // BEAT:
        raise SubsampleError(f"the sampled input crosses zero {crossings} times in {count} decisions, "
                             f"not {2 * count // BEAT}")

    # count the decisions within the band apart and judge the others
    errors, apart, smallest = [], [], math.inf
    for index, value, held in zip(indices, inputs, decided):
        if abs(value) < band:
            apart.append((index, value, held))
            continue
        smallest = min(smallest, abs(held))
        if held * value <= 0 or abs(held) < minimum:
            errors.append((index, value, held))

    # compare each resolved decision with the one a beat later
    beat = []
    for offset in range(count - BEAT):
        now, later = decided[offset], decided[offset + BEAT]
        if min(abs(now), abs(later)) >= minimum and (now > 0) != (later > 0):
            beat.append((first + offset, inputs[offset], now, later))
    return Verdict(errors, apart, beat, smallest)


def describe(verdict):
    parts = [f"{len(verdict.errors)} wrong", f"{len(verdict.apart)} within the band",
             f"{len(verdict.beat)} not repeated a beat later"]
    if verdict.smallest < math.inf:
        parts.append(f"smallest |QP-QN| outside the band {verdict.smallest * 1e3:.0f} mV")
    return ", ".join(parts)


# Commands
def corner_clocks(corner):
    if corner not in CLOCKS:
        raise SubsampleError(f"no subsampling clocks for corner {corner}; known: {', '.join(CLOCKS)}")
    return dict(zip(ROLES, CLOCKS[corner]))


def command_subsample(bench, arguments):
    corner = cmp.setting(arguments.corner, "SIGNOFF_CORNER")
    clocks = corner_clocks(corner)
    chosen = getattr(arguments, "clock", None)
    if chosen:
        clocks = {chosen: clocks[chosen]}
    variant = char_search.full_variant()
    log(f"subsample at {corner}: {cmp.main_cell()} at I1 = {variant} uA, "
        + ", ".join(f"{role} {gigahertz(period):.4g} GHz" for role, period in clocks.items())
        + f", {AMPLITUDE * 1e3:g} mV input, band {BAND * 1e3:g} mV, {DECISIONS} decisions")
    folder = bench.folder / f"subsample_{variant}"
    delays = bench.run(variant, clocks, folder)
    names = [probe for name in clocks for probe in probes(name)]
    table = rate.read_table(folder / "out.txt", names)
    for role, period in clocks.items():
        delay = delays[role]
        qp, qn, inp, inn = probes(role)
        verdict = judge(table["time"], table[qp] - table[qn], table[inp] - table[inn], period, delay.seconds)
        log(f"  {role} clock {gigahertz(period):.4g} GHz: aperture {delay.seconds * 1e12:.2f} ps "
            f"({delay.degrees:.1f} deg at f_in, track gain {delay.gain:.2f}"
            f"{', inverted' if delay.inverted else ''}), {describe(verdict)}")
        for index, value, held in verdict.errors:
            log(f"    decision {index}: input {value * 1e3:+.2f} mV, QP-QN {held * 1e3:+.0f} mV")
        for index, value, now, later in verdict.beat:
            log(f"    decision {index}: input {value * 1e3:+.2f} mV, QP-QN {now * 1e3:+.0f} mV, "
                f"a beat later {later * 1e3:+.0f} mV")
        suffix = "" if role == ROLES[0] else f"_{role}"
        print(f"clock{suffix} = {gigahertz(period):.4f}", flush=True)
        print(f"aperture{suffix} = {delay.seconds * 1e12:.3f}", flush=True)
        print(f"subsample_errors{suffix} = {len(verdict.errors)}", flush=True)
        print(f"subsample_apart{suffix} = {len(verdict.apart)}", flush=True)
        print(f"subsample_beat{suffix} = {len(verdict.beat)}", flush=True)
        print(f"subsample{suffix} = {0 if verdict.errors or verdict.beat else 1}", flush=True)
    return 0


def command_aperture(arguments):
    """Aperture delay at each corner and I1 variant, from the AC runs alone."""
    netlist = Path(arguments.netlist or NETLIST / f"{cmp.main_cell()}.spice").resolve()
    root = Path(arguments.dir or STUDY / "aperture").resolve()
    variants = arguments.variant or ["0", "50", char_search.full_variant()]
    corners = arguments.corner or list(CLOCKS)
    log(f"aperture: {netlist}, corners {' '.join(corners)}, I1 variants {' '.join(variants)}")
    for corner in corners:
        clocks = corner_clocks(corner)
        folder = root / corner
        folder.mkdir(parents=True, exist_ok=True)
        title, _ = cmp.header(f"* subsampling aperture at {corner}", corner)
        (folder / "header.spice").write_text(title)
        bench = Bench(folder / "header.spice", netlist, folder)
        for variant in variants:
            delays = bench.run(variant, clocks, folder / f"ac_{variant}", transient=False)
            for role, period in clocks.items():
                delay = delays[role]
                log(f"  {corner} I1 variant {variant}, {role} clock {gigahertz(period):.4g} GHz: "
                    f"{delay.seconds * 1e12:.2f} ps ({delay.degrees:.1f} deg at "
                    f"{input_frequency(period) * 1e-9:.3f} GHz, track gain {delay.gain:.2f})")
                print(f"aperture_{corner}_i{variant}_{role} = {delay.seconds * 1e12:.3f}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator subsampling bench")
    parser.add_argument("command", choices=("subsample", "aperture"))
    parser.add_argument("--header", help="in place of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="in place of $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="in place of $SIGNOFF_DIR")
    parser.add_argument("--corner", nargs="+", help="in place of $SIGNOFF_CORNER; aperture takes several")
    parser.add_argument("--variant", nargs="+", help="I1 variants of aperture (default: 0, 50 and 100)")
    parser.add_argument("--clock", choices=ROLES, help="subsample at one clock of the corner (default: both)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "aperture":
            return command_aperture(arguments)
        if arguments.corner and len(arguments.corner) > 1:
            raise SubsampleError("subsample runs one corner")
        arguments.corner = arguments.corner[0] if arguments.corner else None
        bench = Bench(cmp.setting(arguments.header, "SIGNOFF_HEADER"),
                      cmp.setting(arguments.netlist, "SIGNOFF_NETLIST"),
                      cmp.setting(arguments.dir, "SIGNOFF_DIR"))
        return command_subsample(bench, arguments)
    except (SubsampleError, char_search.SearchError, rate.OutputError, cmp.BenchError,
            char_deck.DeckError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
