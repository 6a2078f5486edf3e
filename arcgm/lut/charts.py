"""gm/ID charts of each device at the typical corner, drawn from the built tables."""

from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import table
from .grid import DEVICES, LENGTHS_UM, WIDTH_UM

CORNER, TEMPERATURE = "tt", 27
CHART_LENGTHS_UM = (LENGTHS_UM[0], 1.0, 4.0)
CHART_VDS, CHART_VSB = 0.9, 0.0


def curves(tables, length):
    """gm/ID with ID/W (uA/um), gm*ro and fT (Hz) along the falling branch at one grid length."""
    branch = tables.branch(tables.grid_index("length_um", length), tables.grid_index("vsb", CHART_VSB),
                           tables.grid_index("vds", CHART_VDS))
    gm = branch.gm_id * branch.id
    return {
        "gm_id": branch.gm_id,
        "id_per_w": branch.id / WIDTH_UM * 1e6,
        "gm_ro": gm / branch.gds,
        "ft": gm / (2 * np.pi * branch.cgg),
    }


def draw(tables, path):
    figure = Figure(figsize=(13, 4.2), layout="constrained")
    axes = figure.subplots(1, 3)
    for length in CHART_LENGTHS_UM:
        data = curves(tables, length)
        label = f"L = {length:g} um"
        axes[0].semilogy(data["gm_id"], data["id_per_w"], label=label)
        axes[1].plot(data["gm_id"], data["gm_ro"], label=label)
        axes[2].semilogy(data["gm_id"], data["ft"], label=label)
    titles = ("ID/W (uA/um)", "gm*ro", "fT (Hz)")
    for axis, title in zip(axes, titles):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    job = tables.job
    figure.suptitle(f"{job.device} at {job.corner}, {job.temperature} C, |VDS| {CHART_VDS} V, "
                    f"|VSB| {CHART_VSB} V, {WIDTH_UM:g} um finger")
    figure.savefig(path, dpi=110)
    return path


def chart_path(folder, device):
    return Path(folder) / "charts" / f"{device}_{CORNER}_{TEMPERATURE}.png"


def write_all(folder):
    """Every chart, drawn only once all their tables have loaded; a failure leaves no chart behind."""
    paths = [chart_path(folder, device) for device in DEVICES]
    for path in paths:
        path.unlink(missing_ok=True)
    tables = [table.load(folder, device, CORNER, TEMPERATURE) for device in DEVICES]
    try:
        paths[0].parent.mkdir(parents=True, exist_ok=True)
        return [draw(device_table, path) for device_table, path in zip(tables, paths)]
    except Exception:
        for path in paths:
            path.unlink(missing_ok=True)
        raise
