# ----------------------------------------------------------------------
# stages.py  Current-source stage models of the cells
# ----------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from .arcs import FunctionError, sensitizing_states
from .drivers import DriverError, number_text, zero_current_voltage
from .extract import ExtractError, subckt_header
from .kit import CORNERS, Kit, KitError
from .libread import LibertyError, read_cell
from .runs import RunError, fresh_folder, run_batch, run_pool
from .stimulus import ACCURACY, DECKS, POWER_LEVEL

# arcs of the pair: aggressor, victims and the receiver
ARCS = {"buf_8": ("A", "X"), "nand3_1": ("A", "Y"), "inv_1": ("A", "Y")}
CELLS = tuple(ARCS)
KINDS = ("single", "first", "last")

# grid, from -VDD to 2 VDD on both axes
INNER_STEP_V = 0.05       # between the rails
OUTER_STEP_V = 0.15       # outside them, counted from each rail
GRID_V       = 1e-9

# small signal
AC_HZ = 1e6

# holder slice at half the supply
SLICE_SHARE = 1e-3

SUBCKT = "coxtalk_stages"
OUT_DIR  = Path("build/stages")
RUNS_DIR = Path("build/runs/stages")
TABLES = ("current", "miller_charge", "output_charge", "input_charge")


class StageError(Exception):
    pass


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def stage_axis(vdd, inner=INNER_STEP_V, outer=OUTER_STEP_V):
    """Voltages from -VDD to 2 VDD: inner steps that put each rail midway between two
    points, with half the supply among them, and outer steps onwards from the last inner
    points, the last interval ending exactly at -VDD and 2 VDD.

    The rails lie between points, because table2d's slope changes at a point, and an
    input held exactly on one failed dynamic gmin stepping.
    """
    for name, value in (("supply", vdd), ("inner step", inner), ("outer step", outer)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise StageError(f"grid: {name} {value!r} is not a positive number")
    count = round(vdd / inner)
    if abs(count * inner - vdd) > GRID_V:
        raise StageError(f"grid: supply {vdd:g} V is not a whole number of {inner:g} V steps")
    middle = [inner * (index - 0.5) for index in range(count + 2)] + [vdd / 2]
    low, high = -inner / 2, vdd + inner / 2
    below = [low - outer * step for step in range(1, math.ceil((vdd + low) / outer - 1e-9))]
    above = [high + outer * step for step in range(1, math.ceil((2 * vdd - high) / outer - 1e-9))]
    points = sorted(set(np.round(below + middle + above + [-vdd, 2 * vdd], 9)))
    return np.array(points)


# ----------------------------------------------------------------------
# Stage tables
# ----------------------------------------------------------------------

def interval_of(axis, values, what):
    values = np.asarray(values, dtype=float)
    if np.any(~np.isfinite(values)) or np.any(values < axis[0] - GRID_V) \
            or np.any(values > axis[-1] + GRID_V):
        bad = values[~((values >= axis[0] - GRID_V) & (values <= axis[-1] + GRID_V))]
        raise StageError(f"{what} {bad.flat[0]:g} V is outside its table "
                         f"({axis[0]:g} to {axis[-1]:g} V)")
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    share = (values - axis[index]) / (axis[index + 1] - axis[index])
    return index, share


def bilinear(grid, inputs, outputs, vin, vout, what):
    """Bilinear value of grid[input, output] and its two partial derivatives."""
    i, s = interval_of(inputs, vin, f"{what}: input")
    j, t = interval_of(outputs, vout, f"{what}: output")
    a, b = grid[i, j], grid[i + 1, j]
    c, d = grid[i, j + 1], grid[i + 1, j + 1]
    value = (1 - s) * (1 - t) * a + s * (1 - t) * b + (1 - s) * t * c + s * t * d
    din = ((1 - t) * (b - a) + t * (d - c)) / (inputs[i + 1] - inputs[i])
    dout = ((1 - s) * (c - a) + s * (d - b)) / (outputs[j + 1] - outputs[j])
    return value, din, dout


def plain(value):
    return value.item() if isinstance(value, np.ndarray) and value.ndim == 0 else value


@dataclass(frozen=True, eq=False)
class Stage:
    cell:    str
    kind:    str            # single, first or last
    input:   str            # pin or internal node that drives the stage
    output:  str            # pin or internal node that the stage drives
    node:    str            # internal node of a two-stage cell, "" for one stage
    state:   tuple          # ((pin, bool), ...) side inputs held
    vdd:     float
    inputs:  np.ndarray     # V, axis of the input voltage
    outputs: np.ndarray     # V, axis of the output voltage
    current:       np.ndarray   # A into the output node, [input, output]
    miller_charge: np.ndarray   # C, input side of the input-to-output charge
    output_charge: np.ndarray   # C, output node to the rails
    input_charge:  np.ndarray   # C, input node to the rails

    def __post_init__(self):
        where = self.name
        if self.kind not in KINDS:
            raise StageError(f"{where}: kind {self.kind!r} is none of {', '.join(KINDS)}")
        if (self.kind == "single") != (self.node == ""):
            raise StageError(f"{where}: a two-stage cell names its internal node, a single "
                             f"stage none")
        if isinstance(self.vdd, bool) or not isinstance(self.vdd, (int, float)) \
                or not math.isfinite(self.vdd) or self.vdd <= 0:
            raise StageError(f"{where}: supply {self.vdd!r} is not a positive number")
        if not all(isinstance(pair, tuple) and len(pair) == 2 and isinstance(pair[0], str)
                   and isinstance(pair[1], bool) for pair in self.state):
            raise StageError(f"{where}: state {self.state!r} is not ((pin, bool), ...)")
        object.__setattr__(self, "vdd", float(self.vdd))

        for name in ("inputs", "outputs"):
            axis = self.number_array(name, 1)
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise StageError(f"{where}: {name} axis does not increase")
            if abs(axis[0] + self.vdd) > GRID_V or abs(axis[-1] - 2 * self.vdd) > GRID_V:
                raise StageError(f"{where}: {name} axis runs from {axis[0]:g} to {axis[-1]:g} V, "
                                 f"not from -VDD to 2 VDD ({-self.vdd:g} to {2 * self.vdd:g} V)")
        shape = (len(self.inputs), len(self.outputs))
        for name in TABLES:
            grid = self.number_array(name, 2)
            if grid.shape != shape:
                raise StageError(f"{where}: {name} is {grid.shape[0]} by {grid.shape[1]}, "
                                 f"the axes give {shape[0]} by {shape[1]}")

    def number_array(self, name, dimensions):
        where = f"{self.name}: {name}"
        values = getattr(self, name)
        rows = values if dimensions == 2 else [values]
        try:
            if dimensions == 2 and not all(len(row) == len(rows[0]) for row in rows):
                raise StageError(f"{where} has rows of unequal length (a point is missing)")
            if any(isinstance(value, (bool, str)) for row in rows for value in row):
                raise StageError(f"{where} holds a value that is not a number")
            array = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise StageError(f"{where} holds a value that is not a number") from None
        if array.ndim != dimensions:
            raise StageError(f"{where} is not a {'table' if dimensions == 2 else 'row'} of numbers")
        if not np.all(np.isfinite(array)):
            raise StageError(f"{where} holds a value that is not finite")
        array.flags.writeable = False
        object.__setattr__(self, name, array)
        return array

    @property
    def name(self):
        short = self.cell.split("__", 1)[-1]
        return f"{short} {self.kind} stage {self.input} to {self.output}"

    @property
    def key(self):
        short = self.cell.split("__", 1)[-1]
        return f"{short}_{self.kind}"

    def table(self, name, vin, vout):
        """(value, d/dVin, d/dVout) of one table, bilinear between its points."""
        if name not in TABLES:
            raise StageError(f"{self.name}: no table {name!r}")
        value, din, dout = bilinear(getattr(self, name), self.inputs, self.outputs, vin, vout,
                                    self.name)
        return plain(value), plain(din), plain(dout)

    def dc(self, vin, vout):
        return self.table("current", vin, vout)[0]

    def rail(self, vin):
        """Output voltage at which the current at a held input is zero."""
        outputs = np.asarray(self.outputs, dtype=float)
        currents, _, _ = bilinear(self.current, self.inputs, outputs,
                                  np.full(outputs.shape, float(vin)), outputs, self.name)
        try:
            return zero_current_voltage(self.outputs, currents, f"{self.name} at {vin:g} V")
        except DriverError as error:
            raise StageError(str(error)) from None

    def __eq__(self, other):
        if not isinstance(other, Stage):
            return NotImplemented
        scalars = ("cell", "kind", "input", "output", "node", "state", "vdd")
        return (all(getattr(self, name) == getattr(other, name) for name in scalars)
                and all(np.array_equal(getattr(self, name), getattr(other, name))
                        for name in ("inputs", "outputs") + TABLES))


# ----------------------------------------------------------------------
# Charge from small-signal capacitances
# ----------------------------------------------------------------------

def potential(inputs, outputs, d_input, d_output):
    """Least-squares charge whose slopes along the input and output axes are the given
    capacitances, zero at 0 V on both axes.

    Each grid edge contributes its charge step against the mean capacitance of its ends
    times its length, so an exact field (a plain capacitor, or any charge-based device
    model) comes back exactly, and a field that is not exact comes back as its nearest
    conserving charge.
    """
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    d_input, d_output = np.asarray(d_input, float), np.asarray(d_output, float)
    rows_n, cols_n = len(inputs), len(outputs)
    if d_input.shape != (rows_n, cols_n) or d_output.shape != (rows_n, cols_n):
        raise StageError("charge: capacitance tables do not match the axes")
    if not all(axis[0] < 0 < axis[-1] for axis in (inputs, outputs)):
        raise StageError("charge: 0 V lies outside the axes")
    origin = [[int(np.argmin(np.abs(axis)))] for axis in (inputs, outputs)]
    scale = 1e15      # solve in fC

    def at(i, j):
        return i * cols_n + j

    rows, cols, data, rhs = [], [], [], []
    equation = 0
    for i in range(rows_n - 1):
        step = inputs[i + 1] - inputs[i]
        for j in range(cols_n):
            rows += [equation, equation]
            cols += [at(i + 1, j), at(i, j)]
            data += [1.0, -1.0]
            rhs.append(scale * step * (d_input[i, j] + d_input[i + 1, j]) / 2)
            equation += 1
    for i in range(rows_n):
        for j in range(cols_n - 1):
            step = outputs[j + 1] - outputs[j]
            rows += [equation, equation]
            cols += [at(i, j + 1), at(i, j)]
            data += [1.0, -1.0]
            rhs.append(scale * step * (d_output[i, j] + d_output[i, j + 1]) / 2)
            equation += 1
    rows.append(equation)
    cols.append(at(origin[0][0], origin[1][0]))
    data.append(1.0)
    rhs.append(0.0)
    matrix = sparse.csr_matrix((data, (rows, cols)), shape=(equation + 1, rows_n * cols_n))
    rhs = np.array(rhs)
    solution = spsolve((matrix.T @ matrix).tocsc(), matrix.T @ rhs)
    residual = matrix @ solution - rhs
    spread = float(np.sqrt(np.mean(residual ** 2)) / max(np.sqrt(np.mean(rhs ** 2)), 1e-300))
    charge = solution.reshape(rows_n, cols_n) / scale
    at_zero, _, _ = bilinear(charge, inputs, outputs, 0.0, 0.0, "charge")
    return charge - at_zero, spread


@dataclass(frozen=True)
class Capacitances:
    """Small-signal capacitances of a stage on its grid, F, [input, output]."""
    to_output:  np.ndarray    # output source current, input driven
    input_own:  np.ndarray    # stage's own rails and held inputs, input driven
    to_input:   np.ndarray    # input source current, output driven
    output_own: np.ndarray    # stage's own rails and held inputs, output driven


def charge_tables(inputs, outputs, caps):
    """Miller, output and input charge tables, and the fit spread of each node charge.

    The node charges of the stage come from every measured slope: the input node
    gains (to output + own) when the input moves and loses (to input) when the output
    moves, and the output node the reverse.  The Miller charge takes the mean of the
    two transcapacitances, and the input and output charges to the rails are what
    remains of each node charge.
    """
    miller = (caps.to_output + caps.to_input) / 2
    input_node, input_spread = potential(inputs, outputs, caps.to_output + caps.input_own,
                                         -caps.to_input)
    output_node, output_spread = potential(inputs, outputs, -caps.to_output,
                                           caps.to_input + caps.output_own)
    miller_charge, miller_spread = potential(inputs, outputs, miller, -miller)
    spreads = {"input node": input_spread, "output node": output_spread,
               "miller": miller_spread}
    return miller_charge, output_node + miller_charge, input_node - miller_charge, spreads


# ----------------------------------------------------------------------
# Netlist and the split into stages
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    name:  str
    kind:  str              # device, capacitor or resistor
    nodes: tuple            # lower case; a device gives drain, gate, source, bulk
    text:  str              # the rest of the line after the nodes


def read_elements(netlist, cell):
    """Elements of a flat subcircuit, with its ports in order."""
    try:
        first, _, ports = subckt_header(netlist, cell)
    except ExtractError as error:
        raise StageError(str(error)) from None
    joined = []
    for line in Path(netlist).read_text().splitlines()[first + 1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.split()[:1] and line.split()[0].lower() == ".ends":
            break
        else:
            joined.append(line)

    elements = []
    for line in joined:
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].upper()
        if letter in "XM":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise StageError(f"{netlist}: {cell} device {words[0]} has {len(nodes) - 1} "
                                 f"nodes, 4 expected")
            rest = " ".join(words[5:])
            elements.append(Element(words[0], "device", tuple(node.lower() for node in nodes[:4]),
                                    rest))
        elif letter in "CR":
            if len(words) < 4:
                raise StageError(f"{netlist}: {cell} holds a line that is not read: {line.strip()}")
            kind = "capacitor" if letter == "C" else "resistor"
            elements.append(Element(words[0], kind, (words[1].lower(), words[2].lower()),
                                    " ".join(words[3:])))
        else:
            raise StageError(f"{netlist}: {cell} holds a line that is not read: {line.strip()}")
    return tuple(ports), elements


@dataclass(frozen=True)
class Split:
    cell:    str
    ports:   tuple          # subcircuit ports, original case
    rails:   tuple          # pg pins, original case
    node:    str            # internal node between the stages, "" for one stage
    stage_of: dict          # element name -> stage number, 1 or 2

    @property
    def count(self):
        return 2 if self.node else 1


def channel_group(devices, start, rails):
    """Devices joined to start through drains and sources, and their nodes."""
    nodes, group = {start}, set()
    grown = True
    while grown:
        grown = False
        for device in devices:
            drain, _, source, _ = device.nodes
            if device.name not in group and (drain in nodes or source in nodes):
                group.add(device.name)
                nodes |= {drain, source} - rails
                grown = True
    return group, nodes


def split_cell(cell, ports, elements, rails, inputs, output):
    """The last stage is the channel-connected group of the output; a single internal node
    gating it, driven by every other device, makes a two-stage cell."""
    rails_lower = {rail.lower() for rail in rails}
    inputs_lower = {pin.lower() for pin in inputs}
    devices = [element for element in elements if element.kind == "device"]
    if not devices:
        raise StageError(f"{cell}: no devices")
    last, last_nodes = channel_group(devices, output.lower(), rails_lower)
    gates = {device.nodes[1] for device in devices if device.name in last}
    internal = sorted(gates - inputs_lower - rails_lower)
    rest = [device for device in devices if device.name not in last]
    if len(internal) > 1:
        raise StageError(f"{cell}: the output stage is gated by several internal nodes "
                         f"({', '.join(internal)}), which no stage split serves")
    if not internal:
        if rest:
            raise StageError(f"{cell}: devices {', '.join(d.name for d in rest)} take no part in "
                             f"the output stage of a single-stage cell")
        node = ""
        owner = {device.name: 1 for device in devices}
        stage_nodes = {1: last_nodes, 2: set()}
    else:
        node = internal[0]
        first, first_nodes = channel_group(rest, node, rails_lower)
        stray = [device.name for device in rest if device.name not in first]
        if stray:
            raise StageError(f"{cell}: devices {', '.join(stray)} drive neither {node} nor "
                             f"{output}")
        owner = {device.name: (2 if device.name in last else 1) for device in devices}
        stage_nodes = {1: first_nodes, 2: last_nodes - {node}}

    gated = {}
    for device in devices:
        gated.setdefault(device.nodes[1], set()).add(owner[device.name])

    def stage_of_node(name):
        if node and name == node:
            return 1               # the node's wiring goes with the stage that drives it
        for number in (1, 2):
            if name in stage_nodes[number]:
                return number
        if name in gated:
            return min(gated[name])
        return 1

    for element in elements:
        if element.kind != "device":
            signals = [name for name in element.nodes if name not in rails_lower]
            owner[element.name] = stage_of_node(signals[0]) if signals else 1
    return Split(cell=cell, ports=tuple(ports), rails=tuple(rails), node=node, stage_of=owner)


def rail_name(rail, stage):
    return f"{rail.lower()}_s{stage}"


def split_netlist(split, elements):
    """Subcircuit with the internal node as a port and each stage on its own rails."""
    rails = {rail.lower() for rail in split.rails}
    signals = [port for port in split.ports if port.lower() not in rails]
    ports = signals + ([split.node] if split.node else []) + \
        [rail_name(rail, stage) for stage in range(1, split.count + 1) for rail in split.rails]
    lines = [f"* {SUBCKT}  {split.cell} split into {split.count} stage(s), generated by coxtalk",
             f".subckt {SUBCKT} {' '.join(ports)}"]
    for element in elements:
        stage = split.stage_of[element.name]
        nodes = [rail_name(name, stage) if name in rails else name for name in element.nodes]
        if element.kind == "device":
            lines.append(f"{element.name} {' '.join(nodes)} {element.text}")
        else:
            lines.append(f"{element.name} {nodes[0]} {nodes[1]} {element.text}")
    lines.append(".ends")
    return ports, "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Measurement of one stage
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class StageJob:
    cell:     str           # full name
    corner:   str
    kind:     str
    number:   int           # stage number in the split, 1 or 2
    input:    str           # terminal names as in the split subcircuit
    output:   str
    state:    tuple         # side inputs held
    netlist:  str           # extracted netlist
    run_dir:  str
    inner:    float = INNER_STEP_V
    outer:    float = OUTER_STEP_V


def level_text(value, vdd):
    return f"{vdd:g}" if value else "0"


def source_of(number, terminal):
    return f"v{number}_{terminal.lower().replace('#', '_')}"


def sweep_step(axis, vdd, inner):
    """The DC sweep's step: the inner step, halved until every grid point lies on it."""
    step = inner
    for _ in range(4):
        picks = (np.asarray(axis) + vdd) / step
        if np.all(np.abs(picks - np.rint(picks)) < 1e-6):
            return step
        step /= 2
    raise StageError(f"grid points are not on a sweep of {inner:g} V or a sixteenth of it")


def fine_axis(vdd, step):
    count = round(3 * vdd / step)
    return -vdd, 2 * vdd, step, count + 1


def analyses_text(job, axis, own, vdd):
    low, high, step, _ = fine_axis(vdd, sweep_step(axis, vdd, job.inner))
    a0, b0 = source_of(0, job.input), source_of(0, job.output)
    a1, b1 = source_of(1, job.input), source_of(1, job.output)
    lines = [f"dc {a0} {low:.9g} {high:.9g} {step:.9g} {b0} {low:.9g} {high:.9g} {step:.9g}",
             f"wrdata dc.txt v({a0.replace('v0_', 'p0_')}) v({b0.replace('v0_', 'p0_')}) i({b0})",
             "destroy all"]
    values = " ".join(f"{value:.9g}" for value in axis)
    sum0 = " + ".join(f"i({name})" for name in own[0])
    sum1 = " + ".join(f"i({name})" for name in own[1])
    lines += [f"foreach vin {values}",
              f"  alter {a0} dc = $vin",
              f"  alter {a1} dc = $vin",
              f"  foreach vout {values}",
              f"    alter {b0} dc = $vout",
              f"    alter {b1} dc = $vout",
              f"    ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"    let cto = imag(i({b0}))",
              f"    let cin = imag({sum0})",
              f"    let cti = imag(i({a1}))",
              f"    let cout = imag({sum1})",
              "    print cto", "    print cin", "    print cti", "    print cout",
              "    destroy all",
              "  end",
              "end"]
    return "\n".join(lines)


PRINTED = re.compile(r"(?P<name>cto|cin|cti|cout) = (?P<value>\S+)")


def read_small_signal(log, count):
    found = {"cto": [], "cin": [], "cti": [], "cout": []}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match:
            try:
                found[match["name"]].append(float(match["value"]))
            except ValueError:
                raise StageError(f"{log}: garbled value in '{line.strip()}'") from None
    for name, values in found.items():
        if len(values) != count:
            raise StageError(f"{log}: {len(values)} values of {name} printed, {count} expected")
    omega = 2 * math.pi * AC_HZ
    return {name: np.array(values) / omega for name, values in found.items()}


def read_dc(path, axis, vdd, inner):
    """Currents of the fine DC sweep at the grid's points, [input, output]."""
    # the sweep's scale repeats, so the file is read here and not as a waveform
    try:
        lines = Path(path).read_text().splitlines()
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except (OSError, ValueError) as error:
        raise StageError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != 4 or not np.all(np.isfinite(values)):
        raise StageError(f"{path}: not 4 columns of finite numbers")
    vin, vout, current = values[:, 1], values[:, 2], values[:, 3]
    _, _, step, points = fine_axis(vdd, sweep_step(axis, vdd, inner))
    if len(current) != points * points:
        raise StageError(f"{path}: {len(current)} DC points, {points * points} expected")
    i = np.rint((vin + vdd) / step).astype(int)
    j = np.rint((vout + vdd) / step).astype(int)
    grid = np.full((points, points), np.nan)
    grid[i, j] = current
    picks = np.rint((np.asarray(axis) + vdd) / step).astype(int)
    if np.any(np.abs(picks * step - vdd - axis) > 1e-6):
        raise StageError(f"{path}: grid voltages are not on the {step:g} V sweep")
    table = grid[np.ix_(picks, picks)]
    if not np.all(np.isfinite(table)):
        raise StageError(f"{path}: DC sweep misses grid points")
    return table


def run_stage_deck(job, folder, placements_count, analyses):
    """A deck of the job's cell split into stages, placements_count placements (the first
    with ac 1 on the stage's input, the second on its output); analyses(owns) gives the
    control lines from the names of each placement's own sources.  Returns the split,
    the seconds and the log."""
    kit = Kit()
    facts = CORNERS[job.corner]
    vdd = facts["vdd"]
    kit_cell = read_cell(kit.liberty(job.corner), job.cell)
    rails = tuple(pg.name for pg in kit_cell.pg_pins)
    pg_types = dict((pg.name, pg.pg_type) for pg in kit_cell.pg_pins)
    ports, elements = read_elements(job.netlist, job.cell)
    split = split_cell(job.cell, ports, elements, rails, kit_cell.inputs, kit_cell.outputs[0])
    split_ports, text = split_netlist(split, elements)
    folder = fresh_folder(folder)
    (folder / "split.spice").write_text(text)

    placements, owns = [], []
    for number, excite in list(((0, job.input), (1, job.output)))[:placements_count]:
        lines, own = placement_lines(job, split, split_ports, number, vdd, pg_types, excite)
        placements += lines
        owns.append(own)
    values = {"cell": job.cell, "task": f"{job.kind} stage {job.input} to {job.output}",
              "models": str(kit.models), "process": facts["process"],
              "netlist": str((folder / "split.spice").resolve()), "temp": f"{facts['temp']:g}",
              "placements": "\n".join(placements), "analyses": analyses(owns), **ACCURACY}
    deck = folder / "stage_tables.sp"
    deck.write_text(Template((DECKS / "stage_tables.sp").read_text()).substitute(values))
    try:
        seconds, log = run_batch(deck)
    except RunError as error:
        raise StageError(str(error)) from None
    return split, seconds, log


def operating_points(job, points, folder):
    """Current into the stage's output from a fresh operating point at each (vin, vout),
    to hold the DC sweep's table against."""
    a0, b0 = source_of(0, job.input), source_of(0, job.output)
    lines = []
    for vin, vout in points:
        lines += [f"alter {a0} dc = {vin:.9g}", f"alter {b0} dc = {vout:.9g}", "op",
                  f"print i({b0})", "destroy all"]
    _, _, log = run_stage_deck(job, folder, 1, lambda owns: "\n".join(lines))
    found = [float(match["value"]) for line in Path(log).read_text().splitlines()
             if (match := re.fullmatch(rf"i\({b0}\) = (?P<value>\S+)", line.strip()))]
    if len(found) != len(points):
        raise StageError(f"{log}: {len(found)} currents printed, {len(points)} expected")
    return found


def measure_stage(job):
    """Stage tables of one stage from one ngspice run: a DC sweep and the small signal
    at every grid point."""
    vdd = CORNERS[job.corner]["vdd"]
    axis = stage_axis(vdd, job.inner, job.outer)
    folder = Path(job.run_dir)
    split, seconds, log = run_stage_deck(job, folder, 2,
                                         lambda owns: analyses_text(job, axis, owns, vdd))
    current = read_dc(folder / "dc.txt", axis, vdd, job.inner)
    (folder / "dc.txt").unlink()
    found = read_small_signal(log, len(axis) ** 2)
    shape = (len(axis), len(axis))
    caps = Capacitances(to_output=found["cto"].reshape(shape), input_own=found["cin"].reshape(shape),
                        to_input=found["cti"].reshape(shape), output_own=found["cout"].reshape(shape))
    miller, output_charge, input_charge, spreads = charge_tables(axis, axis, caps)
    stage = Stage(cell=job.cell, kind=job.kind, input=job.input, output=job.output,
                  node=split.node, state=job.state, vdd=vdd, inputs=axis, outputs=axis,
                  current=current, miller_charge=miller, output_charge=output_charge,
                  input_charge=input_charge)
    return stage, caps, spreads, seconds


def placement_lines(job, split, ports, number, vdd, pg_types, excite):
    """Sources and instance of one placement, ac 1 on excite; the names of the sources
    that count as the measured stage's own."""
    lines, nodes, own = [], [], []
    held = dict(job.state)
    rail_of = {rail_name(rail, stage): (rail, stage)
               for stage in range(1, split.count + 1) for rail in split.rails}
    for port in ports:
        node = f"p{number}_{port.lower()}".replace("#", "_")
        source = source_of(number, port)
        nodes.append(node)
        if port.lower() in rail_of:
            rail, stage = rail_of[port.lower()]
            level = f"{vdd:g}" if POWER_LEVEL.get(pg_types[rail]) == "vdd" else "0"
            lines.append(f"{source} {node} 0 dc {level}")
            if stage == job.number:
                own.append(source)
        elif port in (job.input, job.output):
            ac = " ac 1" if port == excite else ""
            lines.append(f"{source} {node} 0 dc 0{ac}")
        elif port in held:
            lines.append(f"{source} {node} 0 dc {level_text(held[port], vdd)}")
            own.append(source)
        else:
            lines.append(f"{source} {node} 0 dc 0")
    lines.append(f"x{number} {' '.join(nodes)} {SUBCKT}")
    return lines, own


# ----------------------------------------------------------------------
# Stages of a cell
# ----------------------------------------------------------------------

def stage_jobs(cell, corner, netlist, run_dir, kit=None, inner=INNER_STEP_V, outer=OUTER_STEP_V):
    """One job per stage of the pair's arc of a cell, in its only sensitizing side state."""
    kit = kit or Kit()
    name = kit.cell_name(cell)
    short = name.split("__", 1)[-1]
    if short not in ARCS:
        raise StageError(f"{name}: no arc of the pair (known: {', '.join(ARCS)})")
    related, output = ARCS[short]
    try:
        kit_cell = read_cell(kit.liberty(corner), name)
        function = kit_cell.pins[output].function
        states = sensitizing_states(function, related)
    except (LibertyError, FunctionError, KeyError) as error:
        raise StageError(f"{name}: {error}") from None
    if len(states) != 1:
        raise StageError(f"{name}: {len(states)} side states of {related} to {output}; the "
                         f"fastest and slowest pick is not built for stages")
    state = tuple(states[0].values)
    rails = tuple(pg.name for pg in kit_cell.pg_pins)
    ports, elements = read_elements(netlist, name)
    split = split_cell(name, ports, elements, rails, kit_cell.inputs, output)
    folder = Path(run_dir) / corner / short
    if not split.node:
        return [StageJob(name, corner, "single", 1, related, output, state, str(netlist),
                         str(folder / "single"), inner, outer)]
    return [StageJob(name, corner, "first", 1, related, split.node, state, str(netlist),
                     str(folder / "first"), inner, outer),
            StageJob(name, corner, "last", 2, split.node, output, (), str(netlist),
                     str(folder / "last"), inner, outer)]


# ----------------------------------------------------------------------
# Stage files
# ----------------------------------------------------------------------

def row_text(values, per_line=8, indent="    "):
    rows = [", ".join(number_text(value) for value in values[start:start + per_line])
            for start in range(0, len(values), per_line)]
    return "[\n" + "".join(f"{indent}{row},\n" for row in rows) + "]"


def grid_text(grid):
    rows = [row_text(row, indent="        ").replace("\n]", "\n    ]") for row in grid]
    return "[\n" + "".join(f"    {row},\n" for row in rows) + "]"


def stage_path(out, corner, cell):
    return Path(out) / corner / f"{cell}.toml"


def write_stage_file(path, stages, corner, command):
    path = Path(path)
    if not stages:
        raise StageError(f"{path}: no stages to write")
    cells = {stage.cell for stage in stages}
    if len(cells) != 1:
        raise StageError(f"{path}: stages of {len(cells)} cells")
    if corner not in CORNERS or any(stage.vdd != CORNERS[corner]["vdd"] for stage in stages):
        raise StageError(f"{path}: corner {corner!r} does not match the stages' supply")
    facts = CORNERS[corner]
    lines = [f"# {path.name}  generated by {command}",
             f"cell          = {json.dumps(stages[0].cell)}",
             f"corner        = {json.dumps(corner)}",
             f"vdd           = {number_text(facts['vdd'])}",
             f"temperature_c = {number_text(facts['temp'])}",
             f"ac_hz         = {number_text(AC_HZ)}"]
    for stage in stages:
        state = ", ".join(f"{json.dumps(pin)} = {str(value).lower()}" for pin, value in stage.state)
        lines += ["", "[[stage]]",
                  f"kind    = {json.dumps(stage.kind)}",
                  f"input   = {json.dumps(stage.input)}",
                  f"output  = {json.dumps(stage.output)}",
                  f"node    = {json.dumps(stage.node)}",
                  f"state   = {{ {state} }}",
                  f"inputs  = {row_text(stage.inputs)}",
                  f"outputs = {row_text(stage.outputs)}"]
        for name in TABLES:
            lines.append(f"{name} = {grid_text(getattr(stage, name))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


STAGE_KEYS = {"kind", "input", "output", "node", "state", "inputs", "outputs", *TABLES}


def read_stage_file(path, netlist=None):
    """Stages of one cell; with the extracted netlist given, every node named must be in it."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise StageError(f"stage file {path} not found (run python -m coxtalk.stages)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StageError(f"{path}: {error}") from None

    def get(group, key, where, kinds):
        if key not in group:
            raise StageError(f"{path}: {where} has no {key}")
        value = group[key]
        if isinstance(value, bool) and bool not in (kinds if isinstance(kinds, tuple) else (kinds,)) \
                or not isinstance(value, kinds):
            raise StageError(f"{path}: {where} {key} is garbled ({value!r})")
        return value

    cell = get(data, "cell", "file", str)
    corner = get(data, "corner", "file", str)
    vdd = get(data, "vdd", "file", (int, float))
    if corner not in CORNERS or CORNERS[corner]["vdd"] != vdd:
        raise StageError(f"{path}: corner {corner!r} at {vdd!r} V is not a known corner")
    groups = data.get("stage")
    if not isinstance(groups, list) or not groups or not all(isinstance(group, dict)
                                                            for group in groups):
        raise StageError(f"{path}: no [[stage]] tables")
    known = None
    if netlist is not None:
        try:
            ports, elements = read_elements(netlist, cell)
        except StageError as error:
            raise StageError(f"{path}: {error}") from None
        known = {port.lower() for port in ports}
        known |= {node for element in elements for node in element.nodes}

    stages = []
    for number, group in enumerate(groups, start=1):
        where = f"stage {number}"
        stray = sorted(set(group) - STAGE_KEYS)
        if stray:
            raise StageError(f"{path}: {where} has unknown keys {', '.join(stray)}")
        state = get(group, "state", where, dict)
        if not all(isinstance(value, bool) for value in state.values()):
            raise StageError(f"{path}: {where} state holds a level that is not true or false")
        names = {key: get(group, key, where, str) for key in ("kind", "input", "output", "node")}
        if known is not None:
            for key in ("input", "output", "node"):
                if names[key] and names[key].lower() not in known:
                    raise StageError(f"{path}: {where} {key} {names[key]!r} is not a node of "
                                     f"{cell} in {netlist}")
        try:
            stage = Stage(cell=cell, state=tuple(state.items()), vdd=float(vdd),
                          inputs=get(group, "inputs", where, list),
                          outputs=get(group, "outputs", where, list),
                          **names, **{name: get(group, name, where, list) for name in TABLES})
        except StageError as error:
            raise StageError(f"{path}: {error}") from None
        stages.append(stage)
    kinds = [stage.kind for stage in stages]
    if kinds not in (["single"], ["first", "last"]):
        raise StageError(f"{path}: stages {', '.join(kinds)}, either one single stage or a first "
                         f"and a last expected")
    if len(stages) == 2 and not (stages[0].output == stages[1].input == stages[0].node
                                 == stages[1].node):
        raise StageError(f"{path}: the first stage's output and the last stage's input are not "
                         f"the same node")
    return stages


# ----------------------------------------------------------------------
# Holder slices
# ----------------------------------------------------------------------

def held_input(stages, state):
    """Input voltage of the output stage with the cell's inputs held in state."""
    first = stages[0]
    levels = dict(state)
    if first.input not in levels:
        raise StageError(f"{first.name}: held state {state!r} does not set {first.input}")
    side = {pin: value for pin, value in levels.items() if pin != first.input}
    if side != dict(first.state):
        raise StageError(f"{first.name}: held state {state!r} is not a slice of the stage "
                         f"(side inputs {dict(first.state)!r})")
    vin = first.vdd if levels[first.input] else 0.0
    if len(stages) == 1:
        return vin
    return first.rail(vin)


def slice_current(stages, state, vout):
    return stages[-1].dc(held_input(stages, state), vout)


def slice_share(slice_value, holder_value):
    """Share by which a stage slice's current differs from the holder's."""
    for name, value in (("slice", slice_value), ("holder", holder_value)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise StageError(f"holder slice: {name} current {value!r} is not a number")
    if holder_value == 0:
        raise StageError("holder slice: the holder's current at half the supply is zero")
    return abs(slice_value - holder_value) / abs(holder_value)


def check_slice(slice_value, holder_value, where):
    share = slice_share(slice_value, holder_value)
    if share > SLICE_SHARE:
        raise StageError(f"{where}: stage slice {1e6 * slice_value:.4f} uA against the holder's "
                         f"{1e6 * holder_value:.4f} uA at half the supply, {100 * share:.3f}% "
                         f"apart (limit {100 * SLICE_SHARE:g}%)")
    return share


def slicer_of(path, netlist=None):
    """slicer(output, state) of a cell's stage file: the output stage's currents over its
    output axis at the held input, or None where the state is no slice of the stage."""
    stages = read_stage_file(path, netlist)

    def slicer(output, state):
        if output != stages[-1].output:
            return None
        try:
            vin = held_input(stages, state)
        except StageError:
            return None
        last = stages[-1]
        return last.outputs, np.array([last.dc(vin, vout) for vout in last.outputs])

    return slicer


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run_job(job):
    stage, caps, spreads, seconds = measure_stage(job)
    return stage, spreads, seconds


def build(cells, corner, netlists, out, runs, workers, inner=INNER_STEP_V, outer=OUTER_STEP_V,
          command="python -m coxtalk.stages", log=print):
    kit = Kit()
    if corner not in CORNERS:
        raise StageError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    jobs = []
    for cell in cells:
        netlist = Path(netlists) / f"{kit.cell_name(cell)}.spice"
        if not netlist.is_file():
            raise StageError(f"netlist {netlist} not found (run make extract)")
        jobs += stage_jobs(cell, corner, netlist.resolve(), Path(runs).resolve(), kit, inner,
                           outer)
    results = run_pool(jobs, workers, run_job)
    by_cell, seconds = {}, 0.0
    for stage, spreads, taken in results:
        by_cell.setdefault(stage.cell, []).append(stage)
        seconds += taken
        log(f"{stage.name:40s} {len(stage.inputs)} x {len(stage.outputs)} points  "
            f"I(0, VDD/2) {1e6 * stage.dc(0.0, stage.vdd / 2):+10.2f} uA  "
            f"I(VDD, VDD/2) {1e6 * stage.dc(stage.vdd, stage.vdd / 2):+10.2f} uA  "
            f"charge fit spread {max(spreads.values()):.2e}  {taken:.1f} s")
    for cell, stages in by_cell.items():
        write_stage_file(stage_path(out, corner, cell), stages, corner, command)
    return by_cell, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.stages",
                                     description="Stage models of the pair's cells from DC "
                                                 "sweeps and small signal of the extracted cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL", default=list(CELLS))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    parser.add_argument("--runs", type=Path, default=RUNS_DIR)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--outer-step", type=float, default=OUTER_STEP_V,
                        help="grid step outside the rails, V")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--budget", type=Path, help="budget file of the CI count")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")
    start = time.monotonic()
    command = " ".join(["python -m coxtalk.stages", *arguments.cells, "--corner",
                        arguments.corner, "--outer-step", f"{arguments.outer_step:g}"])
    try:
        by_cell, seconds = build(arguments.cells, arguments.corner, arguments.netlists,
                                 arguments.out, arguments.runs, arguments.workers,
                                 outer=arguments.outer_step, command=command)
    except (StageError, KitError, LibertyError, DriverError, RunError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    count = sum(len(stages) for stages in by_cell.values())
    if arguments.budget:
        from .budget import BudgetError, record
        try:
            record("stages", count, seconds, "split", arguments.budget)
        except BudgetError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    print(f"{count} stages of {len(by_cell)} cells written to {arguments.out / arguments.corner} "
          f"in {time.monotonic() - start:.1f} s on {arguments.workers} workers, {seconds:.1f} s "
          f"inside ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
