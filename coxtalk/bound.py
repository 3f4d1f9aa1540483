# ----------------------------------------------------------------------
# bound.py  Closed-form glitch bound of the second paper
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass


class BoundError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    peak:   float     # V
    rd:     float     # ohm, victim holding resistance
    rs:     float     # ohm, victim wire from the driver to the coupling location
    cx:     float     # F, coupling capacitance
    cv:     float     # F, victim ground and receiver capacitance
    tr:     float     # s, aggressor 0 to 100% ramp
    tv:     float     # s, (Rd + Rs)(Cx + Cv)


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def vmax(rd, rs, cx, cv, tr, vdd):
    """vmax = (Rd + Rs) Cx / tr (1 - exp(-tr / tv)), scaled by VDD."""
    values = {"Rd": rd, "Rs": rs, "Cx": cx, "Cv": cv, "tr": tr, "VDD": vdd}
    for name, value in values.items():
        if not is_number(value):
            raise BoundError(f"{name} = {value!r} is not a number")
    if rd <= 0 or rs < 0 or cx < 0 or cv <= 0 or tr <= 0 or vdd <= 0:
        raise BoundError(f"bound needs Rd, Cv, tr and VDD positive and Rs, Cx not negative: {values}")
    tv = (rd + rs) * (cx + cv)
    peak = vdd * (rd + rs) * cx / tr * (1.0 - math.exp(-tr / tv))
    return Bound(peak, rd, rs, cx, cv, tr, tv)


def for_line(line, terminations, tr, vdd, location=0.5):
    """Bound of a pair coupled over its whole length, coupling location at a share of it."""
    if not 0.0 <= location <= 1.0:
        raise BoundError(f"coupling location {location!r} is not a share of the length")
    try:
        length = line.length_um
        return vmax(rd=terminations.victim_ohm, rs=line.r * length * location, cx=line.cc * length,
                    cv=line.cg * length + terminations.victim_load, tr=tr, vdd=vdd)
    except (AttributeError, TypeError) as error:
        raise BoundError(f"line or terminations incomplete ({error})") from None


def share_above(bounds, peaks):
    """Share of points where the bound lies above the peak, compared as magnitudes."""
    bounds, peaks = list(bounds), list(peaks)
    if not bounds or len(bounds) != len(peaks):
        raise BoundError(f"{len(bounds)} bounds against {len(peaks)} peaks")
    for value in bounds + peaks:
        if not is_number(value):
            raise BoundError(f"{value!r} is not a number")
    above = sum(1 for bound, peak in zip(bounds, peaks) if abs(bound) > abs(peak))
    return above / len(bounds)
