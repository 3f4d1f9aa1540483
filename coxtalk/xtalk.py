# ----------------------------------------------------------------------
# xtalk.py  Glitch and coupled delay with linear drivers
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .figures import (PEAK_LIMIT_V, FigureError, coupled_delay, delay_limit, full_swing, glitch,
                      is_number, search, skew_window)
from .kit import CORNERS
from .laplace import TERMS, LinearPair, TransformError
from .libread import pin_capacitance
from .modal import Line, ModelError, Terminations, far_end
from .reference import SECTIONS, Wire
from .wires import read_table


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
    """Linear driver, a ramp behind a resistance.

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
    """Far-end waveforms of a linear pair with linear drivers on both lines.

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
# Linear-driver case
# ----------------------------------------------------------------------

CORNER     = "tt_025C_1v80"
DRIVER_OHM = 150.0
RAMP       = 50e-12          # s, 0 to 100%
LEAD       = 20e-12          # s, before the first edge
RECEIVER   = ("sky130_fd_sc_hd__inv_1", "A")
SETTLE     = 10.0            # time constants and flight times after the last edge
REACH      = 2.0             # skew window widths either side of its centre
SENSES     = ("least", "greatest")


class CaseError(DriveError):
    pass


ENGINE_ERRORS = (DriveError, FigureError, ModelError, TransformError)


def peak_fifth(_value):
    return PEAK_LIMIT_V / 5.0


def time_fifth(value):
    return delay_limit(value) / 5.0


@dataclass
class Case:
    level:        str
    layer:        str
    length_um:    float
    spacing_um:   float
    line:         Line
    wire:         Wire
    terminations: Terminations
    vdd:          float
    window:       float
    reach:        float
    sections:     int
    max_step:     float
    drives:       Drives
    lead:         float         # s, the earliest input's 50% crossing


def make_case(table, level, vdd, load, driver_ohm=DRIVER_OHM, multiple=1.0, length_um=None,
              sections=None, drives=None):
    """The pair of one level at one spacing, its terminations, window and ladder.

    length_um and sections, where given, replace the level's length and the
    section count of its converged ladder. drives, where given, replaces the
    linear drivers of driver_ohm and RAMP on both lines.
    """
    entry = table.level(level)
    spacing = entry.at_multiple(multiple)
    line = Line.from_table(table, level, spacing.spacing_um)
    if drives is None:
        drives = Drives(Drive.linear(driver_ohm, RAMP), Drive.linear(driver_ohm, RAMP))
    if not isinstance(drives, Drives):
        raise CaseError(f"{level}: drivers must be Drives, not {type(drives).__name__}")
    terminations = Terminations(drives.victim.resistance, drives.aggressor.resistance, load, load)
    length = entry.length_um if length_um is None else length_um
    if not (is_number(length) and length > 0):
        raise CaseError(f"{level}: length {length!r} um must be positive")
    line = replace(line, length_um=length)

    # windows from the odd mode's time constant and the slower mode's flight
    capacitance = (spacing.cg + 2.0 * spacing.cc) * length + load
    ohm = max(drives.victim.resistance, drives.aggressor.resistance)
    ramp = max(drives.victim.duration, drives.aggressor.duration)
    tau = (ohm + entry.r * length) * capacitance
    flight = length * max(math.sqrt((spacing.l + spacing.m) * spacing.cg),
                          math.sqrt((spacing.l - spacing.m) * (spacing.cg + 2.0 * spacing.cc)))
    swing = ramp + 2.5 * tau + flight
    reach = REACH * 2.0 * swing
    lead = drives.lead(LEAD)
    late = max(drives.victim.start + drives.victim.duration,
               drives.aggressor.start + drives.aggressor.duration)
    window = lead + reach + late + SETTLE * (tau + flight)
    return Case(level=level, layer=entry.layer, length_um=length, spacing_um=spacing.spacing_um,
                line=line, wire=replace(Wire.from_table(entry, spacing), length_um=length),
                terminations=terminations,
                vdd=vdd, window=window, reach=reach,
                sections=SECTIONS[level] if sections is None else sections,
                max_step=min(drives.victim.duration, drives.aggressor.duration) / 100.0,
                drives=drives, lead=lead)


def edge_levels(edge, vdd):
    """(level before, level after) of an edge."""
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def library_path(corner):
    return Path("lib") / corner / f"{RECEIVER[0]}.lib"


def setting(corner, table_path=None, library=None):
    """(wire table, receiver load, supply) of a corner."""
    if corner not in CORNERS:
        raise CaseError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    table = read_table(table_path or Path("build/wires") / f"{corner}.toml")
    if table.corner != corner:
        raise CaseError(f"wire table is of corner {table.corner}, not {corner}")
    load = pin_capacitance(library or library_path(corner), *RECEIVER)
    return table, load, CORNERS[corner]["vdd"]


