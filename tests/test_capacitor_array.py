"""CapacitorArray: field checks, netlist, drawn geometry, connectivity and the port band."""

import dataclasses
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from conftest import read_written
from remlay import block as block_module
from remlay import tech, views
from remlay.block import Block
from remlay.primitives import capacitors
from remlay.primitives.capacitors import DUMMY, MODEL, CapacitorArray, band_height
from remlay.primitives.centroid import centroid_offset

BASE = dict(name="ca", unit_width_um=10.0, unit_length_um=10.0, units=(4, 4))
TRIM = (("vn", "fb_p"), ("vn", "vss"), ("vn", "t0"), ("vn", "t1"), ("vn", "t2"), ("vn", "t3"))
TRIM_UNITS = (4, 19, 1, 2, 4, 8)

MARGIN = tech.rule("capm.3")
VIA_INSET = tech.rule("capm.4")
VIA_CLEAR = tech.rule("capm.5")
PLATE_SPACE = tech.rule("capm.2b")
MET3_CLEAR = tech.rule("capm.2b_a")


def make(**changes):
    return CapacitorArray(**{**BASE, **changes})


def bad(field, value, expect=None, **others):
    expect = expect or f"CapacitorArray.{field} = {value!r}"
    return pytest.param({**others, field: value}, expect, id=f"{field}={value!r}")


# SPICE reader for MiM units

def read_units(text: str) -> tuple[list[str], list[tuple[str, str, float, float]]]:
    """Ports and (top, bottom, w, l) of every unit of the one subcircuit; anything else is an error."""
    ports, units, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and ports is None:
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("X") and len(words) == 6 and words[3] == MODEL:
            params = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if set(params) != {"w", "l"}:
                raise ValueError(f"line {number}: {line!r}")
            units.append((words[1], words[2], float(params["w"]), float(params["l"])))
        else:
            raise ValueError(f"line {number}: cannot read {line!r}")
    if ports is None or inside:
        raise ValueError("no complete .subckt")
    return ports, units


@pytest.mark.parametrize("text", [
    ".subckt a t b\nX1 t b sky130_fd_pr__cap_mim_m3_1 w=1\n.ends a\n",
    ".subckt a t b\nX1 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2\n.ends a\n",
    ".subckt a t b\nC1 t b 1p\n.ends a\n",
    ".subckt a t b\nX1 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n",
    "",
])
def test_unit_reader_rejects_garbled_text(text):
    with pytest.raises(ValueError):
        read_units(text)


# field checks

BAD = [
    bad("name", "1c"), bad("name", "c-1"), bad("name", ""), bad("name", 7),
    bad("unit_width_um", 1.995), bad("unit_width_um", 50.005), bad("unit_width_um", 10.001),
    bad("unit_width_um", "10"), bad("unit_width_um", True), bad("unit_width_um", None),
    bad("unit_length_um", 1.995), bad("unit_length_um", 50.005), bad("unit_length_um", 10.002),
    bad("unit_length_um", "10"), bad("unit_length_um", False),
    bad("units", "44"), bad("units", 4), bad("units", {4, 3}), bad("units", None), bad("units", ()),
    bad("units", (0, 4), "CapacitorArray.units[0] = 0"),
    bad("units", (4, 257), "CapacitorArray.units[1] = 257"),
    bad("units", (4, 4.0), "CapacitorArray.units[1] = 4.0"),
    bad("units", (4, True), "CapacitorArray.units[1] = True"),
    bad("units", (4, "4"), "CapacitorArray.units[1] = '4'"),
    bad("units", (1,) * 17, "must hold 1 to 16 capacitors"),
    bad("units", (256, 145), "401 units in all"),
    bad("plates", "vn"), bad("plates", 3),
    bad("plates", (("vn", "vss"),), "must give 2 (top, bottom) pairs"),
    bad("plates", (("a", "b"), ("c", "d"), ("e", "f")), "must give 2 (top, bottom) pairs"),
    bad("plates", ("vn", "vss"), "CapacitorArray.plates[0] = 'vn'"),
    bad("plates", (("vn", "vss", "x"), ("a", "b")), "CapacitorArray.plates[0] = ('vn', 'vss', 'x')"),
    bad("plates", (("vn",), ("a", "b")), "CapacitorArray.plates[0] = ('vn',)"),
    bad("plates", (("1vn", "vss"), ("a", "b")), "CapacitorArray.plates[0][0] = '1vn'"),
    bad("plates", (("vn", "vss"), ("a", "b-2")), "CapacitorArray.plates[1][1] = 'b-2'"),
    bad("plates", (("vn", None), ("a", "b")), "CapacitorArray.plates[0][1] = None"),
    bad("plates", (("vn", "vss"), ("a", "a")), "CapacitorArray.plates[1] = ('a', 'a')"),
    bad("dummy", "1v"), bad("dummy", ""), bad("dummy", None),
    bad("columns", -1), bad("columns", 9), bad("columns", 2.0), bad("columns", True), bad("columns", "2"),
    bad("columns", 65, units=(256,)),
]


