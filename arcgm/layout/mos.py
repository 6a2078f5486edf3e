"""Multi-finger MOS rows with shared diffusion, contact columns, gate straps and dummy end fingers."""

from dataclasses import dataclass, field

from . import rules as r
from .drawing import Drawing, LayoutError, spread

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


@dataclass
class RowPlan:
    drawing: Drawing
    columns: list          # (x centre, net, inner?)
    gates: list            # (x0, x1, Gate)
    tracks: dict           # net -> (y0, y1, x0, x1) of its met2 track
    gate_tracks: dict      # side -> (net, y0, y1, x0, x1)
    width: int
    height: int


def draw_row(row: Row, name="row") -> RowPlan:
    wf = row.finger_width
    length = row.length
    if length < 330:
        raise LayoutError(f"gate length {length} nm is below the 330 nm that the dummy and strap contacts need")
    if wf % r.GRID or length % r.GRID:
        raise LayoutError(f"finger width {wf} nm or length {length} nm is off the {r.GRID} nm grid")

    # offsets from the diffusion edge, outward, of the gate strap stack
    if row.mos_type not in r.POLY_LICON_DIFF_SPACE:
        raise LayoutError(f"MOS type {row.mos_type} is neither n nor p")
    contact_near = r.POLY_LICON_DIFF_SPACE[row.mos_type]
    contact_far = contact_near + r.LICON
    strap_far = contact_far + r.POLY_LICON_ENCLOSE
    npc_near = contact_near - r.NPC_LICON_ENCLOSE
    npc_far = contact_far + r.NPC_LICON_ENCLOSE

    drawing = Drawing(name)
    columns, gates, islands = [], [], []
    x = 0
    for number, island in enumerate(row.islands):
        if number:
            x += r.DIFF_SPACE
        if len(island) < 3 or len(island) % 2 == 0:
            raise LayoutError(f"island {number} must alternate columns and gates, starting and ending on a column")
        start = x
        for index, item in enumerate(island):
            if index % 2 == 0:
                outer = index in (0, len(island) - 1)
                width = OUTER_COLUMN if outer else INNER_COLUMN
                if outer and index == 0:
                    centre = x + width - r.LICON_GATE_SPACE - r.LICON // 2
                elif outer:
                    centre = x + r.LICON_GATE_SPACE + r.LICON // 2
                else:
                    centre = x + width // 2
                columns.append((centre, item, not outer, number))
                x += width
            else:
                if item.net is None and index not in (1, len(island) - 2):
                    raise LayoutError("a dummy finger must sit at an island's end")
                gates.append((x, x + length, item, number, index))
                x += length
        islands.append((start, x))
        drawing.rect("diff", start, 0, x, wf)

    top = {"top": wf, "bottom": 0}
    out = {"top": 1, "bottom": -1}

    def band(side, near, far):
        edge, sign = top[side], out[side]
        return sorted((edge + sign * near, edge + sign * far))

    # gates and their straps
    real = [g for g in gates if g[2].net is not None]
    if not real:
        raise LayoutError("a row needs at least one gate that is not a dummy")
    for side_net, side in row.gate_sides.items():
        if side not in top:
            raise LayoutError(f"gate side {side} of {side_net} is neither top nor bottom")
    per_side = {}
    for g in real:
        side = row.gate_sides.get(g[2].net)
        if side is None:
            raise LayoutError(f"gate net {g[2].net} has no strap side")
        per_side.setdefault(side, set()).add(g[2].net)
    for side, nets in per_side.items():
        if len(nets) > 1:
            raise LayoutError(f"the {side} side of a row can strap one gate net, not {sorted(nets)}")

    for x0, x1, gate, island, index in gates:
        y0, y1 = -r.POLY_ENDCAP, wf + r.POLY_ENDCAP
        if gate.net is None:
            side = row.dummy_side
        else:
            side = row.gate_sides[gate.net]
        if side == "top":
            y1 = wf + strap_far
        else:
            y0 = -strap_far
        drawing.rect("poly", x0, y0, x1, y1)

    # strap runs: neighbouring gates on one net, dummies excluded
    runs = []
    for g in gates:
        if g[2].net is None:
            runs.append(None)
            continue
        if runs and runs[-1] is not None and runs[-1][-1][2].net == g[2].net:
            runs[-1].append(g)
        else:
            runs.append([g])
    poly_contacts = {"top": [], "bottom": []}
    for run in runs:
        if run is None:
            continue
        side = row.gate_sides[run[0][2].net]
        x0, x1 = run[0][0], run[-1][1]
        y0, y1 = band(side, STRAP_NEAR, strap_far)
        drawing.rect("poly", x0, y0, x1, y1)
        c0, c1 = band(side, contact_near, contact_far)
        for cx in spread(x0 + r.POLY_LICON_ENCLOSE_END, x1 - r.POLY_LICON_ENCLOSE_END, r.LICON, r.LICON_SPACE):
            drawing.rect("licon", cx, c0, cx + r.LICON, c1)
            poly_contacts[side].append(cx)

    # source and drain columns
    licon_ys = spread(r.LICON_DIFF_ENCLOSE_END, wf - r.LICON_DIFF_ENCLOSE_END, r.LICON, r.LICON_SPACE)
    mcon_ys = spread(CONTACT_INSET, wf - CONTACT_INSET, r.MCON, r.MCON_SPACE)
    if not licon_ys or not mcon_ys:
        raise LayoutError(f"finger width {wf} nm holds no contact")
    li_y0 = min(licon_ys[0] - r.LI_LICON_ENCLOSE_END, mcon_ys[0])
    li_y1 = max(licon_ys[-1] + r.LICON + r.LI_LICON_ENCLOSE_END, mcon_ys[-1] + r.MCON)
    strip_y0 = mcon_ys[0] - r.MET1_MCON_ENCLOSE_END
    strip_y1 = mcon_ys[-1] + r.MCON + r.MET1_MCON_ENCLOSE_END
    for cx, net, inner, island in columns:
        lx = cx - r.LICON // 2
        for y in licon_ys:
            drawing.rect("licon", lx, y, lx + r.LICON, y + r.LICON)
        drawing.rect("li1", lx, li_y0, lx + r.LI_WIDTH, li_y1)
        for y in mcon_ys:
            drawing.rect("mcon", lx, y, lx + r.MCON, y + r.MCON)
        drawing.rect("met1", cx - METAL_STRIP_HALF, strip_y0, cx + METAL_STRIP_HALF, strip_y1)

    # dummy heads, tied in li1 to the column beyond them
    c0, c1 = band(row.dummy_side, contact_near, contact_far)
    for x0, x1, gate, island, index in gates:
        if gate.net is not None:
            continue
        cx = (x0 + x1) // 2 - r.LICON // 2
        cx -= cx % r.GRID
        drawing.rect("licon", cx, c0, cx + r.LICON, c1)
        poly_contacts[row.dummy_side].append(cx)
        outer = [c for c in columns if c[3] == island and not c[2]]
        column = min(outer, key=lambda c: abs(c[0] - (x0 + x1) // 2))
        lx0, lx1 = column[0] - r.LI_WIDTH // 2, column[0] + r.LI_WIDTH // 2
        if column[0] < cx:
            piece = (lx0, cx + r.LICON + r.LI_LICON_ENCLOSE_END)
        else:
            piece = (cx - r.LI_LICON_ENCLOSE_END, lx1)
        drawing.rect("li1", piece[0], c0, piece[1], c1)
        if row.dummy_side == "top":
            drawing.rect("li1", lx0, li_y1 - r.LI_WIDTH, lx1, c1)
        else:
            drawing.rect("li1", lx0, c0, lx1, li_y0 + r.LI_WIDTH)

    # npc over every poly contact of a side
    for side, xs in poly_contacts.items():
        if xs:
            y0, y1 = band(side, npc_near, npc_far)
            drawing.rect("npc", min(xs) - r.NPC_LICON_ENCLOSE, y0, max(xs) + r.LICON + r.NPC_LICON_ENCLOSE, y1)

    # gate tracks in li1 and met2, joined at every inner column
    gate_tracks = {}
    inner_columns = [c for c in columns if c[2]]
    for side, nets in per_side.items():
        net = next(iter(nets))
        side_gates = [g for g in real if row.gate_sides[g[2].net] == side]
        x0, x1 = side_gates[0][0], side_gates[-1][1]
        y0, y1 = band(side, contact_near, contact_far)
        drawing.rect("li1", x0, y0, x1, y1)
        centre = (y0 + y1) // 2
        exits = [c for c in inner_columns if x0 <= c[0] - r.MCON // 2 and c[0] + r.MCON // 2 <= x1]
        if not exits:
            raise LayoutError(f"gate net {net} has no inner column to leave the row by")
        for cx, *_ in exits:
            drawing.rect("mcon", cx - r.MCON // 2, y0, cx + r.MCON // 2, y1)
            drawing.rect("met1", cx - METAL_STRIP_HALF, centre - GATE_PAD_HALF_HEIGHT, cx + METAL_STRIP_HALF, centre + GATE_PAD_HALF_HEIGHT)
            drawing.rect("via", cx - r.VIA // 2, centre - r.VIA // 2, cx + r.VIA // 2, centre + r.VIA // 2)
        tx0 = exits[0][0] - TRACK_END
        tx1 = exits[-1][0] + TRACK_END
        drawing.rect("met2", tx0, centre - TRACK_HALF, tx1, centre + TRACK_HALF)
        gate_tracks[side] = (net, centre - TRACK_HALF, centre + TRACK_HALF, tx0, tx1)

    # source and drain tracks over the diffusion
    tracks = {}
    if row.tracks:
        low = strip_y0 + r.MET1_VIA_ENCLOSE_END + r.VIA // 2
        high = strip_y1 - r.MET1_VIA_ENCLOSE_END - r.VIA // 2
        needed = (len(row.tracks) - 1) * TRACK_PITCH
        if needed > high - low:
            raise LayoutError(f"finger width {wf} nm is too narrow for {len(row.tracks)} source and drain tracks")
        first = r.snap(low + (high - low - needed) // 2)
        for number, net in enumerate(row.tracks):
            centre = first + number * TRACK_PITCH
            on_net = [c for c in columns if c[1] == net]
            if not on_net:
                raise LayoutError(f"track {net} has no column on it")
            for cx, *_ in on_net:
                drawing.rect("via", cx - r.VIA // 2, centre - r.VIA // 2, cx + r.VIA // 2, centre + r.VIA // 2)
            tx0 = on_net[0][0] - TRACK_END
            tx1 = on_net[-1][0] + TRACK_END
            drawing.rect("met2", tx0, centre - TRACK_HALF, tx1, centre + TRACK_HALF)
            tracks[net] = (centre - TRACK_HALF, centre + TRACK_HALF, tx0, tx1)
    missing = {c[1] for c in columns} - set(tracks)
    if missing:
        raise LayoutError(f"columns on {sorted(missing)} have no track")

    # implants
    implant = "nsdm" if row.mos_type == "n" else "psdm"
    drawing.rect(implant, -r.IMPLANT_ENCLOSE, -r.IMPLANT_ENCLOSE, x + r.IMPLANT_ENCLOSE, wf + r.IMPLANT_ENCLOSE)
    if row.lvt:
        drawing.rect("lvtn", gates[0][0] - r.LVTN_ENCLOSE_GATE, -r.LVTN_ENCLOSE_GATE,
                     gates[-1][1] + r.LVTN_ENCLOSE_GATE, wf + r.LVTN_ENCLOSE_GATE)

    plan_columns = [(c[0], c[1], c[2]) for c in columns]
    plan_gates = [(g[0], g[1], g[2]) for g in gates]
    return RowPlan(drawing, plan_columns, plan_gates, tracks, gate_tracks, x, wf)
