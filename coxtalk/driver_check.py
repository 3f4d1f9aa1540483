# ----------------------------------------------------------------------
# driver_check.py  Cell drivers in the engine against the cells
# ----------------------------------------------------------------------

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .drivers import DriverError
from .extract import ExtractError, netlist_ports
from .figures import FigureError, coupled_delay, glitch, skew_window
from .kit import Kit, KitError
from .laplace import HolderGlitch, TransformError
from .libread import LibertyError, read_cell
from .modal import Line, ModelError, pair_chain
from .reference import (ACCURACY, DECKS, SECTIONS, Ramp, ReferenceError, Wire, coupled_line,
                        cell_lines, condition_of, holder_analysis, holder_deck, input_ramp,
                        line_nodesets, number)
from .report import budget_of, run_head, run_record
from .runs import RunError, run_decks
from .stimulus import slew_span, supply_lines
from .thevenin import TheveninError
from .wires import WireError, read_table
from .xtalk import (AGGRESSOR, DIRECTIONS, DRIVER_OHM, EDGES, INPUT_MARGIN, LEAD, RAMP, Drive,
                    DriveError, Drives, Figures, ModelSide, Point, aggressor_edge, engine_delays,
                    engine_glitch, holder_window, holding_ohm, inputs, line_load, load_models,
                    make_case, peak_fifth, quiet_figures, time_fifth)

CORNER     = "tt_025C_1v80"
VICTIMS    = {"local": ("nand3_1", "A"), "intermediate": ("nand3_1", "A"),
              "global": ("buf_8", "A")}
CANDIDATES = ("buf_8", "nand3_1", "a221oi_1", "mux2i_1", "ebufn_2", "sdfxtp_1")
TRANSITION_INDEX = 1         # the grid's second input transition
RUNS = Path("build/runs/drivers")


class DriverCheckError(Exception):
    pass


ERRORS = (DriverCheckError, DriverError, TheveninError, DriveError, FigureError, ModelError,
          TransformError, ReferenceError, RunError, WireError, LibertyError, KitError, ExtractError)


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

def applicability(models, table, lengths, cells=CANDIDATES, library_root=Path("lib")):
    """Rows (cell, level, line load, max_capacitance, applicable) of every candidate victim."""
    rows = []
    kit = Kit()
    for cell in cells:
        name = kit.cell_name(cell)
        lib = library_root / models.corner / f"{name}.lib"
        kit_cell = read_cell(lib, name)
        limit = max(kit_cell.pins[output].max_capacitance for output in kit_cell.outputs) * 1e-12
        for level in lengths:
            entry = table.level(level)
            total = line_load(entry, entry.at_multiple(1.0), models.load)
            rows.append((cell, level, total, limit, total <= limit))
    return rows


# ----------------------------------------------------------------------
# Cells on the ladder
# ----------------------------------------------------------------------

def input_source(bench, edge, half, transition):
    """PWL of an input edge crossing 50% at half, transition between its slew thresholds."""
    return input_ramp(bench.vdd, edge, half, input_full(bench, transition, edge))


def held(bench, state):
    return {pin: f"dc {number(bench.vdd if value else 0.0)}" for pin, value in state}


def cells_deck(bench, title, netlists, victim, aggressor, wire, sections, load, stop, max_step,
               levels):
    """victim and aggressor are (name, ports, output, sources, pg); levels are the starting
    levels of the victim and aggressor lines."""
    pg_types = victim[4]
    includes = "\n".join(f'.include "{path}"' for path in dict.fromkeys(netlists))
    values = {"title": title, "models": bench.models, "process": bench.process,
              "includes": includes, "temp": f"{bench.temp:g}",
              "supplies": "\n".join(supply_lines(victim[0], pg_types, number(bench.vdd))),
              "victim": cell_lines("victim", victim[0], victim[1], victim[2], victim[3],
                                   dict(pg_types)),
              "aggressor": cell_lines("aggressor", aggressor[0], aggressor[1], aggressor[2],
                                      aggressor[3], dict(pg_types)),
              "line": coupled_line(wire, sections), "nodesets": line_nodesets(sections, *levels),
              "victim_load": number(load),
              "aggressor_load": number(load), "max_step": number(max_step), "stop": number(stop),
              **{name: number(value) for name, value in ACCURACY.items()}}
    return Template((DECKS / "cells_ladder.sp").read_text()).substitute(values)


