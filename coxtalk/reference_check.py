# ----------------------------------------------------------------------
# reference_check.py  Transistor-level victim path against the models
# ----------------------------------------------------------------------

import argparse
import math
import pickle
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .drivers import DriverError
from .extract import ExtractError, netlist_ports
from .figures import (FigureError, SearchError, coupled_delay, full_swing, glitch, search,
                      skew_window)
from .kit import CORNERS, Kit, KitError
from .ladder import Ladder
from .laplace import TransformError
from .liberty import LibertyWriteError, merge_written
from .libread import LibertyError, read_cell
from .measure import LOG_FAILURES, MeasureError, crossings, read_wrdata
from .modal import ModelError, pair_chain
from .pathdeck import (DeckError, Expected, append, check_edited, drop_commands, join_bare_nets,
                       read_deck, remove_net, replace_includes, replace_source, set_side_inputs)
from .playback import ERRORS as PLAYBACK_ERRORS, held_state, setup_of
from .point import ERRORS as POINT_ERRORS, StageSide, evaluate
from .reference import (SECTIONS, Instance, ReferenceError, Wire, condition_of, coupled_line,
                        number, stub_subckts, tightened, verilog_netlist)
from .report import (ReportError, budget_of, ngspice_version, run_head, run_record,
                     tool_version)
from .runs import RunError, Session, checked_log, fresh_folder, run_pool
from .spef import Chain, Coupling, SpefError, write_spef
from .sta import PathSettings, StaError, victim_path
from .stimulus import slew_span
from .wires import WireError, read_table
from .xtalk import (AGGRESSOR, DIRECTIONS, EDGES, INPUT_MARGIN, DriveError, aggressor_edge,
                    inputs, peak_fifth, time_fifth)

CORNER     = "tt_025C_1v80"
POINTS     = (("local", "nand3_1", "A"), ("intermediate", "nand3_1", "A"),
              ("global", "buf_8", "A"))
TRANSITION = 0.0531e-9       # s, aggressor and victim input, between the slew thresholds
RECEIVER   = ("inv_1", "A")
SEGMENTS   = 20              # RC segments a net in the SPEF
STEPS      = 100             # maximum steps over the input's full swing
SETTLE     = 5.0             # receiver input slews after the arrival
SETTLE_PAD = 100e-12         # s
PATH_LIMIT = 0.10            # timed-path limit
WIRE_FLOOR = 1e-12           # s, least wire-delay difference judged
WIDTH_FLOOR = 10.0           # peak over noise floor where a width is judged
MODELS     = ("ABCD", 2, 4, 8)

# Tolerances of the reference decks. The ladder's chgtol of 1e-18 stopped a
# search run at an aggressor ramp corner with a timestep too small, and in the
# converged deck abstol 1e-16 failed gmin and source stepping and abstol 1e-15
# stopped quiet runs at the victim's first ramp corner, so the cells run at
# abstol 1e-13 and chgtol 1e-16 and the converged deck at a tenth.
REFERENCE_ACCURACY = {"reltol": 1e-5, "abstol": 1e-13, "vntol": 1e-8, "chgtol": 1e-16}

# Decks of a point: the nominal one, and the convergence check's with the
# sections doubled, the step halved and reltol, abstol and chgtol divided by ten
VARIANTS   = {"nominal":   (1, REFERENCE_ACCURACY),
              "converged": (2, tightened(REFERENCE_ACCURACY))}
RERUNS     = ("converged",)
SENSES     = ("least", "greatest")
RUNS       = Path("build/runs/reference")
DESIGNS    = Path("build/reference")
HELD       = 1.0             # s, first corner of a held source

# design names
MODULE    = "point"
VICTIM    = {"input": "victim_in", "output": "victim_out", "net": "victim",
             "driver": "victim_driver", "receiver": "victim_receiver"}
AGGRESSOR_NAMES = {"input": "aggressor_in", "output": "aggressor_out", "net": "aggressor",
                   "driver": "aggressor_driver", "receiver": "aggressor_receiver"}


class ReferenceCheckError(Exception):
    pass


ERRORS = (ReferenceCheckError, ReportError, DriverError, DriveError, FigureError, ModelError,
          TransformError, ReferenceError, RunError, WireError, LibertyError, LibertyWriteError,
          KitError, ExtractError, SpefError, StaError, DeckError,
          MeasureError) + PLAYBACK_ERRORS + POINT_ERRORS


# ----------------------------------------------------------------------
# Design of a point
# ----------------------------------------------------------------------

@dataclass
class Design:
    level:     str
    victim:    str            # short cell name
    related:   str
    output:    str            # victim driver's output pin
    aggressor_output: str
    wire:      Wire
    folder:    Path
    load:      float          # F, each receiver's output
    verilog:   Path = None
    spef:      Path = None
    stubs:     Path = None
    models:    Path = None
    library:   Path = None
    ports:     dict = field(default_factory=dict)      # full cell name -> kit port order
    netlists:  dict = field(default_factory=dict)      # full cell name -> extracted netlist
    pg:        tuple = ()                               # ((pin, pg_type), ...)
    ties:      tuple = ()                               # victim side inputs of the path


def pin(instance, name):
    return f"{instance}/{name}"


