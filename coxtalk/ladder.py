# ----------------------------------------------------------------------
# ladder.py  The second paper's 2pi, 4pi and 8pi ladders in the Laplace engine
# ----------------------------------------------------------------------

from dataclasses import replace

import numpy as np

from .figures import is_number
from .modal import Line, ModelError, terminate

COUNTS = (2, 4, 8)


def series(z):
    """Chain matrix of a series impedance matrix z, on the last two axes."""
    chain = np.zeros(z.shape[:-2] + (4, 4), dtype=complex)
    chain[..., :2, :2] = np.eye(2)
    chain[..., 2:, 2:] = np.eye(2)
    chain[..., :2, 2:] = z
    return chain


def shunt(y):
    """Chain matrix of a shunt admittance matrix y, on the last two axes."""
    chain = np.zeros(y.shape[:-2] + (4, 4), dtype=complex)
    chain[..., :2, :2] = np.eye(2)
    chain[..., 2:, 2:] = np.eye(2)
    chain[..., 2:, :2] = y
    return chain


def pi_section(line, piece_um, s):
    """Chain matrix of one pi section of piece_um of the pair.

    The series branch holds R and L on each line and M between them, and
    half the section's ground capacitance sits at each end.
    """
    s = np.asarray(s, dtype=complex)
    z = np.zeros(s.shape + (2, 2), dtype=complex)
    z[..., 0, 0] = z[..., 1, 1] = (line.r + s * line.l) * piece_um
    z[..., 0, 1] = z[..., 1, 0] = s * line.m * piece_um
    half = np.zeros(s.shape + (2, 2), dtype=complex)
    half[..., 0, 0] = half[..., 1, 1] = s * line.cg * piece_um / 2.0
    return shunt(half) @ series(z) @ shunt(half)


def coupling(capacitance, s):
    """Chain matrix of a capacitance between the two lines at one node."""
    s = np.asarray(s, dtype=complex)
    y = np.zeros(s.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = y[..., 1, 1] = s * capacitance
    y[..., 0, 1] = y[..., 1, 0] = -s * capacitance
    return shunt(y)


class Ladder:
    """The pair as count pi sections, coupled at one node.

    The line is cut at the coupling location into the part before it and
    the part after it, count / 2 equal sections each, and the coupling
    capacitance of the coupled length, Cc per um times coupled_um, sits
    between the facing nodes there. By default the pair is coupled over its
    whole length at its midpoint. The mutual inductance and the ground
    capacitance run over the whole length.
    """

    def __init__(self, line, count, location_um=None, coupled_um=None):
        if not isinstance(line, Line):
            raise ModelError(f"a ladder needs a Line, not {type(line).__name__}")
        if isinstance(count, bool) or count not in COUNTS:
            raise ModelError(f"pi ladder of {count!r} sections: the count must be 2, 4 or 8")
        length = line.length_um
        location = length / 2.0 if location_um is None else location_um
        coupled = length if coupled_um is None else coupled_um
        for what, value in (("coupling location", location), ("coupled length", coupled)):
            if not is_number(value):
                raise ModelError(f"{what} {value!r} um is not a number")
        if not 0.0 < location < length:
            raise ModelError(f"coupling location {location:g} um lies outside the {length:g} um line")
        if not 0.0 < coupled <= length:
            raise ModelError(f"coupled length {coupled:g} um must lie in (0, {length:g}] um")
        self.line = line
        self.count = count
        self.location_um = float(location)
        self.coupled_um = float(coupled)

    @classmethod
    def from_table(cls, table, level, spacing_um, count, length_um=None, location_um=None,
                   coupled_um=None):
        """The ladder of one level of a wire table at one of its spacings."""
        line = Line.from_table(table, level, spacing_um)
        if length_um is not None:
            if not is_number(length_um):
                raise ModelError(f"length {length_um!r} um is not a number")
            line = replace(line, length_um=length_um)
        return cls(line, count, location_um, coupled_um)

    @property
    def name(self):
        return f"{self.count}pi ladder"

    def chain(self, s):
        """Four-port chain matrix, [V(0); I(0)] = chain [V(l); I(l)]."""
        half = self.count // 2
        before = pi_section(self.line, self.location_um / half, s)
        after = pi_section(self.line, (self.line.length_um - self.location_um) / half, s)
        middle = coupling(self.line.cc * self.coupled_um, s)
        return (np.linalg.matrix_power(before, half) @ middle
                @ np.linalg.matrix_power(after, half))

    def far_end(self, terminations, s):
        """Far-end voltages per volt of near-end source, [victim, aggressor] by [victim, aggressor]."""
        with np.errstate(over="ignore", invalid="ignore"):
            chain = self.chain(s)
        return terminate(chain, terminations, s, f"{self.name} of {self.line.length_um:g} um")

    def transfer(self, terminations, frequencies):
        """Victim far end per volt of the aggressor's and of its own source, at j 2 pi f."""
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise ModelError("frequencies must be positive and finite")
        solution = self.far_end(terminations, 2j * np.pi * frequencies)
        return solution[..., 0, 1], solution[..., 0, 0]
