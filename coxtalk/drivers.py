# ----------------------------------------------------------------------
# drivers.py  Nonlinear holders of quiet victim drivers
# ----------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import time
from collections.abc import Mapping
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import numpy as np

from .arcs import FunctionError, assignments, parse_function
from .characterise import CharacteriseError, enabling_states
from .extract import ExtractError, netlist_ports, subckt_header
from .kit import CORNERS, Kit, KitError
from .libread import LibertyError, read_cell
from .measure import MeasureError, read_wrdata
from .runs import RunError, fresh_folder, run_batch, run_pool
from .stimulus import ACCURACY, DECKS, StimulusError, supply_lines

CELLS  = ("buf_8", "nand3_1", "a221oi_1", "mux2i_1", "ebufn_2", "sdfxtp_1", "inv_1", "nand2_1",
          "dfxtp_1")
LEVELS = ("high", "low")

# output sweep
OVERDRIVE_V  = 0.5
STEP_V       = 0.005
RAIL_LIMIT_V = 0.010
GRID_V       = 1e-9       # agreement asked of a table's end and half-supply points
TIE_SHARE    = float(ACCURACY["reltol"])

# small signal, rail to half supply
AC_HZ      = 1e6
CAP_POINTS = 11
CAPACITANCE_RULE = (f"mean small-signal capacitance at {AC_HZ / 1e6:g} MHz over {CAP_POINTS} "
                    f"evenly spaced points from the level's rail to half the supply")

# output ramp for the charge check of the capacitance
CHARGE_LEAD_PS = 50.0
CHARGE_RAMP_PS = 200.0
CHARGE_TAIL_PS = 200.0
CHARGE_STEP_PS = 0.5

# clocked transient that stores a flip-flop's bit
STORE_LEAD_NS = 1.0
STORE_EDGE_NS = 0.02
STORE_HOLD_NS = 1.0
STORE_STEP_NS = 0.005
STORED_SHARE  = 0.1       # output within this share of the supply of its rail


class DriverError(Exception):
    pass


# ----------------------------------------------------------------------
# Holder table
# ----------------------------------------------------------------------

def zero_current_voltage(voltages, currents, where):
    """Voltage at which the interpolated current of a holder table crosses zero.

    The current must be positive below the crossing and negative above it, so a
    table that never crosses, crosses more than once or has a dead band fails.
    """
    positive = np.nonzero(currents > 0)[0]
    negative = np.nonzero(currents < 0)[0]
    if not len(positive) or not len(negative):
        raise DriverError(f"{where}: current never changes sign between {voltages[0]:g} and "
                          f"{voltages[-1]:g} V")
    last, first = positive[-1], negative[0]
    if last > first:
        raise DriverError(f"{where}: current changes sign more than once (positive at "
                          f"{voltages[last]:g} V above negative at {voltages[first]:g} V)")
    if first - last > 2:
        raise DriverError(f"{where}: current is zero from {voltages[last + 1]:g} to "
                          f"{voltages[first - 1]:g} V")
    if first - last == 2:
        return float(voltages[last + 1])
    share = currents[last] / (currents[last] - currents[first])
    return float(voltages[last] + share * (voltages[first] - voltages[last]))


