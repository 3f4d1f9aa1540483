# ----------------------------------------------------------------------
# ladder_check.py  The 2pi, 4pi and 8pi ladders against ngspice and the ABCD model,
#                  and the linear-driver case against the second paper's Table 1
# ----------------------------------------------------------------------

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .figures import PEAK_LIMIT_V, delay_limit, glitch
from .laplace import TERMS
from .ladder import COUNTS, Ladder
from .ladder_side import LadderSide, ladder_figures, ladder_sides
from .libread import LibertyError
from .reference import ACCURACY, Ramp, ReferenceError, pi_line, tightened
from .report import (ReportError, figure_rows, options, run_head, run_record, scale,
                     side_failures)
from .runs import RunError, run_decks
from .wires import LEVELS, WireError
from .xtalk import (CORNER, DRIVER_OHM, ENGINE_ERRORS, LEAD, RAMP, Figures, ModelSide,
                    edge_levels, make_case, model_figures, peak_fifth, quiet_figures, setting)

# engine against ngspice on the same ladder
GATE_PEAK = 0.5e-3           # V
GATE_TIME = 0.5e-12          # s
# the ngspice ladder's own move at half the step with tighter tolerances
# must stay under a fifth of the gate, so that it does not take the gate
STEADY    = 5.0

MULTIPLES = (1.0, 2.0, 4.0)  # fit spacings of the ladders against the ABCD model

# linear-driver case
LINEAR_LEVEL    = "local"
LINEAR_LENGTH   = 1000.0     # um
LINEAR_SECTIONS = 128
LINEAR_REACH    = 6.0        # times the minimum spacing
LINEAR_COUNT    = 8
PAPER_CLAIM_PCT = 6.0        # Table 1 of the second paper
SHAPE_COLUMNS   = ("Vp-Cadence", "Vp-Hspice")

RUNS = Path("build/runs/ladders")


class LadderCheckError(Exception):
    pass


ERRORS = (LadderCheckError, ReportError, ReferenceError, RunError, WireError,
          LibertyError) + ENGINE_ERRORS


def gate_peak(_value):
    return GATE_PEAK


def gate_time(_value):
    return GATE_TIME


def steady_peak(_value):
    return GATE_PEAK / STEADY


def steady_time(_value):
    return GATE_TIME / STEADY


def engine_side(case, count, terms=TERMS):
    """The Laplace engine's ladder of count pi sections on the case's line."""
    ladder = Ladder(case.line, count)

    def network(s):
        return ladder.far_end(case.terminations, s)
    return ModelSide(case, terms=terms, network=network, name=f"engine {ladder.name}")


# ----------------------------------------------------------------------
# Engine against ngspice on the same ladder
# ----------------------------------------------------------------------

@dataclass
class EnginePoint:
    level:       str
    count:       int
    case:        object
    rows:        list
    convergence: list
    composition: list
    engine:      object
    ladder:      object
    floor:       float
    runs:        int
    seconds:     float
    error:       str | None = None

    @property
    def failures(self):
        return side_failures(f"{self.level} {self.count}pi", "engine", "ngspice ladder",
                             self.rows, self.error, self.convergence, self.composition)


def engine_point(case, count, runs, workers):
    """Every figure of the engine's ladder against the same ladder in ngspice.

    The ngspice ladder runs again at half the maximum step with reltol,
    abstol and chgtol divided by ten; its move sets the noise floor of the
    skew search and must stay under a fifth of the gate.
    """
    line = pi_line(case.wire, count)
    nominal = LadderSide(case, line, case.max_step, name=f"ngspice {count}pi ladder")
    doubled = LadderSide(case, line, case.max_step / 2.0, tightened(ACCURACY),
                         name=f"ngspice {count}pi ladder, half step")
    found = ladder_figures(nominal, doubled, Path(runs) / case.level / f"pi{count}", workers,
                           steady_peak, steady_time)
    engine, error = model_figures(lambda: engine_side(case, count), found.floor)
    rows = [] if engine is None else figure_rows(engine, found.ladder, peak_allowed=gate_peak,
                                                 time_allowed=gate_time)
    return EnginePoint(case.level, count, case, rows, found.convergence, found.composition,
                       engine, found.ladder, found.floor, found.runs, found.seconds, error)


