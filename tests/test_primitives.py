"""Mos, DifferentialPair, CurrentMirror and GuardRing: field checks, netlists, patterns and drawn views."""

from collections import Counter

import klayout.db as kdb
import pytest

from conftest import read_lef, read_spice
from remlay import tech
from remlay.block import Block
from remlay.primitives import fingers
from remlay.primitives.fingers import FingerArray, row_layout
from remlay.primitives.guard_ring import GuardRing
from remlay.primitives.transistors import CurrentMirror, DifferentialPair, Mos, interleave

MOS = dict(name="m", device="nfet_01v8", finger_width_um=2.0, length_um=0.5, fingers=4)
PAIR = dict(name="dp", device="nfet_01v8", finger_width_um=2.0, length_um=0.15, fingers=8)
MIRROR = dict(name="cm", device="nfet_01v8", finger_width_um=2.0, length_um=1.0, ratios=(1, 3))
RING = dict(name="gr", kind="p", inner_width_um=5.0, inner_height_um=3.0)
BASES = {Mos: MOS, DifferentialPair: PAIR, CurrentMirror: MIRROR, GuardRing: RING}
TRANSISTORS = (Mos, DifferentialPair, CurrentMirror)

IMPLANT = tech.rule("psd.5a")
WELL = tech.rule("diff/tap.8")
WELL_TAP = tech.rule("diff/tap.10")


def make(cls, **changes):
    return cls(**{**BASES[cls], **changes})


def bad(kind, field, value, expect=None, **others):
    """A case whose message must hold 'Owner.field = value' (or `expect`)."""
    expect = expect or f"{kind.__name__}.{field} = {value!r}"
    return pytest.param(kind, {**others, field: value}, expect, id=f"{kind.__name__}.{field}={value!r}")


def good(kind, field, value, **others):
    return pytest.param(kind, {**others, field: value}, id=f"{kind.__name__}.{field}={value!r}")


# field checks

COMMON_BAD = [
    ("device", "nokit_nfet"), ("device", 1), ("device", None),
    ("finger_width_um", 0.995), ("finger_width_um", 24.005), ("finger_width_um", 2.001),
    ("finger_width_um", "2.0"), ("finger_width_um", True), ("finger_width_um", None),
    ("length_um", 0.145), ("length_um", 20.005), ("length_um", 0.151), ("length_um", "0.5"),
    ("dummies", -1), ("dummies", 5), ("dummies", 1.0), ("dummies", True),
    ("guard", "x"), ("guard", "P"), ("guard", True),
    ("name", "1m"), ("name", "m-1"), ("name", ""), ("name", 7),
]

