"""Running `arcgm size` and writing what it found."""

import sys
from contextlib import suppress
from pathlib import Path

from . import headroom, size
from . import sizing as sizing_file
from . import spec as spec_file
from .devices import Kit
from .layout.drawing import LayoutError
from .lut.grid import LutError, OutsideTablesError
from .telescopic import SizingStepError


# what the spec, the tables, the flow or the generator can refuse
REFUSALS = (spec_file.SpecError, LutError, SizingStepError, sizing_file.SizingError, LayoutError)


def _fail(message):
    print(f"arcgm size: {message}", file=sys.stderr)
    return 1


def refusal(error):
    if isinstance(error, OutsideTablesError):
        return f"the design asks the tables for a bias they do not hold: {error}"
    if isinstance(error, LutError):
        return f"{error} (make lut builds the tables)"
    return str(error)


def write_sizing(path, content):
    path = Path(path)
    if not path.name or path.is_dir():
        raise sizing_file.SizingError(f"--out {path} is a folder, not a file")
    # replacing a device or a pipe would put a regular file in its place
    if path.exists() and not path.is_file():
        raise sizing_file.SizingError(f"--out {path} is not a regular file")
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(content)
        partial.replace(path)
    except OSError as error:
        with suppress(OSError):
            partial.unlink()
        raise sizing_file.SizingError(f"cannot write {path}: {error}") from error


def main(arguments):
    try:
        spec = spec_file.load(arguments.spec)
        result = size.run(spec, Kit(arguments.tables))
    except REFUSALS as error:
        return _fail(refusal(error))

    print(headroom.table(result.verdict))
    if not result.verdict.fits:
        return 1
    print(size.summary(result, spec))
    shortfalls = result.shortfalls(spec)
    if shortfalls:
        return _fail("the sized stack fails its checks at the corners:\n  " + "\n  ".join(shortfalls))
    misses = result.misses(spec)
    for binding, text in misses:
        if not binding:
            print(f"short (stretch): {text}")
    binding = [text for is_binding, text in misses if is_binding]
    if binding:
        return _fail("the predictions miss binding targets:\n  " + "\n  ".join(binding))
    content = size.text(spec, result, arguments.spec)
    # the written file must read back as the netlist and layout commands read it
    try:
        sizing = sizing_file.parse_text(content)
        sizing_file.parts(sizing, list(sizing["device"]) + ["capacitors"])
        write_sizing(arguments.out, content)
    except (sizing_file.SizingError, LayoutError) as error:
        return _fail(error)
    print(arguments.out)
    return 0
