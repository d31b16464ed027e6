"""The Rf1 drift study: its reader, its worst drift, its kit values and its hand formulas."""

import importlib.util
import math
import re
from pathlib import Path

import pytest

from blocks import pa_feedback
from remlay import tech

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "doc" / "studies" / "rf1_drift.py"
spec = importlib.util.spec_from_file_location("rf1_drift", STUDY)
rf1_drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rf1_drift)

KIT = tech.pdk_root() / "libs.tech" / "combined" / "continuous"
TT = rf1_drift.CORNERS[0]
GOOD_LOG = "Circuit: rf1\nrf1 0 493.9 495.2 96.17\nrf1 27 499.95 499.98 96.13\nrf1 85 515.76 511.60 95.18\n"


# reading the log

def test_log_is_read():
    figures = rf1_drift.parse(GOOD_LOG)
    assert figures == {0: (493.9, 495.2, 96.17), 27: (499.95, 499.98, 96.13), 85: (515.76, 511.60, 95.18)}


@pytest.mark.parametrize("log, message", [
    ("", "no figures"),
    (GOOD_LOG.replace("rf1 85 515.76 511.60 95.18\n", ""), r"no figures at \[85\]"),
    (GOOD_LOG.replace("511.60", "5l1.60"), "not a number"),
    (GOOD_LOG.replace("511.60 ", ""), "cannot read"),
    (GOOD_LOG.replace("511.60", "nan"), "not a positive"),
    (GOOD_LOG.replace("511.60", "-511.60"), "not a positive"),
    (GOOD_LOG + "rf1 27 499.95 499.98 96.13\n", "printed twice"),
    (GOOD_LOG + "rf1 50 499.95 499.98 96.13\n", "no figures at"),
])
def test_short_or_garbled_logs_fail(log, message):
    with pytest.raises(RuntimeError, match=message):
        rf1_drift.parse(log)


# drift and its worst

def test_drift_has_its_sign():
    changes = rf1_drift.drifts({0: (495.0,), 27: (500.0,), 85: (510.0,)}, 0)
    assert changes == pytest.approx({0: -1.0, 85: 2.0})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_drift_in_either_order(order):
    table = {"a": {0: -0.5, 85: 2.33}, "b": {0: -2.34, 85: 0.1}}
    assert rf1_drift.worst_drift({name: table[name] for name in order}) == ("b", 0, -2.34)


def test_worst_drift_just_past_a_tie_and_a_tie():
    assert rf1_drift.worst_drift({"a": {85: 1.0}, "b": {0: -1.0001}}) == ("b", 0, -1.0001)
    assert rf1_drift.worst_drift({"a": {85: 1.0}, "b": {0: -1.0}}) == ("a", 85, 1.0)


def test_worst_drift_of_nothing_fails():
    with pytest.raises(ValueError):
        rf1_drift.worst_drift({"a": {}})


# the deck follows the cell, and the kit values are the kit's

def test_deck_and_study_size_the_drawn_rf1():
    deck = rf1_drift.DECK.read_text()
    sizes = dict(re.findall(r"(\w+)=([0-9.]+)", re.search(r"(?m)^\.param (.*)$", deck).group(1)))
    new = rf1_drift.NEW
    assert float(sizes["high_new"]) == pa_feedback.RF1_LENGTH_UM == new.high_length
    assert float(sizes["xhigh"]) == pa_feedback.RF1_XHIGH_LENGTH_UM == new.xhigh_length
    assert new.xhigh_units == pa_feedback.RF1_XHIGH_UNITS
    assert new.xhigh_width == pa_feedback.RF1_XHIGH_WIDTH_UM and new.high_width == pa_feedback.RF1_WIDTH_UM
    assert len(re.findall(r"(?m)^Xa\d .*res_xhigh_po_5p73", deck)) == new.xhigh_units
    assert len(re.findall(r"(?m)^Xb\d .*res_xhigh_po_5p73", deck)) == new.xhigh_units
    assert len(re.findall(r"(?m)^Xh\d .*res_high_po_2p85", deck)) == new.high_units


def test_header_names_the_corner_files():
    text = rf1_drift.deck_text(rf1_drift.Corner("x", "ss", "low"))
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert text.startswith("* Rf1 drift at x\n") and text.count("rf1_drift.py puts") == 1