def write_design(kit, corner, level, victim, related, ties, wire, load, netlists, folder):
    """Verilog, SPEF, stub subcircuits, model file and merged Liberty of one point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    victim_name, aggressor_name = kit.cell_name(victim), kit.cell_name(AGGRESSOR[0])
    receiver_name = kit.cell_name(RECEIVER[0])
    cells = {}
    for name in (victim_name, aggressor_name, receiver_name):
        kit_cell = read_cell(kit.liberty(corner), name)
        cells[name] = kit_cell
    victim_output = cells[victim_name].outputs[0]
    aggressor_output = cells[aggressor_name].outputs[0]
    design = Design(level, victim, related, victim_output, aggressor_output, wire, folder, load,
                    pg=tuple((pg.name, pg.pg_type) for pg in cells[victim_name].pg_pins),
                    ties=tuple(ties))

    # kit port order and extracted netlists
    for name in cells:
        design.ports[name] = netlist_ports(kit.spice, name)
        netlist = (Path(netlists) / f"{name}.spice").resolve()
        if not netlist.is_file():
            raise ReferenceCheckError(f"{name}: extracted netlist {netlist} not found "
                                      f"(run extraction)")
        if netlist_ports(netlist, name) != design.ports[name]:
            raise ReferenceCheckError(f"{name}: extracted ports differ from the kit's order")
        design.netlists[name] = netlist

    # netlist
    receiver_output = cells[receiver_name].outputs[0]
    victim_pins = [(related, VICTIM["input"]), *ties, (victim_output, VICTIM["net"])]
    instances = [
        Instance(VICTIM["driver"], victim_name, tuple(victim_pins)),
        Instance(VICTIM["receiver"], receiver_name,
                 ((RECEIVER[1], VICTIM["net"]), (receiver_output, VICTIM["output"]))),
        Instance(AGGRESSOR_NAMES["driver"], aggressor_name,
                 ((AGGRESSOR[1], AGGRESSOR_NAMES["input"]),
                  (aggressor_output, AGGRESSOR_NAMES["net"]))),
        Instance(AGGRESSOR_NAMES["receiver"], receiver_name,
                 ((RECEIVER[1], AGGRESSOR_NAMES["net"]),
                  (receiver_output, AGGRESSOR_NAMES["output"]))),
    ]
    design.verilog = folder / f"{MODULE}.v"
    design.verilog.write_text(verilog_netlist(
        MODULE, [VICTIM["input"], AGGRESSOR_NAMES["input"]],
        [VICTIM["output"], AGGRESSOR_NAMES["output"]], [VICTIM["net"], AGGRESSOR_NAMES["net"]],
        instances))

    # parasitics
    length = wire.length_um
    chains = [Chain(VICTIM["net"], f"{VICTIM['driver']}:{victim_output}",
                    f"{VICTIM['receiver']}:{RECEIVER[1]}", wire.r * length, wire.cg * length),
              Chain(AGGRESSOR_NAMES["net"], f"{AGGRESSOR_NAMES['driver']}:{aggressor_output}",
                    f"{AGGRESSOR_NAMES['receiver']}:{RECEIVER[1]}", wire.r * length,
                    wire.cg * length)]
    design.spef = folder / f"{MODULE}.spef"
    design.spef.write_text(write_spef(MODULE, chains,
                                      [Coupling(VICTIM["net"], AGGRESSOR_NAMES["net"],
                                                wire.cc * length)], SEGMENTS))

    # files for write_path_spice
    design.stubs = folder / "stubs.sp"
    design.stubs.write_text(stub_subckts(design.ports))
    design.models = folder / "models.sp"
    design.models.write_text(f'* coxtalk device models of corner {corner}\n'
                             f'.lib "{kit.models}" {CORNERS[corner]["process"]}\n')
    design.library = folder / f"{corner}.lib"
    paths = sorted(str(path) for path in (Path("lib") / corner).glob("*.lib"))
    design.library.write_text(merge_written(paths, f"coxtalk_{corner}"))
    return design


def path_settings(design, edge):
    """OpenSTA settings of the victim path with the given edge at the victim input."""
    return PathSettings(liberty=design.library.resolve(), verilog=design.verilog.resolve(),
                        spef=design.spef.resolve(), top=MODULE, input_port=VICTIM["input"],
                        output_port=VICTIM["output"], driver=VICTIM["driver"],
                        driver_input=design.related, driver_output=design.output,
                        receiver=VICTIM["receiver"], receiver_input=RECEIVER[1], edge=edge,
                        transition=TRANSITION * 1e9, load=design.load * 1e12,
                        stub_file=design.stubs.resolve(), model_file=design.models.resolve())


# ----------------------------------------------------------------------
# Deck editing
# ----------------------------------------------------------------------

PARAMETERS = ("victim_from", "victim_to", "victim_start", "victim_end",
              "aggressor_from", "aggressor_to", "aggressor_start", "aggressor_end")


def side_parameter(name):
    return f"victim_side_{name.lower()}"


def pwl(prefix):
    return (f"pwl(0 {{{prefix}_from}} {{{prefix}_start}} {{{prefix}_from}} {{{prefix}_end}} "
            f"{{{prefix}_to}})")


def instance_line(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ReferenceCheckError(f"{name}: ports {missing} of {cell} have no node")
    return f"x{name} {' '.join(nodes[port] for port in ports)} {cell}"


def supply_node(pg_type):
    return "coxtalk_vdd" if pg_type in ("primary_power", "nwell") else "0"


def nodeset_lines(sections, near, far, victim, aggressor):
    """Starting levels of the line's nodes, by parameter; the operating point of both cells on
    a ladder of inductors failed dynamic gmin stepping without them."""
    values = [f"v({near[0]})={{{victim}}}", f"v({far[0]})={{{victim}}}",
              f"v({near[1]})={{{aggressor}}}", f"v({far[1]})={{{aggressor}}}"]
    for side, level in (("v", victim), ("a", aggressor)):
        values += [f"v(xline.{side}{node})={{{level}}}" for node in range(1, sections)]
        values += [f"v(xline.{side}m{node})={{{level}}}" for node in range(1, sections + 1)]
    return [".nodeset " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


def edit_deck(text, design, kit, sections, accuracy, vdd, temp, options=()):
    """The write_path_spice deck with the coupled line, the aggressor and the extracted cells.

    Returns the edited text and what its read-back must find.
    """
    deck = read_deck(text)
    victim_pin = pin(VICTIM["driver"], design.output)
    receiver_pin = pin(VICTIM["receiver"], RECEIVER[1])
    aggressor_pin = pin(AGGRESSOR_NAMES["driver"], design.aggressor_output)
    aggressor_far = pin(AGGRESSOR_NAMES["receiver"], RECEIVER[1])
    old = remove_net(deck, VICTIM["net"], victim_pin, receiver_pin)
    join_bare_nets(deck)
    drop_commands(deck)
    replace_includes(deck, design.models,
                     [f'.include "{design.models.resolve()}"']
                     + [f'.include "{path}"' for path in design.netlists.values()]
                     + [f".temp {temp:g}",
                        ".option " + " ".join(f"{name}={number(value)}"
                                              for name, value in accuracy.items())]
                     + list(options))
    replace_source(deck, VICTIM["input"], f"vcoxtalk_victim {VICTIM['input']} 0 {pwl('victim')}")
    sides = {name: f"{{{side_parameter(name)}}}" for name, _ in design.ties}
    if sides:
        set_side_inputs(deck, VICTIM["driver"], sides)

    # parameters, with the path's own levels as defaults
    defaults = {name: 0.0 for name in PARAMETERS}
    defaults.update(victim_start=HELD, victim_end=2.0 * HELD, aggressor_start=HELD,
                    aggressor_end=2.0 * HELD)
    defaults.update({side_parameter(name): vdd * int(level) for name, level in design.ties})
    lines = ["", "* coxtalk parameters of each run",
             ".param " + " ".join(f"{name}={number(value)}" for name, value in defaults.items())]

    # coupled line and the aggressor
    aggressor_name = kit.cell_name(AGGRESSOR[0])
    receiver_name = kit.cell_name(RECEIVER[0])
    pg = dict(design.pg)
    aggressor_nodes = {name: supply_node(kind) for name, kind in pg.items()}
    aggressor_nodes.update({AGGRESSOR[1]: AGGRESSOR_NAMES["input"],
                            design.aggressor_output: aggressor_pin})
    receiver_output = [port for port in design.ports[receiver_name]
                       if port not in pg and port != RECEIVER[1]]
    if len(receiver_output) != 1:
        raise ReferenceCheckError(f"{receiver_name}: ports {receiver_output} are not one output")
    receiver_nodes = {name: supply_node(kind) for name, kind in pg.items()}
    receiver_nodes.update({RECEIVER[1]: aggressor_far, receiver_output[0]: AGGRESSOR_NAMES["output"]})
    lines += ["", "* coupled line",
              coupled_line(design.wire, sections),
              f"xline {victim_pin} {aggressor_pin} {receiver_pin} {aggressor_far} coupled_line",
              "", "* aggressor",
              f"vcoxtalk_vdd coxtalk_vdd 0 {number(vdd)}",
              f"vcoxtalk_aggressor {AGGRESSOR_NAMES['input']} 0 {pwl('aggressor')}",
              instance_line(AGGRESSOR_NAMES["driver"], aggressor_name,
                            design.ports[aggressor_name], aggressor_nodes),
              instance_line(AGGRESSOR_NAMES["receiver"], receiver_name,
                            design.ports[receiver_name], receiver_nodes),
              "", "* receiver loads",
              f"cvictim_load {VICTIM['output']} 0 {number(design.load)}",
              f"caggressor_load {AGGRESSOR_NAMES['output']} 0 {number(design.load)}",
              "", "* starting levels",
              ".param victim_level=0 aggressor_level=0",
              *nodeset_lines(sections, (victim_pin, aggressor_pin), (receiver_pin, aggressor_far),
                             "victim_level", "aggressor_level"),
              "", ".end"]
    append(deck, lines)
    expected = Expected(old_elements=tuple(old), line_instance="xline", line_subckt="coupled_line",
                        sections=sections, aggressor_source=AGGRESSOR_NAMES["input"],
                        aggressor_driver=f"x{AGGRESSOR_NAMES['driver']}",
                        aggressor_input=AGGRESSOR_NAMES["input"],
                        cells=tuple(design.netlists),
                        netlists=tuple(str(path) for path in design.netlists.values()))
    return deck.text(), expected


def edited(text, design, kit, sections, accuracy, vdd, temp, options=()):
    result, expected = edit_deck(text, design, kit, sections, accuracy, vdd, temp, options)
    failures = check_edited(result, expected)
    if failures:
        raise ReferenceCheckError(f"{design.level}: edited deck fails its read-back: "
                                  + "; ".join(failures))
    return result


# ----------------------------------------------------------------------
# Runs in one ngspice session
# ----------------------------------------------------------------------

def probes(design):
    """Vectors written by every run: the victim driver's input and output, both receivers."""
    return (f"v({pin(VICTIM['driver'], design.related)})".lower(),
            f"v({pin(VICTIM['driver'], design.output)})".lower(),
            "v(victim_receiver/a)", "v(aggressor_receiver/a)")


@dataclass(frozen=True)
class Setting:
    name:   str
    values: tuple            # ((parameter, value), ...)
    stop:   float
    step:   float


