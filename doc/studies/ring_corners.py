"""Guard-ring corners: cut spacing, closure and contact of lone GuardRing cells over a seeded sample.

Each ring of the sample is drawn by GuardRing, with a guard mark of its kind over its hole. We
read its GDS back for three figures: pairs of cuts closer than their layer's spacing rule
(remlay.checks.cut_spacing on licon1, mcon, via and via2), our guard-ring check on the mark, and
the tap that lies further than one cut pitch from every cut of a layer. Kind, single or double,
ring width (0.5 to 10 um) and hole width and height (1 to 108 um) are drawn uniformly on the
5 nm grid.

    OMP_NUM_THREADS=1 python3 doc/studies/ring_corners.py --seed 1 --count 300 -j 2

| Generator | Rings with close cuts | Close pairs | Guard check fails | Rings not covered | CPU time |
|---|---|---|---|---|---|
| commit 280f89e, each side centres its own cuts | 66 of 300 | 6269 | 0 | 0 | 927 s |
| branch rings, one grid of cuts for the whole ring | 0 of 300 | 0 | 0 | 0 | 888 s |

The first row ran this script and remlay/checks/cut_spacing.py copied into an export of commit
280f89e (git archive), the second the working tree of the commit that adds this script. Of the
66 rings, 7 were single p rings, 28 double p rings, 12 single n rings and 19 double n rings, and
none was 0.5 um wide. tests/test_guard_ring_corners.py runs the first 12 rings of seed 7, of
which 5 failed before the change.
"""

import argparse
import random
import resource
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from remlay import GuardRing, tech, views  # noqa: E402
from remlay.checks import cut_spacing, guard_ring  # noqa: E402

# sample bounds, in 5 nm steps
WIDTHS_NM = (500, 10000)
HOLES_NM = (1000, 108000)
STEP_NM = 5

LAYERS = ("licon1", "mcon", "via", "via2")
PITCH_NM = {
    name: tech.rule(size) + tech.rule(space)
    for name, size, space in (("licon1", "licon.3", "licon.2"), ("mcon", "ct.1_a", "ct.2"),
                              ("via", "via.1a_a", "via.2"), ("via2", "via2.1a_a", "via2.2"))
}
CELL = "ring"


@dataclass(frozen=True)
class Case:
    kind: str
    double: bool
    width_nm: int
    hole_width_nm: int
    hole_height_nm: int

    def ring(self) -> GuardRing:
        return GuardRing(CELL, self.kind, self.hole_width_nm / 1000, self.hole_height_nm / 1000,
                         ring_width_um=self.width_nm / 1000, double=self.double)

    def label(self) -> str:
        rings = "double" if self.double else "single"
        return (f"{self.kind} {rings} {self.width_nm / 1000:.3f} um around "
                f"{self.hole_width_nm / 1000:.3f} x {self.hole_height_nm / 1000:.3f} um")


@dataclass(frozen=True)
class Verdict:
    case: Case
    close: dict  # layer name to pairs of cuts under the rule
    cuts: dict  # layer name to cuts drawn
    guard_passed: bool
    guard_reason: str
    uncovered: tuple  # layers with ring area further than a pitch from every cut

    @property
    def passed(self) -> bool:
        return (not any(self.close.values()) and all(self.cuts[name] for name in LAYERS)
                and self.guard_passed and not self.uncovered)


def sample(seed: int, count: int) -> list[Case]:
    draw = random.Random(seed)

    def pick(low: int, high: int) -> int:
        return STEP_NM * draw.randint(low // STEP_NM, high // STEP_NM)

    return [Case(draw.choice("pn"), draw.choice((False, True)), pick(*WIDTHS_NM), pick(*HOLES_NM), pick(*HOLES_NM))
            for _ in range(count)]


def marked_gds(case: Case, folder: Path) -> Path:
    """The ring's GDS with a guard mark of its kind over its innermost hole, less 100 nm."""
    drawing = case.ring().build().drawing
    holes = [db.Polygon(list(polygon.each_point_hole(index))).bbox()
             for polygon in drawing.region(tech.TAP).merged().each() for index in range(polygon.holes())]
    if not holes:
        raise ValueError(f"{case.label()}: the tap has no hole")
    hole = min(holes, key=lambda box: box.area())
    drawing.cell.shapes(drawing.index(tech.GUARD_MARKS[case.kind].gds)).insert(hole.enlarged(-100, -100))
    return views.write_gds(drawing, folder / f"{CELL}.gds")


def uncovered(path: Path, cell: str = CELL) -> tuple:
    """Cut layers that leave some of the tap further than one pitch from every cut."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell!r} in {path}")

    def region(layer: tech.Layer) -> db.Region:
        index = layout.find_layer(*layer.gds)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    tap = region(tech.TAP).merged()
    if tap.is_empty():
        raise ValueError(f"no tap in {cell} of {path}")
    layers = {"licon1": tech.LICON, "mcon": tech.MCON, "via": tech.VIA1, "via2": tech.VIA2}
    return tuple(name for name in LAYERS if not (tap - region(layers[name]).sized(PITCH_NM[name])).is_empty())


def judge(case: Case) -> Verdict:
    with tempfile.TemporaryDirectory(prefix="ring_corners_") as folder:
        path = marked_gds(case, Path(folder))
        spacing = cut_spacing.measure(path, CELL, LAYERS)
        guard = guard_ring.check(path, CELL, 1)
        return Verdict(case, {name: spacing[name].close_pairs for name in LAYERS},
                       {name: spacing[name].cuts for name in LAYERS}, guard.passed, guard.reason,
                       uncovered(path))


def run(cases: list[Case], jobs: int = 1) -> list[Verdict]:
    if jobs == 1:
        return [judge(case) for case in cases]
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(judge, cases, chunksize=4))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=300)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    verdicts = run(sample(args.seed, args.count), args.jobs)
    for verdict in verdicts:
        if not verdict.passed:
            close = ", ".join(f"{name} {pairs}" for name, pairs in verdict.close.items() if pairs) or "-"
            guard = "pass" if verdict.guard_passed else f"FAIL ({verdict.guard_reason})"
            print(f"{verdict.case.label()}: close {close}; guard {guard}; "
                  f"uncovered {', '.join(verdict.uncovered) or '-'}")

    failing = [verdict for verdict in verdicts if any(verdict.close.values())]
    print(f"seed {args.seed}, {len(verdicts)} rings: {len(failing)} with close cuts, "
          f"{sum(sum(verdict.close.values()) for verdict in verdicts)} close pairs, "
          f"{sum(not verdict.guard_passed for verdict in verdicts)} guard-check fails, "
          f"{sum(bool(verdict.uncovered) for verdict in verdicts)} uncovered")
    for kind in "pn":
        for double in (False, True):
            share = [verdict for verdict in failing if verdict.case.kind == kind and verdict.case.double == double]
            print(f"  {kind} {'double' if double else 'single'}: {len(share)}")
    print(f"  at 0.5 um: {sum(verdict.case.width_nm == 500 for verdict in failing)}")
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"CPU time: {used:.1f} s")
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
