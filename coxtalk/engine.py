# ----------------------------------------------------------------------
# engine.py  Coupled pair stepped with stage models
# ----------------------------------------------------------------------

import math
import time as clock
from dataclasses import dataclass, field

import numpy as np
from scipy import fft

from .laplace import TERMS, TransformError, abscissa, series
from .stages import TABLES, Stage, StageError

PORTS = ("victim_near", "aggressor_near", "victim_far", "aggressor_far")
DRIVERS = ("victim", "aggressor")

NEWTON_LIMIT     = 20
# V, last Newton update of a converged step. It was 1e-9 V until step 5a3, which loosened it
# with the longer step; Cell drivers against the cells, section 7, runs the full
# evaluation's figures again at 1e-9 V and a 0.5 ps step.
NEWTON_TOLERANCE = 1e-6
# Sixteen kernel points a step, because four left the first step of a near-capacitive
# line's kernel 2.2e-4 under h/C and a 200 um glitch 0.7 to 1 mV off the Laplace engine.
OVERSAMPLE       = 16
BLOCK            = 512          # steps whose history reaches later steps by one FFT
# s. It was 0.5 ps until step 5a3, which cut the steps by four; the page's doubled run takes
# half of it, and its run before the cuts 0.5 ps.
STEP             = 2e-12
TABLE_SLACK      = 1e-12        # V, rounding allowed past a table's last point


class EngineError(Exception):
    pass


def number_ok(value):
    return (isinstance(value, (int, float, np.floating)) and not isinstance(value, bool)
            and math.isfinite(value))


# ----------------------------------------------------------------------
# Four-port kernels of the line
# ----------------------------------------------------------------------

def port_impedance(chain, s):
    """Impedance matrix of the four ports (near victim, near aggressor, far victim, far
    aggressor) with every port open, from the chain matrix.

    The far-to-near block is taken as the transpose of the near-to-far one, which the
    line's reciprocity gives, because A C^-1 D - B cancels to rounding on a long line.
    """
    s = np.asarray(s, dtype=complex)
    with np.errstate(over="ignore", invalid="ignore"):
        matrix = np.asarray(chain(s), dtype=complex)
    if matrix.shape != s.shape + (4, 4):
        raise EngineError(f"chain gave shape {matrix.shape}, not {s.shape + (4, 4)}")
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        a, c, d = matrix[..., :2, :2], matrix[..., 2:, :2], matrix[..., 2:, 2:]
        inverse = np.linalg.inv(c)
        impedance = np.empty(s.shape + (4, 4), dtype=complex)
        impedance[..., :2, :2] = a @ inverse
        impedance[..., :2, 2:] = np.swapaxes(inverse, -1, -2)
        impedance[..., 2:, :2] = inverse
        impedance[..., 2:, 2:] = inverse @ d
    if not np.all(np.isfinite(impedance)):
        raise EngineError(f"port impedance is not finite at |s| up to {np.max(np.abs(s)):.3g}")
    return impedance


@dataclass
class Kernels:
    """Port voltages, [time, port, port], of a hat of current two steps wide at each port,
    the current being linear between steps."""
    time:   np.ndarray
    step:   float
    values: np.ndarray
    terms:  int
    window: float


def kernels(chain, window, step=STEP, terms=TERMS):
    """Kernels of a line on a grid of exactly step over at least window.

    The series runs over a power of two of steps, at least twice terms, so the window
    grows to fit and every window of one step shares its grid. Each series takes as many
    terms as its grid has points, on a grid OVERSAMPLE times finer than the step, because
    fewer terms blur the hat and a grid no finer folds its spectrum back.
    """
    for name, value in (("window", window), ("step", step)):
        if not (number_ok(value) and value > 0):
            raise EngineError(f"{name} {value!r} s must be positive")
    if isinstance(terms, bool) or not (isinstance(terms, int) and terms >= 16):
        raise EngineError(f"term count {terms!r} must be an integer of at least 16")
    points = max(2 * terms, 1 << math.ceil(math.log2(2.0 * window / step)))
    window = points * step / 2.0
    count = OVERSAMPLE * points // 2
    s = abscissa(window, count)
    hat = (2.0 * np.sinh(s * step / 2.0)) ** 2 / (step * s * s)
    impedance = port_impedance(chain, s) * hat[:, None, None]
    values = None
    for row in range(4):
        for column in range(row, 4):
            try:
                time, value = series(impedance[:, row, column], window, step / OVERSAMPLE)
            except TransformError as error:
                raise EngineError(str(error)) from None
            time, value = time[::OVERSAMPLE], value[::OVERSAMPLE]
            if values is None:
                values = np.empty((time.size, 4, 4))
            values[:, row, column] = values[:, column, row] = value
    if not math.isclose(time[1] - time[0], step, rel_tol=1e-9):
        raise EngineError(f"series grid of {time[1] - time[0]:.4g} s is not the step's "
                          f"{step:.4g} s")
    return Kernels(time, step, values, count, window)


