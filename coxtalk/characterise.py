# ----------------------------------------------------------------------
# characterise.py  NLDM characterisation runs in ngspice
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template

from . import grid as gridmod
from .measure import ArcPoint, MeasureError, arc_point, check_log, read_wrdata

DECKS = Path(__file__).resolve().parent.parent / "decks"

# ----------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------

ACCURACY = {"reltol": "1e-4", "abstol": "1e-13", "vntol": "1e-7", "chgtol": "1e-16"}
T0_NS          = 0.02
STEPS_PER_EDGE = 100
SIZING_NS      = 40.0
SIZING_STEP_NS = 0.005
SETTLE         = 0.02
MAX_RETRIES    = 3
MIN_JOB_POINTS = 20

POWER_LEVEL = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    corner:   str
    process:  str
    vdd:      float
    temp:     float
    models:   str
    thresholds: tuple            # ((name, fraction), ...) for rise and fall, see thresholds()


@dataclass(frozen=True)
class ArcKey:
    cell:       str
    output:     str
    related:    str
    sense:      str              # positive_unate or negative_unate
    state:      tuple            # ((pin, bool), ...)
    input_edge: str              # rise or fall

    @property
    def output_edge(self):
        if self.sense == "positive_unate":
            return self.input_edge
        return "fall" if self.input_edge == "rise" else "rise"

    @property
    def state_text(self):
        return "_".join(f"{pin}{int(level)}" for pin, level in self.state) or "none"

    @property
    def name(self):
        return f"{self.related}_{self.output}_{self.state_text}_{self.input_edge}"


@dataclass
class Job:
    key:       ArcKey
    netlist:   str
    ports:     tuple
    pg_types:  tuple             # ((pin, pg_type), ...)
    condition: Condition
    points:    list              # [(tin_ns, cl_pf, tstop_ns, tmax_ns)]
    run_dir:   str
    keep:      bool = False
    owner:     int = -1          # index of the (group, state) that the points belong to


@dataclass
class JobResult:
    key:       ArcKey
    points:    dict              # (tin, cl) -> ArcPoint in ns and pC
    seconds:   float
    run_dir:   str
    failed:    list = field(default_factory=list)   # (tin, cl, reason)
    owner:     int = -1


def thresholds(header):
    """Fractions for each output edge, from the Liberty header."""
    def fraction(name):
        return getattr(header, name) / 100.0
    return (
        ("rise", (("input", fraction("input_threshold_pct_rise")),
                  ("output", fraction("output_threshold_pct_rise")),
                  ("slew_lower", fraction("slew_lower_threshold_pct_rise")),
                  ("slew_upper", fraction("slew_upper_threshold_pct_rise")))),
        ("fall", (("input", fraction("input_threshold_pct_fall")),
                  ("output", fraction("output_threshold_pct_fall")),
                  ("slew_lower", fraction("slew_lower_threshold_pct_fall")),
                  ("slew_upper", fraction("slew_upper_threshold_pct_fall")))),
    )


# ----------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------

def slew_span(condition, edge):
    """Share of the swing between the slew thresholds of an edge."""
    limits = dict(dict(condition.thresholds)[edge])
    span = limits["slew_upper"] - limits["slew_lower"]
    if not 0.0 < span <= 1.0:
        raise CharacteriseError(f"slew thresholds of the {edge} edge span {span:g} of the swing")
    return span


def full_swing(transition_ns, span):
    """Time of a straight ramp whose span between the slew thresholds takes transition_ns."""
    return transition_ns / span


