"""Multi-finger MOS rows with shared diffusion, contact columns, gate straps and dummy end fingers."""

from dataclasses import dataclass, field
from typing import NamedTuple

from . import rules as r
from .drawing import Drawing, LayoutError, spread

# the dummy and strap heads each hold one licon between the poly end enclosures
MIN_GATE_LENGTH = r.LICON + 2 * r.POLY_LICON_ENCLOSE_END

# compact rows pad shorter heads out to MIN_GATE_LENGTH and carry tracks off a narrow diffusion
SHORTEST_GATE = r.POLY_WIDTH
NARROWEST_FINGER = r.GATE_WIDTH

# contact column widths between gates and at an island's end
INNER_COLUMN = r.snap(2 * r.LICON_GATE_SPACE + r.LICON)
OUTER_COLUMN = r.snap(r.LICON_GATE_SPACE + r.LICON + r.LICON_DIFF_ENCLOSE_END)

STRAP_NEAR = 140
GATE_PAD_HALF_HEIGHT = 170
TRACK_HALF = 130
TRACK_END = r.VIA // 2 + r.MET2_VIA_ENCLOSE_END
TRACK_PITCH = 420
METAL_STRIP_HALF = 130

# source/drain contacts stay this far inside the diffusion, so the gate pads clear them in met1
CONTACT_INSET = 110


@dataclass
class Gate:
    net: str | None        # None marks a dummy, tied to the island's end column
    device: str = ""


@dataclass
class Row:
    """One diffusion row: islands of column nets and gates, in x order."""

    islands: list
    length: int            # gate length, nm
    finger_width: int      # nm
    mos_type: str = "n"    # "n" or "p"
    gate_sides: dict = field(default_factory=dict)   # gate net -> "top" or "bottom"
    dummy_side: str = "top"
    tracks: list = field(default_factory=list)       # source/drain nets, bottom to top, over the diffusion
    lvt: bool = False
    compact: bool = False  # may draw short gates and narrow fingers, see _pads and _outside_centres
    internal: tuple = ()   # column nets left without a track, such as the nodes inside a series stack


@dataclass
class RowPlan:
    drawing: Drawing
    columns: list          # (x centre, net, inner?)
    gates: list            # (x0, x1, Gate)
    tracks: dict           # net -> (y0, y1, x0, x1) of its met2 track
    gate_tracks: dict      # side -> (net, y0, y1, x0, x1)
    width: int
    height: int


class _Column(NamedTuple):
    x: int                 # centre
    net: str
    inner: bool
    island: int


class _Finger(NamedTuple):
    x0: int
    x1: int
    gate: Gate
    island: int
    pad: int = 0           # poly added on each side of the head, in the strap band


@dataclass(frozen=True)
class _Bands:
    """Bands above or below the diffusion for the gate strap stack, by side."""

    finger_width: int
    contact_near: int      # poly contact, from the diffusion edge outward
    contact_far: int
    strap_far: int
    npc_near: int
    npc_far: int

    @classmethod
    def of(cls, row):
        near = r.POLY_LICON_DIFF_SPACE[row.mos_type]
        far = near + r.LICON
        return cls(row.finger_width, near, far, far + r.POLY_LICON_ENCLOSE,
                   near - r.NPC_LICON_ENCLOSE, far + r.NPC_LICON_ENCLOSE)

    def band(self, side, near, far):
        edge, sign = {"top": (self.finger_width, 1), "bottom": (0, -1)}[side]
        return sorted((edge + sign * near, edge + sign * far))

    def contact(self, side):
        return self.band(side, self.contact_near, self.contact_far)

    def strap(self, side):
        return self.band(side, STRAP_NEAR, self.strap_far)

    def npc(self, side):
        return self.band(side, self.npc_near, self.npc_far)


