# ----------------------------------------------------------------------
# grid.py  Table interpolation and grid refinement
# ----------------------------------------------------------------------

from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

REFINE_PCT     = 2.5
REFINE_ABS_NS  = 0.001
MAX_PASSES     = 4
MAX_AXIS       = 25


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


@dataclass
class Refinement:
    index_1: list
    index_2: list
    misses:  list = field(default_factory=list)    # (name, point, error, limit)
    dropped: str = ""


def misses_of(index_1, index_2, tables):
    """Check points over the limit, as (name, point, error, limit, axes)."""
    misses = []
    for name, table in tables.items():
        try:
            values = np.array([[table[(a, b)] for b in index_2] for a in index_1])
        except KeyError as error:
            raise GridError(f"{name}: grid point {error.args[0]} was not simulated") from None
        for point, axes in check_points(index_1, index_2):
            if point not in table:
                raise GridError(f"{name}: check point {point} was not simulated")
            interpolated = bilinear(index_1, index_2, values, *point)
            simulated = table[point]
            if over_limit(interpolated, simulated):
                limit = max(REFINE_PCT / 100 * abs(simulated), REFINE_ABS_NS)
                misses.append((name, point, interpolated - simulated, limit, axes))
    return misses


def refine_axes(index_1, index_2, tables, max_axis=MAX_AXIS):
    """One refinement check over every table sharing the axes.

    tables maps a name to a dict {(x, y): value} holding the grid and check points.
    An edge midpoint can be mended only through its own axis, a cell centre
    through either.  Where an axis has no room for all of its midpoints, the
    edge midpoints go first and then the centres with the largest error.  Where
    the edge midpoints alone outnumber the room, the table is dropped at once.
    """
    misses = misses_of(index_1, index_2, tables)
    axes = [list(index_1), list(index_2)]
    result = Refinement(index_1=axes[0], index_2=axes[1],
                        misses=[miss[:4] for miss in misses])
    if not misses:
        return result

    # failing intervals per axis
    wanted = ({}, {})
    needed = (set(), set())
    for _, (x, y), error, limit, marked in misses:
        for axis, value in ((1, x), (2, y)):
            if axis in marked:
                share = abs(error) / limit
                wanted[axis - 1][value] = max(share, wanted[axis - 1].get(value, 0.0))
                if len(marked) == 1:
                    needed[axis - 1].add(value)

    # early drop
    for axis in (0, 1):
        room = max_axis - len(axes[axis])
        if len(needed[axis]) > room:
            result.dropped = (f"{len(needed[axis])} failing intervals on index_{axis + 1}, "
                              f"room for {max(room, 0)} under the cap of {max_axis}")
            return result

    # edge midpoints, then the worst centres, up to the cap
    for axis in (0, 1):
        room = max_axis - len(axes[axis])
        ranked = sorted(wanted[axis], key=lambda value: (value not in needed[axis],
                                                          -wanted[axis][value], value))
        axes[axis] = sorted(set(axes[axis]) | set(ranked[:room]))
    result.index_1, result.index_2 = axes
    return result
