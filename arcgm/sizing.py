"""Reading and checking the sizing file."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layout.roles import ROLES, SHARED_ROWS, drawn_minimum
from .layout.rules import CAPM_WIDTH, DEVICE_LIMITS, GRID

DEFAULT_SIZING = Path("designs/telescopic_ota/sizing.toml")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: int          # total width, nm
    l: int          # nm
    fingers: int
    series: bool = False    # fingers in series on one gate, as the vcasn replica may be

    @property
    def finger_width(self):
        return self.w // self.fingers

    @property
    def finger_w_um(self):
        return self.finger_width / 1000

    @property
    def w_um(self):
        return self.w / 1000

    @property
    def l_um(self):
        return self.l / 1000

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"


# cap_mim_m3_1 of the combined model library at the typical corner: fF/um2 and the width bias in um
MIM_AREA_FF = 2.0
MIM_WIDTH_BIAS = 0.15
MIM_TOLERANCE = 0.01


@dataclass(frozen=True)
class CapacitorArray:
    side: int            # nm, side of the square unit top plate
    cc_units: int
    cs_units: int

    @property
    def side_um(self):
        return self.side / 1000

    @property
    def unit_ff(self):
        return unit_capacitance_ff(self.side)


def unit_capacitance_ff(side_nm):
    return MIM_AREA_FF * (side_nm / 1000 + MIM_WIDTH_BIAS) ** 2


def read_toml(path, kind, error_type):
    """A TOML file's tables; every way it can't be read raises error_type naming the kind of file."""
    path = Path(path)
    if path.is_dir():
        raise error_type(f"{kind} file {path} is a folder, not a file")
    if not path.is_file():
        raise error_type(f"{kind} file {path} not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except UnicodeDecodeError as error:
        raise error_type(f"{kind} file {path} is not UTF-8 text: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{kind} file {path} is not valid TOML: {error}") from error
    except OSError as error:
        raise error_type(f"{kind} file {path} cannot be read: {error}") from error


def load(path=DEFAULT_SIZING):
    return read_toml(path, "sizing", SizingError)


def parse_text(content, where="sizing text"):
    try:
        return tomllib.loads(content)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{where} is not valid TOML: {error}") from error


def _nm(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise SizingError(f"{where}: {key} = {value} um is off the {GRID} nm grid")
    return nm


def _table(sizing, key):
    table = sizing.get(key)
    if table is not None and not isinstance(table, dict):
        raise SizingError(f"{key} = {table!r} must be a table")
    return table


def device(sizing, name):
    table = (_table(sizing, "device") or {}).get(name)
    if table is None:
        raise SizingError(f"device {name} is not in the sizing file")
    if not isinstance(table, dict):
        raise SizingError(f"device {name}: {name} = {table!r} must be a table of model, w, l and fingers")
    for key in ("model", "w", "l", "fingers"):
        if key not in table:
            raise SizingError(f"device {name}: {key} is missing")

    model, fingers = table["model"], table["fingers"]
    limits = DEVICE_LIMITS.get(model) if isinstance(model, str) else None
    if limits is None:
        raise SizingError(f"device {name}: model = {model!r} is not one the generator draws")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"device {name}: fingers = {fingers!r} must be a whole number of at least 1")
    _check_role(name, model, limits["type"], fingers)

    w = _nm(f"device {name}", "w", table["w"])
    l = _nm(f"device {name}", "l", table["l"])
    if w % fingers or (w // fingers) % GRID:
        raise SizingError(f"device {name}: w = {table['w']} um does not split into {fingers} fingers on the {GRID} nm grid")
    _check_kit(name, model, limits, w // fingers, l)
    _check_drawn(name, w // fingers, l)
    series = table.get("series", False)
    if not isinstance(series, bool):
        raise SizingError(f"device {name}: series = {series!r} must be true or false")
    if series and name in ROLES and not ROLES[name].series:
        raise SizingError(f"device {name}: the {name} row draws its fingers side by side, not in series")
    return Device(name, model, w, l, fingers, series)


def _check_role(name, model, kind, fingers):
    role = ROLES.get(name)
    if role is None:
        return
    if kind != role.kind:
        article = "an NMOS" if role.kind == "n" else "a PMOS"
        raise SizingError(f"device {name}: model {model} is not {article}")
    if fingers % role.multiple:
        raise SizingError(f"device {name}: fingers = {fingers} must be a multiple of {role.multiple} for its common-centroid rows")


def _check_kit(name, model, limits, finger_width, length):
    if finger_width < limits["w_min"]:
        raise SizingError(
            f"device {name}: finger width {finger_width / 1000:g} um is under the "
            f"{limits['w_min'] / 1000:g} um minimum of {model}"
        )
    if length < limits["l_min"]:
        raise SizingError(f"device {name}: l = {length / 1000:g} um is under the {limits['l_min'] / 1000:g} um minimum of {model}")


def _check_drawn(name, finger_width, length):
    """Netlist and layout accept the same sizes, so the generator's own minimums are checked here too."""
    drawn = drawn_minimum(name)
    if drawn is None:
        return
    least_width, least_length = drawn
    role = ROLES[name]
    if role.compact:
        width_need, length_need = "a channel (difftap.2)", "a gate (poly.1a)"
    else:
        width_need = f"the {len(role.tracks)} source and drain tracks over its row"
        length_need = "the contacts on its dummy and strap heads"
    if finger_width < least_width:
        raise SizingError(
            f"device {name}: finger width {finger_width / 1000:g} um is under the {least_width / 1000:g} um "
            f"that the generator needs for {width_need}"
        )
    if length < least_length:
        raise SizingError(
            f"device {name}: l = {length / 1000:g} um is under the {least_length / 1000:g} um "
            f"that the generator needs for {length_need}"
        )


