"""SPICE subcircuits from the sizing file and the Jinja2 templates beside this module."""

from pathlib import Path

import jinja2

from . import sizing as sizing_file
from .layout import junctions

TEMPLATES = Path(__file__).parent / "templates"

CELLS = {
    "input_pair": ("m1",),
    "ncascode_array": ("m2",),
    "pload_array": ("m3", "m4"),
    "cmfb_caps": ("capacitors",),
    "tail_bias": ("reference", "m5", "casp_sink", "bref_sink", "casn_sink", "casp_diode", "casn_source",
                  "casn_mirror", "casn_diode", "bref_cascode", "bref_load"),
    "cmfb_switches": ("switch_n", "switch_p", "clock_n", "clock_p"),
}
# the whole OTA is checked against every part that its cells take
TOP = "telescopic_ota"
CELLS[TOP] = tuple(name for names in CELLS.values() for name in names)


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, sizing, source="the sizing file"):
    """The cell's subcircuit. Every kit MOS instance carries the AD, AS, PD and PS of its fingers as the
    layout generator draws the cell (arcgm.layout.junctions), so the schematic sees the junctions too."""
    if cell not in CELLS:
        raise sizing_file.SizingError(f"no netlist template for cell {cell}")
    parts = sizing_file.parts(sizing, CELLS[cell])
    template = _environment().get_template(f"{cell}.spice.j2")
    if cell in junctions.CELLS:
        found = junctions.junctions(cell, sizing, instances(cell, sizing, source))
        text = template.render(source=source, junction=_writer(cell, found), **parts)
    else:
        text = template.render(source=source, **parts)
    if cell == TOP:
        operating_point(sizing, source)
    return text


def instances(cell, sizing, source="the sizing file"):
    """The kit MOS instances that the cell's template writes, before their junctions are known."""
    if cell not in junctions.CELLS:
        raise sizing_file.SizingError(f"cell {cell} has no kit MOS instances; those with them are {', '.join(junctions.CELLS)}")
    parts = sizing_file.parts(sizing, CELLS[cell])
    text = _environment().get_template(f"{cell}.spice.j2").render(source=source, junction=_bare, **parts)
    return junctions.parse_instances(text, cell)


def _bare(name):
    return ""


def _writer(cell, found):
    def junction(name):
        if name not in found:
            raise junctions.JunctionError(f"{cell}: the template writes {name}, which has no junctions")
        return " " + found[name].spice()
    return junction


def operating_point(sizing, source="the sizing file"):
    """The bench parameters that the sizing chose: vicm, vocm and the reference current."""
    point = sizing.get("operating_point")
    if not isinstance(point, dict):
        raise sizing_file.SizingError("operating_point is not in the sizing file")
    values = {}
    for key in ("vdd", "vicm", "vocm", "ibias_ua"):
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1000:
            raise sizing_file.SizingError(f"operating_point: {key} = {value!r} is not a positive number")
        values[key] = value
    if not values["vicm"] < values["vocm"] < values["vdd"]:
        raise sizing_file.SizingError(f"operating_point: vocm {values['vocm']} V must lie between vicm {values['vicm']} V and vdd")
    template = _environment().get_template("operating_point.spice.j2")
    return template.render(source=source, **values)


def write(cell, sizing, folder, source="the sizing file"):
    text = render(cell, sizing, source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    # the benches read the operating point beside the whole OTA
    if cell == TOP:
        (folder / f"{TOP}.operating_point.spice").write_text(operating_point(sizing, source))
    return path
