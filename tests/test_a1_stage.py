"""Post-processing of the A1 stage study."""

import cmath
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("a1_stage", ROOT / "doc" / "studies" / "a1_stage.py")
a1_stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(a1_stage)

LABELS = ["pair.a0"]


def one_pole(gain, pole_hz, frequencies, second_hz=None):
    gains = []
    for frequency in frequencies:
        value = gain / (1 + 1j * frequency / pole_hz)
        if second_hz:
            value /= 1 + 1j * frequency / second_hz
        gains.append(value)
    return gains


def sweep(start=1e3, stop=1e10, per_decade=40):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def loop_folder(folder, drop=None):
    names = {"vdd3_ma": 2.9, "vdd_ma": 0.12, "out_cm": 1.1, "out_diff": 0.0, "tail_v": 0.3, "vclamp_v": 0.7,
             "cms_v": 1.1}
    for quantity, value in (("id", 1.4e-3), ("vds", 0.8), ("vdsat", 0.07), ("vgs", 0.9), ("vth", 0.8),
                            ("gm", 0.024)):
        names[f"pair.a0.{quantity}"] = value
    lines = [f"{name} = {value}" for name, value in names.items() if name != drop]
    (folder / "run.log").write_text("Circuit: a stand-in log\n" + "\n".join(lines) + "\n")
    frequencies = sweep()
    overall = one_pole(1e4, 1e4, frequencies, second_hz=1e9)
    stage = one_pole(25.0, 4e6, frequencies)
    write_table(folder / "open.txt", [[f, h.real, h.imag, f, g.real, g.imag]
                                      for f, h, g in zip(frequencies, overall, stage)])
    common = one_pole(50.0, 4e5, frequencies, second_hz=1e8)
    write_table(folder / "cm.txt", [[f, t.real, t.imag] for f, t in zip(frequencies, common)])
    return folder


# values printed by ngspice

def test_values_are_read():
    text = "noise\nvdd3_ma = 2.956\n pair.a0.vds = -8.1E-01\n"
    assert a1_stage.read_values(text, ["vdd3_ma", "pair.a0.vds"]) == {"vdd3_ma": 2.956, "pair.a0.vds": -0.81}


def test_a_missing_value_fails():
    with pytest.raises(ValueError, match="no value printed for tail_v"):
        a1_stage.read_values("vdd3_ma = 2.9\n", ["vdd3_ma", "tail_v"])


@pytest.mark.parametrize("word", ["$&p_", "nan", "inf", "1.2.3"])
def test_a_garbled_value_fails(word):
    with pytest.raises(ValueError):
        a1_stage.read_values(f"tail_v = {word}\n", ["tail_v"])


def test_a_value_printed_twice_fails():
    with pytest.raises(ValueError, match="printed 2 times"):
        a1_stage.read_values("tail_v = 0.3\ntail_v = 0.2\n", ["tail_v"])


def test_a_truncated_ngspice_log_fails():
    text = (CASES / "a1_stage_loop_truncated.txt").read_text()
    assert a1_stage.read_values(text, ["vdd3_ma"])["vdd3_ma"] == pytest.approx(2.95612)
    with pytest.raises(ValueError, match="feed.o10.vds = .* is not a number"):
        a1_stage.read_values(text, ["feed.o10.vds"])
    with pytest.raises(ValueError, match="no value printed for pair.a0.vdsat"):
        a1_stage.read_values(text, ["pair.a0.vdsat"])


# wrdata tables

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="was not written"):
        a1_stage.read_table(tmp_path / "open.txt", 6)


def test_a_garbled_table_fails():
    with pytest.raises(ValueError, match="non-finite"):
        a1_stage.read_table(CASES / "a1_stage_open_garbled.txt", 6)


def test_a_short_table_fails(tmp_path):
    path = tmp_path / "cm.txt"
    path.write_text("1e3 2.0 0.1\n1e4 1.0\n")
    with pytest.raises(ValueError, match="too few"):
        a1_stage.read_table(path, 3)
    path.write_text("1e3 2.0 0.1\n")
    with pytest.raises(ValueError, match="holds 1 rows"):
        a1_stage.read_table(path, 3)
    path.write_text("1e3 2.0 abc\n1e4 1.0 0.2\n")
    with pytest.raises(ValueError, match="not numeric"):
        a1_stage.read_table(path, 3)


# unity crossing and margin

