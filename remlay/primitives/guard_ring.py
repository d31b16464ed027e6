"""Closed tap rings, contacted up to met3."""

from dataclasses import dataclass

from remlay import tech, views
from remlay.geometry import Box, Drawing, cut_positions, nm, snap
from remlay.primitives.base import Primitive, Views, need_bool, need_choice, need_number
from remlay.route import CUTS as VIAS

CONTACT = tech.rule("licon.3")
CONTACT_SPACE = tech.rule("licon.2")
TAP_END = tech.rule("licon.7")
MCON = tech.rule("ct.1_a")
MCON_SPACE = tech.rule("ct.2")
MET1_END = tech.rule("m1.5")
IMPLANT = tech.rule("psd.5a")
WELL_TAP = tech.rule("diff/tap.10")
WELL_SPACE = tech.rule("nwell.2a")
OTHER = {"p": "n", "n": "p"}
RAIL = {"p": "vss", "n": "vdd"}  # default net of a ring of each kind
WIDE_MET3_SPACE = max(tech.rule("m3.3cd"), tech.rule("met3.3d"))


def via_margin(name: str) -> int:
    """Metal around a via on every side, the larger of both metals' enclosures."""
    cut = VIAS[name]
    return max(cut.lower_min, cut.lower_end, cut.upper_min, cut.upper_end)


# The one-direction enclosures apply on every side, since a cut in a corner of
# the ring has the ring's outer edge on two sides.
CUTS = {
    "licon1": (tech.LICON, CONTACT, CONTACT_SPACE, TAP_END),
    "mcon": (tech.MCON, MCON, MCON_SPACE, MET1_END),
    "via": (tech.VIA1, VIAS["via"].size, VIAS["via"].space, via_margin("via")),
    "via2": (tech.VIA2, VIAS["via2"].size, VIAS["via2"].space, via_margin("via2")),
}


def frame(outer: Box, inner: Box) -> list[Box]:
    """Four boxes that cover outer less inner."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def ring_cuts(outer: Box, hole: Box, size: int, space: int, margin: int) -> list[Box]:
    """Cuts of one layer over the ring between outer and hole, all on one grid.

    The columns of the left and right sides run through the top and bottom sides,
    and the rows of the top and bottom sides through the left and right sides, so
    no two cuts are closer than `space`, at the corners too.
    """
    def axis(outer_low: int, hole_low: int, hole_high: int, outer_high: int) -> tuple[list[int], list[int]]:
        low = cut_positions(outer_low, hole_low, size, space, margin)
        high = cut_positions(hole_high, outer_high, size, space, margin)
        if not low or not high:
            raise ValueError(f"no cut of {size} nm fits across a ring {hole_low - outer_low} nm wide "
                             f"with {margin} nm of metal around it; widen the ring")
        between = cut_positions(low[-1] + size + space, high[0] - space, size, space, 0)
        return low + high, between

    side_x, between_x = axis(outer.x0, hole.x0, hole.x1, outer.x1)
    side_y, between_y = axis(outer.y0, hole.y0, hole.y1, outer.y1)
    places = [(x, y) for x in side_x for y in sorted(side_y + between_y)]
    places += [(x, y) for x in between_x for y in side_y]
    return [Box(x, y, x + size, y + size) for x, y in places]


def ring(drawing: Drawing, hole: Box, width: int, kind: str, net: str, labels: bool) -> Box:
    """One contacted tap ring around `hole`; returns its outer edge."""
    outer = hole.grow(width)
    sides = frame(outer, hole)
    for side in sides:
        drawing.add(tech.TAP, side)
    implant = tech.PSDM if kind == "p" else tech.NSDM
    for side in frame(outer.grow(IMPLANT), hole.grow(-IMPLANT)):
        drawing.add(implant, side)
    if kind == "n":
        for side in frame(outer.grow(WELL_TAP), hole.grow(-WELL_TAP)):
            drawing.add(tech.NWELL, side)

    for side in sides:
        for metal in ("li1", "met1", "met2", "met3"):
            drawing.add(tech.METAL[metal], side)

    # cuts on one grid for the whole ring
    # Every cut layer fills the ring across its whole width, so the tap next to
    # the hole is never more than a contact pitch from a contact.
    for cut, size, space, margin in CUTS.values():
        for box in ring_cuts(outer, hole, size, space, margin):
            drawing.add(cut, box)
    for number, side in enumerate(sides):
        drawing.pin(net, "met3", side, label=labels and number == 0)
    return outer


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A p-tap ring in the substrate or an n-tap ring in an n well around an empty hole.

    The n ring's well is itself a ring, so an nfet can sit inside it. double adds
    a ring of the other kind outside the first (an n-well ring around a p ring, a
    p ring around an n ring). Every side is contacted up to met3, and the met3
    sides are the pins. A block places a ring with Block.guard, which sizes the
    hole from the primitives inside.

    name: cell name, a SPICE name.
    kind: "p" (tap in psdm, for the substrate) or "n" (tap in nsdm, in an n well).
    inner_width_um, inner_height_um: size of the hole, 1.0 to 2000.0 um on a 5 nm step.
    ring_width_um: width of each ring, 0.5 to 10.0 um on a 5 nm step.
    double: False or True.
    net: net of the first ring, by default vss for a p ring and vdd for an n ring.
    outer_net: net of the second ring, by default the rail of its kind; it must
        differ from net.
    """

    name: str
    kind: str
    inner_width_um: float
    inner_height_um: float
    ring_width_um: float = 0.5
    double: bool = False
    net: str | None = None
    outer_net: str | None = None

    NET_FIELDS = ("net", "outer_net")

    def __post_init__(self):
        owner = "GuardRing"
        self.coerce()
        need_choice(owner, "kind", self.kind, ("p", "n"))
        other = OTHER[self.kind]
        if self.net is None:
            object.__setattr__(self, "net", RAIL[self.kind])
        if self.outer_net is None:
            object.__setattr__(self, "outer_net", RAIL[other])
        self.check_names()
        need_number(owner, "inner_width_um", self.inner_width_um, 1.0, 2000.0, step=0.005)
        need_number(owner, "inner_height_um", self.inner_height_um, 1.0, 2000.0, step=0.005)
        need_number(owner, "ring_width_um", self.ring_width_um, 0.5, 10.0, step=0.005)
        need_bool(owner, "double", self.double)
        if self.double and self.net == self.outer_net:
            raise ValueError(f"GuardRing.outer_net = {self.outer_net!r}: must differ from net")

    @property
    def ports(self) -> list[str]:
        return [self.net, self.outer_net] if self.double else [self.net]

    @property
    def hole(self) -> Box:
        return Box(0, 0, nm(self.inner_width_um), nm(self.inner_height_um))

    def outer_gap(self) -> int:
        """Space between the first ring and the second."""
        if self.kind == "p":
            # the n well of the second ring keeps nwell.2a from any well inside the hole
            gap = max(WELL_SPACE - nm(self.ring_width_um), 0) + WELL_TAP + 200
        else:
            gap = WELL_TAP + 2 * IMPLANT + tech.rule("nsdm.1")
        # both rings are met3 up to their full width
        return snap(max(gap, WIDE_MET3_SPACE))

    def build(self, labels: bool = True) -> Views:
        drawing = Drawing.new(self.name)
        width = nm(self.ring_width_um)
        outer = ring(drawing, self.hole, width, self.kind, self.net, labels)
        if self.double:
            other = OTHER[self.kind]
            ring(drawing, outer.grow(self.outer_gap()), width, other, self.outer_net, labels)
        drawing.normalize()
        return Views(drawing, self.ports, views.subckt(self.name, self.ports, []))
