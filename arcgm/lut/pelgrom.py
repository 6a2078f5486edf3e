"""Pelgrom mismatch coefficients of the kit's transistors, from one Monte Carlo deck at tt_mm."""

import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, ngspice
from .grid import DEVICES, WIDTH_UM, KitDevice, LutError

NAME = "pelgrom"
RESULTS = "pelgrom.json"
SAMPLE_FILE = "pelgrom_samples.npz"
RAW = "mismatch.raw"

SEED = 1
SAMPLES = 100
CORNER = "tt_mm"
TEMPERATURE = 27
LENGTHS_UM = (0.5, 1.0, 4.0)
AREAS_UM2 = tuple(WIDTH_UM * length for length in LENGTHS_UM)
QUANTITIES = ("vth", "id", "gm")
COEFFICIENTS = ("avt_mv_um", "abeta_pct_um")
CONVENTION = "sigma(X1 - X2) = A / sqrt(W L) for a pair of devices"

# every device sits at |VDS| = 1.8 V, with 0.27 to 0.45 V of overdrive on the NMOS and 0.32 to 0.39 V on the PMOS
SUPPLY_V = 1.8
NMOS_GATE_V = 0.9
PMOS_GATE_V = 0.45

# the raw file wraps a saved vth in v(...) and id in i(...), and leaves gm bare
VECTOR = re.compile(r"^(?:[iv]\()?(@m\.[^)]+)\)?$")


@dataclass(frozen=True)
class Instance(KitDevice):
    device: str
    length: float
    sample: int

    @property
    def name(self):
        return f"x{list(DEVICES).index(self.device)}_{LENGTHS_UM.index(self.length)}_{self.sample}"

    def vector(self, quantity):
        return f"@m.{self.name}.m{self.kit_model}[{quantity}]"


def instances():
    return [Instance(device, length, sample) for device in DEVICES for length in LENGTHS_UM for sample in range(SAMPLES)]


def deck():
    return decks.template_environment().get_template("lut_mismatch.spice.j2").render(
        samples=SAMPLES,
        seed=SEED,
        corner=CORNER,
        temperature=TEMPERATURE,
        library=decks.model_library(),
        supply=f"{SUPPLY_V:g}",
        nmos_gate=f"{NMOS_GATE_V:g}",
        pmos_gate=f"{PMOS_GATE_V:g}",
        width=f"{WIDTH_UM:g}",
        instances=instances(),
        quantities=QUANTITIES,
        raw=RAW,
    )


def sample_key(device, length, quantity):
    return f"{device}_l{length:g}_{quantity}".replace(".", "p")


# reading the raw file

def read_samples(path):
    """Per device and (W, L) in um, the arrays of vth, id and gm of every instance, as magnitudes."""
    plots = ngspice.read_raw(path)
    if len(plots) != 1 or plots[0].data.shape[0] != 1:
        raise LutError(f"raw file {path} should hold one operating point")
    values = {}
    for column, name in enumerate(plots[0].variables):
        match = VECTOR.match(name)
        if match:
            values[match.group(1).lower()] = plots[0].data[0, column]

    samples = {device: {} for device in DEVICES}
    for device in DEVICES:
        for length in LENGTHS_UM:
            group = [Instance(device, length, sample) for sample in range(SAMPLES)]
            arrays = {}
            for quantity in QUANTITIES:
                missing = [instance.vector(quantity) for instance in group if instance.vector(quantity) not in values]
                if missing:
                    raise LutError(f"raw file {path} lacks {len(missing)} vectors, the first {missing[0]}")
                # a PMOS reports vth and id with its own signs
                arrays[quantity] = np.abs([values[instance.vector(quantity)] for instance in group])
            samples[device][(WIDTH_UM, length)] = arrays
    return samples


# the fit

def _sample_arrays(where, values):
    arrays = {}
    for quantity in QUANTITIES:
        if quantity not in values:
            raise LutError(f"{where}: no {quantity} samples")
        try:
            arrays[quantity] = np.asarray(values[quantity], dtype=float)
        except (TypeError, ValueError):
            raise LutError(f"{where}: {quantity} samples are not numbers") from None
        if arrays[quantity].ndim != 1:
            raise LutError(f"{where}: {quantity} samples should be a flat list")

    counts = {len(array) for array in arrays.values()}
    if len(counts) != 1:
        raise LutError(f"{where}: vth, id and gm hold different numbers of samples")
    if counts.pop() < 2:
        raise LutError(f"{where}: at least 2 samples are needed for a spread")
    for quantity, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise LutError(f"{where}: non-finite {quantity} samples")
    if np.any(arrays["id"] <= 0):
        raise LutError(f"{where}: id samples must be positive magnitudes")
    return arrays


def _geometry(device, key):
    try:
        width, length = (float(value) for value in key)
    except (TypeError, ValueError):
        raise LutError(f"{device}: geometry {key!r} should be (W, L) in um") from None
    if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
        raise LutError(f"{device}: geometry W {width:g} um, L {length:g} um is not a real device")
    return width, length


