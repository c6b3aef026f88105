"""Extracted wiring capacitance on each net of a cell, from Magic's netlist."""

from __future__ import annotations

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    """The netlist cannot give a figure."""


def parse_value(text: str) -> float:
    """A SPICE capacitance such as 1.7e-15, 1.7f or 1.7fF, in farads."""
    body = text.lower()
    if body.endswith("f") and len(body) > 1 and body[-2] in SUFFIXES:
        body = body[:-1]
    scale = 1.0
    if body and body[-1] in SUFFIXES:
        scale = SUFFIXES[body[-1]]
        body = body[:-1]
    try:
        return float(body) * scale
    except ValueError:
        raise WiringError(f"capacitance {text!r} is not a number") from None


def wiring_by_net(lines, cell: str) -> Counter:
    """Sums the plain capacitors inside .subckt CELL onto both of their nets.

    Devices (MIMs are X lines) are not wiring and are left out. A capacitor line that does not read
    as name, two nets and a value fails, as does a cell that is missing or never closed."""
    totals: Counter = Counter()
    inside = found = False
    for number, raw in enumerate(lines, 1):
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            if inside:
                return totals
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4 or "=" in fields[3]:
            raise WiringError(f"line {number}: {raw.strip()!r} is not a capacitor with two nets and a value")
        value = parse_value(fields[3])
        if value < 0:
            raise WiringError(f"line {number}: negative capacitance {fields[3]}")
        first, second = fields[1], fields[2]
        totals[first] += value
        if second != first:
            totals[second] += value
    if not found:
        raise WiringError(f"no .subckt {cell} in the netlist")
    raise WiringError(f".subckt {cell} has no .ends")


def in_ff(totals: Counter, cell: str, nets: list[str]) -> dict[str, float]:
    """Each net's wiring in fF, named wiring_NET_ff; a net with none fails."""
    missing = [net for net in nets if net not in totals]
    if missing:
        raise WiringError(f"no wiring capacitance on {', '.join(missing)} in {cell}")
    return {f"wiring_{net}_ff": totals[net] * 1e15 for net in nets}


def report(path: Path, cell: str, nets: list[str]) -> dict[str, float]:
    if not path.is_file():
        raise WiringError(f"netlist {path} not found")
    with open(path) as stream:
        return in_ff(wiring_by_net(stream, cell), cell, nets)


def statements(lines) -> list[str]:
    """SPICE statements with continuation lines joined and comments dropped."""
    joined: list[str] = []
    for raw in lines:
        text = raw.split("$")[0].strip()
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            joined.append(text)
    return joined


def instances(lines, cell: str) -> list[tuple[str, list[str]]]:
    """The subcircuit calls inside .subckt CELL of a schematic, as (called cell, nets in port order)."""
    calls, inside, found = [], False, False
    for text in statements(lines):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif keyword == ".ends":
            if inside:
                return calls
        elif inside and keyword.startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            calls.append((nets[-1], nets[:-1]))
    if not found:
        raise WiringError(f"no .subckt {cell} in the schematic")
    raise WiringError(f".subckt {cell} has no .ends in the schematic")


def ports(lines, cell: str) -> list[str]:
    """The port names of .subckt CELL, continuation lines included."""
    for text in statements(lines):
        fields = text.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise WiringError(f"no .subckt {cell} in the netlist")


def between(netlist: list[str], schematic: list[str], top: str, blocks: list[str], nets: list[str]) -> dict[str, float]:
    """Wiring on the nets between blocks: the top cell's extraction less each block's own on its ports.

    A block's extracted ports follow its schematic's port order, so the calls in the top schematic map
    them onto the top's nets."""
    figures = in_ff(wiring_by_net(netlist, top), top, nets)
    inner = {net: 0.0 for net in nets}
    for called, connected in instances(schematic, top):
        if called not in blocks:
            continue
        names = ports(netlist, called)
        if len(names) != len(connected):
            raise WiringError(f"{called} has {len(names)} ports in the netlist and {len(connected)} in the call")
        own = wiring_by_net(netlist, called)
        for port, net in zip(names, connected):
            if net in inner:
                inner[net] += own[port]
    return {f"wiring_{net}_ff": figures[f"wiring_{net}_ff"] - inner[net] * 1e15 for net in nets}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--less", default="", metavar="BLOCK,BLOCK",
                        help="blocks whose own wiring on their ports is taken off the cell's")
    parser.add_argument("--schematic", help="the file with the cell's subcircuit, which maps block ports to nets")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)

    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    path = Path(netlist)
    try:
        if not path.is_file():
            raise WiringError(f"netlist {path} not found")
        lines = path.read_text().splitlines()
        totals = wiring_by_net(lines, args.cell)
        groups = {net[:-1]: numbered(totals, net[:-1]) for net in args.nets if net.endswith("*")}
        nets = [net for net in args.nets if not net.endswith("*")]
        nets += [member for members in groups.values() for member in members]
        if args.less:
            if not args.schematic:
                raise WiringError("--less needs --schematic")
            schematic = Path(args.schematic)
            if not schematic.is_file():
                raise WiringError(f"{schematic} not found")
            figures = between(lines, schematic.read_text().splitlines(), args.cell, args.less.split(","), nets)
        else:
            figures = in_ff(totals, args.cell, nets)
        for prefix, members in groups.items():
            figures[f"wiring_{prefix}_max_ff"] = max(figures.pop(f"wiring_{member}_ff") for member in members)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


def numbered(names, prefix: str) -> list[str]:
    """The nets PREFIX0, PREFIX1 and so on among names, in their numbers' order. A net given as PREFIX*
    prints only the largest of them, as wiring_PREFIX_max_ff."""
    found = sorted((name for name in names if re.fullmatch(rf"{re.escape(prefix)}\d+", name)),
                   key=lambda name: int(name[len(prefix):]))
    if not found:
        raise WiringError(f"no net {prefix}0, {prefix}1 and so on")
    return found


if __name__ == "__main__":
    sys.exit(main())
