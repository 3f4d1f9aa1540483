# ----------------------------------------------------------------------
# constraint.py  Setup, hold and pulse width search by bisection
# ----------------------------------------------------------------------

import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral, Real

PUSH_OUT       = 0.10
RESOLUTION_NS  = 0.0005
MAX_STEPS      = 16
MAX_WIDENINGS  = 3

REASONS = ("pass", "wrong Q", "no Q crossing", "push-out")


class ConstraintError(Exception):
    pass


def finite_number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


# ----------------------------------------------------------------------
# Probe verdicts
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    final_level: int | None
    crossings:   int
    delay:       float | None

    def __post_init__(self):
        if self.final_level is not None and self.final_level not in (0, 1):
            raise ConstraintError(f"final Q level {self.final_level!r} is neither 0, 1 nor None")
        if not isinstance(self.crossings, Integral) or isinstance(self.crossings, bool) \
                or self.crossings < 0:
            raise ConstraintError(f"Q crossing count {self.crossings!r} is not a count")
        if self.delay is not None and not finite_number(self.delay):
            raise ConstraintError(f"clock-to-Q delay {self.delay!r} is not a finite number")


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str

    def __post_init__(self):
        if self.reason not in REASONS or self.passed != (self.reason == "pass"):
            raise ConstraintError(f"verdict {self.passed} with reason '{self.reason}' is inconsistent")


def classify(probe, expected, relaxed, push_out=PUSH_OUT):
    if not finite_number(relaxed) or relaxed <= 0:
        raise ConstraintError(f"relaxed clock-to-Q {relaxed!r} is not a finite positive number")
    if not finite_number(push_out) or push_out < 0:
        raise ConstraintError(f"push-out allowance {push_out!r} is not a finite non-negative number")
    if expected not in (0, 1):
        raise ConstraintError(f"expected Q level {expected!r} is neither 0 nor 1")

    if probe.final_level is None or probe.final_level != expected:
        return Verdict(False, "wrong Q")
    if probe.crossings == 0 or probe.delay is None:
        return Verdict(False, "no Q crossing")

    # A delay sitting exactly on the limit passes, so rounding in the product is forgiven.
    limit = relaxed * (1 + push_out)
    if probe.delay > limit and not math.isclose(probe.delay, limit, rel_tol=1e-9):
        return Verdict(False, "push-out")
    return Verdict(True, "pass")


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

@dataclass
class Search:
    value:     float
    passing:   float
    failing:   float
    steps:     int
    widenings: int
    probes:    list


class ProbeLog:
    """Runs the probe once per offset and keeps the verdicts in probing order."""

    def __init__(self, probe):
        self.probe = probe
        self.verdicts = {}

    def __call__(self, offset):
        if offset not in self.verdicts:
            verdict = self.probe(offset)
            if not isinstance(verdict, Verdict):
                raise ConstraintError(f"probe at {offset:g} ns gave {verdict!r}, not a Verdict")
            self.verdicts[offset] = verdict
        return self.verdicts[offset]

    def entries(self):
        return list(self.verdicts.items())


def range_of(ends, source):
    try:
        passing_end, failing_end = ends
    except (TypeError, ValueError):
        raise ConstraintError(f"{source} gave {ends!r}, not a (passing, failing) pair") from None
    if not (finite_number(passing_end) and finite_number(failing_end)):
        raise ConstraintError(f"{source} gave a non-finite range ({passing_end!r}, {failing_end!r})")
    if passing_end == failing_end:
        raise ConstraintError(f"{source} gave both ends at {passing_end:g} ns")
    return passing_end, failing_end


def check_limits(resolution, max_steps, max_widenings):
    if not finite_number(resolution) or resolution <= 0:
        raise ConstraintError(f"resolution {resolution!r} is not a finite positive number")
    for name, count in (("step limit", max_steps), ("widening limit", max_widenings)):
        if not isinstance(count, Integral) or isinstance(count, bool) or count < 0:
            raise ConstraintError(f"{name} {count!r} is not a count")


def widen_away(passing_end, failing_end, attempt):
    """Moves each end outward by half the span, doubling it."""
    half = 0.5 * (failing_end - passing_end)
    return passing_end - half, failing_end + half


