"""Block: order of calls, names, internal nets and straps, and that nothing is written on an error."""

import dataclasses

import klayout.db as kdb
import pytest

from conftest import read_written
from remlay import Block, CurrentMirror, GuardRing, Mos, tech

NFET = dict(device="nfet_01v8", finger_width_um=6.0, length_um=0.5, fingers=4)


def nfet(name="m", **changes):
    return Mos(name, **{**NFET, **changes})


def cascode(width=6.0) -> Block:
    lower = nfet("lower", finger_width_um=width)
    upper = nfet("upper", finger_width_um=width, length_um=0.15)
    block = Block("cascode", ["out", "vbias", "vcasc", "vss"])
    block.row([("lower", lower, ["n_mid", "vbias", "vss", "vss"]),
               ("upper", upper, ["out", "vcasc", "n_mid", "vss"])])
    return block


def region(block, layer) -> kdb.Region:
    return block.drawing.region(layer)


def stripes_of(block, net) -> kdb.Region:
    found = kdb.Region()
    for item in block._placed:
        for stripe_net, box in item.stripes():
            if stripe_net == net:
                found.insert(box.to_db())
    return found


# order of calls

@pytest.mark.parametrize("call", ["guard", "straps"])
def test_call_before_row(call):
    block = Block("b", ["d", "g", "s", "b"])
    with pytest.raises(ValueError, match=rf"{call}\(\) before row\(\)"):
        getattr(block, call)(*(("p", False, "b") if call == "guard" else ()))


def test_row_after_guard_or_straps():
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", nfet("m1", finger_width_um=8.0), ["d", "g", "s", "b"])])
    block.guard("p", False, "b")
    with pytest.raises(ValueError, match="row\\(\\) after guard\\(\\)"):
        block.row([("m2", nfet("m2"), ["d", "g", "s", "b"])])
    assert [item.instance for item in block._placed] == ["m1"]


def test_guard_after_straps_and_twice():
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", nfet("m1", finger_width_um=8.0), ["d", "g", "s", "b"])])
    block.guard("p", False, "b")
    with pytest.raises(ValueError, match="guard\\(\\) was called already"):
        block.guard("p", False, "b")
    block.straps()
    with pytest.raises(ValueError, match="guard\\(\\) after straps\\(\\)"):
        block.guard("n", False, "b")
    with pytest.raises(ValueError, match="straps\\(\\) was called already"):
        block.straps()
    with pytest.raises(ValueError, match="row\\(\\)"):
        block.row([("m2", nfet("m2"), ["d", "g", "s", "b"])])


def test_write_before_straps_writes_nothing(tmp_path):
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", nfet("m1"), ["d", "g", "s", "b"])])
    with pytest.raises(ValueError, match="write\\(\\) before straps\\(\\)"):
        block.write(tmp_path, "tests")
    assert list(tmp_path.iterdir()) == []


# names

def test_same_name_different_parameters():
    block = Block("b", ["d", "g", "s", "b"])
    with pytest.raises(ValueError, match="two different primitives are named 'm'"):
        block.row([("m1", nfet("m"), ["d", "g", "s", "b"]),
                   ("m2", nfet("m", fingers=8), ["d", "g", "s", "b"])])
    assert block._placed == []


def test_same_name_different_kind():
    mirror = CurrentMirror("m", "nfet_01v8", 6.0, 0.5, (1, 1))
    block = Block("b", ["d", "g", "s", "b", "ref", "out"])
    with pytest.raises(ValueError, match="named 'm'"):
        block.row([("m1", nfet("m"), ["d", "g", "s", "b"]), ("m2", mirror, ["ref", "out", "s", "b"])])


def test_same_parameters_share_one_subcircuit(tmp_path):
    block = Block("b", ["d1", "d2", "g", "s", "b"])
    block.row([("m1", nfet("m"), ["d1", "g", "s", "b"]), ("m2", nfet("m"), ["d2", "g", "s", "b"])])
    block.straps()
    written = read_written(block.write(tmp_path, "tests"))
    assert written.spice_text.count(".subckt m ") == 1
    assert [cell for _, _, cell in written.spice["b"].instances] == ["m", "m"]
    assert [written.layout.cell(index).name for index in written.top.each_child_cell()] == ["m"]


