# ----------------------------------------------------------------------
# driver_check.py  Stage models in the engine against the cells
# ----------------------------------------------------------------------

import argparse
import csv
import math
import pickle
import platform
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .engine import NEWTON_TOLERANCE, STEP
from .figures import SENSES, is_number
from .kit import Kit
from .laplace import TERMS
from .libread import read_cell
from .modal import pair_chain
from .playback import (DIRECTIONS, EDGES, ERRORS as PLAYBACK_ERRORS, LEVELS, ROLES, SKEW_STEP,
                       STAGES, budget_of, coupled_case, figures_of, glitch_case, model_file,
                       ngspice_version, play_level, quiet_case, setup_of, variant_decks)
from .point import (ERRORS as POINT_ERRORS, PointFigures, StageSide, base_figures,
                    evaluate, windows_of)
from .runs import run_decks
from .wires import read_table
from .xtalk import aggressor_edge, line_load

CORNER     = "tt_025C_1v80"
CANDIDATES = ("buf_8", "nand3_1", "a221oi_1", "mux2i_1", "ebufn_2", "sdfxtp_1")
RUNS       = Path("build/runs/drivers")
FIFTH      = 0.2             # of a budget, allowed between two simulations of one model
SHARE      = 0.01            # of the reference's seconds, the engine's target
# The engine's step and Newton tolerance before the cuts of step 5a3, which the page runs
# again at the full evaluation's own skews
UNCUT_STEP      = 0.5e-12     # s
UNCUT_TOLERANCE = 1e-9        # V
# Where the run before the cuts gives another crossing count than the cut run at an
# extremum's skew, the extremum lies at a jump of the count, and the figure is taken on the
# cut run's side of the jump: outward steps look for that side, and halvings find its edge.
EDGE_STEP     = 0.25e-12      # s
EDGE_STEPS    = 8             # on each side of the skew
EDGE_HALVINGS = 10            # to a 1024th of a step
NODES      = ("victim_near", "victim_far", "aggressor_near", "aggressor_far")

# Reference seconds inside ngspice of a whole point, with its searches and
# convergence reruns (Transistor-level reference, section 3)
REFERENCE_RUN     = "Transistor-level reference, run of 2026-12-24 22:32 UTC"
REFERENCE_SECONDS = {"local": 137.0, "intermediate": 350.2, "global": 671.0}
EARLIER_RUN       = "Cell drivers against the cells, run of 2026-12-23 22:48 UTC"
EARLIER           = Path("docs/first-look-2026-12-23.tsv")


class DriverCheckError(Exception):
    pass


ERRORS = (DriverCheckError,) + PLAYBACK_ERRORS + POINT_ERRORS


# ----------------------------------------------------------------------
# Engine runs of a level
# ----------------------------------------------------------------------

def first_cases(setup):
    return [glitch_case(setup, held) for held in ("low", "high")] + \
        [quiet_case(setup, edge) for edge in EDGES]


def coupled_cases(setup, skews):
    """Coupled cases of the victim edges and aggressor directions that skews holds."""
    return [coupled_case(setup, edge, direction, skews[(edge, direction)])
            for edge in EDGES for direction in DIRECTIONS if (edge, direction) in skews]


def extremes_of(runs, found=None):
    """{node: (least, greatest)} over the runs, merged into found."""
    found = dict(found or {})
    for run in runs:
        for node in NODES:
            wave = run.wave[f"v({node})"]
            least, greatest = found.get(node, (math.inf, -math.inf))
            found[node] = (min(least, float(wave.min())), max(greatest, float(wave.max())))
    return found


@dataclass
class EngineRun:
    """The engine's figures at given skews, one batch of runs."""
    figures:  dict                 # figure -> (value, crossings)
    extremes: dict                 # node -> (least, greatest), V
    runs:     int
    seconds:  float


def engine_at(side, skews):
    setup = side.setup
    cases = first_cases(setup) + coupled_cases(setup, skews)
    runs = side.play(cases)
    figures = {}
    for case, run in zip(cases, runs):
        figures.update(figures_of(setup, case[0], run))
    return EngineRun(figures, extremes_of(runs), len(runs), sum(run.seconds for run in runs))


