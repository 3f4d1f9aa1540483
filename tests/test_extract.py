# ----------------------------------------------------------------------
# test_extract.py  Magic cell extraction and port order checks
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from coxtalk.extract import (SCRIPT, ExtractError, cell_area_um2, element_counts,
                             extract_cell, kit_ports, macro_area_um2, main,
                             match_ports, netlist_ports)
from coxtalk.kit import Kit, KitError

CASES = Path(__file__).parent / "cases" / "extract"
KIT = Kit()
NAND3 = "sky130_fd_sc_hd__nand3_1"
NAND3_PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


def run_script(tmp_path, **settings):
    environment = dict(os.environ, PDK_ROOT=str(KIT.pdk.parent), OUT=str(tmp_path), **settings)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(KIT.magicrc), str(SCRIPT)]
    return subprocess.run(command, cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def fake_kit(root, gds=True, spice=None):
    """Kit under root linking the real kit files, less the GDS or with another SPICE."""
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    library.mkdir(parents=True)
    (root / "sky130A" / "libs.tech").symlink_to(KIT.pdk / "libs.tech")
    if gds:
        (library / "gds").symlink_to(KIT.ref / "gds")
    if spice is None:
        (library / "spice").symlink_to(KIT.ref / "spice")
    else:
        (library / "spice").mkdir()
        shutil.copy(spice, library / "spice" / "sky130_fd_sc_hd.spice")
    return Kit(pdk_root=root)


# ----------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------

def test_kit_ports():
    assert kit_ports("nand3_1", KIT) == NAND3_PORTS


def test_ports_differing_from_kit_raise():
    netlist = CASES / "nand3_1_ports_differ.spice"
    with pytest.raises(ExtractError, match="netlist: A B Z VGND VNB VPB VPWR Y; kit: A B C VGND"):
        match_ports(netlist, NAND3, NAND3_PORTS)


def test_shuffled_ports_take_kit_order(tmp_path):
    netlist = tmp_path / "nand3_1.spice"
    shutil.copy(CASES / "nand3_1_ports_shuffled.spice", netlist)
    assert netlist_ports(netlist, NAND3) == ["VPB", "VNB", "VGND", "VPWR", "A", "B", "Y", "C"]

    match_ports(netlist, NAND3, NAND3_PORTS)
    assert netlist_ports(netlist, NAND3) == NAND3_PORTS
    assert element_counts(netlist, NAND3) == (6, 2, 0)


def test_netlist_without_subckt_raises():
    with pytest.raises(ExtractError, match=f"no .subckt {NAND3}"):
        netlist_ports(CASES / "nand3_1_no_subckt.spice", NAND3)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(ExtractError, match="not found"):
        netlist_ports(tmp_path / "absent.spice", NAND3)


def test_ports_through_an_include(tmp_path):
    """signoff's netlist of a bench includes the configured one."""
    shutil.copy(CASES / "nand3_1_ports_shuffled.spice", tmp_path / "cell.spice")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "cells.spice").write_text('* cells\n.include "../cell.spice"\n')
    assert netlist_ports(tmp_path / "sub" / "cells.spice", NAND3) == \
        ["VPB", "VNB", "VGND", "VPWR", "A", "B", "Y", "C"]


def test_includes_without_subckt_raise(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".INCLUDE 'a.spice'\n")
    with pytest.raises(ExtractError, match=f"no .subckt {NAND3} in .*a.spice, .*b.spice"):
        netlist_ports(tmp_path / "a.spice", NAND3)


def test_missing_include_raises(tmp_path):
    (tmp_path / "a.spice").write_text('.include "gone.spice"\n')
    with pytest.raises(ExtractError, match="gone.spice, included by .*a.spice, not found"):
        netlist_ports(tmp_path / "a.spice", NAND3)


# ----------------------------------------------------------------------
# Cell area
# ----------------------------------------------------------------------

def test_cell_area_from_kit_lef():
    assert cell_area_um2("nand3_1", KIT) == pytest.approx(1.840 * 2.720)


