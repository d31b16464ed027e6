"""The shaper OTA loop, open-loop and step benches, run by hand on a behavioural OTA whose loop is known."""

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_bench
from remlay import tech

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "ota_loop_standin.spice"

R3, R4, C4 = 2e3, 16e3, 0.956e-12
SERIES, PAD, ACROSS = 200, 10e-12, 10e3

DEFAULTS = dict(dm_gain=1000, dm_p1=0.3e6, dm_p2=200e6, dm_p3=1e15,
                cm_gain=300, cm_p1=1e6, cm_p2=200e6, cm_p3=400e6, cm_inside=0, rout=50)

# the first margin larger than the second, in both orders
DM_LARGER = {}
CM_LARGER = dict(dm_p3=400e6, cm_p3=1e15)

PAD_LOAD = "\n".join([".subckt hg_load hg_p hg_n vss", "Cp hg_p vss 10p", "Cn hg_n vss 10p",
                      "Racross hg_p hg_n 10k", ".ends hg_load", ""])

# the kit's 200 ohm res_high_po as an ideal resistor, so most runs need no kit models
IDEAL_SERIES = "\n".join([".subckt sky130_fd_pr__res_high_po_5p73 r0 r1 sub mult=1 l=1", "R0 r0 r1 200",
                          ".ends sky130_fd_pr__res_high_po_5p73", ""])

def standin(**changes) -> str:
    """The stand-in with some of the defaults on its .subckt line changed."""
    text = STANDIN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.10g}", text, count=1)
        assert count == 1, name
    return text


def run(folder: Path, deck: str, cells: str, params=(), kit=False):
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches" / "hg_load.inc").write_text(PAD_LOAD)
    (folder / "cells.spice").write_text(cells if kit else cells + IDEAL_SERIES)
    head = [".include cells.spice"]
    if kit:
        head = [f".lib {tech.pdk_root()}/libs.tech/combined/sky130.lib.spice tt", ".temp 27", *head]
    values, log, _ = run_bench(folder, ROOT / "benches" / deck, head,
                               [".param vdd=1.8", ".param iref=1e-05", *params], timeout=120)
    return values, log


# hand analysis

def loop_gain(f, cell: dict, mode: str, loaded: bool, r4=R4, c4=C4, inside=False):
    """A(s) beta(s) times the divider of the cell's output resistance and everything on its pin."""
    s = 2j * np.pi * f
    gain = cell[f"{mode}_gain"] * np.ones_like(s)
    for pole in ("p1", "p2", "p3"):
        gain = gain / (1 + s / (2 * np.pi * cell[f"{mode}_{pole}"]))
    branch = r4 / (1 + s * r4 * c4)
    beta = 1 if inside else R3 / (R3 + branch)
    load = R3 + branch
    if loaded:
        pad = 1 / (s * PAD)
        if mode == "dm":
            pad = pad * (ACROSS / 2) / (pad + ACROSS / 2)
        load = load * (SERIES + pad) / (load + SERIES + pad)
    return gain * beta * load / (load + cell["rout"])


def first_fall(f, level, values):
    """Where values first fall through level, interpolated in log frequency, and the fraction there."""
    index = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if not len(index):
        return None, None, None
    k = index[0]
    part = (values[k] - level) / (values[k] - values[k + 1])
    return k, part, 10 ** (np.log10(f[k]) + part * np.log10(f[k + 1] / f[k]))


def hand_margins(cell: dict, mode: str, loaded: bool, **network):
    """Phase margin (deg), crossover (MHz) and gain margin (dB, or None)."""
    f = np.logspace(0, 10, 400001)
    loop = loop_gain(f, cell, mode, loaded, **network)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    k, part, crossover = first_fall(f, 0, magnitude)
    margin = 180 + phase[k] + part * (phase[k + 1] - phase[k]) if k is not None else None
    k, part, _ = first_fall(f, -180, phase)
    gain_margin = -(magnitude[k] + part * (magnitude[k + 1] - magnitude[k])) if k is not None else None
    return margin, crossover and crossover / 1e6, gain_margin


def hand_open_loop(cell: dict, loaded: bool):
    """DC gain (dB) and unity-gain frequency (MHz) of the loaded open-loop gain, T / beta."""
    f = np.logspace(0, 10, 400001)
    branch = R4 / (1 + 2j * np.pi * f * R4 * C4)
    gain = np.abs(loop_gain(f, cell, "dm", loaded) * (R3 + branch) / R3)
    _, _, unity = first_fall(f, 1, gain)
    return 20 * np.log10(gain[0]), unity / 1e6


