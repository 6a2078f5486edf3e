"""Running `arcgm optimize` and writing the best feasible sizing."""

import sys

from . import headroom, optimize, size
from . import sizing as sizing_file
from . import spec as spec_file
from .devices import Kit
from .size_command import REFUSALS, refusal, write_sizing

TRIALS = (1, 10000)
POLISH = (0, 100000)


def _fail(message):
    print(f"arcgm optimize: {message}", file=sys.stderr)
    return 1


def settings(tables, arguments):
    """Seed, trial count and polish budget from the spec's [optimizer] table, unless the command line gives them."""
    found = tables.get("optimizer")
    if not isinstance(found, dict):
        raise spec_file.SpecError("optimizer must be a table of seed, trials and polish")
    values = {}
    for key, low, high in (("seed", 0, 2**31 - 1), ("trials", *TRIALS), ("polish", *POLISH)):
        given = getattr(arguments, key)
        value = given if given is not None else found.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise spec_file.SpecError(f"optimizer.{key} = {value!r} must be a whole number from {low} to {high}")
        values[key] = value
    return values["seed"], values["trials"], values["polish"]


def extra_tables(found, best, settings, sampler, stretch):
    seed, trials, polish = settings
    outcome = found.outcomes[best]
    lines = size.table("optimizer", {
        "sampler": sampler, "seed": seed, "trials": trials, "polish": polish, "evaluated": len(found.outcomes),
        "stretch": stretch, "feasible": sum(1 for item in found.outcomes if item.feasible), "best_trial": best + 1,
        "footprint_um2": outcome.footprint_um2,
    })
    lines += size.table("optimizer.choices", outcome.point)
    for band in found.bands:
        lines += size.table(f"optimizer.guard_bands.{band.name}", {
            "figure": band.figure, "corner": band.corner or "every", "bound": band.bound, "target": band.target,
            band.margin[0]: band.margin[1], "limit": band.limit, "worst": outcome.worst[band.name]})
    return lines


def no_feasible(found, trials):
    """Why no trial is feasible: the guard band missed most often or, where no trial reached the bands,
    what stopped the flow most often, with the first such trial's reason."""
    missed = found.most_missed()
    if any(outcome.missed for outcome in found.outcomes):
        return f"no feasible sizing in {trials} trials; the guard band missed most often is {missed}"
    stopped = [(number, outcome) for number, outcome in enumerate(found.outcomes, 1) if outcome.reason == missed]
    number, first = stopped[0]
    lines = [f"no feasible sizing in {trials} trials; no trial reached the guard bands, "
             f"and the flow stopped most often at {missed} ({len(stopped)} of {len(found.outcomes)} trials)",
             f"trial {number} stopped at {missed}:"]
    lines += [f"  {line}" for line in first.detail.splitlines()]
    if missed == "headroom" and len(stopped) == len(found.outcomes):
        lines.append(headroom.ADVICE)
    return "\n  ".join(lines)


def _best_result(spec, kit, point):
    """The best trial sized again in this process, with the checks that arcgm size makes."""
    trial_spec = optimize.variant(spec, point)
    result = size.run(trial_spec, kit)
    problems = result.shortfalls(trial_spec) + [text for binding, text in result.misses(trial_spec) if binding]
    if not result.verdict.fits or problems:
        raise optimize.OptimizeError("the best trial, sized again, fails: " + "; ".join(problems or ["headroom"]))
    return trial_spec, result


def main(arguments):
    try:
        tables = sizing_file.read_toml(arguments.spec, "spec", spec_file.SpecError)
        spec = spec_file.parse(tables, arguments.spec)
        chosen = settings(tables, arguments)
        seed, trials, polish = chosen
        kit = Kit(arguments.tables)
        bands = optimize.guard_bands(tables, spec, arguments.stretch)
        found = optimize.search(spec, bands, arguments.tables, trials, seed, arguments.sampler,
                                arguments.jobs or optimize.default_jobs(),
                                lambda search, count: print(optimize.progress_line(search, count), flush=True),
                                polish)
        print(optimize.outcome_table(found))
        best = found.best
        if best is None:
            return _fail(no_feasible(found, len(found.outcomes)))
        trial_spec, result = _best_result(spec, kit, found.outcomes[best].point)
        content = size.text(trial_spec, result, arguments.spec, "arcgm optimize",
                            extra_tables(found, best, chosen, arguments.sampler, arguments.stretch))
        sizing = sizing_file.parse_text(content)
        sizing_file.parts(sizing, list(sizing["device"]) + ["capacitors"])
        write_sizing(arguments.out, content)
    except (*REFUSALS, optimize.OptimizeError) as error:
        return _fail(refusal(error))
    print(size.summary(result, trial_spec))
    print(f"footprint {found.outcomes[best].footprint_um2:.1f} um2, trial {best + 1} of {len(found.outcomes)}")
    print(arguments.out)
    return 0
