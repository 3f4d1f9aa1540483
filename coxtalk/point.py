# ----------------------------------------------------------------------
# point.py  Every figure of one point, engine with stage models
# ----------------------------------------------------------------------

import time
from dataclasses import dataclass, field, replace

from .engine import NEWTON_TOLERANCE, STEP, Edge, Engine, EngineError, Pair
from .figures import (SENSES, FigureError, SearchFailure, SearchJob, full_swing, glitch,
                      search_many, skew_window)
from .laplace import TERMS
from .playback import (EDGES, DIRECTIONS, STOP, Drive, PlaybackError, coupled_case, figures_of,
                       glitch_case, held_state, input_full, lead_of, quiet_case)
from .stages import StageError, held_input
from .xtalk import DriveError, aggressor_edge

ERRORS = (EngineError, FigureError, PlaybackError, StageError, DriveError)


# ----------------------------------------------------------------------
# Runs of the engine in the playback's cases
# ----------------------------------------------------------------------

@dataclass
class Run:
    """One run of the engine, read by the playback's own figure code."""
    wave:    dict
    folder:  str
    seconds: float = 0.0


def edge_of(setup, part, drive):
    """The engine's input of a driver's first stage for a playback drive."""
    if not drive.edge:
        return Edge(held_input([part.stages[0]], drive.state))
    low, high = (0.0, setup.vdd) if drive.edge == "rise" else (setup.vdd, 0.0)
    return Edge(low, high, drive.half, input_full(setup, part, drive.edge))


class StageSide:
    """The engine with stage models at every cell of a playback setup's point.

    chain(s) is the line's four-port chain matrix, of the ABCD model or a ladder. The
    kernels are taken once and lengthened only where a run reaches past them.
    """

    def __init__(self, setup, chain, name="ABCD", step=STEP, terms=TERMS,
                 tolerance=NEWTON_TOLERANCE):
        self.setup = setup
        self.name = name
        self.pair = Pair(list(setup.victim.stages), list(setup.aggressor.stages),
                         setup.receiver.stages[0], setup.load)
        self.engine = Engine(chain, self.pair, lead_of(setup) + STOP[setup.level], step, terms,
                             where=f"{name}, {setup.level}", tolerance=tolerance)
        self.runs = 0
        self.batches = 0
        self.seconds = 0.0

    def play(self, cases):
        """Runs of the playback's cases, (case, victim drive, aggressor drive, stop, levels)."""
        setup = self.setup
        inputs, labels = [], []
        for case, victim, aggressor, _, _ in cases:
            inputs.append((edge_of(setup, setup.victim, victim),
                           edge_of(setup, setup.aggressor, aggressor)))
            labels.append(f"{case.kind} {' '.join(case.key)}"
                          + (f" at {1e12 * (aggressor.half - victim.half):.2f} ps"
                             if case.kind == "coupled" else ""))
        stop = max(item[3] for item in cases)
        response = self.engine.run(inputs, stop, labels)
        self.runs += len(cases)
        self.batches += 1
        self.seconds += response.seconds
        runs = []
        for number, label in enumerate(labels):
            wave = {"time": response.time}
            for node in ("victim_far", "aggressor_far", "victim_near", "aggressor_near"):
                wave[f"v({node})"] = response.values[number, :, response.nodes.index(node)]
            runs.append(Run(wave, f"{self.name} engine, {self.setup.level}, {label}",
                            response.seconds / len(cases)))
        return runs


def quiet_high_case(setup, edge):
    """The victim switching alone with the aggressor held high."""
    case, victim, _, stop, levels = quiet_case(setup, edge)
    return (replace(case, kind="quiet"), victim, Drive(held_state(setup.aggressor, "high")),
            stop, (levels[0], setup.vdd))


# ----------------------------------------------------------------------
# Whole point with its searches
# ----------------------------------------------------------------------

@dataclass
class PointFigures:
    name:       str
    figures:    dict = field(default_factory=dict)     # figure -> value
    crossings:  dict = field(default_factory=dict)     # figure -> count
    skews:      dict = field(default_factory=dict)     # figure -> s
    windows:    dict = field(default_factory=dict)     # (edge, direction) -> (centre, width)
    searches:   dict = field(default_factory=dict)     # (edge, direction) -> Search
    errors:     dict = field(default_factory=dict)     # (edge, direction) -> message
    aggressor:  dict = field(default_factory=dict)     # aggressor edge -> (delay, full swing)
    swings:     dict = field(default_factory=dict)     # victim edge -> s
    quiet_high: dict = field(default_factory=dict)     # victim edge -> s
    near:       tuple = ()                             # least and greatest victim near end, V
    runs:       int = 0
    batches:    int = 0
    rounds:     int = 0
    seconds:    float = 0.0


