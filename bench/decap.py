#!/usr/bin/env python3
# Decap bench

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
import hand  # noqa: E402
import wiring  # noqa: E402

CELL = "zi_decap_16"
KIT = "sg13g2_decap_8"
KIT_COPIES = 2

OWN_LEF = cmp.ROOT / "views" / "lef"
KIT_LEF = Path(cmp.PDK_ROOT) / cmp.PDK / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# Frequencies of the AC runs by figure label, and the small-signal source on VDD
FREQUENCIES = {"100m": 100e6, "1g": 1e9}
DENSITY_AT = "100m"
AC_VOLTS = 1e-3

# Thin-oxide devices and the PSP card that each uses with rfmode=0, in the parameter file
# that cornerMOSlv.lib loads through sg13g2_moslv_mod.lib
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
CORNER_FILE = "cornermoslv.lib"
VACUUM = 8.8541878128e-12

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


class DecapError(RuntimeError):
    pass


progress = bias.progress


# Sides of the comparison
class Side(NamedTuple):
    role: str
    prefix: str
    name: str
    copies: int


class Placed(NamedTuple):
    side: Side
    netlist: Path
    cell: bias.Cell
    size: tuple
    source: str


def find_cells(paths, names):
    """The netlist and subcircuit of each cell NAME among the netlist PATHS."""
    found = {}
    for path in paths:
        path = Path(path).resolve()
        if not path.is_file():
            raise DecapError(f"{path}: no such netlist")
        cells = bias.subcircuits(path.read_text(errors="replace"), path)
        for name in names:
            cell = cells.get(name.lower())
            if cell is None:
                continue
            if name in found and found[name][0] != path:
                raise DecapError(f"{name} is in both {found[name][0]} and {path}")
            found[name] = (path, cell)
    for name in names:
        if name not in found:
            raise DecapError(f"no subcircuit {name} in {', '.join(str(path) for path in paths)}")
        ports = sorted(port.upper() for port in found[name][1].ports)
        if ports != ["VDD", "VSS"]:
            raise DecapError(f"{name} has ports {' '.join(found[name][1].ports)}, not VDD VSS")
    return found


# Cell sizes
def parse_size(text):
    """NAME and (width, height) in um of a --size value such as zi_decap_16=7.68x3.78."""
    match = re.fullmatch(r"(\w+)=([0-9.]+)x([0-9.]+)", text)
    if not match:
        raise DecapError(f"--size {text!r} is not NAME=WIDTHxHEIGHT in um")
    try:
        width, height = float(match.group(2)), float(match.group(3))
    except ValueError:
        raise DecapError(f"--size {text!r} holds no numbers")
    if not (width > 0 and height > 0):
        raise DecapError(f"--size {text!r} is not above zero")
    return match.group(1), (width, height)


def lef_size(path, name):
    """Width and height in um of macro NAME in a LEF file, or None where the file does not hold it."""
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text(errors="replace")
    start = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.MULTILINE)
    if not start:
        return None
    end = re.search(rf"^\s*END\s+{re.escape(name)}\s*$", text[start.end():], re.MULTILINE)
    if not end:
        raise DecapError(f"{path}: macro {name} has no END line")
    sizes = SIZE.findall(text[start.end():start.end() + end.start()])
    if len(sizes) != 1:
        raise DecapError(f"{path}: macro {name} has {len(sizes)} SIZE lines, 1 needed")
    width, height = float(sizes[0][0]), float(sizes[0][1])
    if not (width > 0 and height > 0):
        raise DecapError(f"{path}: macro {name} has size {width:g} by {height:g}")
    return width, height


def cell_size(name, given, lefs=None):
    """Size of a cell and where it came from: a --size value, else its own LEF view, else the kit's LEF."""
    if name in given:
        return given[name], "--size"
    for path in lefs or (OWN_LEF / f"{name}.lef", KIT_LEF):
        size = lef_size(path, name)
        if size is not None:
            return size, str(path)
    raise DecapError(f"no LEF macro {name} and no --size {name}=WIDTHxHEIGHT")