@dataclass(frozen=True, eq=False)
class Holder:
    cell:        str
    output:      str
    level:       str
    state:       tuple        # ((pin, bool), ...) inputs held
    stored:      int | None   # flip-flop's stored bit
    clock:       str          # clock level held by a flip-flop, "" otherwise
    vdd:         float
    voltages:    np.ndarray   # V, strictly increasing
    currents:    np.ndarray   # A, into the output node
    capacitance: float        # F
    rail:        float        # V, zero-current voltage of the table

    def __post_init__(self):
        where = self.name
        if self.level not in LEVELS:
            raise DriverError(f"{where}: level is neither high nor low")
        if self.clock not in ("", "high", "low"):
            raise DriverError(f"{where}: clock level {self.clock!r} is neither high nor low")
        if (self.stored is None) != (self.clock == ""):
            raise DriverError(f"{where}: a stored bit and a clock level go together "
                              f"(stored {self.stored!r}, clock {self.clock!r})")
        if self.stored not in (None, 0, 1) or isinstance(self.stored, bool):
            raise DriverError(f"{where}: stored bit {self.stored!r} is neither 0 nor 1")
        if not all(isinstance(pair, tuple) and len(pair) == 2 and isinstance(pair[0], str)
                   and isinstance(pair[1], bool) for pair in self.state):
            raise DriverError(f"{where}: state {self.state!r} is not ((pin, bool), ...)")
        for name in ("vdd", "capacitance", "rail"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise DriverError(f"{where}: {name} {value!r} is not a number")
        if self.vdd <= 0 or self.capacitance <= 0:
            raise DriverError(f"{where}: vdd {self.vdd:g} V and capacitance "
                              f"{self.capacitance:g} F must be positive")

        tables = []
        for name in ("voltages", "currents"):
            values = getattr(self, name)
            if any(isinstance(value, (bool, str)) for value in np.ravel(values)):
                raise DriverError(f"{where}: {name} hold a value that is not a number")
            try:
                values = np.array(values, dtype=float)
            except (TypeError, ValueError):
                raise DriverError(f"{where}: {name} hold a value that is not a number") from None
            if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
                raise DriverError(f"{where}: {name} must be a row of at least two finite numbers")
            values.flags.writeable = False
            object.__setattr__(self, name, values)
            tables.append(values)
        voltages, currents = tables
        if len(voltages) != len(currents):
            raise DriverError(f"{where}: {len(voltages)} voltages against {len(currents)} currents")
        if np.any(np.diff(voltages) <= 0):
            raise DriverError(f"{where}: voltages are not strictly increasing")
        object.__setattr__(self, "vdd", float(self.vdd))
        object.__setattr__(self, "capacitance", float(self.capacitance))
        object.__setattr__(self, "rail", float(self.rail))

        crossing = zero_current_voltage(voltages, currents, where)
        if abs(crossing - self.rail) > GRID_V:
            raise DriverError(f"{where}: rail {self.rail:.9g} V is not the table's zero-current "
                              f"voltage {crossing:.9g} V")
        if abs(self.rail - self.nominal_rail) > RAIL_LIMIT_V:
            raise DriverError(f"{where}: zero current at {self.rail:.4f} V, "
                              f"{1000 * abs(self.rail - self.nominal_rail):.1f} mV from its rail "
                              f"at {self.nominal_rail:g} V (limit {1000 * RAIL_LIMIT_V:g} mV)")

    @property
    def name(self):
        return f"{self.cell} {self.output} held {self.level}"

    @property
    def nominal_rail(self):
        return self.vdd if self.level == "high" else 0.0

    def __eq__(self, other):
        if not isinstance(other, Holder):
            return NotImplemented
        plain = ("cell", "output", "level", "state", "stored", "clock", "vdd", "capacitance", "rail")
        return (all(getattr(self, name) == getattr(other, name) for name in plain)
                and np.array_equal(self.voltages, other.voltages)
                and np.array_equal(self.currents, other.currents))

    def inside(self, v):
        values = np.asarray(v, dtype=float)
        outside = ~((values >= self.voltages[0]) & (values <= self.voltages[-1]))
        if np.any(outside):
            first = values[outside].flat[0]
            raise DriverError(f"{self.name}: {first:g} V is outside its table "
                              f"({self.voltages[0]:g} to {self.voltages[-1]:g} V)")
        return values

    def current(self, v):
        """Current into the output node, linear between table points."""
        result = np.interp(self.inside(v), self.voltages, self.currents)
        return float(result) if result.ndim == 0 else result

    def slope(self, v):
        """dI/dV of the interpolant; a table point takes the interval above it, the last
        point the interval below."""
        values = self.inside(v)
        slopes = np.diff(self.currents) / np.diff(self.voltages)
        index = np.clip(np.searchsorted(self.voltages, values, side="right") - 1,
                        0, len(slopes) - 1)
        result = slopes[index]
        return float(result) if result.ndim == 0 else result

    @property
    def conductance_at_rail(self):
        return -self.slope(self.rail)

    @property
    def current_at_half(self):
        return self.current(self.vdd / 2)


def sweep_voltages(vdd):
    """Sweep points from 0.5 V below ground to 0.5 V above the supply, half supply among them."""
    span = vdd + 2 * OVERDRIVE_V
    steps = round(span / STEP_V)
    half = (vdd / 2 + OVERDRIVE_V) / STEP_V
    if abs(steps * STEP_V - span) > GRID_V or abs(half - round(half)) > 1e-6:
        raise DriverError(f"supply {vdd:g} V does not fall on the {1000 * STEP_V:g} mV sweep grid")
    return np.round(-OVERDRIVE_V + STEP_V * np.arange(steps + 1), 9)


def check_sweep(holder):
    """A table that spans at least the sweep and holds a point at half the supply."""
    voltages = holder.voltages
    low, high = -OVERDRIVE_V, holder.vdd + OVERDRIVE_V
    if voltages[0] > low + GRID_V or voltages[-1] < high - GRID_V:
        raise DriverError(f"{holder.name}: sweep runs from {voltages[0]:g} to {voltages[-1]:g} V "
                          f"and does not cover {low:g} to {high:g} V")
    if not np.any(np.abs(voltages - holder.vdd / 2) <= GRID_V):
        raise DriverError(f"{holder.name}: sweep has no point at half the supply "
                          f"({holder.vdd / 2:g} V)")


# ----------------------------------------------------------------------
# Weakest state
# ----------------------------------------------------------------------

def weakest(currents_by_state):
    """(state, current) of the smallest holding current at half the supply.

    Currents within TIE_SHARE of the smallest count as tied, and the first of
    them in the order given is kept, because ngspice resolves a current only to
    its relative tolerance.  Every current must be a finite, nonzero number,
    and all must have one sign, since each state is meant to hold one level.
    """
    pairs = list(currents_by_state.items() if isinstance(currents_by_state, Mapping)
                 else currents_by_state)
    if not pairs:
        raise DriverError("weakest: no states given")
    numbers = []
    for state, value in pairs:
        if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.floating)):
            raise DriverError(f"weakest: state {state} has a non-number current ({value!r})")
        number = float(value)
        if not math.isfinite(number) or number == 0:
            raise DriverError(f"weakest: state {state} has a current of {number} A")
        numbers.append(number)
    if len({number > 0 for number in numbers}) > 1:
        raise DriverError("weakest: currents of both signs, so the states do not hold one level")
    least = min(abs(number) for number in numbers)
    index = next(index for index, number in enumerate(numbers)
                 if abs(number) <= least * (1 + TIE_SHARE))
    return pairs[index][0], numbers[index]