@dataclass(frozen=True)
class Timing:
    """Input ramps of a point; a skew is the aggressor's input 50% less the victim's."""
    vdd:       float
    full:      float        # s, 0 to 100% of an input ramp
    settle:    float        # s, after the later input's 50% crossing
    step:      float        # s, maximum step
    senses:    tuple = ()   # ((prefix, output edge, input edge), ...)

    @property
    def lead(self):
        return INPUT_MARGIN + self.full / 2.0

    def input_edge(self, prefix, edge):
        found = [given for name, output, given in self.senses if (name, output) == (prefix, edge)]
        if len(found) != 1:
            raise ReferenceCheckError(f"no input edge of the {prefix} for its {edge} output")
        return found[0]

    def ramp(self, prefix, edge, half):
        """Input ramp of a driver whose output makes edge, crossing 50% at half."""
        edge = self.input_edge(prefix, edge)
        low, high = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        start = half - self.full / 2.0
        if start < 0:
            raise ReferenceCheckError(f"{prefix} input ramp would start at {start:g} s")
        return ((f"{prefix}_from", low), (f"{prefix}_to", high), (f"{prefix}_start", start),
                (f"{prefix}_end", start + self.full))

    def held(self, prefix, level):
        """A source held at level, its corners long after any run ends.

        Corners inside the run, even with no change of level, stopped ngspice
        with a timestep too small on the doubled deck at the other input's
        first corner.
        """
        return ((f"{prefix}_from", level), (f"{prefix}_to", level), (f"{prefix}_start", HELD),
                (f"{prefix}_end", 2.0 * HELD))


def sides_of(state, related, vdd):
    """Victim input level and side-input parameters of a held state."""
    values = dict(state)
    if related not in values:
        raise ReferenceCheckError(f"held state {state} does not set the input {related}")
    return vdd * int(values[related]), tuple((side_parameter(name), vdd * int(level))
                                             for name, level in state if name != related)


@dataclass(frozen=True)
class SessionJob:
    deck:     str             # path of the deck
    folder:   str
    settings: tuple
    vectors:  tuple
    tolerant: bool = False


@dataclass
class SessionResult:
    waves:   dict             # setting name -> path of its waveform
    seconds: float
    runs:    int
    errors:  dict = field(default_factory=dict)     # setting name -> message


def session_run(session, folder, setting, keep, vectors):
    """One run of a session, its output searched for failures, and its waveform."""
    wave_file = Path(folder) / f"{setting.name}.txt"
    said = session.send([f"alterparam {name}={number(value)}" for name, value in setting.values]
                        + ["reset",
                           f"tran {number(setting.step)} {number(setting.stop)} 0 "
                           f"{number(setting.step)}",
                           f"wrdata {wave_file.name} {' '.join(vectors)}",
                           "destroy all"])
    for line in said:
        if LOG_FAILURES.search(line):
            raise RunError(f"{setting.name}: {line.strip()} (log {Path(folder) / 'ngspice.log'})")
    wave = read_columns(wave_file)
    if not keep:
        wave_file.unlink()
    return wave


def read_columns(path):
    wave = read_wrdata(path)
    return {name.lower(): values for name, values in wave.items()}


def copied_deck(source, folder):
    """The deck, written once by the parent, copied into a worker's run folder."""
    deck = Path(folder) / "deck.sp"
    deck.write_text(Path(source).read_text())
    return deck


def run_session(job):
    """Fixed runs of one deck, one ngspice process held open.

    The waveforms stay in the run folder and their paths are returned, to keep
    the pool's pipes small. With tolerant set, a failed run is kept as an error
    of its setting and the session ends there.
    """
    folder = fresh_folder(job.folder)
    deck = copied_deck(job.deck, folder)
    start = time.monotonic()
    session = Session(deck, folder)
    waves, errors = {}, {}
    try:
        for setting in job.settings:
            session_run(session, folder, setting, True, job.vectors)
            waves[setting.name] = str(folder / f"{setting.name}.txt")
    except (RunError, MeasureError) as error:
        session.close()
        if not job.tolerant:
            raise RunError(f"{error} (deck {deck})") from None
        errors[setting.name] = f"{error}"
        return SessionResult(waves, time.monotonic() - start, len(waves) + 1, errors)
    status = session.close()
    if status != 0:
        raise RunError(f"ngspice failed (exit {status}): deck {deck}")
    checked_log(folder / "ngspice.log", deck)
    return SessionResult(waves, time.monotonic() - start, len(job.settings))


def wave_of(result):
    """The one waveform of a single-run job."""
    if len(result.waves) != 1:
        raise ReferenceCheckError(f"job gave {len(result.waves)} waveforms, not one")
    return read_columns(next(iter(result.waves.values())))


@dataclass(frozen=True)
class SearchJob:
    deck:      str
    folder:    str
    name:      str
    edge:      str
    direction: str
    timing:    Timing
    base:      tuple          # victim side parameters of the switching state
    centre:    float
    width:     float
    quiet:     tuple          # s, (early, late) quiet delays, or one
    floor:     float
    vectors:   tuple


@dataclass
class SearchResult:
    found:   object            # figures.Search, None where the search failed
    seconds: float
    runs:    int
    error:   str = ""


def coupled_setting(timing, edge, direction, skew, base, name):
    victim_half, aggressor_half = inputs(timing.lead, skew)
    other = aggressor_edge(edge, direction)
    values = (timing.ramp("victim", edge, victim_half) + timing.ramp("aggressor", other,
                                                                      aggressor_half)
              + tuple(base) + (("victim_level", 0.0 if edge == "rise" else timing.vdd),
                               ("aggressor_level", 0.0 if other == "rise" else timing.vdd)))
    stop = max(victim_half, aggressor_half) + timing.settle
    return Setting(name, values, stop, timing.step), victim_half


def receiver_delay(wave, half, vdd, edge, what):
    found = coupled_delay(wave["time"], wave["v(victim_receiver/a)"], half, vdd, edge, what)
    return found.delay, found.crossings


def run_search(job):
    """Skew search of one victim edge and aggressor direction in one ngspice process."""
    folder = fresh_folder(job.folder)
    deck = copied_deck(job.deck, folder)
    start = time.monotonic()
    session = Session(deck, folder)
    count = [0]

    def evaluate(skew):
        count[0] += 1
        setting, half = coupled_setting(job.timing, job.edge, job.direction, skew, job.base,
                                        f"skew_{count[0]:03d}")
        wave = session_run(session, folder, setting, False, job.vectors)
        return receiver_delay(wave, half, job.timing.vdd, job.edge,
                              f"{job.name} at skew {skew * 1e12:.3f} ps")

    # A search that ends at a window end, runs out of steps or meets a failed run
    # names its case, and the check goes on and fails at its end.
    found, failure = None, ""
    try:
        found = search(evaluate, job.centre, job.width, job.quiet, job.floor, job.name)
    except SearchError as error:
        failure = str(error)
    except (RunError, MeasureError, FigureError) as error:
        session.close()
        return SearchResult(None, time.monotonic() - start, count[0],
                            f"{job.name}: {error} (deck {deck})")
    status = session.close()
    if status != 0:
        raise RunError(f"ngspice failed (exit {status}): deck {deck}")
    checked_log(folder / "ngspice.log", deck)
    return SearchResult(found, time.monotonic() - start, count[0], failure)


# ----------------------------------------------------------------------
# Reference of a point
# ----------------------------------------------------------------------

@dataclass
class Reference:
    level:       str
    victim:      str
    design:      Design
    timing:      Timing
    sta:         dict = field(default_factory=dict)      # victim edge -> PathReport
    input_edges: dict = field(default_factory=dict)      # victim edge -> input edge
    decks:       dict = field(default_factory=dict)      # (victim edge, variant) -> path
    glitches:    dict = field(default_factory=dict)      # level -> Glitch
    noise:       dict = field(default_factory=dict)      # level -> V, aggressor held still
    quiet:       dict = field(default_factory=dict)      # edge -> (delay, crossings)
    quiet_high:  dict = field(default_factory=dict)      # the same, aggressor held high
    wire_delay:  dict = field(default_factory=dict)      # edge -> s, driver pin to receiver pin
    aggressor:   dict = field(default_factory=dict)      # aggressor edge -> (delay, full swing)
    swings:      dict = field(default_factory=dict)      # victim edge -> s
    windows:     dict = field(default_factory=dict)      # (edge, direction) -> (centre, width)
    searches:    dict = field(default_factory=dict)      # (edge, direction) -> Search
    search_errors: dict = field(default_factory=dict)    # (edge, direction) -> message
    convergence: list = field(default_factory=list)      # (variant, figure, nominal, rerun, error)
    floor:       float = 0.0                             # s, noise floor of the searches
    floor_source: str = ""
    states:      dict = field(default_factory=dict)      # use -> state text
    held:        dict = field(default_factory=dict)      # (role, level) -> held input state
    runs:        int = 0
    seconds:     float = 0.0