# ----------------------------------------------------------------------
# Ladders against the ABCD model, reported and not gated
# ----------------------------------------------------------------------

@dataclass
class Comparison:
    level:    str
    multiple: float
    case:     object
    floor:    float
    abcd:     object
    ladders:  dict                                   # count -> Figures or None
    rows:     dict                                   # count -> rows against the ABCD model
    errors:   dict = field(default_factory=dict)     # side -> why its figures cannot be taken


def transform_floor(case):
    """Move of the ABCD model's quiet delay when the transform's terms are doubled."""
    first, second = Figures(), Figures()
    quiet_figures(ModelSide(case), first)
    quiet_figures(ModelSide(case, terms=2 * TERMS), second)
    return max(abs(first.quiet[edge].delay - second.quiet[edge].delay) for edge in first.quiet)


def compare_with_abcd(case, multiple):
    floor = transform_floor(case)
    abcd, error = model_figures(lambda: ModelSide(case), floor)
    result = Comparison(case.level, multiple, case, floor, abcd, {}, {})
    if error:
        result.errors["ABCD model"] = error
    for count in COUNTS:
        figures, error = model_figures(lambda: engine_side(case, count), floor)
        result.ladders[count] = figures
        if error:
            result.errors[f"{count}pi ladder"] = error
        elif abcd is not None:
            result.rows[count] = figure_rows(figures, abcd, peak_allowed=lambda _: PEAK_LIMIT_V,
                                             time_allowed=delay_limit)
    return result


# ----------------------------------------------------------------------
# Linear-driver case
# ----------------------------------------------------------------------

