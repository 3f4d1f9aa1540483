# ----------------------------------------------------------------------
# xtalk.py  Glitch and coupled delay with Thevenin drivers
# ----------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

from .figures import is_number
from .laplace import TransformError, invert, ramp
from .modal import ModelError, terminate


class DriveError(Exception):
    pass


EDGES      = ("rise", "fall")
DIRECTIONS = ("same", "opposite")


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def aggressor_edge(edge, direction):
    """Aggressor output edge for a victim edge and an aggressor direction."""
    if edge not in EDGES:
        raise DriveError(f"edge {edge!r} is neither rise nor fall")
    if direction not in DIRECTIONS:
        raise DriveError(f"aggressor direction {direction!r} is neither same nor opposite")
    return edge if direction == "same" else opposite(edge)


def edge_swing(edge, vdd):
    """(swing, starting level) of an edge."""
    if edge not in EDGES:
        raise DriveError(f"edge {edge!r} is neither rise nor fall")
    return (vdd, 0.0) if edge == "rise" else (-vdd, vdd)


# ----------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    """Thevenin driver, a ramp behind a resistance.

    start is the ramp's start after the driver input's 50% crossing and may
    be negative; duration is the ramp's 0 to 100% time.
    """
    resistance: float        # ohm
    start:      float        # s
    duration:   float        # s

    def __post_init__(self):
        for name in ("resistance", "start", "duration"):
            if not is_number(getattr(self, name)):
                raise DriveError(f"driver {name} {getattr(self, name)!r} is not a number")
        if self.resistance <= 0 or self.duration <= 0:
            raise DriveError(f"driver of {self.resistance:g} ohm and a {self.duration:g} s ramp: "
                             f"both must be positive")

    @classmethod
    def linear(cls, resistance, ramp):
        """A ramp whose midpoint is the input's 50% crossing."""
        return cls(resistance, -ramp / 2.0, ramp)


@dataclass(frozen=True)
class Drives:
    victim:    Drive
    aggressor: Drive

    def lead(self, margin):
        """Time of the earliest input's 50% crossing, with every ramp starting at margin or later."""
        if not (is_number(margin) and margin >= 0):
            raise DriveError(f"lead margin {margin!r} s must not be negative")
        return margin + max(0.0, -self.victim.start, -self.aggressor.start)


def inputs(lead, skew):
    """Victim and aggressor input 50% times; skew is the aggressor's less the victim's."""
    if not (is_number(lead) and is_number(skew)):
        raise DriveError(f"lead {lead!r} and skew {skew!r} must be numbers")
    victim = lead + max(0.0, -skew)
    return victim, victim + skew


# ----------------------------------------------------------------------
# Superposition
# ----------------------------------------------------------------------

class Superposition:
    """Far-end waveforms of a linear pair with Thevenin drivers on both lines.

    pair is a laplace.LinearPair whose network carries the two drivers'
    resistances; each line's ramp is transformed on its own and the far ends
    are their sum, so no time stepping is needed.
    """

    def __init__(self, pair, drives, vdd, lead):
        if not isinstance(drives, Drives):
            raise DriveError(f"drivers must be Drives, not {type(drives).__name__}")
        if not (is_number(vdd) and vdd > 0):
            raise DriveError(f"supply {vdd!r} V must be positive")
        self.pair = pair
        self.drives = drives
        self.vdd = vdd
        self.lead = lead
        if min(lead + drives.victim.start, lead + drives.aggressor.start) < 0:
            raise DriveError(f"a ramp would start before 0 s with the inputs at {lead:.4g} s")

    def ramp(self, line, input_time, edge):
        drive = getattr(self.drives, line)
        swing, _ = edge_swing(edge, self.vdd)
        return (input_time + drive.start, drive.duration, swing)

    def glitch(self, level):
        """Quiet victim at level, aggressor input crossing 50% at the lead."""
        if level == "low":
            return self.pair.victim(aggressor_ramp=self.ramp("aggressor", self.lead, "rise"),
                                    level=0.0)
        if level == "high":
            return self.pair.victim(aggressor_ramp=self.ramp("aggressor", self.lead, "fall"),
                                    level=self.vdd)
        raise DriveError(f"victim level {level!r} is neither low nor high")

    def quiet(self, line, edge):
        """One line switching alone, its far end."""
        _, level = edge_swing(edge, self.vdd)
        if line == "victim":
            return self.pair.victim(victim_ramp=self.ramp("victim", self.lead, edge), level=level)
        if line == "aggressor":
            return self.pair.aggressor(aggressor_ramp=self.ramp("aggressor", self.lead, edge),
                                       level=level)
        raise DriveError(f"line {line!r} is neither victim nor aggressor")

    def coupled(self, edge, direction, skew):
        """Victim far end with both lines switching, the aggressor input skew after the victim's."""
        _, level = edge_swing(edge, self.vdd)
        victim_input, aggressor_input = inputs(self.lead, skew)
        other = aggressor_edge(edge, direction)
        return self.pair.victim(victim_ramp=self.ramp("victim", victim_input, edge),
                                aggressor_ramp=self.ramp("aggressor", aggressor_input, other),
                                level=level)


