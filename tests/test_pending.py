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
