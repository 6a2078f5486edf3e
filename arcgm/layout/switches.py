"""The switches and clock inverters of the SC CMFB, in compact rows."""

from . import rules as r
from .cells import arrange, join, unit
from .drawing import Drawing, LayoutError
from .mos import Row, draw_row
from .rings import MET1_INSET, MET1_WIDTH, RING_CLEARANCE, RING_WIDTH, ring_around

LINE_GAP = 300
JOINER_CLEARANCE = 300
# a gate track reaches its joiner from one side and another net's from the other, so joiners
# stand far enough apart for both track ends to clear each other in met2
JOINER_PITCH = 460
VIA_REACH = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END

# NMOS gate, PMOS gate, then (capacitor node, switched node) of the p side and of the n side
SWITCH_LINES = {
    "s1_top": ("ph1", "ph1b", ("csp_top", "vcm"), ("csn_top", "vcm")),
    "s2_top": ("ph2", "ph2b", ("csp_top", "outp"), ("csn_top", "outn")),
    "s2_bottom": ("ph2", "ph2b", ("csp_bottom", "cmfb"), ("csn_bottom", "cmfb")),
    "s1_bottom": ("ph1", "ph1b", ("csp_bottom", "vbref"), ("csn_bottom", "vbref")),
}
JOINED = ("ph1", "ph2", "csp_top", "csn_top", "csp_bottom", "csn_bottom", "ph1b", "ph2b")
INSIDE = ("ph1b", "ph2b")
PINNED_TRACKS = ("vcm", "vbref", "outp", "outn", "cmfb")


def _row(part, mos_type, islands, gate, tracks, name):
    row = Row(islands=islands, length=part.l, finger_width=part.finger_width, mos_type=mos_type,
              gate_sides={gate: "top"}, tracks=tracks, compact=True)
    try:
        return draw_row(row, name)
    except LayoutError as error:
        raise LayoutError(f"device {part.name}: {error}") from error


def _switch_row(part, mos_type, gate, p_side, n_side, name):
    """The p-side switch and its mirror on the n side, sharing their switched node where they can."""
    units = []
    for cap, node in (p_side, n_side):
        # an odd finger count ends on the other net, so it starts on the capacitor node
        source, drain = (cap, node) if part.fingers % 2 else (node, cap)
        units.append(unit(source, drain, gate, part.fingers, part.name))
    islands = arrange([units[0], units[1][::-1]])
    tracks = list(dict.fromkeys([p_side[0], p_side[1], n_side[1], n_side[0]]))
    return _row(part, mos_type, islands, gate, tracks, name)


def _inverter_line(phase, clock_n, clock_p):
    inverted = phase + "b"
    return tuple(
        _row(part, mos_type, [unit(supply, inverted, phase, part.fingers, part.name)], phase,
             [supply, inverted], f"{phase}_inverter_{mos_type}")
        for part, mos_type, supply in ((clock_n, "n", "vss"), (clock_p, "p", "vdd"))
    )


def _lines(switch_n, switch_p, clock_n, clock_p):
    """NMOS and PMOS row of every line, bottom to top: an inverter, the four switch pairs, the other inverter."""
    switches = [
        (_switch_row(switch_n, "n", gate_n, p_side, n_side, f"{name}_n"),
         _switch_row(switch_p, "p", gate_p, p_side, n_side, f"{name}_p"))
        for name, (gate_n, gate_p, p_side, n_side) in SWITCH_LINES.items()
    ]
    return [_inverter_line("ph1", clock_n, clock_p), *switches, _inverter_line("ph2", clock_n, clock_p)]


def _stack(lines):
    """Heights of the NMOS and PMOS row of each line, with the PMOS tracks level with the NMOS ones."""
    heights = []
    cursor = 0
    for nmos, pmos in lines:
        shared = [net for net in nmos.tracks if net in pmos.tracks][-1]
        lift = nmos.tracks[shared][0] - pmos.tracks[shared][0]
        n_box, p_box = nmos.drawing.bbox(), pmos.drawing.bbox()
        bottom = min(n_box[1], p_box[1] + lift)
        top = max(n_box[3], p_box[3] + lift)
        heights.append((cursor - bottom, cursor - bottom + lift))
        cursor += top - bottom + LINE_GAP
    return heights


def _block(name, plans, kind, net, group):
    """Rows placed at (plan, dx, dy) in a guard ring; returns the block and the ring's outer box."""
    block = Drawing(name)
    for plan, dx, dy in plans:
        block.place(plan.drawing, dx=dx, dy=dy)
    return block, ring_around(block, group, kind, net)


