# ----------------------------------------------------------------------
# thevenin.py  Thevenin switching drivers fitted on the cells' runs
# ----------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from time import monotonic

import numpy as np
from scipy.optimize import brentq, least_squares

from . import characterise as ch
from .arcs import COMBINATIONAL, EDGES, RISING_EDGE
from .kit import CORNERS, Kit
from .measure import MeasureError, last_crossing, read_wrdata
from .runs import fresh_folder, run_batch, run_pool, split_jobs
from .stimulus import Condition, slew_span, thresholds

CELLS = ("buf_8", "nand3_1", "a221oi_1", "mux2i_1", "ebufn_2", "sdfxtp_1", "inv_1", "nand2_1",
         "dfxtp_1")
FITTED_TYPES = (COMBINATIONAL, RISING_EDGE)
OUT_DIR  = Path("build/drivers")
RUNS_DIR = Path("build/runs/thevenin")

# ----------------------------------------------------------------------
# Fit settings
# ----------------------------------------------------------------------

FIT_LOWER       = 0.1      # shares of the swing that bound the fitted part of the edge
FIT_UPPER       = 0.9
FIT_SAMPLES     = 200      # evenly spaced in time over that part
FIT_EVALUATIONS = 2000     # per start of the least squares
FIT_UNIT        = 1e-12    # s, the fit works in ps
LEAST_TIME      = 1e-6     # ps, lower bound of the duration and of R C in the fit
RC_SHARE        = 0.9      # of the transition, the most that R C alone may take at a line
AT_TOLERANCE    = 1e-15    # s, on the delay and transition of a driver fitted at a line
SLOPE_STEP      = 0.01     # of the load, either side, for a driver's own delay slope

# second simulation of a fitted driver
SIMULATION_STEPS = 400     # per duration or R C, whichever is shorter
SIMULATION_TAUS  = 12.0    # R C after the ramp's end


class TheveninError(Exception):
    pass


# ----------------------------------------------------------------------
# Ramp behind a resistance
# ----------------------------------------------------------------------

def ramp_integral(x, tau):
    """Response of R C = tau to a unit-slope ramp starting at x = 0."""
    x = np.asarray(x, dtype=float)
    if tau <= 0:
        return np.maximum(x, 0.0)
    positive = np.maximum(x, 0.0)
    return np.where(x > 0, positive + tau * np.expm1(-positive / tau), 0.0)


def ramp_share(time, start, duration, tau):
    """Share of the swing reached at time by a 0 to 100% ramp behind R C = tau."""
    shifted = np.asarray(time, dtype=float) - start
    return (ramp_integral(shifted, tau) - ramp_integral(shifted - duration, tau)) / duration


def finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


@dataclass(frozen=True)
class Thevenin:
    resistance: float    # ohm
    start:      float    # s, ramp start after the input's 50% crossing
    duration:   float    # s, ramp 0 to 100%
    edge:       str      # output edge
    vdd:        float

    def __post_init__(self):
        if self.edge not in EDGES:
            raise TheveninError(f"driver edge {self.edge!r} is neither rise nor fall")
        values = (self.resistance, self.start, self.duration, self.vdd)
        if not all(finite(value) for value in values):
            raise TheveninError(f"driver values {values} must be finite numbers")
        if self.resistance < 0 or self.duration <= 0 or self.vdd <= 0:
            raise TheveninError(f"driver of {self.resistance:g} ohm, {self.duration:g} s ramp and "
                                f"{self.vdd:g} V needs R >= 0, a positive duration and supply")

    def tau(self, load):
        if not (finite(load) and load >= 0):
            raise TheveninError(f"load {load!r} F must be a number of at least 0")
        return self.resistance * load

    def response(self, time, load):
        share = ramp_share(time, self.start, self.duration, self.tau(load))
        return self.vdd * (share if self.edge == "rise" else 1.0 - share)

    def crossing(self, load, level):
        """Time where the output crosses level, a share of vdd."""
        share = level if self.edge == "rise" else 1.0 - level
        if not 0.0 < share < 1.0:
            raise TheveninError(f"level {level!r} of the swing must lie strictly between 0 and 1")
        tau = self.tau(load)

        def gap(time):
            return float(ramp_share(time, self.start, self.duration, tau)) - share

        end = self.start + self.duration + 60.0 * tau
        return brentq(gap, self.start, end, xtol=1e-18, maxiter=500)

    def delay(self, load, level=0.5):
        return self.crossing(load, level)

    def transition(self, load, lower=0.2, upper=0.8):
        return abs(self.crossing(load, upper) - self.crossing(load, lower))