def implied_margin(overshoot_pct: float) -> float:
    """Phase margin of an integrator-and-pole loop whose closed-loop step overshoots by this much."""
    decay = -np.log(overshoot_pct / 100)
    damping = decay / np.hypot(np.pi, decay)
    return np.degrees(np.arctan(2 * damping / np.sqrt(np.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


# loop gain

@pytest.mark.parametrize("changes", [DM_LARGER, CM_LARGER], ids=["dm_larger", "cm_larger"])
def test_margins_and_crossovers_match_hand(tmp_path, changes):
    cell = {**DEFAULTS, **changes}
    values, log = run(tmp_path, "ota_loop.sp", standin(**changes))
    for mode in ("dm", "cm"):
        for loaded, load in ((False, ""), (True, "_loaded")):
            margin, crossover, _ = hand_margins(cell, mode, loaded)
            assert values[f"pm_{mode}{load}_deg"] == pytest.approx(margin, abs=1), log[-2000:]
            assert values[f"fc_{mode}{load}_mhz"] == pytest.approx(crossover, rel=0.02)
    dm_first = hand_margins(cell, "dm", False)[0] > hand_margins(cell, "cm", False)[0] + 10
    assert (values["pm_dm_deg"] > values["pm_cm_deg"]) == dm_first
    assert dm_first == (changes is DM_LARGER)


# The 200 ohm and the pad capacitance take gain off the loop, so both
# crossovers fall with the load, and here both margins rise (hand: dm 68.9
# to 71.7 degrees, cm 48.6 to 53.4 degrees).
def test_load_moves_the_figures_as_hand_analysis_says(tmp_path):
    values, _ = run(tmp_path, "ota_loop.sp", standin())
    for mode in ("dm", "cm"):
        free, loaded = hand_margins(DEFAULTS, mode, False), hand_margins(DEFAULTS, mode, True)
        assert loaded[1] < free[1] and values[f"fc_{mode}_loaded_mhz"] < values[f"fc_{mode}_mhz"]
        assert loaded[0] > free[0] + 2 and values[f"pm_{mode}_loaded_deg"] > values[f"pm_{mode}_deg"] + 2


def test_gain_margin_only_where_the_phase_reaches_180_degrees(tmp_path):
    values, log = run(tmp_path, "ota_loop.sp", standin())
    for loaded, load in ((False, ""), (True, "_loaded")):
        assert hand_margins(DEFAULTS, "dm", loaded)[2] is None
        assert f"gain_margin_dm{load}_db" not in values
        expected = hand_margins(DEFAULTS, "cm", loaded)[2]
        assert values[f"gain_margin_cm{load}_db"] == pytest.approx(expected, abs=0.1), log[-2000:]


def test_kit_resistor_gives_the_loaded_hand_figures(tmp_path):
    values, log = run(tmp_path, "ota_loop.sp", standin(), kit=True)
    for mode in ("dm", "cm"):
        margin, crossover, _ = hand_margins(DEFAULTS, mode, True)
        assert values[f"pm_{mode}_loaded_deg"] == pytest.approx(margin, abs=1), log[-2000:]
        assert values[f"fc_{mode}_loaded_mhz"] == pytest.approx(crossover, rel=0.02)


# The third pole takes the phase through -180 degrees, but a loop without a
# crossover gets no gain margin either.
def test_loop_that_never_reaches_one_prints_no_margin(tmp_path):
    values, log = run(tmp_path, "ota_loop.sp", standin(dm_gain=0.5, dm_p3=400e6))
    assert hand_margins({**DEFAULTS, "dm_gain": 0.5, "dm_p3": 400e6}, "dm", False)[2] is not None
    assert not {name for name in values if "_dm" in name}
    assert "dm loop gain never falls through one" in log
    assert values["pm_cm_deg"] == pytest.approx(hand_margins(DEFAULTS, "cm", False)[0], abs=1)


# The sweep ends at 10 GHz. A crossover of 9.3 GHz is found, one of 11.3 GHz
# is not and prints nothing.
@pytest.mark.parametrize("first_pole, found", [(9.5e6, True), (11.5e6, False)])
def test_crossover_just_inside_and_just_past_the_sweep(tmp_path, first_pole, found):
    changes = dict(dm_p1=first_pole, dm_p2=1e15)
    cell = {**DEFAULTS, **changes}
    margin, crossover, _ = hand_margins(cell, "dm", False) if found else (None, None, None)
    if not found:
        f = np.logspace(9, 11, 20001)
        _, _, edge = first_fall(f, 0, 20 * np.log10(np.abs(loop_gain(f, cell, "dm", False))))
        assert edge > 1e10
    values, log = run(tmp_path, "ota_loop.sp", standin(**changes))
    if found:
        assert 9e3 < crossover < 1e4
        assert values["fc_dm_mhz"] == pytest.approx(crossover, rel=0.02), log[-2000:]
        assert values["pm_dm_deg"] == pytest.approx(margin, abs=1)
    else:
        assert "pm_dm_deg" not in values and "fc_dm_mhz" not in values


def test_positive_feedback_prints_no_margin(tmp_path):
    values, log = run(tmp_path, "ota_loop.sp", standin(dm_gain=-1000))
    assert not {name for name in values if "_dm" in name}
    assert "not negative feedback" in log
    values, log = run(tmp_path, "ota_ac.sp", standin(dm_gain=-1000))
    assert not values and "not negative feedback" in log


@pytest.mark.parametrize("deck", ["ota_loop.sp", "ota_ac.sp", "ota_step.sp"])
@pytest.mark.parametrize("cells", ["* no cell here\n", "garbled"])
def test_missing_or_garbled_cell_prints_nothing(tmp_path, deck, cells):
    if cells == "garbled":
        cells = standin().replace("Rp drive_p outp {rout}", "Rp drive_p outp nosuchvalue")
    values, log = run(tmp_path, deck, cells)
    assert not values, log[-2000:]
    assert "rror" in log


# open-loop gain

@pytest.mark.parametrize("changes", [{}, dict(dm_gain=3000, dm_p1=0.05e6, dm_p2=400e6)])
def test_open_loop_gain_matches_hand(tmp_path, changes):
    cell = {**DEFAULTS, **changes}
    values, log = run(tmp_path, "ota_ac.sp", standin(**changes))
    for loaded, load in ((False, ""), (True, "_loaded")):
        dc_gain, unity = hand_open_loop(cell, loaded)
        assert values[f"a0{load}_db"] == pytest.approx(dc_gain, abs=0.05), log[-2000:]
        assert values[f"gbw{load}_mhz"] == pytest.approx(unity, rel=0.02)
    assert values["gbw_loaded_mhz"] < values["gbw_mhz"]


# step response

# With rout = 1 ohm the feedthrough of the step past the OTA is 0.025 %, so
# the closed loop is second order: wn^2 = w1 w2 (1 + K), 2 zeta wn = w1 + w2.
def test_step_overshoot_matches_hand_and_the_probe(tmp_path):
    cell = {**DEFAULTS, "rout": 1}
    values, log = run(tmp_path, "ota_step.sp", standin(rout=1))
    loop = cell["dm_gain"] * 0.5 * 4000 / 4001
    poles = 2 * np.pi * np.array([cell["dm_p1"], cell["dm_p2"]])
    natural = np.sqrt(poles.prod() * (1 + loop))
    damping = poles.sum() / (2 * natural)
    overshoot = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    assert values["overshoot_pct"] == pytest.approx(overshoot, abs=0.1), log[-2000:]
    assert values["pm_step_deg"] == pytest.approx(implied_margin(overshoot), abs=0.3)

    unity = [".param r4=2k", ".param c4=0"]
    probe, log = run(tmp_path, "ota_loop.sp", standin(rout=1), unity)
    assert probe["pm_dm_deg"] == pytest.approx(hand_margins(cell, "dm", False, r4=2e3, c4=0)[0], abs=1), log
    assert values["pm_step_deg"] == pytest.approx(probe["pm_dm_deg"], abs=1)


def test_overdamped_step_prints_no_implied_margin(tmp_path):
    values, log = run(tmp_path, "ota_step.sp", standin(dm_p2=100e9))
    assert values["overshoot_pct"] == 0, log[-2000:]
    assert "pm_step_deg" not in values


# common-mode loop through the sense pins

def test_common_mode_loop_inside_the_cell_is_measured(tmp_path):
    values, log = run(tmp_path, "ota_loop.sp", standin(cm_inside=1))
    margin, crossover, _ = hand_margins(DEFAULTS, "cm", False, inside=True)
    assert values.get("pm_cm_deg") == pytest.approx(margin, abs=1), log[-2000:]