def test_one_pole_crosses_at_its_gain_bandwidth_with_90_degrees():
    frequencies = sweep()
    crossing, margin = a1_stage.unity_crossing(frequencies, one_pole(1e3, 1e5, frequencies))
    assert crossing == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_two_poles_give_the_hand_margin():
    # 1e4/(1 + s/p1)(1 + s/p2) with p2 at the gain-bandwidth crosses at 0.786 GBW with 51.8 degrees
    frequencies = sweep()
    crossing, margin = a1_stage.unity_crossing(frequencies, one_pole(1e4, 1e4, frequencies, second_hz=1e8))
    assert crossing == pytest.approx(0.786e8, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_margin_past_180_degrees_of_lag_is_negative():
    frequencies = sweep()
    gains = [value * cmath.exp(-2j * math.pi * frequency * 5e-9)
             for value, frequency in zip(one_pole(1e3, 1e5, frequencies), frequencies)]
    _, margin = a1_stage.unity_crossing(frequencies, gains)
    # 90 degrees of the pole and 180 of the delay at 100 MHz
    assert margin == pytest.approx(-90.0, abs=1.0)


def test_no_crossing_fails():
    frequencies = sweep(stop=1e6)
    with pytest.raises(ValueError, match="stays above 1"):
        a1_stage.unity_crossing(frequencies, one_pole(1e3, 1e5, frequencies))
    with pytest.raises(ValueError, match="first point"):
        a1_stage.unity_crossing(frequencies, one_pole(0.5, 1e5, frequencies))


def test_a_positive_loop_fails():
    frequencies = sweep()
    with pytest.raises(ValueError, match="not a negative loop"):
        a1_stage.unity_crossing(frequencies, one_pole(-1e3, 1e5, frequencies))


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError):
        a1_stage.unity_crossing([1e3, 1e4], [10.0 + 0j])


# worst, headroom and judging

def test_worst_picks_the_least_in_either_order():
    assert a1_stage.worst({"sinks.o10": 0.17, "pair.a0": 0.74}) == ("sinks.o10", 0.17)
    assert a1_stage.worst({"pair.a0": 0.74, "sinks.o10": 0.17}) == ("sinks.o10", 0.17)


def test_worst_picks_the_greatest_in_either_order():
    assert a1_stage.worst({"a": 1.80, "b": 1.87}, least=False) == ("b", 1.87)
    assert a1_stage.worst({"b": 1.87, "a": 1.80}, least=False) == ("b", 1.87)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        a1_stage.worst({})


def test_headroom_uses_magnitudes():
    op = {"loads.o10.vds": -2.19, "loads.o10.vdsat": -0.33, "pair.a0.vds": 0.80, "pair.a0.vdsat": 0.07}
    room = a1_stage.headroom(op, ["loads.o10", "pair.a0"])
    assert room == pytest.approx({"loads.o10": 1.86, "pair.a0": 0.73})


def test_headroom_without_a_value_fails():
    with pytest.raises(KeyError):
        a1_stage.headroom({"pair.a0.vds": 0.8}, ["pair.a0"])


@pytest.mark.parametrize("value, verdict", [(0.1, "met"), (0.0999, "MISSED"), (0.5, "met")])
def test_judge_a_lower_limit(value, verdict):
    assert a1_stage.judge("room", value, low=0.1) == verdict


@pytest.mark.parametrize("value, verdict", [(1.95, "met"), (1.9501, "MISSED")])
def test_judge_an_upper_limit(value, verdict):
    assert a1_stage.judge("thin", value, high=1.95) == verdict


def test_judge_a_missing_figure_fails():
    with pytest.raises(ValueError):
        a1_stage.judge("thin", math.nan, high=1.95)


# swing and input common mode

def test_linear_swing_of_a_tanh():
    # tanh'(x) = 0.9 at x = 0.3275, so the range ends at tanh(0.3275) = 0.3163 (to the 1 mV steps)
    inputs = [step / 1000 for step in range(-1000, 1001)]
    outputs = [math.tanh(value) for value in inputs]
    low, high = a1_stage.linear_swing(inputs, outputs)
    assert high == pytest.approx(0.3163, abs=0.002)
    assert low == pytest.approx(-0.3163, abs=0.002)


def test_linear_swing_stops_just_past_the_fraction():
    inputs = [-2, -1, 0, 1, 2, 3]
    # slopes 1, 1, 1, 0.5, 0.499
    outputs = [-2.0, -1.0, 0.0, 1.0, 1.5, 1.999]
    assert a1_stage.linear_swing(inputs, outputs, fraction=0.5) == (-2.0, 1.5)
    outputs[-1] = 2.0
    assert a1_stage.linear_swing(inputs, outputs, fraction=0.5) == (-2.0, 2.0)


def test_linear_swing_without_gain_fails():
    with pytest.raises(ValueError):
        a1_stage.linear_swing([-2, -1, 0, 1, 2], [0.0] * 5)
    with pytest.raises(ValueError):
        a1_stage.linear_swing([0, 1], [0, 1])


