#!/usr/bin/env python3
# Latch regeneration and metastability

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import char_search  # noqa: E402
import cmp  # noqa: E402
import rate  # noqa: E402
import study  # noqa: E402
from cmp import log, seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "metastable"
EXTRACTED = ROOT / "build" / "extracted"
JOBS = 3
RL = 210.0
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# A decision counts as resolved when |op_m - on_m| reaches LEVEL, the least
# |QP - QN| that the rate bench accepts
LEVEL = 0.1

# Regeneration fit window: the SPAN e-folds below HIGH_FRACTION of the full swing,
# taken only where the least |op_m - on_m| after the falling crossing lies at least
# LOW_FACTOR below the window, so the fit starts clear of the initial imbalance
HIGH_FRACTION = 0.1
SPAN = 4.0
LEAST_SPAN = 2.0
LOW_FACTOR = 3.0
LEAST_POINTS = 8

# Overdrives of the sweep, 1 uV to 10 mV in 1-2-5 steps. The log-linear fit takes
# those up to FIT_LARGEST.
OVERDRIVES = tuple(round(mantissa * 10.0 ** exponent, 12) for exponent in range(-6, -2)
                   for mantissa in (1, 2, 5)) + (1e-2,)
FIT_LARGEST = 1e-3
LEAST_FIT_POINTS = 5

# Threshold search: a bisection over -6.3 mV to +6.3 mV in 0.1 mV steps, then two
# linear steps on op_m - on_m read when the faster run of a pair reaches PROBE, the
# first over the bisection's last 0.1 mV and the second over 10 uV. Read at 3 mV, a
# clocked run still carries the prior decision's residue, and the threshold came out
# 0.16 uV high, which bent the resolution times below 5 uV. Read at 30 mV instead of
# 20 mV, the same pair moved it by 0.005 uV.
THRESHOLDS = tuple(round((-6.3 + 0.1 * index) * 1e-3, 9) for index in range(127))
REFINE_STEP = 10e-6
PROBE = 20e-3

# Prior decisions of the clocked start, at +-10 mV, the last one opposite to the tested sign
PRIORS = (1, -1, 1, -1)

# The settled start tracks this long from the balanced operating point before its
# one latch phase, and every tested latch phase is held for HOLD
SETTLED_TRACK = 200e-12
HOLD = 250e-12

# Input spread for the rate from the resolution-time curve: uniform over
# +-INPUT_RANGE about the threshold, the 10 mV of the rate bench
INPUT_RANGE = rate.INPUT

CONDITIONS = ("settled", "spec", "own")

# Copy of the deck that a run folder gets once cmp.run has passed it
FINISHED = "passed.sp"
VECTORS = ["v(CKP)", "v(CKN)", "v(xdut.op_m)", "v(xdut.on_m)"]


class FitError(RuntimeError):
    pass


class Regeneration(NamedTuple):
    rate: float
    intercept: float
    low: float
    high: float
    points: int
    sign: int

    def time_at(self, level):
        """Time at which the fitted exponential has magnitude LEVEL."""
        return (math.log(level) - self.intercept) / self.rate

    def amplitude(self, moment):
        """Signed value of the fitted exponential at MOMENT."""
        return self.sign * math.exp(self.intercept + self.rate * moment)


class LogFit(NamedTuple):
    start: float
    slope: float
    residual: float
    points: int


# Waveform judging
def finite_columns(time_axis, values):
    time_axis, values = np.asarray(time_axis, float), np.asarray(values, float)
    if time_axis.shape != values.shape or time_axis.ndim != 1 or len(time_axis) < 2:
        raise FitError("time and voltage need two equal columns of at least two samples")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(values))):
        raise FitError("values that are not finite")
    if np.any(np.diff(time_axis) < 0):
        raise FitError("time runs backwards")
    return time_axis, values


def falling_crossing(time_axis, clock, after):
    """First falling zero crossing of CKP - CKN after AFTER."""
    found = [moment for moment, direction in study.crossings(time_axis, clock, after) if direction < 0]
    if not found:
        raise FitError(f"no falling clock crossing after {after:.4g} s")
    return found[0]


def initial_imbalance(time_axis, difference, crossing, until):
    """Least |op_m - on_m| from the falling crossing up to UNTIL, where the latch starts to grow."""
    time_axis, difference = finite_columns(time_axis, difference)
    window = (time_axis >= crossing) & (time_axis <= until)
    if not window.any():
        raise FitError(f"no samples between {crossing:.4g} s and {until:.4g} s")
    return float(np.abs(difference[window]).min())


