"""ResistorArray: matched res_high_po or res_xhigh_po units on a common-centroid grid."""

from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np

from remlay import tech, views
from remlay.geometry import Box, Drawing, cut_positions, nm
from remlay.primitives.base import (Primitive, Views, is_int, need_choice, need_counts, need_int, need_name,
                                    need_number)
from remlay.primitives.centroid import SPARE, common_centroid
from remlay.route import via

WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
# Both devices differ only in the implant over the strip. Magic reads poly under
# rpm as res_high_po (its xhrpoly) and under urpm as res_xhigh_po (uhrpoly).
IMPLANTS = {"res_high_po": tech.RPM, "res_xhigh_po": tech.URPM}
# Magic checks the 0.35 um width of the body along the strip too, on the body less
# 80 nm at each end, so the shortest unit is 0.51 um.
LENGTH = (0.51, 200.0)
UNITS = (1, 500)
TOTAL_UNITS = 2000
RESISTORS = 16
ROWS = 64
CONNECTIONS = ("series", "parallel")
MODEL = "sky130_fd_pr__{}_{}"

# Magic reads the poly beyond the res marker as the contact head and counts
# 80 nm of the marked body into it, so the poly head is 80 nm short of the rule.
HEAD_INTO_BODY = 80
HEAD = tech.rule("licon.1c + li.5") - HEAD_INTO_BODY

# Slots cut as Magic cuts them for its own res_high_po, so that the ends are the
# ones the kit's model describes. They run along a strip that is narrower than
# a slot is long and across a wider one.
SLOT = 190
SLOT_LENGTH = 2000
SLOT_BORDER = tech.rule("licon.8a")
SLOT_SPACE = 520
SLOT_END_SPACE = 350

MCON = tech.rule("ct.1_a")
MCON_SPACE = tech.rule("ct.2")
MET1_END = tech.rule("m1.5")
CONTACT = tech.rule("licon.3")
CONTACT_SPACE = tech.rule("licon.2")
TAP_END = tech.rule("licon.7")
LI_END = tech.rule("li.5") + 10
IMPLANT = tech.rule("psd.5a")

# implant and nitride cut around the poly, as Magic grows them on output
RPM_ENCLOSURE = 200
NPC_ENCLOSURE = 95

UNIT_SPACE = 500
STUB = 350
TRACK = 400
TRACK_SPACE = 300
LANE_MARGIN = 300
TAP = 500
STRIPE = 400
STRIPE_SPACE = 300
EDGE = 300


@dataclass(frozen=True)
class Unit:
    """One strip of the array: its resistor (None for a dummy) and the nets of its ends."""

    resistor: int | None
    row: int
    column: int
    bottom: str
    top: str
    name: str


def slots(head: Box) -> list[Box]:
    if head.width >= SLOT_LENGTH + 2 * SLOT_BORDER:
        xs = cut_positions(head.x0, head.x1, SLOT_LENGTH, SLOT_END_SPACE, SLOT_BORDER)
        ys = cut_positions(head.y0, head.y1, SLOT, SLOT_SPACE, SLOT_BORDER)
        return [Box(x, y, x + SLOT_LENGTH, y + SLOT) for x in xs for y in ys]
    xs = cut_positions(head.x0, head.x1, SLOT, SLOT_SPACE, SLOT_BORDER)
    ys = cut_positions(head.y0, head.y1, SLOT_LENGTH, 0, SLOT_BORDER)
    return [Box(x, y, x + SLOT, y + SLOT_LENGTH) for x in xs for y in ys]


