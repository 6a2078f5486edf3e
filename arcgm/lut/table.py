"""Reading a table file, and gm/ID lookups in it."""

import math
import zipfile
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from .build import FORMAT, table_path
from .grid import LENGTHS_UM, QUANTITIES, VDS, VGS, VSB, WIDTH_UM, LutError, OutsideTablesError, job

AXES = ("length_um", "vsb", "vds", "vgs")
GRID = {"length_um": np.array(LENGTHS_UM), "vsb": VSB, "vds": VDS, "vgs": VGS}

# Dips of gm/ID shallower than this, seen in moderate inversion on the kit's pfet_01v8, are
# bridged so the branch goes on past them. A deeper dip ends the branch.
DIP = 0.02

# interpolated as they are, the other quantities of a curve as logarithms
LINEAR = ("vgs", "vth")


@dataclass(frozen=True)
class Point:
    """A device at one bias, per um of width where it scales."""

    gm_id: float             # 1/V
    vgs: float               # V, magnitude
    id_per_w_ua_um: float
    gm_ro: float             # gm/gds
    cgg_per_w_ff_um: float   # with the overlap capacitance
    ft_hz: float
    vth: float               # V, magnitude
    gmb_gm: float            # gmbs/gm
    cdd_per_w_ff_um: float   # cdd + cgdo
    cgs_per_w_ff_um: float   # -cgs + cgso, as BSIM4 gives cgs = dQg/dVs negative


@dataclass(frozen=True)
class _Curve:
    """Quantities along VGS at one grid point of L, VSB and VDS, as a Point reads them."""

    vgs: np.ndarray
    vth: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    gmbs: np.ndarray
    cgg: np.ndarray          # with the overlap capacitance
    cdd: np.ndarray          # with cgdo
    cgs: np.ndarray          # magnitude, with cgso

    def values(self):
        return {field.name: getattr(self, field.name) for field in fields(_Curve)}

    def at(self, index):
        return {name: float(along[index]) for name, along in self.values().items()}

    def between(self, index, fraction):
        """The quantities a fraction of the way from one point of the curve to the next."""
        state = {}
        for name, along in self.values().items():
            low, high = along[index], along[index + 1]
            if name in LINEAR:
                state[name] = float(low + fraction * (high - low))
            else:
                state[name] = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
        return state


@dataclass(frozen=True)
class _Branch(_Curve):
    gm_id: np.ndarray        # falling with VGS, up to the top of the VGS axis


def _totals(curve, vgs):
    return _Curve(vgs=vgs, vth=curve["vth"], id=curve["id"], gm=curve["gm"], gds=curve["gds"], gmbs=curve["gmbs"],
                  cgg=curve["cgg"] + curve["cgso"] + curve["cgdo"], cdd=curve["cdd"] + curve["cgdo"],
                  cgs=curve["cgso"] - curve["cgs"])


def read_npz(path, what="table", rebuild="make lut"):
    """Every array of an npz archive, or a LutError that names the file and how to rebuild it."""
    try:
        with np.load(path, allow_pickle=False) as contents:
            return {key: contents[key] for key in contents.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"{what} {path} is unreadable ({error}); rebuild it with {rebuild}") from error
    except TypeError:
        # a plain .npy array under the name loads but is no context manager
        raise LutError(f"{what} {path} is not an npz archive; rebuild it with {rebuild}") from None


def _read(path):
    return read_npz(path)


def _label(path, contents, key, kind):
    try:
        return kind(contents[key].item())
    except (TypeError, ValueError):
        raise LutError(f"table {path}: {key} is not a single {kind.__name__}") from None


