"""CapacitorArray: MiM capacitor units in a common-centroid grid inside a ring of dummies."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from remlay import tech, views
from remlay.geometry import Box, Drawing, cut_positions, nm
from remlay.primitives.base import Primitive, Views, as_tuple, need_counts, need_int, need_name, need_number
from remlay.primitives.centroid import SPARE, common_centroid
from remlay.route import via

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = -1
UNIT_SIZE = (2.0, 50.0)
UNITS = (1, 256)
TOTAL_UNITS = 400
CAPACITORS = 16
COLUMNS = 64
SPARE_STRAPS = (0, 16)

# plates and their clearances
MARGIN = tech.rule("capm.3")
VIA_INSET = tech.rule("capm.4")
PLATE_SPACE = tech.rule("capm.2b")
MET3_CLEAR = max(tech.rule("capm.2b_a"), tech.rule("capm.11") - MARGIN)
VIA3 = tech.rule("via3.1_a")
TOP_VIA_PITCH = 2000

# channel tracks and the tabs that reach them
TRACK = 500
TRACK_SPACE = max(tech.rule("m3.3cd"), tech.rule("m4.5ab"))
PITCH = TRACK + TRACK_SPACE
SLOT = 3 * PITCH  # bottom track, top track and shield of one row
TAB = 800
TAB_GAP = 200

# below the array: via3 drops, met2 buses under dummy met3, then the port band
DROP = 800
BUS = 800
STRIPE = 600
STRIPE_PITCH = STRIPE + TRACK + 2 * TRACK_SPACE

# Block's straps, repeated here because remlay.block imports the primitives
STRAP = 1200
STRAP_SPACE = 800
STRAP_MARGIN = 1000


def band_height(ports: int) -> int:
    """Height of a band that holds one strap per port."""
    return ports * (STRAP + STRAP_SPACE) - STRAP_SPACE + 2 * STRAP_MARGIN


def looks_right(row: int, column: int, count: int) -> bool:
    """Whether a unit's tabs go to the channel on its right rather than on its left.

    Columns pair up around a shared channel, mirrored through the middle of
    the grid so that the column spacing is symmetric. With an odd column count,
    the middle column sends alternate rows left and right.
    """
    middle = (count - 1) / 2
    if column == middle:
        return row % 2 == 1
    if column > middle:
        return not looks_right(row, count - 1 - column, count)
    if count % 2 and (count // 2) % 2 and column == count // 2 - 1:
        return True
    return column % 2 == 0


def half_width(rows: int) -> int:
    """Width of the slots of one side of a channel."""
    return rows * SLOT - TRACK_SPACE


@dataclass(frozen=True)
class CapacitorArray(Primitive):
    """Capacitors of sky130_fd_pr__cap_mim_m3_1 units in a common-centroid grid, with a ring of dummies.

    Every unit is a met3 bottom plate under a capm top plate of unit_width_um
    by unit_length_um, contacted by via3 to met4. The units of all capacitors
    share one grid (remlay.primitives.centroid.common_centroid); spare places
    and a ring of units around the grid are dummies with both plates on dummy.
    Every unit has its own slot in the channel beside its column: a met3
    track for the bottom plate, a met4 track for the top plate and a dummy
    shield, and a met4 dummy shield runs in the gap above it. Below the array
    the tracks reach met2 buses that lie under dummy met3, and each port's net
    comes down as a met3 stripe into a band that holds no met4, where a Block
    straps the ports; Views.strap_band_um gives its heights.

    name: cell and subcircuit name, a SPICE name.
    unit_width_um, unit_length_um: capm size of one unit along x and y, 2.0 to
        50.0 um on a 5 nm step. Magic reports them as w and l; at 2 fF/um2 a
        10 um square unit is about 0.2 pF.
    units: units of each capacitor, 1 to 16 capacitors of 1 to 256 units, at most
        400 in all; any sequence of whole numbers.
    plates: one (top, bottom) pair of net names for each capacitor; capacitors may
        share a net. () names them ("t0", "b0"), ("t1", "b1") and so on. The top
        plate is the better shielded one, so it normally takes the sensitive node.
    dummy: net of both plates of every dummy unit.
    columns: units per row of the active grid, 1 up to the total of units and at
        most 64, or 0 for a grid near square in um. The ring adds two rows and
        two columns.
    spare_straps: room in the port band for this many more straps, 0 to 16, for
        nets of a block that cross the array without being its ports (another
        primitive's nets in the same row, or a ring net). Each one makes the
        cell 2.0 um taller and changes nothing else.

    ports are the distinct plate nets in the order given, then dummy.

    Example: CapacitorArray("c_fb", 10.0, 10.0, (1, 2, 4), plates=(("vn", "t0"),
    ("vn", "t1"), ("vn", "t2"))) draws three binary-weighted capacitors of 0.2,
    0.4 and 0.8 pF with a common top plate vn, in a 3 by 3 grid (two spares)
    inside a ring of 16 dummies.
    """

    name: str
    unit_width_um: float
    unit_length_um: float
    units: tuple[int, ...]
    plates: tuple = ()
    dummy: str = "vss"
    columns: int = 0
    spare_straps: int = 0

    NET_FIELDS = ("dummy",)
    SEQUENCE_FIELDS = {"units": "(4, 4)", "plates": "(('t0', 'b0'), ('t1', 'b1'))"}

    def __post_init__(self):
        owner = "CapacitorArray"
        self.coerce()
        self.check_names()
        need_number(owner, "unit_width_um", self.unit_width_um, *UNIT_SIZE, step=0.005)
        need_number(owner, "unit_length_um", self.unit_length_um, *UNIT_SIZE, step=0.005)

        total = need_counts(owner, "units", self.units, CAPACITORS, UNITS, TOTAL_UNITS, "capacitor",
                            "use larger units")

        plates = self.plates or tuple((f"t{index}", f"b{index}") for index in range(len(self.units)))
        if len(plates) != len(self.units):
            raise ValueError(f"{owner}.plates = {self.plates!r}: must give {len(self.units)} (top, bottom) "
                             "pairs, one for each capacitor in units, or be () for t0, b0, t1, b1 ...")
        pairs = []
        for index, pair in enumerate(plates):
            pair = as_tuple(owner, f"plates[{index}]", pair, "('vn', 'vss')")
            if len(pair) != 2:
                raise ValueError(f"{owner}.plates[{index}] = {pair!r}: must be a (top, bottom) pair "
                                 "such as ('vn', 'vss')")
            need_name(owner, f"plates[{index}][0]", pair[0])
            need_name(owner, f"plates[{index}][1]", pair[1])
            if pair[0] == pair[1]:
                raise ValueError(f"{owner}.plates[{index}] = {pair!r}: the top and bottom plate "
                                 "must be different nets")
            pairs.append((str(pair[0]), str(pair[1])))  # numpy strings from an array, as plain ones
        object.__setattr__(self, "plates", tuple(pairs))

        need_int(owner, "columns", self.columns, 0, min(COLUMNS, total))
        need_int(owner, "spare_straps", self.spare_straps, *SPARE_STRAPS)
        try:
            self.active_grid()
        except ValueError as error:
            raise ValueError(f"{owner}.columns = {self.columns}: {error}") from None

    @property
    def ports(self) -> list[str]:
        return list(dict.fromkeys([net for pair in self.plates for net in pair] + [self.dummy]))

    def active_grid(self) -> list[list[int]]:
        """Capacitor index of every place of the common-centroid grid, bottom row first; SPARE where none."""
        if self.columns:
            return common_centroid(self.units, self.columns)
        total = sum(self.units)
        aspect = self.unit_length_um / self.unit_width_um
        columns = min(total, max(1, round(math.sqrt(total * aspect))))
        while True:
            try:
                return common_centroid(self.units, columns)
            except ValueError:
                if columns >= total:
                    raise
                columns += 1

    def grid(self) -> list[list[int]]:
        """The whole grid with its ring, bottom row first: a capacitor index, or DUMMY."""
        active = [[DUMMY if index == SPARE else index for index in line] for line in self.active_grid()]
        width = len(active[0]) + 2
        return [[DUMMY] * width] + [[DUMMY] + line + [DUMMY] for line in active] + [[DUMMY] * width]

    def build(self, labels: bool = True) -> Views:
        width, length = nm(self.unit_width_um), nm(self.unit_length_um)
        plate_w, plate_h = width + 2 * MARGIN, length + 2 * MARGIN
        middle = plate_h // 2 - plate_h // 2 % tech.GRID_NM
        grid = self.grid()
        rows, columns = len(grid), len(grid[0])
        dummy = self.dummy

        # units by channel side; channel k lies left of column k, side 0 holds column k - 1
        sides = {}
        for row, line in enumerate(grid):
            for column, index in enumerate(line):
                right = looks_right(row, column, columns)
                key = (column + 1, 0) if right else (column, 1)
                top, bottom = (dummy, dummy) if index == DUMMY else self.plates[index]
                sides.setdefault(key, {})[row] = (column, top, bottom)

        def need(channel):
            count = sum((channel, side) in sides for side in (0, 1))
            if not count:
                return PLATE_SPACE
            return count * half_width(rows) + (count - 1) * TRACK_SPACE + 2 * MET3_CLEAR

        # column spacing mirrored through the middle, so that the centroids stay there
        xs = [0]
        for channel in range(1, columns):
            gap = max(need(channel), need(columns - channel))
            xs.append(xs[-1] + plate_w + gap)
        ys = [row * (plate_h + PLATE_SPACE) for row in range(rows)]
        right_edge = xs[-1] + plate_w

        def plate(row, column):
            return Box(xs[column], ys[row], xs[column] + plate_w, ys[row] + plate_h)

        def lower_tab(row):
            return ys[row] + middle - TAB_GAP - TAB

        drawing = Drawing.new(self.name)
        for row in range(rows):
            for column in range(columns):
                self._unit(drawing, plate(row, column))

        # the region below the array, from the top down: each met2 bus between two met2
        # shields under a met3 strip; the strips stay under 3 um so that Magic never takes
        # them for wide metal
        bus_nets = [net for net in self.ports if net != dummy]
        drop = (-MET3_CLEAR - DROP, -MET3_CLEAR)
        plane_top = drop[0] - TRACK_SPACE
        shields, buses, strips = [], {}, []
        y = plane_top
        for net in bus_nets:
            shields.append((y - TRACK, y))
            buses[net] = (y - TRACK - TRACK_SPACE - BUS, y - TRACK - TRACK_SPACE)
            shields.append((buses[net][0] - TRACK_SPACE - TRACK, buses[net][0] - TRACK_SPACE))
            strips.append((shields[-1][0], y))
            y = shields[-1][0] - TRACK_SPACE
        plane_bottom = strips[-1][0]
        step = (plane_bottom - TRACK_SPACE - DROP, plane_bottom - TRACK_SPACE)
        band = (step[0] - TRACK_SPACE - band_height(len(self.ports) + self.spare_straps), step[0] - TRACK_SPACE)

        # Every row of a channel side has its own slot: the bottom track, the top track and
        # a dummy shield, rows further up further from the plates. A track runs from its tab
        # down through the region, and a shield up to the next tab of its side, so a tab
        # crosses only tracks that have ended and every track has a shield on both sides.
        verticals = []  # (net, x, width) of every met4 track over the plane
        holes = []
        for (channel, side), units in sides.items():
            used = sorted(units)
            for row in range(rows):
                if side == 0:
                    x = xs[channel - 1] + plate_w + MET3_CLEAR + row * SLOT
                    bottom_x, top_x, shield_x = x, x + PITCH, x + 2 * PITCH
                else:
                    x = xs[channel] - MET3_CLEAR - TRACK - row * SLOT
                    bottom_x, top_x, shield_x = x, x - PITCH, x - 2 * PITCH
                later = [lower_tab(other) for other in used if other > row]
                shield_top = later[0] - TRACK_SPACE if later else ys[-1] + plate_h
                drawing.add(tech.MET3, Box(shield_x, plane_top, shield_x + TRACK, shield_top))
                drawing.add(tech.MET4, Box(shield_x, plane_bottom, shield_x + TRACK, shield_top))
                verticals.append((dummy, shield_x, TRACK))
                if row not in units:
                    continue

                column, top, bottom = units[row]
                box = plate(row, column)
                if row < rows - 1:
                    # a met4 shield between this unit and the one above, tied to this row's shield
                    gap = ys[row] + plate_h + PLATE_SPACE // 2 - TRACK // 2
                    span = (box.x0, shield_x + TRACK) if side == 0 else (shield_x, box.x1)
                    drawing.add(tech.MET4, Box(span[0], gap, span[1], gap + TRACK))
                low = (lower_tab(row), lower_tab(row) + TAB)
                high = (ys[row] + middle + TAB_GAP, ys[row] + middle + TAB_GAP + TAB)
                if side == 0:
                    drawing.add(tech.MET3, Box(box.x1, low[0], bottom_x + TRACK, low[1]))
                    drawing.add(tech.MET4, Box(box.x1 - MARGIN, high[0], top_x + TRACK, high[1]))
                else:
                    drawing.add(tech.MET3, Box(bottom_x, low[0], box.x0, low[1]))
                    drawing.add(tech.MET4, Box(top_x, high[0], box.x0 + MARGIN, high[1]))
                drawing.add(tech.MET4, Box(top_x, plane_bottom, top_x + TRACK, high[1]))
                verticals.append((top, top_x, TRACK))
                if bottom == dummy:
                    drawing.add(tech.MET3, Box(bottom_x, plane_top, bottom_x + TRACK, low[1]))
                else:
                    drawing.add(tech.MET3, Box(bottom_x, drop[0], bottom_x + TRACK, low[1]))
                    via(drawing, "met3", "met4", Box(bottom_x, drop[0], bottom_x + TRACK, drop[1]))
                    drawing.add(tech.MET4, Box(bottom_x, plane_bottom, bottom_x + TRACK, drop[1]))
                verticals.append((bottom, bottom_x, TRACK))

        # port stripes under the plates nearest the middle, with a dummy finger on each side
        bays = []
        for column in range(columns):
            count = (plate_w - TRACK) // STRIPE_PITCH
            if count:
                bays.append((abs(2 * xs[column] + plate_w - right_edge), xs[column], count))
        bays.sort()
        places = []
        for _, x0, count in bays:
            places += [x0 + TRACK + TRACK_SPACE + number * STRIPE_PITCH for number in range(count)]
        x = right_edge + MET3_CLEAR + TRACK + TRACK_SPACE
        while len(places) < len(self.ports):
            # a small array takes the rest beside it
            places.append(x)
            x += STRIPE_PITCH
        places = sorted(places[:len(self.ports)])
        fingers = sorted({x - TRACK_SPACE - TRACK for x in places} | {x + STRIPE + TRACK_SPACE for x in places})
        for x in fingers:
            drawing.add(tech.MET3, Box(x, band[0], x + TRACK, plane_bottom))
            drawing.add(tech.MET4, Box(x, plane_bottom, x + TRACK, plane_top))
            verticals.append((dummy, x, TRACK))
        for net, x in zip(self.ports, places):
            if net == dummy:
                drawing.pin(net, "met3", Box(x, band[0], x + STRIPE, plane_bottom), label=labels)
                continue
            drawing.pin(net, "met3", Box(x, band[0], x + STRIPE, step[1]), label=labels)
            via(drawing, "met3", "met4", Box(x, step[0], x + STRIPE, step[1]))
            drawing.add(tech.MET4, Box(x, step[0], x + STRIPE, plane_top))
            verticals.append((net, x, STRIPE))

        # every met4 track down to its own met2 bus, through a hole in the dummy met3
        left = min(xs[0], min(x for _, x, _ in verticals)) - TRACK_SPACE
        right = max(right_edge, max(x + size for _, x, size in verticals)) + TRACK_SPACE
        for net, x, size in verticals:
            if net == dummy:
                via(drawing, "met3", "met4", Box(x, plane_bottom, x + size, plane_bottom + TRACK))
                continue
            bus0, bus1 = buses[net]
            via(drawing, "met2", "met4", Box(x, bus0, x + size, bus1))
            holes.append(kdb.Box(x - TRACK_SPACE, bus0 - TRACK_SPACE, x + size + TRACK_SPACE, bus1 + TRACK_SPACE))
        for bus0, bus1 in buses.values():
            drawing.add(tech.MET2, Box(left, bus0, right, bus1))
        for shield0, shield1 in shields:
            drawing.add(tech.MET2, Box(left, shield0, right, shield1))
            for x in (left, right - TRACK):
                via(drawing, "met2", "met3", Box(x, shield0, x + TRACK, shield1))
        plane = kdb.Region()
        for strip0, strip1 in strips:
            plane.insert(kdb.Box(left, strip0, right, strip1))
        for x in (left, right - TRACK):
            plane.insert(kdb.Box(x, plane_bottom, x + TRACK, plane_top))
        plane -= kdb.Region(holes)
        drawing.cell.shapes(drawing.index(tech.MET3.gds)).insert(plane)

        bottom = drawing.bbox().y0
        drawing.normalize()
        lines = self._netlist(grid, width, length)
        return Views(drawing, self.ports, views.subckt(self.name, self.ports, lines),
                     strap_band_um=((band[0] - bottom) / 1000, (band[1] - bottom) / 1000))

    # pieces

    @staticmethod
    def _unit(drawing: Drawing, plate: Box) -> None:
        capm = plate.grow(-MARGIN)
        drawing.add(tech.MET3, plate)
        drawing.add(tech.CAPM, capm)
        drawing.add(tech.MET4, capm)
        space = TOP_VIA_PITCH - VIA3
        for x in cut_positions(capm.x0, capm.x1, VIA3, space, VIA_INSET):
            for y in cut_positions(capm.y0, capm.y1, VIA3, space, VIA_INSET):
                drawing.add(tech.VIA3, Box(x, y, x + VIA3, y + VIA3))

    def _netlist(self, grid, width: int, length: int) -> list[str]:
        """One line per unit, dummies included, with the top plate first as Magic writes it."""
        size = f"w={views.format_um(width)} l={views.format_um(length)}"
        counts = [0] * len(self.units)
        lines, dummies = [], 0
        for line in grid:
            for index in line:
                if index == DUMMY:
                    lines.append(f"XD{dummies} {self.dummy} {self.dummy} {MODEL} {size}")
                    dummies += 1
                else:
                    top, bottom = self.plates[index]
                    lines.append(f"XC{index}_{counts[index]} {top} {bottom} {MODEL} {size}")
                    counts[index] += 1
        return lines