def test_lowest_level_interpolates():
    levels = [0.9, 1.0, 1.1, 1.2]
    tails = [0.05, 0.15, 0.25, 0.35]
    assert a1_stage.lowest_level(levels, tails, 0.2) == pytest.approx(1.05)
    assert a1_stage.lowest_level(levels, tails, 0.35) == pytest.approx(1.2)
    assert a1_stage.lowest_level(levels, tails, 0.0) == pytest.approx(0.9)


def test_lowest_level_out_of_reach_fails():
    with pytest.raises(ValueError, match="reaches only"):
        a1_stage.lowest_level([0.9, 1.0, 1.1, 1.2], [0.05, 0.15, 0.25, 0.35], 0.3501)


# figures from a run folder

def test_loop_figures_from_a_folder(tmp_path):
    figures = a1_stage.loop_figures(loop_folder(tmp_path), LABELS)
    assert figures["a1_gain"] == pytest.approx(25.0, rel=1e-3)
    assert figures["a1_ugf_mhz"] == pytest.approx(100.0, rel=0.01)
    # the second pole is ten times the gain-bandwidth
    assert figures["unity_pm"] == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.5)
    assert figures["ref_mhz"] == pytest.approx(1e4 / 9 * 1e4 / 1e6, rel=0.02)
    assert figures["cm_mhz"] > 0


def test_loop_figures_with_a_value_missing_fail(tmp_path):
    with pytest.raises(ValueError, match="pair.a0.vdsat"):
        a1_stage.loop_figures(loop_folder(tmp_path, drop="pair.a0.vdsat"), LABELS)


def test_loop_figures_with_a_garbled_table_fail(tmp_path):
    loop_folder(tmp_path)
    shutil.copy(CASES / "a1_stage_open_garbled.txt", tmp_path / "open.txt")
    with pytest.raises(ValueError, match="non-finite"):
        a1_stage.loop_figures(tmp_path, LABELS)


def test_loop_figures_without_the_common_mode_run_fail(tmp_path):
    loop_folder(tmp_path)
    (tmp_path / "cm.txt").unlink()
    with pytest.raises(ValueError, match="was not written"):
        a1_stage.loop_figures(tmp_path, LABELS)


def clamp_rows(peak_out, peak_in, peak_thin):
    rows = []
    for step, scale in enumerate((0.5, 1.0, 0.7)):
        values = [peak_out * scale, 0.2, peak_in * scale, 1.1] + [0.0] * 4 + [peak_thin * scale] + [0.0] * 3
        rows.append([value for pair in ((float(step), value) for value in values) for value in pair])
    return rows


def test_clamp_figures_take_the_largest_of_each(tmp_path):
    write_table(tmp_path / "clamp_on.txt", clamp_rows(1.8, 1.79, 1.85))
    write_table(tmp_path / "clamp_off.txt", clamp_rows(0.4, 0.39, 0.3))
    figures = a1_stage.clamp_figures(tmp_path)
    assert figures["on_out"] == pytest.approx(1.8)
    assert figures["on_in"] == pytest.approx(1.79)
    assert figures["on_thin"] == pytest.approx(1.85)
    assert figures["off_thin"] == pytest.approx(1.1)


def test_clamp_figures_without_the_vdd_off_sweep_fail(tmp_path):
    write_table(tmp_path / "clamp_on.txt", clamp_rows(1.8, 1.79, 1.85))
    with pytest.raises(ValueError, match="clamp_off.txt was not written"):
        a1_stage.clamp_figures(tmp_path)


# cell and decks

@pytest.fixture(scope="module")
def cell_spice():
    return a1_stage.build().spice()


def test_the_cell_holds_no_ideal_element(cell_spice):
    text = cell_spice
    for line in text.splitlines():
        if line and not line.startswith((".", "*")):
            assert line[0] == "X", line
    assert "sky130_fd_pr__" in text


def test_every_working_device_is_probed(cell_spice):
    labels = [label for label, _, _ in a1_stage.devices(cell_spice)]
    assert "pair.a0" in labels and "clamp_n.m0" in labels
    assert not any("dummy" in label for label in labels)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_decks_carry_the_corner(corner, cell_spice):
    text = a1_stage.deck("loop", a1_stage.CORNERS[corner], cell_spice)
    setting = a1_stage.CORNERS[corner]
    assert text.startswith("* A1 stage study")
    assert f".temp {setting.temp:g}" in text
    assert f"parameters_fet_{setting.fet}.spice" in text
    assert f".param vdd3={setting.vdd3:g}" in text
    assert "set num_threads=1" in text
    assert ".param nf" not in text
