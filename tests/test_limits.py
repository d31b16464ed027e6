"""Every range check of the primitives, at its limit and one grid step beyond, states the limit it applies."""

import pytest

from remlay import CapacitorArray, CurrentMirror, DifferentialPair, GuardRing, Mos, ResistorArray


def mos(**changes):
    return Mos("m", **{**dict(device="nfet_01v8", finger_width_um=4.0, length_um=0.5, fingers=4), **changes})


def pair(**changes):
    return DifferentialPair("dp", **{**dict(device="nfet_01v8", finger_width_um=4.0, length_um=0.5, fingers=8),
                                     **changes})


def mirror(outputs=1, **changes):
    nets = tuple(f"o{index}" for index in range(outputs))
    return CurrentMirror("cm", **{**dict(device="nfet_01v8", finger_width_um=4.0, length_um=1.0,
                                         ratios=(1,) * (outputs + 1), outputs=nets), **changes})


def ring(**changes):
    return GuardRing("r", **{**dict(kind="p", inner_width_um=3.0, inner_height_um=3.0), **changes})


def resistors(**changes):
    return ResistorArray("ra", **{**dict(width_um=1.41, length_um=4.0, units=(2, 2)), **changes})


def capacitors(**changes):
    return CapacitorArray("ca", **{**dict(unit_width_um=5.0, unit_length_um=5.0, units=(1, 1)), **changes})


# (make, field, value at the limit, value one step beyond, limit text the message must give)
LIMITS = {
    "Mos.finger_width_um low": (mos, "finger_width_um", 1.1, 1.095, "1.1 to 24.0"),
    "Mos.finger_width_um high": (mos, "finger_width_um", 24.0, 24.005, "1.1 to 24.0"),
    "Mos.length_um low": (mos, "length_um", 0.15, 0.145, "0.15 to 20.0"),
    "Mos.length_um high": (mos, "length_um", 20.0, 20.005, "0.15 to 20.0"),
    "Mos.length_um pfet_01v8_lvt": (lambda **c: mos(device="pfet_01v8_lvt", **c), "length_um", 0.35, 0.345,
                                    "0.35 to 20.0"),
    "Mos.length_um nfet_g5v0d10v5": (lambda **c: mos(device="nfet_g5v0d10v5", **c), "length_um", 0.5, 0.495,
                                     "0.5 to 20.0"),
    "Mos.fingers low": (mos, "fingers", 1, 0, "1 to 2000"),
    "Mos.fingers high": (mos, "fingers", 2000, 2001, "1 to 2000"),
    "Mos.rows low": (lambda **c: mos(fingers=64, **c), "rows", 1, 0, "1 to 64"),
    "Mos.rows high": (lambda **c: mos(fingers=64, **c), "rows", 64, 65, "1 to 64"),
    "Mos.dummies low": (mos, "dummies", 0, -1, "0 to 4"),
    "Mos.dummies high": (mos, "dummies", 4, 5, "0 to 4"),
    "DifferentialPair.finger_width_um low": (pair, "finger_width_um", 1.8, 1.795, "1.8 to 24.0"),
    "DifferentialPair.finger_width_um high": (pair, "finger_width_um", 24.0, 24.005, "1.8 to 24.0"),
    "DifferentialPair.length_um low": (pair, "length_um", 0.15, 0.145, "0.15 to 20.0"),
    "DifferentialPair.fingers low": (lambda **c: pair(rows=1, pattern="interdigitated", **c), "fingers", 2, 1,
                                     "2 to 2000"),
    "DifferentialPair.fingers high": (pair, "fingers", 2000, 2001, "2 to 2000"),
    "DifferentialPair.rows low": (lambda **c: pair(pattern="interdigitated", **c), "rows", 1, 0, "1 to 64"),
    "DifferentialPair.rows high": (lambda **c: pair(fingers=128, **c), "rows", 64, 65, "1 to 64"),
    "DifferentialPair.dummies high": (pair, "dummies", 4, 5, "0 to 4"),
    "DifferentialPair.dummy_row_width_um low": (pair, "dummy_row_width_um", 1.0, 0.995, "1.0 to 24.0"),
    "DifferentialPair.dummy_row_width_um high": (pair, "dummy_row_width_um", 24.0, 24.005, "1.0 to 24.0"),
    "CurrentMirror.finger_width_um low": (mirror, "finger_width_um", 1.8, 1.795, "1.8 to 24.0"),
    "CurrentMirror.finger_width_um low, 3 outputs": (lambda **c: mirror(outputs=3, **c), "finger_width_um", 3.2,
                                                     3.195, "3.2 to 24.0"),
    "CurrentMirror.finger_width_um high": (mirror, "finger_width_um", 24.0, 24.005, "1.8 to 24.0"),
    "CurrentMirror.length_um low": (mirror, "length_um", 0.15, 0.145, "0.15 to 20.0"),
    "CurrentMirror.dummies high": (mirror, "dummies", 4, 5, "0 to 4"),
    "GuardRing.inner_width_um low": (ring, "inner_width_um", 1.0, 0.995, "1.0 to 2000.0"),
    "GuardRing.inner_height_um high": (ring, "inner_height_um", 2000.0, 2000.005, "1.0 to 2000.0"),
    "GuardRing.ring_width_um low": (ring, "ring_width_um", 0.5, 0.495, "0.5 to 10.0"),
    "GuardRing.ring_width_um high": (ring, "ring_width_um", 10.0, 10.005, "0.5 to 10.0"),
    "ResistorArray.length_um low": (resistors, "length_um", 0.51, 0.505, "0.51 to 200.0"),
    "ResistorArray.length_um high": (resistors, "length_um", 200.0, 200.005, "0.51 to 200.0"),
    "ResistorArray.dummies low": (resistors, "dummies", 1, 0, "1 to 4"),
    "ResistorArray.dummies high": (resistors, "dummies", 4, 5, "1 to 4"),
    "ResistorArray.columns high": (resistors, "columns", 4, 5, "0 to 4"),
    "ResistorArray.columns, 64 rows": (lambda **c: resistors(units=(64, 64), **c), "columns", 2, 1,
                                       "0, or 2 to 128"),
    "CapacitorArray.unit_width_um low": (capacitors, "unit_width_um", 2.0, 1.995, "2.0 to 50.0"),
    "CapacitorArray.unit_width_um high": (capacitors, "unit_width_um", 50.0, 50.005, "2.0 to 50.0"),
    "CapacitorArray.unit_length_um low": (capacitors, "unit_length_um", 2.0, 1.995, "2.0 to 50.0"),
    "CapacitorArray.unit_length_um high": (capacitors, "unit_length_um", 50.0, 50.005, "2.0 to 50.0"),
    "CapacitorArray.columns high": (lambda **c: capacitors(units=(2, 2), **c), "columns", 4, 5, "0 to 4"),
    "CapacitorArray.columns, 64 at most": (lambda **c: capacitors(units=(64, 64), **c), "columns", 64, 65,
                                           "0 to 64"),
    "CapacitorArray.spare_straps low": (capacitors, "spare_straps", 0, -1, "0 to 16"),
    "CapacitorArray.spare_straps high": (capacitors, "spare_straps", 16, 17, "0 to 16"),
}