# ----------------------------------------------------------------------
# One length
# ----------------------------------------------------------------------

def point_of(models, table, level):
    victim, related = VICTIMS[level]
    entry = table.level(level)
    spacing = entry.at_multiple(1.0)
    line = Line.from_table(table, level, spacing.spacing_um)
    total = line_load(entry, spacing, models.load)
    aggressor_axis = models.arc(AGGRESSOR[0], AGGRESSOR[1], "rise")[0].index_1
    victim_axis = models.arc(victim, related, "rise")[0].index_1
    return Point(level=level, victim=victim, related=related, line=line,
                 wire=Wire.from_table(entry, spacing), total=total, load=models.load,
                 aggressor_transition=aggressor_axis[TRANSITION_INDEX],
                 victim_transition=victim_axis[TRANSITION_INDEX])


@dataclass
class Cells:
    """Netlists and ports of the victim and aggressor cells."""
    victim:    tuple          # (name, netlist, ports, output, pg_types)
    aggressor: tuple


def cells_of(kit, corner, point, netlists):
    found = []
    for cell in (point.victim, AGGRESSOR[0]):
        name = kit.cell_name(cell)
        netlist = (Path(netlists) / f"{name}.spice").resolve()
        if not netlist.is_file():
            raise DriverCheckError(f"{name}: extracted netlist {netlist} not found (run extraction)")
        kit_cell = read_cell(kit.liberty(corner), name)
        pg = tuple((pg.name, pg.pg_type) for pg in kit_cell.pg_pins)
        found.append((name, netlist, netlist_ports(netlist, name), kit_cell.outputs[0], pg))
    return Cells(*found)


def quiet_aggressor(models, level="low"):
    """Inputs that hold the aggressor at a level, from its holder."""
    return models.holder(AGGRESSOR[0], level).state


def deck_for(bench, cells, point, victim_sources, aggressor_sources, stop, max_step, title,
             levels):
    victim = (cells.victim[0], cells.victim[2], cells.victim[3], victim_sources, cells.victim[4])
    aggressor = (cells.aggressor[0], cells.aggressor[2], cells.aggressor[3], aggressor_sources,
                 cells.aggressor[4])
    return cells_deck(bench, title, [cells.victim[1], cells.aggressor[1]], victim, aggressor,
                      point.wire, SECTIONS[point.level], point.load, stop, max_step, levels)


def input_full(bench, transition, edge):
    return transition / slew_span(bench, edge)


