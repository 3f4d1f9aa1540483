# ----------------------------------------------------------------------
# test_libread.py  Liberty reader on the kit and made-up files
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from coxtalk.kit import Kit
from coxtalk.libread import LibertyError, grid, pin_capacitance, read_cell, read_header

CASES = Path(__file__).parent / "cases" / "libread"
TINY = CASES / "tiny.lib"

HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
    "default_operating_conditions", "voltage", "process", "temperature", "tree_type",
]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def kit_lib(kit):
    return kit.liberty("tt_025C_1v80")


def edited(tmp_path, old, new, source=TINY):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

def test_kit_header(kit_lib):
    header = read_header(kit_lib)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.input_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.nom_voltage == 1.8
    assert header.operating_conditions.name == header.default_operating_conditions
    assert header.operating_conditions.tree_type == "balanced_tree"


@pytest.mark.parametrize("name, attribute", [("no_time_unit.lib", "time_unit"),
                                             ("bad_nom_voltage.lib", "nom_voltage")])
def test_garbled_header_files(name, attribute):
    with pytest.raises(LibertyError, match=f"{name}.*{attribute}"):
        read_header(CASES / name)


@pytest.mark.parametrize("attribute", HEADER_ATTRIBUTES)
def test_each_header_attribute_required(tmp_path, attribute):
    line = re.search(rf"^\s*{attribute}\s*[:(].*$", TINY.read_text(), re.M).group(0)
    with pytest.raises(LibertyError, match=attribute):
        read_header(edited(tmp_path, line, ""))


@pytest.mark.parametrize("old, new, attribute", [
    ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 100.5", "input_threshold_pct_rise"),
    ("output_threshold_pct_fall : 50.0", "output_threshold_pct_fall : -0.5", "output_threshold_pct_fall"),
    ("slew_lower_threshold_pct_fall : 20.0", "slew_lower_threshold_pct_fall : 80.0", "slew_lower_threshold_pct_fall"),
    ("nom_voltage : 1.8", "nom_voltage : 0.0", "nom_voltage"),
    ("slew_derate_from_library : 1.0", "slew_derate_from_library : -1.0", "slew_derate_from_library"),
    ('time_unit : "1ns"', 'time_unit : "1xs"', "time_unit"),
    ('(1.0, "pf")', '(1.0, "nf")', "capacitive_load_unit"),
    ('"balanced_tree"', '"bushy_tree"', "tree_type"),
    ('default_operating_conditions : "tiny_tt"', 'default_operating_conditions : "tiny_ss"', "operating_conditions"),
    ("nom_process : 1.0;", "nom_process : 1.0;\n    nom_process : 2.0;", "nom_process"),
])
def test_bad_header_values(tmp_path, old, new, attribute):
    with pytest.raises(LibertyError, match=attribute):
        read_header(edited(tmp_path, old, new))


