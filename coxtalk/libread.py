# ----------------------------------------------------------------------
# libread.py  Kit Liberty header, pins and table grids
# ----------------------------------------------------------------------

import math
import re
from collections import OrderedDict
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")

# unit strings accepted per quantity
UNIT_PATTERNS = {
    "time_unit":               r"(1|10|100)(fs|ps|ns|us)",
    "voltage_unit":            r"(1|10|100)(mV|V)",
    "current_unit":            r"(1|10|100)(nA|uA|mA|A)",
    "pulling_resistance_unit": r"(1|10|100)(ohm|kohm|Mohm)",
    "leakage_power_unit":      r"(1|10|100)(pW|nW|uW|mW|W)",
}
CAPACITANCE_UNITS = ("ff", "pf")
TREE_TYPES = ("best_case_tree", "balanced_tree", "worst_case_tree")
PIN_DIRECTIONS = ("input", "output", "inout", "internal")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

# Parsed libraries are kept, newest last, until their files add up to
# more than CACHE_BYTES. A kit corner is about 13 MB of text and 130 MB
# once parsed, so three corners fit.
CACHE_BYTES = 40_000_000
_libraries = OrderedDict()


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingConditions:
    name:        str
    voltage:     float
    process:     float
    temperature: float
    tree_type:   str


@dataclass(frozen=True)
class Header:
    library:                       str
    delay_model:                   str
    time_unit:                     str
    voltage_unit:                  str
    current_unit:                  str
    capacitive_load_unit:          tuple
    pulling_resistance_unit:       str
    leakage_power_unit:            str
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    nom_voltage:                   float
    nom_temperature:               float
    nom_process:                   float
    default_operating_conditions:  str
    operating_conditions:          OperatingConditions


@dataclass(frozen=True)
class Table:
    kind:     str
    template: str
    index_1:  tuple
    index_2:  tuple


@dataclass(frozen=True)
class Timing:
    related_pin:  str
    timing_type:  str
    timing_sense: str | None
    when:         str | None
    tables:       dict

    @property
    def related_pins(self):
        return self.related_pin.split()


@dataclass(frozen=True)
class Pin:
    name:            str
    direction:       str
    function:        str | None
    three_state:     str | None
    max_transition:  float | None
    max_capacitance: float | None
    timings:         tuple
    capacitance:     float | None = None


@dataclass(frozen=True)
class PgPin:
    name:    str
    pg_type: str


@dataclass(frozen=True)
class FlipFlop:
    names:      tuple
    clocked_on: str
    next_state: str


@dataclass(frozen=True)
class KitCell:
    name:       str
    pins:       dict
    pg_pins:    tuple
    ff:         FlipFlop | None
    statetable: bool

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]


# ----------------------------------------------------------------------
# Parsing and cache
# ----------------------------------------------------------------------

def load(lib_path):
    path = Path(lib_path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} not found")
    path = path.resolve()
    status = path.stat()
    key = (str(path), status.st_mtime_ns, status.st_size)
    if key in _libraries:
        _libraries.move_to_end(key)
        return _libraries[key]

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: Liberty syntax error ({error})") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is '{library.group_name}', not 'library'")

    for stale in [cached for cached in _libraries if cached[0] == key[0]]:
        del _libraries[stale]
    _libraries[key] = library
    while len(_libraries) > 1 and sum(cached[2] for cached in _libraries) > CACHE_BYTES:
        _libraries.popitem(last=False)
    return library


# ----------------------------------------------------------------------
# Attribute access
# ----------------------------------------------------------------------

def name_of(argument):
    return argument.value if isinstance(argument, EscapedString) else str(argument)


def single(group, name, where, required=True):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{where}: attribute {name} given {len(values)} times")
    if not values:
        if required:
            raise LibertyError(f"{where}: attribute {name} missing")
        return None
    return values[0]


def text_of(group, name, where, required=True):
    value = single(group, name, where, required)
    if value is None:
        return None
    if isinstance(value, EscapedString):
        value = value.value
    if not isinstance(value, str) or not value.strip():
        raise LibertyError(f"{where}: attribute {name} is not a string ({value!r})")
    return value.strip()


def number_of(group, name, where, required=True):
    value = single(group, name, where, required)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: attribute {name} is not a number ({value!r})")
    return float(value)


def unit_of(group, name, where):
    value = text_of(group, name, where)
    if not re.fullmatch(UNIT_PATTERNS[name], value):
        raise LibertyError(f"{where}: attribute {name} has an unknown unit ({value!r})")
    return value