# Hand calculation
def model_cards(path, names):
    """Parameters of the .model cards NAMES in a model file, as expression text."""
    cards = {}
    wanted = {name.lower() for name in names}
    for number, line in hand.spice_lines(path):
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 3 or words[1].lower() not in wanted:
            continue
        rest = line.split(None, 3)[3] if len(words) > 3 else ""
        cards[words[1].lower()] = hand.assignments(rest, f"{path}:{number}")
    missing = sorted(wanted - set(cards))
    if missing:
        raise DecapError(f"{path}: no .model {', '.join(missing)}")
    return cards


class Oxide(NamedTuple):
    toxo: float
    epsroxo: float

    @property
    def cox(self):
        """Oxide capacitance in F/m2."""
        return VACUUM * self.epsroxo / self.toxo


def oxides(header):
    """toxo and epsroxo of each thin-oxide device at the MOS corner that HEADER loads."""
    facts = bias.header_facts(header)
    if CORNER_FILE not in facts.libraries:
        raise DecapError(f"{header}: loads no {CORNER_FILE}")
    corner_file, section = facts.libraries[CORNER_FILE]
    factors = hand.read_corner(corner_file, section)
    path = Path(corner_file).parent / PARAMETER_FILE
    cards = model_cards(path, CARDS.values())
    found = {}
    for device, card in CARDS.items():
        values = cards[card.lower()]
        where = f"{path}: {card}"
        for key in ("toxo", "epsroxo"):
            if key not in values:
                raise DecapError(f"{where} has no {key}")
        oxide = Oxide(hand.evaluate(values["toxo"], factors, f"{where} toxo"),
                      hand.evaluate(values["epsroxo"], factors, f"{where} epsroxo"))
        if not (oxide.toxo > 0 and oxide.epsroxo > 0):
            raise DecapError(f"{where}: toxo {oxide.toxo:g} and epsroxo {oxide.epsroxo:g}")
        progress(f"  {device} ({card}, {section}): toxo {oxide.toxo * 1e9:.4f} nm, epsroxo {oxide.epsroxo:g}, "
                 f"Cox {oxide.cox * 1e3:.3f} fF/um2")
        found[device] = oxide
    return found


def gate_capacitance(cell, found):
    """Sum of w l m Cox over the MOS devices of a cell, in farad."""
    total = 0.0
    for words in cell.instances:
        model, _ = bias.model_of(words)
        if model.lower() not in found:
            raise DecapError(f"{cell.name}: {words[0]} is a {model}; the hand calculation knows "
                             f"{' and '.join(found)} only")
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width, length = wiring.number(values["w"]), wiring.number(values["l"])
            count = wiring.number(values.get("m", "1"))
            rf = wiring.number(values.get("rfmode", "0"))
        except (KeyError, ValueError) as error:
            raise DecapError(f"{cell.name}: {words[0]} has no readable w, l, m or rfmode ({error})")
        if rf != 0:
            raise DecapError(f"{cell.name}: {words[0]} has rfmode={rf:g}, and only the cards of rfmode=0 are read")
        total += width * length * count * found[model.lower()].cox
    if total <= 0:
        raise DecapError(f"{cell.name} has no gate area")
    return total


# Deck
def supply(side):
    return f"V{side.role}"


def deck_text(header, placed):
    names = " and ".join(f"{item.side.copies} {item.cell.name}" for item in placed)
    lines = [f"* {names} between VDD and VSS, small signal at VDD = {{vdd}}", f".include {header}"]
    netlists = []
    for item in placed:
        if item.netlist not in netlists:
            netlists.append(item.netlist)
    lines += [f".include {path}" for path in netlists]
    for item in placed:
        side = item.side
        node = f"vdd_{side.role}"
        lines += ["", f"* {side.role}: {side.copies} {item.cell.name} in parallel",
                  f"{supply(side)} {node} 0 DC {{vdd}} AC {AC_VOLTS:g}"]
        nets = {"VDD": node, "VSS": "0"}
        ports = " ".join(nets[port.upper()] for port in item.cell.ports)
        lines += [f"X{side.role}_{index} {ports} {item.cell.name}" for index in range(1, side.copies + 1)]
    currents = " ".join(f"i({supply(item.side)})" for item in placed)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "op", f"wrdata op.txt {currents}"]
    for label, frequency in FREQUENCIES.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata ac_{label}.txt {currents}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def outputs():
    return ["op.txt", *(f"ac_{label}.txt" for label in FREQUENCIES)]


