# ----------------------------------------------------------------------
# extract.py  Cell extraction from kit layout with Magic
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coxtalk.runs import usable_cores
from coxtalk.kit import Kit, KitError

SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "extract_cell.tcl"
MODES = {"c": Path("build/extracted"), "rc": Path("build/extracted_rc"), "plain": Path("build/plain")}
OUT_DIR = MODES["c"]
TIMEOUT = 600


class ExtractError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlist and LEF reading
# ----------------------------------------------------------------------

def subckt_header(path, cell):
    """Return (first line index, last line index, ports) of .subckt cell."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"netlist {path} not found")
    lines = path.read_text().splitlines()
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            last = first
            while last + 1 < len(lines) and lines[last + 1].startswith("+"):
                last += 1
                words += lines[last][1:].split()
            ports = [word for word in words[2:] if "=" not in word]
            return first, last, ports
    raise ExtractError(f"netlist {path} has no .subckt {cell}")


INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)


def netlist_ports(path, cell):
    """Ports of .subckt cell in a netlist or, where it has none, in the files that it
    includes, as signoff's netlist of a bench includes the configured one."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"netlist {path} not found")
    read, waiting = [], [(path.resolve(), None)]
    while waiting:
        current, includer = waiting.pop(0)
        if current in read:
            continue
        if not current.is_file():
            raise ExtractError(f"netlist {current}, included by {includer}, not found")
        read.append(current)
        try:
            return subckt_header(current, cell)[2]
        except ExtractError:
            pass
        for line in current.read_text().splitlines():
            match = INCLUDE.match(line)
            if match:
                waiting.append(((current.parent / match.group(1)).resolve(), current))
    raise ExtractError(f"no .subckt {cell} in {', '.join(str(name) for name in read)}")


def kit_ports(cell, kit=None):
    kit = kit or Kit()
    return netlist_ports(kit.spice, kit.cell_name(cell))


def element_counts(path, cell):
    """Return (devices, capacitors, resistors) inside .subckt cell of a flat netlist."""
    first, _, _ = subckt_header(path, cell)
    devices = capacitors = resistors = 0
    for line in Path(path).read_text().splitlines()[first + 1:]:
        letter = line[:1].upper()
        if line.lower().startswith(".ends"):
            break
        if letter in ("X", "M"):
            devices += 1
        elif letter == "C":
            capacitors += 1
        elif letter == "R":
            resistors += 1
    return devices, capacitors, resistors


def macro_area_um2(lef, cell):
    lef = Path(lef)
    if not lef.is_file():
        raise ExtractError(f"LEF {lef} not found")
    macro = None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1] if len(words) > 1 else None
        elif words[:1] == ["END"] and macro is not None and words[1:2] == [macro]:
            if macro == cell:
                break
            macro = None
        elif macro == cell and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not match:
                raise ExtractError(f"{lef}: garbled SIZE of {cell}: {line.strip()}")
            try:
                width, height = float(match[1]), float(match[2])
            except ValueError:
                raise ExtractError(f"{lef}: garbled SIZE of {cell}: {line.strip()}")
            if width <= 0 or height <= 0:
                raise ExtractError(f"{lef}: SIZE of {cell} is not positive: {line.strip()}")
            return width * height
    if macro == cell:
        raise ExtractError(f"{lef}: MACRO {cell} has no SIZE")
    raise ExtractError(f"{lef}: no MACRO {cell}")


def cell_area_um2(cell, kit=None):
    kit = kit or Kit()
    return macro_area_um2(kit.lef, kit.cell_name(cell))


# ----------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------

def match_ports(path, cell, ports):
    """Put the .subckt ports of path in the order given, if the set agrees."""
    first, last, found = subckt_header(path, cell)
    if found == ports:
        return
    if sorted(found) != sorted(ports) or len(set(found)) != len(found):
        raise ExtractError(f"{path}: ports of {cell} differ from the kit "
                           f"(netlist: {' '.join(found)}; kit: {' '.join(ports)})")

    lines = Path(path).read_text().splitlines()
    lines[first:last + 1] = [f".subckt {cell} {' '.join(ports)}"]
    Path(path).write_text("\n".join(lines) + "\n")

    found = netlist_ports(path, cell)
    if found != ports:
        raise ExtractError(f"{path}: ports of {cell} are {' '.join(found)} after "
                           f"reordering, kit order is {' '.join(ports)}")


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