# ----------------------------------------------------------------------
# Least squares fit
# ----------------------------------------------------------------------

def fit(time, value, load, vdd, edge, input_half):
    """Driver whose response into load best matches the waveform between 10% and 90%.

    time and value are the output waveform, input_half the time of the
    input's 50% crossing in the same time base.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise TheveninError(f"fit: waveform of shapes {time.shape} and {value.shape} is not usable")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TheveninError("fit: waveform holds non-finite values")
    if edge not in EDGES:
        raise TheveninError(f"fit: edge {edge!r} is neither rise nor fall")
    if not (finite(load) and load > 0 and finite(vdd) and vdd > 0 and finite(input_half)):
        raise TheveninError(f"fit: load {load!r} F, supply {vdd!r} V and input crossing "
                            f"{input_half!r} s must be finite, load and supply positive")

    first_level, last_level = (FIT_LOWER, FIT_UPPER) if edge == "rise" else (FIT_UPPER, FIT_LOWER)
    try:
        first, _ = last_crossing(time, value, first_level * vdd, edge, "output")
        last, _ = last_crossing(time, value, last_level * vdd, edge, "output")
        middle, _ = last_crossing(time, value, 0.5 * vdd, edge, "output")
    except MeasureError as error:
        raise TheveninError(f"fit: {error}") from None
    if not first < middle < last:
        raise TheveninError("fit: output crosses 10%, 50% and 90% out of order")

    # the edge in ps from the input's crossing
    samples = np.linspace(first, last, FIT_SAMPLES)
    measured = np.interp(samples, time, value) / vdd
    if edge == "fall":
        measured = 1.0 - measured
    samples = (samples - input_half) / FIT_UNIT
    span = (last - first) / FIT_UNIT
    centre = (middle - input_half) / FIT_UNIT

    def residual(parameters):
        start, duration, tau = parameters
        return ramp_share(samples, start, duration, tau) - measured

    # starts from an R C edge, a mixed one and a ramp edge
    best = None
    for tau, duration in ((span / 2.2, span / 20.0), (span / 4.4, span / 2.0),
                          (span / 20.0, span / 0.8)):
        guess = (centre - 0.5 * duration - math.log(2.0) * tau, duration, tau)
        found = least_squares(residual, guess, bounds=([-np.inf, LEAST_TIME, LEAST_TIME], np.inf),
                              x_scale=span, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                              max_nfev=FIT_EVALUATIONS)
        if found.status > 0 and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise TheveninError(f"fit: least squares did not converge in {FIT_EVALUATIONS} "
                            f"evaluations from any start")
    start, duration, tau = (float(value) for value in best.x)
    return Thevenin(resistance=tau * FIT_UNIT / load, start=start * FIT_UNIT,
                    duration=duration * FIT_UNIT, edge=edge, vdd=float(vdd))


# ----------------------------------------------------------------------
# Second simulation of a driver
# ----------------------------------------------------------------------

def simulate(driver, load, run_dir):
    """ngspice waveform of the driver's ramp behind its resistance into load.

    Returns time from the input's 50% crossing and the output voltage.
    """
    tau = driver.tau(load)
    if not load > 0:
        raise TheveninError(f"simulation load {load!r} F must be positive")
    shortest = min(driver.duration, tau) if tau > 0 else driver.duration
    step = shortest / SIMULATION_STEPS
    offset = 0.1 * (driver.duration + tau) - min(driver.start, 0.0)
    begin = offset + driver.start
    end = begin + driver.duration
    stop = end + SIMULATION_TAUS * tau + 10.0 * step
    low, high = (0.0, driver.vdd) if driver.edge == "rise" else (driver.vdd, 0.0)

    lines = [f"* coxtalk thevenin  {driver.resistance:.6g} ohm, {driver.duration:.6g} s {driver.edge} "
             f"ramp into {load:.6g} F",
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18",
             f"VRAMP ramp 0 PWL(0 {low:.9g} {begin:.12g} {low:.9g} {end:.12g} {high:.9g})",
             f"RDRIVER ramp out {driver.resistance:.12g}",
             f"CLOAD out 0 {load:.12g}",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
             "wrdata wave.txt v(out)",
             "quit",
             ".endc",
             ".end"]
    folder = fresh_folder(run_dir)
    deck = folder / "thevenin.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_batch(deck)
    try:
        wave = read_wrdata(folder / "wave.txt")
    except MeasureError as error:
        raise TheveninError(f"simulation of the driver: {error}") from None
    finally:
        (folder / "wave.txt").unlink(missing_ok=True)
    return wave["time"] - offset, wave["v(out)"]


# ----------------------------------------------------------------------
# Tables over the NLDM grid
# ----------------------------------------------------------------------

def state_text(state):
    return "_".join(f"{pin}{int(level)}" for pin, level in state) or "none"


def interval(axis, value, what):
    """Lower index and share along one axis; values outside the axis are refused."""
    if not finite(value):
        raise TheveninError(f"{what} {value!r} is not a finite number")
    if value < axis[0] or value > axis[-1]:
        raise TheveninError(f"{what} {value:.6g} lies outside the table's {axis[0]:.6g} to "
                            f"{axis[-1]:.6g}")
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(grid, row, across, column, along):
    return ((1.0 - across) * ((1.0 - along) * grid[row][column] + along * grid[row][column + 1])
            + across * ((1.0 - along) * grid[row + 1][column] + along * grid[row + 1][column + 1]))


@dataclass
class DriverTable:
    """Drivers of one cell, output, related pin, side state and output edge."""
    cell:            str
    output:          str
    related:         str
    timing_type:     str
    state:           tuple         # ((pin, bool), ...)
    edge:            str           # output edge
    input_edge:      str           # edge of the related pin
    index_1:         list          # s, input transitions
    index_2:         list          # F, loads
    fits:            list          # [[Thevenin]] over index_1 by index_2
    delays:          list          # s, measured in the runs
    transitions:     list          # s, measured in the runs
    max_capacitance: float         # F
    delay_errors:    list = field(default_factory=list)       # s, fit less run
    transition_errors: list = field(default_factory=list)     # s, fit less run
    seconds:         float = 0.0   # inside ngspice
    output_level:    float = 0.5   # shares of the swing, Liberty's thresholds of the output
    slew_lower:      float = 0.2
    slew_upper:      float = 0.8

    def __post_init__(self):
        where = f"table {self.name}"
        if self.edge not in EDGES or self.input_edge not in EDGES:
            raise TheveninError(f"{where}: edges {self.input_edge!r} and {self.edge!r} are not "
                                f"both rise or fall")
        if self.timing_type not in FITTED_TYPES:
            raise TheveninError(f"{where}: timing type {self.timing_type!r} is not fitted")
        for name in ("index_1", "index_2"):
            axis = getattr(self, name)
            if (len(axis) < 2 or not all(finite(value) and value > 0 for value in axis)
                    or any(b <= a for a, b in zip(axis, axis[1:]))):
                raise TheveninError(f"{where}: {name} needs at least two positive values in "
                                    f"rising order")
        shape = (len(self.index_1), len(self.index_2))
        grids = {"fits": self.fits, "delays": self.delays, "transitions": self.transitions}
        if self.delay_errors or self.transition_errors:
            grids.update(delay_errors=self.delay_errors, transition_errors=self.transition_errors)
        for name, grid in grids.items():
            if len(grid) != shape[0] or any(len(row) != shape[1] for row in grid):
                raise TheveninError(f"{where}: {name} is not a {shape[0]} by {shape[1]} grid")
        for row in self.fits:
            for driver in row:
                if not isinstance(driver, Thevenin) or driver.edge != self.edge:
                    raise TheveninError(f"{where}: fits hold a driver that is not a {self.edge} "
                                        f"Thevenin")
        shares = (self.slew_lower, self.output_level, self.slew_upper)
        if not (all(finite(share) and 0.0 < share < 1.0 for share in shares)
                and self.slew_lower < self.slew_upper):
            raise TheveninError(f"{where}: thresholds {shares} are not shares of the swing with "
                                f"the lower slew threshold under the upper")
        if not (finite(self.max_capacitance) and self.max_capacitance >= self.index_2[-1]):
            raise TheveninError(f"{where}: max_capacitance {self.max_capacitance!r} F lies under "
                                f"the table's largest load")

    @property
    def name(self):
        kind = "" if self.timing_type == COMBINATIONAL else f"{self.timing_type}:"
        return (f"{self.cell}:{kind}{self.related}->{self.output}:{state_text(self.state)}:"
                f"{self.edge}")

    @property
    def vdd(self):
        return self.fits[0][0].vdd

    def applicable(self, load):
        if not (finite(load) and load >= 0):
            raise TheveninError(f"{self.name}: load {load!r} F must be a number of at least 0")
        if load > self.max_capacitance:
            return False, (f"load {load * 1e12:.4g} pF is past the max_capacitance "
                           f"{self.max_capacitance * 1e12:.4g} pF of {self.cell} {self.output}")
        return True, ""

    def locate(self, transition, load):
        usable, reason = self.applicable(load)
        if not usable:
            raise TheveninError(f"{self.name}: not applicable, {reason}")
        row, across = interval(self.index_1, transition, f"{self.name}: input transition (s)")
        column, along = interval(self.index_2, load, f"{self.name}: load (F)")
        return row, across, column, along

    def at(self, transition, load):
        """Driver fitted at a load to the runs' delay, transition and load slope there.

        The delay and transition are bilinear between grid points, as NLDM
        tables are, and so is the delay's slope against load over the grid
        interval. For each resistance the ramp's start and duration give the
        delay and the transition exactly, and the resistance is the one whose
        own delay slope matches the runs'. It is kept under RC_SHARE of what
        makes the RC alone as slow as the transition, because a CMOS stage at
        a heavy load switches faster than its load slope allows an RC.
        Fitted parameters are not interpolated, because at the lightest loads
        R C is far under the ramp and the waveform fit leaves R loose (17.9
        kohm for buf_8 at 0.5 fF against 1.5 kohm at 10.8 fF).
        """
        row, across, column, along = self.locate(transition, load)
        delay = bilinear(self.delays, row, across, column, along)
        slew = bilinear(self.transitions, row, across, column, along)
        low, high = self.index_2[column], self.index_2[column + 1]
        slope = ((1.0 - across) * (self.delays[row][column + 1] - self.delays[row][column])
                 + across * (self.delays[row + 1][column + 1] - self.delays[row + 1][column])) \
            / (high - low)
        where = f"{self.name} at {transition * 1e12:.4g} ps and {load * 1e15:.4g} fF"
        if not (slope > 0 and slew > 0 and load > 0):
            raise TheveninError(f"{where}: delay slope {slope:.4g} ohm, transition "
                                f"{slew * 1e12:.4g} ps and load must be positive")
        spread = math.log((1.0 - self.slew_lower) / (1.0 - self.slew_upper))
        ceiling = RC_SHARE * slew / (spread * load)

        def driver_for(resistance):
            def driver(values):
                return Thevenin(float(resistance), float(values[0]) * FIT_UNIT,
                                math.exp(float(values[1])) * FIT_UNIT, self.edge, self.vdd)

            def residual(values):
                found = driver(values)
                return [(found.delay(load, self.output_level) - delay) / FIT_UNIT,
                        (found.transition(load, self.slew_lower, self.slew_upper) - slew)
                        / FIT_UNIT]

            guess = [(delay - slew) / FIT_UNIT, math.log(slew / FIT_UNIT)]
            try:
                solution = least_squares(residual, guess, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                         max_nfev=FIT_EVALUATIONS)
            except (ValueError, TheveninError) as error:
                raise TheveninError(f"{where}: no ramp behind {resistance:.4g} ohm gives the "
                                    f"delay and transition ({error})") from None
            if not (solution.success and np.max(np.abs(solution.fun)) < AT_TOLERANCE / FIT_UNIT):
                raise TheveninError(f"{where}: the ramp behind {resistance:.4g} ohm misses the "
                                    f"delay or transition by {np.max(np.abs(solution.fun)):.3g} ps")
            return driver(solution.x)

        def excess(resistance):
            found = driver_for(resistance)
            step = SLOPE_STEP * load
            own = (found.delay(load + step, self.output_level)
                   - found.delay(load - step, self.output_level)) / (2.0 * step)
            return own - slope

        # the driver's slope is R times the delay's slope against R C, which lies
        # between ln 2 and 1, so the resistance lies between slope and slope / ln 2
        least = min(slope, ceiling)
        most = min(slope / math.log(2.0), ceiling)
        if most <= least or excess(most) <= 0:
            return driver_for(most)
        if excess(least) >= 0:
            return driver_for(least)
        resistance = brentq(excess, least, most, xtol=1e-6 * least, maxiter=100)
        return driver_for(resistance)

    def delay_at(self, transition, load):
        """Run's delay, bilinear between grid points."""
        return bilinear(self.delays, *self.locate(transition, load))