def test_repeated_instance_name():
    block = Block("b", ["d", "g", "s", "b"])
    with pytest.raises(ValueError, match="instance name 'm1' is used twice"):
        block.row([("m1", nfet("m"), ["d", "g", "s", "b"]), ("m1", nfet("m"), ["d", "g", "s", "b"])])


@pytest.mark.parametrize("name", ["b", "b_ring"])
def test_primitive_named_as_block_or_ring(name):
    block = Block("b", ["d", "g", "s", "b"])
    if name == "b":
        with pytest.raises(ValueError, match="the block's own name"):
            block.row([("m1", nfet(name), ["d", "g", "s", "b"])])
        return
    block.row([("m1", nfet(name), ["d", "g", "s", "b"])])
    with pytest.raises(ValueError, match="name of the block's ring"):
        block.guard("p", False, "b")


@pytest.mark.parametrize("ports, expect", [
    (["d", "d"], "listed twice"), (["1d"], "SPICE name"), (["d", None], "SPICE name"),
    ("d g s vss", "must be a list of net names"), (None, "must be a list of net names"),
])
def test_bad_ports(ports, expect):
    with pytest.raises(ValueError, match=expect):
        Block("b", ports)


def test_unknown_net_names_the_fix():
    block = Block("b", ["d", "g", "s"])
    with pytest.raises(ValueError, match="internal net n_"):
        block.row([("m1", nfet("m"), ["d", "g", "s", "vss"])])


def test_ring_net_must_be_a_port():
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", nfet("m"), ["d", "g", "s", "b"])])
    with pytest.raises(ValueError, match="ring net 'vdd'"):
        block.guard("p", True, "b", outer_net="vdd")


# internal nets and straps

def test_internal_net_is_strapped_without_a_pin(tmp_path):
    block = cascode()
    block.straps()
    assert "n_mid" in block._strapped

    # a met4 strap joins the n_mid stripes of both primitives through via3
    via3, met4 = region(block, tech.VIA3), region(block, tech.MET4)
    lower = kdb.Region()
    for net, box in block._placed[0].stripes():
        if net == "n_mid":
            lower.insert(box.to_db())
    upper = stripes_of(block, "n_mid") - lower
    assert not lower.is_empty() and not upper.is_empty()
    joined = met4.interacting(via3 & lower).interacting(via3 & upper)
    assert not joined.is_empty()

    # and touches no stripe of another net
    for net in ("out", "vbias", "vcasc", "vss"):
        assert joined.interacting(via3 & stripes_of(block, net)).is_empty(), net

    written = read_written(block.write(tmp_path, "tests"))
    assert "n_mid" not in written.lef.pins
    assert list(written.lef.pins) == ["out", "vbias", "vcasc", "vss"]
    labels = {shape.text.string for shape in written.top.shapes(written.layout.layer(*tech.LABEL["met4"])).each()}
    assert labels == {"out", "vbias", "vcasc", "vss"}


def test_too_few_straps_names_the_short_primitive():
    short = nfet("short", finger_width_um=2.0)
    tall = nfet("tall", finger_width_um=24.0)
    block = Block("b", ["d", "g", "s", "b", "d2"])
    block.row([("tall1", tall, ["d", "g", "s", "b"]), ("short1", short, ["d2", "g", "s", "b"])])
    with pytest.raises(ValueError) as error:
        block.straps()
    message = str(error.value)
    assert "short1 (short)" in message
    assert "5 nets" in message and "11.20 um" in message


@pytest.mark.parametrize("width, fits", [(4.0, False), (6.0, True)])
def test_straps_just_fit(width, fits):
    # five nets take 5 x 1.2 + 4 x 0.8 um of straps and 1 um at each end, 11.2 um in all
    block = cascode(width)
    height = min(item.bbox().height for item in block._placed)
    assert (height >= 11200) == fits
    if fits:
        block.straps()
    else:
        with pytest.raises(ValueError, match="leaves room for 4"):
            block.straps()


def test_ring_width_reaches_the_ring():
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", nfet("m", finger_width_um=8.0), ["d", "g", "s", "b"])])
    block.guard("p", False, "b", ring_width_um=2.0)
    ring, _, _, _ = block._rings[0]
    assert ring == GuardRing("b_ring", "p", ring.inner_width_um, ring.inner_height_um, ring_width_um=2.0,
                             net="b")


