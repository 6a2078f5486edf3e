"""The committed search at several seeds: each seed's least footprint, where it was found and the wall time.

Run from the project's root:
  .venv/bin/python studies/optimizer_seeds.py [-j N] [--seeds 1 2 3 4 5] > studies/optimizer_seeds.txt
"""

import argparse
import hashlib
import os
import subprocess
import time
from pathlib import Path

from arcgm import optimize
from arcgm import sizing as sizing_file
from arcgm import spec as spec_file
from arcgm.devices import DEFAULT_TABLES

SPEC = spec_file.DEFAULT_SPEC


def source_digest():
    """A digest of the package and the spec, which matches a run made on a work tree with changes to the
    commit that later holds them."""
    digest = hashlib.sha256()
    for path in sorted(Path("arcgm").rglob("*.py")) + [SPEC]:
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def least_before(found, count):
    footprints = [outcome.footprint_um2 for outcome in found.outcomes[:count] if outcome.feasible]
    return min(footprints) if footprints else None


def run_seed(spec, bands, settings, seed, jobs):
    started = time.monotonic()
    found = optimize.search(spec, bands, DEFAULT_TABLES, settings["trials"], seed, jobs=jobs,
                            polish_budget=settings["polish"])
    seconds = time.monotonic() - started
    best = found.best
    return {
        "seed": seed, "seconds": seconds, "evaluated": len(found.outcomes),
        "feasible": sum(1 for outcome in found.outcomes if outcome.feasible),
        "sampler_least": least_before(found, settings["trials"]),
        "least": found.outcomes[best].footprint_um2 if best is not None else None,
        "best_trial": best + 1 if best is not None else None,
    }


def text(value, form):
    return "none" if value is None else format(value, form)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=optimize.default_jobs())
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    arguments = parser.parse_args()
    spec = spec_file.load(SPEC)
    settings = sizing_file.read_toml(SPEC, "spec", spec_file.SpecError)["optimizer"]
    bands = optimize.load_bands(SPEC, spec)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "arcgm", str(SPEC)], capture_output=True,
                             text=True).stdout.strip()
    print(f"commit {commit}{' with changes' if changed else ''}, source digest {source_digest()}")
    print(f"{settings['trials']} sampler trials and a polish of {settings['polish']} each, "
          f"{arguments.jobs} workers on {len(os.sched_getaffinity(0))} cores")
    print("seed  least after the sampler  least after the polish  best trial  feasible  evaluated  wall s")
    rows = []
    for seed in arguments.seeds:
        row = run_seed(spec, bands, settings, seed, arguments.jobs)
        rows.append(row)
        print(f"{seed:>4}  {text(row['sampler_least'], '21.1f')}  {text(row['least'], '22.1f')}  "
              f"{text(row['best_trial'], '10d')}  {row['feasible']:>8}  {row['evaluated']:>9}  {row['seconds']:>6.0f}",
              flush=True)
    found = [row["least"] for row in rows if row["least"] is not None]
    if found:
        best = min(found)
        excess = ", ".join(f"seed {row['seed']} +{100 * (row['least'] / best - 1):.1f}%" for row in rows
                           if row["least"] is not None)
        print(f"least of all seeds {best:.1f} um2; {excess}")
        print(f"widest spread {100 * (max(found) / best - 1):.1f} percent over the least")


if __name__ == "__main__":
    main()