def tap_strip(drawing: Drawing, x0: int, x1: int, y: int) -> Box:
    """A contacted p-tap strip from y up; returns its met2 rail."""
    tap = drawing.add(tech.TAP, Box(x0, y, x1, y + TAP))
    contact_y = tap.cy - CONTACT // 2
    xs = cut_positions(x0, x1, CONTACT, CONTACT_SPACE, TAP_END)
    for x in xs:
        drawing.add(tech.LICON, Box(x, contact_y, x + CONTACT, contact_y + CONTACT))
    li = drawing.add(tech.LI, Box(xs[0] - LI_END, contact_y, xs[-1] + CONTACT + LI_END, contact_y + CONTACT))
    for x in cut_positions(li.x0, li.x1, MCON, MCON_SPACE, MET1_END):
        drawing.add(tech.MCON, Box(x, contact_y, x + MCON, contact_y + MCON))
    rail = Box(x0, tap.cy - TRACK // 2, x1, tap.cy + TRACK // 2)
    via(drawing, "met1", "met2", rail)
    return rail


def pack(segments: list[tuple[int, int]]) -> list[int]:
    """Lane of each (x0, x1) segment, first fit from the left."""
    ends: list[int] = []
    lanes = [0] * len(segments)
    for index in sorted(range(len(segments)), key=lambda number: segments[number]):
        x0, x1 = segments[index]
        for lane, end in enumerate(ends):
            if end + TRACK_SPACE <= x0:
                break
        else:
            lane = len(ends)
            ends.append(0)
        ends[lane] = x1
        lanes[index] = lane
    return lanes


@dataclass(frozen=True)
class ResistorArray(Primitive):
    """Resistors of matched res_high_po or res_xhigh_po units, placed on one common-centroid grid.

    Every unit is a straight poly strip of one width and length, and every unit
    of an array is the same device. The units of
    each resistor are joined in series or in parallel, every row ends in dummy
    units and, with more than one row, a dummy row lies below and above the
    grid. Dummies have both ends and the substrate on body. A p-tap strip on
    body runs below and above the array.

    name: cell and subcircuit name, a SPICE name.
    width_um: strip width, one of 0.35, 0.69, 1.41, 2.85 and 5.73 um.
    length_um: length of each unit as Magic extracts it (the poly between the
        contact heads, under the res marker), 0.51 to 200.0 um on a 5 nm step.
    units: units of each resistor, 1 to 500 each, up to 16 resistors and 2000
        units in all; any sequence of whole numbers.
    connection: "series" chains the units of a resistor end to end, "parallel"
        joins all their first ends and all their second ends.
    ends: one (first, second) pair of nets per resistor; () names them a0, b0,
        a1, b1 and so on. Resistors may share an end net, a resistor's own two
        ends must differ, and body may be an end net (a resistor to ground).
    body: net of the substrate taps, of every unit's substrate terminal and of
        both ends of every dummy.
    dummies: dummy units at each end of every row, 1 to 4.
    columns: units per row, 0 (every unit in one row) up to the number of units,
        giving at most 64 rows.
    device: "res_high_po" (about 325 ohm/sq, tc1 +0.51e-3/K at tt) or
        "res_xhigh_po" (about 2000 ohm/sq, body tc1 -2.47e-3/K at tt, which
        ngspice does not apply, so it simulates flat over temperature).

    Example: ResistorArray("ratio", 1.41, 8.0, (4, 4), columns=4) is two
    resistors of four 1.41 x 8.0 um units in series, about 8.5 kohm each, on two
    rows of four between a dummy row below and one above. With
    device="res_xhigh_po" the same units give about 47 kohm each.
    """

    name: str
    width_um: float
    length_um: float
    units: tuple[int, ...]
    connection: str = "series"
    ends: tuple = ()
    body: str = "vss"
    dummies: int = 1
    columns: int = 0
    device: str = "res_high_po"

    NET_FIELDS = ("body",)
    SEQUENCE_FIELDS = {"units": "(4, 4)", "ends": "(('a0', 'b0'), ('a1', 'b1'))"}

    def __post_init__(self):
        owner = "ResistorArray"
        self.coerce()
        self.check_names()
        need_choice(owner, "device", self.device, tuple(IMPLANTS))
        need_choice(owner, "width_um", self.width_um, tuple(WIDTHS))
        need_number(owner, "length_um", self.length_um, *LENGTH, step=0.005)
        total = need_counts(owner, "units", self.units, RESISTORS, UNITS, TOTAL_UNITS, "resistor",
                            "use longer units")
        need_choice(owner, "connection", self.connection, CONNECTIONS)
        self._check_ends(owner)
        need_int(owner, "dummies", self.dummies, 1, 4)
        least = -(-total // ROWS)
        if least > 1:
            if not is_int(self.columns) or not (self.columns == 0 or least <= self.columns <= total):
                raise ValueError(f"ResistorArray.columns = {self.columns!r}: allowed range is 0, or {least} "
                                 f"to {total}, so that the {total} units take at most {ROWS} rows")
        else:
            need_int(owner, "columns", self.columns, 0, total)

    def _check_ends(self, owner):
        if not self.ends:
            object.__setattr__(self, "ends", tuple((f"a{index}", f"b{index}")
                                                   for index in range(len(self.units))))
        if len(self.ends) != len(self.units):
            raise ValueError(f"ResistorArray.ends = {self.ends!r}: must give {len(self.units)} "
                             "(first, second) pairs, one for each resistor of units")
        pairs = []
        for index, pair in enumerate(self.ends):
            if isinstance(pair, (str, bytes)) or not isinstance(pair, (Sequence, np.ndarray)) \
                    or len(pair) != 2:
                raise ValueError(f"ResistorArray.ends[{index}] = {pair!r}: must be a pair of net "
                                 "names such as ('a0', 'b0')")
            for side in (0, 1):
                need_name(owner, f"ends[{index}][{side}]", pair[side])
            if pair[0] == pair[1]:
                raise ValueError(f"ResistorArray.ends[{index}] = {tuple(pair)!r}: the two ends of "
                                 "a resistor must differ")
            pairs.append((str(pair[0]), str(pair[1])))
        object.__setattr__(self, "ends", tuple(pairs))
        if self.connection == "series":
            inner = {f"r{index}_{step}" for index, count in enumerate(self.units)
                     for step in range(1, count)}
            named = [(f"ends[{index}][{side}]", net) for index, pair in enumerate(self.ends)
                     for side, net in enumerate(pair)] + [("body", self.body)]
            for field, net in named:
                if net in inner:
                    raise ValueError(f"ResistorArray.{field} = {net!r}: the array names the inner "
                                     "nodes of its series chains r<resistor>_<unit>; choose another "
                                     "net name")

    @property
    def ports(self) -> list[str]:
        return list(dict.fromkeys([net for pair in self.ends for net in pair] + [self.body]))

    # placement

    def grid(self) -> list[list[int]]:
        """Resistor index per position, bottom row first, SPARE for a dummy, dummies included."""
        total = sum(self.units)
        inner = common_centroid(self.units, self.columns or total)
        width = len(inner[0]) + 2 * self.dummies
        rows = [[SPARE] * self.dummies + row + [SPARE] * self.dummies for row in inner]
        if len(inner) > 1:
            rows = [[SPARE] * width] + rows + [[SPARE] * width]
        return rows

    def placement(self) -> list[Unit]:
        """Every unit with its nets, resistor units in chain order, then the dummies."""
        grid = self.grid()
        placed, dummies = [], []
        for index, count in enumerate(self.units):
            first, second = self.ends[index]
            spots = [(row, column) for row, line in enumerate(grid)
                     for column, value in enumerate(line) if value == index]
            if self.connection == "parallel":
                placed += [Unit(index, row, column, first, second, f"XR{index}_{step}")
                           for step, (row, column) in enumerate(spots)]
                continue
            nodes = [first] + [f"r{index}_{step}" for step in range(1, count)] + [second]
            rank = 0
            for step, (row, column) in enumerate(spots):
                # the first unit of a resistor in each row is entered from below
                rank = rank + 1 if step and spots[step - 1][0] == row else 0
                low, high = nodes[step], nodes[step + 1]
                bottom, top = (low, high) if rank % 2 == 0 else (high, low)
                placed.append(Unit(index, row, column, bottom, top, f"XR{index}_{step}"))
        for row, line in enumerate(grid):
            for column, value in enumerate(line):
                if value == SPARE:
                    dummies.append(Unit(None, row, column, self.body, self.body, f"XD{len(dummies)}"))
        return placed + dummies

    # views

    def spice_lines(self) -> list[str]:
        # Magic names the upper end of a strip first
        model = MODEL.format(self.device, WIDTHS[self.width_um])
        length = views.format_um(nm(self.length_um))
        return [f"{unit.name} {unit.top} {unit.bottom} {self.body} {model} l={length}"
                for unit in self.placement()]

    def build(self, labels: bool = True) -> Views:
        drawing = Drawing.new(self.name)
        width, length = nm(self.width_um), nm(self.length_um)
        pitch = width + UNIT_SPACE
        poly_length = length + 2 * HEAD
        grid = self.grid()
        rows, columns = len(grid), len(grid[0])
        units = self.placement()

        # nets at each end of each row, as (row, side) with side 0 below and 1 above
        zones: dict[tuple[int, int], list[tuple[str, int]]] = {}
        for unit in units:
            zones.setdefault((unit.row, 0), []).append((unit.bottom, unit.column))
            zones.setdefault((unit.row, 1), []).append((unit.top, unit.column))
        reach = {}
        for zone, entries in zones.items():
            for net, _ in entries:
                reach.setdefault(net, set()).add(zone)
        striped = self.ports + [net for net in reach if net not in self.ports and len(reach[net]) > 1]

        # lanes: a full track for each striped net, packed segments for the rest
        def stub_x(column):
            return column * pitch + width // 2 - STUB // 2

        lanes_of, segments_of = {}, {}
        for zone, entries in zones.items():
            nets = list(dict.fromkeys(net for net, _ in entries))
            local = [net for net in nets if net not in striped]
            spans = []
            for net in local:
                xs = [stub_x(column) for other, column in entries if other == net]
                spans.append((min(xs), max(xs) + STUB))
            packed = pack(spans)
            segment_lanes = max(packed) + 1 if packed else 0
            segments_of[zone] = [(net, lane, span) for net, lane, span in zip(local, packed, spans)]
            lanes_of[zone] = {net: segment_lanes + number
                              for number, net in enumerate(net for net in striped if net in nets)}
        lanes = max(len(lanes_of[zone]) + len({lane for _, lane, _ in segments_of[zone]})
                    for zone in zones)
        zone_height = 2 * LANE_MARGIN + lanes * TRACK + (lanes - 1) * TRACK_SPACE
        row_pitch = poly_length + 2 * zone_height

        row_width = columns * pitch - UNIT_SPACE
        need = len(striped) * (STRIPE + STRIPE_SPACE) - STRIPE_SPACE
        edge = max(EDGE, (need - row_width + 1) // 2)
        edge += -edge % tech.GRID_NM
        x0, x1 = -edge, row_width + edge

        def lane_box(zone, lane, span=(x0, x1)):
            row, side = zone
            if side == 0:
                top = row * row_pitch - LANE_MARGIN - lane * (TRACK + TRACK_SPACE)
                return Box(span[0], top - TRACK, span[1], top)
            bottom = row * row_pitch + poly_length + LANE_MARGIN + lane * (TRACK + TRACK_SPACE)
            return Box(span[0], bottom, span[1], bottom + TRACK)

        # strips, heads and stubs
        for unit in units:
            left, bottom = unit.column * pitch, unit.row * row_pitch
            drawing.add(tech.POLY, Box(left, bottom, left + width, bottom + poly_length))
            drawing.add(tech.POLY_RESISTOR, Box(left, bottom + HEAD, left + width, bottom + HEAD + length))
            heads = (Box(left, bottom, left + width, bottom + HEAD + HEAD_INTO_BODY),
                     Box(left, bottom + poly_length - HEAD - HEAD_INTO_BODY, left + width, bottom + poly_length))
            for side, (head, net) in enumerate(zip(heads, (unit.bottom, unit.top))):
                for slot in slots(head):
                    drawing.add(tech.LICON, slot)
                drawing.add(tech.LI, head)
                drawing.add(tech.MET1, head)
                for mx in cut_positions(head.x0, head.x1, MCON, MCON_SPACE, MET1_END):
                    for my in cut_positions(head.y0, head.y1, MCON, MCON_SPACE, MET1_END):
                        drawing.add(tech.MCON, Box(mx, my, mx + MCON, my + MCON))
                zone = (unit.row, side)
                if net in lanes_of[zone]:
                    lane = lane_box(zone, lanes_of[zone][net])
                else:
                    lane = next(lane_box(zone, number) for name, number, _ in segments_of[zone] if name == net)
                sx = stub_x(unit.column)
                stub = (Box(sx, lane.y0, sx + STUB, head.cy) if side == 0
                        else Box(sx, head.cy, sx + STUB, lane.y1))
                drawing.add(tech.MET1, stub)
                via(drawing, "met1", "met2", Box(sx, lane.y0, sx + STUB, lane.y1))

        # tracks
        tracks: list[tuple[str, Box]] = []
        for zone in zones:
            for net, lane in lanes_of[zone].items():
                tracks.append((net, drawing.add(tech.MET2, lane_box(zone, lane))))
            for net, lane, span in segments_of[zone]:
                drawing.add(tech.MET2, lane_box(zone, lane, span))

        # taps beyond the outermost lanes, at least a zone from the poly
        low = -zone_height
        high = (rows - 1) * row_pitch + poly_length + zone_height
        tracks.append((self.body, tap_strip(drawing, x0, x1, low - TAP)))
        tracks.append((self.body, tap_strip(drawing, x0, x1, high)))
        whole = Box(x0, low - TAP, x1, high + TAP)

        # implants and nitride cut over every strip
        poly = Box(0, 0, row_width, (rows - 1) * row_pitch + poly_length)
        drawing.add(tech.PSDM, whole.grow(IMPLANT))
        drawing.add(IMPLANTS[self.device], poly.grow(RPM_ENCLOSURE))
        drawing.add(tech.NPC, poly.grow(NPC_ENCLOSURE))

        # met3 stripes, the pins
        xs = cut_positions(x0, x1, STRIPE, STRIPE_SPACE, 0)
        for number, x in enumerate(xs):
            net = striped[number % len(striped)]
            x -= x % tech.GRID_NM
            stripe = Box(x, whole.y0, x + STRIPE, whole.y1)
            if net in self.ports:
                drawing.pin(net, "met3", stripe, label=labels and number < len(striped))
            else:
                drawing.add(tech.MET3, stripe)
            for track_net, track in tracks:
                crossing = stripe.overlap(track)
                if track_net == net and crossing is not None:
                    via(drawing, "met2", "met3", crossing)
        drawing.normalize()
        return Views(drawing, self.ports, views.subckt(self.name, self.ports, self.spice_lines()))
