# ----------------------------------------------------------------------
# test_engine.py  Stepped four-port engine with stage tables
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest

from coxtalk.engine import (NEWTON_LIMIT, STEP, TABLE_SLACK, Edge, Engine, EngineError, Pair,
                            port_impedance)
from coxtalk.ladder import Ladder
from coxtalk.laplace import LinearPair
from coxtalk.modal import Line, ModelError, Terminations, far_end, pair_chain
from coxtalk.stages import Stage, StageError, stage_axis

VDD  = 1.8
LINE = Line(r=0.12, l=4e-13, m=1.5e-13, cg=3e-17, cc=4e-17, length_um=200.0)

DRIVE_OHM  = 2000.0
LOAD_F     = 2e-15          # receiver input, each far end
RAMP_START = 10e-12         # s
RAMP_TIME  = 20e-12         # s, 0 to 100%
WINDOW     = 200e-12        # s


def table_stage(current, input_charge=None, output_charge=None, miller_charge=None,
                vdd=VDD):
    """A single stage from functions of (vin, vout) on the standard grid, charges zero
    unless given."""
    axis = stage_axis(vdd)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    zero = np.zeros_like(vin)
    tables = {name: zero if function is None else function(vin, vout)
              for name, function in (("input_charge", input_charge),
                                     ("output_charge", output_charge),
                                     ("miller_charge", miller_charge))}
    return Stage(cell="sky130_fd_sc_hd__inv_1", kind="single", input="A", output="Y", node="",
                 state=(), vdd=vdd, inputs=axis, outputs=axis, current=current(vin, vout),
                 **tables)


def linear_stage(cell="sky130_fd_sc_hd__inv_1", ohm=2000.0, vdd=VDD):
    """An inverting stage that is exactly a conductance and a controlled source."""
    axis = stage_axis(vdd)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    zero = np.zeros_like(vin)
    return Stage(cell=cell, kind="single", input="A", output="Y", node="", state=(), vdd=vdd,
                 inputs=axis, outputs=axis, current=(vdd - vin - vout) / ohm,
                 miller_charge=zero, output_charge=zero, input_charge=1e-15 * vin)


def chain(s):
    return pair_chain(LINE, s)


def receiver(load=LOAD_F):
    """Linear inverter whose input is a plain capacitor."""
    return table_stage(lambda vin, vout: (VDD - vin - vout) / DRIVE_OHM,
                       input_charge=lambda vin, vout: load * vin)


def aggressor_edge(start=0.0, end=VDD):
    return Edge(start, end, RAMP_START + RAMP_TIME / 2.0, RAMP_TIME)


@pytest.mark.parametrize("s", [1e8 + 1e9j, 2e9 + 3e10j, 1e10 + 2e11j])
def test_far_to_near_block_equals_its_reciprocal_form(s):
    chain = pair_chain(LINE, np.array([s]))
    impedance = port_impedance(lambda values: pair_chain(LINE, values), np.array([s]))[0]
    a, b, c, d = chain[0, :2, :2], chain[0, :2, 2:], chain[0, 2:, :2], chain[0, 2:, 2:]
    direct = a @ np.linalg.inv(c) @ d - b
    assert np.allclose(impedance[:2, 2:], direct, rtol=1e-6, atol=1e-9 * np.abs(direct).max())
    assert np.allclose(impedance, impedance.T, rtol=1e-6)


def test_coupled_length_of_zero_is_refused():
    with pytest.raises(ModelError, match="coupled length"):
        Ladder(LINE, 2, coupled_um=0.0)


@pytest.mark.parametrize("start, end, half, duration, message", [
    (0.0, VDD, 10e-12, 0.0, "take some time"),
    (0.0, VDD, 10e-12, 40e-12, "before the run"),
    (float("nan"), VDD, 10e-12, 10e-12, "not a number"),
])
def test_garbled_input_edge_fails(start, end, half, duration, message):
    with pytest.raises(EngineError, match=message):
        Edge(start, end, half, duration)


def test_input_edge_crosses_its_midpoint_at_half():
    edge = Edge(0.0, VDD, 50e-12, 20e-12)
    assert edge.at(np.array([0.0, 40e-12, 50e-12, 60e-12, 1e-9])) == pytest.approx(
        [0.0, 0.0, VDD / 2, VDD, VDD])


