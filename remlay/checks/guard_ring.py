"""Guard-ring check: every guard mark in a GDS cell must lie inside a closed, contacted tap ring.

We flatten the cell and merge touching guard marks of one kind into a group. A p group needs
a ring of tap under psdm outside the n well, and an n group needs tap under nsdm inside the n
well. The ring is closed when the group lies inside a hole of one merged tap polygon, so a
break of a single grid step opens it.

The ring is contacted when every side of that hole has contacts along it. Along each side,
licons that lie on the ring under li1 must have their centres no more than 1.0 um apart and
no more than 1.0 um from either end of the side. The same holds for mcons under met1 that sit
on li1 carrying those licons. A contact belongs to a side when its centre projects onto the
side and lies at most 2.0 um from it, on the ring's side.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from remlay import tech

MAX_GAP_UM = 1.0
REACH_UM = 2.0
GDS_HEADER = b"\x00\x06\x00\x02"

RING_NAMES = {
    "p": "p-tap ring (tap with psdm, outside n well)",
    "n": "n-tap ring (tap with nsdm, inside n well)",
}


class InputError(Exception):
    pass


@dataclass
class GroupResult:
    kind: str
    x_um: float
    y_um: float
    passed: bool
    reason: str

    def line(self) -> str:
        verdict = "PASS" if self.passed else "FAIL"
        return f"{verdict} {self.kind} group at ({self.x_um:.3f}, {self.y_um:.3f}) um: {self.reason}"


@dataclass
class Result:
    passed: bool
    reason: str = ""
    groups: list[GroupResult] = field(default_factory=list)

    def lines(self) -> list[str]:
        verdict = "guard_ring: PASS" if self.passed else f"guard_ring: FAIL ({self.reason})"
        return [group.line() for group in self.groups] + [verdict]


def check(path, cell: str, expect: int) -> Result:
    if expect < 1:
        return Result(False, f"expect must be at least 1, not {expect}")
    try:
        layout, top = _load(Path(path), cell)
    except InputError as error:
        return Result(False, str(error))

    groups = _check_cell(layout, top)

    problems = []
    if len(groups) < expect:
        problems.append(f"expected {expect} marked groups, found {len(groups)}")
    failed = sum(not group.passed for group in groups)
    if failed:
        problems.append(f"{failed} of {len(groups)} groups without a closed, contacted ring")
    return Result(not problems, "; ".join(problems), groups)


# reading the file

def _load(path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise InputError(f"no file {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise InputError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    top = layout.cell(cell_name)
    if top is None:
        raise InputError(f"no cell {cell_name!r} in {path}")
    return layout, top


def _region(layout: db.Layout, top: db.Cell, layer: tech.Layer) -> db.Region:
    index = layout.find_layer(*layer.gds)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# rings and groups

def _check_cell(layout: db.Layout, top: db.Cell) -> list[GroupResult]:
    drawn = {
        layer.name: _region(layout, top, layer)
        for layer in (tech.TAP, tech.NWELL, tech.NSDM, tech.PSDM, tech.LICON, tech.LI, tech.MCON, tech.MET1)
    }
    tap = drawn["tap"]
    # Kissing corners must not close a ring, so we merge with minimum coherence.
    rings = {
        "p": ((tap & drawn["psdm"]) - drawn["nwell"]).merged(True, 0),
        "n": (tap & drawn["nsdm"] & drawn["nwell"]).merged(True, 0),
    }

    results = []
    for kind, mark in tech.GUARD_MARKS.items():
        groups = sorted(
            _region(layout, top, mark).merged().each(),
            key=lambda group: (group.bbox().left, group.bbox().bottom),
        )
        ring_polygons = list(rings[kind].each())
        for group in groups:
            results.append(_check_group(kind, group, ring_polygons, drawn, layout.dbu))
    return results


def _check_group(kind: str, group: db.Polygon, rings: list[db.Polygon], drawn: dict, dbu: float) -> GroupResult:
    centre = group.bbox().center()
    x_um, y_um = centre.x * dbu, centre.y * dbu

    enclosing = []
    for ring in rings:
        if not group.bbox().inside(ring.bbox()):
            continue
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            if (db.Region(group) - db.Region(hole)).is_empty():
                enclosing.append((hole.area(), ring, hole))
    if not enclosing:
        return GroupResult(kind, x_um, y_um, False, f"not inside a closed {RING_NAMES[kind]}")

    # innermost ring first, and its fault is the one we report
    enclosing.sort(key=lambda item: item[0])
    faults = [_contact_fault(ring, hole, drawn, dbu) for _, ring, hole in enclosing]
    if None in faults:
        return GroupResult(kind, x_um, y_um, True, f"closed, contacted {kind}-tap ring")
    return GroupResult(kind, x_um, y_um, False, faults[0])


def _contact_fault(ring: db.Polygon, hole: db.Polygon, drawn: dict, dbu: float) -> str | None:
    licons = drawn["licon1"].inside(db.Region(ring)).inside(drawn["li1"])
    strap = drawn["li1"].interacting(licons)
    mcons = drawn["mcon"].inside(strap).inside(drawn["met1"])

    limit = MAX_GAP_UM / dbu
    reach = REACH_UM / dbu
    for name, contacts in (("licon", licons), ("mcon", mcons)):
        centres = [polygon.bbox().center() for polygon in contacts.each()]
        for origin, along, length, outward in _sides(hole):
            stretch, start = _longest_stretch(origin, along, length, outward, centres, reach)
            # Half a database unit of slack absorbs rounding on slanted sides.
            if stretch > limit + 0.5:
                ends = [
                    f"({(origin[0] + along[0] * position) * dbu:.3f}, {(origin[1] + along[1] * position) * dbu:.3f})"
                    for position in (start, start + stretch)
                ]
                return (
                    f"{stretch * dbu:.3f} um of ring without {name} between {ends[0]} and {ends[1]} um"
                    f" (at most {MAX_GAP_UM:.3f} um)"
                )
    return None


def _sides(hole: db.Polygon):
    """Each side of a hole as origin, unit direction, length and unit normal into the ring."""
    points = [(point.x, point.y) for point in hole.each_point_hull()]
    pairs = list(zip(points, points[1:] + points[:1]))
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in pairs)
    # counter-clockwise hole: the hole is on the left of each side, the ring on the right
    turn = 1 if twice_area > 0 else -1
    for (x0, y0), (x1, y1) in pairs:
        length = math.hypot(x1 - x0, y1 - y0)
        along = ((x1 - x0) / length, (y1 - y0) / length)
        outward = (along[1] * turn, -along[0] * turn)
        yield (x0, y0), along, length, outward


def _longest_stretch(origin, along, length, outward, centres, reach) -> tuple[float, float]:
    positions = [0.0, length]
    for centre in centres:
        dx, dy = centre.x - origin[0], centre.y - origin[1]
        position = dx * along[0] + dy * along[1]
        depth = dx * outward[0] + dy * outward[1]
        if 0 <= position <= length and 0 <= depth <= reach:
            positions.append(position)
    positions.sort()
    return max((end - start, start) for start, end in zip(positions, positions[1:]))


# command line

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m remlay.checks.guard_ring",
        description="Check that every guard mark lies inside a closed, contacted tap ring.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", required=True, help="cell to flatten and check")
    parser.add_argument("--expect", required=True, type=int, help="least number of marked groups")
    args = parser.parse_args(argv)

    # A crash must still end in a FAIL line, never in a silent non-answer.
    try:
        result = check(args.gds, args.cell, args.expect)
    except Exception as error:
        result = Result(False, f"check could not run: {type(error).__name__}: {error}")

    for line in result.lines():
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
