"""benches/a0.sp on the schematic views, assembled the way signoff assembles a run."""

import re
from pathlib import Path

import pytest

from conftest import run_bench
from remlay import tech

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "a0.sp"
CELLS = [ROOT / "views" / "spice" / "pa_input_array.spice", ROOT / "views" / "spice" / "pa_tail_mirror.spice"]
FIGURES = ["vcm_v", "tail_v", "itail_ma", "en_1mhz_nv", "en_3mhz_nv", "en_10mhz_nv"]


def cells_text() -> str:
    return "\n".join(path.read_text() for path in CELLS)


def run(folder: Path, deck_text: str | None = None, cells: str | None = None, section="tt", temp=27, vdd=1.8,
        iref=1e-05):
    (folder / "cells.spice").write_text(cells if cells is not None else cells_text())
    deck = DECK
    if deck_text is not None:
        deck = folder / "a0_changed.sp"
        deck.write_text(deck_text)
    head = [f".lib {tech.pdk_root()}/libs.tech/combined/sky130.lib.spice {section}", f".temp {temp}",
            ".include cells.spice"]
    return run_bench(folder, deck, head, [f".param vdd={vdd}", f".param iref={iref}"])


def with_search(lowest: float = 0.5, highest: float = 1.6, most_steps: int = 12) -> str:
    text = DECK.read_text()
    for line in ("set lowest = 0.5", "set highest = 1.6", "set most_steps = 12"):
        assert line in text
    return (text.replace("set lowest = 0.5", f"set lowest = {lowest:.4f}")
            .replace("set highest = 1.6", f"set highest = {highest:.4f}")
            .replace("set most_steps = 12", f"set most_steps = {most_steps}"))


def steps_taken(log: str) -> int:
    found = re.search(r"a0: crossing found in (\d+) steps", log)
    assert found, "the search must say how many steps it took"
    return int(found.group(1))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("nominal"))


def test_prints_every_figure(nominal):
    values, log, code = nominal
    assert code == 0 and "rror" not in log
    assert set(FIGURES) <= set(values)
    assert 1.0 < values["vcm_v"] < 1.2 and 0.3 < values["tail_v"] < 0.6
    assert 4 < values["itail_ma"] < 5.5
    assert values["en_1mhz_nv"] > values["en_3mhz_nv"] > values["en_10mhz_nv"] > 0


OVERSHOOT = pytest.mark.xfail(strict=True, reason="listed miss: the bound is applied to every secant "
                              "iterate, and the iterates overshoot the crossing by up to 50 mV, so a "
                              "crossing 10 mV inside a bound is refused")


@pytest.mark.parametrize("lowest, highest, found", [
    (None, -0.01, False), pytest.param(None, +0.01, True, marks=OVERSHOOT),
    (+0.01, None, False), pytest.param(-0.01, None, True, marks=OVERSHOOT)])
def test_search_bound_just_past_the_crossing(tmp_path, nominal, lowest, highest, found):
    vcm = nominal[0]["vcm_v"]
    low = 0.5 if lowest is None else vcm + lowest
    high = 1.6 if highest is None else vcm + highest
    values, log, _ = run(tmp_path, with_search(low, high))
    if found:
        assert set(FIGURES) <= set(values)
        assert abs(values["vcm_v"] - vcm) < 1e-4
    else:
        assert "no crossing found" in log
        assert not set(FIGURES) & set(values)


@pytest.mark.parametrize("fewer, found", [(1, False), (0, True)])
def test_step_count_just_past_the_limit(tmp_path, nominal, fewer, found):
    needed = steps_taken(nominal[1])
    values, log, _ = run(tmp_path, with_search(most_steps=needed - fewer))
    assert ("no crossing found" not in log) == found
    assert bool(set(FIGURES) & set(values)) == found


def test_crossing_found_at_the_cold_slow_crossing(tmp_path):
    # ss at 0 C and 1.71 V (crossings configuration): the pfets are off at both start points, where the
    # held current is flat, and the plan puts the crossing near 0.86 V
    values, log, _ = run(tmp_path, section="ss", temp=0, vdd=1.71, iref=9e-06)
    assert set(FIGURES) <= set(values), log[-1500:]
    assert 0.7 < values["vcm_v"] < 1.0 and values["tail_v"] > 0


@pytest.mark.parametrize("moves, found", [(0, False), (1, True)])
def test_start_moves_just_past_the_limit(tmp_path, moves, found):
    # one move of 0.2 V brings the start points round the cold slow crossing
    text = DECK.read_text()
    assert text.count("while $moves < 3") == 1
    values, log, _ = run(tmp_path, text.replace("while $moves < 3", f"while $moves < {moves}"), section="ss",
                         temp=0, vdd=1.71, iref=9e-06)
    assert ("no crossing found" not in log) == found
    assert bool(set(FIGURES) & set(values)) == found


def test_unequal_inverters_in_both_orders(tmp_path, nominal):
    found = []
    for device in ("XA0", "XB1"):
        folder = tmp_path / device
        folder.mkdir()
        # widen one pfet of the pair by 10 %
        text, count = re.subn(rf"(?m)^({device} \S+ \S+ vdd vdd sky130_fd_pr__pfet_01v8 .* m=)160$",
                              r"\g<1>176", cells_text())
        assert count == 1
        found.append(run(folder, cells=text)[0])
    assert all(one["vcm_v"] > nominal[0]["vcm_v"] + 0.002 for one in found)
    assert abs(found[0]["vcm_v"] - found[1]["vcm_v"]) < 1e-4
    assert abs(found[0]["tail_v"] - found[1]["tail_v"]) < 1e-4


def test_missing_cell_fails(tmp_path):
    values, log, code = run(tmp_path, cells="* no cells\n")
    assert code != 0 or "rror" in log
    assert not set(FIGURES) & set(values)


def test_garbled_measure_fails(tmp_path):
    text = DECK.read_text()
    assert text.count("let held = i(vdin) + i(vdvn)") == 5
    values, _, _ = run(tmp_path, text.replace("let held = i(vdin) + i(vdvn)", "let held = i(vdin) + i(vdvnn)"))
    assert not set(FIGURES) & set(values)
