# ----------------------------------------------------------------------
# sta.py  Victim path timing through OpenSTA
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SCRIPT  = Path(__file__).resolve().parent.parent / "sta" / "victim_path.tcl"
TIMEOUT = 600                      # s, hang guard only

# write_path_spice appends _1.sp to the name it is given
SPICE_NAME = "victim"
DECK_NAME  = "victim_1.sp"

SECTIONS = ("report_checks", "report_dcalc", "write_path_spice")
EDGES    = {"^": "rise", "v": "fall"}
COLUMNS  = ("cap", "slew", "delay", "time")


class StaError(Exception):
    pass


@dataclass(frozen=True)
class PathSettings:
    liberty:        Path
    verilog:        Path
    spef:           Path
    top:            str
    input_port:     str
    output_port:    str
    driver:         str
    driver_input:   str
    driver_output:  str
    receiver:       str
    receiver_input: str
    edge:           str            # rise or fall at input_port
    transition:     float          # ns
    load:           float          # pF
    stub_file:      Path
    model_file:     Path
    power:          str = "VPWR"
    ground:         str = "VGND"


@dataclass(frozen=True)
class PathReport:
    driver_arrival:   float        # ns, at driver/driver_input
    receiver_arrival: float        # ns, at receiver/receiver_input
    wire_delay:       float        # ns, Delay of the receiver input row
    driver_delay:     float        # ns, Delay of the driver output row
    driver_slew:      float        # ns
    receiver_slew:    float        # ns
    driver_edge:      str          # rise or fall at the driver output
    ceff:             float        # pF
    pi_model:         tuple        # (c2 pF, rpi kohm, c1 pF)
    deck:             Path
    log:              Path

    @property
    def arrival(self):
        return self.receiver_arrival - self.driver_arrival


# ----------------------------------------------------------------------
# Line forms
# ----------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?|(?i:inf(?:inity)?|nan))"
N = f"({NUMBER})"

BANNER = [re.compile(pattern) for pattern in (
    r"OpenSTA \S+ .*Copyright .*",
    r"License GPLv3: .*",
    r"This is free software, .*",
    r"under certain conditions; .*",
    r"This program comes with ABSOLUTELY NO WARRANTY; .*",
)]

