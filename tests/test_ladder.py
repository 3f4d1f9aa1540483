# ----------------------------------------------------------------------
# test_ladder.py  2pi, 4pi and 8pi ladders, engine against ngspice, linear case
# ----------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coxtalk.abcd_check import AC_HZ
from coxtalk.figures import glitch
from coxtalk.kit import Kit
from coxtalk.ladder import COUNTS, Ladder, coupling, pi_section
from coxtalk.ladder_check import (GATE_PEAK, GATE_TIME, LadderCheckError, Sweep, SweepPoint,
                                  engine_point, engine_side, linear_sweep, read_paper_table,
                                  shape_against_paper, shape_misses, worst)
from coxtalk.ladder_check import main as ladder_main
from coxtalk.laplace import TERMS
from coxtalk.libread import pin_capacitance
from coxtalk.modal import Line, ModelError, Terminations, transfer
from coxtalk.reference import (PI_COUNTS, Phasor, Ramp, ReferenceError, Wire, ac_analysis,
                               ac_reader, ladder_deck, pi_line, tran_analysis)
from coxtalk.report import Row
from coxtalk.runs import run_deck
from coxtalk.wires import build_table, read_table
from coxtalk.xtalk import LEAD, RAMP, RECEIVER, CaseError, library_path, make_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ladders"
PAPER = ROOT / "tests" / "fixtures" / "table1.txt"
TT = "tt_025C_1v80"
LEVELS = ("local", "intermediate", "global")
WORKERS = 2

# a 4000 um met5-like pair, per um
LINE = Line(r=0.0125, l=0.9e-12, m=0.45e-12, cg=25e-18, cc=20e-18, length_um=4000.0)
ENDS = Terminations(150.0, 150.0, 2.4e-15, 2.4e-15)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """tt wire table: met1 at its whole sweep, the other levels at their minimum spacing."""
    built, count, _ = build_table(TT, Kit(), tmp_path_factory.mktemp("wires"), workers=WORKERS,
                                  spacings={"intermediate": [0.30], "global": [1.60]})
    assert count == 11
    return built


@pytest.fixture(scope="module")
def load():
    return pin_capacitance(ROOT / library_path(TT), *RECEIVER)


# ----------------------------------------------------------------------
# Sections and chains against hand calculations
# ----------------------------------------------------------------------

def test_counts_of_engine_and_netlist_writer_agree():
    assert COUNTS == PI_COUNTS == (2, 4, 8)


def test_pi_section_against_its_hand_two_port():
    # one line alone (M = 0): A = D = 1 + Z Y/2, B = Z, C = Y (1 + Z Y/4)
    line = dataclasses.replace(LINE, m=0.0)
    s = 2j * math.pi * 1e9
    piece = 500.0
    z = (line.r + s * line.l) * piece
    y = s * line.cg * piece
    chain = pi_section(line, piece, s)
    hand = {(0, 0): 1 + z * y / 2, (0, 2): z, (2, 0): y * (1 + z * y / 4), (2, 2): 1 + z * y / 2}
    for (row, column), value in hand.items():
        assert chain[row, column] == pytest.approx(value, rel=1e-12)
        assert chain[row + 1, column + 1] == pytest.approx(value, rel=1e-12)
    # and no term between the lines
    assert np.all(chain[0, [1, 3]] == 0) and np.all(chain[2, [1, 3]] == 0)


def test_pi_section_carries_the_mutual_inductance_between_its_series_branches():
    s = 2j * math.pi * 1e9
    chain = pi_section(LINE, 500.0, s)
    assert chain[0, 3] == pytest.approx(s * LINE.m * 500.0, rel=1e-12)
    assert chain[0, 2] == pytest.approx((LINE.r + s * LINE.l) * 500.0, rel=1e-12)


@pytest.mark.parametrize("count", COUNTS)
def test_chain_of_equal_sections_against_the_line_cut_by_hand(count):
    s = 2j * math.pi * 2e9
    piece = LINE.length_um / count
    hand = np.eye(4, dtype=complex)
    for index in range(count):
        if index == count // 2:
            hand = hand @ coupling(LINE.cc * LINE.length_um, s)
        hand = hand @ pi_section(LINE, piece, s)
    assert np.allclose(Ladder(LINE, count).chain(s), hand, rtol=1e-10, atol=0)


def test_coupling_capacitance_sits_between_the_facing_nodes():
    s = 2j * math.pi * 1e9
    y = coupling(1e-15, s)[2:, :2]
    assert y[0, 0] == pytest.approx(s * 1e-15) and y[0, 1] == pytest.approx(-s * 1e-15)
    assert np.sum(y, axis=1) == pytest.approx([0, 0])


