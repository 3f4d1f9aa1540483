# ----------------------------------------------------------------------
# study.py  Kit median by cell and arc class for extraction modes
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import statistics
import sys
from pathlib import Path

COLUMNS = ("cell", "table", "own_ps", "kit_ps")
PREFIX = "sky130_fd_sc_hd__"
FIGURE_TOLERANCE_PCT = 0.01
NETLIST_KINDS = ("extracted", "plain")


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Reference table
# ----------------------------------------------------------------------

def read_errors(path):
    """[(cell, arc class, signed error in %)] from signoff's models/reference.CORNER.csv.

    The error is positive where the own table is slower than the kit's.
    """
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"reference table {path} not found")
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.DictReader(stream)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise StudyError(f"{path}: no column {', '.join(missing)}")
            rows = [row_error(path, line, row) for line, row in enumerate(reader, start=2)]
    except UnicodeDecodeError as error:
        raise StudyError(f"{path}: not UTF-8 text (byte {error.start}: {error.reason})") from None
    except csv.Error as error:
        raise StudyError(f"{path}: garbled CSV ({error})") from None
    if not rows:
        raise StudyError(f"{path}: no entries")
    return rows


def row_error(path, line, row):
    try:
        own, kit = float(row["own_ps"]), float(row["kit_ps"])
    except (TypeError, ValueError):
        raise StudyError(f"{path}:{line}: values {row['own_ps']!r}, {row['kit_ps']!r} "
                         f"are not numbers") from None
    if not (math.isfinite(own) and math.isfinite(kit)):
        raise StudyError(f"{path}:{line}: own {own} ps against kit {kit} ps is not a number")
    if kit == 0.0:
        raise StudyError(f"{path}:{line}: own {own} ps against kit {kit} ps has no error")
    if not row["cell"] or not row["table"]:
        raise StudyError(f"{path}:{line}: no cell or table named")
    return row["cell"], row["table"], 100.0 * (own - kit) / abs(kit)


def medians(rows):
    """(median error, median signed error, count) by (cell, class), cell, class and over all."""
    groups = {}
    for cell, table, error in rows:
        for key in ((cell, table), (cell, None), (None, table), (None, None)):
            groups.setdefault(key, []).append(error)
    return {key: (statistics.median(abs(error) for error in errors), statistics.median(errors),
                  len(errors))
            for key, errors in groups.items()}


def signoff_median(report, corner):
    """The kit median that signoff printed for the corner, from its report.json.

    signoff names the figure by the netlists it judged, extracted or plain,
    and a report must hold exactly one of the two.
    """
    report = Path(report)
    if not report.is_file():
        raise StudyError(f"signoff report {report} not found")
    try:
        figures = json.loads(report.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        raise StudyError(f"{report}: no figures") from None
    names = [f"kit_median_error_{corner}_{kind}_pct" for kind in NETLIST_KINDS]
    found = [name for name in names if name in figures]
    if len(found) != 1:
        raise StudyError(f"{report}: {'no figure' if not found else 'both figures'} "
                         f"{' or '.join(names)}")
    name = found[0]
    figure = figures[name]
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise StudyError(f"{report}: figure {name} is {figure!r}, not a number")
    return float(figure)


def delays_and_slews(rows):
    """Rows that signoff's extracted kit median covers, constraints left out."""
    return [row for row in rows if not row[1].endswith("_constraint")]


def check_overall(table, figure, what):
    overall = table[(None, None)][0]
    if abs(overall - figure) > FIGURE_TOLERANCE_PCT:
        raise StudyError(f"{what}: median over all entries {overall:.3f}% differs from "
                         f"signoff's {figure:.3f}%")


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def cell_name(cell):
    return cell[len(PREFIX):] if cell and cell.startswith(PREFIX) else cell


def entry(table, key, signed=False):
    if key not in table:
        return "not built"
    median, bias, count = table[key]
    if signed:
        return f"{median:.2f} ({bias:+.2f}, {count})"
    return f"{median:.2f} ({count})"


def markdown(tables, labels):
    """Three tables: by cell, by arc class, and by cell and arc class with the signed median."""
    cells = sorted({key[0] for table in tables for key in table if key[0]})
    classes = sorted({key[1] for table in tables for key in table if key[1]})
    head = "| {} | " + " | ".join(labels) + " |"
    rule = "|---|" + "---|" * len(labels)
    lines = [head.format("cell"), rule]
    for cell in cells:
        lines.append(f"| {cell_name(cell)} | " + " | ".join(entry(t, (cell, None)) for t in tables) + " |")
    lines.append("| all | " + " | ".join(entry(t, (None, None)) for t in tables) + " |")
    lines += ["", head.format("arc class"), rule]
    for table_kind in classes:
        lines.append(f"| {table_kind} | " + " | ".join(entry(t, (None, table_kind)) for t in tables) + " |")
    lines += ["", "| cell | " + head.format("arc class")[2:], "|---" + rule]
    for cell in cells:
        for table_kind in classes:
            lines.append(f"| {cell_name(cell)} | {table_kind} | "
                         + " | ".join(entry(t, (cell, table_kind), True) for t in tables) + " |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.study",
                                     description="Kit median error by cell and arc class.")
    parser.add_argument("--mode", nargs=3, action="append", required=True,
                        metavar=("LABEL", "CSV", "REPORT"),
                        help="a label, signoff's reference CSV and the report.json of that run")
    parser.add_argument("--corner", default="tt_025C_1v80")
    arguments = parser.parse_args(argv)

    try:
        tables, labels = [], []
        for label, path, report in arguments.mode:
            table = medians(delays_and_slews(read_errors(path)))
            check_overall(table, signoff_median(report, arguments.corner), label)
            tables.append(table)
            labels.append(f"{label} median % (entries)")
        print(markdown(tables, labels), end="")
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
