# ----------------------------------------------------------------------
# test_clocked.py  Flip-flop states, probe sources, figures and tables
# ----------------------------------------------------------------------

import numpy as np
import pytest

from coxtalk import clocked
from coxtalk import constraint as search
from coxtalk.arcs import parse_function
from coxtalk.clocked import HOLD, PULSE, SETUP, ClockedError, ConstraintKey
from coxtalk.measure import MeasureError, crossings, edge_charge

VDD   = 1.8
SPANS = {"rise": 0.6, "fall": 0.6}
SCAN  = "(D&!SCE) | (SCD&SCE)"
CELL  = "sky130_fd_sc_hd__sdfxtp_1"


def levels_of(text):
    next_state = parse_function(text)
    return lambda values: int(next_state.evaluate(values))


def mid_crossings(points, direction=None):
    times, values = zip(*points)
    return crossings(np.array(times), np.array(values), VDD / 2, direction)


# ----------------------------------------------------------------------
# Charge of one input edge
# ----------------------------------------------------------------------

EDGES_NS = (1.0, 3.0, 5.0)
CHARGES  = (1e-15, -2e-15, 4e-15)


def three_edges(vin_moves=True):
    time = np.linspace(0.0, 6e-9, 60001)
    ns = time * 1e9
    vin = np.zeros_like(time)
    if vin_moves:
        for start, up in zip(EDGES_NS, (True, False, True)):
            step = np.clip((ns - start) / 0.1, 0.0, 1.0)
            vin = vin + VDD * step if up else vin - VDD * step
    sigma = 0.02e-9
    current = sum(charge / (sigma * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - (start + 0.05) * 1e-9)
                                                                        / sigma) ** 2)
                  for start, charge in zip(EDGES_NS, CHARGES))
    return time, vin, current


@pytest.mark.parametrize("direction, charge", [("rise", CHARGES[2]), ("fall", CHARGES[1])])
def test_edge_charge_takes_last_edge_only(direction, charge):
    time, vin, current = three_edges()
    assert edge_charge(time, vin, current, VDD / 2, direction) == pytest.approx(charge, rel=1e-6)


def test_edge_charge_without_crossing_fails():
    time, vin, current = three_edges(vin_moves=False)
    with pytest.raises(MeasureError, match="no rise crossing"):
        edge_charge(time, vin, current, VDD / 2, "rise")


# ----------------------------------------------------------------------
# Side states of a constrained pin
# ----------------------------------------------------------------------

def test_scan_data_setup_rise_holds_wrong_value():
    states = clocked.constrained_states(parse_function(SCAN), "D", "rise", SETUP)
    assert [dict(state) for state in states] == [{"SCD": False, "SCE": False}]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("timing_type", [SETUP, HOLD])
def test_scan_enable_keeps_both_orders(edge, timing_type):
    states = clocked.constrained_states(parse_function(SCAN), "SCE", edge, timing_type)
    assert sorted(tuple(sorted(dict(state).items())) for state in states) == [
        (("D", False), ("SCD", True)), (("D", True), ("SCD", False))]


def test_plain_data_has_empty_state():
    assert clocked.constrained_states(parse_function("D"), "D", "rise", SETUP) == [()]


def test_pin_that_never_steers_fails():
    with pytest.raises(ClockedError, match="never steers"):
        clocked.constrained_states(parse_function("D | (D&SCE)"), "SCE", "rise", SETUP)


# ----------------------------------------------------------------------
# Probe sources
# ----------------------------------------------------------------------

def probe(timing_type, pin, edge, offset, state=(), init=()):
    key = ConstraintKey(CELL, pin, "CLK", "Q", False, timing_type, edge, state, init)
    stimulus = clocked.probe_stimulus(key, offset, 0.1, 0.08, VDD, SPANS, levels_of(SCAN))
    for points in stimulus.sources.values():
        times = [time for time, _ in points]
        assert times == sorted(times)
    return stimulus


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("timing_type, offset, lag", [(SETUP, 0.1, -0.1), (HOLD, 0.05, 0.05)])
def test_data_edge_sits_offset_from_clock(timing_type, offset, lag, edge):
    state = clocked.constrained_states(parse_function(SCAN), "D", edge, timing_type)[0]
    stimulus = probe(timing_type, "D", edge, offset, state)
    clock = mid_crossings(stimulus.sources["CLK"], "rise")[-1]
    data = mid_crossings(stimulus.sources["D"], edge)[-1]
    assert clock == pytest.approx(stimulus.measured, abs=1e-12)
    assert data - clock == pytest.approx(lag, abs=1e-12)

    start = stimulus.sources["D"][0][1] > VDD / 2
    assert levels_of(SCAN)({**dict(state), "D": start}) == 1 - stimulus.expected
    assert set(stimulus.sources) == {"CLK", "D", "SCD", "SCE"}


