# ----------------------------------------------------------------------
# test_liberty_clocked.py  Flip-flop and three-state groups in the writer
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from coxtalk.libread import read_header
from coxtalk.liberty import (CellResult, InputPin, OutputPin, Timing, library_text, merge_written,
                             split_written, write_library)

HEADER = read_header(Path(__file__).parent / "cases" / "libread" / "tiny.lib")
PG     = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
SLEWS  = [0.01, 0.5, 1.5]
LOADS  = [0.0005, 0.05, 0.2]


def grid(base):
    return [[base + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]


def delay_tables(base):
    return {"cell_rise": (SLEWS, LOADS, grid(base)), "rise_transition": (SLEWS, LOADS, grid(base / 2)),
            "cell_fall": (SLEWS, LOADS, grid(base + 0.02)),
            "fall_transition": (SLEWS, LOADS, grid(base / 3))}


def flop():
    pulse = Timing(related="CLK", sense="", timing_type="min_pulse_width",
                   tables={"rise_constraint": (SLEWS, [], [0.20, 0.25, 0.40]),
                           "fall_constraint": (SLEWS, [], [0.15, 0.22, 0.35])})
    setup = Timing(related="CLK", sense="", timing_type="setup_rising",
                   tables={"rise_constraint": (SLEWS, SLEWS, grid(0.05)),
                           "fall_constraint": (SLEWS, SLEWS, grid(0.12))})
    clock = InputPin("CLK", 0.0017, 0.0018, 1.5, clock=True, timings=[pulse])
    data = InputPin("D", 0.0016, 0.0017, 1.5, timings=[setup])
    q = OutputPin("Q", "IQ", 0.2, 1.5,
                  timings=[Timing("CLK", "non_unate", "rising_edge", tables=delay_tables(0.3))])
    return CellResult("sky130_fd_sc_hd__dfxtp_1", 20.02, PG, [clock, data], [q],
                      ff=(("IQ", "IQ_N"), "CLK", "D"))


def buffer():
    disable = delay_tables(0.08)
    disable["rise_transition"] = ((), (), 0.0512)
    disable["fall_transition"] = ((), (), 0.0433)
    z = OutputPin("Z", "A", 0.3, 1.5, three_state="TE_B", capacitance=0.0025, timings=[
        Timing("A", "positive_unate", tables=delay_tables(0.1)),
        Timing("TE_B", "negative_unate", "three_state_enable", tables=delay_tables(0.12)),
        Timing("TE_B", "positive_unate", "three_state_disable", tables=disable)])
    inputs = [InputPin("A", 0.0018, 0.0017, 1.5), InputPin("TE_B", 0.0034, 0.0032, 1.5)]
    return CellResult("sky130_fd_sc_hd__ebufn_2", 11.26, PG, inputs, [z])


@pytest.fixture(scope="module")
def text():
    return library_text("clocked_tt", HEADER, [flop(), buffer()])


def templates(text):
    return dict(re.findall(r'lu_table_template \("(\S+)"\) \{(.*?)\n    \}', text, re.DOTALL))


# ----------------------------------------------------------------------
# Text of the groups
# ----------------------------------------------------------------------

def test_flop_groups(text):
    assert ('ff ("IQ", "IQ_N") {\n            clocked_on : "CLK";\n'
            '            next_state : "D";\n        }') in text
    clock = text[text.index('pin ("CLK")'):text.index('pin ("D")')]
    assert 'clock : "true";' in clock and 'timing_type : "min_pulse_width";' in clock
    assert text.count('clock : "true";') == 1
    assert 'timing_type : "setup_rising";' in text and 'timing_type : "rising_edge";' in text


def test_constraint_and_pulse_templates(text):
    found = templates(text)
    constraint, pulse = found["coxtalk_constraint_3x3"], found["coxtalk_pulse_3"]
    assert 'variable_1 : "related_pin_transition";' in constraint
    assert 'variable_2 : "constrained_pin_transition";' in constraint
    assert 'variable_1 : "related_pin_transition";' in pulse
    assert "variable_2" not in pulse and "index_2" not in pulse
    assert 'variable_1 : "input_net_transition";' in found["coxtalk_delay_3x3"]
    assert "scalar" not in found


def test_three_state_output(text):
    z = text[text.index('pin ("Z")'):]
    assert 'three_state : "TE_B";' in z and "capacitance : 0.002500;" in z
    disable = z[z.index('timing_type : "three_state_disable";'):]
    assert re.search(r'rise_transition \("scalar"\) \{\s*values \("0\.051200"\);\s*\}', disable)
    assert re.search(r'fall_transition \("scalar"\) \{\s*values \("0\.043300"\);\s*\}', disable)
    assert 'cell_rise ("coxtalk_delay_3x3")' in disable


# ----------------------------------------------------------------------
# Written file through the merge and OpenSTA
# ----------------------------------------------------------------------

@pytest.fixture
def written(tmp_path):
    return write_library(tmp_path / "clocked_tt.lib", "clocked_tt", HEADER, [flop(), buffer()],
                         banner="/* clocked test library */")


def test_written_file_splits_and_merges(written):
    _, maps, found, cells = split_written(written)
    assert [name for name, _ in cells] == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__ebufn_2"]
    assert {"coxtalk_constraint_3x3", "coxtalk_pulse_3", "coxtalk_delay_3x3"} == set(found)
    assert len(maps) == 4
    merged = merge_written([str(written)], "merged")
    assert merged.count("{") == merged.count("}")
    assert 'rise_transition ("scalar")' in merged


def test_opensta_reads_written_file(written, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA sta not found on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n"
                      "puts \"cells [llength [get_lib_cells clocked_tt/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "cells 2" in output, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


# ----------------------------------------------------------------------
# Pulse width table of one axis read back
# ----------------------------------------------------------------------

DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def own(tmp_path):
    return write_library(tmp_path / "coxtalk_tt.lib", "coxtalk_tt", HEADER, [flop()],
                         banner="/* pulse width test library */")


def test_pulse_width_table_read_back(own):
    from coxtalk.libread import own_table

    assert own_table(own, DFF, "CLK", "min_pulse_width", "rise_constraint") == \
        (tuple(SLEWS), (), ((0.20, 0.25, 0.40),))
    assert own_table(own, DFF, "CLK", "min_pulse_width", "fall_constraint") == \
        (tuple(SLEWS), (), ((0.15, 0.22, 0.35),))
    index_1, index_2, rows = own_table(own, DFF, "D", "setup_rising", "fall_constraint", "CLK")
    assert (index_1, index_2) == (tuple(SLEWS), tuple(SLEWS))
    assert rows == tuple(tuple(pytest.approx(value) for value in row) for row in grid(0.12))


def test_own_table_refuses_other_libraries_and_bad_values(own, tmp_path):
    from coxtalk.libread import LibertyError, own_table

    with pytest.raises(LibertyError, match="'tiny_tt' was not written by coxtalk"):
        own_table(Path(__file__).parent / "cases" / "libread" / "tiny.lib", "tiny_nand2", "Y",
                  "combinational", "cell_rise")
    text = own.read_text()
    assert '"0.200000, 0.250000, 0.400000"' in text
    short = tmp_path / "short" / "coxtalk_tt.lib"
    short.parent.mkdir()
    short.write_text(text.replace('"0.200000, 0.250000, 0.400000"', '"0.200000, 0.250000"'))
    with pytest.raises(LibertyError, match="values hold 2 entries where the indices give 1 by 3"):
        own_table(short, DFF, "CLK", "min_pulse_width", "rise_constraint")
    with pytest.raises(LibertyError, match="0 min_pulse_width cell_rise tables"):
        own_table(own, DFF, "CLK", "min_pulse_width", "cell_rise")


def test_opensta_reads_pulse_width_between_points(own, tmp_path):
    """Required widths at a 1.0 ns clock slew, halfway between the table's last two points."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA sta not found on PATH")
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (clk, d, q);\n  input clk, d;\n  output q;\n"
                       f"  {DFF} r (.CLK(clk), .D(d), .Q(q));\nendmodule\n")
    script = tmp_path / "pulse.tcl"
    report = "set_propagated_clock [all_clocks]\nreport_check_types -min_pulse_width -verbose -digits 4\n"
    script.write_text(f"read_liberty {own}\nread_verilog {netlist}\nlink_design top\n"
                      "set_input_transition 1.0 [get_ports clk]\n"
                      "create_clock -name clk -period 10 -waveform {0 0.1} [get_ports clk]\n" + report +
                      "create_clock -name clk -period 10 -waveform {0 9.9} [get_ports clk]\n" + report)
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    found = re.findall(r"(\d+\.\d+)\s+required pulse width \((high|low)\)", output)
    assert found == [("0.3250", "high"), ("0.2850", "low")], output
