# ----------------------------------------------------------------------
# test_reference.py  Coupled-line netlist writer and ladder runs
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from coxtalk.reference import (ACCURACY, Phasor, Ramp, ReferenceError, Wire, ac_analysis,
                               coupled_line, ladder_deck, read_ac, source_text,
                               tightened, tran_analysis)
from coxtalk.runs import RunError, run_deck

CASES = Path(__file__).parent / "cases" / "reference"
WIRE = Wire(r=0.168, l=0.5483e-12, m=0.3804e-12, cg=46.63e-18, cc=105.72e-18, length_um=200.0)


def elements(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and not line.startswith((".", "*")):
            found[words[0]] = words[1:]
    return found


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def test_line_totals_equal_per_um_times_length():
    found = elements(coupled_line(WIRE, 8))
    total = lambda prefix: sum(float(nodes[-1]) for name, nodes in found.items()
                               if re.fullmatch(prefix + r"\d+", name))
    assert total("rv") == pytest.approx(0.168 * 200.0) and total("ra") == pytest.approx(33.6)
    assert total("lv") == pytest.approx(0.5483e-12 * 200.0)
    assert total("cgv") == pytest.approx(46.63e-18 * 200.0)
    assert total("cc") == pytest.approx(105.72e-18 * 200.0)
    assert len([name for name in found if re.fullmatch(r"k\d+", name)]) == 8


def test_mutual_inductors_couple_facing_sections():
    found = elements(coupled_line(WIRE, 4))
    assert found["k3"][:2] == ["lv3", "la3"]
    assert float(found["k3"][2]) == pytest.approx(0.3804 / 0.5483)
    assert found["cc2"][:2] == ["v2", "a2"]


def test_end_nodes_carry_half_a_section():
    found = elements(coupled_line(WIRE, 4))
    assert float(found["cgv0"][-1]) == pytest.approx(float(found["cgv1"][-1]) / 2)
    assert float(found["cc4"][-1]) == pytest.approx(float(found["cc2"][-1]) / 2)


def test_ports_are_near_then_far():
    first = coupled_line(WIRE, 64).splitlines()[0]
    assert first == ".subckt coupled_line v0 a0 v64 a64"


@pytest.mark.parametrize("changes", [{"r": -0.1}, {"m": 0.6e-12}, {"cg": 0.0},
                                     {"length_um": -1.0}, {"cc": float("nan")}])
def test_bad_wire_is_refused(changes):
    values = dict(r=0.168, l=0.5483e-12, m=0.3804e-12, cg=46.63e-18, cc=105.72e-18, length_um=200.0)
    values.update(changes)
    with pytest.raises(ReferenceError):
        coupled_line(Wire(**values), 8)


@pytest.mark.parametrize("sections", [0, -4, 2.5])
def test_bad_section_count_is_refused(sections):
    with pytest.raises(ReferenceError, match="section count"):
        coupled_line(WIRE, sections)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_sources():
    assert source_text(Ramp(20e-12, 50e-12, 1.8, 0.0)) == "pwl(0 1.8 2e-11 1.8 7e-11 0)"
    assert source_text(1.8) == "dc 1.8"
    assert source_text(Phasor()) == "dc 0 ac 1"
    with pytest.raises(ReferenceError):
        source_text("high")
    with pytest.raises(ReferenceError):
        Ramp(-1e-12, 50e-12, 0.0, 1.8).text()


def test_deck_holds_drivers_line_and_receivers():
    text = ladder_deck("t", coupled_line(WIRE, 4), Ramp(20e-12, 50e-12, 0.0, 1.8), 0.0, 150.0, 120.0,
                       2e-15, 3e-15, tran_analysis(1e-9, 0.5e-12))
    found = elements(text)
    assert found["rvictim"] == ["victim_source", "victim_near", "150"]
    assert found["raggressor"] == ["aggressor_source", "aggressor_near", "120"]
    assert found["cvictim"] == ["victim_far", "0", "2e-15"]
    assert found["xline"] == ["victim_near", "aggressor_near", "victim_far", "aggressor_far",
                              "coupled_line"]
    assert "tran 5e-13 1e-09 0 5e-13" in text
    assert "$" not in text


def option_line(text):
    lines = [line.split() for line in text.splitlines() if line.startswith(".option")]
    assert len(lines) == 1
    return dict(word.split("=") for word in lines[0][1:])


def test_deck_runs_at_the_accuracy_given():
    analysis = tran_analysis(1e-9, 0.5e-12)
    assert option_line(ladder_deck("t", coupled_line(WIRE, 4), 0.0, 0.0, 150.0, 150.0, 2e-15, 2e-15, analysis)) \
        == {"reltol": "1e-05", "abstol": "1e-15", "vntol": "1e-08", "chgtol": "1e-18"}
    tight = ladder_deck("t", coupled_line(WIRE, 4), 0.0, 0.0, 150.0, 150.0, 2e-15, 2e-15, analysis,
                        tightened(ACCURACY))
    assert option_line(tight) == {"reltol": "1e-06", "abstol": "1e-16", "vntol": "1e-08",
                                  "chgtol": "1e-19"}


def test_tightened_divides_three_tolerances_by_ten():
    found = tightened({"reltol": 2e-4, "abstol": 3e-13, "vntol": 5e-7, "chgtol": 7e-16})
    assert found == pytest.approx({"reltol": 2e-5, "abstol": 3e-14, "vntol": 5e-7,
                                   "chgtol": 7e-17}, rel=1e-12)


@pytest.mark.parametrize("accuracy, factor", [
    ({"reltol": 1e-5, "abstol": 1e-15, "vntol": 1e-8}, 10.0),
    ({**ACCURACY, "gmin": 1e-12}, 10.0),
    ({**ACCURACY, "reltol": 0.0}, 10.0),
    ({**ACCURACY, "abstol": "1e-15"}, 10.0),
    ({**ACCURACY, "chgtol": float("nan")}, 10.0),
    ({**ACCURACY, "vntol": True}, 10.0),
    (ACCURACY, 1.0),
    (ACCURACY, 0.1),
])
def test_garbled_accuracy_is_refused(accuracy, factor):
    with pytest.raises(ReferenceError):
        tightened(accuracy, factor)
    if factor == 10.0:
        with pytest.raises(ReferenceError):
            ladder_deck("t", coupled_line(WIRE, 4), 0.0, 0.0, 150.0, 150.0, 2e-15, 2e-15,
                        tran_analysis(1e-9, 1e-12), accuracy)


@pytest.mark.parametrize("ohm, load", [(0.0, 1e-15), (150.0, -1e-15)])
def test_bad_terminations_are_refused(ohm, load):
    with pytest.raises(ReferenceError):
        ladder_deck("t", coupled_line(WIRE, 4), 0.0, 0.0, ohm, 150.0, load, 1e-15, tran_analysis(1e-9, 1e-12))


def test_bad_analyses_are_refused():
    with pytest.raises(ReferenceError):
        tran_analysis(0.0, 1e-12)
    with pytest.raises(ReferenceError):
        ac_analysis(-1.0)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_ac_result_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency victim_re victim_im\n 1.0e+09 2.5e-01 -1.0e-01\n")
    assert read_ac(path, 1e9) == complex(0.25, -0.1)


@pytest.mark.parametrize("text", ["", " frequency victim_re victim_im\n",
                                  " frequency victim_re victim_im\n 1e9 x 0\n",
                                  " frequency victim_re victim_im\n 2e9 0.1 0\n",
                                  " frequency victim_re victim_im\n 1e9 nan 0\n"])
def test_garbled_ac_result_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ReferenceError):
        read_ac(path, 1e9)


def test_missing_ac_result_fails(tmp_path):
    with pytest.raises(ReferenceError, match="missing"):
        read_ac(tmp_path / "none.txt", 1e9)


def test_short_line_follows_its_driver(tmp_path):
    text = ladder_deck("t", coupled_line(Wire(0.1, 0.5e-12, 0.3e-12, 4e-17, 1e-16, 10.0), 4),
                       Ramp(10e-12, 50e-12, 0.0, 1.8), 0.0, 150.0, 150.0, 1e-15, 1e-15,
                       tran_analysis(300e-12, 0.5e-12))
    run = run_deck(text, tmp_path / "run")
    assert run.wave["v(victim_far)"][-1] == pytest.approx(1.8, abs=1e-3)
    assert 0.0 < max(run.wave["v(aggressor_far)"]) < 0.2


def test_broken_deck_fails(tmp_path):
    text = (CASES / "broken_ladder.sp").read_text()
    with pytest.raises(RunError):
        run_deck(text, tmp_path / "run")
