# ----------------------------------------------------------------------
# test_holder_response.py  Nonlinear holder on the quiet victim
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from coxtalk.drivers import holders_of
from coxtalk.xtalk import (DRIVER_OHM, LEAD, RAMP, RECEIVER, holder_window, library_path,
                           make_case, peak_fifth, time_fifth)
from coxtalk.extract import extract_cell
from coxtalk.figures import glitch
from coxtalk.kit import Kit
from coxtalk.ladder import Ladder, shunt
from coxtalk.laplace import (NEWTON_LIMIT, NEWTON_TOLERANCE, OVERSAMPLE, TERMS, HolderError,
                             HolderGlitch, LinearPair, TransformError, abscissa, open_port)
from coxtalk.libread import pin_capacitance
from coxtalk.modal import Line, Terminations, pair_chain, terminate
from coxtalk.reference import (SECTIONS, ReferenceError, Ramp, coupled_line, holder_analysis,
                               holder_deck)
from coxtalk.runs import run_decks
from coxtalk.wires import build_table

ROOT    = Path(__file__).resolve().parent.parent
TT      = "tt_025C_1v80"
VDD     = 1.8
LEVELS  = ("local", "intermediate", "global")
MINIMUM = {"local": [0.14], "intermediate": [0.30], "global": [1.60]}
WORKERS = 2
LOAD    = 2.423e-15         # F, inv_1 A pin of the committed tt library
TABLE_V = np.round(np.arange(57) * 0.05 - 0.5, 12)

# tt pairs at minimum spacing from the project's wire table
LOCAL = Line(r=1.218, l=0.5662e-12, m=0.4021e-12, cg=46.04e-18, cc=112.8e-18, length_um=20.0)
INTERMEDIATE = Line(r=0.1680, l=0.5483e-12, m=0.3804e-12, cg=46.63e-18, cc=105.7e-18,
                    length_um=200.0)


# ----------------------------------------------------------------------
# Stand-in holders
# ----------------------------------------------------------------------

class TableHolder:
    """Piecewise-linear current table into the victim's near end."""

    def __init__(self, voltages, currents, capacitance, rail):
        self.voltages = np.asarray(voltages, dtype=float)
        self.currents = np.asarray(currents, dtype=float)
        self.capacitance = capacitance
        self.rail = rail

    def inside(self, v):
        values = np.asarray(v, dtype=float)
        if np.any((values < self.voltages[0]) | (values > self.voltages[-1])):
            raise ValueError(f"{values} V is outside the table")
        return values

    def current(self, v):
        result = np.interp(self.inside(v), self.voltages, self.currents)
        return float(result) if result.ndim == 0 else result

    def slope(self, v):
        slopes = np.diff(self.currents) / np.diff(self.voltages)
        index = np.clip(np.searchsorted(self.voltages, self.inside(v), side="right") - 1,
                        0, len(slopes) - 1)
        result = slopes[index]
        return float(result) if result.ndim == 0 else result


def resistor(ohm, capacitance, rail=0.0):
    return TableHolder(TABLE_V, -(TABLE_V - rail) / ohm, capacitance, rail)


def saturating(rail, saturation, knee, capacitance):
    """i = -Isat tanh((v - rail) / V0), pulling the node back to its rail."""
    return TableHolder(TABLE_V, -saturation * np.tanh((TABLE_V - rail) / knee), capacitance, rail)


def jump(height, capacitance=3e-15):
    """+height below the rail and -height above it, the step 2 uV wide."""
    return TableHolder([-0.5, -1e-6, 1e-6, VDD + 0.5], [height, height, -height, -height],
                       capacitance, 0.0)


@pytest.fixture(scope="module")
def holders():
    """Stand-in holders of small-cell size by level."""
    return {"low": saturating(0.0, 250e-6, 0.3, 3e-15),
            "high": saturating(VDD, 150e-6, 0.3, 3e-15)}


# nand3_1 at 20 and 200 um; only buf_8 lies within its max_capacitance at 4000 um
VICTIMS = {"local": "nand3_1", "intermediate": "nand3_1", "global": "buf_8"}