def pick(tables, transition, load, slowest):
    if not tables:
        raise TheveninError("no driver tables to pick a side state from")
    first = tables[0]
    arc = (first.cell, first.output, first.related, first.timing_type, first.edge)
    for table in tables:
        if (table.cell, table.output, table.related, table.timing_type, table.edge) != arc:
            raise TheveninError(f"side-state pick mixes {first.name} and {table.name}, which are "
                                f"not one arc and edge")
    states = [table.state for table in tables]
    if len(set(states)) != len(states):
        raise TheveninError(f"side-state pick over {first.name}: a side state appears twice")

    # Equal delays go to the side state that sorts first, so the pick does not
    # depend on the order of the tables.
    sign = -1.0 if slowest else 1.0
    return min(tables, key=lambda table: (sign * table.delay_at(transition, load), table.state))


def fastest(tables, transition, load):
    return pick(tables, transition, load, slowest=False)


def slowest(tables, transition, load):
    return pick(tables, transition, load, slowest=True)


# ----------------------------------------------------------------------
# Runs and fits
# ----------------------------------------------------------------------

@dataclass
class PointFit:
    driver:           Thevenin
    delay:            float      # s, run
    transition:       float      # s, run
    delay_error:      float      # s, fit less run
    transition_error: float      # s, fit less run


