"""Sets of axis-parallel rectangles in integer nm: union, difference, outline and a bucket index."""

from bisect import bisect_left


def overlap(a, b):
    """The common rectangle of two, or None where they share no area."""
    # written out rather than with min() and max(), which take most of the estimate's time
    x0 = a[0] if a[0] > b[0] else b[0]
    x1 = a[2] if a[2] < b[2] else b[2]
    if x0 >= x1:
        return None
    y0 = a[1] if a[1] > b[1] else b[1]
    y1 = a[3] if a[3] < b[3] else b[3]
    return (x0, y0, x1, y1) if y0 < y1 else None


def area(boxes):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def cut(boxes, cutters):
    """The parts of boxes outside every cutter, as disjoint rectangles."""
    pieces = list(boxes)
    for cutter in [c for c in cutters if any(overlap(c, box) for box in pieces)]:
        kept = []
        for piece in pieces:
            common = overlap(piece, cutter)
            if common is None:
                kept.append(piece)
                continue
            x0, y0, x1, y1 = piece
            if y0 < common[1]:
                kept.append((x0, y0, x1, common[1]))
            if common[3] < y1:
                kept.append((x0, common[3], x1, y1))
            if x0 < common[0]:
                kept.append((x0, common[1], common[0], common[3]))
            if common[2] < x1:
                kept.append((common[2], common[1], x1, common[3]))
        pieces = kept
    return pieces


def _grid(boxes):
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    filled = set()
    for x0, y0, x1, y1 in boxes:
        columns = range(bisect_left(xs, x0), bisect_left(xs, x1))
        for row in range(bisect_left(ys, y0), bisect_left(ys, y1)):
            filled.update((column, row) for column in columns)
    return xs, ys, filled


def merge(boxes):
    """The union of boxes as disjoint rectangles, one run of grid cells at a time."""
    if not boxes:
        return []
    xs, ys, filled = _grid(boxes)
    merged = []
    open_runs = {}    # (x0, x1) -> bottom of a run that reaches the row below
    for row in range(len(ys) - 1):
        runs = {}
        column = 0
        while column < len(xs) - 1:
            if (column, row) not in filled:
                column += 1
                continue
            end = column
            while (end, row) in filled:
                end += 1
            span = (xs[column], xs[end])
            runs[span] = open_runs.pop(span, ys[row])
            column = end
        merged += [(x0, bottom, x1, ys[row]) for (x0, x1), bottom in open_runs.items()]
        open_runs = runs
    merged += [(x0, bottom, x1, ys[-1]) for (x0, x1), bottom in open_runs.items()]
    return merged


def outline(boxes):
    """Edges of the union of boxes as (x0, y0, x1, y1, side), side being the outward one of L, R, B, T."""
    if not boxes:
        return []
    xs, ys, filled = _grid(boxes)
    pieces = {}
    for column, row in filled:
        left, right, bottom, top = xs[column], xs[column + 1], ys[row], ys[row + 1]
        if (column - 1, row) not in filled:
            pieces.setdefault(("L", left), []).append((bottom, top))
        if (column + 1, row) not in filled:
            pieces.setdefault(("R", right), []).append((bottom, top))
        if (column, row - 1) not in filled:
            pieces.setdefault(("B", bottom), []).append((left, right))
        if (column, row + 1) not in filled:
            pieces.setdefault(("T", top), []).append((left, right))

    edges = []
    for (side, at), spans in pieces.items():
        spans.sort()
        start, stop = spans[0]
        for low, high in spans[1:] + [(None, None)]:
            if low == stop:
                stop = high
                continue
            edges.append((at, start, at, stop, side) if side in "LR" else (start, at, stop, at, side))
            start, stop = low, high
    return edges


class Index:
    """Items with a box as their first field, sorted by left edge so that a window finds them by bisection.
    Items wider than a reach are few (tracks and rings) and are checked one by one."""

    def __init__(self, items, reach=2000):
        self.reach = reach
        narrow = sorted((item for item in items if item[0][2] - item[0][0] <= reach), key=lambda item: item[0][0])
        self.lefts = [item[0][0] for item in narrow]
        self.narrow = narrow
        self.wide = [item for item in items if item[0][2] - item[0][0] > reach]

    def near(self, box):
        """Items whose box shares area with box."""
        x0, y0, x1, y1 = box
        first = bisect_left(self.lefts, x0 - self.reach)
        last = bisect_left(self.lefts, x1, first)
        return [item for item in self.narrow[first:last] + self.wide
                if item[0][0] < x1 and x0 < item[0][2] and item[0][1] < y1 and y0 < item[0][3]]


_ORDER = {
    "R": (lambda box: box[0], lambda edge: edge[2]),
    "L": (lambda box: -box[2], lambda edge: -edge[0]),
    "T": (lambda box: box[1], lambda edge: edge[3]),
    "B": (lambda box: -box[3], lambda edge: -edge[1]),
}


class Facing:
    """Items with a box as their first field, sorted by how far each lies beyond an edge on every side."""

    def __init__(self, items):
        self.sorted = {}
        for side, (key, _) in _ORDER.items():
            ordered = sorted(items, key=lambda item: key(item[0]))
            self.sorted[side] = ([key(item[0]) for item in ordered], ordered)

    def nearest(self, edge, reach):
        """Parts of the edge as (low, high, distance, item), with the nearest item beyond each part, or None
        and the reach where nothing lies within it."""
        side = edge[4]
        keys, ordered = self.sorted[side]
        start = _ORDER[side][1](edge)
        vertical = side in "LR"
        open_spans = [(edge[1], edge[3]) if vertical else (edge[0], edge[2])]
        parts = []
        for number in range(bisect_left(keys, start), len(keys)):
            distance = keys[number] - start
            if distance > reach or not open_spans:
                break
            box = ordered[number][0]
            low, high = (box[1], box[3]) if vertical else (box[0], box[2])
            still_open = []
            for span_low, span_high in open_spans:
                a, b = max(span_low, low), min(span_high, high)
                if a >= b:
                    still_open.append((span_low, span_high))
                    continue
                parts.append((a, b, distance, ordered[number]))
                if span_low < a:
                    still_open.append((span_low, a))
                if b < span_high:
                    still_open.append((b, span_high))
            open_spans = still_open
        return parts + [(low, high, reach, None) for low, high in open_spans]
