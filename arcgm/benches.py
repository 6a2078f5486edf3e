"""Our own ngspice runs of the bench decks in benches/, apart from signoff, for the checks of our measurements."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
CELLS = ("input_pair", "ncascode_array", "pload_array", "cmfb_caps", "tail_bias", "cmfb_switches", "telescopic_ota")
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "telescopic_ota.limits.toml"
# the kit's names of the resistor and capacitor corners
SPREADS = {None: "nom", "high": "high", "low": "low"}
RESCAP = {None: "typical", "high": "high", "low": "low"}

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE | re.MULTILINE)

# lines that ngspice prints on its way to a converged operating point; any other error or warning fails a run
CONVERGENCE_NOTES = (
    re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$"),
    re.compile(r"^Warning: Eta0 = -?[0-9.eE+-]+ is negative\.$"),
    re.compile(r"^Warning: Pdibl1 = -?[0-9.eE+-]+ is negative\.$"),
    re.compile(r"^Warning: A2 = [0-9.eE+-]+ is larger than 1\. A2 is set to 1 and A1 is set to 0\.$"),
)
PROBLEM = re.compile(r"error|warning|failed|no such vector|not available", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def use_checkout(root):
    """Run the benches, netlists and corners of another checkout than the one this package sits in.

    A patched copy of the package (the gbw_without_two_pi fault) judges the checkout's own schematic.
    """
    global ROOT, BENCHES, NETLISTS, LIMITS
    ROOT = Path(root).resolve()
    BENCHES, NETLISTS = ROOT / "benches", ROOT / "build" / "netlist"
    LIMITS = ROOT / "signoff" / "telescopic_ota.limits.toml"


def _resolve(text, where):
    """The deck with every .include of a project file read in, as signoff reads it."""
    def include(match):
        path = ROOT / match.group(1).replace("$ROOT/", "")
        if not path.is_file():
            raise BenchError(f"{where}: included file {match.group(1)} is missing")
        return _resolve(path.read_text(), path)
    return INCLUDE.sub(include, text)


def corners():
    """The specification's corners by name: process, temperature, and resistor and capacitor spread."""
    try:
        with LIMITS.open("rb") as handle:
            found = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the specification {LIMITS} can't be read: {error}") from error
    if not found:
        raise BenchError(f"{LIMITS} names no corner")
    return {corner["name"]: corner for corner in found}


def kit_header(corner):
    """The kit's model files at one corner, as the sections of its combined library are built."""
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{SPREADS[res]}.spice",
             f"continuous/parameters_cap_{SPREADS[cap]}.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice", f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    missing = [name for name in files if not (KIT / name).is_file()]
    if missing:
        raise BenchError(f"the kit has no {missing[0]} in {KIT}")
    switches = ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    return "\n".join([switches, *(f'.include "{KIT / name}"' for name in files)])


def deck(bench_text, corner="typical", vdd=1.8):
    """A deck that ngspice runs on its own: the kit at the corner, every cell netlist, and the bench."""
    known = corners()
    if corner not in known:
        raise BenchError(f"unknown corner {corner}; the corners are {', '.join(known)}")
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        raise BenchError(f"netlists of {', '.join(missing)} are missing: run make netlists")
    lines = bench_text.strip().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    cells = "\n".join(f'.include "{NETLISTS / cell}.spice"' for cell in CELLS)
    return (f"{lines[0]}\n{kit_header(known[corner])}\n.temp {known[corner]['temp']}\n.param vdd={vdd}\n"
            f".option seed=1\n{cells}\n{_resolve(body, 'bench')}\n.end\n")


def problems(log_text):
    """Error and warning lines; a printed figure such as cm_error_mv = 3.7 is not one."""
    lines = (line.strip() for line in log_text.splitlines())
    return [line for line in lines if PROBLEM.search(line) and not VALUE.match(line)
            and not any(note.match(line) for note in CONVERGENCE_NOTES)]


def run(deck_text, folder):
    """Run a deck in its own folder on one thread; every printed `name = value` in order, or BenchError."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the kit's own ngspice settings: its compatibility mode, and no model check, which loads faster
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.spice").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=environment, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past 600 s on {folder / 'deck.spice'}") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    errors = problems(output)
    if result.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise BenchError(f"ngspice failed on {folder / 'deck.spice'} (exit {result.returncode}): {first}")
    values = []
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values.append((match.group(1), float(match.group(2))))
    return values


def figures(values, name):
    """Every value printed under one name, in order; none is an error."""
    found = [value for key, value in values if key == name]
    if not found:
        raise BenchError(f"the run printed no {name}")
    return found
