"""Reading and checking the sizing file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layout.rules import DEVICE_LIMITS, GRID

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

    @property
    def finger_width(self):
        return self.w // self.fingers

    @property
    def w_um(self):
        return self.w / 1000

    @property
    def l_um(self):
        return self.l / 1000

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"


def load(path=DEFAULT_SIZING):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} is not valid TOML: {error}") from error


def _nm(name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"device {name}: {key} = {value!r} is not a number")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise SizingError(f"device {name}: {key} = {value} um is off the {GRID} nm grid")
    return nm


def device(sizing, name):
    table = sizing.get("device", {}).get(name)
    if table is None:
        raise SizingError(f"device {name} is not in the sizing file")
    for key in ("model", "w", "l", "fingers"):
        if key not in table:
            raise SizingError(f"device {name}: {key} is missing")
    model = table["model"]
    limits = DEVICE_LIMITS.get(model)
    if limits is None:
        raise SizingError(f"device {name}: model {model!r} is not one the generator draws")
    fingers = table["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"device {name}: fingers = {fingers!r} must be a whole number of at least 1")
    w = _nm(name, "w", table["w"])
    l = _nm(name, "l", table["l"])
    if w % fingers or (w // fingers) % GRID:
        raise SizingError(f"device {name}: w = {table['w']} um does not split into {fingers} fingers on the {GRID} nm grid")
    if w // fingers < limits["w_min"]:
        raise SizingError(
            f"device {name}: finger width {w / fingers / 1000:g} um is under the "
            f"{limits['w_min'] / 1000:g} um minimum of {model}"
        )
    if l < limits["l_min"]:
        raise SizingError(f"device {name}: l = {table['l']} um is under the {limits['l_min'] / 1000:g} um minimum of {model}")
    return Device(name, model, w, l, fingers)