@pytest.fixture(scope="module")
def cell_holders(tmp_path_factory):
    """Holders of the victim cells from DC sweeps of freshly extracted netlists, by length and level."""
    found = {}
    for cell in sorted(set(VICTIMS.values())):
        netlist = extract_cell(cell, tmp_path_factory.mktemp("extracted"))
        held = {holder.level: holder for holder in
                holders_of(cell, TT, netlist, tmp_path_factory.mktemp("holders"))}
        for level, victim in VICTIMS.items():
            if victim == cell:
                found.update({(level, name): holder for name, holder in held.items()})
    return found


def aggressor_ramp(level):
    return (LEAD, RAMP, VDD if level == "low" else -VDD)


# ----------------------------------------------------------------------
# Open port and linear holder
# ----------------------------------------------------------------------

def near_shunt(chain, capacitance):
    """chain with a capacitance from the victim's near end to ground."""
    def shunted(s):
        y = np.zeros(np.shape(s) + (2, 2), dtype=complex)
        y[..., 0, 0] = s * capacitance
        return shunt(y) @ chain(s)
    return shunted


NETWORKS = {"ABCD model": lambda s: pair_chain(INTERMEDIATE, s),
            "8pi ladder": Ladder(INTERMEDIATE, 8).chain}


@pytest.mark.parametrize("name", NETWORKS)
def test_open_port_with_a_resistor_is_the_terminated_pair(name):
    chain, ohm, capacitance = NETWORKS[name], 4500.0, 3e-15
    s = abscissa(600e-12, 64)
    port = open_port(chain, DRIVER_OHM, LOAD, 2 * LOAD, capacitance, s)
    expected = terminate(near_shunt(chain, capacitance)(s),
                         Terminations(ohm, DRIVER_OHM, LOAD, 2 * LOAD), s)[:, 0, 1]
    found = port.far - port.transfer * port.near / (ohm + port.impedance)
    assert np.allclose(found, expected, rtol=1e-9, atol=0)


# Seen against LinearPair at the same terms: under 0.001 mV with 3 fF, and
# 0.16 mV on the ABCD model with no capacitance, where the port's impulse
# response holds the line's reflections as impulses.
@pytest.mark.parametrize("name, capacitance, noise", [("ABCD model", 3e-15, 0.01e-3),
                                                      ("8pi ladder", 3e-15, 0.01e-3),
                                                      ("ABCD model", 0.0, 0.3e-3),
                                                      ("8pi ladder", 0.0, 0.3e-3)])
def test_resistor_holder_is_the_linear_driver(name, capacitance, noise):
    chain, ohm, window = NETWORKS[name], 4500.0, 600e-12
    engine = HolderGlitch(chain, DRIVER_OHM, LOAD, LOAD, resistor(ohm, capacitance), window)
    found = engine.response((LEAD, RAMP, VDD))
    pair = LinearPair(lambda s: terminate(near_shunt(chain, capacitance)(s),
                                          Terminations(ohm, DRIVER_OHM, LOAD, LOAD), s),
                      VDD, window, terms=engine.terms)
    time, linear = pair.victim(aggressor_ramp=(LEAD, RAMP, VDD))
    time, linear = time[::OVERSAMPLE], linear[::OVERSAMPLE]
    assert np.allclose(time, found.time, rtol=0, atol=1e-18)
    assert np.max(np.abs(found.far - linear)) < noise
    assert np.allclose(found.current, -found.near / ohm, atol=1e-12)
    assert glitch(time, linear, 0.0).peak > 0.3


def test_saturating_holder_holds_low_and_high(holders):
    for level, holder in holders.items():
        engine = HolderGlitch(lambda s: pair_chain(INTERMEDIATE, s), DRIVER_OHM, LOAD, LOAD,
                              holder, 600e-12)
        found = engine.response(aggressor_ramp(level))
        peak = glitch(found.time, found.far, holder.rail).peak
        assert (peak > 0.1) if level == "low" else (peak < -0.1)
        assert abs(found.far[-1] - holder.rail) < 0.01
        assert 1 <= found.iterations[1:].min() and found.iterations.max() <= 3