def regeneration(time_axis, difference, crossing, swing, span=SPAN, high_fraction=HIGH_FRACTION):
    """Fit ln|op_m - on_m| against time over SPAN e-folds below HIGH_FRACTION of the swing.

    The window opens after the last sample below its low level and closes at the
    first sample above its high level, so a trajectory that turns back is refused.
    """
    time_axis, difference = finite_columns(time_axis, difference)
    if not swing > 0:
        raise FitError(f"full swing {swing!r} is not positive")
    if not span >= LEAST_SPAN:
        raise FitError(f"fit window spans {span:.3g} e-folds, {LEAST_SPAN:g} needed")
    high = high_fraction * swing
    low = high * math.exp(-span)
    after = time_axis >= crossing
    magnitude = np.abs(difference)
    above_high = np.nonzero(after & (magnitude > high))[0]
    if not len(above_high):
        raise FitError(f"|op_m - on_m| never passes {high * 1e3:.3g} mV")
    end = above_high[0]
    initial = initial_imbalance(time_axis, difference, crossing, time_axis[end])
    if not initial * LOW_FACTOR <= low:
        raise FitError(f"least |op_m - on_m| after the crossing {initial * 1e3:.3g} mV is not "
                       f"{LOW_FACTOR:g} times below the fit window, which starts at {low * 1e3:.3g} mV")
    below_low = np.nonzero(after[:end] & (magnitude[:end] < low))[0]
    begin = below_low[-1] + 1 if len(below_low) else int(np.argmax(after))
    window = slice(begin, end)
    points = end - begin
    if points < LEAST_POINTS:
        raise FitError(f"{points} samples between {low * 1e3:.3g} mV and {high * 1e3:.3g} mV, "
                       f"{LEAST_POINTS} needed")
    signs = np.sign(difference[window])
    if not (np.all(signs == signs[0]) and signs[0] != 0):
        raise FitError("op_m - on_m changes sign inside the fit window")
    slope, intercept = np.polyfit(time_axis[window], np.log(magnitude[window]), 1)
    if not slope > 0:
        raise FitError(f"|op_m - on_m| does not grow in the fit window (slope {slope:.3g} per s)")
    return Regeneration(float(slope), float(intercept), float(low), float(high), int(points), int(signs[0]))


def resolution_time(time_axis, difference, crossing, level=LEVEL):
    """Time from CROSSING until |op_m - on_m| reaches LEVEL, and the sign it reaches it with."""
    time_axis, difference = finite_columns(time_axis, difference)
    if not level > 0:
        raise FitError(f"resolution level {level!r} is not positive")
    after = np.nonzero((time_axis >= crossing) & (np.abs(difference) >= level))[0]
    if not len(after):
        raise FitError(f"|op_m - on_m| stays below {level * 1e3:g} mV until {time_axis[-1]:.4g} s")
    index = after[0]
    sign = 1 if difference[index] > 0 else -1
    if index == 0 or time_axis[index - 1] < crossing:
        return 0.0, sign
    before, reached = abs(difference[index - 1]), abs(difference[index])
    moment = time_axis[index - 1] + (time_axis[index] - time_axis[index - 1]) * (level - before) / (reached - before)
    return float(moment - crossing), sign


# Curve fits and rates
def log_linear(overdrives, times, least=LEAST_FIT_POINTS):
    """Fit time = start + slope * ln(1 / overdrive); the points may come in any order."""
    if len(overdrives) != len(times):
        raise FitError(f"{len(overdrives)} overdrives against {len(times)} times")
    pairs = sorted(zip(overdrives, times))
    if len(pairs) < least:
        raise FitError(f"{len(pairs)} points, {least} needed for the log-linear fit")
    values = np.array(pairs, float)
    if not np.all(np.isfinite(values)):
        raise FitError("overdrives or times that are not finite")
    if not np.all(values[:, 0] > 0):
        raise FitError("an overdrive that is not positive")
    if np.any(np.diff(values[:, 0]) == 0):
        raise FitError("an overdrive given twice")
    abscissa = np.log(1 / values[:, 0])
    slope, start = np.polyfit(abscissa, values[:, 1], 1)
    if not slope > 0:
        raise FitError(f"resolution time does not grow as the overdrive falls (slope {slope:.3g} s)")
    residual = float(np.abs(values[:, 1] - (start + slope * abscissa)).max())
    return LogFit(float(start), float(slope), residual, len(pairs))