# The master must hold the old data for a whole low phase before a data edge
# starts, or a hold probe fails early (design review, row P4).
@pytest.mark.parametrize("timing_type, offset", [(HOLD, -0.171), (HOLD, 0.2), (SETUP, 0.3)])
def test_data_edge_waits_a_low_phase_after_the_clock_falls(timing_type, offset):
    key = ConstraintKey(CELL, "D", "CLK", "Q", False, timing_type, "rise", (("SCD", True), ("SCE", False)))
    stimulus = clocked.probe_stimulus(key, offset, 0.01, 0.5, VDD, SPANS, levels_of(SCAN))
    clock_fall = mid_crossings(stimulus.sources["CLK"], "fall")[0]
    data_start = stimulus.sources["D"][-2][0]
    assert data_start - clock_fall >= clocked.GAP_NS
    assert clocked.GAP_NS >= 0.5


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("width", [0.4, 0.1 / SPANS["rise"]], ids=["wide", "full_swing"])
def test_pulse_width_between_clock_midpoints(edge, stored, width):
    state, init = clocked.pulse_states(parse_function(SCAN))[stored]
    stimulus = probe(PULSE, "CLK", edge, width, state, init)
    clock = stimulus.sources["CLK"]
    first, second = mid_crossings(clock)[-2:]
    assert second - first == pytest.approx(width, abs=1e-12)
    assert stimulus.measured == pytest.approx(first if edge == "rise" else second, abs=1e-12)
    times = [time for time, _ in clock]
    assert len(set(times)) == len(times)
    assert stimulus.expected == stored


def test_ramp_before_last_point_fails():
    points = [(0.0, 0.0), (1.0, 0.0)]
    with pytest.raises(ClockedError, match="starts before"):
        clocked.ramp(points, 0.5, 0.1, True, VDD)


# ----------------------------------------------------------------------
# Figures of one probe
# ----------------------------------------------------------------------

STORE = clocked.Stimulus(sources={}, tstop=3.0, tmax=0.001, measured=2.0, before=1.95, expected=1)


def q_wave(start, end, edge_ns=2.1):
    time = np.linspace(0.0, 3e-9, 3001)
    share = np.clip((time * 1e9 - edge_ns) / 0.1, 0.0, 1.0)
    return time, start + (end - start) * share


def test_stored_edge_gives_level_and_delay():
    figures = clocked.probe_figures(*q_wave(0.0, VDD), STORE, VDD, 0.5)
    assert figures.final_level == 1 and figures.crossings == 1
    assert figures.delay == pytest.approx(0.15, abs=1e-9)


# A Q that never crosses ends at its held level, so the verdict is a wrong
# Q rather than a missing crossing. Either way it must be a fail, not a raise.
def test_q_without_crossing_is_a_failed_probe():
    figures = clocked.probe_figures(*q_wave(0.0, 0.0), STORE, VDD, 0.5)
    assert figures.crossings == 0 and figures.delay is None
    verdict = search.classify(figures, STORE.expected, 0.15)
    assert not verdict.passed and verdict.reason == "wrong Q"


@pytest.mark.parametrize("held", [VDD, VDD / 2])
def test_q_off_stored_level_before_edge_fails(held):
    with pytest.raises(MeasureError, match="before the probed edge"):
        clocked.probe_figures(*q_wave(held, VDD), STORE, VDD, 0.5)


# ----------------------------------------------------------------------
# Worst state of a table
# ----------------------------------------------------------------------

LOW  = (("SCE", False),)
HIGH = (("SCE", True),)


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_table_takes_greatest_in_either_order(order):
    found = {LOW: {(0.1, 0.2): 0.30, (0.1, 0.4): 0.10, (0.5, 0.2): -0.05, (0.5, 0.4): 0.20},
             HIGH: {(0.1, 0.2): 0.25, (0.1, 0.4): 0.15, (0.5, 0.2): -0.02, (0.5, 0.4): 0.20}}
    by_state = {state: found[state] for state in order}
    table = clocked.worst_table(by_state, [0.1, 0.5], [0.2, 0.4], "test")
    assert table == [[0.30, 0.15], [-0.02, 0.20]]


def test_worst_table_of_pulse_width_is_one_row():
    by_state = {LOW: {(0.1, None): 0.2, (0.5, None): 0.3}, HIGH: {(0.1, None): 0.25, (0.5, None): 0.1}}
    assert clocked.worst_table(by_state, [0.1, 0.5], [], "test") == [0.25, 0.3]


def test_worst_table_with_missing_point_fails():
    by_state = {LOW: {(0.1, 0.2): 0.3}, HIGH: {}}
    with pytest.raises(ClockedError, match="not found in every state"):
        clocked.worst_table(by_state, [0.1], [0.2], "test")