def draw_row(row: Row, name="row") -> RowPlan:
    _check_row(row)
    drawing = Drawing(name)
    columns, fingers, width = _lay_out_islands(row, drawing, _pads(row))
    real, per_side = _check_gates(row, fingers)
    bands = _Bands.of(row)

    _draw_gate_poly(row, drawing, columns, fingers, bands)
    poly_contacts = _draw_straps(row, drawing, fingers, bands)
    column_li = _draw_contact_columns(row, drawing, columns)
    poly_contacts[row.dummy_side] += _draw_dummy_heads(row, drawing, columns, fingers, bands, column_li)
    _draw_npc(drawing, bands, poly_contacts)
    gate_tracks = _draw_gate_tracks(row, drawing, columns, fingers, per_side, bands)
    tracks = _draw_source_drain_tracks(row, drawing, columns, per_side)
    _draw_implants(row, drawing, fingers, width)

    plan_columns = [(c.x, c.net, c.inner) for c in columns]
    plan_gates = [(f.x0, f.x1, f.gate) for f in fingers]
    return RowPlan(drawing, plan_columns, plan_gates, tracks, gate_tracks, width, row.finger_width)


def min_finger_width(tracks):
    """Narrowest finger on the grid, in nm, that holds a contact and this many source and drain tracks."""
    if isinstance(tracks, bool) or not isinstance(tracks, int):
        raise TypeError(f"track count {tracks!r} is not a whole number")
    if tracks < 1:
        raise ValueError(f"track count {tracks} must be at least 1")
    width = r.GRID
    while not _tracks_fit(width, tracks):
        width += r.GRID
    return width


def _tracks_fit(finger_width, count):
    try:
        low, high = _track_room(finger_width)
    except LayoutError:
        return False
    return (count - 1) * TRACK_PITCH <= high - low


def _track_room(finger_width):
    """Lowest and highest met2 track centre that the met1 strips of the columns can take a via at."""
    _, mcon_ys = _contact_rows(finger_width)
    strip_y0, strip_y1 = _met1_strip(mcon_ys)
    reach = r.MET1_VIA_ENCLOSE_END + r.VIA // 2
    return strip_y0 + reach, strip_y1 - reach


def _contact_rows(finger_width):
    licon_ys = spread(r.LICON_DIFF_ENCLOSE_END, finger_width - r.LICON_DIFF_ENCLOSE_END, r.LICON, r.LICON_SPACE)
    mcon_ys = spread(CONTACT_INSET, finger_width - CONTACT_INSET, r.MCON, r.MCON_SPACE)
    if not licon_ys or not mcon_ys:
        raise LayoutError(f"finger width {finger_width} nm holds no contact")
    return licon_ys, mcon_ys


def _met1_strip(mcon_ys):
    return mcon_ys[0] - r.MET1_MCON_ENCLOSE_END, mcon_ys[-1] + r.MCON + r.MET1_MCON_ENCLOSE_END


def _draw_via(drawing, x, y, net):
    half = r.VIA // 2
    drawing.rect("via", x - half, y - half, x + half, y + half, net)


def _check_row(row):
    wf, length = row.finger_width, row.length
    if row.compact:
        _check_compact(row)
    elif length < MIN_GATE_LENGTH:
        raise LayoutError(f"gate length {length} nm is below the {MIN_GATE_LENGTH} nm that the dummy and strap contacts need")
    if wf % r.GRID or length % r.GRID:
        raise LayoutError(f"finger width {wf} nm or length {length} nm is off the {r.GRID} nm grid")
    if row.mos_type not in r.POLY_LICON_DIFF_SPACE:
        raise LayoutError(f"MOS type {row.mos_type} is neither n nor p")
    if row.dummy_side not in ("top", "bottom"):
        raise LayoutError(f"dummy side {row.dummy_side} is neither top nor bottom")


def _lay_out_islands(row, drawing, pads):
    """Place columns and gates left to right, with a diffusion under every island; returns the right edge too."""
    columns, fingers = [], []
    x = 0
    for number, island in enumerate(row.islands):
        if number:
            x += r.DIFF_SPACE
        if len(island) < 3 or len(island) % 2 == 0:
            raise LayoutError(f"island {number} must alternate columns and gates, starting and ending on a column")
        start = x
        last = len(island) - 1
        for index, item in enumerate(island):
            if index % 2 == 0:
                outer = index in (0, last)
                width = OUTER_COLUMN if outer else _inner_width(pads, len(fingers))
                if outer and index == 0:
                    centre = x + width - r.LICON_GATE_SPACE - r.LICON // 2
                elif outer:
                    centre = x + r.LICON_GATE_SPACE + r.LICON // 2
                else:
                    centre = x + width // 2 - width // 2 % r.GRID
                columns.append(_Column(centre, item, not outer, number))
                x += width
            else:
                if item.net is None and index not in (1, last - 1):
                    raise LayoutError("a dummy finger must sit at an island's end")
                fingers.append(_Finger(x, x + row.length, item, number, pads.get(len(fingers), 0)))
                x += row.length
        drawing.rect("diff", start, 0, x, row.finger_width)
    return columns, fingers, x


