"""Guard-ring wells and gaps, poly on the grid, and the LEF writer's cost."""

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from remlay import Block, CurrentMirror, DifferentialPair, GuardRing, Mos, tech, views
from remlay.checks import guard_ring
from remlay.primitives.fingers import BAR_MIN

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import primitive_cells  # noqa: E402

GRID = tech.GRID_NM


def flat(drawing, layer) -> kdb.Region:
    return drawing.region(layer)


def off_grid(region: kdb.Region) -> list[tuple[int, int]]:
    return [(point.x, point.y) for polygon in region.each() for point in polygon.each_point_hull()
            if point.x % GRID or point.y % GRID]


# n ring around an nfet

def test_n_ring_well_is_a_ring():
    ring = GuardRing("gr", "n", 5.0, 3.0)
    drawing = ring.build().drawing
    wells = list(flat(drawing, tech.NWELL).merged().each())
    assert len(wells) == 1 and wells[0].holes() == 1
    hole = kdb.Polygon(list(wells[0].each_point_hole(0))).bbox()
    assert (hole.width(), hole.height()) == (5000 - 2 * 180, 3000 - 2 * 180)


def test_nfet_in_n_ring_stays_out_of_the_well():
    block = primitive_cells.pair_in_n_ring()
    diff, well = flat(block.drawing, tech.DIFF), flat(block.drawing, tech.NWELL)
    assert (diff & well).is_empty()
    assert diff.separation_check(well, tech.rule("diff/tap.9")).is_empty()


def test_pfet_in_n_ring_keeps_well_spacing():
    block = primitive_cells.ring_n_around_pfet()
    wells = flat(block.drawing, tech.NWELL).merged()
    assert wells.count() == 2
    assert wells.space_check(tech.rule("nwell.2a")).is_empty()


# double p ring with wide sides

@pytest.mark.parametrize("width", [0.5, 1.27, 2.995, 3.0, 3.005, 10.0])
def test_double_ring_keeps_wide_met3_spacing(width):
    ring = GuardRing("gr", "p", 10.93, 20.36, ring_width_um=width, double=True, outer_net="s")
    met3 = flat(ring.build().drawing, tech.MET3).merged()
    assert met3.count() == 2
    assert met3.space_check(400).is_empty()
    assert ring.outer_gap() >= 400


def test_issue_ring_matches_its_block():
    block = primitive_cells.pfet_in_wide_double_p_ring()
    ring = block._rings[0][0]
    assert (ring.inner_width_um, ring.inner_height_um, ring.ring_width_um) == (10.93, 20.36, 10.0)
    assert (ring.net, ring.outer_net, ring.double) == ("vss", "s", True)


# poly on the grid

LENGTHS = [round(0.155 + 0.01 * step, 3) for step in range(12)]


def test_lengths_cover_the_exposed_range():
    assert LENGTHS[0] == 0.155 and LENGTHS[-1] == 0.265
    assert all(round(length * 1000) % 10 == 5 for length in LENGTHS)
    assert round(LENGTHS[-1] * 1000) < BAR_MIN


@pytest.mark.parametrize("length", LENGTHS)
def test_one_finger_gate_runs_stay_on_grid(length):
    mirror = CurrentMirror("cm", "pfet_01v8", 2.485, length, (1, 6), guard="n")
    assert off_grid(flat(mirror.build().drawing, tech.POLY)) == []


@pytest.mark.parametrize("length", [0.155, 0.235, 0.265])
def test_other_primitives_stay_on_grid(length):
    for item in (Mos("m", "nfet_01v8", 2.0, length, 3, dummies=1),
                 DifferentialPair("dp", "pfet_01v8", 2.0, length, 8, pattern="interdigitated")):
        drawing = item.build().drawing
        for layer in (tech.POLY, tech.LICON, tech.LI, tech.MET1, tech.NPC):
            assert off_grid(flat(drawing, layer)) == [], (item.name, layer.name)


# LEF writer

def regions_made(monkeypatch, units) -> int:
    made = []
    real = views.kdb.Region

    def counting(*args):
        made.append(args)
        return real(*args)

    result = CurrentMirror("cm", "nfet_01v8", 2.0, 0.5, (units, units)).build()
    with monkeypatch.context() as patch:
        patch.setattr(views.kdb, "Region", counting)
        views.lef_text(result.drawing, result.ports, "tests")
    return len(made), len(result.drawing.pins)


def test_lef_cost_does_not_grow_with_pins(monkeypatch):
    few, few_pins = regions_made(monkeypatch, 4)
    many, many_pins = regions_made(monkeypatch, 200)
    assert many_pins > 10 * few_pins
    assert few == many <= 2 * len(tech.ROUTING)


def test_cases_build(tmp_path):
    for name, make in primitive_cells.CELLS.items():
        paths = make().write(tmp_path, primitive_cells.GENERATOR)
        assert paths["gds"].exists(), name


@pytest.mark.parametrize("double", [False, True])
def test_narrowest_n_ring_well_is_wide_enough(double):
    kind = "p" if double else "n"
    ring = GuardRing("gr", kind, 5.0, 3.0, ring_width_um=0.5, double=double)
    well = flat(ring.build().drawing, tech.NWELL)
    assert not well.is_empty()
    assert well.width_check(tech.rule("nwell.1")).is_empty()


# our guard-ring check on wide rings

@pytest.mark.parametrize("width", [0.5, 2.0, 4.0, 4.005, 10.0])
def test_wide_ring_is_contacted_near_the_hole(tmp_path, width):
    block = Block("ringed", ["d", "g", "s", "vss"])
    block.row([("m1", Mos("m", "nfet_01v8", 4.0, 0.5, 4, body="vss", guard="p"), ["d", "g", "s", "vss"])])
    block.guard("p", False, "vss", ring_width_um=width)
    block.straps()
    result = guard_ring.check(block.write(tmp_path, "tests")["gds"], "ringed", 1)
    assert result.passed, result.lines()


RINGED_CASES = {
    "case_nfet_in_double_n_ring": 1, "case_pfet_in_wide_double_p_ring": 1, "case_pfet_in_3um_double_p_ring": 1,
    "ring_n_around_pfet": 1, "ring_p_around_nfet": 1, "ota_two_rows": 3,
}


@pytest.mark.parametrize("name", RINGED_CASES)
def test_ringed_cases_pass_guard_check(tmp_path, name):
    paths = primitive_cells.CELLS[name]().write(tmp_path, primitive_cells.GENERATOR)
    result = guard_ring.check(paths["gds"], name, RINGED_CASES[name])
    assert result.passed, result.lines()
