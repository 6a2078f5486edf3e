"""Reading a table file, and gm/ID lookups in it."""

import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .build import FORMAT, table_path
from .grid import QUANTITIES, WIDTH_UM, LutError, job

AXES = ("length_um", "vsb", "vds", "vgs")


@dataclass(frozen=True)
class Point:
    """A device at one gm/ID, per um of width where it scales."""

    gm_id: float             # 1/V
    vgs: float               # V, magnitude
    id_per_w_ua_um: float
    gm_ro: float             # gm/gds
    cgg_per_w_ff_um: float   # with the overlap capacitance
    ft_hz: float


@dataclass(frozen=True)
class _Branch:
    gm_id: np.ndarray        # falling with VGS, up to the top of the VGS axis
    vgs: np.ndarray
    id: np.ndarray
    gds: np.ndarray
    cgg: np.ndarray


def _read(path):
    try:
        with np.load(path, allow_pickle=False) as contents:
            return {key: contents[key] for key in contents.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"table {path} is unreadable ({error}); rebuild it with make lut") from error


def _check(path, contents, expected):
    missing = [key for key in ("format", "device", "corner", "temperature", "width_um", *AXES, *QUANTITIES)
               if key not in contents]
    if missing:
        raise LutError(f"table {path} lacks {', '.join(missing)}")
    if str(contents["format"]) != FORMAT:
        raise LutError(f"table {path} is in format {contents['format']}, not {FORMAT}")
    found = (str(contents["device"]), str(contents["corner"]), int(contents["temperature"]))
    if found != (expected.device, expected.corner, expected.temperature):
        raise LutError(f"table {path} holds {found}, not {expected.device} {expected.corner} {expected.temperature} C")
    if not math.isclose(float(contents["width_um"]), WIDTH_UM):
        raise LutError(f"table {path} was swept at {float(contents['width_um'])} um fingers, "
                       f"the generator draws {WIDTH_UM} um; rebuild it with make lut")
    shape = tuple(len(contents[axis]) for axis in AXES)
    for quantity in QUANTITIES:
        if contents[quantity].shape != shape:
            raise LutError(f"table {path}: {quantity} has shape {contents[quantity].shape}, the axes give {shape}")
        if not np.all(np.isfinite(contents[quantity])):
            raise LutError(f"table {path}: {quantity} holds non-finite values")
    # a lookup takes logarithms of these
    total_cgg = contents["cgg"] + contents["cgso"] + contents["cgdo"]
    for name, values in (("id", contents["id"]), ("gds", contents["gds"]), ("cgg + cgso + cgdo", total_cgg)):
        if np.any(values <= 0):
            raise LutError(f"table {path}: {name} is not positive everywhere")
    for axis in AXES:
        if len(contents[axis]) < 2 or np.any(np.diff(contents[axis]) <= 0):
            raise LutError(f"table {path}: axis {axis} is not rising")


def load(folder, device, corner, temperature):
    expected = job(device, corner, temperature)
    path = table_path(folder, expected)
    if not path.is_file():
        raise LutError(f"table {path} is not there; build it with make lut")
    contents = _read(path)
    _check(path, contents, expected)
    return Table(expected, {key: np.asarray(value, dtype=float) for key, value in contents.items()
                            if key in AXES or key in QUANTITIES}, path)


def _number(name, value):
    if isinstance(value, bool):
        raise LutError(f"{name} {value!r} is not a number")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LutError(f"{name} {value!r} is not a number") from None


def _bracket(axis, value, name, unit, logarithmic=False):
    """Neighbouring indices and weights of `value` on a rising axis; outside it raises, never clamps."""
    low, high = float(axis[0]), float(axis[-1])
    if not (math.isfinite(value) and low - 1e-9 <= value <= high + 1e-9):
        raise LutError(f"{name} {value:g} {unit} is outside the table's {low:g} to {high:g} {unit}")
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    scale = np.log if logarithmic else (lambda values: values)
    start, stop = scale(axis[index]), scale(axis[index + 1])
    fraction = min(max(float((scale(max(value, low)) - start) / (stop - start)), 0.0), 1.0)
    return [(index, 1.0 - fraction), (index + 1, fraction)]


