# ----------------------------------------------------------------------
# figures.py  Glitch and coupled-delay figures, skew search
# ----------------------------------------------------------------------

import math
from collections.abc import Mapping
from dataclasses import MISSING, dataclass, field, fields

import numpy as np

from .measure import crossings

GOLDEN = (3.0 - math.sqrt(5.0)) / 2.0

# limits of the specification, 5% or 2 ps the larger, and 15 mV
DELAY_LIMIT_PCT = 5.0
DELAY_LIMIT_S   = 2e-12
PEAK_LIMIT_V    = 15e-3

COARSE_SKEWS = 7
# Section 6.3 allows 12. From the 7-skew grid, 12 golden-section steps leave
# at best 0.3% of two skew intervals, too coarse for a quarter of a 2 ps limit
# past a window of about 450 ps, and the 402 ps window of the 4000 um line
# with 150 ohm drivers needed 13.
REFINE_STEPS = 16
WINDOW_MOVES = 3


class FigureError(Exception):
    pass


def is_number(value):
    return (isinstance(value, (int, float, np.floating)) and not isinstance(value, bool)
            and math.isfinite(value))


def delay_limit(delay):
    """Limit on a glitch width or coupled delay, in s."""
    return max(DELAY_LIMIT_PCT / 100.0 * abs(delay), DELAY_LIMIT_S)


def checked(time, value, what):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise FigureError(f"{what}: waveform needs equal time and value columns of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FigureError(f"{what}: waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise FigureError(f"{what}: waveform time does not increase")
    return time, value


# ----------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Glitch:
    peak:  float        # V, signed deviation from the quiet rail
    width: float        # s, between the first and last crossing of half the peak
    time:  float        # s, of the peak
    crossings: int


def glitch(time, value, rail, what="victim"):
    time, value = checked(time, value, what)
    deviation = value - rail
    index = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[index])
    if peak == 0.0:
        raise FigureError(f"{what}: no glitch, the waveform stays on its rail")
    half = crossings(time, deviation, peak / 2.0)
    if len(half) < 2:
        raise FigureError(f"{what}: no crossing of half the {1e3 * peak:.4g} mV peak on both sides")
    return Glitch(peak=peak, width=half[-1] - half[0], time=float(time[index]), crossings=len(half))


# ----------------------------------------------------------------------
# Coupled delay
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Delay:
    delay:     float     # s, from the input's 50% to the last 50% crossing
    crossings: int


def coupled_delay(time, value, input_half, vdd, edge, what="victim", settle=0.02):
    """Delay to the last 50% crossing after input_half, with the count of 50% crossings."""
    time, value = checked(time, value, what)
    if edge not in ("rise", "fall"):
        raise FigureError(f"{what}: edge '{edge}' is neither rise nor fall")
    if not is_number(input_half):
        raise FigureError(f"{what}: input 50% time {input_half!r} is not a number")
    target = vdd if edge == "rise" else 0.0
    if abs(value[-1] - target) > settle * vdd:
        raise FigureError(f"{what}: ends at {value[-1]:.4g} V, not settled at {target:.4g} V")
    found = crossings(time, value, vdd / 2.0)
    if not found:
        raise FigureError(f"{what}: no 50% crossing")
    return Delay(delay=found[-1] - input_half, crossings=len(found))


def full_swing(time, value, vdd, edge, lower=0.2, upper=0.8, what="victim"):
    """0 to 100% time of an output edge, from its 20 to 80% time."""
    time, value = checked(time, value, what)
    if edge not in ("rise", "fall"):
        raise FigureError(f"{what}: edge '{edge}' is neither rise nor fall")
    low = crossings(time, value, lower * vdd)
    high = crossings(time, value, upper * vdd)
    if not low or not high:
        raise FigureError(f"{what}: no crossing of {lower:.0%} or {upper:.0%} of the supply")
    span = (high[-1] - low[-1]) if edge == "rise" else (low[-1] - high[-1])
    if span <= 0:
        raise FigureError(f"{what}: slew thresholds crossed out of order")
    return span / (upper - lower)


def skew_window(victim_delay, aggressor_delay, victim_swing, aggressor_swing):
    """Centre and width of the skew window, aggressor input edge less victim input edge."""
    for name, value in (("victim delay", victim_delay), ("aggressor delay", aggressor_delay)):
        if not is_number(value):
            raise FigureError(f"{name} {value!r} is not a number")
    for name, value in (("victim swing", victim_swing), ("aggressor swing", aggressor_swing)):
        if not (is_number(value) and value > 0):
            raise FigureError(f"{name} {value!r} s must be positive")
    return victim_delay - aggressor_delay, victim_swing + aggressor_swing


