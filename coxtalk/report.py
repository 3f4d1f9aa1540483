# ----------------------------------------------------------------------
# report.py  Rows, budgets and run tables of the datasheet pages
# ----------------------------------------------------------------------

import datetime
import subprocess
from dataclasses import dataclass

from .figures import delay_limit
from .xtalk import DIRECTIONS, EDGES, SENSES, peak_fifth, time_fifth

PEAK_BUDGET = 15e-3          # V


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------
# Figure rows
# ----------------------------------------------------------------------

@dataclass
class Row:
    figure:    str
    model:     float
    ladder:    float
    allowed:   float
    unit:      str
    model_n:   int | None = None
    ladder_n:  int | None = None

    @property
    def difference(self):
        return self.model - self.ladder

    @property
    def passed(self):
        return abs(self.difference) < self.allowed


def side_failures(where, model, ladder, rows, error, convergence, composition):
    """Misses of an engine side against an ngspice ladder, and of the ladder itself."""
    found = [f"{where}: {model} misses the {ladder} on {row.figure}"
             for row in rows if not row.passed]
    if error:
        found.append(f"{where}: {model} misses the {ladder}, its figures cannot be taken ({error})")
    found += [f"{where}: {ladder} not converged on {row.figure}"
              for row in convergence if not row.passed]
    found += [f"{where}: composed {ladder} waveform misses its direct run on {row.figure}"
              for row in composition if not row.passed]
    return found


def scale(unit):
    return 1e3 if unit == "mV" else 1e12


def figure_rows(model, ladder, model_extrema=None, ladder_extrema=None, peak_allowed=peak_fifth,
                time_allowed=time_fifth):
    """Rows of every figure, each allowed peak_allowed(peak) or time_allowed(value) of the second."""
    rows = []
    for level in ("low", "high"):
        first, second = model.glitches[level], ladder.glitches[level]
        rows.append(Row(f"glitch peak, victim {level}", abs(first.peak), abs(second.peak),
                        peak_allowed(second.peak), "mV"))
        rows.append(Row(f"glitch width, victim {level}", first.width, second.width,
                        time_allowed(second.width), "ps", first.crossings, second.crossings))
    for edge in EDGES:
        first, second = model.quiet[edge], ladder.quiet[edge]
        rows.append(Row(f"delay, victim {edge}, quiet", first.delay, second.delay,
                        time_allowed(second.delay), "ps", first.crossings, second.crossings))
    model_extrema = model_extrema or model.extrema
    ladder_extrema = ladder_extrema or ladder.extrema
    for edge in EDGES:
        for direction in DIRECTIONS:
            for sense in SENSES:
                first = model_extrema[(edge, direction, sense)]
                second = ladder_extrema[(edge, direction, sense)]
                rows.append(Row(f"{sense} delay, victim {edge}, aggressor {direction}",
                                first.delay, second.delay, time_allowed(second.delay), "ps",
                                first.crossings, second.crossings))
    return rows


def budget_of(figure, value):
    return PEAK_BUDGET if figure.startswith("glitch peak") else delay_limit(value)


# ----------------------------------------------------------------------
# Run table
# ----------------------------------------------------------------------

def run_record(command):
    """Command, date and ngspice version of a run, for its datasheet page."""
    return {"command": command, "ngspice": ngspice_version(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def run_head(run):
    """Opening lines of a page's run table."""
    return ["## 2. Run", "", "The run that made the figures is given in the table below.", "",
            "| item | value |", "|---|---|", f"| command | `{run['command']}` |",
            f"| date | {run['date']} |", f"| ngspice | {run['ngspice']} |"]


def tool_version(command, marker):
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ReportError(f"{command[0]} not found on PATH") from None
    for line in result.stdout.splitlines():
        if marker in line and line.strip(" *"):
            return line.strip(" *")
    raise ReportError(f"{' '.join(command)} gave no version")


def ngspice_version():
    return tool_version(["ngspice", "-v"], "ngspice-")


def options(accuracy, names=None):
    """Accuracy options as text, such as reltol 1e-05 and abstol 1e-15."""
    names = names or list(accuracy)
    words = [f"{name} {accuracy[name]:g}" for name in names]
    return ", ".join(words[:-1]) + " and " + words[-1]
