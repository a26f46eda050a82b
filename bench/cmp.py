# Comparator testbench decks

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import config
import rate
import wiring

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
SPICEINIT = Path(PDK_ROOT) / PDK / "libs.tech/ngspice/.spiceinit"

CORNERS = config.corners()
LEVELS = config.levels("zi_cmp_ms")
OPTIONS = config.spice_options()

# Wiring estimate from the planned floorplan, in farad per net
WIRING = {
    "op": 5e-15, "on": 5e-15,
    "L": 3e-15, "c1p": 3e-15, "c1n": 3e-15,
    "fp": 8e-15, "fn": 8e-15, "ip": 8e-15, "in": 8e-15,
}
OUTPUT_LOAD = 8e-15

STUDY = ROOT / "build" / "study"

# Log lines of a run that did not finish or measured nothing
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open|no such vector|undefined parameter|"
                     r"transient solution failed|doanalyses: iteration limit",
                     re.IGNORECASE | re.MULTILINE)
SINGLE_THREAD = "set num_threads=1"


class BenchError(RuntimeError):
    pass


class RunError(BenchError):
    """An ngspice run that failed, with its log."""

    def __init__(self, text, log=""):
        super().__init__(text)
        self.log = log


def log(text):
    print(text, flush=True)


# Generator intent
class Intent(NamedTuple):
    call: str
    cell: str
    ports: list
    currents: dict
    values: dict
    devices: list
    cdl: str

    @property
    def ikeep(self):
        value = self.values.get("ikeep")
        if not isinstance(value, float):
            raise BenchError(f"intent of {self.cell} has no number for ikeep: {value!r}")
        return value

    def ibk(self, i1):
        """IBK current that sets keep-alive current I1, or None for a cell without IBK."""
        if "IBK" not in self.currents:
            if i1:
                raise BenchError(f"{self.cell} has no IBK pin for I1 = {i1:g} A")
            return None
        if not self.ikeep > 0:
            raise BenchError(f"{self.cell} takes IBK but its ikeep is {self.ikeep:g}")
        return self.currents["IBK"] * i1 / self.ikeep

    def sweep(self):
        """Instance label, I1 and IBK of each keep-alive current a deck sweeps: 0, half and full ikeep."""
        if "IBK" not in self.currents:
            return [("ref", 0.0, None)]
        return [(label(i1), i1, self.ibk(i1)) for i1 in (0.0, self.ikeep / 2, self.ikeep)]


def label(i1):
    """Instance label of keep-alive current I1, such as i50 for 50 uA."""
    return f"i{round(i1 * 1e6, 3):g}".replace(".", "p")


def tcl_word(text):
    text = str(text)
    if not re.fullmatch(r"[\w.+-]+", text):
        raise BenchError(f"generator argument {text!r} holds characters other than letters, digits and . + - _")
    return text


def number_or_text(word):
    try:
        return float(word)
    except ValueError:
        return word


def word_pairs(words, what):
    if len(words) % 2:
        raise BenchError(f"intent {what} is not a list of pairs: {' '.join(words)}")
    return dict(zip(words[0::2], words[1::2]))


def generator(script, what):
    """Standard output of a Tcl SCRIPT run with package zi loaded."""
    # tclsh reading its script from stdin goes on after an error and exits 0, so
    # the script runs inside a catch that exits 1
    body = f"lappend auto_path {{{ROOT / 'tcl'}}}\npackage require zi\n{script}"
    text = (f"if {{[catch {{\n{body}\n}} message]}} {{\n"
            "    puts stderr $message\n    exit 1\n}\n")
    try:
        result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"tclsh for {what}: {error}")
    if result.returncode != 0:
        raise BenchError(f"{what}: {result.stderr.strip() or f'tclsh exited with {result.returncode}'}")
    return result.stdout


def intent(cell, **arguments):
    """Intent of CELL from its library call, with generator ARGUMENTS in place of the call's own."""
    return call_intent(cell, tuple(sorted(arguments.items())))


