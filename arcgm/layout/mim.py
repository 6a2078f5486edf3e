"""The CMFB capacitor array: unit cap_mim_m3_1 plates in common centroid inside a ring of dummy units."""

from dataclasses import dataclass

from . import rules as r
from .drawing import Drawing, spread

# The least capm gap is 1.48 um. The extra 0.32 um lets a via2 tab face a neighbour and still keep capm.11.
UNIT_GAP = 1800
EXIT_HALF = 200
BUS_HALF = 200
BUS_PITCH = 700
STUB_HALF = r.VIA3 // 2 + r.MET3_VIA3_ENCLOSE
LOWER_HALF = r.VIA // 2 + r.MET1_VIA_ENCLOSE_END
PAD_HALF = r.VIA2 // 2 + r.MET2_VIA2_ENCLOSE
STRAP_HALF = r.VIA2 // 2 + r.MET3_VIA2_ENCLOSE
# met3 in the bands keeps capm.11 from the dummy plates
BAND_ENTRY = r.CAPM_MET3_SPACE + r.MET3_VIA3_ENCLOSE + r.VIA3 // 2
SIDE_OFFSET = 450
CONNECTOR_GAP = 700

SIDES = {"p": ("csp_top", "csp_bottom"), "n": ("csn_top", "csn_bottom")}


@dataclass
class Column:
    upper: tuple           # (top-plate net, bottom-plate net) of the row-1 unit
    lower: tuple           # the same of the row-0 unit

    @property
    def whole(self):
        return self.upper == self.lower