def _check_labels(path, contents, expected):
    missing = [key for key in ("format", "device", "corner", "temperature", "width_um", *AXES, *QUANTITIES)
               if key not in contents]
    if missing:
        raise LutError(f"table {path} lacks {', '.join(missing)}")
    if _label(path, contents, "format", str) != FORMAT:
        raise LutError(f"table {path} is in format {contents['format']}, not {FORMAT}")
    found = tuple(_label(path, contents, key, kind) for key, kind in
                  (("device", str), ("corner", str), ("temperature", int)))
    if found != (expected.device, expected.corner, expected.temperature):
        raise LutError(f"table {path} holds {found}, not {expected.device} {expected.corner} {expected.temperature} C")
    width = _label(path, contents, "width_um", float)
    if not math.isclose(width, WIDTH_UM):
        raise LutError(f"table {path} was swept at {width} um fingers, "
                       f"the generator draws {WIDTH_UM} um; rebuild it with make lut")


def _check_arrays(path, contents):
    for axis in AXES:
        found = contents[axis]
        if found.dtype.kind != "f" or found.shape != GRID[axis].shape or not np.allclose(found, GRID[axis]):
            raise LutError(f"table {path}: axis {axis} differs from the sweep grid; rebuild it with make lut")
    shape = tuple(len(GRID[axis]) for axis in AXES)
    for quantity in QUANTITIES:
        values = contents[quantity]
        if values.dtype.kind != "f" or values.shape != shape:
            raise LutError(f"table {path}: {quantity} is {values.dtype} of shape {values.shape}, "
                           f"the axes give float of shape {shape}")
        if not np.all(np.isfinite(values)):
            raise LutError(f"table {path}: {quantity} holds non-finite values")

    # a lookup takes logarithms of these
    totals = _totals(contents, contents["vgs"])
    for name, values in (("id", totals.id), ("gds", totals.gds), ("cgg + cgso + cgdo", totals.cgg),
                         ("gm", totals.gm), ("gmbs", totals.gmbs), ("cdd + cgdo", totals.cdd),
                         ("cgso - cgs", totals.cgs)):
        if np.any(values <= 0):
            raise LutError(f"table {path}: {name} is not positive everywhere")


def load(folder, device, corner, temperature):
    expected = job(device, corner, temperature)
    path = table_path(folder, expected)
    if not path.is_file():
        raise LutError(f"table {path} is not there; build it with make lut")
    contents = _read(path)
    _check_labels(path, contents, expected)
    _check_arrays(path, contents)
    return Table(expected, {key: np.asarray(value, dtype=float) for key, value in contents.items()
                            if key in AXES or key in QUANTITIES}, path)


def _number(name, value):
    if isinstance(value, (bool, np.bool_)):
        raise LutError(f"{name} {value!r} is not a number")
    try:
        return float(value)
    except (TypeError, ValueError, OverflowError):
        raise LutError(f"{name} {value!r} is not a number") from None


def _bracket(axis, value, name, unit, logarithmic=False):
    """Neighbouring indices and weights of `value` on a rising axis; outside it raises, never clamps."""
    low, high = float(axis[0]), float(axis[-1])
    if not (math.isfinite(value) and low - 1e-9 <= value <= high + 1e-9):
        raise OutsideTablesError(f"{name} {value:.9g} {unit} is outside the table's {low:g} to {high:g} {unit}")

    # a value within float noise of a grid point is that point, with no second neighbour
    hits = np.flatnonzero(np.abs(axis - value) <= 1e-9)
    if len(hits):
        return [(int(hits[0]), 1.0)]

    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    scale = np.log if logarithmic else (lambda values: values)
    start, stop = scale(axis[index]), scale(axis[index + 1])
    fraction = float((scale(value) - start) / (stop - start))
    return [(index, 1.0 - fraction), (index + 1, fraction)]