def window_ends(side, windows):
    """{node: (least, greatest)} of the coupled runs at both ends of every skew window."""
    setup = side.setup
    cases = []
    for (edge, direction), (centre, width) in windows.items():
        for end in (centre - width / 2.0, centre + width / 2.0):
            cases.append(coupled_case(setup, edge, direction, end))
    return extremes_of(side.play(cases))


def ends_inside(setup, extremes, where):
    """Refuse extremes past the stage tables, which the engine itself should have raised."""
    stage = setup.receiver.stages[0]
    low, high = float(stage.inputs[0]), float(stage.inputs[-1])
    for node, (least, greatest) in extremes.items():
        if not (low <= least and greatest <= high):
            raise DriverCheckError(f"{where}: {node} from {least:.4f} to {greatest:.4f} V, "
                                   f"outside the tables ({low:g} to {high:g} V)")


# ----------------------------------------------------------------------
# Comparison of two simulations
# ----------------------------------------------------------------------

@dataclass
class Row:
    figure:  str
    first:   float
    second:  float
    allowed: float

    @property
    def difference(self):
        return self.first - self.second

    @property
    def share(self):
        return abs(self.difference) / self.allowed

    @property
    def within(self):
        return self.share <= 1.0


def rows_of(first, second, share=FIFTH, what="engine"):
    """Rows of every figure of second against first, each allowed share of the budget at
    second's value. Both must hold the same figures."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise DriverCheckError(f"{what}: {', '.join(missing)} lack a value on one side")
    rows = []
    for figure, (value, _) in second.items():
        other = first[figure][0]
        for name, number in (("first", other), ("second", value)):
            if not is_number(number):
                raise DriverCheckError(f"{what}, {figure}: {name} value {number!r} is not a "
                                       f"number")
        rows.append(Row(figure, other, value, share * budget_of(figure, value)))
    return rows


def shown(figure, value):
    return f"{value * (1e3 if figure.startswith('glitch peak') else 1e12):.2f}"


def unit(figure):
    return "mV" if figure.startswith("glitch peak") else "ps"


# ----------------------------------------------------------------------
# One level
# ----------------------------------------------------------------------

@dataclass
class Level:
    setup:      object
    skews:      dict = field(default_factory=dict)    # (edge, direction) -> s
    cells:      dict = field(default_factory=dict)    # figure -> (value, crossings)
    playback:   dict = field(default_factory=dict)    # figure -> (value, crossings)
    engine:     object = None                         # EngineRun at the skews
    doubled:    object = None                         # EngineRun, terms doubled, step halved
    ends:       dict = field(default_factory=dict)    # node -> (least, greatest) at window ends
    point:      object = None                         # PointFigures of the full evaluation
    uncut:      list = field(default_factory=list)    # Rows, before the cuts against the point
    cut_seconds: tuple = ()                           # s of the same batches, cut and uncut
    jumps:      list = field(default_factory=list)    # Jumps of the run before the cuts
    point_cpu:  float = 0.0                           # s of the process over the evaluation
    point_wall: float = 0.0
    ngspice:    list = field(default_factory=list)    # s inside ngspice of each run
    errors:     dict = field(default_factory=dict)    # (edge, direction) -> search error


def chain_of(setup):
    return lambda s: pair_chain(setup.line, s)


def engine_side(setup, step=STEP, terms=TERMS, tolerance=NEWTON_TOLERANCE):
    return StageSide(setup, chain_of(setup), "ABCD", step=step, terms=terms,
                     tolerance=tolerance)


def extremum_skews(point, sense):
    """{(edge, direction): skew} of one sense's extrema of a full evaluation, for the
    searches that found one."""
    found = {}
    for edge in EDGES:
        for direction in DIRECTIONS:
            name = f"{sense} delay, victim {edge}, aggressor {direction}"
            if name in point.skews:
                found[(edge, direction)] = point.skews[name]
    return found


def point_names(figures, sense):
    """Figures of a run at one sense's extremum skews under the full evaluation's names."""
    found = {}
    for figure, value in figures.items():
        if figure.endswith(", quiet"):
            found["quiet " + figure[:-len(", quiet")]] = value
        elif figure.startswith("delay, "):
            found[f"{sense} {figure}"] = value
        else:
            found[figure] = value
    return found


@dataclass
class Jump:
    """A figure whose extremum lies at a jump of the crossing count, taken before the cuts on
    the cut run's side of the jump."""
    figure:    str
    skew:      float     # s, the cut run's extremum
    crossings: int       # the cut run's count there
    at_skew:   tuple     # (value, crossings) before the cuts at the same skew
    edge:      float     # s, the edge of the cut run's side before the cuts
    at_edge:   tuple     # (value, crossings) before the cuts at that edge


