# ----------------------------------------------------------------------
# test_point.py  One point's figures on synthetic runs
# ----------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from coxtalk.figures import FigureError, delay_limit
from coxtalk.playback import DIRECTIONS, EDGES, Part, PlaybackError, Setup
from coxtalk.point import PointFigures, Run, evaluate
from coxtalk.xtalk import aggressor_edge

PS   = 1e-12
VDD  = 1.8
STEP = 0.5 * PS
SPREAD = 15 * PS

# synthetic cells and line, s
QUIET           = {"rise": 100 * PS, "fall": 90 * PS}
AGGRESSOR_DELAY = {"rise": 60 * PS,  "fall": 50 * PS}
VICTIM_SWING    = {"rise": 120 * PS, "fall": 110 * PS}
AGGRESSOR_SWING = {"rise": 80 * PS,  "fall": 70 * PS}
GLITCH_PEAK     = 40e-3
GLITCH_SIGMA    = 20 * PS


# ----------------------------------------------------------------------
# Setup and side
# ----------------------------------------------------------------------

def part(short, inverting, transition):
    holders = {level: SimpleNamespace(state=(("A", level == "high"), ("B", True)))
               for level in ("low", "high")}
    return Part(short=short, name=f"sky130_fd_sc_hd__{short}", netlist=Path(), ports=(),
                related="A", output="Y", pg=(), state=(("B", True),), inverting=inverting,
                transition=transition, stages=(), holders=holders)


SETUP = Setup(corner="tt_025C_1v80", level="local", vdd=VDD, temp=25.0, models="", process="tt",
              spans={"rise": 0.6, "fall": 0.6}, wire=None, line=None, sections=0, load=0.0,
              victim=part("nand3_1", True, 30 * PS), aggressor=part("buf_8", False, 24 * PS),
              receiver=part("inv_1", True, 30 * PS))


def window_centre(edge, direction):
    return QUIET[edge] - AGGRESSOR_DELAY[aggressor_edge(edge, direction)]


def window_width(edge, direction):
    return VICTIM_SWING[edge] + AGGRESSOR_SWING[aggressor_edge(edge, direction)]


def bumps(dip, dip_at, peak, peak_at):
    """Delay against skew of one row, a dip and a peak placed about its window centre."""
    def curve(edge, direction, skew):
        centre = window_centre(edge, direction)
        return (QUIET[edge] + dip * math.exp(-((skew - centre - dip_at) / SPREAD) ** 2)
                + peak * math.exp(-((skew - centre - peak_at) / SPREAD) ** 2))
    return curve


def slope(edge, direction, skew):
    return QUIET[edge] + 0.1 * (skew - window_centre(edge, direction))


def ramp(time, cross, span, edge):
    rising = VDD * np.clip((time - cross) / span + 0.5, 0.0, 1.0)
    return rising if edge == "rise" else VDD - rising