def limits_of(condition, key):
    limits = dict(dict(condition.thresholds)[key.output_edge])
    limits["input"] = dict(dict(condition.thresholds)[key.input_edge])["input"]
    return limits


def fit_wave(job, wave, point, cl_pf):
    key, vdd = job.key, job.condition.vdd
    limits = limits_of(job.condition, key)
    related, output = f"v({key.related.lower()})", f"v({key.output.lower()})"
    input_half, _ = last_crossing(wave["time"], wave[related], limits["input"] * vdd,
                                  key.input_edge, related)
    load = cl_pf * 1e-12
    driver = fit(wave["time"], wave[output], load, vdd, key.output_edge, input_half)
    delay, transition = point.delay * 1e-9, point.transition * 1e-9
    return PointFit(driver=driver, delay=delay, transition=transition,
                    delay_error=driver.delay(load, limits["output"]) - delay,
                    transition_error=driver.transition(load, limits["slew_lower"],
                                                       limits["slew_upper"]) - transition)


def fit_job(job):
    """Run one job with its waveforms kept, fit each point and delete the waveforms.

    Returns the run's result, {(tin, cl): PointFit} and [(tin, cl, reason)]
    of the points whose fit failed.
    """
    fits, failed = {}, []
    try:
        result = ch.run_job(replace(job, keep=True))
        for index, point in enumerate(job.points):
            tin, cl = point[:2]
            if (tin, cl) not in result.points:
                continue
            try:
                wave = read_wrdata(Path(result.run_dir) / f"point_{index:03d}.txt")
                wave = {name.lower(): values for name, values in wave.items()}
                fits[(tin, cl)] = fit_wave(job, wave, result.points[(tin, cl)], cl)
            except (MeasureError, TheveninError, ValueError) as error:
                failed.append((tin, cl, f"{error} (run {result.run_dir})"))
    finally:
        for wave_path in Path(job.run_dir).glob("point_*.txt"):
            wave_path.unlink()
    return result, fits, failed


