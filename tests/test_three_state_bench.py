# ----------------------------------------------------------------------
# test_three_state_bench.py  The bench of ebufn_2 that signoff runs
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from coxtalk import three_state_bench as bench
from coxtalk import timed

ROOT  = Path(__file__).resolve().parent.parent
TT    = ROOT / "lib" / "tt_025C_1v80"
EBUFN = TT / "sky130_fd_sc_hd__ebufn_2.lib"
VDD   = 1.8
PORTS = "A TE_B VGND VNB VPB VPWR Z"


def signoff_env(tmp_path, **changes):
    """The variables signoff sets, with a header and a netlist that exist."""
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n.temp 25\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {bench.CELL} {PORTS}\n.ends\n")
    env = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_025C_1v80",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    env.update(changes)
    return {name: value for name, value in env.items() if value is not None}


# ----------------------------------------------------------------------
# What signoff gives
# ----------------------------------------------------------------------

def test_environment_read(tmp_path):
    found = bench.environment(signoff_env(tmp_path))
    assert (found["SIGNOFF_VDD"], found["SIGNOFF_TEMP"]) == (1.8, 25.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST not set"):
        bench.environment(signoff_env(tmp_path, SIGNOFF_NETLIST=None))
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST .* not found"):
        bench.environment(signoff_env(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    env = signoff_env(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert bench.main(["--lib", str(ROOT / "lib")], env) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "none.spice not found" in captured.err


def test_garbled_supply_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="SIGNOFF_VDD '1v8' is no number"):
        bench.environment(signoff_env(tmp_path, SIGNOFF_VDD="1v8"))


def test_missing_library_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no library of .* at corner ss_100C_1v60"):
        bench.library_of(ROOT / "lib", "ss_100C_1v60")


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_CORNER", "ff_n40C_1v95", "is of corner tt_025C_1v80"),
    ("SIGNOFF_VDD", "1.6", "has vdd 1.8, signoff runs 1.6"),
    ("SIGNOFF_TEMP", "100", "has temp 25, signoff runs 100"),
])
def test_library_of_another_corner_fails(tmp_path, name, value, message):
    found = bench.environment(signoff_env(tmp_path, **{name: value}))
    with pytest.raises(bench.BenchError, match=message):
        bench.condition_of(EBUFN, found)


def test_condition_of_committed_library(tmp_path):
    condition = bench.condition_of(EBUFN, bench.environment(signoff_env(tmp_path)))
    assert condition.vdd == VDD


# ----------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------

def levels_of(shift):
    return [bench.expected_level(*vector) * VDD + shift for vector in bench.VECTORS]


def test_vectors_cover_both_pulls_and_levels():
    assert len(set(bench.VECTORS)) == 8
    assert bench.expected_level(1, 0, 0) == 1 and bench.expected_level(0, 0, 1) == 0
    assert bench.expected_level(1, 1, 0) == 0 and bench.expected_level(0, 1, 1) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_function_limit(sign):
    assert not bench.function_misses(levels_of(sign * (0.1 * VDD - 1e-4)), VDD)
    missed = bench.function_misses(levels_of(sign * (0.1 * VDD + 1e-4)), VDD)
    assert len(missed) == 8


def test_driven_output_that_follows_the_pull_misses():
    levels = levels_of(0.0)
    driven_low_pulled_high = bench.VECTORS.index((0, 0, 1))
    levels[driven_low_pulled_high] = VDD
    assert bench.function_misses(levels, VDD) == [((0, 0, 1), VDD)]


def test_function_of_too_few_levels_fails():
    with pytest.raises(bench.BenchError, match="7 levels of Z for 8 vectors"):
        bench.function_misses(levels_of(0.0)[:7], VDD)


@pytest.mark.parametrize("text, message", [
    ("z_0 = 1.8\n", "0 values of z_1"),
    ("z_0 = 1.8\nz_1 = 0\nz_1 = 0\n", "2 values of z_1"),
    ("z_0 = 1.8\nz_1 = nan(ind)\n", "z_1 = 'nan"),
], ids=["missing", "twice", "garbled"])
def test_garbled_print_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.printed(text, "z", 2)


def test_printed_values_read():
    assert bench.printed("z_1 = 1.5e-03\nz_0 =  1.799e+00\n", "z", 2) == [1.799, 0.0015]


def test_function_deck(tmp_path):
    found = signoff_env(tmp_path)
    text = bench.function_deck(found["SIGNOFF_NETLIST"], found["SIGNOFF_HEADER"], VDD)
    assert f'.include "{tmp_path / "header.spice"}"' in text and ".lib" not in text
    assert f"XDUT a te_b 0 0 vpwr vpwr z {bench.CELL}" in text
    assert "RPULL z pull 1e+06" in text
    assert text.count(" op\n") + text.count("\nop\n") == 8
    assert "alter VA dc=1.8\nalter VTE dc=1.8\nalter VPULL dc=0\nop\nlet z_6 = v(z)" in text


# ----------------------------------------------------------------------
# Z capacitance
# ----------------------------------------------------------------------

def test_charge_over_swing_by_hand():
    levels = bench.bias_levels(VDD)
    assert bench.charge_over_swing(np.full(bench.BIAS_POINTS, 4e-15), VDD) == \
        pytest.approx(0.004, rel=1e-12)
    # 3 fF at 0 V rising to 5 fF at the supply holds 4 fF over the swing
    assert bench.charge_over_swing(3e-15 + 2e-15 * levels / VDD, VDD) == \
        pytest.approx(0.004, rel=1e-12)


@pytest.mark.parametrize("values, message", [
    (np.full(bench.BIAS_POINTS - 1, 4e-15), "36 capacitances for 37 levels"),
    (np.concatenate([[-1e-16], np.full(bench.BIAS_POINTS - 1, 4e-15)]), "not positive"),
], ids=["short", "negative"])
def test_bad_capacitances_fail(values, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.charge_over_swing(values, VDD)


def test_capacitance_of_plain_capacitors_against_hand(tmp_path):
    """A cell of two linear capacitors on Z, 2.5 fF to ground and 1 fF to the supply,
    holds 3.5 fF over the swing at either level of A."""
    found = signoff_env(tmp_path)
    Path(found["SIGNOFF_NETLIST"]).write_text(
        f".subckt {bench.CELL} {PORTS}\nC1 Z VGND 2.5f\nC2 Z VPWR 1f\nR1 A VGND 1meg\n"
        f"R2 TE_B VGND 1meg\n.ends\n")
    ratios = bench.capacitance_ratios(found["SIGNOFF_NETLIST"], found["SIGNOFF_HEADER"], VDD,
                                      0.0035, tmp_path / "run")
    assert ratios == pytest.approx([1.0, 1.0], rel=1e-3)
    doubled = bench.capacitance_ratios(found["SIGNOFF_NETLIST"], found["SIGNOFF_HEADER"], VDD,
                                       0.007, tmp_path / "run")
    assert doubled == pytest.approx([0.5, 0.5], rel=1e-3)


# ----------------------------------------------------------------------
# Table entries
# ----------------------------------------------------------------------

def test_grid_and_between():
    points = bench.grid_and_between([0.01, 0.1], [1.0, 2.0, 4.0])
    assert points[:6] == [(0.01, 1.0), (0.01, 2.0), (0.01, 4.0), (0.1, 1.0), (0.1, 2.0),
                          (0.1, 4.0)]
    assert points[6:] == [(0.055, 1.5), (0.055, 3.0)]


def test_table_points_of_committed_library():
    entry = bench.ENTRIES["a_to_z_share"][0]
    points = bench.table_points(EBUFN, entry)
    index_1, index_2, _ = timed.own_table(EBUFN, bench.CELL, "Z", "combinational", "cell_rise",
                                          "A")
    grid = len(index_1) * len(index_2)
    assert len(points["cell_rise"]) == grid + (len(index_1) - 1) * (len(index_2) - 1)
    last = (0.5 * (index_1[-2] + index_1[-1]), 0.5 * (index_2[-2] + index_2[-1]))
    assert last in points["cell_rise"]
    assert all(tin not in index_1 and index not in index_2
               for tin, index in points["cell_rise"][grid:])


@pytest.mark.parametrize("sign", [1, -1])
def test_entry_share_limit_in_percent_and_in_ps(sign):
    # 5% of 0.2 ns is 10 ps, above the 2 ps floor
    assert bench.entry_share(0.2 + sign * 0.00999, 0.2) < 1
    assert bench.entry_share(0.2 + sign * 0.01001, 0.2) > 1
    # 5% of 0.02 ns is 1 ps, below the 2 ps floor
    assert bench.entry_share(0.02 + sign * 0.00199, 0.02) < 1
    assert bench.entry_share(0.02 + sign * 0.00201, 0.02) > 1


def test_entry_share_of_no_delay_fails():
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.entry_share(0.1, 0.0)


def test_worst_in_both_orders():
    low, high = ("cell_rise", 0.3), ("rise_transition", 0.7)
    assert bench.worst([low, high]) == high
    assert bench.worst([high, low]) == high


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no entry compared"):
        bench.worst([])


def test_settle_follows_the_tables():
    entry = bench.ENTRIES["a_to_z_share"][0]
    light = bench.settle_of(EBUFN, entry, 0.01, 0.005003)
    heavy = bench.settle_of(EBUFN, entry, 1.5, 0.12994)
    assert light == timed.SETTLE_NS
    delay = timed.table_value(EBUFN, entry, "cell_rise", 1.5, 0.12994)
    slew = timed.table_value(EBUFN, entry, "rise_transition", 1.5, 0.12994)
    assert heavy == pytest.approx(bench.SETTLE_TIMES * (delay + slew))
    assert heavy < timed.MAX_SETTLE_NS


def test_unknown_port_fails():
    with pytest.raises(bench.BenchError, match="port EN is neither"):
        bench.instance_line(["A", "EN", "VGND", "Z"], {"A": "a", "Z": "z"})


# ----------------------------------------------------------------------
# The configuration that runs the bench
# ----------------------------------------------------------------------

def test_spec_rows_name_the_figures_that_the_bench_prints():
    config = tomllib.loads((ROOT / "signoff" / "coxtalk.toml").read_text())
    benches = [entry for entry in config["bench"] if entry.get("cell") == bench.CELL]
    assert len(benches) == 1 and "coxtalk.three_state_bench" in benches[0]["command"]
    name = benches[0]["name"]
    cells = [entry for entry in config["cell"] if entry["name"] == bench.CELL]
    assert len(cells) == 1 and cells[0]["bench"] == name
    figures = {row["figure"].split(".", 1)[1] for row in config["spec"]
               if row["figure"].startswith(f"{name}.")}
    assert figures == {"function_misses", *bench.ENTRIES, "z_capacitance_ratio"}


def test_spec_rows_hold_the_limits():
    """Function: no miss; tables: the whole allowance; capacitance: signoff's factor of
    1.35 each way, the lower bound not below 1/1.35."""
    config = tomllib.loads((ROOT / "signoff" / "coxtalk.toml").read_text())
    bounds = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
              for row in config["spec"] if row["figure"].startswith("ebufn_2.")}
    assert bounds["function_misses"] == (None, 0)
    assert bounds["a_to_z_share"] == bounds["enable_share"] == (None, 1)
    low, high = bounds["z_capacitance_ratio"]
    assert high == 1.35 and 1 / 1.35 <= low < 1 / 1.35 + 1e-6
    for row in config["spec"]:
        if row["figure"].startswith("ebufn_2."):
            assert row["corners"] == ["tt_025C_1v80"] and not row.get("stretch")