# ----------------------------------------------------------------------
# Newton iteration
# ----------------------------------------------------------------------

def test_current_that_jumps_fails_newton():
    engine = HolderGlitch(lambda s: pair_chain(LOCAL, s), DRIVER_OHM, LOAD, LOAD, jump(20e-6),
                          300e-12)
    with pytest.raises(HolderError, match=r"did not converge in 20 iterations at [\d.]+ ps, "
                                          r"last at -?[\d.]+ V"):
        engine.response((LEAD, RAMP, VDD))


class HalfSlope(TableHolder):
    """A resistor table whose slope is set so that each Newton update halves the error."""
    reported = 0.0

    def slope(self, v):
        self.inside(v)
        return self.reported


@pytest.mark.parametrize("error, iterations", [(0.8e-3, 20), (1.6e-3, None)])
def test_newton_limit(error, iterations):
    # with the error halved each time, update k is the start's error over 2^k,
    # so 0.8 mV converges at the 20th update and 1.6 mV would need a 21st
    ohm = 4500.0
    holder = HalfSlope(TABLE_V, -TABLE_V / ohm, 3e-15, 0.0)
    engine = HolderGlitch(lambda s: pair_chain(LOCAL, s), DRIVER_OHM, LOAD, LOAD, holder,
                          300e-12)
    weight = engine.near_kernel[0]
    holder.reported = -(1.0 + 2.0 * weight / ohm) / weight
    level = 0.2
    root = level / (1.0 + weight / ohm)
    assert NEWTON_LIMIT == 20 and NEWTON_TOLERANCE == 1e-9
    if iterations is None:
        with pytest.raises(HolderError, match=r"did not converge in 20 iterations at 50\.000 ps"):
            engine.solve(level, root + error, 50e-12, 0.0)
    else:
        voltage, count = engine.solve(level, root + error, 50e-12, 0.0)
        assert count == iterations and voltage == pytest.approx(root, abs=2e-9)


def test_holder_steeper_than_the_port_fails():
    holder = HalfSlope(TABLE_V, -TABLE_V / 4500.0, 3e-15, 0.0)
    engine = HolderGlitch(lambda s: pair_chain(LOCAL, s), DRIVER_OHM, LOAD, LOAD, holder,
                          300e-12)
    holder.reported = 2.0 / engine.near_kernel[0]
    with pytest.raises(HolderError, match=r"singular at 50\.000 ps, 0\.100000 V"):
        engine.solve(0.2, 0.1, 50e-12, 0.0)


def test_victim_leaving_the_table_fails():
    narrow = TableHolder([-0.1, 0.0, 0.1], [1e-6, 0.0, -1e-6], 3e-15, 0.0)
    engine = HolderGlitch(lambda s: pair_chain(INTERMEDIATE, s), DRIVER_OHM, LOAD, LOAD, narrow,
                          600e-12)
    with pytest.raises(HolderError, match=r"at [\d.]+ ps reaches [\d.]+ V, outside the holder's "
                                          r"table \(-0.1 to 0.1 V\)"):
        engine.response((LEAD, RAMP, VDD))


# ----------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------

def engine_of(holder=None, window=600e-12, step=0.25e-12, terms=TERMS):
    return HolderGlitch(lambda s: pair_chain(INTERMEDIATE, s), DRIVER_OHM, LOAD, LOAD,
                        holder or resistor(4500.0, 3e-15), window, terms, step)


@pytest.mark.parametrize("holder, message", [
    (TableHolder([0.0, 0.5, 0.4, 1.0], [0.0, -1e-4, -2e-4, -3e-4], 3e-15, 0.0),
     r"do not increase at 0.5 V \(point 2\)"),
    (TableHolder([0.0, 0.5, 0.5, 1.0], [0.0, -1e-4, -2e-4, -3e-4], 3e-15, 0.0),
     "do not increase at 0.5 V"),
    (TableHolder([0.0, 0.5, 1.0], [0.0, -1e-4], 3e-15, 0.0), "equal rows"),
    (TableHolder([0.0, 0.5, 1.0], [0.0, float("nan"), -1e-4], 3e-15, 0.0), "not finite"),
    (resistor(4500.0, -1e-15), "capacitance -1e-15 F is negative"),
    (resistor(4500.0, float("nan")), "capacitance nan is not a number"),
    (TableHolder(TABLE_V, -TABLE_V / 4500.0, 3e-15, 3.0), "rail 3 V lies outside"),
    (object(), "is not a current table"),
])
def test_garbled_holder(holder, message):
    with pytest.raises(HolderError, match=message):
        engine_of(holder)