def capacitance_unit(group, where):
    value = single(group, "capacitive_load_unit", where)
    if not isinstance(value, list) or len(value) != 2:
        raise LibertyError(f"{where}: attribute capacitive_load_unit is not (value, unit) ({value!r})")
    scale, unit = value
    unit = unit.value if isinstance(unit, EscapedString) else unit
    if (isinstance(scale, bool) or not isinstance(scale, (int, float))
            or not math.isfinite(scale) or scale <= 0):
        raise LibertyError(f"{where}: attribute capacitive_load_unit has a bad value ({scale!r})")
    if unit not in CAPACITANCE_UNITS:
        raise LibertyError(f"{where}: attribute capacitive_load_unit has an unknown unit ({unit!r})")
    return (float(scale), unit)


def numbers_of(item, name, where):
    if isinstance(item, EscapedString):
        item = item.value
    fields = item.split(",") if isinstance(item, str) else [item]
    numbers = []
    for field in fields:
        try:
            number = float(field)
        except (TypeError, ValueError):
            raise LibertyError(f"{where}: {name} holds a non-number ({field!r})") from None
        if not math.isfinite(number):
            raise LibertyError(f"{where}: {name} holds a non-finite value ({field!r})")
        numbers.append(number)
    return tuple(numbers)


def index_of(table, name, where):
    value = single(table, name, where, required=False)
    if value is None:
        return None
    items = value if isinstance(value, list) else [value]
    return tuple(number for item in items for number in numbers_of(item, name, where))


def table_indices(table, defaults, where):
    """index_1 and index_2 of a table, each from its template where the table gives none."""
    found = []
    for name, default in zip(("index_1", "index_2"), defaults):
        index = index_of(table, name, where)
        found.append(index if index is not None else default or ())
    return tuple(found)


def values_of(table, index_1, index_2, where):
    """Rows of a table's values, checked against its indices."""
    value = single(table, "values", where)
    items = value if isinstance(value, list) else [value]
    rows = tuple(numbers_of(item, "values", where) for item in items)
    if index_2:
        shape = (len(index_1), len(index_2))
    else:
        shape = (1, max(len(index_1), 1))
    found = (len(rows), len(rows[0]) if rows else 0)
    if found != shape or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}: values hold {' by '.join(str(len(row)) for row in rows)} "
                           f"entries where the indices give {shape[0]} by {shape[1]}")
    return rows


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

def read_header(lib_path):
    library = load(lib_path)
    where = f"{Path(lib_path)}: library"
    if not library.args:
        raise LibertyError(f"{where}: library group has no name")

    units = {name: unit_of(library, name, where) for name in UNIT_PATTERNS}

    thresholds = {}
    for name in THRESHOLDS:
        value = number_of(library, name, where)
        if not 0.0 <= value <= 100.0:
            raise LibertyError(f"{where}: attribute {name} = {value} is outside 0..100")
        thresholds[name] = value
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise LibertyError(f"{where}: attribute slew_lower_threshold_pct_{edge} = {lower} "
                               f"is not below slew_upper_threshold_pct_{edge} = {upper}")

    positive = {}
    for name in ("slew_derate_from_library", "nom_voltage"):
        value = number_of(library, name, where)
        if value <= 0:
            raise LibertyError(f"{where}: attribute {name} = {value} is not positive")
        positive[name] = value

    default = text_of(library, "default_operating_conditions", where)
    return Header(
        library=name_of(library.args[0]),
        delay_model=text_of(library, "delay_model", where),
        capacitive_load_unit=capacitance_unit(library, where),
        nom_temperature=number_of(library, "nom_temperature", where),
        nom_process=number_of(library, "nom_process", where),
        default_operating_conditions=default,
        operating_conditions=operating_conditions(library, default, where),
        **units, **thresholds, **positive)