# ngspice output
def read_row(path, names, complex_values=False, scale=None):
    """The one row of a wrdata file: its scale and the value of each vector NAME.

    A complex vector takes two columns, its real and imaginary part, under one name.
    """
    path = Path(path)
    if not path.is_file():
        raise DecapError(f"{path}: no ngspice output")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2:
        raise DecapError(f"{path}: {len(lines)} lines, a heading and one row needed")
    heading = [word.lower() for word in lines[0].split()]
    width = 2 if complex_values else 1
    wanted = [name.lower() for name in names for _ in range(width)]
    if heading[1:] != wanted:
        raise DecapError(f"{path}: columns {' '.join(heading)}, not the scale and {' '.join(wanted)}")
    try:
        row = [float(word) for word in lines[1].split()]
    except ValueError as error:
        raise DecapError(f"{path}: unparsed line ({error})")
    if len(row) != len(heading):
        raise DecapError(f"{path}: {len(row)} values under {len(heading)} columns")
    if not all(math.isfinite(value) for value in row):
        raise DecapError(f"{path}: values that are not finite")
    if scale is not None and not math.isclose(row[0], scale, rel_tol=1e-6):
        raise DecapError(f"{path}: scale {row[0]:g}, not {scale:g}")
    if complex_values:
        values = [complex(row[index], row[index + 1]) for index in range(1, len(row), 2)]
    else:
        values = row[1:]
    return dict(zip(names, values))


# Measurements
def admittance(current, volts=AC_VOLTS):
    """Admittance of a cell from the AC current through its supply, which ngspice counts into the source."""
    return -current / volts


def capacitance(value, frequency):
    return value.imag / (2 * math.pi * frequency)


# The PSP cards that the thin-oxide devices use with rfmode=0 are quasi-static. Re(1/Y) therefore
# holds the gate resistance and, at 100 MHz mostly, the gate leakage conductance, but none of
# the channel resistance that a long-channel decap adds.
def series_resistance(value):
    if value == 0:
        raise DecapError("an admittance of zero has no series resistance")
    return (1 / value).real


class Result(NamedTuple):
    capacitance: dict
    resistance: dict
    leakage: float
    area: float
    hand: float


def side_figures(result, prefix):
    """Figures of one side, named with PREFIX, in fF, ohm, nA and um2."""
    density = result.capacitance[DENSITY_AT] / result.area
    figures = [(f"{prefix}c_{label}_ff", result.capacitance[label] * 1e15, 3) for label in FREQUENCIES]
    figures += [(f"{prefix}r_{label}_ohm", result.resistance[label], 3) for label in FREQUENCIES]
    figures += [(f"{prefix}leak_na", result.leakage * 1e9, 4),
                (f"{prefix}area_um2", result.area * 1e12, 4),
                (f"{prefix}c_per_um2", density * 1e3, 4),
                (f"{prefix}hand_c_ff", result.hand * 1e15, 3),
                (f"{prefix}hand_ratio", result.capacitance[DENSITY_AT] / result.hand, 4)]
    return figures, density


def compare(results, sides):
    """Figures of both sides and the ratio of their C per um2, ours over the kit's."""
    figures, densities = [], {}
    for side in sides:
        result = results[side.role]
        if not result.capacitance[DENSITY_AT] > 0:
            raise DecapError(f"{side.name}: C at {DENSITY_AT} is {result.capacitance[DENSITY_AT]:g} F, "
                             "not above zero")
        found, densities[side.role] = side_figures(result, side.prefix)
        figures += found
    figures.append(("ratio_to_kit", densities["ours"] / densities["kit"], 4))
    return figures