def test_missing_and_unparsable_files(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        read_header(tmp_path / "absent.lib")
    with pytest.raises(LibertyError, match="syntax"):
        read_header(edited(tmp_path, "    }\n\n    cell", "\n    cell"))


# ----------------------------------------------------------------------
# Cells and grids
# ----------------------------------------------------------------------

def kit_grids(lib_path, cell):
    text = Path(lib_path).read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    pattern = r'cell_rise \("[^"]*"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);'
    return [tuple([float(x) for x in index.split(",")] for index in found)
            for found in re.findall(pattern, text[start:end])]


def test_kit_nand3(kit, kit_lib):
    name = kit.cell_name("nand3_1")
    cell = read_cell(kit_lib, name)
    assert cell.inputs == ["A", "B", "C"] and cell.outputs == ["Y"]
    assert cell.pins["Y"].function == "(!A) | (!B) | (!C)"
    assert {pg.name: pg.pg_type for pg in cell.pg_pins}["VPWR"] == "primary_power"

    grids = [grid(cell, "Y", pin) for pin in cell.inputs]
    assert grids == kit_grids(kit_lib, name)
    for index_1, index_2 in grids:
        assert len(index_1) == len(index_2) == 7
    assert grids[0][1][-1] == cell.pins["Y"].max_capacitance


def test_kit_flip_flop_and_tristate(kit, kit_lib):
    flop = read_cell(kit_lib, kit.cell_name("sdfxtp_1"))
    assert flop.ff.names == ("IQ", "IQ_N") and flop.ff.clocked_on == "CLK"
    assert flop.ff.next_state == "(D&!SCE) | (SCD&SCE)" and not flop.statetable
    assert grid(flop, "D", "CLK", "rise_constraint", timing_type="setup_rising")[0]

    buffer = read_cell(kit_lib, kit.cell_name("ebufn_2"))
    assert buffer.pins["Z"].three_state == "(TE_B)"
    with pytest.raises(LibertyError, match="timing_type"):
        grid(buffer, "Z", "TE_B", "rise_transition")

    with pytest.raises(LibertyError, match="nand3_9"):
        read_cell(kit_lib, kit.cell_name("nand3_9"))


def test_no_table_values_kept(kit, kit_lib):
    cell = read_cell(kit_lib, kit.cell_name("nand3_1"))
    table = cell.pins["Y"].timings[0].tables["cell_rise"]
    assert set(vars(table)) == {"kind", "template", "index_1", "index_2"}


def test_tiny_cell():
    cell = read_cell(TINY, "tiny_nand2")
    assert cell.pins["A"].max_transition == 1.25
    assert cell.pins["B"].max_transition is None
    assert (cell.pins["Y"].max_capacitance, cell.pins["Y"].max_transition) == (0.2, 1.5)
    assert grid(cell, "Y", "A") == ([0.1, 0.3, 0.9], [0.004, 0.04])
    assert grid(cell, "Y", "A", "cell_fall") == ([0.05, 0.5], [0.001, 0.01, 0.1])

    with pytest.raises(LibertyError, match="unconditional"):
        grid(cell, "Y", "B")
    with pytest.raises(LibertyError, match="no timing group"):
        grid(cell, "Y", "C")
    with pytest.raises(LibertyError, match="rise_constraint"):
        grid(cell, "Y", "A", "rise_constraint")
    with pytest.raises(LibertyError, match="pin Q"):
        grid(cell, "Q", "A")
    with pytest.raises(LibertyError, match="tiny_nor2"):
        read_cell(TINY, "tiny_nor2")


@pytest.mark.parametrize("old, new, attribute", [
    ("max_capacitance : 0.2;", "", "max_capacitance"),
    ("max_transition : 1.5;", "max_transition : fast;", "max_transition"),
    ("max_transition : 1.25;", "max_transition : 0.0;", "max_transition"),
    ('index_1 ("0.1, 0.3, 0.9");', 'index_1 ("0.1, x, 0.9");', "index_1"),
    ('related_pin : "B";', "", "related_pin"),
    ('direction : "output";', 'direction : "sideways";', "direction"),
])
def test_bad_cell_values(tmp_path, old, new, attribute):
    with pytest.raises(LibertyError, match=attribute):
        read_cell(edited(tmp_path, old, new), "tiny_nand2")


# ----------------------------------------------------------------------
# Receiver pins
# ----------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def test_pin_capacitance_in_pf():
    library = ROOT / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.lib"
    assert pin_capacitance(library, "sky130_fd_sc_hd__inv_1", "A") == pytest.approx(2.423e-15)


def test_pin_capacitance_in_ff():
    found = pin_capacitance(CASES / "receiver_ff.lib", "tiny_receiver", "A")
    assert found == pytest.approx(2.5e-15)


@pytest.mark.parametrize("cell, pin, message", [
    ("tiny_receiver", "B", "not positive"),
    ("tiny_receiver", "C", "capacitance missing"),
    ("tiny_receiver", "Z", "pin Z not found"),
    ("nokit_receiver", "A", "not found"),
])
def test_bad_receiver_pin_fails(cell, pin, message):
    with pytest.raises(LibertyError, match=message):
        pin_capacitance(CASES / "receiver_ff.lib", cell, pin)


# ----------------------------------------------------------------------
# Cache of parsed libraries
# ----------------------------------------------------------------------

def reread_after(tmp_path, old, new, keep):
    """Capacitance of pin A before and after an edit; keep names the file status left unchanged."""
    import os
    import shutil

    path = tmp_path / "receiver_ff.lib"
    shutil.copy(CASES / "receiver_ff.lib", path)
    first = pin_capacitance(path, "tiny_receiver", "A")
    before = path.stat()
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    if keep == "mtime":
        os.utime(path, ns=(before.st_atime_ns, before.st_mtime_ns))
    else:
        os.utime(path, ns=(before.st_atime_ns, before.st_mtime_ns + 2_000_000_000))
    after = path.stat()
    assert (after.st_mtime_ns == before.st_mtime_ns) == (keep == "mtime")
    assert (after.st_size == before.st_size) == (keep == "size")
    return first, pin_capacitance(path, "tiny_receiver", "A")


def test_changed_file_is_read_again_at_the_same_size(tmp_path):
    first, second = reread_after(tmp_path, "capacitance : 2.5;", "capacitance : 3.5;", "size")
    assert (first, second) == (pytest.approx(2.5e-15), pytest.approx(3.5e-15))


def test_changed_file_is_read_again_at_the_same_time(tmp_path):
    first, second = reread_after(tmp_path, "capacitance : 2.5;", "capacitance : 2.75;", "mtime")
    assert (first, second) == (pytest.approx(2.5e-15), pytest.approx(2.75e-15))
