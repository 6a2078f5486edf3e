#!/usr/bin/env python3
"""Moves the MOS gates on one net of a cell to a net of their own, so a loop-gain probe can sit between the two."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
VALUE = re.compile(r"^(?:[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*|\{[^{}]+\})$", re.IGNORECASE)
COMMENT = re.compile(r";|(?:^|\s)\$")


class ProbeError(Exception):
    pass


@dataclass
class Token:
    line: int
    start: int
    end: int
    text: str


@dataclass
class Statement:
    number: int
    lines: list
    tokens: list

    def words(self):
        return [token.text.lower() for token in self.tokens]


@dataclass
class Element:
    statement: Statement
    name: str
    kind: str
    nets: list
    model: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: bool
    body: list = field(default_factory=list)


def statements(lines):
    """Statements with their tokens' places in the physical lines, continuations joined, comments dropped."""
    found = []
    for index, raw in enumerate(lines):
        code = COMMENT.split(raw)[0]
        tokens = [Token(index, match.start(), match.end(), match.group()) for match in re.finditer(r"\S+", code)]
        if not tokens or tokens[0].text.startswith("*"):
            continue
        if tokens[0].text.startswith("+"):
            if not found:
                raise ProbeError(f"line {index + 1}: a continuation with no line before it")
            first = tokens.pop(0)
            if first.text != "+":
                tokens.insert(0, Token(index, first.start + 1, first.end, first.text[1:]))
            found[-1].lines.append(index)
            found[-1].tokens.extend(tokens)
        else:
            found.append(Statement(index + 1, [index], tokens))
    return found


def positional(tokens):
    """How many tokens come before the first `key=value`, however it is spaced."""
    for index, token in enumerate(tokens):
        following = tokens[index + 1].text if index + 1 < len(tokens) else ""
        if "=" in token.text or following.startswith("="):
            return index
    return len(tokens)


def element(statement, subcircuits):
    words = statement.words()
    tokens = statement.tokens
    name, letter = words[0], words[0][0]
    count = positional(tokens)
    where = f"line {statement.number}: {tokens[0].text}"
    if letter in "crl":
        if count != 4 or not VALUE.match(words[3]):
            raise ProbeError(f"{where} is not `{letter.upper()}name net net value`")
        return Element(statement, name, "other", tokens[1:3])
    if letter == "d":
        if count != 4:
            raise ProbeError(f"{where} is not `Dname net net model`")
        return Element(statement, name, "other", tokens[1:3], words[3])
    if letter == "m":
        if count != 6:
            raise ProbeError(f"{where} has {count - 2} nets, not the four of a MOS")
        return Element(statement, name, "mos", tokens[1:5], words[5])
    if letter == "x":
        if count < 3:
            raise ProbeError(f"{where} needs nets and a model")
        model, nets = words[count - 1], tokens[1:count - 1]
        if model in subcircuits:
            ports = subcircuits[model].ports
            if len(nets) != len(ports):
                raise ProbeError(f"{where} gives {len(nets)} nets to .subckt {model} of {len(ports)} ports")
            return Element(statement, name, "instance", nets, model)
        if not model.startswith(KIT):
            raise ProbeError(f"{where} calls {model}, which is neither a kit device nor a .subckt of the netlist")
        if "fet" in model:
            if len(nets) != 4:
                raise ProbeError(f"{where} ({model}) has {len(nets)} nets, not d g s b")
            return Element(statement, name, "mos", nets, model)
        return Element(statement, name, "other", nets, model)
    raise ProbeError(f"{where} is an element of a kind that the probe does not read")


def subcircuits(found):
    """Every .subckt of the netlist with its elements. A line outside them, or of a kind not read, is an error."""
    headers = {}
    for statement in found:
        words = statement.words()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"line {statement.number}: .subckt with no name")
            if words[1] in headers:
                raise ProbeError(f"line {statement.number}: .subckt {words[1]} is defined twice")
            count = positional(statement.tokens)
            headers[words[1]] = Subcircuit(words[1], words[2:count], count < len(words))
    open_cell = None
    for statement in found:
        words = statement.words()
        if words[0] == ".subckt":
            if open_cell:
                raise ProbeError(f"line {statement.number}: .subckt inside .subckt {open_cell.name}")
            open_cell = headers[words[1]]
        elif words[0] == ".ends":
            if not open_cell:
                raise ProbeError(f"line {statement.number}: .ends with no .subckt open")
            if len(words) > 1 and words[1] != open_cell.name:
                raise ProbeError(f"line {statement.number}: .ends {words[1]} closes .subckt {open_cell.name}")
            open_cell = None
        elif words[0] == ".end" and not open_cell:
            continue
        elif not open_cell:
            raise ProbeError(f"line {statement.number}: {statement.tokens[0].text} outside a .subckt")
        elif words[0].startswith("."):
            raise ProbeError(f"line {statement.number}: {statement.tokens[0].text} is not read inside a .subckt")
        else:
            open_cell.body.append(element(statement, headers))
    if open_cell:
        raise ProbeError(f".subckt {open_cell.name} has no .ends")
    return headers


