# ----------------------------------------------------------------------
# reference.py  Coupled-line netlists and their ngspice runs
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .figures import is_number
from .kit import CORNERS
from .libread import read_header
from .stimulus import Condition, thresholds

DECKS = Path(__file__).resolve().parent.parent / "decks"

ACCURACY = {"reltol": 1e-5, "abstol": 1e-15, "vntol": 1e-8, "chgtol": 1e-18}

# The convergence check divides these by ten with the sections doubled and the
# step halved (architecture section 6.2), because doubling the sections alone
# left a 4000 um ladder 1.1 mV from its converged peak (finding R20).
TIGHTENED = ("reltol", "abstol", "chgtol")
TIGHTER   = 10.0

# converged ladder of the reference, by level
SECTIONS = {"local": 64, "intermediate": 64, "global": 128}


class ReferenceError(Exception):
    pass


def number(value):
    return f"{value:.10g}"


# ----------------------------------------------------------------------
# Coupled line
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Wire:
    """Per-um parameters of the pair as the reference reads them."""
    r:         float        # ohm/um
    l:         float        # H/um
    m:         float        # H/um
    cg:        float        # F/um
    cc:        float        # F/um
    length_um: float

    @classmethod
    def from_table(cls, level, spacing):
        return cls(r=level.r, l=spacing.l, m=spacing.m, cg=spacing.cg, cc=spacing.cc,
                   length_um=level.length_um)


def checked_wire(wire):
    values = (wire.r, wire.l, wire.m, wire.cg, wire.cc, wire.length_um)
    if not all(is_number(value) for value in values):
        raise ReferenceError(f"wire parameters must be finite numbers: {values}")
    if wire.r < 0 or wire.l <= 0 or wire.cg <= 0 or wire.cc < 0 or wire.length_um <= 0:
        raise ReferenceError(f"wire needs R >= 0, L > 0, Cg > 0, Cc >= 0 and a length: {values}")
    if not 0 <= wire.m < wire.l:
        raise ReferenceError(f"mutual inductance {wire.m:g} H/um must lie in [0, L)")
    return wire


def coupled_line(wire, sections, name="coupled_line"):
    """The pair as equal RLC sections with the coupling spread along it.

    Ground and coupling capacitance sit at the section ends, half at each, so
    the inner nodes carry a whole section's.
    """
    checked_wire(wire)
    if not (isinstance(sections, int) and not isinstance(sections, bool) and sections >= 1):
        raise ReferenceError(f"section count {sections!r} must be a positive integer")
    piece = wire.length_um / sections
    coupling = [wire.cc * piece * (0.5 if node in (0, sections) else 1.0)
                for node in range(sections + 1)]
    return draw(wire, [piece] * sections, coupling, name,
                f"{sections} sections of {piece:.6g} um")


def line_nodesets(sections, victim_level, aggressor_level):
    """Starting levels of the line's nodes, because the operating point of both cells on a
    ladder of inductors failed dynamic gmin stepping without them."""
    values = []
    for side, level in (("v", victim_level), ("a", aggressor_level)):
        prefix = "victim" if side == "v" else "aggressor"
        values += [f"v({prefix}_near)={number(level)}", f"v({prefix}_far)={number(level)}"]
        values += [f"v(xline.{side}{node})={number(level)}" for node in range(1, sections)]
        values += [f"v(xline.{side}m{node})={number(level)}" for node in range(1, sections + 1)]
    return "\n".join(".nodeset " + " ".join(values[index:index + 8])
                     for index in range(0, len(values), 8))


def cell_lines(prefix, name, ports, output, sources, pg):
    """Sources of a cell's inputs and its instance, output on PREFIX_near."""
    lines = []
    for pin, text in sources.items():
        lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 {text}")
    nodes = []
    for port in ports:
        if port in pg:
            nodes.append(port.lower())
        elif port == output:
            nodes.append(f"{prefix}_near")
        elif port in sources:
            nodes.append(f"{prefix}_{port.lower()}")
        else:
            raise ReferenceError(f"{name}: port {port} is neither driven nor the output")
    lines.append(f"x{prefix} {' '.join(nodes)} {name}")
    return "\n".join(lines)


def input_ramp(vdd, edge, half, full):
    """PWL of a straight input edge of full swing time full, crossing 50% at half."""
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    start = half - full / 2.0
    if start < 0:
        raise ReferenceError(f"input ramp would start at {start:g} s, before the run")
    return (f"pwl(0 {number(low)} {number(start)} {number(low)} {number(start + full)} "
            f"{number(high)})")


def condition_of(corner, kit):
    settings = CORNERS[corner]
    return Condition(corner=corner, process=settings["process"], vdd=settings["vdd"],
                     temp=settings["temp"], models=str(kit.models),
                     thresholds=thresholds(read_header(kit.liberty(corner))))