# ----------------------------------------------------------------------
# Stages on the pair
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """An input held at start, or a straight edge to end of full duration crossing its
    midpoint at half (s)."""
    start:    float
    end:      float = None
    half:     float = 0.0
    duration: float = 0.0

    def __post_init__(self):
        if self.end is None:
            object.__setattr__(self, "end", self.start)
        for name in ("start", "end", "half", "duration"):
            if not number_ok(getattr(self, name)):
                raise EngineError(f"input {name} {getattr(self, name)!r} is not a number")
        if self.end != self.start:
            if not self.duration > 0:
                raise EngineError(f"input edge of {self.duration!r} s must take some time")
            if self.half - self.duration / 2.0 < 0:
                raise EngineError(f"input edge would start at {self.half - self.duration / 2:g} s, "
                                  f"before the run")

    def at(self, time):
        if self.end == self.start:
            return np.full(np.shape(time), float(self.start))
        begin = self.half - self.duration / 2.0
        return np.interp(time, [begin, begin + self.duration], [self.start, self.end])


@dataclass(frozen=True)
class Use:
    stage:   Stage
    source:  str            # driver input of the stage, "" where a node drives it
    input:   int            # node index, -1 for a source
    output:  int
    role:    str


@dataclass
class Pair:
    """The pair's stages: each driver's stages at its near end, the receiver's first stage
    at each far end, whose output carries load (F)."""
    victim:    list
    aggressor: list
    receiver:  Stage
    load:      float
    nodes:     list = field(default_factory=list)
    uses:      list = field(default_factory=list)

    def __post_init__(self):
        if not (number_ok(self.load) and self.load >= 0):
            raise EngineError(f"receiver load {self.load!r} F must not be negative")
        self.nodes = list(PORTS)
        for role, stages, port in (("victim", self.victim, 0), ("aggressor", self.aggressor, 1)):
            if len(stages) not in (1, 2) or not all(isinstance(stage, Stage) for stage in stages):
                raise EngineError(f"{role} driver needs one or two stages")
            if len(stages) == 1:
                self.uses.append(Use(stages[0], role, -1, port, role))
            else:
                self.nodes.append(f"{role}_node")
                node = len(self.nodes) - 1
                self.uses += [Use(stages[0], role, -1, node, role),
                              Use(stages[1], "", node, port, role)]
        if not isinstance(self.receiver, Stage):
            raise EngineError("receiver needs a stage")
        for role, port in (("victim", 2), ("aggressor", 3)):
            self.nodes.append(f"{role}_rx")
            self.uses.append(Use(self.receiver, "", port, len(self.nodes) - 1, f"{role} receiver"))
        first = self.uses[0].stage
        for use in self.uses:
            if not (np.array_equal(use.stage.inputs, first.inputs)
                    and np.array_equal(use.stage.outputs, first.outputs)):
                raise EngineError(f"{use.stage.name}: its grid is not that of {first.name}; "
                                  f"every stage of a pair must share one grid")
            if use.stage.vdd != first.vdd:
                raise EngineError(f"{use.stage.name}: supply {use.stage.vdd:g} V, not "
                                  f"{first.vdd:g} V")

    @property
    def vdd(self):
        return self.uses[0].stage.vdd

    def resting(self, inputs):
        """Node voltages at rest with the driver inputs at the given levels, [run, node]."""
        rows = []
        for levels in inputs:
            values = np.zeros(len(self.nodes))
            for use in self.uses:
                if use.source:
                    vin = levels[DRIVERS.index(use.source)]
                else:
                    vin = values[use.input]
                values[use.output] = rail(use.stage, vin)
                if use.output in (0, 1):
                    values[use.output + 2] = values[use.output]
            rows.append(values)
        return np.array(rows)


