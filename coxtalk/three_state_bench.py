# ----------------------------------------------------------------------
# three_state_bench.py  The bench of sky130_fd_sc_hd__ebufn_2 that signoff runs
# ----------------------------------------------------------------------
"""The bench that stands in for signoff's logic and arcs checks of ebufn_2.

signoff's arcs deck puts a table's load index itself on Z, while the index
counts Z's own capacitance, as OpenSTA's total_output_net_capacitance does.
This bench runs the cell as tests/test_timed.py does, on the netlist and
header that signoff gives it ($SIGNOFF_NETLIST, $SIGNOFF_HEADER), and prints
the figures of its [[spec]] rows in signoff/coxtalk.toml:

- function_misses: vectors of A, TE_B and a 1 Mohm pull on Z whose settled Z
  lies more than 10% of the supply from what the function gives (Z follows A
  with TE_B low, and follows the pull with TE_B high);
- a_to_z_share, enable_share: the worst error of the A to Z and
  three_state_enable delay and slew tables against ngspice, at every grid
  point and at every point midway between grid points in both axes, as a
  share of the specification's allowance (5% or 2 ps, whichever is larger),
  with the index less the Z capacitance on Z and an enabled Z started at the
  far rail;
- z_capacitance_ratio: Z's capacitance with the driver off, the mean of the
  small-signal capacitance over the swing (charge over swing) with A low and
  with A high, over the library's value, one figure for each level of A.

Every point's figures go to entries.csv in $SIGNOFF_DIR.
"""

import argparse
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
from scipy.integrate import trapezoid

from .extract import ExtractError, netlist_ports
from .libread import LibertyError, own_table
from .runs import RunError, run_deck
from .stimulus import ACCURACY, DECKS
from .timed import (LIBRARY, SETTLE_NS, SUPPLY_NETS, Entry, TimedError, allowance, corner_of,
                    output_capacitance, setup_lines, spice_entries, table_value)

CELL   = f"{LIBRARY}__ebufn_2"
OUTPUT = "Z"
DATA   = "A"
ENABLE = "TE_B"

ENTRIES = {
    "a_to_z_share": (Entry("ebufn_2", OUTPUT, DATA, "combinational", "rise", "rise",
                           ((ENABLE, False),)),
                     Entry("ebufn_2", OUTPUT, DATA, "combinational", "fall", "fall",
                           ((ENABLE, False),))),
    "enable_share": (Entry("ebufn_2", OUTPUT, ENABLE, "three_state_enable", "rise", "fall",
                           ((DATA, True),)),
                     Entry("ebufn_2", OUTPUT, ENABLE, "three_state_enable", "fall", "fall",
                           ((DATA, False),))),
}

LEVEL_SHARE = 0.10     # a settled output within 10% of the supply from its level
PULL_OHMS   = 1e6      # pull on Z that a floating output follows and a driven one holds
AC_HZ       = 1e7      # small-signal frequency of the capacitance runs
BIAS_POINTS = 37       # DC levels of Z from 0 to the supply in the capacitance runs
SETTLE_TIMES = 3.0     # a run goes on this many times the table's delay and slew past the ramp
ENV = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
       "SIGNOFF_TEMP")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# What signoff gives
# ----------------------------------------------------------------------

def environment(env):
    """The variables that signoff sets for a command bench; the netlist and header must
    exist and the supply and temperature must be numbers."""
    missing = [name for name in ENV if not env.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    found = {name: env[name] for name in ENV}
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} {found[name]} not found")
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            found[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} {found[name]!r} is no number") from None
    return found


def library_of(root, corner):
    lib = Path(root) / corner / f"{CELL}.lib"
    if not lib.is_file():
        raise BenchError(f"no library of {CELL} at corner {corner} ({lib} not found)")
    return lib


def condition_of(lib, found):
    """The library's condition, which must be that of the corner signoff runs."""
    try:
        condition = corner_of(lib, "", "")
    except TimedError as error:
        raise BenchError(str(error)) from None
    if condition.corner != found["SIGNOFF_CORNER"]:
        raise BenchError(f"{lib} is of corner {condition.corner}, signoff runs "
                         f"{found['SIGNOFF_CORNER']}")
    for name, value in (("vdd", condition.vdd), ("temp", condition.temp)):
        wanted = found[f"SIGNOFF_{name.upper()}"]
        if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-9):
            raise BenchError(f"{lib} has {name} {value:g}, signoff runs {wanted:g}")
    return condition


# ----------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------

VECTORS = tuple((a, te_b, pull) for te_b in (0, 1) for a in (0, 1) for pull in (0, 1))


def expected_level(a, te_b, pull):
    """Z follows A while TE_B is low, and floats to the pull while TE_B is high."""
    return pull if te_b else a


