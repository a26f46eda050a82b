#!/usr/bin/env python3
# Fed comparator against its Liberty file

import argparse
import math
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias  # noqa: E402
import cmp  # noqa: E402
import config  # noqa: E402
import wiring  # noqa: E402
from cmp import level, seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Drive of the placed cell: each clock and input pin behind 50 ohm, with edges of
# 10 ps from 20 to 80 % at the source
SOURCE_OHMS = 50
SOURCE_EDGE = 10e-12
INPUT = 20e-3
PERIOD = 1.6e-9
QPQN_LOAD = 10e-15
Q_LOADS = (2e-15, 30e-15)

# The input alternates from +20 mV at decision 0, so decision 2 raises Q and
# decision 3 drops it. Decisions 0 and 1 only settle Q. The input changes a
# quarter period into each track phase, because with both edges together
# ngspice stopped at ss with a timestep too small in the clock steering.
INPUT_AFTER = PERIOD / 4
RISE_DECISION = 2
FALL_DECISION = 3
STEP = 1e-12

# Allowance of a Liberty entry: the larger of 5 % of the simulated value and 2 ps
SHARE = 0.05
FLOOR = 2e-12

# Input capacitance: the imaginary part of the pin's admittance at 1 GHz over
# omega, at three differential inputs and in both clock states. At ss the input
# draws 2 to 6 uA of base current that moves with the input, so a charge read
# over a ramp holds more than the capacitance.
CAP_FREQUENCY = 1e9
CAP_INPUTS = (-50e-3, 0.0, 50e-3)
CAP_PINS = ("INP", "INN")

ARC = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
       "rise_transition": "transition_rise", "fall_transition": "transition_fall"}


class ArcError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Liberty
class Table(NamedTuple):
    transitions: list
    loads: list
    values: list


def plain_liberty(text):
    """Liberty text without comments and line continuations."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return text.replace("\\\n", " ")


def groups(text, kind):
    """Name and body of each KIND group at the top level of TEXT."""
    found, depth, index = [], 0, 0
    opening = re.compile(rf"\b{kind}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{{")
    while index < len(text):
        character = text[index]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise ArcError("Liberty braces do not balance")
        elif depth == 0 and (match := opening.match(text, index)):
            body, index = body_of(text, match.end())
            found.append((match.group(1).strip(), body))
            continue
        index += 1
    if depth != 0:
        raise ArcError("Liberty braces do not balance")
    return found


def body_of(text, start):
    """Text up to the brace that closes a group whose body begins at START, and the index after it."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index], index + 1
    raise ArcError("Liberty braces do not balance")


def one_group(text, kind, name, where):
    found = [body for found_name, body in groups(text, kind) if found_name == name]
    if len(found) != 1:
        raise ArcError(f"{where}: {len(found)} groups {kind} ({name}), 1 needed")
    return found[0]


def numbers(text, what):
    values = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise ArcError(f"{what}: {word.strip()!r} is not a number")
        if not math.isfinite(value):
            raise ArcError(f"{what}: {word.strip()!r} is not a number")
        values.append(value)
    return values


def quoted(body, attribute, what):
    match = re.search(rf"\b{attribute}\s*\(\s*((?:\"[^\"]*\"\s*,?\s*)+)\)\s*;", body)
    if not match:
        raise ArcError(f"{what}: no {attribute}")
    return re.findall(r"\"([^\"]*)\"", match.group(1))


def table_of(body, what):
    """Index and value rows of one table group, each index given in the group itself."""
    transitions = numbers(quoted(body, "index_1", what)[0], f"{what} index_1")
    loads = numbers(quoted(body, "index_2", what)[0], f"{what} index_2")
    rows = [numbers(row, f"{what} values") for row in quoted(body, "values", what)]
    for index in (transitions, loads):
        if len(index) < 2 or index != sorted(set(index)):
            raise ArcError(f"{what}: an index is not a rising list of two or more values")
    if len(rows) != len(transitions) or any(len(row) != len(loads) for row in rows):
        raise ArcError(f"{what}: {len(rows)} rows of values for {len(transitions)} by {len(loads)} indices")
    return Table(transitions, loads, rows)


def unit(text, pattern, scales, what):
    match = re.search(pattern, text)
    if not match or match.group(2).lower() not in scales:
        raise ArcError(f"no {what} of a known unit")
    return float(match.group(1)) * scales[match.group(2).lower()]


class Cell(NamedTuple):
    body: str
    second: float
    farad: float
    where: str


