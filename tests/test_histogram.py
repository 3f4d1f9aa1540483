# ----------------------------------------------------------------------
# test_histogram.py  Kit error histograms by arc class
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from coxtalk.histogram import (CLASSES, HistogramError, check_figure, main, read_entries,
                               read_run, summarise)

CASES     = Path(__file__).parent / "cases" / "histogram"
CORNER    = "tt_025C_1v80"
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run(case, report, out):
    return main(["--corner", CORNER, "--csv", str(CASES / case), "--report", str(CASES / report),
                 "--out", str(out)])


# ----------------------------------------------------------------------
# Classes and medians
# ----------------------------------------------------------------------

def test_counts_per_class_match_the_table():
    path = CASES / "mixed.csv"
    summary = summarise(read_entries(path)[1])
    counts = {name: summary[name]["count"] for name in CLASSES}
    assert counts == {"cell_rise": 3, "cell_fall": 2, "rise_transition": 1,
                      "fall_transition": 2, "constraints": 3, "three-state": 2}
    assert sum(counts.values()) == len(path.read_text().splitlines()) - 1


# Signed errors of small.csv, in %: cell_rise +2, -4, +10 and cell_fall -1, +7.
def test_medians_by_hand():
    rows, entries = read_entries(CASES / "small.csv")
    summary = summarise(entries)
    rise, fall = summary["cell_rise"], summary["cell_fall"]
    assert (rise["median"], rise["signed"], rise["percentile"]) == pytest.approx((4.0, 2.0, 8.8))
    assert (fall["median"], fall["signed"], fall["percentile"]) == pytest.approx((4.0, 3.0, 6.4))
    check_figure(rows, read_run(CASES / "small.json", CORNER), "small.csv")


def test_class_without_entries_is_reported(tmp_path, capsys):
    (tmp_path / "constraints.png").write_bytes(SIGNATURE)
    assert run("small.csv", "small.json", tmp_path) == 0
    text = capsys.readouterr().out
    assert "| constraints | 0 | n/a | n/a | n/a | none, the class has no entries |" in text
    assert "| three-state | 0 |" in text
    assert f"| cell_rise | 3 | 4.00 | +2.00 | 8.80 | {tmp_path / 'cell_rise.png'} |" in text
    assert "signoff run coxtalk version 1.6c wrote with verdict PASS" in text
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell_fall.png", "cell_rise.png"]


def test_plots_are_written(tmp_path, capsys):
    assert run("mixed.csv", "mixed.json", tmp_path) == 0
    for name in CLASSES:
        assert (tmp_path / f"{name}.png").read_bytes().startswith(SIGNATURE)
    text = capsys.readouterr().out
    assert text.startswith(f"# Kit error histograms at {CORNER}\n")
    assert "Of the 2 three-state entries, 1 belong to three_state_disable tables." in text


# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.csv", "not found"),
    ("empty.csv", "no entries"),
    ("garbled_value.csv", "garbled_value.csv:3: values 'fast', '25' are not numbers"),
    ("zero_kit.csv", "has no error"),
    ("no_timing_type.csv", "no column timing_type"),
    ("unknown_table.csv", "unknown_table.csv:3: table rise_power has no arc class"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(HistogramError, match=message):
        read_entries(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("absent.json", "not found"),
    ("garbled.json", "no figures"),
    ("no_figure.json", f"no figure kit_median_error_{CORNER}_extracted_pct"),
    ("no_verdict.json", "no verdict"),
])
def test_bad_reports_fail(name, message):
    with pytest.raises(HistogramError, match=message):
        read_run(CASES / name, CORNER)


@pytest.mark.parametrize("report, passes", [
    ("small_inside.json", True),
    ("small_past.json", False),
    ("small_disagree.json", False),
])
def test_figure_tolerance(report, passes):
    rows = read_entries(CASES / "small.csv")[0]
    figure = read_run(CASES / report, CORNER)
    if passes:
        check_figure(rows, figure, "small.csv")
    else:
        with pytest.raises(HistogramError, match="differs from signoff's"):
            check_figure(rows, figure, "small.csv")


