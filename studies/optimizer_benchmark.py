"""The optimiser's footprint against the first estimate and against random sampling, and the stretch run.

Each search has the spec's own seed and trial count. The first estimate is the spec's own choices
sized once, which is also the first trial of every search.
Run from the project's root:  .venv/bin/python studies/optimizer_benchmark.py [-j N] > studies/optimizer_benchmark.txt
"""

import argparse
import subprocess

from arcgm import optimize, size
from arcgm import sizing as sizing_file
from arcgm import spec as spec_file
from arcgm.devices import DEFAULT_TABLES, Kit

SPEC = spec_file.DEFAULT_SPEC
RUNS = (("tpe", False), ("random", False), ("tpe", True))


def first_estimate(spec, kit):
    result = size.run(spec, kit)
    missed, worst = optimize.judge(optimize.load_bands(SPEC, spec, True), optimize.corner_figures(result))
    print(f"first estimate (the spec's own choices): footprint {result.corners['typical']['area_um2']:.3f} um2")
    print(f"  bands missed: {', '.join(missed) or 'none'}")
    return result.corners["typical"]["area_um2"]


def best_reached(found):
    """For each band, the best of the trials' worst values over the corners, among trials that reached the bands."""
    lines = []
    for band in found.bands:
        values = [outcome.worst[band.name] for outcome in found.outcomes if outcome.worst]
        if not values:
            continue
        best = max(values) if band.bound == "min" else min(values)
        lines.append(f"  {band.name:<15} {band.bound} {band.limit:<8g} best reached {best:.3f}")
    return lines


def near_misses(found, first):
    """The least footprint of the trials that missed only one band, for each band."""
    lines = []
    for band in found.bands:
        footprints = [outcome.footprint_um2 for outcome in found.outcomes if outcome.missed == (band.name,)]
        if footprints:
            least = min(footprints)
            lines.append(f"  missing only {band.name}: {len(footprints)} trials, least footprint {least:.3f} um2"
                         f" ({least / first:.3f} of the first estimate)")
    return lines


def report(found, label, first):
    print(f"\n{label}: {len(found.outcomes)} trials")
    print(optimize.outcome_table(found))
    best = found.best
    if best is None:
        print(f"no feasible sizing; the guard band missed most often is {found.most_missed()}")
        print("\n".join(near_misses(found, first)))
    else:
        footprint = found.outcomes[best].footprint_um2
        print(f"best footprint {footprint:.3f} um2 at trial {best + 1}, {footprint / first:.3f} of the first estimate")
    print("\n".join(best_reached(found)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=optimize.default_jobs())
    arguments = parser.parse_args()
    spec = spec_file.load(SPEC)
    settings = sizing_file.read_toml(SPEC, "spec", spec_file.SpecError)["optimizer"]
    seed, trials = settings["seed"], settings["trials"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    print(f"commit {commit}, seed {seed}, {trials} trials each")
    first = first_estimate(spec, Kit(DEFAULT_TABLES))
    for sampler, stretch in RUNS:
        bands = optimize.load_bands(SPEC, spec, stretch)
        found = optimize.search(spec, bands, DEFAULT_TABLES, trials, seed, sampler, arguments.jobs)
        report(found, f"{sampler}{' with the stretch bands' if stretch else ''}", first)


if __name__ == "__main__":
    main()
