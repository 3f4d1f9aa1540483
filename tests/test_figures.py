# ----------------------------------------------------------------------
# test_figures.py  Glitch, coupled delay and skew search figures
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from coxtalk.figures import (GOLDEN, FigureError, Probe, Search, SearchError, SearchFailure,
                             SearchJob, coupled_delay, delay_limit, full_swing, glitch, next_skew,
                             pick, search, search_many, skew_window)

PS = 1e-12
VDD = 1.8
TIME = np.linspace(0.0, 400 * PS, 801)


def close(value, rel=1e-9):
    # Drop the 1e-12 absolute floor of pytest.approx, which would pass any two values in s.
    return pytest.approx(value, rel=rel, abs=0.0)


def triangle(centre, height, half_base):
    return height * np.clip(1.0 - np.abs(TIME - centre) / half_base, 0.0, None)


def ramp(start, span, edge="rise", top=1.0):
    rising = top * VDD * np.clip((TIME - start) / span, 0.0, 1.0)
    return rising if edge == "rise" else VDD - rising


# ----------------------------------------------------------------------
# Delay limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("delay_ps, limit_ps", [(39.0, 2.0), (41.0, 2.05), (-41.0, 2.05)])
def test_delay_limit_either_side_of_40_ps(delay_ps, limit_ps):
    assert delay_limit(delay_ps * PS) == close(limit_ps * PS, rel=1e-12)


# ----------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------

def test_triangular_glitch_on_ground():
    found = glitch(TIME, triangle(200 * PS, 0.12, 30 * PS), 0.0)
    assert found.peak == close(0.12, rel=1e-12)
    assert found.width == close(30 * PS)
    assert found.time == close(200 * PS)
    assert found.crossings == 2


def test_gaussian_glitch_below_supply():
    sigma = 20 * PS
    value = VDD - 0.09 * np.exp(-0.5 * ((TIME - 200 * PS) / sigma) ** 2)
    found = glitch(TIME, value, VDD)
    assert found.peak == close(-0.09)
    assert found.width == close(2.0 * math.sqrt(2.0 * math.log(2.0)) * sigma, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.10, -0.15), (-0.15, 0.10)])
def test_glitch_takes_the_larger_deviation(first, second):
    value = triangle(100 * PS, first, 20 * PS) + triangle(300 * PS, second, 20 * PS)
    found = glitch(TIME, value, 0.0)
    assert found.peak == close(-0.15)
    assert found.width == close(20 * PS)


def test_glitch_width_spans_ringing():
    value = triangle(150 * PS, 0.12, 20 * PS) + triangle(250 * PS, 0.08, 20 * PS)
    found = glitch(TIME, value, 0.0)
    assert found.crossings == 4
    assert found.width == close(255 * PS - 140 * PS)


def test_glitch_on_its_rail_fails():
    with pytest.raises(FigureError, match="stays on its rail"):
        glitch(TIME, np.full_like(TIME, VDD), VDD)


def test_glitch_with_one_half_peak_crossing_fails():
    with pytest.raises(FigureError, match="half"):
        glitch(TIME, ramp(100 * PS, 50 * PS, top=0.05), 0.0)


def test_glitch_with_nan_fails():
    value = triangle(200 * PS, 0.12, 30 * PS)
    value[400] = math.nan
    with pytest.raises(FigureError, match="not finite"):
        glitch(TIME, value, 0.0)


def test_glitch_with_repeated_time_fails():
    time = TIME.copy()
    time[401] = time[400]
    with pytest.raises(FigureError, match="does not increase"):
        glitch(time, triangle(200 * PS, 0.12, 30 * PS), 0.0)


def test_glitch_with_unequal_lengths_fails():
    with pytest.raises(FigureError, match="equal time and value"):
        glitch(TIME, triangle(200 * PS, 0.12, 30 * PS)[:-1], 0.0)


# ----------------------------------------------------------------------
# Coupled delay
# ----------------------------------------------------------------------

