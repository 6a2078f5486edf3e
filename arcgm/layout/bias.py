"""The tail M5 and the bias branches, as mirror rows in a P+ ring and an N+ ring."""

from . import rules as r
from .cells import (JOINER_GAP, JOINER_PITCH, ROW_GAP, _draw, _ring_and_group, _spans, _tie_to_ring, _via, arrange,
                    join, unit, with_dummies)
from .drawing import Drawing
from .mos import Gate, Row
from .roles import ROLES

# tap to tap between the two rings, which leaves 420 nm from the n-well to the P+ ring
GROUP_GAP = 600
# a stub's via sits this far past the rows of its group
STUB_MARGIN = 300
STUB_HALF = 130
# two PMOS strap bands that face each other need more than ROW_GAP between their npc
FACING_GAP = 1400
OTHER_SIDE = {"top": "bottom", "bottom": "top"}
LEFT = {"nmos": ("ibias", "tail"), "pmos": ("yref",)}
CROSSING = ("vcasp", "vbref", "vcasn")


def _row(part, islands, gate, side, internal=()):
    """Dummies on the strap side, except under a lone finger, which leaves the row past the dummies' side."""
    role = ROLES[part.name]
    lone = sum(isinstance(item, Gate) for island in islands for item in island) == 1
    return Row(
        islands=with_dummies(islands), length=part.l, finger_width=part.finger_width, mos_type=role.kind,
        gate_sides={gate: side}, dummy_side=OTHER_SIDE[side] if lone else side, tracks=list(role.tracks),
        internal=internal,
    )


def _sides(row):
    return set(row.gate_sides.values()) | {row.dummy_side}


def mirror_row(reference, m5, casp_sink, bref_sink):
    """casp_sink, half of M5, the reference, the other half and bref_sink, every gate on ibias and source on vss."""
    half = m5.fingers // 2
    units = [
        unit("vss", "vcasp", "ibias", casp_sink.fingers, "casp_sink")[::-1],
        unit("vss", "tail", "ibias", half, "m5"),
        unit("vss", "ibias", "ibias", reference.fingers, "reference"),
        unit("vss", "tail", "ibias", m5.fingers - half, "m5"),
        unit("vss", "vbref", "ibias", bref_sink.fingers, "bref_sink"),
    ]
    return _row(m5, arrange([items for items in units if len(items) > 1]), "ibias", "bottom")


def casn_row(casn_diode):
    """The vcasn replica from vcasn down to the tail node, its fingers side by side or in series."""
    count = casn_diode.fingers
    if not casn_diode.series:
        return _row(casn_diode, [unit("tail", "vcasn", "vcasn", count, "casn_diode")], "vcasn", "top")
    nodes = ["vcasn"] + [f"stack{index}" for index in range(1, count)] + ["tail"]
    island = [nodes[0]]
    for node in nodes[1:]:
        island += [Gate("vcasn", "casn_diode"), node]
    return _row(casn_diode, [island], "vcasn", "top", internal=tuple(nodes[1:-1]))


def pmos_rows(casp_diode, casn_source, bref_cascode, bref_load):
    """The vcasp diode beside its mirror casn_source, then the cascoded load replica, bottom to top."""
    casp = arrange([
        unit("vdd", "vcasp", "vcasp", casp_diode.fingers, "casp_diode")[::-1],
        unit("vdd", "vcasn", "vcasp", casn_source.fingers, "casn_source"),
    ])
    return [
        (_row(casp_diode, casp, "vcasp", "bottom"), casp_diode),
        (_row(bref_cascode, [unit("yref", "vbref", "vcasp", bref_cascode.fingers, "bref_cascode")], "vcasp", "top"),
         bref_cascode),
        (_row(bref_load, [unit("vdd", "yref", "vbref", bref_load.fingers, "bref_load")], "vbref", "top"), bref_load),
    ]


def _stack(drawing, rows, wide):
    """Place (row, plan) bottom to top, centred on the widest row of the cell; returns (plan, dx, dy) of each."""
    placed, lift = [], 0
    for index, (row, plan) in enumerate(rows):
        if index:
            below = rows[index - 1][0]
            facing = "top" in _sides(below) and "bottom" in _sides(row)
            lift += FACING_GAP if facing else ROW_GAP
        offset = (wide - plan.width) // 2
        offset -= offset % r.GRID
        drawing.place(plan.drawing, dx=offset, dy=lift)
        placed.append((plan, offset, lift))
        lift += plan.height
    return placed


def _group(name, kind, rows, wide, stub_y):
    """One ring group: rows, joiners, the crossing nets carried to their stub vias, the ring and its ties."""
    net = "vss" if kind == "nmos" else "vdd"
    drawing = Drawing(name)
    placed = _stack(drawing, rows, wide)

    for index, joined in enumerate(LEFT[kind]):
        join(drawing, joined, _spans(placed, joined), -JOINER_GAP - index * JOINER_PITCH, label=kind == "nmos")

    # crossing nets go up from the NMOS joiners and down from the PMOS ones
    rows_box = drawing.bbox()
    y = rows_box[3] + STUB_MARGIN if kind == "nmos" else rows_box[1] - STUB_MARGIN
    y -= y % r.GRID
    reach = r.VIA // 2 + r.MET1_VIA_ENCLOSE_END
    for index, crossing in enumerate(CROSSING):
        x = wide + JOINER_GAP + index * JOINER_PITCH
        x0, y0, x1, y1 = join(drawing, crossing, _spans(placed, crossing), x, label=kind == "nmos")
        drawing.rect("met1", x0, min(y0, y - reach), x1, max(y1, y + reach), crossing)
        _via(drawing, x, y, crossing)
        stub_y.setdefault(crossing, []).append(y)

    _ring_and_group(drawing, name, kind, net)
    for span in _spans(placed, net):
        _tie_to_ring(drawing, span, net)
    return drawing


def _stub(drawing, x, ys, net):
    low, high = min(ys), max(ys)
    reach = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END
    drawing.rect("met2", x - STUB_HALF, low - reach, x + STUB_HALF, high + reach, net)


def tail_bias(reference, m5, casp_sink, bref_sink, casp_diode, casn_source, casn_diode, bref_cascode, bref_load):
    """The ibias mirror and the vcasn replica in a P+ ring, and the vcasp and vbref branches above in an N+ ring.

    Each group joins its rows through met1 joiners beside them. vcasp, vbref and vcasn cross between the
    rings on met2 stubs, because a met1 crossing would short to the rings' met1.
    """
    nmos = [(mirror_row(reference, m5, casp_sink, bref_sink), m5), (casn_row(casn_diode), casn_diode)]
    pmos = pmos_rows(casp_diode, casn_source, bref_cascode, bref_load)
    nmos, pmos = ([(row, _draw(row, f"bias_{part.name}_row", part)) for row, part in rows] for rows in (nmos, pmos))
    wide = max(plan.width for _, plan in nmos + pmos)

    stub_y = {}
    lower = _group("bias_nmos", "nmos", nmos, wide, stub_y)
    upper = _group("bias_pmos", "pmos", pmos, wide, stub_y)

    # the PMOS ring's bottom sits GROUP_GAP above the NMOS ring's top
    lift = lower.bbox(["tap"])[3] + GROUP_GAP - upper.bbox(["tap"])[1]
    drawing = Drawing("tail_bias")
    drawing.place(lower)
    drawing.place(upper, dy=lift)
    for index, net in enumerate(CROSSING):
        below, above = stub_y[net]
        _stub(drawing, wide + JOINER_GAP + index * JOINER_PITCH, (below, above + lift), net)
    return drawing