def plain_netlist(cell, out_dir=MODES["plain"], kit=None):
    """Copy the kit's schematic subcircuit of a cell, with no parasitics, into its own file."""
    kit = kit or Kit()
    cell = kit.cell_name(cell)
    spice = kit.spice
    first, _, ports = subckt_header(spice, cell)
    lines = spice.read_text().splitlines()
    last = next((index for index in range(first + 1, len(lines))
                 if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if last is None:
        raise ExtractError(f"netlist {spice}: .subckt {cell} has no .ends")
    nested = [line for line in lines[first + 1:last] if line.split()[:1] == [".subckt"]]
    if nested:
        raise ExtractError(f"netlist {spice}: .subckt {cell} holds another subcircuit")

    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}.spice"
    banner = f"* {cell} schematic, copied from {spice} by coxtalk extract --mode plain"
    netlist.write_text("\n".join([banner, ""] + lines[first:last + 1]) + "\n")
    if netlist_ports(netlist, cell) != ports:
        raise ExtractError(f"{netlist}: ports of {cell} differ from the kit after copying")
    return netlist


def magic_program():
    program = shutil.which("magic")
    if program is None:
        raise ExtractError("magic not found on PATH")
    return program


def extract_cell(cell, out_dir=OUT_DIR, kit=None, mode="c"):
    if mode not in MODES:
        raise ExtractError(f"extraction mode {mode!r} is none of {', '.join(MODES)}")
    if mode == "plain":
        return plain_netlist(cell, out_dir, kit)
    kit = kit or Kit()
    cell = kit.cell_name(cell)
    program = magic_program()
    gds, spice, magicrc = kit.gds, kit.spice, kit.magicrc
    ports = kit_ports(cell, kit)

    out_dir = Path(out_dir).resolve()
    work = out_dir / "work" / cell
    netlist = out_dir / f"{cell}.spice"
    work.mkdir(parents=True, exist_ok=True)
    netlist.unlink(missing_ok=True)

    environment = dict(os.environ,
                       PDK_ROOT=str(kit.pdk.parent),
                       CELL=cell,
                       MODE=mode,
                       GDS=str(gds),
                       SPICE=str(spice),
                       OUT=str(out_dir))
    command = [program, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]
    log = work / "magic.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=work, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic took over {TIMEOUT} s on {cell} (log {log})")

    messages = [line for line in log.read_text(errors="replace").splitlines()
                if line.startswith("extract_cell:")]
    if result.returncode != 0:
        detail = "; ".join(messages) or f"exit status {result.returncode}"
        raise ExtractError(f"magic failed on {cell}: {detail} (log {log})")
    if not netlist.is_file():
        raise ExtractError(f"magic wrote no netlist for {cell} (log {log})")

    match_ports(netlist, cell, ports)
    return netlist


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.extract",
                                     description="Extract kit cells with Magic.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--mode", choices=sorted(MODES), default="c",
                        help="c: capacitance only; rc: with extresist networks; "
                             "plain: the kit's schematic netlist, copied")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--jobs", type=int, default=usable_cores())
    parser.add_argument("--kit", default="sky130hd")
    parser.add_argument("--budget", type=Path, default=None)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {arguments.jobs}")
    out = arguments.out or MODES[arguments.mode]

    try:
        kit = Kit(arguments.kit)
        if arguments.mode != "plain":
            magic_program()
    except (KitError, ExtractError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    def run(cell):
        start = time.monotonic()
        netlist = extract_cell(cell, out, kit, arguments.mode)
        return netlist, time.monotonic() - start

    failures, spent = 0, 0.0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = [(cell, pool.submit(run, cell)) for cell in arguments.cells]
        for cell, job in jobs:
            try:
                netlist, seconds = job.result()
            except (KitError, ExtractError) as error:
                print(f"error: {error}", file=sys.stderr)
                failures += 1
                continue
            spent += seconds
            name = kit.cell_name(cell)
            devices, capacitors, resistors = element_counts(netlist, name)
            print(f"{name:40s} {devices:5d} devices {capacitors:6d} capacitors {resistors:5d} resistors "
                  f"{seconds:6.1f} s  {netlist}")
    if failures:
        return 1
    if arguments.budget:
        from coxtalk.budget import record
        record("extract", len(arguments.cells), spent, "split", arguments.budget)
    return 0


if __name__ == "__main__":
    sys.exit(main())
