"""How far a lookup between two table lengths is from a sweep at that length.

We sweep each device again at the geometric midpoints of the table's lengths, at the same
VGS, VDS and VSB grid, and look up the same requests in both. The midpoint table gives the
model's own value there, so the difference is the interpolation error of the real tables.
Run after make lut:  .venv/bin/python studies/lut_interpolation.py [-j N] > studies/lut_interpolation.txt
"""

import argparse
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from arcgm.lut import build, decks, grid, ngspice, table
from arcgm.lut.grid import LutError

TABLES = Path("build/lut")
RUNS = Path("build/studies/lut_interpolation")
CASES = [("nfet_01v8_lvt", "tt", 27), ("nfet_01v8", "tt", 27), ("pfet_01v8", "tt", 27), ("pfet_01v8", "ss", 125)]
GM_ID = (5.0, 8.0, 11.0, 14.0, 18.0)
VDS_POINTS = (0.2, 0.4, 0.6, 0.9)
VSB_POINTS = (0.0, 0.2, 0.6)
FIGURES = ("id_per_w_ua_um", "gm_ro", "cgg_per_w_ff_um")


def midpoints():
    lengths = np.array(grid.LENGTHS_UM)
    return tuple(round(float(value), 3) for value in np.sqrt(lengths[:-1] * lengths[1:]))


def midpoint_table(job):
    lengths = midpoints()
    folder = ngspice.run(decks.sweep(job, lengths), RUNS / job.name)
    arrays = build.assemble(job, ngspice.read_raw(folder / "sweep.raw"), job.name, lengths)
    (folder / "sweep.raw").unlink()
    axes = {"length_um": np.array(lengths), "vsb": grid.VSB, "vds": grid.VDS, "vgs": grid.VGS}
    return table.Table(job, {**arrays, **axes}, f"{job.name} at midpoints")


def errors(case):
    job = grid.job(*case)
    reference, real = midpoint_table(job), table.load(TABLES, *case)
    rows = []
    for length in midpoints():
        for vsb in VSB_POINTS:
            for vds in VDS_POINTS:
                for gm_id in GM_ID:
                    try:
                        swept = reference.lookup(gm_id, length, vds, vsb)
                        looked = real.lookup(gm_id, length, vds, vsb)
                    except LutError:
                        continue
                    ratios = [getattr(looked, name) / getattr(swept, name) - 1 for name in FIGURES]
                    rows.append((length, vsb, vds, gm_id, *ratios, looked.vgs - swept.vgs))
    return job.name, np.array(rows)


def report(name, rows):
    print(f"{name}: {len(rows)} requests")
    for column, label in enumerate((*FIGURES, "vgs (V, absolute)"), start=4):
        spread = np.abs(rows[:, column])
        worst = int(np.argmax(spread))
        length, vsb, vds, gm_id = rows[worst, :4]
        print(f"  {label:18s} median {np.median(spread):.4f}  95th {np.percentile(spread, 95):.4f}  "
              f"worst {spread[worst]:.4f} at L {length:g} um, VSB {vsb:g} V, VDS {vds:g} V, gm/ID {gm_id:g}")
    print("  worst gm*ro error by length:  " + "  ".join(
        f"{length:g}: {np.max(np.abs(rows[rows[:, 0] == length, 5])):.3f}" for length in midpoints()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=build.default_workers())
    arguments = parser.parse_args()
    print("# written by studies/lut_interpolation.py from the tables of make lut")
    print(f"table lengths (um): {', '.join(f'{value:g}' for value in grid.LENGTHS_UM)}")
    print(f"midpoints (um): {', '.join(f'{value:g}' for value in midpoints())}")
    print(f"requests: gm/ID {GM_ID}, VDS {VDS_POINTS} V, VSB {VSB_POINTS} V; error = lookup / midpoint sweep - 1")
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, rows in pool.map(errors, CASES):
            report(name, rows)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
