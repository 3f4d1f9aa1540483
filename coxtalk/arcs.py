# ----------------------------------------------------------------------
# arcs.py  Timing arcs and side states from Liberty functions
# ----------------------------------------------------------------------

import itertools
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

# timing types, and the capacitance runs that share the arc decks
COMBINATIONAL = "combinational"
ENABLE        = "three_state_enable"
DISABLE       = "three_state_disable"
RISING_EDGE   = "rising_edge"
CAPACITANCE   = "capacitance"
SETUP         = "setup_rising"
HOLD          = "hold_rising"
PULSE         = "min_pulse_width"

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}


class FunctionError(ValueError):
    pass


# ----------------------------------------------------------------------
# Expression tree
# ----------------------------------------------------------------------

class Expr:
    def variables(self):
        names = set()
        self.collect(names)
        return sorted(names)

    def collect(self, names):
        pass


@dataclass(frozen=True)
class Const(Expr):
    value: bool

    def evaluate(self, values):
        return self.value


@dataclass(frozen=True)
class Var(Expr):
    name: str

    def evaluate(self, values):
        if self.name not in values:
            raise FunctionError(f"no value given for pin {self.name}")
        return bool(values[self.name])

    def collect(self, names):
        names.add(self.name)


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, values):
        return not self.operand.evaluate(values)

    def collect(self, names):
        self.operand.collect(names)


@dataclass(frozen=True)
class Binary(Expr):
    operator: str
    left:     Expr
    right:    Expr

    def evaluate(self, values):
        left = self.left.evaluate(values)
        right = self.right.evaluate(values)
        if self.operator == "&":
            return left and right
        if self.operator == "|":
            return left or right
        return left != right

    def collect(self, names):
        self.left.collect(names)
        self.right.collect(names)


# ----------------------------------------------------------------------
# Function string parser
# ----------------------------------------------------------------------

# Liberty binds inversion first, then XOR, then AND, then OR.
TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|([01])(?![0-9A-Za-z_])|([!'&*|+^()])")
AND_OPERATORS = ("&", "*")
OR_OPERATORS = ("|", "+")


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while True:
            while position < len(text) and text[position].isspace():
                position += 1
            if position == len(text):
                break
            match = TOKEN.match(text, position)
            if not match:
                self.fail(f"unexpected character '{text[position]}'")
            name, constant, operator = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", constant))
            else:
                self.tokens.append(("op", operator))
            position = match.end()
        self.position = 0

    def fail(self, message):
        raise FunctionError(f"function '{self.text}': {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def starts_factor(self):
        kind, value = self.peek()
        return kind in ("name", "const") or value in ("(", "!")

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        expr = self.or_level()
        if self.peek()[1] == ")":
            self.fail("unbalanced parenthesis")
        if self.position < len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return expr

    def or_level(self):
        expr = self.and_level()
        while self.peek()[1] in OR_OPERATORS:
            self.take()
            expr = Binary("|", expr, self.and_level())
        return expr

    # Juxtaposed factors ("A B", "A(B)") are an AND, as in Liberty.
    def and_level(self):
        expr = self.xor_level()
        while True:
            if self.peek()[1] in AND_OPERATORS:
                self.take()
            elif not self.starts_factor():
                return expr
            expr = Binary("&", expr, self.xor_level())

    def xor_level(self):
        expr = self.factor()
        while self.peek()[1] == "^":
            self.take()
            expr = Binary("^", expr, self.factor())
        return expr

    def factor(self):
        kind, value = self.take()
        if kind is None:
            self.fail("ends after an operator")
        if value == "!":
            expr = Not(self.factor())
        elif value == "(":
            expr = self.or_level()
            if self.take()[1] != ")":
                self.fail("unbalanced parenthesis")
        elif kind == "name":
            expr = Var(value)
        elif kind == "const":
            expr = Const(value == "1")
        else:
            self.fail(f"unexpected '{value}'")
        while self.peek()[1] == "'":
            self.take()
            expr = Not(expr)
        return expr


def parse_function(text):
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not a string")
    return Parser(text).parse()


# ----------------------------------------------------------------------
# Side states and arcs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    pin:    str
    values: tuple
    sense:  str

    def as_dict(self):
        return dict(self.values)

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.values)


@dataclass(frozen=True)
class Arc:
    related_pin:  str
    timing_sense: str
    states:       tuple

    def by_sense(self):
        senses = {}
        for state in self.states:
            senses.setdefault(state.sense, []).append(state)
        return {sense: senses[sense] for sense in (POSITIVE, NEGATIVE) if sense in senses}


def as_expr(function):
    return function if isinstance(function, Expr) else parse_function(function)


# States count in binary over the sorted side pins, first pin most significant.
def sensitizing_states(function, pin):
    expr = as_expr(function)
    names = expr.variables()
    if pin not in names:
        raise FunctionError(f"pin {pin} does not appear in function {function}")
    sides = [name for name in names if name != pin]

    states = []
    for levels in itertools.product((False, True), repeat=len(sides)):
        values = dict(zip(sides, levels))
        low = expr.evaluate({**values, pin: False})
        high = expr.evaluate({**values, pin: True})
        if low != high:
            states.append(SideState(pin=pin, values=tuple(zip(sides, levels)),
                                    sense=POSITIVE if high else NEGATIVE))
    return states


def assignments(names):
    """Every assignment of the pins, counting in binary with the first pin most significant."""
    for levels in itertools.product((False, True), repeat=len(names)):
        yield tuple(zip(names, levels))


def nearest(target, candidates):
    """The candidate state that differs from target on the fewest pins, first on a tie."""
    levels = dict(target)
    return min(candidates, key=lambda other: sum(levels[name] != value for name, value in other))


def arcs_of(function, inputs):
    expr = as_expr(function)
    names = expr.variables()
    arcs = []
    for pin in inputs:
        if pin not in names:
            continue
        states = sensitizing_states(expr, pin)
        if not states:
            continue
        senses = {state.sense for state in states}
        sense = senses.pop() if len(senses) == 1 else NON_UNATE
        arcs.append(Arc(related_pin=pin, timing_sense=sense, states=tuple(states)))
    return arcs


# ----------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------

def slowest(values_by_state):
    pairs = list(values_by_state.items() if isinstance(values_by_state, Mapping) else values_by_state)
    if not pairs:
        raise ValueError("slowest: no states given")

    best = None
    greatest = None
    for state, value in pairs:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"slowest: state {state} has a non-number value ({value!r})") from None
        if not math.isfinite(number):
            raise ValueError(f"slowest: state {state} has a non-finite value ({value})")
        if greatest is None or number > greatest:
            best = (state, value)
            greatest = number
    return best