def test_rising_edge_delay():
    found = coupled_delay(TIME, ramp(100 * PS, 100 * PS), 60 * PS, VDD, "rise")
    assert found.delay == close(90 * PS)
    assert found.crossings == 1


def test_pulled_back_edge_gives_last_crossing():
    value = ramp(100 * PS, 100 * PS) - triangle(200 * PS, 0.6 * VDD, 40 * PS)
    found = coupled_delay(TIME, value, 60 * PS, VDD, "rise")
    assert found.crossings == 3
    assert found.delay == close(200 * PS + 40 * PS * (1 - 0.5 / 0.6) - 60 * PS)


def test_falling_edge_delay():
    found = coupled_delay(TIME, ramp(100 * PS, 100 * PS, "fall"), 60 * PS, VDD, "fall")
    assert found.delay == close(90 * PS)


@pytest.mark.parametrize("offset", [0.019, 0.021, 0.05])
def test_delay_settling_limit(offset):
    value = ramp(100 * PS, 100 * PS, top=1.0 - offset)
    if offset < 0.02:
        assert coupled_delay(TIME, value, 0.0, VDD, "rise").crossings == 1
    else:
        with pytest.raises(FigureError, match="not settled"):
            coupled_delay(TIME, value, 0.0, VDD, "rise")


def test_delay_without_50_percent_crossing_fails():
    with pytest.raises(FigureError, match="no 50% crossing"):
        coupled_delay(TIME, np.full_like(TIME, VDD), 0.0, VDD, "rise")


def test_delay_of_unknown_edge_fails():
    with pytest.raises(FigureError, match="neither rise nor fall"):
        coupled_delay(TIME, ramp(100 * PS, 100 * PS), 0.0, VDD, "up")


def test_delay_from_nan_input_time_fails():
    with pytest.raises(FigureError):
        coupled_delay(TIME, ramp(100 * PS, 100 * PS), math.nan, VDD, "rise")


# ----------------------------------------------------------------------
# Full swing and skew window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_full_swing_of_a_straight_ramp(edge):
    swing = full_swing(TIME, ramp(100 * PS, 200 * PS, edge), VDD, edge)
    assert swing == close(120 * PS / 0.6)


def test_full_swing_out_of_order_fails():
    with pytest.raises(FigureError, match="out of order"):
        full_swing(TIME, ramp(100 * PS, 200 * PS), VDD, "fall")


@pytest.mark.parametrize("top", [0.79, 0.1])
def test_full_swing_missing_crossing_fails(top):
    with pytest.raises(FigureError, match="no crossing"):
        full_swing(TIME, ramp(100 * PS, 200 * PS, top=top), VDD, "rise")


def test_full_swing_just_past_upper_threshold():
    swing = full_swing(TIME, ramp(100 * PS, 200 * PS, top=0.81), VDD, "rise")
    assert swing == close(200 * PS / 0.81)


def test_full_swing_of_unknown_edge_fails():
    with pytest.raises(FigureError):
        full_swing(TIME, ramp(100 * PS, 200 * PS, "fall"), VDD, "up")


@pytest.mark.parametrize("victim, aggressor", [(300 * PS, 120 * PS), (120 * PS, 300 * PS)])
def test_skew_window_centre_and_width(victim, aggressor):
    centre, width = skew_window(victim, aggressor, 250 * PS, 80 * PS)
    assert centre == close(victim - aggressor)
    assert width == close(330 * PS)


@pytest.mark.parametrize("victim_swing, aggressor_swing", [(0.0, 80 * PS), (250 * PS, -1 * PS)])
def test_skew_window_needs_positive_swings(victim_swing, aggressor_swing):
    with pytest.raises(FigureError, match="must be positive"):
        skew_window(300 * PS, 120 * PS, victim_swing, aggressor_swing)


def test_skew_window_with_nan_delay_fails():
    with pytest.raises(FigureError):
        skew_window(math.nan, 120 * PS, 250 * PS, 80 * PS)


# ----------------------------------------------------------------------
# Search over a smooth curve
# ----------------------------------------------------------------------

