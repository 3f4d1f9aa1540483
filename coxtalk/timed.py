# ----------------------------------------------------------------------
# timed.py  Timed paths and table entries against ngspice
# ----------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .extract import ExtractError, netlist_ports
from .grid import GridError, bilinear
from .libread import (CAPACITANCE_SCALE, LibertyError, capacitance_unit, cell_pin, load,
                      number_of, own_table, read_header)
from .liberty import LibertyWriteError, merge_written
from .measure import MeasureError, crossings, read_wrdata
from .runs import RunError, fresh_folder, run_batch, run_deck
from .stimulus import ACCURACY, DECKS, Condition, full_swing, slew_span, thresholds

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "timed_path.tcl"

# limits of issue 1
PATH_PCT  = 10.0
ENTRY_PCT = 5.0
ENTRY_PS  = 2.0

# transient bounds
T0_NS          = 0.02
SETTLE_NS      = 1.5
MAX_SETTLE_NS  = 20.0            # bounds a run's step count before it runs
STEPS_PER_EDGE = 100
MAX_STEP_NS    = 0.002

INPUT, OUTPUT, TOP = "din", "dout", "timed"
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
TIES        = {"0": ("1'b0", "0"), "1": ("1'b1", "vpwr")}
EDGE_MARKS  = {"^": "rise", "v": "fall"}
LIBRARY     = "sky130_fd_sc_hd"


class TimedError(Exception):
    pass


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str                    # short name, such as inv_1
    pins: tuple                  # ((pin, net), ...); net "0" or "1" ties an input


@dataclass(frozen=True)
class TimedPath:
    name:      str
    instances: tuple
    wires:     tuple = ()        # ((net, pF), ...) lumped on the net


def read_path(path_file):
    """A timed path from its TOML file."""
    path_file = Path(path_file)
    if not path_file.is_file():
        raise TimedError(f"path file {path_file} not found")
    try:
        data = tomllib.loads(path_file.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TimedError(f"{path_file}: {error}") from None

    unknown = set(data) - {"name", "instance", "wire"}
    if unknown:
        raise TimedError(f"{path_file}: unknown keys {sorted(unknown)}")
    instances = []
    for number, entry in enumerate(data.get("instance", [])):
        if set(entry) != {"name", "cell", "pins"} or not isinstance(entry["pins"], dict):
            raise TimedError(f"{path_file}: instance {number} needs exactly name, cell and pins")
        pins = tuple((str(pin), str(net)) for pin, net in entry["pins"].items())
        instances.append(Instance(name=str(entry["name"]), cell=str(entry["cell"]), pins=pins))
    wires = []
    for net, value in data.get("wire", {}).items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise TimedError(f"{path_file}: wire on {net} must be a positive capacitance in pF")
        wires.append((str(net), float(value)))
    path = TimedPath(name=str(data.get("name", path_file.stem)), instances=tuple(instances),
                     wires=tuple(wires))
    check_path(path, path_file)
    return path


def nets_of(path):
    return {net for instance in path.instances for _, net in instance.pins if net not in TIES}


def check_path(path, where):
    if not path.instances:
        raise TimedError(f"{where}: no instance")
    names = [instance.name for instance in path.instances]
    if len(set(names)) != len(names):
        raise TimedError(f"{where}: an instance name is given twice")
    nets = nets_of(path)
    for port in (INPUT, OUTPUT):
        if port not in nets:
            raise TimedError(f"{where}: no pin is on port {port}")
    for net, _ in path.wires:
        if net not in nets:
            raise TimedError(f"{where}: wire on {net}, which no pin is on")
    for instance in path.instances:
        for pin, net in instance.pins:
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net) and net not in TIES:
                raise TimedError(f"{where}: {instance.name}/{pin} net {net!r} is not a plain name")


# ----------------------------------------------------------------------
# Verilog and OpenSTA
# ----------------------------------------------------------------------

