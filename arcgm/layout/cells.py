"""The central cells of the OTA: the input pair, the NMOS cascode array and the PMOS cascode and load array."""

from . import rules as r
from .drawing import Drawing, LayoutError
from .mos import Gate, Row, draw_row
from .rings import MET1_INSET, MET1_WIDTH, ring_around
from .roles import ROLES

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


def abba(part, a, b, gate, **row):
    """A row of two devices on one gate net, interdigitated ABBA; a and b are (source, drain, name)."""
    slot = part.fingers // 2
    units = [unit(source, drain, gate, slot, name) for source, drain, name in (a, b, b, a)]
    return Row(
        islands=with_dummies(arrange(units)), length=part.l, finger_width=part.finger_width,
        lvt=part.model.endswith("_lvt"), **row,
    )


def with_dummies(islands):
    islands[0] = [islands[0][0], Gate(None, "dummy")] + islands[0]
    islands[-1] = islands[-1] + [Gate(None, "dummy"), islands[-1][-1]]
    return islands


def _via(drawing, cx, cy, net):
    h = r.VIA // 2
    drawing.rect("via", cx - h, cy - h, cx + h, cy + h, net)


def join(drawing, net, spans, x, label=True):
    """A met1 joiner at x, with each met2 span (y0, y1, x0, x1) of the net carried over to it."""
    centres = []
    for y0, y1, x0, x1 in spans:
        reach = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END
        drawing.rect("met2", min(x0, x - reach), y0, max(x1, x + reach), y1, net)
        centre = (y0 + y1) // 2
        _via(drawing, x, centre, net)
        centres.append(centre)
    reach = r.VIA // 2 + r.MET1_VIA_ENCLOSE_END
    box = drawing.rect("met1", x - JOINER_HALF, min(centres) - reach, x + JOINER_HALF, max(centres) + reach, net)
    if label:
        drawing.pin(net, "met1", box)
    return box


def _spans(placed, net):
    """The met2 tracks of a net, source and drain or gate, in rows placed at (plan, dx, dy)."""
    found = []
    for plan, dx, dy in placed:
        if net in plan.tracks:
            y0, y1, x0, x1 = plan.tracks[net]
            found.append((y0 + dy, y1 + dy, x0 + dx, x1 + dx))
        for gate_net, y0, y1, x0, x1 in plan.gate_tracks.values():
            if gate_net == net:
                found.append((y0 + dy, y1 + dy, x0 + dx, x1 + dx))
    return found


def _draw(row, name, device):
    try:
        return draw_row(row, name)
    except LayoutError as error:
        raise LayoutError(f"device {device.name}: {error}") from error


def _ring_and_group(drawing, group, kind="nmos", net="vss"):
    ring_around(drawing, group, kind, net)
    return drawing


def input_pair(m1):
    """M1A and M1B in common centroid, ABBA over BAAB, with dummies at the row ends."""
    slot = m1.fingers // 4
    a = lambda: unit("tail", "xp", "inp", slot, "m1a")
    b = lambda: unit("tail", "xn", "inn", slot, "m1b")
    top = Row(
        islands=with_dummies(arrange([a(), b(), b(), a()])),
        length=m1.l, finger_width=m1.finger_width, mos_type="n",
        gate_sides={"inp": "top", "inn": "bottom"}, dummy_side="top",
        tracks=list(ROLES["m1"].tracks), lvt=m1.model.endswith("_lvt"),
    )
    bottom = Row(
        islands=with_dummies(arrange([b(), a(), a(), b()])),
        length=m1.l, finger_width=m1.finger_width, mos_type="n",
        gate_sides={"inn": "top", "inp": "bottom"}, dummy_side="top",
        tracks=list(ROLES["m1"].tracks), lvt=m1.model.endswith("_lvt"),
    )
    lower = _draw(bottom, "input_pair_bottom", m1)
    upper = _draw(top, "input_pair_top", m1)
    if lower.width != upper.width:
        raise LayoutError("the two rows of the input pair differ in width")

    drawing = Drawing("input_pair")
    drawing.place(lower.drawing)
    lift = lower.height + ROW_GAP
    drawing.place(upper.drawing, dy=lift)

    placed = [(lower, 0, 0), (upper, 0, lift)]
    left = -JOINER_GAP
    right = lower.width + JOINER_GAP
    for index, net in enumerate(("xp", "tail", "inp")):
        join(drawing, net, _spans(placed, net), left - index * JOINER_PITCH)
    for index, net in enumerate(("xn", "inn")):
        join(drawing, net, _spans(placed, net), right + index * JOINER_PITCH)
    return _ring_and_group(drawing, "m1")


