"""The tail M5 and the bias branches, as mirror rows in guard rings."""

from . import rules as r
from .cells import JOINER_GAP, JOINER_PITCH, _draw, _spans, _tie_to_ring, _via, arrange, join, unit, with_dummies
from .drawing import Drawing
from .mos import Gate, Row
from .rings import MET1_INSET, MET1_WIDTH, NWELL_ENCLOSE, ring_around
from .roles import ROLES

# tap to tap between rings, which leaves 420 nm from the n-well to a P+ ring
GROUP_GAP = 600
OTHER_SIDE = {"top": "bottom", "bottom": "top"}

# met2 lanes under the rows of the upper band, counted down from the rows. tail and yref never meet, and
# vcasn and vcasnref leave the first PMOS row on either side of its vdd joiner.
LANES = {"vcasn": 0, "vcasnref": 0, "tail": 1, "yref": 1, "vbref": 2, "vcasp": 3}
# nets that climb from the mirror's right end, nearest first, each to a lane higher than the last
RIGHT_STUBS = ("vcasp", "vbref", "vcasnref")
# nets of the cell that get no pin
INTERNAL = ("vcasnref",)
LANE_PITCH = 420
LANE_MARGIN = 300
HALF = 130
# a row's tracks end 160 nm past its last joiner and the next row's begin 15 nm before its edge
ROW_SPACE = 400

# stubs from the mirror's joiners up to the lanes; one clears the end of the lane below it
STUB_MARGIN = 300
STUB_PITCH = 560
STUB_CLEARANCE = 300
REACH = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END


def _row(part, islands, gate, side, internal=()):
    """Dummies on the strap side, except under a lone finger, which leaves the row past the dummies' side."""
    role = ROLES[part.name]
    lone = sum(isinstance(item, Gate) for island in islands for item in island) == 1
    return Row(
        islands=with_dummies(islands), length=part.l, finger_width=part.finger_width, mos_type=role.kind,
        gate_sides={gate: side}, dummy_side=OTHER_SIDE[side] if lone else side, tracks=list(role.tracks),
        internal=internal,
    )