@pytest.mark.parametrize("changes, expect", BAD)
def test_bad_field(changes, expect):
    with pytest.raises(ValueError) as error:
        make(**changes)
    assert expect in str(error.value)


@pytest.mark.parametrize("changes, expect", BAD)
def test_bad_field_writes_nothing(tmp_path, changes, expect):
    with pytest.raises(ValueError):
        make(**changes).write(tmp_path)
    assert not list(tmp_path.rglob("*"))


GOOD = [
    dict(unit_width_um=2.0), dict(unit_width_um=50.0), dict(unit_width_um=2.005),
    dict(unit_length_um=2.0), dict(unit_length_um=50.0),
    dict(units=(1,)), dict(units=(256,)), dict(units=(1,) * 16), dict(units=(256, 144)),
    dict(columns=0), dict(columns=1), dict(columns=8), dict(units=(256,), columns=64),
    dict(plates=(("vn", "vss"), ("vn", "t0"))), dict(plates=(("a", "b"), ("b", "a"))),
    dict(dummy="gnd"), dict(dummy="t0"),
]


@pytest.mark.parametrize("changes", GOOD, ids=str)
def test_good_field(changes):
    item = make(**changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


@pytest.mark.parametrize("units", [(1,), (1,) * 16, (3, 3, 1)], ids=str)
def test_edge_sizes_build(units):
    for width, length in ((2.0, 2.0), (2.0, 50.0), (50.0, 2.0)):
        make(units=units, unit_width_um=width, unit_length_um=length).build()


def test_numpy_values_are_stored_as_python_values():
    item = CapacitorArray("ca", np.float64(10.0), np.float32(10.0), np.array([4, 4]),
                          plates=np.array([["t0", "b0"], ["t1", "b1"]]), columns=np.int64(3))
    assert item == make(columns=3)
    assert type(item.unit_width_um) is float and type(item.columns) is int
    assert item.units == (4, 4) and all(type(count) is int for count in item.units)
    assert item.plates == (("t0", "b0"), ("t1", "b1"))
    assert all(type(net) is str for pair in item.plates for net in pair)


def test_lists_are_stored_as_tuples():
    item = make(units=[4, 4], plates=[["t0", "b0"], ["t1", "b1"]])
    assert item.units == (4, 4) and item.plates == (("t0", "b0"), ("t1", "b1"))
    hash(item)


def test_default_plates():
    assert make().plates == (("t0", "b0"), ("t1", "b1"))
    assert make() == make(plates=(("t0", "b0"), ("t1", "b1")))
    assert make(units=(1, 2, 3)).ports == ["t0", "b0", "t1", "b1", "t2", "b2", "vss"]


@pytest.mark.parametrize("plates, dummy, ports", [
    (TRIM, "vss", ["vn", "fb_p", "vss", "t0", "t1", "t2", "t3"]),
    (TRIM, "gnd", ["vn", "fb_p", "vss", "t0", "t1", "t2", "t3", "gnd"]),
    (TRIM, "t3", ["vn", "fb_p", "vss", "t0", "t1", "t2", "t3"]),
])
def test_ports(plates, dummy, ports):
    assert make(units=TRIM_UNITS, plates=plates, dummy=dummy).ports == ports


# grid

def test_grid_has_a_ring_of_dummies():
    item = make(units=TRIM_UNITS, plates=TRIM, columns=8)
    grid = item.grid()
    assert (len(grid), len(grid[0])) == (7, 10)
    ring = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
    assert set(ring) == {DUMMY}
    inner = [index for line in grid[1:-1] for index in line[1:-1]]
    assert Counter(inner) == Counter({**dict(enumerate(TRIM_UNITS)), DUMMY: 2})


@pytest.mark.parametrize("units, width, length, columns", [
    ((4, 4), 10.0, 10.0, 3), ((36,), 10.0, 10.0, 6), ((36,), 10.0, 40.0, 12), ((36,), 40.0, 10.0, 3),
])
def test_columns_chosen_near_square(units, width, length, columns):
    item = make(units=units, unit_width_um=width, unit_length_um=length)
    assert len(item.active_grid()[0]) == columns


# SPICE view

def spice_of(item):
    return read_units(item.build().spice)


def test_netlist_has_every_unit():
    item = make(units=TRIM_UNITS, plates=TRIM, columns=8)
    ports, units = spice_of(item)
    assert ports == item.ports
    assert len(units) == 7 * 10
    assert Counter((top, bottom) for top, bottom, _, _ in units) == Counter({
        ("vn", "fb_p"): 4, ("vn", "vss"): 19, ("vn", "t0"): 1, ("vn", "t1"): 2, ("vn", "t2"): 4,
        ("vn", "t3"): 8, ("vss", "vss"): 32})


@pytest.mark.parametrize("width, length", [(10.0, 20.0), (20.0, 10.0), (2.005, 49.995)])
def test_netlist_sizes(width, length):
    _, units = spice_of(make(unit_width_um=width, unit_length_um=length))
    assert {(w, l) for _, _, w, l in units} == {(width, length)}


def test_netlist_top_plate_first():
    _, units = spice_of(make(plates=(("top_a", "bot_a"), ("bot_a", "top_b"))))
    assert Counter((top, bottom) for top, bottom, _, _ in units) == Counter(
        {("top_a", "bot_a"): 4, ("bot_a", "top_b"): 4, ("vss", "vss"): 25 - 8})


def test_netlist_has_no_multiplier():
    assert " m=" not in make().build().spice


# drawn views

@pytest.fixture(scope="module")
def trim(tmp_path_factory):
    item = CapacitorArray("cap_trim", 10.0, 10.0, TRIM_UNITS, plates=TRIM, columns=8)
    paths = item.write(tmp_path_factory.mktemp("trim"))
    return item, item.build(), read_written(paths)


@pytest.fixture(scope="module")
def odd(tmp_path_factory):
    item = CapacitorArray("cap_odd", 5.0, 7.0, (3, 3, 2, 1), columns=3)
    paths = item.write(tmp_path_factory.mktemp("odd"))
    return item, item.build(), read_written(paths)


@pytest.fixture(params=["trim", "odd"])
def sample(request):
    return request.getfixturevalue(request.param)


def region(written, layer):
    return written.region(layer.gds).merged()


def capm_boxes(written) -> list[kdb.Box]:
    return sorted((polygon.bbox() for polygon in region(written, tech.CAPM).each()),
                  key=lambda box: (box.bottom, box.left))


def test_units_drawn(sample):
    item, _, written = sample
    boxes = capm_boxes(written)
    grid = item.grid()
    assert len(boxes) == len(grid) * len(grid[0])
    assert {(box.width(), box.height()) for box in boxes} == {
        (round(item.unit_width_um * 1000), round(item.unit_length_um * 1000))}


def test_capm_rules(sample):
    _, _, written = sample
    capm, met3, met4 = (region(written, layer) for layer in (tech.CAPM, tech.MET3, tech.MET4))
    via3 = written.region(tech.VIA3.gds)

    plates = capm.sized(MARGIN, MARGIN, 0)
    assert (plates - met3).is_empty(), "capm.3"
    inside, outside = via3.interacting(capm), via3.not_interacting(capm)
    assert not inside.is_empty() and (inside - capm.sized(-VIA_INSET, -VIA_INSET, 0)).is_empty(), "capm.4"
    assert capm.separation_check(outside, VIA_CLEAR).is_empty(), "capm.5"
    assert plates.space_check(PLATE_SPACE).is_empty(), "capm.2b"
    assert plates.count() == capm.count()
    assert met3.not_interacting(plates).separation_check(plates, MET3_CLEAR).is_empty(), "capm.2b_a"
    assert (capm - met4).is_empty(), "every top plate is covered by met4"


def test_centroids_on_the_middle(sample):
    """Each capacitor's centroid lies where its grid offset puts it, exactly on the middle when that is 0."""
    item, _, written = sample
    boxes = capm_boxes(written)
    grid = item.grid()
    columns = len(grid[0])
    middle = kdb.Region(boxes).bbox().center()
    xs = sorted({box.center().x for box in boxes})
    ys = sorted({box.center().y for box in boxes})
    pitch_x = max(right - left for left, right in zip(xs, xs[1:]))
    pitch_y = max(top - bottom for bottom, top in zip(ys, ys[1:]))
    active = [line[1:-1] for line in grid[1:-1]]
    for index in range(len(item.units)):
        centres = [boxes[row * columns + column].center() for row, line in enumerate(grid)
                   for column, value in enumerate(line) if value == index]
        x = sum(point.x for point in centres) / len(centres) - middle.x
        y = sum(point.y for point in centres) / len(centres) - middle.y
        offset_x, offset_y = centroid_offset(active, index)
        assert abs(x) <= abs(offset_x) * pitch_x + 5, (index, x, offset_x)
        assert abs(y) <= abs(offset_y) * pitch_y + 5, (index, y, offset_y)


def test_columns_mirrored(sample):
    _, _, written = sample
    xs = sorted({box.left for box in capm_boxes(written)})
    gaps = [right - left for left, right in zip(xs, xs[1:])]
    assert gaps == gaps[::-1]


def test_port_band(sample):
    item, result, written = sample
    box = written.bbox()
    y0, y1 = (round(value * 1000) for value in result.strap_band_um)
    assert 0 <= y0 < y1 <= box.height()
    band = kdb.Region(kdb.Box(box.left, y0, box.right, y1))
    assert (band & written.region(tech.MET4.gds)).is_empty()
    assert (band & written.region(tech.CAPM.gds)).is_empty()
    ports = len(item.ports)
    need = (ports * (block_module.STRAP + block_module.STRAP_SPACE) - block_module.STRAP_SPACE
            + 2 * block_module.STRAP_MARGIN)
    assert y1 - y0 >= need


def test_pins(sample):
    item, result, written = sample
    pins = result.drawing.pins
    assert [pin.net for pin in pins] == item.ports
    assert {pin.metal for pin in pins} == {"met3"}
    y0, y1 = result.strap_band_um
    for pin in pins:
        assert pin.box_um[1] <= y0 and pin.box_um[3] > y1
    assert list(written.lef.pins) == item.ports
    label_layer = written.layout.find_layer(*tech.LABEL["met3"])
    labels = {shape.text.string for shape in written.top.shapes(label_layer).each() if shape.is_text()}
    assert labels == set(item.ports)


def nets(written):
    """Connectivity of met2 up to met4, with via3 in a capm joining met4 to the top plate only."""
    layout = written.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, written.top, []))
    met2 = l2n.make_layer(layout.find_layer(*tech.MET2.gds), "met2")
    via2 = l2n.make_layer(layout.find_layer(*tech.VIA2.gds), "via2")
    met3 = l2n.make_layer(layout.find_layer(*tech.MET3.gds), "met3")
    met4 = l2n.make_layer(layout.find_layer(*tech.MET4.gds), "met4")
    via3 = l2n.make_layer(layout.find_layer(*tech.VIA3.gds), "via3")
    capm = l2n.make_layer(layout.find_layer(*tech.CAPM.gds), "capm")
    labels = l2n.make_text_layer(layout.find_layer(*tech.LABEL["met3"]), "labels")
    joining = via3 - capm
    l2n.register(joining, "joining")
    for layer in (met2, via2, met3, met4, joining):
        l2n.connect(layer)
    l2n.connect(met2, via2)
    l2n.connect(via2, met3)
    l2n.connect(met3, joining)
    l2n.connect(joining, met4)
    l2n.connect(met3, labels)
    l2n.extract_netlist()
    return l2n, met3, met4