QUIET = 100 * PS
FLOOR = 0.5 * PS


@pytest.mark.parametrize("sign", [1, -1])
def test_search_finds_both_extrema(sign):
    def evaluate(skew):
        return QUIET + sign * 20 * PS * math.sin(2 * math.pi * skew / (400 * PS)), 1

    found = search(evaluate, 0.0, 400 * PS, QUIET, FLOOR)
    for extremum, skew in ((found.least, -sign * 100 * PS), (found.greatest, sign * 100 * PS)):
        assert abs(extremum.skew - skew) < delay_limit(extremum.delay) / 4
        assert extremum.bracket < delay_limit(extremum.delay) / 4
        assert not extremum.no_interaction


@pytest.mark.parametrize("sign", [1, -1])
def test_search_refines_into_the_first_and_last_coarse_interval(sign):
    # Coarse skews lie at -200, -133.3, ..., 133.3 and 200 ps. The greatest
    # delay lies at 150 sign ps, past the best coarse skew toward the window
    # end, whose probe is that skew's outer neighbour; the least lies mirrored.
    def evaluate(skew):
        bump = lambda centre: math.exp(-((skew - centre) / (60 * PS)) ** 2)
        return QUIET + 20 * PS * (bump(sign * 150 * PS) - bump(-sign * 150 * PS)), 1

    found = search(evaluate, 0.0, 400 * PS, QUIET, FLOOR)
    for extremum, skew in ((found.greatest, sign * 150 * PS), (found.least, -sign * 150 * PS)):
        assert abs(extremum.skew - skew) < delay_limit(extremum.delay) / 4
        assert extremum.bracket < delay_limit(extremum.delay) / 4
        assert extremum.moves == 0 and not extremum.no_interaction


# ----------------------------------------------------------------------
# R7, greatest delay at the last-crossing cliff
# ----------------------------------------------------------------------

STAGE_DELAY = 160 * PS
TAU = STAGE_DELAY / math.log(2.0)
DIP = 0.1 * VDD
DIP_HALF_WIDTH = 10 * PS
STAGE_TIME = np.linspace(0.0, 1500 * PS, 1501)


def single_pole_stage(skew):
    """Victim rise with a triangular dip whose apex lands at STAGE_DELAY + skew."""
    apex = STAGE_DELAY + skew
    time = np.union1d(STAGE_TIME, [apex - DIP_HALF_WIDTH, apex, apex + DIP_HALF_WIDTH])
    time = time[time >= 0.0]
    dip = DIP * np.clip(1.0 - np.abs(time - apex) / DIP_HALF_WIDTH, 0.0, None)
    found = coupled_delay(time, VDD * (1.0 - np.exp(-time / TAU)) - dip, 0.0, VDD, "rise")
    return found.delay, found.crossings


def test_r7_greatest_delay_at_cliff():
    # The dip apex touches 50% where the rise reaches 60%, at TAU ln 2.5.
    cliff = TAU * math.log(2.5)
    found = search(single_pole_stage, 0.0, 532 * PS, STAGE_DELAY, FLOOR, name="cliff")
    greatest = found.greatest
    assert cliff - greatest.delay < delay_limit(cliff) / 4
    assert greatest.bracket < delay_limit(greatest.delay) / 4
    assert greatest.crossings == 3

    after = [probe for probe in found.probes if probe.skew > greatest.skew][0]
    assert after.crossings == 1
    assert greatest.delay - after.delay > 40 * PS


def test_r7_bisects_toward_crossing_change():
    left, best = Probe(0.0, 200 * PS, 3), Probe(10 * PS, 210 * PS, 3)
    assert next_skew(left, best, Probe(30 * PS, 160 * PS, 1)) == close(20 * PS)
    assert next_skew(left, best, Probe(30 * PS, 205 * PS, 3)) == close((10 + 20 * GOLDEN) * PS)


def test_r7_five_steps_cannot_resolve_cliff():
    with pytest.raises(SearchError, match="cliff: greatest delay not resolved in 5 steps"):
        search(single_pole_stage, 0.0, 532 * PS, STAGE_DELAY, FLOOR, name="cliff", steps=5)


