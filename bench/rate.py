# Clock-rate search and decision judging

import math
from pathlib import Path

import numpy as np

# Clock periods in seconds, 20 ps to 144 ps in 2 ps steps
PERIODS = tuple(round((20 + 2 * index) * 1e-12, 15) for index in range(63))

INPUT = 10e-3
FIRST = 2
DECISIONS = 64
MINIMUM = 0.1


class OutputError(RuntimeError):
    pass


def run_count(length):
    """Runs that a search over LENGTH entries takes."""
    runs = int(math.log2(length + 1))
    if length < 1 or 2 ** runs != length + 1:
        raise ValueError(f"a list of {length} entries cannot be bisected in a fixed count; "
                         "use 2**k - 1 entries")
    return runs


def search(values, run, passes_high=True):
    """Bisect a sorted list for the pass/fail boundary.

    With passes_high, every entry from the returned index on passes (len(values)
    when none passes); otherwise every entry before the returned index passes.
    The search always calls run exactly log2(len(values) + 1) times.
    """
    if list(values) != sorted(values) or len(set(values)) != len(values):
        raise ValueError("values must be sorted and distinct")
    runs = run_count(len(values))
    low, high = 0, len(values)
    for _ in range(runs):
        middle = (low + high) // 2
        if bool(run(values[middle])) == passes_high:
            high = middle
        else:
            low = middle + 1
    assert low == high
    return low


def describe(values, index, unit=1e-12, name="ps"):
    """Text for a search result, naming an end of the list plainly."""
    if index == 0:
        return f"fastest entry passes (<= {values[0] / unit:g} {name})"
    if index >= len(values):
        return f"slowest entry fails (> {values[-1] / unit:g} {name})"
    return f"{values[index] / unit:g} {name}"


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no ngspice output")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise OutputError(f"{path}: {len(lines)} lines, too short")
    heading = lines[0].split()
    wanted = [name.lower() for name in names]
    if [word.lower() for word in heading[1:]] != wanted:
        raise OutputError(f"{path}: columns {heading} instead of time and {names}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise OutputError(f"{path}: unparsed line ({error})")
    if any(len(row) != len(heading) for row in rows):
        raise OutputError(f"{path}: ragged rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise OutputError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise OutputError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(["time", *names])}


# Stimulus timing, shared by the deck and the judge
#   CKP starts low and rises over [nT, nT + T/4], falls over [nT + T/2, nT + 3T/4].
#   The input changes sign during each rise and the master samples it at the fall,
#   so the slave holds decision n from (n+1)T + T/4 to (n+1)T + T/2.
def edge(period):
    return period / 4


def sample_time(period, index):
    return index * period + 0.625 * period


def judge_time(period, index):
    return (index + 1) * period + 0.5 * period


def input_sign(index):
    return 1 if index % 2 == 0 else -1


def stop_time(period):
    return (FIRST + DECISIONS + 1) * period


def judge(time, difference, period, first=FIRST, count=DECISIONS, minimum=MINIMUM):
    """Errors among COUNT decisions, each read from QP - QN one period after its sample."""
    last = judge_time(period, first + count - 1)
    if time[-1] < last:
        raise OutputError(f"the run ends at {time[-1]:.4g} s, before the last decision at {last:.4g} s")
    errors = []
    smallest = math.inf
    for index in range(first, first + count):
        value = float(np.interp(judge_time(period, index), time, difference))
        smallest = min(smallest, abs(value))
        if value * input_sign(index) <= 0 or abs(value) < minimum:
            errors.append((index, value))
    return errors, smallest