def _check_gates(row, fingers):
    """The fingers that are not dummies, and the gate nets strapped on each side."""
    real = [f for f in fingers if f.gate.net is not None]
    if not real:
        raise LayoutError("a row needs at least one gate that is not a dummy")
    for side_net, side in row.gate_sides.items():
        if side not in ("top", "bottom"):
            raise LayoutError(f"gate side {side} of {side_net} is neither top nor bottom")
    per_side = {}
    for finger in real:
        side = row.gate_sides.get(finger.gate.net)
        if side is None:
            raise LayoutError(f"gate net {finger.gate.net} has no strap side")
        per_side.setdefault(side, set()).add(finger.gate.net)
    for side, nets in per_side.items():
        if len(nets) > 1:
            raise LayoutError(f"the {side} side of a row can strap one gate net, not {sorted(nets)}")

    # the gate track runs from the first to the last strapped gate and would cross a dummy head on its way
    strapped = [index for index, f in enumerate(fingers) if f.gate.net is not None and row.gate_sides[f.gate.net] == row.dummy_side]
    if strapped and any(f.gate.net is None for f in fingers[strapped[0]:strapped[-1]]):
        raise LayoutError(f"a dummy lies between gates strapped on its own {row.dummy_side} side")
    return real, per_side


def _strap_side(row, gate):
    return row.dummy_side if gate.net is None else row.gate_sides[gate.net]


def _tie_column(columns, finger):
    """The end column of its island that a dummy finger is tied to."""
    middle = (finger.x0 + finger.x1) // 2
    ends = [c for c in columns if c.island == finger.island and not c.inner]
    return min(ends, key=lambda c: abs(c.x - middle))


def _draw_gate_poly(row, drawing, columns, fingers, bands):
    wf = row.finger_width
    for finger in fingers:
        y0, y1 = -r.POLY_ENDCAP, wf + r.POLY_ENDCAP
        if _strap_side(row, finger.gate) == "top":
            y1 = wf + bands.strap_far
        else:
            y0 = -bands.strap_far
        net = finger.gate.net or _tie_column(columns, finger).net
        drawing.rect("poly", finger.x0, y0, finger.x1, y1, net)
        if finger.pad:
            p0, p1 = bands.strap(_strap_side(row, finger.gate))
            drawing.rect("poly", finger.x0 - finger.pad, p0, finger.x1 + finger.pad, p1, net)


def _strap_runs(fingers):
    """Neighbouring fingers on one gate net; a dummy breaks a run and is left out."""
    runs = []
    for finger in fingers:
        if finger.gate.net is None:
            runs.append(None)
        elif runs and runs[-1] is not None and runs[-1][-1].gate.net == finger.gate.net:
            runs[-1].append(finger)
        else:
            runs.append([finger])
    return [run for run in runs if run is not None]


def _draw_straps(row, drawing, fingers, bands):
    """Poly straps with their contacts; returns the contact x of each side."""
    poly_contacts = {"top": [], "bottom": []}
    for run in _strap_runs(fingers):
        side = row.gate_sides[run[0].gate.net]
        x0, x1 = run[0].x0 - run[0].pad, run[-1].x1 + run[-1].pad
        net = run[0].gate.net
        y0, y1 = bands.strap(side)
        drawing.rect("poly", x0, y0, x1, y1, net)
        c0, c1 = bands.contact(side)
        for cx in spread(x0 + r.POLY_LICON_ENCLOSE_END, x1 - r.POLY_LICON_ENCLOSE_END, r.LICON, r.LICON_SPACE):
            drawing.rect("licon", cx, c0, cx + r.LICON, c1, net)
            poly_contacts[side].append(cx)
    return poly_contacts