# ----------------------------------------------------------------------
# R8, least and greatest over aggressor directions
# ----------------------------------------------------------------------

def bump(skew, centre, height, spread=30 * PS):
    return height * math.exp(-((skew - centre) / spread) ** 2)


def same_direction(skew):
    return QUIET + bump(skew, 0.0, -15 * PS) + bump(skew, 80 * PS, 20 * PS), 1


def opposite_direction(skew):
    return QUIET + bump(skew, 40 * PS, 10 * PS), 1


@pytest.fixture(scope="module")
def directions():
    return {name: search(curve, 40 * PS, 400 * PS, QUIET, FLOOR, name=name)
            for name, curve in (("same", same_direction), ("opposite", opposite_direction))}


def test_r8_same_direction_keeps_both_extrema(directions):
    same = directions["same"]
    assert same.least.delay == pytest.approx(85 * PS, abs=0.1 * PS)
    assert same.greatest.delay == pytest.approx(120 * PS, abs=0.1 * PS)
    assert directions["opposite"].least.no_interaction


@pytest.mark.parametrize("order", [1, -1])
def test_r8_pick_over_directions_in_both_orders(directions, order):
    least = [(name, found.least.delay) for name, found in directions.items()] + [("quiet", QUIET)]
    greatest = [(name, found.greatest.delay) for name, found in directions.items()]
    greatest += [("quiet", QUIET)]

    for values in (least[::order], dict(least[::order])):
        assert pick(values)[0] == ("same", pytest.approx(85 * PS, abs=0.1 * PS))
    for values in (greatest[::order], dict(greatest[::order])):
        assert pick(values)[1] == ("same", pytest.approx(120 * PS, abs=0.1 * PS))


# ----------------------------------------------------------------------
# Window ends and moves
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge_ps, quiet_end", [(0.49, True), (0.51, False)])
def test_window_end_against_noise_floor(edge_ps, quiet_end):
    def evaluate(skew):
        return QUIET + edge_ps * PS * skew / (200 * PS), 1

    if quiet_end:
        found = search(evaluate, 0.0, 400 * PS, QUIET, FLOOR)
        assert found.least.no_interaction and found.greatest.no_interaction
        assert found.least.skew == close(-200 * PS)
        assert found.greatest.skew == close(200 * PS)
    else:
        with pytest.raises(SearchError, match="after 3 moves"):
            search(evaluate, 0.0, 400 * PS, QUIET, FLOOR)


@pytest.mark.parametrize("slope", [1, -1])
def test_window_moves_three_times_then_fails(slope):
    probed = []

    def evaluate(skew):
        probed.append(skew)
        return QUIET + slope * 0.1 * skew, 1

    with pytest.raises(SearchError, match="edge A: least delay still at a window end"):
        search(evaluate, 0.0, 400 * PS, QUIET, FLOOR, name="edge A")
    farthest = min(probed) if slope > 0 else max(probed)
    assert farthest == close(-slope * 800 * PS)


@pytest.mark.parametrize("sense, sign", [("least", 1), ("greatest", -1)])
@pytest.mark.parametrize("side", [1, -1])
def test_tail_that_only_nears_quiet_is_no_interaction(sense, sign, side):
    # a slow victim recovers from an early aggressor edge over hundreds of ps,
    # so the delay nears the quiet one from one side past every window move
    def evaluate(skew):
        return QUIET + sign * 5 * PS * math.exp(-abs(skew - side * 50 * PS) / (1000 * PS)), 1

    found = getattr(search(evaluate, 0.0, 400 * PS, QUIET, FLOOR), sense)
    assert found.no_interaction and found.at_quiet and found.moves == 3
    assert found.skew == close(-side * 800 * PS)
    assert sign * (evaluate(found.skew)[0] - QUIET) > FLOOR
    assert found.delay == QUIET