def glitch_setting(timing, state_values, level, edge, still, name):
    """Victim held at level, the aggressor switching on edge or held still."""
    victim_level, sides = state_values
    aggressor_from = 0.0 if edge == "rise" else timing.vdd
    ramp = timing.ramp("aggressor", edge, timing.lead)
    aggressor = timing.held("aggressor", dict(ramp)["aggressor_from"]) if still else ramp
    rail = 0.0 if level == "low" else timing.vdd
    values = (timing.held("victim", victim_level) + aggressor + sides
              + (("victim_level", rail), ("aggressor_level", aggressor_from)))
    return Setting(name, values, timing.lead + timing.settle, timing.step)


def quiet_setting(timing, edge, base, aggressor_input, name, aggressor_line=0.0):
    """The victim switching on edge with the aggressor's input held at aggressor_input,
    which holds its line at aggressor_line."""
    values = (timing.ramp("victim", edge, timing.lead) + timing.held("aggressor", aggressor_input)
              + tuple(base) + (("victim_level", 0.0 if edge == "rise" else timing.vdd),
                               ("aggressor_level", aggressor_line)))
    return Setting(name, values, timing.lead + timing.settle, timing.step)


def rail_of(wave):
    return float(wave["v(victim_receiver/a)"][0])


def half_time(wave, vector, vdd, what):
    found = crossings(wave["time"], wave[vector], vdd / 2.0)
    if not found:
        raise ReferenceCheckError(f"{what}: {vector} has no 50% crossing")
    return found[-1]


# ----------------------------------------------------------------------
# Models of a point
# ----------------------------------------------------------------------

@dataclass
class ModelResult:
    name:      str
    figures:   dict = field(default_factory=dict)       # figure -> value
    crossings: dict = field(default_factory=dict)       # figure -> count
    skews:     dict = field(default_factory=dict)       # figure -> s
    windows:   dict = field(default_factory=dict)       # (edge, direction) -> (centre, width)
    errors:    dict = field(default_factory=dict)       # glitch or (edge, direction) -> message
    runs:      int = 0                                   # engine runs of the evaluation
    seconds:   float = 0.0                               # s, processor time of the evaluation
    wall:      float = 0.0                               # s


MODEL_ERRORS = (ReferenceCheckError, ModelError, TransformError) + POINT_ERRORS
PARTS = ("glitch",) + tuple((edge, direction) for edge in EDGES for direction in DIRECTIONS)


def model_name(model):
    return "ABCD" if model == "ABCD" else f"{model}pi"


def chain_of(model, line):
    """chain(s) of a line model, the four-port chain matrix of the pair."""
    if model == "ABCD":
        return lambda s: pair_chain(line, s)
    return Ladder(line, model).chain


def point_setup(setup, victim, related):
    """A playback setup made the point's own: its victim, and TRANSITION at both drivers."""
    for role, part, short, pin_name in (("victim", setup.victim, victim, related),
                                        ("aggressor", setup.aggressor, *AGGRESSOR),
                                        ("receiver", setup.receiver, *RECEIVER)):
        if (part.short, part.related) != (short, pin_name):
            raise ReferenceCheckError(f"{setup.level}: the setup's {role} is {part.short} "
                                      f"{part.related}, not the point's {short} {pin_name}")
    return replace(setup, victim=replace(setup.victim, transition=TRANSITION),
                   aggressor=replace(setup.aggressor, transition=TRANSITION))


@dataclass(frozen=True)
class ModelJob:
    model: object             # "ABCD", or the sections of a ladder
    setup: object             # playback Setup of the point
    floor: float              # s, noise floor of the searches


def model_point(job):
    """Every figure of one line model at a point, from the one point evaluation.

    A search that fails keeps its message under its victim edge and aggressor
    direction while the other figures stand. A failed evaluation leaves no
    figure, so its message is kept under every part.
    """
    result = ModelResult(model_name(job.model))
    wall, cpu = time.monotonic(), time.process_time()
    try:
        side = StageSide(job.setup, chain_of(job.model, job.setup.line), result.name)
        found = evaluate(side, job.floor)
    except MODEL_ERRORS as error:
        result.errors = {part: str(error) for part in PARTS}
    else:
        result.figures = dict(found.figures)
        result.crossings = dict(found.crossings)
        result.skews = dict(found.skews)
        result.windows = dict(found.windows)
        result.errors = dict(found.errors)
        result.runs = found.runs
    result.seconds = time.process_time() - cpu
    result.wall = time.monotonic() - wall
    return result


def run_models(setups, references, workers, log=print):
    """{level: [ModelResult of each of MODELS]}, the evaluations in one pool."""
    start = time.monotonic()
    jobs = [ModelJob(model, setups[reference.level], reference.floor)
            for reference in references for model in MODELS]
    results = run_pool(jobs, workers, model_point)
    found = {}
    for job, result in zip(jobs, results):
        found.setdefault(job.setup.level, []).append(result)
    for level, results in found.items():
        log(f"{level}: models in {sum(result.seconds for result in results):.1f} s of "
            f"processor time, {sum(result.runs for result in results)} engine runs")
    log(f"models: {len(jobs)} evaluations, {time.monotonic() - start:.0f} s wall")
    return found


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

@dataclass
class Check:
    corner:     str
    vdd:        float
    load:       float
    table:      object
    references: list
    models:     dict                  # level -> [ModelResult]
    workers:    int
    seconds:    float
    ngspice:    str = ""
    sta:        str = ""


def figure_names():
    names = []
    for level in ("low", "high"):
        names += [f"glitch peak, victim {level}", f"glitch width, victim {level}"]
    names += [f"quiet delay, victim {edge}" for edge in EDGES]
    for edge in EDGES:
        for direction in DIRECTIONS:
            names += [f"{sense} delay, victim {edge}, aggressor {direction}" for sense in SENSES]
    return names


def case_of(figure):
    """(edge, direction) of a coupled-delay figure, None for the others."""
    words = figure.replace(",", "").split()
    if words[1] != "delay" or words[0] == "quiet":
        return None
    return words[3], words[5]


def reference_figures(reference):
    """figure -> (value, crossings, skew) of the reference."""
    found = {}
    for level in ("low", "high"):
        item = reference.glitches[level]
        found[f"glitch peak, victim {level}"] = (abs(item.peak), None, None)
        found[f"glitch width, victim {level}"] = (item.width, item.crossings, None)
    for edge in EDGES:
        delay, count = reference.quiet[edge]
        found[f"quiet delay, victim {edge}"] = (delay, count, None)
    for (edge, direction), result in reference.searches.items():
        for sense in SENSES:
            extremum = getattr(result, sense)
            found[f"{sense} delay, victim {edge}, aggressor {direction}"] = (
                extremum.delay, extremum.crossings, extremum.skew)
    return found


def model_error(result, figure):
    key = "glitch" if figure.startswith("glitch") else case_of(figure)
    if key is None:
        key = (figure.split()[-1], "same")
    return result.errors.get(key) or "no figure"


def allowed_fifth(figure, value):
    return peak_fifth(value) if figure.startswith("glitch peak") else time_fifth(value)


def held_states(setup):
    """(role, level) -> held input state, from the holders of the setup's parts."""
    return {(role, level): tuple(held_state(part, level))
            for role, part in (("victim", setup.victim), ("aggressor", setup.aggressor))
            for level in ("low", "high")}


def state_text(state):
    return " ".join(f"{name}={int(value)}" for name, value in state) or "none"


