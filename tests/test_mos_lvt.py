"""Low-threshold transistors: device and length limits, the kit model in the netlist and in Magic, lvtn."""

import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import drawn_layers
from remlay import CurrentMirror, DifferentialPair, Mos, tech
from remlay.checks import guard_ring
from remlay.primitives import transistors

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import primitive_cells  # noqa: E402

LOW = ("nfet_01v8_lvt", "pfet_01v8_lvt")
OTHERS = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
DEVICE_LINE = re.compile(r"^X\S+(?: \S+){4} (\S+) w=(\S+) l=(\S+) mult=(\d+) m=(\d+)$", re.M)
ENCLOSURE = tech.rule("lvtn.4b")


def mos(device, length=0.5, **changes):
    return Mos("m", device, 5.0, length, 4, **changes)


def drawn(tmp_path, item) -> dict[str, kdb.Region]:
    """Layers of the written GDS, flat and merged, by name; "gate" is poly over diffusion."""
    shapes = drawn_layers(tmp_path, item, (tech.DIFF, tech.TAP, tech.POLY, tech.NWELL, tech.LVTN, tech.HVI))
    shapes["gate"] = shapes["diff"] & shapes["poly"]
    return shapes


def enclosure_errors(implant: kdb.Region, gates: kdb.Region, enclosure: int) -> kdb.EdgePairs | kdb.Region:
    """Gate area outside the implant, or else the places where it encloses the gates by less than `enclosure`."""
    outside = gates - implant
    if not outside.is_empty():
        return outside
    return implant.enclosing_check(gates, enclosure)


# device and length limits

def test_unknown_device_lists_every_device():
    with pytest.raises(ValueError) as error:
        mos("nokit_fet")
    message = str(error.value)
    assert message.startswith("Mos.device = 'nokit_fet': allowed values are")
    for device in LOW + OTHERS:
        assert repr(device) in message


@pytest.mark.parametrize("length", [0.15, 0.345])
def test_pfet_gate_below_the_minimum(length):
    expect = rf"Mos.length_um = {length}: must be at least 0.35 um for pfet_01v8_lvt \(kit rule poly.1b\)"
    with pytest.raises(ValueError, match=expect):
        mos("pfet_01v8_lvt", length)


def test_nfet_gate_below_the_minimum():
    with pytest.raises(ValueError, match=r"Mos.length_um = 0.145: allowed range is 0.15 to 20.0"):
        mos("nfet_01v8_lvt", 0.145)


@pytest.mark.parametrize("device, shortest", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_gate_above_the_maximum(device, shortest):
    with pytest.raises(ValueError, match=rf"Mos.length_um = 20.005: allowed range is {shortest} to 20.0"):
        mos(device, 20.005)


@pytest.mark.parametrize("device, length", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35),
                                            ("nfet_01v8_lvt", 20.0), ("pfet_01v8_lvt", 20.0)])
def test_gate_at_the_limits(device, length):
    assert f"sky130_fd_pr__{device} " in mos(device, length).build().spice


def test_pfet_minimum_is_the_kit_rule():
    assert transistors.LENGTH["pfet_01v8_lvt"][0] == tech.kit_value("poly.1b", "magic")


def model_bins(model: str) -> list[float]:
    """Shortest gate (um) of every bin of a model in the kit's combined library."""
    text = (tech.pdk_root() / "libs.tech/combined/continuous/models_fet.spice").read_text()
    found = re.findall(r"^\.model " + re.escape(model) + r"\.\d+ \w+\s*\n\+ level = \d+ lmin = (\S+)", text, re.M)
    assert found, f"no bins of {model} in the kit's models"
    return [float(value) * 1e6 for value in found]


@pytest.mark.parametrize("device, model", [("nfet_01v8_lvt", "nlowvt_model"), ("pfet_01v8_lvt", "plowvt_model")])
def test_shortest_gate_is_the_first_model_bin(device, model):
    assert transistors.LENGTH[device][0] == pytest.approx(min(model_bins(model)), abs=1e-9)


@pytest.mark.parametrize("kind, fields", [(DifferentialPair, {"fingers": 8}), (CurrentMirror, {"ratios": (1, 2)})],
                         ids=["pair", "mirror"])
def test_pair_and_mirror_take_the_low_threshold_devices(kind, fields):
    with pytest.raises(ValueError, match=rf"{kind.__name__}.length_um = 0.345: must be at least 0.35 um"):
        kind("x", "pfet_01v8_lvt", 4.0, 0.345, **fields)
    for device in LOW:
        assert f"sky130_fd_pr__{device} " in kind("x", device, 4.0, 0.35, **fields).build().spice


# netlist

