"""Drain current noise of the kit's transistors at 1 MHz, as factors of 4kT gm, from ngspice .noise."""

import math
import os
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, ngspice
from .grid import CORNERS, DEVICES, LENGTHS_UM, TEMPERATURES, WIDTH_UM, KitDevice, LutError, OutsideTablesError
from .table import _bracket, _inward, _number, read_npz, rising_gm_id

NAME = "noise"
RESULTS = "noise.npz"
PART = "noise_part.npz"
FORMAT = "arcgm-noise-1"
OPERATING_RAW = "operating.raw"
NOISE_RAW = "noise.raw"

FREQUENCY_HZ = 1e6
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# magnitudes, applied with the opposite sign in a PMOS deck
VDS = np.array((0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0))

# Gate steps of the sweep tables, over the span that gm/ID 25 down to 3 takes at every corner,
# length and drain voltage. A PMOS at -40 C reaches gm/ID 3 only near 1.8 V.
VGS = {"n": np.round(np.arange(5, 71) * 0.02, 3), "p": np.round(np.arange(7, 91) * 0.02, 3)}

QUANTITIES = ("id", "gm", "gamma", "flicker")

# the raw file wraps a saved id in i(...) and leaves gm bare
OPERATING_VECTOR = re.compile(r"^(?:i\()?(@m\.[^)]+)\)?$")


@dataclass(frozen=True)
class Instance(KitDevice):
    device: str
    length: float

    @property
    def name(self):
        return f"x{list(DEVICES).index(self.device)}_{LENGTHS_UM.index(self.length)}"

    @property
    def model_path(self):
        return f"m.{self.name}.m{self.kit_model}"


@dataclass(frozen=True)
class Deck:
    """One model load: every device of one polarity at one process corner, at all temperatures."""

    corner: str
    polarity: str

    @property
    def name(self):
        return f"{NAME}_{self.corner}_{self.polarity}mos"

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1

    @property
    def devices(self):
        return [device for device, polarity in DEVICES.items() if polarity == self.polarity]

    @property
    def vgs(self):
        return VGS[self.polarity]

    def instances(self):
        return [Instance(device, length) for device in self.devices for length in LENGTHS_UM]


def all_decks():
    return [Deck(corner, polarity) for corner in CORNERS for polarity in ("n", "p")]


def deck_text(deck):
    instances = deck.instances()
    operating = [f"@{instance.model_path}[{quantity}]" for instance in instances for quantity in ("id", "gm")]
    vgs = deck.sign * deck.vgs
    return decks.template_environment().get_template("lut_noise.spice.j2").render(
        corner=deck.corner,
        polarity=deck.polarity,
        sign=deck.sign,
        temperatures=TEMPERATURES,
        library=decks.model_library(),
        width=f"{WIDTH_UM:g}",
        instances=instances,
        vds=[f"{value:g}" for value in VDS],
        operating_vectors=operating,
        vgs=[f"{value:g}" for value in deck.vgs],
        vgs_start=f"{vgs[0]:g}", vgs_stop=f"{vgs[-1]:g}", vgs_step=f"{vgs[1] - vgs[0]:g}",
        frequency=f"{FREQUENCY_HZ:g}",
        operating_raw=OPERATING_RAW,
        noise_raw=NOISE_RAW,
    )


# reading one deck

def _operating_points(deck, path):
    """id (magnitude) and gm of every instance, indexed [temperature, length, vds, vgs]."""
    plots = ngspice.read_raw(path)
    expected = len(TEMPERATURES) * len(VDS)
    if len(plots) != expected:
        raise LutError(f"raw file {path} holds {len(plots)} sweeps, expected {expected}")
    shape = (len(TEMPERATURES), len(LENGTHS_UM), len(VDS), len(deck.vgs))
    arrays = {device: {quantity: np.full(shape, np.nan) for quantity in ("id", "gm")} for device in deck.devices}
    for number, plot in enumerate(plots):
        temperature, vds = divmod(number, len(VDS))
        where = f"raw file {path}, {TEMPERATURES[temperature]} C, VDS {VDS[vds]:g} V"
        gate = plot.column("v(v-sweep)")
        if gate.shape != deck.vgs.shape or not np.allclose(gate, deck.sign * deck.vgs, atol=1e-6):
            raise LutError(f"{where}: the gate does not step through the table's VGS axis")
        drain = plot.column("v(d)")
        if not np.allclose(drain, deck.sign * VDS[vds], atol=1e-6):
            raise LutError(f"{where}: the drain sits at {drain[0]:g} V")
        named = {}
        for column, name in enumerate(plot.variables):
            match = OPERATING_VECTOR.match(name)
            if match:
                named[match.group(1)] = plot.data[:, column]
        for instance in deck.instances():
            for quantity in ("id", "gm"):
                vector = f"@{instance.model_path}[{quantity}]"
                if vector not in named:
                    raise LutError(f"{where}: no vector {vector}")
                arrays[instance.device][quantity][temperature, LENGTHS_UM.index(instance.length), vds] = named[vector]
    for device in deck.devices:
        arrays[device]["id"] = np.abs(arrays[device]["id"])
    return arrays