def check_level(models, table, level, kit, bench, netlists, runs, workers, log=print):
    start = time.monotonic()
    point = point_of(models, table, level)
    cells = cells_of(kit, models.corner, point, netlists)
    vdd = models.vdd
    folder = Path(runs) / level
    decks, keys = [], []

    # glitch, engine and cells
    for victim_level in ("low", "high"):
        found, lead, window = engine_glitch(models, table, point, victim_level)
        figure = f"victim {victim_level}"
        point.engine[f"glitch peak, {figure}"] = abs(found.peak)
        point.engine[f"glitch width, {figure}"] = found.width
        point.crossings[f"glitch width, {figure}"] = [found.crossings]
        table_, thevenin, _ = point.drivers[f"aggressor, victim {victim_level}"]
        holder = models.holder(point.victim, victim_level)
        edge = table_.input_edge
        half = max(lead, INPUT_MARGIN + input_full(bench, point.aggressor_transition, edge) / 2.0)
        sources = held(bench, table_.state)
        sources[AGGRESSOR[1]] = input_source(bench, edge, half, point.aggressor_transition)
        decks.append((deck_for(bench, cells, point, held(bench, holder.state), sources,
                               half + window, thevenin.duration / 100.0,
                               f"{level} glitch, {point.victim} held {victim_level}",
                               (holder.rail, holder.rail)),
                      folder / f"glitch_{victim_level}"))
        keys.append(("glitch", victim_level, holder.rail, half))

    # coupled delay at the window centre, each victim edge and aggressor direction
    drives = engine_delays(models, table, point)
    for edge in EDGES:
        for direction in DIRECTIONS:
            other = aggressor_edge(edge, direction)
            pair = drives[(edge, direction)]
            case = make_case(table, level, vdd, models.load, drives=pair)
            side = ModelSide(case)
            quiet = Figures()
            quiet_figures(side, quiet)
            centre, _ = skew_window(quiet.quiet[edge].delay, quiet.aggressor[other].delay,
                                    quiet.swings[("victim", edge)],
                                    quiet.swings[("aggressor", other)])
            point.skews[(edge, direction)] = centre
            if direction == "same":
                held_low = Drives(pair.victim,
                                  Drive.linear(holding_ohm(models, AGGRESSOR[0], "low"), RAMP))
                still = ModelSide(make_case(table, level, vdd, models.load, drives=held_low))
                time_, value = still.quiet_wave("victim", edge)
                found = coupled_delay(time_, value, still.case.lead, vdd, edge,
                                      f"engine, victim {edge}, aggressor held low")
                point.engine[f"delay, victim {edge}, quiet"] = found.delay
                point.crossings[f"delay, victim {edge}, quiet"] = [found.crossings]
            victim_input, _ = inputs(case.lead, centre)
            time_, value = side.coupled_wave(edge, direction, centre)
            found = coupled_delay(time_, value, victim_input, vdd, edge,
                                  f"engine, victim {edge}, aggressor {direction}")
            name = f"delay, victim {edge}, aggressor {direction}"
            point.engine[name] = found.delay
            point.crossings[name] = [found.crossings]

            # cells at the same skew
            victim_table = point.drivers[f"victim {edge}"][0]
            aggressor_table = point.drivers[f"aggressor {other}, victim {edge}"][0]
            lead = INPUT_MARGIN + max(input_full(bench, point.victim_transition, victim_table.input_edge),
                                      input_full(bench, point.aggressor_transition,
                                                 aggressor_table.input_edge)) / 2.0
            victim_half, aggressor_half = inputs(lead, centre)
            victim_sources = held(bench, victim_table.state)
            victim_sources[point.related] = input_source(bench, victim_table.input_edge,
                                                         victim_half, point.victim_transition)
            aggressor_sources = held(bench, aggressor_table.state)
            aggressor_sources[AGGRESSOR[1]] = input_source(bench, aggressor_table.input_edge,
                                                           aggressor_half,
                                                           point.aggressor_transition)
            decks.append((deck_for(bench, cells, point, victim_sources, aggressor_sources,
                                   victim_half + abs(centre) + case.window, case.max_step,
                                   f"{level} {name}",
                                   (0.0 if edge == "rise" else vdd,
                                    0.0 if other == "rise" else vdd)),
                          folder / f"{edge}_{direction}"))
            keys.append(("delay", (edge, direction), None, victim_half))

            # quiet victim once per edge, the aggressor held low
            if direction == "same":
                victim_sources = dict(victim_sources)
                victim_sources[point.related] = input_source(bench, victim_table.input_edge,
                                                             lead, point.victim_transition)
                decks.append((deck_for(bench, cells, point, victim_sources,
                                       held(bench, quiet_aggressor(models)),
                                       lead + case.window, case.max_step,
                                       f"{level} delay, victim {edge}, quiet",
                                       (0.0 if edge == "rise" else vdd, 0.0)),
                              folder / f"{edge}_quiet"))
                keys.append(("quiet", edge, None, lead))

    # the holder's table as a B source with a linear aggressor
    first = len(decks)
    linear = make_case(table, level, vdd, models.load)
    engines = {}
    for victim_level in ("low", "high"):
        holder = models.holder(point.victim, victim_level)
        window = holder_window(linear, holder, point.total)
        swing = vdd if victim_level == "low" else -vdd
        model = HolderGlitch(lambda s: pair_chain(point.line, s), linear.terminations.aggressor_ohm,
                             models.load, models.load, holder, window)
        response = model.response((LEAD, RAMP, swing))
        engines[victim_level] = glitch(response.time, response.far, holder.rail,
                                       f"engine, {point.victim} table held {victim_level}")
        low, high = (0.0, vdd) if victim_level == "low" else (vdd, 0.0)
        decks.append((holder_deck(f"{level} holder table, {point.victim} held {victim_level}",
                                  coupled_line(point.wire, SECTIONS[level]), holder,
                                  Ramp(LEAD, RAMP, low, high), linear.terminations.aggressor_ohm,
                                  models.load, models.load,
                                  holder_analysis(window, linear.max_step)),
                      folder / f"table_{victim_level}"))

    every = run_decks(decks, workers)
    results = every[:first]
    for victim_level, run in zip(("low", "high"), every[first:]):
        holder = models.holder(point.victim, victim_level)
        near = run.wave["v(victim_near)"]
        if not (holder.voltages[0] <= near.min() and near.max() <= holder.voltages[-1]):
            raise DriverCheckError(f"{run.folder}: victim near end leaves the holder's table")
        found = glitch(run.wave["time"], run.wave["v(victim_far)"], holder.rail,
                       f"ngspice holder table {run.folder}")
        point.holder_rows.append((victim_level, engines[victim_level], found))
    for key, run in zip(keys, results):
        kind, which, rail, half = key
        time_, value = run.wave["time"], run.wave["v(victim_far)"]
        if kind == "glitch":
            found = glitch(time_, value, rail, f"cells glitch, {point.victim} held {which} ({run.folder})")
            point.cells[f"glitch peak, victim {which}"] = abs(found.peak)
            point.cells[f"glitch width, victim {which}"] = found.width
            point.crossings[f"glitch width, victim {which}"].append(found.crossings)
            continue
        edge = which[0] if kind == "delay" else which
        name = (f"delay, victim {edge}, aggressor {which[1]}" if kind == "delay"
                else f"delay, victim {edge}, quiet")
        found = coupled_delay(time_, value, half, vdd, edge, f"cells {name} ({run.folder})")
        point.cells[name] = found.delay
        point.crossings[name].append(found.crossings)
    point.runs = len(every)
    point.seconds = sum(run.seconds for run in every)
    log(f"{level}: {point.runs} ngspice runs, {point.seconds:.1f} s inside ngspice, "
        f"{time.monotonic() - start:.1f} s wall")
    return point