def test_plates_reach_their_ports(sample):
    item, _, written = sample
    l2n, met3, met4 = nets(written)
    grid = item.grid()
    columns = len(grid[0])
    found = Counter()
    for number, box in enumerate(capm_boxes(written)):
        index = grid[number // columns][number % columns]
        top, bottom = (item.dummy, item.dummy) if index == DUMMY else item.plates[index]
        centre = box.center()
        for layer, net, side in ((met4, top, "top"), (met3, bottom, "bottom")):
            probed = l2n.probe_net(layer, kdb.Point(centre.x, centre.y))
            assert probed is not None and probed.name == net, (number, side, net)
            found[net] += 1

        # nothing but the unit's own nets over or beside its plate
        plate = kdb.Region(box.enlarged(MARGIN, MARGIN))
        for layer, own in ((tech.MET4, {top}), (tech.MET3, {bottom})):
            for polygon in (written.region(layer.gds) & plate).each():
                point = polygon.bbox().center()
                probed = l2n.probe_net(met4 if layer is tech.MET4 else met3, point)
                assert probed.name in own, (number, layer.name, probed.name)
    circuit = l2n.netlist().top_circuit()
    named = [net.name for net in circuit.each_net() if net.name]
    assert sorted(named) == sorted(item.ports), "each port is one net"


def test_shared_top_plate_routed_once(trim):
    item, result, _ = trim
    assert [pin.net for pin in result.drawing.pins].count("vn") == 1
    assert item.ports.count("vn") == 1


def test_block_straps_only_in_the_band():
    item = make(units=(2, 2))
    result = item.build(labels=False)
    block = Block("cap_block", item.ports)
    block.row([("c1", item, item.ports)])
    block.straps()
    straps = [pin.box_um for pin in block.drawing.pins if pin.metal == "met4"]
    assert len(straps) == len(item.ports)
    y0, y1 = result.strap_band_um
    assert all(y0 <= strap[1] and strap[3] <= y1 for strap in straps)


def test_block_row_with_more_nets_than_the_band_holds():
    item = make(units=(2, 2))
    other = make(name="ca_other", plates=(("x0", "y0"), ("x1", "y1")))
    block = Block("two_arrays", item.ports + other.ports[:-1])
    block.row([("c1", item, item.ports), ("c2", other, other.ports)])
    with pytest.raises(ValueError, match="need a met4 strap each"):
        block.straps()


# files

def test_write_makes_every_file(tmp_path):
    paths = make().write(tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.*")) == [
        "gds/ca.gds", "lef/ca.lef", "spice/ca.spice"]
    assert all(path.stat().st_size > 0 for path in paths.values())
    spice = paths["spice"].read_text()
    assert spice.splitlines()[0] == "* generated by remlay.CapacitorArray; do not edit"
    assert read_units(spice)[0] == make().ports


def test_write_makes_no_file_when_a_view_fails(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise ValueError("broken LEF writer")

    monkeypatch.setattr(views, "lef_text", broken)
    with pytest.raises(ValueError, match="broken LEF writer"):
        make().write(tmp_path)
    assert not list(tmp_path.rglob("*"))


def test_band_follows_the_block_straps():
    assert (capacitors.STRAP, capacitors.STRAP_SPACE, capacitors.STRAP_MARGIN) == (
        block_module.STRAP, block_module.STRAP_SPACE, block_module.STRAP_MARGIN)
    assert capacitors.band_height(1) == 3200 and capacitors.band_height(7) == 15200


def test_rules_come_from_the_kit():
    assert capacitors.MARGIN == MARGIN == 140
    assert capacitors.PLATE_SPACE == PLATE_SPACE == 1200
    assert capacitors.MET3_CLEAR == max(MET3_CLEAR, tech.rule("capm.11") - MARGIN) == 1200


# Magic, as signoff calls it

def magic(gds: Path, top: str, folder: Path, capacitance: bool) -> str:
    """Magic's flat netlist of top; fails when Magic is missing or stops early."""
    assert shutil.which("magic"), "magic is not on PATH"
    rcfile = tech.pdk_root() / "libs.tech/magic/sky130A.magicrc"
    assert rcfile.is_file(), rcfile
    parts = "" if capacitance else "foreach part {capacitance coupling adjust} {extract no $part}\n"
    script = folder / "extract.tcl"
    script.write_text(f"drc off\ngds read {gds}\nload {top}\nselect top cell\nexpand\nextract do local\n"
                      f"{parts}extract no resistance\nextract all\next2spice lvs\next2spice hierarchy off\n"
                      "ext2spice subcircuit top on\next2spice cthresh 0\n"
                      f"ext2spice -o {folder / 'layout.spice'}\nputs DONE\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert re.search(r"^DONE$", result.stdout, re.M), result.stdout[-2000:] + result.stderr[-2000:]
    return (folder / "layout.spice").read_text()


def test_magic_extracts_the_same_units(tmp_path):
    item = make(unit_width_um=3.0, unit_length_um=4.5, units=(1, 2, 3),
                plates=(("vn", "a"), ("vn", "b"), ("c", "vn")))
    paths = item.write(tmp_path)
    text = magic(paths["gds"], item.name, tmp_path, capacitance=False)
    extracted = Counter(tuple(line.split()[1:3]) + tuple(sorted(line.split()[4:]))
                        for line in text.splitlines() if line.startswith("X"))
    ours = Counter(tuple(line.split()[1:3]) + tuple(sorted(line.split()[4:]))
                   for line in item.build().spice.splitlines() if line.startswith("X"))
    assert extracted == ours
    assert ("vn", "a", "l=4.5", "w=3") in extracted


SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3}


def femtofarads(text: str) -> float:
    """A capacitance as ext2spice writes it (42.4f, 0.17p or 4.2e-14), in fF."""
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    value = float(text)
    if "e" not in text.lower():
        raise ValueError(f"capacitance {text!r} has no unit")
    return value * 1e15


@pytest.mark.parametrize("text, value", [("42.5f", 42.5), ("0.17p", 170.0), ("490a", 0.49), ("5.3e-15", 5.3)])
def test_femtofarads(text, value):
    assert femtofarads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "4.2", "4.2n", "4.2fF", "x1f"])