BAD = [bad(kind, field, value) for kind in TRANSISTORS for field, value in COMMON_BAD] + [
    # Mos
    bad(Mos, "drain", "d d"), bad(Mos, "gate", ""), bad(Mos, "source", "2s"), bad(Mos, "body", None),
    bad(Mos, "fingers", 0), bad(Mos, "fingers", 2001), bad(Mos, "fingers", 4.0), bad(Mos, "fingers", True),
    bad(Mos, "rows", 0), bad(Mos, "rows", 65), bad(Mos, "rows", 2.0),
    bad(Mos, "fingers", 5, rows=2),
    bad(Mos, "rows", 3, "Mos.fingers = 4: must split evenly over rows = 3", fingers=4),
    bad(Mos, "drain", "s"),
    # DifferentialPair
    bad(DifferentialPair, "drain_a", "a-b"), bad(DifferentialPair, "gate_a", ""),
    bad(DifferentialPair, "drain_b", 3), bad(DifferentialPair, "gate_b", "g b"),
    bad(DifferentialPair, "source", "1s"), bad(DifferentialPair, "body", None),
    bad(DifferentialPair, "fingers", 1), bad(DifferentialPair, "fingers", 2001),
    bad(DifferentialPair, "fingers", 8.0),
    bad(DifferentialPair, "rows", 0), bad(DifferentialPair, "rows", 65),
    bad(DifferentialPair, "pattern", "centroid"), bad(DifferentialPair, "pattern", None),
    bad(DifferentialPair, "dummy_row_width_um", 0.995), bad(DifferentialPair, "dummy_row_width_um", 24.005),
    bad(DifferentialPair, "dummy_row_width_um", "1"),
    bad(DifferentialPair, "fingers", 6),  # not a multiple of 2 x rows
    bad(DifferentialPair, "rows", 1),  # common_centroid, odd rows
    bad(DifferentialPair, "rows", 3, fingers=12),
    # CurrentMirror
    bad(CurrentMirror, "reference", "r-1"), bad(CurrentMirror, "source", ""), bad(CurrentMirror, "body", 5),
    bad(CurrentMirror, "ratios", "13"), bad(CurrentMirror, "ratios", 3), bad(CurrentMirror, "ratios", {1, 3}),
    bad(CurrentMirror, "ratios", (1,)), bad(CurrentMirror, "ratios", ()),
    bad(CurrentMirror, "ratios", (0, 3), "CurrentMirror.ratios[0] = 0"),
    bad(CurrentMirror, "ratios", (1, 0), "CurrentMirror.ratios[1] = 0"),
    bad(CurrentMirror, "ratios", (1, 501), "CurrentMirror.ratios[1] = 501"),
    bad(CurrentMirror, "ratios", (1, 3.0), "CurrentMirror.ratios[1] = 3.0"),
    bad(CurrentMirror, "ratios", (1, True), "CurrentMirror.ratios[1] = True"),
    bad(CurrentMirror, "outputs", "out"), bad(CurrentMirror, "outputs", ()),
    bad(CurrentMirror, "outputs", ("a", "b")),  # two outputs for one ratio
    bad(CurrentMirror, "outputs", ("out",), ratios=(1, 2, 3)),
    bad(CurrentMirror, "outputs", ("o-1",), "CurrentMirror.outputs[0] = 'o-1'"),
    # GuardRing
    bad(GuardRing, "name", "1g"), bad(GuardRing, "net", "1v"), bad(GuardRing, "outer_net", "v-dd"),
    bad(GuardRing, "kind", "x"), bad(GuardRing, "kind", "P"), bad(GuardRing, "kind", None),
    bad(GuardRing, "inner_width_um", 0.995), bad(GuardRing, "inner_width_um", 2000.005),
    bad(GuardRing, "inner_width_um", 5.001), bad(GuardRing, "inner_width_um", "5"),
    bad(GuardRing, "inner_height_um", 0.995), bad(GuardRing, "inner_height_um", 2000.005),
    bad(GuardRing, "ring_width_um", 0.495), bad(GuardRing, "ring_width_um", 10.005),
    bad(GuardRing, "double", "yes"), bad(GuardRing, "double", None), bad(GuardRing, "double", 2),
    bad(GuardRing, "outer_net", "vss", double=True),
    bad(GuardRing, "outer_net", "gnd", double=True, net="gnd"),
]


@pytest.mark.parametrize("kind, changes, expect", BAD)
def test_bad_field(kind, changes, expect):
    with pytest.raises(ValueError) as error:
        make(kind, **changes)
    assert expect in str(error.value)


COMMON_GOOD = [
    ("device", "nfet_01v8"), ("device", "pfet_01v8"),
    ("finger_width_um", 24.0), ("finger_width_um", 2.005),
    ("length_um", 0.15), ("length_um", 20.0), ("length_um", 0.155),
    ("dummies", 0), ("dummies", 4), ("guard", None), ("guard", "p"), ("guard", "n"),
    ("name", "_m"), ("name", "M9"),
]