def _draw_contact_columns(row, drawing, columns):
    """Source and drain contacts up every column; returns the y span of the column li1."""
    licon_ys, mcon_ys = _contact_rows(row.finger_width)
    li_y0 = min(licon_ys[0] - r.LI_LICON_ENCLOSE_END, mcon_ys[0])
    li_y1 = max(licon_ys[-1] + r.LICON + r.LI_LICON_ENCLOSE_END, mcon_ys[-1] + r.MCON)
    strip_y0, strip_y1 = _met1_strip(mcon_ys)
    for column in columns:
        lx, net = column.x - r.LICON // 2, column.net
        for y in licon_ys:
            drawing.rect("licon", lx, y, lx + r.LICON, y + r.LICON, net)
        drawing.rect("li1", lx, li_y0, lx + r.LI_WIDTH, li_y1, net)
        for y in mcon_ys:
            drawing.rect("mcon", lx, y, lx + r.MCON, y + r.MCON, net)
        drawing.rect("met1", column.x - METAL_STRIP_HALF, strip_y0, column.x + METAL_STRIP_HALF, strip_y1, net)
    return li_y0, li_y1


def _draw_dummy_heads(row, drawing, columns, fingers, bands, column_li):
    """A poly contact on every dummy, tied in li1 to the end column beyond it; returns the contact x."""
    side = row.dummy_side
    c0, c1 = bands.contact(side)
    li_y0, li_y1 = column_li
    contacts = []
    for finger in fingers:
        if finger.gate.net is not None:
            continue
        middle = (finger.x0 + finger.x1) // 2
        cx = middle - r.LICON // 2
        cx -= cx % r.GRID
        column = _tie_column(columns, finger)
        net = column.net
        drawing.rect("licon", cx, c0, cx + r.LICON, c1, net)
        contacts.append(cx)
        lx0, lx1 = column.x - r.LI_WIDTH // 2, column.x + r.LI_WIDTH // 2
        if column.x < cx:
            drawing.rect("li1", lx0, c0, cx + r.LICON + r.LI_LICON_ENCLOSE_END, c1, net)
        else:
            drawing.rect("li1", cx - r.LI_LICON_ENCLOSE_END, c0, lx1, c1, net)
        if side == "top":
            drawing.rect("li1", lx0, li_y1 - r.LI_WIDTH, lx1, c1, net)
        else:
            drawing.rect("li1", lx0, c0, lx1, li_y0 + r.LI_WIDTH, net)
    return contacts


def _draw_npc(drawing, bands, poly_contacts):
    for side, xs in poly_contacts.items():
        if xs:
            y0, y1 = bands.npc(side)
            drawing.rect("npc", min(xs) - r.NPC_LICON_ENCLOSE, y0, max(xs) + r.LICON + r.NPC_LICON_ENCLOSE, y1)