def make_job(setup, condition, group, entry, points, run_root, tag, owner):
    key = group.key(entry)
    return ch.Job(key=key, netlist=setup.netlist, ports=setup.ports, pg_types=setup.pg_types,
                  condition=condition, points=points,
                  run_dir=str(Path(run_root) / condition.corner / group.cell / f"{key.name}_{tag}"),
                  owner=owner)


def fit_points(setup, condition, todo, run_root, workers, log=print):
    """Fit drivers at the given points of (group, entry, [(tin ns, cl pF)]) items.

    Returns, per item, {(tin, cl): PointFit} and the seconds inside ngspice.
    """
    fits = [{} for _ in todo]
    seconds = [0.0] * len(todo)
    spans = {edge: slew_span(condition, edge) for edge in EDGES}

    # sizing
    jobs = []
    for owner, (group, entry, _) in enumerate(todo):
        clocked = group.timing_type == RISING_EDGE
        jobs.append(make_job(setup, condition, group, entry,
                             ch.sizing_points(group.index_1, group.index_2, clocked), run_root,
                             "size", owner))
    log(f"{setup.cell} sizing: {len(jobs)} ngspice runs")
    sizing = [None] * len(todo)
    for result in run_pool(jobs, workers, ch.run_job):
        group = todo[result.owner][0]
        seconds[result.owner] += result.seconds
        if result.failed:
            raise TheveninError(f"{group.name}: sizing failed: {result.failed[0][2]}")
        low = result.points[(group.index_1[0], group.index_2[0])]
        high = result.points[(group.index_1[0], group.index_2[-1])]
        sizing[result.owner] = ((group.index_2[0], low), (group.index_2[-1], high))

    # grid points, the stop time doubled on each retry of a point that did not settle
    pending = {owner: list(points) for owner, (_, _, points) in enumerate(todo)}
    for attempt in range(ch.MAX_RETRIES):
        jobs = []
        for owner, points in pending.items():
            group, entry, _ = todo[owner]
            key = group.key(entry)
            timed = []
            for tin, cl in points:
                lead = ch.T0_NS
                if group.timing_type == RISING_EDGE:
                    lead = ch.clocked_lead(cl, sizing[owner], spans[key.output_edge])
                tstop, tmax = ch.window(tin, cl, sizing[owner], spans[key.input_edge],
                                        spans[key.output_edge], lead)
                timed.append((tin, cl, lead + (tstop - lead) * 2.0 ** attempt, tmax, lead))
            tag = "fit" + (f"r{attempt}" if attempt else "")
            jobs.append(make_job(setup, condition, group, entry, timed, run_root, tag, owner))
        jobs = split_jobs(jobs, workers)
        log(f"{setup.cell} fit" + (f" retry {attempt}" if attempt else "") +
            f": {len(jobs)} ngspice runs, {sum(len(job.points) for job in jobs)} points")

        unsettled, misfits = {}, []
        for result, found, failed in run_pool(jobs, workers, fit_job):
            owner = result.owner
            seconds[owner] += result.seconds
            fits[owner].update(found)
            misfits += [f"{todo[owner][0].name} at {tin:g} ns, {cl:g} pF: {reason}"
                        for tin, cl, reason in failed]
            for tin, cl, reason in result.failed:
                unsettled.setdefault(owner, []).append((tin, cl, reason))
        if misfits:
            raise TheveninError(f"{len(misfits)} fits failed, first: {misfits[0]}")
        if not unsettled:
            return list(zip(fits, seconds))
        pending = {owner: [(tin, cl) for tin, cl, _ in misses]
                   for owner, misses in sorted(unsettled.items())}
        first_owner, misses = next(iter(unsettled.items()))
        last_failure = f"{todo[first_owner][0].name}: {misses[0][2]}"
    raise TheveninError(f"{sum(len(points) for points in pending.values())} points still fail "
                        f"after {ch.MAX_RETRIES} attempts, first: {last_failure}")


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def cell_setup(kit, cell, corner, netlist):
    """Groups of a cell from the kit Liberty, and the condition of the corner."""
    from .extract import netlist_ports
    from .libread import read_cell, read_header

    if corner not in CORNERS:
        raise TheveninError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    facts = CORNERS[corner]
    kit_lib = kit.liberty(corner)
    header = read_header(kit_lib)
    if (abs(header.nom_voltage - facts["vdd"]) > 1e-9
            or abs(header.nom_temperature - facts["temp"]) > 1e-9):
        raise TheveninError(f"{kit_lib}: nominal {header.nom_voltage} V, {header.nom_temperature} C "
                            f"do not match corner {corner}")
    condition = Condition(corner=corner, process=facts["process"], vdd=facts["vdd"],
                          temp=facts["temp"], models=str(kit.models),
                          thresholds=thresholds(header))
    name = kit.cell_name(cell)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise TheveninError(f"{name}: extracted netlist {netlist} not found (run extraction)")
    setup = ch.setup_cell(read_cell(kit_lib, name), netlist, netlist_ports(netlist, name))
    return setup, condition


