# Wiring capacitance from an extracted netlist

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# Supplies are ideal sources in every bench, so wiring on them changes nothing
SUPPLIES = ("vcc", "vss", "0")

# Wiring budget of the comparator, in farad, mismatch as a fraction
BUDGET = {
    "nets": {
        **dict.fromkeys(("op_m", "on_m"), 5e-15),
        **dict.fromkeys(("l_m", "l_s"), 4e-15),
        **dict.fromkeys(("c1p_m", "c1n_m", "c1p_s", "c1n_s", "tail_m", "tail_s", "fp_m", "fn_m",
                         "ip_s", "in_s", "op_s", "on_s", "QP", "QN"), 3e-15),
    },
    "pairs": (("op_m", "on_m"), ("op_s", "on_s"), ("c1p_m", "c1n_m"), ("c1p_s", "c1n_s"),
              ("INP", "INN"), ("ip_s", "in_s"), ("fp_m", "fn_m"), ("QP", "QN")),
    "mismatch": 0.03,
    "coupled": (("op_m", "on_m"), ("op_s", "on_s")),
    "coupling": 1e-15,
    "clocks": ("CKP", "CKN"),
    # Extraction rounds couplings this small, so a pair with both below it counts as equal
    "clock_floor": 0.05e-15,
}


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


def read_extracted(path, cell=None):
    """Capacitors of an extracted netlist as (net, net, farad), and every net it names.

    Net names are in lower case. With CELL, only that subcircuit is read, so that
    a file holding several cells gives each its own sums.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist")
    capacitors = []
    nets = set()
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}")
    inside = cell is None
    found = False
    for line_number, line in logical_lines(text):
        words = line.split()
        if cell is not None and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif cell is not None and words[0].lower() == ".ends":
            if inside:
                inside = False
                continue
        if not inside:
            continue
        if words[0].lower() == ".subckt":
            nets.update(word.lower() for word in words[2:])
        if not line[0].isalpha():
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
        if not line[0] in "cC":
            continue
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
        capacitors.append((words[1].lower(), words[2].lower(), farad))
    if cell is not None and not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise WiringError(f"{path}: no capacitors")
    return capacitors, nets


def net_capacitance(path):
    """Sum, per net, of every capacitor that touches it, in farad, by lower-case net name.

    A coupling capacitor counts in full on both of its nets.
    """
    return per_net(read_extracted(path)[0])


def per_net(capacitors):
    totals = Counter()
    for first, second, farad in capacitors:
        if first != second:
            totals[first] += farad
            totals[second] += farad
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
    """Count of devices by model and size, for holding an extracted netlist to its intent.

    MOS devices count by finger as drawn: a CDL device of width w with ng
    fingers is ng devices of w / ng, which is how extraction lists them.
    """
    sizes = Counter()
    for line_number, line in logical_lines(text):
        words = line.split()
        if words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    params[key.lower()] = round(number(value), 12)
                except ValueError:
                    raise WiringError(f"line {line_number}: unparsed parameter {word!r}")

        # drop the CDL's default multiplier and bends, which extraction leaves out
        if params.get("m") == 1:
            del params["m"]
        if params.get("b") == 0:
            del params["b"]
        model = plain[-1].lower()

        # count MOS fingers, leaving out the areas and perimeters that only extraction gives
        if model.startswith(("sg13_lv_", "sg13_hv_")):
            fingers = params.get("ng", 1) * params.get("m", 1)
            if "w" not in params or "l" not in params or fingers != int(fingers) or fingers < 1:
                raise WiringError(f"line {line_number}: MOS without w, l or a whole finger count: {line!r}")
            width = round(params["w"] / params.get("ng", 1), 12)
            sizes[(model, (("l", params["l"]), ("w", width)))] += int(fingers)
            continue
        sizes[(model, tuple(sorted(params.items())))] += 1
    return sizes


def size_differences(intent, extracted):
    """Devices whose count differs between the intent's CDL and an extracted netlist, as text."""
    drawn, found = device_sizes(intent), device_sizes(extracted)
    lines = []
    for key in sorted(set(drawn) | set(found), key=str):
        if drawn.get(key, 0) != found.get(key, 0):
            model, params = key
            size = " ".join(f"{name}={value:g}" for name, value in params)
            lines.append(f"{model} {size}: {drawn.get(key, 0)} in the intent, {found.get(key, 0)} extracted")
    return lines


class Row(NamedTuple):
    name: str
    nets: tuple
    positive: float
    negative: float | None = None
    budget: float | None = None
    mismatch: float | None = None
    failures: tuple = ()
    floored: bool = False

    @property
    def passed(self):
        return not self.failures


class Report(NamedTuple):
    rows: list
    couplings: list
    clocks: list
    total: float

    def every_row(self):
        return self.rows + self.couplings + self.clocks


def mismatch(positive, negative):
    larger = max(positive, negative)
    return abs(positive - negative) / larger if larger > 0 else 0.0