GOOD = [good(kind, field, value) for kind in TRANSISTORS for field, value in COMMON_GOOD] + [
    good(Mos, "fingers", 1), good(Mos, "fingers", 2000),
    good(Mos, "rows", 64, fingers=64), good(Mos, "rows", 1),
    good(Mos, "gate", "d"),  # a diode
    good(DifferentialPair, "fingers", 2, rows=1, pattern="interdigitated"),
    good(DifferentialPair, "fingers", 2000, rows=1, pattern="interdigitated"),
    good(DifferentialPair, "rows", 64, fingers=128),
    good(DifferentialPair, "rows", 3, fingers=12, pattern="interdigitated"),
    good(DifferentialPair, "dummy_row_width_um", 1.0), good(DifferentialPair, "dummy_row_width_um", 24.0),
    good(CurrentMirror, "ratios", (1, 1)), good(CurrentMirror, "ratios", (500, 500)),
    good(CurrentMirror, "ratios", (1, 500)),
    good(CurrentMirror, "outputs", ("a", "b"), ratios=(1, 2, 3), finger_width_um=2.5),
    good(GuardRing, "kind", "n"),
    good(GuardRing, "inner_width_um", 1.0), good(GuardRing, "inner_width_um", 2000.0),
    good(GuardRing, "inner_height_um", 1.0), good(GuardRing, "inner_height_um", 2000.0),
    good(GuardRing, "ring_width_um", 0.5), good(GuardRing, "ring_width_um", 10.0),
    good(GuardRing, "double", True), good(GuardRing, "double", False),
    good(GuardRing, "net", "vss", double=False, outer_net="vss"),
]