@pytest.mark.parametrize("window, step, message", [(0.0, 0.25e-12, "window 0.0 s"),
                                                   (-600e-12, 0.25e-12, "window -6e-10 s"),
                                                   (600e-12, 0.0, "step 0.0 s"),
                                                   (600e-12, -0.25e-12, "step -2.5e-13 s"),
                                                   (float("nan"), 0.25e-12, "window nan s")])
def test_window_and_step_must_be_positive(window, step, message):
    with pytest.raises(HolderError, match=message + " must be positive"):
        engine_of(window=window, step=step)


def test_bad_term_count_and_ramp():
    with pytest.raises(TransformError, match="term count"):
        engine_of(terms=8)
    with pytest.raises(HolderError, match="not \\(start, duration, swing\\)"):
        engine_of().response((LEAD, RAMP))
    with pytest.raises(TransformError, match="ramp duration"):
        engine_of().response((LEAD, 0.0, VDD))


@pytest.mark.parametrize("arguments, message", [((0.0, LOAD, LOAD, 3e-15), "must be positive"),
                                                ((DRIVER_OHM, -LOAD, LOAD, 3e-15), "not be negative"),
                                                ((DRIVER_OHM, LOAD, LOAD, -3e-15), "not be negative"),
                                                ((DRIVER_OHM, LOAD, None, 3e-15), "not a number")])
def test_garbled_port(arguments, message):
    with pytest.raises(HolderError, match=message):
        open_port(lambda s: pair_chain(LOCAL, s), *arguments, abscissa(300e-12, 64))


def test_chain_of_wrong_shape():
    with pytest.raises(HolderError, match="chain gave shape"):
        open_port(lambda s: np.zeros(np.shape(s) + (2, 2)), DRIVER_OHM, LOAD, LOAD, 3e-15,
                  abscissa(300e-12, 64))


# ----------------------------------------------------------------------
# Holder deck
# ----------------------------------------------------------------------

def deck_of(holder, line=None):
    return holder_deck("test", line or coupled_line(LOCAL, 4), holder, Ramp(LEAD, RAMP, 0.0, VDD),
                       DRIVER_OHM, LOAD, LOAD, holder_analysis(300e-12, 0.5e-12))


def test_holder_deck_carries_the_whole_table():
    holder = saturating(0.0, 250e-6, 0.3, 3e-15)
    text = deck_of(holder)
    assert text.splitlines()[0] == "* coxtalk holder ladder  test"
    assert "bholder 0 victim_near i = pwl(v(victim_near),\n+ -0.5, " in text
    assert "cholder victim_near 0 3e-15" in text
    rows = [line for line in text.splitlines() if line.startswith("+ ")]
    pairs = " ".join(row[2:] for row in rows).rstrip(")").split(", ")
    assert len(pairs) == 2 * len(TABLE_V) and rows[-1].endswith(")")
    assert np.allclose([float(value) for value in pairs[1::2]], holder.currents, rtol=1e-9)
    assert " m=" not in text


@pytest.mark.parametrize("holder, message", [
    (TableHolder([0.0, 0.5, 0.4], [0.0, -1e-4, -2e-4], 3e-15, 0.0), "not strictly increasing"),
    (TableHolder([0.0, 0.5, 1.0], [0.0, -1e-4], 3e-15, 0.0), "equal rows"),
    (resistor(4500.0, -1e-15), "capacitance -1e-15 must be a number, not negative"),
    (object(), "is not a current table"),
])
def test_garbled_holder_deck(holder, message):
    with pytest.raises(ReferenceError, match=message):
        deck_of(holder)