def _densities(deck, path):
    """Total and flicker drain current noise (A^2/Hz) of every instance, indexed [temperature, length, vds, vgs]."""
    plots = ngspice.read_raw(path)
    expected = len(TEMPERATURES) * len(VDS) * len(deck.vgs)
    if len(plots) != expected:
        raise LutError(f"raw file {path} holds {len(plots)} noise analyses, expected {expected}")
    shape = (len(TEMPERATURES), len(LENGTHS_UM), len(VDS), len(deck.vgs))
    densities = {device: {part: np.full(shape, np.nan) for part in ("total", "flicker")} for device in deck.devices}
    for number, plot in enumerate(plots):
        rest, vgs = divmod(number, len(deck.vgs))
        temperature, vds = divmod(rest, len(VDS))
        frequency = plot.column("frequency")
        if plot.data.shape[0] != 1 or not math.isclose(frequency[0], FREQUENCY_HZ, rel_tol=1e-9):
            raise LutError(f"raw file {path}: noise analysis {number} is not one point at {FREQUENCY_HZ:g} Hz")
        for instance in deck.instances():
            index = (temperature, LENGTHS_UM.index(instance.length), vds, vgs)
            # ngspice gives each contribution as a density in V/sqrt(Hz), here across 1 ohm
            densities[instance.device]["total"][index] = plot.column(f"onoise.{instance.model_path}")[0] ** 2
            densities[instance.device]["flicker"][index] = plot.column(f"onoise.{instance.model_path}.1overf")[0] ** 2
    return densities


def thermal_voltage_factor(temperature):
    """4kT in J at a temperature in C."""
    return 4 * BOLTZMANN * (temperature + ZERO_CELSIUS)


def read_deck(deck, folder):
    """id, gm, gamma and flicker of every device of a deck, indexed [temperature, length, vds, vgs]."""
    folder = Path(folder)
    arrays = _operating_points(deck, folder / OPERATING_RAW)
    densities = _densities(deck, folder / NOISE_RAW)
    four_kt = np.array([thermal_voltage_factor(temperature) for temperature in TEMPERATURES])[:, None, None, None]
    for device in deck.devices:
        values = arrays[device]
        total, flicker = densities[device]["total"], densities[device]["flicker"]
        values["gamma"] = (total - flicker) / (four_kt * values["gm"])
        values["flicker"] = flicker / (four_kt * values["gm"])
        for quantity, array in values.items():
            if not np.all(np.isfinite(array)) or np.any(array <= 0):
                raise LutError(f"{deck.name}: {device} {quantity} is not a positive number at every point")
    return arrays


# running the decks

def part_path(out_folder, deck):
    return Path(out_folder) / "runs" / deck.name / PART


def _write_atomic(path, arrays):
    partial = path.with_name(path.name + ".partial")
    try:
        with partial.open("wb") as handle:
            np.savez(handle, **arrays)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def run_deck(deck, out_folder, text=None):
    """Run one noise deck and leave its arrays in its run folder for write_results."""
    part = part_path(out_folder, deck)
    folder = ngspice.run(deck_text(deck) if text is None else text, part.parent)
    arrays = read_deck(deck, folder)
    _write_atomic(part, {f"{device}_{quantity}": values for device, quantities in arrays.items()
                         for quantity, values in quantities.items()})
    for raw in (OPERATING_RAW, NOISE_RAW):
        (folder / raw).unlink()
    return part


def _deck_task(deck, out_folder):
    try:
        run_deck(deck, out_folder)
        return deck.name, None
    except (LutError, OSError) as error:
        return deck.name, str(error)


