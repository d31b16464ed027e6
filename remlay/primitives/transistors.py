"""Mos, DifferentialPair and CurrentMirror: finger arrays with their netlists."""

from dataclasses import dataclass

from remlay import tech, views
from remlay.geometry import Drawing, nm
from remlay.primitives.base import (Primitive, Views, is_number, need_choice, need_distinct, need_int, need_name,
                                    need_number)
from remlay.primitives.fingers import DEVICES, Device, FingerArray, Gate, Row, most_nets, narrowest_finger

WIDEST_FINGER = 24.0  # keeps every diffusion within 15 um of a tap (LU.2, LU.3)
DUMMY_ROW_WIDTH = (1.0, WIDEST_FINGER)
# kit rule on the shortest gate, where it is not poly.1a
SHORTEST_GATE_RULE = {
    "pfet_01v8_lvt": "poly.1b",
    "nfet_g5v0d10v5": "hvpoly.13",
    "pfet_g5v0d10v5": "hvpoly.13",
}
LENGTH = {device: (tech.RULES[SHORTEST_GATE_RULE.get(device, "poly.1a")].value_um, 20.0) for device in DEVICES}
GUARDS = (None, "p", "n")


def check_common(owner, self, nets: int | None):
    """Device, finger width (when the row's nets are known), length, dummies and guard."""
    need_choice(owner, "device", self.device, tuple(DEVICES))
    if nets is not None:
        check_finger_width(owner, self, nets)
    shortest, longest = LENGTH[self.device]
    if self.device in SHORTEST_GATE_RULE and is_number(self.length_um) and self.length_um < shortest:
        raise ValueError(f"{owner}.length_um = {self.length_um!r}: must be at least {shortest:g} um "
                         f"for {self.device} (kit rule {SHORTEST_GATE_RULE[self.device]}); "
                         f"allowed range is {shortest} to {longest}")
    need_number(owner, "length_um", self.length_um, shortest, longest, step=0.005)
    need_int(owner, "dummies", self.dummies, 0, 4)
    need_choice(owner, "guard", self.guard, GUARDS)
    if self.guard == "n" and self.device == "pfet_g5v0d10v5":
        # Block.guard leaves 1.5 um to the ring, so the ring's well would sit 1.32 um from ours
        raise ValueError(f"{owner}.guard = 'n': a pfet_g5v0d10v5 takes a p ring (guard='p') or none; "
                         f"the low-voltage n well of an n ring must stay "
                         f"{tech.RULES['hvnwell.8'].value_um:g} um from its thick-oxide n well "
                         "(kit rule hvnwell.8)")


def check_finger_width(owner, self, nets: int):
    """A row of `nets` source and drain nets needs a met2 track for each."""
    narrowest = narrowest_finger(nets) / 1000
    value = self.finger_width_um
    if is_number(value) and value < narrowest:
        raise ValueError(f"{owner}.finger_width_um = {value!r}: must be at least {narrowest:g} um, so that "
                         f"each row holds a met2 track for each of its {nets} source and drain nets; "
                         f"allowed range is {narrowest} to {WIDEST_FINGER}")
    need_number(owner, "finger_width_um", value, narrowest, WIDEST_FINGER, step=0.005)


def dummy_gates(count: int, net: str) -> tuple[Gate, ...]:
    return tuple(Gate("dummy", net) for _ in range(count))


def with_end_dummies(regions: list[str], gates: list[Gate], dummies: int,
                     body: str) -> tuple[list[str], list[Gate]]:
    """Dummy fingers at both ends, each shorted to the region it sits beside."""
    left, right = regions[0], regions[-1]
    regions = [left] * dummies + regions + [right] * dummies
    gates = list(dummy_gates(dummies, body)) + gates + list(dummy_gates(dummies, body))
    return regions, gates


def unit_row(units: list[str], devices: dict[str, Device], source: str) -> tuple[list[str], list[Gate]]:
    """Units of two fingers (gate, drain, gate) that share their sources."""
    regions, gates = [source], []
    for label in units:
        device = devices[label]
        gates += [Gate(label, device.gate), Gate(label, device.gate)]
        regions += [device.drain, source]
    return regions, gates


