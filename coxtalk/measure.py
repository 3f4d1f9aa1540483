# ----------------------------------------------------------------------
# measure.py  Crossings, delay, transition and charge from waveforms
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class ArcPoint:
    delay:        float
    transition:   float
    crossings:    int
    charge:       float
    charge_other: float = float("nan")    # opposite input edge, clocked decks only


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file missing")
    with open(path) as stream:
        names = stream.readline().split()
        if not names:
            raise MeasureError(f"{path}: waveform has no column names")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if not names or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: garbled waveform ({len(names)} names, shape {data.shape})")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: waveform holds non-finite values or a time step backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


# ngspice exits 0 after a failed measure or an aborted analysis, so the log
# itself is searched for the ways a run can go wrong.
LOG_FAILURES = re.compile(
    r"\berror\b|\bfatal\b|\bfailed\b|timestep too small|singular matrix|"
    r"not available|aborted|could not|can't find|unknown (subckt|model|parameter)",
    re.IGNORECASE)


def check_log(path):
    """Raise on the first line of an ngspice log that tells of a failure."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice log missing")
    text = path.read_text(errors="replace")
    if "ngspice" not in text:
        raise MeasureError(f"{path}: not an ngspice log")
    for number, line in enumerate(text.splitlines(), start=1):
        if LOG_FAILURES.search(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossings(time, value, level, direction=None):
    """Times where value crosses level, linearly interpolated; direction 'rise', 'fall' or None."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in change:
        rising = bool(above[index + 1])
        if direction == "rise" and not rising:
            continue
        if direction == "fall" and rising:
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        result.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return result


def last_crossing(time, value, level, direction, what):
    found = crossings(time, value, level, direction)
    if not found:
        raise MeasureError(f"no {direction} crossing of {level:.4g} V on {what}")
    return found[-1], len(found)


# ----------------------------------------------------------------------
# Arc figures
# ----------------------------------------------------------------------

def arc_point(wave, input_name, output_name, source_name, vdd, input_edge, output_edge,
              thresholds, settle=0.02):
    """Delay at the delay thresholds and transition between the slew thresholds, last crossings.

    thresholds holds fractions: input, output, slew_lower, slew_upper (each for the edge concerned).
    """
    time = wave["time"]
    vin, vout = wave[input_name], wave[output_name]
    target = vdd if output_edge == "rise" else 0.0
    if abs(vout[-1] - target) > settle * vdd:
        raise MeasureError(f"{output_name} ends at {vout[-1]:.4g} V, not settled at {target:.4g} V")

    t_in, _ = last_crossing(time, vin, thresholds["input"] * vdd, input_edge, input_name)
    t_out, count = last_crossing(time, vout, thresholds["output"] * vdd, output_edge, output_name)
    low, _ = last_crossing(time, vout, thresholds["slew_lower"] * vdd, output_edge, output_name)
    high, _ = last_crossing(time, vout, thresholds["slew_upper"] * vdd, output_edge, output_name)
    transition = (high - low) if output_edge == "rise" else (low - high)
    if transition <= 0:
        raise MeasureError(f"{output_name}: slew thresholds crossed out of order")

    current = wave[source_name]
    charge = float(np.trapezoid(current, time))
    return ArcPoint(delay=t_out - t_in, transition=transition, crossings=count, charge=charge)


def pin_capacitance(charge, swing):
    """Input capacitance as charge delivered by the source over the swing."""
    if swing <= 0:
        raise MeasureError(f"swing {swing} V is not positive")
    return abs(charge) / swing


# ----------------------------------------------------------------------
# Clocked and three-state figures
# ----------------------------------------------------------------------

DISABLE_SWING    = 0.10      # share of the enabled offset left at the disable point
DISABLE_LEAST_V  = 0.001     # least offset the driver must hold against the pull


def edge_charge(time, value, current, level, direction):
    """Charge of one input edge: the source current over the span around its last crossing.

    The span runs from halfway after the crossing before it to halfway
    before the crossing after it, so other edges of the same source are
    left out.
    """
    every = crossings(time, value, level)
    own = crossings(time, value, level, direction)
    if not own:
        raise MeasureError(f"no {direction} crossing of {level:.4g} V on the input")
    position = every.index(own[-1])
    start = time[0] if position == 0 else 0.5 * (every[position - 1] + every[position])
    stop = time[-1] if position == len(every) - 1 else 0.5 * (every[position] + every[position + 1])
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def level_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def disable_point(wave, input_name, output_name, vdd, input_edge, output_edge, thresholds,
                  before, swing=DISABLE_SWING):
    """Three-state disable against a pull to the rail the output is released toward.

    The enabled driver holds the output off that rail by an offset.  The
    delay runs from the input threshold to the point where the offset has
    fallen to `swing` of its enabled value, and the transition between the
    shares of the offset that the slew thresholds give.
    """
    time, vin, vout = wave["time"], wave[input_name], wave[output_name]
    rail = vdd if output_edge == "rise" else 0.0
    start = level_at(time, vout, before) - rail
    if (start > 0) == (output_edge == "rise") or abs(start) < DISABLE_LEAST_V:
        raise MeasureError(f"{output_name} is {start * 1000:+.3f} mV off the pulled rail before "
                           f"the edge, so no enabled driver holds it")
    if abs(vout[-1] - rail) > swing * abs(start):
        raise MeasureError(f"{output_name} ends {1000 * (vout[-1] - rail):+.3f} mV off the pulled "
                           f"rail, not released")

    def crossing_at(share):
        found, _ = last_crossing(time, vout, rail + share * start, output_edge, output_name)
        return found

    t_in, _ = last_crossing(time, vin, thresholds["input"] * vdd, input_edge, input_name)
    t_out = crossing_at(swing)
    early = crossing_at(1.0 - thresholds["slew_lower"])
    late = crossing_at(1.0 - thresholds["slew_upper"])
    if late <= early:
        raise MeasureError(f"{output_name}: slew shares of the offset crossed out of order")
    count = len(crossings(time, vout, rail + swing * start, output_edge))
    charge = float(np.trapezoid(wave["i(vin)"], time)) if "i(vin)" in wave else float("nan")
    return ArcPoint(delay=t_out - t_in, transition=late - early, crossings=count, charge=charge)