def prepare(kit, setup, bench, netlists, folder, log):
    """Design, OpenSTA paths and edited decks of one point, in the states of the setup's parts."""
    level, victim, vdd = setup.level, setup.victim, setup.vdd
    ties = tuple(victim.state)
    design = write_design(kit, setup.corner, level, victim.short, victim.related, ties,
                          setup.wire, setup.load, netlists, Path(folder) / "design")
    full = TRANSITION / slew_span(bench, "rise")
    if not math.isclose(full, TRANSITION / slew_span(bench, "fall")):
        raise ReferenceCheckError("rise and fall slew thresholds differ; one ramp serves both")
    senses = tuple(("victim", edge, victim.input_edge(edge)) for edge in EDGES)
    senses += tuple(("aggressor", edge, setup.aggressor.input_edge(edge)) for edge in EDGES)
    reference = Reference(level, victim.short, design, Timing(vdd, full, 0.0, full / STEPS, senses))
    reference.held = held_states(setup)

    # the victim path of each edge through OpenSTA
    for edge in EDGES:
        reference.input_edges[edge] = victim.input_edge(edge)
        report = victim_path(path_settings(design, victim.input_edge(edge)),
                             Path(folder) / f"sta_{edge}")
        reference.sta[edge] = report
        text = report.deck.read_text()
        decks = Path(folder) / "decks"
        decks.mkdir(parents=True, exist_ok=True)
        for variant, (factor, accuracy) in VARIANTS.items():
            path = decks / f"{edge}_{variant}.sp"
            path.write_text(edited(text, design, kit, factor * SECTIONS[level], accuracy, vdd,
                                   bench.temp))
            reference.decks[(edge, variant)] = str(path.resolve())
    slowest = max(report.arrival + SETTLE * report.receiver_slew for report in reference.sta.values())
    reference.timing = replace(reference.timing, settle=slowest * 1e-9 + SETTLE_PAD)
    reference.states = {
        "victim switching": state_text(ties),
        "victim held low": state_text(reference.held[("victim", "low")]),
        "victim held high": state_text(reference.held[("victim", "high")]),
        "aggressor held": state_text(reference.held[("aggressor", "low")]),
    }
    log(f"{level}: design and OpenSTA paths in {folder}, settle {reference.timing.settle * 1e12:.0f} ps")
    return reference


def base_jobs(reference, folder):
    """Glitches, noise floors and quiet delays of every deck variant, one run a job."""
    timing, vdd = reference.timing, reference.timing.vdd
    related = reference.design.related
    held = reference.held
    aggressor_low = vdd * int(dict(held[("aggressor", "low")])[AGGRESSOR[1]])
    aggressor_high = vdd * int(dict(held[("aggressor", "high")])[AGGRESSOR[1]])
    switching = tuple((side_parameter(name), vdd * int(level))
                      for name, level in reference.design.ties)
    jobs, keys = [], []
    for variant in VARIANTS:
        rerun = variant != "nominal"
        tight = replace(timing, step=timing.step / 2.0) if rerun else timing
        for level in ("low", "high"):
            state = sides_of(held[("victim", level)], related, vdd)
            edge = "rise" if level == "low" else "fall"
            runs = [("glitch", glitch_setting(tight, state, level, edge, False, f"glitch_{level}"))]
            if not rerun:
                runs.append(("noise", glitch_setting(tight, state, level, edge, True,
                                                     f"noise_{level}")))
            for kind, setting in runs:
                jobs.append(SessionJob(reference.decks[("rise", variant)],
                                       str(Path(folder) / variant / setting.name), (setting,),
                                       probes(reference.design), tolerant=rerun))
                keys.append((kind, level, variant))
        for edge in EDGES:
            setting = quiet_setting(tight, edge, switching, aggressor_low, f"quiet_{edge}")
            jobs.append(SessionJob(reference.decks[(edge, variant)],
                                   str(Path(folder) / variant / setting.name), (setting,),
                                   probes(reference.design), tolerant=rerun))
            keys.append(("quiet", edge, variant))
            if rerun:
                continue

            # the quiet delay with the aggressor held high, where an aggressor far off
            # in skew leaves it
            setting = quiet_setting(tight, edge, switching, aggressor_high, f"quiet_{edge}_high",
                                    vdd)
            jobs.append(SessionJob(reference.decks[(edge, variant)],
                                   str(Path(folder) / variant / setting.name), (setting,),
                                   probes(reference.design)))
            keys.append(("quiet_high", edge, variant))
    return jobs, keys


def take_base(reference, keys, results):
    """Figures of the base runs; a rerun that failed is kept with its error."""
    vdd = reference.timing.vdd
    quiet = {variant: {} for variant in RERUNS}
    glitches = {variant: {} for variant in RERUNS}
    failed = {}
    for (kind, which, variant), result in zip(keys, results):
        reference.runs += result.runs
        reference.seconds += result.seconds
        rerun = variant != "nominal"
        if result.errors:
            failed[(variant, kind, which)] = next(iter(result.errors.values()))
            continue
        wave = wave_of(result)
        what = f"{reference.level} {kind} {which}, {variant}"
        if kind == "glitch":
            found = glitch(wave["time"], wave["v(victim_receiver/a)"], rail_of(wave), what)
            if rerun:
                glitches[variant][which] = found
                continue
            reference.glitches[which] = found
            edge = "rise" if which == "low" else "fall"
            aggressor_half = reference.timing.lead
            delay = coupled_delay(wave["time"], wave["v(aggressor_receiver/a)"], aggressor_half,
                                  vdd, edge, f"{what}, aggressor").delay
            swing = full_swing(wave["time"], wave["v(aggressor_receiver/a)"], vdd, edge,
                               what=f"{what}, aggressor")
            reference.aggressor[edge] = (delay, swing)
        elif kind == "noise":
            value = wave["v(victim_receiver/a)"]
            reference.noise[which] = float(np.max(np.abs(value - value[0])))
        elif kind == "quiet_high":
            reference.quiet_high[which] = receiver_delay(wave, reference.timing.lead, vdd, which,
                                                         what)
        else:
            edge = which
            half = reference.timing.lead
            delay, count = receiver_delay(wave, half, vdd, edge, what)
            if rerun:
                quiet[variant][edge] = (delay, count)
                continue
            reference.quiet[edge] = (delay, count)
            reference.swings[edge] = full_swing(wave["time"], wave["v(victim_receiver/a)"], vdd,
                                                edge, what=what)
            output = probes(reference.design)[1]
            reference.wire_delay[edge] = (half_time(wave, "v(victim_receiver/a)", vdd, what)
                                          - half_time(wave, output, vdd, what))

    # The quiet delay's move sets the search's noise floor, from the plan's
    # converged deck where it ran, else from the doubled deck, else the step.
    reference.floor, reference.floor_source = timing_floor(reference, quiet)
    for variant in RERUNS:
        for level in ("low", "high"):
            nominal, rerun = reference.glitches[level], glitches[variant].get(level)
            error = failed.get((variant, "glitch", level), "")
            reference.convergence.append((variant, f"glitch peak, victim {level}",
                                          abs(nominal.peak), abs(rerun.peak) if rerun else None,
                                          error))
            reference.convergence.append((variant, f"glitch width, victim {level}",
                                          nominal.width, rerun.width if rerun else None, error))
        for edge in EDGES:
            rerun = quiet[variant].get(edge)
            reference.convergence.append((variant, f"quiet delay, victim {edge}",
                                          reference.quiet[edge][0],
                                          rerun[0] if rerun else None,
                                          failed.get((variant, "quiet", edge), "")))


def timing_floor(reference, quiet):
    for variant in RERUNS:
        moves = [abs(reference.quiet[edge][0] - quiet[variant][edge][0])
                 for edge in EDGES if edge in quiet[variant]]
        if moves:
            return max(moves), "quiet delay's move on the converged deck"
    return reference.timing.step, "maximum step, no converged quiet delay run finished"


def search_jobs(reference, folder):
    """One skew search for each victim edge and aggressor direction."""
    vdd = reference.timing.vdd
    switching = tuple((side_parameter(name), vdd * int(level))
                      for name, level in reference.design.ties)
    jobs, keys = [], []
    for edge in EDGES:
        for direction in DIRECTIONS:
            other = aggressor_edge(edge, direction)
            delay, swing = reference.aggressor[other]
            centre, width = skew_window(reference.quiet[edge][0], delay, reference.swings[edge],
                                        swing)
            reference.windows[(edge, direction)] = (centre, width)
            name = f"reference, {reference.level}, victim {edge}, aggressor {direction}"
            jobs.append(SearchJob(reference.decks[(edge, "nominal")],
                                  str(Path(folder) / "search" / f"{edge}_{direction}"), name, edge,
                                  direction, reference.timing, switching, centre, width,
                                  search_quiet(reference, edge, other), reference.floor,
                                  probes(reference.design)))
            keys.append((edge, direction))
    return jobs, keys


def search_quiet(reference, edge, other):
    """(early, late) quiet delays of a search: the aggressor's line at its final level where
    it switched long before the victim, at its first level where it switches long after."""
    low, high = reference.quiet[edge][0], reference.quiet_high[edge][0]
    return (high, low) if other == "rise" else (low, high)


