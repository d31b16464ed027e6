"""ResistorArray: field checks, netlist, drawn rules, centroids, pins and the written views."""

import re
from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import numpy as np
import pytest

from conftest import read_written
from remlay import tech, views
from remlay.block import Block
from remlay.primitives.centroid import centroid_offset, common_centroid
from remlay.primitives.resistors import ResistorArray

BASE = dict(name="ra", width_um=1.41, length_um=8.0, units=(4, 4))
MODELS = {0.35: "sky130_fd_pr__res_high_po_0p35", 0.69: "sky130_fd_pr__res_high_po_0p69",
          1.41: "sky130_fd_pr__res_high_po_1p41", 2.85: "sky130_fd_pr__res_high_po_2p85",
          5.73: "sky130_fd_pr__res_high_po_5p73"}
DEVICES = ("res_high_po", "res_xhigh_po")
IMPLANT = {"res_high_po": tech.RPM, "res_xhigh_po": tech.URPM}
IMPLANT_RULES = {"res_high_po": ("rpm.1a", "rpm.2"), "res_xhigh_po": ("urpm.1a", "urpm.2")}
LINE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_x?high_po_\dp\d\d) l=(\S+)$")


def make(**changes):
    return ResistorArray(**{**BASE, **changes})


def read_units(text: str) -> tuple[str, list[str], list[tuple]]:
    """(subcircuit, ports, [(name, upper, lower, body, model, l)]); any other line is an error."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    head = lines[0].split()
    if head[0] != ".subckt" or lines[-1] != f".ends {head[1]}":
        raise ValueError(f"not one subcircuit: {lines[0]!r} ... {lines[-1]!r}")
    units = []
    for line in lines[1:-1]:
        found = LINE.match(line)
        if not found:
            raise ValueError(f"cannot read {line!r}")
        name, upper, lower, body, model, length = found.groups()
        units.append((name, upper, lower, body, model, float(length)))
    return head[1], head[2:], units


def spice_of(item):
    return read_units(item.build().spice)


# field checks

def bad(field, value, expect=None, **others):
    expect = expect or f"ResistorArray.{field} = {value!r}"
    return pytest.param({**others, field: value}, expect, id=f"{field}={value!r}")


BAD = [
    bad("name", "1r"), bad("name", ""), bad("name", 7), bad("name", "r-1"),
    bad("width_um", 1.40), bad("width_um", 1.42), bad("width_um", 0.36), bad("width_um", 1),
    bad("width_um", "1.41"), bad("width_um", None), bad("width_um", True),
    bad("length_um", 0.505), bad("length_um", 200.005), bad("length_um", 8.001),
    bad("length_um", "8"), bad("length_um", True), bad("length_um", None),
    bad("units", "44"), bad("units", 4), bad("units", {4, 5}), bad("units", ()),
    bad("units", (1,) * 17), bad("units", (500, 500, 500, 500, 1)),
    bad("units", (0, 4), "ResistorArray.units[0] = 0"),
    bad("units", (4, 501), "ResistorArray.units[1] = 501"),
    bad("units", (4, 4.0), "ResistorArray.units[1] = 4.0"),
    bad("units", (4, True), "ResistorArray.units[1] = True"),
    bad("connection", "Series"), bad("connection", "chain"), bad("connection", None),
    bad("ends", "a0b0"), bad("ends", (("a", "b"),)), bad("ends", (("a", "b"),) * 3),
    bad("ends", (("a", "b"), "cd"), "ResistorArray.ends[1] = 'cd'"),
    bad("ends", (("a", "b"), ("c",)), "ResistorArray.ends[1] = ('c',)"),
    bad("ends", (("a", "b"), ("c", "d", "e")), "ResistorArray.ends[1] = ('c', 'd', 'e')"),
    bad("ends", (("a", "b"), ("c", "c")), "ResistorArray.ends[1] = ('c', 'c'): the two ends"),
    bad("ends", (("a", "1b"), ("c", "d")), "ResistorArray.ends[0][1] = '1b'"),
    bad("ends", (("a", "b"), (None, "d")), "ResistorArray.ends[1][0] = None"),
    bad("ends", (("r0_1", "b"), ("c", "d")), "ResistorArray.ends[0][0] = 'r0_1': the array names"),
    bad("body", "r1_3", "ResistorArray.body = 'r1_3': the array names"),
    bad("body", "1v"), bad("body", ""), bad("body", None),
    bad("dummies", 0), bad("dummies", 5), bad("dummies", 1.0), bad("dummies", True),
    bad("columns", -1), bad("columns", 9), bad("columns", 2.0), bad("columns", True), bad("columns", "2"),
    bad("columns", 1, "ResistorArray.columns = 1: allowed range is 0, or 2 to 65", units=(65,)),
    bad("device", "res_xhigh", "ResistorArray.device = 'res_xhigh': allowed values are 'res_high_po', "
                               "'res_xhigh_po'"),
    bad("device", "res_generic_po"), bad("device", "RES_XHIGH_PO"), bad("device", ""), bad("device", None),
    bad("device", ("res_xhigh_po",)),
    bad("width_um", 1.40, device="res_xhigh_po"), bad("length_um", 0.505, device="res_xhigh_po"),
]


@pytest.mark.parametrize("changes, expect", BAD)
def test_bad_field(changes, expect):
    with pytest.raises(ValueError) as error:
        make(**changes)
    assert expect in str(error.value)


def good(field, value, **others):
    return pytest.param({**others, field: value}, id=f"{field}={value!r}")


GOOD = [
    *(good("width_um", width) for width in MODELS),
    good("length_um", 0.51), good("length_um", 200.0), good("length_um", 8.005),
    good("units", (1,)), good("units", (500,)), good("units", (1,) * 16),
    good("units", (500, 500, 500, 500)),
    good("connection", "series"), good("connection", "parallel"),
    good("ends", (("top", "mid"), ("mid", "bot"))), good("ends", (("out", "vss"), ("a", "b"))),
    good("ends", (("r0_1", "b0"), ("a1", "b1")), connection="parallel"),
    good("body", "gnd"), good("dummies", 1), good("dummies", 4),
    good("columns", 0), good("columns", 8), good("columns", 1, units=(64,)),
    good("device", "res_high_po"), good("device", "res_xhigh_po"),
    *(good("width_um", width, device="res_xhigh_po") for width in MODELS),
    good("length_um", 0.51, device="res_xhigh_po"), good("length_um", 200.0, device="res_xhigh_po"),
]


@pytest.mark.parametrize("changes", GOOD)
def test_good_field(changes):
    item = make(**changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


def test_device_defaults_to_res_high_po():
    assert make().device == "res_high_po"
    assert ResistorArray("ra", 1.41, 8.0, (4, 4), "series", (), "vss", 1, 0, "res_xhigh_po").device == "res_xhigh_po"
    assert make(device=np.str_("res_xhigh_po")).device == "res_xhigh_po"


def test_numpy_and_lists_are_stored_plain():
    item = ResistorArray(np.str_("ra"), np.float64(1.41), np.float64(8.0), np.array([4, 4]),
                         ends=np.array([["a0", "b0"], ["a1", "b1"]]), dummies=np.int64(2),
                         columns=np.int32(4))
    assert item == make(ends=(("a0", "b0"), ("a1", "b1")), dummies=2, columns=4)
    assert type(item.width_um) is float and type(item.dummies) is int and type(item.columns) is int
    assert item.units == (4, 4) and all(type(count) is int for count in item.units)
    assert all(type(net) is str for pair in item.ends for net in pair)
    listed = make(units=[4, 4], ends=[["a0", "b0"], ["a1", "b1"]])
    assert listed.units == (4, 4) and listed.ends == (("a0", "b0"), ("a1", "b1"))


def test_default_ends_and_ports():
    assert make().ends == (("a0", "b0"), ("a1", "b1"))
    assert make().ports == ["a0", "b0", "a1", "b1", "vss"]
    divider = make(ends=(("top", "mid"), ("mid", "bot")))
    assert divider.ports == ["top", "mid", "bot", "vss"]
    # a resistor to ground: body is an end, and a port once
    grounded = make(units=(3,), ends=(("out", "vss"),))
    assert grounded.ports == ["out", "vss"]


# SPICE view

def chain(units, first, second):
    """The nets met walking a resistor's units from first to second, or None if they do not chain."""
    edges = Counter(frozenset((upper, lower)) for _, upper, lower, *_ in units)
    walk, net = [first], first
    while edges:
        step = next((edge for edge in edges if net in edge), None)
        if step is None:
            return None
        edges[step] -= 1
        if not edges[step]:
            del edges[step]
        (net,) = step - {net}
        walk.append(net)
    return walk if net == second else None