def test_pair_needs_one_grid():
    other = linear_stage()
    coarse = Stage(**{**other.__dict__, "inputs": stage_axis(VDD, outer=0.3),
                      "outputs": stage_axis(VDD, outer=0.3),
                      **{name: np.zeros((len(stage_axis(VDD, outer=0.3)),) * 2)
                         for name in ("current", "miller_charge", "output_charge",
                                      "input_charge")}})
    with pytest.raises(EngineError, match="share one grid"):
        Pair([other], [coarse], other, 1e-15)


def test_pair_rests_at_each_stage_rail():
    stage = linear_stage()
    pair = Pair([stage], [stage], stage, 1e-15)
    rest = pair.resting([(0.0, VDD)])[0]
    nodes = dict(zip(pair.nodes, rest))
    assert nodes["victim_near"] == pytest.approx(VDD) and nodes["victim_far"] == pytest.approx(VDD)
    assert nodes["aggressor_near"] == pytest.approx(0.0, abs=1e-12)
    assert nodes["victim_rx"] == pytest.approx(0.0, abs=1e-12)
    assert nodes["aggressor_rx"] == pytest.approx(VDD)


# ----------------------------------------------------------------------
# Linear stages against the Laplace engine
# ----------------------------------------------------------------------

# Run at 0.5 ps, the engine's step before step 5a3, because at 1 ps the trapezoidal rule
# alone leaves 0.5 to 0.7 mV on this line. The 0.5 mV bound is 0.15% of the 340 mV glitch,
# so a doubled glitch or a mistimed edge fails it by two orders of magnitude. At the
# engine's own step the far ends must stay within a fifth of the peak budget, 3 mV.
@pytest.mark.parametrize("step, bound", [(0.5e-12, 0.5e-3), (STEP, 3e-3)])
def test_linear_stages_give_the_laplace_far_ends(step, bound):
    driver = table_stage(lambda vin, vout: (VDD - vin - vout) / DRIVE_OHM)
    engine = Engine(chain, Pair([driver], [driver], receiver(), 1e-15), WINDOW, step=step,
                    terms=256, where="test point")
    response = engine.run([(Edge(0.0), aggressor_edge())], WINDOW, ["glitch"])

    # output falls from VDD as the input rises
    ends = Terminations(DRIVE_OHM, DRIVE_OHM, LOAD_F, LOAD_F)
    linear = LinearPair(lambda s: far_end(LINE, ends, s), VDD, 2 * WINDOW)
    ramp = (RAMP_START, RAMP_TIME, -VDD)
    expected = {"victim_far": linear.victim(None, ramp, level=VDD),
                "aggressor_far": linear.aggressor(None, ramp, level=VDD)}

    time, victim = response.wave(0, "victim_far")
    assert np.min(victim) - VDD < -0.3
    for node, (laplace_time, laplace_value) in expected.items():
        time, value = response.wave(0, node)
        assert np.max(np.abs(value - np.interp(time, laplace_time, laplace_value))) < bound


# ----------------------------------------------------------------------
# Mirrored pair
# ----------------------------------------------------------------------

def mild_stage(ohm):
    """Inverter with a conductance that grows away from mid-supply, and some charge."""
    return table_stage(
        lambda vin, vout: (VDD - vin - vout) / ohm * (1.0 + 0.3 * ((vout - VDD / 2) / VDD) ** 2),
        output_charge=lambda vin, vout: 0.5e-15 * vout,
        miller_charge=lambda vin, vout: 0.2e-15 * (vin - vout))


def mirrored(node):
    return node.replace("victim", "other").replace("aggressor", "victim").replace("other",
                                                                                  "aggressor")


@pytest.mark.parametrize("held_ohm, switching_ohm", [(2000.0, 5000.0), (5000.0, 2000.0)])
def test_swapped_lines_give_mirrored_waves(held_ohm, switching_ohm):
    held, switching = mild_stage(held_ohm), mild_stage(switching_ohm)
    load = receiver()
    first = Engine(chain, Pair([held], [switching], load, 1e-15), 100e-12, step=1e-12, terms=256)
    second = Engine(chain, Pair([switching], [held], load, 1e-15), 100e-12, step=1e-12,
                    terms=256)
    one = first.run([(Edge(0.0), aggressor_edge())], 100e-12)
    other = second.run([(aggressor_edge(), Edge(0.0))], 100e-12)

    assert np.ptp(one.wave(0, "victim_far")[1]) > 0.1
    for node in one.nodes:
        assert np.max(np.abs(one.wave(0, node)[1] - other.wave(0, mirrored(node))[1])) < 1e-12