class Table:
    def __init__(self, job, arrays, path=None):
        self.job = job
        self.arrays = arrays
        self.path = path

    def _axis(self, name):
        return self.arrays[name]

    def grid_index(self, axis, value):
        """Index of a value that lies on the axis, for reading a table point as swept."""
        values = self._axis(axis)
        hits = np.flatnonzero(np.isclose(values, value, atol=1e-9, rtol=0))
        if len(hits) != 1:
            raise LutError(f"{axis} {value:g} is not a point of the table's axis")
        return int(hits[0])

    def point(self, length, vgs, vds, vsb):
        """Every stored quantity at a point of the grid, as swept (SI units, id and vth as magnitudes)."""
        index = (self.grid_index("length_um", length), self.grid_index("vsb", vsb),
                 self.grid_index("vds", vds), self.grid_index("vgs", vgs))
        return {quantity: float(self.arrays[quantity][index]) for quantity in QUANTITIES}

    def curve(self, length_index, vsb_index, vds_index):
        """The quantities against VGS at one grid point of the other axes."""
        return {quantity: self.arrays[quantity][length_index, vsb_index, vds_index] for quantity in QUANTITIES}

    def branch(self, length_index, vsb_index, vds_index):
        """The top of the VGS sweep, down to where gm/ID stops rising as VGS falls.

        Deep in weak inversion some corners give a gm/ID that dips and rises again, at currents
        far below any bias we use, so the branch stops at the first such turn rather than at the
        highest gm/ID of the sweep.
        """
        curve = self.curve(length_index, vsb_index, vds_index)
        current = curve["id"]
        ratio = curve["gm"] / current
        start = len(ratio) - 1
        while start > 0 and ratio[start - 1] > ratio[start]:
            start -= 1
        if start > len(ratio) - 2:
            raise LutError(f"table {self.path}: gm/ID rises with VGS at the top of the sweep at L index "
                           f"{length_index}, VSB index {vsb_index}, VDS index {vds_index}")
        total_cgg = curve["cgg"] + curve["cgso"] + curve["cgdo"]
        return _Branch(ratio[start:], self._axis("vgs")[start:], current[start:], curve["gds"][start:],
                       total_cgg[start:])

    def lookup(self, gm_id, length, vds, vsb):
        """The device at a gm/ID, L (um), VDS and VSB (V, magnitudes), interpolated between grid points."""
        gm_id, length, vds, vsb = (_number(name, value) for name, value in
                                   (("gm/ID", gm_id), ("L", length), ("VDS", vds), ("VSB", vsb)))
        neighbours = []
        for length_index, length_weight in _bracket(self._axis("length_um"), length, "L", "um", logarithmic=True):
            for vsb_index, vsb_weight in _bracket(self._axis("vsb"), vsb, "VSB", "V"):
                for vds_index, vds_weight in _bracket(self._axis("vds"), vds, "VDS", "V"):
                    weight = length_weight * vsb_weight * vds_weight
                    if weight > 0:
                        neighbours.append((weight, self.branch(length_index, vsb_index, vds_index)))
        _check_gm_id(gm_id, [branch for _, branch in neighbours], self.job, length, vds, vsb)
        return _combine(gm_id, neighbours)


def _check_gm_id(gm_id, branches, job, length, vds, vsb):
    # the range is what every neighbouring grid point can give
    low = max(float(branch.gm_id[-1]) for branch in branches)
    high = min(float(branch.gm_id[0]) for branch in branches)
    if not (math.isfinite(gm_id) and low <= gm_id <= high):
        raise LutError(f"gm/ID {gm_id:g} /V is outside the table's {low:.3g} to {high:.3g} /V for "
                       f"{job.device} at {job.corner}, {job.temperature} C, L {length:g} um, "
                       f"VDS {vds:g} V, VSB {vsb:g} V")


def _on_branch(branch, gm_id):
    """VGS and the quantities where the falling gm/ID curve crosses gm_id."""
    rising = branch.gm_id[::-1]
    index = len(rising) - 1 - int(np.clip(np.searchsorted(rising, gm_id), 1, len(rising) - 1))
    fraction = (branch.gm_id[index] - gm_id) / (branch.gm_id[index] - branch.gm_id[index + 1])

    def between(values, logarithmic=True):
        low, high = values[index], values[index + 1]
        if logarithmic:
            return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
        return low + fraction * (high - low)

    return between(branch.vgs, False), between(branch.id), between(branch.gds), between(branch.cgg)


def _combine(gm_id, neighbours):
    # VGS is averaged, the rest as logarithms, so power laws in L are followed between grid lengths
    vgs = log_id = log_gain = log_cgg = 0.0
    for weight, branch in neighbours:
        point_vgs, current, gds, cgg = _on_branch(branch, gm_id)
        vgs += weight * point_vgs
        log_id += weight * math.log(current)
        log_gain += weight * math.log(gm_id * current / gds)
        log_cgg += weight * math.log(cgg)
    current, cgg = math.exp(log_id), math.exp(log_cgg)
    return Point(
        gm_id=gm_id,
        vgs=float(vgs),
        id_per_w_ua_um=current / WIDTH_UM * 1e6,
        gm_ro=math.exp(log_gain),
        cgg_per_w_ff_um=cgg / WIDTH_UM * 1e15,
        ft_hz=gm_id * current / (2 * math.pi * cgg),
    )
