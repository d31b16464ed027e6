"""Blocks: primitives placed side by side, joined by met4 straps, inside optional guard rings."""

from dataclasses import dataclass, field
from pathlib import Path

from remlay import tech, views
from remlay.geometry import Box, Drawing, cut_positions
from remlay.primitives.base import Views
from remlay.primitives.guard_ring import GuardRing
from remlay.route import via

STRAP = 1200
STRAP_SPACE = 800
GAP = 2000  # between neighbouring primitives
RING_CLEARANCE = 1500  # from the primitives to the inside of a ring


@dataclass
class Placed:
    instance: str
    views: Views
    dx: int
    dy: int
    connections: list[str]  # block nets, in the order of the primitive's ports

    def stripes(self) -> list[tuple[str, Box]]:
        rename = dict(zip(self.views.ports, self.connections))
        return [(rename[pin.net], pin.box.moved(self.dx, self.dy))
                for pin in self.views.drawing.pins if pin.metal == "met3"]

    def bbox(self) -> Box:
        return self.views.drawing.bbox().moved(self.dx, self.dy)


@dataclass
class Block:
    name: str
    ports: list[str]
    placed: list[Placed] = field(default_factory=list)
    rings: list[tuple[GuardRing, Views, int, int]] = field(default_factory=list)

    def __post_init__(self):
        self.drawing = Drawing.new(self.name)

    def row(self, items: list[tuple[str, object, list[str]]]) -> None:
        """Place primitives left to right, bottoms aligned; each is (instance, primitive, nets)."""
        x = 0
        for instance, primitive, connections in items:
            result = primitive.build(labels=False)
            if len(connections) != len(result.ports):
                raise ValueError(f"{instance} has ports {result.ports}, given {connections}")
            unknown = [net for net in connections if net not in self.ports and not net.startswith("n_")]
            if unknown:
                raise ValueError(f"{instance} connects to {unknown}, which are not ports of {self.name}")
            self._merge(result)
            self.placed.append(Placed(instance, result, x, 0, list(connections)))
            self.drawing.place(result.drawing, x, 0)
            x += result.drawing.bbox().width + GAP

    def _merge(self, result: Views) -> None:
        # every primitive draws into a layout of its own; copy its cell into ours
        source = result.drawing
        target = self.drawing.layout.create_cell(source.name)
        target.copy_tree(source.cell)
        source.layout = self.drawing.layout
        source.cell = target

    def guard(self, kind: str, double: bool, net: str, outer_net: str = "vdd") -> None:
        inside = self.inner_box().grow(RING_CLEARANCE)
        ring = GuardRing(f"{self.name}_ring", kind, inside.width / 1000, inside.height / 1000,
                         double=double, net=net, outer_net=outer_net)
        result = ring.build(labels=False)
        self._merge(result)
        # the ring cell was normalized: its hole starts one ring (or two) in from the origin
        hole_offset = self._hole_offset(ring)
        dx, dy = inside.x0 - hole_offset, inside.y0 - hole_offset
        self.drawing.place(result.drawing, dx, dy)
        self.rings.append((ring, result, dx, dy))

    @staticmethod
    def _hole_offset(ring: GuardRing) -> int:
        width = round(ring.ring_width_um * 1000)
        reach = width + (tech.rule("diff/tap.10") if ring.kind == "n" else tech.rule("psd.5a"))
        if ring.double:
            reach = 2 * width + ring.outer_gap() + (tech.rule("diff/tap.10") if ring.kind == "p"
                                                    else tech.rule("psd.5a"))
        return reach

    def inner_box(self) -> Box:
        box = self.placed[0].bbox()
        for item in self.placed[1:]:
            box = box.union(item.bbox())
        return box

    def all_stripes(self) -> list[tuple[str, Box]]:
        stripes = [stripe for item in self.placed for stripe in item.stripes()]
        for ring, result, dx, dy in self.rings:
            stripes += [(pin.net, pin.box.moved(dx, dy)) for pin in result.drawing.pins]
        return stripes

    def straps(self) -> None:
        """Horizontal met4 straps over the shared height of the primitives, nets in turn."""
        bottom = max(item.bbox().y0 for item in self.placed) + 1000
        top = min(item.bbox().y1 for item in self.placed) - 1000
        stripes = self.all_stripes()
        left = min(box.x0 for _, box in stripes)
        right = max(box.x1 for _, box in stripes)
        nets = [port for port in self.ports if any(net == port for net, _ in stripes)]
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise ValueError(f"{self.name}: no primitive reaches port(s) {', '.join(missing)}")
        ys = cut_positions(bottom, top, STRAP, STRAP_SPACE, 0)
        if len(ys) < len(nets):
            raise ValueError(f"{self.name}: {len(ys)} met4 straps fit, {len(nets)} nets need one each")
        labelled = set()
        for number, y in enumerate(ys):
            y -= y % tech.GRID_NM
            net = nets[number % len(nets)]
            strap = Box(left, y, right, y + STRAP)
            self.drawing.pin(net, "met4", strap, label=net not in labelled)
            labelled.add(net)
            for stripe_net, stripe in stripes:
                crossing = stripe.overlap(strap)
                if stripe_net == net and crossing is not None:
                    via(self.drawing, "met3", "met4", crossing)

    def spice(self) -> str:
        parts, seen = [], set()
        for item in self.placed:
            if item.views.drawing.name not in seen:
                parts.append(item.views.spice)
                seen.add(item.views.drawing.name)
        lines = [f"X{item.instance} {' '.join(item.connections)} {item.views.drawing.name}"
                 for item in self.placed]
        parts.append(views.subckt(self.name, self.ports, lines))
        return "\n".join(parts)

    def write(self, build_dir: Path, generator: str) -> dict[str, Path]:
        self.drawing.normalize()
        build_dir = Path(build_dir)
        paths = {
            "gds": views.write_gds(self.drawing, build_dir / "gds" / f"{self.name}.gds"),
            "spice": build_dir / "spice" / f"{self.name}.spice",
            "lef": build_dir / "lef" / f"{self.name}.lef",
        }
        paths["spice"].parent.mkdir(parents=True, exist_ok=True)
        paths["spice"].write_text(views.header("*", generator) + self.spice())
        paths["lef"].parent.mkdir(parents=True, exist_ok=True)
        paths["lef"].write_text(views.lef_text(self.drawing, self.ports, generator))
        return paths
