"""The mismatch benches, run by hand on stand-in netlists whose figure is known."""

import re
import sys
from pathlib import Path

import pytest

from conftest import run_bench
from remlay import tech

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import mismatch_standins as standins  # noqa: E402



def run(folder: Path, deck: str, cells: str) -> tuple[dict[str, float], str]:
    """The deck at tt without mismatch, assembled as signoff assembles a run."""
    (folder / "cells.spice").write_text(cells)
    head = [f".lib {tech.pdk_root()}/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".include cells.spice"]
    values, log, _ = run_bench(folder, ROOT / "benches" / deck, head, [".param vdd=1.8", ".param iref=1e-05"])
    return values, log


@pytest.mark.parametrize("shift_mv", [1.5, -2.5])
def test_pair_offset_reads_a_known_shift(tmp_path, shift_mv):
    values, log = run(tmp_path, "pair_offset.sp", standins.pair(shift_mv / 1000))
    assert values["offset_mv"] == pytest.approx(shift_mv, abs=0.01), log
    assert values["offset_abs_mv"] == pytest.approx(abs(shift_mv), abs=0.01)


def test_pair_offset_outside_the_sweep_prints_no_figure(tmp_path):
    values, log = run(tmp_path, "pair_offset.sp", standins.pair(0.025))
    assert "offset_mv" not in values and "offset_abs_mv" not in values
    assert re.search(r"(?i)meas.*crossing.*fail|crossing.*failed|no such vector", log), log


# the units are identical, so the ratio is their count ratio exactly
@pytest.mark.parametrize("deck, figure, cells", [
    ("resistor_ratio.sp", "resistor_ratio", standins.res_ratio),
    ("capacitor_ratio.sp", "capacitor_ratio", standins.cap_ratio)])
@pytest.mark.parametrize("first, second", [(4, 5), (5, 4)])
def test_ratio_benches_count_units(tmp_path, deck, figure, cells, first, second):
    values, log = run(tmp_path, deck, cells(first, second))
    ratio = second / first
    assert values[figure] == pytest.approx(ratio, rel=1e-6), log
    assert values["ratio_error_pct"] == pytest.approx(100 * (ratio - 1), abs=1e-4)
    assert values["ratio_error_abs_pct"] == pytest.approx(100 * abs(ratio - 1), abs=1e-4)


@pytest.mark.parametrize("deck", ["pair_offset.sp", "resistor_ratio.sp", "capacitor_ratio.sp"])
def test_missing_cell_prints_no_figure(tmp_path, deck):
    values, log = run(tmp_path, deck, "* no cell here\n")
    assert not {"offset_mv", "ratio_error_pct"} & set(values)
    assert "rror" in log


@pytest.mark.xfail(strict=True, reason="listed miss: the schematic views write a device's fingers as one kit "
                   "instance with m= and mult=, so its fingers share one mismatch draw; mult gives that draw the "
                   "spread of the finger count (run R12 of the primitive mismatch study), but the fingers of a "
                   "device do not vary against each other")
def test_schematic_fingers_draw_their_own_mismatch():
    text = (ROOT / "views" / "primitives" / "spice" / "pair.spice").read_text()
    counts = [int(count) for gate, count in re.findall(r"(?m)^X[AB]\d+ \S+ (\S+) .* m=(\d+)$", text)]
    assert counts and all(count == 1 for count in counts)


def test_schematic_devices_carry_their_finger_count_as_mult():
    text = (ROOT / "views" / "primitives" / "spice" / "pair.spice").read_text()
    found = re.findall(r"(?m)^X\S+ .* sky130_fd_pr__[np]fet_\S+ .* mult=(\d+) m=(\d+)$", text)
    assert len(found) == len(re.findall(r"(?m)^X", text)) == 3
    assert all(mult == count for mult, count in found)
