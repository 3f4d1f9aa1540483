# ----------------------------------------------------------------------
# abcd_check.py  ABCD model against the converged ngspice ladder
# ----------------------------------------------------------------------

import argparse
import datetime
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .bound import BoundError, for_line, share_above
from .figures import (PEAK_LIMIT_V, Delay, FigureError, coupled_delay, delay_limit, full_swing,
                      glitch, is_number, search, skew_window)
from .kit import CORNERS
from .laplace import TERMS, LinearPair, TransformError
from .libread import LibertyError, pin_capacitance
from .modal import Line, ModelError, Terminations, far_end, transfer
from .reference import (ACCURACY, SECTIONS, Phasor, Ramp, ReferenceError, Wire, ac_analysis,
                        ac_reader, TIGHTENED, coupled_line, ladder_deck, tightened, tran_analysis)
from .runs import RunError, run_deck, run_decks
from .wires import LEVELS, WireError, read_table
from .xtalk import Drive, DriveError, Drives, Superposition, inputs

CORNER     = "tt_025C_1v80"
DRIVER_OHM = 150.0
RAMP       = 50e-12          # s, 0 to 100%
LEAD       = 20e-12          # s, before the first edge
RECEIVER   = ("sky130_fd_sc_hd__inv_1", "A")
SETTLE     = 10.0            # time constants and flight times after the last edge
REACH      = 2.0             # skew window widths either side of its centre
AC_HZ      = 1e9
AC_LIMIT   = 0.01            # relative
TRANSFER_HZ = np.logspace(7, 12, 51)

EDGES      = ("rise", "fall")
DIRECTIONS = ("same", "opposite")
SENSES     = ("least", "greatest")
RUNS       = Path("build/runs/abcd")
DATA       = Path("build/abcd")


class CheckError(Exception):
    pass


ERRORS = (CheckError, FigureError, ModelError, TransformError, ReferenceError, RunError, WireError,
          LibertyError, BoundError, DriveError)


def peak_fifth(_value):
    return PEAK_LIMIT_V / 5.0