def extremum_jobs(reference, folder):
    """The rerun decks at the skews where the search found each extremum."""
    vdd = reference.timing.vdd
    switching = tuple((side_parameter(name), vdd * int(level))
                      for name, level in reference.design.ties)
    timing = replace(reference.timing, step=reference.timing.step / 2.0)
    jobs, keys = [], []
    for variant in RERUNS:
        for (edge, direction), found in reference.searches.items():
            for sense in SENSES:
                extremum = getattr(found, sense)
                setting, half = coupled_setting(timing, edge, direction, extremum.skew, switching,
                                                f"{edge}_{direction}_{sense}")
                jobs.append(SessionJob(reference.decks[(edge, variant)],
                                       str(Path(folder) / variant / setting.name), (setting,),
                                       probes(reference.design), tolerant=True))
                keys.append((variant, edge, direction, sense, half))
    return jobs, keys


def take_extrema(reference, keys, results):
    vdd = reference.timing.vdd
    for (variant, edge, direction, sense, half), result in zip(keys, results):
        reference.runs += result.runs
        reference.seconds += result.seconds
        name = f"{sense} delay, victim {edge}, aggressor {direction}"
        nominal = getattr(reference.searches[(edge, direction)], sense).delay
        if result.errors:
            reference.convergence.append((variant, name, nominal, None,
                                          next(iter(result.errors.values()))))
            continue
        delay, _ = receiver_delay(wave_of(result), half, vdd, edge,
                                  f"{reference.level} {name}, {variant}")
        reference.convergence.append((variant, name, nominal, delay, ""))


def converged_within(figure, nominal, converged):
    return converged is not None and abs(converged - nominal) < allowed_fifth(figure, nominal)


def convergence_failures(reference):
    found = []
    for variant, figure, nominal, converged, error in reference.convergence:
        if variant != "converged":
            continue
        if converged is None:
            found.append(f"{reference.level}: {figure}: converged run failed ({error})")
        elif not converged_within(figure, nominal, converged):
            found.append(f"{reference.level}: {figure} moves "
                         f"{abs(converged - nominal) * scale(figure):.3f} {unit(figure)} with the "
                         f"sections doubled, the step halved and the tolerances tightened, past a "
                         f"fifth of its budget")
    return found


def scale(figure):
    return 1e3 if figure.startswith("glitch peak") else 1e12


def unit(figure):
    return "mV" if figure.startswith("glitch peak") else "ps"


def path_rows(reference):
    """(edge, ngspice arrival, OpenSTA arrival, ngspice wire, OpenSTA wire) of the quiet path."""
    return [(edge, reference.quiet[edge][0], reference.sta[edge].arrival * 1e-9,
             reference.wire_delay[edge], reference.sta[edge].wire_delay * 1e-9)
            for edge in EDGES]


def path_failures(reference):
    found = []
    for edge, arrival, sta_arrival, wire, sta_wire in path_rows(reference):
        if not abs(arrival - sta_arrival) <= PATH_LIMIT * abs(sta_arrival):
            found.append(f"{reference.level}: quiet path, victim {edge}: ngspice arrival "
                         f"{arrival * 1e12:.2f} ps against OpenSTA's {sta_arrival * 1e12:.2f} ps, "
                         f"past {100 * PATH_LIMIT:g}%")
        if reference.level == "global" and not wire_agrees(wire, sta_wire):
            found.append(f"{reference.level}: wire delay, victim {edge}: ngspice "
                         f"{wire * 1e12:.3f} ps against report_checks {sta_wire * 1e12:.3f} ps")
    return found


def wire_agrees(ngspice, sta):
    """Within the timed-path limit of OpenSTA's value or WIRE_FLOOR, the larger."""
    return abs(ngspice - sta) <= max(PATH_LIMIT * abs(sta), WIRE_FLOOR)


def phase(references, make_jobs, function, workers, runs):
    """The jobs of every point in one pool, and (reference, labels, results) of each point."""
    jobs, owners = [], []
    for reference in references:
        found, labels = make_jobs(reference, Path(runs) / reference.level)
        jobs += found
        owners.append((reference, labels, len(found)))
    results = run_pool(jobs, workers, function)
    start = 0
    for reference, labels, count in owners:
        yield reference, labels, results[start:start + count]
        start += count


def load_setup(corner, level, victim, related, netlists, stages, drivers, table_path,
               library_root=Path("lib")):
    """The playback setup of a point, with its stage tables and holders."""
    setup = setup_of(corner, level, Path(netlists), Path(stages), Path(drivers), table_path,
                     Path(library_root))
    return point_setup(setup, victim, related)


def run_check(corner=CORNER, drivers=Path("build/drivers"), netlists=Path("build/extracted"),
              table_path=None, workers=2, runs=RUNS, points=POINTS, log=print,
              stages=Path("build/stages")):
    start = time.monotonic()
    kit = Kit()
    table_path = Path(table_path or Path("build/wires") / f"{corner}.toml")
    table = read_table(table_path)
    if table.corner != corner:
        raise ReferenceCheckError(f"wire table is of corner {table.corner}, not {corner}")
    setups = {level: load_setup(corner, level, victim, related, netlists, stages, drivers,
                                table_path)
              for level, victim, related in points}
    bench = condition_of(corner, kit)
    references = [prepare(kit, setups[level], bench, netlists, Path(runs) / level, log)
                  for level, _, _ in points]

    # glitches, noise floors and quiet delays, nominal and converged
    for reference, labels, results in phase(references, base_jobs, run_session, workers, runs):
        take_base(reference, labels, results)
    log(f"base runs: {sum(reference.runs for reference in references)} ngspice runs, "
        f"{time.monotonic() - start:.0f} s wall")

    # skew searches, one ngspice process each
    for reference, labels, results in phase(references, search_jobs, run_search, workers, runs):
        for label, result in zip(labels, results):
            if result.found is None:
                reference.search_errors[label] = result.error
            else:
                reference.searches[label] = result.found
            reference.runs += result.runs
            reference.seconds += result.seconds
    log(f"searches: {sum(reference.runs for reference in references)} ngspice runs so far, "
        f"{time.monotonic() - start:.0f} s wall")

    # convergence at the extrema found
    for reference, labels, results in phase(references, extremum_jobs, run_session, workers,
                                            runs):
        take_extrema(reference, labels, results)
    log(f"convergence: {sum(reference.runs for reference in references)} ngspice runs in all, "
        f"{time.monotonic() - start:.0f} s wall")

    # models at the same points, each with the reference's noise floor
    found_models = run_models(setups, references, workers, log)
    first = next(iter(setups.values()))
    return Check(corner, first.vdd, first.load, table, references, found_models, workers,
                 time.monotonic() - start, ngspice_version(),
                 tool_version(["sta", "-version"], ""))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def shown(figure, value):
    return f"{value * scale(figure):.2f}"


