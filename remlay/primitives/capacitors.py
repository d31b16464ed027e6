"""CapacitorArray: MiM capacitor units in a common-centroid grid inside a ring of dummies."""

import math
from dataclasses import dataclass

from remlay import tech, views
from remlay.geometry import Box, Drawing, cut_positions, nm
from remlay.primitives.base import Primitive, Views, as_tuple, need_int, need_name, need_number
from remlay.primitives.centroid import SPARE, common_centroid
from remlay.route import via

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = -1
UNIT_SIZE = (2.0, 50.0)
UNITS = (1, 256)
TOTAL_UNITS = 400
CAPACITORS = 16
COLUMNS = 64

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
TAB = 800
TAB_GAP = 200
STUB = 400
MET4_CLEAR = STUB + TRACK_SPACE

# below the array: via3 drops, one met4 bus per port, then the port band
DROP = 800
BUS = 800
BUS_SPACE = 600
STRIPE = 600
STRIPE_PITCH = 1600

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


@dataclass
class Track:
    net: str
    members: list  # (row, column, looks right) of each unit that it serves
    x0: int = 0
    top: int = 0


def stack(entries: list) -> list[Track]:
    """Tracks of one channel and layer, left to right, so that no tab crosses another net's track.

    A unit's track runs from its tab down to the bottom of the array. Units left
    of the channel take tracks left to right from the bottom row up, units on the
    right take them right to left, so the only tracks beside a unit's tab belong
    to rows below it and have already ended. Neighbours on one net share a track.
    """
    ordered = sorted(entries, key=lambda entry: (0, entry[0]) if entry[2] else (1, -entry[0]))
    tracks: list[Track] = []
    for row, column, right, net in ordered:
        if tracks and tracks[-1].net == net:
            tracks[-1].members.append((row, column, right))
        else:
            tracks.append(Track(net, [(row, column, right)]))
    return tracks


