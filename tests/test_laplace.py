# ----------------------------------------------------------------------
# test_laplace.py  Inverse transform and linear responses
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from coxtalk.figures import coupled_delay, glitch
from coxtalk.laplace import TERMS, LinearPair, TransformError, invert, ramp, series
from coxtalk.measure import crossings
from coxtalk.modal import Line, Terminations, far_end

GLOBAL = Line(r=0.0185, l=0.5016e-12, m=0.2899e-12, cg=53.9e-18, cc=73.81e-18, length_um=4000.0)
ENDS = Terminations(150.0, 150.0, 2.4e-15, 2.4e-15)


# ----------------------------------------------------------------------
# Single RC
# ----------------------------------------------------------------------

def test_rc_step_crosses_half_at_ln2_rc():
    rc, start = 80e-12, 30e-12
    time, value = invert(lambda s: np.exp(-s * start) / (s * (1.0 + s * rc)), 1e-9)
    assert crossings(time, value, 0.5)[-1] - start == pytest.approx(math.log(2.0) * rc, abs=0.01e-12)
    assert np.max(np.abs(value[time < start - 5e-12])) < 1e-4


def test_ramp_through_unity_is_the_ramp():
    time, value = invert(lambda s: ramp(s, 20e-12, 50e-12, 1.8), 400e-12)
    middle = np.argmin(np.abs(time - 45e-12))
    assert value[middle] == pytest.approx(1.8 * (time[middle] - 20e-12) / 50e-12, abs=2e-3)
    assert value[-1] == pytest.approx(1.8, abs=2e-3)


@pytest.mark.parametrize("window, terms", [
    (100e-12, 16),          # 800 points of the step against 32 of the terms
    (4e-9, 4096),           # 32,000 points of the step against 8,192 of the terms
    (100e-12, 4096),        # the terms need more points than the step
])
def test_output_grid_is_never_coarser_than_its_step(window, terms):
    step = 0.25e-12
    time, value = invert(lambda s: 1.0 / s, window, terms=terms, step=step)
    assert time[0] == 0.0 and time.size == value.size
    assert np.max(np.diff(time)) <= step * (1.0 + 1e-9)
    assert time[-1] >= window - step


# ----------------------------------------------------------------------
# Term count
# ----------------------------------------------------------------------

def test_doubling_the_terms_moves_the_figures_less_than_a_fifth():
    network = lambda s: far_end(GLOBAL, ENDS, s)
    window = 3e-9
    results = []
    for terms in (TERMS, 2 * TERMS):
        pair = LinearPair(network, 1.8, window, terms=terms)
        time, value = pair.victim(aggressor_ramp=(20e-12, 50e-12, 1.8))
        noise = glitch(time, value, 0.0)
        time, value = pair.victim(victim_ramp=(20e-12, 50e-12, 1.8),
                                  aggressor_ramp=(20e-12, 50e-12, -1.8))
        delay = coupled_delay(time, value, 45e-12, 1.8, "rise")
        results.append((noise, delay, np.interp(np.linspace(0, window, 2001), time, value)))
    (first, delay, wave), (second, delay2, wave2) = results
    assert abs(first.peak - second.peak) < 3e-3
    assert abs(first.width - second.width) < max(0.01 * second.width, 0.4e-12)
    assert abs(delay.delay - delay2.delay) < max(0.01 * delay2.delay, 0.4e-12)
    assert np.max(np.abs(wave - wave2)) < 3e-3


# ----------------------------------------------------------------------
# Linear pair
# ----------------------------------------------------------------------

def test_quiet_level_reaches_the_far_end():
    pair = LinearPair(lambda s: far_end(GLOBAL, ENDS, s), 1.8, 3e-9)
    time, value = pair.victim(level=1.8)
    assert np.allclose(value, 1.8, atol=1e-9)


def test_aggressor_far_end_is_its_own_edge():
    pair = LinearPair(lambda s: far_end(GLOBAL, ENDS, s), 1.8, 3e-9)
    time, own = pair.aggressor(aggressor_ramp=(20e-12, 50e-12, 1.8))
    time, victim = pair.victim(aggressor_ramp=(20e-12, 50e-12, 1.8))
    assert own[-1] == pytest.approx(1.8, abs=2e-3)
    assert abs(victim[-1]) < 2e-3 and np.max(victim) > 0.1


def test_opposite_ramps_give_opposite_glitches():
    pair = LinearPair(lambda s: far_end(GLOBAL, ENDS, s), 1.8, 3e-9)
    _, rising = pair.victim(aggressor_ramp=(20e-12, 50e-12, 1.8))
    _, falling = pair.victim(aggressor_ramp=(20e-12, 50e-12, -1.8), level=1.8)
    assert np.allclose(rising, 1.8 - falling, atol=1e-9)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("window, terms", [(0.0, 64), (-1e-9, 64), (float("nan"), 64), (1e-9, 8),
                                           (1e-9, 64.0)])
def test_bad_window_or_terms(window, terms):
    with pytest.raises(TransformError):
        invert(lambda s: 1.0 / s, window, terms)


def test_transform_that_is_not_finite():
    with pytest.raises(TransformError, match="not finite"):
        invert(lambda s: np.where(s.imag > 1e12, np.inf, 1.0 / s), 1e-9)


def test_transform_of_wrong_shape():
    with pytest.raises(TransformError, match="shape"):
        invert(lambda s: np.ones(3), 1e-9)


def test_series_refuses_garbled_values():
    with pytest.raises(TransformError):
        series(np.ones((4, 4)), 1e-9)


def test_ramp_needs_a_duration():
    with pytest.raises(TransformError, match="duration"):
        ramp(np.array([1e9 + 0j]), 0.0, 0.0, 1.8)


def test_pair_refuses_a_network_of_wrong_shape():
    with pytest.raises(TransformError, match="shape"):
        LinearPair(lambda s: np.ones((len(s), 3, 3)), 1.8, 1e-9)


def test_pair_refuses_a_third_line():
    pair = LinearPair(lambda s: far_end(GLOBAL, ENDS, s), 1.8, 1e-9)
    with pytest.raises(TransformError, match="neither"):
        pair.far(2)
