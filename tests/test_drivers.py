# ----------------------------------------------------------------------
# test_drivers.py  Holders of quiet victims, weakest states, driver files
# ----------------------------------------------------------------------

import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from coxtalk.drivers import (RAIL_LIMIT_V, TIE_SHARE, Bench, DriverError, Hold, Holder, bench_of,
                             charge_capacitance, flip_flop_holds, holders_of, holding_currents,
                             holding_states, internal_nodes, main, read_driver_file, small_signal,
                             store, sweep, sweep_voltages, weakest, write_driver_file,
                             zero_current_voltage)
from coxtalk.extract import extract_cell
from coxtalk.kit import Kit
from coxtalk.libread import KitCell, Pin, read_cell
from coxtalk.stimulus import ACCURACY

CASES  = Path(__file__).parent / "cases" / "drivers"
TT     = "tt_025C_1v80"
VDD    = 1.8
NAND3  = "sky130_fd_sc_hd__nand3_1"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

def made_up(level="high", offset=0.0, voltages=None, output="Y", stored=None, clock=""):
    """Saturating holder whose rail sits offset volts from its supply rail."""
    voltages = sweep_voltages(VDD) if voltages is None else np.asarray(voltages)
    rail = (VDD if level == "high" else 0.0) + offset
    currents = 2e-4 * np.tanh((rail - voltages) / 0.3) + 1e-6 * (rail - voltages) ** 2
    state = (("A", level == "low"), ("B", True))
    return Holder(cell="sky130_fd_sc_hd__nand2_1", output=output, level=level, state=state,
                  stored=stored, clock=clock, vdd=VDD, voltages=voltages, currents=currents,
                  capacitance=2.5e-15 if level == "high" else 2.1e-15,
                  rail=zero_current_voltage(voltages, currents, "made up"))


@pytest.fixture(scope="module")
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    return Kit()


@pytest.fixture(scope="module")
def nand3(kit, tmp_path_factory):
    netlist = extract_cell("nand3_1", tmp_path_factory.mktemp("extracted"))
    kit_cell = read_cell(kit.liberty(TT), NAND3)
    return netlist, kit_cell, bench_of(kit_cell, TT, netlist, kit)


@pytest.fixture(scope="module")
def nand3_holders(nand3, tmp_path_factory):
    netlist, _, _ = nand3
    holders = holders_of("nand3_1", TT, netlist, tmp_path_factory.mktemp("runs"))
    return {holder.level: holder for holder in holders}


@pytest.fixture(scope="module")
def sdfxtp(kit, tmp_path_factory):
    netlist = extract_cell("sdfxtp_1", tmp_path_factory.mktemp("extracted"))
    kit_cell = read_cell(kit.liberty(TT), SDFXTP)
    return netlist, kit_cell, bench_of(kit_cell, TT, netlist, kit)


# ----------------------------------------------------------------------
# Weakest state
# ----------------------------------------------------------------------

def test_nand3_1_weakest_high_is_one_pmos(nand3, tmp_path):
    _, kit_cell, bench = nand3
    states = holding_states(kit_cell, "Y", "high")
    currents = holding_currents(bench, [("Y", state) for state in states], tmp_path)
    state, current = weakest(list(zip(states, currents)))
    assert state == (("A", False), ("B", True), ("C", True))

    all_low = currents[states.index((("A", False), ("B", False), ("C", False)))]
    assert 0.25 < current / all_low < 0.45


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_weakest_unequal_in_both_orders(sign):
    strong, weak = (("A", False),), (("A", True),)
    assert weakest({strong: sign * 3e-4, weak: sign * 1e-4}) == (weak, sign * 1e-4)
    assert weakest({weak: sign * 1e-4, strong: sign * 3e-4}) == (weak, sign * 1e-4)


def test_weakest_tie_keeps_first_and_just_past_it_the_smaller():
    first, second = (("A", False),), (("A", True),)
    inside = 1e-4 * (1 + 0.5 * TIE_SHARE)
    assert weakest([(first, inside), (second, 1e-4)])[0] == first
    assert weakest([(second, 1e-4), (first, inside)])[0] == second

    past = 1e-4 * (1 + 2 * TIE_SHARE)
    assert weakest([(first, past), (second, 1e-4)])[0] == second
    assert weakest([(second, 1e-4), (first, past)])[0] == second


@pytest.mark.parametrize("currents, message", [
    ({}, "no states"),
    ({"s1": "1e-4"}, "non-number"),
    ({"s1": None}, "non-number"),
    ({"s1": True}, "non-number"),
    ({"s1": math.nan}, "current of nan"),
    ({"s1": math.inf}, "current of inf"),
    ({"s1": 0.0}, "current of 0.0"),
    ({"s1": 1e-4, "s2": -2e-4}, "both signs"),
])
def test_weakest_garbled(currents, message):
    with pytest.raises(DriverError, match=message):
        weakest(currents)