def crossing_point(first, second):
    """Input at which a straight line through two (input, amplitude) points crosses zero."""
    (x0, y0), (x1, y1) = first, second
    if not all(map(math.isfinite, (x0, y0, x1, y1))):
        raise FitError("a threshold step with values that are not finite")
    if x0 == x1 or y0 == y1:
        raise FitError(f"threshold step from equal points ({x0:g}, {y0:g}) and ({x1:g}, {y1:g})")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def common_time_step(first, second, probe=PROBE):
    """Threshold step from two runs, each (input, waves), read at one moment of the regeneration.

    The moment is when the faster run first reaches PROBE, so both runs are still
    small-signal and op_m - on_m of each is proportional to its distance from the
    threshold, with no extrapolation back to the clock edge.
    """
    moments = []
    for _, found in (first, second):
        time_axis, difference = finite_columns(found.time, found.difference)
        reached = np.nonzero((time_axis >= found.crossing) & (np.abs(difference) >= probe))[0]
        if not len(reached):
            raise FitError(f"|op_m - on_m| never reaches {probe * 1e3:g} mV")
        moments.append(time_axis[reached[0]])
    moment = min(moments)
    points = [(value, float(np.interp(moment, found.time, found.difference))) for value, found in (first, second)]
    return crossing_point(*points)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def latch_gain(swing, celsius, load=RL):
    """Latch pair current, gm and gain by hand: the swing is the pair's whole current through the load."""
    current = swing / load
    transconductance = current / 2 / thermal_voltage(celsius)
    return current, transconductance, transconductance * load


def equation_7(frequency, growth, charge):
    """Metastable states per second, M_n = f_s exp(-(A_latch - 1)/tau (t_s/2 - t_charge))."""
    if not (frequency > 0 and growth > 0 and math.isfinite(charge)):
        raise FitError(f"equation (7) needs a positive rate and growth and a finite t_charge "
                       f"({frequency!r}, {growth!r}, {charge!r})")
    return frequency * math.exp(-growth * (1 / (2 * frequency) - charge))


def curve_rate(frequency, fit, input_range=INPUT_RANGE):
    """Metastable states per second for an input uniform over +-INPUT_RANGE about the threshold.

    The states are the inputs whose resolution time exceeds half a clock period.
    """
    if not (frequency > 0 and input_range > 0):
        raise FitError(f"rate from the curve needs a positive clock and input range ({frequency!r}, {input_range!r})")
    critical = math.exp(-(1 / (2 * frequency) - fit.start) / fit.slope)
    return frequency * min(1.0, critical / input_range)


# Decks
class Case(NamedTuple):
    corner: str
    variant: str
    condition: str

    @property
    def name(self):
        return f"{self.condition}_{self.variant}_{self.corner}"

    @property
    def period(self):
        """Clock period of the case: the specification's for settled and spec, the cell's own for own."""
        return (char_search.RATE_TEST if self.condition == "own" else study.RATE_LIMITS)[self.corner]

    @property
    def edge(self):
        return rate.edge(self.period)

    @property
    def fall(self):
        """Start of the falling clock edge of the tested latch phase."""
        if self.condition == "settled":
            return SETTLED_TRACK
        return len(PRIORS) * self.period + self.period / 2

    @property
    def stop(self):
        return self.fall + self.edge / 2 + HOLD


def case_of(corner, variant, condition):
    if condition not in CONDITIONS:
        raise cmp.BenchError(f"no condition {condition}; known: {', '.join(CONDITIONS)}")
    cmp.corner_of(corner)
    if corner not in study.RATE_LIMITS or corner not in char_search.RATE_TEST:
        raise cmp.BenchError(f"no clock periods for corner {corner}")
    return Case(corner, variant, condition)


def input_level(value, polarity):
    """Deck expression of INP (POLARITY 1) or INN (-1) for a differential input, to a nanovolt."""
    return f"{{vcc-{cmp.LEVELS.input_cm:.6g}{polarity * value / 2:+.9e}}}"


