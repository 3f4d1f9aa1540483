# ----------------------------------------------------------------------
# test_grid.py  Interpolation and refinement limits
# ----------------------------------------------------------------------

import pytest

from coxtalk import grid

INDEX_1 = [0.01, 0.1, 1.0]
INDEX_2 = [0.001, 0.01, 0.1]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 11.0, 20.0]]


def test_bilinear_off_grid_both_axes():
    x, y = 0.055, 0.0055
    expected = 0.25 * (1.0 + 3.0 + 2.0 + 5.0)
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_last_interval():
    x, y = 0.1 + 0.75 * 0.9, 0.01 + 0.25 * 0.09
    u, v = 0.75, 0.25
    expected = (1 - u) * (1 - v) * 5.0 + u * (1 - v) * 11.0 + (1 - u) * v * 9.0 + u * v * 20.0
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_outside_fails():
    with pytest.raises(grid.GridError):
        grid.bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 0.01)


def test_bilinear_garbled_shape_fails():
    with pytest.raises(grid.GridError):
        grid.bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.05, 0.005)


@pytest.mark.parametrize("share, over", [(0.0249, False), (0.0251, True)])
def test_percent_limit(share, over):
    assert grid.over_limit(0.1 * (1 + share), 0.1) is over


@pytest.mark.parametrize("error_ps, over", [(0.99, False), (1.01, True)])
def test_absolute_limit(error_ps, over):
    assert grid.over_limit(0.01 + error_ps / 1000, 0.01) is over


def plane_table(index_1, index_2, errors=None):
    """A plane sampled on the grid and its check points, with errors added at given points."""
    table = {point: 0.1 + point[0] + point[1] for point in grid.grid_points(index_1, index_2)}
    for point, _ in grid.check_points(index_1, index_2):
        table[point] = 0.1 + point[0] + point[1]
    for point, error in (errors or {}).items():
        table[point] += error
    return table


def test_error_only_at_centre_refines_both_axes():
    refined = grid.refine_axes([0.0, 1.0], [0.0, 1.0],
                               {"delay": plane_table([0.0, 1.0], [0.0, 1.0], {(0.5, 0.5): 0.05})})
    assert refined.misses and not refined.dropped
    assert refined.index_1 == [0.0, 0.5, 1.0] and refined.index_2 == [0.0, 0.5, 1.0]


def test_linear_table_is_not_refined():
    refined = grid.refine_axes([0.0, 1.0], [0.0, 1.0], {"delay": plane_table([0.0, 1.0], [0.0, 1.0])})
    assert not refined.misses and refined.index_1 == [0.0, 1.0]


def test_missing_check_point_fails():
    table = plane_table([0.0, 1.0], [0.0, 1.0])
    del table[(0.5, 0.5)]
    with pytest.raises(grid.GridError):
        grid.refine_axes([0.0, 1.0], [0.0, 1.0], {"delay": table})


def test_missing_grid_point_fails():
    table = plane_table([0.0, 1.0], [0.0, 1.0])
    del table[(1.0, 0.0)]
    with pytest.raises(grid.GridError):
        grid.refine_axes([0.0, 1.0], [0.0, 1.0], {"delay": table})


# ----------------------------------------------------------------------
# Cap of 25 points per axis
# ----------------------------------------------------------------------

FULL = [float(k) for k in range(25)]
NEAR = [float(k) for k in range(24)]


def test_edge_midpoints_over_room_drop_at_once():
    errors = {(0.5, 0.0): 0.5, (1.5, 0.0): 0.5}
    refined = grid.refine_axes(NEAR, [0.0, 1.0], {"delay": plane_table(NEAR, [0.0, 1.0], errors)})
    assert refined.dropped.startswith("2 failing intervals on index_1, room for 1")
    assert refined.index_1 == NEAR


def test_edge_midpoints_within_room_all_added():
    errors = {(0.5, 0.0): 0.5}
    refined = grid.refine_axes(NEAR, [0.0, 1.0], {"delay": plane_table(NEAR, [0.0, 1.0], errors)})
    assert not refined.dropped and refined.index_1 == sorted(NEAR + [0.5])


def test_full_axis_with_one_edge_miss_drops():
    errors = {(0.5, 0.0): 0.5}
    refined = grid.refine_axes(FULL, [0.0, 1.0], {"delay": plane_table(FULL, [0.0, 1.0], errors)})
    assert refined.dropped.startswith("1 failing intervals on index_1, room for 0")


@pytest.mark.parametrize("first, second, taken", [(0.9, 0.3, 0.5), (0.3, 0.9, 1.5)])
def test_worst_centre_first_at_cap(first, second, taken):
    errors = {(0.5, 0.5): first, (1.5, 0.5): second}
    refined = grid.refine_axes(NEAR, [0.0, 1.0], {"delay": plane_table(NEAR, [0.0, 1.0], errors)})
    assert not refined.dropped
    assert refined.index_1 == sorted(NEAR + [taken])
    assert refined.index_2 == [0.0, 0.5, 1.0]


def test_edge_midpoint_goes_before_larger_centre():
    errors = {(0.5, 0.5): 5.0, (1.5, 0.0): 0.5}
    refined = grid.refine_axes(NEAR, [0.0, 1.0], {"delay": plane_table(NEAR, [0.0, 1.0], errors)})
    assert refined.index_1 == sorted(NEAR + [1.5])


def test_limits_of_the_plan():
    assert grid.MAX_PASSES == 4 and grid.MAX_AXIS == 25
