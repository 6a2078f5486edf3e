"""The layout generator: footprints in memory, GDS and ring sidecars on request."""

import json
from decimal import Decimal
from pathlib import Path

from .. import sizing as sizing_file
from .bias import tail_bias
from .cells import input_pair, ncascode_array, pload_array
from . import floorplan
from .drawing import Drawing, LayoutError
from .mim import cmfb_caps
from .switches import cmfb_switches

CELLS = {
    "input_pair": (input_pair, ("m1",)),
    "ncascode_array": (ncascode_array, ("m2",)),
    "pload_array": (pload_array, ("m3", "m4")),
    "cmfb_caps": (cmfb_caps, ("capacitors",)),
    "tail_bias": (tail_bias, ("reference", "m5", "casp_sink", "bref_sink", "casn_sink", "casp_diode",
                              "casn_source", "casn_mirror", "casn_diode", "bref_cascode", "bref_load")),
    "cmfb_switches": (cmfb_switches, ("switch_n", "switch_p", "clock_n", "clock_p")),
}


# the whole OTA, placed from every cell above
TOP = "telescopic_ota"


def build(cell, sizing) -> Drawing:
    if cell == TOP:
        return floorplan.telescopic_ota(_group_drawings(sizing))
    if cell not in CELLS:
        raise LayoutError(f"no generator for cell {cell}")
    draw, device_names = CELLS[cell]
    return draw(*sizing_file.parts(sizing, device_names).values())


def _group_drawings(sizing):
    return {cell: build(cell, sizing) for cell in floorplan.CELLS}


def _footprint_nm2(cell, sizing):
    if cell == TOP:
        return floorplan.footprint_nm2(_group_drawings(sizing))
    return build(cell, sizing).footprint_nm2()


def footprint(cell, sizing):
    """Bounding-box area in um2, drawn in memory and never written."""
    return _footprint_nm2(cell, sizing) / 1e6


def footprint_text(cell, sizing):
    """The footprint as an exact decimal in um2, the figure that signoff's area is compared with."""
    area = Decimal(_footprint_nm2(cell, sizing)).scaleb(-6)
    return f"{area.normalize():f}"


def write(cell, sizing, folder):
    drawing = build(cell, sizing)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    drawing.write_gds(gds)
    sidecar = folder / f"{cell}.rings.json"
    sidecar.unlink(missing_ok=True)
    # the capacitor array holds no device in the substrate, so it has no ring to declare
    if drawing.groups:
        groups = [dict(group, box=[v / 1000 for v in group["box"]]) for group in drawing.groups]
        sidecar.write_text(json.dumps({"cell": cell, "groups": groups}, indent=1) + "\n")
    return gds
