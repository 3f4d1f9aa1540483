# ----------------------------------------------------------------------
# test_thevenin.py  Thevenin driver fit, picks, interpolation and files
# ----------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from coxtalk import thevenin as th
from coxtalk.extract import extract_cell
from coxtalk.kit import Kit
from coxtalk.measure import last_crossing

TT = "tt_025C_1v80"
VDD = 1.8
WORKERS = 2
PS, FF = 1e-12, 1e-15


# ----------------------------------------------------------------------
# Made-up tables
# ----------------------------------------------------------------------

INDEX_1 = [10 * PS, 50 * PS, 200 * PS]
INDEX_2 = [1 * FF, 10 * FF, 100 * FF]
RESISTANCE = [[1000, 1200, 2100], [1300, 1500, 2600], [1700, 1900, 3400]]
START_PS = [[5, 8, 20], [12, 15, 30], [40, 44, 70]]
DURATION_PS = [[10, 14, 40], [20, 25, 60], [50, 56, 95]]


def made_up_table(state=(("B", True),), delays=None, edge="rise", related="A"):
    fits = [[th.Thevenin(RESISTANCE[row][column], START_PS[row][column] * PS,
                         DURATION_PS[row][column] * PS, edge, VDD) for column in range(3)]
            for row in range(3)]
    delays = delays or [[(20 + 10 * row + 3 * column) * PS for column in range(3)]
                        for row in range(3)]
    transitions = [[(30 + 5 * row + 7 * column) * PS for column in range(3)] for row in range(3)]
    errors = [[(row - column) * 0.1 * PS for column in range(3)] for row in range(3)]
    return th.DriverTable(cell="sky130_fd_sc_hd__made_up_1", output="Y", related=related,
                          timing_type="combinational", state=state, edge=edge,
                          input_edge="fall" if edge == "rise" else "rise",
                          index_1=list(INDEX_1), index_2=list(INDEX_2), fits=fits, delays=delays,
                          transitions=transitions, max_capacitance=INDEX_2[-1],
                          delay_errors=errors, transition_errors=errors, seconds=1.5)


def flat(value_ps):
    return [[value_ps * PS] * 3 for _ in range(3)]


# ----------------------------------------------------------------------
# Fit on a linear driver
# ----------------------------------------------------------------------

LINEAR = {"resistance": 1000.0, "start": 40 * PS, "duration": 60 * PS}
LINEAR_LOAD = 30 * FF


def assert_recovered(found):
    for name, value in LINEAR.items():
        assert getattr(found, name) == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fit_recovers_closed_form_driver(edge):
    driver = th.Thevenin(edge=edge, vdd=VDD, **LINEAR)
    input_half = 100 * PS
    time = np.linspace(-50 * PS, 600 * PS, 3000)
    found = th.fit(time + input_half, driver.response(time, LINEAR_LOAD), LINEAR_LOAD, VDD, edge,
                   input_half)
    assert_recovered(found)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fit_recovers_ngspice_driver(edge, tmp_path):
    driver = th.Thevenin(edge=edge, vdd=VDD, **LINEAR)
    time, value = th.simulate(driver, LINEAR_LOAD, tmp_path)
    assert not (tmp_path / "wave.txt").exists()
    assert_recovered(th.fit(time, value, LINEAR_LOAD, VDD, edge, 0.0))


def test_response_crosses_half_at_its_delay():
    driver = th.Thevenin(edge="fall", vdd=VDD, **LINEAR)
    delay = driver.delay(LINEAR_LOAD)
    assert float(driver.response(delay, LINEAR_LOAD)) == pytest.approx(VDD / 2, abs=1e-9)
    low, high = driver.crossing(LINEAR_LOAD, 0.2), driver.crossing(LINEAR_LOAD, 0.8)
    assert driver.transition(LINEAR_LOAD) == pytest.approx(low - high)


def test_fit_of_a_waveform_without_an_edge_fails():
    time = np.linspace(0, 500 * PS, 100)
    with pytest.raises(th.TheveninError, match="no rise crossing"):
        th.fit(time, np.full(time.shape, 0.3), LINEAR_LOAD, VDD, "rise", 0.0)
    with pytest.raises(th.TheveninError, match="non-finite"):
        th.fit(time, np.full(time.shape, np.nan), LINEAR_LOAD, VDD, "rise", 0.0)


