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


def flat_table(index_1, index_2, centre_error=0.0):
    table = {}
    for x in index_1 + [grid.midpoint(a, b) for a, b in zip(index_1, index_1[1:])]:
        for y in index_2 + [grid.midpoint(a, b) for a, b in zip(index_2, index_2[1:])]:
            table[(x, y)] = 0.1 + x + y
    centre = (grid.midpoint(index_1[0], index_1[1]), grid.midpoint(index_2[0], index_2[1]))
    table[centre] += centre_error
    return table


def test_error_only_at_centre_refines_both_axes():
    new_1, new_2, misses = grid.refine_axes([0.0, 1.0], [0.0, 1.0], {"delay": flat_table([0.0, 1.0], [0.0, 1.0], 0.05)})
    assert misses and new_1 == [0.0, 0.5, 1.0] and new_2 == [0.0, 0.5, 1.0]


def test_linear_table_is_not_refined():
    new_1, new_2, misses = grid.refine_axes([0.0, 1.0], [0.0, 1.0], {"delay": flat_table([0.0, 1.0], [0.0, 1.0])})
    assert not misses and new_1 == [0.0, 1.0]


def test_axis_cap_keeps_table_over():
    axis = [float(k) for k in range(13)]
    table = flat_table(axis, [0.0, 1.0], 0.5)
    new_1, new_2, misses = grid.refine_axes(axis, [0.0, 1.0], {"delay": table})
    assert misses and new_1 == axis