def test_femtofarads_rejects_garbled_values(text):
    with pytest.raises(ValueError):
        femtofarads(text)


def wiring(item, folder: Path) -> dict:
    """Magic's wiring capacitances of a cell, by net pair, in fF."""
    paths = item.write(folder)
    found = {}
    for line in magic(paths["gds"], item.name, folder, capacitance=True).splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[frozenset(words[1:3])] = femtofarads(words[3])
    assert found, "Magic wrote no wiring capacitance"
    return found


@pytest.fixture(scope="module")
def ratio_wiring(tmp_path_factory):
    item = CapacitorArray("cap_ratio", 10, 10, (4, 4), plates=(("t0", "b0"), ("t1", "b1")))
    return wiring(item, tmp_path_factory.mktemp("ratio"))


CAPACITOR_FF = 4 * 2.0 * 10.15 ** 2  # four 10 um units at tt


def grounded(wiring, top, other_top):
    """Wiring capacitance from a top plate to every net but the other top plate."""
    return sum(value for pair, value in wiring.items() if top in pair and other_top not in pair)


def test_ratio_wiring_balanced(ratio_wiring):
    first, second = grounded(ratio_wiring, "t0", "t1"), grounded(ratio_wiring, "t1", "t0")
    assert abs(first - second) < 0.001 * CAPACITOR_FF