def finish(owner, array: FingerArray, devices, ports, name, labels) -> Views:
    drawing = Drawing.new(name)
    try:
        stripes = array.draw(drawing)
    except ValueError as error:
        raise ValueError(f"{owner} {name}: {error} (widen finger_width_um)") from None
    for net in ports:
        for number, stripe in enumerate(stripes.get(net, [])):
            drawing.pin(net, "met3", stripe, label=labels and number == 0)
    drawing.normalize()
    counts = array.netlist_devices(devices)
    lines = views.device_lines(array.device, array.length, counts, array.body)
    return Views(drawing, ports, views.subckt(name, ports, lines))


@dataclass(frozen=True)
class Mos(Primitive):
    """One multi-finger transistor, its fingers split evenly over `rows`.

    name: cell and subcircuit name, a SPICE name.
    device: "nfet_01v8" or "pfet_01v8" (1.8 V, thin oxide), "nfet_01v8_lvt" or
        "pfet_01v8_lvt" (1.8 V, low threshold, under lvtn), or "nfet_g5v0d10v5" or
        "pfet_g5v0d10v5" (5 V, thick oxide, drawn inside hvi).
    finger_width_um: width of one finger, 1.1 to 24.0 um on a 5 nm step.
    length_um: gate length on a 5 nm step, 0.15 to 20.0 um for nfet_01v8, pfet_01v8 and
        nfet_01v8_lvt, 0.35 to 20.0 um for pfet_01v8_lvt, 0.5 to 20.0 um for
        nfet_g5v0d10v5 and pfet_g5v0d10v5.
    fingers: total fingers of the transistor (1 to 2000), so the drawn width is
        fingers x finger_width_um; dummies are not counted.
    rows: rows of fingers, 1 to 64; fingers must be a multiple of rows.
    dummies: dummy fingers at each end of every row (0 to 4), gates on body.
    drain, gate, source, body: net names of the ports; gate may equal drain (a diode).
    guard: None, or "p" or "n" to draw the guard mark that asks for a ring of that kind;
        a pfet_g5v0d10v5 takes None or "p".

    Example: Mos("m1", "nfet_01v8", 2.0, 0.5, 4) is 8 um of 0.5 um nfet in four fingers.
    """

    name: str
    device: str
    finger_width_um: float
    length_um: float
    fingers: int
    rows: int = 1
    dummies: int = 1
    drain: str = "d"
    gate: str = "g"
    source: str = "s"
    body: str = "b"
    guard: str | None = None

    NET_FIELDS = ("drain", "gate", "source", "body")

    def __post_init__(self):
        owner = "Mos"
        self.coerce()
        self.check_names()
        check_common(owner, self, 2)
        need_int(owner, "fingers", self.fingers, 1, 2000)
        need_int(owner, "rows", self.rows, 1, 64)
        if self.fingers % self.rows:
            raise ValueError(f"Mos.fingers = {self.fingers}: must split evenly over rows = {self.rows}")
        if self.drain == self.source:
            raise ValueError(f"Mos.drain = {self.drain!r}: must differ from source")

    @property
    def ports(self) -> list[str]:
        return list(dict.fromkeys([self.drain, self.gate, self.source, self.body]))

    def build(self, labels: bool = True) -> Views:
        devices = {"M": Device(self.drain, self.gate, self.source)}
        rows = []
        for _ in range(self.rows):
            count = self.fingers // self.rows
            regions = [self.source if index % 2 == 0 else self.drain for index in range(count + 1)]
            gates = [Gate("M", self.gate)] * count
            regions, gates = with_end_dummies(regions, gates, self.dummies, self.body)
            rows.append(Row(nm(self.finger_width_um), tuple(regions), tuple(gates)))
        array = FingerArray(self.device, nm(self.length_um), tuple(rows), self.body, self.guard)
        return finish("Mos", array, devices, self.ports, self.name, labels)


PATTERNS = ("common_centroid", "interdigitated")


