"""Reading and checking the design inputs of `arcgm size`."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import sizing as sizing_file
from .lut.grid import CORNERS, LENGTHS_UM, TEMPERATURES, VDS

DEFAULT_SPEC = Path("designs/telescopic_ota/spec.toml")

INPUT_FLAVOURS = ("nfet_01v8_lvt", "nfet_01v8")
ROLE_MODELS = {"m2": "nfet_01v8", "m3": "pfet_01v8", "m4": "pfet_01v8", "m5": "nfet_01v8"}
ROLES_WITH_GM_ID = ("m2", "m3", "m4")

# field: (low, high), both ends allowed
TARGETS = {
    "gbw_mhz": (1, 10000), "slew_rate_vus": (0.1, 10000), "dc_gain_db": (20, 120),
    "phase_margin_deg": (10, 90), "supply_current_ua": (1, 100000), "offset_sigma_mv": (0.01, 100),
    "area_um2": (1, 1e7), "swing_vpp": (0.01, 10), "input_noise_nv": (0.1, 1e4),
}
CHOICES = {
    "vicm": (0.0, 10), "vocm": (0.0, 10), "slew_margin": (0, 5), "gbw_margin": (1, 5),
    "bias_current_ua": (0.1, 100), "saturation_margin_v": (0, 0.5), "tail_gm_ro": (2, 1000),
}
GM_ID = (3, 25)
# supply.vdd: the least, and the rating of the kit's 1.8 V devices
VDD = (0.5, 1.8)
RATED_MODELS = ("nfet_01v8", "pfet_01v8")
CAPACITORS = {"unit": (0.5, 50), "cc": (1, 10000), "cs": (1, 10000)}
# CMFB switches and clock inverters: model and role; choices.switches gives their finger widths and one length
SWITCHES = {
    "switch_n": ("nfet_01v8", "NMOS of each CMFB transmission gate"),
    "switch_p": ("pfet_01v8", "PMOS of each CMFB transmission gate"),
    "clock_n": ("nfet_01v8", "NMOS of the clock inverters"),
    "clock_p": ("pfet_01v8", "PMOS of the clock inverters"),
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    model: str
    length_um: float
    gm_id: float = None


@dataclass(frozen=True)
class Spec:
    path: str
    vdd: float
    cl_f: float
    parasitics: bool
    temperature: tuple
    corners: dict            # name: (process, temperature)
    targets: dict
    choices: dict
    roles: dict              # m1..m5: Role
    capacitors: dict         # unit (um), cc and cs (fF)
    switches: dict           # name: (model, width um, length um), one finger each

    @property
    def typical(self):
        return self.corners["typical"]


def _field(tables, dotted):
    value = tables
    for key in dotted.split("."):
        if not isinstance(value, dict):
            raise SpecError(f"{dotted}: {key} is not inside a table")
        if key not in value:
            raise SpecError(f"{dotted} is missing")
        value = value[key]
    return value


def _number(tables, dotted, low, high):
    value = _field(tables, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{dotted} = {value!r} is not a number")
    if not low <= value <= high:
        raise SpecError(f"{dotted} = {value:g} is outside {low:g} to {high:g}")
    return float(value)


def _corners(tables):
    corners = _field(tables, "corners")
    if not isinstance(corners, dict) or not corners:
        raise SpecError("corners must be a table of name = [process, temperature]")
    if "typical" not in corners:
        raise SpecError("corners.typical is missing")
    found = {}
    for name, value in corners.items():
        if not (isinstance(value, list) and len(value) == 2):
            raise SpecError(f"corners.{name} = {value!r} must be [process, temperature]")
        process, temperature = value
        if process not in CORNERS:
            raise SpecError(f"corners.{name}: process {process!r} is not one of the tables' ({', '.join(CORNERS)})")
        if isinstance(temperature, bool) or temperature not in TEMPERATURES:
            raise SpecError(f"corners.{name}: temperature {temperature!r} is not one of the tables' "
                            f"({', '.join(map(str, TEMPERATURES))} C)")
        found[name] = (process, int(temperature))
    if found["typical"] != ("tt", 27):
        raise SpecError(f"corners.typical = {list(found['typical'])} must be ['tt', 27], where the devices are sized")
    return found


def _length(tables, name):
    dotted = f"choices.{name}.l"
    length = _number(tables, dotted, LENGTHS_UM[0], LENGTHS_UM[-1])
    if not any(abs(length - table) < 1e-9 for table in LENGTHS_UM):
        listed = ", ".join(f"{table:g}" for table in LENGTHS_UM)
        raise SpecError(f"{dotted} = {length:g} um is not a table length ({listed} um)")
    return length


def _roles(tables):
    flavour = _field(tables, "choices.input_flavour")
    if flavour not in INPUT_FLAVOURS:
        raise SpecError(f"choices.input_flavour = {flavour!r} is not one of {', '.join(INPUT_FLAVOURS)}")
    for name, source in (("m1", "the GBW and slew targets"), ("m5", "choices.bias_current_ua")):
        table = _field(tables, f"choices.{name}")
        if isinstance(table, dict) and "gm_id" in table:
            raise SpecError(f"choices.{name}.gm_id would be ignored: the gm/ID of {name} follows from {source}")
    roles = {"m1": Role(flavour, _length(tables, "m1"))}
    for name, model in ROLE_MODELS.items():
        gm_id = _number(tables, f"choices.{name}.gm_id", *GM_ID) if name in ROLES_WITH_GM_ID else None
        roles[name] = Role(model, _length(tables, name), gm_id)
    return roles


def _temperature(tables, corners):
    low = _number(tables, "temperature.min_c", -273, 300)
    high = _number(tables, "temperature.max_c", -273, 300)
    if low > high:
        raise SpecError(f"temperature.min_c = {low:g} is above temperature.max_c = {high:g}")
    for name, (_, temperature) in corners.items():
        if not low <= temperature <= high:
            raise SpecError(f"corners.{name}: {temperature} C is outside temperature.min_c to max_c")
    return low, high


def _capacitors(tables):
    found = {key: _number(tables, f"choices.capacitors.{key}", *limits) for key, limits in CAPACITORS.items()}
    try:
        sizing_file.capacitors({"capacitors": found})
    except sizing_file.SizingError as error:
        raise SpecError(f"choices.capacitors do not make the capacitor array: {error}") from error
    return found


def switch_device(model, width, length):
    """A switch or clock device as the sizing file's device table holds it, with one finger."""
    return {"model": model, "w": width, "l": length, "fingers": 1}


