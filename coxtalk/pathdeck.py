# ----------------------------------------------------------------------
# pathdeck.py  Editing of write_path_spice victim path decks
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# write_path_spice joins the pins of a net without parasitics by this resistor
STUB_OHM  = 1e-4
JOIN_OHM  = 1.0


class DeckError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

@dataclass
class Statement:
    text:  str               # one logical line, continuations joined
    scope: str | None        # subcircuit name, None at the top level
    group: str = ""          # comment that opened the group, such as "* Net victim"

    @property
    def words(self):
        return self.text.split()

    @property
    def element(self):
        return bool(self.text) and self.text[0].isalpha()


@dataclass
class Deck:
    title:      str
    statements: list = field(default_factory=list)

    def top(self):
        return [item for item in self.statements if item.scope is None]

    def inside(self, name):
        return [item for item in self.statements if item.scope == name]

    def subckts(self):
        found = {}
        for item in self.statements:
            words = item.words
            if words and words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise DeckError(f"subcircuit line without a name: {item.text}")
                found[words[1]] = words[2:]
        return found

    def text(self):
        return "\n".join([self.title] + [item.text for item in self.statements]) + "\n"


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"line {number}: continuation before any statement")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_deck(text):
    """Statements of a deck with the subcircuit and comment group of each."""
    if not isinstance(text, str) or not text.strip():
        raise DeckError("empty deck")
    lines = logical_lines(text)
    deck = Deck(title=lines[0])
    scope, group = None, ""
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if scope is not None:
                raise DeckError(f"subcircuit {words[1] if len(words) > 1 else '?'} opened inside "
                                f"{scope}")
            deck.statements.append(Statement(line, None))
            scope, group = words[1] if len(words) > 1 else "", ""
            continue
        if keyword == ".ends":
            if scope is None:
                raise DeckError(".ends outside a subcircuit")
            deck.statements.append(Statement(line, scope, group))
            scope, group = None, ""
            continue
        if line.startswith("*") and scope is not None and not line.startswith("* Net has no"):
            group = line.strip()
        deck.statements.append(Statement(line, scope, group))
    if scope is not None:
        raise DeckError(f"subcircuit {scope} is not closed")
    return deck


