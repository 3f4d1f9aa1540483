# ----------------------------------------------------------------------
# abcd_check.py  ABCD model against the converged ngspice ladder
# ----------------------------------------------------------------------

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bound import BoundError, for_line, share_above
from .ladder_side import ladder_figures, ladder_sides
from .laplace import TERMS
from .libread import LibertyError
from .modal import transfer
from .reference import (ACCURACY, Phasor, ReferenceError, TIGHTENED, ac_analysis, ac_reader,
                        ladder_deck, tightened)
from .report import ReportError, figure_rows, options, run_head, run_record, scale, side_failures
from .runs import RunError, run_deck
from .wires import LEVELS, WireError
from .xtalk import (CORNER, DIRECTIONS, DRIVER_OHM, ENGINE_ERRORS, RAMP, Case, Figures,
                    ModelSide, make_case, model_figures, setting)

AC_HZ       = 1e9
AC_LIMIT    = 0.01           # relative
TRANSFER_HZ = np.logspace(7, 12, 51)

RUNS        = Path("build/runs/abcd")
DATA        = Path("build/abcd")


class CheckError(Exception):
    pass


ERRORS = (CheckError, ReportError, ReferenceError, RunError, WireError, LibertyError,
          BoundError) + ENGINE_ERRORS


# ----------------------------------------------------------------------
# Check of one length
# ----------------------------------------------------------------------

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


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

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