def _switches(tables):
    length = _number(tables, "choices.switches.l", 0.01, 10)
    found = {name: (model, _number(tables, f"choices.switches.{name}", 0.01, 100), length)
             for name, (model, _) in SWITCHES.items()}
    for name, (model, width, _) in found.items():
        try:
            sizing_file.device({"device": {name: switch_device(model, width, length)}}, name)
        except sizing_file.SizingError as error:
            raise SpecError(f"choices.switches.{name}: {error}") from error
    return found


def _supply(tables):
    value = _field(tables, "supply.vdd")
    number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if number and value > VDD[1]:
        raise SpecError(f"supply.vdd = {value:g} V is above the {VDD[1]:g} V rating of the kit's 1.8 V devices "
                        f"({', '.join(RATED_MODELS)})")
    # a supply past the tables' VDS axis is refused too, though the axis ends at the rating today
    return _number(tables, "supply.vdd", VDD[0], min(VDD[1], float(VDS[-1])))


def parse(tables, path="spec"):
    vdd = _supply(tables)
    parasitics = _field(tables, "load.parasitics")
    if not isinstance(parasitics, bool):
        raise SpecError(f"load.parasitics = {parasitics!r} must be true or false")
    corners = _corners(tables)
    choices = {key: _number(tables, f"choices.{key}", *limits) for key, limits in CHOICES.items()}
    for key in ("vicm", "vocm"):
        if not 0 < choices[key] < vdd:
            raise SpecError(f"choices.{key} = {choices[key]:g} V is not between 0 and supply.vdd = {vdd:g} V")
    return Spec(
        path=str(path),
        vdd=vdd,
        cl_f=_number(tables, "load.cl_pf", 0.001, 1000) * 1e-12,
        parasitics=parasitics,
        temperature=_temperature(tables, corners),
        corners=corners,
        targets={key: _number(tables, f"targets.{key}", *limits) for key, limits in TARGETS.items()},
        choices=choices,
        roles=_roles(tables),
        capacitors=_capacitors(tables),
        switches=_switches(tables),
    )


def load(path=DEFAULT_SPEC):
    return parse(sizing_file.read_toml(path, "spec", SpecError), path)
