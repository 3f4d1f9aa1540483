# ----------------------------------------------------------------------
# test_pending.py  Pending list holds no gate
# ----------------------------------------------------------------------

import re
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
GATES = re.compile(r":(arcs|reference)\b|accuracy|unseen|timed path|median", re.IGNORECASE)


def rows():
    return [line for line in PENDING.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]


def test_every_row_has_a_reason():
    for row in rows():
        assert len(row.split(None, 1)) == 2, row


def test_no_gate_stands_pending():
    assert not [row for row in rows() if GATES.search(row)]


# ----------------------------------------------------------------------
# Cells left out of a committed library
# ----------------------------------------------------------------------

LIB = PENDING.parent.parent / "lib"
PRESENT = re.compile(r"^coxtalk:liberty:(\S+)/(\S+)/present\s+left out:")


def left_out_in_reports():
    found = set()
    for report in LIB.glob("*/report.txt"):
        for line in report.read_text().splitlines():
            match = re.match(r"^(\S+): left out,", line)
            if match:
                found.add((match[1], report.parent.name))
    return found


def test_reports_exist():
    assert list(LIB.glob("*/report.txt"))


def test_every_cell_left_out_is_listed():
    listed = {(match[1], match[2]) for row in rows() if (match := PRESENT.match(row))}
    assert left_out_in_reports() <= listed


def test_every_listed_cell_is_left_out():
    listed = {(match[1], match[2]) for row in rows() if (match := PRESENT.match(row))}
    assert listed <= left_out_in_reports()
    for cell, corner in listed:
        assert not (LIB / corner / f"{cell}.lib").exists()


# ----------------------------------------------------------------------
# CI sample
# ----------------------------------------------------------------------

ROOT = PENDING.parent.parent


def sample_cells():
    match = re.search(r"^SAMPLE\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert match, "Makefile has no SAMPLE"
    return match[1].split()


def test_sample_is_rebuilt_cell_by_cell():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "coxtalk.toml").read_text())
    pairs = {(entry["committed"], entry["built"]) for entry in config["rebuilt"]}
    expected = {(f"lib/tt_025C_1v80/sky130_fd_sc_hd__{cell}.lib",
                 f"build/lib/tt_025C_1v80/sky130_fd_sc_hd__{cell}.lib") for cell in sample_cells()}
    assert pairs == expected


def test_sample_holds_nand3_and_a_new_cell():
    cells = sample_cells()
    assert "nand3_1" in cells
    assert {"a221oi_1", "mux2i_1", "inv_1", "nand2_1"} & set(cells)
    for cell in cells:
        assert (LIB / "tt_025C_1v80" / f"sky130_fd_sc_hd__{cell}.lib").is_file()