def mirror_row(reference, m5, casp_sink, bref_sink, casn_sink):
    """casp_sink, half of M5, the reference, the other half, bref_sink and casn_sink, every gate on ibias and
    source on vss.

    bref_sink comes turned, so that casn_sink can share its vss column at the right end.
    """
    half = m5.fingers // 2
    units = [
        unit("vss", "vcasp", "ibias", casp_sink.fingers, "casp_sink")[::-1],
        unit("vss", "tail", "ibias", half, "m5"),
        unit("vss", "ibias", "ibias", reference.fingers, "reference"),
        unit("vss", "tail", "ibias", m5.fingers - half, "m5"),
        unit("vss", "vbref", "ibias", bref_sink.fingers, "bref_sink")[::-1],
        unit("vss", "vcasnref", "ibias", casn_sink.fingers, "casn_sink"),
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


def pmos_rows(casp_diode, casn_source, casn_mirror, bref_cascode, bref_load):
    """casn_source beside its diode casn_mirror, the load replica, its cascode and the vcasp diode, left to right.

    The vcasn branch comes first, next to the vcasn replica's ring, so the vcasn lane stays short.
    """
    casn = arrange([
        unit("vdd", "vcasn", "vcasnref", casn_source.fingers, "casn_source")[::-1],
        unit("vdd", "vcasnref", "vcasnref", casn_mirror.fingers, "casn_mirror"),
    ])
    return [
        (_row(casn_mirror, casn, "vcasnref", "top"), casn_mirror),
        (_row(bref_load, [unit("vdd", "yref", "vbref", bref_load.fingers, "bref_load")], "vbref", "top"), bref_load),
        (_row(bref_cascode, [unit("yref", "vbref", "vcasp", bref_cascode.fingers, "bref_cascode")], "vcasp", "top"),
         bref_cascode),
        (_row(casp_diode, [unit("vdd", "vcasp", "vcasp", casp_diode.fingers, "casp_diode")], "vcasp", "top"),
         casp_diode),
    ]


def _hline(drawing, net, x0, x1, y):
    drawing.rect("met2", x0 - REACH, y - HALF, x1 + REACH, y + HALF, net)


def _vline(drawing, net, x, y0, y1, top=REACH):
    """met2 up from a via at y0; it ends HALF past y1 where it meets a lane, so it clears the lane above."""
    drawing.rect("met2", x - HALF, y0 - REACH, x + HALF, y1 + top, net)


def _lower_bar(box):
    return box[1] + MET1_INSET + MET1_WIDTH // 2


def _upper_bar(box):
    return box[3] - MET1_INSET - MET1_WIDTH // 2


def band_group(name, kind, rows, lane_top, pins=()):
    """Rows side by side, each with its joiners on its right carried down to their lanes, in one ring.

    Returns the drawing, the ring's outer box and the x of each lane's joiners.
    """
    supply = "vss" if kind == "nmos" else "vdd"
    drawing = Drawing(name)
    lanes, ties, x = {}, [], 0
    for row, plan in rows:
        drawing.place(plan.drawing, dx=x)
        joiner = x + plan.width + JOINER_GAP
        for net in list(row.tracks) + [gate for gate in row.gate_sides if gate not in row.tracks]:
            x0, y0, x1, y1 = join(drawing, net, _spans([(plan, x, 0)], net), joiner, label=net in pins)
            if net == supply:
                ties.append((x0, y1, x1))
            else:
                lane = lane_top - LANES[net] * LANE_PITCH
                drawing.rect("met1", x0, lane - REACH, x1, y0, net)
                _via(drawing, joiner, lane, net)
                lanes.setdefault(net, []).append(joiner)
            joiner += JOINER_PITCH
        x = joiner - JOINER_PITCH + ROW_SPACE

    for net, xs in lanes.items():
        _hline(drawing, net, min(xs), max(xs), lane_top - LANES[net] * LANE_PITCH)
    box = ring_around(drawing, name, kind, supply, label=kind == "pmos")

    # supply joiners run down onto the ring's lower met1 bar
    for x0, y1, x1 in ties:
        drawing.rect("met1", x0, box[1] + MET1_INSET, x1, y1, supply)
    return drawing, box, lanes


def mirror_group(row, plan, tail_x, right_x):
    """The mirror row with its joiners, the vias that its stubs start from, its P+ ring and the vss tie."""
    drawing = Drawing("bias_mirror")
    drawing.place(plan.drawing)
    placed = [(plan, 0, 0)]
    stub_y = drawing.bbox()[3] + STUB_MARGIN
    stub_y -= stub_y % r.GRID
    reach = r.VIA // 2 + r.MET1_VIA_ENCLOSE_END

    join(drawing, "ibias", _spans(placed, "ibias"), -JOINER_GAP)
    for net, x in [("tail", tail_x), *zip(RIGHT_STUBS, right_x)]:
        x0, y0, x1, y1 = join(drawing, net, _spans(placed, net), x, label=net not in INTERNAL)
        drawing.rect("met1", x0, y1, x1, stub_y + reach, net)
        _via(drawing, x, stub_y, net)

    ring_around(drawing, "bias_mirror", "nmos", "vss", label=True)
    _tie_to_ring(drawing, _spans(placed, "vss")[0], "vss")
    return drawing, stub_y


def tail_bias(reference, m5, casp_sink, bref_sink, casn_sink, casp_diode, casn_source, casn_mirror, casn_diode,
              bref_cascode, bref_load):
    """The ibias mirror row in a P+ ring, with the vcasn replica in its own P+ ring and the PMOS rows in an N+ ring above.

    The upper rows join through met2 lanes under them. tail, vcasp, vbref and vcasnref climb from the
    mirror's joiners to their lanes on met2 stubs, because met1 would short to the rings' met1.
    """
    mirror = mirror_row(reference, m5, casp_sink, bref_sink, casn_sink)
    mirror_plan = _draw(mirror, "bias_mirror_row", m5)
    casn = [(casn_row(casn_diode), casn_diode)]
    pmos = pmos_rows(casp_diode, casn_source, casn_mirror, bref_cascode, bref_load)
    casn, pmos = ([(row, _draw(row, f"bias_{part.name}_row", part)) for row, part in rows] for rows in (casn, pmos))
    lane_top = min(plan.drawing.bbox()[1] for _, plan in casn + pmos) - LANE_MARGIN
    lane_top -= lane_top % r.GRID

    casn_drawing, casn_box, casn_lanes = band_group("bias_casn", "nmos", casn, lane_top, pins=("vcasn",))
    pmos_drawing, pmos_box, pmos_lanes = band_group("bias_pmos", "pmos", pmos, lane_top)

    # the upper band starts at the mirror row's left edge, with the PMOS ring GROUP_GAP past the casn ring
    casn_dx = -casn_box[0]
    pmos_dx = casn_dx + casn_box[2] + GROUP_GAP + NWELL_ENCLOSE - pmos_box[0]
    right_edge = max(mirror_plan.width + JOINER_GAP, pmos_dx + pmos_box[2] + NWELL_ENCLOSE + STUB_CLEARANCE)
    right_x = tuple(right_edge + index * STUB_PITCH for index in range(len(RIGHT_STUBS)))
    tail_x = -JOINER_GAP - JOINER_PITCH
    lower, stub_y = mirror_group(mirror, mirror_plan, tail_x, right_x)

    lower_box = lower.bbox(["tap"])
    lift = lower_box[3] + GROUP_GAP - min(casn_box[1], pmos_box[1] - NWELL_ENCLOSE)
    drawing = Drawing("tail_bias")
    drawing.place(lower)
    drawing.place(casn_drawing, dx=casn_dx, dy=lift)
    drawing.place(pmos_drawing, dx=pmos_dx, dy=lift)

    def lane(net):
        return lane_top - LANES[net] * LANE_PITCH + lift

    _hline(drawing, "vcasn", max(casn_lanes["vcasn"]) + casn_dx, min(pmos_lanes["vcasn"]) + pmos_dx, lane("vcasn"))
    _hline(drawing, "tail", tail_x, min(casn_lanes["tail"]) + casn_dx, lane("tail"))
    _vline(drawing, "tail", tail_x, stub_y, lane("tail"), top=HALF)
    for net, x in zip(RIGHT_STUBS, right_x):
        _hline(drawing, net, max(pmos_lanes[net]) + pmos_dx, x, lane(net))
        _vline(drawing, net, x, stub_y, lane(net), top=HALF)

    # the replica's ring reaches vss through the mirror's ring
    bridge = casn_dx + (casn_box[0] + casn_box[2]) // 2
    bridge -= bridge % r.GRID
    low, high = _upper_bar(lower_box), _lower_bar(casn_box) + lift
    _via(drawing, bridge, low, "vss")
    _via(drawing, bridge, high, "vss")
    _vline(drawing, "vss", bridge, low, high)
    return drawing
