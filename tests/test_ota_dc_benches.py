"""The shaper OTA's swing, noise, supply and offset benches, run by hand on a behavioural stand-in."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_bench
from remlay import tech

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "ota_dc_standin.spice"
DECKS = ["ota_swing.sp", "ota_noise.sp", "ota_supply.sp", "ota_offset.sp"]
FIGURES = {"ota_swing.sp": ["compression_pct", "compression_diff_pct", "outp_peak_v", "outn_peak_v"],
           "ota_noise.sp": ["en_1mhz_nv", "en_3mhz_nv", "en_10mhz_nv", "eni_shaper_na"],
           "ota_supply.sp": ["idd_ma"],
           "ota_offset.sp": ["offset_mv", "vocm_v"]}

# Ideal resistors in place of the kit's res_high_po_5p73 at the benches'
# lengths (200 ohm at 2.25 um, 500 ohm at 7.545 um, 4 kohm at 69.335 um), so
# that most runs need not load the kit (about 6 s a run).
SERIES = (".subckt sky130_fd_pr__res_high_po_5p73 r0 r1 sub l=1\n"
          "R0 r0 r1 {l < 3 ? 200 : (l < 10 ? 500 : 4000)}\n.ends\n")
BOLTZMANN = 1.380649e-23

# limits proposed for the rows
COMPRESSION_PCT = 1.0
IDD_TT_MA = 4.0
IDD_FF_COLD_MA = 4.4
OFFSET_MV = 3.0
VOCM_V = (0.83, 0.97)
ENI_NA = 40.0
# white OTA noise that R1 and R2 leave room for at 85 C under the first schematic's 68 nA
EN_NV = 5.9


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    """The decks include $ROOT/benches/hg_load.inc, which signoff and ngspice both expand."""
    monkeypatch.setenv("ROOT", str(ROOT))


def run(folder: Path, deck: str, cells: str | None = None, vdd=1.8, iref=10e-6, temp=27, kit=False,
        **standin) -> tuple[dict[str, float], str]:
    """The deck on the stand-in (or on `cells`), with the stand-in's parameters given by keyword."""
    (folder / "cells.spice").write_text(STANDIN.read_text() if cells is None else cells)
    if kit:
        section = "tt" if kit is True else kit
        head = [f".lib {tech.pdk_root()}/libs.tech/combined/sky130.lib.spice {section}"]
    else:
        (folder / "series.spice").write_text(SERIES)
        head = [".include series.spice"]
    head += [f".temp {temp}", ".include cells.spice"]
    params = [f".param vdd={vdd}", f".param iref={iref}"]
    params += [f".param standin_{name}={value}" for name, value in standin.items()]
    values, log, _ = run_bench(folder, BENCHES / deck, head, params, timeout=120)
    return values, log


# hand figures

def swing_hand(gain=1e4, high=0.75, low=0.75, vdd=1.8):
    """Stage 2 around the stand-in at DC: the OTA input is 8x/9 - D/9, its drive u is gain times that,
    and D = high tanh(u / 2 high) + low tanh(u / 2 low)."""

    def sides(u):
        return high * math.tanh(u / (2 * high)), low * math.tanh(u / (2 * low))

    def drive(x):
        lowest, highest = -gain * (abs(x) + high + low), gain * (abs(x) + high + low)
        for _ in range(200):
            middle = (lowest + highest) / 2
            if middle - gain * (8 * x / 9 - sum(sides(middle)) / 9) > 0:
                highest = middle
            else:
                lowest = middle
        return (lowest + highest) / 2

    slope = gain * 8 / 9 / (1 + gain / 9)
    target = 1.3 / slope
    up, down = sides(drive(target))
    common = vdd / 2
    return {"compression_diff_pct": 100 * abs(1 - (up + down) / 1.3),
            "compression_p_pct": 100 * (1 - up / 0.65),
            "compression_n_pct": 100 * (1 - down / 0.65),
            "outp_peak_v": common + up, "outn_peak_v": common - down,
            "hgp_peak_v": common + (up - down) / 2 + (up + down) / 2 * 10 / 10.4,
            "hgn_peak_v": common + (up - down) / 2 - (up + down) / 2 * 10 / 10.4}


def density_hand(frequency, white, colour, corner=3e6, temp=27):
    """Input noise of the stand-in in nV/rtHz."""
    four_kt = 4 * BOLTZMANN * (temp + 273.15)
    return 1e9 * math.sqrt(four_kt * (white + colour / (1 + (frequency / corner) ** 2)))


