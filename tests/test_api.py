"""The public names, their docstrings, and numpy numbers and sequences as field values."""

import inspect
import pydoc
import re

import numpy as np
import pytest

import remlay
import remlay.primitives
from conftest import read_written
from remlay import Block, CapacitorArray, CurrentMirror, DifferentialPair, GuardRing, Mos, Pin, ResistorArray, Views

PRIMITIVES = ["Mos", "DifferentialPair", "CurrentMirror", "GuardRing", "ResistorArray", "CapacitorArray"]
# what build() returns and what its drawing lists
RESULTS = ["Views", "Pin"]
PUBLIC = PRIMITIVES + ["Block"] + RESULTS


def test_top_level_names():
    assert remlay.__all__ == PUBLIC
    for name in PUBLIC:
        assert getattr(remlay, name) is globals()[name]


def test_primitives_package_names():
    assert remlay.primitives.__all__ == PRIMITIVES
    for name in remlay.primitives.__all__:
        assert getattr(remlay.primitives, name) is getattr(remlay, name)


@pytest.mark.parametrize("name", PRIMITIVES + ["Block"])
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


# numpy floats of any precision, read as the decimal they print as

def small_mirror(**changes):
    return CurrentMirror("cm", **{**dict(device="nfet_01v8", finger_width_um=2.0, length_um=1.0,
                                        ratios=(1, 2)), **changes})


SIZES = {
    "Mos.finger_width_um": (lambda value: Mos("m", "nfet_01v8", value, 0.5, 4), 2.3),
    "Mos.length_um": (lambda value: Mos("m", "nfet_01v8", 2.0, value, 4), 0.15),
    "Mos.length_um pfet_01v8_lvt": (lambda value: Mos("m", "pfet_01v8_lvt", 2.0, value, 4), 0.35),
    "DifferentialPair.finger_width_um": (lambda value: DifferentialPair("dp", "nfet_01v8", value, 0.5, 8), 2.3),
    "DifferentialPair.length_um": (lambda value: DifferentialPair("dp", "nfet_01v8", 2.0, value, 8), 0.15),
    "DifferentialPair.dummy_row_width_um": (
        lambda value: DifferentialPair("dp", "nfet_01v8", 2.0, 0.5, 8, dummy_row_width_um=value), 1.3),
    "CurrentMirror.finger_width_um": (lambda value: small_mirror(finger_width_um=value), 2.3),
    "CurrentMirror.length_um": (lambda value: small_mirror(device="pfet_01v8_lvt", length_um=value), 0.35),
    "GuardRing.inner_width_um": (lambda value: GuardRing("r", "p", value, 3.0), 5.3),
    "GuardRing.inner_height_um": (lambda value: GuardRing("r", "p", 3.0, value), 5.3),
    "GuardRing.ring_width_um": (lambda value: GuardRing("r", "p", 3.0, 3.0, ring_width_um=value), 0.55),
    "ResistorArray.width_um": (lambda value: ResistorArray("ra", value, 4.0, (2, 2)), 1.41),
    "ResistorArray.length_um": (lambda value: ResistorArray("ra", 1.41, value, (2, 2)), 4.3),
    "CapacitorArray.unit_width_um": (lambda value: CapacitorArray("ca", value, 5.0, (1, 1)), 2.3),
    "CapacitorArray.unit_length_um": (lambda value: CapacitorArray("ca", 5.0, value, (1, 1)), 5.3),
}


@pytest.mark.parametrize("kind", [np.float32, np.float64, np.float16])
@pytest.mark.parametrize("field", SIZES)
def test_numpy_floats_on_the_grid(field, kind):
    make, value = SIZES[field]
    made = make(kind(value))
    assert made == make(value)
    name = field.split()[0].split(".")[1]
    assert type(getattr(made, name)) is float and getattr(made, name) == value


@pytest.mark.parametrize("make, message", [
    (lambda: CapacitorArray("ca", np.float32(2.301), 5.0, (1, 1)),
     r"CapacitorArray.unit_width_um = 2.301: must be a multiple of 0.005"),
    (lambda: CapacitorArray("ca", np.float32(1.995), 5.0, (1, 1)),
     r"CapacitorArray.unit_width_um = 1.995: allowed range is 2.0 to 50.0"),
    (lambda: Mos("m", "pfet_01v8_lvt", 2.0, np.float32(0.345), 4),
     r"Mos.length_um = 0.345: must be at least 0.35 um for pfet_01v8_lvt"),
    (lambda: Mos("m", "nfet_01v8", np.float32(2.302), 0.5, 4),
     r"Mos.finger_width_um = 2.302: must be a multiple of 0.005"),
    (lambda: ResistorArray("ra", np.float32(1.4), 4.0, (2, 2)), r"ResistorArray.width_um = 1.4: allowed values"),
    (lambda: GuardRing("r", "p", 3.0, 3.0, ring_width_um=np.float32(0.4999)),
     r"GuardRing.ring_width_um = 0.4999: allowed range is 0.5 to 10.0"),
])
def test_numpy_floats_off_the_grid_or_short_are_refused(make, message):
    with pytest.raises(ValueError, match=message):
        make()


# what help() shows

def test_block_signature_is_what_a_user_passes():
    assert list(inspect.signature(Block).parameters) == ["name", "ports"]
    text = pydoc.render_doc(Block, renderer=pydoc.plaintext)
    assert "Block(name: str, ports: list[str])" in text
    for word in ("placed", "rings", "strapped", "spines"):
        # as an argument, an attribute or a field, but not in the prose of a docstring
        assert not re.search(rf"\b_?{word}\b\s*[:=,)]|'_?{word}'", text), word


def test_block_state_is_not_public():
    block = Block("b", ["d", "g", "s", "b"])
    for word in ("placed", "rings", "strapped", "spines", "cells"):
        assert not hasattr(block, word), word


# units of what build() returns

@pytest.mark.parametrize("make", [
    lambda: CapacitorArray("ca", 5.0, 5.0, (1, 1)),
    lambda: Mos("m", "nfet_01v8", 4.0, 0.5, 4),
], ids=["CapacitorArray", "Mos"])
def test_views_are_in_um(make, tmp_path):
    item = make()
    result = item.build()
    lef = read_written(item.write(tmp_path)).lef
    width, height = lef.size_um
    for pin in result.drawing.pins:
        assert isinstance(pin.box_um[0], float)
        assert (pin.metal, pin.box_um) in [(metal, tuple(rect)) for metal, rect in lef.pins[pin.net]]
    if isinstance(item, CapacitorArray):
        # five ports: 5 x 1.2 um straps, 4 x 0.8 um between them and 1 um at each end
        low, high = result.strap_band_um
        assert low == 0.0 and abs(high - 11.2) < 1e-9 and high < height
    else:
        assert result.strap_band_um is None