def test_series_netlist():
    name, ports, units = spice_of(make())
    assert name == "ra" and ports == ["a0", "b0", "a1", "b1", "vss"]
    # one row of eight between one dummy at each end
    assert len(units) == 10
    assert {model for *_, model, _ in units} == {MODELS[1.41]}
    assert {length for *_, length in units} == {8.0}
    assert {body for _, _, _, body, _, _ in units} == {"vss"}
    dummies = [unit for unit in units if unit[0].startswith("XD")]
    assert len(dummies) == 2 and all(unit[1:4] == ("vss", "vss", "vss") for unit in dummies)
    for index in range(2):
        mine = [unit for unit in units if unit[0].startswith(f"XR{index}_")]
        assert chain(mine, f"a{index}", f"b{index}") == [f"a{index}", f"r{index}_1", f"r{index}_2",
                                                         f"r{index}_3", f"b{index}"]


def test_parallel_netlist():
    _, ports, units = spice_of(make(units=(2, 3), connection="parallel"))
    assert ports == ["a0", "b0", "a1", "b1", "vss"]
    pairs = Counter((frozenset(unit[1:3]), unit[0][:3]) for unit in units)
    assert pairs == Counter({(frozenset({"a0", "b0"}), "XR0"): 2, (frozenset({"a1", "b1"}), "XR1"): 3,
                             (frozenset({"vss"}), "XD0"): 1, (frozenset({"vss"}), "XD1"): 1})


