#!/usr/bin/env python3
# Hand calculations of t_charge and t_rec

import argparse
import ast
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import char_deck  # noqa: E402
import cmp  # noqa: E402
import rate  # noqa: E402
import study  # noqa: E402
import wiring  # noqa: E402
from cmp import level, log, pwl, seconds  # noqa: E402

MODELS = Path(cmp.PDK_ROOT) / cmp.PDK / "libs.tech/ngspice/models"
MODEL_FILE = "sg13g2_hbt_mod.lib"
CORNER_FILE = "cornerHBT.lib"
DEVICE = "npn13G2"
NX = 1

RUNS = cmp.ROOT / "build" / "hand"
EXTRACTED = cmp.ROOT / "build" / "extracted"
JOBS = 3
CORNERS = ("tt", "ss")
VARIANTS = ("0", "50", "100", "ref")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Model parameters that the hand calculation reads
WANTED = ("is", "nf", "ikf", "cje", "pe", "me", "aje", "fc", "cbeo", "tf", "re", "rbi", "rbx",
          "cjc", "cjep", "pc", "mc", "cbco", "cjcp", "ps", "ms",
          "tnom", "xis", "ea", "eaie", "eaic", "eais", "xre", "xrb")

# Long phases (track +10 mV, latch, track -10 mV for 3 ns, latch)
FIRST_TRACK = 0.3e-9
LONG_LATCH = 0.5e-9
LONG_TRACK = 3e-9
EDGE = char_deck.EDGE

# Steady clock periods of each corner, and the periods of a run that are measured. The
# master does not decide at 40 ps at ss (its shortest period on the extracted netlist is
# 48 ps), so ss runs at 56 ps instead.
PERIODS = {"tt": (140e-12, 40e-12), "ss": (140e-12, 56e-12)}
MEASURED = range(3, 7)

# VBE is settled once it stays within this band of its value at the end of the latch phase,
# and it must stay there at least HOLD before that end
BAND = 50e-3
HOLD = 5e-12

# Agreement asked of the corrected estimate
FACTOR = 1.5
TABLE_PARAMETERS = ("cje", "pe", "me", "fc", "cbeo", "tf", "re", "is", "nf", "ikf", "rbi", "cjc", "cjep", "cbco",
                    "cjcp")


class ModelError(RuntimeError):
    pass


class MeasureError(RuntimeError):
    pass


# Model card
class Card(NamedTuple):
    path: Path
    device: str
    params: dict
    model: str
    values: dict
    instance: str


ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w.])")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def assignments(text, where):
    """Name = value pairs of a .param or .model line, by lower-case name; anything else fails."""
    found = {}
    position = 0
    text = text.strip()
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise ModelError(f"{where}: unparsed text {text[position:position + 40]!r}")
        found[match.group(1).lower()] = match.group(2).strip("'{}").strip()
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return found


def spice_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        return wiring.logical_lines(path.read_text(errors="replace"))
    except wiring.WiringError as error:
        raise ModelError(f"{path}: {error}")


def read_model(path, device=DEVICE):
    """Subcircuit parameters and .model card of DEVICE, as expression text."""
    params, values = {}, {}
    model = instance = None
    inside = found = False
    for number, line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == device.lower()
            found = found or inside
            continue
        if not inside:
            continue
        where = f"{path}:{number}"
        if keyword == ".ends":
            break
        if keyword == ".param":
            params.update(assignments(line[len(words[0]):], where))
        elif keyword == ".model":
            if len(words) < 3:
                raise ModelError(f"{where}: .model line without a name and type")
            if model is not None:
                raise ModelError(f"{where}: a second .model in {device}")
            model = words[1]
            values = assignments(line.split(None, 3)[3] if len(words) > 3 else "", where)
        elif keyword.startswith("q"):
            instance = words[0]
    if not found:
        raise ModelError(f"{path}: no subcircuit {device}")
    if model is None or not values:
        raise ModelError(f"{path}: {device} has no .model card")
    if instance is None:
        raise ModelError(f"{path}: {device} has no transistor")
    return Card(Path(path), device, params, model, values, instance)


def read_corner(path, section):
    """Parameters of one .LIB section of the corner file, by lower-case name."""
    found = {}
    inside = seen = False
    for number, line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            seen = seen or inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            for name, text in assignments(line[len(words[0]):], f"{path}:{number}").items():
                found[name] = evaluate(text, {}, f"{path}:{number} {name}")
    if not seen:
        raise ModelError(f"{path}: no section {section}")
    if not found:
        raise ModelError(f"{path}: section {section} sets no parameter")
    return found


def expression(text, where):
    source = SUFFIXED.sub(lambda match: f"({match.group(1)}*{wiring.SUFFIX[match.group(2)]!r})",
                          text.lower()).replace("^", "**")
    try:
        return ast.parse(source, mode="eval").body
    except SyntaxError:
        raise ModelError(f"{where}: unreadable expression {text!r}")


def names_in(text, where):
    return sorted({node.id for node in ast.walk(expression(text, where)) if isinstance(node, ast.Name)})