@pytest.mark.parametrize("sense, sign", [("least", -1), ("greatest", 1)])
def test_tail_on_the_sought_side_still_fails(sense, sign):
    def evaluate(skew):
        return QUIET + sign * 5 * PS * (1.0 + math.tanh(-skew / (1000 * PS))), 1

    with pytest.raises(SearchError, match=f"{sense} delay still at a window end"):
        search(evaluate, 0.0, 400 * PS, QUIET, FLOOR)


def test_flat_curve_goes_to_smaller_skew():
    found = search(lambda skew: (QUIET, 1), 0.0, 400 * PS, QUIET, FLOOR)
    assert found.least.skew == found.greatest.skew == close(-200 * PS)


@pytest.mark.parametrize("side", [1, -1])
def test_window_move_finds_extremum_outside(side):
    def evaluate(skew):
        return QUIET + bump(skew, side * 280 * PS, 20 * PS, spread=60 * PS), 1

    greatest = search(evaluate, 0.0, 400 * PS, QUIET, FLOOR).greatest
    assert greatest.moves == 1
    assert greatest.window == close((side * 200 * PS - 200 * PS, side * 200 * PS + 200 * PS))
    assert abs(greatest.skew - side * 280 * PS) < delay_limit(greatest.delay) / 4


# ----------------------------------------------------------------------
# Search failures
# ----------------------------------------------------------------------

def smooth(skew):
    return QUIET + bump(skew, 30 * PS, 20 * PS, spread=80 * PS), 1


def test_search_out_of_steps_names_point():
    with pytest.raises(SearchError, match="A7 rise: .* not resolved in 2 steps"):
        search(smooth, 0.0, 400 * PS, QUIET, FLOOR, name="A7 rise", steps=2)


def test_search_with_tiny_limit_names_point():
    with pytest.raises(SearchError, match="A7 rise: .* not resolved"):
        search(smooth, 0.0, 400 * PS, QUIET, FLOOR, name="A7 rise", limit=lambda delay: 1e-18)


def test_search_of_nan_delay_fails():
    with pytest.raises(SearchError, match="not a number"):
        search(lambda skew: (math.nan, 1), 0.0, 400 * PS, QUIET, FLOOR)


def test_search_of_zero_width_fails():
    with pytest.raises(SearchError, match="cannot be searched"):
        search(smooth, 0.0, 0.0, QUIET, FLOOR)


@pytest.mark.parametrize("floor", [0.0, -1e-15])
def test_search_floor_limit(floor):
    def flat(skew):
        return QUIET, 1

    if floor == 0.0:
        assert search(flat, 0.0, 400 * PS, QUIET, floor).least.no_interaction
    else:
        with pytest.raises(SearchError, match="must not be negative"):
            search(flat, 0.0, 400 * PS, QUIET, floor)


def test_search_of_evaluate_without_count_fails():
    with pytest.raises(SearchError):
        search(lambda skew: QUIET, 0.0, 400 * PS, QUIET, FLOOR)


def test_search_of_nan_centre_fails():
    with pytest.raises(SearchError):
        search(lambda skew: (QUIET, 1), math.nan, 400 * PS, QUIET, FLOOR)


# ----------------------------------------------------------------------
# Least and greatest over cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_pick_unequal_in_both_orders(order):
    values = [("opposite", 110 * PS), ("same", 85 * PS), ("quiet", 100 * PS)][::order]
    assert pick(values) == (("same", 85 * PS), ("opposite", 110 * PS))
    assert pick(dict(values)) == (("same", 85 * PS), ("opposite", 110 * PS))


@pytest.mark.parametrize("order", [1, -1])
def test_pick_tie_goes_to_first_name(order):
    values = dict([("same", 100 * PS), ("opposite", 100 * PS)][::order])
    assert pick(values) == (("opposite", 100 * PS), ("opposite", 100 * PS))


@pytest.mark.parametrize("values, message", [
    ({}, "no cases"),
    ([("same", 85 * PS), ("same", 90 * PS)], "given twice"),
    ({"same": math.nan}, "not a number"),
])
def test_pick_bad_input_fails(values, message):
    with pytest.raises(FigureError, match=message):
        pick(values)