def rail(stage, vin):
    """Output voltage of zero current at a held input, on the table's own interpolation."""
    try:
        return stage.rail(float(vin))
    except StageError as error:
        raise EngineError(str(error)) from None


# ----------------------------------------------------------------------
# Stepped response
# ----------------------------------------------------------------------

@dataclass
class Response:
    time:       np.ndarray          # s
    nodes:      list
    values:     np.ndarray          # V, [run, time, node]
    iterations: np.ndarray          # Newton iterations of each step, the most over the runs
    seconds:    float

    def wave(self, run, node):
        return self.time, self.values[run, :, self.nodes.index(node)]


class Engine:
    """The pair's four ports on the line's kernels, with the stages attached there and at
    their internal nodes, stepped on a fixed grid by the trapezoidal rule. Each step solves
    the port and node voltages of every run at once by Newton iteration on the tables."""

    def __init__(self, chain, pair, window, step=STEP, terms=TERMS, where="point",
                 tolerance=NEWTON_TOLERANCE, limit=NEWTON_LIMIT):
        if not isinstance(pair, Pair):
            raise EngineError(f"{where}: the stages must be a Pair, not {type(pair).__name__}")
        if not (number_ok(tolerance) and tolerance > 0):
            raise EngineError(f"{where}: Newton tolerance {tolerance!r} V must be positive")
        if isinstance(limit, bool) or not (isinstance(limit, int) and limit >= 1):
            raise EngineError(f"{where}: Newton limit {limit!r} must be a whole number of at "
                              f"least 1")
        self.pair = pair
        self.where = where
        self.tolerance = float(tolerance)
        self.limit = limit
        self.chain = chain
        self.terms = terms
        self.kernels = kernels(chain, window, step, terms)
        self.h = self.kernels.step

        # bilinear coefficients of every cell of every table, [use, input, output, term, table]
        uses = pair.uses
        self.inputs = uses[0].stage.inputs
        self.outputs = uses[0].stage.outputs
        if TABLES != ("current", "miller_charge", "output_charge", "input_charge"):
            raise EngineError(f"stage tables {TABLES} are not in the engine's order")
        grids = np.stack([np.stack([np.asarray(getattr(use.stage, name)) for name in TABLES],
                                   axis=-1) for use in uses])
        a, b = grids[:, :-1, :-1], grids[:, 1:, :-1]
        c, d = grids[:, :-1, 1:], grids[:, 1:, 1:]
        self.coefficients = np.stack([a, b - a, c - a, a - b - c + d], axis=3).reshape(
            len(uses) * (len(self.inputs) - 1) * (len(self.outputs) - 1), 4, len(TABLES))
        self.widths = np.diff(self.inputs)
        self.heights = np.diff(self.outputs)
        self.cells = (len(self.inputs) - 1, len(self.outputs) - 1)
        self.use_offset = np.arange(len(uses)) * self.cells[0] * self.cells[1]

        # incidence of each use's output and driving node
        count = len(pair.nodes)
        self.out = np.zeros((len(uses), count))
        self.into = np.zeros((len(uses), count))
        for number, use in enumerate(uses):
            self.out[number, use.output] = 1.0
            if use.input >= 0:
                self.into[number, use.input] = 1.0
        self.input_index = np.array([count + DRIVERS.index(use.source) if use.source
                                     else use.input for use in uses])
        self.output_index = np.array([use.output for use in uses])
        self.capacitance = np.zeros(count)
        for node, name in enumerate(pair.nodes):
            if name.endswith("_rx"):
                self.capacitance[node] = pair.load
        self.fixed = np.diag(self.capacitance)

        # products of incidences, flattened for one matrix product a step
        def outer(first, second):
            return (first[:, :, None] * second[:, None, :]).reshape(len(uses), count * count)
        self.current_parts = np.concatenate([outer(self.out, self.into),
                                             outer(self.out, self.out)])
        self.charge_parts = np.concatenate([outer(self.out, self.into), outer(self.out, self.out),
                                            outer(self.into, self.into),
                                            outer(self.into, self.out)])

    def interval(self, axis, values, side, when, labels):
        index = np.searchsorted(axis, values, side="right") - 1
        if index.min() >= 0 and index.max() <= len(axis) - 2:
            return index
        last = len(axis) - 2
        ends = (index == last + 1) & (values <= axis[-1] + TABLE_SLACK)
        ends |= (index == -1) & (values >= axis[0] - TABLE_SLACK)
        outside = ((index < 0) | (index > last)) & ~ends
        if np.any(outside) or not np.all(np.isfinite(values)):
            outside |= ~np.isfinite(values)
            run, use = (int(found[0]) for found in np.nonzero(outside))
            stage = self.pair.uses[use]
            raise EngineError(f"{self.where}, {labels[run]}: {stage.role} {stage.stage.name} "
                              f"{side} at {values[run, use]:.4f} V at {when * 1e12:.3f} ps, "
                              f"outside its table ({axis[0]:g} to {axis[-1]:g} V)")
        return np.clip(index, 0, last)

    def lookup(self, vin, vout, when, labels):
        """(value, d/dVin, d/dVout) of every table, [run, use, table]."""
        i = self.interval(self.inputs, vin, "input", when, labels)
        j = self.interval(self.outputs, vout, "output", when, labels)
        width, height = self.widths[i], self.heights[j]
        s = ((vin - self.inputs[i]) / width)[..., None]
        t = ((vout - self.outputs[j]) / height)[..., None]
        terms = self.coefficients[self.use_offset + i * self.cells[1] + j]
        a, b, c, d = terms[:, :, 0], terms[:, :, 1], terms[:, :, 2], terms[:, :, 3]
        value = a + b * s + (c + d * s) * t
        din = (b + d * t) / width[..., None]
        dout = (c + d * s) / height[..., None]
        return value, din, dout

    def currents(self, x, sources, when, labels):
        """DC current and charge of every node, with their Jacobians."""
        runs, count = x.shape
        known = np.concatenate((x, sources), axis=1)
        vin = known[:, self.input_index]
        vout = x[:, self.output_index]
        value, din, dout = self.lookup(vin, vout, when, labels)
        current, miller, output, inward = (value[..., k] for k in range(4))
        dc = current @ self.out
        charge = (output - miller) @ self.out + (inward + miller) @ self.into \
            + x * self.capacitance
        slopes = np.concatenate([din[..., 0], dout[..., 0]], axis=1)
        d_dc = (slopes @ self.current_parts).reshape(runs, count, count)
        charge_slopes = np.concatenate([din[..., 2] - din[..., 1], dout[..., 2] - dout[..., 1],
                                        din[..., 3] + din[..., 1], dout[..., 3] + dout[..., 1]],
                                       axis=1)
        d_charge = (charge_slopes @ self.charge_parts).reshape(runs, count, count) + self.fixed
        return dc, charge, d_dc, d_charge

    def reach(self, stop):
        """Kernels long enough for a run to stop (s), taken again on a longer window of the
        same step where the present one ends sooner."""
        if not (number_ok(stop) and stop > 0):
            raise EngineError(f"{self.where}: stop {stop!r} s must be positive")
        if stop > self.kernels.window:
            self.kernels = kernels(self.chain, stop, self.h, self.terms)
        return int(math.ceil(stop / self.h - 1e-9)) + 1

    def run(self, inputs, stop, labels=None):
        """Every node of each run up to stop (s), inputs being one (victim Edge, aggressor
        Edge) a run."""
        start = clock.monotonic()
        inputs = list(inputs)
        if not inputs or not all(isinstance(pair, tuple) and len(pair) == 2
                                 and all(isinstance(edge, Edge) for edge in pair)
                                 for pair in inputs):
            raise EngineError(f"{self.where}: runs need (victim Edge, aggressor Edge) pairs")
        labels = list(labels) if labels is not None else [f"run {k}" for k in range(len(inputs))]
        if len(labels) != len(inputs):
            raise EngineError(f"{self.where}: {len(labels)} labels for {len(inputs)} runs")
        steps = self.reach(stop)
        time, h = self.kernels.time[:steps], self.h
        kernel = self.kernels.values[:steps]
        runs, count = len(inputs), len(self.pair.nodes)
        sources = np.stack([np.stack([edge.at(time) for edge in pair], axis=-1)
                            for pair in inputs])                  # [run, time, driver]

        # rest
        x = self.pair.resting([tuple(sources[run, 0]) for run in range(runs)])
        level = x[:, :4].copy()
        dc_rest, charge, _, _ = self.currents(x, sources[:, 0], 0.0, labels)
        flow = np.zeros((runs, count))
        values = np.empty((runs, steps, count))
        values[:, 0] = x
        injected = np.zeros((runs, steps, 4))
        earlier = np.zeros((runs, steps, 4))
        iterations = np.zeros(steps, dtype=int)
        first_kernel = kernel[0]
        backward = kernel[::-1].transpose(0, 2, 1).copy()          # [time, from, to]
        spectrum_size = fft.next_fast_len(2 * steps)
        kernel_spectrum = fft.rfft(kernel, spectrum_size, axis=0)  # [f, to, from]
        identity = np.zeros((count, count))
        identity[:4, :4] = np.eye(4)
        rate = 2.0 / h

        for first in range(1, steps, BLOCK):
            last = min(first + BLOCK, steps)
            for index in range(first, last):
                span = index - first
                base = level + earlier[:, index]
                if span:
                    base = base + injected[:, first:index].reshape(runs, 4 * span) \
                        @ backward[steps - 1 - index + first:steps - 1].reshape(4 * span, 4)
                now = sources[:, index]
                when = time[index]
                for iteration in range(1, self.limit + 1):
                    dc, present, d_dc, d_charge = self.currents(x, now, when, labels)
                    flowing = rate * (present - charge) - flow
                    total = dc - dc_rest - flowing
                    residual = np.empty((runs, count))
                    residual[:, :4] = x[:, :4] - base - total[:, :4] @ first_kernel.T
                    residual[:, 4:] = total[:, 4:]
                    d_total = d_dc - rate * d_charge
                    jacobian = np.empty((runs, count, count))
                    jacobian[:, :4] = identity[:4] - first_kernel @ d_total[:, :4]
                    jacobian[:, 4:] = d_total[:, 4:]
                    try:
                        update = np.linalg.solve(jacobian, residual[..., None])[..., 0]
                    except np.linalg.LinAlgError:
                        raise EngineError(f"{self.where}: Newton step singular at "
                                          f"{when * 1e12:.3f} ps") from None
                    x = x - update
                    largest = np.max(np.abs(update))
                    if largest <= self.tolerance:
                        break
                else:
                    run, node = np.unravel_index(np.argmax(np.abs(update)), update.shape)
                    raise EngineError(f"{self.where}, {labels[run]}: Newton iteration did not "
                                      f"converge in {self.limit} iterations at "
                                      f"{when * 1e12:.3f} ps, {self.pair.nodes[node]} last at "
                                      f"{x[run, node]:.6f} V (update "
                                      f"{update[run, node] * 1e3:.4g} mV)")

                # the converged step, the last update taken on the tables' slopes
                dc = dc - (d_dc @ update[..., None])[..., 0]
                present = present - (d_charge @ update[..., None])[..., 0]
                flow = rate * (present - charge) - flow
                charge = present
                injected[:, index] = (dc - dc_rest - flow)[:, :4]
                values[:, index] = x
                iterations[index] = iteration

            # this block's current reaches every later step
            if last < steps:
                block = fft.rfft(injected[:, first:last], spectrum_size, axis=1)   # [run, f, from]
                reach = fft.irfft(np.einsum("rfm,fpm->rfp", block, kernel_spectrum),
                                  spectrum_size, axis=1)
                earlier[:, last:] += reach[:, last - first:steps - first]

        return Response(time, list(self.pair.nodes), values, iterations,
                        clock.monotonic() - start)