@functools.cache
def call_intent(cell, arguments=()):
    overrides = " ".join(f"-{tcl_word(key)} {tcl_word(value)}" for key, value in arguments)
    script = (
        "set calls [zi::library_calls]\n"
        f"if {{![dict exists $calls {tcl_word(cell)}]}} {{\n"
        f"    error \"no library call builds {cell} (cells: [join [dict keys $calls] {{, }}])\"\n"
        "}\n"
        f"set call [dict get $calls {cell}]\n"
        f"if {{[llength {{{overrides}}}]}} {{\n"
        f"    set call [list [lindex $call 0] {{*}}[dict merge [lrange $call 1 end] {{{overrides}}}]]\n"
        "}\n"
        "set intent [{*}[zi::intent_call $call]]\n"
        "puts \"#call $call\"\n"
        "foreach key {cell ports currents values} {\n"
        "    if {[dict exists $intent $key]} { puts \"#$key [dict get $intent $key]\" }\n"
        "}\n"
        "foreach device [dict get $intent devices] {\n"
        "    puts \"#device [dict get $device name] [dict get $device type] "
        "[dict get $device group] [dict get $device stage] [dict get $device nets]\"\n"
        "}\n"
        "puts -nonewline [zi::cdl_text $intent]\n"
    )
    output = generator(script, f"intent of {cell} {overrides}".strip())
    if ".ENDS" not in output:
        raise BenchError(f"intent of {cell} {overrides}: no CDL text")

    # split the marked fields from the CDL text
    fields, devices, cdl = {}, [], []
    for line in output.splitlines():
        if line.startswith("#device "):
            words = line.split()
            if len(words) < 5:
                raise BenchError(f"intent of {cell}: unparsed device line {line!r}")
            devices.append({"name": words[1], "type": words[2], "group": words[3], "stage": words[4],
                            "nets": word_pairs(words[5:], f"nets of {words[1]}")})
        elif line.startswith("#"):
            key, _, rest = line[1:].partition(" ")
            fields[key] = rest
        else:
            cdl.append(line)
    missing = [key for key in ("call", "cell", "ports", "values") if key not in fields]
    if "CKP" in fields.get("ports", "").split() and "currents" not in fields:
        missing.append("currents")
    if missing:
        raise BenchError(f"intent of {cell} has no {', '.join(missing)}")
    currents = {pin: number_or_text(value)
                for pin, value in word_pairs(fields.get("currents", "").split(), "currents").items()}
    if not all(isinstance(value, float) and value >= 0 for value in currents.values()):
        raise BenchError(f"intent of {cell}: currents {fields['currents']!r} are not all currents")
    values = {key: number_or_text(value) for key, value in word_pairs(fields["values"].split(), "values").items()}
    found = Intent(fields["call"], fields["cell"], fields["ports"].split(), currents, values, devices,
                   "\n".join(cdl) + "\n")
    if found.cell != cell:
        raise BenchError(f"{found.call} builds {found.cell}, not {cell}")
    if "CKP" in found.ports and "IBT" not in currents:
        raise BenchError(f"intent of {cell} has no IBT current")
    return found


@functools.cache
def library_cells():
    """Cells that zi::library_calls builds, in its order."""
    cells = generator("puts [dict keys [zi::library_calls]]\n", "zi::library_calls").split()
    if not cells:
        raise BenchError("zi::library_calls gives no cells")
    return tuple(cells)


def comparator_cells():
    """Library cells with a clock, in library order."""
    return tuple(cell for cell in library_cells() if "CKP" in intent(cell).ports)


def bias_cell():
    """The one library cell without a clock that delivers IBT."""
    found = [cell for cell in library_cells() if "CKP" not in intent(cell).ports and "IBT" in intent(cell).ports]
    if len(found) != 1:
        raise BenchError(f"{len(found)} library cells deliver IBT without a clock, 1 expected")
    return found[0]


