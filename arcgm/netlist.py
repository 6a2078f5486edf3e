"""SPICE subcircuits from the sizing file and the Jinja2 templates beside this module."""

from pathlib import Path

import jinja2

from . import sizing as sizing_file

TEMPLATES = Path(__file__).parent / "templates"

CELLS = {
    "input_pair": ("m1",),
    "ncascode_array": ("m2",),
    "pload_array": ("m3", "m4"),
    "cmfb_caps": ("capacitors",),
    "tail_bias": ("reference", "m5", "casp_sink", "bref_sink", "casp_diode", "casn_source", "casn_diode",
                  "bref_cascode", "bref_load"),
    "cmfb_switches": ("switch_n", "switch_p", "clock_n", "clock_p"),
}


def render(cell, sizing, source="the sizing file"):
    if cell not in CELLS:
        raise sizing_file.SizingError(f"no netlist template for cell {cell}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    parts = sizing_file.parts(sizing, CELLS[cell])
    return environment.get_template(f"{cell}.spice.j2").render(source=source, **parts)


def write(cell, sizing, folder, source="the sizing file"):
    text = render(cell, sizing, source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path