def deck_text(job):
    key, condition = job.key, job.condition
    pg = dict(job.pg_types)
    supplies = []
    for pin, pg_type in job.pg_types:
        if pg_type not in POWER_LEVEL:
            raise CharacteriseError(f"{key.cell}: pg_pin {pin} of type {pg_type} has no level")
        level = "{vdd}" if POWER_LEVEL[pg_type] == "vdd" else "0"
        supplies.append(f"V{pin} {pin.lower()} 0 {level}")
    sides = [f"V{pin} {pin.lower()} 0 {'{vdd}' if level else '0'}" for pin, level in key.state]
    driven = {pin for pin, _ in key.state} | {key.related, key.output} | set(pg)
    loose = [port for port in job.ports if port not in driven]
    if loose:
        raise CharacteriseError(f"{key.cell} {key.name}: ports {loose} are neither driven nor loaded")

    rising = key.input_edge == "rise"
    points = []
    for index, (tin, cl, tstop, tmax) in enumerate(job.points):
        points += [f"alterparam tin={tin:.9g}n",
                   f"alterparam cl={cl:.9g}p",
                   "reset",
                   f"tran {tmax:.6g}n {tstop:.9g}n 0 {tmax:.6g}n",
                   f"wrdata point_{index:03d}.txt v({key.related.lower()}) v({key.output.lower()}) i(vin)",
                   "destroy all"]
    first_tin, first_cl = job.points[0][:2]
    values = {
        "cell": key.cell, "related": key.related, "output": key.output,
        "edge": key.input_edge, "state": key.state_text,
        "models": condition.models, "process": condition.process,
        "netlist": job.netlist, "temp": f"{condition.temp:g}",
        "vdd": f"{condition.vdd:g}", "tin": f"{first_tin:.9g}n", "cl": f"{first_cl:.9g}p",
        "t0": f"{T0_NS:g}n", "slew_span": f"{slew_span(condition, key.input_edge):.9g}",
        "supplies": "\n".join(supplies), "sides": "\n".join(sides) or "* none",
        "related_node": key.related.lower(), "output_node": key.output.lower(),
        "v_start": "0" if rising else "{vdd}", "v_end": "{vdd}" if rising else "0",
        "ports": " ".join(port.lower() for port in job.ports),
        "points": "\n".join(points),
        **ACCURACY,
    }
    template = Template((DECKS / "arc.sp").read_text())
    return template.substitute(values)


# ----------------------------------------------------------------------
# Running one job
# ----------------------------------------------------------------------

def run_job(job):
    run_dir = Path(job.run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = run_dir / "arc.sp"
    deck.write_text(deck_text(job))
    log = run_dir / "ngspice.log"
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice not found on PATH")

    start = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=stream,
                                stderr=subprocess.STDOUT, env=env).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise CharacteriseError(f"ngspice failed (exit {status}): deck {deck}, log {log}")
    try:
        check_log(log)
    except MeasureError as error:
        raise CharacteriseError(f"ngspice failed: {error} (deck {deck})") from None

    key = job.key
    limits = dict(dict(job.condition.thresholds)[key.output_edge])
    limits["input"] = dict(dict(job.condition.thresholds)[key.input_edge])["input"]
    result = JobResult(key=key, points={}, seconds=seconds, run_dir=str(run_dir), owner=job.owner)
    for index, (tin, cl, _, _) in enumerate(job.points):
        wave_path = run_dir / f"point_{index:03d}.txt"
        try:
            wave = read_wrdata(wave_path)
            wave = {name.lower(): values for name, values in wave.items()}
            point = arc_point(
                wave, f"v({key.related.lower()})", f"v({key.output.lower()})", "i(vin)",
                job.condition.vdd, key.input_edge, key.output_edge, limits, SETTLE)
            result.points[(tin, cl)] = ArcPoint(delay=point.delay * 1e9,
                                                transition=point.transition * 1e9,
                                                crossings=point.crossings,
                                                charge=point.charge * 1e12)
        except MeasureError as error:
            result.failed.append((tin, cl, f"{error} (deck {deck}, log {log})"))
        if not job.keep and wave_path.exists():
            wave_path.unlink()
    return result


def sizing_points(index_1, index_2):
    """Fastest input at the least and greatest load, with a long window and coarse step."""
    return [(index_1[0], index_2[0], SIZING_NS, SIZING_STEP_NS),
            (index_1[0], index_2[-1], SIZING_NS, SIZING_STEP_NS)]