@pytest.mark.parametrize("kind, changes", GOOD)
def test_good_field(kind, changes):
    item = make(kind, **changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


@pytest.mark.parametrize("value", [1, 0, 1.0])
def test_ring_double_must_be_bool(value):
    with pytest.raises(ValueError, match="GuardRing.double"):
        make(GuardRing, double=value)


REPEATED = [
    (DifferentialPair, dict(drain_b="da"), "da"),
    (DifferentialPair, dict(source="da"), "da"),
    (DifferentialPair, dict(source="db"), "db"),
    (DifferentialPair, dict(gate_b="ga"), "ga"),
    (CurrentMirror, dict(outputs=("ref",)), "ref"),
    (CurrentMirror, dict(source="out"), "out"),
    (CurrentMirror, dict(ratios=(1, 2, 3), outputs=("o", "o")), "o"),
]


@pytest.mark.parametrize("kind, changes, net", REPEATED)
def test_repeated_net(kind, changes, net):
    with pytest.raises(ValueError) as error:
        make(kind, **changes)
    assert kind.__name__ in str(error.value)
    assert net in str(error.value)


@pytest.mark.parametrize("kind, changes, net", REPEATED)
def test_repeated_net_names_field(kind, changes, net):
    with pytest.raises(ValueError) as error:
        make(kind, **changes)
    fields = [field for field in ("drain_a", "drain_b", "gate_a", "gate_b", "reference", "outputs", "source")
              if field in changes]
    assert any(f"{kind.__name__}.{field}" in str(error.value) for field in fields)


# the narrowest finger holds one 0.4 um met2 track per source and drain net, 0.3 um apart
NARROWEST = [
    (Mos, {}, 1.1),
    (DifferentialPair, {}, 1.8),
    (CurrentMirror, {}, 1.8),
    (CurrentMirror, dict(ratios=(1, 2, 3), outputs=("a", "b")), 2.5),
]


@pytest.mark.parametrize("kind, changes, width", NARROWEST, ids=lambda value: str(value))
def test_narrowest_finger_builds(kind, changes, width):
    make(kind, finger_width_um=width, **changes).build()


@pytest.mark.parametrize("kind, changes, width", NARROWEST, ids=lambda value: str(value))
def test_narrower_finger_is_refused(kind, changes, width):
    narrower = round(width - 0.005, 3)
    with pytest.raises(ValueError, match=rf"{kind.__name__}.finger_width_um = {narrower}: must be at least "
                                         rf"{width:g} um"):
        make(kind, finger_width_um=narrower, **changes)


# SPICE view

def devices(written, name):
    return Counter((d.drain, d.gate, d.source, d.body, d.w, d.l, d.m) for d in written.spice[name].devices)


def test_mos_netlist(write_views):
    written = write_views(make(Mos))
    cell = written.spice["m"]
    assert cell.ports == ["d", "g", "s", "b"]
    assert {device.model for device in cell.devices} == {"sky130_fd_pr__nfet_01v8"}
    # s d s d s between one dummy at each end, both on s
    assert devices(written, "m") == Counter({("d", "g", "s", "b", 2.0, 0.5, 4): 1,
                                             ("s", "b", "s", "b", 2.0, 0.5, 2): 1})


def test_mos_odd_fingers_and_rows(write_views):
    written = write_views(make(Mos, fingers=6, rows=2, dummies=2, device="pfet_01v8"))
    assert {device.model for device in written.spice["m"].devices} == {"sky130_fd_pr__pfet_01v8"}
    # three fingers a row: s d s d, so the right dummies sit on d
    assert devices(written, "m") == Counter({("d", "g", "s", "b", 2.0, 0.5, 6): 1,
                                             ("s", "b", "s", "b", 2.0, 0.5, 4): 1,
                                             ("d", "b", "d", "b", 2.0, 0.5, 4): 1})


def test_mos_without_dummies(write_views):
    written = write_views(make(Mos, dummies=0, body="s"))
    assert written.spice["m"].ports == ["d", "g", "s"]
    assert devices(written, "m") == Counter({("d", "g", "s", "s", 2.0, 0.5, 4): 1})


@pytest.mark.parametrize("pattern", ["common_centroid", "interdigitated"])
def test_pair_netlist(write_views, pattern):
    written = write_views(make(DifferentialPair, pattern=pattern))
    assert written.spice["dp"].ports == ["da", "ga", "db", "gb", "s", "b"]
    # 2 rows of 4 + 4 fingers and 2 end dummies, plus two 1 um dummy rows of 10 fingers
    assert devices(written, "dp") == Counter({("da", "ga", "s", "b", 2.0, 0.15, 8): 1,
                                              ("db", "gb", "s", "b", 2.0, 0.15, 8): 1,
                                              ("s", "b", "s", "b", 2.0, 0.15, 4): 1,
                                              ("s", "b", "s", "b", 1.0, 0.15, 20): 1})


def test_pair_without_dummies(write_views):
    written = write_views(make(DifferentialPair, fingers=12, dummies=0))
    assert devices(written, "dp") == Counter({("da", "ga", "s", "b", 2.0, 0.15, 12): 1,
                                              ("db", "gb", "s", "b", 2.0, 0.15, 12): 1})


def test_mirror_netlist(write_views):
    written = write_views(make(CurrentMirror))
    assert written.spice["cm"].ports == ["ref", "out", "s", "b"]
    # one unit of two fingers for the reference, three for the output
    assert devices(written, "cm") == Counter({("ref", "ref", "s", "b", 2.0, 1.0, 2): 1,
                                              ("out", "ref", "s", "b", 2.0, 1.0, 6): 1,
                                              ("s", "b", "s", "b", 2.0, 1.0, 2): 1})


def test_mirror_with_two_outputs(write_views):
    written = write_views(make(CurrentMirror, finger_width_um=3.0, ratios=(2, 3, 5), outputs=("o1", "o2"),
                               dummies=0))
    assert written.spice["cm"].ports == ["ref", "o1", "o2", "s", "b"]
    assert devices(written, "cm") == Counter({("ref", "ref", "s", "b", 3.0, 1.0, 4): 1,
                                              ("o1", "ref", "s", "b", 3.0, 1.0, 6): 1,
                                              ("o2", "ref", "s", "b", 3.0, 1.0, 10): 1})


# patterns

@pytest.fixture
def arrays(monkeypatch):
    """Every FingerArray that a build draws."""
    seen = []
    draw = FingerArray.draw

    def record(self, drawing):
        seen.append(self)
        return draw(self, drawing)

    monkeypatch.setattr(FingerArray, "draw", record)
    return seen


def test_common_centroid_sequence():
    pair = make(DifferentialPair, fingers=32, rows=4)
    assert [pair.sequence(row) for row in range(4)] == [list("ABBAABBA"), list("BAABBAAB")] * 2


def test_interdigitated_sequence():
    pair = make(DifferentialPair, fingers=12, rows=3, pattern="interdigitated")
    assert [pair.sequence(row) for row in range(3)] == [list("ABAB")] * 3


@pytest.mark.parametrize("fingers, rows, length", [(8, 2, 0.15), (12, 2, 0.15), (16, 4, 0.5), (24, 2, 1.0)])
def test_common_centroid_balances(arrays, fingers, rows, length):
    make(DifferentialPair, fingers=fingers, rows=rows, length_um=length).build()
    array = arrays[-1]
    sums = {"A": [0, 0, 0], "B": [0, 0, 0]}  # count, twice the x sum (nm), row sum
    for number, row in enumerate(array.rows):
        _, gates, _ = row_layout(row, array.length)
        for gate, (x0, x1) in zip(row.gates, gates):
            if gate.device in sums:
                sums[gate.device][0] += 1
                sums[gate.device][1] += x0 + x1
                sums[gate.device][2] += number
    assert sums["A"] == sums["B"]
    assert sums["A"][0] == fingers


INTERLEAVED = [[1, 10], [1, 3], [1, 2], [2, 3, 5], [7, 2, 1], [4, 4, 1], [3, 3], [1, 500]]


@pytest.mark.parametrize("counts", INTERLEAVED, ids=str)
def test_interleave_spreads_units(counts):
    order = interleave(counts)
    assert Counter(order) == Counter(dict(enumerate(counts)))
    centre = (len(order) - 1) / 2
    for device, count in enumerate(counts):
        mean = sum(place for place, unit in enumerate(order) if unit == device) / count
        assert abs(mean - centre) <= 0.5 + 1e-9, (device, mean, centre)


def test_mirror_row_follows_interleave(arrays):
    make(CurrentMirror, ratios=(1, 10), dummies=1).build()
    gates = [gate.device for gate in arrays[-1].rows[0].gates]
    assert gates[0] == gates[-1] == "dummy"
    units = gates[1:-1:2]
    assert gates[1:-1] == [label for label in units for _ in range(2)]
    assert units == ["R" if device == 0 else "O1" for device in interleave([1, 10])]


# drawn views

SAMPLES = {
    "mos_n": Mos("mos_n", "nfet_01v8", 2.0, 0.5, 4),
    "mos_p": Mos("mos_p", "pfet_01v8", 2.0, 0.15, 6, rows=2, guard="p"),
    "pair_cc": DifferentialPair("pair_cc", "nfet_01v8", 2.0, 0.15, 8, guard="p"),
    "pair_id": DifferentialPair("pair_id", "pfet_01v8", 2.0, 0.15, 8, pattern="interdigitated", guard="n"),
    "mirror": CurrentMirror("mirror", "pfet_01v8", 2.0, 1.0, (1, 3)),
    "ring_p": GuardRing("ring_p", "p", 5.0, 3.0, double=True),
    "ring_n": GuardRing("ring_n", "n", 5.0, 3.0),
}
DEVICE_SAMPLES = [name for name, item in SAMPLES.items() if not isinstance(item, GuardRing)]
RING_SAMPLES = [name for name, item in SAMPLES.items() if isinstance(item, GuardRing)]

DRAWN = {tech.DIFF, tech.POLY, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2,
         tech.VIA2, tech.MET3, tech.TAP, tech.NPC, tech.NSDM, tech.PSDM}
RING_DRAWN = {tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3}


@pytest.mark.parametrize("name", SAMPLES)
def test_lef_matches_gds(write_views, name):
    item = SAMPLES[name]
    written = write_views(item)
    lef = written.lef
    box = written.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert lef.macro == name
    assert (round(lef.size_um[0] * 1000), round(lef.size_um[1] * 1000)) == (box.width(), box.height())
    assert lef.header.startswith("#") and f"remlay.{type(item).__name__}" in lef.header
    assert written.spice_text.splitlines()[0].startswith("*")
    assert f"remlay.{type(item).__name__}" in written.spice_text.splitlines()[0]

    # a met3 pin for every port, drawn on the pin layer, inside the cell
    assert list(lef.pins) == item.ports == written.spice[name].ports
    pin_shapes = written.region(tech.PIN["met3"])
    for port, rects in lef.pins.items():
        assert rects, port
        for layer, (x0, y0, x1, y1) in rects:
            assert layer == "met3"
            assert 0 <= x0 < x1 <= lef.size_um[0] and 0 <= y0 < y1 <= lef.size_um[1]
            pin = kdb.Region(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
            assert (pin - pin_shapes).is_empty(), (port, x0, y0)


def test_header_names_given_generator(write_views):
    written = write_views(make(Mos), "blocks.nokit")
    assert written.lef.header == "# generated by blocks.nokit; do not edit"
    assert written.spice_text.splitlines()[0] == "* generated by blocks.nokit; do not edit"


@pytest.mark.parametrize("name", DEVICE_SAMPLES)
def test_device_layers(write_views, name):
    item = SAMPLES[name]
    written = write_views(item)
    layers = written.layers()
    assert {layer.gds for layer in DRAWN} <= layers
    assert (tech.NWELL.gds in layers) == (item.device == "pfet_01v8")
    assert (tech.GUARD_MARK_P.gds in layers) == (item.guard == "p")
    assert (tech.GUARD_MARK_N.gds in layers) == (item.guard == "n")
    assert tech.VIA3.gds not in layers and tech.MET4.gds not in layers

    # implants and well cover what they should
    diff, tap = written.region(tech.DIFF.gds), written.region(tech.TAP.gds)
    implant, tap_implant = (tech.PSDM, tech.NSDM) if item.device == "pfet_01v8" else (tech.NSDM, tech.PSDM)
    assert (diff - written.region(implant.gds)).is_empty()
    assert (tap - written.region(tap_implant.gds)).is_empty()
    assert (diff & written.region(tap_implant.gds)).is_empty()
    if item.device == "pfet_01v8":
        assert ((diff + tap) - written.region(tech.NWELL.gds)).is_empty()
    if item.guard is not None:
        assert (diff - written.region(tech.GUARD_MARKS[item.guard].gds)).is_empty()


@pytest.mark.parametrize("name", RING_SAMPLES)
def test_ring_layers(write_views, name):
    item = SAMPLES[name]
    layers = write_views(item).layers()
    assert {layer.gds for layer in RING_DRAWN} <= layers
    assert tech.GUARD_MARK_P.gds not in layers and tech.GUARD_MARK_N.gds not in layers
    assert tech.DIFF.gds not in layers and tech.POLY.gds not in layers
    kinds = {item.kind, {"p": "n", "n": "p"}[item.kind]} if item.double else {item.kind}
    assert (tech.PSDM.gds in layers) == ("p" in kinds)
    assert (tech.NSDM.gds in layers) == ("n" in kinds)
    assert (tech.NWELL.gds in layers) == ("n" in kinds)


# Hand sizes of a one-row Mos. The row is two end regions, the gates and the interior
# regions; the taps span the row plus EDGE each side, or more when the met3 stripes of
# the four nets need it. Each zone holds 600 nm (a literal in fingers.py) and one gate
# track with its space for each gate net. The cell is the tap box grown by the margin:
# psd.5a of tap implant for an nfet, diff/tap.8 of n well for a pfet.

def zone(gate_nets):
    return 600 + gate_nets * (fingers.GATE_TRACK + fingers.TRACK_SPACE)


def stripes_width(nets):
    return nets * (fingers.STRIPE + fingers.STRIPE_SPACE) - fingers.STRIPE_SPACE


@pytest.mark.parametrize("device, margin", [("nfet_01v8", IMPLANT), ("pfet_01v8", WELL)])
def test_mos_size_with_dummies(write_views, device, margin):
    written = write_views(Mos("m", device, 2.0, 0.5, 4, dummies=1))
    gates = 4 + 2
    row = 2 * fingers.END_REGION + gates * 500 + (gates - 1) * fingers.REGION
    assert row > stripes_width(4)
    width = row + 2 * fingers.EDGE
    height = 2 * fingers.TAP + 2 * zone(2) + 2000  # gate nets g and b
    assert (width, height) == (5530, 7000)
    check_size(written, width, height, margin)


@pytest.mark.parametrize("device, margin", [("nfet_01v8", IMPLANT), ("pfet_01v8", WELL)])
def test_mos_size_widened_for_stripes(write_views, device, margin):
    written = write_views(Mos("m", device, 2.0, 0.15, 1, dummies=0))
    row = 2 * fingers.END_REGION + 150
    assert row + 2 * fingers.EDGE < stripes_width(4)
    width = stripes_width(4)  # 2500 nm, an even split on the 5 nm grid
    height = 2 * fingers.TAP + 2 * zone(1) + 2000
    check_size(written, width, height, margin)


def check_size(written, width, height, margin):
    taps = written.region(tech.TAP.gds).bbox()
    assert (taps.width(), taps.height()) == (width, height)
    assert written.bbox() == taps.enlarged(margin, margin)


# GuardRing

def rings(written):
    """Merged tap polygons, innermost first, with the boxes of their holes."""
    found = []
    for polygon in written.region(tech.TAP.gds).merged().each():
        holes = [kdb.Polygon(list(polygon.each_point_hole(number))).bbox() for number in range(polygon.holes())]
        found.append((polygon.bbox(), holes))
    return sorted(found, key=lambda item: item[0].width())


# hole offset from the normalized origin: the ring, then its implant (p) or well (n) margin
# beyond it; for double, the first ring, the gap, the second ring and its margin
@pytest.mark.parametrize("kind, double, ring_width, offset", [
    ("p", False, 0.5, 500 + IMPLANT),
    ("n", False, 0.5, 500 + WELL_TAP),
    ("p", False, 2.0, 2000 + IMPLANT),
    ("p", True, 0.5, 500 + 1150 + 500 + WELL_TAP),  # gap: nwell.2a - 500 + diff/tap.10 + 200
    ("n", True, 0.5, 500 + 810 + 500 + IMPLANT),  # gap: diff/tap.10 + 2 psd.5a + nsdm.1
])
def test_ring_is_closed(write_views, kind, double, ring_width, offset):
    ring = GuardRing("gr", kind, 5.0, 3.0, ring_width_um=ring_width, double=double)
    written = write_views(ring)
    found = rings(written)
    assert len(found) == (2 if double else 1)
    assert all(len(holes) == 1 for _, holes in found)
    assert found[0][1][0] == kdb.Box(offset, offset, offset + 5000, offset + 3000)
    assert Block._hole_offset(ring) == offset

    # a ring of its own kind inside, the other kind outside
    inner, outer = kdb.Region(found[0][0]), kdb.Region(found[-1][0])
    implants = {"p": tech.PSDM, "n": tech.NSDM}
    other = {"p": "n", "n": "p"}[kind]
    tap = written.region(tech.TAP.gds)
    assert ((tap & inner) - written.region(implants[kind].gds)).is_empty()
    if double:
        assert ((tap - inner) - written.region(implants[other].gds)).is_empty()
        assert not (outer - inner).is_empty()
    in_well = ((tap & inner) - written.region(tech.NWELL.gds)).is_empty()
    assert in_well == (kind == "n")


def test_ring_has_no_devices(write_views):
    ring = GuardRing("gr", "p", 5.0, 3.0, double=True)
    cell = write_views(ring).spice["gr"]
    assert cell.ports == ["vss", "vdd"]
    assert cell.devices == [] and cell.instances == []


# readers

def test_spice_reader_rejects_garbled_lines():
    with pytest.raises(ValueError):
        read_spice(".subckt a x\nM1 x x x x nfet w=1\n.ends a\n")
    with pytest.raises(ValueError):
        read_spice(".subckt a x\nX1 x x x x nfet w=1 l=1\n.ends a\n")
    with pytest.raises(ValueError):
        read_spice(".subckt a x\n")


def test_lef_reader_needs_size():
    with pytest.raises(ValueError):
        read_lef("# generated by nokit\nMACRO a\nEND a\n")
