"""Rows of MOS fingers with gate contacts at both ends, tap strips and a routing mesh.

Every transistor primitive is a stack of rows. A row is one diffusion strip whose
source/drain regions and gates each carry a net. Gates are contacted at both ends
through poly bars, one bar for each run of neighbouring gates on the same net. Tap
strips run between the rows so that no diffusion lies far from a tap. Each row
carries horizontal met2 tracks, one net each, and vertical met3 stripes cross the
whole array; a via2 joins a track and a stripe wherever their nets agree.
"""

from collections import Counter
from dataclasses import dataclass

from remlay import tech
from remlay.geometry import Box, Drawing, cut_positions, snap
from remlay.route import via

NFET = {"implant": tech.NSDM, "tap_implant": tech.PSDM, "well": None}
PFET = {"implant": tech.PSDM, "tap_implant": tech.NSDM, "well": tech.NWELL}
THIN = {"thick": False, "tip_implant": None}
# Thick-oxide devices sit in hvi, and their nfet diffusion takes the n-tip implant as
# in the kit's own devices. Magic ignores hvntm when it reads GDS, so only the masks see it.
DEVICES = {
    "nfet_01v8": {**NFET, **THIN, "threshold_implant": None},
    "pfet_01v8": {**PFET, **THIN, "threshold_implant": None},
    "nfet_01v8_lvt": {**NFET, **THIN, "threshold_implant": tech.LVTN},
    "pfet_01v8_lvt": {**PFET, **THIN, "threshold_implant": tech.LVTN},
    "nfet_g5v0d10v5": {**NFET, "thick": True, "tip_implant": tech.HVNTM, "threshold_implant": None},
    "pfet_g5v0d10v5": {**PFET, "thick": True, "tip_implant": None, "threshold_implant": None},
}

CONTACT = tech.rule("licon.3")
CONTACT_SPACE = tech.rule("licon.2")
TO_GATE = tech.rule("licon.11")
DIFF_END = tech.rule("licon.5c")
DIFF_SIDE = tech.rule("licon.5a")
POLY_MIN = tech.rule("licon.8")
POLY_END = tech.rule("licon.8a")
POLY_SPACE = tech.rule("poly.2")
POLY_CONTACT_TO_DIFF = tech.rule("licon.9 + psdm.5a")
LI_END = tech.rule("li.5") + 10  # a little more than li.5 so that a lone strip meets li.6
LI_SPACE = tech.rule("li.3")
MCON = tech.rule("ct.1_a")
MCON_SPACE = tech.rule("ct.2")
MET1_SIDE = tech.rule("791_m1.4")
MET1_END = tech.rule("m1.5")
NPC_ENCLOSURE = tech.rule("NPC")
TAP_ENCLOSURE = tech.rule("licon.7")
IMPLANT = tech.rule("psd.5a")
WELL = tech.rule("diff/tap.8")
THICK_WELL = max(tech.rule("hvdifftap.17"), tech.rule("hvdifftap.19"))
THICK_OXIDE = tech.rule("hvdifftap.22")
TIP_IMPLANT = tech.rule("hvntm.3")
THRESHOLD_IMPLANT = tech.rule("lvtn.4b")

REGION = CONTACT + 2 * TO_GATE  # interior source/drain region
END_REGION = CONTACT + TO_GATE + DIFF_SIDE
COLUMN = CONTACT + 2 * 45  # met1 over a contact column, wide enough for via1
BAR = CONTACT + 2 * POLY_END  # poly bar height
BAR_MIN = CONTACT + 2 * POLY_MIN  # poly bar length that holds one contact
SD_TRACK = 800
GATE_TRACK = 400
TRACK_SPACE = 300
TAP = 500
STRIPE = 400
STRIPE_SPACE = 300
EDGE = 300


def narrowest_finger(nets: int) -> int:
    """Finger width (nm) that holds a thin met2 track for each source and drain net of a row."""
    return nets * (GATE_TRACK + TRACK_SPACE) - TRACK_SPACE


def most_nets(width: int) -> int:
    """Source and drain nets of a row whose thin met2 tracks fit a finger of `width` nm."""
    return (width + TRACK_SPACE) // (GATE_TRACK + TRACK_SPACE)


@dataclass(frozen=True)
class Gate:
    device: str  # netlist label; "dummy" for a tied-off finger
    net: str


@dataclass(frozen=True)
class Row:
    width: int  # finger width, nm
    regions: tuple[str, ...]
    gates: tuple[Gate, ...]

    def __post_init__(self):
        if len(self.regions) != len(self.gates) + 1:
            raise ValueError("a row needs one more region than gates")


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str


