"""Common-centroid placement of integer unit counts on a grid."""

import numbers
from collections.abc import Sequence

import numpy as np

SPARE = -1


def _whole(value) -> bool:
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _pairs(rows: int, columns: int) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """Positions paired with their mirror through the centre, nearest the centre first.

    A self-symmetric position (the centre of an odd by odd grid) pairs with itself.
    """
    seen, pairs = set(), []
    for row in range(rows):
        for column in range(columns):
            if (row, column) in seen:
                continue
            mirror = (rows - 1 - row, columns - 1 - column)
            seen.update({(row, column), mirror})
            pairs.append(((row, column), mirror))

    def distance(pair):
        (row, column), _ = pair
        return ((2 * row - rows + 1) ** 2 + (2 * column - columns + 1) ** 2, row, column)

    return sorted(pairs, key=distance)


def common_centroid(counts: Sequence[int], columns: int) -> list[list[int]]:
    """Grid of element indices, bottom row first, SPARE where no unit goes.

    Units go in pairs mirrored through the grid's centre, so an element with
    an even count has its centroid exactly at the centre. The pairs are dealt
    from the centre outwards to the element furthest behind its share, which
    spreads every element from the centre to the edge. An element with an odd
    count takes the centre of an odd by odd grid if it is free, or else shares
    a mirrored pair with another odd element. Spare positions end up outermost
    with two exceptions. The centre of an odd by odd grid stays empty when no
    count is odd, and a lone unit that finds no odd partner is mirrored by a
    spare next to the centre.
    """
    if isinstance(counts, (str, bytes)) or not isinstance(counts, (Sequence, np.ndarray)) \
            or len(counts) == 0 or not all(_whole(count) and count >= 1 for count in counts):
        raise ValueError(f"unit counts {counts!r}: need a sequence of one or more whole numbers, "
                         "each 1 or more")
    if not _whole(columns) or columns < 1:
        raise ValueError(f"columns = {columns!r}: must be a whole number, 1 or more")
    counts = [int(count) for count in counts]
    columns = int(columns)
    total = sum(counts)
    rows = -(-total // columns)
    grid = [[SPARE] * columns for _ in range(rows)]
    pairs = _pairs(rows, columns)
    centre = [pair for pair in pairs if pair[0] == pair[1]]
    doubles = [pair for pair in pairs if pair[0] != pair[1]]

    remaining = list(counts)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if centre:
        row, column = centre[0][0]
        if odd:
            # the largest odd element takes the one self-symmetric spot
            first = max(odd, key=lambda index: (counts[index], -index))
            grid[row][column] = first
            remaining[first] -= 1
            odd.remove(first)

    # lone units of the other odd elements, two by two, nearest the centre
    for index in odd:
        remaining[index] -= 1
    lone_pairs = (len(odd) + 1) // 2
    needed = lone_pairs + sum(count // 2 for count in remaining)
    if needed > len(doubles):
        raise ValueError(f"unit counts {counts} do not fit {columns} columns as mirrored pairs; "
                         "add a column")
    for number, pair in enumerate(doubles[:lone_pairs]):
        (row, column), (mirror_row, mirror_column) = pair
        grid[row][column] = odd[2 * number]
        grid[mirror_row][mirror_column] = odd[2 * number + 1] if 2 * number + 1 < len(odd) else SPARE

    # the other pairs to the element furthest behind its share
    dealt = [0] * len(counts)
    shares = [max(count // 2, 1) for count in remaining]
    for pair in doubles[lone_pairs:needed]:
        wanting = [index for index in range(len(counts)) if remaining[index] >= 2]
        index = min(wanting, key=lambda i: (dealt[i] / shares[i], -remaining[i], i))
        for row, column in pair:
            grid[row][column] = index
        remaining[index] -= 2
        dealt[index] += 1
    return grid


def centroid_offset(grid: list[list[int]], index: int) -> tuple[float, float]:
    """Centroid of one element from the grid's centre, in unit pitches (x, y)."""
    places = [(row, column) for row, line in enumerate(grid)
              for column, value in enumerate(line) if value == index]
    if not places:
        raise ValueError(f"element {index} has no unit in the grid")
    rows, columns = len(grid), len(grid[0])
    x = sum(column for _, column in places) / len(places) - (columns - 1) / 2
    y = sum(row for row, _ in places) / len(places) - (rows - 1) / 2
    return x, y