class Table:
    def __init__(self, job, arrays, path=None):
        self.job = job
        self.arrays = arrays
        self.path = path
        # branches and rising curves by grid index; every sizing asks for the same few again and again
        self._branches = {}
        self._rising = {}

    def _axis(self, name):
        return self.arrays[name]

    def grid_index(self, axis, value):
        """Index of a value that lies on the axis, for reading a table point as swept."""
        value = _number(axis, value)
        hits = np.flatnonzero(np.abs(self._axis(axis) - value) <= 1e-9)
        if len(hits) != 1:
            raise LutError(f"{axis} {value:.9g} is not a point of the table's axis")
        return int(hits[0])

    def point(self, length, vgs, vds, vsb):
        """Every stored quantity at a point of the grid, as swept (SI units, id and vth as magnitudes)."""
        index = (self.grid_index("length_um", length), self.grid_index("vsb", vsb),
                 self.grid_index("vds", vds), self.grid_index("vgs", vgs))
        return {quantity: float(self.arrays[quantity][index]) for quantity in QUANTITIES}

    def _check_indices(self, *indices):
        for axis, index in zip(AXES, indices):
            if isinstance(index, bool) or not isinstance(index, (int, np.integer)) \
                    or not 0 <= index < len(self._axis(axis)):
                raise LutError(f"index {index!r} is not a point of the table's {axis} axis")

    def _kept(self, store, build, indices):
        self._check_indices(*indices)
        if indices not in store:
            store[indices] = build(*indices)
        return store[indices]

    def curve(self, length_index, vsb_index, vds_index):
        """The quantities against VGS at one grid point of the other axes."""
        self._check_indices(length_index, vsb_index, vds_index)
        return {quantity: self.arrays[quantity][length_index, vsb_index, vds_index] for quantity in QUANTITIES}

    def branch(self, length_index, vsb_index, vds_index):
        """Grid points from the top of the VGS sweep down, where gm/ID rises as VGS falls.

        A point that dips below the highest gm/ID seen so far is left out, and a dip deeper
        than DIP ends the branch. Deep in weak inversion some corners give a gm/ID that dips
        and rises again at currents far below any bias we use, and the branch stops there.
        """
        return self._kept(self._branches, self._branch, (length_index, vsb_index, vds_index))

    def _branch(self, length_index, vsb_index, vds_index):
        curve = self.curve(length_index, vsb_index, vds_index)
        ratio = curve["gm"] / curve["id"]
        kept = rising_gm_id(ratio)
        if len(kept) < 2:
            raise LutError(f"table {self.path}: gm/ID rises with VGS at the top of the sweep at L index "
                           f"{length_index}, VSB index {vsb_index}, VDS index {vds_index}")
        kept = kept[::-1]
        along = {name: values[kept] for name, values in _totals(curve, self._axis("vgs")).values().items()}
        return _Branch(gm_id=ratio[kept], **along)

    def rising(self, length_index, vsb_index, vds_index):
        """Grid points from the top of the VGS sweep down, for as long as the current keeps falling."""
        return self._kept(self._rising, self._rising_curve, (length_index, vsb_index, vds_index))

    def _rising_curve(self, length_index, vsb_index, vds_index):
        curve = _totals(self.curve(length_index, vsb_index, vds_index), self._axis("vgs"))
        start = len(curve.id) - 1
        while start > 0 and curve.id[start - 1] < curve.id[start]:
            start -= 1
        if start == len(curve.id) - 1:
            raise LutError(f"table {self.path}: id falls with VGS at the top of the sweep at L index "
                           f"{length_index}, VSB index {vsb_index}, VDS index {vds_index}")
        return _Curve(**{name: values[start:] for name, values in curve.values().items()})

    def _neighbours(self, length, vds, vsb):
        """Grid indices (L, VSB, VDS) around a bias with their weights, against log L between lengths."""
        found = []
        for length_index, length_weight in _bracket(self._axis("length_um"), length, "L", "um", logarithmic=True):
            for vsb_index, vsb_weight in _bracket(self._axis("vsb"), vsb, "VSB", "V"):
                for vds_index, vds_weight in _bracket(self._axis("vds"), vds, "VDS", "V"):
                    weight = length_weight * vsb_weight * vds_weight
                    if weight > 0:
                        found.append((weight, (length_index, vsb_index, vds_index)))
        return found

    def lookup(self, gm_id, length, vds, vsb):
        """The device at a gm/ID, L (um), VDS and VSB (V, magnitudes), interpolated between grid points."""
        gm_id, length, vds, vsb = (_number(name, value) for name, value in
                                   (("gm/ID", gm_id), ("L", length), ("VDS", vds), ("VSB", vsb)))
        neighbours = [(weight, self.branch(*index)) for weight, index in self._neighbours(length, vds, vsb)]
        _check_gm_id(gm_id, [branch for _, branch in neighbours], self.job, length, vds, vsb)
        point = _combine([(weight, _on_branch(branch, gm_id)) for weight, branch in neighbours])
        return replace(point, gm_id=gm_id)

    def at_current(self, id_per_w_ua_um, length, vds, vsb):
        """The device at a drain current density (uA/um), L (um), VDS and VSB (V, magnitudes)."""
        density, length, vds, vsb = (_number(name, value) for name, value in
                                     (("current density", id_per_w_ua_um), ("L", length), ("VDS", vds), ("VSB", vsb)))
        neighbours = [(weight, self.rising(*index)) for weight, index in self._neighbours(length, vds, vsb)]
        low, high = _density_range(neighbours)
        if not (math.isfinite(density) and low <= density <= high):
            quoted_low, quoted_high = _inward(low, high)
            raise OutsideTablesError(f"current density {density:.9g} uA/um is outside the table's {quoted_low} to "
                           f"{quoted_high} uA/um for {_bias(self.job, length, vds, vsb)}")
        return _at_density(density, neighbours)

    def min_vds(self, id_per_w_ua_um, length, vsb, gm_ro_floor):
        """The lowest VDS (V) at which gm/gds reaches the floor at a current density, L and VSB.

        The scan goes up the VDS axis and stops at the first grid point at or above the floor,
        interpolating linearly from the point below it. A point where the density can't be
        reached counts as below the floor, and when it is the one below, the grid point is the answer.
        """
        density, length, vsb, floor = (_number(name, value) for name, value in (
            ("current density", id_per_w_ua_um), ("L", length), ("VSB", vsb), ("gm/gds floor", gm_ro_floor)))
        if not (math.isfinite(floor) and floor > 0):
            raise LutError(f"gm/gds floor {floor:.9g} is not a positive number")
        below, best = None, None
        for vds in self._axis("vds"):
            neighbours = [(weight, self.rising(*index)) for weight, index in self._neighbours(length, vds, vsb)]
            low, high = _density_range(neighbours)
            if not low <= density <= high:
                below = None
                continue
            gain = _at_density(density, neighbours).gm_ro
            if gain >= floor:
                if below is None:
                    return float(vds)
                return float(below[0] + (floor - below[1]) / (gain - below[1]) * (vds - below[0]))
            below = (float(vds), gain)
            if best is None or gain > best[1]:
                best = below
        raise OutsideTablesError(_floor_missed(floor, best, density, self.job, length, vsb, self._axis("vds")))


