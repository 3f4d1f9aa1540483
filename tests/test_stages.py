# ----------------------------------------------------------------------
# test_stages.py  Stage tables, charges, split, files and holder slices
# ----------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from coxtalk import stages as st
from coxtalk.drivers import (DriverError, holders_of, read_driver_file, sliced_table,
                             write_driver_file)
from coxtalk.extract import extract_cell
from coxtalk.libread import pin_capacitance

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stages"
TT    = "tt_025C_1v80"
VDD   = 1.8
AXIS  = st.stage_axis(VDD)
RAILS = ("VGND", "VNB", "VPB", "VPWR")
GM, R = 3e-4, 5e3


def make_stage(current=None, miller=None, out_charge=None, in_charge=None, **more):
    zero = np.zeros((len(AXIS), len(AXIS)))
    values = dict(cell="sky130_fd_sc_hd__inv_1", kind="single", input="A", output="Y", node="",
                  state=(), vdd=VDD, inputs=AXIS, outputs=AXIS,
                  current=zero if current is None else current,
                  miller_charge=zero if miller is None else miller,
                  output_charge=zero if out_charge is None else out_charge,
                  input_charge=zero if in_charge is None else in_charge)
    values.update(more)
    return st.Stage(**values)


def linear_stage():
    """A resistor R from the output to ground and a current GM Vin into the output."""
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    return make_stage(current=GM * vin - vout / R)


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.6, 1.8, 1.95])
def test_axis_runs_from_minus_vdd_to_twice_vdd(vdd):
    axis = st.stage_axis(vdd)
    assert axis[0] == pytest.approx(-vdd) and axis[-1] == pytest.approx(2 * vdd)
    inside = axis[(axis >= -st.INNER_STEP_V) & (axis <= vdd + st.INNER_STEP_V)]
    assert inside[0] < 0 and inside[-1] > vdd
    assert np.max(np.diff(inside)) <= st.INNER_STEP_V + 1e-9
    assert np.max(np.diff(axis)) <= st.OUTER_STEP_V + 1e-9
    assert np.all(np.diff(axis) > 0)
    assert np.min(np.abs(axis)) == pytest.approx(st.INNER_STEP_V / 2)
    assert np.min(np.abs(axis - vdd)) == pytest.approx(st.INNER_STEP_V / 2)
    assert np.min(np.abs(axis - vdd / 2)) < 1e-9


def test_axis_of_a_supply_off_the_inner_step_fails():
    with pytest.raises(st.StageError, match="whole number"):
        st.stage_axis(1.83)


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def test_linear_table_corners_all_differ():
    stage = linear_stage()
    corners = [stage.current[0, 0], stage.current[-1, 0], stage.current[0, -1],
               stage.current[-1, -1]]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("vin, vout", [
    (0.37, 1.234),          # off the grid in both axes, between the rails
    (-1.73, 2.91),          # off the grid in both outer parts
    (3.55, 3.58),           # last interval of both axes
    (3.6, -1.8),            # corners
])
def test_linear_table_against_the_hand_current(vin, vout):
    stage = linear_stage()
    value, din, dout = stage.table("current", vin, vout)
    assert value == pytest.approx(GM * vin - vout / R, rel=1e-12, abs=1e-18)
    assert din == pytest.approx(GM, rel=1e-9)
    assert dout == pytest.approx(-1 / R, rel=1e-9)


def test_point_outside_the_table_fails():
    with pytest.raises(st.StageError, match="outside its table"):
        linear_stage().dc(0.9, 3.61)


# ----------------------------------------------------------------------
# Charges
# ----------------------------------------------------------------------

def caps(to_output=0.0, input_own=0.0, to_input=0.0, output_own=0.0):
    full = np.ones((len(AXIS), len(AXIS)))
    return st.Capacitances(to_output * full, input_own * full, to_input * full, output_own * full)