def test_divider_shares_its_middle():
    _, _, units = spice_of(make(units=(3, 5), ends=(("top", "mid"), ("mid", "bot")), columns=4))
    upper = [unit for unit in units if unit[0].startswith("XR0_")]
    lower = [unit for unit in units if unit[0].startswith("XR1_")]
    assert chain(upper, "top", "mid") == ["top", "r0_1", "r0_2", "mid"]
    assert chain(lower, "mid", "bot") == ["mid", "r1_1", "r1_2", "r1_3", "r1_4", "bot"]


@pytest.mark.parametrize("width", MODELS)
def test_model_per_width(width):
    _, _, units = spice_of(make(width_um=width, units=(2,), length_um=3.005))
    assert {unit[4] for unit in units} == {MODELS[width]}
    assert "l=3.005" in make(width_um=width, units=(2,), length_um=3.005).build().spice


@pytest.mark.parametrize("width", MODELS)
def test_xhigh_model_per_width(width):
    item = make(width_um=width, units=(2, 1), length_um=3.005, device="res_xhigh_po")
    _, _, units = spice_of(item)
    assert {unit[4] for unit in units} == {MODELS[width].replace("res_high_po", "res_xhigh_po")}
    assert len(units) == 5 and {unit[5] for unit in units} == {3.005}
    # the same nets as the res_high_po array of the same fields
    assert [unit[:4] for unit in units] == [unit[:4] for unit in spice_of(replace(item, device="res_high_po"))[2]]


# the kit's own names for the two devices: Magic's extraction widths and the GDS layers

def magic_widths(device: str) -> dict[str, tuple[float, float]]:
    """{subcircuit: (lowest, highest) width} from Magic's device lines for one device."""
    text = tech.magic_tech().read_text()
    found = re.findall(rf"device rsubcircuit (sky130_fd_pr__{device}_\dp\d\d)\s+\w+\s*\\\s*\n"
                       r".*?w>([0-9.]+) w<([0-9.]+)", text)
    return {name: (float(low), float(high)) for name, low, high in found}


@pytest.mark.parametrize("device", DEVICES)
def test_widths_are_the_kit_extraction_widths(device):
    widths = magic_widths(device)
    assert len(widths) == len(MODELS), widths
    for width, model in MODELS.items():
        low, high = widths[model.replace("res_high_po", device)]
        assert low < width < high


def test_implant_layers_are_the_kit_layers():
    magic = tech.magic_tech().read_text()
    deck = tech.klayout_deck().read_text()
    for layer, magic_name in ((tech.RPM, "RPM"), (tech.URPM, "URPM")):
        assert re.search(rf"(?m)^\s*calma {magic_name} {layer.gds[0]} {layer.gds[1]}$", magic), magic_name
        assert re.search(rf"(?m)^{layer.name} = polygons\({layer.gds[0]}, {layer.gds[1]}\)$", deck), layer.name
    # Magic reads a strip under urpm as the 2 kohm/sq device, and under rpm as the other
    assert re.search(r"(?m)^\s*layer uhrpoly URPM$", magic)
    assert re.search(r"(?m)^\s*layer xhrpoly RPM$", magic)


