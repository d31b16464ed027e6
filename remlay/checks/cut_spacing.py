"""Cut spacing: pairs of cuts on one layer of a GDS cell that lie closer than the layer's spacing rule.

We flatten the cell, take every cut as a box, and measure the distance between the boxes of each
pair, corner to corner where they are offset in both directions. Touching or overlapping cuts
count as distance 0. Cuts are binned into squares a little larger than rule plus cut, so only
neighbouring bins are compared.
"""

import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from remlay import tech

GDS_HEADER = b"\x00\x06\x00\x02"

# cut layer and the rule of its spacing
RULES = {
    "licon1": (tech.LICON, "licon.2"),
    "mcon": (tech.MCON, "ct.2"),
    "via": (tech.VIA1, "via.2"),
    "via2": (tech.VIA2, "via2.2"),
    "via3": (tech.VIA3, "via3.2"),
}


@dataclass(frozen=True)
class Spacing:
    layer: str
    rule_nm: int
    cuts: int
    close_pairs: int
    least_nm: float | None  # None when no two cuts are within a bin of each other

    def line(self) -> str:
        least = "-" if self.least_nm is None else f"{self.least_nm / 1000:.3f}"
        return (f"{self.layer}: {self.cuts} cuts, {self.close_pairs} pairs under {self.rule_nm / 1000:.3f} um,"
                f" least {least} um")


def measure(path, cell: str, layers=tuple(RULES)) -> dict[str, Spacing]:
    """Spacing of each named cut layer in `cell` of the GDS at `path`."""
    layout, top = _load(Path(path), cell)
    result = {}
    for name in layers:
        if name not in RULES:
            raise ValueError(f"no cut layer {name!r}; choose from {', '.join(RULES)}")
        layer, rule = RULES[name]
        boxes = _boxes(layout, top, layer, path)
        result[name] = _spacing(name, tech.rule(rule), boxes)
    return result


def _load(path: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise ValueError(f"no file {path}; write the cell's GDS first")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise ValueError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell!r} in {path}; name a cell that the file holds")
    return layout, top


def _boxes(layout: db.Layout, top: db.Cell, layer: tech.Layer, path) -> list[tuple[int, int, int, int]]:
    index = layout.find_layer(*layer.gds)
    if index is None:
        return []
    boxes = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        polygon = shape.polygon.transformed(shapes.trans())
        if not polygon.is_box():
            raise ValueError(f"{layer.name} shape {polygon} in {path} is not a box")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
        shapes.next()
    return boxes


def _spacing(name: str, rule: int, boxes: list[tuple[int, int, int, int]]) -> Spacing:
    if not boxes:
        return Spacing(name, rule, 0, 0, None)
    size = max(max(x1 - x0, y1 - y0) for x0, y0, x1, y1 in boxes)
    step = rule + size + 1
    bins = defaultdict(list)
    for number, (x0, y0, _, _) in enumerate(boxes):
        bins[(x0 // step, y0 // step)].append(number)

    close = 0
    least = None
    for (column, row), members in bins.items():
        for other_column in (column - 1, column, column + 1):
            for other_row in (row - 1, row, row + 1):
                for first in members:
                    for second in bins.get((other_column, other_row), ()):
                        if second <= first:
                            continue
                        distance = _distance(boxes[first], boxes[second])
                        if least is None or distance < least:
                            least = distance
                        if distance < rule:
                            close += 1
    return Spacing(name, rule, len(boxes), close, least)


def _distance(first, second) -> float:
    ax0, ay0, ax1, ay1 = first
    bx0, by0, bx1, by1 = second
    dx = max(bx0 - ax1, ax0 - bx1, 0)
    dy = max(by0 - ay1, ay0 - by1, 0)
    return math.hypot(dx, dy)