def operating_conditions(library, name, where):
    groups = [group for group in library.get_groups("operating_conditions")
              if group.args and name_of(group.args[0]) == name]
    if len(groups) != 1:
        raise LibertyError(f"{where}: attribute operating_conditions ({name}) "
                           f"found {len(groups)} times, expected once")
    group = groups[0]
    where = f"{where}: operating_conditions ({name})"
    voltage = number_of(group, "voltage", where)
    if voltage <= 0:
        raise LibertyError(f"{where}: attribute voltage = {voltage} is not positive")
    tree_type = text_of(group, "tree_type", where)
    if tree_type not in TREE_TYPES:
        raise LibertyError(f"{where}: attribute tree_type is unknown ({tree_type!r})")
    return OperatingConditions(name=name, voltage=voltage,
                               process=number_of(group, "process", where),
                               temperature=number_of(group, "temperature", where),
                               tree_type=tree_type)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def templates(library):
    grids = {}
    for group in library.get_groups("lu_table_template"):
        if group.args:
            template = name_of(group.args[0])
            where = f"lu_table_template ({template})"
            grids[template] = (index_of(group, "index_1", where),
                                         index_of(group, "index_2", where))
    return grids


def read_cell(lib_path, cell):
    library = load(lib_path)
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        found = "not found" if not groups else f"found {len(groups)} times"
        raise LibertyError(f"{Path(lib_path)}: cell {cell} {found}")
    group = groups[0]
    where = f"{Path(lib_path)}: cell {cell}"
    grids = templates(library)

    pins = {}
    for pin_group in group.get_groups("pin"):
        if not pin_group.args:
            raise LibertyError(f"{where}: pin group without a name")
        for name in pin_group.args:
            name = name_of(name)
            if name in pins:
                raise LibertyError(f"{where}: pin {name} given twice")
            pins[name] = read_pin(pin_group, name, f"{where}: pin {name}", grids)

    pg_pins = []
    for pg in group.get_groups("pg_pin"):
        if len(pg.args) != 1:
            raise LibertyError(f"{where}: pg_pin group has {len(pg.args)} names, expected one")
        name = name_of(pg.args[0])
        pg_pins.append(PgPin(name=name, pg_type=text_of(pg, "pg_type", f"{where}: pg_pin {name}")))

    ff = None
    ff_groups = group.get_groups("ff")
    if len(ff_groups) > 1:
        raise LibertyError(f"{where}: {len(ff_groups)} ff groups")
    if ff_groups:
        ff_group = ff_groups[0]
        if len(ff_group.args) != 2:
            raise LibertyError(f"{where}: ff group has {len(ff_group.args)} names, expected two")
        ff = FlipFlop(names=tuple(name_of(name) for name in ff_group.args),
                      clocked_on=text_of(ff_group, "clocked_on", f"{where}: ff"),
                      next_state=text_of(ff_group, "next_state", f"{where}: ff"))

    return KitCell(name=cell, pins=pins, pg_pins=tuple(pg_pins), ff=ff,
                   statetable=bool(group.get_groups("statetable")))


def read_pin(group, name, where, grids):
    direction = text_of(group, "direction", where)
    if direction not in PIN_DIRECTIONS:
        raise LibertyError(f"{where}: attribute direction is unknown ({direction!r})")

    # Outputs must carry both limits. An input may lack max_transition
    # (lpflow_bleeder_1 in the kit has none), so that limit is None there.
    max_transition = number_of(group, "max_transition", where, required=direction == "output")
    max_capacitance = None
    if direction == "output":
        max_capacitance = number_of(group, "max_capacitance", where)
    for limit, value in (("max_transition", max_transition), ("max_capacitance", max_capacitance)):
        if value is not None and value <= 0:
            raise LibertyError(f"{where}: attribute {limit} = {value} is not positive")

    capacitance = number_of(group, "capacitance", where, required=False)
    if capacitance is not None and capacitance < 0:
        raise LibertyError(f"{where}: attribute capacitance = {capacitance} is negative")

    timings = []
    for number, timing in enumerate(group.get_groups("timing")):
        timings.append(read_timing(timing, f"{where}: timing {number}", grids))

    return Pin(name=name, direction=direction,
               function=text_of(group, "function", where, required=False),
               three_state=text_of(group, "three_state", where, required=False),
               max_transition=max_transition, max_capacitance=max_capacitance,
               timings=tuple(timings), capacitance=capacitance)


def read_timing(group, where, grids):
    tables = {}
    for kind in TABLE_KINDS:
        found = group.get_groups(kind)
        if len(found) > 1:
            raise LibertyError(f"{where}: {len(found)} {kind} tables")
        if not found:
            continue
        table = found[0]
        if len(table.args) != 1:
            raise LibertyError(f"{where}: {kind} has no template name")
        template = name_of(table.args[0])
        table_where = f"{where}: {kind} ({template})"
        index_1, index_2 = table_indices(table, grids.get(template, (None, None)), table_where)
        tables[kind] = Table(kind=kind, template=template, index_1=index_1, index_2=index_2)

    return Timing(related_pin=text_of(group, "related_pin", where),
                  timing_type=text_of(group, "timing_type", where, required=False)
                  or "combinational",
                  timing_sense=text_of(group, "timing_sense", where, required=False),
                  when=text_of(group, "when", where, required=False),
                  tables=tables)


