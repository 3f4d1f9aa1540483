# ----------------------------------------------------------------------
# modal.py  Even and odd modes, ABCD model of the pair
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .wires import WireError


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    """Symmetric coupled pair, per um, over length_um."""
    r:         float        # ohm/um
    l:         float        # H/um
    m:         float        # H/um
    cg:        float        # F/um
    cc:        float        # F/um
    length_um: float

    def __post_init__(self):
        values = (self.r, self.l, self.m, self.cg, self.cc, self.length_um)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"line parameters must be finite numbers: {values}")
        if self.r < 0:
            raise ModelError(f"negative resistance {self.r:g} ohm/um")
        if self.length_um <= 0:
            raise ModelError(f"length {self.length_um:g} um must be positive")
        if self.cg <= 0 or self.cc < 0:
            raise ModelError(f"capacitances Cg {self.cg:g} and Cc {self.cc:g} F/um need Cg > 0, Cc >= 0")
        if self.l <= 0 or not 0 <= self.m < self.l:
            raise ModelError(f"inductances L {self.l:g} and M {self.m:g} H/um need 0 <= M < L")

    @classmethod
    def from_table(cls, table, level, spacing_um):
        """The pair of one level of a wire table at one spacing."""
        try:
            entry = table.level(level)
            point = entry.at(spacing_um)
        except WireError as error:
            raise ModelError(str(error)) from None
        return cls(r=entry.r, l=point.l, m=point.m, cg=point.cg, cc=point.cc,
                   length_um=entry.length_um)


@dataclass(frozen=True)
class Terminations:
    """Near-end driver resistances and far-end receiver capacitances."""
    victim_ohm:      float
    aggressor_ohm:   float
    victim_load:     float       # F
    aggressor_load:  float       # F

    def __post_init__(self):
        values = (self.victim_ohm, self.aggressor_ohm, self.victim_load, self.aggressor_load)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"terminations must be finite numbers: {values}")
        if self.victim_ohm <= 0 or self.aggressor_ohm <= 0:
            raise ModelError(f"driver resistances {self.victim_ohm:g} and {self.aggressor_ohm:g} ohm "
                             f"must be positive")
        if self.victim_load < 0 or self.aggressor_load < 0:
            raise ModelError("receiver capacitances must not be negative")


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mode:
    name: str
    r:    float
    l:    float
    c:    float


def modes(line):
    """Even mode (L + M, Cg) and odd mode (L - M, Cg + 2 Cc)."""
    m = line.m
    even = Mode("even", line.r, line.l + m, line.cg)
    odd = Mode("odd", line.r, line.l - m, line.cg + 2.0 * line.cc)
    return even, odd


def mode_abcd(mode, s, length_um):
    """A, B, C, D of a uniform RLC line at complex frequencies s."""
    s = np.asarray(s, dtype=complex)
    z = mode.r + s * mode.l
    y = s * mode.c
    gamma = np.sqrt(z * y)

    # Z0 = z / gamma keeps the branch of Z0 tied to that of gamma
    z0 = z / gamma
    theta = gamma * length_um
    a = np.cosh(theta)
    b = z0 * np.sinh(theta)
    c = np.sinh(theta) / z0
    return a, b, c, a


def pair_chain(line, s):
    """Four-port chain matrix, [V(0); I(0)] = chain [V(l); I(l)], on the last two axes."""
    even, odd = (mode_abcd(mode, s, line.length_um) for mode in modes(line))
    s = np.asarray(s, dtype=complex)
    chain = np.zeros(s.shape + (4, 4), dtype=complex)

    # conductor block from modes: V1 = Ve + Vo, V2 = Ve - Vo
    for block, (xe, xo) in enumerate(zip(even, odd)):
        row, column = divmod(block, 2)
        rows, columns = slice(2 * row, 2 * row + 2), slice(2 * column, 2 * column + 2)
        chain[..., rows, columns] = 0.5 * np.stack([np.stack([xe + xo, xe - xo], -1),
                                                    np.stack([xe - xo, xe + xo], -1)], -2)
    return chain


# ----------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------

def far_end(line, terminations, s):
    """Far-end voltages per volt of near-end source, [victim, aggressor] by [victim, aggressor]."""
    with np.errstate(over="ignore", invalid="ignore"):
        chain = pair_chain(line, s)
    return terminate(chain, terminations, s, f"{line.length_um:g} um line")


def terminate(chain, terminations, s, what="line"):
    """Far ends of a four-port chain matrix with its drivers and receivers.

    Each near end is a source behind its driver resistance and each far end a
    receiver capacitance, solved on the conductors as a 2 by 2 system.
    """
    s = np.asarray(s, dtype=complex)
    load = np.zeros(s.shape + (2, 2), dtype=complex)
    load[..., 0, 0] = s * terminations.victim_load
    load[..., 1, 1] = s * terminations.aggressor_load
    drive = np.diag([terminations.victim_ohm, terminations.aggressor_ohm]).astype(complex)

    # E = (A + B Y) V + Rd (C + D Y) V, overflow caught below
    with np.errstate(over="ignore", invalid="ignore"):
        a, b = chain[..., :2, :2], chain[..., :2, 2:]
        c, d = chain[..., 2:, :2], chain[..., 2:, 2:]
        system = a + b @ load + drive @ (c + d @ load)
    if not np.all(np.isfinite(system)):
        raise ModelError(f"{what} overflows at |s| up to {np.max(np.abs(s)):.3g}")
    return np.linalg.inv(system)


def mode_circuits(line, driver_ohm, load, s):
    """Far-end transfer of the even and the odd mode circuit alone, equal terminations."""
    result = []
    for mode in modes(line):
        a, b, c, d = mode_abcd(mode, s, line.length_um)
        y = np.asarray(s, dtype=complex) * load
        result.append(1.0 / (a + b * y + driver_ohm * (c + d * y)))
    return tuple(result)


def transfer(line, terminations, frequencies):
    """Victim far end per volt of the aggressor's and of its own source, at j 2 pi f."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ModelError("frequencies must be positive and finite")
    solution = far_end(line, terminations, 2j * np.pi * frequencies)
    return solution[..., 0, 1], solution[..., 0, 0]