def function_deck(netlist, header, vdd):
    ports = cell_ports(netlist)
    nodes = {DATA: "a", ENABLE: "te_b", OUTPUT: "z"}
    commands = []
    for number, (a, te_b, pull) in enumerate(VECTORS):
        commands += [f"alter VA dc={a * vdd:g}", f"alter VTE dc={te_b * vdd:g}",
                     f"alter VPULL dc={pull * vdd:g}", "op", f"let z_{number} = v(z)",
                     f"print z_{number}"]
    values = {"cell": CELL, "setup": setup_lines(None, header),
              "netlist": str(Path(netlist).resolve()), "vdd": f"{vdd:g}",
              "pull": f"{PULL_OHMS:g}", "instance": instance_line(ports, nodes),
              "commands": "\n".join(commands), **ACCURACY}
    return Template((DECKS / "three_state_function.sp").read_text()).substitute(values)


def printed(text, prefix, count):
    """Values of prefix_0 .. prefix_{count-1} as ngspice printed them."""
    values = []
    for number in range(count):
        found = re.findall(rf"^{prefix}_{number}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {len(found)} values of {prefix}_{number}, not 1")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise BenchError(f"ngspice printed {prefix}_{number} = {found[0]!r}, no number") \
                from None
    return values


def function_misses(levels, vdd):
    """Vectors whose Z lies more than 10% of the supply from its expected level."""
    if len(levels) != len(VECTORS):
        raise BenchError(f"{len(levels)} levels of Z for {len(VECTORS)} vectors")
    misses = []
    for vector, level in zip(VECTORS, levels):
        if abs(level - expected_level(*vector) * vdd) > LEVEL_SHARE * vdd:
            misses.append((vector, level))
    return misses


# ----------------------------------------------------------------------
# Z capacitance with the driver off
# ----------------------------------------------------------------------

def bias_levels(vdd):
    return np.linspace(0.0, vdd, BIAS_POINTS)


def capacitance_deck(netlist, header, vdd):
    ports = cell_ports(netlist)
    nodes = {DATA: "a", ENABLE: "vpwr", OUTPUT: "z"}
    commands = []
    for a in (0, 1):
        commands.append(f"alter VA dc={a * vdd:g}")
        for number, bias in enumerate(bias_levels(vdd)):
            name = f"c{a}_{number}"
            commands += [f"alter VZ dc={bias:.9g}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                         f"let {name} = -imag(i(VZ)) / (2 * pi * {AC_HZ:g})",
                         f"print {name}"]
    values = {"cell": CELL, "setup": setup_lines(None, header),
              "netlist": str(Path(netlist).resolve()), "vdd": f"{vdd:g}",
              "instance": instance_line(ports, nodes), "commands": "\n".join(commands),
              **ACCURACY}
    return Template((DECKS / "three_state_capacitance.sp").read_text()).substitute(values)


def charge_over_swing(capacitances, vdd):
    """pF: the small-signal capacitance integrated over the swing, over the swing."""
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.shape != (BIAS_POINTS,):
        raise BenchError(f"{capacitances.size} capacitances for {BIAS_POINTS} levels")
    if not np.all(capacitances > 0):
        raise BenchError(f"a small-signal capacitance of Z is not positive "
                         f"({capacitances.min():.4g} F)")
    return trapezoid(capacitances, bias_levels(vdd)) / vdd * 1e12


# ----------------------------------------------------------------------
# Table entries
# ----------------------------------------------------------------------

def grid_and_between(index_1, index_2):
    """Every grid point, and every point midway between grid points in both axes."""
    points = [(tin, load) for tin in index_1 for load in index_2]
    points += [(0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1]))
               for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    return points


def table_points(lib, entry):
    """{table kind: [(tin, index)]} of an entry's delay and slew tables."""
    points = {}
    for kind in (f"cell_{entry.edge}", f"{entry.edge}_transition"):
        try:
            index_1, index_2, _ = own_table(lib, CELL, entry.output, entry.timing_type, kind,
                                            entry.related)
        except LibertyError as error:
            raise BenchError(str(error)) from None
        points[kind] = grid_and_between(index_1, index_2)
    return points


def entry_share(table, spice):
    """|table - ngspice| over the allowance, 5% of ngspice or 2 ps, whichever is larger."""
    if not spice > 0:
        raise BenchError(f"ngspice value {spice!r} ns is not positive")
    return abs(table - spice) / allowance(spice)


def worst(rows):
    """The row of the greatest share; rows are (..., share) and there is one at least."""
    if not rows:
        raise BenchError("no entry compared")
    return max(rows, key=lambda row: row[-1])


def settle_of(lib, entry, tin, index):
    """ns that a run goes on past its input ramp: SETTLE_TIMES the table's delay and slew
    there, and at least timed's SETTLE_NS."""
    tables = (f"cell_{entry.edge}", f"{entry.edge}_transition")
    try:
        found = sum(table_value(lib, entry, kind, tin, index) for kind in tables)
    except TimedError as error:
        raise BenchError(str(error)) from None
    return max(SETTLE_NS, SETTLE_TIMES * found)


