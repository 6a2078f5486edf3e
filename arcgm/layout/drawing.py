"""Rectangles and labels on named layers, kept in integer nm until a GDS is written."""

from dataclasses import dataclass, field

from . import rules


class LayoutError(ValueError):
    pass


def spread(start, stop, size, space):
    """Lower edges of as many contacts of one size as fit between two edges, centred on the grid."""
    span = stop - start
    if span < size:
        return []
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    first = start + (span - used) // 2
    first -= first % rules.GRID
    return [first + index * (size + space) for index in range(count)]


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int
    pin: tuple | None = None


@dataclass
class Drawing:
    name: str
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)   # {"top", "bottom", "box"} of every unit that is not a dummy
    nets: dict = field(default_factory=dict)         # layer -> net of each shape in order, None where unnamed
    references: list = field(default_factory=list)   # (Drawing, dx, dy) of every placed subcell

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if layer not in rules.LAYERS:
            raise LayoutError(f"unknown layer {layer}")
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle at ({x0}, {y0})")
        for value in (x0, y0, x1, y1):
            if value % rules.GRID:
                raise LayoutError(f"{layer} edge {value} nm is off the {rules.GRID} nm grid")
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))
        self.nets.setdefault(layer, []).append(net)
        return (x0, y0, x1, y1)

    def pin(self, text, layer, box):
        """Label a metal shape as a port, with a pin rectangle over it."""
        x0, y0, x1, y1 = box
        self.labels.append(Label(text, layer, (x0 + x1) // 2, (y0 + y1) // 2, box))

    def place(self, other, dx=0, dy=0):
        for layer, boxes in other.shapes.items():
            for (x0, y0, x1, y1), net in zip(boxes, other.nets[layer]):
                self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, net)
        for label in other.labels:
            box = label.pin
            if box is not None:
                box = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
            self.labels.append(Label(label.text, label.layer, label.x + dx, label.y + dy, box))
        self._carry_groups(other, dx, dy)

    def reference(self, other, dx=0, dy=0):
        """Place a subcell by reference; its groups are carried up, moved with it."""
        if dx % rules.GRID or dy % rules.GRID:
            raise LayoutError(f"{other.name} placed at ({dx}, {dy}) nm, off the {rules.GRID} nm grid")
        self.references.append((other, dx, dy))
        self._carry_groups(other, dx, dy)

    def _carry_groups(self, other, dx, dy):
        for group in other.groups:
            x0, y0, x1, y1 = group["box"]
            self.groups.append(dict(group, box=(x0 + dx, y0 + dy, x1 + dx, y1 + dy)))

    def bbox(self, layers=None):
        boxes = [
            box
            for layer, shapes in self.shapes.items()
            if layers is None or layer in layers
            for box in shapes
        ]
        for other, dx, dy in self.references:
            x0, y0, x1, y1 = other.bbox(layers)
            boxes.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        if not boxes:
            raise LayoutError(f"{self.name} has no shapes")
        return (
            min(b[0] for b in boxes),
            min(b[1] for b in boxes),
            max(b[2] for b in boxes),
            max(b[3] for b in boxes),
        )

    def footprint_nm2(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0)

    def footprint_um2(self):
        return self.footprint_nm2() / 1e6

    def to_gdstk(self):
        import gdstk

        cell = gdstk.Cell(self.name)
        for layer, boxes in self.shapes.items():
            number, datatype = rules.LAYERS[layer]
            for x0, y0, x1, y1 in boxes:
                cell.add(
                    gdstk.rectangle(
                        (x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                        layer=number, datatype=datatype,
                    )
                )
        for label in self.labels:
            number, texttype = rules.LABELS[label.layer]
            cell.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=number, texttype=texttype))
            pin_layer, pin_type = rules.PINS[label.layer]
            x0, y0, x1, y1 = label.pin
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=pin_layer, datatype=pin_type))
        return cell

    def cells(self):
        """This drawing and every subcell below it, each once, as gdstk cells."""
        import gdstk

        found = {}

        def walk(drawing):
            if drawing.name in found:
                return found[drawing.name]
            cell = drawing.to_gdstk()
            found[drawing.name] = cell
            for other, dx, dy in drawing.references:
                cell.add(gdstk.Reference(walk(other), (dx / 1000, dy / 1000)))
            return cell

        walk(self)
        return list(found.values())

    def write_gds(self, path):
        import gdstk

        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for cell in self.cells():
            library.add(cell)
        library.write_gds(str(path))