def liberty_cell(path, cell):
    """The group of CELL in a Liberty file, with the file's time and capacitance units."""
    path = Path(path)
    if not path.is_file():
        raise ArcError(f"{path}: no such Liberty file")
    libraries = groups(plain_liberty(path.read_text(errors="replace")), "library")
    if len(libraries) != 1:
        raise ArcError(f"{path}: {len(libraries)} library groups, 1 needed")
    library = libraries[0][1]
    second = unit(library, r"\btime_unit\s*:\s*\"([0-9.]+)\s*([a-z]+)\"", {"ns": 1e-9, "ps": 1e-12},
                  f"{path}: time_unit")
    farad = unit(library, r"\bcapacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*([a-z]+)\s*\)",
                 {"pf": 1e-12, "ff": 1e-15}, f"{path}: capacitive_load_unit")
    return Cell(one_group(library, "cell", cell, str(path)), second, farad, f"{path}: {cell}")


def arc_tables(path, cell, pin="Q", related="CKP"):
    """Delay and transition tables of the arc RELATED to PIN of CELL, in seconds and farad."""
    found_cell = liberty_cell(path, cell)
    where = f"{found_cell.where}/{pin}"
    pin_body = one_group(found_cell.body, "pin", pin, found_cell.where)
    timings = [body for _, body in groups(pin_body, "timing")
               if re.search(rf"\brelated_pin\s*:\s*\"?{related}\"?\s*;", body)]
    if len(timings) != 1:
        raise ArcError(f"{where} has {len(timings)} arcs from {related}, 1 needed")
    tables = {}
    for kind in ARC:
        found = groups(timings[0], kind)
        if len(found) != 1:
            raise ArcError(f"{where} has {len(found)} {kind} tables, 1 needed")
        table = table_of(found[0][1], f"{where} {kind}")
        tables[kind] = Table([value * found_cell.second for value in table.transitions],
                             [value * found_cell.farad for value in table.loads],
                             [[value * found_cell.second for value in row] for row in table.values])
    return tables


def pin_capacitances(path, cell, pins):
    """Capacitance of each of PINS of CELL, in farad."""
    found_cell = liberty_cell(path, cell)
    values = {}
    for pin in pins:
        where = f"{found_cell.where}/{pin}"
        body = one_group(found_cell.body, "pin", pin, found_cell.where)
        found = re.findall(r"(?<![_a-z])capacitance\s*:\s*([^;]*);", body)
        if len(found) != 1:
            raise ArcError(f"{where} has {len(found)} capacitance attributes, 1 needed")
        value = numbers(found[0], f"{where} capacitance")[0]
        if not value > 0:
            raise ArcError(f"{where} capacitance {value:g} is not above zero")
        values[pin] = value * found_cell.farad
    return values


def bracket(index, value, what):
    """Lower index and weight of VALUE in a rising INDEX; a value outside it is refused."""
    span = index[-1] - index[0]
    if value < index[0] - 1e-9 * span or value > index[-1] + 1e-9 * span:
        raise ArcError(f"{what} {value:g} lies outside the table, {index[0]:g} to {index[-1]:g}")
    for lower in range(len(index) - 1):
        if value <= index[lower + 1] or lower == len(index) - 2:
            weight = (value - index[lower]) / (index[lower + 1] - index[lower])
            return lower, min(max(weight, 0.0), 1.0)
    raise ArcError(f"{what} {value:g} not bracketed")


def lookup(table, transition, load):
    """Bilinear value of TABLE at an input TRANSITION and output LOAD."""
    row, across = bracket(table.transitions, transition, "input transition")
    column, down = bracket(table.loads, load, "load")
    values = table.values
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def allowance(simulated):
    return max(SHARE * abs(simulated), FLOOR)


def error_ratio(liberty, simulated):
    """Difference of a Liberty entry from ngspice over its allowance; above 1 misses."""
    return abs(liberty - simulated) / allowance(simulated)


def factor(liberty, simulated):
    """The larger of LIBERTY over SIMULATED and its inverse."""
    if not liberty > 0 or not simulated > 0:
        raise ArcError(f"capacitances {liberty:g} and {simulated:g} F are not both above zero")
    return max(liberty / simulated, simulated / liberty)


# Netlist and corner
def corner_liberty(corner, path=config.LIBRARY):
    """The one Liberty file of CORNER in the sign-off configuration."""
    tables = [table for table in config.read(path).get("corner", []) if table.get("name") == corner]
    if len(tables) != 1:
        raise ArcError(f"{path}: {len(tables)} corners named {corner}, 1 needed")
    files = tables[0].get("lib", [])
    if not isinstance(files, list) or len(files) != 1:
        raise ArcError(f"{path}: corner {corner} needs one Liberty file")
    return ROOT / files[0]