def test_top_plates_of_two_capacitors_barely_couple(ratio_wiring):
    assert ratio_wiring.get(frozenset(("t0", "t1")), 0.0) < 0.001 * CAPACITOR_FF


def driven(wiring, bottom, tops):
    """Wiring capacitance that a bottom plate sees when all the top plates are driven together."""
    return sum(value for pair, value in wiring.items() if bottom in pair and pair & set(tops))


UNIT_FF = 2.0 * 10.15 ** 2


@pytest.mark.parametrize("units, columns", [
    ((4, 4), 0), ((4, 4), 4), ((4, 4), 2), ((8, 8), 0), ((2, 6), 0), ((6, 2), 0), ((1, 2, 4), 0),
], ids=str)
def test_wiring_per_unit_alike(tmp_path, units, columns):
    """Each capacitor's wiring, per unit, as the ratio bench sees it: bottoms held, tops driven."""
    item = make(units=units, columns=columns)
    found = wiring(item, tmp_path)
    tops = [top for top, _ in item.plates]
    per_unit = [driven(found, bottom, tops) / count for (_, bottom), count in zip(item.plates, units)]
    assert max(per_unit) - min(per_unit) < 0.001 * UNIT_FF, per_unit


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="columns=2 leaves the middle channel empty, so units of t0 and t1 face each other "
                          "1.48 um apart with no shield and couple by 1.8 fF")