def time_fifth(value):
    return delay_limit(value) / 5.0


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def aggressor_edge(edge, direction):
    return edge if direction == "same" else opposite(edge)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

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
    linear drivers of driver_ohm and RAMP on both lines with Thevenin drivers.
    """
    entry = table.level(level)
    spacing = entry.at_multiple(multiple)
    line = Line.from_table(table, level, spacing.spacing_um)
    if drives is None:
        drives = Drives(Drive.linear(driver_ohm, RAMP), Drive.linear(driver_ohm, RAMP))
    if not isinstance(drives, Drives):
        raise CheckError(f"{level}: drivers must be Drives, not {type(drives).__name__}")
    terminations = Terminations(drives.victim.resistance, drives.aggressor.resistance, load, load)
    length = entry.length_um if length_um is None else length_um
    if not (is_number(length) and length > 0):
        raise CheckError(f"{level}: length {length!r} um must be positive")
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


class LadderSide:
    """An ngspice ladder, coupled waveforms composed from single-edge runs.

    line is the subcircuit of the netlist writer. The ladder and its drivers
    are linear, so the victim's far end with both lines switching is the sum
    of its runs with one line switching at a time.
    """
    def __init__(self, case, line, max_step, accuracy=ACCURACY, name="ngspice ladder"):
        self.name = name
        self.case = case
        self.line = line
        self.max_step = max_step
        self.accuracy = accuracy

    def ramp(self, line, input_time, edge):
        drive = getattr(self.case.drives, line)
        return Ramp(input_time + drive.start, drive.duration, *edge_levels(edge, self.case.vdd))

    def base_decks(self, folder):
        vdd, lead = self.case.vdd, self.case.lead
        cases = {
            "victim_rise":    (self.ramp("victim", lead, "rise"), 0.0),
            "victim_fall":    (self.ramp("victim", lead, "fall"), 0.0),
            "aggressor_rise": (0.0, self.ramp("aggressor", lead, "rise")),
            "aggressor_fall": (vdd, self.ramp("aggressor", lead, "fall")),
        }
        return [(self.deck(name, victim, aggressor), folder / name)
                for name, (victim, aggressor) in cases.items()], list(cases)

    def deck(self, name, victim, aggressor):
        case = self.case
        return ladder_deck(f"{case.level} {case.length_um:g} um {name}", self.line,
                           victim, aggressor, case.terminations.victim_ohm,
                           case.terminations.aggressor_ohm, case.terminations.victim_load,
                           case.terminations.aggressor_load,
                           tran_analysis(case.window, self.max_step), self.accuracy)

    def take(self, names, results):
        self.waves = {name: (run.wave["time"], run.wave["v(victim_far)"], run.wave["v(aggressor_far)"])
                      for name, run in zip(names, results)}

    def glitch_wave(self, level):
        time, victim, _ = self.waves["aggressor_rise" if level == "low" else "aggressor_fall"]
        return time, victim

    def quiet_wave(self, line, edge):
        if line == "victim":
            time, victim, _ = self.waves[f"victim_{edge}"]
            return time, victim
        time, _, aggressor = self.waves[f"aggressor_{edge}"]
        return time, aggressor

    def coupled_wave(self, edge, direction, skew):
        victim_time, victim, _ = self.waves[f"victim_{edge}"]
        other_time, other, _ = self.waves[f"aggressor_{aggressor_edge(edge, direction)}"]
        lead = self.case.lead
        victim_input, aggressor_input = inputs(lead, skew)
        step = self.max_step / 2.0
        grid = np.arange(0.0, self.case.window + step / 2.0, step)

        # the circuit rests before its first ramp, so earlier times take the first value
        shifted = np.interp(grid - (victim_input - lead), victim_time, victim)
        deviation = np.interp(grid - (aggressor_input - lead), other_time, other - other[0])
        return grid, shifted + deviation

    def direct_deck(self, edge, direction, skew):
        victim_input, aggressor_input = inputs(self.case.lead, skew)
        victim = self.ramp("victim", victim_input, edge)
        aggressor = self.ramp("aggressor", aggressor_input, aggressor_edge(edge, direction))
        return self.deck(f"victim {edge}, aggressor {direction}, skew {skew * 1e12:.3f} ps",
                         victim, aggressor)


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
                raise CheckError(f"{case.level}: skew window of {width * 1e12:.1f} ps about "
                                 f"{centre * 1e12:.1f} ps reaches past the run's "
                                 f"{case.reach * 1e12:.1f} ps")
            result.windows[(edge, direction)] = (centre, width)

            def evaluate(skew, edge=edge, direction=direction):
                if abs(skew) > case.reach:
                    raise CheckError(f"{case.level}: skew {skew * 1e12:.1f} ps past the run's reach")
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


# ----------------------------------------------------------------------
# Check of one length
# ----------------------------------------------------------------------

@dataclass
class Row:
    figure:    str
    model:     float
    ladder:    float
    allowed:   float
    unit:      str
    model_n:   int | None = None
    ladder_n:  int | None = None

    @property
    def difference(self):
        return self.model - self.ladder

    @property
    def passed(self):
        return abs(self.difference) < self.allowed


@dataclass
class Outcome:
    case:         Case
    rows:         list
    convergence:  list
    composition:  list
    model:        Figures
    ladder:       Figures
    floor:        float
    bound:        object
    ac:           tuple
    ngspice_runs: int
    seconds:      float
    model_error:  str | None = None

    @property
    def failures(self):
        found = side_failures(self.case.level, "ABCD model", "ladder", self.rows,
                              self.model_error, self.convergence, self.composition)
        model, ladder = self.ac
        if not abs(model - ladder) <= AC_LIMIT * abs(ladder):
            found.append(f"{self.case.level}: ABCD transfer at {AC_HZ:g} Hz misses the ladder's AC run")
        return found


def side_failures(where, model, ladder, rows, error, convergence, composition):
    """Misses of an engine side against an ngspice ladder, and of the ladder itself."""
    found = [f"{where}: {model} misses the {ladder} on {row.figure}"
             for row in rows if not row.passed]
    if error:
        found.append(f"{where}: {model} misses the {ladder}, its figures cannot be taken ({error})")
    found += [f"{where}: {ladder} not converged on {row.figure}"
              for row in convergence if not row.passed]
    found += [f"{where}: composed {ladder} waveform misses its direct run on {row.figure}"
              for row in composition if not row.passed]
    return found


def scale(unit):
    return 1e3 if unit == "mV" else 1e12


def figure_rows(model, ladder, model_extrema=None, ladder_extrema=None, peak_allowed=peak_fifth,
                time_allowed=time_fifth):
    """Rows of every figure, each allowed peak_allowed(peak) or time_allowed(value) of the second."""
    rows = []
    for level in ("low", "high"):
        first, second = model.glitches[level], ladder.glitches[level]
        rows.append(Row(f"glitch peak, victim {level}", abs(first.peak), abs(second.peak),
                        peak_allowed(second.peak), "mV"))
        rows.append(Row(f"glitch width, victim {level}", first.width, second.width,
                        time_allowed(second.width), "ps", first.crossings, second.crossings))
    for edge in EDGES:
        first, second = model.quiet[edge], ladder.quiet[edge]
        rows.append(Row(f"delay, victim {edge}, quiet", first.delay, second.delay,
                        time_allowed(second.delay), "ps", first.crossings, second.crossings))
    model_extrema = model_extrema or model.extrema
    ladder_extrema = ladder_extrema or ladder.extrema
    for edge in EDGES:
        for direction in DIRECTIONS:
            for sense in SENSES:
                first = model_extrema[(edge, direction, sense)]
                second = ladder_extrema[(edge, direction, sense)]
                rows.append(Row(f"{sense} delay, victim {edge}, aggressor {direction}",
                                first.delay, second.delay, time_allowed(second.delay), "ps",
                                first.crossings, second.crossings))
    return rows


def ladder_sides(case):
    """The ladder of the check, and the ladder that shows its convergence.

    The second has twice the sections, half the maximum step, and reltol,
    abstol and chgtol divided by ten (architecture section 6.2).
    """
    return (LadderSide(case, coupled_line(case.wire, case.sections), case.max_step),
            LadderSide(case, coupled_line(case.wire, 2 * case.sections), case.max_step / 2.0,
                       tightened(ACCURACY),
                       name="convergence ladder"))


@dataclass
class LadderFigures:
    """Figures of an ngspice ladder and of the ladder that shows its convergence."""
    ladder:       Figures
    converged:    Figures
    floor:        float
    convergence:  list
    composition:  list
    runs:         int
    seconds:      float


def ladder_figures(nominal, doubled, folder, workers, peak_allowed=peak_fifth,
                   time_allowed=time_fifth):
    """Every figure of an ngspice ladder, its extrema from direct runs.

    doubled is the same line, or a finer one, run more tightly; the move of
    the quiet delay between the two is the noise floor of the skew search,
    and the second searches its own skews.
    """
    folder = Path(folder)
    decks, names = nominal.base_decks(folder / "nominal")
    more, _ = doubled.base_decks(folder / "doubled")
    results = run_decks(decks + more, workers)
    nominal.take(names, results[:len(names)])
    doubled.take(names, results[len(names):])

    # quiet figures, and the floor of the quiet delay from the second ladder
    ladder, converged = Figures(), Figures()
    quiet_figures(nominal, ladder)
    quiet_figures(doubled, converged)
    floor = max(abs(ladder.quiet[edge].delay - converged.quiet[edge].delay) for edge in EDGES)
    search_figures(nominal, ladder, floor)

    # direct runs of the ladder at its extrema
    case = nominal.case
    keys, decks, quiet_extrema = [], [], {}
    for (edge, direction), found in ladder.searches.items():
        for sense in SENSES:
            extremum = getattr(found, sense)

            # the quiet delay is taken from the run of the victim alone
            if extremum.at_quiet:
                ladder.extrema[(edge, direction, sense)] = Delay(extremum.delay,
                                                                 extremum.crossings)
                quiet_extrema[(edge, direction, sense)] = ladder.extrema[(edge, direction, sense)]
                continue
            keys.append((edge, direction, sense, extremum))
            decks.append((nominal.direct_deck(edge, direction, extremum.skew),
                          folder / "direct" / f"{edge}_{direction}_{sense}"))
    direct = run_decks(decks, workers)
    composition = []
    for (edge, direction, sense, extremum), run in zip(keys, direct):
        victim_input, _ = inputs(case.lead, extremum.skew)
        found = coupled_delay(run.wave["time"], run.wave["v(victim_far)"], victim_input,
                              case.vdd, edge, f"ladder direct run {run.folder}")
        ladder.extrema[(edge, direction, sense)] = found
        composition.append(Row(f"{sense} delay, victim {edge}, aggressor {direction}",
                               extremum.delay, found.delay, time_allowed(found.delay), "ps",
                               extremum.crossings, found.crossings))

    # the second ladder at its own extrema: at a skew where the last crossing
    # jumps, the first ladder's skew can lie across the jump on the second
    search_figures(doubled, converged, floor)
    take_extrema(converged)
    composed = {(edge, direction, sense): Delay(extremum.delay, extremum.crossings)
                for (edge, direction, sense, extremum) in keys}
    composed.update(quiet_extrema)
    convergence = figure_rows(converged, ladder, converged.extrema, composed, peak_allowed,
                              time_allowed)
    seconds = sum(run.seconds for run in results) + sum(run.seconds for run in direct)
    return LadderFigures(ladder, converged, floor, convergence, composition,
                         len(results) + len(direct), seconds)


def model_figures(make_side, floor):
    """(Figures, None) of a Laplace engine side in its own window, or (None, the error)."""
    model = Figures()
    try:
        side = make_side()
        quiet_figures(side, model)
        search_figures(side, model, floor)
        take_extrema(model)
    except (CheckError, FigureError, ModelError, TransformError, DriveError) as error:
        return None, str(error)
    return model, None


def check_length(case, runs, workers, log=print):
    start = time.monotonic()
    folder = Path(runs) / case.level

    # ladder, nominal and doubled, one edge a run
    nominal, doubled = ladder_sides(case)
    found = ladder_figures(nominal, doubled, folder, workers)
    ac_deck = ladder_deck(f"{case.level} {case.length_um:g} um AC", nominal.line,
                          0.0, Phasor(0.0), case.terminations.victim_ohm,
                          case.terminations.aggressor_ohm, case.terminations.victim_load,
                          case.terminations.aggressor_load, ac_analysis(AC_HZ))
    ac_run = run_deck(ac_deck, folder / "ac", reader=ac_reader(AC_HZ))

    # the model in its own window; a model whose figures cannot be taken misses
    model, model_error = model_figures(lambda: ModelSide(case), found.floor)
    rows, model_ac = [], complex("nan")
    if model is not None:
        rows = figure_rows(model, found.ladder)
        model_ac = complex(transfer(case.line, case.terminations, [AC_HZ])[0][0])

    bound = for_line(case.line, case.terminations, case.drives.aggressor.duration, case.vdd)
    seconds = found.seconds + ac_run.seconds
    outcome = Outcome(case, rows, found.convergence, found.composition, model, found.ladder,
                      found.floor, bound, (model_ac, ac_run.wave["victim_far"]),
                      found.runs + 1, seconds, model_error)
    log(f"{case.level}: {outcome.ngspice_runs} ngspice runs, {seconds:.1f} s inside ngspice, "
        f"{time.monotonic() - start:.1f} s wall")
    return outcome


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

@dataclass
class Check:
    corner:   str
    table:    object
    load:     float
    vdd:      float
    outcomes: list
    workers:  int
    seconds:  float

    @property
    def failures(self):
        return [failure for outcome in self.outcomes for failure in outcome.failures]

    @property
    def bound_share(self):
        taken = [outcome for outcome in self.outcomes if outcome.model is not None]
        if not taken:
            raise CheckError("no model peak to set the bound beside")
        bounds = [outcome.bound.peak for outcome in taken for _ in ("low", "high")]
        peaks = [outcome.model.glitches[level].peak for outcome in taken
                 for level in ("low", "high")]
        return share_above(bounds, peaks)


def library_path(corner):
    return Path("lib") / corner / f"{RECEIVER[0]}.lib"


def setting(corner, table_path=None, library=None):
    """(wire table, receiver load, supply) of a corner."""
    if corner not in CORNERS:
        raise CheckError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    table = read_table(table_path or Path("build/wires") / f"{corner}.toml")
    if table.corner != corner:
        raise CheckError(f"wire table is of corner {table.corner}, not {corner}")
    load = pin_capacitance(library or library_path(corner), *RECEIVER)
    return table, load, CORNERS[corner]["vdd"]


def run_check(corner=CORNER, table_path=None, library=None, workers=2, runs=RUNS,
              levels=None, log=print):
    table, load, vdd = setting(corner, table_path, library)
    start = time.monotonic()
    outcomes = []
    for level in levels or [level.name for level in LEVELS]:
        case = make_case(table, level, vdd, load)
        outcomes.append(check_length(case, runs, workers, log))
    return Check(corner, table, load, vdd, outcomes, workers, time.monotonic() - start)


def write_transfer(check, folder=DATA):
    """Victim far end per volt of aggressor source against frequency, one file per level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for outcome in check.outcomes:
        case = outcome.case
        from_aggressor, from_victim = transfer(case.line, case.terminations, TRANSFER_HZ)
        path = folder / f"transfer.{check.corner}.{case.level}.csv"
        lines = ["# generated by coxtalk.abcd_check: ABCD victim far end per volt of source",
                 "frequency_hz,aggressor_magnitude,aggressor_phase_deg,victim_magnitude,victim_phase_deg"]
        for frequency, first, second in zip(TRANSFER_HZ, from_aggressor, from_victim):
            lines.append(f"{frequency:.6g},{abs(first):.6g},{math.degrees(np.angle(first)):.4f},"
                         f"{abs(second):.6g},{math.degrees(np.angle(second)):.4f}")
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


