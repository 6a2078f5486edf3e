"""The central cells of the OTA: the input pair and the NMOS cascode array."""

from . import rules as r
from .drawing import Drawing, LayoutError
from .mos import Gate, Row, draw_row
from .rings import guard_ring

ROW_GAP = 1200
JOINER_GAP = 300
JOINER_PITCH = 420
JOINER_HALF = 130


def unit(source, drain, gate, fingers, device):
    """Columns and gates of one device slot, starting and ending on a column."""
    items = [source]
    for index in range(fingers):
        items += [Gate(gate, device), drain if index % 2 == 0 else source]
    return items


def arrange(units):
    """Join slots into islands where their edge columns share a net, mirroring a slot when that helps."""
    islands = []
    for items in units:
        if islands and islands[-1][-1] != items[0] and islands[-1][-1] == items[-1]:
            items = items[::-1]
        if islands and islands[-1][-1] == items[0]:
            islands[-1] = islands[-1] + items[1:]
        else:
            islands.append(list(items))
    return islands


def with_dummies(islands):
    islands[0] = [islands[0][0], Gate(None, "dummy")] + islands[0]
    islands[-1] = islands[-1] + [Gate(None, "dummy"), islands[-1][-1]]
    return islands


def _via(drawing, cx, cy):
    h = r.VIA // 2
    drawing.rect("via", cx - h, cy - h, cx + h, cy + h)


def join(drawing, net, spans, x):
    """A met1 joiner at x, with each met2 span (y0, y1, x0, x1) of the net carried over to it."""
    centres = []
    for y0, y1, x0, x1 in spans:
        reach = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END
        drawing.rect("met2", min(x0, x - reach), y0, max(x1, x + reach), y1)
        centre = (y0 + y1) // 2
        _via(drawing, x, centre)
        centres.append(centre)
    reach = r.VIA // 2 + r.MET1_VIA_ENCLOSE_END
    box = drawing.rect("met1", x - JOINER_HALF, min(centres) - reach, x + JOINER_HALF, max(centres) + reach)
    drawing.pin(net, "met1", box)
    return box


def _ring_and_group(drawing, group, net="vss"):
    inner = drawing.bbox()
    drawing.groups.append({"name": group, "kind": "nmos", "net": net, "box": inner})
    guard_ring(drawing, inner, "nmos", net)
    return drawing


def input_pair(m1):
    """M1A and M1B in common centroid, ABBA over BAAB, with dummies at the row ends."""
    if m1.fingers % 4:
        raise LayoutError(f"device {m1.name}: fingers = {m1.fingers} must be a multiple of 4 for ABBA in two rows")
    slot = m1.fingers // 4
    a = lambda: unit("tail", "xp", "inp", slot, "m1a")
    b = lambda: unit("tail", "xn", "inn", slot, "m1b")
    top = Row(
        islands=with_dummies(arrange([a(), b(), b(), a()])),
        length=m1.l, finger_width=m1.finger_width, mos_type="n",
        gate_sides={"inp": "top", "inn": "bottom"}, dummy_side="top",
        tracks=["xp", "tail", "xn"], lvt=m1.model.endswith("_lvt"),
    )
    bottom = Row(
        islands=with_dummies(arrange([b(), a(), a(), b()])),
        length=m1.l, finger_width=m1.finger_width, mos_type="n",
        gate_sides={"inn": "top", "inp": "bottom"}, dummy_side="top",
        tracks=["xp", "tail", "xn"], lvt=m1.model.endswith("_lvt"),
    )
    lower = draw_row(bottom, "input_pair_bottom")
    upper = draw_row(top, "input_pair_top")
    if lower.width != upper.width:
        raise LayoutError("the two rows of the input pair differ in width")

    drawing = Drawing("input_pair")
    drawing.place(lower.drawing)
    lift = lower.height + ROW_GAP
    drawing.place(upper.drawing, dy=lift)

    def spans(net):
        found = []
        for plan, dy in ((lower, 0), (upper, lift)):
            if net in plan.tracks:
                y0, y1, x0, x1 = plan.tracks[net]
                found.append((y0 + dy, y1 + dy, x0, x1))
            for side, (gate_net, y0, y1, x0, x1) in plan.gate_tracks.items():
                if gate_net == net:
                    found.append((y0 + dy, y1 + dy, x0, x1))
        return found

    left = -JOINER_GAP
    right = lower.width + JOINER_GAP
    for index, net in enumerate(("xp", "tail", "inp")):
        join(drawing, net, spans(net), left - index * JOINER_PITCH)
    for index, net in enumerate(("xn", "inn")):
        join(drawing, net, spans(net), right + index * JOINER_PITCH)
    return _ring_and_group(drawing, "m1")


def ncascode_array(m2):
    """M2A and M2B interdigitated ABBA under one vcasn gate strap, with dummies at the row ends."""
    if m2.fingers % 2:
        raise LayoutError(f"device {m2.name}: fingers = {m2.fingers} must be even for ABBA")
    slot = m2.fingers // 2
    a = lambda: unit("xp", "outp", "vcasn", slot, "m2a")
    b = lambda: unit("xn", "outn", "vcasn", slot, "m2b")
    row = Row(
        islands=with_dummies(arrange([a(), b(), b(), a()])),
        length=m2.l, finger_width=m2.finger_width, mos_type="n",
        gate_sides={"vcasn": "top"}, dummy_side="bottom",
        tracks=["outn", "xp", "xn", "outp"], lvt=m2.model.endswith("_lvt"),
    )
    plan = draw_row(row, "ncascode_row")
    drawing = Drawing("ncascode_array")
    drawing.place(plan.drawing)
    for net, (y0, y1, x0, x1) in plan.tracks.items():
        drawing.pin(net, "met2", (x0, y0, x1, y1))
    net, y0, y1, x0, x1 = plan.gate_tracks["top"]
    drawing.pin(net, "met2", (x0, y0, x1, y1))
    return _ring_and_group(drawing, "m2")
