# ----------------------------------------------------------------------
# test_bound.py  Closed-form glitch bound against hand values
# ----------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from coxtalk.bound import BoundError, for_line, share_above, vmax

POINT = {"rd": 150.0, "rs": 37.0, "cx": 0.3e-12, "cv": 0.2e-12, "tr": 50e-12, "vdd": 1.8}


def close(value, rel=1e-12):
    # Drop the 1e-12 absolute floor of pytest.approx, which would pass any two values in s or F.
    return pytest.approx(value, rel=rel, abs=0.0)


# ----------------------------------------------------------------------
# Bound at one point
# ----------------------------------------------------------------------

def test_bound_by_hand():
    found = vmax(**POINT)
    tv = (150.0 + 37.0) * (0.3e-12 + 0.2e-12)
    assert found.tv == close(93.5e-12)
    expected = 1.8 * (150.0 + 37.0) * 0.3e-12 / 50e-12 * (1.0 - math.exp(-50e-12 / tv))
    assert found.peak == close(expected)
    assert found.peak == close(0.8364976, rel=1e-6)


def test_coupling_and_ground_caps_not_swapped():
    swapped = vmax(**{**POINT, "cx": 0.2e-12, "cv": 0.3e-12})
    assert swapped.peak == close(vmax(**POINT).peak * 0.2 / 0.3)


def test_slow_aggressor_limit():
    tr = 1000 * 93.5e-12
    found = vmax(**{**POINT, "tr": tr})
    assert found.peak == close(1.8 * 187.0 * 0.3e-12 / tr)


def test_fast_aggressor_limit():
    found = vmax(**{**POINT, "tr": 1e-6 * 93.5e-12})
    assert found.peak == close(1.8 * 0.3 / 0.5, rel=1e-5)


# ----------------------------------------------------------------------
# Bound of a coupled line
# ----------------------------------------------------------------------

LINE = SimpleNamespace(r=0.12, cg=0.05e-15, cc=0.08e-15, length_um=2000.0)
TERMINATIONS = SimpleNamespace(victim_ohm=150.0, victim_load=2e-15)


@pytest.mark.parametrize("location, rs", [(None, 120.0), (0.25, 60.0), (0.0, 0.0), (1.0, 240.0)])
def test_line_bound(location, rs):
    extra = {} if location is None else {"location": location}
    found = for_line(LINE, TERMINATIONS, 50e-12, 1.8, **extra)
    assert (found.rd, found.rs) == (150.0, close(rs))
    assert found.cx == close(0.16e-12)
    assert found.cv == close(0.102e-12)


@pytest.mark.parametrize("location", [-1e-6, 1.0 + 1e-6, math.nan])
def test_line_location_outside_length_fails(location):
    with pytest.raises(BoundError, match="not a share of the length"):
        for_line(LINE, TERMINATIONS, 50e-12, 1.8, location=location)


def test_line_without_coupling_fails():
    line = SimpleNamespace(r=0.12, cg=0.05e-15, length_um=2000.0)
    with pytest.raises(BoundError):
        for_line(line, TERMINATIONS, 50e-12, 1.8)


# ----------------------------------------------------------------------
# Share of points bounded
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bound, peak, share", [
    (0.2, 0.1, 1.0),
    (0.1, 0.2, 0.0),
    (0.2, -0.1, 1.0),
    (0.1, -0.2, 0.0),
    (-0.2, -0.1, 1.0),
    (0.1, -0.1, 0.0),
    (0.1 + 1e-6, -0.1, 1.0),
])
def test_share_above_single_point(bound, peak, share):
    assert share_above([bound], [peak]) == share


def test_share_above_over_several_points():
    assert share_above([0.2, 0.1, 0.3, 0.05], [0.15, -0.12, -0.25, 0.01]) == pytest.approx(0.75)


@pytest.mark.parametrize("bounds, peaks, message", [
    ([], [], "0 bounds against 0 peaks"),
    ([0.2, 0.1], [0.15], "2 bounds against 1 peaks"),
    ([0.2, math.nan], [0.15, 0.1], "not a number"),
    ([0.2], [math.nan], "not a number"),
    ([True], [0.15], "not a number"),
])
def test_share_above_bad_input_fails(bounds, peaks, message):
    with pytest.raises(BoundError, match=message):
        share_above(bounds, peaks)


# ----------------------------------------------------------------------
# Bad input to the bound
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("rd", 1e-9), ("rs", 0.0), ("cx", 0.0), ("cv", 1e-18),
                                         ("tr", 1e-15), ("vdd", 1e-3)])
def test_bound_just_inside_limits(name, value):
    assert vmax(**{**POINT, name: value}).peak >= 0.0


@pytest.mark.parametrize("name, value, message", [
    ("rd", -150.0, "positive"),
    ("rd", 0.0, "positive"),
    ("rs", -1e-9, "not negative"),
    ("cx", -1e-18, "not negative"),
    ("cv", 0.0, "positive"),
    ("tr", 0.0, "positive"),
    ("vdd", 0.0, "positive"),
    ("cx", math.nan, "Cx = nan is not a number"),
    ("tr", math.inf, "tr = inf is not a number"),
    ("vdd", "1.8", "VDD = '1.8' is not a number"),
    ("rs", None, "Rs = None is not a number"),
    ("rd", True, "Rd = True is not a number"),
])
def test_bound_bad_input_fails(name, value, message):
    with pytest.raises(BoundError, match=message):
        vmax(**{**POINT, name: value})