# ----------------------------------------------------------------------
# Holding states
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Hold:
    """One placement of a cell: output, level, inputs held and any stored state."""
    output:    str
    level:     str
    state:     tuple              # ((pin, bool), ...)
    stored:    int | None = None
    clock:     str = ""           # clock level held by a flip-flop
    clock_pin: str = ""
    nodesets:  tuple = ()         # ((node, V), ...) inside the cell


def ordered(kit_cell, state):
    order = {pin: index for index, pin in enumerate(kit_cell.inputs)}
    return tuple(sorted(state, key=lambda pair: order.get(pair[0], len(order))))


def unheld(kit_cell, state):
    held = {pin for pin, _ in state}
    return [pin for pin in kit_cell.inputs if pin not in held]


def holding_states(kit_cell, output, level):
    """Every input state that drives a combinational output to a level, enabled if three-state."""
    pin = kit_cell.pins.get(output)
    if pin is None or pin.direction != "output":
        raise DriverError(f"{kit_cell.name}: {output} is not an output")
    if not pin.function:
        raise DriverError(f"{kit_cell.name}: output {output} has no function")
    try:
        function = parse_function(pin.function)
        enables = [()]
        if pin.three_state:
            _, enables = enabling_states(kit_cell, output)
    except (FunctionError, CharacteriseError) as error:
        raise DriverError(f"{kit_cell.name}: {error}") from None

    states = [ordered(kit_cell, state + enable)
              for state in assignments(function.variables())
              if function.evaluate(dict(state)) == (level == "high")
              for enable in enables]
    if not states:
        raise DriverError(f"{kit_cell.name}: no input state holds {output} {level} "
                          f"(function {pin.function})")
    loose = unheld(kit_cell, states[0])
    if loose:
        raise DriverError(f"{kit_cell.name}: inputs {', '.join(loose)} are in neither the function "
                          f"nor the three_state of {output}")
    return states


def flip_flop_holds(kit_cell, output):
    """Placements of a flip-flop's output, each level with the clock held low and high.

    The data pins take the state that stores the bit with the fewest pins
    high, the first in binary order on a tie.
    """
    ff = kit_cell.ff
    clock = ff.clocked_on.strip()
    function = (kit_cell.pins[output].function or "").strip().strip("()")
    if function not in ff.names:
        raise DriverError(f"{kit_cell.name}: output {output} function "
                          f"'{kit_cell.pins[output].function}' is neither of {ff.names}")
    try:
        next_state = parse_function(ff.next_state)
    except FunctionError as error:
        raise DriverError(f"{kit_cell.name}: {error}") from None
    names = next_state.variables()
    if clock not in kit_cell.inputs or clock in names:
        raise DriverError(f"{kit_cell.name}: clock '{clock}' is not an input apart from next_state")
    inverted = function == ff.names[1]

    holds = []
    for level in LEVELS:
        stored = int((level == "high") != inverted)
        states = [state for state in assignments(names)
                  if next_state.evaluate(dict(state)) == bool(stored)]
        if not states:
            raise DriverError(f"{kit_cell.name}: next_state '{ff.next_state}' never stores {stored}, "
                              f"so no state holds {output} {level}")
        data = min(states, key=lambda state: sum(value for _, value in state))
        for clock_level in ("low", "high"):
            state = ordered(kit_cell, ((clock, clock_level == "high"),) + data)
            loose = unheld(kit_cell, state)
            if loose:
                raise DriverError(f"{kit_cell.name}: inputs {', '.join(loose)} are in neither "
                                  f"next_state nor the clock")
            holds.append(Hold(output, level, state, stored, clock_level, clock))
    return holds


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    """A cell's extracted netlist under one corner's conditions."""
    cell:     str
    netlist:  str
    ports:    tuple
    pg_types: tuple               # ((pin, pg_type), ...)
    outputs:  tuple
    corner:   str
    models:   str
    process:  str
    vdd:      float
    temp:     float


def bench_of(kit_cell, corner, netlist, kit=None):
    if corner not in CORNERS:
        raise DriverError(f"{kit_cell.name}: unknown corner '{corner}' "
                          f"(known: {', '.join(CORNERS)})")
    try:
        kit = kit or Kit()
        ports = netlist_ports(netlist, kit_cell.name)
        models = str(kit.models)
    except (KitError, ExtractError) as error:
        raise DriverError(f"{kit_cell.name}: {error}") from None
    pins = set(kit_cell.pins) | {pg.name for pg in kit_cell.pg_pins}
    if set(ports) != pins:
        raise DriverError(f"{netlist}: ports of {kit_cell.name} ({' '.join(ports)}) differ from "
                          f"its Liberty pins ({' '.join(sorted(pins))})")
    facts = CORNERS[corner]
    return Bench(cell=kit_cell.name, netlist=str(Path(netlist).resolve()), ports=tuple(ports),
                 pg_types=tuple((pg.name, pg.pg_type) for pg in kit_cell.pg_pins),
                 outputs=tuple(kit_cell.outputs), corner=corner,
                 models=models, process=facts["process"], vdd=facts["vdd"], temp=facts["temp"])