def eni_hand(white=1.0, colour=1.0, corner=3e6, temp=27, gain=1e4, gbw=300e6, terms=("r1", "r2", "ota"),
             r1=500.0, r2=4e3):
    """Stage 1 around the stand-in, the ideal PA and stage 2, in the frequency domain.

    The differential OTA input is (v_pa Z2 - D Z1) / (Z1 + Z2) plus its noise. R1 acts at the source,
    R2 as a current across Z2, which is a source of i Z1; both sides add in power. `terms` picks the
    noise sources that count. C1 and C2 follow R1 and R2 so that R1 C1 and R2 C2 stay as at 500 ohm and
    4 kohm, as the bench trims them.
    """
    c1, c2 = 30.6e-12 * 500 / r1, 3.83e-12 * 4e3 / r2
    four_kt = 4 * BOLTZMANN * (temp + 273.15)

    def responses(frequency):
        s = 2j * np.pi * frequency
        amplifier = gain / (1 + s * gain / (2 * np.pi * gbw))
        z1 = r1 + 1 / (s * c1)
        z2 = r2 / (1 + s * r2 * c2)
        loop = amplifier / (1 + amplifier * z1 / (z1 + z2))
        second = 8 / (1 + s * 16e3 * 0.956e-12)
        signal = 900 / (1 + s * 16.5e-9) * z2 / (z1 + z2) * loop * second
        resistors = np.abs(z2 / (z1 + z2)) ** 2 * 2 * four_kt * (
            r1 * ("r1" in terms) + np.abs(z1) ** 2 / r2 * ("r2" in terms))
        ota = four_kt * (white + colour / (1 + (frequency / corner) ** 2)) * ("ota" in terms)
        return signal, np.abs(loop * second) ** 2 * (resistors + ota)

    frequency = np.logspace(4, 9, 100001)
    _, power = responses(frequency)
    output = math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))

    step = 0.01e-9
    time = np.arange(2 ** 21) * step
    triangle = np.interp(time, [0, 1e-9, 451e-9], [0, 1, 0], right=0)
    bins = np.fft.rfftfreq(time.size, step)
    bins[0] = 1e-3
    signal, _ = responses(bins)
    peak = np.fft.irfft(np.fft.rfft(triangle) * signal, time.size).max()
    return 1e9 * output / peak, peak


# pad load