def rising_gm_id(ratio):
    """Indices from the top of a gate sweep down for as long as gm/ID rises, in that order.

    A point that dips below the highest gm/ID seen so far is left out, and a dip deeper than DIP ends it.
    """
    kept = [len(ratio) - 1]
    for index in range(len(ratio) - 2, -1, -1):
        if ratio[index] > ratio[kept[-1]]:
            kept.append(index)
        elif ratio[index] < (1 - DIP) * ratio[kept[-1]]:
            break
    return kept


def _bias(job, length, vds, vsb):
    return f"{job.device} at {job.corner}, {job.temperature} C, L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V"


def _floor_missed(floor, best, density, job, length, vsb, axis):
    where = (f"for {job.device} at {job.corner}, {job.temperature} C, {density:.9g} uA/um, L {length:g} um, "
             f"VSB {vsb:g} V between VDS {axis[0]:g} and {axis[-1]:g} V")
    if best is None:
        return f"gm/gds floor {floor:.9g} is never reached {where}, the current density is out of reach at every VDS"
    return f"gm/gds floor {floor:.9g} is never reached {where}, the best is {best[1]:.4g} at VDS {best[0]:g} V"


def _inward(low, high):
    """The range rounded inwards to four digits, so both quoted ends are inside it."""
    def rounded(value, up):
        step = 10.0 ** (math.floor(math.log10(abs(value))) - 3) if value else 1.0
        return (math.ceil if up else math.floor)(value / step) * step
    return f"{rounded(low, True):.4g}", f"{rounded(high, False):.4g}"