# ----------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------

def grid(kit_cell, output, related_pin, kind="cell_rise", timing_type=None):
    where = f"cell {kit_cell.name}: pin {output}"
    if output not in kit_cell.pins:
        raise LibertyError(f"{where} not found")
    if kind not in TABLE_KINDS:
        raise LibertyError(f"{where}: unknown table kind {kind}")

    candidates = [timing for timing in kit_cell.pins[output].timings
                  if related_pin in timing.related_pins
                  and (timing_type is None or timing.timing_type == timing_type)]
    if not candidates:
        raise LibertyError(f"{where}: no timing group related to {related_pin}")

    # Conditional groups stand beside an unconditional one, whose grid is used.
    unconditional = [timing for timing in candidates if timing.when is None and kind in timing.tables]
    if not unconditional:
        raise LibertyError(f"{where}: no unconditional {kind} table related to {related_pin}")

    tables = [timing.tables[kind] for timing in unconditional]
    grids = {(table.index_1, table.index_2) for table in tables}
    if len(grids) > 1:
        types = ", ".join(timing.timing_type for timing in unconditional)
        raise LibertyError(f"{where}: {kind} grids related to {related_pin} differ between "
                           f"timing types ({types}), so a timing_type must be given")
    index_1, index_2 = grids.pop()
    if not index_1:
        raise LibertyError(f"{where}: {kind} related to {related_pin} is scalar")
    return list(index_1), list(index_2)


# ----------------------------------------------------------------------
# Own written tables
# ----------------------------------------------------------------------

OWN_PREFIX = "coxtalk_"


def own_table(lib_path, cell, pin, timing_type, kind, related_pin=None):
    """(index_1, index_2, rows) of one table of a library that coxtalk wrote.

    Kit libraries are refused, because no kit table value may enter the
    project's figures; the kit's records above keep grids only.
    """
    library = load(lib_path)
    name = name_of(library.args[0]) if library.args else ""
    if not name.startswith(OWN_PREFIX):
        raise LibertyError(f"{Path(lib_path)}: library {name!r} was not written by coxtalk")
    group, where = cell_pin(library, lib_path, cell, pin)
    found = []
    for timing in group.get_groups("timing"):
        kind_of = text_of(timing, "timing_type", where, required=False) or "combinational"
        related = text_of(timing, "related_pin", where)
        if kind_of == timing_type and (related_pin is None or related == related_pin):
            found += timing.get_groups(kind)
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} {timing_type} {kind} tables")
    table = found[0]
    template = name_of(table.args[0]) if table.args else ""
    table_where = f"{where}: {timing_type} {kind}"
    index_1, index_2 = table_indices(table, templates(library).get(template, (None, None)),
                                     table_where)
    return index_1, index_2, values_of(table, index_1, index_2, table_where)


def cell_pin(library, lib_path, cell, pin):
    """(pin group, where) of one pin of one cell, each given exactly once."""
    where = f"{Path(lib_path)}: cell {cell}"
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise LibertyError(f"{where} {'not found' if not groups else 'given more than once'}")
    found = [group for group in groups[0].get_groups("pin") if pin in map(name_of, group.args)]
    if len(found) != 1:
        raise LibertyError(f"{where}: pin {pin} {'not found' if not found else 'given more than once'}")
    return found[0], f"{where}: pin {pin}"


# ----------------------------------------------------------------------
# Receiver pins
# ----------------------------------------------------------------------

CAPACITANCE_SCALE = {"ff": 1e-15, "pf": 1e-12}


def pin_capacitance(lib_path, cell, pin):
    """capacitance of an input pin in F, by the library's capacitive_load_unit."""
    library = load(lib_path)
    scale, unit = capacitance_unit(library, f"{Path(lib_path)}: library")
    group, where = cell_pin(library, lib_path, cell, pin)
    value = number_of(group, "capacitance", where)
    if value <= 0:
        raise LibertyError(f"{where} capacitance {value} is not positive")
    return value * scale * CAPACITANCE_SCALE[unit]
