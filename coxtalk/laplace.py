# ----------------------------------------------------------------------
# laplace.py  Numerical inverse Laplace transform and linear responses
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import fft, signal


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


# ----------------------------------------------------------------------
# Nonlinear holder on the quiet victim
# ----------------------------------------------------------------------

NEWTON_LIMIT     = 20
NEWTON_TOLERANCE = 1e-9         # V, last Newton update of a converged step
OVERSAMPLE       = 4            # kernel grid points a step
BLOCK            = 512          # steps whose history reaches later steps by one FFT


class HolderError(TransformError):
    pass


@dataclass(frozen=True)
class Port:
    """Victim near end left open, each row a function of s."""
    near:      np.ndarray       # near-end volts per volt of aggressor source
    impedance: np.ndarray       # ohm, into the near end with the holder capacitance
    far:       np.ndarray       # far-end volts per volt of aggressor source
    transfer:  np.ndarray       # ohm, far-end volts per ampere into the near end


def open_port(chain, aggressor_ohm, victim_load, aggressor_load, holder_capacitance, s):
    """The victim's open near end, the aggressor's source behind aggressor_ohm.

    The holder capacitance is a shunt at the victim's near end and each far end
    carries its receiver capacitance. The four responses share one 2 by 2
    system in the far-end voltages.
    """
    for name, value in (("aggressor driver", aggressor_ohm), ("victim load", victim_load),
                        ("aggressor load", aggressor_load),
                        ("holder capacitance", holder_capacitance)):
        if isinstance(value, bool) or not (isinstance(value, (int, float, np.floating))
                                           and math.isfinite(value)):
            raise HolderError(f"{name} {value!r} is not a number")
    if aggressor_ohm <= 0:
        raise HolderError(f"aggressor driver {aggressor_ohm:g} ohm must be positive")
    if victim_load < 0 or aggressor_load < 0 or holder_capacitance < 0:
        raise HolderError(f"capacitances must not be negative (victim load {victim_load:g} F, "
                          f"aggressor load {aggressor_load:g} F, holder {holder_capacitance:g} F)")
    s = np.asarray(s, dtype=complex)
    with np.errstate(over="ignore", invalid="ignore"):
        matrix = np.asarray(chain(s), dtype=complex)
    if matrix.shape != s.shape + (4, 4):
        raise HolderError(f"chain gave shape {matrix.shape}, not {s.shape + (4, 4)}")

    # near-end voltages and currents from the far-end voltages
    load = np.zeros(s.shape + (2, 2), dtype=complex)
    load[..., 0, 0] = s * victim_load
    load[..., 1, 1] = s * aggressor_load
    with np.errstate(over="ignore", invalid="ignore"):
        voltage = matrix[..., :2, :2] + matrix[..., :2, 2:] @ load
        current = matrix[..., 2:, :2] + matrix[..., 2:, 2:] @ load

        # the victim's injected current and the aggressor's source
        system = np.empty_like(voltage)
        system[..., 0, :] = current[..., 0, :] + (s * holder_capacitance)[..., None] * voltage[..., 0, :]
        system[..., 1, :] = voltage[..., 1, :] + aggressor_ohm * current[..., 1, :]
        if not np.all(np.isfinite(system)):
            raise HolderError(f"open port overflows at |s| up to {np.max(np.abs(s)):.3g}")
        far = np.linalg.inv(system)
        near = voltage @ far
    if not (np.all(np.isfinite(far)) and np.all(np.isfinite(near))):
        raise HolderError(f"open port is singular at |s| up to {np.max(np.abs(s)):.3g}")
    return Port(near=near[..., 0, 1], impedance=near[..., 0, 0], far=far[..., 0, 1],
                transfer=far[..., 0, 0])


