#!/usr/bin/env python3
# Bias cell benches

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cmp  # noqa: E402
import config  # noqa: E402
import hand  # noqa: E402
import rate  # noqa: E402
import vce_deck  # noqa: E402
import wiring  # noqa: E402
from cmp import seconds  # noqa: E402

PINS = ("IBT", "IBK")
CURRENTS = {pin: f"i(v{pin.lower()})" for pin in PINS}

# Pin voltage windows in volts. Fed by the bias cell, the schematic of zi_cmp_ms holds IBT
# between 1.98 V (hv_cold) and 2.58 V (hv_hot) and IBK between 0.87 and 0.95 V. The IBT
# window stops at 2.7 V, because at ss the output leaves saturation from about 2.65 V.
WINDOWS = {"IBT": (1.8, 2.7), "IBK": (0.7, 1.2)}
WINDOW_STEP = 0.02

# VCC of the supply sweep, in percent of {vcc}. The sweep starts from 0 V, so that every
# point starts from the one below it. A plain operating point of the pair at ss needs gmin
# stepping, and with an earlier start-up leg (no QS1, QS2) it failed in every fallback.
SUPPLY_TOP = 105
SUPPLY_CHANGE = 5

# Settling band of both output currents, as a fraction of their value at the end of a run
BAND = 0.02


class Ramp(NamedTuple):
    name: str
    rise: float
    stop: float
    step: float
    hold: float


# VCC ramps of the start-up bench. HOLD is how long both currents must have stayed in
# the band before the end of the run. The slow ramp's maximum step is 0.5 us, because
# with 1 us ngspice stopped at tt with a timestep too small where the comparator's
# input pair turns on, near VCC = 1.1 V.
RAMPS = (Ramp("fast", 1e-6, 3e-6, 1e-9, 1e-6),
         Ramp("slow", 1e-3, 1.2e-3, 0.5e-6, 0.1e-3))

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICE = hand.DEVICE

# Resistor of the core in the intent, and the kit's rppd, 6 nm wider than drawn (weff in
# resistors_mod.lib)
RESISTOR = "R"
WIDTH_OFFSET = 0.006e-6


class BiasError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Netlist
class Cell(NamedTuple):
    name: str
    ports: list
    instances: list


