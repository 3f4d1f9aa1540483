# ----------------------------------------------------------------------
# test_library.py  The committed tt library holds the cells of the requirements
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from coxtalk.liberty import merge_written
from coxtalk.mapping import library_cells

ROOT     = Path(__file__).resolve().parent.parent
TT       = ROOT / "lib" / "tt_025C_1v80"
PREFIX   = "sky130_fd_sc_hd__"
REQUIRED = ["buf_8", "nand3_1", "a221oi_1", "mux2i_1", "ebufn_2", "sdfxtp_1"]


def written_files():
    """The library's own files, not those kept in held/."""
    return sorted(TT.glob("*.lib"))


def left_out_rows():
    """signoff/pending rows of the cells left out of the tt library, by short cell name."""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {match[1]: row for row in rows
            if (match := re.match(rf"^coxtalk:liberty:{PREFIX}(\S+)/tt_025C_1v80/present\s", row))}


def required_cases():
    """A cell left out stays a case, a listed miss that names its row."""
    listed = left_out_rows()
    return [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=listed[cell]))
            if cell in listed else cell for cell in REQUIRED]


@pytest.mark.parametrize("cell", required_cases())
def test_required_cell_is_in_the_tt_library(cell):
    assert f"{PREFIX}{cell}" in library_cells(written_files())


def sta_messages(libraries, folder):
    """Lines that OpenSTA prints while it reads the given files, one read_liberty each."""
    program = shutil.which("sta")
    assert program, "sta is not on PATH"
    script = folder / "read.tcl"
    script.write_text("".join(f"read_liberty {lib}\n" for lib in libraries))
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    return [line for line in result.stdout.splitlines() if line.strip()]


def merged_library(folder):
    merged = folder / "merged.lib"
    merged.write_text(merge_written([str(lib) for lib in written_files()], "coxtalk_tt_025C_1v80"))
    return merged


def test_opensta_reads_the_tt_library_merged_without_message(tmp_path):
    assert sta_messages([merged_library(tmp_path)], tmp_path) == []


def test_opensta_warns_on_the_files_read_apart(tmp_path):
    """The message check sees a warning: the files read one by one share a library name."""
    messages = sta_messages(written_files()[:2], tmp_path)
    assert messages and all("Warning 1140" in line for line in messages)


def yosys_read(library, folder):
    """Exit status and the lines that Yosys prints in quiet mode while it reads the file."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library.name}"],
                            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    return result.returncode, [line for line in result.stdout.splitlines() if line.strip()]


def test_yosys_reads_the_tt_library_merged_without_message(tmp_path):
    assert yosys_read(merged_library(tmp_path), tmp_path) == (0, [])


def test_yosys_read_of_a_cut_library_fails(tmp_path):
    """The read reports a file cut short: its status and lines are what the case above sees."""
    whole = merged_library(tmp_path).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(whole[: len(whole) // 2])
    status, lines = yosys_read(cut, tmp_path)
    assert status != 0 and lines
