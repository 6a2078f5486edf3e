"""Device roles of the OTA, and the sizes that the generator can draw for each."""

from dataclasses import dataclass

from ..lut.grid import WIDTH_NM
from .mos import MIN_GATE_LENGTH, NARROWEST_FINGER, SHORTEST_GATE, min_finger_width


@dataclass(frozen=True)
class Role:
    kind: str              # "n" or "p"
    multiple: int          # finger count multiple of its common-centroid or ABBA row
    tracks: tuple = ()     # source and drain nets over its row, bottom to top
    compact: bool = False  # drawn in compact rows, down to the kit's own minimums
    series: bool = False   # may be drawn as fingers in series on one gate


# Every row draws its fingers at the tables' swept width, so a device is sized by its finger count
# alone and the tables scale exactly with it. 3 um sits on a bin edge of the kit's models, which is
# harmless because the continuous models agree there.
UNIT_FINGER_WIDTH = WIDTH_NM

MIRROR_TRACKS = ("vss", "ibias", "tail", "vcasp", "vbref", "vcasnref")
# vdd between vcasn and vcasnref, whose joiners leave the row on one lane
CASN_SOURCE_TRACKS = ("vcasn", "vdd", "vcasnref")

ROLES = {
    "m1": Role("n", 4, ("xp", "tail", "xn")),
    "m2": Role("n", 2, ("outn", "xp", "xn", "outp")),
    "m3": Role("p", 2, ("outn", "yp", "yn", "outp")),
    "m4": Role("p", 2, ("yp", "vdd", "yn")),
    "m5": Role("n", 1, MIRROR_TRACKS),
    "reference": Role("n", 1, MIRROR_TRACKS),
    "casp_sink": Role("n", 1, MIRROR_TRACKS),
    "bref_sink": Role("n", 1, MIRROR_TRACKS),
    "casn_sink": Role("n", 1, MIRROR_TRACKS),
    "casn_diode": Role("n", 1, ("tail", "vcasn"), series=True),
    "casp_diode": Role("p", 1, ("vdd", "vcasp")),
    "casn_mirror": Role("p", 1, CASN_SOURCE_TRACKS),
    "casn_source": Role("p", 1, CASN_SOURCE_TRACKS),
    "bref_cascode": Role("p", 1, ("yref", "vbref")),
    "bref_load": Role("p", 1, ("yref", "vdd")),
    "switch_n": Role("n", 1, compact=True),
    "switch_p": Role("p", 1, compact=True),
    "clock_n": Role("n", 1, compact=True),
    "clock_p": Role("p", 1, compact=True),
}

# devices drawn in one row, which must share its model, gate length and finger width
SHARED_ROWS = (("m5", "reference", "casp_sink", "bref_sink", "casn_sink"), ("casn_mirror", "casn_source"))


def drawn_minimum(name):
    """Least finger width and gate length in nm that the row of a role can draw, or None while no cell draws it."""
    role = ROLES.get(name)
    if role is not None and role.compact:
        return NARROWEST_FINGER, SHORTEST_GATE
    if role is None or not role.tracks:
        return None
    return min_finger_width(len(role.tracks)), MIN_GATE_LENGTH
