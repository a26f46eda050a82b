# Comparator testbench decks

import os
import shutil
import subprocess
from pathlib import Path

import wiring

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
SPICEINIT = Path(PDK_ROOT) / PDK / "libs.tech/ngspice/.spiceinit"

# name: (HBT and resistor library, VCC, temperature)
CORNERS = {
    "tt": ("typ", 3.3, 25.0),
    "ss": ("wcs", 3.135, 125.0),
    "ff": ("bcs", 3.465, -40.0),
    "hv_cold": ("typ", 3.465, -40.0),
    "hv_hot": ("typ", 3.465, 125.0),
}

# MOS corner that goes with each HBT and resistor library
MOS = {"typ": "tt", "wcs": "ss", "bcs": "ff"}

# VDD of the CMOS output stage at each corner
VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "hv_cold": 1.2, "hv_hot": 1.2}

# Levels below VCC
CLOCK_HIGH = 0.45
CLOCK_LOW = 0.85
INPUT_CM = 1.25

IBT = 100e-6
IBK_PER_I1 = 0.1

# Wiring estimate from the planned floorplan, in farad per net
WIRING = {
    "op": 5e-15, "on": 5e-15,
    "L": 3e-15, "c1p": 3e-15, "c1n": 3e-15,
    "fp": 8e-15, "fn": 8e-15, "ip": 8e-15, "in": 8e-15,
}
OUTPUT_LOAD = 8e-15

STUDY = ROOT / "build" / "study"


class BenchError(RuntimeError):
    pass


def intent(ikeep, **knobs):
    """CDL text and device table of the comparator from the Tcl generator."""
    flags = ["-ikeep", str(ikeep)]
    for key, value in sorted(knobs.items()):
        flags += [f"-{key}", str(value)]
    script = (
        f"lappend auto_path {ROOT / 'tcl'}\n"
        "package require zi\n"
        f"set intent [zi::cmp_intent {' '.join('{' + flag + '}' for flag in flags)}]\n"
        "puts -nonewline [zi::cdl_text $intent]\n"
        "foreach device [dict get $intent devices] {\n"
        "    puts \"#device [dict get $device name] [dict get $device type] "
        "[dict get $device group] [dict get $device stage] [dict get $device nets]\"\n"
        "}\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True,
                            text=True, timeout=60)
    if result.returncode != 0 or ".ENDS" not in result.stdout:
        raise BenchError(f"zi::cmp_intent {' '.join(flags)} failed: {result.stderr.strip()}")
    cdl, devices = [], []
    for line in result.stdout.splitlines():
        if line.startswith("#device "):
            words = line.split()
            nets = dict(zip(words[5::2], words[6::2]))
            devices.append({"name": words[1], "type": words[2], "group": words[3],
                            "stage": words[4], "nets": nets})
        else:
            cdl.append(line)
    return "\n".join(cdl) + "\n", devices


def cell_name(cdl):
    for line in cdl.splitlines():
        if line.upper().startswith(".SUBCKT"):
            return line.split()[1], line.split()[2:]
    raise BenchError("no .SUBCKT line in the CDL text")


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


def header(title, corner):
    models, vcc, temp = CORNERS[corner]
    return (f"{title}\n"
            f".lib cornerHBT.lib hbt_{models}\n"
            f".lib cornerRES.lib res_{models}\n"
            f".lib cornerMOSlv.lib mos_{MOS[models]}\n"
            f".lib cornerCAP.lib cap_{models}\n"
            f".temp {temp}\n"
            ".options savecurrents=0\n"), vcc


def supplies(vcc, ports, i1, corner=None):
    """VCC, VDD of the output stage, and IBT and IBK drawn from VCC."""
    lines = [f"Vcc VCC 0 {vcc}", "Ibt VCC IBT {:.6g}".format(IBT)]
    if "VDD" in ports:
        if corner is None:
            raise BenchError("a cell with a VDD pin needs the corner for its VDD")
        lines.append(f"Vdd VDD 0 {VDD[corner]}")
    if "IBK" in ports:
        lines.append("Ibk VCC IBK {:.6g}".format(i1 * IBK_PER_I1))
    return lines


def dut_line(cell, ports):
    return "Xdut " + " ".join("0" if port == "VSS" else port for port in ports) + f" {cell}"


def run(deck, folder, timeout=1800):
    """Run one ngspice deck in its own folder and return the log text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, PDK=PDK, PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out after {timeout} s in {folder}")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {folder}")
    return log