PI_COUNTS = (2, 4, 8)


def pi_line(wire, count, location_um=None, coupled_um=None, name="coupled_line"):
    """The second paper's ladder of count pi sections, coupled at one node.

    The line is cut at the coupling location into the part before it and the
    part after it, count / 2 equal sections each, and the coupling
    capacitance of the coupled length sits between the facing nodes there.
    By default the pair is coupled over its whole length at its midpoint.
    """
    checked_wire(wire)
    if isinstance(count, bool) or count not in PI_COUNTS:
        raise ReferenceError(f"pi ladder of {count!r} sections: the count must be 2, 4 or 8")
    length = wire.length_um
    location = length / 2.0 if location_um is None else location_um
    coupled = length if coupled_um is None else coupled_um
    for what, value in (("coupling location", location), ("coupled length", coupled)):
        if not is_number(value):
            raise ReferenceError(f"{what} {value!r} um is not a number")
    if not 0.0 < location < length:
        raise ReferenceError(f"coupling location {location:g} um lies outside the "
                             f"{length:g} um line")
    if not 0.0 < coupled <= length:
        raise ReferenceError(f"coupled length {coupled:g} um must lie in (0, {length:g}] um")
    half = count // 2
    before, after = location / half, (length - location) / half
    coupling = [0.0] * (count + 1)
    coupling[half] = wire.cc * coupled
    return draw(wire, [before] * half + [after] * half, coupling, name,
                f"{half} sections of {before:.6g} um before the coupling location at "
                f"{location:.6g} um and {half} of {after:.6g} um after it, "
                f"{coupled:.6g} um coupled")


def draw(wire, pieces, coupling, name, note):
    """Subcircuit of the pair, ports victim and aggressor near, then far.

    Each section holds its series R and L on both lines with a K element
    between the two inductors, and half its ground capacitance at each end.
    coupling gives the coupling capacitance at each node, near to far.
    """
    sections = len(pieces)
    k = wire.m / wire.l
    lines = [f".subckt {name} v0 a0 v{sections} a{sections}", f"* {note}"]

    # series branches
    for index, piece in enumerate(pieces, start=1):
        for side in "va":
            lines.append(f"r{side}{index} {side}{index - 1} {side}m{index} {number(wire.r * piece)}")
            lines.append(f"l{side}{index} {side}m{index} {side}{index} {number(wire.l * piece)}")
        if k > 0:
            lines.append(f"k{index} lv{index} la{index} {number(k)}")

    # ground shunts, half a section at each of its ends
    ends = [0.0] + list(pieces) + [0.0]
    for node in range(sections + 1):
        cg = 0.5 * wire.cg * (ends[node] + ends[node + 1])
        lines.append(f"cgv{node} v{node} 0 {number(cg)}")
        lines.append(f"cga{node} a{node} 0 {number(cg)}")

    # coupling between the facing nodes
    for node, value in enumerate(coupling):
        if value > 0:
            lines.append(f"cc{node} v{node} a{node} {number(value)}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Decks with linear drivers
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ramp:
    start:    float          # s
    duration: float          # s, 0 to 100%
    low:      float          # V before
    high:     float          # V after

    def text(self):
        if not (self.duration > 0 and self.start >= 0):
            raise ReferenceError(f"ramp needs a positive duration and a start at or after 0: {self}")
        return (f"pwl(0 {number(self.low)} {number(self.start)} {number(self.low)} "
                f"{number(self.start + self.duration)} {number(self.high)})")


@dataclass(frozen=True)
class Phasor:
    """Unit AC source on a DC level."""
    level: float = 0.0


def source_text(source):
    if isinstance(source, Ramp):
        return source.text()
    if isinstance(source, Phasor):
        return f"dc {number(source.level)} ac 1"
    if isinstance(source, (int, float)) and math.isfinite(source):
        return f"dc {number(source)}"
    raise ReferenceError(f"source {source!r} is neither a ramp nor a level")


def tran_analysis(stop, max_step):
    if not (stop > 0 and max_step > 0):
        raise ReferenceError(f"transient needs a positive stop and step ({stop!r}, {max_step!r})")
    return "\n".join([f"tran {number(max_step)} {number(stop)} 0 {number(max_step)}",
                      "wrdata wave.txt v(victim_far) v(aggressor_far)"])


def ac_analysis(frequency):
    if not (frequency > 0):
        raise ReferenceError(f"frequency {frequency!r} must be positive")
    return "\n".join([f"ac lin 1 {number(frequency)} {number(frequency)}",
                      "let victim_re = real(v(victim_far))",
                      "let victim_im = imag(v(victim_far))",
                      "wrdata ac.txt victim_re victim_im"])


def tightened(accuracy=ACCURACY, factor=TIGHTER):
    """The accuracy options with reltol, abstol and chgtol divided by factor."""
    checked = accuracy_options(accuracy)
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 1):
        raise ReferenceError(f"tolerance factor {factor!r} must be a number above 1")
    return {name: value / factor if name in TIGHTENED else value for name, value in checked.items()}