def model_of(words):
    """Model name and nets of an instance line, the model being the last word without '='."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise BiasError(f"instance {words[0]} has no nets or no model")
    return plain[-1], plain[:-1]


def subcircuits(text, where):
    """Every subcircuit of a netlist by lower-case name, with its ports and instance lines."""
    try:
        lines = wiring.logical_lines(text)
    except wiring.WiringError as error:
        raise BiasError(f"{where}: {error}")
    cells, current = {}, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BiasError(f"{where}:{number}: nested or nameless .subckt")
            current = Cell(words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise BiasError(f"{where}:{number}: .ends outside a subcircuit")
            cells[current.name.lower()] = current
            current = None
        elif current is not None and keyword[0] == "x":
            current.instances.append(words)
    if current is not None:
        raise BiasError(f"{where}: subcircuit {current.name} has no .ends")
    return cells


def cell_of(cells, name, where):
    found = cells.get(name.lower())
    if found is None:
        raise BiasError(f"{where}: no subcircuit {name}")
    expected = cmp.intent(name).ports
    if sorted(port.upper() for port in found.ports) != sorted(port.upper() for port in expected):
        raise BiasError(f"{where}: {name} has ports {' '.join(found.ports)}, not {' '.join(expected)}")
    return found


def npn_nets(cell):
    """Name, collector and emitter of every npn13G2 of a cell."""
    found = []
    for words in cell.instances:
        model, nets = model_of(words)
        if model.lower() == DEVICE.lower():
            if len(nets) < 3:
                raise BiasError(f"{cell.name}: {words[0]} has {len(nets)} nets")
            found.append((words[0], nets[0], nets[2]))
    if not found:
        raise BiasError(f"{cell.name} holds no {DEVICE}")
    return found


def thin_oxide_count(cell):
    return sum(model_of(words)[0].lower() in THIN_OXIDE for words in cell.instances)


def schematic_text():
    """Schematic netlist of the bias cell and the comparator it feeds."""
    comparator = cmp.main_cell()
    path = cmp.ROOT / "views" / "cdl" / f"{comparator}.cdl"
    if not path.is_file():
        raise BiasError(f"{path}: no CDL view of {comparator}")
    return cmp.intent(cmp.bias_cell()).cdl + "\n" + path.read_text()


# Header
def own_header(corner, folder):
    """Header of a corner of bench/config.py, written into FOLDER, for a corner that sign-off does not run."""
    text, facts = cmp.header(f"* {corner} corner of bench/config.py", corner)
    text += f".lib cornerDIO.lib dio_{facts.process}\n"

    # name each library by its full path, because under sign-off ngspice starts without
    # the kit's .spiceinit and its search path
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and not Path(words[1]).is_absolute():
            library = hand.MODELS / words[1]
            if not library.is_file():
                raise BiasError(f"{library}: no such model library")
            line = f".lib {library} {words[2]}"
        lines.append(line)
    path = Path(folder) / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_for(arguments, folder):
    corner = cmp.setting(arguments.corner, "SIGNOFF_CORNER")
    if arguments.header:
        return Path(arguments.header), corner
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner:
        return Path(given), corner
    progress(f"writing a header for corner {corner} from bench/config.py")
    return own_header(corner, folder), corner


class HeaderFacts(NamedTuple):
    temp: float
    libraries: dict


def header_facts(path):
    """Temperature of a header, and the file and section of each corner library it loads."""
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path}: no header")
    temps, libraries = [], {}
    for number, line in wiring.logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".temp":
            if len(words) != 2:
                raise BiasError(f"{path}:{number}: unparsed .temp line")
            try:
                temps.append(float(words[1]))
            except ValueError:
                raise BiasError(f"{path}:{number}: .temp {words[1]!r} is not a number")
        elif keyword == ".lib" and len(words) == 3:
            file = Path(words[1])
            if not file.is_absolute():
                file = hand.MODELS / file
            libraries[file.name.lower()] = (file, words[2])
    if len(temps) != 1 or not math.isfinite(temps[0]):
        raise BiasError(f"{path}: {len(temps)} .temp lines, 1 needed")
    return HeaderFacts(temps[0], libraries)


# Measurements
def relative(value, reference):
    """VALUE against REFERENCE, in percent."""
    if not reference > 0:
        raise BiasError(f"reference current {reference:g} A is not above zero")
    return (value / reference - 1) * 100


def supply_change(low, nominal, high):
    """Largest change in percent of a current at both ends of the VCC range."""
    return max(abs(relative(low, nominal)), abs(relative(high, nominal)))


def greatest(entries):
    """The (value, label) pair with the largest value; ties keep the first."""
    entries = list(entries)
    if not entries:
        raise BiasError("no values to choose from")
    return max(entries, key=lambda entry: entry[0])


def least(entries):
    entries = list(entries)
    if not entries:
        raise BiasError("no values to choose from")
    return min(entries, key=lambda entry: entry[0])


def sweep_row(table, scale, value):
    """Index of the row of a DC sweep at VALUE of its sweep column."""
    found = np.nonzero(np.abs(table[scale] - value) < 1e-6)[0]
    if len(found) != 1:
        raise BiasError(f"the sweep has {len(found)} points at {value:g}, 1 needed")
    return int(found[0])


def window_change(voltage, current, window, own):
    """Largest change in percent of CURRENT over a pin voltage WINDOW, against its value at OWN."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    low, high = window
    if len(voltage) < 2 or np.any(np.diff(voltage) <= 0):
        raise BiasError("the pin sweep is not a rising list of voltages")
    if voltage[0] > min(low, own) + 1e-9 or voltage[-1] < max(high, own) - 1e-9:
        raise BiasError(f"the pin sweep covers {voltage[0]:.3f} to {voltage[-1]:.3f} V, "
                        f"not {min(low, own):.3f} to {max(high, own):.3f} V")
    reference = float(np.interp(own, voltage, current))
    inside = voltage[(voltage > low) & (voltage < high)]
    points = np.concatenate(([low], inside, [high]))
    return max(abs(relative(float(value), reference)) for value in np.interp(points, voltage, current))


def window_margin(pin_voltages, windows=WINDOWS):
    """Least distance in volts of any pin voltage to an edge of its window, and the pin; negative outside."""
    return least((min(voltage - windows[pin][0], windows[pin][1] - voltage), pin)
                 for pin, voltage in pin_voltages.items())


