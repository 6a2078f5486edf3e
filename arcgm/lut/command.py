"""The `arcgm lut` command: sweep every table in a process pool, or draw the charts."""

import sys

from ..output import OutputError, out_folder
from . import build, charts, noise, pelgrom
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


def _run(tasks, workers):
    results = build.run_pool(tasks, workers)
    failures = [(name, error) for name, error in results if error]
    for name, error in failures:
        print(f"arcgm lut: {name}: {error}", file=sys.stderr)
    if failures:
        raise LutError(f"{len(failures)} of {len(results)} ngspice runs failed, so their tables are not written")


def sweep(selected, whole, workers, folder):
    (folder / STAMP).unlink(missing_ok=True)

    # A partial run leaves the Pelgrom and noise tables as they are. The noise decks go first,
    # as they are the longest runs.
    tasks = build.sweep_tasks(selected, folder)
    if whole:
        noise.remove_results(folder)
        tasks = noise.tasks(folder) + [(pelgrom.task, (str(folder),))] + tasks
    _run(tasks, workers)
    if whole:
        noise.write_results(folder)
    fit = ", the Pelgrom fit and the noise table" if whole else ""
    print(f"{len(selected)} tables{fit} written to {folder}, {workers} ngspice runs at a time")
    if whole:
        (folder / STAMP).write_text("every table, the Pelgrom fit and the noise table of one arcgm lut run\n")


def noise_only(workers, folder):
    noise.remove_results(folder)
    _run(noise.tasks(folder), workers)
    print(f"noise table written to {noise.write_results(folder)}, {workers} ngspice runs at a time")


def main(arguments):
    try:
        if arguments.plot and arguments.noise:
            raise LutError("--plot and --noise are separate runs")
        if arguments.plot:
            if arguments.device or arguments.corner or arguments.temperature:
                raise LutError(f"--plot draws every device at {charts.CORNER}, {charts.TEMPERATURE} C "
                               "and takes no --device, --corner or --temperature")
            for path in charts.write_all(out_folder(arguments.out)):
                print(path)
        elif arguments.noise:
            if arguments.device or arguments.corner or arguments.temperature:
                raise LutError("--noise builds the whole noise table and takes no --device, --corner or --temperature")
            noise_only(_workers(arguments), out_folder(arguments.out))
        else:
            selected, whole = _selection(arguments)
            workers = _workers(arguments)
            sweep(selected, whole, workers, out_folder(arguments.out))
    except (LutError, OutputError, OSError) as error:
        print(f"arcgm lut: {error}", file=sys.stderr)
        return 1
    return 0