def test_top_plates_across_an_empty_channel_barely_couple(tmp_path):
    found = wiring(make(columns=2), tmp_path)
    assert found.get(frozenset(("t0", "t1")), 0.0) < 0.001 * CAPACITOR_FF


# bottom tracks kept away from the top tracks of other capacitors

APART = capacitors.TRACK + 2 * capacitors.TRACK_SPACE
NEIGHBOURS = [("met2", "met2"), ("met2", "met3"), ("met3", "met2"), ("met3", "met3"), ("met3", "met4"),
              ("met4", "met3"), ("met4", "met4")]


def too_close(first: kdb.Region, second: kdb.Region, distance: int) -> bool:
    return not first.separation_check(second, distance).is_empty() or not (first & second).is_empty()


@pytest.mark.parametrize("gap, close", [(APART, False), (APART - 5, True), (0, True), (-200, True)])
def test_too_close_at_the_limit(gap, close):
    first = kdb.Region(kdb.Box(0, 0, 500, 10000))
    second = kdb.Region(kdb.Box(500 + gap, 0, 1000 + gap, 10000))
    assert too_close(first, second, APART) is close
    assert too_close(second, first, APART) is close


def foreign_pairs(item) -> list[tuple[str, str]]:
    """(bottom, top) nets that no capacitor joins, dummy left out."""
    own = set(item.plates)
    bottoms = dict.fromkeys(bottom for _, bottom in item.plates)
    tops = dict.fromkeys(top for top, _ in item.plates)
    return [(bottom, top) for bottom in bottoms for top in tops
            if (top, bottom) not in own and bottom != top and item.dummy not in (bottom, top)]