def holder_failures(points):
    """Holder rows whose engine misses the holder's table in ngspice by a fifth of a budget."""
    found = []
    for point in points:
        for level, engine, reference in point.holder_rows:
            if not (abs(engine.peak - reference.peak) < peak_fifth(reference.peak)
                    and abs(engine.width - reference.width) < time_fifth(reference.width)):
                found.append(f"{point.level}, {point.victim} held {level}: engine "
                             f"{abs(engine.peak) * 1e3:.3f} mV, {engine.width * 1e12:.3f} ps against "
                             f"{abs(reference.peak) * 1e3:.3f} mV, {reference.width * 1e12:.3f} ps")
    return found


def over_half(point):
    """Figures whose difference takes more than half of its budget."""
    missing = sorted(set(point.engine) ^ set(point.cells))
    if missing:
        raise DriverCheckError(f"{point.level}: {', '.join(missing)} lack the engine's or the "
                               f"cells' value")
    return [figure for figure, value in point.engine.items()
            if abs(value - point.cells[figure]) > 0.5 * budget_of(figure, point.cells[figure])]


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

def run_check(corner=CORNER, drivers=Path("build/drivers"), netlists=Path("build/extracted"),
              table_path=None, workers=2, runs=RUNS, levels=("local", "intermediate", "global"),
              log=print):
    kit = Kit()
    cells = sorted({AGGRESSOR[0]} | {VICTIMS[level][0] for level in levels})
    models = load_models(corner, cells, drivers)
    table = read_table(table_path or Path("build/wires") / f"{corner}.toml")
    if table.corner != corner:
        raise DriverCheckError(f"wire table is of corner {table.corner}, not {corner}")
    bench = condition_of(corner, kit)
    points = [check_level(models, table, level, kit, bench, netlists, runs, workers, log)
              for level in levels]
    rows = applicability(models, table, levels)
    return models, table, points, rows


def millivolts_or_ps(figure, value):
    return f"{value * (1e3 if figure.startswith('glitch peak') else 1e12):.2f}"


