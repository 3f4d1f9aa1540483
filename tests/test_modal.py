# ----------------------------------------------------------------------
# test_modal.py  Even and odd modes and the ABCD model
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.linalg import expm

from coxtalk.modal import (Line, ModelError, Terminations, far_end, mode_abcd, mode_circuits,
                           modes, pair_chain, transfer)
from coxtalk.wires import LevelTable, Spacing, WireTable

# made-up pairs near the tt values of the three levels, per um
LINES = {
    20.0:   Line(r=1.2, l=0.57e-12, m=0.40e-12, cg=46e-18, cc=113e-18, length_um=20.0),
    200.0:  Line(r=0.17, l=0.55e-12, m=0.38e-12, cg=47e-18, cc=106e-18, length_um=200.0),
    4000.0: Line(r=0.019, l=0.50e-12, m=0.29e-12, cg=54e-18, cc=74e-18, length_um=4000.0),
}


def per_um_system(line, s):
    """d/dx [V; I] = -K [V; I] of the coupled pair, per um."""
    z = np.array([[line.r + s * line.l, s * line.m], [s * line.m, line.r + s * line.l]])
    y = s * np.array([[line.cg + line.cc, -line.cc], [-line.cc, line.cg + line.cc]])
    system = np.zeros((4, 4), dtype=complex)
    system[:2, 2:] = z
    system[2:, :2] = y
    return system


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

def test_modes_take_sum_and_difference():
    line = Line(r=1.0, l=5e-13, m=2e-13, cg=4e-17, cc=1e-17, length_um=10.0)
    even, odd = modes(line)
    assert (even.l, even.c) == (pytest.approx(7e-13), pytest.approx(4e-17))
    assert (odd.l, odd.c) == (pytest.approx(3e-13), pytest.approx(6e-17))
    assert even.r == odd.r == 1.0


@pytest.mark.parametrize("length", sorted(LINES))
def test_four_port_equals_matrix_exponential(length):
    line = LINES[length]
    s = 2e9 + 2j * math.pi * 3e9
    exact = expm(per_um_system(line, s) * line.length_um)
    chain = pair_chain(line, np.array([s]))[0]
    assert np.max(np.abs(chain - exact)) <= 1e-9 * np.max(np.abs(exact))


def test_lossless_quarter_wave():
    mode = modes(Line(r=0.0, l=4e-13, m=1e-13, cg=5e-17, cc=2e-17, length_um=1000.0))[0]
    velocity = 1.0 / math.sqrt(mode.l * mode.c)          # um/s
    frequency = velocity / (4.0 * 1000.0)
    a, b, c, d = mode_abcd(mode, np.array([2j * math.pi * frequency]), 1000.0)
    z0 = math.sqrt(mode.l / mode.c)
    assert abs(a[0]) < 1e-12 and abs(d[0]) < 1e-12
    assert b[0] == pytest.approx(1j * z0, rel=1e-12)
    assert c[0] == pytest.approx(1j / z0, rel=1e-12)


# ----------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------

@pytest.mark.parametrize("length", sorted(LINES))
def test_equal_terminations_give_the_mode_circuits(length):
    line = LINES[length]
    s = np.array([5e9 + 2j * math.pi * f for f in (1e8, 2e9, 3e10)])
    solution = far_end(line, Terminations(150.0, 150.0, 2e-15, 2e-15), s)
    even, odd = mode_circuits(line, 150.0, 2e-15, s)
    assert np.allclose(solution[:, 0, 0], (even + odd) / 2, rtol=1e-10, atol=0)
    assert np.allclose(solution[:, 0, 1], (even - odd) / 2, rtol=1e-10, atol=0)
    assert np.allclose(solution[:, 1, 1], (even + odd) / 2, rtol=1e-10, atol=0)


def test_unequal_drivers_leave_the_mode_circuits():
    line = LINES[200.0]
    s = np.array([5e9 + 2j * math.pi * 2e9])
    solution = far_end(line, Terminations(150.0, 50.0, 2e-15, 2e-15), s)
    even, odd = mode_circuits(line, 150.0, 2e-15, s)
    assert abs(solution[0, 0, 1] - (even - odd)[0] / 2) > 1e-3 * abs(solution[0, 0, 1])


