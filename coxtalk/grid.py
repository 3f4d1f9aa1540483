# ----------------------------------------------------------------------
# grid.py  Table interpolation and grid refinement
# ----------------------------------------------------------------------

from bisect import bisect_right

import numpy as np

REFINE_PCT     = 2.5
REFINE_ABS_NS  = 0.001
MAX_PASSES     = 3
MAX_AXIS       = 13


class GridError(Exception):
    pass


def bilinear(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), inside its range only."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise GridError(f"table shape {values.shape} does not fit axes {len(index_1)} x {len(index_2)}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise GridError(f"point ({x}, {y}) lies outside the table")
    i = min(bisect_right(index_1, x) - 1, len(index_1) - 2)
    j = min(bisect_right(index_2, y) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def over_limit(interpolated, simulated, pct=REFINE_PCT, absolute=REFINE_ABS_NS):
    """True where interpolation misses by more than the larger of pct and absolute."""
    return abs(interpolated - simulated) > max(pct / 100 * abs(simulated), absolute)


def midpoint(a, b):
    return round(0.5 * (a + b), 12)


def check_points(index_1, index_2):
    """Edge midpoints in both axes and cell centres, each with the axes it would refine."""
    points = []
    for i, x in enumerate(index_1):
        for j in range(len(index_2) - 1):
            points.append(((x, midpoint(index_2[j], index_2[j + 1])), (2,)))
    for i in range(len(index_1) - 1):
        xm = midpoint(index_1[i], index_1[i + 1])
        for j, y in enumerate(index_2):
            points.append(((xm, y), (1,)))
        for j in range(len(index_2) - 1):
            points.append(((xm, midpoint(index_2[j], index_2[j + 1])), (1, 2)))
    return points


def grid_points(index_1, index_2):
    return [(x, y) for x in index_1 for y in index_2]


def refine_axes(index_1, index_2, tables, max_axis=MAX_AXIS):
    """One refinement check over every table sharing the axes.

    tables maps a name to a dict {(x, y): value} holding the grid and check points.
    Returns (new_index_1, new_index_2, misses) where misses lists (name, point, error, limit).
    """
    add_1, add_2, misses = set(), set(), []
    for (x, y), axes in check_points(index_1, index_2):
        for name, table in tables.items():
            grid = np.array([[table[(a, b)] for b in index_2] for a in index_1])
            interpolated = bilinear(index_1, index_2, grid, x, y)
            simulated = table[(x, y)]
            if over_limit(interpolated, simulated):
                limit = max(REFINE_PCT / 100 * abs(simulated), REFINE_ABS_NS)
                misses.append((name, (x, y), interpolated - simulated, limit))
                if 1 in axes:
                    add_1.add(x)
                if 2 in axes:
                    add_2.add(y)
    new_1 = sorted(set(index_1) | add_1)
    new_2 = sorted(set(index_2) | add_2)
    if len(new_1) > max_axis:
        new_1 = list(index_1)
    if len(new_2) > max_axis:
        new_2 = list(index_2)
    return new_1, new_2, misses