@pytest.mark.parametrize("vin, vout", [(0.9, 1.35), (0.41, -0.77), (3.5, 3.59)])
def test_output_capacitor_charge_and_slope(vin, vout):
    capacitance = 2.5e-15
    miller, output, inputs, _ = st.charge_tables(AXIS, AXIS, caps(output_own=capacitance))
    stage = make_stage(miller=miller, out_charge=output, in_charge=inputs)
    value, din, dout = stage.table("output_charge", vin, vout)
    assert value == pytest.approx(capacitance * vout, rel=1e-6, abs=1e-24)
    assert dout == pytest.approx(capacitance, rel=1e-6)
    assert abs(din) < 1e-6 * capacitance
    assert np.max(np.abs(miller)) < 1e-6 * capacitance and np.max(np.abs(inputs)) < 1e-6 * capacitance


def test_miller_capacitor_charge_and_slopes():
    capacitance = 0.6e-15
    miller, output, inputs, spreads = st.charge_tables(
        AXIS, AXIS, caps(to_output=capacitance, to_input=capacitance))
    stage = make_stage(miller=miller, out_charge=output, in_charge=inputs)
    value, din, dout = stage.table("miller_charge", 1.23, 0.41)
    assert value == pytest.approx(capacitance * (1.23 - 0.41), rel=1e-6)
    assert din == pytest.approx(capacitance, rel=1e-6)
    assert dout == pytest.approx(-capacitance, rel=1e-6)
    assert max(spreads.values()) < 1e-9


def test_input_capacitor_charge():
    capacitance = 1.6e-15
    _, _, inputs, _ = st.charge_tables(AXIS, AXIS, caps(input_own=capacitance))
    stage = make_stage(in_charge=inputs)
    assert stage.table("input_charge", 1.1, 0.2)[0] == pytest.approx(capacitance * 1.1, rel=1e-6)


# ----------------------------------------------------------------------
# Split into stages
# ----------------------------------------------------------------------

def split_of(name, inputs, output):
    ports, elements = st.read_elements(CASES / f"{name}.spice", name)
    return st.split_cell(name, ports, elements, RAILS, inputs, output), elements


def test_two_stage_split_names_the_node_and_its_stages():
    split, elements = split_of("two_stage", ["A"], "X")
    assert split.node == "n1" and split.count == 2
    assert {name: split.stage_of[name] for name in ("X0", "X1", "X2", "X3")} == \
        {"X0": 1, "X1": 1, "X2": 2, "X3": 2}
    assert split.stage_of["C0"] == 1 and split.stage_of["C1"] == 2 and split.stage_of["C2"] == 1
    ports, text = st.split_netlist(split, elements)
    assert ports == ["A", "X", "n1", "vgnd_s1", "vnb_s1", "vpb_s1", "vpwr_s1", "vgnd_s2", "vnb_s2",
                     "vpb_s2", "vpwr_s2"]
    assert "X3 vpwr_s2 n1 x vpb_s2" in text and "X0 n1 a vgnd_s1 vnb_s1" in text


def test_single_stage_split():
    split, _ = split_of("single_stage", ["A", "B"], "Y")
    assert split.node == "" and set(split.stage_of.values()) == {1}


def test_output_stage_gated_by_two_nodes_fails():
    with pytest.raises(st.StageError, match="several internal nodes"):
        split_of("two_nodes", ["A", "B"], "Y")


# ----------------------------------------------------------------------
# Stage files
# ----------------------------------------------------------------------

@pytest.fixture
def written(tmp_path):
    path = tmp_path / "stage.toml"
    st.write_stage_file(path, [linear_stage()], TT, "test")
    return path


def test_file_round_trip(written):
    assert st.read_stage_file(written) == [linear_stage()]


def first_row_of(text, name):
    start = text.index(f"{name} = [")
    return start + text[start:].index("[", len(name) + 4)


def drop_first_value(text, name):
    start = first_row_of(text, name)
    match = re.compile(r"\s*[-0-9.e+]+,").search(text, start)
    return text[:match.start()] + text[match.end():]