def test_pick_of_garbled_pair_fails():
    with pytest.raises(FigureError):
        pick([("same", 85 * PS, 90 * PS)])


# ----------------------------------------------------------------------
# Quiet delay that differs by the aggressor's level
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_window_ends_judged_against_their_own_quiet(order):
    # the aggressor far off in skew sits at its final level at the low end and
    # its first level at the high end, and the victim's delay differs by 4 ps
    early, late = (QUIET - 4 * PS, QUIET)[::order]

    def evaluate(skew):
        step = (late - early) / (1.0 + math.exp(-skew / (20 * PS)))
        bump = 10 * PS * math.exp(-((skew - 30 * PS) / (25 * PS)) ** 2)
        return early + step + bump, 1

    found = search(evaluate, 0.0, 400 * PS, (early, late), FLOOR)
    assert found.least.no_interaction and not found.greatest.no_interaction
    assert found.least.skew == close(-order * 200 * PS)
    assert abs(found.least.delay - min(early, late)) <= FLOOR
    assert abs(found.greatest.skew - 30 * PS) < PS
    # with one quiet delay the low end's 4 ps reads as an interaction that never ends
    if order == 1:
        with pytest.raises(SearchError, match="still at a window end"):
            search(evaluate, 0.0, 400 * PS, late, FLOOR)


@pytest.mark.parametrize("quiet", [(QUIET,) * 3, (QUIET, float("nan")), "quiet"])
def test_garbled_quiet_fails(quiet):
    with pytest.raises(SearchError, match="quiet delay"):
        search(lambda skew: (QUIET, 1), 0.0, 400 * PS, quiet, FLOOR)


# ----------------------------------------------------------------------
# Searches in lockstep
# ----------------------------------------------------------------------

def sine(sign):
    return lambda skew: (QUIET + sign * 20 * PS * math.sin(2 * math.pi * skew / (400 * PS)), 1)


def outside(skew):
    return QUIET + bump(skew, 280 * PS, 20 * PS, spread=60 * PS), 1


def slow_tail(skew):
    return QUIET + 5 * PS * math.exp(-abs(skew - 50 * PS) / (1000 * PS)), 1


LOCKSTEP = [
    (SearchJob("sine", 0.0, 400 * PS, QUIET, FLOOR), sine(1)),
    (SearchJob("same", 40 * PS, 400 * PS, QUIET, FLOOR), same_direction),
    (SearchJob("cliff", 0.0, 532 * PS, STAGE_DELAY, FLOOR), single_pole_stage),
    (SearchJob("outside", 0.0, 400 * PS, QUIET, FLOOR), outside),
    (SearchJob("tail", 0.0, 400 * PS, QUIET, FLOOR), slow_tail),
]


def batched(curves):
    return lambda requests: [curves[index](skew) for index, skew in requests]


def run_many(pairs, together=False):
    jobs, curves = zip(*pairs)
    return search_many(jobs, batched(curves), together)


def test_search_many_equals_search_job_by_job():
    found = run_many(LOCKSTEP)
    alone = [run_many([pair]).rounds for pair in LOCKSTEP]
    assert len(set(alone)) > 2
    assert found.rounds == max(alone)
    assert found.probes == sum(len(each.probes) for each in found)
    for (job, curve), each in zip(LOCKSTEP, found):
        assert each == search(curve, job.centre, job.width, job.quiet, job.floor, job.name)


