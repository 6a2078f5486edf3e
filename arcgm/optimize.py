"""The search for the smallest footprint over lengths, gm/ID, margins and the bias unit current: Optuna's
TPE sampler first, then a seeded descent with kicks from its best trial.

Each trial runs the whole sizing flow on a copy of the spec with the trial's choices, predicts every
figure at the five corners, and asks the generator for the floorplan's footprint. A trial counts as
feasible only inside the guard bands of the spec file, each a target moved by a ratio or an offset
that leaves room for extraction, the high MIM corner or a 30-sample sigma. Trials are run in batches
of a fixed size and judged in order, so the same seed and tables give the same sizing whatever the
number of worker processes.
"""

import math
import os
import random
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import optuna

from . import headroom, size, sizing as sizing_file, spec as spec_file, telescopic
from .devices import Kit
from .layout.drawing import LayoutError
from .layout.estimate import EstimateError
from .lut.grid import LutError, OutsideTablesError
from .sizing import SizingError

BATCH = 4
# each missed band adds this to a trial's value, so that TPE ranks it behind every feasible trial
PENALTY = 1e5
# the high MIM corner's capacitance over the typical one's
HIGH_MIM = 1.115


@dataclass(frozen=True)
class Band:
    name: str
    figure: str
    bound: str             # "min" or "max"
    limit: float
    corner: str = None     # None: every corner
    target: float = None
    margin: tuple = None   # ("ratio" or "offset", value) that moves the target to the limit


# spec target: (band name, the figure judged), in the order that trials report the first band missed;
# GBW is judged with the CMFB capacitors at the high MIM corner
BAND_FIGURES = {
    "offset_sigma_mv": ("offset_sigma", "offset_sigma_mv"),
    "gbw_mhz": ("gbw", "gbw_high_mhz"),
    "dc_gain_db": ("dc_gain", "dc_gain_db"),
    "phase_margin_deg": ("phase_margin", "phase_margin_deg"),
    "supply_current_ua": ("supply_current", "supply_current_ua"),
    "swing_vpp": ("swing", "swing_vpp"),
    "input_noise_nv": ("input_noise", "input_noise_nv"),
    "slew_rate_vus": ("slew_rate", "slew_rate_vus"),
    "area_um2": ("area", "area_um2"),
}

# the search space: name -> ("category", choices) or ("float", low, high, step)
LENGTHS = {
    "m1": (0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0),
    "m2": (0.33, 0.4, 0.5, 0.6, 0.8, 1.0),
    "m3": (0.33, 0.4, 0.5, 0.6, 0.8, 1.0),
    "m4": (0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0),
    "m5": (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0),
}
SPACE = {
    "input_flavour": ("category", spec_file.INPUT_FLAVOURS),
    **{f"{name}.l": ("category", lengths) for name, lengths in LENGTHS.items()},
    "m2.gm_id": ("float", 10.0, 22.0, 0.5),
    "m3.gm_id": ("float", 8.0, 18.0, 0.5),
    "m4.gm_id": ("float", 6.0, 16.0, 0.5),
    "gbw_margin": ("float", 1.15, 1.6, 0.01),
    "slew_margin": ("float", 0.05, 0.4, 0.01),
    "bias_current_ua": ("float", 2.0, 8.0, 0.5),
}


class OptimizeError(ValueError):
    pass


# a trial's spec

def start(spec):
    """The spec's own choices as a point of the search space, the first trial of every run."""
    point = {"input_flavour": spec.roles["m1"].model}
    for name in LENGTHS:
        point[f"{name}.l"] = spec.roles[name].length_um
    for name in ("m2", "m3", "m4"):
        point[f"{name}.gm_id"] = spec.roles[name].gm_id
    for key in ("gbw_margin", "slew_margin", "bias_current_ua"):
        point[key] = spec.choices[key]
    return point


def read_point(table):
    """A point of the search space from a sizing file's [optimizer.choices], whose dotted keys TOML nests."""
    if not isinstance(table, dict):
        raise OptimizeError(f"optimizer.choices = {table!r} must be a table")
    point = {}
    for name, (kind, *values) in SPACE.items():
        value = table
        for key in name.split("."):
            value = value.get(key) if isinstance(value, dict) else None
        allowed = values[0] if kind == "category" else None
        if value is None or isinstance(value, bool):
            raise OptimizeError(f"optimizer.choices.{name} is missing")
        if allowed is not None and value not in allowed:
            raise OptimizeError(f"optimizer.choices.{name} = {value!r} is not one of {allowed}")
        if allowed is None and not (isinstance(value, (int, float)) and values[0] <= value <= values[1]):
            raise OptimizeError(f"optimizer.choices.{name} = {value!r} is outside {values[0]:g} to {values[1]:g}")
        point[name] = value
    return point