def value_of(word):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         word.lower())
    if not match:
        raise DeckError(f"'{word}' is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[match[2]]
    result = float(match[1]) * scale
    if not math.isfinite(result):
        raise DeckError(f"'{word}' is not finite")
    return result


# ----------------------------------------------------------------------
# Edits
# ----------------------------------------------------------------------

def net_block(deck, net):
    """(subcircuit, statements) of a net's parasitics, the elements under '* Net NET'."""
    label = f"* Net {net}"
    found = [item for item in deck.statements if item.group == label and item.element]
    scopes = {item.scope for item in found}
    if not found:
        raise DeckError(f"net {net}: no parasitic block in the deck")
    if len(scopes) != 1:
        raise DeckError(f"net {net}: parasitics spread over subcircuits {sorted(map(str, scopes))}")
    return scopes.pop(), found


def remove_net(deck, net, driver_pin, receiver_pin):
    """Drop a net's parasitic block, keeping its driver and receiver pins as ports.

    The pins must be ports of the subcircuit that held the block, so that a line
    placed at the top level joins them there.
    """
    scope, block = net_block(deck, net)
    ports = deck.subckts()[scope]
    for pin in (driver_pin, receiver_pin):
        if pin not in ports:
            raise DeckError(f"net {net}: pin {pin} is not a port of {scope} ({' '.join(ports)})")
    dropped = {id(item) for item in block}
    deck.statements = [item for item in deck.statements if id(item) not in dropped]
    return [item.text for item in block]


def join_bare_nets(deck, ohms=JOIN_OHM):
    """Every net without parasitics joined by ohms in place of the 0.1 mohm resistor."""
    joined = []
    for index, item in enumerate(deck.statements):
        if not item.text.startswith("* Net has no parasitics"):
            continue
        later = deck.statements[index + 1:]
        resistors = []
        for other in later:
            if not other.element:
                break
            resistors.append(other)
        if not resistors:
            raise DeckError(f"{item.group}: no resistor joins the pins of a net without parasitics")
        for resistor in resistors:
            words = resistor.words
            if resistor.text[0].lower() != "r" or len(words) != 4:
                raise DeckError(f"{item.group}: '{resistor.text}' is not a joining resistor")
            if not math.isclose(value_of(words[3]), STUB_OHM, rel_tol=1e-6):
                raise DeckError(f"{item.group}: joining resistor of {words[3]} ohm, not "
                                f"{STUB_OHM:g}")
            resistor.text = f"{words[0]} {words[1]} {words[2]} {ohms:g}"
            joined.append(item.group.replace("* Net ", ""))
    return joined


def drop_commands(deck, keywords=(".tran", ".print", ".end")):
    deck.statements = [item for item in deck.statements
                       if not (item.words and item.words[0].lower() in keywords
                               and item.scope is None)]


def replace_includes(deck, model_file, lines):
    """The deck's .include lines replaced by lines.

    write_path_spice includes the model file it was given and its own copy of
    the stub subcircuits, and nothing else.
    """
    includes = [item for item in deck.top() if item.words and item.words[0].lower() == ".include"]
    names = [Path(item.words[1].strip('"')).name if len(item.words) > 1 else "" for item in includes]
    models = [name for name in names if name == Path(model_file).name]
    stubs = [name for name in names if name.endswith(".subckt")]
    if len(models) != 1 or len(stubs) != 1 or len(includes) != 2:
        raise DeckError(f"deck includes {names}, not the model file {Path(model_file).name} and "
                        f"one stub subcircuit file")
    removed = {id(item) for item in includes}
    position = deck.statements.index(includes[0])
    kept = [item for item in deck.statements if id(item) not in removed]
    kept[position:position] = [Statement(line, None) for line in lines]
    deck.statements = kept


def replace_source(deck, node, text):
    """The deck's independent source on node replaced by text."""
    found = [item for item in deck.top() if item.text[:1].lower() == "v" and len(item.words) > 2
             and item.words[1] == node and item.words[2] == "0"]
    if len(found) != 1:
        raise DeckError(f"{len(found)} input sources on {node}")
    found[0].text = text


def set_side_inputs(deck, driver, levels):
    """Side-input sources of a gate set to the given levels (text, such as {victim_b})."""
    gate = f"* Gate {driver} "
    seen = set()
    for item in deck.statements:
        if not (item.group.startswith(gate) and item.text[:1].lower() == "v"):
            continue
        words = item.words
        for pin, level in levels.items():
            if words[1] == f"{driver}/{pin}" and words[2] == "0":
                item.text = f"{words[0]} {words[1]} 0 {level}"
                seen.add(pin)
    missing = set(levels) - seen
    if missing:
        raise DeckError(f"{driver}: no source on side inputs {sorted(missing)}")


def append(deck, lines):
    deck.statements += [Statement(line, None) for line in lines]


def stub_cells(deck):
    """Cell names that the deck instantiates inside its stage subcircuits."""
    stages = set(deck.subckts())
    cells = set()
    for item in deck.statements:
        if item.text[:1].lower() == "x" and item.scope is not None:
            name = item.words[-1]
            if name not in stages:
                cells.add(name)
    return cells


# ----------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Expected:
    old_elements:     tuple      # texts of the removed parasitic block
    line_instance:    str        # instance name of the coupled line
    line_subckt:      str
    sections:         int
    aggressor_source: str        # node of the aggressor driver's input source
    aggressor_driver: str        # instance name of the aggressor driver
    aggressor_input:  str        # its input pin's position in the kit port order, as a node
    cells:            tuple      # cell names that must be defined by extracted netlists
    netlists:         tuple      # paths of the extracted netlists


def included(deck):
    return [item.words[1].strip('"') for item in deck.top()
            if item.words and item.words[0].lower() == ".include"]


def check_edited(text, expected):
    """Failures of an edited deck read back, empty when it is sound."""
    deck = read_deck(text)
    failures = []
    statements = [item.text for item in deck.statements]

    # old block gone
    for old in expected.old_elements:
        if old in statements:
            failures.append(f"element of the old parasitic block left: {old}")

    # joining resistors
    for item in deck.statements:
        words = item.words
        if item.text[:1].lower() == "r" and len(words) == 4:
            try:
                ohms = value_of(words[3])
            except DeckError:
                continue
            if math.isclose(ohms, STUB_OHM, rel_tol=1e-6):
                failures.append(f"net kept a {STUB_OHM:g} ohm joining resistor: {item.text}")

    # coupled line
    line = [item for item in deck.inside(expected.line_subckt)]
    if not line:
        failures.append(f"coupled line {expected.line_subckt} not defined")
    couplings = [item.words for item in line if item.text[:2].lower() == "cc"]
    for words in couplings:
        first, second = words[1], words[2]
        if not (first[:1] == "v" and second[:1] == "a" and first[1:] == second[1:]
                and first[1:].isdigit()):
            failures.append(f"coupling capacitor {words[0]} joins {first} and {second}, "
                            f"not facing nodes")
    mutuals = [item.words for item in line if item.text[:1].lower() == "k"]
    sections = {words[1][2:] for words in mutuals}
    if len(mutuals) != expected.sections or len(sections) != expected.sections:
        failures.append(f"{len(mutuals)} K elements over {len(sections)} sections, not one for "
                        f"each of {expected.sections}")
    instances = [item for item in deck.top() if item.words and item.words[0] == expected.line_instance]
    if len(instances) != 1 or instances[0].words[-1] != expected.line_subckt:
        failures.append(f"no single instance {expected.line_instance} of {expected.line_subckt}")

    # aggressor source on its driver's input
    drivers = [item.words for item in deck.top()
               if item.words and item.words[0] == expected.aggressor_driver]
    sources = [item.words for item in deck.top() if item.text[:1].lower() == "v"
               and len(item.words) > 2 and item.words[1] == expected.aggressor_source]
    if len(drivers) != 1:
        failures.append(f"{len(drivers)} aggressor drivers {expected.aggressor_driver}")
    elif expected.aggressor_input not in drivers[0][1:-1]:
        failures.append(f"aggressor driver input {expected.aggressor_input} is not on the driver")
    if len(sources) != 1:
        failures.append(f"{len(sources)} sources on the aggressor input {expected.aggressor_source}")
    elif drivers and sources[0][1] not in drivers[0][1:-1]:
        failures.append(f"aggressor source on {sources[0][1]}, not on a pin of its driver")

    # extracted subcircuits for every stub
    paths = included(deck)
    for path in expected.netlists:
        if path not in paths:
            failures.append(f"extracted netlist {path} not included")
    defined = set()
    for path in paths:
        try:
            defined |= {line.split()[1] for line in Path(path).read_text().splitlines()
                        if line.lower().startswith(".subckt ")}
        except OSError:
            failures.append(f"included file {path} cannot be read")
    for cell in sorted(set(expected.cells) | stub_cells(deck)):
        if cell not in defined:
            failures.append(f"cell {cell} has no extracted subcircuit")
    for path in paths:
        try:
            body = Path(path).read_text()
        except OSError:
            continue
        if re.search(r"^\.subckt\s+\S+[^\n]*\n\.ends", body, re.MULTILINE | re.IGNORECASE):
            failures.append(f"{path} holds an empty stub subcircuit")
    return failures