def accuracy_options(accuracy):
    """The four accuracy options of the deck, each a positive number."""
    if not isinstance(accuracy, dict) or set(accuracy) != set(ACCURACY):
        raise ReferenceError(f"accuracy must give exactly {', '.join(ACCURACY)}: {accuracy!r}")
    for name, value in accuracy.items():
        if isinstance(value, bool) or not (isinstance(value, (int, float))
                                           and math.isfinite(value) and value > 0):
            raise ReferenceError(f"accuracy option {name} = {value!r} must be a positive number")
    return dict(accuracy)


def ladder_deck(title, line, victim, aggressor, victim_ohm, aggressor_ohm,
                victim_load, aggressor_load, analysis, accuracy=ACCURACY):
    """Deck of a coupled line, the subcircuit text of coupled_line or pi_line."""
    for name, value in (("victim driver", victim_ohm), ("aggressor driver", aggressor_ohm)):
        if not (value > 0):
            raise ReferenceError(f"{name} resistance {value!r} must be positive")
    for name, value in (("victim load", victim_load), ("aggressor load", aggressor_load)):
        if not (value >= 0):
            raise ReferenceError(f"{name} {value!r} must not be negative")
    if not (isinstance(line, str) and line.startswith(".subckt coupled_line ")):
        raise ReferenceError("deck needs the coupled_line subcircuit of the netlist writer")
    values = {"title": title, "line": line,
              "victim_source": source_text(victim), "aggressor_source": source_text(aggressor),
              "victim_ohm": number(victim_ohm), "aggressor_ohm": number(aggressor_ohm),
              "victim_load": number(victim_load), "aggressor_load": number(aggressor_load),
              "analysis": analysis,
              **{name: number(value) for name, value in accuracy_options(accuracy).items()}}
    return Template((DECKS / "coupled_ladder.sp").read_text()).substitute(values)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def read_ac(path, frequency):
    """Victim far end as a complex number from the one-row file of ac_analysis."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path}: AC result missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or rows[0] != ["frequency", "victim_re", "victim_im"] or len(rows[1]) != 3:
        raise ReferenceError(f"{path}: garbled AC result")
    try:
        found, real, imaginary = (float(value) for value in rows[1])
    except ValueError:
        raise ReferenceError(f"{path}: AC result is not numbers") from None
    if not all(math.isfinite(value) for value in (found, real, imaginary)):
        raise ReferenceError(f"{path}: AC result is not finite")
    if abs(found - frequency) > 1e-9 * frequency:
        raise ReferenceError(f"{path}: AC result at {found:g} Hz, not {frequency:g} Hz")
    return complex(real, imaginary)


def ac_reader(frequency):
    """Reader of a one-point AC run for runs.run_deck: the victim's complex far end."""
    def read(folder):
        return {"victim_far": read_ac(Path(folder) / "ac.txt", frequency)}
    return read


# ----------------------------------------------------------------------
# Design of a reference point
# ----------------------------------------------------------------------

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    pins:  tuple          # ((pin, net or a tied level 0 or 1), ...)


def verilog_netlist(module, inputs, outputs, wires, instances):
    """Structural Verilog of one module; a pin given 0 or 1 is tied to that constant."""
    names = [module, *inputs, *outputs, *wires] + [instance.name for instance in instances]
    for name in names:
        if not (isinstance(name, str) and NAME.fullmatch(name)):
            raise ReferenceError(f"'{name}' is not a plain Verilog name")
    if len(set(names)) != len(names):
        raise ReferenceError(f"names given twice in module {module}")
    nets = set(inputs) | set(outputs) | set(wires)
    ports = list(inputs) + list(outputs)
    lines = [f"module {module} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    lines += [f"  wire {name};" for name in wires]
    for instance in instances:
        connections = []
        for pin, net in instance.pins:
            if isinstance(net, bool) or net in (0, 1):
                connections.append(f".{pin}(1'b{int(net)})")
            elif net in nets:
                connections.append(f".{pin}({net})")
            else:
                raise ReferenceError(f"{instance.name}.{pin}: net {net!r} is not declared")
        lines.append(f"  {instance.cell} {instance.name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stub_subckts(cells):
    """Empty subcircuits in the given port order, {cell: ports}, for write_path_spice."""
    lines = ["* coxtalk stub subcircuits for write_path_spice"]
    for cell, ports in cells.items():
        if not ports:
            raise ReferenceError(f"{cell}: no ports for its stub")
        lines += [f".subckt {cell} {' '.join(ports)}", ".ends"]
    return "\n".join(lines) + "\n"
