# ----------------------------------------------------------------------
# test_abcd_check.py  ABCD model against the converged ngspice ladder
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from coxtalk.abcd_check import check_length, main
from coxtalk.kit import Kit
from coxtalk.ladder_side import ladder_sides
from coxtalk.libread import pin_capacitance
from coxtalk.report import Row
from coxtalk.wires import build_table
from coxtalk.xtalk import RECEIVER, library_path, make_case, peak_fifth, time_fifth

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_025C_1v80"
LEVELS = ("local", "intermediate", "global")
MINIMUM = {"local": [0.14], "intermediate": [0.30], "global": [1.60]}
WORKERS = 2


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """tt wire table at each level's minimum spacing, from a fresh Magic run."""
    built, count, _ = build_table(TT, Kit(), tmp_path_factory.mktemp("wires"), workers=WORKERS,
                                  spacings=MINIMUM)
    assert count == 3
    return built


@pytest.fixture(scope="module")
def outcome(table, tmp_path_factory):
    runs = tmp_path_factory.mktemp("abcd")
    load = pin_capacitance(ROOT / library_path(TT), *RECEIVER)
    found = {}

    def of(level):
        if level not in found:
            found[level] = check_length(make_case(table, level, 1.8, load), runs, WORKERS,
                                        log=lambda line: None)
        return found[level]
    return of


def listed(rows):
    return "; ".join(f"{row.figure} off by {abs(row.difference) * (1e3 if row.unit == 'mV' else 1e12):.3f} "
                     f"{row.unit}" for row in rows)


# ----------------------------------------------------------------------
# Model against ladder
# ----------------------------------------------------------------------

@pytest.mark.parametrize("level", LEVELS)
def test_model_against_ladder(outcome, level):
    result = outcome(level)
    assert result.model_error is None, f"ABCD model misses the ladder at {level}: {result.model_error}"
    misses = [row for row in result.rows if not row.passed]
    assert len(result.rows) == 14 and not misses, \
        f"ABCD model misses the ladder at {level}: {listed(misses)}"


def test_convergence_ladder_doubles_sections_halves_step_and_tightens(table):
    # finding R20: the tolerance belongs in the convergence check
    case = make_case(table, "global", 1.8, 2.4e-15)
    for side, sections, step, tolerances in zip(
            ladder_sides(case), (128, 256), (0.5e-12, 0.25e-12),
            ({"reltol": "1e-05", "abstol": "1e-15", "chgtol": "1e-18"},
             {"reltol": "1e-06", "abstol": "1e-16", "chgtol": "1e-19"})):
        decks, _ = side.base_decks(Path("unused"))
        for text, _ in decks:
            option = [line.split()[1:] for line in text.splitlines() if line.startswith(".option")]
            assert dict(word.split("=") for word in option[0]) == {**tolerances, "vntol": "1e-08"}
            assert f"* {sections} sections of " in text
            assert f"tran {step:.10g} " in text


@pytest.mark.parametrize("level", LEVELS)
def test_ladder_converged(outcome, level):
    moved = [row for row in outcome(level).convergence if not row.passed]
    assert not moved, f"ladder not converged at {level}: {listed(moved)}"


@pytest.mark.parametrize("level", LEVELS)
def test_composed_ladder_equals_its_direct_runs(outcome, level):
    result = outcome(level)
    assert len(result.composition) == 8
    apart = [row for row in result.composition if not row.passed or row.model_n != row.ladder_n]
    assert not apart, f"composed ladder misses its direct runs at {level}: {listed(apart)}"


@pytest.mark.parametrize("level", LEVELS)
def test_transfer_against_ladder_ac_run(outcome, level):
    model, ladder = outcome(level).ac
    assert abs(model - ladder) <= 0.01 * abs(ladder), f"ABCD model misses the ladder's AC run at {level}"


@pytest.mark.parametrize("level", LEVELS)
def test_every_extremum_lies_in_its_window(outcome, level):
    result = outcome(level)
    for figures in (result.model, result.ladder):
        for key, found in figures.searches.items():
            for extremum in (found.least, found.greatest):
                low, high = extremum.window
                assert low <= extremum.skew <= high
                assert extremum.no_interaction or extremum.bracket < time_fifth(extremum.delay) * 5 / 4


def test_global_opposite_aggressor_pulls_the_victim_back(outcome):
    """At 4000 um the opposite aggressor's greatest delay has three crossings."""
    result = outcome("global")
    for figures in (result.model, result.ladder):
        assert figures.extrema[("rise", "opposite", "greatest")].crossings == 3


# ----------------------------------------------------------------------
# Allowed differences
# ----------------------------------------------------------------------

def test_fifths_of_the_budget():
    assert peak_fifth(0.5) == pytest.approx(3e-3)
    assert time_fifth(39.9e-12) == pytest.approx(0.4e-12)
    assert time_fifth(41e-12) == pytest.approx(0.41e-12)


@pytest.mark.parametrize("difference, passed", [(2.99e-3, True), (3.01e-3, False),
                                                (-2.99e-3, True), (-3.01e-3, False)])
def test_row_at_its_limit(difference, passed):
    row = Row("glitch peak", 0.100 + difference, 0.100, peak_fifth(0.1), "mV")
    assert row.passed is passed


# ----------------------------------------------------------------------
# Command and report
# ----------------------------------------------------------------------

def test_missing_wire_table_fails(tmp_path, capsys):
    assert main(["--table", str(tmp_path / "none.toml"), "--runs", str(tmp_path / "runs")]) == 2
    assert "wire table" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["--corner", "nokit_025C_1v80", "--runs", str(tmp_path / "runs")]) == 2
    assert "unknown corner" in capsys.readouterr().err


def test_report_holds_the_three_lengths_and_its_run():
    text = (ROOT / "docs" / "abcd-check.md").read_text()
    assert re.search(r"\| command \| `python -m coxtalk.abcd_check --doc docs/abcd-check.md` \|", text)
    assert re.search(r"\| date \| 20\d\d-\d\d-\d\d \d\d:\d\d UTC \|", text)
    for level in LEVELS:
        assert len(re.findall(rf"^\| {level} \| .* \| pass \|$", text, re.M)) == 14
    assert "FAIL" not in text