def internal_nodes(netlist, cell):
    """Nets of a flat subcircuit that are not its ports, in lower case."""
    try:
        first, _, ports = subckt_header(netlist, cell)
    except ExtractError as error:
        raise DriverError(str(error)) from None
    lines = Path(netlist).read_text().splitlines()[first + 1:]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.split()[:1] and line.split()[0].lower() == ".ends":
            break
        else:
            joined.append(line)

    nodes = set()
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].upper()
        if letter == "X":
            nodes.update([word for word in words[1:] if "=" not in word][:-1])
        elif letter == "M":
            nodes.update(words[1:5])
        elif letter in "CRDL":
            nodes.update(words[1:3])
        else:
            raise DriverError(f"{netlist}: {cell} holds a line that is not read: {line.strip()}")
    return sorted({node.lower() for node in nodes} - {port.lower() for port in ports} - {"0"})


def level_text(bench, value):
    return f"{bench.vdd:g}" if value else "0"


def placement_lines(bench, number, sources, output, output_source):
    """Input sources, output source and instance of placement number.

    sources maps each held input to its source value; output_source is the
    value of the source on the output, or None to leave it open.  Any other
    output is left open.
    """
    pg = dict(bench.pg_types)
    lines, nodes = [], []
    for port in bench.ports:
        node = f"n{number}_{port.lower()}"
        if port in pg:
            node = port.lower()
        elif port in sources:
            lines.append(f"V{number}_{port.lower()} {node} 0 {sources[port]}")
        elif port == output:
            if output_source is not None:
                lines.append(f"VOUT{number} {node} 0 {output_source}")
        elif port not in bench.outputs:
            raise DriverError(f"{bench.cell}: input {port} is not held")
        nodes.append(node)
    lines.append(f"X{number} {' '.join(nodes)} {bench.cell}")
    return lines


def nodeset_lines(holds):
    lines = [f".nodeset v(x{number}.{node})={volts:.9g}"
             for number, hold in enumerate(holds) for node, volts in hold.nodesets]
    return lines or ["* none"]


def deck_text(bench, task, placements, analyses, nodesets=("* none",)):
    try:
        supplies = supply_lines(bench.cell, bench.pg_types, f"{bench.vdd:g}")
    except StimulusError as error:
        raise DriverError(str(error)) from None
    values = {"cell": bench.cell, "task": task, "models": bench.models,
              "process": bench.process, "netlist": bench.netlist, "temp": f"{bench.temp:g}",
              "supplies": "\n".join(supplies), "placements": "\n".join(placements),
              "nodesets": "\n".join(nodesets), "analyses": "\n".join(analyses), **ACCURACY}
    return Template((DECKS / "holder_dc.sp").read_text()).substitute(values)


def run_deck(run_dir, text):
    run_dir = fresh_folder(run_dir)
    deck = run_dir / "holder_dc.sp"
    deck.write_text(text)
    try:
        _, log = run_batch(deck)
    except RunError as error:
        raise DriverError(str(error)) from None
    return log


