# ----------------------------------------------------------------------
# liberty.py  Liberty writer for characterised cells
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
               "rise_constraint", "fall_constraint")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")

PG_VOLTAGE = {"primary_power": "nom", "nwell": "nom", "primary_ground": "zero", "pwell": "zero"}


class LibertyWriteError(Exception):
    pass


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass
class InputPin:
    name:             str
    rise_capacitance: float
    fall_capacitance: float
    max_transition:   float
    clock:            bool = False
    timings:          list = field(default_factory=list)

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class Timing:
    related:     str
    sense:       str
    timing_type: str = "combinational"
    when:        str = ""
    tables:      dict = field(default_factory=dict)    # kind -> (index_1, index_2, values)


@dataclass
class OutputPin:
    name:            str
    function:        str
    max_capacitance: float
    max_transition:  float
    timings:         list = field(default_factory=list)
    three_state:     str = ""
    capacitance:     float | None = None


@dataclass
class CellResult:
    name:    str
    area:    float
    pg_pins: list                                      # [(name, pg_type)]
    inputs:  list
    outputs: list
    ff:      tuple | None = None                       # (names, clocked_on, next_state)


# ----------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------

def number(value):
    if value != value or value in (float("inf"), float("-inf")):
        raise LibertyWriteError(f"value {value} cannot be written")
    return f"{value:.6f}"


def vector(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def template_name(kind, index_1, index_2):
    if not index_1:
        return "scalar"
    if kind in CONSTRAINT_KINDS:
        if not index_2:
            return f"coxtalk_pulse_{len(index_1)}"
        return f"coxtalk_constraint_{len(index_1)}x{len(index_2)}"
    return f"coxtalk_delay_{len(index_1)}x{len(index_2)}"


def header_text(library, header, pg_pins):
    conditions = header.operating_conditions
    cap_value, cap_unit = header.capacitive_load_unit
    lines = [
        f'library ("{library}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        f'    time_unit : "{header.time_unit}";',
        f'    voltage_unit : "{header.voltage_unit}";',
        f'    current_unit : "{header.current_unit}";',
        f'    pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f'    leakage_power_unit : "{header.leakage_power_unit}";',
        f'    capacitive_load_unit ({cap_value:g}, "{cap_unit}");',
    ]
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        lines.append(f"    {name} : {getattr(header, name):g};")
    lines += [
        f"    slew_derate_from_library : {header.slew_derate_from_library:g};",
        f"    nom_process : {header.nom_process:g};",
        f"    nom_voltage : {header.nom_voltage:g};",
        f"    nom_temperature : {header.nom_temperature:g};",
        f'    default_operating_conditions : "{conditions.name}";',
        f'    operating_conditions ("{conditions.name}") {{',
        f"        process : {conditions.process:g};",
        f"        voltage : {conditions.voltage:g};",
        f"        temperature : {conditions.temperature:g};",
        f'        tree_type : "{conditions.tree_type}";',
        "    }",
    ]
    for name, pg_type in pg_pins:
        level = conditions.voltage if PG_VOLTAGE[pg_type] == "nom" else 0.0
        lines.append(f'    voltage_map ("{name}", {level:g});')
    return lines


def templates_text(cells):
    names = {}
    for cell in cells:
        for pin in cell.inputs + cell.outputs:
            for timing in pin.timings:
                for kind, table in timing.tables.items():
                    name = template_name(kind, table[0], table[1])
                    if name != "scalar":
                        names[name] = (kind in CONSTRAINT_KINDS, len(table[0]), len(table[1]))

    def order(name):
        constraint, rows, columns = names[name]
        return (constraint, columns == 0, rows, columns)

    lines = []
    for name in sorted(names, key=order):
        constraint, rows, columns = names[name]
        lines.append(f'    lu_table_template ("{name}") {{')
        if constraint:
            lines.append('        variable_1 : "related_pin_transition";')
            if columns:
                lines.append('        variable_2 : "constrained_pin_transition";')
        else:
            lines += ['        variable_1 : "input_net_transition";',
                      '        variable_2 : "total_output_net_capacitance";']
        lines.append('        index_1 ("' + ", ".join(str(k + 1) for k in range(rows)) + '");')
        if columns:
            lines.append('        index_2 ("' + ", ".join(str(k + 1) for k in range(columns)) + '");')
        lines.append("    }")
    return lines


def table_text(kind, index_1, index_2, values, indent):
    pad = " " * indent
    name = template_name(kind, index_1, index_2)
    if not index_1:
        return [f'{pad}{kind} ("scalar") {{', f'{pad}    values ("{number(values)}");', f"{pad}}}"]
    if not index_2:
        if len(values) != len(index_1):
            raise LibertyWriteError(f"{kind}: values do not fit a table of {len(index_1)}")
        return [f'{pad}{kind} ("{name}") {{', f"{pad}    index_1 ({vector(index_1)});",
                f"{pad}    values ({vector(values)});", f"{pad}}}"]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyWriteError(f"{kind}: values do not fit a {len(index_1)} x {len(index_2)} table")
    rows = [vector(row) for row in values]
    lines = [f'{pad}{kind} ("{name}") {{',
             f"{pad}    index_1 ({vector(index_1)});",
             f"{pad}    index_2 ({vector(index_2)});",
             f"{pad}    values ({rows[0]}" + (", \\" if len(rows) > 1 else ");")]
    for position, row in enumerate(rows[1:], start=2):
        lines.append(f"{pad}            {row}" + (", \\" if position < len(rows) else ");"))
    lines.append(f"{pad}}}")
    return lines


def timing_text(timing, indent):
    pad = " " * indent
    lines = [f"{pad}timing () {{", f'{pad}    related_pin : "{timing.related}";']
    if timing.sense:
        lines.append(f'{pad}    timing_sense : "{timing.sense}";')
    lines.append(f'{pad}    timing_type : "{timing.timing_type}";')
    if timing.when:
        lines.append(f'{pad}    when : "{timing.when}";')
    for kind in TABLE_KINDS:
        if kind in timing.tables:
            lines += table_text(kind, *timing.tables[kind], indent=indent + 4)
    lines.append(f"{pad}}}")
    return lines


def cell_text(cell):
    power = next((n for n, t in cell.pg_pins if t == "primary_power"), None)
    ground = next((n for n, t in cell.pg_pins if t == "primary_ground"), None)
    if power is None or ground is None:
        raise LibertyWriteError(f"{cell.name}: primary power or ground pin missing")
    lines = [f'    cell ("{cell.name}") {{', f"        area : {cell.area:.6f};"]
    for name, pg_type in cell.pg_pins:
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{pg_type}";',
                  f'            voltage_name : "{name}";',
                  "        }"]
    if cell.ff:
        names, clocked_on, next_state = cell.ff
        lines += [f'        ff ("{names[0]}", "{names[1]}") {{',
                  f'            clocked_on : "{clocked_on}";',
                  f'            next_state : "{next_state}";',
                  "        }"]
    for pin in cell.inputs:
        lines += [f'        pin ("{pin.name}") {{',
                  '            direction : "input";']
        if pin.clock:
            lines.append('            clock : "true";')
        lines += [f"            capacitance : {number(pin.capacitance)};",
                  f"            rise_capacitance : {number(pin.rise_capacitance)};",
                  f"            fall_capacitance : {number(pin.fall_capacitance)};",
                  f"            max_transition : {number(pin.max_transition)};",
                  f'            related_power_pin : "{power}";',
                  f'            related_ground_pin : "{ground}";']
        for timing in pin.timings:
            lines += timing_text(timing, 12)
        lines.append("        }")
    for pin in cell.outputs:
        lines += [f'        pin ("{pin.name}") {{',
                  '            direction : "output";']
        if pin.capacitance is not None:
            lines.append(f"            capacitance : {number(pin.capacitance)};")
        lines.append(f'            function : "{pin.function}";')
        if pin.three_state:
            lines.append(f'            three_state : "{pin.three_state}";')
        lines += [f"            max_capacitance : {number(pin.max_capacitance)};",
                  f"            max_transition : {number(pin.max_transition)};",
                  f'            related_power_pin : "{power}";',
                  f'            related_ground_pin : "{ground}";']
        for timing in pin.timings:
            lines += timing_text(timing, 12)
        lines.append("        }")
    lines.append("    }")
    return lines