def tasks(out_folder):
    return [(_deck_task, (deck, str(out_folder))) for deck in all_decks()]


def remove_results(out_folder):
    (Path(out_folder) / RESULTS).unlink(missing_ok=True)


def write_results(out_folder):
    """Gather the arrays of every deck into noise.npz, indexed [corner, temperature, length, vds, vgs]."""
    out_folder = Path(out_folder)
    arrays = {
        "format": np.array(FORMAT), "library": np.array(str(decks.model_library())),
        "width_um": np.array(WIDTH_UM), "frequency_hz": np.array(FREQUENCY_HZ),
        "corners": np.array(CORNERS), "temperatures": np.array(TEMPERATURES), "length_um": np.array(LENGTHS_UM),
        "vds": VDS, "vgs_n": VGS["n"], "vgs_p": VGS["p"],
    }
    parts = {}
    for deck in all_decks():
        path = part_path(out_folder, deck)
        try:
            with np.load(path, allow_pickle=False) as contents:
                parts[deck] = {key: contents[key] for key in contents.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"the noise arrays of {deck.name} can't be read from {path}: {error}") from None
    for device, polarity in DEVICES.items():
        for quantity in QUANTITIES:
            key = f"{device}_{quantity}"
            missing = [deck.name for deck in all_decks() if deck.polarity == polarity and key not in parts[deck]]
            if missing:
                raise LutError(f"the noise arrays of {missing[0]} lack {key}")
            arrays[key] = np.stack([parts[Deck(corner, polarity)][key] for corner in CORNERS])
    try:
        _write_atomic(out_folder / RESULTS, arrays)
    except OSError as error:
        raise LutError(f"cannot write the noise table {out_folder / RESULTS}: {error}") from error
    for deck in all_decks():
        part_path(out_folder, deck).unlink()
    return out_folder / RESULTS


# reading the table back

@dataclass(frozen=True)
class NoiseFactors:
    """Drain current noise density at 1 MHz as factors of 4kT gm: S_id = 4kT gm (gamma + flicker_1mhz)."""

    gamma: float
    flicker_1mhz: float


def _read(path):
    if not path.is_file():
        raise LutError(f"the noise table {path} is not there; build it with arcgm lut")
    return read_npz(path, "the noise table", "arcgm lut")


def _check(path, contents):
    keys = ["format", "width_um", "frequency_hz", "corners", "temperatures", "length_um", "vds", "vgs_n", "vgs_p"]
    keys += [f"{device}_{quantity}" for device in DEVICES for quantity in QUANTITIES]
    missing = [key for key in keys if key not in contents]
    if missing:
        raise LutError(f"the noise table {path} lacks {', '.join(missing)}; rebuild it with arcgm lut")
    if contents["format"].shape != () or str(contents["format"]) != FORMAT:
        raise LutError(f"the noise table {path} is not in format {FORMAT}; rebuild it with arcgm lut")
    expected = {"width_um": WIDTH_UM, "frequency_hz": FREQUENCY_HZ, "length_um": LENGTHS_UM, "vds": VDS,
                "vgs_n": VGS["n"], "vgs_p": VGS["p"]}
    for key, values in expected.items():
        found = contents[key]
        if found.dtype.kind != "f" or found.shape != np.shape(values) or not np.allclose(found, values):
            raise LutError(f"the noise table {path}: {key} differs from the noise decks; rebuild it with arcgm lut")
    if contents["corners"].dtype.kind != "U" or contents["temperatures"].dtype.kind not in "iu":
        raise LutError(f"the noise table {path} has garbled corner names or temperatures; rebuild it with arcgm lut")

    for device, polarity in DEVICES.items():
        shape = (len(contents["corners"]), len(contents["temperatures"]), len(LENGTHS_UM), len(VDS), len(VGS[polarity]))
        for quantity in QUANTITIES:
            values = contents[f"{device}_{quantity}"]
            if values.dtype.kind != "f" or values.shape != shape:
                raise LutError(f"the noise table {path}: {device}_{quantity} is {values.dtype} of shape "
                               f"{values.shape}, the axes give float of shape {shape}; rebuild it with arcgm lut")
            # the lookups take logarithms and ratios of these
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise LutError(f"the noise table {path}: {device}_{quantity} is not positive everywhere; "
                               "rebuild it with arcgm lut")