CHECKS = {name: re.compile(pattern) for name, pattern in (
    ("startpoint",    r"Startpoint: (\S+) \((.+)\)"),
    ("endpoint",      r"Endpoint: (\S+) \((.+)\)"),
    ("group",         r"Path Group: \S+"),
    ("type",          r"Path Type: (\S+)"),
    ("header",        r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description"),
    ("separator",     r"-+"),
    ("row",           rf"((?:\s+{NUMBER}){{1,4}}) ([\^v]) (.+)"),
    ("arrival",       rf"\s*{N}\s+data arrival time"),
    ("unconstrained", r"\(Path is unconstrained\)"),
)}

DCALC = {name: re.compile(pattern) for name, pattern in (
    ("library",       r"Library: \S+"),
    ("cell",          r"Cell: (\S+)"),
    ("sense",         r"Arc sense: \S+"),
    ("type",          r"Arc type: \S+"),
    ("arc",           r"(\S+) ([\^v]) -> (\S+) ([\^v])"),
    ("pi",            rf"Pi model C2={N} Rpi={N} C1={N}, Ceff={N}"),
    ("pvt",           rf"P = {N} V = {N} T = {N}"),
    ("axis_1",        rf"------- \w+ = {N}"),
    ("axis_2",        rf"\|       \w+ = {N}"),
    ("axis_values",   rf"\|\s+{N}(?:\s+{N})?"),
    ("table_rule",    r"v\s+-+"),
    ("table_row",     rf"{N} \| {N}(?:\s+{N})?"),
    ("table_value",   rf"Table value = {N}"),
    ("scale",         rf"PVT scale factor = {N}"),
    ("delay",         rf"Delay = {N}"),
    ("slew",          rf"Slew = {N}"),
    ("waveform_slew", rf"Driver waveform slew = {N}"),
    ("dots",          r"\.+"),
)}

FORMS = {"opening": {}, "report_checks": CHECKS, "report_dcalc": DCALC, "write_path_spice": {}}

# forms whose every group is a number
NUMERIC = {"arrival", "pi", "pvt", "axis_1", "axis_2", "axis_values", "table_row",
           "table_value", "scale", "delay", "slew", "waveform_slew"}


def number(text, line):
    value = float(text)
    if not math.isfinite(value):
        raise StaError(f"number {text} is not finite: {line.strip()!r}")
    return value


def classify(section, line):
    if section == "opening" and any(form.fullmatch(line) for form in BANNER):
        return "banner", None
    for name, form in FORMS[section].items():
        found = form.fullmatch(line)
        if found:
            return name, found
    where = "before the first section" if section == "opening" else f"in the {section} section"
    raise StaError(f"unrecognised line {where}: {line!r}")


# ----------------------------------------------------------------------
# Log parse
# ----------------------------------------------------------------------

def parse_report(text, settings):
    """Timing of the victim path from a whole victim_path.tcl log."""
    if not text.strip():
        raise StaError("sta printed nothing")

    section, seen, done = "opening", [], False
    checks, dcalc = [], []
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if "Warning" in line or "Error" in line:
            raise StaError(f"sta reported a problem: {line.strip()!r}")
        if done:
            raise StaError(f"line after the end marker: {line!r}")
        if line == "coxtalk done":
            done = True
            continue
        if line.startswith("coxtalk section "):
            name = line.split()[-1]
            expected = SECTIONS[len(seen)] if len(seen) < len(SECTIONS) else None
            if name != expected:
                raise StaError(f"section {name} where {expected} was expected")
            section = name
            seen.append(name)
            continue
        kind, found = classify(section, line)
        if found is not None:
            values = []
            if kind in NUMERIC:
                values = [number(group, line) for group in found.groups() if group is not None]
            entry = (kind, found, values, line)
            (checks if section == "report_checks" else dcalc).append(entry)

    missing = [name for name in SECTIONS if name not in seen]
    if missing:
        raise StaError(f"no {', '.join(missing)} section in the log")
    if not done:
        raise StaError("the log ends before the coxtalk done marker")

    rows, arrival = path_rows(checks, settings)
    arcs, cell = dcalc_arcs(dcalc)
    return assemble(rows, arrival, arcs, cell, settings)


def path_rows(entries, settings):
    """Rows of the one reported path, keyed by pin."""
    starts = [found for kind, found, _, _ in entries if kind == "startpoint"]
    if len(starts) != 1:
        raise StaError(f"report_checks printed {len(starts)} paths instead of one")
    header, rows, arrival = False, {}, None
    for kind, found, values, line in entries:
        if kind == "header":
            header = True
        elif kind == "arrival":
            arrival = values[0]
        elif kind == "row":
            if not header:
                raise StaError(f"path row before the column header: {line!r}")
            description = found.group(3)
            if description in ("input external delay", "output external delay"):
                continue
            pin = re.fullmatch(r"(\S+) \((\S+)\)", description)
            if pin is None:
                raise StaError(f"path row of unknown form: {line!r}")
            name = pin.group(1)
            if name in rows:
                raise StaError(f"path passes {name} twice")
            numbers = [number(text, line) for text in found.group(1).split()]
            row = dict(zip(reversed(COLUMNS), reversed(numbers)))
            row.update(order=len(rows), edge=EDGES[found.group(2)], cell=pin.group(2))
            rows[name] = row
    if arrival is None:
        raise StaError("report_checks has no data arrival time")

    port = rows.get(settings.input_port)
    if port is None:
        raise StaError(f"report_checks has no row for {settings.input_port}")
    if port["edge"] != settings.edge:
        raise StaError(f"path starts with a {port['edge']} edge at {settings.input_port}, "
                       f"not {settings.edge}")
    return rows, arrival


def dcalc_arcs(entries):
    """Arcs of the driver as report_dcalc printed them."""
    arcs, cell = [], None
    for kind, found, values, line in entries:
        if kind == "cell":
            cell = found.group(1)
        elif kind == "arc":
            arcs.append(dict(input=found.group(1), input_edge=EDGES[found.group(2)],
                             output=found.group(3), output_edge=EDGES[found.group(4)]))
        elif kind in ("pi", "delay", "slew", "waveform_slew"):
            if not arcs:
                raise StaError(f"report_dcalc value before any arc title: {line!r}")
            if kind in arcs[-1]:
                raise StaError(f"arc {arc_title(arcs[-1])} prints {kind} twice")
            arcs[-1][kind] = tuple(values) if kind == "pi" else values[0]
    if not arcs:
        raise StaError("report_dcalc printed no arc")
    return arcs, cell


def arc_title(arc):
    symbol = {edge: mark for mark, edge in EDGES.items()}
    return (f"{arc['input']} {symbol[arc['input_edge']]} -> "
            f"{arc['output']} {symbol[arc['output_edge']]}")


def assemble(rows, arrival, arcs, cell, settings):
    names = {"driver input":   f"{settings.driver}/{settings.driver_input}",
             "driver output":  f"{settings.driver}/{settings.driver_output}",
             "receiver input": f"{settings.receiver}/{settings.receiver_input}"}
    for what, name in names.items():
        if name not in rows:
            raise StaError(f"report_checks has no row for the {what} {name}")
    driver_in, driver_out, receiver_in = (rows[name] for name in names.values())
    if not driver_in["order"] < driver_out["order"] < receiver_in["order"]:
        raise StaError("the driver and receiver rows are out of path order")

    def value(row, column, what):
        if column not in row:
            raise StaError(f"the {what} row has no {column.capitalize()} value")
        return row[column]

    if cell != driver_out["cell"]:
        raise StaError(f"report_dcalc reports cell {cell}, the path driver is {driver_out['cell']}")
    chosen = [arc for arc in arcs
              if arc["input"] == settings.driver_input and arc["output"] == settings.driver_output
              and arc["input_edge"] == driver_in["edge"]]
    if len(chosen) != 1:
        raise StaError(f"report_dcalc has {len(chosen)} arcs from a {driver_in['edge']} edge "
                       f"at {settings.driver_input} to {settings.driver_output}, one is needed")
    arc = chosen[0]
    if arc["output_edge"] != driver_out["edge"]:
        raise StaError(f"arc {arc_title(arc)} disagrees with the {driver_out['edge']} edge "
                       f"of the path at {names['driver output']}")
    if "pi" not in arc:
        raise StaError(f"arc {arc_title(arc)} has no Pi model line")
    c2, rpi, c1, ceff = arc["pi"]

    return dict(driver_arrival=value(driver_in, "time", "driver input"),
                receiver_arrival=value(receiver_in, "time", "receiver input"),
                wire_delay=value(receiver_in, "delay", "receiver input"),
                driver_delay=value(driver_out, "delay", "driver output"),
                driver_slew=value(driver_out, "slew", "driver output"),
                receiver_slew=value(receiver_in, "slew", "receiver input"),
                driver_edge=driver_out["edge"],
                ceff=ceff,
                pi_model=(c2, rpi, c1),
                arrival_time=arrival,
                rows=rows,
                arcs=arcs)


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def braced(value, what):
    text = str(value)
    if not text or re.search(r"[{}\\\s]", text):
        raise StaError(f"{what} {text!r} cannot be passed to Tcl")
    return "{" + text + "}"


def wrapper_text(settings, spice_file):
    if settings.edge not in ("rise", "fall"):
        raise StaError(f"edge {settings.edge!r} is neither rise nor fall")
    for what, amount in (("transition", settings.transition), ("load", settings.load)):
        if not (isinstance(amount, (int, float)) and math.isfinite(amount) and amount >= 0):
            raise StaError(f"{what} {amount!r} must be a finite, non-negative number")

    values = {}
    for name in ("liberty", "verilog", "spef", "stub_file", "model_file"):
        path = Path(getattr(settings, name)).resolve()
        if not path.is_file():
            raise StaError(f"{name} {path} does not exist")
        values[name] = braced(path, name)
    for name in ("top", "input_port", "output_port", "driver", "driver_input", "driver_output",
                 "receiver", "receiver_input", "edge", "power", "ground"):
        values[name] = braced(getattr(settings, name), name)
    values["transition"] = f"{settings.transition:.10g}"
    values["load"] = f"{settings.load:.10g}"
    values["spice_file"] = braced(spice_file, "spice_file")

    width = max(map(len, values))
    lines = [f"set {name:<{width}} {text}" for name, text in values.items()]
    return "\n".join(lines + [f"source {braced(SCRIPT, 'script')}"]) + "\n"


def victim_path(settings, folder):
    """Run the victim path through OpenSTA in folder and read its report."""
    folder = Path(folder).resolve()
    log = folder / "sta.log"
    deck = folder / DECK_NAME

    # Files of an earlier run are removed first so that no stale log or deck
    # can stand in for this run.
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (log, deck, deck.with_suffix(".subckt")):
        stale.unlink(missing_ok=True)

    program = shutil.which("sta")
    if program is None:
        raise StaError(f"sta is not on PATH, so sta was not run (log {log})")
    if not SCRIPT.is_file():
        raise StaError(f"{SCRIPT} is missing, so sta was not run (log {log})")
    try:
        text = wrapper_text(settings, folder / SPICE_NAME)
    except StaError as error:
        raise StaError(f"{error}, so sta was not run (log {log})") from None
    wrapper = folder / "wrapper.tcl"
    wrapper.write_text(text)

    command = [program, "-no_init", "-no_splash", "-exit", wrapper.name]
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta took over {TIMEOUT} s (log {log})") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = " / ".join(output.strip().splitlines()[-3:]) or "no output"
        raise StaError(f"sta failed (exit {result.returncode}): {tail} (log {log})")

    try:
        parsed = parse_report(output, settings)
    except StaError as error:
        raise StaError(f"{error} (log {log})") from None
    if not deck.is_file() or deck.stat().st_size == 0:
        raise StaError(f"write_path_spice wrote no deck {deck} (log {log})")

    fields = ("driver_arrival", "receiver_arrival", "wire_delay", "driver_delay", "driver_slew",
              "receiver_slew", "driver_edge", "ceff", "pi_model")
    return PathReport(**{name: parsed[name] for name in fields}, deck=deck, log=log)