def gate_groups(gates: tuple[Gate, ...]) -> list[tuple[int, int]]:
    """Runs of neighbouring gates on one net, as (first, last) indices."""
    groups, start = [], 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or gates[index].net != gates[start].net:
            groups.append((start, index - 1))
            start = index
    return groups


def row_layout(row: Row, length: int) -> tuple[list[tuple[int, int]], list[tuple[int, int]], list[int]]:
    """x ranges of regions and gates, and how far each gate run's bar is widened."""
    groups = gate_groups(row.gates)
    widen = [0] * len(groups)
    group_of = {}
    for number, (first, last) in enumerate(groups):
        if first == last and length < BAR_MIN:
            widen[number] = snap((BAR_MIN - length + 1) // 2)
        for index in range(first, last + 1):
            group_of[index] = number
    regions, gates, x = [], [], 0
    for index, net in enumerate(row.regions):
        if index == 0 or index == len(row.regions) - 1:
            width = END_REGION
        else:
            left, right = group_of[index - 1], group_of[index]
            width = REGION
            if left != right:
                width = max(width, POLY_SPACE + widen[left] + widen[right],
                            LI_SPACE + 2 * (LI_END - POLY_MIN) + widen[left] + widen[right])
        regions.append((x, x + width))
        x += width
        if index < len(row.gates):
            gates.append((x, x + length))
            x += length
    return regions, gates, widen


@dataclass
class FingerArray:
    """Geometry and netlist of a stack of finger rows, drawn into one cell."""

    device: str
    length: int
    rows: tuple[Row, ...]
    body: str
    guard: str | None

    def netlist_devices(self, devices: dict[str, Device]) -> Counter:
        """Finger counts by (label, drain, gate, source, width), checked against `devices`."""
        count = Counter()
        for row in self.rows:
            for index, gate in enumerate(row.gates):
                left, right = row.regions[index], row.regions[index + 1]
                if gate.device == "dummy":
                    if left != right:
                        raise ValueError(f"dummy finger between {left} and {right} is not shorted")
                    count[("dummy", left, gate.net, right, row.width)] += 1
                    continue
                want = devices[gate.device]
                if gate.net != want.gate or {left, right} != {want.drain, want.source}:
                    raise ValueError(f"finger of {gate.device} on {left}/{gate.net}/{right} "
                                     f"does not match {want}")
                count[(gate.device, want.drain, want.gate, want.source, row.width)] += 1
        return count

    def draw(self, drawing: Drawing) -> dict[str, list[Box]]:
        """Draw every row; returns the met3 stripes by net."""
        info = DEVICES[self.device]
        lengths = set()
        layouts = []
        for row in self.rows:
            regions, gates, widen = row_layout(row, self.length)
            layouts.append((regions, gates, widen))
            lengths.add(regions[-1][1])
        row_length = max(lengths)
        nets = {self.body}
        for row in self.rows:
            nets |= set(row.regions) | {gate.net for gate in row.gates}
        # a short array is widened until every net has a met3 stripe
        need = len(nets) * (STRIPE + STRIPE_SPACE) - STRIPE_SPACE
        edge = max(EDGE, (need - row_length + 1) // 2)
        edge += -edge % tech.GRID_NM
        x0, x1 = -edge, row_length + edge

        tracks: list[tuple[str, Box]] = []
        diffusion: list[Box] = []
        y = 0
        y = self._tap(drawing, info, x0, x1, y, tracks)
        for row, (regions, gates, widen) in zip(self.rows, layouts):
            gate_nets = list(dict.fromkeys(gate.net for gate in row.gates))
            zone = 600 + len(gate_nets) * (GATE_TRACK + TRACK_SPACE)
            bottom = y + zone
            self._zone(drawing, row, regions, gates, widen, gate_nets, bottom, -1, x0, x1, tracks)
            diff = Box(0, bottom, regions[-1][1], bottom + row.width)
            diffusion.append(diff)
            self._row(drawing, info, row, regions, gates, diff, x0, x1, tracks)
            if info["tip_implant"] is not None:
                drawing.add(info["tip_implant"], diff.grow(TIP_IMPLANT))
            # gates end at the diffusion edge, so lvtn meets lvtn.4b exactly there
            if info["threshold_implant"] is not None:
                drawing.add(info["threshold_implant"], diff.grow(THRESHOLD_IMPLANT))
            self._zone(drawing, row, regions, gates, widen, gate_nets, diff.y1, +1, x0, x1, tracks)
            y = self._tap(drawing, info, x0, x1, diff.y1 + zone, tracks)

        # well, oxide and guard mark
        whole = Box(x0, 0, x1, y)
        oxide = whole.grow(THICK_OXIDE)
        if info["well"] is not None:
            well = whole.grow(THICK_WELL if info["thick"] else WELL)
            drawing.add(info["well"], well)
            # a thick-oxide n well must lie wholly inside hvi (hvnwell.9)
            oxide = oxide.union(well)
        if info["thick"]:
            drawing.add(tech.HVI, oxide)
        if self.guard is not None:
            mark = Box(0, diffusion[0].y0, row_length, diffusion[-1].y1)
            drawing.add(tech.GUARD_MARKS[self.guard], mark)

        return self._stripes(drawing, whole, tracks)

    # pieces

    def _tap(self, drawing, info, x0, x1, y, tracks) -> int:
        tap = Box(x0, y, x1, y + TAP)
        drawing.add(tech.TAP, tap)
        drawing.add(info["tap_implant"], tap.grow(IMPLANT))
        licon_y = tap.cy - CONTACT // 2
        xs = cut_positions(x0, x1, CONTACT, CONTACT_SPACE, DIFF_SIDE + 20)
        for x in xs:
            drawing.add(tech.LICON, Box(x, licon_y, x + CONTACT, licon_y + CONTACT))
        drawing.add(tech.LI, Box(xs[0] - LI_END, licon_y, xs[-1] + CONTACT + LI_END, licon_y + CONTACT))
        for x in cut_positions(xs[0] - LI_END, xs[-1] + CONTACT + LI_END, MCON, MCON_SPACE, MET1_END):
            drawing.add(tech.MCON, Box(x, licon_y, x + MCON, licon_y + MCON))
        rail = Box(x0, tap.cy - 200, x1, tap.cy + 200)
        via(drawing, "met1", "met2", rail)
        tracks.append((self.body, rail))
        return tap.y1

    def _row(self, drawing, info, row, regions, gates, diff, x0, x1, tracks):
        drawing.add(tech.DIFF, diff)
        drawing.add(info["implant"], diff.grow(IMPLANT))
        for gx0, gx1 in gates:
            drawing.add(tech.POLY, Box(gx0, diff.y0, gx1, diff.y1))

        # met2 tracks over the diffusion, nets in turn
        nets = list(dict.fromkeys(row.regions))
        height = SD_TRACK
        rows_y = cut_positions(diff.y0, diff.y1, height, TRACK_SPACE, 0)
        if len(rows_y) < len(nets):
            # a narrow finger takes thinner tracks
            height = GATE_TRACK
            rows_y = cut_positions(diff.y0, diff.y1, height, TRACK_SPACE, 0)
        if len(rows_y) < len(nets):
            raise ValueError(f"finger width {row.width} nm holds {len(rows_y)} tracks for {len(nets)} nets")
        row_tracks = []
        for number, track_y in enumerate(rows_y):
            box = Box(x0, track_y, x1, track_y + height)
            drawing.add(tech.MET2, box)
            row_tracks.append((nets[number % len(nets)], box))
        tracks.extend(row_tracks)

        # contact columns
        licon_ys = cut_positions(diff.y0, diff.y1, CONTACT, CONTACT_SPACE, DIFF_END)
        li_y0, li_y1 = licon_ys[0] - LI_END, licon_ys[-1] + CONTACT + LI_END
        mcon_ys = cut_positions(max(li_y0, diff.y0 + MET1_END), min(li_y1, diff.y1 - MET1_END),
                                MCON, MCON_SPACE, 0)
        for index, ((rx0, rx1), net) in enumerate(zip(regions, row.regions)):
            if index == 0:
                cx0 = rx1 - TO_GATE - CONTACT
            elif index == len(regions) - 1:
                cx0 = rx0 + TO_GATE
            else:
                cx0 = (rx0 + rx1) // 2 - CONTACT // 2
                cx0 -= cx0 % tech.GRID_NM
            for ly in licon_ys:
                drawing.add(tech.LICON, Box(cx0, ly, cx0 + CONTACT, ly + CONTACT))
            drawing.add(tech.LI, Box(cx0, li_y0, cx0 + CONTACT, li_y1))
            for my in mcon_ys:
                drawing.add(tech.MCON, Box(cx0, my, cx0 + MCON, my + MCON))
            column = Box(cx0 + CONTACT // 2 - COLUMN // 2, diff.y0, cx0 + CONTACT // 2 + COLUMN // 2, diff.y1)
            column = Box(column.x0 - column.x0 % tech.GRID_NM, column.y0,
                         column.x0 - column.x0 % tech.GRID_NM + COLUMN, column.y1)
            drawing.add(tech.MET1, column)
            for track_net, track in row_tracks:
                if track_net == net:
                    via(drawing, "met1", "met2", Box(column.x0, track.y0, column.x1, track.y1))

    def _zone(self, drawing, row, regions, gates, widen, gate_nets, edge, sense, x0, x1, tracks):
        """Poly bars, their contacts and the gate tracks above (+1) or below (-1) a row."""

        def span(offset, height):
            # a band `offset` away from the diffusion edge, outward
            if sense > 0:
                return edge + offset, edge + offset + height
            return edge - offset - height, edge - offset

        contact_y0, contact_y1 = span(POLY_CONTACT_TO_DIFF, CONTACT)
        bar_y0, bar_y1 = span(POLY_CONTACT_TO_DIFF - POLY_END, BAR)
        strip_y0, strip_y1 = contact_y0 - MET1_SIDE, contact_y1 + MET1_SIDE
        npc_x0, npc_x1 = None, None

        track_of = {}
        for number, net in enumerate(gate_nets):
            ty0, ty1 = span(600 + number * (GATE_TRACK + TRACK_SPACE), GATE_TRACK)
            box = Box(x0, ty0, x1, ty1)
            drawing.add(tech.MET2, box)
            track_of[net] = box
            tracks.append((net, box))

        for number, (first, last) in enumerate(gate_groups(row.gates)):
            bx0, bx1 = gates[first][0] - widen[number], gates[last][1] + widen[number]
            finger_y0, finger_y1 = (edge, bar_y0) if sense > 0 else (bar_y1, edge)
            for index in range(first, last + 1):
                drawing.add(tech.POLY, Box(gates[index][0], finger_y0, gates[index][1], finger_y1))
            drawing.add(tech.POLY, Box(bx0, bar_y0, bx1, bar_y1))
            xs = cut_positions(bx0, bx1, CONTACT, CONTACT_SPACE, POLY_MIN)
            for x in xs:
                drawing.add(tech.LICON, Box(x, contact_y0, x + CONTACT, contact_y1))
            li = Box(xs[0] - LI_END, contact_y0, xs[-1] + CONTACT + LI_END, contact_y1)
            drawing.add(tech.LI, li)
            for x in cut_positions(li.x0, li.x1, MCON, MCON_SPACE, MET1_END):
                drawing.add(tech.MCON, Box(x, contact_y0, x + MCON, contact_y1))
            strip = Box(li.x0, strip_y0, li.x1, strip_y1)
            drawing.add(tech.MET1, strip)
            npc_x0 = li.x0 if npc_x0 is None else min(npc_x0, li.x0)
            npc_x1 = li.x1 if npc_x1 is None else max(npc_x1, li.x1)

            # met1 stubs up to this run's gate track, one every 2 um
            track = track_of[row.gates[first].net]
            for sx in cut_positions(strip.x0, strip.x1, COLUMN, 2000 - COLUMN, 0):
                sx -= sx % tech.GRID_NM
                if sense > 0:
                    stub = Box(sx, strip.y0, sx + COLUMN, track.y1)
                else:
                    stub = Box(sx, track.y0, sx + COLUMN, strip.y1)
                drawing.add(tech.MET1, stub)
                via(drawing, "met1", "met2", Box(sx, track.y0, sx + COLUMN, track.y1))

        drawing.add(tech.NPC, Box(npc_x0 - NPC_ENCLOSURE, contact_y0 - NPC_ENCLOSURE,
                                  npc_x1 + NPC_ENCLOSURE, contact_y1 + NPC_ENCLOSURE))

    def _stripes(self, drawing, whole, tracks) -> dict[str, list[Box]]:
        nets = list(dict.fromkeys(net for net, _ in tracks))
        xs = cut_positions(whole.x0, whole.x1, STRIPE, STRIPE_SPACE, 0)
        if len(xs) < len(nets):
            raise ValueError(f"array is {whole.width / 1000:.2f} um wide, too narrow for "
                             f"met3 stripes of its {len(nets)} nets")
        stripes: dict[str, list[Box]] = {net: [] for net in nets}
        for number, x in enumerate(xs):
            net = nets[number % len(nets)]
            x -= x % tech.GRID_NM
            stripe = Box(x, whole.y0, x + STRIPE, whole.y1)
            drawing.add(tech.MET3, stripe)
            stripes[net].append(stripe)
            for track_net, track in tracks:
                crossing = stripe.overlap(track)
                if track_net == net and crossing is not None:
                    via(drawing, "met2", "met3", crossing)
        return stripes