def evaluate(text, names, where):
    """Value of a parameter expression with NAMES; an unknown name or a non-real result fails."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ModelError(f"{where}: unknown name {node.id} in {text!r}")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ModelError(f"{where}: unsupported expression {text!r}")

    try:
        value = walk(expression(text, where))
    except (ZeroDivisionError, OverflowError):
        raise ModelError(f"{where}: {text!r} has no value")
    if not isinstance(value, float) or not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not a real number")
    return value


class Source(NamedTuple):
    value: float
    text: str
    factors: dict


def model_values(card, factors, temp, nx=NX, wanted=WANTED):
    """Wanted parameters of CARD at Nx, corner FACTORS and temperature TEMP (degrees C), with their sources."""
    if "nx" not in card.params:
        raise ModelError(f"{card.path}: {card.device} has no Nx parameter")
    names = dict(factors, temper=float(temp))
    for name, text in card.params.items():
        names[name] = float(nx) if name == "nx" else evaluate(text, names, f"{card.path}: {card.device} {name}")
    found = {}
    for name in wanted:
        if name not in card.values:
            raise ModelError(f"{card.path}: {card.model} has no parameter {name}")
        where = f"{card.path}: {card.model} {name}"
        text = card.values[name]
        used = {key: factors[key] for key in names_in(text, where) if key in factors}
        found[name] = Source(evaluate(text, names, where), text, used)
    return found


# Device at temperature
def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def potential(built_in, energy, ratio, vt):
    """Junction potential at temperature ratio RATIO, as VBIC scales PE, PC and PS."""
    psiio = 2 * (vt / ratio) * math.log(math.exp(0.5 * built_in * ratio / vt) - 1)
    psiin = psiio * ratio - 3 * vt * math.log(ratio) - energy * (ratio - 1)
    return psiin + 2 * vt * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-psiin / vt))))


class Device(NamedTuple):
    temp: float
    vt: float
    values: dict

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name)


def device_at(values, temp):
    """Parameters of one npn13G2 at TEMP, scaled from TNOM as VBIC does; self-heating is left out."""
    value = {name: source.value for name, source in values.items()}
    if value["aje"] > 0 or value["fc"] >= 1:
        raise ModelError(f"AJE {value['aje']:g} and FC {value['fc']:g}: only the linear depletion form "
                         "(AJE <= 0, FC < 1) is implemented")
    vt = thermal_voltage(temp)
    ratio = (temp + KELVIN) / (value["tnom"] + KELVIN)
    scaled = dict(value)
    saturation = ratio ** value["xis"] * math.exp(-value["ea"] * (1 - ratio) / vt)
    scaled["is"] = value["is"] * saturation ** (1 / value["nf"])
    for junction, capacitances, energy, grading in (("pe", ("cje",), "eaie", "me"),
                                                    ("pc", ("cjc", "cjep"), "eaic", "mc"),
                                                    ("ps", ("cjcp",), "eais", "ms")):
        scaled[junction] = potential(value[junction], value[energy], ratio, vt)
        for name in capacitances:
            scaled[name] = value[name] * (value[junction] / scaled[junction]) ** value[grading]
    scaled["re"] = value["re"] * ratio ** value["xre"]
    scaled["rbi"] = value["rbi"] * ratio ** value["xrb"]
    return Device(temp, vt, scaled)


def depletion(voltage, zero_bias, built_in, grading, fc):
    """Junction capacitance at forward VOLTAGE, continued linearly above FC times the built-in potential."""
    if voltage < fc * built_in:
        return zero_bias * (1 - voltage / built_in) ** -grading
    return zero_bias * (1 - fc) ** (-1 - grading) * (1 - fc * (1 + grading) + grading * voltage / built_in)


class Bias(NamedTuple):
    vbe: float
    gm: float


def bias_at(device, current):
    """Internal VBE and gm at collector CURRENT, with the high-injection roll-off of IKF."""
    if current <= 0:
        return Bias(-math.inf, 0.0)
    ratio = current / device.ikf
    forward = current * (1 + ratio)
    vbe = device.nf * device.vt * math.log(forward / device.values["is"] + 1)
    gm = current * (1 + ratio) / ((1 + 2 * ratio) * device.nf * device.vt)
    return Bias(vbe, gm)


def base_emitter(device, voltage, current):
    """Cbe at internal VBE VOLTAGE and collector CURRENT: depletion, overlap and TF gm."""
    junction = depletion(voltage, device.cje, device.pe, device.me, device.fc)
    return junction + device.cbeo + device.tf * bias_at(device, current).gm


def base_collector(device, vbc=0.0):
    return (depletion(vbc, device.cjc, device.pc, device.mc, device.fc)
            + depletion(vbc, device.cjep, device.pc, device.mc, device.fc) + device.cbco)


def collector_substrate(device, vcs):
    return depletion(-vcs, device.cjcp, device.ps, device.ms, device.fc)


# Equations of the reference
def equation_1(device, ibias):
    return device.vt * math.log(ibias / device.values["is"])


def equation_5(capacitance, step, ibias):
    return capacitance * step / (ibias / 2)


def equation_4(rl, cl, input_, vt):
    return rl * cl * math.log(1 + 1 / math.tanh(input_ / (2 * vt)))


def charge_time(capacitance, step, current):
    return capacitance * step / current


# Measurement
def crossings(time, values, rising, start=-math.inf):
    """Times after START where VALUES crosses zero upward (RISING) or downward, by linear interpolation."""
    time, values = np.asarray(time), np.asarray(values)
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    found = []
    for i in index:
        moment = time[i] + (time[i + 1] - time[i]) * (0 - before[i]) / (after[i] - before[i])
        if moment > start:
            found.append(float(moment))
    return found


def settling(time, signal, start, end, band=BAND, hold=HOLD):
    """Time from START until SIGNAL stays within BAND of its value at END, and that final value.

    The signal must then stay in the band for at least HOLD before END, else the
    value at END is no final value.
    """
    time, signal = np.asarray(time), np.asarray(signal)
    if not start < end:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s is empty")
    if time[0] > start or time[-1] < end:
        raise MeasureError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not the window "
                           f"{start:.4g} s to {end:.4g} s")
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    values = np.interp(moments, time, signal)
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0, float(final)
    last = outside[-1]

    # interpolate where the signal enters the band for the last time
    first, second = values[last], values[last + 1]
    edge = final + band if first > final else final - band
    moment = moments[last] + (moments[last + 1] - moments[last]) * (edge - first) / (second - first)
    if end - moment < hold:
        raise MeasureError(f"not settled: in the band only {(end - moment) * 1e12:.2f} ps before the end of "
                           f"the window, {hold * 1e12:g} ps needed")
    return float(moment - start), float(final)


def greatest(entries):
    """The (value, label) pair with the largest value; ties keep the first."""
    entries = list(entries)
    if not entries:
        raise MeasureError("no values to choose from")
    best = entries[0]
    for entry in entries[1:]:
        if entry[0] > best[0]:
            best = entry
    return best


# Cell and netlist
class Setup(NamedTuple):
    variant: str
    found: cmp.Intent
    i1: float
    netlist: Path
    positive: str
    negative: str
    emitter: str
    tail: str
    sinks: tuple


def variant_of(name):
    """Cell and I1 of a variant of the intent's sweep: I1 in uA on the main cell, or ref."""
    cell, i1 = study.variant(name)
    if name == "ref":
        return cell, i1
    labels = {label.removeprefix("i"): current for label, current, _ in cmp.intent(cell).sweep()}
    if name not in labels:
        raise cmp.BenchError(f"variant {name} is not an I1 of the sweep ({', '.join(labels)})")
    return cell, i1