@pytest.mark.parametrize("device", LOW)
def test_spice_names_the_kit_model(tmp_path, device):
    text = Path(mos(device, 0.5, rows=2, dummies=2).write(tmp_path, "tests")["spice"]).read_text()
    found = DEVICE_LINE.findall(text)
    assert len(found) == 2, text
    assert {model for model, *_ in found} == {f"sky130_fd_pr__{device}"}
    assert {(width, length) for _, width, length, _, _ in found} == {("5", "0.5")}
    assert sorted(int(mult) for _, _, _, mult, _ in found) == [4, 8]
    assert all(mult == count for *_, mult, count in found)


# layout

@pytest.mark.parametrize("device", LOW)
def test_lvtn_encloses_every_gate_by_the_kit_rule(tmp_path, device):
    shapes = drawn(tmp_path, mos(device, rows=2))
    lvtn, gates = shapes["lvtn"], shapes["gate"]
    assert lvtn.count() == 2 and gates.count() == 2 * (2 + 2)
    assert enclosure_errors(lvtn, gates, ENCLOSURE).is_empty()
    # exactly the rule at the gate ends, so 5 nm less lvtn is caught
    assert not enclosure_errors(lvtn.sized(-5), gates, ENCLOSURE).is_empty()
    assert not enclosure_errors(lvtn, gates, ENCLOSURE + 5).is_empty()


def test_enclosure_check_catches_a_missing_gate(tmp_path):
    shapes = drawn(tmp_path, mos("pfet_01v8_lvt"))
    assert not enclosure_errors(kdb.Region(), shapes["gate"], ENCLOSURE).is_empty()


@pytest.mark.parametrize("device", LOW)
def test_lvtn_meets_its_own_rules(tmp_path, device):
    lvtn = drawn(tmp_path, mos(device, rows=2))["lvtn"]
    assert lvtn.width_check(tech.rule("lvtn.1a")).is_empty()
    assert lvtn.space_check(tech.rule("lvtn.2")).is_empty()
    area = round(tech.RULES["lvtn.13"].value_um * 1e6)
    assert all(polygon.area() > area for polygon in lvtn.each())


def test_pair_dummy_rows_are_under_lvtn(tmp_path):
    shapes = drawn(tmp_path, primitive_cells.low_threshold_pfet_pair())
    lvtn, diff = shapes["lvtn"], shapes["diff"]
    assert diff.count() == 4 and lvtn.count() == 4
    assert (diff - lvtn).is_empty()
    assert enclosure_errors(lvtn, shapes["gate"], ENCLOSURE).is_empty()
    assert (lvtn & shapes["tap"]).is_empty()
    assert (lvtn - shapes["nwell"]).is_empty()


@pytest.mark.parametrize("device", OTHERS)
def test_other_devices_draw_no_lvtn(tmp_path, device):
    assert drawn(tmp_path, mos(device))["lvtn"].is_empty()


@pytest.mark.parametrize("device", LOW)
def test_low_threshold_devices_draw_no_hvi(tmp_path, device):
    assert drawn(tmp_path, mos(device))["hvi"].is_empty()


@pytest.mark.parametrize("name", ["mos_nfet_lvt", "mos_pfet_lvt"])
def test_low_threshold_cells_pass_the_guard_check(tmp_path, name):
    paths = primitive_cells.CELLS[name]().write(tmp_path, primitive_cells.GENERATOR)
    result = guard_ring.check(paths["gds"], name, 1)
    assert result.passed, result.lines()


# Magic's reading of the layout

def magic_devices(item, folder: Path) -> Counter:
    """Models and sizes of the devices Magic extracts from the written GDS."""
    assert shutil.which("magic"), "magic is not on PATH"
    rcfile = tech.pdk_root() / "libs.tech/magic/sky130A.magicrc"
    assert rcfile.is_file(), rcfile
    gds = item.write(folder, "tests")["gds"]
    script = folder / "extract.tcl"
    script.write_text(f"drc off\ngds read {gds}\nload {item.name}\nselect top cell\nexpand\nextract do local\n"
                      "extract no all\nextract all\next2spice lvs\next2spice hierarchy off\n"
                      f"ext2spice -o {folder / 'layout.spice'}\nputs DONE\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert re.search(r"^DONE$", result.stdout, re.M), result.stdout[-2000:] + result.stderr[-2000:]
    found = Counter()
    for line in (folder / "layout.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sky130_fd_pr__"):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[(words[5], float(sizes["w"]), float(sizes["l"]))] += 1
    return found


@pytest.mark.parametrize("device, length", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_magic_extracts_the_low_threshold_model(tmp_path, device, length):
    found = magic_devices(mos(device, length), tmp_path)
    assert found == {(f"sky130_fd_pr__{device}", 5.0, length): 4 + 2}