def window(tin, cl, sizing, input_span, output_span):
    """Stop time and maximum step of a point from the sizing run of its job."""
    (c_low, low), (c_high, high) = sizing
    share = 0.0 if c_high == c_low else (cl - c_low) / (c_high - c_low)
    low_end = low.delay + full_swing(low.transition, output_span)
    high_end = high.delay + full_swing(high.transition, output_span)
    duration = low_end + share * (high_end - low_end)
    out_full = full_swing(low.transition + share * (high.transition - low.transition), output_span)
    tstop = T0_NS + full_swing(tin, input_span) + 4.0 * max(duration, 0.01)
    tmax = min(full_swing(tin, input_span), out_full) / STEPS_PER_EDGE
    return tstop, tmax


def split_jobs(jobs, workers, least=MIN_JOB_POINTS):
    """Deal the points of long jobs into several, by expected simulated time.

    A point costs its stop time over its maximum step.  A job above the pass's
    total over twice the workers is cut into as many parts as that needs, each
    of at least `least` points, and its points are dealt out in snake order of
    cost so that the parts come out even.  The list is returned longest first.
    """
    if workers < 1:
        raise CharacteriseError(f"workers must be at least 1, not {workers}")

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
# Table groups and refinement passes
# ----------------------------------------------------------------------

@dataclass
class Group:
    """Tables of one output edge of one arc, over every sensitizing state and sense."""
    cell:        str
    output:      str
    related:     str
    output_edge: str
    entries:     list            # [(sense, ((pin, bool), ...)), ...]
    index_1:     list
    index_2:     list
    sizing:      dict = field(default_factory=dict)
    values:      dict = field(default_factory=dict)
    passes:      int = 0
    status:      str = "run"
    misses:      list = field(default_factory=list)
    dropped:     str = ""

    def key(self, entry):
        sense, state = entry
        if sense == "positive_unate":
            input_edge = self.output_edge
        else:
            input_edge = "fall" if self.output_edge == "rise" else "rise"
        return ArcKey(self.cell, self.output, self.related, sense, state, input_edge)

    @property
    def name(self):
        return f"{self.cell}:{self.related}->{self.output}:{self.output_edge}"

    def needed(self):
        wanted = gridmod.grid_points(self.index_1, self.index_2)
        wanted += [point for point, _ in gridmod.check_points(self.index_1, self.index_2)]
        result = {}
        for entry in self.entries:
            done = self.values.setdefault(entry, {})
            missing = sorted(set(point for point in wanted if point not in done))
            if missing:
                result[entry] = missing
        return result

    def table(self, figure):
        """Slowest entry at each simulated point, for delay or transition."""
        points = set.intersection(*(set(self.values[entry]) for entry in self.entries))
        return {point: max(getattr(self.values[entry][point], figure) for entry in self.entries)
                for point in points}

    def values_2d(self, figure):
        table = self.table(figure)
        return [[table[(x, y)] for y in self.index_2] for x in self.index_1]

    def check(self, last_pass):
        tables = {"delay": self.table("delay"), "transition": self.table("transition")}
        refined = gridmod.refine_axes(self.index_1, self.index_2, tables)
        self.misses = refined.misses
        self.dropped = refined.dropped
        if not refined.misses:
            self.status = "done"
        elif refined.dropped or last_pass or (refined.index_1 == list(self.index_1)
                                              and refined.index_2 == list(self.index_2)):
            self.status = "over"
        else:
            self.index_1, self.index_2 = refined.index_1, refined.index_2

    def worst_miss(self):
        name, point, error, limit = max(self.misses, key=lambda miss: abs(miss[2]) / miss[3])
        text = (f"{self.name} {name} at tin {point[0]:.4g} ns, load {point[1]:.4g} pF: "
                f"interpolation off by {1000 * error:+.2f} ps, limit {1000 * limit:.2f} ps "
                f"after {self.passes} passes on a {len(self.index_1)}x{len(self.index_2)} grid")
        if self.dropped:
            text += f", dropped: {self.dropped}"
        return text


@dataclass
class CellSetup:
    cell:     str
    netlist:  str
    ports:    tuple
    pg_types: tuple
    groups:   list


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


def usable_cores():
    """Cores this process may run on, which taskset or a batch slot can narrow."""
    try:
        return max(len(os.sched_getaffinity(0)), 1)
    except AttributeError:
        return os.cpu_count() or 1