# ----------------------------------------------------------------------
# Skew search
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    skew:      float
    delay:     float
    crossings: int


@dataclass
class Extremum:
    sense:          str          # least or greatest
    skew:           float
    delay:          float
    crossings:      int
    bracket:        float        # s of skew around the extremum
    steps:          int
    moves:          int
    no_interaction: bool = False
    window:         tuple = ()
    at_quiet:       bool = False     # the quiet delay itself, no skew reaching past it


@dataclass
class Search:
    least:    Extremum
    greatest: Extremum
    probes:   list = field(default_factory=list)


class SearchError(FigureError):
    pass


@dataclass
class SearchFailure:
    """A search of search_many that ended without its extrema."""
    name:    str
    message: str
    probes:  list = field(default_factory=list)


SENSES = ("least", "greatest")


@dataclass(frozen=True)
class SearchJob:
    name:   str
    centre: float
    width:  float
    quiet:  object               # s, or (early, late)
    floor:  float
    coarse: int    = COARSE_SKEWS
    steps:  int    = REFINE_STEPS
    moves:  int    = WINDOW_MOVES
    limit:  object = delay_limit


class Searches(list):
    """Searches in job order, with the rounds and probes they cost."""

    def __init__(self, searches, rounds, probes):
        super().__init__(searches)
        self.rounds = rounds
        self.probes = probes


def search(evaluate, centre, width, quiet, floor, name="point", coarse=COARSE_SKEWS,
           steps=REFINE_STEPS, moves=WINDOW_MOVES, limit=delay_limit):
    """Least and greatest delay over skew, each refined from shared coarse skews.

    evaluate(skew) gives (delay, crossings). Each extremum is refined until its
    skew bracket is under a quarter of the limit at its delay, by golden-section
    steps, or by bisection where a neighbour differs in its crossing count.
    quiet is the delay with no interaction, or (early, late) where it differs
    by the aggressor's level: early at the low end of a window, where the
    aggressor has switched before the victim, and late at the high end.
    """
    job = SearchJob(name, centre, width, quiet, floor, coarse, steps, moves, limit)
    check_job(job)
    prober = Prober(evaluate, name)
    found = {}
    for sense in SENSES:
        track = Track(prober, sense, job)
        while skews := track.needs():
            for skew in skews:
                prober(skew)
        found[sense] = track.extremum
    return Search(found["least"], found["greatest"], prober.sorted())


def check_job(job):
    name, centre, width, quiet, floor, coarse = (job.name, job.centre, job.width, job.quiet,
                                                 job.floor, job.coarse)
    if not (is_number(centre) and is_number(width) and width > 0) or coarse < 3:
        raise SearchError(f"{name}: window of {width!r} s about {centre!r} s with {coarse} skews "
                          f"cannot be searched")
    ends = quiet if isinstance(quiet, tuple) else (quiet,)
    if len(ends) not in (1, 2) or not all(is_number(value) for value in ends):
        raise SearchError(f"{name}: quiet delay {quiet!r} is neither a number nor two")
    if not (floor >= 0):
        raise SearchError(f"{name}: noise floor {floor!r} s must not be negative")


class Prober:
    """evaluate(skew) once per skew, shared by both extrema."""

    def __init__(self, evaluate, name):
        self.evaluate = evaluate
        self.name = name
        self.probes = {}

    def __call__(self, skew):
        skew = float(skew)
        if skew not in self.probes:
            self.record(skew, self.evaluate(skew))
        return self.probes[skew]

    def record(self, skew, found):
        if not (isinstance(found, tuple) and len(found) == 2):
            raise SearchError(f"{self.name}: evaluate gave {found!r}, not a delay and a count")
        delay, count = found
        if not is_number(delay):
            raise SearchError(f"{self.name}: delay at skew {skew * 1e12:.3f} ps is not a number")
        self.probes[skew] = Probe(skew, float(delay), int(count))

    def missing(self, skews):
        """Skews not yet probed, each once, in the order given."""
        wanted = []
        for skew in skews:
            if skew not in self.probes and skew not in wanted:
                wanted.append(skew)
        return wanted

    def sorted(self, low=-math.inf, high=math.inf):
        return sorted((p for p in self.probes.values() if low <= p.skew <= high), key=lambda p: p.skew)