def header_parameters(path):
    """Every .param value of a header by name."""
    path = Path(path)
    if not path.is_file():
        raise ArcError(f"{path}: no header")
    values = {}
    for number, line in wiring.logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, equals, value = word.partition("=")
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise ArcError(f"{path}:{number}: .param {word!r} is not a number")
            if not equals:
                raise ArcError(f"{path}:{number}: unparsed .param word {word!r}")
    for name in ("vcc", "vdd"):
        if name not in values:
            raise ArcError(f"{path}: no .param {name}")
    return values


# Deck
def instance(name, cell):
    """Instance line of a cell, every port on the net of its own name and VSS on ground."""
    return f"{name} " + " ".join("0" if port.upper() == "VSS" else port.upper() for port in cell.ports) + f" {cell.name}"


def head(title, header, netlist, feeder):
    """Title, header, netlist, supplies, and the bias cell joined to IBT and IBK as abutted."""
    return [title, f".include {header}", f".include {netlist}", "",
            "* supplies, and the bias cell joined to IBT and IBK as abutted",
            "Vcc VCC 0 {vcc}", "Vdd VDD 0 {vdd}", instance("Xbias", feeder), ""]


def deck(header, netlist, cells, load, supplies):
    """The bias cell abutting the comparator, both driven as placed, Q loaded with LOAD."""
    comparator, feeder = cells
    ramp = SOURCE_EDGE / 0.6
    vdd, vcc = supplies["vdd"], supplies["vcc"]
    high, low = level(cmp.LEVELS.clock_high), level(cmp.LEVELS.clock_low)
    positive = level(cmp.LEVELS.input_cm - INPUT / 2)
    negative = level(cmp.LEVELS.input_cm + INPUT / 2)
    clock = (f"{seconds(PERIOD / 2)} {seconds(ramp)} {seconds(ramp)} {seconds(PERIOD / 2 - ramp)} "
             f"{seconds(PERIOD)}")
    data = (f"{seconds(PERIOD + INPUT_AFTER)} {seconds(ramp)} {seconds(ramp)} {seconds(PERIOD - ramp)} "
            f"{seconds(2 * PERIOD)}")
    lines = head(f"* {comparator.name} fed by {feeder.name}, CKP to Q with Q at {load * 1e15:g} fF",
                 header, netlist, feeder)
    lines += ["* clock, master tracks while CKP is high, and the input, +20 mV at decision 0",
             f"Vckp ckp_source 0 PULSE({high} {low} {clock})",
             f"Vckn ckn_source 0 PULSE({low} {high} {clock})",
             f"Vinp inp_source 0 PULSE({positive} {negative} {data})",
             f"Vinn inn_source 0 PULSE({negative} {positive} {data})"]
    lines += [f"R{pin.lower()} {pin.lower()}_source {pin} {SOURCE_OHMS}" for pin in ("CKP", "CKN", "INP", "INN")]
    lines += ["", "* comparator and loads", instance("Xdut", comparator),
              f"Cqp QP 0 {QPQN_LOAD * 1e15:g}f", f"Cqn QN 0 {QPQN_LOAD * 1e15:g}f", f"Cq Q 0 {load * 1e15:g}f",
              f".ic v(xdut.op_m)={level(0.17)} v(xdut.on_m)={level(0.17)}", ""]

    # levels as numbers, because .control cannot read .param values
    clock_high, clock_low = vcc - cmp.LEVELS.clock_high, vcc - cmp.LEVELS.clock_low
    slew_high = clock_low + 0.8 * (clock_high - clock_low)
    slew_low = clock_low + 0.2 * (clock_high - clock_low)
    rise_at = seconds((RISE_DECISION + 0.5) * PERIOD - PERIOD / 4)
    fall_at = seconds((FALL_DECISION + 0.5) * PERIOD - PERIOD / 4)
    stop = (FALL_DECISION + 1.5) * PERIOD
    lines += [".control", f"tran {seconds(STEP / 2)} {seconds(stop)} 0 {seconds(STEP)}",
              "let clock = v(CKP) - v(CKN)",
              f"meas tran delay_rise trig clock val=0 fall=1 td={rise_at} targ v(Q) val={vdd / 2:.6g} rise=1 "
              f"td={rise_at}",
              f"meas tran delay_fall trig clock val=0 fall=1 td={fall_at} targ v(Q) val={vdd / 2:.6g} fall=1 "
              f"td={fall_at}",
              f"meas tran transition_rise trig v(Q) val={0.2 * vdd:.6g} rise=1 td={rise_at} "
              f"targ v(Q) val={0.8 * vdd:.6g} rise=1 td={rise_at}",
              f"meas tran transition_fall trig v(Q) val={0.8 * vdd:.6g} fall=1 td={fall_at} "
              f"targ v(Q) val={0.2 * vdd:.6g} fall=1 td={fall_at}",
              f"meas tran clock_rise_slew trig v(CKP) val={slew_high:.6g} fall=1 td={rise_at} "
              f"targ v(CKP) val={slew_low:.6g} fall=1 td={rise_at}",
              f"meas tran clock_fall_slew trig v(CKP) val={slew_high:.6g} fall=1 td={fall_at} "
              f"targ v(CKP) val={slew_low:.6g} fall=1 td={fall_at}",
              "print delay_rise delay_fall transition_rise transition_fall clock_rise_slew clock_fall_slew",
              ".endc", ".end", ""]
    return "\n".join(lines)