def run_pool(jobs, workers):
    if workers <= 1 or len(jobs) <= 1:
        return [run_job(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(run_job, jobs))


def characterise(setups, condition, run_root, workers=None, keep=False, log=print):
    """Simulate every group of every cell through sizing and the refinement passes."""
    workers = workers or usable_cores()
    stats = RunStats(workers=workers)
    start = time.monotonic()
    run_root = Path(run_root)
    setup_of = {setup.cell: setup for setup in setups}
    groups = [group for setup in setups for group in setup.groups]
    spans = {edge: slew_span(condition, edge) for edge in EDGES}

    def make_job(group, state, points, tag, owner):
        setup = setup_of[group.cell]
        key = group.key(state)
        return Job(key=key, netlist=setup.netlist, ports=setup.ports, pg_types=setup.pg_types,
                   condition=condition, points=points,
                   run_dir=str(run_root / condition.corner / group.cell / f"{key.name}_{tag}"),
                   keep=keep, owner=owner)

    def execute(jobs, what):
        log(f"{what}: {len(jobs)} ngspice runs, {sum(len(job.points) for job in jobs)} points")
        results = run_pool(jobs, workers)
        for job, result in zip(jobs, results):
            stats.add(result, len(job.points))
        return results

    # sizing
    jobs, owners = [], []
    for group in groups:
        for state in group.entries:
            jobs.append(make_job(group, state, sizing_points(group.index_1, group.index_2),
                                 "size", len(owners)))
            owners.append((group, state))
    for result in execute(jobs, "sizing"):
        group, state = owners[result.owner]
        if result.failed:
            raise CharacteriseError(f"{group.name}: sizing failed: {result.failed[0][2]}")
        low = result.points[(group.index_1[0], group.index_2[0])]
        high = result.points[(group.index_1[0], group.index_2[-1])]
        group.sizing[state] = ((group.index_2[0], low), (group.index_2[-1], high))

    # refinement passes
    for pass_no in range(1, gridmod.MAX_PASSES + 1):
        active = [group for group in groups if group.status == "run"]
        if not active:
            break
        todo = [(group, state, points) for group in active
                for state, points in group.needed().items()]
        for attempt in range(MAX_RETRIES):
            jobs = []
            for owner, (group, state, points) in enumerate(todo):
                stretch = 2.0 ** attempt
                key = group.key(state)
                timed = []
                for tin, cl in points:
                    tstop, tmax = window(tin, cl, group.sizing[state],
                                         spans[key.input_edge], spans[key.output_edge])
                    timed.append((tin, cl, T0_NS + (tstop - T0_NS) * stretch, tmax))
                tag = f"p{pass_no}" + (f"r{attempt}" if attempt else "")
                jobs.append(make_job(group, state, timed, tag, owner))
            jobs = split_jobs(jobs, workers)
            results = execute(jobs, f"pass {pass_no}" + (f" retry {attempt}" if attempt else ""))
            failed = {}
            for result in results:
                group, state, _ = todo[result.owner]
                group.values.setdefault(state, {}).update(result.points)
                if result.failed:
                    failed.setdefault(result.owner, []).extend(result.failed)
            if not failed:
                todo = []
                break
            last_failure = next(iter(failed.values()))[0][2]
            todo = [(todo[owner][0], todo[owner][1], [(tin, cl) for tin, cl, _ in misses])
                    for owner, misses in sorted(failed.items())]
        if todo:
            raise CharacteriseError(f"{len(todo)} runs still fail after {MAX_RETRIES} attempts, "
                                    f"first: {last_failure}")
        for group in active:
            group.passes = pass_no
            group.check(last_pass=pass_no == gridmod.MAX_PASSES)

    stats.wall_s = time.monotonic() - start
    return stats


# ----------------------------------------------------------------------
# Cells to groups and back
# ----------------------------------------------------------------------

EDGES = ("rise", "fall")


def setup_cell(kit_cell, netlist, ports):
    """Groups of every combinational arc of a kit cell, on the kit's index grids."""
    from .arcs import arcs_of
    from .libread import grid

    groups = []
    for output in kit_cell.outputs:
        pin = kit_cell.pins[output]
        if pin.three_state or kit_cell.ff or kit_cell.statetable:
            raise CharacteriseError(f"{kit_cell.name}: three-state and sequential outputs "
                                    f"are not characterised by this step")
        if not pin.function:
            raise CharacteriseError(f"{kit_cell.name}: output {output} has no function")
        for arc in arcs_of(pin.function, kit_cell.inputs):
            index_1, index_2 = grid(kit_cell, output, arc.related_pin, "cell_rise")
            for kind in ("cell_fall", "rise_transition", "fall_transition"):
                if grid(kit_cell, output, arc.related_pin, kind) != (index_1, index_2):
                    raise CharacteriseError(f"{kit_cell.name}: {kind} grid of {arc.related_pin} "
                                            f"differs from its cell_rise grid")
            entries = [(state.sense, tuple(state.values)) for state in arc.states]
            for edge in EDGES:
                groups.append(Group(cell=kit_cell.name, output=output, related=arc.related_pin,
                                    output_edge=edge, entries=list(entries),
                                    index_1=list(index_1), index_2=list(index_2)))
    pg_types = tuple((pg.name, pg.pg_type) for pg in kit_cell.pg_pins)
    return CellSetup(cell=kit_cell.name, netlist=str(netlist), ports=tuple(ports),
                     pg_types=pg_types, groups=groups)


def pending_row(cell, corner, reasons):
    """The signoff/pending row that a cell left out of a corner's library must have."""
    return f"coxtalk:liberty:{cell}/{corner}/present  left out: {'; '.join(reasons)}"


def capacitance_point(group):
    """Mid input transition at the least load, on the group's first entry."""
    return group.index_1[len(group.index_1) // 2], group.index_2[0]


def assemble_cell(kit_cell, setup, area, vdd):
    """CellResult from finished groups, or the reasons the cell is left out."""
    from .arcs import arcs_of
    from .liberty import CellResult, InputPin, OutputPin, Timing

    over = [group.worst_miss() for group in setup.groups if group.status != "done"]
    if over:
        return None, over

    charges = {}
    for group in setup.groups:
        for entry in group.entries:
            key = group.key(entry)
            point = capacitance_point(group)
            if (key.related, key.input_edge) not in charges and point in group.values[entry]:
                charges[(key.related, key.input_edge)] = group.values[entry][point].charge

    inputs = []
    for name in kit_cell.inputs:
        groups = [group for group in setup.groups if group.related == name]
        if not groups:
            continue
        missing = [edge for edge in EDGES if (name, edge) not in charges]
        if missing:
            raise CharacteriseError(f"{kit_cell.name}: no {'/'.join(missing)} charge for pin {name}")
        inputs.append(InputPin(name=name,
                               rise_capacitance=abs(charges[(name, "rise")]) / vdd,
                               fall_capacitance=abs(charges[(name, "fall")]) / vdd,
                               max_transition=max(group.index_1[-1] for group in groups)))

    outputs = []
    for output in kit_cell.outputs:
        pin = kit_cell.pins[output]
        timings, largest = [], 0.0
        for arc in arcs_of(pin.function, kit_cell.inputs):
            tables = {}
            for group in setup.groups:
                if group.output == output and group.related == arc.related_pin:
                    delay, transition = ("cell_rise", "rise_transition") if group.output_edge == "rise" \
                        else ("cell_fall", "fall_transition")
                    tables[delay] = (group.index_1, group.index_2, group.values_2d("delay"))
                    tables[transition] = (group.index_1, group.index_2, group.values_2d("transition"))
                    largest = max(largest, max(max(row) for row in tables[transition][2]))
            timings.append(Timing(related=arc.related_pin, sense=arc.timing_sense, tables=tables))
        groups = [group for group in setup.groups if group.output == output]
        limit = max(group.index_1[-1] for group in groups)
        outputs.append(OutputPin(name=output, function=pin.function,
                                 max_capacitance=max(group.index_2[-1] for group in groups),
                                 max_transition=min(limit, largest), timings=timings))
    pg_pins = [(pg.name, pg.pg_type) for pg in kit_cell.pg_pins]
    return CellResult(name=kit_cell.name, area=area, pg_pins=pg_pins, inputs=inputs,
                      outputs=outputs), []