# ----------------------------------------------------------------------
# Coupling location
# ----------------------------------------------------------------------

def reversed_chain(chain):
    """Chain matrix of the same reciprocal network seen from its far end."""
    a, b, c, d = chain[:2, :2], chain[:2, 2:], chain[2:, :2], chain[2:, 2:]
    return np.block([[d.T, b.T], [c.T, a.T]])


@pytest.mark.parametrize("count", COUNTS)
@pytest.mark.parametrize("first, second", [(0.25, 0.75), (0.75, 0.25)])
def test_off_centre_location_mirrors_when_the_ends_are_swapped(count, first, second):
    s = 2j * math.pi * 1e9
    near = Ladder(LINE, count, location_um=first * LINE.length_um).chain(s)
    far = Ladder(LINE, count, location_um=second * LINE.length_um).chain(s)
    assert not np.allclose(near, far, rtol=1e-3)
    assert np.allclose(reversed_chain(near), far, rtol=1e-9, atol=1e-30)


def test_partial_coupling_takes_the_coupled_length():
    s = 2j * math.pi * 1e9
    whole = Ladder(LINE, 2).chain(s)
    half = Ladder(dataclasses.replace(LINE, cc=LINE.cc / 2), 2).chain(s)
    assert np.allclose(Ladder(LINE, 2, coupled_um=LINE.length_um / 2).chain(s), half)
    assert not np.allclose(whole, half, rtol=1e-3)


# ----------------------------------------------------------------------
# Physical checks in the engine
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def global_case(table, load):
    return make_case(table, "global", 1.8, load)


def glitch_of(case, line, count, terms=TERMS):
    time, value = engine_side(dataclasses.replace(case, line=line), count, terms).glitch_wave("low")
    return time, value


@pytest.mark.parametrize("count", COUNTS)
def test_victim_quiet_without_coupling(global_case, count):
    line = global_case.line
    time, coupled = glitch_of(global_case, line, count)
    again_time, again = glitch_of(global_case, line, count, 2 * TERMS)
    noise = np.max(np.abs(np.interp(time, again_time, again) - coupled))
    _, quiet = glitch_of(global_case, dataclasses.replace(line, cc=0.0, m=0.0), count)
    assert np.max(np.abs(quiet)) <= noise


@pytest.mark.parametrize("count", COUNTS)
def test_inductive_and_capacitive_glitches_have_opposite_signs(global_case, count):
    line = global_case.line
    signs = []
    for alone in (dataclasses.replace(line, cc=0.0), dataclasses.replace(line, m=0.0)):
        _, value = glitch_of(global_case, alone, count)
        peak = value[np.argmax(np.abs(value))]
        assert abs(peak) > 10e-3
        signs.append(np.sign(peak))
    assert signs == [-1.0, 1.0]


def test_ladders_approach_the_abcd_model_below_the_first_resonance(global_case):
    line, ends = global_case.line, global_case.terminations
    flight = line.length_um * math.sqrt((line.l + line.m) * line.cg)
    frequency = 1.0 / (4.0 * flight) / 3.0
    model = transfer(line, ends, [frequency])[0][0]
    errors = [abs(Ladder(line, count).transfer(ends, [frequency])[0][0] - model) / abs(model)
              for count in COUNTS]
    assert errors[0] > errors[1] > errors[2]


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 3, 6, 16, 0, True, 8.5])
def test_count_outside_two_four_eight_fails(count):
    with pytest.raises(ModelError, match="count must be 2, 4 or 8"):
        Ladder(LINE, count)
    with pytest.raises(ReferenceError, match="count must be 2, 4 or 8"):
        pi_line(make_wire(), count)


@pytest.mark.parametrize("location", [0.0, 4000.0, -1.0, 4000.5, float("nan")])
def test_location_outside_the_line_fails(location):
    with pytest.raises(ModelError, match="coupling location"):
        Ladder(LINE, 4, location_um=location)
    with pytest.raises(ReferenceError, match="coupling location"):
        pi_line(make_wire(), 4, location_um=location)


def test_coupled_length_past_the_line_fails():
    with pytest.raises(ModelError, match="coupled length"):
        Ladder(LINE, 4, coupled_um=4000.5)