MEASURED = ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "clock_rise_slew", "clock_fall_slew")


def measured(log, where):
    """Every figure of the arc deck from an ngspice log, each positive and finite."""
    return log_figures(log, MEASURED, where)


def cap_deck(header, netlist, cells, supplies):
    """The bias cell feeding the comparator; one AC run for each pin, clock state and input."""
    comparator, feeder = cells
    vcc = supplies["vcc"]
    common = vcc - cmp.LEVELS.input_cm
    states = {"track": (vcc - cmp.LEVELS.clock_high, vcc - cmp.LEVELS.clock_low),
              "latch": (vcc - cmp.LEVELS.clock_low, vcc - cmp.LEVELS.clock_high)}
    lines = head(f"* {comparator.name} fed by {feeder.name}, INP and INN capacitance", header, netlist, feeder)
    lines += ["* clock and input, altered for each run",
              f"Vckp CKP 0 {states['track'][0]:.6g}", f"Vckn CKN 0 {states['track'][1]:.6g}",
              f"Vinp INP 0 DC {common:.6g} AC 0", f"Vinn INN 0 DC {common:.6g} AC 0", "",
              instance("Xdut", comparator), "", ".control"]
    names = []
    for state, (clock, inverse) in states.items():
        lines += [f"alter vckp dc = {clock:.6g}", f"alter vckn dc = {inverse:.6g}"]
        for pin in CAP_PINS:
            other = "INN" if pin == "INP" else "INP"
            lines += [f"alter @v{pin.lower()}[acmag] = 1", f"alter @v{other.lower()}[acmag] = 0"]
            for difference in CAP_INPUTS:
                name = f"c_{pin.lower()}_{state}_{round(difference * 1e3):+d}".replace("+", "p").replace("-", "m")
                current = name.replace("c_", "i_", 1)
                lines += [f"alter v{pin.lower()} dc = {common + difference / 2:.6g}",
                          f"alter v{other.lower()} dc = {common - difference / 2:.6g}",
                          "op", f"let {current} = -i(v{pin.lower()})", f"print {current}",
                          f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                          f"let {name} = -imag(i(v{pin.lower()})) / (2 * pi * {CAP_FREQUENCY:g})",
                          f"print {name}"]
                names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def log_figures(log, names, where, positive=True):
    """Value of each of NAMES printed in an ngspice log, each finite and, with POSITIVE, above zero."""
    found = {name.lower(): value for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE)}
    values = {}
    for name in names:
        if name not in found:
            raise ArcError(f"{where}: no {name} in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise ArcError(f"{where}: {name} = {found[name]!r} is not a number")
        if not math.isfinite(value) or (positive and value <= 0):
            raise ArcError(f"{where}: {name} = {value:g} is not a {'positive ' if positive else ''}number")
        values[name] = value
    return values


def compare(tables, runs):
    """Error ratio of each Liberty entry against each run, labelled, with the worst first."""
    entries = []
    for load, figures in runs.items():
        for kind, name in ARC.items():
            # the arc of each Q edge is timed at the clock edge that caused it
            slew = figures["clock_rise_slew" if name.endswith("rise") else "clock_fall_slew"]
            liberty = lookup(tables[kind], slew, load)
            ratio = error_ratio(liberty, figures[name])
            label = (f"{kind} at {load * 1e15:g} fF: ngspice {figures[name] * 1e12:.1f} ps, "
                     f"Liberty {liberty * 1e12:.1f} ps")
            entries.append((ratio, label))
    return sorted(entries, key=lambda entry: -entry[0])


class Setting(NamedTuple):
    corner: str
    header: Path
    netlist: Path
    folder: Path
    cells: tuple
    liberty: Path
    supplies: dict


def setting(arguments):
    corner = cmp.setting(arguments.corner, "SIGNOFF_CORNER")
    header = Path(cmp.setting(arguments.header, "SIGNOFF_HEADER"))
    netlist = Path(cmp.setting(arguments.netlist, "SIGNOFF_NETLIST"))
    folder = Path(cmp.setting(arguments.dir, "SIGNOFF_DIR"))
    if not netlist.is_file():
        raise ArcError(f"{netlist}: no such netlist")
    cells = bias.subcircuits(netlist.read_text(errors="replace"), netlist)
    comparator = bias.cell_of(cells, cmp.main_cell(), netlist)
    feeder = bias.cell_of(cells, cmp.bias_cell(), netlist)
    liberty = Path(arguments.liberty) if arguments.liberty else corner_liberty(corner)
    return Setting(corner, header, netlist, folder, (comparator, feeder), liberty, header_parameters(header))


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)