def test_far_end_settles_at_its_source():
    solution = far_end(LINES[4000.0], Terminations(150.0, 50.0, 2e-15, 3e-15), np.array([1e3]))
    assert np.allclose(solution[0], np.eye(2), atol=1e-5)


def test_transfer_against_two_port_by_hand():
    # lone line, Cc = 0 and M = 0, at one frequency
    line = Line(r=0.5, l=4e-13, m=0.0, cg=5e-17, cc=0.0, length_um=300.0)
    frequency, driver, load = 2e9, 100.0, 3e-15
    s = 2j * math.pi * frequency
    gamma = np.sqrt((line.r + s * line.l) * s * line.cg)
    z0 = (line.r + s * line.l) / gamma
    a, b = np.cosh(gamma * 300.0), z0 * np.sinh(gamma * 300.0)
    c = np.sinh(gamma * 300.0) / z0
    expected = 1.0 / (a + b * s * load + driver * (c + a * s * load))
    coupled, own = transfer(line, Terminations(driver, driver, load, load), [frequency])
    assert own[0] == pytest.approx(expected, rel=1e-12)
    assert abs(coupled[0]) < 1e-15


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"r": -0.1}, {"m": 0.6e-12}, {"m": -0.1e-12}, {"cg": 0.0},
                                     {"cc": -1e-18}, {"length_um": 0.0}, {"l": float("nan")}])
def test_bad_line_is_refused(changes):
    values = dict(r=1.0, l=0.5e-12, m=0.3e-12, cg=4e-17, cc=1e-16, length_um=20.0)
    values.update(changes)
    with pytest.raises(ModelError):
        Line(**values)


def test_negative_resistance_names_itself():
    with pytest.raises(ModelError, match="negative resistance"):
        Line(r=-1e-3, l=0.5e-12, m=0.3e-12, cg=4e-17, cc=1e-16, length_um=20.0)


@pytest.mark.parametrize("values", [(0.0, 150.0, 1e-15, 1e-15), (150.0, -1.0, 1e-15, 1e-15),
                                    (150.0, 150.0, -1e-15, 1e-15), (150.0, float("inf"), 0, 0)])
def test_bad_terminations_are_refused(values):
    with pytest.raises(ModelError):
        Terminations(*values)


@pytest.mark.parametrize("frequencies", [[0.0], [-1e9], [float("nan")], []])
def test_bad_frequencies_are_refused(frequencies):
    with pytest.raises(ModelError):
        transfer(LINES[20.0], Terminations(150.0, 150.0, 1e-15, 1e-15), frequencies)


def test_overflow_is_an_error():
    with pytest.raises(ModelError, match="overflows"):
        far_end(LINES[4000.0], Terminations(150.0, 150.0, 1e-15, 1e-15), np.array([1e18 + 0j]))


def small_table():
    spacing = Spacing(1.0, 0.14, 0.14, 46e-18, 113e-18, 0.57e-12, 0.40e-12, 0.0, 0.0)
    level = LevelTable("local", 20.0, "met1", 0.14, 0.14, 0.005, 1.38, 4.0, 1.2, 0.9, [spacing])
    return WireTable("tt_025C_1v80", "sky130hd", 25.0, "typical", "typical", "ngspice()", [level])


def test_line_from_table():
    line = Line.from_table(small_table(), "local", 0.14)
    assert (line.r, line.cc, line.length_um) == (1.2, 113e-18, 20.0)


@pytest.mark.parametrize("level, spacing, message", [("local", 0.2, "no spacing 0.2 um"),
                                                     ("met4", 0.14, "no level or layer 'met4'")])
def test_absent_spacing_or_level_is_an_error(level, spacing, message):
    with pytest.raises(ModelError, match=message):
        Line.from_table(small_table(), level, spacing)