def _check_gm_id(gm_id, branches, job, length, vds, vsb):
    # the range is what every neighbouring grid point can give
    low = max(float(branch.gm_id[-1]) for branch in branches)
    high = min(float(branch.gm_id[0]) for branch in branches)
    if not (math.isfinite(gm_id) and low <= gm_id <= high):
        quoted_low, quoted_high = _inward(low, high)
        raise OutsideTablesError(f"gm/ID {gm_id:.9g} /V is outside the table's {quoted_low} to {quoted_high} /V for "
                       f"{_bias(job, length, vds, vsb)}")


def _on_branch(branch, gm_id):
    """The quantities where the falling gm/ID curve crosses gm_id, with gm taken as gm_id times id."""
    rising = branch.gm_id[::-1]
    index = len(rising) - 1 - int(np.clip(np.searchsorted(rising, gm_id), 1, len(rising) - 1))
    fraction = (branch.gm_id[index] - gm_id) / (branch.gm_id[index] - branch.gm_id[index + 1])
    state = branch.between(index, fraction)
    state["gm"] = gm_id * state["id"]
    return state


def _density_range(neighbours):
    """The current densities (uA/um) that every neighbouring grid point can give."""
    low = max(float(curve.id[0]) for _, curve in neighbours)
    high = min(float(curve.id[-1]) for _, curve in neighbours)
    return low / WIDTH_UM * 1e6, high / WIDTH_UM * 1e6


def _at_density(density, neighbours):
    current = density * WIDTH_UM * 1e-6
    states = []
    for weight, curve in neighbours:
        # a current within float noise of a grid point is that point
        distance = np.abs(np.log(curve.id) - math.log(current))
        if distance.min() <= 1e-9:
            states.append((weight, curve.at(int(distance.argmin()))))
            continue
        index = int(np.clip(np.searchsorted(curve.id, current) - 1, 0, len(curve.id) - 2))
        fraction = (math.log(current) - math.log(curve.id[index])) / (math.log(curve.id[index + 1])
                                                                     - math.log(curve.id[index]))
        states.append((weight, curve.between(index, fraction)))
    return _combine(states)


def _combine(states):
    # VGS and vth are averaged, the rest as logarithms, so power laws in L are followed between grid lengths
    total = dict.fromkeys(states[0][1], 0.0)
    for weight, state in states:
        for name, value in state.items():
            total[name] += weight * (value if name in LINEAR else math.log(value))
    value = {name: summed if name in LINEAR else math.exp(summed) for name, summed in total.items()}
    return Point(
        gm_id=value["gm"] / value["id"],
        vgs=value["vgs"],
        id_per_w_ua_um=value["id"] / WIDTH_UM * 1e6,
        gm_ro=value["gm"] / value["gds"],
        cgg_per_w_ff_um=value["cgg"] / WIDTH_UM * 1e15,
        ft_hz=value["gm"] / (2 * math.pi * value["cgg"]),
        vth=value["vth"],
        gmb_gm=value["gmbs"] / value["gm"],
        cdd_per_w_ff_um=value["cdd"] / WIDTH_UM * 1e15,
        cgs_per_w_ff_um=value["cgs"] / WIDTH_UM * 1e15,
    )