def stimulus(case, value):
    """Clock and input lines of one case with the tested input VALUE."""
    high, low = cmp.level(cmp.LEVELS.clock_high), cmp.level(cmp.LEVELS.clock_low)
    edge = case.edge

    # one long track, or the prior decisions and the tested one
    if case.condition == "settled":
        clock = [(0, high), (case.fall, high), (case.fall + edge, low), (case.stop, low)]
        inputs = {pin: [(0, input_level(value, polarity)), (case.stop, input_level(value, polarity))]
                  for pin, polarity in (("INP", 1), ("INN", -1))}
    else:
        period = case.period
        clock = [(0, low)]
        for index in range(len(PRIORS) + 1):
            begin = index * period
            if index:
                clock.append((begin, low))
            clock += [(begin + edge, high), (begin + period / 2, high), (begin + period / 2 + edge, low)]
        clock.append((case.stop, low))
        values = [sign * rate.INPUT for sign in PRIORS] + [value]
        inputs = {}
        for pin, polarity in (("INP", 1), ("INN", -1)):
            points = [(0, input_level(values[0], polarity))]
            for index, level in enumerate(values[1:], 1):
                points += [(index * period, points[-1][1]), (index * period + edge, input_level(level, polarity))]
            inputs[pin] = points
    inverse = [(moment, low if level == high else high) for moment, level in clock]
    return [f"Vckp CKP 0 {cmp.pwl(clock)}", f"Vckn CKN 0 {cmp.pwl(inverse)}",
            f"Vinp INP 0 {cmp.pwl(inputs['INP'])}", f"Vinn INN 0 {cmp.pwl(inputs['INN'])}"]


def deck(case, value, extracted=EXTRACTED):
    i1, text, found = study.dut(case.variant, RL, {"knobs": {}, "extracted": str(extracted)})
    title, facts = cmp.header(f"* zi comparator metastability, {found.cell} I1={i1:g} {case.corner} "
                              f"{case.condition} T={case.period:g} input={value:.9e}", case.corner)
    step = case.period / 200
    lines = [title, text, *cmp.supplies(found, i1), cmp.dut_line(found.cell, found.ports),
             f"CQP QP 0 {cmp.OUTPUT_LOAD:.3g}", f"CQN QN 0 {cmp.OUTPUT_LOAD:.3g}",
             *stimulus(case, value), *study.start_hint("balanced", facts.vcc),
             ".control",
             "set num_threads=1",
             f"tran {seconds(step / 2)} {seconds(case.stop)} {seconds(case.fall - case.edge)} {seconds(step)}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             "wrdata out.txt " + " ".join(VECTORS),
             ".endc", ".end", ""]
    return "\n".join(lines)


# Runs
class Waves(NamedTuple):
    crossing: float
    time: np.ndarray
    difference: np.ndarray
    swing: float
    sign: int


def waves(case, path):
    """Falling crossing, op_m - on_m, full swing and decided sign of one run's output."""
    names = [name.lower() for name in VECTORS]
    table = rate.read_table(path, names)
    time_axis = table["time"]
    difference = table["v(xdut.op_m)"] - table["v(xdut.on_m)"]
    crossing = falling_crossing(time_axis, table["v(ckp)"] - table["v(ckn)"], case.fall)
    if time_axis[-1] < case.stop - case.period / 100:
        raise rate.OutputError(f"{path}: the run ends at {time_axis[-1]:.4g} s, before {case.stop:.4g} s")
    swing = abs(float(difference[-1]))
    if not swing >= LEVEL:
        raise FitError(f"{path}: |op_m - on_m| is {swing * 1e3:.1f} mV at the end of the latch phase, "
                       f"below {LEVEL * 1e3:g} mV")
    return Waves(crossing, time_axis, difference, swing, 1 if difference[-1] > 0 else -1)


def finished(folder, text):
    """Whether FOLDER holds a run of exactly this deck that cmp.run passed."""
    marker, output = folder / FINISHED, folder / "out.txt"
    return marker.is_file() and marker.read_text() == text and output.is_file() and output.stat().st_size > 0


