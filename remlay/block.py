"""Blocks: primitives placed in rows, joined by met4 straps and met3 spines, inside an optional guard ring."""

from dataclasses import dataclass
from pathlib import Path

from remlay import tech, views
from remlay.geometry import Box, Drawing, cut_positions, nm
from remlay.primitives.base import NAME, Views
from remlay.primitives.guard_ring import GuardRing
from remlay.route import via

STRAP = 1200
STRAP_SPACE = 800
STRAP_MARGIN = 1000  # from the band's ends to the first and last strap
GAP = 2000  # between neighbouring primitives, and between rows
SPINE = 800  # met3 column that joins one net's straps in several rows
SPINE_SPACE = 400
RING_CLEARANCE = 1500  # from the primitives to the inside of a ring
INTERNAL = "n_"


@dataclass
class Placed:
    instance: str
    primitive: object
    views: Views
    dx: int
    dy: int
    connections: list[str]  # block nets, in the order of the primitive's ports
    row: int = 0

    def stripes(self) -> list[tuple[str, Box]]:
        rename = dict(zip(self.views.ports, self.connections))
        return [(rename[pin.net], pin.box.moved(self.dx, self.dy))
                for pin in self.views.drawing._pins if pin.metal == "met3"]

    def bbox(self) -> Box:
        return self.views.drawing.bbox().moved(self.dx, self.dy)

    def band(self) -> tuple[int, int]:
        """Heights where straps may cross this primitive, in block nm."""
        if self.views.strap_band_um is None:
            box = self.bbox()
            return box.y0, box.y1
        y0, y1 = (nm(value) for value in self.views.strap_band_um)
        return y0 + self.dy, y1 + self.dy