def latch_nets(found, stage="m"):
    """Positive and negative output and emitter node of a stage's latch pair, from the intent."""
    latch = [device for device in found.devices if device["group"] == "latch" and device["stage"] == stage]
    if len(latch) != 2:
        raise cmp.BenchError(f"{found.cell} has {len(latch)} latch devices in stage {stage}, 2 expected")
    emitters = {device["nets"]["e"] for device in latch}
    bases = sorted(device["nets"]["b"] for device in latch)
    if len(emitters) != 1 or not (bases[0].startswith("on") and bases[1].startswith("op")):
        raise cmp.BenchError(f"{found.cell}: latch pair of stage {stage} is not a cross-coupled op/on pair")
    return bases[1], bases[0], emitters.pop()


def setup_of(name, extracted=EXTRACTED):
    cell, i1 = variant_of(name)
    found = cmp.intent(cell)
    found.ibk(i1)
    netlist = Path(extracted) / f"{cell}.spice"
    if not netlist.is_file():
        raise cmp.BenchError(f"{netlist}: no extracted netlist of {cell}")
    text = netlist.read_text()
    if cmp.cell_name(text) != (cell, found.ports):
        raise cmp.BenchError(f"{netlist}: subcircuit {cmp.cell_name(text)} instead of {cell} {found.ports}")
    differences = wiring.size_differences(found.cdl, text)
    if differences:
        raise cmp.BenchError(f"{netlist}: devices differ from {found.call} ({'; '.join(differences[:3])})")
    positive, negative, emitter = latch_nets(found)
    tails = [device["name"] for device in found.devices if device["group"] == "tail" and device["stage"] == "m"]
    sinks = tuple(device["name"] for device in found.devices
                  if device["type"] == DEVICE and device["nets"].get("c") == emitter)
    if len(tails) != 1 or not sinks:
        raise cmp.BenchError(f"{found.cell}: no single master tail or no device sinking {emitter}")
    for device in (*tails, *sinks):
        if not re.search(rf"^X{re.escape(device)}\s", text, re.MULTILINE | re.IGNORECASE):
            raise cmp.BenchError(f"{netlist}: no instance X{device}")
    return Setup(name, found, i1, netlist, positive, negative, emitter, tails[0], sinks)


def node(net):
    return f"v({net})" if net == net.upper() else f"v(xdut.{net.lower()})"


def current_vector(device, card):
    return f"@q.xdut.x{device.lower()}.{card.instance.lower()}[ic]"


def vectors(setup, card):
    return (["v(ckp)", "v(ckn)", *(node(net) for net in (setup.positive, setup.negative, setup.emitter))]
            + [current_vector(device, card) for device in (setup.tail, *setup.sinks)])


