# ----------------------------------------------------------------------
# test_pending.py  Pending list holds no gate
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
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


# ----------------------------------------------------------------------
# Corners of the specification not built
# ----------------------------------------------------------------------
# signoff run stops failing a corner with no lib once the configuration has
# [[spec]] rows, so this check stands in for it (tool rows
# tool:signoff:corner_present:CORNER).

CORNER_ROW = re.compile(r"^(?:coxtalk:liberty:([^/\s]+)/present|"
                        r"tool:signoff:corner_present:(\S+))\s")


def corners_of(limits):
    """Names of the [[corner]] entries of a limits file."""
    data = tomllib.loads(Path(limits).read_text())
    corners = data.get("corner")
    if not corners or not all(isinstance(entry, dict) and entry.get("name") for entry in corners):
        raise ValueError(f"{limits}: no named [[corner]] entries")
    return [entry["name"] for entry in corners]


def unlisted_corners(corners, lib_root, listed_rows):
    """Corners with no library under lib_root that no row names as not built."""
    named = set()
    for row in listed_rows:
        match = CORNER_ROW.match(row)
        if match:
            named.add(match[1] or match[2])
    return [corner for corner in corners
            if not list((Path(lib_root) / corner).glob("*.lib")) and corner not in named]


def test_every_corner_without_library_is_listed():
    corners = corners_of(ROOT / "signoff" / "coxtalk.limits.toml")
    assert "tt_025C_1v80" in corners
    assert not unlisted_corners(corners, LIB, rows())


def test_corner_with_neither_library_nor_row_is_found(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "cell.lib").write_text("")
    listed = ["tool:signoff:corner_present:ss  tool: not built",
              "coxtalk:liberty:fx/present  not built"]
    assert unlisted_corners(["tt", "ss", "fx", "ff"], tmp_path, listed) == ["ff"]
    assert unlisted_corners(["ff", "tt"], tmp_path, listed) == ["ff"]


def test_row_of_another_corner_does_not_count(tmp_path):
    assert unlisted_corners(["ss"], tmp_path, ["tool:signoff:corner_present:ss_x  tool: x"]) \
        == ["ss"]


@pytest.mark.parametrize("text", ['kind = "models"\n', '[[corner]]\nvdd = 1.8\n',
                                  '[[corner]\nname = "tt"\n'], ids=["none", "unnamed", "garbled"])
def test_limits_without_named_corners_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError):
        corners_of(limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners_of(tmp_path / "none.toml")