def kit_param(path: Path, name: str) -> str:
    found = re.search(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*(\S+)", path.read_text())
    assert found, (path, name)
    return found.group(1)


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
def test_sheet_and_head_values_are_the_kit_values(corner):
    path = KIT / f"parameters_res_{corner}.spice"
    for device in ("high_po", "xhigh_po"):
        value = kit_param(path, f"sw_sky130_fd_pr__res_{device}_rs")
        base, step = re.fullmatch(r"\{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}", value).groups()
        assert float(base) + float(step) == rf1_drift.SHEET[device][corner]
    base, step = re.fullmatch(r"\{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}",
                              kit_param(path, "sw_poly_head_res")).groups()
    assert float(base) + float(step) == pytest.approx(rf1_drift.HEAD_FACTOR[corner])


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_poly_cd_is_the_kit_value(process):
    value = kit_param(KIT / f"parameters_fet_{process}.spice", "sw_polycd")
    base, step = re.fullmatch(r"\{([0-9.]+)\+corner_factor\*(-?[0-9.e-]+)\}", value).groups()
    assert float(base) + float(step) == pytest.approx(rf1_drift.POLY_CD[process], abs=1e-15)


def test_model_values_are_the_kit_values():
    text = (KIT / "models_resistors.spice").read_text()
    assert float(kit_param(KIT / "models_resistors.spice", "tc1sky130_fd_pr__res_generic_pobody")) == \
        rf1_drift.HIGH_TC[0]
    assert float(kit_param(KIT / "models_resistors.spice", "tc2sky130_fd_pr__res_generic_pobody")) == \
        pytest.approx(rf1_drift.HIGH_TC[1])
    high = text[text.index(".subckt  sky130_fd_pr__res_high_po "):text.index(".ends sky130_fd_pr__res_high_po")]
    assert f"rhead_ps = {rf1_drift.HIGH_HEAD_SHEET}" in high
    assert f"w = {{weff+{rf1_drift.HIGH_HEAD_WIDTH}}}" in high
    assert f"leff = {{l+{rf1_drift.HIGH_LENGTH_ADD}}}" in high
    assert "tnom = 30" in high
    xhigh = text[text.index(".subckt  sky130_fd_pr__res_xhigh_po "):text.index(".ends sky130_fd_pr__res_xhigh_po")]
    assert f"leff = {{l-{rf1_drift.XHIGH_LENGTH_CUT}}}" in xhigh
    assert f"weff = {{w-{rf1_drift.XHIGH_WIDTH_CUT}+2*sw_polycd}}" in xhigh
    scale, offset = rf1_drift.XHIGH_HEAD
    assert f"rhead0 = {{{scale}/(weff-0.0672*max(0.69-w,0)+{offset})}}" in xhigh
    first, slope, tc2, tnom = rf1_drift.XHIGH_BODY_TC
    body = re.search(r"\.model resbody r tc1 = \{(-?[0-9.]+e-\d+)-([0-9.]+e-\d+)\*sw_sky130_fd_pr__res_xhigh_po_rs\} "
                     r"tc2 = (\S+) tnom = (\S+)", xhigh).groups()
    assert [float(value) for value in body] == [first, -slope, tc2, tnom]
    head = re.search(r"\.model reshead r tc1 = (\S+) tc2 = (\S+) tnom = (\S+)", xhigh).groups()
    assert [float(value) for value in head] == list(rf1_drift.XHIGH_HEAD_TC)
    for name, value in zip(("sub1", "sub2", "sub3", "sub4", "sub5"), rf1_drift.XHIGH_SUBSTRATE):
        assert float(re.search(rf"\+ {name} = (\S+)", xhigh).group(1)) == value
    # the body's r is an expression of v(), so ngspice drops its model tc1 and tc2
    assert re.search(r"(?m)^rbody t1 t2 resbody r = \{rbody\*.*v\(t1,t2\)", xhigh)


# hand formulas against runs

def test_hand_rf1_matches_the_feedback_bench_of_the_old_rf1():
    # rf1_search_ohm and rf1_ohm of signoff sim ... feedback --at cin=16.9p,21.8p, commit 08acba4
    ss, ff = rf1_drift.CORNERS[1], rf1_drift.CORNERS[2]
    for corner, celsius, bench in ((TT, 27, 499.95), (ss, 27, 566.61), (ss, 85, 584.53), (ff, 27, 428.41),
                                   (ff, 0, 423.25)):
        assert rf1_drift.hand(rf1_drift.OLD, celsius, corner)[0] == pytest.approx(bench, rel=2e-4)


def test_hand_rf1_with_a_flat_body_matches_ngspice():
    figures = rf1_drift.run(TT)
    for celsius, (old, new, xhigh) in figures.items():
        whole, part = rf1_drift.hand(rf1_drift.NEW, celsius, TT, body_tc=False)
        assert new == pytest.approx(whole, rel=1e-4) and xhigh == pytest.approx(part, rel=1e-4)
        assert old == pytest.approx(rf1_drift.hand(rf1_drift.OLD, celsius, TT)[0], rel=1e-4)
    # with the kit's body tc the xhigh part would fall by 13 % from 27 to 85 C; ngspice keeps it within 1 %
    kit = rf1_drift.hand(rf1_drift.NEW, 85, TT)[1] / rf1_drift.hand(rf1_drift.NEW, 27, TT)[1]
    assert kit == pytest.approx(0.87, abs=0.01)
    assert figures[85][2] / figures[27][2] == pytest.approx(1, abs=0.011)


def test_failed_ngspice_run_fails(monkeypatch, tmp_path):
    broken = tmp_path / "rf1_broken.sp"
    broken.write_text("* broken\nXa a 0 0 nokit_resistor l=1\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(rf1_drift, "DECK", broken)
    with pytest.raises(RuntimeError):
        rf1_drift.run(TT)


def test_kit_hand_figures_cancel_the_drift():
    for corner in rf1_drift.CORNERS:
        base = rf1_drift.hand(rf1_drift.NEW, 27, corner)[0]
        for celsius in (0, 85):
            assert abs(rf1_drift.hand(rf1_drift.NEW, celsius, corner)[0] / base - 1) < 0.003
        old = rf1_drift.hand(rf1_drift.OLD, 85, corner)[0] / rf1_drift.hand(rf1_drift.OLD, 27, corner)[0]
        assert old == pytest.approx(1.0316, abs=2e-4)
    assert math.isclose(rf1_drift.hand(rf1_drift.NEW, 27, TT)[0], 500, rel_tol=2e-3)
