# ----------------------------------------------------------------------
# stimulus.py  Deck conditions, supplies and input ramps
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"

# simulator tolerances of the characterisation decks
ACCURACY = {"reltol": "1e-4", "abstol": "1e-13", "vntol": "1e-7", "chgtol": "1e-16"}

POWER_LEVEL = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}


class StimulusError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    corner:   str
    process:  str
    vdd:      float
    temp:     float
    models:   str
    thresholds: tuple            # ((name, fraction), ...) for rise and fall, see thresholds()


def thresholds(header):
    """Fractions for each output edge, from the Liberty header."""
    def fraction(name):
        return getattr(header, name) / 100.0
    return (
        ("rise", (("input", fraction("input_threshold_pct_rise")),
                  ("output", fraction("output_threshold_pct_rise")),
                  ("slew_lower", fraction("slew_lower_threshold_pct_rise")),
                  ("slew_upper", fraction("slew_upper_threshold_pct_rise")))),
        ("fall", (("input", fraction("input_threshold_pct_fall")),
                  ("output", fraction("output_threshold_pct_fall")),
                  ("slew_lower", fraction("slew_lower_threshold_pct_fall")),
                  ("slew_upper", fraction("slew_upper_threshold_pct_fall")))),
    )


def slew_span(condition, edge):
    """Share of the swing between the slew thresholds of an edge."""
    limits = dict(dict(condition.thresholds)[edge])
    span = limits["slew_upper"] - limits["slew_lower"]
    if not 0.0 < span <= 1.0:
        raise StimulusError(f"slew thresholds of the {edge} edge span {span:g} of the swing")
    return span


def full_swing(transition_ns, span):
    """Time of a straight ramp whose span between the slew thresholds takes transition_ns."""
    return transition_ns / span


def supply_lines(cell, pg_types, high):
    """One source per pg_pin, at high or at 0 V by its type."""
    lines = []
    for pin, pg_type in pg_types:
        if pg_type not in POWER_LEVEL:
            raise StimulusError(f"{cell}: pg_pin {pin} of type {pg_type} has no level")
        lines.append(f"V{pin} {pin.lower()} 0 {high if POWER_LEVEL[pg_type] == 'vdd' else '0'}")
    return lines
