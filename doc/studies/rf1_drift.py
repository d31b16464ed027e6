"""Rf1 drift study: runs rf1_drift.sp at the passive corners and sets it against the kit's coefficients."""

import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE / "rf1_drift.sp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
WORKERS = 2
TEMPS = (0, 27, 85)
SEARCH_TEMP = 27


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    resistors: str


# the locked corners' passives, then the two passive crossings
CORNERS = [Corner("tt", "tt", "nom"), Corner("ss, res high", "ss", "high"), Corner("ff, res low", "ff", "low"),
           Corner("ss, res low", "ss", "low"), Corner("ff, res high", "ff", "high")]

# Values of the kit's combined library (continuous/parameters_res_*.spice,
# parameters_fet_*.spice and models_resistors.spice); test_rf1_drift_study reads them back.
SHEET = {"high_po": {"nom": 325.0, "high": 370.0, "low": 277.0},
         "xhigh_po": {"nom": 2000.0, "high": 2300.0, "low": 1700.0}}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}
HIGH_HEAD_SHEET = 345.8312
HIGH_HEAD_WIDTH = 0.1558
HIGH_LENGTH_ADD = 0.247
HIGH_TC = (0.514e-3, 1.22e-6, 30.0)
XHIGH_LENGTH_CUT = 0.0592
XHIGH_WIDTH_CUT = 0.056
XHIGH_HEAD = (188.2, 1.41)
XHIGH_BODY_TC = (-1.47e-3, -5e-7, 2.7e-6, 25.0)  # tc1 = a + b * sheet, tc2, tnom
XHIGH_HEAD_TC = (-4.3e-4, -1.3e-5, 25.0)
XHIGH_SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)

ENDS_V = 1.1  # both ends of Rf1 and the substrate at 0 V, as in the feedback bench


@dataclass(frozen=True)
class Rf1:
    """Unit counts and sizes; the xhigh units are split into two equal halves in series."""

    high_units: int = 4
    high_width: float = 2.85
    high_length: float = 12.925
    xhigh_units: int = 8
    xhigh_width: float = 5.73
    xhigh_length: float = 1.0
    halves: int = 2


OLD = Rf1(high_length=16.3, halves=0)
NEW = Rf1()


def high_unit(width, length, celsius, corner: Corner):
    cd = POLY_CD[corner.process]
    weff = width - 0.001 + cd * 2e6 - 0.0672 * max(0.69 - width, 0) + 2 * cd
    head = HIGH_HEAD_SHEET * HEAD_FACTOR[corner.resistors] / (weff + HIGH_HEAD_WIDTH)
    tc1, tc2, tnom = HIGH_TC
    drift = 1 + tc1 * (celsius - tnom) + tc2 * (celsius - tnom) ** 2
    return head + SHEET["high_po"][corner.resistors] * (length + HIGH_LENGTH_ADD) / weff * drift


def xhigh_unit(width, length, celsius, corner: Corner, body_tc=True):
    """body_tc=False drops the body's tc1 and tc2, which ngspice does for a resistor whose r is an expression."""
    sheet = SHEET["xhigh_po"][corner.resistors]
    weff = width - XHIGH_WIDTH_CUT + 2 * POLY_CD[corner.process] - 0.0672 * max(0.69 - width, 0)
    leff = length - XHIGH_LENGTH_CUT
    scale, offset = XHIGH_HEAD
    head_tc1, head_tc2, head_tnom = XHIGH_HEAD_TC
    head = scale / (weff + offset) * HEAD_FACTOR[corner.resistors] * \
        (1 + head_tc1 * (celsius - head_tnom) + head_tc2 * (celsius - head_tnom) ** 2)
    first, slope, body_tc2, body_tnom = XHIGH_BODY_TC
    drift = 1 + (first + slope * sheet) * (celsius - body_tnom) + body_tc2 * (celsius - body_tnom) ** 2
    one, two, three, four, five = XHIGH_SUBSTRATE
    substrate = (one + two * math.tanh(three * (min(-2 * ENDS_V, four) + five))) / (one + two * math.tanh(three * five))
    return 2 * head + sheet * leff / weff * substrate * (drift if body_tc else 1.0)


def hand(rf1: Rf1, celsius, corner: Corner, body_tc=True):
    """Rf1 in ohm from the kit's formulas; returns (whole, xhigh part)."""
    high = high_unit(rf1.high_width, rf1.high_length, celsius, corner) / rf1.high_units
    if not rf1.halves:
        return high, 0.0
    xhigh = rf1.halves * xhigh_unit(rf1.xhigh_width, rf1.xhigh_length, celsius, corner, body_tc) / rf1.xhigh_units
    return high + xhigh, xhigh


# ngspice