def load(folder):
    path = Path(folder) / RESULTS
    contents = _read(path)
    _check(path, contents)
    return NoiseTable(contents, path)


class NoiseTable:
    def __init__(self, contents, path=None):
        self.path = path
        self.corners = [str(corner) for corner in contents["corners"]]
        self.temperatures = [int(temperature) for temperature in contents["temperatures"]]
        self.vds = np.asarray(contents["vds"], dtype=float)
        self.arrays = {f"{device}_{quantity}": np.asarray(contents[f"{device}_{quantity}"], dtype=float)
                       for device in DEVICES for quantity in QUANTITIES}

    def _corner_index(self, corner, temperature):
        if corner in self.corners and temperature in self.temperatures:
            return self.corners.index(corner), self.temperatures.index(temperature)
        held = ", ".join(self.corners)
        temperatures = ", ".join(str(value) for value in self.temperatures)
        raise LutError(f"corner ({corner!r}, {temperature!r}) is not in the noise table {self.path}, "
                       f"which holds {held} at {temperatures} C")

    def factors(self, device, corner, temperature, gm_id, length, vds):
        """gamma and flicker at 1 MHz at a gm/ID, a table length (um) and a VDS (V, magnitude)."""
        if device not in DEVICES:
            raise LutError(f"device {device!r} is not in the noise table {self.path}")
        corner_index, temperature_index = self._corner_index(corner, temperature)
        gm_id, length, vds = (_number(name, value) for name, value in (("gm/ID", gm_id), ("L", length), ("VDS", vds)))
        hits = np.flatnonzero(np.abs(np.array(LENGTHS_UM) - length) <= 1e-9)
        if len(hits) != 1:
            lengths = ", ".join(f"{value:g}" for value in LENGTHS_UM)
            raise OutsideTablesError(f"L {length:.9g} um is not one of the noise table's lengths ({lengths} um)")

        curves = []
        for vds_index, weight in _bracket(self.vds, vds, "VDS", "V"):
            index = (corner_index, temperature_index, int(hits[0]), vds_index)
            curve = {quantity: self.arrays[f"{device}_{quantity}"][index] for quantity in QUANTITIES}
            curves.append((weight, _branch(curve, self.path)))
        low = max(float(branch["gm_id"][0]) for _, branch in curves)
        high = min(float(branch["gm_id"][-1]) for _, branch in curves)
        if not (math.isfinite(gm_id) and low <= gm_id <= high):
            quoted_low, quoted_high = _inward(low, high)
            raise OutsideTablesError(f"gm/ID {gm_id:.9g} /V is outside the noise table's {quoted_low} to "
                                     f"{quoted_high} /V for {device} at {corner}, {temperature} C, "
                                     f"L {length:g} um, VDS {vds:g} V")

        # gamma is averaged, flicker as a logarithm, since it changes by decades across the range
        gamma, flicker = 0.0, 0.0
        for weight, branch in curves:
            point_gamma, point_flicker = _on_branch(branch, gm_id)
            gamma += weight * point_gamma
            flicker += weight * math.log(point_flicker)
        return NoiseFactors(gamma=gamma, flicker_1mhz=math.exp(flicker))


def _branch(curve, path):
    """gm/ID, gamma and flicker from the top of the VGS steps down, as gm/ID rises, in rising gm/ID.

    The sweep tables' own rule (rising_gm_id) picks the points.
    """
    ratio = curve["gm"] / curve["id"]
    kept = rising_gm_id(ratio)
    if len(kept) < 2:
        raise LutError(f"the noise table {path}: gm/ID rises with VGS at the top of the gate steps")
    return {"gm_id": ratio[kept], "gamma": curve["gamma"][kept], "flicker": curve["flicker"][kept]}


def _on_branch(branch, gm_id):
    rising = branch["gm_id"]
    index = int(np.clip(np.searchsorted(rising, gm_id) - 1, 0, len(rising) - 2))
    fraction = (gm_id - rising[index]) / (rising[index + 1] - rising[index])
    gamma = branch["gamma"][index] + fraction * (branch["gamma"][index + 1] - branch["gamma"][index])
    low, high = math.log(branch["flicker"][index]), math.log(branch["flicker"][index + 1])
    return float(gamma), math.exp(low + fraction * (high - low))