# ----------------------------------------------------------------------
# Failures inside a run
# ----------------------------------------------------------------------

def tent_receiver():
    """Linear inverter with one 0.1 mA tooth at 1.225 V output for inputs of 0.5 to 1.3 V.

    Once the falling output is pushed past the tooth's peak, each side's line points into
    the other side, so Newton alternates between them for good.
    """
    def current(vin, vout):
        middle = (vin > 0.5) & (vin < 1.3)
        return (VDD - vin - vout) / DRIVE_OHM + 1e-4 * (np.isclose(vout, 1.225) & middle)
    return table_stage(current, input_charge=lambda vin, vout: LOAD_F * vin)


def test_newton_that_cycles_names_the_point_run_and_time():
    driver = table_stage(lambda vin, vout: (VDD - vin - vout) / DRIVE_OHM)
    engine = Engine(chain, Pair([driver], [driver], tent_receiver(), 0.0), 100e-12, step=STEP,
                    terms=256, where="test point")
    with pytest.raises(EngineError) as error:
        engine.run([(Edge(0.0), Edge(VDD)), (Edge(0.0), aggressor_edge(VDD, 0.0))], 100e-12,
                   ["quiet", "glitch"])
    found = re.fullmatch(rf"test point, glitch: Newton iteration did not converge in "
                         rf"{NEWTON_LIMIT} iterations at (\d+\.\d{{3}}) ps, aggressor_rx .*",
                         str(error.value))
    assert found, str(error.value)
    assert RAMP_START * 1e12 < float(found.group(1)) < 100.0


def test_newton_limit_and_tolerance_are_the_engines_own():
    """A limit of one iteration raises where the default converges, in the same process, and
    a tolerance that no update meets raises too."""
    driver = table_stage(lambda vin, vout: (VDD - vin - vout) / DRIVE_OHM * (
        1.0 + 0.3 * ((vout - VDD / 2) / VDD) ** 2))
    pair = Pair([driver], [driver], receiver(), 1e-15)
    inputs = [(Edge(0.0), aggressor_edge())]
    Engine(chain, pair, 100e-12, step=STEP, terms=256).run(inputs, 100e-12)
    with pytest.raises(EngineError, match="did not converge in 1 iterations"):
        Engine(chain, pair, 100e-12, step=STEP, terms=256, limit=1).run(inputs, 100e-12)
    with pytest.raises(EngineError, match=f"did not converge in {NEWTON_LIMIT} iterations"):
        Engine(chain, pair, 100e-12, step=STEP, terms=256, tolerance=1e-30).run(inputs, 100e-12)


@pytest.mark.parametrize("tolerance, limit, message", [
    (0.0, 20, "tolerance 0.0 V must be positive"),
    (float("nan"), 20, "tolerance nan V must be positive"),
    (1e-6, 0, "limit 0 must be"),
    (1e-6, 2.5, "limit 2.5 must be"),
    (1e-6, True, "limit True must be"),
])
def test_garbled_newton_settings_fail(tolerance, limit, message):
    driver = linear_stage()
    with pytest.raises(EngineError, match=message):
        Engine(chain, Pair([driver], [driver], receiver(), 1e-15), 100e-12, step=STEP,
               terms=256, tolerance=tolerance, limit=limit)


@pytest.mark.parametrize("gain, end, side", [
    (3.0, VDD, "input|output"),         # aims at -3.6 V
    (1.0, 2 * VDD + 0.1, "input"),
])
def test_response_leaving_the_table_fails(gain, end, side):
    steep = table_stage(lambda vin, vout: (VDD - gain * vin - vout) / DRIVE_OHM)
    driver = table_stage(lambda vin, vout: (VDD - vin - vout) / DRIVE_OHM)
    engine = Engine(chain, Pair([driver], [steep], receiver(), 1e-15), 100e-12, step=STEP,
                    terms=256, where="test point")
    with pytest.raises(EngineError, match=rf"^test point, glitch: .* ({side}) at -?\d+\.\d{{4}} V "
                       rf"at \d+\.\d{{3}} ps, outside its table \(-1\.8 to 3\.6 V\)$"):
        engine.run([(Edge(0.0), Edge(0.0)), (Edge(0.0), aggressor_edge(0.0, end))], 100e-12,
                   ["quiet", "glitch"])


