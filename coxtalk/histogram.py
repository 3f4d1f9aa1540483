# ----------------------------------------------------------------------
# histogram.py  Kit error histograms by arc class
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import statistics
import sys
from pathlib import Path

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from coxtalk.study import (StudyError, check_overall, delays_and_slews, medians, read_errors,
                           signoff_median)

COLUMNS    = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLASSES    = TABLES + ("constraints", "three-state")
RUN_FIELDS = ("version", "name", "verdict")
PERCENTILE = 90
BINS       = 40


class HistogramError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def arc_class(timing_type, table):
    """The class of one entry, or None for a table that has no class."""
    constraint = table.endswith("_constraint")
    if table not in TABLES and not constraint:
        return None
    if timing_type.startswith("three_state"):
        return "three-state"
    return "constraints" if constraint else table


def read_entries(path):
    """(rows of study.read_errors, [(arc class, signed error in %, timing type)]) in file order."""
    path = Path(path)
    try:
        rows = read_errors(path)
        return rows, classify(path, rows)
    except StudyError as error:
        raise HistogramError(str(error)) from None
    except (OSError, UnicodeError, csv.Error) as error:
        raise HistogramError(f"{path}: {error}") from None


def classify(path, rows):
    """[(arc class, signed error in %, timing type)] for the rows of read_errors.

    read_errors keeps no timing type, so the file is read a second time for it.
    """
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise HistogramError(f"{path}: no column {', '.join(missing)}")
        entries = []
        try:
            for line, (row, (_, table, error)) in enumerate(zip(reader, rows, strict=True), start=2):
                if not row["timing_type"]:
                    raise HistogramError(f"{path}:{line}: no timing type")
                name = arc_class(row["timing_type"], table)
                if name is None:
                    raise HistogramError(f"{path}:{line}: table {table} has no arc class")
                entries.append((name, error, row["timing_type"]))
        except ValueError:
            raise HistogramError(f"{path}: changed while it was read") from None
    return entries


def read_run(report, corner):
    """Name, version, verdict and kit median figure of the signoff run."""
    report = Path(report)
    try:
        figure = signoff_median(report, corner)
        fields = json.loads(report.read_text())
    except StudyError as error:
        raise HistogramError(str(error)) from None
    except (OSError, ValueError, TypeError) as error:
        raise HistogramError(f"{report}: {error}") from None

    run = {"figure": figure, "constraints": None}
    constraints = fields.get("figures", {}).get(f"kit_median_error_{corner}_constraints_pct")
    if constraints is not None:
        if not isinstance(constraints, (int, float)) or not math.isfinite(constraints):
            raise HistogramError(f"{report}: constraint figure {constraints!r} is not a number")
        run["constraints"] = float(constraints)
    for name in RUN_FIELDS:
        if fields.get(name) in (None, ""):
            raise HistogramError(f"{report}: no {name}")
        run[name] = str(fields[name])
    return run


def check_figure(rows, run, path):
    """Delays and slews against the extracted figure, constraints against their own."""
    constraints = [row for row in rows if row[1].endswith("_constraint")]
    try:
        check_overall(medians(delays_and_slews(rows)), run["figure"], str(path))
        if constraints:
            if run["constraints"] is None:
                raise HistogramError(f"{path}: constraint entries but no constraint figure in the "
                                     f"signoff report")
            check_overall(medians(constraints), run["constraints"], f"{path} (constraints)")
    except StudyError as error:
        raise HistogramError(str(error)) from None


# ----------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------

def summarise(entries):
    """Signed errors, count, median |error|, median signed error and 90th percentile by class."""
    errors = {name: [] for name in CLASSES}
    for name, error, _ in entries:
        errors[name].append(error)
    summary = {}
    for name, values in errors.items():
        if not values:
            summary[name] = {"errors": [], "count": 0}
            continue
        sizes = [abs(value) for value in values]
        summary[name] = {"errors":     values,
                         "count":      len(values),
                         "median":     statistics.median(sizes),
                         "signed":     statistics.median(values),
                         "percentile": float(numpy.percentile(sizes, PERCENTILE))}
    return summary


def plot(name, figures, corner, path):
    figure = Figure(figsize=(6.4, 4.2))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(figures["errors"], bins=BINS, color="tab:blue", edgecolor="white", linewidth=0.4)
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.axvline(figures["signed"], color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"signed median {figures['signed']:+.2f}%")
    axes.set_title(f"{name} at {corner}\n{figures['count']} entries, "
                   f"median |error| {figures['median']:.2f}%")
    axes.set_xlabel("error (%), positive where the own table is slower than the kit")
    axes.set_ylabel("entries")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, format="png")


def write_plots(summary, corner, out):
    """CLASS.png for every class with entries, {class: path or None}."""
    out = Path(out)
    paths = {}
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name in CLASSES:
            path = out / f"{name}.png"
            if summary[name]["count"]:
                plot(name, summary[name], corner, path)
                paths[name] = path
            else:
                # A plot left by an earlier run would contradict the table
                path.unlink(missing_ok=True)
                paths[name] = None
    except OSError as error:
        raise HistogramError(f"{out}: {error}") from None
    return paths


# ----------------------------------------------------------------------
# Second set of netlists
# ----------------------------------------------------------------------

def read_comparison(label, csv_path, report, corner):
    """Rows and run of another netlist's comparison, such as the study's plain libraries."""
    rows, _ = read_entries(csv_path)
    run = read_run(report, corner)
    check_figure(rows, run, csv_path)
    return {"label": label, "rows": rows, "run": run, "path": csv_path}


