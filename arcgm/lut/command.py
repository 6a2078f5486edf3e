"""The `arcgm lut` command: sweep every table in a process pool, or draw the charts."""

import sys

from ..output import OutputError, out_folder
from . import build, charts, pelgrom
from .grid import CORNERS, DEVICES, TEMPERATURES, LutError, jobs

STAMP = ".built"


def _selection(arguments):
    chosen = {
        "devices": arguments.device or list(DEVICES),
        "corners": arguments.corner or list(CORNERS),
        "temperatures": arguments.temperature or list(TEMPERATURES),
    }
    whole = not (arguments.device or arguments.corner or arguments.temperature)
    return jobs(**chosen), whole


def _workers(arguments):
    workers = build.default_workers() if arguments.jobs is None else arguments.jobs
    if workers < 1:
        raise LutError(f"-j {workers}: at least one ngspice run must be allowed")
    return workers


def sweep(selected, whole, workers, folder):
    (folder / STAMP).unlink(missing_ok=True)

    # a partial run leaves the Pelgrom table as it is
    tasks = ([(pelgrom.task, (str(folder),))] if whole else []) + build.sweep_tasks(selected, folder)
    results = build.run_pool(tasks, workers)
    failures = [(name, error) for name, error in results if error]
    for name, error in failures:
        print(f"arcgm lut: {name}: {error}", file=sys.stderr)
    if failures:
        raise LutError(f"{len(failures)} of {len(results)} ngspice runs failed, so their tables are not written")
    tables = len(results) - (1 if whole else 0)
    fit = " and the Pelgrom fit" if whole else ""
    print(f"{tables} tables{fit} written to {folder}, {workers} ngspice runs at a time")
    if whole:
        (folder / STAMP).write_text("every table and the Pelgrom fit of one arcgm lut run\n")


def main(arguments):
    try:
        if arguments.plot:
            if arguments.device or arguments.corner or arguments.temperature:
                raise LutError(f"--plot draws every device at {charts.CORNER}, {charts.TEMPERATURE} C "
                               "and takes no --device, --corner or --temperature")
            for path in charts.write_all(out_folder(arguments.out)):
                print(path)
        else:
            selected, whole = _selection(arguments)
            workers = _workers(arguments)
            sweep(selected, whole, workers, out_folder(arguments.out))
    except (LutError, OutputError, OSError) as error:
        print(f"arcgm lut: {error}", file=sys.stderr)
        return 1
    return 0