def test_magic_widths_reader_fails_on_a_garbled_file(monkeypatch, tmp_path):
    garbled = tmp_path / "nokit.tech"
    garbled.write_text("device rsubcircuit sky130_fd_pr__res_xhigh_po_0p35 uhrpoly w=0.35\n")
    monkeypatch.setattr(tech, "magic_tech", lambda: garbled)
    with pytest.raises(AssertionError):
        test_widths_are_the_kit_extraction_widths("res_xhigh_po")


@pytest.mark.parametrize("units, columns, dummies, positions", [
    ((4, 4), 0, 1, 10),  # one row of 8, no dummy rows
    ((4, 4), 4, 1, (2 + 2) * (4 + 2)),  # two rows and two dummy rows of six
    ((3, 5), 4, 2, (2 + 2) * (4 + 4)),
    ((4, 4), 3, 1, (3 + 2) * (3 + 2)),  # the centre of 3 x 3 is a spare, drawn as a dummy
    ((22,), 11, 1, (2 + 2) * (11 + 2)),
])
def test_dummy_count(units, columns, dummies, positions):
    item = make(units=units, columns=columns, dummies=dummies)
    _, _, lines = spice_of(item)
    assert len(lines) == positions
    assert sum(line[0].startswith("XD") for line in lines) == positions - sum(units)


def test_spice_reader_rejects_garbled_lines():
    with pytest.raises(ValueError):
        read_units(".subckt a x\nX1 x y vss sky130_fd_pr__res_high_po_1p41 w=1 l=2\n.ends a\n")
    with pytest.raises(ValueError):
        read_units(".subckt a x\nX1 x y vss sky130_fd_pr__res_high_po_1p41 l=2\n")


# drawn views

SAMPLES = {
    "ratio": make(name="ratio"),
    "grid": make(name="grid", width_um=0.35, length_um=2.0, units=(3, 5), connection="parallel", columns=4),
    "wide": make(name="wide", width_um=5.73, length_um=0.51, units=(1, 1, 1), dummies=2),
    "divider": make(name="divider", width_um=2.85, units=(2, 3), ends=(("top", "mid"), ("mid", "bot")),
                    columns=3),
    "snake": make(name="snake", width_um=0.35, length_um=10.0, units=(9,), ends=(("bias", "vss"),),
                  columns=4),
    "xhigh": make(name="xhigh", width_um=5.73, length_um=1.0, units=(8,), connection="parallel", columns=4,
                  device="res_xhigh_po"),
    "xhigh_snake": make(name="xhigh_snake", width_um=0.35, length_um=0.51, units=(3, 2), columns=2,
                        device="res_xhigh_po"),
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistors")
    return {name: read_written(item.write(folder)) for name, item in SAMPLES.items()}


def boxes(region: kdb.Region) -> list[kdb.Box]:
    return [polygon.bbox() for polygon in region.merged().each()]


@pytest.mark.parametrize("name", SAMPLES)
def test_layers(written, name):
    layers = written[name].layers()
    implant = IMPLANT[SAMPLES[name].device]
    other = next(layer for layer in IMPLANT.values() if layer != implant)
    drawn = {tech.POLY, tech.POLY_RESISTOR, implant, tech.PSDM, tech.NPC, tech.LICON, tech.LI,
             tech.MCON, tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3, tech.TAP}
    assert {layer.gds for layer in drawn} <= layers
    # Magic reads a strip under both implants as neither device
    for absent in (other, tech.MET4, tech.VIA3, tech.DIFF, tech.NSDM, tech.NWELL, tech.GUARD_MARK_P,
                   tech.GUARD_MARK_N):
        assert absent.gds not in layers, absent.name


@pytest.mark.parametrize("name", SAMPLES)
def test_units_and_heads(written, name):
    item, view = SAMPLES[name], written[name]
    width, length = round(item.width_um * 1000), round(item.length_um * 1000)
    markers = boxes(view.region(tech.POLY_RESISTOR.gds))
    assert len(markers) == len(item.placement())
    assert {(box.width(), box.height()) for box in markers} == {(width, length)}

    # each strip runs on past its marker by the contact head that Magic reads,
    # which reaches 80 nm into the marked body
    head = tech.rule("licon.1c + li.5") - 80
    poly = view.region(tech.POLY.gds)
    strips = boxes(poly)
    assert len(strips) == len(markers)
    assert {(box.width(), box.height()) for box in strips} == {(width, length + 2 * head)}

    # slots of 0.19 x 2.0 um in the heads only, as many as Magic cuts for the width
    slots = view.region(tech.LICON.gds) & poly
    assert (slots & view.region(tech.POLY_RESISTOR.gds)).is_empty()
    assert {tuple(sorted((box.width(), box.height()))) for box in boxes(slots)} == {(190, 2000)}
    per_head = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 3, 5.73: 6}[item.width_um]
    assert slots.count() == 2 * per_head * len(markers)


