"""GuardRing draws the cuts of each layer on one grid for the whole ring, and its rings stay closed and contacted."""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from remlay import GuardRing, tech
from remlay.checks import guard_ring
from remlay.geometry import Box
from remlay.primitives.guard_ring import CUTS, ring_cuts

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import primitive_cells  # noqa: E402

spec = importlib.util.spec_from_file_location("ring_corners", ROOT / "doc" / "studies" / "ring_corners.py")
ring_corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_corners)

LAYERS = ("licon1", "mcon", "via", "via2")

# lone rings that broke ct.2, via.2 or via2.2 at their corners
LONE = [
    ("p", 1.0, 2.5),
    ("p", 5.0, 2.84),
    ("p", 107.99, 2.0),
    ("p", 39.05, 0.6),
    ("n", 5.0, 5.0),
]


def steps(positions) -> list[int]:
    ordered = sorted(set(positions))
    return [high - low for low, high in zip(ordered, ordered[1:])]


@pytest.mark.parametrize("kind, hole, width", LONE)
@pytest.mark.parametrize("layer", LAYERS)
def test_lone_ring_cuts_share_one_grid(kind, hole, width, layer):
    # The DRC of these rings is signoff's (the corner_ring_* cells of the primitives configuration);
    # here only the generator's own invariant is held: the columns and rows of all four sides are one
    # set, a pitch or more apart, so cuts of crossing sides can never land between each other.
    hole_nm, width_nm = round(hole * 1000), round(width * 1000)
    inner = Box(width_nm, width_nm, width_nm + hole_nm, width_nm + hole_nm)
    _, size, space, margin = CUTS[layer]
    cuts = ring_cuts(inner.grow(width_nm), inner, size, space, margin)
    assert cuts
    assert min(steps(box.x0 for box in cuts)) >= size + space
    assert min(steps(box.y0 for box in cuts)) >= size + space
    assert not [box for box in cuts if box.x0 < inner.x1 and box.x1 > inner.x0 and box.y0 < inner.y1 and box.y1 > inner.y0]


@pytest.mark.parametrize("kind, hole, width", LONE)
def test_lone_ring_stays_closed_contacted_and_covered(kind, hole, width):
    case = ring_corners.Case(kind, False, round(width * 1000), round(hole * 1000), round(hole * 1000))
    verdict = ring_corners.judge(case)
    assert verdict.guard_passed, verdict.guard_reason
    assert verdict.uncovered == ()


@pytest.mark.parametrize("name", primitive_cells.CORNER_RINGS)
def test_corner_ring_cell(tmp_path, name):
    paths = primitive_cells.CELLS[name]().write(tmp_path, primitive_cells.GENERATOR)
    result = guard_ring.check(paths["gds"], name, 1)
    assert result.passed, result.lines()


def test_corner_ring_cells_match_their_lone_rings():
    for name, (kind, width, _, layer) in primitive_cells.CORNER_RINGS.items():
        ring = primitive_cells.CELLS[name]()._rings[0][0]
        assert (ring.kind, ring.ring_width_um, ring.double) == (kind, width, False), name
        assert any((kind, width) == (lone_kind, lone_width) for lone_kind, _, lone_width in LONE)
        assert layer in LAYERS


def test_short_scan():
    verdicts = ring_corners.run(ring_corners.sample(7, 12))
    assert len(verdicts) == 12
    assert {(verdict.case.kind, verdict.case.double) for verdict in verdicts} >= {("p", False), ("p", True), ("n", True)}
    failed = [(verdict.case.label(), verdict.cuts, verdict.guard_reason, verdict.uncovered)
              for verdict in verdicts if not verdict.passed]
    assert failed == []


def test_sample_is_seeded_and_in_bounds():
    first, again = ring_corners.sample(7, 50), ring_corners.sample(7, 50)
    assert first == again != ring_corners.sample(8, 50)
    for case in first:
        assert 500 <= case.width_nm <= 10000 and case.width_nm % 5 == 0
        assert 1000 <= min(case.hole_width_nm, case.hole_height_nm)
        assert max(case.hole_width_nm, case.hole_height_nm) <= 108000


# the grid, by hand

def test_ring_grid_by_hand():
    # licon (170 nm, 170 apart, 120 of tap) in a 500 nm ring around a 1000 nm hole: one column
    # at 165 and 1665 nm, and (990 - 170) // 340 + 1 = 3 between, centred from 505 nm
    cuts = ring_cuts(Box(0, 0, 2000, 2000), Box(500, 500, 1500, 1500), 170, 170, 120)
    lower_left = {(box.x0, box.y0) for box in cuts}
    positions = [165, 575, 915, 1255, 1665]
    assert lower_left == {(x, y) for x in positions for y in positions if {x, y} & {165, 1665}}
    assert len(cuts) == 16


def test_ring_too_narrow_for_a_cut():
    with pytest.raises(ValueError, match="widen the ring"):
        ring_cuts(Box(0, 0, 1800, 1800), Box(400, 400, 1400, 1400), 170, 170, 120)


# the coverage figure of the study

def tap_with_licons(path, gap):
    """A tap strip 170 nm high with two licons `gap` apart; one pitch is 340 nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(ring_corners.CELL)
    second = 170 + gap
    top.shapes(layout.layer(*tech.TAP.gds)).insert(db.Box(0, 0, second + 170 + 340, 170))
    for x in (0, second):
        top.shapes(layout.layer(*tech.LICON.gds)).insert(db.Box(x, 0, x + 170, 170))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap, covered", [(680, True), (690, False)])
def test_coverage_at_and_past_two_pitches(tmp_path, gap, covered):
    left = ring_corners.uncovered(tap_with_licons(tmp_path / "a.gds", gap))
    assert ("licon1" not in left) == covered
    assert {"mcon", "via", "via2"} <= set(left)


def test_coverage_finds_a_side_without_via2(tmp_path):
    paths = GuardRing(ring_corners.CELL, "p", 5.0, 5.0, ring_width_um=2.0).write(tmp_path, "tests")
    assert ring_corners.uncovered(paths["gds"]) == ()
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.cell(ring_corners.CELL)
    shapes = top.shapes(layout.find_layer(*tech.VIA2.gds))
    left_side = [shape for shape in shapes.each() if shape.bbox().right < 3000]
    for shape in left_side:
        shapes.erase(shape)
    layout.write(str(tmp_path / "broken.gds"))
    assert ring_corners.uncovered(tmp_path / "broken.gds") == ("via2",)


def test_coverage_without_tap_or_cell_fails(tmp_path):
    path = tap_with_licons(tmp_path / "a.gds", 680)
    with pytest.raises(ValueError, match="no cell 'other'"):
        ring_corners.uncovered(path, "other")
    empty = db.Layout()
    empty.create_cell(ring_corners.CELL)
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no tap"):
        ring_corners.uncovered(tmp_path / "empty.gds")