def _units(key, value, unit_ff, multiple):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"capacitors: {key} = {value!r} must be a positive number of fF")
    count = round(value / unit_ff)
    made = count * unit_ff
    if count < 1 or abs(made - value) > MIM_TOLERANCE * value:
        raise SizingError(
            f"capacitors: {key} = {value} fF is not a whole number of {unit_ff:.3f} fF units "
            f"within {MIM_TOLERANCE:.0%} (nearest is {count} units, {made:.2f} fF)"
        )
    if count % multiple:
        raise SizingError(
            f"capacitors: {key} = {value} fF is {count} units, and the common-centroid array "
            f"needs a multiple of {multiple}"
        )
    return count


def capacitors(sizing):
    """The CMFB capacitor array: Cc and Cs, each a whole number of one unit."""
    table = _table(sizing, "capacitors")
    if table is None:
        raise SizingError("capacitors are not in the sizing file")
    for key in ("unit", "cc", "cs"):
        if key not in table:
            raise SizingError(f"capacitors: {key} is missing")
    side = _nm("capacitors", "unit", table["unit"])
    if side < CAPM_WIDTH:
        raise SizingError(f"capacitors: unit = {table['unit']} um is under the {CAPM_WIDTH / 1000:g} um minimum of cap_mim_m3_1")
    # exits and vias are drawn on a plate's centre line, which must fall on the grid too
    if side % (2 * GRID):
        raise SizingError(f"capacitors: unit = {table['unit']} um must be a multiple of {2 * GRID / 1000:g} um, "
                          f"so that the centre of a plate lies on the {GRID} nm grid")
    unit_ff = unit_capacitance_ff(side)
    # Cs takes one split column (two units a side) and Cc whole column pairs (four units a side)
    cs_units = _units("cs", table["cs"], unit_ff, 2)
    if cs_units != 2:
        raise SizingError(f"capacitors: cs = {table['cs']} fF is {cs_units} units, and the array holds Cs as exactly 2")
    cc_units = _units("cc", table["cc"], unit_ff, 4)
    return CapacitorArray(side, cc_units, cs_units)


def parts(sizing, names):
    """Devices and the capacitor array by their names in the sizing file, checked."""
    found = {name: capacitors(sizing) if name == "capacitors" else device(sizing, name) for name in names}
    _check_shared_rows(found)
    return found


def _check_shared_rows(devices):
    """Devices that one row draws must agree on its model, gate length and finger width."""
    for names in SHARED_ROWS:
        if not all(name in devices for name in names):
            continue
        first = devices[names[0]]
        for name in names[1:]:
            other = devices[name]
            if other.model != first.model:
                raise SizingError(f"device {name}: model {other.model} differs from the {first.model} of "
                                  f"{first.name}, and one row draws both")
            if other.l != first.l:
                raise SizingError(f"device {name}: l = {other.l_um:g} um differs from the {first.l_um:g} um of "
                                  f"{first.name}, and one row draws both")
            if other.finger_width != first.finger_width:
                raise SizingError(f"device {name}: finger width {other.finger_w_um:g} um differs from the "
                                  f"{first.finger_w_um:g} um of {first.name}, and one row draws both")