@pytest.mark.parametrize("units, plates, columns", [
    ((4, 4), (), 0), ((4, 4), (), 4), ((1, 2, 4), (), 0), ((2, 6), (), 0), ((6, 2), (), 0),
    ((3, 3, 1), (), 3), ((4, 4), (("t1", "b1"), ("t0", "b0")), 0),
    ((4, 4, 4), (("a", "x"), ("b", "y"), ("c", "z")), 0),
], ids=str)
def test_bottom_tracks_apart_from_other_tops(tmp_path, units, plates, columns):
    item = make(units=units, plates=plates, columns=columns)
    written = read_written(item.write(tmp_path))
    l2n, _, _ = nets(written)
    circuit = l2n.netlist().top_circuit()
    pairs = foreign_pairs(item)
    assert pairs
    for bottom, top in pairs:
        for lower, upper in NEIGHBOURS:
            first = l2n.shapes_of_net(circuit.net_by_name(bottom), l2n.layer_by_name(lower), True)
            second = l2n.shapes_of_net(circuit.net_by_name(top), l2n.layer_by_name(upper), True)
            assert not first.is_empty() and not second.is_empty(), (bottom, top, lower, upper)
            assert not too_close(first, second, APART), (bottom, top, lower, upper)


# an array in a ring whose nets it does not have

