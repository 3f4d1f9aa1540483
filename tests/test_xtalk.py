# ----------------------------------------------------------------------
# test_xtalk.py  Thevenin drivers on the pair, superposition and Ceff
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from coxtalk.abcd_check import check_length
from coxtalk.kit import Kit
from coxtalk.ladder import shunt
from coxtalk.laplace import LinearPair
from coxtalk.libread import pin_capacitance
from coxtalk.modal import Line, Terminations, far_end, pair_chain
from coxtalk.wires import LEVELS, build_table
from coxtalk.xtalk import (CEFF_ITERATIONS, RECEIVER, Drive, DriveError, Drives, Superposition,
                           aggressor_edge, effective_capacitance, inputs, library_path, make_case)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "xtalk"
TT = "tt_025C_1v80"
VDD = 1.8
WORKERS = 2
EDGES = ("rise", "fall")
DIRECTIONS = ("same", "opposite")


def drives_of(name):
    found = tomllib.loads((CASES / "thevenin_pair.toml").read_text())[name]
    return Drives(*(Drive(found[line]["resistance_ohm"], found[line]["start_ps"] * 1e-12,
                          found[line]["duration_ps"] * 1e-12) for line in ("victim", "aggressor")))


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
# Effective capacitance
# ----------------------------------------------------------------------

def lumped(capacitance):
    """A pair that is a capacitance to ground on each line and no wire."""
    def chain(s):
        s = np.asarray(s, dtype=complex)
        y = np.zeros(s.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = y[..., 1, 1] = s * capacitance
        return shunt(y)
    return chain


def test_ceff_of_a_lumped_load_is_that_load():
    terminations = Terminations(1e3, 1e3, 3e-15, 3e-15)
    found = effective_capacitance(lambda load: Drive(1e3 + 1e16 * load, 0.0, 60e-12),
                                  lumped(20e-15), terminations, "aggressor", VDD, 2e-9, 23e-15)
    assert found == pytest.approx(23e-15, rel=2e-3)


@pytest.mark.parametrize("resistance, coupling, low, high", [(0.02, 0.0, 0.95, 1.0),
                                                             (2.0, 50e-18, 0.05, 0.5)])
def test_ceff_falls_under_the_total_as_the_line_shields_it(resistance, coupling, low, high):
    # 4 kohm of line behind a 300 ohm driver hides most of the far capacitance
    line = Line(r=resistance, l=0.5e-12, m=0.3e-12, cg=100e-18, cc=coupling, length_um=2000.0)
    total = (line.cg + line.cc) * line.length_um + 3e-15
    terminations = Terminations(300.0, 300.0, 3e-15, 3e-15)
    found = effective_capacitance(lambda load: Drive(300.0, 0.0, 40e-12),
                                  lambda s: pair_chain(line, s), terminations, "aggressor", VDD,
                                  4e-9, total)
    assert low * total < found < high * total


def test_ceff_that_does_not_settle_fails():
    terminations = Terminations(1e3, 1e3, 3e-15, 3e-15)
    calls = []

    def swinging(load):
        calls.append(load)
        return Drive(1e3, 0.0, 60e-12 if len(calls) % 2 else 600e-12)

    line = Line(r=2.0, l=0.5e-12, m=0.3e-12, cg=100e-18, cc=50e-18, length_um=2000.0)
    with pytest.raises(DriveError, match="not settled"):
        effective_capacitance(swinging, lambda s: pair_chain(line, s), terminations, "victim",
                              VDD, 4e-9, 300e-15)
    assert len(calls) == CEFF_ITERATIONS


@pytest.mark.parametrize("line, total", [("both", 1e-15), ("victim", 0.0), ("victim", None)])
def test_ceff_refuses_garbled_input(line, total):
    with pytest.raises(DriveError):
        effective_capacitance(lambda load: Drive(1e3, 0.0, 60e-12), lumped(1e-15),
                              Terminations(1e3, 1e3, 0.0, 0.0), line, VDD, 1e-9, total)


# ----------------------------------------------------------------------
# Thevenin drivers: engine against the ngspice ladder
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    """200 um pair at minimum spacing with unequal Thevenin drivers, engine and ngspice ladder."""
    level = next(entry for entry in LEVELS if entry.name == "intermediate")
    table, count, _ = build_table(TT, Kit(), tmp_path_factory.mktemp("wires"), workers=WORKERS,
                                  levels=[level], spacings={"intermediate": [0.30]})
    assert count == 1
    load = pin_capacitance(ROOT / library_path(TT), *RECEIVER)
    case = make_case(table, "intermediate", VDD, load, drives=drives_of("intermediate"))
    return check_length(case, tmp_path_factory.mktemp("thevenin"), WORKERS, log=lambda line: None)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("direction", DIRECTIONS)
def test_thevenin_delay_against_ladder(outcome, edge, direction):
    # each victim edge and aggressor direction is held on its own (finding R4)
    assert outcome.model_error is None, f"Thevenin model gave no figures: {outcome.model_error}"
    rows = [row for row in outcome.rows
            if row.figure.endswith(f"delay, victim {edge}, aggressor {direction}")]
    assert len(rows) == 2
    misses = [f"{row.figure} off by {abs(row.difference) * 1e12:.3f} ps, allowed "
              f"{row.allowed * 1e12:.3f} ps" for row in rows if not row.passed]
    assert not misses, f"Thevenin model misses the ladder: {'; '.join(misses)}"


def test_thevenin_quiet_figures_against_ladder(outcome):
    rows = [row for row in outcome.rows if "quiet" in row.figure or "glitch" in row.figure]
    assert len(rows) == 6
    misses = [row.figure for row in rows if not row.passed]
    assert not misses, f"Thevenin model misses the ladder on {misses}"


def test_thevenin_ladder_converged_and_composed(outcome):
    failures = [failure for failure in outcome.failures if "not converged" in failure
                or "composed" in failure]
    assert not failures, failures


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


class Holding:
    def __init__(self, current, capacitance=3e-15, rail=0.0):
        self.half, self.capacitance, self.rail = current, capacitance, rail

    def current(self, voltage):
        return self.half


class Window:
    vdd, window, reach = VDD, 900e-12, 400e-12


@pytest.mark.parametrize("current", [-100e-6, 100e-6])
def test_holder_window_by_hand(current):
    # 500 ps settling, then 33 fF moved through 1.8 V by 100 uA, 594 ps
    from coxtalk.xtalk import holder_window
    assert holder_window(Window(), Holding(current), 30e-15) == pytest.approx(1094e-12)


def test_holder_window_without_current_fails():
    from coxtalk.xtalk import holder_window
    with pytest.raises(DriveError, match="no holding current"):
        holder_window(Window(), Holding(0.0), 30e-15)
