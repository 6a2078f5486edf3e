"""Our own ngspice runs of the bench decks in benches/, apart from signoff, for the checks of our measurements."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
CELLS = ("input_pair", "ncascode_array", "pload_array", "cmfb_caps", "tail_bias", "cmfb_switches", "telescopic_ota")
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# process and temperature of the corners that our checks use; the high and low MIM corners are signoff's
CORNERS = {"typical": ("tt", 27), "slow_hot": ("ss", 125), "fast_cold": ("ff", -40),
           "slow_cold": ("ss", -40), "fast_hot": ("ff", 125)}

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


def _resolve(text, where):
    """The deck with every .include of a project file read in, as signoff reads it."""
    def include(match):
        path = ROOT / match.group(1).replace("$ROOT/", "")
        if not path.is_file():
            raise BenchError(f"{where}: included file {match.group(1)} is missing")
        return _resolve(path.read_text(), path)
    return INCLUDE.sub(include, text)


def deck(bench_text, corner="typical", vdd=1.8):
    """A deck that ngspice runs on its own: the kit at the corner, every cell netlist, and the bench."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    if not LIBRARY.is_file():
        raise BenchError(f"the kit's model library {LIBRARY} is missing")
    process, temperature = CORNERS[corner]
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        raise BenchError(f"netlists of {', '.join(missing)} are missing: run make netlists")
    lines = bench_text.strip().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    cells = "\n".join(f'.include "{NETLISTS / cell}.spice"' for cell in CELLS)
    return (f"{lines[0]}\n.lib \"{LIBRARY}\" {process}\n.temp {temperature}\n.param vdd={vdd}\n"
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
