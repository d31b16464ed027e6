"""Peaking time of the behavioural shaper against OTA gain-bandwidth, RC corner and time-constant trim."""

import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rst_tables import table  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
CORNERS = {"ss_hot": 1.31, "tt": 1.0, "ff_cold": 0.75}
TARGET_NS = 38.0
NOMINAL_CODE = 7
CODES = range(16)
MARGIN_CODES = 2
GBWS = [100e6 + 25e6 * step for step in range(13)]
IDEAL = 1e12

# Codes outside 0 to 15 follow the same equal steps. They only serve to place
# the 38 ns crossing when the trim cannot reach it.
VIRTUAL_CODES = range(-10, 18)


def trim(code: float) -> float:
    return 0.7 + 0.65 * code / 15


@dataclass(frozen=True)
class Case:
    rc: float
    gbw_hz: float
    code: float
    t5_ns: float
    tpeak_ns: float
    peaking_ns: float
    peak_mv: float


def deck_text(corners, gbws, codes, params=None, deck: Path = DECK) -> str:
    text = deck.read_text()
    for name, values in (("corners", corners), ("gbws", gbws), ("codes", codes)):
        if not values:
            raise ValueError(f"no {name} given")
        listed = " ".join(f"{value:.8g}" for value in values)
        text, count = re.subn(rf"(?m)^set {name} = \(.*\)$", f"set {name} = ( {listed} )", text)
        if count != 1:
            raise ValueError(f"{deck} has no line 'set {name} = ( ... )'")

    declared = set(re.findall(r"(?m)^\.param (\w+) =", text))
    for name in params or {}:
        if name not in declared:
            raise ValueError(f"{deck} has no parameter {name}")
    overrides = "".join(f"alterparam {name} = {value:.8g}\n" for name, value in (params or {}).items())
    head = "set num_threads=1\n"
    if head not in text:
        raise ValueError(f"{deck} has no line {head.strip()!r}")
    return text.replace(head, head + overrides, 1)


def run(corners, gbws, codes, params=None, deck: Path = DECK, timeout: float = 300) -> list[Case]:
    """Every combination in one ngspice run, corner outermost. A case without all its figures raises."""
    text = deck_text(corners, gbws, codes, params, deck)
    expected = [(rc, gbw, code) for rc in corners for gbw in gbws for code in codes]

    with tempfile.TemporaryDirectory(prefix="shaper_gbw_") as folder:
        (Path(folder) / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1",
                                                        SPICE_USERINIT_DIR=folder))
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice returned {done.returncode}\n{log[-3000:]}")

    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("case ")]
    if len(rows) != len(expected):
        raise RuntimeError(f"{len(rows)} cases printed, {len(expected)} run\n{log[-3000:]}")
    cases = []
    for (rc, gbw, code), row in zip(expected, rows):
        try:
            case = Case(*(float(word) for word in row))
        except (TypeError, ValueError):
            raise RuntimeError(f"case rc {rc} gbw {gbw:g} code {code} has no figures: {' '.join(row)}\n"
                               f"{log[-3000:]}") from None
        # ngspice echoes six digits
        if not all(math.isclose(printed, given, rel_tol=1e-5)
                   for printed, given in zip((case.rc, case.gbw_hz, case.code), (rc, gbw, code))):
            raise RuntimeError(f"case printed as {row[:3]}, expected {rc} {gbw:g} {code}")
        if not (case.peak_mv > 0 and 0 < case.t5_ns < case.tpeak_ns):
            raise RuntimeError(f"case rc {rc} gbw {gbw:g} code {code} has no pulse: {' '.join(row)}")
        cases.append(replace(case, rc=rc, gbw_hz=gbw, code=code))
    return cases


def crossing(cases: list[Case], target: float = TARGET_NS):
    """Interpolated code at which the peaking time equals target, or None when the codes run do not bracket it."""
    ordered = sorted(cases, key=lambda case: case.code)
    for low, high in zip(ordered, ordered[1:]):
        if (low.peaking_ns - target) * (high.peaking_ns - target) <= 0:
            return low.code + (target - low.peaking_ns) / (high.peaking_ns - low.peaking_ns) * (high.code - low.code)
    return None


def nearest(cases: list[Case], target: float = TARGET_NS) -> Case:
    return min((case for case in cases if case.code in CODES), key=lambda case: abs(case.peaking_ns - target))


def gbw_for(rc: float, code: int, target: float = TARGET_NS, low: float = 100e6, high: float = 100e9,
            resolution: float = 1e6) -> float:
    """Lowest GBW at which code gives target or less at corner rc, by bisection."""
    def peaking(gbw):
        return run([rc], [gbw], [code])[0].peaking_ns

    if peaking(high) > target:
        return math.inf
    if peaking(low) <= target:
        return low
    while high - low > resolution:
        middle = math.sqrt(low * high) if high / low > 1.1 else (low + high) / 2
        low, high = (low, middle) if peaking(middle) <= target else (middle, high)
    return high


def mhz(gbw: float) -> str:
    return "ideal" if gbw >= IDEAL else f"{gbw / 1e6:.0f}"


def code_text(code) -> str:
    if code is None:
        return "outside"
    return f"{code:.1f}"