@pytest.mark.parametrize("case", LIMITS)
def test_limit_and_one_step_beyond(case):
    make, field, limit, beyond, allowed = LIMITS[case]
    assert getattr(make(**{field: limit}), field) == limit
    owner = case.split(".")[0]
    with pytest.raises(ValueError) as error:
        make(**{field: beyond})
    message = str(error.value)
    assert message.startswith(f"{owner}.{field} = {beyond!r}:"), message
    assert allowed in message, message


# counts of units, per element and in all
COUNTS = {
    "ResistorArray.units per resistor": (lambda units: resistors(units=units, ends=()), (500,), (501,),
                                         r"units\[0\] = 501: allowed range is 1 to 500"),
    "ResistorArray.units none": (lambda units: resistors(units=units, ends=()), (1,), (0,),
                                 r"units\[0\] = 0: allowed range is 1 to 500"),
    "ResistorArray.units resistors": (lambda units: resistors(units=units, ends=()), (1,) * 16, (1,) * 17,
                                      "must hold 1 to 16 resistors"),
    "ResistorArray.units in all": (lambda units: resistors(units=units, ends=(), columns=40), (500,) * 4,
                                   (500,) * 4 + (1,), "2001 units in all, at most 2000"),
    "CapacitorArray.units per capacitor": (lambda units: capacitors(units=units), (256,), (257,),
                                           r"units\[0\] = 257: allowed range is 1 to 256"),
    "CapacitorArray.units capacitors": (lambda units: capacitors(units=units), (1,) * 16, (1,) * 17,
                                        "must hold 1 to 16 capacitors"),
    "CapacitorArray.units in all": (lambda units: capacitors(units=units), (200, 200), (200, 201),
                                    "401 units in all, at most 400"),
    "CurrentMirror.ratios": (lambda ratios: mirror(ratios=ratios), (1, 500), (1, 501),
                             r"ratios\[1\] = 501: allowed range is 1 to 500"),
}


@pytest.mark.parametrize("case", COUNTS)
def test_unit_counts_at_their_limits(case):
    make, limit, beyond, expect = COUNTS[case]
    make(limit)
    with pytest.raises(ValueError, match=expect):
        make(beyond)


def test_mirror_outputs_that_no_finger_width_holds():
    # 32 outputs take 0.7 x 32 + 1.1 = 23.5 um fingers; 33 would take 24.2 um
    assert len(mirror(outputs=32, finger_width_um=24.0).outputs) == 32
    with pytest.raises(ValueError, match=r"CurrentMirror.outputs = .*: 33 outputs need fingers of at least "
                                         r"24.2 um, beyond the widest 24.0 um; use at most 32 outputs"):
        mirror(outputs=33, finger_width_um=24.0)


@pytest.mark.parametrize("make", [
    lambda: mos(finger_width_um=1.1, length_um=0.15, fingers=1),
    lambda: pair(finger_width_um=1.8, length_um=0.15, fingers=4),
    lambda: mirror(outputs=3, finger_width_um=3.2, length_um=0.15),
    lambda: capacitors(unit_width_um=2.0, unit_length_um=2.0),
    lambda: resistors(length_um=0.51),
], ids=["Mos", "DifferentialPair", "CurrentMirror", "CapacitorArray", "ResistorArray"])
def test_smallest_sizes_draw(make):
    result = make().build()
    assert result.drawing.bbox().width > 0


@pytest.mark.parametrize("make, expect", [
    (lambda: mos(finger_width_um=-1.0), r"Mos.finger_width_um = -1.0: must be at least 1.1 um, so that each "
                                        r"row holds a met2 track for each of its 2 source and drain nets"),
    (lambda: mos(finger_width_um="wide"), r"Mos.finger_width_um = 'wide': must be a number from 1.1 to 24.0"),
    (lambda: pair(finger_width_um=-1.0), r"allowed range is 1.8 to 24.0"),
    (lambda: mirror(outputs=2, finger_width_um=0.0), r"allowed range is 2.5 to 24.0"),
])
def test_far_below_the_range(make, expect):
    with pytest.raises(ValueError, match=expect):
        make()