def run_search(log, passing_end, failing_end, widen, resolution, max_steps, max_widenings):
    check_limits(resolution, max_steps, max_widenings)
    passing_end, failing_end = range_of((passing_end, failing_end), "the caller")

    # bracket
    widenings = 0
    while True:
        at_passing = log(passing_end)
        at_failing = log(failing_end)
        if at_passing.passed and not at_failing.passed:
            break
        if widenings == max_widenings:
            raise ConstraintError(
                f"range {passing_end:g} to {failing_end:g} ns does not bracket after "
                f"{widenings} widenings: expected pass at {passing_end:g} ns "
                f"gave {at_passing.reason}, expected fail at {failing_end:g} ns "
                f"gave {at_failing.reason}")
        widenings += 1
        passing_end, failing_end = range_of(widen(passing_end, failing_end, widenings),
                                            f"widening {widenings}")

    # halve
    steps = 0
    while abs(passing_end - failing_end) >= resolution:
        if steps == max_steps:
            raise ConstraintError(
                f"bracket {passing_end:g} to {failing_end:g} ns is still "
                f"{abs(passing_end - failing_end) * 1000:g} ps wide after {steps} steps, "
                f"resolution {resolution * 1000:g} ps")
        middle = 0.5 * (passing_end + failing_end)
        if log(middle).passed:
            passing_end = middle
        else:
            failing_end = middle
        steps += 1

    return Search(value=passing_end, passing=passing_end, failing=failing_end,
                  steps=steps, widenings=widenings, probes=log.entries())


def bisect(probe, passing_end, failing_end, widen, resolution=RESOLUTION_NS,
           max_steps=MAX_STEPS, max_widenings=MAX_WIDENINGS):
    return run_search(ProbeLog(probe), passing_end, failing_end, widen,
                      resolution, max_steps, max_widenings)


# ----------------------------------------------------------------------
# Minimum pulse width
# ----------------------------------------------------------------------

def widen_upward(passing_end, failing_end, attempt):
    """Doubles the span above the failing end, which stays where it is."""
    return failing_end + 2 * (passing_end - failing_end), failing_end


# A pulse shorter than the full swing time never reaches the rail, so that
# time is the floor. A pass there returns a Search with passing == failing
# and no steps, which a bisection can never give.
def pulse_width(probe, full_swing, upper_guess, widen=widen_upward, resolution=RESOLUTION_NS,
                max_steps=MAX_STEPS, max_widenings=MAX_WIDENINGS):
    if not finite_number(full_swing) or full_swing <= 0:
        raise ConstraintError(f"full swing time {full_swing!r} is not a finite positive number")
    if not finite_number(upper_guess) or upper_guess <= full_swing:
        raise ConstraintError(f"upper guess {upper_guess!r} ns is not above "
                              f"the full swing time {full_swing:g} ns")
    check_limits(resolution, max_steps, max_widenings)

    log = ProbeLog(probe)
    if log(full_swing).passed:
        return Search(value=full_swing, passing=full_swing, failing=full_swing,
                      steps=0, widenings=0, probes=log.entries())

    def widen_above(passing_end, failing_end, attempt):
        ends = range_of(widen(passing_end, failing_end, attempt), f"widening {attempt}")
        if min(ends) < full_swing:
            raise ConstraintError(f"widening {attempt} gave {ends[0]:g} to {ends[1]:g} ns, "
                                  f"below the full swing time {full_swing:g} ns")
        return ends

    return run_search(log, upper_guess, full_swing, widen_above,
                      resolution, max_steps, max_widenings)


# ----------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------

def worst(values):
    pairs = list(values.items() if isinstance(values, Mapping) else values)
    if not pairs:
        raise ConstraintError("worst: no constraint values given")

    chosen = None
    for pair in pairs:
        try:
            state, value = pair
        except (TypeError, ValueError):
            raise ConstraintError(f"worst: {pair!r} is not a (state, value) pair") from None
        if not finite_number(value):
            raise ConstraintError(f"worst: state {state} has a value {value!r} that is not a finite number")
        if chosen is None or value > chosen[1]:
            chosen = (state, value)
    return chosen
