"""Batch ngspice runs in their own folders, and the binary raw files they write."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .grid import LutError

DECK = "deck.spice"
LOG = "ngspice.log"

# Any line with an error or a warning fails the run. ngspice goes on after many errors and exits 0,
# and it only warns when a saved or printed vector is missing.
ERROR_LINE = re.compile(r"error|warning", re.IGNORECASE)

# BSIM4's parameter check warns about the slightly negative DIBL coefficient of some of the kit's
# ss bins and then simulates with it, so that one message is let through
KIT_NOTICES = (re.compile(r"^Warning: Eta0 = -?[0-9.eE+-]+ is negative\.$"),)


def problems(log_text):
    """The lines of an ngspice log that fail the run."""
    lines = (line.strip() for line in log_text.splitlines())
    return [line for line in lines
            if ERROR_LINE.search(line) and not any(notice.match(line) for notice in KIT_NOTICES)]


def run(deck_text, folder):
    """Run one deck in `folder` on one thread and return the folder; a failed run raises LutError."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LutError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # a seed for the kit's mismatch draws must be an .option of the deck itself
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / DECK).write_text(deck_text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with (folder / LOG).open("w") as log:
        result = subprocess.run([ngspice, "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)

    errors = problems((folder / LOG).read_text(errors="replace"))
    if result.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise LutError(f"ngspice failed on {folder / DECK} (exit {result.returncode}): {first}; see {folder / LOG}")
    return folder


@dataclass
class Plot:
    name: str
    variables: list
    data: np.ndarray       # points x variables

    def column(self, name):
        try:
            return self.data[:, self.variables.index(name)]
        except ValueError:
            raise LutError(f"plot '{self.name}' has no vector {name}") from None


def _header(blob, start, path):
    fields, variables = {}, []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise LutError(f"raw file {path} ends inside a header")
        line = blob[position:end].decode("ascii", errors="replace")
        position = end + 1
        if line == "Binary:":
            return fields, variables, position
        if line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or not parts[1].isdigit():
                raise LutError(f"raw file {path} has a garbled variable line: {line!r}")
            variables.append(parts[2])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise LutError(f"raw file {path} has a garbled header line: {line!r}")
        fields[key.strip()] = value.strip()


def _count(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise LutError(f"raw file {path} has no usable '{key}' line") from None


def read_raw(path):
    """Every plot of a binary raw file written by ngspice, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"raw file {path} is not there")
    blob = path.read_bytes()
    plots, position = [], 0
    while position < len(blob):
        fields, variables, position = _header(blob, position, path)
        if fields.get("Flags") != "real":
            raise LutError(f"raw file {path} holds flags {fields.get('Flags')!r}, only real data is read")
        count = _count(fields, "No. Variables", path)
        points = _count(fields, "No. Points", path)
        if len(variables) != count:
            raise LutError(f"raw file {path} lists {len(variables)} variables but declares {count}")
        size = 8 * count * points
        if position + size > len(blob):
            raise LutError(f"raw file {path} is truncated: plot '{fields.get('Plotname')}' needs {size} bytes")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        plots.append(Plot(fields.get("Plotname", ""), variables, data.copy()))
        position += size
    if not plots:
        raise LutError(f"raw file {path} holds no plot")
    return plots
