# ----------------------------------------------------------------------
# test_study.py  Kit median by cell and arc class
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from coxtalk.study import (StudyError, check_overall, delays_and_slews, main, markdown, medians,
                           read_errors, signoff_median)

CASES = Path(__file__).parent / "cases" / "study"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"


# Signed errors of the case, in %: inv_1 rise +10, -2, +10 and fall -5;
# nand2_1 rise +1 and fall +40, -4.
def test_medians_by_hand():
    table = medians(read_errors(CASES / "reference.csv"))
    assert table[(INV, "cell_rise")] == pytest.approx((10.0, 10.0, 3))
    assert table[(INV, None)] == pytest.approx((7.5, 4.0, 4))
    assert table[(NAND2, "cell_fall")] == pytest.approx((22.0, 18.0, 2))
    assert table[(NAND2, None)] == pytest.approx((4.0, 1.0, 3))
    assert table[(None, "cell_rise")] == pytest.approx((6.0, 5.5, 4))
    assert table[(None, "cell_fall")] == pytest.approx((5.0, -4.0, 3))
    assert table[(None, None)] == pytest.approx((5.0, 1.0, 7))


def test_slower_own_table_is_positive():
    errors = {(cell, table): error for cell, table, error in read_errors(CASES / "reference.csv")
              if table == "cell_fall"}
    assert errors[(INV, "cell_fall")] == pytest.approx(-5.0)


def test_overall_against_signoff_figure():
    table = medians(read_errors(CASES / "reference.csv"))
    figure = signoff_median(CASES / "report.json", "tt_025C_1v80")
    check_overall(table, figure, "case")
    with pytest.raises(StudyError, match="differs from signoff's 5.020%"):
        check_overall(table, figure + 0.02, "case")


@pytest.mark.parametrize("name, message", [
    ("no_kit_column.csv", "no column kit_ps"),
    ("garbled_value.csv", "garbled_value.csv:3: values 'fast', '200' are not numbers"),
    ("zero_kit.csv", "has no error"),
    ("empty.csv", "no entries"),
    ("nan_own.csv", "nan_own.csv:3: own nan ps against kit 200.0 ps is not a number"),
    ("not_utf8.csv", "not_utf8.csv: not UTF-8 text"),
    ("absent.csv", "not found"),
])
def test_bad_reference_tables_fail(name, message):
    with pytest.raises(StudyError, match=message):
        read_errors(CASES / name)


def test_report_without_figure_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(StudyError, match="no figure kit_median_error_tt_025C_1v80_extracted_pct"):
        signoff_median(report, "tt_025C_1v80")
    report.write_text("{")
    with pytest.raises(StudyError, match="no figures"):
        signoff_median(report, "tt_025C_1v80")


def test_report_figure_not_a_number_fails(tmp_path):
    with pytest.raises(StudyError, match="is nan, not a number"):
        signoff_median(CASES / "report_nan.json", "tt_025C_1v80")
    report = tmp_path / "report.json"
    for figure in ("6.9", True, None):
        report.write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": figure}}))
        with pytest.raises(StudyError, match="not a number"):
            signoff_median(report, "tt_025C_1v80")


def test_command_reports_bad_inputs_without_traceback(capsys):
    assert main(["--mode", "C only", str(CASES / "not_utf8.csv"), str(CASES / "report.json")]) == 1
    assert main(["--mode", "C only", str(CASES / "reference.csv"), str(CASES / "report_nan.json")]) == 1
    err = capsys.readouterr().err
    assert "Traceback" not in err
    assert "not UTF-8" in err and "not a number" in err


def test_plain_figure_is_read_and_two_figures_fail(tmp_path):
    report = tmp_path / "report.json"
    plain = "kit_median_error_tt_025C_1v80_plain_pct"
    report.write_text(json.dumps({"figures": {plain: 9.4}}))
    assert signoff_median(report, "tt_025C_1v80") == pytest.approx(9.4)
    report.write_text(json.dumps({"figures": {plain: 9.4,
                                              "kit_median_error_tt_025C_1v80_extracted_pct": 6.9}}))
    with pytest.raises(StudyError, match="both figures"):
        signoff_median(report, "tt_025C_1v80")


def test_cell_of_one_mode_only_shows_not_built():
    full = medians(read_errors(CASES / "reference.csv"))
    inverter = {key: value for key, value in full.items() if key[0] in (INV, None)}
    text = markdown([full, inverter], ["first", "second"])
    assert "| nand2_1 | 4.00 (3) | not built |" in text
    assert "| inv_1 | cell_fall | 5.00 (-5.00, 1) | 5.00 (-5.00, 1) |" in text


def test_command_fails_on_mismatch(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 6.0}}))
    assert main(["--mode", "C only", str(CASES / "reference.csv"), str(report)]) == 1
    assert "differs from signoff's 6.000%" in capsys.readouterr().err
    assert main(["--mode", "C only", str(CASES / "reference.csv"), str(CASES / "report.json")]) == 0


def test_constraints_are_left_out_of_the_study():
    rows = [("c", "cell_rise", 1.0), ("c", "rise_constraint", 50.0), ("c", "fall_constraint", 60.0)]
    assert delays_and_slews(rows) == [("c", "cell_rise", 1.0)]