def printed(log, pattern, count, what):
    """Values of the printed lines that match pattern, by placement, count each."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(pattern, line.strip())
        if match:
            found.setdefault(int(match["number"]), []).append(float(match["value"]))
    for number in range(len(count)):
        if len(found.get(number, [])) != count[number]:
            raise DriverError(f"{log}: {len(found.get(number, []))} {what} printed for placement "
                              f"{number}, {count[number]} expected")
    return found


def held_sources(bench, state):
    return {pin: level_text(bench, value) for pin, value in state}


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def holding_currents(bench, candidates, run_dir):
    """Current into each candidate's output held at half the supply, one placement each.

    candidates is a list of (output, state); the currents come back in its order.
    """
    placements = []
    for number, (output, state) in enumerate(candidates):
        placements += placement_lines(bench, number, held_sources(bench, state), output,
                                      f"{bench.vdd / 2:g}")
    analyses = ["op"] + [f"print i(vout{number})" for number in range(len(candidates))]
    text = deck_text(bench, f"holding currents of {len(candidates)} states at half supply",
                     placements, analyses)
    log = run_deck(run_dir, text)
    found = printed(log, r"i\(vout(?P<number>\d+)\) = (?P<value>\S+)", [1] * len(candidates),
                    "currents")
    return [found[number][0] for number in range(len(candidates))]


def store(bench, holds, run_dir):
    """Nodesets of each flip-flop placement after a clocked transient stores its bit.

    The data pins sit at their held levels, the clock rises once after
    STORE_LEAD_NS and then stays at the level the hold gives it.  The values
    of the cell's internal nodes at the end are returned, one tuple per hold.
    """
    edge, lead, dwell = STORE_EDGE_NS, STORE_LEAD_NS, STORE_HOLD_NS
    stop = lead + 2 * (edge + dwell)
    vdd = f"{bench.vdd:g}"
    placements = []
    for number, hold in enumerate(holds):
        if hold.stored is None or hold.clock not in LEVELS:
            raise DriverError(f"{bench.cell}: hold of {hold.output} {hold.level} has no stored bit "
                              f"and clock level")
        sources = held_sources(bench, hold.state)
        if hold.clock_pin not in sources:
            raise DriverError(f"{bench.cell}: clock pin {hold.clock_pin!r} is not in the held state")
        points = [(0, "0"), (lead, "0"), (lead + edge, vdd)]
        if hold.clock == "low":
            points += [(lead + edge + dwell, vdd), (lead + 2 * edge + dwell, "0")]
        sources[hold.clock_pin] = "PWL(" + " ".join(f"{at:g}n {value}" for at, value in points) + ")"
        placements += placement_lines(bench, number, sources, hold.output, None)

    nodes = internal_nodes(bench.netlist, bench.cell)
    vectors = []
    for number, hold in enumerate(holds):
        vectors.append(f"v(n{number}_{hold.output.lower()})")
        vectors += [f"v(x{number}.{node})" for node in nodes]
    analyses = [f"tran {STORE_STEP_NS:g}n {stop:g}n 0 {STORE_STEP_NS:g}n",
                f"wrdata store.txt {' '.join(vectors)}"]
    text = deck_text(bench, f"stored bits of {len(holds)} placements", placements, analyses)
    log = run_deck(run_dir, text)
    try:
        wave = read_wrdata(Path(log).parent / "store.txt")
    except MeasureError as error:
        raise DriverError(str(error)) from None
    columns = list(wave)[1:]
    if len(columns) != len(vectors):
        raise DriverError(f"{log}: {len(columns)} waveforms written, {len(vectors)} asked for")

    result = []
    for number, hold in enumerate(holds):
        first = number * (len(nodes) + 1)
        output = wave[columns[first]][-1]
        target = bench.vdd if hold.level == "high" else 0.0
        if abs(output - target) > STORED_SHARE * bench.vdd:
            raise DriverError(f"{bench.cell}: {hold.output} ends at {output:.3f} V after storing "
                              f"bit {hold.stored} with the clock {hold.clock}, not at {target:g} V "
                              f"(deck {Path(log).parent / 'holder_dc.sp'})")
        result.append(tuple((node, float(wave[columns[first + 1 + index]][-1]))
                            for index, node in enumerate(nodes)))
    return result


def ac_lines(holds, voltages):
    """Small-signal analyses at voltages[k][j] on the output of placement k, point j at a time."""
    count = len(voltages[0]) if voltages else 0
    if any(len(row) != count for row in voltages) or len(voltages) != len(holds):
        raise DriverError("small-signal points must be given for every placement, equal in number")
    lines = []
    for point in range(count):
        lines += [f"alter vout{number} dc = {row[point]:.9g}" for number, row in enumerate(voltages)]
        lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        for number in range(len(holds)):
            lines += [f"print real(i(vout{number}))", f"print imag(i(vout{number}))"]
        lines.append("destroy all")
    return lines


def ac_figures(log, holds, voltages):
    """(V, conductance S, capacitance F) rows of each placement from the printed AC currents."""
    count = [2 * len(row) for row in voltages]
    found = printed(log, r"(real|imag)\(i\(vout(?P<number>\d+)\)\) = (?P<value>\S+)", count,
                    "small-signal currents")
    omega = 2 * math.pi * AC_HZ
    rows = []
    for number in range(len(holds)):
        values = np.array(found[number]).reshape(-1, 2)
        rows.append(np.column_stack([voltages[number], -values[:, 0], -values[:, 1] / omega]))
    return rows


def placements_of(bench, holds):
    placements = []
    for number, hold in enumerate(holds):
        placements += placement_lines(bench, number, held_sources(bench, hold.state), hold.output,
                                      f"dc {bench.vdd / 2:g} ac 1")
    return placements


def small_signal(bench, holds, voltages, run_dir):
    """Conductance and capacitance of each hold's output at the given voltages.

    Returns one array per hold with rows (V, S, F); the conductance is -dI/dV.
    """
    text = deck_text(bench, f"small signal of {len(holds)} placements", placements_of(bench, holds),
                     ac_lines(holds, voltages), nodeset_lines(holds))
    return ac_figures(run_deck(run_dir, text), holds, voltages)


def sweep(bench, holds, run_dir, slices=None):
    """Holder tables of each hold: output current from an operating point at every
    sweep voltage, and the capacitance by CAPACITANCE_RULE.

    Each point is a fresh operating point with the holds' nodesets, because a
    DC transfer curve in ngspice 45 lets a latch lose its bit after the first
    point.  A hold given a stage slice, (voltages, currents), is not swept: its
    operating point at half the supply must agree with the slice within the
    stages' SLICE_SHARE, and the slice becomes its table.
    """
    slices = list(slices) if slices is not None else [None] * len(holds)
    if len(slices) != len(holds):
        raise DriverError(f"{bench.cell}: {len(slices)} slices given for {len(holds)} holds")
    swept = [number for number, found in enumerate(slices) if found is None]
    sliced = [number for number, found in enumerate(slices) if found is not None]
    voltages = sweep_voltages(bench.vdd)
    rails = [bench.vdd if hold.level == "high" else 0.0 for hold in holds]
    cap_points = [np.linspace(rail, bench.vdd / 2, CAP_POINTS) for rail in rails]
    analyses = []
    if sliced:
        analyses += ["op"] + [f"print i(vout{number})" for number in sliced] + ["destroy all"]
    if swept:
        analyses += [f"foreach volt {' '.join(f'{volts:.9g}' for volts in voltages)}"]
        analyses += [f"  alter vout{number} dc = $volt" for number in range(len(holds))]
        analyses += ["  op"] + [f"  print i(vout{number})" for number in swept]
        analyses += ["  destroy all", "end"]
    analyses += ac_lines(holds, cap_points)
    text = deck_text(bench, f"output sweeps of {len(holds)} placements", placements_of(bench, holds),
                     analyses, nodeset_lines(holds))
    log = run_deck(run_dir, text)
    counts = [1 if number in sliced else len(voltages) for number in range(len(holds))]
    found = printed(log, r"i\(vout(?P<number>\d+)\) = (?P<value>\S+)", counts, "sweep currents")
    figures = ac_figures(log, holds, cap_points)

    holders = []
    for number, hold in enumerate(holds):
        where = f"{bench.cell} {hold.output} held {hold.level}"
        table = voltages, np.array(found[number])
        if number in sliced:
            table = sliced_table(where, slices[number], found[number][0], bench.vdd)
        capacitance = figures[number][:, 2]
        if np.any(capacitance <= 0):
            raise DriverError(f"{where}: small-signal capacitance {capacitance.min():g} F is not "
                              f"positive (log {log})")
        rail = zero_current_voltage(*table, where)
        holder = Holder(cell=bench.cell, output=hold.output, level=hold.level, state=hold.state,
                        stored=hold.stored, clock=hold.clock, vdd=bench.vdd, voltages=table[0],
                        currents=table[1], capacitance=float(np.mean(capacitance)), rail=rail)
        check_sweep(holder)
        holders.append(holder)
    return holders


def sliced_table(where, found, half_current, vdd):
    """A stage slice as a holder table, once it agrees with the operating point at half
    the supply."""
    slice_voltages, slice_currents = (np.asarray(values, dtype=float) for values in found)
    at_half = np.flatnonzero(np.abs(slice_voltages - vdd / 2) <= GRID_V)
    if len(at_half) != 1:
        raise DriverError(f"{where}: the stage slice has no point at half the supply")
    from .stages import StageError, check_slice
    try:
        check_slice(float(slice_currents[at_half[0]]), half_current, where)
    except StageError as error:
        raise DriverError(str(error)) from None
    return slice_voltages, slice_currents


def charge_capacitance(bench, hold, holder, run_dir, ramp_ps=CHARGE_RAMP_PS):
    """Output capacitance from the charge taken by a ramp of the output source.

    The source is held at the level's rail for CHARGE_LEAD_PS, ramps to half
    the supply in ramp_ps and stays there for CHARGE_TAIL_PS.  The source's
    current less the holder's DC current at each instant is integrated and
    divided by the voltage moved, which averages C(v) over the range that
    CAPACITANCE_RULE samples.
    """
    if hold.level not in LEVELS:
        raise DriverError(f"{bench.cell}: hold of {hold.output} has level {hold.level!r}, "
                          f"neither high nor low")
    if isinstance(ramp_ps, bool) or not isinstance(ramp_ps, (int, float)) \
            or not math.isfinite(ramp_ps) or ramp_ps <= 0:
        raise DriverError(f"{bench.cell}: ramp time {ramp_ps!r} ps is not a positive number")
    if (holder.cell, holder.output, holder.level, holder.state, holder.vdd) != \
            (bench.cell, hold.output, hold.level, tuple(hold.state), bench.vdd):
        raise DriverError(f"{holder.name}: not the holder of {bench.cell} {hold.output} "
                          f"held {hold.level} by {state_text(hold.state)} at {bench.vdd:g} V")

    rail = bench.vdd if hold.level == "high" else 0.0
    half = bench.vdd / 2
    lead, stop = CHARGE_LEAD_PS, CHARGE_LEAD_PS + ramp_ps + CHARGE_TAIL_PS
    ramp = f"PWL(0 {rail:g} {lead:g}p {rail:g} {lead + ramp_ps:g}p {half:g} {stop:g}p {half:g})"
    placements = placement_lines(bench, 0, held_sources(bench, hold.state), hold.output, ramp)
    output = f"n0_{hold.output.lower()}"
    analyses = [f"tran {CHARGE_STEP_PS:g}p {stop:g}p 0 {CHARGE_STEP_PS:g}p",
                f"wrdata charge.txt v({output}) i(vout0)"]
    text = deck_text(bench, f"output charge of {hold.output} held {hold.level}", placements,
                     analyses, nodeset_lines([hold]))
    log = run_deck(run_dir, text)

    # read, then drop the waveform
    path = Path(log).parent / "charge.txt"
    try:
        wave = read_wrdata(path)
    except MeasureError as error:
        raise DriverError(str(error)) from None
    finally:
        path.unlink(missing_ok=True)
    columns = list(wave)
    if len(columns) != 3:
        raise DriverError(f"{log}: {len(columns) - 1} waveforms written, 2 asked for")
    time_s, volts, source = (wave[name] for name in columns)
    if abs(volts[0] - rail) > GRID_V or abs(volts[-1] - half) > GRID_V:
        raise DriverError(f"{log}: output runs from {volts[0]:g} to {volts[-1]:g} V, "
                          f"not {rail:g} to {half:g} V")

    # charge into the node beyond the holding current
    excess = holder.current(volts) - source
    charge = float(np.sum(np.diff(time_s) * (excess[1:] + excess[:-1]) / 2))
    return charge / (half - rail)


# ----------------------------------------------------------------------
# Holders of a cell
# ----------------------------------------------------------------------

def combinational_holders(bench, kit_cell, run_root, slicer=None):
    """Weakest state of each output and level, from one run at half supply, then its sweep."""
    options = {(output, level): holding_states(kit_cell, output, level)
               for output in kit_cell.outputs for level in LEVELS}
    chosen = {key: states[0] for key, states in options.items()}
    if any(len(states) > 1 for states in options.values()):
        candidates = [(output, state) for (output, _), states in options.items() for state in states]
        currents = iter(holding_currents(bench, candidates, run_root / "weakest"))
        for (output, level), states in options.items():
            state, current = weakest([(state, next(currents)) for state in states])
            if (current > 0) != (level == "high"):
                raise DriverError(f"{bench.cell}: {output} held {level} by {state_text(state)} "
                                  f"gives {current:.4g} A at half the supply")
            chosen[(output, level)] = state
    holds = [Hold(output, level, state) for (output, level), state in chosen.items()]
    slices = [slicer(hold.output, hold.state) if slicer else None for hold in holds]
    return sweep(bench, holds, run_root / "sweep", slices)


def flip_flop_holders(bench, kit_cell, run_root):
    """Each level of a flip-flop's output stored, swept with the clock low and high, the weaker
    kept."""
    holds = [hold for output in kit_cell.outputs for hold in flip_flop_holds(kit_cell, output)]
    nodesets = store(bench, holds, run_root / "store")
    holds = [replace(hold, nodesets=found) for hold, found in zip(holds, nodesets)]
    tables = sweep(bench, holds, run_root / "sweep")

    kept = []
    for output in kit_cell.outputs:
        for level in LEVELS:
            pairs = [(index, holder.current_at_half) for index, holder in enumerate(tables)
                     if holder.output == output and holder.level == level]
            index, _ = weakest(pairs)
            kept.append(tables[index])
    return kept


def holders_of(cell, corner, netlist, run_dir, kit=None, slicer=None):
    """Holder of every output of a cell at both levels, from its extracted netlist.

    slicer(output, state) gives a stage slice (voltages, currents) that replaces the
    sweep of a combinational cell's hold, or None where the state is no slice.
    """
    try:
        kit = kit or Kit()
        name = kit.cell_name(cell)
        kit_cell = read_cell(kit.liberty(corner), name)
    except (KitError, LibertyError) as error:
        raise DriverError(f"{cell}: {error}") from None
    if kit_cell.statetable:
        raise DriverError(f"{name}: cells with a statetable have no holder")
    if not kit_cell.outputs:
        raise DriverError(f"{name}: no output pin")
    bench = bench_of(kit_cell, corner, netlist, kit)
    run_root = Path(run_dir) / name
    if kit_cell.ff:
        return flip_flop_holders(bench, kit_cell, run_root)
    return combinational_holders(bench, kit_cell, run_root, slicer)


def state_text(state):
    return " ".join(f"{pin}={int(value)}" for pin, value in state) or "none"


# ----------------------------------------------------------------------
# Driver files
# ----------------------------------------------------------------------

def number_text(value):
    return repr(float(value))


def row_text(values, per_line=8):
    rows = [", ".join(number_text(value) for value in values[start:start + per_line])
            for start in range(0, len(values), per_line)]
    return "[\n" + "".join(f"    {row},\n" for row in rows) + "]"


def write_driver_file(path, holders, corner):
    path = Path(path)
    if not holders:
        raise DriverError(f"{path}: no holders to write")
    cells = {holder.cell for holder in holders}
    if len(cells) != 1:
        raise DriverError(f"{path}: holders of {len(cells)} cells ({', '.join(sorted(cells))})")
    if corner not in CORNERS:
        raise DriverError(f"{path}: unknown corner '{corner}'")
    cell = cells.pop()
    facts = CORNERS[corner]
    stray = [holder.name for holder in holders if holder.vdd != facts["vdd"]]
    if stray:
        raise DriverError(f"{path}: {stray[0]} is at {holders[0].vdd:g} V, corner {corner} at "
                          f"{facts['vdd']:g} V")

    short = cell.split("__", 1)[-1]
    lines = [f"# {path.name}  generated by python -m coxtalk.drivers {short} --corner {corner}",
             f"cell             = {json.dumps(cell)}",
             f"corner           = {json.dumps(corner)}",
             f"vdd              = {number_text(facts['vdd'])}",
             f"temperature_c    = {number_text(facts['temp'])}",
             f"sweep_step_v     = {number_text(STEP_V)}",
             f"capacitance_rule = {json.dumps(CAPACITANCE_RULE)}"]
    for holder in holders:
        state = ", ".join(f"{json.dumps(pin)} = {str(value).lower()}" for pin, value in holder.state)
        lines += ["", "[[holder]]",
                  f"output      = {json.dumps(holder.output)}",
                  f"level       = {json.dumps(holder.level)}",
                  f"state       = {{ {state} }}",
                  f"clock       = {json.dumps(holder.clock)}"]
        if holder.stored is not None:
            lines.append(f"stored      = {holder.stored}")
        swept = len(holder.voltages) == len(sweep_voltages(holder.vdd)) and \
            np.allclose(holder.voltages, sweep_voltages(holder.vdd))
        lines += [f"table       = {json.dumps('sweep' if swept else 'stage slice')}",
                  f"rail        = {number_text(holder.rail)}",
                  f"capacitance = {number_text(holder.capacitance)}",
                  f"voltages    = {row_text(holder.voltages)}",
                  f"currents    = {row_text(holder.currents)}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


HOLDER_KEYS = {"output", "level", "state", "clock", "stored", "rail", "capacitance", "voltages",
               "currents", "table"}


def read_driver_file(path):
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise DriverError(f"driver file {path} not found (run python -m coxtalk.drivers)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DriverError(f"{path}: {error}") from None

    def get(group, key, where, kinds):
        kinds = kinds if isinstance(kinds, tuple) else (kinds,)
        if key not in group:
            raise DriverError(f"{path}: {where} has no {key}")
        value = group[key]
        if isinstance(value, bool) and bool not in kinds or not isinstance(value, kinds):
            raise DriverError(f"{path}: {where} {key} is garbled ({value!r})")
        if isinstance(value, float) and not math.isfinite(value):
            raise DriverError(f"{path}: {where} {key} is not finite")
        return value

    cell = get(data, "cell", "file", str)
    corner = get(data, "corner", "file", str)
    vdd = get(data, "vdd", "file", (int, float))
    if corner not in CORNERS or CORNERS[corner]["vdd"] != vdd:
        raise DriverError(f"{path}: corner {corner!r} at {vdd!r} V is not a known corner")
    if get(data, "sweep_step_v", "file", (int, float)) <= 0:
        raise DriverError(f"{path}: sweep_step_v is not positive")
    groups = data.get("holder")
    if not isinstance(groups, list) or not groups or not all(isinstance(group, dict)
                                                            for group in groups):
        raise DriverError(f"{path}: no [[holder]] tables")

    holders = []
    for number, group in enumerate(groups, start=1):
        where = f"holder {number}"
        stray = sorted(set(group) - HOLDER_KEYS)
        if stray:
            raise DriverError(f"{path}: {where} has unknown keys {', '.join(stray)}")
        output = get(group, "output", where, str)
        level = get(group, "level", where, str)
        where = f"holder {number} ({output} {level})"
        state = get(group, "state", where, dict)
        if not all(isinstance(value, bool) for value in state.values()):
            raise DriverError(f"{path}: {where} state holds a level that is not true or false")
        clock = get(group, "clock", where, str)
        stored = get(group, "stored", where, int) if clock else None
        if not clock and "stored" in group:
            raise DriverError(f"{path}: {where} has a stored bit but no clock level")
        try:
            holder = Holder(cell=cell, output=output, level=level, state=tuple(state.items()),
                            stored=stored, clock=clock, vdd=float(vdd),
                            voltages=get(group, "voltages", where, list),
                            currents=get(group, "currents", where, list),
                            capacitance=get(group, "capacitance", where, (int, float)),
                            rail=get(group, "rail", where, (int, float)))
            check_sweep(holder)
        except DriverError as error:
            raise DriverError(f"{path}: {error}") from None
        holders.append(holder)

    seen = {}
    for holder in holders:
        seen.setdefault(holder.output, []).append(holder.level)
    for output, levels in seen.items():
        if sorted(levels) != sorted(LEVELS):
            raise DriverError(f"{path}: output {output} has levels {', '.join(levels)}, "
                              f"each of high and low once expected")
    return holders


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def cell_holders(job):
    cell, corner, netlist, runs, stage_file = job
    slicer = None
    if stage_file:
        from .stages import slicer_of
        slicer = slicer_of(stage_file, netlist)
    return holders_of(cell, corner, netlist, runs, slicer=slicer)


def holder_line(holder):
    state = state_text(holder.state)
    if holder.stored is not None:
        state += f" bit {holder.stored}"
    return (f"{holder.cell:34s} {holder.output:3s} {holder.level:4s} {state:30s} "
            f"I(vdd/2) {1e6 * holder.current_at_half:+9.2f} uA  "
            f"G(rail) {1e3 * holder.conductance_at_rail:7.3f} mS  "
            f"C {1e15 * holder.capacitance:6.3f} fF  rail {holder.rail:.6f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.drivers",
                                     description="Holders of quiet victim drivers from DC sweeps "
                                                 "of the extracted cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL", default=list(CELLS))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", type=Path, default=Path("build/drivers"))
    parser.add_argument("--runs", type=Path, default=Path("build/runs/drivers"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--stages", type=Path,
                        help="stage tables whose slices replace the sweeps of the cells they hold")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")

    start = time.monotonic()
    try:
        kit = Kit()
        if arguments.corner not in CORNERS:
            raise DriverError(f"unknown corner '{arguments.corner}' (known: {', '.join(CORNERS)})")
        jobs = []
        for cell in arguments.cells:
            netlist = arguments.netlists / f"{kit.cell_name(cell)}.spice"
            if not netlist.is_file():
                raise DriverError(f"netlist {netlist} not found (run make extract)")
            stage_file = ""
            if arguments.stages:
                found = arguments.stages / arguments.corner / f"{kit.cell_name(cell)}.toml"
                stage_file = str(found.resolve()) if found.is_file() else ""
            jobs.append((cell, arguments.corner, str(netlist.resolve()),
                         str(arguments.runs.resolve() / arguments.corner), stage_file))
        results = run_pool(jobs, arguments.workers, cell_holders)
        folder = arguments.out / arguments.corner
        for holders in results:
            write_driver_file(folder / f"{holders[0].cell}.toml", holders, arguments.corner)
            for holder in holders:
                print(holder_line(holder))
    except (DriverError, KitError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    count = sum(len(holders) for holders in results)
    print(f"{count} holders of {len(results)} cells written to {folder} in "
          f"{time.monotonic() - start:.1f} s on {arguments.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