# ----------------------------------------------------------------------
# Side-state picks
# ----------------------------------------------------------------------

def test_fastest_and_slowest_in_both_orders():
    quick = made_up_table((("B", True), ("C", False)), flat(20))
    slow = made_up_table((("B", False), ("C", True)), flat(35))
    for tables in ([quick, slow], [slow, quick]):
        assert th.fastest(tables, 30 * PS, 5 * FF) is quick
        assert th.slowest(tables, 30 * PS, 5 * FF) is slow


def test_equal_delays_pick_the_state_that_sorts_first():
    first = made_up_table((("B", False), ("C", True)), flat(25))
    second = made_up_table((("B", True), ("C", False)), flat(25))
    for tables in ([first, second], [second, first]):
        assert th.fastest(tables, 30 * PS, 5 * FF) is first
        assert th.slowest(tables, 30 * PS, 5 * FF) is first


def test_pick_over_two_arcs_fails():
    with pytest.raises(th.TheveninError, match="not one arc and edge"):
        th.fastest([made_up_table(related="A"), made_up_table(related="B")], 30 * PS, 5 * FF)
    with pytest.raises(th.TheveninError, match="no driver tables"):
        th.slowest([], 30 * PS, 5 * FF)


# ----------------------------------------------------------------------
# Interpolation and range
# ----------------------------------------------------------------------

def fitted_at(table, transition, load):
    driver = table.at(transition, load)
    return driver, driver.delay(load), driver.transition(load)


def own_slope(driver, load):
    step = th.SLOPE_STEP * load
    return (driver.delay(load + step) - driver.delay(load - step)) / (2 * step)


def test_driver_at_a_load_in_the_last_interval():
    # shares 0.5 along the transition and 0.75 along the load: delay 40.25 ps,
    # transition 49.75 ps, load slope of the delay 3 ps over 90 fF
    driver, delay, transition = fitted_at(made_up_table(), 125 * PS, 77.5 * FF)
    assert delay == pytest.approx(40.25 * PS, abs=0.002 * PS)
    assert transition == pytest.approx(49.75 * PS, abs=0.002 * PS)
    assert own_slope(driver, 77.5 * FF) == pytest.approx(3 * PS / (90 * FF), rel=1e-4)


def test_driver_at_a_load_in_the_first_interval():
    # shares 0.5 and 0.25: delay 25.75 ps, transition 34.25 ps, slope 3 ps over 9 fF
    driver, delay, transition = fitted_at(made_up_table(), 30 * PS, 3.25 * FF)
    assert delay == pytest.approx(25.75 * PS, abs=0.002 * PS)
    assert transition == pytest.approx(34.25 * PS, abs=0.002 * PS)
    assert own_slope(driver, 3.25 * FF) == pytest.approx(3 * PS / (9 * FF), rel=1e-4)


def test_driver_resistance_kept_under_the_transition():
    # a slope of 3.33 kohm would make R C alone slower than the 49.75 ps transition
    steep = [[(20 + 10 * row + 300 * column) * PS for column in range(3)] for row in range(3)]
    driver, delay, transition = fitted_at(made_up_table(delays=steep), 125 * PS, 77.5 * FF)
    assert driver.resistance == pytest.approx(th.RC_SHARE * 49.75 * PS / (np.log(4.0) * 77.5 * FF),
                                              rel=1e-9)
    assert delay == pytest.approx(bilinear_by_hand(steep, 0.5, 0.75, 1, 1), abs=0.002 * PS)
    assert transition == pytest.approx(49.75 * PS, abs=0.002 * PS)


def bilinear_by_hand(grid, across, along, row, column):
    top = grid[row][column] + along * (grid[row][column + 1] - grid[row][column])
    bottom = grid[row + 1][column] + along * (grid[row + 1][column + 1] - grid[row + 1][column])
    return top + across * (bottom - top)


def test_delay_that_falls_with_load_fails():
    falling = [[(80 - 10 * column + row) * PS for column in range(3)] for row in range(3)]
    with pytest.raises(th.TheveninError, match="delay slope"):
        made_up_table(delays=falling).at(30 * PS, 5 * FF)


