"""The layout generator: footprints in memory, GDS and ring sidecars on request."""

import json
from decimal import Decimal
from pathlib import Path

from .. import sizing as sizing_file
from .bias import tail_bias
from .cells import input_pair, ncascode_array, pload_array
from .drawing import Drawing, LayoutError
from .mim import cmfb_caps

CELLS = {
    "input_pair": (input_pair, ("m1",)),
    "ncascode_array": (ncascode_array, ("m2",)),
    "pload_array": (pload_array, ("m3", "m4")),
    "cmfb_caps": (cmfb_caps, ("capacitors",)),
    "tail_bias": (tail_bias, ("reference", "m5", "casp_sink", "bref_sink", "casp_diode", "casn_source", "casn_diode",
                              "bref_cascode", "bref_load")),
}


def build(cell, sizing) -> Drawing:
    if cell not in CELLS:
        raise LayoutError(f"no generator for cell {cell}")
    draw, device_names = CELLS[cell]
    return draw(*sizing_file.parts(sizing, device_names).values())


def footprint(cell, sizing):
    """Bounding-box area in um2, drawn in memory and never written."""
    return build(cell, sizing).footprint_um2()


def footprint_text(cell, sizing):
    """The footprint as an exact decimal in um2, the figure that signoff's area is compared with."""
    area = Decimal(build(cell, sizing).footprint_nm2()).scaleb(-6)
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
