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


def test_row_without_reason_fails():
    with pytest.raises(ValueError):
        gate_rows(["coxtalk:arcs:cell/tt/*/A-Z/*"])


# ----------------------------------------------------------------------
# Cells left out of a committed library
# ----------------------------------------------------------------------

LIB = ROOT / "lib"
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
# Arcs left out of a committed library
# ----------------------------------------------------------------------

ARC = re.compile(r"^liberty:arc:([^/\s]+)/([^/\s]+)/(\w+)-(\w+)/(\w+)\s+left out:")


def arcs_of(lib, cell):
    """(related, output, timing_type) of every timing group on the outputs of a cell."""
    from coxtalk.libread import load, name_of, text_of

    found = set()
    for group in load(lib).get_groups("cell", cell)[0].get_groups("pin"):
        for timing in group.get_groups("timing"):
            kind = text_of(timing, "timing_type", lib, required=False) or "combinational"
            found.add((text_of(timing, "related_pin", lib), name_of(group.args[0]), kind))
    return found


def left_out_rows():
    return [match.groups() for row in rows() if (match := ARC.match(row))]


def test_every_arc_row_is_read_by_the_characterisation():
    from coxtalk.characterise import left_out_arcs

    for corner in {row[1] for row in left_out_rows()}:
        listed = {(cell, related, output, kind) for cell, row_corner, related, output, kind
                  in left_out_rows() if row_corner == corner}
        assert left_out_arcs(PENDING, corner) == listed


def test_every_arc_left_out_is_held_and_not_written():
    for cell, corner, related, output, kind in left_out_rows():
        written = LIB / corner / f"{cell}.lib"
        if written.exists():
            assert (related, output, kind) not in arcs_of(written, cell)
        else:
            assert (cell, corner) in left_out_in_reports()
        assert (related, output, kind) in arcs_of(LIB / corner / "held" / f"{cell}.lib", cell)


def test_every_held_file_has_its_rows():
    listed = {(cell, corner) for cell, corner, *_ in left_out_rows()}
    held = {(path.stem, path.parent.parent.name) for path in LIB.glob("*/held/*.lib")}
    assert held == listed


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
                 f"build/lib/tt_025C_1v80/sky130_fd_sc_hd__{cell}.lib") for cell in sample_cells()
                if (LIB / "tt_025C_1v80" / f"sky130_fd_sc_hd__{cell}.lib").is_file()}
    expected |= {(f"lib/tt_025C_1v80/held/sky130_fd_sc_hd__{cell}.lib",
                  f"build/lib/tt_025C_1v80/held/sky130_fd_sc_hd__{cell}.lib")
                 for cell in sample_cells()
                 if (LIB / "tt_025C_1v80" / "held" / f"sky130_fd_sc_hd__{cell}.lib").is_file()}
    assert pairs == expected


def test_sample_holds_nand3_and_a_new_cell():
    cells = sample_cells()
    assert "nand3_1" in cells
    assert {"a221oi_1", "mux2i_1", "inv_1", "nand2_1"} & set(cells)
    for cell in cells:
        name = f"sky130_fd_sc_hd__{cell}.lib"
        assert ((LIB / "tt_025C_1v80" / name).is_file()
                or (LIB / "tt_025C_1v80" / "held" / name).is_file())