# ----------------------------------------------------------------------
# Holding states
# ----------------------------------------------------------------------

def one_output_cell(function, three_state=None):
    pins = {name: Pin(name, "input", None, None, None, None, ()) for name in ("A", "B")}
    pins["Y"] = Pin("Y", "output", function, three_state, None, None, ())
    return KitCell(name="sky130_fd_sc_hd__made_1", pins=pins, pg_pins=(), ff=None,
                   statetable=False)


def test_no_holding_state_fails():
    with pytest.raises(DriverError, match="made_1: no input state holds Y low"):
        holding_states(one_output_cell("(A&B) | !(A&B)"), "Y", "low")
    with pytest.raises(DriverError, match="never enables Y"):
        holding_states(one_output_cell("(A&B)", three_state="1"), "Y", "high")
    with pytest.raises(DriverError, match="inputs B are in neither"):
        holding_states(one_output_cell("(A)"), "Y", "high")


def test_three_state_holds_only_enabled(kit):
    kit_cell = read_cell(kit.liberty(TT), "sky130_fd_sc_hd__ebufn_2")
    assert holding_states(kit_cell, "Z", "high") == [(("A", True), ("TE_B", False))]
    assert holding_states(kit_cell, "Z", "low") == [(("A", False), ("TE_B", False))]


def test_flip_flop_holds(kit):
    kit_cell = read_cell(kit.liberty(TT), SDFXTP)
    holds = flip_flop_holds(kit_cell, "Q")
    found = [(hold.level, hold.clock, hold.stored, hold.state) for hold in holds]
    assert found == [
        ("high", "low",  1, (("CLK", False), ("D", True),  ("SCD", False), ("SCE", False))),
        ("high", "high", 1, (("CLK", True),  ("D", True),  ("SCD", False), ("SCE", False))),
        ("low",  "low",  0, (("CLK", False), ("D", False), ("SCD", False), ("SCE", False))),
        ("low",  "high", 0, (("CLK", True),  ("D", False), ("SCD", False), ("SCE", False))),
    ]


def test_internal_nodes_and_an_unread_line(tmp_path):
    text = (CASES / "nand2_1_source_inside.spice").read_text()
    cell = "sky130_fd_sc_hd__nand2_1"
    with pytest.raises(DriverError, match="not read: V0 a_1 VGND 0"):
        internal_nodes(CASES / "nand2_1_source_inside.spice", cell)
    plain = tmp_path / "plain.spice"
    plain.write_text(text.replace("V0 a_1 VGND 0\n", ""))
    assert internal_nodes(plain, cell) == ["a_1"]


# ----------------------------------------------------------------------
# Holder table
# ----------------------------------------------------------------------

def test_interpolation_off_grid_and_in_the_last_interval():
    holder = made_up()
    voltages, currents = holder.voltages, holder.currents
    assert len(set(currents)) == len(currents)

    inside = 0.9 + 0.3 * 0.005
    expected = currents[280] + 0.3 * (currents[281] - currents[280])
    assert holder.current(inside) == pytest.approx(expected, rel=1e-12)
    last = voltages[-1] - 0.25 * 0.005
    expected = currents[-1] - 0.25 * (currents[-1] - currents[-2])
    assert holder.current(last) == pytest.approx(expected, rel=1e-12)

    slopes = np.diff(currents) / np.diff(voltages)
    assert holder.slope(inside) == slopes[280]
    assert holder.slope(voltages[280]) == slopes[280]
    assert holder.slope(voltages[-1]) == slopes[-1]
    assert holder.slope(last) == slopes[-1]
    assert np.array_equal(holder.slope(np.array([inside, last])), [slopes[280], slopes[-1]])
    assert holder.current(np.array([inside, last])).shape == (2,)


@pytest.mark.parametrize("volts", [-0.5 - 1e-6, VDD + 0.5 + 1e-6, math.nan])
def test_interpolation_outside_the_table_fails(volts):
    holder = made_up()
    for function in (holder.current, holder.slope):
        with pytest.raises(DriverError, match="outside its table"):
            function(volts)


@pytest.mark.parametrize("level", ["high", "low"])
def test_rail_limit(level):
    sign = -1 if level == "high" else 1
    holder = made_up(level, offset=sign * (RAIL_LIMIT_V - 1e-4))
    assert abs(holder.rail - holder.nominal_rail) < RAIL_LIMIT_V
    with pytest.raises(DriverError, match=rf"nand2_1 Y held {level}: zero current at .* "
                                          rf"10\.1 mV from its rail"):
        made_up(level, offset=sign * (RAIL_LIMIT_V + 1e-4))


