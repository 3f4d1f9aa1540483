# ----------------------------------------------------------------------
# playback.py  Stage models played back in ngspice against the cells
# ----------------------------------------------------------------------

import argparse
import math
import pickle
import platform
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path
from string import Template

import numpy as np

from .arcs import NEGATIVE, FunctionError, sensitizing_states
from .drivers import DriverError, read_driver_file, sweep_voltages
from .extract import ExtractError, netlist_ports
from .figures import FigureError, coupled_delay, delay_limit, glitch, is_number
from .kit import CORNERS, Kit, KitError
from .libread import LibertyError, pin_capacitance, read_cell, read_header
from .modal import Line
from .reference import (DECKS, SECTIONS, ReferenceError, Wire, cell_lines, coupled_line,
                        input_ramp, line_nodesets, number)
from .runs import RunError, run_decks
from .stages import (SLICE_SHARE, StageError, held_input, read_stage_file, slice_share,
                     stage_path)
from .stimulus import StimulusError, supply_lines, thresholds
from .wires import WireError, read_table

CORNER    = "tt_025C_1v80"
LEVELS    = ("local", "intermediate", "global")
VICTIMS   = {"local": "nand3_1", "intermediate": "nand3_1", "global": "buf_8"}
AGGRESSOR = "buf_8"
RECEIVER  = "inv_1"
ARCS      = {"buf_8": ("A", "X"), "nand3_1": ("A", "Y"), "inv_1": ("A", "Y")}
TRANSITION_INDEX = 1           # the grid's second input transition
INPUT_MARGIN = 20e-12          # s, before an input ramp starts
STEPS        = 100             # maximum steps over the shorter input's full swing
# Skews are rounded to SKEW_STEP, because the two inputs' ramp corners 0.06 fs apart at a
# skew of equal buf_8 lines stopped a run with a timestep too small.
SKEW_STEP    = 0.1e-12         # s
STOP = {"local": 0.8e-9, "intermediate": 2.5e-9, "global": 6e-9}   # s, after the last input
SETTLED      = 0.1             # of the peak, where a glitch run must end
PEAK_LIMIT   = 15e-3           # V

# The ladder's abstol 1e-15 and chgtol 1e-18 stopped a run of the stage models with a
# timestep too small at the first ramp corner, as they stopped reference runs of two
# extracted cells, so every variant runs at the reference's tolerances.
ACCURACY = {"reltol": 1e-5, "abstol": 1e-13, "vntol": 1e-8, "chgtol": 1e-16}

# A deck with stage models finds its operating point by a transient with the sources held,
# because Newton iteration, gmin stepping and source stepping all failed on the piecewise
# linear tables of several decks, while the transient found the same rails.
OPERATING_POINT = "optran 0 0 0 10p 20n 0"

ROLES    = ("aggressor", "victim", "receivers")
VARIANTS = {"cells": (), "models": ROLES, "aggressor model": ("aggressor",),
            "victim model": ("victim",), "receiver models": ("receivers",)}
EDGES      = ("rise", "fall")
DIRECTIONS = ("same", "opposite")
RUNS   = Path("build/runs/playback")
STAGES = Path("build/stages")
PENDING = Path("signoff/pending")


class PlaybackError(Exception):
    pass


ERRORS = (PlaybackError, StageError, DriverError, FigureError, ReferenceError, RunError,
          WireError, LibertyError, KitError, ExtractError, StimulusError, FunctionError)


# ----------------------------------------------------------------------
# Cells of the pair
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    short:      str
    name:       str
    netlist:    Path
    ports:      tuple
    related:    str
    output:     str
    pg:         tuple          # ((pin, pg_type), ...)
    state:      tuple          # side inputs of the arc
    inverting:  bool
    transition: float          # s, input transition of the runs
    stages:     tuple
    holders:    dict           # level -> Holder of step 5a

    def input_edge(self, edge):
        return ("fall" if edge == "rise" else "rise") if self.inverting else edge

    @property
    def arc(self):
        return f"{self.related}_{self.output}"


def part_of(kit, corner, short, netlists, stages, drivers, library_root=Path("lib")):
    name = kit.cell_name(short)
    related, output = ARCS[short]
    netlist = (Path(netlists) / f"{name}.spice").resolve()
    if not netlist.is_file():
        raise PlaybackError(f"{name}: extracted netlist {netlist} not found (run make extract)")
    kit_cell = read_cell(kit.liberty(corner), name)
    states = sensitizing_states(kit_cell.pins[output].function, related)
    if len(states) != 1:
        raise PlaybackError(f"{name}: {len(states)} side states of {related} to {output}")

    library = Path(library_root) / corner / f"{name}.lib"
    header = read_header(library)
    if header.time_unit != "1ns":
        raise PlaybackError(f"{library}: time unit {header.time_unit}, 1ns expected")
    written = read_cell(library, name)
    tables = [timing.tables for timing in written.pins[output].timings
              if timing.related_pin == related and "cell_rise" in timing.tables]
    if not tables:
        raise PlaybackError(f"{library}: no cell_rise table of {related} to {output}")
    transition = tables[0]["cell_rise"].index_1[TRANSITION_INDEX] * 1e-9
    holders = {}
    if drivers is not None:
        holders = {holder.level: holder
                   for holder in read_driver_file(Path(drivers) / corner / f"{name}.toml")
                   if holder.output == output}
    return Part(short=short, name=name, netlist=netlist, ports=tuple(netlist_ports(netlist, name)),
                related=related, output=output,
                pg=tuple((pg.name, pg.pg_type) for pg in kit_cell.pg_pins),
                state=tuple(states[0].values), inverting=states[0].sense == NEGATIVE,
                transition=transition,
                stages=tuple(read_stage_file(stage_path(stages, corner, name), netlist)),
                holders=holders)