def coupled_at(side, edge, direction, skew):
    """(value, crossings) of the coupled delay of one victim edge and aggressor direction at
    one skew."""
    case = coupled_case(side.setup, edge, direction, skew)
    run, = side.play([case])
    return figures_of(side.setup, case[0], run)[f"delay, victim {edge}, aggressor {direction}"]


def branch_edge(side, edge, direction, skew, crossings, where):
    """(skew, (value, crossings)) at the edge of the side of a jump where side gives the
    crossing count crossings, nearest to skew, at which it gives another count."""
    inside = None
    for count in range(1, EDGE_STEPS + 1):
        for sign in (-1.0, 1.0):
            probe = skew + sign * count * EDGE_STEP
            if coupled_at(side, edge, direction, probe)[1] == crossings:
                inside = probe
                break
        if inside is not None:
            break
    if inside is None:
        raise DriverCheckError(
            f"{where}: no skew within {EDGE_STEPS * EDGE_STEP * 1e12:g} ps of "
            f"{skew * 1e12:.2f} ps gives {crossings} crossings")
    outside = skew
    for _ in range(EDGE_HALVINGS):
        middle = (inside + outside) / 2.0
        if coupled_at(side, edge, direction, middle)[1] == crossings:
            inside = middle
        else:
            outside = middle
    return inside, coupled_at(side, edge, direction, inside)


def uncut_of(setup, point):
    """The full evaluation's figures, each at its own skew, run again with the step and the
    Newton tolerance from before the cuts: (rows of the uncut against the cut run, seconds
    of the cut and the uncut batches, and the Jumps, where a coupled delay before the cuts is
    taken at the edge of the cut run's side of a jump of the crossing count)."""
    cut, uncut = engine_side(setup), engine_side(setup, UNCUT_STEP, tolerance=UNCUT_TOLERANCE)
    evaluated = {figure: (value, None) for figure, value in point.figures.items()}
    before, after, seconds, jumps = {}, {}, [0.0, 0.0], []
    for sense in SENSES:
        skews = extremum_skews(point, sense)
        for number, side, found in ((0, cut, after), (1, uncut, before)):
            run = engine_at(side, skews)
            seconds[number] += run.seconds
            found.update(point_names(run.figures, sense))
        for (edge, direction), skew in skews.items():
            figure = f"{sense} delay, victim {edge}, aggressor {direction}"
            if figure not in before or figure not in after:
                continue
            crossings = after[figure][1]
            if before[figure][1] == crossings:
                continue
            where = f"{setup.level}, {figure}, before the cuts"
            at, value = branch_edge(uncut, edge, direction, skew, crossings, where)
            jumps.append(Jump(figure, skew, crossings, before[figure], at, value))
            before[figure] = value
    wanted = {figure: value for figure, value in before.items() if figure in evaluated}
    missing = sorted(set(evaluated) - set(wanted))
    if missing:
        raise DriverCheckError(f"{setup.level}: the run before the cuts gives no "
                               f"{', '.join(missing)}")
    rows = rows_of(wanted, evaluated, what=f"{setup.level} before the cuts")
    return rows, tuple(seconds), jumps


def playback_runs(setup, cases, runs, workers, variants):
    """{variant: {figure: (value, crossings)}} and the seconds of each ngspice run."""
    folder = Path(runs) / setup.corner / setup.level
    models = model_file(setup, folder / "models")
    decks, keys = variant_decks(setup, cases, variants, folder, models)
    found, seconds = {}, []
    for (variant, case), run in zip(keys, run_decks(decks, workers)):
        found.setdefault(variant, {}).update(figures_of(setup, case, run))
        seconds.append(run.seconds)
    return found, seconds


def full_point(setup):
    """The point's full evaluation with its searches, timed from the line's kernels on."""
    wall, cpu = time.monotonic(), time.process_time()
    side = engine_side(setup)
    found = evaluate(side)
    return found, side, time.process_time() - cpu, time.monotonic() - wall