def spread(device, key, values):
    """Single-device sigma of vth (mV) and of the current factor (percent) at one geometry."""
    width, length = _geometry(device, key)
    arrays = _sample_arrays(f"{device} at W {width:g} um, L {length:g} um", values)
    vth, current = arrays["vth"], arrays["id"]
    mean_current = current.mean()
    gm_over_id = arrays["gm"].mean() / mean_current

    # The kit draws only delvto per instance, not the current factor. Once the vth term is taken out,
    # what is left is the curvature of id against vth, so Abeta comes out under 0.1 % um.
    beta = (current - mean_current) / mean_current + gm_over_id * (vth - vth.mean())
    return {
        "w_um": width,
        "l_um": length,
        "samples": len(vth),
        "sigma_vth_mv": 1e3 * float(np.std(vth, ddof=1)),
        "sigma_beta_pct": 100 * float(np.std(beta, ddof=1)),
    }


def _through_origin(rows, key):
    # pair sigma against 1/sqrt(W L), least squares with no offset
    x = np.array([1 / math.sqrt(row["w_um"] * row["l_um"]) for row in rows])
    y = math.sqrt(2) * np.array([row[key] for row in rows])
    return float(np.sum(x * y) / np.sum(x * x))


def fit(samples):
    """Avt (mV um) and Abeta (% um) of each device, with the spread at each of its geometries."""
    if not isinstance(samples, dict) or not samples:
        raise LutError("no mismatch samples to fit")
    fitted = {}
    for device, geometries in samples.items():
        if not isinstance(geometries, dict):
            raise LutError(f"{device}: samples should be given per (W, L)")
        rows = sorted((spread(device, key, values) for key, values in geometries.items()),
                      key=lambda row: (row["w_um"] * row["l_um"], row["l_um"]))
        areas = {round(row["w_um"] * row["l_um"], 9) for row in rows}
        if len(areas) < 2:
            raise LutError(f"{device}: at least 2 gate areas are needed for a fit, the samples cover {len(areas)}")
        fitted[device] = {
            "avt_mv_um": _through_origin(rows, "sigma_vth_mv"),
            "abeta_pct_um": _through_origin(rows, "sigma_beta_pct"),
            "areas": rows,
        }
    return fitted


# results

def _write_atomic(path, write):
    partial = path.with_name(path.name + ".partial")
    try:
        with partial.open("wb") as handle:
            write(handle)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def _sample_archive(samples):
    arrays = {"width_um": np.array(WIDTH_UM), "lengths_um": np.array(LENGTHS_UM), "seed": np.array(SEED)}
    for device, geometries in samples.items():
        for (_, length), values in geometries.items():
            for quantity in QUANTITIES:
                arrays[sample_key(device, length, quantity)] = values[quantity]
    return arrays


def write_results(out_folder, samples, fitted):
    out_folder = Path(out_folder)
    document = {"corner": CORNER, "temperature": TEMPERATURE, "seed": SEED, "convention": CONVENTION, "devices": fitted}
    try:
        out_folder.mkdir(parents=True, exist_ok=True)
        text = json.dumps(document, indent=2, allow_nan=False) + "\n"
        _write_atomic(out_folder / SAMPLE_FILE, lambda handle: np.savez(handle, **_sample_archive(samples)))
        _write_atomic(out_folder / RESULTS, lambda handle: handle.write(text.encode()))
    except (OSError, ValueError) as error:
        remove_results(out_folder)
        raise LutError(f"cannot write the mismatch results in {out_folder}: {error}") from error


def remove_results(out_folder):
    for name in (RESULTS, SAMPLE_FILE):
        (Path(out_folder) / name).unlink(missing_ok=True)


def run(out_folder, deck_text=None):
    """Run the mismatch deck and write pelgrom.json and the samples. A failed run leaves neither file."""
    out_folder = Path(out_folder)
    remove_results(out_folder)
    if deck_text is None:
        deck_text = deck()
    folder = ngspice.run(deck_text, out_folder / "runs" / NAME)
    raw = folder / RAW
    samples = read_samples(raw)
    fitted = fit(samples)
    write_results(out_folder, samples, fitted)
    raw.unlink()
    return fitted


def task(out_folder):
    try:
        run(out_folder)
        return NAME, None
    except (LutError, OSError) as error:
        return NAME, str(error)


# reading the results back

def _coefficient(path, device, entry, key):
    value = number = entry.get(key)
    # an integer too long for a float counts as not finite
    if isinstance(value, int) and not isinstance(value, bool):
        number = float(value) if abs(value) < 10 ** 300 else math.inf
    if not isinstance(number, float) or not math.isfinite(number):
        raise LutError(f"{path}: {device} {key} is {value!r:.60}, not a finite number")
    if number < 0 or (key == "avt_mv_um" and number == 0):
        raise LutError(f"{path}: {device} {key} is {value!r}, out of range")
    return number


def load(out_folder):
    """Avt and Abeta of every device from pelgrom.json."""
    path = Path(out_folder) / RESULTS
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise LutError(f"{path} is missing: run arcgm lut to build it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, RecursionError) as error:
        raise LutError(f"{path} can't be read: {error}") from None

    devices = document.get("devices") if isinstance(document, dict) else None
    if not isinstance(devices, dict):
        raise LutError(f"{path} has no devices table")
    coefficients = {}
    for device in DEVICES:
        entry = devices.get(device)
        if not isinstance(entry, dict):
            raise LutError(f"{path} has no entry for {device}")
        coefficients[device] = {key: _coefficient(path, device, entry, key) for key in COEFFICIENTS}
    return coefficients
