"""The shaper gain-bandwidth study deck and its driver."""

import importlib.util
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "doc" / "studies" / "shaper_gbw.py"
spec = importlib.util.spec_from_file_location("shaper_gbw", STUDY)
shaper_gbw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shaper_gbw)

# near-step input, no detector pole, no pad pole, fast OTAs
STEP = {"cd": 1e-15, "rpad": 1e-3, "trise": 0.1e-9, "tfall": 1.0}


def test_ideal_step_peaks_at_the_hand_value():
    # The step response of s tau / (1 + s tau)^3 is (t/tau)^2 exp(-t/tau) / 2.
    # It peaks at 2 tau and passes 5 % of its peak at 0.1800 tau.
    tau_ns = 15.3 * shaper_gbw.trim(7)
    case, = shaper_gbw.run([1.0], [50e9], [7], STEP)
    assert case.peaking_ns == pytest.approx(1.8200 * tau_ns, abs=0.1)
    assert case.tpeak_ns - case.t5_ns == pytest.approx(case.peaking_ns, abs=1e-3)


def test_corner_and_trim_cancel():
    slow, fast = shaper_gbw.run([1.31, 0.75], [300e6], [7], {"trim": 1.0})
    nominal, = shaper_gbw.run([1.0], [300e6], [7], {"trim": 1.0})
    assert slow.peaking_ns > nominal.peaking_ns > fast.peaking_ns
    restored, = shaper_gbw.run([1.31], [300e6], [7], {"trim": 1 / 1.31})
    assert restored.peaking_ns == pytest.approx(nominal.peaking_ns, abs=0.05)


def test_no_input_is_an_error():
    with pytest.raises(RuntimeError, match="no figures|no pulse"):
        shaper_gbw.run([1.0], [300e6], [7], {"ipk": 0})


def test_deck_without_source_is_an_error(tmp_path):
    deck = tmp_path / "shaper_gbw.sp"
    text = shaper_gbw.DECK.read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("iin ")) + "\n")
    with pytest.raises(RuntimeError):
        shaper_gbw.run([1.0], [300e6], [7], deck=deck)


def test_missing_deck_and_unknown_parameter_are_errors(tmp_path):
    with pytest.raises(FileNotFoundError):
        shaper_gbw.run([1.0], [300e6], [7], deck=tmp_path / "none.sp")
    with pytest.raises(ValueError, match="no parameter"):
        shaper_gbw.run([1.0], [300e6], [7], {"gbw_mhz": 300})