class Track:
    """One extremum's refinement and the skews it waits on."""

    def __init__(self, prober, sense, job):
        self.prober = prober
        self.sense = sense
        self.steps = refine(prober, sense, job.centre, job.width, job.quiet, job.floor, job.name,
                            job.coarse, job.steps, job.moves, job.limit)
        self.wanted = []
        self.extremum = None

    def needs(self):
        """Skews to probe before the refinement can go on, none once it is done."""
        while self.extremum is None:
            missing = self.prober.missing(self.wanted)
            if missing:
                return missing
            try:
                self.wanted = next(self.steps)
            except StopIteration as stop:
                self.extremum = stop.value
        return []


def better(sense, first, second):
    """Whether probe first beats probe second; ties go to the smaller skew."""
    if first.delay != second.delay:
        return first.delay < second.delay if sense == "least" else first.delay > second.delay
    return first.skew < second.skew


def best_of(sense, probes):
    best = probes[0]
    for candidate in probes[1:]:
        if better(sense, candidate, best):
            best = candidate
    return best


def beyond(sense, delay, quiet):
    """Whether a delay lies on the far side of the quiet delay from the sense sought."""
    return delay > quiet if sense == "least" else delay < quiet


def refine(prober, sense, centre, width, quiet, floor, name, coarse, steps, moves, limit):
    """Generator of one extremum, which it returns.

    Every yield is the list of skews needed next. The generator is resumed
    once each of them is in the prober's cache, and it reads them from there.
    """
    low = centre - width / 2.0
    for move in range(moves + 1):
        high = low + width
        skews = [float(skew) for skew in np.linspace(low, high, coarse)]
        yield skews
        grid = [prober.probes[skew] for skew in skews]
        best = best_of(sense, grid)
        at_end = best.skew in (grid[0].skew, grid[-1].skew)
        if not at_end:
            break
        baseline = quiet
        if isinstance(quiet, tuple):
            baseline = quiet[0] if best.skew == grid[0].skew else quiet[1]
        if abs(best.delay - baseline) <= floor:
            return Extremum(sense, best.skew, best.delay, best.crossings, 0.0, 0, move,
                            no_interaction=True, window=(low, high))
        if move == moves and beyond(sense, best.delay, baseline):
            # every probe lies past the quiet delay, which a slow tail only nears, so
            # the aggressor far off in skew sets the extremum
            return Extremum(sense, best.skew, baseline, best.crossings, 0.0, 0, move,
                            no_interaction=True, window=(low, high), at_quiet=True)
        if move == moves:
            raise SearchError(f"{name}: {sense} delay still at a window end after {moves} moves "
                              f"(skew {best.skew * 1e12:.2f} ps, {best.delay * 1e12:.3f} ps against "
                              f"{baseline * 1e12:.3f} ps quiet)")
        low += width / 2.0 if best.skew == grid[-1].skew else -width / 2.0

    for step in range(steps + 1):
        inside = prober.sorted(low, high)
        best = best_of(sense, inside)
        index = inside.index(best)
        left = inside[index - 1] if index > 0 else best
        right = inside[index + 1] if index + 1 < len(inside) else best
        bracket = right.skew - left.skew
        target = limit(best.delay) / 4.0
        if bracket < target:
            return Extremum(sense, best.skew, best.delay, best.crossings, bracket, step, move,
                            window=(low, high))
        if step == steps:
            raise SearchError(f"{name}: {sense} delay not resolved in {steps} steps "
                              f"(bracket {bracket * 1e12:.3f} ps at skew {best.skew * 1e12:.2f} ps)")
        yield [float(next_skew(left, best, right))]


def next_skew(left, best, right):
    """Skew of the next refining step inside the bracket left, best, right.

    The wider side is split by a golden-section step, or by bisection where
    its crossing count differs from the best's, because the last crossing
    jumps there.
    """
    side = left if best.skew - left.skew >= right.skew - best.skew else right
    if side.crossings != best.crossings:
        return (side.skew + best.skew) / 2.0
    return best.skew + GOLDEN * (side.skew - best.skew)


# ----------------------------------------------------------------------
# Searches in lockstep
# ----------------------------------------------------------------------