def library_text(library, header, cells):
    if not cells:
        raise LibertyWriteError(f"library {library} has no cell")
    pg_pins = {}
    for cell in cells:
        pg_pins.update(dict(cell.pg_pins))
    lines = header_text(library, header, sorted(pg_pins.items()))
    lines += templates_text(cells)
    for cell in cells:
        lines += cell_text(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, library, header, cells, banner=""):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = library_text(library, header, cells)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text((banner + "\n" if banner else "") + text)
    temporary.replace(path)
    return path


# ----------------------------------------------------------------------
# Merging written files
# ----------------------------------------------------------------------

def split_written(path):
    """Header lines, voltage maps, templates and cells of a file this writer made."""
    path = Path(path)
    if not path.is_file():
        raise LibertyWriteError(f"Liberty file {path} not found")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("/*"):
        lines.pop(0)
    if not lines or not lines[0].startswith("library (") or lines[-1] != "}":
        raise LibertyWriteError(f"{path}: not a library group as this writer makes it")

    header, maps, templates, cells = [], [], {}, []
    block, name = None, None
    for line in lines[1:-1]:
        if block is None:
            if line.startswith("    lu_table_template ("):
                block, name = [line], ("template", line.split('"')[1])
            elif line.startswith("    cell ("):
                block, name = [line], ("cell", line.split('"')[1])
            elif line.startswith("    voltage_map ("):
                maps.append(line)
            elif templates or cells:
                raise LibertyWriteError(f"{path}: unexpected line after the header: {line.strip()}")
            else:
                header.append(line)
            continue
        block.append(line)
        if line == "    }":
            if name[0] == "template":
                templates[name[1]] = "\n".join(block)
            else:
                cells.append((name[1], "\n".join(block)))
            block = None
    if block is not None:
        raise LibertyWriteError(f"{path}: group {name[1]} is not closed")
    if not cells:
        raise LibertyWriteError(f"{path}: no cell")
    return [lines[0]] + header, maps, templates, cells


def merge_written(paths, library):
    """One library of every cell of the given files, which must share their header."""
    if not paths:
        raise LibertyWriteError("no Liberty file to merge")
    first_header, maps, templates, cells = None, [], {}, {}
    for path in paths:
        header, file_maps, file_templates, file_cells = split_written(path)
        header = header[1:]
        if first_header is None:
            first_header = header
        elif header != first_header:
            raise LibertyWriteError(f"{path}: header differs from that of {paths[0]}")
        maps += [line for line in file_maps if line not in maps]
        for name, text in file_templates.items():
            if templates.setdefault(name, text) != text:
                raise LibertyWriteError(f"{path}: template {name} differs from an earlier one")
        for name, text in file_cells:
            if name in cells:
                raise LibertyWriteError(f"{path}: cell {name} is defined twice")
            cells[name] = text
    lines = [f'library ("{library}") {{'] + first_header + sorted(maps)
    lines += [templates[name] for name in sorted(templates)]
    lines += [cells[name] for name in sorted(cells)]
    return "\n".join(lines + ["}"]) + "\n"
