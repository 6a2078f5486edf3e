"""The CMFB capacitor array: unit cap_mim_m3_1 plates in common centroid, with no dummy units."""

from dataclasses import dataclass

from . import rules as r
from .drawing import Drawing, spread

# Every gap is the least capm gap between separate bottom plates, so each unit of a capacitor
# has the same plate geometry around it as the matching unit of its other half.
UNIT_GAP = r.CAPM_SPACE
EXIT_HALF = 200
BUS_HALF = 200
BUS_PITCH = 700
BUS_SPACE = r.MET4_SPACE
STUB_HALF = r.VIA3 // 2 + r.MET3_VIA3_ENCLOSE
LOWER_HALF = r.VIA // 2 + r.MET1_VIA_ENCLOSE_END
PAD_HALF = r.VIA2 // 2 + r.MET2_VIA2_ENCLOSE
STRAP_HALF = r.VIA2 // 2 + r.MET3_VIA2_ENCLOSE
# met3 in the bands and side connectors keeps capm.11 from the plates
BAND_ENTRY = r.CAPM_MET3_SPACE + r.MET3_VIA3_ENCLOSE + r.VIA3 // 2
SIDE_REACH = 700          # from a split column's edge to the via1 of its bottom plate
CONNECTOR_GAP = 700

SIDES = {"p": ("csp_top", "csp_bottom"), "n": ("csn_top", "csn_bottom")}
# buses of top plates in met4, of bottom plates in met2
BUS = {"upper": ("met4", BUS_HALF), "lower": ("met2", LOWER_HALF)}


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

    def unit(self, column, row, net):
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
        d.capacitors.append({"top": net[0], "bottom": net[1], "box": box})
        return box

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

    # top plates straight out to the bands

    def exit(self, column, row, entry):
        x = self.centre_x(column)
        x0, y0, x1, y1 = self.capm(column, row)
        edge = y1 if row == 1 else y0
        end = entry + (1 if row == 1 else -1) * (r.VIA3 // 2 + r.MET4_VIA3_ENCLOSE)
        self.drawing.rect("met4", x - EXIT_HALF, min(edge, end), x + EXIT_HALF, max(edge, end))
        _cut(self.drawing, "via3", x, entry, r.VIA3)
        return x

    # bottom plates out through via2

    def via2_down(self, x, y, to_x, to_y):
        """A via2 on met3 at (x, y) and a met2 pad over to a via1 at (to_x, to_y)."""
        d = self.drawing
        _cut(d, "via2", x, y, r.VIA2)
        d.rect("met2", min(x - PAD_HALF, to_x - LOWER_HALF), min(y - PAD_HALF, to_y - LOWER_HALF),
               max(x + PAD_HALF, to_x + LOWER_HALF), max(y + PAD_HALF, to_y + LOWER_HALF))
        _cut(d, "via", to_x, to_y, r.VIA)

    def side_tab(self, column, row):
        """Carry a split column's bottom plate out past the array's side; returns the via1."""
        x0, y0, x1, y1 = self.capm(column, row)
        direction = -1 if column == 0 else 1
        edge = x0 if column == 0 else x1
        x = edge + direction * (r.CAPM_VIA_SPACE + r.VIA2 // 2)
        y = (y0 + y1) // 2
        reach = r.VIA2 // 2 + r.MET3_VIA2_ENCLOSE
        self.drawing.rect("met3", min(edge, x - reach), y - reach, max(edge, x + reach), y + reach)
        side = edge + direction * SIDE_REACH
        self.via2_down(x, y, side, y)
        return side, y

    # bands and connectors

    def band_entries(self):
        top_entry = self.pitch + self.side + BAND_ENTRY
        bottom_entry = -BAND_ENTRY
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
        left = -BAND_ENTRY
        right = (self.count - 1) * self.pitch + self.side + BAND_ENTRY
        return {
            "csp_top": ("upper", left), "csp_bottom": ("lower", left - CONNECTOR_GAP),
            "csn_top": ("upper", right), "csn_bottom": ("lower", right + CONNECTOR_GAP),
        }

    def bands(self):
        entries, upper, lower = self.band_entries()
        links = self.connectors()
        rows = {}
        for band, direction in (("top", 1), ("bottom", -1)):
            rows[band] = self.band(band, direction, entries[band], upper[band], lower[band], links)
        for net, (kind, x) in links.items():
            self.connector(kind, x, rows["bottom"][kind, net], rows["top"][kind, net])

    def band(self, band, direction, entry, upper, lower, links):
        """Buses of one band, met4 for top plates and met2 for bottom plates, packed into as few levels as cross."""
        points = {"upper": upper, "lower": [(net, x) for net, (x, _) in lower]}
        spans = {kind: bus_spans(found, kind, links, BUS[kind][1]) for kind, found in points.items()}

        level = {}
        for kind in ("upper", "lower"):
            for net, index in pack(spans[kind]).items():
                level[kind, net] = entry + direction * BUS_PITCH * index
        for net, x in upper:
            self.stub(x, entry, level["upper", net])
        for net, (x, y) in lower:
            self.rise(x, y, level["lower", net])

        for kind, (layer, half) in BUS.items():
            for net, (x0, x1) in spans[kind].items():
                y = level[kind, net]
                box = self.drawing.rect(layer, x0, y - half, x1, y + half)
                if band == "top":
                    self.drawing.pin(net, layer, box)
        return level

    def stub(self, x, entry, level):
        self.drawing.rect("met3", x - STUB_HALF, min(entry, level) - STUB_HALF, x + STUB_HALF, max(entry, level) + STUB_HALF)
        _cut(self.drawing, "via3", x, level, r.VIA3)

    def rise(self, x, y, level):
        self.drawing.rect("met1", x - LOWER_HALF, min(y, level) - LOWER_HALF, x + LOWER_HALF, max(y, level) + LOWER_HALF)
        _cut(self.drawing, "via", x, level, r.VIA)

    def connector(self, kind, x, low, high):
        if kind == "upper":
            self.drawing.rect("met3", x - STUB_HALF, low - STUB_HALF, x + STUB_HALF, high + STUB_HALF)
            for y in (low, high):
                _cut(self.drawing, "via3", x, y, r.VIA3)
        else:
            self.drawing.rect("met1", x - LOWER_HALF, low - LOWER_HALF, x + LOWER_HALF, high + LOWER_HALF)
            for y in (low, high):
                _cut(self.drawing, "via", x, y, r.VIA)


def bus_spans(points, kind, links, half):
    """Left and right edge of each net's bus, over its exits and its side connector."""
    xs = {}
    for net, x in points:
        xs.setdefault(net, []).append(x)
    for net, (link_kind, x) in links.items():
        if link_kind == kind and net in xs:
            xs[net].append(x)
    spans = {}
    for net, found in xs.items():
        if len(found) == 1:
            found = [found[0] - BUS_PITCH, found[0] + BUS_PITCH]
        spans[net] = (min(found) - half, max(found) + half)
    return spans


def pack(spans):
    """Level of each bus, counted from 1 at the array, so that buses of one level keep BUS_SPACE apart."""
    ends = []
    level = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        index = next((i for i, end in enumerate(ends) if end + BUS_SPACE <= x0), len(ends))
        if index == len(ends):
            ends.append(x1)
        else:
            ends[index] = x1
        level[net] = index + 1
    return level


def cmfb_caps(caps):
    """Cc and Cs of both sides in one common-centroid array of unit capacitors."""
    array = Array(caps)
    array.core()
    array.bands()
    return array.drawing
