# ----------------------------------------------------------------------
# test_arcs.py  Function parser, side states and slowest state
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from coxtalk.arcs import (FunctionError, arcs_of, parse_function, sensitizing_states,
                          slowest)
from coxtalk.kit import Kit
from coxtalk.libread import read_cell

FUNCTIONS = tomllib.loads((Path(__file__).parent / "cases" / "arcs" / "functions.toml").read_text())


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, values, expected", [
    ("A B + C'",   {"A": 1, "B": 1, "C": 1}, True),
    ("A B + C'",   {"A": 1, "B": 0, "C": 1}, False),
    ("A*B | !C",   {"A": 0, "B": 1, "C": 0}, True),
    ("A ^ B & C",  {"A": 1, "B": 1, "C": 0}, False),
    ("A | B ^ C",  {"A": 0, "B": 1, "C": 1}, False),
    ("(A + 1) & 0", {"A": 1}, False),
])
def test_evaluate(text, values, expected):
    assert parse_function(text).evaluate(values) is expected


def test_variables_sorted():
    assert parse_function("(C & !A) | B'").variables() == ["A", "B", "C"]


@pytest.mark.parametrize("text", ["(A & B", "A &", "", "A # B", "A)", "| A", "A 2"])
def test_garbled_function(text):
    with pytest.raises(FunctionError) as error:
        parse_function(text)
    assert f"'{text}'" in str(error.value)


# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(FUNCTIONS))
def test_kit_cell_states(cell):
    case = FUNCTIONS[cell]
    arcs = arcs_of(case["function"], case["inputs"])
    found = {arc.related_pin: (arc.timing_sense, [[state.when(), state.sense] for state in arc.states])
             for arc in arcs}
    expected = {pin: (arc["timing_sense"], arc["states"]) for pin, arc in case["arcs"].items()}
    assert found == expected


def test_functions_match_kit():
    kit = Kit()
    library = kit.liberty("tt_025C_1v80")
    for cell, case in FUNCTIONS.items():
        kit_cell = read_cell(library, kit.cell_name(cell))
        assert kit_cell.inputs == case["inputs"]
        assert [kit_cell.pins[pin].function for pin in kit_cell.outputs] == [case["function"]]


def test_state_counts():
    function = FUNCTIONS["a221oi_1"]["function"]
    arcs = arcs_of(function, FUNCTIONS["a221oi_1"]["inputs"])
    assert sum(len(arc.states) for arc in arcs) == 21
    assert len(sensitizing_states(function, "C1")) == 9

    state = sensitizing_states(FUNCTIONS["nand3_1"]["function"], "A")
    assert [(s.as_dict(), s.sense) for s in state] == [({"B": True, "C": True}, "negative_unate")]


def test_mux_select_senses():
    select = arcs_of(FUNCTIONS["mux2i_1"]["function"], ["S"])[0]
    senses = select.by_sense()
    assert [state.when() for state in senses["positive_unate"]] == ["A0&!A1"]
    assert [state.when() for state in senses["negative_unate"]] == ["!A0&A1"]


@pytest.mark.parametrize("text", ["A & B", "A | (B & !A)"])
def test_single_sense_not_invented(text):
    for arc in arcs_of(text, ["A", "B"]):
        assert arc.timing_sense == "positive_unate"
        assert set(arc.by_sense()) == {"positive_unate"}


def test_xor_is_non_unate():
    arcs = arcs_of("A ^ B", ["A", "B"])
    assert [arc.timing_sense for arc in arcs] == ["non_unate", "non_unate"]
    assert [(s.when(), s.sense) for s in arcs[0].states] == [("!B", "positive_unate"),
                                                             ("B", "negative_unate")]


def test_pins_without_arcs():
    assert [arc.related_pin for arc in arcs_of("A | (A & B)", ["A", "B", "C"])] == ["A"]
    with pytest.raises(FunctionError, match="C"):
        sensitizing_states("A & B", "C")


# ----------------------------------------------------------------------
# Slowest state
# ----------------------------------------------------------------------

def test_slowest_picks_largest():
    assert slowest({"B&C": 0.2, "!B&C": 0.3}) == ("!B&C", 0.3)
    assert slowest({"!B&C": 0.3, "B&C": 0.2}) == ("!B&C", 0.3)
    assert slowest([("first", 0.25), ("second", 0.25)]) == ("first", 0.25)


@pytest.mark.parametrize("values", [{}, {"B": 0.1, "C": math.nan}, {"B": math.inf}, {"B": "slow"}])
def test_slowest_bad_input(values):
    with pytest.raises(ValueError):
        slowest(values)