# rows stacked

def two_rows(ring=False) -> Block:
    lower, upper = nfet("lower", finger_width_um=8.0), nfet("upper", finger_width_um=8.0)
    block = Block("stack", ["out", "g1", "g2", "vss"])
    block.row([("lower", lower, ["n_mid", "g1", "vss", "vss"])])
    block.row([("upper", upper, ["out", "g2", "n_mid", "vss"])])
    if ring:
        block.guard("p", False, "vss")
    return block


def test_second_row_sits_above_the_first():
    block = two_rows()
    lower, upper = block._placed
    assert (lower.row, upper.row) == (0, 1)
    assert upper.bbox().x0 == lower.bbox().x0 == 0
    assert upper.bbox().y0 == lower.bbox().y1 + 2000


def test_shared_net_gets_a_spine_joined_in_both_rows():
    block = two_rows()
    block.straps()
    assert [net for net, _ in block._spines] == ["vss", "n_mid"]
    assert block.row_nets(0) == ["g1", "vss", "n_mid"] and block.row_nets(1) == ["out", "g2", "vss", "n_mid"]
    via3, met4 = region(block, tech.VIA3), region(block, tech.MET4)
    for net in ("n_mid", "vss"):
        spine = kdb.Region(dict(block._spines)[net].to_db())
        straps = met4.interacting(via3 & spine)
        assert straps.count() >= 2, net
        for item in block._placed:
            mine = kdb.Region()
            for stripe_net, box in item.stripes():
                if stripe_net == net:
                    mine.insert(box.to_db())
            assert not straps.interacting(via3 & mine).is_empty(), (net, item.instance)
    # no via joins a spine to a strap of another net
    for net, spine in block._spines:
        others = [other for other, _ in block._spines if other != net]
        for other in others:
            other_straps = met4.interacting(via3 & kdb.Region(dict(block._spines)[other].to_db()))
            assert other_straps.interacting(via3 & kdb.Region(spine.to_db())).is_empty()


def test_ring_net_needs_no_spine():
    block = two_rows(ring=True)
    block.straps()
    assert [net for net, _ in block._spines] == ["n_mid"]
    ring = block._rings[0][1].drawing.bbox().moved(block._rings[0][2], block._rings[0][3])
    spine = block._spines[0][1]
    assert ring.x0 < spine.x0 and ring.y0 < spine.y0 and spine.y1 < ring.y1


def test_one_row_has_no_spine():
    block = cascode()
    block.straps()
    assert block._spines == []


def test_instance_names_unique_across_rows():
    block = two_rows()
    with pytest.raises(ValueError, match="'upper' is used twice"):
        block.row([("upper", nfet("third"), ["out", "g2", "n_mid", "vss"])])


def test_short_upper_row_is_named():
    block = Block("stack", ["out", "g1", "g2", "vss"])
    block.row([("lower", nfet("lower", finger_width_um=8.0), ["n_mid", "g1", "vss", "vss"])])
    block.row([("upper", nfet("upper", finger_width_um=2.0), ["out", "g2", "n_mid", "vss"])])
    with pytest.raises(ValueError, match="4 nets of row 1 .* upper \\(upper\\)"):
        block.straps()
    assert region(block, tech.MET4).is_empty()


def test_two_row_cell_writes(tmp_path):
    block = two_rows(ring=True)
    block.straps()
    written = read_written(block.write(tmp_path, "tests"))
    assert [cell for _, _, cell in written.spice["stack"].instances] == ["lower", "upper"]
    assert list(written.lef.pins) == ["out", "g1", "g2", "vss"]


@pytest.mark.parametrize("nets", ["dgsb", None])
def test_nets_as_one_string(nets):
    block = Block("b", ["d", "g", "s", "b"])
    with pytest.raises(ValueError, match="must be a list with one net for each of its ports"):
        block.row([("m1", nfet("m"), nets)])


@pytest.mark.parametrize("short, advice", [
    (lambda: nfet("short", finger_width_um=2.0), "wider fingers or more rows"),
    (lambda: CurrentMirror("short", "nfet_01v8", 2.0, 0.5, (1, 1), reference="g", outputs=("d",),
                           source="s", body="b"), r"wider fingers\)"),
])
def test_strap_advice_fits_the_primitive(short, advice):
    block = Block("b", ["d", "g", "s", "b", "d2"])
    block.row([("tall1", nfet("tall", finger_width_um=24.0), ["d2", "g", "s", "b"]),
               ("short1", short(), short().ports)])
    with pytest.raises(ValueError, match=advice):
        block.straps()