# ----------------------------------------------------------------------
# Figures of one side
# ----------------------------------------------------------------------

@dataclass
class Figures:
    glitches:  dict = field(default_factory=dict)     # victim level -> Glitch
    quiet:     dict = field(default_factory=dict)     # victim edge -> Delay
    swings:    dict = field(default_factory=dict)     # (line, edge) -> s
    aggressor: dict = field(default_factory=dict)     # edge -> Delay of the aggressor alone
    windows:   dict = field(default_factory=dict)     # (edge, direction) -> (centre, width)
    searches:  dict = field(default_factory=dict)     # (edge, direction) -> Search
    extrema:   dict = field(default_factory=dict)     # (edge, direction, sense) -> Delay


class ModelSide:
    """A network of the Laplace engine with linear drivers, each waveform from the transform.

    network(s) gives the far ends per volt of source; by default it is the
    ABCD model of the case's line.
    """

    def __init__(self, case, terms=TERMS, network=None, name="ABCD model"):
        self.name = name
        self.case = case
        if network is None:
            def network(s):
                return far_end(case.line, case.terminations, s)
        self.pair = LinearPair(network, case.vdd, case.window, terms=terms)
        self.model = Superposition(self.pair, case.drives, case.vdd, case.lead)

    def glitch_wave(self, level):
        return self.model.glitch(level)

    def quiet_wave(self, line, edge):
        return self.model.quiet(line, edge)

    def coupled_wave(self, edge, direction, skew):
        return self.model.coupled(edge, direction, skew)


def quiet_figures(side, result):
    vdd = side.case.vdd
    for level in ("low", "high"):
        time, value = side.glitch_wave(level)
        result.glitches[level] = glitch(time, value, 0.0 if level == "low" else vdd,
                                        f"{side.name} glitch, victim {level}")
    for edge in EDGES:
        for line in ("victim", "aggressor"):
            time, value = side.quiet_wave(line, edge)
            what = f"{side.name} {line} {edge}, quiet"
            delay = coupled_delay(time, value, side.case.lead, vdd, edge, what)
            if line == "victim":
                result.quiet[edge] = delay
            else:
                result.aggressor[edge] = delay
            result.swings[(line, edge)] = full_swing(time, value, vdd, edge, what=what)


def search_figures(side, result, floor):
    case = side.case
    for edge in EDGES:
        for direction in DIRECTIONS:
            other = aggressor_edge(edge, direction)
            centre, width = skew_window(result.quiet[edge].delay, result.aggressor[other].delay,
                                        result.swings[("victim", edge)],
                                        result.swings[("aggressor", other)])
            if abs(centre) + REACH * width > case.reach:
                raise CaseError(f"{case.level}: skew window of {width * 1e12:.1f} ps about "
                                 f"{centre * 1e12:.1f} ps reaches past the run's "
                                 f"{case.reach * 1e12:.1f} ps")
            result.windows[(edge, direction)] = (centre, width)

            def evaluate(skew, edge=edge, direction=direction):
                if abs(skew) > case.reach:
                    raise CaseError(f"{case.level}: skew {skew * 1e12:.1f} ps past the run's reach")
                time, value = side.coupled_wave(edge, direction, skew)
                victim_input, _ = inputs(case.lead, skew)
                found = coupled_delay(time, value, victim_input, case.vdd, edge,
                                      f"{side.name} victim {edge}, aggressor {direction}")
                return found.delay, found.crossings

            name = f"{side.name}, {case.level}, victim {edge}, aggressor {direction}"
            result.searches[(edge, direction)] = search(evaluate, centre, width,
                                                        result.quiet[edge].delay, floor, name)


def take_extrema(result):
    """A side's extrema, each where its own search found it."""
    for (edge, direction), found in result.searches.items():
        for sense in SENSES:
            result.extrema[(edge, direction, sense)] = getattr(found, sense)


def model_figures(make_side, floor):
    """(Figures, None) of a Laplace engine side in its own window, or (None, the error)."""
    model = Figures()
    try:
        side = make_side()
        quiet_figures(side, model)
        search_figures(side, model, floor)
        take_extrema(model)
    except ENGINE_ERRORS as error:
        return None, str(error)
    return model, None


# ----------------------------------------------------------------------
# Cells of a point
# ----------------------------------------------------------------------

AGGRESSOR    = ("buf_8", "A")
INPUT_MARGIN = 20e-12        # s, before an input ramp starts


def line_load(entry, spacing, receiver):
    """Ground and coupling capacitance of a line with its receiver, the coupling grounded."""
    return (spacing.cg + spacing.cc) * entry.length_um + receiver