class FakeSide:
    """play(cases) gives ramps and glitches whose figures are set by the curves given."""

    def __init__(self, curves, settle=0.0, garbled=None):
        self.setup = SETUP
        self.name = "fake"
        self.curves = curves
        self.settle = settle
        self.garbled = garbled
        self.runs = 0
        self.batches = 0

    def play(self, cases):
        runs = []
        for case, victim, aggressor, stop, levels in cases:
            time = np.arange(0.0, stop + STEP / 2, STEP)
            label = f"{self.name}, {case.kind} {' '.join(case.key)}"
            if case.kind == "glitch":
                out = "rise" if case.key == ("low",) else "fall"
                sign = 1.0 if out == "rise" else -1.0
                apart = (time - case.half - 60 * PS) / GLITCH_SIGMA
                bump = GLITCH_PEAK * np.exp(-0.5 * apart ** 2)
                # a step after the input leaves settle of the whole peak at the end
                tail = self.settle / (1.0 - self.settle) * GLITCH_PEAK * (time > case.half)
                far = case.rail + sign * (bump + tail)
                near = case.rail + 2.0 * sign * bump
                other = ramp(time, aggressor.half + AGGRESSOR_DELAY[out], AGGRESSOR_SWING[out], out)
            else:
                edge = case.key[0]
                if case.kind == "quiet":
                    delay = QUIET[edge]
                    other = np.full_like(time, levels[1])
                else:
                    direction = case.key[1]
                    skew = aggressor.half - victim.half
                    delay = self.curves[(edge, direction)](edge, direction, skew)
                    out = aggressor_edge(edge, direction)
                    other = ramp(time, aggressor.half + AGGRESSOR_DELAY[out],
                                 AGGRESSOR_SWING[out], out)
                    label += f" at {skew / PS:.2f} ps"
                far = ramp(time, victim.half + delay, VICTIM_SWING[edge], edge)
                near = ramp(time, victim.half + 10 * PS, 40 * PS, edge)
                if self.garbled == case.key:
                    far[len(far) // 2] = math.nan
            wave = {"time": time, "v(victim_far)": far, "v(aggressor_far)": other,
                    "v(victim_near)": near, "v(aggressor_near)": other}
            runs.append(Run(wave, label))
        self.runs += len(cases)
        self.batches += 1
        return runs


def name(sense, edge, direction):
    return f"{sense} delay, victim {edge}, aggressor {direction}"


# same has the lower least and the higher greatest, or the reverse
DEEP    = bumps(-20 * PS, -40 * PS, 24 * PS, 35 * PS)
SHALLOW = bumps(-10 * PS, -25 * PS, 12 * PS, 45 * PS)


def curves(order):
    same, opposite = (DEEP, SHALLOW)[::order]
    return {(edge, direction): same if direction == "same" else opposite
            for edge in EDGES for direction in DIRECTIONS}


def extremum(curve, edge, direction, sense):
    centre, width = window_centre(edge, direction), window_width(edge, direction)
    skews = np.arange(centre - width / 2, centre + width / 2, 0.01 * PS)
    delays = np.array([curve(edge, direction, skew) for skew in skews])
    index = int(np.argmin(delays) if sense == "least" else np.argmax(delays))
    return skews[index], delays[index]


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

@pytest.fixture(scope="module", params=[1, -1], ids=["same deeper", "opposite deeper"])
def ordered(request):
    given = curves(request.param)
    return given, evaluate(FakeSide(given))


def test_base_figures_read_from_the_runs(ordered):
    _, found = ordered
    assert isinstance(found, PointFigures) and found.errors == {}
    for edge in EDGES:
        quiet = found.figures[f"quiet delay, victim {edge}"]
        assert quiet == pytest.approx(QUIET[edge], abs=1e-3 * PS)
        assert found.aggressor[edge][1] == pytest.approx(AGGRESSOR_SWING[edge], rel=1e-6)
        for direction in DIRECTIONS:
            centre, width = found.windows[(edge, direction)]
            assert centre == pytest.approx(window_centre(edge, direction), abs=1e-3 * PS)
            assert width == pytest.approx(window_width(edge, direction), rel=1e-6)
    assert found.figures["glitch peak, victim low"] == pytest.approx(GLITCH_PEAK, rel=1e-3)
    assert found.runs == 6 + sum(len(search.probes) for search in found.searches.values())


@pytest.mark.parametrize("sense", ["least", "greatest"])
def test_each_row_keeps_its_own_extremum(ordered, sense):
    given, found = ordered
    for edge in EDGES:
        own = {direction: extremum(given[(edge, direction)], edge, direction, sense)
               for direction in DIRECTIONS}
        for direction in DIRECTIONS:
            other = "opposite" if direction == "same" else "same"
            skew, delay = own[direction]
            figure = name(sense, edge, direction)
            limit = delay_limit(delay)
            assert abs(found.figures[figure] - delay) < limit / 4
            assert abs(found.skews[figure] - skew) < limit / 4
            assert abs(found.figures[figure] - own[other][1]) > limit


def test_failed_search_keeps_the_other_figures(ordered):
    given, whole = ordered
    broken = dict(given)
    broken[("rise", "opposite")] = slope
    found = evaluate(FakeSide(broken))

    assert list(found.errors) == [("rise", "opposite")]
    assert found.errors[("rise", "opposite")].startswith(
        "fake, local, victim rise, aggressor opposite: least delay still at a window end after "
        "3 moves")
    assert ("rise", "opposite") not in found.searches
    left_out = {name(sense, "rise", "opposite") for sense in ("least", "greatest")}
    assert set(whole.figures) - set(found.figures) == left_out
    for figure, value in found.figures.items():
        assert value == whole.figures[figure]
        assert found.skews.get(figure) == whole.skews.get(figure)


def test_garbled_coupled_run_fails():
    with pytest.raises(FigureError, match=r"coupled rise same at .* not finite"):
        evaluate(FakeSide(curves(1), garbled=("rise", "same")))


@pytest.mark.parametrize("settle", [0.09, 0.11])
def test_glitch_that_has_not_settled_fails(settle):
    side = FakeSide(curves(1), settle=settle)
    if settle < 0.1:
        assert evaluate(side).errors == {}
    else:
        with pytest.raises(PlaybackError, match="glitch has not settled"):
            evaluate(side)
