# ----------------------------------------------------------------------
# test_liberty.py  Merging written Liberty files
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from coxtalk.liberty import LibertyWriteError, merge_written

LIB = Path(__file__).resolve().parent.parent / "lib" / "tt_025C_1v80"
INV = LIB / "sky130_fd_sc_hd__inv_1.lib"
NAND2 = LIB / "sky130_fd_sc_hd__nand2_1.lib"


def edited(tmp_path, source, old, new, name="edited.lib"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_merge_holds_every_cell_and_template_once():
    text = merge_written([str(INV), str(NAND2)], "merged")
    assert text.startswith('library ("merged") {')
    assert re.findall(r'cell \("(\S+)"\)', text) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    templates = re.findall(r'lu_table_template \("(\S+)"\)', text)
    own = set(re.findall(r'lu_table_template \("(\S+)"\)', INV.read_text() + NAND2.read_text()))
    assert sorted(templates) == sorted(own)
    assert text.count('voltage_map ("VPWR"') == 1
    assert text.count("{") == text.count("}")


def test_other_header_fails(tmp_path):
    other = edited(tmp_path, NAND2, "nom_temperature : 25;", "nom_temperature : 100;")
    with pytest.raises(LibertyWriteError, match="header differs"):
        merge_written([str(INV), str(other)], "merged")


def test_template_of_same_name_differing_fails(tmp_path):
    head = 'lu_table_template ("coxtalk_delay_11x12") {\n        variable_1 : '
    clash = edited(tmp_path, NAND2, head + '"input_net_transition";',
                   head + '"total_output_net_capacitance";')
    with pytest.raises(LibertyWriteError, match="template coxtalk_delay_11x12 differs"):
        merge_written([str(INV), str(clash)], "merged")


def test_cell_twice_fails():
    with pytest.raises(LibertyWriteError, match="defined twice"):
        merge_written([str(INV), str(INV)], "merged")


@pytest.mark.parametrize("old, new, message", [
    ("library (", "librar (", "not a library group"),
    ("    cell (", "    cel (", "unexpected line"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyWriteError, match=message):
        merge_written([str(edited(tmp_path, INV, old, new))], "merged")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyWriteError, match="not found"):
        merge_written([str(tmp_path / "absent.lib")], "merged")
    with pytest.raises(LibertyWriteError, match="no Liberty file"):
        merge_written([], "merged")