def engine_runs(level, side):
    """The engine at the level's skews, and the same with its terms doubled and step
    halved."""
    level.engine = engine_at(side, level.skews)
    level.doubled = engine_at(engine_side(level.setup, STEP / 2.0, 2 * TERMS), level.skews)


def ends_of(level, side, windows):
    """The coupled runs at both ends of every window, and the runs at the skews and at the
    ends each inside the stage tables."""
    setup = level.setup
    level.ends = window_ends(side, windows)
    ends_inside(setup, level.engine.extremes, f"{setup.level} engine")
    ends_inside(setup, level.ends, f"{setup.level} window ends")


def check_level(setup, runs, workers, log=print):
    """Cells and the playback of every model at the cells' window centres, and the engine at
    the same skews, with its terms doubled and step halved, its window ends and its full
    evaluation."""
    start = time.monotonic()
    played = play_level(setup, {"cells": (), "models": ROLES}, runs, workers, log)
    level = Level(setup, skews=dict(played.skews), cells=played.figures["cells"],
                  playback=played.figures["models"],
                  ngspice=[value for values in played.seconds.values() for value in values])
    engine_runs(level, engine_side(setup))
    level.point, side, level.point_cpu, level.point_wall = full_point(setup)
    level.errors = dict(level.point.errors)
    ends_of(level, side, level.point.windows)
    level.uncut, level.cut_seconds, level.jumps = uncut_of(setup, level.point)
    log(f"{setup.level}: engine at the skews {level.engine.seconds:.1f} s, doubled "
        f"{level.doubled.seconds:.1f} s, full point {level.point_wall:.1f} s "
        f"({level.point.runs} runs), {time.monotonic() - start:.1f} s wall")
    return level


def ci_level(setup, runs, workers, log=print):
    """The engine against the playback of the same stage tables, at the window centres of the
    engine's own runs, and with its terms doubled and step halved: no cells are run."""
    start = time.monotonic()
    level = Level(setup)
    side = engine_side(setup)
    own = PointFigures(side.name)
    base_figures(side, own)
    windows = windows_of(own)
    level.skews = {key: SKEW_STEP * round(centre / SKEW_STEP)
                   for key, (centre, _) in windows.items()}
    found, level.ngspice = playback_runs(setup, first_cases(setup)
                                         + coupled_cases(setup, level.skews), runs, workers,
                                         {"models": ROLES})
    level.playback = found["models"]
    engine_runs(level, side)
    ends_of(level, side, windows)
    log(f"{setup.level}: {len(level.ngspice)} ngspice runs, {sum(level.ngspice):.1f} s inside "
        f"ngspice, engine {level.engine.seconds + level.doubled.seconds:.1f} s, "
        f"{time.monotonic() - start:.1f} s wall")
    return level


def past_a_fifth(rows, name, what):
    return [f"{name}: {what} {row.figure} by {shown(row.figure, row.difference)} "
            f"{unit(row.figure)} ({100 * row.share:.0f}% of a fifth of its budget)"
            for row in rows if not row.within]


def failures(levels):
    """Rows of the engine past a fifth of a budget from the playback, from its own run with
    the terms doubled and the step halved, or from its run before the cuts."""
    found = []
    for level in levels:
        name = level.setup.level
        found += past_a_fifth(rows_of(level.engine.figures, level.playback,
                                      what=f"{name} playback"),
                              name, "engine misses the playback on")
        found += past_a_fifth(rows_of(level.doubled.figures, level.engine.figures,
                                      what=f"{name} doubled"),
                              name, "doubling the terms and halving the step moves")
        found += past_a_fifth(level.uncut, name, "the run before the cuts moves")
    return found


# ----------------------------------------------------------------------
# Applicability
# ----------------------------------------------------------------------

def applicability(corner, table, load, lengths, cells=CANDIDATES, library_root=Path("lib")):
    """Rows (cell, level, line load, max_capacitance, applicable) of every candidate victim,
    max_capacitance None for a cell left out of the library."""
    rows = []
    kit = Kit()
    for cell in cells:
        name = kit.cell_name(cell)
        path = Path(library_root) / corner / f"{name}.lib"

        # a cell that the library leaves out keeps its tables in held/ and is no victim
        limit = None
        if path.is_file() or not (path.parent / "held" / path.name).is_file():
            written = read_cell(path, name)
            limit = max(written.pins[output].max_capacitance for output in written.outputs) * 1e-12
        for level in lengths:
            entry = table.level(level)
            total = line_load(entry, entry.at_multiple(1.0), load)
            rows.append((cell, level, total, limit, limit is not None and total <= limit))
    return rows