def max_capacitance(setup, output):
    """F, the largest load of the output's index grids, as the project's Liberty writes it."""
    loads = [group.index_2[-1] for group in setup.groups if group.output == output]
    if not loads:
        raise TheveninError(f"{setup.cell}: output {output} has no timing groups")
    return max(loads) * 1e-12


def fit_cell(cell, corner, netlist, run_dir, workers, kit=None, log=print):
    """Driver tables of every side state and edge of a cell's fitted arcs on their grids."""
    kit = kit or Kit()
    setup, condition = cell_setup(kit, cell, corner, netlist)
    todo = [(group, entry, [(tin, cl) for tin in group.index_1 for cl in group.index_2])
            for group in setup.groups if group.timing_type in FITTED_TYPES
            for entry in group.entries]
    if not todo:
        raise TheveninError(f"{setup.cell}: no combinational or clock-to-output arcs")
    outcome = fit_points(setup, condition, todo, run_dir, workers, log)

    tables = []
    for (group, entry, _), (found, seconds) in zip(todo, outcome):
        grid = [[found[(tin, cl)] for cl in group.index_2] for tin in group.index_1]
        limits = limits_of(condition, group.key(entry))

        def figure(name):
            return [[getattr(point, name) for point in row] for row in grid]

        tables.append(DriverTable(cell=setup.cell, output=group.output, related=group.related,
                                  timing_type=group.timing_type, state=tuple(entry[1]),
                                  edge=group.output_edge,
                                  input_edge=group.key(entry).input_edge,
                                  index_1=[tin * 1e-9 for tin in group.index_1],
                                  index_2=[cl * 1e-12 for cl in group.index_2],
                                  fits=figure("driver"), delays=figure("delay"),
                                  transitions=figure("transition"),
                                  max_capacitance=max_capacitance(setup, group.output),
                                  delay_errors=figure("delay_error"),
                                  transition_errors=figure("transition_error"),
                                  seconds=seconds, output_level=limits["output"],
                                  slew_lower=limits["slew_lower"],
                                  slew_upper=limits["slew_upper"]))
    return tables


