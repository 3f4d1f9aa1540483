# ----------------------------------------------------------------------
# test_mapping.py  Yosys mapping with the written libraries
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from coxtalk.mapping import MappingError, library_cells, map_design

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mapping"
TT_LIBS = sorted((ROOT / "lib" / "tt_025C_1v80").glob("*.lib"))
PREFIX = "sky130_fd_sc_hd__"


def tt_lib(cell):
    return ROOT / "lib" / "tt_025C_1v80" / f"{PREFIX}{cell}.lib"


def test_library_cells():
    assert library_cells([tt_lib("nand3_1"), tt_lib("buf_8")]) == {f"{PREFIX}nand3_1", f"{PREFIX}buf_8"}


def test_missing_or_empty_library_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        library_cells([tmp_path / "absent.lib"])
    empty = tmp_path / "empty.lib"
    empty.write_text('library ("empty") {\n}\n')
    with pytest.raises(MappingError, match="no cell"):
        library_cells([empty])


def test_small_design_maps_on_tt_library(tmp_path):
    counts = map_design(CASES / "small_comb.v", "small_comb", TT_LIBS, tmp_path)
    assert set(counts) <= library_cells(TT_LIBS)
    assert sum(counts.values()) >= 8
    netlist = (tmp_path / "small_comb.v").read_text()
    assert "$_" not in netlist


def test_six_cells_without_inverter_and_nand2_fail(tmp_path):
    libs = [lib for lib in TT_LIBS if lib.stem not in (f"{PREFIX}inv_1", f"{PREFIX}nand2_1")]
    with pytest.raises(MappingError, match="yosys failed"):
        map_design(CASES / "small_comb.v", "small_comb", libs, tmp_path)


def test_register_without_flip_flop_cell_fails(tmp_path):
    libs = [tt_lib("inv_1"), tt_lib("nand2_1")]
    with pytest.raises(MappingError, match="flip-flops are not supported"):
        map_design(CASES / "toggle.v", "toggle", libs, tmp_path)


def test_counter_maps_on_tt_library(tmp_path):
    counts = map_design(CASES / "counter.v", "counter", TT_LIBS, tmp_path)
    assert counts.get(f"{PREFIX}dfxtp_1") == 4
    assert f"{PREFIX}sdfxtp_1" not in counts
    assert set(counts) <= library_cells(TT_LIBS)


def test_cell_outside_the_libraries_fails(tmp_path):
    with pytest.raises(MappingError, match="do not define: sky130_fd_sc_hd__xor2_1"):
        map_design(CASES / "foreign.v", "foreign", TT_LIBS, tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(MappingError, match="absent.v not found"):
        map_design(CASES / "absent.v", "absent", TT_LIBS, tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys not found on PATH"):
        map_design(CASES / "small_comb.v", "small_comb", TT_LIBS, tmp_path)
