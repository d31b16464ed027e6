"""benches/feedback.sp on ideal stand-ins of pa_feedback, whose k and Rf1 are known by hand."""

from pathlib import Path

import pytest

from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "feedback.sp"


def stand_in(fixed_pf: float, segments_pf=(2, 4, 8, 16), cf2_pf: float = 6, rf1: float = 500,
             rf1_tc: float = 0, switch_vto=(0.5, 0.5, 0.5, 0.5)) -> str:
    """Ideal resistors, capacitors and switches, so Rin = rf1 / (2 + (fixed + on) / cf2) at 27 C."""
    lines = [".subckt pa_feedback fb_p fb_n in vn vcm rtrim0 rtrim1 rtrim2 rtrim3 vss",
             f"Rf1 fb_n in {rf1} tc1={rf1_tc}", f"Cf2 vn fb_p {cf2_pf}p", f"Cg vn vss {fixed_pf}p",
             "Rbias vcm vn 1e9"]
    for bit, size in enumerate(segments_pf):
        lines += [f"Cs{bit} vn s{bit} {size}p", f"M{bit} s{bit} rtrim{bit} vss vss switch{bit} w=100u l=1u",
                  f"Rpd{bit} s{bit} vss 1e12"]
    # level 1 nfets of a few milliohm, so that no kit model is needed
    lines += [f".model switch{bit} nmos level=1 vto={vto} kp=1" for bit, vto in enumerate(switch_vto)]
    return "\n".join([*lines, ".ends"])


def run(folder: Path, cells: str, temp="27", vdd: float = 1.8):
    head = [cells] if temp is None else [f".temp {temp}", cells]
    values, log, _ = run_bench(folder, DECK, head, [f".param vdd={vdd}", ".param cin=0"], timeout=120)
    return values, log


def rin(fixed_pf, code, segments_pf=(2, 4, 8, 16), cf2_pf=6, rf1=500):
    on = sum(size for bit, size in enumerate(segments_pf) if code >> bit & 1)
    return rf1 / (2 + (fixed_pf + on) / cf2_pf)


def nearest(fixed_pf, rf1=500):
    return min(range(16), key=lambda code: abs(rin(fixed_pf, code, rf1=rf1) - 50))


# Rin = 3000 / (12 + fixed + 2 code): 50 ohm falls at code 7.25 for 33.5 pF,
# at 6.75 for 34.5 pF, near 1 for 46 pF and near 14 for 20 pF
@pytest.mark.parametrize("fixed, code, side", [(33.5, 7, "above"), (34.5, 7, "below")])
def test_nearest_code_on_either_side(tmp_path, fixed, code, side):
    values, log = run(tmp_path, stand_in(fixed))
    assert values["rtrim_code"] == code, log[-2000:]
    assert values["rin_trimmed_ohm"] == pytest.approx(rin(fixed, code), rel=1e-4)
    assert (values["rin_trimmed_ohm"] > 50) == (side == "above")
    assert values["rf1_ohm"] == pytest.approx(500, rel=1e-4)
    for step in range(16):
        assert values[f"rin_code{step}"] == pytest.approx(rin(fixed, step), rel=1e-4)
        assert values[f"k_code{step}"] == pytest.approx((fixed + 2 * step) / 6, rel=1e-4)


@pytest.mark.parametrize("fixed, code, margin", [(46, 1, 1), (20, 14, 1), (50, 0, 0), (10, 15, 0)])
def test_margin_counts_from_the_nearer_end(tmp_path, fixed, code, margin):
    values, _ = run(tmp_path, stand_in(fixed))
    assert values["rtrim_code"] == code
    assert values["rtrim_margin_codes"] == margin


def test_straight_trim_has_no_nonlinearity(tmp_path):
    values, _ = run(tmp_path, stand_in(34))
    assert values["rtrim_inl_lsb"] == pytest.approx(0, abs=1e-4)


# worst deviation at codes 7 and 8 for a large top segment, at code 1 for a
# large bottom one: (17 - 31 * 8 / 15) / (31 / 15) and (2.5 - 30.5 / 15) / (30.5 / 15)
@pytest.mark.parametrize("segments, worst", [((2, 4, 8, 17), 0.46667 / 2.06667),
                                             ((2.5, 4, 8, 16), 0.46667 / 2.03333)])
def test_uneven_segment_found_wherever_it_is(tmp_path, segments, worst):
    values, _ = run(tmp_path, stand_in(34, segments))
    assert values["rtrim_inl_lsb"] == pytest.approx(worst, rel=1e-3)


