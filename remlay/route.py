"""Via arrays and via stacks between the routing layers."""

from dataclasses import dataclass

from remlay import tech
from remlay.geometry import Box, Drawing, cut_positions


@dataclass(frozen=True)
class Cut:
    layer: tech.Layer
    size: int
    space: int
    lower: str
    upper: str
    lower_min: int  # enclosure on every side
    lower_end: int  # enclosure on one pair of opposite sides
    upper_min: int
    upper_end: int


CUTS = {
    "mcon": Cut(tech.MCON, tech.rule("ct.1_a"), tech.rule("ct.2"), "li1", "met1",
                0, 0, tech.rule("791_m1.4"), tech.rule("m1.5")),
    "via": Cut(tech.VIA1, tech.rule("via.1a_a"), tech.rule("via.2"), "met1", "met2",
               tech.rule("via.4a"), tech.rule("via.5a"), tech.rule("m2.4"), tech.rule("m2.5")),
    "via2": Cut(tech.VIA2, tech.rule("via2.1a_a"), tech.rule("via2.2"), "met2", "met3",
                tech.rule("via2.4"), tech.rule("via2.5"), tech.rule("m3.4"), tech.rule("via2.5")),
    "via3": Cut(tech.VIA3, tech.rule("via3.1_a"), tech.rule("via3.2"), "met3", "met4",
                tech.rule("via3.4"), tech.rule("via3.5"), tech.rule("m4.3"), tech.rule("via3.5")),
}

ORDER = ["li1", "met1", "met2", "met3", "met4"]
BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via",
           ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def cut_array(drawing: Drawing, cut: Cut, area: Box) -> int:
    """Fill `area` (covered by both metals) with cuts; returns how many were placed."""
    need_min = max(cut.lower_min, cut.upper_min)
    need_end = max(cut.lower_end, cut.upper_end)
    # the long side of the area takes the one-direction enclosure
    if area.width >= area.height:
        margin_x, margin_y = need_end, need_min
    else:
        margin_x, margin_y = need_min, need_end
    xs = cut_positions(area.x0, area.x1, cut.size, cut.space, margin_x)
    ys = cut_positions(area.y0, area.y1, cut.size, cut.space, margin_y)
    for x in xs:
        for y in ys:
            drawing.add(cut.layer, Box(x, y, x + cut.size, y + cut.size))
    return len(xs) * len(ys)


def via(drawing: Drawing, lower: str, upper: str, area: Box) -> int:
    """Metal pads on both layers over `area` and every cut between them."""
    if ORDER.index(upper) <= ORDER.index(lower):
        raise ValueError(f"via from {lower} up to {upper}")
    placed = None
    for bottom, top in zip(ORDER[ORDER.index(lower):ORDER.index(upper)],
                           ORDER[ORDER.index(lower) + 1:ORDER.index(upper) + 1]):
        drawing.add(tech.METAL[bottom], area)
        drawing.add(tech.METAL[top], area)
        count = cut_array(drawing, CUTS[BETWEEN[(bottom, top)]], area)
        if count == 0:
            raise ValueError(f"no {BETWEEN[(bottom, top)]} fits in {area} of {drawing.name}")
        placed = count if placed is None else min(placed, count)
    return placed