class Bench:
    def __init__(self, root, extracted=EXTRACTED, reuse=False):
        self.root, self.extracted, self.reuse = Path(root), Path(extracted), reuse
        self.runs = self.reused = 0

    def simulate(self, case, value, label):
        folder = self.root / case.name / label
        text = deck(case, value, self.extracted)
        if self.reuse and finished(folder, text):
            self.reused += 1
        else:
            cmp.run(text, folder, outputs=["out.txt"])
            (folder / FINISHED).write_text(text)
            self.runs += 1
        return waves(case, folder / "out.txt")

    def threshold(self, case):
        """Input at which the tested decision turns from - to +, and the gain from input to op_m - on_m."""

        def positive(value):
            index = THRESHOLDS.index(value)
            return self.simulate(case, value, f"bisect_{index}").sign > 0

        # bisect the decision sign
        index = rate.search(THRESHOLDS, positive)
        if index == 0 or index >= len(THRESHOLDS):
            raise FitError(f"{case.name}: threshold outside the list, "
                           f"{rate.describe(THRESHOLDS, index, 1e-3, 'mV')}")

        # step along straight lines, first over the bracket, then over 10 uV
        low, high = THRESHOLDS[index - 1], THRESHOLDS[index]
        pair = [(value, self.simulate(case, value, f"bracket_{name}"))
                for value, name in ((low, "low"), (high, "high"))]
        estimate = common_time_step(*pair)
        pair = [(value, self.simulate(case, value, f"refine_{name}"))
                for value, name in ((estimate - REFINE_STEP / 2, "low"), (estimate + REFINE_STEP / 2, "high"))]
        threshold = common_time_step(*pair)

        # read the gain to the crossing from the last pair
        at_crossing = [float(np.interp(found.crossing, found.time, found.difference)) for _, found in pair]
        gain = (at_crossing[1] - at_crossing[0]) / REFINE_STEP
        log(f"  {case.name}: threshold {threshold * 1e3:+.6f} mV (bisection {low * 1e3:+.2f} to {high * 1e3:+.2f} mV, "
            f"first step {estimate * 1e3:+.6f} mV), input to op_m - on_m at the crossing {gain:.3g}")
        return threshold, gain

    def sweep(self, case):
        """Threshold, overdrive sweep and figures of one case."""
        threshold, gain = self.threshold(case)
        points = []
        for index, overdrive in enumerate(OVERDRIVES):
            found = self.simulate(case, threshold + overdrive, f"overdrive_{index}")
            seconds_, sign = resolution_time(found.time, found.difference, found.crossing)
            if sign < 0 or found.sign < 0:
                raise FitError(f"{case.name}: overdrive {overdrive * 1e6:g} uV above the threshold decided -")

            # keep the regeneration fit where its window is long enough, and insist on it
            # for the smallest overdrive, which gives the reported rate and t_charge
            try:
                fit = regeneration(found.time, found.difference, found.crossing, found.swing)
            except FitError as error:
                fit = None
                if index == 0:
                    raise FitError(f"{case.name}, overdrive {overdrive * 1e6:g} uV: {error}")
            # refit the smallest overdrive over one e-fold less and more
            spans = {}
            if index == 0:
                for span in (SPAN - 1, SPAN + 1):
                    spans[f"{span:g}"] = regeneration(found.time, found.difference, found.crossing, found.swing,
                                                      span).rate
            points.append({"overdrive": overdrive, "time": seconds_, "swing": found.swing,
                           "crossing": found.crossing,
                           "regeneration": fit._asdict() if fit else None,
                           "amplitude": fit.amplitude(found.crossing) if fit else None,
                           "span_rates": spans})
            log(f"  {case.name}: overdrive {overdrive * 1e6:8.1f} uV, resolution {seconds_ * 1e12:6.2f} ps"
                + (f", regeneration {fit.rate * 1e-12:.4f} per ps over {fit.low * 1e3:.3g} to "
                   f"{fit.high * 1e3:.3g} mV ({fit.points} samples)" if fit else ""))
        return result_of(case, threshold, gain, points)