def test_command_fails_before_writing(tmp_path, capsys):
    out = tmp_path / "histograms"
    assert run("small.csv", "small_past.json", out) == 1
    assert capsys.readouterr().err.startswith("histogram: ")
    assert not out.exists()
    assert run("absent.csv", "small.json", out) == 1
    assert "absent.csv not found" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Constraints against their own figure
# ----------------------------------------------------------------------

# Signed errors of mixed.csv: delays and slews have a median |error| of 5.0%,
# the three constraint entries (+8, +6, +2.5) one of 6.0%.
def test_constraints_left_out_of_the_extracted_median():
    rows = read_entries(CASES / "mixed.csv")[0]
    check_figure(rows, read_run(CASES / "mixed.json", CORNER), "mixed.csv")


@pytest.mark.parametrize("report, message", [
    ("mixed_no_constraints.json", "no constraint figure"),
    ("mixed_constraints_past.json", r"6.000% differs from signoff's 6.011%"),
])
def test_constraint_figure_missing_or_off_fails(report, message):
    rows = read_entries(CASES / "mixed.csv")[0]
    with pytest.raises(HistogramError, match=message):
        check_figure(rows, read_run(CASES / report, CORNER), "mixed.csv")


# ----------------------------------------------------------------------
# A second set of netlists, over the cells of both
# ----------------------------------------------------------------------

# plain.csv, inv_1 in %: cell_rise +1, 0, +5 and cell_fall 0, +3; its nand2_1 row is
# not in small.csv and must be left out.
def compare(tmp_path, case, report):
    return main(["--corner", CORNER, "--csv", str(CASES / "small.csv"), "--report",
                 str(CASES / "small.json"), "--out", str(tmp_path),
                 "--compare", "kit schematic netlists", str(CASES / case), str(CASES / report)])


def test_comparison_over_shared_cells(tmp_path, capsys):
    assert compare(tmp_path, "plain.csv", "plain.json") == 0
    text = capsys.readouterr().out
    assert "The signed medians of the 1 cells of both (inv_1)" in text
    assert "| cell_rise | +2.00 (3) | +1.00 (3) | +1.00 |" in text
    assert "| cell_fall | +3.00 (2) | +1.50 (2) | +1.50 |" in text
    assert "cell_rise stands -1.00 points from cell_fall with the extracted netlists and -0.50" in text
    assert "is not present in both" in text
    assert "wrote with verdict FAIL" in text


@pytest.mark.parametrize("plain_rise, placed", [(1.0, True), (-1.0, False)])
def test_edge_offset_placed_only_when_both_sets_show_it(plain_rise, placed):
    from coxtalk.histogram import comparison_lines

    cell = "sky130_fd_sc_hd__inv_1"
    rows = [(cell, "cell_rise", 10.0), (cell, "cell_fall", 2.0)]
    other = [(cell, "cell_rise", plain_rise), (cell, "cell_fall", 0.0)]
    run = {"name": "coxtalk", "version": "1.6c", "verdict": "PASS"}
    text = "\n".join(comparison_lines(rows, {"label": "plain", "rows": other, "run": run,
                                              "path": "plain.csv"}))
    assert f"cell_rise stands +8.00 points from cell_fall with the extracted netlists and " \
           f"{plain_rise:+.2f} points with the plain" in text
    assert ("lies in the device models" in text) == placed


@pytest.mark.parametrize("case, report, message", [
    ("plain_other_cell.csv", "plain_other_cell.json", "share no cell"),
    ("plain.csv", "small.json", "differs from signoff's"),
    ("absent.csv", "plain.json", "not found"),
])
def test_bad_comparison_fails(tmp_path, capsys, case, report, message):
    assert compare(tmp_path, case, report) == 1
    assert message in capsys.readouterr().err