# ----------------------------------------------------------------------
# Groups of the kit cells
# ----------------------------------------------------------------------

def kit_setup(short):
    from coxtalk import characterise as ch
    from coxtalk.kit import Kit
    from coxtalk.libread import read_cell

    kit = Kit("sky130hd")
    cell = read_cell(kit.liberty("tt_025C_1v80"), kit.cell_name(short))
    ports = tuple(cell.inputs) + tuple(pg.name for pg in cell.pg_pins) + tuple(cell.outputs)
    return ch.setup_cell(cell, "cell.spice", ports)


def test_scan_flop_stores_each_state_from_one_pin_away():
    setup = kit_setup("sdfxtp_1")
    assert setup.clock == "CLK" and setup.next_state == SCAN
    for group in setup.groups:
        assert (group.timing_type, group.related_edge) == ("rising_edge", "rise")
        assert len(group.entries) == 4
        stored = 1 if group.output_edge == "rise" else 0
        for _, state in group.entries:
            init = group.inits[state]
            assert levels_of(SCAN)(dict(state)) == stored
            assert levels_of(SCAN)(dict(init)) == 1 - stored
            assert sum(a != b for (_, a), (_, b) in zip(state, init)) == 1


def test_three_state_buffer_groups_and_edges():
    setup = kit_setup("ebufn_2")
    found = {(group.timing_type, group.output_edge): group for group in setup.groups}
    assert found[("combinational", "rise")].entries == [("positive_unate", (("TE_B", False),))]
    assert found[("three_state_enable", "rise")].related_edge == "fall"
    assert found[("three_state_disable", "rise")].related_edge == "rise"
    assert found[("three_state_disable", "rise")].entries == [("positive_unate", (("A", False),))]
    assert found[("three_state_disable", "fall")].figures == ("delay",)
    assert [key.state for key, _ in setup.probes] == [(("TE_B", True), ("A", False))] * 2


# ----------------------------------------------------------------------
# First state before the probed edge, and the load of the searches
# ----------------------------------------------------------------------

def ramp_starts(points, direction):
    return [start for (start, before), (_, after) in zip(points, points[1:])
            if before != after and (after > before) == (direction == "rise")]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("timing_type, offset", [(SETUP, 0.1), (SETUP, -0.2), (HOLD, 0.05),
                                                 (HOLD, -0.15)])
def test_first_state_is_held_until_the_probed_edge_starts(timing_type, offset, edge):
    state = clocked.constrained_states(parse_function(SCAN), "D", edge, timing_type)[0]
    stimulus = probe(timing_type, "D", edge, offset, state)
    starts = ramp_starts(stimulus.sources["CLK"], "rise")
    assert len(starts) == 2
    store_end = starts[0] + clocked.EDGE_NS
    assert stimulus.before == pytest.approx(starts[-1], abs=1e-12)
    assert stimulus.before - store_end >= clocked.STORE_NS
    assert stimulus.before < stimulus.measured


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("stored", [0, 1])
def test_first_state_is_held_until_the_pulse_starts(edge, stored):
    state, init = clocked.pulse_states(parse_function(SCAN))[stored]
    stimulus = probe(PULSE, "CLK", edge, 0.4, state, init)
    clock = stimulus.sources["CLK"]
    pulse_start = ramp_starts(clock, edge)[-1]
    store_end = ramp_starts(clock, "rise")[0] + clocked.EDGE_NS
    assert stimulus.before == pytest.approx(pulse_start, abs=1e-12)
    assert store_end < stimulus.before <= stimulus.measured


class Captured(Exception):
    pass


@pytest.mark.parametrize("loads", [(0.0005, 0.0017), (0.0017, 0.0005)])
def test_setup_and_hold_are_searched_at_the_least_load(monkeypatch, tmp_path, loads):
    from types import SimpleNamespace

    from coxtalk.runs import RunStats

    captured = []

    def capture(runs, workers, function):
        captured.extend(runs)
        raise Captured

    key = ConstraintKey(CELL, "D", "CLK", "Q", False, SETUP, "rise", ())
    setup = SimpleNamespace(cell=CELL, netlist="cell.spice", ports=("CLK", "D", "Q"), pg_types=(),
                            next_state="D", clock="CLK",
                            constraints=[clocked.ConstraintJob(key, [0.01, 0.5], [0.01, 0.5], [0])],
                            groups=[SimpleNamespace(index_2=[load, 0.2]) for load in loads])
    monkeypatch.setattr(clocked, "run_pool", capture)
    with pytest.raises(Captured):
        clocked.run_constraints([setup], SimpleNamespace(corner="tt_025C_1v80"), tmp_path, 1,
                                RunStats(), log=lambda text: None)
    assert [run.load for run in captured] == [0.0005]
