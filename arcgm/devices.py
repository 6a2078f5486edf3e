"""The kit's devices at a bias, read from the lookup tables."""

import math
from dataclasses import dataclass
from pathlib import Path

from .lut import noise as noise_table
from .lut import table as tables
from .lut.grid import OutsideTablesError

DEFAULT_TABLES = Path("build/lut")

# passes of the fixed points below; each moves VGS by well under 1 mV after the third
PASSES = 4
# Newton steps on the density for a VGS, and the most that one step may scale it by
GATE_STEPS = 12
GATE_STEP_LIMIT = 2.0
GATE_TOLERANCE = 1e-6    # V


@dataclass(frozen=True)
class Bias:
    """One device at one corner: the table point and the node voltages that it was read at."""

    point: tables.Point
    vds: float
    vsb: float

    @property
    def vgs(self):
        return self.point.vgs

    @property
    def gm_ro(self):
        return self.point.gm_ro


class Kit:
    """Every table that the flow reads, each loaded once."""

    def __init__(self, folder=DEFAULT_TABLES):
        self.folder = Path(folder)
        self._tables = {}
        self._noise = None

    def table(self, model, corner):
        process, temperature = corner
        key = (model, process, temperature)
        if key not in self._tables:
            self._tables[key] = tables.load(self.folder, model, process, temperature)
        return self._tables[key]

    def noise(self, model, corner, gm_id, length, vds):
        """Drain current noise at 1 MHz as factors of 4kT gm, at one of the table lengths and VSB 0."""
        if self._noise is None:
            self._noise = noise_table.load(self.folder)
        process, temperature = corner
        return self._noise.factors(model, process, temperature, gm_id, length, vds)

    def density(self, model, corner, gm_id, length, vds, vsb):
        """uA/um at a gm/ID."""
        return self.table(model, corner).lookup(gm_id, length, vds, vsb).id_per_w_ua_um

    def at(self, model, corner, density, length, vds, vsb):
        point = self.table(model, corner).at_current(density, length, vds, vsb)
        return Bias(point, vds, vsb)

    def at_gate(self, model, corner, vgs, length, vds, vsb, start=1.0):
        """The device at a VGS, found by Newton steps on the density from start (uA/um).

        d ln(ID) / dVGS is gm/ID, so each step scales the density by exp(gm/ID * error).
        """
        density = start
        for _ in range(GATE_STEPS):
            bias = self.at(model, corner, density, length, vds, vsb)
            error = vgs - bias.vgs
            if abs(error) < GATE_TOLERANCE:
                return bias
            step = max(-GATE_STEP_LIMIT, min(GATE_STEP_LIMIT, bias.point.gm_id * error))
            density *= math.exp(step)
        raise OutsideTablesError(f"{model} at VGS {vgs:.4f} V, L {length:g} um, VDS {vds:.3f} V: no density "
                                 f"within {GATE_TOLERANCE * 1e6:g} uV after {GATE_STEPS} steps")

    def min_vds(self, model, corner, density, length, vsb, floor, source):
        """The least VDS at the floor; source names the spec field that set the floor, for the error."""
        try:
            return self.table(model, corner).min_vds(density, length, vsb, floor)
        except OutsideTablesError as error:
            raise OutsideTablesError(f"{error}; the floor comes from {source}") from None

    def diode(self, model, corner, density, length, vsb=0.0):
        """A device with its gate on its drain, so VDS = VGS."""
        vds = 0.6
        for _ in range(PASSES):
            bias = self.at(model, corner, density, length, vds, vsb)
            vds = bias.vgs
        return self.at(model, corner, density, length, vds, vsb)

    def on_source(self, model, corner, density, length, vds, gate_to_bulk):
        """A device whose source sits at gate_to_bulk - VGS above its bulk (a source follower from a fixed gate).

        A gate too low for the current would put the source below the bulk, which the circuit can't do,
        so VSB stops at 0 and the caller finds VGS above the gate's voltage.
        """
        vsb = max(gate_to_bulk - 0.6, 0.0)
        for _ in range(PASSES):
            bias = self.at(model, corner, density, length, vds, vsb)
            vsb = max(gate_to_bulk - bias.vgs, 0.0)
        return self.at(model, corner, density, length, vds, vsb)
