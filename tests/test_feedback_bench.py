"""benches/feedback.sp on ideal stand-ins of pa_feedback, whose k and Rf1 are known by hand."""

from pathlib import Path

import pytest

from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "feedback.sp"


def stand_in(fixed_pf: float, segments_pf=(2, 4, 8, 16), cf2_pf: float = 6, rf1: float = 500) -> str:
    """Ideal resistors, capacitors and switches, so Rin = rf1 / (2 + (fixed + on) / cf2)."""
    lines = [".subckt pa_feedback fb_p fb_n in vn vcm rtrim0 rtrim1 rtrim2 rtrim3 vss",
             f"Rf1 fb_n in {rf1}", f"Cf2 vn fb_p {cf2_pf}p", f"Cg vn vss {fixed_pf}p", "Rbias vcm vn 1e9"]
    for bit, size in enumerate(segments_pf):
        lines += [f"Cs{bit} vn s{bit} {size}p", f"M{bit} s{bit} rtrim{bit} vss vss switch w=100u l=1u",
                  f"Rpd{bit} s{bit} vss 1e12"]
    # a level 1 nfet of a few milliohm, so that no kit model is needed
    lines += [".model switch nmos level=1 vto=0.5 kp=1", ".ends"]
    return "\n".join(lines)


def run(folder: Path, cells: str):
    values, log, _ = run_bench(folder, DECK, [cells], [".param vdd=1.8", ".param cin=0"], timeout=120)
    return values, log


def rin(fixed_pf, code, segments_pf=(2, 4, 8, 16), cf2_pf=6, rf1=500):
    on = sum(size for bit, size in enumerate(segments_pf) if code >> bit & 1)
    return rf1 / (2 + (fixed_pf + on) / cf2_pf)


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
