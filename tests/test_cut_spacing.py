"""The cut-spacing measurement on small drawn cases."""

import math

import klayout.db as db
import pytest

from remlay import tech
from remlay.checks import cut_spacing

MCON = 170
MCON_SPACE = tech.rule("ct.2")


def write(path, boxes, layer=tech.MCON, cell="cuts"):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell)
    for box in boxes:
        top.shapes(layout.layer(*layer.gds)).insert(box if isinstance(box, db.Polygon) else db.Box(*box))
    layout.write(str(path))
    return path


def mcon(x, y):
    return (x, y, x + MCON, y + MCON)


def measured(path, layer="mcon"):
    return cut_spacing.measure(path, "cuts", (layer,))[layer]


# limits

@pytest.mark.parametrize("gap, close", [(MCON_SPACE, 0), (MCON_SPACE - 5, 1)])
def test_facing_cuts_at_and_just_under_the_rule(tmp_path, gap, close):
    result = measured(write(tmp_path / "a.gds", [mcon(0, 0), mcon(MCON + gap, 0)]))
    assert (result.cuts, result.close_pairs, result.least_nm) == (2, close, gap)


# hand figures: hypot(120, 150) = 192.09 nm and hypot(115, 150) = 189.01 nm
@pytest.mark.parametrize("dx, least, close", [(120, 192.09, 0), (115, 189.01, 1)])
def test_corner_to_corner_distance(tmp_path, dx, least, close):
    result = measured(write(tmp_path / "a.gds", [mcon(0, 0), mcon(MCON + dx, MCON + 150)]))
    assert result.least_nm == pytest.approx(least, abs=0.01)
    assert result.close_pairs == close


@pytest.mark.parametrize("dx", [0, -40])
def test_touching_and_overlapping_cuts_count(tmp_path, dx):
    result = measured(write(tmp_path / "a.gds", [mcon(0, 0), mcon(MCON + dx, 0)]))
    assert result.close_pairs == 1 and result.least_nm == 0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_of_unequal_gaps_in_both_orders(tmp_path, order):
    # gaps of 200 and 185 nm along a row
    cuts = [mcon(0, 0), mcon(MCON + 200, 0), mcon(2 * MCON + 385, 0)]
    result = measured(write(tmp_path / "a.gds", [cuts[index] for index in order]))
    assert (result.close_pairs, result.least_nm) == (1, 185)


def test_each_layer_has_its_own_rule(tmp_path):
    # 180 nm is enough for via (0.17 um) and too little for via2 (0.2 um)
    path = tmp_path / "a.gds"
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("cuts")
    for layer, size in ((tech.VIA1, 150), (tech.VIA2, 200)):
        for x in (0, size + 180):
            top.shapes(layout.layer(*layer.gds)).insert(db.Box(x, 0, x + size, size))
    layout.write(str(path))
    result = cut_spacing.measure(path, "cuts", ("via", "via2"))
    assert (result["via"].close_pairs, result["via2"].close_pairs) == (0, 1)


def test_cuts_far_apart_and_in_subcells(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top, child = layout.create_cell("cuts"), layout.create_cell("child")
    child.shapes(layout.layer(*tech.MCON.gds)).insert(db.Box(*mcon(0, 0)))
    for x in (0, MCON + 100, 50000):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 0)))
    path = tmp_path / "a.gds"
    layout.write(str(path))
    result = measured(path)
    assert (result.cuts, result.close_pairs, result.least_nm) == (3, 1, 100)


def test_empty_layer(tmp_path):
    result = measured(write(tmp_path / "a.gds", [mcon(0, 0)], layer=tech.LICON))
    assert (result.cuts, result.close_pairs, result.least_nm) == (0, 0, None)


# inputs that must fail

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no file"):
        cut_spacing.measure(tmp_path / "absent.gds", "cuts")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(ValueError, match="not a GDS file"):
        cut_spacing.measure(path, "cuts")


def test_truncated_file(tmp_path):
    path = write(tmp_path / "a.gds", [mcon(0, 0), mcon(400, 0)])
    path.write_bytes(path.read_bytes()[:60])
    with pytest.raises(ValueError, match="cannot read"):
        cut_spacing.measure(path, "cuts")


def test_missing_cell(tmp_path):
    with pytest.raises(ValueError, match="no cell 'other'"):
        cut_spacing.measure(write(tmp_path / "a.gds", [mcon(0, 0)]), "other")


def test_unknown_layer(tmp_path):
    with pytest.raises(ValueError, match="no cut layer 'poly'"):
        cut_spacing.measure(write(tmp_path / "a.gds", [mcon(0, 0)]), "cuts", ("poly",))


def test_cut_that_is_not_a_box(tmp_path):
    shape = db.Polygon([db.Point(0, 0), db.Point(340, 0), db.Point(340, 170), db.Point(170, 170),
                        db.Point(170, 340), db.Point(0, 340)])
    with pytest.raises(ValueError, match="not a box"):
        measured(write(tmp_path / "a.gds", [shape]))