def settle_time(time_points, current, band=BAND, hold=0.0):
    """Time from 0 until CURRENT stays within BAND of its value at the end of the run.

    It must have stayed there at least HOLD before the end, else the last value is no
    final value and the run did not settle.
    """
    time_points, current = np.asarray(time_points, dtype=float), np.asarray(current, dtype=float)
    if len(time_points) < 2 or len(time_points) != len(current):
        raise BiasError("a waveform of fewer than two points")
    if not np.all(np.isfinite(current)):
        raise BiasError("a waveform with values that are not finite")
    final = current[-1]
    if not final > 0:
        raise BiasError(f"the current ends at {final:g} A, not above zero")
    deviation = np.abs(current / final - 1)
    outside = np.nonzero(deviation > band)[0]
    if len(outside) == 0:
        moment = float(time_points[0])
    else:
        # interpolate where the deviation falls to the band for the last time
        last = outside[-1]
        first, second = deviation[last], deviation[last + 1]
        moment = float(time_points[last] + (time_points[last + 1] - time_points[last])
                       * (first - band) / (first - second))
    if time_points[-1] - moment < hold:
        raise BiasError(f"not settled: within {band * 100:g} % only {(time_points[-1] - moment) * 1e6:.3g} us "
                        f"before the end of the run, {hold * 1e6:g} us needed")
    return moment


def largest_vce(table, devices):
    """Largest VCE over a run and the device, from the collector and emitter columns of each device."""
    return greatest((float(np.max(column(table, collector) - column(table, emitter))), name)
                    for name, collector, emitter in devices)


def largest_voltage(table, probes):
    return greatest((float(np.max(column(table, probe))), probe) for probe in probes)


def column(table, probe):
    """A column of a table, or zeros for ground."""
    if probe is None:
        return np.zeros_like(table["time"])
    return table[probe.lower()]


def read(path, names):
    """Columns of a wrdata file by lower-case name, the first as 'time'."""
    table = rate.read_table(path, names)
    return {name.lower(): values for name, values in table.items()}