def test_spacing_absent_from_the_wire_table_fails():
    table = read_table(ROOT / "tests" / "cases" / "wires" / "table_one_spacing.toml")
    assert Ladder.from_table(table, "local", 0.14, 8).line.cc > 0
    with pytest.raises(ModelError, match="no spacing 0.15 um"):
        Ladder.from_table(table, "local", 0.15, 8)


@pytest.mark.parametrize("length", [-20.0, 0.0])
def test_negative_length_fails(length):
    table = read_table(ROOT / "tests" / "cases" / "wires" / "table_one_spacing.toml")
    with pytest.raises(ModelError, match="must be positive"):
        Ladder.from_table(table, "local", 0.14, 8, length_um=length)
    with pytest.raises(CaseError, match="must be positive"):
        make_case(table, "local", 1.8, 2e-15, length_um=length)


def test_ladder_needs_a_line():
    with pytest.raises(ModelError, match="needs a Line"):
        Ladder("met1", 8)


def make_wire():
    return Wire(LINE.r, LINE.l, LINE.m, LINE.cg, LINE.cc, LINE.length_um)


# ----------------------------------------------------------------------
# Netlist writer
# ----------------------------------------------------------------------

def elements(text, kind):
    return [line.split() for line in text.splitlines() if line.startswith(kind)]


