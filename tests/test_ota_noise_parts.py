"""benches/ota_noise_parts.py: stage 1's ENI by device group, on written rawfiles and on the stand-in."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_ota_dc_benches import eni_hand, run

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ota_noise_parts.py"
sys.path.insert(0, str(ROOT / "benches"))
import ota_noise_parts  # noqa: E402

PER_AMPERE = 12000.0


def raw_text(values: dict[str, float], points: int = 1) -> str:
    """An ASCII rawfile as ngspice writes the integrated noise plot."""
    lines = ["Title: * case", "Date: today", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(values)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(values):
        kind = "notype" if name in ("eni", "per_ampere_ohm") else "voltage"
        lines.append(f"\t{index}\tv({name})\t{kind}" if kind == "voltage" else f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for index, value in enumerate(values.values()):
        lines.append(f" 0\t{value:.15e}" if index == 0 else f"\t{value:.15e}")
    return "\n".join(lines) + "\n"


def case(load_thermal=2e-4, load_flicker=1e-4, pair=1.5e-4, r1=3e-4, other=5e-5, total_scale=1.0):
    """Generators of one load, one pair device, a clamp, R1 and an outside resistor, with device totals."""
    load = "onoise_total.m.xfirst.xloads.xo10.msky130_fd_pr__nfet_01v8"
    device = "onoise_total.m.xfirst.xinput.xa0.msky130_fd_pr__pfet_01v8_lvt"
    clamp = "onoise_total.m.xfirst.xclamp_n.xm0.msky130_fd_pr__pfet_01v8_lvt"
    generators = {f"{load}.id": load_thermal, f"{load}.1overf": load_flicker, f"{device}.id": pair,
                  f"{device}.1overf": 0.0, f"{clamp}.id": 2e-5, "onoise_total_r.xr1p.x0.rbody_thermal": r1,
                  "onoise_total_r.xr1p.x0.rbody_1overf": 0.0, "onoise_total_r.xrp.x0.rbody_thermal": other}
    total = math.sqrt(sum(value ** 2 for value in generators.values()))
    values = {"eni": 1.0, "onoise_total": total * total_scale, "per_ampere_ohm": PER_AMPERE,
              load: math.hypot(load_thermal, load_flicker), device: pair,
              "onoise_total_r.xr1p.x0.rbody": r1, "inoise_total": 1e-9}
    values.update(generators)
    return values


def nano(volts: float) -> float:
    return 1e9 * volts / PER_AMPERE


def test_groups_split_into_thermal_and_flicker():
    figures = ota_noise_parts.breakdown(ota_noise_parts.read_raw(raw_text(case())))
    assert figures["eni_loads_thermal_na"] == pytest.approx(nano(2e-4))
    assert figures["eni_loads_flicker_na"] == pytest.approx(nano(1e-4))
    assert figures["eni_pair_thermal_na"] == pytest.approx(nano(1.5e-4))
    assert figures["eni_r1_thermal_na"] == pytest.approx(nano(3e-4))
    assert figures["eni_clamp_thermal_na"] == pytest.approx(nano(2e-5))
    assert figures["eni_first_ota_na"] == pytest.approx(nano(math.sqrt(4e-8 + 1e-8 + 2.25e-8 + 4e-10)))
    assert figures["eni_parts_na"] == pytest.approx(nano(math.sqrt(4e-8 + 1e-8 + 2.25e-8 + 4e-10 + 9e-8 + 2.5e-9)))
    # a group without power prints nothing, and the rest of the bench only counts in the sum
    assert "eni_pair_flicker_na" not in figures and "eni_r1_flicker_na" not in figures
    assert not [name for name in figures if "other" in name]


# the flicker and thermal figures must not trade places whichever is larger
@pytest.mark.parametrize("thermal, flicker", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_thermal_and_flicker_keep_their_names(thermal, flicker):
    figures = ota_noise_parts.breakdown(ota_noise_parts.read_raw(raw_text(case(thermal, flicker))))
    assert figures["eni_loads_thermal_na"] == pytest.approx(nano(thermal))
    assert figures["eni_loads_flicker_na"] == pytest.approx(nano(flicker))


@pytest.mark.parametrize("scale, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_parts_must_add_to_the_total(scale, passes):
    values = ota_noise_parts.read_raw(raw_text(case(total_scale=math.sqrt(scale))))
    if passes:
        ota_noise_parts.breakdown(values)
    else:
        with pytest.raises(ValueError, match="add to"):
            ota_noise_parts.breakdown(values)


@pytest.mark.parametrize("missing", ["onoise_total", "per_ampere_ohm"])
def test_missing_total_or_peak_fails(missing):
    values = case()
    del values[missing]
    with pytest.raises(ValueError, match=f"no {missing}"):
        ota_noise_parts.breakdown(ota_noise_parts.read_raw(raw_text(values)))


def test_no_generator_fails():
    values = {"onoise_total": 1e-4, "per_ampere_ohm": PER_AMPERE}
    with pytest.raises(ValueError, match="no noise generator"):
        ota_noise_parts.breakdown(ota_noise_parts.read_raw(raw_text(values)))


@pytest.mark.parametrize("damage", ["values", "variables", "points", "empty"])
def test_garbled_rawfile_fails(damage):
    text = raw_text(case())
    if damage == "values":
        text = text.rstrip("\n").rsplit("\n", 1)[0] + "\n"
    elif damage == "variables":
        text = text.replace("\t1\tv(onoise_total)\tvoltage", "\tgarbled")
    elif damage == "points":
        text = text.replace("No. Points: 1", "No. Points: 2")
    else:
        text = ""
    with pytest.raises(ValueError):
        ota_noise_parts.read_raw(text)


def post(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_missing_rawfile_prints_nothing_and_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0 and "=" not in done.stdout and "ota_noise_parts.raw" in done.stderr


# the deck and the script together on the stand-in, against the frequency-domain model

@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_parts")
    os.environ.setdefault("ROOT", str(ROOT))
    values, log = run(folder, "ota_noise.sp", white="1k", colour="2k")
    done = post(folder)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    return values, figures, done, log


def test_standin_parts_add_to_the_bench_figure(standin_run):
    values, figures, done, log = standin_run
    assert done.returncode == 0, done.stderr + log[-2000:]
    assert figures["eni_parts_na"] == pytest.approx(values["eni_shaper_na"], rel=1e-3)
    assert values["r1_ohm"] == pytest.approx(500) and values["r2_ohm"] == pytest.approx(4000)


@pytest.mark.parametrize("figure, terms", [("eni_r1_thermal_na", ("r1",)), ("eni_r2_thermal_na", ("r2",)),
                                           ("eni_ota_rest_thermal_na", ("ota",))])
def test_standin_groups_match_hand(standin_run, figure, terms):
    _, figures, _, _ = standin_run
    assert figures[figure] == pytest.approx(eni_hand(1e3, 2e3, terms=terms)[0], rel=5e-3)