class Lockstep:
    """One job's tracks, started one after the other or together."""

    def __init__(self, job, together):
        self.job = job
        self.prober = Prober(None, job.name)
        self.waiting = [] if together else list(SENSES[1:])
        started = SENSES if together else SENSES[:1]
        self.tracks = [Track(self.prober, sense, job) for sense in started]
        self.error = None

    def needs(self):
        """Skews to probe next, none once the job is done or has failed."""
        if self.error is not None:
            return []
        try:
            while True:
                wanted = self.prober.missing(skew for track in self.tracks
                                             for skew in track.needs())
                if wanted or not self.waiting:
                    return wanted
                self.tracks.append(Track(self.prober, self.waiting.pop(0), self.job))
        except SearchError as error:
            self.error = error
            return []

    def result(self):
        if self.error is not None:
            return SearchFailure(self.job.name, str(self.error), self.prober.sorted())
        found = {track.sense: track.extremum for track in self.tracks}
        return Search(found["least"], found["greatest"], self.prober.sorted())


def search_many(jobs, evaluate_many, together=False):
    """Searches of several jobs, their probes batched round by round.

    evaluate_many(requests) takes a list of (job index, skew) and gives a list
    of (delay, crossings) in the same order. Each round is one call, holding
    every skew the unfinished searches need next. With together false a job
    refines its least delay and then its greatest, exactly as search does.
    With together true both refine at once on the job's probes, which takes
    fewer rounds, and an extremum can then settle on another skew of equal
    standing. The result is a Searches list with its rounds and probes.

    A job whose refinement fails is given a SearchFailure in place of its
    Search and asks for no more probes, while the other jobs go on. A reply
    that is garbled or missing still raises at once.
    """
    jobs = [job_of(index, job) for index, job in enumerate(jobs)]
    for job in jobs:
        check_job(job)
    locksteps = [Lockstep(job, together) for job in jobs]

    rounds = probes = 0
    while True:
        requests = [(index, skew) for index, lockstep in enumerate(locksteps)
                    for skew in lockstep.needs()]
        if not requests:
            break
        replies = evaluate_many(requests)
        rounds += 1
        probes += len(requests)

        # replies, matched to their requests
        if not isinstance(replies, (list, tuple)):
            index, skew = requests[0]
            raise SearchError(f"{jobs[index].name}: evaluate_many gave {replies!r}, not a list of "
                              f"replies, in the round from skew {skew * 1e12:.3f} ps")
        if len(replies) != len(requests):
            index, skew = requests[min(len(replies), len(requests) - 1)]
            raise SearchError(f"{jobs[index].name}: evaluate_many gave {len(replies)} replies to "
                              f"{len(requests)} requests, unmatched at skew {skew * 1e12:.3f} ps")
        for (index, skew), found in zip(requests, replies):
            if not (isinstance(found, tuple) and len(found) == 2 and is_count(found[1])):
                raise SearchError(f"{jobs[index].name}: evaluate_many gave {found!r} at skew "
                                  f"{skew * 1e12:.3f} ps, not a delay and a count")
            locksteps[index].prober.record(skew, found)

    return Searches([lockstep.result() for lockstep in locksteps], rounds, probes)


def job_of(index, job):
    """A SearchJob from itself or from a mapping of its fields."""
    if isinstance(job, SearchJob):
        return job
    if not isinstance(job, Mapping):
        raise SearchError(f"job {index}: {job!r} is not a search job")
    known = {item.name: item for item in fields(SearchJob)}
    missing = [name for name, item in known.items()
               if item.default is MISSING and name not in job]
    if missing:
        raise SearchError(f"job {index} ({job.get('name', 'unnamed')}): no {', '.join(missing)}")
    unknown = [str(name) for name in job if name not in known]
    if unknown:
        raise SearchError(f"job {index} ({job['name']}): unknown {', '.join(unknown)}")
    return SearchJob(**job)


def is_count(value):
    if isinstance(value, bool):
        return False
    if isinstance(value, (int, np.integer)):
        return True
    return is_number(value) and float(value).is_integer()


# ----------------------------------------------------------------------
# Least and greatest over the cases
# ----------------------------------------------------------------------

def pick(values):
    """Least and greatest of {case: delay}, each as (case, delay).

    Values are compared, with no case assumed to be the slower one. Equal
    values go to the case first in name order, so the order given is immaterial.
    """
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not all(isinstance(item, tuple) and len(item) == 2 for item in items):
        raise FigureError(f"cases must be (case, delay) pairs: {items!r}")
    if not items:
        raise FigureError("no cases to pick from")
    names = [case for case, _ in items]
    if len(set(names)) != len(names):
        raise FigureError(f"cases given twice: {names}")
    for case, value in items:
        if not is_number(value):
            raise FigureError(f"case {case}: delay {value!r} is not a number")
    least = sorted(items, key=lambda item: (item[1], item[0]))[0]
    greatest = sorted(items, key=lambda item: (-item[1], item[0]))[0]
    return least, greatest