def shape_misses(spacings, peaks, what="sweep"):
    """Steps where a peak sweep over spacing does not fall, or bends the wrong way.

    The sweep must fall at every step and be convex: each slope, taken over
    the actual spacings, no steeper than the one before it.
    """
    spacings = np.asarray(spacings, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if spacings.ndim != 1 or spacings.shape != peaks.shape or spacings.size < 3:
        raise LadderCheckError(f"{what}: needs at least three spacings, each with one peak")
    if not (np.all(np.isfinite(spacings)) and np.all(np.isfinite(peaks))):
        raise LadderCheckError(f"{what}: spacings and peaks must be finite numbers")
    if np.any(np.diff(spacings) <= 0):
        raise LadderCheckError(f"{what}: spacings must rise")
    misses = []
    for index in range(1, spacings.size):
        if not peaks[index] < peaks[index - 1]:
            misses.append(f"{what}: peak does not fall from {spacings[index - 1]:g} to "
                          f"{spacings[index]:g} um ({peaks[index - 1]:.6g} to {peaks[index]:.6g})")
    slopes = np.diff(peaks) / np.diff(spacings)
    for index in range(1, slopes.size):
        if not slopes[index] >= slopes[index - 1]:
            misses.append(f"{what}: not convex at {spacings[index]:g} um, slope "
                          f"{slopes[index - 1]:.6g} then {slopes[index]:.6g} per um")
    return misses


@dataclass
class Paper:
    """The second paper's Table 1: spacing (um), two simulated peaks (V), printed error (%)."""
    spacings: list
    columns:  dict                                   # column name -> peaks
    printed:  list

    @property
    def printed_mean(self):
        return sum(self.printed) / len(self.printed)

    def recomputed(self):
        """|Cadence - Hspice| / Hspice in % at each spacing."""
        first, second = (self.columns[name] for name in SHAPE_COLUMNS)
        return [100.0 * abs(a - b) / b for a, b in zip(first, second)]

    def normalised(self, name):
        peaks = self.columns[name]
        return [peak / peaks[0] for peak in peaks]


def read_paper_table(path):
    """Table 1 of the second paper as copied into the fixtures; anything else fails."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LadderCheckError(f"{path}: cannot read the paper's Table 1 ({error})") from None
    lines = [line.rstrip("\n") for line in text.splitlines()]
    if not lines or not lines[0].startswith("Table 1:"):
        raise LadderCheckError(f"{path}: does not start with the caption of Table 1")
    header = [index for index, line in enumerate(lines)
              if line.split("\t")[1:] == list(SHAPE_COLUMNS) + ["%Error"]]
    if len(header) != 1:
        raise LadderCheckError(f"{path}: no single header of spacing, "
                               f"{', '.join(SHAPE_COLUMNS)} and %Error")
    spacings, columns, printed = [], {name: [] for name in SHAPE_COLUMNS}, []
    for number, line in enumerate(lines[header[0] + 1:], start=header[0] + 2):
        if not line.strip():
            if spacings:
                break
            continue
        words = line.split("\t")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LadderCheckError(f"{path}:{number}: row '{line}' is not four numbers") from None
        if len(values) != 4 or not all(math.isfinite(value) and value > 0 for value in values):
            raise LadderCheckError(f"{path}:{number}: row '{line}' is not four positive numbers")
        spacings.append(values[0])
        columns[SHAPE_COLUMNS[0]].append(values[1])
        columns[SHAPE_COLUMNS[1]].append(values[2])
        printed.append(values[3])
    if len(spacings) < 3:
        raise LadderCheckError(f"{path}: Table 1 holds {len(spacings)} rows, fewer than three")
    if any(later <= earlier for earlier, later in zip(spacings, spacings[1:])):
        raise LadderCheckError(f"{path}: Table 1's spacings do not rise")
    return Paper(spacings, columns, printed)


@dataclass
class SweepPoint:
    multiple:   float
    spacing_um: float
    engine:     float          # V, 8pi ladder in the Laplace engine
    ladder:     float          # V, converged ngspice ladder
    converged:  float          # V, the ngspice ladder with twice the sections, half the step
    abcd:       float          # V, ABCD model, for reference

    @property
    def difference_pct(self):
        return 100.0 * (self.engine - self.ladder) / self.ladder

    @property
    def move(self):
        return abs(self.converged - self.ladder)


@dataclass
class Sweep:
    level:    str
    layer:    str
    length:   float
    sections: int
    points:   list
    runs:     int
    seconds:  float

    @property
    def spacings(self):
        return [point.spacing_um for point in self.points]

    def peaks(self, side):
        return [getattr(point, side) for point in self.points]

    @property
    def mean_difference_pct(self):
        return sum(abs(point.difference_pct) for point in self.points) / len(self.points)

    def normalised(self, side):
        peaks = self.peaks(side)
        return [peak / peaks[0] for peak in peaks]

    @property
    def failures(self):
        found = []
        for side, what in (("engine", "8pi ladder"), ("ladder", "ngspice ladder")):
            found += shape_misses(self.spacings, self.peaks(side), f"linear case, {what}")
        for point in self.points:
            if not point.move < peak_fifth(point.ladder):
                found.append(f"linear case: ngspice ladder not converged at {point.spacing_um:g} um, "
                             f"its peak moved {point.move * 1e3:.3f} mV")
        return found


def glitch_deck(side, name):
    """Deck of the victim held low while the aggressor rises."""
    vdd = side.case.vdd
    return side.deck(name, 0.0, Ramp(LEAD, RAMP, *edge_levels("rise", vdd)))


def linear_sweep(table, vdd, load, runs, workers, reach=LINEAR_REACH):
    """The victim's far-end glitch peak over met1 spacing, 8pi engine against ngspice."""
    entry = table.level(LINEAR_LEVEL)
    chosen = [spacing for spacing in entry.spacings if spacing.multiple <= reach + 1e-9]
    if len(chosen) < 8 or abs(chosen[0].multiple - 1.0) > 1e-9 \
            or abs(chosen[-1].multiple - reach) > 1e-9:
        raise LadderCheckError(f"{entry.layer}: the linear-driver case needs at least eight "
                               f"spacings from the minimum to {reach:g} times it, the table has "
                               f"{', '.join(f'{s.multiple:g}' for s in chosen) or 'none'}")
    cases, decks = [], []
    for spacing in chosen:
        case = make_case(table, LINEAR_LEVEL, vdd, load, multiple=spacing.multiple,
                         length_um=LINEAR_LENGTH, sections=LINEAR_SECTIONS)
        nominal, doubled = ladder_sides(case)
        folder = Path(runs) / "linear" / f"s{spacing.spacing_um:g}"
        decks += [(glitch_deck(nominal, f"s {spacing.spacing_um:g} um"), folder / "nominal"),
                  (glitch_deck(doubled, f"s {spacing.spacing_um:g} um, converged"),
                   folder / "doubled")]
        cases.append((spacing, case))
    results = run_decks(decks, workers)
    points = []
    for index, (spacing, case) in enumerate(cases):
        peaks = []
        for run in results[2 * index: 2 * index + 2]:
            peaks.append(glitch(run.wave["time"], run.wave["v(victim_far)"], 0.0,
                                f"ngspice ladder {run.folder}").peak)
        engine = engine_side(case, LINEAR_COUNT).glitch_wave("low")
        abcd = ModelSide(case).glitch_wave("low")
        points.append(SweepPoint(spacing.multiple, spacing.spacing_um,
                                 glitch(*engine, 0.0, "engine 8pi ladder").peak, peaks[0], peaks[1],
                                 glitch(*abcd, 0.0, "ABCD model").peak))
    return Sweep(LINEAR_LEVEL, entry.layer, LINEAR_LENGTH, LINEAR_SECTIONS, points, len(results),
                 sum(run.seconds for run in results))


def shape_against_paper(sweep, paper):
    """Rows (multiple, project's normalised peaks, paper's) at the multiples that both hold.

    The paper's spacings are multiples of its least spacing, and a row is
    taken where the sweep holds the same multiple of its own minimum.
    """
    rows = []
    engine, ladder = sweep.normalised("engine"), sweep.normalised("ladder")
    ours = {round(point.multiple, 6): index for index, point in enumerate(sweep.points)}
    theirs = {name: paper.normalised(name) for name in SHAPE_COLUMNS}
    for index, spacing in enumerate(paper.spacings):
        multiple = round(spacing / paper.spacings[0], 6)
        if multiple in ours:
            at = ours[multiple]
            rows.append((multiple, engine[at], ladder[at],
                         [theirs[name][index] for name in SHAPE_COLUMNS]))
    if len(rows) < 3:
        raise LadderCheckError(f"the sweep and Table 1 share {len(rows)} multiples of their least "
                               f"spacing, fewer than three")
    return rows


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

@dataclass
class Check:
    corner:      str
    table:       object
    load:        float
    vdd:         float
    engine:      list
    comparisons: list
    sweep:       Sweep
    paper:       Paper
    workers:     int
    seconds:     float

    @property
    def failures(self):
        found = [failure for point in self.engine for failure in point.failures]
        return found + self.sweep.failures

    @property
    def ngspice_runs(self):
        return sum(point.runs for point in self.engine) + self.sweep.runs

    @property
    def ngspice_seconds(self):
        return sum(point.seconds for point in self.engine) + self.sweep.seconds


def run_check(paper_path, corner=CORNER, table_path=None, library=None, workers=2, runs=RUNS,
              log=print):
    paper = read_paper_table(paper_path)
    table, load, vdd = setting(corner, table_path, library)
    start = time.monotonic()

    engine = []
    for level in LEVELS:
        case = make_case(table, level.name, vdd, load)
        for count in COUNTS:
            point = engine_point(case, count, runs, workers)
            engine.append(point)
            log(f"{level.name} {count}pi: engine against ngspice, {point.runs} ngspice runs, "
                f"{len(point.failures)} failures")
    comparisons = []
    for level in LEVELS:
        for multiple in MULTIPLES:
            comparisons.append(compare_with_abcd(make_case(table, level.name, vdd, load,
                                                           multiple=multiple), multiple))
        log(f"{level.name}: ladders against the ABCD model at {len(MULTIPLES)} spacings")
    sweep = linear_sweep(table, vdd, load, runs, workers)
    log(f"linear case: {len(sweep.points)} spacings, {sweep.runs} ngspice runs")
    return Check(corner, table, load, vdd, engine, comparisons, sweep, paper, workers,
                 time.monotonic() - start)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def worst(rows, unit):
    chosen = [row for row in rows if row.unit == unit]
    return max(chosen, key=lambda row: abs(row.difference))


def amount(row):
    return f"{abs(row.difference) * scale(row.unit):.3f} {row.unit}"


def markdown(check, run):
    """Datasheet page of the ladders; run holds command, date and ngspice version."""
    sweep, paper = check.sweep, check.paper
    lines = [
        "# The 2π, 4π and 8π ladders",
        "",
        f"This page is generated by `{run['command']}`, which rewrites it whole. It gives the "
        f"ladders of *Circuit Model for Interconnect Crosstalk Noise Estimation in High Speed "
        f"Integrated Circuits*, section 3, at {check.corner}: each in the Laplace engine against "
        f"the same ladder in ngspice, each against the ABCD model, and the linear-driver case of "
        f"section 8.4 of the architecture against the paper's Table 1. Both lines are driven "
        f"through {DRIVER_OHM:g} ohm by a {RAMP * 1e12:g} ps ramp (0 to 100%) of the full "
        f"{check.vdd:g} V supply, and each far end carries the A pin capacitance of inv_1 from "
        f"the committed library, {check.load * 1e15:.3f} fF.",
        "",
        "## 1. Method",
        "",
        "Each line is cut at the coupling location, here the midpoint, into n/2 equal π "
        "sections before it and n/2 after it. A π section holds the series R and L of its piece "
        "on each line, the mutual inductance M between the two series branches, and half its "
        "ground capacitance at each end. The coupling capacitance of the whole length sits "
        "between the facing nodes at the coupling location. The engine cascades the section "
        "chain matrices and solves the drivers and receivers as for the ABCD model, and every "
        "figure comes out of the code of *The ABCD model against the ngspice ladder*: glitch "
        "peak and width, quiet delay, and the least and greatest coupled delay of each victim "
        "edge and aggressor direction from the skew search in each side's own window. The "
        "ngspice ladder is drawn by the project's one coupled-line netlist writer, which also "
        "draws the converged ladder of the ABCD check.",
        "",
        f"The engine and the same ladder in ngspice must agree within {GATE_PEAK * 1e3:g} mV and "
        f"{GATE_TIME * 1e12:g} ps on every figure (architecture section 5.2). The ngspice ladder "
        f"runs with a maximum step of a hundredth of the ramp and {options(ACCURACY)}, and "
        f"again at half the step with reltol, abstol and chgtol divided by ten; that second run "
        f"searches its own skews, and no figure may move by a fifth of the gate or more "
        f"between the two. The move of the quiet delay between them is the noise floor of "
        f"the skew search.",
        "",
        "The ladders against the ABCD model are reported and not gated, because the ladders are "
        "judged against transistor-level runs later (step 5c). Their noise floor is the move "
        "of the ABCD model's quiet delay when the transform's terms are doubled. The budget "
        "column gives the specification's limit of the figure for scale only.",
        "",
        *run_head(run),
        f"| ngspice runs | {check.ngspice_runs} runs, {check.ngspice_seconds:.1f} s inside ngspice "
        f"on {check.workers} workers, {check.seconds:.0f} s wall |",
        f"| transform | {TERMS} terms |",
        f"| wire table | build/wires/{check.corner}.toml, Magic style {check.table.style} |",
        "",
        "## 3. Engine against ngspice on the same ladder",
        "",
        "The largest difference of each kind of figure over the 14 figures of each ladder, and "
        "the largest move of the ngspice ladder at half the step, are given in the table below.",
        "",
        "| level | ladder | largest peak difference | largest time difference | its figure "
        "| largest move at half step | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in check.engine:
        if point.rows:
            peak, when = worst(point.rows, "mV"), worst(point.rows, "ps")
            moved = max(point.convergence, key=lambda row: abs(row.difference) / row.allowed)
            lines.append(f"| {point.level} | {point.count}π | {amount(peak)} | {amount(when)} "
                         f"| {when.figure} | {amount(moved)} ({moved.figure}) "
                         f"| {'FAIL' if point.failures else 'pass'} |")
        else:
            lines.append(f"| {point.level} | {point.count}π | none | none | {point.error} | | FAIL |")
    lines += [
        "",
        "## 4. Ladders against the ABCD model",
        "",
        "The glitch peak with the victim held low, and the largest difference of any peak and of "
        "any width or delay from the ABCD model's, are given in the table below for each length "
        "and spacing (in multiples of the minimum).",
        "",
        "| level | spacing | ABCD peak (mV) | ladder | ladder peak (mV) | largest peak difference "
        "| largest time difference | its figure | budget of that figure |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for comparison in check.comparisons:
        for count in COUNTS:
            rows = comparison.rows.get(count)
            abcd = comparison.abcd
            if not rows:
                why = "; ".join(f"{side}: {error}" for side, error in comparison.errors.items())
                lines.append(f"| {comparison.level} | {comparison.multiple:g} | | {count}π | | "
                             f"| | cannot be taken: {why} | |")
                continue
            ladder = comparison.ladders[count]
            peak, when = worst(rows, "mV"), worst(rows, "ps")
            lines.append(f"| {comparison.level} | {comparison.multiple:g} "
                         f"| {abs(abcd.glitches['low'].peak) * 1e3:.3f} | {count}π "
                         f"| {abs(ladder.glitches['low'].peak) * 1e3:.3f} | {amount(peak)} "
                         f"| {amount(when)} | {when.figure} "
                         f"| {when.allowed * 1e12:.2f} ps |")
    lines += [
        "",
        "## 5. Linear-driver case",
        "",
        f"Two equal {sweep.layer} wires of {sweep.length:g} um, driven as above, are swept over "
        f"{len(sweep.points)} spacings from the minimum to {LINEAR_REACH:g} times it, each "
        f"snapped to the manufacturing grid. The victim is held low and the aggressor rises. "
        f"The peak of the victim's far end is taken from the 8π ladder in the engine and from "
        f"the converged ngspice ladder of {sweep.sections} sections, which also runs with "
        f"{2 * sweep.sections} sections at half the step and tightened tolerances; its move must "
        f"stay under {peak_fifth(0) * 1e3:g} mV. The ABCD model's peak is given beside them.",
        "",
        "| multiple | spacing (um) | 8π engine (mV) | ngspice ladder (mV) | difference | "
        "move at 2x sections (mV) | ABCD model (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in sweep.points:
        lines.append(f"| {point.multiple:g} | {point.spacing_um:g} | {point.engine * 1e3:.3f} "
                     f"| {point.ladder * 1e3:.3f} | {point.difference_pct:+.2f}% "
                     f"| {point.move * 1e3:.4f} | {point.abcd * 1e3:.3f} |")
    shape = {side: shape_misses(sweep.spacings, sweep.peaks(side), what)
             for side, what in (("engine", "8π engine"), ("ladder", "ngspice ladder"))}
    verdicts = [f"the {what} sweep " + ("falls at every step and is convex" if not shape[side]
                                        else "misses: " + "; ".join(shape[side]))
                for side, what in (("engine", "8π engine"), ("ladder", "ngspice ladder"))]
    lines += [
        "",
        f"The mean of the absolute differences between the 8π engine and the ngspice ladder is "
        f"{sweep.mean_difference_pct:.2f}%, beside the {PAPER_CLAIM_PCT:g}% within which the paper's Table 1 "
        f"places its two simulators (its printed mean is {paper.printed_mean:.4f}%). This "
        f"difference is printed and not gated. Over the sweep, {verdicts[0]}, and {verdicts[1]}.",
        "",
        "### 5.1 Shape against the paper's Table 1",
        "",
        "Each peak over the peak at the least spacing, at the multiples of the least spacing "
        "that the paper's table (0.1 to 0.8 um) and the sweep share, is given in the table "
        "below with the differences from the paper's two columns.",
        "",
        "| multiple | 8π engine | ngspice ladder | paper, Cadence | paper, Hspice "
        "| engine less Cadence | engine less Hspice |",
        "|---|---|---|---|---|---|---|",
    ]
    for multiple, engine, ladder, theirs in shape_against_paper(sweep, paper):
        lines.append(f"| {multiple:g} | {engine:.4f} | {ladder:.4f} | {theirs[0]:.4f} "
                     f"| {theirs[1]:.4f} | {engine - theirs[0]:+.4f} | {engine - theirs[1]:+.4f} |")
    recomputed = paper.recomputed()
    verdicts = []
    for name in SHAPE_COLUMNS:
        misses = [miss.split(": ", 1)[1]
                  for miss in shape_misses(paper.spacings, paper.columns[name], name)]
        verdicts.append(f"its {name} column " + ("falls at every step and is convex" if not misses
                                                 else "misses, " + "; ".join(misses)))
    lines += [
        "",
        f"The paper's own columns were read with the same test: {verdicts[0]}, and "
        f"{verdicts[1]}. Its %Error column does not follow from its two peak columns: |Cadence - Hspice| "
        f"over Hspice gives {recomputed[0]:.2f}% at {paper.spacings[0]:g} um where "
        f"{paper.printed[0]:g}% is printed, and a mean of {sum(recomputed) / len(recomputed):.2f}% "
        f"over the table against the printed {paper.printed_mean:.4f}%.",
    ]
    failures = check.failures
    lines += ["", "## 6. Result", ""]
    if failures:
        lines.append(f"{len(failures)} comparisons failed:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append(f"Every ladder in the engine agrees with the same ladder in ngspice within "
                     f"{GATE_PEAK * 1e3:g} mV and {GATE_TIME * 1e12:g} ps on every figure at each "
                     f"length, every ngspice ladder moved by less than a fifth of that at half "
                     f"the step, and the linear-driver sweep falls at every step and is convex "
                     f"for the 8π engine and the ngspice ladder.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.ladder_check",
                                     description="2pi, 4pi and 8pi ladders against ngspice, the "
                                                 "ABCD model and the second paper's Table 1")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--table", help="wire table (default build/wires/CORNER.toml)")
    parser.add_argument("--paper", default="tests/fixtures/table1.txt",
                        help="the second paper's Table 1 as copied into the fixtures")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--doc", help="write the datasheet page here")
    arguments = parser.parse_args(argv)
    command = "python -m coxtalk.ladder_check" + (f" --doc {arguments.doc}" if arguments.doc else "")
    try:
        check = run_check(arguments.paper, arguments.corner, arguments.table,
                          workers=arguments.workers, runs=Path(arguments.runs))
        if arguments.doc:
            Path(arguments.doc).write_text(markdown(check, run_record(command)))
            print(f"wrote {arguments.doc}")
    except ERRORS as error:
        print(f"ladder check: {error}", file=sys.stderr)
        return 2
    for failure in check.failures:
        print(f"FAIL {failure}")
    print(f"ladder check: {len(check.failures)} failures over {len(check.engine)} ladders and "
          f"{len(check.sweep.points)} spacings of the linear case")
    return 1 if check.failures else 0


if __name__ == "__main__":
    sys.exit(main())