def _moved(span, dx, dy):
    y0, y1, x0, x1 = span
    return (y0 + dy, y1 + dy, x0 + dx, x1 + dx)


def cmfb_switches(switch_n, switch_p, clock_n, clock_p):
    """NMOS rows in a P+ ring at the left, PMOS rows in an N+ ring at the right, and the joiners between.

    Every line pairs an NMOS and a PMOS row on the same source and drain nets, so each of its tracks
    runs straight across both rings. Nets on more than one line meet on met1 joiners between the rings.
    """
    lines = _lines(switch_n, switch_p, clock_n, clock_p)
    heights = _stack(lines)

    # NMOS rows end at x = 0 and PMOS rows start past the ring, the joiners and the other ring
    ring = RING_CLEARANCE + RING_WIDTH
    lanes = [ring + JOINER_CLEARANCE + index * JOINER_PITCH for index in range(len(JOINED))]
    p_start = lanes[-1] + JOINER_CLEARANCE + ring
    placed = []
    for (nmos, pmos), (n_dy, p_dy) in zip(lines, heights):
        placed.append(((nmos, -nmos.drawing.bbox()[2], n_dy), (pmos, p_start - pmos.drawing.bbox()[0], p_dy)))

    drawing = Drawing("cmfb_switches")
    n_block, n_ring = _block("cmfb_switches_n", [n for n, _ in placed], "nmos", "vss", "switch_n_clock_n")
    p_block, p_ring = _block("cmfb_switches_p", [p for _, p in placed], "pmos", "vdd", "switch_p_clock_p")
    drawing.place(n_block)
    drawing.place(p_block)

    spans = _link_tracks(drawing, placed)
    _tie(drawing, spans.pop("vss"), n_ring[0] + MET1_INSET + MET1_WIDTH // 2, "vss")
    _tie(drawing, spans.pop("vdd"), p_ring[2] - MET1_INSET - MET1_WIDTH // 2, "vdd")
    for net in PINNED_TRACKS:
        (y0, y1, x0, x1), = spans[net]
        drawing.pin(net, "met2", (x0, y0, x1, y1))
    for (nmos, dx, dy), (pmos, p_dx, p_dy) in placed:
        for plan, x, y in ((nmos, dx, dy), (pmos, p_dx, p_dy)):
            net, *span = plan.gate_tracks["top"]
            spans.setdefault(net, []).append(_moved(span, x, y))
    for net, x in zip(JOINED, lanes):
        join(drawing, net, _one_via_each(drawing, net, spans[net], x), x, label=net not in INSIDE)
    return drawing


def _one_via_each(drawing, net, spans, x):
    """Spans too close for a via each, such as the two gate tracks of an inverter line, are filled
    into one met2 shape at the joiner and keep one span for the via."""
    kept = []
    for span in sorted(spans):
        last = kept[-1] if kept else None
        if last is None or span[0] - last[1] >= r.MET2_SPACE:
            kept.append(span)
            continue
        for y0, y1, x0, x1 in (last, span):
            drawing.rect("met2", min(x0, x - VIA_REACH), y0, max(x1, x + VIA_REACH), y1, net)
        drawing.rect("met2", x - VIA_REACH, last[0], x + VIA_REACH, max(last[1], span[1]), net)
    return kept


def _link_tracks(drawing, placed):
    """Each track of a line in one met2 run across both rows; returns the runs by net."""
    spans = {}
    for (nmos, dx, dy), (pmos, p_dx, p_dy) in placed:
        for net in dict.fromkeys([*nmos.tracks, *pmos.tracks]):
            ends = [_moved(plan.tracks[net], x, y) for plan, x, y in ((nmos, dx, dy), (pmos, p_dx, p_dy)) if net in plan.tracks]
            y0, y1 = ends[0][:2]
            x0, x1 = min(end[2] for end in ends), max(end[3] for end in ends)
            if len(ends) == 2:
                drawing.rect("met2", x0, y0, x1, y1, net)
            spans.setdefault(net, []).append((y0, y1, x0, x1))
    return spans


def _tie(drawing, spans, bar, net):
    """Carry each met2 track of a supply over its ring's met1 bar and drop a via onto the bar."""
    for y0, y1, x0, x1 in spans:
        drawing.rect("met2", min(x0, bar - VIA_REACH), y0, max(x1, bar + VIA_REACH), y1, net)
        half = r.VIA // 2
        centre = (y0 + y1) // 2
        drawing.rect("via", bar - half, centre - half, bar + half, centre + half, net)