@dataclass
class Setup:
    corner:    str
    level:     str
    vdd:       float
    temp:      float
    models:    str
    process:   str
    spans:     dict            # edge -> share of the swing between the slew thresholds
    wire:      Wire
    line:      object          # modal.Line of the pair
    sections:  int
    load:      float           # F, the receiver's own input pin capacitance
    victim:    Part
    aggressor: Part
    receiver:  Part


def setup_of(corner, level, netlists=Path("build/extracted"), stages=STAGES,
             drivers=Path("build/drivers"), wires=None, library_root=Path("lib")):
    kit = Kit()
    facts = CORNERS[corner]
    table = read_table(wires or Path("build/wires") / f"{corner}.toml")
    entry = table.level(level)
    spacing = entry.at_multiple(1.0)
    header = read_header(kit.liberty(corner))
    spans = {}
    for edge in EDGES:
        limits = dict(dict(thresholds(header))[edge])
        spans[edge] = limits["slew_upper"] - limits["slew_lower"]
    receiver = part_of(kit, corner, RECEIVER, netlists, stages, None, library_root)
    load = pin_capacitance(Path(library_root) / corner / f"{receiver.name}.lib", receiver.name,
                           receiver.related)
    return Setup(corner=corner, level=level, vdd=facts["vdd"], temp=facts["temp"],
                 models=str(kit.models), process=facts["process"], spans=spans,
                 wire=Wire.from_table(entry, spacing),
                 line=Line.from_table(table, level, spacing.spacing_um),
                 sections=SECTIONS[level], load=load,
                 victim=part_of(kit, corner, VICTIMS[level], netlists, stages, drivers,
                                library_root),
                 aggressor=part_of(kit, corner, AGGRESSOR, netlists, stages, drivers,
                                   library_root),
                 receiver=receiver)


# ----------------------------------------------------------------------
# Stage models as ngspice subcircuits
# ----------------------------------------------------------------------

def table_text(stage, name, grid=None):
    """table2d file of one table: x the input voltage, y the output voltage; charges in fC."""
    grid = np.asarray(getattr(stage, name) if grid is None else grid, dtype=float)
    scale = 1.0 if name == "current" else 1e15
    lines = [f"* {stage.name}  {name}{'' if name == 'current' else ' in fC'}",
             "* input voltages across, output voltages down",
             str(len(stage.inputs)), str(len(stage.outputs)),
             " ".join(f"{value:.9g}" for value in stage.inputs),
             " ".join(f"{value:.9g}" for value in stage.outputs)]
    for column in range(len(stage.outputs)):
        lines.append(" ".join(f"{scale * value:.12g}" for value in grid[:, column]))
    return "\n".join(lines) + "\n"


CHARGES = (("miller_charge", "m", 0), ("output_charge", "o", 1), ("input_charge", "i", 0))


def linear_part(stage, name, axis):
    """Median slope of a charge table between the rails along one axis, F, at least zero."""
    grid = np.asarray(getattr(stage, name), dtype=float)
    voltages = stage.inputs if axis == 0 else stage.outputs
    slopes = np.diff(grid, axis=axis) / (np.diff(voltages)[:, None] if axis == 0
                                         else np.diff(voltages)[None, :])
    inside = (stage.inputs >= -1e-9) & (stage.inputs <= stage.vdd + 1e-9)
    across = (stage.outputs >= -1e-9) & (stage.outputs <= stage.vdd + 1e-9)
    if axis == 0:
        inside = inside[:-1] & inside[1:]
    else:
        across = across[:-1] & across[1:]
    return max(0.0, float(np.median(slopes[np.ix_(inside, across)])))


def stage_subckt(stage, folder):
    """A stage as a table current and three charges.  Each charge is a table voltage in fC
    across a 1 fF capacitor whose current is copied onto the stage's nodes, because ddt() in
    a B source beside the table models aborted every run.  The median slope of each charge
    is taken out of its table into a plain capacitor, because a node held only by table
    charges (buf_8's internal node) stopped every run with a timestep too small."""
    key = stage.key
    models, caps = [], []
    folder = Path(folder).resolve()
    table = folder / f"{key}.current.table"
    table.write_text(table_text(stage, "current"))
    models.append(f".model {key}_current table2d (offset=0 gain=1 order=2 file=\"{table}\")")
    for name, tag, axis in CHARGES:
        slope = linear_part(stage, name, axis)
        inputs, outputs = np.meshgrid(stage.inputs, stage.outputs, indexing="ij")
        linear = slope * ((inputs - outputs) if tag == "m" else outputs if tag == "o" else inputs)
        rest = np.asarray(getattr(stage, name)) - linear
        table = folder / f"{key}.{name}.table"
        table.write_text(table_text(stage, name, rest))
        models.append(f".model {key}_{name} table2d (offset=0 gain=1 order=2 file=\"{table}\")")
        ends = {"m": "in out", "o": "out 0", "i": "in 0"}[tag]
        caps.append(f"cl{tag} {ends} {number(slope)}")
    lines = [f".subckt stage_{key} in out",
             f"ai %vd(in 0) %vd(out 0) %id(0 out) {key}_current"]
    for name, tag, _ in CHARGES:
        lines += [f"aq{tag} %vd(in 0) %vd(out 0) %vd(q{tag} 0) {key}_{name}",
                  f"cq{tag} q{tag} s{tag} 1f",
                  f"vq{tag} s{tag} 0 0"]
    lines += ["fmi in 0 vqm 1", "fmo 0 out vqm 1", "foo out 0 vqo 1", "fii in 0 vqi 1"]
    lines += caps + [".ends"]
    return models + lines


