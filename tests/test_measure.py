# ----------------------------------------------------------------------
# test_measure.py  Crossings, delay, slew and charge against hand values
# ----------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from coxtalk.measure import (MeasureError, arc_point, check_log, crossings, pin_capacitance,
                             read_wrdata)

CASES = Path(__file__).parent / "cases"
LIMITS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
VDD = 1.8


def simulate(deck, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    shutil.copy(CASES / "measure" / deck, tmp_path / deck)
    log = tmp_path / (deck + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=120).returncode
    assert status == 0, log.read_text()
    return log


# ----------------------------------------------------------------------
# RC step against ln 2 RC and ln 4 RC
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def rc_wave(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    check_log(simulate("rc_step.sp", folder))
    return read_wrdata(folder / "rc_step.txt")


@pytest.mark.parametrize("prefix, edge", [("r", "rise"), ("f", "fall")])
def test_rc_delay_and_transition(rc_wave, prefix, edge):
    rc = 1e3 * 100e-15
    point = arc_point(rc_wave, f"v(a{prefix})", f"v(y{prefix})", f"i(v{edge})", VDD, edge, edge,
                      LIMITS)
    assert point.delay == pytest.approx(math.log(2) * rc, rel=0.01)
    assert point.transition == pytest.approx(math.log(4) * rc, rel=0.01)
    assert point.crossings == 1


def test_rc_wrong_output_edge_fails(rc_wave):
    with pytest.raises(MeasureError):
        arc_point(rc_wave, "v(ar)", "v(yr)", "i(vrise)", VDD, "rise", "fall", LIMITS)


# ----------------------------------------------------------------------
# Charge on a plain capacitor
# ----------------------------------------------------------------------

@pytest.mark.parametrize("prefix, edge", [("r", "rise"), ("f", "fall")])
def test_plain_capacitor(tmp_path, prefix, edge):
    check_log(simulate("plain_cap.sp", tmp_path))
    wave = read_wrdata(tmp_path / "plain_cap.txt")
    charge = float(np.trapezoid(wave[f"i(v{edge})"], wave["time"]))
    assert pin_capacitance(charge, VDD) == pytest.approx(2.5e-15, rel=0.005)


def test_capacitance_of_no_swing_fails():
    with pytest.raises(MeasureError):
        pin_capacitance(1e-15, 0.0)


# ----------------------------------------------------------------------
# Failures that must stop a run
# ----------------------------------------------------------------------

def test_failed_measure_in_log(tmp_path):
    log = simulate("failed_measure.sp", tmp_path)
    with pytest.raises(MeasureError, match="failed|rror"):
        check_log(log)


def test_clean_log_passes(tmp_path):
    check_log(simulate("rc_step.sp", tmp_path))


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        check_log(tmp_path / "none.log")


def test_log_of_something_else(tmp_path):
    (tmp_path / "other.log").write_text("make: nothing to be done\n")
    with pytest.raises(MeasureError, match="not an ngspice log"):
        check_log(tmp_path / "other.log")


def test_output_with_no_crossing_fails():
    time = np.linspace(0, 1e-9, 101)
    wave = {"time": time, "v(a)": np.clip(time / 0.2e-9, 0, 1) * VDD,
            "v(y)": np.full_like(time, VDD), "i(vin)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        arc_point(wave, "v(a)", "v(y)", "i(vin)", VDD, "rise", "fall", LIMITS, settle=2.0)


def test_output_not_settled_fails():
    time = np.linspace(0, 1e-9, 101)
    wave = {"time": time, "v(a)": np.clip(time / 0.2e-9, 0, 1) * VDD,
            "v(y)": VDD * (1 - 0.5 * np.clip(time / 0.5e-9, 0, 1)), "i(vin)": np.zeros_like(time)}
    with pytest.raises(MeasureError, match="not settled"):
        arc_point(wave, "v(a)", "v(y)", "i(vin)", VDD, "rise", "fall", LIMITS)


def test_last_crossing_is_taken():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert crossings(time, value, 0.5, "rise") == [0.5, 2.5]
    assert crossings(time, value, 0.5, "fall") == [1.5]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n", "time v(a)\n0 1\n1 x\n", "",
                                  "time v(a)\n0 1\n2 1\n1 1\n"])
def test_garbled_waveform(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_missing_waveform(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.txt")


# ----------------------------------------------------------------------
# Output settle check at 1.8 V: 2% of the supply is 36 mV
# ----------------------------------------------------------------------

def ramp_to(end_offset, output_edge):
    """Output that swings from one rail and stops end_offset volts short of the other."""
    time = np.linspace(0, 1e-9, 1001)
    share = np.clip((time - 0.2e-9) / 0.4e-9, 0, 1)
    swing = VDD - end_offset
    vout = swing * share if output_edge == "rise" else VDD - swing * share
    vin = np.clip(time / 0.2e-9, 0, 1) * VDD
    return {"time": time, "v(a)": vin if output_edge == "fall" else VDD - vin,
            "v(y)": vout, "i(vin)": np.zeros_like(time)}


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_settle_check_just_inside_the_limit(output_edge):
    input_edge = "rise" if output_edge == "fall" else "fall"
    point = arc_point(ramp_to(0.035, output_edge), "v(a)", "v(y)", "i(vin)", VDD, input_edge,
                      output_edge, LIMITS, settle=0.02)
    assert point.crossings == 1


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_settle_check_just_past_the_limit(output_edge):
    input_edge = "rise" if output_edge == "fall" else "fall"
    with pytest.raises(MeasureError, match="not settled"):
        arc_point(ramp_to(0.037, output_edge), "v(a)", "v(y)", "i(vin)", VDD, input_edge,
                  output_edge, LIMITS, settle=0.02)