def test_driver_at_a_grid_point_of_an_ideal_driver():
    # a ramp behind 1 kohm: at a grid load the fitted driver gives the same delay and transition
    ideal = th.Thevenin(1000.0, 20 * PS, 60 * PS, "rise", VDD)
    delays = [[ideal.delay(load) + row * PS for load in INDEX_2] for row in range(3)]
    transitions = [[ideal.transition(load) for load in INDEX_2] for _ in range(3)]
    table = made_up_table(delays=delays)
    table.transitions = transitions
    driver, delay, transition = fitted_at(table, INDEX_1[1], INDEX_2[1])
    assert delay == pytest.approx(ideal.delay(INDEX_2[1]) + PS, abs=0.002 * PS)
    assert transition == pytest.approx(ideal.transition(INDEX_2[1]), abs=0.002 * PS)

    # the load slope over the grid interval is the secant of the ideal driver's delay
    secant = (ideal.delay(INDEX_2[2]) - ideal.delay(INDEX_2[1])) / (INDEX_2[2] - INDEX_2[1])
    assert own_slope(driver, INDEX_2[1]) == pytest.approx(secant, rel=1e-4)


def test_transition_outside_the_grid_fails():
    table = made_up_table()
    for transition in (INDEX_1[0] * 0.999, INDEX_1[-1] * 1.001):
        with pytest.raises(th.TheveninError, match="input transition"):
            table.at(transition, 5 * FF)


def test_load_past_max_capacitance_is_not_applicable():
    table = made_up_table()
    usable, reason = table.applicable(INDEX_2[-1] * 1.001)
    assert not usable
    assert "past the max_capacitance 0.1 pF" in reason
    with pytest.raises(th.TheveninError, match="not applicable"):
        table.at(30 * PS, INDEX_2[-1] * 1.001)

    inside = INDEX_2[-1] * 0.999
    assert table.applicable(inside) == (True, "")
    assert table.at(30 * PS, inside).delay(inside) == pytest.approx(
        bilinear_by_hand(table.delays, 0.5, (inside - INDEX_2[1]) / (INDEX_2[2] - INDEX_2[1]), 0, 1),
        abs=0.002 * PS)


# ----------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    tables = [made_up_table(), made_up_table((), edge="fall")]
    path = tmp_path / "made_up_1.toml"
    th.write_tables(path, tables, TT)
    assert th.read_tables(path) == tables


def test_missing_file_fails(tmp_path):
    with pytest.raises(th.TheveninError, match="nothere.toml not found"):
        th.read_tables(tmp_path / "nothere.toml")


@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance_f =", "max_capacity_f =", "table 1 has no max_capacitance_f"),
    ("resistance_ohm = [\n  [1000.0,", "resistance_ohm = [\n  [\"1k\",", "not a finite number"),
    ("duration_s = [\n  [1e-11, ", "duration_s = [\n  [", "not 3 by 3 grids"),
    ("edge              = \"rise\"", "edge              = rise", "Invalid value"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = tmp_path / "made_up_1.toml"
    th.write_tables(path, [made_up_table()], TT)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(th.TheveninError, match=message) as error:
        th.read_tables(path)
    assert str(path) in str(error.value)


# ----------------------------------------------------------------------
# inv_1 in ngspice
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_1(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    netlist = extract_cell("inv_1", tmp_path_factory.mktemp("extracted"))
    setup, condition = th.cell_setup(Kit(), "inv_1", TT, netlist)
    groups = [group for group in setup.groups if (group.related, group.output) == ("A", "Y")]
    assert sorted(group.output_edge for group in groups) == ["fall", "rise"]
    point = (groups[0].index_1[3], groups[0].index_2[3])
    todo = [(group, group.entries[0], [point]) for group in groups]
    runs = tmp_path_factory.mktemp("runs")
    outcome = th.fit_points(setup, condition, todo, runs, WORKERS, log=lambda text: None)
    assert not list(runs.rglob("point_*.txt"))
    return {group.output_edge: (found[point], point[1] * 1e-12)
            for (group, _, _), (found, _) in zip(todo, outcome)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inv_1_fitted_driver_delay_against_its_run(inv_1, edge, tmp_path):
    found, load = inv_1[edge]
    time, value = th.simulate(found.driver, load, tmp_path)
    crossing, _ = last_crossing(time, value, VDD / 2, edge, "v(out)")
    assert abs(crossing - found.delay) <= max(0.02 * abs(found.delay), 1 * PS)
    assert abs(found.delay_error) <= max(0.02 * abs(found.delay), 1 * PS)