def entry_rows(lib, entry, capacitance, condition, netlist, header, folder):
    """[(kind, tin, index, table ns, ngspice ns, share)] of an entry's two tables."""
    points = table_points(lib, entry)
    runs = sorted({point for kind_points in points.values() for point in kind_points})
    settles = [settle_of(lib, entry, tin, index) for tin, index in runs]
    try:
        figures = dict(zip(runs, spice_entries(entry, runs, capacitance, condition, netlist,
                                               folder, header, settles)))
    except TimedError as error:
        raise BenchError(f"{entry.related} to {entry.output} {entry.edge}: {error}") from None
    rows = []
    for kind, kind_points in points.items():
        position = 0 if kind.startswith("cell_") else 1
        for tin, index in kind_points:
            spice = figures[(tin, index)][position]
            try:
                table = table_value(lib, entry, kind, tin, index)
            except TimedError as error:
                raise BenchError(str(error)) from None
            rows.append((kind, tin, index, table, spice, entry_share(table, spice)))
    return rows


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def cell_ports(netlist):
    try:
        return netlist_ports(netlist, CELL)
    except ExtractError as error:
        raise BenchError(str(error)) from None


def instance_line(ports, nodes):
    line = []
    for port in ports:
        if port in SUPPLY_NETS:
            line.append(SUPPLY_NETS[port])
        elif port in nodes:
            line.append(nodes[port])
        else:
            raise BenchError(f"{CELL}: port {port} is neither a supply nor A, TE_B or Z")
    return f"XDUT {' '.join(line)} {CELL}"


def read_log(folder):
    return (Path(folder) / "ngspice.log").read_text(errors="replace")


def run_log(text, folder):
    """The log of a deck run in batch mode in its own fresh folder."""
    try:
        return run_deck(text, folder, reader=read_log, name="bench.sp").wave
    except RunError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------

def capacitance_ratios(netlist, header, vdd, capacitance, folder):
    """Z's charge over swing with the driver off over the library's value, A low and high."""
    text = run_log(capacitance_deck(netlist, header, vdd), folder)
    return [charge_over_swing(printed(text, f"c{a}", BIAS_POINTS), vdd) / capacitance
            for a in (0, 1)]


def run(found, lib_root, workers):
    """{figure: [values]} of the bench; every compared point goes to entries.csv."""
    folder = Path(found["SIGNOFF_DIR"])
    netlist, header = found["SIGNOFF_NETLIST"], found["SIGNOFF_HEADER"]
    lib = library_of(lib_root, found["SIGNOFF_CORNER"])
    condition = condition_of(lib, found)
    vdd = condition.vdd
    try:
        capacitance = output_capacitance(lib, ENTRIES["a_to_z_share"][0])
    except TimedError as error:
        raise BenchError(str(error)) from None
    if not capacitance > 0:
        raise BenchError(f"{lib}: {OUTPUT} declares no capacitance")

    levels = printed(run_log(function_deck(netlist, header, vdd), folder / "function"), "z",
                     len(VECTORS))
    misses = function_misses(levels, vdd)
    for (a, te_b, pull), level in misses:
        print(f"function: A={a} TE_B={te_b} pull to {pull * vdd:g} V gives Z at {level:.4g} V",
              file=sys.stderr)
    ratios = capacitance_ratios(netlist, header, vdd, capacitance, folder / "capacitance")

    jobs = [(figure, number, entry) for figure, entries in ENTRIES.items()
            for number, entry in enumerate(entries)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(
            lambda job: entry_rows(lib, job[2], capacitance, condition, netlist, header,
                                   folder / f"{job[0]}_{job[1]}"), jobs))

    with open(folder / "entries.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["related", "timing_type", "table", "tin_ns", "index_pf", "table_ns",
                         "ngspice_ns", "share"])
        for (_, _, entry), rows in zip(jobs, results):
            for kind, tin, index, table, spice, share in rows:
                writer.writerow([entry.related, entry.timing_type, kind, f"{tin:.9g}",
                                 f"{index:.9g}", f"{table:.6g}", f"{spice:.6g}", f"{share:.4f}"])

    figures = {"function_misses": [len(misses)]}
    for figure in ENTRIES:
        rows = [(entry, *row) for (name, _, entry), found_rows in zip(jobs, results)
                if name == figure for row in found_rows]
        entry, kind, tin, index, table, spice, share = worst(rows)
        print(f"{figure}: worst {entry.related} to {entry.output} {kind} at {tin:.4g} ns, "
              f"{1000 * index:.4g} fF: table {1000 * table:.2f} ps, ngspice "
              f"{1000 * spice:.2f} ps, {len(rows)} entries", file=sys.stderr)
        figures[figure] = [share]
    figures["z_capacitance_ratio"] = ratios
    return figures


def main(argv=None, env=None):
    parser = argparse.ArgumentParser(description=f"The bench of {CELL} that signoff runs")
    parser.add_argument("--lib", default="lib", help="folder of the corners' libraries")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        figures = run(environment(os.environ if env is None else env), args.lib, args.workers)
    except BenchError as error:
        print(f"three_state_bench: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
