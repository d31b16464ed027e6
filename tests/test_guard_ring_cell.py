"""The lone guard_ring cell, which LVS can't compare, held by our guard-ring check."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from remlay import tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import primitive_cells  # noqa: E402


def check(path: Path, expect: int) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "remlay.checks.guard_ring", str(path), "--cell", "guard_ring",
                           "--expect", str(expect)], capture_output=True, text=True, timeout=120)


def marked(tmp_path: Path, inside: bool) -> Path:
    """The cell's GDS with a 2 um p guard mark at the hole's centre, or left of the ring."""
    paths = primitive_cells.lone_ring().write(tmp_path, "test")
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cells()[0]
    box = top.bbox()
    x = box.center().x if inside else box.left - 3000
    y = box.center().y
    top.shapes(layout.layer(*tech.GUARD_MARKS["p"].gds)).insert(db.Box(x - 1000, y - 1000, x + 1000, y + 1000))
    path = tmp_path / "guard_ring_marked.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("inside, passes", [(True, True), (False, False)])
def test_lone_ring_closes_around_a_mark(tmp_path, inside, passes):
    done = check(marked(tmp_path, inside), 1)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1].startswith(f"guard_ring: {'PASS' if passes else 'FAIL'}")


def test_lone_ring_without_a_mark_fails(tmp_path):
    paths = primitive_cells.lone_ring().write(tmp_path, "test")
    done = check(paths["gds"], 1)
    assert done.returncode != 0 and "found 0" in done.stdout
