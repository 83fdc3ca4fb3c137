"""Wiring capacitance of the nets between blocks: the macro's extraction less its leaves' own."""

import argparse
import re
import sys
from pathlib import Path

from kudlna.gate_resistance import GateResistanceError, _logical_lines, _subckt_span

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class WireLoadError(ValueError):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise WireLoadError(f"unreadable capacitance {text!r}")
    suffix = match[2].lower()
    if suffix and suffix[0] not in UNITS:
        raise WireLoadError(f"unknown unit in capacitance {text!r}")
    return float(match[1]) * (UNITS[suffix[0]] if suffix else 1.0)


def subcircuit(path, cell):
    """Ports and lines of one subcircuit of a netlist."""
    lines = _logical_lines(Path(path).read_text())
    try:
        start, end = _subckt_span(lines, cell)
    except GateResistanceError as error:
        raise WireLoadError(f"{path}: {error}") from None
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, lines[start + 1:end]


def net_capacitance(path, cell):
    """Total extracted capacitance on each net of a cell, in fF, every capacitor counted at both its ends."""
    _, lines = subcircuit(path, cell)
    totals = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise WireLoadError(f"{path}: unreadable capacitor {line.strip()!r}")
        first, second = fields[1].lower(), fields[2].lower()
        if first == second:
            continue
        value = farads(fields[3]) * 1e15
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise WireLoadError(f"{path}: {cell} holds no capacitor")
    return totals


def instances(schematic, cell):
    """Each leaf instance of the macro's schematic: its cell and its nets in port order."""
    _, lines = subcircuit(schematic, cell)
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found[fields[0].lower()] = (fields[-1], [net.lower() for net in fields[1:-1]])
    if not found:
        raise WireLoadError(f"{schematic}: {cell} has no instance")
    return found


def strap_loads(macro, schematic, leaves, cell="kudlna_macro"):
    """Capacitance that the assembly adds to each net joining two or more leaf ports, in fF.

    leaves maps a leaf cell to its own extracted netlist.
    """
    macro_totals = net_capacitance(macro, cell)
    joined = {}
    own = {}
    for name, (leaf, nets) in instances(schematic, cell).items():
        if leaf not in leaves:
            raise WireLoadError(f"no extraction of {leaf} was given")
        ports, _ = subcircuit(leaves[leaf], leaf)
        if len(ports) != len(nets):
            raise WireLoadError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {leaf}")
        totals = net_capacitance(leaves[leaf], leaf)
        for port, net in zip(ports, nets):
            joined.setdefault(net, []).append((name, port))
            own[net] = own.get(net, 0.0) + totals.get(port.lower(), 0.0)
    loads = {}
    for net, ports in joined.items():
        if len(ports) < 2 or net in ("vdd", "vss"):
            continue
        if net not in macro_totals:
            raise WireLoadError(f"{macro}: no capacitance on {net}")
        loads[net] = macro_totals[net] - own[net]
    return loads


def core_loads(path="cells/kudlna.sp", cell="kudlna_core"):
    """The wire loads that kudlna_core puts on its nets, in fF."""
    _, lines = subcircuit(path, cell)
    loads = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("cw_"):
            if len(fields) < 4:
                raise WireLoadError(f"{path}: unreadable wire load {line.strip()!r}")
            loads[fields[1].lower()] = farads(fields[3]) * 1e15
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.wireload")
    parser.add_argument("--macro", required=True, help="the macro's extracted netlist")
    parser.add_argument("--schematic", default="cells/kudlna_macro.sp")
    parser.add_argument("--core", default="cells/kudlna.sp", help="the netlist that holds kudlna_core")
    parser.add_argument("--leaf", action="append", default=[], metavar="CELL=NETLIST",
                        help="a leaf's own extracted netlist")
    args = parser.parse_args(argv)
    try:
        leaves = dict(item.split("=", 1) for item in args.leaf)
        loads = strap_loads(args.macro, args.schematic, leaves)
        core = core_loads(args.core)
    except (OSError, ValueError) as error:
        print(f"kudlna.wireload: {error}", file=sys.stderr)
        return 1
    print("| net | macro's extraction (fF) | kudlna_core (fF) |")
    print("|---|---|---|")
    for net in sorted(loads):
        held = f"{core[net]:.1f}" if net in core else "none"
        print(f"| {net.upper()} | {loads[net]:.1f} | {held} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
