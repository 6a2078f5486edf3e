#!/usr/bin/env python3
"""Floating-net check of one cell in a flat SPICE netlist, as Magic extracts it."""

import re
import sys
from pathlib import Path

# Terminals that carry no DC current. A net reached only through them has no
# operating point, and a simulator then leans on gmin or stops as singular.
CAPACITOR = re.compile(r"(^|__)cap_mim_m3_[12]$", re.IGNORECASE)
MOSFET = re.compile(r"(^|__)[np]fet_", re.IGNORECASE)
MOS_GATE = 1
GROUND = {"0", "gnd"}


class InputError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def cell_body(lines, cell):
    """Ports and element lines of the .subckt of that name."""
    start = None
    for index, (number, line) in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if start is not None:
                raise InputError(f"line {number}: a second .subckt {cell}")
            start = index
    if start is None:
        raise InputError(f"no .subckt {cell}")
    ports = [field for field in lines[start][1].split()[2:] if "=" not in field]
    for index in range(start + 1, len(lines)):
        number, line = lines[index]
        word = line.split()[0].lower()
        if word == ".ends":
            return ports, lines[start + 1:index]
        if word == ".subckt":
            raise InputError(f"line {number}: .subckt inside {cell}")
    raise InputError(f".subckt {cell} has no .ends")


def terminals(number, line):
    """(net, carries DC) for each terminal of one element line."""
    fields = line.split()
    name = fields[0]
    kind = name[0].upper()
    nodes = [field for field in fields[1:] if "=" not in field]
    if kind in "RCLVI":
        if len(nodes) < 3:
            raise InputError(f"line {number}: {name} needs two nets and a value")
        return [(net, kind != "C") for net in nodes[:2]]
    if kind == "M":
        if len(nodes) < 5:
            raise InputError(f"line {number}: {name} needs four nets and a model")
        return [(net, index != MOS_GATE) for index, net in enumerate(nodes[:4])]
    if kind == "X":
        if len(nodes) < 2:
            raise InputError(f"line {number}: {name} needs nets and a model")
        model, nets = nodes[-1], nodes[:-1]
        if CAPACITOR.search(model):
            if len(nets) != 2:
                raise InputError(f"line {number}: {name} is a capacitor with {len(nets)} nets")
            return [(net, False) for net in nets]
        if MOSFET.search(model):
            if len(nets) != 4:
                raise InputError(f"line {number}: {name} is a transistor with {len(nets)} nets")
            return [(net, index != MOS_GATE) for index, net in enumerate(nets)]
        return [(net, True) for net in nets]
    if kind == ".":
        raise InputError(f"line {number}: {fields[0]} is not read inside a cell")
    raise InputError(f"line {number}: element {name} of an unknown kind")


def floating(text, cell):
    """Nets of the cell, other than its ports and ground, with no terminal that carries DC."""
    ports, body = cell_body(logical_lines(text), cell)
    if not body:
        raise InputError(f".subckt {cell} holds no element")
    seen = {}
    for number, line in body:
        for net, direct in terminals(number, line):
            found = seen.setdefault(net, [False, []])
            found[0] |= direct
            found[1].append(line.split()[0])
    outside = set(ports) | GROUND
    return {net: names for net, (direct, names) in sorted(seen.items()) if not direct and net not in outside}


def main(argv):
    if len(argv) != 3:
        print("usage: floating_nets.py NETLIST CELL", file=sys.stderr)
        return 2
    path, cell = Path(argv[1]), argv[2]
    try:
        text = path.read_text()
        nets = floating(text, cell)
    except (OSError, UnicodeDecodeError, InputError) as error:
        print(f"{path}: {error}")
        print("floating_nets: ERROR")
        return 2
    for net, names in nets.items():
        names = list(dict.fromkeys(names))
        shown = " ".join(names[:6]) + (" ..." if len(names) > 6 else "")
        print(f"{cell} {net}: only capacitor plates and gates ({shown})")
    print(f"floating_nets: {'FAIL' if nets else 'PASS'} {cell}")
    return 1 if nets else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
