"""ngspice decks of the lookup tables, from the Jinja2 templates of the package."""

import os
from pathlib import Path

import jinja2

from .grid import LENGTHS_UM, QUANTITIES, VDS, VGS, VSB, WIDTH_UM, LutError

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LutError("PDK_ROOT is not set, so the kit's model library can't be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise LutError(f"the kit's combined model library {library} is not there")
    return library


def template_environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _sweep_text(values):
    return tuple(f"{value + 0.0:g}" for value in (values[0], values[-1], values[1] - values[0]))


def sweep(job, lengths=LENGTHS_UM):
    sign = job.sign
    vgs_start, vgs_stop, vgs_step = _sweep_text(sign * VGS)
    vds_start, vds_stop, vds_step = _sweep_text(sign * VDS)
    return template_environment().get_template("lut_sweep.spice.j2").render(
        job=job,
        library=model_library(),
        lengths=[f"{length:g}" for length in lengths],
        width=f"{WIDTH_UM:g}",
        quantities=QUANTITIES,
        vsb=[f"{value:g}" for value in VSB],
        sign=sign,
        vgs_start=vgs_start, vgs_stop=vgs_stop, vgs_step=vgs_step,
        vds_start=vds_start, vds_stop=vds_stop, vds_step=vds_step,
    )