def _draw_gate_tracks(row, drawing, columns, fingers, per_side, bands):
    """A gate track of each side in li1 and met2, joined at every inner column under it."""
    gate_tracks = {}
    real = [f for f in fingers if f.gate.net is not None]
    inner_columns = [c for c in columns if c.inner]
    for side, nets in per_side.items():
        net = next(iter(nets))
        side_fingers = [f for f in real if row.gate_sides[f.gate.net] == side]
        x0, x1 = side_fingers[0].x0 - side_fingers[0].pad, side_fingers[-1].x1 + side_fingers[-1].pad
        y0, y1 = bands.contact(side)
        exits = [c for c in inner_columns if x0 <= c.x - r.MCON // 2 and c.x + r.MCON // 2 <= x1]
        if not exits and row.compact:
            exits = _end_exits(row, side, columns, fingers, x0, x1)
            if not exits:
                raise LayoutError(f"gate net {net} has no column beside it that is clear of the dummy heads on its side")
            x0, x1 = min(x0, exits[0].x - r.MCON // 2), max(x1, exits[-1].x + r.MCON // 2)
        elif not exits:
            x0, x1, exits = _gate_exits(row, side, inner_columns, x0, x1)
        drawing.rect("li1", x0, y0, x1, y1, net)
        centre = (y0 + y1) // 2
        if not exits:
            raise LayoutError(f"gate net {net} has no inner column to leave the row by")
        for column in exits:
            cx = column.x
            drawing.rect("mcon", cx - r.MCON // 2, y0, cx + r.MCON // 2, y1, net)
            drawing.rect("met1", cx - METAL_STRIP_HALF, centre - GATE_PAD_HALF_HEIGHT, cx + METAL_STRIP_HALF, centre + GATE_PAD_HALF_HEIGHT, net)
            _draw_via(drawing, cx, centre, net)
        tx0 = exits[0].x - TRACK_END
        tx1 = exits[-1].x + TRACK_END
        drawing.rect("met2", tx0, centre - TRACK_HALF, tx1, centre + TRACK_HALF, net)
        gate_tracks[side] = (net, centre - TRACK_HALF, centre + TRACK_HALF, tx0, tx1)
    return gate_tracks


def _gate_exits(row, side, inner_columns, x0, x1):
    """The gate track's span and the inner columns under it.

    A lone finger has no inner column under its strap, so its li1 is carried over the inner column
    beside it. That is only done away from the dummy heads, whose li1 would sit too close.
    """
    exits = [c for c in inner_columns if x0 <= c.x - r.MCON // 2 and c.x + r.MCON // 2 <= x1]
    if exits or side == row.dummy_side or not inner_columns:
        return x0, x1, exits
    middle = (x0 + x1) // 2
    column = min(inner_columns, key=lambda c: (abs(c.x - middle), c.x))
    return min(x0, column.x - r.MCON // 2), max(x1, column.x + r.MCON // 2), [column]


def _draw_source_drain_tracks(row, drawing, columns, per_side):
    """One met2 track a net, centred over the diffusion in the room the column strips leave, or off it
    in a compact row too narrow for that."""
    tracks = {}
    if row.tracks:
        wf = row.finger_width
        if _tracks_fit(wf, len(row.tracks)):
            centres, outside = _track_centres(wf, len(row.tracks)), False
        elif row.compact:
            centres, outside = _outside_centres(row, per_side), True
        else:
            raise LayoutError(f"finger width {wf} nm is too narrow for {len(row.tracks)} source and drain tracks")
        for net, centre in zip(row.tracks, centres):
            on_net = [c for c in columns if c.net == net]
            if not on_net:
                raise LayoutError(f"track {net} has no column on it")
            for column in on_net:
                _draw_via(drawing, column.x, centre, net)
                if outside:
                    _stretch_strip(drawing, wf, column, centre)
            tx0 = on_net[0].x - TRACK_END
            tx1 = on_net[-1].x + TRACK_END
            drawing.rect("met2", tx0, centre - TRACK_HALF, tx1, centre + TRACK_HALF, net)
            tracks[net] = (centre - TRACK_HALF, centre + TRACK_HALF, tx0, tx1)
    _check_untracked(row, columns, tracks)
    return tracks


def _check_untracked(row, columns, tracks):
    """Every column net has a track, unless it is internal: one inner column that joins two fingers."""
    internal = set(row.internal)
    if internal & set(tracks):
        raise LayoutError(f"internal nets {sorted(internal & set(tracks))} also have a track")
    for net in sorted(internal):
        found = [c for c in columns if c.net == net]
        if len(found) != 1:
            raise LayoutError(f"internal net {net} is on {len(found)} columns, not one")
        if not found[0].inner:
            raise LayoutError(f"internal net {net} is on an island's end column")
    missing = {c.net for c in columns} - set(tracks) - internal
    if missing:
        raise LayoutError(f"columns on {sorted(missing)} have no track")


def _draw_implants(row, drawing, fingers, width):
    wf = row.finger_width
    implant = "nsdm" if row.mos_type == "n" else "psdm"
    drawing.rect(implant, -r.IMPLANT_ENCLOSE, -r.IMPLANT_ENCLOSE, width + r.IMPLANT_ENCLOSE, wf + r.IMPLANT_ENCLOSE)
    if row.lvt:
        drawing.rect("lvtn", fingers[0].x0 - r.LVTN_ENCLOSE_GATE, -r.LVTN_ENCLOSE_GATE,
                     fingers[-1].x1 + r.LVTN_ENCLOSE_GATE, wf + r.LVTN_ENCLOSE_GATE)


def _track_centres(finger_width, count):
    low, high = _track_room(finger_width)
    needed = (count - 1) * TRACK_PITCH
    first = r.snap(low + (high - low - needed) // 2)
    return [first + number * TRACK_PITCH for number in range(count)]


# compact rows

def _check_compact(row):
    if row.length < SHORTEST_GATE:
        raise LayoutError(f"gate length {row.length} nm is below the {SHORTEST_GATE} nm poly width of poly.1a")
    if row.finger_width < NARROWEST_FINGER:
        raise LayoutError(f"finger width {row.finger_width} nm is below the {NARROWEST_FINGER} nm channel width of difftap.2")


def _pads(row):
    """Poly added on each side of a head that is too short for its contact, by flat finger index.

    A dummy and a finger that is alone on its strap run hold a licon in their own head, so under
    MIN_GATE_LENGTH their head is padded to it. The columns beside a padded finger widen by the pad,
    which leaves every spacing in the head bands as it is at MIN_GATE_LENGTH.
    """
    if not row.compact or row.length >= MIN_GATE_LENGTH:
        return {}
    pad = r.snap((MIN_GATE_LENGTH - row.length) / 2)
    nets = [item.net for island in row.islands for item in island[1::2] if isinstance(item, Gate)]
    pads = {}
    for index, net in enumerate(nets):
        neighbours = nets[max(index - 1, 0):index] + nets[index + 1:index + 2]
        if net is None or net not in neighbours:
            pads[index] = pad
    return pads


def _inner_width(pads, before):
    """An inner column between flat fingers before - 1 and before, widened by their pads."""
    return INNER_COLUMN + pads.get(before - 1, 0) + pads.get(before, 0)


def _end_exits(row, side, columns, fingers, x0, x1):
    """Exits of a compact gate track that spans no inner column: the island ends under it, or else
    the nearer column beside it. A column next to a dummy head on the same side is never taken,
    because the track's li1 would run into the head's."""
    within = [c for c in columns if x0 <= c.x - r.MCON // 2 and c.x + r.MCON // 2 <= x1]
    if within:
        return within
    beside = [max((c for c in columns if c.x < x0), key=lambda c: c.x, default=None),
              min((c for c in columns if c.x > x1), key=lambda c: c.x, default=None)]
    free = [c for c in beside if c is not None and not _next_to_dummy_head(row, side, c, fingers)]
    return [min(free, key=lambda c: min(abs(c.x - x0), abs(c.x - x1)))] if free else []


def _next_to_dummy_head(row, side, column, fingers):
    if side != row.dummy_side:
        return False
    return any(f.gate.net is None and f.island == column.island and min(abs(f.x0 - column.x), abs(f.x1 - column.x)) < INNER_COLUMN
               for f in fingers)


def _outside_centres(row, per_side):
    """Track centres stepping out from the diffusion on the side that holds no gate strap. The nearest
    track sits where the column strips already take a via."""
    if len(per_side) == 2:
        raise LayoutError(
            f"finger width {row.finger_width} nm is too narrow for {len(row.tracks)} source and drain tracks "
            "over the diffusion, and both sides of the row hold gate straps"
        )
    strip_y0, strip_y1 = _met1_strip(_contact_rows(row.finger_width)[1])
    reach = r.MET1_VIA_ENCLOSE_END + r.VIA // 2
    count = len(row.tracks)
    if "top" in per_side:
        nearest = strip_y1 - reach
        return [nearest - (count - 1 - number) * TRACK_PITCH for number in range(count)]
    nearest = strip_y0 + reach
    return [nearest + number * TRACK_PITCH for number in range(count)]


def _stretch_strip(drawing, finger_width, column, centre):
    """Run a column's met1 strip out to a via on its track."""
    strip_y0, strip_y1 = _met1_strip(_contact_rows(finger_width)[1])
    reach = r.MET1_VIA_ENCLOSE_END + r.VIA // 2
    y0, y1 = min(strip_y0, centre - reach), max(strip_y1, centre + reach)
    drawing.rect("met1", column.x - METAL_STRIP_HALF, y0, column.x + METAL_STRIP_HALF, y1, column.net)