# Bench
class Bench:
    def __init__(self, header, netlists, folder, sides, sizes):
        self.header, self.folder, self.sides = Path(header).resolve(), Path(folder), sides
        if not self.header.is_file():
            raise DecapError(f"{self.header}: no such header")
        found = find_cells(netlists, [side.name for side in sides])
        self.placed = []
        for side in sides:
            size, source = cell_size(side.name, sizes)
            netlist, cell = found[side.name]
            progress(f"{side.role}: {side.copies} {cell.name} from {netlist}, {size[0]:g} by {size[1]:g} um "
                     f"from {source}")
            self.placed.append(Placed(side, netlist, cell, size, source))

    def run(self):
        folder = self.folder / "decap"
        began = time.monotonic()
        cmp.run(deck_text(self.header, self.placed), folder, outputs=outputs())
        progress(f"  ngspice: {time.monotonic() - began:.1f} s")
        names = [f"i({supply(item.side)})" for item in self.placed]
        direct = read_row(folder / "op.txt", names)
        small = {label: read_row(folder / f"ac_{label}.txt", names, True, frequency)
                 for label, frequency in FREQUENCIES.items()}
        return names, direct, small

    def measure(self):
        progress("hand: oxide capacitance at the header's corner")
        found = oxides(self.header)
        names, direct, small = self.run()
        results = {}
        for item, name in zip(self.placed, names):
            side = item.side
            admittances = {label: admittance(small[label][name]) for label in FREQUENCIES}
            results[side.role] = Result(
                {label: capacitance(value, FREQUENCIES[label]) for label, value in admittances.items()},
                {label: series_resistance(value) for label, value in admittances.items()},
                -direct[name],
                side.copies * item.size[0] * item.size[1] * 1e-12,
                side.copies * gate_capacitance(item.cell, found))
        return compare(results, self.sides)


def copies(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} copies, at least 1 needed")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="C, series R, leakage and C per area of a decap cell "
                                                 "against the kit's decap, at one corner")
    parser.add_argument("--header", help="in place of $SIGNOFF_HEADER")
    parser.add_argument("--netlist", action="append",
                        help="in place of $SIGNOFF_NETLIST; give it once for each file, in any order")
    parser.add_argument("--dir", help="in place of $SIGNOFF_DIR")
    parser.add_argument("--corner", help="in place of $SIGNOFF_CORNER; a corner that sign-off does not run, "
                                         "such as ff, gets its own header from bench/config.py")
    parser.add_argument("--cell", default=CELL, help=f"our decap (default {CELL})")
    parser.add_argument("--cell-copies", type=copies, default=1, help="copies of it in parallel (default 1)")
    parser.add_argument("--kit", default=KIT, help=f"the decap compared against (default {KIT})")
    parser.add_argument("--kit-copies", type=copies, default=KIT_COPIES,
                        help=f"copies of it in parallel (default {KIT_COPIES})")
    parser.add_argument("--size", action="append", default=[],
                        help="NAME=WIDTHxHEIGHT in um, for a cell without a LEF view, such as zi_decap_16=7.68x3.78")
    arguments = parser.parse_args(argv)
    try:
        sizes = dict(parse_size(text) for text in arguments.size)
        sides = (Side("ours", "", arguments.cell, arguments.cell_copies),
                 Side("kit", "kit_", arguments.kit, arguments.kit_copies))
        netlists = arguments.netlist or [cmp.setting(None, "SIGNOFF_NETLIST")]
        folder = Path(cmp.setting(arguments.dir, "SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        header, corner = bias.header_for(arguments, folder)
        progress(f"corner {corner}, header {header}")
        bias.show(Bench(header, netlists, folder, sides, sizes).measure())
        return 0
    except (DecapError, bias.BiasError, cmp.BenchError, hand.ModelError, wiring.WiringError,
            config.ConfigError, OSError) as error:
        print(f"decap failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