def markdown(models, table, points, rows, run, workers):
    lines = [
        "# Cell drivers against the cells",
        "",
        f"This page is generated by `{run['command']}`, which rewrites it whole. It gives a first "
        f"look at the driver models of the cells at {models.corner}, one point per length at the "
        "minimum spacing of each level. The engine, with the victim's holder and the fitted "
        "Thevenin drivers on the ABCD model of the pair, is set beside ngspice with the extracted "
        "netlists of both cells on the converged ladder. The figures are reported and gate "
        "nothing, because the transistor-level reference of the datasheet and its unseen points "
        "come with the victim path decks.",
        "",
        "## 1. Method",
        "",
        "A quiet victim is held by its holder, the current of its output against the output "
        "voltage from a DC sweep of the extracted netlist with the inputs held in the weakest "
        "state for that level, and the output node capacitance with those inputs. The holder is "
        "joined to the open-port responses of the line by a trapezoidal convolution with Newton "
        "iteration on its current table. The aggressor and a switching victim are Thevenin "
        "drivers, a ramp behind a resistance, fitted at the line's effective capacitance to the "
        "delay, transition and delay load slope of the cell's own runs, bilinear between the "
        "NLDM grid points. The glitch aggressor is taken in the fastest side state of its arc and "
        "a switching victim in the slowest. The effective capacitance takes the charge that the "
        "driver delivers into the line up to its own 50% crossing, with the other line held by "
        "its holder's resistance at its rail, starting from the line's total capacitance with the "
        "coupling grounded. With Thevenin drivers on both lines the engine is linear, and a quiet "
        "delay is taken with the aggressor held low by its holder's resistance, as in the cells' "
        "quiet runs.",
        "",
        f"Both cells run on a ladder of {SECTIONS['local']}, {SECTIONS['intermediate']} and "
        f"{SECTIONS['global']} sections at the three levels, with each far end loaded by the A "
        f"pin capacitance of inv_1 from the committed library ({models.load * 1e15:.3f} fF). The "
        "inputs are straight ramps whose slew thresholds are the input transition apart. A "
        "coupled delay is taken from the victim input's 50% crossing to the last 50% crossing at "
        "the victim's far end, at one skew for each victim edge and aggressor direction, the "
        "centre of the engine's skew window, where the two output edges meet.",
        "",
        *run_head(run),
        f"| ngspice runs | {sum(point.runs for point in points)} runs, "
        f"{sum(point.seconds for point in points):.1f} s inside ngspice on {workers} workers |",
        f"| wire table | build/wires/{models.corner}.toml, Magic style {table.style} |",
        "",
        "## 3. Driver models",
        "",
        "The holders of the victims are given in the table below, with the state that gave each.",
        "",
        "| level | victim | held | inputs | stored bit | current at half supply (uA) "
        "| conductance at rail (uS) | capacitance (fF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        for level in ("low", "high"):
            holder = models.holder(point.victim, level)
            state = " ".join(f"{pin}={int(value)}" for pin, value in holder.state) or "none"
            stored = "none" if holder.stored is None else f"{holder.stored}, clock {holder.clock}"
            lines.append(f"| {point.level} | {point.victim} | {level} | {state} | {stored} "
                         f"| {holder.current_at_half * 1e6:.1f} "
                         f"| {holder.conductance_at_rail * 1e6:.1f} "
                         f"| {holder.capacitance * 1e15:.3f} |")
    lines += [
        "",
        "The Thevenin drivers at each line are given in the table below. The input transition "
        "is a point of the cell's NLDM grid.",
        "",
        "| level | use | cell | arc | side state | output edge | input transition (ps) "
        "| total load (fF) | Ceff (fF) | R (ohm) | start (ps) | duration (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        for use, (driver, thevenin, ceff) in point.drivers.items():
            state = " ".join(f"{pin}={int(value)}" for pin, value in driver.state) or "none"
            cell = point.victim if use.startswith("victim") else AGGRESSOR[0]
            transition = (point.victim_transition if use.startswith("victim")
                          else point.aggressor_transition)
            lines.append(f"| {point.level} | {use} | {cell} | {driver.related} to {driver.output} "
                         f"| {state} | {driver.edge} | {transition * 1e12:.1f} "
                         f"| {point.total * 1e15:.2f} | {ceff * 1e15:.2f} "
                         f"| {thevenin.resistance:.0f} | {thevenin.start * 1e12:.2f} "
                         f"| {thevenin.duration * 1e12:.2f} |")
    lines += [
        "",
        "## 4. Applicability",
        "",
        "A driver is used only where the line's load, its ground and coupling capacitance with "
        "the receiver, lies within the max_capacitance of the written library. The candidate "
        "victims are given in the table below. A point that is not applicable is not a miss.",
        "",
        "| cell | level | line load (fF) | max_capacitance (fF) | used |",
        "|---|---|---|---|---|",
    ]
    for cell, level, total, limit, usable in rows:
        lines.append(f"| {cell} | {level} | {total * 1e15:.2f} | {limit * 1e15:.2f} "
                     f"| {'yes' if usable else 'not applicable, load past max_capacitance'} |")
    lines += [
        "",
        "## 5. Holder table in ngspice",
        "",
        "The holder's own current table is checked as a B source with a table of the victim's "
        "near-end voltage, with its node capacitance, on the same converged ladder, the "
        f"aggressor a {RAMP * 1e12:g} ps ramp behind {DRIVER_OHM:g} ohm. The engine must "
        "agree with it within a fifth of each budget (3 mV, 1% or 0.4 ps), as the table below "
        "gives.",
        "",
        "| level | victim | held | peak, engine (mV) | peak, ngspice (mV) | width, engine (ps) "
        "| width, ngspice (ps) | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    missed = holder_failures(points)
    for point in points:
        for held_level, engine, reference in point.holder_rows:
            passed = not any(item.startswith(f"{point.level}, {point.victim} held {held_level}:")
                             for item in missed)
            lines.append(f"| {point.level} | {point.victim} | {held_level} "
                         f"| {abs(engine.peak) * 1e3:.3f} | {abs(reference.peak) * 1e3:.3f} "
                         f"| {engine.width * 1e12:.3f} | {reference.width * 1e12:.3f} "
                         f"| {'pass' if passed else 'FAIL'} |")
    lines += [
        "",
        "## 6. Engine against the cells",
        "",
        "Each figure of the engine is set beside the cells' run in the table below, with its "
        "budget (15 mV for a peak, 5% or 2 ps, the larger, for a width or a delay) and the share "
        "of the budget that the difference takes. The crossing counts are the engine's and the "
        "cells'.",
        "",
        "| level | victim | figure | skew (ps) | engine | cells | difference | budget | share "
        "| crossings |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    flagged = []
    for point in points:
        for figure, value in point.engine.items():
            cells = point.cells[figure]
            budget = budget_of(figure, cells)
            share = abs(value - cells) / budget
            unit = "mV" if figure.startswith("glitch peak") else "ps"
            skew = ""
            for (edge, direction), found in point.skews.items():
                if figure == f"delay, victim {edge}, aggressor {direction}":
                    skew = f"{found * 1e12:.1f}"
            counts = ", ".join(str(count) for count in point.crossings.get(figure, []))
            lines.append(f"| {point.level} | {point.victim} | {figure} ({unit}) | {skew} "
                         f"| {millivolts_or_ps(figure, value)} | {millivolts_or_ps(figure, cells)} "
                         f"| {millivolts_or_ps(figure, value - cells)} "
                         f"| {millivolts_or_ps(figure, budget)} | {100 * share:.0f}% | {counts} |")
            if share > 0.5:
                flagged.append(f"{point.level}, {point.victim}, {figure}: {100 * share:.0f}% of "
                               f"its budget")
    lines += ["", "## 7. Figures over half their budget", ""]
    if flagged:
        lines.append("The figures below take more than half of their budget, where the "
                     "architecture calls for the current-source model of the output stage.")
        lines.append("")
        lines += [f"- {item}" for item in flagged]
    else:
        lines.append("No figure takes more than half of its budget.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.driver_check",
                                     description="cell drivers in the engine against the cells")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--drivers", default="build/drivers")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--table", help="wire table (default build/wires/CORNER.toml)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--doc", help="write the datasheet page here")
    arguments = parser.parse_args(argv)
    command = "python -m coxtalk.driver_check" + (f" --doc {arguments.doc}" if arguments.doc else "")
    try:
        models, table, points, rows = run_check(arguments.corner, Path(arguments.drivers),
                                                Path(arguments.netlists), arguments.table,
                                                arguments.workers, Path(arguments.runs))
        text = markdown(models, table, points, rows, run_record(command), arguments.workers)
    except ERRORS as error:
        print(f"driver check: {error}", file=sys.stderr)
        return 2
    if arguments.doc:
        Path(arguments.doc).write_text(text)
    failures = holder_failures(points)
    for failure in failures:
        print(f"FAIL {failure}")
    for point in points:
        for figure, value in point.engine.items():
            print(f"{point.level} {point.victim} {figure}: engine "
                  f"{millivolts_or_ps(figure, value)}, cells "
                  f"{millivolts_or_ps(figure, point.cells[figure])}")
        for figure in over_half(point):
            print(f"OVER HALF {point.level} {point.victim} {figure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