@dataclass
class Block:
    """A cell of primitives in rows, an optional guard ring, and met4 straps for every net.

    Call row() once for each row, bottom row first, then guard() if the rows
    need a ring, then straps(), then write(). `ports` are the block's pins in
    netlist order. A net that is not a port must start with "n_"; it is wired
    like a port but gets no pin. Every row carries horizontal met4 straps for
    the nets its primitives use, and a net used in several rows is joined by a
    vertical met3 spine left of the rows (a ring net by the ring itself). Each
    call checks what it can and raises ValueError before anything is drawn or
    written, so a block never writes a wrong or partial view.

    Example:
        block = Block("bias", ["iref", "vbn", "vdd", "vss"])
        block.row([("mp", mirror, mirror.ports), ("mn", diode, diode.ports)])
        block.straps()
        block.write("build", "blocks.bias")
    """

    name: str
    ports: list[str]

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.match(self.name):
            raise ValueError(f"Block.name = {self.name!r}: must be a SPICE name "
                             "(a letter or _, then letters, digits or _)")
        if isinstance(self.ports, str) or not hasattr(self.ports, "__iter__"):
            raise ValueError(f"Block {self.name}: ports = {self.ports!r} must be a list of net names, "
                             "such as ['in', 'out', 'vdd', 'vss']")
        self.ports = list(self.ports)
        for port in self.ports:
            if not isinstance(port, str) or not NAME.match(port):
                raise ValueError(f"Block {self.name}: port {port!r} must be a SPICE name")
        repeated = sorted({port for port in self.ports if self.ports.count(port) > 1})
        if repeated:
            raise ValueError(f"Block {self.name}: port(s) {', '.join(repeated)} listed twice")
        self.drawing = Drawing.new(self.name)
        # placement state, in nm like the drawing
        self._cells: dict[str, tuple[object, Views]] = {}
        self._placed: list[Placed] = []
        self._rings: list[tuple[GuardRing, Views, int, int]] = []
        self._strapped: list[str] = []
        self._spines: list[tuple[str, Box]] | None = None

    # placement

    def row(self, items) -> None:
        """Place primitives left to right, bottoms aligned, GAP above the last row.

        Each item is (instance, primitive, nets), nets in the order of primitive.ports.
        """
        if self._strapped:
            raise ValueError(f"Block {self.name}: row() after straps(); place every row first")
        if self._rings:
            raise ValueError(f"Block {self.name}: row() after guard(); place every row first, "
                             "since the ring is sized around them")
        items = list(items)
        if not items:
            raise ValueError(f"Block {self.name}: row() needs at least one (instance, primitive, nets)")

        # check every item before anything is drawn
        instances = set()
        cells = {name: primitive for name, (primitive, _) in self._cells.items()}
        for item in items:
            if not isinstance(item, tuple) or len(item) != 3:
                raise ValueError(f"Block {self.name}: row item {item!r} must be (instance, primitive, nets)")
            instance, primitive, connections = item
            if not isinstance(instance, str) or not NAME.match(instance):
                raise ValueError(f"Block {self.name}: instance name {instance!r} must be a SPICE name")
            if instance in instances or any(placed.instance == instance for placed in self._placed):
                raise ValueError(f"Block {self.name}: instance name {instance!r} is used twice; "
                                 "give each placement its own name")
            instances.add(instance)
            if not hasattr(primitive, "build") or not hasattr(primitive, "ports"):
                raise ValueError(f"Block {self.name}: {instance} is {primitive!r}, not a remlay primitive")
            name = primitive.name
            if name == self.name:
                raise ValueError(f"Block {self.name}: primitive {name!r} of {instance} has the block's "
                                 "own name; rename the primitive")
            if name in cells and cells[name] != primitive:
                raise ValueError(f"Block {self.name}: two different primitives are named {name!r} "
                                 f"({cells[name]!r} and {primitive!r}); give each parameter set "
                                 "its own name")
            cells[name] = primitive
            if isinstance(connections, str) or not hasattr(connections, "__iter__"):
                raise ValueError(f"Block {self.name}: nets of {instance} = {connections!r} must be a list "
                                 f"with one net for each of its ports {primitive.ports}")
            connections = list(connections)
            if len(connections) != len(primitive.ports):
                raise ValueError(f"Block {self.name}: {instance} has ports {primitive.ports}, "
                                 f"given nets {connections}")
            unknown = [net for net in connections
                       if not isinstance(net, str) or (net not in self.ports and not self._internal(net))]
            if unknown:
                raise ValueError(f"Block {self.name}: {instance} connects to {unknown}, which are not "
                                 f"ports of {self.name}; add them to the ports, or name an internal "
                                 f"net {INTERNAL}...")

        number = self._placed[-1].row + 1 if self._placed else 0
        x, y = 0, (self._inner_box().y1 + GAP if self._placed else 0)
        results = [self._views(primitive) for _, primitive, _ in items]
        for (instance, primitive, connections), result in zip(items, results):
            self._placed.append(Placed(instance, primitive, result, x, y, list(connections), number))
            self.drawing.place(result.drawing, x, y)
            x += result.drawing.bbox().width + GAP

    @staticmethod
    def _internal(net: str) -> bool:
        return net.startswith(INTERNAL) and NAME.match(net) is not None

    def _views(self, primitive) -> Views:
        """The primitive's views, drawn once per name into this block's layout."""
        if primitive.name in self._cells:
            return self._cells[primitive.name][1]
        result = primitive.build(labels=False)
        # every primitive draws into a layout of its own; copy its cell into ours
        source = result.drawing
        target = self.drawing.layout.create_cell(source.name)
        target.copy_tree(source.cell)
        source.layout = self.drawing.layout
        source.cell = target
        self._cells[primitive.name] = (primitive, result)
        return result

    def guard(self, kind: str, double: bool, net: str, outer_net: str | None = None,
              ring_width_um: float = 0.5) -> None:
        """A GuardRing around every row and spine, RING_CLEARANCE nm clear of them.

        kind, double and ring_width_um are as in GuardRing; net and outer_net must be
        ports, because a ring is tied to a supply that comes in through a pin.
        outer_net defaults to vdd for an outer n ring and vss for an outer p ring.
        """
        if not self._placed:
            raise ValueError(f"Block {self.name}: guard() before row(); place the primitives first, "
                             "since the ring is sized around them")
        if self._strapped:
            raise ValueError(f"Block {self.name}: guard() after straps(); call guard() first so that "
                             "the straps reach the ring")
        if self._rings:
            raise ValueError(f"Block {self.name}: guard() was called already; a block has one ring, "
                             "use double=True for a second one around it")
        ring_name = f"{self.name}_ring"
        if ring_name in self._cells:
            raise ValueError(f"Block {self.name}: a primitive is named {ring_name!r}, the name of the "
                             "block's ring; rename the primitive")
        probe = GuardRing(ring_name, kind, 1.0, 1.0, ring_width_um=ring_width_um, double=double,
                          net=net, outer_net=outer_net)
        for ring_net in probe.ports:
            if ring_net not in self.ports:
                raise ValueError(f"Block {self.name}: ring net {ring_net!r} is not a port of {self.name}; "
                                 "a ring must be tied to a supply that comes in through a pin, so add it "
                                 "to the ports or tie the ring to a port")
        spines = self._plan_spines(probe.ports)
        inside = self._inner_box(spines).grow(RING_CLEARANCE)
        try:
            ring = GuardRing(ring_name, kind, inside.width / 1000, inside.height / 1000,
                             ring_width_um=ring_width_um, double=double, net=net, outer_net=outer_net)
        except ValueError as error:
            raise ValueError(f"Block {self.name}: a ring 1.5 um clear of the rows would be "
                             f"{inside.width / 1000:.2f} x {inside.height / 1000:.2f} um inside, which a "
                             f"GuardRing does not take ({error}); spread the primitives over more rows "
                             "or split the block") from None
        self._draw_spines(spines)
        result = self._views(ring)
        # the ring cell was normalized: its hole starts one ring (or two) in from the origin
        hole_offset = self._hole_offset(ring)
        dx, dy = inside.x0 - hole_offset, inside.y0 - hole_offset
        self.drawing.place(result.drawing, dx, dy)
        self._rings.append((ring, result, dx, dy))

    @staticmethod
    def _hole_offset(ring: GuardRing) -> int:
        width = round(ring.ring_width_um * 1000)
        reach = width + (tech.rule("diff/tap.10") if ring.kind == "n" else tech.rule("psd.5a"))
        if ring.double:
            reach = 2 * width + ring.outer_gap() + (tech.rule("diff/tap.10") if ring.kind == "p"
                                                    else tech.rule("psd.5a"))
        return reach

    def _inner_box(self, spines=None) -> Box:
        """The primitives and the spines, drawn or planned."""
        if not self._placed:
            raise ValueError(f"Block {self.name}: nothing is placed yet; call row() first")
        box = self._placed[0].bbox()
        for item in self._placed[1:]:
            box = box.union(item.bbox())
        for _, spine in spines or self._spines or []:
            box = box.union(spine)
        return box

    def row_nets(self, number: int) -> list[str]:
        """Nets strapped in one row: those its primitives use, in the order of nets()."""
        used = {net for item in self._placed if item.row == number for net in item.connections}
        return [net for net in self.nets() if net in used]

    def _plan_spines(self, ring_nets) -> list[tuple[str, Box]]:
        """A met3 column left of the rows for each net used in several rows, but ring nets."""
        if self._spines is not None:
            return self._spines
        rows = self._placed[-1].row + 1
        shared = [net for net in self.nets() if net not in ring_nets
                  and sum(net in self.row_nets(number) for number in range(rows)) > 1]
        bottom = min(item.bbox().y0 for item in self._placed)
        top = max(item.bbox().y1 for item in self._placed)
        spines = []
        x = -GAP
        for net in reversed(shared):
            spines.insert(0, (net, Box(x - SPINE, bottom, x, top)))
            x -= SPINE + SPINE_SPACE
        return spines

    def _draw_spines(self, spines) -> None:
        """Spines are drawn only once the call that plans them cannot fail any more."""
        if self._spines is None:
            for _, spine in spines:
                self.drawing.add(tech.MET3, spine)
            self._spines = spines

    # wiring

    def nets(self) -> list[str]:
        """Ports first, then internal nets in the order the row uses them."""
        internal = [net for item in self._placed for net in item.connections if net not in self.ports]
        return self.ports + list(dict.fromkeys(internal))

    def _all_stripes(self, spines) -> list[tuple[str, Box]]:
        stripes = [stripe for item in self._placed for stripe in item.stripes()]
        for ring, result, dx, dy in self._rings:
            stripes += [(pin.net, pin.box.moved(dx, dy)) for pin in result.drawing._pins]
        return stripes + list(spines)

    def straps(self) -> None:
        """Horizontal met4 straps over the shared height of each row, one net after another."""
        if not self._placed:
            raise ValueError(f"Block {self.name}: straps() before row(); place the primitives first")
        if self._strapped:
            raise ValueError(f"Block {self.name}: straps() was called already")
        ring_nets = [net for ring, _, _, _ in self._rings for net in ring.ports]
        used = {net for item in self._placed for net in item.connections}
        missing = [net for net in self.nets() if net not in used and net not in ring_nets]
        if missing:
            raise ValueError(f"Block {self.name}: no primitive reaches port(s) {', '.join(missing)}; "
                             "connect each port to a primitive or drop it from the ports")
        spines = self._plan_spines(ring_nets)
        stripes = self._all_stripes(spines)
        left = min(box.x0 for _, box in stripes)
        right = max(box.x1 for _, box in stripes)

        # check every row before drawing any strap
        bands = []
        for number in range(self._placed[-1].row + 1):
            nets = self.row_nets(number)
            if number == 0:
                # nets that only the ring reaches take their straps in the bottom row
                nets = [net for net in self.nets() if net in nets or net not in used]
            members = [item for item in self._placed if item.row == number]
            shortest = min(members, key=lambda item: item.band()[1] - item.band()[0])
            bottom = max(item.band()[0] for item in members) + STRAP_MARGIN
            top = min(item.band()[1] for item in members) - STRAP_MARGIN
            ys = cut_positions(bottom, top, STRAP, STRAP_SPACE, 0) if top > bottom else []
            if len(ys) < len(nets):
                raise ValueError(self._too_few_straps(number, members, nets, len(ys), top - bottom, used))
            bands.append((nets, ys))
        self._draw_spines(spines)

        labelled = set()
        for nets, ys in bands:
            for number, y in enumerate(ys):
                y -= y % tech.GRID_NM
                net = nets[number % len(nets)]
                strap = Box(left, y, right, y + STRAP)
                if net in self.ports:
                    self.drawing.pin(net, "met4", strap, label=net not in labelled)
                    labelled.add(net)
                else:
                    self.drawing.add(tech.MET4, strap)
                for stripe_net, stripe in stripes:
                    crossing = stripe.overlap(strap)
                    if stripe_net == net and crossing is not None:
                        via(self.drawing, "met3", "met4", crossing)
        self._strapped = list(dict.fromkeys(net for nets, _ in bands for net in nets))

    def _too_few_straps(self, number, members, nets, room, span, used) -> str:
        """What to change when a row holds fewer straps than it has nets."""
        need = len(nets) * (STRAP + STRAP_SPACE) - STRAP_SPACE + 2 * STRAP_MARGIN
        text = (f"Block {self.name}: {len(nets)} nets of row {number} ({', '.join(nets)}) need a met4 strap "
                f"each, which takes {need / 1000:.2f} um of height across the row")
        ring_only = [net for net in nets if net not in used]
        if ring_only:
            text += (f" ({', '.join(ring_only)} only the ring reaches, so the bottom row carries "
                     f"{'its strap' if len(ring_only) == 1 else 'their straps'})")
        banded = [item for item in members if item.views.strap_band_um is not None]
        if not banded:
            shortest = min(members, key=lambda item: item.band()[1] - item.band()[0])
            height = shortest.band()[1] - shortest.band()[0]
            return (f"{text}, but {shortest.instance} ({shortest.primitive.name}) is {height / 1000:.2f} um "
                    f"tall and leaves room for {room}; make {shortest.instance} at least "
                    f"{need / 1000:.2f} um tall ({self._taller(shortest.primitive)}) or give the row fewer nets")

        # A band grows by one strap pitch for each spare strap of a CapacitorArray, and the
        # other primitives must reach as high.
        bands = ", ".join(f"{item.instance} {(item.band()[0] - item.dy) / 1000:.2f} to "
                          f"{(item.band()[1] - item.dy) / 1000:.2f} um" for item in banded)
        common = max(span + 2 * STRAP_MARGIN, 0)
        top = max(item.band()[0] for item in members) + need
        changes = []
        for item in members:
            short = top - item.band()[1]
            if short <= 0:
                continue
            if hasattr(item.primitive, "spare_straps"):
                extra = -(-short // (STRAP + STRAP_SPACE))
                changes.append(f"give {item.instance} spare_straps={item.primitive.spare_straps + extra}")
            elif item.views.strap_band_um is None:
                changes.append(f"make {item.instance} at least {(top - item.dy) / 1000:.2f} um tall "
                               f"({self._taller(item.primitive)})")
            else:
                changes.append(f"place {item.instance} in a row of its own")
        return (f"{text}, but the row's strap bands ({bands}, from each primitive's bottom) overlap the "
                f"other primitives over {common / 1000:.2f} um; {' and '.join(changes)}, or give the row "
                "fewer nets")

    @staticmethod
    def _taller(primitive) -> str:
        if hasattr(primitive, "finger_width_um"):
            return "wider fingers or more rows" if hasattr(primitive, "rows") else "wider fingers"
        if hasattr(primitive, "length_um"):
            return "longer units, or fewer columns so that it has more rows"
        return "a taller parameter set"

    # views

    def spice(self) -> str:
        parts, seen = [], set()
        for item in self._placed:
            if item.primitive.name not in seen:
                parts.append(item.views.spice)
                seen.add(item.primitive.name)
        lines = [f"X{item.instance} {' '.join(item.connections)} {item.primitive.name}"
                 for item in self._placed]
        parts.append(views.subckt(self.name, self.ports, lines))
        return "\n".join(parts)

    def write(self, build_dir: Path, generator: str) -> dict[str, Path]:
        """Write build_dir/gds, spice and lef; every text is made before the first file is written."""
        if not self._strapped:
            raise ValueError(f"Block {self.name}: write() before straps(); call straps() so that every "
                             "net is wired and every port has a pin")
        self.drawing.normalize()
        spice = views.header("*", generator) + self.spice()
        lef = views.lef_text(self.drawing, self.ports, generator)

        build_dir = Path(build_dir)
        paths = {
            "gds": build_dir / "gds" / f"{self.name}.gds",
            "spice": build_dir / "spice" / f"{self.name}.spice",
            "lef": build_dir / "lef" / f"{self.name}.lef",
        }
        views.write_gds(self.drawing, paths["gds"])
        paths["spice"].parent.mkdir(parents=True, exist_ok=True)
        paths["spice"].write_text(spice)
        paths["lef"].parent.mkdir(parents=True, exist_ok=True)
        paths["lef"].write_text(lef)
        return paths