def header(corner: Corner) -> str:
    kit = "$PDK_ROOT/sky130A/libs.tech/combined"
    lines = [f"* Rf1 drift at {corner.name}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in (f"parameters_fet_{corner.process}", f"parameters_res_{corner.resistors}", "parameters_cap_nom",
                 "models_global", "models_resistors", "models_capacitors", "models_diodes"):
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines.append(f".include {kit}/rescap/sky130_fd_pr__model__res.model.spice")
    return "\n".join(lines) + "\n"


def deck_text(corner: Corner, deck: Path | None = None) -> str:
    text = Path(deck or DECK).read_text()
    # the deck's own title gives way to the corner's
    return header(corner) + text.split("\n", 1)[1]


def parse(log: str) -> dict[int, tuple[float, float, float]]:
    """{celsius: (old, new, xhigh part)} from the deck's 'rf1' lines; anything short or garbled fails."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("rf1 "):
            continue
        words = line.split()
        if len(words) != 5:
            raise RuntimeError(f"cannot read {line!r}")
        try:
            celsius, values = int(words[1]), [float(word) for word in words[2:]]
        except ValueError:
            raise RuntimeError(f"not a number in {line!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise RuntimeError(f"not a positive resistance in {line!r}")
        if celsius in found:
            raise RuntimeError(f"{celsius} C printed twice")
        found[celsius] = tuple(values)
    missing = [celsius for celsius in TEMPS if celsius not in found]
    if missing or len(found) != len(TEMPS):
        raise RuntimeError(f"the log has no figures at {missing or sorted(found)} C")
    return found


def run(corner: Corner, timeout: float = 120) -> dict[int, tuple[float, float, float]]:
    with tempfile.TemporaryDirectory(prefix="rf1_drift_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(deck_text(corner))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1",
                                                        SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice returned {done.returncode} at {corner.name}\n{log[-3000:]}")
    return parse(log)


# figures

def drifts(figures: dict[int, tuple], column: int) -> dict[int, float]:
    """Change from the search temperature in %, at every other temperature."""
    base = figures[SEARCH_TEMP][column]
    return {celsius: 100 * (values[column] / base - 1) for celsius, values in figures.items() if celsius != SEARCH_TEMP}


def worst_drift(table: dict[str, dict[int, float]]) -> tuple[str, int, float]:
    """(corner, celsius, %) of the largest change in either sense; the first listed wins a tie."""
    worst = None
    for name, changes in table.items():
        for celsius, change in changes.items():
            if worst is None or abs(change) > abs(worst[2]):
                worst = (name, celsius, change)
    if worst is None:
        raise ValueError("no drift to compare")
    return worst


def main(argv: list[str]) -> int:
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip((corner.name for corner in CORNERS), pool.map(run, CORNERS)))
    tt = results["tt"][SEARCH_TEMP]
    print("corner, C: Rf1 old, new, xhigh part (ohm, ngspice) | new by hand, kit tc / body flat (ohm)")
    for corner in CORNERS:
        for celsius in TEMPS:
            old, new, xhigh = results[corner.name][celsius]
            kit, _ = hand(NEW, celsius, corner)
            flat, _ = hand(NEW, celsius, corner, body_tc=False)
            print(f"{corner.name}, {celsius}: {old:.2f} {new:.2f} {xhigh:.2f} | {kit:.2f} / {flat:.2f} "
                  f"({100 * (new / flat - 1):+.3f} % from body flat)")
    print("\ndrift from 27 C (%): old, new in ngspice, new by the kit's coefficients")
    old_table, new_table, kit_table = {}, {}, {}
    for corner in CORNERS:
        old_table[corner.name] = drifts(results[corner.name], 0)
        new_table[corner.name] = drifts(results[corner.name], 1)
        kit = {celsius: (hand(NEW, celsius, corner)[0],) for celsius in TEMPS}
        kit_table[corner.name] = drifts(kit, 0)
        line = "  ".join(f"{celsius} C {old_table[corner.name][celsius]:+.2f} {new_table[corner.name][celsius]:+.2f} "
                         f"{kit_table[corner.name][celsius]:+.2f}" for celsius in TEMPS if celsius != SEARCH_TEMP)
        print(f"{corner.name}: {line}")
    for label, table in (("old", old_table), ("new, ngspice", new_table), ("new, kit", kit_table)):
        name, celsius, change = worst_drift(table)
        print(f"worst {label}: {change:+.2f} % at {name}, {celsius} C")
    print("\nspread at 27 C against tt (%): old, new")
    for corner in CORNERS:
        old, new, _ = results[corner.name][SEARCH_TEMP]
        print(f"{corner.name}: {100 * (old / tt[0] - 1):+.2f} {100 * (new / tt[1] - 1):+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