# Decks
class Bench:
    """Decks of one corner on a netlist that holds the bias cell and zi_cmp_ms."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BiasError(f"{path}: no such file")
        cells = subcircuits(self.netlist.read_text(errors="replace"), self.netlist)
        self.bias = cell_of(cells, cmp.bias_cell(), self.netlist)
        self.comparator = cell_of(cells, cmp.main_cell(), self.netlist)
        self.outer = {"IBT": "bias_ibt", "IBK": "bias_ibk", "VCC": "VCC", "VSS": None}
        self.npns = [(name, self.bias_probe(collector), self.bias_probe(emitter))
                     for name, collector, emitter in npn_nets(self.bias)]
        self.comparator_npns = [(name, self.comparator_probe(collector), self.comparator_probe(emitter))
                                for name, collector, emitter in npn_nets(self.comparator)]
        self.gates = [self.comparator_probe(net)
                      for net in vce_deck.gate_nets(cmp.intent(self.comparator.name).devices)]
        if not self.gates:
            raise BiasError(f"{self.comparator.name} has no thin-oxide gate in its intent")

    def bias_probe(self, net):
        """Vector of a net of the bias cell, or None for ground."""
        port = next((port for port in self.bias.ports if port.upper() == net.upper()), None)
        if port is None:
            return f"v(xbias.{net.lower()})"
        outer = self.outer[port.upper()]
        return None if outer is None else f"v({outer})"

    def comparator_probe(self, net):
        port = next((port for port in self.comparator.ports if port.upper() == net.upper()), None)
        if port is None:
            return f"v(xdut.{net.lower()})"
        return None if port.upper() == "VSS" else f"v({port.upper()})"

    def npn_vectors(self, devices=None):
        vectors = []
        for _, collector, emitter in self.npns if devices is None else devices:
            vectors += [probe for probe in (collector, emitter) if probe and probe not in vectors]
        return vectors

    def start(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", ""]

    def bias_line(self, outputs=("bias_ibt", "bias_ibk")):
        nets = {"IBT": outputs[0], "IBK": outputs[1], "VCC": "VCC", "VSS": "0"}
        return "Xbias " + " ".join(nets[port.upper()] for port in self.bias.ports) + f" {self.bias.name}"

    def loaded(self, open_ibt=False):
        """The bias cell feeding the comparator through a 0 V probe on each output."""
        if open_ibt:
            lines = ["* bias cell and comparator, IBT of both left open, a 0 V probe on IBK", self.bias_line()]
            nets = {"IBT": "open_ibt", "VSS": "0"}
        else:
            lines = ["* bias cell and comparator, a 0 V probe in series with each output", self.bias_line(),
                     "Vibt bias_ibt IBT 0"]
            nets = {"VSS": "0"}
        lines.append("Vibk bias_ibk IBK 0")
        lines.append("Xdut " + " ".join(nets.get(port.upper(), port.upper()) for port in self.comparator.ports)
                     + f" {self.comparator.name}")
        levels = {"INP": cmp.LEVELS.input_cm, "INN": cmp.LEVELS.input_cm,
                  "CKP": cmp.LEVELS.clock_high, "CKN": cmp.LEVELS.clock_low}
        lines += ["", "* inputs and clocks at their levels below VCC, CKP high"]
        lines += [f"B{pin.lower()} {pin} 0 V=max(v(VCC)-{offset:g},0)" for pin, offset in levels.items()]
        return lines

    def run(self, deck, name, outputs):
        folder = self.folder / name
        began = time.monotonic()
        cmp.run(deck, folder, outputs=outputs)
        progress(f"  {name}: {time.monotonic() - began:.1f} s")
        return folder

    # operating point
    def supply_deck(self):
        lines = self.start(f"* {self.bias.name} feeding {self.comparator.name}, VCC swept from 0 to "
                           f"{SUPPLY_TOP} % of vcc")
        lines += ["* supplies, VCC following the percentage on node percent",
                  "Vpercent percent 0 0", "Evcc VCC 0 percent 0 {vcc/100}", "Vdd VDD 0 {vdd}", ""]
        lines += self.loaded()
        vectors = ["i(Vibt)", "i(Vibk)", "v(IBT)", "v(IBK)", *self.npn_vectors()]
        lines += ["", ".control", f"dc Vpercent 0 {SUPPLY_TOP} 1",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  "wrdata supply.txt " + " ".join(vectors), ".endc", ".end", ""]
        return "\n".join(lines), vectors

    def supply(self):
        """Currents and pin voltages at -5 %, 0 and +5 % of VCC, and the largest VCE over that range."""
        deck, vectors = self.supply_deck()
        folder = self.run(deck, "supply", ["supply.txt"])
        return supply_points(read(folder / "supply.txt", vectors), self.npns)

    # output current against pin voltage
    def window_deck(self, voltages):
        lines = self.start(f"* {self.bias.name} output currents against pin voltage")
        lines += ["* bias cell alone, each output held at the voltage of the comparator's pin",
                  "Vcc VCC 0 {vcc}", self.bias_line(PINS)]
        lines += [f"Vpin_{pin.lower()} {pin} 0 {voltages[pin]:.6g}" for pin in PINS]
        lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        for pin in PINS:
            low, high = WINDOWS[pin]
            low, high = min(low, voltages[pin]), max(high, voltages[pin])
            first = math.floor(low / WINDOW_STEP) * WINDOW_STEP
            last = math.ceil(high / WINDOW_STEP) * WINDOW_STEP
            lines += [f"dc Vpin_{pin.lower()} {first:.4f} {last + WINDOW_STEP / 2:.4f} {WINDOW_STEP:g}",
                      f"wrdata {pin.lower()}.txt i(Vpin_{pin.lower()})"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def windows(self, voltages):
        """Largest change of each output current over its window, against the current at the pin's own voltage."""
        folder = self.run(self.window_deck(voltages), "window", [f"{pin.lower()}.txt" for pin in PINS])
        changes = {}
        for pin in PINS:
            name = f"i(vpin_{pin.lower()})"
            table = read(folder / f"{pin.lower()}.txt", [name])
            changes[pin] = window_change(table["time"], table[name], WINDOWS[pin], voltages[pin])
        return changes

    # start-up
    def ramp_deck(self, ramp, open_ibt=False):
        what = "IBT of the comparator open" if open_ibt else "both outputs connected"
        lines = self.start(f"* {self.bias.name} start-up, VCC from 0 in {ramp.rise * 1e6:g} us, {what}")
        lines += ["* supplies", f"Vcc VCC 0 PWL(0 0 {seconds(ramp.rise)} {{vcc}})", "Vdd VDD 0 {vdd}", ""]
        lines += self.loaded(open_ibt)
        vectors = ([] if open_ibt else ["i(Vibt)"]) + ["i(Vibk)", *self.npn_vectors()]
        vectors += [probe for probe in self.gates if probe and probe not in vectors]
        vectors += [probe for probe in self.npn_vectors(self.comparator_npns) if probe not in vectors]
        lines += ["",
                  "* Gear integration: with the trapezoidal method ngspice stops on these ramps",
                  "* with a timestep too small in an npn13G2 of the comparator",
                  ".options method=gear",
                  "", ".control",
                  f"tran {seconds(ramp.step / 4)} {seconds(ramp.stop)} 0 {seconds(ramp.step)}",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  "wrdata ramp.txt " + " ".join(vectors), ".endc", ".end", ""]
        return "\n".join(lines), vectors

    def ramp(self, ramp, open_ibt=False):
        deck, vectors = self.ramp_deck(ramp, open_ibt)
        name = f"ramp_{ramp.name}" + ("_open" if open_ibt else "")
        folder = self.run(deck, name, ["ramp.txt"])
        table = read(folder / "ramp.txt", vectors)
        if table["time"][-1] < ramp.stop * (1 - 1e-6):
            raise BiasError(f"{folder}: the run ends at {table['time'][-1]:g} s, before {ramp.stop:g} s")
        return table