def budget_report(path, budget=BUDGET, cell=None):
    """Wiring budget of one extracted netlist: nets and pairs, op-on couplings, clock couplings."""
    capacitors, nets = read_extracted(path, cell)
    limits = {net.lower(): farad for net, farad in budget["nets"].items()}
    named = list(budget["nets"]) + [net for pair in budget["pairs"] for net in pair] + list(budget["clocks"])
    missing = [net for net in dict.fromkeys(named) if net.lower() not in nets]
    if missing:
        raise WiringError(f"{path}: budget net {', '.join(missing)} not in the netlist")

    # sum per net and per pair of nets
    totals = per_net(capacitors)
    between = Counter()
    for first, second, farad in capacitors:
        if first != second:
            between[frozenset((first, second))] += farad
    total = sum(farad for _, _, farad in capacitors)

    def over(net, value):
        return value > limits.get(net.lower(), float("inf"))

    # matched pairs
    rows = []
    for pair in budget["pairs"]:
        values = [totals.get(net.lower(), 0.0) for net in pair]
        difference = mismatch(*values)
        failures = []
        if any(over(net, value) for net, value in zip(pair, values)):
            failures.append("budget")
        if difference > budget["mismatch"]:
            failures.append("mismatch")
        rows.append(Row(" / ".join(pair), pair, values[0], values[1], limits.get(pair[0].lower()),
                        difference, tuple(failures)))

    # budgeted nets outside any pair
    paired = {net for pair in budget["pairs"] for net in pair}
    for net in budget["nets"]:
        if net not in paired:
            value = totals.get(net.lower(), 0.0)
            rows.append(Row(net, (net,), value, budget=limits[net.lower()],
                            failures=("budget",) if over(net, value) else ()))

    # op to on within each stage
    couplings = []
    for pair in budget["coupled"]:
        value = between[frozenset(net.lower() for net in pair)]
        couplings.append(Row(" to ".join(pair), pair, value, budget=budget["coupling"],
                             failures=("coupling",) if value > budget["coupling"] else ()))

    # each clock into both members of every pair
    clocks = []
    for clock in budget["clocks"]:
        for pair in budget["pairs"]:
            values = [between[frozenset((clock.lower(), net.lower()))] for net in pair]
            difference = mismatch(*values)
            floored = max(values) < budget["clock_floor"]
            failed = difference > budget["mismatch"] and not floored
            clocks.append(Row(f"{clock} to {' / '.join(pair)}", pair, values[0], values[1],
                              mismatch=difference, failures=("clock mismatch",) if failed else (),
                              floored=floored))
    return Report(rows, couplings, clocks, total)


def femto(farad, places=3):
    return "" if farad is None else f"{farad * 1e15:.{places}f}"


def table(report, budget=BUDGET):
    """Printable lines of a budget report."""
    lines = [f"{'net':<24}{'P fF':>9}{'N fF':>9}{'budget fF':>11}{'mismatch %':>12}  verdict"]
    sections = (("", report.rows, 3), ("coupling", report.couplings + report.clocks, 4))
    for heading, rows, places in sections:
        if heading:
            lines.append(heading)
        for row in rows:
            share = "" if row.mismatch is None else f"{row.mismatch * 100:.2f}"
            verdict = "pass" if row.passed else f"FAIL ({', '.join(row.failures)})"
            if row.floored:
                verdict += ", below floor"
            lines.append(f"{row.name:<24}{femto(row.positive, places):>9}{femto(row.negative, places):>9}"
                         f"{femto(row.budget):>11}{share:>12}  {verdict}")
    every = report.every_row()
    failed = sum(not row.passed for row in every)
    lines += [
        f"total of every capacitor {report.total * 1e15:.3f} fF",
        f"note: The mismatch limit is {budget['mismatch'] * 100:g} %. A clock coupling below "
        f"{budget['clock_floor'] * 1e15:g} fF into both nets of a pair counts as equal, "
        "because extraction rounds such small values.",
        f"{failed} of {len(every)} rows fail",
    ]
    return lines


def figures(report, budget=BUDGET):
    """Sign-off figures of a budget report as (name, value), in fF, as a ratio or in %."""
    limits = {net.lower(): farad for net, farad in budget["nets"].items()}
    values = []
    ratios = []
    for row in report.rows:
        for net, farad in zip(row.nets, (row.positive, row.negative)):
            values.append((f"wiring_{net.lower()}", farad * 1e15))
            if net.lower() in limits:
                ratios.append(farad / limits[net.lower()])
    settled = [row.mismatch for row in report.clocks if not row.floored]
    values += [
        ("wiring_worst_ratio", max(ratios)),
        ("wiring_coupling_op_on", max(row.positive for row in report.couplings) * 1e15),
        ("wiring_mismatch_pct", max(row.mismatch for row in report.rows if row.mismatch is not None) * 100),
        ("wiring_clock_mismatch_pct", max(settled, default=0.0) * 100),
        ("wiring_total", report.total * 1e15),
        ("wiring_failed_rows", sum(not row.passed for row in report.every_row())),
    ]
    return values


def command_budget(arguments):
    status = 0
    for netlist in arguments.netlist:
        print(f"python3 bench/wiring.py budget {netlist}", flush=True)
        try:
            report = budget_report(netlist, cell=arguments.cell)
        except WiringError as error:
            print(f"budget failed: {error}", file=sys.stderr, flush=True)
            status = 2
            continue
        for line in table(report):
            print(line, flush=True)
        print(flush=True)
        if not all(row.passed for row in report.every_row()):
            status = max(status, 1)
    return status


def command_figures(arguments):
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("figures failed: no netlist and no SIGNOFF_NETLIST", file=sys.stderr, flush=True)
        return 2
    try:
        report = budget_report(netlist, cell=arguments.cell)
    except WiringError as error:
        print(f"figures failed: {error}", file=sys.stderr, flush=True)
        return 2
    for name, value in figures(report):
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring budget of the comparator from an extracted netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    budget = commands.add_parser("budget", help="print the budget table, exit 1 on a failing row")
    budget.add_argument("netlist", nargs="+")
    budget.add_argument("--cell", help="read only this subcircuit of each file")
    figure = commands.add_parser("figures", help="print name = value lines for sign-off")
    figure.add_argument("netlist", nargs="?", help="in place of $SIGNOFF_NETLIST")
    figure.add_argument("--cell", help="read only this subcircuit")
    arguments = parser.parse_args(argv)
    return {"budget": command_budget, "figures": command_figures}[arguments.command](arguments)


if __name__ == "__main__":
    sys.exit(main())