def ringed(item) -> Block:
    block = Block("cap_in_ring", item.ports + ["vdd"])
    block.row([("c1", item, item.ports)])
    block.guard("p", True, "vss", outer_net="vdd")
    return block


def advised_spares(message: str) -> dict[str, int]:
    return {instance: int(count) for instance, count in re.findall(r"give (\w+) spare_straps=(\d+)", message)}


def test_ring_net_beside_the_array_follows_the_advice(tmp_path):
    item = make(name="ca_ringed", units=(2, 2), plates=(("vn", "t0"), ("vn", "t1")))
    with pytest.raises(ValueError) as error:
        ringed(item).straps()
    message = str(error.value)
    assert "vdd" in message and "only the ring reaches" in message
    assert advised_spares(message) == {"c1": 1}

    spared = dataclasses.replace(item, spare_straps=1)
    block = ringed(spared)
    block.straps()
    written = read_written(block.write(tmp_path, "tests"))
    assert list(written.lef.pins) == ["vn", "t0", "t1", "vss", "vdd"]
    low, high = spared.build(labels=False).strap_band_um
    assert abs(high - low - band_height(len(item.ports) + 1) / 1000) < 1e-9
    assert spared.build().spice == item.build().spice


def test_two_arrays_in_a_row_follow_the_advice(tmp_path):
    item = make(units=(2, 2))
    other = make(name="ca_other", plates=(("x0", "y0"), ("x1", "y1")))
    ports = item.ports + other.ports[:-1]

    def row(first, second):
        block = Block("two_arrays", ports)
        block.row([("c1", first, first.ports), ("c2", second, second.ports)])
        return block

    with pytest.raises(ValueError) as error:
        row(item, other).straps()
    advice = advised_spares(str(error.value))
    assert advice == {"c1": 4, "c2": 4}
    block = row(dataclasses.replace(item, spare_straps=advice["c1"]),
                dataclasses.replace(other, spare_straps=advice["c2"]))
    block.straps()
    read_written(block.write(tmp_path, "tests"))


def test_spare_straps_only_lengthen_the_band():
    item = make(units=(2, 2))
    plain, spared = item.build(labels=False), dataclasses.replace(item, spare_straps=2).build(labels=False)
    assert spared.spice == plain.spice
    grown = spared.drawing.bbox().height - plain.drawing.bbox().height
    assert grown == 2 * (block_module.STRAP + block_module.STRAP_SPACE)
    assert spared.strap_band_um[1] - plain.strap_band_um[1] == pytest.approx(grown / 1000)


def test_array_beside_a_short_transistor_names_both_changes():
    from remlay import Mos

    def row(array, mos):
        block = Block("mixed", array.ports + ["d", "g"])
        block.row([("c1", array, array.ports), ("m1", mos, ["d", "g", "vss", "vss"])])
        block.straps()

    item, short = make(units=(2, 2)), Mos("m", "nfet_01v8", 2.0, 0.5, 4)
    with pytest.raises(ValueError, match=r"give c1 spare_straps=2 and make m1 at least 15.20 um tall"):
        row(item, short)
    row(dataclasses.replace(item, spare_straps=2), dataclasses.replace(short, finger_width_um=24.0))
