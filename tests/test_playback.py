# ----------------------------------------------------------------------
# test_playback.py  Stage playback decks, comparison and left-out stages
# ----------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from coxtalk import playback as pb
from coxtalk import stages as st
from coxtalk.runs import run_deck

VDD  = 1.8
AXIS = st.stage_axis(VDD)
PS   = 1e-12


def stage(**tables):
    zero = np.zeros((len(AXIS), len(AXIS)))
    values = dict(cell="sky130_fd_sc_hd__inv_1", kind="single", input="A", output="Y", node="",
                  state=(), vdd=VDD, inputs=AXIS, outputs=AXIS, current=zero, miller_charge=zero,
                  output_charge=zero, input_charge=zero)
    values.update(tables)
    return st.Stage(**values)


# ----------------------------------------------------------------------
# Comparison with the cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure, cells, difference, within", [
    ("glitch peak, victim high", 0.920, 15.01e-3, False),
    ("glitch peak, victim high", 0.920, 14.99e-3, True),
    ("glitch width, victim low", 100 * PS, 5.01 * PS, False),     # 5% is the larger
    ("glitch width, victim low", 100 * PS, 4.99 * PS, True),
    ("delay, victim rise, aggressor same", 20 * PS, 2.01 * PS, False),   # 2 ps is the larger
    ("delay, victim rise, aggressor same", 20 * PS, 1.99 * PS, True),
])
def test_figure_just_past_and_inside_its_limit(figure, cells, difference, within, sign):
    found = pb.compare(figure, cells + sign * difference, cells)
    assert found[3] is within
    assert found[0] == pytest.approx(sign * difference)


@pytest.mark.parametrize("model, cells", [(float("nan"), 1.0), (None, 1.0), (1.0, "1.0"),
                                          (1.0, float("inf"))])
def test_garbled_figure_fails(model, cells):
    with pytest.raises(pb.PlaybackError, match="not a number"):
        pb.compare("glitch peak, victim high", model, cells)


def test_unknown_figure_fails():
    with pytest.raises(pb.PlaybackError, match="not a glitch peak"):
        pb.compare("slew, victim high", 1.0, 1.0)


# ----------------------------------------------------------------------
# Stages left out
# ----------------------------------------------------------------------

def test_left_out_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("model:stage:buf_8/A_X/fall   misses by 16.1 mV\n"
                    "views:sdf                    not built\n")
    assert pb.left_out(path) == {("buf_8", "A_X", "fall")}


@pytest.mark.parametrize("text", ["model:stage:buf_8/fall  reason\n",
                                  "model:stage:buf_8/A_X/sideways  reason\n"])
def test_garbled_left_out_row_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pb.PlaybackError, match="not read"):
        pb.left_out(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pb.PlaybackError, match="not found"):
        pb.left_out(tmp_path / "pending")


# ----------------------------------------------------------------------
# table2d files and subcircuits
# ----------------------------------------------------------------------

def test_table_file_lists_outputs_down_and_charges_in_fc():
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    charge = 1e-15 * (2 * vin + 3 * vout)
    text = pb.table_text(stage(output_charge=charge), "output_charge").splitlines()
    assert text[2:4] == [str(len(AXIS)), str(len(AXIS))]
    row = [float(value) for value in text[6 + 1].split()]     # second output voltage
    assert row[0] == pytest.approx(2 * AXIS[0] + 3 * AXIS[1])
    assert row[-1] == pytest.approx(2 * AXIS[-1] + 3 * AXIS[1])


def test_linear_part_of_a_capacitor_charge():
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    assert pb.linear_part(stage(output_charge=2.5e-15 * vout), "output_charge", 1) == \
        pytest.approx(2.5e-15)
    assert pb.linear_part(stage(miller_charge=0.6e-15 * (vin - vout)), "miller_charge", 0) == \
        pytest.approx(0.6e-15)


def test_stage_model_in_ngspice_against_the_hand_figure(tmp_path):
    """A load of R on the output, an output charge of CX times the input and a Miller charge
    of CM times the input: a ramp of S on the input holds the output at (CM - CX) S R."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    resistance, cx, cm, slope = 1e3, 10e-15, 4e-15, 1e9
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    model = stage(current=-vout / resistance, output_charge=cx * vin, miller_charge=cm * vin)
    lines = pb.stage_subckt(model, tmp_path)
    deck = "\n".join(["* stage model against a hand figure", *lines,
                      "vin in 0 pwl(0 0 0.1n 0 1.1n 1)",
                      "xstage in out stage_inv_1_single",
                      "cload out 0 1f",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      "tran 1p 1.2n 0 1p", "wrdata wave.txt v(out)", "quit", ".endc", ".end"])
    run = run_deck(deck, tmp_path / "run")
    time, out = run.wave["time"], run.wave["v(out)"]
    middle = out[(time > 0.5e-9) & (time < 0.7e-9)]
    expected = (cm - cx) * slope * resistance
    assert np.all(np.abs(middle - expected) < 0.01 * abs(expected))
    assert abs(out[time > 1.15e-9][-1]) < 0.05 * abs(expected)