def cell_by_keep_alive(keep):
    """The one comparator cell with an IBK current when KEEP, else the one without."""
    found = [cell for cell in comparator_cells() if ("IBK" in intent(cell).currents) == keep]
    if len(found) != 1:
        raise BenchError(f"{len(found)} library cells {'with' if keep else 'without'} IBK, 1 expected")
    return found[0]


def main_cell():
    return cell_by_keep_alive(True)


def reference_cell():
    return cell_by_keep_alive(False)


def cell_name(cdl):
    for line in cdl.splitlines():
        if line.upper().startswith(".SUBCKT"):
            return line.split()[1], line.split()[2:]
    raise BenchError("no .SUBCKT line in the CDL text")


# Wiring
def with_wiring(cdl):
    """Add the wiring estimate to the subcircuit as capacitors to VSS."""
    nets = set()
    for line in cdl.splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:4])
    lines = []
    for net in sorted(nets):
        base = net.rsplit("_", 1)[0]
        if net.endswith(("_m", "_s")) and base in WIRING:
            lines.append(f"Cw_{net} {net} VSS {WIRING[base]:.3g}")
    text = cdl.replace(".ENDS", "\n".join(lines) + "\n.ENDS", 1)
    return text


def with_budget(cdl, budget=wiring.BUDGET):
    """Add the full wiring budget to the subcircuit.

    Every budgeted net gets its whole budget to VSS, and each op/on pair gets
    the coupling budget as a capacitor between the two nets, because a
    differential swing sees it twice. The keep-alive nets k2_m and k2_s carry
    none, because the cascode QK3 holds them still.
    """
    if ".ENDS" not in cdl:
        raise BenchError("no .ENDS line in the CDL text")
    nets = {}
    for line in cdl.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            nets.update((word.lower(), word) for word in words[1:] if "=" not in word)
    lines = [f"Cw_{nets[net.lower()]} {nets[net.lower()]} VSS {farad:.3g}"
             for net, farad in budget["nets"].items() if net.lower() in nets]
    for pair in budget["coupled"]:
        first, second = (nets.get(net.lower()) for net in pair)
        if first and second:
            lines.append(f"Cx_{first}_{second} {first} {second} {budget['coupling']:.3g}")
    return cdl.replace(".ENDS", "\n".join(lines) + "\n.ENDS", 1)


# Deck text
def seconds(value):
    return f"{value * 1e12:.6g}p"


def level(offset):
    """A level given relative to VCC, as a deck expression."""
    return "{vcc}" if offset == 0 else f"{{vcc-{offset:.6g}}}" if offset > 0 else f"{{vcc+{-offset:.6g}}}"