class Point(NamedTuple):
    currents: dict
    voltages: dict


def supply_points(table, npns):
    """Points of the supply sweep at -5 %, 0 and +5 % by percent, and the largest VCE between them."""
    points = {}
    for percent in (100 - SUPPLY_CHANGE, 100, 100 + SUPPLY_CHANGE):
        row = sweep_row(table, "time", percent)
        points[percent] = Point({pin: float(table[CURRENTS[pin]][row]) for pin in PINS},
                                {pin: float(table[f"v({pin.lower()})"][row]) for pin in PINS})
    rows = table["time"] >= 100 - SUPPLY_CHANGE - 1e-6
    vce = largest_vce({name: values[rows] for name, values in table.items()}, npns)
    return points, vce


class Startup(NamedTuple):
    settle: float
    ends: dict
    gate: tuple
    vce: tuple
    comparator_vce: tuple


def measure_ramp(table, ramp, gates, npns, comparator_npns):
    """Settling time of both currents, their end values, the highest gate, and the largest VCE in
    the bias cell and in the comparator over one run."""
    settle = greatest((settle_time(table["time"], table[CURRENTS[pin]], BAND, ramp.hold), pin) for pin in PINS)
    ends = {pin: float(table[CURRENTS[pin]][-1]) for pin in PINS}
    return Startup(settle[0], ends, largest_voltage(table, gates), largest_vce(table, npns),
                   largest_vce(table, comparator_npns))


def start_error(reference, runs):
    """Largest distance in percent of an end value from the operating point, with its run and pin."""
    return greatest((abs(relative(run.ends[pin], reference[pin])), f"{name} {pin}")
                    for name, run in runs.items() for pin in PINS)


# Hand calculation
def resistor_segments(cdl, name=RESISTOR):
    """Drawn width and length in metres of each rppd segment of the resistor NAME in a CDL text.

    zi::rppd names a single piece X<NAME> and the segments of a string X<NAME>_1, X<NAME>_2 and on.
    """
    pattern = re.compile(rf"X{re.escape(name)}(_\d+)?", re.IGNORECASE)
    segments = []
    for _, line in wiring.logical_lines(cdl):
        words = line.split()
        if not pattern.fullmatch(words[0]):
            continue
        model, _ = model_of(words)
        if model.lower() != "rppd":
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width, length = wiring.number(values["w"]), wiring.number(values["l"])
            count, bends = wiring.number(values.get("m", "1")), wiring.number(values.get("b", "0"))
        except (KeyError, ValueError) as error:
            raise BiasError(f"rppd {words[0]}: unreadable w or l ({error})")
        if count != 1 or bends != 0:
            raise BiasError(f"rppd {words[0]}: m = {count:g} and b = {bends:g}, only m = 1 and b = 0 are handled")
        segments.append((width, length))
    if not segments:
        raise BiasError(f"no rppd named {name} in the CDL text")
    return segments