def test_stage_with_no_rest_in_its_table_fails():
    # held at VDD, this stage would rest at -3.6 V
    steep = table_stage(lambda vin, vout: (VDD - 3.0 * vin - vout) / DRIVE_OHM)
    engine = Engine(chain, Pair([steep], [steep], receiver(), 1e-15), 20e-12, step=1e-12,
                    terms=16)
    with pytest.raises(EngineError, match="at 1.8 V: current never changes sign"):
        engine.run([(Edge(VDD), Edge(0.0))], 20e-12)


# ----------------------------------------------------------------------
# Limits and garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("end, accepted", [
    (2 * VDD + TABLE_SLACK, True),
    (2 * VDD + 1e-9, False),
    (-VDD - TABLE_SLACK, True),
    (-VDD - 1e-9, False),
])
def test_input_just_past_the_table(end, accepted):
    # output moves half as far as the input, so it stays inside the table
    half = table_stage(lambda vin, vout: (VDD - vin / 2 - vout) / DRIVE_OHM)
    engine = Engine(chain, Pair([half], [half], receiver(), 1e-15), 300e-12, step=1e-12,
                    terms=256, where="test point")
    inputs = [(Edge(0.0), aggressor_edge(0.0, end))]
    if accepted:
        response = engine.run(inputs, 300e-12, ["edge"])
        near = response.wave(0, "aggressor_near")[1]
        assert np.all(np.isfinite(near)) and (near[-1] - VDD) / (-end / 2) > 0.99
    else:
        with pytest.raises(EngineError, match="edge: aggressor .* input .* outside its table"):
            engine.run(inputs, 300e-12, ["edge"])


@pytest.mark.parametrize("terms, accepted", [(16, True), (15, False), (True, False)])
def test_kernel_term_count_limit(terms, accepted):
    stage = linear_stage()
    pair = Pair([stage], [stage], stage, 1e-15)
    if accepted:
        assert Engine(chain, pair, 20e-12, step=1e-12, terms=terms).kernels.values.shape[1:] \
            == (4, 4)
    else:
        with pytest.raises(EngineError, match="term count"):
            Engine(chain, pair, 20e-12, step=1e-12, terms=terms)


@pytest.mark.parametrize("load, accepted", [(0.0, True), (-1e-21, False),
                                            (float("nan"), False)])
def test_receiver_load_limit(load, accepted):
    stage = linear_stage()
    if accepted:
        assert Pair([stage], [stage], stage, load).load == load
    else:
        with pytest.raises(EngineError, match="must not be negative"):
            Pair([stage], [stage], stage, load)


@pytest.mark.parametrize("count, accepted", [(0, False), (1, True), (2, True), (3, False)])
def test_driver_stage_count_limit(count, accepted):
    stage = linear_stage()
    if accepted:
        pair = Pair([stage] * count, [stage], stage, 1e-15)
        assert ("victim_node" in pair.nodes) == (count == 2)
    else:
        with pytest.raises(EngineError, match="one or two stages"):
            Pair([stage] * count, [stage], stage, 1e-15)


@pytest.mark.parametrize("half, accepted", [(10e-12, True), (10e-12 - 1e-15, False)])
def test_input_edge_starting_at_zero_is_the_limit(half, accepted):
    if accepted:
        assert Edge(0.0, VDD, half, 20e-12).at(np.array([0.0]))[0] == 0.0
    else:
        with pytest.raises(EngineError, match="before the run"):
            Edge(0.0, VDD, half, 20e-12)


def test_nan_in_a_table_is_refused():
    with pytest.raises(StageError, match="current holds a value that is not finite"):
        table_stage(lambda vin, vout: np.where((vin > 1.0) & (vout > 1.0), np.nan, vin))


