# ----------------------------------------------------------------------
# laplace.py  Numerical inverse Laplace transform and linear responses
# ----------------------------------------------------------------------

import math

import numpy as np
from scipy import fft


class TransformError(Exception):
    pass


# Fourier series with damping along Re(s) = DAMPING / window, period twice the
# window. de Hoog's continued fraction is not used on it, because the line's
# delay term kept it 11 to 94 mV off at 4000 um (coxtalk design review, P7).
TERMS   = 4096
DAMPING = 8.0
STEP    = 0.25e-12          # s, output grid; crossings are interpolated on it


def abscissa(window, terms=TERMS):
    """Points of the series, sigma + j pi k / window for k below terms."""
    if not (isinstance(window, (int, float)) and math.isfinite(window) and window > 0):
        raise TransformError(f"window {window!r} s must be positive")
    if not (isinstance(terms, int) and terms >= 16):
        raise TransformError(f"term count {terms!r} must be an integer of at least 16")
    return DAMPING / window + 1j * np.pi * np.arange(terms) / window


def series(values, window, step=STEP):
    """Times and values on [0, window] from the transform's values at abscissa(window)."""
    values = np.array(values, dtype=complex)
    if values.ndim != 1 or values.size < 16:
        raise TransformError(f"transform values of shape {values.shape} are not a series")
    if not np.all(np.isfinite(values)):
        raise TransformError(f"transform is not finite over a {window:.4g} s window")
    if not (step > 0):
        raise TransformError(f"step {step!r} s must be positive")
    sigma = DAMPING / window
    values[0] *= 0.5

    # summed by FFT on a grid of at most step, zero padded
    points = grid_points(values.size, window, step)
    total = fft.ifft(values, n=points) * points
    time = np.arange(points) * (2.0 * window / points)
    keep = time <= window * (1.0 + 1e-12)
    time = time[keep]
    return time, np.exp(sigma * time) / window * total.real[keep]


def grid_points(terms, window, step):
    """Points of the FFT over the period of twice the window, at most step apart."""
    return max(2 * terms, 1 << math.ceil(math.log2(2.0 * window / step)))


def invert(transform, window, terms=TERMS, step=STEP):
    """Inverse transform of transform(s) on [0, window], with a fixed term count."""
    s = abscissa(window, terms)
    values = np.asarray(transform(s), dtype=complex)
    if values.shape != s.shape:
        raise TransformError(f"transform gave shape {values.shape} for {terms} terms")
    return series(values, window, step)


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def ramp(s, start, duration, swing):
    """Straight ramp of swing volts from start, 0 to 100% in duration."""
    if not (duration > 0):
        raise TransformError(f"ramp duration {duration!r} s must be positive")
    s = np.asarray(s, dtype=complex)
    return swing * (np.exp(-s * start) - np.exp(-s * (start + duration))) / (duration * s * s)


# ----------------------------------------------------------------------
# Linear drivers on both lines
# ----------------------------------------------------------------------

class LinearPair:
    """Far ends of a two-line network with ramps behind linear drivers.

    network(s) gives the far-end voltages per volt of near-end source as a
    2 by 2 matrix per point, victim first. The network is linear, so each
    source is transformed on its own and the far end is their sum.
    """

    def __init__(self, network, vdd, window, terms=TERMS, step=STEP):
        if not (vdd > 0):
            raise TransformError(f"supply {vdd!r} V must be positive")
        self.vdd = vdd
        self.window = window
        self.terms = terms
        self.step = step
        self.s = abscissa(window, terms)
        solution = np.asarray(network(self.s), dtype=complex)
        if solution.shape != self.s.shape + (2, 2):
            raise TransformError(f"network gave shape {solution.shape}, not {self.s.shape + (2, 2)}")
        self.solution = solution

    def far(self, line, victim_ramp=None, aggressor_ramp=None, level=0.0):
        """Far end of line 0 (victim) or 1 (aggressor) for ramps (start, duration, swing).

        level is that line's quiet rail, which reaches its far end unchanged
        because the receivers are capacitances.
        """
        if line not in (0, 1):
            raise TransformError(f"line {line!r} is neither 0 (victim) nor 1 (aggressor)")
        spectrum = np.zeros_like(self.s)
        for column, source in enumerate((victim_ramp, aggressor_ramp)):
            if source is not None:
                spectrum = spectrum + self.solution[:, line, column] * ramp(self.s, *source)
        time, value = series(spectrum, self.window, self.step)
        return time, value + level

    def victim(self, victim_ramp=None, aggressor_ramp=None, level=0.0):
        return self.far(0, victim_ramp, aggressor_ramp, level)

    def aggressor(self, victim_ramp=None, aggressor_ramp=None, level=0.0):
        return self.far(1, victim_ramp, aggressor_ramp, level)