def variant(spec, point):
    """A copy of the spec with the choices of a point of the search space."""
    roles = dict(spec.roles)
    roles["m1"] = replace(roles["m1"], model=point["input_flavour"])
    for name in LENGTHS:
        roles[name] = replace(roles[name], length_um=point[f"{name}.l"])
    for name in ("m2", "m3", "m4"):
        roles[name] = replace(roles[name], gm_id=point[f"{name}.gm_id"])
    choices = dict(spec.choices)
    for key in ("gbw_margin", "slew_margin", "bias_current_ua"):
        choices[key] = point[key]
    return replace(spec, roles=roles, choices=choices)


def suggest(trial):
    point = {}
    for name, (kind, *values) in SPACE.items():
        if kind == "category":
            point[name] = trial.suggest_categorical(name, values[0])
        else:
            low, high, step = values
            point[name] = round(trial.suggest_float(name, low, high, step=step), 6)
    return point


# one trial

@dataclass(frozen=True)
class Outcome:
    point: dict
    reason: str                 # "feasible", the first band missed, or what stopped the flow
    detail: str = ""
    missed: tuple = ()          # every band missed, in order
    worst: dict = None          # band name -> worst value over its corners
    footprint_um2: float = None

    @property
    def feasible(self):
        return self.reason == "feasible"

    @property
    def value(self):
        if self.footprint_um2 is None:
            return PENALTY * (len(BAND_FIGURES) + 1)
        return self.footprint_um2 + PENALTY * len(self.missed)


# the guard bands of the spec's [optimizer.guard_bands]

def _limit(target, bound, kind, value, where):
    if kind == "ratio" and value <= 0:
        raise spec_file.SpecError(f"{where}: ratio {value:g} must be above 0")
    looser = (value < (1 if kind == "ratio" else 0)) if bound == "min" else (value > (1 if kind == "ratio" else 0))
    if looser:
        raise spec_file.SpecError(f"{where}: {kind} {value:g} would put the band outside the target of {target:g}")
    limit = target * value if kind == "ratio" else target + value
    # twelve digits, so that 3 times 0.8 is the 2.4 that a reader expects
    return float(f"{limit:.12g}")


def _band(spec, target_name, entry):
    where = f"optimizer.guard_bands.{target_name}"
    if not isinstance(entry, dict):
        raise spec_file.SpecError(f"{where} is missing or is not a table of ratio or offset")
    unknown = sorted(set(entry) - {"ratio", "offset", "corner"})
    kinds = [kind for kind in ("ratio", "offset") if kind in entry]
    if unknown or len(kinds) != 1:
        raise spec_file.SpecError(f"{where} must give exactly one of ratio and offset, and may give a corner"
                                  + (f"; {', '.join(unknown)} is not one of them" if unknown else ""))
    value = entry[kinds[0]]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spec_file.SpecError(f"{where}.{kinds[0]} = {value!r} is not a number")
    corner = entry.get("corner")
    if corner is not None and corner not in spec.corners:
        raise spec_file.SpecError(f"{where}.corner = {corner!r} is not one of the spec's corners")
    name, figure = BAND_FIGURES[target_name]
    bound = size.TARGETS[target_name][0]
    target = spec.targets[target_name]
    limit = _limit(target, bound, kinds[0], float(value), where)
    return Band(name, figure, bound, limit, corner, target, (kinds[0], float(value)))


def guard_bands(tables, spec, stretch=False):
    """The bands of the spec's file tables, each a target moved by its ratio or offset; the stretch
    targets' bands only when asked for. Every target needs its band, stretch or not."""
    optimizer = tables.get("optimizer")
    found = optimizer.get("guard_bands") if isinstance(optimizer, dict) else None
    if not isinstance(found, dict):
        raise spec_file.SpecError("optimizer.guard_bands must be a table of a ratio or an offset for each target")
    unknown = sorted(set(found) - set(BAND_FIGURES))
    if unknown:
        raise spec_file.SpecError(f"optimizer.guard_bands.{unknown[0]} names no target")
    bands = [_band(spec, name, found.get(name)) for name in BAND_FIGURES]
    return tuple(band for name, band in zip(BAND_FIGURES, bands) if stretch or size.TARGETS[name][1])


def load_bands(path, spec, stretch=False):
    return guard_bands(sizing_file.read_toml(path, "spec", spec_file.SpecError), spec, stretch)