def grid_markers(view) -> dict[tuple[int, int], kdb.Box]:
    """Res markers by (row, column), bottom row and left column first."""
    markers = boxes(view.region(tech.POLY_RESISTOR.gds))
    rows = sorted({box.bottom for box in markers})
    columns = sorted({box.left for box in markers})
    return {(rows.index(box.bottom), columns.index(box.left)): box for box in markers}


def head_nets(view):
    """A probe of the net under a point of a contact head, traced from poly up to met3 by KLayout."""
    layout = view.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, view.top, []))

    def layer(item):
        return l2n.make_polygon_layer(layout.find_layer(*item.gds), item.name)

    heads = layer(tech.POLY) - layer(tech.POLY_RESISTOR)
    l2n.register(heads, "heads")
    stack = [heads] + [layer(item) for item in (tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1,
                                                tech.MET2, tech.VIA2, tech.MET3)]
    labels = l2n.make_text_layer(layout.find_layer(*tech.LABEL["met3"]), "labels")
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    l2n.connect(stack[-1], labels)
    l2n.extract_netlist()

    def probe(x, y):
        net = l2n.probe_net(heads, kdb.Point(x, y))
        if net is None:
            raise AssertionError(f"no head at ({x}, {y})")
        return net.cluster_id, net.expanded_name()

    return probe


@pytest.mark.parametrize("name", SAMPLES)
def test_heads_reach_their_nets(written, name):
    item, view = SAMPLES[name], written[name]
    probe, markers = head_nets(view), grid_markers(view)
    clusters: dict[str, int] = {}
    for unit in item.placement():
        box = markers[unit.row, unit.column]
        for net, y in ((unit.bottom, box.bottom - 1000), (unit.top, box.top + 1000)):
            cluster, found = probe(box.center().x, y)
            if net in item.ports:
                assert found == net, (unit, net, found)
            assert clusters.setdefault(net, cluster) == cluster, (unit, net)
    assert len(set(clusters.values())) == len(clusters)


@pytest.mark.parametrize("name, inner_stripes", [("ratio", False), ("wide", False), ("snake", True)])
def test_chains_stay_in_their_row(written, name, inner_stripes):
    # a chain turns in the lanes above and below its row, and only a chain that
    # goes on in the next row needs a met3 stripe that is not a pin
    view = written[name]
    loose = view.region(tech.MET3.gds) - view.region(tech.PIN["met3"])
    assert loose.is_empty() != inner_stripes


@pytest.mark.parametrize("name", SAMPLES)
def test_resistor_rules(written, name):
    view, device = written[name], SAMPLES[name].device
    poly, tap = view.region(tech.POLY.gds), view.region(tech.TAP.gds)
    rpm, psdm, npc = (view.region(layer.gds) for layer in (IMPLANT[device], tech.PSDM, tech.NPC))
    width_rule, space_rule = IMPLANT_RULES[device]
    assert not rpm.is_empty()
    assert poly.space_check(tech.rule("poly.2")).is_empty()
    assert tap.separation_check(poly, tech.rule("poly.9")).is_empty()
    assert (tap & rpm).is_empty()
    assert rpm.width_check(tech.rule(width_rule)).is_empty()
    assert rpm.space_check(tech.rule(space_rule)).is_empty()
    assert npc.space_check(tech.rule("npc.2")).is_empty()
    assert view.region(tech.LICON.gds).space_check(tech.rule("licon.2")).is_empty()
    for cover in (rpm, psdm, npc):
        assert (poly - cover).is_empty()
    assert (tap - psdm).is_empty()