def holder_table(holder):
    """(voltages, currents, capacitance, rail) of a holder, each checked."""
    try:
        voltages = np.array(holder.voltages, dtype=float)
        currents = np.array(holder.currents, dtype=float)
        capacitance, rail = holder.capacitance, holder.rail
    except (AttributeError, TypeError, ValueError) as error:
        raise HolderError(f"holder {holder!r} is not a current table ({error})") from None
    if voltages.ndim != 1 or voltages.shape != currents.shape or voltages.size < 2:
        raise HolderError(f"holder table needs equal rows of two points or more, "
                          f"not {voltages.shape} and {currents.shape}")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise HolderError("holder table holds values that are not finite")
    if np.any(np.diff(voltages) <= 0):
        step = int(np.argmax(np.diff(voltages) <= 0))
        raise HolderError(f"holder voltages do not increase at {voltages[step]:g} V "
                          f"(point {step + 1})")
    for name, value in (("capacitance", capacitance), ("rail", rail)):
        if isinstance(value, bool) or not (isinstance(value, (int, float, np.floating))
                                           and math.isfinite(value)):
            raise HolderError(f"holder {name} {value!r} is not a number")
    if capacitance < 0:
        raise HolderError(f"holder capacitance {capacitance:g} F is negative")
    if not voltages[0] <= rail <= voltages[-1]:
        raise HolderError(f"holder rail {rail:g} V lies outside its table "
                          f"({voltages[0]:g} to {voltages[-1]:g} V)")
    return voltages, currents, float(capacitance), float(rail)


@dataclass
class HolderResponse:
    time:       np.ndarray      # s
    near:       np.ndarray      # V, victim near end
    far:        np.ndarray      # V, victim far end
    current:    np.ndarray      # A, from the holder into the near end
    iterations: np.ndarray      # Newton iterations of each step, 0 at t = 0