@dataclass(frozen=True)
class DifferentialPair(Primitive):
    """Two matched transistors A and B with a common source, in units of two fingers.

    common_centroid alternates ABBA and BAAB from row to row and needs an even
    number of rows; interdigitated repeats AB on every row. With dummies, every
    row ends in dummy fingers and a dummy row lies above and below the array.

    name: cell and subcircuit name, a SPICE name.
    device: any device that Mos takes.
    finger_width_um: width of one finger, 1.8 to 24.0 um on a 5 nm step.
    length_um: gate length on a 5 nm step, 0.15 to 20.0 um (0.35 to 20.0 um for
        pfet_01v8_lvt, 0.5 to 20.0 um for the two g5v0d10v5 devices).
    fingers: fingers of each side (2 to 2000), a multiple of 2 x rows, so each
        side is fingers x finger_width_um wide.
    rows: rows of fingers, 1 to 64.
    pattern: "common_centroid" or "interdigitated".
    dummies: dummy fingers at each end of every row (0 to 4); with none, the
        dummy rows are left out too.
    dummy_row_width_um: finger width of the two dummy rows, 1.0 to 24.0 um.
    drain_a, gate_a, drain_b, gate_b, source, body: net names of the ports.
    guard: None, or "p" or "n" to draw the guard mark that asks for a ring of that kind.
    """

    name: str
    device: str
    finger_width_um: float
    length_um: float
    fingers: int
    rows: int = 2
    pattern: str = "common_centroid"
    dummies: int = 1
    dummy_row_width_um: float = 1.0
    drain_a: str = "da"
    gate_a: str = "ga"
    drain_b: str = "db"
    gate_b: str = "gb"
    source: str = "s"
    body: str = "b"
    guard: str | None = None

    NET_FIELDS = ("drain_a", "gate_a", "drain_b", "gate_b", "source", "body")

    def __post_init__(self):
        owner = "DifferentialPair"
        self.coerce()
        self.check_names()
        check_common(owner, self, 3)
        need_int(owner, "fingers", self.fingers, 2, 2000)
        need_int(owner, "rows", self.rows, 1, 64)
        need_choice(owner, "pattern", self.pattern, PATTERNS)
        need_number(owner, "dummy_row_width_um", self.dummy_row_width_um, *DUMMY_ROW_WIDTH, step=0.005)
        if self.fingers % (2 * self.rows):
            raise ValueError(f"DifferentialPair.fingers = {self.fingers}: must be a multiple of "
                             f"2 x rows = {2 * self.rows} (units of two fingers, equal on every row)")
        if self.pattern == "common_centroid" and self.rows % 2:
            raise ValueError(f"DifferentialPair.rows = {self.rows}: common_centroid needs an even "
                             "number of rows")
        need_distinct(owner, [("drain_a", self.drain_a), ("drain_b", self.drain_b),
                              ("source", self.source)])
        need_distinct(owner, [("gate_a", self.gate_a), ("gate_b", self.gate_b)])

    @property
    def ports(self) -> list[str]:
        return list(dict.fromkeys([self.drain_a, self.gate_a, self.drain_b, self.gate_b,
                                   self.source, self.body]))

    def sequence(self, row: int) -> list[str]:
        units = self.fingers // 2 // self.rows * 2
        if self.pattern == "interdigitated":
            return ["A" if index % 2 == 0 else "B" for index in range(units)]
        first, second = ("A", "B") if row % 2 == 0 else ("B", "A")
        return [first if index % 4 in (0, 3) else second for index in range(units)]

    def build(self, labels: bool = True) -> Views:
        devices = {"A": Device(self.drain_a, self.gate_a, self.source),
                   "B": Device(self.drain_b, self.gate_b, self.source)}
        rows = []
        for row in range(self.rows):
            regions, gates = unit_row(self.sequence(row), devices, self.source)
            regions, gates = with_end_dummies(regions, gates, self.dummies, self.body)
            rows.append(Row(nm(self.finger_width_um), tuple(regions), tuple(gates)))
        if self.dummies:
            count = len(rows[0].gates)
            dummy = Row(nm(self.dummy_row_width_um), (self.source,) * (count + 1),
                        dummy_gates(count, self.body))
            rows = [dummy] + rows + [dummy]
        array = FingerArray(self.device, nm(self.length_um), tuple(rows), self.body, self.guard)
        return finish("DifferentialPair", array, devices, self.ports, self.name, labels)


