"""The layout generator: footprints in memory, GDS and ring sidecars on request."""

import json
from pathlib import Path

from .. import sizing as sizing_file
from .cells import input_pair, ncascode_array
from .drawing import Drawing, LayoutError

CELLS = {
    "input_pair": (input_pair, "m1"),
    "ncascode_array": (ncascode_array, "m2"),
}


def build(cell, sizing) -> Drawing:
    if cell not in CELLS:
        raise LayoutError(f"no generator for cell {cell}")
    draw, device_name = CELLS[cell]
    return draw(sizing_file.device(sizing, device_name))


def footprint(cell, sizing):
    """Bounding-box area in um2, drawn in memory and never written."""
    return build(cell, sizing).footprint_um2()


def write(cell, sizing, folder):
    drawing = build(cell, sizing)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    drawing.write_gds(gds)
    groups = [dict(group, box=[v / 1000 for v in group["box"]]) for group in drawing.groups]
    (folder / f"{cell}.rings.json").write_text(json.dumps({"cell": cell, "groups": groups}, indent=1) + "\n")
    return gds