def test_zero_crossing_garbled():
    voltages = np.array([0.0, 0.5, 1.0, 1.5])
    with pytest.raises(DriverError, match="never changes sign"):
        zero_current_voltage(voltages, np.array([1.0, 2.0, 3.0, 4.0]), "case")
    with pytest.raises(DriverError, match="more than once"):
        zero_current_voltage(voltages, np.array([1.0, -1.0, 1.0, -1.0]), "case")
    with pytest.raises(DriverError, match="zero from 0.5 to 1 V"):
        zero_current_voltage(voltages, np.array([1.0, 0.0, 0.0, -1.0]), "case")
    assert zero_current_voltage(voltages, np.array([1.0, 0.0, -1.0, -2.0]), "case") == 0.5
    assert zero_current_voltage(voltages, np.array([3.0, 1.0, -3.0, -4.0]), "case") == 0.625


# ----------------------------------------------------------------------
# nand3_1 holders against ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("level", ["high", "low"])
def test_nand3_1_holder_at_its_rail(nand3, nand3_holders, level, tmp_path):
    _, _, bench = nand3
    holder = nand3_holders[level]
    assert holder.current(holder.rail) == pytest.approx(0.0, abs=float(ACCURACY["abstol"]))
    below, above = holder.current(holder.rail - 0.05), holder.current(holder.rail + 0.05)
    assert below > 0 > above
    assert abs(holder.rail - holder.nominal_rail) <= RAIL_LIMIT_V
    assert (holder.current_at_half > 0) == (level == "high")

    (rows,) = small_signal(bench, [Hold("Y", level, holder.state)], [[holder.rail]], tmp_path)
    conductance = rows[0, 1]
    assert conductance > 0
    assert holder.conductance_at_rail == pytest.approx(conductance, rel=0.05)


def test_nand3_1_holders_states(nand3_holders):
    assert nand3_holders["high"].state == (("A", False), ("B", True), ("C", True))
    assert nand3_holders["low"].state == (("A", True), ("B", True), ("C", True))
    for holder in nand3_holders.values():
        assert holder.stored is None and holder.clock == ""
        assert 0 < holder.capacitance < 20e-15


# ----------------------------------------------------------------------
# sdfxtp_1 holders
# ----------------------------------------------------------------------

def test_sdfxtp_1_tables_cross_zero_at_the_rails(sdfxtp, tmp_path):
    netlist, _, _ = sdfxtp
    holders = {holder.level: holder for holder in holders_of("sdfxtp_1", TT, netlist, tmp_path)}
    assert sorted(holders) == ["high", "low"]
    assert abs(holders["high"].rail - VDD) <= RAIL_LIMIT_V
    assert abs(holders["low"].rail) <= RAIL_LIMIT_V
    assert (holders["high"].stored, holders["low"].stored) == (1, 0)
    assert {holder.clock for holder in holders.values()} <= {"low", "high"}


def test_sdfxtp_1_wrong_bit_nodeset_fails(sdfxtp, tmp_path):
    _, kit_cell, bench = sdfxtp
    holds = {(hold.level, hold.clock): hold for hold in flip_flop_holds(kit_cell, "Q")}
    (zero,) = store(bench, [holds[("low", "low")]], tmp_path / "store")
    wrong = replace(holds[("high", "low")], nodesets=zero)
    with pytest.raises(DriverError, match=r"sdfxtp_1 Q held high: zero current at .* mV from its "
                                          r"rail at 1\.8 V \(limit 10 mV\)"):
        sweep(bench, [wrong], tmp_path / "sweep")


# ----------------------------------------------------------------------
# Capacitance against the charge of a ramp
# ----------------------------------------------------------------------

CHARGE_SHARE = 0.05


@pytest.mark.parametrize("level", ["high", "low"])
def test_nand3_1_capacitance_against_charge(nand3, nand3_holders, level, tmp_path):
    _, _, bench = nand3
    holder = nand3_holders[level]
    charge = charge_capacitance(bench, Hold("Y", level, holder.state), holder, tmp_path)
    assert charge == pytest.approx(holder.capacitance, rel=CHARGE_SHARE)


def test_sdfxtp_1_low_capacitance_against_charge(sdfxtp, tmp_path):
    netlist, kit_cell, bench = sdfxtp
    holders = holders_of("sdfxtp_1", TT, netlist, tmp_path / "holders")
    (holder,) = [holder for holder in holders if holder.level == "low"]

    holds = [hold for hold in flip_flop_holds(kit_cell, "Q") if hold.level == "low"]
    nodesets = store(bench, holds, tmp_path / "store")
    (hold,) = [replace(hold, nodesets=found) for hold, found in zip(holds, nodesets)
               if hold.clock == holder.clock]
    charge = charge_capacitance(bench, hold, holder, tmp_path / "charge")
    assert charge == pytest.approx(holder.capacitance, rel=CHARGE_SHARE)