def head_resistance():
    """Head resistance of an rppd as tcl/zi/devices.tcl models it, in ohm metre of width."""
    text = cmp.generator("puts $zi::rppd_head\n", "rppd head resistance").strip()
    try:
        return float(text)
    except ValueError:
        raise BiasError(f"zi::rppd_head is {text!r}, not a number")


def string_resistance(segments, sheet, head):
    return sum(sheet * length / (width + WIDTH_OFFSET) + head / width for width, length in segments)


def saturation_ratio(corner_file, section, temp, nx):
    """IS of npn13G2 at NX over IS at Nx = 1, both at TEMP from the kit's model card."""
    card = hand.read_model(Path(corner_file).parent / hand.MODEL_FILE)
    factors = hand.read_corner(corner_file, section)
    currents = [hand.device_at(hand.model_values(card, factors, temp, count), temp).values["is"]
                for count in (nx, 1)]
    if not all(value > 0 for value in currents):
        raise BiasError(f"IS of {DEVICE} is not above zero: {currents}")
    return currents[0] / currents[1]


def hand_current(facts, found, head):
    """VT ln(IS(Nx)/IS(1)) / R at the header's temperature and corner libraries."""
    for name in ("cornerhbt.lib", "cornerres.lib"):
        if name not in facts.libraries:
            raise BiasError(f"the header loads no {name}")
    hbt_file, hbt_section = facts.libraries["cornerhbt.lib"]
    res_file, res_section = facts.libraries["cornerres.lib"]
    nx = found.values.get("nx")
    if not isinstance(nx, float) or nx <= 1:
        raise BiasError(f"intent of {found.cell} has nx {nx!r}")
    ratio = saturation_ratio(hbt_file, hbt_section, facts.temp, nx)
    sheet = hand.read_corner(res_file, res_section).get("rsh_rppd")
    if sheet is None:
        raise BiasError(f"{res_file} section {res_section} sets no rsh_rppd")
    segments = resistor_segments(found.cdl)
    ohms = string_resistance(segments, sheet, head)
    vt = hand.thermal_voltage(facts.temp)
    progress(f"  VT {vt * 1e3:.3f} mV at {facts.temp:g} C, IS ratio {ratio:.4g} at Nx = {nx:g} "
             f"({hbt_section}), R {ohms:.1f} ohm from {len(segments)} segments at {sheet:g} ohm/sq ({res_section})")
    return vt * math.log(ratio) / ohms


# Commands
def command_currents(bench):
    progress(f"currents: {bench.bias.name} feeding {bench.comparator.name}")
    points, (vce, device) = bench.supply()
    nominal = points[100]
    intended = cmp.intent(bench.comparator.name).currents
    figures = []
    for pin in PINS:
        figures += [(pin.lower(), nominal.currents[pin] * 1e6, 3),
                    (f"{pin.lower()}_error", relative(nominal.currents[pin], intended[pin]), 2)]
    for pin in PINS:
        change = supply_change(points[100 - SUPPLY_CHANGE].currents[pin], nominal.currents[pin],
                               points[100 + SUPPLY_CHANGE].currents[pin])
        figures.append((f"{pin.lower()}_vcc_change", change, 2))
    figures += [(f"{pin.lower()}_pin_v", nominal.voltages[pin], 3) for pin in PINS]

    # output current over each window of pin voltage
    changes = bench.windows(nominal.voltages)
    for pin in PINS:
        low, high = WINDOWS[pin]
        progress(f"  {pin} window {low:g} to {high:g} V")
        figures.append((f"{pin.lower()}_window_change", changes[pin], 2))
    margin, pin = window_margin(nominal.voltages)
    progress(f"  least window margin at {pin}")
    figures.append(("window_margin", margin, 3))

    # zi_cmp_bias holds thick-oxide MOS devices only (sg13_hv_nmos and sg13_hv_pmos), so no
    # thin-oxide gate limit applies inside it. The count below holds that on the netlist.
    progress(f"  largest VCE in {device}")
    figures += [("vce_max", vce, 3), ("thin_oxide_devices", thin_oxide_count(bench.bias), 0)]
    return figures