def run_record(command):
    """Command, date and ngspice version of a run, for its datasheet page."""
    return {"command": command, "ngspice": ngspice_version(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def run_head(run):
    """Opening lines of a page's run table."""
    return ["## 2. Run", "", "The run that made the figures is given in the table below.", "",
            "| item | value |", "|---|---|", f"| command | `{run['command']}` |",
            f"| date | {run['date']} |", f"| ngspice | {run['ngspice']} |"]


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckError("ngspice not found on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise CheckError("ngspice -v gave no version")


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def options(accuracy, names=None):
    """Accuracy options as text, such as reltol 1e-05 and abstol 1e-15."""
    names = names or list(accuracy)
    words = [f"{name} {accuracy[name]:g}" for name in names]
    return ", ".join(words[:-1]) + " and " + words[-1]


def value(row, number):
    return f"{number * scale(row.unit):.3f}"


def markdown(check, run):
    """Datasheet page of the check; run holds command, date, ngspice version."""
    outcomes = check.outcomes
    lines = [
        "# The ABCD model against the ngspice ladder",
        "",
        f"This page is generated by `{run['command']}`, which rewrites it whole. It compares the "
        f"even and odd mode ABCD model of the coupled pair with a converged RLC ladder simulated "
        f"in ngspice, at {check.corner}, for each length at its minimum spacing. Both lines are "
        f"driven through {DRIVER_OHM:g} ohm by a {RAMP * 1e12:g} ps ramp (0 to 100%) of the full "
        f"{check.vdd:g} V supply, and each far end carries the A pin capacitance of inv_1 from the "
        f"committed library, {check.load * 1e15:.3f} fF.",
        "",
        "## 1. Method",
        "",
        "The model decouples the pair into its even mode (L + M, Cg) and odd mode (L - M, "
        "Cg + 2 Cc), forms the four-port chain matrix from the two mode matrices, and solves the "
        "drivers and receivers on the conductors as a 2 by 2 system at each frequency. Waveforms "
        f"come from a Fourier series with damping of {TERMS} terms along Re(s) = 8/T over a "
        "period of twice the window T, summed by FFT on a 0.25 ps grid. de Hoog's continued "
        "fraction was tried on the 4000 um line and was not used, because it stayed 11 mV from a "
        "256-section ladder at 161 terms where the plain series came within 0.5 mV at 4000 "
        "terms (*coxtalk design review*, row P7).",
        "",
        "The ladder has equal sections of series R and L on each line, a K element between the "
        "two inductors of a section, and ground and coupling capacitance at the section ends. "
        f"It runs with a maximum step of a hundredth of the ramp and with {options(ACCURACY)}. "
        "Because the ladder and its "
        "drivers are linear, the coupled waveforms of the skew search are composed from four "
        "runs with one line switching at a time, and every extremum so found is run again with "
        "both edges in one deck. The ladder's figures in section 4 are those of the direct runs. "
        "Convergence is shown by a second ladder with twice the sections, "
        f"half the maximum step and {options(tightened(ACCURACY), TIGHTENED)}, a tenth of the "
        "first ladder's. It runs its own skew search, and its least and greatest delays are "
        "compared with the first ladder's, because where the last crossing jumps with the "
        "skew the first ladder's skew can lie across the jump on the second (*coxtalk design "
        "review*, row P10). The tolerances are part of the check because doubling the sections "
        "at one tolerance moved the 4000 um peak by under 0.4 mV while that ladder stood 1.1 mV "
        "from its converged value (*Design review of the architecture*, finding R20).",
        "",
        "The skew search follows section 6.3 of the architecture. The window is centred on the "
        "victim's quiet delay less the aggressor's, is as wide as both output full swings, and "
        "holds 7 coarse skews. Both the least and the greatest delay are refined by "
        "golden-section steps, or by bisection where the crossing count changes, until the skew "
        "bracket is under a quarter of the delay's limit. Each side searches its own window. "
        "The noise floor of the quiet delay is the move of the ladder's quiet delay between "
        "the two ladders, and an extremum at a window end within it means no interaction.",
        "",
        *run_head(run),
        f"| ngspice runs | {sum(o.ngspice_runs for o in outcomes)} runs, "
        f"{sum(o.seconds for o in outcomes):.1f} s inside ngspice on {check.workers} workers |",
        f"| wire table | build/wires/{check.corner}.toml, Magic style {check.table.style} |",
        "",
        "## 3. Lines",
        "",
        "The lines and the ladders of the run are given in the table below.",
        "",
        "| level | length (um) | layer | spacing (um) | R (ohm/um) | Cg (aF/um) | Cc (aF/um) "
        "| L (pH/um) | M (pH/um) | sections | window (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        case, line = outcome.case, outcome.case.line
        lines.append(f"| {case.level} | {case.length_um:g} | {case.layer} | {case.spacing_um:g} "
                     f"| {line.r:.4g} | {line.cg * 1e18:.2f} | {line.cc * 1e18:.2f} "
                     f"| {line.l * 1e12:.4f} | {line.m * 1e12:.4f} | {case.sections} "
                     f"| {case.window * 1e12:.0f} |")
    lines += [
        "",
        "## 4. Model against the ladder",
        "",
        "Each figure of the model is compared with the ladder's in the table below. The allowed "
        "difference is a fifth of the figure's budget, 3 mV for a peak and 1% or 0.4 ps, the "
        "larger, for a width or a delay. A delay is measured from the victim ramp's 50% point to "
        "the last 50% crossing at its far end, and the crossing counts of model and ladder are "
        "given after it.",
        "",
        "| level | figure | model | ladder | difference | allowed | crossings | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        for row in outcome.rows:
            counts = "" if row.model_n is None else f"{row.model_n}, {row.ladder_n}"
            lines.append(f"| {outcome.case.level} | {row.figure} ({row.unit}) | {value(row, row.model)} "
                         f"| {value(row, row.ladder)} | {value(row, row.difference)} "
                         f"| {value(row, row.allowed)} | {counts} "
                         f"| {'pass' if row.passed else 'FAIL'} |")
    lines += [
        "",
        "## 5. Convergence and composition",
        "",
        "The table below gives, for each length, the largest move of any figure when the "
        "sections are doubled, the step halved and reltol, abstol and chgtol divided by ten, "
        "and the largest difference between a "
        "composed extremum and its direct run, each as a share of its allowed difference.",
        "",
        "| level | noise floor (ps) | largest move | its figure | largest composition difference "
        "| its figure |",
        "|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        move = max(outcome.convergence, key=lambda row: abs(row.difference) / row.allowed)
        joined = max(outcome.composition, key=lambda row: abs(row.difference) / row.allowed)
        lines.append(f"| {outcome.case.level} | {outcome.floor * 1e12:.3g} "
                     f"| {100 * abs(move.difference) / move.allowed:.1f}% "
                     f"({value(move, abs(move.difference))} {move.unit}) | {move.figure} "
                     f"| {100 * abs(joined.difference) / joined.allowed:.1f}% "
                     f"({value(joined, abs(joined.difference))} {joined.unit}) | {joined.figure} |")
    lines += [
        "",
        "## 6. Skew search",
        "",
        "The windows and the skews of the model's and the ladder's extrema for the rising "
        "victim are given in the table below. An extremum marked none lies at a window end "
        "within the noise floor. Where the delay equals the quiet delay over a range of skews, "
        "the skew at which an extremum is reported within that range carries no meaning.",
        "",
        "| level | aggressor | window centre (ps) | width (ps) | side | least at (ps) | greatest at (ps) "
        "| steps |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        for direction in DIRECTIONS:
            centre, width = (outcome.model or outcome.ladder).windows[("rise", direction)]
            for figures_ in (side for side in (outcome.model, outcome.ladder) if side is not None):
                found = figures_.searches[("rise", direction)]
                side = "model" if figures_ is outcome.model else "ladder"
                where = ["none" if extremum.no_interaction else f"{extremum.skew * 1e12:.2f}"
                         for extremum in (found.least, found.greatest)]
                lines.append(f"| {outcome.case.level} | {direction} | {centre * 1e12:.2f} "
                             f"| {width * 1e12:.1f} | {side} | {where[0]} | {where[1]} "
                             f"| {found.least.steps}, {found.greatest.steps} |")
    try:
        share = f"{100 * check.bound_share:.0f}% of the {2 * len(outcomes)} glitch points"
    except CheckError:
        share = "none of the glitch points, because the model gave no peak"
    lines += [
        "",
        "## 7. Closed form and transfer",
        "",
        f"The second paper's bound, (Rd + Rs) Cx / tr (1 - exp(-tr / tv)) times VDD with Rs the "
        f"victim wire up to the midpoint, is given beside the model's peak in the table below, "
        f"with the model's victim far end per volt of aggressor source at {AC_HZ / 1e9:g} GHz "
        f"beside ngspice's AC analysis of the ladder. The bound lies above the model's peak at "
        f"{share}.",
        "",
        "| level | bound (mV) | model peak (mV) | tv (ps) | transfer, model | transfer, ladder |",
        "|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        model, ladder = outcome.ac
        peak = ("none" if outcome.model is None
                else f"{abs(outcome.model.glitches['low'].peak) * 1e3:.3f}")
        lines.append(f"| {outcome.case.level} | {outcome.bound.peak * 1e3:.3f} | {peak} "
                     f"| {outcome.bound.tv * 1e12:.2f} | {abs(model):.5f} at {math.degrees(np.angle(model)):.2f} deg "
                     f"| {abs(ladder):.5f} at {math.degrees(np.angle(ladder)):.2f} deg |")
    failures = check.failures
    lines += ["", "## 8. Result", ""]
    if failures:
        lines.append(f"{len(failures)} comparisons failed:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every figure of the model lies within a fifth of its budget of the ladder's, "
                     "every ladder figure moved by less than that between the two ladders of "
                     "the convergence check, and the AC "
                     f"transfers agree within {100 * AC_LIMIT:g}%.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.abcd_check",
                                     description="ABCD model against the converged ngspice ladder")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--table", help="wire table (default build/wires/CORNER.toml)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--doc", help="write the datasheet page here")
    arguments = parser.parse_args(argv)
    command = "python -m coxtalk.abcd_check" + (f" --doc {arguments.doc}" if arguments.doc else "")
    try:
        check = run_check(arguments.corner, arguments.table, workers=arguments.workers,
                          runs=Path(arguments.runs))
        written = write_transfer(check)
        if arguments.doc:
            Path(arguments.doc).write_text(markdown(check, run_record(command)))
    except ERRORS as error:
        print(f"abcd check: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    for failure in check.failures:
        print(f"FAIL {failure}")
    print(f"abcd check: {len(check.failures)} failures over {len(check.outcomes)} lengths")
    return 1 if check.failures else 0


if __name__ == "__main__":
    sys.exit(main())