def interleave(counts: list[int]) -> list[int]:
    """Spread each device's units evenly along a row (device index per unit)."""
    total = sum(counts)
    places = []
    for device, count in enumerate(counts):
        places += [((unit + 0.5) * total / count, device) for unit in range(count)]
    return [device for _, device in sorted(places)]


@dataclass(frozen=True)
class CurrentMirror(Primitive):
    """A diode-connected reference and outputs in integer ratios, interleaved along one row.

    name: cell and subcircuit name, a SPICE name.
    device: any device that Mos takes.
    finger_width_um: width of one finger on a 5 nm step, up to 24.0 um and at least
        0.7 um per output plus 1.1 um (1.8 um for one output).
    length_um: gate length on a 5 nm step, 0.15 to 20.0 um (0.35 to 20.0 um for
        pfet_01v8_lvt, 0.5 to 20.0 um for the two g5v0d10v5 devices).
    ratios: units of two fingers for each device, reference first, each 1 to
        500; any sequence of whole numbers. (1, 4) draws a two-finger reference
        and an eight-finger output, so the output carries four times the reference.
    dummies: dummy fingers at each end of the row (0 to 4).
    reference: net of the reference drain and of every gate.
    outputs: one net per output drain, as many as ratios after the first and at
        most 32, whose tracks need 23.5 um fingers.
    source, body: net names of the ports.
    guard: None, or "p" or "n" to draw the guard mark that asks for a ring of that kind.
    """

    name: str
    device: str
    finger_width_um: float
    length_um: float
    ratios: tuple[int, ...]
    dummies: int = 1
    reference: str = "ref"
    outputs: tuple[str, ...] = ("out",)
    source: str = "s"
    body: str = "b"
    guard: str | None = None

    NET_FIELDS = ("reference", "source", "body")
    SEQUENCE_FIELDS = {"ratios": "(1, 4)", "outputs": "('out',)"}

    def __post_init__(self):
        owner = "CurrentMirror"
        self.coerce()
        self.check_names()
        check_common(owner, self, None)
        if len(self.ratios) < 2:
            raise ValueError(f"CurrentMirror.ratios = {self.ratios!r}: must hold a reference "
                             "and at least one output, such as (1, 4)")
        for index, ratio in enumerate(self.ratios):
            need_int(owner, f"ratios[{index}]", ratio, 1, 500)
        if len(self.outputs) != len(self.ratios) - 1:
            raise ValueError(f"CurrentMirror.outputs = {self.outputs!r}: must name "
                             f"{len(self.ratios) - 1} outputs, one for each ratio after the first")
        for index, net in enumerate(self.outputs):
            need_name(owner, f"outputs[{index}]", net)
        need_distinct(owner, [("reference", self.reference),
                              *((f"outputs[{index}]", net) for index, net in enumerate(self.outputs)),
                              ("source", self.source)])
        most = most_nets(nm(WIDEST_FINGER)) - 2
        if len(self.outputs) > most:
            raise ValueError(f"CurrentMirror.outputs = {self.outputs!r}: {len(self.outputs)} outputs need "
                             f"fingers of at least {narrowest_finger(len(self.outputs) + 2) / 1000:g} um, "
                             f"beyond the widest {WIDEST_FINGER} um; use at most {most} outputs")
        check_finger_width(owner, self, len(self.outputs) + 2)

    @property
    def ports(self) -> list[str]:
        return list(dict.fromkeys([self.reference, *self.outputs, self.source, self.body]))

    def build(self, labels: bool = True) -> Views:
        labels_of = ["R"] + [f"O{index + 1}" for index in range(len(self.outputs))]
        drains = [self.reference, *self.outputs]
        devices = {label: Device(drain, self.reference, self.source)
                   for label, drain in zip(labels_of, drains)}
        units = [labels_of[index] for index in interleave(list(self.ratios))]
        regions, gates = unit_row(units, devices, self.source)
        regions, gates = with_end_dummies(regions, gates, self.dummies, self.body)
        rows = (Row(nm(self.finger_width_um), tuple(regions), tuple(gates)),)
        array = FingerArray(self.device, nm(self.length_um), rows, self.body, self.guard)
        return finish("CurrentMirror", array, devices, self.ports, self.name, labels)