# Decks
class Schedule(NamedTuple):
    kind: str
    period: float
    stop: float
    falls: tuple
    rises: tuple


def deck_start(setup, corner, what):
    title, _ = cmp.header(f"* {setup.found.cell} {what}, I1={setup.i1 * 1e6:g}u {corner}", corner)
    return [title, f".include {setup.netlist}", *cmp.supplies(setup.found, setup.i1),
            cmp.dut_line(setup.found.cell, setup.found.ports),
            f"CQP QP 0 {cmp.OUTPUT_LOAD:.3g}", f"CQN QN 0 {cmp.OUTPUT_LOAD:.3g}"]


def deck_end(setup, card, step, stop):
    probes = vectors(setup, card)
    return [".control", "set num_threads=1", "save " + " ".join(probes),
            f"tran {seconds(step / 4)} {seconds(stop)} 0 {seconds(step)}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "wrdata out.txt " + " ".join(probes), ".endc", ".end", ""]


def long_deck(setup, corner, card):
    """Track +10 mV, latch, track -10 mV for LONG_TRACK, latch again."""
    falls = (FIRST_TRACK, FIRST_TRACK + EDGE + LONG_LATCH + EDGE + LONG_TRACK)
    rises = (FIRST_TRACK + EDGE + LONG_LATCH,)
    stop = falls[1] + EDGE + LONG_LATCH
    high, low = level(cmp.LEVELS.clock_high), level(cmp.LEVELS.clock_low)
    clock = [(0, high), (falls[0], high), (falls[0] + EDGE, low), (rises[0], low), (rises[0] + EDGE, high),
             (falls[1], high), (falls[1] + EDGE, low)]
    inverse = [(time, low if value == high else high) for time, value in clock]
    half = rate.INPUT / 2
    common = cmp.LEVELS.input_cm
    inputs = {pin: [(0, level(common - sign * half)), (rises[0], level(common - sign * half)),
                    (rises[0] + EDGE, level(common + sign * half))] for pin, sign in (("INP", 1), ("INN", -1))}
    lines = deck_start(setup, corner, "t_charge and t_rec after long phases")
    lines += [f"Vckp CKP 0 {pwl(clock)}", f"Vckn CKN 0 {pwl(inverse)}",
              f"Vinp INP 0 {pwl(inputs['INP'])}", f"Vinn INN 0 {pwl(inputs['INN'])}"]
    lines += deck_end(setup, card, 0.25e-12, stop)
    return "\n".join(lines), Schedule("long", 0.0, stop, falls, rises)


def clocked_deck(setup, corner, card, period):
    """Alternating 10 mV at PERIOD, master outputs balanced at t = 0."""
    stop = (MEASURED[-1] + 1) * period
    falls = tuple(index * period + period / 2 for index in MEASURED)
    rises = tuple(index * period for index in MEASURED)
    lines = deck_start(setup, corner, f"t_charge and t_rec at {period * 1e12:g} ps")
    lines += [*cmp.clock_pulse(period), *cmp.alternating_input(period),
              f".ic {node(setup.positive)}={level(char_deck.BALANCED)} "
              f"{node(setup.negative)}={level(char_deck.BALANCED)}"]
    lines += deck_end(setup, card, min(0.25e-12, period / 400), stop)
    return "\n".join(lines), Schedule("clocked", period, stop, falls, rises)


# Measures of one run
def measure(table, schedule, setup, card):
    """t_charge at every measured falling edge and t_rec at every measured rising edge."""
    time = table["time"]
    clock = table["v(ckp)"] - table["v(ckn)"]
    positive, negative, emitter = (table[node(net)] for net in (setup.positive, setup.negative, setup.emitter))
    vbe = np.maximum(positive - emitter, negative - emitter)
    difference = positive - negative
    tail = table[current_vector(setup.tail, card)]
    sink = sum(table[current_vector(device, card)] for device in setup.sinks)
    if schedule.kind == "long":
        charges = [(schedule.falls[1], schedule.stop)]
        recoveries = [(schedule.rises[0], schedule.falls[1])]
    else:
        charges = [(fall, fall + schedule.period / 2) for fall in schedule.falls]
        recoveries = [(rise, rise + schedule.period / 2) for rise in schedule.rises]

    # read each edge at the start of its clock transition
    def at(values, moment):
        return float(np.interp(moment, time, values))

    edges = []
    for begin, end in charges:
        found = crossings(time, clock, rising=False, start=begin)
        if not found or found[0] > begin + EDGE:
            raise MeasureError(f"no falling CKP crossing within {begin:.4g} s to {begin + EDGE:.4g} s")
        duration, final = settling(time, vbe, found[0], end)
        edges.append({"crossing": found[0], "t_charge": duration, "vbe_initial": at(vbe, begin),
                      "vbe_final": final, "current": at(tail, begin) + at(sink, begin),
                      "tail": at(tail, begin), "keep": at(sink, begin),
                      "emitter_initial": at(emitter, begin), "emitter_final": at(emitter, end),
                      "output_final": at(np.maximum(positive, negative), end)})
    recovered = []
    for begin, end in recoveries:
        found = crossings(time, clock, rising=True, start=begin)
        if not found or found[0] > begin + EDGE:
            raise MeasureError(f"no rising CKP crossing within {begin:.4g} s to {begin + EDGE:.4g} s")
        before = at(difference, begin)
        if abs(before) < rate.MINIMUM:
            raise MeasureError(f"master output {before * 1e3:.0f} mV at {begin:.4g} s, no decision to recover from")
        zero = crossings(time, difference, rising=before < 0, start=found[0])
        if not zero or zero[0] > end:
            raise MeasureError(f"op - on does not cross zero between {found[0]:.4g} s and {end:.4g} s")

        # take the decay time constant from the 75 % and 25 % points towards the track level
        track = at(difference, end)
        span = at(difference, found[0]) - track
        points = [crossings(time, difference - (track + share * span), rising=span < 0, start=found[0])
                  for share in (0.75, 0.25)]
        if not all(points) or points[1][0] > end:
            raise MeasureError(f"op - on does not settle towards its track level before {end:.4g} s")
        recovered.append({"crossing": found[0], "t_rec": zero[0] - found[0], "swing": abs(before),
                          "current": at(sink, begin), "keep_track": at(sink, zero[0]), "track": track,
                          "start": span + track, "tau": (points[1][0] - points[0][0]) / math.log(3)})
    return {"charge": edges, "recovery": recovered}


def load(folder, names):
    """Columns of a run's out.txt; a missing, short or garbled file fails."""
    return rate.read_table(Path(folder) / "out.txt", names)


def reusable(folder, deck):
    """Whether FOLDER holds a clean finished run of exactly DECK."""
    paths = [folder / name for name in ("deck.sp", "ngspice.log", "out.txt")]
    if not all(path.is_file() for path in paths):
        return False
    if paths[0].read_text() != cmp.single_thread(deck):
        return False
    return not cmp.FAILURE.search(paths[1].read_text(errors="replace"))


def run_one(setup, corner, card, kind, period, root, reuse=False):
    if kind == "long":
        deck, schedule = long_deck(setup, corner, card)
        folder = root / f"{corner}_{setup.variant}_long"
    else:
        deck, schedule = clocked_deck(setup, corner, card, period)
        folder = root / f"{corner}_{setup.variant}_{period * 1e12:g}ps"
    if not (reuse and reusable(folder, deck)):
        cmp.run(deck, folder, outputs=["out.txt"])
    table = load(folder, vectors(setup, card))
    result = measure(table, schedule, setup, card)
    result.update(kind=kind, period=period, corner=corner, variant=setup.variant, folder=str(folder))
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    worst = greatest((edge["t_charge"], "") for edge in result["charge"])[0]
    slowest = greatest((entry["t_rec"], "") for entry in result["recovery"])[0]
    log(f"  {corner} {setup.variant:>4} {folder.name}: t_charge {worst * 1e12:.2f} ps, t_rec {slowest * 1e12:.2f} ps")
    return result


# Hand values of one corner and variant
def wiring_on(netlist, net, partner=None):
    """Summed capacitance on NET, counting its coupling to PARTNER once more for a differential swing."""
    capacitors, _ = wiring.read_extracted(netlist)
    total = wiring.per_net(capacitors).get(net.lower())
    if total is None:
        raise cmp.BenchError(f"{netlist}: no capacitor on {net}")
    if partner:
        total += sum(farad for first, second, farad in capacitors if {first, second} == {net.lower(), partner.lower()})
    return total


def node_devices(found, net):
    return [device for device in found.devices if device["type"] == DEVICE
            and net in (device["nets"]["c"], device["nets"]["b"], device["nets"]["e"])]


def emitter_capacitance(setup, device, latch_current, level_emitter):
    """Capacitance on the latch emitter node at the latch operating point, by part."""
    parts = {}
    for entry in node_devices(setup.found, setup.emitter):
        nets = entry["nets"]
        if nets["e"] == setup.emitter:
            bias = bias_at(device, latch_current)
            parts[f"{entry['name']} Cbe"] = base_emitter(device, bias.vbe, latch_current)
        elif nets["c"] == setup.emitter:
            parts[f"{entry['name']} Cbc+Ccs"] = base_collector(device) + collector_substrate(device, level_emitter)
        else:
            raise cmp.BenchError(f"{entry['name']} has its base on {setup.emitter}")
    parts["wiring"] = wiring_on(setup.netlist, setup.emitter)
    return parts


def output_capacitance(setup, device, track_vbe, track_current, level_output):
    """Capacitance on the positive master output during track, for a differential swing."""
    parts = {}
    positive, negative = setup.positive, setup.negative
    for entry in node_devices(setup.found, positive):
        nets = entry["nets"]
        miller = 2 if negative in (nets["b"], nets["c"]) else 1
        if nets["c"] == positive:
            parts[f"{entry['name']} Cbc+Ccs"] = (miller * base_collector(device)
                                                 + collector_substrate(device, level_output))
        elif nets["c"] == "VCC":
            parts[f"{entry['name']} Cbc"] = base_collector(device)
        else:
            parts[f"{entry['name']} Cbe+Cbc"] = (base_emitter(device, track_vbe, track_current)
                                                 + miller * base_collector(device))
    parts["wiring"] = wiring_on(setup.netlist, positive, negative)
    return parts


def paper_charge(setup, device):
    """t_charge of the reference's equations: Cbe at the latch point, full Ibias/2 from the intent."""
    ibias = setup.found.values.get("ibias")
    if not isinstance(ibias, float):
        raise cmp.BenchError(f"intent of {setup.found.cell} has no number for ibias")
    cbe = base_emitter(device, bias_at(device, ibias / 2).vbe, ibias / 2)
    if setup.i1 > 0:
        step, form = device.vt * math.log(ibias / setup.i1), "eq. (5)"
    else:
        step, form = equation_1(device, ibias), "eqs. (1), (2)"
    return {"ibias": ibias, "cbe": cbe, "step": step, "form": form, "value": equation_5(cbe, step, ibias)}


def corrected_charge(setup, device, edge):
    """t_charge from the whole node-L capacitance, the VBE left at the end of track and the measured current."""
    parts = emitter_capacitance(setup, device, edge["current"] / 2, edge["emitter_final"])
    capacitance = sum(parts.values())
    step = edge["vbe_final"] - BAND - edge["vbe_initial"]
    return {"parts": parts, "capacitance": capacitance, "step": step, "current": edge["current"],
            "value": charge_time(capacitance, step, edge["current"])}


def load_resistance(run):
    """RL from the latched master swing and the current of the latch pair at the end of a long latch."""
    recovery = run["recovery"][0]
    return recovery["swing"] / recovery["current"]


def recovery_estimate(setup, device, recovery, edge, rl):
    """Eq. (4) with RL from a long latch and CL from the model card and the wiring."""
    keep = max(recovery["keep_track"], 0.0) / 2
    parts = output_capacitance(setup, device, edge["vbe_initial"], keep, edge["output_final"])
    cl = sum(parts.values())
    return {"rl": rl, "parts": parts, "cl": cl, "value": equation_4(rl, cl, rate.INPUT, device.vt),
            "loop_gain": bias_at(device, keep).gm * rl}


def compare(setup, device, run, rl):
    """Hand and simulated values of one run, at its slowest charging and slowest recovery."""
    worst, index = greatest((edge["t_charge"], index) for index, edge in enumerate(run["charge"]))
    edge = run["charge"][index]
    corrected = corrected_charge(setup, device, edge)
    slowest, place = greatest((entry["t_rec"], place) for place, entry in enumerate(run["recovery"]))
    recovery = recovery_estimate(setup, device, run["recovery"][place], run["charge"][place], rl)
    return {"corner": run["corner"], "variant": run["variant"], "kind": run["kind"], "period": run["period"],
            "folder": run["folder"], "edge": edge, "t_charge": worst, "paper": paper_charge(setup, device),
            "corrected": corrected, "charge_ratio": worst / corrected["value"],
            "t_rec": slowest, "measured_recovery": run["recovery"][place], "recovery": recovery,
            "recovery_ratio": slowest / recovery["value"]}


# Model report
def model_report(corner, models=MODELS, nx=NX):
    facts = cmp.corner_of(corner)
    section = f"hbt_{facts.hbt}"
    card = read_model(models / MODEL_FILE)
    factors = read_corner(models / CORNER_FILE, section)
    values = model_values(card, factors, facts.temp, nx)
    return card, section, values, device_at(values, facts.temp)


def command_model(arguments):
    for corner in arguments.corner:
        card, section, values, device = model_report(corner)
        facts = cmp.corner_of(corner)
        log(f"{corner}: {MODEL_FILE} model {card.model} in {card.device}, Nx = {NX}, "
            f"{CORNER_FILE} section {section}, {facts.temp:g} C")
        for name in WANTED:
            source = values[name]
            factors = ", ".join(f"{key} = {value:g}" for key, value in source.factors.items())
            scaled = device.values[name]
            at = f"  at {facts.temp:g} C: {scaled:.4g}" if scaled != source.value else ""
            log(f"  {name:5} {source.value:12.4g}  {source.text}{f'  [{factors}]' if factors else ''}{at}")
    return 0


def check_deck(corner, card, current):
    """One npn13G2 without self-heating, its emitter pulled down by CURRENT, for ngspice's own figures."""
    title, _ = cmp.header(f"* {card.device} Nx={NX} at {current * 1e3:g} mA, {corner}", corner)
    probe = f"@q.x1.{card.instance.lower()}"
    quantities = ("vbe", "vbc", "ic", "gm", "cbe", "cbc")
    return "\n".join([title, "Vc c 0 1", "Vb b 0 0", f"Ie e 0 {current:.6g}",
                      f"X1 c b e 0 {card.device} Nx={NX} selft=0",
                      ".control", "set num_threads=1", "op",
                      *(f"print {probe}[{name}]" for name in quantities), ".endc", ".end", ""]), quantities


def command_check(arguments):
    """Hold the parsed card and its temperature scaling to ngspice's own operating point."""
    current = cmp.intent(cmp.main_cell()).values["ibias"] / 2
    failed = False
    for corner in arguments.corner:
        card, _, _, device = model_report(corner)
        deck, quantities = check_deck(corner, card, current)
        text = cmp.run(deck, Path(arguments.runs) / f"check_{corner}")
        found = {}
        for name in quantities:
            match = re.search(rf"\[{name}\]\s*=\s*(\S+)", text)
            if not match:
                raise MeasureError(f"check at {corner}: ngspice printed no {name}")
            found[name] = float(match.group(1))
        hand_cbe = base_emitter(device, found["vbe"], found["ic"]) - device.cbeo
        hand_gm = bias_at(device, found["ic"]).gm
        hand_cbc = depletion(found["vbc"], device.cjc, device.pc, device.mc, device.fc)
        hand_vbe = bias_at(device, found["ic"]).vbe
        rows = (("Cbe (fF)", hand_cbe * 1e15, found["cbe"] * 1e15), ("gm (mS)", hand_gm * 1e3, found["gm"] * 1e3),
                ("Cbc (fF)", hand_cbc * 1e15, found["cbc"] * 1e15), ("VBE (V)", hand_vbe, found["vbe"]))
        log(f"{corner}: Ic {found['ic'] * 1e3:.3f} mA, internal VBE {found['vbe']:.4f} V")
        for name, mine, theirs in rows:
            log(f"  {name:9} hand {mine:8.4f}  ngspice {theirs:8.4f}  ratio {mine / theirs:.3f}")
        failed = failed or any(abs(mine / theirs - 1) > arguments.tolerance for _, mine, theirs in rows[:3])
    return 1 if failed else 0


# Tables
def ps(value):
    return f"{value * 1e12:.2f}"


def variant_label(variant):
    return "zi_cmp_ref" if variant == "ref" else f"I1 = {variant} uA"


def command_tables(arguments):
    report = json.loads(Path(arguments.results).read_text())
    if not report:
        raise MeasureError(f"{arguments.results}: no results")
    within = lambda ratio: "yes" if 1 / FACTOR <= ratio <= FACTOR else "no"

    # print the model parameters
    reports = {corner: model_report(corner) for corner in arguments.corner}
    rows = []
    for name in TABLE_PARAMETERS:
        source = reports[arguments.corner[0]][2][name]
        cells = [f"{reports[corner][3].values[name]:.4g}" for corner in arguments.corner]
        rows.append([name.upper(), *cells, f"``{source.text}``"])
    print(cmp.list_table(["Parameter", *arguments.corner, "Expression"], rows, [12, 14, 14, 60]))

    # print t_charge against the estimates
    rows = []
    for entry in report:
        edge, corrected = entry["edge"], entry["corrected"]
        rows.append([entry["corner"], variant_label(entry["variant"]), run_label(entry),
                     f"{edge['vbe_initial']:.3f}", f"{edge['vbe_final']:.3f}",
                     f"{corrected['capacitance'] * 1e15:.1f}", f"{corrected['current'] * 1e3:.2f}",
                     ps(entry["paper"]["value"]), ps(corrected["value"]), ps(entry["t_charge"]),
                     f"{entry['charge_ratio']:.2f}", within(entry["charge_ratio"])])
    print(cmp.list_table(["Corner", "Cell", "Run", "VBE start (V)", "VBE final (V)", "C on L (fF)", "I (mA)",
                      "Paper (ps)", "Corrected (ps)", "ngspice (ps)", "Ratio", "Within 1.5"],
                     rows, [6, 12, 12, 8, 8, 8, 7, 8, 8, 8, 7, 7]))

    # print the capacitance on node L of the long runs
    rows = []
    for entry in report:
        if entry["kind"] != "long":
            continue
        parts = entry["corrected"]["parts"]
        latch = sum(value for name, value in parts.items() if name.endswith("Cbe"))
        collectors = sum(value for name, value in parts.items() if name.endswith("Cbc+Ccs"))
        rows.append([entry["corner"], variant_label(entry["variant"]), f"{latch * 1e15:.2f}",
                     f"{collectors * 1e15:.2f}", f"{parts['wiring'] * 1e15:.2f}",
                     f"{entry['corrected']['capacitance'] * 1e15:.2f}", f"{entry['paper']['cbe'] * 1e15:.2f}"])
    print(cmp.list_table(["Corner", "Cell", "Both Cbe", "Collectors on L", "Wiring", "Total", "Cbe of eq. (5)"],
                     rows, [8, 14, 14, 16, 12, 12, 16]))

    # print t_rec against equation (4)
    rows = []
    for entry in report:
        recovery, measured = entry["recovery"], entry["measured_recovery"]
        rows.append([entry["corner"], variant_label(entry["variant"]), run_label(entry), f"{recovery['rl']:.0f}",
                     f"{recovery['cl'] * 1e15:.1f}", ps(recovery["rl"] * recovery["cl"]), ps(measured["tau"]),
                     f"{recovery['loop_gain']:.2f}", f"{measured['track'] * 1e3:.0f}", ps(recovery["value"]),
                     ps(entry["t_rec"]), f"{entry['recovery_ratio']:.2f}", within(entry["recovery_ratio"])])
    print(cmp.list_table(["Corner", "Cell", "Run", "RL (Ω)", "CL (fF)", "RL CL (ps)", "τ ngspice (ps)", "gm7 RL",
                      "Track level (mV)", "Eq. (4) (ps)", "ngspice (ps)", "Ratio", "Within 1.5"],
                     rows, [6, 12, 12, 6, 6, 7, 7, 6, 7, 7, 7, 6, 6]))
    return 0


def periods_of(arguments, corner):
    if arguments.period is not None:
        return arguments.period
    if corner not in PERIODS:
        raise cmp.BenchError(f"no steady clock periods for corner {corner}; give --period")
    return PERIODS[corner]


def command_run(arguments):
    root = Path(arguments.runs)
    setups = {name: setup_of(name, arguments.extracted) for name in arguments.variant}
    devices = {corner: model_report(corner) for corner in arguments.corner}
    card = devices[arguments.corner[0]][0]
    jobs = [(setups[name], corner, kind, period) for corner in arguments.corner for name in arguments.variant
            for kind, period in [("long", 0.0), *(("clocked", period) for period in periods_of(arguments, corner))]]
    log(f"hand: {len(jobs)} ngspice runs in {root}, {arguments.jobs} at a time")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job[:2], card, *job[2:], root, arguments.reuse), jobs))
    loads = {(result["corner"], result["variant"]): load_resistance(result)
             for result in results if result["kind"] == "long"}
    report = [compare(setups[result["variant"]], devices[result["corner"]][3], result,
                      loads[result["corner"], result["variant"]]) for result in results]
    path = root / "hand.json"
    path.write_text(json.dumps(report, indent=1))
    log(f"results in {path}")
    print_tables(report)
    return 0