@dataclass(frozen=True)
class CapacitorArray(Primitive):
    """Capacitors of sky130_fd_pr__cap_mim_m3_1 units in a common-centroid grid, with a ring of dummies.

    Every unit is a met3 bottom plate under a capm top plate of unit_width_um
    by unit_length_um, contacted by via3 to met4. The units of all capacitors
    share one grid (remlay.primitives.centroid.common_centroid); spare places
    and a ring of units around the grid are dummies with both plates on dummy.
    Top plates are routed on met4 and bottom plates on met3, in the channels
    between columns. Below the array, each port's net comes down as a met3
    stripe into a band that holds no met4, where a Block straps the ports;
    Views.strap_band gives its heights.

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

    NET_FIELDS = ("dummy",)
    SEQUENCE_FIELDS = {"units": "(4, 4)", "plates": "(('t0', 'b0'), ('t1', 'b1'))"}

    def __post_init__(self):
        owner = "CapacitorArray"
        self.coerce()
        self.check_names()
        need_number(owner, "unit_width_um", self.unit_width_um, *UNIT_SIZE, step=0.005)
        need_number(owner, "unit_length_um", self.unit_length_um, *UNIT_SIZE, step=0.005)

        if not 1 <= len(self.units) <= CAPACITORS:
            raise ValueError(f"{owner}.units = {self.units!r}: must hold 1 to {CAPACITORS} capacitors, "
                             "such as (4, 4)")
        for index, count in enumerate(self.units):
            need_int(owner, f"units[{index}]", count, *UNITS)
        total = sum(self.units)
        if total > TOTAL_UNITS:
            raise ValueError(f"{owner}.units = {self.units!r}: {total} units in all, at most "
                             f"{TOTAL_UNITS} are allowed; use larger units")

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

        # tracks of every channel; channel k lies left of column k
        entries = {channel: ([], []) for channel in range(1, columns)}
        for row, line in enumerate(grid):
            for column, index in enumerate(line):
                right = looks_right(row, column, columns)
                top, bottom = (self.dummy, self.dummy) if index == DUMMY else self.plates[index]
                met3, met4 = entries[column + 1 if right else column]
                met3.append((row, column, right, bottom))
                if index != DUMMY:
                    met4.append((row, column, right, top))
        tracks = {channel: (stack(met3), stack(met4)) for channel, (met3, met4) in entries.items()}

        def need(channel):
            met3, met4 = tracks[channel]
            if not met3:
                return PLATE_SPACE
            span3 = len(met3) * PITCH - TRACK_SPACE
            need = max(PLATE_SPACE, span3 + 2 * MET3_CLEAR)
            if met4:
                span4 = len(met4) * PITCH - TRACK_SPACE
                need = max(need, MET3_CLEAR + span3 + TRACK_SPACE + span4 + MET4_CLEAR)
            return need

        # column spacing mirrored through the middle, so that the centroids stay there
        xs = [0]
        for channel in range(1, columns):
            gap = max(need(channel), need(columns - channel))
            xs.append(xs[-1] + plate_w + gap)
        ys = [row * (plate_h + PLATE_SPACE) for row in range(rows)]

        def plate(row, column):
            return Box(xs[column], ys[row], xs[column] + plate_w, ys[row] + plate_h)

        drawing = Drawing.new(self.name)
        for row in range(rows):
            for column in range(columns):
                self._unit(drawing, plate(row, column))

        # tabs from the plates across to their tracks
        for channel, (met3, met4) in tracks.items():
            start = xs[channel - 1] + plate_w + MET3_CLEAR
            for number, track in enumerate(met3 + met4):
                track.x0 = start + number * PITCH
            for layer, layer_tracks in ((tech.MET3, met3), (tech.MET4, met4)):
                for track in layer_tracks:
                    for row, column, right in track.members:
                        box = plate(row, column)
                        if layer is tech.MET3:
                            y0, y1, inset = box.y0 + middle - TAB_GAP - TAB, box.y0 + middle - TAB_GAP, 0
                        else:
                            y0, y1, inset = box.y0 + middle + TAB_GAP, box.y0 + middle + TAB_GAP + TAB, MARGIN
                        if right:
                            drawing.add(layer, Box(box.x1 - inset, y0, track.x0 + TRACK, y1))
                        else:
                            drawing.add(layer, Box(track.x0, y0, box.x0 + inset, y1))
                        if layer is tech.MET3 and grid[row][column] == DUMMY:
                            self._short(drawing, box, y0, y1, right)
                        track.top = max(track.top, y1)

        # one met4 bus per port below the array, in port order, then the band
        ports = self.ports
        drop = (-MET3_CLEAR - DROP, -MET3_CLEAR)
        buses = {}
        y = drop[0] - BUS_SPACE
        for net in ports:
            buses[net] = (y - BUS, y)
            y -= BUS + BUS_SPACE
        band = (y - band_height(len(ports)), y)

        # every track down to its bus; top-plate tracks change to met3 first
        reach: dict[str, list[int]] = {net: [] for net in ports}
        for met3, met4 in tracks.values():
            for track, on_top in [(track, False) for track in met3] + [(track, True) for track in met4]:
                x0, x1 = track.x0, track.x0 + TRACK
                bus0, bus1 = buses[track.net]
                if on_top:
                    drawing.add(tech.MET4, Box(x0, drop[0], x1, track.top))
                    via(drawing, "met3", "met4", Box(x0, drop[0], x1, drop[1]))
                drawing.add(tech.MET3, Box(x0, bus0, x1, drop[1] if on_top else track.top))
                via(drawing, "met3", "met4", Box(x0, bus0, x1, bus1))
                reach[track.net] += [x0, x1]

        # port stripes under the plates, nearest the middle first
        slots = [x for column in range(columns)
                 for x in cut_positions(xs[column], xs[column] + plate_w, STRIPE, STRIPE_PITCH - STRIPE, 0)]
        right_edge = xs[-1] + plate_w
        slots.sort(key=lambda x: (abs(2 * x + STRIPE - right_edge), x))
        beside = right_edge + MET3_CLEAR
        while len(slots) < len(ports):
            # a small array takes the rest beside it
            slots.append(beside)
            beside += STRIPE_PITCH
        for net, x in zip(ports, sorted(slots[:len(ports)])):
            bus0, bus1 = buses[net]
            drawing.pin(net, "met3", Box(x, band[0], x + STRIPE, bus1), label=labels)
            via(drawing, "met3", "met4", Box(x, bus0, x + STRIPE, bus1))
            reach[net] += [x, x + STRIPE]
        for net in ports:
            bus0, bus1 = buses[net]
            drawing.add(tech.MET4, Box(min(reach[net]), bus0, max(reach[net]), bus1))

        bottom = drawing.bbox().y0
        drawing.normalize()
        lines = self._netlist(grid, width, length)
        return Views(drawing, ports, views.subckt(self.name, ports, lines),
                     strap_band=(band[0] - bottom, band[1] - bottom))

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

    @staticmethod
    def _short(drawing: Drawing, plate: Box, y0: int, y1: int, right: bool) -> None:
        """A dummy's top plate tied to its bottom plate through via3 just outside the capm."""
        if right:
            pad = Box(plate.x1, y0, plate.x1 + STUB, y1)
            drawing.add(tech.MET4, Box(plate.x1 - MARGIN, y0, pad.x1, y1))
        else:
            pad = Box(plate.x0 - STUB, y0, plate.x0, y1)
            drawing.add(tech.MET4, Box(pad.x0, y0, plate.x0 + MARGIN, y1))
        via(drawing, "met3", "met4", pad)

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