def corner_figures(result):
    """Each corner's predicted figures, with GBW also taken with the CMFB capacitors at the high MIM corner."""
    cmfb_ff = result.sized.load.cmfb_ff
    found = {}
    for corner, figures in result.corners.items():
        high_ff = figures["c_total_ff"] + (HIGH_MIM - 1) * cmfb_ff
        gbw_high = telescopic.gbw_of(figures["gm1_ms"] * 1e-3, high_ff * 1e-15) / 1e6
        found[corner] = dict(figures, gbw_high_mhz=gbw_high)
    return found


def worst(band, corners):
    values = [figures[band.figure] for name, figures in corners.items() if band.corner in (None, name)]
    if not values:
        raise OptimizeError(f"guard band {band.name} names corner {band.corner}, which the spec does not have")
    return min(values) if band.bound == "min" else max(values)


def judge(bands, corners):
    """(every band missed, in order, and the worst value of each band)."""
    found = {band.name: worst(band, corners) for band in bands}
    missed = tuple(band.name for band in bands
                   if (found[band.name] < band.limit if band.bound == "min" else found[band.name] > band.limit))
    return missed, found


def evaluate(spec, kit, point, bands):
    """Size the trial's spec and judge it. A refusal of the flow, the tables or the generator is an
    infeasible outcome with its reason; a missing table stops the search."""
    try:
        trial_spec = variant(spec, point)
        result = size.run(trial_spec, kit)
    except OutsideTablesError as error:
        return Outcome(point, "tables", str(error))
    except (LayoutError, EstimateError) as error:
        return Outcome(point, "generator", str(error))
    except (telescopic.SizingStepError, SizingError, spec_file.SpecError) as error:
        return Outcome(point, "sizing", str(error))
    if not result.verdict.fits:
        return Outcome(point, "headroom", "\n".join(headroom.failure_lines(result.verdict)))
    shortfalls = result.shortfalls(trial_spec)
    if shortfalls:
        return Outcome(point, "saturation", shortfalls[0])
    missed, found = judge(bands, corner_figures(result))
    footprint = result.corners["typical"]["area_um2"]
    return Outcome(point, missed[0] if missed else "feasible", "", missed, found, footprint)


# the search

_WORKER = {}


def _start_worker(spec, tables, bands):
    _WORKER.update(spec=spec, kit=Kit(tables), bands=bands)


def _evaluate_in_worker(point):
    return evaluate(_WORKER["spec"], _WORKER["kit"], point, _WORKER["bands"])


def sampler_for(name, seed):
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise OptimizeError(f"sampler {name!r} is neither tpe nor random")


@dataclass(frozen=True)
class Search:
    outcomes: list
    bands: tuple

    @property
    def best(self):
        """The feasible trial with the least footprint, the earlier of two equal ones; None if none is feasible."""
        feasible = [(outcome.footprint_um2, number) for number, outcome in enumerate(self.outcomes) if outcome.feasible]
        return min(feasible)[1] if feasible else None

    def counts(self):
        """Trials by outcome: feasible first, then the bands in order, then what stopped the flow."""
        found = Counter(outcome.reason for outcome in self.outcomes)
        order = ["feasible"] + [band.name for band in self.bands] + ["headroom", "saturation", "sizing", "tables", "generator"]
        return [(reason, found[reason]) for reason in order if found[reason]]

    def most_missed(self):
        """The guard band that trials missed most often, counting every band a trial missed, the earlier band
        of two equal counts; what stopped the flow most often where no trial reached the bands."""
        found = Counter(name for outcome in self.outcomes for name in outcome.missed)
        if not found:
            found = Counter(outcome.reason for outcome in self.outcomes if not outcome.feasible)
        if not found:
            return None
        return max(found.items(), key=lambda item: (item[1], -self._rank(item[0])))[0]

    def _rank(self, reason):
        names = [band.name for band in self.bands]
        return names.index(reason) if reason in names else len(names)


# the polish after the sampler: a descent over the neighbours of the best trial, then kicks from it

# float moves, in steps of the space, either side
STEPS = (1, 4)
# choices that each kick moves, and how many steps a float may move
KICK = 3
KICK_STEPS = 8


def _key(point):
    return tuple(sorted(point.items()))


def neighbours(point):
    """Every point one move away: the next choice either side for each category (the other flavour,
    the next table length), and each float moved by each of STEPS either side, inside its range."""
    found = []
    for name, (kind, *values) in SPACE.items():
        if kind == "category":
            choices = values[0]
            index = choices.index(point[name])
            found += [dict(point, **{name: choices[i]}) for i in (index - 1, index + 1) if 0 <= i < len(choices)]
            continue
        low, high, step = values
        for count in STEPS:
            for sign in (-1, 1):
                value = round(point[name] + sign * count * step, 6)
                if low - 1e-9 <= value <= high + 1e-9:
                    found.append(dict(point, **{name: value}))
    return found