def run_label(entry):
    return "3 ns track" if entry["kind"] == "long" else f"{entry['period'] * 1e12:g} ps clock"


def print_tables(report):
    log("")
    log("t_charge (ps): paper, corrected, simulated, simulated over corrected")
    for entry in report:
        edge, corrected = entry["edge"], entry["corrected"]
        log(f"{entry['corner']:3} {entry['variant']:>4} {run_label(entry):13} VBE {edge['vbe_initial']:.3f} -> "
            f"{edge['vbe_final']:.3f} V, {corrected['capacitance'] * 1e15:.1f} fF, "
            f"{corrected['current'] * 1e3:.2f} mA  paper {ps(entry['paper']['value'])}  "
            f"corrected {ps(corrected['value'])}  simulated {ps(entry['t_charge'])}  "
            f"ratio {entry['charge_ratio']:.2f}")
    log("")
    log("t_rec (ps): eq. (4), simulated, simulated over eq. (4)")
    for entry in report:
        recovery = entry["recovery"]
        measured = entry["measured_recovery"]
        log(f"{entry['corner']:3} {entry['variant']:>4} {run_label(entry):13} RL {recovery['rl']:.0f} ohm, "
            f"CL {recovery['cl'] * 1e15:.1f} fF, RL CL {ps(recovery['rl'] * recovery['cl'])}, "
            f"gm7 RL {recovery['loop_gain']:.2f}  eq. (4) {ps(recovery['value'])}  simulated {ps(entry['t_rec'])} "
            f"(tau {ps(measured['tau'])}, {measured['start'] * 1e3:.0f} to {measured['track'] * 1e3:.0f} mV)  "
            f"ratio {entry['recovery_ratio']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand calculations of t_charge and t_rec against ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="print the npn13G2 parameters of the hand calculation")
    model.add_argument("--corner", nargs="+", default=list(CORNERS))
    check = commands.add_parser("check", help="compare the parsed card with ngspice's own operating point")
    check.add_argument("--corner", nargs="+", default=list(CORNERS))
    check.add_argument("--runs", default=str(RUNS))
    check.add_argument("--tolerance", type=float, default=0.02, help="largest relative difference")
    run = commands.add_parser("run", help="measure on the extracted netlists and compare")
    run.add_argument("--corner", nargs="+", default=list(CORNERS))
    run.add_argument("--variant", nargs="+", default=list(VARIANTS))
    run.add_argument("--period", nargs="*", type=lambda text: float(text) * 1e-12, default=None,
                     help="steady clock periods in ps, in place of those of each corner")
    run.add_argument("--extracted", default=str(EXTRACTED))
    run.add_argument("--runs", default=str(RUNS))
    run.add_argument("--jobs", type=int, default=JOBS)
    run.add_argument("--reuse", action="store_true",
                     help="measure again from a folder that already holds a clean run of the same deck")
    tables = commands.add_parser("tables", help="print the results of run as reStructuredText tables")
    tables.add_argument("--results", default=str(RUNS / "hand.json"))
    tables.add_argument("--corner", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)
    commands = {"model": command_model, "check": command_check, "run": command_run, "tables": command_tables}
    try:
        return commands[arguments.command](arguments)
    except (ModelError, MeasureError, cmp.BenchError, rate.OutputError, OSError, ValueError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
