# ----------------------------------------------------------------------
# test_constraint.py  Probe verdicts, bisection and pulse width search
# ----------------------------------------------------------------------

import math

import pytest

from coxtalk.constraint import (RESOLUTION_NS, ConstraintError, Probe, Verdict, bisect,
                                classify, pulse_width, widen_away, widen_upward, worst)

SETUP_NS = 0.1234
HOLD_NS  = -0.0321
PASS     = Verdict(True, "pass")
FAIL     = Verdict(False, "wrong Q")


def flop(threshold, pass_above=True):
    """Synthetic flip-flop that captures on one side of a sharp threshold."""
    def probe(offset):
        return PASS if (offset >= threshold) == pass_above else FAIL
    return probe


class Counted:
    def __init__(self, widen):
        self.widen = widen
        self.calls = []

    def __call__(self, passing_end, failing_end, attempt):
        ends = self.widen(passing_end, failing_end, attempt)
        self.calls.append((attempt, ends))
        return ends


# ----------------------------------------------------------------------
# Classification
# ----------------------------------------------------------------------

@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("delay, passed", [(0.2199, True), (0.22, True), (0.2201, False)])
def test_push_out_limit(level, delay, passed):
    verdict = classify(Probe(level, 1, delay), level, 0.200)
    assert verdict.passed is passed
    assert verdict.reason == ("pass" if passed else "push-out")


@pytest.mark.parametrize("probe, reason", [
    (Probe(1, 0, None),  "no Q crossing"),
    (Probe(1, 1, None),  "no Q crossing"),
    (Probe(0, 1, 0.15),  "wrong Q"),
    (Probe(0, 0, None),  "wrong Q"),
    (Probe(None, 2, 0.15), "wrong Q"),
])
def test_failing_probes(probe, reason):
    assert classify(probe, 1, 0.200) == Verdict(False, reason)


@pytest.mark.parametrize("relaxed", [0.0, -0.2, math.nan, math.inf, None, "0.2", True])
def test_bad_relaxed_delay(relaxed):
    with pytest.raises(ConstraintError):
        classify(Probe(1, 1, 0.2), 1, relaxed)


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

@pytest.mark.parametrize("probe, passing_end, failing_end, threshold", [
    (flop(SETUP_NS),                   1.0, -1.0, SETUP_NS),
    (flop(HOLD_NS, pass_above=False), -1.0,  1.0, HOLD_NS),
])
def test_converges_either_order(probe, passing_end, failing_end, threshold):
    search = bisect(probe, passing_end, failing_end, widen_away)
    assert abs(search.passing - search.failing) < RESOLUTION_NS
    assert abs(search.value - threshold) < RESOLUTION_NS
    assert search.value == search.passing
    assert probe(search.value).passed and not probe(search.failing).passed
    assert search.widenings == 0 and search.steps <= 16


@pytest.mark.parametrize("failing_end, widenings", [(0.14, 1), (0.15, 2)])
def test_brackets_after_widening(failing_end, widenings):
    widen = Counted(widen_away)
    search = bisect(flop(SETUP_NS), 0.2, failing_end, widen)
    assert len(widen.calls) == search.widenings == widenings
    assert 0 <= search.value - SETUP_NS < RESOLUTION_NS
    offsets = [offset for offset, _ in search.probes]
    assert len(offsets) == len(set(offsets))


def test_never_brackets_after_three_widenings():
    widen = Counted(widen_away)
    with pytest.raises(ConstraintError) as error:
        bisect(lambda offset: FAIL, 0.5, 0.0, widen)
    assert [attempt for attempt, _ in widen.calls] == [1, 2, 3]
    spans = [abs(passing_end - failing_end) for _, (passing_end, failing_end) in widen.calls]
    assert spans == [1.0, 2.0, 4.0]
    passing_end, failing_end = widen.calls[-1][1]
    assert f"range {passing_end:g} to {failing_end:g} ns" in str(error.value)


def test_step_limit():
    offsets = []

    def probe(offset):
        offsets.append(offset)
        return flop(SETUP_NS)(offset)

    with pytest.raises(ConstraintError, match="after 16 steps"):
        bisect(probe, 1.0, -1.0, widen_away, resolution=1e-9)
    assert len(offsets) == 2 + 16


def test_equal_ends():
    with pytest.raises(ConstraintError):
        bisect(flop(SETUP_NS), 0.2, 0.2, widen_away)


# ----------------------------------------------------------------------
# Pulse width
# ----------------------------------------------------------------------

def test_pulse_passes_at_full_swing():
    search = pulse_width(flop(0.03), 0.05, 0.3)
    assert search.value == search.passing == search.failing == 0.05
    assert search.steps == 0 and search.probes == [(0.05, PASS)]


def test_pulse_bisected_above_full_swing():
    search = pulse_width(flop(0.0812), 0.05, 0.3)
    assert 0 <= search.value - 0.0812 < RESOLUTION_NS
    assert search.failing >= 0.05 and search.steps > 0


@pytest.mark.parametrize("upper_guess", [0.05, 0.04])
def test_pulse_upper_guess_not_above_full_swing(upper_guess):
    with pytest.raises(ConstraintError):
        pulse_width(flop(0.03), 0.05, upper_guess)


def test_pulse_never_passes():
    widen = Counted(widen_upward)
    with pytest.raises(ConstraintError, match="does not bracket"):
        pulse_width(lambda width: FAIL, 0.05, 0.3, widen=widen)
    assert len(widen.calls) == 3
    assert all(min(ends) >= 0.05 for _, ends in widen.calls)


# ----------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    [("D0", 0.081), ("D1", 0.112)],
    [("D1", 0.112), ("D0", 0.081)],
    {"D0": 0.081, "D1": 0.112},
])
def test_worst_picks_greatest(values):
    assert worst(values) == ("D1", 0.112)


@pytest.mark.parametrize("values", [[], {}, [("D0", math.nan)], [("D0", "0.1")]])
def test_worst_bad_input(values):
    with pytest.raises(ConstraintError):
        worst(values)
