# ----------------------------------------------------------------------
# mapping.py  Technology mapping of a design with Yosys
# ----------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

from .liberty import LibertyWriteError, merge_written, split_written

TIMEOUT = 300


class MappingError(Exception):
    pass


def library_cells(paths):
    """Cell names defined in the given Liberty files."""
    names = set()
    for path in paths:
        try:
            names.update(name for name, _ in split_written(path)[3])
        except LibertyWriteError as error:
            raise MappingError(str(error)) from None
    return names


def map_design(verilog, top, libs, work):
    """Map a design onto the given libraries; return {cell type: count}."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys not found on PATH")
    libs = [Path(lib).resolve() for lib in libs]
    if not libs:
        raise MappingError("no Liberty file given")
    cells = library_cells(libs)
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise MappingError(f"design {verilog} not found")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{top}.json"
    netlist.unlink(missing_ok=True)

    # abc reads several one-cell libraries one at a time and then refuses each
    # ("Library with only 1 cell classes"), so the files are merged first.
    merged = work / "merged.lib"
    try:
        merged.write_text(merge_written([str(lib) for lib in libs], "coxtalk_mapping"))
    except LibertyWriteError as error:
        raise MappingError(f"libraries cannot be merged: {error}") from None
    liberty = f"-liberty {merged}"
    script = "\n".join([f"read_liberty -lib {merged}",
                        f"read_verilog {verilog}",
                        f"synth -flatten -top {top}",
                        f"dfflibmap {liberty}",
                        f"abc {liberty}",
                        "opt_clean -purge",
                        "check -assert",
                        f"write_json {netlist}",
                        f"write_verilog -noattr {work / (top + '.v')}"]) + "\n"
    (work / "map.ys").write_text(script)

    # abc can hang where TERM is unset or TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    log = work / "yosys.log"
    try:
        with open(log, "w") as stream:
            status = subprocess.run(["yosys", "-q", "-s", "map.ys"], cwd=work, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys took over {TIMEOUT} s (log {log})") from None
    if status != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise MappingError(f"yosys failed (exit {status}): {' / '.join(tail)} (log {log})")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist (log {log})")

    modules = json.loads(netlist.read_text()).get("modules", {})
    if top not in modules:
        raise MappingError(f"netlist {netlist} has no module {top}")
    counts = {}
    for cell in modules[top].get("cells", {}).values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    if not counts:
        raise MappingError(f"{top} mapped to no cell at all (log {log})")
    foreign = sorted(set(counts) - cells)
    if foreign:
        raise MappingError(f"{top} uses cells that the libraries do not define: {', '.join(foreign)}")
    return counts
