# Wiring capacitance from an extracted netlist

import re
from collections import Counter
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# Supplies are ideal sources in every bench, so wiring on them changes nothing
SUPPLIES = ("vcc", "vss", "0")


class WiringError(RuntimeError):
    pass


def number(text):
    """Value of a SPICE number such as 1.2e-15, 3.5f or 2meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with SPICE continuations joined, comments and blanks dropped."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))
    return lines


def net_capacitance(path):
    """Sum, per net, of every capacitor that touches it, in farad, by lower-case net name.

    A coupling capacitor counts in full on both of its nets.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist")
    totals = Counter()
    count = 0
    for line_number, line in logical_lines(path.read_text(errors="replace")):
        if not line[0] in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"{path}:{line_number}: unparsed capacitor '{line}'")
        value = words[3]
        if "=" in value:
            key, value = value.split("=", 1)
            if key.lower() not in ("c", "value"):
                raise WiringError(f"{path}:{line_number}: unparsed capacitor '{line}'")
        try:
            farad = number(value)
        except ValueError:
            raise WiringError(f"{path}:{line_number}: unparsed capacitor value '{value}'")
        if farad < 0 or farad > 1e-9:
            raise WiringError(f"{path}:{line_number}: capacitor of {farad:g} F is not wiring")
        first, second = words[1].lower(), words[2].lower()
        if first != second:
            totals[first] += farad
            totals[second] += farad
        count += 1
    if count == 0:
        raise WiringError(f"{path}: no capacitors")
    return dict(totals)


def schematic_nets(cdl):
    """Net names of a CDL subcircuit, ports first, as written."""
    nets = []
    for line in cdl.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            nets += words[2:]
        elif words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            nets += plain[:-1]
    return list(dict.fromkeys(nets))


def with_layout_wiring(cdl, capacitance):
    """Add each net's extracted capacitance to the subcircuit as one capacitor to VSS."""
    lines = []
    for net in schematic_nets(cdl):
        farad = capacitance.get(net.lower())
        if farad and net.lower() not in SUPPLIES:
            lines.append(f"Cw_{net} {net} VSS {farad:.4g}")
    if ".ENDS" not in cdl:
        raise WiringError("no .ENDS line in the CDL text")
    return cdl.replace(".ENDS", "\n".join(lines) + "\n.ENDS", 1), len(lines)


def device_sizes(text):
    """Count of devices by model and size, for holding an extracted netlist to its intent."""
    sizes = Counter()
    for _, line in logical_lines(text):
        words = line.split()
        if words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = round(number(value), 12)

        # drop the CDL's default multiplier and bends, which extraction leaves out
        if params.get("m") == 1:
            del params["m"]
        if params.get("b") == 0:
            del params["b"]
        sizes[(plain[-1].lower(), tuple(sorted(params.items())))] += 1
    return sizes
