# ----------------------------------------------------------------------
# test_xtalk.py  Linear drivers on the pair and their superposition
# ----------------------------------------------------------------------

import numpy as np
import pytest

from coxtalk.laplace import LinearPair
from coxtalk.modal import Line, Terminations, far_end
from coxtalk.xtalk import Drive, DriveError, Drives, Superposition, aggressor_edge, inputs

VDD = 1.8
EDGES = ("rise", "fall")
DIRECTIONS = ("same", "opposite")


# ----------------------------------------------------------------------
# Drivers and timing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.0, 0.0, 1e-12), (100.0, 0.0, 0.0), (-1.0, 0.0, 1e-12),
                                    (100.0, float("nan"), 1e-12), (100.0, 0.0, "50p"),
                                    (True, 0.0, 1e-12)])
def test_drive_refuses_garbled_values(values):
    with pytest.raises(DriveError):
        Drive(*values)


def test_linear_drive_centres_its_ramp_on_the_input():
    drive = Drive.linear(150.0, 50e-12)
    assert (drive.start, drive.duration) == (-25e-12, 50e-12)


def test_lead_keeps_every_ramp_at_or_after_the_margin():
    drives = Drives(Drive(1e3, -40e-12, 80e-12), Drive(1e3, -10e-12, 20e-12))
    assert drives.lead(20e-12) == pytest.approx(60e-12)
    assert Drives(drives.aggressor, drives.victim).lead(20e-12) == pytest.approx(60e-12)
    assert Drives(Drive(1e3, 5e-12, 1e-12), Drive(1e3, 1e-12, 1e-12)).lead(20e-12) == 20e-12
    with pytest.raises(DriveError):
        drives.lead(-1e-15)


def test_inputs_put_the_later_edge_skew_after_the_earlier():
    assert inputs(20e-12, 30e-12) == (pytest.approx(20e-12), pytest.approx(50e-12))
    assert inputs(20e-12, -30e-12) == (pytest.approx(50e-12), pytest.approx(20e-12))


@pytest.mark.parametrize("edge, direction, expected", [("rise", "same", "rise"),
                                                       ("rise", "opposite", "fall"),
                                                       ("fall", "same", "fall"),
                                                       ("fall", "opposite", "rise")])
def test_aggressor_edge(edge, direction, expected):
    assert aggressor_edge(edge, direction) == expected


@pytest.mark.parametrize("edge, direction", [("up", "same"), ("rise", "both"), (None, "same")])
def test_aggressor_edge_refuses_unknown_names(edge, direction):
    with pytest.raises(DriveError):
        aggressor_edge(edge, direction)


# ----------------------------------------------------------------------
# Superposition against the ramps by hand
# ----------------------------------------------------------------------

LINE = Line(r=0.168, l=0.5483e-12, m=0.3804e-12, cg=46.63e-18, cc=105.72e-18, length_um=200.0)


def pair_with(drives, window=2e-9):
    terminations = Terminations(drives.victim.resistance, drives.aggressor.resistance, 2e-15, 2e-15)
    return LinearPair(lambda s: far_end(LINE, terminations, s), VDD, window)


def test_coupled_wave_is_the_sum_of_the_two_ramps_placed_by_hand():
    drives = Drives(Drive(2000.0, 15e-12, 90e-12), Drive(400.0, -12e-12, 40e-12))
    pair = pair_with(drives)
    model = Superposition(pair, drives, VDD, drives.lead(20e-12))
    lead = 32e-12
    assert model.lead == pytest.approx(lead)

    # victim rises at its input lead + 30 ps, the opposite aggressor falls 30 ps earlier
    time, value = model.coupled("rise", "opposite", -30e-12)
    _, expected = pair.victim(victim_ramp=(lead + 30e-12 + 15e-12, 90e-12, VDD),
                              aggressor_ramp=(lead - 12e-12, 40e-12, -VDD), level=0.0)
    assert np.max(np.abs(value - expected)) < 1e-12

    time, value = model.coupled("fall", "same", 25e-12)
    _, expected = pair.victim(victim_ramp=(lead + 15e-12, 90e-12, -VDD),
                              aggressor_ramp=(lead + 25e-12 - 12e-12, 40e-12, -VDD), level=VDD)
    assert np.max(np.abs(value - expected)) < 1e-12


def test_glitch_direction_follows_the_victim_level():
    drives = Drives(Drive(2000.0, 15e-12, 90e-12), Drive(400.0, -12e-12, 40e-12))
    model = Superposition(pair_with(drives), drives, VDD, drives.lead(20e-12))
    _, low = model.glitch("low")
    _, high = model.glitch("high")
    assert np.max(low) > 0.05 and abs(low[0]) < 1e-6
    assert np.min(high) < VDD - 0.05 and abs(high[0] - VDD) < 1e-6
    with pytest.raises(DriveError):
        model.glitch("middle")


def test_superposition_refuses_a_ramp_before_zero():
    drives = Drives(Drive(2000.0, -30e-12, 90e-12), Drive(400.0, 0.0, 40e-12))
    with pytest.raises(DriveError):
        Superposition(pair_with(drives), drives, VDD, 20e-12)


# ----------------------------------------------------------------------
# Direction rows of the figure table
# ----------------------------------------------------------------------

def test_r4_swapped_directions_fail_both_direction_rows():
    # reference 90 ps same, 105 ps quiet, 130 ps opposite; the model has them swapped
    from coxtalk.figures import Delay, Glitch, pick
    from coxtalk.report import figure_rows
    from coxtalk.xtalk import Figures

    def figures(same, opposite):
        found = Figures()
        for level in ("low", "high"):
            found.glitches[level] = Glitch(0.1, 50e-12, 1e-10, 2)
        for edge in EDGES:
            found.quiet[edge] = Delay(105e-12, 1)
            for sense in ("least", "greatest"):
                found.extrema[(edge, "same", sense)] = Delay(same, 1)
                found.extrema[(edge, "opposite", sense)] = Delay(opposite, 1)
        return found

    reference, swapped = figures(90e-12, 130e-12), figures(130e-12, 90e-12)
    cases = lambda found: {"same": found.extrema[("rise", "same", "least")].delay,
                           "opposite": found.extrema[("rise", "opposite", "least")].delay,
                           "quiet": found.quiet["rise"].delay}
    assert pick(cases(swapped)) == (("opposite", 90e-12), ("same", 130e-12))
    assert [delay for _, delay in pick(cases(swapped))] == \
        [delay for _, delay in pick(cases(reference))]

    rows = figure_rows(swapped, reference)
    failed = {row.figure for row in rows if not row.passed}
    for edge in EDGES:
        for direction in DIRECTIONS:
            assert f"least delay, victim {edge}, aggressor {direction}" in failed
    assert not [row for row in rows if "quiet" in row.figure and not row.passed]