def test_nan_reaching_the_engine_stops_the_run():
    # a table changed after its own check, as a stage file read past its reader would be
    stage = receiver()
    current = np.array(stage.current)
    current[(stage.inputs > 0.7) & (stage.inputs < 1.1)] = np.nan
    object.__setattr__(stage, "current", current)
    driver = table_stage(lambda vin, vout: (VDD - vin - vout) / DRIVE_OHM)
    engine = Engine(chain, Pair([driver], [driver], stage, 1e-15), 100e-12, step=STEP,
                    terms=256, where="test point")
    with pytest.raises(EngineError, match="test point, glitch: .* nan V"):
        engine.run([(Edge(0.0), aggressor_edge())], 100e-12, ["glitch"])


@pytest.mark.parametrize("inputs, labels, stop, message", [
    ([(Edge(0.0), aggressor_edge())], ["one", "two"], 50e-12, "2 labels for 1 runs"),
    ([(Edge(0.0),)], None, 50e-12, "Edge"),
    ([], None, 50e-12, "Edge"),
    ([(Edge(0.0), aggressor_edge())], None, 0.0, "stop"),
    ([(Edge(0.0), aggressor_edge())], None, float("nan"), "stop"),
])
def test_garbled_run_request_fails(inputs, labels, stop, message):
    stage = linear_stage()
    engine = Engine(chain, Pair([stage], [stage], stage, 1e-15), 20e-12, step=1e-12, terms=16)
    with pytest.raises(EngineError, match=message):
        engine.run(inputs, stop, labels)


def test_engine_needs_a_pair():
    with pytest.raises(EngineError, match="must be a Pair"):
        Engine(chain, [linear_stage()], 20e-12, step=1e-12, terms=16)


# ----------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------

def curved_stage(scale):
    """Tables that are not bilinear, so every cell's corners differ."""
    def shape(first, second):
        return lambda vin, vout: scale * first * (1.0 + 0.3 * vin + 0.7 * vout + 0.11 * vin ** 2
                                                  - 0.05 * vout ** 3 + second * vin * vout)
    return table_stage(shape(1e-4, 0.2), input_charge=shape(1e-15, -0.1),
                       output_charge=shape(2e-15, 0.3), miller_charge=shape(0.5e-15, 0.05))


def corners(grid, axis, vin, vout):
    """Bilinear value and slopes from the four points around (vin, vout)."""
    i = min(int(np.searchsorted(axis, vin, side="right")) - 1, len(axis) - 2)
    j = min(int(np.searchsorted(axis, vout, side="right")) - 1, len(axis) - 2)
    width, height = axis[i + 1] - axis[i], axis[j + 1] - axis[j]
    s, t = (vin - axis[i]) / width, (vout - axis[j]) / height
    low, high = grid[i, j], grid[i + 1, j]
    left, right = grid[i, j + 1], grid[i + 1, j + 1]
    value = (1 - s) * (1 - t) * low + s * (1 - t) * high + (1 - s) * t * left + s * t * right
    din = ((1 - t) * (high - low) + t * (right - left)) / width
    dout = ((1 - s) * (left - low) + s * (right - high)) / height
    return value, din, dout


def test_lookup_off_the_grid_and_in_the_last_interval():
    stages = [curved_stage(1.0), curved_stage(1.7), curved_stage(0.6)]
    engine = Engine(chain, Pair([stages[0]], [stages[1]], stages[2], 1e-15), 20e-12,
                    step=1e-12, terms=16)
    axis = stages[0].inputs
    assert axis[-2] < 3.5 < axis[-1]

    # one point of each use: interior, both last intervals, first interval, last point
    vin = np.array([[0.4321, 3.51, -1.79, 2 * VDD]])
    vout = np.array([[1.2345, 3.58, 0.013, 2 * VDD]])
    value, din, dout = engine.lookup(vin, vout, 0.0, ["lookup"])
    for use, stage in enumerate(stages + [stages[2]]):
        for table, name in enumerate(("current", "miller_charge", "output_charge",
                                      "input_charge")):
            expected = corners(getattr(stage, name), axis, vin[0, use], vout[0, use])
            scale = np.max(np.abs(getattr(stage, name)))
            found = (value[0, use, table], din[0, use, table], dout[0, use, table])
            assert found == pytest.approx(expected, rel=1e-12, abs=1e-12 * scale)