@pytest.mark.parametrize("together", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_many_in_both_orders(sign, together):
    found = run_many([(SearchJob("sine", 0.0, 400 * PS, QUIET, FLOOR), sine(sign))], together)[0]
    for extremum, skew in ((found.least, -sign * 100 * PS), (found.greatest, sign * 100 * PS)):
        assert abs(extremum.skew - skew) < delay_limit(extremum.delay) / 4
        assert extremum.bracket < delay_limit(extremum.delay) / 4


def test_search_many_together_takes_fewer_rounds():
    apart, together = run_many(LOCKSTEP), run_many(LOCKSTEP, together=True)
    assert together.rounds < apart.rounds
    for first, second in zip(apart, together):
        for sense in ("least", "greatest"):
            one, other = getattr(first, sense), getattr(second, sense)
            assert (other.no_interaction, other.at_quiet) == (one.no_interaction, one.at_quiet)
            assert other.no_interaction or other.bracket < delay_limit(other.delay) / 4
            assert abs(other.delay - one.delay) < delay_limit(one.delay) / 4


def edge_a(skew):
    return QUIET + 0.1 * skew, 1


EDGE_A = (SearchJob("edge A", 0.0, 400 * PS, QUIET, FLOOR), edge_a)


@pytest.mark.parametrize("together", [False, True])
def test_search_many_names_job_at_window_end(together):
    found = run_many([LOCKSTEP[0], EDGE_A], together)
    assert isinstance(found[1], SearchFailure) and found[1].name == "edge A"
    assert found[1].message.startswith("edge A: least delay still at a window end after 3 moves")
    assert isinstance(found[0], Search)


def test_search_many_keeps_the_jobs_around_a_failed_one():
    probed = []

    def recorded(skew):
        probed.append(skew)
        return edge_a(skew)

    pairs = [LOCKSTEP[0], (EDGE_A[0], recorded), LOCKSTEP[1]]
    found = run_many(pairs)
    for index in (0, 2):
        job, curve = pairs[index]
        assert found[index] == search(curve, job.centre, job.width, job.quiet, job.floor, job.name)

    # the failed job asked for exactly the probes that search made before it raised
    failed = found[1]
    assert isinstance(failed, SearchFailure)
    with pytest.raises(SearchError) as alone:
        search(edge_a, 0.0, 400 * PS, QUIET, FLOOR, name="edge A")
    assert failed.message == str(alone.value)
    assert [probe.skew for probe in failed.probes] == sorted(set(probed))
    assert found.probes == sum(len(each.probes) for each in found)


def test_search_many_with_a_failed_job_still_fails_a_garbled_reply():
    # the third job's delays turn to NaN once edge A has failed and asks for no more
    def evaluate_many(requests):
        failed = all(index != 1 for index, _ in requests)
        replies = [(edge_a if index == 1 else smooth)(skew) for index, skew in requests]
        return [(math.nan, 1) if index == 2 and failed else reply
                for (index, _), reply in zip(requests, replies)]

    jobs = [SearchJob(name, 0.0, 400 * PS, QUIET, FLOOR)
            for name in ("A7 rise", "edge A", "A7 fall")]
    with pytest.raises(SearchError, match="A7 fall: delay at skew .* is not a number"):
        search_many(jobs, evaluate_many)


@pytest.mark.parametrize("garble, message", [
    (lambda replies: replies[:-1], "replies to"),
    (lambda replies: replies + [(QUIET, 1)], "replies to"),
    (lambda replies: replies[:-1] + [list(replies[-1])], "not a delay and a count"),
    (lambda replies: replies[:-1] + [(math.nan, 1)], "not a number"),
])
def test_search_many_garbled_reply_fails(garble, message):
    def evaluate_many(requests):
        return garble([smooth(skew) for _, skew in requests])

    # the round's last request is the second job's coarse skew at 200 ps
    jobs = [SearchJob(name, 0.0, 400 * PS, QUIET, FLOOR) for name in ("A7 rise", "A7 fall")]
    with pytest.raises(SearchError, match="A7 fall: ") as failure:
        search_many(jobs, evaluate_many)
    assert message in str(failure.value) and "skew 200.000 ps" in str(failure.value)


def test_search_many_job_without_floor_fails():
    job = {"name": "A7 rise", "centre": 0.0, "width": 400 * PS, "quiet": QUIET}
    with pytest.raises(SearchError, match=r"job 0 \(A7 rise\): no floor"):
        search_many([job], batched([smooth]))
    assert search_many([dict(job, floor=FLOOR)], batched([smooth]))[0].greatest.bracket > 0
