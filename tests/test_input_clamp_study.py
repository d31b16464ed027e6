"""The input clamp study's post-processor and its decks."""

import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUDY = ROOT / "doc" / "studies" / "input_clamp.py"
spec = importlib.util.spec_from_file_location("input_clamp", STUDY)
input_clamp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(input_clamp)

STRESS_LOG = (CASES / "input_clamp_stress.txt").read_text()
BIAS_LOG = (CASES / "input_clamp_bias.txt").read_text()
STRING_LOG = (CASES / "input_clamp_string.txt").read_text()


def stress(thin: float, **fields) -> input_clamp.Stress:
    case = input_clamp.Stress(1, 0, 1.89, 1.89, thin, 10.0, 0.02, (0.2, 0.7, 0.7, 0.7, thin, 0.66, 0.27))
    return replace(case, **fields)


def bias(leak_ua: float, vcm_5ua: float = 1.4) -> input_clamp.Bias:
    return input_clamp.Bias(leak_ua, 24.0, 1.0, 200.0, 0.2, vcm_5ua)


# limits

def test_limit_is_the_locked_row():
    assert input_clamp.thin_oxide_limit() == 1.95


def test_limits_without_the_row_or_file_fail(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n\n[[spec]]\nname = "power"\nmax = 50\n')
    with pytest.raises(ValueError, match="thin_oxide_voltage"):
        input_clamp.thin_oxide_limit(limits)
    with pytest.raises(FileNotFoundError):
        input_clamp.thin_oxide_limit(tmp_path / "missing.toml")


def test_clamped_voltage_just_past_the_limit_is_flagged():
    under, over = stress(1.9499), stress(1.9501)
    assert input_clamp.stress_flags([under, over], 1.95) == [over]
    assert input_clamp.stress_flags([stress(1.95)], 1.95)


def test_leakage_just_past_5_ua_is_flagged():
    points = {"tt": bias(4.999), "ff, 85 C, 1.71 V": bias(5.001), "ss_hot": bias(-5.001)}
    assert input_clamp.leakage_flags(points) == ["ff, 85 C, 1.71 V", "ss_hot"]


# worst cases

def test_worst_stress_in_either_order():
    ss_cold = stress(1.83, celsius=0)
    ff_hot = stress(1.69, celsius=85)
    assert input_clamp.worst_stress([ss_cold, ff_hot]) == ss_cold
    assert input_clamp.worst_stress([ff_hot, ss_cold]) == ss_cold
    with pytest.raises(ValueError):
        input_clamp.worst_stress([])


def test_worst_device_is_named():
    case = input_clamp.Stress(-1, 0, 1.89, 0, 0.19, 10.4, 1580.9, (1.70, 0.76, 0.34, 0.76, 0.34, 0.66, 0.66))
    assert case.device == "pfet_gs"
    assert case.thin == 1.70


def test_worst_leakage_and_least_margin_in_either_order():
    tt, crossing = bias(0.0002, 1.51), bias(0.19, 1.39)
    for points in ({"tt": tt, "crossing": crossing}, {"crossing": crossing, "tt": tt}):
        assert input_clamp.worst_leakage(points) == "crossing"
        assert input_clamp.least_vcm_margin(points) == "crossing"


def test_worst_resistor_corner_in_either_order():
    low, high = bias(0.19, 1.39), bias(0.12, 1.41)
    for found in ({"low": low, "high": high}, {"high": high, "low": low}):
        name, worst = input_clamp.worst_over_resistors(found)
        assert name == "low"
        assert worst.leak_ua == 0.19 and worst.vcm_5ua == 1.39


# parsers

def test_stress_log_is_read():
    cases = input_clamp.parse_stress(STRESS_LOG, 9)
    worst = input_clamp.worst_stress(cases)
    assert (worst.sign, worst.vdd, worst.device) == (1, 1.89, "nfet_gb")
    assert worst.thin == pytest.approx(1.7123)
    assert {case.case for case in cases} == {"vdd on, into in", "vdd on, out of in", "vdd off, out of in",
                                             "vdd off, vdd3 on, into in", "vdd off, vdd3 off, into in"}


def test_missing_stress_line_fails():
    lines = STRESS_LOG.splitlines()
    shorter = "\n".join(line for index, line in enumerate(lines) if index != 4)
    with pytest.raises(RuntimeError, match="8 stress cases printed, 9 expected"):
        input_clamp.parse_stress(shorter, 9)
    with pytest.raises(RuntimeError):
        input_clamp.parse_stress("", 9)


@pytest.mark.parametrize("new", ["nan 10.4181", "1.7123 abc", "10.4181"])
def test_garbled_stress_line_fails(new):
    with pytest.raises(RuntimeError):
        input_clamp.parse_stress(STRESS_LOG.replace("1.7123 10.4181", new, 1), 9)


def test_short_transient_fails():
    line = "tran 1 0 1.89 -1 1.824 24.8 0.03 0.79 0.88 0.88 0.88 1.824 0.66 0.28 {end}"
    assert input_clamp.parse_stress(line.format(end=600), 1, "tran")[0].extreme == 1.824
    with pytest.raises(RuntimeError, match="stopped early"):
        input_clamp.parse_stress(line.format(end=312.4), 1, "tran")


def test_bias_log_is_read():
    found = input_clamp.parse_bias(BIAS_LOG)
    assert found.leak_ua == pytest.approx(0.000214046)
    assert found.supply_ua == pytest.approx(22.0553)
    assert found.c_pf == pytest.approx(1.00941)
    assert found.vcm_5ua == pytest.approx(1.52024)


@pytest.mark.parametrize("change", [("bias limit 1.52024\n", ""), ("bias noise 0.0349571", "bias noise"),
                                    ("bias ac 1.00941", "bias ac 1.00941 3 1.00941"),
                                    ("bias op 0.000214046", "bias op inf"),
                                    ("bias op 0.000214046 22.0553", "bias op 0.000214047"),
                                    ("bias op 0.000214046 22.0553\n", "bias op 0.000214046 22.0553\nbias op 0.1 1\n")])
def test_missing_or_garbled_bias_fails(change):
    with pytest.raises(RuntimeError):
        input_clamp.parse_bias(BIAS_LOG.replace(*change))
    with pytest.raises(RuntimeError):
        input_clamp.parse_bias("")


def test_string_points_and_sweep():
    assert len(input_clamp.parse_strings(STRING_LOG, 3)) == 3
    with pytest.raises(RuntimeError):
        input_clamp.parse_strings(STRING_LOG.replace("0.000335818", "-"), 3)
    with pytest.raises(RuntimeError):
        input_clamp.parse_strings("sweep done\n", 3)
    assert input_clamp.parse_strings(STRING_LOG.replace("0.000335818", "-"), 3, allow_missing=True)[2] is None
    with pytest.raises(RuntimeError):
        input_clamp.parse_sweep("")
    with pytest.raises(RuntimeError):
        input_clamp.parse_sweep(" 1.0 0.5e-7\n 1.05 x\n")


# diode law

def test_hand_figure_matches_the_fixed_string():
    kit = input_clamp.kit_diode()
    for celsius, volts, amps, middle in input_clamp.parse_strings(STRING_LOG, 3):
        current, half = input_clamp.string_current(volts, celsius, kit)
        assert current == pytest.approx(amps, rel=0.01)
        assert half == pytest.approx(middle, abs=1e-3)


def test_kit_diode_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        input_clamp.kit_diode()
    with pytest.raises(FileNotFoundError):
        input_clamp.kit_diode(str(tmp_path))


# decks

def test_deck_text_rejects_what_it_cannot_place(tmp_path):
    deck = input_clamp.HERE / "input_clamp_bias.sp"
    text = input_clamp.deck_text(deck, "ss", "high", {"vcm": 1.06}, variant="input_clamp_strings",
                                 settings={"celsius": 85})
    assert re.search(r"(?m)^\.lib \S+ ss$", text)
    assert "parameters_res_high.spice" in text
    assert "alterparam vcm = 1.06" in text and "set celsius = 85" in text
    assert text.count(" input_clamp_strings\n") == 2
    with pytest.raises(ValueError, match="no parameter"):
        input_clamp.deck_text(deck, "tt", params={"vcm_volts": 1.1})
    with pytest.raises(ValueError, match="no clamp"):
        input_clamp.deck_text(deck, "tt", variant="input_clamp_nokit")
    bare = tmp_path / "bare.sp"
    bare.write_text("* bare\nv1 a 0 1\n.control\nset num_threads=1\n.endc\n.end\n")
    with pytest.raises(ValueError, match="sky130.lib.spice tt"):
        input_clamp.deck_text(bare, "tt")


def test_expected_case_counts():
    assert input_clamp.expected_stress(input_clamp.HERE / "input_clamp_stress.sp") == 27
    assert input_clamp.expected_stress(input_clamp.HERE / "input_clamp_tran.sp") == 16


def test_fixed_string_deck_runs_and_matches_the_diode_law():
    log, files = input_clamp.run_text(input_clamp.deck_text(input_clamp.HERE / "input_clamp_string.sp", "tt"),
                                      timeout=120, keep="string_sweep.txt")
    kit = input_clamp.kit_diode()
    for celsius, volts, amps, _ in input_clamp.parse_strings(log, 3):
        assert amps == pytest.approx(input_clamp.string_current(volts, celsius, kit)[0], rel=0.01)
    sweep = input_clamp.parse_sweep(files["string_sweep.txt"])
    assert len(sweep) == 7


def test_deck_that_prints_nothing_fails():
    text = input_clamp.deck_text(input_clamp.HERE / "input_clamp_string.sp", "tt")
    text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("echo"))
    log, _ = input_clamp.run_text(text, timeout=120)
    with pytest.raises(RuntimeError, match="0 string points"):
        input_clamp.parse_strings(log, 3)


def test_reference_line_is_required():
    line = "bias reference 1.6449 0.6786 1.2003\n"
    assert input_clamp.parse_reference(BIAS_LOG + line) == pytest.approx((1.6449, 0.6786, 1.2003))
    with pytest.raises(RuntimeError):
        input_clamp.parse_reference(BIAS_LOG)
    with pytest.raises(RuntimeError):
        input_clamp.parse_reference(BIAS_LOG + line.replace("0.6786", "-"))