def cell_model(part, folder):
    """Subcircuit model_CELL (in, out) of the cell's stages, the internal node between two."""
    lines = []
    for stage in part.stages:
        lines += stage_subckt(stage, folder)
    lines.append(f".subckt model_{part.short} in out")
    if len(part.stages) == 1:
        lines.append(f"x1 in out stage_{part.stages[0].key}")
    else:
        lines += [f"x1 in node stage_{part.stages[0].key}",
                  f"x2 node out stage_{part.stages[1].key}"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    """Inputs of a driver: held in state, or with the related pin's edge at half (s)."""
    state: tuple
    edge:  str = ""            # input edge, "" when held
    half:  float = 0.0


def input_full(setup, part, edge):
    return part.transition / setup.spans[edge]


def sources_of(setup, part, drive):
    levels = dict(drive.state)
    sources = {pin: f"dc {number(setup.vdd if value else 0.0)}" for pin, value in levels.items()}
    if drive.edge:
        if levels and {pin: value for pin, value in levels.items() if pin != part.related} \
                != dict(part.state):
            raise PlaybackError(f"{part.name}: side state {drive.state!r} is not the arc's")
        sources = {pin: f"dc {number(setup.vdd if value else 0.0)}" for pin, value in part.state}
        sources[part.related] = input_ramp(setup.vdd, drive.edge, drive.half,
                                           input_full(setup, part, drive.edge))
    return sources


def driver_lines(setup, part, prefix, drive, model):
    """The driver of one line, its output on PREFIX_near, as a cell or as its stage model."""
    sources = sources_of(setup, part, drive)
    if model:
        if not drive.edge:
            text = f"dc {number(held_input([part.stages[0]], drive.state))}"
        else:
            text = sources[part.related]
        return (f"v{prefix}_in {prefix}_in 0 {text}\n"
                f"x{prefix} {prefix}_in {prefix}_near model_{part.short}")
    return cell_lines(prefix, part.name, part.ports, part.output, sources, dict(part.pg))


def receiver_lines(setup, model):
    part = setup.receiver
    lines = []
    for side in ("victim", "aggressor"):
        if model:
            lines.append(f"x{side}_rx {side}_far {side}_rx model_{part.short}")
        else:
            pg = dict(part.pg)
            nodes = [port.lower() if port in pg else
                     f"{side}_far" if port == part.related else
                     f"{side}_rx" if port == part.output else None for port in part.ports]
            if None in nodes:
                raise PlaybackError(f"{part.name}: a port is neither its input, output nor a supply")
            lines.append(f"x{side}_rx {' '.join(nodes)} {part.name}")
        lines.append(f"c{side}_rx {side}_rx 0 {number(setup.load)}")
    return "\n".join(lines)


def starting_input(setup, part, drive):
    if drive.edge:
        return 0.0 if drive.edge == "rise" else setup.vdd
    return setup.vdd if dict(drive.state)[part.related] else 0.0


def inner_nodesets(setup, roles, victim, aggressor, levels):
    """Starting levels of the receivers' outputs and of a model's internal node, from the
    stage tables' zero-current voltages."""
    receiver = setup.receiver.stages[0]
    values = [f"v(victim_rx)={number(receiver.rail(levels[0]))}",
              f"v(aggressor_rx)={number(receiver.rail(levels[1]))}"]
    for role, part, drive in (("victim", setup.victim, victim),
                              ("aggressor", setup.aggressor, aggressor)):
        if role in roles and len(part.stages) == 2:
            node = part.stages[0].rail(starting_input(setup, part, drive))
            values.append(f"v(x{role}.node)={number(node)}")
    return [".nodeset " + " ".join(values)]


def deck_text(setup, roles, title, victim, aggressor, stop, max_step, levels, model_file):
    """A run with the roles given as stage models and the rest as cells."""
    cells = []
    if "victim" not in roles:
        cells.append(setup.victim)
    if "aggressor" not in roles:
        cells.append(setup.aggressor)
    if "receivers" not in roles:
        cells.append(setup.receiver)
    includes = [f'.include "{part.netlist}"' for part in
                {part.name: part for part in cells}.values()]
    if roles:
        includes.append(f'.include "{model_file}"')
    supplies = supply_lines(setup.victim.name, setup.victim.pg, number(setup.vdd)) if cells else []
    values = {"title": title,
              "models": f'.lib "{setup.models}" {setup.process}' if cells else "* no cells",
              "includes": "\n".join(includes), "temp": f"{setup.temp:g}",
              "supplies": "\n".join(supplies) or "* none",
              "victim": driver_lines(setup, setup.victim, "victim", victim, "victim" in roles),
              "aggressor": driver_lines(setup, setup.aggressor, "aggressor", aggressor,
                                        "aggressor" in roles),
              "line": coupled_line(setup.wire, setup.sections),
              "receivers": receiver_lines(setup, "receivers" in roles),
              "nodesets": "\n".join([line_nodesets(setup.sections, *levels)]
                                     + inner_nodesets(setup, roles, victim, aggressor, levels)),
              "operating_point": OPERATING_POINT if roles else "* Newton iteration first",
              "max_step": number(max_step), "stop": number(stop),
              **{name: number(value) for name, value in ACCURACY.items()}}
    return Template((DECKS / "stage_ladder.sp").read_text()).substitute(values)


def model_file(setup, folder):
    """One include of the stage models of the level's three cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = {part.short: part for part in (setup.victim, setup.aggressor, setup.receiver)}
    path = folder / "stage_models.sp"
    path.write_text("* stage models, generated by coxtalk.playback\n"
                    + "".join(cell_model(part, folder) for part in parts.values()))
    return path.resolve()


# ----------------------------------------------------------------------
# Runs of one level
# ----------------------------------------------------------------------

@dataclass
class Case:
    """One run: its figure kind, what it measures and the deck of each variant."""
    kind:   str                # glitch, quiet or coupled
    key:    tuple              # (level,) glitch; (edge,) quiet; (edge, direction) coupled
    half:   float              # s, victim input's 50% (quiet and coupled), aggressor's (glitch)
    rail:   float = 0.0        # V, quiet level of a glitch


def held_state(part, level):
    holder = part.holders.get(level)
    if holder is None:
        raise PlaybackError(f"{part.name}: no holder held {level} (run python -m coxtalk.drivers)")
    return holder.state


def max_step_of(setup):
    fulls = [input_full(setup, part, edge) for part in (setup.victim, setup.aggressor)
             for edge in EDGES]
    return min(fulls) / STEPS


def lead_of(setup):
    fulls = [input_full(setup, part, edge) for part in (setup.victim, setup.aggressor)
             for edge in EDGES]
    return INPUT_MARGIN + max(fulls) / 2.0


def glitch_case(setup, level):
    """Victim held at level, the aggressor's output making the opposite edge."""
    aggressor = setup.aggressor
    out_edge = "rise" if level == "low" else "fall"
    half = lead_of(setup)
    victim = Drive(held_state(setup.victim, level))
    driving = Drive((), aggressor.input_edge(out_edge), half)
    rail = setup.vdd if level == "high" else 0.0
    start = 0.0 if out_edge == "rise" else setup.vdd
    return (Case("glitch", (level,), half, rail), victim, driving, half + STOP[setup.level],
            (rail, start))


def quiet_case(setup, edge):
    victim_part = setup.victim
    half = lead_of(setup)
    victim = Drive((), victim_part.input_edge(edge), half)
    aggressor = Drive(held_state(setup.aggressor, "low"))
    start = 0.0 if edge == "rise" else setup.vdd
    return (Case("quiet", (edge,), half), victim, aggressor, half + STOP[setup.level],
            (start, 0.0))


def coupled_case(setup, edge, direction, skew):
    other = edge if direction == "same" else ("fall" if edge == "rise" else "rise")
    lead = lead_of(setup)
    victim_half = lead + max(0.0, -skew)
    aggressor_half = victim_half + skew
    victim = Drive((), setup.victim.input_edge(edge), victim_half)
    aggressor = Drive((), setup.aggressor.input_edge(other), aggressor_half)
    levels = (0.0 if edge == "rise" else setup.vdd, 0.0 if other == "rise" else setup.vdd)
    stop = max(victim_half, aggressor_half) + STOP[setup.level]
    return Case("coupled", (edge, direction), victim_half), victim, aggressor, stop, levels


def figures_of(setup, case, run):
    """{figure: (value, crossings)} of one run, at the victim's receiver input."""
    wave = run.wave
    time_, far = wave["time"], wave["v(victim_far)"]
    where = f"{run.folder}"
    if case.kind == "glitch":
        level = case.key[0]
        found = glitch(time_, far, case.rail, f"glitch, victim {level} ({where})")
        if abs(far[-1] - case.rail) > SETTLED * abs(found.peak):
            raise PlaybackError(f"{where}: the glitch has not settled by the end of the run "
                                f"({1e3 * (far[-1] - case.rail):.2f} mV of "
                                f"{1e3 * found.peak:.2f} mV)")
        return {f"glitch peak, victim {level}": (abs(found.peak), None),
                f"glitch width, victim {level}": (found.width, found.crossings)}
    edge = case.key[0]
    found = coupled_delay(time_, far, case.half, setup.vdd, edge, f"{case.kind} ({where})")
    name = (f"delay, victim {edge}, quiet" if case.kind == "quiet"
            else f"delay, victim {edge}, aggressor {case.key[1]}")
    return {name: (found.delay, found.crossings)}


def aggressor_delay(setup, case, run):
    """Aggressor's delay to its far end's last 50% crossing, from a glitch run."""
    edge = "rise" if case.key[0] == "low" else "fall"
    found = coupled_delay(run.wave["time"], run.wave["v(aggressor_far)"], case.half, setup.vdd,
                          edge, f"aggressor ({run.folder})")
    return found.delay


@dataclass
class Level:
    setup:    object
    figures:  dict = field(default_factory=dict)    # variant -> {figure: (value, crossings)}
    skews:    dict = field(default_factory=dict)    # (edge, direction) -> s
    seconds:  dict = field(default_factory=dict)    # variant -> [s]
    extremes: dict = field(default_factory=dict)    # variant -> (least, greatest) near-end V
    slices:   list = field(default_factory=list)    # (part, level, slice A, holder A, share)


def variant_decks(setup, cases, variants, folder, models):
    decks, keys = [], []
    for variant, roles in variants.items():
        for case, victim, aggressor, stop, levels in cases:
            tag = "_".join(case.key)
            title = f"{setup.level} {case.kind} {' '.join(case.key)}, {variant}"
            text = deck_text(setup, roles, title, victim, aggressor, stop, max_step_of(setup),
                             levels, models)
            decks.append((text, Path(folder) / variant.replace(" ", "_") / f"{case.kind}_{tag}"))
            keys.append((variant, case))
    return decks, keys


def take(level, keys, runs):
    for (variant, case), run in zip(keys, runs):
        level.figures.setdefault(variant, {}).update(figures_of(level.setup, case, run))
        level.seconds.setdefault(variant, []).append(run.seconds)
        near = run.wave["v(victim_near)"]
        least, greatest = level.extremes.get(variant, (math.inf, -math.inf))
        level.extremes[variant] = (min(least, float(near.min())), max(greatest, float(near.max())))


def holder_slices(setup):
    rows, seen = [], set()
    for part, levels in ((setup.victim, ("low", "high")), (setup.aggressor, ("low",))):
        for held in levels:
            if (part.short, held) in seen:
                continue
            seen.add((part.short, held))
            holder = part.holders[held]
            value = part.stages[-1].dc(held_input(list(part.stages), holder.state), setup.vdd / 2)
            swept = np.array_equal(holder.voltages, sweep_voltages(holder.vdd))
            rows.append((part.short, held, value, holder.current_at_half,
                         slice_share(value, holder.current_at_half),
                         "sweep" if swept else "stage slice"))
    return rows


def play_level(setup, variants, runs, workers, log=print):
    """Glitches and quiet delays of every variant, then the coupled delays at the window
    centre that the cells' own runs give."""
    start = time.monotonic()
    folder = Path(runs) / setup.corner / setup.level
    models = model_file(setup, folder / "models")
    level = Level(setup)
    level.slices = holder_slices(setup)

    first = [glitch_case(setup, held) for held in ("low", "high")] + \
        [quiet_case(setup, edge) for edge in EDGES]
    decks, keys = variant_decks(setup, first, variants, folder, models)
    results = run_decks(decks, workers)
    take(level, keys, results)

    # window centre from the cells: victim's quiet delay less the aggressor's own delay
    cells = {(variant, case.kind, case.key): run for (variant, case), run in zip(keys, results)
             if variant == "cells"}
    aggressor = {}
    for held, edge in (("low", "rise"), ("high", "fall")):
        case = next(item[0] for item in first if item[0].key == (held,))
        aggressor[edge] = aggressor_delay(setup, case, cells[("cells", "glitch", (held,))])
    second = []
    for edge in EDGES:
        quiet = level.figures["cells"][f"delay, victim {edge}, quiet"][0]
        for direction in DIRECTIONS:
            other = edge if direction == "same" else ("fall" if edge == "rise" else "rise")
            skew = SKEW_STEP * round((quiet - aggressor[other]) / SKEW_STEP)
            level.skews[(edge, direction)] = skew
            second.append(coupled_case(setup, edge, direction, skew))
    decks, keys = variant_decks(setup, second, variants, folder, models)
    take(level, keys, run_decks(decks, workers))
    count = sum(len(values) for values in level.seconds.values())
    log(f"{setup.level}: {count} ngspice runs, "
        f"{sum(sum(values) for values in level.seconds.values()):.1f} s inside ngspice, "
        f"{time.monotonic() - start:.1f} s wall")
    return level


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def budget_of(figure, cells):
    return PEAK_LIMIT if figure.startswith("glitch peak") else delay_limit(cells)


def compare(figure, model, cells):
    """(difference, budget, share, within) of a model's figure against the cells'."""
    for name, value in (("model", model), ("cells", cells)):
        if not is_number(value):
            raise PlaybackError(f"{figure}: {name} value {value!r} is not a number")
    if not (figure.startswith("glitch peak") or figure.startswith("glitch width")
            or figure.startswith("delay")):
        raise PlaybackError(f"{figure}: not a glitch peak, glitch width or delay")
    difference = model - cells
    budget = budget_of(figure, cells)
    share = abs(difference) / budget
    return difference, budget, share, share <= 1.0


def misses(level, variant):
    """[(figure, difference, budget, share)] of a variant's figures past their limit."""
    found = []
    cells = level.figures["cells"]
    for figure, (value, _) in level.figures[variant].items():
        difference, budget, share, within = compare(figure, value, cells[figure][0])
        if not within:
            found.append((figure, difference, budget, share))
    return found


def use_of(level, variant, figure):
    """(cell, arc, use) of the one stage model that a single-model variant puts in a figure."""
    setup = level.setup
    match = re.match(r"glitch (peak|width), victim (high|low)|delay, victim (rise|fall), "
                     r"(quiet|aggressor (same|opposite))", figure)
    if not match:
        raise PlaybackError(f"{figure}: not a figure of the playback")
    if variant == "receiver models":
        return setup.receiver.short, setup.receiver.arc, "receiver"
    if variant == "victim model":
        use = match[2] or match[3]
        return setup.victim.short, setup.victim.arc, use
    if variant == "aggressor model":
        if match[2]:
            use = "rise" if match[2] == "low" else "fall"
        elif match[4] == "quiet":
            use = "low"
        else:
            use = match[3] if match[5] == "same" else ("fall" if match[3] == "rise" else "rise")
        return setup.aggressor.short, setup.aggressor.arc, use
    raise PlaybackError(f"{variant}: not a variant with one stage model")


def stage_misses(levels):
    """{(cell, arc, use): [(level, figure, difference, share)]} of the one-model variants."""
    found = {}
    for level in levels:
        for variant in ("aggressor model", "victim model", "receiver models"):
            if variant not in level.figures:
                continue
            for figure, difference, _, share in misses(level, variant):
                found.setdefault(use_of(level, variant, figure), []).append(
                    (level.setup.level, figure, difference, share))
    return found


# ----------------------------------------------------------------------
# Stages left out
# ----------------------------------------------------------------------

LEFT_OUT = re.compile(r"model:stage:(?P<cell>[a-z0-9_]+)/(?P<arc>[A-Za-z0-9]+_[A-Za-z0-9]+)/"
                      r"(?P<use>rise|fall|high|low|receiver)\s")


def left_out(pending=PENDING):
    """(cell, arc, use) of every stage model that the pending list leaves out."""
    path = Path(pending)
    if not path.is_file():
        raise PlaybackError(f"pending list {path} not found")
    found = set()
    for line in path.read_text().splitlines():
        if line.startswith("model:stage:"):
            match = LEFT_OUT.match(line)
            if not match:
                raise PlaybackError(f"{path}: stage row not read: {line.split()[0]}")
            found.add((match["cell"], match["arc"], match["use"]))
    return found


def glitch_roles(setup, level, dropped):
    """Roles played by models in the glitch with the victim at level, less those left out."""
    out_edge = "rise" if level == "low" else "fall"
    uses = {"aggressor": (setup.aggressor, out_edge), "victim": (setup.victim, level),
            "receivers": (setup.receiver, "receiver")}
    return tuple(role for role, (part, use) in uses.items()
                 if (part.short, part.arc, use) not in dropped)


def ci_glitch(setup, level, runs, workers=2, dropped=frozenset()):
    """The glitch at one level with the victim held at level, the cells against every stage
    model not left out: the roles, {figure: (model, cells, difference, budget, share, within)}
    and the seconds of each run."""
    roles = glitch_roles(setup, level, dropped)
    if not roles:
        raise PlaybackError("every stage model of the glitch is left out, nothing to play back")
    folder = Path(runs) / setup.corner / setup.level / f"ci_{level}"
    models = model_file(setup, folder / "models")
    case = glitch_case(setup, level)
    decks, keys = variant_decks(setup, [case], {"cells": (), "models": roles}, folder, models)
    found, seconds = {}, []
    for (variant, _), run in zip(keys, run_decks(decks, workers)):
        seconds.append(run.seconds)
        found[variant] = figures_of(setup, case[0], run)
    rows = {}
    for figure, (cells, _) in found["cells"].items():
        model = found["models"][figure][0]
        rows[figure] = (model, cells, *compare(figure, model, cells))
    return roles, rows, seconds


# ----------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------

def shown(figure, value):
    return f"{1e3 * value:.2f}" if figure.startswith("glitch peak") else f"{1e12 * value:.2f}"


def unit(figure):
    return "mV" if figure.startswith("glitch peak") else "ps"


def markdown(levels, run, stage_rows, halved=None):
    vdd = levels[0].setup.vdd
    lines = ["# Stage models against the cells", "",
             "This page is generated by `python -m coxtalk.playback --doc docs/stages.md`, which "
             "rewrites it whole. It plays the current-source stage models of the pair's cells back "
             f"in ngspice at {levels[0].setup.corner}, on the converged ladder at the minimum "
             "spacing of each level, against the extracted netlists of the same cells. The figures "
             "are reported and gate nothing here, except the 200 um glitch with the victim held "
             "high, which CI plays back.", "",
             "## 1. Method", "",
             "A stage holds the DC current into its output node against its input and output "
             "voltage, both from -VDD to 2 VDD, with the arc's side inputs held. Its grid has "
             "0.05 V steps from 0.025 V below ground to 0.025 V above the supply, so that each "
             "rail lies midway between two points, with half the supply a point of its own, and "
             "0.15 V steps outside them. The currents come "
             "from a DC sweep of the extracted netlist with every terminal held by a source, "
             "so no point has a state to lose. At every grid point the small-signal currents "
             "at 1 MHz give four capacitances: the output's and the stage's own rails' share "
             "with the input driven, and the input's and the rails' share with the output "
             "driven. The node charges of the input and the output are the least-squares "
             "integrals of those slopes over the grid, zero at 0 V. The Miller charge is the "
             "integral of the mean of the two transcapacitances, and the input and output "
             "charges to the rails are what remains of each node charge.", "",
             "A cell whose output stage is gated by one internal node (buf_8) has a first stage "
             "from its input to that node and a last stage from the node to its output. The "
             "netlist is split by its channel-connected groups, the node becomes a port, and "
             "each stage gets its own supply sources, so that the node's capacitance divides "
             "between the stages. The wiring capacitance from the node to the rails goes with "
             "the first stage, which drives it.", "",
             "In ngspice each current table is an XSPICE table2d source. Each charge is a "
             "table2d voltage in fC across a 1 fF capacitor, whose current is copied onto the "
             "stage's nodes by current-controlled sources, and the median slope of each charge "
             "table between the rails sits in a plain capacitor beside it, the table holding the "
             "rest. A deck with stage models finds its operating point by a transient with the "
             "sources held, and every variant runs at reltol 1e-5, abstol 1e-13, vntol 1e-8 and "
             "chgtol 1e-16. A quiet victim is its stage with "
             "the input held, in the weakest state of step 5a, and each receiver is inv_1 with "
             f"its own A pin capacitance ({1e15 * levels[0].setup.load:.3f} fF) on its output, "
             "as a cell and as its stage. The inputs are straight ramps with the second input "
             "transition of each cell's grid between the slew thresholds. The coupled delays "
             "are taken at the centre of the skew window, the victim's quiet delay less the "
             "aggressor's own delay from the cells' glitch run, rounded to 0.1 ps, and every "
             "variant runs at the cells' skew.", "",
             "## 2. Run", "",
             "The run that made the figures is given in the table below.", "",
             "| item | value |", "|---|---|"]
    for name, value in run:
        lines.append(f"| {name} | {value} |")

    lines += ["", "## 3. Stages", "",
              "The stages of the pair's cells are given in the table below, with the current "
              "at half the supply with the input at each rail.", "",
              "| cell | stage | input | output | side inputs | grid points | I(0, VDD/2) (uA) "
              "| I(VDD, VDD/2) (uA) |", "|---|---|---|---|---|---|---|---|"]
    for stage in stage_rows:
        side = " ".join(f"{pin}={int(value)}" for pin, value in stage.state) or "none"
        lines.append(f"| {stage.cell.split('__', 1)[-1]} | {stage.kind} | {stage.input} | "
                     f"{stage.output} | {side} | {len(stage.inputs)} x {len(stage.outputs)} | "
                     f"{1e6 * stage.dc(0.0, vdd / 2):.2f} | {1e6 * stage.dc(vdd, vdd / 2):.2f} |")

    lines += ["", "## 4. Holders as slices", "",
              "Each holder of step 5a is compared in the table below with the slice of its "
              "stage at the held input, at half the supply. The limit is 0.1%. The holder "
              "column names where the holder's table came from, its own sweep or a stage slice "
              "(`python -m coxtalk.drivers --stages`, which holds the slice to the operating "
              "point at half the supply instead).", "",
              "| level | cell | held | slice (uA) | holder (uA) | holder table | difference "
              "| result |", "|---|---|---|---|---|---|---|---|"]
    for level in levels:
        for cell, held, value, holder, share, source in level.slices:
            lines.append(f"| {level.setup.level} | {cell} | {held} | {1e6 * value:.4f} | "
                         f"{1e6 * holder:.4f} | {source} | {100 * share:.4f}% | "
                         f"{'pass' if share <= SLICE_SHARE else 'miss'} |")

    lines += ["", "## 5. Near-end swing", "",
              "The least and greatest victim near-end voltage over every run of each variant are "
              "given in the table below, against the tables' -VDD to 2 VDD.", "",
              "| level | variant | least (V) | greatest (V) |", "|---|---|---|---|"]
    for level in levels:
        for variant, (least, greatest) in level.extremes.items():
            lines.append(f"| {level.setup.level} | {variant} | {least:.3f} | {greatest:.3f} |")

    lines += ["", "## 6. Figures", "",
              "Every figure of each variant is set beside the cells' in the table below, with "
              "its budget (15 mV for a peak, 5% or 2 ps, the larger, for a width or a delay) "
              "and the share of the budget that the difference takes.", "",
              "| level | figure | skew (ps) | cells | variant | value | difference | share "
              "| crossings |", "|---|---|---|---|---|---|---|---|---|"]
    over = []
    for level in levels:
        cells = level.figures["cells"]
        for figure, (reference, count) in cells.items():
            skew = ""
            match = re.match(r"delay, victim (rise|fall), aggressor (same|opposite)", figure)
            if match:
                skew = f"{1e12 * level.skews[(match[1], match[2])]:.1f}"
            for variant in level.figures:
                if variant == "cells":
                    continue
                value, crossings = level.figures[variant][figure]
                difference, budget, share, within = compare(figure, value, reference)
                if share > 0.5:
                    over.append((level.setup.level, variant, figure, share))
                counted = "" if count is None else f"{crossings}, {count}"
                lines.append(f"| {level.setup.level} | {figure} ({unit(figure)}) | {skew} | "
                             f"{shown(figure, reference)} | {variant} | {shown(figure, value)} | "
                             f"{shown(figure, difference)} | {100 * share:.0f}% | {counted} |")

    lines += ["", "## 7. Figures over half their budget", ""]
    if over:
        lines += ["The figures below take more than half of their budget.", ""]
        lines += [f"- {level}, {variant}, {figure}: {100 * share:.0f}% of its budget"
                  for level, variant, figure, share in over]
    else:
        lines.append("No figure takes more than half of its budget.")

    probe = [level for level in levels if level.setup.level == CI_LEVEL]
    if probe:
        level = probe[0]
        figure = f"glitch peak, victim {CI_HELD}"
        cells = level.figures["cells"][figure][0]
        lines += ["", "## 8. Against the probe", "",
                  "The plan's probe (*coxtalk architecture*, section 5.3) played stage models "
                  "back with 2.423 fF receivers and put the 200 um glitch with the victim held "
                  "high off the cells by the shares in the table below. The charge tables with "
                  "buf_8's node capacitance split between its stages are set beside them, against "
                  f"the cells of this run ({shown(figure, cells)} mV with inv_1 receivers).", "",
                  "| form | models | run | off the cells (mV) | share |", "|---|---|---|---|---|",
                  "| capacitance tables | buf_8 and nand3_1 | the plan's probe | 14.96 | 100% |",
                  "| capacitance tables | buf_8 alone | the plan's probe | not given | 102% |",
                  "| constant capacitances | buf_8 and nand3_1 | the plan's probe | not given "
                  "| 143% |",
                  "| constant capacitances | buf_8 alone | the plan's probe | 24.3 | 162% |"]
        for variant, models in (("models", "every cell"), ("aggressor model", "buf_8 alone")):
            value = level.figures[variant][figure][0]
            difference, _, share, _ = compare(figure, value, cells)
            lines.append(f"| charge tables, split node | {models} | this run | "
                         f"{shown(figure, abs(difference))} | {100 * share:.0f}% |")

    lines += ["", "## 9. Stage models that miss", ""]
    missed = stage_misses(levels)
    if missed:
        lines += ["Each stage model whose figures miss a limit when it is the only model in the "
                  "run is given below with its worst figure. Such a stage is left out of the "
                  "models and listed in signoff/pending.", ""]
        for (cell, arc, use), found in sorted(missed.items()):
            level, figure, difference, share = max(found, key=lambda item: item[3])
            lines.append(f"- {cell} {arc.replace('_', ' to ')}, {use}: {len(found)} figure(s) "
                         f"past the limit, the worst {level} {figure} "
                         f"({shown(figure, difference)} {unit(figure)}, {100 * share:.0f}% of "
                         f"its budget)")
    else:
        lines.append("No stage model misses a limit when it is the only model in the run.")

    lines += ["", "## 10. Run time", "",
              "The mean seconds inside ngspice of one run of each variant are given in the table "
              "below.", "", "| level | variant | runs | mean (s) | against cells |",
              "|---|---|---|---|---|"]
    for level in levels:
        base = np.mean(level.seconds["cells"])
        for variant, values in level.seconds.items():
            lines.append(f"| {level.setup.level} | {variant} | {len(values)} | "
                         f"{np.mean(values):.2f} | {np.mean(values) / base:.2f} |")

    if halved:
        lines += ["", "## 11. Grid outside the rails", "",
                  "Each figure of every model is given again in the table below with the outer "
                  f"steps halved, against a fifth of its budget.", "",
                  "| level | figure | 0.15 V | halved | move | share of a fifth |",
                  "|---|---|---|---|---|---|"]
        for level, other in zip(levels, halved):
            for figure, (value, _) in level.figures["models"].items():
                moved = other.figures["models"][figure][0] - value
                budget = budget_of(figure, level.figures["cells"][figure][0])
                lines.append(f"| {level.setup.level} | {figure} ({unit(figure)}) | "
                             f"{shown(figure, value)} | {shown(figure, value + moved)} | "
                             f"{shown(figure, moved)} | {100 * abs(moved) / (budget / 5):.0f}% |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.SubprocessError):
        return "not found"
    found = [line.strip("* ").strip() for line in text.splitlines() if "ngspice-" in line]
    return found[0] if found else "unknown"


CI_LEVEL, CI_HELD = "intermediate", "high"


def ci_main(arguments):
    start = time.monotonic()
    try:
        setup = setup_of(arguments.corner, CI_LEVEL, arguments.netlists, arguments.stages,
                         arguments.drivers)
        dropped = left_out(arguments.pending)
        roles, rows, runs = ci_glitch(setup, CI_HELD, arguments.runs, arguments.workers, dropped)
    except ERRORS as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    seconds = sum(runs)
    print(f"stage playback, {CI_LEVEL} glitch, victim held {CI_HELD}, models: "
          f"{', '.join(roles)}; left out: "
          f"{', '.join('/'.join(key) for key in sorted(dropped)) or 'none'}")
    failed = False
    for figure, (model, cells, difference, budget, share, within) in rows.items():
        failed |= not within
        print(f"  {figure:28s} cells {shown(figure, cells):>9s}  models {shown(figure, model):>9s}"
              f"  difference {shown(figure, difference):>7s} {unit(figure)}  "
              f"{100 * share:4.0f}% of the limit  {'pass' if within else 'MISS'}")
    if arguments.budget:
        from .budget import BudgetError, record
        try:
            record("playback", len(runs), seconds, "split", arguments.budget)
        except BudgetError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    print(f"{len(runs)} ngspice runs, {seconds:.1f} s inside ngspice, "
          f"{time.monotonic() - start:.1f} s wall")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.playback",
                                     description="Stage models played back in ngspice against "
                                                 "the cells on the converged ladder.")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--levels", nargs="*", default=list(LEVELS))
    parser.add_argument("--stages", type=Path, default=STAGES)
    parser.add_argument("--halved", type=Path, help="stages built with the outer steps halved")
    parser.add_argument("--drivers", type=Path, default=Path("build/drivers"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--ci", action="store_true",
                        help="only the 200 um glitch with the victim held high, every stage model "
                             "not left out against the cells; exit 1 on a miss")
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--budget", type=Path, help="budget file of the CI count")
    parser.add_argument("--page", type=Path,
                        help="write the page again from the pickle of the last run, running nothing")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")
    if arguments.ci:
        return ci_main(arguments)
    if arguments.page:
        if not arguments.doc:
            parser.error("--page needs --doc")
        try:
            with open(arguments.page, "rb") as stream:
                levels, run, stage_rows, halved = pickle.load(stream)
        except (OSError, pickle.UnpicklingError, EOFError, ValueError) as error:
            print(f"error: {arguments.page}: {error}", file=sys.stderr)
            return 2
        arguments.doc.write_text(markdown(levels, run, stage_rows, halved))
        return 0

    start = time.monotonic()
    try:
        levels, halved, stage_rows = [], [], {}
        for name in arguments.levels:
            setup = setup_of(arguments.corner, name, arguments.netlists, arguments.stages,
                             arguments.drivers)
            for part in (setup.aggressor, setup.victim, setup.receiver):
                for stage in part.stages:
                    stage_rows[stage.key] = stage
            levels.append(play_level(setup, VARIANTS, arguments.runs, arguments.workers))
            if arguments.halved:
                other = setup_of(arguments.corner, name, arguments.netlists, arguments.halved,
                                 arguments.drivers)
                halved.append(play_level(other, {"cells": (), "models": ROLES},
                                         arguments.runs / "halved", arguments.workers))
    except ERRORS as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    runs = sum(len(values) for level in levels + halved for values in level.seconds.values())
    seconds = sum(sum(values) for level in levels + halved for values in level.seconds.values())
    for level in levels:
        for variant in level.figures:
            if variant != "cells":
                for figure, difference, budget, share in misses(level, variant):
                    print(f"{level.setup.level} {variant}: {figure} misses by "
                          f"{shown(figure, difference)} {unit(figure)} ({100 * share:.0f}% of "
                          f"its budget)")
    for (cell, arc, use), found in sorted(stage_misses(levels).items()):
        level, figure, difference, share = max(found, key=lambda item: item[3])
        print(f"stage model {cell}/{arc}/{use} misses: worst {level} {figure}, "
              f"{shown(figure, difference)} {unit(figure)} ({100 * share:.0f}% of its budget)")
    if arguments.doc:
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        command = "python -m coxtalk.playback --doc docs/stages.md" + \
            (f" --halved {arguments.halved}" if arguments.halved else "")
        run = [("command", f"`{command}`"), ("date", stamp), ("ngspice", ngspice_version()),
               ("ngspice runs", f"{runs} runs, {seconds:.1f} s inside ngspice on "
                                f"{arguments.workers} workers"),
               ("host", platform.machine())]
        saved = (levels, run, list(stage_rows.values()), halved or None)
        with open(arguments.runs / "check.pickle", "wb") as stream:
            pickle.dump(saved, stream)
        arguments.doc.write_text(markdown(*saved))
    print(f"{runs} ngspice runs, {seconds:.1f} s inside ngspice, "
          f"{time.monotonic() - start:.1f} s wall on {arguments.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