def result_of(case, threshold, gain, points):
    """Figures of one case from its threshold, gain and sweep points."""
    corner = cmp.corner_of(case.corner)

    # fit the resolution-time curve
    fitted = [point for point in points if point["overdrive"] <= FIT_LARGEST]
    curve = log_linear([point["overdrive"] for point in fitted], [point["time"] for point in fitted])

    # take rate and t_charge from the smallest overdrive
    smallest = min(points, key=lambda point: point["overdrive"])
    if not smallest["regeneration"]:
        raise FitError(f"{case.name}: no regeneration fit at the smallest overdrive")
    fit = Regeneration(**smallest["regeneration"])
    start = gain * smallest["overdrive"]
    if not start > 0:
        raise FitError(f"{case.name}: gain from input to op_m - on_m {gain:.3g} is not positive")
    charge = fit.time_at(start) - smallest["crossing"]
    swing = min(point["swing"] for point in points)
    current, transconductance, gain_by_hand = latch_gain(swing, corner.temp)

    # rate both ways at each clock the start stands for
    clocks = {"spec": study.RATE_LIMITS[case.corner], "own": char_search.RATE_TEST[case.corner]}
    periods = [clocks[case.condition]] if case.condition in clocks else list(clocks.values())
    rates_per_clock = []
    for period in periods:
        frequency = 1 / period
        rates_per_clock.append({"period": period, "equation_7": equation_7(frequency, fit.rate, charge),
                                "curve": curve_rate(frequency, curve),
                                "curve_equivalent": curve_rate(frequency, curve, LEVEL / gain)})
    return {"case": case._asdict(), "period": case.period, "threshold": threshold, "gain": gain,
            "rate": fit.rate, "span_rates": smallest["span_rates"], "window": [fit.low, fit.high],
            "charge": charge, "swing": swing, "current": current, "gm": transconductance,
            "a_latch": gain_by_hand, "tau": (gain_by_hand - 1) / fit.rate,
            "start": curve.start, "slope": curve.slope, "residual": curve.residual,
            "fit_points": curve.points, "equivalent_range": LEVEL / gain,
            "clocks": rates_per_clock, "points": points}


# Commands
def command_run(arguments):
    root = Path(arguments.runs)
    cases = [case_of(corner, variant, condition) for condition in arguments.condition
             for corner in arguments.corner for variant in arguments.variant]
    log(f"metastability: {len(cases)} cases, each a {rate.run_count(len(THRESHOLDS))}-run threshold bisection, "
        f"4 threshold steps and {len(OVERDRIVES)} overdrives from {OVERDRIVES[0] * 1e6:g} uV to "
        f"{OVERDRIVES[-1] * 1e3:g} mV, {arguments.jobs} runs at a time")
    bench = Bench(root, arguments.extracted, arguments.reuse)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(bench.sweep, cases))
    root.mkdir(parents=True, exist_ok=True)
    path = root / "metastable.json"
    path.write_text(json.dumps(results, indent=1))
    log(f"{bench.runs} ngspice runs, {bench.reused} reused, results in {path}")
    print_tables(results)
    return 0


def print_tables(results):
    log("")
    log(f"{'case':18} {'thresh mV':>10} {'gain':>6} {'swing V':>7} {'A hand':>6} {'(A-1)/tau /ps':>13} "
        f"{'tau ps':>6} {'t_charge ps':>11} {'t0 ps':>6} {'slope ps':>8} {'resid ps':>8}")
    for result in results:
        log(f"{Case(**result['case']).name:18} {result['threshold'] * 1e3:10.5f} {result['gain']:6.2f} "
            f"{result['swing']:7.3f} {result['a_latch']:6.2f} {result['rate'] * 1e-12:13.4f} "
            f"{result['tau'] * 1e12:6.2f} {result['charge'] * 1e12:11.2f} {result['start'] * 1e12:6.2f} "
            f"{result['slope'] * 1e12:8.3f} {result['residual'] * 1e12:8.3f}")
    log("")
    log(f"{'case':18} {'period ps':>9} {'M_n eq.7 /s':>12} {'M_n curve /s':>12}")
    for result in results:
        for entry in result["clocks"]:
            log(f"{Case(**result['case']).name:18} {entry['period'] * 1e12:9.1f} {entry['equation_7']:12.3g} "
                f"{entry['curve']:12.3g}")


def scientific(value):
    """A rate per second in the form the tables use, such as 1.5e8."""
    mantissa, exponent = f"{value:.1e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def signed(value, digits, unit):
    """VALUE with a typographic minus, as the documents write it."""
    return f"{value:.{digits}f} {unit}".replace("-", "\u2212")


