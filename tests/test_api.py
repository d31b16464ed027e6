"""The public names, their docstrings, and numpy numbers and sequences as field values."""

import numpy as np
import pytest

import remlay
import remlay.primitives
from remlay import Block, CapacitorArray, CurrentMirror, DifferentialPair, GuardRing, Mos, ResistorArray

PUBLIC = ["Mos", "DifferentialPair", "CurrentMirror", "GuardRing", "ResistorArray", "CapacitorArray", "Block"]


def test_top_level_names():
    assert remlay.__all__ == PUBLIC
    for name in PUBLIC:
        assert getattr(remlay, name) is globals()[name]


def test_primitives_package_names():
    assert remlay.primitives.__all__ == PUBLIC[:-1]
    for name in remlay.primitives.__all__:
        assert getattr(remlay.primitives, name) is getattr(remlay, name)


@pytest.mark.parametrize("name", PUBLIC)
def test_docstring_gives_units_and_counts(name):
    text = getattr(remlay, name).__doc__
    assert text and len(text.splitlines()) > 3
    if name != "Block":
        assert " um" in text
    if name == "Block":
        return
    for field in getattr(remlay, name).__dataclass_fields__:
        assert field in text, (name, field)


def test_counts_are_stated():
    assert "fingers of each side" in DifferentialPair.__doc__
    assert "units of two fingers" in CurrentMirror.__doc__ and "reference first" in CurrentMirror.__doc__
    assert "total fingers" in Mos.__doc__


def test_numpy_scalars_are_plain_numbers():
    item = Mos("m", "nfet_01v8", np.float64(2.0), np.float32(0.5), np.int64(4), rows=np.int32(2),
               dummies=np.int8(1))
    plain = Mos("m", "nfet_01v8", 2.0, 0.5, 4, rows=2, dummies=1)
    assert item == plain
    assert type(item.fingers) is int and type(item.finger_width_um) is float
    assert item.build().spice == plain.build().spice


def test_numpy_scalars_in_ring_and_pair():
    ring = GuardRing("r", "p", np.float64(5.0), np.int64(3), ring_width_um=np.float64(0.5))
    assert ring == GuardRing("r", "p", 5.0, 3.0)
    pair = DifferentialPair("dp", "nfet_01v8", 2.0, 0.15, np.int64(8), rows=np.int64(2))
    assert pair.fingers == 8 and type(pair.rows) is int


@pytest.mark.parametrize("value", [np.float64(4.0), np.bool_(True), 4.0])
def test_numpy_non_integers_are_refused(value):
    with pytest.raises(ValueError, match="Mos.fingers"):
        Mos("m", "nfet_01v8", 2.0, 0.5, value)


@pytest.mark.parametrize("ratios", [[1, 3], (1, 3), range(1, 5, 2), np.array([1, 3]), [np.int64(1), 3]])
def test_ratios_take_any_sequence_of_ints(ratios):
    mirror = CurrentMirror("cm", "nfet_01v8", 2.0, 1.0, ratios)
    assert mirror.ratios == (1, 3) and all(type(ratio) is int for ratio in mirror.ratios)
    hash(mirror)


def test_outputs_take_a_list():
    mirror = CurrentMirror("cm", "nfet_01v8", 3.0, 1.0, [1, 2, 3], outputs=["a", "b"])
    assert mirror.outputs == ("a", "b")


@pytest.mark.parametrize("ratios, expect", [
    ([1, 3.0], r"ratios\[1\] = 3.0"), ([1, 3.5], r"ratios\[1\] = 3.5"), ("13", "must be a sequence"),
    (np.array([1.0, 3.0]), r"ratios\[0\] = 1.0"), (None, "must be a sequence"),
])
def test_bad_ratios(ratios, expect):
    with pytest.raises(ValueError, match=expect):
        CurrentMirror("cm", "nfet_01v8", 2.0, 1.0, ratios)
