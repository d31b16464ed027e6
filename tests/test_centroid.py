"""common_centroid and centroid_offset: counts, symmetry, spares and refused input."""

import itertools
import math

import numpy as np
import pytest

from remlay.primitives.centroid import SPARE, centroid_offset, common_centroid


def places(grid, value):
    return [(row, column) for row, line in enumerate(grid) for column, item in enumerate(line) if item == value]


def distance(grid, place):
    """From the grid's centre, in pitches."""
    rows, columns = len(grid), len(grid[0])
    row, column = place
    return math.hypot(column - (columns - 1) / 2, row - (rows - 1) / 2)


CASES = ([(counts, columns) for counts in itertools.product(range(1, 6), repeat=2)
          for columns in range(1, sum(counts) + 1)]
         + [(counts, columns) for counts in [(1, 1, 1), (2, 4, 2), (5, 3, 1), (3, 3, 3), (4, 19, 1, 2, 4, 8)]
            for columns in range(1, sum(counts) + 1)])


# shape and counts

@pytest.mark.parametrize("counts, columns", CASES, ids=str)
def test_every_unit_is_placed_once(counts, columns):
    grid = common_centroid(counts, columns)
    total = sum(counts)
    assert len(grid) == math.ceil(total / columns)
    assert all(len(line) == columns for line in grid)
    for index, count in enumerate(counts):
        assert len(places(grid, index)) == count
    assert len(places(grid, SPARE)) == len(grid) * columns - total


@pytest.mark.parametrize("counts, columns", CASES, ids=str)
def test_even_counts_are_centred_exactly(counts, columns):
    grid = common_centroid(counts, columns)
    for index, count in enumerate(counts):
        if count % 2 == 0:
            assert centroid_offset(grid, index) == (0.0, 0.0)


@pytest.mark.parametrize("counts, columns", [case for case in CASES if sum(c % 2 for c in case[0]) <= 2],
                         ids=str)
def test_lone_units_sit_nearest_the_centre(counts, columns):
    # an odd count is off centre only by its one unpaired unit, placed as near the centre as the grid allows
    grid = common_centroid(counts, columns)
    nearest = min(distance(grid, place) for place in places(grid, SPARE) + [
        place for index in range(len(counts)) for place in places(grid, index)] if distance(grid, place) > 0)
    for index, count in enumerate(counts):
        if count % 2:
            x, y = centroid_offset(grid, index)
            assert math.hypot(x, y) * count in (pytest.approx(0.0), pytest.approx(nearest))


# totals odd and even

def test_even_total_on_two_rows():
    grid = common_centroid((4, 4), 4)
    assert len(grid) == 2
    assert SPARE not in grid[0] + grid[1]
    assert centroid_offset(grid, 0) == centroid_offset(grid, 1) == (0.0, 0.0)


def test_one_row_interleaves():
    assert common_centroid((4, 4), 8) == [[1, 0, 1, 0, 0, 1, 0, 1]]


def test_odd_total_takes_the_centre():
    grid = common_centroid((2, 3, 4), 3)
    assert grid[1][1] == 1
    assert [centroid_offset(grid, index) for index in range(3)] == [(0.0, 0.0)] * 3


def test_odd_total_without_a_centre():
    # 3 + 4 units on a 2 x 4 grid: the lone unit is mirrored by the spare
    grid = common_centroid((3, 4), 4)
    assert len(places(grid, SPARE)) == 1
    spare = places(grid, SPARE)[0]
    lone = (1 - spare[0], 3 - spare[1])
    assert grid[lone[0]][lone[1]] == 0
    assert centroid_offset(grid, 1) == (0.0, 0.0)


# unequal counts, both orders

@pytest.mark.parametrize("counts", [(5, 3, 1), (1, 3, 5), (3, 5, 1), (1, 5, 3)])
def test_largest_odd_count_takes_the_centre(counts):
    grid = common_centroid(counts, 3)
    assert grid[1][1] == counts.index(5)
    assert centroid_offset(grid, counts.index(5)) == (0.0, 0.0)


def test_equal_odd_counts_give_the_centre_to_the_first():
    assert common_centroid((3, 3, 3), 3)[1][1] == 0


@pytest.mark.parametrize("counts, columns", [((3, 5), 4), ((1, 3), 2), ((2, 6), 4), ((1, 19), 5), ((6, 3), 3)])
def test_order_of_counts_does_not_change_the_offsets(counts, columns):
    forward = common_centroid(counts, columns)
    backward = common_centroid(counts[::-1], columns)
    for index in range(len(counts)):
        ahead = centroid_offset(forward, index)
        behind = centroid_offset(backward, len(counts) - 1 - index)
        assert math.hypot(*ahead) == pytest.approx(math.hypot(*behind))


# spares

@pytest.mark.parametrize("counts, columns", [((2, 2), 3), ((4,), 3), ((1, 1), 4), ((2, 2, 2), 4),
                                             ((1, 1, 2), 3), ((4, 2), 4)])
def test_spares_are_outermost(counts, columns):
    grid = common_centroid(counts, columns)
    spares = places(grid, SPARE)
    assert spares
    units = [place for index in range(len(counts)) for place in places(grid, index)]
    assert min(distance(grid, place) for place in spares) >= max(distance(grid, place) for place in units)


@pytest.mark.parametrize("counts, columns", [((2,), 5), ((2, 2), 5), ((2, 4, 2), 3)])
def test_centre_of_odd_grid_stays_empty_without_an_odd_count(counts, columns):
    grid = common_centroid(counts, columns)
    rows = len(grid)
    assert grid[rows // 2][columns // 2] == SPARE


def test_lone_unit_without_partner_is_mirrored_by_a_spare():
    assert common_centroid((3,), 4) == [[0, 0, SPARE, 0]]


def test_more_columns_than_units():
    grid = common_centroid((1, 1), 5)
    assert len(grid) == 1
    assert len(places(grid, SPARE)) == 3


# input

def test_numpy_input_is_accepted():
    assert common_centroid(np.array([4, 4]), np.int64(8)) == common_centroid((4, 4), 8)
    assert common_centroid([np.int32(2), np.int64(3)], 5) == common_centroid((2, 3), 5)


BAD_COUNTS = [(), [], (0, 2), (2, -1), (2.5,), (2.0, 2), ("3",), (True, 2), "44", b"44", 3, None,
              np.array([]), np.array([[1, 2]])]


@pytest.mark.parametrize("counts", BAD_COUNTS, ids=repr)
def test_bad_counts(counts):
    with pytest.raises(ValueError, match="unit counts"):
        common_centroid(counts, 2)


@pytest.mark.parametrize("columns", [0, -1, 2.0, True, None, "2"], ids=repr)
def test_bad_columns(columns):
    with pytest.raises(ValueError, match="columns"):
        common_centroid((2, 2), columns)


# centroid_offset

def test_offset_of_a_hand_made_grid():
    grid = [[0, 0, 1], [SPARE, 1, 1]]
    assert centroid_offset(grid, 0) == (-0.5, -0.5)
    assert centroid_offset(grid, 1) == pytest.approx((2 / 3, 1 / 6))


def test_offset_of_a_missing_element():
    with pytest.raises(ValueError, match="element 2 has no unit"):
        centroid_offset([[0, 1]], 2)