def kick(point, rng):
    """The point with KICK of its choices moved at random: a category to any of its values, a float by up to
    KICK_STEPS steps either side, held inside its range."""
    moved = dict(point)
    for name in rng.sample(list(SPACE), KICK):
        kind, *values = SPACE[name]
        if kind == "category":
            moved[name] = rng.choice(values[0])
        else:
            low, high, step = values
            moved[name] = round(min(high, max(low, point[name] + rng.randint(-KICK_STEPS, KICK_STEPS) * step)), 6)
    return moved


class _Polish:
    """Evaluations counted against a budget, every point evaluated once."""

    def __init__(self, outcomes, run, budget, rng):
        self.known = {_key(outcome.point): outcome for outcome in outcomes}
        self.run = run
        self.left = budget
        self.rng = rng
        self.found = []

    def evaluate(self, points):
        """The outcomes of the points, in order, leaving out new points past the budget."""
        fresh = []
        for point in points:
            if _key(point) not in self.known and all(_key(point) != _key(other) for other in fresh):
                fresh.append(point)
        fresh = fresh[:self.left]
        for point, outcome in zip(fresh, self.run(fresh)):
            self.known[_key(point)] = outcome
            self.found.append(outcome)
        self.left -= len(fresh)
        return [self.known[_key(point)] for point in points if _key(point) in self.known]

    def descend(self, outcome):
        """First improvement over the neighbours in a seeded order, judged a batch at a time."""
        while self.left:
            order = neighbours(outcome.point)
            self.rng.shuffle(order)
            better = None
            for first in range(0, len(order), BATCH):
                found = self.evaluate(order[first:first + BATCH])
                least = min(found, key=lambda item: item.value, default=None)
                if least is not None and least.value < outcome.value:
                    better = least
                    break
            if better is None:
                return outcome
            outcome = better
        return outcome


def polish(outcomes, run, budget, seed):
    """New outcomes of at most budget evaluations: the best trial so far descended to a local least, then
    kicked and descended again, keeping the better, until the budget is spent."""
    state = _Polish(outcomes, run, budget, random.Random(seed))
    best = state.descend(min(outcomes, key=lambda outcome: outcome.value))
    # a kick may land on points already known, which cost nothing, so the kicks are counted too
    for _ in range(budget):
        if not state.left:
            break
        landed = state.evaluate([kick(best.point, state.rng)])
        if landed:
            found = state.descend(landed[0])
            if found.value < best.value:
                best = found
    return state.found


# the search

def search(spec, bands, tables, trials, seed, sampler="tpe", jobs=1, progress=None, polish_budget=0):
    """Run the trials, the spec's own choices first, then polish the best with at most polish_budget more."""
    for name, count, least in (("trials", trials, 1), ("polish", polish_budget, 0)):
        if isinstance(count, bool) or not isinstance(count, int) or count < least:
            raise OptimizeError(f"{name} = {count!r} must be a whole number of at least {least}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=sampler_for(sampler, seed))
    study.enqueue_trial(start(spec))
    outcomes = []
    pool = ProcessPoolExecutor(jobs, initializer=_start_worker, initargs=(spec, tables, bands)) if jobs > 1 else None
    if pool is None:
        _start_worker(spec, tables, bands)
    total = trials + polish_budget

    def run(points):
        found = list(pool.map(_evaluate_in_worker, points)) if pool else [_evaluate_in_worker(p) for p in points]
        for outcome in found:
            outcomes.append(outcome)
            if progress:
                progress(Search(outcomes, bands), total)
        return found

    try:
        while len(outcomes) < trials:
            batch = [study.ask() for _ in range(min(BATCH, trials - len(outcomes)))]
            for trial, outcome in zip(batch, run([suggest(trial) for trial in batch])):
                study.tell(trial, outcome.value)
        if polish_budget:
            polish(list(outcomes), run, polish_budget, seed)
    finally:
        if pool:
            pool.shutdown()
    return Search(outcomes, bands)


def default_jobs():
    return max(1, min(BATCH, len(os.sched_getaffinity(0))))


def progress_line(found, trials):
    outcome = found.outcomes[-1]
    best = found.best
    text = f"trial {len(found.outcomes):>3}/{trials}  {outcome.reason:<15}"
    text += f" {outcome.footprint_um2:9.1f} um2" if outcome.footprint_um2 is not None else " " * 14
    if best is not None:
        text += f"  best {found.outcomes[best].footprint_um2:.1f} um2 (trial {best + 1})"
    return text


def outcome_table(found):
    lines = ["outcome          trials"]
    lines += [f"{reason:<16} {count:>6}" for reason, count in found.counts()]
    return "\n".join(lines)