# ----------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------

def read_earlier(path=EARLIER):
    """{(level, figure): (skew, engine, cells, share)} of the first look with holders and
    Thevenin drivers, in mV or ps and percent."""
    path = Path(path)
    if not path.is_file():
        raise DriverCheckError(f"figures of the earlier run {path} not found")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    found = {}
    for number, row in enumerate(csv.DictReader(lines, delimiter="\t"), start=2):
        try:
            skew = float(row["skew_ps"]) if row["skew_ps"] else None
            values = (skew, float(row["engine"]), float(row["cells"]), float(row["share_pct"]))
        except (KeyError, TypeError, ValueError):
            raise DriverCheckError(f"{path}: row {number} not read: {row}") from None
        found[(row["level"], row["figure"])] = values
    if not found:
        raise DriverCheckError(f"{path}: no rows")
    return found


def markdown(levels, run, rows_applicable, earlier):
    setup = levels[0].setup
    lines = [
        "# Cell drivers against the cells",
        "",
        f"This page is generated by `{run['command']}`, which rewrites it whole. It sets the "
        "engine of the coupled pair with the current-source stage models of the cells beside "
        f"the extracted netlists of the same cells at {setup.corner}, one point per length at "
        "the minimum spacing of each level, and beside the same stage tables played back in "
        "ngspice. The comparison with the cells is a first look that gates nothing, because the "
        "datasheet's accuracy is judged against the transistor-level reference at unseen "
        "points. The playback and the doubled run are the engine's second simulation and fail "
        "the check past a fifth of a budget.",
        "",
        "## 1. Method",
        "",
        "The line is the ABCD model of the pair, taken as a four-port whose ports are the near "
        "and far ends of both conductors. Its open-port impedance kernels are taken once a "
        "point, and the response is stepped on a fixed grid with the trapezoidal rule and the "
        "port currents linear between steps. The victim and aggressor drivers sit at the near "
        "ends as their stages, buf_8 with its first and last stage at its internal node, and "
        "the inv_1 receiver's stage sits at each far end with the A pin capacitance of inv_1 on "
        "its output. Each step solves every port and internal node by Newton iteration on the "
        "bilinear current and charge tables, at most 20 iterations. A voltage that leaves a "
        "table stops the run with an error.",
        "",
        "The cells and the playback run on the converged ladder of "
        f"{setup.sections if len(levels) == 1 else ', '.join(str(level.setup.sections) for level in levels)} "
        "sections, with the stage tables as XSPICE sources in the playback. The glitch "
        "aggressor is buf_8 in the fastest side state of its arc and a held victim takes the "
        "weakest input state of its level. A coupled delay is taken from the victim input's 50% "
        "crossing to the last 50% crossing at the victim's receiver input, at one skew for each "
        "victim edge and aggressor direction, the victim's quiet delay less the aggressor's own "
        "delay from the cells' runs, rounded to 0.1 ps.",
        "",
        "## 2. Run",
        "",
        "The run that made the figures is given in the table below.",
        "",
        "| item | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value} |" for name, value in run.items()]
    lines += [
        "",
        "## 3. Engine against the cells",
        "",
        "Each figure of the engine is set beside the cells' run at the same skew in the table "
        "below, with its budget (15 mV for a peak, 5% or 2 ps, the larger, for a width or a "
        "delay) and the share of the budget that the difference takes. The last two columns "
        f"quote the holders and Thevenin drivers of step 5a from the {EARLIER_RUN}. Their "
        "coupled delays were taken at the Thevenin engine's own window centre and their "
        "receivers were the 2.423 fF pin capacitance, so their cells' values differ from this "
        "run's.",
        "",
        "| level | victim | figure | skew (ps) | engine | cells | difference | budget | share "
        "| crossings | Thevenin engine | Thevenin share |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    flagged = []
    for level in levels:
        name, victim = level.setup.level, level.setup.victim.short
        for row in rows_of(level.engine.figures, level.cells, share=1.0, what=f"{name} cells"):
            figure = row.figure
            skew = ""
            for (edge, direction), value in level.skews.items():
                if figure == f"delay, victim {edge}, aggressor {direction}":
                    skew = f"{value * 1e12:.1f}"
            counts = f"{level.engine.figures[figure][1] or ''}, {level.cells[figure][1] or ''}" \
                if level.cells[figure][1] is not None else ""
            before = earlier.get((name, figure))
            quoted = (f"{before[1]:.2f} | {before[3]:.0f}%" if before else "none | none")
            lines.append(f"| {name} | {victim} | {figure} ({unit(figure)}) | {skew} "
                         f"| {shown(figure, row.first)} | {shown(figure, row.second)} "
                         f"| {shown(figure, row.difference)} | {shown(figure, row.allowed)} "
                         f"| {100 * row.share:.0f}% | {counts} | {quoted} |")
            if row.share > 0.5:
                flagged.append(f"{name}, {victim}, {figure}: {100 * row.share:.0f}% of its "
                               f"budget")
    lines += [
        "",
        "## 4. Engine against the playback",
        "",
        "The same stage tables played back in ngspice on the converged ladder are the engine's "
        "second simulation. Each figure of the engine must lie within a fifth of its budget "
        "(3 mV, 1% or 0.4 ps) of the playback's, as the table below gives.",
        "",
        "| level | figure | engine | playback | difference | allowed | share of the allowed "
        "| result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for level in levels:
        for row in rows_of(level.engine.figures, level.playback, what=level.setup.level):
            lines.append(f"| {level.setup.level} | {row.figure} ({unit(row.figure)}) "
                         f"| {shown(row.figure, row.first)} | {shown(row.figure, row.second)} "
                         f"| {shown(row.figure, row.difference)} "
                         f"| {shown(row.figure, row.allowed)} | {100 * row.share:.0f}% "
                         f"| {'pass' if row.within else 'FAIL'} |")
    lines += [
        "",
        "## 5. Terms and step",
        "",
        f"The engine runs with {TERMS} terms of the transform and a step of "
        f"{STEP * 1e12:g} ps. The same skews run again with {2 * TERMS} terms and a step of "
        f"{STEP * 1e12 / 2:g} ps, and no figure may move by a fifth of its budget, as the table "
        "below gives for the figure that moved the most at each level.",
        "",
        "| level | figure | engine | doubled | difference | allowed | share of the allowed |",
        "|---|---|---|---|---|---|---|",
    ]
    for level in levels:
        rows = rows_of(level.doubled.figures, level.engine.figures, what=level.setup.level)
        row = max(rows, key=lambda item: item.share)
        lines.append(f"| {level.setup.level} | {row.figure} ({unit(row.figure)}) "
                     f"| {shown(row.figure, row.second)} | {shown(row.figure, row.first)} "
                     f"| {shown(row.figure, -row.difference)} "
                     f"| {shown(row.figure, row.allowed)} | {100 * row.share:.0f}% |")
    lines += [
        "",
        "## 6. Reach of the tables",
        "",
        "The stage tables run from -VDD to 2 VDD on both axes. The least and greatest voltage "
        "of the victim's near end and of both receiver inputs are given in the table below, "
        "over the engine's runs at the skews of section 3 and over its coupled runs at both "
        "ends of the skew window of each victim edge and aggressor direction, the window of "
        "the engine's own full evaluation.",
        "",
        "| level | node | at the skews (V) | at the window ends (V) |",
        "|---|---|---|---|",
    ]
    for level in levels:
        for node in ("victim_near", "victim_far", "aggressor_far"):
            low, high = level.engine.extremes[node]
            end_low, end_high = level.ends[node]
            lines.append(f"| {level.setup.level} | {node} | {low:.3f} to {high:.3f} "
                         f"| {end_low:.3f} to {end_high:.3f} |")
    lines += [
        "",
        "## 7. Cost of a point",
        "",
        "A point's full evaluation takes both glitches, the quiet delays with the aggressor "
        "held low and high, and the least and greatest delay of each victim edge and aggressor "
        "direction, each searched over its own window with the probes of the four searches "
        "batched round by round. Its seconds on one core, with the line's kernels, are set "
        "beside the seconds inside ngspice of the reference of the same length "
        f"({REFERENCE_RUN}, section 3) in the table below. The target share is 1%.",
        "",
        "| level | engine runs | batches | search rounds | seconds a run | point (s, wall) "
        "| point (s, CPU) | reference (s) | share |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    over = []
    for level in levels:
        point = level.point
        share = level.point_cpu / REFERENCE_SECONDS[level.setup.level]
        lines.append(f"| {level.setup.level} | {point.runs} | {point.batches} | {point.rounds} "
                     f"| {level.point_wall / point.runs:.2f} | {level.point_wall:.1f} "
                     f"| {level.point_cpu:.1f} | {REFERENCE_SECONDS[level.setup.level]:.1f} "
                     f"| {100 * share:.1f}% |")
        if share > SHARE:
            over.append(level.setup.level)
    lines += [
        "",
        f"Two cuts stand in these seconds: the step is {STEP * 1e12:g} ps, where it was "
        f"{UNCUT_STEP * 1e12:g} ps, and a step's Newton iteration stops at an update of "
        f"{NEWTON_TOLERANCE * 1e6:g} uV, where it stopped at {UNCUT_TOLERANCE * 1e6:g} uV. "
        "Every figure of the full evaluation is run again before the cuts, at its own skew "
        "(the skew of its extremum for a coupled delay), and may not move by a fifth of its "
        "budget. The table below gives, for each level, the figure that moved the most, and "
        "the engine's seconds for the same batches of runs with and without the cuts. The "
        "step alone is also halved, with the terms doubled, in section 5.",
        "",
        "| level | figure | cut | before the cuts | difference | allowed | share of the allowed "
        "| figures | batches cut (s) | batches before the cuts (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for level in levels:
        row = max(level.uncut, key=lambda item: item.share)
        cut, before = level.cut_seconds
        lines.append(f"| {level.setup.level} | {row.figure} ({unit(row.figure)}) "
                     f"| {shown(row.figure, row.second)} | {shown(row.figure, row.first)} "
                     f"| {shown(row.figure, -row.difference)} "
                     f"| {shown(row.figure, row.allowed)} | {100 * row.share:.0f}% "
                     f"| {len(level.uncut)} | {cut:.1f} | {before:.1f} |")
    jumps = [(level.setup.level, jump, {row.figure: row for row in level.uncut})
             for level in levels for jump in level.jumps]
    if jumps:
        lines += [
            "",
            "Where the run before the cuts gives another crossing count than the cut run at "
            "an extremum's skew, the extremum lies at a jump of the count, and a run at that "
            "one skew falls on the other side of the jump. Such a figure is taken before the "
            f"cuts on the cut run's side, at the edge of that side, found by steps of "
            f"{EDGE_STEP * 1e12:g} ps outward and {EDGE_HALVINGS} halvings, and it is that "
            "value that the table above compares. The figures so taken are given in the table "
            "below.",
            "",
            "| level | figure | skew (ps) | cut (crossings) | before the cuts at the skew "
            "(crossings) | edge (ps) | before the cuts at the edge (crossings) |",
            "|---|---|---|---|---|---|---|",
        ]
        for name, jump, rows in jumps:
            (raw, raw_count), (value, count) = jump.at_skew, jump.at_edge
            lines.append(f"| {name} | {jump.figure} | {jump.skew * 1e12:.2f} "
                         f"| {shown(jump.figure, rows[jump.figure].second)} ({jump.crossings}) "
                         f"| {shown(jump.figure, raw)} ({raw_count}) "
                         f"| {jump.edge * 1e12:.3f} | {shown(jump.figure, value)} ({count}) |")
    lines.append("")
    if over:
        lines.append(
            f"The share is still over 1% at {', '.join(over)}. The plan puts most of such "
            "time in numpy's overhead on arrays of a few runs and nodes inside each Newton "
            "iteration, while the arithmetic of a step is a few microseconds (architecture "
            "section 5.4), and the compiled step loop that it calls for is step 5a5.")
    else:
        lines.append("The share is under 1% at every level.")
    errors = []
    for level in levels:
        for (edge, direction), message in level.errors.items():
            row = f"{level.setup.level}, victim {edge}, aggressor {direction}"
            errors.append(message if row in message else f"{row}: {message}")
    if errors:
        lines += ["", "The searches below ended without an extremum, and their figures are not "
                      "given.", ""]
        lines += [f"- {item}" for item in errors]
    lines += [
        "",
        "## 8. Applicability",
        "",
        "A driver is used only where the line's load, its ground and coupling capacitance with "
        "the receiver, lies within the max_capacitance of the written library. The candidate "
        "victims are given in the table below. A point that is not applicable is not a miss.",
        "",
        "| cell | level | line load (fF) | max_capacitance (fF) | used |",
        "|---|---|---|---|---|",
    ]
    for cell, name, total, limit, usable in rows_applicable:
        if limit is None:
            lines.append(f"| {cell} | {name} | {total * 1e15:.2f} |  "
                         f"| not applicable, left out of the library |")
            continue
        lines.append(f"| {cell} | {name} | {total * 1e15:.2f} | {limit * 1e15:.2f} "
                     f"| {'yes' if usable else 'not applicable, load past max_capacitance'} |")
    lines += ["", "## 9. Figures over half their budget", ""]
    if flagged:
        lines.append("The figures below take more than half of their budget against the cells.")
        lines.append("")
        lines += [f"- {item}" for item in flagged]
    else:
        lines.append("No figure takes more than half of its budget against the cells.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def setups(arguments):
    return [setup_of(arguments.corner, name, arguments.netlists, arguments.stages,
                     arguments.drivers, arguments.table) for name in arguments.levels]


def report(levels, log=print):
    for level in levels:
        for row in rows_of(level.engine.figures, level.playback, what=level.setup.level):
            log(f"{level.setup.level:12s} {row.figure:46s} engine {shown(row.figure, row.first):>9s}"
                f"  playback {shown(row.figure, row.second):>9s} {unit(row.figure)}  "
                f"{100 * row.share:4.0f}% of a fifth  {'pass' if row.within else 'FAIL'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.driver_check",
                                     description="stage models in the engine against the cells "
                                                 "and against their own ngspice playback")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--levels", nargs="+", default=list(LEVELS), choices=LEVELS)
    parser.add_argument("--stages", type=Path, default=STAGES)
    parser.add_argument("--drivers", type=Path, default=Path("build/drivers"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--table", type=Path, help="wire table (default build/wires/CORNER.toml)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--doc", type=Path, help="write the datasheet page here")
    parser.add_argument("--ci", action="store_true",
                        help="the engine against the playback only, no cells; exit 1 past a fifth")
    parser.add_argument("--page", type=Path,
                        help="write the page again from the pickle of the last run, running nothing")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")
    if arguments.page:
        if not arguments.doc:
            parser.error("--page needs --doc")
        try:
            with open(arguments.page, "rb") as stream:
                saved = pickle.load(stream)
            arguments.doc.write_text(markdown(*saved))
        except (OSError, pickle.UnpicklingError, EOFError, ValueError) + ERRORS as error:
            print(f"driver check: {arguments.page}: {error}", file=sys.stderr)
            return 2
        return 0

    start = time.monotonic()
    try:
        if arguments.ci:
            levels = [ci_level(setup, arguments.runs / "ci", arguments.workers)
                      for setup in setups(arguments)]
        else:
            levels = [check_level(setup, arguments.runs, arguments.workers)
                      for setup in setups(arguments)]
        found = failures(levels)
        report(levels)
        if arguments.doc and not arguments.ci:
            setup = levels[0].setup
            table = read_table(arguments.table or Path("build/wires") / f"{arguments.corner}.toml")
            command = "python -m coxtalk.driver_check --doc docs/drivers.md"
            runs = sum(len(level.ngspice) for level in levels)
            run = {"command": f"`{command}`",
                   "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                   "ngspice": ngspice_version(),
                   "ngspice runs": f"{runs} runs, {sum(sum(level.ngspice) for level in levels):.1f}"
                                   f" s inside ngspice on {arguments.workers} workers",
                   "engine": f"{TERMS} terms, {STEP * 1e12:g} ps step, one process",
                   "host": platform.machine()}
            saved = (levels, run, applicability(arguments.corner, table, setup.load,
                                                arguments.levels), read_earlier())
            arguments.runs.mkdir(parents=True, exist_ok=True)
            with open(arguments.runs / "check.pickle", "wb") as stream:
                pickle.dump(saved, stream)
            arguments.doc.write_text(markdown(*saved))
    except ERRORS as error:
        print(f"driver check: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    for failure in found:
        print(f"FAIL {failure}")
    print(f"driver check: {len(found)} rows past a fifth of their budget, "
          f"{time.monotonic() - start:.1f} s wall")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