class HolderGlitch:
    """The quiet victim held by a nonlinear holder at its near end.

    chain(s) gives the pair's four-port chain matrix. The near end is the
    aggressor's response at the open port plus the holder's current through
    the port's impedance. That convolution is stepped on a fixed grid with the
    current linear between steps, the trapezoidal rule, and each step is
    solved by Newton iteration on the holder's table. The far end takes the
    same current through the port's transfer.
    """

    def __init__(self, chain, aggressor_ohm, victim_load, aggressor_load, holder, window,
                 terms=TERMS, step=STEP):
        for name, value in (("window", window), ("step", step)):
            if isinstance(value, bool) or not (isinstance(value, (int, float))
                                               and math.isfinite(value) and value > 0):
                raise HolderError(f"{name} {value!r} s must be positive")
        self.voltages, _, capacitance, self.rail = holder_table(holder)
        self.holder = holder
        self.window, self.step = window, step

        # Every series takes as many terms as its grid has points over the
        # window, on a grid OVERSAMPLE times finer than the step. Fewer terms
        # blur the kernels' hat, which left a 4000 um glitch 8.5 ps narrow at
        # 4096 terms, and a grid no finer folds the hat's spectrum back, which
        # left a 200 um line with no holder capacitance 0.7 mV off, not 0.16 mV.
        if isinstance(terms, bool) or not (isinstance(terms, int) and terms >= 16):
            raise HolderError(f"term count {terms!r} must be an integer of at least 16")
        points = grid_points(terms, window, step)
        self.h = 2.0 * window / points
        self.terms = OVERSAMPLE * points // 2
        self.s = abscissa(window, self.terms)
        self.port = open_port(chain, aggressor_ohm, victim_load, aggressor_load, capacitance,
                              self.s)

        # The kernels are the responses to a hat of current two steps wide,
        # the current being linear between steps. Inverting Z(s) itself would
        # ring at t = 0, where the holder capacitance makes its impulse response
        # step to 1/C, and Z(s)/s^2 grows like t^2 and rings at the period's wrap.
        hat = (2.0 * np.sinh(self.s * self.h / 2.0)) ** 2 / (self.h * self.s * self.s)
        self.time, self.near_kernel = self.inverse(self.port.impedance * hat)
        _, self.far_kernel = self.inverse(self.port.transfer * hat)
        if not math.isclose(self.time[1] - self.time[0], self.h, rel_tol=1e-9):
            raise HolderError(f"series grid of {self.time[1] - self.time[0]:.4g} s is not "
                              f"the kernel's {self.h:.4g} s")

    def inverse(self, values):
        time, value = series(values, self.window, self.h / OVERSAMPLE)
        return time[::OVERSAMPLE], value[::OVERSAMPLE]

    def inside(self, voltage, when):
        if not self.voltages[0] <= voltage <= self.voltages[-1]:
            raise HolderError(f"victim near end at {when * 1e12:.3f} ps reaches {voltage:.4f} V, "
                              f"outside the holder's table ({self.voltages[0]:g} to "
                              f"{self.voltages[-1]:g} V)")

    def solve(self, level, voltage, when, rest):
        """Root of v = level + a0 (i(v) - rest) by Newton from voltage, with its iterations."""
        weight = self.near_kernel[0]
        for iteration in range(1, NEWTON_LIMIT + 1):
            self.inside(voltage, when)
            residual = voltage - level - weight * (float(self.holder.current(voltage)) - rest)
            derivative = 1.0 - weight * float(self.holder.slope(voltage))
            if not derivative > 0:
                raise HolderError(f"Newton step singular at {when * 1e12:.3f} ps, {voltage:.6f} V: "
                                  f"the holder's slope {self.holder.slope(voltage):.4g} S reaches "
                                  f"the port's one-step conductance {1.0 / weight:.4g} S")
            update = residual / derivative
            voltage -= update
            if abs(update) <= NEWTON_TOLERANCE:
                self.inside(voltage, when)
                return voltage, iteration
        raise HolderError(f"Newton iteration did not converge in {NEWTON_LIMIT} iterations at "
                          f"{when * 1e12:.3f} ps, last at {voltage:.6f} V "
                          f"(update {update * 1e3:.4g} mV)")

    def response(self, aggressor_ramp):
        """Near and far ends of the victim for an aggressor ramp (start, duration, swing)."""
        if not (isinstance(aggressor_ramp, tuple) and len(aggressor_ramp) == 3):
            raise HolderError(f"aggressor ramp {aggressor_ramp!r} is not (start, duration, swing)")
        start, duration, swing = aggressor_ramp
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in aggressor_ramp) or start < 0:
            raise HolderError(f"aggressor ramp {aggressor_ramp!r} needs finite numbers and a "
                              f"start at or after 0")
        spectrum = ramp(self.s, start, duration, swing)
        _, near_source = self.inverse(self.port.near * spectrum)
        _, far_source = self.inverse(self.port.far * spectrum)

        # The node rests at the rail, so the table's own current there is
        # taken as balanced before t = 0 and only the change is convolved.
        time, kernel = self.time, self.near_kernel
        count = time.size
        rest = float(self.holder.current(self.rail))
        change = np.zeros(count)
        near = np.full(count, self.rail)
        iterations = np.zeros(count, dtype=int)
        earlier = np.zeros(count)
        backward = kernel[::-1].copy()
        for first in range(1, count, BLOCK):
            last = min(first + BLOCK, count)
            for index in range(first, last):
                within = np.dot(change[first:index], backward[count - 1 - index + first:count - 1])
                level = self.rail + near_source[index] + earlier[index] + within
                near[index], iterations[index] = self.solve(level, near[index - 1], time[index], rest)
                change[index] = float(self.holder.current(near[index])) - rest

            # this block's current reaches every later step
            if last < count:
                reach = signal.fftconvolve(change[first:last], kernel[:count - first])
                earlier[last:] += reach[last - first:count - first]

        far = self.rail + far_source + signal.fftconvolve(change, self.far_kernel)[:count]
        return HolderResponse(time, near, far, change + rest, iterations)
