# ----------------------------------------------------------------------
# ladder_side.py  The ngspice ladder with linear drivers
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .figures import Delay, coupled_delay
from .reference import ACCURACY, Ramp, coupled_line, ladder_deck, tightened, tran_analysis
from .report import Row, figure_rows
from .runs import run_decks
from .xtalk import (EDGES, SENSES, Figures, aggressor_edge, edge_levels, inputs, peak_fifth,
                    quiet_figures, search_figures, take_extrema, time_fifth)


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