# strap bands

class Banded:
    """A Mos whose views allow straps only between `low` and `high` nm of its own height."""

    def __init__(self, mos, low, high):
        self.mos, self.low, self.high = mos, low, high
        self.name, self.ports = mos.name, mos.ports

    def build(self, labels=True):
        result = self.mos.build(labels=labels)
        return dataclasses.replace(result, strap_band_um=(self.low / 1000, self.high / 1000))


def banded_block(low, high) -> Block:
    tall = nfet("tall", finger_width_um=20.0)
    block = Block("banded", ["d", "g", "s", "b"])
    block.row([("m1", Banded(tall, low, high), ["d", "g", "s", "b"]),
               ("m2", nfet("short", finger_width_um=20.0), ["d", "g", "s", "b"])])
    return block


def test_straps_stay_in_the_band():
    block = banded_block(2000, 12000)
    block.straps()
    straps = region(block, tech.MET4).merged()
    assert straps.count() == 4
    assert straps.bbox().bottom >= 2000 + 1000 and straps.bbox().top <= 12000 - 1000


def test_band_too_short_names_it():
    block = banded_block(2000, 8000)
    with pytest.raises(ValueError, match=r"strap bands \(m1 2\.00 to 8\.00 um"):
        block.straps()
    assert region(block, tech.MET4).is_empty()


def test_short_resistor_array_gets_resistor_advice():
    from remlay.primitives.resistors import ResistorArray
    short = ResistorArray("rmany", 0.35, 1.0, (1,) * 8, connection="parallel")
    block = Block("short", short.ports)
    block.row([("r", short, short.ports)])
    with pytest.raises(ValueError, match="longer units"):
        block.straps()


# ring nets

@pytest.mark.parametrize("connections", [["d", "g", "s", "b"], ["d", "g", "n_sub", "b"]],
                         ids=["reached by the ring only", "a source too"])
def test_internal_ring_net_is_refused(connections):
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", nfet("m", finger_width_um=8.0), connections)])
    with pytest.raises(ValueError, match=r"ring net 'n_sub' is not a port of b; .*add it to the ports"):
        block.guard("p", False, "n_sub")
    with pytest.raises(ValueError, match=r"ring net 'n_sub' is not a port of b"):
        block.guard("p", True, "b", outer_net="n_sub")
    assert block._rings == [] and block.drawing.cell.child_cells() == 1


def test_ring_too_large_names_the_block():
    long = Mos("long", "nfet_01v8", 4.0, 20.0, 100)
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", long, long.ports)])
    with pytest.raises(ValueError, match=r"Block b: a ring 1.5 um clear of the rows would be 2072.66 x .* um "
                                         r"inside, .*allowed range is 1.0 to 2000.0\); spread the primitives"):
        block.guard("p", False, "b")
    assert block._rings == []


def top_metal3(block) -> kdb.Region:
    return kdb.Region(block.drawing.cell.shapes(block.drawing.index(tech.MET3.gds)))


def test_failed_straps_draw_no_spine():
    block = Block("stack", ["out", "g1", "g2", "vss"])
    block.row([("lower", nfet("lower", finger_width_um=8.0), ["n_mid", "g1", "vss", "vss"])])
    block.row([("upper", nfet("upper", finger_width_um=2.0), ["out", "g2", "n_mid", "vss"])])
    with pytest.raises(ValueError, match="4 nets of row 1"):
        block.straps()
    assert top_metal3(block).is_empty() and block._spines is None


def test_failed_guard_draws_no_spine():
    long = Mos("long", "nfet_01v8", 4.0, 20.0, 100)
    block = Block("b", ["d", "g", "s", "b"])
    block.row([("m1", long, long.ports)])
    block.row([("m2", nfet("m2", finger_width_um=8.0), long.ports)])
    with pytest.raises(ValueError, match="which a GuardRing does not take"):
        block.guard("p", False, "b")
    assert top_metal3(block).is_empty() and block._spines is None