def verilog_text(path):
    nets = sorted(nets_of(path) - {INPUT, OUTPUT})
    lines = [f"module {TOP} ({INPUT}, {OUTPUT});", f"  input {INPUT};", f"  output {OUTPUT};"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for instance in path.instances:
        pins = ", ".join(f".{pin}({TIES[net][0] if net in TIES else net})"
                         for pin, net in instance.pins)
        lines.append(f"  {LIBRARY}__{instance.cell} {instance.name} ({pins});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def library_files(folder):
    """The written files of a library folder with those in its held/, which keep every table
    of a cell whose arcs the library leaves out, a held file standing in for a written one."""
    folder = Path(folder)
    files = {lib.name: lib for lib in folder.glob("*.lib")}
    files.update({lib.name: lib for lib in (folder / "held").glob("*.lib")})
    if not files:
        raise TimedError(f"no Liberty file in {folder}")
    return [files[name] for name in sorted(files)]


def merged_library(libs, folder):
    """The written files merged into one library, as OpenSTA reads them."""
    libs = [Path(lib) for lib in libs]
    if not libs:
        raise TimedError("no Liberty file given")
    try:
        text = merge_written([str(lib) for lib in libs], read_header(libs[0]).library)
    except (LibertyError, LibertyWriteError) as error:
        raise TimedError(f"libraries cannot be merged: {error}") from None
    merged = Path(folder) / "merged.lib"
    merged.write_text(text)
    return merged


def tcl_word(value):
    text = str(value)
    if not text or re.search(r"[{}\\\s\[\]$\"]", text):
        raise TimedError(f"{text!r} cannot be passed to Tcl")
    return text


def parse_arrival(text):
    """(arrival ns, output edge) of the one path that report_checks printed."""
    if not text.strip():
        raise TimedError("sta printed nothing")
    for line in text.splitlines():
        if re.search(r"\b(Warning|Error)\b", line):
            raise TimedError(f"sta reported a problem: {line.strip()!r}")
    if text.count("Startpoint:") != 1:
        raise TimedError(f"report_checks printed {text.count('Startpoint:')} paths instead of one")
    arrival = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, re.MULTILINE)
    if len(arrival) != 1:
        raise TimedError("report_checks has no single data arrival time")
    end = re.findall(rf"^.*\s(-?\d+\.\d+)\s+([\^v])\s+{OUTPUT} \(out\)\s*$", text, re.MULTILINE)
    if len(end) != 1:
        raise TimedError(f"report_checks has no single row for port {OUTPUT}")
    if abs(float(end[0][0]) - float(arrival[0])) > 1e-9:
        raise TimedError(f"the {OUTPUT} row ({end[0][0]}) disagrees with the data arrival time "
                         f"({arrival[0]})")
    return float(arrival[0]), EDGE_MARKS[end[0][1]]


def sta_arrival(path, libs, edge, transition, folder):
    """OpenSTA's arrival at the output port for an input edge of the given transition."""
    if edge not in ("rise", "fall"):
        raise TimedError(f"edge {edge!r} is neither rise nor fall")
    if not transition > 0:
        raise TimedError(f"transition {transition!r} ns is not positive")
    program = shutil.which("sta")
    if program is None:
        raise TimedError("sta is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "sta.log"
    log.unlink(missing_ok=True)

    merged = merged_library(libs, folder)
    verilog = folder / f"{TOP}.v"
    verilog.write_text(verilog_text(path))
    wires = " ".join(f"{tcl_word(net)} {value:.9g}" for net, value in path.wires)
    settings = {"liberty": tcl_word(merged), "verilog": tcl_word(verilog), "top": TOP,
                "input_port": INPUT, "output_port": OUTPUT, "edge": edge,
                "transition": f"{transition:.9g}", "wires": "{" + wires + "}"}
    lines = [f"set {name} {value}" for name, value in settings.items()]
    wrapper = folder / "wrapper.tcl"
    wrapper.write_text("\n".join(lines + [f"source {tcl_word(SCRIPT)}"]) + "\n")

    with open(log, "w") as stream:
        status = subprocess.run([program, "-no_init", "-no_splash", "-exit", wrapper.name],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise TimedError(f"sta failed (exit {status}), log {log}")
    try:
        return parse_arrival(text)
    except TimedError as error:
        raise TimedError(f"{error} (log {log})") from None


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def corner_of(lib, models, process):
    """Condition of a written library's header: supply, temperature and thresholds."""
    try:
        header = read_header(lib)
    except LibertyError as error:
        raise TimedError(str(error)) from None
    units = (header.time_unit, tuple(header.capacitive_load_unit), header.slew_derate_from_library)
    if units != ("1ns", (1.0, "pf"), 1.0):
        raise TimedError(f"{lib}: time unit, load unit and slew derate {units} are not "
                         f"1ns, 1 pf and 1")
    return Condition(corner=header.default_operating_conditions, process=process,
                     vdd=header.nom_voltage, temp=header.nom_temperature, models=str(models),
                     thresholds=thresholds(header))


def level(condition, edge, name):
    """Voltage of one threshold of an edge."""
    return dict(dict(condition.thresholds)[edge])[name] * condition.vdd


def ramp(condition, edge, transition):
    """Parameters of a straight ramp whose slew thresholds lie transition ns apart."""
    full = full_swing(transition, slew_span(condition, edge))
    start, end = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    return start, end, full


def window(full, settle=SETTLE_NS):
    """Step and stop of a run whose input ramp takes full ns, settle ns given after it."""
    if not 0 < settle <= MAX_SETTLE_NS:
        raise TimedError(f"settle time {settle!r} ns lies outside (0, {MAX_SETTLE_NS:g}] ns")
    step = min(full / STEPS_PER_EDGE, MAX_STEP_NS)
    return step, T0_NS + full + settle


def instance_lines(path, netlists):
    lines = []
    for instance in path.instances:
        cell = f"{LIBRARY}__{instance.cell}"
        if cell not in netlists:
            raise TimedError(f"no netlist of {cell} for {instance.name}")
        try:
            ports = netlist_ports(netlists[cell], cell)
        except ExtractError as error:
            raise TimedError(str(error)) from None
        pins = dict(instance.pins)
        unknown = set(pins) - set(ports)
        if unknown:
            raise TimedError(f"{instance.name}: {cell} has no pins {sorted(unknown)}")
        nodes = []
        for port in ports:
            if port in pins:
                net = pins[port]
                nodes.append(TIES[net][1] if net in TIES else net.lower())
            elif port in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[port])
            else:
                nodes.append(f"open_{instance.name}_{port}".lower())
        lines.append(f"X{instance.name} {' '.join(nodes)} {cell}")
    return lines


def path_deck(path, cases, condition, netlists):
    """One deck of a path over [(edge, transition)], each case written to wave_NNN.txt."""
    if not cases:
        raise TimedError(f"{path.name}: no case to run")
    commands = []
    for number, (edge, transition) in enumerate(cases):
        if edge not in ("rise", "fall"):
            raise TimedError(f"edge {edge!r} is neither rise nor fall")
        _, _, full = ramp(condition, edge, transition)
        step, stop = window(full)
        low, high = (0.0, condition.vdd) if edge == "rise" else (condition.vdd, 0.0)
        commands += [f"alterparam start={low:g}", f"alterparam end={high:g}",
                     f"alterparam full={full:.9g}n", "reset",
                     f"tran {step:.6g}n {stop:.9g}n 0 {step:.6g}n",
                     f"wrdata wave_{number:03d}.txt v({INPUT}) v({OUTPUT})", "destroy all"]
    cells = sorted({f"{LIBRARY}__{instance.cell}" for instance in path.instances})
    values = {
        "name": path.name, "cases": len(cases),
        "models": condition.models, "process": condition.process, "temp": f"{condition.temp:g}",
        "vdd": f"{condition.vdd:g}",
        "includes": "\n".join(f'.include "{Path(netlists[cell]).resolve()}"'
                              for cell in cells if cell in netlists),
        "instances": "\n".join(instance_lines(path, netlists)),
        "wires": "\n".join(f"CWIRE{number} {net.lower()} 0 {value:.9g}p"
                           for number, (net, value) in enumerate(path.wires)) or "* none",
        "t0": f"{T0_NS:g}n", "commands": "\n".join(commands),
        **ACCURACY,
    }
    return Template((DECKS / "timed_path.sp").read_text()).substitute(values)


def path_delay(wave, edge, condition):
    """Delay from the input crossing to the one output crossing, and the output edge."""
    time = wave["time"]
    level_in = level(condition, edge, "input")
    start = crossings(time, wave[f"v({INPUT})"], level_in)
    if len(start) != 1:
        raise TimedError(f"input crosses {level_in:.4g} V {len(start)} times, not once")
    out = wave[f"v({OUTPUT})"]
    out_edge = "rise" if out[-1] > out[0] else "fall"
    level_out = level(condition, out_edge, "output")
    found = crossings(time, out, level_out)
    if len(found) != 1:
        raise TimedError(f"output crosses {level_out:.4g} V {len(found)} times, not once")
    if found[0] <= start[0]:
        raise TimedError("the output crosses before the input")
    return found[0] - start[0], out_edge


def spice_delays(path, cases, condition, netlists, folder):
    """{(edge, transition): (delay ns, output edge)} of the path's transistor-level run,
    every case in one ngspice process."""
    def waves(run_folder):
        return [read_wrdata(Path(run_folder) / f"wave_{number:03d}.txt")
                for number in range(len(cases))]

    text = path_deck(path, cases, condition, netlists)
    try:
        run = run_deck(text, folder, reader=waves, name="timed_path.sp")
        result = {}
        for case, wave in zip(cases, run.wave):
            wave = {name.lower(): values * (1e9 if name == "time" else 1)
                    for name, values in wave.items()}
            result[case] = path_delay(wave, case[0], condition)
        return result
    except (RunError, MeasureError) as error:
        raise TimedError(f"{path.name}: {error}") from None


# ----------------------------------------------------------------------
# Table entries
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    cell:        str             # short name
    output:      str
    related:     str
    timing_type: str             # combinational or three_state_enable
    edge:        str             # output edge
    related_edge: str
    sides:       tuple           # ((pin, level), ...)


def table_value(lib, entry, kind, tin, index):
    cell = f"{LIBRARY}__{entry.cell}"
    try:
        index_1, index_2, rows = own_table(lib, cell, entry.output, entry.timing_type, kind,
                                           entry.related)
        return bilinear(index_1, index_2, rows, tin, index)
    except (LibertyError, GridError) as error:
        raise TimedError(str(error)) from None


def output_capacitance(lib, entry):
    """pF of the output pin that a timer counts in the index, 0 where it declares none."""
    cell = f"{LIBRARY}__{entry.cell}"
    try:
        library = load(lib)
        scale, unit = capacitance_unit(library, f"{Path(lib)}: library")
        group, where = cell_pin(library, lib, cell, entry.output)
        value = number_of(group, "capacitance", where, required=False)
    except LibertyError as error:
        raise TimedError(str(error)) from None
    if value is None:
        return 0.0
    if value < 0:
        raise TimedError(f"{where} capacitance {value} is negative")
    return value * scale * CAPACITANCE_SCALE[unit] * 1e12


def setup_lines(condition, header=None):
    """Models and temperature of a deck: the condition's, or a header that holds both, as
    signoff gives its benches."""
    if header is None:
        return f'.lib "{condition.models}" {condition.process}\n.temp {condition.temp:g}'
    return f'.include "{Path(header).resolve()}"'


def entry_deck(entry, points, condition, netlist, header=None, settles=None):
    """A second deck of a table's entries at [(tin, load)]: the output starts at the far
    rail by .ic and carries the external load, the index less the output's own capacitance.
    settles gives each point's ns after the input ramp (default SETTLE_NS)."""
    if settles is None:
        settles = [SETTLE_NS] * len(points)
    if len(settles) != len(points):
        raise TimedError(f"{len(settles)} settle times for {len(points)} points")
    cell = f"{LIBRARY}__{entry.cell}"
    try:
        ports = netlist_ports(netlist, cell)
    except ExtractError as error:
        raise TimedError(str(error)) from None
    sides = dict(entry.sides)
    nodes = []
    for port in ports:
        if port in SUPPLY_NETS:
            nodes.append(SUPPLY_NETS[port])
        elif port == entry.related or port == entry.output:
            nodes.append(port.lower())
        elif port in sides:
            nodes.append(TIES[str(int(sides[port]))][1])
        else:
            raise TimedError(f"{cell}: port {port} is neither driven nor loaded")

    related, out = entry.related.lower(), entry.output.lower()
    first, second = (("slew_lower", "slew_upper") if entry.edge == "rise"
                     else ("slew_upper", "slew_lower"))
    measured = {"t_in": (related, entry.related_edge, level(condition, entry.related_edge, "input")),
                "t_out": (out, entry.edge, level(condition, entry.edge, "output")),
                "t_first": (out, entry.edge, level(condition, entry.edge, first)),
                "t_second": (out, entry.edge, level(condition, entry.edge, second))}
    start, end, _ = ramp(condition, entry.related_edge, points[0][0])
    commands = []
    for (tin, load), settle in zip(points, settles):
        _, _, full = ramp(condition, entry.related_edge, tin)
        step, stop = window(full, settle)
        commands += [f"alterparam full={full:.9g}n", f"alterparam cl={load:.9g}p", "reset",
                     f"tran {step:.6g}n {stop:.9g}n 0 {step:.6g}n"]
        for name, (node, edge, volts) in measured.items():
            which = "1" if name == "t_in" else "last"
            commands.append(f"meas tran {name} when v({node})={volts:.9g} {edge}={which}")
        commands.append(f"meas tran v_end find v({out}) at={stop - step:.9g}n")
    values = {
        "cell": cell, "related": entry.related, "output": entry.output, "edge": entry.edge,
        "setup": setup_lines(condition, header),
        "vdd": f"{condition.vdd:g}", "netlist": str(Path(netlist).resolve()),
        "ramp": f"VIN {related} 0 PWL(0 {start} {{t0}} {start} {{t0+full}} {end})",
        "instance": f"XDUT {' '.join(nodes)} {cell}", "out": out,
        "initial": f".ic v({out})={0.0 if entry.edge == 'rise' else condition.vdd:g}",
        "t0": f"{T0_NS:g}n", "commands": "\n".join(commands),
        **ACCURACY,
    }
    return Template((DECKS / "table_entry.sp").read_text()).substitute(values)


MEASURES = ("t_in", "t_out", "t_first", "t_second", "v_end")


def parse_measures(text, count):
    """The measures of count points, in the order ngspice printed them."""
    found = {}
    for name in MEASURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != count:
            raise TimedError(f"ngspice printed {len(values)} values of {name}, not {count}")
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise TimedError(f"ngspice printed a value of {name} that is no number "
                             f"({values})") from None
    return [{name: found[name][number] for name in MEASURES} for number in range(count)]


def entry_figures(measures, entry, condition):
    """(delay ns, transition ns) of a second-deck run; the output must end at its rail."""
    vdd = condition.vdd
    end = measures["v_end"]
    if (entry.edge == "rise" and end < 0.9 * vdd) or (entry.edge == "fall" and end > 0.1 * vdd):
        raise TimedError(f"output ends at {end:.4g} V, short of the {entry.edge} rail")
    delay = (measures["t_out"] - measures["t_in"]) * 1e9
    transition = (measures["t_second"] - measures["t_first"]) * 1e9
    if not transition > 0:
        raise TimedError(f"output slew thresholds crossed out of order ({transition:.4g} ns)")
    return delay, transition


def spice_entries(entry, points, capacitance, condition, netlist, folder, header=None,
                  settles=None):
    """[(delay ns, transition ns)] at [(tin, index)], each run with the index less the output
    capacitance, every point in one ngspice process."""
    if not points:
        raise TimedError("no point to run")
    loads = []
    for tin, index in points:
        if index < capacitance:
            raise TimedError(f"index {index:g} pF lies below the {entry.output} capacitance "
                             f"{capacitance:g} pF")
        loads.append((tin, index - capacitance))
    folder = fresh_folder(folder)
    deck = folder / "entry.sp"
    deck.write_text(entry_deck(entry, loads, condition, netlist, header, settles))
    try:
        _, log = run_batch(deck)
    except RunError as error:
        raise TimedError(str(error)) from None
    measures = parse_measures(log.read_text(errors="replace"), len(points))
    return [entry_figures(found, entry, condition) for found in measures]


# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

def path_error_pct(sta, spice):
    if not spice > 0:
        raise TimedError(f"ngspice delay {spice!r} ns is not positive")
    return 100.0 * (sta - spice) / spice


def path_within(sta, spice):
    return abs(path_error_pct(sta, spice)) <= PATH_PCT


def allowance(spice):
    """ns that a table entry may lie from ngspice: 5% or 2 ps, whichever is larger."""
    return max(ENTRY_PCT / 100 * abs(spice), ENTRY_PS / 1000)


def entry_within(table, spice):
    """Within 5% or 2 ps of ngspice, whichever is larger."""
    return abs(table - spice) <= allowance(spice)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    from .kit import CORNERS, Kit

    parser = argparse.ArgumentParser(description="Timed paths, OpenSTA against ngspice")
    parser.add_argument("paths", nargs="+", help="path files (TOML)")
    parser.add_argument("--lib", default="lib/tt_025C_1v80", help="folder of the written library")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--transitions", default="0.05,0.5", help="input transitions in ns")
    parser.add_argument("--out", default="build/timed")
    args = parser.parse_args(argv)

    libs = library_files(args.lib)
    condition = corner_of(libs[0], Kit().models, CORNERS[args.corner]["process"])
    netlists = {path.stem: path for path in Path(args.netlists).glob("*.spice")}
    cases = [(edge, float(text)) for edge in ("fall", "rise")
             for text in args.transitions.split(",")]
    rows = []
    for path_file in args.paths:
        path = read_path(path_file)
        spice_runs = spice_delays(path, cases, condition, netlists,
                                  Path(args.out) / path.name / "spice")
        for edge, transition in cases:
            folder = Path(args.out) / path.name / f"sta_{edge}_{transition:g}"
            sta, sta_edge = sta_arrival(path, libs, edge, transition, folder)
            spice, spice_edge = spice_runs[(edge, transition)]
            if sta_edge != spice_edge:
                raise TimedError(f"{path.name}: OpenSTA ends on a {sta_edge} edge, "
                                 f"ngspice on a {spice_edge} edge")
            rows.append((path.name, edge, transition, sta, spice, path_error_pct(sta, spice)))

    print("| path | input edge | transition (ns) | OpenSTA (ps) | ngspice (ps) | error |")
    print("|---|---|---|---|---|---|")
    for name, edge, transition, sta, spice, error in rows:
        print(f"| {name} | {edge} | {transition:g} | {1000 * sta:.2f} | {1000 * spice:.2f} | "
              f"{error:+.1f}% |")
    missed = [row for row in rows if abs(row[5]) > PATH_PCT]
    print(f"{len(rows) - len(missed)} of {len(rows)} paths within {PATH_PCT:g}%")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
