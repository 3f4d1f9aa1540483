# ----------------------------------------------------------------------
# runs.py  ngspice process pool, run folders and run statistics
# ----------------------------------------------------------------------

import math
import multiprocessing
import os
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .measure import MeasureError, check_log, read_wrdata

MIN_JOB_POINTS = 20


class RunError(Exception):
    pass


# ----------------------------------------------------------------------
# Workers and the pool
# ----------------------------------------------------------------------

def usable_cores():
    """Cores this process may run on, which taskset or a batch slot can narrow."""
    try:
        return max(len(os.sched_getaffinity(0)), 1)
    except AttributeError:
        return os.cpu_count() or 1


# Workers start from a fork server, not by forking the caller, because a caller that
# already runs threads (a thread pool of ngspice runs, or the test runner) may deadlock in
# a forked child.  Jobs and the function must therefore be importable and picklable.
START_METHOD = "forkserver"


def run_pool(jobs, workers, function):
    if workers <= 1 or len(jobs) <= 1:
        return [function(job) for job in jobs]
    context = multiprocessing.get_context(START_METHOD)
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=context) as pool:
        return list(pool.map(function, jobs))


def split_jobs(jobs, workers, least=MIN_JOB_POINTS):
    """Deal the points of long jobs into several, by expected simulated time.

    A point (tin, cl, tstop, tmax, ...) costs its stop time over its maximum
    step.  A job above the pass's total over twice the workers is cut into as
    many parts as that needs, each of at least `least` points, and its points
    are dealt out in snake order of cost so that the parts come out even.  The
    list is returned longest first.
    """
    if workers < 1:
        raise RunError(f"workers must be at least 1, not {workers}")

    def cost(point):
        return point[2] / point[3]

    total = sum(cost(point) for job in jobs for point in job.points)
    share = total / (2 * workers)
    result = []
    for job in jobs:
        weight = sum(cost(point) for point in job.points)
        parts = min(math.ceil(weight / share) if share > 0 else 1, len(job.points) // least)
        if parts <= 1:
            result.append(job)
            continue
        ranked = sorted(job.points, key=cost, reverse=True)
        dealt = [[] for _ in range(parts)]
        for position, point in enumerate(ranked):
            lap, place = divmod(position, parts)
            dealt[place if lap % 2 == 0 else parts - 1 - place].append(point)
        for part, points in enumerate(dealt):
            result.append(replace(job, points=points, run_dir=f"{job.run_dir}_j{part}"))
    return sorted(result, key=lambda job: -sum(cost(point) for point in job.points))


# ----------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------

def ngspice_program():
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice not found on PATH")
    return program


def fresh_folder(run_dir):
    """The run folder, emptied of an earlier run's files."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def single_thread():
    return dict(os.environ, OMP_NUM_THREADS="1")


def checked_log(log, deck):
    try:
        check_log(log)
    except MeasureError as error:
        raise RunError(f"ngspice failed: {error} (deck {deck})") from None


def run_batch(deck):
    """Run a deck in batch mode in its own folder; seconds taken, log checked."""
    deck = Path(deck)
    log = deck.parent / "ngspice.log"
    program = ngspice_program()
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run([program, "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=single_thread()).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise RunError(f"ngspice failed (exit {status}): deck {deck}, log {log}")
    checked_log(log, deck)
    return seconds, log


def read_wave(folder):
    """wave.txt of a run folder, its columns keyed by lower-case vector name."""
    try:
        wave = read_wrdata(Path(folder) / "wave.txt")
    except MeasureError as error:
        raise RunError(f"ngspice run failed: {error}") from None
    return {name.lower(): values for name, values in wave.items()}


@dataclass
class Run:
    folder:  Path
    wave:    dict
    seconds: float


def run_deck(text, folder, reader=read_wave, name="ladder.sp"):
    """One deck in batch mode in its own fresh folder, its log checked and its result read.

    reader(folder) gives the run's result, by default the columns of wave.txt.
    """
    folder = fresh_folder(folder)
    deck = folder / name
    deck.write_text(text)
    seconds, _ = run_batch(deck)
    return Run(folder, reader(folder), seconds)


def run_decks(decks, workers=1, reader=read_wave):
    """[(text, folder)] on workers threads, each run one ngspice process."""
    if not (isinstance(workers, int) and not isinstance(workers, bool) and workers >= 1):
        raise RunError(f"worker count {workers!r} must be a positive integer")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda item: run_deck(item[0], item[1], reader), decks))


class Session:
    """One ngspice process in pipe mode that keeps the models loaded across runs.

    Every command sent is kept in commands.txt beside the log.
    """

    def __init__(self, deck, run_dir):
        program = ngspice_program()
        self.run_dir = Path(run_dir)
        self.log = open(self.run_dir / "ngspice.log", "w")
        self.commands = open(self.run_dir / "commands.txt", "w")
        self.count = 0
        self.process = subprocess.Popen([program, "-p", Path(deck).name], cwd=self.run_dir,
                                        env=single_thread(), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def send(self, lines):
        self.count += 1
        mark = f"coxtalk_done_{self.count}"
        text = "\n".join(lines + [f"echo {mark}"]) + "\n"
        self.commands.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RunError(f"ngspice ended early, log {self.log.name}") from None
        said = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise RunError(f"ngspice ended before {mark}, log {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                return said
            said.append(line.rstrip("\n"))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        status = self.process.wait()
        self.log.close()
        self.commands.close()
        return status


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

@dataclass
class RunStats:
    processes: int = 0
    points:    int = 0
    ngspice_s: float = 0.0
    longest_s: float = 0.0
    longest:   str = ""
    wall_s:    float = 0.0
    workers:   int = 1
    by_cell:   dict = field(default_factory=dict)

    def add(self, result, points):
        self.processes += 1
        self.points += points
        self.ngspice_s += result.seconds
        self.by_cell[result.key.cell] = self.by_cell.get(result.key.cell, 0.0) + result.seconds
        if result.seconds > self.longest_s:
            self.longest_s, self.longest = result.seconds, result.run_dir

    def summary(self):
        share = self.ngspice_s / max(self.wall_s * self.workers, 1e-9)
        return (f"{self.processes} ngspice runs, {self.points} points, wall {self.wall_s:.1f} s "
                f"on {self.workers} workers, {self.ngspice_s:.1f} s inside ngspice "
                f"({100 * share:.0f}% of worker time), longest run {self.longest_s:.1f} s "
                f"({self.longest})")