def command_arc(arguments):
    found = setting(arguments)
    comparator, feeder = found.cells
    tables = arc_tables(found.liberty, comparator.name)
    progress(f"arc: {comparator.name} fed by {feeder.name} at {found.corner}, against {found.liberty}")

    runs = {}
    for load in Q_LOADS:
        name = f"q_{load * 1e15:g}f"
        began = time.monotonic()
        log = cmp.run(deck(found.header, found.netlist, found.cells, load, found.supplies), found.folder / name)
        runs[load] = measured(log, found.folder / name)
        progress(f"  {name}: {time.monotonic() - began:.1f} s, delay rise "
                 f"{runs[load]['delay_rise'] * 1e12:.1f} ps, fall {runs[load]['delay_fall'] * 1e12:.1f} ps")
    entries = compare(tables, runs)
    for ratio, label in entries:
        progress(f"  {ratio:.3f} of the allowance, {label}")
    ratio, label = bias.greatest(entries)
    progress(f"  worst: {label}")
    figures = {"arc_error": ratio}
    for load, values in runs.items():
        for name in ("delay_rise", "delay_fall"):
            figures[f"{name}_{load * 1e15:g}f"] = values[name] * 1e12
    show(figures)
    return 0


def command_cap(arguments):
    found = setting(arguments)
    comparator, feeder = found.cells
    liberty = pin_capacitances(found.liberty, comparator.name, CAP_PINS)
    progress(f"cap: {comparator.name} fed by {feeder.name} at {found.corner}, against {found.liberty}")
    text, names = cap_deck(found.header, found.netlist, found.cells, found.supplies)
    began = time.monotonic()
    log = cmp.run(text, found.folder / "cap")
    values = log_figures(log, names, found.folder / "cap")
    currents = log_figures(log, [name.replace("c_", "i_", 1) for name in names], found.folder / "cap", False)
    progress(f"  {len(names)} AC runs in {time.monotonic() - began:.1f} s")

    entries = []
    for name, value in values.items():
        pin = name.split("_")[1].upper()
        entries.append((factor(liberty[pin], value), f"{name}: ngspice {value * 1e15:.3f} fF, "
                                                     f"Liberty {liberty[pin] * 1e15:.3f} fF"))
        progress(f"  {entries[-1][1]}")
    ratio, label = bias.greatest(entries)
    progress(f"  worst: {label}")
    figures = {"cap_factor": ratio}
    for pin in CAP_PINS:
        own = [value for name, value in values.items() if name.split("_")[1].upper() == pin]
        figures[f"{pin.lower()}_least_ff"] = min(own) * 1e15
        figures[f"{pin.lower()}_greatest_ff"] = max(own) * 1e15

    # DC current into each input over the same runs
    for pin in CAP_PINS:
        own = [value for name, value in currents.items() if name.split("_")[1].upper() == pin]
        figures[f"{pin.lower()}_current_least_ua"] = min(own) * 1e6
        figures[f"{pin.lower()}_current_greatest_ua"] = max(own) * 1e6
    show(figures)
    return 0


COMMANDS = {"arc": command_arc, "cap": command_cap}


def main(argv=None):
    parser = argparse.ArgumentParser(description="zi_cmp_ms fed by zi_cmp_bias against the corner's Liberty file: "
                                                 "the CKP-to-Q arc, or the INP and INN capacitance")
    parser.add_argument("command", choices=tuple(COMMANDS))
    parser.add_argument("--header", help="in place of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="in place of $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="in place of $SIGNOFF_DIR")
    parser.add_argument("--corner", help="in place of $SIGNOFF_CORNER")
    parser.add_argument("--liberty", help="in place of the corner's Liberty file in signoff/zi_lib.toml")
    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command](arguments)
    except (ArcError, bias.BiasError, cmp.BenchError, config.ConfigError, wiring.WiringError,
            OSError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
