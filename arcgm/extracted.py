"""Flat netlists as `signoff extract` writes them, read for junction and wiring figures by net."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import layout, netlist
from . import sizing as sizing_file

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/telescopic_ota.toml")
LIMITS = Path("signoff/telescopic_ota.limits.toml")
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
PARAMETERS = {"ad", "as", "pd", "ps", "w", "l"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)$")


class ExtractedError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    values: dict           # ad, as (um2), pd, ps, w, l (um)

    @property
    def shorted(self):
        """A dummy finger: drain, gate and source on one net."""
        return self.drain == self.gate == self.source


@dataclass
class Netlist:
    cell: str
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)    # (net, net, fF)


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractedError(f"extracted netlist {path} cannot be read: {error}") from error
    return parse(text, cell, str(path))


def parse(text, cell, where="netlist"):
    """The transistors and capacitors of one .subckt. Every line must be read: a comment, the .subckt and
    its .ends, a kit transistor, a capacitor, or one of the resistors that signoff puts on the substrate."""
    found, inside, closed = Netlist(cell), False, False
    for number, line in enumerate(text.lower().splitlines(), 1):
        fields = line.split()
        at = f"{where} line {number}"
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and not inside and not closed:
            if fields[1:2] != [cell]:
                raise ExtractedError(f"{at}: .subckt {' '.join(fields[1:2])} is not cell {cell}")
            inside = True
        elif fields[0] == ".ends" and inside:
            if fields[1:] not in ([], [cell]):
                raise ExtractedError(f"{at}: {line.strip()} closes .subckt {cell}")
            inside, closed = False, True
        elif inside and fields[0][0] == "x":
            found.transistors.append(_transistor(fields, at))
        elif inside and fields[0][0] == "c":
            found.capacitors.append(_capacitor(fields, at))
        elif inside and fields[0][0] == "r" and len(fields) == 4:
            continue
        else:
            raise ExtractedError(f"{at}: {line.strip()!r} is not read")
    if not closed:
        raise ExtractedError(f"{where}: no complete .subckt {cell}")
    return found


def _transistor(fields, at):
    nodes = [item for item in fields[1:] if "=" not in item]
    if len(nodes) != 5 or nodes[4] not in MODELS:
        raise ExtractedError(f"{at}: {fields[0]} must be four nets and one of {', '.join(sorted(MODELS))}")
    values = {}
    for item in (item for item in fields[1:] if "=" in item):
        key, _, text = item.partition("=")
        if key not in PARAMETERS:
            raise ExtractedError(f"{at}: {fields[0]} has {key}=, which is not read")
        values[key] = _number(text, f"{at}: {fields[0]} {key}")
    missing = sorted(PARAMETERS - set(values))
    if missing:
        raise ExtractedError(f"{at}: {fields[0]} has no {', '.join(missing)}")
    return Transistor(fields[0], nodes[0], nodes[1], nodes[2], nodes[4], values)


def _capacitor(fields, at):
    if len(fields) != 4:
        raise ExtractedError(f"{at}: {fields[0]} must be two nets and a value")
    return fields[1], fields[2], _number(fields[3], f"{at}: {fields[0]}") * 1e15


def _number(text, what):
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"{what} = {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def diffusion(found, net, dummies=True):
    """AD plus AS (um2) and PD plus PS (um) of every terminal on the net, as a simulator sums them."""
    area = perimeter = 0.0
    for device in found.transistors:
        if device.shorted and not dummies:
            continue
        for terminal, size, edge in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if terminal == net:
                area += device.values[size]
                perimeter += device.values[edge]
    return area, perimeter


def wiring_ff(found, net):
    """fF from the net to each other net."""
    by_net = {}
    for first, second, value in found.capacitors:
        if net in (first, second) and first != second:
            other = second if first == net else first
            by_net[other] = by_net.get(other, 0.0) + value
    return by_net


def extract(cells, folder, sizing=sizing_file.DEFAULT_SIZING, cores=1, root=ROOT):
    """Write the cells' layouts and netlists into a scratch project in folder and run signoff extract there.
    Returns the extracted netlist of each cell."""
    if shutil.which("signoff") is None:
        raise ExtractedError("signoff is not on PATH, so nothing can be extracted")
    folder = Path(folder)
    table = sizing_file.load(Path(root) / sizing)
    for cell in cells:
        layout.write(cell, table, folder / "build" / "gds")
        netlist.write(cell, table, folder / "build" / "netlist")
    for config in (CONFIG, LIMITS):
        (folder / config).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(root) / config, folder / config)
    command = ["signoff", "extract", str(CONFIG), *cells, "-j", str(cores)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    if run.returncode:
        tail = (run.stdout + run.stderr).strip().splitlines()[-5:]
        raise ExtractedError(f"{' '.join(command)} stopped with {run.returncode}: " + " / ".join(tail))
    paths = {cell: folder / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise ExtractedError(f"signoff extract wrote no {path}")
    return paths