def test_pad_load_is_defined_once_and_placed_by_every_bench():
    lines = [line.split() for line in (BENCHES / "hg_load.inc").read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    assert lines[0] == [".subckt", "hg_load", "hg_p", "hg_n", "vss"] and lines[-1][0] == ".ends"
    assert {tuple(line[1:]) for line in lines[1:-1]} == {
        ("hg_p", "hg_n", "10k"), ("hg_p", "vss", "10p"), ("hg_n", "vss", "10p")}
    assert len(lines) == 5
    for deck in DECKS:
        text = (BENCHES / deck).read_text()
        assert "\n.include $ROOT/benches/hg_load.inc\n" in text, deck
        assert re.search(r"(?m)^X\w+ hg_p hg_n vss hg_load$", text), deck
        assert not re.search(r"(?im)^[rc]\w* .*\bhg_[pn]\b", text), deck


# swing

@pytest.mark.parametrize("gain, level", [(1e4, 0.75), (500, 0.75)])
def test_swing_matches_hand(tmp_path, gain, level):
    values, log = run(tmp_path, "ota_swing.sp", gain=gain, high=level, low=level)
    hand = swing_hand(gain, level, level)
    for name in ("compression_diff_pct", "compression_p_pct", "compression_n_pct"):
        assert values[name] == pytest.approx(hand[name], abs=0.003), (name, log[-2000:])
    assert values["compression_pct"] == pytest.approx(hand["compression_diff_pct"], abs=0.003)
    for name in ("outp_peak_v", "outn_peak_v", "hgp_peak_v", "hgn_peak_v"):
        assert values[name] == pytest.approx(hand[name], abs=2e-5), name


def test_compression_just_past_the_limit(tmp_path):
    hand = swing_hand(500, 0.728, 0.728)
    assert COMPRESSION_PCT < hand["compression_diff_pct"] < 1.01 * COMPRESSION_PCT
    values, _ = run(tmp_path, "ota_swing.sp", gain=500, high=0.728, low=0.728)
    assert values["compression_pct"] == pytest.approx(hand["compression_diff_pct"], abs=0.003)
    assert values["compression_pct"] > COMPRESSION_PCT


# The stand-in has no common-mode loop, so the side that clips first falls
# short and the other goes further; the worse side must win in either order.
@pytest.mark.parametrize("high, low, side", [(0.7, 0.9, "p"), (0.9, 0.7, "n")])
def test_compression_takes_the_side_that_falls_short(tmp_path, high, low, side):
    values, log = run(tmp_path, "ota_swing.sp", high=high, low=low)
    hand = swing_hand(1e4, high, low)
    assert hand[f"compression_{side}_pct"] > 5 > hand["compression_diff_pct"]
    assert values[f"compression_{side}_pct"] == pytest.approx(hand[f"compression_{side}_pct"], abs=0.003), log[-2000:]
    assert values["compression_pct"] == values[f"compression_{side}_pct"]


def test_swing_out_of_the_sweep_prints_no_figure(tmp_path):
    # closed-loop gain 8 x 4/13, so 0.65 V a side needs 0.53 V at the source
    values, log = run(tmp_path, "ota_swing.sp", gain=4)
    assert not {"compression_pct", "outp_peak_v"} & set(values)
    assert "failed" in log


def test_swing_with_the_kit_series_resistor(tmp_path):
    values, log = run(tmp_path, "ota_swing.sp", kit=True)
    hand = swing_hand()
    assert values["compression_pct"] == pytest.approx(hand["compression_diff_pct"], abs=0.003), log[-2000:]
    assert values["hgp_peak_v"] == pytest.approx(hand["hgp_peak_v"], abs=5e-4)


# noise

@pytest.mark.parametrize("temp", [27, 85])
def test_noise_density_matches_hand(tmp_path, temp):
    values, log = run(tmp_path, "ota_noise.sp", temp=temp, white="1k", colour="2k")
    for name, frequency in (("en_1mhz_nv", 1e6), ("en_3mhz_nv", 3e6), ("en_10mhz_nv", 10e6)):
        assert values[name] == pytest.approx(density_hand(frequency, 1e3, 2e3, temp=temp), rel=1e-3), log[-2000:]


def test_eni_matches_hand(tmp_path):
    values, log = run(tmp_path, "ota_noise.sp", white="1k", colour="2k")
    eni, peak = eni_hand(1e3, 2e3)
    assert values["peak_per_ampere_kohm"] == pytest.approx(peak / 1e3, rel=1e-3), log[-2000:]
    assert values["eni_shaper_na"] == pytest.approx(eni, rel=5e-3)


# The kit's section hh has the resistors and capacitors high, as ss_hot. R1 and
# R2 follow it, and the bench trims C1 and C2 to hold their time constants.
def test_eni_follows_the_resistor_corner(tmp_path):
    values, log = run(tmp_path, "ota_noise.sp", kit="hh", temp=85)
    r1, r2 = values["r1_ohm"], values["r2_ohm"]
    assert 1.1 < r1 / 500 < 1.25 and r2 / r1 == pytest.approx(8, rel=0.01), log[-2000:]
    eni, peak = eni_hand(temp=85, r1=r1, r2=r2)
    assert values["peak_per_ampere_kohm"] == pytest.approx(peak / 1e3, rel=2e-3)
    assert values["eni_shaper_na"] == pytest.approx(eni, rel=5e-3)
    assert values["eni_shaper_na"] > 1.05 * eni_hand(temp=85)[0]


def test_noise_just_past_the_limits(tmp_path):
    # 5.97 nV/rtHz of white noise at 85 C, where R1 and R2 give 40.1 nA
    white = (5.97e-9) ** 2 / (4 * BOLTZMANN * 358.15)
    values, log = run(tmp_path, "ota_noise.sp", temp=85, white=white, colour=1)
    for name in ("en_1mhz_nv", "en_3mhz_nv", "en_10mhz_nv"):
        assert EN_NV < values[name] < 1.02 * EN_NV, log[-2000:]
    assert values["eni_shaper_na"] == pytest.approx(eni_hand(white, 1, temp=85)[0], rel=5e-3)


@pytest.mark.parametrize("target, past", [(0.99 * ENI_NA, False), (1.01 * ENI_NA, True)])
def test_eni_either_side_of_the_row(tmp_path, target, past):
    # nearly white noise, sized by hand so that stage 1 lands 1 % inside or past the row at 27 C; the
    # stand-in's flicker resistor cannot be zero, so it is made negligible
    colour = 1e-6
    resistors = eni_hand(0, 0, terms=("r1", "r2"))[0]
    unit = eni_hand(1, 0, terms=("ota",))[0]
    white = (target ** 2 - resistors ** 2) / unit ** 2
    values, log = run(tmp_path, "ota_noise.sp", white=white, colour=colour)
    assert values["eni_shaper_na"] == pytest.approx(target, rel=5e-3), log[-2000:]
    assert (values["eni_shaper_na"] > ENI_NA) is past


@pytest.mark.xfail(strict=True, reason="listed miss: R1 and R2 of stage 1 alone give 36.7 nA at 27 C and "
                   "40.1 nA at 85 C, over the budget's 35 nA for R1 and the first OTA before the OTA adds any")
def test_stage_1_passives_fit_the_budget_share(tmp_path):
    values, _ = run(tmp_path, "ota_noise.sp", temp=85)
    assert values["eni_shaper_na"] <= 35


def test_noise_of_a_stage_without_a_peak_prints_no_eni(tmp_path):
    # an inverted stand-in turns both stages into positive feedback that rails
    cells = STANDIN.read_text().replace("Gstage vss drive sensed inn 1m", "Gstage drive vss sensed inn 1m")
    values, log = run(tmp_path, "ota_noise.sp", cells)
    assert "eni_shaper_na" not in values, log[-2000:]


# supply

@pytest.mark.parametrize("vdd, iref, expected", [(1.8, 10e-6, 3.01), (1.89, 11e-6, 3.311), (1.71, 9e-6, 2.709)])
def test_supply_matches_hand(tmp_path, vdd, iref, expected):
    values, log = run(tmp_path, "ota_supply.sp", vdd=vdd, iref=iref)
    assert values["idd_ma"] == pytest.approx(expected, rel=1e-5), log[-2000:]


@pytest.mark.parametrize("vdd, iref, limit", [(1.8, 10e-6, IDD_TT_MA), (1.89, 11e-6, IDD_FF_COLD_MA)])
def test_supply_just_past_the_limit(tmp_path, vdd, iref, limit):
    values, _ = run(tmp_path, "ota_supply.sp", vdd=vdd, iref=iref, mirror=400)
    assert values["idd_ma"] == pytest.approx(401 * iref * 1e3, rel=1e-5)
    assert limit < values["idd_ma"] < 1.01 * limit


# offset and common mode

@pytest.mark.parametrize("offset_mv, shift", [(1.5, 0.0), (-2.5, 0.02)])
def test_offset_and_common_mode_match_hand(tmp_path, offset_mv, shift):
    values, log = run(tmp_path, "ota_offset.sp", offset=f"{offset_mv}m", shift=shift)
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=1e-4), log[-2000:]
    assert values["vocm_v"] == pytest.approx(0.9 + shift, abs=1e-6)


