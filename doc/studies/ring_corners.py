"""Guard-ring corners: lone GuardRing cells over a seeded sample, for signoff's DRC and our own checks.

Each ring of the sample is drawn by GuardRing. Kind, single or double, ring width (0.5 to 10 um)
and hole width and height (1 to 108 um) are drawn uniformly on the 5 nm grid. With --write the
rings are written as cells ring_000 and on, with a configuration beside them, and signoff's DRC
judges them:

    python3 doc/studies/ring_corners.py --seed 1 --count 100 --write /tmp/ring_scan
    signoff run /tmp/ring_scan/rings.toml --only drc -j 4

Without --write the script puts a guard mark of the ring's kind in each hole and reads the GDS
back for our guard-ring check and for tap that lies further than one cut pitch from every cut of
a layer. The figures of both runs are in the document Guard-ring corners.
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
from remlay.checks import guard_ring  # noqa: E402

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
    cuts: dict  # layer name to cuts drawn
    guard_passed: bool
    guard_reason: str
    uncovered: tuple  # layers with ring area further than a pitch from every cut

    @property
    def passed(self) -> bool:
        return all(self.cuts[name] for name in LAYERS) and self.guard_passed and not self.uncovered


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


def cut_counts(path: Path, cell: str = CELL) -> dict:
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    layers = {"licon1": tech.LICON, "mcon": tech.MCON, "via": tech.VIA1, "via2": tech.VIA2}
    counts = {}
    for name in LAYERS:
        index = layout.find_layer(*layers[name].gds)
        counts[name] = 0 if index is None else sum(1 for _ in top.begin_shapes_rec(index))
    return counts


def judge(case: Case) -> Verdict:
    with tempfile.TemporaryDirectory(prefix="ring_corners_") as folder:
        path = marked_gds(case, Path(folder))
        guard = guard_ring.check(path, CELL, 1)
        return Verdict(case, cut_counts(path), guard.passed, guard.reason, uncovered(path))


def write_cells(cases: list[Case], folder: Path) -> Path:
    """Every ring of the sample as a cell of its own, and a configuration that names them."""
    names = []
    for number, case in enumerate(cases):
        name = f"ring_{number:03d}"
        ring = case.ring()
        ring = GuardRing(name, ring.kind, ring.inner_width_um, ring.inner_height_um,
                         ring_width_um=ring.ring_width_um, double=ring.double)
        ring.write(folder, "doc.studies.ring_corners")
        names.append(name)
    config = folder / "rings.toml"
    config.write_text("\n".join([
        'kind = "analog"', 'kit = "sky130"', "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/spice/{{cell}}.spice"',
        f'lef = ["{folder}/lef/{{cell}}.lef"]', ""]))
    (folder / "cases.txt").write_text("".join(f"{name} {case.label()}\n" for name, case in zip(names, cases)))
    return config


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
    parser.add_argument("--write", metavar="FOLDER", help="write the rings and a configuration for signoff")
    args = parser.parse_args(argv)

    cases = sample(args.seed, args.count)
    if args.write:
        config = write_cells(cases, Path(args.write).resolve())
        print(f"{len(cases)} rings written; judge them with: signoff run {config} --only drc -j N")
        return 0

    verdicts = run(cases, args.jobs)
    for verdict in verdicts:
        if not verdict.passed:
            guard = "pass" if verdict.guard_passed else f"FAIL ({verdict.guard_reason})"
            empty = ", ".join(name for name, count in verdict.cuts.items() if not count) or "-"
            print(f"{verdict.case.label()}: guard {guard}; no cuts {empty}; "
                  f"uncovered {', '.join(verdict.uncovered) or '-'}")
    print(f"seed {args.seed}, {len(verdicts)} rings: "
          f"{sum(not verdict.guard_passed for verdict in verdicts)} guard-check fails, "
          f"{sum(bool(verdict.uncovered) for verdict in verdicts)} uncovered, "
          f"{sum(not all(verdict.cuts.values()) for verdict in verdicts)} with a layer of no cuts")
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"CPU time: {used:.1f} s")
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