# ----------------------------------------------------------------------
# One point per length: convergence and ngspice
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """tt pair of each level at its minimum spacing, from a fresh Magic run."""
    table, count, _ = build_table(TT, Kit(), tmp_path_factory.mktemp("wires"), workers=WORKERS,
                                  spacings=MINIMUM)
    assert count == 3
    load = pin_capacitance(ROOT / library_path(TT), *RECEIVER)
    return {level: make_case(table, level, VDD, load) for level in LEVELS}


def window(case, holder):
    line = case.line
    return holder_window(case, holder,
                         (line.cg + line.cc) * line.length_um + case.terminations.victim_load)


@pytest.fixture(scope="module")
def engine(cases, cell_holders):
    found = {}

    def of(level, held, refined=False):
        key = (level, held, refined)
        if key not in found:
            case, holder = cases[level], cell_holders[(level, held)]
            terms, step = (2 * TERMS, 0.125e-12) if refined else (TERMS, 0.25e-12)
            model = HolderGlitch(lambda s: pair_chain(case.line, s), case.terminations.aggressor_ohm,
                                 case.terminations.victim_load, case.terminations.aggressor_load,
                                 holder, window(case, holder), terms, step)
            response = model.response(aggressor_ramp(held))
            found[key] = glitch(response.time, response.far, holder.rail,
                                f"holder glitch, {level}, victim {held}")
        return found[key]
    return of


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("held", ("low", "high"))
def test_doubled_terms_and_halved_step_move_the_glitch_less_than_a_fifth(engine, level, held):
    first, second = engine(level, held), engine(level, held, refined=True)
    assert abs(first.peak - second.peak) < peak_fifth(second.peak), \
        f"{level}, victim {held}: peak moved {abs(first.peak - second.peak) * 1e3:.4f} mV"
    assert abs(first.width - second.width) < time_fifth(second.width), \
        f"{level}, victim {held}: width moved {abs(first.width - second.width) * 1e12:.4f} ps"


@pytest.fixture(scope="module")
def ladder(cases, cell_holders, tmp_path_factory):
    """The converged ladder with the holder's table as a B source, both levels of each length."""
    runs = tmp_path_factory.mktemp("holder")
    decks, keys = [], []
    for level, case in cases.items():
        for held in ("low", "high"):
            holder = cell_holders[(level, held)]
            low, high = (0.0, VDD) if held == "low" else (VDD, 0.0)
            text = holder_deck(f"{level} {case.length_um:g} um, victim held {held}",
                               coupled_line(case.wire, case.sections), holder,
                               Ramp(LEAD, RAMP, low, high), case.terminations.aggressor_ohm,
                               case.terminations.victim_load, case.terminations.aggressor_load,
                               holder_analysis(window(case, holder), case.max_step))
            decks.append((text, runs / f"{level}_{held}"))
            keys.append((level, held))
    found = {}
    for (level, held), run in zip(keys, run_decks(decks, WORKERS)):
        near, table = run.wave["v(victim_near)"], cell_holders[(level, held)].voltages
        assert table[0] <= near.min() and near.max() <= table[-1], \
            f"{run.folder}: victim near end leaves the holder's table"
        found[(level, held)] = glitch(run.wave["time"], run.wave["v(victim_far)"],
                                      cell_holders[(level, held)].rail,
                                      f"ngspice holder glitch {run.folder}")
    return found


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("held", ("low", "high"))
def test_engine_against_the_ngspice_ladder(engine, ladder, cases, level, held):
    model, reference = engine(level, held), ladder[(level, held)]
    assert cases[level].sections == SECTIONS[level]
    assert abs(model.peak - reference.peak) < peak_fifth(reference.peak), \
        f"{level}, victim {held}: peak {model.peak * 1e3:.3f} mV against {reference.peak * 1e3:.3f} mV"
    assert abs(model.width - reference.width) < time_fifth(reference.width), \
        f"{level}, victim {held}: width {model.width * 1e12:.3f} ps against " \
        f"{reference.width * 1e12:.3f} ps"