def command_startup(bench):
    progress(f"startup: VCC ramps of {bench.bias.name} feeding {bench.comparator.name}")
    points, _ = bench.supply()
    reference = points[100].currents
    runs = {}
    for ramp in RAMPS:
        runs[ramp.name] = measure_ramp(bench.ramp(ramp), ramp, bench.gates, bench.npns, bench.comparator_npns)
        progress(f"  {ramp.name}: settled after {runs[ramp.name].settle * 1e6:.4g} us, "
                 f"highest gate {runs[ramp.name].gate[0]:.3f} V at {runs[ramp.name].gate[1]}, "
                 f"largest VCE of {bench.comparator.name} {runs[ramp.name].comparator_vce[0]:.3f} V "
                 f"in {runs[ramp.name].comparator_vce[1]}")

    # the fast ramp with IBT of the comparator left open
    fast = next(ramp for ramp in RAMPS if ramp.name == "fast")
    open_gate, open_net = largest_voltage(bench.ramp(fast, open_ibt=True), bench.gates)
    progress(f"  IBT open: highest thin-oxide gate at {open_net}")

    # worst of both ramps
    error, where = start_error(reference, runs)
    gate, net = greatest(run.gate for run in runs.values())
    vce, device = greatest(run.vce for run in runs.values())
    comparator_vce, comparator_device = greatest(run.comparator_vce for run in runs.values())
    progress(f"  largest start error in {where}, highest gate at {net}, largest VCE in {device}, "
             f"largest VCE of {bench.comparator.name} in {comparator_device}")
    return [("settle_fast_us", runs["fast"].settle * 1e6, 3), ("settle_slow_ms", runs["slow"].settle * 1e3, 4),
            ("start_error", error, 4), ("gate_max", gate, 3), ("gate_open", open_gate, 3), ("vce_max", vce, 3),
            ("cmp_vce_max", comparator_vce, 3), ("cmp_vce_fast", runs["fast"].comparator_vce[0], 3),
            ("cmp_vce_slow", runs["slow"].comparator_vce[0], 3)]


def command_hand(bench):
    progress(f"hand: reference current of {bench.bias.name}")
    found = cmp.intent(bench.bias.name)
    estimate = hand_current(header_facts(bench.header), found, head_resistance())
    points, _ = bench.supply()

    # IBK is whole mirror units of the core current
    unit = found.values.get("unit")
    if not isinstance(unit, float) or not unit > 0:
        raise BiasError(f"intent of {found.cell} has unit {unit!r}")
    units = round(found.currents["IBK"] / unit)
    simulated = points[100].currents["IBK"] / units
    return [("hand_current", estimate * 1e6, 3), ("sim_current", simulated * 1e6, 3),
            ("hand_ratio", simulated / estimate, 4)]


def show(figures):
    """Print the figures once every one of them is a finite number."""
    for name, value, _ in figures:
        if not math.isfinite(value):
            raise BiasError(f"{name} is {value}, not a number")
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}", flush=True)


def command_schematic(arguments):
    if not arguments.out:
        raise BiasError("schematic needs --out")
    path = Path(arguments.out)
    path.write_text(schematic_text())
    progress(f"{path}: schematic netlist of {cmp.bias_cell()} and {cmp.main_cell()}")
    return 0


COMMANDS = {"currents": command_currents, "startup": command_startup, "hand": command_hand}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias cell benches on the netlist that sign-off supplies")
    parser.add_argument("command", choices=(*COMMANDS, "schematic"))
    parser.add_argument("--header", help="in place of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="in place of $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="in place of $SIGNOFF_DIR")
    parser.add_argument("--corner", help="in place of $SIGNOFF_CORNER; a corner that sign-off does not run, "
                                         "such as ff, gets its own header from bench/config.py")
    parser.add_argument("--out", help="file that schematic writes")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "schematic":
            return command_schematic(arguments)
        folder = Path(cmp.setting(arguments.dir, "SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        header, corner = header_for(arguments, folder)
        progress(f"corner {corner}, header {header}")
        bench = Bench(header, cmp.setting(arguments.netlist, "SIGNOFF_NETLIST"), folder)
        show(COMMANDS[arguments.command](bench))
        return 0
    except (BiasError, rate.OutputError, cmp.BenchError, hand.ModelError, wiring.WiringError,
            config.ConfigError, OSError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
