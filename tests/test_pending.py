# ----------------------------------------------------------------------
# test_pending.py  Pending list holds no gate
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
GATES = re.compile(r":(arcs|reference)\b|accuracy|unseen|timed path|median", re.IGNORECASE)
KEYS  = re.compile(r":(arcs|reference)\b")
TESTS = re.compile(r"\btests/test_\w+\.py\b")


def rows():
    return [line for line in PENDING.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]


def test_every_row_has_a_reason():
    for row in rows():
        assert len(row.split(None, 1)) == 2, row


def gate_rows(listed):
    """Rows that hold a gate. A signoff item that the tool itself cannot judge may stand
    as a row whose reason starts with 'tool:' and names the test that stands in for it."""
    found = []
    for row in listed:
        key, reason = row.split(None, 1)
        stand_in = [name for name in TESTS.findall(reason) if (ROOT / name).is_file()]
        if reason.startswith("tool:") and stand_in:
            if GATES.search(KEYS.sub("", key) + " " + reason):
                found.append(row)
        elif GATES.search(row):
            found.append(row)
    return found


def test_no_gate_stands_pending():
    assert not gate_rows(rows())


@pytest.mark.parametrize("row, gate", [
    ("coxtalk:arcs:cell/tt/*/A-Z/*  tool: the check loads Z otherwise; tests/test_timed.py "
     "stands in", False),
    ("coxtalk:arcs:cell/tt/*/A-Z/*  the tables miss by 12%; tests/test_timed.py stands in", True),
    ("coxtalk:arcs:cell/tt/*/A-Z/*  tool: the check loads Z otherwise", True),
    ("coxtalk:arcs:cell/tt/*/A-Z/*  tool: tests/test_none.py stands in", True),
    ("coxtalk:arcs:cell/tt/*/A-Z/*  tool: the median misses; tests/test_timed.py stands in", True),
    ("coxtalk:reference:tt/extracted  over the limit", True),
    ("views:sdf  SDF view not built", False),
], ids=["tool row", "no tool", "no stand-in", "missing stand-in", "gate word", "reference",
        "plain"])
def test_gate_rows(row, gate):
    assert bool(gate_rows([row])) == gate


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