def made_up_bench():
    return Bench(cell="sky130_fd_sc_hd__nand2_1", netlist="none.spice", ports=(), pg_types=(),
                 outputs=("Y",), corner=TT, models="none", process="tt", vdd=VDD, temp=25.0)


@pytest.mark.parametrize("level, ramp, message", [
    ("middle", 200.0, "level 'middle', neither high nor low"),
    ("high",   0.0,   "ramp time 0.0 ps is not a positive number"),
    ("high",   -200,  "ramp time -200 ps is not a positive number"),
    ("high",   math.nan, "ramp time nan ps"),
    ("high",   True,  "ramp time True ps"),
    ("low",    200.0, "not the holder of .* Y held low"),
])
def test_charge_capacitance_garbled(level, ramp, message, tmp_path):
    holder = made_up("high")
    with pytest.raises(DriverError, match=message):
        charge_capacitance(made_up_bench(), Hold("Y", level, holder.state), holder, tmp_path,
                           ramp)
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Driver files
# ----------------------------------------------------------------------

def pair():
    return [made_up("high"), made_up("low")]


def test_driver_file_round_trip(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__nand2_1.toml"
    holders = pair() + [made_up("high", output="Q", stored=1, clock="low"),
                        made_up("low", output="Q", stored=0, clock="high")]
    write_driver_file(path, holders, TT)
    assert path.read_text().splitlines()[0].endswith(
        "generated by python -m coxtalk.drivers nand2_1 --corner tt_025C_1v80")
    assert read_driver_file(path) == holders


def test_driver_file_missing_level(tmp_path):
    path = tmp_path / "one.toml"
    write_driver_file(path, [made_up("high")], TT)
    with pytest.raises(DriverError, match=rf"{path}: output Y has levels high"):
        read_driver_file(path)


def test_driver_file_no_point_at_half_supply(tmp_path):
    path = tmp_path / "gap.toml"
    voltages = np.delete(sweep_voltages(VDD), 280)
    write_driver_file(path, [made_up("high", voltages=voltages), made_up("low")], TT)
    with pytest.raises(DriverError, match=rf"{path}: .* no point at half the supply"):
        read_driver_file(path)


@pytest.mark.parametrize("old, new, message", [
    ("currents    = [\n    ", "currents    = [\n    \"x\", ", "not a number"),
    ("currents    = [\n    ", "currents    = [\n    nan, ", "finite numbers"),
    ("capacitance = ", "capacitance = -", "must be positive"),
    ("level       = \"low\"", "level       = \"middle\"", "neither high nor low"),
    ("\"B\" = true", "\"B\" = 1", "not true or false"),
    ("vdd              = 1.8", "vdd              = 1.6", "not a known corner"),
    ("clock       = \"\"", "clock       = 0", "clock is garbled"),
    ("rail        = ", "rail        = 0.001 + ", "line 15"),
])
def test_driver_file_garbled(tmp_path, old, new, message):
    path = tmp_path / "garbled.toml"
    write_driver_file(path, pair(), TT)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DriverError, match=rf"{path}: .*{message}"):
        read_driver_file(path)


def test_driver_file_without_holders(tmp_path):
    path = tmp_path / "empty.toml"
    write_driver_file(path, pair(), TT)
    path.write_text(path.read_text().split("\n\n[[holder]]")[0] + "\n")
    with pytest.raises(DriverError, match=rf"{path}: no \[\[holder\]\] tables"):
        read_driver_file(path)


def test_driver_file_not_on_its_rail(tmp_path):
    path = tmp_path / "off.toml"
    write_driver_file(path, pair(), TT)
    text = path.read_text()
    rail = made_up("high").rail
    path.write_text(text.replace(f"rail        = {rail!r}", "rail        = 1.75", 1))
    with pytest.raises(DriverError, match=rf"{path}: .* not the table's zero-current voltage"):
        read_driver_file(path)

    swapped = text.replace('level       = "high"', 'level       = "HIGH"')
    swapped = swapped.replace('level       = "low"', 'level       = "high"')
    path.write_text(swapped.replace('level       = "HIGH"', 'level       = "low"'))
    with pytest.raises(DriverError, match=rf"{path}: .* held low: zero current at 1\.8000 V, "
                                          rf"1800\.0 mV from its rail at 0 V"):
        read_driver_file(path)


def test_driver_file_missing(tmp_path):
    with pytest.raises(DriverError, match="not found"):
        read_driver_file(tmp_path / "none.toml")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_missing_netlist(tmp_path, capsys):
    assert main(["nand3_1", "--netlists", str(tmp_path), "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "not found (run make extract)" in error


def test_command_line_unknown_corner(tmp_path, capsys):
    assert main(["nand3_1", "--corner", "nocorner", "--out", str(tmp_path)]) == 2
    assert "unknown corner 'nocorner'" in capsys.readouterr().err