# ----------------------------------------------------------------------
# Quiet victim with a holder
# ----------------------------------------------------------------------

def holder_window(case, holder, total):
    """Settling time of the linear pair without its skew reach, and then the time for the
    holder's half-supply current to move the victim's capacitance through the supply."""
    capacitance = total + holder.capacitance
    current = abs(holder.current(case.vdd / 2.0))
    if not current > 0:
        raise DriveError(f"holder at {holder.rail:g} V: no holding current at half the supply")
    return case.window - case.reach + capacitance * case.vdd / current


# ----------------------------------------------------------------------
# Effective capacitance
# ----------------------------------------------------------------------

CEFF_ITERATIONS = 20
CEFF_TOLERANCE  = 1e-3       # relative change that ends the iteration


def near_end(chain, terminations, s):
    """Near-end voltages per volt of near-end source, [victim, aggressor] by [victim, aggressor]."""
    chain = np.asarray(chain)
    solution = terminate(chain, terminations, s)
    s = np.asarray(s, dtype=complex)
    load = np.zeros(s.shape + (2, 2), dtype=complex)
    load[..., 0, 0] = s * terminations.victim_load
    load[..., 1, 1] = s * terminations.aggressor_load
    return (chain[..., :2, :2] + chain[..., :2, 2:] @ load) @ solution


def effective_capacitance(driver_at, chain, terminations, line, vdd, window, total, what="driver"):
    """Capacitance that takes the same charge to the driver's 50% point as the line.

    driver_at(load) gives the Drive of the switching line's driver at a lumped
    load, and chain(s) the line's four-port chain matrix. Starting from the
    total capacitance, the driver's ramp is run into the line with the other
    line's driver resistance in place, and the charge delivered up to the near
    end's 50% crossing, over half the swing, is the next load. The iteration
    ends when the load moves by less than CEFF_TOLERANCE, and fails after
    CEFF_ITERATIONS.
    """
    if line not in ("victim", "aggressor"):
        raise DriveError(f"line {line!r} is neither victim nor aggressor")
    if not (is_number(total) and total > 0):
        raise DriveError(f"{what}: total capacitance {total!r} F must be positive")
    if not (is_number(vdd) and vdd > 0):
        raise DriveError(f"{what}: supply {vdd!r} V must be positive")
    index = 0 if line == "victim" else 1
    key = "victim_ohm" if index == 0 else "aggressor_ohm"
    load = total
    for _ in range(CEFF_ITERATIONS):
        drive = driver_at(load)
        if not isinstance(drive, Drive):
            raise DriveError(f"{what}: driver_at gave {drive!r}, not a Drive")
        network = replace(terminations, **{key: drive.resistance})

        # source E, near end V = H E, driver charge (E - V) / (R s)
        def near(s, network=network, drive=drive):
            return near_end(chain(s), network, s)[..., index, index] * ramp(s, 0.0, drive.duration, vdd)

        def charge(s, network=network, drive=drive):
            source = ramp(s, 0.0, drive.duration, vdd)
            return (source - near_end(chain(s), network, s)[..., index, index] * source) \
                / (drive.resistance * s)
        try:
            _, voltage = invert(near, window)
            _, delivered = invert(charge, window)
        except (TransformError, ModelError) as error:
            raise DriveError(f"{what}: {error}") from None
        above = np.nonzero(voltage >= 0.5 * vdd)[0]
        if above.size == 0 or above[0] == 0:
            raise DriveError(f"{what}: the near end does not cross 50% inside {window:.4g} s")
        at = above[0]
        share = (0.5 * vdd - voltage[at - 1]) / (voltage[at] - voltage[at - 1])
        updated = (delivered[at - 1] + share * (delivered[at] - delivered[at - 1])) / (0.5 * vdd)
        if not (is_number(updated) and updated > 0):
            raise DriveError(f"{what}: charge to the 50% point gave {updated!r} F")
        if abs(updated - load) <= CEFF_TOLERANCE * load:
            return float(updated)
        load = float(updated)
    raise DriveError(f"{what}: effective capacitance not settled in {CEFF_ITERATIONS} iterations "
                     f"(last {load * 1e15:.4g} fF)")