def columns(caps):
    """Nets of every core column, left to right.

    Cc takes whole columns on outp and outn, mirrored about the centre. Cs takes a split column at each
    end, p above n on the left and n above p on the right, so both pairs share the array's centre.
    """
    per_side = caps.cc_units // 2
    outward = ["outp" if index % 2 == 0 else "outn" for index in range(per_side)]
    middle = [Column((net, "cmfb"), (net, "cmfb")) for net in outward[::-1] + outward]
    left = Column(SIDES["p"], SIDES["n"])
    right = Column(SIDES["n"], SIDES["p"])
    return [left] + middle + [right]


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _cut(drawing, layer, x, y, size):
    drawing.rect(layer, *_box(x, y, size // 2, size // 2))


class Array:
    def __init__(self, caps):
        self.side = caps.side
        self.pitch = caps.side + UNIT_GAP
        self.columns = columns(caps)
        self.count = len(self.columns)
        self.drawing = Drawing("cmfb_caps")

    # unit geometry

    def capm(self, column, row):
        x0, y0 = column * self.pitch, row * self.pitch
        return (x0, y0, x0 + self.side, y0 + self.side)

    def centre_x(self, column):
        return column * self.pitch + self.side // 2

    def gap_x(self, column):
        """Centre of the gap to the right of a column."""
        return column * self.pitch + self.side + UNIT_GAP // 2

    def unit(self, column, row, net=None):
        d = self.drawing
        box = self.capm(column, row)
        x0, y0, x1, y1 = box
        d.rect("capm", *box)
        e = r.MET3_CAPM_ENCLOSE
        d.rect("met3", x0 - e, y0 - e, x1 + e, y1 + e)
        inset = r.CAPM_VIA3_ENCLOSE
        xs = spread(x0 + inset, x1 - inset, r.VIA3, r.VIA3_SPACE)
        ys = spread(y0 + inset, y1 - inset, r.VIA3, r.VIA3_SPACE)
        for x in xs:
            for y in ys:
                d.rect("via3", x, y, x + r.VIA3, y + r.VIA3)
        d.rect("met4", *box)
        if net is not None:
            self.drawing.capacitors.append({"top": net[0], "bottom": net[1], "box": box})
        return box

    def dummy(self, column, row):
        """A unit whose top plate is tied to its bottom plate through a via3 on an outward tab."""
        x0, y0, x1, y1 = self.unit(column, row)
        if row == 2 or row == -1:
            direction = 1 if row == 2 else -1
            edge = y1 if row == 2 else y0
            cx, cy = (x0 + x1) // 2, edge + direction * (r.CAPM_VIA_SPACE + r.VIA3 // 2)
            tab = (cx, edge, cx, cy)
        else:
            direction = 1 if column > 0 else -1
            edge = x1 if column > 0 else x0
            cx, cy = edge + direction * (r.CAPM_VIA_SPACE + r.VIA3 // 2), (y0 + y1) // 2
            tab = (edge, cy, cx, cy)
        self._tab(tab, STUB_HALF, "met3")
        self._tab(tab, r.VIA3 // 2 + r.MET4_VIA3_ENCLOSE, "met4")
        _cut(self.drawing, "via3", cx, cy, r.VIA3)

    def _tab(self, line, half, layer):
        ax, ay, bx, by = line
        self.drawing.rect(layer, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half)

    # the core

    def core(self):
        for column, nets in enumerate(self.columns):
            self.unit(column, 1, nets.upper)
            self.unit(column, 0, nets.lower)
            if nets.whole:
                x = self.centre_x(column)
                self.drawing.rect("met4", x - EXIT_HALF, self.side, x + EXIT_HALF, self.pitch)
        # Cc bottom plates joined by narrow straps, so that every Cc unit sees the same met3 around it
        h = STRAP_HALF
        left, right = self.centre_x(1), self.centre_x(self.count - 2)
        for row in (0, 1):
            y = row * self.pitch + self.side // 2
            self.drawing.rect("met3", left, y - h, right, y + h)
        for column in range(1, self.count - 1):
            x = self.centre_x(column)
            self.drawing.rect("met3", x - h, self.side, x + h, self.pitch)

    def ring(self):
        for column in range(-1, self.count + 1):
            for row in range(-1, 3):
                if column in (-1, self.count) or row in (-1, 2):
                    self.dummy(column, row)

    # top plates out through the dummy ring

    def exit(self, column, row, entry):
        d = self.drawing
        # the left half turns left and the right half right, so the middle gap stays free for cmfb
        x = self.centre_x(column)
        to = self.gap_x(column - 1) if 2 * column < self.count else self.gap_x(column)
        x0, y0, x1, y1 = self.capm(column, row)
        edge, jog = (y1, y1 + UNIT_GAP // 2) if row == 1 else (y0, y0 - UNIT_GAP // 2)
        end = entry + (1 if row == 1 else -1) * (r.VIA3 // 2 + r.MET4_VIA3_ENCLOSE)
        h = EXIT_HALF
        d.rect("met4", x - h, min(edge, jog - h), x + h, max(edge, jog + h))
        d.rect("met4", min(x, to) - h, jog - h, max(x, to) + h, jog + h)
        d.rect("met4", to - h, min(jog - h, end), to + h, max(jog + h, end))
        _cut(d, "via3", to, entry, r.VIA3)
        return to

    # bottom plates out through via2

    def via2_down(self, x, y, to_x, to_y):
        """A via2 on met3 at (x, y) and a met2 pad over to a via1 at (to_x, to_y)."""
        d = self.drawing
        _cut(d, "via2", x, y, r.VIA2)
        d.rect("met2", min(x - PAD_HALF, to_x - LOWER_HALF), min(y - PAD_HALF, to_y - LOWER_HALF),
               max(x + PAD_HALF, to_x + LOWER_HALF), max(y + PAD_HALF, to_y + LOWER_HALF))
        _cut(d, "via", to_x, to_y, r.VIA)

    def side_tab(self, column, row):
        """Carry a split column's bottom plate out to the side gap; returns the via1."""
        x0, y0, x1, y1 = self.capm(column, row)
        direction = -1 if column == 0 else 1
        edge = x0 if column == 0 else x1
        x = edge + direction * (r.CAPM_VIA_SPACE + r.VIA2 // 2)
        y = (y0 + y1) // 2
        reach = r.VIA2 // 2 + r.MET3_VIA2_ENCLOSE
        self.drawing.rect("met3", min(edge, x - reach), y - reach, max(edge, x + reach), y + reach)
        side = self.gap_x(column - 1 if column == 0 else column) + direction * SIDE_OFFSET
        self.via2_down(x, y, side, y)
        return side, y

    # bands and connectors

    def band_entries(self):
        top_entry = 2 * self.pitch + self.side + BAND_ENTRY
        bottom_entry = -self.pitch - BAND_ENTRY
        upper = {"top": [], "bottom": []}
        lower = {"top": [], "bottom": []}
        for column, nets in enumerate(self.columns):
            upper["top"].append((nets.upper[0], self.exit(column, 1, top_entry)))
            if not nets.whole:
                upper["bottom"].append((nets.lower[0], self.exit(column, 0, bottom_entry)))
                lower["top"].append((nets.upper[1], self.side_tab(column, 1)))
                lower["bottom"].append((nets.lower[1], self.side_tab(column, 0)))
        x, y = self.gap_x(self.count // 2 - 1), self.pitch + self.side // 2
        self.via2_down(x, y, x, y + 2 * PAD_HALF)
        lower["top"].append(("cmfb", (x, y + 2 * PAD_HALF)))
        return {"top": top_entry, "bottom": bottom_entry}, upper, lower

    def connectors(self):
        left = -self.pitch - BAND_ENTRY
        right = self.count * self.pitch + self.side + BAND_ENTRY
        return {
            "csp_top": ("upper", left), "csp_bottom": ("lower", left - CONNECTOR_GAP),
            "csn_top": ("upper", right), "csn_bottom": ("lower", right + CONNECTOR_GAP),
        }

    def bands(self):
        entries, upper, lower = self.band_entries()
        links = self.connectors()
        levels = {
            "top": (["outn", "outp", "csp_top", "csn_top"], ["csp_bottom", "csn_bottom", "cmfb"]),
            "bottom": (["csn_top", "csp_top"], ["csn_bottom", "csp_bottom"]),
        }
        rows = {}
        for band, direction in (("top", 1), ("bottom", -1)):
            rows[band] = self.band(band, direction, entries[band], levels[band], upper[band], lower[band], links)
        for net, (kind, x) in links.items():
            self.connector(kind, x, rows["bottom"][kind, net], rows["top"][kind, net])

    def band(self, band, direction, entry, levels, upper, lower, links):
        """Buses of one band, met4 for top plates and met2 for bottom plates, each net at its own level."""
        level = {}
        for kind, nets in zip(("upper", "lower"), levels):
            for index, net in enumerate(nets):
                level[kind, net] = entry + direction * BUS_PITCH * (index + 1)
        for net, x in upper:
            self.stub(x, entry, level["upper", net])
        for net, (x, y) in lower:
            self.rise(x, y, level["lower", net])

        points = {"upper": upper, "lower": [(net, x) for net, (x, _) in lower]}
        for kind, nets in zip(("upper", "lower"), levels):
            for net in nets:
                xs = [x for name, x in points[kind] if name == net]
                if links.get(net, (None,))[0] == kind:
                    xs.append(links[net][1])
                if len(xs) == 1:
                    xs = [xs[0] - BUS_PITCH, xs[0] + BUS_PITCH]
                layer, half = ("met4", BUS_HALF) if kind == "upper" else ("met2", LOWER_HALF)
                box = self.bus(layer, half, xs, level[kind, net])
                if band == "top":
                    self.drawing.pin(net, layer, box)
        return level

    def stub(self, x, entry, level):
        self.drawing.rect("met3", x - STUB_HALF, min(entry, level) - STUB_HALF, x + STUB_HALF, max(entry, level) + STUB_HALF)
        _cut(self.drawing, "via3", x, level, r.VIA3)

    def rise(self, x, y, level):
        self.drawing.rect("met1", x - LOWER_HALF, min(y, level) - LOWER_HALF, x + LOWER_HALF, max(y, level) + LOWER_HALF)
        _cut(self.drawing, "via", x, level, r.VIA)

    def bus(self, layer, half, xs, y):
        return self.drawing.rect(layer, min(xs) - half, y - half, max(xs) + half, y + half)

    def connector(self, kind, x, low, high):
        if kind == "upper":
            self.drawing.rect("met3", x - STUB_HALF, low - STUB_HALF, x + STUB_HALF, high + STUB_HALF)
            for y in (low, high):
                _cut(self.drawing, "via3", x, y, r.VIA3)
        else:
            self.drawing.rect("met1", x - LOWER_HALF, low - LOWER_HALF, x + LOWER_HALF, high + LOWER_HALF)
            for y in (low, high):
                _cut(self.drawing, "via", x, y, r.VIA)


def cmfb_caps(caps):
    """Cc and Cs of both sides in one common-centroid array of unit capacitors."""
    array = Array(caps)
    array.core()
    array.ring()
    array.bands()
    return array.drawing