def pwl(points):
    pairs = [f"{seconds(time)} {value}" for time, value in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def setting(value, variable):
    """VALUE, or else the environment's VARIABLE, which sign-off sets for a command bench."""
    value = value or os.environ.get(variable)
    if not value:
        raise BenchError(f"no {variable} and no option in its place")
    return value


def corner_of(name):
    if name not in CORNERS:
        raise BenchError(f"no corner {name}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def header(title, name):
    """Title, models, temperature, options and the vcc and vdd parameters of a corner, as sign-off writes them."""
    corner = corner_of(name)
    lines = [title,
             f".lib cornerHBT.lib hbt_{corner.hbt}",
             f".lib cornerRES.lib res_{corner.res}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".lib cornerMOShv.lib mos_{corner.process}",
             f".lib cornerCAP.lib cap_{corner.cap}",
             f".param vcc={corner.vcc:g} vdd={corner.vdd:g}",
             f".temp {corner.temp:g}",
             ".options savecurrents=0"]
    if OPTIONS:
        lines.append(f".options {OPTIONS}")
    return "\n".join(lines) + "\n", corner


def supplies(found, i1):
    """VCC and VDD, and the IBT and IBK currents drawn from VCC."""
    lines = ["Vcc VCC 0 {vcc}"]
    if "VDD" in found.ports:
        lines.append("Vdd VDD 0 {vdd}")
    lines.append(f"Ibt VCC IBT {found.currents['IBT']:.6g}")
    if "IBK" in found.ports:
        lines.append(f"Ibk VCC IBK {found.ibk(i1):.6g}")
    return lines


def dut_line(cell, ports):
    return "Xdut " + " ".join("0" if port == "VSS" else port for port in ports) + f" {cell}"


# Stimulus
def clock_pulse(period, start=0.0):
    """CKP and CKN clocked from START, CKP starting low and rising over the first quarter period."""
    high, low = level(LEVELS.clock_high), level(LEVELS.clock_low)
    edge = rate.edge(period)
    delay = seconds(start) if start else "0"
    timing = f"{delay} {seconds(edge)} {seconds(edge)} {seconds(period / 2 - edge)} {seconds(period)}"
    return [f"Vckp CKP 0 PULSE({low} {high} {timing})", f"Vckn CKN 0 PULSE({high} {low} {timing})"]


def alternating_input(period, start=0.0, amplitude=rate.INPUT, suffix=""):
    """INP and INN with the input sign of decision n, changing at each rising CKP from START + PERIOD."""
    half = amplitude / 2
    high, low = level(LEVELS.input_cm - half), level(LEVELS.input_cm + half)
    edge = rate.edge(period)
    timing = (f"{seconds(start + period)} {seconds(edge)} {seconds(edge)} {seconds(period - edge)} "
              f"{seconds(2 * period)}")
    return [f"Vinp{suffix} INP{suffix} 0 PULSE({high} {low} {timing})",
            f"Vinn{suffix} INN{suffix} 0 PULSE({low} {high} {timing})"]


def phase_points(first, second, master, start, period, count):
    """Clock points: FIRST up to MASTER, SECOND up to START, then COUNT periods from START."""
    edge = rate.edge(period)
    points = [(0, first), (master, first), (master + edge, second), (start, second)]
    for index in range(count):
        begin = start + index * period
        points += [(begin + edge, first), (begin + period / 2, first),
                   (begin + period / 2 + edge, second), (begin + period, second)]
    return points


def phase_clock(master, start, period, count, extra=()):
    """CKP and CKN of the long-phase benches: master tracks, slave tracks, then COUNT clock periods."""
    high, low = level(LEVELS.clock_high), level(LEVELS.clock_low)
    ckp = phase_points(high, low, master, start, period, count) + list(extra)
    ckn = [(time, low if value == high else high) for time, value in ckp]
    return [f"Vckp CKP 0 {pwl(ckp)}", f"Vckn CKN 0 {pwl(ckn)}"]


# ngspice
def single_thread(deck):
    """DECK with one solver thread in each .control block that does not already set it."""
    lines = deck.split("\n")
    if any(line.strip().lower() == SINGLE_THREAD for line in lines):
        return deck
    result = []
    for line in lines:
        result.append(line)
        if line.strip().lower() == ".control":
            result.append(SINGLE_THREAD)
    return "\n".join(result)


def run(deck, folder, timeout=1800, outputs=()):
    """Run one deck in a folder of its own and return its log; any failure raises RunError.

    A non-zero exit, a time-out, an ngspice error in the log and a missing or
    empty output file among OUTPUTS all count as failures.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        if not SPICEINIT.is_file():
            raise RunError(f"{SPICEINIT}: no ngspice set-up of the kit")
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        environment.update(PDK=PDK, PDK_ROOT=PDK_ROOT)
    (folder / "deck.sp").write_text(single_thread(deck))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("no ngspice on PATH")
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {timeout} s in {folder}")
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} in {folder}", text)
    if found := FAILURE.search(text):
        raise RunError(f"ngspice in {folder}: {found.group(0).strip()}", text)
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"ngspice in {folder} wrote no {name}", text)
    return text


def list_table(header, rows, widths):
    """A reStructuredText list-table of a header row and rows."""
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return "\n".join(lines) + "\n"
