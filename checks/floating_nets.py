#!/usr/bin/env python3
"""Floating-net check of one cell in a flat SPICE netlist, as Magic extracts it."""

import re
import sys
from pathlib import Path

# Nets are grouped through elements that conduct at DC. A group that holds no port, global net or
# ground has no operating point of its own, and a simulator then leans on gmin or stops as singular.
GROUND = {"0", "gnd"}
FLOAT_MARKER = 1e12        # ohm; signoff ties netless metal down with 1e15 ohm, which is no DC path
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# kit devices by model, each as the terminal groups that conduct at DC. A MOS counts by its channel
# alone, because a bulk junction at zero bias holds a net no better than gmin.
KINDS = [
    (re.compile(r"(^|__)cap_mim_m3_[12]$"), 2, []),
    (re.compile(r"(^|__)\w*fet\w*$"), 4, [(0, 2)]),
    (re.compile(r"(^|__)res_\w+$"), None, [(0, 1)]),
    (re.compile(r"(^|__)diode_\w+$"), 2, [(0, 1)]),
]


class InputError(Exception):
    pass


def logical_lines(text):
    """Lower-case SPICE lines with comments dropped, continuations joined and `key = value` closed up."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|(?:^|\s)\$", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def cell_body(lines, cell):
    """Ports and element lines of the .subckt of that name, and the names of every .subckt in the file."""
    cell = cell.lower()
    defined = [line.split()[1] for _, line in lines if line.startswith(".subckt ") and len(line.split()) > 1]
    if defined.count(cell) > 1:
        raise InputError(f".subckt {cell} is defined {defined.count(cell)} times")
    starts = [index for index, (_, line) in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if not starts:
        raise InputError(f"no .subckt {cell}")
    start = starts[0]
    ports = [field for field in lines[start][1].split()[2:] if "=" not in field]
    for index in range(start + 1, len(lines)):
        number, line = lines[index]
        fields = line.split()
        if fields[0] == ".ends":
            if len(fields) > 1 and fields[1] != cell:
                raise InputError(f"line {number}: .ends {fields[1]} closes .subckt {cell}")
            return ports, lines[start + 1:index], set(defined)
        if fields[0] == ".subckt":
            raise InputError(f"line {number}: .subckt inside {cell}")
    raise InputError(f".subckt {cell} has no .ends")


def global_nets(lines):
    return {net for _, line in lines if line.startswith(".global") for net in line.split()[1:]}


def ohms(number, text):
    found = VALUE.match(text)
    if not found:
        raise InputError(f"line {number}: resistance {text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def element(number, line, subcircuits):
    """Nets of one element line, and the groups of them that conduct at DC."""
    fields = line.split()
    name, kind = fields[0], fields[0][0]
    nodes = [field for field in fields[1:] if "=" not in field]
    if kind in "rcliv":
        if len(nodes) < 3:
            raise InputError(f"line {number}: {name} needs two nets and a value")
        nets = nodes[:2]
        conducts = kind in "lv" or kind == "r" and ohms(number, nodes[2]) < FLOAT_MARKER
        return nets, [nets] if conducts else []
    if kind == "m":
        if len(nodes) < 5:
            raise InputError(f"line {number}: {name} needs four nets and a model")
        return nodes[:4], [[nodes[0], nodes[2]]]
    if kind == "x":
        if len(nodes) < 2:
            raise InputError(f"line {number}: {name} needs nets and a model")
        return kit_device(number, name, nodes[:-1], nodes[-1], subcircuits)
    if kind == ".":
        raise InputError(f"line {number}: {fields[0]} is not read inside a cell")
    raise InputError(f"line {number}: element {name} of an unknown kind")


def kit_device(number, name, nets, model, subcircuits):
    if model in subcircuits:
        raise InputError(f"line {number}: {name} calls .subckt {model}, and the check reads flat netlists only")
    for pattern, count, groups in KINDS:
        if pattern.search(model):
            if count is not None and len(nets) != count:
                raise InputError(f"line {number}: {name} ({model}) has {len(nets)} nets, not {count}")
            if len(nets) < 2:
                raise InputError(f"line {number}: {name} ({model}) has {len(nets)} nets")
            return nets, [[nets[index] for index in group] for group in groups]
    raise InputError(f"line {number}: {name} is a {model}, which the check does not read")


def floating(text, cell):
    """Nets of the cell that no DC path joins to a port, a global net or ground, with their elements."""
    lines = logical_lines(text)
    ports, body, subcircuits = cell_body(lines, cell)
    if not body:
        raise InputError(f".subckt {cell} holds no element")
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    elements = {}
    for number, line in body:
        nets, groups = element(number, line, subcircuits)
        for net in nets:
            root(net)
            elements.setdefault(net, []).append(line.split()[0])
        for group in groups:
            for net in group[1:]:
                parent[root(net)] = root(group[0])
    anchored = {root(net) for net in set(ports) | global_nets(lines) | GROUND}
    return {net: names for net, names in sorted(elements.items()) if root(net) not in anchored}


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
        print(f"{cell} {net}: no DC path to a port or ground ({shown})")
    print(f"floating_nets: {'FAIL' if nets else 'PASS'} {cell}")
    return 1 if nets else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
