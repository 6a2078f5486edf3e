"""Devices, corners and bias axes of the lookup tables."""

from dataclasses import dataclass

import numpy as np


class LutError(Exception):
    pass


class OutsideTablesError(LutError):
    """A request that the tables cannot answer, as opposed to a table that is missing or damaged."""


DEVICES = {"nfet_01v8_lvt": "n", "nfet_01v8": "n", "pfet_01v8": "p"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# the width of every swept device; the layout's rows draw their fingers at exactly this width
WIDTH_NM = 3000
WIDTH_UM = WIDTH_NM / 1000
# 0.33 um is the shortest gate that the long-gate form of the MOS row draws; shorter gates are
# drawn only for the CMFB switches, which are never looked up
LENGTHS_UM = (0.33, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)

# magnitudes, applied with the opposite sign in a PMOS deck
VGS = np.round(np.arange(0, 91) * 0.02, 3)
VDS = np.round(np.arange(1, 37) * 0.05, 3)
VSB = np.round(np.arange(0, 7) * 0.2, 3)

# ngspice's BSIM4 leaves the overlap out of cgg, cgs and cgd, so cgso and cgdo are kept beside them
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "vth")


class KitDevice:
    """The kit's name and the polarity of whatever carries a `device` of DEVICES."""

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def polarity(self):
        return DEVICES[self.device]

    @property
    def sign(self):
        """+1 for NMOS, -1 for PMOS, whose deck applies the magnitudes of the axes negated."""
        return 1 if self.polarity == "n" else -1


@dataclass(frozen=True)
class Job(KitDevice):
    device: str
    corner: str
    temperature: int

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{temperature_tag(self.temperature)}"


def temperature_tag(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def check_choice(axis, value, allowed):
    """The entry of `allowed` that `value` names, so 27.0 comes back as 27."""
    if isinstance(value, (str, int, float)) and not isinstance(value, bool):
        for item in allowed:
            if value == item:
                return item
    listed = ", ".join(str(item) for item in allowed)
    raise LutError(f"{axis} {value!r} is not one of the tables' {axis}s ({listed})")


def job(device, corner, temperature):
    return Job(check_choice("device", device, DEVICES), check_choice("corner", corner, CORNERS),
               check_choice("temperature", temperature, TEMPERATURES))


def jobs(devices=DEVICES, corners=CORNERS, temperatures=TEMPERATURES):
    """Every job of the chosen devices, corners and temperatures, each once."""
    chosen = [job(device, corner, temperature) for device in devices for corner in corners for temperature in temperatures]
    return list(dict.fromkeys(chosen))