def ncascode_array(m2):
    """M2A and M2B interdigitated ABBA under one vcasn gate strap, with dummies at the row ends."""
    row = abba(
        m2, ("xp", "outp", "m2a"), ("xn", "outn", "m2b"), "vcasn", mos_type="n",
        gate_sides={"vcasn": "top"}, dummy_side="bottom", tracks=list(ROLES["m2"].tracks),
    )
    plan = _draw(row, "ncascode_row", m2)
    drawing = Drawing("ncascode_array")
    drawing.place(plan.drawing)
    for net, (y0, y1, x0, x1) in plan.tracks.items():
        drawing.pin(net, "met2", (x0, y0, x1, y1))
    net, y0, y1, x0, x1 = plan.gate_tracks["top"]
    drawing.pin(net, "met2", (x0, y0, x1, y1))
    return _ring_and_group(drawing, "m2")


def _pload_rows(m3, m4):
    """The M3 cascode row, strapped on vcasp below, and the M4 load row, strapped on cmfb above."""
    cascode = abba(
        m3, ("yp", "outp", "m3a"), ("yn", "outn", "m3b"), "vcasp", mos_type="p",
        gate_sides={"vcasp": "bottom"}, dummy_side="bottom", tracks=list(ROLES["m3"].tracks),
    )
    load = abba(
        m4, ("vdd", "yp", "m4a"), ("vdd", "yn", "m4b"), "cmfb", mos_type="p",
        gate_sides={"cmfb": "top"}, dummy_side="top", tracks=list(ROLES["m4"].tracks),
    )
    return _draw(cascode, "pload_cascode_row", m3), _draw(load, "pload_load_row", m4)


def _tie_to_ring(drawing, span, net):
    """Carry a met2 track left over the guard ring's met1 bar and drop a via onto the bar."""
    y0, y1, x0, x1 = span
    bar = drawing.bbox(["tap"])[0] + MET1_INSET + MET1_WIDTH // 2
    reach = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END
    drawing.rect("met2", bar - reach, y0, x1, y1, net)
    _via(drawing, bar, (y0 + y1) // 2, net)


def pload_array(m3, m4):
    """M4A and M4B in common centroid above M3A and M3B interdigitated, ABBA each, in one n-well on vdd."""
    cascode, load = _pload_rows(m3, m4)
    wide = max(cascode.width, load.width)

    def centred(plan):
        offset = (wide - plan.width) // 2
        return offset - offset % r.GRID

    drawing = Drawing("pload_array")
    lift = cascode.height + ROW_GAP
    placed = [(cascode, centred(cascode), 0), (load, centred(load), lift)]
    for plan, dx, dy in placed:
        drawing.place(plan.drawing, dx=dx, dy=dy)

    # yp and yn stay inside the cell
    join(drawing, "yp", _spans(placed, "yp"), -JOINER_GAP, label=False)
    join(drawing, "yn", _spans(placed, "yn"), wide + JOINER_GAP, label=False)

    for net in ("outp", "outn", "vcasp"):
        y0, y1, x0, x1 = _spans(placed[:1], net)[0]
        drawing.pin(net, "met2", (x0, y0, x1, y1))
    y0, y1, x0, x1 = _spans(placed[1:], "cmfb")[0]
    drawing.pin("cmfb", "met2", (x0, y0, x1, y1))

    _ring_and_group(drawing, "m3_m4", "pmos", "vdd")
    _tie_to_ring(drawing, _spans(placed[1:], "vdd")[0], "vdd")
    return drawing
