"""Small GDS cases for the guard-ring check, written into a test's own folder."""

import klayout.db as db

from remlay import tech, views
from remlay.primitives.guard_ring import GuardRing

CELL = "guard_case"
HOLE = (0.0, 0.0, 4.0, 3.0)
MARK = (1.0, 1.0, 3.0, 2.0)
WIDTH = 0.5
CONTACT = 0.17
STACK = (tech.LICON, tech.MCON)
IMPLANT = {"p": tech.PSDM, "n": tech.NSDM}


class Sketch:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)

    def draw(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer.gds)).insert(shape)

    def write(self, path):
        self.layout.write(str(path))
        return path


def shifted(box, dx):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0, x1 + dx, y1)


def ring(sketch, kind, hole=HOLE, gap=0.0, well=None):
    """Tap ring of abutting bars around `hole`, with its implant, li1 and met1.

    A non-zero `gap` cuts the bottom bar in the middle. An n well covers the ring and its
    hole when `well` is set, which it is by default for an n ring only.
    """
    x0, y0, x1, y1 = hole
    middle = (x0 + x1) / 2
    bars = [
        db.DBox(x0 - WIDTH, y0 - WIDTH, middle, y0),
        db.DBox(middle + gap, y0 - WIDTH, x1 + WIDTH, y0),
        db.DBox(x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
        db.DBox(x0 - WIDTH, y0, x0, y1),
        db.DBox(x1, y0, x1 + WIDTH, y1),
    ]
    for bar in bars:
        for layer in (tech.TAP, tech.LI, tech.MET1):
            sketch.draw(layer, bar)

    dbu = sketch.layout.dbu
    tap = db.Region([bar.to_itype(dbu) for bar in bars])
    sketch.draw(IMPLANT[kind], tap.sized(round(0.125 / dbu)))
    if well is None:
        well = kind == "n"
    if well:
        sketch.draw(tech.NWELL, db.DBox(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH).enlarged(0.18))


def contacts(sketch, layers=STACK, pitch=0.5, hole=HOLE, bare=None):
    """Contact squares on `layers` along the ring's centre line, `pitch` apart from each corner.

    The side named by `bare` (bottom, top, left or right) gets none between its corners.
    """
    x0, y0, x1, y1 = hole
    half = WIDTH / 2
    left, bottom, right, top = x0 - half, y0 - half, x1 + half, y1 + half
    lines = {
        "bottom": ((left, bottom), (right, bottom)),
        "top": ((left, top), (right, top)),
        "left": ((left, bottom), (left, top)),
        "right": ((right, bottom), (right, top)),
    }

    centres = set()
    for side, ((xa, ya), (xb, yb)) in lines.items():
        if side == bare:
            continue
        length = abs(xb - xa) + abs(yb - ya)
        for step in range(int(length / pitch + 1e-9) + 1):
            share = step * pitch / length
            centres.add((round(xa + (xb - xa) * share, 3), round(ya + (yb - ya) * share, 3)))

    for x, y in centres:
        for layer in layers:
            sketch.draw(layer, db.DBox(x, y, x, y).enlarged(CONTACT / 2))


def mark(sketch, kind, box=MARK):
    sketch.draw(tech.GUARD_MARKS[kind], db.DBox(*box))


# cases

def ringed(path, kind="p", ring_kind=None, gap=0.0, well=None, pitch=0.5, bare=None, layers=STACK):
    """One marked group inside one ring, clean by default."""
    sketch = Sketch()
    ring(sketch, ring_kind or kind, gap=gap, well=well)
    if layers:
        contacts(sketch, layers, pitch, bare=bare)
    mark(sketch, kind)
    return sketch.write(path)


def primitive_like(path):
    """Ring as GuardRing draws it, licons at 0.34 um pitch and mcons at their own 0.36 um pitch."""
    sketch = Sketch()
    ring(sketch, "p")
    contacts(sketch, (tech.LICON,), pitch=0.34)
    contacts(sketch, (tech.MCON,), pitch=0.36)
    mark(sketch, "p")
    return sketch.write(path)


def from_primitive(path, kind, double=False):
    """A ring drawn by GuardRing itself, with a mark in its innermost hole."""
    drawing = GuardRing(CELL, kind, 3.0, 2.0, double=double).build().drawing
    rings = drawing.region(tech.TAP).merged()
    holes = [
        db.Polygon(list(ring.each_point_hole(index))).bbox()
        for ring in rings.each()
        for index in range(ring.holes())
    ]
    hole = min(holes, key=lambda box: box.area())
    drawing.cell.shapes(drawing.index(tech.GUARD_MARKS[kind].gds)).insert(hole.enlarged(-100, -100))
    return views.write_gds(drawing, path)


def unringed(path):
    sketch = Sketch()
    mark(sketch, "p")
    return sketch.write(path)


def empty(path):
    return Sketch().write(path)


def two_groups(path, ringed_index):
    """Two marked groups side by side, only one of them ringed."""
    sketch = Sketch()
    for index in range(2):
        hole = shifted(HOLE, 6.0 * index)
        if index == ringed_index:
            ring(sketch, "p", hole)
            contacts(sketch, hole=hole)
        mark(sketch, "p", shifted(MARK, 6.0 * index))
    return sketch.write(path)


def touching_marks(path):
    """Two abutting marks inside one ring, which make one group."""
    sketch = Sketch()
    ring(sketch, "p")
    contacts(sketch)
    mark(sketch, "p", (1.0, 1.0, 2.0, 2.0))
    mark(sketch, "p", (2.0, 1.0, 3.0, 2.0))
    return sketch.write(path)


def repeated(path):
    """A ringed unit placed twice under the top cell, so the check must flatten."""
    sketch = Sketch("guard_unit")
    ring(sketch, "p")
    contacts(sketch)
    mark(sketch, "p")
    top = sketch.layout.create_cell(CELL)
    for x in (0.0, 6.0):
        top.insert(db.DCellInstArray(sketch.cell.cell_index(), db.DTrans(x, 0.0)))
    return sketch.write(path)


def garbled(path, how):
    if how == "text":
        path.write_text("guard ring\n")
    elif how == "truncated":
        ringed(path)
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    else:
        raise ValueError(f"no garbled case {how!r}")
    return path
