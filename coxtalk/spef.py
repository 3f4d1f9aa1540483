# ----------------------------------------------------------------------
# spef.py  SPEF of coupled RC chains, written and read
# ----------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

DELIMITER = ":"
DIVIDER   = "/"
DIGITS    = "{:.9g}"
VERSION   = "1.0"

# The date is a constant so that the same chains always give the same bytes.
# OpenSTA 3.1.0 reads it without a warning.
DATE = "undated"

HEADER_NAMES = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
                "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT",
                "*L_UNIT")
REQUIRED = ("*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT")

# unit words to SI
SCALES = {
    "*T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}

FEMTO = 1e-15

# Words are matched before float() sees them, because float() also takes
# forms such as "1_0" that no SPEF writer produces.
NUMBER = r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?"


class SpefError(Exception):
    pass


# ----------------------------------------------------------------------
# Nets and couplings
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    net:        str     # as in the Verilog netlist
    driver:     str     # "instance:pin", or a port name
    load:       str     # "instance:pin", or a port name
    resistance: float   # ohm, whole net
    ground:     float   # F, whole net


@dataclass(frozen=True)
class Coupling:
    first:       str
    second:      str
    capacitance: float  # F, whole length


def finite(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def checked_name(name, what):
    if not isinstance(name, str) or not name:
        raise SpefError(f"{what} is empty")
    if re.search(r'[\s"]', name) or name.startswith("*"):
        raise SpefError(f"{what} {name!r} holds a blank or a quote, or starts with '*'")
    return name


def checked_pin(pin, what):
    checked_name(pin, what)
    parts = pin.split(DELIMITER)
    if len(parts) > 2 or not all(parts):
        raise SpefError(f"{what} {pin!r} is neither instance{DELIMITER}pin nor a port name")
    return pin


def is_port(pin):
    return DELIMITER not in pin


def checked_chains(chains, couplings, segments):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise SpefError(f"segment count {segments!r} must be an integer of at least 1")

    # chains
    nets = {}
    for chain in chains:
        if not isinstance(chain, Chain):
            raise SpefError(f"{chain!r} is not a Chain")
        net = checked_name(chain.net, "net name")
        if DELIMITER in net:
            raise SpefError(f"net name {net!r} holds the delimiter {DELIMITER!r}")
        if net in nets:
            raise SpefError(f"net {net} is given twice")
        checked_pin(chain.driver, f"driver of net {net}")
        checked_pin(chain.load, f"load of net {net}")
        if not (finite(chain.resistance) and finite(chain.ground)):
            raise SpefError(f"net {net}: resistance {chain.resistance!r} and ground "
                            f"{chain.ground!r} must be finite numbers")
        if chain.resistance <= 0:
            raise SpefError(f"net {net}: resistance {chain.resistance!r} ohm must be positive")
        if chain.ground < 0:
            raise SpefError(f"net {net}: ground capacitance {chain.ground!r} F is negative")
        nets[net] = chain

    # couplings
    pairs = set()
    for coupling in couplings:
        if not isinstance(coupling, Coupling):
            raise SpefError(f"{coupling!r} is not a Coupling")
        for net in (coupling.first, coupling.second):
            if net not in nets:
                raise SpefError(f"coupling names net {net!r}, which is not among the chains")
        if coupling.first == coupling.second:
            raise SpefError(f"coupling joins net {coupling.first} to itself")
        pair = frozenset((coupling.first, coupling.second))
        if pair in pairs:
            raise SpefError(f"nets {coupling.first} and {coupling.second} are coupled twice")
        pairs.add(pair)
        if not finite(coupling.capacitance) or coupling.capacitance < 0:
            raise SpefError(f"coupling of {coupling.first} and {coupling.second}: capacitance "
                            f"{coupling.capacitance!r} F must be a finite number of at least 0")

    # node names, across every net
    owners = {}
    for net, chain in nets.items():
        for node in nodes(chain, segments):
            if owners.get(node) == net:
                raise SpefError(f"node {node} appears twice in net {net}")
            if node in owners:
                raise SpefError(f"node {node} of net {net} clashes with a node of net "
                                f"{owners[node]}")
            owners[node] = net
    return nets


def nodes(chain, segments):
    inner = [f"{chain.net}{DELIMITER}{index}" for index in range(1, segments)]
    return [chain.driver] + inner + [chain.load]


def shares(total, segments):
    """Whole-net value spread over the nodes, half a segment at each end."""
    piece = total / segments
    return [piece * (0.5 if node in (0, segments) else 1.0) for node in range(segments + 1)]


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def number(value):
    return DIGITS.format(value)


def header(design):
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{DATE}"',
        '*VENDOR "coxtalk"',
        '*PROGRAM "coxtalk.spef"',
        f'*VERSION "{VERSION}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        f"*DIVIDER {DIVIDER}",
        f"*DELIMITER {DELIMITER}",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]


def connection(pin, driving):
    if is_port(pin):
        return f"*P {pin} {'I' if driving else 'O'}"
    return f"*I {pin} {'O' if driving else 'I'}"


def write_spef(design, chains, couplings=(), segments=20):
    """SPEF text of the chains, each coupled capacitor listed in both its nets."""
    checked_name(design, "design name")
    chains, couplings = list(chains), list(couplings)
    nets = checked_chains(chains, couplings, segments)
    lines = header(design)

    for net, chain in nets.items():
        own = nodes(chain, segments)
        ground = shares(chain.ground / FEMTO, segments)

        # facing nodes of every net coupled to this one
        facing = []
        for coupling in couplings:
            if net in (coupling.first, coupling.second):
                other = coupling.second if net == coupling.first else coupling.first
                facing.append((nodes(nets[other], segments),
                               shares(coupling.capacitance / FEMTO, segments)))

        total = chain.ground / FEMTO + sum(sum(values) for _, values in facing)
        lines += ["", f"*D_NET {net} {number(total)}", "", "*CONN",
                  connection(chain.driver, True), connection(chain.load, False), "", "*CAP"]

        index = 0
        for node, value in zip(own, ground):
            index += 1
            lines.append(f"{index} {node} {number(value)}")
        for other, values in facing:
            for node, far, value in zip(own, other, values):
                index += 1
                lines.append(f"{index} {node} {far} {number(value)}")

        lines += ["", "*RES"]
        resistor = number(chain.resistance / segments)
        for index in range(1, segments + 1):
            lines.append(f"{index} {own[index - 1]} {own[index]} {resistor}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Units:
    """SI value of one file unit."""
    time:        float      # s
    capacitance: float      # F
    resistance:  float      # ohm
    inductance:  float      # H


@dataclass
class Net:
    name:        str
    total:       float                                    # F
    connections: list = field(default_factory=list)       # (pin, direction)
    ground:      list = field(default_factory=list)       # (node, F)
    coupling:    list = field(default_factory=list)       # (node, other node, F)
    resistors:   list = field(default_factory=list)       # (node, node, ohm)


@dataclass
class Spef:
    design: str
    units:  Units
    header: dict
    nets:   dict


def source_text(source):
    if isinstance(source, str) and "\n" in source:
        return source, "SPEF text"
    if isinstance(source, str) and not source:
        raise SpefError("SPEF text is empty")
    path = Path(source)
    if not path.is_file():
        raise SpefError(f"{path}: no such SPEF file")
    try:
        return path.read_text(), str(path)
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: {error}") from error


def read_spef(source):
    text, origin = source_text(source)
    lines = [(row, line.split()) for row, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("//")]
    if not lines:
        raise SpefError(f"{origin}: empty")

    # header
    header = {}
    position = 0
    while position < len(lines) and lines[position][1][0] != "*D_NET":
        row, words = lines[position]
        keyword = words[0]
        if keyword not in HEADER_NAMES:
            raise SpefError(f"{origin} line {row}: {keyword} is not read here")
        if keyword in header:
            raise SpefError(f"{origin} line {row}: {keyword} is given twice")
        header[keyword] = header_value(words, f"{origin} line {row}")
        position += 1
    missing = [keyword for keyword in REQUIRED if keyword not in header]
    if missing:
        raise SpefError(f"{origin}: header has no {', '.join(missing)}")
    units = Units(*(header[keyword] for keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT")),
                  header.get("*L_UNIT", 1.0))

    # nets
    nets = {}
    while position < len(lines):
        net, position = read_net(lines, position, units, origin)
        if net.name in nets:
            raise SpefError(f"{origin}: net {net.name} is given twice")
        nets[net.name] = net
    return Spef(design=header["*DESIGN"], units=units, header=header, nets=nets)


def header_value(words, where):
    keyword, rest = words[0], " ".join(words[1:])
    if keyword in SCALES:
        if len(words) != 3 or words[2].upper() not in SCALES[keyword]:
            raise SpefError(f"{where}: {keyword} needs a number and one of "
                            f"{', '.join(SCALES[keyword])}")
        scale = value(words[1], where)
        if scale <= 0:
            raise SpefError(f"{where}: {keyword} of {words[1]} is not positive")
        return scale * SCALES[keyword][words[2].upper()]
    if keyword in ("*DIVIDER", "*DELIMITER"):
        if len(words) != 2 or len(words[1]) != 1:
            raise SpefError(f"{where}: {keyword} needs one character")
        return words[1]
    if keyword == "*BUS_DELIMITER":
        if len(words) not in (2, 3):
            raise SpefError(f"{where}: {keyword} needs one or two characters")
        return words[1:]
    if keyword == "*DESIGN_FLOW":
        if not re.fullmatch(r'("[^"]*"\s*)+', rest):
            raise SpefError(f"{where}: {keyword} needs quoted strings")
        return re.findall(r'"([^"]*)"', rest)
    if not re.fullmatch(r'"[^"]*"', rest):
        raise SpefError(f"{where}: {keyword} needs one quoted string")
    return rest[1:-1]


def value(word, where):
    if word.lower().lstrip("+-") in ("inf", "infinity", "nan"):
        raise SpefError(f"{where}: value {word} is not finite")
    if not re.fullmatch(NUMBER, word):
        raise SpefError(f"{where}: {word!r} is not a number")
    result = float(word)
    if not math.isfinite(result):
        raise SpefError(f"{where}: value {word} is not finite")
    return result


def read_net(lines, position, units, origin):
    row, words = lines[position]
    where = f"{origin} line {row}"
    if len(words) != 3:
        raise SpefError(f"{where}: *D_NET needs a net name and a total capacitance")
    net = Net(name=words[1], total=value(words[2], where) * units.capacitance)
    sections = {"*CONN": [], "*CAP": [], "*RES": []}
    order = ["*CONN", "*CAP", "*RES", "*END"]
    expected = 0
    current = None
    position += 1

    # sections in their order
    while True:
        if position == len(lines):
            raise SpefError(f"{origin}: net {net.name} has no {order[expected]}")
        row, words = lines[position]
        position += 1
        keyword = words[0]
        if keyword.startswith("*") and keyword not in ("*I", "*P"):
            if keyword != order[expected]:
                raise SpefError(f"{origin} line {row}: net {net.name} has no "
                                f"{order[expected]} before {keyword}")
            if len(words) != 1:
                raise SpefError(f"{origin} line {row}: {keyword} stands alone on its line")
            if keyword == "*END":
                break
            current = keyword
            expected += 1
            continue
        if current is None:
            raise SpefError(f"{origin} line {row}: net {net.name} has no *CONN")
        sections[current].append((row, words))

    # connections
    for row, words in sections["*CONN"]:
        where = f"{origin} line {row}"
        if words[0] not in ("*I", "*P") or len(words) != 3 or words[2] not in ("I", "O", "B"):
            raise SpefError(f"{where}: connection needs *I or *P, a pin and I, O or B")
        net.connections.append((words[1], words[2]))

    # capacitors
    for row, words in sections["*CAP"]:
        where = f"{origin} line {row}"
        if not words[0].isdigit():
            raise SpefError(f"{where}: capacitor index {words[0]!r} is not a whole number")
        if len(words) == 3:
            net.ground.append((words[1], value(words[2], where) * units.capacitance))
        elif len(words) == 4:
            net.coupling.append((words[1], words[2], value(words[3], where) * units.capacitance))
        else:
            raise SpefError(f"{where}: capacitor needs an index, one or two nodes and a value")

    # resistors
    for row, words in sections["*RES"]:
        where = f"{origin} line {row}"
        if not words[0].isdigit():
            raise SpefError(f"{where}: resistor index {words[0]!r} is not a whole number")
        if len(words) != 4:
            raise SpefError(f"{where}: resistor needs an index, two nodes and a value")
        net.resistors.append((words[1], words[2], value(words[3], where) * units.resistance))
    return net, position
