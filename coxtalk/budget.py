# ----------------------------------------------------------------------
# budget.py  Counted run budget of the CI stages
# ----------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

BUDGET_FILE = Path("build/budget.tsv")
WORKERS     = 2
LIMIT_MIN   = 45.0


class BudgetError(Exception):
    pass


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def record(stage, runs, seconds, workers, path=BUDGET_FILE):
    """Append one stage: its run count, the measured seconds of all runs, and whether they split."""
    if not stage or any(char.isspace() for char in stage):
        raise BudgetError(f"stage name '{stage}' is empty or holds white space")
    if runs < 1 or not math.isfinite(seconds) or seconds < 0:
        raise BudgetError(f"stage {stage}: {runs} runs, {seconds} s cannot be counted")
    if workers not in ("split", "serial"):
        raise BudgetError(f"stage {stage}: workers must be split or serial, not {workers}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as stream:
        stream.write(f"{stage}\t{runs}\t{seconds:.3f}\t{workers}\n")


def read(path=BUDGET_FILE):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no stage has been recorded")
    stages = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("\t")
        try:
            stage, runs, seconds, workers = words
            runs, seconds = int(runs), float(seconds)
        except ValueError:
            raise BudgetError(f"{path}:{number}: garbled line '{line}'") from None
        if runs < 1 or not math.isfinite(seconds) or seconds < 0 or workers not in ("split", "serial"):
            raise BudgetError(f"{path}:{number}: garbled line '{line}'")
        stages.append((stage, runs, seconds, workers))
    if not stages:
        raise BudgetError(f"{path}: no stage has been recorded")
    return stages


def read_time(path):
    """(wall, cpu) seconds of a time file: one line of wall, user and system seconds."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: time file missing")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if len(lines) != 1:
            raise ValueError
        wall, user, system = (float(word) for word in lines[0].split())
    except (ValueError, UnicodeDecodeError):
        raise BudgetError(f"{path}: garbled time file, not one line of wall, user and "
                          f"system seconds") from None
    if not all(math.isfinite(value) and value >= 0 for value in (wall, user, system)):
        raise BudgetError(f"{path}: garbled time file, seconds not finite or negative")
    return wall, user + system


def parallel_seconds(wall, cpu, count=WORKERS):
    """Seconds of a stage that runs its own work in parallel, to be shared by count workers.

    Its CPU time is shared by the workers like that of every other split
    stage, but it is never counted below its measured wall time.
    """
    return max(cpu, wall * count)


# ----------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------

def minutes(runs, seconds, workers, count=WORKERS):
    """Minutes on `count` workers: runs times seconds per run over the workers, serial stages whole."""
    per_run = seconds / runs
    share = count if workers == "split" else 1
    return runs * per_run / share / 60.0


def report(stages, count=WORKERS, limit=LIMIT_MIN):
    lines = [f"{'stage':<14} {'runs':>6} {'s/run':>8} {'workers':>8} {'minutes':>8}"]
    total = 0.0
    for stage, runs, seconds, workers in stages:
        used = minutes(runs, seconds, workers, count)
        total += used
        shown = str(count) if workers == "split" else "1"
        lines.append(f"{stage:<14} {runs:>6} {seconds / runs:>8.2f} {shown:>8} {used:>8.1f}")
    lines.append(f"{'total':<14} {'':>6} {'':>8} {count:>8} {total:>8.1f}  (limit {limit:g})")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coxtalk.budget")
    commands = parser.add_subparsers(dest="command", required=True)
    add = commands.add_parser("record")
    add.add_argument("stage")
    add.add_argument("runs", type=int)
    add.add_argument("seconds", type=float)
    add.add_argument("workers", choices=("split", "serial"))
    timed = commands.add_parser("record-time",
                                help="a stage that runs in parallel, from its time file")
    timed.add_argument("stage")
    timed.add_argument("time_file", type=Path)
    show = commands.add_parser("report")
    show.add_argument("--limit", type=float, default=LIMIT_MIN)
    for command in (add, timed, show):
        command.add_argument("--file", type=Path, default=BUDGET_FILE)
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            record(args.stage, args.runs, args.seconds, args.workers, args.file)
            return 0
        if args.command == "record-time":
            wall, cpu = read_time(args.time_file)
            seconds = parallel_seconds(wall, cpu)
            record(args.stage, 1, seconds, "split", args.file)
            print(f"{args.stage}: {cpu:.1f} s of CPU in {wall:.1f} s of wall time, counted as "
                  f"{minutes(1, seconds, 'split'):.1f} minutes on {WORKERS} cores")
            return 0
        lines, total = report(read(args.file), limit=args.limit)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"counted budget on {WORKERS} cores (runs x measured s/run / workers)")
    print("\n".join(lines))
    if total > args.limit:
        print(f"budget: {total:.1f} minutes on {WORKERS} cores is over the limit of {args.limit:g}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