def shared_classes(rows, other):
    """Signed median and count by delay and slew table over the cells of both row sets."""
    cells = {row[0] for row in rows} & {row[0] for row in other}
    if not cells:
        raise HistogramError("the two comparisons share no cell")
    result = {}
    for table in TABLES:
        own = [error for cell, kind, error in rows if cell in cells and kind == table]
        second = [error for cell, kind, error in other if cell in cells and kind == table]
        if own and second:
            result[table] = (statistics.median(own), len(own),
                             statistics.median(second), len(second))
    return cells, result


def comparison_lines(rows, comparison):
    cells, classes = shared_classes(delays_and_slews(rows), delays_and_slews(comparison["rows"]))
    run, label = comparison["run"], comparison["label"]
    names = ", ".join(sorted(cell.split("__")[-1] for cell in cells))
    lines = [
        "",
        "## 2. Netlists compared",
        "",
        f"The same comparison was made for the libraries of the {label} in {comparison['path']}, "
        f"which signoff run {run['name']} version {run['version']} wrote with verdict "
        f"{run['verdict']}. The signed medians of the {len(cells)} cells of both ({names}) are "
        f"given below by table.",
        "",
        f"| table | extracted signed median % (entries) | {label} signed median % (entries) "
        f"| extracted less {label} % |",
        "|---|---|---|---|",
    ]
    for table, (own, own_count, second, second_count) in classes.items():
        lines.append(f"| {table} | {own:+.2f} ({own_count}) | {second:+.2f} ({second_count}) "
                     f"| {own - second:+.2f} |")
    if "cell_rise" in classes and "cell_fall" in classes:
        rise, _, plain_rise, _ = classes["cell_rise"]
        fall, _, plain_fall, _ = classes["cell_fall"]
        gap, plain_gap = rise - fall, plain_rise - plain_fall
        text = (f"Against the kit, cell_rise stands {gap:+.2f} points from cell_fall with the "
                f"extracted netlists and {plain_gap:+.2f} points with the {label}, which carry no "
                f"parasitics. ")
        if gap > 0 and plain_gap > 0:
            text += ("The rise arcs are therefore slower than the fall arcs, against the kit, "
                     "without any extraction, and that offset lies in the device models, while "
                     "the extraction moves both edges.")
        else:
            text += "The offset between the edges is not present in both, so it is not placed here."
        lines += ["", text]
    return lines


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def markdown(summary, paths, run, corner, csv_path, disable=0, rows=None, comparison=None):
    count = sum(figures["count"] for figures in summary.values())
    constraints = summary["constraints"]["count"]
    lines = [
        f"# Kit error histograms at {corner}",
        "",
        f"The own tables at {corner} are compared entry by entry with the kit's in {csv_path}, "
        f"which signoff run {run['name']} version {run['version']} wrote with verdict {run['verdict']}. "
        "The error of an entry is the own value less the kit's, over the kit's, and is positive "
        "where the own table is slower. Every entry belongs to one arc class, which is three-state "
        "for the three_state timing types, constraints for the setup, hold and pulse width tables, "
        "and otherwise the name of its table. "
        f"The median error of the {count - constraints} delay and slew entries is "
        f"{run['figure']:.2f}%, the figure signoff reported as the kit median (extracted)"
        + (f", and that of the {constraints} constraint entries is {run['constraints']:.2f}%."
           if constraints else "."),
        "",
        "## 1. Arc classes",
        "",
        "The figures of each arc class are given below with the histogram of its signed error. "
        "The 90th percentile is interpolated linearly between entries.",
        "",
        "| arc class | entries | median \\|error\\| % | median signed error % "
        "| 90th percentile \\|error\\| % | PNG file |",
        "|---|---|---|---|---|---|",
    ]
    for name in CLASSES:
        figures = summary[name]
        if figures["count"]:
            lines.append(f"| {name} | {figures['count']} | {figures['median']:.2f} "
                         f"| {figures['signed']:+.2f} | {figures['percentile']:.2f} | {paths[name]} |")
        else:
            lines.append(f"| {name} | 0 | n/a | n/a | n/a | none, the class has no entries |")
    if summary["three-state"]["count"]:
        lines += ["", f"Of the {summary['three-state']['count']} three-state entries, {disable} "
                      f"belong to three_state_disable tables."]
    if comparison:
        lines += comparison_lines(rows, comparison)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.histogram",
                                     description="Histograms of the kit error by arc class.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--csv", required=True, help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--report", required=True, help="the report.json of the same signoff run")
    parser.add_argument("--out", default="build/histograms", help="folder of the PNG files")
    parser.add_argument("--compare", nargs=3, metavar=("LABEL", "CSV", "REPORT"), default=None,
                        help="another netlist's reference CSV and report, given by table")
    arguments = parser.parse_args(argv)

    try:
        rows, entries = read_entries(arguments.csv)
        run = read_run(arguments.report, arguments.corner)
        check_figure(rows, run, arguments.csv)
        summary = summarise(entries)
        paths = write_plots(summary, arguments.corner, arguments.out)
        disable = sum(timing_type == "three_state_disable" for _, _, timing_type in entries)
        comparison = None
        if arguments.compare:
            label, csv_path, report = arguments.compare
            comparison = read_comparison(label, csv_path, report, arguments.corner)
        print(markdown(summary, paths, run, arguments.corner, arguments.csv, disable, rows,
                       comparison), end="")
    except HistogramError as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
