import subprocess
import sys

import pytest

from cases import guard_ring_cases as cases
from remlay import tech
from remlay.checks import guard_ring


def run(path, expect=1, cell=cases.CELL):
    return guard_ring.check(path, cell, expect)


def case_path(tmp_path):
    return tmp_path / "case.gds"


# rings that pass

@pytest.mark.parametrize("kind", ["p", "n"])
def test_clean_ring_passes(tmp_path, kind):
    result = run(cases.ringed(case_path(tmp_path), kind))
    assert result.passed, result.lines()
    assert [group.kind for group in result.groups] == [kind]


def test_primitive_ring_passes(tmp_path):
    result = run(cases.primitive_like(case_path(tmp_path)))
    assert result.passed, result.lines()


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("double", [False, True])
def test_guard_ring_primitive_passes(tmp_path, kind, double):
    result = run(cases.from_primitive(case_path(tmp_path), kind, double))
    assert result.passed, result.lines()


def test_flattens_instances(tmp_path):
    result = run(cases.repeated(case_path(tmp_path)), expect=2)
    assert result.passed, result.lines()
    assert len(result.groups) == 2


# closed

def test_mark_without_ring_fails(tmp_path):
    result = run(cases.unringed(case_path(tmp_path)))
    assert not result.passed
    assert "not inside a closed p-tap ring" in result.groups[0].reason


def test_gap_of_one_grid_step_fails(tmp_path):
    result = run(cases.ringed(case_path(tmp_path), gap=0.005))
    assert not result.passed
    assert "not inside a closed" in result.groups[0].reason


@pytest.mark.parametrize("kind, ring_kind", [("p", "n"), ("n", "p")])
def test_wrong_kind_of_ring_fails(tmp_path, kind, ring_kind):
    result = run(cases.ringed(case_path(tmp_path), kind, ring_kind))
    assert not result.passed
    assert f"closed {kind}-tap ring" in result.groups[0].reason


@pytest.mark.parametrize("kind, well", [("p", True), ("n", False)])
def test_ring_on_wrong_side_of_well_fails(tmp_path, kind, well):
    result = run(cases.ringed(case_path(tmp_path), kind, well=well))
    assert not result.passed
    assert f"closed {kind}-tap ring" in result.groups[0].reason


@pytest.mark.parametrize("ringed_index", [0, 1])
def test_one_of_two_groups_unringed_fails(tmp_path, ringed_index):
    result = run(cases.two_groups(case_path(tmp_path), ringed_index), expect=2)
    assert not result.passed
    assert [group.passed for group in result.groups] == [index == ringed_index for index in range(2)]


# contacted

def test_ring_without_contacts_fails(tmp_path):
    result = run(cases.ringed(case_path(tmp_path), layers=()))
    assert not result.passed
    assert "without licon" in result.groups[0].reason


def test_ring_without_mcons_fails(tmp_path):
    result = run(cases.ringed(case_path(tmp_path), layers=(tech.LICON,)))
    assert not result.passed
    assert "without mcon" in result.groups[0].reason


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_bare_side_fails(tmp_path, side):
    result = run(cases.ringed(case_path(tmp_path), bare=side))
    assert not result.passed
    assert "without licon" in result.groups[0].reason


@pytest.mark.parametrize("pitch, passes", [(guard_ring.MAX_GAP_UM, True), (guard_ring.MAX_GAP_UM + 0.005, False)])
def test_contact_pitch_limit(tmp_path, pitch, passes):
    result = run(cases.ringed(case_path(tmp_path), pitch=pitch))
    assert result.passed is passes, result.lines()


# group count

def test_nothing_marked_fails(tmp_path):
    result = run(cases.empty(case_path(tmp_path)))
    assert not result.passed
    assert "expected 1 marked groups, found 0" in result.reason


def test_fewer_groups_than_declared_fails(tmp_path):
    result = run(cases.ringed(case_path(tmp_path)), expect=2)
    assert not result.passed
    assert "found 1" in result.reason


def test_touching_marks_make_one_group(tmp_path):
    path = cases.touching_marks(case_path(tmp_path))
    assert run(path, expect=1).passed
    assert not run(path, expect=2).passed


def test_expect_below_one_fails(tmp_path):
    assert not run(cases.empty(case_path(tmp_path)), expect=0).passed


# unusable input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert not result.passed
    assert "no file" in result.reason


@pytest.mark.parametrize("how", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, how):
    result = run(cases.garbled(case_path(tmp_path), how))
    assert not result.passed
    assert result.groups == []


def test_missing_cell_fails(tmp_path):
    result = run(cases.ringed(case_path(tmp_path)), cell="nokit_top")
    assert not result.passed
    assert "no cell 'nokit_top'" in result.reason


# command line

def test_command_line_passes_clean_ring(tmp_path):
    path = cases.ringed(case_path(tmp_path))
    command = [sys.executable, "-m", "remlay.checks.guard_ring", str(path), "--cell", cases.CELL, "--expect", "1"]
    finished = subprocess.run(command, capture_output=True, text=True, timeout=60)
    lines = finished.stdout.splitlines()
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert lines[0].startswith("PASS p group at (2.000, 1.500) um")
    assert lines[-1] == "guard_ring: PASS"


def test_command_line_fails_missing_file(tmp_path, capsys):
    code = guard_ring.main([str(tmp_path / "absent.gds"), "--cell", cases.CELL, "--expect", "1"])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("guard_ring: FAIL (no file")