def base_figures(side, result):
    """Glitches, quiet delays with the aggressor held low and high, the aggressor's own delay
    and swing from the glitch runs, and the victim's swing, in one batch."""
    setup = side.setup
    cases = [glitch_case(setup, level) for level in ("low", "high")] + \
        [quiet_case(setup, edge) for edge in EDGES] + \
        [quiet_high_case(setup, edge) for edge in EDGES]
    runs = side.play(cases)
    vdd = setup.vdd
    for case, run in zip(cases[:4], runs[:4]):
        for figure, (value, count) in figures_of(setup, case[0], run).items():
            name = figure.replace("delay, victim", "quiet delay, victim").replace(", quiet", "") \
                if case[0].kind == "quiet" else figure
            result.figures[name] = value
            if count is not None:
                result.crossings[name] = count
    for case, run in zip(cases[:2], runs[:2]):
        edge = "rise" if case[0].key == ("low",) else "fall"
        far = run.wave["v(aggressor_far)"]
        found = figures_of(replace(setup), replace(case[0], kind="quiet", key=(edge,)),
                           Run({"time": run.wave["time"], "v(victim_far)": far}, run.folder))
        delay = found[f"delay, victim {edge}, quiet"][0]
        result.aggressor[edge] = (delay, full_swing(run.wave["time"], far, vdd, edge,
                                                    what=f"{run.folder} aggressor"))
    for case, run in zip(cases[2:4], runs[2:4]):
        edge = case[0].key[0]
        result.swings[edge] = full_swing(run.wave["time"], run.wave["v(victim_far)"], vdd, edge,
                                         what=f"{run.folder} victim")
    for case, run in zip(cases[4:], runs[4:]):
        edge = case[0].key[0]
        result.quiet_high[edge] = figures_of(setup, case[0], run)[f"delay, victim {edge}, quiet"][0]
    return runs


def search_quiet(result, edge, other):
    """(early, late) quiet delays of a search: the aggressor's line at its final level where
    it switched long before the victim, at its first level where it switches long after."""
    low, high = result.figures[f"quiet delay, victim {edge}"], result.quiet_high[edge]
    return (high, low) if other == "rise" else (low, high)


def windows_of(result):
    """{(edge, direction): (centre, width)}: the skew window of each victim edge and aggressor
    direction, from the quiet delays, the aggressor's own delays and the swings of
    base_figures."""
    windows = {}
    for edge in EDGES:
        for direction in DIRECTIONS:
            other = aggressor_edge(edge, direction)
            windows[(edge, direction)] = skew_window(
                result.figures[f"quiet delay, victim {edge}"], result.aggressor[other][0],
                result.swings[edge], result.aggressor[other][1])
    return windows


def evaluate(side, floor=0.0, together=False):
    """Every figure of a point: the glitches, the quiet delays, and the least and greatest
    delay of each victim edge and aggressor direction, searched over its own skew window.

    A search that fails leaves its two delays out of the figures and its message in
    errors. A failed base run raises, because no window can be set without it, and so does
    a failed coupled run.
    """
    start = time.monotonic()
    result = PointFigures(side.name)
    setup = side.setup
    base = base_figures(side, result)
    least = min(float(run.wave["v(victim_near)"].min()) for run in base)
    greatest = max(float(run.wave["v(victim_near)"].max()) for run in base)

    # one search a victim edge and aggressor direction, their probes batched
    result.windows = windows_of(result)
    jobs, keys = [], []
    for (edge, direction), (centre, width) in result.windows.items():
        jobs.append(SearchJob(name=f"{side.name}, {setup.level}, victim {edge}, aggressor "
                                   f"{direction}", centre=centre, width=width,
                              quiet=search_quiet(result, edge, aggressor_edge(edge, direction)),
                              floor=floor))
        keys.append((edge, direction))

    def evaluate_many(requests):
        nonlocal least, greatest
        cases = [coupled_case(setup, *keys[job], skew) for job, skew in requests]
        replies = []
        for case, run in zip(cases, side.play(cases)):
            (value, count), = figures_of(setup, case[0], run).values()
            replies.append((value, count))
            near = run.wave["v(victim_near)"]
            least, greatest = min(least, float(near.min())), max(greatest, float(near.max()))
        return replies

    searches = search_many(jobs, evaluate_many, together=together)
    rounds = searches.rounds
    for (edge, direction), found in zip(keys, searches):
        if isinstance(found, SearchFailure):
            result.errors[(edge, direction)] = found.message
            continue
        result.searches[(edge, direction)] = found
        for sense in SENSES:
            extremum = getattr(found, sense)
            name = f"{sense} delay, victim {edge}, aggressor {direction}"
            result.figures[name] = extremum.delay
            result.crossings[name] = extremum.crossings
            result.skews[name] = extremum.skew
    result.near = (least, greatest)
    result.runs, result.batches, result.rounds = side.runs, side.batches, rounds
    result.seconds = time.monotonic() - start
    return result