def rst_tables(results):
    """The regeneration, curve and rate tables of the results as reStructuredText list-tables."""
    found = {(result["case"]["corner"], result["case"]["variant"], result["case"]["condition"]): result
             for result in results}
    keys = sorted({(corner, variant) for corner, variant, _ in found},
                  key=lambda key: (key[0] != "tt", float(key[1])))
    missing = [(corner, variant, condition) for corner, variant in keys for condition in CONDITIONS
               if (corner, variant, condition) not in found]
    if missing:
        raise cmp.BenchError(f"no results for {', '.join('/'.join(key) for key in missing)}")
    text = []

    # regeneration after the settled track
    rows = []
    for corner, variant in keys:
        result = found[(corner, variant, "settled")]
        rows.append([corner, f"{variant} uA", f"{result['swing']:.3f} V", f"{result['current'] * 1e3:.2f} mA",
                     f"{result['gm'] * 1e3:.1f} mS", f"{result['a_latch']:.2f}",
                     f"{result['rate'] * 1e-12:.3f}", f"{result['tau'] * 1e12:.1f} ps"])
    text.append(cmp.list_table(["Corner", "I1", "Full swing", "I_latch", "gm", "A_latch by hand",
                            "(A_latch − 1)/τ, 1/ps", "τ"], rows, [9, 9, 12, 12, 10, 12, 18, 10]))

    # regeneration rate, t_charge and the resolution-time curve of every start
    rows = []
    for corner, variant in keys:
        for condition in CONDITIONS:
            result = found[(corner, variant, condition)]
            rows.append([corner, f"{variant} uA", condition, signed(result["threshold"] * 1e3, 3, "mV"),
                         f"{result['gain']:.2f}", f"{result['rate'] * 1e-12:.3f}", f"{1e12 / result['rate']:.2f} ps",
                         f"{result['slope'] * 1e12:.2f} ps", signed(result["start"] * 1e12, 1, "ps"),
                         f"{result['charge'] * 1e12:.1f} ps"])
    text.append(cmp.list_table(["Corner", "I1", "Start", "Threshold", "k", "(A_latch − 1)/τ, 1/ps",
                            "τ/(A_latch − 1)", "τ_eff", "t0", "t_charge"],
                           rows, [8, 8, 9, 12, 7, 12, 11, 10, 10, 10]))

    # metastable rates at each clock
    for clock, title in (("spec", "specification's clock"), ("own", "cell's shortest period")):
        rows = []
        for corner, variant in keys:
            settled = next(entry for entry in found[(corner, variant, "settled")]["clocks"]
                           if entry["period"] == found[(corner, variant, clock)]["period"])
            clocked = found[(corner, variant, clock)]["clocks"][0]
            rows.append([corner, f"{variant} uA", f"{1e-9 / clocked['period']:.1f} GHz",
                         scientific(settled["equation_7"]), scientific(settled["curve"]),
                         scientific(clocked["equation_7"]), scientific(clocked["curve"]),
                         scientific(clocked["curve_equivalent"])])
        text.append(f"At the {title}:\n\n" + cmp.list_table(
            ["Corner", "I1", "f_s", "Settled, equation (7)", "Settled, curve", "Clocked, equation (7)",
             "Clocked, curve", "Clocked, curve over equation (7)'s range"], rows, [8, 8, 10, 13, 13, 13, 13, 16]))
    return "\n".join(text)


RESULT_KEYS = ("case", "period", "threshold", "gain", "rate", "span_rates", "charge", "swing", "current", "gm",
               "a_latch", "tau", "start", "slope", "residual", "clocks")


def read_results(path):
    """Results that the run command wrote, refused when missing, garbled or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise cmp.BenchError(f"{path}: no results; run the sweep first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise cmp.BenchError(f"{path}: {error}")
    if not isinstance(results, list) or not results:
        raise cmp.BenchError(f"{path}: no list of results")
    for result in results:
        missing = [key for key in RESULT_KEYS if not isinstance(result, dict) or key not in result]
        if missing:
            raise cmp.BenchError(f"{path}: a result without {', '.join(missing)}")
    return results


def command_tables(arguments):
    results = read_results(Path(arguments.runs) / "metastable.json")
    if arguments.rst:
        print(rst_tables(results), end="", flush=True)
    else:
        print_tables(results)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch regeneration and metastable rate of the comparator")
    parser.add_argument("command", choices=("run", "tables"))
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"])
    parser.add_argument("--variant", nargs="+", default=["0", "50", "100"], help="I1 in uA")
    parser.add_argument("--condition", nargs="+", default=list(CONDITIONS), choices=CONDITIONS,
                        help="settled: one latch phase after a long track; spec and own: after four decisions "
                             "at the specification's period or the cell's shortest passing period")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of extracted netlists by cell")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--rst", action="store_true", help="tables prints reStructuredText list-tables")
    parser.add_argument("--reuse", action="store_true",
                        help="take the output of a run folder that holds a passed run of the same deck")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        status = {"run": command_run, "tables": command_tables}[arguments.command](arguments)
    except (FitError, cmp.BenchError, rate.OutputError, ValueError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 2
    if arguments.command == "run":
        log(f"run: done in {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