def gate_ports(cells, name, seen=()):
    """Indices of the ports of a .subckt that reach a MOS gate, through its own instances too."""
    if name in seen:
        raise ProbeError(f".subckt {name} calls itself")
    cell = cells[name]
    reached = set()
    for part in cell.body:
        nets = [token.text.lower() for token in part.nets]
        if part.kind == "mos":
            reached.add(nets[1])
        elif part.kind == "instance":
            inner = gate_ports(cells, part.model, seen + (name,))
            reached.update(nets[index] for index in inner)
    return {index for index, port in enumerate(cell.ports) if port in reached}


def rewritten(lines, statement, replace):
    """The statement's physical lines with some of its tokens replaced, everything else kept."""
    edits = {}
    for index, token in enumerate(statement.tokens):
        if index in replace:
            edits.setdefault(token.line, []).append((token.start, token.end, replace[index]))
    result = []
    for line in statement.lines:
        text = lines[line]
        for start, end, new in sorted(edits.get(line, []), reverse=True):
            text = text[:start] + new + text[end:]
        result.append(text)
    return result


class Probe:
    def __init__(self, lines, cells, net, gate_net):
        self.lines, self.cells, self.net, self.gate_net = lines, cells, net, gate_net
        self.moved = []
        self.made_nets = set()

    # A gate on a piece NET__N of an RC-extracted net moves too, so the wire resistance between cmfb
    # and the gates is left out of the loop.
    def on_net(self, name):
        name = name.lower()
        return name == self.net or name.startswith(self.net + "__")

    def reaches_gate(self, part, nets):
        inner = gate_ports(self.cells, part.model)
        return any(self.on_net(nets[index]) for index in inner)

    def device(self, part, name, nets):
        """The replacements for one element of the cell being written: its name, nets and a moved gate."""
        replace = {0: name}
        for index, net in enumerate(nets):
            replace[1 + index] = net
        if part.kind == "mos" and self.on_net(nets[1]):
            replace[2] = self.gate_net
            self.moved.append(name)
        return replace

    def expand(self, part, nets, path):
        """Lines of one instance written out in its parent, internal nets and names prefixed as ngspice does."""
        cell = self.cells[part.model]
        if cell.parameters or positional(part.statement.tokens) < len(part.statement.tokens):
            raise ProbeError(f"line {part.statement.number}: {path} passes parameters, which the probe can't expand")
        mapping = dict(zip(cell.ports, nets))
        output = []
        for inner in cell.body:
            inner_nets = []
            for token in inner.nets:
                key = token.text.lower()
                if key in mapping:
                    inner_nets.append(mapping[key])
                elif key in GROUND:
                    inner_nets.append(token.text)
                else:
                    inner_nets.append(f"{path}.{token.text}")
                    self.made_nets.add(inner_nets[-1].lower())
            own = inner.statement.tokens[0].text
            name = f"{path}.{own}" if inner.name[0] == "x" else f"{own[0]}.{path}.{own}"
            if inner.kind == "instance" and self.reaches_gate(inner, inner_nets):
                output += self.expand(inner, inner_nets, name)
            else:
                output += rewritten(self.lines, inner.statement, self.device(inner, name, inner_nets))
        return output


def probe(text, cell="telescopic_ota", net="cmfb", gate_net="cmfb_gate"):
    """The netlist with every MOS gate on `net` of `cell` moved to `gate_net`, and the names of those devices."""
    lines = text.splitlines(keepends=True)
    cells = subcircuits(statements(lines))
    top = cells.get(cell.lower())
    if top is None:
        raise ProbeError(f"the netlist has no .subckt {cell}")
    net, gate_net = net.lower(), gate_net.lower()
    present = set(top.ports) | {token.text.lower() for part in top.body for token in part.nets}
    if net not in present:
        raise ProbeError(f".subckt {cell} has no net {net}")
    if gate_net in present:
        raise ProbeError(f".subckt {cell} already has a net {gate_net}")

    work = Probe(lines, cells, net, gate_net)
    replaced = {}
    for part in top.body:
        nets = [token.text for token in part.nets]
        if part.kind == "instance" and work.reaches_gate(part, nets):
            replaced.update({line: [] for line in part.statement.lines})
            replaced[part.statement.lines[0]] = work.expand(part, nets, part.statement.tokens[0].text)
        elif part.kind == "mos" and work.on_net(nets[1]):
            edited = rewritten(lines, part.statement, {2: gate_net})
            replaced.update({line: [text] for line, text in zip(part.statement.lines, edited)})
            work.moved.append(part.statement.tokens[0].text)

    clashes = sorted(work.made_nets & present)
    if clashes:
        raise ProbeError(f"written-out nets {', '.join(clashes)} are already nets of .subckt {cell}")
    if not work.moved:
        raise ProbeError(f"no MOS gate of .subckt {cell} is on {net}")
    output = []
    for index, line in enumerate(lines):
        output += replaced.get(index, [line])
    return "".join(output), work.moved


def main(argv):
    parser = argparse.ArgumentParser(description="Moves the MOS gates on a net to a net of their own.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="telescopic_ota")
    parser.add_argument("--net", default="cmfb")
    parser.add_argument("--gate-net", default="cmfb_gate")
    arguments = parser.parse_args(argv)
    try:
        text, moved = probe(arguments.netlist.read_text(), arguments.cell, arguments.net, arguments.gate_net)
    except (OSError, UnicodeDecodeError, ProbeError) as error:
        print(f"cmfb_probe: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"cmfb_probe: the gates of {len(moved)} devices moved from {arguments.net} to {arguments.gate_net}: "
          f"{' '.join(moved)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