@pytest.mark.parametrize("offset_mv", [OFFSET_MV + 0.05, -OFFSET_MV - 0.05])
def test_offset_just_past_the_limit(tmp_path, offset_mv):
    values, _ = run(tmp_path, "ota_offset.sp", offset=f"{offset_mv}m")
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert abs(values["offset_mv"]) > OFFSET_MV


@pytest.mark.parametrize("vdd, shift, expected", [(1.8, 0.075, 0.975), (1.71, -0.03, 0.825)])
def test_common_mode_just_outside_the_window(tmp_path, vdd, shift, expected):
    values, _ = run(tmp_path, "ota_offset.sp", vdd=vdd, shift=shift)
    assert values["vocm_v"] == pytest.approx(expected, abs=1e-6)
    assert not VOCM_V[0] <= values["vocm_v"] <= VOCM_V[1]


def test_offset_past_35_mv_prints_no_offset(tmp_path):
    values, log = run(tmp_path, "ota_offset.sp", offset="40m")
    assert "offset_mv" not in values and "further than 35 mV" in log
    assert values["vocm_v"] == pytest.approx(0.9, abs=1e-6)


# missing and garbled cells

@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("cells", ["* no cell here\n", "garbled"])
def test_no_figure_without_a_working_cell(tmp_path, deck, cells):
    if cells == "garbled":
        cells = STANDIN.read_text().replace("Rstage drive vss {standin_gain * 1k}", "Rstage drive vss nosuchvalue")
        assert "nosuchvalue" in cells
    values, log = run(tmp_path, deck, cells)
    assert not set(FIGURES[deck]) & set(values), log[-2000:]
    assert "rror" in log
