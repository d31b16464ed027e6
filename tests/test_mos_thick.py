"""Thick-oxide transistors: device and length limits, the kit model in the netlist, hvi, well and tip implant."""

import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import drawn_layers
from remlay import CurrentMirror, DifferentialPair, Mos, tech
from remlay.checks import guard_ring
from remlay.primitives import transistors

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import primitive_cells  # noqa: E402

THIN = ("nfet_01v8", "pfet_01v8")
THICK = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
DEVICE_LINE = re.compile(r"^X\S+(?: \S+){4} (\S+) w=(\S+) l=(\S+) ", re.M)


def mos(device, length=0.5, **changes):
    return Mos("m", device, 5.0, length, 4, **changes)


def drawn(tmp_path, item) -> dict[str, kdb.Region]:
    """Every layer of the written GDS, flat and merged, by layer name."""
    return drawn_layers(tmp_path, item, (tech.DIFF, tech.TAP, tech.NWELL, tech.HVI, tech.HVNTM))


# device and length limits

@pytest.mark.parametrize("device", THICK)
@pytest.mark.parametrize("length", [0.15, 0.495])
def test_thick_gate_below_the_minimum(device, length):
    expect = rf"Mos.length_um = {length}: must be at least 0.5 um for {device} \(kit rule hvpoly.13\)"
    with pytest.raises(ValueError, match=expect):
        mos(device, length)


@pytest.mark.parametrize("device", THICK)
def test_thick_gate_above_the_maximum(device):
    with pytest.raises(ValueError, match=r"Mos.length_um = 20.005: allowed range is 0.5 to 20.0"):
        mos(device, 20.005)


@pytest.mark.parametrize("device", THICK)
@pytest.mark.parametrize("length", [0.5, 20.0])
def test_thick_gate_at_the_limits(device, length):
    assert mos(device, length).build().spice


@pytest.mark.parametrize("device", THIN)
def test_thin_limits_are_unchanged(device):
    assert mos(device, 0.15).length_um == 0.15
    with pytest.raises(ValueError, match="allowed range is 0.15 to 20.0"):
        mos(device, 0.145)


def test_thick_minimum_is_the_kit_rule():
    kit = tech.kit_value("hvpoly.13", "klayout")
    assert {transistors.LENGTH[device][0] for device in THICK} == {kit}


@pytest.mark.parametrize("kind, fields", [(DifferentialPair, {"fingers": 8}), (CurrentMirror, {"ratios": (1, 2)})],
                         ids=["pair", "mirror"])
def test_pair_and_mirror_take_the_thick_devices(kind, fields):
    with pytest.raises(ValueError, match=rf"{kind.__name__}.length_um = 0.495: must be at least 0.5 um"):
        kind("x", "nfet_g5v0d10v5", 4.0, 0.495, **fields)
    for device in THICK:
        assert f"sky130_fd_pr__{device} " in kind("x", device, 4.0, 0.5, **fields).build().spice


def test_thick_pfet_refuses_an_n_ring():
    with pytest.raises(ValueError, match=r"Mos.guard = 'n': a pfet_g5v0d10v5 takes a p ring .*hvnwell.8"):
        mos("pfet_g5v0d10v5", guard="n")
    assert mos("pfet_g5v0d10v5", guard="p").guard == "p"
    assert mos("nfet_g5v0d10v5", guard="n").guard == "n"


# netlist

@pytest.mark.parametrize("device", THIN + THICK)
def test_spice_names_the_kit_model(tmp_path, device):
    text = Path(mos(device, 0.5, rows=2).write(tmp_path, "tests")["spice"]).read_text()
    found = DEVICE_LINE.findall(text)
    assert len(found) == 2, text
    assert {model for model, _, _ in found} == {f"sky130_fd_pr__{device}"}
    assert {(width, length) for _, width, length in found} == {("5", "0.5")}


# layout