def test_area_of_good_macro():
    assert macro_area_um2(CASES / "sizes.lef", "sky130_fd_sc_hd__buf_1") == pytest.approx(1.380 * 2.720)


@pytest.mark.parametrize("cell, message", [
    ("sky130_fd_sc_hd__nand3_1", "has no SIZE"),
    ("sky130_fd_sc_hd__nand2_1", "garbled SIZE"),
    ("sky130_fd_sc_hd__inv_1",   "not positive"),
    ("sky130_fd_sc_hd__nor2_1",  "no MACRO"),
])
def test_bad_area_raises(cell, message):
    with pytest.raises(ExtractError, match=message):
        macro_area_um2(CASES / "sizes.lef", cell)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__nand3_99"):
        extract_cell("nand3_99", tmp_path, KIT)


def test_cell_absent_from_gds_fails(tmp_path):
    kit = fake_kit(tmp_path / "pdk", spice=CASES / "ghost_1.spice")
    with pytest.raises(ExtractError, match="cell sky130_fd_sc_hd__ghost_1 not found in .*gds"):
        extract_cell("ghost_1", tmp_path / "out", kit)


def test_missing_gds_fails(tmp_path):
    kit = fake_kit(tmp_path / "pdk", gds=False)
    with pytest.raises(KitError, match="cell GDS not found"):
        extract_cell(NAND3, tmp_path / "out", kit)
    assert not (tmp_path / "out").exists()


def test_script_rejects_missing_gds(tmp_path):
    result = run_script(tmp_path, CELL=NAND3, GDS=str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert f"cell GDS not found at {tmp_path / 'absent.gds'}" in result.stderr


def test_nokit_fails(tmp_path, capsys):
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    assert main(["nand3_1", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic not found on PATH"):
        extract_cell(NAND3, tmp_path, KIT)


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

def test_extract_nand3(tmp_path):
    netlist = extract_cell(NAND3, tmp_path, KIT)
    assert netlist == tmp_path / f"{NAND3}.spice"
    assert netlist_ports(netlist, NAND3) == NAND3_PORTS

    devices, capacitors, resistors = element_counts(netlist, NAND3)
    assert devices == 6
    assert capacitors > 0
    assert resistors == 0

    models = {line.split()[5] for line in netlist.read_text().splitlines() if line.startswith("X")}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    assert (tmp_path / "work" / NAND3 / f"{NAND3}.ext").is_file()


def test_extract_nand3_with_resistance(tmp_path):
    netlist = extract_cell(NAND3, tmp_path, KIT, mode="rc")
    assert netlist_ports(netlist, NAND3) == NAND3_PORTS
    devices, capacitors, resistors = element_counts(netlist, NAND3)
    assert devices == 6
    assert capacitors > 0 and resistors > 0


def test_plain_nand3_is_the_kit_subckt(tmp_path):
    netlist = extract_cell(NAND3, tmp_path, KIT, mode="plain")
    assert netlist_ports(netlist, NAND3) == NAND3_PORTS
    assert element_counts(netlist, NAND3) == (6, 0, 0)
    kit_lines = KIT.spice.read_text().splitlines()
    first = kit_lines.index(next(line for line in kit_lines if line.startswith(f".subckt {NAND3} ")))
    copied = netlist.read_text().splitlines()
    start = copied.index(kit_lines[first])
    assert copied[start:] == kit_lines[first:first + len(copied) - start]
    assert copied[-1].lower().startswith(".ends")


def test_plain_without_ends_fails(tmp_path):
    spice = tmp_path / "kit.spice"
    spice.write_text(f".subckt {NAND3} {' '.join(NAND3_PORTS)}\nX0 Y A VGND VNB nfet w=1 l=1\n")

    class Broken:
        def __init__(self):
            self.spice = spice

        def cell_name(self, cell):
            return KIT.cell_name(cell)

    with pytest.raises(ExtractError, match="no .ends"):
        extract_cell(NAND3, tmp_path / "out", Broken(), mode="plain")


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(ExtractError, match="none of c, rc, plain"):
        extract_cell(NAND3, tmp_path, KIT, mode="r")
