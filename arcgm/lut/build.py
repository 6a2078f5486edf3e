"""Sweep decks run through a process pool, each turned into one table file."""

import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, ngspice
from .grid import LENGTHS_UM, QUANTITIES, VDS, VGS, VSB, WIDTH_UM, LutError

FORMAT = "arcgm-lut-1"
VECTOR = re.compile(r"^(?:[iv]\()?@m\.x(\d+)\.m\w+\[(\w+)\]\)?$")


def table_path(folder, job):
    return Path(folder) / f"{job.name}.npz"


def _check_axis(plot, name, expected, where):
    found = plot.column(name)
    if found.shape != expected.shape or not np.allclose(found, expected, atol=1e-6):
        raise LutError(f"{where}: {name} does not step through the table's axis")


def _fill(plot, arrays, sweep, where):
    count = len(next(iter(arrays.values())))
    seen = set()
    for column, name in enumerate(plot.variables):
        match = VECTOR.match(name)
        if match is None:
            continue
        instance, quantity = int(match.group(1)), match.group(2)
        if instance >= count or quantity not in arrays:
            raise LutError(f"{where}: unexpected vector {name}")
        arrays[quantity][instance, sweep] = plot.data[:, column].reshape(len(VDS), len(VGS))
        seen.add((instance, quantity))
    missing = count * len(QUANTITIES) - len(seen)
    if missing:
        raise LutError(f"{where}: {missing} device vectors are missing")


def assemble(job, plots, where, lengths=LENGTHS_UM):
    """Arrays indexed [length, vsb, vds, vgs] from the plots of one sweep deck, one plot per VSB step."""
    if len(plots) != len(VSB):
        raise LutError(f"{where}: {len(plots)} plots, expected one for each of the {len(VSB)} VSB steps")
    sign = job.sign
    shape = (len(lengths), len(VSB), len(VDS), len(VGS))
    arrays = {quantity: np.full(shape, np.nan) for quantity in QUANTITIES}
    # ngspice steps the first source of a dc command fastest
    vgs = np.tile(sign * VGS, len(VDS))
    vds = np.repeat(sign * VDS, len(VGS))
    for sweep, plot in enumerate(plots):
        step = f"{where}, VSB {VSB[sweep]:g} V"
        if plot.data.shape[0] != len(vgs):
            raise LutError(f"{step}: {plot.data.shape[0]} points, expected {len(vgs)}")
        _check_axis(plot, "v(g)", vgs, step)
        _check_axis(plot, "v(d)", vds, step)
        _check_axis(plot, "v(b)", np.full(len(vgs), -sign * VSB[sweep]), step)
        _fill(plot, arrays, sweep, step)

    # magnitudes, so both polarities read alike
    arrays["id"] = np.abs(arrays["id"])
    arrays["vth"] = np.abs(arrays["vth"])
    bad = [quantity for quantity, values in arrays.items() if not np.all(np.isfinite(values))]
    if bad:
        raise LutError(f"{where}: non-finite values in {', '.join(bad)}")
    return arrays


def write_table(path, job, arrays, library):
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with partial.open("wb") as handle:
            np.savez(
                handle,
                format=np.array(FORMAT), device=np.array(job.device), corner=np.array(job.corner),
                temperature=np.array(job.temperature), library=np.array(str(library)), width_um=np.array(WIDTH_UM),
                length_um=np.array(LENGTHS_UM), vgs=VGS, vds=VDS, vsb=VSB,
                **{quantity: values.astype(np.float32) for quantity, values in arrays.items()},
            )
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise LutError(f"cannot write table {path}: {error}") from error
    return path


def sweep_table(job, run_folder, out_folder, deck_text=None):
    """Run one sweep deck (the job's own unless one is given) and write its table.

    The old table goes first, so no failure, not even one in writing the deck, leaves it standing.
    """
    path = table_path(out_folder, job)
    path.unlink(missing_ok=True)
    if deck_text is None:
        deck_text = decks.sweep(job)
    folder = ngspice.run(deck_text, run_folder)
    raw = folder / "sweep.raw"
    arrays = assemble(job, ngspice.read_raw(raw), f"{job.name} ({raw})")
    write_table(path, job, arrays, decks.model_library())
    raw.unlink()
    return path


def _sweep_job(job, out_folder):
    try:
        sweep_table(job, Path(out_folder) / "runs" / job.name, out_folder)
        return job.name, None
    except (LutError, OSError) as error:
        return job.name, str(error)


def default_workers():
    return len(os.sched_getaffinity(0))


def run_pool(tasks, workers):
    """Run (function, args) tasks in a process pool; returns (name, error or None) in task order."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


def sweep_tasks(jobs, out_folder):
    return [(_sweep_job, (job, str(out_folder))) for job in jobs]
