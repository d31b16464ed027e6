"""Boxes in integer nm, and a drawing that collects shapes, labels and pins."""

from dataclasses import dataclass

import klayout.db as kdb

from remlay import tech


def snap(value_nm: float) -> int:
    """Round up to the manufacturing grid."""
    grid = tech.GRID_NM
    return int(-(-round(value_nm) // grid) * grid)


def nm(value_um: float) -> int:
    return round(value_um * 1000)


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box {self} has negative size")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def overlap(self, other: "Box") -> "Box | None":
        x0, y0 = max(self.x0, other.x0), max(self.y0, other.y0)
        x1, y1 = min(self.x1, other.x1), min(self.y1, other.y1)
        if x1 <= x0 or y1 <= y0:
            return None
        return Box(x0, y0, x1, y1)

    def to_db(self) -> kdb.Box:
        return kdb.Box(self.x0, self.y0, self.x1, self.y1)


def bounding(boxes) -> Box:
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no boxes to bound")
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def cut_positions(start: int, stop: int, size: int, space: int, margin: int) -> list[int]:
    """Lower edges of cuts of `size`, spaced by `space`, centred in [start + margin, stop - margin]."""
    span = stop - start - 2 * margin
    if span < size:
        return []
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    first = start + margin + (span - used) // 2
    first -= first % tech.GRID_NM
    return [first + index * (size + space) for index in range(count)]


@dataclass(frozen=True)
class PinShape:
    net: str
    metal: str
    box: Box  # nm


@dataclass(frozen=True)
class Pin:
    """A pin shape as a user sees it, its box (x0, y0, x1, y1) in um like every field."""

    net: str
    metal: str
    box_um: tuple[float, float, float, float]


@dataclass
class Drawing:
    """One cell of the layout, with the nets of its pins."""

    layout: kdb.Layout
    name: str

    def __post_init__(self):
        self.cell = self.layout.create_cell(self.name)
        self._pins: list[PinShape] = []

    @property
    def pins(self) -> list[Pin]:
        return [Pin(shape.net, shape.metal, tuple(value / 1000 for value in
                                                  (shape.box.x0, shape.box.y0, shape.box.x1, shape.box.y1)))
                for shape in self._pins]

    @classmethod
    def new(cls, name: str) -> "Drawing":
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        return cls(layout, name)

    def index(self, gds: tuple[int, int]) -> int:
        return self.layout.layer(*gds)

    def add(self, layer: tech.Layer, box: Box) -> Box:
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer.name} box {box} in {self.name}")
        self.cell.shapes(self.index(layer.gds)).insert(box.to_db())
        return box

    def pin(self, net: str, metal: str, box: Box, label: bool = True) -> None:
        """A pin shape on `metal`; one shape of each net carries the net's label."""
        self.add(tech.METAL[metal], box)
        self.cell.shapes(self.index(tech.PIN[metal])).insert(box.to_db())
        if label:
            text = kdb.Text(net, kdb.Trans(box.cx, box.cy))
            self.cell.shapes(self.index(tech.LABEL[metal])).insert(text)
        self._pins.append(PinShape(net, metal, box))

    def place(self, child: "Drawing", dx: int, dy: int) -> None:
        if child.layout is not self.layout:
            raise ValueError(f"{child.name} belongs to another layout than {self.name}")
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), kdb.Trans(dx, dy)))

    def normalize(self) -> None:
        """Move the cell so that its bounding box starts at the origin, as LEF expects."""
        box = self.bbox()
        if box.x0 == 0 and box.y0 == 0:
            return
        self.cell.transform(kdb.Trans(-box.x0, -box.y0))
        self._pins = [PinShape(pin.net, pin.metal, pin.box.moved(-box.x0, -box.y0)) for pin in self._pins]

    def bbox(self) -> Box:
        box = self.cell.bbox()
        if box.empty():
            raise ValueError(f"cell {self.name} is empty")
        return Box(box.left, box.bottom, box.right, box.top)

    def region(self, layer: tech.Layer) -> kdb.Region:
        """A flat copy of the layer's shapes."""
        # Region(iterator) stays tied to the layout and comes back empty once the
        # layout is freed, so the shapes are inserted as copies
        region = kdb.Region()
        region.insert(self.cell.begin_shapes_rec(self.index(layer.gds)))
        return region