def markdown(check, run):
    references = check.references
    runs = sum(reference.runs for reference in references)
    seconds = sum(reference.seconds for reference in references)
    results = [result for found in check.models.values() for result in found]
    evaluations, engine_runs = len(results), sum(result.runs for result in results)
    model_seconds = sum(result.seconds for result in results)
    lines = [
        "# Transistor-level reference",
        "",
        f"This page is generated by `{run['command']}`, which rewrites it whole. It gives the "
        f"transistor-level reference at {check.corner} at one point per length, each at the "
        "minimum spacing of its level, and sets the models beside it. There is one point per "
        "length and none of the validation set, so the comparison is a first look that is "
        "reported and gates nothing.",
        "",
        "## 1. Method",
        "",
        "Each point is a small design of the victim driver, the victim net and its inv_1 "
        "receiver, and the buf_8 aggressor, its net and its inv_1 receiver. Each receiver output "
        f"carries the A pin capacitance of inv_1 from the committed library "
        f"({check.load * 1e15:.3f} fF). coxtalk writes its Verilog netlist and a SPEF in which "
        f"each net is a chain of {SEGMENTS} RC segments with coupling capacitors between facing "
        "nodes. OpenSTA reads the committed Liberty of the corner, merged into one library, the "
        "netlist and the SPEF. It times the victim path with report_checks, reports the driver "
        "arc with report_dcalc, and writes the victim path deck with write_path_spice against a "
        "stub subcircuit file in the kit's port order.",
        "",
        "The deck is then edited. The victim net's parasitic block is replaced whole by the "
        f"coupled line of the project's netlist writer ({SECTIONS['local']}, "
        f"{SECTIONS['intermediate']} and {SECTIONS['global']} RLC sections with K elements at "
        "the three levels), and the aggressor driver with its input source, the aggressor "
        "conductor and its receiver are added. The extracted netlists replace the stubs, and "
        "every net without parasitics is joined by 1 ohm in place of the deck's 0.1 mohm. The "
        "inputs are straight ramps whose slew thresholds lie the input transition apart, "
        f"{TRANSITION * 1e9:g} ns at both drivers, and the maximum step is a hundredth of the "
        "ramp's full swing. The decks run at "
        + ", ".join(f"{name} {value:g}" for name, value in REFERENCE_ACCURACY.items())
        + ", and the converged deck at a tenth of reltol, abstol and chgtol. Tighter settings "
        "stopped runs of two extracted cells with a timestep too small at a ramp corner or "
        "failed the operating point (*coxtalk design review*, row P17). A held input's ramp "
        "corners lie after the run ends, because corners inside it stopped runs in the same "
        "way.",
        "",
        "A glitch is run with the victim's inputs held in the weakest state of its level and "
        "the aggressor switching in its fastest side state. A quiet delay is run with the "
        "aggressor held low, and the same run gives the quiet path against OpenSTA. The skews "
        "of each victim edge and aggressor direction run in one ngspice process held open, "
        "each with alterparam and reset. The skew window is centred on the victim's quiet "
        "delay less the aggressor's delay in the glitch run of its edge, and it is as wide as "
        "both full swings at the receiver inputs. The search of the models runs on it (7 "
        "coarse skews, golden-section or bisection steps to a quarter of the limit, and a move "
        "of half a width where an extremum lies at an end). Every figure is measured at the "
        "receiver input pin, a coupled delay to its last 50% crossing.",
        "",
        "The models are the stepped engine of architecture section 5.4 on the ABCD line and on "
        "the 2π, 4π and 8π ladders. Every cell at the four ports of the line is its "
        "current-source stage model of section 5.3, with the DC current and charge tables of "
        "build/stages: the victim and aggressor drivers at the near ends, and an inv_1 receiver "
        "at each far end with the same A pin load on its output. A held driver is its stage "
        "with the inputs in the state of its holder, given in section 3, and a switching driver "
        "takes the same input ramp as the reference. Each model takes its own glitches and "
        "quiet delays, sets and searches its own windows in the same way with the reference's "
        "noise floor, and is compared at its own extrema.",
        "",
        *run_head(run),
        f"| OpenSTA | {check.sta} |",
        f"| ngspice runs | {runs} runs, {seconds:.1f} s inside ngspice (sessions, model loads "
        f"included), on {check.workers} workers, {check.seconds:.0f} s wall in all |",
        f"| model evaluations | {evaluations} evaluations, {engine_runs} engine runs, "
        f"{model_seconds:.1f} s of processor time, on the same workers |",
        f"| wire table | build/wires/{check.corner}.toml, Magic style {check.table.style} |",
        "",
        "## 3. Points",
        "",
        "The points and the states of their cells are given in the table below.",
        "",
        "| level | length (um) | victim | victim switching | victim held low | victim held high "
        "| aggressor held | settle (ps) | runs | seconds in ngspice |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for reference in references:
        states = reference.states
        lines.append(f"| {reference.level} | {reference.design.wire.length_um:g} "
                     f"| {reference.victim} | {states['victim switching']} "
                     f"| {states['victim held low']} | {states['victim held high']} "
                     f"| {states['aggressor held']} | {reference.timing.settle * 1e12:.0f} "
                     f"| {reference.runs} | {reference.seconds:.1f} |")
    lines += [
        "",
        "## 4. Quiet path against OpenSTA",
        "",
        "The edited deck with the aggressor held low is run for each victim edge, and its "
        "arrival, from the victim driver's input at 50% to the receiver input at 50%, must lie "
        f"within {100 * PATH_LIMIT:g}% of OpenSTA's arrival at the same pins. At 4000 um the "
        "wire delay of report_checks, the delay of the receiver's input row, is set beside the "
        "driver-pin-to-receiver-pin delay of the same run, within "
        f"{100 * PATH_LIMIT:g}% or {WIRE_FLOOR * 1e12:g} ps. report_dcalc's effective "
        "capacitance and pi model of the driver arc are given with each.",
        "",
        "| level | victim edge | ngspice arrival (ps) | OpenSTA arrival (ps) | difference "
        "| ngspice wire (ps) | report_checks wire (ps) | Ceff (fF) | C2, Rpi, C1 (fF, ohm, fF) "
        "| result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for reference in references:
        missed = path_failures(reference)
        for edge, arrival, sta_arrival, wire, sta_wire in path_rows(reference):
            report = reference.sta[edge]
            c2, rpi, c1 = report.pi_model
            failed = [item for item in missed if f"victim {edge}:" in item]
            lines.append(f"| {reference.level} | {edge} | {arrival * 1e12:.2f} "
                         f"| {sta_arrival * 1e12:.2f} "
                         f"| {100 * (arrival - sta_arrival) / sta_arrival:+.1f}% "
                         f"| {wire * 1e12:.3f} | {sta_wire * 1e12:.3f} "
                         f"| {report.ceff * 1e3:.3f} "
                         f"| {c2 * 1e3:.3f}, {rpi * 1e3:.1f}, {c1 * 1e3:.3f} "
                         f"| {'FAIL' if failed else 'pass'} |")
    lines += [
        "",
        "## 5. Convergence",
        "",
        "Each point is run again on the converged deck, with twice the sections, half the "
        "maximum step, and reltol, abstol and chgtol divided by ten, at the glitches, the quiet "
        "delays and the skews where the search found each extremum. Every figure must move by "
        "less than a fifth of its budget (3 mV, or a fifth of 5% or 2 ps), as the table below "
        "gives.",
        "",
        "| level | deck | figure | nominal | rerun | move | allowed | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    run_failures = []
    for reference in references:
        for variant, figure, nominal, rerun, error in reference.convergence:
            allowed = allowed_fifth(figure, nominal)
            if rerun is None:
                lines.append(f"| {reference.level} | {variant} | {figure} ({unit(figure)}) "
                             f"| {shown(figure, nominal)} | run failed | | "
                             f"{allowed * scale(figure):.3f} | FAIL |")
                run_failures.append((reference.level, variant, figure, error))
                continue
            lines.append(f"| {reference.level} | {variant} | {figure} ({unit(figure)}) "
                         f"| {shown(figure, nominal)} | {shown(figure, rerun)} "
                         f"| {abs(rerun - nominal) * scale(figure):.3f} "
                         f"| {allowed * scale(figure):.3f} "
                         f"| {'pass' if converged_within(figure, nominal, rerun) else 'FAIL'} |")
    if run_failures:
        lines += ["", "The reruns that failed are given in the table below with ngspice's own "
                  "words.", "", "| level | deck | figure | failure |", "|---|---|---|---|"]
        for level, variant, figure, error in run_failures:
            reason = error.split(": ", 1)[-1].split(" (log")[0]
            lines.append(f"| {level} | {variant} | {figure} | {reason} |")
    lines += ["", "The noise floor of each point's searches is given in the table below.", "",
              "| level | floor (ps) | from |", "|---|---|---|"]
    for reference in references:
        lines.append(f"| {reference.level} | {reference.floor * 1e12:.3f} "
                     f"| {reference.floor_source} |")
    lines += [
        "",
        "## 6. Skew windows",
        "",
        "An extremum at an end of its window is no interaction where it lies within the noise "
        "floor of the quiet delay. At the low end the aggressor has switched long before the "
        "victim and holds its line at its final level, and at the high end at its first level, "
        "so each end is judged against the quiet delay with the aggressor held at that level. "
        "Both quiet delays are given in the table below.",
        "",
        "| level | victim edge | aggressor held low (ps) | aggressor held high (ps) |",
        "|---|---|---|---|",
        *[f"| {reference.level} | {edge} | {reference.quiet[edge][0] * 1e12:.2f} "
          f"| {reference.quiet_high[edge][0] * 1e12:.2f} |"
          for reference in references for edge in EDGES],
        "",
        "The window of each victim edge and aggressor direction, with the skew and crossing "
        "count of each extremum, is given in the table below. A skew is the aggressor's input "
        "50% less the victim's.",
        "",
        "| level | victim edge | aggressor | centre (ps) | window (ps) | searched ends (ps) "
        "| least (ps) | skew | crossings | greatest (ps) | skew | crossings | probes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for reference in references:
        for (edge, direction), found in reference.searches.items():
            centre, width = reference.windows[(edge, direction)]
            least, greatest = found.least, found.greatest
            ends = sorted({least.window, greatest.window})
            text = "; ".join(f"{low * 1e12:.1f} to {high * 1e12:.1f}" for low, high in ends)
            lines.append(f"| {reference.level} | {edge} | {direction} | {centre * 1e12:.1f} "
                         f"| {width * 1e12:.1f} | {text} | {least.delay * 1e12:.2f} "
                         f"| {least.skew * 1e12:.1f} | {least.crossings} "
                         f"| {greatest.delay * 1e12:.2f} | {greatest.skew * 1e12:.1f} "
                         f"| {greatest.crossings} | {len(found.probes)} |")
    failed = [(reference.level, key, message) for reference in references
              for key, message in reference.search_errors.items()]
    if failed:
        lines += ["", "The searches of the reference that ended without an extremum are given "
                  "in the table below, each with its window.", "",
                  "| level | victim edge | aggressor | centre (ps) | window (ps) | error |",
                  "|---|---|---|---|---|---|"]
        for level, (edge, direction), message in failed:
            reference = next(item for item in references if item.level == level)
            centre, width = reference.windows[(edge, direction)]
            lines.append(f"| {level} | {edge} | {direction} | {centre * 1e12:.1f} "
                         f"| {width * 1e12:.1f} | {message} |")
    lines += [
        "",
        "## 7. Models against the reference",
        "",
        "Each figure of each model is set beside the reference in the table below, with its "
        "budget (15 mV for a peak, 5% or 2 ps, the larger, for a width or a delay) and the share "
        "of the budget that the difference takes. The crossing counts are the model's and the "
        "reference's. A glitch width is judged where the reference peak is at least ten times "
        "the noise floor of the same deck with the aggressor held still.",
        "",
        "| level | figure | reference | model | value | difference | share | crossings |",
        "|---|---|---|---|---|---|---|---|",
    ]
    flagged = []
    for reference in references:
        figures = reference_figures(reference)
        for result in check.models[reference.level]:
            for figure in figure_names():
                if figure not in figures:
                    error = reference.search_errors.get(case_of(figure), "no figure")
                    lines.append(f"| {reference.level} | {figure} ({unit(figure)}) "
                                 f"| search failed | {result.name} "
                                 f"| {shown(figure, result.figures[figure]) if figure in result.figures else ''} "
                                 f"| | | |")
                    continue
                value, count, _ = figures[figure]
                if figure not in result.figures:
                    lines.append(f"| {reference.level} | {figure} ({unit(figure)}) "
                                 f"| {shown(figure, value)} | {result.name} | failed | | | |")
                    flagged.append(f"{reference.level}, {result.name}, {figure}: no figure "
                                   f"({model_error(result, figure)})")
                    continue
                model = result.figures[figure]
                share = abs(model - value) / budget_of(figure, value)
                counts = f"{result.crossings.get(figure, '')}, {count}" if count is not None else ""
                lines.append(f"| {reference.level} | {figure} ({unit(figure)}) "
                             f"| {shown(figure, value)} | {result.name} | {shown(figure, model)} "
                             f"| {shown(figure, model - value)} | {100 * share:.0f}% | {counts} |")
                if share > 0.5:
                    flagged.append(f"{reference.level}, {result.name}, {figure}: "
                                   f"{100 * share:.0f}% of its budget")
    errors = [(reference.level, result.name, key, message) for reference in references
              for result in check.models[reference.level] for key, message in result.errors.items()]
    if errors:
        lines += ["", "The model parts whose figures could not be taken are given in the table "
                  "below with their errors.", "",
                  "| level | model | part | error |", "|---|---|---|---|"]
        for level, name, key, message in errors:
            part = key if isinstance(key, str) else f"victim {key[0]}, aggressor {key[1]}"
            lines.append(f"| {level} | {name} | {part} | {message} |")
    lines += [
        "",
        "The noise floor of each glitch, its peak over the floor and whether its width is "
        "judged are given in the table below.",
        "",
        "| level | victim held | peak (mV) | noise floor (uV) | peak over floor | width judged |",
        "|---|---|---|---|---|---|",
    ]
    for reference in references:
        for level in ("low", "high"):
            peak = abs(reference.glitches[level].peak)
            noise = reference.noise[level]
            ratio = f"{peak / noise:.3g}" if noise > 0 else "no deviation written"
            judged = noise == 0 or peak >= WIDTH_FLOOR * noise
            lines.append(f"| {reference.level} | {level} | {peak * 1e3:.2f} | {noise * 1e6:.3g} "
                         f"| {ratio} | {'yes' if judged else 'no'} |")
    lines += [
        "",
        "## 8. Cost of a model evaluation",
        "",
        "A model's full evaluation of a point takes both glitches, the quiet delays with the "
        "aggressor held low and high, and the least and greatest delay of each victim edge and "
        "aggressor direction with its search, from the line's kernels on. Each evaluation runs "
        "in one worker process on one core, and its processor seconds are set beside the "
        "seconds inside ngspice of the reference of the same point (section 3) in the table "
        "below. The share is the first over the second, and its target is 1%. The wall seconds "
        "were taken on a machine shared with other work.",
        "",
        "| level | model | engine runs | evaluation (s, CPU) | evaluation (s, wall) "
        "| reference in ngspice (s) | share |",
        "|---|---|---|---|---|---|---|",
    ]
    for reference in references:
        for result in check.models[reference.level]:
            share = (f"{100 * result.seconds / reference.seconds:.1f}%"
                     if reference.seconds > 0 else "no reference seconds")
            lines.append(f"| {reference.level} | {result.name} | {result.runs} "
                         f"| {result.seconds:.1f} | {result.wall:.1f} "
                         f"| {reference.seconds:.1f} | {share} |")
    lines += ["", "## 9. Figures over half their budget", ""]
    if flagged:
        lines.append("The figures below take more than half of their budget.")
        lines.append("")
        lines += [f"- {item}" for item in flagged]
    else:
        lines.append("No figure takes more than half of its budget.")
    return "\n".join(lines) + "\n", flagged


def read_run(path):
    """(Check, run record) of an earlier run's check.pickle."""
    try:
        with open(path, "rb") as stream:
            found = pickle.load(stream)
    except (OSError, pickle.UnpicklingError, EOFError) as error:
        raise ReferenceCheckError(f"{path}: no run of the check can be read ({error})") from None
    if not (isinstance(found, tuple) and len(found) == 2 and isinstance(found[0], Check)
            and isinstance(found[1], dict)):
        raise ReferenceCheckError(f"{path}: not a run of the check")
    return found


def failures(check):
    found = []
    for reference in check.references:
        found += path_failures(reference)
        found += convergence_failures(reference)
        found += [f"{reference.level}: reference search failed: {message}"
                  for message in reference.search_errors.values()]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.reference_check",
                                     description="transistor-level victim path against the models")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--drivers", default="build/drivers")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--stages", default="build/stages")
    parser.add_argument("--table", help="wire table (default build/wires/CORNER.toml)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--doc", help="write the datasheet page here")
    parser.add_argument("--page", metavar="RUN",
                        help="write the page again from the check.pickle of an earlier run, "
                             "running nothing")
    arguments = parser.parse_args(argv)
    command = ("python -m coxtalk.reference_check" + f" --workers {arguments.workers}"
               + (f" --doc {arguments.doc}" if arguments.doc else ""))
    try:
        if arguments.page:
            check, record = read_run(Path(arguments.page))
        else:
            record = run_record(command)
            check = run_check(arguments.corner, Path(arguments.drivers), Path(arguments.netlists),
                              arguments.table, arguments.workers, Path(arguments.runs),
                              stages=Path(arguments.stages))
            with open(Path(arguments.runs) / "check.pickle", "wb") as stream:
                pickle.dump((check, record), stream)
        text, flagged = markdown(check, record)
    except ERRORS as error:
        print(f"reference check: {error}", file=sys.stderr)
        return 2
    if arguments.doc:
        Path(arguments.doc).write_text(text)
    found = failures(check)
    for failure in found:
        print(f"FAIL {failure}")
    for item in flagged:
        print(f"OVER HALF {item}")
    return 1 if found else 0


if __name__ == "__main__":
    # Run from the imported module, so that a pickled run names its classes there and
    # not in __main__.
    from coxtalk.reference_check import main as module_main
    sys.exit(module_main())