@pytest.mark.parametrize("count", COUNTS)
def test_pi_line_draws_one_coupling_capacitor_at_the_location(count):
    text = pi_line(make_wire(), count, location_um=1000.0)
    couplings = elements(text, "cc")
    assert len(couplings) == 1
    node = couplings[0][1][1:]
    assert couplings[0][1:3] == [f"v{node}", f"a{node}"] and int(node) == count // 2
    assert float(couplings[0][3]) == pytest.approx(LINE.cc * LINE.length_um)
    assert len(elements(text, "k")) == count
    resistors = [float(item[3]) for item in elements(text, "rv")]
    assert resistors[0] == pytest.approx(LINE.r * 1000.0 / (count // 2))
    assert resistors[-1] == pytest.approx(LINE.r * 3000.0 / (count // 2))
    grounds = sum(float(item[3]) for item in elements(text, "cgv"))
    assert grounds == pytest.approx(LINE.cg * LINE.length_um)


@pytest.mark.parametrize("count", COUNTS)
def test_ngspice_ac_of_the_pi_line_against_the_engine(global_case, tmp_path, count):
    case = global_case
    ends = case.terminations
    deck = ladder_deck(f"{count}pi AC", pi_line(case.wire, count), 0.0, Phasor(0.0),
                       ends.victim_ohm, ends.aggressor_ohm, ends.victim_load,
                       ends.aggressor_load, ac_analysis(AC_HZ))
    ngspice = run_deck(deck, tmp_path / "ac", reader=ac_reader(AC_HZ)).wave["victim_far"]
    engine = Ladder(case.line, count).transfer(ends, [AC_HZ])[0][0]
    assert abs(engine - ngspice) <= 1e-3 * abs(ngspice)


# ----------------------------------------------------------------------
# Engine against ngspice on the same ladder
# ----------------------------------------------------------------------

def test_gate_is_the_specification_of_section_5_2():
    assert (GATE_PEAK, GATE_TIME) == (0.5e-3, 0.5e-12)


@pytest.mark.parametrize("count", COUNTS)
@pytest.mark.parametrize("level", LEVELS)
def test_engine_against_ngspice_ladder(table, load, tmp_path, level, count):
    point = engine_point(make_case(table, level, 1.8, load), count, tmp_path, WORKERS)
    assert point.error is None and len(point.rows) == 14
    assert not point.failures, "; ".join(point.failures)


# ----------------------------------------------------------------------
# Shape of a sweep
# ----------------------------------------------------------------------

SPACINGS = [1.0, 2.0, 3.0, 4.0, 5.0]


def test_falling_convex_sweep_passes():
    assert shape_misses(SPACINGS, [10.0, 6.0, 3.0, 1.0, 0.0]) == []


def test_straight_sweep_is_convex_and_just_steeper_is_not():
    assert shape_misses(SPACINGS, [5.0, 4.0, 3.0, 2.0, 1.0]) == []
    misses = shape_misses(SPACINGS, [5.0, 4.0, 3.0, 2.0, 0.999])
    assert len(misses) == 1 and "not convex at 4 um" in misses[0]


def test_non_convex_sweep_fails():
    misses = shape_misses(SPACINGS, [10.0, 9.0, 6.0, 2.0, 1.0])
    assert any("not convex at 2 um" in miss for miss in misses)


@pytest.mark.parametrize("peaks, at", [([10.0, 6.0, 6.5, 1.0, 0.0], "from 2 to 3 um"),
                                       ([10.0, 6.0, 3.0, 1.0, 1.0], "from 4 to 5 um")])
def test_sweep_that_rises_or_stays_at_one_step_fails(peaks, at):
    misses = shape_misses(SPACINGS, peaks)
    assert any("does not fall" in miss and at in miss for miss in misses)


def test_uneven_spacings_give_slopes_over_the_spacing():
    # equal drops over a widening step flatten the slope: convex
    assert shape_misses([1.0, 2.0, 4.0], [3.0, 2.0, 1.0]) == []
    # the same drops over a narrowing step steepen it: not convex
    assert len(shape_misses([1.0, 3.0, 4.0], [3.0, 2.0, 1.0])) == 1


@pytest.mark.parametrize("spacings, peaks", [([1.0, 2.0], [2.0, 1.0]),
                                              ([1.0, 2.0, 3.0], [3.0, 2.0]),
                                              ([1.0, 2.0, 2.0], [3.0, 2.0, 1.0]),
                                              ([1.0, 2.0, 3.0], [3.0, float("nan"), 1.0])])
def test_garbled_sweep_fails(spacings, peaks):
    with pytest.raises(LadderCheckError):
        shape_misses(spacings, peaks)


# ----------------------------------------------------------------------
# The second paper's Table 1
# ----------------------------------------------------------------------

def test_paper_table_reads_and_its_printed_mean_is_the_papers():
    paper = read_paper_table(PAPER)
    assert paper.spacings == pytest.approx([0.1 * index for index in range(1, 9)])
    assert paper.columns["Vp-Cadence"][0] == 0.7127 and paper.columns["Vp-Hspice"][-1] == 0.175
    # the paper states an average of 5.421578%
    assert paper.printed_mean == pytest.approx(5.421578, abs=1e-6)
    # hand calculation of its first row: |0.7127 - 0.7| / 0.7
    assert paper.recomputed()[0] == pytest.approx(1.8142857, rel=1e-6)


@pytest.mark.parametrize("name", ["table1_garbled_row.txt", "table1_no_header.txt",
                                  "table1_two_rows.txt", "table1_no_caption.txt"])
def test_garbled_paper_table_fails(name):
    with pytest.raises(LadderCheckError):
        read_paper_table(CASES / name)


def test_missing_paper_table_fails(tmp_path):
    with pytest.raises(LadderCheckError, match="cannot read"):
        read_paper_table(tmp_path / "table1.txt")


def made_up_sweep(multiples, peaks):
    points = [SweepPoint(multiple, 0.14 * multiple, peak, peak, peak, peak)
              for multiple, peak in zip(multiples, peaks)]
    return Sweep("local", "met1", 1000.0, 128, points, 0, 0.0)


def test_shape_rows_pair_equal_multiples():
    paper = read_paper_table(PAPER)
    sweep = made_up_sweep([1.0, 1.3, 2.0, 4.0, 5.0, 6.0], [0.6, 0.55, 0.5, 0.4, 0.35, 0.3])
    rows = shape_against_paper(sweep, paper)
    assert [row[0] for row in rows] == [1.0, 2.0, 4.0, 5.0, 6.0]
    multiple, engine, _, theirs = rows[2]
    assert engine == pytest.approx(0.4 / 0.6)
    assert theirs == pytest.approx([0.3354 / 0.7127, 0.325 / 0.7])


def test_sweep_difference_and_convergence_by_hand():
    sweep = made_up_sweep([1.0, 2.0, 3.0], [0.5, 0.4, 0.35])
    sweep.points[0].engine, sweep.points[1].engine = 0.45, 0.44     # -10% and +10%
    assert sweep.points[0].difference_pct == pytest.approx(-10.0)
    assert sweep.mean_difference_pct == pytest.approx((10.0 + 10.0 + 0.0) / 3)


@pytest.mark.parametrize("move, fails", [(2.999e-3, False), (3.001e-3, True)])
def test_sweep_convergence_just_past_a_fifth_of_the_budget_fails(move, fails):
    sweep = made_up_sweep([1.0, 2.0, 3.0], [0.5, 0.4, 0.35])
    sweep.points[1].converged = sweep.points[1].ladder + move
    misses = [failure for failure in sweep.failures if "not converged" in failure]
    assert bool(misses) == fails


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_difference_of_its_unit_in_both_orders(order):
    rows = [Row("a", 1.001, 1.0, 1.0, "mV"), Row("b", 0.997, 1.0, 1.0, "mV"),
            Row("c", 9.0, 1.0, 1.0, "ps")][::order]
    assert worst(rows, "mV").figure == "b" and worst(rows, "ps").figure == "c"


def test_shape_rows_need_three_shared_multiples():
    paper = read_paper_table(PAPER)
    with pytest.raises(LadderCheckError, match="share 2 multiples"):
        shape_against_paper(made_up_sweep([1.0, 1.3, 2.0], [0.6, 0.55, 0.5]), paper)


# ----------------------------------------------------------------------
# Linear-driver case
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep(table, load, tmp_path_factory):
    return linear_sweep(table, 1.8, load, tmp_path_factory.mktemp("linear"), WORKERS)


def test_linear_case_sweeps_at_least_eight_snapped_spacings(sweep, table):
    grid = table.level("local").grid_um
    assert len(sweep.points) >= 8
    assert sweep.points[0].multiple == 1.0 and sweep.points[-1].multiple == 6.0
    for point in sweep.points:
        assert abs(point.spacing_um / grid - round(point.spacing_um / grid)) < 1e-6


def test_linear_case_falls_and_is_convex_for_both(sweep):
    assert not sweep.failures, "; ".join(sweep.failures)


def test_linear_case_against_the_paper(sweep, capsys):
    paper = read_paper_table(PAPER)
    with capsys.disabled():
        print(f"\nlinear case: mean |8pi - ngspice ladder| {sweep.mean_difference_pct:.2f}%, "
              f"the paper claims within 6% (its printed mean {paper.printed_mean:.4f}%)")
        for multiple, engine, ladder, theirs in shape_against_paper(sweep, paper):
            print(f"  {multiple:g}x: 8pi {engine:.4f}, ngspice {ladder:.4f}, Cadence {theirs[0]:.4f} "
                  f"({engine - theirs[0]:+.4f}), Hspice {theirs[1]:.4f} ({engine - theirs[1]:+.4f})")


def test_linear_case_engine_against_ngspice_8pi_at_the_least_spacing(sweep, table, load, tmp_path):
    # second simulation of the 8pi peak that the case reports
    case = make_case(table, "local", 1.8, load, multiple=1.0, length_um=1000.0, sections=128)
    deck = ladder_deck("8pi glitch", pi_line(case.wire, 8), 0.0,
                       Ramp(LEAD, RAMP, 0.0, case.vdd), 150.0, 150.0,
                       case.terminations.victim_load, case.terminations.aggressor_load,
                       tran_analysis(case.window, case.max_step))
    run = run_deck(deck, tmp_path / "pi8")
    ngspice = glitch(run.wave["time"], run.wave["v(victim_far)"], 0.0, "ngspice 8pi").peak
    assert abs(sweep.points[0].engine - ngspice) < GATE_PEAK



# ----------------------------------------------------------------------
# Command and report
# ----------------------------------------------------------------------

def test_missing_wire_table_fails(tmp_path, capsys):
    assert ladder_main(["--table", str(tmp_path / "none.toml"), "--runs", str(tmp_path / "runs")]) == 2
    assert "wire table" in capsys.readouterr().err


def test_missing_paper_table_stops_the_command(tmp_path, capsys):
    assert ladder_main(["--paper", str(tmp_path / "none.txt"), "--runs", str(tmp_path / "runs")]) == 2
    assert "Table 1" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert ladder_main(["--corner", "nokit_025C_1v80", "--runs", str(tmp_path / "runs")]) == 2
    assert "unknown corner" in capsys.readouterr().err


def test_report_holds_the_three_lengths_the_linear_case_and_its_run():
    text = (ROOT / "docs" / "ladders.md").read_text()
    assert re.search(r"\| command \| `python -m coxtalk.ladder_check --doc docs/ladders.md` \|", text)
    assert re.search(r"\| date \| 20\d\d-\d\d-\d\d \d\d:\d\d UTC \|", text)
    for level in LEVELS:
        assert len(re.findall(rf"^\| {level} \| [248]π \| .* \| pass \|$", text, re.M)) == 3
        assert len(re.findall(rf"^\| {level} \| [124] \| [0-9.]+ \| [248]π \| ", text, re.M)) == 9
    assert len(re.findall(r"^\| [0-9.]+ \| 0\.[0-9]+ \| [0-9.]+ \| [0-9.]+ \| [-+][0-9.]+% \|", text,
                          re.M)) >= 8
    assert "FAIL" not in text
    assert "beside the 6%" in text