@pytest.mark.parametrize("device", THICK)
def test_hvi_encloses_diffusion_and_tap_by_the_kit_rule(tmp_path, device):
    shapes = drawn(tmp_path, mos(device, rows=2))
    hvi, active = shapes["hvi"], shapes["diff"] + shapes["tap"]
    enclosure = tech.rule("hvdifftap.22")
    assert hvi.count() == 1
    assert (active.sized(enclosure) - hvi).is_empty()
    assert hvi.enclosing_check(active, enclosure).is_empty()
    if device.startswith("nfet"):
        # exactly the rule at the outer taps, so 5 nm more is missed
        assert not hvi.enclosing_check(active, enclosure + 5).is_empty()


def test_thick_pfet_well_lies_in_hvi_and_encloses_by_the_kit_rule(tmp_path):
    shapes = drawn(tmp_path, mos("pfet_g5v0d10v5", rows=2))
    well, hvi = shapes["nwell"], shapes["hvi"]
    enclosure = max(tech.rule("hvdifftap.17"), tech.rule("hvdifftap.19"))
    assert not well.is_empty() and (well - hvi).is_empty()
    active = shapes["diff"] + shapes["tap"]
    assert well.enclosing_check(active, enclosure).is_empty()
    assert not well.enclosing_check(active, enclosure + 5).is_empty()
    assert shapes["hvntm"].is_empty()


def test_thick_nfet_diffusion_takes_the_tip_implant(tmp_path):
    shapes = drawn(tmp_path, mos("nfet_g5v0d10v5", rows=2))
    tip, diff = shapes["hvntm"], shapes["diff"]
    assert tip.count() == 2
    assert (diff - tip).is_empty()
    assert tip.enclosing_check(diff, tech.rule("hvntm.3")).is_empty()
    assert tip.width_check(tech.rule("hvntm.1")).is_empty()
    assert tip.space_check(tech.rule("hvntm.2")).is_empty()
    assert (tip & shapes["tap"]).is_empty()


@pytest.mark.parametrize("device", THIN)
def test_thin_devices_draw_no_thick_layers(tmp_path, device):
    shapes = drawn(tmp_path, mos(device))
    assert shapes["hvi"].is_empty() and shapes["hvntm"].is_empty()


@pytest.mark.parametrize("name", ["mos_nfet_g5", "mos_pfet_g5"])
def test_thick_cells_pass_the_guard_check(tmp_path, name):
    paths = primitive_cells.CELLS[name]().write(tmp_path, primitive_cells.GENERATOR)
    result = guard_ring.check(paths["gds"], name, 1)
    assert result.passed, result.lines()


# reading the thick-oxide rules from the kit

def fake_kit(monkeypatch, tmp_path, full_deck: str | None) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    decks = tmp_path / "nokit/libs.tech/klayout/drc"
    decks.mkdir(parents=True)
    (decks / "sky130A_mr.drc").write_text('output("difftap.1", "difftap.1 : min. diff width : 0.15um")\n')
    if full_deck is not None:
        (decks / "sky130A.lydrc").write_text(full_deck)


def test_thick_rule_is_read_from_the_full_deck(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, 'output("hvdifftap.22", "hvdifftap.22 : min. hvi enclosure : 0.18um")\n')
    assert tech.kit_value("hvdifftap.22", "klayout") == 0.18
    assert tech.kit_value("difftap.1", "klayout") == 0.15


@pytest.mark.parametrize("full_deck", [None, "", 'output("hvdifftap.22", "hvdifftap.22 : min. hvi enclosure : x um")'],
                         ids=["missing", "empty", "garbled"])
def test_thick_rule_without_the_full_deck_fails(monkeypatch, tmp_path, full_deck):
    fake_kit(monkeypatch, tmp_path, full_deck)
    with pytest.raises(LookupError, match="hvdifftap.22 has no value"):
        tech.kit_value("hvdifftap.22", "klayout")