@pytest.mark.parametrize("units, columns", [((4, 4), 0), ((4, 4), 4), ((2, 6), 4), ((6, 2), 4),
                                            ((3, 5), 4), ((5, 3), 4), ((1, 1, 1), 0), ((4, 4), 3)])
def test_centroids(write_views, units, columns):
    item = make(units=units, columns=columns, length_um=2.0)
    view = write_views(item)
    markers = boxes(view.region(tech.POLY_RESISTOR.gds))
    placed = item.placement()
    whole = markers[0]
    for box in markers[1:]:
        whole += box
    # markers in plan order: the plan's grid position of each, bottom row first
    by_place = {(box.bottom, box.left): box for box in markers}
    rows = sorted({box.bottom for box in markers})
    columns_x = sorted({box.left for box in markers})
    pitch = columns_x[1] - columns_x[0]
    inner = common_centroid(units, columns or sum(units))
    for index, count in enumerate(units):
        mine = [by_place[rows[unit.row], columns_x[unit.column]] for unit in placed if unit.resistor == index]
        assert len(mine) == count
        x = sum(box.center().x for box in mine) / count - whole.center().x
        y = sum(box.center().y for box in mine) / count - whole.center().y
        offset_x, offset_y = centroid_offset(inner, index)
        row_pitch = rows[1] - rows[0] if len(rows) > 1 else 0
        assert x == pytest.approx(offset_x * pitch, abs=5)
        assert y == pytest.approx(offset_y * row_pitch, abs=5)
        if count % 2 == 0:
            assert abs(x) <= 5 and abs(y) <= 5


@pytest.mark.parametrize("name", SAMPLES)
def test_pins_span_the_height(written, name):
    item, view = SAMPLES[name], written[name]
    lef = view.lef
    box = view.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (round(lef.size_um[0] * 1000), round(lef.size_um[1] * 1000)) == (box.width(), box.height())
    assert list(lef.pins) == item.ports
    for port, rects in lef.pins.items():
        assert rects, port
        for layer, (x0, y0, x1, y1) in rects:
            assert layer == "met3"
            assert y0 <= 0.2 and y1 >= lef.size_um[1] - 0.2, (port, y0, y1)

    # one label per port, on met3
    labels = Counter()
    for index in view.layout.layer_indexes():
        info = view.layout.get_info(index)
        for shape in view.top.shapes(index).each(kdb.Shapes.STexts):
            assert (info.layer, info.datatype) == tech.LABEL["met3"]
            labels[shape.text.string] += 1
    assert labels == Counter(item.ports)


def test_labels_can_be_left_out():
    drawing = make().build(labels=False).drawing
    assert {pin.net for pin in drawing.pins} == set(make().ports)
    texts = [shape for index in drawing.layout.layer_indexes()
             for shape in drawing.cell.shapes(index).each(kdb.Shapes.STexts)]
    assert texts == []


def test_block_straps_across_the_array(tmp_path):
    array = make(name="ratio", length_um=12.0)
    block = Block("divider_block", ["a0", "b0", "a1", "b1", "vss"])
    block.row([("r1", array, array.ports)])
    block.straps()
    paths = block.write(tmp_path, "tests")
    assert all(path.is_file() for path in paths.values())
    assert set(block._strapped) == set(array.ports)


# writing

def test_write_makes_every_file(tmp_path):
    paths = make().write(tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file()) == \
        ["gds/ra.gds", "lef/ra.lef", "spice/ra.spice"]
    assert paths["spice"].read_text().splitlines()[0] == "* generated by remlay.ResistorArray; do not edit"


def test_write_makes_no_file_when_a_view_fails(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise ValueError("no LEF today")

    monkeypatch.setattr(views, "lef_text", broken)
    with pytest.raises(ValueError, match="no LEF today"):
        make().write(tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_bad_parameters_draw_nothing(tmp_path):
    with pytest.raises(ValueError):
        make(width_um=1.4).write(tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_count_errors_name_the_field_and_what_to_change():
    with pytest.raises(ValueError, match=r"ResistorArray.units = .*must hold 1 to \d+ resistors"):
        ResistorArray("r", 1.41, 8.0, ())
    with pytest.raises(ValueError, match=r"units in all, at most \d+ are allowed; use longer units"):
        ResistorArray("r", 1.41, 8.0, (500, 500, 500, 500, 1))