@pytest.mark.parametrize("change, message", [
    (lambda text: drop_first_value(text, "current"), "unequal length|is 63 by"),
    (lambda text: text.replace("inputs  = [\n    -1.8, -1.675,", "inputs  = [\n    -1.675, -1.8,", 1),
     "does not increase"),
    (lambda text: re.sub(r"(miller_charge = \[\n    \[\n        )[^,]+", r"\1nan", text, count=1),
     "not finite"),
    (lambda text: re.sub(r"\n    \[\n[^\]]*\],\n\]\ninput_charge", "\n]\ninput_charge", text,
                         count=1), "is 62 by 63"),
    (lambda text: text.replace('kind    = "single"', 'kind    = "middle"'), "kind"),
    (lambda text: text.replace("vdd           = 1.8", "vdd           = 1.7"), "not a known corner"),
    (lambda text: text.replace("current = [", "current = 3 # [", 1).split("\nmiller_charge")[0],
     "garbled|no miller_charge|Invalid"),
])
def test_garbled_file_fails(written, change, message):
    text = written.read_text()
    changed = change(text)
    assert changed != text
    written.write_text(changed)
    with pytest.raises(st.StageError, match=message) as error:
        st.read_stage_file(written)
    assert str(written) in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(st.StageError, match="not found"):
        st.read_stage_file(tmp_path / "none.toml")


def test_node_absent_from_the_netlist_fails(tmp_path):
    path = tmp_path / "stage.toml"
    good = make_stage(cell="two_stage", kind="first", input="A", output="n1", node="n1")
    last = make_stage(cell="two_stage", kind="last", input="n1", output="X", node="n1")
    st.write_stage_file(path, [good, last], TT, "test")
    assert len(st.read_stage_file(path, CASES / "two_stage.spice")) == 2
    path.write_text(path.read_text().replace('"n1"', '"n9"'))
    with pytest.raises(st.StageError, match="'n9' is not a node of two_stage"):
        st.read_stage_file(path, CASES / "two_stage.spice")


# ----------------------------------------------------------------------
# Holder slices
# ----------------------------------------------------------------------

@pytest.mark.parametrize("holder", [100e-6, -100e-6])
@pytest.mark.parametrize("share, passes", [(1.0011, False), (1.0009, True), (0.9989, False),
                                           (0.9991, True)])
def test_slice_just_past_and_inside_the_limit(holder, share, passes):
    if passes:
        assert st.check_slice(holder * share, holder, "x") < st.SLICE_SHARE
    else:
        with pytest.raises(st.StageError, match="apart"):
            st.check_slice(holder * share, holder, "x")


@pytest.mark.parametrize("slice_value, holder", [(float("nan"), 1e-4), (1e-4, None), (1e-4, 0.0),
                                                 ("1e-4", 1e-4)])
def test_garbled_slice_fails(slice_value, holder):
    with pytest.raises(st.StageError):
        st.check_slice(slice_value, holder, "x")


def test_held_state_that_is_not_a_slice_fails():
    stage = make_stage(cell="sky130_fd_sc_hd__nand3_1", state=(("B", True), ("C", True)))
    assert st.held_input([stage], (("A", False), ("B", True), ("C", True))) == 0.0
    with pytest.raises(st.StageError, match="not a slice"):
        st.held_input([stage], (("A", False), ("B", False), ("C", True)))