def test_a_broken_cell_prints_no_figure(tmp_path):
    cells = stand_in(34).replace("Rf1 fb_n in 500", "Rf1 fb_n in nosuchmodel")
    values, log = run(tmp_path, cells)
    assert "rin_trimmed_ohm" not in values and "rtrim_code" not in values, log[-2000:]


def test_a_missing_cell_prints_no_figure(tmp_path):
    values, _ = run(tmp_path, "")
    assert "rin_trimmed_ohm" not in values and "rtrim_margin_codes" not in values


# Rin = 3000 / (12 + fixed + 2 code) lies exactly between codes 7 and 8 for
# 1 / (12 + fixed + 14) + 1 / (12 + fixed + 16) = 1 / 30, at fixed = 33.017
@pytest.mark.parametrize("fixed, code", [(32.997, 8), (33.037, 7)])
def test_pick_just_either_side_of_the_midpoint(tmp_path, fixed, code):
    assert nearest(fixed) == code
    values, log = run(tmp_path, stand_in(fixed))
    assert values["rtrim_code"] == code, log[-2000:]


# 50 ohm at codes 1.9, 1.1, 13.1 and 13.9
@pytest.mark.parametrize("fixed, code, margin", [(44.2, 2, 2), (45.8, 1, 1), (21.8, 13, 2), (20.2, 14, 1)])
def test_margin_just_either_side_of_two_codes(tmp_path, fixed, code, margin):
    values, _ = run(tmp_path, stand_in(fixed))
    assert values["rtrim_code"] == code
    assert values["rtrim_margin_codes"] == margin


# Rf1 of 500 ohm at 27 C with tc1 = 5e-3/K is 645 ohm at 85 C and 432.5 ohm at
# 0 C. Searched at the corner, 645 ohm would need code 15 and 432.5 ohm code 3.
@pytest.mark.parametrize("temp, corner_rf1, corner_code", [(85, 645.0, 15), (0, 432.5, 3)])
def test_search_at_27c_then_held_at_the_corner(tmp_path, temp, corner_rf1, corner_code):
    assert nearest(33.5, rf1=corner_rf1) == corner_code
    values, log = run(tmp_path, stand_in(33.5, rf1_tc=5e-3), temp=temp)
    assert values["search_temp_c"] == 27 and values["corner_temp_c"] == temp, log[-2000:]
    assert values["rtrim_code"] == 7
    assert values["rf1_search_ohm"] == pytest.approx(500, rel=1e-4)
    assert values["rin_search_ohm"] == pytest.approx(rin(33.5, 7), rel=1e-4)
    assert values["rf1_ohm"] == pytest.approx(corner_rf1, rel=1e-4)
    assert values["rin_trimmed_ohm"] == pytest.approx(rin(33.5, 7, rf1=corner_rf1), rel=1e-4)
    for code in range(16):
        assert values[f"rin_code{code}"] == pytest.approx(rin(33.5, code, rf1=corner_rf1), rel=1e-4)
        assert values[f"search_rin_code{code}"] == pytest.approx(rin(33.5, code), rel=1e-4)


def test_the_same_resistor_without_drift_is_searched_where_it_stands(tmp_path):
    values, _ = run(tmp_path, stand_in(33.5, rf1=645.0), temp=85)
    assert values["rtrim_code"] == 15
    assert values["rin_trimmed_ohm"] == pytest.approx(rin(33.5, 15, rf1=645.0), rel=1e-4)


# The top switch turns on at 1.5 V. Searched at 1.8 V it is on, so code 10 is
# found, while at a corner of 1.2 V it stays open and code 10 acts as code 2.
@pytest.mark.parametrize("vdd, acts_as", [(1.2, 2), (1.8, 10)])
def test_search_at_nominal_supply_then_held_at_the_corner_supply(tmp_path, vdd, acts_as):
    values, log = run(tmp_path, stand_in(27.5, switch_vto=(0.5, 0.5, 0.5, 1.5)), vdd=vdd)
    assert values["rtrim_code"] == 10, log[-2000:]
    assert values["rin_search_ohm"] == pytest.approx(rin(27.5, 10), rel=1e-4)
    assert values["rin_trimmed_ohm"] == pytest.approx(rin(27.5, acts_as), rel=1e-4)


def test_a_run_without_a_temperature_prints_no_figure(tmp_path):
    values, log = run(tmp_path, stand_in(34), temp=None)
    assert not values, log[-2000:]
    assert "no corner temperature" in log


@pytest.mark.xfail(strict=True, reason="ngspice takes a garbled .temp line as 27 C with only a warning, "
                                       "which the bench cannot tell from a corner at 27 C")
def test_a_garbled_temperature_prints_no_figure(tmp_path):
    values, _ = run(tmp_path, stand_in(34), temp="hot")
    assert "rin_trimmed_ohm" not in values
