# ----------------------------------------------------------------------
# test_engine.py  Stepped four-port engine with stage tables
# ----------------------------------------------------------------------

import numpy as np
import pytest

from coxtalk.engine import Edge, EngineError, Pair, port_impedance
from coxtalk.ladder import Ladder
from coxtalk.modal import Line, ModelError, pair_chain
from coxtalk.stages import Stage, stage_axis

VDD = 1.8
LINE = Line(r=0.12, l=4e-13, m=1.5e-13, cg=3e-17, cc=4e-17, length_um=200.0)


def linear_stage(cell="sky130_fd_sc_hd__inv_1", ohm=2000.0, vdd=VDD):
    """An inverting stage that is exactly a conductance and a controlled source."""
    axis = stage_axis(vdd)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    zero = np.zeros_like(vin)
    return Stage(cell=cell, kind="single", input="A", output="Y", node="", state=(), vdd=vdd,
                 inputs=axis, outputs=axis, current=(vdd - vin - vout) / ohm,
                 miller_charge=zero, output_charge=zero, input_charge=1e-15 * vin)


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