# ----------------------------------------------------------------------
# inv_1 from its extracted netlist
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_1(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    netlists = tmp_path_factory.mktemp("extracted")
    netlist = extract_cell("inv_1", netlists)
    out = tmp_path_factory.mktemp("stages")
    runs = tmp_path_factory.mktemp("runs")
    st.build(["inv_1"], TT, netlists, out, runs, 1, log=lambda text: None)
    stages = st.read_stage_file(st.stage_path(out, TT, "sky130_fd_sc_hd__inv_1"), netlist)
    holders = holders_of("inv_1", TT, netlist, runs / "holders")
    sliced = holders_of("inv_1", TT, netlist, runs / "sliced",
                        slicer=st.slicer_of(st.stage_path(out, TT, "sky130_fd_sc_hd__inv_1"),
                                            netlist))
    return stages, holders, sliced


def test_inv_1_tables_reach_both_ends(inv_1):
    stages, _, _ = inv_1
    for stage in stages:
        for axis in (stage.inputs, stage.outputs):
            assert axis[0] == pytest.approx(-VDD) and axis[-1] == pytest.approx(2 * VDD)


def test_inv_1_input_charge_gives_the_library_pin_capacitance(inv_1):
    stages, _, _ = inv_1
    stage = stages[0]
    library = ROOT / "lib" / TT / "sky130_fd_sc_hd__inv_1.lib"
    expected = pin_capacitance(library, "sky130_fd_sc_hd__inv_1", "A")

    def node(vin):
        vout = stage.rail(vin)
        return stage.table("input_charge", vin, vout)[0] + stage.table("miller_charge", vin, vout)[0]

    found = (node(VDD) - node(0.0)) / VDD
    assert found == pytest.approx(expected, rel=0.05)


def test_inv_1_holders_are_slices_of_its_stage(inv_1):
    stages, holders, _ = inv_1
    for holder in holders:
        value = st.slice_current(stages, holder.state, VDD / 2)
        assert st.check_slice(value, holder.current_at_half, holder.name) <= st.SLICE_SHARE


def test_inv_1_sliced_holders_replace_the_sweep(inv_1, tmp_path):
    stages, holders, sliced = inv_1
    for swept, holder in zip(holders, sliced):
        assert (holder.output, holder.level, holder.state) == (swept.output, swept.level, swept.state)
        assert np.array_equal(holder.voltages, stages[0].outputs)
        assert holder.current_at_half == pytest.approx(swept.current_at_half, rel=st.SLICE_SHARE)
        assert holder.rail == pytest.approx(swept.rail, abs=1e-3)
    path = tmp_path / "inv_1.toml"
    write_driver_file(path, sliced, TT)
    assert 'table       = "stage slice"' in path.read_text()
    assert read_driver_file(path) == sliced


@pytest.mark.parametrize("half, passes", [(100.11e-6, False), (100.09e-6, True),
                                          (99.89e-6, False), (99.91e-6, True)])
def test_slice_against_the_operating_point_just_past_and_inside(half, passes):
    voltages = np.array([-0.9, 0.0, 0.9, 1.8, 2.7])
    currents = np.array([300e-6, 200e-6, 100e-6, 0.0, -100e-6])
    if passes:
        found = sliced_table("x", (voltages, currents), half, VDD)
        assert np.array_equal(found[1], currents)
    else:
        with pytest.raises(DriverError, match="apart"):
            sliced_table("x", (voltages, currents), half, VDD)


# ----------------------------------------------------------------------
# nand3_1: the DC sweep against fresh operating points
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand3_1(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    netlist = extract_cell("nand3_1", tmp_path_factory.mktemp("extracted"))
    runs = tmp_path_factory.mktemp("runs")
    job = st.stage_jobs("nand3_1", TT, netlist, runs)[0]
    stage, _, _, _ = st.measure_stage(job)
    return job, stage, runs


def test_nand3_1_sweep_keeps_no_state(nand3_1):
    """Every terminal of the stage is held, so the sweep's currents equal fresh operating
    points at corners, rails and inner points of the grid."""
    job, stage, runs = nand3_1
    points = [(-1.8, 3.6), (3.6, -1.8), (0.025, 0.9), (1.775, 0.475), (0.9, -0.325),
              (-0.325, 1.825)]
    for vin, vout in points:
        assert np.min(np.abs(stage.inputs - vin)) < 1e-9 and np.min(np.abs(stage.outputs - vout)) < 1e-9
    found = st.operating_points(job, points, runs / "ops")
    for (vin, vout), current in zip(points, found):
        assert stage.dc(vin, vout) == pytest.approx(current, rel=1e-3, abs=1e-9)
    assert stage.state == (("B", True), ("C", True))