def checks() -> None:
    step = {"cd": 1e-15, "rpad": 1e-3, "trise": 0.1e-9, "tfall": 1.0}
    variants = [("as modelled, 300 MHz", 300e6, {}),
                ("OTA DC gain 1000", 300e6, {"gain_dc": 1e3}),
                ("no pad network", 300e6, {"rpad": 1e-3}),
                ("second pole at 2 GBW", 300e6, {"pole2": 2}),
                ("second pole at 2 GBW, 250 MHz", 250e6, {"pole2": 2}),
                ("step, no detector or pad pole, 50 GHz", 50e9, step)]
    print(f"Model checks at tt, code {NOMINAL_CODE} (ns)\n")
    rows = []
    for label, gbw, params in variants:
        case, = run([1.0], [gbw], [NOMINAL_CODE], params)
        rows.append([label, f"{case.t5_ns:.2f}", f"{case.tpeak_ns:.2f}", f"{case.peaking_ns:.2f}"])
    print(table(["case", "5 % at", "peak at", "peaking"], rows))
    # (t/tau)^2 exp(-t/tau) / 2 peaks at 2 tau and passes 5 % of its peak at 0.1800 tau
    print(f"\nhand value for the step: 1.8200 tau = {1.82 * 15.3 * trim(NOMINAL_CODE):.2f} ns\n")


def main() -> int:
    checks()
    gbws = [*GBWS, IDEAL]

    # one process per corner, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda rc: run([rc], gbws, list(VIRTUAL_CODES)), CORNERS.values())))
    grid = {(name, case.gbw_hz, case.code): case for name, cases in runs.items() for case in cases}

    def codes_at(name, gbw):
        return [case for (corner, rate, _), case in grid.items() if corner == name and rate == gbw]

    print(f"Peaking time (ns) at code {NOMINAL_CODE}, trim x{trim(NOMINAL_CODE):.4f}\n")
    rows = [[mhz(gbw), *(f"{grid[name, gbw, NOMINAL_CODE].peaking_ns:.1f}" for name in CORNERS)] for gbw in gbws]
    print(table(["GBW (MHz)", *CORNERS], rows), "\n")

    print(f"Code nearest {TARGET_NS:g} ns, its peaking time (ns), and the code for {TARGET_NS:g} ns\n")
    rows = []
    for gbw in gbws:
        row = [mhz(gbw)]
        for name in CORNERS:
            cases = codes_at(name, gbw)
            best = nearest(cases)
            row += [f"{best.code:.0f}", f"{best.peaking_ns:.1f}", code_text(crossing(cases))]
        rows.append(row)
    header = ["GBW (MHz)"] + [f"{name} {what}" for name in CORNERS for what in ("code", "ns", "38 ns at")]
    print(table(header, rows), "\n")

    shown = [0, 2, 4, 7, 10, 13, 15]
    print("Peaking time (ns) against code\n")
    rows = [[name, mhz(gbw), *(f"{grid[name, gbw, code].peaking_ns:.1f}" for code in shown)]
            for name in CORNERS for gbw in gbws if gbw in (150e6, 200e6, 250e6, 300e6, 350e6, 400e6)]
    print(table(["corner", "GBW (MHz)", *(f"code {code}" for code in shown)], rows), "\n")

    print(f"Lowest GBW at which {TARGET_NS:g} ns is reached (MHz, to 1 MHz, never means not even at 100 GHz)\n")
    rows = []
    for name, rc in CORNERS.items():
        row = [name]
        for code in (0, MARGIN_CODES, NOMINAL_CODE):
            found = gbw_for(rc, code)
            if math.isinf(found):
                row.append("never")
            else:
                row.append(f"{'<= ' if found <= GBWS[0] else ''}{found / 1e6:.0f}")
        rows.append(row)
    print(table(["corner", "code 0", f"code {MARGIN_CODES}", f"code {NOMINAL_CODE}"], rows), "\n")

    print(f"Trim multiplier needed for {TARGET_NS:g} ns, against the trim's {trim(0):.2f} to {trim(15):.2f}\n")
    rows = []
    for gbw in gbws:
        needed = []
        for name in CORNERS:
            code = crossing(codes_at(name, gbw))
            needed.append("-" if code is None else f"{trim(code):.3f}")
        rows.append([mhz(gbw), *needed])
    print(table(["GBW (MHz)", *CORNERS], rows), "\n")

    # sixteen equal steps, with ss_hot at 250 MHz and ff_cold at its own GBW each two codes inside
    low = trim(crossing(codes_at("ss_hot", 250e6)))
    print(f"Trim range for {TARGET_NS:g} ns with {MARGIN_CODES} codes to spare, ss_hot at 250 MHz\n")
    rows = []
    for gbw in (300e6, 350e6, 400e6, IDEAL):
        high = trim(crossing(codes_at("ff_cold", gbw)))
        step = (high - low) / (15 - 2 * MARGIN_CODES)
        centre = trim(crossing(codes_at("tt", 300e6)))
        rows.append([mhz(gbw), f"{low - MARGIN_CODES * step:.3f}", f"{high + MARGIN_CODES * step:.3f}",
                     f"{step:.4f}", f"{(centre - low) / step + MARGIN_CODES:.1f}"])
    print(table(["ff_cold GBW (MHz)", "code 0", "code 15", "step", "tt code at 300 MHz"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
