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