# ----------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------

GRIDS = (("resistance_ohm", "resistance"), ("start_s", "start"), ("duration_s", "duration"))
FIGURES = (("delay_s", "delays"), ("transition_s", "transitions"),
           ("delay_error_s", "delay_errors"), ("transition_error_s", "transition_errors"))


def toml_number(value):
    return repr(float(value))


def toml_grid(rows):
    lines = ",\n".join("  [" + ", ".join(toml_number(value) for value in row) + "]" for row in rows)
    return f"[\n{lines},\n]"


def write_tables(path, tables, corner):
    path = Path(path)
    lines = [f"# {path.name}  generated by coxtalk thevenin, corner {corner}",
             f"corner = {json.dumps(corner)}"]
    for table in tables:
        state = ", ".join(f"{pin} = {'true' if level else 'false'}" for pin, level in table.state)
        lines += ["", "[[table]]",
                  f"cell              = {json.dumps(table.cell)}",
                  f"output            = {json.dumps(table.output)}",
                  f"related           = {json.dumps(table.related)}",
                  f"timing_type       = {json.dumps(table.timing_type)}",
                  f"state             = {{{' ' + state + ' ' if state else ''}}}",
                  f"edge              = {json.dumps(table.edge)}",
                  f"input_edge        = {json.dumps(table.input_edge)}",
                  f"vdd               = {toml_number(table.vdd)}",
                  f"max_capacitance_f = {toml_number(table.max_capacitance)}",
                  f"ngspice_seconds   = {toml_number(table.seconds)}",
                  f"output_threshold  = {toml_number(table.output_level)}",
                  f"slew_lower_threshold = {toml_number(table.slew_lower)}",
                  f"slew_upper_threshold = {toml_number(table.slew_upper)}",
                  f"index_1_s = [{', '.join(toml_number(value) for value in table.index_1)}]",
                  f"index_2_f = [{', '.join(toml_number(value) for value in table.index_2)}]"]
        for key, attribute in GRIDS:
            rows = [[getattr(driver, attribute) for driver in row] for row in table.fits]
            lines.append(f"{key} = {toml_grid(rows)}")
        for key, attribute in FIGURES:
            lines.append(f"{key} = {toml_grid(getattr(table, attribute))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_tables(path):
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise TheveninError(f"driver tables {path} not found (run coxtalk.thevenin)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TheveninError(f"{path}: {error}") from None

    def get(group, key, where, kind=float):
        if key not in group:
            raise TheveninError(f"{path}: {where} has no {key}")
        value = group[key]
        if kind is float and not finite(value):
            raise TheveninError(f"{path}: {where} {key} is not a finite number")
        if kind is not float and not isinstance(value, kind):
            raise TheveninError(f"{path}: {where} {key} is not a {kind.__name__}")
        return float(value) if kind is float else value

    def numbers(group, key, where):
        values = get(group, key, where, list)
        if not all(finite(value) for value in values):
            raise TheveninError(f"{path}: {where} {key} holds a value that is not a finite number")
        return [float(value) for value in values]

    def grid(group, key, where):
        rows = get(group, key, where, list)
        if not all(isinstance(row, list) for row in rows):
            raise TheveninError(f"{path}: {where} {key} is not a grid of rows")
        return [numbers({key: row}, key, where) for row in rows]

    get(data, "corner", "file", str)
    found = data.get("table")
    if not isinstance(found, list) or not found or not all(isinstance(item, dict)
                                                           for item in found):
        raise TheveninError(f"{path}: file has no [[table]] entries")

    tables = []
    for number, group in enumerate(found, start=1):
        where = f"table {number}"
        state = get(group, "state", where, dict)
        if not all(isinstance(level, bool) for level in state.values()):
            raise TheveninError(f"{path}: {where} state holds a level that is not true or false")
        edge, vdd = get(group, "edge", where, str), get(group, "vdd", where)
        index_1, index_2 = numbers(group, "index_1_s", where), numbers(group, "index_2_f", where)
        parts = {attribute: grid(group, key, where) for key, attribute in GRIDS}
        figures = {attribute: grid(group, key, where) for key, attribute in FIGURES}
        try:
            shapes = {len(rows) for rows in parts.values()} | {len(index_1)}
            if len(shapes) != 1 or any(len(row) != len(index_2)
                                       for rows in parts.values() for row in rows):
                raise TheveninError(f"resistance, start and duration are not "
                                    f"{len(index_1)} by {len(index_2)} grids")
            fits = [[Thevenin(resistance, start, duration, edge, vdd)
                     for resistance, start, duration in zip(*rows)]
                    for rows in zip(parts["resistance"], parts["start"], parts["duration"])]
            tables.append(DriverTable(cell=get(group, "cell", where, str),
                                      output=get(group, "output", where, str),
                                      related=get(group, "related", where, str),
                                      timing_type=get(group, "timing_type", where, str),
                                      state=tuple(state.items()), edge=edge,
                                      input_edge=get(group, "input_edge", where, str),
                                      index_1=index_1, index_2=index_2, fits=fits,
                                      max_capacitance=get(group, "max_capacitance_f", where),
                                      seconds=get(group, "ngspice_seconds", where),
                                      output_level=get(group, "output_threshold", where),
                                      slew_lower=get(group, "slew_lower_threshold", where),
                                      slew_upper=get(group, "slew_upper_threshold", where),
                                      **figures))
        except TheveninError as error:
            raise TheveninError(f"{path}: {where}: {error}") from None
    return tables


def table_path(out, corner, cell):
    """Driver file of a cell by its full name, beside the holders of build/drivers/CORNER."""
    return Path(out) / corner / "thevenin" / f"{cell}.toml"


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def worst(table, name):
    """Largest error in s and largest relative error of one figure, each with its point."""
    errors, measured = getattr(table, f"{name}_errors"), getattr(table, f"{name}s")
    points = [(errors[row][column], measured[row][column], table.index_1[row], table.index_2[column])
              for row in range(len(table.index_1)) for column in range(len(table.index_2))]
    largest = max(points, key=lambda point: abs(point[0]))
    relative = max(points, key=lambda point: abs(point[0]) / max(abs(point[1]), 1e-18))
    return largest, relative


def report_line(table):
    state = state_text(table.state)
    kind = "" if table.timing_type == COMBINATIONAL else f"{table.timing_type} "
    parts = []
    for name in ("delay", "transition"):
        (error, value, tin, load), (share_error, share_value, share_tin, share_load) = worst(table,
                                                                                           name)
        parts.append(f"{name} {error * 1e12:+.2f} ps ({100 * error / abs(value):+.2f}%) at "
                     f"{tin * 1e9:.4g} ns, {load * 1e12:.4g} pF, worst share "
                     f"{100 * share_error / abs(share_value):+.2f}% at {share_tin * 1e9:.4g} ns, "
                     f"{share_load * 1e12:.4g} pF")
    return (f"  {kind}{table.related}->{table.output} {state} {table.edge}: " + "; ".join(parts) +
            f"; {table.seconds:.1f} s inside ngspice")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    import argparse
    import sys

    from .characterise import CharacteriseError
    from .extract import MODES, ExtractError
    from .kit import KitError
    from .libread import LibertyError
    from .runs import RunError

    parser = argparse.ArgumentParser(prog="python -m coxtalk.thevenin",
                                     description="Thevenin switching drivers of cells.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL")
    parser.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    parser.add_argument("--runs", type=Path, default=RUNS_DIR)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--kit", default="sky130hd")
    parser.add_argument("--netlists", type=Path, default=MODES["c"],
                        help="folder of the extracted netlists")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")

    start = monotonic()
    seconds = 0.0
    try:
        kit = Kit(arguments.kit)
        for cell in arguments.cells:
            cell_start = monotonic()
            name = kit.cell_name(cell)
            tables = fit_cell(name, arguments.corner, arguments.netlists / f"{name}.spice",
                              arguments.runs, arguments.workers, kit)
            path = table_path(arguments.out, arguments.corner, name)
            write_tables(path, tables, arguments.corner)
            spent = sum(table.seconds for table in tables)
            seconds += spent
            print(f"{name}: {len(tables)} tables, {spent:.1f} s inside ngspice, "
                  f"{monotonic() - cell_start:.1f} s wall, {path}")
            for table in tables:
                print(report_line(table))
    except (TheveninError, CharacteriseError, ExtractError, KitError, LibertyError,
            RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"all: {seconds:.1f} s inside ngspice, {monotonic() - start:.1f} s wall on "
          f"{arguments.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
