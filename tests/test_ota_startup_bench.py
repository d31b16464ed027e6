"""benches/ota_startup.sp on the behavioural stand-in, whose output common mode is vdd/2 plus a set shift."""

import pytest

from test_ota_dc_benches import run


@pytest.mark.parametrize("shift", [0.0, 0.03, -0.02])
def test_settled_common_mode_error_is_the_shift(tmp_path, shift):
    values, log = run(tmp_path, "ota_startup.sp", shift=shift)
    assert values["startup_cm_error_mv"] == pytest.approx(1000 * shift, abs=0.5), log[-2000:]
    assert values["startup_ripple_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_target_follows_the_supply(tmp_path, vdd):
    values, _ = run(tmp_path, "ota_startup.sp", vdd=vdd)
    assert values["startup_cm_error_mv"] == pytest.approx(0, abs=0.5)


def test_missing_cell_prints_nothing(tmp_path):
    values, _ = run(tmp_path, "ota_startup.sp", cells="* no cells\n")
    assert "startup_cm_error_mv" not in values and "startup_ripple_mv" not in values


# recovery from the outputs held at vdd

@pytest.mark.parametrize("shift", [0.0, 0.04, -0.051])
def test_recovered_common_mode_error_is_the_shift(tmp_path, shift):
    values, log = run(tmp_path, "ota_recovery.sp", shift=shift)
    assert values["recovery_cm_error_mv"] == pytest.approx(1000 * shift, abs=0.5), log[-2000:]


def test_recovery_target_follows_the_supply(tmp_path):
    values, _ = run(tmp_path, "ota_recovery.sp", vdd=1.71)
    assert values["recovery_cm_error_mv"] == pytest.approx(0, abs=0.5)


def test_recovery_of_a_missing_cell_prints_nothing(tmp_path):
    values, _ = run(tmp_path, "ota_recovery.sp", cells="* no cells\n")
    assert "recovery_cm_error_mv" not in values
